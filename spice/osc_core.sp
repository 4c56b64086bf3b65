* Switching current-source oscillator core
.subckt osc_core da db s1 s2 sct b0 b1 b2 b3 b4 en ibias vdd vss

* lower cross-coupled pair
* Width rather than current alone sets the start-up margin, because at ss_hot a narrower pair
* fed more current sits in triode and the grown tank does not start.
xm1 da s2 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9 ; sets the DC current from VB
xm2 db s1 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9 ; matches xm1

* upper switching current sources
xm3 vd s1 da vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=36 ad=10.44 as=11.02 pd=82.44 ps=87.02 ; 4x lower pair for start-up
xm4 vd s2 db vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=36 ad=10.44 as=11.02 pd=82.44 ps=87.02 ; matches xm3

* primary tuning capacitors
xcpa da vss sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25 ; 300 fF, sinks the upper pair's harmonics
xcpb db vss sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25 ; matches xcpa

* core supply from a follower
* The upper pair's drains sit near 0.77 VDD minus an lvt threshold, because from the
* full supply the cold fast corner swings the secondary far past the gate rating.
* The follower is wide for its current, because at ss_hot its overdrive sets the headroom that limits the swing.
xrft vdd vg vss sky130_fd_pr__res_high_po w=0.35 l=29 ; upper leg
xrfb vg vgsw vss sky130_fd_pr__res_high_po w=0.35 l=97 ; lower leg, vg at 0.77 VDD
xmfsw vgsw en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; divider off with en
xcvg vg vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF, supply filter
xmf vdd vg vd vss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.15 nf=90 ad=26.1 as=26.68 pd=206.1 ps=210.68 ; lvt, 3 mA at low drop
xcvd vd vss sky130_fd_pr__cap_mim_m3_1 w=36.74 l=36.74 ; 2.7 pF, carries the 2f ripple

* enable inverter
xmen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static logic
xmen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static logic

* reference diode and enable foot
xmref ibias ibias nsrc vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=4 mult=4 ; four 5 uA units
xmfoot nsrc en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; carries the whole DAC current

* fixed base
xmbase pg ibias nsrc vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=8 mult=8 ; 40 uA

* binary current DAC, 1.2 uA LSB
xmd0 dac0 ibias nsrc vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1 ; 1.2 uA unit
xms0 pg b0 dac0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bit switch
xmd1 dac1 ibias nsrc vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 ; 1.2 uA unit
xms1 pg b1 dac1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; bit switch
xmd2 dac2 ibias nsrc vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 ; 1.2 uA unit
xms2 pg b2 dac2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; bit switch
xmd3 dac3 ibias nsrc vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 ; 1.2 uA unit
xms3 pg b3 dac3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; bit switch
xmd4 dac4 ibias nsrc vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16 ; 1.2 uA unit
xms4 pg b4 dac4 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 ; bit switch

* pfet mirror into the replica
xmpd pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; up to 77 uA, low overdrive
xmpo sct pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 m=4 mult=4 ; four times the DAC current

* replica of the upper-over-lower stack, one ninth of a core half
* The lower replica's gate is tied to vdd, because an upper device conducts
* while the opposite lower device has its gate near the secondary peak, not at VB.
xmr3 sct sct rx vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; xm3 fingers / 9, diode
xmr1 rx vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; xm1 fingers / 9

* VB off when disabled
xmoff sct en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; discharges the decap

* centre-tap decoupling
xcvb sct vss sky130_fd_pr__cap_mim_m3_1 w=25 l=30 ; 1.5 pF, 2 ns with the replica

* wire estimates
cwda da vss 10f ; wire estimate
cwdb db vss 10f ; wire estimate
cws1 s1 vss 10f ; wire estimate
cws2 s2 vss 10f ; wire estimate
.ends
