# ---------------------------------------------------------------------------
# characterise.py    block characterisation and model at one corner
# ---------------------------------------------------------------------------

import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from .model import Column, ParameterError, load_parameters, log_slope_at_sn, photocurrents, spec_current
from .readers import InputError, read_columns
from .spice import SpiceError

ROOT   = Path(__file__).resolve().parent.parent
DECKS  = ROOT / "benches" / "model"
CELLS  = ROOT / "cells"
PHOTODIODE = ROOT / "benches" / "photodiode.sp"

# ---------------------------------------------------------------------------
# Operating conditions
# ---------------------------------------------------------------------------

VREF          = 1.4
VCM           = 1.0
TEST_RATIOS   = (0.47, 0.52, 0.57)      # rdrbuf ladder taps, of VDD
INTEGRATION   = 152.9e-6
SELECT_SETTLE = 7.3e-6
COLUMN_CAP    = 2e-12
LOG_ANCHOR    = 1e-9
LIN_PIXEL     = 10e-12                  # the fpn bench's two pixels
LOG_PIXEL     = 1e-9

# Linear mode. A frame is 16 rows of 200 steps of 100 ns, RST leaves VDD at
# tick 71 and S1 falls at tick 24 of the next frame: 3153 steps.
VCML               = 2.2
LINEAR_INTEGRATION = 315.3e-6
LINEAR_STEP        = 0.2                # S2 - S1 on COL in the stage run, HG near 1.4 V
LINEAR_PIXEL       = 10e-12

# The photodiode bench model's dark current, a design assumption
DARK_27C      = 1e-15
DARK_DOUBLING = 7.0

# Log slope windows, the first one judged
WINDOW        = (10e-12, 100e-9)
WIDE_WINDOW   = (100e-12, 100e-9)
WEAK_WINDOW   = (10e-12, 10e-9)

# M1 is probed for its I_spec at the top of the window, in moderate inversion.
# Near 1 nA its gms UT / I differs from 1 by 0.5%, too little to read I_spec.
M1_PROBE      = 100e-9

# M2 is shortened and lengthened by about three times the kit's length sigma
LENGTH_STEP   = 10e-9

FAILURES = re.compile(r"^\s*(error\b|error:)|timestep too small|simulation\(s\) aborted|failed!|"
                      r"no such vector|warning from checkvalid|is not available|can't evaluate|"
                      r"unable to open|undefined parameter|interrupted", re.I | re.M)
FIGURE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class CharacteriseError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise CharacteriseError(f"{name} is not set; run this through signoff (signoff sim signoff/dumrdr.toml model)")
    return value


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CharacteriseError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise CharacteriseError(f"{where} is not finite")
    return value


def kit_mismatch():
    """Pelgrom coefficients of sg13_hv and cap_cmim from the kit's mismatch cards."""
    folder = Path(environment("PDK_ROOT"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
    mos_file, cap_file = folder / "sg13g2_moshv_mismatch.lib", folder / "capacitors_mod_mismatch.lib"
    for path in (mos_file, cap_file):
        if not path.is_file():
            raise CharacteriseError(f"{path}: the kit's mismatch card is missing")

    cards = dict(re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*(\S+)", mos_file.read_text()))
    kinds = {}
    for kind in ("nmos", "pmos"):
        values = {}
        for key, card in (("avt_v_um", "delvto"), ("abeta_um", "factuo"), ("dw_m", "dw"), ("dl_m", "dl")):
            name = f"sg13g2_hv_{kind}_{card}_mm"
            if name not in cards:
                raise CharacteriseError(f"{mos_file}: no {name}")
            values[key] = number(cards[name], name)
        kinds[kind] = values

    # cap_cmim scales each instance by 1 + (agauss(1, sigma) - 1)/sqrt(W L in um2)
    found = re.search(r"(?m)^\.param\s+cap_carea_mm\s*=\s*'agauss\(1,\s*([0-9.eE+-]+)", cap_file.read_text())
    if not found:
        raise CharacteriseError(f"{cap_file}: no cap_carea_mm for cap_cmim")
    return kinds, number(found[1], "cap_carea_mm")


def cell_devices(cell):
    """Drawn sizes of one cell's devices in um, by instance name."""
    path = CELLS / f"{cell}.sp"
    if not path.is_file():
        raise CharacteriseError(f"{path}: no such cell")
    devices = {}
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        sizes = dict(re.findall(r"(?i)\b(w|l)=([0-9.]+)u\b", " ".join(words)))
        if "w" in sizes and "l" in sizes:
            devices[words[0].lower()] = {"w_um": float(sizes["w"]), "l_um": float(sizes["l"])}
    return devices


def device(devices, name, cell):
    if name not in devices:
        raise CharacteriseError(f"cells/{cell}.sp: no device {name}")
    return devices[name]


def area(size):
    return size["w_um"] * size["l_um"]


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def compose(name, header, netlist, params=None, extra=""):
    """A model deck with the corner's header and netlist put in, and its params set."""
    text = (DECKS / f"{name}.sp").read_text()
    lines = text.splitlines()
    includes = {".include header.spice": f'.include "{header}"\n{extra}'.rstrip(),
                ".include cells.spice": f'.include "{netlist}"',
                ".include ../photodiode.sp": f'.include "{PHOTODIODE}"'}
    lines = [includes.get(line.strip(), line) for line in lines]
    text = "\n".join(lines) + "\n"
    for key, value in (params or {}).items():
        text, count = re.subn(rf"(?m)^\.param\s+{key}\s*=.*$", f".param {key} = {value!r}", text)
        if count != 1:
            raise CharacteriseError(f"benches/model/{name}.sp: no single .param {key}")
    return text


def simulate(name, folder, header, netlist, params=None, extra=""):
    """Run one model deck in its own folder; return its printed figures."""
    return run_deck(name, folder, compose(name, header, netlist, params, extra))


def run_deck(name, folder, text):
    """Run a deck's text in its own folder; return its printed figures."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(text)
    started = time.monotonic()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    print(f"{name}: {time.monotonic() - started:.1f} s in {folder}", file=sys.stderr)
    failure = FAILURES.search(log)
    if done.returncode != 0 or failure:
        cause = failure[0].strip() if failure else f"exit code {done.returncode}"
        raise SpiceError(f"ngspice run {name} failed ({cause}); see {folder}/run.log")
    return {key: float(value) for key, value in FIGURE.findall(log)}


def expect(figures, names, run):
    missing = [name for name in names if name not in figures]
    if missing:
        raise CharacteriseError(f"ngspice run {run} printed no {', '.join(missing)}")
    for name in names:
        if not math.isfinite(figures[name]):
            raise CharacteriseError(f"ngspice run {run}: {name} is not finite")
    return [figures[name] for name in names]


# ---------------------------------------------------------------------------
# Characterisation
# ---------------------------------------------------------------------------

def characterise(work, header, netlist, corner, vdd, temp_c):
    kinds, cmim = kit_mismatch()
    pixel_cells = cell_devices("pixel")
    sink_cells = cell_devices("colload")
    buffer_cells = cell_devices("rdrbuf")
    stage_cells = cell_devices("dssample")
    checks = {}

    # follower curves and the log anchor
    gate_step, select_step, sink_step = 0.02, 0.02, 0.01
    m2, m3 = device(pixel_cells, "xm2", "pixel"), device(pixel_cells, "xm3", "pixel")
    steps = {"gate_step": gate_step, "sel_step": select_step, "sink_step": sink_step, "length_step": LENGTH_STEP,
             "m2_w": m2["w_um"] * 1e-6, "m2_l": m2["l_um"] * 1e-6, "m3_w": m3["w_um"] * 1e-6, "m3_l": m3["l_um"] * 1e-6}
    figures = simulate("dc", work / "dc", header, netlist, steps)
    anchor, shifted = expect(figures, ["log_anchor_v", "log_gate_shifted_v"], "dc")
    table = read_columns(work / "dc" / "follower.txt", 10)
    if not all(np.array_equal(table[:, 0], table[:, column]) for column in (2, 4, 6, 8)):
        raise CharacteriseError(f"{work}/dc/follower.txt: the five sweeps differ")

    # soft reset, kick and sense-node capacitance
    figures = simulate("pixel", work / "pixel", header, netlist, {"gate_step": gate_step})
    reset, s1_lin, kick, gate_shift, residual, cap, reset_linear, cap_linear = expect(
        figures, ["reset_v", "s1_lin_v", "kick_v", "gate_shift_v", "residual_v", "sn_cap_f",
                  "reset_lin_v", "sn_cap_lin_f"], "pixel")
    checks["s1_lin_sim_v"] = s1_lin
    checks["residual_100p_sim_v"] = residual

    # single devices, M1 at its drawn size
    m1 = device(pixel_cells, "xm1", "pixel")
    probe = {"m1_w": m1["w_um"] * 1e-6, "m1_l": m1["l_um"] * 1e-6, "m1_current": M1_PROBE}
    figures = simulate("devices", work / "devices", header, netlist, probe)
    sink_gm, sink_id, cgg_n, cgg_p, m1_id, m1_gms = expect(
        figures, ["sink_gm_a_v", "sink_id_a", "switch_n_cgg_f", "switch_p_cgg_f", "m1_id_a", "m1_gms_a_v"], "devices")
    if abs(m1_id / M1_PROBE - 1) > 1e-3:
        raise CharacteriseError(f"M1 alone carries {m1_id:g} A, not the {M1_PROBE:g} A asked")
    m1_spec = spec_current(m1_id, m1_gms, temp_c)

    # sampling stage at the column's own levels, in lin-log and linear reads
    sn, col = table[:, 0], table[:, 1]
    levels = [ratio * vdd for ratio in TEST_RATIOS]
    stage_levels = {"vcml_level": VCML,
                    "s2_level": float(np.interp(VREF, sn, col)),
                    "s1_low": float(np.interp(levels[0], sn, col)),
                    "s1_high": float(np.interp(levels[-1], sn, col)),
                    "s2_linear": float(np.interp(reset_linear, sn, col)),
                    "lin_step": LINEAR_STEP}
    figures = simulate("stage", work / "stage", header, netlist, stage_levels)
    gain_sim, offset, gain_hg_sim, gain_lg_sim = expect(
        figures, ["stage_gain_sim", "stage_offset_v", "stage_gain_hg_sim", "stage_gain_lg_sim"], "stage")
    # A stage that gives no LG change has no ratio, which the figures leave
    # out instead of stopping the run
    ratio_sim = gain_hg_sim / gain_lg_sim if gain_hg_sim > 0 and gain_lg_sim > 0 else math.nan
    checks.update(stage_gain_sim=gain_sim, stage_gain_hg_sim=gain_hg_sim, stage_gain_lg_sim=gain_lg_sim,
                  gain_ratio_sim=ratio_sim)

    # capacitors, OTA gain and output range of the stage
    figures = simulate("probes", work / "probes", header, netlist, {"vcml_level": VCML})
    c1, c2, c2h, c2x, input_cap, open_loop, out_low = expect(
        figures, ["c1_f", "c2_f", "c2h_f", "c2x_f", "input_cap_f", "open_loop_gain", "range_low_v"], "probes")

    # noise terms at the corner and at 85 C
    noise = {}
    for section, extra in (("noise", ""), ("noise_85c", ".temp 85")):
        figures = simulate("noise", work / section, header, netlist, {"vcml_level": VCML}, extra=extra)
        names = ["temperature_c", "follower_v", "ota_v", "flicker_pixel_v2", "flicker_ota_v2", "refbus_noise_v",
                 "buffer_pair_gm_a_v", "buffer_pair_id_a", "buffer_mirror_gm_a_v", "buffer_mirror_id_a",
                 "ota_hg_v", "flicker_pixel_lin_v2", "flicker_ota_lin_v2", "flicker_ota_hg_v2"]
        values = dict(zip(names, expect(figures, names, section)))
        noise[section] = {"temp_c": values["temperature_c"], "follower_v": values["follower_v"],
                          "ota_v": values["ota_v"], "flicker_pixel_v2": values["flicker_pixel_v2"],
                          "flicker_ota_v2": values["flicker_ota_v2"], "refbus_v": values["refbus_noise_v"],
                          "ota_hg_v": values["ota_hg_v"], "flicker_pixel_lin_v2": values["flicker_pixel_lin_v2"],
                          "flicker_ota_lin_v2": values["flicker_ota_lin_v2"],
                          "flicker_ota_hg_v2": values["flicker_ota_hg_v2"]}
        if section == "noise":
            buffer = values
    if abs(noise["noise"]["temp_c"] - temp_c) > 0.01 or abs(noise["noise_85c"]["temp_c"] - 85) > 0.01:
        raise CharacteriseError("the noise runs did not run at the temperatures asked")

    return {
        "corner": {"name": corner, "vdd_v": vdd, "temp_c": temp_c},
        "levels": {"vref_v": VREF, "vcm_v": VCM, "test_levels_v": levels,
                   "integration_s": INTEGRATION, "select_settle_s": SELECT_SETTLE},
        "photodiode": {"dark_27c_a": DARK_27C, "dark_doubling_k": DARK_DOUBLING},
        "pixel": {
            "reset_v": reset,
            "sn_cap_f": cap,
            "kick_v": kick,
            "log_anchor_a": LOG_ANCHOR,
            "log_anchor_v": anchor,
            "lin_vt_sensitivity": gate_shift / gate_step,
            "log_vt_sensitivity": (shifted - anchor) / gate_step,
            "m1_spec_current_a": m1_spec,
        },
        "follower": {
            "sn_v": table[:, 0].tolist(),
            "col_v": table[:, 1].tolist(),
            "col_select_lowered_v": table[:, 3].tolist(),
            "col_sink_raised_v": table[:, 5].tolist(),
            "col_m2_shorter_v": table[:, 7].tolist(),
            "col_m2_longer_v": table[:, 9].tolist(),
            "select_step_v": select_step,
            "sink_step": sink_step,
            "length_step_m": LENGTH_STEP,
        },
        "stage": {"c1_f": c1, "c2_f": c2, "column_cap_f": COLUMN_CAP, "open_loop_gain": open_loop, "offset_v": offset,
                  "c2h_f": c2h, "c2x_f": c2x, "input_cap_f": input_cap, "out_low_v": out_low},
        "mismatch": {
            "nmos": kinds["nmos"],
            "pmos": kinds["pmos"],
            "cmim_area_um": cmim,
            "m1": m1,
            "m2": m2,
            "m3": m3,
            "sink_in_um2": area(device(sink_cells, "xmbi", "colload")),
            "sink_out_um2": area(device(sink_cells, "xmbo1", "colload")) + area(device(sink_cells, "xmbo2", "colload")),
            "sink_gm_id": sink_gm / sink_id,
            "buffer_pair": device(buffer_cells, "xminp", "rdrbuf"),
            "buffer_mirror": device(buffer_cells, "xmmo", "rdrbuf"),
            "buffer_pair_gm_id": buffer["buffer_pair_gm_a_v"] / buffer["buffer_pair_id_a"],
            "buffer_mirror_gm_id": buffer["buffer_mirror_gm_a_v"] / buffer["buffer_mirror_id_a"],
            "cap_unit": device(stage_cells, "xc1a", "dssample"),
            "cap_units": float(sum(name.startswith("xc1") for name in stage_cells)),
            "switch_n": device(stage_cells, "xsnn", "dssample"),
            "switch_p": device(stage_cells, "xsnp", "dssample"),
            "switch_n_cgg_f": cgg_n,
            "switch_p_cgg_f": cgg_p,
        },
        "noise": noise["noise"],
        "noise_85c": noise["noise_85c"],
        "linear": {"integration_s": LINEAR_INTEGRATION, "vcml_v": VCML, "reset_v": reset_linear,
                   "sn_cap_f": cap_linear},
    }, checks


# ---------------------------------------------------------------------------
# Model against transistors
# ---------------------------------------------------------------------------

def transistor_slope(transfer, low, high):
    current, col = transfer[:, 0], transfer[:, 2]
    points = [int(np.argmin(abs(np.log10(current / target)))) for target in (low, high)]
    for point, target in zip(points, (low, high)):
        if abs(math.log10(current[point] / target)) > 1e-3:
            raise CharacteriseError(f"the transistor sweep has no point at {target:g} A")
    return (col[points[0]] - col[points[1]]) / math.log10(high / low)


def figures(column, transfer, checks):
    model_slope = column.dc_slope(*WINDOW)
    dc_slope = transistor_slope(transfer, *WINDOW)
    wide_error = column.dc_slope(*WIDE_WINDOW) - transistor_slope(transfer, *WIDE_WINDOW)
    weak_error = column.dc_slope(*WEAK_WINDOW) - transistor_slope(transfer, *WEAK_WINDOW)
    lin_raw, lin = column.fpn(LIN_PIXEL)
    log_raw, log = column.fpn(LOG_PIXEL)
    lin_length_raw, lin_length = column.offset_terms(LIN_PIXEL)["m2_length"]
    log_length_raw, log_length = column.offset_terms(LOG_PIXEL)["m2_length"]
    vref = column.p["levels"]["vref_v"]
    linear = column.p["linear"]
    ratio, ratio_sim = column.gain_ratio(), checks["gain_ratio_sim"]
    compared = {} if math.isnan(ratio_sim) else {"gain_ratio_sim": ratio_sim,
                                                  "ratio_error_pct": 100 * abs(ratio / ratio_sim - 1)}
    snr_hg, snr_lg = column.linear_snr_db(LINEAR_PIXEL, "hg"), column.linear_snr_db(LINEAR_PIXEL, "lg")
    # A read that clips has no SNR. It is flagged instead of stopping the
    # run, so that a broken stage still reaches the rows as low figures.
    range_db = column.linear_dynamic_range_db()
    clips = math.isnan(snr_hg) or math.isnan(snr_lg) or math.isnan(range_db)
    snr = {} if clips else {"snr_hg_db": snr_hg, "snr_lg_db": snr_lg, "dynamic_range_lin_db": range_db}
    return snr | compared | {
        "linear_read_clips":        float(clips),
        "slope_error_mv_dec":       1e3 * abs(model_slope - dc_slope),
        "model_slope_mv_dec":       1e3 * model_slope,
        "dc_slope_mv_dec":          1e3 * dc_slope,
        "sn_slope_mv_dec":          1e3 * log_slope_at_sn(column.temp_c),
        "slope_error_wide_mv_dec":  1e3 * abs(wide_error),
        "slope_error_weak_mv_dec":  1e3 * abs(weak_error),
        "m1_spec_current_na":       1e9 * column.p["pixel"]["m1_spec_current_a"],
        "follower_gain":            column.test_follower_gain(),
        "follower_gain_s1":         float(column.follower_gain(column.sn_s1(LIN_PIXEL))),
        "follower_gain_s2":         float(column.follower_gain(vref)),
        "stage_gain":               column.stage_gain(),
        "stage_gain_sim":           checks["stage_gain_sim"],
        "gain":                     column.test_gain(),
        "fpn_lin_mv":               1e3 * lin,
        "fpn_log_mv":               1e3 * log,
        "fpn_lin_raw_mv":           1e3 * lin_raw,
        "fpn_log_raw_mv":           1e3 * log_raw,
        "fpn_m2_length_lin_mv":     1e3 * lin_length,
        "fpn_m2_length_log_mv":     1e3 * log_length,
        "fpn_m2_length_lin_raw_mv": 1e3 * lin_length_raw,
        "fpn_m2_length_log_raw_mv": 1e3 * log_length_raw,
        "read_noise_uv":            1e6 * column.read_noise("noise"),
        "read_noise_85c_uv":        1e6 * column.read_noise("noise_85c"),
        "reset_level_v":            column.p["pixel"]["reset_v"],
        "sn_cap_ff":                1e15 * column.p["pixel"]["sn_cap_f"],
        "kick_mv":                  1e3 * column.p["pixel"]["kick_v"],
        "dark_current_fa":          1e15 * column.dark_current(),
        "knee_pa":                  1e12 * column.knee_current(),
        "s1_lin_error_mv":          1e3 * (float(column.sn_integrated(LIN_PIXEL)) - checks["s1_lin_sim_v"]),
        "residual_100p_mv":         1e3 * float(column.sn_s1(100e-12) - column.sn_integrated(100e-12)),
        "residual_100p_sim_mv":     1e3 * checks["residual_100p_sim_v"],
        "snr_lin_db":               column.snr_db(LIN_PIXEL),
        "snr_log_db":               column.snr_db(LOG_PIXEL),
        "gain_ratio":               ratio,
        "stage_gain_hg":            column.linear_stage_gain("hg"),
        "stage_gain_hg_sim":        checks["stage_gain_hg_sim"],
        "stage_gain_lg":            column.linear_stage_gain("lg"),
        "stage_gain_lg_sim":        checks["stage_gain_lg_sim"],
        "reset_level_lin_v":        linear["reset_v"],
        "sn_cap_lin_ff":            1e15 * linear["sn_cap_f"],
        "out_range_low_v":          column.p["stage"]["out_low_v"],
        "reset_noise_lin_uv":       1e6 * column.linear_reset_noise(),
        "read_noise_hg_sn_uv":      1e6 * column.linear_read_noise_at_sn("hg"),
        "read_noise_lg_sn_uv":      1e6 * column.linear_read_noise_at_sn("lg"),
        "full_scale_lin_v":         column.linear_full_scale(),
    }


def write_terms(column, path):
    """Offset terms of the fpn bench's two pixels, in mV."""
    lin, log = column.offset_terms(LIN_PIXEL), column.offset_terms(LOG_PIXEL)
    lines = ["term,lin_raw_mv,lin_mv,log_raw_mv,log_mv"]
    for name in lin:
        lines.append(",".join([name] + [f"{1e3 * value:.4f}" for value in (*lin[name], *log[name])]))
    path.write_text("\n".join(lines) + "\n")


def write_predictions(column, path):
    rows = column.predictions(photocurrents())
    names = list(rows[0])
    lines = [",".join(names)] + [",".join(str(row[name]) for name in names) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    started = time.monotonic()
    try:
        work = Path(environment("SIGNOFF_DIR"))
        header, netlist = Path(environment("SIGNOFF_HEADER")), Path(environment("SIGNOFF_NETLIST"))
        for path in (header, netlist):
            if not path.is_file():
                raise CharacteriseError(f"{path}: no such file")
        corner = environment("SIGNOFF_CORNER")
        vdd = number(environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
        temp_c = number(environment("SIGNOFF_TEMP"), "SIGNOFF_TEMP")

        parameters, checks = characterise(work, header, netlist, corner, vdd, temp_c)
        (work / "params.json").write_text(json.dumps(parameters, indent=1) + "\n")
        simulate("transfer", work / "transfer", header, netlist)
        transfer = read_columns(work / "transfer" / "transfer.txt", 3)

        column = Column(load_parameters(work / "params.json"))
        results = figures(column, transfer, checks)
        write_predictions(column, work / "predictions.csv")
        write_terms(column, work / "offset_terms.csv")
    except (CharacteriseError, SpiceError, ParameterError, InputError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"model_run_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
