#!/usr/bin/env python3
import argparse
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "scripts")]

import margin  # noqa: E402
from make_benches import DEFAULT_TRIM  # noqa: E402
from model_records import SCALES  # noqa: E402

BENCH = "model_records"
MISSING = "missing"


class TableError(RuntimeError):
    pass


def corners(config):
    """[(name, process, vdd, temp)] of the corners that the configuration itself adds, in its order."""
    with open(config, "rb") as stream:
        found = tomllib.load(stream).get("corner", [])
    if not found:
        raise TableError(f"{config} adds no corners")
    return [(corner["name"], corner["process"], float(corner["vdd"]), float(corner["temp"])) for corner in found]


def read_runs(folder, names):
    """{corner: {figure: value}} from each corner's command log; a corner without a log has no figures."""
    runs = {}
    for name in names:
        log = Path(folder) / "spec" / BENCH / name / "command.log"
        try:
            runs[name] = margin.parse_figures(log.read_text()) if log.is_file() else {}
        except ValueError as error:
            raise TableError(f"{log}: {error}") from None
    return runs


class Figures:
    """The runs' figures, keeping a list of every one that was asked for and is missing or not finite."""

    def __init__(self, runs):
        self.runs = runs
        self.missing = []

    def get(self, corner, name):
        run = self.runs.get(corner, {})
        value = run.get(name)
        if value is None or not math.isfinite(value):
            missing = f"{corner}.{name}" if run else f"{corner} (no figures)"
            if missing not in self.missing:
                self.missing.append(missing)
            return None
        return value

    def cell(self, corner, name, digits=1):
        value = self.get(corner, name)
        return MISSING if value is None else f"{value:.{digits}f}"


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(row) + " |" for row in rows])


def corner_cells(process, vdd, temp):
    return [process, f"{vdd:.2f}", f"{temp:g}"]


def margin_table(corner_list, figures):
    header = ["Process", "Supply (V)", "Temperature (C)", *(f"Code {code}" for code in margin.CODES),
              f"f - T at code {DEFAULT_TRIM}", f"T - d at code {DEFAULT_TRIM}"]
    rows = []
    for name, process, vdd, temp in corner_list:
        rows.append(corner_cells(process, vdd, temp)
                    + [figures.cell(name, f"margin_c{code}_mv") for code in margin.CODES]
                    + [figures.cell(name, "f_minus_t_mv"), figures.cell(name, "t_minus_d_mv")])
    return markdown(header, rows)


def wrong_cell(figures, corner, scale):
    """Wrong decisions, with the one-mismatch and the matched words' share where there are any."""
    wrong, mismatch, matched = (figures.get(corner, f"{name}_k{scale}")
                                for name in ("wrong", "mismatch_wrong", "matched_wrong"))
    if None in (wrong, mismatch, matched):
        return MISSING
    if mismatch + matched != wrong:
        raise TableError(f"{corner}: {wrong:g} wrong decisions at k = {scale} are not {mismatch:g} + {matched:g}")
    return "0" if wrong == 0 else f"{wrong:,.0f} ({mismatch:,.0f} + {matched:,.0f})"


def decisions_cell(figures, corner):
    counts = {figures.get(corner, f"decisions_k{scale}") for scale in SCALES}
    if None in counts:
        return MISSING
    if len(counts) != 1:
        raise TableError(f"{corner}: the scales made different numbers of decisions")
    return f"{counts.pop():,.0f}"


def silent_cell(figures, corner):
    counts = [(scale, figures.get(corner, f"no_msen_macros_k{scale}")) for scale in SCALES]
    if any(count is None for _, count in counts):
        return MISSING
    found = [f"{count:,.0f} at k = {scale}" for scale, count in counts if count]
    return ", ".join(found) if found else "none"


def wrong_table(corner_list, figures):
    header = ["Process", "Supply (V)", "Temperature (C)", "Decisions", *(f"k = {scale}" for scale in SCALES),
              "Macros without msen"]
    rows = []
    for name, process, vdd, temp in corner_list:
        rows.append(corner_cells(process, vdd, temp) + [decisions_cell(figures, name)]
                    + [wrong_cell(figures, name, scale) for scale in SCALES] + [silent_cell(figures, name)])
    return markdown(header, rows)


def tables(corner_list, runs):
    """The markdown of both tables, and the figures that were missing."""
    figures = Figures(runs)
    text = "\n\n".join([
        "### Margin f - d at msen by corner and trim code (mV)", margin_table(corner_list, figures),
        "### Wrong decisions by corner and offset scale k (one-mismatch + matched words)",
        wrong_table(corner_list, figures)])
    return text + "\n", figures.missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tables of the model's records from the run folders.")
    parser.add_argument("config", help="the records' configuration")
    parser.add_argument("folder", nargs="?", help="the --out folder of the records' run")
    parser.add_argument("--corners", action="store_true", help="print the configuration's corners for --corner")
    parser.add_argument("--out", help="markdown file to write (default: standard output)")
    options = parser.parse_args(argv)
    try:
        corner_list = corners(options.config)
        if options.corners:
            print(",".join(name for name, *_ in corner_list))
            return 0
        if not options.folder:
            parser.error("the run folder is needed for the tables")
        text, missing = tables(corner_list, read_runs(options.folder, [name for name, *_ in corner_list]))
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"model_records_tables: {error}", file=sys.stderr)
        return 1
    if options.out:
        Path(options.out).write_text(text)
    else:
        sys.stdout.write(text)
    if missing:
        print(f"model_records_tables: missing or not finite: {' '.join(missing)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
