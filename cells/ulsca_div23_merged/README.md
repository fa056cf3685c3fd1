# ulsca_div23_merged

A 2/3 prescaler of two TSPC flip-flops in which the first NOR is merged into flip-flop 1 and the second into stage 1 of flip-flop 2, at the constant widths of the conventional cell (every NMOS 0.6 um, every PMOS 1.0 um). An NMOS with its gate on MC pulls flip-flop 1's output S3 low, so S3 = Q1 and not MC, flip-flop 2 samples NOR(S3, Q2), and D1 = OUT = not Q2. MC = 1 divides CLK by 2 and MC = 0 by 3. The cell has 23 devices where the conventional cell has 31. In divide-by-2 the MC NMOS fights flip-flop 1's stage-3 pull-up in every second clock-high phase, so S3 is a ratioed low there and the cell draws a static current while it lasts. The Liberty statetable uses the data the flip-flops stored (S3 = not IQ1 while MC = 0, Q2 = not IQ2, OUT = IQ2).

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
| MC hold, worst over the slews (ns) | -0.05814 | -0.09401 |
| cell leakage, mean of the states | 12.7 uW | 6.37 uW |

## Leakage and retention

The Liberty leakage of a state is VDD times the supply's mean current from 1 to 10 ns after the edge that set the state, while the cell holds it. A ratioed state's fighting current is part of it, since that current is the state's static power.

| state | tt | ss |
|---|---|---|
| !CLK & !MC & OUT | 19 nW | 21.6 nW |
| !CLK & !MC & !OUT | 10.8 nW | 12.7 nW |
| !CLK & MC & OUT | 13.1 nW | 15.7 nW |
| !CLK & MC & !OUT | 11 nW | 13.2 nW |
| CLK & !MC & OUT | 233 pW | 1.47 nW |
| CLK & !MC & !OUT | 278 pW | 1.76 nW |
| CLK & MC & OUT | 101 uW | 50.9 uW |
| CLK & MC & !OUT | 278 pW | 1.76 nW |

The holding bench (`python benches/holding.py`) sets each state as the characteriser does and stops the clock. The first table gives the supply current 1 to 10 ns after the state was set, as the mean and the greatest over the states, and over its last nanosecond. Where the current over the last nanosecond is the lower, a node that a device in weak inversion charges is still settling, and the Liberty figure of those states lies above their current once settled. The second gives, for each dynamic node that stands within 10 % of a rail, the least time over the states until it leaves that band. The Liberty leakage holds only within that time, since a node that leaves its band can turn on both devices of the stage it drives.

| condition | clock stopped low, 1 to 10 ns, mean (greatest) | 9 to 10 ns, mean | clock stopped high, 1 to 10 ns, mean (greatest) | 9 to 10 ns, mean |
|---|---|---|---|---|
| tt 25 C | 11.8 nA (20.3 nA) | 5.14 nA | 28.1 uA (169 uA) | 28.1 uA |
| tt 125 C | 21 nA (23.2 nA) | 12 nA | 26.4 uA (159 uA) | 26.4 uA |
| ss 125 C | 15.5 nA (25.5 nA) | 6.9 nA | 15.7 uA (94.3 uA) | 15.7 uA |

| node | tt 25 C, least time (state) | tt 125 C, least time (state) | ss 125 C, least time (state) |
|---|---|---|---|
| OUT | beyond 20 us | 1.68 us (CLK & !MC & state 10) | 9.35 us (CLK & !MC & state 10) |
| N2A | beyond 20 us | 2.93 us (!CLK & !MC & state 01) | 16.8 us (!CLK & !MC & state 01) |
| N2B | beyond 20 us | beyond 20 us | beyond 20 us |
| N3A | 17.1 us (CLK & !MC & state 10) | 310 ns (CLK & !MC & state 10) | 2.04 us (CLK & !MC & state 10) |
| N3B | 17.3 us (CLK & MC & state 11) | 322 ns (CLK & MC & state 11) | 2.09 us (CLK & MC & state 11) |
| P1A | beyond 20 us | beyond 20 us | beyond 20 us |
| P1B | beyond 20 us | 1.7 us (CLK & !MC & state 10) | 9.39 us (CLK & !MC & state 10) |
| P2B | beyond 20 us | 1.42 us (!CLK & !MC & state 11) | 8.62 us (!CLK & !MC & state 11) |
| Q2 | 12.1 us (!CLK & !MC & state 11) | 306 ns (!CLK & !MC & state 11) | 1.93 us (!CLK & !MC & state 11) |
| S1A | 12.8 us (CLK & !MC & state 10) | 164 ns (CLK & !MC & state 10) | 909 ns (CLK & MC & state 10) |
| S1B | 15.1 us (CLK & MC & state 11) | 195 ns (CLK & MC & state 11) | 1.02 us (CLK & MC & state 11) |
| S2A | 7.25 us (CLK & MC & state 01) | 111 ns (CLK & MC & state 01) | 793 ns (CLK & MC & state 01) |
| S2B | 8.15 us (CLK & MC & state 11) | 160 ns (CLK & !MC & state 11) | 1.11 us (CLK & MC & state 11) |
| S3 | 8.41 us (!CLK & !MC & state 11) | 180 ns (!CLK & !MC & state 11) | 1.17 us (!CLK & !MC & state 11) |

Run by `python benches/holding.py` at commit 6502ed6.

The second method (`python -m ulsca.leakage_check` in `make check`) adds the off currents of the devices that the supply feeds in one state, each from a single-device run at the levels that the held state's nets stand at.

```
ulsca_div23_merged, !CLK & !MC & !OUT, at tt (1.2 V, 25 C): off devices fed by the supply, at the levels of the held state
  MN11 sg13_lv_nmos W 0.6u L 0.13u, gate OUT 0.000 V, drain S1A 1.200 V, source VSS 0.000 V: 12.4 pA
  MN13 sg13_lv_nmos W 0.6u L 0.13u, gate CLK 0.000 V, drain N2A 0.860 V, source VSS 0.000 V: 9.493 pA
  MP14 sg13_lv_pmos W 1.0u L 0.13u, gate S2A 1.200 V, source VDD 1.200 V, drain S3 -0.089 V: 45 pA
  MP22 sg13_lv_pmos W 1.0u L 0.13u, gate Q2 1.241 V, source P1B 1.200 V, drain P2B 0.341 V: 10.51 pA
  MN23 sg13_lv_nmos W 0.6u L 0.13u, gate S1B 0.000 V, drain S2B 1.200 V, source N2B -0.171 V: 2814 pA
  MP51 sg13_lv_pmos W 1.0u L 0.13u, gate Q2 1.241 V, source VDD 1.200 V, drain OUT 0.000 V: 14.62 pA
  VDD times their sum: 3487 pW; Liberty: 1.078e+04 pW; ratio 3.092, outside 0.667 to 1.5
  a listed miss, which does not fail the check: the held current falls from 28 nW over the span's first nanosecond to 5 nW over its last, so the Liberty mean lies above the off currents at the levels of the span's middle
```

## Bench figures

Measured by signoff's spec check on the extracted netlist, against the specification's limits.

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

Figures of the same run, all after extraction and with the same drive, load and pass rule. The kit divider is built from sg13g2_dfrbpq_1, sg13g2_nor2_1 and sg13g2_inv_1, and its fmax search has its own bracket.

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
| MC hold after the CLK rise (the window's trail) | -0.05814 | -0.09401 |
| CLK to OUT rise delay, middle of the table (ns) | 0.1489 | 0.2316 |

A loop that changes MC from the CLK rise that raises OUT (a counter clocked by OUT) must bring MC to the cell within half an input period less the setup. The table gives that longest loop delay, and what is left of it after the cell's own CLK to OUT delay; a negative figure means that no loop fits.

| input frequency (GHz) | longest MC loop delay tt (ps) | after CLK to OUT tt (ps) | longest MC loop delay ss (ps) | after CLK to OUT ss (ps) |
|---|---|---|---|---|
| 1 | 498 | 349 | 526 | 294 |
| 2 | 248 | 99 | 276 | 44 |
| 2.625 (fmax_div3 ss) | 188 | 39 | 216 | -15 |
| 3 (fmax_div2 ss) | 165 | 16 | 193 | -39 |
| 4.344 (fmax_div3 tt) | 113 | -36 | 141 | -90 |
| 4.938 (fmax_div2 tt) | 99 | -50 | 127 | -104 |

The mode bench repeats its run with an MC fall 10 ps ahead of the setup before the CLK fall that follows an OUT rise, and with an MC rise 10 ps past the hold after the next CLK rise, at the Liberty figures for its 1 GHz sine and 20 ps MC edge. The output periods that follow must be those of the mode MC held through the window, and they join the mode's period figures. A third run moves MC in the middle of the CLK low phase, and its period is the cell's behaviour, not a pass mark.

```
tt setup: pass; MC falls 10 ps ahead of the Liberty setup of -35.0 ps before the CLK fall at 2.750 ns: periods 3 3 3 from the OUT rise at 2.449 ns, 3 3 3 expected
tt inside: MC falls 250 ps after the CLK fall at 2.750 ns: periods 2 from the OUT rise at 2.449 ns, reported as the cell's behaviour and not judged
tt hold: pass; MC rises 10 ps past the Liberty hold of -81.5 ps after the CLK rise at 56.250 ns: periods 3 2 2 2 from the OUT rise at 55.449 ns, 3 2 2 2 expected
ss setup: pass; MC falls 10 ps ahead of the Liberty setup of -60.6 ps before the CLK fall at 2.750 ns: periods 3 3 3 from the OUT rise at 2.533 ns, 3 3 3 expected
ss inside: MC falls 250 ps after the CLK fall at 2.750 ns: periods 2 from the OUT rise at 2.533 ns, reported as the cell's behaviour and not judged
ss hold: pass; MC rises 10 ps past the Liberty hold of -134.8 ps after the CLK rise at 56.250 ns: periods 3 2 2 2 from the OUT rise at 55.533 ns, 3 2 2 2 expected
```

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

Generated by `python -m ulsca.datasheet ulsca_div23_merged` from lib/ (written by `make lib`) and build/signoff/ulsca/spec/values.csv, written by `make check` at commit 6502ed6.
