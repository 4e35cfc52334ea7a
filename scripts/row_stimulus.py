#!/usr/bin/env python3
"""Writes benches/row_stimulus.json, what the macro's periphery hands a row, for the row bench."""

import hashlib
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import margin  # noqa: E402

OUT = ROOT / "benches" / "row_stimulus.json"
RUNS = ROOT / "build" / "row_stimulus"
CORNERS = ["tt", "ss", "ff", "fs", "sf"]
TOLERANCE_V = {"vddp": 0.0005}  # the droop is a few mV deep
DEFAULT_TOLERANCE_V = 0.002  # on a 50 ps edge, 2 mV is well under a picosecond

# Every file that shapes the stimulus: the periphery that makes it, and the row and array that load it.
INPUTS = ["benches/margin.py", "cells/cam16x16.sp", "cells/cam_array.sp", "cells/cam_row.sp", "cells/cam_cell.sp",
          "cells/ml_precharge.sp", "cells/match_sa.sp", "cells/replica_ml.sp", "cells/sl_driver.sp",
          "cells/phase_gen.sp", "cells/power_gate.sp", "layout/cam_row.py", "layout/match_sa.py", "layout/draw.py",
          "signoff/cam16x16.toml"]


def digest(path):
    return hashlib.sha256((ROOT / path).read_bytes()).hexdigest()


def input_digests():
    return {path: digest(path) for path in INPUTS}


def simplify(times, values, tolerance):
    """Ramer-Douglas-Peucker: the fewest breakpoints whose straight segments stay within tolerance of the trace."""
    keep = {0, len(times) - 1}
    spans = [(0, len(times) - 1)]
    while spans:
        first, last = spans.pop()
        worst, worst_error = None, tolerance
        t0, v0, t1, v1 = times[first], values[first], times[last], values[last]
        for index in range(first + 1, last):
            line = v0 + (v1 - v0) * (times[index] - t0) / (t1 - t0) if t1 > t0 else v0
            error = abs(values[index] - line)
            if error > worst_error:
                worst, worst_error = index, error
        if worst is not None:
            keep.add(worst)
            spans += [(first, worst), (worst, last)]
    return [[round(times[index] * 1e9, 5), round(values[index], 5)] for index in sorted(keep)]


def read_traces(path):
    """{name: (times, values)} from ngspice's wrdata with one time column and vector names."""
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    if names[0] != "time" or any(len(row) != len(names) for row in rows):
        raise RuntimeError(f"{path} is not a single-scale wrdata table")
    if rows and rows[0][0] > 0:  # ngspice's first written point can come just after zero
        rows.insert(0, [0.0] + rows[0][1:])
    times = [row[0] for row in rows]
    traces = {}
    for column, name in enumerate(names[1:], start=1):
        traces[name[2:-1] if name.startswith("v(") else name] = (times, [row[column] for row in rows])
    return traces


def run_corner(corner):
    folder = RUNS / corner
    done = subprocess.run(["signoff", "sim", "signoff/cam16x16.toml", "margin", "--corner", corner, "--out", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    (RUNS / f"{corner}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"the margin run at {corner} failed; see {RUNS / (corner + '.log')}")


def corner_entry(corner):
    tables = list((RUNS / corner).rglob("row_stimulus.txt"))
    if len(tables) != 1:
        raise RuntimeError(f"expected one row_stimulus.txt under {RUNS / corner}, found {len(tables)}")
    figures = margin.parse_figures((tables[0].parent / "command.log").read_text())
    names = ["trim_code", "f_mv", "d_mv", "margin_mv", "msen_ns"]
    macro = dict(zip(names, margin.need(figures, names, f"the margin run at {corner}")))
    traces = read_traces(tables[0])
    missing = [name for name in margin.ROW_STIMULUS if name not in traces]
    if missing:
        raise RuntimeError(f"the margin run at {corner} wrote no {', '.join(missing)}")
    vdd, temp = margin.corner_of((tables[0].parent / "margin.sp").read_text())
    signals = {name: simplify(*traces[name], TOLERANCE_V.get(name, DEFAULT_TOLERANCE_V)) for name in margin.ROW_STIMULUS}
    return {"vdd": vdd, "temp": temp, "trim_code": int(macro.pop("trim_code")), "macro": macro, "signals": signals}


def compact_json(table):
    """Indented JSON with each signal's breakpoints on one line, so the table stays small and readable."""
    text = json.dumps(table, indent=1)
    return re.sub(r"\[\s+([-\d.e]+),\s+([-\d.e]+)\s+\]", r"[\1, \2]", text).replace("],\n", "], ") + "\n"


def main():
    """With --reuse, the table is written from the runs of an earlier call, if no source has changed since."""
    RUNS.mkdir(parents=True, exist_ok=True)
    started = RUNS / "inputs.json"
    if "--reuse" in sys.argv[1:]:
        before = json.loads(started.read_text())
    else:
        before = input_digests()
        started.write_text(json.dumps(before))
        with ThreadPoolExecutor(max_workers=2) as pool:
            list(pool.map(run_corner, CORNERS))
    if input_digests() != before:
        raise RuntimeError("a source changed since the margin runs started; run again")
    table = {
        "generated": "by scripts/row_stimulus.py (make row-stimulus) from the margin bench of signoff/cam16x16.toml; "
                     "do not edit",
        "inputs": before,
        "key": f"0x{margin.KEY:04X}",
        "time_unit": "ns",
        "corners": {corner: corner_entry(corner) for corner in CORNERS},
    }
    OUT.write_text(compact_json(table))
    print(f"wrote {OUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
