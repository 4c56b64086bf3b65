"""Loop filter netlist"""

from netlist import mos, res, cap, write
L = []
L.append("* Loop filter")
L.append("")
L.append(".subckt lpf vtune vt_hold cal vdd vss")
L.append("")
L.append("* set the zero")
L.append(res("Rzero", "vtune", "zero", "vss", 1.41, 68.2, "16 kohm, zero at 0.66 MHz"))
for k in range(10):
    L.append(cap(f"C1_{k}", "zero", "vss", 27.24, 27.24, "1.5 pF, ten make C1 15 pF"))
L.append("")
L.append("* smooth the ripple")
L.append(cap("C2", "vtune", "vss", 11.03, 11.03, "0.25 pF, pole near 40 MHz"))
L.append("")
L.append("* hold vtune at vt_hold during calibration")
L.append(mos("Mcalinvn", "cal_b", "cal", "vss", "vss", "nfet_01v8", 0.42, 0.15, 1, "minimum logic"))
L.append(mos("Mcalinvp", "cal_b", "cal", "vdd", "vdd", "pfet_01v8", 0.84, 0.15, 1, "minimum logic"))
L.append(mos("Mholdn", "vtune", "cal", "vt_hold", "vss", "nfet_01v8", 1, 0.15, 1, "about 1 kohm with the pfet"))
L.append(mos("Mholdp", "vtune", "cal_b", "vt_hold", "vdd", "pfet_01v8", 2, 0.15, 1, "about 1 kohm with the nfet"))
L.append("")
L.append(".ends lpf")
write("lpf", L)
