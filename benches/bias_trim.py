"""IBIAS at every bias-trim code after the 27 C TC trim."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from tc import Point, check_conducting, environment, procedure_code, read_ibias  # noqa: E402
from weyref import trim  # noqa: E402
from weyref.measure import MeasureError, bias_trim_figures, error_pct  # noqa: E402


def main():
    try:
        simulator = environment()

        # trim the TC code first, as in production
        code, _, _ = procedure_code(simulator)

        # pick the bias code from IBIAS read on TEST at bias codes 0 and 15
        read = read_ibias(simulator, code, [0, 15])
        bias_code = trim.bias_code(read[0], read[15])

        # read IBIAS at the 16 bias codes
        factor = simulator.coefficients.body_factor(27)
        points = [Point(f"b{bias}", 27, factor, code, bias) for bias in range(16)]
        figures = simulator.solve("bias_codes", points, with_ibias=True)
        currents = []
        for point in points:
            check_conducting(figures, point.key)
            currents.append(figures[f"ibias_{point.key}"])
        print("IBIAS by code (nA): " + " ".join(f"{current * 1e9:.3f}" for current in currents))
        print(f"points solved again from a supply ramp: {', '.join(simulator.resolved) or 'none'}")

        result = bias_trim_figures(currents)
        print(f"tc_code = {code}")
        print(f"bias_code = {bias_code}")
        print(f"nearest_code = {result['code']}")
        print(f"error_pct = {error_pct(currents[bias_code], trim.TARGET_IBIAS):.4f}")
        print(f"step_max_pct = {result['step_max_pct']:.4f}")
        print(f"range_low = {result['range_low']:.5f}")
        print(f"range_high = {result['range_high']:.5f}")
    except (MeasureError, trim.TrimError, OSError, ValueError, KeyError, IndexError) as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
