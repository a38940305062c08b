# ---------------------------------------------------------------------------
# test_model.py    column model against answers worked by hand
# ---------------------------------------------------------------------------
# model_params.json is a synthetic column at 300 K: a follower of gain 0.8
# (COL = 0.8 (SN - 1 V)), reset at 2.4 V on 20 fF for 100 us, log anchor 2.0 V
# at 1 nA, no dark current and no kick, M1 of 3 um by 3 um with A_VT = 9 mV um
# (3 mV sigma) and an I_spec of 1 A (weak inversion throughout), and every
# other mismatch and noise term set to zero.

import json
import math

import numpy as np
import pytest

from dumrdr import model

UT_300K = 1.380649e-23 * 300 / 1.602176634e-19


@pytest.fixture
def parameters(cases):
    return json.loads((cases / "model_params.json").read_text())


def column_from(parameters, tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(parameters))
    return model.Column(model.load_parameters(path))


@pytest.fixture
def column(cases):
    return model.Column(model.load_parameters(cases / "model_params.json"))


# ---------------------------------------------------------------------------
# Sense node and transfer
# ---------------------------------------------------------------------------

def test_log_slope_at_300k():
    assert model.log_slope_at_sn(26.85) == pytest.approx(0.059526, abs=2e-6)


def test_log_region_falls_ut_ln10_a_decade(column):
    assert column.sn_log(1e-10) - column.sn_log(1e-9) == pytest.approx(0.059526, abs=2e-6)
    assert column.sn_log(1e-9) == pytest.approx(2.0, abs=1e-12)


def test_dc_slope_through_the_follower(column):
    assert column.dc_slope(1e-11, 1e-8) == pytest.approx(0.8 * 0.059526, rel=1e-4)


def test_linear_swing_is_it_over_c(column):
    # 10 pA for 100 us on 20 fF is 50 mV
    assert column.sn_linear(10e-12) == pytest.approx(2.35, abs=1e-12)
    assert column.sn_s1(10e-12) == pytest.approx(2.35, abs=1e-12)


def test_knee_where_the_laws_meet(column):
    # 2.4 V - I 5e9 ohm = 2.0 V - UT ln(I / 1 nA) at about 65.95 pA
    assert column.knee_current() == pytest.approx(65.95e-12, rel=2e-3)
    assert not column.in_log_region(60e-12)
    assert column.in_log_region(70e-12)
    assert column.sn_s1(1e-9) == pytest.approx(2.0, abs=1e-12)
    assert column.sn_s1(20e-12) == pytest.approx(2.3, abs=1e-12)


def test_dark_current_doubles_every_7_k(parameters, tmp_path):
    parameters["photodiode"]["dark_27c_a"] = 1e-15
    column = column_from(parameters, tmp_path)
    assert column.dark_current(27) == pytest.approx(1e-15)
    assert column.dark_current(41) == pytest.approx(4e-15)
    assert column.dark_current(20) == pytest.approx(0.5e-15)


def test_kick_recovery_limits():
    cap, current = 20e-15, 1e-10
    tau = cap * UT_300K / current
    assert model.kick_recovery(1e-4, current, 3 * tau, cap, 26.85) == pytest.approx(1e-4 * math.exp(-3), rel=1e-2)
    assert model.kick_recovery(1.0, current, 10 * tau, cap, 26.85) == pytest.approx(UT_300K * math.exp(-10), rel=1e-3)
    assert model.kick_recovery(0.02, current, 0.0, cap, 26.85) == pytest.approx(0.02, rel=1e-9)


def test_kick_stays_in_linear_region(parameters, tmp_path):
    parameters["pixel"]["kick_v"] = -0.014
    column = column_from(parameters, tmp_path)
    assert column.sn_s1(10e-12) == pytest.approx(2.35 - 0.014, abs=1e-12)
    assert column.sn_s1(10e-9) - column.sn_log(10e-9) > -1e-6


# ---------------------------------------------------------------------------
# M1 in moderate inversion
# ---------------------------------------------------------------------------

def test_charge_of_the_inversion_level():
    # I/I_spec = q^2 + q: 2 at q = 1, 6 at q = 2, 1 at q = 0.618
    assert model.inversion_charge(2.0) == pytest.approx(1.0, rel=1e-12)
    assert model.inversion_charge(6.0) == pytest.approx(2.0, rel=1e-12)
    assert model.inversion_charge(1.0) == pytest.approx((math.sqrt(5) - 1) / 2, rel=1e-12)
    assert model.inversion_charge(1e-12) == pytest.approx(1e-12, rel=1e-9)


def test_weak_inversion_falls_ut_ln10_a_decade(parameters, tmp_path):
    parameters["pixel"]["m1_spec_current_a"] = 100e-9
    column = column_from(parameters, tmp_path)
    assert column.sn_log(1e-12) - column.sn_log(1e-11) == pytest.approx(0.059526, abs=5e-6)
    assert column.sn_log(1e-9) == pytest.approx(2.0, abs=1e-12)


def test_moderate_inversion_is_steeper(parameters, tmp_path):
    # from q = 1 to q = 2 SN falls UT (2 + ln 2); at I_spec the slope is 1.618 UT ln 10
    parameters["pixel"]["m1_spec_current_a"] = 100e-9
    column = column_from(parameters, tmp_path)
    assert column.sn_log(200e-9) - column.sn_log(600e-9) == pytest.approx(UT_300K * (2 + math.log(2)), rel=1e-9)
    step = 1e-4
    local = (column.sn_log(100e-9 * 10 ** -step) - column.sn_log(100e-9 * 10 ** step)) / (2 * step)
    assert local == pytest.approx(0.059526 * (1 + math.sqrt(5)) / 2, rel=1e-5)
    assert column.dc_slope(1e-11, 1e-7) > column.dc_slope(1e-11, 1e-8) > 0.8 * 0.059526


def test_spec_current_from_source_transconductance():
    # gms UT / I = 1 / (1 + q): one half at q = 1, where I = 2 I_spec
    assert model.spec_current(200e-9, 200e-9 / (2 * UT_300K), 26.85) == pytest.approx(100e-9, rel=1e-6)
    golden = (1 + math.sqrt(5)) / 2
    assert model.spec_current(150e-9, 150e-9 / (golden * UT_300K), 26.85) == pytest.approx(150e-9, rel=1e-6)


def test_spec_current_needs_moderate_inversion():
    with pytest.raises(model.ParameterError, match="weak inversion"):
        model.spec_current(1e-9, 1.01e-9 / UT_300K, 26.85)
    with pytest.raises(model.ParameterError, match="must be positive"):
        model.spec_current(1e-9, 0.0, 26.85)


# ---------------------------------------------------------------------------
# Gains
# ---------------------------------------------------------------------------

def test_test_mode_gain(column):
    assert column.test_follower_gain() == pytest.approx(0.8, rel=1e-9)
    assert column.test_gain() == pytest.approx(0.8, rel=1e-9)


def test_stage_gain_with_finite_ota_gain():
    assert model.stage_gain(1e-12, 1e-12, 1000) == pytest.approx(1 / 1.002, rel=1e-12)
    assert model.stage_gain(1e-12, 2e-12, 1e12) == pytest.approx(0.5, rel=1e-9)


def test_output_rises_with_sense_node(column):
    # OUT = VCM + G (COL(S1) - COL(VREF)) = 1.0 + 0.8 (2.35 - 1.4)
    assert column.output(10e-12) == pytest.approx(1.76, abs=1e-9)
    assert column.output(1e-9) < column.output(10e-12)


# ---------------------------------------------------------------------------
# Offset FPN
# ---------------------------------------------------------------------------

def test_fpn_from_m1_threshold(column):
    # 3 mV, through sensitivity 1 (linear) or 0.5 (log), follower 0.8, stage 1
    raw, corrected = column.fpn(10e-12)
    assert corrected == pytest.approx(2.4e-3, rel=1e-6)
    raw, corrected = column.fpn(1e-9)
    assert corrected == pytest.approx(1.2e-3, rel=1e-6)


def test_correction_cancels_the_follower(column):
    # M2 is 1 um by 0.45 um: 9 mV / sqrt(0.45) before, nothing after
    terms = column.offset_terms(10e-12)
    raw, corrected = terms["m2_threshold"]
    assert raw == pytest.approx(0.8 * 0.009 / math.sqrt(0.45), rel=1e-6)
    assert corrected == pytest.approx(0.0, abs=1e-9)


def test_fpn_halves_with_stage_gain(parameters, tmp_path):
    parameters["stage"]["c2_f"] = 2e-12
    column = column_from(parameters, tmp_path)
    raw, corrected = column.fpn(10e-12)
    assert corrected == pytest.approx(1.2e-3, rel=1e-6)


def test_capacitor_ratio_on_the_pedestal(parameters, tmp_path):
    # two units of 100 um2 each side, 1% um: ratio sigma 0.1%, pedestal 0.76 V
    parameters["mismatch"]["nmos"]["avt_v_um"] = 0.0
    parameters["mismatch"]["cmim_area_um"] = 0.01
    parameters["mismatch"]["cap_unit"] = {"w_um": 10.0, "l_um": 10.0}
    column = column_from(parameters, tmp_path)
    raw, corrected = column.fpn(10e-12)
    assert raw == pytest.approx(0.0, abs=1e-12)
    assert corrected == pytest.approx(0.001 * 0.76, rel=1e-6)


def test_follower_length_survives_the_correction(parameters, tmp_path):
    # 10 nm either way moves COL by 10 mV + 5 mV/V (SN - 1.4 V): 14.75 mV at S1
    # (SN 2.35 V) and 10 mV at S2, so 3 nm gives 4.425 mV before, 1.425 mV after
    parameters["mismatch"]["nmos"]["avt_v_um"] = 0.0
    parameters["mismatch"]["nmos"]["dl_m"] = 3e-9
    sn = np.array(parameters["follower"]["sn_v"])
    col = np.array(parameters["follower"]["col_v"])
    shift = 0.010 + 0.005 * (sn - 1.4)
    parameters["follower"]["col_m2_shorter_v"] = (col + shift).tolist()
    parameters["follower"]["col_m2_longer_v"] = (col - shift).tolist()
    column = column_from(parameters, tmp_path)
    raw, corrected = column.offset_terms(10e-12)["m2_length"]
    assert raw == pytest.approx(4.425e-3, rel=1e-6)
    assert corrected == pytest.approx(1.425e-3, rel=1e-6)


def test_follower_length_through_the_kick(parameters, tmp_path):
    # a 14 mV kick on 0.45 um grows 31.1 uV/nm, 74.7 uV at COL for 3 nm after
    # the follower; the log pixel recovers from it
    parameters["mismatch"]["nmos"]["avt_v_um"] = 0.0
    parameters["mismatch"]["nmos"]["dl_m"] = 3e-9
    parameters["pixel"]["kick_v"] = -0.014
    column = column_from(parameters, tmp_path)
    raw, corrected = column.offset_terms(10e-12)["m2_length"]
    assert raw == pytest.approx(0.8 * 0.014 * 3 / 450, rel=1e-3)
    assert corrected == pytest.approx(raw, rel=1e-9)
    raw, corrected = column.offset_terms(1e-9)["m2_length"]
    assert raw < 1e-9


# ---------------------------------------------------------------------------
# Noise and SNR
# ---------------------------------------------------------------------------

def test_read_noise_of_the_sampling_capacitors(column):
    kt = 1.380649e-23 * 300
    reset_x = math.sqrt(kt / 2e-12) * 2
    phin = math.sqrt(kt * 2e-12 / 3) / 1e-12
    assert column.read_noise() == pytest.approx(math.hypot(reset_x, phin), rel=1e-9)
    assert column.read_noise() == pytest.approx(105.1e-6, rel=2e-3)


def test_log_snr_set_by_kt_over_2c(parameters, tmp_path):
    parameters["stage"]["c1_f"] = 1e-9
    parameters["stage"]["c2_f"] = 1e-9
    column = column_from(parameters, tmp_path)
    kt = 1.380649e-23 * 300
    noise = math.sqrt(kt / 40e-15 + (column.read_noise() / 0.8) ** 2)
    assert column.snr_db(1e-9) == pytest.approx(20 * math.log10(UT_300K / noise), abs=1e-6)


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(model.ParameterError, match="no such parameter file"):
        model.load_parameters(tmp_path / "absent.json")


def test_garbled_file(cases):
    with pytest.raises(model.ParameterError, match="not valid JSON"):
        model.load_parameters(cases / "model_garbled.json")


def test_missing_key(cases):
    with pytest.raises(model.ParameterError, match="no key pixel.sn_cap_f"):
        model.load_parameters(cases / "model_no_capacitance.json")


def test_text_value(cases):
    with pytest.raises(model.ParameterError, match="stage.c2_f is not a number"):
        model.load_parameters(cases / "model_text_value.json")


def test_spec_current_not_positive(parameters, tmp_path):
    parameters["pixel"]["m1_spec_current_a"] = 0.0
    with pytest.raises(model.ParameterError, match="pixel.m1_spec_current_a must be positive"):
        column_from(parameters, tmp_path)


def test_length_step_not_positive(parameters, tmp_path):
    parameters["follower"]["length_step_m"] = 0.0
    with pytest.raises(model.ParameterError, match="follower.length_step_m must be positive"):
        column_from(parameters, tmp_path)


@pytest.mark.parametrize("name", ["model_garbled.json", "model_no_capacitance.json", "absent.json"])
def test_command_line_fails_in_one_line(cases, capsys, name):
    assert model.main([str(cases / name)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("error: ") and captured.err.count("\n") == 1


def test_command_line_prints_predictions(cases, capsys):
    assert model.main([str(cases / "model_params.json")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 63
    assert lines[0] == "# model, test, 3.3 V, 26.85 C"
