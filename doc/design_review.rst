Design review
=============

The plan of the regulator was read for failures before any cell was drawn, and
each finding below comes with a case that shows it. A finding stays in this
table after its fix, together with the test or run that covers it. Where that
test does not exist yet, the entry says which build step writes it, and the
item stands in ``signoff/pending`` until it does.

Build steps are those of the architecture's build order: 1 pass array, 2 device
tables, 3 equation model, 4 optimiser, 5 remaining analog netlists and the
controller, 6 schematic benches, 7 layout and extraction, 8 hand-over views,
9 brown-out monitor, 10 corner crossings.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - O1, L1
     - With the force a combinational AND of stch, rvg and a mask, four units
       overtake a 9 mA load at 1.8 ns at tt, stch falls and the units drop
       before any clock edge. At each commit rvg also fell one cycle before en
       held the units, so four units vanished for a cycle.
     - critical
     - Every unit has a force state that it keeps until the controller has
       absorbed it. The controller toggles bank at one edge, reads the frozen
       bank a period later and clears it at the edge after, while the
       sequencer keeps stepping.
     - Planned, build step 5: d_cosim cases with 1.4 ns and 20 ns stch pulses,
       and a check of every forced gate in the load bench at each corner.
   * - O2
     - One fixed +4 step cannot serve both extremes. At ss_hot four units give
       6.7 mA and the charge budget is gone at 4.0 ns. Units large enough for
       ss_hot lift VOUT by 256 mV at ff_cold.
     - critical
     - Units are driven to a replica-biased V_ON so that one step adds 8 to
       16 mA at every corner and VIN. The sequencer steps every 1.2 ns while
       stch lasts.
     - Planned, build steps 5 and 6: the current of one +4 step on the
       extracted array at every corner and at VIN 3.0 and 3.6 V, and the load
       bench with the stress check. Each unit's full-drive current is recorded
       now by the ``pass_unit_on`` row (see the pass array's datasheet).
   * - O3
     - At zero load MPA carries only the 1.5 uA divider current. A request
       that cannot act (eah at count 0) keeps the oscillator running, about
       90 uA that a d_cosim controller does not draw. The loop bench at 50 mA
       started from count 0.
     - major
     - Requests that cannot act neither act nor start the oscillator. A locked
       row holds the phase margin at zero load. The loop bench freezes the
       array at the count that the controller settles to.
     - Planned, build step 6: a zero-load transient that counts oscillator
       edges after settling, the ``phase_margin_zero_load`` row, and the loop
       bench at 50 mA from the settled count.
   * - O4, L5
     - After a 50 mA step some units are on. When the dropout bench takes VIN
       through the monitor's trip, a reset turned every unit off at once and
       VOUT fell far below 1.764 V.
     - major
     - vin_ok low blocks every "+" action and walks the count down one unit a
       cycle with the compensator. Only vout_ok low resets at once.
     - Planned, build step 6: the dropout bench after a 0.1 to 50 mA step at
       ss_hot and tt, tracing VOUT and en across the vin_ok edge.
   * - L2
     - rvg needed 16 quiet cycles but the oscillator stopped after 7, so rvg
       and enb stayed low and the next release was unguarded (VOUT more than
       1 V high).
     - critical
     - run stays high while rvg or enb is low or a force is unabsorbed.
     - Planned, build step 5: an RTL test that rvg and enb are high whenever
       run falls.
   * - L3, B2
     - A step leaves four units or more on. A -4 that removes only the top
       four, with nothing sinking current, leaves the fifth unit on for 7.5 ns
       at ff_cold (410 mV) and six units at ss_hot (0.4 to 0.6 V).
     - critical
     - The down force steps every 1.2 ns while stcl lasts, so any count
       empties in a few steps and MPA carries the rest. The load bench releases
       only after the step has settled and the oscillator has stopped.
     - Planned, build step 6: the load bench (step, idle, release) at tt,
       ss_hot and ff_cold.
   * - L4
     - A pFET-input first stage at VREF = 1.2 V needs VIN of about 2.3 V.
       Below that, VOUT either follows VIN at start-up (30 % overshoot) or MPA
       turns off in dropout.
     - critical
     - The EA regulates from VIN 1.95 V at every corner, and a default pull-up
       holds V_GA at VIN below that.
     - The headroom ramp of ``cuyrail size``'s re-simulation (VIN from the
       corner's supply to 1.7 V at 0 and 50 mA, at tt, ss_hot and ff_cold),
       judged by ``test_judge_vout_max_in_the_headroom`` and
       ``test_judge_regulating_vin`` in
       ``tests/test_size.py``. Planned, build step 6: the startup bench at
       ff_cold and ss_hot.
   * - B1
     - At ss_hot the commit of a second +4 lands after the ramp has ended, so
       MPA had to follow 43 mA, which needs 2 to 5 mA of EA sink current that
       the 40 uA EA was not budgeted for.
     - critical
     - The sequencer's own 1.2 ns steps follow the ramp without the clock. The
       budget requires 3 mA of EA sink current at ss_hot.
     - Planned, build step 6: the load bench at ss_hot with V_GA frozen and
       then free, recorded as a study.
   * - B3
     - The CI budget left no time for the regulator faults, three of which
       rebuild the layout and extraction.
     - critical
     - Faults have their own CI line, the transistor-level run is outside the
       sign-off configuration, and CI prints the time of each part.
     - ``.ci/run`` and the Makefile print the time of every part from step 1.
       A full run on two cores with every fault is planned for build step 7.
   * - B4
     - With +4 and -4 swapped, -4 saturates at zero and the first dip is
       unchanged, so the fault might pass CI.
     - major
     - The controller's Verilog drives arm_up and arm_dn, and the planted swap
       exchanges them with the commits.
     - Planned, build steps 5 and 7: the swap fault through the load bench at
       all three corners, listed as a miss if it still passes.
   * - B5
     - The equation model assumed Ci1 much smaller than Cm2 and Cm3, but the
       input pair puts about 3 pF on VFB, so the model overstates the UGF
       about threefold.
     - major
     - The model carries Ci1 with its Miller term, reports broken assumptions,
       and Cm2 is at least 2 Ci1.
     - ``test_ci1_moves_eq5_at_the_plans_input_pair`` in
       ``tests/test_model_symbolic.py``: with the hand sizing's input pair at
       tt and Cm2 = 1 pF, p3 falls from 589 kHz to 132 kHz while z2 stays at
       394 kHz. The assumptions report checks Cm2 against 2 Ci1 at every
       corner. Planned, build step 6: the loop bench at 0.1 mA at ss_hot.

Second review
-------------

These cases were found by reading the plan. Each was checked against the plan
and holds for it. None of the parts involved is built yet, so each case is a
row of ``signoff/hldo.toml``, named in the last column, and stands in
``signoff/pending`` with the rule below until its bench exists.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - Id
     - Failing case
     - Severity
     - Rule for the part
     - Test or run
   * - S1
     - At ff_cold a 0.1 to 5 mA step in 1 ns fires the up force. Four units
       give up to 16 mA, so the 11 mA surplus lifts VOUT past 1.98 V about
       2 ns later, while arm_dn stays low until the units are absorbed.
     - critical
     - No pause and no undo of its own. The sequencer steps in both
       directions at any time on unabsorbed steps, four units a step, and
       counts its steps in two banks. stcl with VFB above VREF steps down
       while up steps are unabsorbed, whatever arm_dn says, and each down
       step turns the four highest units off.
     - Row ``light_step_peak``. Planned, build steps 5 and 6: the load_light
       bench (0.1 to 5 mA in 1 ns from the idle state) at every corner.
   * - S2
     - A 1.4 ns stch pulse sets force state that a 4 ns clock can miss, so
       the commit never starts and the units stay on with count 0.
     - critical
     - The sequencer sets a flag at its first step and holds it while either
       bank holds a step. The oscillator and the commit start from this flag.
     - Row ``short_force_absorbed``. Planned, build step 5: the 1.4 ns stch
       case of O1 must end with the units absorbed and then removed.
   * - S3
     - A force state that comes up set at power-up, or stays set when vout_ok
       falls, holds its unit on while the controller sits at count 0.
     - critical
     - vout_ok low resets every unit's force state, both banks and the forced
       flag directly in the VIN domain.
     - Row ``force_latch_reset``. Planned, build step 6: startup bench with
       every unit forced on at the start, and vout_ok falling during a force.
   * - S4
     - In the first fix the step count was read at the edge that lowered
       pause, so a step that fired just after that edge was cleared without
       being counted and four units dropped under load.
     - major
     - The sequencer never pauses and counts its steps in two banks. The
       controller toggles bank at one edge, reads the frozen bank a period
       later and clears it at the edge after, while new steps go to the
       other bank.
     - Row ``commit_phase_drop``. Planned, build steps 5 and 6: the
       controller's bench and the force bench, with load steps swept in
       phase against a running clock.
   * - S5
     - A load that rises to 50 mA over 100 us leaves the array empty, because
       V_GA never nears ground. A fast release then leaves only the EA to turn
       MPA off. The premise was simulated on the pass array's schematic: with
       VOUT at 1.8 V, MPA carries 50 mA with V_GA at 1.90 V (tt, VIN 3.3 V),
       1.61 V (ss_hot, 3.0 V) and 2.21 V (ff_cold, 3.6 V).
     - major
     - eal trips at a set MPA current, sensed by a replica referred to VIN, so
       that the array takes over slow load rises.
     - Row ``release_after_slow_rise``. Planned, build step 6: a fast release
       after a slow rise in the load bench. The gate sweep is ``test_mpa_gate_at_50ma`` in ``tests/test_pass_current.py``.
   * - S6
     - With the controller idle at count 10, vin_ok falling starts no clock,
       so the count stays and a later step can still fire +4 below the VIN
       trip.
     - major
     - The oscillator runs while vin_ok is low and the count is above 0, and
       the up force is gated by vin_ok directly in the VIN domain.
     - Row ``brownout_idle_force``. Planned, build step 6: the dropout bench
       with the controller idle when VIN crosses the trip.

Review of the amendment
-----------------------

The amended plan was read once more for faults between its amended parts,
and the three cases below were shown by hand calculation. The architecture
carries each fix. The dropout walk-down, the loop at 50 mA, the noise at
10 mA and power-up through vout_ok were worked through as well and gave no
failing case. None of the parts involved is built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A1
     - The first fix of S1 cleared every unabsorbed up latch at once and held
       the up force off until the clear. On a full 0.1 to 50 mA step at
       ss_hot the seventh step overshoots near 9.1 ns, the undo drops all 28
       forced units, and about 34 pC is lost (340 mV). At tt with 3.5 mA
       units and a 5 ns period, the pause stopped both directions for two
       periods after 12.3 ns, and VOUT climbed towards 2.3 V.
     - critical
     - No pause and no undo of its own. The sequencer steps in both
       directions at any time on unabsorbed steps, four units a step, and
       counts into two banks. The controller toggles bank, reads the frozen
       bank a period later and clears it at the next edge.
     - Planned, build steps 5 and 6: rows ``light_step_peak`` and
       ``commit_phase_drop``, and the load bench at tt with 3.5 mA units and
       a 5 ns period.
   * - A2
     - With 12.2 mA steps at tt, a release from count 16 with MPA at 1.2 mA
       lets stcl fall after each step, and each re-fire waits for 2 mA of
       surplus and 1.4 ns. The surplus peaks near 29 pC, and the EA can
       remove only MPA's 1.2 mA (8 pC), which leaves 21 pC (210 mV against
       180 mV).
     - critical
     - I_lo is raised to 2.5 mA and I_hi to 8 mA at tt, so the EA always has
       MPA current to remove. Both staircases are budgeted with the re-fire
       latency.
     - Planned, build step 6: the release at tt from a settled count with MPA
       at I_lo in the load bench, and row ``release_after_slow_rise``.
   * - A3
     - One unit of 2 to 4 mA moves VOUT at 20 to 40 mV/ns, at or above the
       STC's threshold, and cup fired only with VFB above VREF. A "+1" from
       count 0 fired stcl, the down force removed the unit and eal asked
       again every cycle, so the oscillator never stopped and 50 mA ended up
       in MPA.
     - major
     - cup or cdn pulses at every single action, sized so that the net step
       stays below the STC's lowest threshold at every corner, and the
       opposite arm is held low for the cycle of the action.
     - Planned, build steps 5 and 6: the load_slow bench at every corner,
       counting STC events during the ramp, and the quiet bench.

A load step that arrives in the same cycle as a single action finds the
opposite arm low for one period, and because the load benches start from an
idle controller they do not cover this case, so it is listed here until a
bench runs one.

Device tables
-------------

These cases were found while the device tables were built (build step 2), by
comparing the tables with direct ngspice runs of one device
(``tests/direct.py``). T2 and T3 were found at 1500 off-grid points on the
first tables of 2026-12-21, which had VSB at 0, 0.6 and 1.2 V and 12 VDS
points. T1 comes from a scan of L from 1 to 2 um in 0.05 um steps.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - Between the grid's lengths the kit's binned models change
       non-smoothly. For the pfet at sf with VGS 1.45 V and VDS 2.4 V, gds/ID
       rises from 0.047 /V at L 1 um to 0.49 /V at 1.85 um and falls back to
       0.045 /V at 2 um, so a sizing at an interpolated length can be off by
       a factor of two in gain.
     - major
     - None in the tables, because no interpolation between bin edges can
       follow the model. Sizes are to be taken at the grid's lengths.
     - ``test_second_simulation_between_lengths`` in
       ``tests/test_tables.py``, 9 of 10 device corners listed as misses in
       ``tests/misses.md``, and ``tests/accuracy_study.py``.
   * - T2
     - With VSB at 0, 0.6 and 1.2 V only, a lookup at VSB 0.3 V missed ID by
       up to 10 % in moderate inversion (nfet at ff_cold, L 4 um,
       VGS 1.2125 V), which matters for an nFET input pair whose source sits
       above ground.
     - major
     - VSB points at 0.3 and 0.9 V were added.
     - ``test_second_simulation`` at VSB 0.45 V, and
       ``tests/accuracy_study.py``.
   * - T3
     - gds interpolated as a ratio to ID across VDS missed by up to 87 % near
       the edge of saturation (pfet at fs, L 2 um, VGS 1.4125 V, VDS 0.6 V).
     - major
     - gds is interpolated as a logarithm, and VDS has 14 points, dense up to
       1.5 V.
     - ``tests/accuracy_study.py``, which still finds 12 % at its worst
       point on the grid's lengths.
   * - T4
     - The BSIM4 thermal noise model in ngspice returns NaN for the nfet in
       deep triode, so a table could hold NaN where a figure is expected.
     - minor
     - Those points are kept as NaN and counted in each file's record, and a
       lookup that reaches one fails.
     - ``test_committed_table`` and ``test_missing_thermal_point_fails``,
       listed in ``tests/misses.md``.

Equation model
--------------

These cases were found while the equation model was built (build step 3), by
solving its network in lcapy and in ngspice.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - Eqs. (4) and (8) of the reference as printed need Cm1 much smaller
       than Co2, which the reference does not state. With Cm1 half of Co2
       the printed p2 is 50 % high and the printed p6 33 % low against the
       exact roots, and the hand sizing has Cm1 about five times Co2.
     - major
     - The tool codes p2 with Co2 + Cm1 in place of Co2 and p6 as
       (Cm1 + Co2) / (Cm1 Co2 Ro3), the limits that lcapy derives.
     - ``test_eq4_p2_needs_cm1_beside_co2``,
       ``test_eq8_p6_needs_cm1_beside_co2`` and
       ``test_printed_eq4_and_eq8_miss_with_a_large_cm1``.
   * - M2
     - MPA's gate-drain capacitance (0.85 to 0.92 pF over the corners) is
       not in the reference's model, and it is a third or more of the
       current buffer's Miller capacitance Cm1 Gm3 Ro3 / 2 at the hand
       sizing, so the formulas misplace p1 and p2.
     - major
     - The whole network carries it, the UGF and margin come from the whole
       network, and the assumptions report gives its ratio.
     - ``test_loop_gain_against_ngspice`` and
       ``test_assumptions_report_on_the_design``.
   * - M3
     - The first version broke the loop at the input pair's own
       transconductance. The open network then kept a positive loop through
       the input pair's gate-drain capacitance (v1 to V_GA to VOUT to VFB and
       back), with poles at +61 Hz and +1.55 MHz at tt and 0.1 mA for the
       first hand sizing, and the margin it printed (299 degrees) meant
       nothing.
     - major
     - The loop is broken at the first stage's output, so the input pair stays
       closed on VFB and its Cgd loads VFB with its Miller multiplication.
     - ``test_signs_of_the_whole_network``, which requires every pole of the
       open network in the left half-plane.
   * - M4
     - The first hand sizing, with a first-stage gain near 500, had its UGF
       above the output pole at every load. With the gain cut to 2 the margin
       at zero load was still 26 to 27 degrees against the 45 of the
       specification, because MPA carries only the divider's 1.5 uA there and
       the output pole lies between 7 and 14 kHz.
     - major
     - The second stage runs as a small mirror of the first stage's load, and
       Cm1 is large. Once the amplifier was drawn at transistor level (P1 to
       P6 below), the hand sizing gave 31 to 33 degrees at zero load in
       ngspice, and ``cuyrail size`` searches the sizes that meet the row.
     - ``test_hand_sizing_phase_margin``, and the re-simulation of every
       sizing that ``cuyrail size`` writes at zero load at every corner.
   * - M5
     - At 50 mA the hand sizing's loop gain stays within 3 dB of 0 dB over
       more than a decade (21 kHz to 660 kHz at ss_hot), so a small error in
       any element moves the UGF by a decade while the margin stays large.
     - minor
     - The report names the flat band around the UGF whenever it spans more
       than a decade. The optimiser should avoid such a plateau.
     - ``test_crossing_of_a_plateau``. The proof tests of build step 7 compare
       the UGF with the extracted block and must allow for it.

Sizing and re-simulation
------------------------

These cases were found while the amplifier was drawn at transistor level and
the sizing search was built (build step 4), by comparing the equation model
with ngspice on the amplifier's schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - The device tables are swept at W = 10 um and scaled with width, but
       the kit's models are binned in width. A 2.5/2 um pFET mirror carried
       2.7 uA where the scaled table gave 1.07 uA, which starved the current
       buffer's follower and removed the Miller compensation (11 degrees of
       margin against the model's 68).
     - critical
     - Every amplifier device is drawn in fingers of 10 um, the tables'
       width, except the pull-up, whose current is a small offset term.
     - ``test_design_errors`` in ``tests/test_model.py`` (the finger cases);
       ``test_resimulation_agrees_with_the_model`` in
       ``tests/test_size_run.py``.
   * - P2
     - Mirrors set by their nominal ratio ignored VDS: MC1 at 2.4 V carried
       more than its load at 1.2 V, and the follower MC2, fed by the
       difference, could get no current at all.
     - major
     - The model finds every mirrored current from the tables at the
       reference's VGS and the device's own VDS, and refuses a sizing in
       which MC2 gets no current.
     - The "MC2 gets no current" case and the mirror-current tests in
       ``tests/test_model.py``.
   * - P3
     - The kit's xhigh_po resistor turns negative with hundreds of volts
       across a segment, and the DC solver found solutions with VFB at -300 V
       to -9e8 V at 50 mA and in VIN sweeps, which gave loop gains of zero
       and VOUT above VIN.
     - critical
     - The bench decks start from the regulated levels and put
       reverse-biased clamp diodes from each resistor body node to ground and
       to VIN (see Q1). The sizing's headroom deck ramps VIN in a transient in
       place of a DC sweep and fails when VFB is outside ground to VOUT, and
       every small-signal figure fails when VOUT is out of regulation.
     - ``tests/test_resim.py`` (the clamps and headroom refusals) and
       ``tests/test_bench.py`` (the regulation refusal).
   * - P4
     - The model's loop gain at VOUT is optimistic against ngspice where the
       UGF is high: at tt on the hand sizing by 2 degrees at zero load, 9 at
       0.1 mA and 30 at 50 mA, with A_DC and UGF within 1 dB and 20 %.
     - major
     - The search asks the model for 5 degrees above each row, and only a
       re-simulated sizing is written. The cause is the input pair's
       gate-to-drain transcapacitance (Cdg about 0.4 Cgs with the kit's 40/60
       charge partition, 1.1 pF for the hand sizing's 200/8 um device), which
       puts a right-half-plane zero near gm/Cdg (10 MHz) into the first
       stage. The device tables do not store Cdg, so the model leaves it out;
       this is listed in ``tests/misses.md``.
     - ``test_resimulation_agrees_with_the_model`` (zero load) and
       ``test_planted_model_error_is_caught_by_ngspice`` in
       ``tests/test_size_run.py``.
   * - P5
     - A headroom ramp of VIN over 200 us let VOUT droop 35 mV below its DC
       level at ss_hot and 50 mA, so the first candidates failed the headroom
       check up to VIN 2.9 V for a dynamic reason.
     - major
     - The ramp takes 20 ms, slow against every pole of the loop.
     - The re-simulation of the written sizing (``design/hldo.toml``,
       figures ``regulating_from_vin``).
   * - P6
     - The model's output noise at 10 mA is 38 % above ngspice's at tt on the
       hand sizing (31.4 against 22.7 uVrms), so the search is conservative
       on the noise row.
     - minor
     - None yet, because the error is on the safe side and the noise row has
       a wide margin. Listed in ``tests/misses.md``.
     - ``test_resimulation_agrees_with_the_model`` holds the ratio within 1.5.

Benches of the proportional loop
--------------------------------

These cases were found while the sign-off benches of the proportional loop
were written and first run on the schematic of ``hldo`` (part of build step 6).

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Q1
     - With clamps on the divider's nodes only, the static bench's DC sweep
       and single operating points away from zero load still landed on the
       kit resistor's false solutions, such as VOUT at 2.92 V with VFB at
       -362 V at 37.5 mA (tt, VIN 3.0 V, sample 1). A sweep from 2.50 to
       2.51 mA in 10 uA steps failed the same way, while linear resistors of
       the same value swept cleanly. The false solutions live in the body
       nodes inside each kit resistor, which the earlier clamps did not reach.
       A transient load ramp is no way out, because the amplifier's 0.5 uA
       drive left VOUT 48 mV low even on a 100 ms ramp.
     - critical
     - Every bench includes ``benches/hldo_clamps.spice``, a reverse-biased
       diode from each resistor body node to ground and to VIN. The sign-off
       command voids a run on any solver message, so the re-simulation no
       longer tolerates any either.
     - The static bench at every corner and mismatch sample;
       ``tests/test_resim.py`` checks that the clamps cover every segment of
       the design's divider.
   * - Q2
     - hldo_cout's 150 pF at VOUT lowers the zero-load output pole, and the
       zero-load margin falls from 49.3 degrees without it to 34.0 degrees at
       tt in the loop bench (35.4 degrees in the equation model).
     - critical
     - None in the step that found it. The amplifier's repair added a bleeder
       at VOUT (16.2 uA), which raises the output pole at zero load about
       tenfold. The model carries hldo_cout's capacitance, measured per tile
       in the passives run, and the bleeder's current in MPA.
     - ``phase_margin_zero_load/schematic``, met in the sign-off run of
       2026-12-23 at 56.2 to 58.1 deg over 16 samples at tt and VIN 3.0 and
       3.6 V, and ``phase_margin_zero_load_hot`` at 55.4 to 59.7 deg over 16
       samples at ss_hot and sf_hot (H1 and H2 below).
   * - Q3
     - A loop bench that builds the cells itself holds the laid-out
       hldo_pass, so the sign-off command ran it on the pass array's
       rc-extracted netlist, and one ``.ac`` run took more than 4 minutes.
     - major
     - The loop bench instantiates ``hldo_open``, rendered from the same
       template as ``hldo`` with the amplifier and the divider on a sense
       port, so it is judged on the schematic until the top cell is laid out.
     - The whole sign-off run of ``signoff/hldo.toml`` in CI.
   * - Q4
     - The sign-off command refuses the line bench, because the deck never
       uses the corner's supply, and asks for a reason in the row. The locked
       ``line_step`` row has no reason, and its VIN steps between 3.0 and
       3.6 V at every corner.
     - minor
     - The sign-off command was right to refuse the deck, since the locked
       row lacked the reason. The locked row now carries it, and the project
       row that stood in for it was removed.
     - ``line_step/schematic``, missed (235 to 262 mV, sign-off run of
       2026-12-22) and listed in ``signoff/pending``.
   * - Q5
     - Cm1 cut to a quarter takes the zero-load margin from 34.0 to 19.5
       degrees at tt, but that row already fails, and the margins at 0.1 and
       50 mA stay at 74 and 112 degrees. The fault therefore turns no passing
       item into a failing one.
     - major
     - None: the design was not weakened so that the fault is caught. The
       amplifier's repair meets the zero-load row, and the fault now takes it
       to 38.2 to 40.9 deg.
     - ``[[fault]] cm1_quarter`` in ``signoff/hldo.toml``. It was caught on
       the three corners, then not while two samples missed the row without
       it, and it is caught again since the repair of the amplifier at rest
       (sign-off run of 2026-12-23).

The amplifier at rest
---------------------

These cases come from the plan's review of the proportional loop over
crossings and mismatch, and from the repair that followed. The drive study,
a rest bench and the loop bench with samples at three corners found the
causes, and the amplifier's guide gives the runs.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H1
     - At sf and 125 C the drive's outputs carried 26 to 86 nA at balance,
       the branch ratio sat at 1.12 to 1.14 and the zero-load margin fell to
       -12.0 and -15.8 deg at VIN 3.0 and 3.6 V. At 125 C the 50/0.5 um XMN4
       and the 100/0.5 um XMU4 conduct tens of nanoamperes with their gates
       80 to 100 mV from the rail, that current follows the branch
       imbalance, and the loop answers it by unbalancing the branches
       further towards the threshold.
     - critical
     - The pull-up threshold rose from 1.25 to 1.5 (the imbalance leans that
       way), the pull-down threshold stayed at 1.25, the drive's mirrors grew
       from 2/4 to 4/4 um, the pull-down output grew to 0.75 um length, and
       the second stage doubled to 0.5 uA. sf at 125 C and ff at 125 C are
       corners of ``signoff/hldo.toml``. XMN4 still leaks 28 to 29 nA at sf
       and 125 C, as a fixed current that adds no gain.
     - The zero-load rows with samples at tt, ss_hot and sf_hot (sign-off
       run of 2026-12-23). The loop bench at the five corners without samples
       gave 54 to 59 deg (runs of the rest repair in the amplifier's
       guide). The rest bench's figures there, and the drive study's tables.
   * - H2
     - Mismatch samples took the zero-load margin to 21.3 and 33.1 deg at tt
       and, in this repair's first runs, to -20.7 deg at sf and 125 C. The
       branch ratio spread with a sigma of about 5 % at tt, on top of a
       systematic 5 to 6 % from the second stage's drain voltages and the
       pull-up's 27 to 40 nA.
     - critical
     - The same repair. Over 16 samples at tt, ss_hot and sf at 125 C the
       ratio lies between 0.94 and 1.16, inside the pull-up threshold of 1.5
       and the pull-down side's 1/1.25. The failing draws of seed 2 gave 56.3
       deg (tt, sample 20011) and 58.0 and 58.4 deg (ss_hot, samples 20002
       and 20003), once outside CI on an earlier step of the repair (both
       thresholds at 1.5). The start-up with samples at ss_hot overshoots 0.7
       to 4.1 % (5.8 % at sample 16 in the first form).
     - ``phase_margin_zero_load`` and ``phase_margin_zero_load_hot`` with
       16 samples at VIN 3.0 and 3.6 V (sign-off run of 2026-12-23),
       ``startup_overshoot_samples``, and ``vout_low_hot`` and
       ``vout_high_hot``, which misses by 1 mV at sf_hot (listed).
   * - R3
     - With both thresholds at 1.5 the settling rows missed: step_mpa 2.70
       us at ss_hot, release_mpa 2.26 to 4.09 us at the five corners. After
       the step the class-A path closes the band with a time constant of 2.8
       to 3.4 us, which sits between the zero and the pole of the Cm2
       doublet (halving R1·Cm2 shortened it by 23 to 32 %). The release
       rings through three pulls.
     - major
     - The pull-down threshold of 1.25 puts that edge nearer balance, and
       step_mpa settles in 0.60 to 0.86 us. For the release, none that does
       not break another row: weaker outputs settle it but break the
       start-up overshoot, and a third finger in the second stage takes the
       zero-load margin below 45 deg. More than three attempts are recorded
       in the amplifier's guide, and the release row stays in
       ``signoff/pending`` (2.41 to 4.07 us).
     - ``step_mpa_settling`` and ``release_mpa_settling`` at the five
       corners (sign-off run of 2026-12-23).
   * - R4
     - A limit cycle can hide inside the start-up row's 2 % band.
     - major
     - The startup, line, step_mpa and release_mpa benches print
       rest_ripple_mv, VOUT's peak-to-peak over the last 5 us of each hold,
       with holds of 40 us or more after the last edge and reltol 1e-4. A
       shorter hold fails the figure.
     - The rest-ripple rows at the five corners and with 16 samples at tt
       (at most 0.0003 mV, sign-off run of 2026-12-23);
       ``tests/test_bench.py`` against a known sine and a known exponential
       tail. A start-up run at reltol 1e-5 gave the same figure as 1e-4.
   * - R5
     - The locked rows sample mismatch at tt only.
     - major
     - The project row ``phase_margin_zero_load_hot`` runs the zero-load
       loop with 16 samples at ss_hot and sf at 125 C. The sign-off command
       draws samples with one seed, so seed 2's failing draws were run once
       outside CI.
     - ``phase_margin_zero_load_hot`` in CI.

The error amplifier's drive
---------------------------

The proportional loop was first built with a diode-loaded nFET pair (a gain
of about 2) into a class-A second stage that mirrors a quarter of a load's
current onto V_GA. E1 to E4 were shown in that amplifier by hand calculation,
and a transient run on its schematic at tt confirmed E2: a VIN ramp from 0 to
3.3 V in 10 us took VOUT to 3.30 V, and the line step at 10 mA took it to
2.505 V. F1 to F4 were found in the first fix, a ring amplifier with a dead
zone before a push-pull second stage. D1 is a feasibility run of a dead-band
drive beside the as-built amplifier, drawn at transistor level in a scratch
copy. The architecture's fix is a nonlinear drive on V_GA (section "The error
amplifier"). The amplifier's repair keeps the class-A main path as it is and
places a dead-band drive of its own beside it on V_GA. It adds a bleeder at
VOUT biased from the amplifier's bias, and while bias_ok is low it holds the
drive off and a pull-up holds V_GA at VIN. The last column gives the
repair's figures from the sign-off run on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - The second stage can source or sink only about 0.5 uA into V_GA, which
       carries Cm1 and MPA's gate (12.7 pF plus 3 to 3.6 pF at tt). A 50 to
       0.1 mA release at tt with MPA at I_lo needs V_GA to rise 185 mV in
       about 6 ns. Only the coupling through Cm1 moves it, so MPA falls to the
       load only when VOUT is about 230 mV high (430 mV from I_hi at ss_hot),
       and M09 then needs more than 5 us to recharge V_GA.
     - high
     - A nonlinear drive on V_GA that adds nothing inside a dead band and
       gives large-signal events their current outside it. The repair keeps
       the class-A main path and places a dead-band drive of its own beside
       it. MPA's own steps must settle to 1 % within 2 us, and their
       deviation is printed.
     - The step_mpa and release_mpa benches at tt, ss_hot and ff_cold in the
       sign-off run of 2026-12-22 on the schematic: step settling 0.49 to
       2.81 us (``step_mpa_settling``, missed at ss_hot), release settling
       2.14 to 2.97 us (``release_mpa_settling``, missed at every corner),
       deviation 224 to 472 mV (printed). Both misses are listed in
       ``signoff/pending`` and ``tests/misses.md``.
   * - E2
     - At 0.33 V/us of VIN during start-up, V_GA must follow VIN with 4.2 uA
       into 12.7 pF, and at the line step's 0.6 V/us with 7.6 uA. The stage
       gives 0.5 uA, so VOUT follows VIN (to 3.3 V at start-up and 2.5 V in
       the line step). The STC sees 0.6 mV/ns and does not fire.
     - high
     - The drive follows VIN outside its dead band, and the re-simulation of
       every sizing includes the line step and the start-up. The pull-up
       holds V_GA at VIN while bias_ok is low.
     - The line and startup benches at tt, ss_hot and ff_cold in the sign-off
       run of 2026-12-22 on the schematic: line step 234 to 262 mV (row
       ``line_step_fixed_vin``, missed and listed), start-up overshoot 0.98
       to 1.91 % and settling 1.6 to 6.0 us (both met).
   * - E3
     - On a falling VOUT the sink on V_GA is at most MCB's 12 uA, so in the
       10 ns ramp MPA gains under 1 pC of the undershoot budget's 5 pC. A
       residual current error of 1.2 mA after a single action leaves 42 mV at
       tt, which the loop removes with a time constant near 3 us, so VOUT
       passes 1 % only after 2.6 us (4.6 us at ss_hot).
     - medium
     - The drive sinks outside its dead band. The 2 us settling of MPA's own
       steps bounds the slow tail, and the EA's sink is no longer counted in
       the undershoot budget.
     - The settling of the step_mpa and release_mpa benches in E1. Planned,
       build step 6: the settling rows of the load bench.
   * - E4
     - V_GA is tied to VOUT by 12.7 pF but to VIN by about 3.5 pF, and the
       first stage's gain is about 2, so PSRR at 10 kHz is about 1 + T:
       14 dB at tt, 11 dB at ss_hot and 17 dB at ff_cold against the 40 dB
       stretch row.
     - medium
     - None. The first fix asked for a first-stage gain of at least 20 dB,
       which was dropped with F2 because it costs the zero-load margin. The
       row is a stretch row and is printed only.
     - The psrr bench at tt, ss_hot and ff_cold in the sign-off run (stretch
       row, printed): 11.8 dB at tt, 9.8 dB at ss_hot and 14.6 dB at
       ff_cold.
   * - F1
     - A 10/0.5 um push-pull pair idles near 1 uA only with its gates 1.61 V
       (ss_hot, 3.0 V) to 1.94 V (ff_cold, 3.6 V) apart, and 1.42 to 2.02 V
       at tt alone. With a split of one threshold it passes 109 uA at tt and
       277 uA at ff_cold and 3.6 V. A split large enough for ff_cold leaves
       the nFET 0.12 V of gate drive at ss_hot near dropout.
     - critical
     - Each output gate is referenced to its own rail, and the idle current is
       a sized figure checked at VIN 3.0 and 3.6 V. The repair has no
       push-pull in the main path, so the sized figure is the dead-band
       drive's idle current.
     - The drive study in the amplifier's guide: the amplifier's idle
       current is 19.0 to 19.4 uA at VIN 3.0 V and 3.6 V at every corner, of
       which the drive takes 0.78 to 0.82 uA.
   * - F2
     - At zero load the output pole sits near 50 kHz. In the model a
       first-stage gain of 10 alone leaves 15 degrees, and a push-pull idling
       at 1 uA per device gives -22 to -26 degrees at zero load and 7 to 13
       degrees at 0.1 mA. The 50 mA point keeps 51 to 57 degrees and hides
       it.
     - critical
     - The gain-transconductance product at balance stays near 5 uS with Cm1
       near 12 pF, and the 20 dB first-stage floor is dropped. A dead band in
       a path of its own is wider than the EA's offset over mismatch, so it
       never acts in a steady state. A bleeder at VOUT of up to 25 uA, counted
       in the quiescent-current budget, raises the output pole. The repair
       keeps the class-A main path and biases the bleeder from the
       amplifier's bias.
     - The loop bench at 0, 0.1 and 50 mA at VIN 3.0 and 3.6 V in the
       sign-off run of 2026-12-22 on the schematic (the project row that
       ran it then is now part of the locked margin rows): 70.3 to 88.2 deg,
       met at the three corners. The bleeder carries
       16.2 uA at every corner in the model. Cm1 cut to a quarter now
       fails the zero-load row (38.2 to 40.9 deg), so that fault is caught.
   * - F3
     - With no bias current the first-stage outputs float near VIN, so the
       push-pull's nFET turns on from VIN near 1.6 V and sinks about 25 uA at
       1.8 V against a pull-up of a few microamperes. V_GA falls to ground,
       and with the bias starting at 2.5 V, VOUT follows VIN to 2.5 V and then
       needs 37 us to return within 2 %.
     - critical
     - The drive is held off and the default pull-up holds V_GA at VIN while
       bias_ok is low, and the bias cell starts below VIN = 1.8 V at every
       corner and crossing.
     - The startup bench with the bias current starting at VIN 1.8 V and
       bias_ok rising at 1.9 V: overshoot 0.98 to 1.91 % and settling 1.6 to
       6.0 us. An earlier bias_ok was not run (listed in
       ``tests/misses.md``).
   * - F4
     - Every re-fire of the down staircase waits for 2 mA of surplus and
       1.4 ns, so whatever the EA removes only delays the next step. At tt
       with 12 mA steps the surplus peaks at 31 pC for the array alone and
       still 25.6 pC with MPA removed at once, against 18 pC allowed.
     - critical
     - The STC's outputs hold until the slope is back below 3 mV/ns, which
       gives about 14 pC with 12 mA steps and 9 pC with 14 mA steps in the
       same integration. The release is budgeted as one integration, and
       release_mpa is MPA's own row, from I_lo.
     - Planned, build step 5, with the sensing cells and not in this build:
       the STC's hold row on its own bench. Planned, build step 6: the load
       bench's release from a settled count at every corner.
   * - D1
     - A dead-band drive beside the as-built amplifier, with ideal bias
       currents and a bias_ok enable, met the start-up rows at five corners
       (overshoot 0.01 to 2.35 %, settled within 6 us). It left the largest
       line-step deviation at 86 to 118 mV against 60 mV, and 0.1 to 2.5 mA
       steps either way at 186 to 558 mV. Drives of 15 uA or more each way
       limit-cycled after the line step or at zero load, and the switched
       version toggled up to 290 times after the line edge at sf.
     - high
     - The bleeder at VOUT is the plan's lever for a faster main path. MPA's
       own steps keep their 2 us settling and print their deviation only.
       The benches count the drive's switchings after each edge. The repair
       has the bleeder, biased from the amplifier's bias.
     - The line, startup, step_mpa and release_mpa benches of E1 and E2, and
       the drive's switchings after each edge: 2 after the line edges, 1
       after the step and 3 after the release at every corner, none in the
       last 5 us of a hold (rows ``*_drive_rest``). Planned, build
       step 10: the corner crossings, because sf is not a sign-off corner.

Fast path model
---------------

The first budget of the fast path (150 pF inside the block, steps of 9 to
12 mA every 1.2 to 1.6 ns, a threshold of 1.0 to 2.0 mA and a cut to VIN) was
read against a behavioural time-step study of the staircase, with the
detector measured in a feasibility run. The plan hands these numbers to
``cuyrail fastpath``, which runs them as cases, and the cells of the fast path
take their rows from its result (``doc/fastpath.md``).

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - With 150 pF inside and the detector at 1.9 ns, a 1.6 ns period fails:
       9 mA steps give a release of 229 to 236 mV at a 1.2 mA threshold, and
       a 2.0 mA threshold gives 258 to 273 mV of undershoot. 1.4 ns gives
       181 mV and 1.1 ns 218 mV, so the window is about 1.2 to 1.3 ns.
     - critical
     - The period is a window of the setting. Every case runs at its slow
       end (the long period) and its fast end (the short one), and the sweep
       chooses it.
     - The sweep of ``cuyrail fastpath --sweep`` (periods 1.0 to 1.1 and 1.2
       to 1.3 ns), whose figures stand in ``design/hldo.toml``. The
       sequencer's period row waits for the sequencer.
   * - G2
     - The detector measured at 1.9 ns has thresholds of 2.5 to 4.5 mA on
       250 pF, and its delay grows at low overdrive: at a constant 20 mV/ns it
       fired after 4.8 ns at tt and 7.2 ns at ff_cold.
     - critical
     - The model integrates the latency against the overdrive from a table
       measured on hldo_stc at transistor level, and its cell end runs each
       direction at the cell's measured threshold.
     - ``scripts/stc_latency.py`` writes ``tables/hldo_stc_latency.toml``; its
       slope-rate ramps agree with the model's integration within -2 to +6 %
       (``doc/hldo_stc.md``). ``test_measured_threshold_is_used`` and
       ``tests/test_stc_latency.py``.
   * - G3
     - With 2.25 mA units at 50 mA, 20 units leave -4.9 mA and 24 leave
       +4.1 mA, both above a 1 to 2 mA threshold, so the staircase never
       stops: 162 steps in 200 ns.
     - critical
     - After its first reversal the staircase steps one unit at a time, and
       the exception for unabsorbed steps ends after three reversals. Every
       case judges the last step against 40 ns after the event.
     - ``test_limits_just_inside_and_past`` (a step at 39.9 and 40.1 ns) and
       every case of the sweep. With the measured hldo_stc, whose output
       holds 10 to 17 ns after the slope ends, the staircase still dithers
       until rvg falls after 15 cycles (last steps at 64 to 130 ns), listed
       in ``tests/misses.md``. Ending the event at its second reversal was
       run once at tt, ss_hot and ff_cold and took the undershoot to 335 to
       799 mV, so it was not taken.
   * - G4
     - The first bank toggles about three periods after the first step. With
       9 mA steps it collects 12 up and 6 down steps at an 8 ns clock, past
       a 3-bit counter.
     - critical
     - The slow end clocks the controller at 8 ns. The banks count units,
       a bank refuses a step that would pass its counter's top, and the sweep
       writes the narrowest counter that held every bank.
     - ``test_slow_end_runs_the_slowest_clock``,
       ``test_counter_bits_hold_the_largest_bank`` and
       ``test_settling_and_counter_limits``. The controller's bench with a
       full bank waits for the controller.
   * - G5
     - At ff_cold a cut to VIN lifts V_GA past 3.25 V in two pulses, and the
       amplifier needs at least 0.6 us to bring it back.
     - critical
     - The cut is clamped at V_OFF, the V_GA at which MPA carries the cut
       level, and its current is cut short in the time step that reaches it.
       The setting's cut level is 0.01 mA. At 0.1 mA MPA alone carries the
       light load after a release, so only the divider and the bleeder
       discharge the overshoot, and in a run at tt with the test latency
       table the release from I_lo had not settled 3 us after the event.
     - ``test_cut_stops_at_v_off``: the release at the fast end fires the cut
       twice and leaves V_GA at V_OFF. The drivers' bench of the cut waits
       for the drivers.
   * - G6
     - After the repair of the amplifier at rest the sweep chose 200 pF of
       hldo_cout (48 tiles). The model does not judge the proportional loop's
       start-up, and with 200 pF the start-up at ff_cold settled in 21.0 us
       against 20 us on the schematic (sign-off run of 2026-12-23).
     - major
     - The sweep holds hldo_cout at 150 pF and says why beside its settings.
       A larger capacitor needs the start-up sized with it first.
     - ``startup_time`` at the five corners in CI.
   * - G7
     - With mismatch at ff_cold and sf and 125 C, stcl stays high after a
       rising step, and after one step the opposite output can fire tens of
       ns later.
     - major
     - None yet, listed in the cell's guide.
     - No bench yet.

The first draft of the model had faults of its own, found by reading it with
small runs. VOUT before an event was not judged, the cut's V_OFF check failed
on a time-step artefact, the judged figures depended on the trace's thinning,
the device tables were cached without VIN, two documented fields did nothing,
a "+1" could raise MPA's current, the clock was fixed at 4 ns, and a stale
synchroniser output started an empty commit round after each clear. Each has
a test in ``tests/test_fastpath.py`` that failed on the draft.
