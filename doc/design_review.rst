Design review
=============

The architecture was examined before any layout was drawn, for faults in
ordinary operation, at limits and mode changes, and against the CI budgets.
The design review of the architecture lists the findings R1 to R11, and its
review of the template, leakage and comparison changes the findings L1 to L5.
Each table keeps a finding with its fix and the test or run that covers it.

Where that test or run is not built yet, the row of ``signoff/pending`` that
stands for it is named. A key that contains ``*`` stands for every pending row
that it matches.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - With MC = 1 the NMOS that embeds the first NOR fights the stage-3
       PMOS of flip-flop 1 in every second clock-high phase. At constant
       widths S3 sits near 0.46 V at tt and divide-by-2 power roughly
       doubles.
     - high
     - ``ulsca_div23_merged`` keeps the contention as a stated property.
       ``ulsca_div23_balanced`` sizes the NMOS to hold S3 below 20 % of VDD
       at tt and ss, and its datasheet states the current. A gated cell is
       planned.
     - The mode bench of ``ulsca_div23_merged`` reads S3 and the fighting
       current in its divide-by-2 run (``benches/prescaler.py``, with tests
       of the reader in ``tests/test_prescaler.py``), its datasheet states
       both at tt and ss, and ``python -m ulsca.contention_check`` in
       ``make check`` compares them with a DC operating point of the two
       devices. The power rows and the power ratio goal of the merged cell
       are judged in every run, and ``power_ratio_div2_merged`` misses.
       Pending: ``ulsca:goals:power_ratio_div2_merged``,
       ``ulsca:spec:power_div2_balanced*``,
       ``ulsca:goals:power_ratio_div2_balanced``,
       ``unbuilt:cell:ulsca_div23_balanced``,
       ``unbuilt:datasheet:all_cells``, ``unbuilt:later:gated_merged``.
   * - R2
     - Diffusion drawn 0.30 um from the NWell edge breaks NW.c and NW.d,
       which need 0.31 um. Every slice that fills a device band fails DRC.
     - medium
     - NMOS diffusion ends at y = 1.44 um and PMOS diffusion starts at
       y = 2.06 um. The check in the template module raises an error for a
       band edge closer to the NWell edge.
     - signoff's drc check on every cell and its abutment check on every
       pair of row cells, and the band check of the template module
       (``ulsca/template.py``).
   * - R3
     - At 2 GHz the kit-cell divider fails at ss, so its power and the
       power ratio goals cannot be measured. One swing figure also hides
       that divide-by-2 and divide-by-3 need different swings.
     - high
     - Power, lock and swing are measured at 1 GHz at both corners. Swing
       is reported for each mode.
     - The mode and swing benches (``benches/prescaler.py``), which run
       at 1 GHz at tt and ss and report swing for each mode. The kit
       divider's rows are stretch rows that signoff judges in every run,
       and signoff computes the power ratio goals from them. Pending: the
       rows of the merged and balanced cells (``ulsca:spec:power_div*``,
       ``ulsca:spec:lock_*``, ``ulsca:spec:swing_div*``) and the power
       ratio goals (``ulsca:goals:power_ratio_*``).
   * - R4
     - A planted cut that patches only the CDL either fails LVS before any
       bench runs or leaves the extracted netlist whole, because the PCell
       draws its own wiring. A cut gate left open floats near 0.67 V.
     - medium
     - Each fault patch edits the CDL and the PCell source together, so
       LVS still passes, and ties a cut input to a rail.
     - Faults ``cut_nor_nmos`` and ``cut_nor_node`` in signoff's faults
       check. Each patch in ``tests/faults`` edits the schematic and the
       PCell of ``ulsca_div23_merged``, and the faults check rebuilds the
       layout, extracts it and runs the mode bench.
   * - R5
     - The requirement expects the divide-by-3 test to catch a removed
       embedding NMOS. That NMOS acts only in divide-by-2 mode, and
       without it the cell always divides by 3.
     - medium
     - None in the circuit. The departure from the requirement is recorded
       here. ``cut_nor_nmos`` must fail the divide-by-2 period rows and
       ``cut_nor_node`` (S3 cut between the flip-flops) must fail the
       divide-by-3 period rows of ``ulsca_div23_merged``.
     - signoff's faults check with both faults: ``cut_nor_nmos`` turns
       ``div2_periods_min_merged`` from pass to fail and ``cut_nor_node``
       turns ``div3_periods_min_merged``.
   * - R6
     - The lowest working frequency was set at ss only, where it is lowest.
       A full-swing sine stops dividing at 50 to 100 MHz at ss and 125 C
       but at 0.5 to 1 GHz at ff and 125 C.
     - medium
     - fmin is measured at 125 C at tt and ss, with a bound that keeps an
       operating window and a stretch bound. The datasheet states the
       square-clock and sine limits.
     - fmin and toggle benches, and the stretch row
       ``stretch_fmin_div3_balanced``. Pending: ``ulsca:spec:fmin_div*``,
       ``ulsca:spec:toggle_fmin_tspc*``, ``ulsca:spec:toggle_fmin_etspc*``.
   * - R7
     - "PMOS stronger" gives no size for the E-TSPC flip-flop. At a ratio
       of 3 stage 2 droops and leaks into the stored node, which lost a 0
       after 18 ns at tt and 125 C.
     - medium
     - Every stage sized by drive ratio with a longer L on the weak device
       (PMOS over NMOS about 5 in stages 2 and 3, NMOS over PMOS about 3 in
       stage 1, inside the single-finger widths of the floorplan). The
       stored state is checked at 125 C at tt and ss, and the datasheet
       states the level and static current of each ratioed state. A stored
       0 still decays in tens of nanoseconds at tt and 125 C with the clock
       stopped low, which the datasheet states.
     - signoff's logic check at tt and ss, the switch-level tests of
       ``tests/test_flip_flops.py``, the retention study
       ``benches/etspc_states.py`` and the fmin row of the toggle bench.
       Pending: ``ulsca:spec:toggle_fmax_etspc_ss*``.
   * - R8
     - The comparison divider's equations assume inverting flip-flops.
       ``sg13g2_dfrbpq_1`` is non-inverting, and wired literally the
       divider settles to a fixed state.
     - low
     - OUT = Q2, D1 = Q2, N1 = NOR(not Q1, MC), D2 = NOR(Q2, N1) with
       RESET_B tied high, checked by a switch-level model over every start
       state.
     - The switch-level model of the kit mapping over every start state
       in ``tests/test_prescaler.py``, and the period rows of the kit
       divider's mode bench. These are stretch rows, because signoff binds
       no row of a bench of kit cells only, and signoff judges them in
       every run and computes the ratio goals from them. The datasheet
       comparison stays under ``unbuilt:study:kit_comparison``.
   * - R9
     - About 550 loaded bench runs and a kit-cell comparison of 26 to 36 s
       a run take 106 to 152 core-minutes, which is 53 to 76 minutes on a
       2-core machine before anything else runs.
     - high
     - A core-minute budget for each stage and a fixed run count for every
       bench. Mode, power and lock share one run, the grid bench runs on
       the balanced cell at tt only, and the sensitivity map runs outside
       CI.
     - ``.ci/run``, which prints each stage's wall time and the core count,
       and the bench time table of ``python -m ulsca.bench_times`` in
       ``make check``.
   * - R10
     - 7 by 7 tables, 3 by 3 constraints and prescaler states reached by
       clocking cost 191 core-minutes.
     - medium
     - 5 by 5 delay and slew tables, state set by ``.ic``, energy from the
       arc runs, within 20 core-minutes for both corners. Setup and hold
       later became tables under C3.
     - The characteriser (``ulsca/characterise.py``) and the
       characterisation stage time printed by ``.ci/run``.
   * - R11
     - The datasheet comparison fault runs a full fmax bisection, and
       signoff runs a command fault twice in series. That takes 7 to 10
       minutes of wall time that more cores cannot shorten.
     - medium
     - One mode and corner, bracketed to 20 % around the committed figure,
       6 steps.
     - Fault ``reverse_balanced_pmos`` and the faults stage time printed by
       ``.ci/run``. Pending: ``unbuilt:fault:reverse_balanced_pmos``.

Cases of the second review
--------------------------

A second review of the architecture and the specification found three cases
by reading alone. Its cases 1 to 3 are C1 to C3.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - C1
     - In a merged or balanced cell with MC = 1, S3 is held low until CLK
       falls and then floats. A fall of MC while CLK is low cannot raise
       S3, so the cell gives a period of 2 where the equation
       S3 = q1 and not MC and the conventional cell give 3.
     - high
     - MC settles before the CLK fall that follows a rise of OUT and holds
       through the next rising edge. The Liberty of ``ulsca_div23_merged``
       states that window for both MC edges as a setup against the falling
       CLK and a hold against the rising CLK, its Verilog model makes OUT
       unknown when MC moves inside it, and signoff's logic check runs the
       cell on its own vectors, which move MC only outside the window
       (checked by ``tests/test_vectors.py``). With those vectors signoff
       simulates none of the cell's constraints. The mode bench runs MC
       edges 10 ps outside each edge of the window at the Liberty figures,
       and one inside it whose period is reported.
     - The mode bench's window runs and every output period of its main
       run (``benches/prescaler.py``), ``tests/test_verilog.py`` for the
       model. Pending: ``unbuilt:cell:ulsca_div23_balanced``.
   * - C2
     - With QN = 1 stored and CLK falling slowly, PMOS(CLK) lifts S2 while
       NMOS(CLK) still conducts, and QN discharges. The delay tables time
       QN after the rising edge only, so a routed clock past that slew
       passes timing and loses data. The characteriser's slew search on
       the extracted ulsca_tspc_dff showed the loss at both corners.
     - high
     - The largest CLK slew on either edge at which each cell keeps its
       state is found at tt and ss. It is written as the CLK
       max_transition, and the CLK slew tables end there.
     - The characteriser's CLK slew search at tt and ss
       (``ulsca/characterise.py``) and the CLK max_transition of both
       Liberty files.
   * - C3
     - On a slow CLK rise, PMOS(CLK) still conducts above 50 % of VDD while
       NMOS(CLK) is on, and a fall of D in that window is stored. The
       window grows with the clock slew, so a hold time taken at the
       middle slew is short for slower clocks. The hold tables of
       ulsca_tspc_dff show the growth at both corners.
     - medium
     - Setup and hold are characterised as tables over CLK and D slew, up
       to the CLK max_transition of C2.
     - The characteriser's setup and hold tables over CLK and D slew at tt
       and ss (``ulsca/characterise.py``).

Findings of the review of the template, leakage and comparison changes
-----------------------------------------------------------------------

After the first three slices were measured, the architecture changed its
device pitch, spine tracks, leakage definition, kit comparison rows and output
buffer. The design review of those changes lists the findings L1 to L5.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - L1
     - Gate pads cannot follow the 0.31 um series gate pitch. Two 0.30 um
       pads of a stack at that pitch leave 0.01 um where Gat.b needs
       0.18 um, and the channel holds one row of gate contacts only.
     - medium
     - The template states one gate-contact row (contact centres from 1.66
       to 1.84 um), a pad pitch of 0.48 um, 0.68 um around a Metal1
       crossing and pads jogged off a stack. A gate may also take its pad
       under the NMOS band or over a short PMOS, and poly bridges join
       gates of one net beyond the bands, so that the channel holds fewer
       pads. Slice widths follow from pads and crossings.
     - signoff's drc and abutment checks on the three redrawn slices, the
       template test with a case just past each pitch
       (``tests/test_template.py``) and the tests of the device-chain
       primitive (``tests/test_draw.py``).
   * - L2
     - The E-TSPC fighting current is left out of ``leakage_power``, and
       the leakage of every cell comes from a DC operating point in which
       floating dynamic nodes settle near mid-rail.
     - high
     - Leakage from a transient 1 to 10 ns after the edge that set the
       state, with the ratioed current in the state's ``leakage_power``.
       The datasheets give the current with the clock stopped high and low
       and the time each dynamic node stays within 10 % of its rail, at tt,
       tt at 125 C and ss, with the E-TSPC off-state leakage alone.
     - The characteriser's leakage task, which refuses a state whose nets
       leave their rails within the span (``tests/test_characterise.py``);
       the second method ``python -m ulsca.leakage_check`` in
       ``make check``, from single-device off currents at one state of each
       flip-flop; the holding bench ``benches/holding.py`` in
       ``make datasheets``. signoff's arcs check takes leakage from a DC
       operating point and disagrees in the states that it compares, so
       those items stand as 'tool:' rows ``ulsca:arcs:*/leakage/*``.
   * - L3
     - The power ratio goal left out the clock input, which a TSPC cell
       charges from the clock source and a kit flip-flop buffers from its
       own supply.
     - medium
     - The mode bench prints ``clock_power_div2_uw`` and
       ``clock_power_div3_uw``, and the power ratio goals compare supply
       plus clock power.
     - Spec rows ``clock_power_*_conv`` and ``clock_power_*_kit``, the
       goals ``power_ratio_*_conv``, and the second method of the mode
       bench, which compares the clock power with the Liberty CLK
       capacitance times VDD squared and the frequency. Pending: the rows
       of the merged and balanced cells (``ulsca:spec:clock_power_*``,
       ``ulsca:goals:power_ratio_*``).
   * - L4
     - The merged cells' MC window leaves half an input period for a
       counter loop, less than the cell's own CLK to OUT delay at
       3.5 GHz.
     - high for the counter, medium for the first release
     - The merged datasheets state the longest MC loop delay that each
       frequency allows, and the mode bench runs MC edges just outside
       each edge of the window.
     - The datasheet of ``ulsca_div23_merged`` (its MC window section) and
       the window runs of its mode bench. Pending:
       ``unbuilt:cell:ulsca_div23_balanced``.
   * - L5
     - The stage budgets summed to 58 minutes on 2 cores, leaving no time
       for set-up, views, unit tests and the routed block's DRC and LVS.
     - medium
     - Set-up, views, tests and the block's DRC and LVS have a budget line
       of their own, the block flow is timed on 2 cores, and whole CI is
       held to 45 minutes on 2 cores.
     - ``.ci/run``, which prints each stage's wall time and the core
       count, run once more under ``taskset -c 0,1`` before a landing.
