"""Shared pieces of the netlist scripts."""

PMOS = "sky130_fd_pr__pfet_01v8"
PMOS_LVT = "sky130_fd_pr__pfet_01v8_lvt"
NMOS = "sky130_fd_pr__nfet_01v8"
NMOS_LVT = "sky130_fd_pr__nfet_01v8_lvt"


def geometry(w):
    """Junction areas and perimeters of a single-finger device of width w (um)."""
    area = round(0.29 * w, 4)
    perimeter = round(2 * (w + 0.29), 4)
    return f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"


def write(name, lines):
    path = f"spice/{name}.spice"
    with open(path, "w") as file:
        file.write("\n".join(lines) + "\n")
    print(f"wrote {path}")
