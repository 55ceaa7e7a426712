Design review
=============

The plan was read before any design work by reviewers that had only the
specification, the locked limits, the plan and the tool notes. Findings R1 to
R10 come from that reading. C1 and C2 come from a second reading of the plan
and the specification, in which nothing was simulated. Each row names the bench
or run that now covers the case. Where the fix is not built yet, the case stays
on the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - The 0.1 to 5 mA ramp over 500 ns draws 1.225 nC. The 100 pF alone holds
       150 mV for 55 ns of it, so a loop at 0.3 to 1 MHz from 0.1 mA loses
       0.3 to 0.6 V.
     - Breaks undershoot
     - Cc from VOUT into the mirror-side folding node carries the first part
       of the answer through the inner loop. The outer loop is slowed to about
       1 MHz at no load, because the gate pole sets the ceiling there.
     - load_step at every corner (undershoot, pass_delay_ns); loop prints the
       UGF at 0.1 mA.
   * - R2
     - Cc into the output-side folding node closes a positive loop. On the
       mirror side the Cc path is an inner loop, which an injection at FB
       alone cannot see.
     - Breaks phase_margin and function
     - Cc into the mirror-side folding node. C_x of 2 pF puts the inner loop
       between the outer UGF and the gate and folding poles. The locked
       inner_loop_margin row judges it.
     - loop, second Tian injection in the Cc branch at 0, 0.1, 0.5 and 5 mA;
       load_step prints kick_ring_count after a small load kick.
   * - R3
     - At the slow corner and 5 mA the pass device's r_o is 0.5 to 1.6 kohm,
       so PSRR at 1 MHz needs a loop gain of about 5 there. A resistive bench
       load hides up to 10 dB.
     - Breaks psrr_1m
     - Load-adaptive bias raises the outer UGF to 5 to 6 MHz at 5 mA. The psrr
       bench loads VOUT with a transistor sink.
     - psrr at every corner with the sink load, printing ro_pass_ohm.
   * - R4
     - A fixed OTA bias cannot close phase margin at no load and PSRR at 1 MHz
       within the current budget. A mirror ratio of 50 to 100 puts the gate
       pole at 1.5 to 4 MHz at no load.
     - Breaks phase_margin, gate_pole or psrr_1m
     - Sense PMOS at 1/240 of the pass current feeds IADAPT, which adds to the
       tail and folding currents. N is 15.
     - loop and gate at 0, 0.1, 0.5 and 5 mA at every corner; quiescent at tt.
   * - R5
     - With x high at RELEASE the driver asks 50 to 200 mA of the pass device,
       and VOUT reaches VIN within a few ns.
     - Breaks wake_overshoot and function
     - x is held at VSS and the gate at VIN while RELEASE is low. The reference
       reaches the OTA through a 100 kohm and 3 pF soft start that is held at
       VSS until RELEASE. Bench loads are transistor sinks.
     - wake at every corner printing x_at_release and vout_peak, and over 30
       mismatch samples at the fast corner (wake_mismatch_fast and
       wake_mismatch_fast_overshoot).
   * - R6
     - With VCORE at 0 V a level-shifter latch settles by mismatch, or holds 1
       when VCORE is lost with EN high.
     - Risks ipd and VOUT on the radio rail
     - A VCORE-low detector in each level shifter resets the latch and pulls
       OUT low. Pull-downs are 8.9 times the latch PMOS W/L.
     - supply_order bench printing the VIN current while VCORE is low and the
       highest VOUT.
   * - R7
     - .ac benches fed through the sequencer would be measured clamped and
       unbiased, and a transient dc bench would take hours of CPU.
     - Breaks phase_margin, psrr and gate_pole as written
     - Only wake and function co-simulate the sequencer. The other benches
       drive the enables statically through sg13g2_buf_1 and the level
       shifters. dc was an operating point and a DC sweep, but the operating
       point failed in about one mismatch sample in six, so dc is now a 28 us
       transient with a supply ramp and load plateaus, about 2 s a run at tt.
     - Bench times in the closing note of each change; dc prints the tail
       VSD and the bias core current, so a bias stuck at zero shows.
   * - R8
     - At 1.5 V and -40 C the input pair's VSG at 0.5 V common mode leaves
       50 to 120 mV for the tail.
     - Risks psrr and vout_low at slow
     - Pair in its own well tied to the tail, 80 um by 0.45 um in weak
       inversion, single tail device.
     - dc and psrr print tail_vsd and the tail current.
   * - R9
     - A loop gain of 50 dB at 5 mA gives 25 to 50 mV of load regulation.
     - Breaks vout_low at 5 mA
     - Folded cascode with cascoded PMOS load.
     - dc prints VOUT at 0 and 5 mA; loop prints dc_gain at 10 Hz.
   * - R10
     - 0.5 um divider units give 8.2 mV at 3 sigma against 5 mV budgeted.
     - Risks vout_low and vout_high
     - Units 1 um wide and 38 um long, dummies at both ends.
     - dc with 30 samples at three corners and both VIN ends; make
       mismatch300 outside CI.
   * - C1
     - The only sign-off configuration is of kind models, so a drawn pass
       device contacted at one end, or an OTA layout with a swapped net, would
       still pass every schematic row.
     - Lets a broken layout be released
     - Planned: a configuration of kind analog for each drawn block (pass
       device, driver, OTA) with DRC, LVS and one extracted row, and the top's
       benches run on their extracted netlists. Not built yet.
     - Pending rows layout_pass, layout_driver, layout_ota and extracted_rows.
   * - C2
     - EN held high while VCORE rises leaves the sequencer's flops in any
       state once the detectors release at about 0.7 V, because EN low is
       their only reset. PG can be high with VOUT at 0 V.
     - Breaks the wake sequence for a user that ties EN high
     - Until a VCORE power-on reset is added, EN must be held low until VIN
       and VCORE are in range and again after any VCORE dip (README,
       operation). The co-simulation starts every flop at 0, so no bench can
       show the case yet.
     - Pending row sequencer_por.
