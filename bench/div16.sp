* Divide-by-sixteen and reference divider testbench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/tspc_div2.sp
.include ../spice/div16.sp
.param vdd=1.8
.option method=trap

.param fclk=2.73e9 fref=156.25e6
.param tclk={1/fclk} tref={1/fref}

* split supplies so each current reads alone
vdiv vdd_div 0 {vdd}
vrefdiv vdd_ref 0 {vdd}
vaux vdd_aux 0 {vdd}

* drive the fast clock through a kit inverter
vclk clk_src 0 pulse(0 {vdd} {0.5*tclk} 30p 30p {0.5*tclk-30p} {tclk})
xpc clk clk_src vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc clk clk_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* place the divider
xdiv clk fb vdd_div 0 div16

* load with the pfd fb input buffer
xpb1 fb_b fb vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnb1 fb_b fb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb2 fb_bb fb_b vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb2 fb_bb fb_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire estimate, 100 um to the pfd
cfb fb 0 10f

* drive the reference through a kit inverter
vref ref_src 0 pulse(0 {vdd} {0.5*tref} 100p 100p {0.5*tref-100p} {tref})
xpr refclk ref_src vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr refclk ref_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* place the reference divider with a logic clock buffer load
xref refclk clk_logic clk_logic_b vdd_ref 0 tspc_div2
xpl logic_b clk_logic vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnl logic_b clk_logic 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire estimate, logic clock route
clogic clk_logic 0 10f

.control
set num_threads=1
tran 2p 60n 0
let hv = 0.5*v(vdd_aux)[0]

* measure the fast clock period
meas tran tc1 when v(clk)=$&hv rise=10
meas tran tc2 when v(clk)=$&hv rise=110
let tc = (tc2-tc1)/100

* measure the ratio over five output periods
meas tran tq2 when v(fb)=$&hv rise=2
meas tran tq7 when v(fb)=$&hv rise=7
let ratio = (tq7-tq2)/(5*tc)

* measure the output duty cycle
meas tran tqf when v(fb)=$&hv fall=1 td=$&tq2
meas tran tq3 when v(fb)=$&hv rise=3
let duty = 100*(tqf-tq2)/(tq3-tq2)

* trace clk to q back through the ripple chain
* Each stage edge is searched from one of its own clock periods earlier, because
* the whole chain delay can exceed one input period.
let t4 = tq7
let back = tq7-8*tc
meas tran t3 when v(xdiv.q3)=$&hv rise=1 td=$&back
let back = t3-4*tc
meas tran t2 when v(xdiv.q2)=$&hv rise=1 td=$&back
let back = t2-2*tc
meas tran t1 when v(xdiv.q1)=$&hv rise=1 td=$&back
let back = t1-tc
meas tran t0 when v(clk)=$&hv rise=1 td=$&back
let delay = 1e12*(tq7-t0)

* average the divider current over whole output periods
meas tran idiv avg i(vdiv) from=$&tq2 to=$&tq7
let idiv_ua = -1e6*idiv

* measure the reference divider ratio and duty cycle
meas tran tr1 when v(refclk)=$&hv rise=2
meas tran tr2 when v(refclk)=$&hv rise=6
meas tran tl1 when v(clk_logic)=$&hv rise=1
meas tran tl2 when v(clk_logic)=$&hv rise=3
meas tran tlf when v(clk_logic)=$&hv fall=1 td=$&tl1
let ref_ratio = 2*(tl2-tl1)/(tr2-tr1)
let ref_duty = 100*(tlf-tl1)/((tl2-tl1)/2)

* average the reference divider current over two output periods
meas tran iref avg i(vrefdiv) from=$&tl1 to=$&tl2
let iref_ua = -1e6*iref

* measure the droop of the held node while refclk is low
meas tran tfall when v(refclk)=$&hv fall=3
let tlow = tfall+0.3e-9
let tend = tfall+0.5*(tr2-tr1)/4-0.2e-9
meas tran vstart find v(xref.state) at=$&tlow
meas tran vend find v(xref.state) at=$&tend
let droop = 1000*abs(vend-vstart)
let tlow2 = tlow+(tr2-tr1)/4
let tend2 = tend+(tr2-tr1)/4
meas tran vstart2 find v(xref.state) at=$&tlow2
meas tran vend2 find v(xref.state) at=$&tend2
let droop2 = 1000*abs(vend2-vstart2)
let droop = max(droop, droop2)

* print the figures
echo "div_ratio = $&ratio"
echo "div16_duty_pct = $&duty"
echo "div16_clk_to_q_ps = $&delay"
echo "div16_current_ua = $&idiv_ua"
echo "ref_div_ratio = $&ref_ratio"
echo "ref_div_duty_pct = $&ref_duty"
echo "ref_div_current_ua = $&iref_ua"
echo "ref_div_hold_droop_mv = $&droop"

* CPU time of the whole run
shell python3 $ROOT/bench/ngspice_cpu.py
.endc
.end
