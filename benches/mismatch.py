#!/usr/bin/env python3
"""Match margin of one mismatch sample: the far-end single mismatch, the matched word, the replica with its detector,
the header and the sense amplifier all vary together."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "scripts")]

import margin  # noqa: E402
from make_benches import DEFAULT_TRIM  # noqa: E402

THRESHOLD_SEED_OFFSET = 100000

# Words 0 and 1 are the far-end single mismatch and the match of the margin deck. The other 14 words only load the
# search lines, pre_n, msen and clr, so they stand as one drawn row with every width, junction and wiring capacitor
# scaled by 14, storing the key with one mismatch in bit 8 as a loading word does.
LOAD_WORDS = 14
LOAD_WORD = margin.KEY ^ (1 << 8)
SCALED = ("w", "ad", "as", "pd", "ps")


def sample_figures(search, threshold):
    """Figures of one sample from the search run's and the threshold run's figures, all in mV."""
    fall, droop, msen, vddp_droop, read = margin.need(search, ["f_mv", "d_mv", "msen_ns", "droop_mv", "read"],
                                                      "the search run")
    (level,) = margin.need(threshold, ["threshold_mv"], "the sense threshold run")
    total, above, below = margin.side_margins(fall, droop, level)
    return {"f_mv": fall, "d_mv": droop, "t_mv": level, "msen_ns": msen, "vddp_droop_mv": vddp_droop,
            "margin_mv": total, "f_minus_t_mv": above, "t_minus_d_mv": below, "wrong_reads": 1 - read}


def subckt_text(netlist, name):
    """The .subckt block of that name from the netlist or a file that it includes."""
    pattern = re.compile(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*")
    text = Path(netlist).read_text()
    included = [Path(path).read_text() for path in re.findall(r"(?im)^\.include\s+(\S+)", text) if Path(path).is_file()]
    for part in [text, *included]:
        found = pattern.search(part)
        if found:
            return found[0]
    raise RuntimeError(f"the netlist holds no subcircuit {name}")


def scaled_row(row, factor, name):
    """A flat extracted row with each device's width, junction areas and perimeters and each capacitor multiplied by
    factor: factor rows in parallel, all storing the same word. Anything but kit devices and capacitors fails."""
    lines = row.splitlines()
    header = lines[0].split()
    if header[0].lower() != ".subckt":
        raise RuntimeError("the row does not start with .subckt")
    out = [" ".join([".subckt", name, *header[2:]])]
    for line in lines[1:]:
        kind = line[:1].upper()
        if kind == "X" and "sky130_fd_pr__" in line:
            sizes = dict(re.findall(r"\b(\w+)=(\S+)", line))
            if not set(SCALED) <= set(sizes):
                raise RuntimeError(f"a device without all of {', '.join(SCALED)}: {line}")
            out.append(re.sub(r"\b(w|ad|as|pd|ps)=(\S+)", lambda size: f"{size[1]}={float(size[2]) * factor:.6g}", line))
        elif kind == "C":
            parts = line.split()
            if len(parts) != 4:
                raise RuntimeError(f"a capacitor that is not 'name node node value': {line}")
            out.append(" ".join(parts[:3] + [f"{float(parts[3]) * factor:.6g}"]))
        elif kind == "*" or not line.strip() or line.lower().startswith(".ends"):
            out.append(line)
        else:
            raise RuntimeError(f"a line that the scaled row can't take: {line}")
    return "\n".join(out) + "\n"


def loaded_array(array, row, load_words=LOAD_WORDS):
    """cam_array with words 0 and 1 kept, word 2 standing for the load of load_words words and words 3 to 15 left out.
    The scaled row's match output carries the other words' share of the output load."""
    kept = []
    for line in array.splitlines():
        word = re.match(r"xword(\d+)\s", line)
        if word and int(word[1]) > 2:
            continue
        if word and int(word[1]) == 2:
            line = re.sub(r"\scam_row\s*$", " cam_row_loads", line)
            match = line.split()[-2]
            kept += [line, f"cmatch_loads {match} VSS {(load_words - 1) * 10}f"]
            continue
        kept.append(line.replace(".subckt cam_array ", ".subckt cam_array_loads ", 1))
    text = "\n".join(kept) + "\n"
    if ".subckt cam_array_loads " not in text or " cam_row_loads" not in text:
        raise RuntimeError("cam_array has no header or no word 2 to stand for the loads")
    return text + scaled_row(row, load_words, "cam_row_loads")


def search_deck(netlist, code, timeline=margin.MARGIN):
    """One search on words 0 and 1 and the scaled row, with the margin deck's periphery and measures."""
    array = loaded_array((ROOT / "cells" / "cam_array.sp").read_text(), subckt_text(netlist, "cam_row"))
    words = [margin.WORDS[0], margin.WORDS[1], LOAD_WORD]
    return array + margin.search_deck(code, words=words, timeline=timeline, array="cam_array_loads")


def other_seed(header, offset=THRESHOLD_SEED_OFFSET):
    """The header with its seed moved by a fixed offset. Each deck draws its devices' mismatch in netlist order from
    its seed, so the threshold deck takes a seed of its own to keep its sense amplifier's draws apart from those of
    the search deck's first devices."""
    text, count = re.subn(r"(?m)^(\.option seed=)(\d+)", lambda found: f"{found[1]}{int(found[2]) + offset}", header)
    if count != 1:
        raise RuntimeError("the header sets no seed")
    return text


def main():
    environment = os.environ
    try:
        folder, header, netlist = environment["SIGNOFF_DIR"], environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"mismatch: {missing} is not set; this command runs under signoff", file=sys.stderr)
        return 2
    runner = margin.Runner(folder, header, netlist)

    # The code is the one the whole-macro decks hold. A part whose own trim search picks another code is not covered.
    if not runner.extracted_row:
        raise RuntimeError("the scaled load row is made from the extracted row, and the netlist holds none")
    search = runner.deck("search", search_deck(runner.netlist, DEFAULT_TRIM))
    runner.header = other_seed(runner.header)
    threshold = runner.deck("threshold", margin.threshold_deck())
    for name, value in sample_figures(search, threshold).items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RuntimeError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)
