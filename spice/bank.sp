* Capacitor bank and varactors
.subckt bank s1 s2 band0 band1 band2 band3 vtune vdd vss

* mid-supply reference for off switches
xrtop vdd vmid vss sky130_fd_pr__res_high_po w=0.35 l=150 ; 140 kohm, 6 uA divider
xrbot vmid vss vss sky130_fd_pr__res_high_po w=0.35 l=150 ; matches xrtop

* bit 0
xc0a s1 n0a sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91 ; 7.3 fF LSB
xc0b s2 n0b sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91 ; 7.3 fF LSB
xsw0 n0a band0 n0b vss sky130_fd_pr__nfet_01v8 w=1.87 l=0.15 nf=1 ad=0.542 as=0.542 pd=4.32 ps=4.32 ; Q over 40 on
xr0a n0a line0 vss sky130_fd_pr__res_high_po w=0.35 l=54 ; 50 kohm bias feed
xr0b n0b line0 vss sky130_fd_pr__res_high_po w=0.35 l=54 ; 50 kohm bias feed
xdn0 line0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; nodes to 0 V when on
xup0 line0 band0 vmid vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; nodes to mid-supply when off

* bit 1
xc1a s1 n1a sky130_fd_pr__cap_mim_m3_1 w=1.91 l=3.83 ; 2 LSB
xc1b s2 n1b sky130_fd_pr__cap_mim_m3_1 w=1.91 l=3.83 ; 2 LSB
xsw1 n1a band1 n1b vss sky130_fd_pr__nfet_01v8 w=3.74 l=0.15 nf=2 ad=0.542 as=1.085 pd=4.32 ps=8.64 ; 2 LSB switch
xr1a n1a line1 vss sky130_fd_pr__res_high_po w=0.35 l=54 ; 50 kohm bias feed
xr1b n1b line1 vss sky130_fd_pr__res_high_po w=0.35 l=54 ; 50 kohm bias feed
xdn1 line1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; nodes to 0 V when on
xup1 line1 band1 vmid vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; nodes to mid-supply when off

* bit 2
xc2a s1 n2a sky130_fd_pr__cap_mim_m3_1 w=3.83 l=3.83 ; 4 LSB
xc2b s2 n2b sky130_fd_pr__cap_mim_m3_1 w=3.83 l=3.83 ; 4 LSB
xsw2 n2a band2 n2b vss sky130_fd_pr__nfet_01v8 w=7.48 l=0.15 nf=4 ad=1.085 as=1.627 pd=8.64 ps=12.96 ; 4 LSB switch
xr2a n2a line2 vss sky130_fd_pr__res_high_po w=0.35 l=54 ; 50 kohm bias feed
xr2b n2b line2 vss sky130_fd_pr__res_high_po w=0.35 l=54 ; 50 kohm bias feed
xdn2 line2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; nodes to 0 V when on
xup2 line2 band2 vmid vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; nodes to mid-supply when off

* bit 3
xc3a s1 n3a sky130_fd_pr__cap_mim_m3_1 w=3.83 l=7.65 ; 8 LSB
xc3b s2 n3b sky130_fd_pr__cap_mim_m3_1 w=3.83 l=7.65 ; 8 LSB
xsw3 n3a band3 n3b vss sky130_fd_pr__nfet_01v8 w=14.96 l=0.15 nf=8 ad=2.169 as=2.712 pd=17.28 ps=21.6 ; 8 LSB switch
xr3a n3a line3 vss sky130_fd_pr__res_high_po w=0.35 l=54 ; 50 kohm bias feed
xr3b n3b line3 vss sky130_fd_pr__res_high_po w=0.35 l=54 ; 50 kohm bias feed
xdn3 line3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; nodes to 0 V when on
xup3 line3 band3 vmid vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; nodes to mid-supply when off

* varactor body taps
xrt0 vdd tap1 vss sky130_fd_pr__res_high_po w=0.35 l=21 ; 18 kohm, tap at 0.9 VDD
xrt1 tap1 tap2 vss sky130_fd_pr__res_high_po w=0.35 l=21 ; 18 kohm, tap at 0.8 VDD
xrt2 tap2 vss vss sky130_fd_pr__res_high_po w=0.35 l=168 ; 144 kohm, 10 uA divider

* varactors in three segments, body steps of 0.1 VDD
* Spread the C-V step over vtune with the body taps, and keep the coupling
* below the varactor capacitance so |Vgs| stays under 1.89 V at vtune 0.4 V.
xcva1 s1 va1 sky130_fd_pr__cap_mim_m3_1 w=3.83 l=3.83 ; 29 fF, body at VDD swings least
xvarva1 va1 vtune va1 va1 sky130_fd_pr__pfet_01v8 w=11.4 l=0.5 nf=6 ad=1.653 as=2.204 pd=13.14 ps=17.52 ; 56 fF on vtune
xrva1 va1 vdd vss sky130_fd_pr__res_high_po w=0.35 l=47 ; 40 kohm body feed
xcva2 s2 va2 sky130_fd_pr__cap_mim_m3_1 w=3.83 l=3.83 ; 29 fF, body at VDD swings least
xvarva2 va2 vtune va2 va2 sky130_fd_pr__pfet_01v8 w=11.4 l=0.5 nf=6 ad=1.653 as=2.204 pd=13.14 ps=17.52 ; 56 fF on vtune
xrva2 va2 vdd vss sky130_fd_pr__res_high_po w=0.35 l=47 ; 40 kohm body feed
xcvb1 s1 vb1 sky130_fd_pr__cap_mim_m3_1 w=4.38 l=4.38 ; 38 fF, about 0.4 coupling
xvarvb1 vb1 vtune vb1 vb1 sky130_fd_pr__pfet_01v8 w=11.4 l=0.5 nf=6 ad=1.653 as=2.204 pd=13.14 ps=17.52 ; 56 fF on vtune
xrvb1 vb1 tap1 vss sky130_fd_pr__res_high_po w=0.35 l=47 ; 40 kohm body feed
xcvb2 s2 vb2 sky130_fd_pr__cap_mim_m3_1 w=4.38 l=4.38 ; 38 fF, about 0.4 coupling
xvarvb2 vb2 vtune vb2 vb2 sky130_fd_pr__pfet_01v8 w=11.4 l=0.5 nf=6 ad=1.653 as=2.204 pd=13.14 ps=17.52 ; 56 fF on vtune
xrvb2 vb2 tap1 vss sky130_fd_pr__res_high_po w=0.35 l=47 ; 40 kohm body feed
xcvc1 s1 vc1 sky130_fd_pr__cap_mim_m3_1 w=4.38 l=4.38 ; 38 fF, about 0.4 coupling
xvarvc1 vc1 vtune vc1 vc1 sky130_fd_pr__pfet_01v8 w=11.4 l=0.5 nf=6 ad=1.653 as=2.204 pd=13.14 ps=17.52 ; 56 fF on vtune
xrvc1 vc1 tap2 vss sky130_fd_pr__res_high_po w=0.35 l=47 ; 40 kohm body feed
xcvc2 s2 vc2 sky130_fd_pr__cap_mim_m3_1 w=4.38 l=4.38 ; 38 fF, about 0.4 coupling
xvarvc2 vc2 vtune vc2 vc2 sky130_fd_pr__pfet_01v8 w=11.4 l=0.5 nf=6 ad=1.653 as=2.204 pd=13.14 ps=17.52 ; 56 fF on vtune
xrvc2 vc2 tap2 vss sky130_fd_pr__res_high_po w=0.35 l=47 ; 40 kohm body feed
.ends
