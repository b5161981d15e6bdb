# ============================================================================
# fw_core.py : layout of the drawn freewheel core
# ============================================================================
# Run from the project root: klayout -zz -r layout/fw_core.py, with
# KLAYOUT_PATH at the kit's klayout folder. Writes build/layout/fw_core.gds.

import json
import os
import sys

import klayout.db as db

OUT = os.environ.get("FW_CORE_GDS", "build/layout/fw_core.gds")


def fail(message):
    # KLayout returns 0 for sys.exit with a message, so give a number.
    print(f"fw_core.py: {message}", file=sys.stderr)
    sys.exit(1)

# ----------------------------------------------------------------------------
# Layers and rules (nm)
# ----------------------------------------------------------------------------
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0),
    "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
    "tv1": (125, 0), "tm1": (126, 0), "nwell": (31, 0),
}
SPACE = {"m1": 180, "m2": 210, "m3": 210, "m4": 210, "m5": 210, "tm1": 1640}

TRACK_W = 300
TRACK_PITCH = 600
STUB_W = 220
TRUNK_W = 300
CUT = 190
CUT_PITCH = 410


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.nets = {}

    def layer(self, key):
        return self.layout.layer(*LAYERS[key])

    def box(self, key, x0, y0, x1, y1, net=None):
        box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.layer(key)).insert(box)
        if net is not None:
            self.tag(key, box, net)
        return box

    def tag(self, key, box, net):
        self.nets.setdefault(key, {}).setdefault(net, db.Region()).insert(box)

    def pcell(self, kind, params, x, y):
        cell = self.layout.create_cell(kind, "SG13_dev", params)
        if cell is None:
            fail(f"the kit has no PCell {kind}")
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(x, y))))
        found = {}
        for key in ("m1", "poly", "m5", "tm1"):
            boxes = [db.Box(shape.bbox()).moved(x, y) for shape in cell.shapes(self.layer(key)).each()]
            found[key] = sorted(boxes, key=lambda box: (box.left, box.bottom))
        found["bbox"] = cell.bbox().moved(x, y)
        return found

    def label(self, key, net, x, y):
        number = LAYERS[key][0]
        self.top.shapes(self.layout.layer(number, 25)).insert(db.Text(net, x, y))
        self.top.shapes(self.layout.layer(number, 2)).insert(db.Box(x - 100, y - 100, x + 100, y + 100))

    def shorts(self):
        found = []
        for key, nets in self.nets.items():
            space = SPACE.get(key, 0)
            merged = {net: region.merged() for net, region in nets.items()}
            everything = db.Region()
            for region in merged.values():
                everything += region
            for net, region in merged.items():
                others = everything - region
                near = region.sized(space - 1) & others
                if not near.is_empty():
                    found.append(f"{key} {net} at {near.bbox()}")
        return found


# ----------------------------------------------------------------------------
# Vias
# ----------------------------------------------------------------------------
def cuts(canvas, cut, x, y, nx=1, ny=1):
    width, height = (nx - 1) * CUT_PITCH + CUT, (ny - 1) * CUT_PITCH + CUT
    x0, y0 = x - width // 2, y - height // 2
    for i in range(nx):
        for j in range(ny):
            canvas.box(cut, x0 + i * CUT_PITCH, y0 + j * CUT_PITCH, x0 + i * CUT_PITCH + CUT, y0 + j * CUT_PITCH + CUT)
    return x0, y0, x0 + width, y0 + height


def stack(canvas, net, x, y, first, last, size=400):
    """Square pads from metal first to metal last, one cut a level, at (x, y)."""
    order = ["m1", "m2", "m3", "m4", "m5"]
    levels = order[order.index(first):order.index(last) + 1]
    for lower, upper in zip(levels, levels[1:]):
        cut = {"m1": "v1", "m2": "v2", "m3": "v3", "m4": "v4"}[lower]
        cuts(canvas, cut, x, y)
    for metal in levels:
        canvas.box(metal, x - size // 2, y - size // 2, x + size // 2, y + size // 2, net)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# A pin is (net, x, y, channel): x is the centre of its stub, y the edge that
# the stub leaves from, and channel the routing channel that it reaches.
PINS = []


def mos(canvas, row, kind, w, l, ng, strips, gate, x, y):
    """A thick-oxide MOS PCell with its gate strap under the fingers. strips
    name the nets of the source and drain strips from left to right."""
    found = canvas.pcell({"n": "nmosHV", "p": "pmosHV"}[kind], {"w": w, "l": l, "ng": str(ng)}, x, y)
    metal, fingers = found["m1"], found["poly"]
    if len(metal) != ng + 1 or len(strips) != ng + 1 or len(fingers) != ng:
        fail(f"{w}/{l} ng={ng} gives {len(metal)} strips and {len(fingers)} fingers")
    for box, net in zip(metal, strips):
        canvas.tag("m1", box, net)
        PINS.append((net, box.center().x, box.top, row + ".sd"))

    # gate strap
    canvas.box("poly", fingers[0].left, y - 480, fingers[-1].right, y - 180)
    for finger in fingers:
        centre = finger.center().x
        canvas.box("cont", centre - 80, y - 410, centre + 80, y - 250)
    first, last = fingers[0].center().x, fingers[-1].center().x
    canvas.box("m1", first - 130, y - 410, last + 130, y - 250, gate)
    middle = fingers[len(fingers) // 2].center().x
    PINS.append((gate, middle, y - 410, row + ".g"))
    return found["bbox"]


def resistor(canvas, band, w, l, b, heads, x, y):
    """An rppd PCell with an odd number of bends, so both heads are at the bottom."""
    found = canvas.pcell("rppd", {"w": w, "l": l, "b": str(b)}, x, y)
    metal = found["m1"]
    if len(metal) != 2:
        fail(f"rppd {w} {l} b={b} gives {len(metal)} heads")
    for box, net in zip(metal, heads):
        canvas.tag("m1", box, net)
        PINS.append((net, box.center().x, box.bottom, band))
    return found["bbox"]


def tap(canvas, kind, x0, x1, y):
    """A 1 um tap strip from x0 to x1, bottom at y: a substrate tap for an NMOS
    row (kind n), a well tap for a PMOS row (kind p)."""
    found = canvas.pcell({"n": "ptap1", "p": "ntap1"}[kind], {"w": f"{(x1 - x0) / 1000:g}u", "l": "1u"}, x0, y)
    return found["m1"]


def place_row(canvas, row, kind, devices, x, y, gap=1500):
    """Devices left to right from x, active bottoms at y. Returns the boxes."""
    boxes = {}
    for name, w, l, ng, strips, gate in devices:
        probe = canvas.layout.create_cell({"n": "nmosHV", "p": "pmosHV"}[kind], "SG13_dev", {"w": w, "l": l, "ng": str(ng)})
        left = probe.bbox().left
        box = mos(canvas, row, kind, w, l, ng, strips, gate, x - left, y)
        boxes[name] = box
        x = box.right + gap
    return boxes


def place_band(canvas, band, units, x, y, gap=1000):
    boxes = {}
    for name, w, l, b, heads in units:
        probe = canvas.layout.create_cell("rppd", "SG13_dev", {"w": w, "l": l, "b": str(b)})
        box = resistor(canvas, band, w, l, b, heads, x - probe.bbox().left, y)
        boxes[name] = box
        x = box.right + gap
    return boxes


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# name, w, l, ng, source and drain strips from left to right, gate
NMOS_MISC = [
    ("xcm1",  "4u",  "4u",    1, ["vss", "cd"], "cd"),
    ("xcm2",  "4u",  "4u",    1, ["co", "vss"], "cd"),
    ("xim1",  "10u", "4u",    1, ["vss", "ia"], "ia"),
    ("xim2",  "10u", "4u",    1, ["o1", "vss"], "ia"),
    ("xi2",   "10u", "1u",    1, ["vss", "li_out"], "o1"),
    ("xpre",  "2u",  "0.45u", 1, ["li_in", "sum"], "rstb"),
    ("xprp",  "2u",  "0.45u", 1, ["vref", "mcp"], "rstb"),
    ("xrn",   "2u",  "0.45u", 1, ["vss", "rstb"], "rst_n"),
    ("xsh2",  "2u",  "0.45u", 1, ["vc", "vt"], "rstb"),
    ("xsh1",  "2u",  "0.45u", 1, ["vt", "vc"], "p4h"),
    ("xni",   "2u",  "0.45u", 1, ["p4n", "vss"], "p4"),
    ("xla",   "4u",  "0.45u", 1, ["vss", "lsb"], "p4"),
    ("xlb",   "4u",  "0.45u", 1, ["lso", "vss"], "p4n"),
    ("xhn",   "4u",  "0.45u", 1, ["vss", "p4h"], "lsb"),
    ("xhbn",  "4u",  "0.45u", 1, ["p4hb", "vss"], "lso"),
    ("xb0",   "8u",  "4u",    1, ["vss", "ibias"], "ibias"),
    ("xb1",   "4u",  "4u",    1, ["pb", "vss"], "ibias"),
    ("xkeep", "4u",  "4u",    1, ["p4h", "n2"], "ibias"),
    ("xsw",   "16u", "0.45u", 1, ["sw3d", "s1"], "g3"),
    ("xswp",  "16u", "0.45u", 1, ["s1", "sh"], "p4"),
    ("xsw2p", "16u", "0.45u", 1, ["rh", "r1"], "p4"),
    ("xsw2",  "16u", "0.45u", 1, ["r1", "rd"], "g3"),
    ("xrep",  "8u",  "0.45u", 2, ["sw3s", "rd", "sw3s"], "g3"),
    ("xcas",  "32u", "0.45u", 4, ["rd", "n2", "rd", "n2", "rd"], "ls_in"),
]

# The sense mirror, ABBA between dummies
NMOS_MIRROR = [
    ("xsmd1", "10u", "10u", 1, ["vss", "vss"], "vss"),
    ("xsma1", "40u", "10u", 4, ["vss", "nd", "vss", "nd", "vss"], "nd"),
    ("xsmb1", "40u", "10u", 4, ["vss", "ls_out", "vss", "ls_out", "vss"], "nd"),
    ("xsmb2", "40u", "10u", 4, ["vss", "ls_out", "vss", "ls_out", "vss"], "nd"),
    ("xsma2", "40u", "10u", 4, ["vss", "nd", "vss", "nd", "vss"], "nd"),
    ("xsmd2", "10u", "10u", 1, ["vss", "vss"], "vss"),
]

# The sense pair, ABBA between dummies, and its tail
PAIR_A = ["tail", "nd"] * 10 + ["tail"]
PAIR_B = ["tail", "ls_out"] * 10 + ["tail"]
PMOS_PAIR = [
    ("xsd1", "20u",  "2u", 1,  ["vdda", "vdda"], "vdda"),
    ("xsa1", "400u", "2u", 20, PAIR_A, "sh"),
    ("xsb1", "400u", "2u", 20, PAIR_B, "rh"),
    ("xsb2", "400u", "2u", 20, PAIR_B, "rh"),
    ("xsa2", "400u", "2u", 20, PAIR_A, "sh"),
    ("xsd2", "20u",  "2u", 1,  ["vdda", "vdda"], "vdda"),
    ("xst",  "24u",  "2u", 2,  ["vdda", "tail", "vdda"], "pb"),
]

# The integrator pair, ABBA between dummies, the clamp, the shifter's
# PMOS side and the sense mirror
PMOS_MISC = [
    ("xb2",   "5u",  "2u",   1, ["vdda", "pb"], "pb"),
    ("xrsp",  "1u",  "4u",   1, ["rstb", "vdda"], "pb"),
    ("xit",   "5u",  "2u",   1, ["vdda", "itail"], "pb"),
    ("xil",   "6u",  "2u",   1, ["li_out", "vdda"], "pb"),
    ("xct",   "4u",  "2u",   1, ["vdda", "ctail"], "pb"),
    ("xid1",  "10u", "2u",   1, ["vdda", "vdda"], "vdda"),
    ("xia1",  "10u", "2u",   1, ["ia", "itail"], "sum"),
    ("xib1",  "10u", "2u",   1, ["itail", "o1"], "plus"),
    ("xib2",  "10u", "2u",   1, ["o1", "itail"], "plus"),
    ("xia2",  "10u", "2u",   1, ["itail", "ia"], "sum"),
    ("xid2",  "10u", "2u",   1, ["vdda", "vdda"], "vdda"),
    ("xca",   "10u", "2u",   1, ["co", "ctail"], "vt"),
    ("xcb",   "10u", "2u",   1, ["ctail", "cd"], "iref_fw"),
    ("xci",   "10u", "1u",   1, ["sum", "cs"], "co"),
    ("xsh1p", "2u",  "0.4u", 1, ["vc", "vt"], "p4hb"),
    ("xlc",   "1u",  "0.4u", 1, ["lsb", "vdda"], "lso"),
    ("xld",   "1u",  "0.4u", 1, ["vdda", "lso"], "lsb"),
    ("xhp",   "8u",  "0.4u", 1, ["p4h", "vdda"], "lsb"),
    ("xhbp",  "8u",  "0.4u", 1, ["vdda", "p4hb"], "lso"),
    ("xmt1",  "48u", "2u",   2, ["vdda", "m1", "vdda"], "n2"),
    ("xmb1",  "96u", "0.5u", 4, ["m1", "n2", "m1", "n2", "m1"], "n2"),
    ("xmb2",  "96u", "0.5u", 4, ["m2", "x", "m2", "x", "m2"], "n2"),
    ("xmt2",  "48u", "2u",   2, ["vdda", "m2", "vdda"], "n2"),
    ("xga",   "60u", "0.4u", 2, ["x", "p", "x"], "p4hb"),
    ("xgb",   "60u", "0.4u", 2, ["x", "vss", "x"], "p4h"),
]

# The p4 inverter sits in its own well at voa
PMOS_VOA = [
    ("xpi", "4u", "0.4u", 1, ["voa", "p4n"], "p4"),
]

# name, w, l, bends, heads from left to right. Rp with Rpr, Ri with Rip and
# Rc with Rcp are interleaved ABBA.
RESISTORS = [
    ("xrp1",  "2u", "22u",     1, ["p", "rpm"]),
    ("xrpr1", "2u", "22u",     1, ["vref", "rprm"]),
    ("xrpr2", "2u", "22u",     1, ["rprm", "vss"]),
    ("xrp2",  "2u", "22u",     1, ["rpm", "rp_ret"]),
    ("xrtop", "2u", "31.5u",   3, ["iref_fw", "vref"]),
    ("xri1",  "1u", "46u",     3, ["p", "ri1"]),
    ("xrip1", "1u", "46u",     3, ["vref", "rip1"]),
    ("xrip2", "1u", "46u",     3, ["rip1", "rip2"]),
    ("xri2",  "1u", "46u",     3, ["ri1", "ri2"]),
    ("xri3",  "1u", "46u",     3, ["ri2", "ri3"]),
    ("xrip3", "1u", "46u",     3, ["rip2", "rip3"]),
    ("xrip4", "1u", "46u",     3, ["rip3", "plus"]),
    ("xri4",  "1u", "46u",     3, ["ri3", "sum"]),
    ("xrc1",  "1u", "11u",     1, ["li_in", "rcm"]),
    ("xrcp1", "1u", "11u",     1, ["plus", "rcpm"]),
    ("xrcp2", "1u", "11u",     1, ["rcpm", "mcp"]),
    ("xrc2",  "1u", "11u",     1, ["rcm", "mc"]),
    ("xrm",   "1u", "29.365u", 1, ["o1", "om"]),
    ("xriso", "1u", "1.165u",  1, ["li_out", "vt"]),
    ("xrdg",  "1u", "47.05u",  3, ["ctail", "cs"]),
]


def capacitor(canvas, channel, side, top_net, bottom_net, size, x, y, offsets):
    """A cmim PCell with its two terminals brought out to M3 pads on one side
    (side -1 below, +1 above). The top plate leaves on a TopMetal1 tab
    through TopVia1 to an M5 island, the bottom plate on an M5 tab."""
    found = canvas.pcell("cmim", {"w": f"{size / 1000:g}u", "l": f"{size / 1000:g}u"}, x, y)
    canvas.tag("m5", found["m5"][0], bottom_net)
    canvas.tag("tm1", found["tm1"][0], top_net)
    edge = y if side < 0 else y + size

    def at(distance):
        return edge + side * distance

    x_bottom, x_top = x + offsets[0], x + offsets[1]

    # bottom plate
    canvas.box("m5", x_bottom - 700, at(600), x_bottom + 700, at(2800), bottom_net)
    cuts(canvas, "v4", x_bottom, at(2300), 2, 2)
    cuts(canvas, "v3", x_bottom, at(2300), 2, 2)
    canvas.box("m4", x_bottom - 500, at(1800), x_bottom + 500, at(2800), bottom_net)
    canvas.box("m3", x_bottom - 500, at(1800), x_bottom + 500, at(2800), bottom_net)
    PINS.append((bottom_net, x_bottom, at(2800), channel))

    # top plate
    canvas.box("tm1", x_top - 900, at(-2000), x_top + 900, at(2130), top_net)
    canvas.box("tv1", x_top - 210, at(1290), x_top + 210, at(1710))
    canvas.box("m5", x_top - 600, at(1190), x_top + 600, at(3500), top_net)
    cuts(canvas, "v4", x_top, at(2800), 2, 2)
    cuts(canvas, "v3", x_top, at(2800), 2, 2)
    canvas.box("m4", x_top - 500, at(2300), x_top + 500, at(3300), top_net)
    canvas.box("m3", x_top - 500, at(2300), x_top + 500, at(3300), top_net)
    PINS.append((top_net, x_top, at(3300), channel))
    return found["bbox"]


# name, side (um), top plate, bottom plate. Cc and Ccp are ABBA in C2 and
# BAAB in C3, so the two share a centre.
CAP_X = 2000
CAPS_1 = [
    ("xcp1", 58000, "p", "vss"),
    ("xcp2", 58000, "p", "vss"),
    ("xcp3", 58000, "p", "vss"),
    ("xcp4", 58000, "p", "vss"),
    ("xcm",  32000, "om", "li_out"),
]
CAPS_2 = [
    ("xcc1",  70500, "sum", "mc"),
    ("xccp1", 70500, "vss", "mcp"),
    ("xccp2", 70500, "vss", "mcp"),
    ("xcc2",  70500, "sum", "mc"),
    ("xch",   26000, "vc", "vss"),
    ("xcco",  12000, "co", "vss"),
]
CAPS_3 = [
    ("xccp3", 70500, "vss", "mcp"),
    ("xcc3",  70500, "sum", "mc"),
    ("xcc4",  70500, "sum", "mc"),
    ("xccp4", 70500, "vss", "mcp"),
    ("xcso",  20000, "ls_out", "vss"),
]

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------
# A channel holds horizontal tracks that the pins of one side reach by
# vertical stubs. Device and resistor channels use M1 stubs and M2 tracks,
# capacitor channels M3 stubs and M4 tracks. Trunks are vertical M3 wires
# that join the tracks of one net across channels.
class Channel:
    def __init__(self, base, direction, stub="m1", track="m2"):
        self.base, self.direction, self.stub, self.track_layer = base, direction, stub, track

    def y(self, index):
        return self.base + self.direction * index * TRACK_PITCH


CHANNELS = {}
TAPS = {}


def wire(canvas, net, tracks, trunks):
    """Draw one net: a track in each channel named in tracks (by index) with a
    stub from each of its pins there, and each trunk (x, the channels and tap
    strips that it joins)."""
    levels = {}
    for name, index in tracks.items():
        channel = CHANNELS[name]
        y = levels[name] = channel.y(index)
        pins = [(x, edge) for pin_net, x, edge, pin_channel in PINS if pin_net == net and pin_channel == name]
        xs = [x for x, _ in pins] + [x for x, joined in trunks if name in joined]
        canvas.box(channel.track_layer, min(xs) - 300, y - TRACK_W // 2, max(xs) + 300, y + TRACK_W // 2, net)
        cut = "v1" if channel.stub == "m1" else "v3"
        width = STUB_W if channel.stub == "m1" else 400
        for x, edge in pins:
            reach = 1 if y > edge else -1
            canvas.box(channel.stub, x - width // 2, edge - reach * 160, x + width // 2, y + reach * 150, net)
            cuts(canvas, cut, x, y)
    for x, joined in trunks:
        ends = []
        for name in joined:
            if name in TAPS:
                tap_net, y, left, right = TAPS[name]
                if tap_net != net or not left + 600 < x < right - 600:
                    fail(f"the {net} trunk at {x} misses the tap strip {name}")
                stack(canvas, net, x, y, "m1", "m3", 500)
            else:
                y = levels[name]
                cuts(canvas, "v2" if CHANNELS[name].track_layer == "m2" else "v3", x, y)
            ends.append(y)
        canvas.box("m3", x - TRUNK_W // 2, min(ends) - 300, x + TRUNK_W // 2, max(ends) + 300, net)


def unrouted(routes):
    wanted = {(net, channel) for net, _, _, channel in PINS}
    given = {(net, channel) for net, (tracks, _) in routes.items() for channel in tracks}
    return sorted(wanted - given)


# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
def tallest(devices):
    return max(int(round(float(w[:-1]) / ng * 1000)) for _, w, _, ng, _, _ in devices)


def device_row(canvas, name, kind, devices, x, tap_bottom, gate_tracks, sd_tracks, gap=1500):
    """A tap strip, a gate channel, the devices and their source and drain
    channel, from tap_bottom up. Returns the boxes and the channel top."""
    y0 = tap_bottom + 1000 + 750 + (gate_tracks - 1) * TRACK_PITCH + 1100
    CHANNELS[name + ".g"] = Channel(y0 - 1100, -1)
    top = y0 + tallest(devices)
    above = top + (2800 if kind == "p" else 900)
    CHANNELS[name + ".sd"] = Channel(above, 1)
    boxes = place_row(canvas, name, kind, devices, x, y0, gap)
    left, right = min(box.left for box in boxes.values()), max(box.right for box in boxes.values())
    strip = tap(canvas, kind, left, right, tap_bottom)
    net = "vss" if kind == "n" else "vdda"
    for box in strip:
        canvas.tag("m1", box, net)
    TAPS[name + ".tap"] = (net, tap_bottom + 500, left, right)
    if kind == "p":
        # The fingers reach 20 to 30 um from the lower tap, past the 20 um of
        # LU.a, so a second well tap runs along their tops. Its contacts sit
        # every 10 um between the stubs that cross it, under M1 pads of their
        # own, and it takes vdda from the well.
        canvas.box("activ", left - 2000, top + 1000, right + 2000, top + 1800)
        stubs = [pin_x for _, pin_x, _, channel in PINS if channel == name + ".sd"]
        spot = left - 1500
        while spot < right + 1500:
            clear = next((x for step in range(0, 20000, 50) for x in (spot + step, spot - step)
                          if all(abs(x - stub) >= 500 for stub in stubs)), None)
            if clear is None:
                fail(f"no room for a well contact near {spot} in {name}")
            canvas.box("cont", clear - 80, top + 1320, clear + 80, top + 1480)
            canvas.box("m1", clear - 180, top + 1220, clear + 180, top + 1580, net)
            spot += 10000
        canvas.box("cont", right + 1420, top + 1320, right + 1580, top + 1480)
        canvas.box("m1", right + 1320, top + 1220, right + 1680, top + 1580, net)
        canvas.box("nwell", left - 2600, tap_bottom - 300, right + 2600, top + 2420)
    return boxes, above + (sd_tracks - 1) * TRACK_PITCH + TRACK_W // 2


def build(tracks):
    canvas = Canvas("fw_core")

    # resistor band, heads down
    band_y = 1100 + (tracks["res"] - 1) * TRACK_PITCH + 1100
    CHANNELS["res"] = Channel(band_y - 1100, -1)
    band = place_band(canvas, "res", RESISTORS, 0, band_y)
    band_top = max(box.top for box in band.values())

    # device rows
    _, top = device_row(canvas, "n1", "n", NMOS_MISC, 0, band_top + 1500, tracks["n1.g"], tracks["n1.sd"])
    _, top = device_row(canvas, "n2", "n", NMOS_MIRROR, 0, top + 1000, tracks["n2.g"], tracks["n2.sd"])
    _, top = device_row(canvas, "p1", "p", PMOS_PAIR, 0, top + 2000, tracks["p1.g"], tracks["p1.sd"])
    p2_tap = top + 2000
    p2, top = device_row(canvas, "p2", "p", PMOS_MISC, 0, p2_tap, tracks["p2.g"], tracks["p2.sd"])
    right = max(box.right for box in p2.values()) + 8000
    y0 = CHANNELS["p2.g"].base + 1100
    pi = place_row(canvas, "p2", "p", PMOS_VOA, right, y0)
    box = pi["xpi"]
    strip = tap(canvas, "p", box.left, box.right, p2_tap)
    for shape in strip:
        canvas.tag("m1", shape, "voa")
    TAPS["voa.tap"] = ("voa", p2_tap + 500, box.left, box.right)
    canvas.box("nwell", box.left, p2_tap - 300, box.right, y0 + tallest(PMOS_VOA) + 620)

    # capacitors: C1 faces down into k1, C2 and C3 face each other across k2
    k1 = top + 2000
    CHANNELS["k1"] = Channel(k1, 1, "m3", "m4")
    c1 = k1 + (tracks["k1"] - 1) * TRACK_PITCH + 1000 + 3300
    x = CAP_X
    for _, size, top_net, bottom_net in CAPS_1:
        box = capacitor(canvas, "k1", -1, top_net, bottom_net, size, x, c1, (8000, 3000))
        x = box.right + 2600
    c2 = c1 + max(size for _, size, _, _ in CAPS_1) + 3000
    x = CAP_X
    for _, size, top_net, bottom_net in CAPS_2:
        box = capacitor(canvas, "k2", 1, top_net, bottom_net, size, x, c2, (8000, 3000))
        x = box.right + 2600
    k2 = c2 + max(size for _, size, _, _ in CAPS_2) + 3300 + 1000
    CHANNELS["k2"] = Channel(k2, 1, "m3", "m4")
    c3 = k2 + (tracks["k2"] - 1) * TRACK_PITCH + 1000 + 3300
    x = CAP_X
    for _, size, top_net, bottom_net in CAPS_3:
        box = capacitor(canvas, "k2", -1, top_net, bottom_net, size, x, c3, (18000, 13000))
        x = box.right + 2600
    return canvas, top


def dump(path):
    """The pins of each channel, for keeping the tables below, also as JSON."""
    with open(path, "w") as out:
        json.dump({"pins": PINS, "taps": TAPS}, out)
    channels = {}
    for net, x, y, channel in PINS:
        channels.setdefault(channel, {}).setdefault(net, []).append(x)
    for channel, nets in sorted(channels.items()):
        print("CHANNEL", channel)
        for net, xs in sorted(nets.items(), key=lambda item: min(item[1])):
            print(f"  {net:8s} {min(xs):8d} {max(xs):8d} {len(xs)}")


# ----------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------
# Tracks in each channel, and for each net the track that it takes in each
# channel and its trunks (x, what each joins).
TRACKS = {
    "res": 11, "n1.g": 5, "n1.sd": 9, "n2.g": 2, "n2.sd": 3, "p1.g": 4,
    "p1.sd": 4, "p2.g": 6, "p2.sd": 10, "k1": 4, "k2": 7,
}
ROUTES = {
    "cd": ({"n1.g": 0, "n1.sd": 5, "p2.sd": 6}, [(7000, ["n1.g", "n1.sd", "p2.sd"])]),
    "co": ({"n1.sd": 0, "p2.g": 0, "p2.sd": 0, "k2": 1}, [(-5000, ["k2", "n1.sd", "p2.g", "p2.sd"])]),
    "cs": ({"res": 0, "p2.sd": 2}, [(90000, ["p2.sd", "res"])]),
    "ctail": ({"res": 3, "p2.sd": 9}, [(67100, ["p2.sd", "res"])]),
    "g3": ({"n1.g": 0}, []),
    "ia": ({"n1.g": 0, "n1.sd": 5, "p2.sd": 8}, [(22700, ["n1.g", "n1.sd", "p2.sd"])]),
    "ibias": ({"n1.g": 4, "n1.sd": 2}, [(69300, ["n1.g", "n1.sd"])]),
    "iref_fw": ({"res": 4, "p2.g": 4}, [(46200, ["p2.g", "res"])]),
    "itail": ({"p2.sd": 7}, []),
    "li_in": ({"res": 7, "n1.sd": 7}, [(55700, ["n1.sd", "res"])]),
    "li_out": ({"res": 6, "n1.sd": 5, "p2.sd": 4, "k1": 2}, [(63500, ["k1", "n1.sd", "p2.sd", "res"])]),
    "ls_in": ({"n1.g": 0}, []),
    "ls_out": ({"n2.sd": 0, "p1.sd": 0, "k2": 0}, [(-5700, ["k2", "n2.sd", "p1.sd"])]),
    "lsb": ({"n1.g": 2, "n1.sd": 3, "p2.g": 3, "p2.sd": 0}, [(81400, ["n1.g", "n1.sd", "p2.g", "p2.sd"])]),
    "lso": ({"n1.g": 3, "n1.sd": 6, "p2.g": 4, "p2.sd": 1}, [(82100, ["n1.g", "n1.sd", "p2.g", "p2.sd"])]),
    "m1": ({"p2.sd": 0}, []),
    "m2": ({"p2.sd": 0}, []),
    "mc": ({"res": 1, "k2": 4}, [(-2900, ["k2", "res"])]),
    "mcp": ({"res": 0, "n1.sd": 2, "k2": 3}, [(-3600, ["k2", "n1.sd", "res"])]),
    "n2": ({"n1.sd": 0, "p2.g": 3, "p2.sd": 1}, [(105400, ["n1.sd", "p2.g", "p2.sd"])]),
    "nd": ({"n2.g": 1, "n2.sd": 2, "p1.sd": 3}, [(104700, ["n2.g", "n2.sd", "p1.sd"])]),
    "o1": ({"res": 8, "n1.g": 0, "n1.sd": 6, "p2.sd": 5}, [(43000, ["n1.g", "n1.sd", "p2.sd", "res"])]),
    "om": ({"res": 1, "k1": 3}, [(172800, ["k1", "res"])]),
    "p": ({"res": 3, "p2.sd": 4, "k1": 0}, [(65300, ["k1", "p2.sd", "res"])]),
    "p4": ({"n1.g": 1, "p2.g": 5}, [(86400, ["n1.g", "p2.g"])]),
    "p4h": ({"n1.g": 0, "n1.sd": 1, "p2.g": 0, "p2.sd": 6}, [(76100, ["n1.g", "n1.sd", "p2.g", "p2.sd"])]),
    "p4hb": ({"n1.sd": 7, "p2.g": 1, "p2.sd": 0}, [(85700, ["n1.sd", "p2.g", "p2.sd"])]),
    "p4n": ({"n1.g": 2, "n1.sd": 1, "p2.sd": 5}, [(53600, ["n1.g", "n1.sd", "p2.sd"])]),
    "pb": ({"n1.sd": 0, "p1.g": 1, "p2.g": 2, "p2.sd": 4}, [(17500, ["n1.sd", "p1.g", "p2.g", "p2.sd"])]),
    "plus": ({"res": 5, "p2.g": 3}, [(59700, ["p2.g", "res"])]),
    "r1": ({"n1.sd": 2}, []),
    "rcm": ({"res": 2}, []),
    "rcpm": ({"res": 5}, []),
    "rd": ({"n1.sd": 1}, []),
    "rh": ({"n1.sd": 1, "p1.g": 3}, [(89200, ["n1.sd", "p1.g"])]),
    "ri1": ({"res": 7}, []),
    "ri2": ({"res": 5}, []),
    "ri3": ({"res": 9}, []),
    "rip1": ({"res": 5}, []),
    "rip2": ({"res": 4}, []),
    "rip3": ({"res": 10}, []),
    "rp_ret": ({"res": 4}, []),
    "rpm": ({"res": 4}, []),
    "rprm": ({"res": 6}, []),
    "rst_n": ({"n1.g": 2}, []),
    "rstb": ({"n1.g": 1, "n1.sd": 3, "p2.sd": 5}, [(34600, ["n1.g", "n1.sd", "p2.sd"])]),
    "s1": ({"n1.sd": 2}, []),
    "sh": ({"n1.sd": 1, "p1.g": 2}, [(87100, ["n1.sd", "p1.g"])]),
    "sum": ({"res": 2, "n1.sd": 3, "p2.g": 1, "p2.sd": 2, "k2": 5}, [(-2200, ["k2", "n1.sd", "p2.g", "p2.sd", "res"])]),
    "sw3d": ({"n1.sd": 1}, []),
    "sw3s": ({"n1.sd": 2}, []),
    "tail": ({"p1.sd": 2}, []),
    "vc": ({"n1.sd": 1, "p2.sd": 1, "k2": 2}, [(-4300, ["k2", "n1.sd", "p2.sd"])]),
    "vdda": ({"p1.g": 0, "p1.sd": 1, "p2.g": 2, "p2.sd": 3}, [(100000, ["p1.g", "p1.sd", "p2.g", "p2.sd", "p1.tap", "p2.tap"])]),
    "voa": ({"p2.sd": 0}, [(141560, ["p2.sd", "voa.tap"])]),
    "vref": ({"res": 5, "n1.sd": 8}, [(32100, ["n1.sd", "res"])]),
    "vss": ({"res": 6, "n1.sd": 4, "n2.g": 0, "n2.sd": 1, "p2.sd": 7, "k1": 1, "k2": 6}, [(60400, ["k1", "n1.sd", "n2.g", "n2.sd", "p2.sd", "res", "n1.tap", "n2.tap"]), (-1500, ["n1.sd", "k2"])]),
    "vt": ({"res": 4, "n1.sd": 2, "p2.g": 1, "p2.sd": 0}, [(64200, ["n1.sd", "p2.g", "p2.sd", "res"])]),
    "x": ({"p2.sd": 1}, []),
}
PORTS = ["vdda", "vss", "voa", "sw3d", "sw3s", "g3", "p4", "ibias", "iref_fw", "rst_n", "rp_ret", "vc",
         "ls_out", "ls_in", "li_out", "li_in"]


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
canvas, _ = build(TRACKS)
if os.environ.get("FW_CORE_PINS"):
    dump(os.environ["FW_CORE_PINS"])
missing = unrouted(ROUTES)
if missing:
    fail(f"pins with no track: {missing}")
for net, (tracks, trunks) in ROUTES.items():
    wire(canvas, net, tracks, trunks)

# port labels, on a trunk where the net has one
for net in PORTS:
    tracks, trunks = ROUTES[net]
    channel, index = sorted(tracks.items())[0]
    y = CHANNELS[channel].y(index)
    if trunks:
        x, joined = trunks[0]
        joined = [name for name in joined if name in CHANNELS]
        y = CHANNELS[joined[0]].y(tracks[joined[0]])
        canvas.label("m3", net, x, y)
    else:
        x = min(pin_x for pin_net, pin_x, _, pin_channel in PINS if pin_net == net and pin_channel == channel)
        canvas.label(CHANNELS[channel].track_layer, net, x, y)

problems = canvas.shorts()
if problems:
    fail("shapes of different nets too close: " + "; ".join(problems[:20]))
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
canvas.layout.write(OUT)
print(f"fw_core.py: wrote {OUT}")
