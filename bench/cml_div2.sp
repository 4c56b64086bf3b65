* CML divide-by-two testbench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/cml_div2.sp
.include ../spice/tspc_div2.sp
.include ../spice/div16.sp
.param vdd=1.8
.option method=trap

.param fin=5e9 amp=0.6 vcm=0.75

* split supplies so each current reads alone
vdiv vdd_div 0 {vdd}
vd16 vdd_d16 0 {vdd}
vaux vdd_aux 0 {vdd}
ven en 0 {vdd}

* source 20 uA through a pfet mirror as the bias block does
iref pbias 0 20u
xpref pbias pbias vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout ibias pbias vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* drive differentially through 200 ohm, the tank output impedance
vsp src_p 0 dc {vcm} ac 1 sin({vcm} {amp} {fin})
vsn src_n 0 dc {vcm} sin({vcm} {-amp} {fin})
xrsp src_p inp 0 sky130_fd_pr__res_high_po w=2.85 l=0.5
xrsn src_n inn 0 sky130_fd_pr__res_high_po w=2.85 l=0.5

* place the divider
xdut inp inn d2 en ibias vdd_div 0 cml_div2

* wire estimate, d2 route to div16
cd2 d2 0 5f

* load with the real div16 and the pfd fb input buffer
xd16 d2 fb vdd_d16 0 div16
xpb1 fb_b fb vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnb1 fb_b fb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb2 fb_bb fb_b vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb2 fb_bb fb_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire estimate, 100 um to the pfd
cfb fb 0 10f

.control
set num_threads=1

* estimate the input capacitance from the admittance at 5 GHz
ac lin 1 5e9 5e9
let cin = 1e15*imag(-i(vsp)/v(inp))/(2*pi*5e9)
set cin_ff = "$&cin"

* run at 5 GHz and 0.6 V for duty cycle and current
tran 3p 20n 0
let hv = 0.5*v(vdd_aux)[0]
meas tran ta when v(d2)=$&hv rise=10
meas tran tb when v(d2)=$&hv rise=40
meas tran tf when v(d2)=$&hv fall=1 td=$&ta
let duty = 100*(tf-ta)/((tb-ta)/30)
meas tran idiv avg i(vdiv) from=$&ta to=$&tb
meas tran id16 avg i(vd16) from=$&ta to=$&tb
let idiv_ua = -1e6*idiv
let id16_ua = -1e6*id16
let pdiv_mw = -1e3*idiv*v(vdd_div)[0]
set duty = "$&duty"
set idiv = "$&idiv_ua"
set pdiv = "$&pdiv_mw"
set id16 = "$&id16_ua"

* check the ratios over the input range
* Edges are counted from the waveforms rather than measured, so a divider that
* stops toggling gives a failing ratio instead of a failed measure.
set ok = 1
foreach f 5e9 4.5e9 5.5e9
  foreach a 0.3 0.9
    alterparam fin=$f
    alterparam amp=$a
    reset
    tran 3p 20n 0
    let hv = 0.5*v(vdd_aux)[0]
    let s_in = v(src_p)-0.75+hv
    let s_d2 = v(d2)
    let s_fb = v(fb)
    let n = length(time)
    let tt = time[1,n-1]
    let win = tt gt 3e-9
    foreach sig s_in s_d2 s_fb
      let x = $sig gt hv
      let e = x[1,n-1]*(1-x[0,n-2])*win
      let count = mean(e)*length(e)
      let first = vecmin(tt*e+(1-e))
      let last = vecmax(tt*e)
      let c_$sig = count
      let p_$sig = (last-first)/max(count-1, 1)
    end
    let r2 = p_s_d2/p_s_in
    let r32 = p_s_fb/p_s_in
    echo "input $f Hz at $a V: d2 ratio $&r2, fb ratio $&r32"
    if abs(r2-2) gt 0.01
      set ok = 0
    end
    if abs(r32-32) gt 0.1
      set ok = 0
    end
    if c_s_fb lt 2
      set ok = 0
    end
  end
end

* search the smallest amplitude that still divides at 5.45 GHz
alterparam fin=5.45e9
set amin = 0
foreach a 0.3 0.2 0.15 0.1 0.07 0.05 0.035 0.025
  alterparam amp=$a
  reset
  tran 3p 10n 0
  let hv = 0.5*v(vdd_aux)[0]
    let s_in = v(src_p)-0.75+hv
    let s_d2 = v(d2)
    let s_fb = v(fb)
    let n = length(time)
    let tt = time[1,n-1]
    let win = tt gt 3e-9
    foreach sig s_in s_d2 s_fb
      let x = $sig gt hv
      let e = x[1,n-1]*(1-x[0,n-2])*win
      let count = mean(e)*length(e)
      let first = vecmin(tt*e+(1-e))
      let last = vecmax(tt*e)
      let c_$sig = count
      let p_$sig = (last-first)/max(count-1, 1)
    end
  let r2 = p_s_d2/p_s_in
  echo "5.45 GHz at $a V: d2 ratio $&r2"
  if abs(r2-2) gt 0.01
    break
  end
  set amin = $a
end

* read the supply current with en low
alter ven dc=0
op
let ioff = -1e6*i(vdiv)

* print the figures
echo "divides_ok = $ok"
echo "d2_duty_pct = $duty"
echo "cml_div2_current_ua = $idiv"
echo "cml_div2_power_mw = $pdiv"
echo "div16_current_at_2g5_ua = $id16"
echo "input_cap_ff = $cin_ff"
echo "min_amp_v = $amin"
echo "off_current_ua = $&ioff"

* CPU time of the whole run
shell python3 $ROOT/bench/ngspice_cpu.py
.endc
.end
