#!/usr/bin/env python3
"""Match-line margin of the drawn row alone, driven as the macro's periphery drives it at the corner."""

import json
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from margin import KEY, MARGIN, bit, corner_of, need, run_deck  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STIMULUS = ROOT / "benches" / "row_stimulus.json"

# Word 0 misses the key in bit 0, the far end of its line, and word 1 equals it, as in the macro's margin bench.
WORDS = [KEY ^ 1, KEY]

# The recorded waveforms already carry the load of 16 rows, so each source only needs an impedance small against
# its driver's. With 200 ohm msen came 4 ps later at tt than from an ideal source, on the two rows' tails.
DRIVER_OHMS = 200
SUPPLY_OHMS = 1

# Columns whose key bit is 0 take column 0's search lines, the others column 2's.
LINES_OF_KEY_BIT = {0: ("sl0", "slb0"), 1: ("sl2", "slb2")}


def flat_row(netlist):
    """True where the row comes extracted, whose bits' nets are named xbit3_d and not xbit3.d."""
    text = Path(netlist).read_text()
    included = [Path(path).read_text() for path in re.findall(r"(?im)^\.include\s+(\S+)", text) if Path(path).is_file()]
    return any(re.search(r"\bxbit0_d\b", part) for part in [text, *included])


def pwl(points):
    return "pwl(" + " ".join(f"{time:g}n {level:g}" for time, level in points) + ")"


def source(node, points, ohms):
    """A recorded waveform behind a source resistance."""
    return [f"v{node} {node}_src 0 {pwl(points)}", f"r{node} {node}_src {node} {ohms}"]


def deck(stimulus, vdd, flat):
    """Two drawn rows on ideal supplies and sources that replay the periphery's recorded waveforms. The searches,
    step and measures are those of the macro's margin bench."""
    signals = stimulus["signals"]
    lines = ["* SUPPLIES AND CONTROLS", f"vvdd vdd 0 {vdd:g}", *source("vddp", signals["vddp"], SUPPLY_OHMS)]
    for name in ("pre_n", "msen", "clr"):
        lines += source(name, signals[name], DRIVER_OHMS)

    lines += ["", "* SEARCH LINES"]
    for index in range(16):
        sl, slb = LINES_OF_KEY_BIT[bit(KEY, index)]
        lines += source(f"sl{index}", signals[sl], DRIVER_OHMS) + source(f"slb{index}", signals[slb], DRIVER_OHMS)

    pairs = " ".join(f"sl{index} slb{index}" for index in range(16))
    bitlines = " ".join("vddp vddp" for _ in range(16))
    lines += ["", "* ROWS"]
    for word, value in enumerate(WORDS):
        lines.append(f"xword{word} vdd vddp 0 {pairs} {bitlines} 0 pre_n msen clr 0 match{word} cam_row")
        lines.append(f"cload{word} match{word} 0 10f")
        for index in range(16):
            node = f"xword{word}.xbit{index}{'_' if flat else '.'}"
            lines.append(f".ic v({node}d)={vdd * bit(value, index):g} v({node}db)={vdd * (1 - bit(value, index)):g}")
    lines += [".option reltol=3e-4", ".save v(vddp) v(msen) v(xword0.ml) v(xword1.ml) v(match0) v(match1)"]

    window = f"from={MARGIN.window_ns:g}n"
    lines += [".control", MARGIN.step(),
              f"meas tran t_start when v(msen)={vdd / 10:g} rise=1 {window}",
              f"meas tran t_msen when v(msen)={vdd / 2:g} rise=1 {window}",
              "meas tran vddp_level find v(vddp) at=$&t_start",
              "meas tran f_low find v(xword0.ml) at=$&t_start",
              "meas tran d_low find v(xword1.ml) at=$&t_start",
              f"meas tran miss_out find v(match0) at={MARGIN.read_ns:g}n",
              f"meas tran hit_out find v(match1) at={MARGIN.read_ns:g}n",
              "let f_mv = (vddp_level - f_low) * 1000",
              "let d_mv = (vddp_level - d_low) * 1000",
              f"let msen_ns = (t_msen - {MARGIN.edge_ns:g}n) * 1e9",
              f"let read = (miss_out lt {vdd / 2:g}) * (hit_out gt {vdd / 2:g})",
              *[f'echo "{name} = $&{name}"' for name in ("f_mv", "d_mv", "msen_ns", "read")], ".endc"]
    return "\n".join(lines) + "\n"


def stimulus_for(table, corner, vdd, temp):
    """The corner's entry, which must have been recorded at the header's supply and temperature."""
    if corner not in table["corners"]:
        raise RuntimeError(f"{STIMULUS.name} holds no stimulus for the corner {corner}")
    stimulus = table["corners"][corner]
    if abs(stimulus["vdd"] - vdd) > 1e-9 or abs(stimulus["temp"] - temp) > 1e-9:
        raise RuntimeError(f"{STIMULUS.name} was recorded at {stimulus['vdd']} V and {stimulus['temp']} C, "
                           f"the corner {corner} is at {vdd} V and {temp} C")
    return stimulus


def main():
    try:
        folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"row: {missing} is not set; this command runs under signoff", file=sys.stderr)
        return 2
    header_text = Path(header).read_text()
    vdd, temp = corner_of(header_text)
    stimulus = stimulus_for(json.loads(STIMULUS.read_text()), corner, vdd, temp)

    text = f"* cam_row margin on the drawn row\n{header_text}.include {netlist}\n{deck(stimulus, vdd, flat_row(netlist))}.end\n"
    figures = run_deck(folder, "row", text)
    fall, droop, msen, read = need(figures, ["f_mv", "d_mv", "msen_ns", "read"], "the row run")
    print(f"trim_code = {stimulus['trim_code']}")
    print(f"f_mv = {fall:.2f}")
    print(f"d_mv = {droop:.2f}")
    print(f"msen_ns = {msen:.4f}")
    print(f"read = {read:g}")
    print(f"margin_mv = {fall - droop:.2f}")
    print(f"macro_margin_mv = {stimulus['macro']['margin_mv']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
