# Reuna controller

reuna_ctrl starts the oscillator, trims its current, picks the capacitor band and watches lock. It runs on clk_logic, the reference halved to 78.125 MHz, so it keeps running while the oscillator is off or being retuned. A second, small clock domain runs on the feedback clock fb. The design is synthesisable SystemVerilog, one module a file:

| File | Contents |
|---|---|
| reuna_ctrl.sv | top: sequencer, lock detector, registers |
| reuna_feedback.sv | fb domain: Gray counter of halved feedback cycles, stopped-reference watchdog |
| reuna_window.sv | count windows of 192 clk_logic cycles, count errors and their running sum |
| reuna_sync.sv | two-flop synchroniser |
| reuna_reset.sv | reset synchroniser, asynchronous assert and synchronous release |

Compile every file in this folder. Icarus 13 (`iverilog -g2012`), Verilator 5.046 (`--lint-only -Wall`, no waivers) and Yosys (`read_slang`) read it as it is. Synthesized on sky130_fd_sc_hd it holds 221 flip-flops.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk_logic | in | 1 | reference halved, 78.125 MHz |
| rst_n | in | 1 | reset, active low, asynchronous assert |
| fb | in | 1 | feedback divider output, 156.25 MHz in lock |
| amp_ok, in_window, vt_low, vt_high | in | 1 each | analog status, asynchronous, synchronised inside |
| reg_addr, reg_wdata, reg_we | in | 3, 8, 1 | register port, sampled on clk_logic |
| reg_rdata | out | 8 | read data of reg_addr, combinational |
| en | out | 1 | analog enable (every block except the reference divider) |
| band | out | 4 | capacitor band, a higher code adds capacitance |
| bias | out | 5 | oscillator current code |
| icp | out | 2 | pump current code |
| cal | out | 1 | filter holds vtune at vt_hold |
| hold | out | 1 | pump off |
| lock | out | 1 | lock flag |

## Start-up and calibration

After reset the controller enables the analog blocks and calibrates without any register access. The steps run in this order.

| Step | Codes | Method | Cycles |
|---|---|---|---|
| Bias wait | bias 31, band 8, cal and hold high | wait for the bias block | 80 |
| Start | bias 31, band 8 | amp_ok must be high at the top code, or calibration fails (reason 1) | 16 |
| Bias trim | band 8 | binary search for the lowest bias code with amp_ok, then MARGIN codes added (capped at 31) | 5 × 16 |
| Band search | trimmed bias | binary search from band 8, 8 cycles to settle and a 192-cycle count a step | 4 × 200 |
| Band choice | | the nearer of the two bracketing codes to a count of 192; code 0 or 15 fails (reason 2) | 1 |
| Amplitude re-check | chosen band | raise bias by one code until amp_ok, at most 4 times, or fail (reason 1) | 16 to 80 |
| Acquisition | | cal low, then hold low 3 cycles later; lock must follow within 313 cycles (4 us), or fail (reason 3) | up to 313 |

A band search step counts halved feedback cycles over 192 clk_logic cycles. In lock both run at 78.125 MHz, so the count is 192. A count above 192 means the oscillator is fast, and the search keeps the trial bit set to add capacitance. The search measures both codes that bracket the target, and the nearer one is kept.

The pump runs at code 1 in every band outside manual mode. On the settled tuning curves the oscillator's gain at 5.0 GHz is 174 to 264 MHz/V in every band, with no trend in the band. At code 1 bench blocks' loop model keeps every band's lock point inside 2.98 to 4.64 MHz of bandwidth with at least 62 degrees of phase margin over the three corners, with the filter and the pump currents measured at each corner. Code 0 gives only 2.04 MHz at ss_hot, and code 2 reaches 6.25 MHz at ff_cold (one `signoff sim` of bench blocks a corner).

After a failure the codes stay where they were, cal and hold stay high and the lock flag stays low. Write recal, or clear and set enable, to start again.

## Lock and loss of lock

The lock flag is set when all of these hold:

- in_window has been high for LOCKCFG clk_logic cycles in a row (96 by default, 192 reference cycles; in_window is sampled on clk_logic, so only every second reference cycle is seen);
- vt_low and vt_high are both low;
- the feedback count is consistent, that is, the last window did not read zero, the open window is within one count of its elapsed cycles, and the sum of the last four window errors is within one count.

The fb domain holds a free-running Gray counter of halved feedback cycles. The logic samples it through a two-flop synchroniser and takes differences, so a stopped feedback reads zero and sets the no-feedback status bit. Note that a sample taken while the counter changes may return the old count, so one window can read 191 and the next 193 with the loop in lock. The window errors are therefore summed with their sign, and a single error of one count is never treated as a loss.

Lock is lost when the sum of the last four window errors reaches 2 in magnitude, the open window drifts by 2 counts, in_window is low for 4 cycles in a row, a window reads zero, or the reference stops. The sticky loss bit (STATUS bit 1) is then set. With auto-recal on, hold off and manual off, calibration restarts from the start step. Otherwise the codes are kept and the pump stays on, and lock returns when its conditions hold again, which takes up to four windows after a count error. If lock has not returned 4 us after hold is released and auto-recal is on, calibration restarts.

clk_logic stops with the reference, so the clk_logic domain cannot notice that the reference has gone. The fb domain counts feedback cycles since clk_logic last toggled, and after 12 quiet cycles it clears the lock output directly (in about 90 ns in the logic bench). It keeps that flag for eight clk_logic toggles after the reference returns, so the logic samples it and sets the sticky reference-stopped bit (EVENTS bit 2) and the sticky loss bit.

## Modes

| Mode | Set by | Behaviour |
|---|---|---|
| Power-down | CTRL enable = 0 | en low, cal and hold high, lock cleared; clk_logic and the registers keep running |
| Hold | CTRL hold = 1 | pump off, codes frozen, calibration paused, auto-recal blocked; loss of lock is still flagged |
| Manual | CTRL manual = 1 | band and bias come from the BAND and BIAS registers, calibration is skipped (or ended at once if it is running), lock is still detected and cal_done stays low |
| Recalibrate | write CTRL recal = 1 | calibration restarts from the start step (ignored in power-down and manual mode) |

## Registers

Writes take effect on the clk_logic edge where reg_we is high. Reads are combinational from reg_addr.

| Address | Name | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | CTRL | [0] enable, [1] recal, [2] hold, [3] manual, [4] auto-recal | 0x11 | read/write, recal reads 0 |
| 1 | BAND | [3:0] band in use; a write sets the manual band | 8 | read/write |
| 2 | BIAS | [4:0] bias in use; a write sets the manual bias | 31 | read/write |
| 3 | ICP | [1:0] pump code in use (read); override in manual mode (write). Outside manual mode the code is 1 in every band | 1 | read/write |
| 4 | STATUS | [0] lock, [1] sticky loss of lock, [2] cal_done, [3] cal_fail, [5:4] failure reason, [6] no feedback, [7] amp_ok | 0 | read; write 1 to bit 1 to clear it |
| 5 | LOCKCFG | [7:0] in_window run needed for lock, in clk_logic cycles | 96 | read/write |
| 6 | MARGIN | [2:0] bias codes added after the trim | 1 | read/write |
| 7 | EVENTS | [0] vt_low, [1] vt_high, [2] sticky reference stopped, [7:4] sequencer state | 0 | read; write 1 to bit 2 to clear it |

The failure reasons are 1 (no bias code gives amp_ok), 2 (band search ended on code 0 or 15) and 3 (no lock within 4 us of acquisition). The sequencer states are 0 off, 1 bias wait, 2 start, 3 trim, 4 band search, 5 band choice, 6 amplitude re-check, 7 acquisition, 8 locked, 9 unlocked and 10 failed.

## Timing constraints

clk_logic and fb are asynchronous to each other. Bound every path between them to one fb period, 6.4 ns, with `set_max_delay -ignore_clock_latency`, and drop their hold checks. Do not declare asynchronous clock groups, because they remove that bound, and the ten-bit Gray bus into its synchroniser (reuna_sync sync_gray) needs it so that no two bits of one count arrive in different clk_logic cycles. `flow/reuna_ctrl.sdc` holds these constraints. Note that lock is the AND of a clk_logic flop and an fb-domain flop, and reg_rdata is combinational from reg_addr.

## Verification

The logic bench (`python3 bench/logic.py`, signoff bench logic) lints the controller with Verilator, runs a reset test in Icarus that counts unknown output bits before and after the first clock, and then runs a self-checking testbench (bench/logic/tb_logic.sv) around the real-number model of the analog top, every case once in Icarus and once in Verilator. It prints `failures` (failed checks, lint warnings and model assertion errors) and `reset_unknowns`, and it exits non-zero when a case cannot run. The whole bench takes under 3 minutes of one core.

| Case | What it checks |
|---|---|
| cold_start (tt, ss_hot, ff_cold) | lock flag within 20 us of reset release, model phase error under 50 ps when it rises, cal_done, pump code 1 in every band the search tried, lock held for 5 us |
| no_amplitude | amplitude scaled to 0.1, calibration fails with reason 1, lock low, codes kept |
| target_above, target_below | reference at 1.15 and 0.85 times nominal, failure with reason 2 on band 0 and band 15, pump code 1 there |
| no_lock | reference moved 3% after the band search, failure with reason 3 |
| loss_and_recovery | reference moved 2.5% in lock, lock drops, auto-recal locks again, sticky bit set and cleared |
| hold | hold in lock with auto-recal on, then the reference moved 2.5%: lock drops, codes frozen, no recalibration, lock again after release |
| hold_during_calibration | hold in the band search freezes it, and calibration finishes after release |
| power_down | lock and en cleared, registers reachable, lock again after enable |
| manual, manual_during_calibration | band, bias and pump codes from the registers, calibration skipped or ended at once |
| recal | recal clears lock and runs the trim and band search again |
| stopped_feedback | lock drops and the no-feedback bit is set |
| in_phase (two phases) | clk_logic and fb edges within 3 ps of each other, counts read 191 and 193, no loss of lock over ten windows |
| offset | hold in lock and the reference moved 0.2%: lock drops and never returns in 12 us |
| band_edge (three targets) | target at the midpoint between the two bands nearest 5.0 GHz and one count either side, lock within 20 us |
| stopped_reference | lock low within 500 ns with clk_logic stopped, sticky flags set, lock again after the reference returns |
| drift (each corner, and at the band midpoint at tt and ff_cold) | calibrated at 1.89 V and -40 C then moved to 1.71 V and 125 C in 10 us, and the reverse, with the tank drift of the parameter file: lock held, vt_low and vt_high never asserted |

`python3 bench/logic_power.py` synthesizes the controller with Yosys on sky130_fd_sc_hd (tt_025C_1v80, lpflow and probe cells excluded) and estimates its power from the Liberty. Leakage is the sum of cell_leakage_power. Dynamic power counts each cell's internal energy, read at 0.1 ns input slew and its real load, plus the load's switching energy. Clock pins toggle at their clock rate (78.125 MHz on clk_logic, 156.25 MHz on fb), every data net at 0.1 transitions a clk_logic cycle, and each sink adds 2 fF of wire. No clock tree is counted, so the figure is an estimate.

## Results

These figures come from bench logic on the real-number model with the parameter files in model/rnm/params, and from bench/logic_power.py at tt.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Reset release to lock flag | 14.23 us | 14.79 us | 14.66 us |
| Model phase error when the flag rises | -0.1 ps | -2.2 ps | 0.1 ps |
| Band and bias codes chosen | 7, 11 | 3, 22 | 11, 1 |

The bench reads failures = 0 and reset_unknowns = 0. Every case passes in both simulators except six drift cases, which stay in the run as listed misses and fail the same checks in Icarus and in Verilator:

| Case | Calibrated at | Band, vtune at calibration | Comparator first asserted | Lock lost |
|---|---|---|---|---|
| drift_cold_to_hot_ss_hot | 1.89 V, -40 C | 4, 0.962 V | vt_high at 1.77 V, 74 C | no |
| drift_cold_to_hot_ff_cold | 1.89 V, -40 C | 11, 0.697 V | vt_high at 1.75 V, 89 C | 1.75 V, 92 C |
| drift_cold_to_hot_edge_tt | 1.89 V, -40 C | 7, 0.769 V | vt_high at 1.73 V, 104 C | 1.73 V, 110 C |
| drift_hot_to_cold_tt | 1.71 V, 125 C | 5, 0.768 V | vt_low at 1.87 V, -22 C | no |
| drift_hot_to_cold_ff_cold | 1.71 V, 125 C | 8, 0.807 V | vt_low at 1.87 V, -17 C | no |
| drift_hot_to_cold_edge_ff_cold | 1.71 V, 125 C | 8, 0.667 V | vt_low at 1.80 V, 41 C | no |

The parameter files give the tank -0.59 to -0.64 MHz/C and -129 to -166 MHz/V, so the move between 125 C at 1.71 V and -40 C at 1.89 V shifts the frequency by 126 to 132 MHz with the codes frozen. This is more than the fine range on one side of the lock point, so vtune reaches a comparator threshold, and in two cases the lock is lost, which starts auto-recalibration. The controller keeps the codes in lock by design, so these cases stay in the bench until the tank's fine range or its drift is changed.

The synthesized controller holds 1,231 cells, and its power is estimated at 1.30 mW at tt, about 80% of it in the flip-flops' clock pins and the two clock nets. Leakage is 5 nW.
