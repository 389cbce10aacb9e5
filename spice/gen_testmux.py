"""Type out the test multiplexer netlist."""

from netlist_tools import NMOS as N
from netlist_tools import PMOS as P
from netlist_tools import geometry as geo
from netlist_tools import write

LW = f"w=0.42 l=0.5 {geo(0.42)}"
SW = f"w=0.42 l=0.5 {geo(0.42)}"
out = []
o = out.append
nets = []

def inv(name, y, a):
    o(f"xm{name}p {y} {a} VDD VDD {P} {LW}")
    o(f"xm{name}n {y} {a} VSS VSS {N} {LW}")

def nand3(name, y, a, b, c):
    o(f"xm{name}pa {y} {a} VDD VDD {P} {LW}")
    o(f"xm{name}pb {y} {b} VDD VDD {P} {LW}")
    o(f"xm{name}pc {y} {c} VDD VDD {P} {LW}")
    o(f"xm{name}na {y} {a} {name}_1 VSS {N} {LW}")
    o(f"xm{name}nb {name}_1 {b} {name}_2 VSS {N} {LW}")
    o(f"xm{name}nc {name}_2 {c} VSS VSS {N} {LW}")
    nets.extend([f"{name}_1", f"{name}_2"])

def tg(name, a, b, on, on_n):
    o(f"xm{name}n {a} {on} {b} VSS {N} {SW}")
    o(f"xm{name}p {a} {on_n} {b} VDD {P} {SW}")

o("* weyref test multiplexer")
o("* typed out by spice/gen_testmux.py")
o("")
o(".subckt weyref_testmux VDD VSS VBE VSUB VPTAT VREF IBO IBIAS TEST TS2 TS1 TS0")
o("")
o("* buffer the select pins")
for k in (2, 1, 0):
    inv(f"ibn{k}", f"ts{k}_n", f"TS{k}")
    inv(f"ibp{k}", f"ts{k}_p", f"ts{k}_n")
    nets.extend([f"ts{k}_n", f"ts{k}_p"])

taps = [("vbe", "VBE", ("ts2_n", "ts1_n", "ts0_p")),
        ("vsub", "VSUB", ("ts2_n", "ts1_p", "ts0_n")),
        ("vptat", "VPTAT", ("ts2_n", "ts1_p", "ts0_p")),
        ("vref", "VREF", ("ts2_p", "ts1_n", "ts0_n")),
        ("ibo", "IBO", ("ts2_p", "ts1_n", "ts0_p"))]
codes = {"vbe": "001", "vsub": "010", "vptat": "011", "vref": "100", "ibo": "101"}
o("")
o("* decode")
for i, (name, _, ins) in enumerate(taps):
    if i:
        o("")
    o(f"* {codes[name]} {name.upper() if name != 'ibo' else 'IBO to TEST'}")
    nand3(f"dec{name}", f"{name}_on_n", *ins)
    inv(f"dr{name}", f"{name}_on", f"{name}_on_n")
    nets.extend([f"{name}_on_n", f"{name}_on"])

for name, port, _ in taps[:4]:
    o("")
    o(f"* {port} tap")
    if name == "vbe":
        o("* 10 MOhm ahead of every tap switch keeps the 50 pF of pad and meter off the core's")
        o("* string, where it would raise the beta multiplier's loop gain")
        o("* five segments, each the body length of four string units, to keep transients quick")
    prev = port
    for k in range(1, 6):
        nxt = f"{name}_{k}" if k < 5 else f"{name}_s"
        o(f"xr{name}_{k} {prev} {nxt} VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271.82")
        nets.append(nxt)
        prev = nxt
    tg(f"sw{name}", "TEST", f"{name}_s", f"{name}_on", f"{name}_on_n")

o("")
o("* bias current steering")
o("* IBO feeds IBIAS in every code but 101")
tg("swibias", "IBIAS", "IBO", "ibo_on_n", "ibo_on")
tg("swibo", "TEST", "IBO", "ibo_on", "ibo_on_n")
o("")
o("* wire loads")
for net in nets:
    o(f"cw_{net} {net} VSS 5f")
o("")
o(".ends weyref_testmux")
write("weyref_testmux", out)
