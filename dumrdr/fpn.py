# ---------------------------------------------------------------------------
# fpn.py    offset fixed-pattern noise of a set of pixel outputs
# ---------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from dumrdr.readers import InputError, read_table


def sigma(outputs):
    """Sample standard deviation across pixels, in the unit of the outputs."""
    outputs = np.asarray(outputs, dtype=float)
    if outputs.ndim != 1 or outputs.size < 2:
        raise InputError("FPN needs two or more pixel outputs")
    if not np.all(np.isfinite(outputs)):
        raise InputError("a pixel output is not finite")
    return float(np.std(outputs, ddof=1))


def offset_fpn(raw, corrected):
    """Sigma of the same pixels before and after reference-point correction."""
    if len(raw) != len(corrected):
        raise InputError("raw and corrected outputs differ in count")
    return sigma(raw), sigma(corrected)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset FPN (sigma) of pixel outputs before and after correction.")
    parser.add_argument("table", help="CSV file, one pixel a row")
    parser.add_argument("--raw", required=True, help="column of the uncorrected outputs")
    parser.add_argument("--corrected", required=True, help="column of the corrected outputs")
    parser.add_argument("--name", default="fpn", help="prefix of the printed figures")
    args = parser.parse_args(argv)

    try:
        table = read_table(args.table, [args.raw, args.corrected])
        before, after = offset_fpn(table[args.raw], table[args.corrected])
    except InputError as error:
        print(f"fpn: {error}", file=sys.stderr)
        return 1
    print(f"{args.name}_pixels = {len(table[args.raw])}")
    print(f"{args.name}_raw = {before:.4g}")
    print(f"{args.name}_corrected = {after:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
