#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
STAGE = os.path.join("sky130hd", "cam_seq", "base")
CORNERS = ("slow", "fast")
TIME_LIMIT_S = 1500


class FlowError(Exception):
    pass


def read_slacks(text):
    slacks = {}
    corner = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("corner "):
            corner = line.split()[1]
            slacks[corner] = {}
        elif line.startswith("worst slack"):
            match = re.fullmatch(r"worst slack (max|min) (-?\d+(?:\.\d+)?(?:e[-+]?\d+)?)", line)
            if match is None or corner is None:
                raise FlowError(f"garbled slack line: {line!r}")
            slacks[corner]["setup" if match.group(1) == "max" else "hold"] = float(match.group(2))
    for name in CORNERS:
        if set(slacks.get(name, {})) != {"setup", "hold"}:
            raise FlowError(f"setup and hold slack missing for corner {name}")
    return slacks


def worst_slacks(slacks):
    setup = min(slacks[name]["setup"] for name in CORNERS)
    hold = min(slacks[name]["hold"] for name in CORNERS)
    return setup, hold


def count_route_violations(text):
    # An empty report is a clean route
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith(("\t", " ", "  ")) and not line.startswith("violation"):
            raise FlowError(f"unexpected line in the DRC report: {line.strip()!r}")
    return count


def run(command, log_path, environment, timeout):
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, cwd=WORK, env=environment, stdout=log, stderr=subprocess.STDOUT,
                                    timeout=timeout)
        except subprocess.TimeoutExpired as error:
            raise FlowError(f"{command[0]} timed out, see {log_path}") from error
    if result.returncode != 0:
        raise FlowError(f"{' '.join(command[:3])} exited with {result.returncode}, see {log_path}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} not found")

    # Fresh run so that nothing stale is reported
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(WORK, folder), ignore_errors=True)
    os.makedirs(WORK, exist_ok=True)

    environment = dict(os.environ, TMPDIR="/tmp", CAM_SEQ_ROOT=ROOT)
    run(["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={ROOT}/flow/config.mk",
         f"WORK_HOME={WORK}"], os.path.join(WORK, "flow.log"), environment, TIME_LIMIT_S)

    # Routed timing at both corners
    results = os.path.join(WORK, "results", STAGE)
    kit_lib = os.path.join(pdk_root, "sky130A/libs.ref/sky130_fd_sc_hd/lib")
    environment.update(
        FLOW_RESULTS=results,
        FLOW_SDC=os.path.join(ROOT, "flow", "cam_seq.sdc"),
        SLOW_LIB=os.path.join(kit_lib, "sky130_fd_sc_hd__ss_n40C_1v60.lib"),
        FAST_LIB=os.path.join(kit_lib, "sky130_fd_sc_hd__ff_n40C_1v95.lib"),
    )
    timing_log = os.path.join(WORK, "timing.log")
    run(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(ROOT, "flow", "report_slack.tcl")],
        timing_log, environment, 300)
    with open(timing_log) as handle:
        setup, hold = worst_slacks(read_slacks(handle.read()))

    drc_report = os.path.join(WORK, "reports", STAGE, "5_route_drc.rpt")
    if not os.path.exists(drc_report):
        raise FlowError(f"{drc_report} missing")
    with open(drc_report) as handle:
        violations = count_route_violations(handle.read())

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        sys.exit(f"flow_bench: {error}")
