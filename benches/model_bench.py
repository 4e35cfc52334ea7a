#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches"), str(ROOT / "scripts")]

import margin  # noqa: E402
import mismatch  # noqa: E402
from make_benches import DEFAULT_TRIM  # noqa: E402
from model import cam_model  # noqa: E402

PULLDOWN_SWEEP = (0.0, 2.1, 0.02)  # V_ML start, stop, step
LEAK_LEVELS = [round(0.6 + 0.1 * index, 2) for index in range(16)]
CAP_LEVELS = [round(0.6 + 0.2 * index, 2) for index in range(8)]
CAP_FREQUENCY = 100e6
TABLE = re.compile(r"^table (\w+) (\S+) (\S+)\s*$")
PERIPHERY = ["edge_ns", "pre_ns", "compare_ns", "vddp_v", "replica_compare_v"]
KICKS = ["kick_release_mv", "kick_level_v", "kick_window_ns"]
RELEASE = 0.5e-9  # s, search lines of the previous search return high
EDGE = 50e-12  # s, search line edges
PRE_EDGE = 0.1e-9
MSEN_EDGE = 0.3e-9
SENSE_OFFSETS = [0.25, 0.5, 0.75]  # V below the supply where the sense kick is read
REPLICA_LEVELS = [round(0.8 + 0.05 * index, 2) for index in range(25)]
RAMP_SLOPES = [0.1e9, 1e9, 3e9]  # V/s, the forced replica line
RAMP_START = 2e-9
RAMP_DEPTH = 1.0  # V, the forced line stops this far below the supply
STOP = 8e-9
FORCE_RATE = 1e9  # V/s, the replica line forced down and up
FORCE_START = 0.5e-9
BIT_CODES = (0, 1, 2, 4)

# One search with the clock edge at 5 ns, read before the clock falls, as the margin deck's single search.
REFERENCE = margin.Timeline(stop_ns=8, key_ns=0, edge_ns=5, window_ns=2, read_ns=7.9)

# Sense amplifier threshold sigma, 30 mismatch samples at tt: the note on the match sense amplifier threshold,
# section on the deck's mismatch run.
SENSE_SIGMA = 11.26e-3
# Detector trip sigma, 30 mismatch samples: the note on the replica detector offset, section Results. tt and sf
# were not run and take the largest.
TRIP_SIGMA = {"ff": 26.5e-3, "fs": 22.7e-3, "ss": 24.2e-3}
TRIP_SIGMA_OTHER = max(TRIP_SIGMA.values())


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




# PERIPHERY AND REPLICA DECK

def code_levels(code, vdd):
    return [vdd * margin.bit(code, index) for index in range(3)]


def periphery_deck(vdd, code=DEFAULT_TRIM):
    """phase_gen and one search-line driver with a column's load give the pre_n release and the mismatched compare
    node's fall. Replica copies give the line's level at that fall, its current and capacitance for every code, and
    the detector's trip and delay against a forced line."""
    lines = ["* SUPPLIES", margin.source_line("vdd_macro"), margin.source_line("vdd_buffers"),
             "vhdr_sleep hdr_sleep 0 0", "xpower hdr_sleep vdd vddp 0 power_gate", "",
             "* CLOCK AND COMMAND", margin.source_line("vclk", timeline=REFERENCE),
             "xbuf_clk gclk_src 0 0 vbuf vbuf gclk sky130_fd_sc_hd__clkbuf_4",
             margin.source_line("vse"), "xbuf_se se_src 0 0 vbuf vbuf se sky130_fd_sc_hd__buf_2",
             "xphase gclk gclk se 0 0 lclk wclk pre_n eval wr clr vddp 0 phase_gen",
             "* The other 16 drivers, 17 line precharge devices and 16 sense amplifiers, from the phase_gen comments.",
             "cpre pre_n 0 150f", "ceval eval 0 55f", "clclk lclk 0 55f", "cclr clr 0 20f", "",
             "* SEARCH LINE",
             "* Key bit 0 is low, so sl falls. The cell storing 1 is the mismatch and the 15 storing 0 only load it.",
             "vkey key_src 0 0", "xbuf_key key_src 0 0 vbuf vbuf key sky130_fd_sc_hd__buf_2",
             "xsl key lclk eval 0 sl slb vddp 0 sl_driver",
             "csl sl 0 15.4f  $ a column's wiring, as on the replica search line", "cslb slb 0 15.4f",
             "xmis vddp vdd vdd 0 sl slb vdd 0 cam_cell"]
    lines += [f"xcol{index} vddp vdd 0 vdd sl slb vdd 0 cam_cell" for index in range(15)]

    lines += ["", "* REPLICA LINE AT ITS COMPARE",
              "* Search line held high, so the line keeps its level through release and evaluate.",
              "xrfree vddp pre_n eval trim0 trim1 trim2 msen_free vdd vddp 0 replica_ml", "cmsen_free msen_free 0 150f"]
    lines += [f"vtrim{index} trim{index} 0 {level:.6g}" for index, level in enumerate(code_levels(code, vdd))]

    lines += ["", "* DETECTOR", "* Each copy's line is forced from its precharge level down a ramp of its own slope, "
              "with no pulldown on.",
              "vdpre dpre_src 0 pwl(0 0 1n 0 1.1n {vdd})", "rdpre dpre_src dpre 100",
              "vden den_src 0 pwl(0 0 1.2n 0 1.3n {vdd})", "rden den_src den 100"]
    for index, slope in enumerate(RAMP_SLOPES):
        end = RAMP_START + RAMP_DEPTH / slope
        lines += [f"xdet{index} vddp dpre den 0 0 0 msen_det{index} vdd vddp 0 replica_ml",
                  f"cmsen_det{index} msen_det{index} 0 150f",
                  f"vramp{index} ramp{index} 0 pwl(0 {{vdd}} {RAMP_START:.4g} {{vdd}} {end:.4g} {{vdd-{RAMP_DEPTH}}})",
                  f"rramp{index} ramp{index} xdet{index}.rml 50"]

    saved = ["v(vdd)", "v(vddp)", "v(gclk)", "v(pre_n)", "v(xmis.x)", "v(xrfree.rml)"]
    for index in range(len(RAMP_SLOPES)):
        saved += [f"v(xdet{index}.rml)", f"v(xdet{index}.trip_n)", f"v(msen_det{index})"]
    lines += ["", ".ic v(vdd)={vdd} v(vddp)={vdd} v(vbuf)={vdd}", ".option reltol=3e-4", ".save " + " ".join(saved)]

    edge = REFERENCE.edge_ns
    lines += ["", ".control", f"tran 20p {STOP * 1e9:g}n 0 50p uic",
              "meas tran vdd_level find v(vdd) at=1n", "let half = vdd_level / 2",
              f"meas tran t_edge when v(gclk)=half rise=1 from={REFERENCE.window_ns:g}n",
              f"meas tran t_pre when v(pre_n)=half rise=1 from={REFERENCE.window_ns:g}n",
              "meas tran x_level find v(xmis.x) at=$&t_pre", "let x_half = x_level / 2",
              "meas tran t_compare when v(xmis.x)=x_half fall=last",
              "meas tran vddp_v find v(vddp) at=$&t_compare",
              "meas tran replica_compare_v find v(xrfree.rml) at=$&t_compare",
              f"let edge_ns = (t_edge - {edge:g}n) * 1e9", f"let pre_ns = (t_pre - {edge:g}n) * 1e9",
              f"let compare_ns = (t_compare - {edge:g}n) * 1e9"]
    lines += [f'echo "{name} = $&{name}"' for name in PERIPHERY]
    for index, slope in enumerate(RAMP_SLOPES):
        lines += [f"meas tran trip{index} when v(xdet{index}.trip_n)=half fall=1 from={RAMP_START * 1e9:g}n",
                  f"meas tran fire{index} when v(msen_det{index})=half rise=1 from={RAMP_START * 1e9:g}n",
                  f"meas tran line{index} find v(xdet{index}.rml) at=$&trip{index}",
                  f"meas tran supply{index} find v(vddp) at=$&trip{index}",
                  f"let drop{index} = supply{index} - line{index}", f"let delay{index} = fire{index} - trip{index}",
                  f'echo "table trip_drop {slope:.4g} $&drop{index}"',
                  f'echo "table trip_delay {slope:.4g} $&delay{index}"']

    lines.append(".endc")
    return "\n".join(lines) + "\n"


def replica_deck(vdd):
    """The replica line's current and capacitance against its level, from one transient in which each copy's line is
    forced down and back up at the same rate: the mean of the two currents is the pulldowns' and the difference is
    the capacitance's. Codes 1, 2 and 4 add one trim bit each to code 0, and the other codes are their sums."""
    top, bottom = vdd, REPLICA_LEVELS[0] - 0.05
    turn = (top - bottom) / FORCE_RATE
    lines = ["* SUPPLIES", margin.source_line("vdd_macro"), "vhdr_sleep hdr_sleep 0 0",
             "xpower hdr_sleep vdd vddp 0 power_gate", "",
             "* REPLICAS", "* Search line tied low, so the six pulldowns conduct.",
             f"vforce force 0 pwl(0 {top:.6g} {FORCE_START:.4g} {top:.6g} {FORCE_START + turn:.4g} {bottom:.6g} "
             f"{FORCE_START + 2 * turn:.4g} {top:.6g})"]
    for code in BIT_CODES:
        levels = " ".join(f"{level:.6g}" for level in code_levels(code, vdd))
        lines += [f"xrline{code} 0 vdd 0 {' '.join(f'trim{code}_{index}' for index in range(3))} msen{code} vdd vddp "
                  "0 replica_ml", f"cmsen{code} msen{code} 0 150f", f"vline{code} xrline{code}.rml force 0"]
        lines += [f"vtrim{code}_{index} trim{code}_{index} 0 {level:.6g}"
                  for index, level in enumerate(code_levels(code, vdd))]
    lines += ["", ".ic v(vdd)={vdd} v(vddp)={vdd}", ".control", f"tran 5p {FORCE_START + 2 * turn:.4g} 0 5p uic"]
    for code in BIT_CODES:
        for index, level in enumerate(REPLICA_LEVELS):
            if level >= top - 0.02:
                continue
            name = f"c{code}_{index}"
            lines += [f"meas tran down_{name} find i(vline{code}) when v(force)={level} fall=1",
                      f"meas tran up_{name} find i(vline{code}) when v(force)={level} rise=1",
                      f"let current_{name} = (down_{name} + up_{name}) / 2",
                      f"let cap_{name} = (down_{name} - up_{name}) / {2 * FORCE_RATE:.6g}",
                      f'echo "table replica_current_c{code} {level} $&current_{name}"',
                      f'echo "table replica_cap_c{code} {level} $&cap_{name}"']
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def code_tables(tables):
    """Every code's current and capacitance tables from those of codes 0, 1, 2 and 4."""
    for code in BIT_CODES:
        for kind in ["current", "cap"]:
            if not tables.get(f"replica_{kind}_c{code}"):
                raise RuntimeError(f"the replica run printed no replica_{kind}_c{code} table")
    for code in margin.CODES:
        if code in BIT_CODES:
            continue
        for kind in ["current", "cap"]:
            base = dict(tables[f"replica_{kind}_c0"])
            total = dict(base)
            for weight in (1, 2, 4):
                if code & weight:
                    added = dict(tables[f"replica_{kind}_c{weight}"])
                    total = {volts: total[volts] + added[volts] - base[volts] for volts in total}
            tables[f"replica_{kind}_c{code}"] = sorted(total.items())
    return tables


def replica_parameters(tables, figures, code):
    """The replica line at one code (currents drawn from the line positive), and its level at the compare edge,
    moved from the deck's own code in proportion to the capacitance."""
    for name in [f"replica_current_c{code}", f"replica_cap_c{code}", f"replica_cap_c{DEFAULT_TRIM}"]:
        if not tables.get(name):
            raise RuntimeError(f"the periphery run printed no {name} table")
    current = cam_model.Table([(volts, -amps) for volts, amps in tables[f"replica_current_c{code}"]],
                              f"replica_current_c{code}")
    cap = cam_model.Table([(volts, abs(farads)) for volts, farads in tables[f"replica_cap_c{code}"]],
                          f"replica_cap_c{code}")
    deck_cap = cam_model.Table([(volts, abs(farads)) for volts, farads in tables[f"replica_cap_c{DEFAULT_TRIM}"]],
                               f"replica_cap_c{DEFAULT_TRIM}")
    vddp, level = figures["vddp_v"], figures["replica_compare_v"]
    start = vddp - (vddp - level) * deck_cap(level) / cap(level)
    return cam_model.Replica(current=current, cap=cap, v_compare=start)


def detector_parameters(tables, vddp):
    for name in ["trip_drop", "trip_delay"]:
        if len(tables.get(name, [])) != len(RAMP_SLOPES):
            raise RuntimeError(f"the periphery run printed {len(tables.get(name, []))} {name} points, "
                               f"not {len(RAMP_SLOPES)}")
    return cam_model.fit_detector(tables["trip_drop"], vddp, tables["trip_delay"])


def reference_deck(netlist, code=DEFAULT_TRIM):
    """The combined mismatch bench's lighter array (words 0 and 1 and one scaled row) searched once, stopped once
    msen has fired."""
    return mismatch.search_deck(netlist, code, REFERENCE)


def at_trim_corner(header):
    """The header at the trim search's supply and temperature, the process kept."""
    text, supplies = re.subn(r"(?m)^\.param vdd=\S+[ \t]*$", f".param vdd={margin.TRIM_VDD:g}", header)
    text, temps = re.subn(r"(?m)^\.temp \S+[ \t]*$", f".temp {margin.TRIM_TEMP:g}", text)
    if supplies != 1 or temps != 1:
        raise RuntimeError("the header does not set the supply and the temperature once each")
    return text


def run_deck(runner, name, body):
    runner.deck(name, body)
    return (runner.folder / f"{name}.log").read_text()


# MODEL

def periphery_times(figures):
    """(compare edge, pre_n's release, the compare node's fall) in s on the reference timeline."""
    edge = REFERENCE.edge_ns * 1e-9
    return edge, edge + figures["pre_ns"] * 1e-9, edge + figures["compare_ns"] * 1e-9


def predict(runner, vdd, tag=""):
    """Block runs at the runner's corner and the model's figures for every code: {code: (t_msen, f, d, trip slope,
    f slope, d slope)} with times in s and levels in V, the detector, the row's line, the block tables and the
    periphery's figures."""
    log = run_deck(runner, f"model_periphery{tag}", periphery_deck(vdd))
    figures = dict(zip(PERIPHERY, figures_of(log, PERIPHERY, "the periphery run")))
    tables = parse_tables(log)
    tables.update(code_tables(parse_tables(run_deck(runner, f"model_replica{tag}", replica_deck(vdd)))))
    detector = detector_parameters(tables, figures["vddp_v"])
    edge, t_pre, t_compare = periphery_times(figures)
    if not 0 < t_pre <= t_compare:
        raise RuntimeError(f"periphery timing out of order: pre_n {t_pre}, compare {t_compare}")

    sense = {code: cam_model.sense_time(replica_parameters(tables, figures, code), detector, t_compare)
             for code in margin.CODES}

    # The row's kicks are read on the timeline of the decks' code.
    log = run_deck(runner, f"model_blocks{tag}", block_deck([t_pre, t_compare, sense[DEFAULT_TRIM][0]]))
    line = line_parameters(parse_tables(log), figures_of(log, KICKS, "the block run"))

    results = {}
    for code, (t_msen, trip_slope) in sense.items():
        timing = cam_model.Timing(t_pre=t_pre, t_mismatch=t_compare, t_msen=t_msen)
        results[code] = (t_msen - edge, cam_model.fall(line, timing), cam_model.droop(line, timing), trip_slope,
                         cam_model.slope_at(line, timing, True), cam_model.slope_at(line, timing, False))
    return results, detector, line, tables, figures


def model_trim_code(results, threshold):
    """The trim rule on the model's reads at each code."""
    return margin.choose_code({code: cam_model.reads(fall, droop, threshold)
                               for code, (_, fall, droop, *_) in results.items()})


def main():
    environment = os.environ
    try:
        folder, header, netlist = environment["SIGNOFF_DIR"], environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model: {missing} is not set; this command runs under signoff", file=sys.stderr)
        return 2
    runner = margin.Runner(folder, header, netlist)
    if not runner.extracted_row:
        raise RuntimeError("the reference array's scaled row is made from the extracted row, and the netlist holds none")
    vdd, temp = runner.corner()
    trip_sigma = TRIP_SIGMA.get(environment.get("SIGNOFF_PROCESS", ""), TRIP_SIGMA_OTHER)

    # TRANSISTORS
    log = run_deck(runner, "model_reference", reference_deck(runner.netlist))
    fall_mv, droop_mv, msen_ns = figures_of(log, ["f_mv", "d_mv", "msen_ns"], "the reference run")
    (threshold_mv,) = figures_of(run_deck(runner, "model_threshold", margin.threshold_deck()), ["threshold_mv"],
                                 "the sense threshold run")

    # MODEL AT THE CORNER
    results, detector, line, tables, _ = predict(runner, vdd)
    model_msen, model_fall, model_droop, trip_slope, fall_slope, droop_slope = results[DEFAULT_TRIM]
    model_margin = (model_fall - model_droop) * 1000
    transistor_margin = fall_mv - droop_mv
    above, below = cam_model.sense_sides(model_fall * 1000, model_droop * 1000, threshold_mv)
    sigma_above = cam_model.combined_sigma(SENSE_SIGMA, trip_sigma, trip_slope, fall_slope) * 1000
    sigma_below = cam_model.combined_sigma(SENSE_SIGMA, trip_sigma, trip_slope, droop_slope) * 1000

    # MODEL AT THE TRIM SEARCH'S SUPPLY AND TEMPERATURE
    if (vdd, temp) == (margin.TRIM_VDD, margin.TRIM_TEMP):
        trim_results, trim_threshold = results, threshold_mv
    else:
        runner.header = at_trim_corner(runner.header)
        trim_results, *_ = predict(runner, margin.TRIM_VDD, "_trim")
        (trim_threshold,) = figures_of(run_deck(runner, "model_threshold_trim", margin.threshold_deck()),
                                       ["threshold_mv"], "the sense threshold run at the trim corner")
    trim_code = model_trim_code(trim_results, trim_threshold / 1000)

    print(f"margin_model_mv = {model_margin:.2f}")
    print(f"margin_transistor_mv = {transistor_margin:.2f}")
    print(f"margin_error_pct = {cam_model.error_pct(model_margin, transistor_margin):.2f}")
    print(f"model_f_mv = {model_fall * 1000:.2f}")
    print(f"model_d_mv = {model_droop * 1000:.2f}")
    print(f"f_mv = {fall_mv:.2f}")
    print(f"d_mv = {droop_mv:.2f}")
    print(f"model_msen_ns = {model_msen * 1e9:.4f}")
    print(f"msen_ns = {msen_ns:.4f}")
    print(f"msen_error_ps = {(model_msen * 1e9 - msen_ns) * 1000:.1f}")
    for code, (_, fall, droop, *_) in results.items():
        print(f"model_margin_c{code}_mv = {(fall - droop) * 1000:.2f}")
    for code, (t_msen, *_) in results.items():
        print(f"model_msen_c{code}_ns = {t_msen * 1e9:.4f}")
    print(f"model_trim_code = {trim_code if trim_code is not None else -1}")
    print(f"t_mv = {threshold_mv:.2f}")
    print(f"model_f_minus_t_mv = {above:.2f}")
    print(f"model_t_minus_d_mv = {below:.2f}")
    print(f"model_f_minus_t_sigma = {above / sigma_above:.2f}")
    print(f"model_t_minus_d_sigma = {below / sigma_below:.2f}")
    print(f"model_sigma_f_mv = {sigma_above:.2f}")
    print(f"model_sigma_d_mv = {sigma_below:.2f}")
    print(f"detector_trip_mv = {detector.trip_drop * 1000:.1f}")
    print(f"detector_lag_ps = {detector.lag * 1e12:.1f}")
    print(f"detector_delay_ns = {detector.delay(trip_slope) * 1e9:.4f}")
    print(f"replica_slope_v_per_ns = {trip_slope * 1e-9:.3f}")
    level = detector.vddp - detector.trip_drop
    caps = [abs(cam_model.Table(tables[f"replica_cap_c{code}"], "cap")(level)) for code in (0, 1)]
    print(f"replica_cap_ff = {caps[0] * 1e15:.2f}")
    print(f"trim_unit_ff = {(caps[1] - caps[0]) * 1e15:.3f}")
    print(f"ml_cap_ff = {line.cap_fall(vdd) * 1e15:.2f}")
    print(f"pulldown_ua = {line.pulldown(vdd) * 1e6:.3f}")
    print(f"release_kick_mv = {line.release_kick * 1000:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
