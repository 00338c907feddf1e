# Lithe-Wake buffer layout

import kit

# coupling MIM at the left, its bottom plate the follower gate
MIM_ORIGIN = (0.6, 0.6)
IN_ISLAND = (10.6, -0.8)

# sink below the follower, sources of the one onto the drains of the other
DEVICES_X = 23.0
SINK_Y = 4.0
FOLLOWER_Y = 11.0
OUT_BAR = (9.6, 10.2)

# rails end short of the gate resistor, whose pads lie at its foot
RAILS_X = (0.0, 29.5)
VSS_RAIL = (0.5, 2.5)
VDD_RAIL = (16.6, 18.0)
TAPS_X = (22.3, 28.4)

DIODE_ORIGIN = (28.0, 4.0)
RESISTOR_ORIGIN = (30.0, 1.2)

# enable row under the ground rail, clear of the follower's gate and output
SWITCH_X = {"well_tap": 22.8, "xinv_p": 24.2, "xinv_n": 25.7, "xoff": 27.0}
PMOS_Y = -1.0
NMOS_Y = -0.4
SWITCH_WELL = (22.56, -1.31, 25.32, 0.31)
EN_GATE_Y = (-1.6, -1.16)
ENB_LINK_Y = (-0.9, -0.65)
VDD_TRACK_Y = -0.5


def draw():
    sheet = kit.Sheet("buffer")

    # draw ground and supply rails with substrate taps
    sheet.box("Metal1", RAILS_X[0], VSS_RAIL[0], RAILS_X[1], VSS_RAIL[1])
    sheet.box("Metal1", RAILS_X[0], VDD_RAIL[0], RAILS_X[1], VDD_RAIL[1])
    for x in TAPS_X:
        sheet.place("tap", x, 1.0)

    # place the sink, sources down to the ground rail and drains up to the output bar
    sink = sheet.place("xn_sink", DEVICES_X, SINK_Y)
    sheet.strap(sink, "bottom", both_ends=True)
    sink_gate = (sink.activ.right + 0.26, sink.activ.bottom - 0.3)
    sheet.run(sink.strips[0::2], VSS_RAIL[1])
    sheet.run(sink.strips[1::2], OUT_BAR[0])
    sheet.box("Metal1", sink.strips[1].left, OUT_BAR[0], sink.strips[-2].right, OUT_BAR[1])

    # stack the follower on the output bar, drains up to the supply rail
    follower_x = sink.activ.center().x - 2.19
    follower = sheet.place("xn_follow", follower_x, FOLLOWER_Y)
    sheet.strap(follower, "bottom", both_ends=True)
    gate_y = follower.activ.bottom - 0.3
    gate_left, gate_right = follower.activ.left - 0.26, follower.activ.right + 0.26
    sheet.run(follower.strips[0::2], OUT_BAR[1])
    sheet.box("Metal1", follower.strips[0].left, OUT_BAR[0], follower.strips[-1].right, OUT_BAR[1])
    sheet.run(follower.strips[1::2], VDD_RAIL[0])

    # place the coupling MIM and join its bottom plate to both ends of the gate strap on Metal2
    mim = sheet.place("xc_couple", *MIM_ORIGIN)
    plate = mim.boxes("Metal5")[0]
    plate_via_x = plate.right - 0.6
    sheet.via("Metal2", "Metal5", plate_via_x, gate_y)
    for x in (gate_left, gate_right):
        sheet.via("Metal1", "Metal2", x, gate_y)

    # place the gate resistor: vdd end on Metal3, gate end on Metal2
    resistor = sheet.place("xr_gate", *RESISTOR_ORIGIN)
    vdd_end, gate_end = sorted(resistor.pads, key=lambda box: box.left)
    gate_x, vdd_x = gate_end.center().x, vdd_end.center().x
    sheet.via("Metal1", "Metal2", gate_x, gate_end.center().y)
    sheet.box("Metal2", gate_x - 0.1, gate_end.center().y, gate_x + 0.1, gate_y + 0.1)
    sheet.box("Metal2", plate_via_x, gate_y - 0.1, gate_x + 0.1, gate_y + 0.1)
    rail_y = sum(VDD_RAIL) / 2
    sheet.via("Metal1", "Metal3", vdd_x, vdd_end.center().y)
    sheet.via("Metal1", "Metal3", RAILS_X[1] - 0.3, rail_y)
    sheet.box("Metal3", vdd_x - 0.1, vdd_end.center().y, vdd_x + 0.1, rail_y + 0.1)
    sheet.box("Metal3", RAILS_X[1] - 0.3, rail_y - 0.1, vdd_x + 0.1, rail_y + 0.1)

    # place the mirror diode beside the sink and join the gates on Metal2
    diode = sheet.place("xn_diode", *DIODE_ORIGIN)
    bar = sheet.diode(diode)
    sheet.run(diode.strips[:1], VSS_RAIL[1])
    ib_x = bar.right - 0.25
    sheet.via("Metal1", "Metal2", ib_x, bar.center().y)
    sheet.via("Metal1", "Metal2", *sink_gate)
    sheet.box("Metal2", sink_gate[0], sink_gate[1] - 0.1, ib_x + 0.1, sink_gate[1] + 0.1)

    # place the inverter and the ib pull-down under the ground rail
    tap = sheet.place("well_tap", SWITCH_X["well_tap"], PMOS_Y)
    inv_p = sheet.place("xinv_p", SWITCH_X["xinv_p"], PMOS_Y)
    inv_n = sheet.place("xinv_n", SWITCH_X["xinv_n"], NMOS_Y)
    off = sheet.place("xoff", SWITCH_X["xoff"], NMOS_Y)
    sheet.box("NWell", *SWITCH_WELL)
    sheet.run([inv_n.strips[1], off.strips[0]], VSS_RAIL[0])

    # join the inverter gates below the row and bring en down to the bottom edge
    p_finger, n_finger = inv_p.fingers[0], inv_n.fingers[0]
    sheet.box("GatPoly", p_finger.left, EN_GATE_Y[0], n_finger.right, EN_GATE_Y[1])
    sheet.box("GatPoly", n_finger.left, EN_GATE_Y[1], n_finger.right, n_finger.bottom)
    en_x, en_y = (p_finger.right + n_finger.left) / 2, sum(EN_GATE_Y) / 2
    sheet.via("GatPoly", "Metal1", en_x, en_y)
    sheet.box("Metal1", en_x - 0.13, en_y - 0.2, en_x + 0.13, en_y + 0.2)
    sheet.via("Metal1", "Metal2", en_x, en_y)

    # join the drains to the pull-down's gate, contacted under its finger
    off_finger = off.fingers[0]
    off_x, off_y = off_finger.center().x, ENB_LINK_Y[0] + 0.1
    sheet.box("GatPoly", off_x - 0.2, off_y - 0.2, off_x + 0.2, off_finger.bottom)
    sheet.via("GatPoly", "Metal1", off_x, off_y)
    sheet.box("Metal1", off_x - 0.13, off_y - 0.2, off_x + 0.13, off_y + 0.2)
    drains = [inv_p.strips[1], inv_n.strips[0]]
    sheet.run(drains, ENB_LINK_Y[0])
    sheet.box("Metal1", drains[0].left, ENB_LINK_Y[0], off_x, ENB_LINK_Y[1])

    # tie the pull-down's drain to the ib line
    off_drain = off.strips[1]
    sheet.box("Metal1", off_drain.left, NMOS_Y + 0.1, ib_x + 0.15, NMOS_Y + 0.4)
    sheet.via("Metal1", "Metal2", ib_x, NMOS_Y + 0.25)

    # feed the inverter and its well from the resistor's vdd end on Metal3
    well_source = inv_p.strips[0]
    tap_x = tap.activ.center().x
    sheet.box("Metal1", tap_x, VDD_TRACK_Y - 0.15, well_source.right, VDD_TRACK_Y + 0.15)
    sheet.via("Metal1", "Metal3", tap_x, VDD_TRACK_Y)
    sheet.box("Metal3", tap_x, VDD_TRACK_Y - 0.1, vdd_x + 0.1, VDD_TRACK_Y + 0.1)
    sheet.box("Metal3", vdd_x - 0.1, VDD_TRACK_Y - 0.1, vdd_x + 0.1, vdd_end.center().y)

    # bring the input plate out on Metal3
    sheet.cap(mim, *IN_ISLAND, "Metal3")

    # label the ports on the edges: in on Metal3 at the left, out on Metal4 at the right,
    # ib and en on Metal2 at the bottom, vdd and vss on Metal1 at the left end of their rails
    extent = sheet.cell.dbbox()
    sheet.box("Metal3", extent.left, IN_ISLAND[1] - 0.2, IN_ISLAND[0], IN_ISLAND[1] + 0.2)
    sheet.label("in", "Metal3", extent.left, IN_ISLAND[1] - 0.2, extent.left + 0.5, IN_ISLAND[1] + 0.2)
    out_y = sum(OUT_BAR) / 2
    out_x = sink.strips[-2].right - 0.3
    sheet.via("Metal1", "Metal4", out_x, out_y)
    sheet.box("Metal4", out_x, out_y - 0.2, extent.right, out_y + 0.2)
    sheet.label("out", "Metal4", extent.right - 0.5, out_y - 0.2, extent.right, out_y + 0.2)
    sheet.box("Metal2", ib_x - 0.1, extent.bottom, ib_x + 0.1, bar.center().y)
    sheet.label("ib", "Metal2", ib_x - 0.1, extent.bottom, ib_x + 0.1, extent.bottom + 0.4)
    sheet.box("Metal2", en_x - 0.1, extent.bottom, en_x + 0.1, en_y)
    sheet.label("en", "Metal2", en_x - 0.1, extent.bottom, en_x + 0.1, extent.bottom + 0.4)
    sheet.label("vss", "Metal1", RAILS_X[0], VSS_RAIL[0], RAILS_X[0] + 0.5, VSS_RAIL[1])
    sheet.label("vdd", "Metal1", RAILS_X[0], VDD_RAIL[0], RAILS_X[0] + 0.5, VDD_RAIL[1])
    return sheet


if __name__ == "__main__":
    kit.main(draw)
