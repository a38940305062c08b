# ---------------------------------------------------------------------------
# test_settling.py    settling script against known waveforms
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from dumrdr import settling

LOW, HIGH = 0.3, 1.8
EDGES = (2e-6, 7e-6)
BAND = 1e-3


def waveform(tau_fall, tau_rise, step=HIGH - LOW, end=12e-6):
    """Falling then rising exponential steps of the column line."""
    time = np.linspace(0, end, 24001)
    low = HIGH - step
    value = np.full_like(time, HIGH)
    falling = (time >= EDGES[0]) & (time < EDGES[1])
    value[falling] = low + step * np.exp(-(time[falling] - EDGES[0]) / tau_fall)
    rising = time >= EDGES[1]
    start = low + step * math.exp(-(EDGES[1] - EDGES[0]) / tau_fall)
    value[rising] = HIGH - (HIGH - start) * np.exp(-(time[rising] - EDGES[1]) / tau_rise)
    return time, value


def expected(tau, step=HIGH - LOW):
    return tau * math.log(step / BAND)


def write(path, time, value):
    np.savetxt(path, np.column_stack([time, value]))


def test_known_times():
    time, value = waveform(100e-9, 50e-9)
    results = settling.measure(time, value, list(EDGES), BAND, 1.5, 0.002)
    assert results["fall"] == pytest.approx(expected(100e-9), rel=0.01)
    assert results["rise"] == pytest.approx(expected(50e-9), rel=0.01)


@pytest.mark.parametrize("tau_fall, tau_rise", [(100e-9, 50e-9), (50e-9, 100e-9)])
def test_worst_of_both_orders(tmp_path, capsys, tau_fall, tau_rise):
    write(tmp_path / "settle.txt", *waveform(tau_fall, tau_rise))
    assert settling.main([str(tmp_path / "settle.txt"), "--edges", "2u", "7u", "--step", "1.5"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["time_us"]) == pytest.approx(expected(max(tau_fall, tau_rise)) * 1e6, rel=0.01)
    assert float(printed["fall_us"]) == pytest.approx(expected(tau_fall) * 1e6, rel=0.01)


def test_shifted_edge_is_seen():
    time, value = waveform(100e-9, 50e-9)
    late = settling.measure(time, value, [2.1e-6, 7e-6], BAND, None, 0.002)
    assert late["fall"] == pytest.approx(expected(100e-9) - 0.1e-6, rel=0.02)


def test_short_step_fails():
    time, value = waveform(100e-9, 50e-9, step=1.4)
    with pytest.raises(settling.InputError, match="not 1.5 V"):
        settling.measure(time, value, list(EDGES), BAND, 1.5, 0.002)


def test_unsettled_step_fails():
    time, value = waveform(2e-6, 50e-9)
    with pytest.raises(settling.InputError, match="does not settle"):
        settling.measure(time, value, list(EDGES), BAND, None, 0.002)


@pytest.mark.parametrize("name", ["garbled_waveform.txt", "three_columns.txt", "empty.txt", "absent.txt"])
def test_bad_input_fails(cases, capsys, name):
    assert settling.main([str(cases / name), "--edges", "2u", "7u"]) == 1
    assert "settling:" in capsys.readouterr().err


def test_garbled_edge_fails(tmp_path, capsys):
    write(tmp_path / "settle.txt", *waveform(100e-9, 50e-9))
    assert settling.main([str(tmp_path / "settle.txt"), "--edges", "2x", "7u"]) == 1
    assert "not a time" in capsys.readouterr().err
