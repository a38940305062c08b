# ---------------------------------------------------------------------------
# readers.py    strict readers for waveform and table files
# ---------------------------------------------------------------------------

import csv
import math
from pathlib import Path

import numpy as np


class InputError(ValueError):
    pass


def read_columns(path, columns):
    """Whitespace columns of numbers, as ngspice's wrdata writes them."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != columns:
            raise InputError(f"{path}:{number}: expected {columns} columns, found {len(words)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise InputError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(map(math.isfinite, values)):
            raise InputError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if not rows:
        raise InputError(f"{path}: holds no data")
    return np.array(rows)


def read_table(path, names):
    """Named numeric columns of a CSV file with a header line."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in names if name not in (reader.fieldnames or [])]
        if missing:
            raise InputError(f"{path}: no column {', '.join(missing)}")
        table = {name: [] for name in names}
        for number, row in enumerate(reader, 2):
            for name in names:
                try:
                    value = float(row[name])
                except (TypeError, ValueError):
                    raise InputError(f"{path}:{number}: {name} is not a number ({row[name]!r})") from None
                if not math.isfinite(value):
                    raise InputError(f"{path}:{number}: {name} is not finite")
                table[name].append(value)
    return {name: np.array(values) for name, values in table.items()}


def seconds(text):
    """A time such as 2u, 150n or 1e-6."""
    scales = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
    word = text.strip().lower().rstrip("s")
    try:
        if word and word[-1] in scales:
            return float(word[:-1]) * scales[word[-1]]
        return float(word)
    except ValueError:
        raise InputError(f"{text!r} is not a time") from None
