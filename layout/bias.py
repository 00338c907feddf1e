# Lithe-Wake bias layout

import kit

GAP = 0.3
LEFT = -2.0
PITCH = 1.0
GROUND = -2.0

# Metal2 channel tracks, bottom to top: NMOS nets first, PMOS nets last, so that no NMOS
# strip reaching up passes a PMOS strip reaching down in the same column, and the enable net
# on top, just under the well. Nets in one slot share its height side by side, the leftmost
# first; the port tracks end at the switches under the PMOS drains, which leaves room behind
# them for the long drain nets. The inverted enable takes the gap between the ib_det pin and
# ref_d, five tracks above the held mirror gates.
TRACKS = [("ref_g",), ("const_c",), ("det_m1", "ptat_c"), ("det_c", "det_m2", "wid_m"), ("iref",),
          ("ptat_d",), ("const_d",), ("wid_d",), ("ib_buf", "const_dd"), ("ib_bb", "ptat_dd"),
          ("ib_lna",), ("ib_det", "enb", "ref_d"), ("ib_th",), ("en",)]

# Strong-inversion row, left to right: the reference, constant and detector units
# common-centroid between dummies, with the short cascodes and their branch switches at the
# ends, then the reference hold and the two matched branch switches beside the Widlar
# cascodes they serve. Each entry gives the instance, its gate net, the side its gate is
# strapped on and the net of each strip (None goes to vss). xn_det_cas is taller than the
# units and reaches into the channel, so its gate is strapped below, clear of the first tracks.
STRONG = [
    ("xsw_det", "en", "top", ["det_c", "det_s"]),
    ("xn_det_cas", "iref", "bottom", ["det_s", "ib_det"]),
    ("dummy", None, "bottom", [None, None]),
    ("xn_det_hi", "ref_g", "top", ["det_m1", "det_c"]),
    ("xn_const_a", "ref_g", "top", [None, "const_c"]),
    ("xn_ref_a", "ref_g", "top", [None, "ref_d"]),
    ("xn_det_mid", "ref_g", "top", ["det_m2", "det_m1"]),
    ("xn_ref_b", "ref_g", "top", [None, "ref_d"]),
    ("xn_const_b", "ref_g", "top", [None, "const_c"]),
    ("xn_det_lo", "ref_g", "top", [None, "det_m2"]),
    ("dummy", None, "bottom", [None, None]),
    ("xsw_ptat", "en", "top", ["ptat_c", "ptat_s2"]),
    ("xn_ptat_cas", "iref", "top", ["ptat_s2", "ptat_dd"]),
    ("xhold_ref", "en", "top", ["ref_g", "ref_d"]),
    ("xsw_ref", "en", "top", ["ref_d", "ref_s"]),
    ("xsw_const", "en", "top", ["const_c", "const_s"]),
]

# The strong-row dummies keep the unit's width and spacing with a short channel, because
# only the diffusion and poly edges they present to the end units matter for matching.
STRONG_DUMMY = "nmos w=4u l=2u ng=1"

# Widlar row: the 40 um cascodes, then the two diode units centred among the four array
# units between dummies. Gates are joined by a Metal1 bar over the row, and the Metal2
# tracks cross the full-height strips, which take their vias in place.
WIDLAR = [
    ("xn_ref_cas", "iref", ["ref_s", "iref"]),
    ("xn_const_cas", "iref", ["const_s", "const_dd"]),
    ("dummy", None, [None, None]),
    ("xn_ptat1", "wid_g", ["ptat_s", "ptat_c"]),
    ("xn_wid_hi", "wid_g", ["wid_m", "wid_d"]),
    ("xn_ptat2", "wid_g", ["ptat_s", "ptat_c"]),
    ("xn_ptat3", "wid_g", ["ptat_s", "ptat_c"]),
    ("xn_wid_lo", "wid_g", [None, "wid_m"]),
    ("xn_ptat4", "wid_g", ["ptat_s", "ptat_c"]),
    ("dummy", None, [None, None]),
]
WIDLAR_DUMMY = "nmos w=40u l=1u ng=1"

# Substrate ties: a 1 um column on each side of the Widlar row, whose 40 um devices are too tall
# for ties above and below them to reach their middles within LU.b's 20 um, set this far from
# the diffusion beside them; and a tie above each strong-row unit and dummy, 1 um above the row,
# whose reach covers the channel switches under the well. Those ties sit on a Metal2 vss bar
# that the dummies' grounded strips rise to.
TIE_GAP = 0.5
TIE_RISE = 1.0
TIE_COLUMN = "ptap1 w=1u l=40u"

# Metal2 links across the bottom rows, at these heights, from each cascode's source to its
# branch switch. xsw_ref and xsw_const are alike, side by side, each linked from its right
# strip to its own cascode.
LINKS = {"det_s": 0.5, "ptat_s2": 2.0, "ref_s": 1.25, "const_s": 2.75}

# PMOS row between dummies: PTAT mirror, then constant mirror (None goes to vdd)
PMOS = [
    ("dummy_ptat", None, [None, None]),
    ("xp_bb", "ptat_d", [None, "bb_f"]),
    ("xp_ptat", "ptat_d", [None, "ptat_dd", None]),
    ("xp_buf", "ptat_d", [None, "buf_f", None]),
    ("xp_lna_ptat", "ptat_d", [None, "lna_f"]),
    ("xp_lna_const", "const_d", [None, "lna_f"]),
    ("xp_const", "const_d", [None, "const_dd", None]),
    ("xp_feed", "const_d", [None, "wid_f", None]),
    ("xp_th_hi", "const_d", [None, "th_m"]),
    ("xp_th", "const_d", ["th_m", "th_f"]),
    ("dummy_const", None, [None, None]),
]
PMOS_DUMMIES = {"dummy_ptat": "pmos w=8u l=4u ng=1", "dummy_const": "pmos w=12u l=4u ng=1"}

# NMOS switches in the top of the channel, each under the first PMOS drain on its net, with
# its gate contacted on the enable track: instance, drain net, net of its far strip. Drains
# that two PMOS devices share are joined on a Metal1 lane just under the well.
CHANNEL = [("xhold_ptat", "ptat_dd", "ptat_d"), ("xhold_const", "const_dd", "const_d"),
           ("xsw_wid", "wid_f", "wid_d"), ("xsw_th", "th_f", "ib_th")]
LANE_DROP = 1.5

# PMOS branch switches laid on their side in the same place, each in a well reaching down
# from the row's and ending under its drain: instance, drain net, port net. The inverter's
# drains meet above the enable track, clear of the row's gate straps, and drop to enb's track.
BRANCH = [("xsw_bb", "bb_f", "ib_bb"), ("xsw_buf", "buf_f", "ib_buf"), ("xsw_lna", "lna_f", "ib_lna")]
PORT_OFFSET = 0.51
JOIN_RISE = 0.8

# ports: net, edge, layer
PORTS = [("iref", "left", "Metal2"), ("ib_det", "left", "Metal2"), ("ib_buf", "left", "Metal2"),
         ("ib_bb", "left", "Metal2"), ("ib_lna", "left", "Metal2"), ("ib_th", "left", "Metal2"),
         ("en", "left", "Metal2")]


class Router:
    """Metal2 tracks across the channel, reached by Metal1 strips and Metal3 stubs."""

    def __init__(self, sheet, bottom):
        self.sheet = sheet
        self.y = {net: bottom + PITCH * index for index, nets in enumerate(TRACKS) for net in nets}
        self.top = bottom + PITCH * (len(TRACKS) - 1)
        self.span = {}
        self.verticals = {"Metal1": [], "Metal3": []}

    def reach(self, net, x):
        left, right = self.span.get(net, (x, x))
        self.span[net] = (min(left, x), max(right, x))

    def vertical(self, layer, net, x1, x2, y1, y2):
        box = (x1, min(y1, y2), x2, max(y1, y2))
        for other_net, other in self.verticals[layer]:
            if other_net != net and box[0] < other[2] + 0.2 and other[0] < box[2] + 0.2 \
                    and box[1] < other[3] + 0.2 and other[1] < box[3] + 0.2:
                raise kit.SizeError(f"{layer} of {net} runs into {other_net} at x = {x1:.2f}")
        self.verticals[layer].append((net, box))
        self.sheet.box(layer, *box)

    def strip(self, net, strip, y_from):
        """Run a device strip on Metal1 to its net's track, unless it crosses it already, and drop a via there."""
        y = self.y[net]
        x = strip.center().x
        if not strip.bottom + 0.3 < y < strip.top - 0.3:
            self.vertical("Metal1", net, strip.left, strip.right, y_from, y + (0.2 if y > y_from else -0.2))
        self.sheet.via("Metal1", "Metal2", x, y)
        self.reach(net, x)

    def stub(self, net, x, y_from, bottom="Metal1"):
        """Lift a contact on Metal3 to its net's track."""
        y = self.y[net]
        self.sheet.via(bottom, "Metal3", x, y_from)
        self.vertical("Metal3", net, x - 0.1, x + 0.1, y_from, y)
        self.sheet.via("Metal2", "Metal3", x, y)
        self.reach(net, x)

    def draw(self, left_edge):
        ports = {port for port, _, _ in PORTS}
        for nets in TRACKS:
            placed = [net for net in nets if net in self.span]
            for net, after in zip(placed, placed[1:]):
                if self.span[net][1] + 1.0 > self.span[after][0]:
                    raise kit.SizeError(f"tracks of {net} and {after} overlap")
            for net in placed:
                left, right = self.span[net]
                if net in ports:
                    if net != placed[0]:
                        raise kit.SizeError(f"port {net} is not the first net on its track")
                    left = left_edge
                y = self.y[net]
                self.sheet.box("Metal2", left - 0.2, y - 0.2, right + 0.2, y + 0.2)


def place_row(sheet, entries, x, y, dummy_size):
    """Place a row of devices left to right; returns the devices and the next free x."""
    placed = []
    for entry in entries:
        name = entry[0]
        if name.startswith("dummy"):
            size = dummy_size[name] if isinstance(dummy_size, dict) else dummy_size
            device = sheet.dummy(size, x, y)
        else:
            device = sheet.place(name, x, y)
        placed.append((entry, device))
        x = device.activ.right + GAP + 0.4
    return placed, x


def gate_bar(sheet, devices, diode=None):
    """Contact each top gate strap and join them in one Metal1 bar above the row; returns the bar."""
    contacts = [sheet.strap(device, "top") for device in devices]
    top = devices[0].activ.top
    left = min(x for x, _ in contacts) - 0.13
    right = max(x for x, _ in contacts) + 0.13
    if diode is not None:
        right = max(right, diode.right)
        sheet.run([diode], top + 0.95)
    sheet.box("Metal1", left, top + 0.65, right, top + 0.95)
    for x, y in contacts:
        sheet.box("Metal1", x - 0.13, y, x + 0.13, top + 0.95)
    return kit.db.DBox(left, top + 0.65, right, top + 0.95)


def place_switch(sheet, name, x, y, edge="top"):
    """Place a switch with its right strip centred on x and its diffusion's top or bottom edge at y."""
    kind, params = kit.parse(sheet.size(name))
    variant = sheet.layout.create_cell(kind, "SG13_dev", params)
    shape = kit.Device(sheet.layout, variant, kit.db.DTrans())
    edge_y = shape.activ.top if edge == "top" else shape.activ.bottom
    return sheet.place(name, x - shape.strips[-1].center().x, y - edge_y)


def place_turned(sheet, name, right, top):
    """Place a device turned a quarter, its gate along x, with its diffusion's top right corner at (right, top)."""
    kind, params = kit.parse(sheet.size(name))
    variant = sheet.layout.create_cell(kind, "SG13_dev", params)
    shape = kit.Device(sheet.layout, variant, kit.db.DTrans(1, False, 0, 0))
    return sheet.place(name, right - shape.activ.right, top - shape.activ.top, rotation=1)


def side_gate(sheet, device):
    """Contact a turned device's gate left of its diffusion; returns the contact."""
    channel, finger = device.activ, device.fingers[0]
    x = channel.left - 0.35
    y = finger.center().y
    sheet.box("GatPoly", x, finger.bottom, channel.left, finger.top)
    sheet.via("GatPoly", "Metal1", x, y)
    return x, y


def draw():
    sheet = kit.Sheet("bias")

    # place the strong-inversion row on the ground rail
    strong, _ = place_row(sheet, STRONG, 0.6, 0.0, STRONG_DUMMY)
    row_top = max(device.activ.top for (name, *_), device in strong if name != "xn_det_cas")
    router = Router(sheet, row_top + 2.5)

    # place the PMOS row above the channel, its well clear of the switches under the enable track
    pmos_y = router.top + 2.0
    pmos, pmos_right = place_row(sheet, PMOS, 2.0, pmos_y, PMOS_DUMMIES)
    rail_y = max(device.activ.top for _, device in pmos) + 2.0
    nwell_right = pmos_right + 0.6

    # place the Widlar row right of both, on the same ground rail, between its tie columns
    def tie_column(x):
        column = sheet.place(TIE_COLUMN, x, 0.0)
        strap = column.pads[0]
        sheet.box("Metal1", strap.left, GROUND + 0.9, strap.right, strap.bottom + 0.1)
        return column.activ.right

    left_column_right = tie_column(max(strong[-1][1].activ.right + TIE_GAP, nwell_right + 0.5))
    widlar, _ = place_row(sheet, WIDLAR, left_column_right + TIE_GAP, 0.0, WIDLAR_DUMMY)
    right_column_right = tie_column(widlar[-1][1].activ.right + TIE_GAP)

    # draw the ground rail with substrate ties, the capacitors 1 um right of the tie column
    cap_x = right_column_right + 1.0
    cell_right = cap_x + 11.0
    sheet.box("Metal1", LEFT - 0.2, GROUND, cell_right, GROUND + 1.0)
    for tap_x in range(0, int(cell_right) - 1, 8):
        sheet.place("tap", tap_x + 1.0, GROUND)

    # wire the strong row, sources of ground devices down to the rail
    for (name, gate, side, nets), device in strong:
        channel = device.activ
        for strip, net in zip(device.strips, nets):
            if net is None:
                sheet.box("Metal1", strip.left, GROUND + 0.9, strip.right, channel.bottom + 0.1)
            elif net not in LINKS:
                router.strip(net, strip, channel.top - 0.1)
        gate_x, gate_y = sheet.strap(device, side)
        if gate is None:
            sheet.box("Metal1", gate_x - 0.13, GROUND + 0.9, gate_x + 0.13, gate_y)
        else:
            router.stub(gate, gate_x, gate_y)

    # Tie the substrate above each strong-row unit and dummy, on a Metal2 bar between the row
    # and the first track. Each dummy's right strip rises to the bar and grounds it.
    tie_y = row_top + TIE_RISE
    bar_y = tie_y + 0.5
    tied = [(name, device) for (name, gate, side, nets), device in strong
            if name == "dummy" or gate == "ref_g"]
    for name, device in tied:
        sheet.place("tap", device.activ.center().x - 0.5, tie_y)
        sheet.via("Metal1", "Metal2", device.activ.center().x, bar_y)
        if name == "dummy":
            ground = device.strips[-1]
            sheet.box("Metal1", ground.left, ground.top - 0.1, ground.right, bar_y + 0.2)
            sheet.via("Metal1", "Metal2", ground.center().x, bar_y)
    bar_left = tied[0][1].activ.center().x
    bar_right = tied[-1][1].strips[-1].center().x
    sheet.box("Metal2", bar_left - 0.2, bar_y - 0.2, bar_right + 0.2, bar_y + 0.2)

    # wire the Widlar row strips in place, ground strips down to the rail
    for (name, gate, nets), device in widlar:
        channel = device.activ
        for strip, net in zip(device.strips, nets):
            if net is None:
                sheet.box("Metal1", strip.left, GROUND + 0.9, strip.right, channel.bottom + 0.1)
            elif net != "ptat_s" and net not in LINKS:
                router.strip(net, strip, channel.bottom)
        if gate is None:
            gate_x, gate_y = sheet.strap(device, "bottom")
            sheet.box("Metal1", gate_x - 0.13, GROUND + 0.9, gate_x + 0.13, gate_y)

    # link each cascode's source to its branch switch
    bottom_rows = [(entry[-1], device) for entry, device in strong + widlar]
    for net, link_y in LINKS.items():
        ends = [strip.center().x for nets, device in bottom_rows
                for strip, strip_net in zip(device.strips, nets) if strip_net == net]
        for link_x in ends:
            sheet.via("Metal1", "Metal2", link_x, link_y)
        sheet.box("Metal2", min(ends) - 0.2, link_y - 0.2, max(ends) + 0.2, link_y + 0.2)

    # join the cascode gates on the reference drain, and the Widlar gates in a bar of their own
    devices = {name: device for (name, *_), device in widlar}
    gate_bar(sheet, [devices["xn_ref_cas"], devices["xn_const_cas"]], devices["xn_ref_cas"].strips[1])
    units = [device for (name, gate, _), device in widlar if gate == "wid_g"]
    bar = gate_bar(sheet, units)

    # Hold the Widlar gates from above their bar, over the diode's drain. The drain comes up
    # on Metal2 across the bar, so that wid_g meets no diffusion but the hold's.
    diode = devices["xn_wid_hi"].strips[1]
    diode_x = diode.center().x
    hold = place_switch(sheet, "xhold_wid", diode_x, bar.top + 0.3, edge="bottom")
    gate_side, drain_side = hold.strips
    sheet.box("Metal1", gate_side.left, bar.bottom, gate_side.right, gate_side.bottom + 0.1)
    sheet.via("Metal1", "Metal2", diode_x, diode.top - 0.4)
    sheet.via("Metal1", "Metal2", diode_x, drain_side.center().y)
    sheet.box("Metal2", diode_x - 0.2, diode.top - 0.6, diode_x + 0.2, drain_side.center().y + 0.2)
    router.stub("en", *sheet.strap(hold, "top"))

    # The hold sits over 40 um from the rail's substrate ties, past LU.b's 20 um, so it gets a
    # tie of its own on the Widlar row's first dummy, grounded through the dummy's source strip.
    dummy = next(device for (name, *_), device in widlar if name == "dummy")
    sheet.place("tap", dummy.activ.left, bar.top + 0.3)
    ground = dummy.strips[0]
    sheet.box("Metal1", ground.left, ground.top - 0.1, ground.right, bar.top + 0.4)

    # draw the supply rail, well and well ties over the PMOS row
    sheet.box("Metal1", LEFT - 0.2, rail_y, pmos_right + 1.0, rail_y + 1.0)
    well_bottom = pmos_y - 1.2
    sheet.box("NWell", 0.8, well_bottom, nwell_right, rail_y + 1.3)
    for tap_x in range(2, int(pmos_right) - 1, 8):
        sheet.place("well_tap", tap_x + 0.5, rail_y)

    # wire the PMOS strips, sources up to the rail
    drains = {}
    for (name, gate, nets), device in pmos:
        channel = device.activ
        for strip, net in zip(device.strips, nets):
            if net is None:
                sheet.box("Metal1", strip.left, channel.top - 0.1, strip.right, rail_y + 0.1)
            else:
                drains.setdefault(net, []).append(strip)
        if gate is None:
            gate_x, gate_y = sheet.strap(device, "top")
            sheet.box("Metal1", gate_x - 0.13, gate_y, gate_x + 0.13, rail_y + 0.1)
        else:
            gate_x, gate_y = sheet.strap(device, "bottom")
            router.stub(gate, gate_x, gate_y)

    # join shared drains on the lane under the well
    lane_y = pmos_y - LANE_DROP
    for net, strips in drains.items():
        if len(strips) > 1:
            for strip in strips:
                router.vertical("Metal1", net, strip.left, strip.right, pmos_y + 0.1, lane_y)
            sheet.box("Metal1", strips[0].left, lane_y, strips[-1].right, lane_y + 0.3)

    # place each channel switch under its drain, its gate contacted on the enable track
    enable_y = router.y["en"]
    for name, net, far_net in CHANNEL:
        drain = drains[net][0]
        switch = place_switch(sheet, name, drain.center().x, enable_y - 0.3)
        far, near = switch.strips
        router.vertical("Metal1", net, drain.left, drain.right, pmos_y + 0.1, near.top)
        router.strip(far_net, far, far.top)
        if net in router.y:
            router.strip(net, near, near.top)
        gate_x, gate_y = sheet.strap(switch, "top")
        sheet.via("Metal1", "Metal2", gate_x, gate_y)
        router.reach("en", gate_x)

    # lay each branch switch under its drain, its far strip down to its port track
    for name, net, port in BRANCH:
        drain = drains[net][0]
        switch = place_turned(sheet, name, drain.right + 0.1, enable_y - 0.3)
        channel = switch.activ
        far, near = sorted(switch.strips, key=lambda box: box.bottom)
        sheet.box("NWell", channel.left - 0.31, channel.bottom - 0.31, channel.right + 0.31, well_bottom)
        router.vertical("Metal1", net, drain.left, drain.right, pmos_y + 0.1, near.top)
        port_x = drain.center().x - PORT_OFFSET
        router.vertical("Metal1", port, port_x - 0.08, port_x + 0.08, far.top, router.y[port] - 0.2)
        sheet.via("Metal1", "Metal2", port_x, router.y[port])
        router.reach(port, port_x)
        gate_x, gate_y = side_gate(sheet, switch)
        router.vertical("Metal1", "enb", gate_x - 0.13, gate_x + 0.13, gate_y + 0.08, router.y["enb"] - 0.2)
        sheet.via("Metal1", "Metal2", gate_x, router.y["enb"])
        router.reach("enb", gate_x)

    # lay the Widlar resistor along the top, above the supply rail
    resistor_y = rail_y + 2.0
    resistor = sheet.place("xr_ptat", LEFT + 60.6, resistor_y, rotation=1)
    ground_end, ptat_end = sorted(resistor.pads, key=lambda box: box.left)

    # Run its ground end down to the rail on Metal3 clear of the port pins, so that a via
    # dropped on a pin from above can never land on ground.
    if ground_end.center().x - 0.2 < LEFT + 1.0:
        raise kit.SizeError("the resistor's ground strap runs over the port pins")
    ground_x = ground_end.center().x
    sheet.via("Metal1", "Metal3", ground_x, ground_end.center().y)
    router.vertical("Metal3", "vss", ground_x - 0.1, ground_x + 0.1, ground_end.center().y, GROUND + 0.5)
    sheet.via("Metal1", "Metal3", ground_x, GROUND + 0.5)

    # join its other end to the array sources on Metal2 across the row top
    source_y = ptat_end.center().y
    sheet.via("Metal1", "Metal2", ptat_end.center().x, source_y)
    sources = [strip for (name, gate, nets), device in widlar
               for strip, net in zip(device.strips, nets) if net == "ptat_s"]
    for strip in sources:
        sheet.via("Metal1", "Metal2", strip.center().x, source_y)
    sheet.box("Metal2", ptat_end.center().x - 0.2, source_y - 0.2, sources[-1].center().x + 0.2, source_y + 0.2)

    # Invert en at the left edge, under the first dummy's vdd strip and beside the resistor's
    # vss strap, the NMOS just clear of the PMOS's well and both gates on one poly strap.
    tie = pmos[0][1].strips[0]
    inverter_p = place_switch(sheet, "xinv_p", tie.center().x, enable_y - 0.3)
    inverter_n = place_switch(sheet, "xinv_n", inverter_p.activ.left - 0.8, enable_y - 0.3)
    sheet.box("NWell", inverter_p.activ.left - 0.31, inverter_p.activ.bottom - 0.31,
              inverter_p.activ.right + 0.31, well_bottom)
    gate_x, gate_y = sheet.strap(inverter_n, "top")
    sheet.box("GatPoly", inverter_n.fingers[-1].left, gate_y - 0.2, inverter_p.fingers[-1].right, gate_y + 0.2)
    sheet.via("Metal1", "Metal2", gate_x, gate_y)

    # tie the sources to the straps and join the drains over the enable track
    ground, low = inverter_n.strips
    high, supply = inverter_p.strips
    join_y = enable_y + JOIN_RISE
    sheet.box("Metal1", supply.left, supply.top - 0.1, supply.right, tie.bottom + 0.1)
    sheet.box("Metal1", ground.left, ground.top - 0.1, ground.right, join_y)
    sheet.box("Metal1", ground_x - 0.15, join_y - 0.3, ground.right, join_y)
    sheet.via("Metal1", "Metal3", ground_x, join_y - 0.15)
    for strip in (low, high):
        sheet.box("Metal1", strip.left, strip.top - 0.1, strip.right, join_y + 0.2)
    sheet.box("Metal1", low.left, join_y - 0.1, high.right, join_y + 0.2)

    # run the join past the ib_det pin and drop it to enb's track
    join_x = (low.right + high.left) / 2
    drop_x = router.span["ib_det"][1] + 1.2
    sheet.via("Metal1", "Metal2", join_x, join_y)
    sheet.via("Metal1", "Metal2", drop_x, join_y)
    sheet.box("Metal2", join_x - 0.2, join_y - 0.2, drop_x + 0.2, join_y + 0.2)
    router.vertical("Metal1", "enb", drop_x - 0.13, drop_x + 0.13, join_y + 0.2, router.y["enb"] - 0.2)
    sheet.via("Metal1", "Metal2", drop_x, router.y["enb"])
    router.reach("enb", drop_x)

    # stack the decoupling MIMs right of the Widlar row, top plates to their tracks
    for name, net, cap_y, island_x in (("xc_ptat", "ptat_d", router.y["ptat_d"] - 13.0, cap_x + 2.5),
                                       ("xc_const", "const_d", router.y["const_d"] + 3.0, cap_x + 6.5)):
        decouple = sheet.place(name, cap_x + 0.6, cap_y)
        sheet.cap(decouple, island_x, router.y[net], "Metal2")
        router.reach(net, island_x)

    # tie the lower plates together and across the Widlar row to the supply rail on Metal5
    plate_x = cap_x + 9.0
    sheet.box("Metal5", plate_x - 0.5, router.y["ptat_d"] - 13.0, plate_x + 0.5, rail_y + 1.0)
    sheet.box("Metal5", pmos_right, rail_y, plate_x + 0.5, rail_y + 1.0)
    sheet.via("Metal1", "Metal5", pmos_right + 0.5, rail_y + 0.5)

    # draw the tracks, with the ports run out to the left edge
    router.draw(LEFT)

    # label the ports on the cell edge
    for net, _, layer in PORTS:
        y = router.y[net]
        sheet.label(net, layer, LEFT - 0.2, y - 0.2, LEFT + 0.8, y + 0.2)
    sheet.label("vss", "Metal1", LEFT - 0.2, GROUND, LEFT + 0.8, GROUND + 1.0)
    sheet.label("vdd", "Metal1", LEFT - 0.2, rail_y, LEFT + 0.8, rail_y + 1.0)
    return sheet


if __name__ == "__main__":
    kit.main(draw)
