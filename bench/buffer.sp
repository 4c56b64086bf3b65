* Output buffer on the oscillator into the serializer clock input
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.sp
.include ../spice/osc_core.sp
.include ../spice/xfmr.sp
.include ../spice/bank.sp
.include ../spice/cml_div2.sp
.include ../spice/ampdet.sp
.include ../spice/cml_buf.sp
.include ser_load.sp
.param vdd=1.8
.option method=trap

* drive logic inputs through a kit inverter
.subckt drive in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends drive

* sink like a consumer's diode-connected nfet
.subckt sink in vss
xn in in vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends sink

* split the supplies so the buffer reads alone
vbuf vdd_buf 0 {vdd}
vosc vdd_osc 0 {vdd}
vload vdd_load 0 {vdd}
vrest vdd_rest 0 {vdd}
ven en 0 {vdd}

* bias every consumer from the bias block
xbias en ib_osc ib_amp ib_div ib_buf iref_cp vt_hold vdd_rest 0 bias
xl_cp iref_cp 0 sink

* preset bias code 20 and band 7 through kit resistors
vb0 bs0 0 0
vb1 bs1 0 0
vb2 bs2 0 {vdd}
vb3 bs3 0 0
vb4 bs4 0 {vdd}
xrb0 bs0 b0 0 sky130_fd_pr__res_high_po w=0.35 l=10
xrb1 bs1 b1 0 sky130_fd_pr__res_high_po w=0.35 l=10
xrb2 bs2 b2 0 sky130_fd_pr__res_high_po w=0.35 l=10
xrb3 bs3 b3 0 sky130_fd_pr__res_high_po w=0.35 l=10
xrb4 bs4 b4 0 sky130_fd_pr__res_high_po w=0.35 l=10
vd0 bd0 0 {vdd}
vd1 bd1 0 {vdd}
vd2 bd2 0 {vdd}
vd3 bd3 0 0
xrd0 bd0 band0 0 sky130_fd_pr__res_high_po w=0.35 l=10
xrd1 bd1 band1 0 sky130_fd_pr__res_high_po w=0.35 l=10
xrd2 bd2 band2 0 sky130_fd_pr__res_high_po w=0.35 l=10
xrd3 bd3 band3 0 sky130_fd_pr__res_high_po w=0.35 l=10

* hold vtune at 0.9 V through a filter stand-in
vvt vtsrc 0 0.9
xrvt vtsrc vtune 0 sky130_fd_pr__res_high_po w=0.35 l=10 $ about 10 kohm
xcvt vtune 0 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 $ about 85 fF, the filter's C2

* oscillator with its tank loads
xcore da db s1 s2 sct b0 b1 b2 b3 b4 en ib_osc vdd_osc 0 osc_core
xtank da db s1 s2 sct 0 xfmr
xbank s1 s2 band0 band1 band2 band3 vtune vtrack vdd_rest 0 bank
etrack track_src 0 vt_hold 0 1 $ tracking DAC stand-in at mid-code
rtrack track_src vtrack 10k
ctrack vtrack 0 100p $ the DAC's output capacitor, 1 us
xdiv s1 s2 d2 en ib_div vdd_rest 0 cml_div2
xcd2 d2 0 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72 $ 7 fF, div16 clock input
xdet s1 s2 clk amp_ok en ib_amp vdd_rest 0 ampdet

* clock the detector at 78.125 MHz
vclk clkraw 0 pulse(0 {vdd} 2n 30p 30p 6.37n 12.8n)
xclk clkraw clk vdd_rest 0 drive

* buffer under test into the serializer clock input
* The sensing sources carry the AC drive for the input admittance only and are 0 V in the transient.
vmp s1 inp dc 0 ac 0.5
vmn s2 inn dc 0 ac 0.5 180
xbuf inp inn clk_p clk_n en ib_buf vdd_buf 0 cml_buf
xload clk_p clk_n vdd_load 0 ser_load

* start the oscillator off balance
.ic v(da)=0.26 v(db)=0.24

.control
set num_threads=1
save v(s1) v(s2) v(inp) i(vmp) v(clk_p) v(clk_n) v(xload.far_p) v(xload.far_n) i(vbuf) i(vosc) v(vdd_buf)

* measure the buffer input admittance at 5 GHz
echo "buffer bench: input admittance"
ac lin 1 5g 5g
let yin = i(vmp) / v(inp)
let cin_ff = imag(yin) / (2 * pi * 5g) * 1e15
let rin_kohm = 1e-3 / real(yin)
echo "cin_ff = $&cin_ff"
echo "rin_kohm = $&rin_kohm"

* settle 15 ns, then run past 100 cycles
echo "buffer bench: transient"
tran 2p 37n 0 2p
echo "buffer bench: measuring"
let vd = v(clk_p) - v(clk_n)
let vf = v(xload.far_p) - v(xload.far_n)
let vs = v(s1) - v(s2)

* time 100 cycles of crossings at the serializer pins and at the latches
* Every measure starts from an impossible value, so one that finds nothing
* clears found and its figures are printed as failed.
let found = 1
let r1 = -1
let f1 = -1
let rend = -1
let q1 = -1
let g1 = -1
let qend = -1
meas tran r1 when vd=0 rise=1 td=15n
meas tran f1 when vd=0 fall=1 td=15n
meas tran rend when vd=0 rise=101 td=15n
meas tran q1 when vf=0 rise=1 td=15n
meas tran g1 when vf=0 fall=1 td=$&q1
meas tran qend when vf=0 rise=101 td=15n
let found = found * (r1 gt 0) * (f1 gt 0) * (rend gt r1) * (q1 gt 0) * (g1 gt q1) * (qend gt q1)
let high = 0
let highfar = 0
let k = 1
while k <= 100
  let rk = -1
  let fk = -1
  let qk = -1
  let gk = -1
  meas tran rk when vd=0 rise=$&k td=15n
  meas tran fk when vd=0 fall=$&k td=$&r1
  meas tran qk when vf=0 rise=$&k td=15n
  meas tran gk when vf=0 fall=$&k td=$&q1
  let found = found * (rk gt 0) * (fk gt rk) * (qk gt 0) * (gk gt qk)
  let high = high + fk - rk
  let highfar = highfar + gk - qk
  let k = k + 1
end
let duty_pct = 100 * high / (rend - r1)
let duty_latch_pct = 100 * highfar / (qend - q1)
let f_osc_ghz = 100 / (rend - r1) * 1e-9

* find the input swing on the secondary
let smax = -1
let smin = 1
meas tran smax max vs from=$&r1 to=$&rend
meas tran smin min vs from=$&r1 to=$&rend
let found = found * (smax gt 0) * (smin lt 0)
let swing_in_mv_pp = 1000 * (smax - smin)

* find the swing, common mode and 20 to 80 % edges at the latches
let vmax = -1
let vmin = 1
let cm = -1
let trise = -1
let tfall = -1
meas tran vmax max vf from=$&q1 to=$&qend
meas tran vmin min vf from=$&q1 to=$&qend
meas tran cm avg v(xload.far_p) from=$&q1 to=$&qend
let lo = vmin + 0.2 * (vmax - vmin)
let hi = vmin + 0.8 * (vmax - vmin)
meas tran trise trig vf val=$&lo rise=1 td=$&g1 targ vf val=$&hi rise=1 td=$&g1
meas tran tfall trig vf val=$&hi fall=1 td=$&q1 targ vf val=$&lo fall=1 td=$&q1
let found = found * (vmax gt 0) * (vmin lt 0) * (cm gt 0) * (trise gt 0) * (tfall gt 0)
let swing_diff_mv_pp = 1000 * (vmax - vmin)
let rise_ps = trise * 1e12
let fall_ps = tfall * 1e12
let out_cm_v = cm

* average the buffer and core supplies over whole cycles
let ibuf = 1
let iosc = 1
let vsupply = -1
meas tran ibuf avg i(vbuf) from=$&r1 to=$&rend
meas tran iosc avg i(vosc) from=$&r1 to=$&rend
meas tran vsupply avg v(vdd_buf) from=$&r1 to=$&rend
let found = found * (ibuf lt 0) * (iosc lt 0) * (vsupply gt 0)
let idd_ma = -1000 * ibuf
let power_mw = idd_ma * vsupply
let idd_osc_ma = -1000 * iosc

* print the figures
if found gt 0
  echo "duty_pct = $&duty_pct"
  echo "duty_latch_pct = $&duty_latch_pct"
  echo "f_osc_ghz = $&f_osc_ghz"
  echo "swing_in_mv_pp = $&swing_in_mv_pp"
  echo "swing_diff_mv_pp = $&swing_diff_mv_pp"
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
  echo "out_cm_v = $&out_cm_v"
  echo "idd_ma = $&idd_ma"
  echo "power_mw = $&power_mw"
  echo "idd_osc_ma = $&idd_osc_ma"
else
  echo "a measure found nothing"
  echo "duty_pct = failed"
end

* CPU time of the whole run
shell python3 $ROOT/bench/ngspice_cpu.py
.endc

.end
