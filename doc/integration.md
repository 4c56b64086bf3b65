# Integrating Reuna

Reuna comes as two parts that you place side by side: the analog top `reuna` (`spice/reuna.sp`, hard IP on one 1.8 V supply) and the controller `reuna_ctrl` (`rtl/`, synthesisable SystemVerilog on clk_logic). You supply a 156.25 MHz reference, a reset and a register port, and you receive a 5.0 GHz differential clock for the serializer. The transformer is not part of the drawn IP. Its model in `spice/xfmr.sp` is what your coil must meet.

## Connecting the two parts

| Analog top pin | Controller port | Level | Note |
|---|---|---|---|
| `ref_in` | | 1.8 V CMOS, 156.25 MHz | your reference; it drives the detector and the reference divider |
| `clk_logic` | `clk_logic` | 1.8 V CMOS, 78.125 MHz | reference halved; runs whenever the reference runs, also in power-down |
| `fb` | `fb` | 1.8 V CMOS, 156.25 MHz in lock | feedback divider output |
| `amp_ok`, `in_window`, `vt_low`, `vt_high` | same names | 1.8 V CMOS, asynchronous | synchronised inside the controller |
| `band0` to `band3` | `band[3:0]` | 1.8 V CMOS | a higher code adds capacitance |
| `b0` to `b4` | `bias[4:0]` | 1.8 V CMOS | oscillator current code |
| `icp0`, `icp1` | `icp[1:0]` | 1.8 V CMOS | pump current code |
| `cal`, `hold`, `en` | same names | 1.8 V CMOS | filter held at vt_hold, pump off, analog enable |
| `clk_p`, `clk_n` | | CML, 0.82 V differential peak to peak, common mode 1.55 V (bench buffer, tt) | to the serializer's clock input |
| `vdd`, `vss` | | 1.8 V ±5%, ground | one supply for every block |

The controller's own ports (`rst_n`, `reg_addr`, `reg_wdata`, `reg_we`, `reg_rdata`, `lock`) go to your logic. The clock output is specified with the serializer input of `bench/ser_load.sp` as its load: four latch clock pairs behind 200 µm of metal2 on each side, which present 18 fF and 16.6 kΩ at 5 GHz at the buffer's pins (bench buffer, tt). A heavier load lowers the swing and slows the edges, and the duty cycle figures no longer apply.

## Start-up

Release `rst_n` once the reference runs. The controller then enables the analog blocks and calibrates without any register access. The times below are clk_logic cycles of 12.8 ns.

| Step | What happens | Time |
|---|---|---|
| Bias wait | bias block starts, oscillator at the top bias code, band 8, vtune held at vt_hold | 1.0 µs |
| Start | amp_ok must be high at the top code | 0.2 µs |
| Bias trim | binary search for the lowest bias code with amp_ok, plus MARGIN codes | 1.0 µs |
| Band search | binary search over the 16 bands, 192 clk_logic cycles of counting a step | 10.2 µs |
| Amplitude re-check | bias raised until amp_ok holds in the chosen band | 0.2 to 1.0 µs |
| Acquisition | cal released, then hold; the loop settles and the lock flag follows | about 2 µs, at most 4 µs |

The lock flag rises 14.2 to 14.8 µs after reset release at the three corners (row cold_start, the controller's RTL around the real-number models fitted at each corner, bench blocks on the extracted bank). The specification allows 20 µs. Wait for `lock` (or STATUS bit 0) before you start the serializer. If calibration fails, STATUS shows cal_fail and a reason, the lock flag stays low, and the codes stay where they were. Write recal, or clear and set enable, to try again.

## Modes

| Mode | How you set it | What it does |
|---|---|---|
| Normal | reset, then nothing | calibrate, lock, recalibrate by itself after a loss of lock (auto-recal on by default) |
| Power-down | CTRL enable = 0 | every analog block off except the reference divider, lock cleared, registers reachable |
| Hold | CTRL hold = 1 | pump off and codes frozen, so vtune drifts only by leakage; no recalibration; loss of lock is still flagged |
| Manual | CTRL manual = 1 | band and bias from the BAND and BIAS registers, pump code from ICP, no calibration |
| Recalibrate | write CTRL recal = 1 | trim and band search run again from the start step |

Note that the loop holds lock across temperature only within the fine range that the band search leaves. With codes frozen the tank drifts about -0.6 MHz/°C, so a lock made at one end of the temperature range may be lost at the other. Auto-recal then finds a new band, which disturbs the clock for about 15 µs. Where your link cannot accept that, recalibrate at a moment of your choosing.

## Registers

Writes take effect on the clk_logic edge where `reg_we` is high. `reg_rdata` is combinational from `reg_addr`. `rtl/README.md` gives every bit.

| Address | Name | Contents | Reset |
|---|---|---|---|
| 0 | CTRL | enable, recal, hold, manual, auto-recal | 0x11 |
| 1 | BAND | band in use; a write sets the manual band | 8 |
| 2 | BIAS | bias code in use; a write sets the manual bias | 31 |
| 3 | ICP | pump code in use, 1 in every band; a write overrides it in manual mode | 1 |
| 4 | STATUS | lock, sticky loss, cal_done, cal_fail, failure reason, no feedback, amp_ok | 0 |
| 5 | LOCKCFG | in_window run needed for lock, in clk_logic cycles | 96 |
| 6 | MARGIN | bias codes added after the trim | 1 |
| 7 | EVENTS | vt_low, vt_high, sticky reference stopped, sequencer state | 0 |

## Timing constraints of the controller

clk_logic (78.125 MHz) and fb (156.25 MHz) are asynchronous to each other. Use the constraints of `flow/reuna_ctrl.sdc`: every path between the two is bounded to 6.4 ns with `set_max_delay -ignore_clock_latency` and has no hold check, so that the ten bits of one Gray count reach the synchroniser in the same clk_logic cycle. Asynchronous clock groups would remove that bound. The `lock` output is the AND of a clk_logic flop and an fb-domain flop, so treat it as asynchronous in your logic.

## Real-number models in top-level verification

`model/rnm/` holds a real-number model of the analog top, `reuna_rnm`, with the pins of `spice/reuna.sp` less the supplies. Compile it with the controller and your bench, and name a parameter file of one corner at run time:

```
iverilog -g2012 -o sim.vvp rtl/*.sv model/rnm/*.sv your_bench.sv
vvp -n sim.vvp +params=model/rnm/params/tt.txt
```

The parameter files in `model/rnm/params/` are written by bench blocks from its own simulations at tt, ss_hot and ff_cold, with the extracted bank. `model/rnm/README.md` lists what each block model does and what it leaves out. The models stop or report an error where your top level misuses the IP:

| Assertion | What it guards |
|---|---|
| no unknown code or control on any clk_logic edge | band, bias, icp, cal, hold and en driven from reset on |
| vtune inside 0 V to the supply | the pump never drives vtune past a rail |
| amplitude above the detector threshold while the loop runs | bias code high enough in every band kept |
| oscillator frequency above 1 GHz | a started oscillator |
| a complete, well-formed parameter file | a run never uses a default in place of a fitted figure |

The model's response to a 300 ps phase step agrees with the transistor loop within 20% of the step (row model_agreement, bench loop). Use the model for cold starts, modes and long runs, and the transistor netlists for anything that depends on waveform detail.

## Supplies, decoupling and keep-outs

Reuna runs from one 1.8 V supply (1.71 to 1.89 V) and draws 12.8 mW in lock at tt, 11.5 mW of it analog with the buffer, counting the controller at its estimate of 1.3 mW without a clock tree (the routed controller's report gives 3.05 mW in the sign-off run of the datasheet). The oscillator core runs from an internal node `vd`, supplied by a follower with 1.8 pF of its own decoupling, so supply noise reaches the tank through the follower's gate reference and the bank's bias dividers. Every bench feeds `vdd` from an ideal source, so the decoupling you need on `vdd` and the supply noise the loop tolerates are not simulated. Place on-chip decoupling next to the oscillator and the buffer, and keep the controller's supply apart from the analog `vdd` up to the pad.

The transformer must meet the model in `spice/xfmr.sp`:

| Figure | Value |
|---|---|
| primary inductance | 0.829 nH, Q 10 at 5 GHz |
| secondary inductance, centre-tapped | 3.31 nH (two halves of 1.035 nH, coupled at 0.6), Q 15.9 at 5 GHz |
| coupling, primary to secondary | k = 0.75 overall |
| oxide capacitance at each end | 20 fF (primary), 30 fF (secondary) |

The specification allows a coil Q of 10 to 12. With the secondary at Q 12 or Q 10, no bias code gives amp_ok at ss_hot, so calibration fails there with reason 1 (open item coil_q).

Keep other metal, fill and active devices out of the coil's footprint, and route no clock or switching line across it, because the model assumes that only the substrate under the coil couples to it. Keep the s1 and s2 lines between the coil, the bank and the core as short and as symmetric as the bank's own drawn lines. The top's estimate for them is 5 fF a side outside the bank. The clearance and shielding that hold the coil's Q are not simulated here.

## What is estimated rather than simulated

| Figure | How it is obtained |
|---|---|
| random jitter and phase noise | the loop model from simulated sensitivities, impulse sensitivity and device noise (ngspice has no periodic noise analysis) |
| the controller's power | Yosys synthesis on the tt Liberty with an assumed activity, no clock tree (bench loop); the flow's power report is the placed and routed estimate |
| the coil | a pi model with assumed Q, coupling and substrate loss; no coil is drawn |
| wires of the top | fixed capacitances on s1, s2, d2, fb, ref_in, vtune and the pump's switch lines |
| the closed loop's settling | the settling run holds the oscillator and dividers as a phase model fitted to transistors at the corner; the transistor run covers ten reference cycles (bench loop) |
| crossed corners | run once outside CI and recorded in `doc/crossings.md` |

Only the capacitor bank is drawn. Every other block is simulated from its schematic, with junction areas and estimated wire loads.
