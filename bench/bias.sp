* Bias reference testbench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.sp
.param vdd=1.8
.option method=trap

* drive inputs through a kit inverter
.subckt drive in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends drive

* sink like a consumer's diode-connected nfet
.subckt sink in vss
xn in in vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends sink

vsup vdd 0 {vdd}

* assert en at 100 ns
ven enraw 0 pwl(0 0 100n 0 100.05n {vdd})
xen1 enraw enb_drv vdd 0 drive
xen2 enb_drv en vdd 0 drive

xdut en ib_osc ib_amp ib_div ib_buf iref_cp vt_hold vdd 0 bias

* load each output with a monitored sink
vm_osc ib_osc n_osc 0
xl_osc n_osc 0 sink
vm_amp ib_amp n_amp 0
xl_amp n_amp 0 sink
vm_buf ib_buf n_buf 0
xl_buf n_buf 0 sink
vm_cp iref_cp n_cp 0
xl_cp n_cp 0 sink

* drop the ib_div pin to about 0.4 V at 6.2 us
vm_div ib_div n_div pwl(0 0 6.2u 0 6.25u -0.45)
xl_div n_div 0 sink

* stand in for the loop filter and its cal switch
xcaln vt_hold cal vtune 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcalp vt_hold calb vtune vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrf vtune vc1 0 sky130_fd_pr__res_high_po w=1.41 l=69
xc1 vc1 0 sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
xc2 vtune 0 sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18

* preset the filter to 0.4 V, later 1.4 V, before each calibration
xpren vpre pre vtune 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprep vpre preb vtune vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
vpre vpre 0 pwl(0 0.4 3.1u 0.4 3.11u 1.4)

* sequence preset and calibration
vcal calraw 0 pwl(0 0 2.1u 0 2.10005u {vdd} 3.1u {vdd} 3.10005u 0 5.1u 0 5.10005u {vdd})
xcal1 calraw calb vdd 0 drive
xcal2 calb cal vdd 0 drive
vpr preraw 0 pwl(0 {vdd} 2.1u {vdd} 2.10005u 0 3.1u 0 3.10005u {vdd} 5.1u {vdd} 5.10005u 0)
xpr1 preraw preb vdd 0 drive
xpr2 preb pre vdd 0 drive

.control
set num_threads=1
echo "running bias transient"
tran 0.5n 6.6u 0 0.5n

* preset every measure so a failed one is caught
let big = 1e99
foreach m m_ib_osc m_ib_amp m_ib_div m_ib_buf m_iref_cp m_v_osc m_v_cp m_vt_hold m_vt_rep m_idd m_t_en m_t_osc m_t_cp m_t_vt m_vt_lo m_vt_hi m_ib_div_low m_v_div_low m_vsup
  let $m = big
end

* read currents and levels after settling
meas tran m_ib_osc avg i(vm_osc) from=1.8u to=2.0u
meas tran m_ib_amp avg i(vm_amp) from=1.8u to=2.0u
meas tran m_ib_div avg i(vm_div) from=1.8u to=2.0u
meas tran m_ib_buf avg i(vm_buf) from=1.8u to=2.0u
meas tran m_iref_cp avg i(vm_cp) from=1.8u to=2.0u
meas tran m_v_osc avg v(ib_osc) from=1.8u to=2.0u
meas tran m_v_cp avg v(iref_cp) from=1.8u to=2.0u
meas tran m_vt_hold avg v(vt_hold) from=1.8u to=2.0u
meas tran m_vt_rep avg v(xdut.vrep) from=1.8u to=2.0u
meas tran m_idd avg i(vsup) from=1.8u to=2.0u
meas tran m_vsup avg v(vdd) from=1.8u to=2.0u

* time the start-up from en to within 2 percent
meas tran m_t_en when v(en)=0.9 rise=1
let lim_osc = 0.98*m_ib_osc
let lim_cp = 0.98*m_iref_cp
let lim_vt = 0.98*m_vt_hold
meas tran m_t_osc when i(vm_osc)=lim_osc rise=1
meas tran m_t_cp when i(vm_cp)=lim_cp rise=1
meas tran m_t_vt when v(vt_hold)=lim_vt rise=1

* read the filter 1 us after each calibration starts
meas tran m_vt_lo find v(vtune) at=3.1u
meas tran m_vt_hi find v(vtune) at=6.1u

* read the output current with its pin near 0.4 V
meas tran m_ib_div_low avg i(vm_div) from=6.4u to=6.6u
meas tran m_v_div_low avg v(ib_div) from=6.4u to=6.6u

* report only when every measure was found
let failed = 0
foreach m m_ib_osc m_ib_amp m_ib_div m_ib_buf m_iref_cp m_v_osc m_v_cp m_vt_hold m_vt_rep m_idd m_t_en m_t_osc m_t_cp m_t_vt m_vt_lo m_vt_hi m_ib_div_low m_v_div_low m_vsup
  let value = $m
  if abs(value) > 1e98
    echo "measure failed: $m"
    let failed = failed + 1
  end
end

if failed = 0
  let ib_osc_ua = m_ib_osc*1e6
  let ib_amp_ua = m_ib_amp*1e6
  let ib_div_ua = m_ib_div*1e6
  let ib_buf_ua = m_ib_buf*1e6
  let iref_cp_ua = m_iref_cp*1e6
  let load_node_v = m_v_osc
  let iref_node_v = m_v_cp
  let vt_hold_v = m_vt_hold
  let vt_replica_v = m_vt_rep
  let vt_offset_mv = (m_vt_hold - m_vt_rep)*1e3
  let vt_error_from_0v4_mv = abs(m_vt_lo - m_vt_hold)*1e3
  let vt_error_from_1v4_mv = abs(m_vt_hi - m_vt_hold)*1e3
  let startup_ib_ns = (m_t_osc - m_t_en)*1e9
  let startup_iref_ns = (m_t_cp - m_t_en)*1e9
  let startup_vt_ns = (m_t_vt - m_t_en)*1e9
  let startup_ns = startup_ib_ns
  if startup_iref_ns > startup_ns
    let startup_ns = startup_iref_ns
  end
  if startup_vt_ns > startup_ns
    let startup_ns = startup_vt_ns
  end
  let supply_ua = -m_idd*1e6
  let power_mw = -m_idd*m_vsup*1e3
  let ib_div_at_low_pin_ua = m_ib_div_low*1e6
  let low_pin_v = m_v_div_low
  foreach f ib_osc_ua ib_amp_ua ib_div_ua ib_buf_ua iref_cp_ua load_node_v iref_node_v vt_hold_v vt_replica_v vt_offset_mv vt_error_from_0v4_mv vt_error_from_1v4_mv startup_ns startup_ib_ns startup_iref_ns startup_vt_ns supply_ua power_mw ib_div_at_low_pin_ua low_pin_v
    let value = $f
    echo "$f = $&value"
  end
else
  echo "bias bench incomplete: $&failed measures failed"
end
.endc
.end
