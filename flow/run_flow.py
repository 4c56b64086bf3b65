#!/usr/bin/env python3
"""Controller through the stock flow"""

import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import flow_measure  # noqa: E402
from spice_run import cpu_minutes  # noqa: E402

FLOW_DIR = os.path.join(ROOT, "flow")
WORK = os.path.join(ROOT, "build", "flow")
DESIGN = os.path.join("sky130hd", "reuna_ctrl", "base")
RESULTS = os.path.join(WORK, "results", DESIGN)
REPORTS = os.path.join(WORK, "reports", DESIGN)
LOGS = os.path.join(WORK, "logs", DESIGN)
FLOW_MINUTES = 25
STA_MINUTES = 5

LIB_DIR = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
CORNER_LIBS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "typical": "sky130_fd_sc_hd__tt_025C_1v80.lib",
}


def fail(message):
    print(f"flow: FAILED: {message}", flush=True)
    sys.exit(1)


def read(path):
    if not os.path.isfile(path):
        fail(f"missing {os.path.relpath(path, ROOT)}")
    with open(path) as handle:
        return handle.read()


def run_flow():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isdir(flow_home):
        fail("FLOW_HOME is not set to the flow")

    # Start from empty work folders
    for folder in ("logs", "results", "reports", "objects"):
        shutil.rmtree(os.path.join(WORK, folder), ignore_errors=True)
    os.makedirs(WORK, exist_ok=True)

    # Run every step to the final GDS
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW_DIR}/config.mk",
               f"WORK_HOME={WORK}", "finish"]
    start = time.time()
    log_path = os.path.join(WORK, "flow.log")
    print(f"flow: running ORFS, log in {os.path.relpath(log_path, ROOT)}", flush=True)
    stages_seen = set()
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, errors="replace", start_new_session=True)
        for line in process.stdout:
            log.write(line)
            if time.time() - start > FLOW_MINUTES * 60:
                os.killpg(process.pid, 9)
                process.wait()
                fail(f"the flow ran over {FLOW_MINUTES} minutes")
            for stage in re.findall(r"(?:/|^Running \S+, stage )(\d_\d_[a-z_]+)\b", line):
                if stage not in stages_seen:
                    stages_seen.add(stage)
                    print(f"flow: {time.time() - start:6.0f} s  {stage}", flush=True)
        code = process.wait()
    if code != 0:
        fail(f"make exited with {code}, see {os.path.relpath(log_path, ROOT)}")
    print(f"flow: finished in {(time.time() - start) / 60:.1f} min", flush=True)

    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not os.path.isfile(os.path.join(RESULTS, name)):
            fail(f"the flow left no {name}")


def run_sta(corner):
    env = dict(os.environ, FLOW_RESULTS=RESULTS, FLOW_REPORTS=REPORTS, FLOW_CORNER=corner,
               FLOW_LIB=os.path.join(LIB_DIR, CORNER_LIBS[corner]),
               FLOW_SDC=os.path.join(FLOW_DIR, "reuna_ctrl.sdc"))
    if not os.path.isfile(env["FLOW_LIB"]):
        fail(f"missing Liberty {env['FLOW_LIB']}")
    print(f"flow: timing at the {corner} corner", flush=True)
    try:
        result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1",
                                 os.path.join(FLOW_DIR, "sta.tcl")],
                                env=env, capture_output=True, text=True, errors="replace",
                                timeout=STA_MINUTES * 60)
    except subprocess.TimeoutExpired:
        fail(f"timing at the {corner} corner ran over {STA_MINUTES} minutes")
    log_path = os.path.join(REPORTS, f"sta_{corner}.log")
    with open(log_path, "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\[ERROR", result.stdout, re.M):
        fail(f"timing at the {corner} corner failed, see {os.path.relpath(log_path, ROOT)}")
    return result.stdout


def main():
    started = time.time()
    run_flow()

    # Time each corner alone
    try:
        reports = {corner: run_sta(corner) for corner in CORNER_LIBS}
        timing = {corner: flow_measure.parse_sta(text) for corner, text in reports.items()}
        power_w = flow_measure.parse_power(reports["typical"])
        violations = flow_measure.route_violations(
            read(os.path.join(LOGS, "5_2_route.json")),
            read(os.path.join(REPORTS, "5_route_drc.rpt")))
        constraint_warnings = sum(
            flow_measure.count_check_setup(read(os.path.join(REPORTS, f"sta_{corner}_check.rpt")))
            for corner in CORNER_LIBS)
    except flow_measure.ReportError as error:
        fail(str(error))

    # Print the figures
    for corner in ("slow", "fast"):
        sta = timing[corner]
        print(f"setup_slack_{corner}_ns = {sta['worst_setup_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {sta['worst_hold_ns']:.4f}")
        print(f"timing_violations_{corner} = {sta['setup_violations'] + sta['hold_violations']:.0f}")
        print(f"slack_{corner}_ns = {flow_measure.worst_slack(sta):.4f}")
    design = timing["typical"]
    print(f"route_violations = {violations}")
    print(f"constraint_warnings = {constraint_warnings}")
    print(f"cell_count = {design['cell_count']:.0f}")
    print(f"cell_area_um2 = {design['cell_area_um2']:.1f}")
    print(f"core_area_um2 = {design['core_area_um2']:.1f}")
    print(f"power_mw = {power_w * 1e3:.4f}")
    print(f"bench_minutes = {(time.time() - started) / 60:.3f}")
    print(f"cpu_minutes = {cpu_minutes():.3f}")


if __name__ == "__main__":
    main()
