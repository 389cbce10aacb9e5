"""ngspice ASCII raw files for the tests."""


def write_raw(path, names, rows, plot="Transient Analysis", axis="time", kind="voltage"):
    """An ngspice ASCII raw file with one real plot."""
    lines = [
        "Title: * test",
        "Date: today",
        f"Plotname: {plot}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows)}",
        "Variables:",
    ]
    lines += [f"\t{k}\t{name}\t{axis if k == 0 else kind}" for k, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
