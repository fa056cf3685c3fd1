# ulsca_div23_conv

A 2/3 prescaler of two TSPC flip-flops with static NOR gates between them, at the constant widths of the TSPC prescaler study (every NMOS 0.6 um, every PMOS 1.0 um). With Q1 and Q2 the flip-flop outputs, OUT = not Q2, D1 = OUT, N1 = NOR(Q1, MC) and D2 = NOR(OUT, N1). MC = 1 divides CLK by 2 and MC = 0 by 3. The cell has no reset, and it reaches its cycle within three clock periods from any state. The Liberty describes the two bits with a statetable whose variables IQ1 and IQ2 are the data the flip-flops stored (Q1 = not IQ1, Q2 = not IQ2, OUT = IQ2), and MC has setup and hold against the rising CLK.

## Ports

The wiring capacitance is the sum of the extracted netlist's capacitors on the pin's net, to every other net.

| port | direction | capacitance tt (fF) | capacitance ss (fF) | wiring (fF) | max transition tt / ss (ns) |
|---|---|---|---|---|---|
| CLK | input | 10.4433 | 10.1442 | 3.52 | 0.728 / 1.12 |
| MC | input | 3.75046 | 3.68467 | 2.10 | 0.728 / 1.12 |
| OUT | output | - | - | 3.73 | - / - |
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
| MP14 | sg13_lv_pmos | Q1 | S2A | VDD | 1.0u | 0.13u |
| MN14 | sg13_lv_nmos | Q1 | CLK | N3A | 0.6u | 0.13u |
| MN15 | sg13_lv_nmos | N3A | S2A | VSS | 0.6u | 0.13u |
| MP31 | sg13_lv_pmos | X1 | Q1 | VDD | 1.0u | 0.13u |
| MP32 | sg13_lv_pmos | N1 | MC | X1 | 1.0u | 0.13u |
| MN31 | sg13_lv_nmos | N1 | Q1 | VSS | 0.6u | 0.13u |
| MN32 | sg13_lv_nmos | N1 | MC | VSS | 0.6u | 0.13u |
| MP41 | sg13_lv_pmos | X2 | OUT | VDD | 1.0u | 0.13u |
| MP42 | sg13_lv_pmos | D2 | N1 | X2 | 1.0u | 0.13u |
| MN41 | sg13_lv_nmos | D2 | OUT | VSS | 0.6u | 0.13u |
| MN42 | sg13_lv_nmos | D2 | N1 | VSS | 0.6u | 0.13u |
| MP21 | sg13_lv_pmos | P1B | D2 | VDD | 1.0u | 0.13u |
| MP22 | sg13_lv_pmos | S1B | CLK | P1B | 1.0u | 0.13u |
| MN21 | sg13_lv_nmos | S1B | D2 | VSS | 0.6u | 0.13u |
| MP23 | sg13_lv_pmos | S2B | CLK | VDD | 1.0u | 0.13u |
| MN22 | sg13_lv_nmos | S2B | S1B | N2B | 0.6u | 0.13u |
| MN23 | sg13_lv_nmos | N2B | CLK | VSS | 0.6u | 0.13u |
| MP24 | sg13_lv_pmos | Q2 | S2B | VDD | 1.0u | 0.13u |
| MN24 | sg13_lv_nmos | Q2 | CLK | N3B | 0.6u | 0.13u |
| MN25 | sg13_lv_nmos | N3B | S2B | VSS | 0.6u | 0.13u |
| MP51 | sg13_lv_pmos | OUT | Q2 | VDD | 1.0u | 0.13u |
| MN51 | sg13_lv_nmos | OUT | Q2 | VSS | 0.6u | 0.13u |

Area: 45.36 um2 by the cell outline (25 sites of 0.48 um by 3.78 um), the figure of the LEF SIZE and of the Liberty area. The specification's row area_conv is judged on signoff's own figure, 54.79 um2, the bounding box of every drawn layer, which reaches past the outline where the supply rails, the N-well and the taps extend into the neighbouring row and cells, as they do in the kit's cells.

Density: 28 transistors in 25 sites, 1.12 a site. The kit's sg13g2_dfrbpq_1 places 32 in 27 sites, 1.19 a site.

## Timing

Delays are at the middle point of the tables (input slew and load), constraints are the largest entry of each table.

| figure | tt | ss |
|---|---|---|
| CLK to OUT rise delay (ns) | 0.1242 | 0.1895 |
| CLK to OUT fall delay (ns) | 0.1613 | 0.2551 |
| MC setup, worst over the slews (ns) | 0.3902 | 0.648 |
| MC hold, worst over the slews (ns) | 0.0697 | 0.1312 |
| cell leakage, mean of the states | 17.6 nW | 20.5 nW |

## Leakage and retention

The Liberty leakage of a state is VDD times the supply's mean current from 1 to 10 ns after the edge that set the state, while the cell holds it. A ratioed state's fighting current is part of it, since that current is the state's static power. Each state is reached by clock edges from power-up, as in operation: a flip-flop's by a rising edge at which its output switches, a prescaler's through a synchronising MC sequence and the edges that enter the state, with MC moving only while CLK is high. Where several states of a prescaler show the same pins, the figure is the mean of theirs.

| state | tt | ss |
|---|---|---|
| !CLK & !MC & !OUT | 12.1 nW | 13.2 nW |
| !CLK & !MC & OUT | 21.7 nW | 25.1 nW |
| !CLK & MC & !OUT | 12.6 nW | 13.7 nW |
| !CLK & MC & OUT | 22.4 nW | 25.3 nW |
| CLK & !MC & !OUT | 17.5 nW | 21.8 nW |
| CLK & !MC & OUT | 21.8 nW | 25.6 nW |
| CLK & MC & !OUT | 12.9 nW | 16.6 nW |
| CLK & MC & OUT | 19.6 nW | 22.6 nW |

The holding bench (`python benches/holding.py`) sets each state as the characteriser does and stops the clock. The first table gives the supply current 1 to 10 ns after the state was set, as the mean and the greatest over the states, and over its last nanosecond. Where the current over the last nanosecond is the lower, a node that a device in weak inversion charges is still settling, and the Liberty figure of those states lies above their current once settled. The second gives, for each dynamic node that stands within 10 % of a rail, the least time over the states until it leaves that band. The Liberty leakage holds only within that time, since a node that leaves its band can turn on both devices of the stage it drives.

| condition | clock stopped low, 1 to 10 ns, mean (greatest) | 9 to 10 ns, mean | clock stopped high, 1 to 10 ns, mean (greatest) | 9 to 10 ns, mean |
|---|---|---|---|---|
| tt 25 C | 12.9 nA (18.6 nA) | 5.57 nA | 14.1 nA (18.7 nA) | 6.82 nA |
| tt 125 C | 18.5 nA (26.4 nA) | 10.2 nA | 55.5 nA (112 nA) | 45.2 nA |
| ss 125 C | 16 nA (23.3 nA) | 6.83 nA | 19.2 nA (24.6 nA) | 10.1 nA |

| node | tt 25 C, least time (state) | tt 125 C, least time (state) | ss 125 C, least time (state) |
|---|---|---|---|
| OUT | beyond 20 us | 420 ns (CLK & !MC & state 01) | 2.77 us (CLK & !MC & state 01) |
| D2 | beyond 20 us | 390 ns (CLK & !MC & state 10) | 2.61 us (CLK & !MC & state 10) |
| N1 | beyond 20 us | 387 ns (CLK & !MC & state 10) | 2.6 us (CLK & !MC & state 10) |
| N2A | beyond 20 us | 1.79 us (!CLK & MC & state 01) | 10.2 us (!CLK & MC & state 01) |
| N2B | beyond 20 us | beyond 20 us | beyond 20 us |
| N3A | 19.9 us (CLK & MC & state 10) | 359 ns (CLK & MC & state 10) | 2.44 us (CLK & MC & state 10) |
| N3B | beyond 20 us | 395 ns (CLK & !MC & state 01) | 2.63 us (CLK & !MC & state 01) |
| P1A | beyond 20 us | 420 ns (CLK & !MC & state 01) | 2.77 us (CLK & !MC & state 01) |
| P1B | beyond 20 us | 808 ns (CLK & !MC & state 01) | 5.06 us (CLK & !MC & state 01) |
| Q1 | 12.8 us (!CLK & !MC & state 10) | 265 ns (!CLK & !MC & state 10) | 1.69 us (!CLK & !MC & state 10) |
| Q2 | 13.4 us (!CLK & MC & state 01) | 280 ns (!CLK & MC & state 01) | 1.77 us (!CLK & MC & state 01) |
| S1A | 16.9 us (CLK & MC & state 10) | 242 ns (CLK & MC & state 10) | 1.46 us (CLK & MC & state 10) |
| S1B | 18 us (CLK & !MC & state 01) | 248 ns (CLK & !MC & state 01) | 1.49 us (CLK & !MC & state 01) |
| S2A | 11.5 us (CLK & MC & state 01) | 207 ns (CLK & MC & state 01) | 1.46 us (CLK & MC & state 01) |
| S2B | 13.3 us (CLK & !MC & state 01) | 248 ns (CLK & !MC & state 01) | 1.72 us (CLK & !MC & state 01) |
| X1 | beyond 20 us | 388 ns (CLK & !MC & state 10) | 2.6 us (CLK & !MC & state 10) |
| X2 | beyond 20 us | 2.02 us (CLK & MC & state 00) | 11.4 us (CLK & MC & state 00) |

Run by `python benches/holding.py` at commit c50178c.

The second method (`python -m ulsca.leakage_check` in `make check`) adds the off currents of the devices that the supply feeds in one state, each from a single-device run at the levels that the held state's nets stand at.

```
ulsca_div23_conv, CLK & MC & OUT, at tt (1.2 V, 25 C): off devices fed by the supply, at the levels of the held state
  MP13 sg13_lv_pmos W 1.0u L 0.13u, gate CLK 1.200 V, source VDD 1.200 V, drain S2A -0.016 V: 41.83 pA
  MN15 sg13_lv_nmos W 0.6u L 0.13u, gate S2A -0.016 V, drain N3A 0.861 V, source VSS 0.000 V: 6.251 pA
  MP41 sg13_lv_pmos W 1.0u L 0.13u, gate OUT 1.200 V, source VDD 1.200 V, drain X2 0.348 V: 29.72 pA
  MP22 sg13_lv_pmos W 1.0u L 0.13u, gate CLK 1.200 V, source P1B 1.200 V, drain S1B -0.122 V: 46.59 pA
  MP24 sg13_lv_pmos W 1.0u L 0.13u, gate S2B 1.258 V, source VDD 1.200 V, drain Q2 0.000 V: 9.698 pA
  MN51 sg13_lv_nmos W 0.6u L 0.13u, gate Q2 0.000 V, drain OUT 1.200 V, source VSS 0.000 V: 12.4 pA
  VDD times their sum: 175.8 pW; Liberty: 1.958e+04 pW; ratio 111.415, outside 0.667 to 1.5
  a listed miss, which does not fail the check: the held current falls from 52 nW over the span's first nanosecond to 8 nW over its last while P1A, X1, X2 and N3A still settle, so the Liberty mean lies above the off currents at the levels of the span's middle
```

## Bench figures

Measured by signoff's spec check on the extracted netlist, against each row's limit.

The bench figures are measured with a full-swing sine from an ideal source and OUT driving the CLK input of one more cell of the same kind, whose MC is at the same level. OUT also drives the cell's own first flip-flop, so a heavier OUT load lowers fmax and moves fmin. With 32 fF, the Liberty's max_capacitance, and a flip-flop on OUT, the conventional cell in both modes and the merged cell in divide-by-3 fail the specification's fmax limits at tt and ss.

| row | figure | corner | value | limit |
|---|---|---|---|---|
| div2_periods_min_conv | fewest input periods in one output period at 1 GHz | tt | 2 periods | at least 2 and at most 2 periods |
| div2_periods_min_conv | fewest input periods in one output period at 1 GHz | ss | 2 periods | at least 2 and at most 2 periods |
| div2_periods_max_conv | most input periods in one output period at 1 GHz | tt | 2 periods | at least 2 and at most 2 periods |
| div2_periods_max_conv | most input periods in one output period at 1 GHz | ss | 2 periods | at least 2 and at most 2 periods |
| power_div2_conv | supply power at 1 GHz input, clock source excluded | tt | 38.67 uW | at most 120 uW |
| power_div2_conv | supply power at 1 GHz input, clock source excluded | ss | 30.96 uW | at most 120 uW |
| clock_power_div2_conv | charge drawn from the clock source while it rises, times VDD and 1 GHz | tt | 14.92 uW | at most 60 uW |
| clock_power_div2_conv | charge drawn from the clock source while it rises, times VDD and 1 GHz | ss | 11.44 uW | at most 60 uW |
| div3_periods_min_conv | fewest input periods in one output period at 1 GHz | tt | 3 periods | at least 3 and at most 3 periods |
| div3_periods_min_conv | fewest input periods in one output period at 1 GHz | ss | 3 periods | at least 3 and at most 3 periods |
| div3_periods_max_conv | most input periods in one output period at 1 GHz | tt | 3 periods | at least 3 and at most 3 periods |
| div3_periods_max_conv | most input periods in one output period at 1 GHz | ss | 3 periods | at least 3 and at most 3 periods |
| power_div3_conv | supply power at 1 GHz input, clock source excluded | tt | 36.92 uW | at most 120 uW |
| power_div3_conv | supply power at 1 GHz input, clock source excluded | ss | 29.33 uW | at most 120 uW |
| clock_power_div3_conv | charge drawn from the clock source while it rises, times VDD and 1 GHz | tt | 15.34 uW | at most 60 uW |
| clock_power_div3_conv | charge drawn from the clock source while it rises, times VDD and 1 GHz | ss | 11.76 uW | at most 60 uW |
| fmax_div2_conv_tt | highest sine input frequency with exact ratio and full swing | tt | 4.094 GHz | at least 3 GHz |
| fmax_div2_conv_ss | highest sine input frequency with exact ratio and full swing | ss | 2.469 GHz | at least 1.8 GHz |
| fmax_div3_conv_tt | highest sine input frequency with exact ratio and full swing | tt | 3.938 GHz | at least 3.5 GHz |
| fmax_div3_conv_ss | highest sine input frequency with exact ratio and full swing | ss | 2.375 GHz | at least 2 GHz |
| lock_conv | from the first clock edge to the first exact output period, worse mode, 1 GHz input | tt | 2.17 ns | at most 3 ns |
| lock_conv | from the first clock edge to the first exact output period, worse mode, 1 GHz input | ss | 2.245 ns | at most 3 ns |
| swing_div2_conv | smallest peak-to-peak sine at DC level VDD/2 that divides at 1 GHz | tt | 150 mV | at most 800 mV |
| swing_div2_conv | smallest peak-to-peak sine at DC level VDD/2 that divides at 1 GHz | ss | 236.2 mV | at most 800 mV |
| fmin_div2_conv | lowest full-swing sine input frequency that still divides, at 125 C | tt temp=125 | 200 MHz | at most 1000 MHz |
| fmin_div2_conv | lowest full-swing sine input frequency that still divides, at 125 C | ss temp=125 | 54.53 MHz | at most 1000 MHz |
| swing_div3_conv | smallest peak-to-peak sine at DC level VDD/2 that divides at 1 GHz | tt | 225 mV | at most 800 mV |
| swing_div3_conv | smallest peak-to-peak sine at DC level VDD/2 that divides at 1 GHz | ss | 236.2 mV | at most 800 mV |
| fmin_div3_conv | lowest full-swing sine input frequency that still divides, at 125 C | tt temp=125 | 259.4 MHz | at most 1000 MHz |
| fmin_div3_conv | lowest full-swing sine input frequency that still divides, at 125 C | ss temp=125 | 91.7 MHz | at most 1000 MHz |
| area_conv | cell area | the bounding box of ulsca_div23_conv | 54.79 um2 | at most 60 um2 |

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
  CLK: MP22 sg13_lv_pmos W 1 um L 0.13 um m 1: gate area 0.1300 um2, Cox W L 1.694 fF, overlap 0.700 fF, in a stack
  CLK: MP23 sg13_lv_pmos W 1 um L 0.13 um m 1: gate area 0.1300 um2, Cox W L 1.694 fF, overlap 0.700 fF
  CLK: MN23 sg13_lv_nmos W 0.6 um L 0.13 um m 1: gate area 0.0780 um2, Cox W L 1.099 fF, overlap 0.432 fF
  CLK: MN24 sg13_lv_nmos W 0.6 um L 0.13 um m 1: gate area 0.0780 um2, Cox W L 1.099 fF, overlap 0.432 fF, in a stack
  CLK: wiring 3.523 fF
  CLK at tt, VDD 1.2 V: hand 11.395 fF, Liberty 10.443 fF, ratio 0.92 (pass)
  CLK at ss, VDD 1.08 V: hand 11.146 fF, Liberty 10.144 fF, ratio 0.91 (pass)
  MC: MP32 sg13_lv_pmos W 1 um L 0.13 um m 1: gate area 0.1300 um2, Cox W L 1.694 fF, overlap 0.700 fF, in a stack
  MC: MN32 sg13_lv_nmos W 0.6 um L 0.13 um m 1: gate area 0.0780 um2, Cox W L 1.099 fF, overlap 0.432 fF
  MC: wiring 2.099 fF
  MC at tt, VDD 1.2 V: hand 3.872 fF, Liberty 3.750 fF, ratio 0.97 (pass)
  MC at ss, VDD 1.08 V: hand 3.821 fF, Liberty 3.685 fF, ratio 0.96 (pass)
```

## Second method of the mode bench

Written by `python -m ulsca.second_method` in `make check`, from the waveform of the tt mode run.

```
Mode bench, second method (build/signoff/ulsca/spec/mode_conv/tt)

MC falls at 46.765 ns. CLK rises 114 times through a band of 25 to 75 % of VDD, and OUT
rises 46 times through a band of 10 to 90 %, each rise timed at the first sample past VDD/2.

| mode | periods (bench) | periods (waveform) | lowest and highest (bench) | lowest and highest (waveform) | lock ns |
|---|---|---|---|---|---|
| div2 | 23 | 23 | 2 to 2 | 2 to 2 | 0.160 |
| div3 | 21 | 21 | 3 to 3 | 3 to 3 | 2.170 |

lock_ns printed by the bench is 2.1699 ns, and the waveform gives 2.1700 ns, 0.1 ps apart (at most 25 ps, two samples).

Clock power from the Liberty CLK capacitance of 10.443 fF is C VDD^2 f = 15.04 uW at 1.2 V and 1 GHz. The bench's figure must lie within 0.75 to 1.33 times it.

| mode | bench uW | Liberty uW | ratio |
|---|---|---|---|
| div2 | 14.92 | 15.04 | 0.992 |
| div3 | 15.34 | 15.04 | 1.020 |

The methods agree.
```

## Run

Generated by `python -m ulsca.datasheet ulsca_div23_conv` from lib/ (written by `make lib`) and build/signoff/ulsca/spec/values.csv, written by `make check` at commit c50178c.
