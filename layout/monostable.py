# Trimmed RC monostable on the SG13G2 PCells, with the trim array cell inside
# klayout -b -r layout/monostable.py -rd output=build/gds/monostable.gds -rd trim=build/gds/trim_array.gds
import os
import sys

TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path += [os.path.join(TECH, "python"), os.path.join(TECH, "python/pycell4klayout-api/source/python")]
import pya
import sg13g2_pycell_lib  # noqa: F401 (registers SG13_dev)

# device sizes: (finger width, length) or (finger width, length, fingers) in um
DELAY = (0.5, 1.0)
SET_P, SET_N = (2.0, 0.13), (0.5, 0.13)
LATCH_P, LATCH_N = (2.0, 0.13), (0.5, 0.13)
HOLD_P, HOLD_N = (1.0, 0.13), (0.5, 0.13)
BUFFER_P, BUFFER_N = (4.0, 0.13), (2.0, 0.13)
SERIES_SWITCH = (4.0, 0.13, 5)
DISCHARGE = (1.0, 0.13)
DIVIDER_SWITCH = (4.0, 0.13)
PAIR = (10.0, 0.5, 12)
LOAD = (3.0, 1.0, 12)
TAIL = (2.0, 2.0, 72)
BAND = (10.0, 6.5, 2)
GAIN_P = (3.0, 1.0, 1)
GAIN_N = (2.0, 2.0, 3)
OUTPUT_P, OUTPUT_N = (1.0, 0.13), (0.5, 0.13)
PULL_UP = (0.5, 0.13)

# resistors: rppd w, total l, segments
R_WIDTH = 0.5
R_TIMING = (489.6, 8)
R_DIVIDER_TOP = (220.775, 6)
R_DIVIDER_BOTTOM = (368.05, 10)

# capacitors, square sides
CT1, CT2 = 23.7, 14.8
CF1 = 63.2
# cf2 in two halves, each under the kit's largest MIM (MIM.g, 5625 um2): width, height
CF2 = (52.68, 63.2)

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "topvia2": (133, 0), "tm2": (134, 0),
}
PIN = {"m1": (8, 2), "m2": (10, 2), "tm2": (134, 2)}
TEXT = {"m1": (8, 25), "m2": (10, 25), "tm2": (134, 25)}
VIAS = {"via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4"), "via4": ("m4", "m5")}

# The trim array is read before any PCell exists, so no cell name can clash.
layout = pya.Layout()
layout.dbu = 0.001
options = pya.LoadLayoutOptions()
options.cell_conflict_resolution = pya.LoadLayoutOptions.RenameCell
layout.read(trim, options)
trim_cell = layout.cell("trim_array")
top = layout.create_cell("monostable")


def um(value):
    return int(round(value * 1000))


def layer(spec):
    return layout.layer(*spec)


def rect(name, x1, y1, x2, y2):
    top.shapes(layer(LAYERS[name])).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def square(name, x, y, size):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hline(name, x1, x2, y, width=0.29):
    rect(name, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vline(name, x, y1, y2, width=0.29):
    rect(name, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def via(cut, x, y):
    square(cut, x, y, 0.19)
    for metal in VIAS[cut]:
        square(metal, x, y, 0.29)


def stack(x, y, cuts):
    for cut in cuts:
        via(cut, x, y)
    for metal in {VIAS[cut][1] for cut in cuts[:-1]}:
        vline(metal, x, y - 0.25, y + 0.25)


def poly_contact(x, y):
    square("poly", x, y, 0.3)
    square("cont", x, y, 0.16)
    square("m1", x, y, 0.26)


def port(name, metal, x, y):
    top.shapes(layer(PIN[metal])).insert(pya.Box(um(x - 0.1), um(y - 0.1), um(x + 0.1), um(y + 0.1)))
    top.shapes(layer(TEXT[metal])).insert(pya.Text(name, pya.Trans(um(x), um(y))))


def place(cell, x, y):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(x), um(y))))


def boxes(cell, name):
    found = set()
    for shape in cell.shapes(layer(LAYERS[name])).each():
        box = shape.bbox()
        found.add((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
    return sorted(found)


def alternate(rail, net, fingers):
    return [rail if index % 2 == 0 else net for index in range(fingers + 1)]


def pair_strips(units, rail, drains):
    """Two-finger units sharing their sources, for interleaved devices."""
    strips = [rail]
    for unit in units:
        strips += [drains[unit], rail]
    return strips


# Rows and channel. N devices reach tracks in the lower half of the channel and P devices tracks
# in the upper half, so the two rows can share x ranges. A net on both sides gets one track in
# each half, joined by a Metal3 riser.
VSS_Y = 0.3
SPACE = 1.2
PITCH = 1.0
RAIL = {"pmos": "vdd", "nmos": "vss"}

devices = []


def add(kind, size, strips, gates, strap="m1"):
    finger, length = size[0], size[1]
    fingers = len(gates)
    cell = layout.create_cell(kind, "SG13_dev", {"w": f"{round(finger * fingers, 3)}u", "l": f"{length}u", "ng": fingers})
    metal = [(a, c) for a, b, c, d in boxes(cell, "m1") if b == 0 and abs(d - finger) < 1e-6]
    poly = [(a, c) for a, b, c, d in boxes(cell, "poly")]
    assert len(metal) == len(strips) and len(poly) == len(gates), (kind, len(metal), len(poly))
    width = max(box[2] for box in boxes(cell, "activ"))
    devices.append({"kind": kind, "cell": cell, "finger": finger, "strips": strips, "gates": gates,
                    "metal": metal, "poly": poly, "width": width, "strap": strap})
    return devices[-1]


# logic, then the switches of the timing node
logic = [
    ("nmos", DELAY, ["vss", "clkd1"], ["clk"]),
    ("pmos", DELAY, ["vdd", "clkd1"], ["clk"]),
    ("nmos", DELAY, ["vss", "clkd2"], ["clkd1"]),
    ("pmos", DELAY, ["vdd", "clkd2"], ["clkd1"]),
    ("nmos", DELAY, ["vss", "clkdb"], ["clkd2"]),
    ("pmos", DELAY, ["vdd", "clkdb"], ["clkd2"]),
    ("nmos", SET_N, ["vss", "set", "vss", "set"], ["clk", "clkdb", "pd"]),
    ("pmos", SET_P, ["vdd", None, None, "set"], ["clk", "clkdb", "pd"]),
    ("nmos", HOLD_N, ["vss", "qn", "vss"], ["set", "q"]),
    ("pmos", HOLD_P, ["vdd", None, "qn"], ["set", "q"]),
    ("nmos", LATCH_N, ["vss", "q", "vss", "q", "vss"], ["comp", "pd", "clk", "qn"]),
    ("pmos", LATCH_P, ["vdd", None, None, None, "q"], ["comp", "pd", "clk", "qn"]),
    ("nmos", OUTPUT_N, ["vss", "comp"], ["o2"]),
    ("pmos", OUTPUT_P, ["vdd", "comp"], ["o2"]),
    ("nmos", BUFFER_N, ["vss", "winb"], ["q"]),
    ("pmos", BUFFER_P, ["vdd", "winb"], ["q"]),
    ("nmos", BUFFER_N, ["vss", "window"], ["winb"]),
    ("pmos", BUFFER_P, ["vdd", "window"], ["winb"]),
    ("pmos", SERIES_SWITCH[:2], alternate("vdd", "rtop", SERIES_SWITCH[2]), ["winb"] * SERIES_SWITCH[2]),
]
cursor = {"nmos": 0.0, "pmos": 0.0}
for kind, size, strips, gates in logic:
    item = add(kind, size, strips, gates)
    item["x"] = cursor[kind]
    cursor[kind] += item["width"] + SPACE

# Comparator. The pair goes under the right edge of ct2, with the discharge switch and the gain
# stage's sink just left of it. The gain stage's source and the loads follow the logic in the row
# above, so o1 and c1 meet the pair at its loads.
trim_box = trim_cell.dbbox()
CT1_X = trim_box.width() + 2.0
PAIR_X = CT1_X + CT1 + 2.4 + CT2 - 4.0
units = ["a", "b", "b", "a"] * (PAIR[2] // 4)
sink = add("nmos", GAIN_N, alternate("vss", "o2", GAIN_N[2]), ["nbias"] * GAIN_N[2])
discharge = add("nmos", DISCHARGE, ["vss", "ramp"], ["winb"])
pair = add("nmos", PAIR, ["tail"] + pair_strips(units, "tail", {"a": "c1", "b": "o1"}) + ["tail"],
           ["tail"] + [{"a": "ramp", "b": "vth"}[unit] for unit in units for _ in range(2)] + ["tail"])
# The tail's gates share one poly strap with a single contact at its left end. A Metal1 strap
# over 72 fingers added about 16 fF to nbias, and the bias line needs no low gate resistance.
# band capacitor right of the pair, its gate strap on the o1 track
band = add("nmos", BAND, ["vss"] * (BAND[2] + 1), ["o1"] * BAND[2])
lower = [sink, discharge, pair, band, add("nmos", TAIL, alternate("vss", "tail", TAIL[2]), ["nbias"] * TAIL[2], strap="poly")]
units = ["a", "b"] * (LOAD[2] // 2)
upper = [
    add("pmos", GAIN_P, alternate("vdd", "o2", GAIN_P[2]), ["o1"] * GAIN_P[2]),
    add("pmos", PULL_UP, ["vdd", "o2"], ["pdb"]),
    add("pmos", PULL_UP, ["vdd", "o1"], ["pdb"]),
    add("pmos", LOAD, pair_strips(units, "vdd", {"a": "c1", "b": "o1"}), ["c1"] * 2 * LOAD[2]),
    add("pmos", DIVIDER_SWITCH, ["vdd", "dtop"], ["pd"]),
]
# The pair reaches at least 4 um under cf2, so vth can drop straight into its track.
CF2_X = CT1_X + CT1 + CT2 + 6.7 + R_TIMING[1] * 1.6 + 2.6
PAIR_X = max(PAIR_X, CF2_X + 4.0 - pair["width"])
cursor["nmos"] = max(cursor["nmos"], PAIR_X - sink["width"] - discharge["width"] - 2 * SPACE)
for item in lower + upper:
    item["x"] = cursor[item["kind"]]
    cursor[item["kind"]] += item["width"] + SPACE
row_right = max(cursor.values())


# The channel is drawn twice. Joins and risers can stretch a track after the rows are packed, so
# the second pass packs the rows with the stretched spans of the first.
def build(preset):
    def gate_y(item):
        return item["y0"] + item["finger"] + 0.33 if item["kind"] == "nmos" else item["y0"] - 0.33


    # connection points of every net on each side of the channel
    pins = {}
    for item in devices:
        side = "low" if item["kind"] == "nmos" else "high"
        x = item["x"]
        if item["strap"] == "poly":
            pins.setdefault((item["gates"][0], side), []).append(x + sum(item["poly"][0]) / 2)
        elif len(set(item["gates"])) == 1:
            pins.setdefault((item["gates"][0], side), []).append(x + (item["metal"][0][0] + item["metal"][-1][1]) / 2)
        else:
            for (left, right), net in zip(item["poly"], item["gates"]):
                pins.setdefault((net, side), []).append(x + (left + right) / 2)
        for net in dict.fromkeys(item["strips"]):
            if net in (RAIL[item["kind"]], None):
                continue
            xs = [x + (a + c) / 2 for (a, c), name in zip(item["metal"], item["strips"]) if name == net]
            pins.setdefault((net, side), []).append(xs[len(xs) // 2])

    # Ramp and threshold take the lowest tracks, each with a grounded track above it, so no logic
    # net runs beside them.
    FIRST = ["ramp", "shield1", "vth", "shield2"]
    span = {key: [min(xs), max(xs)] for key, xs in pins.items()}
    for key, (left, right) in preset.items():
        known = span.get(key, [left, right])
        span[key] = [min(left, known[0]), max(right, known[1])]
    pair_left, pair_right = pair["x"], pair["x"] + pair["width"]
    span["vth", "low"] = [pair_left, pair_right]
    span["ramp", "low"][0] -= 1.0
    span["shield1", "low"] = [span["ramp", "low"][0] - 1.5, pair_right]
    span["shield2", "low"] = [span["ramp", "low"][0] - 1.5, pair_right]
    rows = {"low": [], "high": []}
    track_row = {}


    def assign(key):
        side = key[1]
        left, right = span[key]
        for index, taken in enumerate(rows[side]):
            if all(right + 1.5 < a or left - 1.5 > b for a, b in taken):
                taken.append((left, right))
                track_row[key] = index
                return
        rows[side].append([(left, right)])
        track_row[key] = len(rows[side]) - 1


    for net in FIRST:
        rows["low"].append([tuple(span[net, "low"])])
        track_row[net, "low"] = len(rows["low"]) - 1
    for key in sorted(span, key=lambda key: span[key][0] - span[key][1]):
        if key not in track_row:
            assign(key)

    tallest_n = max(item["finger"] for item in devices if item["kind"] == "nmos")
    tallest_p = max(item["finger"] for item in devices if item["kind"] == "pmos")
    N_TOP = VSS_Y + 0.9 + tallest_n
    LOW_Y = N_TOP + 1.3
    HIGH_Y = LOW_Y + PITCH * (len(rows["low"]) + len(rows["high"]))
    P_BOTTOM = HIGH_Y + 1.0
    VDD_Y = P_BOTTOM + tallest_p + 0.9
    TRACK = {}
    for key, index in track_row.items():
        TRACK[key] = LOW_Y + PITCH * index if key[1] == "low" else HIGH_Y - PITCH * index
    used = []

    # devices, gates and strips to their tracks
    for item in devices:
        kind, finger, x = item["kind"], item["finger"], item["x"]
        side = "low" if kind == "nmos" else "high"
        y0 = N_TOP - finger if kind == "nmos" else P_BOTTOM
        y1 = y0 + finger
        item["y0"] = y0
        place(item["cell"], x, y0)
        metal = [(x + a, x + c) for a, c in item["metal"]]
        poly = [(x + a, x + c) for a, c in item["poly"]]
        centres = [(a + c) / 2 for a, c in metal]
        strips, gates = item["strips"], item["gates"]

        below = kind == "pmos"
        gy = gate_y(item)
        low, high = (gy - 0.15, y0 - 0.15) if below else (y1 + 0.15, gy + 0.15)
        if item["strap"] == "poly":
            rect("poly", poly[0][0] - 0.085, min(low, gy - 0.15), poly[-1][1] + 0.085, max(high, gy + 0.15))
            poly_contact(sum(poly[0]) / 2, gy)
            stubs = [(sum(poly[0]) / 2, gates[0])]
        elif len(set(gates)) == 1:
            rect("poly", poly[0][0] - 0.085, min(low, gy - 0.15), poly[-1][1] + 0.085, max(high, gy + 0.15))
            for left, right in poly:
                poly_contact((left + right) / 2, gy)
            rect("m1", metal[0][0], gy - 0.13, metal[-1][1], gy + 0.13)
            stubs = [((metal[0][0] + metal[-1][1]) / 2, gates[0])]
        else:
            stubs = []
            for (left, right), net in zip(poly, gates):
                rect("poly", left, min(low, gy - 0.15), right, max(high, gy + 0.15))
                poly_contact((left + right) / 2, gy)
                stubs.append(((left + right) / 2, net))
        for xs, net in stubs:
            vline("m1", xs, gy, TRACK[net, side], 0.16)
            via("via1", xs, TRACK[net, side])

        rail = RAIL[kind]
        outer = y1 if below else y0
        rail_y = VDD_Y if below else VSS_Y
        for xc, net in zip(centres, strips):
            if net == rail:
                vline("m1", xc, outer, rail_y, 0.16)
        others = [net for net in dict.fromkeys(strips) if net not in (rail, None)]
        for level, net in enumerate(others):
            yb = round((y0 + finger * (level + 1) / (len(others) + 1)) / 0.005) * 0.005
            xs = [xc for xc, name in zip(centres, strips) if name == net]
            for xc in xs:
                via("via1", xc, yb)
            hline("m2", min(xs) - 0.15, max(xs) + 0.15, yb)
            xr = xs[len(xs) // 2]
            used.append(xr)
            via("via2", xr, yb)
            via("via2", xr, TRACK[net, side])
            vline("m3", xr, yb, TRACK[net, side], 0.2)

    drops = []


    def free(x_from, x_to, direction=1):
        """A riser position clear of every Metal3 riser and Metal4 drop, searched from x_from towards x_to."""
        position = x_from
        while (position - x_to) * direction <= 0:
            if all(abs(position - other) > 0.6 for other in used) and all(abs(position - other) > 1.0 for other in drops):
                position = round(position / 0.005) * 0.005
                drops.append(position)
                return position
            position += 0.1 * direction
        raise ValueError(f"no free riser between {x_from} and {x_to}")


    def widen(key, x):
        span[key] = [min(span[key][0], x), max(span[key][1], x)]


    # nets on both sides: the halves joined by a Metal3 riser
    for net in sorted({net for net, side in TRACK if (net, "low") in TRACK and (net, "high") in TRACK}):
        left = max(span[net, "low"][0], span[net, "high"][0])
        right = min(span[net, "low"][1], span[net, "high"][1])
        if left > right:
            left, right = sorted((span[net, "low"][1], span[net, "high"][0]) if span[net, "low"][1] < span[net, "high"][0] else (span[net, "high"][1], span[net, "low"][0]))
        xj = free((left + right) / 2, right + 20.0)
        widen((net, "low"), xj)
        widen((net, "high"), xj)
        via("via2", xj, TRACK[net, "low"])
        via("via2", xj, TRACK[net, "high"])
        vline("m3", xj, TRACK[net, "low"], TRACK[net, "high"], 0.2)

    # capacitor band over the rows
    CAP_Y = VDD_Y + 5.0
    trim_x, trim_y = -trim_box.left, CAP_Y + 2.0 - trim_box.bottom


    def trim_label(name):
        """Position and metal of a port label of the trim array."""
        for metal, spec in TEXT.items():
            for shape in trim_cell.shapes(layer(spec)).each():
                if shape.is_text() and shape.text.string == name:
                    position = shape.text.trans.disp
                    return trim_x + position.x / 1000, trim_y + position.y / 1000, metal
        raise KeyError(name)


    def riser(net, x_at, y_at, side="low"):
        """Metal4 from a point above the rows down to a track or a rail."""
        if net in ("vdd", "vss"):
            rail_y = VDD_Y if net == "vdd" else VSS_Y
            stack(x_at, rail_y, ["via1", "via2", "via3"])
            vline("m4", x_at, rail_y, y_at)
        else:
            stack(x_at, TRACK[net, side], ["via2", "via3"])
            vline("m4", x_at, TRACK[net, side], y_at)
            widen((net, side), x_at)


    # The timing capacitors sit over the pair's left end and the threshold capacitors over its right
    # end, so ramp and vth rise straight from the pair into their plates.
    place(trim_cell, trim_x, trim_y)
    caps = {}


    def capacitor(name, width, x, height=None):
        height = height or width
        cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{width}u", "l": f"{height}u"})
        place(cell, x + 0.6, CAP_Y + 0.6)
        caps[name] = (x + 0.6, CAP_Y + 0.6, width, height)
        return x + width + 1.2


    x = capacitor("ct1", CT1, CT1_X) + 1.2
    x = capacitor("ct2", CT2, x) + 2.5
    timing_x = x
    x += R_TIMING[1] * 1.6 + 2.0
    x = max(x, pair_right - 10.0)
    x = capacitor("cf2", CF2[0], x, CF2[1]) + 1.2
    x = capacitor("cf2b", CF2[0], x, CF2[1]) + 2.5
    x = capacitor("cf1", CF1, x) + 2.5
    divider_x = x


    def bottom_riser(name, net, toward=1):
        cx, cy, side, _ = caps[name]
        xd = free(cx + 1.0, cx + side - 1.0) if toward > 0 else free(cx + side - 1.0, cx + 1.0, -1)
        via("via4", xd, cy - 0.3)
        riser(net, xd, cy - 0.3)


    def top_island(name, xd):
        """TM1 from a cap's top out over a Metal5 island below its edge, down to Metal4."""
        cx, cy, _, _ = caps[name]
        rect("tm1", xd - 1.0, cy + 0.5, xd + 1.0, cy - 2.6)
        rect("m5", xd - 0.6, cy - 1.3, xd + 0.6, cy - 2.5)
        square("topvia1", xd, cy - 1.85, 0.42)
        via("via4", xd, cy - 1.85)
        vline("m4", xd, cy - 2.1, cy - 1.6)
        return cy - 1.85


    # ct1 and ct2 side by side: tops and bottoms joined; trim top over TopMetal2 into ct1
    def join(left, right):
        (x1, y1, s1, h1), (x2, y2, s2, h2) = caps[left], caps[right]
        rect("tm1", x1 + s1 - 1.0, y1 + 2.0, x2 + 1.0, y1 + 6.0)
        rect("m5", x1 + s1, y1 - 0.6, x2, y1 + min(h1, h2) + 0.6)


    join("ct1", "ct2")
    (x1, y1, s1, _), (x2, y2, s2, _) = caps["ct1"], caps["ct2"]
    tx, ty, _ = trim_label("top")
    landing = min(ty, y1 + s1 - 3.0)
    square("topvia2", x1 + 3.0, landing, 0.9)
    square("tm1", x1 + 3.0, landing, 2.0)
    square("tm2", x1 + 3.0, landing, 2.0)
    hline("tm2", tx - 0.5, x1 + 3.0, ty, 2.0)
    vline("tm2", x1 + 3.0, ty, landing, 2.0)

    # ramp: ct2's top down to the ramp track over the pair
    xr = free(x2 + s2 - 1.5, x2 + 1.5, -1)
    riser("ramp", xr, top_island("ct2", xr))

    # vth: cf2's top down to the vth track over the pair
    cx, cy, side, _ = caps["cf2"]
    xv = free(max(cx + 1.5, pair_left + 2.0), pair_right)
    riser("vth", xv, top_island("cf2", xv))

    # capacitor bottoms; cf1's bottom plate is vth, its top vdd
    for name in ("ct1", "ct2", "cf2"):
        bottom_riser(name, "vss")
    # cf2's halves joined; its top to cf1's bottom, TM1 out below cf2's right edge, Metal5 on to cf1's plate
    join("cf2", "cf2b")
    cx, cy, side, _ = caps["cf1"]
    xi = caps["cf2b"][0] + CF2[0] - 1.5
    top_island("cf2b", xi)
    rect("m5", xi - 0.6, cy - 2.5, cx + 2.0, cy - 1.3)
    rect("m5", cx, cy - 2.5, cx + 2.0, cy - 0.6)
    xd = free(cx + side / 2, cx + side - 1.5)
    riser("vdd", xd, top_island("cf1", xd))

    # trim array substrate tie to the rail, trim bits as ports
    tie_x, tie_y, _ = trim_label("vss")
    xd = free(tie_x, tie_x + 30.0)
    hline("m1", tie_x, xd, tie_y, 0.6)
    stack(xd, tie_y, ["via1", "via2", "via3"])
    riser("vss", xd, tie_y)
    for bit in range(4):
        px, py, metal = trim_label(f"b{bit}")
        square(metal, px, py, 0.26)
        port(f"trim{bit}", metal, px, py)

    # resistors: straight rppd segments, joined in series at alternate ends
    R_Y = CAP_Y + 1.6
    segments = {}


    def resistor(total, count):
        length = round(total / count / 0.005) * 0.005
        cell = layout.create_cell("rppd", "SG13_dev", {"w": f"{R_WIDTH}u", "l": f"{length:.3f}u", "b": 0})
        return cell, length


    divider_cell, divider_length = resistor(R_DIVIDER_TOP[0] + R_DIVIDER_BOTTOM[0], R_DIVIDER_TOP[1] + R_DIVIDER_BOTTOM[1])
    timing_cell, timing_length = resistor(*R_TIMING)

    # divider: top (a) and bottom (b) segments interleaved with one centroid
    count = R_DIVIDER_TOP[1] + R_DIVIDER_BOTTOM[1]
    tops = {round((index + 0.5) * count / R_DIVIDER_TOP[1] - 0.5) for index in range(R_DIVIDER_TOP[1])}
    ORDER = "".join("a" if index in tops else "b" for index in range(count))
    heads = []
    for index, which in enumerate(ORDER):
        sx = divider_x + index * 1.6
        place(divider_cell, sx, R_Y)
        heads.append((which, sx + R_WIDTH / 2))
    ends = {"low": R_Y - 0.28, "high": R_Y + divider_length + 0.28}
    for which, first_net, last_net, lift in (("a", "dtop", "vth", 0.9), ("b", "vth", "vss", 1.6)):
        chain = [xh for kind, xh in heads if kind == which]
        end = "low"
        for left, right in zip(chain, chain[1:]):
            end = "high" if end == "low" else "low"
            sign = 1 if end == "high" else -1
            yj = ends[end] + sign * lift
            for xh in (left, right):
                vline("m1", xh, ends[end], yj, 0.16)
                via("via1", xh, yj)
            hline("m2", left, right, yj)
        last = "high" if end == "low" else "low"
        for xh, net, at_end in ((chain[0], first_net, "low"), (chain[-1], last_net, last)):
            segments[net, which] = (xh, ends[at_end], at_end)

    # timing resistor: ramp at the end next to ct2
    chain = []
    for index in range(R_TIMING[1]):
        place(timing_cell, timing_x + index * 1.6, R_Y)
        chain.append(timing_x + index * 1.6 + R_WIDTH / 2)
    t_ends = {"low": R_Y - 0.28, "high": R_Y + timing_length + 0.28}
    end = "low"
    for left, right in zip(chain, chain[1:]):
        end = "high" if end == "low" else "low"
        hline("m1", left, right, t_ends[end], 0.3)
    segments["ramp", "t"] = (chain[0], t_ends["low"], "low")
    last = "high" if end == "low" else "low"
    segments["rtop", "t"] = (chain[-1], t_ends[last], last)

    # The divider's vth ends join cf1's bottom plate on Metal5, so vth never enters the channel there.
    vth_ends = [segments.pop(("vth", which)) for which in "ab"]
    for xh, yh, at_end in vth_ends:
        assert at_end == "low", "both divider chains need an even number of segments"
        stack(xh, yh, ["via1", "via2", "via3", "via4"])
    cf1_x, cf1_y, _, _ = caps["cf1"]
    rect("m5", cf1_x + CF1, yh - 0.3, max(xh for xh, _, _ in vth_ends) + 0.3, yh + 0.3)
    rect("m5", cf1_x + CF1 - 0.5, cf1_y - 0.6, cf1_x + CF1 + 0.6, yh + 0.3)

    # resistor terminals over Metal3 and Metal2 lanes to their risers
    lane = CAP_Y - 0.6
    SIDE_OF = {"ramp": "low", "rtop": "high", "dtop": "high", "vss": None}
    for (net, which), (xh, yh, at_end) in sorted(segments.items()):
        if at_end == "high":
            side = xh + 0.8
            vline("m1", xh, yh, yh + 0.5, 0.16)
            via("via1", xh, yh + 0.5)
            hline("m2", xh, side, yh + 0.5)
            via("via2", side, yh + 0.5)
            vline("m3", side, yh + 0.5, lane)
            via("via2", side, lane)
            start = side
        else:
            stack(xh, yh, ["via1", "via2"])
            vline("m3", xh, yh, lane)
            via("via2", xh, lane)
            start = xh
        xd = free(start - 0.5, start - 6.0, -1) if net == "ramp" else free(start - 6.0, start + 6.0)
        hline("m2", start, xd, lane)
        stack(xd, lane, ["via2", "via3"])
        if SIDE_OF[net]:
            riser(net, xd, lane, SIDE_OF[net])
        else:
            riser(net, xd, lane)
        lane -= 0.6

    # tracks, rails and wells
    left_edge = min(-1.0, min(a for a, b in span.values()) - 1.0)
    right_edge = max(row_right, divider_x + len(ORDER) * 1.6) + 1.0
    for key, y in TRACK.items():
        hline("m2", span[key][0], span[key][1], y)
    xg = discharge["x"] - SPACE / 2
    for net in ("shield1", "shield2"):
        span[net, "low"][0] = min(span[net, "low"][0], xg)
        hline("m2", xg, span[net, "low"][1], TRACK[net, "low"])
        via("via1", xg, TRACK[net, "low"])
    vline("m1", xg, VSS_Y, TRACK["shield2", "low"], 0.16)
    for y, ntap in ((VSS_Y, False), (VDD_Y, True)):
        rect("activ", left_edge, y - 0.3, right_edge, y + 0.3)
        rect("m1", left_edge, y - 0.3, right_edge, y + 0.3)
        if not ntap:
            rect("psd", left_edge - 0.1, y - 0.4, right_edge + 0.1, y + 0.4)
        xc = left_edge + 0.25
        while xc + 0.25 <= right_edge:
            square("cont", xc, y, 0.16)
            xc += 0.5
    rect("nwell", left_edge - 0.4, P_BOTTOM - 0.9, right_edge + 0.4, VDD_Y + 0.7)

    for net in ("clk", "pd", "pdb", "nbias", "window"):
        side = "low" if (net, "low") in TRACK else "high"
        port(net, "m2", span[net, side][0], TRACK[net, side])
    port("vss", "m1", left_edge + 0.2, VSS_Y)
    port("vdd", "m1", left_edge + 0.2, VDD_Y)
    rect("m2", left_edge, VDD_Y + 1.0, left_edge + 0.5, VDD_Y + 1.5)
    port("pbias", "m2", left_edge + 0.25, VDD_Y + 1.25)
    return span


final = build({})
top.clear()
build(final)
for cell in layout.top_cells():
    if cell.cell_index() != top.cell_index():
        layout.delete_cell(cell.cell_index())
os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
