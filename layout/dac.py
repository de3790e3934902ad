# DAC switches and their gating logic on the SG13G2 PCells
# klayout -b -r layout/dac.py -rd output=build/gds/dac.gds
import os
import sys

TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path += [os.path.join(TECH, "python"), os.path.join(TECH, "python/pycell4klayout-api/source/python")]
import pya
import sg13g2_pycell_lib  # noqa: F401 (registers SG13_dev)

# device sizes
REF1_N = (16, 0.13, 4)
REF1_P = (28, 0.13, 7)
REF2_N = (4, 0.13, 1)
REF2_P = (8, 0.13, 2)
CM1 = (8, 0.5, 2)
CM2 = (4, 0.5, 1)
LOGIC_P = 2
LOGIC_N = 1
NOR_N = 0.5

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
}
PIN = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2)}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25)}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("dac")
mirror = 1


def um(value):
    return int(round(value * 1000))


def layer(spec):
    return layout.layer(*spec)


def rect(name, x1, y1, x2, y2):
    xa, xb = sorted((mirror * x1, mirror * x2))
    top.shapes(layer(LAYERS[name])).insert(pya.Box(um(xa), um(min(y1, y2)), um(xb), um(max(y1, y2))))


def hline(name, x1, x2, y, width=0.29):
    rect(name, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vline(name, x, y1, y2, width=0.29):
    rect(name, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def via(cut, x, y):
    below, above = {"via1": ("m1", "m2"), "via2": ("m2", "m3")}[cut]
    rect(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in (below, above):
        rect(metal, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def poly_contact(x, y):
    rect("poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect("m1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def port(name, metal, x, y):
    xm = mirror * x
    top.shapes(layer(PIN[metal])).insert(pya.Box(um(xm - 0.1), um(y - 0.1), um(xm + 0.1), um(y + 0.1)))
    top.shapes(layer(TEXT[metal])).insert(pya.Text(name, pya.Trans(um(xm), um(y))))


def shapes_of(cell, spec):
    boxes = set()
    for shape in cell.shapes(layer(spec)).each():
        box = shape.bbox()
        boxes.add((box.left, box.bottom, box.right, box.top))
    return sorted(boxes)


class Mos:
    """One PCell transistor; x, y is its diffusion's lower left corner before mirroring."""

    def __init__(self, kind, w, l, ng, x, y, gate_below):
        cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": ng})
        if mirror < 0:
            trans = pya.Trans(pya.Trans.M90, um(-x), um(y))
        else:
            trans = pya.Trans(um(x), um(y))
        top.insert(pya.CellInstArray(cell.cell_index(), trans))
        finger = w / ng
        self.y0, self.y1 = y, y + finger
        self.strips = [(x + a / 1000, x + c / 1000) for a, b, c, d in shapes_of(cell, LAYERS["m1"])
                       if b == 0 and d == um(finger)]
        self.gates = [(x + a / 1000, x + c / 1000) for a, b, c, d in shapes_of(cell, LAYERS["poly"])]
        self.gate_below = gate_below
        self.right = x + max(box[2] for box in shapes_of(cell, LAYERS["activ"])) / 1000

    def strip_x(self, index):
        left, right = self.strips[index]
        return (left + right) / 2

    def gate_y(self):
        return self.y0 - 0.33 if self.gate_below else self.y1 + 0.33

    def gate(self, tied=True):
        """Poly strap and contacts on the channel side; returns the y of the gate's Metal1."""
        y = self.gate_y()
        low, high = (y - 0.15, y + 0.18) if self.gate_below else (y - 0.18, y + 0.15)
        if tied:
            rect("poly", self.gates[0][0] - 0.085, low, self.gates[-1][1] + 0.085, high)
            for left, right in self.gates:
                poly_contact((left + right) / 2, y)
            rect("m1", self.strips[0][0], y - 0.13, self.strips[-1][1], y + 0.13)
        else:
            for left, right in self.gates:
                rect("poly", left, low, right, high)
                poly_contact((left + right) / 2, y)
        return y

    def gate_x(self, index):
        left, right = self.gates[index]
        return (left + right) / 2

    def to_bar(self, indices, y_bar):
        """Extends the given strips away from the gate to a Metal1 bar centred at y_bar."""
        edge = self.y1 if self.gate_below else self.y0
        for index in indices:
            left, right = self.strips[index]
            rect("m1", left, edge, right, y_bar)
        rect("m1", self.strips[indices[0]][0], y_bar - 0.15, self.strips[indices[-1]][1], y_bar + 0.15)

    def to_track(self, indices, y):
        for index in indices:
            via("via1", self.strip_x(index), y)


def tap_row(x1, x2, y, ntap):
    rect("activ", x1, y - 0.3, x2, y + 0.3)
    if not ntap:
        rect("psd", x1 - 0.1, y - 0.4, x2 + 0.1, y + 0.4)
    rect("m1", x1, y - 0.3, x2, y + 0.3)
    x = x1 + 0.25
    while x + 0.25 <= x2:
        rect("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        x += 0.5


# rows and channel tracks
VSS_Y = 0.3
N_VREF_Y, N_VCM_Y = 1.15, 1.75
N_BOTTOM, N_TOP = 2.2, 6.2
P_BOTTOM, P_TOP = 11.8, 15.8
P_VCM_Y, P_VREF_Y = 16.25, 16.85
VDD_Y = 17.7
TRACKS = {name: 11.0 - 0.5 * index
          for index, name in enumerate(["wt", "ab", "bb", "window", "q", "qb", "wb", "a", "b"])}
N_DAC1_Y, N_DAC2_Y = 3.2, 5.2
P_DAC1_Y, P_DAC2_Y = 14.8, 12.8

HALF = 6.0
SPACE = 1.0


def switches(nets):
    """One half of the switches, from the centre outward: vcm gates, then references."""
    x = HALF
    columns = []
    for p_size, n_size in ((CM1, CM1), (CM2, CM2), (REF2_P, REF2_N), (REF1_P, REF1_N)):
        pw, pl, png = p_size
        nw, nl, nng = n_size
        pmos = Mos("pmos", pw, pl, png, x, P_BOTTOM, True)
        nmos = Mos("nmos", nw, nl, nng, x, N_TOP - nw / nng, False)
        columns.append((pmos, nmos))
        x = max(pmos.right, nmos.right) + SPACE
    outer = x - SPACE

    gates_p = ["wt", "wt", nets["ref2_p"], nets["ref1_p"]]
    gates_n = ["wb", "wb", nets["ref2_n"], nets["ref1_n"]]
    for (pmos, nmos), net_p, net_n in zip(columns, gates_p, gates_n):
        for device, net in ((pmos, net_p), (nmos, net_n)):
            y = device.gate()
            xs = (device.strips[0][0] + device.strips[-1][1]) / 2
            vline("m1", xs, y, TRACKS[net], 0.16)
            via("via1", xs, TRACKS[net])

    # sources to the vcm and reference bars
    for index, (pmos, nmos) in enumerate(columns):
        p_bar = P_VCM_Y if index < 2 else P_VREF_Y
        n_bar = N_VCM_Y if index < 2 else N_VREF_Y
        for device, bar in ((pmos, p_bar), (nmos, n_bar)):
            sources = list(range(0, len(device.strips), 2))
            device.to_bar(sources, bar)
            device.to_track(sources, bar)

    # drains to the outputs
    for index, (pmos, nmos) in enumerate(columns):
        first = index in (0, 3)
        for device, y in ((pmos, P_DAC1_Y if first else P_DAC2_Y), (nmos, N_DAC1_Y if first else N_DAC2_Y)):
            device.to_track(list(range(1, len(device.strips), 2)), y)
    start = columns[0][0].strip_x(1)
    for y in (P_DAC1_Y, P_DAC2_Y, N_DAC1_Y, N_DAC2_Y):
        hline("m2", start, max(p.strip_x(len(p.strips) - 1) for p, n in columns[3:]), y)
    x_dac1 = columns[3][1].strip_x(1)
    x_dac2 = columns[2][1].strip_x(1)
    for x_out, y_p, y_n, net in ((x_dac1, P_DAC1_Y, N_DAC1_Y, nets["dac1"]),
                                 (x_dac2, P_DAC2_Y, N_DAC2_Y, nets["dac2"])):
        via("via2", x_out, y_p)
        via("via2", x_out, y_n)
        vline("m3", x_out, y_n, y_p, 0.2)
        port(net, "m3", x_out, (y_n + y_p) / 2)

    # vcm joins top and bottom at the outer edge
    x_cm = outer + 0.6
    via("via2", x_cm, P_VCM_Y)
    via("via2", x_cm, N_VCM_Y)
    vline("m3", x_cm, N_VCM_Y, P_VCM_Y, 0.2)
    return outer + 1.2


# switches, positive half on the left, mirrored
mirror = -1
edge = switches({"dac1": "dac1p", "dac2": "dac2p", "ref1_n": "a", "ref1_p": "bb", "ref2_p": "ab", "ref2_n": "b"})
mirror = 1
switches({"dac1": "dac1n", "dac2": "dac2n", "ref1_n": "b", "ref1_p": "ab", "ref2_p": "bb", "ref2_n": "a"})

# gating logic in the centre: (input, output) per inverter, or a NOR gate
LOGIC = [("a", "ab"), ("nor", "wb", "qb", "a"), ("window", "wb"), ("wb", "wt"), ("nor", "wb", "q", "b"),
         ("b", "bb")]
# logic centred on the axis
x = -4.94
for gate in LOGIC:
    if gate[0] != "nor":
        net_in, net_out = gate
        pmos = Mos("pmos", LOGIC_P, 0.13, 1, x, P_BOTTOM, True)
        nmos = Mos("nmos", LOGIC_N, 0.13, 1, x, N_TOP - LOGIC_N, False)
        y_p, y_n = pmos.gate(), nmos.gate()
        vline("m1", pmos.gate_x(0), y_n, y_p, 0.16)
        via("via1", pmos.gate_x(0), TRACKS[net_in])
        pmos.to_bar([0], VDD_Y)
        nmos.to_bar([0], VSS_Y)
        drains = [(pmos, 1), (nmos, 1)]
    else:
        _, first, second, net_out = gate
        pmos = Mos("pmos", 2 * LOGIC_P, 0.13, 2, x, P_BOTTOM, True)
        nmos = Mos("nmos", 2 * NOR_N, 0.13, 2, x, N_TOP - NOR_N, False)
        y_p, y_n = pmos.gate(tied=False), nmos.gate(tied=False)
        for index, net in ((0, first), (1, second)):
            vline("m1", pmos.gate_x(index), y_n, y_p, 0.16)
            via("via1", pmos.gate_x(index), TRACKS[net])
        pmos.to_bar([0], VDD_Y)
        nmos.to_bar([0, 2], VSS_Y)
        drains = [(pmos, 2), (nmos, 1)]
    for device, index in drains:
        xd = device.strip_x(index)
        yd = (device.y0 + device.y1) / 2
        via("via1", xd, yd)
        via("via2", xd, yd)
        vline("m2", xd, yd - 0.25, yd + 0.25)
        via("via2", xd, TRACKS[net_out])
        vline("m3", xd, yd, TRACKS[net_out], 0.2)
    x = max(pmos.right, nmos.right) + 0.8

# channel tracks, buses and rails
for net, y in TRACKS.items():
    hline("m2", -edge, edge, y)
for net, y in (("vrefn", N_VREF_Y), ("vcm", N_VCM_Y), ("vcm", P_VCM_Y), ("vrefp", P_VREF_Y)):
    hline("m2", -edge, edge, y, 0.3)
tap_row(-edge, edge, VSS_Y, False)
tap_row(-edge, edge, VDD_Y, True)
rect("nwell", -edge - 0.4, P_BOTTOM - 0.9, edge + 0.4, VDD_Y + 0.7)

for net in ("window", "q", "qb"):
    port(net, "m2", -edge + 0.2, TRACKS[net])
port("vrefn", "m2", -edge + 0.2, N_VREF_Y)
port("vrefp", "m2", -edge + 0.2, P_VREF_Y)
port("vcm", "m2", -edge + 0.2, P_VCM_Y)
port("vss", "m1", -edge + 0.2, VSS_Y)
port("vdd", "m1", -edge + 0.2, VDD_Y)

os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
