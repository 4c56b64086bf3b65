* Switching current-source oscillator core
.subckt osc_core da db s1 s2 sct b0 b1 b2 b3 b4 en ibias vdd vss

* lower cross-coupled pair
xm1 da s2 tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 ; 0.8 mA switch, low Ron
xm2 db s1 tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 ; matches xm1

* upper switching current sources
xm3 vdd s1 da vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54 ; 4x lower pair for start-up
xm4 vdd s2 db vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54 ; matches xm3

* enable inverter
xmen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static logic
xmen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static logic

* reference diode, four 5 uA units
xmref0 ibias ibias nsrc vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; 5 uA unit
xmref1 ibias ibias nsrc vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; 5 uA unit
xmref2 ibias ibias nsrc vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; 5 uA unit
xmref3 ibias ibias nsrc vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; 5 uA unit

* enable foot
xmfoot nsrc en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; carries the whole DAC current

* fixed 30 uA base
xmbase0 pg ibias nsrc vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; 5 uA unit
xmbase1 pg ibias nsrc vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; 5 uA unit
xmbase2 pg ibias nsrc vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; 5 uA unit
xmbase3 pg ibias nsrc vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; 5 uA unit
xmbase4 pg ibias nsrc vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; 5 uA unit
xmbase5 pg ibias nsrc vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; 5 uA unit

* binary current DAC, 1.2 uA LSB, repeated units
* Keep the span near 2:1 over the base. A wider span either fails to start
* ss_hot at the top code or overstresses the core at ff_cold.
xmd0_0 dac0 ibias nsrc vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.2 uA unit
xms0 pg b0 dac0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bit switch
xmd1_0 dac1 ibias nsrc vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.2 uA unit
xmd1_1 dac1 ibias nsrc vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.2 uA unit
xms1 pg b1 dac1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; bit switch
xmd2_0 dac2 ibias nsrc vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.2 uA unit
xmd2_1 dac2 ibias nsrc vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.2 uA unit
xmd2_2 dac2 ibias nsrc vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.2 uA unit
xmd2_3 dac2 ibias nsrc vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.2 uA unit
xms2 pg b2 dac2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; bit switch
xmd3_0 dac3 ibias nsrc vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.2 uA unit
xmd3_1 dac3 ibias nsrc vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.2 uA unit
xmd3_2 dac3 ibias nsrc vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.2 uA unit
xmd3_3 dac3 ibias nsrc vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.2 uA unit
xmd3_4 dac3 ibias nsrc vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.2 uA unit
xmd3_5 dac3 ibias nsrc vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.2 uA unit
xmd3_6 dac3 ibias nsrc vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.2 uA unit
xmd3_7 dac3 ibias nsrc vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.2 uA unit
xms3 pg b3 dac3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; bit switch
xmd4_0 dac4 ibias nsrc vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.2 uA unit
xmd4_1 dac4 ibias nsrc vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.2 uA unit
xmd4_2 dac4 ibias nsrc vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.2 uA unit
xmd4_3 dac4 ibias nsrc vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.2 uA unit
xmd4_4 dac4 ibias nsrc vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.2 uA unit
xmd4_5 dac4 ibias nsrc vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.2 uA unit
xmd4_6 dac4 ibias nsrc vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.2 uA unit
xmd4_7 dac4 ibias nsrc vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.2 uA unit
xmd4_8 dac4 ibias nsrc vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.2 uA unit
xmd4_9 dac4 ibias nsrc vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.2 uA unit
xmd4_10 dac4 ibias nsrc vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.2 uA unit
xmd4_11 dac4 ibias nsrc vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.2 uA unit
xmd4_12 dac4 ibias nsrc vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.2 uA unit
xmd4_13 dac4 ibias nsrc vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.2 uA unit
xmd4_14 dac4 ibias nsrc vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.2 uA unit
xmd4_15 dac4 ibias nsrc vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.2 uA unit
xms4 pg b4 dac4 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 ; bit switch

* pfet mirror into the bias stack
xmpd pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; up to 70 uA, low overdrive
xmpo sct pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; 1:1 with xmpd
xmpt tref pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; 1:1 with xmpd

* VB is a lower-pair replica over the tail headroom
xmrep sct sct vbx vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 ; lower-pair density
xrvb vbx vss vss sky130_fd_pr__res_high_po w=1 l=12 ; tail headroom

* tail source sets the core current
xmtref tref tref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; tail reference
xmtail tail tref vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38 ; 10x the DAC current

* VB off when disabled
xmoff sct en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; discharges the decap

* centre-tap decoupling
xcvb sct vss sky130_fd_pr__cap_mim_m3_1 w=25 l=30  ; 1.5 pF, 2 ns with the replica

* wire estimates
cwda da vss 10f  ; wire estimate
cwdb db vss 10f  ; wire estimate
cws1 s1 vss 10f  ; wire estimate
cws2 s2 vss 10f  ; wire estimate
.ends
