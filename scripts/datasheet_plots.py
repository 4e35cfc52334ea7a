#!/usr/bin/env python3

import argparse
import csv
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import margin  # noqa: E402
from make_benches import DEFAULT_TRIM  # noqa: E402

CORNERS = ["tt", "ss", "ff", "fs", "sf"]
MARGIN_LIMIT_MV = 150
SIZE = (6, 3.5)  # inches, at 100 dpi
DPI = 100

# Word 1 holds the key and word 0 misses it in bit 0, at the far end of its line.
MATCHED_LINE = "v(xarray.xword1.ml)"
MISMATCH_LINE = "v(xarray.xword0.ml)"
TRACES = [MATCHED_LINE, MISMATCH_LINE, "v(vddp)", "v(msen)"]


class PlotError(RuntimeError):
    pass


# RUN LABELS
def commit_label():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise PlotError("git rev-parse failed: " + head.stderr.strip())
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                            text=True)
    return head.stdout.strip() + ("+" if status.stdout.strip() else "")


def row_kind(netlist):
    """The drawn row comes into a run's netlist extracted; without its layout the schematic is included. The
    periphery has no layout yet, so it is always simulated from its schematics."""
    row = "extracted row" if margin.defines(netlist, "cam_row") else "schematic row"
    return f"{row}, schematic periphery"


# SIGN-OFF VALUES
def read_values(path):
    """{(row, where): value} of a values.csv that signoff wrote."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing; run the margin bench first")
    with open(path, newline="") as stream:
        table = csv.DictReader(stream)
        if not table.fieldnames or not {"row", "where", "value"} <= set(table.fieldnames):
            raise PlotError(f"{path} has no row, where and value columns")
        values = {}
        for line in table:
            text = (line["value"] or "").strip()
            try:
                number = float(text)
            except ValueError:
                raise PlotError(f"{path}: {line['row']} at {line['where']} is '{text}', not a number") from None
            values[(line["row"], line["where"])] = number
    return values


def figure(values, row, where):
    """One figure, which must be there and finite."""
    if (row, where) not in values:
        raise PlotError(f"values.csv holds no {row} at {where}")
    number = values[(row, where)]
    if not math.isfinite(number):
        raise PlotError(f"{row} at {where} is {number}")
    return number


# WAVEFORMS
def parse_wrdata(text, names):
    """{name: [values]} of a wrdata file written with wr_singlescale and wr_vecnames; the first column is time."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise PlotError("the waveform file is empty")
    header = lines[0]
    missing = [name for name in ["time", *names] if name not in header]
    if missing:
        raise PlotError(f"the waveform file has no {', '.join(missing)}")
    columns = {name: [] for name in header}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise PlotError(f"line {number} of the waveform file has {len(words)} columns, not {len(header)}")
        for name, word in zip(header, words):
            columns[name].append(float(word))
    if not columns["time"]:
        raise PlotError("the waveform file holds no time point")
    return {name: columns[name] for name in ["time", *names]}


def search_waveforms(run, code, out):
    """Runs the margin bench's corner search again at the trim code, with the run's own header and netlist, and
    returns the waveforms and the figures that the deck printed."""
    header, netlist = run / "header.spice", run / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            raise PlotError(f"{path} is missing; run the margin bench first")
    spiceinit = run.parent.parent.parent / "spice"
    if not (spiceinit / ".spiceinit").is_file():
        raise PlotError(f"{spiceinit / '.spiceinit'} is missing")
    # The run's .spiceinit sets one thread and the kit's options; ngspice finds it through this variable.
    os.environ["SPICE_USERINIT_DIR"] = str(spiceinit.resolve())

    out.mkdir(parents=True, exist_ok=True)
    name = f"search_{run.name}"
    data = out / f"{name}.txt"
    data.unlink(missing_ok=True)
    timeline = margin.ONE_SEARCH
    lines = margin.circuit(code, timeline=timeline)
    lines += [".control", timeline.step(), *margin.measures(timeline=timeline), "set wr_singlescale",
              "set wr_vecnames", f"wrdata {data.name} " + " ".join(TRACES), ".endc"]
    runner = margin.Runner(out, header, netlist)
    try:
        figures = runner.deck(name, "\n".join(lines) + "\n")
    except RuntimeError as failure:
        raise PlotError(str(failure)) from None
    if not data.is_file():
        raise PlotError(f"ngspice wrote no {data}")
    return parse_wrdata(data.read_text(), TRACES), figures, runner


# FIGURES
def new_figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8})
    figure_, axes = pyplot.subplots(figsize=SIZE, dpi=DPI)
    return pyplot, figure_, axes


def save(pyplot, figure_, png):
    figure_.tight_layout()
    figure_.savefig(png, dpi=DPI)
    pyplot.close(figure_)
    print(f"{png}: {Path(png).stat().st_size // 1024} kB")


def plot_search(margin_dir, corner, png, out):
    margin_dir = Path(margin_dir)
    run = margin_dir / "spec" / "margin" / corner
    log = run / "command.log"
    if not log.is_file():
        raise PlotError(f"{log} is missing; run the margin bench at {corner} first")
    try:
        code, signed_off = margin.need(margin.parse_figures(log.read_text()), ["trim_code", "margin_mv"], str(log))
    except (RuntimeError, ValueError) as failure:
        raise PlotError(str(failure)) from None
    code = int(code)
    waves, figures, runner = search_waveforms(run, code, Path(out))

    # The waveforms must be those of the sign-off figure: the same deck at the same corner and code.
    fall, droop = margin.need(figures, ["f_mv", "d_mv"], "the waveform run")
    if abs((fall - droop) - signed_off) > 1.0:
        raise PlotError(f"the waveform run gives a margin of {fall - droop:.2f} mV against {signed_off:.2f} mV "
                        f"signed off at {corner}")
    vdd, temp = runner.corner()
    kind = row_kind(run / "cells.spice")

    pyplot, figure_, axes = new_figure()
    time = [point * 1e9 for point in waves["time"]]
    styles = [(MATCHED_LINE, "ML, matched word", "tab:blue", "-"),
              (MISMATCH_LINE, "ML, far-end single mismatch", "tab:red", "-"),
              ("v(vddp)", "VDDP", "0.4", "--"), ("v(msen)", "msen", "tab:green", "-")]
    for name, label, colour, line in styles:
        axes.plot(time, waves[name], color=colour, linestyle=line, linewidth=1.2, label=label)
    start = [t for t, level in zip(time, waves["v(msen)"]) if t > margin.ONE_SEARCH.window_ns and level > vdd / 10]
    if start:
        axes.axvline(start[0], color="0.6", linewidth=0.8, linestyle=":")
        axes.annotate(f"margin {fall - droop:.0f} mV", (start[0], vdd * 0.55), xytext=(4, 0),
                      textcoords="offset points", fontsize=8)
    axes.set_xlim(margin.ONE_SEARCH.edge_ns - 1, margin.ONE_SEARCH.stop_ns)
    axes.set_ylim(-0.1, vdd * 1.1)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.set_title(f"One search at {corner} ({vdd:g} V, {temp:g} C), trim code {code}\n{kind}, commit {commit_label()}")
    axes.legend(loc="lower left", fontsize=7, frameon=False)
    axes.grid(alpha=0.3)
    save(pyplot, figure_, png)


def plot_corners(margin_dir, png, corners=CORNERS):
    margin_dir = Path(margin_dir)
    values = read_values(margin_dir / "spec" / "values.csv")
    trimmed = [figure(values, "margin_mv", corner) for corner in corners]
    middle = [figure(values, "margin_mid_code_mv", corner) for corner in corners]
    kinds, ticks = set(), []
    for corner in corners:
        run = margin_dir / "spec" / "margin" / corner
        for path in (run / "cells.spice", run / "header.spice"):
            if not path.is_file():
                raise PlotError(f"{path} is missing")
        kinds.add(row_kind(run / "cells.spice"))
        vdd, temp = margin.corner_of((run / "header.spice").read_text())
        ticks.append(f"{corner}\n{vdd:g} V, {temp:g} C")

    pyplot, figure_, axes = new_figure()
    places = range(len(corners))
    width = 0.38
    bars = axes.bar([x - width / 2 for x in places], trimmed, width, color="tab:blue", label="margin_mv (trimmed)")
    axes.bar_label(bars, fmt="%.0f", fontsize=7)
    bars = axes.bar([x + width / 2 for x in places], middle, width, color="tab:gray",
                    label="margin_mid_code_mv (mid code)")
    axes.bar_label(bars, fmt="%.0f", fontsize=7)
    axes.axhline(MARGIN_LIMIT_MV, color="tab:red", linewidth=1, linestyle="--", label=f"{MARGIN_LIMIT_MV} mV limit")
    axes.set_xticks(list(places), ticks)
    axes.set_ylim(min(0, *trimmed, *middle) * 1.15, max(MARGIN_LIMIT_MV, *trimmed, *middle) * 1.2)
    axes.set_xlabel("corner")
    axes.set_ylabel("margin at msen (mV)")
    axes.set_title(f"Match-line margin by corner\n{', '.join(sorted(kinds))}, commit {commit_label()}")
    axes.legend(loc="upper right", fontsize=7, frameon=False, ncols=3)
    axes.grid(axis="y", alpha=0.3)
    save(pyplot, figure_, png)


def read_split(path):
    """[(label, pJ)] of the energy split's table, and the macro's supply energy from its last line."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing; run make energy-split first")
    with open(path, newline="") as stream:
        lines = list(csv.DictReader(stream))
    try:
        blocks = [(line["label"], float(line["pj"])) for line in lines if line["block"] != "search_pj"]
        totals = [float(line["pj"]) for line in lines if line["block"] == "search_pj"]
    except (KeyError, TypeError, ValueError) as failure:
        raise PlotError(f"{path} is garbled: {failure}") from None
    if len(totals) != 1 or not blocks:
        raise PlotError(f"{path} has no blocks or no search_pj line")
    return blocks, totals[0]


def plot_energy(split_csv, png, limit_pj=8.0):
    blocks, total = read_split(split_csv)
    # Blocks under 20 fJ either way (no write, no decode, the rails) are summed into one bar at the bottom.
    shown = sorted([(label, pj) for label, pj in blocks if abs(pj) >= 0.02], key=lambda item: item[1])
    others = sum(pj for _, pj in blocks) - sum(pj for _, pj in shown)
    shown = [(f"{len(blocks) - len(shown)} other blocks", others)] + shown

    pyplot, figure_, axes = new_figure()
    bars = axes.barh([label for label, _ in shown], [pj for _, pj in shown], color="tab:blue")
    axes.bar_label(bars, fmt="%.2f", fontsize=7, padding=2)
    lowest = min(pj for _, pj in shown)
    axes.set_xlim(lowest - 0.4 if lowest < 0 else 0, max(pj for _, pj in shown) * 1.2)  # room for a negative label
    axes.axvline(0, color="0.3", linewidth=0.8)
    axes.set_xlabel("energy in the measured search (pJ)")
    axes.set_title(f"Search energy by block at tt: {total:.2f} pJ against the {limit_pj:g} pJ limit\n"
                   f"extracted row, schematic periphery, commit {commit_label()}")
    axes.grid(axis="x", alpha=0.3)
    save(pyplot, figure_, png)


def plot_trim(model_dir, png, corners=CORNERS):
    """The model's margin at each trim code, and the transistors' margin at the decks' code, by corner."""
    model_dir = Path(model_dir)
    pyplot, figure_, axes = new_figure()
    codes = list(range(8))
    for corner in corners:
        log = model_dir / "spec" / "model" / corner / "command.log"
        if not log.is_file():
            raise PlotError(f"{log} is missing; run the model bench at {corner} first")
        figures = margin.parse_figures(log.read_text())
        try:
            model = margin.need(figures, [f"model_margin_c{code}_mv" for code in codes], str(log))
            transistors, chosen = margin.need(figures, ["margin_transistor_mv", "model_trim_code"], str(log))
        except (RuntimeError, ValueError) as failure:
            raise PlotError(str(failure)) from None
        line, = axes.plot(codes, model, marker="o", markersize=3, linewidth=1.2,
                          label=f"{corner}, model's rule picks {chosen:.0f}")
        axes.plot([DEFAULT_TRIM], [transistors], marker="x", markersize=7, color=line.get_color(),
                  linestyle="none")
    axes.axhline(MARGIN_LIMIT_MV, color="tab:red", linewidth=1, linestyle="--", label=f"{MARGIN_LIMIT_MV} mV limit")
    axes.set_xlim(-0.3, 7.3)
    axes.set_ylim(0, None)
    axes.set_xlabel("trim code")
    axes.set_ylabel("margin at msen (mV)")
    axes.set_title(f"Margin against trim code (lines: model; crosses: transistors at the decks' code)\n"
                   f"extracted row, schematic periphery, commit {commit_label()}")
    axes.legend(loc="lower right", fontsize=7, frameon=False, ncols=2)
    axes.grid(alpha=0.3)
    save(pyplot, figure_, png)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from sign-off runs")
    commands = parser.add_subparsers(dest="command", required=True)
    search = commands.add_parser("search", help="match lines, VDDP and msen through one search at a corner")
    search.add_argument("margin_dir", help="folder of a signoff sim run of the margin bench")
    search.add_argument("corner")
    search.add_argument("png")
    search.add_argument("--out", default=str(ROOT / "build" / "datasheet"), help="folder for the waveform deck")
    corners = commands.add_parser("corners", help="margin_mv and margin_mid_code_mv by corner")
    corners.add_argument("margin_dir")
    corners.add_argument("png")
    energy = commands.add_parser("energy", help="the energy split of the search at tt")
    energy.add_argument("split_csv", help="the table that make energy-split writes")
    energy.add_argument("png")
    trim = commands.add_parser("trim", help="the model's margin against trim code by corner")
    trim.add_argument("model_dir", help="folder of a signoff sim run of the model bench")
    trim.add_argument("png")
    args = parser.parse_args(argv)

    try:
        if args.command == "search":
            plot_search(args.margin_dir, args.corner, args.png, args.out)
        elif args.command == "energy":
            plot_energy(args.split_csv, args.png)
        elif args.command == "trim":
            plot_trim(args.model_dir, args.png)
        else:
            plot_corners(args.margin_dir, args.png)
    except PlotError as failure:
        print(f"datasheet_plots: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
