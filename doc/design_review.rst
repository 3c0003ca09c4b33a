Design review
=============

The plan of the bias100n block was examined by reviewers who had no part in
writing it. Concrete cases were worked for each suspected fault, some with short
ngspice runs on the kit, and only faults that a case could show were reported.
We corrected the plan for every finding but C5 and fill in the last column of
the table as the parts that carry each test are built.

Findings S1 and S2 came from a second reading of the plan against the
specification, in which nothing was simulated. Each was then checked as its row
describes, and both were entered because they held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The CTAT diode is biased by the PTAT core, so with R2 in rhigh the
       output current spans 2.88 over corners and temperature even at the best
       weight and with ideal sources, against 2.67 allowed.
     - High
     - R1 stays rhigh and R2 is made of rppd, which brings the span to 2.03
       with 24 % PTAT. An rppd segment is added as a sixth leaf cell.
     - Built on the schematic. signoff's iout/schematic item runs the dc
       bench at all 210 conditions, and ``beibias spread`` reads the least and
       greatest output current from report.json and fails above 2.3. With
       the counts of ``beibias size`` the spread is 2.10 (66.55 to 139.79 nA,
       doc/bias100n.md).
   * - R2
     - With a filter τ of 60 µs at tt the outputs need 611 to 705 µs to settle
       within 5 % at ss_wcs_cold and 1.08 V, even with an ideal core.
     - High
     - R_f and C_f are sized from a large-signal run at ss_wcs_cold and
       ff_wcs_hot at 1.08 V and the lowest current. C_f of about 3 pF with R_f
       of about 5 MΩ settles in 176 µs and 135 µs at those corners.
     - Built: signoff's startup bench runs both cases at every corner and
       supply on the schematic. With R_f of 76 segments and 20 cmim units the
       outputs settle within 325 µs at ss_wcs_cold, 1.08 V and 199 µs at
       ff_wcs_hot, 1.08 V, against 500 µs (doc/bias100n.md).
   * - R3
     - The outputs are series stacks of 20 to 40 µm, beyond the 10 µm end of
       the table, and their upper fingers run at low VDS with a raised source,
       which no single-device table describes.
     - High
     - Unit tables sweep stacks of 1 to 5 leaf fingers at VDS of 0.2, 0.6 and
       1.0 V with VGS from −0.3 V. Weak inversion is looked up by ID/W, and a
       stack counts as one device in the noise check.
     - Built in part. tests/tables.test looks up four PMOS leaf fingers in
       series at 100 nA in the unit table and holds the result against a
       direct op of that stack (VSG 0.6322 V against 0.6319 V, gm/ID 6.517
       against 6.512), and an NMOS of L 4 µm at 5 nA/µm and 125 °C returns a
       negative VGS (−1.5 mV at tt, −41.6 mV at ff). ``make check-noise``
       predicts stacks of 3 and 5 fingers of both devices at gm/ID 5 and 8,
       and a PMOS stack of 4 at 100 nA, against direct .noise runs of the
       stacks (doc/noise_check.md). The unit tables now hold stacks of 1, 2,
       3, 4, 5, 8, 12 and 16 fingers at 0.1 to 1.32 V, and the block noise
       check predicts the block's own stacks of 2 to 12 fingers within 1.3 of
       ngspice's breakdown of its output noise. The CTAT sink of 30 fingers
       is beyond the tables and is a listed miss.
   * - R4
     - A bare mirror finger or dummy has no tap of its own, so it breaks the
       latch-up rules LU.a and LU.b and leaves an NWell that LVS cannot label.
     - High
     - Leaf cells are signed off only inside test tiles, where fingers and
       dummies sit within guard-ring segments and the passives form resistor
       strings and capacitor arrays.
     - Built. The leaf cells appear only inside tile_pmos, tile_nmos,
       tile_rhigh, tile_rppd and tile_cmim, and drc, lvs and pex pass on all
       five tiles in ``signoff run signoff/bias100n.toml``.
   * - R5
     - At ss, 125 °C and 1.08 V the bias-line diode needs up to 0.91 V of VSG,
       which leaves 0.17 to 0.21 V for the NMOS sink, and a sink of gm/ID 8.7
       then changes by 14 % across the supply.
     - High
     - The worst diode VSG plus the minimum sink VDS must stay within 1.03 V,
       sinks run in weak inversion with large area, and the core mirror gets
       longer channels or cascodes to keep its line change within 2 %. The
       sizing report prints a headroom margin for each stack and fails when one
       is negative.
     - Built. The line bench runs at ss_bcs_cold and 125 °C under the line
       row; the worst change of all corners is there, 2.16 % with the outputs
       at 0.6 V. ``make check-block`` prints the headroom margin of every
       stack at 1.08 V at its worst corner and fails on a negative one; the
       least is 10.5 mV (ctat_stack, ff_wcs_hot, 125 °C), and sink_ctat has
       14.5 mV. A planted negative margin in tests/cases/block fails
       tests/block.test. The sizing report of ``beibias size`` predicts the
       margin of every stack from the tables, and the planted design input
       tests/cases/size/negative_headroom.tcl stops ``beibias size``.
   * - R6
     - Under a layout fault an .ic on an unlabelled inner net is ignored with a
       warning, so the forced case starts from the operating point and the
       opened start-up branch passes startup_current.
     - High
     - The forced nets are labelled on metal in the top cell. The bench reads
       each forced net at t = 0, prints iout_final_na as 0 where the force did
       not take, and voids the run on any ngspice warning about an .ic.
     - Built on the schematic with bench switches in place of .ic (L1). The
       bench reads the five forced nets just before the release and prints
       the forced case's final currents as 0 where one is more than 10 mV
       from its forced value. The opened branch is caught at the cold corners
       (C2), not at tt. Labels in the top cell come with the layout.
   * - R7
     - When the table builder and the predictor share the gate-area term, a
       W/L patch there divides in one place and multiplies in the other, and
       the prediction still agrees with .noise.
     - Medium
     - The table header holds the swept W and L, and the builder normalises to
       unit gate area once. S2 moves the planted fault out of the shared term
       into a term of the predictor alone.
     - Built. Each table header holds the swept W, L, finger and stack
       counts, and only the table builder applies the gate area.
       tests/tables.test holds flicker per unit area at L of 4 µm over
       0.5 µm within 2× (1.61 at 10 nA/µm, tt, 27 °C, VDS 0.6 V). The flicker
       fault is planted in the predictor alone (S2).
   * - R8
     - The kit adds 4 nm of width and 2 nm of length error to each finger with
       no area scaling, and narrow fingers raise the output σ to 0.79 to
       0.91 %.
     - Medium
     - σ is budgeted with the full formula of the kit, and fingers are at
       least 1 µm wide.
     - Built, with leaf fingers 1 µm (PMOS) and 2 µm (NMOS) wide.
       `make characterise`, outside CI, runs 300 samples of the mc bench on
       the finger netlist at tt and fails above 0.7 %. It gave 0.468 % on the
       sizing of ``beibias size`` (0.451 % on the one before), and the kit's
       full formula gives 0.459 % (doc/bias100n.md). `beibias
       mismatch` holds the σ of signoff's 40 samples within 25 % of the
       formula in CI.
   * - R9
     - The supply row runs at all seven corners at 27 °C, and at ss_bcs the
       summed current is 1.52 to 1.59 times tt, so 300 nA at tt becomes 456 to
       477 nA rather than the 400 nA of the budget.
     - Medium
     - The tt budget is at most 285 nA, from an explicit branch list and the
       worst corner factor of the chosen design.
     - Built on the schematic. signoff's supply/schematic item holds
       isupply_na at all seven corners at 27 °C: 269.9 nA at tt and 357.6 nA at
       ss_bcs_cold, a factor of 1.32. The branch list of doc/bias100n.md sums
       to 269.0 nA at tt.
   * - R10
     - A prediction off by a factor of 2 or 3 is only flagged in the sizing
       report, and CI still passes.
     - Medium
     - For each kind of predicted figure a tcltest case at one point fails
       when prediction and bench differ by more than the stated tolerance.
     - Built. tests/predict.test holds the predicted drain-current
       noise of one device and of one stack at 1 Hz and 10 kHz within 1 % of
       the hand product of the calculator's terms with the table's values,
       and a doubled flicker term or W/L in place of W·L moves the hand value
       out of that band. The device noise check fails beyond a factor of 1.3.
       The block noise check fails when the predicted noise of the whole
       chain at output 1 is outside a factor of 1.3 of the simulated, and the
       planted fault chain_double (a doubled chain prediction) must fail it.
       tests/size.test holds the sizing's predicted output current, supply
       current, line change, output noise and σ of the output pair at tt,
       27 °C against the benches of the sized schematic within factors of
       1.1, 1.1, 1.5, 1.3 and 1.3, and a prediction twice the bench and a
       missing bench value fail. ``beibias compare`` holds the same figures
       against signoff's own run in CI (doc/bias100n.md).
   * - R11
     - The exact constants give 4.0578 nV/√Hz for 1 kΩ at 25 °C, which rounds
       to 4.06 and not to the printed 4.05.
     - Low
     - The test holds the printed value as a truncation, in [4.05, 4.06), with
       the exact constants and 298.15 K, and states this.
     - Built. tests/noise.test computes 4.0578 nV/√Hz and 4.0578 pA/√Hz for
       1 kΩ at 25 °C with k = 1.380649e-23 J/K and 298.15 K, and holds both
       in [4.05, 4.06). Values of 4.06 and 4.0499 fail the same judge.
   * - S1
     - The line row is measured only with the outputs at 0.4 V, the easiest
       headroom. At 1.08 V an output at 0.6 V has less VSD, so a block at
       4.5 % at 0.4 V can pass and still exceed 5 % at 0.6 V, and the iout row
       (60 to 160 nA) does not catch this.
     - Medium
     - The line bench also steps vout to 0.2 V and 0.6 V and holds the worst
       change to 5 %, a rule written into its pending row. A probe of the
       output stage (benches/probes/output_line.sp in ``make probes``, stacks of four 1 µm by
       10 µm PMOS leaf fingers mirrored 1:1, 150 nA, ss, 125 °C) moved by
       0.09 % at 0.4 V and 0.21 % at 0.6 V from 1.08 V to 1.32 V, with a VSG
       of 0.754 V. The output stage alone is far inside the limit, but the
       effect is real and the row must hold at each output voltage.
     - The line bench, not built yet.
   * - S2
     - With the W/L fault planted in the gate-area term shared by the table
       builder and the predictor, the error cancels exactly for stacks of 3
       and 5 fingers on the unit-table grid. Between grid points a residue of
       about 1.19 in noise current remains (less with log interpolation),
       inside the 1.3 tolerance, so the device noise check passes with the
       fault in.
     - High, since the statement of work requires this fault to be caught.
     - The predictor gets a W·L term of its own, apart from the normalisation
       in the table builder, and the fault patch goes into the predictor term
       only. The table test of R7 stays to catch errors in the builder.
     - Built. tests/faults/flicker_wl.patch writes W/L in
       ``beibias::predict::gate_area``, which the table builder never calls.
       The [[fault]] entry flicker_wl runs ``make check-noise`` and is caught:
       21 of the 26 cases leave the factor of 1.3, and the three listed
       misses stay outside. At 1 Hz the ratios of these 24 lie between 0.083
       and 10.0, each off by a factor of 1.51 or more. The two cases that
       stay inside have L of 1.2 µm, where W·L and W/L differ by only 1.44
       (doc/noise_check.md).
   * - C1
     - The VGS/R2 loop of the changed core has 50 dB of gain at DC and still
       +11 to +17 dB where its phase reaches −180°, so it falls into a
       relaxation oscillation at every corner although every op looks right.
     - High
     - d3 is made the dominant pole with a cap_cmim capacitor sized against
       the real loads on g3 and d4, and the loop gain is run at every corner
       and at the temperature extremes.
     - Built. 40 cmim units (6.06 pF) on d3. ``make check-block`` breaks the
       loop at the follower's gate at every corner at −40, 27 and 125 °C with
       the block's own loads and fails below 45°; the least is 52.4°. The
       ringing of a 0.2 nA step into d3 at tt gives 63.9° against 59.2° from
       the loop gain. tests/block.test holds cases just below 45°, the least
       of several corners in both orders and missing or garbled runs.
   * - C2
     - With the start-up branch opened, the block still starts by itself
       from the forced state at 27 and 125 °C, and forcing only the core's
       nets lets the CTAT loop come up alone at the cold corners.
     - High
     - The forced case forces all five loop nets, labelled in the top cell,
       and the fault is judged at ss_wcs_cold and ss_bcs_cold.
     - Built: the bench forces all five nets, and the startup_open fault
       fails our row startup_current_cold, the startup_current limits at
       ss_wcs_cold and ss_bcs_cold at 1.08 V. With the branch opened, both
       cases stay below 0.0001 nA at those corners at every supply
       (``signoff sim`` of the patched copy). A copy of the CTAT current into
       n1 (core_ctat_copy) makes the state with the loop on and the core off
       start the core.
   * - C3
     - A start-up that injects into n1 cannot start the block when cold,
       because the cascode's gate sits on d3, which is at 0 V while the CTAT
       loop is off.
     - Medium
     - The start-up branch pulls g1 down, and also charges d3.
     - Built in the netlist: startup_pull pulls g1 into n1 and startup_push
       charges d3 during the supply ramp. ``make check-block`` holds
       their current at the operating point, with the sink's, to at most
       1 nA at 125 °C at both ff corners (at most 120 pA). The forced case of
       the start-up bench starts the block at every corner and supply.
   * - C4
     - The probe's core draws 203.7 nA at tt, and a bias-line diode at the
       full output current adds about 97 nA, beyond the 285 nA budget.
     - Low
     - The branch list is rebuilt from the circuit, with the bias line and
       every copy, and the bias-line diode may carry a fraction of the output
       current.
     - Built on the schematic. The line diode is ten fingers in series and
       carries 0.4 of an output current. The branch list in doc/bias100n.md
       sums to 265.7 nA at tt, and signoff's supply/schematic item runs all
       seven corners (at most 353.3 nA).
   * - C5
     - Extracted transients: zero-current states entered with supply up
       outlast 500 µs: su high at −40 °C; su low at ff, −40 °C, 1.32 V.
     - Medium
     - None: the start-up row's condition is the supply ramp.
     - No bench enters these states.
   * - L1
     - With .ic on the five loop nets, op fails at ss_wcs_cold and
       ss_bcs_cold at 1.08 V, and ngspice's transient op drops the .ic
       values, so the forced case starts at the operating point there.
     - High
     - Switches of the bench hold the five nets while the supply ramps and
       open at 200 µs. The bench reads the nets just before the release.
     - Built in benches/startup.sp. The forced nets sit within 0.31 mV of
       their forced values at release at every corner and supply, and the
       forced case settles within 320 µs of the release.
   * - L2
     - The loop-gain run breaks the loop in a second netlist written from the
       sizing, and the extracted netlist is flat and splits d3, so the phase
       margin after layout cannot be measured that way.
     - Medium to high
     - A current step into the labelled d3 on the extracted netlist at every
       corner and temperature, its overshoot turned into phase margin and
       held to 45°. The loop-gain run stays on the schematic and is held
       against the step run there.
     - Built in benches/step.sp with our rows phase_margin (every corner at
       −40, 27 and 125 °C) and phase_margin_cold (−40 °C). The least margin
       after extraction is 58.86° at ss_bcs_cold, −40 °C. The planted fault
       compensation_cut fails phase_margin_cold at all seven corners (22.6°
       to 36.0°), and ``make check-step`` holds the schematic's step runs
       within 10° of the loop gain.
   * - L3
     - The CI time with an RC-extracted netlist was not known, and 84
       start-up transients with 420 extracted dc sweeps could pass the plan's
       40 minutes.
     - Medium
     - Time one start-up run on the first extraction before the benches move
       onto it, keep "rc", and shorten the transients if the budget needs it.
     - .ci/run prints every step's wall and CPU time and the CPU time of the
       whole run. The extracted start-up run took 51 s on KLU on the first
       floorplan (doc/layout.md) and now about 12 s, and the recorded runs
       are in doc/ci.md.

Review of the later phase
-------------------------

The later phase (a CI that fits a machine of two cores, the 1 µA bias tree
bias1u and the trimmed reference bias100t) was examined in the same way by
two reviewers, one with the schematic's dc values and short runs of single
trim units, the other with the block check's loop-gain decks, single mirrors
and the kit's filler on a framed copy of the block. Its findings are numbered
apart from those above.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - .noise takes 29 to 50 % of a sweep deck's analysis time, and batching
       saves only the kit load of about 0.11 s a deck, so a sweep target of
       a tenth of today's CPU cannot be met.
     - Medium
     - The target is a third of today's CPU. .noise stays the source of the
       noise columns and may run on a coarser gate grid, interpolated, where
       a test holds the interpolated γ and flicker within 1 % of .noise at
       every point of one table of each device.
     - Built in beibias/sweep.tcl: one ngspice run a table, dc sweeps for
       ID, gm and gds, .noise at 53 gate voltages with a spline between
       them. Timed against the decks of commit bf21ba0 on four workers, the
       table build took 26.7 % of their CPU at commit 8f8fc2c and 27.2 % at
       91ecd31 (doc/tables.md, Build time). tests/tables.test holds 214 entries within 0.1 % of the
       earlier tables (worst 0.030 %), and the interpolated unit tables at
       tt, 27 °C against a full .noise run. That case misses for both
       devices, by one row more at a flip of the fit rule (NMOS) and by
       1.28 % of flicker at the last row of one block (PMOS), and both are
       listed under misses.
   * - C2
     - Counting only the items with known times gives about 33 CPU-minutes
       a block and 93 for three blocks, before the other benches, checks,
       builds and faults, against a whole CI that must end within 60 minutes
       on two cores.
     - High
     - Every block is budgeted. A fault is caught by a row of our own at the
       points where it shows, not by a whole row at every corner. The step
       bench starts from the dc operating point. The whole CI is held to
       110 CPU-minutes and 60 minutes on two cores.
     - Built for bias100n: .ci/run prints each step's wall and CPU time and
       the CPU of the whole run, the rows iout_nominal, startup_time_cold,
       startup_current_cold and phase_margin_cold catch the three faults
       that reran whole rows, and the step and start-up benches run in 0.3
       to 0.6 of their earlier CPU. The recorded runs on all cores and held
       to two cores are in doc/ci.md.
   * - T1
     - At ff_bcs_hot the worst current over the iout row's conditions is
       1.165 times the current at 27 °C, 1.2 V, so a part trimmed to 103 nA
       reaches 120.0 nA against the plan's window.
     - High
     - The trimmed window over conditions is 85 to 125 nA.
     - Not built yet (bias100t).
   * - T2
     - A binary five-bit trim with every step at most 2 % spans 1.62, less
       than the corners' 1.92 with a spare code at each end.
     - High
     - Six bits, trim0 to trim5, spanning 2.26.
     - Not built yet (bias100t).
   * - T3
     - A trim unit switched off by an NMOS still carries 25 % of its current
       at tt, 27 °C and 93 % at ff, 125 °C.
     - Medium
     - Every trim switch is a PMOS on the source side, and the off units'
       leakage at ff, 125 °C is counted in the window.
     - Not built yet (bias100t).
   * - B1
     - Ten times the summing sinks on g3 turns the VGS/R2 loop's margin
       negative (−68.1° at ff_bcs_hot, −40 °C).
     - High
     - The reference and its sinks stay near bias100n's currents, the
       factor of ten is taken in the lines, and C_c is sized against the
       load on g3.
     - Not built yet (bias1u).
   * - B2
     - The kit's filler adds nothing to the bare block, and a framed, filled
       copy reaches 27.65 % of Activ against the 35 % of AFil.g.
     - High
     - The block is a macro whose fill is the chip's. It draws no-fill marks
       over its MIM plates and high-impedance wiring, and a study reruns the
       dc, start-up and step benches on a filled, extracted copy.
     - Not built yet (listed as unbuilt:layout/fill).
   * - B3
     - 1 µA NMOS sinks of leaf fingers change by 1.0 to 1.9 % over the
       supply range, which takes the sinks' line change to 3.2 to 4.1 %
       against a 3 % budget.
     - Medium
     - The sinks get a line budget of 4 % and are sized from the NMOS
       tables.
     - Not built yet (bias1u).
   * - B4
     - A reference at ten times bias100n's current draws 4.82 µA at
       ss_bcs_cold against a 5 µA supply row.
     - Medium
     - The reference stays near bias100n's currents, with a supply budget
       of 2.5 µA at the worst corner.
     - Not built yet (bias1u).
   * - B5
     - Twice the pitch still leaves 1.6 to 2.1 fF between neighbouring
       output tracks.
     - Low to medium
     - A vdd shield on both sides of every output track.
     - Not built yet (layout revision of bias100n).
