# Trimmed RC monostable on the SG13G2 PCells, with the trim array cell inside
# klayout -b -r layout/monostable.py -rd output=build/gds/monostable.gds -rd trim=build/gds/trim_array.gds
import os
import sys

TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path += [os.path.join(TECH, "python"), os.path.join(TECH, "python/pycell4klayout-api/source/python")]
import pya
import sg13g2_pycell_lib  # noqa: F401 (registers SG13_dev)

# device sizes: (finger width, length) in um
DELAY = (0.5, 1.0)
SET_P, SET_N = (2.0, 0.13), (0.5, 0.13)
LATCH_P, LATCH_N = (2.0, 0.13), (0.5, 0.13)
HOLD_P, HOLD_N = (1.0, 0.13), (0.5, 0.13)
BUFFER_P, BUFFER_N = (4.0, 0.13), (2.0, 0.13)
SERIES_SWITCH = (4.0, 0.13, 5)
DISCHARGE = (1.0, 0.13)
DIVIDER_SWITCH = (4.0, 0.13)
PAIR = (10.0, 0.5, 12)
LOAD = (4.0, 2.0, 18)
TAIL = (2.0, 2.0, 72)
GAIN_P = (4.0, 2.0, 3)
GAIN_N = (2.0, 2.0, 6)
OUTPUT_P, OUTPUT_N = (1.0, 0.13), (0.5, 0.13)
PULL_UP = (0.5, 0.13)

# resistors: rppd w, total l, segments
R_WIDTH = 0.5
R_TIMING = (401.93, 6)
R_DIVIDER_TOP = (441.55, 6)
R_DIVIDER_BOTTOM = (736.1, 10)

# capacitors, square sides
CT1, CT2 = 25.0, 22.1
CF1, CF2 = 44.7, 57.7

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "topvia2": (133, 0), "tm2": (134, 0),
}
PIN = {"m1": (8, 2), "m2": (10, 2)}
TEXT = {"m1": (8, 25), "m2": (10, 25)}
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


# rows and channel
VSS_Y = 0.3
N_TOP = 11.2
NETS = ["clk", "clkd1", "clkd2", "clkdb", "pd", "pdb", "set", "comp", "qn", "q", "winb", "window",
        "rtop", "ramp", "dtop", "vth", "c1", "o1", "tail", "o2", "nbias"]
TRACK = {net: N_TOP + 0.9 + 0.5 * index for index, net in enumerate(NETS)}
P_BOTTOM = 23.0
VDD_Y = 28.0
RAIL = {"pmos": "vdd", "nmos": "vss"}
used = []


def device(kind, finger, length, strips, gates, x):
    """Places one PCell whose strips and gates carry the given nets; returns its right edge."""
    fingers = len(gates)
    cell = layout.create_cell(kind, "SG13_dev", {"w": f"{round(finger * fingers, 3)}u", "l": f"{length}u", "ng": fingers})
    y0 = P_BOTTOM if kind == "pmos" else N_TOP - finger
    y1 = y0 + finger
    place(cell, x, y0)
    metal = [(x + a, x + c) for a, b, c, d in boxes(cell, "m1") if b == 0 and abs(d - finger) < 1e-6]
    poly = [(x + a, x + c) for a, b, c, d in boxes(cell, "poly")]
    centres = [(a + c) / 2 for a, c in metal]
    assert len(metal) == len(strips) and len(poly) == len(gates), (kind, len(metal), len(poly))

    # gates to their tracks
    below = kind == "pmos"
    gy = y0 - 0.33 if below else y1 + 0.33
    low, high = (gy - 0.15, y0 - 0.15) if below else (y1 + 0.15, gy + 0.15)
    if len(set(gates)) == 1:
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
        vline("m1", xs, gy, TRACK[net], 0.16)
        via("via1", xs, TRACK[net])
        used.append(xs)

    # strips to the rail, or to a bar over the diffusion and up or down to the track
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
        via("via2", xr, TRACK[net])
        vline("m3", xr, yb, TRACK[net], 0.2)
    return x + max(box[2] for box in boxes(cell, "activ"))


SPACE = 1.2


def pair_strips(units, rail, drains):
    """Two-finger units sharing their sources, for interleaved devices."""
    strips = [rail]
    for unit in units:
        strips += [drains[unit], rail]
    return strips


# logic, staggered so that no P and N device share an x range
x = 0.0
for kind, size, strips, gates in [
    ("nmos", DELAY, ["vss", "clkd1"], ["clk"]),
    ("pmos", DELAY, ["vdd", "clkd1"], ["clk"]),
    ("nmos", DELAY, ["vss", "clkd2"], ["clkd1"]),
    ("pmos", DELAY, ["vdd", "clkd2"], ["clkd1"]),
    ("nmos", DELAY, ["vss", "clkdb"], ["clkd2"]),
    ("pmos", DELAY, ["vdd", "clkdb"], ["clkd2"]),
    ("nmos", SET_N, ["vss", "set", "vss", "set"], ["clk", "clkdb", "pd"]),
    ("pmos", SET_P, ["vdd", None, None, "set"], ["clk", "clkdb", "pd"]),
    ("nmos", LATCH_N, ["vss", "q", "vss", "q", "vss"], ["comp", "pd", "clk", "qn"]),
    ("pmos", LATCH_P, ["vdd", None, None, None, "q"], ["comp", "pd", "clk", "qn"]),
    ("nmos", HOLD_N, ["vss", "qn", "vss"], ["set", "q"]),
    ("pmos", HOLD_P, ["vdd", None, "qn"], ["set", "q"]),
    ("nmos", BUFFER_N, ["vss", "winb"], ["q"]),
    ("pmos", BUFFER_P, ["vdd", "winb"], ["q"]),
    ("nmos", BUFFER_N, ["vss", "window"], ["winb"]),
    ("pmos", BUFFER_P, ["vdd", "window"], ["winb"]),
    ("nmos", DISCHARGE, ["vss", "ramp"], ["winb"]),
    ("pmos", SERIES_SWITCH[:2], ["vdd", "rtop"] * 2 + ["vdd", "rtop"], ["winb"] * SERIES_SWITCH[2]),
    ("pmos", DIVIDER_SWITCH, ["vdd", "dtop"], ["pd"]),
]:
    x = device(kind, size[0], size[1], strips, gates, x) + SPACE

# comparator: input pair in two-finger units ABBA, a dummy at each end
units = ["a", "b", "b", "a"] * 3
strips = ["tail"] + pair_strips(units, "tail", {"a": "c1", "b": "o1"}) + ["tail"]
gates = ["tail"] + [{"a": "ramp", "b": "vth"}[unit] for unit in units for _ in range(2)] + ["tail"]
x = device("nmos", PAIR[0], PAIR[1], strips, gates, x) + SPACE
units = ["a", "b"] * (LOAD[2] // 2)
x = device("pmos", LOAD[0], LOAD[1], pair_strips(units, "vdd", {"a": "c1", "b": "o1"}), ["c1"] * 2 * LOAD[2], x) + SPACE
x = device("pmos", PULL_UP[0], PULL_UP[1], ["vdd", "o1"], ["pdb"], x) + SPACE
x = device("nmos", TAIL[0], TAIL[1], ["vss", "tail"] * (TAIL[2] // 2) + ["vss"], ["nbias"] * TAIL[2], x) + SPACE
x = device("pmos", GAIN_P[0], GAIN_P[1], ["vdd", "o2", "vdd", "o2"], ["o1"] * GAIN_P[2], x) + SPACE
x = device("nmos", GAIN_N[0], GAIN_N[1], ["vss", "o2"] * 3 + ["vss"], ["nbias"] * GAIN_N[2], x) + SPACE
x = device("pmos", PULL_UP[0], PULL_UP[1], ["vdd", "o2"], ["pdb"], x) + SPACE
x = device("nmos", OUTPUT_N[0], OUTPUT_N[1], ["vss", "comp"], ["o2"], x) + SPACE
x = device("pmos", OUTPUT_P[0], OUTPUT_P[1], ["vdd", "comp"], ["o2"], x) + SPACE
row_right = x + 40.0


def free(x_from, x_to):
    """A drop position clear of every vertical wire of the rows, between x_from and x_to."""
    position = x_from
    while position <= x_to:
        if all(abs(position - other) > 0.6 for other in used) and all(abs(position - other) > 1.0 for other in drops):
            drops.append(position)
            return position
        position += 0.1
    raise ValueError(f"no free drop between {x_from} and {x_to}")


drops = []


def drop(net, x_at, y_at):
    """Metal4 from a point above the rows down to a track or a rail."""
    if net in TRACK:
        stack(x_at, TRACK[net], ["via2", "via3"])
        vline("m4", x_at, TRACK[net], y_at)
    else:
        rail_y = VDD_Y if net == "vdd" else VSS_Y
        stack(x_at, rail_y, ["via1", "via2", "via3"])
        vline("m4", x_at, rail_y, y_at)


# capacitors above the rows, tops down through an island of Metal5
CAP_Y = 33.0
trim_box = trim_cell.dbbox()
trim_x, trim_y = -trim_box.left, CAP_Y - trim_box.bottom
place(trim_cell, trim_x, trim_y)
x = trim_x + trim_box.right + 2.5
caps = {}
for name, side in (("ct1", CT1), ("ct2", CT2), ("cf2", CF2), ("cf1", CF1)):
    cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{side}u", "l": f"{side}u"})
    place(cell, x + 0.6, CAP_Y + 2.6)
    caps[name] = (x + 0.6, CAP_Y + 2.6, side)
    x += side + 1.2 + 2.5


def bottom_drop(name, net):
    cx, cy, side = caps[name]
    xd = free(cx + 1.0, cx + side - 1.0)
    via("via4", xd, cy - 0.3)
    drop(net, xd, cy - 0.3)


def top_drop(name, net):
    cx, cy, side = caps[name]
    xd = free(cx + 1.5, cx + side - 1.5)
    rect("tm1", xd - 1.0, cy + 0.5, xd + 1.0, cy - 2.6)
    rect("m5", xd - 0.6, cy - 1.3, xd + 0.6, cy - 2.5)
    square("topvia1", xd, cy - 1.85, 0.42)
    via("via4", xd, cy - 1.85)
    drop(net, xd, cy - 1.85)


for name in ("ct1", "ct2", "cf2"):
    bottom_drop(name, "vss")
bottom_drop("cf1", "vth")
top_drop("ct2", "ramp")
top_drop("cf2", "vth")
top_drop("cf1", "vdd")

# ct1 and ct2 side by side: tops and bottoms joined
(x1, y1, s1), (x2, y2, s2) = caps["ct1"], caps["ct2"]
rect("tm1", x1 + s1 - 1.0, y1 + 2.0, x2 + 1.0, y1 + 6.0)
rect("m5", x1 + s1, y1 - 0.6, x2, y1 + s2 + 0.6)



def trim_label(name):
    for index in layout.layer_indexes():
        for shape in trim_cell.shapes(index).each():
            if shape.is_text() and shape.text.string == name:
                position = shape.text.trans.disp
                return trim_x + position.x / 1000, trim_y + position.y / 1000
    raise KeyError(name)


# trim array top over TopMetal2 into ct1, its substrate tie down to the rail
top_y = trim_label("top")[1]
square("topvia2", x1 + 3.0, y1 + CT1 / 2, 0.9)
square("tm1", x1 + 3.0, y1 + CT1 / 2, 2.0)
hline("tm2", trim_x + trim_box.right - 1.0, x1 + 3.0, top_y, 2.0)
vline("tm2", x1 + 3.0, top_y, y1 + CT1 / 2, 2.0)
tie_y = trim_label("vss")[1]
rect("m1", trim_x + 2.5, tie_y - 0.3, trim_x + 8.3, tie_y + 0.3)
xd = free(trim_x + 3.0, trim_x + 6.0)
stack(xd, tie_y, ["via1", "via2", "via3"])
drop("vss", xd, tie_y)
for bit in range(4):
    px, py = trim_label(f"b{bit}")
    rect("m1", px - 0.13, py - 0.13, px + 0.13, py + 0.13)
    port(f"trim{bit}", "m1", px, py)

# resistors: straight rppd segments, joined in series at alternate ends
seg_x = x + 1.0
segments = {}


def resistor(total, count):
    length = round(total / count / 0.005) * 0.005
    cell = layout.create_cell("rppd", "SG13_dev", {"w": f"{R_WIDTH}u", "l": f"{length:.3f}u", "b": 0})
    return cell, length


R_Y = CAP_Y + 1.6
divider_cell, divider_length = resistor(R_DIVIDER_TOP[0] + R_DIVIDER_BOTTOM[0], R_DIVIDER_TOP[1] + R_DIVIDER_BOTTOM[1])
timing_cell, timing_length = resistor(*R_TIMING)

# divider: top (a) and bottom (b) segments interleaved with one centroid
ORDER = "babbababbababbab"
heads = []
for index, which in enumerate(ORDER):
    sx = seg_x + index * 1.6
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
    for xh, net, at_end in ((chain[0], first_net, "low"), (chain[-1], last_net, "high" if end == "low" else "low")):
        segments[net, which] = (xh, ends[at_end], at_end)

# timing resistor: a meander beside the divider
tx = seg_x + len(ORDER) * 1.6 + 1.0
chain = []
for index in range(R_TIMING[1]):
    place(timing_cell, tx + index * 1.6, R_Y)
    chain.append(tx + index * 1.6 + R_WIDTH / 2)
t_ends = {"low": R_Y - 0.28, "high": R_Y + timing_length + 0.28}
end = "low"
for left, right in zip(chain, chain[1:]):
    end = "high" if end == "low" else "low"
    hline("m1", left, right, t_ends[end], 0.3)
segments["rtop", "t"] = (chain[0], t_ends["low"], "low")
segments["ramp", "t"] = (chain[-1], t_ends["high" if end == "low" else "low"], "high" if end == "low" else "low")

# resistor terminals over Metal2 to the drops at the bottom edge
lane = CAP_Y - 0.6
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
    xd = free(start - 6.0, start + 6.0)
    hline("m2", start, xd, lane)
    stack(xd, lane, ["via2", "via3"])
    drop(net, xd, lane)
    lane -= 0.6

# rails, tracks, wells
left_edge, right_edge = -1.0, max(row_right, tx + R_TIMING[1] * 1.6 + 2.0)
for net, y in TRACK.items():
    hline("m2", left_edge, right_edge, y)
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
    port(net, "m2", left_edge + 0.2, TRACK[net])
port("vss", "m1", left_edge + 0.2, VSS_Y)
port("vdd", "m1", left_edge + 0.2, VDD_Y)
rect("m2", left_edge, VDD_Y + 1.0, left_edge + 0.5, VDD_Y + 1.5)
port("pbias", "m2", left_edge + 0.25, VDD_Y + 1.25)

os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
