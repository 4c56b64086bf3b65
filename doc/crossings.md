# Crossed corners

The sign-off corners pair slow transistors with a hot die at low supply (ss_hot) and fast transistors with a cold die at high supply (ff_cold). The supply range (1.71 to 1.89 V) and the temperature range (-40 to 125 C) also allow the opposite pairings, and the kit's resistor and capacitor corners move apart from the transistor corner. These crossings are run once, outside CI, with each block's shortest bench, the drawn bank and the loop model. They are design checks and gate nothing.

| Crossing | Transistors | Supply | Temperature | res_high_po and MIM | What it stresses |
|---|---|---|---|---|---|
| slow_cold | ss | 1.71 V | -40 C | high | the least drive, start-up and the oscillator amplitude |
| fast_hot_low | ff | 1.71 V | 125 C | low | leakage, headroom and the largest bias currents |
| slow_passives_low | ss | 1.80 V | 27 C | low | bias currents set by resistors against slow devices |
| fast_passives_high | ff | 1.80 V | 27 C | high | small bias currents against fast devices |

The passive crossings are held at the nominal supply and temperature so that they show the resistor and capacitor corner alone.

## Running them

You run every crossing with one command:

```
make crossings
```

The target first redraws the bank (`make layout`), then runs three `signoff sim` commands. It exits with an error when any run fails or any row misses at a crossing, as it does on the present design.

| Run | Configuration | Benches | Folder |
|---|---|---|---|
| drawn bank | `bench/crossings_bank.toml` | bank | `build/crossings/bank/` |
| block benches | `bench/crossings.toml` | bias, osc, ampdet, cml_div2, div16, pfd, cp, buffer | `build/crossings/benches/` |
| loop model | `bench/crossings.toml` | blocks | `build/crossings/model/` |

Both configurations live in `bench/`, not in `signoff/`, so CI never runs them. `bench/crossings.toml` includes the locked limits of the IP and adds the four crossings as corners, so the specification's rows and the project's own block rows are judged at each crossing. `bench/crossings_bank.toml` does the same with the bank's limits. Each folder holds `spec/table.md` with the judged rows and one run folder per bench and crossing. The buffer runs without its mismatch samples (`--samples 0`). The bank is the extracted layout in every bench that holds it (bank, osc, buffer and blocks), and every other block is its schematic.

The block benches run three corners at a time (`-j 3`). The loop model runs one crossing at a time (`-j 1`), because bench blocks starts up to four ngspice processes of its own. On an 8-core machine shared with other runs the whole target took 52 minutes, of which bench blocks took 33.

## Results

Every figure below comes from one `make crossings` run on 21 December 2026 (04:08 to 05:00 UTC, 52 minutes), on the tree of commit b97237d with the two crossing configurations added. A row with a limit from the specification or from the project's own block rows is marked with that limit, and a figure with no row is given for comparison only. Figures in bold miss their limit.

### Drawn bank

Bench bank on the extracted bank (`bench/crossings_bank.toml`).

| Figure | Limit | slow_cold | fast_hot_low | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|
| bank_overlap, largest code step over the varactors' swing | at most 1 | 0.635 | 0.484 | 0.494 | 0.369 |
| smallest varactor swing over the codes, vtune 0.4 to 1.4 V | | 6.9 fF | 9.0 fF | 8.7 fF | 11.9 fF |
| differential capacitance, code 0 to 15 | | 47.4 to 111.5 fF | 43.2 to 89.6 fF | 43.2 to 89.4 fF | 47.2 to 114.3 fF |
| largest code step | | 4.37 fF | 4.33 fF | 4.29 fF | 4.40 fF |
| lowest Q | | 21.3 | 23.5 | 24.7 | 22.6 |

### Bias

Bench bias, schematic.

| Figure | Limit | slow_cold | fast_hot_low | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|
| oscillator bias current | | 12.5 uA | 34.7 uA | 28.7 uA | 15.2 uA |
| pump reference current | | 17.2 uA | 20.6 uA | 23.6 uA | 17.4 uA |
| vt_hold | | 0.597 V | 0.842 V | 0.760 V | 0.820 V |
| vt_hold replica offset | | -2.1 mV | -3.3 mV | -1.8 mV | -1.0 mV |
| start-up, en to vt_hold settled | | 806 ns | 168 ns | 158 ns | 202 ns |
| power | | 0.26 mW | 0.62 mW | 0.57 mW | 0.32 mW |

The bias currents follow res_high_po and temperature, and spread 2.8 to 1 between slow_cold and fast_hot_low. Start-up at slow_cold takes 806 ns, which is inside the controller's first wait of 80 clk_logic cycles (1.02 us) with 0.2 us to spare.

### Oscillator

Bench osc, schematic core with the extracted bank.

| Figure | Limit | slow_cold | fast_hot_low | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|
| oscillator_stress, largest device voltage at the top code | at most 1.89 V | 1.71 V | **1.946 V** | 1.876 V | 1.80 V |
| amplitude_margin, codes above the lowest with amp_ok | at least 2 | 10 | 31 | 31 | 12 |
| lowest bias code with amp_ok, band 8 | | 21 | 0 | 0 | 19 |
| secondary amplitude, code 0 to 31 | | 0.12 to 0.93 V | 0.99 to 1.44 V | 0.89 to 1.35 V | 0.17 to 1.14 V |
| core current at the running code | | 0.61 mA | 1.16 mA | 0.86 mA | 0.78 mA |
| core current at code 31 | | 0.76 mA | 2.09 mA | 1.55 mA | 1.02 mA |
| frequency drift from 1.71 to 1.89 V, codes frozen | | 9.9 MHz | 11.0 MHz | 3.7 MHz | 12.3 MHz |
| start-up | | 2.9 ns | 1.2 ns | 1.1 ns | 3.3 ns |

At fast_hot_low the top code drives the secondary to 1.44 V and a core device sees 1.946 V, 56 mV over the rating. A copy of the bench's stress step that prints every term, run once at fast_hot_low, shows that the largest is the secondary's peak to ground (1.946 V), which is the gate-to-bulk voltage of both core pairs. The secondary-to-primary gate-to-drain voltage reaches 1.873 V. With low-corner resistors the DAC current is large even at code 0, so at fast_hot_low and slow_passives_low the lowest code already gives amp_ok and the trim has no code left below it. The controller still starts every calibration at code 31, so the core passes through this stress at every start.

### Amplitude detector

Bench ampdet, schematic.

| Figure | Limit | slow_cold | fast_hot_low | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|
| amplitude_threshold, differential secondary amplitude at the flip | 650 to 950 mV | 714.6 mV | 791.4 mV | 676.2 mV | 823.4 mV |
| hysteresis | | 39.7 mV | 14.1 mV | 14.1 mV | 26.9 mV |
| bias current | | 12.5 uA | 34.8 uA | 28.8 uA | 15.2 uA |
| power | | 0.10 mW | 0.29 mW | 0.23 mW | 0.14 mW |

### Prescaler

Bench cml_div2, schematic, loaded by the TSPC chain.

| Figure | Limit | slow_cold | fast_hot_low | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|
| prescaler_divides, 4.5 to 5.5 GHz at 0.3 and 0.9 V input | 1 | 1 | 1 | 1 | 1 |
| smallest input that divides | | 0.07 V | 0.2 V | 0.2 V | 0.1 V |
| d2 duty cycle | | 55.8% | 49.9% | 57.0% | 48.7% |
| current | | 1.11 mA | 1.33 mA | 1.21 mA | 1.30 mA |
| current with en low | | 0.05 nA | 7.6 uA | 1.5 nA | 0.31 uA |

### Feedback divider

Bench div16, schematic.

| Figure | Limit | slow_cold | fast_hot_low | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|
| divider_ratio at 2.73 GHz | exactly 16 | 16 | 16 | 16 | 16 |
| reference divider ratio | | 2 | 2 | 2 | 2 |
| fb duty cycle | | 50.6% | 50.7% | 50.8% | 50.4% |
| clock to fb | | 566 ps | 412 ps | 508 ps | 384 ps |
| reference divider's dynamic-node droop in hold | | 2.2 mV | 90.2 mV | 2.7 mV | 3.4 mV |

### Phase detector

Bench pfd with the pump, schematic, at pump code 01.

| Figure | Limit | slow_cold | fast_hot_low | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|
| up and down overlap | | 0.530 ns | 0.387 ns | 0.502 ns | 0.344 ns |
| reset pulse | | 0.547 ns | 0.357 ns | 0.482 ns | 0.325 ns |
| up to down skew | | 21.4 ps | -1.8 ps | 2.2 ps | -3.2 ps |
| phase offset for zero charge, vtune 0.4 / 0.9 / 1.4 V | | 34.9 / 43.9 / 16.2 ps | 42.1 / 34.4 / -3.3 ps | 38.0 / 46.0 / 15.2 ps | 36.9 / 39.2 / 14.8 ps |
| in_window at 200 ps lag and lead | | 1, 1 | 1, 1 | 1, 1 | 1, 1 |

The static_phase_error row (50 ps) belongs to bench pump, which was not run here. Without mismatch the detector bench reads up to 46.0 ps at slow_passives_low, within 4 ps of that row's limit.

### Charge pump

Bench cp, schematic. The controller uses pump code 00 for bands 0 to 2, 01 for bands 3 to 10 and 10 for bands 11 to 15.

| Figure | Limit | slow_cold | fast_hot_low | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|
| pump_match, worst mismatch over vtune 0.4 to 1.4 V, code 01 | at most 2% | 0.35% | 1.74% | 0.29% | 0.11% |
| the same at code 00 | (2%) | 0.14% | **2.46%** | 0.15% | 0.07% |
| the same at code 10 | (2%) | 0.80% | 1.27% | 0.65% | 0.28% |
| the same, worst of the four codes | | 1.23% | 4.46% (code 11, 1.4 V) | 1.16% | 0.61% |
| pump current, code 00 / 01 / 10 / 11 | | 78 / 116 / 154 / 192 uA | 94 / 141 / 187 / 233 uA | 98 / 146 / 194 / 241 uA | 99 / 149 / 197 / 246 uA |
| leakage into vtune in hold | | 0.04 nA | **15.3 uA** | 4.1 nA | 1.08 uA |
| vt_low and vt_high flag thresholds | | 0.377, 1.308 V | 0.368, 1.282 V | 0.392, 1.369 V | 0.392, 1.363 V |
| capacitance on vtune | | 32.7 fF | 35.0 fF | 33.5 fF | 33.3 fF |

At fast_hot_low the pump leaks 15.3 uA into vtune with hold asserted, against 30 nA at tt in the sign-off run. On the filter's 13.3 pF that moves vtune by about 1.2 mV/ns, or about 17 MHz every 100 ns at 150 MHz/V, so the hold mode (CTRL hold, pump off and codes frozen) cannot keep the frequency at this crossing. This is arithmetic from the bench's figure, and no hold run was made. The pump_match limit applies to the code in the bench, 01, but code 00 is in use for bands 0 to 2 and misses 2% at vtune 0.4 V.

### Output buffer

Bench buffer, schematic with the extracted bank, oscillator at bias code 20 and band 7, no mismatch samples.

| Figure | Limit | slow_cold | fast_hot_low | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|
| duty_cycle at the serializer clock input | 47 to 53% | 50.00% | 50.00% | 50.00% | 50.00% |
| oscillator frequency | | 4.930 GHz | 5.146 GHz | 5.196 GHz | 4.886 GHz |
| secondary swing, single-ended | | 1.42 V pp | 2.87 V pp | 2.67 V pp | 1.78 V pp |
| differential swing at the latches | | 364 mV pp | 1239 mV pp | 818 mV pp | 660 mV pp |
| 20 to 80% rise | | 41.8 ps | 39.7 ps | 38.5 ps | 43.4 ps |
| buffer and load power | | 2.19 mW | 7.45 mW | 5.72 mW | 3.68 mW |

Note that at slow_cold bias code 20 lies one code under the lowest code with amp_ok, so this run shows the buffer below the amplitude that the trim would set.

### Tuning and loop model

Bench blocks: the oscillator, bias, pump, filter and detector on transistors with the extracted bank, then the loop model, the noise budget and the cold start with the controller. Rows named in the first column are the specification's, except bandwidth_mid_low and phase_margin_mid, which are the project's own and hold the part of bandwidth_low and phase_margin that is met at the sign-off corners. The rows bandwidth_low and phase_margin already stand open there. The two mid-range rows were added to `bench/crossings.toml` after the run, so `build/crossings/model/spec/table.md` does not judge them, and their values here are read from the bench's figures.

| Figure | Limit | slow_cold | fast_hot_low | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|
| bias code after the trim | | 26 | 1 | 1 | 22 |
| tuning_low, lowest frequency | at most 4.9 GHz | 4.455 GHz | 4.758 GHz | 4.783 GHz | 4.408 GHz |
| tuning_high, highest frequency | at least 5.1 GHz | 5.287 GHz | 5.471 GHz | 5.509 GHz | 5.286 GHz |
| band_overlap, smallest | at least 0 | 15.9 MHz | 35.8 MHz | 35.2 MHz | 66.2 MHz |
| fine range below and above vt_hold, worst band | | 32.0, 13.5 MHz | 39.0, 47.3 MHz | 41.8, 39.8 MHz | 55.9, 42.8 MHz |
| vt_hold | | 0.597 V | 0.842 V | 0.760 V | 0.820 V |
| frequency drift with supply, codes frozen | | -201 MHz/V | -132 MHz/V | -206 MHz/V | -171 MHz/V |
| frequency drift with temperature, codes frozen | | -0.70 MHz/C | -0.48 MHz/C | -0.59 MHz/C | -0.60 MHz/C |
| bandwidth_low, lowest bandwidth | at least 2 MHz | **0.565 MHz** | **0.623 MHz** | **1.027 MHz** | 2.030 MHz |
| bandwidth_high, highest bandwidth | at most 5 MHz | 3.388 MHz | 3.082 MHz | 3.948 MHz | 3.772 MHz |
| phase_margin, lowest | at least 55 deg | **32.9 deg** | **24.8 deg** | **35.0 deg** | 64.0 deg |
| bandwidth_mid_low, lowest bandwidth, every band at vtune 0.9 V | at least 2 MHz | **0.565 MHz** | 2.011 MHz | 2.137 MHz | 2.316 MHz |
| phase_margin_mid, lowest phase margin, every band at vtune 0.9 V | at least 55 deg | **32.9 deg** | **54.2 deg** | **53.8 deg** | 65.4 deg |
| random_jitter, estimate | at most 1.5 ps | 0.314 ps | 0.271 ps | 0.272 ps | 0.267 ps |
| cold_start, reset release to lock flag | at most 20 us | 13.97 us | 14.53 us | 13.75 us | 14.32 us |
| band and bias code at the lock flag | | 4, 26 | 8, 1 | 9, 1 | 4, 22 |
| bench time | | 10.3 min | 8.2 min | 7.5 min | 6.6 min |

At fast_hot_low and slow_passives_low the misses sit where they sit at the sign-off corners, at the residual ends of bands 10 and 11, which lie at or past vtune 1.4 V. Their mid-range part is also 0.8 to 1.2 degrees short, set by band 2 at pump code 00.

At slow_cold every tuning curve turns over inside the window. The frequency peaks at vtune 1.0 V for the bands with bit 1 set (2, 3, 6, 7, 10, 11, 14, 15) and at 1.1 to 1.2 V for the others, then falls by 14 to 28 MHz up to 1.4 V. At vtune 0.9 V the bands with bit 1 set have only 17 to 60 MHz/V, which sets the 0.565 MHz and 32.9 degrees. Above the peak the gain of the oscillator changes sign, so a loop that carries vtune past it would run away toward the vt_high flag (1.31 V at this crossing). No closed-loop run was made at the crossings. The model parameters of ff_cold and tt in `model/rnm/params/` (bench blocks, extracted bank) show the same fold on the bands with bit 1 set, but only 1 to 4 MHz deep and at 1.2 to 1.3 V, and those of ss_hot show none. The cold start at slow_cold still locks, on band 4 at vtune 0.747 V, about 0.35 V below that band's peak.

### Redrawn bank at slow_cold

The table above was run before the bank was redrawn with the tracking varactor. On the redrawn and re-centred tank, bench blocks was run once more at slow_cold alone (one `signoff sim` of `bench/crossings.toml` on the extracted bank, 2026-12-23). The other crossings and the other benches were not run again.

| Figure | Limit | slow_cold |
|---|---|---|
| bias code after the trim | | 29 |
| vt_hold, and the window vt_low to vt_high | | 0.659 V, 0.388 to 0.927 V |
| tuning_low, tuning_high | at most 4.9, at least 5.1 GHz | 4.434, 5.210 GHz |
| band_overlap, smallest | at least 0 | 131.8 MHz |
| fine range below vt_hold, worst band | at least 65 MHz (own row) | 78.0 MHz (band 15) |
| fine range above vt_hold, worst band | at least 65 MHz (own row) | **59.3 MHz** (band 14) |
| tuning peak above vt_high, trimmed code and far end | at least 0.1 V (own row) | +0.151 V, +0.121 V |
| bank_dnl | at most 0.2 (own row) | 0.042 |
| vtune_capacitance | at most 500 fF (own row) | 478.5 fF |
| tuning_settled | at most 0.5 MHz (own row) | 0.38 MHz |
| tracking range, below and above vt_hold_ref | at least 250 MHz (own row) | **239.3**, 284.8 MHz |
| bandwidth_low, bandwidth_high | 2 to 5 MHz | **1.29**, **8.44 MHz** |
| phase_margin, every band | at least 55 deg | 55.2 deg |
| bandwidth_mid_low, phase_margin_mid | at least 2 MHz, 55 deg | 6.49 MHz, 63.6 deg |
| random_jitter, estimate | at most 1.5 ps | 0.403 ps |
| cold_start | at most 20 us | 14.19 us |
| bench time | | 13.6 min, 23.4 CPU-min |

The curves no longer fold over inside the window: the peak sits at 1.08 V in band 15 and 1.18 V in band 0, 0.15 and 0.25 V above vt_high. The fine range above vt_hold is read on the secant from vt_hold + 0.12 V to 1.4 V, across the peak, so it reads low as at the sign-off corners.

## Summary of misses

| Crossing | Row or figure | Value | Limit | Bench |
|---|---|---|---|---|
| fast_hot_low | oscillator_stress | 1.946 V | at most 1.89 V | osc |
| fast_hot_low | pump leakage into vtune in hold | 15.3 uA | (30 nA at tt) | cp |
| fast_hot_low | pump mismatch at code 00, vtune 0.4 V | 2.46% | 2% (pump_match, at code 01) | cp |
| slow_cold | tuning curves turn over at vtune 1.0 to 1.2 V | Kvco 17 to 60 MHz/V at 0.9 V on 8 bands | | blocks |
| slow_cold | bandwidth_mid_low, phase_margin_mid | 0.565 MHz, 32.9 deg | 2 MHz, 55 deg | blocks |
| fast_hot_low, slow_passives_low | phase_margin_mid | 54.2, 53.8 deg | 55 deg | blocks |
| slow_cold, fast_hot_low, slow_passives_low | bandwidth_low, phase_margin | as above | 2 MHz, 55 deg | blocks |

Every other row holds at all four crossings.
