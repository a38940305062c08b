#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py    OpenROAD flow and routed checks of the sequencer
# ---------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
import time

ROOT     = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW_DIR = os.path.join(ROOT, "flow")
DESIGN   = "sequencer"
PLATFORM = "ihp-sg13g2"
CORES    = 2

PDK_ROOT   = os.environ.get("PDK_ROOT", "")
KIT_LIB    = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib")
KIT_RCX    = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/librelane/openrcx")

# Slow is timed with the kit's largest wire RC and fast with its smallest
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", "ihp-sg13g2.max.magic.rules"),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", "ihp-sg13g2.min.magic.rules"),
}

FLOW_FOLDERS = ("logs", "objects", "reports", "results")


class FlowError(Exception):
    pass


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def run(command, log, cwd, env):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        with open(log) as stream:
            tail = stream.readlines()[-25:]
        sys.stderr.write("".join(tail))
        raise FlowError(f"{command[0]} stopped with exit code {result.returncode}, see {log}")


def need(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path} is missing")
    return path


def read_pairs(path):
    pairs = {}
    with open(need(path)) as stream:
        for line in stream:
            fields = line.split()
            if len(fields) == 2:
                pairs[fields[0]] = fields[1]
    return pairs


def number(pairs, key, source, kind=float):
    try:
        value = kind(pairs[key])
    except (KeyError, ValueError):
        raise FlowError(f"no readable {key} in {source}")
    if kind is float and not abs(value) < 1e6:
        raise FlowError(f"{key} = {value} in {source}, so nothing was timed")
    return value


# ---------------------------------------------------------------------------
# Flow stages
# ---------------------------------------------------------------------------

def flow(work, env):
    for folder in FLOW_FOLDERS:
        shutil.rmtree(os.path.join(work, folder), ignore_errors=True)
    command = ["make", "-f", os.path.join(env["FLOW_HOME"], "Makefile"),
               f"DESIGN_CONFIG={os.path.join(FLOW_DIR, 'config.mk')}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}", "finish"]
    run(command, os.path.join(work, "flow.log"), work, env)


def route_violations(reports, logs):
    with open(need(os.path.join(logs, "5_2_route.log"))) as stream:
        counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", stream.read())
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    with open(need(os.path.join(reports, "5_route_drc.rpt"))) as stream:
        listed = stream.read().count("violation type:")
    return max(int(counts[-1]), listed)


# The flow's KLayout deck is run without its density rules, because density
# and fill are judged on the whole chip after its fill, not on one block.
def layout_rules(work, gds, env):
    deck = os.path.join(env["FLOW_HOME"], "platforms", PLATFORM, "drc", "sg13g2_minimal.lydrc")
    database = os.path.join(work, "drc", f"{DESIGN}.lyrdb")
    os.makedirs(os.path.dirname(database), exist_ok=True)
    if os.path.exists(database):
        os.remove(database)
    command = ["klayout", "-b", "-r", need(deck), "-rd", f"in_gds={gds}",
               "-rd", f"report_file={database}", "-rd", "densityRules=false", "-rd", "threads=1"]
    log = os.path.join(work, "drc", "klayout.log")
    run(command, log, work, env)
    with open(log) as stream:
        totals = re.findall(r"Number of DRC errors: (\d+)", stream.read())
    if not totals:
        raise FlowError(f"KLayout's DRC gave no error count, see {log}")
    with open(need(database)) as stream:
        markers = len(re.findall(r"<item>", stream.read()))
    return max(int(totals[-1]), markers)


def corner_timing(work, corner, odb, env):
    liberty, rules = CORNERS[corner]
    folder = os.path.join(work, "timing")
    os.makedirs(folder, exist_ok=True)
    spef = os.path.join(folder, f"{corner}.spef")
    report = os.path.join(folder, f"{corner}.txt")
    for path in (spef, report):
        if os.path.exists(path):
            os.remove(path)
    corner_env = dict(env,
                      LIBERTY=need(os.path.join(KIT_LIB, liberty)),
                      RCX_RULES=need(os.path.join(KIT_RCX, rules)),
                      FINAL_ODB=odb,
                      SEQUENCER_SDC=os.path.join(FLOW_DIR, "constraint.sdc"),
                      CORNER_SPEF=spef,
                      CORNER_REPORT=report)
    command = ["openroad", "-exit", "-no_init", "-threads", str(CORES), os.path.join(FLOW_DIR, "timing.tcl")]
    run(command, os.path.join(folder, f"{corner}.log"), work, corner_env)

    pairs = read_pairs(report)
    with open(need(spef)) as stream:
        annotated = sum(1 for line in stream if line.startswith("*D_NET"))
    connected = number(pairs, "connected_nets", report, int)
    if annotated < connected:
        raise FlowError(f"{corner}: {annotated} nets in the SPEF for {connected} connected nets")
    return pairs


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    default_work = os.path.join(signoff_dir, "flow") if signoff_dir else os.path.join(ROOT, "build", "flow")
    parser = argparse.ArgumentParser(description="Run the OpenROAD flow on the sequencer and time it at slow and fast.")
    parser.add_argument("--work", default=default_work, help=f"work folder (default {default_work})")
    arguments = parser.parse_args()
    work = os.path.abspath(arguments.work)

    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    os.makedirs(work, exist_ok=True)

    # Yosys's abc needs a writable TMPDIR
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(CORES))
    start = time.monotonic()

    flow(work, env)
    base = os.path.join(PLATFORM, DESIGN, "base")
    results = os.path.join(work, "results", base)
    reports = os.path.join(work, "reports", base)
    logs = os.path.join(work, "logs", base)
    odb = need(os.path.join(results, "6_final.odb"))
    gds = need(os.path.join(results, "6_final.gds"))

    timing = {corner: corner_timing(work, corner, odb, env) for corner in CORNERS}
    routing = route_violations(reports, logs)
    antennas = max(number(pairs, "antenna_nets", corner, int) for corner, pairs in timing.items())
    rules = layout_rules(work, gds, env)
    minutes = (time.monotonic() - start) / 60

    # Figures
    slow = timing["slow"]
    setup = {corner: number(pairs, "setup_slack_ns", corner) for corner, pairs in timing.items()}
    hold = {corner: number(pairs, "hold_slack_ns", corner) for corner, pairs in timing.items()}
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.3f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.3f}")
    print(f"route_violations = {routing}")
    print(f"antenna_violations = {antennas}")
    print(f"klayout_violations = {rules}")
    print(f"die_width_um = {number(slow, 'die_width_um', 'slow'):.2f}")
    print(f"die_height_um = {number(slow, 'die_height_um', 'slow'):.2f}")
    print(f"cells = {number(slow, 'cells', 'slow', int)}")
    print(f"registers = {number(slow, 'registers', 'slow', int)}")
    print(f"cell_area_um2 = {number(slow, 'cell_area_um2', 'slow'):.0f}")
    print(f"run_minutes = {minutes:.1f}")
    print(f"setup_slack_ns = {min(setup.values()):.3f}")
    print(f"hold_slack_ns = {min(hold.values()):.3f}")
    print(f"violations = {routing + antennas + rules}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
