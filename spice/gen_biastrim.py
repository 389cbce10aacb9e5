"""Type out the bias trim netlist."""

from netlist_tools import NMOS as N
from netlist_tools import PMOS as P
from netlist_tools import PMOS_LVT as PL
from netlist_tools import geometry as geo
from netlist_tools import write

UNIT = f"w=2 l=20 {geo(2)}"
SWITCH = f"w=0.42 l=0.5 {geo(0.42)}"
LOGIC = f"w=0.42 l=0.5 {geo(0.42)}"
BIAS_DIODE = f"w=0.42 l=20 {geo(0.42)}"
CASCODE = f"w=10 l=4 {geo(10)}"
HALF = f"w=10 l=20 {geo(10)}"
out = []
o = out.append


def quarter_copy(tag, gate):
    prev = "VDD"
    for k in range(1, 5):
        for half in "ab":
            o(f"xmp{tag}{k}_{half} p{tag}{k} {gate} {prev} VDD {PL} {HALF}")
        prev = f"p{tag}{k}"
    for half in "ab":
        o(f"xmp{tag}c_{half} NB GPC p{tag}4 VDD {PL} w=10 l=2 {geo(10)}")
    o("")


def output_unit(name, tag, gate):
    o(f"{name}s s{tag} {gate} VDD VDD {P} {SWITCH}")
    o(f"{name}a u{tag} GB s{tag} VDD {PL} {UNIT}")
    o(f"{name}b UD GB u{tag} VDD {PL} {UNIT}")


o("* weyref bias trim")
o("* typed out by spice/gen_biastrim.py")
o("")
o(".subckt weyref_biastrim VDD VSS GP GPC GC IBO BT3 BT2 BT1 BT0")
o("")
o("* IP copy")
o("* four core units in series, for a fraction of IP")
o("* each unit two parallel w=10 l=20 halves, as the core draws it")
quarter_copy("p", "GP")
o("* IC copy")
quarter_copy("c", "GC")
o("* sum mirror, 2 : 1")
o(f"xmnd1 NB NB VSS VSS {N} w=4 l=20 {geo(4)}")
o(f"xmnd2 NB NB VSS VSS {N} w=4 l=20 {geo(4)}")
o(f"xmno GB NB VSS VSS {N} w=4 l=20 {geo(4)}")
o("")
o("* output gate line")
o("* 9 diode units put code 0111, 21 output units, near 20 nA")
o("* every unit is two w=2 l=20 devices in series under a switch, tied on in the diode")
o("* units so that the switch drop cancels in the ratio")
for k in range(1, 10):
    o(f"xmpd{k}s sd{k} VSS VDD VDD {P} {SWITCH}")
    o(f"xmpd{k}a ud{k} GB sd{k} VDD {PL} {UNIT}")
    o(f"xmpd{k}b GB GB ud{k} VDD {PL} {UNIT}")
o("")
o("* output units share one drain node UD, so the code steps stay count ratios")
o("* Each switch sits in its unit's source with the gate at VSS when on, so it sees the whole")
o("* supply, about 0.67 V over its threshold at ss, 1.62 V and 0 C. Fixed units have theirs tied on.")
o("")
o("* fixed 14 units")
for k in range(1, 15):
    output_unit(f"xmpf{k}", f"f{k}", "VSS")
for b in range(4):
    n = 1 << b
    o("")
    o(f"* bit {b}, {n} unit{'s' if n > 1 else ''}")
    o(f"xminvp{b} gsw{b} BT{b} VDD VDD {P} {LOGIC}")
    o(f"xminvn{b} gsw{b} BT{b} VSS VSS {N} {LOGIC}")
    for k in range(1, n + 1):
        output_unit(f"xmpb{b}_{k}", f"b{b}_{k}", f"gsw{b}")
o("")
o("* output cascode and its bias")
o("* GPC would leave UD anywhere from 0.10 to 0.35 V under VDD across the corners, because it")
o("* follows two core thresholds against the cascode's one. A dense lvt diode on a copy of")
o("* the sum current sets GOC instead, so VDD - UD follows the density ratio, not the threshold.")
o(f"xmnc GOC NB VSS VSS {N} w=4 l=20 {geo(4)}")
o(f"xmpoa go1 GOC VDD VDD {PL} {BIAS_DIODE}")
o(f"xmpob GOC GOC go1 VDD {PL} {BIAS_DIODE}")
o(f"xmcas IBO GOC UD VDD {PL} {CASCODE}")
o("")
o("* gate line bypass")
o("xcgb GB VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20")
o("xcnb NB VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20")
o("xcgoc GOC VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20")
o("")
o(".ends weyref_biastrim")
write("weyref_biastrim", out)
