"""Mismatch TC summary"""

import re
import statistics
import sys
from pathlib import Path

TC_FIGURES = ("fixed_code", "fixed_tc_ppm", "procedure_code", "procedure_tc_ppm", "procedure_distance", "own_code", "own_tc_ppm", "code_distance")
TRIM_FIGURES = ("step_max_mv", "carry_step_mv")
TC_LIMIT = 75
SAMPLE = re.compile(r"^(?P<corner>.+?)(?:_temp_\d+)?_sample_(?P<sample>\d+)$")
FIGURE = re.compile(r"^(?P<name>[a-z0-9_]+) = (?P<value>\S+)$")


class SummaryError(Exception):
    pass


def read_figures(log, names):
    """The named 'name = value' lines of one run's log, every one of them required."""
    if not log.is_file():
        raise SummaryError(f"{log} is missing")
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match and match["name"] in names:
            try:
                found[match["name"]] = float(match["value"])
            except ValueError:
                raise SummaryError(f"{log}: unreadable value in '{line.strip()}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SummaryError(f"{log} prints no {', '.join(missing)}")
    return found


def sample_folders(bench_folder):
    """Sample run folders of one bench, keyed by (corner, sample)."""
    folders = {}
    for folder in sorted(bench_folder.iterdir()) if bench_folder.is_dir() else []:
        match = SAMPLE.match(folder.name)
        if match:
            folders[(match["corner"], int(match["sample"]))] = folder
    if not folders:
        raise SummaryError(f"{bench_folder} holds no sample runs")
    return folders


def trim_log(folder):
    """The log that holds the tc_trim post-processing figures, or None if the run gave none."""
    for log in sorted(folder.glob("*.log")):
        if "step_max_mv = " in log.read_text():
            return log
    return None


def trim_failure(folder):
    """Why a tc_trim sample run gave no figures: the first ngspice error of its log."""
    log = folder / "run.log"
    if not log.is_file():
        return "no ngspice log"
    for line in log.read_text(errors="replace").splitlines():
        if line.startswith("Error"):
            return line.strip()
    return "no figures and no ngspice error in run.log"


def tc_failure(log):
    """The error line of a tc sample run that stopped, or None."""
    if not log.is_file():
        return None
    for line in log.read_text(errors="replace").splitlines():
        if line.startswith("error:"):
            return line[len("error:"):].strip()
    return None


def bench_samples(runs, bench):
    """Sample run folders of one bench over every given run, keyed by (corner, sample)."""
    folders = {}
    for run in runs:
        bench_folder = Path(run) / "spec" / bench
        if bench_folder.exists():
            folders.update(sample_folders(bench_folder))
    return folders


def collect(*runs):
    """Every tc_mismatch sample of the given make mismatch-tc runs, as dictionaries of figures.

    A sample that tc_trim also ran carries its step figures, or, where that run gave none,
    the reason under "trim_failed"; a tc_trim sample without its tc_mismatch run is an error.
    """
    tc = bench_samples(runs, "tc_mismatch")
    if not tc:
        raise SummaryError(f"{', '.join(map(str, runs))} hold no tc_mismatch sample runs")
    trim = bench_samples(runs, "tc_trim")
    stray = sorted(set(trim) - set(tc))
    if stray:
        raise SummaryError(f"tc_trim ran samples that tc_mismatch did not: {stray}")
    samples = []
    for key in sorted(tc):
        log = tc[key] / "command.log"
        stopped = tc_failure(log)
        if stopped is not None:
            # a sample whose tc run stopped stays in as a listed miss
            samples.append({"corner": key[0], "sample": key[1], "tc_failed": stopped})
            continue
        figures = read_figures(log, TC_FIGURES)
        if key in trim:
            log = trim_log(trim[key])
            if log is None:
                figures["trim_failed"] = trim_failure(trim[key])
            else:
                figures.update(read_figures(log, TRIM_FIGURES))
        figures["corner"], figures["sample"] = key
        samples.append(figures)
    return samples


def step(value, failed=False):
    if failed:
        return "failed"
    return "–" if value is None else f"{value:.4f}"


def worst(group, name):
    values = [s[name] for s in group if name in s]
    return max(values) if values else None


def describe(values):
    mean = statistics.fmean(values)
    spread = statistics.stdev(values) if len(values) > 1 else 0.0
    return mean, spread, max(values)


def report(samples):
    lines = ["| Corner | Sample | Fixed code | Fixed TC (ppm/C) | Procedure code | Procedure TC (ppm/C) | Own code | Own TC (ppm/C) | Distance | Procedure distance | Step max (mV) | Carry (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for s in samples:
        if "tc_failed" in s:
            lines.append(f"| {s['corner']} | {s['sample']} | failed | failed | failed | failed | failed | failed | – | – | – | – |")
            continue
        lines.append(f"| {s['corner']} | {s['sample']} | {s['fixed_code']:.0f} | {s['fixed_tc_ppm']:.2f} | {s['procedure_code']:.0f} | "
                     f"{s['procedure_tc_ppm']:.2f} | {s['own_code']:.0f} | "
                     f"{s['own_tc_ppm']:.2f} | {s['code_distance']:.0f} | {s['procedure_distance']:.0f} | {step(s.get('step_max_mv'), 'trim_failed' in s)} | "
                     f"{step(s.get('carry_step_mv'), 'trim_failed' in s)} |")
    lines += ["", "| Corner | Samples | Fixed TC mean, sigma, worst | Over 75 | Procedure TC mean, sigma, worst | Over 75 | Own TC mean, sigma, worst | Distance mean, worst | Procedure distance mean, worst | Step max worst | Carry worst | Step runs failed |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in dict.fromkeys(s["corner"] for s in samples):
        group = [s for s in samples if s["corner"] == corner and "tc_failed" not in s]
        fixed = describe([s["fixed_tc_ppm"] for s in group])
        own = describe([s["own_tc_ppm"] for s in group])
        distance = describe([s["code_distance"] for s in group])
        procedure = describe([s["procedure_tc_ppm"] for s in group])
        procedure_distance = describe([s["procedure_distance"] for s in group])
        over = sum(s["fixed_tc_ppm"] > TC_LIMIT for s in group)
        procedure_over = sum(s["procedure_tc_ppm"] > TC_LIMIT for s in group)
        lines.append(f"| {corner} | {len(group)} | {fixed[0]:.1f}, {fixed[1]:.1f}, {fixed[2]:.1f} | {over} | "
                     f"{procedure[0]:.1f}, {procedure[1]:.1f}, {procedure[2]:.1f} | {procedure_over} | "
                     f"{own[0]:.1f}, {own[1]:.1f}, {own[2]:.1f} | {distance[0]:.1f}, {distance[2]:.0f} | "
                     f"{procedure_distance[0]:.1f}, {procedure_distance[2]:.0f} | "
                     f"{step(worst(group, 'step_max_mv'))} | {step(worst(group, 'carry_step_mv'))} | "
                     f"{sum('trim_failed' in s for s in group)} |")
    stopped = [s for s in samples if "tc_failed" in s]
    if stopped:
        lines += ["", "tc runs that gave no figures (listed misses):"]
        lines += [f"- {s['corner']} sample {s['sample']}: {s['tc_failed']}" for s in stopped]
    failed = [s for s in samples if "trim_failed" in s]
    if failed:
        lines += ["", "tc_trim runs that gave no figures (listed misses):"]
        lines += [f"- {s['corner']} sample {s['sample']}: {s['trim_failed']}" for s in failed]
    return "\n".join(lines)


def main(runs):
    if not runs:
        print("usage: mismatch_summary.py RUN_FOLDER...")
        return 2
    try:
        samples = collect(*runs)
    except SummaryError as error:
        print(f"error: {error}")
        return 1
    print(report(samples))
    # a sample whose step run failed is printed above, and the summary does not pass
    return 1 if any("trim_failed" in s or "tc_failed" in s for s in samples) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
