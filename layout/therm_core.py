# therm_core layout

import itertools
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model.design import DEGENERATION  # noqa: E402

# Device sizes in um, as the schematics give them. The wide devices take fingers of 20 to
# 25 um, near the widest that the tap rule allows, because every finger is one device of
# the extracted netlist that each simulation evaluates.
PRIMARY_W, PRIMARY_L, PRIMARY_FINGERS = 210, 15, 10  # MP1, MP2, MP5
CASCODE_W, CASCODE_L, CASCODE_FINGERS = 896, 4, 40  # MP3, MP4, MP6
NCASCODE_W, NCASCODE_L, NCASCODE_FINGERS = 800, 2, 32  # MN3, MN4
NPAIR_W, NPAIR_L, NPAIR_FINGERS = 200, 16, 8  # MN1, MN2
SENSE_W, SENSE_L, SENSE_FINGERS = 12.5, 8, 2  # MS2
PULLDOWN_W, PULLDOWN_L = 2, 0.5  # MS3
PULLUP_W, PULLUP_L, PULLUPS = 0.42, 20, 4  # MS1A to MS1D, in series
LEG_W, LEG_L = 4, 0.5  # MP7
RB_W, RB_L = 0.35, 0.51  # Rb, two res_high_po units in series
R_ROWS = 3  # rows of R's res_high_po segments

PNP = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
PNP_GDS = os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds")
OUT = "build/layout/therm_core.gds"

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "polyres": (66, 13), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "met3_text": (70, 5), "met3_pin": (70, 16), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20), "capm": (89, 44),
    "met4_pin": (71, 16),
}

# Drawing constants, in um
SD = 0.29  # source or drain strip
GAP = 0.6  # between diffusion islands
TRACK_W, PITCH = 0.3, 0.7  # met2 tracks
BAND = 0.6  # device edge to the first track
RT = 0.29  # tap ring
PAD = 0.5  # last track to the ring
TRUNK_W, TRUNK_PITCH = 0.4, 1.0  # met3 trunks
LANE_W = 0.4  # met4 lanes
ROW_SPAN = 200  # widest transistor row
RES_GAP = 0.65  # between resistor bodies side by side, and between rows of them
# A gate shorter than SHORT_GATE cannot enclose its licon, so its head is a wider pad. The
# strips beside such gates widen to SHORT_SD to keep neighbouring pads 0.21 um apart, and
# the pads sit SHORT_HEAD further out to keep their li 0.17 um from the strips' li.
SHORT_GATE, SHORT_SD, SHORT_HEAD = 0.33, 0.33, 0.09

# Nets that leave their block, each on its own trunk
TRUNKS = ["vdd", "vss", "pg", "pc", "ng", "ngb", "iramp", "x1", "x2", "x5", "x6",
          "d1", "d2", "e1", "s2", "e8", "sx", "es"]
PORTS = ["vdd", "vss", "pg", "pc", "ng", "ngb", "iramp"]
PROBES = ["e1", "e8", "d1", "d2", "x1", "x2", "s2", "x5", "x6"]

# The comparator, reset switch and top scripts draw into this layout too
layout = db.Layout()
layout.dbu = 0.001
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
top = None
tracks, rings, taps, lanes = [], [], [], []
TRUNK_X = {}


def begin(name, trunks):
    # Start a cell with one met3 trunk for each net, and return the x where devices start
    global top
    top = layout.create_cell(name)
    for found in (tracks, rings, taps, lanes):
        found.clear()
    TRUNK_X.clear()
    TRUNK_X.update({net: 0.5 + i * TRUNK_PITCH for i, net in enumerate(trunks)})
    return TRUNK_X[trunks[-1]] + 2.0


def nm(value):
    return int(round(value * 200)) * 5


def box(name, x1, y1, x2, y2):
    top.shapes(index[name]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def frame(name, x1, y1, x2, y2, width):
    box(name, x1, y1, x2, y1 + width)
    box(name, x1, y2 - width, x2, y2)
    box(name, x1, y1, x1 + width, y2)
    box(name, x2 - width, y1, x2, y2)


def cuts(name, x1, y1, x2, y2, size, space):
    # Centre an array of square cuts in a box, on the 5 nm grid
    side, step = nm(size), nm(size + space)

    def starts(low, high):
        low, high = nm(low), nm(high)
        count = max(1, (high - low - side) // step + 1)
        first = (low + high - count * side - (count - 1) * (step - side)) // 10 * 5
        return [first + i * step for i in range(count)]

    for x in starts(x1, x2):
        for y in starts(y1, y2):
            top.shapes(index[name]).insert(db.Box(x, y, x + side, y + side))


def via(name, x, y):
    half = 0.075 if name == "via1" else 0.1
    box(name, x - half, y - half, x + half, y + half)


def finger_w(total, fingers):
    width = total / fingers
    assert nm(width) == round(width * 1000), f"{total} um in {fingers} fingers is off the 5 nm grid"
    return width


# Transistors

def sd_strip(xc, y, w):
    cuts("licon", xc - 0.085, y + 0.06, xc + 0.085, y + w - 0.06, 0.17, 0.17)
    box("li", xc - 0.085, y - 0.02, xc + 0.085, y + w + 0.02)
    cuts("mcon", xc - 0.085, y + 0.06, xc + 0.085, y + w - 0.06, 0.17, 0.19)
    box("met1", xc - 0.13, y, xc + 0.13, y + w)


def gate_head(xg, y, l):
    # Contact a gate on a head 0.17 um tall at y
    if l >= SHORT_GATE:
        cuts("licon", xg + 0.08, y, xg + l - 0.08, y + 0.17, 0.17, 0.17)
        box("li", xg, y, xg + l, y + 0.17)
        cuts("mcon", xg + 0.08, y, xg + l - 0.08, y + 0.17, 0.17, 0.19)
        box("met1", xg + 0.02, y - 0.03, xg + l - 0.02, y + 0.2)
        return

    # Widen a short gate into a pad, with its li upright to clear the next pad's
    xc, half = xg + l / 2, max(l, 0.27) / 2
    box("poly", xc - half, y - 0.08, xc + half, y + 0.25)
    box("licon", xc - 0.085, y, xc + 0.085, y + 0.17)
    box("li", xc - 0.085, y - 0.085, xc + 0.085, y + 0.255)
    box("mcon", xc - 0.085, y, xc + 0.085, y + 0.17)
    box("met1", xc - 0.13, y - 0.06, xc + 0.13, y + 0.23)
    box("npc", xc - 0.185, y - 0.1, xc + 0.185, y + 0.27)


def strip_width(l):
    return SD if l >= SHORT_GATE else SHORT_SD


def row_span(l, islands):
    # Measure a row of islands as fet_row draws it
    sd = strip_width(l)
    return sum(len(island[1]) * (l + sd) + sd for island in islands) + GAP * (len(islands) - 1)


def island(x, y, w, l, sd_nets, gate_nets, head, flipped=False, contact_nets=(), contact_length=None):
    # Draw one diffusion with strips and gates in turn, gate contacts above or, flipped,
    # below. The strips of nets in contact_nets are contacted over contact_length only, at
    # the end that meets their tracks.
    sd = strip_width(l)
    x2 = x + len(gate_nets) * (l + sd) + sd
    box("diff", x, y, x2, y + w)
    pins = []
    for i, net in enumerate(sd_nets):
        xc = x + i * (l + sd) + sd / 2
        length = min(contact_length, w) if net in contact_nets else w
        sd_strip(xc, y + w - length if flipped else y, length)
        pins.append(("above", net, xc, y + w - 0.1) if flipped else ("below", net, xc, y + 0.1))
    y_head = y - head - 0.17 if flipped else y + w + head
    for i, net in enumerate(gate_nets):
        xg = x + sd + i * (l + sd)
        if flipped:
            box("poly", xg, y_head - 0.08, xg + l, y + w + 0.13)
        else:
            box("poly", xg, y - 0.13, xg + l, y_head + 0.25)
        gate_head(xg, y_head, l)
        pins.append(("below", net, xg + l / 2, y_head + 0.17) if flipped else ("above", net, xg + l / 2, y_head))
    box("npc", x + sd - 0.1, y_head - 0.1, x2 - sd + 0.1, y_head + 0.27)
    return pins, x2


def fet_row(x, y, w, l, islands, kind, contact_nets=(), contact_length=None):
    # Keep poly contacts 0.235 um from p diffusion and 0.19 um from n diffusion. An island
    # is (strips, gates) or (strips, gates, flipped).
    head = (0.19 if kind[0] == "n" else 0.235) + (SHORT_HEAD if l < SHORT_GATE else 0)
    pins, x2 = [], x
    for sd_nets, gate_nets, *flipped in islands:
        found, x2 = island(x2, y, w, l, sd_nets, gate_nets, head, any(flipped), contact_nets, contact_length)
        pins += found
        x2 += GAP
    x2 -= GAP
    box("nsdm" if kind[0] == "n" else "psdm", x - 0.125, y - 0.125, x2 + 0.125, y + w + 0.125)
    if kind.endswith("lvt"):
        box("lvtn", x - 0.18, y - 0.18, x2 + 0.18, y + w + 0.18)
    return pins, x2


def centroid(counts):
    # Order units mirror-symmetrically, half of each device on either side
    half = [letter for i in range(max(counts.values())) for letter in counts if 2 * i + 1 < counts[letter]]
    middle = [letter for letter in counts if counts[letter] % 2]
    return half + middle + half[::-1]


def balance(rows):
    # Reorder each row's units so that every device's mean column is the middle one. An odd
    # unit count leaves the middle row without a point-symmetric order, but a common
    # centroid is still there to find.
    middle = (len(rows[0]) - 1) / 2
    choices = [sorted(set(itertools.permutations(row))) for row in rows]
    for pick in itertools.product(*choices):
        offsets = {}
        for row in pick:
            for column, letter in enumerate(row):
                offsets[letter] = offsets.get(letter, 0) + column - middle
        if all(abs(offset) < 1e-9 for offset in offsets.values()):
            return [list(row) for row in pick]
    raise AssertionError(f"no common-centroid order of {rows}")


def array_rows(w, l, devices, fingers, dummy, kind, below, above, body, tap):
    # Fill rows with two-finger islands, source outside, in a mirror-symmetric order. Row by
    # row that order is point-symmetric where the counts allow, and balanced where they do
    # not, so every device keeps the array's centroid.
    assert fingers % 2 == 0, "a device in an array has an even finger count"
    order = centroid({letter: fingers // 2 for letter in devices})
    room = int((ROW_SPAN - 2 * (l + 2 * SD + GAP)) // (2 * l + 3 * SD + GAP))
    per_row = max(c for c in range(1, len(order) + 1) if len(order) % c == 0 and c <= max(room, 1))
    letters = [order[start:start + per_row] for start in range(0, len(order), per_row)]
    if letters[len(letters) // 2] != letters[len(letters) // 2][::-1]:
        letters = balance(letters)
    rows = []
    for row in letters:
        units = [([devices[c][0], devices[c][1], devices[c][0]], [devices[c][2]] * 2) for c in row]
        rows.append((finger_w(w, fingers), l, [dummy] + units + [dummy], kind, below, above, body, tap))
    return rows


# Resistors

def high_po(xc, yb, width, length, bottom, top_net):
    # Draw res_high_po with 2 um slot contacts across its width, as the kit does
    half = width / 2
    box("poly", xc - half, yb - 2.08, xc + half, yb + length + 2.08)
    box("polyres", xc - half, yb, xc + half, yb + length)
    box("npc", xc - half - 0.095, yb - 2.175, xc + half + 0.095, yb + length + 2.175)
    slots = max(1, int((width + 0.62) // 0.71))
    for i in range(slots):
        xs = xc + (i - (slots - 1) / 2) * 0.71
        box("licon", xs - 0.095, yb - 2.0, xs + 0.095, yb)
        box("licon", xs - 0.095, yb + length, xs + 0.095, yb + length + 2.0)
    box("li", xc - half, yb - 2.08, xc + half, yb + 0.08)
    box("li", xc - half, yb + length - 0.08, xc + half, yb + length + 2.08)
    for y1 in (yb - 1.985, yb + length + 0.015):
        cuts("mcon", xc - half + 0.09, y1, xc + half - 0.09, y1 + 1.97, 0.17, 0.19)
    box("met1", xc - half + 0.015, yb - 2.05, xc + half - 0.015, yb + 0.055)
    box("met1", xc - half + 0.015, yb + length - 0.055, xc + half - 0.015, yb + length + 2.05)
    return [("below", bottom, xc, yb - 1.0), ("above", top_net, xc, yb + length + 1.0)]


def generic_po(x1, yc, width, length):
    # Draw res_generic_po lying from x1, with a column of contacts at each end as the kit
    # does, and return the centres of its two heads
    half, x2 = width / 2, x1 + length + 4.3
    spread = (2 * int((width - 0.33) // 0.34) + 1) * 0.085 + 0.1
    box("poly", x1, yc - half, x2, yc + half)
    box("polyres", x1 + 2.15, yc - half, x2 - 2.15, yc + half)
    heads = []
    for end, inward in ((x1, 1), (x2, -1)):
        outer, inner = end + inward * 0.08, end + inward * 0.25
        cuts("licon", outer, yc - half + 0.08, inner, yc + half - 0.08, 0.17, 0.17)
        box("npc", end - inward * 0.02, yc - spread, end + inward * 0.35, yc + spread)
        box("li", outer, yc - half, end + inward * 2.065, yc + half)
        cuts("mcon", end + inward * 0.085, yc - half + 0.09, end + inward * 2.055, yc + half - 0.09, 0.17, 0.19)
        box("met1", end + inward * 0.02, yc - half + 0.04, end + inward * 2.125, yc + half - 0.04)
        heads.append(end + inward * 1.07)
    return heads


# Capacitors

def mim(x, y, w, l):
    # Draw a cap_mim_m3_1 cornered at (x, y) with its bottom plate on met3. The top plate is
    # met4 inset by 0.195 um and tied to the capm through via3 across its whole area, as in
    # the kit's cell.
    box("capm", x, y, x + w, y + l)
    box("met3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    box("met4", x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
    cuts("via3", x + 0.285, y + 0.26, x + w - 0.285, y + l - 0.26, 0.2, 0.2)


# Wiring

def leave(net, y, x_block, remote):
    # Take a track to its trunk, on met2 beside the trunks and on a met4 lane from further off
    if not remote:
        taps.append((net, y))
        return TRUNK_X[net] - 0.25
    x_stack = x_block - 0.6
    for name in ("via2", "via3"):
        via(name, x_stack, y)
    box("met3", x_stack - 0.4, y - 0.165, x_stack + 0.4, y + 0.165)
    lanes.append((net, y, TRUNK_X[net] - 0.3, x_stack + 0.3))
    return x_stack - 0.25


def wire(pins, x1, y_low, y_high, below, above, over=0, remote=False):
    # Give each band slot one met2 track, which nets in a tuple share end to end. Where
    # over gives the diffusion's width, the band below is spread across it and the strips
    # take their vias in place.
    y_tracks = {}
    spread = min(2 * PITCH, (over - 0.6) / len(below)) if over else PITCH
    for side, band in (("below", below), ("above", above)):
        for i, slot in enumerate(band):
            if side == "above":
                y = y_high + BAND + TRACK_W / 2 + i * PITCH
            else:
                y = y_low + 0.3 + spread / 2 + i * spread if over else y_low - BAND - TRACK_W / 2 - i * PITCH
            for net in (slot if isinstance(slot, tuple) else (slot,)):
                y_tracks[side, net] = y
    for side, net, x, y_pin in pins:
        if (side, net) not in y_tracks:
            continue
        y = y_tracks[side, net]
        if not (over and side == "below"):
            box("met1", x - 0.13, y_pin, x + 0.13, y - 0.17 if side == "below" else y + 0.17)
        via("via1", x, y)
    for (side, net), y in y_tracks.items():
        xs = [x for s, n, x, _ in pins if (s, n) == (side, net)]
        if net in TRUNK_X:
            xs += [x1, leave(net, y, x1, remote) + 0.25]
        box("met2", min(xs) - 0.25, y - TRACK_W / 2, max(xs) + 0.25, y + TRACK_W / 2)
        tracks.append((net, y, min(xs) - 0.25, max(xs) + 0.25))
    return y_low - (0 if over else BAND + len(below) * PITCH), y_high + BAND + len(above) * PITCH


def ring_cuts(x1, y1, x2, y2, shared=False):
    # Keep contacts off the corners, where tap and li would enclose them too little
    for name in ("licon", "mcon"):
        if not shared:
            cuts(name, x1 + 0.12, y1 + 0.06, x2 - 0.12, y1 + RT - 0.06, 0.17, 0.34)
        cuts(name, x1 + 0.12, y2 - RT + 0.06, x2 - 0.12, y2 - 0.06, 0.17, 0.34)
        cuts(name, x1 + 0.06, y1 + RT + 0.3, x1 + RT - 0.06, y2 - RT - 0.3, 0.17, 0.34)
        cuts(name, x2 - RT + 0.06, y1 + RT + 0.3, x2 - 0.06, y2 - RT - 0.3, 0.17, 0.34)


def tap_ring(x1, y1, x2, y2, net, kind, shared=False):
    # Draw a contacted tap ring. A shared bottom side takes its contacts from the ring below.
    frame("tap", x1, y1, x2, y2, RT)
    frame("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125, RT + 0.25)
    frame("li", x1, y1, x2, y2, RT)
    frame("met1", x1, y1, x2, y2, RT)
    ring_cuts(x1, y1, x2, y2, shared)
    rings.append((net, x1, y1, x2, y2))


def ringed_row(x, y, w, l, islands, kind, below, above, body, tap, shared=False, remote=False):
    # Draw one row of islands and its tracks in a tap ring cornered at (x, y)
    assert w <= 25, "a finger over 25 um leaves its middle beyond 15 um of the ring's taps (LU.2, LU.3)"
    over = w if len(below) * PITCH + 0.6 <= w else 0
    y_dev = y + RT + (0.8 if over else PAD + BAND + len(below) * PITCH)
    pins, x2 = fet_row(x + RT + 0.6, y_dev, w, l, islands, kind)
    y_low, y_high = wire(pins, x, y_dev, y_dev + w + 0.5, below, above, over, remote)
    x_end, y_end = x2 + 0.6 + RT, y_high + PAD + RT
    tap_ring(x, y, x_end, y_end, body, tap, shared)
    return x_end, y_end


def stacked(x, y, rows, remote=False):
    # Stack rows, each ring sharing its bottom side with the ring below
    x_right = x
    for i, row in enumerate(rows):
        x_end, y = ringed_row(x, y, *row, shared=i > 0, remote=remote)
        y -= RT
        x_right = max(x_right, x_end)
    return x_right, y + RT


# Blocks

def split_rows(count, rows):
    # Give every row an odd count, so that each row's chain leaves it at the top
    base = count // rows - (count // rows + 1) % 2
    counts = [base] * (rows - 1) + [count - base * (rows - 1)]
    assert all(n % 2 for n in counts), counts
    return counts


def res_block(x, y, remote):
    # Lay R's high_po segments in chain order along rows that turn back at each end, with a
    # dummy at each end of every row. Neighbours meet at alternate ends on short met1 links,
    # and odd rows hand the chain up to the next row. The generic segment lies above the
    # last row, and Rb with its own dummies beside it.
    *segments, generic = DEGENERATION
    assert generic.kind == "generic_po" and all(s == segments[0] and s.kind == "high_po" for s in segments)
    w, l = segments[0].width, segments[0].length
    head, pitch, row_pitch = w / 2 - 0.015, w + RES_GAP, l + 4.16 + RES_GAP
    below, above = ["vss", "s2"], ["vss", "pg", "pc", "e8"]
    y_body = y + RT + PAD + BAND + len(below) * PITCH + 2.3
    x_dummy = x + RT + 1.325 + w / 2

    def xc(column):
        return x_dummy + (column + 1) * pitch

    # Draw the chain, row by row
    nets = ["s2"] + [f"r{i}" for i in range(1, len(segments) + 1)]
    pins, k, column, step, dummies = [], 0, 0, 1, set()
    counts = split_rows(len(segments), R_ROWS)
    for row, count in enumerate(counts):
        yb = y_body + row * row_pitch
        columns = [column + step * i for i in range(count)]
        for i, c in enumerate(columns):
            ends = (nets[k], nets[k + 1]) if i % 2 == 0 else (nets[k + 1], nets[k])
            found = high_po(xc(c), yb, w, l, *ends)
            if k == 0:
                pins.append(found[0])
            if i < count - 1:
                y1, y2 = (yb + l - 0.055, yb + l + 2.05) if i % 2 == 0 else (yb - 2.05, yb + 0.055)
                box("met1", xc(c), y1, xc(c + step), y2)
            k += 1
        if row < len(counts) - 1:
            box("met1", xc(columns[-1]) - head, yb + l + 2.0, xc(columns[-1]) + head, yb + row_pitch - 2.0)
            column, step = columns[-1], -step

        # Short both ends of each dummy and join it to the dummy below, or else to vss below
        for c in (min(columns) - 1, max(columns) + 1):
            high_po(xc(c), yb, w, l, "vss", "vss")
            box("met1", xc(c) - head, yb - 2.05, xc(c) + head, yb + l + 2.05)
            if c in dummies:
                box("met1", xc(c) - head, yb - row_pitch + l + 2.0, xc(c) + head, yb - 2.0)
            else:
                pins.append(("below", "vss", xc(c), yb - 1.0))
            dummies.add(c)
    y_top = y_body + len(counts) * row_pitch
    x1, x2 = xc(min(dummies)), xc(max(dummies))
    box("rpm", x1 - w / 2 - 0.46, y_body - 2.28, x2 + w / 2 + 0.46, y_top - row_pitch + l + 2.28)
    box("psdm", x1 - w / 2 - 0.11, y_body - 2.19, x2 + w / 2 + 0.11, y_top - row_pitch + l + 2.19)

    # Lay the generic segment above the chain's last head
    y_generic = y_top + l / 2
    x_e8, _ = generic_po(xc(columns[-1]) + 1.07 - generic.length - 4.3, y_generic, generic.width, generic.length)
    box("met1", xc(columns[-1]) - 0.9, y_top - row_pitch + l + 2.0, xc(columns[-1]) + 0.9, y_generic)
    pins.append(("above", "e8", x_e8, y_generic))

    # Draw Rb from pg to pc with a dummy each side, above the dummy column
    xb = xc(-1)
    for i, (bottom, top_net) in enumerate((("vss", "vss"), ("b1", "pg"), ("b1", "pc"), ("vss", "vss"))):
        pins.append(high_po(xb + i * (RB_W + RES_GAP), y_top, RB_W, RB_L, bottom, top_net)[1])
    box("met1", xb + RB_W + RES_GAP, y_top - 2.05, xb + 2 * (RB_W + RES_GAP), y_top + 0.055)
    for i in (0, 3):
        xd = xb + i * (RB_W + RES_GAP)
        box("met1", xd - RB_W / 2 + 0.015, y_top - 2.05, xd + RB_W / 2 - 0.015, y_top + RB_L + 2.05)
    x_last = xb + 3 * (RB_W + RES_GAP)
    box("rpm", xb - RB_W / 2 - 0.46, y_top - row_pitch + l + 2.0, x_last + RB_W / 2 + 0.46, y_top + RB_L + 2.28)
    box("psdm", xb - RB_W / 2 - 0.11, y_top - row_pitch + l + 2.0, x_last + RB_W / 2 + 0.11, y_top + RB_L + 2.19)

    y_low, y_high = wire(pins, x, y_body - 2.28, y_top + max(RB_L + 2.28, generic.width / 2 + 0.3), below, above,
                         remote=remote)
    x_end, y_end = x2 + w / 2 + 1.325 + RT, y_high + PAD + RT
    tap_ring(x, y, x_end, y_end, "vss", "p")
    return x_end, y_end


def pnp_block(x, y, remote):
    # Place a 3 x 3 common centroid with Q1 in the middle, and QS beside it. At this pitch
    # the units' collector rings abut and their n-wells keep 1.27 um apart.
    pitch = 6.44
    kit = db.Layout()
    kit.read(PNP_GDS)
    cell = layout.create_cell(PNP)
    cell.copy_tree(kit.cell(PNP))
    x0, y0 = x + 0.16, y + 0.16
    places = [(x0 + i * pitch, y0 + j * pitch) for j in range(3) for i in range(3)]
    xq = x0 + 2 * pitch + 6.73
    places.append((xq, y0 + pitch))
    for px, py in places:
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(nm(px), nm(py)))))
        box("li", px + 3.1, py + 5.6, px + 3.5, py + 6.2)  # tie base to collector

    # Close a guard ring on the units' collector rings
    x2, y2 = x0 + 2 * pitch + 6.86, y0 + 2 * pitch + 6.86
    tap_ring(x, y, x2, y2, "vss", "p")

    # Fill p implant between the units, leaving their insides
    implant = db.Region(db.Box(nm(x - 0.125), nm(y - 0.125), nm(xq + 6.7), nm(y2 + 0.125)))
    for px, py in places:
        implant -= db.Region(db.Box(nm(px + 0.765), nm(py + 0.765), nm(px + 5.935), nm(py + 5.935)))
    top.shapes(index["psdm"]).insert(implant)

    # Join Q8's emitters on a met2 loop and take Q1's out on met3 across it
    centres = [(px + 3.35, py + 3.35) for px, py in places]
    for cx, cy in centres[:4] + centres[5:9]:
        for dx in (-0.2, 0.2):
            for dy in (-0.2, 0.2):
                via("via1", cx + dx, cy + dy)
        box("met2", cx - 0.4, cy - 0.4, cx + 0.4, cy + 0.4)
    (ax, ay), (bx, by) = centres[0], centres[8]
    for x1, y1, x3, y3 in ((ax, ay, bx, ay), (ax, by, bx, by), (ax, ay, ax, by), (bx, ay, bx, by)):
        box("met2", x1 - 0.25, y1 - 0.25, x3 + 0.25, y3 + 0.25)
    cx, cy = centres[4]
    y_e1, y_es = y2 + 1.0, y2 + 1.0 + PITCH
    via("via1", cx, cy)
    box("met2", cx - 0.2, cy - 0.2, cx + 0.2, cy + 0.2)
    via("via2", cx, cy)
    via("via2", cx, y_e1)
    box("met3", cx - 0.25, cy - 0.25, cx + 0.25, y_e1 + 0.25)
    qx, qy = centres[9]
    via("via1", qx, qy)
    box("met2", qx - 0.2, qy - 0.2, qx + 0.2, y_es + TRACK_W / 2)
    for net, y_track, x_end in (("e1", y_e1, cx + 0.25), ("es", y_es, qx + 0.2),
                                ("e8", centres[3][1], ax), ("vss", centres[1][1], x + RT + 0.1)):
        x_start = leave(net, y_track, x - 1.0, remote)
        box("met2", x_start, y_track - TRACK_W / 2, x_end, y_track + TRACK_W / 2)
        tracks.append((net, y_track, x_start, x_end))
    return xq + 6.7, y_es + TRACK_W


def pullup_block(x, y, remote):
    # Draw MS1A to MS1D in series on one diffusion, in their own n-well
    chain = ["vdd"] + [f"up{i}" for i in range(1, PULLUPS)] + ["sx"]
    x_end, y_end = ringed_row(x + 0.3, y + 0.3, PULLUP_W, PULLUP_L, [(chain, ["vss"] * PULLUPS)], "p",
                              ["vdd", "sx"], ["vss"], "vdd", "n", remote=remote)
    box("nwell", x, y, x_end + 0.3, y_end + 0.3)
    return x_end + 0.3, y_end + 0.3


def dnw_block(x, y):
    # Open a hole in the deep n-well's n-well for each isolated p-well
    margin, inner, outer = 0.4, 1.5, 0.5
    holes = []
    xh, yh = x + outer + inner, y + outer + inner
    sense = (finger_w(SENSE_W, SENSE_FINGERS), SENSE_L, [(["es", "sx", "es"], ["ng", "ng"])] * (SENSE_FINGERS // 2),
             "nlvt", ["es", "sx"], ["ng"], "es", "p")

    # Every NMOS of the pair and the cascodes has its body on its own source, so each row of
    # them is its own p-well, in the orders MN1, MN2, MN2, MN1 and MN3, MN4, MN4, MN3 to keep
    # each pair's common centroid
    def isolated_row(source, drain, gate, total, length, fingers):
        units = [([source, drain, source], [gate] * 2)] * (fingers // 4)
        dummy = ([source, source], [source])
        return (finger_w(total, fingers), length, [dummy] + units + [dummy], "nlvt",
                [source, drain, "vdd"], [gate, source], source, "p")

    mn1 = isolated_row("e1", "d1", "ng", NPAIR_W, NPAIR_L, NPAIR_FINGERS)
    mn2 = isolated_row("s2", "d2", "ngb", NPAIR_W, NPAIR_L, NPAIR_FINGERS)
    mn3 = isolated_row("d1", "ng", "ng", NCASCODE_W, NCASCODE_L, NCASCODE_FINGERS)
    mn4 = isolated_row("d2", "pc", "ngb", NCASCODE_W, NCASCODE_L, NCASCODE_FINGERS)
    pulldown = (PULLDOWN_W, PULLDOWN_L, [(["pg", "es"], ["sx"])], "n", ["pg", "es"], ["sx"], "es", "p")

    # Stack the start-up's well and the pair's at the left, and the cascodes' to their right
    # with their tracks on met4 lanes
    x_column = xh
    for remote, column in ((False, ([sense, pulldown], [mn1], [mn2], [mn2], [mn1])), (True, ([mn3], [mn4], [mn4], [mn3]))):
        yh = y + outer + inner
        for rows in column:
            x_right, y_top = stacked(x_column + margin, yh + margin, rows, remote)
            holes.append((x_column, yh, x_right + margin, y_top + margin))
            yh = y_top + margin + 1.5
        x_column = max(h[2] for h in holes) + 1.5
    x2, y2 = max(h[2] for h in holes) + inner, max(h[3] for h in holes) + inner
    box("dnwell", x + outer, y + outer, x2, y2)
    well = db.Region(db.Box(nm(x), nm(y), nm(x2 + outer), nm(y2 + outer)))
    for x1, y1, x3, y3 in holes:
        well -= db.Region(db.Box(nm(x1), nm(y1), nm(x3), nm(y3)))
    top.shapes(index["nwell"]).insert(well)
    tap_ring(x + outer + 0.3, y + outer + 0.3, x2 - 0.3, y2 - 0.3, "vdd", "n")
    return x2 + outer, y2 + outer


def pmos_block(x, y):
    # Put the mirror's and the out leg's cascodes and primaries in one n-well at vdd
    dummy = (["vdd", "vdd"], ["vdd"])
    rows = array_rows(CASCODE_W, CASCODE_L, {"A": ("x1", "pg", "pc"), "B": ("x2", "ng", "pc"), "C": ("x5", "x6", "pc")},
                      CASCODE_FINGERS, dummy, "plvt", ["x1", "x2", "x5", "pg", "ng", "x6", "vdd"], ["pc", "vdd"], "vdd", "n")
    rows += array_rows(PRIMARY_W, PRIMARY_L, {"A": ("vdd", "x1", "pg"), "B": ("vdd", "x2", "pg"), "C": ("vdd", "x5", "pg")},
                       PRIMARY_FINGERS, dummy, "plvt", ["vdd", "x1", "x2", "x5"], ["pg", "vdd"], "vdd", "n")
    rows.append((LEG_W, LEG_L, [(["x6", "iramp"], ["vss"])], "p", ["x6", "iramp"], ["vss"], "vdd", "n"))
    x_right, y_top = stacked(x + 0.3, y + 0.3, rows)
    box("nwell", x, y, x_right + 0.3, y_top + 0.3)
    return x_right + 0.3, y_top + 0.3


def finish(ports, probes, out):
    # Connect every ring to the tracks of its net that cross its left side
    for net, x1, y1, x2, y2 in rings:
        for name, y_track, t1, t2 in tracks:
            if name == net and t1 <= x1 and t2 >= x1 + RT and y1 < y_track < y2:
                via("via1", x1 + RT / 2, y_track)

    # Draw the lanes, which must not meet another net's
    for i, (net, y, x1, x2) in enumerate(lanes):
        for other, y_other, o1, o2 in lanes[i + 1:]:
            assert other == net or nm(abs(y - y_other)) >= nm(LANE_W + 0.3) or x2 < o1 or o2 < x1, f"{net} and {other} lanes meet"
        box("met4", x1, y - LANE_W / 2, x2, y + LANE_W / 2)
        via("via3", TRUNK_X[net], y)

    # Draw one met3 trunk a net, with the port and probe labels at its top
    for net in TRUNK_X:
        ys = [y_tap for name, y_tap in taps if name == net]
        for y_tap in ys:
            via("via2", TRUNK_X[net], y_tap)
        ys += [y_lane for name, y_lane, _, _ in lanes if name == net]
        x, y1, y2 = TRUNK_X[net], min(ys) - 0.3, max(ys) + 0.3
        box("met3", x - TRUNK_W / 2, y1, x + TRUNK_W / 2, y2)
        if net in ports:
            box("met3_pin", x - TRUNK_W / 2, y2 - 1.0, x + TRUNK_W / 2, y2)
        if net in ports + probes:
            layer = index["met3_pin" if net in ports else "met3_text"]
            top.shapes(layer).insert(db.Text(net, db.Trans(db.Point(nm(x), nm(y2 - 0.5)))))

    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout.write(out)
    size = top.dbbox()
    print(f"wrote {out}: {size.width():.2f} x {size.height():.2f} um, {size.area():.0f} um2")


def main():
    x0 = begin("therm_core", TRUNKS)

    # Place the pnp with the resistors beside it and the pull-ups above them, then the NMOS
    # in deep n-well, 5 um clear of other n-wells, and the PMOS on top. The resistors' tracks
    # cross the pnp on met4 lanes. The pnp's lanes across R gave each of its 65 inner nets
    # couplings of its own, about 110 more capacitors in the extracted top.
    x, y_pnp = pnp_block(x0, 0.5, remote=False)
    x, y_res = res_block(x + 2.0, 0.5, remote=True)
    x, y_up = pullup_block(x0, max(y_res, y_pnp) + 2.0, remote=False)
    x, y = dnw_block(x0, y_up + 5.0)
    x, y = pmos_block(x0, y + 5.0)
    finish(PORTS, PROBES, OUT)


if __name__ == "__main__":
    main()
