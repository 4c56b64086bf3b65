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
xbank s1 s2 band0 band1 band2 band3 vtune vtrack vdd 0 bank

* tracking DAC stand-in at mid-code, vtrack at vt_hold through 10 kohm
etrack track_src 0 vt_hold 0 1
rtrack track_src vtrack 10k
ctrack vtrack 0 100p $ the DAC's output capacitor, 1 us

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

* bias code, set for each run by alter
vbs0 bs0 0 pwl(0 {vdd} 1n {vdd})
vbs1 bs1 0 pwl(0 {vdd} 1n {vdd})
vbs2 bs2 0 pwl(0 {vdd} 1n {vdd})
vbs3 bs3 0 pwl(0 {vdd} 1n {vdd})
vbs4 bs4 0 pwl(0 {vdd} 1n {vdd})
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
save v(vtrack) v(xbank.vf1) v(xbank.vf2) v(xbank.vt1) v(xbank.vt2)
save v(xbank.n0a) v(xbank.n0b) v(xbank.n1a) v(xbank.n1b) v(xbank.n2a) v(xbank.n2b) v(xbank.n3a) v(xbank.n3b)
save v(band0) v(band1) v(band2) v(band3)
let vsup = @vdd[dc]
let amps = vector(32)*0
let idds = vector(32)*0
let oks = vector(32)*0 - 1
let amps_above = vector(32)*0 - 1
let idds_above = vector(32)*0 - 1
let nbad = 0
let trim = 32
let code = 0
let above = 0
let expected = -1
let searching = 0
let trimming = 1
let held = 0
let trims = 0
let low = 0
let high = 31
let ttop = 10e-9
let ttop_done = ttop + 100e-12
let tstep = ttop + 3*12.8e-9
let tstep_done = tstep + 100e-12
let tend = tstep + 12.8e-9
let tstop = tend + 1.1e-9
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
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let bit4 = 0
let above0 = 0
let above1 = 0
let above2 = 0
let above3 = 0
let above4 = 0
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
let sb = vector(16)*0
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
let a5 = 0
let a6 = 0
let a7 = 0
let a8 = 0
let top_max = 0
let top_min = 0
let start_level = 0

* expected lowest code from the supply: tt, ss_hot, ff_cold
* Key the codes on the supply, because a deck cannot see the corner's name. Any other supply
* (the crossed corners) goes straight to the search.
* tt, 11 in one run of this bench on the extracted bank and the wider core follower
if abs(vsup - 1.8) lt 1e-3
  let expected = 11
end
* ss_hot, 25 in one run of this bench on the extracted bank and the wider core follower
if abs(vsup - 1.71) lt 1e-3
  let expected = 25
end
* ff_cold, 0 in one run of this bench on the extracted bank and the wider core follower
if abs(vsup - 1.89) lt 1e-3
  let expected = 0
end
let code = expected
if expected lt 0
  let searching = 1
  let code = 15
end

* trim runs at band 8, vtune at vt_hold
* Start at the top code, hold the code above the one under test for three clock periods, then
* step down and read amp_ok one period later, as the old staircase read it. The detector's hold
* capacitor droops slowly, and a code reached straight from the top and left to settle reads a
* few mV stricter, and bench blocks' trim finds a higher code (pending osc_trim_reading).
while trimming = 1
  if oks[code] lt 0
    reset
    echo "osc bench: trim run at code $&code"

    * supplies, band 8 and vtune at vt_hold
    alter vdd dc = $&vsup
    alter vdd_core dc = $&vsup
    alter ven dc = $&vsup
    alter vbd3 dc = $&vsup
    alter rhold 1k
    alter rvt 1e12
    alter vvt dc = 0.8

    * top code, the code above, then the code under test
    let above = code + 1
    if above gt 31
      let above = 31
    end
    let bit0 = (code - 2*floor(code/2))*vsup
    let bit1 = (floor(code/2) - 2*floor(code/4))*vsup
    let bit2 = (floor(code/4) - 2*floor(code/8))*vsup
    let bit3 = (floor(code/8) - 2*floor(code/16))*vsup
    let bit4 = floor(code/16)*vsup
    let above0 = (above - 2*floor(above/2))*vsup
    let above1 = (floor(above/2) - 2*floor(above/4))*vsup
    let above2 = (floor(above/4) - 2*floor(above/8))*vsup
    let above3 = (floor(above/8) - 2*floor(above/16))*vsup
    let above4 = floor(above/16)*vsup
    alter @vbs0[pwl] = [ 0 $&vsup $&ttop $&vsup $&ttop_done $&above0 $&tstep $&above0 $&tstep_done $&bit0 ]
    alter @vbs1[pwl] = [ 0 $&vsup $&ttop $&vsup $&ttop_done $&above1 $&tstep $&above1 $&tstep_done $&bit1 ]
    alter @vbs2[pwl] = [ 0 $&vsup $&ttop $&vsup $&ttop_done $&above2 $&tstep $&above2 $&tstep_done $&bit2 ]
    alter @vbs3[pwl] = [ 0 $&vsup $&ttop $&vsup $&ttop_done $&above3 $&tstep $&above3 $&tstep_done $&bit3 ]
    alter @vbs4[pwl] = [ 0 $&vsup $&ttop $&vsup $&ttop_done $&above4 $&tstep $&above4 $&tstep_done $&bit4 ]
    tran 6p $&tstop 0 6p
    let vs = v(s1) - v(s2)

    * settled amplitude and current at the code above
    let tfrom = tstep - 3.5e-9
    let tto = tstep - 0.5e-9
    let tavg = tstep - 6e-9
    let a5 = -1e9
    let a6 = 1e9
    let a7 = -1e9
    meas tran a5 max vs from=$&tfrom to=$&tto
    meas tran a6 min vs from=$&tfrom to=$&tto
    meas tran a7 avg i(vdd_core) from=$&tavg to=$&tto
    if (a5 lt -1e8) | (a6 gt 1e8) | (a7 lt -1e8)
      let nbad = nbad + 1
    end
    let amps_above[above] = (a5 - a6)/2
    let idds_above[above] = -a7*1000

    * amplitude, current and decision one code step later
    let tfrom = tend - 3.5e-9
    let tto = tend - 0.5e-9
    let tavg = tend - 6e-9
    let tok = tend + 1e-9
    let a1 = -1e9
    let a2 = 1e9
    let a3 = -1e9
    let a8 = -1e9
    meas tran a1 max vs from=$&tfrom to=$&tto
    meas tran a2 min vs from=$&tfrom to=$&tto
    meas tran a3 avg i(vdd_core) from=$&tavg to=$&tto
    meas tran a8 find v(amp_ok) at=$&tok
    if (a1 lt -1e8) | (a2 gt 1e8) | (a3 lt -1e8) | (a8 lt -1e8)
      let nbad = nbad + 1
    end
    let amps[code] = (a1 - a2)/2
    let idds[code] = -a3*1000
    let oks[code] = a8 gt vsup/2

    * start-up at the top code and vt_hold in the first run
    if trims = 0
      let tfrom = ttop - 3.5e-9
      let tto = ttop - 0.5e-9
      let top_max = -1e9
      let top_min = 1e9
      meas tran top_max max vs from=$&tfrom to=$&tto
      meas tran top_min min vs from=$&tfrom to=$&tto
      if (top_max lt -1e8) | (top_min gt 1e8)
        let nbad = nbad + 1
      end
      let start_level = (top_max - top_min)/2*0.9
      let tstart = -1
      meas tran tstart when vs=$&start_level rise=1 td=0.2n
      if tstart lt 0
        let nbad = nbad + 1
      end
      let tstart = tstart*1e9
      let tfrom = tstep - 12.8e-9
      let vth = -1
      meas tran vth avg v(vt_hold) from=$&tfrom to=$&tend
      if vth lt 0
        let nbad = nbad + 1
      end
    end
    destroy all
    let trims = trims + 1
  end

  * bracket: amp_ok at the expected code, none one code lower
  if searching = 0
    if code = expected
      if oks[code] = 0
        let searching = 1
      else
        if code = 0
          let trim = 0
          let held = 1
          let trimming = 0
        else
          let code = expected - 1
        end
      end
    else
      if oks[code] = 0
        let trim = expected
        let held = 1
        let trimming = 0
      else
        let searching = 1
      end
    end
    if searching = 1
      echo "osc bench: bracket at code $&expected failed, binary search"
      let code = 15
    end
  else

    * binary search, with code 31 run only where every code below fails
    if oks[code] = 1
      let high = code
    else
      let low = code + 1
    end
    if low lt high
      let code = floor((low + high)/2)
    else
      if (low = high) & (oks[high] lt 0)
        let code = high
      else
        let trimming = 0
        if low = high
          let trim = high
        end
      end
    end
  end
end

* table of the codes run
let code = 0
while code lt 32
  if oks[code] ge 0
    let ac = amps[code]
    let ic = idds[code]
    let oc = oks[code]
    set cs = "$&code"
    echo "amp_s_code{$cs}_v = $&ac"
    echo "idd_core_code{$cs}_ma = $&ic"
    echo "amp_ok_code{$cs} = $&oc"
  end
  let code = code + 1
end
echo "bracket_held = $&held"
echo "trim_runs = $&trims"
echo "startup_ns = $&tstart"
echo "vt_hold_v = $&vth"

* running code and its settled current
if trim lt 32
  let margin = 31 - trim
  let run = trim + 1
  if run gt 31
    let run = 31
  end
  let ar = amps_above[run]
  let ir = idds_above[run]
  if ar lt 0
    let nbad = nbad + 1
  end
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
let rb0 = run - 2*floor(run/2)
let rb1 = floor(run/2) - 2*floor(run/4)
let rb2 = floor(run/4) - 2*floor(run/8)
let rb3 = floor(run/8) - 2*floor(run/16)
let rb4 = floor(run/16)

* terminal stress at the top code, band 0, both ends of vtune
foreach vtend 0.4 1.4
  reset
  echo "osc bench: stress at vtune $vtend"
  alter vdd dc = $&vsup
  alter vdd_core dc = $&vsup
  alter ven dc = $&vsup
  alter vbd3 dc = 0
  alter rhold 1e12
  alter rvt 1k
  alter vvt dc = $vtend
  alter @vbs0[pwl] = [ 0 $&vsup 1n $&vsup ]
  alter @vbs1[pwl] = [ 0 $&vsup 1n $&vsup ]
  alter @vbs2[pwl] = [ 0 $&vsup 1n $&vsup ]
  alter @vbs3[pwl] = [ 0 $&vsup 1n $&vsup ]
  alter @vbs4[pwl] = [ 0 $&vsup 1n $&vsup ]

  * Keep the full 14 ns, because at ff_cold the secondary's peak still rises 2 mV after 10 ns
  * and settles 18 mV under the limit (1.872 V by 40 ns).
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
  let sb[12] = vecmax(abs(v(vtune) - v(xbank.vf1)))
  let sb[13] = vecmax(abs(v(vtune) - v(xbank.vf2)))
  let sb[14] = vecmax(abs(v(vtrack) - v(xbank.vt1)))
  let sb[15] = vecmax(abs(v(vtrack) - v(xbank.vt2)))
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

* frequency against supply at the running code, band 8, vtune frozen at vt_hold
foreach vname 1p71 1p80 1p89
  reset
  echo "osc bench: supply $vname"
  let vn = 1.71 + 0.09*kv
  alter vdd dc = $&vn
  alter vdd_core dc = $&vn
  alter ven dc = $&vn
  alter vbd3 dc = $&vn
  alter rhold 1e12
  alter rvt 1k
  alter vvt dc = $&vth
  let t0 = rb0*vn
  let t1 = rb1*vn
  let t2 = rb2*vn
  let t3 = rb3*vn
  let t4 = rb4*vn
  alter @vbs0[pwl] = [ 0 $&t0 1n $&t0 ]
  alter @vbs1[pwl] = [ 0 $&t1 1n $&t1 ]
  alter @vbs2[pwl] = [ 0 $&t2 1n $&t2 ]
  alter @vbs3[pwl] = [ 0 $&t3 1n $&t3 ]
  alter @vbs4[pwl] = [ 0 $&t4 1n $&t4 ]
  tran 4p 10n 0 4p
  let vs = v(s1) - v(s2)
  let tp = -1
  meas tran tp trig vs val=0 rise=1 td=5n targ vs val=0 rise=21 td=5n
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

* CPU time of the whole run
shell python3 $ROOT/bench/ngspice_cpu.py
echo "osc bench: done"
.endc
.end
