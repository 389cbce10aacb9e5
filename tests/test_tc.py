"""Node-voltage hints and the conducting-window check of the tc bench."""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import tc  # noqa: E402
from weyref.measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_hints_keep_only_nodes_of_the_reference():
    voltages = tc.read_node_voltages(CASES / "print_all_hints.txt")
    assert voltages["vref"] == pytest.approx(0.49697265629)
    assert voltages["xdut.gp"] == pytest.approx(1.4019863834)
    assert voltages["xdut.xcore.xr2_8.t1"] == pytest.approx(0.45)
    # branch currents, bench sources and device-internal nodes are not hints
    assert "bias_code" not in voltages
    assert not any("#" in name for name in voltages)
    assert len(voltages) == 8


def test_hints_missing_core_node_raises(tmp_path):
    path = tmp_path / "hints_all.txt"
    text = (CASES / "print_all_hints.txt").read_text()
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("xdut.vsub")))
    with pytest.raises(MeasureError, match="xdut.vsub"):
        tc.read_node_voltages(path)


def test_hints_garbled_value_raises(tmp_path):
    path = tmp_path / "hints_all.txt"
    shutil.copy(CASES / "print_all_hints.txt", path)
    path.write_text(path.read_text().replace("xdut.x = 5.8000000000e-01", "xdut.x = 5.8O00e-01"))
    with pytest.raises(MeasureError, match="unparsed"):
        tc.read_node_voltages(path)


def test_hints_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError):
        tc.read_node_voltages(tmp_path / "hints_all.txt")


def test_conducting_point_passes():
    assert tc.check_conducting({"vref_5": 0.4938, "idd_5": 2.48e-7}, 5) == pytest.approx(0.4938)


@pytest.mark.parametrize(
    "vref, idd",
    [
        (1.97693, 370145e-9),  # the false point met at ff_hot and 5 C
        (0.4938, 20e-9),  # VREF in its window, supply current below
        (0.2, 2.48e-7),  # supply current in its window, VREF below
        (0.4938, -1.48e-3),  # current delivered into the supply
    ],
)
def test_point_outside_window_raises(vref, idd):
    with pytest.raises(MeasureError, match="outside the conducting window"):
        tc.check_conducting({"vref_5": vref, "idd_5": idd}, 5)


def test_missing_point_raises():
    with pytest.raises(MeasureError, match="no operating point"):
        tc.check_conducting({"vref_5": 0.4938}, 5)


class RampStub(tc.Simulator):
    """A simulator whose decks are not run: each ramp deck answers from a list in turn."""

    def __init__(self, answers):
        self.vdd = 1.8
        self.tester = ""
        self.answers = list(answers)
        self.supplies = []

    def run(self, name, body, supply=""):
        self.supplies.append((name, supply, body.split("tran ")[1].split("\n")[0]))
        answer = self.answers.pop(0)
        if isinstance(answer, Exception):
            raise answer
        return answer


SETTLED = {
    "vref_early": 0.4973,
    "vref_late": 0.4973,
    "idd_late": -228e-9,
    "ibias_late": 19e-9,
    "vsub_late": 0.0125,
    "vptat_late": 0.063,
    "x_late": 0.57,
    "test_late": 0.0,
    "vibias_late": 0.45,
}
RUNAWAY = dict(SETTLED, vref_early=-0.75, vref_late=-0.75, idd_late=3.7e-4, vsub_late=-1.8e9)


def test_ramp_retries_a_runaway_with_the_next_ramp():
    stub = RampStub([RUNAWAY, SETTLED])
    solved = stub.ramp_solve("t5", tc.Point("t5", 5, 1.0, 58), with_ibias=True)
    assert solved["vref_t5"] == pytest.approx(0.4973)
    assert [name for name, _, _ in stub.supplies] == ["t5", "t5_try2"]
    # the second ramp is ten times slower and reaches VDD at 1 ms
    assert stub.supplies[1][1].endswith("0.001 1.8)")
    assert stub.supplies[0][1].endswith("0.0001 1.8)")


def test_ramp_fails_when_no_ramp_settles():
    stub = RampStub([MeasureError("ngspice failed on t5.sp"), RUNAWAY, RUNAWAY])
    with pytest.raises(MeasureError, match="no supply ramp settled"):
        stub.ramp_solve("t5", tc.Point("t5", 5, 1.0, 58), with_ibias=False)
    assert [step for _, _, step in stub.supplies] == ["10u 0.04 0 1e-05", "10u 0.04 0 1e-05", "10u 0.04 0 2.5e-06"]


def test_deck_with_an_unparsed_control_expression_fails(tmp_path, monkeypatch):
    class Result:
        returncode = 0
        stdout = "PPerror: syntax error\nvref_t5 = 0.4973\n"
        stderr = ""

    monkeypatch.setattr(tc.subprocess, "run", lambda *args, **kwargs: Result())
    simulator = tc.Simulator.__new__(tc.Simulator)
    simulator.folder = tmp_path
    deck = tmp_path / "t5.sp"
    deck.write_text("* deck\n")
    with pytest.raises(MeasureError, match="could not parse"):
        simulator.run_deck(deck)


def test_deck_whose_operating_point_fell_back_fails(tmp_path, monkeypatch):
    class Result:
        returncode = 0
        stdout = "Note: Transient op started\nvref_t5 = 0.4973\n"
        stderr = ""

    monkeypatch.setattr(tc.subprocess, "run", lambda *args, **kwargs: Result())
    simulator = tc.Simulator.__new__(tc.Simulator)
    simulator.folder = tmp_path
    deck = tmp_path / "t5.sp"
    deck.write_text("* deck\n")
    with pytest.raises(MeasureError, match="fell back"):
        simulator.run_deck(deck)


def leaf_netlist(extracted):
    """A cells file as signoff writes it, with the given blocks marked as extracted by Magic."""
    parts = ["* The cells of bench tc"]
    for block in tc.BLOCKS:
        note = ", extracted by Magic" if block in extracted else ""
        parts += [f"* {block}{note}", f".subckt {block} VDD VSS", f".ends {block}"]
    return "\n".join(parts) + "\n"


def test_leaf_cells_accepts_drawn_blocks_as_extracted(monkeypatch):
    monkeypatch.delenv("WEYREF_SCHEMATIC_RUN", raising=False)
    text = leaf_netlist({"weyref_core", "weyref_startup"})
    assert tc.leaf_cells(text, drawn={"weyref_core", "weyref_startup"}) == text


def test_leaf_cells_fails_a_drawn_block_given_as_schematic(monkeypatch):
    monkeypatch.delenv("WEYREF_SCHEMATIC_RUN", raising=False)
    text = leaf_netlist({"weyref_core"})
    with pytest.raises(MeasureError, match="weyref_startup has a layout key"):
        tc.leaf_cells(text, drawn={"weyref_core", "weyref_startup"})


def test_leaf_cells_fails_a_block_left_out_of_cell(monkeypatch):
    monkeypatch.delenv("WEYREF_SCHEMATIC_RUN", raising=False)
    text = leaf_netlist({"weyref_core"}).replace(".subckt weyref_testmux", ".subckt other_cell")
    with pytest.raises(MeasureError, match="weyref_testmux is not among the cells"):
        tc.leaf_cells(text, drawn={"weyref_core"})


def test_leaf_cells_takes_schematics_in_the_schematic_run(monkeypatch):
    monkeypatch.setenv("WEYREF_SCHEMATIC_RUN", "1")
    text = leaf_netlist(set())
    assert tc.leaf_cells(text, drawn={"weyref_core"}) == text


def test_every_layout_key_of_the_configuration_is_a_leaf_block():
    drawn = tc.drawn_blocks()
    assert "weyref_core" in drawn
    assert drawn <= set(tc.BLOCKS)
