* Capacitor bank and varactors
.subckt bank s1 s2 band0 band1 band2 band3 vtune vtrack vdd vss
* tracking span: vt_hold_ref +- 0.40 V

* mid-supply reference for off switches
xrtop vdd vmid vss sky130_fd_pr__res_high_po w=0.35 l=150 ; 140 kohm, 6 uA divider
xrbot vmid vss vss sky130_fd_pr__res_high_po w=0.35 l=150 ; matches xrtop

* bit 0
* The drawn bottom-plate nodes carry 5 to 19 fF of wiring each, so the MIM pairs are sized for even steps
* on the extracted bank. The larger bits are narrow plates, because their fringe share, which moves with the
* corner, keeps their weights moving together with the LSB's.
xc0a s1 n0a sky130_fd_pr__cap_mim_m3_1 w=2.37 l=2.37 ; 13 fF LSB
xc0b s2 n0b sky130_fd_pr__cap_mim_m3_1 w=2.37 l=2.37 ; 13 fF LSB
xsw0 n0a band0 n0b vss sky130_fd_pr__nfet_01v8 w=2.67 l=0.15 nf=1 ad=0.774 as=0.774 pd=5.92 ps=5.92 ; Q over 40 on
xr0a n0a line0 vss sky130_fd_pr__res_high_po w=0.35 l=54 ; 50 kohm bias feed
xr0b n0b line0 vss sky130_fd_pr__res_high_po w=0.35 l=54 ; 50 kohm bias feed
xdn0 line0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; nodes to 0 V when on
xup0 line0 band0 vmid vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; nodes to mid-supply when off

* bit 1
xc1a s1 n1a sky130_fd_pr__cap_mim_m3_1 w=1.65 l=6.22 ; 2 LSB
xc1b s2 n1b sky130_fd_pr__cap_mim_m3_1 w=1.65 l=6.22 ; 2 LSB
xsw1 n1a band1 n1b vss sky130_fd_pr__nfet_01v8 w=5.34 l=0.15 nf=2 ad=0.774 as=1.549 pd=5.92 ps=11.84 ; 2 LSB switch
xr1a n1a line1 vss sky130_fd_pr__res_high_po w=0.35 l=54 ; 50 kohm bias feed
xr1b n1b line1 vss sky130_fd_pr__res_high_po w=0.35 l=54 ; 50 kohm bias feed
xdn1 line1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; nodes to 0 V when on
xup1 line1 band1 vmid vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; nodes to mid-supply when off

* bit 2
xc2a s1 n2a sky130_fd_pr__cap_mim_m3_1 w=1.33 l=14.42 ; 4 LSB
xc2b s2 n2b sky130_fd_pr__cap_mim_m3_1 w=1.33 l=14.42 ; 4 LSB
xsw2 n2a band2 n2b vss sky130_fd_pr__nfet_01v8 w=10.68 l=0.15 nf=4 ad=1.549 as=2.323 pd=11.84 ps=17.76 ; 4 LSB switch
xr2a n2a line2 vss sky130_fd_pr__res_high_po w=0.35 l=54 ; 50 kohm bias feed
xr2b n2b line2 vss sky130_fd_pr__res_high_po w=0.35 l=54 ; 50 kohm bias feed
xdn2 line2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; nodes to 0 V when on
xup2 line2 band2 vmid vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; nodes to mid-supply when off

* bit 3
xc3a s1 n3a sky130_fd_pr__cap_mim_m3_1 w=1.24 l=30 ; 8 LSB, at the generator's longest side
xc3b s2 n3b sky130_fd_pr__cap_mim_m3_1 w=1.24 l=30 ; 8 LSB, at the generator's longest side
xsw3 n3a band3 n3b vss sky130_fd_pr__nfet_01v8 w=21.36 l=0.15 nf=8 ad=3.097 as=3.872 pd=23.68 ps=29.6 ; 8 LSB switch
xr3a n3a line3 vss sky130_fd_pr__res_high_po w=0.35 l=54 ; 50 kohm bias feed
xr3b n3b line3 vss sky130_fd_pr__res_high_po w=0.35 l=54 ; 50 kohm bias feed
xdn3 line3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; nodes to 0 V when on
xup3 line3 band3 vmid vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; nodes to mid-supply when off

* fine varactor, body at VDD
* The coupling is smaller than the varactor's oxide capacitance, so only about 0.43 of the tank's swing
* reaches the gate oxide, which keeps it under its rating at the top bias code at ff_cold.
xcv1 s1 vf1 sky130_fd_pr__cap_mim_m3_1 w=10.32 l=10.32 ; about 220 fF
xvar1 vf1 vtune vf1 vf1 sky130_fd_pr__pfet_01v8 w=35.4 l=1 nf=2 ad=5.133 as=5.133 pd=35.98 ps=35.98 ; at least 70 MHz each side of vt_hold in band 15
xrv1 vf1 vdd vss sky130_fd_pr__res_high_po w=0.35 l=5.9 ; 5 kohm, 2 ns time constant on the node
xcv2 s2 vf2 sky130_fd_pr__cap_mim_m3_1 w=10.32 l=10.32 ; matches xcv1
xvar2 vf2 vtune vf2 vf2 sky130_fd_pr__pfet_01v8 w=35.4 l=1 nf=2 ad=5.133 as=5.133 pd=35.98 ps=35.98 ; matches xvar1
xrv2 vf2 vdd vss sky130_fd_pr__res_high_po w=0.35 l=5.9 ; matches xrv1

* tracking varactor, body at VDD
* Its 2 um channel and wide finger put the balance of its range on the fine pair's, so both centre on vt_hold.
xct1 s1 vt1 sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1 ; about 410 fF, the same 0.43 of the swing as the fine pair
xtrk1 vt1 vtrack vt1 vt1 sky130_fd_pr__pfet_01v8 w=35 l=2 nf=1 ad=10.15 as=10.15 pd=70.58 ps=70.58 ; about 500 MHz over the span at 5 GHz
xrtk1 vt1 vdd vss sky130_fd_pr__res_high_po w=0.35 l=5.9 ; 5 kohm, 3.4 ns time constant, since a shorter feed costs the start-up margin
xct2 s2 vt2 sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1 ; matches xct1
xtrk2 vt2 vtrack vt2 vt2 sky130_fd_pr__pfet_01v8 w=35 l=2 nf=1 ad=10.15 as=10.15 pd=70.58 ps=70.58 ; matches xtrk1
xrtk2 vt2 vdd vss sky130_fd_pr__res_high_po w=0.35 l=5.9 ; matches xrtk1
.ends
