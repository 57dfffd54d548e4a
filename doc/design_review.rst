Design review
=============

The plan was broken against the specification before any design work, and once more later from the plan alone.
Each finding below was worked as a concrete case. The table keeps the case, its severity, what changed in the
design and the run that now covers it, and says where that run does not exist yet. Figures quoted here come from
the CI run named in the README, on the schematic, unless they are called scratch runs.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - M2's gate moved from VDDL to vbp_nl only at MS_START. About 1 pF discharging through the 25 uA diode made
       M2 conduct 15 to 35 ns late, and the wake took 60 to 80 ns.
     - high
     - M2 sits on vbp_nl from the first PRE_BOOST cycle (nl_on). A start-up boost in the bias pulls vbp_nl within
       4 ns.
     - wake bench figure ``m2_settle_ns`` and the locked row wake_time (run at every corner).
   * - R2
     - MS_END switched M3 with VVDD 0.2 to 0.4 V below VDD. M3 moved 4 to 8 pC in under 1 ns and rang the package
       at 150 mV.
     - high
     - MS_END reaches only the sequencer. M3 turns on at post_on, after M2 has closed the gap during the
       synchroniser's delay, with a 20 ns gate ramp.
     - locked rows vgnd_pp, vddl_pp and vvdd_dip (every corner), and the own rows part_charged_vgnd and
       part_charged_woke for wakes that find VVDD at 0.8 V and 1.5 V.
   * - R3
     - The bias restarted from off at det_en. 10 uA into 1.2 pF of mirror gates took 80 ns, so both steps timed out.
     - high
     - iref flows into its diode in every state from its own supply. Only the mirror branches switch.
     - trip bench figure ``bias_settle_ns``; wake bench figure ``timeout`` held to 0 by the own row no_timeout.
   * - R4
     - ACTIVE turned the bias off while M3's gate hung on a starved driver, so the gate drifted within tens of
       microseconds.
     - high
     - Every gate has an unstarved keeper in every state. The ramps come from long-channel devices, not the bias.
     - drop bench, ACTIVE held for 2 us (locked row header_drop, figure ``g3_drift_mv``).
   * - R5
     - A sleep in a wake step dropped det_en with arm, so a bias-driven ramp stopped and 1.5 to 2.5 mA stepped off.
     - high
     - SLEEP keeps det_en for two cycles. The turn-off ramps no longer need the bias at all (see C2).
     - sequencer bench (every cycle of a wake interrupted by sleep), and the own rows sleep_in_step_vgnd,
       sleep_in_step_vddl and sleep_in_step_woke on the whole circuit at every corner.
   * - R6
     - REF1 at 0.4 V against pfet thresholds of 0.5 to 0.95 V left a trip gap of 0.07 V at ss.
     - high
     - REF1 from a wide pfet_01v8 diode, REF2 from a wide, long lvt diode, both at low current.
     - locked row trip_gap at every corner; the sf, -40 C crossing is a scratch run outside CI.
   * - R7
     - The MS_END OTA ran its pair in triode near 1.4 V of common mode.
     - high
     - pfet_01v8_lvt loads keep pair and load in saturation.
     - trip bench figure ``headroom_mv`` at every corner.
   * - R8
     - A 2 ns gate ramp gave a 0.7 to 1 ns current ramp and 75 mV of ring on VGND.
     - high
     - Current ramps of 3 ns or more. The M1 drive crosses the dead band quickly and the conducting band slowly,
       because its ramp capacitor is a pfet that only forms a channel below VDDL minus one threshold.
     - wake bench figures ``i1_rise_ns``, ``i1_fall_ns``, ``i2_rise_ns``, ``i3_rise_ns``; locked row vgnd_pp.
   * - R9
     - M1 at 2.5 to 3 mA overshot REF1 by 0.3 V.
     - medium
     - M1 adds about 1 mA to M2's 1.5 mA.
     - wake bench figure ``vvdd_at_m1_off_mv``.
   * - R10
     - The CI estimate left out the model's own runs and the fault that moves the model.
     - low
     - The wake runs are counted with the project's own mode-change rows: 53 wake-length runs of 20 to 40 s each
       (3 corners, 20 mismatch seeds, 30 interrupted or part-charged wakes), which signoff runs in parallel.
     - CI time in the README (4 min 49 s on 8 cores). The model's own runs and its fault are not built yet.
   * - R11
     - M3 at L = 0.15 um leaked 50 uA at ff, 85 C and had no drop margin at ss.
     - high
     - Every pfet_01v8 across the supply in sleep has L of 0.18 um or more. M3 is 2000 um at L = 0.18 um.
     - locked rows header_drop and sleep_current.

Second review
-------------

A second reading of the plan against the specification found three more cases. Each was run on the shortest
bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ss, REF1 and REF2 are only about 0.17 V apart, and M1 and M2 together raise VVDD at about 0.1 V/ns. The
       detector delay and M1's turn-off then carry VVDD past REF2 with M1 still on, so M2 never carries the domain
       alone. No locked row sees it, because the wake still completes.
     - medium
     - Fixed. M1 was cut to 5 um with a turn-off of about 3 ns that hardly moves with process. At ss the gap is
       crossed within the MS_START delay itself, so the segment driver also ends M1 a fixed time after arm (6.8 ns
       tt, 9.1 ns ss, 5.9 ns ff), whichever comes first. The limiter needs no bias. See C4.
     - own rows m1_off_at_ref2 (every corner), m1_off_at_ref2_mismatch (20 seeds at tt) and m1_off_at_ref2_hot
       (ss at 85 C).
   * - C2
     - rst_n asserted in a wake step drops det_en with the other outputs at once, so a turn-off ramp that runs on
       the bias would step 2.5 mA off and ring VGND at about 98 mV.
     - high
     - Fixed. No turn-off ramp needs the bias, det_en or the clock. M1 turns off through an nfet follower, M3
       through long-channel limiters, and M2's gate is parked by a long-channel pull-up and then clamped, all
       powered straight from the rails.
     - own rows reset_in_step_vgnd, reset_in_step_vddl and reset_in_step_woke: rst_n asserted at 30, 52, 56 and
       60 ns of the wake, which hits PRE_BOOST, NOISE_LIMIT and POST_BOOST at every corner. The same rows exist for
       wake dropped in each step (sleep_in_step_*).
   * - C3
     - M3's channel takes 25 mV of the 36 mV drop at 10 mA, and an extraction without wire resistance would hide
       the 1 ohm or more that ten squares of metal add.
     - medium
     - Fixed with R13. The buses are drawn and their resistance is computed from the drawn geometry.
     - locked row header_drop in the whole circuit and in signoff/header.toml.

Review of the first cut
-----------------------

The whole circuit as first built was read as netlists and waveforms at tt, ss and ff and over 20 seeds at tt.
Every binding row was met. These are the faults found between the blocks and against the budgets, and the change
that a later fix brought into the architecture (C4).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - M2's turn-on is the largest single event on VGND. Near 23 ns the header current rose at up to 0.90 mA/ns
       (tt), 0.67 (ss) and 1.17 (ff), smoothed over 0.5 ns, inside VGND's 23.7 to 27.7 mV peak-to-peak.
     - medium
     - The step when the boost window closed is gone (the window now closes 16 to 24 ns after nl_on, below M2's
       plateau). M2's current still rises in about 2 ns against the 3 ns budget.
     - wake figure ``hdr_didt_ma_ns`` at every corner; own row m2_current_rise, listed in signoff/pending.
   * - R13
     - The drop at ss was 31.9 mV against 36 mV with the bus metal only estimated (0.35 ohm a side).
     - medium
     - M3 is 2500 um. layout/header.tcl prints the drawn bus resistance, 0.404 ohm a side at the kit's
       high-resistance corner down to the diffusion contacts, and the core netlist carries that figure
       (``make layout`` checks that the two agree).
     - locked row header_drop in the whole circuit (header extracted) and in signoff/header.toml.
   * - R14
     - The bias_current row reads the mean VDDA current from the wake edge to ready. Over 5 ns its peak is about
       twice that, which a reader could take as the row missed.
     - low
     - The wake bench prints the 5 ns peak beside the mean, and the README says that the row holds the mean.
     - wake figure ``bias_peak_ua`` at every corner.
   * - R15
     - M1's current at REF2 over 20 seeds at tt spanned 8 to 48 uA against 50 uA, and was 286 uA at ss.
     - medium
     - M1 ends on MS_START or on its time limit, whichever comes first (C1, C4).
     - own row m1_off_at_ref2_mismatch (20 seeds at tt).
   * - C4
     - M1's time limit is new to the architecture. If it fired long before MS_START, M2 alone would carry VVDD
       from far below REF1 and the wake would lengthen, and a limiter that depends on the bias would stop with it
       when SLEEP drops det_en.
     - medium
     - The limiter is a long nfet at full gate drive into a fixed gate capacitance, set so that it fires near
       MS_START at tt and ahead of it only at ss. It needs neither the bias nor the clock, and arm clears it.
     - locked row wake_time at every corner, own rows sleep_in_step_* and reset_in_step_*, and the crossings in
       doc/crossings.rst.

Review of the first release
---------------------------

The first release was read as netlists, the pending list and waveforms (the wake at tt and at the three corners
of its CI run, the crossing runs, a 100-seed wake at tt and the model away from its fitted points). Every binding
row held. These are the cases found against the second release's plan, and what covers each now.

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - The pending row detectors:spec:trip_gap was written as a tool fault, but signoff holds an analog row to the
       schematic while a listed block has no layout, as its help says.
     - medium
     - The bias is drawn, and the row left the pending list.
     - signoff run signoff/detectors.toml ends in SIGNOFF PASS (CI run at d21790f).
   * - R17
     - VGND's 18.8 mV at tt came from three steps of the lane's current: the bias's start at det_en, M2's turn-on
       and the boost window's close at 43.4 ns.
     - medium
     - The boost window, the kick and the boost are gone. M2's gate crosses its dead band by three charge-sharing
       steps into reservoirs on VDDA and then follows the diode's sinks along a ramp line, which also retires
       them. The bias's own start was not spread, because a slower tail enable took m2_settle at ss past 4 ns.
       The lane's current still steps at M3's takeover, whose rise stays out of reach.
     - wake figure lane_didt_ma_ns at every corner, vgnd_pp, and the stretch rows vgnd_pp_goal and
       lane_didt_goal (CI run at d21790f).
   * - R18
     - m3_current_rise read M3's current until 20 ns past ready, where it times the domain's edges.
     - low
     - M3's rise is read from post_on until ready. The limit stays 3 ns.
     - m3_current_rise, and the measure tests of the new window in tests/.
   * - R19
     - The MS_START tail ran 37 to 45 mV into triode at fs, 85 C, with no recorded attempt.
     - medium
     - Three attempts are recorded in doc/design_notes.rst. The 3/0.18 tail gives 16.5 mV more headroom, and the
       rest stays in signoff/pending with its best figure.
     - crossing runs at fs, 85 C in doc/crossings.rst, detector_headroom and its mismatch row (CI run at d21790f).
   * - R20
     - bias_settle, hysteresis_low, model agreement and the flow's setup slack held by a few percent.
     - low
     - Each revision was run against them before it was kept. Drawing the bias took bias_settle to 5.6 ns at ss.
       The start pulse is now timed by a long nfet into a MIM and the REF1 source line runs at 15 uA
       (doc/design_notes.rst).
     - the CI run (CI run at d21790f).
   * - R23
     - M2's slow approach through a 25 uA diode has a pole of 1.2 to 1.9 ns, so a 3 ns ramp would end past the
       4 ns of m2_settle.
     - medium
     - The diode is 125 uA (pole near 0.3 ns) and its sinks switch on along the ramp line and stay on until
       nl_on falls. The mean VDDA current at tt is about 165 uA.
     - m2_settle and m2_current_rise at every corner, bias_current (CI run at d21790f).
   * - R24
     - A threshold replica that is off in sleep cannot reach its level in time to stop a fast pull.
     - medium
     - A replica was built and read M2 on only 0.3 ns after the last step at ff, so it stopped no step and was
       removed. The steps are sized to stay inside the dead band at ff, the narrowest, and the sink on nl_on
       crosses the rest at ss.
     - m2_settle at ss and ff, and M2's current edge at ff in the wake figures (CI run at d21790f).
   * - C5
     - M3's gate couples charge into VVDD while M2 is parked. A wake that found VVDD charged dipped 27.5 mV at ff.
     - high
     - M2 is held ten sleep cycles, M3's limiters are slower and POST_BOOST lasts three cycles.
     - sleep_in_step_dip and rewake_* (CI runs at 963d3a8 and 41a6ccb).
   * - C6
     - With the domain's clock held in sleep, a sleep longer than the hold left VVDD 17 mV above VDDL, and the next
       wake dipped 28.8 mV at ff.
     - high
     - M2 is held 36 cycles, until M3's gate reaches VDDL at ss.
     - held_rewake_* (CI run at 41a6ccb).

Runs that exist
---------------

Every bench runs in CI at tt, ss and ff, with 20 mismatch seeds of the wake bench at tt and of the trip bench at
ss. The header, seg_driver, cmp_hyst, ref_start and ref_end are drawn and simulated extracted in the whole
circuit (capacitance, with the header's bus resistance from its drawn geometry). The bias is drawn too, and
signoff/detectors.toml runs the trip bench with it extracted, but the whole circuit keeps it as its schematic.
Drawn, its M2 gate group took m2_settle to 6.4 ns at ss; a faster group (commit 9c9f1e4) met m2_settle but missed
five other rows in the whole circuit, so it was set back (doc/design_notes.rst, signoff/pending). The domain is kit cells from their
schematics. Each block's shortest bench was run at the crossings of the specification's ranges outside CI, and
doc/crossings.rst keeps the result. The Verilog-A model and the sequencer's stock flow run in CI.

Open budgets
------------

Two budgets of the plan are missed and stand as own rows in signoff/pending, each with its recorded attempts.
M2's current rises in about 2.1 to 2.5 ns against 3 ns, because m2_settle leaves under 1 ns from det_en to M2's
10% point, which at ss must hold the bias start, the dead-band steps and the end of the dead band. M3's current
rises in about 2.3 ns, because in a wake it only closes the last 15 to 25 mV that M2 leaves in deep triode.

The second release's plan also asks for the bias extracted in the whole circuit, and that stays open
(bias_extracted_in_whole_circuit in signoff/pending). Rows at crossings outside the configuration's corners are
open as well, each with its figure in signoff/pending and doc/crossings.rst.
