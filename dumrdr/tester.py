# ---------------------------------------------------------------------------
# tester.py    column gain and offset from the three test levels
# ---------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from dumrdr.readers import InputError, read_columns

LEVELS = 3

# Taps of the reset-drain buffer's ladder (cells/rdrbuf.sp) as fractions of
# VDD, read on RDR at S1 in the testmode bench at every corner. The drawn
# lengths give 0.47, 0.52 and 0.57, but the end resistance of each rppd
# segment widens the two short ones by 1%, which would read as a 1% gain error.
LADDER = (0.4696, 0.5201, 0.5706)

# Test-mode gain of the specification
GAIN_MIN, GAIN_MAX = 0.7, 0.95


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


def ladder_levels(supply):
    """T1, T2, T3 from the supply that the tester forces."""
    if not 3.0 <= supply <= 3.6:
        raise InputError(f"VDD of {supply} V is outside 3.0 V to 3.6 V")
    return np.array(LADDER) * supply


def ladder_check(levels, outputs, supply, reference, common_mode):
    """Fit of the same outputs against the ladder taps of the forced supply.

    The points must come in ladder order (T1, T2, T3), as the test rows
    read them. Returns the ladder fit's gain and offset, and its gain error
    against the fit on the measured levels in percent.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.size != LEVELS or not np.all(np.diff(levels) > 0):
        raise InputError("the measured levels are not in ladder order T1, T2, T3")
    gain, _ = fit(levels, outputs, reference, common_mode)
    ladder_gain, ladder_offset = fit(ladder_levels(supply), outputs, reference, common_mode)
    return ladder_gain, ladder_offset, 100 * abs(ladder_gain / gain - 1)


def fit_columns(table, supply, reference, common_mode):
    """Gain and offset of each column, one line of three outputs a column."""
    levels = ladder_levels(supply)
    return [fit(levels, outputs, reference, common_mode) for outputs in table]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tester's fit of test-mode gain and offset.")
    parser.add_argument("points", help="three lines of reset-drain level and output in V, "
                                       "or with --vdd one line of three outputs in V for each column")
    parser.add_argument("--vdd", type=float, help="forced VDD in V; the levels are then the ladder's taps")
    parser.add_argument("--forced-vdd", type=float,
                        help="with level and output points, also fit the outputs against the ladder taps of this VDD")
    parser.add_argument("--vref", type=float, default=1.4, help="reference level in V (default 1.4)")
    parser.add_argument("--vcm", type=float, default=1.0, help="output common mode in V (default 1.0)")
    args = parser.parse_args(argv)
    if args.vdd is not None and args.forced_vdd is not None:
        parser.error("--vdd and --forced-vdd exclude each other")

    try:
        if args.vdd is None:
            data = read_columns(args.points, 2)
            gain, offset = fit(data[:, 0], data[:, 1], args.vref, args.vcm)
            print(f"gain = {gain:.5f}")
            print(f"offset_mv = {offset * 1e3:.3f}")
            if args.forced_vdd is not None:
                ladder_gain, ladder_offset, error = ladder_check(data[:, 0], data[:, 1], args.forced_vdd,
                                                                 args.vref, args.vcm)
                print(f"gain_ladder = {ladder_gain:.5f}")
                print(f"offset_ladder_mv = {ladder_offset * 1e3:.3f}")
                print(f"gain_ladder_error_pct = {error:.4f}")
            return 0
        results = fit_columns(read_columns(args.points, LEVELS), args.vdd, args.vref, args.vcm)
    except InputError as error:
        print(f"tester: {error}", file=sys.stderr)
        return 1

    failed = 0
    print(f"{'column':>6}  {'gain':>7}  {'offset_mv':>9}  result")
    for column, (gain, offset) in enumerate(results):
        good = GAIN_MIN <= gain <= GAIN_MAX
        failed += not good
        print(f"{column:>6}  {gain:7.4f}  {offset * 1e3:9.2f}  {'pass' if good else 'FAIL'}")
    print(f"failed_columns = {failed}")
    return 2 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
