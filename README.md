# Reuna

Reuna is a 5.0 GHz integer-N charge-pump PLL for the transmitter of a 10 Gb/s half-rate serial link, on SKY130 at 1.8 V. It multiplies a 156.25 MHz reference by 32. The oscillator is a switching current-source LC oscillator (the book on RF CMOS oscillators, section 6.3): a lower cross-coupled NMOS pair, an upper NMOS pair that switches as a current source in place of a tail, and a 1:2 step-up transformer whose passive gain covers most of the loop gain. A 4-bit MIM bank tunes coarsely and pfet_01v8 varactors tune finely. Every analog block is a hand-written SPICE subcircuit on the kit under `$PDK_ROOT`, one block a file under `spice/`.

```
 ref_in ─►pfd──up/dn──►cp──►lpf──vtune──┐        xfmr (pi model, not drawn)
   │       ▲   in_window  vt_low/high   ▼          ┌──────────────┐
   │       │ fb 156.25 MHz        bank (4-bit MIM + AC-coupled pfet varactor)
   │       │                            │          │              │
   │   div16 (4 × tspc_div2)◄─cml_div2◄─┴─osc_core─┴──► cml_buf ──► clk_p/clk_n
   │                                      ▲   ▲                     (serializer
   ▼                                      │   │                      clock input)
 tspc_div2 ──► clk_logic 78.125 MHz    bias  ampdet ──► amp_ok
```

The controller (start-up sequencer, bias trim, band search, lock detection, modes and registers), the real-number models, the loop model with its noise budget, the drawn bank and the datasheet are not built yet. `signoff/pending` lists them with every row that is not met.

## Results

Every figure below is from the schematic, since no block is drawn yet, and names the run that made it. The loop rows come from bench loop, which runs two simulations at each corner because the whole loop on transistors takes longer than 30 minutes a corner (35.5 minutes for the whole bench at tt, see below). The settling run keeps the bias, detector, pump and filter on transistors and replaces the oscillator and dividers by a phase model fitted to the transistor tank at that corner. The transistor run simulates every analog block for ten reference cycles after the same step and must show the divider's count of 32 and a correction of the right sign, or the bench fails.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| lock_typical, lock_every_corner: worst edge error over the last 32 reference cycles after a 300 ps step | at most 50 ps | 32.1 ps | 40.2 ps | 15.7 ps | bench loop, settling run |
| divider count and correction over ten cycles after the step | 32, error falling | 32, 274 to 124 ps | 32, 274 to 126 ps | 32, 274 to 127 ps | bench loop, transistor run |
| power in lock, analog blocks only (the logic's share comes with the logic) | at most 36 mW (stretch 20) | 9.5 mW | 9.1 mW | 10.1 mW | bench loop, transistor run |
| duty cycle at the serializer input, oscillator and buffer on transistors | 47 to 53% | 50.00% | 50.00% | 50.00% | bench buffer |
| duty cycle with 10 fixed-seed mismatch samples | 47 to 53% | 49.29 to 50.59% | | | bench buffer |
| closed-loop bandwidth and phase margin at tt | 2 to 5 MHz, at least 55 degrees | 3.0 MHz, 64.6 degrees | | | `model/loop.py`, model, with Kvco 253 MHz/V from bench loop and Icp 101 uA from bench cp |

The whole loop on transistors was also run once at tt for 0.8 us (`make loop-full`, outside CI, on this oscillator cut, with an earlier version of the bench that used ngspice's KLU solver): its worst edge error over the last 32 cycles was 42.7 ps against the settling run's 32.1 ps, its analog power 9.5 mW, and it took 28.6 minutes of one core for the loop simulation and 35.5 minutes for the whole bench. The transistor loop settles more slowly than the fitted model because the tank's frequency drifts by about 1 MHz over the first half microsecond, which the 25 ns probes that fit the model do not see. A run on the first oscillator cut with the pump at 200 uA gave 25.3 ps in 38.9 minutes.

The tuning, jitter, spur, static phase error, cold start, bandwidth over every band, model agreement and logic rows are open in `signoff/pending`, with the reason for each. The second cut of the oscillator meets its stress bound (1.82 V at ff_cold, top code, against 1.89 V), covers 4.9 to 5.1 GHz at every corner with at least 95 MHz of overlap between bands, and gives at least 66 MHz of fine range on each side of vt_hold (bench osc). Its Kvco peaks near 300 MHz/V at vt_hold, so the loop runs the pump at code 00 (101 uA) to keep Icp times Kvco where the filter was sized.

The loop bench finds its own preset at each corner. It steps the band from code 8, with vtune at vt_hold and the pump held, until it reaches the band nearest 5.0 GHz, measures that band at three vtune values, and solves for the vtune of 5.0 GHz. An open-loop run shows where the feedback edges fall, and the reference is then placed 300 ps ahead of them. The oscillator bias code is the one that the oscillator bench's trim finds at the corner (18 at tt, 31 at ss_hot, 10 at ff_cold).

| Corner | Band | vtune at 5.0 GHz | Kvco (MHz/V) | Transistor run | Settling run | Whole bench |
|---|---|---|---|---|---|---|
| tt | 2 | 0.771 V | 253 | 3.0 min | 5.7 min | 15.7 min |
| ss_hot | 0 | 0.821 V | 250 | 3.2 min | 6.4 min | 17.0 min |
| ff_cold | 5 | 0.787 V | 237 | 4.1 min | 6.3 min | 18.7 min |

These times come from one `signoff run signoff/reuna.toml` on an 8-core machine with the three corners and the other benches running side by side; the spec check took 19.4 minutes of wall time in all. Over the first ten cycles the fitted settling run and the transistor run agree within 10.5 ps at tt, 3.7 ps at ss_hot and 14.5 ps at ff_cold. The fitted run settles faster than the transistor loop, so its figure is the optimistic one: the one whole transistor run at tt gave 42.7 ps.

## Set-up

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice 45, Python 3 with the packages in `requirements.txt`, and the sign-off command `signoff`, which is a tool that this project needs and does not contain. Only a run of `signoff run signoff/reuna.toml` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine two commands do the whole set-up and run:

| Command | What it does |
|---|---|
| `make` | runs the loop bench and the oscillator bench at tt, then draws `doc/tuning_tt.png` and `doc/lock_tt.png` (about 25 minutes) |
| `make test` | the unit tests of the project's own measurement code, then `signoff run signoff/reuna.toml`, then the pending list; this is what CI runs |

`make behavioural` runs the behavioural loop (`bench/loop_behavioural.sp`, ideal oscillator, divider, detector and pump around the planned filter) in a few seconds. `make loop CORNER=ss_hot` runs the loop bench at another corner, and `make loop-full` the whole loop on transistors for 0.8 us (about 45 minutes).

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `reuna.sp`, the analog top; `spice/gen/` holds the generators of `cp.sp`, `lpf.sp` and `pfd.sp` |
| `bench/` | a plain ngspice testbench a block, the loop bench `blocks.py`, its measurement code `pll_measure.py`, the serializer clock input stand-in `ser_load.sp` |
| `model/` | `loop.py`, closed-loop bandwidth and phase margin |
| `signoff/` | `reuna.toml`, the locked `reuna.limits.toml` and `pending` |
| `tests/` | unit tests of the measurement code, the loop model and the generators |
| `doc/` | the design review table, design failures and plots |
