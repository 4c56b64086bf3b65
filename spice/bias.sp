* Reuna bias reference
.subckt bias en ib_osc ib_amp ib_div ib_buf iref_cp vt_hold vdd vss

* invert enable
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* set the current in a beta multiplier
xn1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit device, 20 uA
xn2a pg ng nr vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, four in parallel
xn2b pg ng nr vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, four in parallel
xn2c pg ng nr vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, four in parallel
xn2d pg ng nr vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, four in parallel
xr1 nr vss vss sky130_fd_pr__res_high_po w=1 l=16.7 $ sets 20 uA at tt
xp1 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ long for mirror accuracy
xp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ mirror reference

* kick the core out of its zero state
xs1 pg kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, start-up only
xs2 kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 1 uA
xs3 kick ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers pull-up once on
xs4 kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, holds kick low

* turn every mirror off with en low
xpen pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch
xnen ng enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch

* source 20 uA to each block
xo1 ib_osc pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 1:1, 20 uA
xo2 ib_amp pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 1:1, 20 uA
xo3 ib_div pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 1:1, 20 uA
xo4 ib_buf pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 1:1, 20 uA

* take a third of the supply
xrd1 vdd vdiv vss sky130_fd_pr__res_high_po w=0.35 l=240 $ upper leg
xrd2 vdiv dsw vss sky130_fd_pr__res_high_po w=0.35 l=120 $ lower leg, vdd/3 tap
xdsw dsw en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, low drop at 5 uA

* force it across the reference resistor
xat atail pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half unit, 10 uA tail
xaa ad1 vx atail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for tail headroom
xab aout vdiv atail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for tail headroom
xal1 ad1 ad1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA mirror load
xal2 aout ad1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA mirror load
xac vdd aout sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ dominant pole, 200 fF
xaoff aout en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum switch

* copy the pump reference current
xpf vx aout vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ pass device, 20 uA
xrref vx vss vss sky130_fd_pr__res_high_po w=1.41 l=128.9 $ 30 kohm, width of the filter resistor
xpco iref_cp aout vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 1:1 copy of pass device

* bias the varactor threshold replica
xrs vrep ng vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one eighth, 2.5 uA
* Run the replica at a low current density, so that vt_hold lands on the varactors' C-V midpoint
* in the oscillator at tt. No density also follows the midpoint over temperature, so vt_hold sits
* about 0.01 V above it at ss_hot and 0.04 V below it at ff_cold.
xrp vrep vrep vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=12 ad=8.7 as=8.7 pd=63.48 ps=63.48 $ W/L 60 at 2.5 uA, channel length of the fine varactor

* buffer vt_hold, input stage
xbt btail ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half unit, 10 uA tail
xba bd1 vt_hold btail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for tail headroom
xbb bo1 vrep btail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for tail headroom
xbl1 bd1 bd1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA mirror load
xbl2 bo1 bd1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA mirror load
xboff bo1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum switch

* buffer vt_hold, output stage
xboa vt_hold bo1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ with twin, 8x load
xbob vt_hold bo1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ with twin, 8x load
xbs vt_hold ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units, 40 uA sink
xbr bo1 bz vss sky130_fd_pr__res_high_po w=1 l=15 $ zero nulling, about 5 kohm
xbc bz vt_hold sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ Miller, about 1 pF

.ends bias
