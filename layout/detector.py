# Lithe-Wake detector layout

import kit

# The mirror diode sits past the source row's right dummy, 1.2 um clear of its well tap.
MIRROR_X = 56.5

# top edge: the Metal5 strap that joins the lowpass capacitors' vdd plates
TOP = 59.5

# The source switches sit as a mirrored pair in the gap between the replica sources, about the
# row's centre line, and feed the source tracks that now join each side's drains.
SWITCH_AXIS = 27.34
SWITCH_GAP = 0.5
SWITCH_Y = 15.0
SOURCE_TRACK = (12.9, 13.1)

# ib hold above the mirror diode, inverter past the right dummy, enb between them on Metal4
HOLD_ORIGIN = (59.0, 25.0)
INVERTER_X = 60.0
INVERTER_Y = {"xinv_n": -1.6, "xinv_p": 0.6}
INVERTER_WELL = (58.36, 0.29, 61.12, 1.91)
ENB_TRACK_Y = 21.5
ENB_DROP_X = 31.0


def draw():
    sheet = kit.Sheet("detector")
    pitch = 10.0

    # place the followers as dummy, signal, replica, replica, signal, dummy, each in its own well
    halves = ["dummy", "sig", "rep", "rep", "sig", "dummy"]
    followers = [None, "xp_sig_a", "xp_rep_a", "xp_rep_b", "xp_sig_b", None]
    for column, role in enumerate(halves):
        x = pitch * column
        if role == "dummy":
            device = sheet.dummy("xp_sig_a", x, 0.0)
        else:
            device = sheet.place(followers[column], x, 0.0)
        strips = device.strips
        sheet.strap(device, "bottom")
        sheet.strap(device, "top")
        sheet.place("well_tap", x + 3.1, 6.1)
        sheet.box("NWell", x - 0.31, -0.31, x + 7.51, 7.34)
        if role == "dummy":
            # tie every terminal of a dummy to its well
            sheet.run(strips, 5.75)
            sheet.box("Metal1", x - 0.39, 5.75, strips[-1].right, 6.35)
            sheet.box("Metal1", x - 0.39, 5.1, x - 0.13, 5.75)
        else:
            sheet.run(strips[0::2], 5.75)
            sheet.box("Metal1", strips[0].left, 5.75, strips[0::2][-1].right, 6.35)
            sheet.run(strips[1::2], -0.75)
            drains = strips[1::2]
            sheet.box("Metal1", drains[0].left, -2.4, drains[-1].right, -0.75)

    # draw the ground rail and substrate ties
    sheet.box("Metal1", -3.5, -3.2, 58.0, -2.4)
    for x in (4.0, 14.0, 24.0, 34.0, 44.0, 54.0):
        sheet.place("tap", x, -3.3)

    # run the input trace to the signal halves
    sheet.box("Metal2", -16.0, -4.6, 40.0, -3.8)
    for column in (1, 4):
        x = pitch * column - 0.26
        sheet.via("Metal1", "Metal2", x, -0.30)
        sheet.box("Metal2", x - 0.1, -4.6, x + 0.1, -0.30)

    # join the hold nodes, sig on Metal2 and rep on Metal3
    sig_track, rep_track = (8.0, 8.6), (9.2, 9.8)
    sheet.box("Metal2", 5.9, sig_track[0], 64.35, sig_track[1])
    sheet.box("Metal3", 20.9, rep_track[0], 66.4, rep_track[1])
    for column, role in enumerate(halves):
        x = pitch * column + 1.0
        if role == "sig":
            sheet.via("Metal1", "Metal2", x, 6.05)
            sheet.box("Metal2", x - 0.1, 6.05, x + 0.1, sig_track[1])
        elif role == "rep":
            sheet.via("Metal1", "Metal3", x, 6.05)
            sheet.box("Metal3", x - 0.1, 6.05, x + 0.1, rep_track[1])

    # place the sources in one vdd well, in the follower order between dummies, with the
    # mirror diode outside the dummies
    row_y = 13.5
    sheet.box("Metal1", -0.5, 11.5, 63.5, 12.1)
    sheet.box("NWell", -0.31, 11.06, MIRROR_X + 5.31, 23.81)
    ib_y = (24.2, 24.6)
    sources = [None, "xp_src_sig_a", "xp_src_rep_a", "xp_src_rep_b", "xp_src_sig_b", None]
    drains = {"sig": [], "rep": []}
    for column, role in enumerate(halves):
        x = pitch * column
        if role == "dummy":
            source = sheet.dummy("xp_src_sig_a", x, row_y)
            gate_x, gate_y = sheet.strap(source, "top")
            sheet.run(source.strips, 11.5)
            sheet.box("Metal1", gate_x - 0.13, 11.5, gate_x + 0.13, gate_y)
            continue
        source = sheet.place(sources[column], x, row_y)
        gate_x, gate_y = sheet.strap(source, "top")
        sheet.box("Metal1", gate_x - 0.13, gate_y, gate_x + 0.13, ib_y[0])
        sheet.run(source.strips[:1], 11.5)
        drain = source.strips[1].center().x
        top = "Metal2" if role == "sig" else "Metal3"
        sheet.via("Metal1", top, drain, row_y + 0.7, 1, 3)
        sheet.box(top, drain - 0.1, SOURCE_TRACK[0], drain + 0.1, row_y + 0.7)
        drains[role].append(drain)
        sheet.place("well_tap", x + 5.7, 11.3)
    mirror = sheet.place("xp_diode", MIRROR_X, row_y)
    gate_x, gate_y = sheet.strap(mirror, "top")
    sheet.box("Metal1", gate_x - 0.13, gate_y, gate_x + 0.13, ib_y[0])
    sheet.run(mirror.strips[:1], 11.5)
    sheet.run(mirror.strips[1:], ib_y[0])
    ib_end = MIRROR_X + 5.5

    # join the source tracks, sig on Metal2 and rep on Metal3
    for role, top in (("sig", "Metal2"), ("rep", "Metal3")):
        sheet.box(top, min(drains[role]) - 0.1, SOURCE_TRACK[0], max(drains[role]) + 0.1, SOURCE_TRACK[1])

    # Place the ib hold above the diode, its well reaching down into the source well. It splits the
    # gate bar into ibg, on the left, and the diode's drain, on the right.
    hold = sheet.place("xhold", *HOLD_ORIGIN)
    hold_well = hold.boxes("NWell")[0]
    sheet.box("NWell", hold_well.left, 23.5, hold_well.right, hold_well.top)
    hold_gate = sheet.strap(hold, "top")
    ibg_end, ib_start = hold.strips
    sheet.run(hold.strips, ib_y[1])
    sheet.box("Metal1", 9.6, ib_y[0], ibg_end.right, ib_y[1])
    sheet.box("Metal1", ib_start.left, ib_y[0], ib_end, ib_y[1])

    # place the switches as mirror images, hold ends outside and source ends inside
    sw_rep = sheet.place("xsw_rep", SWITCH_AXIS + SWITCH_GAP, SWITCH_Y)
    sw_sig = sheet.place("xsw_sig", SWITCH_AXIS - SWITCH_GAP - sw_rep.activ.width(), SWITCH_Y)
    channel = sw_sig.activ
    strap_y = channel.top + 0.3
    sheet.box("GatPoly", sw_sig.fingers[0].left, strap_y - 0.2, sw_rep.fingers[0].right, strap_y + 0.2)
    sheet.via("GatPoly", "Metal1", SWITCH_AXIS, strap_y)
    sheet.box("Metal1", SWITCH_AXIS - 0.13, strap_y - 0.2, SWITCH_AXIS + 0.13, strap_y + 0.2)
    sheet.via("Metal1", "Metal2", SWITCH_AXIS, strap_y)

    # take each hold end over the strap to Metal4 and down onto its hold track
    hold_via_y = channel.top + 0.9
    source_via_y = channel.bottom - 0.4
    for device, hold_end, track, top in ((sw_sig, 0, sig_track, "Metal2"), (sw_rep, 1, rep_track, "Metal3")):
        strip = device.strips[hold_end]
        x = strip.center().x
        sheet.run([strip], hold_via_y + 0.15)
        sheet.via("Metal1", "Metal4", x, hold_via_y)
        sheet.via(top, "Metal4", x, track[1] - 0.15)
        sheet.box("Metal4", x - 0.1, track[1] - 0.15, x + 0.1, hold_via_y)

        # take the source end down to its source track
        strip = device.strips[1 - hold_end]
        x = strip.center().x
        sheet.run([strip], source_via_y - 0.15)
        sheet.via("Metal1", top, x, source_via_y)
        sheet.box(top, x - 0.1, SOURCE_TRACK[0], x + 0.1, source_via_y)

    # tie the dummies to vdd
    sheet.via("Metal1", "Metal2", 1.0, 6.05)
    sheet.via("Metal1", "Metal2", 1.0, 11.8)
    sheet.box("Metal2", 0.9, 6.05, 1.1, 11.8)
    sheet.via("Metal1", "Metal4", 51.0, 6.05)
    sheet.via("Metal1", "Metal4", 51.0, 11.8)
    sheet.box("Metal4", 50.9, 6.05, 51.1, 11.8)

    # place the hold capacitors in the same order, bottom plates merged to ground
    cap_y = 28.0
    island_y = 26.49
    sheet.box("Metal5", -1.6, cap_y - 0.6, 61.6, cap_y + 14.6)
    holds = ["xc_sig_a", "xc_rep_a", "xc_rep_b", "xc_sig_b"]
    for index, role in enumerate(halves[1:5]):
        x = -1.0 + 16.0 * index
        hold = sheet.place(holds[index], x, cap_y)
        top = "Metal2" if role == "sig" else "Metal3"
        track = sig_track if role == "sig" else rep_track
        sheet.cap(hold, x + 7.0, island_y, top)
        sheet.box(top, x + 6.9, track[0], x + 7.1, island_y)

    # take ground up the left side to the plates
    sheet.via("Metal1", "Metal2", -3.0, -2.8)
    sheet.box("Metal2", -3.1, -2.8, -2.9, 30.0)
    sheet.box("Metal5", -3.5, 29.0, -1.6, 31.0)
    sheet.via("Metal2", "Metal5", -3.0, 30.0)

    # place the matched output lowpass resistors side by side
    res_sig = sheet.place("xr_out_sig", 64.0, 10.0)
    res_rep = sheet.place("xr_out_rep", 66.0, 10.0)
    for res, top, track, name in ((res_sig, "Metal2", sig_track, "sig"), (res_rep, "Metal3", rep_track, "rep")):
        hold_end, out_end = sorted(res.pads, key=lambda box: box.bottom)
        x, y = hold_end.center().x, hold_end.center().y
        sheet.via("Metal1", top, x, y)
        sheet.box(top, x - 0.1, track[0], x + 0.1, y)
        x, y = out_end.center().x, out_end.center().y
        sheet.via("Metal1", "Metal2", x, y)
        sheet.box("Metal2", x - 0.1, y, x + 0.1, TOP)
        sheet.label(name, "Metal2", x - 0.1, TOP - 0.4, x + 0.1, TOP)

    # lay the replica lowpass up and away from the input trace
    lp1_res = sheet.place("xr_lp1", -12.0, -3.0)
    res_in, res_lp1 = sorted(lp1_res.pads, key=lambda box: box.bottom)
    sheet.via("Metal1", "Metal2", res_in.center().x, res_in.center().y)
    sheet.box("Metal2", res_in.center().x - 0.1, -4.6, res_in.center().x + 0.1, res_in.center().y)
    lp2_res = sheet.place("xr_lp2", -10.0, 45.0, 3)
    lp2_start, lp2_end = sorted(lp2_res.pads, key=lambda box: box.left)
    sheet.box("Metal1", res_lp1.left, res_lp1.bottom, res_lp1.right, lp2_start.top)
    sheet.box("Metal1", res_lp1.left, lp2_start.bottom, lp2_start.right, lp2_start.top)

    # place the lowpass capacitors, vdd plates joined on top, ground plates down to the hold plate
    lp_y = 47.5
    lp_island = 45.99
    for name, x, island_x in (("xc_lp1_vdd", -12.0, -7.0), ("xc_lp1_vss", 0.0, 2.5),
                              ("xc_lp2_vss", 18.0, 19.74), ("xc_lp2_vdd", 25.0, 29.74)):
        capacitor = sheet.place(name, x, lp_y)
        sheet.cap(capacitor, island_x, lp_island, "Metal2")
    sheet.box("Metal5", 4.0, 42.0, 5.0, 47.5)
    sheet.box("Metal5", 22.5, 42.0, 23.5, 47.5)
    sheet.box("Metal5", -12.6, 57.5, 63.3, 59.5)
    sheet.box("Metal5", 62.3, 11.0, 63.3, 59.5)
    sheet.via("Metal1", "Metal5", 62.8, 11.8, 2, 1)

    # join lp1 and lp2 on Metal2, and take lp2 down to the replica gates on Metal4
    lp1_x, lp1_y = lp2_start.center().x, lp2_start.center().y
    sheet.via("Metal1", "Metal2", lp1_x, lp1_y)
    sheet.box("Metal2", lp1_x - 0.1, lp1_y, lp1_x + 0.1, lp_island)
    sheet.box("Metal2", lp1_x - 0.1, lp_island - 0.1, 2.5, lp_island + 0.1)
    lp2_x, lp2_y = lp2_end.center().x, lp2_end.center().y
    sheet.via("Metal1", "Metal2", lp2_x, lp2_y)
    sheet.box("Metal2", lp2_x - 0.1, lp2_y, lp2_x + 0.1, lp_island)
    sheet.box("Metal2", 19.74, lp_island - 0.1, lp2_x + 0.1, lp_island + 0.1)
    for column in (2, 3):
        x = pitch * column - 0.26
        sheet.via("Metal1", "Metal4", x, 5.30)
        sheet.via("Metal2", "Metal4", x, lp_island)
        sheet.box("Metal4", x - 0.1, 5.30, x + 0.1, lp_island)

    # take ib to the right edge on Metal2, over the output resistors
    right = max(res.variant.dbbox().transformed(res.trans).right for res in (res_sig, res_rep))
    ib_mid = sum(ib_y) / 2
    sheet.via("Metal1", "Metal2", ib_end - 0.2, ib_mid)
    sheet.box("Metal2", ib_end - 0.2, ib_mid - 0.1, right, ib_mid + 0.1)

    # ground stub down to the bottom edge
    sheet.box("Metal1", 56.0, -4.6, 57.0, -2.4)

    # place the inverter past the right dummy, sources to the ground rail and to a well tap
    inv_n = sheet.place("xinv_n", INVERTER_X, INVERTER_Y["xinv_n"])
    inv_p = sheet.place("xinv_p", INVERTER_X, INVERTER_Y["xinv_p"])
    well_tap = sheet.place("well_tap", INVERTER_X - 1.4, INVERTER_Y["xinv_p"])
    sheet.box("NWell", *INVERTER_WELL)
    sheet.box("Metal1", 58.0, -3.2, inv_n.strips[0].right, -2.4)
    sheet.run(inv_n.strips[:1], -2.4)
    tap_metal = max(well_tap.pads, key=lambda box: box.area())
    sheet.box("Metal1", tap_metal.right, inv_p.activ.center().y - 0.15, inv_p.strips[0].right,
              inv_p.activ.center().y + 0.15)

    # strap the inverter's supply up to the source row's vdd bar
    strap_x = tap_metal.center().x
    sheet.box("Metal1", strap_x - 0.15, tap_metal.top, strap_x + 0.15, 11.5)

    # join the gates between the devices and bring en out to the right edge on Metal2
    finger = inv_n.fingers[0]
    sheet.box("GatPoly", finger.left, finger.top, finger.right, inv_p.fingers[0].bottom)
    en_x, en_y = INVERTER_X - 0.4, (inv_n.activ.top + inv_p.activ.bottom) / 2
    sheet.box("GatPoly", en_x - 0.2, en_y - 0.2, finger.right, en_y + 0.2)
    sheet.via("GatPoly", "Metal1", en_x, en_y)
    sheet.box("Metal1", en_x - 0.13, en_y - 0.2, en_x + 0.13, en_y + 0.2)
    sheet.via("Metal1", "Metal2", en_x, en_y)

    # join the drains and take enb up to the hold and across to the switches on Metal4
    enb_x = inv_n.strips[1].center().x
    enb_y = inv_p.activ.top + 0.4
    sheet.run([inv_n.strips[1]], inv_p.strips[1].bottom)
    sheet.run([inv_p.strips[1]], enb_y + 0.15)
    sheet.via("Metal1", "Metal4", enb_x, enb_y)
    sheet.box("Metal4", enb_x - 0.1, enb_y, enb_x + 0.1, ENB_TRACK_Y + 0.1)
    sheet.box("Metal4", ENB_DROP_X, ENB_TRACK_Y - 0.1, enb_x + 0.1, ENB_TRACK_Y + 0.1)
    sheet.via("Metal1", "Metal4", *hold_gate)
    sheet.box("Metal4", hold_gate[0] - 0.1, ENB_TRACK_Y, hold_gate[0] + 0.1, hold_gate[1])

    # Drop to Metal2 short of the replica gate line on Metal4 and come in to the switches' strap
    # on the centre line.
    sheet.via("Metal2", "Metal4", ENB_DROP_X, ENB_TRACK_Y)
    sheet.box("Metal2", SWITCH_AXIS - 0.1, ENB_TRACK_Y - 0.1, ENB_DROP_X, ENB_TRACK_Y + 0.1)
    sheet.box("Metal2", SWITCH_AXIS - 0.1, strap_y, SWITCH_AXIS + 0.1, ENB_TRACK_Y)

    # label the ports on the edges: in on Metal2 at the left, sig and rep on Metal2 at the top,
    # ib and en on Metal2 at the right, vdd on Metal5 at the top, vss on Metal1 at the bottom
    sheet.label("in", "Metal2", -16.0, -4.6, -15.0, -3.8)
    sheet.label("ib", "Metal2", right - 0.5, ib_mid - 0.1, right, ib_mid + 0.1)
    sheet.box("Metal2", en_x, en_y - 0.1, right, en_y + 0.1)
    sheet.label("en", "Metal2", right - 0.5, en_y - 0.1, right, en_y + 0.1)
    sheet.label("vdd", "Metal5", -12.6, 59.0, -11.6, 59.5)
    sheet.label("vss", "Metal1", 56.0, -4.6, 57.0, -4.2)
    return sheet


if __name__ == "__main__":
    kit.main(draw)
