# Lithe-Wake baseband layout

import kit

LEFT, RIGHT, BOTTOM = -4.0, 117.0, -3.0
VSS_RAIL = (-1.0, 0.0)
VDD_RAIL = (67.0, 68.0)

# mirror block: first and second device of each series pair, ground spine, gate spines
MIRROR_A, MIRROR_B = 0.0, 12.2
SPINE = (23.6, 24.2)
ITH_SPINE, IB_SPINE = -1.5, -2.7

# enable switches: holds under the mirror rows, branch switches in the mirror gap on one en spine
HOLD_Y = 0.6
HOLD_VIAS = (0.35, 1.9)
EN_X = 11.445
SWITCH_X = EN_X - 0.405
ITH_DRAIN_X, IB_DRAIN_X = 0.9, 1.6
IB_JOIN_Y = -2.0

# pair blocks
PAIR1_X, PAIR2_X = 32.0, 64.18
PAIR_Y = 5.0
PITCH = 5.0


def hbar(sheet, layer, x1, x2, y, width=0.3):
    sheet.box(layer, x1, y - width / 2, x2, y + width / 2)


def vbar(sheet, layer, x, y1, y2, width=0.3):
    sheet.box(layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def stretch(sheet, strip, y):
    """Extend a device's Metal1 strip to y."""
    sheet.box("Metal1", strip.left, min(strip.bottom, y), strip.right, max(strip.top, y))


def width_of(sheet, name):
    return float(kit.parse(sheet.size(name))[1]["w"].rstrip("u"))


def quad(sheet, x0, rows, roles, joins, gate_joins):
    """Two rows of single-finger units with their buses between the rows.

    rows holds the lower and the upper row, None standing for a dummy; roles maps each unit to
    "a" or "b". joins are the x of the right-hand verticals (tail, a drain, b drain), gate_joins
    the x where the a and b gate tracks end on the left.
    """
    lower, upper = rows
    unit = next(name for name in lower if name)
    height = width_of(sheet, unit)
    y_lower, y_upper = PAIR_Y, PAIR_Y + height + 7.8
    top = y_lower + height
    buses = {"lower": {"tail": top + 1.2, "a": top + 2.2, "b": top + 3.2},
             "upper": {"b": y_upper - 3.2, "a": y_upper - 2.2, "tail": y_upper - 1.2}}
    tracks = {"lower": {"a": y_lower - 1.5, "b": y_lower - 2.5},
              "upper": {"a": y_upper + height + 1.5, "b": y_upper + height + 2.5}}
    track_right = x0

    # place the units, straps on the outer side of each row
    for row, names, base, side in (("lower", lower, y_lower, "bottom"), ("upper", upper, y_upper, "top")):
        for column, name in enumerate(names):
            x = x0 + PITCH * column
            device = sheet.dummy(unit, x, base) if name is None else sheet.place(name, x, base)
            gate_x, gate_y = sheet.strap(device, side)
            left, right = device.strips
            if name is None:
                # tie the dummy's gate and strips together and take them down to ground on Metal3
                y1, y2 = (base + height + 0.1, base + height + 0.5) if side == "top" else (base - 0.5, base - 0.1)
                sheet.box("Metal1", gate_x - 0.13, y1, right.right, y2)
                stretch(sheet, left, y1 if side == "bottom" else y2)
                stretch(sheet, right, y1 if side == "bottom" else y2)
                sheet.via("Metal1", "Metal3", x + 1.34, gate_y)
                vbar(sheet, "Metal3", x + 1.34, -0.5, gate_y)
                sheet.via("Metal1", "Metal3", x + 1.34, -0.5)

                # tie the substrate beside each dummy, within the 20 um latch-up reach
                tap_y = base + height + 0.7 if side == "top" else base - 1.76
                sheet.place("tap", x + 0.81, tap_y)
                sheet.box("Metal1", x + 1.1, min(y1, tap_y), x + 1.6, max(y2, tap_y + 1.0))
                if row == "lower":
                    gap_y = top + 3.9
                    sheet.place("tap", x + 0.81, gap_y - 0.53)
                    sheet.via("Metal1", "Metal3", x + 1.34, gap_y)
                continue
            role = roles[name]
            track = tracks[row][role]
            vbar(sheet, "Metal1", gate_x, gate_y, track, 0.26)
            sheet.via("Metal1", "Metal2", gate_x, track)
            track_right = max(track_right, gate_x + 0.2)
            for strip, bus in ((left, buses[row]["tail"]), (right, buses[row][role])):
                stretch(sheet, strip, bus + 0.15 if row == "lower" else bus - 0.15)
                sheet.via("Metal1", "Metal2", strip.center().x, bus)

    # run the buses to their joins on the right
    first = x0 + PITCH - 0.3
    for row in ("lower", "upper"):
        for net, join in zip(("tail", "a", "b"), joins):
            hbar(sheet, "Metal2", first, join + 0.2, buses[row][net], 0.4)
            sheet.via("Metal2", "Metal3", join, buses[row][net])
    for net, join in zip(("tail", "a", "b"), joins):
        vbar(sheet, "Metal3", join, buses["lower"][net], buses["upper"][net])

    # run the gate tracks to their verticals on the left
    for row in ("lower", "upper"):
        for role in ("a", "b"):
            hbar(sheet, "Metal2", gate_joins[role] - 0.2, track_right, tracks[row][role])
            sheet.via("Metal2", "Metal3", gate_joins[role], tracks[row][role])
    return buses, tracks


def branch_switch(sheet, name, low, high, bottom, top):
    """An en switch in the mirror gap, joining strip low to strip high, gate contact below on en.

    The switch is centred on the row, or, where it is wider than the row's devices, set as high
    as the gate strap above allows; the joining bars run where its strips overlap the row's.
    """
    width = width_of(sheet, name)
    switch_bottom = min(bottom + (top - bottom - width) / 2, top - 0.3 - width)
    switch = sheet.place(name, SWITCH_X, switch_bottom)
    left, right = switch.strips
    bar_y = (max(bottom, switch_bottom) + min(top, switch_bottom + width)) / 2
    sheet.box("Metal1", low.left, bar_y - 0.15, left.right, bar_y + 0.15)
    sheet.box("Metal1", right.left, bar_y - 0.15, high.right, bar_y + 0.15)

    # contact the gate below the channel and take it up to the en spine
    finger = switch.fingers[0]
    contact_y = switch_bottom - 0.45
    sheet.box("GatPoly", finger.left, contact_y, finger.right, finger.bottom)
    sheet.via("GatPoly", "Metal1", EN_X, contact_y)
    sheet.box("Metal1", EN_X - 0.15, contact_y - 0.2, EN_X + 0.15, contact_y + 0.2)
    sheet.via("Metal1", "Metal2", EN_X, contact_y)
    return contact_y


def mirror_row(sheet, y, left_name, right_name, gate, switch=None, to_ground=True):
    """A series pair side by side, gates strapped on top and joined, sources meeting in the middle.

    With a switch named, the sources meet through it in the gap; returns the devices, the row's
    middle and the switch's gate contact height.
    """
    first = sheet.place(left_name, MIRROR_A, y)
    second = sheet.place(right_name, MIRROR_B, y)
    height = first.activ.height()
    gate_x, gate_y = sheet.strap(first, "top")
    sheet.strap(second, "top")
    sheet.box("GatPoly", first.fingers[0].right - 0.1, y + height + 0.1, MIRROR_B - 0.3, y + height + 0.5)
    middle = y + height / 2
    contact_y = None
    if switch:
        contact_y = branch_switch(sheet, switch, first.strips[1], second.strips[0], y, y + height)
    else:
        sheet.box("Metal1", first.strips[1].left, middle - 0.15, second.strips[0].right, middle + 0.15)

    # gate out to its spine
    if gate == "ith":
        hbar(sheet, "Metal1", ITH_SPINE - 0.15, gate_x, gate_y, 0.26)
        sheet.via("Metal1", "Metal2", ITH_SPINE, gate_y)
    else:
        hbar(sheet, "Metal1", IB_SPINE - 0.15, gate_x, gate_y, 0.26)
        sheet.via("Metal1", "Metal3", IB_SPINE, gate_y)
    if to_ground:
        sheet.box("Metal1", second.strips[1].left, middle - 0.15, SPINE[0], middle + 0.15)
    return first, second, middle, contact_y


def drain_in(sheet, device, y, x_bus):
    """Take a diode's drain from its strip to a Metal3 bus at x_bus."""
    x = device.strips[0].center().x
    sheet.via("Metal1", "Metal3", x, y)
    hbar(sheet, "Metal3", x - 0.15, x_bus + 0.15, y)


def holds(sheet):
    """Both hold switches under the mirror rows, each across the break of its gate spine.

    Each is turned so that its strips lie across the spine: the lower one on the port, the upper
    one on the gate spine. Their gates are one poly bar, contacted on the right for en.
    """
    for name, x, spine_layer in (("xhold_ib", IB_SPINE, "Metal3"), ("xhold_th", ITH_SPINE, "Metal2")):
        hold = sheet.place(name, x + 0.25, HOLD_Y, rotation=1)
        lower, upper = sorted(hold.strips, key=lambda box: box.bottom)
        for strip, via_y, layer in ((lower, HOLD_VIAS[0], "Metal3"), (upper, HOLD_VIAS[1], spine_layer)):
            sheet.box("Metal1", x - 0.15, min(strip.bottom, via_y), x + 0.15, max(strip.top, via_y))
            sheet.via("Metal1", layer, x, via_y)
    gate_y = HOLD_Y + 0.405
    contact_x = ITH_SPINE + 0.9
    sheet.box("GatPoly", IB_SPINE, gate_y - 0.065, contact_x, gate_y + 0.065)
    sheet.via("GatPoly", "Metal1", contact_x, gate_y)
    sheet.box("Metal1", contact_x - 0.13, gate_y - 0.2, contact_x + 0.13, gate_y + 0.2)
    hbar(sheet, "Metal1", contact_x, EN_X, gate_y)
    sheet.via("Metal1", "Metal2", EN_X, gate_y)


def drain_out(sheet, device, y, x_end):
    """Take a mirror output from its drain strip to x_end on Metal4."""
    x = device.strips[0].center().x
    sheet.via("Metal1", "Metal4", x, y)
    hbar(sheet, "Metal4", x - 0.15, x_end + 0.15, y)
    sheet.via("Metal3", "Metal4", x_end, y)


def loads(sheet, x0, names, out_net_y):
    """Four meanders ABBA above the supply rail: a halves from vdd, b halves to the output.

    names are (p_a, n_a, n_b, p_b); returns the x of the n and p output pads. Each output is
    taken down on Metal3 to the y given for it.
    """
    y = VDD_RAIL[1] + 2.5
    pitch = 12.6
    pads = []
    for column, name in enumerate(names):
        resistor = sheet.place(name, x0 + pitch * column, y)
        pads.append(sorted(resistor.pads, key=lambda box: box.left))
    (pa_vdd, pa_mid), (na_vdd, na_mid), (nb_mid, nb_out), (pb_mid, pb_out) = pads

    # supply ends straight down to the rail
    for pad in (pa_vdd, na_vdd):
        sheet.box("Metal1", pad.left, VDD_RAIL[1], pad.right, pad.top)

    # n halves side by side, p halves joined under them on Metal2
    sheet.box("Metal1", na_mid.left, na_mid.bottom, nb_mid.right, na_mid.top)
    join_y = VDD_RAIL[1] + 1.2
    for pad in (pa_mid, pb_mid):
        x = pad.center().x
        sheet.via("Metal1", "Metal2", x, pad.center().y)
        vbar(sheet, "Metal2", x, join_y, pad.center().y)
    hbar(sheet, "Metal2", pa_mid.center().x - 0.15, pb_mid.center().x + 0.15, join_y)

    # outputs down on Metal3, across on Metal4
    outputs = []
    for pad, down_to in zip((nb_out, pb_out), out_net_y):
        x = pad.center().x
        sheet.via("Metal1", "Metal3", x, pad.center().y)
        vbar(sheet, "Metal3", x, down_to, pad.center().y)
        sheet.via("Metal3", "Metal4", x, down_to)
        outputs.append(x)
    return outputs


def draw():
    sheet = kit.Sheet("baseband")

    # draw the rails and substrate ties
    sheet.box("Metal1", LEFT, VSS_RAIL[0], RIGHT, VSS_RAIL[1])
    sheet.box("Metal1", LEFT, VDD_RAIL[0], RIGHT, VDD_RAIL[1])
    for x in (-3.5, 5.0, 15.0, 26.5, 36.0, 46.0, 56.0, 71.0, 86.0, 96.0, 106.0, 114.0):
        sheet.place("tap", x, VSS_RAIL[0])
    sheet.box("Metal1", SPINE[0], VSS_RAIL[0], SPINE[1], 58.5)

    # stack the mirror rows: threshold diode around its copy, tail diode between its copies
    pair1_right = PAIR1_X + PITCH * 5 + 2.68
    o1n_x, o1p_x = pair1_right + 2.0, pair1_right + 3.0
    tail_x = PAIR1_X - 3.5
    pair2_right = PAIR2_X + PITCH * 3 + 2.68
    tail2_x, outn_x, outp_x = pair2_right + 1.0, pair2_right + 2.0, pair2_right + 3.0
    y = 2.0
    gate_tops, routes, tap_rows, en_contacts, ith_drains = {}, {}, [], [], []
    for left_name, right_name, gate, role, switch in (
            ("xthd1_a", "xthd1_b", "ith", "diode", None), ("xthd2_a", "xthd2_b", "ith", "diode", None),
            ("xth_a", "xth_b", "ith", "o1p", "xsw_th"),
            ("xthd3_a", "xthd3_b", "ith", "diode", None), ("xthd4_a", "xthd4_b", "ith", "diode", None),
            ("xtail2_a", "xtail2_b", "ib", "tail2", "xsw_tail2"), ("xtaild_a", "xtaild_b", "ib", "diode", None),
            ("xtail_a", "xtail_b", "ib", "tail", "xsw_tail")):
        first, _, middle, contact_y = mirror_row(sheet, y, left_name, right_name, gate, switch)
        if role == "o1p":
            drain_out(sheet, first, middle, o1p_x)
        elif role == "tail2":
            drain_out(sheet, first, middle, tail2_x)
        elif role == "tail":
            drain_out(sheet, first, middle, tail_x)
        elif gate == "ith":
            drain_in(sheet, first, middle, ITH_DRAIN_X)
            ith_drains.append(middle)
        else:
            drain_in(sheet, first, middle, IB_DRAIN_X)
            routes["ib"] = middle
        if contact_y is not None:
            en_contacts.append(contact_y)
        gate_tops[gate] = y + first.activ.height() + 0.3
        routes[role] = middle
        tap_rows.append(middle)
        y += first.activ.height() + 2.2

    # tie the substrate on both sides of the mirror rows
    for middle in tap_rows:
        sheet.place("tap", -1.3, middle - 0.53)
        sheet.via("Metal1", "Metal4", -0.8, middle)
        sheet.place("tap", 24.4, middle - 0.53)
        sheet.box("Metal1", SPINE[1] - 0.1, middle - 0.3, 24.6, middle + 0.3)
    sheet.via("Metal1", "Metal4", -0.8, -0.5)
    vbar(sheet, "Metal4", -0.8, -0.5, tap_rows[-1])

    # fold the PTAT stack into three rows, links alternating right and left
    first, second, middle, _ = mirror_row(sheet, y, "xthn1", "xthn2", "ib", to_ground=False)
    drain_out(sheet, first, middle, o1n_x)
    right_link = second.strips[1]
    y += first.activ.height() + 2.2
    first, second, _, contact_y = mirror_row(sheet, y, "xthn4", "xthn3", "ib", "xsw_thn", to_ground=False)
    stretch(sheet, second.strips[1], right_link.top)
    left_link = first.strips[0]
    en_contacts.append(contact_y)
    y += first.activ.height() + 2.2
    first, second, _, _ = mirror_row(sheet, y, "xthn5", "xthn6", "ib")
    stretch(sheet, first.strips[0], left_link.top)
    gate_tops["ib"] = y + first.activ.height() + 0.3

    # run the gate spines down to the hold switches and the ports on below them
    holds(sheet)
    vbar(sheet, "Metal2", ITH_SPINE, HOLD_VIAS[1], gate_tops["ith"])
    vbar(sheet, "Metal3", IB_SPINE, HOLD_VIAS[1], gate_tops["ib"])
    vbar(sheet, "Metal2", ITH_SPINE, BOTTOM, HOLD_VIAS[0])
    vbar(sheet, "Metal3", IB_SPINE, BOTTOM, HOLD_VIAS[0])

    # join the threshold diodes' drains and bring them to the ith hold
    vbar(sheet, "Metal3", ITH_DRAIN_X, HOLD_VIAS[0], max(ith_drains))
    hbar(sheet, "Metal3", ITH_SPINE - 0.15, ITH_DRAIN_X + 0.15, HOLD_VIAS[0])

    # bring the tail diode's drain down beside them to the ib port
    vbar(sheet, "Metal3", IB_DRAIN_X, IB_JOIN_Y, routes["ib"])
    hbar(sheet, "Metal3", IB_SPINE - 0.15, IB_DRAIN_X + 0.15, IB_JOIN_Y)

    # run en up the mirror gap through every branch switch's gate
    vbar(sheet, "Metal2", EN_X, BOTTOM, max(en_contacts))

    # first pair ABBA over BAAB between dummies; a is xpairp (inp, o1n), b is xpairn (inn, o1p)
    inp_x, inn_x = PAIR1_X - 1.5, PAIR1_X - 2.5
    rows = ([None, "xpairp_a", "xpairn_a", "xpairn_b", "xpairp_b", None],
            [None, "xpairn_c", "xpairp_c", "xpairp_d", "xpairn_d", None])
    roles = {name: ("a" if name.startswith("xpairp") else "b") for row in rows for name in row if name}
    buses, tracks = quad(sheet, PAIR1_X, rows, roles, (pair1_right + 1.0, o1n_x, o1p_x),
                         {"a": inp_x, "b": inn_x})
    vbar(sheet, "Metal3", inp_x, BOTTOM, tracks["upper"]["a"])
    vbar(sheet, "Metal3", inn_x, BOTTOM, tracks["upper"]["b"])
    tail_bus = buses["lower"]["tail"]
    hbar(sheet, "Metal2", tail_x - 0.2, PAIR1_X + PITCH, tail_bus, 0.4)
    sheet.via("Metal2", "Metal3", tail_x, tail_bus)
    vbar(sheet, "Metal3", tail_x, tail_bus, routes["tail"])

    # second pair AB over BA; a is xpair2p (o1p, outn), b is xpair2n (o1n, outp)
    rows = ([None, "xpair2p_a", "xpair2n_a", None], [None, "xpair2n_b", "xpair2p_b", None])
    roles = {name: ("a" if name.startswith("xpair2p") else "b") for row in rows for name in row if name}
    buses2, tracks2 = quad(sheet, PAIR2_X, rows, roles, (tail2_x, outn_x, outp_x),
                           {"a": o1p_x, "b": o1n_x})

    # place the loads, outputs down to Metal4 above the pair tracks
    o1n_load, o1p_load = loads(sheet, 10.0, ("xloadp_a", "xloadn_a", "xloadn_b", "xloadp_b"), (66.0, 66.6))
    outn_load, outp_load = loads(sheet, 66.0, ("xload2p_a", "xload2n_a", "xload2n_b", "xload2p_b"), (66.0, 66.6))
    hbar(sheet, "Metal4", o1n_load - 0.15, o1n_x + 0.15, 66.0)
    hbar(sheet, "Metal4", o1p_load - 0.15, o1p_x + 0.15, 66.6)
    hbar(sheet, "Metal4", outn_x - 0.15, outn_load + 0.15, 66.0)
    hbar(sheet, "Metal4", outp_x - 0.15, outp_load + 0.15, 66.6)
    for x, y_end in ((o1n_x, 66.0), (o1p_x, 66.6), (outn_x, 66.0), (outp_x, 66.6)):
        sheet.via("Metal3", "Metal4", x, y_end)

    # run the stage verticals through every route that lands on them
    vbar(sheet, "Metal3", o1n_x, tracks2["lower"]["b"], 66.0)
    vbar(sheet, "Metal3", o1p_x, tracks2["lower"]["a"], 66.6)
    vbar(sheet, "Metal3", tail2_x, buses2["lower"]["tail"], routes["tail2"])
    vbar(sheet, "Metal3", outn_x, buses2["lower"]["a"], 66.0)
    vbar(sheet, "Metal3", outp_x, 5.5, 66.6)

    # place the hold capacitors, bottom plates down to ground, top plates out on Metal4
    island_x = 100.0
    for name, y, island_y in (("xholdp", 8.0, 5.5), ("xholdn", 26.0, 40.5)):
        hold = sheet.place(name, 90.0, y)
        sheet.cap(hold, island_x, island_y, "Metal4")
    sheet.box("Metal5", 91.0, -0.8, 92.0, 26.0)
    sheet.via("Metal1", "Metal5", 91.5, -0.5, 2, 1)
    sheet.via("Metal3", "Metal4", outp_x, 5.5)
    sheet.via("Metal3", "Metal4", outn_x, 40.5)
    hbar(sheet, "Metal4", outp_x - 0.15, RIGHT, 5.5)
    hbar(sheet, "Metal4", outn_x - 0.15, RIGHT, 40.5)

    # label the ports on the cell's edge: inputs, bias pins and en at the bottom, outputs on the right
    sheet.label("inp", "Metal3", inp_x - 0.15, BOTTOM, inp_x + 0.15, BOTTOM + 0.5)
    sheet.label("inn", "Metal3", inn_x - 0.15, BOTTOM, inn_x + 0.15, BOTTOM + 0.5)
    sheet.label("ib", "Metal3", IB_SPINE - 0.15, BOTTOM, IB_SPINE + 0.15, BOTTOM + 0.5)
    sheet.label("ith", "Metal2", ITH_SPINE - 0.15, BOTTOM, ITH_SPINE + 0.15, BOTTOM + 0.5)
    sheet.label("en", "Metal2", EN_X - 0.15, BOTTOM, EN_X + 0.15, BOTTOM + 0.5)
    sheet.label("outp", "Metal4", RIGHT - 0.5, 5.35, RIGHT, 5.65)
    sheet.label("outn", "Metal4", RIGHT - 0.5, 40.35, RIGHT, 40.65)
    sheet.label("vdd", "Metal1", LEFT, VDD_RAIL[0], LEFT + 1.0, VDD_RAIL[1])
    sheet.label("vss", "Metal1", LEFT, VSS_RAIL[0], LEFT + 1.0, VSS_RAIL[1])
    return sheet


if __name__ == "__main__":
    kit.main(draw)
