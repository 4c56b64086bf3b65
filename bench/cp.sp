* Charge pump static bench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.sp
.include ../spice/cp.sp
.param vdd=1.8
* pump code in use
.param icp_code=1
.option method=trap

* drive the inputs through kit inverters
.subckt drvinv in out vdd vss
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends drvinv
.subckt drvbuf in out vdd vss
Xa in mid vdd vss drvinv
Xb mid out vdd vss drvinv
.ends drvbuf

* take the reference and vt_hold from the corner's bias block, on the drivers' supply
* The limits step from vt_hold by a resistor ratio of the supply only with the bias block's own reference, so
* no stand-in current feeds them. The bias block's other outputs sink into diode loads.
Xbias en ib_osc ib_amp ib_div ib_buf iref vt_hold vdrv 0 bias
Xlosc ib_osc ib_osc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlamp ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xldiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

Vsup vdd 0 {vdd}
* supply the drivers and the stand-in separately
Vdrv vdrv 0 {vdd}

* set the control levels
Vup sup 0 0
Vdn sdn 0 0
Vhold shold 0 0
Vicp0 sicp0 0 {vdd*(icp_code-2*floor(icp_code/2))}
Vicp1 sicp1 0 {vdd*floor(icp_code/2)}
* read the code in use back in the control block
Vcode code_in_use 0 {icp_code}
Rcode code_in_use 0 1meg
Ven sen 0 {vdd}
Xdup sup up vdrv 0 drvbuf
Xdupb sup upb vdrv 0 drvinv
Xddn sdn dn vdrv 0 drvbuf
Xddnb sdn dnb vdrv 0 drvinv
Xdhold shold hold vdrv 0 drvbuf
Xdicp0 sicp0 icp0 vdrv 0 drvbuf
Xdicp1 sicp1 icp1 vdrv 0 drvbuf
Xden sen en vdrv 0 drvbuf

* force vtune through a small kit resistor and read the current at the pin
Vvt vsrc 0 dc 0.9 ac 1 pwl(0 0.15 1u 0.15 4u 1.7)
Xrs vsrc vres 0 sky130_fd_pr__res_high_po w=1.41 l=1
Vmeas vres vtune 0

Xcp up upb dn dnb hold icp0 icp1 iref vtune vt_hold vt_low vt_high en vdd 0 cp
* load the flags with logic inputs
Xlh vt_high nc1 vdrv 0 drvinv
Xll vt_low nc2 vdrv 0 drvinv

.control
set num_threads=1
op
let vddv = v(vdd)
set hi = "$&vddv"
let usev = v(code_in_use)
set use = "$&usev"
echo "icp_code = $use"

echo "progress: supply and power"
alter vvt = 0.9
op
let holdv = v(vt_hold)
set hold = "$&holdv"
echo "vt_hold_v = $hold"
let isup_ua = -i(vsup)*1e6
let power_mw = -i(vsup)*v(vdd)*1e3
echo "supply_ua = $&isup_ua"
echo "power_mw = $&power_mw"

* The code in use is measured with the others, and its figures are printed without a code suffix.
set worst_code = 0
set tags = ( vt0v4 vt0v9 vt1v4 )
foreach code 0 1 2 3
  echo "progress: up and down currents over vtune, code $code"
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2)
  let level0 = bit0*$hi
  let level1 = bit1*$hi
  alter vicp0 = $&level0
  alter vicp1 = $&level1
  set suffix = "code$&bit1$&bit0"
  set worst = 0
  set index = 1
  foreach vt 0.4 0.9 1.4
    set tag = $tags[$index]
    let index = $index + 1
    set index = "$&index"
    * source alone
    alter vup = $hi
    alter vdn = 0
    set vset = $vt
    repeat 3
      alter vvt = $vset
      op
      let next = $vset + $vt - v(vtune)
      set vset = "$&next"
    end
    let cur = -i(vmeas)*1e6
    set iup = "$&cur"
    * sink alone
    alter vup = 0
    alter vdn = $hi
    set vset = $vt
    repeat 3
      alter vvt = $vset
      op
      let next = $vset + $vt - v(vtune)
      set vset = "$&next"
    end
    let cur = i(vmeas)*1e6
    set idn = "$&cur"
    * both on together
    alter vup = $hi
    alter vvt = $vt
    op
    let cur = -i(vmeas)*1e6
    set inet = "$&cur"
    let mis = 200*($iup - $idn)/($iup + $idn)
    echo "iup_ua_{$tag}_$suffix = $iup"
    echo "idn_ua_{$tag}_$suffix = $idn"
    echo "mismatch_pct_{$tag}_$suffix = $&mis"
    if $code = $use
      echo "net_both_on_ua_$tag = $inet"
      let isnom = abs($vt - 0.9) lt 0.01
      if isnom
        echo "iup_ua = $iup"
        echo "idn_ua = $idn"
      end
    end
    let isnom = abs($vt - 0.9) lt 0.01
    if isnom
      echo "icp_ua_$suffix = $iup"
    end
    let bigger = abs(mis) gt abs($worst)
    if bigger
      set worst = "$&mis"
    end
    alter vdn = 0
    alter vup = 0
  end
  if $code = $use
    set worst_use = $worst
  end
  let bigger = abs($worst) gt abs($worst_code)
  if bigger
    set worst_code = $worst
  end
end
* print magnitudes for the rows and the signs beside them
let mag = abs($worst_use)
echo "mismatch_pct = $&mag"
echo "mismatch_pct_signed = $worst_use"
let mag = abs($worst_code)
echo "mismatch_pct_worst_code = $&mag"
echo "mismatch_pct_worst_code_signed = $worst_code"

echo "progress: back to the code in use"
let bit0 = $use - 2*floor($use/2)
let bit1 = floor($use/2)
let level0 = bit0*$hi
let level1 = bit1*$hi
alter vicp0 = $&level0
alter vicp1 = $&level1
alter vdn = 0
alter vup = 0

echo "progress: leakage in hold"
alter vhold = $hi
set leak = 0
foreach vt 0.4 0.9 1.4
  alter vvt = $vt
  alter vup = $hi
  alter vdn = 0
  op
  let cur = abs(i(vmeas))*1e9
  let bigger = cur gt $leak
  if bigger
    set leak = "$&cur"
  end
  alter vup = 0
  alter vdn = $hi
  op
  let cur = abs(i(vmeas))*1e9
  let bigger = cur gt $leak
  if bigger
    set leak = "$&cur"
  end
end
echo "hold_leak_na = $leak"
alter vdn = 0

echo "progress: limit thresholds"
tran 2n 4u
let half = $hi/2
meas tran th_low find v(vtune) when v(vt_low)=$&half fall=1
meas tran th_high find v(vtune) when v(vt_high)=$&half rise=1
if th_low gt 0
  echo "vt_low_v = $&th_low"
  let lowstep = $hold - th_low
  echo "vt_low_step_v = $&lowstep"
end
if th_high gt 0
  echo "vt_high_v = $&th_high"
  let highstep = th_high - $hold
  echo "vt_high_step_v = $&highstep"
end
let sixth = $hi/6
echo "vdd_sixth_v = $&sixth"
alter vhold = 0

echo "progress: capacitance added to vtune"
alter vvt = 0.9
ac lin 4 10meg 40meg
let cpump = imag(i(vmeas)/v(vtune))/(2*pi*frequency)*1e15
let c10 = cpump[0]
let c40 = cpump[3]
echo "c_vtune_ff = $&c40"
echo "c_vtune_ff_at_10mhz = $&c10"

echo "progress: enable low"
alter ven = 0
op
let ioff = -i(vsup)*1e6
echo "supply_off_ua = $&ioff"

* CPU time of the whole run
shell python3 $ROOT/bench/ngspice_cpu.py
.endc
.end
