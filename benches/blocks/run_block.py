#!/usr/bin/env python3
"""Run one block deck at one corner and print its figures."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PDK = Path("/opt/pdk/sky130A")
MODELS = PDK / "libs.tech/combined/sky130.lib.spice"
STANDARD_CELLS = PDK / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

CORNERS = {
    "tt": ("tt", 1.8, 25),
    "ss": ("ss", 1.62, -40),
    "ff": ("ff", 1.98, 85),
    "fs": ("fs", 1.62, 85),
    "sf": ("sf", 1.98, -40),
}

FIGURES = {
    "write_block": ["write_ns", "errors"],
    "power_gate_block": ["vddp_at_5ns_pct", "peak_ma", "sleep_ua", "sleep_mid_ua", "droop_mv"],
}

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
ERROR_LINE = re.compile(r"\berror\b", re.IGNORECASE)


class BlockError(Exception):
    pass


def corner_settings(name):
    if name not in CORNERS:
        raise BlockError(f"unknown corner {name}")
    return CORNERS[name]


def used_cells(deck_text):
    cells = set()
    for line in deck_text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            names = [w for w in words[1:] if "=" not in w]
            if names and (ROOT / "cells" / f"{names[-1]}.sp").exists():
                cells.add(names[-1])
    return sorted(cells)


def assemble(deck_text, corner):
    process, vdd, temp = corner_settings(corner)
    title, _, body = deck_text.partition("\n")
    head = [title, f".lib {MODELS} {process}", f".include {STANDARD_CELLS}"]
    head += [f".include {ROOT / 'cells' / (cell + '.sp')}" for cell in used_cells(body)]
    head += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(head) + "\n" + body


def parse_figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BlockError(f"garbled figure: {line.strip()}")
            if not math.isfinite(value):
                raise BlockError(f"garbled figure: {line.strip()}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError("missing figures: " + " ".join(missing))
    return {name: found[name] for name in names}


def check_log(text):
    bad = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if bad:
        raise BlockError("ngspice reported: " + bad[0])


def run(deck, corner):
    deck_path = Path(deck)
    if not deck_path.suffix:
        deck_path = ROOT / "benches" / "blocks" / f"{deck}.sp"
    name = deck_path.stem
    if name not in FIGURES:
        raise BlockError(f"no figures listed for {name}")
    folder = ROOT / "build" / "blocks" / f"{name}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(assemble(deck_path.read_text(), corner))

    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise BlockError(f"ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    check_log(log)
    return parse_figures(result.stdout, FIGURES[name])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="deck name under benches/blocks or a path")
    parser.add_argument("corner", choices=sorted(CORNERS))
    args = parser.parse_args(argv)
    try:
        figures = run(args.deck, args.corner)
    except BlockError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
