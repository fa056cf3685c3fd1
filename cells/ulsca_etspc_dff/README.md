# ulsca_etspc_dff

A positive-edge extended true-single-phase-clock flip-flop with an inverting output: QN = not D after a rising CLK edge. Each of its three stages has two devices and is ratioed, so it draws static current while both conduct: the NMOS wins in stage 1 (MN1 against MP1) and the PMOS in stages 2 and 3 (MP2 against MN2, MP3 against MN3). The weak device of each stage has a longer gate. The ratioed levels stay within 10 % of the rail at tt and ss. A stored 0 decays in tens of nanoseconds at 125 C with the clock stopped low, so the clock must keep running. The cell is the candidate netlist of the architecture, unchanged.

## Ports

The wiring capacitance is the sum of the extracted netlist's capacitors on the pin's net, to every other net.

| port | direction | capacitance tt (fF) | capacitance ss (fF) | wiring (fF) | max transition tt / ss (ns) |
|---|---|---|---|---|---|
| D | input | 0.62577 | 0.61281 | 0.36 | 0.668 / 1.42 |
| CLK | input | 3.68035 | 3.54121 | 1.25 | 0.668 / 1.42 |
| QN | output | - | - | 0.37 | - / - |
| VDD | supply | - | - | - | - |
| VSS | supply | - | - | - | - |

## Devices

| device | model | drain | gate | source | W | L |
|---|---|---|---|---|---|---|
| MP1 | sg13_lv_pmos | S1 | CLK | VDD | 0.3u | 0.3u |
| MN1 | sg13_lv_nmos | S1 | D | VSS | 0.15u | 0.13u |
| MP2 | sg13_lv_pmos | S2 | CLK | VDD | 1.24u | 0.13u |
| MN2 | sg13_lv_nmos | S2 | S1 | VSS | 0.15u | 0.3u |
| MP3 | sg13_lv_pmos | QN | S2 | VDD | 1.24u | 0.13u |
| MN3 | sg13_lv_nmos | QN | CLK | VSS | 0.15u | 0.3u |

Area: 14.52 um2.

Density: 6 transistors in 8 sites, 0.75 a site. The kit's sg13g2_dfrbpq_1 places 32 in 27 sites, 1.19 a site.

## Timing

Delays are at the middle point of the tables (input slew and load), constraints are the largest entry of each table.

| figure | tt | ss |
|---|---|---|
| CLK to QN rise delay (ns) | 0.07158 | 0.125 |
| CLK to QN fall delay (ns) | 0.1371 | 0.2388 |
| D setup, worst over the slews (ns) | 0.3869 | 0.7167 |
| D hold, worst over the slews (ns) | 0.1216 | 0.3656 |
| cell leakage, mean of the states (nW) | 3.89e+04 | 1.842e+04 |

## Bench figures

Measured by signoff's spec check on the extracted netlist, against the specification's limits.

| row | figure | corner | value | limit |
|---|---|---|---|---|
| toggle_fmax_etspc_tt | highest sine clock frequency as a divide-by-2 with exact ratio and full swing | tt | 5.219 GHz | at least 4 GHz |
| toggle_fmax_etspc_ss | highest sine clock frequency as a divide-by-2 with exact ratio and full swing | ss | 3.062 GHz | at least 2.5 GHz |
| toggle_power_etspc | supply power as a divide-by-2 at 1 GHz clock | tt | 30.62 uW | at most 300 uW |
| toggle_power_etspc | supply power as a divide-by-2 at 1 GHz clock | ss | 15.26 uW | at most 300 uW |
| toggle_fmin_etspc | lowest full-swing sine clock frequency that still divides, at 125 C | tt temp=125 | 436.2 MHz | at most 1000 MHz |
| toggle_fmin_etspc | lowest full-swing sine clock frequency that still divides, at 125 C | ss temp=125 | 259.4 MHz | at most 1000 MHz |

## Hand check of the input capacitance

Each gate counts Cox W L (VDD - |Vt|) / VDD plus its overlap on both sides, with the oxide thickness, overlap capacitance and thresholds of the SG13G2 process specification, and the pin's net adds the wiring capacitance of the extracted netlist. A gate inside a series stack counts its overlap alone. The characteriser refuses a Liberty whose pin capacitance is more than a factor 1.35 from this figure.

```
Cox = 3.9 eps0 / TGOX: nmos 14.09 fF/um2 (TGOXNW 2.45 nm), pmos 13.03 fF/um2 (TGOXPW 2.65 nm)
overlap on each side: CMILLERN 0.36 fF/um, CMILLERP 0.35 fF/um; thresholds VTN10x013 0.5 V, |VTP10x013| 0.47 V (SG13G2 process spec)
each gate: Cox W L (VDD - |Vt|) / VDD + 2 Cmiller W, in a stack 2 Cmiller W; pass within a factor 1.35 of Liberty
  CLK: MP1 sg13_lv_pmos W 0.3 um L 0.3 um m 1: gate area 0.0900 um2, Cox W L 1.173 fF, overlap 0.210 fF
  CLK: MP2 sg13_lv_pmos W 1.24 um L 0.13 um m 1: gate area 0.1612 um2, Cox W L 2.101 fF, overlap 0.868 fF
  CLK: MN3 sg13_lv_nmos W 0.15 um L 0.3 um m 1: gate area 0.0450 um2, Cox W L 0.634 fF, overlap 0.108 fF
  CLK: wiring 1.252 fF
  CLK at tt, VDD 1.2 V: hand 4.799 fF, Liberty 3.680 fF, ratio 0.77 (pass)
  CLK at ss, VDD 1.08 V: hand 4.627 fF, Liberty 3.541 fF, ratio 0.77 (pass)
  D: MN1 sg13_lv_nmos W 0.15 um L 0.13 um m 1: gate area 0.0195 um2, Cox W L 0.275 fF, overlap 0.108 fF
  D: wiring 0.359 fF
  D at tt, VDD 1.2 V: hand 0.627 fF, Liberty 0.626 fF, ratio 1.00 (pass)
  D at ss, VDD 1.08 V: hand 0.615 fF, Liberty 0.613 fF, ratio 1.00 (pass)
```

## Ratioed states and retention

Measured on the extracted netlist by `python benches/etspc_states.py`: each ratioed state's level and static current, how long a stored QN survives with the clock stopped at 125 C (QN loaded by a second copy's D), and the lowest square clock at which the toggle still divides by 2 at 125 C.

| state | corner | level (V) | static current (uA) |
|---|---|---|---|
| S1 low (CLK 0, D 1) | tt | 0.0974 | 29.5 |
| S2 high (CLK 0, D 0) | tt | 1.1175 | 50.1 |
| QN high (CLK 1, stored 0) | tt | 1.1175 | 50.1 |
| S1 low (CLK 0, D 1) | ss | 0.0901 | 16.7 |
| S2 high (CLK 0, D 0) | ss | 1.0183 | 25.8 |
| QN high (CLK 1, stored 0) | ss | 1.0183 | 25.8 |

| stored QN, clock stopped at 125 C | D | corner | leaves the 10 % band | crosses VDD/2 |
|---|---|---|---|---|
| 0, CLK low | 0 | tt | 33.45 ns | 140 ns |
| 0, CLK low | 1 | tt | 140 ns | 948.8 ns |
| 0, CLK high | 0 | tt | 1198 ns | 1593 ns |
| 0, CLK high | 1 | tt | kept 20 us | kept 20 us |
| 1, CLK low | 0 | tt | kept 20 us | kept 20 us |
| 1, CLK low | 1 | tt | 708 ns | kept 20 us |
| 1, CLK high | 0 | tt | kept 20 us | kept 20 us |
| 1, CLK high | 1 | tt | 509.1 ns | 1345 ns |
| 0, CLK low | 0 | ss | 287.6 ns | 1227 ns |
| 0, CLK low | 1 | ss | 823.1 ns | 4520 ns |
| 0, CLK high | 0 | ss | 4776 ns | 5579 ns |
| 0, CLK high | 1 | ss | kept 20 us | kept 20 us |
| 1, CLK low | 0 | ss | kept 20 us | kept 20 us |
| 1, CLK low | 1 | ss | kept 20 us | kept 20 us |
| 1, CLK high | 0 | ss | kept 20 us | kept 20 us |
| 1, CLK high | 1 | ss | 2446 ns | 5236 ns |

| corner | lowest square clock at 125 C, 20 ps edges |
|---|---|
| tt | 3.539 MHz (fails at 3.499 MHz) |
| ss | 0.4371 MHz (fails at 0.4323 MHz) |

## Hand check of the toggle power

Written by `python -m ulsca.hand_power` after the toggle bench.

```
Toggle power of ulsca_etspc_dff at tt (1.2 V, 25 C) and a 1 GHz sine clock

Each node's energy from VDD is activity x C x VDD x swing per clock period. C is taken from build/signoff/ulsca/spec/toggle_etspc/tt/cells.spice:
the extracted capacitors counted at every switching end, the gate capacitance Cox W L plus both overlaps (LOV),
and the junctions of the drains and sources from their AD, PD, AS and PS, averaged over the node's swing.
QN carries the D net of the DUT and the D net and D gates of the load copy. CLK is driven by the clock source,
so its own capacitance is excluded, as in the bench.

| node | wiring fF | gates fF | junctions fF | activity | swing V | power uW |
|---|---|---|---|---|---|---|
| QN | 1.09 | 0.79 | 0.76 | 0.5 | 1.20 | 1.90 |
| S1 | 0.74 | 0.79 | 0.23 | 0.5 | 1.20 | 1.27 |
| S2 | 0.70 | 3.54 | 0.54 | 0.5 | 1.20 | 3.44 |

Each ratioed state draws a DC current while the clock device of its stage conducts, in one of the two clock periods
of the toggle pattern. The currents are taken from a DC operating point of the same netlist at tt (build/bench/hand_power_etspc_states/states.sp),
with one instance for each state, D tied to QN as in the bench, CLK at the rail and, for QN high, S2 held at VSS
as after the edge that raises QN. Along the sine a state's current follows the square-law current of its clock
device, so each state counts its DC current for a share of the clock period, the mean over the period of the squared
overdrive relative to its square at the rail (|Vt| 0.40 V PMOS, 0.45 V NMOS).

| state | level V | DC current uA | clock device | share of the period | activity | power uW |
|---|---|---|---|---|---|---|
| S1 low (CLK 0, D 1) | 0.0974 | 29.5 | X4 (PMOS W 0.3 um L 0.3 um) | 0.293 | 0.5 | 5.19 |
| S2 high (CLK 0, D 0) | 1.1175 | 50.1 | X2 (PMOS W 1.24 um L 0.13 um) | 0.293 | 0.5 | 8.82 |
| QN high (CLK 1, S2 low) | 1.1175 | 50.1 | X1 (NMOS W 0.15 um L 0.3 um) | 0.283 | 0.5 | 8.50 |

Switched-capacitance power: 6.61 uW
Static power of the ratioed states: 22.51 uW
Hand calculation: 29.12 uW
Bench power (power_uw, build/signoff/ulsca/spec/toggle_etspc/tt): 30.62 uW
Hand over bench: 0.95, inside 0.67 to 1.5, a range that a factor of 2 in either method would leave

Output edges

The judge counts 12 output periods after lock, each of 2 to 2 input periods.
A Schmitt trigger at 25 and 75 % of VDD counts 26 CLK rises over the whole record, and one at 10 and 90 %
counts 14 QN rises, so QN rises once in 1.857 clock periods.
The spectrum of QN over the last 22 ns peaks at 500.0 MHz for a 1000 MHz clock.
The methods agree.
```

## Run

Generated by `python -m ulsca.datasheet ulsca_etspc_dff` from lib/ (written by `make lib`) and build/signoff/ulsca/spec/values.csv, written by `make check` at commit 1160097.
