# Binary cap_cmim trim array: bit columns in a ring of dummies, bottom-plate switches outside the ring
# klayout -b -r layout/trim_array.py -rd output=build/gds/trim_array.gds
import os
import sys

TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path += [os.path.join(TECH, "python"), os.path.join(TECH, "python/pycell4klayout-api/source/python")]
import pya
import sg13g2_pycell_lib  # noqa: F401 (registers SG13_dev)

UNIT = 6.3
SWITCH_FINGER = 1.0

# A 3.3 um gap keeps the bottom plates 2.1 um apart, which holds the plate-to-plate coupling of two
# bits to about 0.2 fF a shared edge, and leaves room for the free slot's plate short (TM1.b).
GAP = 3.3
PITCH = UNIT + GAP

# core, top row first: bit of each unit, "d" for the free slot
CORE = [
    [2, 3, 3, 1],
    [2, 3, 3, 1],
    [2, 3, 3, "d"],
    [2, 3, 3, 0],
]

# Every bottom-plate line leaves its column at one edge and passes under no plate of another bit,
# because a floating plate couples into any line below it. Bit 1 sits above bit 0 and the free
# slot, so it leaves upwards.
EXIT = {0: "bottom", 1: "top", 2: "bottom", 3: "bottom"}

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "topvia2": (133, 0), "tm2": (134, 0),
}
PIN = {"m1": (8, 2), "m2": (10, 2), "tm2": (134, 2)}
TEXT = {"m1": (8, 25), "m2": (10, 25), "tm2": (134, 25)}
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


def stack(x, y, cuts):
    for cut in cuts:
        via(cut, x, y)
    for metal in {VIAS[cut][1] for cut in cuts[:-1]}:
        vline(metal, x, y - 0.25, y + 0.25, 0.29)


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


ROWS, COLUMNS = len(CORE) + 2, len(CORE[0]) + 2

# capacitor grid: ring of dummies around the core
unit = layout.create_cell("cmim", "SG13_dev", {"w": f"{UNIT}u", "l": f"{UNIT}u"})
units = {}
for row in range(ROWS):
    for column in range(COLUMNS):
        place(unit, column * PITCH, row * PITCH)
        ring = row in (0, ROWS - 1) or column in (0, COLUMNS - 1)
        units[row, column] = "ring" if ring else CORE[ROWS - 2 - row][column - 1]

# Tops of the core units are joined on TM1. A side with no neighbour to join gets a stub over its
# own Metal5 margin, so that every unit's top covers its margin on all four sides alike.
STUB = 1.0
for (row, column), bit in units.items():
    if bit in ("ring", "d"):
        continue
    x, y = column * PITCH, row * PITCH
    for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
        joined = units.get((row + dy, column + dx)) not in ("ring", "d", None)
        if joined and (dx < 0 or dy < 0):
            continue
        reach = PITCH - UNIT if joined else STUB
        if dx:
            edge = x + UNIT if dx > 0 else x
            rect("tm1", edge, y + UNIT / 2 - 1.5, edge + dx * reach, y + UNIT / 2 + 1.5)
        else:
            edge = y + UNIT if dy > 0 else y
            rect("tm1", x + UNIT / 2 - 1.5, edge, x + UNIT / 2 + 1.5, edge + dy * reach)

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
    elif row == ROWS - 1:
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

# free slot: plates joined to the ring dummy beside it
for (row, column), bit in units.items():
    if bit != "d":
        continue
    x, y = column * PITCH, row * PITCH
    step = 1 if column >= COLUMNS // 2 else -1
    assert units[row, column + step] == "ring", "the free slot must touch the ring"
    low, high = sorted((x, x + step * PITCH))
    rect("m5", low + UNIT, y - 0.6, high, y + UNIT + 0.6)
    rect("tm1", low + UNIT, y + UNIT / 2 - 1.5, high, y + UNIT / 2 + 1.5)


def topvia2(x, y):
    square("topvia2", x, y, 0.9)
    square("tm1", x, y, 2.0)
    square("tm2", x, y, 2.0)


# top plate out to the right over TM2
exit_row, exit_column = ROWS // 2, COLUMNS - 2
assert units[exit_row, exit_column] not in ("d", "ring")
xt, yt = exit_column * PITCH + UNIT / 2, exit_row * PITCH + UNIT / 2
topvia2(xt, yt)
right = COLUMNS * PITCH
hline("tm2", xt, right, yt, 2.0)
port("top", "tm2", right - 0.5, yt)

# bottom-plate groups: the units of one bit in one column share a line and a switch
groups = {}
for (row, column), bit in units.items():
    if bit in ("ring", "d"):
        continue
    groups.setdefault((column, bit), []).append(row)
slots = {}
for column, bit in sorted(groups):
    slots.setdefault((column, EXIT[bit]), []).append(bit)


def line_x(column, bit):
    members = slots[column, EXIT[bit]]
    return column * PITCH + UNIT / 2 + 3.0 * (members.index(bit) - (len(members) - 1) / 2)


# Every unit has the same via stack in the Metal5 margin on its exit side, down to its line on
# Metal2, so each bit's plate parasitic grows with its unit count.
for (column, bit), rows in groups.items():
    xl = line_x(column, bit)
    for row in rows:
        yv = row * PITCH - 0.3 if EXIT[bit] == "bottom" else row * PITCH + UNIT + 0.3
        stack(xl, yv, ["via2", "via3", "via4"])

wire = {}
SIDE = {"bottom": (-1, -0.6), "top": (1, (ROWS - 1) * PITCH + UNIT + 0.6)}
ports = {}
for side, (sign, edge) in SIDE.items():
    members = [(column, bit) for (column, bit) in sorted(groups) if EXIT[bit] == side]
    if not members:
        continue
    tie_y = edge + sign * 0.9
    near = tie_y + sign * 0.8
    y0 = near if sign > 0 else near - SWITCH_FINGER
    y1 = y0 + SWITCH_FINGER
    ymid = y0 + SWITCH_FINGER / 2
    gy = y0 - 0.33 if sign < 0 else y1 + 0.33

    # switches: one 1 um finger a unit, below or above their lines
    drains, straps = {}, {}
    for column, bit in members:
        rows = groups[column, bit]
        xl = line_x(column, bit)
        fingers = len(rows)
        cell = layout.create_cell("nmos", "SG13_dev", {"w": f"{fingers * SWITCH_FINGER}u", "l": "0.13u", "ng": fingers})
        width = max(box[2] for box in boxes(cell, "activ"))
        x = xl - width / 2
        place(cell, x, y0)
        strips = [(x + a, x + c) for a, b, c, d in boxes(cell, "m1") if b == 0 and abs(d - SWITCH_FINGER) < 1e-6]
        gates = [(x + a, x + c) for a, b, c, d in boxes(cell, "poly")]
        centres = [(a + c) / 2 for a, c in strips]

        # gate strap and contacts
        if sign < 0:
            rect("poly", gates[0][0] - 0.085, gy - 0.15, gates[-1][1] + 0.085, y0 - 0.15)
        else:
            rect("poly", gates[0][0] - 0.085, y1 + 0.15, gates[-1][1] + 0.085, gy + 0.15)
        for left, right_edge in gates:
            cx = (left + right_edge) / 2
            square("poly", cx, gy, 0.3)
            square("cont", cx, gy, 0.16)
        rect("m1", strips[0][0], gy - 0.13, strips[-1][1], gy + 0.13)
        straps.setdefault(bit, []).append((centres[0] + centres[-1]) / 2)

        # sources to the tie, drains to the line
        for index in range(0, len(strips), 2):
            vline("m1", centres[index], near, tie_y, 0.16)
        for xd in centres[1::2]:
            via("via1", xd, ymid)
        hline("m2", min(centres[1::2] + [xl]), max(centres[1::2] + [xl]), ymid, 0.29)
        far = max(rows) if sign < 0 else min(rows)
        yv = far * PITCH - 0.3 if sign < 0 else far * PITCH + UNIT + 0.3
        vline("m2", xl, ymid, yv)
        wire[bit] = wire.get(bit, 0) + abs(yv - ymid) + abs(max(centres[1::2] + [xl]) - min(centres[1::2] + [xl]))
        drains.setdefault(bit, []).append(xl)

    # A bit split over columns is joined by a Metal2 bus beyond the gates, 2 um from its gate line.
    track = gy + sign * 0.8
    for bit in sorted(drains):
        if len(drains[bit]) == 1:
            ports[bit] = ("m1", straps[bit][0], gy)
            continue
        for xs in straps[bit]:
            vline("m1", xs, gy, track, 0.16)
            via("via1", xs, track)
        hline("m2", min(straps[bit]), max(straps[bit]), track)
        ports[bit] = ("m2", straps[bit][0], track)
        track += sign * 2.0
        for xl in drains[bit]:
            via("via2", xl, ymid)
            vline("m3", xl, ymid, track)
            via("via2", xl, track)
            wire[bit] += abs(track - ymid)
        hline("m2", min(drains[bit]), max(drains[bit]), track)
        wire[bit] += max(drains[bit]) - min(drains[bit])
        track += sign * 0.8

    # substrate tie, joined to the dummy ring at the first gap
    xs = [line_x(column, bit) for column, bit in members]
    xv = UNIT + GAP / 2
    tie_left, tie_right = xv - 0.5, max(xs) + 2.0
    rect("activ", tie_left, tie_y - 0.3, tie_right, tie_y + 0.3)
    rect("psd", tie_left - 0.1, tie_y - 0.4, tie_right + 0.1, tie_y + 0.4)
    rect("m1", tie_left, tie_y - 0.3, tie_right, tie_y + 0.3)
    xc = tie_left + 0.25
    while xc + 0.25 <= tie_right:
        square("cont", xc, tie_y, 0.16)
        xc += 0.5
    yv = edge - sign * 0.3
    stack(xv, yv, ["via1", "via2", "via3", "via4"])
    vline("m1", xv, yv, tie_y)
    if side == "bottom":
        port("vss", "m1", tie_left + 1.0, tie_y)

for bit, (metal, x, y) in sorted(ports.items()):
    port(f"b{bit}", metal, x, y)

os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
