* Detector bench with pump and filter
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/pfd.sp
.include ../spice/cp.sp
.include ../spice/lpf.sp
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

* supply the detector on its own
Vpfd vdd_pfd 0 {vdd}
Vana vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* drive ref and fb, fb lagging by the offset
Vrefsrc refsrc 0 pulse(0 {vdd} 1n 40p 40p 3.16n 6.4n)
Vfbsrc fbsrc 0 pulse(0 {vdd} 1n 40p 40p 3.16n 6.4n)
Xdref refsrc ref vdrv 0 drvbuf
Xdfb fbsrc fb vdrv 0 drvbuf

* tie the pump controls
Ven sen 0 {vdd}
Vlow slow 0 0
Vicp0 sicp0 0 {vdd*(icp_code-2*floor(icp_code/2))}
Vicp1 sicp1 0 {vdd*floor(icp_code/2)}
Xden sen en vdrv 0 drvbuf
Xdicp1 sicp1 icp1 vdrv 0 drvbuf
Xdicp0 sicp0 icp0 vdrv 0 drvbuf
Xdhold slow hold vdrv 0 drvbuf
Xdcal slow cal vdrv 0 drvbuf

* stand in for the bias block, 20 uA reference and the hold voltage
* vt_hold is a DC source at its tt value, 0.79 V. It reaches only the open hold switch and the pump's limits,
* which this bench does not read.
Iset pref 0 {20u*vdd/1.8}
Xpref pref pref vdrv vdrv sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpout iref pref vdrv vdrv sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vhold vt_hold 0 0.79

Xpfd ref fb up upb dn dnb in_window vdd_pfd 0 pfd
Xcp up upb dn dnb hold icp0 icp1 iref vtpump vt_hold vt_low vt_high en vdd 0 cp
* read the pump current at its pin
Vpump vtpump vtune 0
Xlpf vtune vt_hold cal vdd 0 lpf
* load the flag with a synchroniser input
Xwinload in_window 0 0 vdrv vdrv win_n sky130_fd_sc_hd__inv_1
* add wire estimates on the switch gates
Cwup up 0 5f
Cwupb upb 0 5f
Cwdn dn 0 5f
Cwdnb dnb 0 5f

.param vstart=0.9
.ic v(vtune)={vstart} v(xlpf.zero)={vstart}

.control
set num_threads=1
op
let vddv = v(vdd)
set hi = "$&vddv"
let half = vddv/2
set half = "$&half"

echo "progress: inputs in phase"
tran 10p 15n
* time each pulse on its fast edge, upb for the pfet switches and dn for the nfet switches
meas tran up_on when v(upb)=$half fall=2
meas tran up_off when v(upb)=$half rise=2
meas tran dn_on when v(dn)=$half rise=2
meas tran dn_off when v(dn)=$half fall=2
meas tran ref_in when v(ref)=$half rise=2
meas tran ref_out when v(xpfd.ref_buf)=$half rise=2
meas tran fb_in when v(fb)=$half rise=2
meas tran fb_out when v(xpfd.fb_buf)=$half rise=2
meas tran reset_on when v(xpfd.reset_n)=$half fall=2
meas tran reset_off when v(xpfd.reset_n)=$half rise=2
meas tran ipfd avg i(vpfd) from=7.0n to=13.4n
meas tran iana avg i(vana) from=7.0n to=13.4n
meas tran qzero integ i(vpump) from=7.0n to=13.4n
let overlap_ns = (min(up_off, dn_off) - max(up_on, dn_on))*1e9
let buffer_skew_ps = ((ref_out - ref_in) - (fb_out - fb_in))*1e12
let up_dn_skew_ps = (up_on - dn_on)*1e12
let pfd_supply_ua = -ipfd*1e6
let pump_supply_ua = -iana*1e6
let pfd_power_mw = pfd_supply_ua*$hi*1e-3
set qzero = "$&qzero"
echo "overlap_ns = $&overlap_ns"
let reset_pulse_ns = (reset_off - reset_on)*1e9
echo "reset_pulse_ns = $&reset_pulse_ns"
echo "buffer_skew_ps = $&buffer_skew_ps"
echo "up_dn_skew_ps = $&up_dn_skew_ps"
echo "pfd_supply_ua = $&pfd_supply_ua"
echo "pfd_power_mw = $&pfd_power_mw"
echo "pump_supply_ua = $&pump_supply_ua"
let qfc = qzero*1e15
echo "charge_in_phase_fc = $&qfc"

set names = ( lag50ps lag200ps lag1000ps lead200ps lead1000ps )
set index = 1
foreach offset 0.05 0.2 1.0 -0.2 -1.0
  set name = $names[$index]
  let index = $index + 1
  set index = "$&index"
  echo "progress: fb lagging by $offset ns"
  let start = (1 + $offset)*1e-9
  alter @vfbsrc[pulse] = [ 0 $hi $&start 40p 40p 3.16n 6.4n ]
  tran 10p 15n
  meas tran qcycle integ i(vpump) from=7.0n to=13.4n
  let flag = v(in_window)[length(v(in_window))-1]/$hi
  let gain = (qcycle - $qzero)/($offset*1e-9)*1e6
  echo "in_window_$name = $&flag"
  echo "pump_gain_ua_$name = $&gain"
  if $index = 3
    let offset_ps = -$qzero/gain*1e18
    echo "phase_offset_ps_vt0v9 = $&offset_ps"
    set gain200 = "$&gain"
  end
  * time the switches' turn-on from the lone pulses
  if $index = 4
    meas tran edge when v(upb)=$half fall=2
    let from = edge + 0.3e-9
    let to = edge + 0.7e-9
    meas tran plateau avg i(vpump) from=$&from to=$&to
    let level = 0.9*plateau
    meas tran full when i(vpump)=$&level rise=1 td=$&edge
    let up_turn_on_ps = (full - edge)*1e12
    echo "up_turn_on_ps = $&up_turn_on_ps"
  end
  if $index = 6
    meas tran edge when v(dn)=$half rise=2
    let from = edge + 0.3e-9
    let to = edge + 0.7e-9
    meas tran plateau avg i(vpump) from=$&from to=$&to
    let level = 0.9*plateau
    meas tran full when i(vpump)=$&level fall=1 td=$&edge
    let dn_turn_on_ps = (full - edge)*1e12
    echo "dn_turn_on_ps = $&dn_turn_on_ps"
  end
end

* The static phase offset is estimated from the charge left with the inputs in phase.
set tags = ( vt0v4 vt1v4 )
set index = 1
foreach vstart 0.4 1.4
  set tag = $tags[$index]
  let index = $index + 1
  set index = "$&index"
  echo "progress: inputs in phase at vtune $vstart V"
  alterparam vstart = $vstart
  reset
  alter @vfbsrc[pulse] = [ 0 $hi 1n 40p 40p 3.16n 6.4n ]
  tran 10p 15n
  meas tran qcycle integ i(vpump) from=7.0n to=13.4n
  let qfc = qcycle*1e15
  let offset_ps = -qcycle/$gain200*1e18
  echo "charge_in_phase_fc_$tag = $&qfc"
  echo "phase_offset_ps_$tag = $&offset_ps"
end
.endc
.end
