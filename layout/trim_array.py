# Binary cap_cmim trim array: common-centroid core in a ring of dummies, bottom-plate switches below
# klayout -b -r layout/trim_array.py -rd output=build/gds/trim_array.gds
import os
import sys

TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path += [os.path.join(TECH, "python"), os.path.join(TECH, "python/pycell4klayout-api/source/python")]
import pya
import sg13g2_pycell_lib  # noqa: F401 (registers SG13_dev)

UNIT = 6.3
SWITCH_FINGER = 1.0

# The gap keeps unit tops 1.64 um (TM1.b) from the dummies' tops.
PITCH = UNIT + 2.0

# core, top row first: bit of each unit, "d" for the free slot
CORE = [
    [3, 2, 3, 3],
    [3, 0, 1, 2],
    [2, 1, "d", 3],
    [3, 3, 2, 3],
]
# each bit's line under a core column, from the column's left edge
LINE = {0: 1.0, 1: 2.5, 2: 4.0, 3: 5.5, "d": 1.0}

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "topvia2": (133, 0), "tm2": (134, 0),
}
PIN = {"m1": (8, 2), "tm2": (134, 2)}
TEXT = {"m1": (8, 25), "tm2": (134, 25)}
VIAS = {"via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4"), "via4": ("m4", "m5")}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("trim_array")


def um(value):
    return int(round(value * 1000))


def layer(spec):
    return layout.layer(*spec)


def rect(name, x1, y1, x2, y2):
    top.shapes(layer(LAYERS[name])).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def square(name, x, y, size):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hline(name, x1, x2, y, width=0.3):
    rect(name, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vline(name, x, y1, y2, width=0.3):
    rect(name, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def via(cut, x, y):
    square(cut, x, y, 0.19)
    for metal in VIAS[cut]:
        square(metal, x, y, 0.29)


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


# capacitor grid: ring of dummies around the core
unit = layout.create_cell("cmim", "SG13_dev", {"w": f"{UNIT}u", "l": f"{UNIT}u"})
units = {}
for row in range(6):
    for column in range(6):
        place(unit, column * PITCH, row * PITCH)
        ring = row in (0, 5) or column in (0, 5)
        units[row, column] = "ring" if ring else CORE[4 - row][column - 1]

# tops of the core units joined on TM1
for (row, column), bit in units.items():
    if bit in ("ring", "d"):
        continue
    x, y = column * PITCH, row * PITCH
    if units.get((row, column + 1)) not in ("ring", "d", None):
        rect("tm1", x + UNIT, y + UNIT / 2 - 1.5, x + PITCH, y + UNIT / 2 + 1.5)
    if units.get((row + 1, column)) not in ("ring", "d", None):
        rect("tm1", x + UNIT / 2 - 1.5, y + UNIT, x + UNIT / 2 + 1.5, y + PITCH)

# ring dummies: bottoms joined on Metal5, each top shorted to its bottom outside the ring
for (row, column), bit in units.items():
    if bit != "ring":
        continue
    x, y = column * PITCH, row * PITCH
    if units.get((row, column + 1)) == "ring":
        rect("m5", x + UNIT, y - 0.6, x + PITCH, y + UNIT + 0.6)
    if units.get((row + 1, column)) == "ring":
        rect("m5", x - 0.6, y + UNIT, x + UNIT + 0.6, y + PITCH)
    centre = UNIT / 2
    if row == 0:
        dx, dy = 0, -1
    elif row == 5:
        dx, dy = 0, 1
    elif column == 0:
        dx, dy = -1, 0
    else:
        dx, dy = 1, 0
    cx = x + centre + dx * (centre + 0.91)
    cy = y + centre + dy * (centre + 0.91)
    square("topvia1", cx, cy, 0.42)
    rect("m5", x + centre + dx * centre - 1.0 * (dx == 0), y + centre + dy * centre - 1.0 * (dy == 0),
         cx + dx * 0.31 + 1.0 * (dx == 0), cy + dy * 0.31 + 1.0 * (dy == 0))
    rect("tm1", x + centre + dx * centre - 1.0 * (dx == 0), y + centre + dy * centre - 1.0 * (dy == 0),
         cx + dx * 0.63 + 1.0 * (dx == 0), cy + dy * 0.63 + 1.0 * (dy == 0))


def topvia2(x, y):
    square("topvia2", x, y, 0.9)
    square("tm1", x, y, 2.0)
    square("tm2", x, y, 2.0)


# free slot: top to a ring dummy over TM2, bottom down to the first bus shield
for (row, column), bit in units.items():
    if bit == "d":
        x, y = column * PITCH + UNIT / 2, row * PITCH + UNIT / 2
        topvia2(x, y)
        topvia2(x, UNIT / 2)
        vline("tm2", x, UNIT / 2, y, 2.0)

# top plate out to the right over TM2
exit_row, exit_column = 2, 4
xt, yt = exit_column * PITCH + UNIT / 2, exit_row * PITCH + UNIT / 2
topvia2(xt, yt)
right = 6 * PITCH
hline("tm2", xt, right, yt, 2.0)
port("top", "tm2", right - 0.5, yt)

# Bottom-plate lines run on Metal3, two levels under the plates. On Metal4 they passed close under
# other bits' plates, and with a floating bit that coupling made the code steps uneven.
BUS = {3: -2.2, 2: -3.4, 1: -4.6}
SHIELDS = [-1.6, -2.8, -4.0, -5.2]
VSS_Y = -5.8
ACTIV_TOP = -6.6
# Each switch sits under its own lines, so bit 0's line runs straight down to its switch.
RISER = {3: 4 * PITCH + 0.3, 2: PITCH + 3.2, 1: 2 * PITCH + 6.65, 0: 2 * PITCH + LINE[0]}
lines = {bit: [] for bit in (0, 1, 2, 3)}
for (row, column), bit in units.items():
    x, y = column * PITCH, row * PITCH - 0.3
    if bit == "ring":
        continue
    x += LINE[bit]
    via("via4", x, y)
    via("via3", x, y)
    vline("m4", x, y - 0.25, y + 0.25, 0.29)
    end = SHIELDS[0] if bit == "d" else BUS.get(bit, ACTIV_TOP - SWITCH_FINGER / 2)
    vline("m3", x, end, y)
    if bit == "d":
        via("via2", x, end)
    elif x not in lines[bit]:
        lines[bit].append(x)
        via("via2", x, end)

# switches: one 1 um finger a unit, gates at the bottom edge
for bit in (3, 2, 1, 0):
    fingers = 2 ** bit
    cell = layout.create_cell("nmos", "SG13_dev", {"w": f"{fingers * SWITCH_FINGER}u", "l": "0.13u", "ng": fingers})
    width = max(box[2] for box in boxes(cell, "activ"))
    x = RISER[bit] - width / 2
    y0 = ACTIV_TOP - SWITCH_FINGER
    place(cell, x, y0)
    strips = [(x + a, x + c) for a, b, c, d in boxes(cell, "m1") if b == 0 and abs(d - SWITCH_FINGER) < 1e-6]
    gates = [(x + a, x + c) for a, b, c, d in boxes(cell, "poly")]
    centres = [(a + c) / 2 for a, c in strips]

    # gate strap and contacts
    gy = y0 - 0.33
    rect("poly", gates[0][0] - 0.085, gy - 0.15, gates[-1][1] + 0.085, y0 - 0.15)
    for left, right_edge in gates:
        cx = (left + right_edge) / 2
        square("poly", cx, gy, 0.3)
        square("cont", cx, gy, 0.16)
    rect("m1", strips[0][0], gy - 0.13, strips[-1][1], gy + 0.13)
    port(f"b{bit}", "m1", (centres[0] + centres[-1]) / 2, gy)

    # sources up to the tie, drains to the riser
    for index in range(0, len(strips), 2):
        vline("m1", centres[index], ACTIV_TOP, VSS_Y, 0.16)
    dy = y0 + SWITCH_FINGER / 2
    drains = centres[1::2]
    for xd in drains:
        via("via1", xd, dy)
    hline("m2", min(drains + [RISER[bit] - 0.25]), max(drains + [RISER[bit] + 0.25]), dy, 0.29)
    via("via2", RISER[bit], dy)
    if bit in BUS:
        vline("m3", RISER[bit], dy, BUS[bit])
        via("via2", RISER[bit], BUS[bit])

for bit, y in BUS.items():
    xs = lines[bit] + [RISER[bit]]
    hline("m2", min(xs), max(xs), y)

# substrate tie, bus shields and the path up to the dummy ring
tie_left, tie_right = PITCH - 1.0, 5 * PITCH
rect("activ", tie_left, VSS_Y - 0.3, tie_right, VSS_Y + 0.3)
rect("psd", tie_left - 0.1, VSS_Y - 0.4, tie_right + 0.1, VSS_Y + 0.4)
rect("m1", tie_left, VSS_Y - 0.3, tie_right, VSS_Y + 0.3)
xc = tie_left + 0.25
while xc + 0.25 <= tie_right:
    square("cont", xc, VSS_Y, 0.16)
    xc += 0.5
xv = tie_left + 0.3
for cut in ("via1", "via2", "via3"):
    via(cut, xv, VSS_Y)
vline("m2", xv, VSS_Y, SHIELDS[0])
vline("m3", xv, VSS_Y - 0.145, VSS_Y + 0.4)
vline("m4", xv, VSS_Y - 0.145, -0.3)
via("via4", xv, -0.3)
for y in SHIELDS:
    hline("m2", xv, tie_right, y)
port("vss", "m1", tie_left + 1.0, VSS_Y)

os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
