# ---------------------------------------------------------------------------
# tester.py    column gains and offsets from the test levels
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

# Linear test pass. HG is fitted only within 0.35 V of VREF, because T2 and T3
# drive it below the output range. A row whose S1 lies above S2 by more than
# a sampling error was read in the lin-log order or with its columns swapped.
HIGH_GAIN_SPAN = 0.35
LINEAR_SLACK   = 0.05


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


def linear_line(differences, outputs, reference):
    """Gain and offset of out = reference + offset + gain (S1 - S2)."""
    if np.ptp(differences) < 0.01:
        raise InputError("the linear rows' S1 - S2 are not distinct")
    gain, intercept = np.polyfit(differences, outputs, 1)
    return float(gain), float(intercept - reference)


def fit_linear(table, reference):
    """HG and LG gains and offsets of a linear test pass, rows of S1, S2, OUT_HG and OUT_LG.

    Each row reads S1 = VREF and S2 = Tk. HG takes the rows within 0.35 V of
    VREF and LG every row.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 4:
        raise InputError("a linear test row holds S1, S2, OUT_HG and OUT_LG")
    if len(table) < 2:
        raise InputError(f"a linear test pass needs at least two rows, found {len(table)}")
    differences = table[:, 0] - table[:, 1]
    rising = np.flatnonzero(differences > LINEAR_SLACK)
    if rising.size:
        raise InputError(f"S1 lies {differences[rising[0]]:.3f} V above S2 in linear row {rising[0] + 1}; "
                         "a linear row reads VREF at S1 and Tk at S2")
    near = np.abs(differences) <= HIGH_GAIN_SPAN
    if near.sum() < 2:
        raise InputError(f"only {near.sum()} linear row(s) lie within {HIGH_GAIN_SPAN} V of VREF, "
                         "and HG needs two")
    high = linear_line(differences[near], table[near, 2], reference)
    low = linear_line(differences, table[:, 3], reference)
    if not (high[0] > 0 and low[0] > 0):
        raise InputError(f"the linear gains are {high[0]:.4g} (HG) and {low[0]:.4g} (LG); "
                         "both outputs must fall as S2 rises above S1")
    return high, low


def fit_columns(table, supply, reference, common_mode):
    """Gain and offset of each column, one line of three outputs a column."""
    levels = ladder_levels(supply)
    return [fit(levels, outputs, reference, common_mode) for outputs in table]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tester's fit of test-mode gain and offset.")
    parser.add_argument("points", nargs="?", help="three lines of reset-drain level and output in V, "
                                                  "or with --vdd one line of three outputs in V for each column")
    parser.add_argument("--vdd", type=float, help="forced VDD in V; the levels are then the ladder's taps")
    parser.add_argument("--forced-vdd", type=float,
                        help="with level and output points, also fit the outputs against the ladder taps of this VDD")
    parser.add_argument("--vref", type=float, default=1.4, help="reference level in V (default 1.4)")
    parser.add_argument("--vcm", type=float, default=1.0, help="output common mode in V (default 1.0)")
    parser.add_argument("--linear", help="linear test pass, one line of S1, S2, OUT_HG and OUT_LG in V a row")
    parser.add_argument("--vcml", type=float, default=2.2, help="linear-mode reference in V (default 2.2)")
    args = parser.parse_args(argv)
    if args.vdd is not None and args.forced_vdd is not None:
        parser.error("--vdd and --forced-vdd exclude each other")
    if args.points is None and args.linear is None:
        parser.error("give the test-mode points, a linear test pass (--linear) or both")

    try:
        if args.linear is not None:
            (gain_hg, offset_hg), (gain_lg, offset_lg) = fit_linear(read_columns(args.linear, 4), args.vcml)
        if args.points is None:
            print_linear(gain_hg, offset_hg, gain_lg, offset_lg)
            return 0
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
            if args.linear is not None:
                print_linear(gain_hg, offset_hg, gain_lg, offset_lg)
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
    if args.linear is not None:
        print_linear(gain_hg, offset_hg, gain_lg, offset_lg)
    return 2 if failed else 0


def print_linear(gain_hg, offset_hg, gain_lg, offset_lg):
    print(f"linear_gain_hg = {gain_hg:.5f}")
    print(f"linear_gain_lg = {gain_lg:.5f}")
    print(f"linear_offset_hg_mv = {offset_hg * 1e3:.3f}")
    print(f"linear_offset_lg_mv = {offset_lg * 1e3:.3f}")
    print(f"linear_gain_ratio = {gain_hg / gain_lg:.5f}")


if __name__ == "__main__":
    sys.exit(main())
