Design review
=============

The architecture was examined before any layout was drawn, for faults in
ordinary operation, at limits and mode changes, and against the CI budgets.
The design review of the architecture lists the findings R1 to R11, its
review of the template, leakage and comparison changes the findings L1 to L5,
and its review of the test-chip cells and the stand-ins the findings T1 to
T5. A second review gave the cases C1 to C3, and a third review of the
measurement code the findings M1 to M8, beside which the later finding M9
stands. Each table keeps a finding with its fix and the test or run that
covers it.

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
       widths the review put S3 near 0.46 V at tt and found that
       divide-by-2 power roughly doubles. The mode bench of the extracted
       cell gives 587.5 mV at tt and 598.1 mV at ss at 70 % of the clock
       period (``python -m ulsca.contention_check`` in ``make check`` at
       ``1d01d68``).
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
       rows of the balanced cell (``ulsca:spec:power_div*_balanced*``,
       ``ulsca:spec:lock_balanced*``, ``ulsca:spec:swing_div*_balanced*``),
       its power ratio goals (``ulsca:goals:power_ratio_*_balanced``) and
       ``ulsca:goals:power_ratio_div2_merged``.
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
     - The fmin benches of both built prescalers and the toggle benches of
       both flip-flops at 125 C, and the stretch row
       ``stretch_fmin_div3_balanced``. Pending: the balanced cell's
       ``ulsca:spec:fmin_div*_balanced*``.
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
       ``benches/etspc_states.py`` and the fmax and fmin rows of the
       E-TSPC toggle bench at tt and ss.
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
       every run and computes the ratio goals from them. The datasheet of
       ``ulsca_div23_merged`` sets its figures beside the kit divider's from
       the same run. The comparison in the other datasheets stays under
       ``unbuilt:study:kit_comparison``.
   * - R9
     - The review counted about 550 loaded bench runs and a kit-cell
       comparison of 26 to 36 s a run, 106 to 152 core-minutes, which is 53
       to 76 minutes on a 2-core machine before anything else runs.
     - high
     - A core-minute budget for each stage and a fixed run count for every
       bench. Mode, power and lock share one run, the grid bench runs on
       the balanced cell at tt only, and the sensitivity map runs outside
       CI.
     - ``.ci/run``, which prints each stage's wall time and the core count,
       and the bench time table of ``python -m ulsca.bench_times`` in
       ``make check``. In ``make check`` at ``1d01d68`` the benches took
       29.74 core-minutes, inside their budget of 50.
   * - R10
     - The review found that 7 by 7 tables, 3 by 3 constraints and
       prescaler states reached by clocking cost 191 core-minutes.
     - medium
     - 5 by 5 delay and slew tables, state set by ``.ic``, energy from the
       arc runs, within 20 core-minutes for both corners. Setup and hold
       later became tables under C3, the merged cell's window tables take
       5 clock slews, and leakage states are set by clock edges under M1.
     - The characteriser (``ulsca/characterise.py``) and the
       characterisation stage time printed by ``.ci/run``. ``make lib``
       at ``c6e12f6`` took 3038 core-seconds (50.6 core-minutes) for the
       four cells at both corners, over the budget of 20. The leakage states
       reached by clock edges at the held tolerances and the fine-step
       confirmations of the flip-flops' constraints account for most of the
       rise from 837 s on 2 cores in CI at ``8f6cbc6``.
   * - R11
     - The review estimated that the datasheet comparison fault, a full
       fmax bisection that signoff runs twice in series, takes 7 to 10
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
       simulates none of the cell's constraints, so the mode bench judges
       them (M3).
     - The mode bench's window runs (M3) and every output period of its
       main run (``benches/prescaler.py``), ``tests/test_verilog.py`` for
       the model. Pending: ``unbuilt:cell:ulsca_div23_balanced``.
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
       ``python -m ulsca.leakage_check`` in ``make check``, which
       re-simulates every state of a leakage 'tool:' row (M1) and, as a
       second method, compares one state of each cell with the off currents
       of its devices from single-device runs; the holding bench
       ``benches/holding.py`` in ``make datasheets``. signoff's arcs check
       takes leakage from a DC operating point and disagrees in the states
       that it compares, so those items stand as 'tool:' rows
       ``ulsca:arcs:*/leakage/*``.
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
       capacitance times VDD squared and the frequency. The merged cell's
       rows and goals are judged in every run. Pending: the balanced cell's
       ``ulsca:spec:clock_power_*_balanced*`` and
       ``ulsca:goals:power_ratio_*_balanced``, and
       ``ulsca:goals:power_ratio_div2_merged``.
   * - L4
     - The merged cells' MC window leaves half an input period for a
       counter loop, less than the cell's own CLK to OUT delay at
       3.5 GHz.
     - high for the counter, medium for the first release
     - The merged datasheets state the longest MC loop delay that each
       frequency allows, and the mode bench runs MC edges outside each
       edge of the window and at its disturbed point (M3).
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

Findings of the review of the test-chip cells and the stand-ins
---------------------------------------------------------------

The architecture then added the test-chip cells, their specification rows
and budget lines, and the stand-ins for what signoff does not simulate. The
design review of that change lists the findings T1 to T5.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - T1
     - A 4/5 prescaler on the merged cell moves MC inside the merged cell's
       window for a band of input periods inside its passing range, where
       it divides by 4 in divide-by-5. A bisection that assumes one pass
       and fail edge misses the band.
     - high
     - ``ulsca_div45`` uses the conventional 2/3 circuit, which samples MC
       at one rising edge, and a grid bench in divide-by-5 at tt and ss
       backs the bisection.
     - Pending: ``unbuilt:cell:ulsca_div45``,
       ``ulsca:spec:fmax_grid_div5_div45_tt*``,
       ``ulsca:spec:fmax_grid_div5_div45_ss*``.
   * - T2
     - Removing one inverter of ``ulsca_ring_inv`` leaves an even number of
       inversions, so the ring latches and its row fails by a voided run,
       and the comparison with the model is never tested.
     - high
     - A stopped ring prints a frequency of 0 and a model error of -100 %,
       and a second fault removes one buffer of ``ulsca_ring_buf``, which
       keeps running faster than its model.
     - Pending: ``unbuilt:fault:drop_ring_stage``,
       ``unbuilt:fault:drop_ring_buffer``,
       ``ulsca:spec:ring_model_error_inv*``,
       ``ulsca:spec:ring_model_error_buf*``.
   * - T3
     - The budget lines of the test-chip cells did not add up, and their
       characterisation, drawn checks, ring faults and grid bench were in
       no line.
     - medium
     - Lines for the cells' benches and for their characterisation and
       drawn checks, and whole CI held to 75 minutes on 2 cores.
     - ``.ci/run``, which prints each stage's wall time and the core count,
       run under ``taskset -c 0,1`` before each landing.
   * - T4
     - Goals of twice the kit divider's fmax for the balanced cell needed a
       gain over the merged cell that no sizing study had shown, and a goal
       cannot stand open at a release.
     - medium
     - The goals stay at 1.5 times the kit divider, and the balanced gain
       goals hold the balanced cell to the merged one.
     - Pending: ``ulsca:goals:fmax_ratio_*_balanced_*``,
       ``ulsca:goals:balanced_gain_*``.
   * - T5
     - "Disturbed 30 % short" is undefined for near-zero and negative
       constraints: 30 % of the merged cell's 2 ps setup is no step, and 0.7
       times a negative figure moves the edge to the safe side.
     - medium
     - The disturbed point moves the figure by the larger of 30 % of its
       magnitude and 10 ps, in the direction that shortens the margin.
     - The window runs of the merged cell's mode bench at tt and ss (M3)
       and ``python -m ulsca.constraint_check`` (M2), with tests of the
       disturbed point in ``tests/test_prescaler.py`` and
       ``tests/test_constraint_check.py``.

Findings of the third review
----------------------------

A review of the measurement code, tests and documents at ``8f6cbc6`` ran an
independent harness on the extracted netlists and drew 40 mutants of the
measurement code. Its findings are M1 to M8. M9, a fault of the constraint
characterisation found after that review, stands in the same table.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - M1
     - The leakage 'tool:' rows named a stand-in that checked one state of
       each cell at tt from single-device off currents. A tt figure of
       ``ulsca_tspc_dff`` multiplied by 10 failed no project check.
     - high
     - ``python -m ulsca.leakage_check`` re-simulates every state that a
       leakage 'tool:' row names, at that row's corner, reaching it by clock
       edges from power-up, and holds the Liberty figure to VDD times the
       supply's mean current over the characteriser's span within signoff's
       factor of 1.35. Its first run (``python -m ulsca.leakage_check
       --jobs 2`` at ``9e0e29b``) found five Liberty figures up to 18 times
       too low, because the characteriser set a state from a DC operating
       point or by ``.ic`` rather than by the edges of operation.
       The characteriser now sets every leakage state by those edges.
     - ``python -m ulsca.leakage_check`` in ``make check``, and its tests
       in ``tests/test_leakage_check.py`` (a Liberty figure scaled by 10 and
       by 1.4 fails, by 1.3 passes, a state missing from the Liberty
       fails).
   * - M2
     - The E-TSPC setup 'tool:' row named the characteriser's own search as
       its stand-in.
     - medium
     - ``python -m ulsca.constraint_check`` runs every point of each setup
       or hold table that a 'tool:' row names: the cell must work at the
       Liberty figure (QN within 10 % of its rail, push-out at most 10 %)
       and be disturbed at the point of T5. Its first run
       (``python -m ulsca.constraint_check --jobs 2`` at ``234f3d7``) found
       two points inside the cell's real setup. The characteriser now prepares its
       references as its races and confirms each flip-flop constraint at a
       1 ps step.
     - ``python -m ulsca.constraint_check`` in ``make check``, and
       ``tests/test_constraint_check.py``.
   * - M3
     - The merged cell's MC window was judged on one side only. A stated
       figure too large on either side passed (a hold of +300 ps in place
       of -81.5 ps).
     - high
     - The mode bench runs each side of the window with an MC fall and an
       MC rise, 10 ps outside the Liberty figure and at the disturbed point
       of T5, at tt and ss. A disturbed run must decide the other way, or
       push OUT's edge out by more than 10 % or let a standing OUT stray
       by more than the glitch margin, the rule by which the characteriser
       sets the window. The two pairs that have no flip point (an MC rise
       against the CLK fall, an MC fall against the CLK rise) are listed
       misses that must leave the list when they are disturbed. The window
       tables take 5 clock slews, since with 3 the interpolated tt window lay
       further on the safe side of the characteriser's own figure at the
       bench's sine than the disturbed step. The window sweep
       (``benches/window_sweep.py``) states the guard band between the
       decision's flip point and the Liberty figure in the datasheet.
     - The window runs of ``mode_merged`` at tt and ss, whose periods enter
       ``div2_periods_*_merged``, ``div3_periods_*_merged`` and
       ``lock_merged``; ``tests/test_prescaler.py`` (a figure moved to the
       safe side fails).
   * - M4
     - The datasheet writer dropped a section when its input was missing
       and still cited the run, and gave an unknown cell an empty
       description.
     - medium
     - Each missing or garbled input fails with its path, and an unknown
       cell fails.
     - ``tests/test_datasheet.py``.
   * - M5
     - Hand-written facts had gone stale: the conventional cell's device
       count in the merged datasheet, the S3 level and pending rows in this
       table, and the README's account of the leakage check and of a
       ``tests/fixtures`` folder.
     - low
     - Device counts come from the CDLs, and this table, the README and the
       datasheets were brought up to date.
     - ``tests/test_datasheet.py`` (device counts from the CDLs).
   * - M6
     - ``benches/etspc_states.py`` wrote datasheet figures with no commit or
       command, read one output stream for ngspice errors, and ended in a
       traceback on a failed measure.
     - low
     - The bench stamps its table as the holding bench does, runs ngspice
       through the project's runner, and fails with a message that names the
       deck.
     - ``tests/test_etspc_states.py``.
   * - M7
     - The 1 GHz bench clock, the 20 and 80 % slew thresholds and the
       corner-to-Liberty map were each written in several files.
     - low
     - One home each: ``ulsca.bench.power_frequency``,
       ``ulsca.characterise.SLEW_LOW`` and ``SLEW_HIGH``, and
       ``ulsca.characterise.corner_library``.
     - ``tests/test_characterise.py`` (the map) and the tests of each
       reader.
   * - M8
     - Tests asserted less than they seemed (``approx`` with its default
       absolute tolerance on picosecond figures), and a mutation draw left
       parts of the measurement code untested.
     - medium
     - Relative tolerance alone on every time figure, and tests written
       against behaviour for each surviving mutant.
     - ``tests/test_prescaler.py``, ``tests/test_bench.py``,
       ``tests/test_holding.py``, ``tests/test_etspc_states.py``,
       ``tests/test_leakage_check.py`` and
       ``tests/test_contention_check.py``.
   * - M9
     - At the largest slews the merged cell took an MC rise at its Liberty
       hold, at tt and ss.
     - high
     - Constraint trials clock every edge at the table's slew, confirmed at
       a 10 ps step.
     - Rows ``mc_hold_merged`` and ``mc_hold_disturbed_merged``.
