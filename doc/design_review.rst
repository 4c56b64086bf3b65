Design review
=============

The plan was reviewed before any circuit was designed, by reading and arithmetic. Each finding below was
built into the first transistor cut of the blocks that it touches. The last column names what covers it
now; a finding whose part is not built yet points at its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - A filter sized on the open-loop crossover gave a closed-loop bandwidth of 5.35 MHz at tt and
       6.6 MHz at ff_cold, and 53.4 degrees of margin with the sampling delay.
     - R 16 kohm, C1 15 pF, C2 0.25 pF, Icp 200 uA; the total capacitance on vtune stays under 0.5 pF.
     - Rows bandwidth_low, bandwidth_high and phase_margin (bench blocks, every band at every corner, with
       the filter fitted from the lpf netlist at the corner).
   * - R2
     - serious
     - Varactor gates at the secondary's bias put the C-V step above 1.1 V, so Kvco was near zero over
       most of the vtune window.
     - Varactor gate on vtune, source, drain and well AC-coupled to the secondary and held at VDD, so
       the step sits near VDD minus the pfet threshold. vt_hold comes from a pfet replica. The pump's
       polarity follows the measured Kvco sign.
     - Oscillator bench (Kvco against vtune, its sign, the step's vtune); loop bench preset prints the
       measured Kvco at each corner.
   * - R3
     - serious
     - A 128-cycle count with a plain binary search left up to 99 MHz of residual, beyond the fine range.
     - 192-cycle windows, keep the nearer of the two bracketing codes, at least 65 MHz of fine range on
       each side of vt_hold.
     - Logic bench cases band_edge_low, band_edge_middle and band_edge_high; fine range on each side from
       bench blocks; pending fine_range_all_bands.
   * - R4
     - serious
     - Off bank switches held at VDD reached 2.4 to 2.75 V on the drain, and the upper pair 2.2 V gate
       to drain at the top bias code.
     - Off nodes held near mid-supply, top bias code capped. The core has no tail (F1), and the upper
       pair's drains sit on a follower-fed node at 0.78 VDD minus an lvt threshold, which bounds the swing
       at ff_cold so the cap holds.
     - Row oscillator_stress (oscillator bench, top code, every corner).
   * - R5
     - serious
     - 60 mV of buffer offset moves both crossings and gives 6% of duty error, not 1.5%.
     - Offset budget of 15 mV output-referred at 10 mV/ps, sized for matching.
     - Rows duty_cycle and duty_cycle_mismatch (buffer bench).
   * - R6
     - serious
     - A buffer on the reference alone left 100 to 290 ps of offset, and the real reset overlap is
       0.57 ns at tt, not 250 ps.
     - Identical input buffers, reset delay from the pump switches' turn-on, budgets on the real overlap.
     - PFD bench (overlap and buffer skew); rows static_phase_error and reference_spur (bench pump).
   * - R7
     - serious
     - A threshold from the beta-multiplier current rose 2.4 times over temperature, so the trim failed
       or overstressed the core at ss_hot.
     - Threshold from a res_high_po fraction of VDD, detector against its DC replica.
     - Row amplitude_threshold at every corner; at tt the detector bench gives 817 mV at both -40 and
       125 C, and 804 mV at 27 C.
   * - R8
     - serious
     - The lock detector read stale counts with the feedback stopped, raced between two clocks in lock
       and accepted a loop 0.2% off frequency.
     - Free-running Gray counter sampled every window, running sum of count errors, in_window from kit
       flops, vtune inside its window, lock cleared by power-down.
     - Logic bench cases stopped_feedback, in_phase, in_phase_shifted, offset and power_down.
   * - R9
     - minor
     - CML inputs at VB left the tail no headroom.
     - AC-coupled inputs. The divider's clock pair needed about 1.3 V, not 1.0 V, because the narrow
       nfet's threshold is near 0.75 V with body effect; the buffer's inputs sit at 0.62 VDD.
     - Row prescaler_divides (CML divider bench, 0.3 V single-ended input, every corner).
   * - R10
     - minor
     - Re-measuring every block before the loop deck made CI near 45 minutes.
     - The loop bench measures only its preset, and runs 0.8 us. The whole loop on transistors took
       35.5 minutes of one core at tt (bench loop_full), over the 30-minute bound, so CI runs the two-run
       path: settling on the oscillator and dividers fitted at the corner, and ten reference cycles on
       transistors.
     - CPU time of both runs at each corner, in the README.
   * - R11
     - minor
     - loop.power_mw left out the logic.
     - The logic's share is added from its synthesized netlist.
     - Row power (bench loop prints the analog share and the logic's, estimated from its own Yosys run).
   * - R12
     - minor
     - In hold, loss of lock fired and auto-recalibration rewrote the codes.
     - Hold blocks auto-recalibration and keeps only the sticky status.
     - Logic bench cases hold and hold_during_calibration.
   * - R13
     - minor
     - The amplitude re-check takes 0.82 us, not 0.3 us.
     - Timeline corrected to 15.2 us.
     - Row cold_start (bench blocks, the controller with the real-number models).

Second reading
--------------

Two more cases were found later by reading the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - The varactor wells follow VDD, so with codes frozen after calibration a supply step from 1.89 to
       1.71 V moves the lock point, and with 52 MHz of search residual it can leave the vtune window.
       The oscillator bench (second cut, schematic) shows 26 MHz of drift over 1.71 to 1.89 V with
       codes and vtune frozen, at each corner, and 66 MHz of fine range below vt_hold at ff_cold, so
       residual and supply drift together (78 MHz) still exceed it. Temperature drift is not simulated.
     - Not fixed yet. The second cut's varactor taps already cut the supply drift from the whole
       1.8 V step to 26 MHz.
     - Logic bench drift cases with the tank's drift fitted by bench blocks; pending drift_hold.
   * - S2
     - serious
     - clk_logic is the reference halved, so when the reference stops the lock logic freezes with lock
       high while the pump rails vtune.
     - The feedback domain counts cycles since the last clk_logic edge and clears lock asynchronously,
       with a sticky flag.
     - Logic bench case stopped_reference (lock falls 91 ns after the last reference edge).

Review of the first loop
------------------------

The first transistor loop was reviewed by reading its netlists, benches, plots and pending list, with one pump
run at tt. Each finding below was checked against the netlists, and each fix went in before the controller, the
models and the corner rows were built on it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - serious
     - The lower pair's sources sat on a tail source carrying ten times the DAC current, which is not the
       switching current-source core, and at ss_hot the trim ended on the top code with no margin.
     - The lower pair's sources are on ground. VB comes from a one-sixth replica of the upper-over-lower
       stack (a diode-connected copy of M3 over a copy of M1 whose gate is tied to VDD), fed with four times
       the trimmed DAC current, so the trim and the capped top code act on the core current through VB. The
       upper pair's drains sit on a follower-fed node (see the review of the changed oscillator).
     - Bench osc at every corner: core current and secondary amplitude at all 32 codes, trim_code, row
       amplitude_margin (16 codes above the lowest passing code at ss_hot), row oscillator_stress with gate to
       bulk (1.89 V at ff_cold).
   * - F2
     - serious
     - The oscillator bench loaded the tank with stand-ins. With the real loads the tank ran about 6% lower,
       and at ss_hot 5.0 GHz needed band 0, an end code that fails calibration.
     - Bench osc and ``bench/tank.py`` load the tank with the real cml_div2 and div16, cml_buf and the
       serializer input, ampdet with its clock, and the top's wire estimates. The coils were scaled to 0.629
       of their first values and the bank was re-sized, so 5.0 GHz falls in band 6 at tt, 3 at ss_hot and 9
       at ff_cold, with at least 3% beyond 4.9 and 5.1 GHz at every corner.
     - Rows tuning_low, tuning_high and band_overlap (bench blocks at every corner).
   * - F3
     - serious
     - The pump and detector benches measured at code 10 while the loop ran code 00, and the replica was sized
       for code 10. At code 00, tt, the static offset was -41 ps at vtune 1.4 V and -21 ps at 0.4 V.
     - The replica's units switch with the same segment gates as the main pump, so its current density follows
       the code. Every pump figure is printed at the code in use with the worst over all four codes beside it.
     - Row pump_match at the code in use, with the worst code beside it (bench cp); rows
       static_phase_error and reference_spur (bench pump).
   * - F4
     - serious
     - The lock rows rested on a fitted oscillator with an 80 fF varactor load where the bank gives about
       180 fF, the one whole-transistor figure came from an older bench, and the error still drifted at 0.8 us.
     - The settling run takes its vtune load from a run of the bank at the lock point, swung as in
       oscillation, and lasts 1.2 us. The bench prints the drift of the error over the last 32 cycles and
       fails where it exceeds 5 ps. The whole loop on transistors was run once at tt.
     - Bench loop (lock_drift_ps, varactor_load_ff); bench loop_full at tt, recorded in the README.
   * - F5
     - minor
     - cp, pfd and lpf were written by Python, and the pump held 183 MOS devices, mostly repeated units.
     - Hand-written netlists. Parallel units are one kit instance with m= and the same mult=, because the kit
       scales mismatch by mult alone. At code 10 the new pump gives the old currents (195.66 and 195.46 uA).
     - Bench cp at every code. The pump holds 118 MOS devices (183 before); the loop deck's time is in the README.
   * - F6
     - minor
     - The loop bench copied the bias codes that the oscillator bench found and never checked amp_ok.
     - The loop bench runs the trim itself on the loaded top, reading amp_ok, and fails where amp_ok is low
       at the trimmed code or falls during the transistor run.
     - Bench loop (``bias_code`` figure at each corner).
   * - F7
     - serious
     - Kvco ran from 33 to 309 MHz/V over vtune, so with a fixed 101 uA pump the loop model gave 0.7 MHz and
       33 degrees at the low end.
     - The varactor's C-V was spread, so that in the band that the search keeps Kvco stays within 140 to
       279 MHz/V over vt_hold +/-0.3 V at every corner, and the pump code follows the band (V1).
     - Rows bandwidth_low, bandwidth_high and phase_margin (bench blocks, every band at every corner).
   * - F8
     - serious
     - ``make`` on a fresh clone stopped after 21 minutes, because bench loop printed no model_error_pct and
       signoff sim exits non-zero on a missing figure.
     - Bench loop prints every figure its rows need, model_error_pct included.
     - ``make`` in a fresh clone, timed (README).

Review of the changed oscillator
--------------------------------

The repairs above changed the plan's oscillator in three ways: the upper pair's drains sit on a node ``vd``
supplied by an lvt nfet follower at 0.78 VDD, each primary node carries 300 fF of MIM, and the pump runs
near 150 uA rather than 200 uA. The follower was added because, with VB from the replica alone, ff_cold drove
the secondary to 3.3 to 3.9 V peak at every bias code while ss_hot could not reach the detector threshold.
It is a low-impedance supply and not a current source: the lower pair's sources stay on ground and VB alone
sets the core current. A reviewer who had no part in the design was given the specification, the plan and a
description of these changes, and worked cases through them by arithmetic. Each finding is listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - serious
     - Kvco at mid-range vtune spans 95 to 384 MHz/V over the 16 bands, so one pump current of 148 uA gives
       1.64 MHz at 95 MHz/V (ss_hot) and 7.2 MHz at 384 MHz/V (ff_cold).
     - The controller sets the pump code from the band: code 0 for bands 0 to 2 (the highest frequencies),
       code 1 for bands 3 to 10 and code 2 for bands 11 to 15. Manual mode takes the ICP register.
     - Rows bandwidth_low, bandwidth_high and phase_margin (bench blocks, every band at every corner);
       ``tests/test_blocks.py`` holds the bench's table to the controller's.
   * - V2
     - serious
     - At 279 MHz/V and 1.89 V the lock band reaches 5.03 to 5.08 MHz, and a lock point 59 MHz from vt_hold
       lies 0.42 V away at 140 MHz/V, outside the +/-0.3 V over which Kvco was bounded.
     - The pump code follows the band (V1), and the rows judge Kvco at each band's lock point and at both
       residual ends, where the residual can leave vtune beyond +/-0.3 V. In the band that the search keeps,
       the rows meet at every corner; bands far from it fail at ss_hot and ff_cold (pending).
     - Rows bandwidth_high and phase_margin at the lock point and both residual ends of every band that
       reaches 5.0 GHz (bench blocks).
   * - V3
     - serious
     - At ss_hot the band step near 5.0 GHz is 63 to 67 MHz, so the band kept can be 58 to 60 MHz from
       5.0 GHz. With 10 MHz of supply drift and codes frozen that reaches the 68 MHz fine range, and the
       temperature drift comes on top.
     - Not fixed. The drift of lock across supply and temperature is listed as drift_hold.
     - Logic bench drift cases (S1); pending drift_hold.
   * - V4
     - serious
     - At ff_cold the trim's lowest passing code is 0, so a rule that fails calibration where a search ends
       on an end code would keep the lock flag low.
     - No change: the controller applies the end-code rule to the band search only, and fails the bias trim
       only where no code gives amp_ok.
     - Logic bench cold start at ff_cold parameters.
   * - V5
     - minor
     - One margin code is 2.3 to 3.8% of the DAC current, while a trim at 1.71 V leaves the amplitude about
       6% under the threshold at 1.89 V, and cooling to -40 C with codes frozen lowers it by 8 to 12%.
     - Not fixed in this cut. The MARGIN register (default 1) can raise the margin without a design change.
     - Pending amplitude_drift.
   * - V6
     - serious
     - At ss_hot the trimmed secondary gives about 24 mV/ps at the buffer input instead of the 50 mV/ps of the
       duty budget, so a 30 mV first-stage offset moves each crossing 1.26 ps and the worst of ten seeds may
       reach 2.9 to 3.2% against +/-3%.
     - The mismatch row runs at tt, where the specification places it. The ss_hot case is listed.
     - Row duty_cycle_mismatch; pending duty_mismatch_ss_hot.
   * - V7
     - serious
     - Found by the cold-start run, not by the reviewer: with the plan's 128 reference cycles of in_window,
       the lock flag rose at ss_hot at 13.89 us with 51.4 ps of model phase error, because the detector's
       window is 0.69 ns wide at ss_hot.
     - LOCKCFG defaults to 96 clk_logic cycles, 192 reference cycles. The cold start grows by 0.4 us.
     - Row cold_start at every corner (bench blocks); logic bench cold-start cases.

The drawn bank
--------------

The bank is drawn by ``layout/bank.tcl`` from the kit's device generators, and every bench that holds it now
simulates Magic's capacitance extraction of it. No change of topology came with the drawing: the netlist
holds the same devices at the same sizes, and LVS matches them. The cases below were found by running the
extracted bank through bench bank and bench blocks at the three corners, not by a separate reviewer.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1
     - serious
     - The extracted bank adds 13 to 21 fF of differential capacitance (switch and capacitor bottom-plate
       nodes, varactor wells, the s1/s2 lines). With the schematic's coils, tuning_high fell to 5.095 GHz at
       tt.
     - The coils are scaled by 0.922, keeping their Q. The s1/s2 wire estimates of the top fall from 15 to
       5 fF, because the drawn s1/s2 lines (10.75 fF each) are now in the extraction.
     - Rows tuning_low, tuning_high and band_overlap on the extracted bank (bench blocks).
   * - B2
     - serious
     - The varactor nodes' own capacitance divides the varactors' swing: 10.3 fF on the extracted bank
       against 12.9 fF on the schematic at tt. The worst band keeps 39 to 43 MHz of fine range above
       vt_hold, less than the search's 52 MHz residual, so a residual at the top end leaves the loop at the
       varactors' flat top.
     - Not fixed in this cut. The next attempt is larger varactors with larger coupling capacitors, with
       the pump codes moved to hold the bandwidth.
     - Pending fine_range_all_bands, bandwidth_low and phase_margin.
   * - B3
     - minor
     - The segment whose body sits at 0.8 VDD reaches accumulation near vtune 1.4 V, so the C-V curve turns
       back above about 1.2 V at tt and ff_cold (Kvco -26 to -42 MHz/V at the window end).
     - Not fixed. Lock points stay below 0.9 V at every corner, and the loop is judged at the window end
       where a residual reaches it.
     - bench bank table; bench blocks' band table.
   * - B4
     - serious
     - With the extracted bank and the scaled coils, the top bias code at ff_cold put 1.896 V on the core
       devices (row oscillator_stress, at most 1.89 V), where the schematic bank had given exactly 1.89 V.
     - The follower's gate divider moved from 0.78 to 0.77 VDD, which lowers the swing at every code.
     - Row oscillator_stress at every corner (bench osc).

Review of the built specification
---------------------------------

Once every row of the specification had a bench, the built design was reviewed again by reading its
benches, netlists, parameter files and run logs, with a few runs of its own. Each finding and what was done
about it is listed below. H3, H4 and H7 are mended with the controller and the crossed corners, and H5 with
the tracking path, each in its own later step.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - H1
     - serious
     - Bench blocks took each band's curve from a 10 ns vtune ramp, up for some bands and down for others.
       The varactor bodies (40 kohm and about 100 fF) lagged the ramp by up to 0.25 V, about 48 MHz, so the
       committed parameters showed the bank non-monotonic at vt_hold and steps of 77 to 122 MHz at codes
       3 to 4, 7 to 8 and 11 to 12, where bench bank gives 1.0 to 1.2 LSB. At tt band 7 the static probe
       gave 0.886 V and 223 MHz/V for the lock, the ramp curve 0.821 V and 189 MHz/V.
     - Each band's curve is five static points of the loaded tank (0.4 V, vt_hold - 0.12 V, vt_hold,
       vt_hold + 0.12 V and 1.4 V), each a 12 ns run from its own operating point with the band fixed, its
       frequency the end value of a tail fitted from 6 ns. A point has no sweep direction, so both
       directions and the settling after a band change are met by construction, and the bench prints so.
       Once a corner the two smallest-amplitude points run 36 ns, read from 24 ns. The bench prints the
       steps at vt_hold, the fine range on each side, the search residual (half the largest step plus one
       count of 26.04 MHz) and the varactor load of every band.
     - Bench blocks at every corner: rows tuning_low, tuning_high, band_overlap, bandwidth_low and
       phase_margin, and the figures band_step_min_mhz, band_step_max_mhz, search_residual_low_mhz,
       search_residual_high_mhz and tuning_confirm_mhz. The real-number models' parameters are not
       refitted yet (pending params_refit), and the slow_cold crossing has not been run again (pending
       corner_crossings).
   * - H2
     - serious
     - Each secondary half carried a resistance of omega L over 10 for its own inductance alone, leaving
       out the mutual term. The whole winding is 6.09 nH (191 ohm at 5 GHz) against 12.02 ohm, so the
       secondary's Q was 15.9, and 20.8 at -40 C, over the 10 to 12 that the specification allows.
     - Tried: 7.97 ohm a half gives Q 12 on the whole winding. With it no bias code gave amp_ok at
       ss_hot (code 31 at 0.696 V, rising only 0.012 V a code at the top), and the lowest passing code at tt
       rose from 9 to 15. The coil keeps its earlier value until the oscillator is re-centred for the
       lower Q.
     - Not mended yet (pending coil_q). The Q 10 margin at ss_hot, the amplitude over drift and
       the noise budget are run again with the re-centred oscillator.
   * - H3
     - serious
     - A 50 ns stop of the reference inside a band-search window made that window read 194 counts for 190.
       Band 8 was kept 50 MHz off the target and lock and cal_done still rose, since the watchdog in the
       feedback domain needs 77 ns. A 200 ns stop ended the search one band off and failed calibration.
     - A window during which clk_logic paused is thrown away and counted again, and the event is flagged.
     - Not mended yet. It is mended with the controller's other holes, with a logic-bench case at more
       than one stop length.
   * - H4
     - serious
     - Recal written while locked with hold set dropped lock, forced band 8 and bias 31, pulled vtune to
       vt_hold and waited in the start state as long as hold stayed set, while the integration guide says
       that hold blocks recalibration.
     - Recal is refused or deferred while hold is set, and hold keeps the codes and vtune.
     - Not mended yet. It is mended with the controller's other holes, with a logic-bench case.
   * - H5
     - serious
     - With the codes frozen the tank drifts -0.59 to -0.64 MHz/C and -129 to -166 MHz/V. Calibrated cold
       at 1.71 V and heated to 125 C at 1.89 V it needs 136 MHz more, on top of the search residual, against
       about 65 MHz of fine range on each side.
     - The tracking path of the plan (architecture, Tracking path): window comparators on vtune, an 8-bit
       tracking DAC with a switched RC output, a tracking varactor in the bank and controller steps.
     - Not built yet (pending drift_hold). It comes with the tracking path.
   * - H6
     - serious
     - Bench pump's ten samples at tt spread over about 28 ps, and its sample without mismatch sat within
       -8.6 to +6.1 ps over vtune, while the settled loop at tt sat at +25.8 ps with no mismatch, so one of
       the two benches did not drive the detector as the loop does.
     - The benches were compared edge by edge at the detector pins. Bench pump's feedback edge is the
       top's to 0.1 ps (208 ps rise), while the settling run's behavioural feedback, a tanh through
       300 ohm, rises in 114 ps and passes the detector's input buffer 18 ps sooner, so that run settles
       about 19 ps late at the pins. Bench pump is right, and the whole loop on transistors at tt settles
       within 5.4 ps. The settling run is to take its feedback edge from a kit TSPC cell as bench pump
       does. The random part is not reduced yet.
     - Pending static_phase_error and settling_fidelity. Bench loop_full at tt (README, Closed
       loop).
   * - H7
     - serious
     - At ff, 1.71 V and 125 C the trim starts at code 31 and puts 1.946 V on a core device at every
       calibration, and the lvt hold switch leaks 15.3 uA into vtune, so hold cannot keep the frequency.
     - Start the trim where no corner overstresses, or cap the top code by the DAC current, and a hold
       switch that leaks under 100 nA at that crossing.
     - Not mended yet (pending corner_crossings). It is mended with the crossed corners, each as an own
       row judged at its crossing by ``make crossings``.
   * - H8
     - minor
     - The loop model judged a point on a fold with the magnitude of Kvco, so a negative gain read as a
       stable loop (ff_cold's 1.17 MHz and 38.2 degrees came from -42 and -39 MHz/V). Its vtune window was
       0.4 to 1.4 V while vt_high trips at 1.2975 V at ss_hot, and it used band 8's varactor load in every
       band. The loop bench's logic power (1.31 mW from Yosys) was under the routed report's 3.08 mW.
       rtl/README.md quoted an older run, a dead feedback with amp_ok high ended with reason band end, and
       ties in the nearer-code rule always went to the faster code.
     - The model fails a point of zero or negative gain (its bandwidth and margin read zero and the
       band table marks the fold), takes its window from the comparator thresholds that bench blocks
       measures at the corner, and gives each band its own varactor load. The power row, the failure
       reason, the tie rule and rtl/README.md are not mended yet.
     - Bench blocks' band table at every corner and the loop model's tests. Pending
       power_clock_tree. The controller's parts are mended with the controller's holes.
   * - H9
     - serious
     - ``make`` in a fresh clone with an empty HOME ran bench loop and bench blocks, then stopped with
       make's Error 1 after 74 minutes because the sign-off tool exits non-zero on a missed row, so the
       plots were never drawn.
     - ``make`` runs every step to its end and draws the plots whatever rows miss, lists the missed rows,
       and stops only where a bench could not run (its table holds a row that was not measured, or none).
     - ``make`` in a fresh clone with an empty HOME (13.5 minutes, README, Commands).

Review of the CPU budget
------------------------

Three submissions in a row were refused by CI while a quiet CI run of the landed design already took 251
CPU-minutes. The plan gained a CPU budget split by bench (architecture, Budgets), and the open work was checked
against it by reading, at the measured costs. Every bar on CI time is now read as that budget.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - serious
     - Bars written in wall minutes pass on 8 cores while CI fails on 2, because benches run two or three
       ngspice processes each beside the sign-off tool's own parallel runs.
     - At most 160 CPU-minutes in all and 35 wall minutes on 8 quiet cores. ``.ci/run`` prints its wall
       minutes, CPU minutes and cores last, and every bench that runs several simulations prints
       ``cpu_minutes`` beside ``bench_minutes``. A bench starts at most a quarter of the cores in parallel
       runs, one on two cores.
     - ``.ci/run``'s closing lines and each bench's ``cpu_minutes`` in the fresh-clone run that the README
       names.
   * - P2
     - serious
     - Settled tuning in both directions by slow ramps or doubled static points costs 16 to 270
       CPU-minutes a corner against the tuning line's 10.
     - Each tuning point is its own static run from its own DC operating point, with no direction; one
       run three times longer at the two smallest-amplitude points confirms the settling once a corner.
     - Bench blocks' tuning curves, five static points a band with the confirmation figure
       tuning_confirm_mhz, and every oscillator point of bench loop, pump and filter.
   * - P3
     - serious
     - Bandwidth and phase margin at the tracking window's edges in every band need local slopes and a
       varactor load per band, 16 to 19 CPU-minutes a corner by the old methods.
     - Five static points a band give the curve and its local slopes, and each band's varactor load comes
       from the bank-only load deck driven at the swing of its static point; both are checked once against
       direct runs by a make target outside CI.
     - Partly built: bench blocks takes five static points a band and each band's varactor load from
       the bank-only load deck. The window-edge rows come with the tracking path, and the make target
       that checks slopes and loads against direct runs is not built yet.
   * - P4
     - serious
     - A five- or six-run search for the lowest code with amp_ok in every trim puts bench osc at about 17
       CPU-minutes a corner against its line of 3.
     - A trim in a bench is a two-run bracket around an expected code written in the bench (amp_ok at it,
       none one code lower), with the full search only where the bracket fails.
     - ``tank.trim`` in bench blocks, loop, pump and filter, and bench osc's own bracket; each prints
       whether its bracket held.
   * - P5
     - serious
     - A buffer run at the trimmed code in three corner runs and ten samples costs 13 trims, about 29
       CPU-minutes.
     - The corner runs bracket the trim, and the samples take the tt code written in the bench; the tt
       corner run fails if its bracket disagrees.
     - Not built yet: bench buffer still runs at a fixed bias code and band (pending buffer_preset), and
       takes ``tank.trim``'s bracket when its preset is built.

Review of the settled tank
--------------------------

Once the tuning curves came from static points, the landed design was reviewed again by reading its netlists,
bench logs and plots, with static points of 40 ns run on the same netlists under the sign-off tool's ngspice
settings. Those points agree with bench blocks' short points within 0.2 MHz wherever both exist, so the curves
are right where they were measured. The later findings G8 to G12 come from a review of the plan's answer to
G1 to G7, which saw only the specification and the plan. G2, G4, G5, G6, G7 and G11 are mended with the tank's
measurement. G1, G3, G8, G9, G10 and G12 need the bank drawn again with the tracking varactor, and are mended
there. Until then their rows measure today's tank and stand in ``signoff/pending`` where they miss.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G1
     - serious
     - The tank's frequency peaks inside the vtune window and then falls. At tt band 7 it reads 4978.2 MHz
       at vt_hold (0.793 V), 5044.3 MHz at 1.2 V and 5037.6 MHz at 1.4 V, so the gain is -66 MHz/V from 1.3
       to 1.4 V while vt_high trips at 1.367 V. ff_cold band 10 peaks at 1.2 V. A loop pushed past the peak
       sees its correction reversed and rails until the controller calibrates again.
     - The tank must rise over the whole window in every band at every corner, with its peak at least
       0.1 V above vt_high. Bench blocks measures points every 0.1 V from vt_hold + 0.12 V to 1.4 V in the
       first and last bands and prints the peak. The peak itself moves with the bank's redraw.
     - Own row tuning_peak_margin (bench blocks, every corner). Met since the bank's redraw: +0.216,
       +0.177 and +0.216 V at tt, ss_hot and ff_cold (one ``signoff sim`` of bench blocks a corner).
   * - G2
     - serious
     - The loop model judged points that were never measured. With points at vt_hold + 0.12 V and 1.4 V
       only, the three "fold, gain 0.0 MHz/V" points at ff_cold were the interpolant's end slope clamped to
       zero, and the mid-range points lay across the same 0.5 V gap.
     - A judged gain is the secant of the two measured points around it, a judged vtune on a measured
       point is judged at both adjacent secants, and a lock point beyond a band's measured span fails and
       says so. Mid-range is vt_hold.
     - Bench blocks' band table at every corner, rows bandwidth_low, bandwidth_high, phase_margin,
       bandwidth_mid_low and phase_margin_mid, and the loop model's tests.
   * - G3
     - serious
     - The bank's binary weights are off. Bench bank at tt gives 2.55 fF where only bit 0 turns on and
       4.42 fF at bit 3, against a mean step of 3.74 fF. In the oscillator at vt_hold the code steps run
       31.8 to 66.1 MHz at tt, so the bit-3 carry sets the search residual.
     - Cells re-weighted so that every code step at vt_hold lies within 20% of the mean of its two
       neighbours at every corner, in the bank's redraw.
     - Own row bank_dnl (bench blocks' steps at vt_hold), with bench bank's capacitance steps beside it.
       Met since the redraw: 0.018, 0.038 and 0.085 at tt, ss_hot and ff_cold.
       Listed until the redraw.
   * - G4
     - minor
     - Each band's varactor load from the bank-only load deck jumped between adjacent bands with no trend
       (127, 201, 142, 139, 247 and 183 fF for bands 0 to 5 at ff_cold).
     - The cause was aliasing: the vtune source carries about 134 uA rms at 5 and 10 GHz against a ramp
       current near 1.9 uA, read over no whole number of cycles. Beneath it the 10 ns ramp read 13 to 16%
       low, because the varactor bodies settle over 3 to 8 ns. The deck now steps two copies of the bank
       50 mV apart on the same swung nodes and fits the settling of their charge difference over whole
       periods. At ff_cold the sixteen loads read 191.8 to 193.0 fF, within 1.4% of 44 ns settled runs at two
       DC values of vtune.
     - Bench blocks' load figures at every corner (185 to 193 fF), and the load deck's tests.
   * - G5
     - serious
     - The pump code followed the band by a table set on the ramp curves. On settled curves the gain at
       5.0 GHz is 174 to 264 MHz/V in every band with no trend, so ff_cold's band 11 at code 2 gave a
       6.46 MHz bandwidth against the limit of 5 MHz.
     - The controller sets one pump code in every band, chosen with the loop model from the settled gain
       at 5.0 GHz. Bench blocks prints every code's bandwidth span over the bands' lock points.
     - Row bandwidth_high at every corner, the logic bench and the unit test that ties the controller's
       code to the benches'.
   * - G6
     - minor
     - The README and the pending list said that the ff_cold bands read a negative gain at the residual's
       top end. The model had printed the clamped end slope of its interpolant there.
     - What was measured is stated, once the points are measured.
     - README and ``signoff/pending``.
   * - G7
     - minor
     - doc/tuning_tt.png still showed the ramp curves, with crossing bands.
     - Redrawn from the settled points, with the region above vt_hold + 0.12 V.
     - ``make`` (bench/plots.py).
   * - G8
     - serious
     - A tracking varactor with 250 MHz of range swings about a fifth of the tank and adds up to twice that
       as fixed capacitance. Re-centred at the same coil Q, the fine range and the code steps in MHz fall by
       the same factor, and a core sized first loses its margin to the new tank's lower Rp.
     - The tracking varactor is sized first, the bank's cells and the fine varactor scale with the tank,
       and the core is sized last on the finished tank.
     - Own rows track_range_mhz, fine_range_all_bands and band_overlap (bench blocks, every corner). Since
       the redraw band_overlap is met, while track_range_mhz and fine_range_all_bands stand in
       ``signoff/pending`` with their figures. The core is sized on the specified coil next.
   * - G9
     - serious
     - A fine varactor grown for 65 MHz loads vtune with 250 to 630 fF at ff_cold before C2's 250 fF,
       against the 0.5 pF that the filter allows.
     - C2 takes what the worst band's measured load leaves of 0.5 pF, and the filter is sized again where
       nothing remains.
     - Own row vtune_capacitance (worst band's load plus C2, bench blocks). Met since the redraw: 466.5,
       468.8 and 471.0 fF at tt, ss_hot and ff_cold with C2 at 85 fF (one ``signoff sim`` a corner).
   * - G10
     - serious
     - An LSB current from the beta multiplier and a res_high_po resistor spread the tracking DAC's step
       2.16 to 1 over the crossings, leaving at most about 167 MHz of range at the slow one.
     - The LSB current comes from the pump's supply-ratio reference, so the step is a resistor ratio of
       VDD.
     - Own rows track_lsb and track_range_mhz, and ``make crossings``. Not built yet.
   * - G11
     - serious
     - The CPU lines came to 162 against 160, a static point cost 10.4 to 14.9 CPU-seconds rather than 10,
       and the added peak and tracking points would push bench blocks near 81 CPU-minutes for three corners.
     - Tuning points run 10 ns (12 ns since the redraw, with one retry of 24 ns), and the confirmation at the two smallest swings, three times longer, must
       agree within 0.5 MHz. One operating point a corner seeds every static point's own, and the pump's
       limit thresholds come from a coarse sweep and two fine brackets. Every bar on CI time is the plan's
       CPU budget.
     - Own row tuning_settled (bench blocks' confirmation, every corner), the CPU minutes that each
       bench and ``.ci/run`` print, and ``make cpu``, which CI runs after the sign-off.
   * - G12
     - serious
     - vt_high is 0.759 VDD at every corner. Bringing it under ff_cold's peak puts it at 1.05 V at tt, where
       band 7 rises only 52 MHz above vt_hold against 65, so lowering vt_high cannot mend G1.
     - The peak itself moves above the window. Its margin is read at the trimmed code and at the far end of
       the drift with the codes frozen.
     - Own row tuning_peak_margin. Met since the bank's redraw, at the trimmed code and at the far end.

The bank drawn again
--------------------

The bank is drawn once more with the tracking varactor, even code steps and a monotonic, centred fine range
(G1, G3, G8, G9 and G12). Its topology changes in three ways, entered here before the cell was redrawn:

- A second varactor pair joins the cell on its own port ``vtrack``, AC-coupled to s1 and s2 like the fine
  varactor, with its source, drain and well fed from VDD. Until the tracking DAC is built, every bench and
  the top drive ``vtrack`` from a source at vt_hold_ref through 10 kΩ, which is what the DAC gives at
  mid-code.
- The fine varactor's segments lose their body taps at 0.9 and 0.8 VDD, and with them the tap divider. The
  likely cause of G1 is the segment whose body sits at 0.8 VDD: under the swing it enters accumulation near
  1.2 V, inside the window. With every body at VDD the transition of each varactor is centred near vt_hold,
  which follows VDD less a pfet threshold, so the fine range is centred there too.
- The pump gains a ``vt_hold`` input, and its low comparator trips at vt_hold − VDD/6 rather than at 2/9 VDD
  (the plan's pump row). At the slow, cold crossing vt_hold is 0.597 V, where 2/9 VDD left only 0.22 V
  below it.
- With every body at VDD the capacitance minimum, and with it the frequency peak, sits about 0.55 V above
  vt_hold at every corner, under the old vt_high of 0.759 VDD. The high comparator therefore trips at
  vt_hold + VDD/6 too, so the window is vt_hold ± VDD/6 and the peak lies about 0.2 V above its top. Both
  steps are a reference current of VDD/6 over 30 kΩ through a copy of that resistor, and the two branches'
  currents into vt_hold cancel to under 0.1 µA.
- The replica that sets vt_hold runs at a quarter of its former current density, so vt_hold lands on the
  varactors' C-V midpoint rather than 0.05 V below it.
- Each varactor's coupling capacitor carries about 0.43 of the tank swing onto its node. At 0.8 of the swing
  the gates saw 2.12 V at the top bias code at ff_cold with vtune at 0.4 V.
- The benches hold ``vtrack`` with the DAC's output capacitor, 100 pF behind the 10 kΩ, because on 10 kΩ
  alone the tracking gates float, the swing's onset kicks ``vtrack`` by about 22 mV and the frequency creeps
  for tens of nanoseconds. The top carries the same 100 pF of MIM behind its 10 kΩ kit resistor, since
  on the resistor alone bench loop's whole top ran 11 MHz above its static lock point at ss_hot and the
  loop's first cycles corrected the wrong way.
- The drawn bank extracts about 5% lower in frequency than its schematic (band 8 at vt_hold at tt, 4.733
  against 4.986 GHz), so the coils are re-centred on the extracted bank at 0.915 of their former values with
  Q kept, and the fine pair is 1.18 times larger to hold 65 MHz in band 15. The lower coil left ss_hot
  short of amplitude at every code, because the core's supply follower left only 0.52 V of headroom there,
  so the follower is 1.5 times wider. The DAC and its range are unchanged.
- C2 falls to 85 fF, so that the fine pair's load on vtune (about 340 fF), the pump's 34 fF and C2 stay
  under 0.5 pF with the kit's high capacitor corner.
- A tuning point runs 12 ns and reads its settling tail from 5 ns. A point whose tail is refused runs once
  more for 24 ns and is read from 12 ns, because the varactor nodes behind their 5 kΩ feeds settle with
  about 7 ns once ``vtrack`` is held.

The results of the redraw and the rows that cover each finding are given with the findings above.

Review of the redrawn bank
--------------------------

The change above was reviewed once by a reviewer who saw only the specification, the plan and the text of
this section. The step current was misstated there as VDD/3 and is VDD/6 in the pump, which bench pump
measures as 0.294 V below and 0.291 V above vt_hold at tt (R1).

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - No.
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - R1
     - serious
     - The text gave the window's step as VDD/3 over 30 kΩ through a copy of it, which is VDD/3.
     - The text was wrong and is mended. The pump drops 10 µA, VDD/6 over 30 kΩ, through each copy.
     - Bench pump's vt_low and bench blocks' pump fit (vt_low and vt_high at every corner).
   * - R2
     - serious
     - Channels of 1 and 2 µm give a varactor Q near 1 at 5 GHz by the distributed-channel estimate, and the
       kit's quasi-static model puts no channel resistance in series with the gate, so no bench sees it.
     - None yet. The kit model is what every bench uses, and the amplitude rows hold with it. A check of one
       finger with the kit's non-quasi-static options is not built.
     - Listed in ``signoff/pending`` (varactor_channel_q).
   * - R3
     - moderate
     - Coupling at 0.43 of the swing costs about 3.5 times the fixed capacitance for each MHz of tuning, so
       the tank grows and the coil must shrink.
     - Accepted for the gate rating. The coils were re-centred on the extracted bank and the core's current
       raised, and the tuning rows hold.
     - tuning_low, tuning_high, band_overlap and amplitude_margin (bench blocks and bench osc).
   * - R4
     - moderate
     - A 10 kΩ output resistance and 100 pF give 1 µs with the DAC's switch closed too, so acquisition
       steps lag.
     - The 10 kΩ and 100 pF are the benches' stand-in for the DAC at mid-code. The DAC sizes its own
       network and switch.
     - The tracking DAC, not built yet (``signoff/pending``).
   * - R5
     - moderate
     - The top drives vtrack through 10 kΩ alone while the benches add 100 pF, so the top sees the onset kick.
     - The top carries the benches' 100 pF of MIM on vtrack until the DAC is built, after bench loop at
       ss_hot found the top 11 MHz above its static lock point on the resistor alone.
     - Bench loop (transistor run, every corner).
   * - R6
     - moderate
     - With the reference stopped the pump can rail vtune near 0 V, and the fine gates then see about 2.2 V
       at ff_cold.
     - None yet. A floor on DN below vt_low is not built.
     - Listed in ``signoff/pending`` (vtune_floor_stress).
   * - R7
     - moderate
     - At the slow, cold crossing vt_low falls near 0.31 V, under the 0.4 V where the pump and tuning are
       measured.
     - None yet. The crossings are run outside CI and were not run on the redrawn bank.
     - Listed in ``signoff/pending`` (corner_crossings).
   * - R8
     - moderate
     - The hold switch pulls vtune to vt_hold through the replica, which sinks only its bias current.
     - None yet. A recalibration from a railed vtune is not simulated on transistors.
     - Listed in ``signoff/pending`` (hold_recovery).
   * - R9
     - moderate
     - A drift bench with vtrack from a fixed source misstates the drift.
     - Already so. Every bench drives vtrack from a copy of the bias block's vt_hold, which follows supply
       and temperature.
     - Bench blocks' drift and far-end points.
   * - R10
     - minor
     - The two step currents into vt_hold cancel only as well as their mirrors match.
     - None yet. The shift of vt_hold under mismatch is not run.
     - Listed in ``signoff/pending`` (hold_step_mismatch).
   * - R11
     - minor
     - C2 rested on an estimate made before the redraw.
     - C2 is set from the measured load of the extracted bank (bench blocks at tt) and judged at every
       corner.
     - vtune_capacitance (bench blocks, every corner).
   * - R12
     - minor
     - The DAC's bottom code must sink about 38 µA at 0.22 V at the slow, cold crossing.
     - Belongs to the DAC, not built yet.
     - The tracking DAC, not built yet.
   * - R13
     - minor
     - The feed resistors and vtrack's source add about 0.4 ps of jitter that the budget does not count.
     - None yet.
     - Listed in ``signoff/pending`` (noise_tracking_sources).
