* Loop filter

.subckt lpf vtune vt_hold cal vdd vss

* set the zero
XRzero vtune zero vss sky130_fd_pr__res_high_po w=1.41 l=68.2  $ 16 kohm, zero at 0.66 MHz
XC1 zero vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 m=10 mult=10  $ 15 pF, 1.5 pF a unit

* smooth the ripple
XC2 vtune vss sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3  $ 85 fF, what the varactors leave of 0.5 pF

* hold vtune at vt_hold during calibration
XMcalinvn cal_b cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum logic
XMcalinvp cal_b cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum logic
XMholdn vtune cal vt_hold vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 1 kohm with the pfet
XMholdp vtune cal_b vt_hold vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 1 kohm with the nfet

.ends lpf
