"""Known-code cases of the trim procedure from a make mismatch-tc run."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from mismatch_summary import SummaryError, bench_samples, read_figures  # noqa: E402

READINGS = ("vref_0", "vref_64", "vref_127", "vref_a_0", "vbe", "vsub", "vptat")
CASES = Path(__file__).resolve().parent.parent / "tests" / "cases" / "trim_known_codes.txt"


def main(runs):
    if not runs:
        print("usage: trim_cases.py COMMIT RUN_FOLDER...")
        return 2
    commit, runs = runs[0], runs[1:]
    try:
        samples = bench_samples(runs, "tc_mismatch")
        if not samples:
            raise SummaryError(f"{', '.join(runs)} hold no tc_mismatch sample runs")
        lines = [
            "# TEST readings at 27 C of fixed-seed mismatch samples, with each sample's own least-TC code",
            f"# from the full search of make mismatch-tc at commit {commit} (extracted core)",
            "# written by python3 benches/trim_cases.py; do not edit by hand",
            "corner sample own_code own_tc_ppm " + " ".join(READINGS),
        ]
        rows = []
        for (corner, sample), folder in sorted(samples.items()):
            names = ["own_code", "own_tc_ppm"] + [f"reading_{name}" for name in READINGS]
            log = folder / "command.log"
            failed = [line for line in log.read_text().splitlines() if line.startswith("error:")] if log.is_file() else []
            if failed:
                # a sample whose search stopped has no own code; it is listed, not dropped
                lines.insert(3, f"# {corner} sample {sample} gave no own code: {failed[0][len('error: '):][:160]}")
                print(f"{corner} sample {sample}: no own code ({failed[0]})")
                continue
            figures = read_figures(log, names)
            values = " ".join(f"{figures[f'reading_{name}']:.7f}" for name in READINGS)
            rows.append(f"{corner} {sample} {figures['own_code']:.0f} {figures['own_tc_ppm']:.3f} {values}")
            print(f"{corner} sample {sample}: own code {figures['own_code']:.0f}")
    except SummaryError as error:
        print(f"error: {error}")
        return 1
    CASES.write_text("\n".join(lines + rows) + "\n")
    print(f"wrote {CASES}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
