"""Datasheet readers and template filling"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)

MeasureError = datasheet.MeasureError


# tc log


def tc_log(temperatures=range(0, 71, 5), broken=None):
    lines = ["running restored_64.sp"]
    for temperature in temperatures:
        restored = 0.5 + 1e-5 * temperature
        plain = 0.5 - 2e-5 * temperature
        ibias = 19 + 0.01 * temperature
        lines.append(f"{temperature:3d} C  VREF {restored:.6f} V restored, {plain:.6f} V plain, IBIAS {ibias:.3f} nA")
    if broken is not None:
        lines[broken] = lines[broken].replace(" V plain", " plain")
    lines += ["code = 64", "best_code = 64", "tc_ppm = 7.521"]
    return "\n".join(lines) + "\n"


def test_tc_log_known_answer(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(tc_log())
    sweep = datasheet.read_tc_log(path)
    assert sweep["temperature"].tolist() == list(range(0, 71, 5))
    assert sweep["vref"][-1] == pytest.approx(0.5007)
    assert sweep["vref_plain"][-1] == pytest.approx(0.4986)
    assert sweep["ibias_na"][0] == pytest.approx(19.0)
    assert sweep["code"] == 64
    assert sweep["tc_ppm"] == pytest.approx(7.521)


def test_tc_log_missing_temperature_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(tc_log(temperatures=[t for t in range(0, 71, 5) if t != 35]))
    with pytest.raises(MeasureError, match="35"):
        datasheet.read_tc_log(path)


def test_tc_log_garbled_line_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(tc_log(broken=5))
    with pytest.raises(MeasureError, match="unparsed temperature line"):
        datasheet.read_tc_log(path)


def test_tc_log_missing_file_is_missing(tmp_path):
    with pytest.raises(datasheet.Missing):
        datasheet.read_tc_log(tmp_path / "command.log")


# bias_trim log


def bias_log(currents):
    return "running bias_codes.sp\nIBIAS by code (nA): " + " ".join(currents) + "\nbias_code = 8\nerror_pct = 2.0165\n"


def test_bias_log_known_answer(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(bias_log([f"{13 + 0.9 * code:.3f}" for code in range(16)]))
    currents, code = datasheet.read_bias_log(path)
    assert currents.size == 16
    assert currents[0] == pytest.approx(13.0)
    assert currents[15] == pytest.approx(26.5)
    assert code == 8


def test_bias_log_short_line_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(bias_log([f"{13 + 0.9 * code:.3f}" for code in range(15)]))
    with pytest.raises(MeasureError, match="15 currents"):
        datasheet.read_bias_log(path)


def test_bias_log_garbled_current_fails(tmp_path):
    path = tmp_path / "command.log"
    currents = [f"{13 + 0.9 * code:.3f}" for code in range(16)]
    currents[7] = "19.4x9"
    path.write_text(bias_log(currents))
    with pytest.raises(MeasureError):
        datasheet.read_bias_log(path)


# psrr sweep


def write_sweep(path, gain, decades=(0, 7), skip=None):
    rows = []
    for k in range(decades[0] * 10, decades[1] * 10 + 1):
        if k == skip:
            continue
        rows.append(f" {10 ** (k / 10):.10e}  {gain.real:.10e}  {gain.imag:.10e} ")
    path.write_text("\n".join(rows) + "\n")


def test_psrr_sweep_known_answer(tmp_path):
    path = tmp_path / "psrr_sweep.txt"
    write_sweep(path, 0.006 + 0.008j)
    frequency, rejection = datasheet.read_psrr_sweep(path)
    assert frequency[0] == pytest.approx(1.0)
    assert frequency[-1] == pytest.approx(1e7)
    assert rejection == pytest.approx(np.full(71, 40.0))


def test_psrr_sweep_missing_point_fails(tmp_path):
    path = tmp_path / "psrr_sweep.txt"
    write_sweep(path, 0.01, skip=33)
    with pytest.raises(MeasureError, match="a point is missing"):
        datasheet.read_psrr_sweep(path)


def test_psrr_sweep_garbled_line_fails(tmp_path):
    path = tmp_path / "psrr_sweep.txt"
    write_sweep(path, 0.01)
    lines = path.read_text().splitlines()
    lines[12] = lines[12][:30]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        datasheet.read_psrr_sweep(path)


def test_psrr_sweep_single_point_fails(tmp_path):
    path = tmp_path / "psrr_ac.txt"
    path.write_text(" 1.0000000000e+01  2.1982461965e-03  2.9780559230e-04 \n")
    with pytest.raises(MeasureError, match="too few"):
        datasheet.read_psrr_sweep(path)


# noise spectrum


def write_noise(path, rows, header="frequency_hz,total_nv_rthz,mos_nv_rthz"):
    path.write_text(header + "\n" + "\n".join(",".join(f"{value:g}" for value in row) for row in rows) + "\n")


def noise_rows(start=-1, stop=3):
    frequencies = [10 ** (k / 10) for k in range(start * 10, stop * 10 + 1)]
    return [(f, math.hypot(1000 / math.sqrt(f), 300), 1000 / math.sqrt(f)) for f in frequencies]


def test_noise_spectrum_known_answer(tmp_path):
    path = tmp_path / "noise_spectrum.csv"
    write_noise(path, noise_rows())
    frequency, total, mos = datasheet.read_noise_spectrum(path)
    assert frequency[0] == pytest.approx(0.1)
    assert mos[10] == pytest.approx(1000.0)
    assert total[10] == pytest.approx(math.hypot(1000, 300), rel=1e-5)


def test_noise_spectrum_swapped_columns_fail(tmp_path):
    path = tmp_path / "noise_spectrum.csv"
    write_noise(path, [(f, mos, total) for f, total, mos in noise_rows()])
    with pytest.raises(MeasureError, match="under the MOSFET part"):
        datasheet.read_noise_spectrum(path)


def test_noise_spectrum_short_band_fails(tmp_path):
    path = tmp_path / "noise_spectrum.csv"
    write_noise(path, noise_rows(stop=0))
    with pytest.raises(MeasureError, match="does not cover"):
        datasheet.read_noise_spectrum(path)


def test_noise_spectrum_garbled_fails(tmp_path):
    path = tmp_path / "noise_spectrum.csv"
    write_noise(path, noise_rows())
    path.write_text(path.read_text().replace("\n1,", "\n1;", 1))
    with pytest.raises(MeasureError):
        datasheet.read_noise_spectrum(path)


def test_noise_spectrum_wrong_header_fails(tmp_path):
    path = tmp_path / "noise_spectrum.csv"
    write_noise(path, noise_rows(), header="frequency_hz,mos_nv_rthz,total_nv_rthz")
    with pytest.raises(MeasureError, match="header"):
        datasheet.read_noise_spectrum(path)


def test_noise_spectrum_missing_file_is_missing(tmp_path):
    with pytest.raises(datasheet.Missing, match="noise_spectrum.csv"):
        datasheet.read_noise_spectrum(tmp_path / "noise_spectrum.csv")


# start-up record


def write_startup(folder, stop):
    time = np.linspace(0, stop, 200)
    vref = 0.5 * (1 - np.exp(-time / 1e-3))
    rows = [f" {t:.10e}  {v:.10e}  {t:.10e}  {1e-8:.10e}  {t:.10e}  {-2e-7:.10e} " for t, v in zip(time, vref)]
    (folder / "startup_10us.txt").write_text("\n".join(rows) + "\n")


def test_startup_known_answer(tmp_path):
    write_startup(tmp_path, 30.01e-3)
    time, vref = datasheet.read_startup(tmp_path, "10us")
    assert time[-1] == pytest.approx(30.01e-3)
    assert vref[-1] == pytest.approx(0.5, rel=1e-6)


def test_startup_cut_short_fails(tmp_path):
    write_startup(tmp_path, 20e-3)
    with pytest.raises(MeasureError, match="before"):
        datasheet.read_startup(tmp_path, "10us")


# tc_trim curve


def write_tc_trim(folder, codes=range(128)):
    rows = []
    for code in codes:
        vref = 0.449 + 0.00076 * code
        fields = [code, vref, code, 2.2e-7, code, 0.0125, code, 0.063]
        rows.append(" ".join(f"{value:.10e}" for value in fields))
    (folder / "tc_trim.txt").write_text("\n".join(rows) + "\n")
    (folder / "tc_trim_ramps.txt").write_text("swept\n")


def test_tc_trim_known_answer(tmp_path):
    write_tc_trim(tmp_path)
    vref = datasheet.read_tc_trim(tmp_path)
    assert vref.size == 128
    assert vref[127] - vref[0] == pytest.approx(127 * 0.00076)


def test_tc_trim_missing_code_fails(tmp_path):
    write_tc_trim(tmp_path, codes=[code for code in range(128) if code != 40])
    with pytest.raises(MeasureError):
        datasheet.read_tc_trim(tmp_path)


# values.csv


def test_values_known_answer(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(
        "row,where,value,unit,netlist\n"
        "psrr,ss_cold,51.5401,dB,configured\n"
        'vref_sigma,"tt, sigma/mean of 30 samples",0.0123,,schematic\n'
        "tc_trim_step,ff_hot temp=27,0.7673,mV,schematic\n"
    )
    values = datasheet.read_values(path)
    assert values[("psrr", "ss_cold")] == (51.5401, "dB")
    assert values[("vref_sigma", "tt")] == (0.0123, "")
    assert values[("tc_trim_step", "ff_hot")] == (0.7673, "mV")


def test_values_garbled_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npsrr,tt,53.0x,dB,configured\n")
    with pytest.raises(MeasureError, match="not a number"):
        datasheet.read_values(path)


def test_values_twice_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npsrr,tt,53,dB,configured\npsrr,tt,54,dB,configured\n")
    with pytest.raises(MeasureError, match="twice"):
        datasheet.read_values(path)


# worst figure and limit text


@pytest.mark.parametrize("values", [[0.2, 0.9], [0.9, 0.2]])
def test_worst_under_a_max_is_the_largest(values):
    assert datasheet.worst({"max": 1}, values) == 0.9


@pytest.mark.parametrize("values", [[47.4, 48.7], [48.7, 47.4]])
def test_worst_over_a_min_is_the_smallest(values):
    assert datasheet.worst({"min": 45}, values) == 47.4


def test_limit_text():
    assert datasheet.limit_text({"min": 0.475, "max": 0.525, "corners": ["tt"]}) == "0.475 to 0.525 at tt"
    assert datasheet.limit_text({"max": 40, "stretch": True}) == "stretch at most 40"
    assert datasheet.limit_text({"min": 35}) == "at least 35"


# extracted or schematic core


SCHEMATIC = """* weyref_core
.subckt weyref_core VDD VSS VREF
* pair
xmn1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20
xr1 VREF VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=68
.ends weyref_core
"""

FLAT = """* NGSPICE file created from flat.ext - technology: sky130A
.subckt flat
X0 label1x label2x label3x sky130_fd_pr__res_xhigh_po_0p35 l=68
X1 label4x label4x label3x label3x sky130_fd_pr__nfet_01v8 ad=5.8 pd=40.58 w=20 l=20
C0 label1x label3x 1f $ **FLOATING
.ends
"""

EXTRACTED = """* weyref_core, extracted by Magic
.subckt weyref_core VDD VSS VREF
X0 o1 VREF VSS sky130_fd_pr__res_xhigh_po_0p35 l=68
X1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 ad=5.8 pd=40.58 w=20 l=20
Cw0 o1 VSS 1e-15
.ends weyref_core
"""


def run_folder(tmp_path, cells, flat=None, schematic=None):
    bench = tmp_path / "spec" / "supply" / "tt"
    bench.mkdir(parents=True)
    (bench / "cells.spice").write_text("* The cells of bench supply\n" + cells)
    if flat:
        (tmp_path / "cells" / "weyref_core").mkdir(parents=True)
        (tmp_path / "cells" / "weyref_core" / "flat.spice").write_text(flat)
    if schematic:
        (tmp_path / "netlists").mkdir()
        (tmp_path / "netlists" / "weyref_core.schematic.spice").write_text(schematic)
    return tmp_path


def test_core_extracted(tmp_path):
    assert datasheet.core_netlist(run_folder(tmp_path, EXTRACTED, flat=FLAT)) == "extracted"


def test_core_schematic(tmp_path):
    assert datasheet.core_netlist(run_folder(tmp_path, SCHEMATIC.replace("* pair\n", ""), schematic=SCHEMATIC)) == "schematic"


def test_core_that_is_neither_fails(tmp_path):
    changed = EXTRACTED.replace("l=68", "l=34")
    with pytest.raises(MeasureError, match="neither"):
        datasheet.core_netlist(run_folder(tmp_path, changed, flat=FLAT, schematic=SCHEMATIC))


# commit of a run


def test_commit_from_the_run_folder(tmp_path):
    (tmp_path / "commit").write_text("0fac275\n")
    assert datasheet.run_commit(tmp_path) == "0fac275"


def test_commit_garbled_fails(tmp_path):
    (tmp_path / "commit").write_text("fatal: not a git repository\n")
    with pytest.raises(MeasureError, match="not a commit"):
        datasheet.run_commit(tmp_path)


def test_commit_unknown_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no commit"):
        datasheet.run_commit(tmp_path)


# template filling


class EmptyRun:
    folder = Path("build/empty")
    values = {}
    source = "extracted core, run at commit 0000000"
    sentence = "Extracted core, run at commit 0000000"

    def bench(self, bench, corner):
        raise datasheet.Missing(f"no {bench} run at {corner}")


def sheet(tmp_path, draft):
    return datasheet.Sheet(EmptyRun(), None, {}, tmp_path / "datasheet.md", draft)


def test_marker_without_data_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no psrr run"):
        datasheet.fill("## Supply rejection\n\n<!-- datasheet: psrr -->\n", sheet(tmp_path, draft=False))


def test_marker_without_data_in_a_draft(tmp_path):
    draft = sheet(tmp_path, draft=True)
    text = datasheet.fill("<!-- datasheet: noise -->\n", draft)
    assert text == "*Not in these runs yet: no model run at tt.*\n"
    assert draft.gaps == ["no model run at tt"]


def test_unwritten_section_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="trim procedure"):
        datasheet.fill("<!-- datasheet: unwritten trim procedure -->\nThe steps go here.\n", sheet(tmp_path, draft=False))


def test_unknown_marker_and_field_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="unknown marker"):
        datasheet.fill("<!-- datasheet: yield -->\n", sheet(tmp_path, draft=True))
    with pytest.raises(datasheet.DatasheetError, match="unknown figure"):
        datasheet.fill("VREF moves {{vref_drift}} mV\n", sheet(tmp_path, draft=True))
