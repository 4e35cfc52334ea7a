#!/usr/bin/env python3
"""Match-line margin at sense enable: trim search at 25 C and 1.8 V, then the corner at the chosen code."""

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


def bit(value, index):
    return (value >> index) & 1


def search_deck(code, key=KEY, words=WORDS):
    """The array, its search-line drivers, the replica and the phase generator through two searches: the inverted
    key, so every compare node is recovering, then the key. Prints f and d where msen starts to rise (a tenth of the
    supply, before the sense amplifiers kick the lines), both below VDDP as the sense bench reads its threshold, and
    the decisions."""
    lines = ["* SUPPLIES", "vdd_macro vdd 0 {vdd}", "vdd_periphery vddp 0 {vdd}", "vdd_buffers vbuf 0 {vdd}", "",
             "* CLOCK AND COMMAND", "* gclk rises at 5 and 15 ns; se is held high, we and clamp low.",
             "vclk gclk_src 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 4.9n 10n)",
             "xbuf_clk gclk_src 0 0 vbuf vbuf gclk sky130_fd_sc_hd__clkbuf_4",
             "vse se_src 0 {vdd}", "xbuf_se se_src 0 0 vbuf vbuf se sky130_fd_sc_hd__buf_2",
             "xphase gclk se 0 0 lclk pre_n eval wr clr vddp 0 phase_gen", "", "* SEARCH LINES",
             "* The inverted key for the first search, the key from 11 ns for the second."]
    for index in range(16):
        first, second = 1 - bit(key, index), bit(key, index)
        lines.append(f"vkey{index} key{index}_src 0 pwl(0 {{vdd*{first}}} 11n {{vdd*{first}}} 11.1n {{vdd*{second}}})")
        lines.append(f"xbuf_key{index} key{index}_src 0 0 vbuf vbuf key{index} sky130_fd_sc_hd__buf_2")
        lines.append(f"xsl{index} key{index} lclk eval 0 sl{index} slb{index} vddp 0 sl_driver")
    lines += ["", "* REPLICA", "xslr 0 lclk eval 0 rsl rslb vddp 0 sl_driver", "crslb rslb 0 14f  $ unused line, loaded as a column",
              "xreplica rsl pre_n eval trim0 trim1 trim2 msen vdd vddp 0 replica_ml"]
    lines += [f"vtrim{index} trim{index} 0 {{vdd*{bit(code, index)}}}" for index in range(3)]
    pairs = " ".join(f"sl{index} slb{index}" for index in range(16))
    bits = " ".join(f"vddp vddp" for _ in range(16))
    wordlines = " ".join("0" for _ in range(16))
    matches = " ".join(f"match{index}" for index in range(16))
    lines += ["", "* ARRAY", f"xarray vdd vddp 0 {pairs} {bits} {wordlines} pre_n msen clr 0 {matches} cam_array"]
    lines += [f"cload{index} match{index} 0 10f" for index in range(16)]
    for word, value in enumerate(words):
        for index in range(16):
            cell = f"xarray.xword{word}.xbit{index}"
            lines.append(f".ic v({cell}.d)={{vdd*{bit(value, index)}}} v({cell}.db)={{vdd*{1 - bit(value, index)}}}")
    # Only the nodes read here and by the model bench are kept, which holds a run to a few hundred MB.
    saved = ["v(vdd)", "v(vddp)", "v(pre_n)", "v(msen)", "v(rsl)", "v(match0)", "v(match1)", "v(xarray.xword0.ml)",
             "v(xarray.xword1.ml)", "v(xarray.xword0.xbit0.x)"] + [f"v(xarray.xword1.xbit{index}.x)" for index in range(16)]
    lines += ["", ".save " + " ".join(saved), ".control", "tran 20p 20n",
              "meas tran vdd_level find v(vdd) at=1n", "let half = vdd_level / 2",
              "meas tran t_pre when v(pre_n)=half rise=2",
              "meas tran t_msen when v(msen)=half rise=2",
              "let start_level = vdd_level / 10",
              "meas tran t_start when v(msen)=start_level rise=2",
              "let t_sense = t_start",
              "meas tran f_low find v(xarray.xword0.ml) at=$&t_sense",
              "meas tran d_low find v(xarray.xword1.ml) at=$&t_sense",
              "let fall_level = vdd_level - 0.25",
              "meas tran t_fall when v(xarray.xword0.ml)=fall_level fall=2",
              "meas tran t_rsl when v(rsl)=half fall=2",
              "let fall_ns = (t_fall - t_rsl) * 1e9",
              *[f"meas tran x{index}_sense find v(xarray.xword1.xbit{index}.x) at=$&t_sense" for index in range(16)],
              "let x_low = x0_sense",
              *[f"let x_low = min(x_low, x{index}_sense)" for index in range(1, 16)],
              "let vsg_mv = (d_low - x_low) * 1000",
              "meas tran miss_out find v(match0) at=19.5n",
              "meas tran hit_out find v(match1) at=19.5n",
              "meas tran vddp_level find v(vddp) at=$&t_sense",
              "let f_mv = (vddp_level - f_low) * 1000", "let d_mv = (vddp_level - d_low) * 1000",
              "let msen_ns = (t_msen - 15n) * 1e9",
              "let miss_read = miss_out lt half", "let hit_read = hit_out gt half",
              'echo "f_mv = $&f_mv"', 'echo "d_mv = $&d_mv"', 'echo "msen_ns = $&msen_ns"',
              'echo "miss_read = $&miss_read"', 'echo "hit_read = $&hit_read"', 'echo "fall_ns = $&fall_ns"',
              'echo "vsg_mv = $&vsg_mv"', ".endc"]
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


class Runner:
    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = Path(folder), Path(header).read_text(), Path(netlist)

    def deck(self, name, body, vdd=None, temp=None):
        """Runs a deck body with the corner's header, or at another supply and temperature of the same process."""
        head = self.header
        if temp is not None:
            head = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", head)
        if vdd is not None:
            head = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", head)
        text = (f"* cam16x16 margin {name}\n{head}.include {self.netlist}\n.include {ROOT}/cells/cam_array.sp\n"
                f".include {ROOT}/cells/cam_row.sp\n{body}.end\n")
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True, timeout=1800)
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        if done.returncode != 0 or ERROR.search(log):
            raise RuntimeError(f"ngspice failed on {name}; see {self.folder / (name + '.log')}")
        return parse_figures(log)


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

    # Codes from 0 upwards, as a user trims a part: the search stops at the first code that reads correctly.
    reads = {}
    for code in CODES:
        figures = runner.deck(f"trim{code}", search_deck(code), vdd=TRIM_VDD, temp=TRIM_TEMP)
        miss, hit = need(figures, ["miss_read", "hit_read"], f"trim search at code {code}")
        reads[code] = bool(miss) and bool(hit)
        if reads[code]:
            break
    code = choose_code(reads)
    if code is None:
        print("margin: no trim code reads the far-end single mismatch at 25 C and 1.8 V", file=sys.stderr)
        code = max(CODES)

    fall, droop, msen, fall_time, vsg = need(runner.deck("corner", search_deck(code)),
                                             ["f_mv", "d_mv", "msen_ns", "fall_ns", "vsg_mv"], "the corner run")
    fall_mid, droop_mid = need(runner.deck("corner_mid", search_deck(MID_CODE)), ["f_mv", "d_mv"], "the mid-code run")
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
    print(f"f_minus_t_mv = {above:.2f}")
    print(f"t_minus_d_mv = {below:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
