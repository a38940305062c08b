# ---------------------------------------------------------------------------
# test_controls.py    sequencer transitions and their PWL sources
# ---------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from dumrdr import controls

ROOT = Path(__file__).parent.parent
SOURCES = [ROOT / "rtl" / "sequencer.sv", ROOT / "rtl" / "controls.sv", ROOT / "rtl" / "sar.sv"]
PRINTED = 5 * 6 + 12

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


def printed_line(time_ps, levels):
    return f"{time_ps} " + " ".join(levels)


# ---------------------------------------------------------------------------
# Names and parsing
# ---------------------------------------------------------------------------

def test_default_names():
    assert controls.SIGNALS[:7] == ("rsti0", "lowi0", "seli0", "offi0", "refi0", "flashi0", "rsti1")
    assert controls.SIGNALS[12:] == ("phini", "phiri", "phici", "phiki", "phiai", "phixi", "lini",
                                     "tsel0i", "tsel1i", "teni", "valid", "gain")


def test_five_rows():
    names = controls.signals(5)
    assert len(names) == PRINTED
    assert names[24:30] == ("rsti4", "lowi4", "seli4", "offi4", "refi4", "flashi4")


@pytest.mark.parametrize("rows", [0, 6, -1])
def test_rows_out_of_range_fail(rows):
    with pytest.raises(controls.ControlsError):
        controls.signals(rows)


def test_parse_picks_rows():
    levels = ["0"] * PRINTED
    moved = list(levels)
    moved[6 + 1] = "1"          # lowi1
    moved[12 + 1] = "1"         # lowi2, not written with two rows
    moved[30 + 3] = "1"         # phiki
    changes = controls.parse("\n".join([printed_line(4_100_000, levels), printed_line(4_200_000, moved)]), rows=2)
    assert len(changes) == 2
    names = controls.signals(2)
    assert [name for name, level in zip(names, changes[1][1]) if level] == ["lowi1", "phiki"]
    assert changes[1][0] == pytest.approx(4200.0)


def test_parse_skips_unknown_before_reset():
    unknown = ["x"] * PRINTED
    known = ["0"] * PRINTED
    changes = controls.parse("\n".join([printed_line(100_000, unknown), printed_line(150_000, known)]))
    assert len(changes) == 1


@pytest.mark.parametrize("text", [
    "",
    "vvp: nothing printed",
    printed_line(4_100_000, ["0"] * (PRINTED - 1)),
    printed_line(4_100_000, ["0"] * PRINTED) + "\n" + printed_line(4_200_000, ["x"] * PRINTED),
])
def test_parse_garbled_fails(text):
    with pytest.raises(controls.ControlsError):
        controls.parse(text)


def test_pwl_edges_and_resistors():
    names = controls.signals(1)
    low, high = [0] * len(names), [0] * len(names)
    high[names.index("gain")] = 1
    lines = controls.pwl_sources([(0.0, low), (7600.0, high)], 20000.0, rows=1)
    assert "vgain gain_src 0 pwl(0n 0 7600n 0 7602n {vddd} 20000n {vddd})" in lines
    assert "rgain gain_src gain 1k" in lines
    assert len(lines) == 2 * len(names)


# ---------------------------------------------------------------------------
# Bad input to the command
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("times", [
    ["--start-ns", "3000"],
    ["--start-ns", "7000", "--stop-ns", "6000"],
    ["--stop-ns", "9000", "--end-ns", "8000"],
])
def test_bad_times_fail(tmp_path, capsys, times):
    arguments = ["--out", str(tmp_path / "out.sp"), "--end-ns", "20000", *times, *map(str, SOURCES)]
    assert controls.main(arguments) == 1
    assert "controls:" in capsys.readouterr().err
    assert not (tmp_path / "out.sp").exists()


@pytest.mark.parametrize("rows", ["0", "6"])
def test_bad_rows_fail(tmp_path, capsys, rows):
    arguments = ["--out", str(tmp_path / "out.sp"), "--end-ns", "20000", "--rows", rows, *map(str, SOURCES)]
    assert controls.main(arguments) == 1
    assert "controls:" in capsys.readouterr().err


def test_missing_source_fails(tmp_path, capsys):
    arguments = ["--out", str(tmp_path / "out.sp"), "--end-ns", "20000", str(tmp_path / "absent.sv"), str(SOURCES[1])]
    assert controls.main(arguments) == 1
    assert "absent.sv is missing" in capsys.readouterr().err


@needs_icarus
def test_garbled_source_fails(tmp_path, capsys):
    garbled = tmp_path / "sequencer.sv"
    garbled.write_text("module sequencer (input logic clk;\n")
    arguments = ["--out", str(tmp_path / "out.sp"), "--end-ns", "20000", str(garbled), str(SOURCES[1])]
    assert controls.main(arguments) == 1
    assert "iverilog failed" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Sequencer runs
# ---------------------------------------------------------------------------

def edges(changes, names, name):
    """Times of the rising and falling edges of one line."""
    column = names.index(name)
    rises, falls = [], []
    for (_, before), (time, after) in zip(changes, changes[1:]):
        if after[column] > before[column]:
            rises.append(time)
        elif after[column] < before[column]:
            falls.append(time)
    return rises, falls


@needs_icarus
def test_linear_readout_row():
    names = controls.signals(2)
    # The reset pass of 16 rows of 20 us starts near 5.2 us, so row 0 of the
    # readout frame starts near 325.2 us and row 1 near 345.2 us.
    changes = controls.transitions(SOURCES, 5000, 6000, 370000, lin=True, rows=2)
    signal_opens = [time for time in edges(changes, names, "phiri")[1] if 345000 < time < 365000]
    assert len(signal_opens) == 1
    row_start = signal_opens[0] - 2400

    def ticks(name, rising):
        times = edges(changes, names, name)[0 if rising else 1]
        return [round((time - row_start) / 100, 1) for time in times if row_start <= time < row_start + 20000]

    assert ticks("lowi1", False) == [25]
    assert ticks("rsti1", True) == [26]
    assert ticks("flashi1", True) == [27] and ticks("flashi1", False) == [31]
    assert ticks("offi1", False) == [32]
    assert ticks("rsti1", False) == [71]
    assert ticks("lowi1", True) == [72]
    assert ticks("phini", False) == [75]
    assert ticks("seli1", False) == [76]
    assert ticks("gain", True) == [76] and ticks("gain", False) == [130]
    assert ticks("valid", True) == [76, 132] and ticks("valid", False) == [130, 181]
    assert ticks("phiki", False) == [130]
    assert ticks("phixi", True) == [130.5]
    assert ticks("phiai", True) == [24.5]


@needs_icarus
def test_lin_log_run_holds_linear_lines_low():
    names = controls.signals(2)
    changes = controls.transitions(SOURCES, 5000, 6000, 180000, rows=2)
    for name in ("lowi0", "lowi1", "lini", "gain"):
        assert all(levels[names.index(name)] == 0 for _, levels in changes)
    phic, phik = names.index("phici"), names.index("phiki")
    assert all(levels[phic] == levels[phik] for _, levels in changes)


@needs_icarus
def test_written_file(tmp_path):
    out = tmp_path / "controls.sp"
    arguments = ["--out", str(out), "--end-ns", "30000", "--mode", "--lin", "--rows", "5", *map(str, SOURCES)]
    assert controls.main(arguments) == 0
    text = out.read_text()
    assert text.startswith("* generated by dumrdr.controls")
    assert "linear test passes, rows 0 to 4" in text
    assert "vflashi4 flashi4_src 0 pwl(" in text and "rlini lini_src lini 1k" in text


@needs_icarus
def test_test_pass_then_linear_test_pass():
    names = controls.signals(5)
    changes = controls.transitions(SOURCES, 5000, 6000, 119000, mode=True, rows=5,
                                   lin_ns=36000, restart_ns=38000, restop_ns=39000)
    valid_rises = edges(changes, names, "valid")[0]
    # three lin-log test rows, then two windows for each of four linear test rows
    assert len([time for time in valid_rises if time < 36000]) == 3
    assert len([time for time in valid_rises if time > 38000]) == 8
    assert edges(changes, names, "lini")[0][0] > 38000
    assert all(levels[names.index(line + "4")] == 0 for _, levels in changes for line in controls.ROW_LINES)


@pytest.mark.parametrize("times", [{"lin_ns": 200000}, {"restart_ns": 5500, "restop_ns": 7000},
                                   {"restart_ns": 38000, "restop_ns": 37000}])
def test_bad_second_pass_fails(times):
    with pytest.raises(controls.ControlsError):
        controls.transitions(SOURCES, 5000, 6000, 119000, mode=True, **times)
