#!/usr/bin/env python3

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from make_benches import PIN_GROUPS  # noqa: E402

BENCH = "pin_caps"
LABELS = {"clk": "clk", "rst_n": "rst_n", "sleep": "sleep", "se": "se", "we": "we", "key": "key[15:0]",
          "addr": "addr[3:0]", "wdata": "wdata[15:0]", "trim": "trim[2:0]"}
CAPACITANCES = [f"{group}_cap_ff" for group in ["clk", *PIN_GROUPS]]
FIGURES = CAPACITANCES + ["least_cap_ff", "floor_ff", "idle_errors"]
# A pin that does not move must take well under the smallest figure, or the windows see more than their own edge.
FLOOR_SHARE = 0.01
VALUE = re.compile(r"^(\w+) = (\S+)\s*$")


class RunError(RuntimeError):
    pass


def run_log(folder):
    """The one run log that `signoff sim` left for the bench under its --out folder."""
    logs = sorted(Path(folder).glob(f"spec/{BENCH}/*/run.log"))
    if len(logs) != 1:
        raise RunError(f"{folder} holds {len(logs)} run logs of {BENCH}, not one; did the run start?")
    return logs[0]


def read_figures(text):
    """{name: value} of the deck's figures. Each must be printed exactly once and be a finite number."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if match and match[1] in FIGURES:
            found.setdefault(match[1], []).append(match[2])
    figures = {}
    for name in FIGURES:
        values = found.get(name, [])
        if len(values) != 1:
            raise RunError(f"{name} was printed {len(values)} times, not once")
        try:
            figures[name] = float(values[0])
        except ValueError:
            raise RunError(f"{name} is '{values[0]}', not a number") from None
        if not math.isfinite(figures[name]):
            raise RunError(f"{name} is {figures[name]}")
    return figures


def check(figures):
    if figures["idle_errors"] != 0:
        raise RunError(f"the macro took a command or lost VDDP during the run ({figures['idle_errors']:g} checks failed)")
    if figures["least_cap_ff"] <= 0:
        raise RunError(f"an edge took {figures['least_cap_ff']:g} fF")
    if figures["floor_ff"] >= FLOOR_SHARE * figures["least_cap_ff"]:
        raise RunError(f"a still pin took {figures['floor_ff']:g} fF against the smallest figure's "
                       f"{figures['least_cap_ff']:g} fF")


def table(figures):
    lines = ["| Pins | Input capacitance (fF) |", "|---|---|"]
    lines += [f"| {LABELS[name[:-len('_cap_ff')]]} | {figures[name]:.2f} |" for name in CAPACITANCES]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 1:
        print("usage: pin_caps.py OUT_FOLDER", file=sys.stderr)
        return 2
    try:
        figures = read_figures(run_log(argv[0]).read_text())
        check(figures)
    except RunError as error:
        print(f"pin capacitance run failed: {error}", file=sys.stderr)
        return 1
    print(table(figures))
    print(f"floor {figures['floor_ff']:.4f} fF, no command taken")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
