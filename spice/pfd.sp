* Phase-frequency detector

.subckt pfd ref fb up upb dn dnb in_window vdd vss

* buffer both inputs alike
* The buffers are a size larger than the load needs, to cut their delay mismatch.
Xrefin1 ref vss vss vdd vdd ref_n sky130_fd_sc_hd__inv_2
Xrefin2 ref_n vss vss vdd vdd ref_buf sky130_fd_sc_hd__inv_4
Xfbin1 fb vss vss vdd vdd fb_n sky130_fd_sc_hd__inv_2
Xfbin2 fb_n vss vss vdd vdd fb_buf sky130_fd_sc_hd__inv_4

* detect with reset flops
Xffup ref_buf vdd reset_n vss vss vdd vdd up_q sky130_fd_sc_hd__dfrtp_1
Xffdn fb_buf vdd reset_n vss vss vdd vdd dn_q sky130_fd_sc_hd__dfrtp_1

* reset both once both are high
* The delay cell holds RESET_B low for about twice the flops' minimum reset pulse. The overlap still stays
* several times the switches' turn-on time, so the pump has no dead zone.
Xreset up_q dn_q vss vss vdd vdd reset_request sky130_fd_sc_hd__nand2_1
Xresetdly reset_request vss vss vdd vdd reset_n sky130_fd_sc_hd__clkdlybuf4s25_1

* drive the up switches
* A pass gate stands in for the first inverter on the complement side, so both outputs switch together.
* The last stages are skewed so that each steering pair crosses while both switches still conduct. A crossing
* at mid-supply would turn both off for a moment and let the source node recharge from vtune.
XMupan up_m up_q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ first stage
XMupap up_m up_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ first stage
XMupbn up up_m vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ strong pull-down
XMupbp up up_m vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98  $ weak pull-up
XMuptn up_q vdd up_t vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ matches the first stage delay
XMuptp up_q vss up_t vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ matches the first stage delay
XMupcn upb up_t vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ strong pull-down
XMupcp upb up_t vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98  $ weak pull-up

* drive the down switches
XMdnan dn_m dn_q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ first stage
XMdnap dn_m dn_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ first stage
XMdnbn dn dn_m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak pull-down
XMdnbp dn dn_m vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ strong pull-up
XMdntn dn_q vdd dn_t vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ matches the first stage delay
XMdntp dn_q vss dn_t vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ matches the first stage delay
XMdncn dnb dn_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak pull-down
XMdncp dnb dn_t vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ strong pull-up

* flag edges that lie within the window
* The two delay cells set the window, about 0.5 ns at tt.
Xrefdly1 ref_buf vss vss vdd vdd ref_mid sky130_fd_sc_hd__clkdlybuf4s50_1
Xrefdly2 ref_mid vss vss vdd vdd ref_late sky130_fd_sc_hd__clkdlybuf4s25_1
Xfbdly1 fb_buf vss vss vdd vdd fb_mid sky130_fd_sc_hd__clkdlybuf4s50_1
Xfbdly2 fb_mid vss vss vdd vdd fb_late sky130_fd_sc_hd__clkdlybuf4s25_1
Xwinref ref_late fb_buf vss vss vdd vdd fb_close sky130_fd_sc_hd__dfxtp_1
Xwinfb fb_late ref_buf vss vss vdd vdd ref_close sky130_fd_sc_hd__dfxtp_1
Xwindow fb_close ref_close vss vss vdd vdd in_window sky130_fd_sc_hd__and2_1

.ends pfd
