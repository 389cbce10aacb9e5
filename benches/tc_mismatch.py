"""TC of one mismatch sample after the fixed-target trim, the procedure's trim and at its own least-TC code."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from tc import TEMPERATURES, environment, pick_code, procedure_code, read_target  # noqa: E402
from weyref import trim  # noqa: E402
from weyref.measure import MeasureError, box_tc_ppm  # noqa: E402

CODES = 128


def interpolated_least_code(low, high):
    """The code with the least box TC on curves drawn linearly between codes 0 and 127."""
    best = None
    for code in range(CODES):
        curve = [a + (b - a) * code / (CODES - 1) for a, b in zip(low, high)]
        tc = box_tc_ppm(TEMPERATURES, curve)
        if best is None or tc < best[0]:
            best = (tc, code)
    return best[1]


def main():
    try:
        simulator = environment()

        # trim to the fixed target, as the tc bench does
        fixed_code, vref27 = pick_code(simulator, read_target())
        fixed, _ = simulator.restored_sweep(fixed_code)
        fixed_tc = box_tc_ppm(TEMPERATURES, fixed)

        # trim with the procedure from the sample's TEST readings
        procedure, _, readings = procedure_code(simulator)

        # search the whole range on the two end curves
        low, _ = simulator.restored_sweep(0)
        high, _ = simulator.restored_sweep(CODES - 1)
        candidate = interpolated_least_code(low, high)
        print(f"fixed-target code {fixed_code} ({fixed_tc:.2f} ppm/C), least-TC code {candidate} on the end curves")

        # walk from the candidate to the least TC among swept codes
        swept = {fixed_code: fixed_tc, 0: box_tc_ppm(TEMPERATURES, low), CODES - 1: box_tc_ppm(TEMPERATURES, high)}

        def tc_at(code):
            if code not in swept:
                curve, _ = simulator.restored_sweep(code)
                swept[code] = box_tc_ppm(TEMPERATURES, curve)
            return swept[code]

        code = candidate
        for _ in range(8):
            neighbours = [c for c in (code - 1, code, code + 1) if 0 <= c < CODES]
            best = min(neighbours, key=lambda c: (tc_at(c), c))
            if best == code:
                break
            code = best
        else:
            raise MeasureError(f"no local least TC within 8 steps of code {candidate}")

        procedure_tc = tc_at(procedure)
        print(f"points solved again from a supply ramp: {', '.join(simulator.resolved) or 'none'}")
        for name, value in readings.items():
            print(f"reading_{name} = {value:.7f}")
        print(f"procedure_code = {procedure}")
        print(f"procedure_tc_ppm = {procedure_tc:.3f}")
        print(f"procedure_distance = {abs(procedure - code)}")
        print(f"fixed_code = {fixed_code}")
        print(f"fixed_tc_ppm = {fixed_tc:.3f}")
        print(f"own_code = {code}")
        print(f"own_tc_ppm = {swept[code]:.3f}")
        print(f"code_distance = {abs(code - fixed_code)}")
        print(f"vref_trimmed_v = {vref27:.6f}")
    except (MeasureError, trim.TrimError, OSError, ValueError, KeyError) as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
