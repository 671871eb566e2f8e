# eisprobe front-end layout
import os
import pya

OUT = os.environ.get("EIS_GDS_DIR", "build/gds")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIAS = ["v1", "v2", "v3", "v4"]
LABEL_PURPOSE = 25

PITCH = 0.8
VIA = 0.19
PAD = 0.4
RISER = 0.3
ROW_GAP = 2.0
TRUNK_LEVEL = 2.0


def box(x0, y0, x1, y1):
    return pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def square(x, y, size):
    return box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class Device:
    """One PCell with its own local wiring, in a frame where the device's active starts at x = 0."""

    def __init__(self, front, name, library_cell, params):
        self.name = name
        self.front = front
        self.cell = front.layout.create_cell(library_cell, "SG13_dev", params)
        if self.cell is None:
            raise RuntimeError(f"{name}: PCell {library_cell} could not be created")
        self.shapes = []
        self.terminals = []

    def geometry(self, layer):
        index = self.front.layout.layer(*LAYERS[layer])
        region = pya.Region(self.cell.begin_shapes_rec(index))
        return sorted((shape.bbox().to_dtype(self.front.layout.dbu) for shape in region.merged().each()),
                      key=lambda item: (item.left, item.bottom))

    def add(self, layer, shape):
        self.shapes.append((layer, shape))

    def terminal(self, net, x, y, level):
        self.terminals.append((net, pya.DPoint(x, y), level))

    def bbox(self):
        result = self.cell.dbbox()
        for _, shape in self.shapes:
            result += shape
        return result


def mos(front, name, kind, w, l, ng, drain, gate, source, drain_end=False, drain_level=None):
    device = Device(front, name, kind, {"w": w, "l": l, "ng": str(ng)})
    active = device.geometry("activ")[0]
    stripes = device.geometry("m1")
    fingers = device.geometry("poly")
    top, bottom = active.top, active.bottom

    # Join the gate fingers with a poly bar above the active
    bar_bottom, bar_top = top + 0.35, top + 0.65
    for finger in fingers:
        device.add("poly", box(finger.left, finger.top - 0.01, finger.right, bar_bottom + 0.01))
    left, right = fingers[0].left, fingers[-1].right
    if right - left < 0.5:
        middle = (left + right) / 2
        left, right = middle - 0.25, middle + 0.25
    device.add("poly", box(left, bar_bottom, right, bar_top))
    count = max(1, int((right - left - 0.14 + 0.2) / 0.4))
    start = (left + right) / 2 - (count - 1) * 0.2
    for index in range(count):
        device.add("cont", square(start + index * 0.4, (bar_bottom + bar_top) / 2, 0.16))

    # Lay out the riser columns over a footprint wide enough for three
    span_left, span_right = active.left, active.right
    if span_right - span_left < 2 * PITCH + 0.6:
        middle = (span_left + span_right) / 2
        span_left, span_right = middle - PITCH - 0.3, middle + PITCH + 0.3
    gate_x, drain_x, source_x = span_left + 0.3, (span_left + span_right) / 2, span_right - 0.3
    if drain_end:
        drain_x = source_x - PITCH

    # Strap the gate on Metal1
    gate_y = (bar_bottom + bar_top) / 2
    device.add("m1", box(min(left, gate_x - PAD / 2), bar_bottom + 0.02, max(right, gate_x + PAD / 2), bar_top - 0.02))
    device.terminal(gate, gate_x, gate_y, 1)

    # Join the sources below the active on Metal1
    sources, drains = stripes[0::2], stripes[1::2]
    source_y = bottom - 0.55
    for stripe in sources:
        device.add("m1", box(stripe.left, bottom - 0.75, stripe.right, stripe.bottom + 0.01))
    device.add("m1", box(min(sources[0].left, source_x - PAD / 2), bottom - 0.75,
                         max(sources[-1].right, source_x + PAD / 2), bottom - 0.35))
    device.terminal(source, source_x, source_y, 1)

    # Join the drains across the active on Metal2
    # Keep the strap on the 5 nm grid, since an odd finger width puts the middle between points
    drain_y = round((top + bottom) / 2 if drain_level is None else bottom + drain_level, 2)
    for stripe in drains:
        x = stripe.center().x
        device.add("m1", box(x - 0.125, drain_y - 0.2, x + 0.125, drain_y + 0.2))
        device.add("v1", square(x, drain_y, VIA))
    xs = [stripe.center().x for stripe in drains] + [drain_x]
    device.add("m2", box(min(xs) - 0.2, drain_y - 0.1, max(xs) + 0.2, drain_y + 0.1))
    device.terminal(drain, drain_x, drain_y, 2)
    return device


def resistor(front, name, kind, w, l, first, second):
    device = Device(front, name, kind, {"w": w, "l": l, "b": "0"})
    heads = device.geometry("m1")
    lower, upper = heads[0], heads[-1]

    # Bring each head out to its own column beside the body
    device.add("m1", box(lower.left - 0.8, lower.bottom, lower.right, lower.top))
    device.add("m1", box(upper.left, upper.bottom, upper.right + 0.8, upper.top))
    device.terminal(first, lower.left - 0.6, lower.center().y, 1)
    device.terminal(second, upper.right + 0.6, upper.center().y, 1)
    return device


def capacitor(front, name, w, l, top_net, bottom_net):
    device = Device(front, name, "cmim", {"w": w, "l": l})
    plate = device.geometry("m5")[0]
    upper_plate = device.geometry("tm1")[0]

    # Take the top plate out on TopMetal1 to its own Metal5 island above the cap
    island_y = plate.top + 1.0
    x = upper_plate.left + 0.82
    device.add("tm1", box(x - 0.82, upper_plate.top - 0.5, x + 0.82, island_y + 0.82))
    device.add("tv1", square(x, island_y, 0.42))
    device.add("m5", square(x, island_y, 0.7))
    device.terminal(top_net, x, island_y, 5)

    # Tap the bottom plate near the same edge
    device.terminal(bottom_net, plate.right - 1.0, plate.top - 0.4, 5)
    return device


def tap(front, name, kind, length, net):
    device = Device(front, name, kind, {"w": length, "l": "1u"})
    metal = device.geometry("m1")[0]
    count = max(1, min(3, int((metal.width() - 0.4) / PITCH) + 1))
    for index in range(count):
        device.terminal(net, metal.left + 0.3 + index * PITCH, metal.center().y, 1)
    return device


class Front:
    """One drawn cell: two rows of devices around a channel of Metal4 buses."""

    def __init__(self, layout, name):
        self.layout = layout
        self.top = layout.create_cell(name)
        self.rows = {"upper": [], "lower": []}
        self.wells = []
        self.trunks = {}

    def put(self, layer, shape):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def place(self, row, items):
        self.rows[row] = items

    def draw(self, buses, labels, overhead=()):
        widths, levels, y = {}, {}, 0.0
        for net, width in buses:
            if net is None:
                y += width
                continue
            widths[net] = width
            levels[net] = y + width / 2
            y += width + 0.5
        channel_top = y - 0.5
        roofed = {net for net, _ in overhead}
        trunk_points = {}
        risers = {net: [] for net in [*widths, *roofed]}
        placed = {}

        # Place each row left to right, then centre it on its axis
        for row, items in self.rows.items():
            cursor, axis = 0.0, None
            spots = []
            for item in items:
                if item == "axis":
                    axis = cursor
                    continue
                if isinstance(item, (int, float)):
                    cursor += item
                    continue
                device, mirror = item if isinstance(item, tuple) else (item, False)
                flip = pya.DTrans(pya.DTrans.M90) if mirror else pya.DTrans()
                extent = flip * device.bbox()
                if row == "upper":
                    shift_y = channel_top + ROW_GAP - extent.bottom
                else:
                    shift_y = -ROW_GAP - extent.top
                spots.append((device, pya.DTrans(cursor - extent.left, shift_y) * flip))
                cursor += extent.width()
            middle = cursor / 2 if axis is None else axis
            for device, trans in spots:
                placed[device.name] = (row, pya.DTrans(-middle, 0) * trans)

        # Draw the devices and stack each terminal up to its riser layer
        for row, items in self.rows.items():
            for item in items:
                if item == "axis" or isinstance(item, (int, float)):
                    continue
                device = item[0] if isinstance(item, tuple) else item
                _, trans = placed[device.name]
                self.top.insert(pya.DCellInstArray(device.cell.cell_index(), pya.DCplxTrans(trans)))
                for layer, shape in device.shapes:
                    self.put(layer, trans * shape)
                for net, point, level in device.terminals:
                    at = trans * point
                    chain = self.trunks.get(net, [])
                    if device.name in chain:
                        trunk_points.setdefault(net, []).append(at)
                        if device.name != chain[-1]:
                            continue
                    riser_level = 3 if row == "upper" and net not in roofed else 5
                    self.stack(at.x, at.y, level, riser_level)
                    risers[net].append((at, riser_level))

        # Join each trunk's drains on Metal2 at their common height
        for net, points in trunk_points.items():
            if len({round(at.y, 3) for at in points}) != 1:
                raise RuntimeError(f"{self.top.name}: the {net} trunk's drains are not level")
            xs = [at.x for at in points]
            self.put("m2", box(min(xs) - 0.2, points[0].y - 0.1, max(xs) + 0.2, points[0].y + 0.1))

        # Strap the overhead nets on Metal5 above the upper row, clear of the channel
        roof = max((trans * device.bbox()).top for device in self.all_devices()
                   for row, trans in [placed[device.name]] if row == "upper")
        y = roof + 1.0
        for net, width in overhead:
            if any(at.y < channel_top for at, _ in risers[net]):
                raise RuntimeError(f"{self.top.name}: overhead net {net} reaches the lower row")
            widths[net] = width
            levels[net] = y + width / 2
            y += width + 3.0

        # Find where each overhead strap runs, for the risers that must hop it
        spans = {net: (min(at.x for at, _ in risers[net]) - 0.5, max(at.x for at, _ in risers[net]) + 0.5)
                 for net in roofed}

        # Run each terminal straight to its bus
        for net, ends in risers.items():
            if not ends:
                raise RuntimeError(f"{self.top.name}: bus {net} has no terminal")
            bus_y = levels[net]
            strap = "m5" if net in roofed else "m4"
            for at, level in ends:
                metal = METALS[level - 1]
                if net in roofed:
                    self.hop(at, bus_y, [levels[other] for other in roofed
                                         if other != net and spans[other][0] <= at.x <= spans[other][1]])
                else:
                    self.put(metal, box(at.x - RISER / 2, at.y, at.x + RISER / 2, bus_y))
                if metal != strap:
                    self.put(metal, square(at.x, bus_y, PAD))
                    self.put(VIAS[3] if level == 5 else VIAS[2], square(at.x, bus_y, VIA))
            xs = [at.x for at, _ in ends]
            half = widths[net] / 2
            self.put(strap, box(min(xs) - 0.5, bus_y - half, max(xs) + 0.5, bus_y + half))
            if net in labels:
                text = pya.DText(net, pya.DTrans(pya.DVector(min(xs), bus_y)))
                self.top.shapes(self.layout.layer(LAYERS[strap][0], LABEL_PURPOSE)).insert(text)

        # Cover each well group with one n-well
        for names in self.wells:
            region = pya.DBox()
            for name in names:
                row, trans = placed[name]
                device = next(item for item in self.all_devices() if item.name == name)
                for layer in ("nwell", "activ"):
                    for shape in device.geometry(layer):
                        region += trans * shape
            self.put("nwell", region.enlarged(pya.DVector(0.4, 0.4)))

    def hop(self, at, end_y, crossings):
        """Run a Metal5 riser up to its strap, hopping over other Metal5 straps on Metal4."""
        y = at.y
        for strap_y in sorted(one for one in crossings if at.y < one < end_y):
            low, high = strap_y - 0.9, strap_y + 0.9
            self.put("m5", box(at.x - RISER / 2, y, at.x + RISER / 2, low))
            self.put("m4", box(at.x - RISER / 2, low, at.x + RISER / 2, high))
            for point in (low, high):
                self.stack(at.x, point, 4, 5)
            y = high
        self.put("m5", box(at.x - RISER / 2, y, at.x + RISER / 2, end_y))

    def all_devices(self):
        for items in self.rows.values():
            for item in items:
                if item != "axis" and not isinstance(item, (int, float)):
                    yield item[0] if isinstance(item, tuple) else item

    def stack(self, x, y, low, high):
        low, high = min(low, high), max(low, high)
        for level in range(low, high + 1):
            self.put(METALS[level - 1], square(x, y, PAD))
        for level in range(low, high):
            self.put(VIAS[level - 1], square(x, y, VIA))


def ifamp(layout):
    front = Front(layout, "eis_ifamp")

    def nmos(name, *sizes_and_nets):
        return mos(front, name, "nmos", *sizes_and_nets)

    def pmos(name, *sizes_and_nets):
        return mos(front, name, "pmos", *sizes_and_nets)

    # Power-down logic and bias
    inv_n = nmos("invpdn", "1u", "0.13u", 1, "pd_b", "pd", "vss")
    inv_p = pmos("invpdp", "2u", "0.13u", 1, "pd_b", "pd", "vdd")
    buf_n = nmos("bufpdn", "1u", "0.13u", 1, "pd_on", "pd_b", "vss")
    buf_p = pmos("bufpdp", "2u", "0.13u", 1, "pd_on", "pd_b", "vdd")
    bias_diode = nmos("biasdio", "2.5u", "4u", 1, "ib_if", "ib_if", "vss")
    bias_copy = nmos("biasmir", "2.5u", "4u", 1, "pbias", "ib_if", "vss")
    tail_diode = pmos("taildio", "2.5u", "0.5u", 1, "pbias", "pbias", "vdd")
    off_ib = nmos("offib", "1u", "0.13u", 1, "ib_if", "pd_on", "vss")
    off_pb = pmos("offpb", "1u", "0.13u", 1, "pbias", "pd_b", "vdd")
    off_1 = nmos("off1", "1u", "0.13u", 1, "tail1", "pd_on", "vss")
    off_2 = nmos("off2", "1u", "0.13u", 1, "tail2", "pd_on", "vss")

    # Tails
    tail_1 = pmos("tail1", "15u", "0.5u", 6, "tail1", "pbias", "vdd")
    tail_2 = pmos("tail2", "42.5u", "0.5u", 17, "tail2", "pbias", "vdd")

    # Input pairs, each pair split in two for a common centroid
    in1p = [pmos(f"in1p{n}", "15u", "0.5u", 2, "mid_n", "in_p", "tail1") for n in "ab"]
    in1n = [pmos(f"in1n{n}", "15u", "0.5u", 2, "mid_p", "in_n", "tail1") for n in "ab"]
    in2p = [pmos(f"in2p{n}", "21.25u", "0.5u", 2, "out_n", "mid_p", "tail2") for n in "ab"]
    in2n = [pmos(f"in2n{n}", "21.25u", "0.5u", 2, "out_p", "mid_n", "tail2") for n in "ab"]

    # Loads
    load_1p = resistor(front, "load1p", "rppd", "2u", "64u", "mid_p", "vss")
    load_1n = resistor(front, "load1n", "rppd", "2u", "64u", "mid_n", "vss")
    load_2p = resistor(front, "load2p", "rppd", "2u", "24.4u", "out_p", "vss")
    load_2n = resistor(front, "load2n", "rppd", "2u", "24.4u", "out_n", "vss")

    # Taps, one on each side of every well
    taps = {name: tap(front, "ntap" + name, "ntap1", "2.4u", net) for name, net in
            [("vdda", "vdd"), ("vddb", "vdd"), ("vddc", "vdd"), ("vddd", "vdd"),
             ("tail1a", "tail1"), ("tail1b", "tail1"), ("tail2a", "tail2"), ("tail2b", "tail2")]}
    ptaps = [tap(front, f"ptap{n}", "ptap1", "2.4u", "vss") for n in range(3)]

    front.place("upper", [
        taps["vdda"], 1.0, inv_p, 1.0, buf_p, 1.0, off_pb, 1.0, tail_diode, 1.0, tail_1, 1.0, taps["vddb"], 3.0,
        taps["tail1a"], 1.0, in1p[0], 1.0, in1n[0], 1.0, (in1n[1], True), 1.0, (in1p[1], True), 1.0, taps["tail1b"], 3.0,
        taps["tail2a"], 1.0, in2p[0], 1.0, in2n[0], 1.0, (in2n[1], True), 1.0, (in2p[1], True), 1.0, taps["tail2b"], 3.0,
        taps["vddc"], 1.0, tail_2, 1.0, taps["vddd"],
    ])
    front.wells = [
        ["ntapvdda", "invpdp", "bufpdp", "offpb", "taildio", "tail1", "ntapvddb"],
        ["ntaptail1a", "in1pa", "in1na", "in1nb", "in1pb", "ntaptail1b"],
        ["ntaptail2a", "in2pa", "in2na", "in2nb", "in2pb", "ntaptail2b"],
        ["ntapvddc", "tail2", "ntapvddd"],
    ]
    front.place("lower", [
        ptaps[0], 1.0, inv_n, 1.0, buf_n, 1.0, off_ib, 1.0, off_1, 1.0, off_2, 1.0,
        bias_diode, 1.0, bias_copy, 1.0, ptaps[1], 2.0,
        load_2p, 1.0, load_1p, 1.0, "axis", 1.0, (load_1n, True), 1.0, (load_2n, True), 1.0, ptaps[2],
    ])
    front.draw(
        [("vdd", 2.0), ("pd", 0.6), ("pd_b", 0.6), ("pd_on", 0.6), ("ib_if", 0.6), ("pbias", 0.6),
         ("tail1", 0.6), ("in_p", 0.6), ("in_n", 0.6), ("mid_p", 0.6), ("mid_n", 0.6),
         ("tail2", 0.6), ("out_p", 0.6), ("out_n", 0.6), ("vss", 2.0)],
        ["vdd", "vss", "in_p", "in_n", "pd", "ib_if", "out_p", "out_n", "mid_p", "mid_n", "tail1", "tail2"],
    )
    return front


def mixer(layout):
    front = Front(layout, "eis_mixer")

    def nmos(name, *sizes_and_nets, **options):
        return mos(front, name, "nmos", *sizes_and_nets, **options)

    def pmos(name, *sizes_and_nets, **options):
        return mos(front, name, "pmos", *sizes_and_nets, **options)

    # Control inverters
    pdn1 = nmos("pdn1", "0.5u", "0.13u", 1, "pdb", "pd", "vss")
    pdp1 = pmos("pdp1", "1u", "0.13u", 1, "pdb", "pd", "vdd")
    pdn2 = nmos("pdn2", "0.5u", "0.13u", 1, "pdi", "pdb", "vss")
    pdp2 = pmos("pdp2", "1u", "0.13u", 1, "pdi", "pdb", "vdd")
    rsn1 = nmos("rsn1", "1u", "0.13u", 1, "rsb", "rf_short", "vss")
    rsp1 = pmos("rsp1", "2u", "0.13u", 2, "rsb", "rf_short", "vdd")
    rsn2 = nmos("rsn2", "1u", "0.13u", 1, "rsi", "rsb", "vss")
    rsp2 = pmos("rsp2", "2u", "0.13u", 2, "rsi", "rsb", "vdd")

    # Input switch
    series = nmos("sser", "20u", "0.13u", 4, "ina", "rsb", "rf_in")
    shunt_a = nmos("ssha", "10u", "0.13u", 2, "ina", "rsi", "vss")
    shunt_b = nmos("sshb", "10u", "0.13u", 2, "inb", "vdd", "vss")

    # RF coupling and gate bias
    couple_a = capacitor(front, "cca1", "25.8u", "25.8u", "g1", "ina")
    couple_b = capacitor(front, "ccb1", "25.8u", "25.8u", "g2", "inb")
    gate_bias_a = resistor(front, "rba", "rhigh", "0.5u", "7.2u", "g1", "vg_rf")
    gate_bias_b = resistor(front, "rbb", "rhigh", "0.5u", "7.2u", "g2", "vg_rf")

    # Transconductor pair, two units a side and a dummy at each end
    m1 = [nmos(f"m1{n}", "16u", "0.2u", 8, "fp", "g1", "tail") for n in "ab"]
    m2 = [nmos(f"m2{n}", "16u", "0.2u", 8, "fn", "g2", "tail") for n in "ab"]
    dummies = [nmos(f"dummy{n}", "2u", "0.2u", 1, "vss", "vss", "vss") for n in "ab"]

    # Mirror tree
    cascode = nmos("mndc", "2u", "0.2u", 1, "ib_mix", "vg_rf", "ndiode")
    diode = nmos("mnd", "2u", "0.5u", 1, "ndiode", "ib_mix", "vss")
    tail = nmos("mnt", "64u", "0.5u", 32, "tail", "ib_mix", "vss")
    fold_cascode = nmos("mnc", "6u", "0.2u", 3, "pfold", "vg_rf", "nfold")
    fold_sink = nmos("mnf", "6u", "0.5u", 3, "nfold", "ib_mix", "vss")

    # Fold sources
    replica = pmos("mqr", "12u", "0.13u", 3, "pfold", "vg_lo", "pdrain")
    fold_diode = pmos("mpd", "5u", "0.25u", 1, "pdrain", "pfold", "vdd")
    # Strap the fold source drains at the height of the quad's, whose fingers are shorter
    fold_p = pmos("mf1", "35u", "0.25u", 7, "fp", "pfold", "vdd", True, drain_level=TRUNK_LEVEL)
    fold_n = pmos("mf2", "35u", "0.25u", 7, "fn", "pfold", "vdd", True, drain_level=TRUNK_LEVEL)

    # Reference coupling and LO bias
    ref_cap_p = capacitor(front, "crp", "18.3u", "18.3u", "lop", "ref_p")
    ref_cap_n = capacitor(front, "crn", "18.3u", "18.3u", "lon", "ref_n")
    lo_bias_p = resistor(front, "rlp", "rhigh", "0.5u", "7.2u", "lop", "vg_lo")
    lo_bias_n = resistor(front, "rln", "rhigh", "0.5u", "7.2u", "lon", "vg_lo")

    # Switching quad, each pair interdigitated in two units a device
    # Put the folded node on the inner diffusions, which are the smaller side of a unit
    q1 = [pmos(f"q1{n}", "8u", "0.13u", 2, "fp", "lop", "out_p", drain_level=TRUNK_LEVEL) for n in "ab"]
    q2 = [pmos(f"q2{n}", "8u", "0.13u", 2, "fp", "lon", "out_n", drain_level=TRUNK_LEVEL) for n in "ab"]
    q3 = [pmos(f"q3{n}", "8u", "0.13u", 2, "fn", "lon", "out_p", drain_level=TRUNK_LEVEL) for n in "ab"]
    q4 = [pmos(f"q4{n}", "8u", "0.13u", 2, "fn", "lop", "out_n", drain_level=TRUNK_LEVEL) for n in "ab"]

    # Loads and output capacitors
    load_p = resistor(front, "rlda", "rppd", "1u", "19.2u", "out_p", "vss")
    load_n = resistor(front, "rldb", "rppd", "1u", "19.2u", "out_n", "vss")
    out_p = [capacitor(front, f"cop{n}", "28.3u", "28.3u", "out_p", "vss") for n in "12"]
    out_n = [capacitor(front, f"con{n}", "28.3u", "28.3u", "out_n", "vss") for n in "12"]
    across_p = capacitor(front, "cd1", "22.4u", "22.4u", "out_p", "out_n")
    across_n = capacitor(front, "cd2", "22.4u", "22.4u", "out_n", "out_p")

    # Power-down pulls
    pull_bias = nmos("pdm", "1u", "0.13u", 1, "ib_mix", "pdi", "vss")
    pull_fold = pmos("pdf", "2u", "0.13u", 1, "pfold", "pdb", "vdd")
    pull_p = nmos("pdfp", "0.3u", "0.13u", 1, "fp", "pdi", "vss")
    pull_n = nmos("pdfn", "0.3u", "0.13u", 1, "fn", "pdi", "vss")

    # Taps
    ntaps = {name: tap(front, "ntap" + name, "ntap1", "2.4u", "vdd") for name in
             ["a", "b", "c", "e", "c2", "e2"]}
    ptaps = {name: tap(front, "ptap" + name, "ptap1", "2.4u", "vss") for name in
             ["a", "a2", "b", "c", "d", "e"]}

    front.place("upper", [
        ntaps["a"], 1.0, pdp1, 1.0, pdp2, 1.0, rsp1, 1.0, rsp2, 1.0, pull_fold, 1.0, replica, 1.0,
        fold_diode, 1.0, ntaps["b"], 3.0,
        ntaps["c"], 1.0, fold_p, 1.0,
        q1[0], 1.0, q2[0], 1.0, q1[1], 1.0, q2[1], 1.0, ntaps["e"], 2.0,
        ptaps["a"], 1.0, pull_p, 1.0, dummies[0], 1.0, m1[0], 1.0, m2[0], 0.5, "axis",
        0.5, (m2[1], True), 1.0, (m1[1], True), 1.0, (dummies[1], True), 1.0, (pull_n, True), 1.0,
        (ptaps["a2"], True), 2.0,
        (ntaps["e2"], True), 1.0, (q3[1], True), 1.0, (q4[1], True), 1.0, (q3[0], True), 1.0,
        (q4[0], True), 1.0, (fold_n, True), 1.0, (ntaps["c2"], True),
    ])
    front.trunks = {"fp": ["mf1", "q1a", "q2a", "q1b", "q2b"], "fn": ["mf2", "q4a", "q3a", "q4b", "q3b"]}
    front.wells = [
        ["ntapa", "pdp1", "pdp2", "rsp1", "rsp2", "pdf", "mqr", "mpd", "ntapb"],
        ["ntapc", "mf1", "q1a", "q2a", "q1b", "q2b", "ntape"],
        ["ntape2", "q3b", "q4b", "q3a", "q4a", "mf2", "ntapc2"],
    ]
    front.place("lower", [
        ptaps["b"], 1.0, pdn1, 1.0, pdn2, 1.0, rsn1, 1.0, rsn2, 1.0, pull_bias, 1.0, series, 1.0,
        shunt_a, 1.0, cascode, 1.0, diode, 1.0, ptaps["c"], 1.0, tail, 1.0, ptaps["d"], 3.0,
        (across_p, True), 3.0, (out_p[1], True), 3.0, (out_p[0], True), 3.0,
        (ref_cap_p, True), 1.0, lo_bias_p, 3.0, (couple_a, True), 1.0, gate_bias_a, 1.0, load_p, 1.0, "axis",
        1.0, (load_n, True), 1.0, (gate_bias_b, True), 1.0, couple_b, 3.0, (lo_bias_n, True), 1.0, ref_cap_n, 3.0,
        out_n[0], 3.0, out_n[1], 3.0, across_n, 3.0,
        ptaps["e"], 1.0, fold_cascode, 1.0, fold_sink, 1.0, shunt_b,
    ])
    # Space the RF and reference gate buses apart, since their load divides the coupling
    # capacitors' signal. The folded nodes run above the upper row, out of the channel,
    # because their capacitance sets the folded-node pole.
    front.draw(
        [("vss", 2.0), ("ina", 0.6), ("inb", 0.6), ("vg_rf", 0.6), (None, 1.5), ("g1", 0.3),
         (None, 1.5), ("g2", 0.3), (None, 1.5), ("rf_in", 0.6), ("ref_p", 0.6), ("ref_n", 0.6),
         ("vg_lo", 0.6), (None, 1.5), ("lop", 0.3), (None, 1.5), ("lon", 0.3), (None, 1.5),
         ("out_p", 0.6), ("out_n", 0.6), ("ndiode", 0.6), ("nfold", 0.6), ("ib_mix", 0.6),
         ("rf_short", 0.6), ("rsb", 0.6), ("rsi", 0.6), ("pd", 0.6), ("pdb", 0.6), ("pdi", 0.6),
         ("pfold", 0.6), ("pdrain", 0.6), ("tail", 0.6), ("vdd", 2.0)],
        ["vdd", "vss", "rf_in", "ref_p", "ref_n", "rf_short", "pd", "ib_mix", "vg_rf", "vg_lo",
         "out_p", "out_n", "fp", "fn", "tail", "g1", "g2"],
        overhead=[("fp", 0.3), ("fn", 0.3)],
    )
    return front


def write(layout, front):
    os.makedirs(OUT, exist_ok=True)
    path = os.path.join(OUT, front.top.name + ".gds")
    keep = pya.Layout()
    keep.dbu = layout.dbu
    keep.technology_name = layout.technology_name
    target = keep.create_cell(front.top.name)
    target.copy_tree(front.top)
    target.flatten(True)
    keep.write(path)
    print(f"wrote {path} ({front.top.dbbox().width():.1f} x {front.top.dbbox().height():.1f} um)")


for build in (ifamp, mixer):
    print(f"drawing {build.__name__}")
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    write(layout, build(layout))
