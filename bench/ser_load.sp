* Serializer clock input load

.subckt ser_load clk_p clk_n vdd vss

* route to the latches, 200 um of met2 at 0.4 um
rw1p clk_p wp1 15.6 $ wire estimate, 50 um
rw2p wp1 wp2 15.6 $ wire estimate, 50 um
rw3p wp2 wp3 15.6 $ wire estimate, 50 um
rw4p wp3 far_p 15.6 $ wire estimate, 50 um
cw0p clk_p vss 5f $ wire estimate
cw1p wp1 vss 10f $ wire estimate
cw2p wp2 vss 10f $ wire estimate
cw3p wp3 vss 10f $ wire estimate
cw4p far_p vss 5f $ wire estimate
rw1n clk_n wn1 15.6 $ wire estimate, 50 um
rw2n wn1 wn2 15.6 $ wire estimate, 50 um
rw3n wn2 wn3 15.6 $ wire estimate, 50 um
rw4n wn3 far_n 15.6 $ wire estimate, 50 um
cw0n clk_n vss 5f $ wire estimate
cw1n wn1 vss 10f $ wire estimate
cw2n wn2 vss 10f $ wire estimate
cw3n wn3 vss 10f $ wire estimate
cw4n far_n vss 5f $ wire estimate

* couple the pair along the route
cwc1 wp1 wn1 4f $ wire estimate, side coupling
cwc2 wp2 wn2 4f $ wire estimate, side coupling
cwc3 wp3 wn3 4f $ wire estimate, side coupling

* bias the latch tails
xrref vdd nref vss sky130_fd_pr__res_high_po w=0.35 l=50 $ about 20 uA
xref nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit

* load with four latch clock pairs
xlatch1 far_p far_n nref vdd vss latch_clock_pair
xlatch2 far_p far_n nref vdd vss latch_clock_pair
xlatch3 far_p far_n nref vdd vss latch_clock_pair
xlatch4 far_p far_n nref vdd vss latch_clock_pair

.ends ser_load

.subckt latch_clock_pair clk_p clk_n nref vdd vss
xmp outn clk_p tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ steers 0.5 mA
xmn outp clk_n tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ steers 0.5 mA
xtail tail nref vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=25 ad=7.54 as=7.54 pd=59.54 ps=59.54 $ 25 units
xrp vdd outp vss sky130_fd_pr__res_high_po w=1 l=2 $ 1 k, latch load
xrn vdd outn vss sky130_fd_pr__res_high_po w=1 l=2 $ 1 k, latch load
.ends latch_clock_pair
