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
DECOUPLE_Y = 5.0
ISLAND_Y = 26.9
IB_TRACK_Y = 28.0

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
    sheet.box("Metal1", res_vdd.left, VDD_RAIL[1] - 0.5, res_vdd.right, res_vdd.top)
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
        sheet.cap(decouple, x + 10.0, ISLAND_Y, "Metal2")

    # join the cascode net
    sheet.box("Metal2", cas_line - 0.1, ISLAND_Y - 0.1, DECOUPLE_X["xc_cas"] + 10.0, ISLAND_Y + 0.1)
    diode_x = 14.5
    sheet.via("Metal1", "Metal2", diode_x, upper_bar.center().y)
    sheet.box("Metal2", diode_x - 0.1, upper_bar.center().y, diode_x + 0.1, ISLAND_Y)

    # place the mirror diode, source to the ring on Metal2
    mirror = sheet.place("xn_diode", *DIODE_ORIGIN)
    mirror_bar = sheet.diode(mirror)
    source = mirror.strips[0]
    source_y = mirror.activ.center().y
    sheet.via("Metal1", "Metal2", source.center().x, source_y)
    sheet.via("Metal1", "Metal2", RING[2] - RING_WIDTH / 2, source_y)
    sheet.box("Metal2", source.center().x, source_y - 0.1, RING[2] - RING_WIDTH / 2, source_y + 0.1)

    # join the bias net on Metal3: mirror diode, MIM and the far end of the gate resistor
    ib_line = res_ib.center().x
    sheet.via("Metal1", "Metal2", ib_line, res_ib.center().y)
    sheet.box("Metal2", ib_line - 0.1, gate_res.variant.dbbox().transformed(gate_res.trans).bottom,
              ib_line + 0.1, IB_TRACK_Y)
    sheet.box("Metal2", DECOUPLE_X["xc_diode"] + 10.0, ISLAND_Y - 0.1, ib_line + 0.1, ISLAND_Y + 0.1)
    bar_x = mirror_bar.right - 0.2
    sheet.via("Metal1", "Metal3", bar_x, mirror_bar.center().y)
    sheet.box("Metal3", bar_x - 0.1, mirror_bar.center().y, bar_x + 0.1, IB_TRACK_Y)
    sheet.via("Metal2", "Metal3", ib_line, IB_TRACK_Y)
    sheet.box("Metal3", bar_x - 0.1, IB_TRACK_Y - 0.1, ib_line, IB_TRACK_Y + 0.1)

    # label the ports on the edges: in on Metal2 at the left, out on Metal3 at the top,
    # ib on Metal2 at the bottom, vss and vdd on Metal1 at the left
    bottom = gate_res.variant.dbbox().transformed(gate_res.trans).bottom
    sheet.label("ib", "Metal2", ib_line - 0.1, bottom, ib_line + 0.1, bottom + 0.4)
    sheet.label("vss", "Metal1", 0.0, VSS_RAIL[0], 0.5, VSS_RAIL[1])
    sheet.label("vdd", "Metal1", 0.0, VDD_RAIL[0], 0.5, VDD_RAIL[1])
    return sheet


if __name__ == "__main__":
    kit.main(draw)
