# ---------------------------------------------------------------------------
# test_tester.py    tester fit against known gain and offset
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from dumrdr import tester

VREF, VCM = 1.4, 1.0
LEVELS = np.array([0.47, 0.52, 0.57]) * 3.3


def outputs(gain, offset):
    return VCM + offset + gain * (LEVELS - VREF)


@pytest.mark.parametrize("gain, offset", [(0.83, 0.004), (0.83, -0.004), (0.415, 0.0)])
def test_known_fit(gain, offset):
    fitted_gain, fitted_offset = tester.fit(LEVELS, outputs(gain, offset), VREF, VCM)
    assert fitted_gain == pytest.approx(gain, rel=1e-6)
    assert fitted_offset == pytest.approx(offset, abs=1e-9)


def test_printed_figures(tmp_path, capsys):
    np.savetxt(tmp_path / "points.txt", np.column_stack([LEVELS, outputs(0.83, 0.002)]))
    assert tester.main([str(tmp_path / "points.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain"]) == pytest.approx(0.83, rel=1e-4)
    assert float(printed["offset_mv"]) == pytest.approx(2.0, abs=1e-3)


@pytest.mark.parametrize("name", ["tester_two_points.txt", "tester_equal_levels.txt", "garbled_waveform.txt", "absent.txt"])
def test_bad_input_fails(cases, capsys, name):
    assert tester.main([str(cases / name)]) == 1
    assert "tester:" in capsys.readouterr().err


def test_columns_from_ladder(tmp_path, capsys):
    taps = np.array([0.4696, 0.5201, 0.5706]) * 3.3
    table = np.vstack([VCM + offset + gain * (taps - VREF) for gain, offset in [(0.83, 0.002), (0.90, -0.003), (0.60, 0.0)]])
    np.savetxt(tmp_path / "columns.txt", table)
    assert tester.main([str(tmp_path / "columns.txt"), "--vdd", "3.3"]) == 2
    lines = capsys.readouterr().out.splitlines()
    first = lines[1].split()
    assert float(first[1]) == pytest.approx(0.83, abs=1e-4)
    assert float(first[2]) == pytest.approx(2.0, abs=0.01)
    assert lines[2].split()[-1] == "pass"
    assert lines[3].split()[-1] == "FAIL"
    assert lines[-1] == "failed_columns = 1"


@pytest.mark.parametrize("supply", [2.5, 4.0])
def test_supply_out_of_range_fails(tmp_path, capsys, supply):
    np.savetxt(tmp_path / "columns.txt", outputs(0.83, 0.0)[None, :])
    assert tester.main([str(tmp_path / "columns.txt"), "--vdd", str(supply)]) == 1
    assert "tester:" in capsys.readouterr().err


def test_columns_of_two_outputs_fail(cases, capsys):
    assert tester.main([str(cases / "tester_two_points.txt"), "--vdd", "3.3"]) == 1
    assert "tester:" in capsys.readouterr().err


def test_ladder_check_agrees(tmp_path, capsys):
    taps = np.array([0.4696, 0.5201, 0.5706]) * 3.0
    points = np.column_stack([taps, VCM + 0.001 + 0.85 * (taps - VREF)])
    np.savetxt(tmp_path / "points.txt", points)
    assert tester.main([str(tmp_path / "points.txt"), "--forced-vdd", "3.0"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_ladder"]) == pytest.approx(0.85, rel=1e-6)
    assert float(printed["gain_ladder_error_pct"]) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("drift", [1.02, 0.98])
def test_ladder_check_sees_a_drifted_ladder(drift):
    # the ladder on the die is 2% wider or narrower than the taps the tester assumes
    taps = np.array([0.4696, 0.5201, 0.5706]) * 3.3
    measured = VREF + drift * (taps - VREF)
    gain, _, error = tester.ladder_check(measured, VCM + 0.85 * (measured - VREF), 3.3, VREF, VCM)
    assert gain == pytest.approx(0.85 * drift, rel=1e-6)
    assert error == pytest.approx(2.0, rel=1e-3)


def test_ladder_check_needs_ladder_order(tmp_path, capsys):
    taps = np.array([0.5706, 0.5201, 0.4696]) * 3.3
    np.savetxt(tmp_path / "points.txt", np.column_stack([taps, VCM + 0.85 * (taps - VREF)]))
    assert tester.main([str(tmp_path / "points.txt"), "--forced-vdd", "3.3"]) == 1
    assert "tester:" in capsys.readouterr().err


def test_ladder_check_of_a_garbled_file_fails(cases, capsys):
    assert tester.main([str(cases / "garbled_waveform.txt"), "--forced-vdd", "3.3"]) == 1
    assert "tester:" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Linear test pass
# ---------------------------------------------------------------------------
# Row k reads S1 = VREF and S2 = Tk, T0 being VREF. HG's true line is
# 2.2 V + 4 mV + 3.39 (S1 - S2) and LG's 2.2 V - 2 mV + 0.848 (S1 - S2). T3 is
# 0.483 V above VREF, where HG has clipped at 0.45 V instead of 0.566 V.

VCML = 2.2
TAPS = np.array([1.4, 1.55, 1.716, 1.883])


def linear_rows(taps=TAPS, clipped=0.45):
    differences = VREF - taps
    high = VCML + 0.004 + 3.39 * differences
    high[np.abs(differences) > 0.35] = clipped
    low = VCML - 0.002 + 0.848 * differences
    return np.column_stack([np.full(taps.size, VREF), taps, high, low])


def linear_figures(tmp_path, capsys, rows, *extra):
    np.savetxt(tmp_path / "linear.txt", rows)
    assert tester.main(["--linear", str(tmp_path / "linear.txt"), *extra]) == 0
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_linear_known_fit(tmp_path, capsys, order):
    printed = linear_figures(tmp_path, capsys, linear_rows()[order])
    assert printed["linear_gain_hg"] == pytest.approx(3.39, abs=1e-5)
    assert printed["linear_gain_lg"] == pytest.approx(0.848, abs=1e-5)
    assert printed["linear_offset_hg_mv"] == pytest.approx(4.0, abs=1e-3)
    assert printed["linear_offset_lg_mv"] == pytest.approx(-2.0, abs=1e-3)
    assert printed["linear_gain_ratio"] == pytest.approx(3.39 / 0.848, abs=1e-5)


def test_linear_reference_moves_the_offsets(tmp_path, capsys):
    printed = linear_figures(tmp_path, capsys, linear_rows(), "--vcml", "2.1")
    assert printed["linear_offset_hg_mv"] == pytest.approx(104.0, abs=1e-3)
    assert printed["linear_offset_lg_mv"] == pytest.approx(98.0, abs=1e-3)


def test_high_gain_beyond_035_v_is_left_out(tmp_path, capsys):
    # T2 at 0.36 V from VREF is clipped too, so HG rests on T0 and T1 alone
    taps = np.array([1.4, 1.55, 1.76, 1.883])
    printed = linear_figures(tmp_path, capsys, linear_rows(taps, clipped=1.0))
    assert printed["linear_gain_hg"] == pytest.approx(3.39, abs=1e-5)
    assert printed["linear_offset_hg_mv"] == pytest.approx(4.0, abs=1e-3)
    assert printed["linear_gain_lg"] == pytest.approx(0.848, abs=1e-5)


def test_fewer_than_two_high_gain_rows_fail(tmp_path, capsys):
    np.savetxt(tmp_path / "linear.txt", linear_rows(np.array([1.4, 1.8, 1.9, 2.0])))
    assert tester.main(["--linear", str(tmp_path / "linear.txt")]) == 1
    assert "HG needs two" in capsys.readouterr().err


def test_linear_rows_in_the_lin_log_order_fail(tmp_path, capsys):
    rows = linear_rows()[:, [1, 0, 2, 3]]
    np.savetxt(tmp_path / "linear.txt", rows)
    assert tester.main(["--linear", str(tmp_path / "linear.txt")]) == 1
    assert "reads VREF at S1 and Tk at S2" in capsys.readouterr().err


def test_linear_beside_the_test_mode_points(tmp_path, capsys):
    np.savetxt(tmp_path / "points.txt", np.column_stack([LEVELS, outputs(0.83, 0.002)]))
    np.savetxt(tmp_path / "linear.txt", linear_rows())
    assert tester.main([str(tmp_path / "points.txt"), "--linear", str(tmp_path / "linear.txt")]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["gain", "offset_mv", "linear_gain_hg", "linear_gain_lg", "linear_offset_hg_mv",
                     "linear_offset_lg_mv", "linear_gain_ratio"]


@pytest.mark.parametrize("name", ["tester_linear_garbled.txt", "three_columns.txt", "empty.txt", "absent.txt"])
def test_bad_linear_input_fails(cases, capsys, name):
    assert tester.main(["--linear", str(cases / name)]) == 1
    assert "tester:" in capsys.readouterr().err


def test_no_input_at_all(capsys):
    with pytest.raises(SystemExit):
        tester.main([])
    assert "--linear" in capsys.readouterr().err
