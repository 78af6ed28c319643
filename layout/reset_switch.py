# reset_switch layout

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import therm_core as core  # noqa: E402

OUT = "build/layout/reset_switch.gds"

# The ramp's trunk is the last, beside vss, and its one track is the lowest in the cell, so
# that it crosses no other trunk. Nets between neighbouring rows take straps instead, trip
# among them, because the comparator's small inverter drives it.
TRUNKS = ["vdd", "pg", "osc", "idle_late", "trip_b", "vss", "ramp"]
PORTS = ["vdd", "vss", "pg", "trip", "ramp", "osc", "swap", "swap_b"]

# Drawing constants, in um
HEAD_ROOM = 0.5  # diffusion edge to the band on a side with gate contacts
WELL_GAP = 0.6  # NMOS ring to PMOS ring, with the n-well edge between
MIM_SIDE = 1.0  # xtimer_cap

# Rows from the bottom up, each as NMOS groups, PMOS groups, band below, band above and
# whether the islands align at their tops. A group is (w, l, kind, islands) and an island
# (strips, gates, flipped). A flipped island has its gate contacts below, so that one track
# takes a gate's output and the next gate's input. The NMOS of every row but the first sit
# against the PMOS, to keep their shared tracks short. The switch's halves flank the dummy, so
# that both see the same surroundings, and xdrive_p takes two fingers to keep its row low.
# trip comes in across the well gap, so its gates sit beside the gap in the delay row and, in
# the latch row, just outside the islands that idle and running reach.
SWITCH = ([(4, 0.15, "n", [(["vss", "ramp", "vss"], ["gate", "gate"], False)]),
           (3.5, 0.15, "n", [(["ramp", "ramp", "ramp"], ["gate_b", "gate_b"], False)]),
           (4, 0.15, "n", [(["vss", "ramp", "vss"], ["gate", "gate"], False)])],
          [], ["ramp", "vss"], ["gate", "gate_b"], False)
DRIVERS = ([(2, 0.15, "n", [(["vss", "gate"], ["idle"], False)]),
            (0.5, 0.15, "n", [(["vss", "gate_b"], ["gate"], True)])],
           [(1, 0.15, "p", [(["gate_b", "vdd"], ["gate"], True)]),
            (2, 0.15, "p", [(["gate", "vdd", "gate"], ["idle", "idle"], False)])],
           ["gate"], ["gate_b", "idle"], False)
DELAY = ([(0.42, 1, "n", [(["vss", "idle_late"], ["idle_mid"], False), (["idle_mid", "vss"], ["idle"], True)]),
          (0.5, 0.15, "n", [(["osc", "vss"], ["idle"], True)]),
          (1, 0.15, "n", [(["vss", "trip_b"], ["trip"], False)])],
         [(0.42, 1, "p", [(["trip_b", "vdd"], ["trip"], False)]),
          (1, 0.15, "p", [(["vdd", "osc"], ["idle"], True)]),
          (0.42, 1, "p", [(["vdd", "idle_mid"], ["idle"], True), (["idle_late", "vdd"], ["idle_mid"], False)])],
         ["idle", "idle_late", "trip_b"], ["osc", "idle_mid", "trip", "vdd"], False)
LATCH = ([(0.42, 0.15, "n", [(["vss", "q", "vss"], ["expired", "qb"], True), (["vss", "qb", "vss"], ["q", "trip"], False),
                             (["vss", "expired"], ["running"], False)]),
          (1, 0.15, "n", [(["vss", "idle"], ["q"], False)])],
         [(2, 0.15, "p", [(["idle", "vdd"], ["q"], False)]),
          (0.84, 0.15, "p", [(["expired", "vdd"], ["running"], False), (["vdd", "set_mid", "qb"], ["trip", "q"], False),
                             (["q", "clear_mid", "vdd"], ["qb", "expired"], True)])],
         ["qb", "idle", "expired"], ["q", "running", "trip"], False)
TIMER = ([(0.42, 0.15, "n", [(["vss", "timer_idle", "timer_late", "timer"], ["trip_b", "idle_late", "idle"], True)]),
          (0.42, 0.3, "n", [(["vss", "running"], ["timer"], False)])],
         [(2.8, 0.5, "p", [(["running", "vdd"], ["timer"], False)]),
          (5, 1, "plvt", [(["timer_supply", "timer", "timer_supply"], ["pg", "pg"], True)]),
          (2, 0.15, "p", [(["timer_supply", "vdd"], ["idle"], True)])],
         ["running", "pg", "idle", "idle_late", "trip_b"], ["timer", "timer_supply"], True)
# The toggle's transmission gates share one island on each side with the keeper, and on
# the NMOS side with the clock inverter. The other islands are turned so that every net but
# clock and master_b meets its gates and strips on one track, and each of those two takes a
# strap. idle has one track, and the clock track runs three pitches from it, because clock
# swings against idle. The toggle sits between the drivers and the delay row, where only
# idle's strap passes through it.
FLIPFLOP = ([(0.42, 1, "n", [(["vss", "master_b"], ["master"], True)]),
             (0.42, 0.15, "n", [(["swap", "vss"], ["slave"], True), (["vss", "swap_b"], ["swap"], False),
                                (["master_b", "slave", "swap_b", "master", "master_fb", "vss", "clock"],
                                 ["clock", "idle", "idle", "clock", "master_b", "idle"], False)])],
            [(0.42, 0.15, "p", [(["vdd", "master_fb", "master", "swap_b", "slave", "master_b"],
                                 ["master_b", "idle", "clock", "clock", "idle"], False)]),
             (0.84, 0.15, "p", [(["clock", "vdd", "swap_b"], ["idle", "swap"], False), (["vdd", "swap"], ["slave"], True)]),
             (0.42, 1, "p", [(["master_b", "vdd"], ["master"], True)])],
            ["master", "master_fb", "slave", "swap_b", "master_b", "clock"], ["idle", "master_b", "swap", "clock"], False)
# The timer row aligns its islands at their tops, where the timer's band runs, because the
# timer's capacitance sets the pulse
ROWS = [SWITCH, DRIVERS, FLIPFLOP, DELAY, LATCH, TIMER]


def span(groups):
    return sum(core.row_span(l, islands) for _, l, _, islands in groups) + core.GAP * (len(groups) - 1)


def devices(x, y, groups, tall, top):
    # Place the groups left to right from x, bottoms at y or tops at y + tall. The implant
    # steps between groups, because PMOS gate contacts must stay 0.11 um clear of p implant.
    pins, placed = [], []
    for w, l, kind, islands in groups:
        y1 = y + tall - w if top else y
        found, x2 = core.fet_row(x, y1, w, l, islands, kind)
        pins += found
        placed.append((x, x2, y1, y1 + w))
        x = x2 + core.GAP
    implant = "nsdm" if groups[0][2][0] == "n" else "psdm"
    for (_, x2, y1, y2), (x_next, _, y1_next, y2_next) in zip(placed, placed[1:]):
        core.box(implant, x2, max(y1, y1_next) - 0.125, x_next, min(y2, y2_next) + 0.125)
    return pins


def slots(band):
    return [net for slot in band for net in (slot if isinstance(slot, tuple) else (slot,))]


def row(y, spec, shared, shared_well):
    # Draw one row of NMOS and PMOS islands in their own rings, with tracks across both. A
    # supply strip that its band does not list goes straight to its ring.
    nmos, pmos, below, above, top = spec
    room = HEAD_ROOM if any(flipped for _, _, _, found in nmos + pmos for _, _, flipped in found) else 0
    tall = max(w for w, _, _, _ in nmos + pmos)
    y_dev = y + core.RT + core.PAD + core.BAND + len(below) * core.PITCH + room
    x_n = X0 + core.RT + 0.6 if not pmos else XN_END - core.RT - 0.6 - span(nmos)
    pins = devices(x_n, y_dev, nmos, tall, top)
    if pmos:
        pins += devices(XP + core.RT + 0.6, y_dev, pmos, tall, top)
    tracked = [pin for pin in pins if pin[1] not in ("vss", "vdd") or pin[1] in slots(below if pin[0] == "below" else above)]
    _, y_high = core.wire(tracked, X0, y_dev - room, y_dev + tall + HEAD_ROOM, below, above)
    y_top = y_high + core.PAD + core.RT
    for side, net, x, y_pin in pins:
        if (side, net, x, y_pin) not in tracked:
            core.box("met1", x - 0.13, y + 0.1 if side == "below" else y_pin, x + 0.13, y_pin if side == "below" else y_top - 0.1)
    core.tap_ring(X0, y, XN_END, y_top, "vss", "p", shared)
    if pmos:
        core.tap_ring(XP, y, XP_END, y_top, "vdd", "n", shared_well)
    return y_top


def track(net):
    return [(y, x1, x2) for name, y, x1, x2 in core.tracks if name == net]


def join(net, x):
    # Join a net's tracks with a met3 strap at x, stretching each track to it
    found = track(net)
    for y, x1, x2 in found:
        core.box("met2", min(x1, x - 0.25), y - core.TRACK_W / 2, max(x2, x + 0.25), y + core.TRACK_W / 2)
        core.via("via2", x, y)
    ys = [y for y, _, _ in found]
    core.box("met3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)


def label(name, layer, x, y):
    core.top.shapes(core.layout.layer(*layer)).insert(db.Text(name, db.Trans(db.Point(core.nm(x), core.nm(y)))))


def main():
    global X0, XN_END, XP, XP_END
    X0 = core.begin("reset_switch", TRUNKS)
    XN_END = X0 + max(span(spec[0]) for spec in ROWS) + 2 * (core.RT + 0.6)
    XP = XN_END + WELL_GAP
    XP_END = XP + max(span(spec[1]) for spec in ROWS if spec[1]) + 2 * (core.RT + 0.6)

    # Stack the rows, NMOS rings on the left and PMOS rings in one n-well on the right
    y, y_well = 0.5, None
    for i, spec in enumerate(ROWS):
        if spec[1] and y_well is None:
            y_well = y
        y = row(y, spec, i > 0, y_well is not None and y_well < y) - core.RT
    y_top = y + core.RT
    core.box("nwell", XP - 0.3, y_well - 0.3, XP_END + 0.3, y_top + 0.3)

    # Join gate and gate_b between the switch row and the drivers, gate where its tracks meet
    (_, _, x_gate), _ = track("gate")
    join("gate", x_gate - 0.1)
    join("gate_b", x_gate - 0.8)

    # Join idle in the gap between the rings, and running beside it, across the two rows that
    # it joins. The detector is weak, so running must stay short.
    join("idle", XN_END + WELL_GAP / 2)
    join("running", XN_END - 0.45)

    # Join trip's two tracks on a strap inside the PMOS ring, clear of idle's strap and of
    # idle's track in the latch row, and pin it there. The top may bring trip in on met4 to
    # any point of this strap.
    x_trip = XP + 1.5
    join("trip", x_trip)
    y_trip = max(y for y, _, _ in track("trip"))
    core.box("met3_pin", x_trip - 0.2, y_trip - 0.8, x_trip + 0.2, y_trip + 0.2)
    label("trip", (70, 16), x_trip, y_trip - 0.3)

    # Take the timer from the gap between the rings up to the capacitor's top plate, and its
    # bottom plate down to the NMOS ring. The capacitor sits just above the ring, which keeps
    # its bottom plate 1.2 um from the timer's met3 and its capm 0.1 um from the tie's via2.
    y_timer = track("timer")[0][0]
    x_timer = XN_END + WELL_GAP / 2
    core.via("via2", x_timer, y_timer)
    core.box("met3", x_timer - 0.3, y_timer - 0.3, x_timer + 0.3, y_timer + 0.3)
    core.via("via3", x_timer, y_timer)
    x_mim, y_mim = XN_END - MIM_SIDE / 2, y_top + 0.1
    core.mim(x_mim, y_mim, MIM_SIDE, MIM_SIDE)
    core.box("met4", x_timer - 0.2, y_timer - 0.2, x_timer + 0.2, y_mim + MIM_SIDE / 2)
    x_tie, y_tie = XN_END - 0.6, y_top - core.RT / 2
    core.via("via1", x_tie, y_tie)
    core.box("met2", x_tie - 0.2, y_tie - 0.2, x_tie + 0.2, y_tie + 0.2)
    core.via("via2", x_tie, y_tie)
    core.box("met3", x_tie - 0.2, y_tie - 0.2, x_tie + 0.2, y_mim)

    # Join master_b's two tracks at the NMOS transmission gates and clock's at the clock
    # inverter, and bring swap and swap_b to pins over the PMOS side's right end, from where
    # the top takes them to the comparator
    join("master_b", min(track("master_b"))[1] + 0.25)
    join("clock", min(track("clock"))[1] + 0.25)
    for net, x in (("swap", XP_END - 0.9), ("swap_b", XP_END - 1.7)):
        (y, _, _), = track(net)
        core.via("via2", x, y)
        core.box("met2", min(x for _, x, _ in track(net)), y - core.TRACK_W / 2, x + 0.25, y + core.TRACK_W / 2)
        core.box("met3", x - 0.2, y - 0.6, x + 0.2, y + 0.6)
        core.box("met3_pin", x - 0.2, y - 0.6, x + 0.2, y + 0.6)
        label(net, (70, 16), x, y)

    # Label the nodes that benches probe
    (y_q, x_q, _), = track("q")
    (y_qb, x_qb, _), = track("qb")
    label("q", (69, 5), x_q + 0.3, y_q)
    label("qb", (69, 5), x_qb + 0.3, y_qb)
    label("gate", (70, 5), x_gate - 0.1, track("gate")[0][0])
    label("timer", (70, 5), x_timer, y_timer)
    core.finish(PORTS, [], OUT)


if __name__ == "__main__":
    main()
