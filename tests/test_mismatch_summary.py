"""Mismatch TC summary tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import mismatch_summary as summary  # noqa: E402


def write_sample(run, corner, sample, fixed_tc, own_tc, step, carry, trim_log="post.log", procedure_tc=None):
    tc = run / "spec" / "tc_mismatch" / f"{corner}_sample_{sample}"
    trim = run / "spec" / "tc_trim" / f"{corner}_temp_27_sample_{sample}"
    tc.mkdir(parents=True)
    trim.mkdir(parents=True)
    (tc / "command.log").write_text(
        "running restored_0.sp\n"
        f"fixed_code = 64\nfixed_tc_ppm = {fixed_tc}\nprocedure_code = 69\n"
        f"procedure_tc_ppm = {own_tc + 2 if procedure_tc is None else procedure_tc}\nprocedure_distance = 1\n"
        f"own_code = 70\nown_tc_ppm = {own_tc}\ncode_distance = 6\n")
    (trim / trim_log).write_text(f"step_max_mv = {step}\nspan_down_mv = 48.6\ncarry_step_mv = {carry}\n")


def test_summary_known_answer(tmp_path):
    print("three samples, one over 75 ppm/C")
    write_sample(tmp_path, "tt", 1, 20.0, 6.0, 0.76, 0.75)
    write_sample(tmp_path, "tt", 2, 100.0, 10.0, 0.79, 0.74)
    write_sample(tmp_path, "tt", 3, 30.0, 8.0, 0.77, 0.78)
    samples = summary.collect(tmp_path)
    assert [s["sample"] for s in samples] == [1, 2, 3]
    text = summary.report(samples)
    row = text.splitlines()[-1]
    assert row.startswith("| tt | 3 |")
    assert "50.0, 43.6, 100.0 | 1 |" in row
    # procedure TC is the own TC plus 2 in every sample, none over 75
    assert "| 10.0, 2.0, 12.0 | 0 |" in row
    assert "8.0, 2.0, 10.0" in row
    assert row.endswith("| 0.7900 | 0.7800 | 0 |")


def test_summary_worst_in_both_orders(tmp_path):
    print("worst step first, then last")
    first, last = tmp_path / "first", tmp_path / "last"
    write_sample(first, "tt", 1, 20.0, 6.0, 0.79, 0.70)
    write_sample(first, "tt", 2, 21.0, 7.0, 0.70, 0.78)
    write_sample(last, "tt", 1, 20.0, 6.0, 0.70, 0.78)
    write_sample(last, "tt", 2, 21.0, 7.0, 0.79, 0.70)
    for run in (first, last):
        assert summary.report(summary.collect(run)).splitlines()[-1].endswith("| 0.7900 | 0.7800 | 0 |")


def test_summary_missing_figure_fails(tmp_path):
    print("a sample without its own-code TC")
    write_sample(tmp_path, "tt", 1, 20.0, 6.0, 0.76, 0.75)
    log = tmp_path / "spec" / "tc_mismatch" / "tt_sample_1" / "command.log"
    log.write_text(log.read_text().replace("own_tc_ppm", "own_tc"))
    with pytest.raises(summary.SummaryError, match="own_tc_ppm"):
        summary.collect(tmp_path)


def test_summary_garbled_value_fails(tmp_path):
    print("a garbled step figure")
    write_sample(tmp_path, "tt", 1, 20.0, 6.0, "0.7x6", 0.75)
    with pytest.raises(summary.SummaryError, match="unreadable"):
        summary.collect(tmp_path)


def test_summary_without_tc_trim(tmp_path):
    print("tc_trim never ran")
    write_sample(tmp_path, "tt", 1, 20.0, 6.0, 0.76, 0.75)
    for path in sorted((tmp_path / "spec" / "tc_trim").rglob("*"), reverse=True):
        path.unlink() if path.is_file() else path.rmdir()
    (tmp_path / "spec" / "tc_trim").rmdir()
    assert "step_max_mv" not in summary.collect(tmp_path)[0]


def test_summary_stray_trim_sample_fails(tmp_path):
    print("tc_trim ran a sample that tc never ran")
    write_sample(tmp_path, "tt", 1, 20.0, 6.0, 0.76, 0.75)
    (tmp_path / "spec" / "tc_trim" / "tt_temp_27_sample_2").mkdir()
    with pytest.raises(summary.SummaryError, match="did not"):
        summary.collect(tmp_path)


def test_summary_no_tc_runs_fails(tmp_path):
    print("no tc_mismatch runs at all")
    with pytest.raises(summary.SummaryError, match="no tc_mismatch"):
        summary.collect(tmp_path)


def test_summary_without_trim_steps(tmp_path):
    print("a corner run with tc alone")
    write_sample(tmp_path, "ss_cold", 1, 20.0, 6.0, 0.76, 0.75)
    for path in sorted((tmp_path / "spec" / "tc_trim").rglob("*"), reverse=True):
        path.unlink() if path.is_file() else path.rmdir()
    (tmp_path / "spec" / "tc_trim").rmdir()
    text = summary.report(summary.collect(tmp_path))
    assert text.splitlines()[-1].endswith("| – | – | 0 |")


def test_summary_failed_trim_run_is_listed(tmp_path, capsys):
    print("a tc_trim run that stopped on an ngspice error")
    write_sample(tmp_path, "tt", 1, 20.0, 6.0, 0.76, 0.75)
    write_sample(tmp_path, "tt", 2, 21.0, 7.0, 0.77, 0.74)
    trim = tmp_path / "spec" / "tc_trim" / "tt_temp_27_sample_2"
    (trim / "post.log").unlink()
    (trim / "run.log").write_text("Note: Starting dynamic gmin stepping\nError: 5.8e+161, 2 out of range for ^\n")
    samples = summary.collect(tmp_path)
    assert samples[1]["trim_failed"].startswith("Error: 5.8e+161")
    text = summary.report(samples)
    assert "| tt | 2 | 64 | 21.00 | 69 | 9.00 | 70 | 7.00 | 6 | 1 | failed | failed |" in text
    assert "| 0.7600 | 0.7500 | 1 |" in text
    assert text.splitlines()[-1] == "- tt sample 2: Error: 5.8e+161, 2 out of range for ^"
    assert summary.main([str(tmp_path)]) == 1


def test_summary_stopped_tc_run_is_listed(tmp_path):
    print("a tc run that stopped on a re-solve that never settled")
    write_sample(tmp_path, "tt", 1, 20.0, 6.0, 0.76, 0.75)
    write_sample(tmp_path, "tt", 2, 21.0, 7.0, 0.77, 0.74)
    log = tmp_path / "spec" / "tc_mismatch" / "tt_sample_2" / "command.log"
    log.write_text("running restored_75.sp\nerror: restored_75_ramp_t60: no supply ramp settled\n")
    samples = summary.collect(tmp_path)
    text = summary.report(samples)
    assert "| tt | 2 | failed |" in text
    assert "- tt sample 2: restored_75_ramp_t60: no supply ramp settled" in text
    # the corner's figures come from the sample that finished
    assert text.splitlines()[-4].startswith("| tt | 1 |")
    assert summary.main([str(tmp_path)]) == 1
