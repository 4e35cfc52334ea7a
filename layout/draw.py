"""Layers, rule values and the few shapes that the row's layout scripts draw with."""

import gdstk

# LAYERS
NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
NSDM, PSDM, LVTN, HVTP = (93, 44), (94, 20), (125, 44), (78, 44)
POLY, LICON, NPC = (66, 20), (66, 44), (95, 20)
LI, MCON = (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}

# RULES
CUT = 0.17  # licon and mcon
CUT_PITCH = 0.34
CONTACTED = 0.29  # gate edge to diffusion end: 0.06, contact, 0.06
ENDCAP = 0.13
IMPLANT = 0.125  # nsdm and psdm around diffusion
WELL = 0.18  # nwell around p diffusion, and hvtp and lvtn around their gates
PAD = 0.33  # poly under a gate contact
VIA = 0.15
VIA_PAD = 0.32  # met1 and met2 around via1 and via2, 0.085 on every side


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    """A rectangle on a layer, corners in any order, snapped to the 5 nm grid."""
    xs, ys = sorted((snap(x0), snap(x1))), sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((xs[0], ys[0]), (xs[1], ys[1]), layer=layer[0], datatype=layer[1]))


def box(cell, layer, x, y, width, height):
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def cuts_along(low, high):
    """Centres of contacts in a column from low to high, 0.06 inside each end."""
    count = max(1, int((high - low - 0.12 + 0.17) // CUT_PITCH))
    first = (low + high) / 2 - (count - 1) * CUT_PITCH / 2
    return [first + index * CUT_PITCH for index in range(count)]


def strip(cell, x0, y0, width, lengths, contacts=None, gaps=None):
    """A diffusion strip of one width with vertical gates of the given lengths from left to right. Between the gates,
    and at both ends, a contact column on li (contacts[i] False leaves it out, for a series stack).
    Returns the x of every column and the (left, right) of every gate; the strip spans y0 to y0 + width."""
    count = len(lengths)
    contacts = contacts or [True] * (count + 1)
    gaps = gaps or [None] * (count + 1)
    columns, gates, x = [], [], x0
    for index in range(count + 1):
        length = gaps[index] or (CONTACTED if contacts[index] else 0.21)
        centre = x + length / 2
        if index == 0 and contacts[0]:
            centre = x + 0.06 + CUT / 2
        elif index == count and contacts[count]:
            centre = x + length - 0.06 - CUT / 2
        columns.append(centre)
        if contacts[index]:
            for y in cuts_along(y0, y0 + width):
                box(cell, LICON, centre, y, CUT, CUT)
            rect(cell, LI, centre - CUT / 2, y0 + 0.02, centre + CUT / 2, y0 + width - 0.02)
        x += length
        if index < count:
            gates.append((x, x + lengths[index]))
            x += lengths[index]
    rect(cell, DIFF, x0, y0, x, y0 + width)
    return columns, gates


def gate(cell, span, y0, y1, pad_y=None):
    """The poly of a gate from y0 to y1 (each past the diffusion by the endcap at least), with a contact pad
    centred at pad_y if given. Returns the pad's centre."""
    left, right = span
    rect(cell, POLY, left, y0, right, y1)
    if pad_y is None:
        return None
    centre = (left + right) / 2
    box(cell, POLY, centre, pad_y, max(PAD, right - left), PAD)
    box(cell, LICON, centre, pad_y, CUT, CUT)
    box(cell, NPC, centre, pad_y, CUT + 0.2, CUT + 0.2)
    box(cell, LI, centre, pad_y, CUT, PAD)
    rect(cell, POLY, left, min(y0, pad_y), right, max(y1, pad_y))
    return centre, pad_y


def tap(cell, x0, y0, x1, y1, well):
    """A substrate (well=False) or n-well (well=True) tap with its implant and a li strip over its contacts."""
    rect(cell, TAP, x0, y0, x1, y1)
    rect(cell, NSDM if well else PSDM, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    horizontal = (x1 - x0) >= (y1 - y0)
    if horizontal:
        y = (y0 + y1) / 2
        for x in cuts_along(x0, x1):
            box(cell, LICON, x, y, CUT, CUT)
        rect(cell, LI, x0 + 0.02, y - CUT / 2, x1 - 0.02, y + CUT / 2)
    else:
        x = (x0 + x1) / 2
        for y in cuts_along(y0, y1):
            box(cell, LICON, x, y, CUT, CUT)
        rect(cell, LI, x - CUT / 2, y0 + 0.02, x + CUT / 2, y1 - 0.02)


def mcon(cell, x, y, along="x"):
    """li to met1. The met1 pad is 0.06 past the contact along a wire in x or y and 0.03 across it."""
    box(cell, MCON, x, y, CUT, CUT)
    box(cell, LI, x, y, CUT, CUT + 0.16) if along == "x" else box(cell, LI, x, y, CUT + 0.16, CUT)
    wide, narrow = CUT + 0.12, CUT + 0.06
    box(cell, MET1, x, y, wide, narrow) if along == "x" else box(cell, MET1, x, y, narrow, wide)


def via1(cell, x, y):
    box(cell, VIA1, x, y, VIA, VIA)
    box(cell, MET1, x, y, VIA_PAD, VIA_PAD)
    box(cell, MET2, x, y, VIA_PAD, VIA_PAD)


def via2(cell, x, y):
    """met2 to met3. The kit's via2 is 0.2 um square; met2 is 0.04 around it and met3 0.065."""
    box(cell, VIA2, x, y, 0.2, 0.2)
    box(cell, MET2, x, y, 0.2 + 0.17, 0.2 + 0.17)
    box(cell, MET3, x, y, 0.2 + 0.13, 0.2 + 0.13)


def path(cell, layer, points, width):
    """A wire of rectangles along a Manhattan path, squared off by half the width at every corner and end."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        rect(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def pin(cell, layer, x0, y0, x1, y1, name):
    """A port: its metal, the pin shape and a label in the top cell."""
    rect(cell, layer, x0, y0, x1, y1)
    rect(cell, PIN[layer], x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=LABEL[layer][0], texttype=LABEL[layer][1]))
