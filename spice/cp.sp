* Charge pump with replica matching

.subckt cp up upb dn dnb hold icp0 icp1 iref vtune vt_hold vt_low vt_high en vdd vss

* Parallel units are one kit instance with m= and the same mult=, because the kit scales its mismatch
* by mult alone and m= without it draws one unit's mismatch for the whole group.

* sink the reference
* The nfet alone dropped 0.8 V at the slow, cold crossing and pushed the bias block's copy device out of
* saturation, which cut the reference by a tenth, so a pfet joins it as a transmission gate.
XMirefsw iref en vbn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series switch, opens with en low
XMirefswp iref en_b vbn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series switch, opens with en low
XMdiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2  $ 20 uA in, 10 uA a unit
XMvbnoff vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static clamp
XMvbpoff vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static clamp
XMvbptoff vbpt en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static clamp
XMbiasn vbpt vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ one 10 uA unit
XMbiasp vbpt vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail bias diode, 10 uA

* decode enable and hold
XMinvenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum logic
XMinvenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum logic
XMrunn1 run hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum logic
XMrunn2 run en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum logic
XMrunp1 runm hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ doubled for the series pair
XMrunp2 run en_b runm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ doubled for the series pair
XMinvrunn run_b run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum logic
XMinvrunp run_b run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum logic

* decode the code bits
XMsegr0n1 segr0_b en segr0m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ doubled for the series pair
XMsegr0n2 segr0m icp0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ doubled for the series pair
XMsegr0p1 segr0_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum logic
XMsegr0p2 segr0_b icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum logic
XMinvsegr0n segr0 segr0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum logic
XMinvsegr0p segr0 segr0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum logic
XMsegr1n1 segr1_b en segr1m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ doubled for the series pair
XMsegr1n2 segr1m icp1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ doubled for the series pair
XMsegr1p1 segr1_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum logic
XMsegr1p2 segr1_b icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum logic
XMinvsegr1n segr1 segr1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum logic
XMinvsegr1p segr1 segr1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum logic

* pass the bias to the segments
XMgnr0tn vbn segr0 gnr_s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ carries no current
XMgnr0tp vbn segr0_b gnr_s0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ carries no current
XMgnr0off gnr_s0 segr0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static clamp
XMgpr0tn vbp segr0 gr_s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ carries no current
XMgpr0tp vbp segr0_b gr_s0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ carries no current
XMgpr0off gr_s0 segr0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static clamp
XMgnr1tn vbn segr1 gnr_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ carries no current
XMgnr1tp vbn segr1_b gnr_s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ carries no current
XMgnr1off gnr_s1 segr1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static clamp
XMgpr1tn vbp segr1 gr_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ carries no current
XMgpr1tp vbp segr1_b gr_s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ carries no current
XMgpr1off gr_s1 segr1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static clamp

* mirror the units into the segments
* The units stay single-finger, because the kit models shift the current per finger with nf. They are
* regular-threshold pfets and four times the minimum matching area, because the lvt pfet's threshold
* mismatch is three times the nfet's and the up and down mismatch sets the static phase error.
XMpsrcbase psd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10 mult=10  $ 100 uA, 10 uA a unit
XMnsrcbase nsd vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=10 mult=10  $ 100 uA, 10 uA a unit
XMpsrcs0 psd gr_s0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5  $ 50 uA on icp0
XMnsrcs0 nsd gnr_s0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=5 mult=5  $ 50 uA on icp0
XMpsrcs1 psd gr_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10 mult=10  $ 100 uA on icp1
XMnsrcs1 nsd gnr_s1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=10 mult=10  $ 100 uA on icp1

* cut the sources off in hold
* Hold opens the drains, not the gates. Switching the large source gates dragged vbp and vbn, and the
* pump dumped charge for about ten reference cycles after release.
XMuphold pu run_b psd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52 m=16 mult=16  $ wide, keeps up headroom at 1.4 V on 1.71 V
XMdnhold nd run nsd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 m=10 mult=10  $ twice Mdnon, small drop

* steer the currents
* The up switches are three units, not five, because their channel charge grows with vtune and five units
* put 19 ps of static phase error at vtune 1.4 V. At code 11 they drop 0.17 V.
XMupon vtune upb pu vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52 m=3 mult=3  $ 0.07 V at 100 uA
XMupoff vx up pu vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52 m=3 mult=3  $ same as Mupon
XMdnon vtune dn nd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 m=5 mult=5  $ 0.1 V at 250 uA
XMdnoff vx dnb nd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 m=5 mult=5  $ same as Mdnon

* copy the selected current in the replica
* The replica is a full copy of the main mirrors and switches, selected by the same code bits, because its
* ratio to the main branch sets the up and down mismatch at every code.
XMprepbase prs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10 mult=10  $ copy of Mpsrcbase
XMpreps0 prs gr_s0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5  $ copy of Mpsrcs0
XMpreps1 prs gr_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10 mult=10  $ copy of Mpsrcs1
XMprhold pr vss prs vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52 m=16 mult=16  $ copy of Muphold, always on
XMnrhold nr vdd nrs vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 m=10 mult=10  $ copy of Mdnhold, always on
XMprsw vrep vss pr vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52 m=3 mult=3  $ copy of Mupon
XMnrsw vrep vdd nr vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 m=5 mult=5  $ copy of Mdnon
XMnrepbase nrs vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=10 mult=10  $ copy of Mnsrcbase
XMnreps0 nrs gnr_s0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=5 mult=5  $ copy of Mnsrcs0
XMnreps1 nrs gnr_s1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=10 mult=10  $ copy of Mnsrcs1

* force the replica node to vtune
* Both input pairs fold onto both rails through mirrors, so the output can reach either side over vtune 0.4 to 1.4 V.
XMa1n1 a1pd1 vrep a1tn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ small load on vtune
XMa1n2 a1pd2 vtune a1tn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ small load on vtune
XMa1tn a1tn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ tail, about 5 uA
XMa1pd1 a1pd1 a1pd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long for matching
XMa1pd2 a1pd2 a1pd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long for matching
XMa1po1 vbp a1pd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long for matching
XMa1px2 a1nx a1pd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long for matching
XMa1nx a1nx a1nx vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ long for matching
XMa1no2 vbp a1nx vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ long for matching
XMa1p3 a1nd3 vrep a1tp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ small load on vtune
XMa1p4 a1nd4 vtune a1tp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ small load on vtune
XMa1tp a1tp vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail, about 5 uA
XMa1nd3 a1nd3 a1nd3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ long for matching
XMa1nd4 a1nd4 a1nd4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ long for matching
XMa1no3 vbp a1nd3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ long for matching
XMa1nx4 a1px a1nd4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ long for matching
XMa1px a1px a1px vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long for matching
XMa1po4 vbp a1px vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long for matching
* The replica source is the second stage, so a Miller capacitor across it sets the dominant pole.
XCmiller vbp mz sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 1 pF
XRnull mz vrep vss sky130_fd_pr__res_high_po w=0.35 l=4.05  $ 5 kohm, keeps the zero in the left half-plane

* hold the dummy node at vtune
* The offset of this buffer moves the source nodes at every switching edge, about 1 ps of static phase
* error a millivolt at vtune 1.4 V, so its devices are four times the area of the replica amplifier's.
XMa2n1 a2pd1 vtune a2tn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ four times the area, offset
XMa2n2 a2pd2 vx a2tn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ four times the area, offset
XMa2tn a2tn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ tail, 10 uA for speed
XMa2pd1 a2pd1 a2pd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four times the area, offset
XMa2pd2 a2pd2 a2pd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four times the area, offset
XMa2po1 vx a2pd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four times the area, offset
XMa2px2 a2nx a2pd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four times the area, offset
XMa2nx a2nx a2nx vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four times the area, offset
XMa2no2 vx a2nx vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four times the area, offset
XMa2p3 a2nd3 vtune a2tp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ four times the area, offset
XMa2p4 a2nd4 vx a2tp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ four times the area, offset
XMa2tp a2tp vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail, 10 uA for speed
XMa2nd3 a2nd3 a2nd3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four times the area, offset
XMa2nd4 a2nd4 a2nd4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four times the area, offset
XMa2no3 vx a2nd3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four times the area, offset
XMa2nx4 a2px a2nd4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four times the area, offset
XMa2px a2px a2px vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four times the area, offset
XMa2po4 vx a2px vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four times the area, offset
XCdummy vx vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 1 pF, absorbs steering steps

* step down from vt_hold for the low limit
* One reference unit, VDD/6 over the bias block's reference resistor, through a copy of that resistor drops
* VDD/6 at every resistor corner and temperature.
XRstep vt_hold vlo vss sky130_fd_pr__res_high_po w=1.41 l=128.9  $ 30 kohm, copy of the reference resistor
XMstep vlo vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ one 10 uA unit

* step up from vt_hold for the high limit
* One nfet unit sets a pfet pair whose copy pushes 10 uA up through a second copy of the reference resistor.
* The low step draws its unit from vt_hold and this one returns it, so vt_hold carries only their difference,
* under 0.1 uA at the corners. A copy of Mbiasp ran 2% short of the low unit, so the pair is long.
XMhref vhr vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ one 10 uA unit
XMhdiode vhr vhr vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 10 uA
XMhstep vhi vhr vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ copy of Mhdiode, 0.56 V from vdd at ss_hot
XMvhroff vhr en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static clamp
XRhstep vhi vt_hold vss sky130_fd_pr__res_high_po w=1.41 l=128.9  $ 30 kohm, copy of the reference resistor
* Power-down leaves vt_hold undriven, and vhi floating with it let the high comparator's pair conduct from
* chd into the clamped cho, 17 uA, so vhi is pulled low as well.
XMvhioff vhi en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static clamp

* compare vtune with vt_hold + VDD/6
XMchn1 chd vtune cht vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small load on vtune
XMchn2 cho vhi cht vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches Mchn1
XMchp1 chd chd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror load
XMchp2 cho chd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror load
XMcht cht vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ about 5 uA
XMchoff cho en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clamp when off
* The second stage copies the mirror load against a quarter unit, so it trips where cho equals chd and the
* pair's drains sit at one voltage. An inverter here tripped near VDD/2 and put 21 mV of offset on vt_high.
XMchs2p chb cho vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of Mchp2
XMchs2n chb vbn vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ 2.5 uA, half the tail
XMchinv2n vt_high chb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum logic
XMchinv2p vt_high chb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum logic

* compare vtune with vt_hold - VDD/6
XMclp1 cld vlo clt vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches Mclp2
XMclp2 clo vtune clt vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ small load on vtune
XMcln1 cld cld vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ mirror load
XMcln2 clo cld vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ mirror load
XMclt clt vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 uA
XMcloff clo en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clamp when off
XMclinv1n clb clo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum logic
XMclinv1p clb clo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum logic
XMclinv2n vt_low clb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum logic
XMclinv2p vt_low clb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum logic

.ends cp
