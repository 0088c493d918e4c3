"""LAKRO integrator core layout"""

import sys
from contextlib import contextmanager
from pathlib import Path

import gdstk

# Kit layers (GDS layer, datatype)
NWELL, DIFF, TAP, POLY, POLYRES = (64, 20), (65, 20), (65, 44), (66, 20), (66, 13)
LICON, LI, MCON, MET1, VIA1, MET2 = (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, MET3, VIA3, MET4, CAPM = (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, LVTN, NPC, RPM = (93, 44), (94, 20), (125, 44), (95, 20), (86, 20)
METALS = [LI, MET1, MET2, MET3, MET4]
CUTS = [MCON, VIA1, VIA2, VIA3]

# Cut size, spacing, and the enclosures that every via here keeps on all four sides
CUT = {MCON: (0.17, 0.19, 0.0, 0.06), VIA1: (0.15, 0.17, 0.085, 0.085),
       VIA2: (0.2, 0.2, 0.085, 0.065), VIA3: (0.2, 0.2, 0.09, 0.065)}

GRID = 0.005
STRIP = 0.29
TRACK = 0.6

cell = gdstk.Cell("lakro_intcore")
frame = [0.0, 0.0, 1, False]


def snap(value):
    return round(value / GRID) * GRID


@contextmanager
def placed(x, y, sign=1, turn=False):
    """Draw in a frame moved to (x, y), mirrored in x when sign is -1, and with x and y exchanged
    when turn is set (the innermost frame only)."""
    saved = list(frame)
    frame[:] = [frame[0] + frame[2] * x, frame[1] + y, frame[2] * sign, turn]
    yield
    frame[:] = saved


def where(x, y):
    if frame[3]:
        x, y = y, x
    return frame[0] + frame[2] * x, frame[1] + y


def rect(layer, x0, y0, x1, y1):
    (gx0, gy0), (gx1, gy1) = where(x0, y0), where(x1, y1)
    gx0, gx1 = sorted((snap(gx0), snap(gx1)))
    gy0, gy1 = sorted((snap(gy0), snap(gy1)))
    assert gx1 > gx0 and gy1 > gy0, (layer, x0, y0, x1, y1)
    cell.add(gdstk.rectangle((gx0, gy0), (gx1, gy1), layer=layer[0], datatype=layer[1]))


def label(net, layer, x, y):
    gx, gy = where(x, y)
    cell.add(gdstk.Label(net, (snap(gx), snap(gy)), layer=layer[0], texttype=5))


def array(layer, x0, y0, x1, y1, size, space):
    """As many cuts as fit in the box, centred."""
    pitch = size + space
    columns = int((x1 - x0 - size) / pitch + 1e-6) + 1
    rows = int((y1 - y0 - size) / pitch + 1e-6) + 1
    assert columns > 0 and rows > 0, (layer, x0, y0, x1, y1)
    left = snap((x0 + x1 - columns * pitch + space) / 2)
    bottom = snap((y0 + y1 - rows * pitch + space) / 2)
    for i in range(columns):
        for j in range(rows):
            rect(layer, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)


def via(bottom, top, x0, y0, x1, y1):
    """Metal pads from level bottom to level top (0 li .. 4 met4) over the box, with cuts between."""
    for level in range(bottom, top + 1):
        rect(METALS[level], x0, y0, x1, y1)
    for level in range(bottom, top):
        size, space, lower, upper = CUT[CUTS[level]]
        margin = max(lower, upper)
        array(CUTS[level], x0 + margin, y0 + margin, x1 - margin, y1 - margin, size, space)


def via_at(bottom, top, x, y, half=0.2):
    via(bottom, top, x - half, y - half, x + half, y + half)


# Devices

def licon_column(xc, y0, y1, mcon_range=None):
    """Diffusion contacts up a strip, with li and mcon (over mcon_range only, if given)."""
    count = int((y1 - y0 - 0.2 - 0.17) / 0.34 + 1e-6) + 1
    first = snap((y0 + y1 - count * 0.34 + 0.17) / 2)
    for k in range(count):
        rect(LICON, xc - 0.085, first + k * 0.34, xc + 0.085, first + k * 0.34 + 0.17)
    top = first + (count - 1) * 0.34 + 0.17
    rect(LI, xc - 0.085, first - 0.08, xc + 0.085, top + 0.08)
    low, high = mcon_range or (first, top)
    array(MCON, xc - 0.085, max(low, first), xc + 0.085, min(high, top), 0.17, 0.19)
    return max(low, first) - 0.06, min(high, top) + 0.06


def mos_row(x, y, segments, length, kind, lvt=False, top=(), bottom=(), stubs=True, clear=0.0, bar_nets=(),
            short_nets=()):
    """One finger row.

    segments holds (width, items), items alternating strip nets and gates (net, 'top' or 'bot').
    top and bottom list the met2 tracks outward from the row, each a list of nets; a gate net
    on its own side takes its gate bar there, and strips of a net in bar_nets join that bar
    instead of a track. clear moves the tracks out, for a ring between them and the row. Strips
    of a net in short_nets carry met1 over their last 3 um only, the end toward their track.
    Returns the tracks (net -> list of (y, x0, x1)), the bars ((net, side) -> boxes) and the
    row's box.
    """
    height = max(width for width, _ in segments)
    bar = {"top": (y + height + 0.34, y + height + 0.67), "bot": (y - 0.67, y - 0.34)}
    track_y = {}
    for side, tracks, sign, base in (("top", top, 1, y + height + 1.17 + clear), ("bot", bottom, -1, y - 1.17 - clear)):
        for k, nets in enumerate(tracks):
            for net in nets:
                track_y[net, side] = base + sign * k * TRACK
    spans, bars = {}, {}
    cursor = x
    for width, items in segments:
        start = cursor
        strips, gates = items[0::2], items[1::2]
        for k, net in enumerate(strips):
            left = cursor + k * (STRIP + length)
            xc = left + STRIP / 2
            near = None
            if net in short_nets:
                near = (y, y + 3.0) if (net, "bot") in track_y else (y + width - 3.0, y + width)
            low, high = licon_column(xc, y, y + width, near)
            if net in bar_nets:
                b0 = bar["top"][0]
                rect(MET1, xc - 0.115, low, xc + 0.115, b0 + 0.31)
                rect(MCON, xc - 0.085, b0 + 0.08, xc + 0.085, b0 + 0.25)
                continue
            sides = [side for side in ("top", "bot") if (net, side) in track_y]
            assert len(sides) == 1, (net, sides)
            target = track_y[net, sides[0]]
            rect(MET1, xc - 0.115, min(low, target), xc + 0.115, max(high, target))
            rect(MET1, xc - 0.13, target - 0.16, xc + 0.13, target + 0.16)
            rect(VIA1, xc - 0.075, target - 0.075, xc + 0.075, target + 0.075)
            spans.setdefault((net, sides[0]), []).append(xc)
        for k, (net, side) in enumerate(gates):
            gx = cursor + STRIP + k * (STRIP + length)
            gc = gx + length / 2
            dummy = net == strips[k] == strips[k + 1]
            bottom_end = bar["bot"][0] if side == "bot" else y - 0.13
            top_end = bar["top"][1] if side == "top" else y + width + 0.13
            rect(POLY, gx, bottom_end, gx + length, top_end)
            b0, b1 = bar[side]
            pad = max(0.0, (0.33 - length) / 2)
            rect(POLY, gx - pad, b0, gx + length + pad, b1)
            rect(LICON, gc - 0.085, b0 + 0.08, gc + 0.085, b0 + 0.25)
            if dummy:
                # Tie the dummy gate to the strip beside it
                sc = gx - STRIP / 2
                rect(LI, gc - 0.085, b0 + 0.08, gc + 0.085, b0 + 0.25)
                rect(NPC, min(gc - 0.185, gx - pad - 0.02), b0 - 0.02, max(gc + 0.185, gx + length + pad + 0.02), b1 + 0.02)
                if side == "bot":
                    rect(LI, sc - 0.085, b0, gc + 0.085, y + 0.25)
                else:
                    rect(LI, sc - 0.085, y + width - 0.25, gc + 0.085, b1)
                continue
            bars.setdefault((net, side), []).append((gx - pad, b0, gx + length + pad, b1))
            if stubs and net not in bar_nets:
                target = track_y[net, side]
                rect(MCON, gc - 0.085, b0 + 0.08, gc + 0.085, b0 + 0.25)
                low, high = (b0 + 0.02, target + 0.16) if side == "top" else (target - 0.16, b0 + 0.31)
                rect(MET1, gc - 0.13, low, gc + 0.13, high)
                rect(VIA1, gc - 0.075, target - 0.075, gc + 0.075, target + 0.075)
                spans.setdefault((net, side), []).append(gc)
        rect(DIFF, start, y, start + len(strips) * STRIP + len(gates) * length, y + width)
        cursor = start + len(strips) * STRIP + len(gates) * length + 0.4
    end = cursor - 0.4

    # Gate bars in poly and li, one per net and side
    for (net, side), boxes in bars.items():
        b0, b1 = bar[side]
        rect(POLY, min(b[0] for b in boxes), b0, max(b[2] for b in boxes), b1)
        rect(LI, min(b[0] for b in boxes), b0 + 0.08, max(b[2] for b in boxes), b0 + 0.25)
        rect(NPC, min(b[0] for b in boxes) - 0.02, b0 - 0.02, max(b[2] for b in boxes) + 0.02, b1 + 0.02)

    # Implant and threshold layers
    rect(PSDM if kind == "p" else NSDM, x - 0.125, y - 0.125, end + 0.125, y + height + 0.125)
    if lvt:
        rect(LVTN, x - 0.18, y - 0.18, end + 0.18, y + height + 0.18)

    # Met2 tracks along each net's contacts
    tracks = {}
    for (net, side), xs in spans.items():
        ty = track_y[net, side]
        rect(MET2, min(xs) - 0.2, ty - 0.15, max(xs) + 0.2, ty + 0.15)
        tracks.setdefault(net, []).append((ty, min(xs) - 0.2, max(xs) + 0.2))
    low = y - 1.17 - clear - TRACK * (len(bottom) - 1) - 0.16 if bottom else y - 0.7
    high = y + height + 1.17 + clear + TRACK * (len(top) - 1) + 0.16 if top else y + height + 0.7
    return tracks, bars, (x - 0.02, low, end + 0.02, high)


def ring(box, kind, margin=0.5, open_ends=False):
    """Tap ring with li and met1 around a box, margin clear of it. Returns the ring's outer box.

    With open_ends the top and bottom sides carry li only, so met1 can cross them.
    """
    x0, y0, x1, y1 = box[0] - margin - 0.41, box[1] - margin - 0.41, box[2] + margin + 0.41, box[3] + margin + 0.41
    implant = NSDM if kind == "n" else PSDM
    sides = [(x0, y0, x1, y0 + 0.41), (x0, y1 - 0.41, x1, y1), (x0, y0, x0 + 0.41, y1), (x1 - 0.41, y0, x1, y1)]
    for sx0, sy0, sx1, sy1 in sides:
        rect(TAP, sx0, sy0, sx1, sy1)
        rect(implant, sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
        cx0, cy0, cx1, cy1 = sx0 + 0.12, sy0 + 0.12, sx1 - 0.12, sy1 - 0.12
        rect(LI, cx0, cy0, cx1, cy1)
        if sx1 - sx0 > sy1 - sy0:
            array(LICON, cx0 + 0.3, cy0, cx1 - 0.3, cy1, 0.17, 0.51)
            if not open_ends:
                rect(MET1, cx0 - 0.045, cy0 - 0.045, cx1 + 0.045, cy1 + 0.045)
                array(MCON, cx0 + 0.3, cy0, cx1 - 0.3, cy1, 0.17, 0.55)
        else:
            rect(MET1, cx0 - 0.045, cy0 - 0.045, cx1 + 0.045, cy1 + 0.045)
            array(LICON, cx0, cy0 + 0.3, cx1, cy1 - 0.3, 0.17, 0.51)
            array(MCON, cx0, cy0 + 0.3, cx1, cy1 - 0.3, 0.17, 0.55)
    if kind == "n":
        rect(NWELL, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    return x0, y0, x1, y1


def comb(x0, y0, x1, y1, pitch=3.5):
    """Top-plate contact: met4 strips over via3 columns, joined across the middle.

    A met4 sheet over the whole capm would be read by extraction as met4 over the met3 plate,
    a coupling that the capm shields in silicon, so the sheet is kept to narrow strips.
    """
    count = max(3, int((x1 - x0 - 0.33) / pitch + 1e-6) + 1)
    if count % 2 == 0:
        count += 1
    step = (x1 - x0 - 0.33) / (count - 1)
    for k in range(count):
        left = snap(x0 + k * step)
        rect(MET4, left, y0, left + 0.33, y1)
        array(VIA3, left + 0.065, y0 + 0.065, left + 0.265, y1 - 0.065, 0.2, 0.6)
    middle = snap((y0 + y1) / 2)
    rect(MET4, x0, middle - 0.165, x1, middle + 0.165)


def mim(x0, y0, side, margin=0.2):
    """A cap_mim_m3_1 of side x side: met3 bottom plate and a met4 comb on the top plate."""
    rect(CAPM, x0, y0, x0 + side, y0 + side)
    rect(MET3, x0 - margin, y0 - margin, x0 + side + margin, y0 + side + margin)
    comb(x0 + 0.2, y0 + 0.2, x0 + side - 0.2, y0 + side - 0.2)


def poly_resistor(xc, y0, width, length):
    """A straight res_high_po along y with its body from y0 to y0 + length; returns its two li heads.

    The body is exactly the drawn length because the contact slots start at its ends.
    """
    head = 2.08
    margin = max(0.2, (1.27 - width) / 2 + 0.08)
    rect(POLY, xc - width / 2, y0 - head, xc + width / 2, y0 + length + head)
    rect(POLYRES, xc - width / 2, y0, xc + width / 2, y0 + length)
    rect(RPM, xc - width / 2 - margin, y0 - head - 0.2, xc + width / 2 + margin, y0 + length + head + 0.2)
    rect(PSDM, xc - width / 2 - 0.11, y0 - head - 0.11, xc + width / 2 + 0.11, y0 + length + head + 0.11)
    rect(NPC, xc - width / 2 - 0.095, y0 - head - 0.095, xc + width / 2 + 0.095, y0 + length + head + 0.095)
    slots = [0.0] if width < 1 else [-0.71, 0.0, 0.71]
    heads = []
    for low in (y0 - 2.0, y0 + length):
        for dx in slots:
            rect(LICON, xc + dx - 0.095, low, xc + dx + 0.095, low + 2.0)
            array(MCON, xc + dx - 0.085, low + 0.01, xc + dx + 0.085, low + 1.99, 0.17, 0.19)
        li = (xc - max(width / 2, 0.175), low - 0.08, xc + max(width / 2, 0.175), low + 2.08)
        rect(LI, *li)
        rect(MET1, li[0] + 0.05, low - 0.055, li[2] - 0.05, low + 2.055)
        heads.append(li)
    return heads


# Capacitor bank

PITCH, UNIT, INSET = 8.6, 7.76, 0.775
BANK_BOTTOM = 4.45
BANK_MAP = [  # row 0 at the bottom, column 0 at the switch edge
    "FFFFFF",
    "FFFFFF",
    "XXXXFF",
    "XXXX88",
    "882144",
    "442D88",
    "88XXXX",
    "FFXXXX",
    "FFFFFF",
    "FFFFFF",
]
GROUP = {"F": "bot", "X": "n4", "8": "n3", "4": "n2", "2": "n1", "1": "n0"}
BUS_ORDER = ["F", "X", "8", "4", "2", "1"]
# Vertical joins between rows (lower row index, column) and the track arrivals
JOINS = [(0, j) for j in range(6)] + [(1, 4), (1, 5), (4, 2)] + [(6, j) for j in range(2, 6)] + \
    [(7, 0), (7, 1)] + [(8, j) for j in range(6)]
# Tracks: (row, column of the stub, gap above (+1) or below (-1), slot 0..2 from the lower row)
TRACKS = [(3, 4, -1, 2), (4, 2, -1, 2), (4, 3, -1, 1), (4, 4, -1, 0), (5, 4, 1, 0), (6, 2, -1, 2)]


def unit_box(i, j):
    """Capm of the unit in row i, column j (ring at -1 and at 10 or 6), local to the bank."""
    right = -0.45 - (j + 1) * PITCH
    bottom = BANK_BOTTOM + (i + 1) * PITCH
    return right - UNIT, bottom, right, bottom + UNIT


def tie(box, direction, along=0.0):
    """Dummy unit: its top plate to the met3 plate through via3 just outside its capm."""
    x0, y0, x1, y1 = box
    dx, dy = direction
    if dx:
        edge, yc = (x1 if dx > 0 else x0), (y0 + y1) / 2 + along
        rect(MET4, edge - dx * 0.6, yc - 0.285, edge + dx * 0.405, yc + 0.285)
        rect(VIA3, edge - dx * 0.4, yc - 0.1, edge - dx * 0.2, yc + 0.1)
        rect(VIA3, edge + dx * 0.14, yc - 0.1, edge + dx * 0.34, yc + 0.1)
    else:
        edge, xc = (y1 if dy > 0 else y0), (x0 + x1) / 2 + along
        rect(MET4, xc - 0.285, edge - dy * 0.6, xc + 0.285, edge + dy * 0.405)
        rect(VIA3, xc - 0.1, edge - dy * 0.4, xc + 0.1, edge - dy * 0.2)
        rect(VIA3, xc - 0.1, edge + dy * 0.14, xc + 0.1, edge + dy * 0.34)


def bank(net_bot, net_top, switch_y):
    """One capacitor bank in its own frame: array at x < 0, crossbar, switches and code lines at x > 0.

    Returns the switches' ring.
    """
    rows, columns = len(BANK_MAP), len(BANK_MAP[0])
    plate = (unit_box(0, columns)[0] - 0.45, BANK_BOTTOM - 0.45, 0.0, unit_box(rows, 0)[3] + 0.45)
    rect(MET3, *plate)

    # Units: capm, a comb on every live unit, a tie on every dummy
    for i in range(-1, rows + 1):
        for j in range(-1, columns + 1):
            x0, y0, x1, y1 = box = unit_box(i, j)
            rect(CAPM, *box)
            ring_unit = i in (-1, rows) or j in (-1, columns)
            if ring_unit or BANK_MAP[i][j] == "D":
                if i == -1:
                    tie(box, (0, -1))
                elif i == rows:
                    tie(box, (0, 1))
                elif j == columns:
                    tie(box, (-1, 0))
                elif j == -1:
                    tie(box, (1, 0), along=UNIT / 2 - INSET - 0.285)
                else:
                    tie(box, (-1, 0))
                continue
            comb(x0 + 0.2, y0 + INSET, x1 - 0.2, y1 - INSET)

    # Joins between neighbours of one group
    for i in range(rows):
        for j in range(columns - 1):
            if BANK_MAP[i][j] == BANK_MAP[i][j + 1] != "D":
                a, b = unit_box(i, j), unit_box(i, j + 1)
                middle = (a[1] + a[3]) / 2
                rect(MET4, b[2] - 0.3, middle - 0.3, a[0] + 0.3, middle + 0.3)
    for i, j in JOINS:
        assert BANK_MAP[i][j] == BANK_MAP[i + 1][j]
        a, b = unit_box(i, j), unit_box(i + 1, j)
        centre = (a[0] + a[2]) / 2
        rect(MET4, centre - 0.3, a[3] - INSET - 0.3, centre + 0.3, b[1] + INSET + 0.3)

    # Crossbar of met3 buses, one a net
    bus_x = {key: 1.0 + k * 1.0 for k, key in enumerate(BUS_ORDER)}
    arrivals = {key: [] for key in BUS_ORDER}
    for i in range(rows):
        key = BANK_MAP[i][0]
        x0, y0, x1, y1 = unit_box(i, 0)
        yc = (y0 + y1) / 2
        rect(MET4, x0 + 0.2, yc - 0.3, bus_x[key] + 0.5, yc + 0.3)
        arrivals[key].append((yc - 0.3, yc + 0.3))
    for i, j, gap, slot in TRACKS:
        key = BANK_MAP[i][j]
        x0, y0, x1, y1 = unit_box(i, j)
        base = (y1 - INSET if gap > 0 else y0 - PITCH + UNIT - INSET) + 0.4
        ty = base + slot * 0.63
        xc = (x0 + x1) / 2
        stub = (y1 - INSET - 0.1, ty + 0.33) if gap > 0 else (ty, y0 + INSET + 0.1)
        rect(MET4, xc - 0.3, stub[0], xc + 0.3, stub[1])
        rect(MET4, xc - 0.3, ty, bus_x[key] + 0.5, ty + 0.33)
        arrivals[key].append((ty, ty + 0.33))

    # Switches stacked beside the crossbar, inside one p+ ring
    widths = {"1": [0.75], "2": [1.5], "4": [3.0], "8": [6.0], "X": [6.0, 6.0]}
    code = {"1": "d0", "2": "d1", "4": "d2", "8": "d3", "X": "d4"}
    line_x = {key: 16.0 + k * 1.0 for k, key in enumerate(["1", "2", "4", "8", "X"])}
    taps = {key: [] for key in BUS_ORDER}
    boxes = []
    y = switch_y
    for key in ["X", "8", "4", "2", "1"]:
        net = GROUP[key]
        items = [net, (code[key], "bot"), net_bot] + ([(code[key], "bot"), net] if len(widths[key]) == 2 else [])
        tracks, bars, box = mos_row(8.6, y, [(widths[key][0], items)], 0.15, "n", top=[[net], [net_bot]], stubs=False)
        boxes.append(box)
        for name, key_bus in ((net, key), (net_bot, "F")):
            ty, tx0, tx1 = tracks[name][0]
            rect(MET2, bus_x[key_bus], ty - 0.15, tx0 + 0.3, ty + 0.15)
            via_at(2, 3, bus_x[key_bus] + 0.25, ty, 0.2)
            taps[key_bus].append((ty - 0.2, ty + 0.2))
        by0, bx1 = bars[code[key], "bot"][0][1], max(b[2] for b in bars[code[key], "bot"])
        gy = by0 + 0.165
        rect(LI, bx1 - 0.1, by0 + 0.08, 11.5, by0 + 0.25)
        via(0, 2, 11.2, gy - 0.3, 11.8, gy + 0.3)
        rect(MET2, 11.2, gy - 0.15, line_x[key] + 0.4, gy + 0.15)
        via_at(2, 3, line_x[key] + 0.2, gy, 0.2)
        rect(MET3, line_x[key], RAIL_Y[code[key]] - 0.2, line_x[key] + 0.4, gy + 0.2)
        via_at(2, 3, line_x[key] + 0.2, RAIL_Y[code[key]], 0.2)
        y = box[3] + 1.2 + 0.67 + 0.34
    outer = ring((8.0, boxes[0][1], 12.2, boxes[-1][3]), "p", margin=0.3)

    # Buses over the span of their arrivals and taps
    for key in BUS_ORDER:
        spans = arrivals[key] + taps[key]
        low, high = min(s[0] for s in spans), max(s[1] for s in spans)
        rect(MET3, bus_x[key], low - 0.1, bus_x[key] + 0.5, high + 0.1)
        for y0, y1 in arrivals[key]:
            array(VIA3, bus_x[key] + 0.15, y0 + 0.065, bus_x[key] + 0.35, y1 - 0.065, 0.2, 0.2)
    label(net_bot, MET3, bus_x["F"] + 0.25, arrivals["F"][0][0] + 0.5)
    label(net_top, MET3, -10.0, plate[3] - 0.3)
    return outer


# Rails along the bottom of the cell
RAIL_Y = {f"d{k}": 0.9 + 0.6 * k for k in range(5)}
VSS_RAIL = (3.8, 5.0)
BANK_X = 86.0

# The OTA's rows sit LIFT above their base heights, clear of the sense capacitors and the GSM
# nulling segments under them
LIFT = 9.2
SENSE = 8.51

# Nulling resistor, its GSM segment and the segment's switch
NULLING, SEGMENT = 2.5, 5.3
SWITCH_FINGER, SWITCH_FINGERS = 5.0, 4
MODE_Y = {"gsm": 0.3, "gsmb": -0.3}


def pairs(order, gate, tail):
    """Drain strips shared by two fingers each, sources between them."""
    items = []
    for drain in order:
        items += [gate, drain, gate, tail]
    return items


def mirrored(items, swap):
    return [swap.get(item, item) if isinstance(item, str) else item for item in reversed(items)]


def row_width(segments, length):
    return sum(len(items[0::2]) * STRIP + len(items[1::2]) * length for _, items in segments) + 0.4 * (len(segments) - 1)


def reach(tracks, net, x):
    """Lengthen a net's met2 track so that it passes x."""
    y, x0, x1 = tracks[net][0]
    rect(MET2, min(x0, x - 0.3), y - 0.15, max(x1, x + 0.3), y + 0.15)


def trunk(x, y0, y1):
    """Vertical met3 between two met2 tracks, with via2 at each end."""
    rect(MET3, x - 0.2, min(y0, y1) - 0.2, x + 0.2, max(y0, y1) + 0.2)
    for y in (y0, y1):
        via_at(2, 3, x, y, 0.2)


def ota():
    """The OTA, its Miller and sense networks, centred on x = 0."""

    # PMOS row: tail, CMFB tail, output sources and the bias diode on one gate line
    gate, vdd = ("ibias", "top"), "vdd"
    names = {"n": "drvn", "t": "tail", "c": "ctail"}
    outer = [vdd, ("vdd", "bot"), vdd] + pairs([names[key] for key in "ntnntnncnntnntnntn"], gate, vdd) + [gate, "drvn"]
    centre = ["ibias", gate, vdd] + pairs([names[key] for key in "tcttct"], gate, vdd)
    segments = [(10.0, outer), (10.0, centre), (10.0, mirrored(outer, {"drvn": "drvp"}))]
    tracks_p, _, box = mos_row(-row_width(segments, 1.0) / 2, LIFT + 62.71, segments, 1.0, "p", lvt=True,
                               top=[["ibias"], ["vdd"]], bottom=[["drvn", "drvp"], ["tail"], ["ctail"]],
                               short_nets={"drvn", "drvp", "tail", "ctail"})
    well_p = ring(box, "n")
    vdd_y = tracks_p["vdd"][0][0]
    for x in (-40.0, -20.0, 0.5, 20.0, 40.0):
        rect(MET2, x - 0.2, vdd_y - 0.15, x + 0.2, well_p[3] - 0.05)
        rect(VIA1, x - 0.075, well_p[3] - 0.28, x + 0.075, well_p[3] - 0.13)
    label("vdd", MET2, 0.0, vdd_y)
    label("ibias", MET2, 0.0, tracks_p["ibias"][0][0])

    # Input pair, ABBA columns, in its own well tied to the tail; the well holds only the row
    a, b = ("inp", "top"), ("inn", "bot")
    items = ["tail", ("tail", "bot"), "tail"]
    for drain in "ABBA" * 8:
        g = a if drain == "A" else b
        items += [g, "d1p" if drain == "A" else "d1n", g, "tail"]
    items += [("tail", "bot"), "tail"]
    y_pair, width = LIFT + 46.0, row_width([(10.0, items)], 0.75)
    tracks_a, _, box = mos_row(-width / 2, y_pair, [(10.0, items)], 0.75, "p", lvt=True, clear=0.51,
                               top=[["inp"], ["tail"]], bottom=[["inn"], ["d1p"], ["d1n"]])
    well_a = ring((-width / 2, y_pair - 0.67, width / 2, y_pair + 10.67), "n", margin=0.3, open_ends=True)
    tail_y = tracks_a["tail"][0][0]
    reach(tracks_a, "tail", well_a[0] + 0.2)
    reach(tracks_a, "tail", well_a[2] - 0.2)
    for x in (well_a[0] + 0.205, well_a[2] - 0.205):
        rect(MET1, x - 0.13, well_a[3] - 0.5, x + 0.13, tail_y + 0.16)
        rect(VIA1, x - 0.075, tail_y - 0.075, x + 0.075, tail_y + 0.075)
    label("tail", MET2, 0.0, tail_y)
    for x in (-28.0, -12.0, 12.0, 28.0):
        trunk(x, tail_y, tracks_p["tail"][0][0])

    # First-stage loads and the CMFB mirror; the mirror's gate line stays in poly and li
    g = ("nbias", "top")
    side = ["vss", ("vss", "bot"), "vss"] + pairs([{"n": "d1n", "p": "d1p"}[key] for key in "npnpnpn"], g, "vss")
    side += [g, "d1n"]
    middle = ["vss", g, "nbias", g, "vss", g, "nbias", g, "vss"]
    segments = [(1.54, side), (1.4, middle), (1.54, mirrored(side, {"d1n": "d1p", "d1p": "d1n"}))]
    tracks_n, bars_n, box = mos_row(-row_width(segments, 1.0) / 2, LIFT + 38.5, segments, 1.0, "n", lvt=True,
                                    top=[["d1p"], ["d1n"]], bottom=[["vss"]], bar_nets={"nbias"})
    ring_n = ring(box, "p")
    for net, xs in (("d1n", (-20.0, -14.0, -7.5)), ("d1p", (20.0, 14.0, 7.5))):
        for x in xs:
            trunk(x, tracks_n[net][0][0], tracks_a[net][0][0])
    vss_y = tracks_n["vss"][0][0]
    for x in (-23.5, 23.5):
        via(1, 3, x - 0.2, ring_n[1], x + 0.2, ring_n[1] + 0.41)
        rect(MET3, x - 0.2, VSS_RAIL[0] + 0.2, x + 0.2, vss_y + 0.2)
        via_at(2, 3, x, vss_y, 0.2)
        via(1, 3, x - 0.2, VSS_RAIL[0] + 0.4, x + 0.2, VSS_RAIL[1] - 0.4)

    # The mirror's gate line meets its trunk at the gate nearest the axis
    (nb0, nbb0, nb1, nbb1), = [(min(b[0] for b in boxes), boxes[0][1], max(b[2] for b in boxes), boxes[0][3])
                               for boxes in [bars_n["nbias", "top"]]]
    gates = sorted((b[0] + b[2]) / 2 for b in bars_n["nbias", "top"])
    nbias_x = min(gates, key=lambda gx: abs(gx - 3.0))
    via(0, 3, nbias_x - 0.2, nbb0 - 0.035, nbias_x + 0.2, nbb0 + 0.365)

    # CMFB pair in its own well tied to the CMFB tail
    dummy = ["ctail", ("ctail", "bot"), "ctail"]
    main = ["d1n", ("vcm", "bot"), "ctail", ("cms", "top"), "nbias", ("cms", "top"), "ctail", ("vcm", "bot"), "d1p"]
    segments = [(8.0, dummy), (8.0, main), (8.0, dummy)]
    tracks_c, _, box = mos_row(-row_width(segments, 1.0) / 2, LIFT + 20.5, segments, 1.0, "p", lvt=True,
                               top=[["cms"], ["nbias"], ["ctail"]], bottom=[["vcm"], ["d1n", "d1p"]])
    well_c = ring(box, "n", margin=0.6)
    label("vcm", MET2, 0.0, tracks_c["vcm"][0][0])
    d1_y = tracks_c["d1n"][0][0]
    rect(MET2, -7.7, d1_y - 0.15, tracks_c["d1n"][0][2], d1_y + 0.15)
    rect(MET2, tracks_c["d1p"][0][1], d1_y - 0.15, 7.7, d1_y + 0.15)
    for net, x in (("d1n", -7.5), ("d1p", 7.5)):
        trunk(x, d1_y, tracks_n[net][0][0])
    trunk(0.0, tracks_c["ctail"][0][0], tracks_p["ctail"][0][0])
    via(1, 3, -0.2, well_c[3] - 0.41, 0.2, well_c[3])
    reach(tracks_c, "nbias", nbias_x)
    trunk(nbias_x, tracks_c["nbias"][0][0], nbb0 + 0.165)

    # Output stages and their Miller networks, mirrored about the axis
    for sign, d1, drv in ((1, "d1n", "drvn"), (-1, "d1p", "drvp")):
        with placed(0.0, 0.0, sign):
            items = ["vss", ("vss", "bot"), "vss"] + pairs([drv] * 4, (d1, "top"), "vss") + [("vss", "bot"), "vss"]
            tracks_5, _, box = mos_row(-17.59, LIFT + 16.24, [(9.0, items)], 0.5, "n", lvt=True,
                                       top=[[d1], [drv]], bottom=[["vss"]])
            ring_5 = ring(box, "p")
            gate_y, drv_y, low_y = tracks_5[d1][0][0], tracks_5[drv][0][0], tracks_5["vss"][0][0]

            # Drain to the Miller plate and to the PMOS row
            rect(MET2, -25.75, drv_y - 0.15, tracks_5[drv][0][1] + 0.3, drv_y + 0.15)
            rect(MET3, -25.8, drv_y - 0.2, -25.3, tracks_p[drv][0][0] + 0.2)
            via_at(2, 3, -25.55, drv_y, 0.2)
            rect(MET2, -25.75, tracks_p[drv][0][0] - 0.15, tracks_p[drv][0][1] + 0.3 if sign > 0 else -10.0,
                 tracks_p[drv][0][0] + 0.15)
            via_at(2, 3, -25.55, tracks_p[drv][0][0], 0.2)
            label(drv, MET3, -25.55, LIFT + 45.0)

            # Source track and ring to the ground trunk
            rect(MET2, -23.7, low_y - 0.15, tracks_5["vss"][0][1] + 0.3, low_y + 0.15)
            via_at(1, 2, ring_5[0] + 0.205, low_y, 0.15)
            via_at(2, 3, -23.5, low_y, 0.2)

            # Gate to the first-stage output
            trunk(-14.0, gate_y, tracks_a[d1][0][0])

            # Nulling resistor from the first-stage output, its GSM segment below it
            lower, upper = poly_resistor(-21.5, LIFT + 20.0, 2.0, NULLING)
            rect(MET2, -21.7, upper[1] + 1.0, tracks_5[d1][0][1] + 0.3, gate_y + 0.15)
            via_at(1, 2, -21.5, upper[1] + 1.2, 0.2)
            rect(MET2, -21.7, upper[1] + 1.0, -21.3, gate_y + 0.15)
            bottom, top = poly_resistor(-21.5, lower[1] - 1.0 - 2.0 - SEGMENT, 2.0, SEGMENT)
            rect(MET1, -22.45, top[3] - 0.5, -20.55, lower[1] + 0.5)
            rect(RPM, -22.7, top[3], -20.3, lower[1])

            # Miller capacitor from the segment's far end, up the comb's outer strip
            via_at(1, 4, -21.5, bottom[1] + 1.0, 0.25)
            mim(-50.3, LIFT + 14.5, 24.3)
            rect(MET4, -26.53, bottom[1] + 0.75, -21.25, bottom[1] + 1.25)
            rect(MET4, -26.53, bottom[1] + 0.75, -26.2, LIFT + 15.0)

            # Segment switch, on in WCDMA, in its own ring beside the segment
            # Its gates are 0.15 long, too close for stubs between the strips, so the gate bar
            # leaves in li to a via stack at the row's end, inside the ring.
            items = []
            for k in range(SWITCH_FINGERS):
                items += ["near" if k % 2 == 0 else "far", ("gsmb", "bot")]
            items.append("near" if SWITCH_FINGERS % 2 == 0 else "far")
            switch_y = bottom[1] - 2.2
            tracks_s, bars_s, box = mos_row(-17.0, switch_y, [(SWITCH_FINGER, items)], 0.15, "n", lvt=True,
                                            top=[["near"], ["far"]], stubs=False)
            bar_y0, bar_x1 = bars_s["gsmb", "bot"][0][1], max(b[2] for b in bars_s["gsmb", "bot"])
            mode_x, mode_y = bar_x1 + 0.7, bar_y0 + 0.165
            rect(LI, bar_x1 - 0.1, bar_y0 + 0.08, mode_x, bar_y0 + 0.25)
            via(0, 2, mode_x - 0.3, mode_y - 0.3, mode_x + 0.3, mode_y + 0.3)
            ring((box[0], mode_y - 0.4, mode_x + 0.32, box[3]), "p")

            # Near end to the joint of the two resistors, far end to the Miller plate
            near_y, near_x0, _ = tracks_s["near"][0]
            rect(MET1, -20.95, near_y - 0.2, -20.6, top[1] + 0.3)
            via_at(1, 2, -20.78, near_y, 0.2)
            rect(MET2, -20.98, near_y - 0.15, near_x0 + 0.3, near_y + 0.15)
            far_y, far_x0, _ = tracks_s["far"][0]
            rect(MET2, -21.75, far_y - 0.15, far_x0 + 0.3, far_y + 0.15)
            rect(MET2, -21.75, bottom[1] + 0.75, -21.25, far_y + 0.15)

            # Gate line down to its rail
            trunk(mode_x, mode_y, MODE_Y["gsmb"])

    # Sense resistors in one line under the OTA, cms where they meet on the axis
    cms_y = 6.3
    for sign, out in ((1, "voutn"), (-1, "voutp")):
        with placed(0.0, 0.0, sign):
            with placed(0.0, 0.0, turn=True):
                _, near = poly_resistor(cms_y, -78.6, 0.5, 76.0)
            rect(MET1, near[1] + 0.05, cms_y - 0.2, 0.3, cms_y + 0.2)

            # Outer end to the bank plate
            via_at(1, 4, -79.64, cms_y, 0.25)
            rect(MET3, -BANK_X, cms_y - 0.3, -79.4, cms_y + 0.3)

            # Sense capacitor: top plate to cms, bottom plate to the output
            mim(-10.3, 7.7, SENSE)
            rect(MET3, -12.0, 7.5, -10.3, 7.7 + SENSE + 0.2)
            via(3, 4, -11.95, 10.4, -11.45, 11.0)
            rect(MET4, -79.89, 10.4, -11.45, 11.0)
            rect(MET4, -79.89, cms_y, -79.39, 11.0)
            rect(MET4, -2.32, cms_y - 0.25, -1.99, 8.2)
    rect(RPM, -0.5, cms_y - 0.715, 0.5, cms_y + 0.715)
    via_at(1, 4, 0.0, cms_y, 0.25)
    rect(MET4, -2.32, cms_y - 0.25, 2.32, cms_y + 0.25)
    trunk(0.0, tracks_c["cms"][0][0], cms_y)
    reach(tracks_c, "cms", 0.0)
    return tracks_a


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lakro_intcore.gds")
    out.parent.mkdir(parents=True, exist_ok=True)

    # Banks, mirrored about the OTA's axis, their switch rings down to the ground rail
    for sign, bot, top in ((1, "vinp", "voutn"), (-1, "vinn", "voutp")):
        with placed(-sign * BANK_X, 0.0, sign):
            outer = bank(bot, top, 38.0)
            rect(MET1, outer[2] - 0.41, VSS_RAIL[0], outer[2], outer[1] + 0.2)
    tracks_a = ota()

    # Virtual grounds to the pair's gates
    inp_y, inp_x0, _ = tracks_a["inp"][0]
    rect(MET2, inp_x0 - 0.8, inp_y - 0.15, inp_x0 + 0.3, inp_y + 0.15)
    via_at(2, 4, inp_x0 - 0.55, inp_y, 0.25)
    rect(MET4, -BANK_X + 1.0, inp_y - 0.25, inp_x0 - 0.3, inp_y + 0.25)
    via(3, 4, -BANK_X + 1.05, inp_y - 0.25, -BANK_X + 1.45, inp_y + 0.25)
    inn_y, _, inn_x1 = tracks_a["inn"][0]
    rect(MET2, inn_x1 - 0.3, inn_y - 0.15, inn_x1 + 0.8, inn_y + 0.15)
    via_at(2, 3, inn_x1 + 0.55, inn_y, 0.2)
    inn_route = LIFT + 45.6
    rect(MET3, inn_x1 + 0.35, inn_y, inn_x1 + 0.75, inn_route)
    via_at(3, 4, inn_x1 + 0.55, inn_route - 0.2, 0.25)
    rect(MET4, inn_x1 + 0.3, inn_route - 0.45, BANK_X - 1.0, inn_route + 0.05)
    via(3, 4, BANK_X - 1.45, inn_route - 0.45, BANK_X - 1.05, inn_route + 0.05)

    # Code lines, mode lines and the ground rail across the cell
    for net, y in (RAIL_Y | MODE_Y).items():
        rect(MET2, -BANK_X - 21.0, y - 0.15, BANK_X + 21.0, y + 0.15)
        label(net, MET2, 0.0, y)
    rect(MET1, -BANK_X - 10.0, VSS_RAIL[0], BANK_X + 10.0, VSS_RAIL[1])
    label("vss", MET1, 0.0, sum(VSS_RAIL) / 2)

    library = gdstk.Library("lakro", unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
