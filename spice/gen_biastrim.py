"""Type out the bias trim netlist."""

from netlist_tools import NMOS as N
from netlist_tools import PMOS as P
from netlist_tools import PMOS_LVT as PL
from netlist_tools import geometry as geo
from netlist_tools import write

UNIT = f"w=2 l=20 {geo(2)}"
SWITCH = f"w=0.42 l=1 {geo(0.42)}"
LOGIC = f"w=0.42 l=0.5 {geo(0.42)}"
out = []
o = out.append
nets = []

def unit(name, drain, tag):
    o(f"{name}a u{tag} GB VDD VDD {PL} {UNIT}")
    o(f"{name}b {drain} GB u{tag} VDD {PL} {UNIT}")
    nets.append(f"u{tag}")

o("* weyref bias trim")
o("* typed out by spice/gen_biastrim.py")
o("")
o(".subckt weyref_biastrim VDD VSS GP GPC GC IBO BT3 BT2 BT1 BT0")
o("")
def quarter_copy(tag, gate):
    prev = "VDD"
    for k in range(1, 5):
        o(f"xmp{tag}{k} p{tag}{k} {gate} {prev} VDD {PL} w=20 l=20 {geo(20)}")
        nets.append(f"p{tag}{k}")
        prev = f"p{tag}{k}"
    o(f"xmp{tag}c NB GPC p{tag}4 VDD {PL} w=20 l=2 {geo(20)}")
    o("")


o("* IP copy")
o("* four core units in series for about IP/4")
quarter_copy("p", "GP")
o("* IC copy")
quarter_copy("c", "GC")
o("* sum mirror, 2 : 1")
o(f"xmnd1 NB NB VSS VSS {N} w=4 l=20 {geo(4)}")
o(f"xmnd2 NB NB VSS VSS {N} w=4 l=20 {geo(4)}")
o(f"xmno GB NB VSS VSS {N} w=4 l=20 {geo(4)}")
nets += ["NB", "GB"]
o("")
o("* output gate line")
o("* 10 diode units put code 0111 near 20 nA")
o("* every unit is two w=2 l=20 devices in series for a flat output over the IBO range")
for k in range(1, 11):
    unit(f"xmpd{k}", "GB", f"d{k}")
o("")
o("* fixed 15 units")
o("* each unit has its own switch, so that every unit sees the same drain voltage")
o("* and the code steps stay exact count ratios")
for k in range(1, 16):
    unit(f"xmpf{k}", f"df{k}", f"f{k}")
    o(f"xmsf{k} IBO VSS df{k} VDD {P} {SWITCH}")
    nets.append(f"df{k}")
for b in range(4):
    n = 1 << b
    o("")
    o(f"* bit {b}, {n} unit{'s' if n > 1 else ''}")
    o(f"xminvp{b} gsw{b} BT{b} VDD VDD {P} {LOGIC}")
    o(f"xminvn{b} gsw{b} BT{b} VSS VSS {N} {LOGIC}")
    nets.append(f"gsw{b}")
    for k in range(1, n + 1):
        unit(f"xmpb{b}_{k}", f"db{b}_{k}", f"b{b}_{k}")
        o(f"xmsb{b}_{k} IBO gsw{b} db{b}_{k} VDD {P} {SWITCH}")
        nets.append(f"db{b}_{k}")
o("")
o("* gate line bypass")
o("xcgb GB VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20")
o("xcnb NB VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20")
o("")
o("* wire loads")
for net in nets:
    o(f"cw_{net.lower()} {net} VSS 5f")
o("")
o(".ends weyref_biastrim")
write("weyref_biastrim", out)
