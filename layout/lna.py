# Lithe-Wake RF amplifier layout

import klayout.db as db

import kit

WIDTH = 104.0
VSS_RAIL = (0.5, 2.5)
VDD_RAIL = (31.0, 32.4)

# The CS device's sources run straight down onto the ground rail.
CS_ORIGIN = (3.0, 4.0)
CG_Y = 11.0

# The input strap is contacted under every CS drain strip (two contacts and two Via1 cuts)
# 0.55 um below the channel, where the Metal1 clears the drain strip ends by 0.2 um and the
# source strips by 0.28 um.
GATE_ROW_DROP = 0.55

# The three CG strips that carry half the lna current each are 0.29 um wide. That keeps them
# under the Metal1 rating of 1 mA/um and under the 0.3 um above which M1.e asks for 0.22 um.
CG_STRIP_WIDTH = 0.29

# Ground ring around CS, CG and mirror diode, so that substrate noise from the comparator and the
# logic reaches the input devices only through the ring's taps. Anything that crosses the ring
# runs on Metal2 or above.
RING = (1.4, 1.2, 12.8, 18.2)
RING_WIDTH = 0.6

# mirror diode inside the ring, beside the CS device it sets
DIODE_ORIGIN = (10.0, 12.0)

# load and cascode resistor outside the ring
LOAD_Y = 19.3
CAS_RES_Y = 34.6

# decoupling MIMs: cascode gate, then the bias node
DECOUPLE_X = {"xc_cas": 16.0, "xc_diode": 78.0}
ISLAND_LAYER = {"xc_cas": "Metal2", "xc_diode": "Metal4"}
DECOUPLE_Y = 5.0
ISLAND_Y = 26.9
IB_TRACK_Y = 28.0
IBG_TRACK_Y = 29.0

# Enable switches. The gate bias net ibg runs beside the ib line at the right edge, with en
# outside it; the inverter and the resistor switch share a well under the supply rail.
EN_LINE_X = 100.3
IBG_LINE_X = 101.0
HOLD_ORIGIN = (101.45, 3.2)
SWITCH_ROW_Y = 29.6
SWITCH_X = {"xsw_cas": 96.0, "xinv_p": 97.5, "xinv_n": 99.0}
SWITCH_WELL = (95.69, 29.29, 98.62, 32.44)
ENB_TRACK_Y = 29.85
CAS_OFF_ORIGIN = (14.0, 10.4)

TAPS_X = (16.0, 30.0, 50.0, 70.0, 90.0)


def ring(sheet, left, bottom, right, top, width):
    """Four abutting ptap bars under one Metal1 ring; 0.6 um bars keep one contact row each,
    so that contacts stay 0.45 um apart at the joints."""
    size = "ptap1 w={:.2f}u l={:.2f}u"
    sheet.place(size.format(right - left, width), left, bottom)
    sheet.place(size.format(right - left, width), left, top - width)
    sheet.place(size.format(width, top - bottom - 2 * width), left, bottom + width)
    sheet.place(size.format(width, top - bottom - 2 * width), right - width, bottom + width)
    for x1, y1, x2, y2 in ((left, bottom, right, bottom + width), (left, top - width, right, top),
                           (left, bottom, left + width, top), (right - width, bottom, right, top)):
        sheet.box("Metal1", x1, y1, x2, y2)


def widen(strip, width):
    centre = strip.center().x
    return db.DBox(centre - width / 2, strip.bottom, centre + width / 2, strip.top)


def draw():
    sheet = kit.Sheet("lna")

    # draw ground and supply rails, ring and substrate taps
    sheet.box("Metal1", 0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
    sheet.box("Metal1", 0, VDD_RAIL[0], WIDTH, VDD_RAIL[1])
    ring(sheet, *RING, RING_WIDTH)
    for x in TAPS_X:
        sheet.place("tap", x, 1.0)

    # place the CS device, gate strap contacted at both ends
    cs = sheet.place("xn_cs", *CS_ORIGIN)
    gate_x, gate_y = sheet.strap(cs, "bottom", both_ends=True)
    gate_right = cs.activ.right + 0.26
    sheet.run(cs.strips[0::2], VSS_RAIL[1])
    sheet.run(cs.strips[1::2], 9.6)
    sheet.box("Metal1", cs.strips[1].left, 9.6, cs.strips[-2].right, 10.2)

    # run the input on Metal2 from the left edge to both strap ends
    for x in (gate_x, gate_right):
        sheet.via("Metal1", "Metal2", x, gate_y)
    sheet.box("Metal2", 0.0, gate_y - 0.15, gate_right, gate_y + 0.15)
    sheet.label("in", "Metal2", 0.0, gate_y - 0.15, 0.5, gate_y + 0.15)

    # contact the strap along its length under the input bar
    row_y = cs.activ.bottom - GATE_ROW_DROP
    sheet.box("GatPoly", gate_x - 0.15, row_y - 0.4, gate_right + 0.15, gate_y)
    for strip in cs.strips[1::2]:
        x = strip.center().x
        sheet.via("GatPoly", "Metal1", x, row_y, 1, 2)
        sheet.box("Metal1", x - 0.15, row_y - 0.35, x + 0.15, row_y + 0.35)
        sheet.via("Metal1", "Metal2", x, row_y, 1, 2)
    sheet.box("Metal2", 0.0, row_y - 0.45, gate_right, gate_y)

    # stack the CG device on the CS drains, gate strap contacted at both ends
    cg_x = cs.activ.center().x - 1.17
    cg = sheet.place("xn_cg", cg_x, CG_Y)
    cas_x, cas_y = sheet.strap(cg, "bottom", both_ends=True)
    cas_right = cg.activ.right + 0.26

    # widen the inner strips, which carry half the current each
    inner = [widen(strip, CG_STRIP_WIDTH) for strip in cg.strips[1:-1]]
    strips = [cg.strips[0]] + inner + [cg.strips[-1]]
    for strip in inner:
        sheet.box("Metal1", strip.left, strip.bottom, strip.right, strip.top)
    sheet.run(strips[0::2], 10.2)
    sheet.run(strips[1::2], 16.6)
    sheet.box("Metal1", strips[1].left, 16.6, strips[-2].right, 17.2)

    # hang the load between the output and the supply rail, across the ring on Metal2
    load = sheet.place("xr_load", cg.strips[1].left - 0.6, LOAD_Y)
    supply_end = max(load.pads, key=lambda box: box.top)
    output_end = min(load.pads, key=lambda box: box.bottom)
    sheet.box("Metal1", supply_end.left, supply_end.bottom, supply_end.right, VDD_RAIL[0])
    out_x = output_end.center().x
    load_y = output_end.center().y

    # Hop over the ring with 2 by 2 cut stacks and a wide Metal3 link. The whole lna current
    # crosses them, and a single cut is rated 0.4 mA.
    sheet.via("Metal1", "Metal3", out_x, 16.9, 2, 2)
    sheet.via("Metal1", "Metal3", out_x, load_y, 2, 2)
    sheet.box("Metal3", out_x - 0.35, 16.9, out_x + 0.35, load_y)

    # lay the gate bias resistor under the ground rail, input end at the left
    gate_res = sheet.place("xr_gate", 1.3, -1.0, 3)
    res_in, res_ib = sorted(gate_res.pads, key=lambda box: box.left)
    sheet.via("Metal1", "Metal2", res_in.center().x, res_in.center().y)
    sheet.box("Metal2", res_in.center().x - 0.1, res_in.center().y, res_in.center().x + 0.1, gate_y)

    # lay the cascode bias resistor above the supply rail, cascode end at the left
    cas_res = sheet.place("xr_cas", 2.0, CAS_RES_Y, 3)
    res_cas, res_vdd = sorted(cas_res.pads, key=lambda box: box.left)
    cas_line = res_cas.center().x
    sheet.via("Metal1", "Metal2", cas_line, res_cas.center().y)
    sheet.box("Metal2", cas_line - 0.1, cas_y, cas_line + 0.1, res_cas.center().y)
    for x in (cas_x, cas_right):
        sheet.via("Metal1", "Metal2", x, cas_y)
    sheet.box("Metal2", cas_line - 0.1, cas_y - 0.1, cas_right, cas_y + 0.1)

    # take the output to the top edge on Metal3, over the load and the cascode net
    top = cas_res.variant.dbbox().transformed(cas_res.trans).top
    sheet.box("Metal3", out_x - 0.1, 16.9, out_x + 0.1, top)
    sheet.label("out", "Metal3", out_x - 0.1, top - 0.4, out_x + 0.1, top)

    # stack the cascode gate diodes
    lower = sheet.place("xn_cas2", 14.0, 4.0)
    lower_bar = sheet.diode(lower)
    sheet.run(lower.strips[:1], VSS_RAIL[1])
    upper = sheet.place("xn_cas1", 14.0, 7.5)
    upper_bar = sheet.diode(upper)
    sheet.run(upper.strips[:1], lower_bar.top)

    # place the decoupling MIMs, bottom plates straight down to ground
    for name, x in DECOUPLE_X.items():
        decouple = sheet.place(name, x, DECOUPLE_Y)
        sheet.box("Metal5", x + 9.5, 1.2, x + 10.5, DECOUPLE_Y)
        sheet.via("Metal1", "Metal5", x + 10.0, 1.5, 2, 2)
        sheet.cap(decouple, x + 10.0, ISLAND_Y, ISLAND_LAYER[name])

    # join the cascode net
    sheet.box("Metal2", cas_line - 0.1, ISLAND_Y - 0.1, DECOUPLE_X["xc_cas"] + 10.0, ISLAND_Y + 0.1)
    diode_x = 14.5
    sheet.via("Metal1", "Metal2", diode_x, upper_bar.center().y)
    sheet.box("Metal2", diode_x - 0.1, upper_bar.center().y, diode_x + 0.1, ISLAND_Y)

    # place the mirror diode, gate and drain apart, source to the ring on Metal2
    mirror = sheet.place("xn_diode", *DIODE_ORIGIN)
    mirror_gate_x, mirror_gate_y = sheet.strap(mirror, "top")
    drain = mirror.strips[1]
    mirror_bar = db.DBox(drain.right - 0.44, mirror.activ.top + 0.65, drain.right, mirror.activ.top + 0.95)
    sheet.box("Metal1", mirror_bar.left, mirror_bar.bottom, mirror_bar.right, mirror_bar.top)
    sheet.run([drain], mirror_bar.top)
    source = mirror.strips[0]
    source_y = mirror.activ.center().y
    sheet.via("Metal1", "Metal2", source.center().x, source_y)
    sheet.via("Metal1", "Metal2", RING[2] - RING_WIDTH / 2, source_y)
    sheet.box("Metal2", source.center().x, source_y - 0.1, RING[2] - RING_WIDTH / 2, source_y + 0.1)

    # take the bias port from the bottom edge to the diode's drain on Metal3
    ib_line = res_ib.center().x
    bottom = gate_res.variant.dbbox().transformed(gate_res.trans).bottom
    sheet.box("Metal2", ib_line - 0.1, bottom, ib_line + 0.1, IB_TRACK_Y)
    bar_x = mirror_bar.right - 0.2
    sheet.via("Metal1", "Metal3", bar_x, mirror_bar.center().y)
    sheet.box("Metal3", bar_x - 0.1, mirror_bar.center().y, bar_x + 0.1, IB_TRACK_Y)
    sheet.via("Metal2", "Metal3", ib_line, IB_TRACK_Y)
    sheet.box("Metal3", bar_x - 0.1, IB_TRACK_Y - 0.1, ib_line, IB_TRACK_Y + 0.1)

    # Contact the resistor's far end beside the ib line, which passes over its pad, and join
    # it to the diode's gate on Metal3. The MIM rises to that track on Metal4, over the ib track.
    res_y = res_ib.center().y
    sheet.box("Metal1", IBG_LINE_X - 0.15, res_y - 0.15, res_ib.right, res_y + 0.15)
    sheet.via("Metal1", "Metal2", IBG_LINE_X, res_y)
    sheet.box("Metal2", IBG_LINE_X - 0.1, res_y, IBG_LINE_X + 0.1, IBG_TRACK_Y)
    sheet.via("Metal2", "Metal3", IBG_LINE_X, IBG_TRACK_Y)
    island_x = DECOUPLE_X["xc_diode"] + 10.0
    sheet.via("Metal3", "Metal4", island_x, IBG_TRACK_Y)
    sheet.box("Metal4", island_x - 0.1, ISLAND_Y, island_x + 0.1, IBG_TRACK_Y)

    # bring the diode's gate up to the ibg track
    gate_via_y = mirror_gate_y + 1.1
    sheet.box("Metal1", mirror_gate_x - 0.13, mirror_gate_y, mirror_gate_x + 0.13, gate_via_y + 0.2)
    sheet.via("Metal1", "Metal3", mirror_gate_x, gate_via_y)
    sheet.box("Metal3", mirror_gate_x - 0.1, gate_via_y, mirror_gate_x + 0.1, IBG_TRACK_Y + 0.1)
    sheet.box("Metal3", mirror_gate_x - 0.1, IBG_TRACK_Y - 0.1, IBG_LINE_X + 0.1, IBG_TRACK_Y + 0.1)

    # place the hold switch across the ib and ibg lines, gate out to the en line
    hold = sheet.place("xhold", *HOLD_ORIGIN, 1)
    lower, upper = sorted(hold.strips, key=lambda box: box.bottom)
    sheet.box("Metal1", lower.left, lower.bottom, ib_line + 0.15, lower.top)
    sheet.via("Metal1", "Metal2", ib_line, lower.center().y)
    hold_via_y = upper.top + 0.16
    sheet.box("Metal1", IBG_LINE_X - 0.15, upper.bottom, IBG_LINE_X + 0.15, hold_via_y + 0.15)
    sheet.via("Metal1", "Metal2", IBG_LINE_X, hold_via_y)
    finger = hold.fingers[0]
    hold_gate_y = finger.center().y
    sheet.box("GatPoly", EN_LINE_X - 0.2, hold_gate_y - 0.2, finger.left + 0.05, hold_gate_y + 0.2)
    sheet.via("GatPoly", "Metal1", EN_LINE_X, hold_gate_y)
    sheet.box("Metal1", EN_LINE_X - 0.13, hold_gate_y - 0.2, EN_LINE_X + 0.13, hold_gate_y + 0.2)
    sheet.via("Metal1", "Metal2", EN_LINE_X, hold_gate_y)

    # place the inverter and the cascode resistor's switch in a row under the supply rail
    switch = {name: sheet.place(name, x, SWITCH_ROW_Y) for name, x in SWITCH_X.items()}
    sheet.box("NWell", *SWITCH_WELL)
    sheet.place("well_tap", SWITCH_X["xinv_p"] - 0.5, VDD_RAIL[0] + 0.2)
    sheet.run([switch["xsw_cas"].strips[1], switch["xinv_p"].strips[0]], VDD_RAIL[0])

    # join the inverter gates on poly and bring en up to them
    row_gate_y = SWITCH_ROW_Y - 0.3
    sheet.box("GatPoly", switch["xinv_p"].fingers[0].left, row_gate_y - 0.2, EN_LINE_X + 0.15, row_gate_y + 0.2)
    sheet.via("GatPoly", "Metal1", EN_LINE_X, row_gate_y)
    sheet.box("Metal1", EN_LINE_X - 0.13, row_gate_y - 0.2, EN_LINE_X + 0.13, row_gate_y + 0.2)
    sheet.via("Metal1", "Metal2", EN_LINE_X, row_gate_y)
    sheet.box("Metal2", EN_LINE_X - 0.1, bottom, EN_LINE_X + 0.1, row_gate_y)

    # join the inverter drains to the switch gate under the row
    enb_x, _ = sheet.strap(switch["xsw_cas"], "bottom")
    drains = [switch["xinv_p"].strips[1], switch["xinv_n"].strips[0]]
    link_y = (SWITCH_ROW_Y - 0.6, SWITCH_ROW_Y - 0.3)
    sheet.run(drains, link_y[0])
    sheet.box("Metal1", enb_x - 0.13, link_y[0], drains[-1].right, link_y[1])

    # Strap the inverter's source down to the ground rail beside the MIM, with a substrate tap
    # by the device, since the rail's taps lie beyond the latch-up distance.
    sink = switch["xinv_n"].strips[1]
    sheet.box("Metal1", sink.left, VSS_RAIL[1], sink.left + 0.3, sink.top)
    sheet.place("tap", sink.left - 0.38, SWITCH_ROW_Y - 2.6)

    # switch the top end of the cascode resistor over the supply rail on Metal2
    cas_drain = switch["xsw_cas"].strips[0]
    cas_drain_x = cas_drain.center().x
    top_x, top_y = res_vdd.center().x, res_vdd.center().y
    jog_y = VDD_RAIL[1] + 0.9
    sheet.via("Metal1", "Metal2", cas_drain_x, cas_drain.center().y)
    sheet.box("Metal2", cas_drain_x - 0.1, cas_drain.center().y, cas_drain_x + 0.1, jog_y + 0.1)
    sheet.box("Metal2", cas_drain_x - 0.1, jog_y - 0.1, top_x + 0.1, jog_y + 0.1)
    sheet.box("Metal2", top_x - 0.1, jog_y - 0.1, top_x + 0.1, top_y)
    sheet.via("Metal1", "Metal2", top_x, top_y)

    # place the cascode pull-down above the gate diodes, source to the ring
    cas_off = sheet.place("xoff_cas", *CAS_OFF_ORIGIN)
    off_x, off_y = sheet.strap(cas_off, "top")
    off_source, off_drain = cas_off.strips
    sheet.run([off_drain], upper_bar.top)
    sheet.box("Metal1", RING[2] - RING_WIDTH / 2, off_source.bottom, off_source.right, off_source.bottom + 0.3)

    # take enb to the pull-down on Metal4, clear of the tracks and the RF nets
    enb_via_x = drains[-1].center().x
    sheet.via("Metal1", "Metal4", enb_via_x, ENB_TRACK_Y)
    sheet.via("Metal1", "Metal4", off_x, off_y)
    sheet.box("Metal4", off_x - 0.1, ENB_TRACK_Y - 0.1, enb_via_x, ENB_TRACK_Y + 0.1)
    sheet.box("Metal4", off_x - 0.1, off_y, off_x + 0.1, ENB_TRACK_Y)

    # label the ports on the edges: in on Metal2 at the left, out on Metal3 at the top,
    # ib and en on Metal2 at the bottom, vss and vdd on Metal1 at the left
    sheet.label("ib", "Metal2", ib_line - 0.1, bottom, ib_line + 0.1, bottom + 0.4)
    sheet.label("en", "Metal2", EN_LINE_X - 0.1, bottom, EN_LINE_X + 0.1, bottom + 0.4)
    sheet.label("vss", "Metal1", 0.0, VSS_RAIL[0], 0.5, VSS_RAIL[1])
    sheet.label("vdd", "Metal1", 0.0, VDD_RAIL[0], 0.5, VDD_RAIL[1])
    return sheet


if __name__ == "__main__":
    kit.main(draw)
