# ---------------------------------------------------------------------------
# model.py    error and noise model of the dumrdr column
# ---------------------------------------------------------------------------

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
KELVIN    = 273.15

NUMBER = "number"
NUMBERS = "numbers"
TEXT = "text"

DEVICE = {"w_um": NUMBER, "l_um": NUMBER}
NOISE = {
    "temp_c":               NUMBER,
    "follower_v":           NUMBER,
    "ota_v":                NUMBER,
    "flicker_pixel_v2":     NUMBER,
    "flicker_ota_v2":       NUMBER,
    "refbus_v":             NUMBER,
    "ota_hg_v":             NUMBER,
    "flicker_pixel_lin_v2": NUMBER,
    "flicker_ota_lin_v2":   NUMBER,
    "flicker_ota_hg_v2":    NUMBER,
}

SCHEMA = {
    "corner": {"name": TEXT, "vdd_v": NUMBER, "temp_c": NUMBER},
    "levels": {
        "vref_v":          NUMBER,
        "vcm_v":           NUMBER,
        "test_levels_v":   NUMBERS,
        "integration_s":   NUMBER,
        "select_settle_s": NUMBER,
    },
    "photodiode": {"dark_27c_a": NUMBER, "dark_doubling_k": NUMBER},
    "pixel": {
        "reset_v":            NUMBER,
        "sn_cap_f":           NUMBER,
        "kick_v":             NUMBER,
        "log_anchor_a":       NUMBER,
        "log_anchor_v":       NUMBER,
        "lin_vt_sensitivity": NUMBER,
        "log_vt_sensitivity": NUMBER,
        "m1_spec_current_a":  NUMBER,
    },
    "follower": {
        "sn_v":                 NUMBERS,
        "col_v":                NUMBERS,
        "col_select_lowered_v": NUMBERS,
        "col_sink_raised_v":    NUMBERS,
        "col_m2_shorter_v":     NUMBERS,
        "col_m2_longer_v":      NUMBERS,
        "select_step_v":        NUMBER,
        "sink_step":            NUMBER,
        "length_step_m":        NUMBER,
    },
    "stage": {
        "c1_f":           NUMBER,
        "c2_f":           NUMBER,
        "column_cap_f":   NUMBER,
        "open_loop_gain": NUMBER,
        "offset_v":       NUMBER,
        "c2h_f":          NUMBER,
        "c2x_f":          NUMBER,
        "input_cap_f":    NUMBER,
        "out_low_v":      NUMBER,
    },
    "mismatch": {
        "nmos": {"avt_v_um": NUMBER, "abeta_um": NUMBER, "dw_m": NUMBER, "dl_m": NUMBER},
        "pmos": {"avt_v_um": NUMBER, "abeta_um": NUMBER, "dw_m": NUMBER, "dl_m": NUMBER},
        "cmim_area_um":  NUMBER,
        "m1":            DEVICE,
        "m2":            DEVICE,
        "m3":            DEVICE,
        "sink_in_um2":   NUMBER,
        "sink_out_um2":  NUMBER,
        "sink_gm_id":    NUMBER,
        "buffer_pair":   DEVICE,
        "buffer_mirror": DEVICE,
        "buffer_pair_gm_id":   NUMBER,
        "buffer_mirror_gm_id": NUMBER,
        "cap_unit":      DEVICE,
        "cap_units":     NUMBER,    # units in each of C1 and C2
        "switch_n":      DEVICE,
        "switch_p":      DEVICE,
        "switch_n_cgg_f": NUMBER,
        "switch_p_cgg_f": NUMBER,
    },
    "noise": NOISE,
    "noise_85c": NOISE,
    "linear": {
        "integration_s": NUMBER,
        "vcml_v":        NUMBER,
        "reset_v":       NUMBER,
        "sn_cap_f":      NUMBER,
    },
}

GAINS = ("hg", "lg")

# The follower's range ends where its gain falls to this share of its gain at
# the linear reset level, as the column sink leaves saturation.
FOLLOWER_FLOOR = 0.9


class ParameterError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

def _checked(value, schema, where, path):
    if isinstance(schema, dict):
        if not isinstance(value, dict):
            raise ParameterError(f"{path}: {where} is not a table")
        checked = {}
        for key, inner in schema.items():
            name = f"{where}.{key}" if where else key
            if key not in value:
                raise ParameterError(f"{path}: no key {name}")
            checked[key] = _checked(value[key], inner, name, path)
        return checked
    if schema == TEXT:
        if not isinstance(value, str):
            raise ParameterError(f"{path}: {where} is not text ({value!r})")
        return value
    if schema == NUMBERS:
        if not isinstance(value, list) or len(value) < 2:
            raise ParameterError(f"{path}: {where} is not a list of numbers")
        return np.array([_number(item, f"{where}[{index}]", path) for index, item in enumerate(value)])
    return _number(value, where, path)


def _number(value, where, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{path}: {where} is not a number ({value!r})")
    if not math.isfinite(value):
        raise ParameterError(f"{path}: {where} is not finite")
    return float(value)


def load_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such parameter file")
    try:
        raw = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not valid JSON ({error})") from None
    parameters = _checked(raw, SCHEMA, "", path)
    follower = parameters["follower"]
    columns = ("sn_v", "col_v", "col_select_lowered_v", "col_sink_raised_v", "col_m2_shorter_v", "col_m2_longer_v")
    lengths = {len(follower[key]) for key in columns}
    if len(lengths) != 1:
        raise ParameterError(f"{path}: the follower's columns differ in length")
    if np.any(np.diff(follower["sn_v"]) <= 0):
        raise ParameterError(f"{path}: follower.sn_v does not rise")
    if np.any(np.diff(follower["col_v"]) <= 0):
        raise ParameterError(f"{path}: follower.col_v does not rise")
    stage, linear = parameters["stage"], parameters["linear"]
    for where, value in (("pixel.sn_cap_f", parameters["pixel"]["sn_cap_f"]),
                         ("pixel.log_anchor_a", parameters["pixel"]["log_anchor_a"]),
                         ("pixel.m1_spec_current_a", parameters["pixel"]["m1_spec_current_a"]),
                         ("stage.c2_f", parameters["stage"]["c2_f"]),
                         ("follower.length_step_m", follower["length_step_m"]),
                         ("stage.open_loop_gain", parameters["stage"]["open_loop_gain"]),
                         ("levels.integration_s", parameters["levels"]["integration_s"]),
                         ("stage.c2h_f", stage["c2h_f"]),
                         ("stage.c2x_f", stage["c2x_f"]),
                         ("linear.integration_s", linear["integration_s"]),
                         ("linear.sn_cap_f", linear["sn_cap_f"])):
        if value <= 0:
            raise ParameterError(f"{path}: {where} must be positive")
    if stage["input_cap_f"] < 0:
        raise ParameterError(f"{path}: stage.input_cap_f is negative")
    if not follower["sn_v"][0] < linear["reset_v"] < follower["sn_v"][-1]:
        raise ParameterError(f"{path}: linear.reset_v lies outside the follower's table")
    return parameters


# ---------------------------------------------------------------------------
# Physics
# ---------------------------------------------------------------------------

def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def log_slope_at_sn(temp_c):
    """SN's fall per decade with M1's gate fixed, in weak inversion, in V."""
    return thermal_voltage(temp_c) * math.log(10)


def linear_sn(reset_v, current_a, time_s, cap_f):
    return reset_v - current_a * time_s / cap_f


# ---------------------------------------------------------------------------
# M1 in weak and moderate inversion
# ---------------------------------------------------------------------------
# Charge-based EKV law of M1 in saturation, source referred to the bulk:
#
#     I = I_spec (q^2 + q),    (V_P - V_S) / UT = 2 q + ln q
#
# with q the normalised inversion charge at the source. SN falls UT ln 10 (1 + q)
# per decade, so UT ln 10 well below I_spec and steeper above. The ln^2
# interpolation of EKV does not fit M1, because the I_spec that M1's own gms/ID
# gives with it moves by a factor of several hundred between 100 pA and 1 uA
# at typ. With this form it moves by less than 15% from 1 nA to 1 uA at every
# corner.

def inversion_charge(level):
    """q at the source for the inversion level I/I_spec = q^2 + q."""
    level = np.asarray(level, dtype=float)
    return 2 * level / (1 + np.sqrt(1 + 4 * level))


def log_sn(anchor_v, anchor_a, current_a, temp_c, spec_a):
    """SN with M1 carrying current_a, pinned to anchor_v at anchor_a."""
    anchor = inversion_charge(anchor_a / spec_a)
    charge = inversion_charge(np.asarray(current_a, dtype=float) / spec_a)
    return anchor_v - thermal_voltage(temp_c) * (2 * (charge - anchor) + np.log(charge / anchor))


def spec_current(current_a, gms_a_v, temp_c):
    """I_spec from M1's source transconductance at one current, gms UT / I = 1 / (1 + q)."""
    if not (current_a > 0 and gms_a_v > 0):
        raise ParameterError(f"M1's current ({current_a:g} A) and gms ({gms_a_v:g} A/V) must be positive")
    charge = current_a / (gms_a_v * thermal_voltage(temp_c)) - 1
    if not charge > 0:
        raise ParameterError(f"M1 is in weak inversion at {current_a:g} A (gms UT / I = {1 / (1 + charge):.4f}), "
                             "which gives no I_spec")
    return current_a / (charge * charge + charge)


def kick_recovery(depth_v, current_a, time_s, cap_f, temp_c):
    """Depth below the log level left after time_s, from C dv/dt = -I (exp(v/UT) - 1)."""
    ut = thermal_voltage(temp_c)
    decay = np.exp(-time_s * current_a / (cap_f * ut))
    return -ut * np.log(1 - (1 - np.exp(-depth_v / ut)) * decay)


def stage_gain(c1, c2, open_loop_gain):
    """C1/C2 with the loss of an OTA of finite gain, feedback factor C2/(C1 + C2)."""
    return (c1 / c2) / (1 + (c1 + c2) / (c2 * open_loop_gain))


def feedback_gain(c1, feedback, total, open_loop_gain):
    """C1/C_feedback over 1 + 1/(A beta), with beta = C_feedback/total at X."""
    beta = feedback / total
    return (c1 / feedback) / (1 + 1 / (open_loop_gain * beta))


def sample_difference(follower_gain, current_a, time_s, cap_f):
    """S1 - S2 of a linear read, -g I T / C_sn."""
    return -follower_gain * current_a * time_s / cap_f


def delta_reset_noise(cap_f, temp_c):
    """S1 - S2 noise at SN when both samples follow a soft reset, kT/2C each, in V rms."""
    soft_reset = BOLTZMANN * (temp_c + KELVIN) / (2 * cap_f)
    return math.sqrt(2 * soft_reset)


def pelgrom(coefficient, w_um, l_um):
    return coefficient / math.sqrt(w_um * l_um)


def current_factor_sigma(kind, device, length=True):
    """Relative spread of the current factor, without the drawn length's part if length is False."""
    parts = [pelgrom(kind["abeta_um"], device["w_um"], device["l_um"]), kind["dw_m"] / (device["w_um"] * 1e-6)]
    if length:
        parts.append(kind["dl_m"] / (device["l_um"] * 1e-6))
    return rss(parts)


def rss(values):
    return math.sqrt(sum(value * value for value in values))


# ---------------------------------------------------------------------------
# Column
# ---------------------------------------------------------------------------

class Column:
    def __init__(self, parameters):
        self.p = parameters
        self.temp_c = parameters["corner"]["temp_c"]
        follower = parameters["follower"]
        self.sn_table = follower["sn_v"]
        self.col_table = follower["col_v"]
        self.select_table = (follower["col_select_lowered_v"] - follower["col_v"]) / -follower["select_step_v"]
        self.sink_table = (follower["col_sink_raised_v"] - follower["col_v"]) / math.log1p(follower["sink_step"])
        self.length_table = (follower["col_m2_longer_v"] - follower["col_m2_shorter_v"]) / (2 * follower["length_step_m"])
        self.gain_table = np.gradient(self.col_table, self.sn_table)

    # -----------------------------------------------------------------------
    # Sense node
    # -----------------------------------------------------------------------

    def dark_current(self, temp_c=None):
        photodiode = self.p["photodiode"]
        temp_c = self.temp_c if temp_c is None else temp_c
        return photodiode["dark_27c_a"] * 2 ** ((temp_c - 27) / photodiode["dark_doubling_k"])

    def total_current(self, photo_a):
        return np.asarray(photo_a, dtype=float) + self.dark_current()

    def sn_linear(self, photo_a):
        pixel = self.p["pixel"]
        return linear_sn(pixel["reset_v"], self.total_current(photo_a), self.p["levels"]["integration_s"], pixel["sn_cap_f"])

    def sn_log(self, photo_a):
        pixel = self.p["pixel"]
        anchor_a = pixel["log_anchor_a"] + self.dark_current()
        return log_sn(pixel["log_anchor_v"], anchor_a, self.total_current(photo_a), self.temp_c,
                      pixel["m1_spec_current_a"])

    def in_log_region(self, photo_a):
        return self.sn_log(photo_a) > self.sn_linear(photo_a)

    def sn_integrated(self, photo_a):
        """SN at S1 before the select kick: the higher of the two laws."""
        return np.maximum(self.sn_linear(photo_a), self.sn_log(photo_a))

    def sn_s1(self, photo_a, kick_scale=1.0):
        """SN at S1, the select kick taken off and M1 recovering where it conducts."""
        pixel = self.p["pixel"]
        kick = abs(pixel["kick_v"]) * kick_scale
        level = self.sn_integrated(photo_a)
        log_level = self.sn_log(photo_a)
        depth = log_level - (level - kick)
        recovered = log_level - kick_recovery(np.maximum(depth, 1e-12), self.total_current(photo_a),
                                              self.p["levels"]["select_settle_s"], pixel["sn_cap_f"], self.temp_c)
        return np.where(depth > 0, recovered, level - kick)

    def kick_share(self, photo_a):
        """SN's move at S1 per relative change of the select kick, in V."""
        step = 1e-3
        return float(self.sn_s1(photo_a, 1 + step) - self.sn_s1(photo_a)) / step

    # -----------------------------------------------------------------------
    # Follower and sampling stage
    # -----------------------------------------------------------------------

    def _table(self, table, sn_v):
        sn_v = np.asarray(sn_v, dtype=float)
        if np.any(sn_v < self.sn_table[0]) or np.any(sn_v > self.sn_table[-1]):
            raise ParameterError(f"SN level outside the follower's table ({self.sn_table[0]:.3f} V to {self.sn_table[-1]:.3f} V)")
        return np.interp(sn_v, self.sn_table, table)

    def col(self, sn_v):
        return self._table(self.col_table, sn_v)

    def follower_gain(self, sn_v):
        return self._table(self.gain_table, sn_v)

    def test_follower_gain(self):
        levels = self.p["levels"]["test_levels_v"]
        return float(np.polyfit(levels, self.col(levels), 1)[0])

    def stage_gain(self):
        stage = self.p["stage"]
        return stage_gain(stage["c1_f"], stage["c2_f"], stage["open_loop_gain"])

    def test_gain(self):
        return self.test_follower_gain() * self.stage_gain()

    # -----------------------------------------------------------------------
    # Transfer
    # -----------------------------------------------------------------------

    def col_dc(self, photo_a):
        """COL at DC, M1 carrying the photocurrent for ever."""
        return self.col(self.sn_log(photo_a))

    def dc_slope(self, low_a, high_a):
        """Falling COL per decade at DC between two photocurrents, in V."""
        return float((self.col_dc(low_a) - self.col_dc(high_a)) / math.log10(high_a / low_a))

    def col_s1(self, photo_a):
        return self.col(self.sn_s1(photo_a))

    def col_s2(self):
        return float(self.col(self.p["levels"]["vref_v"]))

    def output(self, photo_a):
        levels, stage = self.p["levels"], self.p["stage"]
        return levels["vcm_v"] + self.stage_gain() * (self.col_s1(photo_a) - self.col_s2()) + stage["offset_v"]

    # -----------------------------------------------------------------------
    # Offset terms
    # -----------------------------------------------------------------------

    def offset_terms(self, photo_a):
        """Sigma of each offset term at one photocurrent: (at COL before correction, at OUT after), in V."""
        p, mismatch = self.p, self.p["mismatch"]
        nmos, pmos = mismatch["nmos"], mismatch["pmos"]
        gain = self.stage_gain()
        vref = p["levels"]["vref_v"]
        sn1 = float(self.sn_s1(photo_a))
        follower1, follower2 = float(self.follower_gain(sn1)), float(self.follower_gain(vref))
        select1, select2 = self._table(self.select_table, sn1), self._table(self.select_table, vref)
        sink1, sink2 = self._table(self.sink_table, sn1), self._table(self.sink_table, vref)
        length1, length2 = self._table(self.length_table, sn1), self._table(self.length_table, vref)
        log_region = bool(self.in_log_region(photo_a))
        terms = {}

        # reset device, not cancelled
        m1 = mismatch["m1"]
        sensitivity = p["pixel"]["log_vt_sensitivity" if log_region else "lin_vt_sensitivity"]
        m1_vt = abs(sensitivity) * pelgrom(nmos["avt_v_um"], m1["w_um"], m1["l_um"]) * follower1
        m1_beta = thermal_voltage(self.temp_c) * current_factor_sigma(nmos, m1) * follower1
        terms["m1_threshold"] = (m1_vt, gain * m1_vt)
        terms["m1_current_factor"] = (m1_beta, gain * m1_beta)

        # follower, select and sink, cancelled but for their change between the samples
        m2, m3 = mismatch["m2"], mismatch["m3"]
        m2_vt = pelgrom(nmos["avt_v_um"], m2["w_um"], m2["l_um"])
        m2_beta = current_factor_sigma(nmos, m2, length=False)
        m3_vt = pelgrom(nmos["avt_v_um"], m3["w_um"], m3["l_um"])
        sink_areas = math.sqrt(1 / mismatch["sink_in_um2"] + 1 / mismatch["sink_out_um2"])
        sink = math.hypot(mismatch["sink_gm_id"] * nmos["avt_v_um"], nmos["abeta_um"]) * sink_areas
        terms["m2_threshold"] = (follower1 * m2_vt, gain * abs(follower1 - follower2) * m2_vt)
        terms["m2_current_factor"] = (abs(sink1) * m2_beta, gain * abs(sink1 - sink2) * m2_beta)
        terms["m3_threshold"] = (abs(select1) * m3_vt, gain * abs(select1 - select2) * m3_vt)
        terms["sink"] = (abs(sink1) * sink, gain * abs(sink1 - sink2) * sink)

        # follower length
        # M2 is drawn at the minimum length, where the kit's length spread moves
        # its threshold by roll-off and DIBL. The shift depends on M2's drain
        # voltage, which differs between S1 and S2, so part of it survives the
        # correction. Its share of the current factor is in the table too. The
        # select kick is taken as M2's channel charge, in proportion to its
        # length, and reaches S1 alone because SN is driven at S2.
        kick1 = follower1 * self.kick_share(photo_a) / (m2["l_um"] * 1e-6)
        m2_length = nmos["dl_m"]
        terms["m2_length"] = (abs(length1 + kick1) * m2_length, gain * abs(length1 + kick1 - length2) * m2_length)

        # capacitor ratio on the pedestal S1 - S2
        unit = mismatch["cap_unit"]
        ratio = math.sqrt(2) * mismatch["cmim_area_um"] / math.sqrt(unit["w_um"] * unit["l_um"] * mismatch["cap_units"])
        terms["c1_c2_ratio"] = (0.0, gain * ratio * abs(float(self.col_s1(photo_a)) - self.col_s2()))

        # reference buffer, drawn by S2 alone
        pair, mirror = mismatch["buffer_pair"], mismatch["buffer_mirror"]
        pair_gm_id, mirror_gm_id = mismatch["buffer_pair_gm_id"], mismatch["buffer_mirror_gm_id"]
        buffer = math.sqrt(2) * rss([
            pelgrom(pmos["avt_v_um"], pair["w_um"], pair["l_um"]),
            current_factor_sigma(pmos, pair) / pair_gm_id,
            mirror_gm_id / pair_gm_id * pelgrom(nmos["avt_v_um"], mirror["w_um"], mirror["l_um"]),
            current_factor_sigma(nmos, mirror) / pair_gm_id,
        ])
        terms["reference_buffer"] = (0.0, gain * follower2 * buffer)

        # channel charge of the switches that open onto X and C1
        switch_n, switch_p = mismatch["switch_n"], mismatch["switch_p"]
        charge_n = 0.5 * mismatch["switch_n_cgg_f"] * pelgrom(nmos["avt_v_um"], switch_n["w_um"], switch_n["l_um"])
        charge_p = 0.5 * mismatch["switch_p_cgg_f"] * pelgrom(pmos["avt_v_um"], switch_p["w_um"], switch_p["l_um"])
        terms["switch_charge"] = (0.0, math.sqrt(2) * math.hypot(charge_n, charge_p) / p["stage"]["c2_f"])
        return terms

    def fpn(self, photo_a):
        """Offset FPN before (at COL) and after (at OUT) the correction, in V."""
        terms = self.offset_terms(photo_a).values()
        return rss([raw for raw, _ in terms]), rss([corrected for _, corrected in terms])

    # -----------------------------------------------------------------------
    # Noise
    # -----------------------------------------------------------------------

    def noise_terms(self, section="noise"):
        """Read noise terms at OUT in V rms, at the temperature of that section."""
        noise, stage = self.p[section], self.p["stage"]
        c1, c2, line = stage["c1_f"], stage["c2_f"], stage["column_cap_f"]
        kt = BOLTZMANN * (noise["temp_c"] + KELVIN)
        ratio = c1 / c2
        return {
            "reset_x":  math.sqrt(kt / (c1 + c2)) * (c1 + c2) / c2,
            "phin":     math.sqrt(kt * c1 * line / (c1 + line)) / c2,
            "ota":      noise["ota_v"],
            "follower": math.sqrt(2) * noise["follower_v"] * ratio,
            "flicker":  math.sqrt(noise["flicker_pixel_v2"] * ratio ** 2 + noise["flicker_ota_v2"]),
            "refbus":   noise["refbus_v"] * ratio,
        }

    def read_noise(self, section="noise"):
        return rss(self.noise_terms(section).values())

    def snr_db(self, photo_a):
        """Signal over temporal noise at SN: shot and reset noise, read noise referred back."""
        photo_a = float(photo_a)
        cap = self.p["pixel"]["sn_cap_f"]
        sn1 = float(self.sn_s1(photo_a))
        read_at_sn = self.read_noise() / (self.follower_gain(sn1) * self.stage_gain())
        pixel_noise = BOLTZMANN * (self.temp_c + KELVIN) / (2 * cap)
        if self.in_log_region(photo_a):
            signal = thermal_voltage(self.temp_c)
            noise = math.sqrt(pixel_noise + read_at_sn ** 2)
        else:
            time = self.p["levels"]["integration_s"]
            signal = photo_a * time / cap
            noise = math.sqrt(CHARGE * float(self.total_current(photo_a)) * time / cap ** 2 + pixel_noise + read_at_sn ** 2)
        return 20 * math.log10(signal / noise)

    def knee_current(self):
        """Photocurrent at which the linear and log laws meet at S1."""
        low, high = 1e-15, 1e-3
        for _ in range(200):
            middle = math.sqrt(low * high)
            if self.in_log_region(middle):
                high = middle
            else:
                low = middle
        return math.sqrt(low * high)

    # -----------------------------------------------------------------------
    # Dual-gain linear mode
    # -----------------------------------------------------------------------

    def feedback_cap(self, gain):
        stage = self.p["stage"]
        if gain == "hg":
            return stage["c2h_f"]
        if gain == "lg":
            return stage["c2h_f"] + stage["c2x_f"]
        raise ParameterError(f"no gain {gain!r}; the linear mode reads {' and '.join(GAINS)}")

    def linear_stage_gain(self, gain):
        """C1/C2H (HG) or C1/(C2H + C2X) (LG), each with the OTA's finite gain."""
        stage = self.p["stage"]
        total = stage["c1_f"] + stage["c2h_f"] + stage["c2x_f"] + stage["input_cap_f"]
        return feedback_gain(stage["c1_f"], self.feedback_cap(gain), total, stage["open_loop_gain"])

    def gain_ratio(self):
        return self.linear_stage_gain("hg") / self.linear_stage_gain("lg")

    def linear_swing(self, photo_a):
        """SN's fall from the linear reset level at S1, I T / C_sn."""
        linear = self.p["linear"]
        return float(self.total_current(photo_a)) * linear["integration_s"] / linear["sn_cap_f"]

    def linear_difference(self, photo_a):
        """S1 - S2, the follower's gain taken as its chord over the swing."""
        linear = self.p["linear"]
        reset, swing = linear["reset_v"], self.linear_swing(photo_a)
        if swing > 0:
            follower = float(self.col(reset) - self.col(reset - swing)) / swing
        else:
            follower = float(self.follower_gain(reset))
        return sample_difference(follower, float(self.total_current(photo_a)), linear["integration_s"],
                                 linear["sn_cap_f"])

    def linear_output(self, photo_a, gain):
        return self.p["linear"]["vcml_v"] + self.linear_stage_gain(gain) * self.linear_difference(photo_a)

    def follower_floor(self):
        """Lowest SN that the follower reads in the linear mode."""
        reset = self.p["linear"]["reset_v"]
        limit = FOLLOWER_FLOOR * float(self.follower_gain(reset))
        below = (self.sn_table < reset) & (self.gain_table < limit)
        return float(self.sn_table[below].max()) if below.any() else float(self.sn_table[0])

    def linear_clipped(self, photo_a, gain):
        """True where SN leaves the follower's range or OUT falls below the stage's range."""
        if self.p["linear"]["reset_v"] - self.linear_swing(photo_a) < self.follower_floor():
            return True
        return self.linear_output(photo_a, gain) < self.p["stage"]["out_low_v"]

    def linear_full_scale(self):
        """Largest SN swing that LG reads, to the follower's floor or the low end of OUT."""
        linear, stage = self.p["linear"], self.p["stage"]
        reset = linear["reset_v"]
        lowest_col = float(self.col(reset)) - (linear["vcml_v"] - stage["out_low_v"]) / self.linear_stage_gain("lg")
        lowest_sn = float(np.interp(lowest_col, self.col_table, self.sn_table))
        return reset - max(self.follower_floor(), lowest_sn)

    def linear_noise_terms(self, gain, section="noise"):
        """Read noise terms at OUT in one linear read, in V rms, at the temperature of that section."""
        noise, stage = self.p[section], self.p["stage"]
        c1, line = stage["c1_f"], stage["column_cap_f"]
        feedback = self.feedback_cap(gain)
        total = c1 + stage["c2h_f"] + stage["c2x_f"]
        kt = BOLTZMANN * (noise["temp_c"] + KELVIN)
        ratio = c1 / feedback
        if gain == "hg":
            ota, flicker_ota = noise["ota_hg_v"], noise["flicker_ota_hg_v2"]
        else:
            ota, flicker_ota = noise["ota_v"], noise["flicker_ota_lin_v2"]
        return {
            "reset_x":  math.sqrt(kt * total) / feedback,
            "phin":     math.sqrt(kt * c1 * line / (c1 + line)) / feedback,
            "ota":      ota,
            "follower": math.sqrt(2) * noise["follower_v"] * ratio,
            "flicker":  math.sqrt(noise["flicker_pixel_lin_v2"] * ratio ** 2 + flicker_ota),
        }

    def linear_read_noise(self, gain, section="noise"):
        return rss(self.linear_noise_terms(gain, section).values())

    def linear_read_noise_at_sn(self, gain, sn_v=None, section="noise"):
        """Read noise referred to SN through the stage and the follower's gain at sn_v (the reset level if None)."""
        sn_v = self.p["linear"]["reset_v"] if sn_v is None else sn_v
        return self.linear_read_noise(gain, section) / (float(self.follower_gain(sn_v)) * self.linear_stage_gain(gain))

    def linear_reset_noise(self):
        return delta_reset_noise(self.p["linear"]["sn_cap_f"], self.temp_c)

    def linear_snr_db(self, photo_a, gain):
        """Signal over temporal noise at SN in one linear read, NaN where that read clips."""
        photo_a = float(photo_a)
        if not photo_a > 0:
            raise ParameterError(f"the SNR needs a photocurrent above zero, not {photo_a:g} A")
        if self.linear_clipped(photo_a, gain):
            return math.nan
        linear = self.p["linear"]
        cap, time = linear["sn_cap_f"], linear["integration_s"]
        sn1 = linear["reset_v"] - self.linear_swing(photo_a)
        shot = CHARGE * float(self.total_current(photo_a)) * time / cap ** 2
        noise = math.sqrt(shot + self.linear_reset_noise() ** 2 + self.linear_read_noise_at_sn(gain, sn1) ** 2)
        return 20 * math.log10(photo_a * time / cap / noise)

    def linear_noise_floor(self):
        """Dark temporal noise at SN in an HG read, in V rms."""
        linear = self.p["linear"]
        cap, time = linear["sn_cap_f"], linear["integration_s"]
        shot = CHARGE * self.dark_current() * time / cap ** 2
        return math.sqrt(shot + self.linear_reset_noise() ** 2 + self.linear_read_noise_at_sn("hg") ** 2)

    def linear_dynamic_range_db(self):
        """LG's full scale over HG's dark noise, both at SN; NaN with no swing."""
        full_scale = self.linear_full_scale()
        if not full_scale > 0:
            return math.nan
        return 20 * math.log10(full_scale / self.linear_noise_floor())

    # -----------------------------------------------------------------------
    # Predictions
    # -----------------------------------------------------------------------

    def predictions(self, currents):
        rows = []
        for current in currents:
            raw, corrected = self.fpn(current)
            rows.append({
                "current_a":    float(current),
                "region":       "log" if self.in_log_region(current) else "lin",
                "sn_s1_v":      float(self.sn_s1(current)),
                "col_dc_v":     float(self.col_dc(current)),
                "col_s1_v":     float(self.col_s1(current)),
                "out_v":        float(self.output(current)),
                "fpn_raw_v":    raw,
                "fpn_v":        corrected,
                "snr_db":       self.snr_db(current),
                "snr_hg_db":    self.linear_snr_db(current, "hg"),
                "snr_lg_db":    self.linear_snr_db(current, "lg"),
            })
        return rows


def photocurrents(per_decade=10, low=1e-12, high=1e-6):
    decades = round(math.log10(high / low))
    return low * 10 ** (np.arange(decades * per_decade + 1) / per_decade)


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

# Pixels of the fpn bench: the linear one at 10 pA, the log one at 1 nA
FPN_POINTS = (("lin", 10e-12), ("log", 1e-9))


def plot_curves(corners, folder, fpn=None, fpn_run=None):
    """Transfer, FPN and SNR against photocurrent as small PNGs in folder.

    corners holds (column, transistors) pairs, transistors being the DC
    transfer of the same run (current, SN, COL) or None. fpn holds the fpn
    bench's figures of a sign-off run by row and corner, or None.
    """
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    currents = photocurrents(per_decade=20)
    colours = ["tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple"]
    size = dict(figsize=(6.4, 4.2), dpi=100)
    curves = []
    for (column, transistors), colour in zip(corners, colours):
        corner = column.p["corner"]
        name = f"{corner['name']} ({corner['vdd_v']:g} V, {corner['temp_c']:g} C)"
        curves.append((name, colour, column.predictions(currents), transistors))

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, **size)
    for name, colour, rows, transistors in curves:
        upper.semilogx(currents, [row["col_dc_v"] for row in rows], color=colour, label=f"model, {name}")
        if transistors is not None:
            upper.semilogx(transistors[:, 0], transistors[:, 2], "o", color=colour, markersize=2.5,
                           label=f"transistors, {corner_name(name)}")
        lower.semilogx(currents, [row["out_v"] for row in rows], color=colour, label=f"model, {name}")
    upper.set_ylabel("COL at DC (V)")
    low, high = upper.get_ylim()
    upper.set_ylim(low, high + 0.6 * (high - low))
    upper.set_title("Transfer: model lines, transistor DC points", fontsize=9)
    lower.set_ylabel("OUT after 152.9 us (V)")
    lower.set_xlabel("photocurrent (A)")
    for axes in (upper, lower):
        axes.grid(True, which="both", linewidth=0.3)
    upper.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(folder / "model_transfer.png")
    plt.close(figure)

    figure, axes = plt.subplots(**size)
    for name, colour, rows, _ in curves:
        axes.semilogx(currents, [1e3 * row["fpn_raw_v"] for row in rows], color=colour, linestyle="--",
                      label=f"model, before correction (COL), {corner_name(name)}")
        axes.semilogx(currents, [1e3 * row["fpn_v"] for row in rows], color=colour,
                      label=f"model, after correction (OUT), {corner_name(name)}")
        corner = corner_name(name)
        if fpn is not None:
            for region, current in FPN_POINTS:
                for row, marker in ((f"fpn_{region}", "o"), (f"fpn_{region}_raw", "s")):
                    if corner not in fpn.get(row, {}):
                        raise ParameterError(f"the fpn figures hold no {row} at {corner}")
                    axes.semilogx([current], fpn[row][corner], marker, color=colour, markersize=4,
                                  markerfacecolor="none" if row.endswith("raw") else colour)
    if fpn is not None:
        axes.plot([], [], "o", color="grey", markersize=4, label=f"transistors, corrected (run {fpn_run})")
        axes.plot([], [], "s", color="grey", markersize=4, markerfacecolor="none",
                  label=f"transistors, uncorrected (run {fpn_run})")
    axes.set_xlabel("photocurrent (A)")
    axes.set_ylabel("offset FPN, sigma (mV)")
    axes.set_ylim(bottom=0)
    axes.set_title("Offset FPN: model lines" + (", fpn bench points" if fpn is not None else ""), fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(folder / "model_fpn.png")
    plt.close(figure)

    figure, axes = plt.subplots(**size)
    for name, colour, rows, _ in curves:
        axes.semilogx(currents, [row["snr_db"] for row in rows], color=colour, label=f"lin-log, {name}")
        axes.semilogx(currents, [row["snr_hg_db"] for row in rows], color=colour, linestyle="--")
        axes.semilogx(currents, [row["snr_lg_db"] for row in rows], color=colour, linestyle=":")
    axes.plot([], [], "--", color="grey", label="linear mode, high gain, up to its clipping")
    axes.plot([], [], ":", color="grey", label="linear mode, low gain, up to its full scale")
    axes.set_xlabel("photocurrent (A)")
    axes.set_ylabel("SNR (dB)")
    axes.set_title("SNR from the model, lin-log and the dual-gain linear mode", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(folder / "model_snr.png")
    plt.close(figure)


def corner_name(label):
    return label.split(" ")[0]


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dumrdr.model", description="Predictions of the column model.")
    parser.add_argument("parameters", nargs="+", help="parameter files (JSON) written by the characterisation, one a corner")
    parser.add_argument("--transistors", nargs="+", default=[],
                        help="DC transfer of the transistors for each parameter file: current, SN and COL columns")
    parser.add_argument("--plots", help="folder for the PNG plots")
    parser.add_argument("--fpn", help="spec/values.csv of a sign-off run of the fpn bench, drawn as points")
    parser.add_argument("--fpn-run", default="unnamed", help="name of that run in the plot's legend")
    arguments = parser.parse_args(argv)

    from .readers import InputError, read_columns
    try:
        if arguments.transistors and len(arguments.transistors) != len(arguments.parameters):
            raise ParameterError("give one transistor transfer for each parameter file, or none")
        columns = [Column(load_parameters(path)) for path in arguments.parameters]
        transistors = [read_columns(path, 3) for path in arguments.transistors] or [None] * len(columns)
        tables = [column.predictions(photocurrents()) for column in columns]
        fpn = None
        if arguments.fpn:
            from .results import read_values
            fpn = read_values(arguments.fpn)
        if arguments.plots:
            plot_curves(list(zip(columns, transistors)), arguments.plots, fpn, arguments.fpn_run)
    except (ParameterError, InputError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for column, rows in zip(columns, tables):
        corner = column.p["corner"]
        print(f"# model, {corner['name']}, {corner['vdd_v']:g} V, {corner['temp_c']:g} C")
        print(f"# linear mode: HG/LG {column.gain_ratio():.4f}, dynamic range {column.linear_dynamic_range_db():.1f} dB")
        print(f"{'current_a':>10} {'region':>6} {'out_v':>8} {'fpn_raw_mv':>10} {'fpn_mv':>7} {'snr_db':>7} "
              f"{'snr_hg_db':>9} {'snr_lg_db':>9}")
        for row in rows:
            print(f"{row['current_a']:10.3g} {row['region']:>6} {row['out_v']:8.4f} "
                  f"{1e3 * row['fpn_raw_v']:10.3f} {1e3 * row['fpn_v']:7.3f} {row['snr_db']:7.1f} "
                  f"{decibels(row['snr_hg_db']):>9} {decibels(row['snr_lg_db']):>9}")
    return 0


def decibels(value):
    return "clip" if math.isnan(value) else f"{value:.1f}"


if __name__ == "__main__":
    sys.exit(main())
