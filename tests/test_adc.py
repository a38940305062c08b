# ---------------------------------------------------------------------------
# test_adc.py    SAR ADC model and the adc bench's code reader
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from dumrdr import adc, adcbench, adcmodel, dacbench
from dumrdr.readers import InputError

BINARY = [1, 2, 4, 8, 16, 32, 64, 128, 256, 512, 1]


def test_ideal_converter_truncates():
    model = adc.Converter(adc.bit_weights(BINARY, 0))
    levels = np.array([0.8, 0.8 + 1.1 * model.lsb, 1.6, 2.4 - 0.5 * model.lsb])
    assert list(model.convert(levels)) == [0, 1, 512, 1023]


def test_ideal_linearity():
    model = adc.Converter(adc.bit_weights(BINARY, 0))
    dnl, inl, gain, offset = adc.linearity(adc.transitions(model), model.lsb, model.refn)
    assert np.max(np.abs(dnl)) < 0.05 and np.max(np.abs(inl)) < 0.05
    assert abs(gain) < 1e-3 and abs(offset) < 0.05


def test_short_msb_shows_in_dnl():
    weights = np.array(BINARY, float)
    weights[9] -= 1
    model = adc.Converter(weights)
    dnl, *_ = adc.linearity(adc.transitions(model), model.lsb, model.refn)
    assert np.min(dnl) < -0.9


def test_weights_need_eleven_counts():
    with pytest.raises(adc.ConverterError):
        adc.bit_weights(BINARY[:-1], 0)


def test_array_read_from_netlist():
    units, unit = adcmodel.array_units()
    assert units == BINARY and unit[0] * unit[1] >= 1.64


def test_garbled_codes(tmp_path):
    path = tmp_path / "adc.txt"
    path.write_text("0 1.0 abc\n")
    with pytest.raises(InputError):
        adcmodel.bench_codes(path)


def test_missing_codes(tmp_path):
    with pytest.raises(InputError):
        adcmodel.bench_codes(tmp_path / "absent.txt")


def test_too_few_conversions(tmp_path):
    path = tmp_path / "adc.txt"
    path.write_text("0 1.0 128\n1 1.1 192\n")
    with pytest.raises(adcmodel.ModelError):
        adcmodel.bench_codes(path)


def test_corner_header_from_the_run(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    (tmp_path / "run.sp").write_text("* run at tt\n.temp 27\n.include cells.spice\nxdut a b top\n")
    header, netlist = adcmodel.corner_files(tmp_path)
    assert header.read_text() == "* run at tt\n.temp 27\n"
    assert netlist == tmp_path / "cells.spice"


def test_corner_header_needs_the_netlist_line(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    (tmp_path / "run.sp").write_text("* run at tt\nxdut a b top\n")
    with pytest.raises(adcmodel.ModelError):
        adcmodel.corner_files(tmp_path)


def test_split_deck_sets_its_quarter(tmp_path):
    text = adcbench.compose(tmp_path / "header.spice", tmp_path / "cells.spice", 8, 4)
    lines = text.splitlines()
    assert lines[1] == f'.include "{tmp_path / "header.spice"}"'
    assert lines[2] == f'.include "{tmp_path / "cells.spice"}"'
    assert ".param first = 8" in lines and ".csparam conversions = 4" in lines
    assert f'.include "{adcbench.READOUT}"' in lines
    assert 'sim_args=["./sar_clocked.vvp"]' in text and "$ROOT" not in text


def test_split_deck_needs_one_parameter_line():
    with pytest.raises(adcbench.RunError):
        adcbench.set_line(".param first = 0\n.param first = 4", ".param first", 8, "deck")
    with pytest.raises(adcbench.RunError):
        adcbench.set_line(".param other = 0", ".param first", 8, "deck")
    assert adcbench.set_line(".param firsts = 1\n.param first = 0", ".param first", 8, "deck") == ".param firsts = 1\n.param first = 8"


def test_split_shares_cover_every_level_once():
    for runs in (1, 2, 3, 4, 8):
        found = adcbench.shares(runs)
        assert len(found) == runs and found[0][0] == 0
        levels = [first + k for first, count in found for k in range(count)]
        assert levels == list(range(adcbench.LEVELS))
        conversions = [count + adcbench.WARMUP * (first > 0) for first, count in found]
        assert max(conversions) - min(conversions) <= 1
    assert adcbench.shares(4) == [(0, 5), (5, 4), (9, 4), (13, 3)]


# TOP before and after each step of the adcdac bench at typ in run O, when
# the deck still computed the weights itself (weight_error_lsb = 0.0162561)
RUN_O_TOP = [(1.582787, 1.584326), (1.582016, 1.585093), (1.580478, 1.586631), (1.577408, 1.589713),
             (1.57126, 1.595868), (1.558961, 1.608176), (1.534366, 1.632794), (1.485178, 1.682031),
             (1.386821, 1.780526), (1.190146, 1.977541), (1.190147, 1.977543)]


def test_dac_weights_as_the_deck_printed_them():
    figures = dacbench.weights({cycle: post - pre for cycle, (pre, post) in enumerate(RUN_O_TOP)})
    printed = {"weight_b0": 1.00073, "weight_b9": 511.999, "lsb_top_uv": 1537.88, "weight_terminating": 0.98447,
               "weight_error_lsb": 0.0162561, "weight_whole_error_lsb": 0.00455171}
    for name, value in printed.items():
        assert f"{figures[name]:.6g}" == f"{value:.6g}"


def test_dac_shares_cover_every_cycle_once():
    for runs in (1, 2, 4, 11):
        found = dacbench.shares(runs)
        assert [first + k for first, count in found for k in range(count)] == list(range(dacbench.CYCLES))
    assert dacbench.shares(4) == [(0, 3), (3, 3), (6, 3), (9, 2)]


def test_dac_deck_sets_its_share(tmp_path):
    text = dacbench.compose(tmp_path / "header.spice", tmp_path / "cells.spice", 6, 3)
    lines = text.splitlines()
    assert lines[1] == f'.include "{tmp_path / "header.spice"}"'
    assert ".param first = 6" in lines and ".param cycles = 3" in lines
