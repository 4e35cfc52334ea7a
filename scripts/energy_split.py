#!/usr/bin/env python3
"""Energy of the energy bench's measured search, split by block through a 0 V source in each block's supply.

The row is the drawn one, extracted as sign-off simulates it (build/extracted/cam_row.spice, written by
`signoff extract`), so the split is of the same circuit as the energy bench's figure."""

import csv
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "energy_split"
CONFIG = ROOT / "signoff" / "cam16x16.toml"
DECK = ROOT / "benches" / "energy.sp"
SEQUENCER = ROOT / "build" / "cam_seq" / "cam_seq.sp"
EXTRACTED_ROW = ROOT / "build" / "extracted" / "cam_row.spice"
CORNER = "tt"
TEMP = 25
SUPPLIES = ("VDD", "VDDP")

# BLOCK OF EACH SUPPLIED ELEMENT
# The first pattern that matches an element's name gives its block. None passes the supplies on to a level below,
# which is split in its own copy. An element on a supply that no pattern names stops the script.
LEVELS = {
    "cam16x16": [(r"xseq", None), (r"xpower", "power_gate"), (r"xphase", "phase_gen"),
                 (r"xsl\d+|xslr", "sl_driver"), (r"xreplica", "replica_ml"), (r"xwd\d+", "write_driver"),
                 (r"xdec", "wl_decoder"), (r"xarray", None), (r"cvddp", "vddp_wire")],
    "cam_array": [(r"xword\d+", None)],
    "cam_seq": [(r"xclock_gate", "clocks"), (r"x\w+", "cam_seq")],
}

# The extracted row is flat (X0, X1, ... and wiring capacitors Cw0, ...), so its elements go by the nets they touch
# other than the supplies: the first pattern that one of them matches gives the block. The match line's precharge
# device (gate pre_n, drain ml) comes first, so that the sense end's one VDDP pin splits into the precharge and the
# sense amplifier. A wiring capacitor to a supply counts with the block that drives its other net: the search lines'
# with sl_driver, the bit lines' with write_driver, pre_n's with phase_gen, msen's with replica_ml.
ROW_NETS = [(r"xbit\d+_\w+", "cells"), (r"ml", "ml_precharge"), (r"xsa_\w+|match", "match_sa"),
            (r"slb?\d+", "sl_driver"), (r"blb?\d+", "write_driver"), (r"wl", "wl_decoder"), (r"pre_n", "phase_gen"),
            (r"msen", "replica_ml"), (r"clr|clamp", "cam_seq"), (r"VSS", "row_rails")]
SOURCES = {"cam16x16": ROOT / "cells" / "cam16x16.sp", "cam_array": ROOT / "cells" / "cam_array.sp",
           "cam_row": EXTRACTED_ROW, "cam_seq": SEQUENCER}
PATHS = {"cam16x16": "xdut", "cam_array": "xdut.xarray", "cam_row": "xdut.xarray.xword{word}",
         "cam_seq": "xdut.xseq"}
COPIES = {"cam_row": 16}

# Table order, with the count of each block in the macro
BLOCKS = [("cells", "array cells", 256), ("ml_precharge", "ml_precharge", 16), ("match_sa", "match_sa", 16),
          ("replica_ml", "replica_ml", 1), ("sl_driver", "sl_driver", 17), ("write_driver", "write_driver", 16),
          ("wl_decoder", "wl_decoder", 1), ("phase_gen", "phase_gen", 1), ("power_gate", "power_gate", 1),
          ("vddp_wire", "VDDP wire", 1), ("row_rails", "row rails", 16), ("cam_seq", "cam_seq", 1),
          ("clocks", "clock gate", 1)]

# The settings that sign-off's own runs use. Without them the macro was still reading in after 3 minutes.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|no such vector", re.M)


def joined_lines(text):
    """Netlist lines with continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def block_of(name, rules):
    for pattern, block in rules:
        if re.fullmatch(pattern, name, re.I):
            return block
    raise ValueError(f"{name} is on a supply but has no block")


def row_block(tokens):
    """The block of one element of the extracted row, from the nets it touches."""
    name, fields = tokens[0], [token for token in tokens[1:] if "=" not in token]
    nets = fields[:4] if name[0] in "xX" else fields[:2]
    if name[0] in "xX" and "pfet" in fields[4] and nets[1] == "pre_n" and "ml" in (nets[0], nets[2]):
        return "ml_precharge"
    others = [net for net in nets if net not in SUPPLIES]
    for pattern, block in ROW_NETS:
        if any(re.fullmatch(pattern, net) for net in others):
            return block
    if not others:
        return "row_rails"
    raise ValueError(f"{name} is on a supply but none of its nets {' '.join(others)} has a block")


def split_level(text, subckt, rules):
    """The subcircuit with every supplied element moved onto a node of its block, and the 0 V source names."""
    lines = joined_lines(text)
    headers = [index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {subckt.lower()} ")]
    if len(headers) != 1:
        raise ValueError(f"expected one .subckt {subckt}, found {len(headers)}")
    start = headers[0]
    used = {token for line in lines[start:] for token in line.split()}
    supplies = [supply for supply in SUPPLIES if supply in used]
    if not supplies:
        raise ValueError(f"{subckt} has no supply")
    out, sources = lines[:start + 1], []
    for index in range(start + 1, len(lines)):
        line = lines[index]
        if line.lower().startswith(".ends"):
            for supply, block in sources:
                out.append(f"vsplit_{block}_{supply} {supply} {supply}_{block} 0")
            out += lines[index:]
            return "\n".join(out) + "\n", [f"vsplit_{block}_{supply}" for supply, block in sources]
        tokens = line.split()
        if not tokens or tokens[0].startswith(("*", ".")) or not any(token in supplies for token in tokens[1:]):
            out.append(line)
            continue
        block = rules(tokens) if callable(rules) else block_of(tokens[0], rules)
        if block is None:
            out.append(line)
            continue
        for supply in supplies:
            if supply in tokens[1:] and (supply, block) not in sources:
                sources.append((supply, block))
        tokens = [tokens[0]] + [f"{token}_{block}" if token in supplies else token for token in tokens[1:]]
        out.append(" ".join(tokens))
    raise ValueError(f".subckt {subckt} has no .ends")


def source_block(source):
    """vsplit_match_sa_VDDP gives match_sa."""
    match = re.fullmatch(r"vsplit_(\w+)_(VDDP|VDD)", source, re.I)
    if not match:
        raise ValueError(f"{source} is not a split source")
    return match.group(1)


def current_names(level, sources):
    """ngspice's names of a level's split sources, one for each copy of the level."""
    names = []
    for copy in range(COPIES.get(level, 1)):
        path = PATHS[level].format(word=copy)
        names += [(f"i(v.{path}.{source})", source_block(source)) for source in sources]
    return names


def leaf_cells(config=CONFIG):
    with open(config, "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def split_deck(deck_text, currents, window, corner=CORNER):
    """The energy deck on the split copies, with the kit and the charge of every split source measured."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    lines = joined_lines(deck_text)
    head = [lines[0], f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {corner}",
            f".include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
            ".option seed=1 klu", f".temp {TEMP}"]
    head += [f".include {ROOT / 'cells' / cell}.sp" for cell in leaf_cells()]
    body, measures, found = [], [], {"supply": False, "save": False, "endc": False}
    for line in lines[1:]:
        included = re.fullmatch(r"\.include\s+\S*?(\w+)\.sp", line.strip())
        if included:
            if included.group(1) not in SOURCES:
                raise ValueError(f"the deck includes {line.strip()}, which the split does not copy")
            body.append(f".include {OUT / included.group(1)}.sp")
            continue
        if line.startswith("vdd_macro "):
            # KLU can only set an .ic on a node that has a diagonal entry, and with every block behind a source the
            # supply node has none. The capacitor gives it one and draws nothing from a constant supply.
            body += [line, f"csplit_ic {line.split()[1]} 0 1f"]
            found["supply"] = True
            continue
        if line.startswith(".save"):
            line += " " + " ".join(name for name, _ in currents)
            found["save"] = True
        if line.strip() == "rusage all" or line.strip() == ".endc":
            if not found["endc"]:
                for index, (name, _) in enumerate(currents):
                    measures.append(f"meas tran split{index} integ {name} from={window[0]}n to={window[1]}n")
                    measures.append(f'echo "split{index} = $&split{index}"')
                body += measures
                found["endc"] = True
        body.append(line)
    missing = [key for key, seen in found.items() if not seen]
    if missing:
        raise ValueError(f"the energy deck has no {' or '.join(missing)} line")
    return "\n".join(head + body) + "\n"


def window_of(deck_text):
    """The measured cycle, from the deck's own charge integral."""
    match = re.search(r"meas tran charge integ i\(vdd_macro\) from=([\d.]+)n to=([\d.]+)n", deck_text)
    if not match:
        raise ValueError("the energy deck has no charge integral of vdd_macro")
    return float(match.group(1)), float(match.group(2))


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def split_table(figures, currents):
    """{block: pJ} and the total from the macro's supply, from a run's figures."""
    names = ["vdd_level", "search_pj", "errors"] + [f"split{index}" for index in range(len(currents))]
    missing = [name for name in names if name not in figures]
    if missing:
        raise RuntimeError(f"the run printed no {', '.join(missing[:4])}")
    energy = {block: 0.0 for block, _, _ in BLOCKS}
    for index, (_, block) in enumerate(currents):
        if block not in energy:
            raise ValueError(f"block {block} is not in the table")
        energy[block] += figures[f"split{index}"] * figures["vdd_level"] * 1e12
    return energy, figures["search_pj"], figures["errors"]


def format_table(energy, total):
    rows = ["| Block | Count | pJ | Share |", "|---|---|---|---|"]
    split_total = sum(energy.values())
    for block, label, count in BLOCKS:
        rows.append(f"| {label} | {count} | {energy[block]:.3f} | {100 * energy[block] / split_total:.1f}% |")
    rows.append(f"| sum of the blocks | | {split_total:.3f} | |")
    rows.append(f"| macro supply (search_pj) | | {total:.3f} | |")
    return "\n".join(rows)


def write_csv(energy, total, path):
    """The table for the datasheet's plot: one line a block, and the macro's supply charge last."""
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["block", "label", "count", "pj"])
        for block, label, count in BLOCKS:
            table.writerow([block, label, count, f"{energy[block]:.4f}"])
        table.writerow(["search_pj", "macro supply", "", f"{total:.4f}"])


def build(corner=CORNER):
    """Writes the split copies and the deck into build/energy_split, and returns the deck and its currents."""
    makes = {SEQUENCER: "make cam-seq", EXTRACTED_ROW: "signoff extract signoff/cam16x16.toml cam_row"}
    for path in [DECK, *SOURCES.values()]:
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing ({makes.get(path, 'make levels')})")
    OUT.mkdir(parents=True, exist_ok=True)
    currents = []
    for level, path in SOURCES.items():
        text, sources = split_level(path.read_text(), level, row_block if level == "cam_row" else LEVELS[level])
        (OUT / f"{level}.sp").write_text(text)
        currents += current_names(level, sources)
    deck_text = DECK.read_text()
    deck = OUT / "energy_split.sp"
    deck.write_text(split_deck(deck_text, currents, window_of(deck_text), corner))
    (OUT / ".spiceinit").write_text(SPICEINIT)
    return deck, currents


def main():
    deck, currents = build()
    log = OUT / "energy_split.log"
    with open(log, "w") as handle:
        subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=OUT, stdout=handle,
                       stderr=subprocess.STDOUT, check=False)
    text = log.read_text()
    if ERROR.search(text):
        raise RuntimeError(f"ngspice failed, see {log}")
    energy, total, errors = split_table(parse_figures(text), currents)
    print(format_table(energy, total))
    print(f"\nvector errors {errors:.0f}")
    split_total = sum(energy.values())
    if errors or abs(split_total - total) > 0.005 * total:
        print(f"the blocks sum to {split_total:.3f} pJ against {total:.3f} pJ, or the vectors were wrong",
              file=sys.stderr)
        return 1
    write_csv(energy, total, OUT / "split.csv")
    return 0


if __name__ == "__main__":
    sys.exit(main())
