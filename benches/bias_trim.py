"""IBIAS at every bias-trim code after the 27 C TC trim."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from tc import TARGET_FILE, body_factor, environment, pick_code  # noqa: E402
from weyref.measure import MeasureError, bias_trim_figures  # noqa: E402


def main():
    try:
        simulator = environment()

        # trim the TC code first, as in production
        target = float([line for line in TARGET_FILE.read_text().splitlines() if line and not line.startswith("#")][0])
        code, _ = pick_code(simulator, target)

        # read IBIAS at the 16 bias codes
        body = [f"save vref i(vsup) i(vibias)\nalterparam rfactor = {body_factor(27):.9f}\nalterparam tc_code = {code}\nreset\noption temp = 27"]
        for bias_code in range(16):
            body.append(
                f"alter vbias_code dc = {bias_code}\nop\nlet idd = -i(vsup)\n"
                f"echo \"vref_{bias_code} = $&v(vref)\"\necho \"idd_{bias_code} = $&idd\"\n"
                f"echo \"ibias_{bias_code} = $&i(vibias)\""
            )
        figures = simulator.run("bias_codes", "\n".join(body))
        currents = []
        for bias_code in range(16):
            vref = figures.get(f"vref_{bias_code}")
            if vref is None or not 0.3 <= vref <= 0.7:
                raise MeasureError(f"operating point at bias code {bias_code} outside the conducting window")
            currents.append(figures[f"ibias_{bias_code}"])
        print("IBIAS by code (nA): " + " ".join(f"{current * 1e9:.3f}" for current in currents))

        result = bias_trim_figures(currents)
        print(f"tc_code = {code}")
        print(f"bias_code = {result['code']}")
        print(f"error_pct = {result['error_pct']:.4f}")
        print(f"step_max_pct = {result['step_max_pct']:.4f}")
        print(f"range_low = {result['range_low']:.5f}")
        print(f"range_high = {result['range_high']:.5f}")
    except (MeasureError, OSError, ValueError, KeyError, IndexError) as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
