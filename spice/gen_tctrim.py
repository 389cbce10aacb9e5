"""Type out the TC trim netlist."""

from pathlib import Path

from netlist_tools import NMOS, NMOS_LVT, PMOS, PMOS_LVT, geometry, write

BITS = int(Path(__file__).with_name("tctrim_bits").read_text())
UNIT_W, UNIT_L = 2, 20
FOLD_W = 10
FOLD_INPUTS = 4
DIODE_UNITS = 61
SWITCH_L = 0.5


def netlist():
    bits = range(BITS - 1, -1, -1)
    ports = " ".join("TC%d" % bit for bit in bits)
    lines = []
    add = lines.append
    add("* weyref TC trim")
    add("* typed out by spice/gen_tctrim.py")
    add("")
    add(".subckt weyref_tctrim VDD VSS GP GPC VREF %s" % ports)
    add("")
    add("* unit copy of IP, drawn as the core's two halves")
    for half in "ab":
        add("xmp_%s s1 GP VDD VDD %s w=10 l=20 %s" % (half, PMOS_LVT, geometry(10)))
    add("xmpc NF GPC s1 VDD %s w=20 l=2 %s" % (PMOS_LVT, geometry(20)))
    add("")
    add("* NMOS fold %d : 1 to IP/%d" % (FOLD_INPUTS, FOLD_INPUTS))
    add("* lvt l=1 top devices hold every l=20 drain near 0.13 V, so the count ratio holds")
    add("* IP/4 rather than IP/16 so that GT settles within a few ms after power-up")
    for index in range(1, FOLD_INPUTS + 1):
        add("xmnd%d f%d NF VSS VSS %s w=%g l=20 %s" % (index, index, NMOS, FOLD_W, geometry(FOLD_W)))
        add("xmndc%d NF NF f%d VSS %s w=%g l=1 %s" % (index, index, NMOS_LVT, FOLD_W, geometry(FOLD_W)))
    out = FOLD_INPUTS + 1
    add("xmno f%d NF VSS VSS %s w=%g l=20 %s" % (out, NMOS, FOLD_W, geometry(FOLD_W)))
    add("xmnoc GT NF f%d VSS %s w=%g l=1 %s" % (out, NMOS_LVT, FOLD_W, geometry(FOLD_W)))
    add("")
    add("* trim gate line, %d units so each unit carries IP/244, a 0.75 mV step on 9 MOhm" % DIODE_UNITS)
    add("* pfet_01v8, not lvt: its 0.7 V diode drop keeps the diode's VSD near the array's")
    for index in range(1, DIODE_UNITS + 1):
        add("xmpd%d GT GT VDD VDD %s w=%g l=%g %s" % (index, PMOS, UNIT_W, UNIT_L, geometry(UNIT_W)))
    add("")
    add("* binary array, same unit as the GT diode")
    for bit in bits:
        add("* bit %d" % bit)
        for index in range(1, 2 ** bit + 1):
            add("xmu%d_%d B%d GT VDD VDD %s w=%g l=%g %s" % (bit, index, bit, PMOS, UNIT_W, UNIT_L, geometry(UNIT_W)))
    add("")
    add("* unit switches into VREF")
    add("* one nfet a unit, so that switch junction leakage scales with the bit weight")
    for bit in bits:
        add("* bit %d" % bit)
        for index in range(1, 2 ** bit + 1):
            add("xms%d_%d B%d E%d VREF VSS %s w=0.42 l=%g %s" % (bit, index, bit, bit, NMOS, SWITCH_L, geometry(0.42)))
    add("")
    add("* switch drivers, two inverters so a high TC pin turns its bit on")
    for bit in bits:
        add("xmia%d D%d TC%d VDD VDD %s w=0.42 l=1 %s" % (bit, bit, bit, PMOS, geometry(0.42)))
        add("xnia%d D%d TC%d VSS VSS %s w=0.42 l=1 %s" % (bit, bit, bit, NMOS, geometry(0.42)))
        add("xmib%d E%d D%d VDD VDD %s w=0.42 l=1 %s" % (bit, bit, bit, PMOS, geometry(0.42)))
        add("xnib%d E%d D%d VSS VSS %s w=0.42 l=1 %s" % (bit, bit, bit, NMOS, geometry(0.42)))
    add("")
    add("* gate line bypass")
    add("xcgt GT VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20")
    add("xcnf NF VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20")
    add("")
    add(".ends weyref_tctrim")
    return lines


if __name__ == "__main__":
    write("weyref_tctrim", netlist())
