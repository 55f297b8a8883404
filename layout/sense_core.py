import os
import sys
import klayout.db as db

OUT = globals().get("out", "build/layout/sense_core.gds")  # klayout -zz -r ... -rd out=FILE.gds
PNG = globals().get("png")  # -rd png=FILE.png also plots it

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "MIM": (36, 0),
}
PIN_LAYERS = {"Metal1": ((8, 2), (8, 25)), "Metal3": ((30, 2), (30, 25))}

# DEVICES
# name, width um, length um, left net, gate net, right net, and where given the x of its active
# in um. Single fingers; a split device is two instances that LVS merges back. Matched groups are
# mirrored about their own centre.
PMOS_ROW = [
    ("go_p", 0.6, 0.13, "VDDG", "GO", "go_bar"),
    ("en_p1", 0.5, 0.13, "VDDG", "GO", "tail_bar"),
    ("en_p2", 0.5, 0.13, "tail_bar", "rep_bar", "VDDG"),
    ("rep_tail", 0.15, 1.2, "VDDG", "tail_bar", "rep_tail"),
    ("rep_in", 0.75, 0.3, "rep_tail", "VSS", "replica", 6.97),
    ("trip_p", 0.15, 0.13, "VDDG", "replica", "rep_bar"),
    ("keep", 0.3, 0.13, "replica", "rep_bar", "keep"),
    ("keep_go", 0.3, 0.13, "keep", "go_bar", "VDDG"),
    ("fire_p", 0.6, 0.13, "VDDG", "rep_bar", "fire"),
    ("fireb_p", 1.0, 0.13, "VDDG", "fire", "fire_bar"),
    ("tail", 0.5, 1.0, "VDDG", "tail_bar", "tail"),
    # input pair, common centroid A B B A between dummies
    ("in_dummy_l", 1.5, 0.3, "VDDG", "VDDG", "VDDG"),
    ("in_p_a", 1.5, 0.3, "tail", "INP", "out_p"),
    ("in_m_a", 1.5, 0.3, "tail", "INM", "out_m"),
    ("in_m_b", 1.5, 0.3, "out_m", "INM", "tail"),
    ("in_p_b", 1.5, 0.3, "out_p", "INP", "tail"),
    ("in_dummy_r", 1.5, 0.3, "VDDG", "VDDG", "VDDG"),
    ("latch_tail", 1.0, 0.13, "VDDG", "fire_bar", "latch_tail"),
    # latch inputs, common centroid between dummies
    ("latch_dummy_l", 1.0, 0.2, "VDDG", "VDDG", "VDDG"),
    ("latch_in_p_a", 1.0, 0.2, "latch_tail", "out_p", "stack_p"),
    ("latch_in_m_a", 1.0, 0.2, "latch_tail", "out_m", "stack_m"),
    ("latch_in_m_b", 1.0, 0.2, "stack_m", "out_m", "latch_tail"),
    ("latch_in_p_b", 1.0, 0.2, "stack_p", "out_p", "latch_tail"),
    ("latch_dummy_r", 1.0, 0.2, "VDDG", "VDDG", "VDDG"),
    ("latch_pp", 1.0, 0.13, "stack_p", "decide_m", "decide_p"),
    ("latch_pm", 1.0, 0.13, "decide_m", "decide_p", "stack_m"),
    ("hold_p1", 0.6, 0.13, "VDDG", "decide_m", "hold_s"),
    ("hold_p2", 0.6, 0.13, "hold_s", "hold_bar", "hold"),
    ("holdb_p1", 0.6, 0.13, "VDDG", "decide_p", "holdb_s"),
    ("holdb_p2", 0.6, 0.13, "holdb_s", "hold", "hold_bar"),
    ("q_p", 1.0, 0.13, "VDDG", "hold_bar", "Q"),
]
NMOS_ROW = [
    ("go_n", 0.3, 0.13, "VSS", "GO", "go_bar"),
    ("en_n1", 0.5, 0.13, "tail_bar", "GO", "en_mid"),
    ("en_n2", 0.5, 0.13, "en_mid", "rep_bar", "VSS"),
    ("rep_reset", 0.3, 0.13, "VSS", "go_bar", "replica", 6.97),
    ("trip_n", 0.5, 0.13, "VSS", "replica", "rep_bar", 8.38),
    ("fire_n", 0.3, 0.13, "VSS", "rep_bar", "fire", 11.98),
    ("fireb_n", 0.5, 0.13, "VSS", "fire", "fire_bar"),
    ("reset_p", 0.3, 0.13, "VSS", "go_bar", "out_p", 15.15),
    # cross-coupled loads, mirrored between dummies, gates clear of the input pair's
    ("cross_dummy_l", 0.3, 0.5, "VSS", "VSS", "VSS", 16.93),
    ("cross_p", 0.3, 0.5, "VSS", "out_m", "out_p", 18.51),
    ("cross_m", 0.3, 0.5, "out_m", "out_p", "VSS", 21.27),
    ("cross_dummy_r", 0.3, 0.5, "VSS", "VSS", "VSS", 22.85),
    ("reset_m", 0.3, 0.13, "out_m", "go_bar", "VSS", 25.3),
    ("clear_sp", 0.3, 0.13, "VSS", "fire_bar", "stack_p", 26.785),
    ("clear_p", 0.3, 0.13, "VSS", "fire_bar", "decide_p"),
    ("latch_np", 0.5, 0.13, "VSS", "decide_m", "decide_p"),
    ("latch_nm", 0.5, 0.13, "decide_m", "decide_p", "VSS"),
    ("clear_m", 0.3, 0.13, "decide_m", "fire_bar", "VSS"),
    ("clear_sm", 0.3, 0.13, "stack_m", "fire_bar", "VSS"),
    ("hold_n1", 0.3, 0.13, "VSS", "decide_m", "hold", 36.13),
    ("hold_n2", 0.3, 0.13, "hold", "hold_bar", "VSS"),
    ("holdb_n1", 0.3, 0.13, "VSS", "decide_p", "hold_bar"),
    ("holdb_n2", 0.3, 0.13, "hold_bar", "hold", "VSS"),
    ("q_n", 0.5, 0.13, "VSS", "hold_bar", "Q"),
]

# CAPACITORS
# name, side um, top plate net, bottom plate net, x of the MIM's left edge um
CAPS = [
    ("rep", 1.6, "replica", "VSS", 6.83),
    ("int_p", 3.0, "out_p", "VSS", 15.4),
    ("int_m", 3.0, "out_m", "VSS", 22.4),
    ("wake", 1.15, "hold", "VSS", 34.0),
    ("wake_bar", 1.15, "hold_bar", "VDDG", 35.0),
]

# WIRING
# Every terminal climbs on Metal2 to a Metal3 track of its channel: nsd below the nMOS row, gate
# between the rows, psd above the pMOS row. Supply terminals run on Metal1 to their rail. A net
# in more than one channel, or on a capacitor, is joined by vertical Metal4 links at the x given.
# Grounded shields fence the input tracks from the preamplifier outputs and the latch clock.
TRACKS = {
    "nsd": [
        ["go_bar", "en_mid", "rep_bar", "fire_bar", "out_m", "decide_p", "stack_m", "hold_bar"],
        ["tail_bar", "replica", "fire", "out_p", "stack_p", "decide_m", "hold", "Q"],
    ],
    "gate": [
        ["go_bar", "decide_p"],
        ["GO", "rep_bar", "fire_bar", "hold"],
        ["tail_bar", "decide_m", "hold_bar"],
        ["replica", "fire", "out_m"],
        ["VSS", "out_p"],
        [("shield_low", 17.6, 23.4)],
        ["INP"],
        ["INM"],
        [("shield_high", 17.6, 23.4)],
    ],
    "psd": [
        ["go_bar", "rep_tail", "rep_bar", "keep", "fire", "tail", "latch_tail", "hold_s", "holdb_s", "Q"],
        ["tail_bar", "replica", "fire_bar", "out_p", "stack_p", "hold"],
        ["out_m", "stack_m"],
        ["decide_p", "hold_bar"],
        ["decide_m"],
    ],
}
LINKS = [
    ("go_bar", "go_n.right", ["nsd", "gate", "psd"]),
    ("tail_bar", "en_n1.left", ["nsd", "gate", "psd"]),
    ("VSS", 5.9, ["vss", "gate"]),
    ("VSS", 18.0, ["vss", "gate:shield_low", "gate:shield_high"]),
    ("replica", "rep_reset.right", ["nsd", "gate", "psd"]),
    ("rep_bar", "trip_n.right", ["nsd", "gate", "psd"]),
    ("fire", "fire_n.right", ["nsd", "gate", "psd"]),
    ("fire_bar", "fireb_n.right", ["nsd", "gate", "psd"]),
    ("out_p", "cross_p.right", ["nsd", "gate", "psd"]),
    ("out_m", "cross_m.left", ["nsd", "gate", "psd"]),
    ("stack_p", "clear_sp.right", ["nsd", "psd"]),
    ("decide_p", "clear_p.right", ["nsd", "gate", "psd"]),
    ("decide_m", "latch_nm.left", ["nsd", "gate", "psd"]),
    ("stack_m", "clear_sm.left", ["nsd", "psd"]),
    ("hold", "hold_n2.left", ["nsd", "gate", "psd"]),
    ("hold_bar", "holdb_n2.left", ["nsd", "gate", "psd"]),
    ("Q", "q_n.right", ["nsd", "psd"]),
]

# RULES USED (nm)
GAP = 400          # active to active between devices
PITCH = 420        # Metal3 track pitch
RAIL = 1000        # supply rail width
WIDE = 820         # half of TopMetal1's least width


def fail(message):
    print(f"sense_core.py: {message}", file=sys.stderr)
    sys.exit(1)


def nm(value):
    return int(round(value * 1000))


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("sense_core")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def place(self, cell, x, y):
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))

    def label(self, layer, text, x, y, half):
        pin, name = PIN_LAYERS[layer]
        self.top.shapes(self.layout.layer(*pin)).insert(db.Box(x - half, y - half, x + half, y + half))
        self.top.shapes(self.layout.layer(*name)).insert(db.Text(text, db.Trans(x, y)))


def measure(drawing, kind, width, length):
    cell = drawing.layout.create_cell(kind, "SG13_dev", {"w": f"{width}u", "l": f"{length}u", "ng": "1"})
    activ = cell.bbox_per_layer(drawing.index["Activ"])
    poly = cell.bbox_per_layer(drawing.index["GatPoly"])
    strips = sorted({(s.bbox().left, s.bbox().right, s.bbox().bottom, s.bbox().top)
                     for s in cell.shapes(drawing.index["Metal1"]).each()})
    return cell, activ, poly, strips


# PLACEMENT
def place_row(drawing, kind, row, x_start):
    devices = []
    x = x_start
    for name, width, length, left, gate, right, *at in row:
        if at:
            if nm(at[0]) < x:
                fail(f"{name} at {at[0]} um overlaps its left neighbour")
            x = nm(at[0])
        cell, activ, poly, strips = measure(drawing, kind, width, length)
        dx = x - activ.left
        devices.append({
            "name": name, "kind": kind, "cell": cell, "dx": dx, "activ": activ,
            "height": activ.height(), "x0": x, "x1": x + activ.width(),
            "left": ((strips[0][0] + strips[0][1]) // 2 + dx, left),
            "right": ((strips[-1][0] + strips[-1][1]) // 2 + dx, right),
            "gate": ((poly.left + poly.right) // 2 + dx, poly.left + dx, poly.right + dx, gate),
            "dummy": left == gate == right,
        })
        x += activ.width() + GAP
    return devices


# TERMINALS
# A pin is where a stub leaves a device: its channel, x, the y where the stub starts, and its
# direction towards the channel.
def terminals(devices):
    pins, supplies, gates = [], [], []
    for device in devices:
        pmos = device["kind"] == "pmos"
        supply = "VDDG" if pmos else "VSS"
        for side in ("left", "right"):
            x, net = device[side]
            if net == supply:
                supplies.append((device, x))
            else:
                start = device["top"] - 190 if pmos else device["bottom"] + 190
                pins.append({"net": net, "channel": "psd" if pmos else "nsd", "x": x,
                             "start": start, "up": pmos, "device": device["name"]})
        gate_x, _, _, net = device["gate"]
        centre = device["bottom"] - 360 if pmos else device["top"] + 360
        gates.append((device, centre))
        if not device["dummy"]:
            pins.append({"net": net, "channel": "gate", "x": gate_x,
                         "start": centre + 145 if pmos else centre - 145, "up": not pmos,
                         "device": device["name"]})
    return pins, supplies, gates


def resolve(devices, where):
    if isinstance(where, (int, float)):
        return nm(where)
    name, side = where.split(".")
    for device in devices:
        if device["name"] == name:
            return device[side][0]
    fail(f"a link names {name}, which is not drawn")


def segment_extent(xs):
    low, high = min(xs) - 145, max(xs) + 145
    if high - low < 720:
        middle = (low + high) // 2
        low, high = middle - 360, middle + 360
    return low, high


def build():
    if db.Library.library_by_name("SG13_dev") is None:
        fail("the kit's PCell library SG13_dev is not loaded: KLAYOUT_PATH must name the kit's klayout folder")
    drawing = Drawing()
    pmos = place_row(drawing, "pmos", PMOS_ROW, 1000)
    nmos = place_row(drawing, "nmos", NMOS_ROW, 1000)
    devices = pmos + nmos
    width = max(d["x1"] for d in devices) + 1000

    # VERTICAL STACK
    vss_mid = RAIL // 2
    levels = {"vss": vss_mid}
    track_y = {}
    fixed = {}
    nsd0 = RAIL + 600
    nmos_bottom = nsd0 + (len(TRACKS["nsd"]) - 1) * PITCH + 700
    gate0 = nmos_bottom + max(d["height"] for d in nmos) + 520 + 500
    pmos_top = gate0 + (len(TRACKS["gate"]) - 1) * PITCH + 500 + 520 + max(d["height"] for d in pmos)
    psd0 = pmos_top + 700
    vddg_bottom = psd0 + (len(TRACKS["psd"]) - 1) * PITCH + 600
    levels["vddg"] = vddg_bottom + RAIL // 2
    for channel, first in (("nsd", nsd0), ("gate", gate0), ("psd", psd0)):
        for index, nets in enumerate(TRACKS[channel]):
            for net in nets:
                name, *reach = (net,) if isinstance(net, str) else net
                if (channel, name) in track_y:
                    fail(f"{name} has two tracks in {channel}")
                track_y[(channel, name)] = first + index * PITCH
                if reach:
                    fixed[(channel, name)] = [nm(x) for x in reach]

    for device in nmos:
        device["bottom"] = nmos_bottom
        device["top"] = nmos_bottom + device["height"]
    for device in pmos:
        device["top"] = pmos_top
        device["bottom"] = pmos_top - device["height"]
    for device in devices:
        drawing.place(device["cell"], device["dx"], device["bottom"] - device["activ"].bottom)

    pins, supplies, gates = terminals(devices)

    # GATE CONTACTS
    for device, centre in gates:
        gate_x, poly_left, poly_right, net = device["gate"]
        half = max(150, (poly_right - poly_left) // 2)
        edge = device["bottom"] if device["kind"] == "pmos" else device["top"]
        drawing.box("GatPoly", poly_left, edge, poly_right, centre + (-150 if device["kind"] == "pmos" else 150))
        drawing.box("GatPoly", gate_x - half, centre - 150, gate_x + half, centre + 150)
        drawing.square("Cont", gate_x, centre, 80)
        drawing.box("Metal1", gate_x - 145, centre - 160, gate_x + 145, centre + 160)
        if device["dummy"]:
            left, right = device["left"][0], device["right"][0]
            inner = device["bottom"] + 100 if device["kind"] == "pmos" else device["top"] - 100
            drawing.box("Metal1", left - 80, inner, right + 80, centre)
        else:
            drawing.square("Via1", gate_x, centre, 95)

    # SUPPLY STRIPS
    for device, x in supplies:
        if device["kind"] == "pmos":
            drawing.box("Metal1", x - 80, device["bottom"] + 100, x + 80, levels["vddg"])
        else:
            drawing.box("Metal1", x - 80, levels["vss"], x + 80, device["top"] - 100)

    # STUBS
    # an nMOS and a pMOS gate of one net that face each other share a via
    vias = {}
    for pin in pins:
        key = (pin["channel"], pin["net"])
        if key not in track_y:
            fail(f"{pin['net']} has no track in {pin['channel']}")
        x, y = pin["x"], track_y[key]
        if pin["channel"] != "gate":
            via = pin["start"] + (145 if pin["up"] else -145)
            inward = -1 if pin["up"] else 1
            drawing.box("Metal1", x - 105, via - 200 * inward, x + 105, via + 250 * inward)
            drawing.square("Via1", x, via, 95)
        end = y + 145 if pin["up"] else y - 145
        if abs(end - pin["start"]) < 720:
            end = pin["start"] + (720 if pin["up"] else -720)
        pin["span"] = (min(pin["start"], end), max(pin["start"], end))
        drawing.box("Metal2", x - 100, pin["start"], x + 100, end)
        if not any(abs(x - other) < 300 for other in vias.setdefault(y, [])):
            drawing.square("Via2", x, y, 95)
            vias[y].append(x)
    check_stubs(pins)

    # CAPACITORS
    links = [(net, resolve(devices, where), stops) for net, where, stops in LINKS]
    stops_y = dict(levels)
    plates = []
    for name, side, top_net, bottom_net, left in CAPS:
        size, x0 = nm(side), nm(left)
        high = bottom_net == "VDDG"
        y0 = vddg_bottom + RAIL - size - 600 if high else 600
        cell = drawing.layout.create_cell("cmim", "SG13_dev", {"w": f"{side}u", "l": f"{side}u"})
        box = cell.bbox_per_layer(drawing.index["MIM"])
        drawing.place(cell, x0 - box.left, y0 - box.bottom)
        centre_x, centre_y = x0 + size // 2, y0 + size // 2
        plate = (x0 - 600, y0 - 600, x0 + size + 600, y0 + size + 600)
        island_y = plate[1] - 300 - 310 if high else plate[3] + 300 + 310
        drawing.square("Metal5", centre_x, island_y, 310)
        drawing.square("TopVia1", centre_x, island_y, 210)
        drawing.square("Via4", centre_x, island_y, 95)
        half = max(WIDE, size // 2 - 240)
        reach = island_y - 630 if high else island_y + 630
        drawing.box("TopMetal1", centre_x - half, centre_y + (half if high else -half), centre_x + half, reach)
        bottom_x = x0 - 300
        drawing.square("Via4", bottom_x, centre_y, 95)
        stops_y[f"cap_{name}_top"] = island_y
        stops_y[f"cap_{name}_bottom"] = centre_y
        channel = "psd" if high else "nsd"
        links.append((top_net, centre_x, [f"cap_{name}_top", channel]))
        links.append((bottom_net, bottom_x, [f"cap_{name}_bottom", "vddg" if high else "vss"]))
        plates.append((name, plate, (centre_x - half, min(reach, centre_y - half), centre_x + half, max(reach, centre_y + half))))
    check_caps(plates)

    # TRACKS
    extents = {key: list(reach) for key, reach in fixed.items()}
    for pin in pins:
        extents.setdefault((pin["channel"], pin["net"]), []).append(pin["x"])
    for net, x, stops in links:
        for stop in stops:
            channel, _, name = stop.partition(":")
            if channel in ("nsd", "gate", "psd"):
                if (channel, name or net) not in track_y:
                    fail(f"link of {net} stops at {stop}, where it has no track")
                extents.setdefault((channel, name or net), []).append(x)
    segments = {}
    for key, xs in extents.items():
        low, high = segment_extent(xs)
        y = track_y[key]
        segments[key] = (low, high, y)
        drawing.box("Metal3", low, y - 100, high, y + 100)
    for key in track_y:
        if key not in segments:
            fail(f"track of {key[1]} in {key[0]} carries nothing")
    check_tracks(segments)

    # LINKS
    spans = []
    for net, x, stops in links:
        ys = []
        for stop in stops:
            channel, _, name = stop.partition(":")
            if channel in ("nsd", "gate", "psd"):
                y = track_y[(channel, name or net)]
                drawing.square("Via3", x, y, 95)
            else:
                y = stops_y[stop]
                if stop in ("vss", "vddg"):
                    drawing.square("Via1", x, y, 95)
                    drawing.square("Metal2", x, y, 190)
                    drawing.square("Via2", x, y, 95)
                    drawing.square("Metal3", x, y, 190)
                    drawing.square("Via3", x, y, 95)
            ys.append(y)
        low, high = min(ys) - 145, max(ys) + 145
        if high - low < 720:
            high = low + 720
        drawing.box("Metal4", x - 100, low, x + 100, high)
        spans.append((net, x, low, high))
    check_links(spans)

    # RAILS AND TAPS
    tap_width = f"{(width - 1000) / 1000}u"
    drawing.box("Metal1", 0, 0, width, RAIL)
    drawing.box("Metal1", 0, vddg_bottom, width, vddg_bottom + RAIL)
    ptap = drawing.layout.create_cell("ptap1", "SG13_dev", {"w": tap_width, "l": "0.78u"})
    ntap = drawing.layout.create_cell("ntap1", "SG13_dev", {"w": tap_width, "l": "1u"})
    drawing.place(ptap, 500, vss_mid - 390)
    drawing.place(ntap, 500, levels["vddg"] - 500)

    # WELL AND IMPLANT
    lowest = min(d["bottom"] for d in pmos)
    drawing.box("NWell", 0, lowest - 900, width, vddg_bottom + RAIL + 600)
    drawing.box("pSD", pmos[0]["x0"] - 180, lowest - 300, pmos[-1]["x1"] + 180, pmos_top + 300)

    # PORTS
    drawing.label("Metal1", "VSS", width // 2, vss_mid, 300)
    drawing.label("Metal1", "VDDG", width // 2, levels["vddg"], 300)
    for port, channel in (("INP", "gate"), ("INM", "gate"), ("GO", "gate"), ("Q", "nsd")):
        low, high, y = segments[(channel, port)]
        drawing.label("Metal3", port, (low + high) // 2, y, 100)

    # PROBED NETS
    # named in the top cell, so that benches reach them in a layout that no longer matches
    for net, channel in (("fire", "nsd"), ("replica", "nsd"), ("out_p", "nsd"), ("out_m", "nsd")):
        low, high, y = segments[(channel, net)]
        drawing.top.shapes(drawing.layout.layer(*PIN_LAYERS["Metal3"][1])).insert(
            db.Text(net, db.Trans((low + high) // 2, y)))

    os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
    drawing.layout.write(OUT)
    if PNG:
        plot(OUT, PNG)


def plot(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1000, 375)


# CHECKS
def check_stubs(pins):
    gate = [p for p in pins if p["channel"] == "gate"]
    for a in gate:
        for b in gate:
            if a["net"] < b["net"] and abs(a["x"] - b["x"]) < 410:
                if a["span"][0] < b["span"][1] + 210 and b["span"][0] < a["span"][1] + 210:
                    fail(f"gate stubs of {a['device']} and {b['device']} collide")


def check_tracks(segments):
    by_y = {}
    for (channel, net), (low, high, y) in segments.items():
        by_y.setdefault(y, []).append((low, high, net))
    for y, items in by_y.items():
        items.sort()
        for (l0, h0, n0), (l1, h1, n1) in zip(items, items[1:]):
            if l1 - h0 < 300:
                fail(f"tracks of {n0} and {n1} overlap at y {y}")


def check_links(spans):
    for i, (n0, x0, l0, h0) in enumerate(spans):
        for n1, x1, l1, h1 in spans[i + 1:]:
            if n0 != n1 and abs(x0 - x1) < 410 and l0 < h1 + 210 and l1 < h0 + 210:
                fail(f"links of {n0} and {n1} collide at x {x0} and {x1}")


def check_caps(plates):
    for i, (n0, p0, t0) in enumerate(plates):
        for n1, p1, t1 in plates[i + 1:]:
            for a, b, space, what in ((p0, p1, 300, "Metal5"), (t0, t1, 1640, "TopMetal1")):
                dx = max(a[0] - b[2], b[0] - a[2])
                dy = max(a[1] - b[3], b[1] - a[3])
                if max(dx, dy) < space:
                    fail(f"{what} of capacitors {n0} and {n1} too close")


build()
