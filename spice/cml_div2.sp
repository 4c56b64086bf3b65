* CML divide-by-two with CMOS output
.subckt cml_div2 inp inn d2 en ibias vdd vss

* enable
xpen enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter
xnen enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter

* tail reference, off with en low
xnsw nbias en ibias vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, low drop when slow and cold
xndio nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 20 uA diode
xnoff nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down only

* clock input bias near 1.3 V
xrtop vdd vbc vss sky130_fd_pr__res_high_po w=0.35 l=20 $ divider top
xrbot vbc vsw vss sky130_fd_pr__res_high_po w=0.35 l=55 $ divider bottom
xnbsw vsw en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, few mV drop
xcbc vbc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ quiet bias node

* input coupling
xccp inp ckp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 7 times gate load
xccn inn ckn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 7 times gate load
xrbp vbc ckp vss sky130_fd_pr__res_high_po w=0.35 l=20 $ corner well below 4.5 GHz
xrbn vbc ckn vss sky130_fd_pr__res_high_po w=0.35 l=20 $ corner well below 4.5 GHz

* master latch
xnmtail tm nbias vss vss sky130_fd_pr__nfet_01v8 w=125 l=0.25 nf=25 ad=18.85 as=18.85 pd=137.5 ps=137.5 $ 25 x 20 uA tail
xnmck1 mt ckp tm vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ switches full tail
xnmck2 mh ckn tm vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ switches full tail
xnmtr1 mn sn mt vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ track gain above one
xnmtr2 mp sp mt vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ track gain above one
xnmhd1 mn mp mh vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ regenerates in hold
xnmhd2 mp mn mh vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ regenerates in hold
xrml1 vdd mp vss sky130_fd_pr__res_high_po w=1.41 l=2.7 $ 0.45 V swing
xrml2 vdd mn vss sky130_fd_pr__res_high_po w=1.41 l=2.7 $ 0.45 V swing

* slave latch
xnstail ts nbias vss vss sky130_fd_pr__nfet_01v8 w=125 l=0.25 nf=25 ad=18.85 as=18.85 pd=137.5 ps=137.5 $ 25 x 20 uA tail
xnsck1 st ckn ts vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ switches full tail
xnsck2 sh ckp ts vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ switches full tail
xnstr1 sn mp st vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ track gain above one
xnstr2 sp mn st vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ track gain above one
xnshd1 sn sp sh vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ regenerates in hold
xnshd2 sp sn sh vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ regenerates in hold
xrsl1 vdd sp vss sky130_fd_pr__res_high_po w=1.41 l=2.7 $ 0.45 V swing
xrsl2 vdd sn vss sky130_fd_pr__res_high_po w=1.41 l=2.7 $ 0.45 V swing

* CMOS converter, self-biased first stage
xcc1 sp x1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ passes 2.5 GHz
xrf1 y1 f1 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ bias at trip point
xnf1 f1 en x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback switch
xpf1 f1 enb x1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback switch
xpo1 x1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks input high when off
xp1 y1 x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt gain stage
xn1 y1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ lvt gain stage

* inverters to full swing, same devices keep the trip points aligned
xp2 z1 y1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ lvt, fanout near 1.5
xn2 z1 y1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, fanout near 1.5
xp3 d2 z1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ lvt, drives div16 clock
xn3 d2 z1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, drives div16 clock

* matching load on the other slave output
xcc2 sn x2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ same as xcc1
xrf2 vdd x2 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ held high, draws nothing
xpdm y2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same gate load
xndm y2 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same gate load

.ends cml_div2
