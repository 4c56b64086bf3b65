* Reuna amplitude detector
.subckt ampdet s1 s2 clk amp_ok en ibias vdd vss

* invert enable
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* take the bias current
* The nbias mirrors run the 20 uA unit at W/L 8. Their low overdrive keeps the preamplifier tails out of
* triode at ss, where rep sits near 0.56 V and the threshold otherwise moved by 100 mV with temperature.
xbsw ibias en nbias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low drop switch
xbd nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit diode, 20 uA
xboff nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror off with en

* couple the gates to the secondary
* The detector gates are AC-coupled and biased at 0.78 vdd, so the replica and its sink keep
* their headroom over the whole 0.6 to 0.9 V range of the centre-tap bias.
xcc1 s1 g1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, 10x the gate
xcc2 s2 g2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, 10x the gate
xrg1 g1 vb vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, 16 MHz corner
xrg2 g2 vb vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, 16 MHz corner

* detect the peak
xd1 vdd g1 det vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, light load
xd2 vdd g2 det vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, light load
xdb det nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one eighth, 2.5 uA
xdc det vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF hold

* build the DC replica
* The replica runs at four times the detector's current density. The detector conducts only
* near the peaks, and the higher density cancels the PTAT part of that gate drive.
xrg3 g3 vb vss sky130_fd_pr__res_high_po w=0.35 l=200 $ copy of xrg1
xr1 vdd g3 rep vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one copy of xd1
xrb rep nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one quarter, 5 uA
xrcap rep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ copy of xdc

* divide the supply for gate bias and threshold
xt4 vdd vb vss sky130_fd_pr__res_high_po w=0.35 l=80 $ vb at 0.78 vdd
xt3 vb vhi vss sky130_fd_pr__res_high_po w=0.35 l=68 $ upper leg
xt2 vhi vlo vss sky130_fd_pr__res_high_po w=0.35 l=62 $ sets the threshold
xt1 vlo tsw vss sky130_fd_pr__res_high_po w=0.35 l=150 $ lower leg
xtsw tsw en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ladder off with en
xtbc vb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, supply filter
xthc vhi vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, supply filter
xtlc vlo vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, supply filter

* gate the clock, reset while disabled
xgp1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum logic
xgp2 clkb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum logic
xgn1 clkb clk gn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum logic
xgn2 gn en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum logic

* subtract the threshold
* Each pair has split tails and its own degeneration resistor, so both pairs share one
* large-signal curve and the decision point stays at det - rep = vhi - vlo.
xta1 sa1 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half unit, 10 uA
xta2 sa2 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half unit, 10 uA
xtb1 sb1 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half unit, 10 uA
xtb2 sb2 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half unit, 10 uA
xrda sa1 sa2 vss sky130_fd_pr__res_high_po w=0.35 l=49 $ 50 kohm, linear past 0.4 V
xrdb sb1 sb2 vss sky130_fd_pr__res_high_po w=0.35 l=49 $ 50 kohm, linear past 0.4 V
xma1 pl det sa1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide lvt, lifts the sources
xma2 pr rep sa2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide lvt, lifts the sources
xmb1 pl vlo sb1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide lvt, lifts the sources
xmb2 pr vhi sb2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide lvt, lifts the sources
xrll vdd pl vss sky130_fd_pr__res_high_po w=0.35 l=29 $ 30 kohm, pl near 1.2 V
xrlr vdd pr vss sky130_fd_pr__res_high_po w=0.35 l=29 $ 30 kohm, pr near 1.2 V

* amplify to full swing
* The latch is fed from full-swing levels, because its kickback into the preamp loads
* reversed decisions within 20 mV of the threshold.
xoa otail nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit, 20 uA
xo1 od pr otail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for tail headroom
xo2 c1 pl otail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for tail headroom
xo3 od od vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt mirror, input headroom
xo4 c1 od vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt mirror, input headroom
xi1p c2 c1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xo4, trips at balance
xi1n c2 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half unit, 10 uA load
xi2p c3 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xi2n c3 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* decide on clk high
xct ctail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail switch
xia xl c3 ctail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, full-swing input
xic xr c2 ctail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, full-swing input
xlp1 outl outr xl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, regenerative pair
xlp2 outr outl xr vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, regenerative pair
xln1 outl outr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, regenerative pair
xln2 outr outl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, regenerative pair
xrs1 outl clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum reset switch
xrs2 outr clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum reset switch
xrs3 xl clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum reset switch
xrs4 xr clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum reset switch

* hold the decision for the cycle
xq1p1 q1 outl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xq1p2 q qb q1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xq1n1 q outl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xq1n2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xq2p1 q2 outr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xq2p2 qb q q2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xq2n1 qb outr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xq2n2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xqoff q enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, clears q while disabled

* drive amp_ok, low while disabled
xop1 okb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xop2 okb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xon1 okb q on vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xon2 on en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xoi1 amp_ok okb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum logic
xoi2 amp_ok okb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic

.ends ampdet
