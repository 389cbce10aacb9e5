"""AC benches: the supply-ramp re-solve, the rejection and the loop records."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ac  # noqa: E402
import tc  # noqa: E402
from rawfile import write_raw  # noqa: E402
from weyref.measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# the false point of the psrr bench at ss, 0 C, 1.98 V, res and cap high
FALSE_VREF, FALSE_IDD = 1.29313, -0.00224372

NODES = ["vref", "xdut.vsub", "xdut.vptat", "xdut.x", "xdut.gp", "m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8#body"]


def ramp_rows(vref_start=0.4973, vref_end=0.4973, idd=191e-9, stop=40e-3, start=35.9e-3, points=206):
    time = np.linspace(start, stop, points)
    vref = np.interp(time, [start, stop], [vref_start, vref_end])
    rows = []
    for t, v in zip(time, vref):
        rows.append([t, v, 0.0126, 0.0571, 0.634, 1.4, 1.98, -idd])
    return rows


def psrr_ramp(tmp_path, **kwargs):
    path = tmp_path / "psrr_ramp.raw"
    names = ["time"] + [f"v({node})" for node in NODES] + ["i(vsup)"]
    write_raw(path, names, ramp_rows(**kwargs))
    return path


def test_raw_known_values(tmp_path):
    path = psrr_ramp(tmp_path)
    names, rows = ac.read_raw(path)
    print(f"read {len(names)} variables, {rows.shape[0]} points")
    assert names[1] == "v(vref)"
    assert rows.shape == (206, 8)
    assert rows[-1, 0] == pytest.approx(40e-3)
    assert rows[-1, 7] == pytest.approx(-191e-9)


def test_ramp_end_gives_every_node(tmp_path, capsys):
    vref, voltages = ac.ramp_end(psrr_ramp(tmp_path), ac.Psrr())
    print(capsys.readouterr().out)
    assert vref == pytest.approx(0.4973)
    assert voltages["xdut.gp"] == pytest.approx(1.4)
    assert voltages["xdut.x"] == pytest.approx(0.634)
    # device-internal nodes and branch currents are not nodesets
    assert sorted(voltages) == sorted(NODES[:5])


@pytest.mark.parametrize("step", [6e-6, -6e-6])
def test_ramp_still_moving_fails(tmp_path, step):
    # VREF moves 6 uV over the last 4 ms, up or down
    path = psrr_ramp(tmp_path, vref_start=0.4973 - step * 4.1 / 4, vref_end=0.4973)
    with pytest.raises(MeasureError, match="still moves"):
        ac.ramp_end(path, ac.Psrr())


def test_ramp_settled_just_inside(tmp_path):
    path = psrr_ramp(tmp_path, vref_start=0.4973 - 4e-6 * 4.1 / 4, vref_end=0.4973)
    vref, _ = ac.ramp_end(path, ac.Psrr())
    assert vref == pytest.approx(0.4973)


@pytest.mark.parametrize(
    "vref, idd",
    [
        (FALSE_VREF, -FALSE_IDD),  # the false point, as the ramp would read it
        (0.4973, 20e-9),  # VREF in its window, supply current below
        (0.2, 191e-9),  # supply current in its window, VREF below
    ],
)
def test_ramp_ending_outside_the_window_fails(tmp_path, vref, idd):
    path = psrr_ramp(tmp_path, vref_start=vref, vref_end=vref, idd=idd)
    with pytest.raises(MeasureError, match="outside the conducting window"):
        ac.ramp_end(path, ac.Psrr())


def test_ramp_cut_short_fails(tmp_path):
    path = psrr_ramp(tmp_path, stop=39e-3, start=34.9e-3)
    with pytest.raises(MeasureError, match="stops at"):
        ac.ramp_end(path, ac.Psrr())


def test_ramp_record_starting_late_fails(tmp_path):
    path = psrr_ramp(tmp_path, start=37e-3)
    with pytest.raises(MeasureError, match="starts at"):
        ac.ramp_end(path, ac.Psrr())


def test_ramp_without_supply_current_fails(tmp_path):
    path = tmp_path / "psrr_ramp.raw"
    names = ["time"] + [f"v({node})" for node in NODES] + ["i(vother)"]
    write_raw(path, names, ramp_rows())
    with pytest.raises(MeasureError, match="i\\(vsup\\)"):
        ac.ramp_end(path, ac.Psrr())


def test_raw_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="no raw file"):
        ac.read_raw(tmp_path / "psrr_ramp.raw")


def test_raw_garbled_value_fails(tmp_path):
    path = psrr_ramp(tmp_path)
    text = path.read_text().splitlines()
    text[-3] = "\t4.97O0e-01"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError, match="unparsed value"):
        ac.read_raw(path)


def test_raw_cut_short_fails(tmp_path):
    path = psrr_ramp(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-5]) + "\n")
    with pytest.raises(MeasureError, match="values, expected"):
        ac.read_raw(path)


def test_raw_complex_plot_fails(tmp_path):
    path = psrr_ramp(tmp_path)
    path.write_text(path.read_text().replace("Flags: real", "Flags: complex"))
    with pytest.raises(MeasureError, match="flags"):
        ac.read_raw(path)


def test_false_point_caught():
    with pytest.raises(MeasureError, match="VREF 1.29313 V"):
        ac.check_conducting("op", FALSE_VREF, FALSE_IDD, {})
    with pytest.raises(MeasureError, match="supply current"):
        ac.check_conducting("op", 0.4973, FALSE_IDD, {})
    with pytest.raises(MeasureError, match="VSUB"):
        ac.check_conducting("op", 0.4973, 191e-9, {"vsub": -2550.0})
    ac.check_conducting("op", 0.4973, 191e-9, {"vsub": 0.0126, "x": 0.634})


def test_agreement_with_the_ramp():
    ac.check_agreement(["op"], [(0.4978, 191e-9)], 0.4973)
    for vref in (0.4993, 0.4953):
        with pytest.raises(MeasureError, match="off the ramp"):
            ac.check_agreement(["op"], [(vref, 191e-9)], 0.4973)
    # the second point of the loop bench is checked too
    with pytest.raises(MeasureError, match="op2"):
        ac.check_agreement(["op1", "op2"], [(0.4973, 191e-9), (0.4993, 191e-9)], 0.4973)


def test_nodeset_cards():
    cards = ac.nodeset_cards({"vref": 0.4973, "xdut.gp": 1.4, "xdut.x": 0.634})
    assert cards == ".nodeset\n+ v(vref)=0.4973 v(xdut.gp)=1.4 v(xdut.x)=0.634\n"
    with pytest.raises(MeasureError):
        ac.nodeset_cards({})


def test_hints_stripped_from_the_fixture():
    text = ac.inline_circuit(ROOT / "benches" / "psrr.sp")
    assert ".nodeset" in text
    stripped = ac.strip_nodesets(text)
    assert ".nodeset" not in stripped.lower()
    assert not any(line.lstrip().startswith("+ v(") for line in stripped.splitlines())
    for card in ("xdut vdd 0 vref", "vsup vsup 0 dc {vdd} ac 1", "rsup vsup vdd 1", ".subckt weyref"):
        assert card in stripped


def test_loop_circuit_keeps_its_injection():
    text = ac.strip_nodesets(ac.inline_circuit(ROOT / "benches" / "loop.sp"))
    assert "vinj xamp xcore dc 0 ac {vac}" in text
    assert "xstartup vdd 0 gp ng weyref_startup" in text
    assert ".nodeset" not in text


def test_bench_file_with_control_section_fails(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text("* deck\nr1 a 0 1\n.control\nop\n.endc\n.end\n")
    with pytest.raises(MeasureError, match="control section"):
        ac.inline_circuit(path)


def test_operating_point_missing_figure_fails():
    figures = {"op_vref": 0.4973, "op_idd": 191e-9, "op_vsub": 0.0126, "op_vptat": 0.057}
    with pytest.raises(MeasureError, match="op_x"):
        ac.operating_point(figures, "op", ac.Psrr())


def write_psrr(path, rows):
    path.write_text("".join(f" {f:.8e}  {re:.8e}  {im:.8e}\n" for f, re, im in rows))


@pytest.mark.parametrize(
    "gain, expected",
    [((0.01, 0.0), 40.0), ((0.006, 0.008), 40.0), ((0.02, 0.0), 33.9794), ((-0.002213, 0.0), 53.1004)],
)
def test_psrr_known_answer(tmp_path, gain, expected):
    path = tmp_path / "psrr_ac.txt"
    write_psrr(path, [(10.0, *gain)])
    assert ac.psrr_db(path) == pytest.approx(expected, abs=1e-3)


def test_psrr_wrong_frequency_fails(tmp_path):
    path = tmp_path / "psrr_ac.txt"
    write_psrr(path, [(100.0, 0.01, 0.0)])
    with pytest.raises(MeasureError, match="10 Hz"):
        ac.psrr_db(path)


def test_psrr_two_points_fail(tmp_path):
    path = tmp_path / "psrr_ac.txt"
    write_psrr(path, [(10.0, 0.01, 0.0), (20.0, 0.01, 0.0)])
    with pytest.raises(MeasureError):
        ac.psrr_db(path)


def test_psrr_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        ac.psrr_db(tmp_path / "psrr_ac.txt")


def test_psrr_garbled_record_fails(tmp_path):
    path = tmp_path / "psrr_ac.txt"
    path.write_text(" 1.00000000e+01  1.0O000000e-02  0.00000000e+00\n")
    with pytest.raises(MeasureError):
        ac.psrr_db(path)


def two_pole_records(folder, dc_gain=1e3, pole1=14.142, pole2=1e4):
    """Loop records whose double-injection gain is a known two-pole loop."""
    frequency = np.logspace(0, 8, 161)
    gain = dc_gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))

    # equal voltage and current ratios a give T = (a - 1) / 2
    ratio = 2 * gain + 1
    forward = np.ones_like(ratio)
    back = -ratio * forward
    current = ratio / (1 + ratio)
    with open(folder / "loop_voltage.txt", "w") as out:
        for f, r, v in zip(frequency, back, forward):
            out.write(f" {f:.10e}  {r.real:.10e}  {r.imag:.10e}  {f:.10e}  {v.real:.10e}  {v.imag:.10e}\n")
    with open(folder / "loop_current.txt", "w") as out:
        for f, i in zip(frequency, current):
            out.write(f" {f:.10e}  {i.real:.10e}  {i.imag:.10e}\n")
    return 180 - math.degrees(math.atan(1e4 / pole1)) - 45


@pytest.fixture
def loop_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_loop_known_margin(loop_dir, capsys):
    expected = two_pole_records(loop_dir)
    ac.Loop().figures(loop_dir, [(0.4976, 225e-9), (0.4976, 225e-9)])
    out = capsys.readouterr().out
    print(out)
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["op_idd_na"]) == pytest.approx(225e-9)
    assert float(figures["phase_margin_deg"]) == pytest.approx(expected, abs=0.5)
    assert "gain_margin_db" not in figures


def test_loop_missing_current_record_fails(loop_dir):
    two_pole_records(loop_dir)
    (loop_dir / "loop_current.txt").unlink()
    with pytest.raises(MeasureError):
        ac.Loop().figures(loop_dir, [(0.4976, 225e-9)])


def test_loop_garbled_voltage_record_fails(loop_dir):
    two_pole_records(loop_dir)
    path = loop_dir / "loop_voltage.txt"
    path.write_text(path.read_text().replace("e+00", "e+0O", 1))
    with pytest.raises(MeasureError):
        ac.Loop().figures(loop_dir, [(0.4976, 225e-9)])


def op_output(key, vref, idd, vsub=0.0126, vptat=0.0571, x=0.634):
    return f"{key}_vref = {vref}\n{key}_idd = {idd}\n{key}_vsub = {vsub}\n{key}_vptat = {vptat}\n{key}_x = {x}\n"


class FakeNgspice:
    """Stands in for ngspice: each deck's printout and the records it would write."""

    def __init__(self, hinted, ramp, resolved):
        self.outputs = {"psrr_hinted": hinted, "psrr_resolved": resolved}
        self.ramp = ramp
        self.decks = []

    def __call__(self, runner, name, circuit, body):
        print(f"fake ngspice on {name}")
        self.decks.append((name, circuit))
        if name == "psrr_ramp":
            write_raw(runner.folder / "psrr_ramp.raw", ["time"] + [f"v({n})" for n in NODES] + ["i(vsup)"], self.ramp)
            return ""
        write_psrr(runner.folder / "psrr_ac.txt", [(10.0, 0.0022, 0.0)])
        return self.outputs[name]


@pytest.fixture
def psrr_run(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    drawn = tc.drawn_blocks()
    blocks = [f"* {block}{', extracted by Magic' if block in drawn else ''}\n.subckt {block} VDD VSS\n.ends\n" for block in tc.BLOCKS]
    netlist.write_text("* cells\n" + "".join(blocks))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))

    def start(fake):
        monkeypatch.setattr(ac.Runner, "run", lambda runner, *deck: fake(runner, *deck))
        return ac.main(["ac.py", "psrr"])

    return start


def test_psrr_from_the_hints(psrr_run, capsys):
    fake = FakeNgspice(op_output("op", 0.4976, 2.25e-7), ramp_rows(), "")
    assert psrr_run(fake) == 0
    out = capsys.readouterr().out
    print(out)
    assert [name for name, _ in fake.decks] == ["psrr_hinted"]
    assert "points solved again from a supply ramp: none" in out
    assert "psrr_10hz_db = 53.1515" in out


def test_psrr_false_point_solved_from_the_ramp(psrr_run, capsys):
    fake = FakeNgspice(op_output("op", FALSE_VREF, FALSE_IDD), ramp_rows(), op_output("op", 0.4973, 1.91e-7))
    assert psrr_run(fake) == 0
    out = capsys.readouterr().out
    print(out)
    assert [name for name, _ in fake.decks] == ["psrr_hinted", "psrr_ramp", "psrr_resolved"]
    assert "points solved again from a supply ramp: psrr" in out
    assert "op_vref = 0.497300" in out

    # the ramp and the re-solve start without the fixture's hints, the re-solve from every node
    ramp, resolved = fake.decks[1][1], fake.decks[2][1]
    assert "{vdd-0.4}" not in ramp and "{vdd-0.4}" not in resolved
    assert "v(xdut.gp)=1.4" in resolved and "v(vref)=0.4973" in resolved


def test_psrr_false_point_with_a_false_ramp_fails(psrr_run, capsys):
    ramp = ramp_rows(vref_start=FALSE_VREF, vref_end=FALSE_VREF, idd=-FALSE_IDD)
    fake = FakeNgspice(op_output("op", FALSE_VREF, FALSE_IDD), ramp, op_output("op", 0.4973, 1.91e-7))
    assert psrr_run(fake) == 1
    out = capsys.readouterr().out
    print(out)
    assert "error: psrr supply ramp: VREF 1.29313 V is outside the conducting window" in out
    assert "psrr_10hz_db" not in out


def test_psrr_re_solved_point_off_the_ramp_fails(psrr_run, capsys):
    fake = FakeNgspice(op_output("op", FALSE_VREF, FALSE_IDD), ramp_rows(), op_output("op", 0.4993, 1.91e-7))
    assert psrr_run(fake) == 1
    out = capsys.readouterr().out
    assert "off the ramp" in out and "psrr_10hz_db" not in out


def test_psrr_transient_fallback_is_not_taken(psrr_run, capsys):
    fallback = "Note: Transient op started\n" + op_output("op", 0.4973, 1.91e-7)
    fake = FakeNgspice(op_output("op", FALSE_VREF, FALSE_IDD), ramp_rows(), fallback)
    assert psrr_run(fake) == 1
    assert "transient" in capsys.readouterr().out
