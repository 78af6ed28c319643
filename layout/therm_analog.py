# Analog top layout

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import therm_core as core  # noqa: E402

BLOCKS = ["therm_core", "comparator", "reset_switch"]
PORTS = ["vdd", "vss", "vref", "osc"]
OUT = "build/layout/therm_analog.gds"

# Drawing constants, in um
CRAMP = 43  # C_ramp, square
WIRE = core.TRUNK_W
SUPPLY_W = 2.0
TRACKS = [("vdd", SUPPLY_W), ("vss", SUPPLY_W), ("pg", WIRE), ("pc", WIRE), ("vref", WIRE)]  # bottom up, above the core
X_EDGE = -1.0  # left edge, where the ports come in
# Other met3 keeps 1.2 um from C_ramp's bottom plate, which capm.2b_a measures from 0.14 um
# outside the capm
CLEAR = 1.5
GAP = 1.0  # reset switch to comparator


def rise(x, y1, y2, width=WIRE):
    core.box("met3", x - width / 2, y1, x + width / 2, y2)


def run(y, x1, x2, width=WIRE):
    core.box("met4", x1, y - width / 2, x2, y + width / 2)


def drop(x, y1, y2):
    core.box("met4", x - WIRE / 2, y1, x + WIRE / 2, y2)


def stack(x1, y1, x2, y2):
    # Fill the overlap of a met3 and a met4 wire with via3
    core.cuts("via3", x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06, 0.2, 0.2)


def tie(x, y, height=WIRE):
    stack(x - WIRE / 2, y - height / 2, x + WIRE / 2, y + height / 2)


def pin(net, layer, x1, y1, x2, y2):
    core.box(layer, x1, y1, x2, y2)
    core.box(layer + "_pin", x1, y1, x2, y2)
    text = db.Text(net, db.Trans(db.Point(core.nm((x1 + x2) / 2), core.nm((y1 + y2) / 2))))
    core.top.shapes(core.index[layer + "_pin"]).insert(text)


def place(name, x, y, flip=False):
    # Place a cell at (x, y), upside down if flip. Return its box and, for each port, the
    # met3 trunk or riser under its pin label as (x, y_low, y_high).
    cell = core.layout.cell(name)
    trans = db.DTrans(db.DTrans.M0 if flip else db.DTrans.R0, db.DVector(x, y))
    core.top.insert(db.DCellInstArray(cell.cell_index(), trans))
    metal = db.Region(cell.shapes(core.index["met3"])).merged()
    risers = {}
    for shape in cell.shapes(core.index["met3_pin"]).each(db.Shapes.STexts):
        spot = db.Region(db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1))
        (found,) = [polygon.bbox() for polygon in metal.interacting(spot).each()]
        edge = trans * found.to_dtype(core.layout.dbu)
        risers[shape.text.string] = (edge.center().x, edge.bottom, edge.top)
    return trans * cell.dbbox(), risers


def main():
    for name in BLOCKS:
        core.layout.read(f"build/layout/{name}.gds")
    core.begin("therm_analog", PORTS)

    # Place the core
    frame, core_pins = place("therm_core", 0, 0)

    # Join ng and ngb
    x_ng, _, y_ng = core_pins["ng"]
    x_ngb, _, y_ngb = core_pins["ngb"]
    rise(x_ngb, y_ngb - 0.3, y_ng)
    core.box("met3", x_ng, y_ng - WIRE, x_ngb, y_ng)

    # Stack the tracks above the core
    y, tracks, widths = frame.top + 0.6, {}, dict(TRACKS)
    for net, width in TRACKS:
        tracks[net] = y + width / 2
        y += width + 0.6
    y_channel = y - 0.6

    # Draw C_ramp above iramp's trunk
    x_cap, y_cap = core_pins["pg"][0] + WIRE / 2 + CLEAR, y_channel + 1.0 + CLEAR
    core.mim(x_cap, y_cap, CRAMP, CRAMP)

    # Place the reset switch on C_ramp, GAP from the comparator, to keep trip short. Its ramp
    # and vss trunks are its lowest, so both drop straight onto C_ramp's plates.
    x_cmp = round(x_cap + CRAMP + CLEAR + 0.5)
    box = core.layout.cell("reset_switch").dbbox()
    x_rst = int(x_cmp + core.layout.cell("comparator").dbbox().left - GAP - box.right)
    frame_rst, rst = place("reset_switch", x_rst, y_cap + CRAMP + 0.5 - box.bottom)
    x_ramp, y_low, y_high = rst["ramp"]
    y_ramp = (y_low + y_high) / 2
    assert x_cap + 1.0 < min(x_ramp, rst["vss"][0]) and max(x_ramp, rst["vss"][0]) < x_cap + CRAMP - 1.0
    assert y_low > y_cap + CRAMP + CLEAR and min(rst[net][1] for net in ("vdd", "pg", "trip", "osc")) > y_high

    # Place the comparator right of C_ramp, upside down, so that its output faces the reset
    # switch. Its top sits just under the level at which trip enters the reset switch, which
    # keeps trip short. The toggle's row lifts that level, and inp with it, above C_ramp.
    x_trip, y_low, _ = rst["trip"]
    y_trip = y_low + 0.3
    box = core.layout.cell("comparator").dbbox()
    frame_cmp, cmp = place("comparator", x_cmp, y_trip - 0.8 + box.bottom, flip=True)
    x_inp, y_low, y_high = cmp["inp"]
    y_inp = (y_low + y_high) / 2
    assert y_inp > y_cap + 1.0, "inp is below C_ramp"
    assert cmp["out"][1] > y_inp + 1.0, "trip would cross the ramp"

    # Join iramp, the switch and inp to C_ramp's top plate
    y_via = y_cap - CLEAR - 0.2
    x_iramp, _, y_iramp = core_pins["iramp"]
    rise(x_iramp, y_iramp - 0.3, y_via + 0.2)
    tie(x_iramp, y_via)
    drop(x_iramp, y_via - 0.2, y_cap + 1.0)
    tie(x_ramp, y_ramp)
    drop(x_ramp, y_cap + CRAMP - 1.0, y_ramp + 0.2)

    # Run the ramp out level with C_ramp's top and up to inp on met4, below the toggle's wires
    y_run = min(y_inp, y_cap + CRAMP - 1.0)
    tie(x_inp, y_inp)
    run(y_run, x_cap + CRAMP - 1.0, x_inp + 0.2)
    drop(x_inp, y_run - WIRE / 2, y_inp + 0.2)

    # Ground the bottom plate on the switch's vss trunk and the vss track
    x_vss, y_low, _ = rst["vss"]
    rise(x_vss, y_cap + CRAMP, y_low + 0.3)
    x1, x2, y_vss = x_cap + 12, x_cap + CRAMP - 12, tracks["vss"]
    core.box("met3", x1, y_vss - SUPPLY_W / 2, x2, y_cap)
    stack(x1, y_vss - SUPPLY_W / 2, x2, y_vss + SUPPLY_W / 2)

    # Bring the core's trunks up to their tracks
    for net in ("vss", "pg", "pc"):
        x, _, y_top = core_pins[net]
        rise(x, y_top - 0.3, tracks[net] + widths[net] / 2)
        tie(x, tracks[net], widths[net])

    # Run vdd and pg up the left edge, where the reset switch's trunks would lie at x = 0,
    # and across to it on met4. vdd also takes a wide strap up to the reset switch.
    edge = {}
    for net, y_start in (("vdd", core_pins["vdd"][2] - 0.3), ("pg", tracks["pg"] - WIRE / 2)):
        x, y_low, y_high = rst[net]
        edge[net], y = x - x_rst, (y_low + y_high) / 2
        rise(edge[net], y_start, y + 0.2)
        tie(edge[net], y)
        tie(x, y)
        run(y, edge[net] - 0.2, x + 0.2)
    tie(edge["pg"], tracks["pg"])
    y_vdd = tracks["vdd"]
    core.box("met3", X_EDGE, y_vdd - SUPPLY_W / 2, edge["vdd"] + WIRE / 2, frame_rst.bottom)
    stack(X_EDGE, y_vdd - SUPPLY_W / 2, edge["vdd"] + WIRE / 2, y_vdd + SUPPLY_W / 2)
    assert edge["vdd"] == core_pins["vdd"][0], "vdd does not climb in line with the core's trunk"

    # Bring the comparator's trunks down to their tracks, inn to vref
    for net, track in (("vdd", "vdd"), ("vss", "vss"), ("pg", "pg"), ("pc", "pc"), ("inn", "vref")):
        x, y_low, _ = cmp[net]
        rise(x, tracks[track] - widths[track] / 2, y_low + 0.3)
        tie(x, tracks[track], widths[track])

    # Draw the tracks, and pin vdd, vss and vref on the left edge
    starts = {"vdd": X_EDGE, "vss": X_EDGE, "vref": X_EDGE, "pg": edge["pg"] - 0.2, "pc": core_pins["pc"][0] - 0.2}
    for net, y in tracks.items():
        run(y, starts[net], cmp["inn" if net == "vref" else net][0] + 0.2, widths[net])
        if net in PORTS:
            pin(net, "met4", X_EDGE, y - widths[net] / 2, X_EDGE + 1.0, y + widths[net] / 2)

    # Take trip from the comparator's out straight up past its top, then across to the
    # reset switch's trip strap, clear of the ramp's wires and of osc
    x_out, _, y_high = cmp["out"]
    assert x_trip > x_ramp + 1.0 and y_trip > y_cap + CRAMP + CLEAR and x_trip > rst["osc"][0] + 1.0
    rise(x_out, y_high - 0.3, y_trip + 0.2)
    tie(x_out, y_trip)
    tie(x_trip, y_trip)
    run(y_trip, x_trip - 0.2, x_out + 0.2)

    # Take osc out to the left edge, below trip's strap, so that the two never run side by
    # side
    x, y_low, y_high = rst["osc"]
    y = (y_low + y_high) / 2
    assert y_high < rst["trip"][1], "osc would cross trip"
    tie(x, y)
    run(y, X_EDGE, x + 0.2)
    pin("osc", "met4", X_EDGE, y - WIRE / 2, X_EDGE + 1.0, y + WIRE / 2)

    # Take swap and swap_b across to the comparator's edge on met4, level with the toggle and
    # above the ramp, and up its trunks on met3
    for net in ("swap", "swap_b"):
        x_from, y_low, y_high = rst[net]
        y = (y_low + y_high) / 2
        x_to, y_low, y_high = cmp[net]
        assert y > y_inp + 2.0 and y > y_cap + CRAMP + CLEAR, f"{net} would pass the ramp"
        tie(x_from, y)
        run(y, x_from - 0.2, x_to + 0.2)
        tie(x_to, y)
        rise(x_to, min(y, y_low + 0.3) - 0.2, max(y, y_high - 0.3) + 0.2)

    core.layout.write(OUT)
    size = core.top.dbbox()
    print(f"wrote {OUT}: {size.width():.2f} x {size.height():.2f} um, {size.area():.0f} um2")


if __name__ == "__main__":
    main()
