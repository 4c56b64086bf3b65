# Reuna

Reuna is a 5.0 GHz integer-N charge-pump PLL for the transmitter of a 10 Gb/s half-rate serial link, on SKY130 at 1.8 V. It multiplies a 156.25 MHz reference by 32. The oscillator is the switching current-source LC oscillator (the book on RF CMOS oscillators, section 6.3). The lower cross-coupled NMOS pair has its sources on ground, with no tail, and sets the DC current through its gate bias VB. The upper NMOS pair switches as current sources in place of a tail. A 1:2 step-up transformer, whose passive gain covers most of the loop gain, joins the primary (the pairs' common nodes) to the secondary (the pairs' gates). A 4-bit MIM bank tunes coarsely, pfet_01v8 varactors on vtune tune finely, and a second varactor pair on vtrack is there to follow drift once its DAC is built. A SystemVerilog controller trims the oscillator current, picks the band and watches lock. Every analog block is a hand-written SPICE subcircuit on the kit under `$PDK_ROOT`, one block a file under `spice/`.

```
 ref_in ─►pfd──up/dn──►cp──►lpf──vtune──┐        xfmr (pi model, not drawn)
   │       ▲   in_window  vt_low/high   ▼          ┌──────────────┐
   │       │ fb 156.25 MHz        bank (4-bit MIM, vtune + vtrack varactors)
   │       │                            │          │              │
   │   div16 (4 × tspc_div2)◄─cml_div2◄─┴─osc_core─┴──► cml_buf ──► clk_p/clk_n
   │       │                              ▲   ▲                     (serializer
   ▼       └──► fb to the logic           │   │                      clock input)
 tspc_div2 ──► clk_logic 78.125 MHz    bias  ampdet ──► amp_ok
   │
   └──► reuna_ctrl (rtl/): sequencer, bias trim, band search, pump code, lock, modes, registers
```

## Results

Every figure below names the bench that made it and its source. The bank is drawn, and every bench that holds it (osc, buffer, blocks, pump, loop, filter) simulates Magic's extraction of it, while every other block is its schematic. "Model" marks a figure that the loop model or the real-number models compute from block simulations at the same corner. Jitter is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient.

The bank was drawn again with a tracking varactor pair, and the coils, the core, C2 and the pump's window changed with it. The benches that hold the tank were run again on the sources of this commit, one `signoff sim` a bench and corner outside CI (2026-12-23), which is not a sign-off: bench blocks at every corner (tuning_low to cold_start and the own rows from tuning_peak_margin to track_range_mhz), bench osc, bench pump and bench loop at every corner (the pump's ten samples at tt), and the buffer and bench filter at ss_hot and ff_cold. The top gained the DAC's 100 pF on vtrack after bench osc and bench blocks ran; neither holds the top. bank_overlap comes from the bank's sign-off of the same day. A figure marked "earlier tank" was not run again. It comes from one `signoff sim` a corner on the tank before the redraw (2026-12-22) for filter_phase_margin and the loop rows, and from `.ci/run` in a fresh clone of commit cdc9efd (2026-12-22, 20.6 minutes on 8 cores) for the rest. The logic and flow rows do not hold the tank and come from one `signoff sim` of 2026-12-22. The column "schematic bank" gives the figure of the same row before the bank was first drawn (fresh-clone CI run of a259a59), where it moved.

| Row | Limit | tt | ss_hot | ff_cold | Schematic bank, worst | Bench, source |
|---|---|---|---|---|---|---|
| tuning_low, lowest frequency | at most 4.9 GHz | 4.588 | 4.415 | 4.754 | 4.719 | blocks, extracted bank |
| tuning_high, highest frequency | at least 5.1 GHz | 5.303 | 5.156 | 5.418 | 5.286 | blocks, extracted bank |
| band_overlap | above 0 MHz | 158.4 | 141.9 | 168.1 | 90.7 | blocks, extracted bank |
| random_jitter, 10 kHz to 100 MHz | at most 1.5 ps rms | 0.34 | 0.43 | 0.28 | 0.38 | blocks, model estimate |
| bandwidth_low, every band | at least 2 MHz | 2.91 | 2.81 | 2.43 | 1.20 | blocks, model |
| bandwidth_high, every band | at most 5 MHz | **7.43** | **5.96** | **8.99** | 6.21 | blocks, model |
| phase_margin, every band | at least 55 degrees | 64.32 | 66.40 | 55.92 | 54.6 | blocks, model |
| bandwidth_mid_low, every band at vt_hold (own row) | at least 2 MHz | 5.78 | 4.36 | 6.62 | | blocks, model |
| phase_margin_mid, every band at vt_hold (own row) | at least 55 degrees | 64.7 | 66.4 | 62.8 | | blocks, model |
| tuning_peak_margin, peak above vt_high (own row) | at least 0.1 V | 0.216 | 0.177 | 0.216 | | blocks, extracted bank |
| fine_range_all_bands, each side of vt_hold (own row) | at least 65 MHz | **64.3** | **56.5** | **62.9** | | blocks, extracted bank |
| vtune_capacitance, C2 and the worst band's load (own row) | at most 500 fF | 466.5 | 468.8 | 471.0 | | blocks, extracted bank |
| bank_dnl, code steps at vt_hold (own row) | at most 0.2 | 0.018 | 0.038 | 0.085 | | blocks, extracted bank |
| tuning_settled, 12 ns points against 36 ns (own row) | at most 0.5 MHz | 0.44 | **1.13** | **1.18** | | blocks, extracted bank |
| track_range_mhz, each side of vt_hold_ref over the DAC's span (own row) | at least 250 MHz | **207.7** | **207.7** | **176.8** | | blocks, extracted bank |
| filter_phase_margin, band 8 at vt_hold (own row) | at least 55 degrees | 66.0 (earlier tank) | 67.2 | 63.1 | | filter, model |
| cold_start, reset to lock flag | at most 20 us | 14.21 | 14.28 | 14.66 | 14.66 | blocks, model with the RTL |
| reference_spur (stretch -45) | at most -42 dBc | -67.7 | -78.0 | -64.8 | -65.4 | pump, extracted bank |
| static_phase_error, 10 samples at tt | at most 50 ps | **5.7 to 72.2** | | | 60.1 | pump, extracted bank |
| duty_cycle | 47 to 53% | 50.00 (earlier tank) | 50.01 | 50.01 | 50.00 | buffer, extracted bank |
| duty_cycle_mismatch, 10 samples at tt | 47 to 53% | 49.89 to 50.72 (earlier tank) | | | 49.47 | buffer, extracted bank |
| power in lock, buffer and logic included (stretch 20) | at most 36 mW | 12.83 | 13.44 | 13.09 | 11.47 | loop, transistor run plus the logic's estimate |
| lock_typical, lock_every_corner | at most 50 ps | 25.6 | 28.2 | 25.5 | 28.2 | loop, settling run, the same runs |
| model_agreement, first ten cycles | at most 20% of the step | 13.8 | 11.5 | 19.6 | 10.2 | loop, model against transistors, the same runs |
| logic_bench, failed checks | 0 | 0 (6 listed misses) | | | | logic, model with the RTL |
| logic_reset, unknown outputs | 0 | 0 | | | | logic, Icarus |
| logic_route, route violations | 0 | 0 | | | | flow, routed controller |
| logic_slack_slow, logic_slack_fast | at least 0 ns | 0.337, 0.134 | | | | flow, routed controller with a 5% derate |
| oscillator_stress, top bias code | at most 1.89 V | 1.80 | 1.71 | 1.89 | 1.89 | osc, extracted bank |
| amplitude_margin (own row) | at least 2 codes | 20 | 6 | 31 | 16 | osc, extracted bank |
| bank_overlap, code step over the varactors' swing | at most 1 | 0.151 | 0.175 | 0.136 | 0.285 (bench bank on the schematic) | bank, extracted bank |

Figures in bold miss their limit and stand in `signoff/pending`, with the records of their attempts in `doc/failures.md`. The extracted bank read about 5% lower in frequency than its schematic (4.733 against 4.986 GHz at tt, band 8 at vt_hold), so the coils and their resistors were scaled to 0.915 of their former values with Q kept (primary 0.829 nH, secondary 3.31 nH whole).

Bench blocks measures every band at five static points of the loaded tank (vtune 0.4 V, vt_hold and 0.12 V either side of it, and 1.4 V), and bands 0 and 15 also every 0.1 V from vt_hold + 0.12 V up to 1.6 V, where the tank peaks. Each point is its own 12 ns run from its own operating point with the band fixed and vtrack held at vt_hold, so a point has no sweep direction, and its frequency is the end value of its settling tail from 5 ns, or of a 24 ns rerun where that tail is refused. Once a corner the two smallest-amplitude points run three times longer, and the difference is the row tuning_settled, which misses at ss_hot and ff_cold because their frequency still moves about 1 MHz after 12 ns. `doc/tuning_tt.png` shows the points of that run at tt, and `doc/lock_tt.png` the lock of bench loop's run at tt. At tt the frequency peaks at about 1.38 V in bands 0 and 15, 0.23 V above vt_high (1.153 V), and at the far end of the drift (band 0 at 1.89 V and 67 C, codes frozen) at or above 1.54 V against a vt_high of 1.324 V there, which is tt's smallest margin (+0.216 V). The steps between adjacent codes at vt_hold fall evenly from 38.8 to 29.1 MHz at tt. The search residual, half the largest step plus one count of 26.04 MHz, is +-45 MHz at tt, inside the fine range of every band.

The fine range is read on the secants of the measured points, and the window ends (vt_hold +- VDD/6) fall between 0.4 V and vt_hold - 0.12 V and between vt_hold + 0.12 V and 1.4 V. The secant across the flat end of the C-V curve reads low, so fine_range_all_bands misses, while trial static points at both window ends in band 15 read 70 to 104 MHz at every corner. The tracking pair, swept over vt_hold_ref +- 0.40 V with vtune at vt_hold, moves the band the search keeps by -207.7 and +239.5 MHz at tt, -218.8 and +207.7 MHz at ss_hot and -176.8 and +265.5 MHz at ff_cold.

The loop model judges a band only where its tank was measured. A gain is the secant of the two measured points around the judged vtune, a vtune on a measured point is judged on both secants beside it, and a point beyond the measured span fails and says so. Mid-range is vt_hold, judged in every band. The lock point and the ends of the search residual are judged in every band that reaches 5.0 GHz, and a residual end that the fine range cannot reach is judged at the comparator threshold that the loop rails against. Each band takes its own varactor load from the bank-only load deck, 338 to 343 fF at tt and 329 to 363 fF over the corners. bandwidth_low and phase_margin are met at every corner, and the lowest bandwidths sit at residual ends on the long secants to 0.4 or 1.4 V. With the codes frozen the tank drifts -0.45 to -1.04 MHz/C and -221 to -392 MHz/V at band 8, more than the fine range covers, and the tracking path that is to take this up is not built, so six drift cases of the logic bench stay listed misses (drift_hold). The spur is at pump code 01, -67.7 dBc at tt, and code 00 gives the worst of the four codes there (-66.6 dBc). The lock flag needs in_window for 192 reference cycles (LOCKCFG 96), because with the plan's 128 the flag rose at ss_hot while the model's phase error was still 51.4 ps.

The loop rows come from bench loop, which runs two simulations at each corner, because the whole loop on transistors takes longer than 30 minutes a corner (bench loop_full, below). The settling run keeps the bias, detector, pump and filter on transistors and replaces the oscillator and dividers by a phase model fitted to the transistor tank at that corner, with the vtune load that the bank's varactors present at the lock point. It lasts 1.2 us, and the bench fails where the error still drifts by more than 5 ps over the last 32 cycles. The transistor run simulates every analog block for ten reference cycles after the same step and must show the divider's count of 32, a correction of the right sign and amp_ok rising and staying high, or the bench fails. The bench trims the bias code itself on the loaded tank, reading amp_ok, as a two-run bracket around the code it expects at the corner. It finds the band and the lock vtune from static points of the loaded tank (vtune and codes held at DC, 16 ns each), so the operating point settles the varactor bodies before the first cycle.

| Corner | Bias code | Band, pump code | vtune at 5.0 GHz | Kvco beside the lock point | Varactor load | Transistor run, first to tenth error | Drift, last 32 cycles | Bench time, CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 12 | 5, 01 | 0.880 V | 403 MHz/V | 333 fF | 274 to 51 ps | 0.3 ps | 7.0 min, 11.4 CPU-min |
| ss_hot | 30 | 1, 01 | 0.910 V | 355 MHz/V | 341 fF | 274 to 85 ps | 1.0 ps | 7.5 min, 11.8 CPU-min |
| ff_cold | 1 | 8, 01 | 0.764 V | 379 MHz/V | 405 fF | 275 to 89 ps | 0.3 ps | 7.6 min, 12.3 CPU-min |

The rows come from one `signoff sim` of bench loop a corner on the sources of this commit (2026-12-23; ss_hot and ff_cold were run before the transistor check read vtune on cycle means, which does not change their figures). The redraw raised the gain beside the lock point from about 230 to 355 to 403 MHz/V. The top now carries the DAC's 100 pF on vtrack as the benches do, and its whole-top frequency agrees with the static lock point within 0.3 MHz at ss_hot and ff_cold. The transistor check compares vtune's mean over the reference cycle before the first and before the tenth edge, because the pump's pulses and the fine pair's gate charge swing vtune by about 30 mV within a cycle. The analog power at tt is 11.53 mW, and the logic adds 1.30 mW, estimated from bench loop's own Yosys run of reuna_ctrl on the tt Liberty (1,243 cells, a 0.1 data activity, no clock tree). The routed controller's power report gives 3.08 mW at the typical corner with OpenSTA's default activity and its clock tree (bench flow).

The whole loop on transistors at tt is bench loop_full (`make loop-full`), outside CI. It was run once on the extracted bank before the redraw, on a tree whose secondary coil had Q 12 (not landed, because the oscillator then fails to start at ss_hot, pending coil_q), at bias code 18, band 6 and vtune 0.765 V: its worst error over the last 32 cycles was 5.35 ps, with 0.41 ps of drift. The loop deck took 35.6 minutes and the bench 42.5 CPU-minutes. The settling run of bench loop on the same tree gave 24.0 ps, because its behavioural feedback edge is faster than the divider's and passes the detector's input buffer about 18 ps sooner (pending settling_fidelity). Before the bank was drawn, loop_full gave 2.3 ps against that tree's settling run of 17.6 ps. It was not run on the redrawn bank.

The controller sets pump code 01 in every band outside manual mode, and the code no longer follows the band (design review G5). With the larger fine varactor the gain at vt_hold is 329 to 409 MHz/V at tt and 272 to 456 MHz/V over the corners, while lock points and residual ends on the long secants see 120 to 200 MHz/V. Bench blocks prints each code's bandwidth over every band's lock point. At tt code 01 gives 3.1 to 7.2 MHz over the lock points, and 2.9 to 7.3 MHz with the residual ends, a ratio over the 2.5 that one code can hold inside 2 to 5 MHz, so bandwidth_high misses at every corner. Code 00 centres the lock points best at every corner, but spans 1.94 to 5.29 MHz at ff_cold.

The controller goes through the kit's stock OpenROAD flow on sky130hd at 78.125 MHz (`flow/`, bench flow): 1,610 cells on a 33,868 um² core, routed with no violation, with 0.337 ns of worst slack at the slow corner and 0.134 ns at the fast corner, both with a 5% derate (one `signoff sim` of bench flow, 2026-12-22). The flow's `make lvs` fails as installed and is left out (`flow/README.md`).

Four faults are planted as patches in `tests/faults/`. `signoff run` applies each to a copy of the project and reruns the row it names at every corner, and the row must fail.

| Fault | Configuration | What it damages | Row that catches it |
|---|---|---|---|
| filter_resistor_half | reuna | the filter resistor drawn at half its length | filter_phase_margin, band 8 at vt_hold (bench filter, model) |
| replica_segment_swapped | reuna | the pump replica's larger up segment driven from the smaller segment's gate line | pump_match (bench cp, schematic) |
| band_search_reversed | reuna | the band search's comparison reversed | logic_bench |
| bank_switch_half | bank | bit 3's switch drawn with four fingers instead of eight | LVS of the drawn bank |

When the filter fault was planted, the specification's rows bandwidth_low and phase_margin failed without any fault, so it is aimed at the project's own row filter_phase_margin of bench filter, which takes about a CPU-minute a corner. The bench trims the bias, reads the oscillator's gain from two static points of the loaded tank at band 8, 50 mV either side of vt_hold, takes the varactors' load from the bank alone driven at that swing, measures R, C1 and C2 from the filter's impedance and the pump's currents at code 01, and runs the loop model. On the redrawn bank it gave 67.2 and 63.1 degrees at ss_hot and ff_cold, and its 66.0 degrees at tt come from the earlier tank. With the fault planted, one run of the sign-off's fault check on the redrawn bank gave 56.7, 58.3 and 53.1 degrees at tt, ss_hot and ff_cold, so the row fails at ff_cold alone. The own rows bandwidth_mid_low and phase_margin_mid (every band at vt_hold, bench blocks) hold the mid-range part of each specification row, and are met at every corner.

Bench osc trims as a two-run bracket around the lowest code that it expects at the corner (amp_ok at that code, none one code lower), with the full search only where the bracket fails, and reads each code one logic clock after a step down from the code above, as its earlier staircase of all 32 codes did. Its figures on the extracted bank at ss_hot and ff_cold come from one `signoff sim` a corner on the sources of this commit (2026-12-23). tt was not run again.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| lowest bias code with amp_ok, band 8 | 11 | 25 | 0 |
| codes above it (row amplitude_margin, at least 2) | 20 | 6 | 31 |
| stress, largest terminal or gate-to-bulk voltage at the top code (row oscillator_stress, at most 1.89 V) | 1.80 V | 1.71 V | 1.89 V |
| core power at the run code, one above the lowest | 2.74 mW | 4.05 mW | 2.26 mW |
| frequency drift from 1.71 to 1.89 V, codes and vtune frozen | -65.0 MHz | -42.7 MHz | -70.8 MHz |
| ngspice time of the bench, one thread | not read | 2.35 min | 1.16 min |

At ss_hot and ff_cold the stress row reads the supply itself, and the largest swing-driven pair is s1 to ground at 1.870 V at ff_cold. At ss_hot the search found 25 after the bracket at 27 failed, while bench blocks' trim, which settles at each code as the controller does, finds 29 (pending osc_trim_reading).

The oscillator's phase noise, the book's noise factor F (5.36 dB at tt, with Rin 504 ohm and A0 2.29), the impulse sensitivity function from 20 charge kicks and the pump's noise over its 0.40 ns reset overlap are in `doc/phase_noise_tt.png`, from `make noise` on the schematic bank; it was not rerun with the extracted bank. Every jitter figure is an estimate.

## Oscillator and bank

The netlist `spice/osc_core.sp` holds exactly this core:

| Part | Devices | Note |
|---|---|---|
| lower pair M1, M2 | nfet_01v8, 18 um / 0.15 um in 9 fingers, sources on vss | gates on the secondary ends, drains on the primary ends |
| upper pair M3, M4 | nfet_01v8, 72 um / 0.15 um in 36 fingers | gates on the secondary ends, sources on the primary ends, drains on the node `vd` |
| core supply `vd` | lvt nfet follower, 180 um / 0.15 um in 90 fingers, gate at 0.77 VDD, 2.7 pF decoupling | a low-impedance supply, not a current source; it keeps the ff_cold swing under the gate rating, and its width sets the headroom at ss_hot |
| VB (secondary centre tap) | one-ninth replica of the upper-over-lower stack, fed with four times the trimmed current (40 uA base plus a 5-bit DAC of 1.2 uA units) | the trim and the capped top code act on the core current through VB |
| primary capacitors | 300 fF MIM on each primary node | |

The follower and the primary capacitors go beyond the plan. doc/design_review.rst records why, and the findings of a review of that change.

The bank is the one drawn block. Beside the four bits it holds the fine varactor pair on vtune (w=35.4 um, l=1 um, nf=2 behind 10.32 um square MIMs) and the tracking pair on its own port `vtrack` (w=35 um, l=2 um behind 14.1 um MIMs). Every varactor is a pfet_01v8 with its body at VDD, its coupling passes about 0.43 of the swing to its gate, and its node is fed from VDD through 5 kohm. Until the tracking DAC is built, every bench that holds the oscillator drives vtrack from vt_hold (0.863, 0.944 and 0.828 V at tt, ss_hot and ff_cold) through 10 kohm with the DAC's 100 pF output capacitor. The filter's C2 (`spice/lpf.sp`) is 85 fF, what the varactors leave of 0.5 pF on vtune.

`layout/bank.tcl` places the kit's generated devices in Magic and paints the wires, with the s1 and s2 halves mirrored about the centre line and each bit's two capacitors side by side (`doc/bank_layout.png`, 47.0 by 182.7 um, drawn by `layout/render.py`). `make layout` writes `build/layout/bank.gds`, which is never committed. `signoff run signoff/bank.toml` passes DRC (the kit's KLayout deck and Magic's full rules), LVS and a capacitance-only extraction at every corner, with the planted layout fault caught by LVS. On the sources of this commit it gave SIGNOFF PASS (2026-12-23), with 8,591.5 um² (LVS run) and 375 fF of extracted wiring capacitance. Every bench that holds the bank simulates that extraction, while the coils stay a pi model outside the drawn cell. The figures below come from bench bank in that sign-off, with vtrack at 0.84 V.

| Bank figure | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|
| bank_overlap, largest code step over the varactors' swing (at most 1) | 0.151 | 0.175 | 0.136 | bench bank, extracted |
| the same, schematic bank before the bank was first drawn | 0.269 | 0.285 | 0.285 | bench bank, schematic |
| fine varactors' smallest differential swing, vtune 0.4 to 1.4 V | 28.1 fF | 29.2 fF | 26.0 fF | bench bank, extracted |
| differential capacitance, every code and vtune 0.4 to 1.4 V | 161.5 to 253.0 fF | 175.4 to 280.5 fF | 152.6 to 230.5 fF | bench bank, extracted |

## CI time

CI runs `.ci/run`, which installs what it needs and runs `make test`, and prints its wall minutes, its CPU minutes (user and system time of every process it started) and the number of cores as its last lines. The plan's budget is 160 CPU-minutes in all, split by bench, and at most 35 minutes of wall time on 8 quiet cores. The fresh-clone `.ci/run` of cdc9efd (CI=true, an empty HOME, 8 cores and no other work) took 20.6 minutes and 142.3 CPU-minutes, by GNU time around the script, because that commit's closing lines printed 0.0 CPU-minutes (the shell's `times` ran in a subshell there). The spec check took 18.1 minutes and the faults 2.2. The next commit's fresh-clone `.ci/run`, of 0458d7e as the landing runs it, printed 18.6 wall minutes and 126.3 CPU-minutes on 8 cores in its own closing lines.

Every bench that runs several simulations prints `cpu_minutes` beside `bench_minutes`, and the ngspice decks print their own run's CPU time from `bench/ngspice_cpu.py`. A bench starts at most a quarter of the cores in parallel runs of its own, and one on two cores, because the sign-off tool already runs one bench a core. The load still reached 12 on 8 cores in that run, and a bench measured alone takes about a fifth less CPU than beside the others.

| Bench | CPU-minutes, CI run of 34f061f (`make cpu`) | Budget line |
|---|---|---|
| blocks | 16.0, 15.7 and 16.6 at tt, ss_hot and ff_cold (tuning 11.0, 10.7 and 11.7) | 17 a corner, tuning 13 |
| blocks on the redrawn bank, one `signoff sim` a corner (2026-12-23) | 18.6, 17.0 and 20.1 (tuning 13.2, 11.8 and 15.7), **over** at tt and ff_cold | 17 a corner, tuning 13 |
| loop | 13.8, 13.4 and 14.1 | 18 a corner |
| pump, corner runs | 2.47, 2.47 and 2.44 | 3 a corner |
| pump, ten samples at tt | 0.46 to 0.53 each | 1.2 a sample |
| osc | 1.64, 1.48 and 1.32 | 3 a corner |
| filter | 1.06, 1.04 and 0.97 | none: paid for by the cuts in blocks and loop |
| logic and flow | 1.74 and 6.75, 8.5 in all (**over**) | 8 |
| ampdet, cml_div2, div16, cp, buffer | 16.2 in all: ampdet 0.89 to 0.94 a run in six runs, the buffer 0.54 to 0.61 a run in 13 runs (**over**) | 8 in all |
| faults, bank sign-off, unit tests, layout | the rest | 10 and 1 |

The fresh-clone `.ci/run` of 34f061f (CI=true, an empty HOME, 8 cores) printed 19.6 wall minutes and 140.4 CPU-minutes, inside the plan's 160. Two lines were over in that run and stand in `signoff/pending` (cpu_budget_lines). Bench blocks came back under its line once one operating point a corner seeded every static point's own (the design failures, section CI time and landings). On the redrawn bank it is over its line and its tuning line again at tt and ff_cold, which also stands in `signoff/pending` (cpu_budget_lines).

## Set-up

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice 45, Icarus Verilog 13, Verilator 5.046, Yosys with read_slang, Magic, Netgen, KLayout, OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with the packages in `requirements.txt`, and the sign-off command `signoff`, which is a tool that this project needs and does not contain. Only a run of `signoff run` whose last line reads SIGNOFF PASS is signed off, on `signoff/bank.toml` (the drawn bank) and on `signoff/reuna.toml` (the whole IP). SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

On a fresh machine two commands do the whole set-up and run:

| Command | What it does |
|---|---|
| `make` | installs the Python packages, runs the closed loop (bench loop) and bench blocks at tt, draws `doc/tuning_tt.png` and `doc/lock_tt.png`, and prints the rows that missed; a missed row does not stop it, and only a bench that cannot run does (13.5 minutes and 23.9 CPU-minutes in a fresh clone of eb55abf with an empty HOME, on 8 cores with two other benches running beside it) |
| `make test` | installs the Python packages, runs the unit tests of the project's own measurement code, then `make layout`, `signoff run signoff/bank.toml` and `signoff run signoff/reuna.toml`, then `make cpu` and the pending list; this is what CI runs |

Other targets:

| Command | What it does |
|---|---|
| `make loop CORNER=ss_hot` | bench loop at another corner |
| `make loop-full` | the whole loop on transistors for 1.2 us at tt (bench loop_full, about 75 minutes) |
| `make noise` | the noise budget at tt and `doc/phase_noise_tt.png` |
| `make params` | bench blocks at the three corners, then the committed model parameters in `model/rnm/params/` |
| `make behavioural` | the behavioural loop around the planned filter, in a few seconds |
| `make layout` | draws the bank into `build/layout/bank.gds` (seconds); `make bank-picture` renders `doc/bank_layout.png` |
| `make crossings` | each block's shortest bench, the drawn bank and bench blocks at the four crossed corners, outside CI (52 minutes; `doc/crossings.md`) |
| `make cpu` | after `signoff run`, every spec run's CPU-minutes from its own log against the plan's budget lines (`bench/cpu_report.py`) |
| `make datasheet` | writes `doc/datasheet.md` from the last `signoff run` in `build/signoff/` |
| `python3 flow/run_flow.py` | the controller through the stock OpenROAD flow alone (bench flow, about 8 minutes) |

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `reuna.sp`, the analog top |
| `rtl/` | the controller reuna_ctrl and its user guide (`rtl/README.md`) |
| `layout/` | `bank.tcl`, the Magic script that draws the bank, and `render.py`, which draws its picture |
| `flow/` | the controller's OpenROAD flow script, its configuration and SDC, and its user guide (`flow/README.md`) |
| `model/` | `loop.py`, the loop model with its noise budget; `rnm/`, the real-number models, their parameter files and user guide |
| `bench/` | an ngspice testbench a block, `blocks.py` (bench blocks, loop and loop_full), `tank.py` (trim brackets, static points and tuning of the loaded tank), `pump.py`, `filter.py`, `pump_fit.py`, `noise.py`, `rnm.py`, `logic.py` and the logic testbench, and the measurement code `pll_measure.py` |
| `signoff/` | `reuna.toml` and `bank.toml`, the locked `reuna.limits.toml` and `bank.limits.toml`, and `pending` |
| `tests/` | unit tests of the measurement code and the models, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet and its generator `datasheet.py`, the integration notes, the crossed corners, the design review table, design failures and plots |
