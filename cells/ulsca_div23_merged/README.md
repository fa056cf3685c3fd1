# ulsca_div23_merged

A 2/3 prescaler of two TSPC flip-flops in which the first NOR is merged into flip-flop 1 and the second into stage 1 of flip-flop 2, at the constant widths of the conventional cell (every NMOS 0.6 um, every PMOS 1.0 um). An NMOS with its gate on MC pulls flip-flop 1's output S3 low, so S3 = Q1 and not MC, flip-flop 2 samples NOR(S3, Q2), and D1 = OUT = not Q2. MC = 1 divides CLK by 2 and MC = 0 by 3. The cell has 23 devices where the conventional cell has 28. In divide-by-2 the MC NMOS fights flip-flop 1's stage-3 pull-up in every second clock-high phase, so S3 is a ratioed low there and the cell draws a static current while it lasts. The Liberty statetable uses the data the flip-flops stored (S3 = not IQ1 while MC = 0, Q2 = not IQ2, OUT = IQ2).

## Ports

The wiring capacitance is the sum of the extracted netlist's capacitors on the pin's net, to every other net.

| port | direction | capacitance tt (fF) | capacitance ss (fF) | wiring (fF) | max transition tt / ss (ns) |
|---|---|---|---|---|---|
| CLK | input | 10.1039 | 9.79271 | 3.33 | 0.945 / 1.62 |
| MC | input | 2.36328 | 2.31751 | 1.54 | 0.945 / 1.62 |
| OUT | output | - | - | 2.74 | - / - |
| VDD | supply | - | - | - | - |
| VSS | supply | - | - | - | - |

## Devices

| device | model | drain | gate | source | W | L |
|---|---|---|---|---|---|---|
| MP11 | sg13_lv_pmos | P1A | OUT | VDD | 1.0u | 0.13u |
| MP12 | sg13_lv_pmos | S1A | CLK | P1A | 1.0u | 0.13u |
| MN11 | sg13_lv_nmos | S1A | OUT | VSS | 0.6u | 0.13u |
| MP13 | sg13_lv_pmos | S2A | CLK | VDD | 1.0u | 0.13u |
| MN12 | sg13_lv_nmos | S2A | S1A | N2A | 0.6u | 0.13u |
| MN13 | sg13_lv_nmos | N2A | CLK | VSS | 0.6u | 0.13u |
| MP14 | sg13_lv_pmos | S3 | S2A | VDD | 1.0u | 0.13u |
| MN14 | sg13_lv_nmos | S3 | CLK | N3A | 0.6u | 0.13u |
| MN15 | sg13_lv_nmos | N3A | S2A | VSS | 0.6u | 0.13u |
| MN16 | sg13_lv_nmos | S3 | MC | VSS | 0.6u | 0.13u |
| MP21 | sg13_lv_pmos | P1B | S3 | VDD | 1.0u | 0.13u |
| MP22 | sg13_lv_pmos | P2B | Q2 | P1B | 1.0u | 0.13u |
| MP23 | sg13_lv_pmos | S1B | CLK | P2B | 1.0u | 0.13u |
| MN21 | sg13_lv_nmos | S1B | S3 | VSS | 0.6u | 0.13u |
| MN22 | sg13_lv_nmos | S1B | Q2 | VSS | 0.6u | 0.13u |
| MP24 | sg13_lv_pmos | S2B | CLK | VDD | 1.0u | 0.13u |
| MN23 | sg13_lv_nmos | S2B | S1B | N2B | 0.6u | 0.13u |
| MN24 | sg13_lv_nmos | N2B | CLK | VSS | 0.6u | 0.13u |
| MP25 | sg13_lv_pmos | Q2 | S2B | VDD | 1.0u | 0.13u |
| MN25 | sg13_lv_nmos | Q2 | CLK | N3B | 0.6u | 0.13u |
| MN26 | sg13_lv_nmos | N3B | S2B | VSS | 0.6u | 0.13u |
| MP51 | sg13_lv_pmos | OUT | Q2 | VDD | 1.0u | 0.13u |
| MN51 | sg13_lv_nmos | OUT | Q2 | VSS | 0.6u | 0.13u |

Area: 32.66 um2 by the cell outline (18 sites of 0.48 um by 3.78 um), the figure of the LEF SIZE and of the Liberty area. The specification's row area_merged is judged on signoff's own figure, 40.04 um2, the bounding box of every drawn layer, which reaches past the outline where the supply rails, the N-well and the taps extend into the neighbouring row and cells, as they do in the kit's cells.

Density: 23 transistors in 18 sites, 1.28 a site. The kit's sg13g2_dfrbpq_1 places 32 in 27 sites, 1.19 a site.

## Timing

Delays are at the middle point of the tables (input slew and load), constraints are the largest entry of each table.

| figure | tt | ss |
|---|---|---|
| CLK to OUT rise delay (ns) | 0.1489 | 0.2316 |
| CLK to OUT fall delay (ns) | 0.1674 | 0.2649 |
| MC setup before the CLK fall, worst over the slews (ns) | 0.00214 | -0.02598 |
| MC hold, worst over the slews (ns) | -0.05565 | -0.09401 |
| cell leakage, mean of the states | 14.6 uW | 7.3 uW |

## Leakage and retention

The Liberty leakage of a state is VDD times the supply's mean current from 1 to 10 ns after the edge that set the state, while the cell holds it. A ratioed state's fighting current is part of it, since that current is the state's static power. Each state is reached by clock edges from power-up, as in operation: a flip-flop's by a rising edge at which its output switches, a prescaler's through a synchronising MC sequence and the edges that enter the state, with MC moving only while CLK is high. Where several states of a prescaler show the same pins, the figure is the mean of theirs.

| state | tt | ss |
|---|---|---|
| !CLK & !MC & OUT | 18.1 nW | 20.8 nW |
| !CLK & !MC & !OUT | 11 nW | 12.9 nW |
| !CLK & MC & OUT | 12.5 nW | 15.1 nW |
| !CLK & MC & !OUT | 11.1 nW | 13.3 nW |
| CLK & !MC & OUT | 4.32 nW | 5.28 nW |
| CLK & !MC & !OUT | 9.07 nW | 10.9 nW |
| CLK & MC & OUT | 117 uW | 58.3 uW |
| CLK & MC & !OUT | 8.98 nW | 10.8 nW |

The holding bench (`python benches/holding.py`) sets each state as the characteriser does and stops the clock. The first table gives the supply current 1 to 10 ns after the state was set, as the mean and the greatest over the states, and over its last nanosecond. Where the current over the last nanosecond is the lower, a node that a device in weak inversion charges is still settling, and the Liberty figure of those states lies above their current once settled. The second gives, for each dynamic node that stands within 10 % of a rail, the least time over the states until it leaves that band. The Liberty leakage holds only within that time, since a node that leaves its band can turn on both devices of the stage it drives.

| condition | clock stopped low, 1 to 10 ns, mean (greatest) | 9 to 10 ns, mean | clock stopped high, 1 to 10 ns, mean (greatest) | 9 to 10 ns, mean |
|---|---|---|---|---|
| tt 25 C | 11.5 nA (20.3 nA) | 5.08 nA | 32.4 uA (195 uA) | 32.4 uA |
| tt 125 C | 20.7 nA (23.3 nA) | 12.1 nA | 29.7 uA (178 uA) | 29.6 uA |
| ss 125 C | 15.1 nA (25.4 nA) | 6.83 nA | 18 uA (108 uA) | 18 uA |

| node | tt 25 C, least time (state) | tt 125 C, least time (state) | ss 125 C, least time (state) |
|---|---|---|---|
| OUT | beyond 20 us | 1.72 us (CLK & !MC & state 10) | 9.69 us (CLK & !MC & state 10) |
| N2A | beyond 20 us | 2.93 us (!CLK & !MC & state 01) | 16.8 us (!CLK & !MC & state 01) |
| N2B | beyond 20 us | beyond 20 us | beyond 20 us |
| N3A | beyond 20 us | 392 ns (CLK & !MC & state 10) | 2.63 us (CLK & !MC & state 10) |
| N3B | beyond 20 us | 401 ns (CLK & MC & state 11) | 2.66 us (CLK & MC & state 11) |
| P1A | beyond 20 us | beyond 20 us | beyond 20 us |
| P1B | beyond 20 us | 1.74 us (CLK & !MC & state 10) | 9.6 us (!CLK & !MC & state 11) |
| P2B | beyond 20 us | 1.41 us (!CLK & !MC & state 11) | 8.53 us (!CLK & !MC & state 11) |
| Q2 | 12 us (!CLK & !MC & state 11) | 303 ns (!CLK & !MC & state 11) | 1.92 us (!CLK & !MC & state 11) |
| S1A | 17.6 us (CLK & !MC & state 10) | 250 ns (CLK & !MC & state 10) | 1.51 us (CLK & !MC & state 10) |
| S1B | 19.7 us (CLK & MC & state 11) | 272 ns (CLK & MC & state 11) | 1.57 us (CLK & MC & state 11) |
| S2A | 12.5 us (CLK & !MC & state 10) | 235 ns (CLK & !MC & state 10) | 1.68 us (CLK & !MC & state 10) |
| S2B | 11.8 us (CLK & !MC & state 10) | 232 ns (CLK & !MC & state 10) | 1.5 us (CLK & !MC & state 10) |
| S3 | 7.36 us (!CLK & !MC & state 11) | 159 ns (!CLK & !MC & state 11) | 1.06 us (!CLK & !MC & state 11) |

Run by `python benches/holding.py` at commit c50178c.

The second method (`python -m ulsca.leakage_check` in `make check`) adds the off currents of the devices that the supply feeds in one state, each from a single-device run at the levels that the held state's nets stand at.

```
ulsca_div23_merged, !CLK & !MC & !OUT, at tt (1.2 V, 25 C): off devices fed by the supply, at the levels of the held state
  MN11 sg13_lv_nmos W 0.6u L 0.13u, gate OUT 0.000 V, drain S1A 1.200 V, source VSS 0.000 V: 12.4 pA
  MN13 sg13_lv_nmos W 0.6u L 0.13u, gate CLK 0.000 V, drain N2A 0.860 V, source VSS 0.000 V: 9.493 pA
  MP14 sg13_lv_pmos W 1.0u L 0.13u, gate S2A 1.200 V, source VDD 1.200 V, drain S3 -0.086 V: 44.85 pA
  MP22 sg13_lv_pmos W 1.0u L 0.13u, gate Q2 1.240 V, source P1B 1.200 V, drain P2B 0.341 V: 10.78 pA
  MN23 sg13_lv_nmos W 0.6u L 0.13u, gate S1B 0.000 V, drain S2B 1.200 V, source N2B -0.171 V: 2840 pA
  MP51 sg13_lv_pmos W 1.0u L 0.13u, gate Q2 1.240 V, source VDD 1.200 V, drain OUT 0.000 V: 14.99 pA
  VDD times their sum: 3518 pW; Liberty: 1.096e+04 pW; ratio 3.114, outside 0.667 to 1.5
  a listed miss, which does not fail the check: the held current falls from 28 nW over the span's first nanosecond to 5 nW over its last, so the Liberty mean lies above the off currents at the levels of the span's middle
```

## Bench figures

Measured by signoff's spec check on the extracted netlist, against each row's limit.

The bench figures are measured with a full-swing sine from an ideal source and OUT driving the CLK input of one more cell of the same kind, whose MC is at the same level. OUT also drives the cell's own first flip-flop, so a heavier OUT load lowers fmax and moves fmin. With 32 fF, the Liberty's max_capacitance, and a flip-flop on OUT, the conventional cell in both modes and the merged cell in divide-by-3 fail the specification's fmax limits at tt and ss.

| row | figure | corner | value | limit |
|---|---|---|---|---|
| div2_periods_min_merged | fewest input periods in one output period at 1 GHz | tt | 2 periods | at least 2 and at most 2 periods |
| div2_periods_min_merged | fewest input periods in one output period at 1 GHz | ss | 2 periods | at least 2 and at most 2 periods |
| div2_periods_max_merged | most input periods in one output period at 1 GHz | tt | 2 periods | at least 2 and at most 2 periods |
| div2_periods_max_merged | most input periods in one output period at 1 GHz | ss | 2 periods | at least 2 and at most 2 periods |
| power_div2_merged | supply power at 1 GHz input, clock source excluded | tt | 80.81 uW | at most 120 uW |
| power_div2_merged | supply power at 1 GHz input, clock source excluded | ss | 48.25 uW | at most 120 uW |
| clock_power_div2_merged | charge drawn from the clock source while it rises, times VDD and 1 GHz | tt | 14.79 uW | at most 60 uW |
| clock_power_div2_merged | charge drawn from the clock source while it rises, times VDD and 1 GHz | ss | 11.42 uW | at most 60 uW |
| div3_periods_min_merged | fewest input periods in one output period at 1 GHz | tt | 3 periods | at least 3 and at most 3 periods |
| div3_periods_min_merged | fewest input periods in one output period at 1 GHz | ss | 3 periods | at least 3 and at most 3 periods |
| div3_periods_max_merged | most input periods in one output period at 1 GHz | tt | 3 periods | at least 3 and at most 3 periods |
| div3_periods_max_merged | most input periods in one output period at 1 GHz | ss | 3 periods | at least 3 and at most 3 periods |
| power_div3_merged | supply power at 1 GHz input, clock source excluded | tt | 23.35 uW | at most 120 uW |
| power_div3_merged | supply power at 1 GHz input, clock source excluded | ss | 18.79 uW | at most 120 uW |
| clock_power_div3_merged | charge drawn from the clock source while it rises, times VDD and 1 GHz | tt | 14.29 uW | at most 60 uW |
| clock_power_div3_merged | charge drawn from the clock source while it rises, times VDD and 1 GHz | ss | 11.07 uW | at most 60 uW |
| fmax_div2_merged_tt | highest sine input frequency with exact ratio and full swing | tt | 4.938 GHz | at least 3 GHz |
| fmax_div2_merged_ss | highest sine input frequency with exact ratio and full swing | ss | 3 GHz | at least 1.8 GHz |
| fmax_div3_merged_tt | highest sine input frequency with exact ratio and full swing | tt | 4.344 GHz | at least 3.5 GHz |
| fmax_div3_merged_ss | highest sine input frequency with exact ratio and full swing | ss | 2.625 GHz | at least 2 GHz |
| lock_merged | from the first clock edge to the first exact output period, worse mode, 1 GHz input | tt | 2.199 ns | at most 3 ns |
| lock_merged | from the first clock edge to the first exact output period, worse mode, 1 GHz input | ss | 2.283 ns | at most 3 ns |
| swing_div2_merged | smallest peak-to-peak sine at DC level VDD/2 that divides at 1 GHz | tt | 150 mV | at most 800 mV |
| swing_div2_merged | smallest peak-to-peak sine at DC level VDD/2 that divides at 1 GHz | ss | 202.5 mV | at most 800 mV |
| fmin_div2_merged | lowest full-swing sine input frequency that still divides, at 125 C | tt temp=125 | 259.4 MHz | at most 1000 MHz |
| fmin_div2_merged | lowest full-swing sine input frequency that still divides, at 125 C | ss temp=125 | 70.71 MHz | at most 1000 MHz |
| swing_div3_merged | smallest peak-to-peak sine at DC level VDD/2 that divides at 1 GHz | tt | 187.5 mV | at most 800 mV |
| swing_div3_merged | smallest peak-to-peak sine at DC level VDD/2 that divides at 1 GHz | ss | 236.2 mV | at most 800 mV |
| fmin_div3_merged | lowest full-swing sine input frequency that still divides, at 125 C | tt temp=125 | 336.4 MHz | at most 1000 MHz |
| fmin_div3_merged | lowest full-swing sine input frequency that still divides, at 125 C | ss temp=125 | 91.7 MHz | at most 1000 MHz |
| area_merged | cell area | the bounding box of ulsca_div23_merged | 40.04 um2 | at most 60 um2 |
| mc_hold_merged | an MC rise at the Liberty hold of the last table point, taken at the CLK rise it trails (1) or not (0) | tt | 0 | at most 0 |
| mc_hold_merged | an MC rise at the Liberty hold of the last table point, taken at the CLK rise it trails (1) or not (0) | ss | 0 | at most 0 |
| mc_hold_disturbed_merged | an MC rise at the disturbed point of that hold, taken (1) or not (0) | tt | 1 | at least 1 |
| mc_hold_disturbed_merged | an MC rise at the disturbed point of that hold, taken (1) or not (0) | ss | 1 | at least 1 |

## Hand check of the input capacitance

Each gate counts Cox W L (VDD - |Vt|) / VDD plus its overlap on both sides, with the electrical oxide thickness, overlap capacitance and thresholds of the SG13G2 process specification, and the pin's net adds the wiring capacitance of the extracted netlist. A gate inside a series stack counts its overlap alone. The characteriser refuses a Liberty whose pin capacitance is more than a factor 1.35 from this figure.

```
Cox = 3.9 eps0 / TGOX: nmos 14.09 fF/um2 (TGOXNW 2.45 nm), pmos 13.03 fF/um2 (TGOXPW 2.65 nm)
overlap on each side: CMILLERN 0.36 fF/um, CMILLERP 0.35 fF/um; thresholds VTN10x013 0.5 V, |VTP10x013| 0.47 V (SG13G2 process specification)
each gate: Cox W L (VDD - |Vt|) / VDD + 2 Cmiller W, in a stack 2 Cmiller W; pass within a factor 1.35 of Liberty
  CLK: MP12 sg13_lv_pmos W 1 um L 0.13 um m 1: gate area 0.1300 um2, Cox W L 1.694 fF, overlap 0.700 fF, in a stack
  CLK: MP13 sg13_lv_pmos W 1 um L 0.13 um m 1: gate area 0.1300 um2, Cox W L 1.694 fF, overlap 0.700 fF
  CLK: MN13 sg13_lv_nmos W 0.6 um L 0.13 um m 1: gate area 0.0780 um2, Cox W L 1.099 fF, overlap 0.432 fF
  CLK: MN14 sg13_lv_nmos W 0.6 um L 0.13 um m 1: gate area 0.0780 um2, Cox W L 1.099 fF, overlap 0.432 fF, in a stack
  CLK: MP23 sg13_lv_pmos W 1 um L 0.13 um m 1: gate area 0.1300 um2, Cox W L 1.694 fF, overlap 0.700 fF, in a stack
  CLK: MP24 sg13_lv_pmos W 1 um L 0.13 um m 1: gate area 0.1300 um2, Cox W L 1.694 fF, overlap 0.700 fF
  CLK: MN24 sg13_lv_nmos W 0.6 um L 0.13 um m 1: gate area 0.0780 um2, Cox W L 1.099 fF, overlap 0.432 fF
  CLK: MN25 sg13_lv_nmos W 0.6 um L 0.13 um m 1: gate area 0.0780 um2, Cox W L 1.099 fF, overlap 0.432 fF, in a stack
  CLK: wiring 3.332 fF
  CLK at tt, VDD 1.2 V: hand 11.204 fF, Liberty 10.104 fF, ratio 0.90 (pass)
  CLK at ss, VDD 1.08 V: hand 10.955 fF, Liberty 9.793 fF, ratio 0.89 (pass)
  MC: MN16 sg13_lv_nmos W 0.6 um L 0.13 um m 1: gate area 0.0780 um2, Cox W L 1.099 fF, overlap 0.432 fF
  MC: wiring 1.544 fF
  MC at tt, VDD 1.2 V: hand 2.618 fF, Liberty 2.363 fF, ratio 0.90 (pass)
  MC at ss, VDD 1.08 V: hand 2.567 fF, Liberty 2.318 fF, ratio 0.90 (pass)
```

## Against the conventional cell and the kit divider

Figures of the same run, all after extraction and with the same drive and pass rule, each divider driving the CLK input of a copy of itself. The kit divider is built from sg13g2_dfrbpq_1, sg13g2_nor2_1 and sg13g2_inv_1, and its fmax search has its own bracket.

| figure | ulsca_div23_merged | ulsca_div23_conv | kit divider |
|---|---|---|---|
| fmax divide-by-2, tt (GHz) | 4.938 | 4.094 | 2.562 |
| fmax divide-by-2, ss (GHz) | 3 | 2.469 | 1.562 |
| fmax divide-by-3, tt (GHz) | 4.344 | 3.938 | 2.5 |
| fmax divide-by-3, ss (GHz) | 2.625 | 2.375 | 1.5 |
| supply power divide-by-2, 1 GHz, tt (uW) | 80.81 | 38.67 | 121.1 |
| supply power divide-by-3, 1 GHz, tt (uW) | 23.35 | 36.92 | 98.67 |
| clock power divide-by-2, 1 GHz, tt (uW) | 14.79 | 14.92 | 9.591 |
| area, bounding box (um2) | 40.04 | 54.79 | - |

## MC window

S3 is pulled low by the MC NMOS, and once CLK falls nothing raises it until the next rising edge. A fall of MC while CLK is low is therefore not seen in that cycle, and the cell divides by 2 where the statetable divides by 3. In the state that follows a rise of OUT, MC must settle before the CLK fall and hold through the next rising edge. The Liberty states this window for both MC edges: setup_falling gives its lead, the setup of an MC fall before the CLK fall, and hold_rising its trail, the hold of an MC rise after the CLK rise. Each is the figure of the MC edge that sets that side of the window, and it is taken for the other edge too, which needs less. The Verilog model makes OUT unknown when MC moves inside the window.

| figure, largest over the slews (ns) | tt | ss |
|---|---|---|
| MC setup before the CLK fall (the window's lead) | 0.00214 | -0.02598 |
| MC hold after the CLK rise (the window's trail) | -0.05565 | -0.09401 |
| CLK to OUT rise delay, middle of the table (ns) | 0.1489 | 0.2316 |

The MC tables are taken with every CLK edge at the table's CLK slew. A rising edge stores the state from its predecessor, and CLK falls and rises again, each edge 2 ns after the last, or 1 ns past the end of its ramp where that is later. A CLK that stays low longer before the timed rise lets the floating S3 droop and Q2 fall further below ground, which moves the hold later.

The hold bench (`hold_merged`) runs the cell in divide-by-3 from power-up on such a clock at the last point of both slew indexes of the hold table, with 1 fF on OUT. MC rises once at the Liberty hold and once at its disturbed point, against the CLK rise that ends the state after a rise of OUT, and each run is made at a 2 ps and a 1 ps longest step, which must decide alike. The cell must not take the MC rise at the hold and must take it at the disturbed point. Its rows are in the bench figures.

The window sweep (`python benches/window_sweep.py`) finds the flip point of each MC edge at each corner and MC slew, the time of that edge against the clock edge of its Liberty figure at which the output periods first differ from those of the mode held through the window. The guard band is the distance between the decision's flip point and the Liberty figure, which the characteriser sets by its push-out rule, or by its glitch rule where OUT stands, as it does on both sides of this window.

| corner | MC edge | MC slew | flip point (ps) | Liberty figure (ps) | guard band, Liberty less flip point (ps) |
|---|---|---|---|---|---|
| tt | fall, setup before the CLK fall | 20 ps, 0 to 100 % (12 ps, 20 to 80 %) | -50.7 ± 0.2 | -47.1 | 3.6 |
| tt | rise, hold after the CLK rise | 20 ps, 0 to 100 % (12 ps, 20 to 80 %) | -112.2 ± 0.2 | -95.1 | 17.1 |
| tt | fall, setup before the CLK fall | 50 ps, 0 to 100 % (30 ps, 20 to 80 %) | -57.6 ± 0.2 | -53.8 | 3.8 |
| tt | rise, hold after the CLK rise | 50 ps, 0 to 100 % (30 ps, 20 to 80 %) | -120.5 ± 0.2 | -102.0 | 18.5 |
| ss | fall, setup before the CLK fall | 20 ps, 0 to 100 % (12 ps, 20 to 80 %) | -77.6 ± 0.2 | -70.0 | 7.5 |
| ss | rise, hold after the CLK rise | 20 ps, 0 to 100 % (12 ps, 20 to 80 %) | -170.8 ± 0.2 | -146.3 | 24.4 |
| ss | fall, setup before the CLK fall | 50 ps, 0 to 100 % (30 ps, 20 to 80 %) | -84.9 ± 0.2 | -77.7 | 7.2 |
| ss | rise, hold after the CLK rise | 50 ps, 0 to 100 % (30 ps, 20 to 80 %) | -179.5 ± 0.2 | -154.2 | 25.3 |

Run by `python benches/window_sweep.py` at commit c50178c.

A loop that changes MC from the CLK rise that raises OUT (a counter clocked by OUT) must bring MC to the cell within half an input period less the setup. The table gives that longest loop delay, and what is left of it after the cell's own CLK to OUT delay; a negative figure means that no loop fits.

| input frequency (GHz) | longest MC loop delay tt (ps) | after CLK to OUT tt (ps) | longest MC loop delay ss (ps) | after CLK to OUT ss (ps) |
|---|---|---|---|---|
| 1 | 498 | 349 | 526 | 294 |
| 2 | 248 | 99 | 276 | 44 |
| 2.625 (fmax_div3 ss) | 188 | 39 | 216 | -15 |
| 3 (fmax_div2 ss) | 165 | 16 | 193 | -39 |
| 4.344 (fmax_div3 tt) | 113 | -36 | 141 | -90 |
| 4.938 (fmax_div2 tt) | 99 | -50 | 127 | -104 |

The mode bench repeats its run for each side of the window with an MC fall and an MC rise, once 10 ps outside the Liberty figure and once at its disturbed point, where the figure is moved by the larger of 30 % of its magnitude and 10 ps in the direction that shortens the margin. The runs use the bench's 1 GHz sine and 20 ps MC edges, and the Liberty figures are read at their slews. The MC falls are placed in the divide-by-2 periods of the mode run, and the MC rises in the divide-by-3 periods that follow an MC fall ahead of the setup.

Each run is judged by the rule that sets the Liberty figure. Its deciding output period and 3 more are counted, and OUT at the CLK rise that shows the decision is compared with the same edge of the mode run's cycle of that mode, in which MC holds through the window. A run is disturbed when its deciding period differs from that of the run outside, when OUT's edge there comes later than in the reference by more than 10 % of the reference's CLK to OUT delay, or when OUT, standing there, strays from its rail by more than in the reference plus 10 % of VDD. Delays are taken at 50 % of CLK and OUT. The run outside must decide as MC held through the window does and stay within both limits, and the disturbed run must be disturbed. The output periods of every run join the mode's period figures.

The setup of an MC rise has no flip point, because a rise of MC pulls S3 low at any time while CLK is low, so it is seen on either side of the CLK fall. Its disturbed run is a listed miss, judged as the run outside is.
The hold of an MC fall has no flip point, because a fall of MC after the CLK fall is seen only in the next cycle, so it is missed on either side of the CLK rise. Its disturbed run is a listed miss, judged as the run outside is.

| corner | run | Liberty figure (ps) | MC edge at (ps) | periods | periods with MC held | OUT at the deciding CLK rise | verdict |
|---|---|---|---|---|---|---|---|
| tt | setup, MC fall, outside | -47.1 | -37.1 | 3 3 3 3 | 3 3 3 3 | stands, straying 3.5 % of VDD (0.4 % in div3) | pass |
| tt | setup, MC fall, disturbed | -47.1 | -61.2 | 2 3 3 3 | 3 3 3 3 | falls 207.0 ps after CLK (205.3 ps in div2), a push-out of 0.8 % | pass, disturbed by its decision |
| tt | hold, MC fall, outside | -95.1 | -85.1 | 2 3 3 3 | 2 3 3 3 | falls 205.0 ps after CLK (205.3 ps in div2), a push-out of -0.1 % | pass |
| tt | hold, MC fall, disturbed | -95.1 | -123.6 | 2 3 3 3 | 2 3 3 3 | falls 205.0 ps after CLK (205.3 ps in div2), a push-out of -0.1 % | listed miss |
| tt | setup, MC rise, outside | -47.1 | -37.1 | 2 2 2 2 | 2 2 2 2 | falls 205.0 ps after CLK (205.3 ps in div2), a push-out of -0.1 % | pass |
| tt | setup, MC rise, disturbed | -47.1 | -61.2 | 2 2 2 2 | 2 2 2 2 | falls 204.9 ps after CLK (205.3 ps in div2), a push-out of -0.2 % | listed miss |
| tt | hold, MC rise, outside | -95.1 | -85.1 | 3 2 2 2 | 3 2 2 2 | stands, straying 0.5 % of VDD (0.4 % in div3) | pass |
| tt | hold, MC rise, disturbed | -95.1 | -123.6 | 2 2 2 2 | 3 2 2 2 | falls 349.2 ps after CLK (205.3 ps in div2), a push-out of 70.1 % | pass, disturbed by its decision |
| ss | setup, MC fall, outside | -70.0 | -60.0 | 3 3 3 3 | 3 3 3 3 | stands, straying 5.8 % of VDD (1.8 % in div3) | pass |
| ss | setup, MC fall, disturbed | -70.0 | -91.1 | 2 3 3 3 | 3 3 3 3 | falls 309.8 ps after CLK (306.9 ps in div2), a push-out of 0.9 % | pass, disturbed by its decision |
| ss | hold, MC fall, outside | -146.3 | -136.3 | 2 3 3 3 | 2 3 3 3 | falls 306.2 ps after CLK (306.9 ps in div2), a push-out of -0.2 % | pass |
| ss | hold, MC fall, disturbed | -146.3 | -190.2 | 2 3 3 3 | 2 3 3 3 | falls 306.3 ps after CLK (306.9 ps in div2), a push-out of -0.2 % | listed miss |
| ss | setup, MC rise, outside | -70.0 | -60.0 | 2 2 2 2 | 2 2 2 2 | falls 306.4 ps after CLK (306.9 ps in div2), a push-out of -0.2 % | pass |
| ss | setup, MC rise, disturbed | -70.0 | -91.1 | 2 2 2 2 | 2 2 2 2 | falls 306.3 ps after CLK (306.9 ps in div2), a push-out of -0.2 % | listed miss |
| ss | hold, MC rise, outside | -146.3 | -136.3 | 3 2 2 2 | 3 2 2 2 | stands, straying 0.9 % of VDD (1.8 % in div3) | pass |
| ss | hold, MC rise, disturbed | -146.3 | -190.2 | 2 2 2 2 | 3 2 2 2 | falls 398.9 ps after CLK (306.9 ps in div2), a push-out of 30.0 % | pass, disturbed by its decision |

## Contention in divide-by-2

With MC = 1, flip-flop 1's stage-3 pull-up (gate S2A) turns on against the MC NMOS in every second clock-high phase. The mode bench reads S3 and the supply current in its divide-by-2 run at 70 % of each input period, where CLK is still above VDD/2 and OUT has settled, and takes the fighting current as the difference between the periods with S2A low and the others.

```
tt: at 70 % of the 22 input periods with S2A low, S3 at 587.5 mV with S2A at -85.7 mV, and the supply current less that of the 23 others: 202.58 uA; S3's highest level while CLK is high in those periods: 590.9 mV
ss: at 70 % of the 22 input periods with S2A low, S3 at 598.1 mV with S2A at -77.5 mV, and the supply current less that of the 23 others: 118.65 uA; S3's highest level while CLK is high in those periods: 605.3 mV
```

The second method (`python -m ulsca.contention_check` in `make check`) solves the DC operating point of the two devices alone, with the pull-up's gate at the S2A level that the bench read.

```
ulsca_div23_merged contention, tt (1.2 V): MP14 with its gate at S2A's -85.7 mV against MN16 with its gate at VDD, both on S3, at a DC operating point
  S3: 587.5 mV in the mode bench, 601.6 mV at the operating point, ratio 0.976
  current: 202.58 uA in the mode bench, 201.63 uA at the operating point, ratio 1.005
  both ratios must lie within 0.850 to 1.176: they do

ulsca_div23_merged contention, ss (1.08 V): MP14 with its gate at S2A's -77.5 mV against MN16 with its gate at VDD, both on S3, at a DC operating point
  S3: 598.1 mV in the mode bench, 618.3 mV at the operating point, ratio 0.967
  current: 118.65 uA in the mode bench, 111.55 uA at the operating point, ratio 1.064
  both ratios must lie within 0.850 to 1.176: they do
```

## Run

Generated by `python -m ulsca.datasheet ulsca_div23_merged` from lib/ (written by `make lib`) and build/signoff/ulsca/spec/values.csv, written by `make check` at commit c50178c.
