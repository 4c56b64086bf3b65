* Capacitor bank and varactors
.subckt bank s1 s2 band0 band1 band2 band3 vtune vdd vss

* mid-supply reference for off switches
xrtop vdd vmid vss sky130_fd_pr__res_high_po w=0.35 l=150 ; 140 kohm, 6 uA divider
xrbot vmid vss vss sky130_fd_pr__res_high_po w=0.35 l=150 ; matches xrtop

* bit 0
xc0a s1 n0a sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44 ; 4.2 fF LSB
xc0b s2 n0b sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44 ; 4.2 fF LSB
xsw0 n0a band0 n0b vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; Q over 40 on
xr0a n0a line0 vss sky130_fd_pr__res_high_po w=0.35 l=54 ; 50 kohm bias feed
xr0b n0b line0 vss sky130_fd_pr__res_high_po w=0.35 l=54 ; 50 kohm bias feed
xdn0 line0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; nodes to 0 V when on
xup0 line0 band0 vmid vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; nodes to mid-supply when off

* bit 1
xc1a s1 n1a sky130_fd_pr__cap_mim_m3_1 w=1.44 l=2.88 ; 2 LSB
xc1b s2 n1b sky130_fd_pr__cap_mim_m3_1 w=1.44 l=2.88 ; 2 LSB
xsw1 n1a band1 n1b vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=2 ad=0.348 as=0.696 pd=2.98 ps=5.96 ; 2 LSB switch
xr1a n1a line1 vss sky130_fd_pr__res_high_po w=0.35 l=54 ; 50 kohm bias feed
xr1b n1b line1 vss sky130_fd_pr__res_high_po w=0.35 l=54 ; 50 kohm bias feed
xdn1 line1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; nodes to 0 V when on
xup1 line1 band1 vmid vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; nodes to mid-supply when off

* bit 2
xc2a s1 n2a sky130_fd_pr__cap_mim_m3_1 w=2.88 l=2.88 ; 4 LSB
xc2b s2 n2b sky130_fd_pr__cap_mim_m3_1 w=2.88 l=2.88 ; 4 LSB
xsw2 n2a band2 n2b vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=4 ad=0.696 as=1.044 pd=5.96 ps=8.94 ; 4 LSB switch
xr2a n2a line2 vss sky130_fd_pr__res_high_po w=0.35 l=54 ; 50 kohm bias feed
xr2b n2b line2 vss sky130_fd_pr__res_high_po w=0.35 l=54 ; 50 kohm bias feed
xdn2 line2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; nodes to 0 V when on
xup2 line2 band2 vmid vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; nodes to mid-supply when off

* bit 3
xc3a s1 n3a sky130_fd_pr__cap_mim_m3_1 w=2.88 l=5.76 ; 8 LSB
xc3b s2 n3b sky130_fd_pr__cap_mim_m3_1 w=2.88 l=5.76 ; 8 LSB
xsw3 n3a band3 n3b vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 nf=8 ad=1.392 as=1.74 pd=11.92 ps=14.9 ; 8 LSB switch
xr3a n3a line3 vss sky130_fd_pr__res_high_po w=0.35 l=54 ; 50 kohm bias feed
xr3b n3b line3 vss sky130_fd_pr__res_high_po w=0.35 l=54 ; 50 kohm bias feed
xdn3 line3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; nodes to 0 V when on
xup3 line3 band3 vmid vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; nodes to mid-supply when off

* varactors, gate on vtune, body side coupled to the tank
xcv1 s1 v1 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 ; 40 fF, halves the swing on v1
xcv2 s2 v2 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 ; 40 fF, halves the swing on v2
xvar1 v1 vtune v1 v1 sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48 ; 50 fF on vtune
xvar2 v2 vtune v2 v2 sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48 ; 50 fF on vtune
xrv1 v1 vdd vss sky130_fd_pr__res_high_po w=0.35 l=43 ; 40 kohm to VDD
xrv2 v2 vdd vss sky130_fd_pr__res_high_po w=0.35 l=43 ; 40 kohm to VDD
.ends
