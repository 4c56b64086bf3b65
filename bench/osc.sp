* Oscillator bias trim, stress and supply drift testbench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.sp
.include ../spice/osc_core.sp
.include ../spice/xfmr.sp
.include ../spice/bank.sp
.include ../spice/ampdet.sp
.include ../spice/cml_div2.sp
.include ../spice/tspc_div2.sp
.include ../spice/div16.sp
.include ../spice/cml_buf.sp
.include ser_load.sp
.param vdd=1.8
.option method=trap

* supplies, the core apart so its current reads alone
vdd vdd 0 {vdd}
vdd_core vdd_core 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k

* oscillator, tank and bank as in the top
xbias en ib_osc ib_amp ib_div ib_buf iref_cp vt_hold vdd 0 bias
xcore da db s1 s2 sct b0 b1 b2 b3 b4 en ib_osc vdd_core 0 osc_core
xxfmr da db s1 s2 sct 0 xfmr
xbank s1 s2 band0 band1 band2 band3 vtune vdd 0 bank

* detector, feedback divider and output buffer on the secondary
xamp s1 s2 clk_logic amp_ok en ib_amp vdd 0 ampdet
xdiv2 s1 s2 d2 en ib_div vdd 0 cml_div2
xdiv16 d2 fb vdd 0 div16
xbuf s1 s2 clk_p clk_n en ib_buf vdd 0 cml_buf
xload clk_p clk_n vdd 0 ser_load

* pump reference and detector input as in the top
xlcp iref_cp iref_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfbp fb_b fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbn fb_b fb 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* wire estimates as in the top
cw_s1 s1 0 5f
cw_s2 s2 0 5f
cw_d2 d2 0 5f
cw_fb fb 0 10f
cw_vtune vtune 0 5f

* logic clock at 78.125 MHz, rising 0.5 ns before each bias step ends
vclk clk_src 0 pulse(0 {vdd} 9.5n 100p 100p 6.3n 12.8n)
rclk clk_src clk_logic 1k

* vtune held at vt_hold as the calibration switch does, or from a source
rhold vt_hold vtune 1k
vvt vt_src 0 0.8
rvt vt_src vtune 1e12

* bias code from 31 down to 0, 12.8 ns a code after the first 22.8 ns
vbs0 bs0 0 pwl(0 {vdd} 22.8n {vdd} 22.9n 0 35.6n 0 35.7n {vdd} 48.4n {vdd} 48.5n 0 61.2n 0 61.3n {vdd} 74.0n {vdd} 74.1n 0 86.8n 0 86.9n {vdd} 99.6n {vdd} 99.7n 0 112.4n 0 112.5n {vdd} 125.2n {vdd} 125.3n 0 138.0n 0 138.1n {vdd} 150.8n {vdd} 150.9n 0 163.6n 0 163.7n {vdd} 176.4n {vdd} 176.5n 0 189.2n 0 189.3n {vdd} 202.0n {vdd} 202.1n 0 214.8n 0 214.9n {vdd} 227.6n {vdd} 227.7n 0 240.4n 0 240.5n {vdd} 253.2n {vdd} 253.3n 0 266.0n 0 266.1n {vdd} 278.8n {vdd} 278.9n 0 291.6n 0 291.7n {vdd} 304.4n {vdd} 304.5n 0 317.2n 0 317.3n {vdd} 330.0n {vdd} 330.1n 0 342.8n 0 342.9n {vdd} 355.6n {vdd} 355.7n 0 368.4n 0 368.5n {vdd} 381.2n {vdd} 381.3n 0 394.0n 0 394.1n {vdd} 406.8n {vdd} 406.9n 0)
vbs1 bs1 0 pwl(0 {vdd} 35.6n {vdd} 35.7n 0 61.2n 0 61.3n {vdd} 86.8n {vdd} 86.9n 0 112.4n 0 112.5n {vdd} 138.0n {vdd} 138.1n 0 163.6n 0 163.7n {vdd} 189.2n {vdd} 189.3n 0 214.8n 0 214.9n {vdd} 240.4n {vdd} 240.5n 0 266.0n 0 266.1n {vdd} 291.6n {vdd} 291.7n 0 317.2n 0 317.3n {vdd} 342.8n {vdd} 342.9n 0 368.4n 0 368.5n {vdd} 394.0n {vdd} 394.1n 0)
vbs2 bs2 0 pwl(0 {vdd} 61.2n {vdd} 61.3n 0 112.4n 0 112.5n {vdd} 163.6n {vdd} 163.7n 0 214.8n 0 214.9n {vdd} 266.0n {vdd} 266.1n 0 317.2n 0 317.3n {vdd} 368.4n {vdd} 368.5n 0)
vbs3 bs3 0 pwl(0 {vdd} 112.4n {vdd} 112.5n 0 214.8n 0 214.9n {vdd} 317.2n {vdd} 317.3n 0)
vbs4 bs4 0 pwl(0 {vdd} 214.8n {vdd} 214.9n 0)
rbs0 bs0 b0 1k
rbs1 bs1 b1 1k
rbs2 bs2 b2 1k
rbs3 bs3 b3 1k
rbs4 bs4 b4 1k

* band 8
vbd0 bd0 0 0
vbd1 bd1 0 0
vbd2 bd2 0 0
vbd3 bd3 0 {vdd}
rbd0 bd0 band0 1k
rbd1 bd1 band1 1k
rbd2 bd2 band2 1k
rbd3 bd3 band3 1k

* start-up kick on the primary
.ic v(da)=0.26 v(db)=0.24

.control
set num_threads=1
option trtol=1
echo "osc bench: start"
save v(s1) v(s2) v(da) v(db) v(sct) v(vtune) v(vt_hold) v(amp_ok) i(vdd_core) v(vdd)
save v(xcore.vd) v(xcore.vg) v(xcore.rx)
save v(xbank.va1) v(xbank.va2) v(xbank.vb1) v(xbank.vb2) v(xbank.vc1) v(xbank.vc2)
save v(xbank.n0a) v(xbank.n0b) v(xbank.n1a) v(xbank.n1b) v(xbank.n2a) v(xbank.n2b) v(xbank.n3a) v(xbank.n3b)
save v(band0) v(band1) v(band2) v(band3)
let vsup = @vdd[dc]
let amps = vector(32)*0
let idds = vector(32)*0
let oks = vector(32)*0
let nbad = 0
let trim = 32
let code = 0
let k = 0
let tend = 0
let tfrom = 0
let tto = 0
let tavg = 0
let tok = 0
let margin = 0
let run = 31
let flow = 0
let fhigh = 0
let vth = -1
let tstart = -1
let ac = 0
let ic = 0
let oc = 0
let ar = 0
let ir = 0
let pr = 0
let rb0 = 0
let rb1 = 0
let rb2 = 0
let rb3 = 0
let rb4 = 0
let stress_core = 0
let stress_bank = 0
let stress_max = 0
let scm = 0
let sbm = 0
let sc = vector(22)*0
let sb = vector(18)*0
let kv = 0
let vn = 0
let t0 = 0
let t1 = 0
let t2 = 0
let t3 = 0
let t4 = 0
let tp = -1
let fv = -1
let drift = 0
let a1 = 0
let a2 = 0
let a3 = 0
let a4 = 0

* bias staircase at band 8, vtune at vt_hold
echo "osc bench: bias staircase, 32 codes"
tran 6p 421.1n 0 6p
let vs = v(s1) - v(s2)
let k = 0
while k lt 32
  let code = 31 - k
  let tend = 22.8e-9 + 12.8e-9*k
  let tfrom = tend - 3.5e-9
  let tto = tend - 0.5e-9
  let tavg = tend - 6e-9
  let tok = tend + 1e-9
  let a1 = -1e9
  let a2 = 1e9
  let a3 = -1e9
  let a4 = -1e9
  meas tran a1 max vs from=$&tfrom to=$&tto
  meas tran a2 min vs from=$&tfrom to=$&tto
  meas tran a3 avg i(vdd_core) from=$&tavg to=$&tto
  meas tran a4 find v(amp_ok) at=$&tok
  if (a1 lt -1e8) | (a2 gt 1e8) | (a3 lt -1e8) | (a4 lt -1e8)
    let nbad = nbad + 1
  end
  let amps[code] = (a1 - a2)/2
  let idds[code] = -a3*1000
  let oks[code] = a4 gt vsup/2
  let k = k + 1
end

* lowest code that passes with every code above it passing
let code = 31
while code ge 0
  if oks[code] = 0
    break
  end
  let trim = code
  let code = code - 1
end

* table of every code
let code = 0
while code lt 32
  let ac = amps[code]
  let ic = idds[code]
  let oc = oks[code]
  set cs = "$&code"
  echo "amp_s_code{$cs}_v = $&ac"
  echo "idd_core_code{$cs}_ma = $&ic"
  echo "amp_ok_code{$cs} = $&oc"
  let code = code + 1
end

* start-up from the kick at the top code
let tstart = -1
let a1 = amps[31]*0.9
meas tran tstart when vs=$&a1 rise=1 td=0.2n
if tstart lt 0
  let nbad = nbad + 1
end
let tstart = tstart*1e9
echo "startup_ns = $&tstart"

* vt_hold during the staircase
let vth = -1
meas tran vth avg v(vt_hold) from=300n to=420n
if vth lt 0
  let nbad = nbad + 1
end
echo "vt_hold_v = $&vth"
destroy all

if trim lt 32
  let margin = 31 - trim
  let run = trim + 1
  if run gt 31
    let run = 31
  end
  let ar = amps[run]
  let ir = idds[run]
  let pr = ir*vsup
  echo "trim_code = $&trim"
  echo "margin_codes = $&margin"
  echo "run_code = $&run"
  echo "amp_s_run_v = $&ar"
  echo "idd_core_ma = $&ir"
  echo "power_core_mw = $&pr"
else
  echo "osc bench: no bias code gives amp_ok"
  let run = 31
end
let rb0 = (run - 2*floor(run/2))*vsup
let rb1 = (floor(run/2) - 2*floor(run/4))*vsup
let rb2 = (floor(run/4) - 2*floor(run/8))*vsup
let rb3 = (floor(run/8) - 2*floor(run/16))*vsup
let rb4 = floor(run/16)*vsup

* terminal stress at the top code, band 0, both ends of vtune
alter rhold 1e12
alter rvt 1k
foreach vtend 0.4 1.4
  reset
  echo "osc bench: stress at vtune $vtend"
  alter vbd3 dc = 0
  alter @vbs0[pwl] = [ 0 $&vsup 1n $&vsup ]
  alter @vbs1[pwl] = [ 0 $&vsup 1n $&vsup ]
  alter @vbs2[pwl] = [ 0 $&vsup 1n $&vsup ]
  alter @vbs3[pwl] = [ 0 $&vsup 1n $&vsup ]
  alter @vbs4[pwl] = [ 0 $&vsup 1n $&vsup ]
  alter vvt dc = $vtend
  tran 4p 14n 0 4p
  let sc[0] = vecmax(abs(v(s2)))
  let sc[1] = vecmax(abs(v(s2) - v(da)))
  let sc[2] = vecmax(abs(v(da)))
  let sc[3] = vecmax(abs(v(s1)))
  let sc[4] = vecmax(abs(v(s1) - v(db)))
  let sc[5] = vecmax(abs(v(db)))
  let sc[6] = vecmax(abs(v(s1) - v(da)))
  let sc[7] = vecmax(abs(v(s1) - v(xcore.vd)))
  let sc[8] = vecmax(abs(v(xcore.vd) - v(da)))
  let sc[9] = vecmax(abs(v(s2) - v(db)))
  let sc[10] = vecmax(abs(v(s2) - v(xcore.vd)))
  let sc[11] = vecmax(abs(v(xcore.vd) - v(db)))
  let sc[12] = vecmax(abs(v(xcore.vg) - v(xcore.vd)))
  let sc[13] = vecmax(abs(v(xcore.vg) - v(vdd)))
  let sc[14] = vecmax(abs(v(vdd) - v(xcore.vd)))
  let sc[15] = vecmax(abs(v(xcore.vg)))
  let sc[16] = vecmax(abs(v(sct)))
  let sc[17] = vecmax(abs(v(sct) - v(xcore.rx)))
  let sc[18] = vecmax(abs(v(xcore.rx)))
  let sc[19] = vecmax(abs(v(vdd) - v(xcore.rx)))
  let sc[20] = vecmax(abs(v(vdd)))
  let sc[21] = vecmax(abs(v(xcore.vd)))
  let sb[0] = vecmax(abs(v(band0) - v(xbank.n0a)))
  let sb[1] = vecmax(abs(v(band0) - v(xbank.n0b)))
  let sb[2] = vecmax(abs(v(xbank.n0a) - v(xbank.n0b)))
  let sb[3] = vecmax(abs(v(band1) - v(xbank.n1a)))
  let sb[4] = vecmax(abs(v(band1) - v(xbank.n1b)))
  let sb[5] = vecmax(abs(v(xbank.n1a) - v(xbank.n1b)))
  let sb[6] = vecmax(abs(v(band2) - v(xbank.n2a)))
  let sb[7] = vecmax(abs(v(band2) - v(xbank.n2b)))
  let sb[8] = vecmax(abs(v(xbank.n2a) - v(xbank.n2b)))
  let sb[9] = vecmax(abs(v(band3) - v(xbank.n3a)))
  let sb[10] = vecmax(abs(v(band3) - v(xbank.n3b)))
  let sb[11] = vecmax(abs(v(xbank.n3a) - v(xbank.n3b)))
  let sb[12] = vecmax(abs(v(vtune) - v(xbank.va1)))
  let sb[13] = vecmax(abs(v(vtune) - v(xbank.va2)))
  let sb[14] = vecmax(abs(v(vtune) - v(xbank.vb1)))
  let sb[15] = vecmax(abs(v(vtune) - v(xbank.vb2)))
  let sb[16] = vecmax(abs(v(vtune) - v(xbank.vc1)))
  let sb[17] = vecmax(abs(v(vtune) - v(xbank.vc2)))
  let scm = vecmax(sc)
  let sbm = vecmax(sb)
  if scm gt stress_core
    let stress_core = scm
  end
  if sbm gt stress_bank
    let stress_bank = sbm
  end
  destroy all
end
let stress_max = stress_core
if stress_bank gt stress_max
  let stress_max = stress_bank
end
echo "stress_core_v = $&stress_core"
echo "stress_bank_v = $&stress_bank"
echo "stress_max_v = $&stress_max"

* frequency against supply at the running code, band 8, vtune frozen
foreach vname 1p71 1p80 1p89
  reset
  echo "osc bench: supply $vname"
  let vn = 1.71 + 0.09*kv
  alter vdd dc = $&vn
  alter vdd_core dc = $&vn
  alter ven dc = $&vn
  alter vvt dc = $&vth
  alter vbd3 dc = $&vn
  let t0 = rb0/vsup*vn
  let t1 = rb1/vsup*vn
  let t2 = rb2/vsup*vn
  let t3 = rb3/vsup*vn
  let t4 = rb4/vsup*vn
  alter @vbs0[pwl] = [ 0 $&t0 1n $&t0 ]
  alter @vbs1[pwl] = [ 0 $&t1 1n $&t1 ]
  alter @vbs2[pwl] = [ 0 $&t2 1n $&t2 ]
  alter @vbs3[pwl] = [ 0 $&t3 1n $&t3 ]
  alter @vbs4[pwl] = [ 0 $&t4 1n $&t4 ]
  tran 4p 14n 0 4p
  let vs = v(s1) - v(s2)
  let tp = -1
  meas tran tp trig vs val=0 rise=1 td=8n targ vs val=0 rise=21 td=8n
  let fv = -1
  if tp gt 0
    let fv = 20/tp/1e9
  else
    let nbad = nbad + 1
  end
  echo "f_vdd{$vname}_ghz = $&fv"
  if kv = 0
    let flow = fv
  end
  if kv = 2
    let fhigh = fv
  end
  destroy all
  let kv = kv + 1
end
let drift = (fhigh - flow)*1000
echo "supply_drift_mhz = $&drift"
echo "meas_failures = $&nbad"
echo "osc bench: done"
.endc
.end
