# Comparator layout

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import therm_core as core  # noqa: E402

# Device sizes in um, as the schematic gives them
PAIR_W, PAIR_L = 20, 5  # xinp, xinn, two fingers each
LOAD_W, LOAD_L = 4, 0.5  # xload_a, xload_b, two fingers each
SWITCH_W, SWITCH_L = 1, 0.15  # xdiode_a, xstage_a, xdiode_b, xstage_b
TAIL_W, TAIL_L, CASCODE_L, TAIL_FINGERS = 112, 2, 0.5, 5  # xtail, xtail_cascode
SINK_W, SINK_L = 2, 0.5  # xsink
PULL_W, PULL_L = 0.42, 1  # xpull
OUT_P_W, OUT_N_W, OUT_L = 3, 1.5, 0.15  # xout_p in two fingers, xout_n

# stage, diode, outb and out have no trunk, because their wire capacitance adds to the
# delay. stage and diode run on short met3 risers through their devices, outb on one met2
# track and out on a stub between the inverter's drains. The trunk of inp is the one
# nearest the devices, so no track crosses it and its own crosses no trunk. swap and swap_b
# come in furthest from it, at the outer edge.
TRUNKS = ["swap", "swap_b", "vdd", "vss", "pg", "pc", "tail", "inn", "inp"]
PORTS = ["vdd", "vss", "pg", "pc", "inp", "inn", "out", "swap", "swap_b"]
PROBES = ["stage", "diode"]
OUT = "build/layout/comparator.gds"

DRAIN_CONTACT = 1.0  # contacted length of the high-impedance drains
PART_GAP = 1.0  # between devices of different sizes in one ring
WELL_GAP = 1.5  # between n-wells of different nets
TAP_GAP = 0.6  # between a p tap ring and an n-well
RING_GAP = 0.7  # between two p tap rings, whose implants keep 0.38 um apart


def ringed_parts(x, y, parts, below, above, body, tap, drains=(), lift=()):
    # Draw devices of different sizes side by side in one tap ring, on one set of tracks.
    # The implants are bridged across the gaps between them, which are narrower than the
    # implant spacing. The strips of nets in drains are contacted over their lowest
    # DRAIN_CONTACT only, because a contact along the pair's 10 um drains put about 2 fF on
    # the stage. The strips of nets in lift take no track, only a pad for a riser.
    width = max(part[0] for part in parts)
    same = len({part[0] for part in parts}) == 1
    over = width if same and not drains and len(below) * core.PITCH + 0.6 <= width else 0
    y_dev = y + core.RT + (0.8 if over else core.PAD + core.BAND + len(below) * core.PITCH)
    x_dev, pins, last = x + core.RT + 0.6, [], None
    for w, l, islands, kind in parts:
        found, x_end = core.fet_row(x_dev, y_dev, w, l, islands, kind, drains, DRAIN_CONTACT)
        pins += found
        if last:
            x_last, w_last, kind_last = last
            low = min(w, w_last)
            core.box("nsdm" if kind[0] == "n" else "psdm", x_last, y_dev - 0.125, x_dev, y_dev + low + 0.125)
            if kind.endswith("lvt") and kind_last.endswith("lvt"):
                core.box("lvtn", x_last, y_dev - 0.18, x_dev, y_dev + low + 0.18)
        last = (x_end, w, kind)
        x_dev = x_end + PART_GAP
    y_low, y_high = core.wire(pins, x, y_dev, y_dev + width + 0.5, below, above, over)
    for side, net, xc, _ in pins:
        if side == "below" and net in lift:
            core.via("via1", xc, y_dev + DRAIN_CONTACT / 2)
            core.tracks.append((net, y_dev + DRAIN_CONTACT / 2, xc - 0.25, xc + 0.25))
    x_end, y_end = last[0] + 0.6 + core.RT, y_high + core.PAD + core.RT
    core.tap_ring(x, y, x_end, y_end, body, tap)
    return x_end, y_end


def nwell(x, y, draw):
    # Put one block in an n-well of its own
    x_end, y_end = draw(x + 0.3, y + 0.3)
    core.box("nwell", x, y, x_end + 0.3, y_end + 0.3)
    return x_end + 0.3, y_end + 0.3


def riser(net, x, port=False):
    # Join every track of a net without a trunk on a met3 riser at x, with its label at the
    # top. Tracks that touch share one via, and a riser is at least 1.2 um long to hold a pin.
    ys = []
    for name, y, x1, x2 in core.tracks:
        if name == net:
            core.box("met2", min(x1, x - 0.25), y - core.TRACK_W / 2, max(x2, x + 0.25), y + core.TRACK_W / 2)
            if all(abs(y - other) >= 0.4 for other in ys):
                core.via("via2", x, y)
            ys.append(y)
    y2 = max(ys) + 0.3
    y1 = min(min(ys) - 0.3, y2 - 1.2)
    core.box("met3", x - core.TRUNK_W / 2, y1, x + core.TRUNK_W / 2, y2)
    if port:
        core.box("met3_pin", x - core.TRUNK_W / 2, y2 - 1.0, x + core.TRUNK_W / 2, y2)
    if port or net in PROBES:
        layer = core.index["met3_pin" if port else "met3_text"]
        core.top.shapes(layer).insert(db.Text(net, db.Trans(db.Point(core.nm(x), core.nm(y2 - 0.5)))))


def bridge(net):
    # Join the tracks of a net that run at one height into one
    spans = {}
    for name, y, x1, x2 in core.tracks:
        if name == net:
            low, high = spans.get(core.nm(y), (x1, x2))
            spans[core.nm(y)] = (min(low, x1), max(high, x2))
    for y, (x1, x2) in spans.items():
        core.box("met2", x1, y / 1000 - core.TRACK_W / 2, x2, y / 1000 + core.TRACK_W / 2)


def main():
    x0 = core.begin("comparator", TRUNKS)
    x_ring = x0 + core.RT + TAP_GAP + 0.3
    rights = []

    # List the devices, the pair mirror-symmetric about its stage strip. Each load sits with a
    # dummy on its outer side, and the switches between the loads, so that the halves that
    # swap are mirror images about the stage strip.
    pair = [(["tail", "tail"], ["tail"]),
            (["diode", "tail", "stage", "tail", "diode"], ["inp", "inn", "inn", "inp"]),
            (["tail", "tail"], ["tail"])]
    load_a = (LOAD_W / 2, LOAD_L, [(["vss", "vss"], ["vss"]), (["vss", "drain_a", "vss"], ["diode"] * 2)], "nlvt")
    load_b = (LOAD_W / 2, LOAD_L, [(["vss", "drain_b", "vss"], ["diode"] * 2), (["vss", "vss"], ["vss"])], "nlvt")
    switches = (SWITCH_W, SWITCH_L, [(["diode", "drain_a", "stage", "drain_b", "diode"], ["swap", "swap_b"] * 2)], "nlvt")
    out_n = (OUT_N_W, OUT_L, [(["out", "vss"], ["outb"], True)], "n")
    sink = (SINK_W, SINK_L, [(["outb", "vss"], ["stage"])], "nlvt")
    out_p = (OUT_P_W / 2, OUT_L, [(["out", "vdd", "out"], ["outb", "outb"], True)], "p")
    pull = (PULL_W, PULL_L, [(["vdd", "outb"], ["pg"])], "plvt")

    # Line up the stage strips of the pair and the switches at x_stage, with load_a, xsink and
    # the inverter NMOS left of the switches
    x_stage = x_ring + core.RT + 0.6 + core.row_span(PAIR_L, pair) / 2
    x_small = x_stage - core.row_span(SWITCH_L, switches[2]) / 2 - 3 * PART_GAP
    for _, l, islands, _ in (load_a, sink, out_n):
        x_small -= core.row_span(l, islands)
    x_low, y_low = x_small - 0.6 - core.RT, 0.5 + core.RT + RING_GAP

    # Ring the inverter NMOS, xsink, the loads and the switches at vss. The inverter's gate
    # heads are below, so the whole of outb runs on one track along the bottom, a pitch clear
    # of the vss track. drain_a and drain_b share that track end to end, and swap and swap_b
    # run above the rest, a vss track away from diode.
    below = [("outb", "drain_a", "drain_b"), (), "vss"]
    x_end, y_nmos = ringed_parts(x_low, y_low, [out_n, sink, load_a, switches, load_b], below,
                                 [("out", "stage"), "diode", "vss", "swap", "swap_b"], "vss", "p",
                                 drains=("stage", "outb"), lift=("stage",))
    rights.append(x_end)

    # Take the switches' outer strips up to the loads' gates on met1, stepping out past the
    # gate heads, so that no diode track runs beside drain_a and drain_b below and diode's
    # riser can stand well clear of stage's. Beside it stage took 0.4 fF from diode.
    (y_diode, _, _), = [track[1:] for track in core.tracks if track[0] == "diode"]
    y_top = y_low + core.RT + core.PAD + core.BAND + len(below) * core.PITCH + SWITCH_W
    x_strip = core.row_span(SWITCH_L, switches[2]) / 2 - core.strip_width(SWITCH_L) / 2
    for side in (-1, 1):
        x1, x2 = x_stage + side * x_strip, x_stage + side * (x_strip + 0.39)
        core.box("met1", x1, y_top - 0.26, x2 + side * 0.13, y_top)
        core.box("met1", x2 - 0.13, y_top - 0.26, x2 + 0.13, y_diode + 0.16)
        core.via("via1", x2, y_diode)

    # Place the pull-up and the inverter PMOS beside it, in a well at vdd. The ring sits two
    # pitches higher, so that its outb track runs on in line with the NMOS ring's and both vss
    # tracks of the NMOS ring pass above and below its own tracks.
    def pmos(x, y):
        return ringed_parts(x, y, [pull, out_p], ["vdd", "outb"], [("pg", "out"), "vdd"], "vdd", "n")

    width = 2 * (core.RT + 0.6) + core.row_span(PULL_L, pull[2]) + PART_GAP + core.row_span(OUT_L, out_p[2]) + 0.6
    x_well = x_low - TAP_GAP - width
    _, y_pmos = nwell(x_well, y_low + (len(below) - 1) * core.PITCH - 0.3, pmos)

    # Interleave the pair as xinp, xinn, xinn, xinp in a well at tail
    def pair_row(x, y):
        return ringed_parts(x, y, [(PAIR_W / 2, PAIR_L, pair, "plvt")], ["stage", "diode", "tail"],
                            ["tail", "inn", "inp"], "tail", "n", drains=("stage", "diode"))

    x_end, y_end = nwell(x_ring - 0.3, max(y_nmos + TAP_GAP, y_pmos + WELL_GAP), pair_row)
    rights.append(x_end)

    # Put the tail and its cascode side by side in one ring above the pair, in a well at vdd
    def tail_row(x, y):
        w = core.finger_w(TAIL_W, TAIL_FINGERS)
        cascode = [("tail", "tail_mid")[i % 2] for i in range(TAIL_FINGERS + 1)]
        primary = [("tail_mid", "vdd")[i % 2] for i in range(TAIL_FINGERS + 1)]
        return ringed_parts(x, y, [(w, CASCODE_L, [(cascode, ["pc"] * TAIL_FINGERS)], "plvt"),
                                   (w, TAIL_L, [(primary, ["pg"] * TAIL_FINGERS)], "plvt")],
                            ["tail", "tail_mid", "vdd"], ["pc", "pg"], "vdd", "n")

    x_end, y_end = nwell(x_ring - 0.3, y_end + WELL_GAP, tail_row)
    rights.append(x_end)

    # Join the nets without trunks. The diode riser stands over xload_b's gates, from their
    # track up, clear of stage's riser and of the stage track that runs left to xsink. The
    # out riser sits between the inverter's drains, with nothing below it on met3.
    riser("stage", x_stage)
    x_load_b = x_stage + core.row_span(SWITCH_L, switches[2]) / 2 + PART_GAP
    riser("diode", x_load_b + core.SD + LOAD_L / 2)
    bridge("outb")
    out_strip = core.strip_width(OUT_L) / 2
    x_out_p = x_low - TAP_GAP - 0.3 - core.RT - 0.6 - out_strip
    riser("out", (x_out_p + x_small + out_strip) / 2, port=True)

    # Close the cell with a ring at vss
    core.tap_ring(x0, 0.5, max(rights) + TAP_GAP + core.RT, y_end + TAP_GAP + core.RT, "vss", "p")
    core.finish(PORTS, PROBES, OUT)


if __name__ == "__main__":
    main()
