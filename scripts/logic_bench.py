#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "logic")
KIT_VERILOG = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/verilog")
TIME_LIMIT_S = 300


class BenchError(Exception):
    pass


def read_figure(text, name):
    value = None
    for line in text.splitlines():
        if re.match(rf"{re.escape(name)}\s*=", line) is None:
            continue
        match = re.fullmatch(rf"{re.escape(name)} = (\d+)", line.strip())
        if match is None:
            raise BenchError(f"garbled figure line: {line.strip()!r}")
        value = int(match.group(1))
    if value is None:
        raise BenchError(f"no '{name} = N' line in the log")
    return value


def run(command, log_path):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} timed out after {TIME_LIMIT_S} s") from error
    with open(log_path, "w") as log:
        log.write(result.stdout)
        log.write(result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {log_path}")
    return result.stdout


def simulate(name, design, bench, figure, gate_level):
    image = os.path.join(BUILD, f"{name}.vvp")
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", image]
    if gate_level:
        command += ["-DFUNCTIONAL", "-DUNIT_DELAY=", "-I", KIT_VERILOG,
                    os.path.join(KIT_VERILOG, "primitives.v"), os.path.join(KIT_VERILOG, "sky130_fd_sc_hd.v")]
    command += [design, bench]
    run(command, os.path.join(BUILD, f"{name}_compile.log"))
    output = run(["vvp", "-n", image], os.path.join(BUILD, f"{name}.log"))
    return read_figure(output, figure)


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    os.makedirs(BUILD, exist_ok=True)

    rtl = "rtl/cam_seq.sv"
    gates = "build/cam_seq/cam_seq_syn.v"
    if not os.path.exists(os.path.join(ROOT, gates)):
        raise BenchError(f"{gates} missing, build it with make cam-seq")
    sequences = "rtl/tb/cam_seq_tb.sv"
    reset = "rtl/tb/cam_seq_reset_tb.sv"

    # RTL and synthesised netlist, both against the same benches
    failures = simulate("rtl_sequences", rtl, sequences, "failures", False)
    failures += simulate("gates_sequences", gates, sequences, "failures", True)
    unknowns = simulate("rtl_reset", rtl, reset, "reset_unknowns", False)
    unknowns += simulate("gates_reset", gates, reset, "reset_unknowns", True)

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        sys.exit(f"logic_bench: {error}")
