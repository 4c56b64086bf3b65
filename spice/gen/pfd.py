"""Phase detector netlist"""

from netlist import mos, write
N, P = "nfet_01v8", "pfet_01v8"
SC = "sky130_fd_sc_hd__"
PWR = "vss vss vdd vdd"
L = []
a = L.append
def cell(name, kind, pins_in, pin_out):
    a(f"X{name} {' '.join(pins_in)} {PWR} {pin_out} {SC}{kind}")

a("* Phase-frequency detector")
a("")
a(".subckt pfd ref fb up upb dn dnb in_window vdd vss")
a("")
a("* buffer both inputs alike")
for s in ("ref", "fb"):
    cell(f"{s}in1", "inv_1", [s], f"{s}_n")
    cell(f"{s}in2", "inv_2", [f"{s}_n"], f"{s}_buf")
a("")
a("* detect with reset flops")
a(f"Xffup ref_buf vdd reset_n {PWR} up_q {SC}dfrtp_1")
a(f"Xffdn fb_buf vdd reset_n {PWR} dn_q {SC}dfrtp_1")
a("")
a("* reset both once both are high")
a("* The delay cell holds RESET_B low for about twice the flops' minimum reset pulse, and the overlap still stays")
a("* several times the switches' turn-on time, so the pump has no dead zone.")
cell("reset", "nand2_1", ["up_q", "dn_q"], "reset_request")
cell("resetdly", "clkdlybuf4s25_1", ["reset_request"], "reset_n")
a("")
a("* drive the pump switches in aligned pairs")
a("* The pass gate stands in for the first inverter, so the true and complement outputs switch together.")
a("* Skew the last stages so that each steering pair crosses while both of its switches still conduct.")
a("* A crossing at mid-supply turns both off for a moment, and the source node then recharges from vtune.")
final = {"up": (1.3, 2.2, "strong pull-down", "weak pull-up"), "dn": (1.0, 2.6, "weak pull-down", "strong pull-up")}
for s in ("up", "dn"):
    wn, wp, why_n, why_p = final[s]
    a(mos(f"M{s}an", f"{s}_m", f"{s}_q", "vss", "vss", N, 0.65, 0.15, 1, "first stage"))
    a(mos(f"M{s}ap", f"{s}_m", f"{s}_q", "vdd", "vdd", P, 1.3, 0.15, 1, "first stage"))
    a(mos(f"M{s}bn", s, f"{s}_m", "vss", "vss", N, wn, 0.15, 1, why_n))
    a(mos(f"M{s}bp", s, f"{s}_m", "vdd", "vdd", P, wp, 0.15, 1, why_p))
    a(mos(f"M{s}tn", f"{s}_q", "vdd", f"{s}_t", "vss", N, 0.65, 0.15, 1, "delay of the first stage"))
    a(mos(f"M{s}tp", f"{s}_q", "vss", f"{s}_t", "vdd", P, 1.3, 0.15, 1, "delay of the first stage"))
    a(mos(f"M{s}cn", f"{s}b", f"{s}_t", "vss", "vss", N, wn, 0.15, 1, why_n))
    a(mos(f"M{s}cp", f"{s}b", f"{s}_t", "vdd", "vdd", P, wp, 0.15, 1, why_p))
a("")
a("* flag edges that lie within the window")
a("* The two delay cells set the window, about 0.5 ns at tt.")
cell("refdly1", "clkdlybuf4s50_1", ["ref_buf"], "ref_mid")
cell("refdly2", "clkdlybuf4s25_1", ["ref_mid"], "ref_late")
cell("fbdly1", "clkdlybuf4s50_1", ["fb_buf"], "fb_mid")
cell("fbdly2", "clkdlybuf4s25_1", ["fb_mid"], "fb_late")
a(f"Xwinref ref_late fb_buf {PWR} fb_close {SC}dfxtp_1")
a(f"Xwinfb fb_late ref_buf {PWR} ref_close {SC}dfxtp_1")
cell("window", "and2_1", ["fb_close", "ref_close"], "in_window")
a("")
a(".ends pfd")
write("pfd", L)
