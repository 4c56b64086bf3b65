* Oscillator tuning and stress testbench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/osc_core.sp
.include ../spice/xfmr.sp
.include ../spice/bank.sp
.include ../spice/bias.sp
.param vdd=1.8
.option method=trap

* supplies, split so the core current reads alone
vddc vddc 0 {vdd}
vddb vddb 0 {vdd}
vddl vddl 0 {vdd}

* bias block, its other outputs into diode stand-ins
xbias en ibias ibamp ibdiv ibbuf irefcp vt_hold vddl 0 bias
xlamp ibamp ibamp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xldiv ibdiv ibdiv 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xlbuf ibbuf ibbuf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xlcp irefcp irefcp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* oscillator under test
xcore da db s1 s2 sct b0 b1 b2 b3 b4 en ibias vddc 0 osc_core
xtank da db s1 s2 sct 0 xfmr
xbank s1 s2 band0 band1 band2 band3 vtune vddb 0 bank

* tuning voltage through a filter-like source resistance
vvt vtsrc 0 dc 0.4 pwl(0 0.4 1n 0.4)
xrvt vtsrc vtune 0 sky130_fd_pr__res_high_po w=1.41 l=4

* enable and codes through kit resistors
ven ensrc 0 {vdd}
xren ensrc en 0 sky130_fd_pr__res_high_po w=0.35 l=10
vbs0 bs0 0 0
vbs1 bs1 0 0
vbs2 bs2 0 0
vbs3 bs3 0 0
vbs4 bs4 0 {vdd}
xrbs0 bs0 b0 0 sky130_fd_pr__res_high_po w=0.35 l=10
xrbs1 bs1 b1 0 sky130_fd_pr__res_high_po w=0.35 l=10
xrbs2 bs2 b2 0 sky130_fd_pr__res_high_po w=0.35 l=10
xrbs3 bs3 b3 0 sky130_fd_pr__res_high_po w=0.35 l=10
xrbs4 bs4 b4 0 sky130_fd_pr__res_high_po w=0.35 l=10
vbd0 bd0 0 0
vbd1 bd1 0 0
vbd2 bd2 0 0
vbd3 bd3 0 {vdd}
xrbd0 bd0 band0 0 sky130_fd_pr__res_high_po w=0.35 l=10
xrbd1 bd1 band1 0 sky130_fd_pr__res_high_po w=0.35 l=10
xrbd2 bd2 band2 0 sky130_fd_pr__res_high_po w=0.35 l=10
xrbd3 bd3 band3 0 sky130_fd_pr__res_high_po w=0.35 l=10

* divider and buffer inputs, AC-coupled and biased near 1.0 V
vcm cmsrc 0 1.0
xcd1 s1 gd1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcd2 s2 gd2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcb1 s1 gb1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcb2 s2 gb2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrd1 gd1 cmsrc 0 sky130_fd_pr__res_high_po w=0.35 l=20
xrd2 gd2 cmsrc 0 sky130_fd_pr__res_high_po w=0.35 l=20
xrb1 gb1 cmsrc 0 sky130_fd_pr__res_high_po w=0.35 l=20
xrb2 gb2 cmsrc 0 sky130_fd_pr__res_high_po w=0.35 l=20
xmd1 od1 gd1 td 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=0.725 as=1.088 pd=6.16 ps=9.24
xmd2 od2 gd2 td 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=0.725 as=1.088 pd=6.16 ps=9.24
xmb1 ob1 gb1 tb 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=0.725 as=1.088 pd=6.16 ps=9.24
xmb2 ob2 gb2 tb 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=0.725 as=1.088 pd=6.16 ps=9.24
xrl1 vddl od1 0 sky130_fd_pr__res_high_po w=1.41 l=3
xrl2 vddl od2 0 sky130_fd_pr__res_high_po w=1.41 l=3
xrl3 vddl ob1 0 sky130_fd_pr__res_high_po w=1.41 l=3
xrl4 vddl ob2 0 sky130_fd_pr__res_high_po w=1.41 l=3
itd td 0 0.6m
itb tb 0 0.6m

* detector input, one gate a side on the secondary
xma1 vddl s1 ta 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xma2 vddl s2 ta 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
ita ta 0 10u

* start-up kick
.ic v(da)=0.26 v(db)=0.24

.control
set num_threads=1
echo "osc bench: start"
save v(s1) v(s2) v(da) v(db) v(sct) v(vtune) i(vddc) v(vt_hold) v(xcore.tail)
save v(xbank.va1) v(xbank.va2) v(xbank.vb1) v(xbank.vb2) v(xbank.vc1) v(xbank.vc2)
save v(xbank.n0a) v(xbank.n0b) v(xbank.n1a) v(xbank.n1b) v(xbank.n2a) v(xbank.n2b) v(xbank.n3a) v(xbank.n3b)
save v(band0) v(band1) v(band2) v(band3) v(vddc) v(xcore.pg)
let vsup = @vddc[dc]
let npts = 21
let fgrid = vector(16*npts)*0
let ampgrid = vector(16)*0
let nmeas_bad = 0
let code = 0
let j = 0
let idx = 0
let tdv = 0
let tp = 0
let ia = 0
let im = 0
let ib = 0
let fa = 0
let fm = 0
let fb = 0
let ac = 0
let amin = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let lv0 = 0
let lv1 = 0
let lv2 = 0
let lv3 = 0

* detector threshold of the corner, told apart by its supply
let thr = 0.80
if vsup < 1.75
  let thr = 0.71
end
if vsup > 1.85
  let thr = 0.88
end

* trim the bias code at band 8 as the controller does
* The search finds the highest failing code, so the lowest passing code is
* one above it unless code 0 already passes.
let trim = 0
let step = 16
let bc = 0
let tb0 = 0
let tb1 = 0
let tb2 = 0
let tb3 = 0
let tb4 = 0
let amax = 0
let vth = 0
let amp0 = 0
foreach bcode 0 16 8 4 2 1
  if $bcode = 0
    let bc = 0
  else
    let bc = trim + $bcode
  end
  reset
  alter vbd3 dc = $&vsup
  alter vvt dc = 0.9
  alter @vvt[pwl] = [ 0 0.9 1n 0.9 ]
  let lb0 = (bc - 2*floor(bc/2))*vsup
  let lb1 = (floor(bc/2) - 2*floor(bc/4))*vsup
  let lb2 = (floor(bc/4) - 2*floor(bc/8))*vsup
  let lb3 = (floor(bc/8) - 2*floor(bc/16))*vsup
  let lb4 = floor(bc/16)*vsup
  alter vbs0 dc = $&lb0
  alter vbs1 dc = $&lb1
  alter vbs2 dc = $&lb2
  alter vbs3 dc = $&lb3
  alter vbs4 dc = $&lb4
  tran 4p 14n 0 4p
  let vs = v(s1) - v(s2)
  let amax = 0
  meas tran amax max vs from=12n to=14n
  if $bcode = 0
    meas tran vth avg v(vt_hold) from=12n to=14n
    let amp0 = amax
  else
    if amax < thr
      let trim = bc
    end
  end
  echo "osc bench: trim step, code $&bc, amplitude $&amax V"
  destroy all
end
if amp0 >= thr
  let trim = 1
else
  let trim = trim + 2
end
if trim > 31
  let trim = 31
end
let tb0 = (trim - 2*floor(trim/2))*vsup
let tb1 = (floor(trim/2) - 2*floor(trim/4))*vsup
let tb2 = (floor(trim/4) - 2*floor(trim/8))*vsup
let tb3 = (floor(trim/8) - 2*floor(trim/16))*vsup
let tb4 = floor(trim/16)*vsup
echo "amp_threshold_v = $&thr"
echo "vt_hold_v = $&vth"
echo "trim_code = $&trim"

* sweep every band code along a slow vtune ramp
let code = 0
while code < 16
  reset
  alter vbs0 dc = $&tb0
  alter vbs1 dc = $&tb1
  alter vbs2 dc = $&tb2
  alter vbs3 dc = $&tb3
  alter vbs4 dc = $&tb4
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  let lv0 = bit0*vsup
  let lv1 = bit1*vsup
  let lv2 = bit2*vsup
  let lv3 = bit3*vsup
  alter vbd0 dc = $&lv0
  alter vbd1 dc = $&lv1
  alter vbd2 dc = $&lv2
  alter vbd3 dc = $&lv3
  alter @vvt[pwl] = [ 0 0.4 14n 0.4 54n 1.4 58n 1.4 ]
  tran 4p 58n 0 4p
  let vs = v(s1) - v(s2)

  * frequency along the ramp, 8 periods a point
  let j = 0
  while j < npts
    let tdv = 14e-9 + 2e-9*j - 0.8e-9
    if j = 0
      let tdv = 11.5e-9
    end
    if j = npts - 1
      let tdv = 55.5e-9
    end
    let tp = 0
    meas tran tp trig vs val=0 rise=1 td=$&tdv targ vs val=0 rise=9 td=$&tdv
    let idx = code*npts + j
    if tp > 0
      let fgrid[idx] = 8/tp/1e9
    else
      let nmeas_bad = nmeas_bad + 1
    end
    let j = j + 1
  end

  * amplitude at the end of the first hold
  let amax = 0
  let amin = 0
  meas tran amax max vs from=12n to=14n
  meas tran amin min vs from=12n to=14n
  let ampgrid[code] = (amax - amin)/2

  let ia = code*npts
  let im = code*npts + 10
  let ib = code*npts + npts - 1
  let fa = fgrid[ia]
  let fm = fgrid[im]
  let fb = fgrid[ib]
  let ac = ampgrid[code]
  echo "osc bench: band $&code done, $&fa $&fm $&fb GHz, amp $&ac V"
  destroy all
  let code = code + 1
end

* tuning table
let code = 0
while code < 16
  let ia = code*npts
  let im = code*npts + 10
  let ib = code*npts + npts - 1
  let fa = fgrid[ia]
  let fm = fgrid[im]
  let fb = fgrid[ib]
  set cs = "$&code"
  echo "f_code{$cs}_v0p4_ghz = $&fa"
  echo "f_code{$cs}_v0p9_ghz = $&fm"
  echo "f_code{$cs}_v1p4_ghz = $&fb"
  let code = code + 1
end

* coverage, overlap and the band nearest 5.0 GHz
let fmins = vector(16)*0
let fmaxs = vector(16)*0
let best = 0
let bestdist = 1e3
let code = 0
while code < 16
  let ia = code*npts
  let ib = code*npts + npts - 1
  let seg = fgrid[ia,ib]
  let fmins[code] = vecmin(seg)
  let fmaxs[code] = vecmax(seg)
  let dist = abs(fgrid[ia + 10] - 5.0)
  if dist < bestdist
    let bestdist = dist
    let best = code
  end
  let code = code + 1
end
let f_low = vecmin(fmins)
let f_high = vecmax(fmaxs)
let overlap = 1e6
let code = 0
while code < 15
  let hi = (fmaxs[code] + fmaxs[code+1] - abs(fmaxs[code] - fmaxs[code+1]))/2
  let lo = (fmins[code] + fmins[code+1] + abs(fmins[code] - fmins[code+1]))/2
  let ov = (hi - lo)*1000
  if ov < overlap
    let overlap = ov
  end
  let code = code + 1
end

* gain, step and fine range in the chosen band
let base = best*npts
let k05 = (fgrid[base+4] - fgrid[base])/0.2*1000
let k09 = (fgrid[base+12] - fgrid[base+8])/0.2*1000
let k13 = (fgrid[base+20] - fgrid[base+16])/0.2*1000
let jstep = 0
let smax = 0
let j = 0
while j < npts - 1
  let sl = abs(fgrid[base+j+1] - fgrid[base+j])
  if sl > smax
    let smax = sl
    let jstep = j
  end
  let j = j + 1
end
let vstep = 0.4 + 0.05*(jstep + 0.5)
let fstep = (fgrid[base+jstep] + fgrid[base+jstep+1])/2
let jh = floor((vth - 0.4)/0.05)
if jh < 0
  let jh = 0
end
if jh > npts - 2
  let jh = npts - 2
end
let fh = fgrid[base+jh] + (fgrid[base+jh+1] - fgrid[base+jh])*((vth - 0.4)/0.05 - jh)
let fine_below = abs(fh - fgrid[base])*1000
let fine_above = abs(fgrid[base+npts-1] - fh)*1000

* slope spread over the window, 0.1 V steps
let kmin = 1e6
let kmax = 0
let j = 0
while j < npts - 2
  let kj = abs(fgrid[base+j+2] - fgrid[base+j])/0.1*1000
  if kj < kmin
    let kmin = kj
  end
  if kj > kmax
    let kmax = kj
  end
  let j = j + 2
end

* vtune for 5.000 GHz in the chosen band
let vlock = -1
let j = 0
while j < npts - 1
  let fa = fgrid[base+j]
  let fb = fgrid[base+j+1]
  if (fa - 5.0)*(fb - 5.0) <= 0
    if abs(fb - fa) > 0
      let vlock = 0.4 + 0.05*(j + (5.0 - fa)/(fb - fa))
    end
  end
  let j = j + 1
end

let amp_trim_min = vecmin(ampgrid)
echo "amp_trim_min_v = $&amp_trim_min"
echo "f_low_ghz = $&f_low"
echo "f_high_ghz = $&f_high"
echo "band_overlap_mhz = $&overlap"
echo "chosen_band = $&best"
echo "kvco_v0p5_mhz_per_v = $&k05"
echo "kvco_v0p9_mhz_per_v = $&k09"
echo "kvco_v1p3_mhz_per_v = $&k13"
echo "kvco_min_mhz_per_v = $&kmin"
echo "kvco_max_mhz_per_v = $&kmax"
echo "vtune_step_v = $&vstep"
echo "fine_below_mhz = $&fine_below"
echo "fine_above_mhz = $&fine_above"
echo "lock_vtune_v = $&vlock"

* chosen band, vtune held at the step
let bit0 = best - 2*floor(best/2)
let bit1 = floor(best/2) - 2*floor(best/4)
let bit2 = floor(best/4) - 2*floor(best/8)
let bit3 = floor(best/8)
let lv0 = bit0*vsup
let lv1 = bit1*vsup
let lv2 = bit2*vsup
let lv3 = bit3*vsup

* amplitude and current against bias code
foreach bcode 4 8 16 24 31
  reset
  alter vbd0 dc = $&lv0
  alter vbd1 dc = $&lv1
  alter vbd2 dc = $&lv2
  alter vbd3 dc = $&lv3
  alter vvt dc = $&vstep
  alter @vvt[pwl] = [ 0 $&vstep 1n $&vstep ]
  let bc = $bcode
  let lb0 = (bc - 2*floor(bc/2))*vsup
  let lb1 = (floor(bc/2) - 2*floor(bc/4))*vsup
  let lb2 = (floor(bc/4) - 2*floor(bc/8))*vsup
  let lb3 = (floor(bc/8) - 2*floor(bc/16))*vsup
  let lb4 = floor(bc/16)*vsup
  alter vbs0 dc = $&lb0
  alter vbs1 dc = $&lb1
  alter vbs2 dc = $&lb2
  alter vbs3 dc = $&lb3
  alter vbs4 dc = $&lb4
  tran 4p 16n 0 4p
  let vs = v(s1) - v(s2)
  let vd = v(da) - v(db)
  let amax = 0
  let amin = 0
  let dmax = 0
  let dmin = 0
  let iavg = 0
  let vbavg = 0
  meas tran amax max vs from=13n to=16n
  meas tran amin min vs from=13n to=16n
  meas tran dmax max vd from=13n to=16n
  meas tran dmin min vd from=13n to=16n
  meas tran iavg avg i(vddc) from=13n to=16n
  meas tran vbavg avg v(sct) from=13n to=16n
  let amp = (amax - amin)/2
  let ampd = (dmax - dmin)/2
  let idd = -iavg*1000
  echo "amp_s_code{$bcode}_v = $&amp"
  echo "amp_p_code{$bcode}_v = $&ampd"
  echo "idd_core_code{$bcode}_ma = $&idd"
  echo "vb_code{$bcode}_v = $&vbavg"
  if bc = 16
    let tstart = 0
    let thr = 0.9*amax
    meas tran tstart when vs=$&thr rise=1 td=0.3n
    let tstart = tstart*1e9
    let pcore = idd*vsup
    echo "idd_core_ma = $&idd"
    echo "power_core_mw = $&pcore"
    echo "startup_ns = $&tstart"
  end
  destroy all
end

* frequency against supply, codes and vtune frozen
let kv = 0
foreach vname 1p71 1p80 1p89
  reset
  alter vvt dc = $&vstep
  alter @vvt[pwl] = [ 0 $&vstep 1n $&vstep ]
  let vn = 1.71 + 0.09*kv
  alter vddc dc = $&vn
  alter vddb dc = $&vn
  alter vddl dc = $&vn
  alter ven dc = $&vn
  let tv0 = tb0/vsup*vn
  let tv1 = tb1/vsup*vn
  let tv2 = tb2/vsup*vn
  let tv3 = tb3/vsup*vn
  let tv4 = tb4/vsup*vn
  alter vbs0 dc = $&tv0
  alter vbs1 dc = $&tv1
  alter vbs2 dc = $&tv2
  alter vbs3 dc = $&tv3
  alter vbs4 dc = $&tv4
  let lv0 = bit0*vn
  let lv1 = bit1*vn
  let lv2 = bit2*vn
  let lv3 = bit3*vn
  alter vbd0 dc = $&lv0
  alter vbd1 dc = $&lv1
  alter vbd2 dc = $&lv2
  alter vbd3 dc = $&lv3
  tran 4p 16n 0 4p
  let vs = v(s1) - v(s2)
  let tp = 0
  meas tran tp trig vs val=0 rise=1 td=13.5n targ vs val=0 rise=9 td=13.5n
  let fv = 0
  if tp > 0
    let fv = 8/tp/1e9
  else
    let nmeas_bad = nmeas_bad + 1
  end
  echo "f_vdd{$vname}_ghz = $&fv"
  destroy all
  let kv = kv + 1
end

* terminal stress at band 0, both vtune ends, top then trimmed bias code
* The lower pair's source is the tail node, so its terminal voltages are
* taken against the tail rather than ground.
let stress_core = 0
let stress_bank = 0
let stress_trim = 0
let kst = 0
foreach vtend 0.4 1.4 0.4 1.4
  reset
  alter vbd3 dc = 0
  if kst < 2
    alter vbs0 dc = $&vsup
    alter vbs1 dc = $&vsup
    alter vbs2 dc = $&vsup
    alter vbs3 dc = $&vsup
    alter vbs4 dc = $&vsup
  else
    alter vbs0 dc = $&tb0
    alter vbs1 dc = $&tb1
    alter vbs2 dc = $&tb2
    alter vbs3 dc = $&tb3
    alter vbs4 dc = $&tb4
  end
  alter vvt dc = $vtend
  alter @vvt[pwl] = [ 0 $vtend 1n $vtend ]
  tran 4p 16n 0 4p
  let sc = vector(17)*0
  let sc[0] = vecmax(abs(v(xcore.tail)))
  let sc[1] = vecmax(abs(v(s2) - v(da)))
  let sc[2] = vecmax(abs(v(sct)))
  let sc[3] = vecmax(abs(v(vddc) - v(sct)))
  let sc[4] = vecmax(abs(v(s1) - v(db)))
  let sc[5] = vecmax(abs(v(vddc) - v(xcore.tail)))
  let sc[6] = vecmax(abs(v(s1) - v(da)))
  let sc[7] = vecmax(abs(v(vddc) - v(s1)))
  let sc[8] = vecmax(abs(v(vddc) - v(da)))
  let sc[9] = vecmax(abs(v(s2) - v(db)))
  let sc[10] = vecmax(abs(v(vddc) - v(s2)))
  let sc[11] = vecmax(abs(v(vddc) - v(db)))
  let sc[12] = vecmax(abs(v(s2) - v(xcore.tail)))
  let sc[13] = vecmax(abs(v(da) - v(xcore.tail)))
  let sc[14] = vecmax(abs(v(s1) - v(xcore.tail)))
  let sc[15] = vecmax(abs(v(db) - v(xcore.tail)))
  let sc[16] = vecmax(abs(v(da) - v(db)))
  let sb = vector(18)*0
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
  let sc_max = vecmax(sc)
  let sb_max = vecmax(sb)
  if kst < 2
    if sc_max > stress_core
      let stress_core = sc_max
    end
    if sb_max > stress_bank
      let stress_bank = sb_max
    end
  else
    if sc_max > stress_trim
      let stress_trim = sc_max
    end
    if sb_max > stress_trim
      let stress_trim = sb_max
    end
  end
  destroy all
  let kst = kst + 1
end
let stress_max = stress_core
if stress_bank > stress_max
  let stress_max = stress_bank
end
echo "stress_core_v = $&stress_core"
echo "stress_bank_v = $&stress_bank"
echo "stress_max_v = $&stress_max"
echo "stress_trim_v = $&stress_trim"
echo "meas_failures = $&nmeas_bad"
echo "osc bench: done"
.endc
.end
