# ---------------------------------------------------------------------------
# test_model.py    column model against answers worked by hand
# ---------------------------------------------------------------------------
# model_dual_gain.json is a synthetic column at 300 K: a follower of gain 0.8
# (COL = 0.8 (SN - 1 V)), reset at 2.4 V on 20 fF for 100 us, log anchor 2.0 V
# at 1 nA, no dark current and no kick, M1 of 3 um by 3 um with A_VT = 9 mV um
# (3 mV sigma) and an I_spec of 1 A (weak inversion throughout), and every
# other mismatch and noise term set to zero. Its stage has C1 = C2 = 1 pF,
# split into C2H = 0.25 pF and C2X = 0.75 pF, an ideal OTA and OUT's range
# down to 0.5 V. In linear mode SN resets to 2.3 V on 20 fF and integrates
# for 315.3 us, read against VCML = 2.2 V. model_params.json is the same
# column without the linear mode.

import json
import math

import numpy as np
import pytest

from dumrdr import model

UT_300K = 1.380649e-23 * 300 / 1.602176634e-19


@pytest.fixture
def parameters(cases):
    return json.loads((cases / "model_dual_gain.json").read_text())


def column_from(parameters, tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(parameters))
    return model.Column(model.load_parameters(path))


@pytest.fixture
def column(cases):
    return model.Column(model.load_parameters(cases / "model_dual_gain.json"))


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
# Dual-gain linear mode
# ---------------------------------------------------------------------------

def test_ideal_gains_from_the_unit_capacitors(column):
    assert column.linear_stage_gain("hg") == pytest.approx(4.0, rel=1e-9)
    assert column.linear_stage_gain("lg") == pytest.approx(1.0, rel=1e-9)
    assert column.gain_ratio() == pytest.approx(4.0, rel=1e-9)


def test_ratio_with_finite_ota_gain(parameters, tmp_path):
    # A = 500 and 0.1 pF at X: beta 0.25/2.1 in HG and 1/2.1 in LG
    parameters["stage"]["open_loop_gain"] = 500.0
    parameters["stage"]["input_cap_f"] = 0.1e-12
    column = column_from(parameters, tmp_path)
    high, low = 4 / (1 + 2.1 / 125), 1 / (1 + 2.1 / 500)
    assert column.linear_stage_gain("hg") == pytest.approx(high, rel=1e-12)
    assert column.linear_stage_gain("lg") == pytest.approx(low, rel=1e-12)
    assert column.gain_ratio() == pytest.approx(3.950433, rel=1e-6)
    assert model.feedback_gain(1e-12, 0.25e-12, 2.1e-12, 500.0) == pytest.approx(high, rel=1e-12)


def test_unknown_gain(column):
    with pytest.raises(model.ParameterError, match="no gain 'mg'"):
        column.linear_stage_gain("mg")


def test_delta_reset_noise_is_two_soft_resets(column):
    # kT/2C of each soft reset, twice: kT/C, 455.1 uV on 20 fF at 300 K
    assert model.delta_reset_noise(20e-15, 26.85) == pytest.approx(455.08e-6, rel=1e-4)
    soft = math.sqrt(1.380649e-23 * 300 / 40e-15)
    assert column.linear_reset_noise() == pytest.approx(math.sqrt(2) * soft, rel=1e-12)


def test_difference_is_g_it_over_c(column):
    # 10 pA for 315.3 us on 20 fF is 157.65 mV at SN, -126.12 mV after the follower
    assert column.linear_swing(10e-12) == pytest.approx(0.15765, rel=1e-12)
    assert column.linear_difference(10e-12) == pytest.approx(-0.12612, rel=1e-9)
    assert model.sample_difference(0.8, 10e-12, 315.3e-6, 20e-15) == pytest.approx(-0.12612, rel=1e-12)
    assert column.linear_output(10e-12, "hg") == pytest.approx(2.2 - 4 * 0.12612, rel=1e-9)
    assert column.linear_output(10e-12, "lg") == pytest.approx(2.2 - 0.12612, rel=1e-9)
    assert column.linear_difference(0.0) == 0.0


def test_high_gain_clips_at_the_output_range(column):
    # HG reaches 0.5 V at a swing of 0.53125 V, 33.7 pA
    assert not column.linear_clipped(33e-12, "hg")
    assert column.linear_clipped(34.5e-12, "hg")
    assert not column.linear_clipped(34.5e-12, "lg")
    assert math.isnan(column.linear_snr_db(40e-12, "hg"))
    assert not math.isnan(column.linear_snr_db(40e-12, "lg"))


def test_full_scale_at_the_follower_or_the_output(parameters, tmp_path):
    # the follower's table ends at 0.5 V, and an output floor of 1.4 V ends LG at SN 1.3 V
    column = column_from(parameters, tmp_path)
    assert column.linear_full_scale() == pytest.approx(1.8, rel=1e-9)
    parameters["stage"]["out_low_v"] = 1.4
    column = column_from(parameters, tmp_path)
    assert column.linear_full_scale() == pytest.approx(1.0, rel=1e-9)


def test_follower_floor_where_its_gain_falls(parameters, tmp_path):
    # the follower's gain halves below SN = 1.2 V, and the table's centred
    # slope at 1.2 V (0.6) already straddles the bend
    sn = np.array(parameters["follower"]["sn_v"])
    parameters["follower"]["col_v"] = np.where(sn < 1.2, 0.16 + 0.4 * (sn - 1.2), 0.8 * (sn - 1)).tolist()
    column = column_from(parameters, tmp_path)
    assert column.follower_floor() == pytest.approx(1.2, abs=1e-9)
    assert column.linear_full_scale() == pytest.approx(2.3 - 1.2, abs=1e-9)
    assert column.linear_clipped(1.15 * 20e-15 / 315.3e-6, "lg")


def test_stage_noise_at_sn_is_the_same_at_both_gains(column):
    kt = 1.380649e-23 * 300
    reset_x = math.sqrt(kt * 2e-12) / 0.25e-12
    phin = math.sqrt(kt * 2e-12 / 3) / 0.25e-12
    assert column.linear_read_noise("hg") == pytest.approx(math.hypot(reset_x, phin), rel=1e-9)
    assert column.linear_read_noise("lg") == pytest.approx(math.hypot(reset_x, phin) / 4, rel=1e-9)
    at_sn = math.hypot(reset_x, phin) / (0.8 * 4)
    assert column.linear_read_noise_at_sn("hg") == pytest.approx(at_sn, rel=1e-9)
    assert column.linear_read_noise_at_sn("lg") == pytest.approx(at_sn, rel=1e-9)


def test_ota_noise_by_gain(parameters, tmp_path):
    parameters["noise"]["ota_hg_v"] = 400e-6
    parameters["noise"]["ota_v"] = 100e-6
    parameters["stage"]["c1_f"] = 1e-9
    parameters["stage"]["c2h_f"] = 0.25e-9
    parameters["stage"]["c2x_f"] = 0.75e-9
    column = column_from(parameters, tmp_path)
    assert column.linear_read_noise("hg") == pytest.approx(400e-6, rel=1e-3)
    assert column.linear_read_noise("lg") == pytest.approx(100e-6, rel=1e-3)


def test_linear_snr_and_dynamic_range(column):
    kt = 1.380649e-23 * 300
    read = math.hypot(math.sqrt(kt * 2e-12), math.sqrt(kt * 2e-12 / 3)) / 0.25e-12 / 3.2
    shot = 1.602176634e-19 * 10e-12 * 315.3e-6 / 20e-15 ** 2
    noise = math.sqrt(shot + kt / 20e-15 + read ** 2)
    assert column.linear_snr_db(10e-12, "hg") == pytest.approx(20 * math.log10(0.15765 / noise), abs=1e-9)
    floor = math.sqrt(kt / 20e-15 + read ** 2)
    assert column.linear_noise_floor() == pytest.approx(floor, rel=1e-9)
    assert column.linear_dynamic_range_db() == pytest.approx(20 * math.log10(1.8 / floor), abs=1e-9)
    with pytest.raises(model.ParameterError, match="above zero"):
        column.linear_snr_db(0.0, "lg")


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


def test_parameters_without_the_linear_mode(cases):
    with pytest.raises(model.ParameterError, match="no key stage.c2h_f"):
        model.load_parameters(cases / "model_params.json")


def test_negative_input_capacitance(parameters, tmp_path):
    parameters["stage"]["input_cap_f"] = -1e-15
    with pytest.raises(model.ParameterError, match="stage.input_cap_f is negative"):
        column_from(parameters, tmp_path)


def test_linear_reset_outside_the_follower(parameters, tmp_path):
    parameters["linear"]["reset_v"] = 3.6
    with pytest.raises(model.ParameterError, match="linear.reset_v lies outside"):
        column_from(parameters, tmp_path)


def test_command_line_prints_predictions(cases, capsys):
    assert model.main([str(cases / "model_dual_gain.json")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 64
    assert lines[0] == "# model, test, 3.3 V, 26.85 C"
    assert lines[1].startswith("# linear mode: HG/LG 4.0000, dynamic range ")
    assert lines[2].split()[-2:] == ["snr_hg_db", "snr_lg_db"]
    assert lines[3].split()[-2:] != ["clip", "clip"]
    assert lines[-1].split()[-2:] == ["clip", "clip"]
