# Lithe-Wake bias layout

import kit

GAP = 1.5
LEFT = -2.0
PITCH = 1.0

# channel tracks on Metal2, bottom to top: NMOS nets first, PMOS nets last, so that no
# NMOS strip reaches up past a PMOS strip reaching down in the same column
TRACKS = ["ref_g", "ptat_s", "ptat_c", "const_c", "ib_det", "det_m1", "det_m2", "iref",
          "ptat_d", "const_d", "ib_buf", "ib_bb", "ib_lna", "th_m", "ib_th"]

# NMOS row, left to right: cascodes, then the matched units between dummies with the
# 8:1 array centred on the reference; each strip's net, sources first (None goes to vss)
NMOS = [
    ("xn_ref_cas", "iref", ["ref_g", "iref"] * 3),
    ("xn_const_cas", "iref", ["const_c", "const_d"] * 3),
    ("dummy", None, [None, None]),
    ("xn_const", "ref_g", [None, "const_c", None, "const_c", None]),
    *[(f"xn_ptat{unit}", "ref_g", ["ptat_s", "ptat_c", "ptat_s"]) for unit in (1, 2, 3, 4)],
    ("xn_ref", "ref_g", [None, "ref_g", None]),
    *[(f"xn_ptat{unit}", "ref_g", ["ptat_s", "ptat_c", "ptat_s"]) for unit in (5, 6, 7, 8)],
    ("xn_det", "ref_g", ["det_m1", "ib_det"]),
    ("xn_det_mid", "ref_g", ["det_m2", "det_m1"]),
    ("xn_det_lo", "ref_g", [None, "det_m2"]),
    ("dummy", None, [None, None]),
    ("xn_ptat_cas", "iref", ["ptat_c", "ptat_d", "ptat_c"]),
]
NMOS_DUMMY = "nmos w=40u l=4u ng=1"

# PMOS row between dummies: PTAT mirror, then constant mirror (None goes to vdd)
PMOS = [
    ("dummy_ptat", None, [None, None]),
    ("xp_bb", "ptat_d", [None, "ib_bb"]),
    ("xp_ptat", "ptat_d", [None, "ptat_d", None]),
    ("xp_buf", "ptat_d", [None, "ib_buf", None]),
    ("xp_lna_ptat", "ptat_d", [None, "ib_lna"]),
    ("xp_lna_const", "const_d", [None, "ib_lna"]),
    ("xp_const", "const_d", [None, "const_d", None, "const_d", None]),
    ("xp_th_hi", "const_d", [None, "th_m"]),
    ("xp_th", "const_d", ["th_m", "ib_th"]),
    ("dummy_const", None, [None, None]),
]
PMOS_DUMMIES = {"dummy_ptat": "pmos w=8u l=4u ng=1", "dummy_const": "pmos w=12u l=4u ng=1"}

# ports: net, edge, layer
PORTS = [("iref", "left", "Metal2"), ("ib_det", "left", "Metal2"), ("ib_buf", "left", "Metal2"),
         ("ib_bb", "left", "Metal2"), ("ib_lna", "left", "Metal2"), ("ib_th", "left", "Metal2")]


class Router:
    """Metal2 tracks across the channel, reached by Metal1 strips and Metal3 stubs."""

    def __init__(self, sheet, bottom):
        self.sheet = sheet
        self.y = {net: bottom + PITCH * index for index, net in enumerate(TRACKS)}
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
        """Run a device strip on Metal1 to its net's track and drop a via there."""
        y = self.y[net]
        x = strip.center().x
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
        for net, (left, right) in self.span.items():
            y = self.y[net]
            if any(port == net for port, _, _ in PORTS):
                left = left_edge
            self.sheet.box("Metal2", left - 0.2, y - 0.2, right + 0.2, y + 0.2)


def draw():
    sheet = kit.Sheet("bias")

    # place the NMOS row on a ground rail with substrate ties
    x = 0.0
    nmos = []
    for name, gate, nets in NMOS:
        device = sheet.dummy(NMOS_DUMMY, x, 0.0) if name == "dummy" else sheet.place(name, x, 0.0)
        nmos.append((name, gate, nets, device))
        x = device.activ.right + GAP + 0.4
    nmos_right = x
    row_top = max(device.activ.top for *_, device in nmos)
    router = Router(sheet, row_top + 2.5)
    sheet.box("Metal1", LEFT - 0.2, -3.5, nmos_right, -2.5)
    for tap_x in range(0, int(nmos_right) - 1, 8):
        sheet.place("tap", tap_x + 1.0, -3.5)

    # wire the NMOS strips, sources of ground devices down to the rail
    for name, gate, nets, device in nmos:
        channel = device.activ
        for strip, net in zip(device.strips, nets):
            if net is None:
                sheet.box("Metal1", strip.left, -2.6, strip.right, channel.bottom + 0.1)
            else:
                router.strip(net, strip, channel.top - 0.1)
        if gate is None:
            # tie the dummy gate down to the rail
            gate_x, gate_y = sheet.strap(device, "bottom")
            sheet.box("Metal1", gate_x - 0.13, -2.6, gate_x + 0.13, gate_y)
        else:
            gate_x, gate_y = sheet.strap(device, "top")
            router.stub(gate, gate_x, gate_y)

    # place the PMOS row above the channel, sources up to the supply rail
    pmos_y = router.y[TRACKS[-1]] + 3.0
    x = 2.0
    pmos = []
    for name, gate, nets in PMOS:
        if name in PMOS_DUMMIES:
            device = sheet.dummy(PMOS_DUMMIES[name], x, pmos_y)
        else:
            device = sheet.place(name, x, pmos_y)
        pmos.append((name, gate, nets, device))
        x = device.activ.right + GAP + 0.4
    pmos_right = x
    rail_y = max(device.activ.top for *_, device in pmos) + 2.0
    sheet.box("Metal1", LEFT - 0.2, rail_y, pmos_right + 1.0, rail_y + 1.0)
    sheet.box("NWell", 0.8, pmos_y - 1.2, pmos_right + 0.6, rail_y + 1.3)
    for tap_x in range(2, int(pmos_right) - 1, 8):
        sheet.place("well_tap", tap_x + 0.5, rail_y)

    # wire the PMOS strips, drains down to the channel
    for name, gate, nets, device in pmos:
        channel = device.activ
        for strip, net in zip(device.strips, nets):
            if net is None:
                sheet.box("Metal1", strip.left, channel.top - 0.1, strip.right, rail_y + 0.1)
            else:
                router.strip(net, strip, channel.bottom + 0.1)
        if gate is None:
            gate_x, gate_y = sheet.strap(device, "top")
            sheet.box("Metal1", gate_x - 0.13, gate_y, gate_x + 0.13, rail_y + 0.1)
        else:
            gate_x, gate_y = sheet.strap(device, "bottom")
            router.stub(gate, gate_x, gate_y)

    # hang the Widlar resistor right of the NMOS row, ground end on the rail
    resistor = sheet.place("xr_ptat", nmos_right + 1.0, 0.5)
    ground_end, ptat_end = sorted(resistor.pads, key=lambda box: box.bottom)
    sheet.box("Metal1", ground_end.left, -3.5, ground_end.right, ground_end.top)
    sheet.box("Metal1", nmos_right - 0.5, -3.5, ground_end.right, -2.5)
    router.strip("ptat_s", ptat_end, ptat_end.bottom)

    # place the decoupling MIMs right of the PMOS row, lower plates to the supply rail
    cap_x = max(pmos_right, nmos_right + 5.0) + 2.0
    cap_y = router.y[TRACKS[-1]] + 4.0
    for index, (name, net) in enumerate((("xc_ptat", "ptat_d"), ("xc_const", "const_d"))):
        x = cap_x + 14.0 * index
        decouple = sheet.place(name, x, cap_y)
        island_x = x + 2.0 + 6.0 * index
        sheet.cap(decouple, island_x, router.y[net], "Metal2")
        router.reach(net, island_x)
        sheet.box("Metal5", x + 4.5, cap_y + 10.0, x + 5.5, rail_y + 1.0)
        sheet.via("Metal1", "Metal5", x + 5.0, rail_y + 0.5)
        sheet.box("Metal1", pmos_right, rail_y, x + 5.6, rail_y + 1.0)

    # draw the tracks, with the ports run out to the left edge
    router.draw(LEFT)

    # label the ports on the cell edge
    for net, _, layer in PORTS:
        y = router.y[net]
        sheet.label(net, layer, LEFT - 0.2, y - 0.2, LEFT + 0.8, y + 0.2)
    sheet.label("vss", "Metal1", LEFT - 0.2, -3.5, LEFT + 0.8, -2.5)
    sheet.label("vdd", "Metal1", LEFT - 0.2, rail_y, LEFT + 0.8, rail_y + 1.0)
    return sheet


if __name__ == "__main__":
    kit.main(draw)
