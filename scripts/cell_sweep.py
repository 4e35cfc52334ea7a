#!/usr/bin/env python3
"""Sweep the cell's pulldown length and compare width: matched-cell guard at fs and one-mismatch fall time at ss."""

import argparse
import itertools
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

# worst guard: fs, 1.98 V, 85 C; slowest fall: ss, 1.62 V, -40 C
GUARD_CORNER = ("fs", 1.98, 85)
FALL_CORNER = ("ss", 1.62, -40)

ROW = """* one match line: 16 cells, far-end mismatch in bit 0
.lib {library} {process}
.include {cell}
.temp {temp}
.param vdd={vdd}
vdd vdd 0 {vdd}
xpre ml pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
vpre pre_n 0 pwl(0 0 1n 0 1.05n {vdd})
cml ml 0 14f  $ the drawn row's match-line wiring, extracted
xfar ml 0 0 vdd sl0 vdd vdd 0 cam_cell
{others}
vsl sl_src 0 pwl(0 {vdd} 1.2n {vdd} 1.25n 0)
rsl sl_src sl0 200
csl sl0 0 25f  $ search line estimate
.ic v(xfar.d)={vdd} v(xfar.db)=0 {ics}
.control
tran 2p 6n
meas tran t_fall when v(ml)={drop} fall=1
let fall_ps = (t_fall - 1.25n) * 1e12
echo "fall_ps = $&fall_ps"
.endc
.end
"""


def sized_cell(folder, lpd, wcmp):
    """A copy of cam_cell with the swept sizes written in as numbers, so ngspice still picks the kit's bins."""
    text = (ROOT / "cells/cam_cell.sp").read_text()
    wcmp_f = float(wcmp)
    compare = f"w={wcmp} l=0.15 ad={wcmp_f * 0.15:.4g} as={wcmp_f * 0.15:.4g} pd={2 * wcmp_f + 0.3:.4g} ps={2 * wcmp_f + 0.3:.4g}"
    text, count = re.subn(r"(?m)^(xcp_d?b? .*_lvt) w=\S+ l=\S+ ad=\S+ as=\S+ pd=\S+ ps=\S+", rf"\1 {compare}", text)
    text, count_pd = re.subn(r"(?m)^(xml_pd .*_hvt w=\S+) l=\S+", rf"\1 l={lpd}", text)
    if count != 2 or count_pd != 1:
        raise RuntimeError("cam_cell's compare devices or pulldown were not found")
    path = folder / f"cam_cell_{lpd}_{wcmp}.sp"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def deck_text(folder, process, vdd, temp, lpd, wcmp):
    others = "\n".join(f"x{bit} ml 0 0 vdd vdd vdd vdd 0 cam_cell" for bit in range(1, 16))
    ics = " ".join(f"v(x{bit}.d)={vdd} v(x{bit}.db)=0" for bit in range(1, 16))
    return ROW.format(library=LIBRARY, process=process, cell=sized_cell(folder, lpd, wcmp), temp=temp, vdd=vdd,
                      others=others, ics=ics, drop=vdd - 0.25)


def run(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    return done.stdout


def figure(text, name):
    match = re.search(rf"(?m)^{name} = (\S+)", text)
    if not match:
        raise RuntimeError(f"no figure {name} in the ngspice output")
    return float(match[1])


def guard_mv(folder, lpd, wcmp):
    deck = (ROOT / "benches/guard.sp").read_text()
    deck = re.sub(r"(?m)^(let ithr = 100e-9 \* \S+) / \S+$", rf"\1 / {lpd}", deck)
    process, vdd, temp = GUARD_CORNER
    title, _, body = deck.partition("\n")
    head = f".lib {LIBRARY} {process}\n.include {sized_cell(folder, lpd, wcmp)}\n.temp {temp}\n.param vdd={vdd}\n"
    deck = f"{title}\n{head}{body}"
    return figure(run(folder, f"guard_{lpd}_{wcmp}", deck), "guard_mv")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lengths", default="0.4,0.45,0.5")
    parser.add_argument("--widths", default="0.42,0.6,0.84")
    parser.add_argument("--out", default=str(ROOT / "build/cell_sweep"))
    args = parser.parse_args()
    folder = Path(args.out)
    print("| pulldown L (um) | compare W (um) | guard at fs 1.98 V 85 C (mV) | 250 mV fall at ss 1.62 V -40 C (ps) |")
    print("|---|---|---|---|")
    for lpd, wcmp in itertools.product(args.lengths.split(","), args.widths.split(",")):
        process, vdd, temp = FALL_CORNER
        fall = figure(run(folder, f"fall_{lpd}_{wcmp}", deck_text(folder, process, vdd, temp, lpd, wcmp)), "fall_ps")
        print(f"| {lpd} | {wcmp} | {guard_mv(folder, lpd, wcmp):.0f} | {fall:.0f} |", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
