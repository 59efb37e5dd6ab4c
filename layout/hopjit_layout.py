#!/usr/bin/env python3
"""hopjit layout"""

import math
import pathlib
import re
import sys

import gdstk

# GDS layers of IHP SG13G2
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
VIA3 = (49, 0)
VIA4 = (66, 0)
PSD = (14, 0)
NWELL = (31, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25), METAL5: (67, 25)}
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]

ROOT = pathlib.Path(__file__).resolve().parents[1]


def sizes(block):
    """Width, length in nm and finger count of each device of a block, read from its netlist."""
    devices = {}
    for line in (ROOT / "spice" / f"{block}.spice").read_text().splitlines():
        match = re.match(r"^(x\w+)\s.*\bsg13_lv_[np]mos\b(.*)$", line.strip(), re.IGNORECASE)
        if match:
            params = dict(re.findall(r"(\w+)=([0-9.]+)u?", match.group(2)))
            devices[match.group(1)] = (round(float(params["w"]) * 1000), round(float(params["l"]) * 1000),
                                       int(params.get("ng", 1)))
    return devices


TCMP = sizes("hopjit_tcmp")
LEAF = sizes("hopjit_leaf")
DRV = sizes("hopjit_drv")
QLOAD = sizes("hopjit_qload")

# Coordinates are integer nanometres until they are written
SD = 490          # Activ edge to gate, wide enough for a via pad beside a gate pad
PAD = 150         # Activ edge to contact centre
TRACK = 440       # Metal2 track pitch

# Tile rows
VSS_RAIL = (0, 480)
YN = 1000
TRACKS = [1500 + TRACK * k for k in range(7)]
YP = 4700
TOP_RAIL = (5800, 6280)
BAND = [6700 + TRACK * k for k in range(4)]
TILE_H = 8500
LEAF_X = 600      # leaf buffer Activ, left edge
LEAF_END = LEAF_X + 2 * SD + max(LEAF["xmp"][1], LEAF["xmn"][1])
LEAF_WELL = LEAF_END + 310
# wells of vdda and vddc must be 1.8 um apart
CMP_WELL = LEAF_WELL + 1800
COLUMN_X = CMP_WELL + 310
COLUMN_PITCH = 1450
AXIS = COLUMN_X + 6 * COLUMN_PITCH + 2 * SD + 130 + 400
TILE_W = 2 * AXIS
JOG_CONTACT = COLUMN_X - 290
LEAF_IN_Y = 3000
JOG_Y = 1450       # leaf-net poly jog, clear of the 0.5 um tails below it


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def via_stack(cell, x, y, low, high, pad=200):
    """Vias from metal index low to high (1 = Metal1) with pads large enough for the area rules."""
    for level in range(low, high + 1):
        half = 150 if level == 1 else pad
        rect(cell, METALS[level - 1], x - half, y - half, x + half, y + half)
    for level in range(low, high):
        rect(cell, VIAS[level - 1], x - 95, y - 95, x + 95, y + 95)


class Mirror:
    """Maps half-cell x to the drawn side; the S half is the R half reflected about the axis."""

    def __init__(self, axis=None):
        self.axis = axis

    def x(self, value):
        return value if self.axis is None else 2 * self.axis - value

    def rect(self, cell, layer, x0, y0, x1, y1):
        rect(cell, layer, self.x(x0), y0, self.x(x1), y1)


def mos(cell, m, x0, yc, width, length, pmos):
    """One finger with its source pad on the left; returns left pad, gate and right pad centres."""
    x1 = x0 + 2 * SD + length
    if width < 300:
        m.rect(cell, ACTIV, x0, yc - 150, x0 + 300, yc + 150)
        m.rect(cell, ACTIV, x1 - 300, yc - 150, x1, yc + 150)
        m.rect(cell, ACTIV, x0, yc - width // 2, x1, yc + width // 2)
        low, high = yc - 150, yc + 150
    else:
        m.rect(cell, ACTIV, x0, yc - width // 2, x1, yc + width // 2)
        low, high = yc - width // 2, yc + width // 2
    count = max(1, (high - low - 140 + 180) // 340)
    first = (low + high) // 2 - (count - 1) * 170
    for pad_x in (x0 + PAD, x1 - PAD):
        for k in range(count):
            cy = first + 340 * k
            m.rect(cell, CONT, pad_x - 80, cy - 80, pad_x + 80, cy + 80)
        m.rect(cell, METAL1, pad_x - 80, first - 130, pad_x + 80, first + 340 * (count - 1) + 130)
    gate_x = x0 + SD + length // 2
    m.rect(cell, GATPOLY, x0 + SD, yc - width // 2 - 180, x0 + SD + length, yc + width // 2 + 180)
    if pmos:
        m.rect(cell, PSD, x0 - 300, low - 300, x1 + 300, high + 300)
    return x0 + PAD, gate_x, x1 - PAD


def gate_contact(cell, m, gate_x, y):
    m.rect(cell, GATPOLY, gate_x - 150, y - 150, gate_x + 150, y + 150)
    m.rect(cell, CONT, gate_x - 80, y - 80, gate_x + 80, y + 80)
    m.rect(cell, METAL1, gate_x - 105, y - 215, gate_x + 105, y + 215)


def via1_on_m1(cell, m, x, y):
    m.rect(cell, METAL1, x - 105, y - 145, x + 105, y + 145)
    m.rect(cell, VIA1, x - 95, y - 95, x + 95, y + 95)


def m1_vertical(cell, m, x, y0, y1):
    m.rect(cell, METAL1, x - 80, min(y0, y1), x + 80, max(y0, y1))


def poly_vertical(cell, m, gate_x, y0, y1, length=130):
    m.rect(cell, GATPOLY, gate_x - length // 2, min(y0, y1), gate_x + length // 2, max(y0, y1))


def substrate_rail(cell, x0, x1, inset=30):
    rect(cell, METAL1, x0, VSS_RAIL[0], x1, VSS_RAIL[1])
    rect(cell, ACTIV, x0 + inset, 90, x1 - inset, 390)
    rect(cell, PSD, x0, 60, x1, 420)
    # contacts on one grid that maps onto itself under the tile's mirror, so overlapping rails agree
    first = x0 + 200 + (AXIS - x0 - 200) % 500
    for x in range(first, x1 - 199, 500):
        rect(cell, CONT, x - 80, 160, x + 80, 320)


def well_rail(cell, x0, x1, metal=True):
    if metal:
        rect(cell, METAL1, x0, TOP_RAIL[0], x1, TOP_RAIL[1])
    rect(cell, ACTIV, x0 + 240, 5890, x1 - 240, 6190)
    for x in range(x0 + 500, x1 - 450, 500):
        rect(cell, CONT, x - 80, 5960, x + 80, 6120)


# Comparator: columns of the R half, counted from the leaf side toward the axis
# Each entry: nMOS (device, left net, right net) or None, pMOS likewise, gate net.
# pres2 sits in the R half beside prer1, so that each leaf net stays within its own half; a net that
# crossed the axis could not have a mirror image.
R_COLUMNS = [
    (("xtailr", "vss", "tailr"), ("xprer1", "vddc", "midr"), "clkr"),
    (None, ("xpres2", "mids", "outs"), "clkr"),
    (("xlatnr", "tailr", "outr"), ("xlatpr", "vddc", "outr"), "outs"),
    (("xinvnr", "vss", "set"), ("xinvpr", "vddc", "set"), "outr"),
    (("xnorbn1", "vss", "stateb"), ("xnorbp1", "vddc", "pstateb"), "set"),
    (("xnorbn2", "stateb", "vss"), ("xnorbp2", "pstateb", "stateb"), "state"),
    (("xoutn", "vss", "q"), ("xoutp", "vddc", "q"), "stateb"),
]
MIRROR_NETS = {"clkr": "clks", "tailr": "tails", "outr": "outs", "midr": "mids", "set": "reset",
               "stateb": "state", "pstateb": "pstate"}
# The q driver's column is drawn alike in both halves on the same nets, one finger each, so the S
# half carries the second finger of its ng=2 devices and not a mirror image.
Q_COLUMN = 6
MIRROR_NETS.update({value: key for key, value in list(MIRROR_NETS.items())})
# The crossing nets need a track each; set and reset stay in their own halves and share one.
# Each track's mirror net lies as far from the middle track on the other side, so every net has
# its mirror's neighbours. With outr, outs, midr, mids in a row, midr coupled 2.1 fF to outs and
# mids 0.05 fF to outr, and outs carried 1.6 fF more than outr.
TRACK_OF = {"mids": 0, "stateb": 1, "outs": 2, "set": 3, "reset": 3, "outr": 4, "state": 5, "midr": 6}
ROW_BRIDGES = [("n", 0, 2, "tailr"), ("n", 4, 5, "stateb"), ("p", 4, 5, "pstateb")]
# The latch's tracks ran beside outr and outs on Metal2 and coupled 1.2 fF into each, which kicked the
# outputs by the held state and moved the offset by 0.5 ps between a previous 0 and 1.
UPPER_NETS = {"state", "stateb"}


def finger(device, column):
    """Width and length of the one finger of a comparator device that a half draws."""
    width, length, fingers = TCMP[device]
    halves = 2 if column == Q_COLUMN else 1
    if fingers != halves or width % fingers:
        raise SystemExit(f"hopjit_tcmp's {device} has {fingers} fingers and w={width} nm, and the layout "
                         f"draws it as {halves} equal fingers")
    return width // fingers, length


def comparator_half(cell, m, nets, vias):
    """Draws one half; collects the Via1 positions of each track net in vias."""
    pads = {}
    half_nets = nets
    for index, (nmos_spec, pmos_spec, gate) in enumerate(R_COLUMNS):
        x0 = COLUMN_X + COLUMN_PITCH * index
        nets = {net: net for net in half_nets} if index == Q_COLUMN else half_nets
        gate_x = None
        for row, spec, yc in (("n", nmos_spec, YN), ("p", pmos_spec, YP)):
            if spec is None:
                continue
            device, left, right = spec
            width, length = finger(device, index)
            left_x, gate_x, right_x = mos(cell, m, x0, yc, width, length, row == "p")
            pads[(row, index, "l")] = (left_x, yc, nets[left])
            pads[(row, index, "r")] = (right_x, yc, nets[right])
        # gate poly from the lowest device to the highest one, or down to the leaf jog
        bottom = YN if nmos_spec else JOG_Y - 100
        poly_vertical(cell, m, gate_x, bottom, YP)
        net = nets[gate]
        if net in TRACK_OF:
            gate_contact(cell, m, gate_x, TRACKS[TRACK_OF[net]])
            vias.setdefault(net, []).append(m.x(gate_x))
            via1_on_m1(cell, m, gate_x, TRACKS[TRACK_OF[net]])
    nets = half_nets
    # supplies straight to the rails
    for (row, index, side), (x, yc, net) in pads.items():
        if net == "vss":
            m1_vertical(cell, m, x, VSS_RAIL[0] + 100, yc)
        elif net == "vddc":
            m1_vertical(cell, m, x, yc, TOP_RAIL[0] + 100)
    # bridges inside a row between neighbouring pads
    for row, first, last, net in ROW_BRIDGES:
        x_left = pads[(row, first, "r")][0]
        x_right = pads[(row, last, "l")][0]
        yc = YN if row == "n" else YP
        m.rect(cell, METAL1, x_left - 80, yc - 80, x_right + 80, yc + 80)
    # track nets: one vertical per pad column, shared by the n and p pads of one net
    # Where the two devices of a column differ in length, the pMOS pad joins the nMOS pad's vertical
    # by a short Metal1 jog, because two vias 130 nm apart would merge.
    columns = {}
    for (row, index, side), (x, yc, net) in sorted(pads.items()):
        if net in TRACK_OF:
            columns.setdefault((index, side, net), []).append((x, yc))
    for (index, side, net), ends in columns.items():
        if (index, side, net) == (5, "l", nets["stateb"]):
            continue
        x = ends[0][0]
        for other_x, yc in ends[1:]:
            if other_x != x:
                m.rect(cell, METAL1, min(x, other_x) - 80, yc - 80, max(x, other_x) + 80, yc + 80)
        y_track = TRACKS[TRACK_OF[net]]
        rows = [yc for _, yc in ends]
        m1_vertical(cell, m, x, min(rows + [y_track]), max(rows + [y_track]))
        via1_on_m1(cell, m, x, y_track)
        vias.setdefault(net, []).append(m.x(x))
    # q driver's drains, joined across the axis by the comparator
    m1_vertical(cell, m, pads[("n", Q_COLUMN, "r")][0], YN, YP)
    # leaf net: poly jog from the first two gates to a contact left of the array
    gate1 = COLUMN_X + COLUMN_PITCH + SD + 130
    m.rect(cell, GATPOLY, JOG_CONTACT - 150, JOG_Y - 100, gate1, JOG_Y + 100)
    m.rect(cell, GATPOLY, JOG_CONTACT - 150, JOG_Y - 150, JOG_CONTACT + 150, JOG_Y + 150)
    m.rect(cell, CONT, JOG_CONTACT - 80, JOG_Y - 80, JOG_CONTACT + 80, JOG_Y + 80)
    m.rect(cell, METAL1, JOG_CONTACT - 130, JOG_Y - 130, JOG_CONTACT + 130, JOG_Y + 230)
    return pads


def comparator(name, labelled):
    cell = gdstk.Cell(name)
    vias = {}
    # The S half is the R half reflected about the axis, so tails, latch, precharge and their leaf
    # nets are drawn alike; only the Metal2 tracks that cross the axis differ between the halves.
    for m, nets in ((Mirror(), {n: n for n in list(MIRROR_NETS) + ["vss", "vddc", "q"]}),
                    (Mirror(AXIS), {**MIRROR_NETS, "vss": "vss", "vddc": "vddc", "q": "q"})):
        comparator_half(cell, m, nets, vias)
    # tracks that cross the axis, the latch's on Metal3 above its own Metal2 landings
    for net, xs in vias.items():
        y = TRACKS[TRACK_OF[net]]
        if net in UPPER_NETS:
            # landings at the mirror of the partner's too, which gives state the q driver's two
            xs = sorted(set(xs) | {2 * AXIS - x for x in vias[MIRROR_NETS[net]]})
            for x in xs:
                rect(cell, METAL2, x - 360, y - 100, x + 360, y + 100)
                rect(cell, VIA2, x - 95, y - 95, x + 95, y + 95)
            rect(cell, METAL3, min(xs) - 150, y - 100, max(xs) + 150, y + 100)
        else:
            rect(cell, METAL2, min(xs) - 150, y - 100, max(xs) + 150, y + 100)
    # rails, wells and taps over the comparator's span
    substrate_rail(cell, JOG_CONTACT - 300, TILE_W - JOG_CONTACT + 300)
    rect(cell, METAL1, JOG_CONTACT - 300, TOP_RAIL[0], TILE_W - JOG_CONTACT + 300, TOP_RAIL[1])
    well_rail(cell, CMP_WELL, TILE_W - CMP_WELL, metal=False)
    rect(cell, NWELL, CMP_WELL, 4090, TILE_W - CMP_WELL, 6430)
    # q joins both drivers' pMOS drains across the axis and leaves on Metal3 toward the band
    drain_x = COLUMN_X + COLUMN_PITCH * Q_COLUMN + SD + TCMP["xoutp"][1] + SD - PAD
    rect(cell, METAL1, drain_x - 80, YP - 80, 2 * AXIS - drain_x + 80, YP + 80)
    via_stack(cell, AXIS, YP, 1, 3)
    rect(cell, METAL3, AXIS - 100, YP - 145, AXIS + 100, BAND[-1] + 200)
    # one pSD over both innermost pMOS, whose own layers would leave a notch at the axis
    rect(cell, PSD, AXIS - 600, YP - 600, AXIS + 600, YP + 600)
    if labelled:
        label(cell, METAL1, "clkr", JOG_CONTACT, JOG_Y)
        label(cell, METAL1, "clks", TILE_W - JOG_CONTACT, JOG_Y)
        label(cell, METAL3, "q", AXIS, BAND[-1])
        label(cell, METAL1, "vddc", AXIS, sum(TOP_RAIL) // 2)
        label(cell, METAL1, "vss", AXIS, 240)
    return cell


def leaf_well_tap(cell, m, source_p, width_p):
    """Well tap above a leaf pMOS, clear of its pSD and of the vddc rail, and its source to vdda."""
    rect(cell, ACTIV, LEAF_X, 5330, LEAF_X + 600, 5630)
    rect(cell, CONT, source_p - 80, 5400, source_p + 80, 5560)
    rect(cell, METAL1, LEAF_X, 5350, LEAF_X + 600, 5610)
    m1_vertical(cell, m, source_p, YP, 5480)
    rect(cell, VIA1, source_p - 95, 5385, source_p + 95, 5575)
    rect(cell, METAL2, source_p - 200, 5330, source_p + 200, TOP_RAIL[1])
    rect(cell, NWELL, 0, YP - max(width_p, 300) // 2 - 310, LEAF_WELL, 5870)


def leaf(name, labelled):
    """Leaf buffer of the R side; the S side is its mirror image."""
    cell = gdstk.Cell(name)
    m = Mirror()
    width_n, length_n, _ = LEAF["xmn"]
    width_p, length_p, _ = LEAF["xmp"]
    source_n, gate_n, drain_n = mos(cell, m, LEAF_X, YN, width_n, length_n, False)
    source_p, gate_p, drain_p = mos(cell, m, LEAF_X, YP, width_p, length_p, True)
    poly_vertical(cell, m, gate_n, YN, YP, length_n)
    gate_contact(cell, m, gate_n, LEAF_IN_Y)
    # output strap from both drains to the comparator's gate contact
    rect(cell, METAL1, drain_n - 80, YN - 130, drain_n + 80, JOG_Y + 80)
    rect(cell, METAL1, drain_p - 80, JOG_Y - 80, drain_p + 80, YP + 130)
    rect(cell, METAL1, drain_n - 80, JOG_Y - 80, JOG_CONTACT, JOG_Y + 80)
    # sources
    m1_vertical(cell, m, source_n, VSS_RAIL[0] + 100, YN)
    leaf_well_tap(cell, m, source_p, width_p)
    substrate_rail(cell, 0, 2500)
    rect(cell, METAL2, 0, TOP_RAIL[0], 2500, TOP_RAIL[1])
    if labelled:
        label(cell, METAL1, "in", gate_n, LEAF_IN_Y)
        label(cell, METAL1, "out", drain_p, 2500)
        label(cell, METAL2, "vdda", 1250, sum(TOP_RAIL) // 2)
        label(cell, METAL1, "vss", 1250, 240)
    return cell


def edge_dummy(name):
    """Leaf-buffer devices with every terminal on its own supply, beside the array's outer leaves."""
    cell = gdstk.Cell(name)
    m = Mirror()
    width_n, length_n, _ = LEAF["xmn"]
    width_p, length_p, _ = LEAF["xmp"]
    source_n, gate_n, drain_n = mos(cell, m, LEAF_X, YN, width_n, length_n, False)
    source_p, gate_p, drain_p = mos(cell, m, LEAF_X, YP, width_p, length_p, True)
    # nMOS gate and drain to vss
    poly_vertical(cell, m, gate_n, YN, 1900, length_n)
    gate_contact(cell, m, gate_n, 1900)
    for x in (source_n, drain_n):
        m1_vertical(cell, m, x, VSS_RAIL[0] + 100, YN)
    m1_vertical(cell, m, drain_n, YN, 1900)
    rect(cell, METAL1, gate_n, 1820, drain_n + 80, 1980)
    # pMOS gate and drain to vdda through the well tap
    poly_vertical(cell, m, gate_p, 3800, YP, length_p)
    gate_contact(cell, m, gate_p, 3800)
    m1_vertical(cell, m, drain_p, 3800, 5170)
    rect(cell, METAL1, gate_p, 3720, drain_p + 80, 3880)
    rect(cell, METAL1, source_p, 5010, drain_p + 80, 5170)
    leaf_well_tap(cell, m, source_p, width_p)
    # substrate tap that joins the tile's at the array edge
    rect(cell, METAL1, 0, VSS_RAIL[0], 2500, VSS_RAIL[1])
    rect(cell, ACTIV, 0, 90, 2500, 390)
    rect(cell, PSD, 0, 60, 2530, 420)
    first = 200 + (AXIS - 200) % 500
    for x in range(first, 2500 - 199, 500):
        rect(cell, CONT, x - 80, 160, x + 80, 320)
    return cell


def inverter_columns(name, columns, nets, supply, top_rail, labelled, labels):
    """Inverter-like columns: nMOS below, pMOS above, sources on the rails, drains and gates on Metal2 tracks."""
    cell = gdstk.Cell(name)
    m = Mirror()
    widest_n = max([max(c[0][0], 300) for c in columns if c[0]] or [300])
    widest_p = max([max(c[1][0], 300) for c in columns if c[1]])
    y_n = 750 + widest_n // 2
    n_top = 750 + widest_n
    tracks = {net: n_top + 350 + TRACK * k for k, net in enumerate(nets)}
    p_bottom = max(tracks.values()) + 330
    y_p = p_bottom + widest_p // 2
    p_top = p_bottom + widest_p
    rail = top_rail or (p_top + 360, p_top + 840)
    vias = {}
    for index, (n_size, p_size, gate, drain) in enumerate(columns):
        x0 = 600 + COLUMN_PITCH * index
        drain_x = None
        rows = []
        for size, yc, pmos in ((n_size, y_n, False), (p_size, y_p, True)):
            if not size:
                continue
            source_x, gate_x, drain_x = mos(cell, m, x0, yc, size[0], size[1], pmos)
            rows.append(yc)
            if pmos:
                m1_vertical(cell, m, source_x, yc, sum(rail) // 2)
            else:
                m1_vertical(cell, m, source_x, VSS_RAIL[0] + 100, yc)
        y_gate = tracks[gate]
        poly_vertical(cell, m, gate_x, min(rows + [y_gate]), max(rows + [y_gate]))
        gate_contact(cell, m, gate_x, y_gate)
        via1_on_m1(cell, m, gate_x, y_gate)
        vias.setdefault(gate, []).append(gate_x)
        y_drain = tracks[drain]
        m1_vertical(cell, m, drain_x, min(rows + [y_drain]), max(rows + [y_drain]))
        via1_on_m1(cell, m, drain_x, y_drain)
        vias.setdefault(drain, []).append(drain_x)
    # tracks at least 0.72 um long for the Metal2 area rule
    for net, xs in vias.items():
        rect(cell, METAL2, min(xs) - 150, tracks[net] - 100, max(max(xs) + 150, min(xs) + 570), tracks[net] + 100)
    width = 600 + COLUMN_PITCH * len(columns) + 300
    substrate_rail(cell, 0, width)
    rect(cell, METAL1, 0, rail[0], width, rail[1])
    rect(cell, ACTIV, 240, rail[0] + 90, width - 240, rail[1] - 90)
    for x in range(500, width - 450, 500):
        rect(cell, CONT, x - 80, rail[0] + 160, x + 80, rail[1] - 160)
    rect(cell, NWELL, 0, p_bottom - 310, width, rail[1] + 150)
    if labelled:
        for net, port in labels.items():
            label(cell, METAL2, port, min(vias[net]), tracks[net])
        label(cell, METAL1, supply, width // 2, sum(rail) // 2)
        label(cell, METAL1, "vss", width // 2, 240)
    return cell, dict(tracks, rail=sum(rail) // 2), width


def stage_columns(devices, pmos, nmos, gate, drain):
    """One column per finger, the nMOS fingers beside the first pMOS fingers."""
    p_width, p_length, p_fingers = devices[pmos]
    n_width, n_length, n_fingers = devices[nmos]
    columns = []
    for finger in range(max(p_fingers, n_fingers)):
        n_size = (n_width // n_fingers, n_length) if finger < n_fingers else None
        p_size = (p_width // p_fingers, p_length) if finger < p_fingers else None
        columns.append((n_size, p_size, gate, drain))
    return columns


def driver(name, labelled):
    columns = (stage_columns(DRV, "xmp1", "xmn1", "in", "n1") + stage_columns(DRV, "xmp2", "xmn2", "n1", "n2")
               + stage_columns(DRV, "xmp3", "xmn3", "n2", "out"))
    return inverter_columns(name, columns, ["in", "n1", "n2", "out"], "vdda", None, labelled,
                            {"in": "in", "out": "out"})


def qload(name, labelled):
    return inverter_columns(name, stage_columns(QLOAD, "xmp", "xmn", "in", "out"), ["in", "out"], "vddc",
                            TOP_RAIL, labelled, {"in": "in", "out": "out"})


# Trees: the S tree is the R tree moved by one pair pitch, so every segment has its partner
PAIR_X = (-450, 450)
PAIR_Y = (-1250, -350)
TREE_WIDTH = 500
SHIELD_WIDTH = 400
# Metal(n) beside a line wider than 0.39 um keeps 0.24 um over runs above 1 um (Mn.e); such gaps are
# drawn 0.25 um
WIDE_GAP = 250
SHIELD_OFFSET = TREE_WIDTH // 2 + WIDE_GAP + SHIELD_WIDTH // 2
LEAF_POINTS = (AXIS + PAIR_X[0], TILE_H // 2 + PAIR_Y[0]), (AXIS + PAIR_X[1], TILE_H // 2 + PAIR_Y[1])
DRIVER_Y = -12000
FEED_TAP = 3000   # from the centre line to where each feed leaves its driver's output track
LEAF_IN_X = LEAF_X + SD + LEAF["xmn"][1] // 2
# The S leaf's input rises through the leaf shield's opening on a 0.4 um Metal3 strap, WIDE_GAP
# from the wide shield
LEAF_STRAP = 400
SHIELD_HOLE = (LEAF_IN_X - LEAF_STRAP // 2 - WIDE_GAP, 2590, LEAF_IN_X + LEAF_STRAP // 2 + WIDE_GAP, 4310)
SHIELD_END = COLUMN_X + COLUMN_PITCH + SD + 130 + 250
SHIELD_TIE = LEAF_WELL + 900


def tile(comparator_body, leaf_body):
    cell = gdstk.Cell("hopjit_tile")
    cell.add(gdstk.Reference(comparator_body))
    cell.add(gdstk.Reference(leaf_body))
    # the S leaf buffer is the R one's mirror image, so lr and ls are drawn alike
    cell.add(gdstk.Reference(leaf_body, origin=(2 * AXIS / 1000, 0), rotation=math.pi, x_reflection=True))
    substrate_rail(cell, 0, TILE_W, inset=0)
    rect(cell, METAL1, 0, TOP_RAIL[0], TILE_W, TOP_RAIL[1])
    rect(cell, METAL2, 0, TOP_RAIL[0], TILE_W, TOP_RAIL[1])

    # Grounded Metal3 over each leaf net, so that tree wires and q routes above couple to ground only.
    # The two shields and their openings are mirror images, which keeps lr and ls equally loaded.
    for m in (Mirror(), Mirror(TILE_W // 2)):
        plate = gdstk.rectangle((m.x(900) / 1000, 0.09), (m.x(SHIELD_END) / 1000, 5.2))
        hole = gdstk.rectangle((m.x(SHIELD_HOLE[0]) / 1000, SHIELD_HOLE[1] / 1000),
                               (m.x(SHIELD_HOLE[2]) / 1000, SHIELD_HOLE[3] / 1000))
        for polygon in gdstk.boolean(plate, hole, "not", layer=METAL3[0], datatype=METAL3[1]):
            cell.add(polygon)
        via_stack(cell, m.x(SHIELD_TIE), 240, 1, 3)

    # A grounded line between this tile's lr and the left neighbour's ls, which coupled by 25 aF and
    # switch together, while the leaves at the array's ends faced a static dummy instead.
    rect(cell, METAL1, -80, VSS_RAIL[1] - 100, 80, 5600)

    # tree leaves down to the leaf buffer inputs
    (r_x, r_y), (s_x, s_y) = LEAF_POINTS
    rect(cell, METAL4, LEAF_IN_X - 250, r_y - 250, r_x + 250, r_y + 250)
    rect(cell, VIA4, r_x - 95, r_y - 95, r_x + 95, r_y + 95)
    via_stack(cell, LEAF_IN_X, LEAF_IN_Y, 1, 4)
    rect(cell, METAL4, s_x - 250, s_y - 250, TILE_W - LEAF_IN_X + 250, s_y + 250)
    rect(cell, VIA4, s_x - 95, s_y - 95, s_x + 95, s_y + 95)
    via_stack(cell, TILE_W - LEAF_IN_X, LEAF_IN_Y, 1, 3)
    rect(cell, METAL3, TILE_W - LEAF_IN_X - LEAF_STRAP // 2, LEAF_IN_Y, TILE_W - LEAF_IN_X + LEAF_STRAP // 2, s_y)
    via_stack(cell, TILE_W - LEAF_IN_X, s_y, 3, 4)
    return cell


def tree_segments():
    """Nominal H-tree segments (level, x0, y0, x1, y1) and leaf points by index, from the array centre."""
    segments = []
    leaves = {}

    def grow(x, y, level, path):
        if level == 6:
            leaves[int(path, 2)] = (x, y)
            return
        if level % 2 == 0:
            span = (2 * TILE_W) >> (level // 2)
            children = [(x - span, y), (x + span, y)]
        else:
            span = (2 * TILE_H) >> (level // 2)
            children = [(x, y - span), (x, y + span)]
        for bit, (cx, cy) in zip("01", children):
            segments.append((level, x, y, cx, cy))
            grow(cx, cy, level + 1, path + bit)

    grow(4 * TILE_W, 4 * TILE_H, 0, "")
    return segments, leaves


def wire(cell, layer, x0, y0, x1, y1, width):
    half = width // 2
    rect(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def draw_trees(cell, feed_bottom):
    segments, leaves = tree_segments()
    root = (4 * TILE_W, 4 * TILE_H)
    segments.append(("feed", root[0], feed_bottom, root[0], root[1]))
    shields = {METAL4: [], METAL5: []}
    for level, x0, y0, x1, y1 in segments:
        horizontal = y0 == y1
        layer = METAL4 if horizontal else METAL5
        for dx, dy in zip(PAIR_X, PAIR_Y):
            wire(cell, layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy, TREE_WIDTH)
            if level != "feed":
                for x, y in ((x0, y0), (x1, y1)):
                    rect(cell, VIA4, x + dx - 95, y + dy - 95, x + dx + 95, y + dy + 95)
        # Ground shield outside the pair on its own layer: each wire sees ground on one side and its
        # partner on the other, the same for both trees, and no neighbour that switches differently.
        if horizontal:
            start, end = min(x0, x1) + PAIR_X[0] - 1500, max(x0, x1) + PAIR_X[1] + 1500
            for y in (y0 + PAIR_Y[0] - SHIELD_OFFSET, y0 + PAIR_Y[1] + SHIELD_OFFSET):
                shields[METAL4].append((start, y - SHIELD_WIDTH // 2, end, y + SHIELD_WIDTH // 2))
        else:
            start, end = min(y0, y1) + PAIR_Y[0] - 250, max(y0, y1) + PAIR_Y[1] + 250
            for x in (x0 + PAIR_X[0] - SHIELD_OFFSET, x0 + PAIR_X[1] + SHIELD_OFFSET):
                shields[METAL5].append((x - SHIELD_WIDTH // 2, start, x + SHIELD_WIDTH // 2, end))
    for layer, boxes in shields.items():
        for box in boxes:
            rect(cell, layer, *box)
    # join the shields where they cross, and tie them to the leaf shields below
    for hx0, hy0, hx1, hy1 in shields[METAL4]:
        for vx0, vy0, vx1, vy1 in shields[METAL5]:
            if vx0 >= hx0 and vx1 <= hx1 and hy0 >= vy0 and hy1 <= vy1:
                cx, cy = (vx0 + vx1) // 2, (hy0 + hy1) // 2
                rect(cell, VIA4, cx - 95, cy - 95, cx + 95, cy + 95)
        y = (hy0 + hy1) // 2
        row, local_y = divmod(y, TILE_H)
        for column in range(8):
            for local_x in (SHIELD_TIE, TILE_W - SHIELD_TIE):
                x = column * TILE_W + local_x
                if not (hx0 + 300 <= x <= hx1 - 300 and 0 <= row < 8):
                    continue
                rect(cell, VIA3, x - 95, y - 95, x + 95, y + 95)
                if local_y > 5200:
                    # a shield in the band reaches the leaf shield of its tile on Metal3
                    rect(cell, METAL3, x - 200, row * TILE_H + 5000, x + 200, y + 200)
    return leaves


def core(tile_cell, driver_cell, driver_tracks, driver_width, qload_cell, qload_tracks):
    cell = gdstk.Cell("hopjit_core")
    width, height = 8 * TILE_W, 8 * TILE_H

    # Identical tiles, translated and never mirrored, so every comparator has the same neighbours on the
    # same sides and a gradient across the array moves R and S alike.
    cell.add(gdstk.Reference(tile_cell, columns=8, rows=8, spacing=(TILE_W / 1000, TILE_H / 1000)))

    # root drivers below the array, mirrored about the centre line so the two feeds match
    driver_y = DRIVER_Y
    centre = 4 * TILE_W
    left_x = centre - 2000 - driver_width
    cell.add(gdstk.Reference(driver_cell, origin=(left_x / 1000, driver_y / 1000)))
    cell.add(gdstk.Reference(driver_cell, origin=((centre + 2000 + driver_width) / 1000, driver_y / 1000),
                             rotation=math.pi, x_reflection=True))
    out_y = driver_y + driver_tracks["out"]
    for sign, dx in ((-1, PAIR_X[0]), (1, PAIR_X[1])):
        x = centre + dx
        rect(cell, METAL2, centre + sign * FEED_TAP, out_y - 100, x - sign * 200, out_y + 100)
        via_stack(cell, x, out_y, 2, 5)
    leaves = draw_trees(cell, out_y)

    # supplies: straps beside the array, every row's rails tied to them
    vss_left, vddc_left, vss_right, vdda_right = -1500, -2500, width + 1500, width + 2500
    qload_x = width + 3500
    for x, bottom in ((vss_left, 0), (vddc_left, 0), (vss_right, driver_y), (vdda_right, driver_y)):
        rect(cell, METAL3, x - 300, bottom, x + 300, height)
    for row in range(8):
        y0 = row * TILE_H
        rect(cell, METAL1, vss_left - 300, y0, vss_right + 300 if row < 7 else qload_x + 300, y0 + VSS_RAIL[1])
        via_stack(cell, vss_left, y0 + 240, 1, 3)
        via_stack(cell, vss_right, y0 + 240, 1, 3)
        rail_y = y0 + sum(TOP_RAIL) // 2
        rect(cell, METAL1, vddc_left - 300, y0 + TOP_RAIL[0], width if row < 7 else qload_x, y0 + TOP_RAIL[1])
        via_stack(cell, vddc_left, rail_y, 1, 3)
        rect(cell, METAL2, 0, y0 + TOP_RAIL[0], vdda_right + 300, y0 + TOP_RAIL[1])
        via_stack(cell, vdda_right, rail_y, 2, 3)
    for y in (driver_y + 240, driver_y + driver_tracks["rail"]):
        rect(cell, METAL1, left_x, y - 240, vdda_right + 300, y + 240)
    via_stack(cell, vss_right, driver_y + 240, 1, 3)
    via_stack(cell, vdda_right, driver_y + driver_tracks["rail"], 1, 3)

    # dummy devices at both ends of every row, so the outer leaf buffers see a neighbour as inside
    dummy = edge_dummy("edge_dummy")
    for row in range(8):
        y0 = row * TILE_H
        cell.add(gdstk.Reference(dummy, origin=(width / 1000, y0 / 1000)))
        cell.add(gdstk.Reference(dummy, origin=(0, y0 / 1000), rotation=math.pi, x_reflection=True))
        rect(cell, METAL2, -1000, y0 + TOP_RAIL[0], 0, y0 + TOP_RAIL[1])
        rect(cell, METAL1, width - 80, y0 + VSS_RAIL[1] - 100, width + 80, y0 + 5600)

    # dummy comparator's load beside the top row
    cell.add(gdstk.Reference(qload_cell, origin=(qload_x / 1000, 7 * TILE_H / 1000)))

    # q routes in the band above each row, clear of every leaf net: left half to the left edge, right half
    # to the right edge
    edge_left, edge_right = -3500, qload_x + 3500
    from_leaf = {}
    for index, (x, y) in leaves.items():
        from_leaf[index] = (int((x - TILE_W // 2) // TILE_W), int((y - TILE_H // 2) // TILE_H))
    for index, (column, row) in from_leaf.items():
        x = column * TILE_W + AXIS
        track = column if column < 4 else 7 - column
        y = row * TILE_H + BAND[track]
        rect(cell, VIA2, x - 95, y - 95, x + 95, y + 95)
        if index == 63:
            load_x = qload_x + 1500
            load_y = 7 * TILE_H + qload_tracks["in"]
            rect(cell, METAL2, x - 150, y - 100, load_x + 150, y + 100)
            rect(cell, VIA2, load_x - 95, y - 95, load_x + 95, y + 95)
            rect(cell, METAL3, load_x - 100, load_y - 145, load_x + 100, y + 145)
            rect(cell, VIA2, load_x - 95, load_y - 95, load_x + 95, load_y + 95)
            continue
        end = edge_left if column < 4 else edge_right
        rect(cell, METAL2, min(x - 150, end), y - 100, max(x + 150, end), y + 100)
        label(cell, METAL2, f"q{index}", end + (200 if column < 4 else -200), y)

    # The band's tracks couple about 12 aF into the leaf nets of the row above, so the stretch of each
    # track that no route uses is filled and tied to vdda; every tile then sees the same band.
    for row in range(8):
        y0 = row * TILE_H
        tie_x = 4 * TILE_W
        for track in range(4):
            y = y0 + BAND[track]
            start = track * TILE_W + AXIS + 360
            end = (7 - track) * TILE_W + AXIS - 360
            rect(cell, METAL2, start, y - 100, end, y + 100)
            rect(cell, VIA2, tie_x - 95, y - 95, tie_x + 95, y + 95)
        rect(cell, METAL3, tie_x - 100, y0 + sum(TOP_RAIL) // 2 - 145, tie_x + 100, y0 + BAND[-1] + 145)
        rect(cell, VIA2, tie_x - 95, y0 + sum(TOP_RAIL) // 2 - 95, tie_x + 95, y0 + sum(TOP_RAIL) // 2 + 95)

    # ports and probe points
    label(cell, METAL2, "clkr", left_x + 1155, driver_y + driver_tracks["in"])
    label(cell, METAL2, "clks", centre + 2000 + driver_width - 1155, driver_y + driver_tracks["in"])
    label(cell, METAL3, "vss", vss_left, height // 2)
    label(cell, METAL3, "vddc", vddc_left, height // 2)
    label(cell, METAL3, "vdda", vdda_right, height // 2)
    for index, (column, row) in from_leaf.items():
        x0, y0 = column * TILE_W, row * TILE_H
        label(cell, METAL1, f"lr{index}", x0 + 2500, y0 + JOG_Y)
        label(cell, METAL1, f"ls{index}", x0 + TILE_W - 2500, y0 + JOG_Y)
        path = format(index, "06b")
        label(cell, METAL4, f"xtreer_t{path}", x0 + LEAF_IN_X + 600, y0 + LEAF_POINTS[0][1])
        label(cell, METAL4, f"xtrees_t{path}", x0 + TILE_W - LEAF_IN_X - 600, y0 + LEAF_POINTS[1][1])
    return cell


def write(cell, folder):
    library = gdstk.Library("hopjit", unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    path = folder / f"{cell.name}.gds"
    library.write_gds(path)
    print(f"wrote {path}")


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    write(comparator("hopjit_tcmp", True), folder)
    write(leaf("hopjit_leaf", True), folder)
    write(driver("hopjit_drv", True)[0], folder)
    write(qload("hopjit_qload", True)[0], folder)
    driver_body, driver_tracks, driver_width = driver("drv_body", False)
    qload_body, qload_tracks, _ = qload("qload_body", False)
    tile_cell = tile(comparator("tcmp_body", False), leaf("leaf_body", False))
    write(tile_cell, folder)
    write(core(tile_cell, driver_body, driver_tracks, driver_width, qload_body, qload_tracks), folder)


if __name__ == "__main__":
    main()
