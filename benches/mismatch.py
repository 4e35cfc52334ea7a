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


def sample_figures(search, threshold):
    """Figures of one sample from the search run's and the threshold run's figures, all in mV."""
    fall, droop, msen, vddp_droop, read = margin.need(search, ["f_mv", "d_mv", "msen_ns", "droop_mv", "read"],
                                                      "the search run")
    (level,) = margin.need(threshold, ["threshold_mv"], "the sense threshold run")
    total, above, below = margin.side_margins(fall, droop, level)
    return {"f_mv": fall, "d_mv": droop, "t_mv": level, "msen_ns": msen, "vddp_droop_mv": vddp_droop,
            "margin_mv": total, "f_minus_t_mv": above, "t_minus_d_mv": below, "wrong_reads": 1 - read}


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
    search = runner.deck("search", margin.search_deck(DEFAULT_TRIM))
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
