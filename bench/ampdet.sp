* Amplitude detector testbench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/ampdet.sp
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

* split the supplies to read the detector alone
vsup vdd 0 {vdd}
vdet vdda 0 {vdd}

* hold en high from the start
* A 30 ps clock edge during the bias start-up stops ngspice with a time step too small,
* so start-up is left to the bias testbench.
ven enraw 0 {vdd}
xen1 enraw enb_drv vdd 0 drive
xen2 enb_drv en vdd 0 drive

* feed ibias from the bias block
xbias en ib_osc ib_amp ib_div ib_buf iref_cp vt_hold vdd 0 bias
xl_osc ib_osc 0 sink
xl_buf ib_buf 0 sink
xl_cp iref_cp 0 sink
vm_amp ib_amp ibias 0

* clock at 78.125 MHz through an inverter
vclk clkraw 0 pulse(0 {vdd} 2n 30p 30p 6.37n 12.8n)
xclk clkraw clk vdd 0 drive

* drive the secondary at 5 GHz, envelope in V of differential peak
vamp amp 0 pwl(0 0.66 30n 0.66 310n 0.94 320n 0.94 600n 0.66)
bsp sp 0 v = 0.75 + 0.5*v(amp)*sin(2*3.14159265*5e9*time)
bsn sn 0 v = 0.75 - 0.5*v(amp)*sin(2*3.14159265*5e9*time)
xrs1 sp sp1 0 sky130_fd_pr__res_high_po w=2.85 l=0.5
xrs2 sn s2 0 sky130_fd_pr__res_high_po w=2.85 l=0.5

* probe s1 for its load, zero in transient
vprobe sp1 s1 dc 0 ac 1

xdut s1 s2 clk amp_ok en ibias vdda 0 ampdet

* load amp_ok with a synchroniser input
xsync amp_ok sync vdd 0 drive

xl_div ib_div 0 sink

.control
set num_threads=1
echo "running small-signal load on s1"
ac lin 1 5e9 5e9
let zpin = -1/i(vprobe) - 200
let cin_ac = real(-1e15/(2*3.14159265*5e9*imag(zpin)))

echo "running amplitude ramp transient"
tran 8p 600n 0 8p

* preset every measure so a failed one is caught
let big = 1e99
foreach m m_t_up m_t_down m_t0 m_idd m_ib m_vsup m_dr_a m_dr_b m_amp_a m_amp_b m_a_up m_a_down
  let $m = big
end

* find the flips and the clock phase
meas tran m_t0 when v(clk)=0.9 rise=1
meas tran m_t_up when v(amp_ok)=0.9 rise=1 td=30n
meas tran m_t_down when v(amp_ok)=0.9 fall=1 td=320n
meas tran m_idd avg i(vdet) from=30n to=600n
meas tran m_ib avg i(vm_amp) from=30n to=600n
meas tran m_vsup avg v(vdd) from=30n to=600n

* compare detector and replica at two amplitudes
let det_rep = v(xdut.det)-v(xdut.rep)
meas tran m_dr_a avg det_rep from=100n to=120n
meas tran m_amp_a avg v(amp) from=100n to=120n
meas tran m_dr_b avg det_rep from=240n to=260n
meas tran m_amp_b avg v(amp) from=240n to=260n

* read the amplitude half a clock before each deciding edge
let period = 12.8e-9
let m_a_up = big
let m_a_down = big
if (m_t_up < 1) & (m_t_down < 1)
  let edge_up = m_t0 + period*floor((m_t_up - m_t0)/period) - period/2
  let edge_down = m_t0 + period*floor((m_t_down - m_t0)/period) - period/2
  meas tran m_a_up find v(amp) at=edge_up
  meas tran m_a_down find v(amp) at=edge_down
end

* report only when every measure was found
let failed = 0
foreach m m_t_up m_t_down m_t0 m_idd m_ib m_vsup m_dr_a m_dr_b m_amp_a m_amp_b m_a_up m_a_down
  let value = $m
  if abs(value) > 1e98
    echo "measure failed: $m"
    let failed = failed + 1
  end
end

if failed = 0
  let rise_mv = m_a_up*1e3
  let fall_mv = m_a_down*1e3
  let threshold_mv = (rise_mv + fall_mv)/2
  let hysteresis_mv = rise_mv - fall_mv
  let detector_gain = (m_dr_b - m_dr_a)/(m_amp_b - m_amp_a)
  let cin_s1_ff = ac1.cin_ac
  let supply_ua = -m_idd*1e6
  let ibias_ua = m_ib*1e6
  let power_mw = (-m_idd + m_ib)*m_vsup*1e3
  foreach f threshold_mv hysteresis_mv rise_mv fall_mv detector_gain cin_s1_ff supply_ua ibias_ua power_mw
    let value = $f
    echo "$f = $&value"
  end
else
  echo "ampdet bench incomplete: $&failed measures failed"
end

* CPU time of the whole run
shell python3 $ROOT/bench/ngspice_cpu.py
.endc
.end
