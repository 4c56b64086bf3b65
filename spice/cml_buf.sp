* CML clock output buffer

.subckt cml_buf inp inn clk_p clk_n en ibias vdd vss

* invert the enable
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, balanced

* take in the bias current
xsw ibias en nb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 mV drop at 20 uA
xdiode nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of both tails
xoff nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the tails off

* set the input common mode
xrtop vdd vcm vss sky130_fd_pr__res_high_po w=0.35 l=34 $ 35 k, 20 uA divider
xrbot vcm vdiv vss sky130_fd_pr__res_high_po w=0.35 l=56 $ 57 k, 0.62 of vdd
xdivsw vdiv en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 mV drop
xdecap vcm vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, common-mode return

* couple in the secondary
xccp inp gp sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ 117 fF, 6 times the gate
xccn inn gn sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ 117 fF, 6 times the gate
xr9p vcm gp vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 51 k, light tank load
xr9n vcm gn vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 51 k, light tank load
cwgp gp vss 3f $ wire estimate
cwgn gn vss 3f $ wire estimate

* amplify, first stage
xm1p a1n gp t1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ 3.6 mV sigma
xm1n a1p gn t1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ 3.6 mV sigma
* Keep the loads wide. The poly head mismatch falls only with width, and narrow
* loads moved the crossings more than the pairs did.
xrl1p vdd a1p vss sky130_fd_pr__res_high_po w=6 l=7.05 $ 450 ohm, wide for matching
xrl1n vdd a1n vss sky130_fd_pr__res_high_po w=6 l=7.05 $ 450 ohm, wide for matching
xt1 t1 nb vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=50 ad=14.5 as=15.08 pd=114.5 ps=119.08 $ 50 units, 1 mA
cwa1p a1p vss 5f $ wire estimate
cwa1n a1n vss 5f $ wire estimate

* drive the serializer clock input
xm2p clk_p a1n t2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 $ 2.5 mV sigma
xm2n clk_n a1p t2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 $ 2.5 mV sigma
xrl2p vdd clk_p vss sky130_fd_pr__res_high_po w=8 l=5.5 $ 275 ohm, wide for matching
xrl2n vdd clk_n vss sky130_fd_pr__res_high_po w=8 l=5.5 $ 275 ohm, wide for matching
xt2 t2 nb vss vss sky130_fd_pr__nfet_01v8 w=180 l=0.5 nf=90 ad=26.1 as=26.68 pd=206.1 ps=210.68 $ 90 units, 1.8 mA
cwop clk_p vss 5f $ wire estimate
cwon clk_n vss 5f $ wire estimate

.ends cml_buf
