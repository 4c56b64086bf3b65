"""Charge pump netlist"""

from netlist import mos, res, cap, write
N, P = "nfet_01v8", "pfet_01v8"
NL, PL = "nfet_01v8_lvt", "pfet_01v8_lvt"
L = []
a = L.append
a("* Charge pump with replica matching")
a("")
a(".subckt cp up upb dn dnb hold icp0 icp1 iref vtune vt_low vt_high en vdd vss")
a("")
a("* sink the reference")
a(mos("Mirefsw", "iref", "en", "vbn", "vss", N, 2, 0.15, 1, "series switch, opens with en low"))
for k in range(2):
    a(mos(f"Mdiode_{k}", "vbn", "vbn", "vss", "vss", N, 1.5, 0.5, 1, "10 uA unit"))
a(mos("Mvbnoff", "vbn", "en_b", "vss", "vss", N, 0.42, 0.15, 1, "minimum, static clamp"))
a(mos("Mvbpoff", "vbp", "en", "vdd", "vdd", P, 0.42, 0.15, 1, "minimum, static clamp"))
a(mos("Mvbptoff", "vbpt", "en", "vdd", "vdd", P, 0.42, 0.15, 1, "minimum, static clamp"))
a(mos("Mbiasn", "vbpt", "vbn", "vss", "vss", N, 1.5, 0.5, 1, "10 uA unit"))
a(mos("Mbiasp", "vbpt", "vbpt", "vdd", "vdd", P, 4, 0.5, 1, "tail bias diode, 10 uA"))
a("")

def inv(name, i, o, wn=0.42, wp=0.84):
    a(mos(name + "n", o, i, "vss", "vss", N, wn, 0.15, 1, "minimum logic"))
    a(mos(name + "p", o, i, "vdd", "vdd", P, wp, 0.15, 1, "minimum logic"))

a("* decode enable, hold and the code")
inv("Minven", "en", "en_b")
a(mos("Mrunn1", "run", "hold", "vss", "vss", N, 0.42, 0.15, 1, "minimum logic"))
a(mos("Mrunn2", "run", "en_b", "vss", "vss", N, 0.42, 0.15, 1, "minimum logic"))
a(mos("Mrunp1", "runm", "hold", "vdd", "vdd", P, 1.68, 0.15, 1, "doubled for the series pair"))
a(mos("Mrunp2", "run", "en_b", "runm", "vdd", P, 1.68, 0.15, 1, "doubled for the series pair"))
inv("Minvrun", "run", "run_b")
for k, bit in ((0, "icp0"), (1, "icp1")):
    a(mos(f"Mseg{k}n1", f"seg{k}_b", "run", f"seg{k}m", "vss", N, 0.84, 0.15, 1, "doubled for the series pair"))
    a(mos(f"Mseg{k}n2", f"seg{k}m", bit, "vss", "vss", N, 0.84, 0.15, 1, "doubled for the series pair"))
    a(mos(f"Mseg{k}p1", f"seg{k}_b", "run", "vdd", "vdd", P, 0.84, 0.15, 1, "minimum logic"))
    a(mos(f"Mseg{k}p2", f"seg{k}_b", bit, "vdd", "vdd", P, 0.84, 0.15, 1, "minimum logic"))
    inv(f"Minvseg{k}", f"seg{k}_b", f"seg{k}")
a("")

segs = (("base", "run", "run_b", 10, "100 uA"), ("s0", "seg0", "seg0_b", 5, "50 uA"), ("s1", "seg1", "seg1_b", 10, "100 uA"))
a("* switch each segment's gates")
for name, c, cb, n, cur in segs:
    a(mos(f"Mgn{name}tn", "vbn", c, f"gn_{name}", "vss", N, 0.42, 0.15, 1, "minimum, carries no current"))
    a(mos(f"Mgn{name}tp", "vbn", cb, f"gn_{name}", "vdd", P, 0.84, 0.15, 1, "minimum, carries no current"))
    a(mos(f"Mgn{name}off", f"gn_{name}", cb, "vss", "vss", N, 0.42, 0.15, 1, "minimum, static clamp"))
    a(mos(f"Mgp{name}tn", "vbp", c, f"gp_{name}", "vss", N, 0.42, 0.15, 1, "minimum, carries no current"))
    a(mos(f"Mgp{name}tp", "vbp", cb, f"gp_{name}", "vdd", P, 0.84, 0.15, 1, "minimum, carries no current"))
    a(mos(f"Mgp{name}off", f"gp_{name}", c, "vdd", "vdd", P, 0.84, 0.15, 1, "minimum, static clamp"))
a("")

a("* mirror the units into the segments")
a("* Every mirror is built from one unit instance, repeated, because the kit models shift the current per finger with nf.")
for name, c, cb, n, cur in segs:
    for k in range(n):
        a(mos(f"Mpsrc{name}_{k}", "pu", f"gp_{name}", "vdd", "vdd", "pfet_01v8_lvt", 4, 0.5, 1, "10 uA unit"))
    for k in range(n):
        a(mos(f"Mnsrc{name}_{k}", "nd", f"gn_{name}", "vss", "vss", N, 1.5, 0.5, 1, "10 uA unit"))
a("")

a("* steer the currents")
for k in range(5):
    a(mos(f"Mupon_{k}", "vtune", "upb", "pu", "vdd", PL, 1.68, 0.35, 2, "five give 0.1 V at 250 uA"))
for k in range(5):
    a(mos(f"Mupoff_{k}", "vx", "up", "pu", "vdd", PL, 1.68, 0.35, 2, "same as Mupon"))
for k in range(5):
    a(mos(f"Mdnon_{k}", "vtune", "dn", "nd", "vss", N, 0.84, 0.15, 2, "five give 0.1 V at 250 uA"))
for k in range(5):
    a(mos(f"Mdnoff_{k}", "vx", "dnb", "nd", "vss", N, 0.84, 0.15, 2, "same as Mdnon"))
a("")

a("* copy a fifth of code 10 in the replica")
for k in range(4):
    a(mos(f"Mprep_{k}", "pr", "vbp", "vdd", "vdd", "pfet_01v8_lvt", 4, 0.5, 1, "10 uA unit"))
a(mos("Mprsw", "vrep", "vss", "pr", "vdd", PL, 1.68, 0.35, 2, "one Mupon instance"))
a(mos("Mnrsw", "vrep", "vdd", "nr", "vss", N, 0.84, 0.15, 2, "one Mdnon instance"))
for k in range(4):
    a(mos(f"Mnrep_{k}", "nr", "vbn", "vss", "vss", N, 1.5, 0.5, 1, "10 uA unit"))
a("")


NL, PL = "nfet_01v8_lvt", "pfet_01v8_lvt"
def amp(p, inp, inn, out, itail, wn, wp):
    # rail-to-rail input pairs, each folded onto both rails by mirrors so the output can reach either side
    a(mos(f"{p}n1", f"{p}pd1", inp, f"{p}tn", "vss", NL, wn, 0.25, 1, "small load on vtune"))
    a(mos(f"{p}n2", f"{p}pd2", inn, f"{p}tn", "vss", NL, wn, 0.25, 1, "small load on vtune"))
    a(mos(f"{p}tn", f"{p}tn", "vbn", "vss", "vss", N, 1.5, itail, 1, "tail, from the 10 uA bias"))
    a(mos(f"{p}pd1", f"{p}pd1", f"{p}pd1", "vdd", "vdd", PL, 1, 1, 1, "mirror, long for matching"))
    a(mos(f"{p}pd2", f"{p}pd2", f"{p}pd2", "vdd", "vdd", PL, 1, 1, 1, "mirror, long for matching"))
    a(mos(f"{p}po1", out, f"{p}pd1", "vdd", "vdd", PL, 1, 1, 1, "mirror, long for matching"))
    a(mos(f"{p}px2", f"{p}nx", f"{p}pd2", "vdd", "vdd", PL, 1, 1, 1, "mirror, long for matching"))
    a(mos(f"{p}nx", f"{p}nx", f"{p}nx", "vss", "vss", NL, 0.5, 1, 1, "mirror, long for matching"))
    a(mos(f"{p}no2", out, f"{p}nx", "vss", "vss", NL, 0.5, 1, 1, "mirror, long for matching"))
    a(mos(f"{p}p3", f"{p}nd3", inp, f"{p}tp", "vdd", PL, wp, 0.35, 1, "small load on vtune"))
    a(mos(f"{p}p4", f"{p}nd4", inn, f"{p}tp", "vdd", PL, wp, 0.35, 1, "small load on vtune"))
    a(mos(f"{p}tp", f"{p}tp", "vbpt", "vdd", "vdd", P, 4, itail, 1, "tail, from the 10 uA bias"))
    a(mos(f"{p}nd3", f"{p}nd3", f"{p}nd3", "vss", "vss", NL, 0.5, 1, 1, "mirror, long for matching"))
    a(mos(f"{p}nd4", f"{p}nd4", f"{p}nd4", "vss", "vss", NL, 0.5, 1, 1, "mirror, long for matching"))
    a(mos(f"{p}no3", out, f"{p}nd3", "vss", "vss", NL, 0.5, 1, 1, "mirror, long for matching"))
    a(mos(f"{p}nx4", f"{p}px", f"{p}nd4", "vss", "vss", NL, 0.5, 1, 1, "mirror, long for matching"))
    a(mos(f"{p}px", f"{p}px", f"{p}px", "vdd", "vdd", PL, 1, 1, 1, "mirror, long for matching"))
    a(mos(f"{p}po4", out, f"{p}px", "vdd", "vdd", PL, 1, 1, 1, "mirror, long for matching"))

a("* force the replica node to vtune")
a("* Both input pairs fold onto both rails through mirrors, so the output can reach either side over vtune 0.4 to 1.4 V.")
amp("Ma1", "vrep", "vtune", "vbp", 1, 2, 4)
a("* The replica source is the second stage, so a Miller capacitor across it sets the dominant pole.")
a(cap("Cmiller", "vbp", "mz", 22.21, 22.21, "1 pF"))
a(res("Rnull", "mz", "vrep", "vss", 0.35, 4.05, "5 kohm, near 1/gm of Mprep"))
a("")

a("* hold the dummy node at vtune")
amp("Ma2", "vtune", "vx", "vx", 0.5, 2, 4)
a(cap("Cdummy", "vx", "vss", 22.21, 22.21, "1 pF, absorbs steering steps"))
a("")

a("* divide the supply for the limits")
a(mos("Mdivsw", "dtop", "en_b", "vdd", "vdd", P, 2, 0.15, 1, "under 1% of the divider"))
chain = ["dtop", "d1", "vhi", "d2", "d3", "d4", "d5", "vlo", "d6", "vss"]
for k in range(9):
    a(res(f"Rdiv{k}", chain[k], chain[k + 1], "vss", 0.35, 19.1, "20 kohm unit"))
a("")

a("* compare vtune with 1.4 V")
a(mos("Mchn1", "chd", "vtune", "cht", "vss", N, 1, 0.25, 1, "small load on vtune"))
a(mos("Mchn2", "cho", "vhi", "cht", "vss", N, 1, 0.25, 1, "matches Mchn1"))
a(mos("Mchp1", "chd", "chd", "vdd", "vdd", "pfet_01v8_lvt", 2, 0.5, 1, "mirror load"))
a(mos("Mchp2", "cho", "chd", "vdd", "vdd", "pfet_01v8_lvt", 2, 0.5, 1, "mirror load"))
a(mos("Mcht", "cht", "vbn", "vss", "vss", N, 1.5, 1, 1, "about 5 uA"))
a(mos("Mchoff", "cho", "en_b", "vss", "vss", N, 0.42, 0.15, 1, "clamp when off"))
inv("Mchinv1", "cho", "chb")
inv("Mchinv2", "chb", "vt_high")
a("")

a("* compare vtune with 0.4 V")
a(mos("Mclp1", "cld", "vlo", "clt", "vdd", P, 2, 0.25, 1, "matches Mclp2"))
a(mos("Mclp2", "clo", "vtune", "clt", "vdd", P, 2, 0.25, 1, "small load on vtune"))
a(mos("Mcln1", "cld", "cld", "vss", "vss", N, 1, 0.5, 1, "mirror load"))
a(mos("Mcln2", "clo", "cld", "vss", "vss", N, 1, 0.5, 1, "mirror load"))
a(mos("Mclt", "clt", "vbpt", "vdd", "vdd", P, 2, 0.5, 1, "5 uA"))
a(mos("Mcloff", "clo", "en_b", "vss", "vss", N, 0.42, 0.15, 1, "clamp when off"))
inv("Mclinv1", "clo", "clb")
inv("Mclinv2", "clb", "vt_low")
a("")
a(".ends cp")
write("cp", L)
