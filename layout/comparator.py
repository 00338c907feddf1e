# Lithe-Wake comparator layout

import klayout.db as db

import kit

GAP = 1.0
LANE = 0.8
STUB = 0.75
TRUNK = 1.0
LANE_END = 1.0

# nets of the right half that differ from the left half's
MIRROR = {"inp": "inn", "di1": "di2", "pi1": "pi2", "op": "on", "opb": "onb", "q": "qb",
          "nab1": "nab2", "rxb": "qdm", "stop1": "stop1", "stop2": "stop2"}
MIRROR.update({value: key for key, value in MIRROR.items()})

# The latch outputs cross over in the channel above the latch PMOS. Their lanes lie side by
# side between the supplies, so that each sees the same neighbours; ck2 next to one of them
# gave 1.3 fF more clock coupling on that side and 2 mV of offset.
LANE_ORDER = {2: ["vdd", "op", "on", "vss"]}

# The comparator is placed to the right of the baseband, whose outputs leave its right edge, so
# both inputs leave this cell's left edge. Their lanes run side by side at the bottom, between a
# vss shield and the vss lane and below the lower ends of the clock trunks, so they cross no clock
# wire. Both span the same length, because inp runs on past its own gate to the x of xinn's gate.
INPUTS = ("inp", "inn")
INPUT_ORDER = ["inp", "inn", "vss"]


class Part:
    """A kit device in its own frame: gate strap and odd strips up, even strips down."""

    def __init__(self, sheet, name, gate=None, even=None, odd=None, flip=False):
        self.sheet = sheet
        self.name = name
        self.gate, self.even, self.odd = gate, even, odd
        self.flip = flip
        kind, params = kit.parse(sheet.size(name))
        self.variant = sheet.layout.create_cell(kind, "SG13_dev", params)
        local = kit.Device(sheet.layout, self.variant, db.DTrans())
        self.tap = kind in ("ptap1", "ntap1")
        body = db.DBox()
        for box in local.boxes("Activ"):
            body += box
        self.body = body
        self.nwell = local.boxes("NWell")
        if self.tap:
            self.left, self.right = body.left, body.right
            self.bottom, self.top = body.bottom, body.top
        else:
            self.strips = local.strips
            self.fingers = local.fingers
            self.left, self.right = body.left - 0.46, body.right + 0.05
            self.bottom, self.top = body.bottom - 0.75, body.top + 1.05

    @property
    def width(self):
        return self.right - self.left

    def reach(self):
        """Extent above and below the body centre once flipped."""
        centre = self.body.center().y
        up, down = self.top - centre, centre - self.bottom
        return (down, up) if self.flip else (up, down)

    def put(self, x, y, mirror):
        """Set the transform: extent's left edge at x (inner edge when mirrored), body centre at y."""
        centre = self.body.center().y
        origin_x = x + self.right if mirror else x - self.left
        origin_y = y + centre if self.flip else y - centre
        rotation, reflect = {(False, False): (0, False), (False, True): (0, True),
                             (True, False): (2, True), (True, True): (2, False)}[(mirror, self.flip)]
        self.trans = db.DTrans(rotation, reflect, origin_x, origin_y)

    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(x1, y1, x2, y2).transformed(self.trans)
        self.sheet.box(layer, box.left, box.bottom, box.right, box.top)

    def via(self, bottom, top, x, y):
        point = self.trans * db.DPoint(x, y)
        self.sheet.via(bottom, top, point.x, point.y)

    def pin(self, net, x, y, direction):
        point = self.trans * db.DPoint(x, y)
        return net, point.x, point.y, -direction if self.flip else direction

    def wells(self):
        return [box.transformed(self.trans) for box in self.nwell]

    def wire(self, draw=True):
        """Draw the part, strap its gate and join its strips; return the pins, each with the way
        (up 1, down -1) to its channel."""
        body = self.body
        if draw:
            self.sheet.cell.insert(db.DCellInstArray(self.variant.cell_index(), self.trans))
            if self.name in self.sheet.sizes:
                self.sheet.placed.add(self.name)
        if self.tap:
            centre = body.center()
            if draw:
                self.via("Metal1", "Metal2", centre.x, centre.y)
            return [self.pin(self.gate, centre.x, centre.y, -1)]

        gate_x, gate_y = body.left - 0.26, body.top + 0.30
        odd, even = self.strips[1::2], self.strips[0::2]
        odd_x = odd[len(odd) // 2].center().x
        even_x = even[len(even) // 2].center().x
        if draw:
            # strap the gate fingers above the body
            self.box("GatPoly", gate_x - 0.15, body.top + 0.10, self.fingers[-1].right, body.top + 0.50)
            self.via("GatPoly", "Metal1", gate_x, gate_y)
            self.box("Metal1", gate_x - 0.13, gate_y - 0.2, gate_x + 0.13, gate_y + 0.2)
            self.via("Metal1", "Metal2", gate_x, gate_y)

            # join odd strips above the strap, even strips below the body
            for strip in odd:
                self.box("Metal1", strip.left, strip.bottom, strip.right, body.top + 1.0)
            self.box("Metal1", odd[0].left, body.top + 0.70, odd[-1].right, body.top + 1.0)
            self.via("Metal1", "Metal2", odd_x, body.top + 0.85)
            for strip in even:
                self.box("Metal1", strip.left, body.bottom - 0.70, strip.right, strip.top)
            self.box("Metal1", even[0].left, body.bottom - 0.70, even[-1].right, body.bottom - 0.40)
            self.via("Metal1", "Metal2", even_x, body.bottom - 0.55)
        return [self.pin(self.gate, gate_x, gate_y, 1), self.pin(self.odd, odd_x, body.top + 0.85, 1),
                self.pin(self.even, even_x, body.bottom - 0.55, -1)]


def mirrored(nets):
    return tuple(MIRROR.get(net, net) for net in nets)


def rows(sheet):
    """Rows from the bottom: kind, centre parts, left and right pairs from the centre out (taps last),
    left-only parts."""
    def part(name, gate, even, odd, flip):
        return Part(sheet, name, gate, even, odd, flip)

    def pair(left, right, gate, even, odd, flip):
        right_nets = mirrored((gate, even, odd))
        return part(left, gate, even, odd, flip), part(right, *right_nets, flip)

    def dummy(size, flip):
        return (Part(sheet, size, "vss", "vss", "vss", flip), Part(sheet, size, "vss", "vss", "vss", flip))

    def taps(kind, net, flip):
        return (Part(sheet, kind, net, flip=flip), Part(sheet, kind, net, flip=flip))

    return [
        # preamplifier pair between dummies, tail switches in the middle
        ("nmos", [part("xtail", "ev", "stop1", "tail", True)],
         [(part("xstop1", "opb", "stop2", "stop1", False), part("xstop2", "onb", "stop2", "tsrc", False)),
          pair("xinp", "xinn", "inp", "di1", "tail", True),
          dummy("nmos w=8u l=1u ng=1", True),
          taps("tap", "vss", False)], []),

        # latch input pair, precharge, cross-coupled PMOS and the output inverter PMOS
        ("pmos", [part("xtail2", "ck2", "ptail", "vdd", True)],
         [pair("xin2p", "xin2n", "di1", "ptail", "pi1", True),
          pair("xlatp1", "xlatp2", "on", "pi1", "op", False),
          pair("xrst3", "xrst4", "ev", "vdd", "di1", True),
          pair("xbpp1", "xbop1", "op", "vdd", "opb", False),
          taps("well_tap", "vdd", False)], []),

        # latch NMOS, resets and the first output inverter NMOS
        ("nmos", [part("xtail1", "vdd", "vss", "tsrc", True)],
         [pair("xlatn1", "xlatn2", "on", "vss", "op", True),
          pair("xrst1", "xrst2", "ck2", "vss", "op", True),
          pair("xrst5", "xrst6", "ck2", "vss", "pi1", True),
          pair("xbpn1", "xbon1", "op", "vss", "opb", True),
          taps("tap", "vss", False)], []),

        # SR latch PMOS, rx stages and the clock stages between the two en pull-ups
        ("pmos", [part("xckq2", "en", "vdd", "ck2", False),
                  part("xckp2", "ck1", "vdd", "ck2", False), part("xckp1", "clk", "vdd", "ck1", False),
                  part("xckp3", "ck2", "vdd", "ev", False),
                  part("xpb3", "en", "vdd", "qb", False)],
         [pair("xpa1", "xpb1", "opb", "vdd", "q", False),
          pair("xpa2", "xpb2", "qb", "vdd", "q", False),
          (part("xrxp1", "q", "vdd", "rxb", False), part("xdmp", "qb", "vdd", "qdm", False)),
          taps("well_tap", "vdd", True)], [part("xrxp2", "rxb", "vdd", "rx", False)]),

        # SR latch NMOS, rx stages and the clock stages between the two en series devices
        ("nmos", [part("xcke2", "en", "ckm", "vss", True),
                  part("xckn2", "ck1", "ckm", "ck2", True), part("xckn1", "clk", "vss", "ck1", True),
                  part("xckn3", "ck2", "vss", "ev", True),
                  part("xnb3", "en", "vss", "nab3", True)],
         [pair("xna1", "xnb1", "opb", "nab1", "q", True),
          (part("xna2", "qb", "nab1", "vss", True), part("xnb2", "q", "nab2", "nab3", True)),
          (part("xrxn1", "q", "vss", "rxb", True), part("xdmn", "qb", "vss", "qdm", True)),
          taps("tap", "vss", True)], [part("xrxn2", "rxb", "vss", "rx", True)]),
    ]


def lanes(channel_nets, below):
    """Lane of each net in one channel: lowest first, left-edge packing, a net whose stub rises
    beside another net's falling stub kept below it. Mirror nets that do not overlap share a
    lane, so the lanes stay symmetric about the centre line."""
    units = {}
    for net, (left, right) in channel_nets.items():
        partner = MIRROR.get(net, net)
        if partner != net and partner in channel_nets and net not in below.get(partner, ()) \
                and partner not in below.get(net, ()):
            other = channel_nets[partner]
            if right + LANE_END < other[0] or other[1] + LANE_END < left:
                key = tuple(sorted((net, partner)))
                units[key] = (min(left, other[0]), max(right, other[1]))
                continue
        units[(net,)] = (left, right)
    unit_of = {net: key for key in units for net in key}
    after = {key: {unit_of[other] for net in key for other in below.get(net, ())} for key in units}

    lane_of = {}
    placed = set()
    lane = 0
    while len(placed) < len(units):
        ready = [key for key in units if key not in placed and after[key] <= placed]
        if not ready:
            raise RuntimeError(f"cyclic lane order among {sorted(set(units) - placed)}")
        ready.sort(key=lambda key: units[key][0])
        end = None
        done = []
        for key in ready:
            left, right = units[key]
            if end is None or left > end + LANE_END:
                for net in key:
                    lane_of[net] = lane
                end = right
                done.append(key)
        placed.update(done)
        lane += 1
    return lane_of, lane


def snap(value):
    return round(value / 0.005) * 0.005


def trunk_place(wanted, taken, span, pair=False):
    """Nearest free trunk position to wanted (and its mirror image when pair is set)."""
    wanted = snap(wanted)
    for step in range(200):
        x = wanted + (step + 1) // 2 * 0.5 * (1 if step % 2 else -1)
        spots = (x, -x) if pair else (x,)
        if pair and abs(x) < TRUNK:
            continue
        if all(abs(spot - other) >= TRUNK or span[1] < low or span[0] > high
               for spot in spots for other, low, high in taken):
            return x
    raise RuntimeError(f"no trunk position near {wanted}")


def draw():
    sheet = kit.Sheet("comparator")
    layout = rows(sheet)

    # place each row's parts in x, symmetric about the centre line
    placed = []
    half = 0.0
    for kind, centre, pairs, extra in layout:
        width = sum(part.width for part in centre) + GAP * (len(centre) - 1)
        x = -width / 2
        columns = []
        for part in centre:
            columns.append((part, x, False))
            x += part.width + GAP
        inner = width / 2 + GAP
        for left, right in pairs[:-1]:
            columns.append((left, -inner - left.width, False))
            columns.append((right, inner, True))
            inner += max(left.width, right.width) + GAP
        for part in extra:
            columns.append((part, -inner - part.width, False))
            inner += part.width + GAP
        # Substrate ties sit right beside the row's outermost NMOS, so that LU.b's 20 um reach
        # from a tie covers the row's centre; well ties line up with the widest row below.
        left, right = pairs[-1]
        if kind == "pmos":
            inner = max(inner, half)
        columns.append((left, -inner - left.width, False))
        columns.append((right, inner, True))
        inner += left.width + GAP
        half = max(half, inner)
        placed.append((kind, columns))

    # find each pin's channel: channel k lies below row k
    pins = []
    for index, (kind, columns) in enumerate(placed):
        for part, x, mirror in columns:
            part.put(x, 0.0, mirror)
            for net, px, _, direction in part.wire(draw=False):
                pins.append((net, px, index + 1 if direction > 0 else index, direction))
    count = len(placed) + 1
    channels = {}
    for net, px, channel, direction in pins:
        channels.setdefault(net, set()).add(channel)

    # run supplies at both sides, the clock to the top edge, other nets on trunks between channels
    edge = half + 0.5
    trunks = {"vdd": [-edge, edge], "vss": [-edge - TRUNK, edge + TRUNK]}
    spans = {"vdd": (min(channels["vdd"]), count), "vss": (-1, max(channels["vss"]))}
    taken = [(x, -1, count) for net in trunks for x in trunks[net]]
    clock = [px for net, px, _, _ in pins if net == "clk"]
    spans["clk"] = (min(channels["clk"]), count)
    trunks["clk"] = [trunk_place(sum(clock) / len(clock), taken, spans["clk"])]
    taken.append((trunks["clk"][0], *spans["clk"]))
    for net in sorted(channels):
        if net in trunks or len(channels[net]) < 2:
            continue
        partner = MIRROR.get(net, net)
        span = (min(channels[net]), max(channels[net]))
        xs = [px for name, px, _, _ in pins if name == net]
        wanted = sum(xs) / len(xs)
        if partner != net and partner in trunks:
            continue
        # Give ev and ck2 a trunk on each side, because one trunk beside a latch node
        # couples the clock into one half only.
        if net in ("ev", "ck2"):
            x = trunk_place(abs(wanted) + TRUNK, taken, span, pair=True)
            trunks[net], spans[net] = [x, -x], span
            taken += [(x, *span), (-x, *span)]
        elif partner != net and channels.get(partner) == channels[net]:
            x = trunk_place(abs(wanted) * (1 if wanted > 0 else -1), taken, span, pair=True)
            trunks[net], trunks[partner] = [x], [-x]
            spans[net] = spans[partner] = span
            taken += [(x, *span), (-x, *span)]
        else:
            x = trunk_place(wanted, taken, span)
            trunks[net], spans[net] = [x], span
            taken.append((x, *span))

    # run en to the top edge as clk, after the other trunks so that it moves none of them
    enable = [px for net, px, _, _ in pins if net == "en"]
    spans["en"] = (min(channels["en"]), count)
    trunks["en"] = [trunk_place(sum(enable) / len(enable), taken, spans["en"])]
    taken.append((trunks["en"][0], *spans["en"]))

    # span each net's lane in each channel over its stubs, trunks and port edge
    left_edge, right_edge = -edge - TRUNK - 0.1, edge + TRUNK + 0.1
    ports = {"inp": left_edge, "inn": left_edge, "rx": left_edge}
    input_channel = min(channels["inp"])
    order = []
    for channel in range(count):
        extents = {}
        for net, px, where, _ in pins:
            if where == channel:
                low, high = extents.get(net, (px, px))
                extents[net] = (min(low, px), max(high, px))
        for net in list(extents):
            low, high = extents[net]
            for x in trunks.get(net, []):
                low, high = min(low, x), max(high, x)
            if net in ports:
                low, high = min(low, ports[net]), max(high, ports[net])
            extents[net] = (low, high)

        # run both input lanes over one span
        if channel == input_channel:
            span = (min(extents[net][0] for net in INPUTS), max(extents[net][1] for net in INPUTS))
            for net in INPUTS:
                extents[net] = span

        below = {}
        for net, px, where, direction in pins:
            if where != channel or direction < 0:
                continue
            for other, ox, other_where, other_direction in pins:
                if other_where == channel and other_direction < 0 and other != net and abs(px - ox) < STUB:
                    below.setdefault(other, set()).add(net)
        chain = INPUT_ORDER if channel == input_channel else LANE_ORDER.get(channel, [])
        for lower, upper in zip(chain, chain[1:]):
            below.setdefault(upper, set()).add(lower)
        for net in extents:
            if chain and net not in chain:
                below.setdefault(net, set()).add(chain[-1])
        lane_of, used = lanes(extents, below)
        order.append((extents, lane_of, used))

    # stack channels and rows from the bottom, above the input shield
    shield_y = LANE
    y = shield_y
    lane_y = []
    row_y = []
    for index in range(count):
        extents, lane_of, used = order[index]
        lane_y.append({net: y + LANE * (lane + 1) for net, lane in lane_of.items()})
        y += LANE * (used + 1)
        if index < len(placed):
            columns = placed[index][1]
            down = max(part.reach()[1] for part, _, _ in columns)
            up = max(part.reach()[0] for part, _, _ in columns)
            row_y.append(snap(y + 0.4 + down))
            y += 0.8 + down + up
    top = y

    # draw the parts and their wells
    stubs = {}
    for index, (kind, columns) in enumerate(placed):
        wells = db.DBox()
        for part, x, mirror in columns:
            part.put(x, row_y[index], mirror)
            for net, px, py, direction in part.wire():
                channel = index + 1 if direction > 0 else index
                stubs.setdefault((channel, net), []).append((px, py))
            for box in part.wells():
                wells += box
        if kind == "pmos":
            sheet.box("NWell", wells.left, wells.bottom, wells.right, wells.top)

    # drop each stub to its lane, one via for stubs of a net that lie close together
    for (channel, net), points in stubs.items():
        ly = lane_y[channel][net]
        points.sort()
        for px, py in points:
            sheet.box("Metal2", px - 0.1, min(py, ly) - 0.1, px + 0.1, max(py, ly) + 0.1)
        clusters = [[points[0]]]
        for point in points[1:]:
            if point[0] - clusters[-1][-1][0] < STUB:
                clusters[-1].append(point)
            else:
                clusters.append([point])
        for cluster in clusters:
            sheet.via("Metal2", "Metal3", cluster[0][0], ly)
            for (x1, y1), (x2, y2) in zip(cluster, cluster[1:]):
                low = max(min(y1, ly), min(y2, ly))
                high = min(max(y1, ly), max(y2, ly))
                sheet.box("Metal2", x1 - 0.1, min(low, ly - 0.1), x2 + 0.1, max(high, ly + 0.1))

    # draw lanes and trunks
    for channel, (extents, lane_of, used) in enumerate(order):
        for net, (low, high) in extents.items():
            ly = lane_y[channel][net]
            sheet.box("Metal3", low - 0.1, ly - 0.1, high + 0.1, ly + 0.1)
            for x in trunks.get(net, []):
                sheet.via("Metal3", "Metal4", x, ly)

    # shield the input lanes from below, tied to both vss trunks
    sheet.box("Metal3", left_edge - 0.1, shield_y - 0.1, right_edge + 0.1, shield_y + 0.1)
    for x in trunks["vss"]:
        sheet.via("Metal3", "Metal4", x, shield_y)

    for net, xs in trunks.items():
        low, high = spans[net]
        bottom = 0.0 if low < 0 else lane_y[low][net]
        upper = top if high >= count else lane_y[high][net]
        for x in xs:
            sheet.box("Metal4", x - 0.1, bottom, x + 0.1, upper)

    # label the ports: inp, inn and rx on Metal3 lanes at the left edge, clk, en and supplies on Metal4 trunks
    for net, x in ports.items():
        channel = min(channels[net])
        ly = lane_y[channel][net]
        start = x if x < 0 else x - 0.5
        sheet.label(net, "Metal3", start, ly - 0.1, start + 0.5, ly + 0.1)
    sheet.label("clk", "Metal4", trunks["clk"][0] - 0.1, top - 0.5, trunks["clk"][0] + 0.1, top)
    sheet.label("en", "Metal4", trunks["en"][0] - 0.1, top - 0.5, trunks["en"][0] + 0.1, top)
    sheet.label("vdd", "Metal4", -edge - 0.1, top - 0.5, -edge + 0.1, top)
    sheet.label("vss", "Metal4", -edge - TRUNK - 0.1, 0.0, -edge - TRUNK + 0.1, 0.5)
    return sheet


if __name__ == "__main__":
    kit.main(draw)
