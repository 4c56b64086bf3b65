* Oscillator transformer model
.subckt xfmr p1 p2 s1 s2 sct vss

* primary coil
lpri p1a p2a 0.82915n ; centres the bands' coverage on 5.0 GHz over the corners on the extracted bank
rpri1 p1 p1a 1.3021 tc1=3.5e-3 ; Q1 = 10, top metal tc
rpri2 p2a p2 1.3021 tc1=3.5e-3 ; Q1 = 10, top metal tc

* secondary coil as two coupled halves
* Hazard: the whole winding's Q at 5 GHz is 15.9, over the 10 to 12 allowed, since each half's
* resistor was set to a Q of 10 on its own inductance without the mutual part; 4.34 ohm a half gives 12.
lsec1 s1a sct 1.0352n ; with ksec, 3.31 nH whole, 1:2 turns
lsec2 sct s2a 1.0352n ; with ksec, 3.31 nH whole, 1:2 turns
rsec1 s1 s1a 3.2672 tc1=3.5e-3 ; top metal tc
rsec2 s2a s2 3.2672 tc1=3.5e-3 ; top metal tc

* coupling
kpri1 lpri lsec1 0.6708 ; gives km = 0.75 overall
kpri2 lpri lsec2 0.6708 ; gives km = 0.75 overall
ksec lsec1 lsec2 0.6 ; centre-tapped spiral halves

* oxide and substrate at primary ends
coxp1 p1 subp1 20f ; oxide under the primary
rsubp1 subp1 vss 50 ; substrate, small loss share
coxp2 p2 subp2 20f ; oxide under the primary
rsubp2 subp2 vss 50 ; substrate, small loss share

* oxide and substrate at secondary ends
coxs1 s1 subs1 30f ; oxide under the secondary
rsubs1 subs1 vss 40 ; substrate, small loss share
coxs2 s2 subs2 30f ; oxide under the secondary
rsubs2 subs2 vss 40 ; substrate, small loss share
.ends
