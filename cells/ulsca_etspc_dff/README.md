# ulsca_etspc_dff

A positive-edge extended true-single-phase-clock flip-flop with an inverting output: QN = not D after a rising CLK edge. Each of its three stages has two devices and is ratioed, so it draws static current while both conduct: the NMOS wins in stage 1 (MN1 against MP1) and the PMOS in stages 2 and 3 (MP2 against MN2, MP3 against MN3). The weak device of each stage has a longer gate. The ratioed levels stay within 10 % of the rail at tt and ss. A stored 0 leaves its band within tens of nanoseconds at tt and 125 C with the clock stopped low, so the clock must keep running. The cell is the candidate netlist of the architecture, unchanged.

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

Area: 14.52 um2 by the cell outline (8 sites of 0.48 um by 3.78 um), the figure of the LEF SIZE and of the Liberty area.

Density: 6 transistors in 8 sites, 0.75 a site. The kit's sg13g2_dfrbpq_1 places 32 in 27 sites, 1.19 a site.

## Timing

Delays are at the middle point of the tables (input slew and load), constraints are the largest entry of each table.

| figure | tt | ss |
|---|---|---|
| CLK to QN rise delay (ns) | 0.07158 | 0.125 |
| CLK to QN fall delay (ns) | 0.1371 | 0.2388 |
| D setup, worst over the slews (ns) | 0.3869 | 0.7184 |
| D hold, worst over the slews (ns) | 0.1216 | 0.3656 |
| cell leakage, mean of the states | 38.9 uW | 18.4 uW |

## Leakage and retention

The Liberty leakage of a state is VDD times the supply's mean current from 1 to 10 ns after the edge that set the state, while the cell holds it. A ratioed state's fighting current is part of it, since that current is the state's static power. Each state is reached by clock edges from power-up, as in operation: a flip-flop's by a rising edge at which its output switches, a prescaler's through a synchronising MC sequence and the edges that enter the state, with MC moving only while CLK is high. Where several states of a prescaler show the same pins, the figure is the mean of theirs.

| state | tt | ss |
|---|---|---|
| !D & !CLK & !QN | 60.1 uW | 27.8 uW |
| !D & !CLK & QN | 60.1 uW | 27.8 uW |
| D & !CLK & !QN | 35.4 uW | 18 uW |
| D & !CLK & QN | 35.4 uW | 18 uW |
| !D & CLK & !QN | 830 pW | 2.33 nW |
| !D & CLK & QN | 60.1 uW | 27.8 uW |
| D & CLK & !QN | 721 pW | 2.19 nW |
| D & CLK & QN | 60.2 uW | 27.9 uW |

The off-state leakage alone is that of the states in which no stage fights: D & CLK & !QN (721 pW at tt, 2.19 nW at ss) and !D & CLK & !QN (830 pW at tt, 2.33 nW at ss).

The holding bench (`python benches/holding.py`) sets each state as the characteriser does and stops the clock. The first table gives the supply current 1 to 10 ns after the state was set, as the mean and the greatest over the states, and over its last nanosecond. Where the current over the last nanosecond is the lower, a node that a device in weak inversion charges is still settling, and the Liberty figure of those states lies above their current once settled. The second gives, for each dynamic node that stands within 10 % of a rail, the least time over the states until it leaves that band. The Liberty leakage holds only within that time, since a node that leaves its band can turn on both devices of the stage it drives.

| condition | clock stopped low, 1 to 10 ns, mean (greatest) | 9 to 10 ns, mean | clock stopped high, 1 to 10 ns, mean (greatest) | 9 to 10 ns, mean |
|---|---|---|---|---|
| tt 25 C | 39.8 uA (50.1 uA) | 39.8 uA | 25.1 uA (50.2 uA) | 25.1 uA |
| tt 125 C | 34.4 uA (42.7 uA) | 34.4 uA | 21.4 uA (42.8 uA) | 21.4 uA |
| ss 125 C | 21.2 uA (25.8 uA) | 21.2 uA | 12.9 uA (25.8 uA) | 12.9 uA |

| node | tt 25 C, least time (state) | tt 125 C, least time (state) | ss 125 C, least time (state) |
|---|---|---|---|
| QN | 1.2 us (!D & !CLK & !QN) | 35.6 ns (!D & !CLK & !QN) | 335 ns (!D & !CLK & !QN) |
| S1 | 12.7 us (!D & CLK & QN) | 1.32 us (!D & CLK & QN) | 6.74 us (!D & CLK & !QN) |
| S2 | 9.56 us (D & CLK & QN) | 203 ns (D & CLK & QN) | 1.2 us (D & CLK & QN) |

Run by `python benches/holding.py` at commit c50178c.

The second method (`python -m ulsca.leakage_check` in `make check`) adds the off currents of the devices that the supply feeds in one state, each from a single-device run at the levels that the held state's nets stand at.

```
ulsca_etspc_dff, D & CLK & !QN, at tt (1.2 V, 25 C): off devices fed by the supply, at the levels of the held state
  MP1 sg13_lv_pmos W 0.3u L 0.3u, gate CLK 1.200 V, source VDD 1.200 V, drain S1 0.000 V: 2.556 pA
  MP3 sg13_lv_pmos W 1.24u L 0.13u, gate S2 1.104 V, source VDD 1.200 V, drain QN 0.000 V: 581.8 pA
  VDD times their sum: 701.2 pW; Liberty: 721.2 pW; ratio 1.028, inside 0.667 to 1.5
```

## Output levels

QN's highest and lowest level over the counted periods of the toggle bench's power run at 1 GHz, with QN fed back to D and loaded by a second copy. Clock feed-through can carry QN past the rails.

| corner | highest (V) | lowest (V) |
|---|---|---|
| tt | 1.295 | -0.020 |
| ss | 1.195 | -0.032 |

## Bench figures

Measured by signoff's spec check on the extracted netlist, against each row's limit.

| row | figure | corner | value | limit |
|---|---|---|---|---|
| toggle_fmax_etspc_tt | highest sine clock frequency as a divide-by-2 with exact ratio and full swing | tt | 5.219 GHz | at least 4 GHz |
| toggle_fmax_etspc_ss | highest sine clock frequency as a divide-by-2 with exact ratio and full swing | ss | 3.062 GHz | at least 2.5 GHz |
| toggle_power_etspc | supply power as a divide-by-2 at 1 GHz clock | tt | 30.62 uW | at most 300 uW |
| toggle_power_etspc | supply power as a divide-by-2 at 1 GHz clock | ss | 15.26 uW | at most 300 uW |
| toggle_fmin_etspc | lowest full-swing sine clock frequency that still divides, at 125 C | tt temp=125 | 436.2 MHz | at most 1000 MHz |
| toggle_fmin_etspc | lowest full-swing sine clock frequency that still divides, at 125 C | ss temp=125 | 259.4 MHz | at most 1000 MHz |

## Hand check of the input capacitance

Each gate counts Cox W L (VDD - |Vt|) / VDD plus its overlap on both sides, with the electrical oxide thickness, overlap capacitance and thresholds of the SG13G2 process specification, and the pin's net adds the wiring capacitance of the extracted netlist. A gate inside a series stack counts its overlap alone. The characteriser refuses a Liberty whose pin capacitance is more than a factor 1.35 from this figure.

```
Cox = 3.9 eps0 / TGOX: nmos 14.09 fF/um2 (TGOXNW 2.45 nm), pmos 13.03 fF/um2 (TGOXPW 2.65 nm)
overlap on each side: CMILLERN 0.36 fF/um, CMILLERP 0.35 fF/um; thresholds VTN10x013 0.5 V, |VTP10x013| 0.47 V (SG13G2 process specification)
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

## Ratioed states and square clock

Measured on the extracted netlist by `python benches/etspc_states.py`: each ratioed state's level and static current, and the lowest square clock at which the toggle still divides by 2 at 125 C.

| state | corner | level (V) | static current (uA) |
|---|---|---|---|
| S1 low (CLK 0, D 1) | tt | 0.0974 | 29.5 |
| S2 high (CLK 0, D 0) | tt | 1.1175 | 50.1 |
| QN high (CLK 1, stored 0) | tt | 1.1175 | 50.1 |
| S1 low (CLK 0, D 1) | ss | 0.0901 | 16.7 |
| S2 high (CLK 0, D 0) | ss | 1.0183 | 25.8 |
| QN high (CLK 1, stored 0) | ss | 1.0183 | 25.8 |

| corner | lowest square clock at 125 C, 20 ps edges |
|---|---|
| tt | 3.539 MHz (fails at 3.499 MHz) |
| ss | 0.4371 MHz (fails at 0.4323 MHz) |

Run by `python benches/etspc_states.py` at commit c50178c.

## Hand check of the toggle power

Written by `python -m ulsca.hand_power` after the toggle bench.

```
Toggle power of ulsca_etspc_dff at tt (1.2 V, 25 C) and a 1 GHz sine clock

Each node's energy from VDD is activity x C x VDD x swing per clock period. C is taken from build/signoff/ulsca/spec/toggle_etspc/tt/cells.spice:
the extracted capacitors counted at every switching end, the gate capacitance Cox W L plus the overlap on both sides,
and the junctions of the drains and sources from their AD, PD, AS and PS, averaged over the node's swing.
Cox is 3.9 eps0 over the electrical oxide thickness, 14.09 fF/um2 NMOS (TGOXNW 2.45 nm) and 13.03 fF/um2 PMOS (TGOXPW 2.65 nm),
and the overlap on each side is 0.36 fF/um NMOS (CMILLERN) and 0.35 fF/um PMOS (CMILLERP),
both of the SG13G2 process specification. The junctions take the kit model card's CJORBOT, CJORSTI and CJORGAT
with their built-in voltages and grading coefficients.
QN carries the D net of the DUT and the D net and D gates of the load copy. CLK is driven by the clock source,
so its own capacitance is excluded, as in the bench.

| node | wiring fF | gates fF | junctions fF | activity | swing V | power uW |
|---|---|---|---|---|---|---|
| QN | 1.09 | 0.77 | 0.76 | 0.5 | 1.20 | 1.88 |
| S1 | 0.74 | 0.74 | 0.23 | 0.5 | 1.20 | 1.24 |
| S2 | 0.70 | 2.97 | 0.54 | 0.5 | 1.20 | 3.03 |

Each ratioed state draws a DC current while the clock device of its stage conducts, in one of the two clock periods
of the toggle pattern. The currents are taken from a DC operating point of the same netlist at tt (build/bench/hand_power_etspc_states/states.sp),
with one instance for each state, D tied to QN as in the bench, CLK at the rail and, for QN high, S2 held at VSS
as after the edge that raises QN. Along the sine a state's current follows the square-law current of its clock
device, so each state counts its DC current for a share of the clock period, the mean over the period of the squared
overdrive relative to its square at the rail (|Vt| 0.47 V PMOS, 0.50 V NMOS).

| state | level V | DC current uA | clock device | share of the period | activity | power uW |
|---|---|---|---|---|---|---|
| S1 low (CLK 0, D 1) | 0.0974 | 29.5 | X4 (PMOS W 0.3 um L 0.3 um) | 0.279 | 0.5 | 4.93 |
| S2 high (CLK 0, D 0) | 1.1175 | 50.1 | X2 (PMOS W 1.24 um L 0.13 um) | 0.279 | 0.5 | 8.37 |
| QN high (CLK 1, S2 low) | 1.1175 | 50.1 | X1 (NMOS W 0.15 um L 0.3 um) | 0.272 | 0.5 | 8.18 |

Switched-capacitance power: 6.15 uW
Static power of the ratioed states: 21.48 uW
Hand calculation: 27.63 uW
Bench power (power_uw, build/signoff/ulsca/spec/toggle_etspc/tt): 30.62 uW
Hand over bench: 0.90, inside 0.67 to 1.5, a range that a factor of 2 in either method would leave

Output edges

The judge counts 12 output periods after lock, each of 2 to 2 input periods.
A Schmitt trigger at 25 and 75 % of VDD counts 26 CLK rises over the whole record, and one at 10 and 90 %
counts 14 QN rises, so QN rises once in 1.857 clock periods.
The spectrum of QN over the last 22 ns peaks at 500.0 MHz for a 1000 MHz clock.
The methods agree.
```

## Run

Generated by `python -m ulsca.datasheet ulsca_etspc_dff` from lib/ (written by `make lib`) and build/signoff/ulsca/spec/values.csv, written by `make check` at commit c50178c.
