Design review
=============

The plan was read before any design work by reviewers that had only the
specification, the locked limits, the plan and the tool notes. Findings R1 to
R10 come from that reading. C1 and C2 come from a second reading of the plan
and the specification, in which nothing was simulated. F1 to F7 come from runs
of the first cut and a reading of the revised plan. N1 to N4 come from a
reviewer that had no part in the OTA and driver redesign, read the
specification, the plan and the change, and reported only what it could show
with a run. That review was run on the redesigned schematic, after the
simulation trials recorded in doc/notes/ota-driver-redesign.md and before the
OTA and driver were drawn into the top's sign-off. M1 to M3 were found while
the power-on reset and the Verilog-A model were built, by their benches and
tests. G1 to G12 come from the review of the signed-off design (four readings:
circuits and benches, layout, operating points, and cases the benches did not
visit), whose runs are quoted in each row. S1 to S8 come from a reviewer that
had no part in the supply monitor, read the specification, the plan and the
monitor's design note and draft subcircuit before the monitor entered the top,
and worked each case with scratch decks of its own; P1 and P2 were found while
the monitor's benches and the compensation were run. H1 to H3 and H7 come
from the review of the design with its supply monitor, which ran CI, the
function bench and the cases that the benches did not visit; H4 to H6 and H8
from a reading of the revised plan that worked each case through it. T1 to T3
are the misses found with slow devices at 85 C and VIN 1.5 V, a corner that no
configuration visited before signoff/hot.toml. K1 to K3 come from a reviewer
that had no part in the cascoded signal mirror, read the specification, the
plan and a first schematic of the change (cascode, 56 um pair, 4 uA fixed tail,
Cc of 1.21 pF), and ran the schematic at the locked corners and crossings; the
change was later withdrawn (T1). Each row
names the bench or run that now covers the case. Where the fix is not built yet, the case stays on
the pending list (signoff/pending).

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
     - Cc into the mirror-side folding node. C_x (1.5 pF behind 4 kohm) puts the inner loop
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
       reaches the OTA through a 100 kohm and 3.9 pF soft start that is held at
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
     - Pair in its own well tied to the tail, 140 um in weak inversion, 1 um
       long since commit 5c6b310 (0.6 um before). The adaptive tail source
       is 80 um by 1 um, so it keeps 0.24 V at slow and 5 mA (0.28 V with the
       0.6 um pair).
     - psrr prints x and VIN minus x; the tail VSD (0.24 V at slow and 5 mA)
       was read from the schematic's operating point, since the extracted
       OTA has no tail net to probe.
   * - R9
     - A loop gain of 50 dB at 5 mA gives 25 to 50 mV of load regulation.
     - Breaks vout_low at 5 mA
     - First cut: folded cascode with cascoded PMOS load. After the redesign
       the x side is uncascoded and the DC loop gain is 60 to 65 dB at fast
       (finding N3).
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
     - signoff/pass.toml, driver.toml and ota.toml, each of kind analog with
       DRC, LVS and one extracted row of its own (pass_ron, driver_g2,
       ota_gain). signoff/bindr.toml simulates the extracted netlists of all
       three in every transistor row.
     - The three analog sign-offs and the whole bindr sign-off in CI; the
       planted layout fault (guard ring of the pass device left open) caught
       by LVS.
   * - C2
     - EN held high while VCORE rises leaves the sequencer's flops in any
       state once the detectors release at about 0.7 V, because EN low is
       their only reset. PG can be high with VOUT at 0 V.
     - Breaks the wake sequence for a user that ties EN high
     - A VCORE power-on reset (cells/bindr_por.sp) feeds the sequencer's
       asynchronous clear (POR_N) beside EN, so the count starts at zero
       whatever EN does (doc/notes/por-detector.md).
     - Own rows supply_order_pg_start (EN held high from its own source while
       VCORE ramps and dips, slow and fast; 0 us with POR_N tied high, on a
       scratch copy), por_vcore_on, por_delay and por_dip_reset (por bench),
       the POR wake-ups of the sequencer bench, and sequencer_reset.
   * - F1
     - At slow and 5 mA the driver (60 um over 250 ohm) needed x at 1.07 V
       with VIN at 1.5 V. The x-side PMOS source and cascode reached the edge
       of saturation and the DC loop gain fell to 41 dB.
     - Breaks psrr_10k, risks vout_low
     - Driver of 480 um over 195 ohm with N = 8, and an uncascoded x side.
       x is 1.00 V at slow and 5 mA, 0.50 V below VIN. The smallest margin of
       the x-side devices is 0.10 V (pair, fast, 5 mA) on the schematic.
     - psrr prints x_dc and x_headroom at every corner; the device margins
       are in doc/notes/ota-driver-redesign.md.
   * - F2
     - The adaptive sinks and the PMOS sources set the offset, VOUT sigma 46
       to 82 mV.
     - Breaks vout_low and vout_high
     - Standing folding current in a static bleed, sinks 8 and 16 um long in
       strong inversion, adaptive sinks on their own diode, signal mirror
       32 um by 1 um. VOUT sigma is 4.6 to 6.7 mV over 30 samples on the
       schematic.
     - dc with 30 samples at three corners and both VIN ends.
   * - F3
     - The operating point converges only through gmin stepping or the
       transient fallback.
     - Blocks design changes
     - Not mended. At slow the loop, load_step and bias_start benches still
       use the transient fallback, so the global options stay (finding N2).
       Nodesets fixed the first loop point only, and Newton fails at slow even
       from the solution itself (doc/notes/operating-point-fallback.md).
     - Pending operating_point_fallback until G8 closed it.
   * - F4
     - A driver in weak inversion without degeneration puts G2 near
       150 mS and the inner margin at 29 deg.
     - Breaks inner_loop_margin
     - The source resistance stays: G2 is 25.7 mS at slow and 5 mA on the
       schematic, and a 4 kohm resistor in series with C_x puts a zero near
       26 MHz into the Cc loop.
     - loop at every corner and load (inner margin 48.8 deg or more), and
       driver_g2 on the extracted driver alone.
   * - F5
     - PSRR at 10 kHz is about beta gm1 r_op, with r_op 0.2 Mohm at slow.
     - Breaks psrr_10k
     - The x side is loaded from VIN only by the mirror output, 3.7 Mohm at
       slow and 5 mA, and the adaptive tail raises gm1.
     - psrr at every corner (44.5 dB or more at 10 kHz).
   * - F6
     - Large offset devices on the mirror gate or IADAPT would put poles in
       the inner loop.
     - Breaks inner_loop_margin, risks undershoot
     - The mirror is 32 um by 1 um and carries the adaptive mirror share, the
       large adaptive sinks sit on their own diode, and the adaptive tail
       follows that diode so x is never pulled up before its pull-down.
     - loop at every corner and load; load_step and wake at every corner.
   * - F7
     - After the 5 to 0.1 mA step VOUT peaked at 1.32 V at slow.
     - No row binds it
     - No slew boost is built. x is pulled down by the adaptive sinks, which
       follow the load with their diode's delay.
     - load_step prints overshoot_release; the figure goes into the
       datasheet.
   * - N1
     - Wake with no load or 0.1 mA: at fast VOUT peaks at 1.80 V and at tt
       at 1.37 V (wake bench with iset changed). The OTA's bias chain (nb,
       then pb and the standing bleed) was still starting at RELEASE, four
       clock cycles after EN_OTA, and without the bleed the loop regulates
       far above 1.2 V; at 5 mA the load pulls VOUT back.
     - VIN on the radio rail during wake
     - EN_OTA two cycles after EN_BIAS instead of ten, 1.2 us before
       RELEASE. Three earlier attempts on a wrong cause, and the waveforms
       that found this one, are in doc/notes/wake-light-load.md.
     - Own row wake_light_overshoot (wake at 0 and 0.1 mA, every corner);
       make crossings.
   * - N2
     - At slow the transient fallback starts in psrr (3 times), loop (20 of
       20 points) and load_step, and the loop bench's printed figures change
       with the order of print lines (dc_gain 54.9 against 65.2 dB at
       4.99 mA).
     - Figures at slow depend on the fallback's state
     - Not mended, as F3.
     - Pending operating_point_fallback until G8 closed it.
   * - N3
     - DC loop gain 60 to 65 dB at fast, and nominal VOUT from 1.2125 V (fast,
       1.5 V, no load) to 1.1892 V (slow, 1.5 V, 5 mA): a static offset of
       the bleed's two mirrors (their outputs far from their diodes' VDS,
       +5.2 mV at the input at fast) and xmp2 near the edge of saturation at
       5 mA (0.2 V of VSD, 73 % of the conductance at x at fast).
     - Beyond the plan's 10 mV budget; vout_low and vout_high are met
     - Bleed diode and source twice as wide, the pair 1 um long
       (doc/notes/load-regulation.md): 1.1914 to 1.2094 V.
     - dc with --samples 0 at both VIN ends; loop prints dc_gain.
   * - N4
     - The sense-current cap (xmlim) sits near 3 IB at slow, not 10 IB: the
       sense device is in triode at 5 mA, with 8.3 uA where 22 uA was
       expected, so above about 2 mA the adaptive bias stops following the
       load at slow.
     - No row fails
     - The cap is kept, since every row at slow is met with it. The redesign
       note states the real cap.
     - psrr, loop and load_step at slow.
   * - M1
     - The first power-on reset detector had no threshold: its detector node
       stayed a near-constant fraction of VCORE over a 0 to 1.4 V sweep at
       tt, slow and fast, and a dip of VCORE to 0.5 V did not reset it.
     - The sequencer would start from any state with EN tied high (C2)
     - A thick-oxide pull-down against a weak thin-oxide pull-up sets the
       trip, with hysteresis switched in by POR_N
       (doc/notes/por-detector.md).
     - Own rows por_vcore_on, por_delay and por_dip_reset (por bench, every
       corner) and supply_order_pg_start.
   * - M2
     - In a dip of VCORE to 0.3 V at tt and slow, POR_N stays at VCORE until
       VCORE returns, then goes low for only 0.12 us as VCORE passes the
       trip (por bench). A faster return than the bench's was not run.
     - A very short clear pulse after a fast VCORE dip
     - Not changed: the flip-flops' clear is asynchronous. The sequencer
       bench's shortest POR_N pulse is 0.3 us; a 0.12 us pulse was not run
       through it. The dip's shape is stated
       in doc/notes/por-detector.md.
     - Own row por_dip_reset (at least 0.05 us).
   * - M3
     - The model's supply path sat outside its dropout limit: at VIN 1.1 V
       and 5 mA it read 31 mV of drop across the model in place of the
       20 mV that ron gives.
     - The model would overstate dropout
     - The supply path adds to the pass current before the limit
       (doc/notes/model-dropout-supply-path.md).
     - tests/test_model_fit.py, test_model_in_dropout_follows_ron.
   * - G1
     - VCORE up, EN high and the sequence complete, then VIN ramps from 0 to
       1.65 V in 10 us into 5 mA: PG stays high while VOUT is 0 V, and the
       enables rise together once VIN arrives, VOUT peaking 122 mV over its
       settled value at slow.
     - PG without regulation; overshoot twice the wake limit
     - The supply monitor (cells/bindr_monitor.sp, doc/notes/supply-monitor.md)
       reads VIN against the reference by ratio and crosses into VCORE through
       a thick-oxide gate. The sequencer holds its count after EN_BIAS until
       VIN_OK is synchronised, and a loss of VIN_OK clears the count, EN_OTA,
       RELEASE and PG at once.
     - Own rows vin_arrival_pg and vin_arrival_overshoot (VIN arriving with
       the sequencer waiting, lost in 10 us and arriving again, 0 and 5 mA,
       every corner); the sequencer bench's hold and restart checks.
   * - G2
     - While RELEASE is low the soft-start clamp draws 4.96 uA from VREF
       through the 100 kohm resistor (fast).
     - Loads a shared reference
     - A thick-oxide switch between REF and the resistor, open while RELEASE
       is low; 4 um wide, since its channel charge kicks the reference at
       each edge of RELEASE and the 20 um first cut stopped the vcore_sag
       bench at fast with timestep too small at the reference pin
       (doc/notes/reference-soft-start-switch.md).
     - Own row reference_current_pd (power_down after 10 us of regulation,
       every corner).
   * - G3
     - The inner margin is lowest between the loop bench's four loads
       (50.7 deg at 1.52 mA at fast).
     - The row's figure was not the worst case
     - The loop bench and the gate command visit 0, 0.1, 0.25, 0.5, 1, 1.5,
       2, 3 and 5 mA (doc/notes/loop-loads.md). With the OTA's trimmed bus
       this showed 44.2 deg at ss_bcs; R_z of 6 kohm mends it (P2).
     - loop and gate at every corner and in make crossings.
   * - G4
     - The kit's antenna deck reports Ant.b on EN and REL of the drawn OTA,
       a ratio of about 870 against 200.
     - A macro that the foundry's check refuses
     - Tracks end just past their last landing: 70 on EN, 29 on REL.
     - make antenna (scripts/antenna.py) on every drawn block in .ci/run,
       failing on any violation or an unreadable report.
   * - G5
     - OUT runs between FB and CC for 634 um (60 and 55 fF), FB 331 um past
       its last landing.
     - Coupling between the loop's high-impedance nodes
     - Tracks trimmed, VSS between FB, OUT and CC: 7.5 and 2.9 fF
       (doc/notes/ota-bus-tracks.md). The slow undershoot fell from 143 to
       129 mV; the inner margin lost 3 to 4 deg (P2).
     - ota configuration; load_step and loop at every corner.
   * - G6
     - merge_fingers.py added a mirrored finger's source area to the merged
       drain (OUT 70.1 to 79.1 um2).
     - Wrong junction loads
     - Drain and source areas swap for a mirrored finger; every net now
       matches Magic's netlist (doc/notes/merged-junction-areas.md).
     - tests/test_merge_fingers.py with a mirrored finger of known areas.
   * - G7
     - The layout-rule rows of the three analog configurations are figures
       of a command that reads no netlist, so those configurations can
       never pass.
     - Blocks SIGNOFF PASS of every drawn block
     - The rows and their pending lines are gone; make rules stays in CI.
     - .ci/run: pass, driver and ota end SIGNOFF PASS.
   * - G8
     - The transient fallback gives the DC solution; the homotopies fail on
       the way, and noopiter skipped the only Newton run that nodesets seed.
     - The note's cause was wrong
     - The cause is in doc/notes/operating-point-fallback.md. Once the
       monitor entered the top the homotopies and the default fallback
       failed at tt and slow, so every operating point of the benches is now
       ngspice's transient method alone, 10 ns steps for 30 us, and the
       bench's reference carries 2 pF of output capacitance. Newton from its
       result is checked in the note.
     - Every bench of the sign-off at every corner; the note's Newton check.
   * - G9
     - The load sink gave 4.974 mA at slow for 5 mA set.
     - The row's step is short
     - 5 mA loads are set at 5.05 mA, and every bench prints its load
       (doc/notes/load-sink-accuracy.md).
     - load_step prints step_ma at every corner.
   * - G10
     - The OTA measures 63,425 um2 for about 14,000 um2 of devices.
     - The core cannot be assembled around it
     - Redrawn compact at 17,603 um2: three pairs of facing unit rows with
       Metal4 bands over them, the long sinks folded into two-row arrays,
       the soft-start capacitor over the sinks (doc/layout.md). OUT and CC
       fell from 196 and 211 fF to 90 and 132 fF, which cost the inner loop
       2.0 deg at ss_bcs (44.6 deg, under 45) and 2.2 deg at fast. At the
       merge (e1803ad) it read 44.94 deg at ss_bcs and 46.83 deg at fast.
       Cc of 1.42 pF in place of 1.5 pF gives 47.03 and 48.91 deg, and the
       undershoot at ff_wcs 143.16 mV against 139.00 mV
       (doc/notes/compensation-after-drawing.md).
     - ota configuration, make rules and make antenna at 2e1727b; load_step
       at ff_wcs, loop at ss_bcs and fast, psrr at slow before and after;
       comp configuration, loop at ss_bcs, fast, tt and slow and load_step
       at ff_wcs at e2fa229, psrr at tt and fast at 6114860.
   * - G11
     - A VIN detector set by a thick-oxide threshold trips at 1.523 V at slow
       and falls at 1.077 V at fast.
     - Breaks wake at slow or G1's row at fast
     - Trips by ratio: 29 rhigh units with the top one shorted while present,
       1.450 V rising and 1.400 V falling against the reference.
     - Own rows vin_trip_rise (vin_ramp) and vin_trip_fall_margin (dc, 30
       samples, both VIN ends); vin_ramp_pg.
   * - G12
     - A VCORE sag to 0.65 V for 20 us at tt drops the shifters' enables
       while the power-on reset does not clear the sequencer; on return
       VOUT peaks 390 mV over its settled value.
     - PG without regulation
     - The shifters are forced low from POR_N inverted in the VIN domain,
       whose trip lies 0.10 to 0.11 V below the reset's falling trip at
       every corner.
     - Own rows vcore_sag_pg and vcore_sag_overshoot (sag to 0.65 V and dip
       to 0.3 V, 0 and 5 mA, every corner).
   * - S1
     - VIN_OK rose at VIN of 0.49 to 0.80 V while VIN ramped from 0 V with
       VCORE up and EN high, before the bias ran; in a 40 us ramp at tt PG
       rose with VOUT at 0 V.
     - Breaks G1's row
     - The comparator became a symmetrical OTA: its output is lifted only
       by a copy of the pair's current, so without headroom it reads not
       present. A second first cut with a common-source second stage still
       read present for 73 us on a 1 ms ramp at slow.
     - Own row vin_start_early (VIN ramps of 10 us, 100 us and 1 ms, every
       corner).
   * - S2
     - The comparator lags about 0.44 us on a 10 us fall, and a synchronised
       fall of VIN_OK adds 0.28 us: PG high with VOUT outside 2 % for 50 to
       206 ns.
     - Breaks G1's row on a VIN loss
     - A fall of VIN_OK clears the sequencer asynchronously; only its rise is
       synchronised.
     - vin_arrival (loss in 10 us), vin_ramp; faster falls in P1.
   * - S3
     - After the comparator has run, EN low left its first stage charged and
       the second stage fought its pull-up: 38 uA from VIN at fast in
       power-down.
     - Breaks ipd and the supply-order rows
     - The symmetrical OTA has no such stage; EN low takes the output node
       to VSS. power_down now regulates for 10 us before the enables fall.
     - ipd, supply_order_iin_vcore_lost, reference_current_pd.
   * - S4
     - The operating point of quiescent at tt and of wake at ss_bcs failed
       with the monitor in the top.
     - iq cannot be measured
     - Every operating point by the transient method (G8).
     - Every bench at every corner and crossing.
   * - S5
     - The hold at count zero moved PG to 4.8 to 4.9 us, one clock period
       from the wake limit at slow.
     - Leaves wake_time one clock of margin
     - A smaller pair so the comparator settles early, and EN_OTA at count 0
       after the hold (RELEASE at 12, PG at 38), since VIN_OK proves the
       bias: 4.5 to 4.6 us.
     - wake_time at every corner and over 30 samples at fast.
   * - S6
     - The co-simulated sequencer read POR_N against a fixed half of the
       nominal rail, so a sag to 0.65 V at fast restarted it where silicon
       would not.
     - The vcore_sag rows could not show the design's behaviour at fast
     - The sequencer's pins are read against half its own rail, down to half
       the nominal rail (benches/seq_cosim.inc).
     - vcore_sag at every corner.
   * - S7
     - An 80 us arrival bench took 27 minutes at slow in the review's runs.
     - Threatens CI's time
     - The benches are 56 to 100 us; their times are in the closing note of
       the change.
     - .ci/run's time.
   * - S8
     - The draft subcircuit left POR_N and RST undriven.
     - The draft could not be placed
     - The reset and the RST inverter are in the cell.
     - Every bench of the top.
   * - P1
     - A VIN fall of 0.6 V/us or faster at tt leaves PG high with VOUT below
       1.176 V for up to 123 ns, since the comparator lags about 0.15 us
       (doc/notes/pg-fast-vin-fall.md). The drawn monitor lags about 0.26 us
       at tt, and a fall of 0.3 V/us at 5 mA leaves PG high for 80 ns.
     - PG late on a fast brown-out
     - Not mended: the datasheet bounds the VIN fall at 0.15 V/us for PG to
       lead VOUT, the rate of vin_arrival's loss at slow.
     - Pending pg_fast_vin_fall; vin_arrival at every corner; the sequencer
       bench lets the model's VIN fall at 0.3 V/us.
   * - P2
     - With the trimmed OTA bus and nine loop loads, the inner margin is
       44.2 deg at ss_bcs, and the undershoot 157.8 mV at ff_wcs.
     - Crossings miss inner_loop_margin and undershoot
     - R_z 6 kohm and a 138 uA minimum-current sink, after the trials in
       doc/notes/crossing-compensation.md; iq at tt rises to 211.5 uA.
       At ba74570 the crossings give 46.6 deg at ss_bcs and 146.8 mV at
       ff_wcs. With the compact OTA and Cc of 1.42 pF (G10) they give
       47.03 deg and 143.16 mV at e2fa229.
     - make crossings with load_step; loop at every corner.
   * - L1
     - The driver's extraction holds a floating net of about 6 fF, and the
       OTA's one beside each soft-start resistor segment.
     - Lost capacitance on the resistors' ends
     - No layout fault: each is an rppd body, to which Magic's extraction
       gives a node of its own that no device connects
       (doc/notes/extracted-resistor-bodies.md). Folding the body's
       capacitance into the resistor's two ends is not done; it is about
       2 fF a segment.
     - make extracted; the ota and driver configurations' LVS.
   * - S9
     - In the sign-off run at 11492a0 the supply_order bench stopped at slow
       at its first time point, where every supply is 0 V.
     - Four own rows not measured at slow
     - The deck runs a Newton run ahead of the transient method; at slow the
       transient method then converges after the failed Newton run
       (doc/notes/operating-point-fallback.md).
     - supply_order at slow and fast in the sign-off run at a275660.
   * - S10
     - Under the planted Cc fault the loop oscillates, and the loop bench's
       54 transient operating points a corner ran past 20 minutes at tt.
     - Keeps CI far over its time
     - The fault is caught on the function bench at tt (44 % error while PG
       is high, `signoff sim` with the patch applied, about 5 minutes); the
       loop bench had already printed a phase margin of 10 deg at tt and no
       load. CI runs the drawn blocks' configurations beside the regulator's.
     - The faults check of signoff/bindr.toml in .ci/run.
   * - H1
     - The rising VIN trip was judged without mismatch; over 60 samples its
       3-sigma value was about 1.482 V, 18 mV from the lowest supply, against
       56 mV between the falling trip and the VIN at which VOUT leaves 2 %
       at 5 mA.
     - A part whose rising trip lies above 1.5 V never wakes at the lowest
       supply
     - The VIN divider has 37 rhigh units of 31.5 um with the tap 13 above
       VSS, so the static trips are 1.423 and 1.385 V by ratio
       (doc/notes/supply-monitor.md, "VIN window"). Over 30 samples a corner
       the rising trip lies between 1.414 and 1.452 V and the falling trip
       between 1.360 and 1.394 V, 39 to 45 mV from each side at 3 sigma.
     - dc reads the rising trip over 30 samples with its own row
       (vin_trip_rise_mismatch, 1.5 V or less) at tt, slow and fast; the
       monitor's configuration reads both trips on the drawn monitor alone,
       1.427 to 1.430 V rising and 1.377 to 1.379 V falling (signoff run
       at a3c27f6).
   * - H2
     - With VIN at 0 V and VCORE ramping in 1 us, VIN_OK followed VCORE for
       about 80 ns before POR_N rose.
     - A false VIN_OK on a port of the macro
     - VIN_OK is a NOR of the comparator's VCORE node and the reset's
       inverted delay node, so it is low while POR_N is low. The time with
       VIN_OK high below 1.30 V fell from 0.140 us at slow to 0. In the
       drawn monitor VIN_OK's track lies away from IB and VCORE, which lifted
       it at slow (doc/notes/monitor-vin-ok-coupling.md).
     - vin_arrival and supply_order print that time, with rows of the
       project's own at 0 (vin_arrival_vin_ok_early at tt, slow and fast,
       supply_order_vin_ok_early at slow and fast); both read 0 at tt, slow
       and fast on the extracted monitor at a3c27f6 (signoff sim of the two
       benches).
   * - H3
     - EN_BIAS, EN_OTA and RELEASE driven high together while VIN ramps in
       10 us skip the soft start, and VOUT peaks 88.9 mV over its settled
       value at slow.
     - Overshoot beyond the wake limit when the enables do not come from
       the sequencer
     - No circuit change, since a clamp held while VIN reads absent breaks
       the dc bench, VREF and PG (H4 to H6). The datasheet says that the
       enables must come from the sequencer and gives this case's peaks.
     - enables_together at tt, slow and fast and at the ss_cold_1v8
       crossing, a bench without a row, quoted in the datasheet with its
       run.
   * - H4
     - A soft-start clamp also held while VIN reads absent empties the soft
       start at the falling trip, so the dc bench's dropout reading shrinks
       to about 0.3 mV and its sign follows the order of two edges.
     - vin_trip_fall_margin broken at every corner
     - Not built: the clamp keeps RELEASE alone, and H3 is answered in the
       datasheet.
     - dc at every corner, as before.
   * - H5
     - The same clamp with RELEASE high holds the soft-start node at VSS
       while the REF switch is closed, loading VREF to about 0.46 V, so
       VIN_OK chatters between 1.32 and 1.40 V.
     - False VIN_OK and a loaded reference outside power-down
     - As H4.
     - vin_start and power_down at every corner, as before.
   * - H6
     - On the sequencer's path the same clamp empties the soft start before
       PG falls at a VIN loss, so VOUT leaves 2 % a few ns ahead of PG
       (estimated by hand, not run).
     - PG rows would hang on a race of a few ns
     - As H4.
     - vin_arrival and vin_ramp at every corner, as before.
   * - H7
     - dc, bias_start and quiescent read a device inside the bias cell, and
       the model command summed the bias cell's sinks by name; an extraction
       renames them.
     - Five rows fail once the bias is drawn
     - The benches read the bias core's resistor node and the sinks' port
       currents; the model's sink is the port current of a bias cell of its
       own (commit a419ec4). The bias, divider and compensation then entered
       the top extracted with those rows met.
     - The regulator's full sign-off run on the extracted blocks.
   * - H8
     - The VOUT path from the pass device to the output capacitor exists in
       no layout, and 0.64 ohm of it takes the last 3.2 mV of undershoot at
       the ff_wcs crossing; a LEF with split FB and CC pins would leave the
       loop's joins to the level above.
     - An undershoot miss unseen by CI; a loop closed outside the macro
     - Belongs to the core's assembly, not built yet: the macro cell with
       the joins drawn, its LEF with the product's ports only, and a VOUT
       path of 0.5 ohm or less.
     - Pending macro_vout_path.
   * - T1
     - PSRR at 10 kHz is 36.0 dB at ss devices, 1.5 V, 85 C: xmp2
       leaves saturation and xmp4's conductance carries VIN into x.
     - Binding row missed
     - None built: three recorded attempts met the row and broke
       vin_trip_fall_margin, vin_arrival_pg or the inner loop margin
       (doc/notes/psrr-ss-hot.md).
     - psrr, signoff/hot.toml; pending.
   * - T2
     - The load step dips 157.7 mV at ss devices, 1.5 V, 85 C, where x
       climbs furthest on the 2 uA fixed tail.
     - Binding row missed
     - None built: the attempts that met it carried T1's OTA changes
       (doc/notes/undershoot-ss-hot.md).
     - load_step, signoff/hot.toml; pending.
   * - T3
     - EN 2 ns after a CLK edge at ss devices, 1.5 V, 85 C gives a wake
       time of 5.098 us, since each synchroniser spent a third edge.
     - Binding row missed
     - EN_BIAS and EN_OTA from the second flip-flops
       (doc/notes/wake-en-phase.md).
     - wake at both phases, signoff/hot.toml.
   * - K1
     - wake_light_overshoot at slow reads 180 mV at no load and 102 mV at
       0.1 mA: with the 4 uA tail and FB low at release, x rises faster than
       xmn2's 2 uA pulls it down.
     - Own row missed at a locked corner
     - In the change, xmn2 36 um and xmn1 96 um; withdrawn with it, and
       the 2 uA tail is back.
     - wake at 0 and 0.1 mA and vin_arrival at every corner, in CI.
   * - K2
     - Phase margin at fast and no load is 42.9 deg (44.0 deg at ff_hot_1v5):
       the doubled tail and Cc of 1.21 pF lift the outer crossing to
       2.6 MHz, near the Cc loop.
     - Binding row missed
     - In the change, Cc 1.35 pF and a 60 um adaptive tail source;
       withdrawn with it, and Cc is 1.42 pF.
     - loop at every corner in CI; crossings in make crossings.
   * - K3
     - Inner margin at ss_bcs, 2 and 3 mA, is 44.9 deg on the schematic.
     - Own row at a crossing
     - As K2; withdrawn with the change.
     - loop at ss_bcs in make crossings.
