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
     - ``model/loop.py`` with the Kvco measured by the loop bench at tt (README); the rows bandwidth_low,
       bandwidth_high and phase_margin wait for the full loop model (pending).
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
     - Fine range on each side printed by the oscillator bench; the search itself comes with the
       controller (pending reuna_ctrl).
   * - R4
     - serious
     - Off bank switches held at VDD reached 2.4 to 2.75 V on the drain, and the upper pair 2.2 V gate
       to drain at the top bias code.
     - Off nodes held near mid-supply, top bias code capped. The second cut sets the core current by a
       tail source from the DAC, so the amplitude spread between corners fell from 24 to about 2 times
       and the cap holds.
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
     - PFD bench (overlap and buffer skew); rows static_phase_error and reference_spur wait for the pump
       bench (pending).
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
     - Controller bench cases (pending reuna_ctrl); in_window is built into the PFD and shown by its bench.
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
     - Row power; the loop bench prints the analog share until the controller exists (pending reuna_ctrl).
   * - R12
     - minor
     - In hold, loss of lock fired and auto-recalibration rewrote the codes.
     - Hold blocks auto-recalibration and keeps only the sticky status.
     - Controller bench hold case (pending reuna_ctrl).
   * - R13
     - minor
     - The amplitude re-check takes 0.82 us, not 0.3 us.
     - Timeline corrected to 15.2 us.
     - Row cold_start (pending).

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
     - Oscillator bench figures f_vdd1p71_ghz to f_vdd1p89_ghz; pending drift_hold.
   * - S2
     - serious
     - clk_logic is the reference halved, so when the reference stops the lock logic freezes with lock
       high while the pump rails vtune.
     - The feedback domain counts cycles since the last clk_logic edge and clears lock asynchronously,
       with a sticky flag; a stopped-reference case joins the controller bench.
     - Pending reuna_ctrl.
