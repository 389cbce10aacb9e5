"""Output noise estimate: band integration, the noise record and the added string sources."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import noise  # noqa: E402
from rawfile import write_raw  # noqa: E402
from weyref.measure import MeasureError  # noqa: E402
from weyref.resistor import Coefficients, read_model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

# the bench's own grid: 20 points a decade from 0.1 Hz to 1 kHz
FREQUENCY = 0.1 * 10 ** (np.arange(81) / 20)

STRING_NAMES = ["onoise_r.xdut.xcore.rstring_x0_thermal", "onoise_r.xdut.xtestmux.rstring_xrvref_1_thermal"]


def write_noise_raw(path, names, rows):
    """An ngspice ASCII raw file of a noise1 plot."""
    write_raw(path, names, rows, plot="Noise Spectral Density Curves", axis="frequency", kind="voltage-density")


def record(path, first=3e-7, second=4e-7, mos=1.2e-6):
    """A noise record whose string part is 5e-7 and whose plain part is mos, in V/rtHz."""
    names = ["frequency", "onoise_m.xdut.xcore.x44.msky130_fd_pr__pfet_01v8_lvt", *STRING_NAMES, "onoise_spectrum"]
    total = math.sqrt(first**2 + second**2 + mos**2)
    rows = [[f, mos, first, second, total] for f in FREQUENCY]
    write_noise_raw(path, names, rows)
    return names, rows


def coefficients():
    return Coefficients(read_model(CASES / "res_xhigh_po_model.txt"), 0.0)


def test_white_density_integrates_to_root_bandwidth():
    print("checking 100 nV/rtHz white from 0.1 to 10 Hz")
    rms = noise.band_rms(FREQUENCY, np.full(FREQUENCY.size, 100e-9))
    assert rms == pytest.approx(100e-9 * math.sqrt(9.9), rel=2e-3)


def test_flicker_density_integrates_to_log_ratio():
    print("checking a 1/f density of 1 uV/rtHz at 1 Hz from 0.1 to 10 Hz")
    rms = noise.band_rms(FREQUENCY, 1e-6 / np.sqrt(FREQUENCY))
    assert rms == pytest.approx(1e-6 * math.sqrt(math.log(100)), rel=1e-9)


def test_band_ignores_points_outside():
    print("checking that 10 V/rtHz above 10 Hz does not count")
    density = np.where(FREQUENCY > 10.0 * (1 + 1e-9), 10.0, 100e-9)
    assert noise.band_rms(FREQUENCY, density) == pytest.approx(100e-9 * math.sqrt(9.9), rel=2e-3)


def test_spot_density_on_flicker():
    print("checking the 1/f density read at 1 and 10 Hz")
    density = 1e-6 / np.sqrt(FREQUENCY)
    assert noise.spot_density(FREQUENCY, density, 1.0) == pytest.approx(1e-6, rel=1e-6)
    assert noise.spot_density(FREQUENCY, density, 10.0) == pytest.approx(1e-6 / math.sqrt(10), rel=1e-6)


@pytest.mark.parametrize(
    "frequency, density, message",
    [
        (FREQUENCY[FREQUENCY > 0.2], np.full((FREQUENCY > 0.2).sum(), 1e-7), "does not cover"),
        (FREQUENCY[FREQUENCY < 5], np.full((FREQUENCY < 5).sum(), 1e-7), "does not cover"),
        (FREQUENCY[::-1], np.full(FREQUENCY.size, 1e-7), "increasing"),
        (FREQUENCY, np.where(FREQUENCY == FREQUENCY[10], np.nan, 1e-7), "not finite"),
        (FREQUENCY, np.full(FREQUENCY.size - 1, 1e-7), "differ in length"),
    ],
)
def test_band_rejects_bad_spectra(frequency, density, message):
    print(f"checking a spectrum that {message}")
    with pytest.raises(MeasureError, match=message):
        noise.band_rms(frequency, density)


def test_spectrum_splits_string_from_plain(tmp_path):
    print("checking the string and plain parts of a noise record")
    path = tmp_path / "noise_spectrum.raw"
    record(path)
    frequency, total, string, count = noise.read_spectrum(path)
    assert count == 2
    assert frequency == pytest.approx(FREQUENCY)
    assert string == pytest.approx(np.full(FREQUENCY.size, 5e-7), rel=1e-12)
    assert np.sqrt(total**2 - string**2) == pytest.approx(np.full(FREQUENCY.size, 1.2e-6), rel=1e-9)


def test_spectrum_missing_file_fails(tmp_path):
    print("checking a missing noise record")
    with pytest.raises(MeasureError):
        noise.read_spectrum(tmp_path / "noise_spectrum.raw")


def test_spectrum_garbled_value_fails(tmp_path):
    print("checking a garbled value in the noise record")
    path = tmp_path / "noise_spectrum.raw"
    record(path)
    text = path.read_text()
    path.write_text(text.replace("\t3.000000000000000e-07", "\t3.0000O0000000000e-07", 1))
    with pytest.raises(MeasureError, match="unparsed"):
        noise.read_spectrum(path)


def test_spectrum_cut_short_fails(tmp_path):
    print("checking a noise record cut short")
    path = tmp_path / "noise_spectrum.raw"
    record(path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) - 20]) + "\n")
    with pytest.raises(MeasureError, match="expected"):
        noise.read_spectrum(path)


def test_spectrum_nan_fails(tmp_path):
    print("checking a noise record with a nan density")
    path = tmp_path / "noise_spectrum.raw"
    names, rows = record(path)
    rows[40][1] = math.nan
    write_noise_raw(path, names, rows)
    with pytest.raises(MeasureError, match="not finite"):
        noise.read_spectrum(path)


def test_spectrum_without_string_sources_fails(tmp_path):
    print("checking a plain noise record with no added sources")
    path = tmp_path / "noise_spectrum.raw"
    write_noise_raw(path, ["frequency", "onoise_spectrum"], [[f, 1e-6] for f in FREQUENCY])
    with pytest.raises(MeasureError, match="no contribution"):
        noise.read_spectrum(path)


def test_spectrum_without_total_fails(tmp_path):
    print("checking a noise record with no onoise_spectrum")
    path = tmp_path / "noise_spectrum.raw"
    write_noise_raw(path, ["frequency", *STRING_NAMES], [[f, 3e-7, 4e-7] for f in FREQUENCY])
    with pytest.raises(MeasureError, match="onoise_spectrum"):
        noise.read_spectrum(path)


def test_added_source_gives_body_noise():
    print("checking the added resistor and transconductance of a unit segment at 27 C")
    kit = coefficients()
    text, count = noise.add_string_noise("xr1 a b VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68", kit, 27)
    assert count == 1
    lines = text.splitlines()
    assert lines[0].startswith("xr1 ")
    resistor, source = lines[1].split(), lines[2].split()
    assert resistor[:3] == ["rstring_xr1", "string_xr1", "0"]
    assert source[:5] == ["gstring_xr1", "a", "b", "string_xr1", "0"]

    # the injected current times the segment squared is 4kT of the body alone
    segment = kit.segment_resistance(0.35, 68, 27)
    heads = kit.segment_resistance(0.35, kit.length_offset, 27)
    body, gain = float(resistor[3]), float(source[5])
    assert gain == pytest.approx(1 / segment, rel=1e-8)
    assert gain**2 * body * segment**2 == pytest.approx(segment - heads, rel=1e-8)
    assert body == pytest.approx(0.5e6, rel=0.01)


def test_extracted_segment_matches_schematic():
    print("checking that a _0p35 segment reads as w=0.35")
    kit = coefficients()
    schematic, _ = noise.add_string_noise("xr1 a b VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68", kit, 70)
    extracted, _ = noise.add_string_noise("X7 a b VSS sky130_fd_pr__res_xhigh_po_0p35 l=68", kit, 70)
    assert schematic.splitlines()[1].split()[3] == extracted.splitlines()[1].split()[3]
    assert schematic.splitlines()[2].split()[5] == extracted.splitlines()[2].split()[5]


def test_longer_and_hotter_segment_scales():
    print("checking a 4x longer segment and the body factor at 70 C")
    kit = coefficients()
    unit, _ = noise.add_string_noise("xr1 a b VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68", kit, 25)
    long, _ = noise.add_string_noise("xr1 a b VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271.82", kit, 25)
    hot, _ = noise.add_string_noise("xr1 a b VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68", kit, 70)
    body = float(unit.splitlines()[1].split()[3])
    assert float(long.splitlines()[1].split()[3]) == pytest.approx(4 * body, rel=2e-3)
    assert float(hot.splitlines()[1].split()[3]) == pytest.approx(body * kit.body_factor(70), rel=1e-6)


def test_shorted_segment_gets_no_source():
    print("checking that a dummy with both ends on VSS is left out")
    kit = coefficients()
    text, count = noise.add_string_noise(
        "xrdum1 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68\nxr1 a b VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68", kit, 27
    )
    assert count == 1
    assert "rstring_xrdum1" not in text


@pytest.mark.parametrize(
    "netlist, message",
    [
        ("xm1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1", "no res_xhigh_po"),
        ("xr1 a b VSS sky130_fd_pr__res_xhigh_po w=0.35 l={68*k}", "unparsed field"),
        ("xr1 a b VSS sky130_fd_pr__res_xhigh_po w=0.35", "needs l="),
        ("xr1 a b VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68 m=2", "needs l="),
        ("xr1 a b VSS sky130_fd_pr__res_xhigh_po l=68", "no width"),
        ("xr1 a b VSS sky130_fd_pr__res_xhigh_po w=0.35\n+ l=68", "continued"),
    ],
)
def test_unreadable_segment_fails(netlist, message):
    print(f"checking a netlist that fails with {message!r}")
    with pytest.raises(MeasureError, match=message):
        noise.add_string_noise(netlist, coefficients(), 27)


def test_corner_temperature():
    print("checking the temperature read from a header")
    assert noise.corner_temperature(".option seed=1\n.temp 70\n.param vdd=1.98\n") == 70.0
    with pytest.raises(MeasureError, match="0 temperatures"):
        noise.corner_temperature(".param vdd=1.8\n")
    with pytest.raises(MeasureError, match="unparsed"):
        noise.corner_temperature(".temp hot\n")
