# ---------------------------------------------------------------------------
# tester.py    column gain and offset from the three test levels
# ---------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from dumrdr.readers import InputError, read_columns

LEVELS = 3


def fit(levels, outputs, reference, common_mode):
    """Least-squares line through the test points.

    out = VCM + offset + gain (level - VREF), so the offset is what is left at
    the reference level once VCM is taken off.
    """
    levels = np.asarray(levels, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if levels.size != LEVELS or outputs.size != LEVELS:
        raise InputError(f"the test mode gives {LEVELS} levels, found {levels.size}")
    if np.ptp(levels) < 0.05:
        raise InputError("the test levels are not distinct")
    gain, intercept = np.polyfit(levels - reference, outputs, 1)
    return float(gain), float(intercept - common_mode)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tester's fit of test-mode gain and offset.")
    parser.add_argument("points", help="three lines: reset-drain level in V, output in V")
    parser.add_argument("--vref", type=float, default=1.4, help="reference level in V (default 1.4)")
    parser.add_argument("--vcm", type=float, default=1.0, help="output common mode in V (default 1.0)")
    args = parser.parse_args(argv)

    try:
        data = read_columns(args.points, 2)
        gain, offset = fit(data[:, 0], data[:, 1], args.vref, args.vcm)
    except InputError as error:
        print(f"tester: {error}", file=sys.stderr)
        return 1
    print(f"gain = {gain:.5f}")
    print(f"offset_mv = {offset * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
