# Reuna real-number models

The models stand in for the analog top (`spice/reuna.sp`) in logic simulation. The top module `reuna_rnm` has the pins of the analog top, with the codes gathered into vectors and without the supplies. Each block of the top has its own module and file, and every figure the models use comes from a parameter file fitted to the block benches at one corner. The controller's bench and `bench/rnm.py` run them in Icarus 13. Verilator 5.046 gives the same edge times to the femtosecond.

| Pin | Direction | Function |
|---|---|---|
| `ref_in` | input | 156.25 MHz reference |
| `band[3:0]`, `bias[4:0]`, `icp[1:0]` | input | bank code, oscillator bias code, pump code |
| `cal` | input | holds vtune at vt_hold |
| `hold` | input | turns the pump off |
| `en` | input | enables every block except the reference divider |
| `clk_p`, `clk_n` | output | buffered 5 GHz clock |
| `clk_logic` | output | reference divided by 2 |
| `fb` | output | feedback divider output, 156.25 MHz in lock |
| `amp_ok` | output | amplitude above the detector threshold, decided on `clk_logic` |
| `in_window` | output | ref and fb edges within the detector window |
| `vt_low`, `vt_high` | output | vtune below vt_low_v or above vt_high_v |

## Running the models

Compile `model/rnm/*.sv` in name order, which puts the parameter package `params.sv` first, and name the parameter file at run time:

```
iverilog -g2012 -o sim.vvp rtl/*.sv model/rnm/*.sv your_bench.sv
vvp -n sim.vvp +params=model/rnm/params/tt.txt
verilator --binary --timing --assert your_top.sv ... && obj_dir/Vyour_top +params=model/rnm/params/tt.txt
```

Every model file carries `timescale 1ns/1fs`. Verilator stops at the first `$error` unless you pass `+verilator+error+limit+N`, while Icarus prints it and runs on.

`bench/rnm.py` wraps the two runs that the sign-off benches need:

| Command | Result |
|---|---|
| `python3 bench/rnm.py cold-start model/rnm/params/tt.txt` | reset release to lock flag of `rtl/reuna_ctrl.sv` around the models, with the phase error, status register, band and bias at the flag |
| `python3 bench/rnm.py step model/rnm/params/tt.txt --band 2 --bias 18 --vtune 0.771 --icp 0` | per-cycle edge errors after a 300 ps phase step from preset codes, paired as the transistor loop bench pairs them |
| `... step ... --transistors FILE` | the same, and the model error against a `phase_error_transistors.txt` of the loop bench |

A cold start fails when the controller does not compile, a model stops with `$fatal` or `$error`, an output of the controller is unknown after reset, no lock flag rises within 40 us, or the flag rises while the phase error exceeds 50 ps.

## Blocks

| File | Block | Model |
|---|---|---|
| `reuna_rnm_bias.sv` | bias | ready `bias_settle_s` after `en` rises, off at once |
| `reuna_rnm_osc.sv` | osc_core, xfmr, bank | frequency from the band's tuning curve at vtune, with supply and temperature drift; amplitude from the bias code; starts `osc_start_s` after the bias is ready |
| `reuna_rnm_cml_div2.sv`, `reuna_rnm_div16.sv` | dividers | counts of oscillator cycles, `fb` toggling every 16 cycles |
| `reuna_rnm_tspc_div2.sv` | reference divider | `clk_logic` toggles on each rising `ref_in` |
| `reuna_rnm_pfd.sv` | pfd | tri-state detector with `pfd_reset_s` of overlap and a static offset of `pfd_offset_s`, `in_window` from two flops that sample each input `pfd_window_s` after the other's edge |
| `reuna_rnm_cp.sv` | cp | up and down currents of the code in use, off in hold or power-down, and the two vtune comparators |
| `reuna_rnm_lpf.sv` | lpf | exact response of R, C1 and C2 plus `c_vtune_f` to piecewise-constant current |
| `reuna_rnm_ampdet.sv` | ampdet | amplitude against `amp_threshold_v` on each rising `clk_logic` |
| `reuna_rnm_cml_buf.sv` | cml_buf | `clk_p` and `clk_n` at the oscillator frequency |

The oscillator integrates its own phase and reports every 16 cycles, so a 40 us cold start costs about 12,500 oscillator events instead of 400,000 edges at 5 GHz. Between filter events vtune follows a level, a ramp and one decaying exponential exactly. The phase over an interval is integrated with Simpson's rule on sub-intervals of at most 0.4 ns and an eighth of the filter time constant, and any input change closes the open interval with the values it ran with. The phase error this leaves is far below a femtosecond a cycle. `d2` is carried only as a count, because no pin shows it. The buffer rebuilds its 5 GHz edges from each report at the present frequency, so `clk_p` is exact in frequency but not in phase within a report.

The tuning curve of each band is a monotone cubic through its measured points and is straight beyond the end points. Amplitude is linear in the bias code between measured codes and flat beyond them. Note that the models take frequency as independent of the bias code and amplitude as independent of the band, because the benches measure amplitude at band 8 only.

The filter switch is ideal. With `cal` high vtune equals vt_hold at once and the C1 node follows through R. When the pump drives vtune into 0 V or the supply, vtune stays at the rail and the C1 node discharges through R until the pump current changes. The comparators are updated at every filter event and every ref and fb edge, so they can lag vtune by up to a feedback half period.

## Parameter file

The file holds one `name value` pair a line, with `#` comments. A missing file, a missing name or a line that is not a name and a number stops the run with `$fatal`. `model/rnm/params.py` writes it from a fits dict with `write_params(path, fits)` and reads it back with `read_params(path)`. Both refuse an incomplete or garbled set.

| Name | Unit | Meaning |
|---|---|---|
| `corner`, `vdd`, `temp_c` | , V, C | the corner the fits come from |
| `tuning_bandB_points`, `tuning_bandB_vtuneI_v`, `tuning_bandB_freqI_hz` | , V, Hz | tuning points of band B, rising in vtune |
| `amplitude_points`, `amplitudeI_code`, `amplitudeI_v` | , , V | differential secondary amplitude at band 8 against bias code |
| `amp_threshold_v`, `vt_hold_v` | V | detector threshold, vtune during calibration |
| `icpC_up_a`, `icpC_down_a` | A | pump currents of code C |
| `filter_r_ohm`, `filter_c1_f`, `filter_c2_f`, `filter_c_vtune_f` | ohm, F | filter, and the varactor and pump capacitance on vtune |
| `vt_low_v`, `vt_high_v` | V | comparator thresholds |
| `pfd_window_s`, `pfd_reset_s` | s | lock window and reset overlap of the detector |
| `pfd_offset_s` | s | fb minus ref at the detector pins where the net charge a cycle is zero |
| `supply_drift_hz_per_v`, `temp_drift_hz_per_c` | Hz/V, Hz/C | tank drift at fixed vtune |
| `temp_vtune_shift_v_per_c` | V/C | shift of every tuning curve along vtune with temperature |
| `vt_hold_drift_v_per_c` | V/C | shift of vt_hold with temperature |
| `osc_start_s`, `bias_settle_s` | s | start-up times |

With the temperature at T, the oscillator reads band B at f_B(vtune - shift(T - temp_c)) and adds both drift terms, and calibration holds vtune at vt_hold_v + drift(T - temp_c). Because the varactor's C-V step follows the pfet threshold, a temperature change mostly moves the curve along vtune, and vt_hold follows it. The committed files in `params/` say on their first line which runs made them. `write_params` writes zero for the two shifts and for `pfd_offset_s`, and the design figure of 0.57 ns for `pfd_reset_s`, when a fits dict carries none.

## Test hooks

A bench sets these from plusargs at time 0 or by hierarchical assignment at any time. They are settings of the bench, not of the product.

| Variable in `reuna_rnm` | Plusarg | Effect |
|---|---|---|
| `offset_ppm`, `offset_hz` | `+rnm_offset_ppm=`, `+rnm_offset_hz=` | frequency offset of the oscillator |
| `amplitude_scale` | `+rnm_amplitude_scale=` | scales the amplitude, for example 0.5 to force it low |
| `supply_v`, `temperature_c` | `+rnm_supply_v=`, `+rnm_temp_c=` | supply and temperature the tank drifts to, defaulting to the file's corner |
| `feedback_stop` | `+rnm_feedback_stop` | freezes `fb` |
| `park_clock` | `+rnm_park_clock` | holds `clk_p` and `clk_n` high to save run time |
| | `+rnm_vtune=` | starts vtune and the C1 node at this voltage instead of 0 V |

Benches can read `vtune_v`, `frequency_hz`, `amplitude_v`, `phase_error_s` (latest fb edge against the nearest reference edge), `pump_current_a`, `cycle_count` and `running` in `reuna_rnm`.

## Assertions

The models check these with immediate assertions, because Icarus 13 rejects concurrent ones:

- vtune stays inside 0 V to the supply;
- no code or control input is unknown at a rising `clk_logic`;
- the amplitude is at or above the threshold whenever the oscillator runs with `en` high and `cal` and `hold` low;
- the oscillator frequency stays above 1 GHz.
