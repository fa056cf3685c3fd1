# ulsca_tspc_dff

A positive-edge true-single-phase-clock flip-flop with an inverting output: QN = not D after a rising CLK edge. Three stages of three devices each precharge on the low clock phase and evaluate on the high phase. The stored state is dynamic, so the clock must keep running and its edges must stay within CLK max_transition. A CLK edge slower than that limit lets both clock devices of a stage conduct and loses a stored 1. QN = 1 dips on every rising CLK edge while stage 2 evaluates, because stage 3 sees the precharged S2 first, so QN must be sampled by edge-triggered logic only. Setup and hold are tables over CLK and D slew, since the hold time grows with the CLK slew.

## Ports

The wiring capacitance is the sum of the extracted netlist's capacitors on the pin's net, to every other net.

| port | direction | capacitance tt (fF) | capacitance ss (fF) | wiring (fF) | max transition tt / ss (ns) |
|---|---|---|---|---|---|
| D | input | 2.90074 | 2.78515 | 0.46 | 0.668 / 1.07 |
| CLK | input | 5.18681 | 5.00456 | 1.23 | 0.668 / 1.07 |
| QN | output | - | - | 0.61 | - / - |
| VDD | supply | - | - | - | - |
| VSS | supply | - | - | - | - |

## Devices

| device | model | drain | gate | source | W | L |
|---|---|---|---|---|---|---|
| MP1 | sg13_lv_pmos | p1 | D | VDD | 1.12u | 0.13u |
| MP2 | sg13_lv_pmos | S1 | CLK | p1 | 1.12u | 0.13u |
| MN1 | sg13_lv_nmos | S1 | D | VSS | 0.74u | 0.13u |
| MP3 | sg13_lv_pmos | S2 | CLK | VDD | 1.12u | 0.13u |
| MN2 | sg13_lv_nmos | S2 | S1 | n2 | 0.74u | 0.13u |
| MN3 | sg13_lv_nmos | n2 | CLK | VSS | 0.74u | 0.13u |
| MP4 | sg13_lv_pmos | QN | S2 | VDD | 1.12u | 0.13u |
| MN4 | sg13_lv_nmos | QN | CLK | n3 | 0.74u | 0.13u |
| MN5 | sg13_lv_nmos | n3 | S2 | VSS | 0.74u | 0.13u |

Area: 16.33 um2 by the cell outline (9 sites of 0.48 um by 3.78 um), the figure of the LEF SIZE and of the Liberty area.

Density: 9 transistors in 9 sites, 1.00 a site. The kit's sg13g2_dfrbpq_1 places 32 in 27 sites, 1.19 a site.

## Timing

Delays are at the middle point of the tables (input slew and load), constraints are the largest entry of each table.

| figure | tt | ss |
|---|---|---|
| CLK to QN rise delay (ns) | 0.1091 | 0.1702 |
| CLK to QN fall delay (ns) | 0.07198 | 0.1073 |
| D setup, worst over the slews (ns) | 0.2208 | 0.3947 |
| D hold, worst over the slews (ns) | 0.156 | 0.2707 |
| cell leakage, mean of the states | 4.13 nW | 4.73 nW |

## Leakage and retention

The Liberty leakage of a state is VDD times the supply's mean current from 1 to 10 ns after the edge that set the state, while the cell holds it. A ratioed state's fighting current is part of it, since that current is the state's static power. Each state is reached by clock edges from power-up, as in operation: a flip-flop's by a rising edge at which its output switches, a prescaler's through a synchronising MC sequence and the edges that enter the state, with MC moving only while CLK is high. Where several states of a prescaler show the same pins, the figure is the mean of theirs.

| state | tt | ss |
|---|---|---|
| !D & !CLK & !QN | 4.8 nW | 5.54 nW |
| !D & !CLK & QN | 2 nW | 143 pW |
| D & !CLK & !QN | 6.79 nW | 8.43 nW |
| D & !CLK & QN | 3.62 nW | 2.94 nW |
| !D & CLK & !QN | 979 pW | 2.77 nW |
| !D & CLK & QN | 8.44 nW | 9.68 nW |
| D & CLK & !QN | 681 pW | 2.29 nW |
| D & CLK & QN | 5.74 nW | 6.02 nW |

The holding bench (`python benches/holding.py`) sets each state as the characteriser does and stops the clock. The first table gives the supply current 1 to 10 ns after the state was set, as the mean and the greatest over the states, and over its last nanosecond. Where the current over the last nanosecond is the lower, a node that a device in weak inversion charges is still settling, and the Liberty figure of those states lies above their current once settled. The second gives, for each dynamic node that stands within 10 % of a rail, the least time over the states until it leaves that band. The Liberty leakage holds only within that time, since a node that leaves its band can turn on both devices of the stage it drives.

| condition | clock stopped low, 1 to 10 ns, mean (greatest) | 9 to 10 ns, mean | clock stopped high, 1 to 10 ns, mean (greatest) | 9 to 10 ns, mean |
|---|---|---|---|---|
| tt 25 C | 3.58 nA (5.65 nA) | 1.17 nA | 3.29 nA (7.02 nA) | 1.53 nA |
| tt 125 C | 4.34 nA (12.3 nA) | 3.14 nA | 15.9 nA (24.7 nA) | 13.8 nA |
| ss 125 C | 3.93 nA (7.82 nA) | 1.2 nA | 4.79 nA (8.98 nA) | 2.72 nA |

| node | tt 25 C, least time (state) | tt 125 C, least time (state) | ss 125 C, least time (state) |
|---|---|---|---|
| QN | 13.2 us (!D & !CLK & !QN) | 210 ns (!D & !CLK & !QN) | 1.36 us (!D & !CLK & !QN) |
| N2 | beyond 20 us | beyond 20 us | beyond 20 us |
| N3 | beyond 20 us | 375 ns (!D & CLK & !QN) | 2.51 us (!D & CLK & !QN) |
| P1 | beyond 20 us | beyond 20 us | beyond 20 us |
| S1 | 19.7 us (!D & CLK & !QN) | 255 ns (!D & CLK & !QN) | 1.49 us (!D & CLK & !QN) |
| S2 | 8.91 us (!D & CLK & !QN) | 186 ns (!D & CLK & !QN) | 1.37 us (!D & CLK & !QN) |

Run by `python benches/holding.py` at commit c50178c.

The second method (`python -m ulsca.leakage_check` in `make check`) adds the off currents of the devices that the supply feeds in one state, each from a single-device run at the levels that the held state's nets stand at.

```
ulsca_tspc_dff, !D & CLK & !QN, at tt (1.2 V, 25 C): off devices fed by the supply, at the levels of the held state
  MP2 sg13_lv_pmos W 1.12u L 0.13u, gate CLK 1.200 V, source p1 1.200 V, drain S1 -0.124 V: 51.13 pA
  MP4 sg13_lv_pmos W 1.12u L 0.13u, gate S2 1.089 V, source VDD 1.200 V, drain QN 0.000 V: 784.9 pA
  VDD times their sum: 1003 pW; Liberty: 978.6 pW; ratio 0.976, inside 0.667 to 1.5
```

## Output levels

QN's highest and lowest level over the counted periods of the toggle bench's power run at 1 GHz, with QN fed back to D and loaded by a second copy. Clock feed-through can carry QN past the rails.

| corner | highest (V) | lowest (V) |
|---|---|---|
| tt | 1.266 | -0.012 |
| ss | 1.157 | -0.019 |

## Bench figures

Measured by signoff's spec check on the extracted netlist, against each row's limit.

| row | figure | corner | value | limit |
|---|---|---|---|---|
| toggle_fmax_tspc_tt | highest sine clock frequency as a divide-by-2 with exact ratio and full swing | tt | 5.5 GHz | at least 4 GHz |
| toggle_fmax_tspc_ss | highest sine clock frequency as a divide-by-2 with exact ratio and full swing | ss | 3.391 GHz | at least 2.5 GHz |
| toggle_power_tspc | supply power as a divide-by-2 at 1 GHz clock | tt | 13.37 uW | at most 300 uW |
| toggle_power_tspc | supply power as a divide-by-2 at 1 GHz clock | ss | 10.8 uW | at most 300 uW |
| toggle_fmin_tspc | lowest full-swing sine clock frequency that still divides, at 125 C | tt temp=125 | 259.4 MHz | at most 1000 MHz |
| toggle_fmin_tspc | lowest full-swing sine clock frequency that still divides, at 125 C | ss temp=125 | 91.7 MHz | at most 1000 MHz |

## Hand check of the input capacitance

Each gate counts Cox W L (VDD - |Vt|) / VDD plus its overlap on both sides, with the electrical oxide thickness, overlap capacitance and thresholds of the SG13G2 process specification, and the pin's net adds the wiring capacitance of the extracted netlist. A gate inside a series stack counts its overlap alone. The characteriser refuses a Liberty whose pin capacitance is more than a factor 1.35 from this figure.

```
Cox = 3.9 eps0 / TGOX: nmos 14.09 fF/um2 (TGOXNW 2.45 nm), pmos 13.03 fF/um2 (TGOXPW 2.65 nm)
overlap on each side: CMILLERN 0.36 fF/um, CMILLERP 0.35 fF/um; thresholds VTN10x013 0.5 V, |VTP10x013| 0.47 V (SG13G2 process specification)
each gate: Cox W L (VDD - |Vt|) / VDD + 2 Cmiller W, in a stack 2 Cmiller W; pass within a factor 1.35 of Liberty
  CLK: MP2 sg13_lv_pmos W 1.12 um L 0.13 um m 1: gate area 0.1456 um2, Cox W L 1.897 fF, overlap 0.784 fF, in a stack
  CLK: MP3 sg13_lv_pmos W 1.12 um L 0.13 um m 1: gate area 0.1456 um2, Cox W L 1.897 fF, overlap 0.784 fF
  CLK: MN3 sg13_lv_nmos W 0.74 um L 0.13 um m 1: gate area 0.0962 um2, Cox W L 1.356 fF, overlap 0.533 fF
  CLK: MN4 sg13_lv_nmos W 0.74 um L 0.13 um m 1: gate area 0.0962 um2, Cox W L 1.356 fF, overlap 0.533 fF, in a stack
  CLK: wiring 1.227 fF
  CLK at tt, VDD 1.2 V: hand 5.806 fF, Liberty 5.187 fF, ratio 0.89 (pass)
  CLK at ss, VDD 1.08 V: hand 5.660 fF, Liberty 5.005 fF, ratio 0.88 (pass)
  D: MP1 sg13_lv_pmos W 1.12 um L 0.13 um m 1: gate area 0.1456 um2, Cox W L 1.897 fF, overlap 0.784 fF
  D: MN1 sg13_lv_nmos W 0.74 um L 0.13 um m 1: gate area 0.0962 um2, Cox W L 1.356 fF, overlap 0.533 fF
  D: wiring 0.462 fF
  D at tt, VDD 1.2 V: hand 3.724 fF, Liberty 2.901 fF, ratio 0.78 (pass)
  D at ss, VDD 1.08 V: hand 3.578 fF, Liberty 2.785 fF, ratio 0.78 (pass)
```

## Hand check of the toggle power

Written by `python -m ulsca.hand_power` after the toggle bench.

```
Toggle power of ulsca_tspc_dff at tt (1.2 V, 25 C) and a 1 GHz sine clock

Each node's energy from VDD is activity x C x VDD x swing per clock period. C is taken from build/signoff/ulsca/spec/toggle_tspc/tt/cells.spice:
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
| QN | 1.54 | 9.14 | 0.75 | 0.5 | 1.20 | 8.23 |
| S1 | 0.94 | 1.89 | 0.66 | 0.5 | 1.20 | 2.51 |
| S2 | 1.48 | 4.57 | 0.66 | 0.5 | 1.20 | 4.83 |
| P1 | 0.02 | 0.00 | 0.28 | 0.5 | 0.73 | 0.13 |
| N2 | 0.01 | 0.00 | 0.20 | 0.5 | 0.70 | 0.09 |
| N3 | 0.01 | 0.00 | 0.20 | 0.5 | 0.70 | 0.09 |

Switched-capacitance power: 15.87 uW
Bench power (power_uw, build/signoff/ulsca/spec/toggle_tspc/tt): 13.37 uW
Hand over bench: 1.19, inside 0.67 to 1.5, a range that a factor of 2 in either method would leave

Output edges

The judge counts 12 output periods after lock, each of 2 to 2 input periods.
A Schmitt trigger at 25 and 75 % of VDD counts 26 CLK rises over the whole record, and one at 10 and 90 %
counts 13 QN rises, so QN rises once in 2.000 clock periods.
The spectrum of QN over the last 22 ns peaks at 500.0 MHz for a 1000 MHz clock.
The methods agree.
```

## Run

Generated by `python -m ulsca.datasheet ulsca_tspc_dff` from lib/ (written by `make lib`) and build/signoff/ulsca/spec/values.csv, written by `make check` at commit c50178c.
