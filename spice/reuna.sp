* Reuna analog top
.subckt reuna ref_in clk_p clk_n clk_logic fb amp_ok in_window vt_low vt_high
+ band0 band1 band2 band3 b0 b1 b2 b3 b4 icp0 icp1 cal hold en vdd vss

* bias
xbias en ib_osc ib_amp ib_div ib_buf iref_cp vt_hold vdd vss bias

* oscillator, tank and bank
xcore da db s1 s2 sct b0 b1 b2 b3 b4 en ib_osc vdd vss osc_core
xxfmr da db s1 s2 sct vss xfmr
xbank s1 s2 band0 band1 band2 band3 vtune vtrack vdd vss bank
xamp s1 s2 clk_logic amp_ok en ib_amp vdd vss ampdet

* feedback divider and logic clock
xdiv2 s1 s2 d2 en ib_div vdd vss cml_div2
xdiv16 d2 fb vdd vss div16
xrefdiv ref_in clk_logic clk_logic_b vdd vss tspc_div2

* detector, pump and filter
xpfd ref_in fb up upb dn dnb in_window vdd vss pfd
xcp up upb dn dnb hold icp0 icp1 iref_cp vtune vt_hold vt_low vt_high en vdd vss cp
xlpf vtune vt_hold cal vdd vss lpf

* tracking DAC stand-in
* The DAC at mid-code gives vt_hold_ref through its output resistor, so vt_hold feeds vtrack through
* 10 kohm of the kit's resistor until the DAC is built. Without the DAC's output capacitor the
* tracking gates float and the tank runs about 11 MHz faster than the benches' static points.
xrtrack vt_hold vtrack vss sky130_fd_pr__res_high_po w=0.35 l=11.8
xctrack vtrack vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55 mult=55 ; 100 pF, 1 us with xrtrack

* output buffer
xbuf s1 s2 clk_p clk_n en ib_buf vdd vss cml_buf

* wire estimates
cw_s1 s1 vss 5f ; stubs outside the drawn bank
cw_s2 s2 vss 5f ; stubs outside the drawn bank
cw_d2 d2 vss 5f
cw_fb fb vss 10f
cw_ref ref_in vss 10f
cw_vtune vtune vss 5f
cw_up up vss 2f
cw_dn dn vss 2f
cw_upb upb vss 2f
cw_dnb dnb vss 2f
.ends reuna
