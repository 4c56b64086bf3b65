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

## Results

Every figure below names the bench that made it and its source. The bank is drawn, and every bench that holds it (osc, buffer, blocks, pump, loop) simulates Magic's extraction of it, while every other block is its schematic. "Model" marks a figure that the loop model or the real-number models compute from block simulations at the same corner. Jitter is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The figures come from `.ci/run` in a fresh clone of commit cdc9efd (CI run of 2026-12-22, 20.6 minutes on 8 cores). Against the CI run of 474ea3b, the rows of bench pump and bench loop moved, because their oscillator points became static points of the loaded tank and the pump's lock runs are now placed either side of zero charge (`doc/failures.md`, CI time and landings); every other figure is the same to the printed digits. The rows of bench blocks (tuning to cold_start) come instead from one `signoff sim` of bench blocks a corner on the settled tuning curves of this tree, outside CI, because their curves changed after that CI run (below). The column "schematic bank" gives the figure of the same row before the bank was drawn (fresh-clone CI run of a259a59), where it moved.

| Row | Limit | tt | ss_hot | ff_cold | Schematic bank, worst | Bench, source |
|---|---|---|---|---|---|---|
| tuning_low, lowest frequency | at most 4.9 GHz | 4.568 | 4.367 | 4.778 | 4.719 | blocks, extracted bank |
| tuning_high, highest frequency | at least 5.1 GHz | 5.385 | 5.213 | 5.545 | 5.286 | blocks, extracted bank |
| band_overlap | above 0 MHz | 74.1 | 79.8 | 64.7 | 90.7 | blocks, extracted bank |
| random_jitter, 10 kHz to 100 MHz | at most 1.5 ps rms | 0.29 | 0.38 | 0.23 | 0.38 | blocks, model estimate |
| bandwidth_low, every band | at least 2 MHz | **0.44** | **1.26** | **0 (fold)** | 1.20 | blocks, model |
| bandwidth_high, every band | at most 5 MHz | 4.65 | 4.55 | **6.46** | 6.21 | blocks, model |
| phase_margin, every band | at least 55 degrees | **22.5** | 56.6 | **0 (fold)** | 54.6 | blocks, model |
| bandwidth_mid_low, every band at mid-range vtune (own row) | at least 2 MHz | 2.77 | 2.72 | **1.69** | | blocks, model |
| phase_margin_mid, every band at mid-range vtune (own row) | at least 55 degrees | 63.7 | 67.0 | **48.4** | | blocks, model |
| filter_phase_margin, band 8 at vt_hold (own row) | at least 55 degrees | 66.0 | 68.3 | 64.9 | | filter, model |
| cold_start, reset to lock flag | at most 20 us | 14.19 | 14.33 | 14.47 | 14.66 | blocks, model with the RTL |
| reference_spur (stretch -45) | at most -42 dBc | -70.1 | -79.4 | -67.0 | -65.4 | pump, extracted bank |
| static_phase_error, 10 samples at tt | at most 50 ps | **8.5 to 51.6** | | | 60.1 | pump, extracted bank |
| duty_cycle | 47 to 53% | 50.00 | 50.00 | 50.00 | 50.00 | buffer, extracted bank |
| duty_cycle_mismatch, 10 samples at tt | 47 to 53% | 49.89 to 50.72 | | | 49.47 | buffer, extracted bank |
| power in lock, buffer and logic included (stretch 20) | at most 36 mW | 11.51 | 11.33 | 11.98 | 11.47 | loop, transistor run plus the logic's estimate |
| lock_typical, lock_every_corner | at most 50 ps | 25.9 | 27.5 | 23.4 | 28.2 | loop, settling run |
| model_agreement, first ten cycles | at most 20% of the step | 4.2 | 4.1 | 10.4 | 10.2 | loop, model against transistors |
| logic_bench, failed checks | 0 | 0 (6 listed misses) | | | | logic, model with the RTL |
| logic_reset, unknown outputs | 0 | 0 | | | | logic, Icarus |
| logic_route, route violations | 0 | 0 | | | | flow, routed controller |
| logic_slack_slow, logic_slack_fast | at least 0 ns | 0.306, 0.114 | | | | flow, routed controller with a 5% derate |
| oscillator_stress, top bias code | at most 1.89 V | 1.80 | 1.71 | 1.89 | 1.89 | osc, extracted bank |
| amplitude_margin (own row) | at least 2 codes | 22 | 12 | 31 | 16 | osc, extracted bank |
| bank_overlap, code step over the varactors' swing | at most 1 | 0.431 | 0.385 | 0.474 | 0.285 (bench bank on the schematic) | bank, extracted bank |

Figures in bold miss their limit and stand in `signoff/pending`, with the records of their attempts in `doc/failures.md`. The drawn bank adds 13 to 21 fF to the tank, so the coils were scaled by 0.922 to re-centre it, and its varactor nodes cut the varactors' swing by a fifth. Bench blocks measures every band at five static points of the loaded tank (vtune 0.4 V, vt_hold and 0.12 V either side of it, and 1.4 V), each its own run from its own operating point with the band fixed, so a point has no sweep direction. Once a corner the two smallest-amplitude points run three times longer and agree within 0.18 MHz. The steps between adjacent codes at vt_hold run +31.8 to +66.1 MHz at tt, every one positive. The search residual, half the largest step plus one count of 26.04 MHz, is +-59 MHz at tt, more than the 49 MHz of fine range left above vt_hold in the worst band, so a residual at the top end leaves the loop where the varactors' C-V flattens, or at ff_cold folds. The loop model fails a point of negative gain, takes its vtune window from the comparator thresholds measured at the corner, and gives each band its own varactor load (96 to 218 fF). With these, bandwidth_high and the two mid-range rows also miss at ff_cold, where the window's middle (0.922 V) lies between the static points at 0.89 and 1.4 V (design review H1 and H8). The same shrinking makes six drift cases of the logic bench listed misses (drift_hold). The spur is at pump code 01, with -69.0 dBc at tt as the worst of the four codes. The lock flag needs in_window for 192 reference cycles (LOCKCFG 96), because with the plan's 128 the flag rose at ss_hot while the model's phase error was still 51.4 ps.

The loop rows come from bench loop, which runs two simulations at each corner, because the whole loop on transistors takes longer than 30 minutes a corner (bench loop_full, below). The settling run keeps the bias, detector, pump and filter on transistors and replaces the oscillator and dividers by a phase model fitted to the transistor tank at that corner, with the vtune load that the bank's varactors present at the lock point. It lasts 1.2 us, and the bench fails where the error still drifts by more than 5 ps over the last 32 cycles. The transistor run simulates every analog block for ten reference cycles after the same step and must show the divider's count of 32, a correction of the right sign and amp_ok rising and staying high, or the bench fails. The bench trims the bias code itself on the loaded tank, reading amp_ok, as a two-run bracket around the code it expects at the corner. It finds the band and the lock vtune from static points of the loaded tank (vtune and codes held at DC, 16 ns each), so the operating point settles the varactor bodies before the first cycle.

| Corner | Bias code | Band, pump code | vtune at 5.0 GHz | Kvco beside the lock point | Varactor load | Transistor run, first to tenth error | Drift, last 32 cycles | Bench time |
|---|---|---|---|---|---|---|---|---|
| tt | 11 | 7, 01 | 0.893 V | 224 MHz/V | 142 fF | 274 to 90 ps | 0.2 ps | 11.7 min |
| ss_hot | 22 | 3, 01 | 0.936 V | 225 MHz/V | 147 fF | 274 to 105 ps | 1.7 ps | 11.6 min |
| ff_cold | 1 | 10, 01 | 0.652 V | 244 MHz/V | 189 fF | 275 to 109 ps | 0.0 ps | 12.1 min |

These come from the same CI run of cdc9efd. The static points read the loaded tank about 1.2 MHz below the whole top at the same vtune, so the preset vtune sits 5 to 9 mV above the whole-top probes' of the CI run of 474ea3b, and the tenth error of the transistor run is 9 to 20 ps smaller. The analog power at tt is 10.21 mW, and the logic adds 1.31 mW, estimated from bench loop's own Yosys run of reuna_ctrl on the tt Liberty (1,243 cells, a 0.1 data activity, no clock tree). The routed controller's power report gives 3.08 mW at the typical corner with OpenSTA's default activity and its clock tree (bench flow).

The whole loop on transistors at tt is bench loop_full (`make loop-full`), outside CI. It was run once on the extracted bank, on a tree whose secondary coil had Q 12 (not landed, because the oscillator then fails to start at ss_hot, pending coil_q), at bias code 18, band 6 and vtune 0.765 V: its worst error over the last 32 cycles was 5.35 ps, with 0.41 ps of drift. The loop deck took 35.6 minutes and the bench 42.5 CPU-minutes. The settling run of bench loop on the same tree gave 24.0 ps, because its behavioural feedback edge is faster than the divider's and passes the detector's input buffer about 18 ps sooner (pending settling_fidelity). Before the bank was drawn, loop_full gave 2.3 ps against that tree's settling run of 17.6 ps.

The controller's pump code follows the band (code 0 for bands 0 to 2, 1 for 3 to 10, 2 for 11 to 15), because Kvco rises with the band's frequency.

The controller goes through the kit's stock OpenROAD flow on sky130hd at 78.125 MHz (`flow/`, bench flow): 1,665 cells on a 34,628 um² core, routed with no violation, with 0.306 ns of worst slack at the slow corner and 0.114 ns at the fast corner, both with a 5% derate. The flow's `make lvs` fails as installed and is left out (`flow/README.md`).

Four faults are planted as patches in `tests/faults/`. `signoff run` applies each to a copy of the project and reruns the row it names at every corner, and the row must fail.

| Fault | Configuration | What it damages | Row that catches it |
|---|---|---|---|
| filter_resistor_half | reuna | the filter resistor drawn at half its length | filter_phase_margin, band 8 at vt_hold (bench filter, model) |
| replica_segment_swapped | reuna | the pump replica's larger up segment driven from the smaller segment's gate line | pump_match (bench cp, schematic) |
| band_search_reversed | reuna | the band search's comparison reversed | logic_bench |
| bank_switch_half | bank | bit 3's switch drawn with four fingers instead of eight | LVS of the drawn bank |

The specification's rows bandwidth_low and phase_margin fail without any fault, so the filter fault is aimed at the project's own row filter_phase_margin of bench filter, which takes about a CPU-minute a corner. The bench trims the bias, reads the oscillator's gain from two static points of the loaded tank at band 8, 50 mV either side of vt_hold, takes the varactors' load from the bank alone driven at that swing, measures R, C1 and C2 from the filter's impedance and the pump's currents at code 01, and runs the loop model. One `signoff sim` of it at each corner gave 66.0, 68.3 and 64.9 degrees at tt, ss_hot and ff_cold, and 49.2 degrees at tt with the fault. The own rows bandwidth_mid_low and phase_margin_mid (every band at mid-range vtune, bench blocks) hold the mid-range part of each specification row. They are met at tt and ss_hot and, since the settled tuning curves, missed at ff_cold, where they stand in `signoff/pending`.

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

## CI time

CI runs `.ci/run`, which installs what it needs and runs `make test`, and prints its wall minutes, its CPU minutes (user and system time of every process it started) and the number of cores as its last lines. The plan's budget is 160 CPU-minutes in all, split by bench, and at most 35 minutes of wall time on 8 quiet cores. The fresh-clone `.ci/run` of cdc9efd (CI=true, an empty HOME, 8 cores and no other work) took 20.6 minutes and 142.3 CPU-minutes, by GNU time around the script, because that commit's closing lines printed 0.0 CPU-minutes (the shell's `times` ran in a subshell there). The spec check took 18.1 minutes and the faults 2.2. The next commit's fresh-clone `.ci/run`, of 0458d7e as the landing runs it, printed 18.6 wall minutes and 126.3 CPU-minutes on 8 cores in its own closing lines.

Every bench that runs several simulations prints `cpu_minutes` beside `bench_minutes`, and the ngspice decks print their own run's CPU time from `bench/ngspice_cpu.py`. A bench starts at most a quarter of the cores in parallel runs of its own, and one on two cores, because the sign-off tool already runs one bench a core. The load still reached 12 on 8 cores in that run, and a bench measured alone takes about a fifth less CPU than beside the others.

| Bench | CPU-minutes, CI run of cdc9efd | Budget line | Alone, one `signoff sim` at tt |
|---|---|---|---|
| blocks | 10.5, 9.8, 11.2 at tt, ss_hot, ff_cold | 14 a corner | 8.3 |
| loop | 16.2, 16.2, 16.8 | 18 a corner | 13.1 |
| pump, corner runs | 3.3, 3.4, 3.3 (**over**) | 3 a corner | 2.4 |
| pump, ten samples at tt | 0.55 to 0.82 each, 6.8 in all | 1.2 a sample | |
| osc | at most 3.1, 2.8, 2.5 (its own elapsed time, one thread) | 3 a corner | 1.4 |
| filter | 1.3, 1.3, 1.1 | none: paid for by the cuts in blocks and loop | |
| logic and flow | 2.0 and 7.6 (**over**) | 8 | |
| ampdet, cml_div2, div16, cp, buffer | not printed in that run; about 18 from their runs alone (ampdet 1.1 a run at two temperatures, buffer 0.6 a run in 13 runs) (**over**) | 8 in all | |
| faults, bank sign-off, unit tests, layout | the rest, under 8 | 10 and 1 | |

Three lines are over and stand in `signoff/pending` (cpu_budget_lines), while the total and the wall time are inside the budget.

## Set-up

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice 45, Icarus Verilog 13, Verilator 5.046, Yosys with read_slang, Magic, Netgen, KLayout, OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with the packages in `requirements.txt`, and the sign-off command `signoff`, which is a tool that this project needs and does not contain. Only a run of `signoff run` whose last line reads SIGNOFF PASS is signed off, on `signoff/bank.toml` (the drawn bank) and on `signoff/reuna.toml` (the whole IP). SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

On a fresh machine two commands do the whole set-up and run:

| Command | What it does |
|---|---|
| `make` | installs the Python packages, runs the closed loop (bench loop) and bench blocks at tt, draws `doc/tuning_tt.png` and `doc/lock_tt.png`, and prints the rows that missed; a missed row does not stop it, and only a bench that cannot run does (13.5 minutes and 23.9 CPU-minutes in a fresh clone of eb55abf with an empty HOME, on 8 cores with two other benches running beside it) |
| `make test` | installs the Python packages, runs the unit tests of the project's own measurement code, then `make layout`, `signoff run signoff/bank.toml` and `signoff run signoff/reuna.toml`, then the pending list; this is what CI runs |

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
