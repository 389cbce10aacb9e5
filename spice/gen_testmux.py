"""Type out the test multiplexer netlist."""

from netlist_tools import NMOS as N
from netlist_tools import PMOS as P
from netlist_tools import PMOS_LVT as PL
from netlist_tools import geometry as geo
from netlist_tools import write

LW = f"w=0.42 l=0.5 {geo(0.42)}"
SW = f"w=0.42 l=0.5 {geo(0.42)}"
UNIT = f"w=1 l=4 {geo(1)}"
STRING = "sky130_fd_pr__res_xhigh_po w=0.35 l=271.82"
out = []
o = out.append


def inv(name, y, a, size=LW):
    o(f"xm{name}p {y} {a} VDD VDD {P} {size}")
    o(f"xm{name}n {y} {a} VSS VSS {N} {size}")


def nand(name, y, *ins):
    for k, a in zip("abcd", ins):
        o(f"xm{name}p{k} {y} {a} VDD VDD {P} {LW}")
    top = y
    for k, a in enumerate(ins, start=1):
        bottom = "VSS" if k == len(ins) else f"{name}_{k}"
        o(f"xm{name}n{'abcd'[k - 1]} {top} {a} {bottom} VSS {N} {LW}")
        top = bottom


def tg(name, a, b, on, on_n):
    o(f"xm{name}n {a} {on} {b} VSS {N} {SW}")
    o(f"xm{name}p {a} {on_n} {b} VDD {P} {SW}")


def string(name, top, bottom):
    prev = top
    for k in range(1, 6):
        nxt = f"{name}_{k}" if k < 5 else bottom
        o(f"xr{name}_{k} {prev} {nxt} VSS {STRING}")
        prev = nxt


o("* weyref test multiplexer")
o("* typed out by spice/gen_testmux.py")
o("")
o(".subckt weyref_testmux VDD VSS VBE VSUB VPTAT VREF S4 IBO IBIAS TEST TS2 TS1 TS0")
o("")
o("* buffer the select pins")
for k in (2, 1, 0):
    inv(f"ibn{k}", f"ts{k}_n", f"TS{k}")
    inv(f"ibp{k}", f"ts{k}_p", f"ts{k}_n")

taps = [("vbe", "VBE", ("ts2_n", "ts1_n", "ts0_p")),
        ("vsub", "VSUB", ("ts2_n", "ts1_p", "ts0_n")),
        ("vptat", "VPTAT", ("ts2_n", "ts1_p", "ts0_p")),
        ("vref", "VREF", ("ts2_p", "ts0_n"))]
decodes = [(name, f"{code} {port}", ins) for (name, port, ins), code in zip(taps, ("001", "010", "011", "1x0"))]
decodes += [("ibo", "101 IBO to TEST", ("ts2_p", "ts1_n", "ts0_p")),
            ("dump", "110 b copy out of ROUT", ("ts2_p", "ts1_p", "ts0_n"))]
o("")
o("* decode")
o("* 100 and 110 share the VREF tap, its timer and the buffer, so 110 reads VREF as 100 does")
for name, label, ins in decodes:
    o("")
    o(f"* {label}")
    nand(f"dec{name}", f"{name}_on_n", *ins)
    inv(f"dr{name}", f"{name}_on", f"{name}_on_n")

o("")
o("* enables of the pre-charge bias and buffer")
nand("entap", "tap_on", *(f"{name}_on_n" for name, _, _ in taps))
inv("entap", "tap_on_n", "tap_on")
nand("enbuf", "buf_on", "vbe_on_n", "vref_on_n")
inv("enbuf", "buf_on_n", "buf_on")
nand("enoff", "off_n", "tap_on_n", "ibo_on_n")

o("")
o("* pre-charge bias, about 100 nA from 10 MOhm of string while a tap is selected")
o("* the switch sits above the diode, so the string rests at VSS when it is off; every")
o("* copy of pb has its own switch")
o(f"xmben pb_s tap_on_n VDD VDD {P} w=1 l=0.5 {geo(1)}")
for k in range(1, 5):
    o(f"xmbd{k} pb pb pb_s VDD {P} {UNIT}")
o("* one long unit, clamped to VSS when off: a string of five units left between two off")
o("* devices sent the kit's behavioural resistor out of range in the DC solves")
o(f"xrrb pb VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l={5 * 271.82:.2f}")
o(f"xmbclamp pb tap_on_n VSS VSS {N} w=0.42 l=0.5 {geo(0.42)}")

o("")
o("* timers, one for each voltage tap")
o("* a 1/40 copy of the bias charges 6 pF of gate for about 0.9 ms before the tap")
o("* switch closes; the buffer slews the pad on four times the bias, so both track")
for name, _, _ in taps:
    t = f"{name}_t"
    o("")
    o(f"* {name.upper()} timer")
    o(f"xm{name}ten {name}_tq {name}_on_n VDD VDD {P} {LW}")
    prev = f"{name}_tq"
    for k in range(1, 11):
        nxt = t if k == 10 else f"{name}_tq{k}"
        o(f"xm{name}ts{k} {nxt} pb {prev} VDD {P} {UNIT}")
        prev = nxt
    o(f"xm{name}tca VSS {t} VSS VSS {N} w=20 l=20 {geo(20)}")
    o(f"xm{name}tcb VSS {t} VSS VSS {N} w=20 l=20 {geo(20)}")
    o(f"xm{name}trs {t} {name}_on_n VSS VSS {N} {LW}")
    inv(f"{name}tl", f"{name}_late_n", t, size=f"w=0.42 l=2 {geo(0.42)}")
    o(f"xm{name}tfb {t} {name}_late_n VDD VDD {P} w=0.42 l=4 {geo(0.42)}")
    inv(f"{name}tlb", f"{name}_late", f"{name}_late_n")
    nand(f"{name}sw", f"{name}_sw_n", f"{name}_on", f"{name}_late")
    inv(f"{name}sw", f"{name}_sw", f"{name}_sw_n")
    nand(f"{name}pre", f"{name}_pre_n", f"{name}_on", f"{name}_late_n")

o("")
o("* pre-charge paths")
o("* VBE and VREF are pre-charged by the buffer, VSUB and VPTAT by the discharge switch")
nand("drive", "drive", "vbe_pre_n", "vref_pre_n")
inv("drive", "drive_n", "drive")
nand("dis", "dis", "off_n", "vsub_pre_n", "vptat_pre_n")

o("")
o("* pre-charge buffer, PMOS-input follower on four times the bias while it drives TEST")
o("* and half the bias while it only follows")
o(f"xmbten buf_tq buf_on_n VDD VDD {P} w=0.42 l=0.5 {geo(0.42)}")
o(f"xmbtpre buf_tp drive_n VDD VDD {P} w=4 l=0.5 {geo(4)}")
for k in range(1, 17):
    o(f"xmbt{k} buf_tail pb {'buf_tq' if k <= 2 else 'buf_tp'} VDD {P} {UNIT}")
o("* input pair, each side two w=2 halves drawn common-centroid")
for half in "ab":
    o(f"xmbi1{half} buf_d buf_in buf_tail VDD {PL} w=2 l=1 {geo(2)}")
    o(f"xmbi2{half} buf buf buf_tail VDD {PL} w=2 l=1 {geo(2)}")
o(f"xmbl1 buf_d buf_d VSS VSS {N} w=2 l=4 {geo(2)}")
o(f"xmbl2 buf buf_d VSS VSS {N} w=2 l=4 {geo(2)}")
o("* keeps the output pole dominant while the pad is off the buffer")
o("xcbuf buf VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10")
o("* holds the output at VSS while the buffer is off, so that the powered-down buffer does")
o("* not rest on leakage alone; left floating, it sent the tc_trim sweep at tt into gmin")
o("* steps at 103 of 128 codes. Minimum size, since it carries no current")
o(f"xmbrst buf buf_on_n VSS VSS {N} w=0.42 l=0.5 {geo(0.42)}")

o("")
o("* buffer input from the tap behind its string")
tg("bivbe", "buf_in", "vbe_s", "vbe_on", "vbe_on_n")
tg("bivref", "buf_in", "vref_s", "vref_on", "vref_on_n")

o("")
o("* buffer to TEST")
o("* the buffer keeps following its tap after the switch opens, so the open switch")
o("* sees only the buffer offset and leaks nothing into the reading")
tg("swdrive", "TEST", "buf", "drive", "drive_n")

o("")
o("* discharge of TEST in the off codes, long so that a driven pad draws little")
o(f"xmswdis TEST dis VSS VSS {N} w=0.42 l=4 {geo(0.42)}")

for name, port, _ in taps:
    o("")
    o(f"* {port} tap")
    if name == "vbe":
        o("* 10 MOhm ahead of every tap switch keeps the 50 pF of pad and meter off the core's")
        o("* string, where it would raise the beta multiplier's loop gain")
        o("* five segments, each the body length of four string units, to keep transients quick")
    string(name, port, f"{name}_s")
    tg(f"sw{name}", "TEST", f"{name}_s", f"{name}_sw", f"{name}_sw_n")

o("")
o("* bias current steering")
o("* IBO feeds IBIAS in every code but 101")
tg("swibias", "IBIAS", "IBO", "ibo_on_n", "ibo_on")
tg("swibo", "TEST", "IBO", "ibo_on", "ibo_on_n")
o("")
o("* b copy dump")
o("* 110 pulls S4, the drain of MPB, to VSS. b*IC then flows to ground, and MPBC is off because")
o("* VREF, now its source, sits under its gate GPC. Long, to take little of b*IC in the other codes")
o(f"xmdump S4 dump_on VSS VSS {N} w=0.42 l=4 {geo(0.42)}")
o("")
o(".ends weyref_testmux")
write("weyref_testmux", out)
