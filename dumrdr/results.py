# ---------------------------------------------------------------------------
# results.py    datasheet table of rows from a sign-off run
# ---------------------------------------------------------------------------

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

from dumrdr.readers import InputError

CORNERS = ("typ", "slow", "fast")


def read_rows(configurations):
    """Every [[spec]] row of the configuration files, in their order."""
    rows = []
    for path in configurations:
        path = Path(path)
        if not path.is_file():
            raise InputError(f"{path}: no such file")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise InputError(f"{path}: {error}") from None
        rows += data.get("spec", [])
    if not rows:
        raise InputError("the configurations hold no [[spec]] row")
    return rows


def read_values(path):
    """Figures of a run by row and corner, all entries of a corner kept."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value"} <= set(reader.fieldnames or []):
            raise InputError(f"{path}: no row, where and value columns")
        for number, entry in enumerate(reader, 2):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise InputError(f"{path}:{number}: {entry['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise InputError(f"{path}:{number}: the value is not finite")
            corner = entry["where"].replace(",", " ").split()[0]
            values.setdefault(entry["row"], {}).setdefault(corner, []).append(value)
    if not values:
        raise InputError(f"{path}: holds no figure")
    return values


def worst(row, figures):
    """The figure nearest its limit; the largest where the row has none."""
    if "min" in row and "max" not in row:
        return min(figures)
    if "max" in row and "min" not in row:
        return max(figures)
    if "min" in row:
        return min(figures, key=lambda value: min(value - row["min"], row["max"] - value))
    return max(figures)


def margin(row, value):
    """Distance from the limit, positive when met."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins) if margins else None


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "min" in row:
        return f"at least {row['min']:g} {unit}".strip()
    if "max" in row:
        return f"at most {row['max']:g} {unit}".strip()
    return "printed"


def table(rows, values, run, source, notes=None):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 34 15 9 9 9 9 15", "",
             "   * - Row", "     - Limit", "     - typ", "     - slow", "     - fast", "     - Margin",
             "     - Source"]
    for row in rows:
        name = row["name"]
        if name not in values:
            raise InputError(f"the run holds no figure of row {name}")
        cells, worst_values = [], []
        for corner in CORNERS:
            figures = values[name].get(corner)
            if figures is None:
                cells.append("")
                continue
            value = worst(row, figures)
            worst_values.append(value)
            cells.append(f"{value:.4g}")
        slack = margin(row, worst(row, worst_values))
        slack_text = "printed" if slack is None or row.get("stretch") else f"{slack:.3g}"
        about = row["about"] + (f", {notes[name]}" if notes and name in notes else "")
        lines += [f"   * - {about[0].upper()}{about[1:]} ({name})",
                  f"     - {limit_text(row)}" + (", stretch" if row.get("stretch") else "")]
        lines += [f"     - {cell}" for cell in cells]
        lines += [f"     - {slack_text}", f"     - {source}, run {run}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a run's rows as a datasheet table.")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("configurations", nargs="+", help="files holding the [[spec]] rows")
    parser.add_argument("--run", required=True, help="name of the run in the datasheet")
    parser.add_argument("--source", required=True, help="model, schematic or extracted, as the run was")
    parser.add_argument("--out", required=True, help="reStructuredText file to write")
    parser.add_argument("--only", nargs="+", metavar="ROW", help="these rows alone, in the files' order")
    parser.add_argument("--note", nargs=2, action="append", default=[], metavar=("ROW", "TEXT"),
                        help="words added to a row's description, such as the node and load of its figure")
    args = parser.parse_args(argv)

    try:
        rows = read_rows(args.configurations)
        if args.only:
            unknown = sorted(set(args.only) - {row["name"] for row in rows})
            if unknown:
                raise InputError(f"the configurations hold no row {', '.join(unknown)}")
            rows = [row for row in rows if row["name"] in args.only]
        notes = dict(args.note)
        unknown = sorted(set(notes) - {row["name"] for row in rows})
        if unknown:
            raise InputError(f"a note names no row of the table: {', '.join(unknown)}")
        if not all(text.strip() for text in notes.values()):
            raise InputError("a note is empty")
        text = table(rows, read_values(args.values), args.run, args.source, notes)
    except InputError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    header = f".. generated by python3 -m dumrdr.results from run {args.run}, do not edit\n\n"
    Path(args.out).write_text(header + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
