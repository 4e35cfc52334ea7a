#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import margin  # noqa: E402
from model import cam_model  # noqa: E402

PULLDOWN_SWEEP = (0.0, 2.1, 0.02)  # V_ML start, stop, step
LEAK_LEVELS = [round(0.6 + 0.1 * index, 2) for index in range(16)]
CAP_LEVELS = [round(0.6 + 0.1 * index, 2) for index in range(16)]
CAP_FREQUENCY = 100e6
TABLE = re.compile(r"^table (\w+) (\S+) (\S+)\s*$")
TIMING = ["timing_pre_ns", "timing_mismatch_ns", "timing_msen_ns", "timing_release_ns"]
KICKS = ["kick_release_mv", "kick_level_v", "kick_window_ns"]
RELEASE = 0.5e-9  # s, search lines of the previous search return high
EDGE = 50e-12  # s, search line edges
PRE_EDGE = 0.1e-9
MSEN_EDGE = 0.3e-9
SENSE_OFFSETS = [0.25, 0.5, 0.75]  # V below the supply where the sense kick is read


def row(name, sl, slb, wl, pre_n, msen, match):
    """A cam_row instance with every cell storing 1 (bl high through wl), and the given search lines."""
    pairs = " ".join(f"{sl[index]} {slb[index]}" for index in range(16))
    bits = " ".join("vdd 0" for _ in range(16))
    return f"{name} vdd vdd 0 {pairs} {bits} {wl} {pre_n} {msen} 0 0 {match} cam_row"


def block_deck(timing):
    """One cell's pulldown and matched leakage against V_ML, the line's capacitance, and a matched row's kicks.
    timing: (pre_n, mismatch, msen) in s after the previous search released its search lines, from the search run."""
    pre, mismatch, sense = (RELEASE + delay for delay in timing)
    sample = (pre + sense) / 2
    lines = ["* SUPPLIES", "vdd_block vdd 0 {vdd}", "",
             "* PULLDOWN", "* The cell stores 1 through its word line and compares with sl = 0, so x is a hard 0.",
             "xpulldown pd_ml vdd vdd 0 0 vdd vdd 0 cam_cell", "vpulldown pd_ml 0 {vdd}", "",
             "* MATCHED LEAKAGE",
             "* The cells store 0 and slb returns high, so x recovers through the pass device as after a search.",
             f"vslb_src slb_src 0 pwl(0 0 {RELEASE:.4g} 0 {RELEASE + EDGE:.4g} {{vdd}})", "rslb slb_src slb_rec 200",
             "cslb slb_rec 0 25f  $ search line estimate"]
    for index, level in enumerate(LEAK_LEVELS):
        lines.append(f"xleak{index} leak_ml{index} vdd 0 vdd vdd slb_rec vdd 0 cam_cell")
        lines.append(f"vleak{index} leak_ml{index} 0 {level}")

    lines += ["", "* LINE CAPACITANCE", "* Bit 0 of the first row compares with sl0 = 0, so its pulldown is on as in a mismatch."]
    lines.append(row("xrow_fall", ["0"] + ["vdd"] * 15, ["vdd"] + ["0"] * 15, "vdd", "vdd", "0", "match_fall"))
    lines.append(row("xrow_match", ["vdd"] * 16, ["0"] * 16, "vdd", "vdd", "0", "match_match"))
    lines += ["vcap_fall xrow_fall.ml 0 dc {vdd} ac 1", "vcap_match xrow_match.ml 0 dc {vdd} ac 1",
              "cload_fall match_fall 0 10f", "cload_match match_match 0 10f"]

    # Each edge is placed so that its mid point falls where the search run measured it.
    lines += ["", "* KICKS",
              "* A matched row on the search run's timeline: its compare nodes recover from a mismatch, the precharge",
              "* is released, the other search line falls and msen rises.",
              f"vslk_src slk_src 0 pwl(0 0 {RELEASE:.4g} 0 {RELEASE + EDGE:.4g} {{vdd}})", "rslk slk_src sl_kick 200",
              "cslk sl_kick 0 25f  $ search line estimate",
              f"vslbk_src slbk_src 0 pwl(0 {{vdd}} {mismatch - EDGE:.4g} {{vdd}} {mismatch:.4g} 0)",
              "rslbk slbk_src slb_kick 200", "cslbk slb_kick 0 25f  $ search line estimate",
              f"vpre_src pre_src 0 pwl(0 0 {pre - PRE_EDGE / 2:.4g} 0 {pre + PRE_EDGE / 2:.4g} {{vdd}})",
              "rpre pre_src pre_kick 100",
              f"vmsen_src msen_src 0 pwl(0 0 {sense - MSEN_EDGE / 2:.4g} 0 {sense + MSEN_EDGE / 2:.4g} {{vdd}})",
              "rmsen msen_src msen_kick 100",
              row("xrow_kick", ["sl_kick"] * 16, ["slb_kick"] * 16, "vdd", "pre_kick", "msen_kick", "match_kick"),
              "cload_kick match_kick 0 10f", "",
              "* SENSE KICK BELOW THE PRECHARGE LEVEL",
              "* These rows are released early, and a kit PMOS switch pulls each floating line down to its level. The",
              "* switch opens 0.5 ns before msen, so its own kick has settled when the sense kick is read.",
              f"vpre_low_src pre_low_src 0 pwl(0 0 {RELEASE + 0.5e-9:.4g} 0 {RELEASE + 0.6e-9:.4g} {{vdd}})",
              "rpre_low pre_low_src pre_low 100",
              f"vsw_src sw_src 0 pwl(0 {{vdd}} {RELEASE + 0.7e-9:.4g} {{vdd}} {RELEASE + 0.8e-9:.4g} 0 "
              f"{sense - 0.6e-9:.4g} 0 {sense - 0.5e-9:.4g} {{vdd}})",
              "rsw sw_src sw 1k"]
    for index, offset in enumerate(SENSE_OFFSETS):
        lines += [row(f"xrow_low{index}", ["vdd"] * 16, ["0"] * 16, "vdd", "pre_low", "msen_kick", f"match_low{index}"),
                  f"cload_low{index} match_low{index} 0 10f",
                  f"xsw{index} xrow_low{index}.ml sw inj{index} vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 "
                  "ad=0.122 as=0.122 pd=1.42 ps=1.42",
                  f"rinj{index} inj{index} force{index} 2k", f"vforce{index} force{index} 0 {{vdd-{offset}}}"]

    start, stop, step = PULLDOWN_SWEEP
    lines += ["", ".control", "save all",
              f"tran 5p {sense + MSEN_EDGE:.4g}",
              "let vdd_level = v(vdd)[0]",
              "meas tran kick_pre_half when v(pre_kick)=vdd_level/2 rise=1",
              "meas tran kick_msen_half when v(msen_kick)=vdd_level/2 rise=1",
              "meas tran kick_at_release find v(xrow_kick.ml) at=$&kick_pre_half",
              f"meas tran kick_before_sense find v(xrow_kick.ml) at={sense - MSEN_EDGE / 2:.4g}",
              "meas tran kick_at_sense find v(xrow_kick.ml) at=$&kick_msen_half",
              "let kick_window_ns = (kick_msen_half - kick_pre_half) * 1e9",
              "let kick_release_mv = (kick_at_release - kick_before_sense) * 1000",
              "let kick_sense_mv = (kick_before_sense - kick_at_sense) * 1000",
              "let kick_level_v = kick_at_release"]
    lines += [f'echo "{name} = $&{name}"' for name in KICKS]
    lines += ['echo "table sense_kick $&kick_before_sense $&kick_sense_mv"']
    for index in range(len(SENSE_OFFSETS)):
        lines += [f"meas tran low_before{index} find v(xrow_low{index}.ml) at={sense - MSEN_EDGE / 2:.4g}",
                  f"meas tran low_at{index} find v(xrow_low{index}.ml) at=$&kick_msen_half",
                  f"let low_kick{index} = (low_before{index} - low_at{index}) * 1000",
                  f'echo "table sense_kick $&low_before{index} $&low_kick{index}"']
    for index, level in enumerate(LEAK_LEVELS):
        lines.append(f"meas tran leak_at{index} find i(vleak{index}) at={sample:.4g}")
        lines.append(f'echo "table leak {level} $&leak_at{index}"')

    lines += [f"dc vpulldown {start} {stop} {step}", "let pulldown_v = v(pd_ml)", "let pulldown_i = i(vpulldown)",
              "let point = 0", "while point < length(pulldown_v)", "let point_v = pulldown_v[point]",
              "let point_i = pulldown_i[point]", 'echo "table pulldown $&point_v $&point_i"',
              "let point = point + 1", "end"]

    for level in CAP_LEVELS:
        lines += [f"alter vcap_fall dc={level}", f"alter vcap_match dc={level}",
                  f"ac lin 1 {CAP_FREQUENCY:.4g} {CAP_FREQUENCY:.4g}",
                  f"let cap_fall_f = imag(i(vcap_fall)) / {2 * math.pi * CAP_FREQUENCY:.10g}",
                  f"let cap_match_f = imag(i(vcap_match)) / {2 * math.pi * CAP_FREQUENCY:.10g}",
                  f'echo "table cap_fall {level} $&cap_fall_f"', f'echo "table cap_match {level} $&cap_match_f"']
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def with_timing(deck):
    """The margin bench's search deck with the timing that the model needs measured as well."""
    extra = ["meas tran timing_x_level find v(xarray.xword0.xbit0.x) at=$&t_pre",
             "let timing_x_half = timing_x_level / 2",
             "meas tran timing_mismatch when v(xarray.xword0.xbit0.x)=timing_x_half fall=last",
             "meas tran timing_release when v(pre_n)=half fall=1 from=7n",  # the first search releases its lines
             "let timing_pre_ns = t_pre * 1e9", "let timing_mismatch_ns = timing_mismatch * 1e9",
             "let timing_msen_ns = t_msen * 1e9", "let timing_release_ns = timing_release * 1e9"]
    extra += [f'echo "{name} = $&{name}"' for name in TIMING]
    head, found, tail = deck.rpartition(".endc")
    if not found:
        raise RuntimeError("the search deck has no .endc")
    return head + "\n".join(extra) + "\n" + found + tail


def parse_tables(text):
    """{name: [(V, value), ...]} from the lines 'table NAME V VALUE'. A garbled number raises."""
    tables = {}
    for line in text.splitlines():
        match = TABLE.match(line.strip())
        if match:
            try:
                point = (float(match[2]), float(match[3]))
            except ValueError:
                raise RuntimeError(f"garbled table line: {line.strip()}") from None
            tables.setdefault(match[1], []).append(point)
    return tables


def line_parameters(tables, kicks):
    """The model's line from the block tables (currents drawn from the line positive) and the kick figures."""
    for name in ["pulldown", "leak", "cap_fall", "cap_match", "sense_kick"]:
        if not tables.get(name):
            raise RuntimeError(f"the block run printed no {name} table")
    release_mv, level, window_ns = kicks

    # ngspice gives a source's current into its + node, which is minus the current the line draws
    def drawn(name):
        return cam_model.Table([(volts, -amps) for volts, amps in tables[name]], name)

    def cap(name):
        return cam_model.Table([(volts, abs(farads)) for volts, farads in tables[name]], name)

    sense_kick = cam_model.Table([(volts, kick / 1000) for volts, kick in tables["sense_kick"]], "sense_kick")
    line = cam_model.LineParameters(pulldown=drawn("pulldown"), leak=drawn("leak"), cap_fall=cap("cap_fall"),
                                    cap_match=cap("cap_match"), v_release=level, release_kick=0, sense_kick=sense_kick)

    # The row's drop before msen holds its own leakage, which the model adds again over the search window.
    window = window_ns * 1e-9 - MSEN_EDGE / 2
    leaked = level - cam_model.discharge(level, window, cam_model.matched_current(line, line.cells), line.cap_match)
    line.release_kick = release_mv / 1000 - leaked
    return line


def figures_of(log_text, names, what):
    """The named figures of an ngspice log; a missing or non-finite one raises."""
    values = margin.need(margin.parse_figures(log_text), names, what)
    for name, value in zip(names, values):
        if not math.isfinite(value):
            raise RuntimeError(f"{what} printed {name} = {value}")
    return values


def run_deck(runner, name, body):
    runner.deck(name, body)
    return (runner.folder / f"{name}.log").read_text()


def main():
    environment = os.environ
    try:
        folder, header, netlist = environment["SIGNOFF_DIR"], environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model: {missing} is not set; this command runs under signoff", file=sys.stderr)
        return 2
    runner = margin.Runner(folder, header, netlist)

    # TRANSISTORS
    log = run_deck(runner, "model_search", with_timing(margin.search_deck(margin.MID_CODE)))
    fall_mv, droop_mv, msen_ns = figures_of(log, ["f_mv", "d_mv", "msen_ns"], "the search run")
    pre_ns, mismatch_ns, sense_ns, release_ns = figures_of(log, TIMING, "the search run")
    timing = cam_model.Timing(t_pre=pre_ns * 1e-9, t_mismatch=mismatch_ns * 1e-9, t_msen=sense_ns * 1e-9)
    (threshold_mv,) = figures_of(run_deck(runner, "model_threshold", margin.threshold_deck()), ["threshold_mv"],
                                 "the sense threshold run")

    # BLOCKS
    # The block decks follow the search run's timeline from the falling pre_n, where the previous search
    # released its search lines, because the matched compare nodes are still recovering from it.
    delays = [(time - release_ns) * 1e-9 for time in (pre_ns, mismatch_ns, sense_ns)]
    if min(delays) <= 0:
        raise RuntimeError(f"search run timing out of order: {pre_ns}, {mismatch_ns}, {sense_ns} after {release_ns} ns")
    log = run_deck(runner, "model_blocks", block_deck(delays))
    line = line_parameters(parse_tables(log), figures_of(log, KICKS, "the block run"))

    # MODEL
    model_fall = cam_model.fall(line, timing) * 1000
    model_droop = cam_model.droop(line, timing) * 1000
    model_margin = model_fall - model_droop
    transistor_margin = fall_mv - droop_mv
    above, below = cam_model.sense_sides(model_fall, model_droop, threshold_mv)
    vdd = float(environment.get("SIGNOFF_VDD", line.v_release))

    print(f"margin_model_mv = {model_margin:.2f}")
    print(f"margin_transistor_mv = {transistor_margin:.2f}")
    print(f"margin_error_pct = {cam_model.error_pct(model_margin, transistor_margin):.2f}")
    print(f"model_f_mv = {model_fall:.2f}")
    print(f"model_d_mv = {model_droop:.2f}")
    print(f"f_mv = {fall_mv:.2f}")
    print(f"d_mv = {droop_mv:.2f}")
    print(f"msen_ns = {msen_ns:.4f}")
    print(f"t_mv = {threshold_mv:.2f}")
    print(f"model_f_minus_t_mv = {above:.2f}")
    print(f"model_t_minus_d_mv = {below:.2f}")
    print(f"ml_cap_ff = {line.cap_fall(vdd) * 1e15:.2f}")
    print(f"pulldown_ua = {line.pulldown(vdd) * 1e6:.3f}")
    print(f"leak_na = {line.leak(vdd) * 1e9:.3f}")
    print(f"release_kick_mv = {line.release_kick * 1000:.2f}")
    print(f"sense_kick_mv = {line.sense_kick(vdd) * 1000:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
