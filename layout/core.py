# ============================================================================
# core.py    Drawn core of Habrad on SKY130
# ============================================================================

import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

LAYERS = {
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via1":    (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "capm":    (89, 44),
    "rpm":     (86, 20),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "npc":     (95, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Cut size, spacing and the enclosure used on both sides
CUTS = {
    "licon": (0.17, 0.17, 0.06),
    "mcon":  (0.17, 0.19, 0.06),
    "via1":  (0.15, 0.17, 0.085),
    "via2":  (0.20, 0.20, 0.085),
    "via3":  (0.20, 0.20, 0.09),
}
STACK = ["li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4"]

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------

FET_W    = 12.0
FET_L    = 2.1
SD       = 0.5                  # contacted source or drain strip
HRES_W   = 1.41
HEAD     = 2.16                 # precision resistor contact head (licon.1c)
RES_GAP  = 0.8
RB_L     = 72.0
RL_HALF  = 38.0
CC_SIDE  = 38.5
CL_SIDE  = 18.0
TAP_BAND = 0.33                 # one licon column, the narrowest band
END_PAD  = 1.0                  # two licon columns at RFIN and VSS
TAB_W    = 1.5
STAR_W   = 3.0                  # met2 beyond the VSS pad
STRAP_X1 = 40.8                 # star to rails, between the input MIMs
STRAP_X2 = 45.2
STRAP_W  = 4.0
TAP_PADS = (1, 2, 3)            # tap tabs among the pads, RFIN first
TILE_W   = 88.0


def termination_segments():
    """Width and length of RFIN..TAP0, TAP0..TAP1, TAP1..TAP2, TAP2..VSS."""
    path = os.path.join(ROOT, "ip", "termination.spice")
    segments = {}
    for line in open(path):
        match = re.match(r"\s*XR(\d)\s.*res_generic_po\s+w=([\d.]+)\s+l=([\d.]+)",
                         line)
        if match:
            segments[int(match.group(1))] = (float(match.group(2)),
                                             float(match.group(3)))
    return [segments[i] for i in range(4)]


# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    def __init__(self, cell):
        self.cell = cell
        layout = cell.layout()
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
        self.labels = {name: layout.layer(*pair) for name, pair in LABELS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.labels[layer]).insert(db.DText(text, snap(x), snap(y)))

    def cuts(self, cut, x1, y1, x2, y2):
        size, space, enclosure = CUTS[cut]
        x1, y1, x2, y2 = x1 + enclosure, y1 + enclosure, x2 - enclosure, y2 - enclosure
        pitch = size + space
        nx = max(1, int((x2 - x1 + space) / pitch + 1e-6))
        ny = max(1, int((y2 - y1 + space) / pitch + 1e-6))
        x0 = snap((x1 + x2 - (nx * pitch - space)) / 2)
        y0 = snap((y1 + y2 - (ny * pitch - space)) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(cut, x0 + i * pitch, y0 + j * pitch,
                         x0 + i * pitch + size, y0 + j * pitch + size)
        # the array's outline, for layers drawn round the cuts
        return (x0, y0, x0 + (nx - 1) * pitch + size, y0 + (ny - 1) * pitch + size)

    def stack(self, bottom, top, x1, y1, x2, y2):
        """Metal pads on every layer from bottom to top, with their cuts."""
        first, last = STACK.index(bottom), STACK.index(top)
        for layer in STACK[first:last + 1]:
            if layer in CUTS:
                self.cuts(layer, x1, y1, x2, y2)
            else:
                self.box(layer, x1, y1, x2, y2)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def nfet_row(c, x0, y0):
    """Dummy, M1A, M2A, M2B, M1B, dummy in three islands, with guard ring."""
    islands = [
        ("VSS", "D", "VSS", "G1", "OUTN"),
        ("OUTP", "G2", "VSS", "G2", "OUTP"),
        ("OUTN", "G1", "VSS", "D", "VSS"),
    ]
    gap = 1.0
    island_w = 3 * SD + 2 * FET_L
    bars = {"VSS": (1.0, 2.0), "OUTP": (5.0, 6.0), "OUTN": (9.0, 10.0)}
    heads = {"G1": [], "G2": []}
    feet = []
    columns = []
    x = x0
    for island in islands:
        c.box("diff", x, y0, x + island_w, y0 + FET_W)
        for k, net in enumerate(island):
            if k % 2 == 0:
                sx = x + (k // 2) * (SD + FET_L)
                cx = sx + SD / 2
                c.cuts("licon", cx - 0.145, y0, cx + 0.145, y0 + FET_W)
                c.box("li", cx - 0.165, y0, cx + 0.165, y0 + FET_W)
                c.cuts("mcon", cx - 0.165, y0, cx + 0.165, y0 + FET_W)
                c.box("met1", cx - 0.165, y0, cx + 0.165, y0 + FET_W)
                columns.append((cx, net))
            else:
                gx = x + (k // 2) * (SD + FET_L) + SD
                if net == "G1":
                    # contacted at both ends, so the RF sees a quarter of
                    # the finger's poly: one end left 195 ohm in series
                    # with each gate on the resistance extraction, 1.6 dB
                    # of roll-off at 2.5 GHz
                    c.box("poly", gx, y0 - 0.9, gx + FET_L, y0 + FET_W + 0.9)
                    hy = y0 + FET_W + 0.47
                    foot = y0 - 0.8
                    # li kept 0.1 um inside the finger, clear of the
                    # dummies' li ties to the sources beside it
                    c.cuts("licon", gx + 0.12, foot - 0.02, gx + FET_L - 0.12, foot + 0.35)
                    c.box("npc", gx - 0.1, foot - 0.1, gx + FET_L + 0.1, foot + 0.43)
                    c.box("li", gx + 0.1, foot, gx + FET_L - 0.1, foot + 0.33)
                    c.cuts("mcon", gx + 0.1, foot, gx + FET_L - 0.1, foot + 0.33)
                    c.box("met1", gx, foot - 0.03, gx + FET_L, foot + 0.36)
                    feet.append((gx, foot))
                else:
                    c.box("poly", gx, y0 - 0.9, gx + FET_L, y0 + FET_W + 0.15)
                    hy = y0 - 0.8
                c.cuts("licon", gx + 0.02, hy - 0.02, gx + FET_L - 0.02, hy + 0.35)
                c.box("npc", gx - 0.1, hy - 0.1, gx + FET_L + 0.1, hy + 0.43)
                c.box("li", gx, hy, gx + FET_L, hy + 0.33)
                if net == "D":
                    # dummy gate tied to the sources on either side in li
                    c.box("li", gx - SD / 2 - 0.165, hy, gx + FET_L + SD / 2 + 0.165, hy + 0.33)
                    c.box("li", gx - SD / 2 - 0.165, hy, gx - SD / 2 + 0.165, y0)
                    c.box("li", gx + FET_L + SD / 2 - 0.165, hy,
                          gx + FET_L + SD / 2 + 0.165, y0)
                else:
                    c.cuts("mcon", gx, hy, gx + FET_L, hy + 0.33)
                    c.box("met1", gx, hy - 0.03, gx + FET_L, hy + 0.36)
                    heads[net].append((gx, hy))
        x += island_w + gap
    x_end = x - gap
    c.box("nsdm", x0 - 0.125, y0 - 0.125, x_end + 0.125, y0 + FET_W + 0.125)

    # net bars and their vias
    for net, (b1, b2) in bars.items():
        c.box("met2", x0 - 2.6, y0 + b1, x_end + 2.6, y0 + b2)
        for cx, column_net in columns:
            if column_net == net:
                c.cuts("via1", cx - 0.165, y0 + b1, cx + 0.165, y0 + b2)

    # gate straps, G1 above and G2 below the row
    straps = {}
    for net, points in heads.items():
        xs = [gx for gx, _ in points]
        hy = points[0][1]
        c.box("met1", min(xs), hy - 0.03, max(xs) + FET_L, hy + 0.36)
        straps[net] = (min(xs), max(xs) + FET_L, hy - 0.03, hy + 0.36)

    # guard ring
    rx1, ry1, rx2, ry2 = x0 - 2.1, y0 - 2.8, x_end + 2.1, y0 + FET_W + 2.8
    ring = 0.6
    sides = [
        (rx1, ry1, rx2, ry1 + ring), (rx1, ry2 - ring, rx2, ry2),
        (rx1, ry1, rx1 + ring, ry2), (rx2 - ring, ry1, rx2, ry2),
    ]
    for k, side in enumerate(sides):
        c.box("tap", *side)
        c.box("psdm", side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)
        c.box("li", *side)
        c.box("met1", *side)

        # corners belong to the horizontal sides, so cuts never overlap
        x1, y1, x2, y2 = side
        if k >= 2:
            y1, y2 = y1 + ring + 0.1, y2 - ring - 0.1
        c.cuts("licon", x1, y1, x2, y2)
        c.cuts("mcon", x1, y1, x2, y2)
    b1, b2 = bars["VSS"]
    c.cuts("via1", rx1, y0 + b1, rx1 + ring, y0 + b2)
    c.cuts("via1", rx2 - ring, y0 + b1, rx2, y0 + b2)
    return {"bars": {n: (y0 + b1, y0 + b2) for n, (b1, b2) in bars.items()},
            "straps": straps, "feet": feet, "ring": (rx1, ry1, rx2, ry2)}


def hres(c, x0, y0, length):
    """res_high_po strip along x, heads as metal-1 pads; returns both heads."""
    x_body = x0 + HEAD
    x_end = x_body + length + HEAD
    c.box("poly", x0, y0, x_end, y0 + HRES_W)
    c.box("polyres", x_body, y0, x_body + length, y0 + HRES_W)
    heads = []
    for hx in (x0, x_body + length):
        slot_y = [y0 + 0.255, y0 + HRES_W - 0.255 - 0.19]
        for sy in slot_y:
            c.box("licon", hx + 0.08, sy, hx + 0.08 + 2.0, sy + 0.19)
        c.box("li", hx, y0, hx + HEAD, y0 + HRES_W)
        c.cuts("mcon", hx, y0, hx + HEAD, y0 + HRES_W)
        c.box("met1", hx, y0, hx + HEAD, y0 + HRES_W)
        heads.append((hx, y0, hx + HEAD, y0 + HRES_W))
    return heads


def hres_block(c, x0, y0, length, count):
    """Stacked res_high_po strips with shared implant and marker layers."""
    pitch = HRES_W + RES_GAP
    strips = [hres(c, x0, y0 + k * pitch, length) for k in range(count)]
    x2 = x0 + 2 * HEAD + length
    y2 = y0 + (count - 1) * pitch + HRES_W
    c.box("rpm", x0 - 0.2, y0 - 0.2, x2 + 0.2, y2 + 0.2)
    c.box("psdm", x0 - 0.2, y0 - 0.2, x2 + 0.2, y2 + 0.2)
    c.box("npc", x0 - 0.1, y0 - 0.1, x2 + 0.1, y2 + 0.1)
    return strips


def mim(c, x0, y0, side):
    """cap_mim_m3_1 with its top plate on met4; returns the met3 plate."""
    c.box("capm", x0, y0, x0 + side, y0 + side)
    c.box("met4", x0, y0, x0 + side, y0 + side)
    pitch = 2.0
    count = int((side - 2.0) / pitch) + 1
    start = (side - (count - 1) * pitch - 0.2) / 2
    for i in range(count):
        for j in range(count):
            x, y = x0 + start + i * pitch, y0 + start + j * pitch
            c.box("via3", x, y, x + 0.2, y + 0.2)
    return c.box("met3", x0 - 0.14, y0 - 0.14, x0 + side + 0.14, y0 + side + 0.14)


def termination(c, x0, y_top):
    """res_generic_po strip along x, top edges aligned at y_top.

    Returns the RFIN pad, the tap tabs above the three bands and the VSS
    pad, in that order. A band is as tall as the wider segment beside it.
    """
    segments = termination_segments()
    heights = [w for w, _ in segments]
    pads = []
    x = x0
    for k in range(5):
        width = END_PAD if k in (0, 4) else TAP_BAND
        height = max(heights[max(k - 1, 0)], heights[min(k, 3)])
        y1 = y_top - height
        c.box("poly", x, y1, x + width, y_top)
        cut = c.cuts("licon", x + 0.1, y1 + 0.1, x + width - 0.1, y_top - 0.1)
        # npc encloses the cuts by 0.1 um on every side (licon.15); on a
        # 0.33 um tap band that runs 0.02 um past its edges onto the bodies
        c.box("npc", cut[0] - 0.1, cut[1] - 0.1, cut[2] + 0.1, cut[3] + 0.1)
        c.box("li", x, y1, x + width, y_top)
        c.cuts("mcon", x, y1, x + width, y_top)
        pad = c.box("met1", x, y1, x + width, y_top)

        # tap picked off above the strip, where the tab clears the bodies
        if 0 < k < 4:
            middle = x + width / 2
            pad = c.box("met1", middle - TAB_W / 2, y_top - 0.5,
                        middle + TAB_W / 2, y_top + 2.5)
        pads.append(pad)
        x += width
        if k < 4:
            w, l = segments[k]
            c.box("poly", x, y_top - w, x + l, y_top)
            c.box("polyres", x, y_top - w, x + l, y_top)
            x += l
    return pads


# ----------------------------------------------------------------------------
# Unit tile
# ----------------------------------------------------------------------------

def unit(c):
    """One detector unit, IN at the bottom edge, rails through both sides."""
    # coupling pair, gates on the bottom plates
    mim(c, 2.0, 4.0, CC_SIDE)
    mim(c, 45.5, 4.0, CC_SIDE)
    c.box("met4", 18.0, 0.0, 24.0, 4.0)
    c.box("met4", 45.5, 42.5, 84.0, 46.5)
    c.box("met3", 1.86, 42.64, 4.0, 45.8)
    c.box("met3", 82.0, 42.64, 84.14, 45.8)
    c.stack("met2", "met3", 1.9, 44.0, 3.9, 45.8)
    c.stack("met2", "met3", 82.1, 44.0, 84.1, 45.8)

    # rails
    c.box("met4", 0.0, 46.5, TILE_W, 62.0)
    c.box("met3", 0.0, 51.42, TILE_W, 52.62)
    c.box("met4", 0.0, 104.0, TILE_W, 108.0)

    # gate resistors: dummy, Rb1, Rb2, dummy
    rb = hres_block(c, 5.0, 48.0, RB_L, 4)
    for strip in (rb[0], rb[3]):
        for head in strip:
            c.stack("met1", "met4", *head)
    c.stack("met1", "met3", *rb[1][1])
    c.stack("met1", "met3", *rb[2][0])

    # gate ends to the G1 and G2 risers
    left, right = rb[1][0], rb[2][1]
    c.box("met2", 1.9, left[1], left[2], left[3])
    c.cuts("via1", *left)
    c.box("met2", right[0], right[1], 84.1, right[3])
    c.cuts("via1", *right)
    c.box("met2", 1.9, 44.0, 3.9, 77.0)
    c.box("met2", 82.1, 44.0, 84.1, 63.75)

    # transistor row
    row = nfet_row(c, 34.45, 64.0)
    x1, x2, y1, y2 = row["straps"]["G1"]
    c.cuts("via1", x1, y1, x1 + FET_L, y2)
    c.stack("met2", "met3", x1, 76.2, x1 + FET_L, 77.0)
    c.box("met3", 1.9, 76.2, x1 + FET_L, 77.0)
    c.cuts("via2", 1.9, 76.2, 3.9, 77.0)
    # each G1 foot rises on met3 over its own finger to the head strap
    _, _, y1, y2 = row["straps"]["G1"]
    for gx, foot in row["feet"]:
        c.cuts("via1", gx, foot - 0.03, gx + FET_L, foot + 0.36)
        c.stack("met2", "met3", gx, foot - 0.5, gx + FET_L, foot + 0.36)
        c.cuts("via1", gx, y1, gx + FET_L, y2)
        c.stack("met2", "met3", gx, 76.2, gx + FET_L, 77.0)
        c.box("met3", gx, foot - 0.5, gx + FET_L, 77.0)

    # G2 leaves below the G1 feet
    x1, x2, y1, y2 = row["straps"]["G2"]
    c.cuts("via1", x2 - FET_L, y1, x2, y2)
    c.box("met2", x2 - FET_L, 62.0, x2, y2)
    c.box("met2", x2 - FET_L, 62.0, 84.1, 62.4)
    rx1, ry1, rx2, ry2 = row["ring"]
    c.stack("met1", "met4", rx1, ry1, rx2, ry1 + 0.6)

    # drains up to the load capacitors
    y1, y2 = row["bars"]["OUTN"]
    c.box("met2", rx2, y1, 58.6, y2)
    c.stack("met2", "met4", 57.0, y1 - 0.1, 58.6, y2 + 0.1)
    c.box("met4", 57.0, y1, 58.6, 84.0)
    y1, y2 = row["bars"]["OUTP"]
    c.box("met2", rx2, y1, 78.0, y2)
    c.stack("met2", "met4", 76.4, y1 - 0.1, 78.0, y2 + 0.1)
    c.box("met4", 76.4, y1, 78.0, 84.0)

    # load capacitors, bottom plates down to the VSS rail
    # Any other met3 must keep 1.34 um from a capm edge, so each tab drops
    # on the capacitor's own left edge and carries no other net.
    for x in (45.0, 65.0):
        mim(c, x, 84.0, CL_SIDE)
        c.box("met3", x - 0.14, 57.0, x + 1.86, 84.0)
        c.cuts("via3", x - 0.14, 57.0, x + 1.86, 58.0)

    # loads: dummy, RL2b, RL1b, RL1a, RL2a, dummy
    rl = hres_block(c, 1.3, 84.0, RL_HALF, 6)

    # series midpoints on the left heads
    mid_left = [strip[0] for strip in rl]
    c.box("met1", mid_left[2][0], mid_left[2][1], mid_left[2][2], mid_left[3][3])
    c.box("met2", mid_left[1][0], mid_left[1][1], mid_left[1][2], mid_left[4][3])
    c.cuts("via1", *mid_left[1])
    c.cuts("via1", *mid_left[4])

    # outputs and supply on the right heads
    outp, outn, vdd_low, vdd_high = (rl[k][1] for k in (1, 2, 3, 4))
    c.stack("met1", "met2", *outp)
    c.box("met2", outp[0], 81.6, outp[2], outp[3])
    c.box("met2", outp[0], 81.6, 78.0, 82.4)
    c.stack("met2", "met4", 76.4, 81.6, 78.0, 82.4)
    c.stack("met1", "met4", *outn)
    c.box("met4", outn[0], outn[1], 45.0, outn[3])
    c.box("met1", vdd_low[0], vdd_low[1], vdd_low[2], vdd_high[3])
    c.stack("met1", "met4", *vdd_high)
    c.box("met4", vdd_high[0], vdd_high[1], vdd_high[2], 104.0)

    # load dummies tied to the guard ring
    bottom, top = rl[0], rl[5]
    c.box("met1", bottom[1][0], ry2 - 0.6, bottom[1][2], bottom[1][3])
    c.box("met1", 0.0, 83.0, bottom[1][2], 83.6)
    c.box("met1", bottom[0][0], 83.0, bottom[0][2], bottom[0][3])
    c.box("met1", 0.0, 83.0, 0.6, 97.6)
    c.box("met1", 0.0, 97.0, top[1][2], 97.6)
    c.box("met1", top[0][0], top[0][1], top[0][2], 97.6)
    c.box("met1", top[1][0], top[1][1], top[1][2], 97.6)
    return {"IN": (18.0, 0.0, 24.0, 4.0), "OUTN": (57.0, 76.0), "OUTP": (76.4, 76.0)}


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

def core(layout):
    top = layout.create_cell("core")
    tile = layout.create_cell("unit")
    pins = unit(Canvas(tile))
    c = Canvas(top)
    for k in range(3):
        top.insert(db.DCellInstArray(tile.cell_index(), db.DTrans(k * TILE_W, 0.0)))

    # termination under unit 0, taps up to each unit's coupling capacitor
    pads = termination(c, 2.0, -21.0)
    for k, index in enumerate(TAP_PADS):
        tab = pads[index]
        level = -4.0 - 6.0 * k
        in_x1, _, in_x2, _ = pins["IN"]
        in_x1, in_x2 = in_x1 + k * TILE_W, in_x2 + k * TILE_W
        c.stack("met1", "met4", tab[0], tab[3] - 2.0, tab[2], tab[3])
        c.box("met4", tab[0], tab[3] - 2.0, tab[2], level + 1.5)
        c.box("met4", tab[0], level - 1.5, in_x2, level + 1.5)
        c.box("met4", in_x1, level - 1.5, in_x2, 0.0)

    # RFIN on a short plate stacked up to met4
    rfin = pads[0]
    c.stack("met1", "met4", rfin[0] - 3.0, rfin[1], rfin[2], rfin[3])

    # VSS star on met2 over the chain's end. The pin sits on it, and the
    # strap to the rails leaves from it, so no chain current runs between
    # the end and the detectors' sources.
    vss = pads[4]
    star = (vss[0], vss[1], vss[2] + STAR_W, vss[3])
    c.stack("met1", "met2", *vss)
    c.box("met2", *star)
    c.box("met2", star[0], star[3] - STRAP_W, STRAP_X2, star[3])
    c.box("met2", STRAP_X1, star[3] - STRAP_W, STRAP_X2, 48.0)
    c.stack("met2", "met4", STRAP_X1, 46.5, STRAP_X2, 48.0)

    # pins
    c.label("met4", "RFIN", rfin[0] - 1.0, (rfin[1] + rfin[3]) / 2)
    c.label("met3", "VB", 1.0, 52.0)
    c.label("met2", "VSS", (star[0] + star[2]) / 2, (star[1] + star[3]) / 2)
    c.label("met4", "VDD", 1.0, 106.0)
    for k in range(3):
        for net in ("OUTN", "OUTP"):
            x, y = pins[net]
            c.label("met4", f"{net}{k}", x + 0.8 + k * TILE_W, y)
    return top


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    core(layout)
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "core.gds")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    main()
