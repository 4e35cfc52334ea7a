#!/usr/bin/env python3
"""Match-line margin at sense enable: trim search at 25 C and 1.8 V, then the corner at the chosen code."""

import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KEY = 0x5A3C
CODES = range(8)
MID_CODE = 3
GUARD_CODES = 2  # codes added to the lowest code that reads a far-end single mismatch correctly
TRIM_VDD = 1.8
TRIM_TEMP = 25
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|no such vector", re.M)

# The searched words: word 0 misses the key in bit 0, the far end of its line; word 1 equals the key.
# The other words carry a single mismatch in other bits, so the lines and the sense enable are loaded as in use.
WORDS = [KEY ^ 1, KEY] + [KEY ^ (1 << bit) for bit in range(2, 16)]

# What the periphery hands a row in the corner run, written for the row bench (scripts/row_stimulus.py): the
# supply behind the header, the row's controls, and the search lines of a column whose key bit is 0 (column 0) and
# of one whose key bit is 1 (column 2).
ROW_STIMULUS = ["vddp", "pre_n", "msen", "clr", "sl0", "slb0", "sl2", "slb2"]


def bit(value, index):
    return (value >> index) & 1


@dataclasses.dataclass(frozen=True)
class Timeline:
    stop_ns: float
    key_ns: float  # the inverted key gives way to the key here; 0 for the key from the start
    edge_ns: float  # gclk edge of the measured search
    window_ns: float  # measures look from here on
    read_ns: float  # match outputs read here

    def step(self):
        # 20 ps moved f and d by 1 to 2 mV and took twice the time
        return f"tran 20p {self.stop_ns:g}n 0 50p uic"


# Two searches, gclk rising at 5 and 15 ns: the inverted key leaves every compare node recovering for the second.
TWO_SEARCHES = Timeline(stop_ns=20, key_ns=11, edge_ns=15, window_ns=12, read_ns=19.5)
# One search at 5 ns. Every compare node starts at 0 V and recovers through the precharge phase, as after a search
# with the inverted key. At tt, ss, ff and fs, f, d and msen came within 1.2 mV, 0.4 mV and 4 ps of the second of two
# searches, in half the transient.
ONE_SEARCH = Timeline(stop_ns=10, key_ns=0, edge_ns=5, window_ns=2, read_ns=9.5)
# The margin and mismatch decks search once; the model bench keeps two searches for its release timing.
MARGIN = ONE_SEARCH


def supplied_sources(key=KEY, timeline=TWO_SEARCHES):
    """{source: (nodes, kind, values in units of the supply)} of every bench source that follows the supply, so the
    netlist and a later alter to another supply are written from the same values."""
    sources = {"vdd_macro": ("vdd 0", "dc", [1]), "vdd_buffers": ("vbuf 0", "dc", [1]), "vse": ("se_src 0", "dc", [1]),
               "vclk": ("gclk_src 0", "pulse", [0, 1, "4.95n", "0.1n", "0.1n", "4.9n", "10n"])}
    for index in range(16):
        first, second = 1 - bit(key, index), bit(key, index)
        change = timeline.key_ns
        levels = [0, first, f"{change:g}n", first, f"{change + 0.1:g}n", second] if change else [0, second]
        sources[f"vkey{index}"] = (f"key{index}_src 0", "pwl", levels)
    return sources


def source_line(name, key=KEY, timeline=TWO_SEARCHES):
    """The netlist line of a supplied source, its levels written against the parameter vdd."""
    nodes, kind, values = supplied_sources(key, timeline)[name]
    if kind == "dc":
        return f"{name} {nodes} {{vdd}}"
    if kind == "pulse":
        return f"{name} {nodes} pulse({values[0]} {{vdd}} {' '.join(values[2:])})"
    levels = [value if index % 2 == 0 else f"{{vdd*{value}}}" for index, value in enumerate(values)]
    return f"{name} {nodes} pwl({' '.join(map(str, levels))})"


def at_supply(kind, values, vdd):
    """A source's values with the supply fractions scaled: pulse levels are its first two values, pwl levels every
    second one."""
    if kind == "dc":
        return [f"{values[0] * vdd:.6g}"]
    if kind == "pulse":
        return [f"{value * vdd:.6g}" for value in values[:2]] + values[2:]
    return [value if index % 2 == 0 else f"{value * vdd:.6g}" for index, value in enumerate(values)]


def supply_alters(vdd, key=KEY, timeline=TWO_SEARCHES):
    """Control lines that put every supplied source at vdd."""
    lines = []
    for name, (_, kind, values) in supplied_sources(key, timeline).items():
        levels = " ".join(map(str, at_supply(kind, values, vdd)))
        lines.append(f"alter {name} dc={levels}" if kind == "dc" else f"alter @{name}[{kind}] = [ {levels} ]")
    return lines


def trim_alters(code, vdd):
    return [f"alter vtrim{index} dc={vdd * bit(code, index):.6g}" for index in range(3)]


def circuit(code, key=KEY, words=WORDS, timeline=TWO_SEARCHES, array="cam_array"):
    """The array, its search-line drivers, the replica and the phase generator through the timeline's searches, the
    last with the key. array names the subcircuit that holds the words."""
    lines = ["* SUPPLIES", *(source_line(name, key) for name in ("vdd_macro", "vdd_buffers")),
             "* VDDP comes through the header and its decoupling, as in the macro, so its droop reaches the detector.",
             "vhdr_sleep hdr_sleep 0 0", "xpower hdr_sleep vdd vddp 0 power_gate", "",
             "* CLOCK AND COMMAND", "* gclk rises at 5 and 15 ns; se is held high, we and clamp low.",
             source_line("vclk", key, timeline), "xbuf_clk gclk_src 0 0 vbuf vbuf gclk sky130_fd_sc_hd__clkbuf_4",
             source_line("vse", key, timeline), "xbuf_se se_src 0 0 vbuf vbuf se sky130_fd_sc_hd__buf_2",
             "* The macro's clk pin and gclk are one node here, as no clock gate stands between them.",
             "xphase gclk gclk se 0 0 lclk wclk pre_n eval wr clr vddp 0 phase_gen", "", "* SEARCH LINES",
             "* The inverted key for the first search, the key from 11 ns for the second."]
    for index in range(16):
        lines.append(source_line(f"vkey{index}", key, timeline))
        lines.append(f"xbuf_key{index} key{index}_src 0 0 vbuf vbuf key{index} sky130_fd_sc_hd__buf_2")
        lines.append(f"xsl{index} key{index} lclk eval 0 sl{index} slb{index} vddp 0 sl_driver")
    lines += ["", "* REPLICA", "xslr 0 lclk eval 0 rsl rslb vddp 0 sl_driver", "crslb rslb 0 15.4f  $ unused line, loaded as a column",
              "xreplica rsl pre_n eval trim0 trim1 trim2 msen vdd vddp 0 replica_ml"]
    lines += [f"vtrim{index} trim{index} 0 {{vdd*{bit(code, index)}}}" for index in range(3)]
    pairs = " ".join(f"sl{index} slb{index}" for index in range(16))
    bits = " ".join("vddp vddp" for _ in range(16))
    wordlines = " ".join("0" for _ in range(16))
    matches = " ".join(f"match{index}" for index in range(16))
    lines += ["", "* ARRAY", f"xarray vdd vddp 0 {pairs} {bits} {wordlines} pre_n msen clr 0 {matches} {array}"]
    lines += [f"cload{index} match{index} 0 10f" for index in range(16)]
    for word, value in enumerate(words):
        for index in range(16):
            cell = f"xarray.xword{word}.xbit{index}"
            lines.append(f".ic v({cell}.d)={{vdd*{bit(value, index)}}} v({cell}.db)={{vdd*{1 - bit(value, index)}}}")
    # Only the nodes read here and by the model bench are kept, which holds a run to a few hundred MB.
    saved = ["v(vdd)", "v(vddp)", "v(pre_n)", "v(msen)", "v(rsl)", "v(match0)", "v(match1)", "v(xarray.xword0.ml)",
             "v(xarray.xword1.ml)", "v(xarray.xword0.xbit0.x)"] + [f"v(xarray.xword1.xbit{index}.x)" for index in range(16)]
    saved += [f"v({name})" for name in ROW_STIMULUS if f"v({name})" not in saved]
    # The supplies start at their level, so the first time point does not couple a step into every node.
    lines += ["", ".ic v(vdd)={vdd} v(vddp)={vdd} v(vbuf)={vdd}"]
    # At reltol 1e-3 msen at ss came 9 ps after a reltol 1e-5 run, and with a 1 ns step both words read wrong.
    lines += [".option reltol=3e-4"]
    return lines + [".save " + " ".join(saved)]


def measures(tag="", timeline=TWO_SEARCHES):
    """f and d where msen starts to rise in the second search (a tenth of the supply, before the sense amplifiers
    kick the lines), both below VDDP as the sense bench reads its threshold, and the decisions. Every name carries
    the run's tag, so a measure that fails in one run never leaves a value from another."""
    window = f"from={timeline.window_ns:g}n"
    t = tag
    lines = [f"meas tran vdd_level{t} find v(vdd) at=1n", f"let half{t} = vdd_level{t} / 2",
             f"meas tran t_pre{t} when v(pre_n)=half{t} rise=1 {window}",
             f"meas tran t_msen{t} when v(msen)=half{t} rise=1 {window}",
             f"let start_level{t} = vdd_level{t} / 10",
             f"meas tran t_start{t} when v(msen)=start_level{t} rise=1 {window}",
             f"meas tran f_low{t} find v(xarray.xword0.ml) at=$&t_start{t}",
             f"meas tran d_low{t} find v(xarray.xword1.ml) at=$&t_start{t}",
             f"let fall_level{t} = vdd_level{t} - 0.25",
             f"meas tran t_fall{t} when v(xarray.xword0.ml)=fall_level{t} fall=1 {window}",
             f"meas tran t_rsl{t} when v(rsl)=half{t} fall=1 {window}",
             f"let fall_ns{t} = (t_fall{t} - t_rsl{t}) * 1e9",
             *[f"meas tran x{index}_sense{t} find v(xarray.xword1.xbit{index}.x) at=$&t_start{t}" for index in range(16)],
             f"let x_low{t} = x0_sense{t}",
             *[f"let x_low{t} = min(x_low{t}, x{index}_sense{t})" for index in range(1, 16)],
             f"let vsg_mv{t} = (d_low{t} - x_low{t}) * 1000",
             f"meas tran miss_out{t} find v(match0) at={timeline.read_ns:g}n",
             f"meas tran hit_out{t} find v(match1) at={timeline.read_ns:g}n",
             f"meas tran vddp_level{t} find v(vddp) at=$&t_start{t}",
             f"meas tran vddp_pre_end{t} find v(vddp) at=$&t_pre{t}",
             f"meas tran vddp_low{t} min v(vddp) from=$&t_pre{t} to=$&t_start{t}",
             f"let droop_mv{t} = (vddp_pre_end{t} - vddp_low{t}) * 1000",
             f"let f_mv{t} = (vddp_level{t} - f_low{t}) * 1000", f"let d_mv{t} = (vddp_level{t} - d_low{t}) * 1000",
             f"let msen_ns{t} = (t_msen{t} - {timeline.edge_ns:g}n) * 1e9",
             f"let miss_read{t} = miss_out{t} lt half{t}", f"let hit_read{t} = hit_out{t} gt half{t}",
             f"let read{t} = miss_read{t} * hit_read{t}"]
    names = ["f_mv", "d_mv", "msen_ns", "miss_read", "hit_read", "read", "fall_ns", "vsg_mv", "droop_mv"]
    return lines + [f'echo "{name}{t} = $&{name}{t}"' for name in names]


def search_deck(code, key=KEY, words=WORDS, timeline=TWO_SEARCHES, array="cam_array"):
    """One run of the searches at the header's corner, trim tied to code."""
    lines = circuit(code, key, words, timeline, array) + [".control", timeline.step(), *measures(timeline=timeline), ".endc"]
    return "\n".join(lines) + "\n"


def margin_deck(corner_vdd, corner_temp):
    """The whole margin in one run of ngspice, so the array is read in once. Codes from 0 upwards at 25 C and
    1.8 V, as a user trims a part, stopping at the first code that reads correctly; then the corner at the chosen
    code and at the mid code. The choice repeats choose_code for every first correct code."""
    step = MARGIN.step()
    lines = circuit(MID_CODE, timeline=MARGIN) + [".control", "", "* TRIM SEARCH", f"option temp={TRIM_TEMP}",
                                                 *supply_alters(TRIM_VDD, timeline=MARGIN), "set found = -1"]
    for code in CODES:
        lines += ["if $found < 0", *trim_alters(code, TRIM_VDD), step, *measures(f"_c{code}", MARGIN),
                  f"if read_c{code} > 0", f"set found = {code}", "end", "end"]
    lines += ["", "* CHOSEN CODE", f"set chosen = {max(CODES)}"]
    for first in CODES:
        lines += [f"if $found eq {first}", f"set chosen = {choose_code({first: True})}", "end"]
    lines += ['echo "chosen_code = $chosen"', "", "* CORNER", f"option temp={corner_temp}",
              *supply_alters(corner_vdd, timeline=MARGIN)]
    for code in CODES:
        lines += [f"if $chosen eq {code}", *trim_alters(code, corner_vdd), "end"]
    lines += [step, *measures("_corner", MARGIN), "set wr_singlescale", "set wr_vecnames",
              "wrdata row_stimulus.txt " + " ".join(f"v({name})" for name in ROW_STIMULUS),
              *trim_alters(MID_CODE, corner_vdd), step, *measures("_mid", MARGIN), ".endc"]
    return "\n".join(lines) + "\n"


def parse_figures(text):
    """{name: value} of the lines 'name = number'. A garbled value raises."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match[1]] = float(match[2])
    return found


def need(figures, names, what):
    missing = [name for name in names if name not in figures]
    if missing:
        raise RuntimeError(f"{what} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def choose_code(reads, guard=GUARD_CODES, last=max(CODES)):
    """reads: {code: True where the single far-end mismatch and the match both read correctly}. The code is the
    lowest correct one plus guard codes, at most the last code. None when no code reads correctly."""
    good = sorted(code for code, correct in reads.items() if correct)
    if not good:
        return None
    return min(good[0] + guard, last)


def side_margins(fall, droop, threshold):
    """(f - d, f - T, T - d), all in mV."""
    return fall - droop, fall - threshold, threshold - droop


def defines(netlist, name):
    """True where the netlist, or a file that it includes, holds a subcircuit of that name."""
    pattern = re.compile(rf"(?im)^\.subckt\s+{name}\s")
    text = Path(netlist).read_text()
    included = re.findall(r"(?im)^\.include\s+(\S+)", text)
    return bool(pattern.search(text)) or any(pattern.search(Path(path).read_text()) for path in included
                                             if Path(path).is_file())


def flat_names(body):
    """Inner nets of the bits as an extracted row names them (xbit3.x becomes xbit3_x)."""
    return re.sub(r"(xword\d+\.xbit\d+)\.(\w+)", r"\1_\2", body)


def corner_of(header):
    """The supply and temperature of a header's corner."""
    vdd = re.search(r"(?m)^\.param vdd=(\S+)\s*$", header)
    temp = re.search(r"(?m)^\.temp (\S+)\s*$", header)
    if not vdd or not temp:
        raise RuntimeError("the header sets no supply or temperature")
    return float(vdd[1]), float(temp[1])


def run_deck(folder, name, text):
    """Runs a whole deck in ngspice in the folder and returns what it printed as figures. Any error fails."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=3600)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        raise RuntimeError(f"ngspice failed on {name}; see {folder / (name + '.log')}")
    return parse_figures(log)


class Runner:
    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = Path(folder), Path(header).read_text(), Path(netlist)
        # A drawn row comes extracted and flat in the netlist; the schematic row is included only where it does not.
        self.extracted_row = defines(netlist, "cam_row")

    def corner(self):
        return corner_of(self.header)

    def deck(self, name, body):
        """Runs a deck body with the corner's header."""
        head = self.header
        row = "" if self.extracted_row else f".include {ROOT}/cells/cam_row.sp\n"
        body = flat_names(body) if self.extracted_row else body
        text = f"* cam16x16 margin {name}\n{head}.include {self.netlist}\n.include {ROOT}/cells/cam_array.sp\n{row}{body}.end\n"
        return run_deck(self.folder, name, text)


def threshold_deck():
    """The sense bench's deck, which the model bench runs for the same threshold."""
    return bench_deck("sense")


def bench_deck(name):
    """One of the project's plain decks without its title, so the same figure is measured here."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end") + "\n"


def main():
    environment = os.environ
    try:
        folder, header, netlist = environment["SIGNOFF_DIR"], environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"margin: {missing} is not set; this command runs under signoff", file=sys.stderr)
        return 2
    runner = Runner(folder, header, netlist)

    vdd, temp = runner.corner()
    figures = runner.deck("margin", margin_deck(vdd, temp))
    reads = {}
    for code in CODES:
        if f"read_c{code}" in figures:
            reads[code] = figures[f"read_c{code}"] > 0
    if not reads:
        raise RuntimeError("the trim search printed no read")
    code = choose_code(reads)
    if code is None:
        print("margin: no trim code reads the far-end single mismatch at 25 C and 1.8 V", file=sys.stderr)
        code = max(CODES)
    (chosen,) = need(figures, ["chosen_code"], "the trim search")
    if chosen != code:
        raise RuntimeError(f"the deck chose code {chosen:g} where the trim rule gives {code}")

    fall, droop, msen, fall_time, vsg, vddp_droop = need(
        figures, ["f_mv_corner", "d_mv_corner", "msen_ns_corner", "fall_ns_corner", "vsg_mv_corner", "droop_mv_corner"],
        "the corner run")
    fall_mid, droop_mid = need(figures, ["f_mv_mid", "d_mv_mid"], "the mid-code run")
    (threshold,) = need(runner.deck("threshold", threshold_deck()), ["threshold_mv"], "the sense threshold run")
    (threshold_vtp,) = need(runner.deck("pulldown", bench_deck("guard")), ["vtp_mv"], "the pulldown threshold run")
    margin, above, below = side_margins(fall, droop, threshold)
    print(f"trim_code = {code}")
    print(f"f_mv = {fall:.2f}")
    print(f"d_mv = {droop:.2f}")
    print(f"t_mv = {threshold:.2f}")
    print(f"msen_ns = {msen:.4f}")
    print(f"margin_mv = {margin:.2f}")
    print(f"margin_mid_code_mv = {fall_mid - droop_mid:.2f}")
    print(f"fall_250_ns = {fall_time:.4f}")
    print(f"guard_at_msen_mv = {threshold_vtp - vsg:.2f}")
    print(f"vddp_droop_mv = {vddp_droop:.2f}")
    print(f"f_minus_t_mv = {above:.2f}")
    print(f"t_minus_d_mv = {below:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
