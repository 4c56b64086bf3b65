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

Every figure below is from the schematic, since no block is drawn yet, and names the bench that made it. The blocks and pump figures come from `signoff run signoff/reuna.toml` in a fresh clone of this tree. The loop figures come from `signoff sim signoff/reuna.toml loop` made before the pump's up hold switch was widened and the loop decks got their 1 Gohm node shunts, and the duty and logic figures from `signoff sim` runs of the buffer and logic benches. "Model" marks a figure that the loop model or the real-number models compute from block simulations at the same corner. Jitter is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient.

| Row | Limit | tt | ss_hot | ff_cold | Bench, source |
|---|---|---|---|---|---|
| tuning_low, lowest frequency | at most 4.9 GHz | 4.503 | 4.296 | 4.719 | blocks, schematic |
| tuning_high, highest frequency | at least 5.1 GHz | 5.478 | 5.286 | 5.649 | blocks, schematic |
| band_overlap | above 0 MHz | 96.6 | 91 | 95.5 | blocks, schematic |
| random_jitter, 10 kHz to 100 MHz | at most 1.5 ps rms | 0.30 | 0.38 | 0.23 | blocks, model estimate |
| bandwidth_low, every band | at least 2 MHz | 2.50 | **1.20** | 2.22 | blocks, model |
| bandwidth_high, every band | at most 5 MHz | 4.93 | 4.11 | **6.21** | blocks, model |
| phase_margin, every band | at least 55 degrees | 63.0 | 55.7 | **54.6** | blocks, model |
| cold_start, reset to lock flag | at most 20 us | 14.66 | 14.30 | 14.52 | `bench/rnm.py cold-start` on the parameters that bench blocks fitted, model with the RTL |
| reference_spur (stretch -45) | at most -42 dBc | -67.7 | -74.0 | -65.4 | pump, schematic |
| static_phase_error, 10 samples at tt | at most 50 ps | **6.6 to 55.2** | | | pump, schematic |
| duty_cycle | 47 to 53% | 50.00 | 50.00 | 50.00 | buffer, schematic |
| duty_cycle_mismatch, 10 samples at tt | 47 to 53% | 49.47 to 50.30 | | | buffer, schematic |
| power in lock, buffer and logic included (stretch 20) | at most 36 mW | 11.46 | 11.15 | 12.00 | loop, schematic plus the logic's estimate |
| lock_typical, lock_every_corner | at most 50 ps | 17.6 | 23.9 | 23.4 | loop, settling run |
| model_agreement, first ten cycles | at most 20% of the step | 2.7 | 2.3 | 6.6 | loop, model against transistors |
| logic_bench, failed checks | 0 | 0 (4 listed misses) | | | logic, model with the RTL |
| logic_reset, unknown outputs | 0 | 0 | | | logic, Icarus |
| logic_route, logic_slack_slow, logic_slack_fast | 0, 0 ns, 0 ns | not built yet | | | flow |

In the fresh-clone `signoff run`, bench loop at ss_hot refused its transistor run because amp_ok was still low from start-up when the first reference edge came (the detector starts low until its first clocked decision, and the amplitude was 0.93 V against a threshold near 0.72 V). The bench now requires amp_ok to rise and never fall again; that check was tried on the refused run's waveform, and the loop bench was not rerun at ss_hot after it. Figures in bold miss their limit and stand in `signoff/pending` with the records of three attempts in `doc/failures.md`. The spur is at pump code 01, the code of band 8 where the pump bench measures Kvco, with -67.1, -71.6 and -64.1 dBc as the worst of the four codes. Without mismatch the static phase error is 10.4, 33.5 and 17.5 ps at tt, ss_hot and ff_cold. The four listed misses of the logic bench are drift cases from cold to hot, pending as drift_hold. The lock flag needs in_window for 192 reference cycles (LOCKCFG 96), because with the plan's 128 the flag rose at ss_hot while the model's phase error was still 51.4 ps.

The loop rows come from bench loop, which runs two simulations at each corner, because the whole loop on transistors takes longer than 30 minutes a corner (bench loop_full, below). The settling run keeps the bias, detector, pump and filter on transistors and replaces the oscillator and dividers by a phase model fitted to the transistor tank at that corner, with the vtune load that the bank's varactors present at the lock point. It lasts 1.2 us, and the bench fails where the error still drifts by more than 5 ps over the last 32 cycles. The transistor run simulates every analog block for ten reference cycles after the same step and must show the divider's count of 32, a correction of the right sign and amp_ok high, or the bench fails. The bench trims the bias code itself on the loaded tank, reading amp_ok.

| Corner | Bias code | Band, pump code | vtune at 5.0 GHz | Kvco | Varactor load | Transistor run, first to tenth error | Drift, last 32 cycles | Bench time |
|---|---|---|---|---|---|---|---|---|
| tt | 10 | 6, 01 | 0.790 V | 293 MHz/V | 120 fF | 274 to 62 ps | 0.4 ps | 25.0 min |
| ss_hot | 18 | 3, 01 | 0.902 V | 281 MHz/V | 112 fF | 274 to 65 ps | 1.1 ps | 28.8 min |
| ff_cold | 1 | 10, 01 | 0.788 V | 282 MHz/V | 121 fF | 274 to 66 ps | 0.1 ps | 33.9 min |

These come from one `signoff sim signoff/reuna.toml loop` per corner on an 8-core machine with other benches running beside it. The loop deck holds 565 MOS instances (737 device units); the pump went from 183 to 118 instances. The analog power at tt is 10.16 mW, and the logic adds 1.31 mW, estimated from bench loop's own Yosys run of reuna_ctrl on the tt Liberty (1,243 cells, a 0.1 data activity, no clock tree).

The whole loop on transistors at tt is bench loop_full (`make loop-full`), outside CI. On the previous oscillator cut it gave 42.7 ps after 0.8 us, with 46.1 minutes of ngspice in the loop deck, and its error was still drifting at the end. On this tree it was run once at tt for 1.2 us (`signoff sim signoff/reuna.toml loop_full --corner tt`, before the 1 Gohm node shunts and the wider up hold switch went in): its worst error over the last 32 cycles was 2.3 ps, with 0.4 ps of drift, against the settling run's 17.6 ps, and the error fell from 274 to 69 ps over the first ten cycles. The loop deck took 64.2 minutes of one core, so the two-run path stays at every corner.

The controller's pump code follows the band (code 0 for bands 0 to 2, 1 for 3 to 10, 2 for 11 to 15), because Kvco rises with the band's frequency. In the band that the search keeps, Kvco stays within 140 to 279 MHz/V at every corner, and the loop rows meet there. The bandwidth rows fail where a band far from the search's choice reaches 5.0 GHz at the foot of its C-V curve (ss_hot, band 1, 98 MHz/V) or runs at its steepest (ff_cold, bands 11 and 12).

Four faults are planted as patches in `tests/faults/`. `signoff run` applies each to a copy of the project and reruns the row it names at every corner, and the row must fail.

| Fault | Configuration | What it damages | Row that catches it |
|---|---|---|---|
| filter_resistor_half | reuna | the filter resistor drawn at half its length | phase_margin_mid, every band at mid-range vtune (model) |
| replica_segment_swapped | reuna | the pump replica's larger up segment driven from the smaller segment's gate line | pump_match (bench cp, schematic) |
| band_search_reversed | reuna | the band search's comparison reversed | logic_bench |
| bank_switch_half | bank | bit 3's switch drawn with four fingers instead of eight | LVS of the drawn bank |

The specification's rows bandwidth_low and phase_margin fail without any fault, so the filter fault is aimed at the project's own rows bandwidth_mid_low and phase_margin_mid. These hold the part of each row that is met, every band at mid-range vtune, and fail CI if it is ever missed.

The bench osc figures of the oscillator are the following:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| lowest bias code with amp_ok, band 8 | 7 | 15 | 0 |
| codes above it (row amplitude_margin, at least 2) | 24 | 16 | 31 |
| stress, largest terminal or gate-to-bulk voltage at the top code (row oscillator_stress, at most 1.89 V) | 1.80 V | 1.71 V | 1.89 V |
| core current at the trimmed code | 0.73 mA | 1.04 mA | 0.61 mA |
| secondary amplitude, code 0 to 31 | 0.50 to 1.36 V | 0.20 to 0.92 V | 0.89 to 1.79 V |
| frequency drift from 1.71 to 1.89 V, codes frozen | 14.3 MHz | 10.4 MHz | 21.1 MHz |

The oscillator's phase noise, the book's noise factor F (5.36 dB at tt, with Rin 504 ohm and A0 2.29), the impulse sensitivity function from 20 charge kicks and the pump's noise over its 0.40 ns reset overlap are in `doc/phase_noise_tt.png`, from `make noise`. Every jitter figure is an estimate.

## Set-up

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice 45, Icarus Verilog 13, Verilator 5.046, Yosys with read_slang, Magic, Netgen, KLayout, OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with the packages in `requirements.txt`, and the sign-off command `signoff`, which is a tool that this project needs and does not contain. Only a run of `signoff run` whose last line reads SIGNOFF PASS is signed off, on `signoff/bank.toml` (the drawn bank) and on `signoff/reuna.toml` (the whole IP). SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

On a fresh machine two commands do the whole set-up and run:

| Command | What it does |
|---|---|
| `make` | runs the closed loop (bench loop) and bench blocks at tt, then draws `doc/tuning_tt.png` and `doc/lock_tt.png` (about 50 minutes: in a fresh clone on a loaded 8-core machine the loop bench took 38 minutes, and bench blocks takes 8 to 17) |
| `make test` | the unit tests of the project's own measurement code, then `make layout`, `signoff run signoff/bank.toml` and `signoff run signoff/reuna.toml`, then the pending list; this is what CI runs |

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
| `bench/` | an ngspice testbench a block, `blocks.py` (bench blocks, loop and loop_full), `tank.py`, `pump.py`, `pump_fit.py`, `noise.py`, `rnm.py`, `logic.py` and the logic testbench, and the measurement code `pll_measure.py` |
| `signoff/` | `reuna.toml` and `bank.toml`, the locked `reuna.limits.toml` and `bank.limits.toml`, and `pending` |
| `tests/` | unit tests of the measurement code and the models, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet and its generator `datasheet.py`, the integration notes, the crossed corners, the design review table, design failures and plots |
