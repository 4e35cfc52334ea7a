"""The sense end of a row: the match line's precharge and its sense amplifier, drawn flat in the row's height."""

from draw import (CUT, LI, LICON, MET1, MET2, NPC, NSDM, NWELL, POLY, PSDM, VIA, VIA1,
                  box, gate, mcon, pin, rect, strip, tap)

# FLOORPLAN
# n devices stand on the VSS rail, p devices hang from the VDDP rail, and shared gates are contacted in the
# band between them. Nets cross on met1 tracks; gates reach their tracks through short met2 drops.
HEIGHT = 5.1
N_Y, P_TOP = 0.96, 4.47  # bottom of the n strips, top of the p strips
PAD_Y, LOW_PAD_Y = 2.73, 0.68  # gate contacts between the bands, and under the n strips for gates on VSS
WELL_Y = 2.9
TRACK = 0.23
# met1 track heights. Nets that never overlap in x share one. msen, q and a VDDP shield run between hit_n and
# miss_n, because a bridge between the two latch outputs adds to the threshold's sigma. Side by side over the
# 12 um to the hold latch, they would be coupled by 2.0 fF (0.5 fF as drawn).
TRACKS = {"tail": 1.1, "match": 1.1, "dml": 1.49, "dref": 1.49, "pre_n": 2.27,
          "hit_n": 3.12, "keep": 3.12, "msen": 3.51, "q": 3.51, "miss_n": 3.90, "qb": 4.29, "ml": 4.405, "ref": 4.405}


def li(cell, x, y0, y1):
    rect(cell, LI, x - CUT / 2, y0, x + CUT / 2, y1)


def track(cell, y, x0, x1):
    rect(cell, MET1, x0, y - TRACK / 2, x1, y + TRACK / 2)


def tap_to(cell, x, y, edge):
    """An mcon on a contact column, with the column's li run on from the strip's edge to the track."""
    li(cell, x, min(y, edge - 0.1), max(y, edge + 0.1))
    mcon(cell, x, y)


def via1(cell, x, y):
    """Long in x on met1, along the tracks, and long in y on met2, along the drops."""
    box(cell, VIA1, x, y, VIA, VIA)
    box(cell, MET1, x, y, VIA + 0.17, VIA + 0.11)
    box(cell, MET2, x, y, VIA + 0.11, VIA + 0.17)


def drop(cell, x, y0, y1):
    """met2 from one met1 height to another."""
    via1(cell, x, y0)
    via1(cell, x, y1)
    rect(cell, MET2, x - 0.13, min(y0, y1), x + 0.13, max(y0, y1))
    if abs(y1 - y0) < 0.45:  # too close for two separate met1 pads
        rect(cell, MET1, x - 0.16, min(y0, y1), x + 0.16, max(y0, y1))


def diffusion(cell, x, y, width, lengths, gaps=None, contacts=None):
    """A strip whose contact columns run a little past the diffusion, so li encloses the end contacts."""
    columns, spans = strip(cell, x, y, width, lengths, contacts, gaps)
    for column, contact in zip(columns, contacts or [True] * len(columns)):
        if contact:
            li(cell, column, y - 0.03, y + width + 0.03)
    return columns, spans


def n_strip(cell, x, width, lengths, gaps=None, contacts=None):
    return diffusion(cell, x, N_Y, width, lengths, gaps, contacts)


def p_strip(cell, x, width, lengths, gaps=None, contacts=None):
    return diffusion(cell, x, P_TOP - width, width, lengths, gaps, contacts)


def to_vss(cell, x):
    li(cell, x, 0.1, N_Y + 0.1)


def to_vddp(cell, x, bottom=None):
    li(cell, x, (bottom or P_TOP) - 0.1, HEIGHT - 0.15)


def pad(cell, span, top=None, bottom=N_Y - 0.13, y=PAD_Y):
    """A gate from the n strip (or bottom) to the p strip top (or just the pad), contacted between the bands."""
    centre, _ = gate(cell, span, bottom, top or y, y)
    mcon(cell, centre, y)
    return centre


def tie_low(cell, span, top):
    """A gate or dummy held at VSS through a contact under the n strip."""
    centre, _ = gate(cell, span, LOW_PAD_Y, top, LOW_PAD_Y)
    li(cell, centre, 0.1, LOW_PAD_Y)
    return centre


def draw_sense_end(cell, x0):
    def at(offset):
        return x0 + offset

    end = at(26.0)

    # SUPPLIES
    rect(cell, MET1, x0, 0.0, end, 0.34)
    # Both taps run to the edge to merge with the mirrored neighbour's, with their contacts far enough in
    # to keep the contact spacing across the edge.
    tap(cell, at(0.2), 0.0, end - 0.2, 0.36, False)
    rect(cell, MET1, at(0.2), 4.8, end, HEIGHT)
    tap(cell, at(0.3), HEIGHT - 0.36, end - 0.3, HEIGHT, True)
    for x in [at(0.5 + 0.8 * i) for i in range(32)]:
        mcon(cell, x, 0.18, along="y")
        mcon(cell, x, HEIGHT - 0.18, along="y")
    rect(cell, NWELL, x0, WELL_Y, end, HEIGHT + 0.2)
    rect(cell, NSDM, x0, 0.65, end, 2.65)
    rect(cell, PSDM, x0, 3.0, end, 4.65)
    rect(cell, NPC, x0 + 0.2, PAD_Y - 0.185, end - 0.2, PAD_Y + 0.185)
    pin(cell, MET1, end - 0.6, 4.8, end, HEIGHT, "VDDP")

    # PRECHARGE
    columns, spans = p_strip(cell, at(0.3), 1.0, [0.15], gaps=[0.6, 0.29])  # xpre
    pre_gate = pad(cell, spans[0], P_TOP + 0.13, PAD_Y)
    to_vddp(cell, columns[1])
    mcon(cell, columns[0], TRACKS["ml"])
    track(cell, TRACKS["ml"], x0, at(6.0))

    # TAIL
    columns, spans = n_strip(cell, at(1.4), 1.25, [0.15, 0.15], gaps=[0.29, 0.6, 0.29])  # xtail, two fingers
    diffusion(cell, spans[1][0] - 0.445, P_TOP - 0.42, 0.42, [0.15], gaps=[0.445, 0.29])  # xrs_tail
    msen_gate = pad(cell, spans[0])
    pad(cell, spans[1], P_TOP + 0.13)
    track(cell, PAD_Y, msen_gate, spans[1][0] + 0.075)
    to_vss(cell, columns[0])
    to_vss(cell, columns[2])
    to_vddp(cell, spans[1][1] + 0.145)
    li(cell, columns[1], N_Y, P_TOP)
    mcon(cell, columns[1], TRACKS["tail"])
    tail_x = columns[1]
    via1(cell, msen_gate, PAD_Y)
    via1(cell, msen_gate, TRACKS["msen"])
    via1(cell, pre_gate, PAD_Y)
    via1(cell, pre_gate, TRACKS["pre_n"])
    for x, name in ((pre_gate, "pre_n"), (msen_gate, "msen")):
        pin(cell, MET2, x - 0.1, 0.0, x + 0.1, HEIGHT, name)

    # LATCH
    # xln_hit and xlp_hit share a gate, mirrored by xln_miss and xlp_miss about the pair's centre line.
    centre = at(7.95)
    for side in (-1, 1):
        inner = centre + side * 3.76  # the contact column on hit_n or miss_n
        outer = centre + side * 4.455
        gate_x = centre + side * 4.185
        left = centre - 4.6 if side < 0 else centre + 3.615
        gaps = [0.29, 0.445] if side < 0 else [0.445, 0.29]
        # The n gate is 0.1 longer than the p gate, on its inner side, so the outer column and the dummy stay put.
        n_gaps = [0.29, 0.345] if side < 0 else [0.345, 0.29]
        n_strip(cell, left, 1.5, [0.35], gaps=n_gaps)  # xln_hit, xln_miss
        p_strip(cell, left, 0.75, [0.25], gaps=gaps)  # xlp_hit, xlp_miss
        pad(cell, (gate_x - 0.125, gate_x + 0.125), P_TOP + 0.13, y=PAD_Y + 0.07)  # clear of the outer column
        rect(cell, POLY, gate_x + side * 0.125, N_Y - 0.13, gate_x - side * 0.225, PAD_Y + 0.07)
        tie_low(cell, sorted((centre + side * 4.7, centre + side * 4.95)), P_TOP + 0.13)  # dummy
        tie_low(cell, sorted((centre + side * 3.025, centre + side * 3.475)), N_Y + 1.47 + 0.13)  # pair dummy
        li(cell, inner, N_Y, P_TOP)
        to_vddp(cell, outer, P_TOP - 0.75)
        mcon(cell, outer, TRACKS["dml"])
        mcon(cell, inner, TRACKS["hit_n" if side < 0 else "miss_n"])
        drop(cell, gate_x, PAD_Y + 0.07, TRACKS["miss_n" if side < 0 else "hit_n"])
    track(cell, TRACKS["dml"], centre - 4.455, centre - 0.28)
    track(cell, TRACKS["dref"], centre + 1.02, centre + 4.455)

    # INPUT PAIR
    # Translated copies, so both inputs carry current the same way: tail on the left of every island, the
    # drain on the right. xin_ml is a 1.47 um finger and a 0.42 um one; the ref side repeats them two pitches
    # on as xin_ref (1.32 um) and xin_dum (0.57 um).
    gates = []
    for index, width in enumerate((1.47, 0.42, 1.32, 0.57)):  # xin_ml, xin_ml, xin_ref, xin_dum
        g = centre + (index - 1.5) * 1.3
        columns, spans = n_strip(cell, g - 0.515, width, [0.45])
        if index == 3:
            tie_low(cell, spans[0], N_Y + width + 0.13)
        else:
            pad(cell, spans[0])
        tap_to(cell, columns[0], TRACKS["tail"], N_Y + width)
        tap_to(cell, columns[1], TRACKS["dml"], N_Y + width)
        gates.append(g)
    track(cell, TRACKS["tail"], tail_x, gates[3] - 0.37)
    track(cell, PAD_Y, gates[0], gates[1])
    drop(cell, gates[0], PAD_Y, TRACKS["ml"])
    drop(cell, gates[2], PAD_Y, TRACKS["ref"])

    # RESET AND EQUALISER
    # The end columns sit over the pair's drains and drop to them on li. The wide first gap keeps the hit_n
    # column, which runs down to its track, clear of the ml finger's gate contact.
    left = gates[0] + 0.225
    columns, spans = diffusion(cell, left, P_TOP - 0.42, 0.42, [0.15] * 5,
                               gaps=[0.29, 0.69, 0.29, 0.29, 0.29, 0.29])  # xrs_dml, xrs_hit, xeq, xrs_miss, xrs_dref
    msen = TRACKS["msen"]
    for span in spans:
        rect(cell, POLY, span[0], msen - 0.085, span[1], P_TOP + 0.13)
    rect(cell, POLY, left - 0.49, msen - 0.085, spans[-1][1], msen + 0.065)
    box(cell, POLY, left - 0.325, msen, 0.33, 0.33)
    box(cell, LICON, left - 0.325, msen, CUT, CUT)
    box(cell, NPC, left - 0.325, msen, 0.37, 0.37)
    mcon(cell, left - 0.325, msen)
    track(cell, msen, msen_gate, left - 0.325)
    li(cell, columns[0], N_Y + 1.4, P_TOP)
    li(cell, columns[-1], N_Y + 1.4, P_TOP)
    to_vddp(cell, columns[1], P_TOP - 0.42)
    to_vddp(cell, columns[4], P_TOP - 0.42)
    tap_to(cell, columns[2], TRACKS["hit_n"], 4.2)
    tap_to(cell, columns[3], TRACKS["miss_n"], 4.2)

    # REFERENCE
    columns, spans = n_strip(cell, at(13.0), 1.0, [0.6, 0.6])  # xref_cap, two fingers
    for x in columns:
        to_vss(cell, x)
    cap_gates = [pad(cell, span) for span in spans]
    columns, spans = p_strip(cell, at(14.755), 1.0, [0.15], gaps=[0.6, 0.29])  # xref_pre
    ref_pre_gate = pad(cell, spans[0], P_TOP + 0.13, PAD_Y)
    to_vddp(cell, columns[1])
    li(cell, columns[0], PAD_Y, P_TOP)
    mcon(cell, columns[0], PAD_Y)
    mcon(cell, columns[0], TRACKS["ref"])
    track(cell, PAD_Y, cap_gates[0], columns[0])
    track(cell, TRACKS["ref"], gates[2], columns[0])
    drop(cell, ref_pre_gate, TRACKS["pre_n"], PAD_Y)
    track(cell, TRACKS["pre_n"], pre_gate, ref_pre_gate)

    # HOLD LATCH
    # Each gate is one poly from the n strip to the p strip. The series stacks are spaced out so that the
    # p devices above line up.
    qb = at(16.7)
    columns, spans = n_strip(cell, qb - 0.52, 1.2, [0.15] * 5, gaps=[0.445, 0.85, 0.5, 0.85, 0.5, 0.445],
                             contacts=[True, False, True, False, False, True])  # xq_n1, xq_n2, xqb_n3, xqb_n2, xqb_n1
    to_vss(cell, columns[2])
    pa, _ = p_strip(cell, qb - 0.52, 0.42, [0.15], gaps=[0.445, 0.29])  # xq_p2
    pb, _ = p_strip(cell, qb + 0.635, 1.2, [0.15, 0.15], gaps=[0.29, 0.5, 0.29])  # xq_p1, xqb_p1
    pc, _ = p_strip(cell, qb + 2.285, 0.42, [0.15, 0.15], gaps=[0.29, 0.5, 0.445])  # xqb_p3, xqb_p2
    for x, width in ((pa[1], 0.42), (pb[1], 1.2), (pc[1], 0.42)):
        to_vddp(cell, x, P_TOP - width)
    hold = [pad(cell, span, P_TOP + 0.13) for span in spans]  # qb, hit_n, miss_n, keep, q
    li(cell, columns[0], N_Y, P_TOP)
    li(cell, columns[-1], N_Y, P_TOP)
    tap_to(cell, columns[0], TRACKS["q"], 4.2)
    tap_to(cell, pb[0], TRACKS["q"], 4.2)
    for x in (pb[2], pc[0], pc[2]):
        mcon(cell, x, TRACKS["qb"])
    track(cell, TRACKS["q"], columns[0], hold[4])
    for net, x in zip(("qb", "hit_n", "miss_n", "keep", "q"), hold):
        drop(cell, x, PAD_Y, TRACKS[net])
    track(cell, TRACKS["hit_n"], centre - 3.76, hold[1])
    track(cell, TRACKS["miss_n"], centre - 4.185, hold[2])

    # VDDP shield between hit_n and miss_n, from the end of msen to the start of q
    track(cell, TRACKS["msen"], left + 0.125, qb - 0.825)
    mcon(cell, centre + 4.455, TRACKS["msen"])

    # CLEAR AND CLAMP
    c0 = at(21.3)
    columns, spans = n_strip(cell, c0 - 0.365, 0.42, [0.15] * 3, gaps=[0.29, 0.6, 0.7, 0.445])  # xk_n1, xk_n2, xclamp
    pk, _ = p_strip(cell, c0 - 0.365, 0.84, [0.15, 0.15], gaps=[0.29, 0.6, 0.445],
                    contacts=[True, False, True])  # xk_p1, xk_p2
    for x in (columns[0], columns[2]):
        to_vss(cell, x)
    to_vddp(cell, pk[0], P_TOP - 0.84)
    clr_gate = pad(cell, spans[0], P_TOP + 0.13)
    clamp_gate = pad(cell, spans[1], P_TOP + 0.13)
    clamp_out = pad(cell, spans[2])
    track(cell, PAD_Y, clamp_gate, clamp_out)
    tap_to(cell, columns[1], TRACKS["keep"], N_Y + 0.42)
    tap_to(cell, pk[2], TRACKS["keep"], 3.7)
    track(cell, TRACKS["keep"], hold[3], pk[2])
    for x, name in ((clr_gate, "clr"), (clamp_out, "clamp")):
        via1(cell, x, PAD_Y)
        pin(cell, MET2, x - 0.1, 0.0, x + 0.1, HEIGHT, name)

    # OUTPUT
    xa = at(24.3)
    columns, spans = n_strip(cell, xa - 0.52, 0.5, [0.15, 0.15], gaps=[0.445, 0.5, 0.445])  # xo_n, two fingers
    p_strip(cell, xa - 0.52, 1.0, [0.15, 0.15], gaps=[0.445, 0.5, 0.445])  # xo_p, two fingers
    out = [pad(cell, span, P_TOP + 0.13) for span in spans]
    track(cell, PAD_Y, out[0], out[1])
    to_vss(cell, columns[1])
    to_vddp(cell, columns[1], P_TOP - 1.0)
    for x in (columns[0], columns[2]):
        li(cell, x, N_Y, P_TOP)
    drop(cell, out[0], PAD_Y, TRACKS["qb"])
    track(cell, TRACKS["qb"], hold[0], out[0])
    match = TRACKS["match"]
    for x in (c0 + 1.975, columns[0], columns[2]):
        mcon(cell, x, match)
    track(cell, match, c0 + 1.975, end)
    pin(cell, MET1, end - 0.6, match - TRACK / 2, end, match + TRACK / 2, "match")
