#!/usr/bin/env python3
"""Layout of cam_row: 16 cam_cell bits on one match line, its precharge and its sense amplifier."""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import (CUT, DIFF, ENDCAP, HVTP, IMPLANT, LI, LICON, LVTN, MET1, MET2, NSDM, NWELL, POLY, PSDM, WELL,  # noqa: E402
                  box, gate, mcon, pin, rect, strip, tap, via1)
from match_sa import draw_sense_end  # noqa: E402

BITS = 16
PITCH = 4.5  # bit pitch along the match line
HEIGHT = 5.1
VSS_RAIL = (0.0, 0.34)
WL_TRACK = (0.54, 0.72)
ML_TRACK = (3.85, 3.99)
ML_JOIN = (4.3, 4.47)  # the sense end's ml height, for the last 2 um
VDD_RAIL = (4.8, 5.1)
WELL_EDGE = 3.2  # nwell from here up

# Left block: the latch inverters (PMOS over NMOS) with the access devices under their outer contacts
LEFT = 0.6
N_LATCH, P_LATCH = 1.9, 3.42  # bottoms of the latch strips
ACCESS = 0.9  # bottom of the access devices
D_TRACK, DB_TRACK = 1.485, 1.885  # met1 from the latch to the compare gates
GAP_D, GAP_DB = 2.61, 3.09  # li cross-couple in the gap between the latch strips

# Right block: the compare pair under the match-line pulldown
COMPARE = 3.4  # x of the compare pair's shared node x, and of the pulldown's gate
N_COMPARE, P_PULLDOWN = 2.2, 3.65
COMPARE_W = 0.42  # the compare pair's width, as in cam_cell
VSS_STRAP = 4.33  # li from the pulldown's drain down to the substrate tap

# COLUMNS
COLUMN = 0.14  # met2 width of bl, blb, sl and slb
BLB_LINE = 1.25  # blb steps left from its contact, to keep its line away from sl
SLB_LINE = 4.09


def cam_cell(lib):
    """One bit. Returns the cell, the x of its bl, blb, sl and slb columns and the x of its match-line contact."""
    cell = lib.new_cell("cam_cell")

    # LATCH
    # The outer contacts sit at the strips' ends, 0.43 um from the gates, so the gate pads in the gap clear them.
    p_cols, p_gates = strip(cell, LEFT, P_LATCH, 0.42, [0.25, 0.25], gaps=[0.5, None, 0.5])  # xpu_d, xpu_db
    n_cols, n_gates = strip(cell, LEFT, N_LATCH, 0.42, [0.15, 0.15], gaps=[0.55, 0.39, 0.55])  # xpd_d, xpd_db
    d_col, centre_col, db_col = p_cols
    pads = {}
    for index, (p_gate, n_gate) in enumerate(zip(p_gates, n_gates)):
        pads[index] = gate(cell, n_gate, N_LATCH - ENDCAP, P_LATCH - ENDCAP + 0.01, pad_y=(GAP_DB, GAP_D)[index])
        # the wider PMOS gate starts at a pad close below it, which leaves no notch
        start = GAP_DB if index == 0 else P_LATCH - ENDCAP
        gate(cell, p_gate, start, P_LATCH + 0.42 + ENDCAP)
    rect(cell, (95, 20), pads[0][0] - 0.185, GAP_D - 0.185, pads[1][0] + 0.185, GAP_DB + 0.185)  # one npc over both pads

    # cross-couple: d to the second gate (xpu_db, xpd_db), db to the first
    rect(cell, LI, d_col - CUT / 2, GAP_D - CUT / 2, pads[1][0], GAP_D + CUT / 2)
    rect(cell, LI, pads[0][0], GAP_DB - CUT / 2, db_col + CUT / 2, GAP_DB + CUT / 2)
    for column in (d_col, db_col):
        rect(cell, LI, column - CUT / 2, ACCESS + 0.44, column + CUT / 2, P_LATCH + 0.4)

    # supplies of the latch
    rect(cell, LI, centre_col - CUT / 2, 0.1, centre_col + CUT / 2, N_LATCH + 0.4)
    rect(cell, LI, centre_col - CUT / 2, P_LATCH + 0.02, centre_col + CUT / 2, VDD_RAIL[1] - 0.1)

    # ACCESS
    # Vertical devices under the outer contacts, gated by one poly word line: bl below, the latch node above.
    for column in (d_col, db_col):  # xax_d, xax_db
        rect(cell, DIFF, column - 0.275, ACCESS, column + 0.275, ACCESS + 0.73)
        for y in (ACCESS + 0.145, ACCESS + 0.585):
            box(cell, LICON, column, y, CUT, CUT)
            box(cell, LI, column, y, 0.47, CUT)
    rect(cell, POLY, 0.03, ACCESS + 0.29, db_col + 0.275 + ENDCAP, ACCESS + 0.44)
    word_x = d_col - 0.275 - 0.19 - 0.085 - 0.02
    box(cell, POLY, word_x, ACCESS + 0.365, 0.33, 0.33)
    box(cell, LICON, word_x, ACCESS + 0.365, CUT, CUT)
    box(cell, (95, 20), word_x, ACCESS + 0.365, 0.37, 0.37)
    rect(cell, LI, word_x - CUT / 2, sum(WL_TRACK) / 2 - 0.1, word_x + CUT / 2, ACCESS + 0.53)
    mcon(cell, word_x, sum(WL_TRACK) / 2)
    for column in (d_col, db_col):
        mcon(cell, column, ACCESS + 0.145, along="y")
    via1(cell, d_col, ACCESS + 0.145)
    via1(cell, BLB_LINE, ACCESS + 0.145)
    rect(cell, MET1, BLB_LINE, ACCESS + 0.03, db_col, ACCESS + 0.26)
    bl_x, blb_x = d_col, BLB_LINE

    # COMPARE
    # The middle contact is wide, so the node x can rise to the pulldown's gate between the two gate contacts.
    c_cols, c_gates = strip(cell, COMPARE - 0.715, N_COMPARE, COMPARE_W, [0.15, 0.15], gaps=[None, 0.55, None])  # xcp_d, xcp_db
    sl_x, x_col, slb_contact = c_cols
    slb_x = SLB_LINE
    for span, track in zip(c_gates, (D_TRACK, DB_TRACK)):
        centre = gate(cell, span, track, N_COMPARE + COMPARE_W + ENDCAP, pad_y=track)
        mcon(cell, centre[0], track)
    for x in (sl_x, slb_contact):
        mcon(cell, x, N_COMPARE + COMPARE_W / 2)
        via1(cell, x, N_COMPARE + COMPARE_W / 2)

    # latch nodes to the compare gates
    mcon(cell, d_col, D_TRACK)
    mcon(cell, db_col, DB_TRACK)
    rect(cell, MET1, d_col, D_TRACK - 0.07, c_gates[0][0] + 0.075, D_TRACK + 0.07)
    rect(cell, MET1, db_col, DB_TRACK - 0.07, c_gates[1][0] + 0.075, DB_TRACK + 0.07)

    # PULLDOWN
    # High-Vt PMOS from the match line to VSS, gated by x.
    m_cols, m_gates = strip(cell, COMPARE - 0.515, P_PULLDOWN, 0.6, [0.45])  # xml_pd
    pad_y = P_PULLDOWN - 0.34  # 0.235 from the p diffusion and 0.21 from the compare gates' ends
    gate(cell, m_gates[0], pad_y, P_PULLDOWN + 0.6 + ENDCAP, pad_y=pad_y)
    rect(cell, LI, x_col - CUT / 2, N_COMPARE + 0.02, x_col + CUT / 2, pad_y)
    ml_col, drain_col = m_cols
    rect(cell, LI, ml_col - CUT / 2, P_PULLDOWN + 0.02, ml_col + CUT / 2, sum(ML_TRACK) / 2 + 0.1)
    mcon(cell, ml_col, sum(ML_TRACK) / 2)
    rect(cell, LI, drain_col - CUT / 2, P_PULLDOWN + 0.215, VSS_STRAP + CUT / 2, P_PULLDOWN + 0.385)
    rect(cell, LI, VSS_STRAP - CUT / 2, 0.1, VSS_STRAP + CUT / 2, P_PULLDOWN + 0.385)

    # WELLS, IMPLANTS AND TAPS
    rect(cell, NWELL, 0, WELL_EDGE, PITCH, HEIGHT + 0.2)
    rect(cell, NSDM, 0, 0.34 + IMPLANT, PITCH, WELL_EDGE)
    rect(cell, PSDM, 0, WELL_EDGE, PITCH, HEIGHT - 0.34 - IMPLANT)
    rect(cell, LVTN, COMPARE - 0.715 - WELL, N_COMPARE - WELL, COMPARE + 0.715 + WELL, N_COMPARE + COMPARE_W + WELL)
    rect(cell, HVTP, COMPARE - 0.515 - WELL, P_PULLDOWN - WELL, COMPARE + 0.515 + WELL, P_PULLDOWN + 0.6 + WELL)
    # The taps and their li reach the row's edges, so a row mirrored onto this one shares them.
    tap(cell, 0, 0, PITCH, 0.34, well=False)
    tap(cell, 0, HEIGHT - 0.34, PITCH, HEIGHT, well=True)
    rect(cell, LI, 0, 0, PITCH, 0.285)
    rect(cell, LI, 0, HEIGHT - 0.285, PITCH, HEIGHT)

    # RAILS AND ROW WIRES
    rect(cell, MET1, 0, VSS_RAIL[0], PITCH, VSS_RAIL[1])
    rect(cell, MET1, 0, VDD_RAIL[0], PITCH, VDD_RAIL[1])
    rect(cell, MET1, 0, WL_TRACK[0], PITCH, WL_TRACK[1])
    for x in (0.3, 1.95, 2.6, 4.2):
        mcon(cell, x, 0.2, along="y")
        mcon(cell, x, HEIGHT - 0.2, along="y")
    for x in (bl_x, blb_x, sl_x, slb_x):
        rect(cell, MET2, x - COLUMN / 2, 0, x + COLUMN / 2, HEIGHT)
    return cell, (bl_x, blb_x, sl_x, slb_x), ml_col


def cam_row():
    lib = gdstk.Library("cam_row", unit=1e-6, precision=5e-9)
    top = lib.new_cell("cam_row")
    bit, columns, ml_contact = cam_cell(lib)

    # BITS
    # Bit 0 is the far end of the match line from the sense amplifier.
    for index in range(BITS):
        x = index * PITCH
        top.add(gdstk.Reference(bit, (x, 0)))
        for name, column in zip(("bl", "blb", "sl", "slb"), columns):
            pin(top, MET2, x + column - COLUMN / 2, HEIGHT - 0.4, x + column + COLUMN / 2, HEIGHT, f"{name}{index}")

    end = BITS * PITCH
    for x in (-0.3, end - 0.3):
        rect(top, NWELL, x, WELL_EDGE, x + 0.6, HEIGHT + 0.2)  # the n-tap strip's end enclosure
    pin(top, MET1, 0, WL_TRACK[0], 0.5, WL_TRACK[1], "wl")
    pin(top, MET1, 0, VSS_RAIL[0], 0.5, VSS_RAIL[1], "VSS")
    pin(top, MET1, 0, VDD_RAIL[0], 0.5, VDD_RAIL[1], "VDD")

    # MATCH LINE
    # The line starts at bit 0's contact, and steps up to the sense end's height over the last 2.5 um.
    sense_x = end + 2.0
    rect(top, MET1, ml_contact - 0.145, ML_TRACK[0], end, ML_TRACK[1])
    rect(top, MET1, end - 0.5, ML_TRACK[0], end, ML_JOIN[1])
    rect(top, MET1, end - 0.5, ML_JOIN[0], sense_x, ML_JOIN[1])

    # SENSE END
    rect(top, MET1, end, VSS_RAIL[0], sense_x, VSS_RAIL[1])
    draw_sense_end(top, sense_x)
    return lib


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/cam_row.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    cam_row().write_gds(str(out))
