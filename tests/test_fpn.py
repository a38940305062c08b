# ---------------------------------------------------------------------------
# test_fpn.py    FPN script against pixel sets of known sigma
# ---------------------------------------------------------------------------

import csv
import math

import numpy as np
import pytest

from dumrdr import fpn


def alternating(count, amplitude, mean=0.0):
    """+a, -a, ... whose sample sigma is exactly a sqrt(n / (n - 1))."""
    return mean + amplitude * np.array([(-1) ** k for k in range(count)], dtype=float)


def known(count, amplitude):
    return amplitude * math.sqrt(count / (count - 1))


def write(path, raw, corrected):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pixel", "raw_mv", "corrected_mv"])
        writer.writerows(zip(range(len(raw)), raw, corrected))


def test_known_sigma():
    raw, corrected = alternating(40, 12.0, 800.0), alternating(40, 1.5, 1000.0)
    before, after = fpn.offset_fpn(raw, corrected)
    assert before == pytest.approx(known(40, 12.0), rel=1e-9)
    assert after == pytest.approx(known(40, 1.5), rel=1e-9)


def test_random_set_of_known_sigma():
    draw = np.random.default_rng(7).standard_normal(4000)
    draw = (draw - draw.mean()) / draw.std(ddof=1)
    assert fpn.sigma(2.0 * draw + 500.0) == pytest.approx(2.0, rel=1e-9)


def test_offset_alone_gives_no_fpn():
    assert fpn.sigma(np.full(10, 812.5)) == 0.0


@pytest.mark.parametrize("raw_amplitude, corrected_amplitude", [(12.0, 1.5), (1.5, 12.0)])
def test_columns_not_swapped(tmp_path, capsys, raw_amplitude, corrected_amplitude):
    write(tmp_path / "set.csv", alternating(20, raw_amplitude), alternating(20, corrected_amplitude))
    assert fpn.main([str(tmp_path / "set.csv"), "--raw", "raw_mv", "--corrected", "corrected_mv"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["fpn_raw"]) == pytest.approx(known(20, raw_amplitude), rel=1e-3)
    assert float(printed["fpn_corrected"]) == pytest.approx(known(20, corrected_amplitude), rel=1e-3)
    assert printed["fpn_pixels"] == "20"


def test_single_pixel_fails():
    with pytest.raises(fpn.InputError):
        fpn.sigma([1.0])


def test_unequal_counts_fail():
    with pytest.raises(fpn.InputError, match="differ"):
        fpn.offset_fpn([1.0, 2.0, 3.0], [1.0, 2.0])


@pytest.mark.parametrize("name", ["fpn_garbled.csv", "fpn_no_corrected.csv", "empty.txt", "absent.csv"])
def test_bad_input_fails(cases, capsys, name):
    assert fpn.main([str(cases / name), "--raw", "raw_mv", "--corrected", "corrected_mv"]) == 1
    assert "fpn:" in capsys.readouterr().err
