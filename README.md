# Reuna

Reuna is a 5.0 GHz integer-N charge-pump PLL for the transmitter of a 10 Gb/s half-rate serial link, on SKY130 at 1.8 V. It multiplies a 156.25 MHz reference by 32. The oscillator is the switching current-source LC oscillator (the book on RF CMOS oscillators, section 6.3). The lower cross-coupled NMOS pair has its sources on ground, with no tail, and sets the DC current through its gate bias VB. The upper NMOS pair switches as current sources in place of a tail. A 1:2 step-up transformer, whose passive gain covers most of the loop gain, joins the primary (the pairs' common nodes) to the secondary (the pairs' gates). A 4-bit MIM bank tunes coarsely and pfet_01v8 varactors tune finely. A SystemVerilog controller trims the oscillator current, picks the band and watches lock. Every analog block is a hand-written SPICE subcircuit on the kit under `$PDK_ROOT`, one block a file under `spice/`.

```
 ref_in ─►pfd──up/dn──►cp──►lpf──vtune──┐        xfmr (pi model, not drawn)
   │       ▲   in_window  vt_low/high   ▼          ┌──────────────┐
   │       │ fb 156.25 MHz        bank (drawn: 4-bit MIM + pfet varactor)  
   │       │                            │          │              │
   │   div16 (4 × tspc_div2)◄─cml_div2◄─┴─osc_core─┴──► cml_buf ──► clk_p/clk_n
   │       │                              ▲   ▲                     (serializer
   ▼       └──► fb to the logic           │   │                      clock input)
 tspc_div2 ──► clk_logic 78.125 MHz    bias  ampdet ──► amp_ok
   │
   └──► reuna_ctrl (rtl/): sequencer, bias trim, band search, pump code, lock, modes, registers
```

## Results

Every figure below names the bench that made it and its source. The bank is drawn, and every bench that holds it (osc, buffer, blocks, pump, loop) simulates Magic's extraction of it, while every other block is its schematic. "Model" marks a figure that the loop model or the real-number models compute from block simulations at the same corner. Jitter is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The rows of bench blocks (tuning_low to cold_start, and the own rows from tuning_peak_margin to tuning_settled), bench loop, bench logic and bench flow, and the spur at tt, come from one `signoff sim` of each bench a corner on the sources of this commit, outside CI (2026-12-22), because the tank's measurement, the varactor load, the loop model and the pump code changed after the last CI run that kept its reports. Every other figure comes from `.ci/run` in a fresh clone of commit cdc9efd (CI run of 2026-12-22, 20.6 minutes on 8 cores). Of those benches, bench pump and bench filter also take the varactor load that changed, and each was run again here at tt only (spur -70.0 dBc, filter phase margin 66.0 degrees); their samples and their other corners were not run again. The column "schematic bank" gives the figure of the same row before the bank was drawn (fresh-clone CI run of a259a59), where it moved.

| Row | Limit | tt | ss_hot | ff_cold | Schematic bank, worst | Bench, source |
|---|---|---|---|---|---|---|
| tuning_low, lowest frequency | at most 4.9 GHz | 4.568 | 4.367 | 4.778 | 4.719 | blocks, extracted bank |
| tuning_high, highest frequency | at least 5.1 GHz | 5.392 | 5.214 | 5.556 | 5.286 | blocks, extracted bank |
| band_overlap | above 0 MHz | 74.1 | 79.8 | 64.8 | 90.7 | blocks, extracted bank |
| random_jitter, 10 kHz to 100 MHz | at most 1.5 ps rms | 0.29 | 0.37 | 0.23 | 0.38 | blocks, model estimate |
| bandwidth_low, every band | at least 2 MHz | **1.32** | **1.57** | **0 (not measured)** | 1.20 | blocks, model |
| bandwidth_high, every band | at most 5 MHz | 4.85 | 4.16 | **5.34** | 6.21 | blocks, model |
| phase_margin, every band | at least 55 degrees | **49.96** | 60.76 | **0 (not measured)** | 54.6 | blocks, model |
| bandwidth_mid_low, every band at vt_hold (own row) | at least 2 MHz | 3.49 | 2.80 | 4.07 | | blocks, model |
| phase_margin_mid, every band at vt_hold (own row) | at least 55 degrees | 65.4 | 67.0 | 63.1 | | blocks, model |
| tuning_peak_margin, peak above vt_high (own row) | at least 0.1 V | **-0.154** | **-0.012** | **-0.240** | | blocks, extracted bank |
| fine_range_all_bands, each side of vt_hold (own row) | at least 65 MHz | **48.3** | **43.3** | **49.3** | | blocks, extracted bank |
| vtune_capacitance, C2 and the worst band's load (own row) | at most 500 fF | 479.6 | **511.8** | 448.1 | | blocks, extracted bank |
| bank_dnl, code steps at vt_hold (own row) | at most 0.2 | **0.74** | **0.37** | **1.27** | | blocks, extracted bank |
| tuning_settled, 10 ns points against 30 ns (own row) | at most 0.5 MHz | 0.25 | 0.06 | 0.19 | | blocks, extracted bank |
| filter_phase_margin, band 8 at vt_hold (own row) | at least 55 degrees | 66.0 | 68.3 | 64.9 | | filter, model |
| cold_start, reset to lock flag | at most 20 us | 14.18 | 14.34 | 14.51 | 14.66 | blocks, model with the RTL |
| reference_spur (stretch -45) | at most -42 dBc | -70.0 | -79.4 | -67.0 | -65.4 | pump, extracted bank (tt from one `signoff sim` on the sources of this commit) |
| static_phase_error, 10 samples at tt | at most 50 ps | **8.5 to 51.6** | | | 60.1 | pump, extracted bank |
| duty_cycle | 47 to 53% | 50.00 | 50.00 | 50.00 | 50.00 | buffer, extracted bank |
| duty_cycle_mismatch, 10 samples at tt | 47 to 53% | 49.89 to 50.72 | | | 49.47 | buffer, extracted bank |
| power in lock, buffer and logic included (stretch 20) | at most 36 mW | 11.51 | 11.33 | 11.98 | 11.47 | loop, transistor run plus the logic's estimate, one `signoff sim` a corner on the sources of this commit |
| lock_typical, lock_every_corner | at most 50 ps | 25.8 | 27.5 | 23.4 | 28.2 | loop, settling run, the same runs |
| model_agreement, first ten cycles | at most 20% of the step | 4.0 | 3.8 | 10.1 | 10.2 | loop, model against transistors, the same runs |
| logic_bench, failed checks | 0 | 0 (6 listed misses) | | | | logic, model with the RTL, one `signoff sim` on the sources of this commit |
| logic_reset, unknown outputs | 0 | 0 | | | | logic, Icarus |
| logic_route, route violations | 0 | 0 | | | | flow, routed controller |
| logic_slack_slow, logic_slack_fast | at least 0 ns | 0.337, 0.134 | | | | flow, routed controller with a 5% derate, one `signoff sim` on the sources of this commit |
| oscillator_stress, top bias code | at most 1.89 V | 1.80 | 1.71 | 1.89 | 1.89 | osc, extracted bank |
| amplitude_margin (own row) | at least 2 codes | 22 | 12 | 31 | 16 | osc, extracted bank |
| bank_overlap, code step over the varactors' swing | at most 1 | 0.431 | 0.385 | 0.474 | 0.285 (bench bank on the schematic) | bank, extracted bank |

Figures in bold miss their limit and stand in `signoff/pending`, with the records of their attempts in `doc/failures.md`. The drawn bank adds 13 to 21 fF to the tank, so the coils were scaled by 0.922 to re-centre it, and its varactor nodes cut the varactors' swing by a fifth.

Bench blocks measures every band at five static points of the loaded tank (vtune 0.4 V, vt_hold and 0.12 V either side of it, and 1.4 V), and bands 0 and 15 also every 0.1 V from vt_hold + 0.12 V up to 1.4 V, where the tank peaks. Each point is its own 10 ns run from its own operating point with the band fixed, so a point has no sweep direction, and its frequency is the end value of its settling tail. Once a corner the two smallest-amplitude points run three times longer, and the difference is the row tuning_settled. `doc/tuning_tt.png` shows the points at tt. The tank's frequency peaks at 1.21 V in bands 0 and 15 at tt, below vt_high (1.367 V), and falls above it, so tuning_peak_margin misses at every corner. The steps between adjacent codes at vt_hold run +31.8 to +66.1 MHz at tt, every one positive, with the bit-3 carry from code 7 to 8 the largest (bank_dnl). The search residual, half the largest step plus one count of 26.04 MHz, is +-59 MHz at tt, more than the 48 MHz of fine range left above vt_hold in the worst band.

The loop model judges a band only where its tank was measured. A gain is the secant of the two measured points around the judged vtune, a vtune on a measured point is judged on both secants beside it, and a point beyond the measured span fails and says so. Mid-range is vt_hold, judged in every band. The lock point and the ends of the search residual are judged in every band that reaches 5.0 GHz, and a residual end that the fine range cannot reach is judged at the comparator threshold that the loop rails against. Each band takes its own varactor load from the bank-only load deck, which now reads 185 to 193 fF with under 1 fF between neighbouring bands (it had read 96 to 218 fF, design review G4). At tt the residual's top end in band 7 rails at vt_high on the secant from 0.913 to 1.4 V (62.6 MHz/V), which gives bandwidth_low and phase_margin. At ff_cold vt_high is 1.432 V, above the measured 1.4 V, so the residual's top end in bands 9 to 11 fails as not measured. bandwidth_high misses at ff_cold in band 0 at vt_hold (288 MHz/V), a band that does not reach 5.0 GHz there. The same shortfall of fine range makes six drift cases of the logic bench listed misses (drift_hold). The spur is at pump code 01, with -69.0 dBc at tt as the worst of the four codes. The lock flag needs in_window for 192 reference cycles (LOCKCFG 96), because with the plan's 128 the flag rose at ss_hot while the model's phase error was still 51.4 ps.

The loop rows come from bench loop, which runs two simulations at each corner, because the whole loop on transistors takes longer than 30 minutes a corner (bench loop_full, below). The settling run keeps the bias, detector, pump and filter on transistors and replaces the oscillator and dividers by a phase model fitted to the transistor tank at that corner, with the vtune load that the bank's varactors present at the lock point. It lasts 1.2 us, and the bench fails where the error still drifts by more than 5 ps over the last 32 cycles. The transistor run simulates every analog block for ten reference cycles after the same step and must show the divider's count of 32, a correction of the right sign and amp_ok rising and staying high, or the bench fails. The bench trims the bias code itself on the loaded tank, reading amp_ok, as a two-run bracket around the code it expects at the corner. It finds the band and the lock vtune from static points of the loaded tank (vtune and codes held at DC, 16 ns each), so the operating point settles the varactor bodies before the first cycle.

| Corner | Bias code | Band, pump code | vtune at 5.0 GHz | Kvco beside the lock point | Varactor load | Transistor run, first to tenth error | Drift, last 32 cycles | Bench time, CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 11 | 7, 01 | 0.893 V | 224 MHz/V | 168 fF | 274 to 90 ps | 0.2 ps | 7.0 min, 12.7 CPU-min |
| ss_hot | 22 | 3, 01 | 0.936 V | 225 MHz/V | 174 fF | 274 to 105 ps | 1.7 ps | 7.0 min, 12.5 CPU-min |
| ff_cold | 1 | 10, 01 | 0.652 V | 244 MHz/V | 222 fF | 275 to 109 ps | 0.0 ps | 7.7 min, 13.8 CPU-min |

These come from one `signoff sim` of bench loop a corner on the sources of this commit (2026-12-22, three corners side by side). Since the load deck was mended the varactor load at the lock point reads 168 to 222 fF, up from 142 to 189 fF; the lock errors moved by under 0.1 ps and model_agreement by under 0.4 points against the CI run of cdc9efd. The static points read the loaded tank about 1.2 MHz below the whole top at the same vtune. The analog power at tt is 10.21 mW, and the logic adds 1.30 mW, estimated from bench loop's own Yosys run of reuna_ctrl on the tt Liberty (1,243 cells, a 0.1 data activity, no clock tree). The routed controller's power report gives 3.08 mW at the typical corner with OpenSTA's default activity and its clock tree (bench flow).

The whole loop on transistors at tt is bench loop_full (`make loop-full`), outside CI. It was run once on the extracted bank, on a tree whose secondary coil had Q 12 (not landed, because the oscillator then fails to start at ss_hot, pending coil_q), at bias code 18, band 6 and vtune 0.765 V: its worst error over the last 32 cycles was 5.35 ps, with 0.41 ps of drift. The loop deck took 35.6 minutes and the bench 42.5 CPU-minutes. The settling run of bench loop on the same tree gave 24.0 ps, because its behavioural feedback edge is faster than the divider's and passes the detector's input buffer about 18 ps sooner (pending settling_fidelity). Before the bank was drawn, loop_full gave 2.3 ps against that tree's settling run of 17.6 ps.

The controller sets pump code 01 in every band outside manual mode. On the settled curves the gain at 5.0 GHz is 174 to 264 MHz/V in every band with no trend in the band, so the code no longer follows the band (design review G5). Bench blocks prints each code's bandwidth over every band's lock point. Over the three corners code 01 keeps the lock points inside 2.98 to 4.64 MHz with at least 62.1 degrees, while code 00 reaches only 2.04 MHz at ss_hot and code 10 reaches 6.25 MHz at ff_cold.

The controller goes through the kit's stock OpenROAD flow on sky130hd at 78.125 MHz (`flow/`, bench flow): 1,610 cells on a 33,868 um² core, routed with no violation, with 0.337 ns of worst slack at the slow corner and 0.134 ns at the fast corner, both with a 5% derate (one `signoff sim` of bench flow on the sources of this commit). The flow's `make lvs` fails as installed and is left out (`flow/README.md`).

Four faults are planted as patches in `tests/faults/`. `signoff run` applies each to a copy of the project and reruns the row it names at every corner, and the row must fail.

| Fault | Configuration | What it damages | Row that catches it |
|---|---|---|---|
| filter_resistor_half | reuna | the filter resistor drawn at half its length | filter_phase_margin, band 8 at vt_hold (bench filter, model) |
| replica_segment_swapped | reuna | the pump replica's larger up segment driven from the smaller segment's gate line | pump_match (bench cp, schematic) |
| band_search_reversed | reuna | the band search's comparison reversed | logic_bench |
| bank_switch_half | bank | bit 3's switch drawn with four fingers instead of eight | LVS of the drawn bank |

The specification's rows bandwidth_low and phase_margin fail without any fault, so the filter fault is aimed at the project's own row filter_phase_margin of bench filter, which takes about a CPU-minute a corner. The bench trims the bias, reads the oscillator's gain from two static points of the loaded tank at band 8, 50 mV either side of vt_hold, takes the varactors' load from the bank alone driven at that swing, measures R, C1 and C2 from the filter's impedance and the pump's currents at code 01, and runs the loop model. One `signoff sim` of it at each corner gave 66.0, 68.3 and 64.9 degrees at tt, ss_hot and ff_cold, and 49.2 degrees at tt with the fault. The own rows bandwidth_mid_low and phase_margin_mid (every band at vt_hold, bench blocks) hold the mid-range part of each specification row, and are met at every corner.

Bench osc trims as a two-run bracket around the lowest code that it expects at the corner (amp_ok at that code, none one code lower), with the full search only where the bracket fails, and reads each code one logic clock after a step down from the code above, as its earlier staircase of all 32 codes did. Its figures, on the extracted bank, from one `signoff sim` of the bracket deck at each corner, are the following:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| lowest bias code with amp_ok, band 8 | 9 | 19 | 0 |
| codes above it (row amplitude_margin, at least 2) | 22 | 12 | 31 |
| stress, largest terminal or gate-to-bulk voltage at the top code (row oscillator_stress, at most 1.89 V) | 1.80 V | 1.71 V | 1.89 V |
| core power at the run code, one above the lowest | 1.42 mW | 1.98 mW | 1.18 mW |
| frequency drift from 1.71 to 1.89 V, codes and vtune frozen | -31.1 MHz | -26.1 MHz | -27.0 MHz |
| ngspice time of the bench, one thread | 1.55 min | 1.36 min | 1.19 min |

The oscillator's phase noise, the book's noise factor F (5.36 dB at tt, with Rin 504 ohm and A0 2.29), the impulse sensitivity function from 20 charge kicks and the pump's noise over its 0.40 ns reset overlap are in `doc/phase_noise_tt.png`, from `make noise` on the schematic bank; it was not rerun with the extracted bank. Every jitter figure is an estimate.

## Oscillator and bank

The netlist `spice/osc_core.sp` holds exactly this core:

| Part | Devices | Note |
|---|---|---|
| lower pair M1, M2 | nfet_01v8, 12 um / 0.15 um, sources on vss | gates on the secondary ends, drains on the primary ends |
| upper pair M3, M4 | nfet_01v8, 48 um / 0.15 um | gates on the secondary ends, sources on the primary ends, drains on the node `vd` |
| core supply `vd` | lvt nfet follower, gate at 0.77 VDD, 1.8 pF decoupling | a low-impedance supply, not a current source; it keeps the ff_cold swing under the gate rating |
| VB (secondary centre tap) | one-sixth replica of the upper-over-lower stack, fed with four times the 5-bit trimmed DAC current | the trim and the capped top code act on the core current through VB |
| primary capacitors | 300 fF MIM on each primary node | |

The follower and the primary capacitors go beyond the plan. doc/design_review.rst records why, and the findings of a review of that change.

The bank is the one drawn block. `layout/bank.tcl` places the kit's generated devices in Magic and paints the wires, with the s1 and s2 halves mirrored about the centre line and each bit's two capacitors side by side (`doc/bank_layout.png`, drawn by `layout/render.py`). `make layout` writes `build/layout/bank.gds`, which is never committed. `signoff run signoff/bank.toml` passes DRC (the kit's KLayout deck and Magic's full rules), LVS and a capacitance-only extraction at every corner, with the planted layout fault caught by LVS. The bank covers 5,215 um² (LVS run), and the extraction adds 255 fF of wiring capacitance. Every bench that holds the bank simulates that extraction, while the coils stay a pi model outside the drawn cell.

| Bank figure | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|
| bank_overlap, largest code step over the varactors' swing (at most 1) | 0.431 | 0.385 | 0.473 | bench bank, extracted |
| the same, schematic bank | 0.269 | 0.285 | 0.285 | bench bank, schematic |
| varactors' differential swing, vtune 0.4 to 1.4 V | 10.3 fF | 11.5 fF | 9.2 fF | bench bank, extracted |
| differential capacitance, code 0 to 15 | 45.5 to 101.6 fF | 48.9 to 113.5 fF | 42.4 to 90.2 fF | bench bank, extracted |

## CI time

CI runs `.ci/run`, which installs what it needs and runs `make test`, and prints its wall minutes, its CPU minutes (user and system time of every process it started) and the number of cores as its last lines. The plan's budget is 160 CPU-minutes in all, split by bench, and at most 35 minutes of wall time on 8 quiet cores. The fresh-clone `.ci/run` of cdc9efd (CI=true, an empty HOME, 8 cores and no other work) took 20.6 minutes and 142.3 CPU-minutes, by GNU time around the script, because that commit's closing lines printed 0.0 CPU-minutes (the shell's `times` ran in a subshell there). The spec check took 18.1 minutes and the faults 2.2. The next commit's fresh-clone `.ci/run`, of 0458d7e as the landing runs it, printed 18.6 wall minutes and 126.3 CPU-minutes on 8 cores in its own closing lines.

Every bench that runs several simulations prints `cpu_minutes` beside `bench_minutes`, and the ngspice decks print their own run's CPU time from `bench/ngspice_cpu.py`. A bench starts at most a quarter of the cores in parallel runs of its own, and one on two cores, because the sign-off tool already runs one bench a core. The load still reached 12 on 8 cores in that run, and a bench measured alone takes about a fifth less CPU than beside the others.

| Bench | CPU-minutes, CI run of 34f061f (`make cpu`) | Budget line |
|---|---|---|
| blocks | 16.0, 15.7 and 16.6 at tt, ss_hot and ff_cold (tuning 11.0, 10.7 and 11.7) | 17 a corner, tuning 13 |
| loop | 13.8, 13.4 and 14.1 | 18 a corner |
| pump, corner runs | 2.47, 2.47 and 2.44 | 3 a corner |
| pump, ten samples at tt | 0.46 to 0.53 each | 1.2 a sample |
| osc | 1.64, 1.48 and 1.32 | 3 a corner |
| filter | 1.06, 1.04 and 0.97 | none: paid for by the cuts in blocks and loop |
| logic and flow | 1.74 and 6.75, 8.5 in all (**over**) | 8 |
| ampdet, cml_div2, div16, cp, buffer | 16.2 in all: ampdet 0.89 to 0.94 a run in six runs, the buffer 0.54 to 0.61 a run in 13 runs (**over**) | 8 in all |
| faults, bank sign-off, unit tests, layout | the rest | 10 and 1 |

The fresh-clone `.ci/run` of 34f061f (CI=true, an empty HOME, 8 cores) printed 19.6 wall minutes and 140.4 CPU-minutes, inside the plan's 160. Two lines are over and stand in `signoff/pending` (cpu_budget_lines). Bench blocks came back under its line once one operating point a corner seeded every static point's own (the design failures, section CI time and landings).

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
