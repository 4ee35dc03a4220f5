# ==============================================================================
# cap_bank.py   Common-centroid trim capacitor bank layout
# ==============================================================================

import os
import sys

import klayout.db as db

UNIT_SIDE  = 3.9
FIXED_SIDE = 3.0

sys.modules["pya"] = db
KIT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

LAYERS = {
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Via1":      (19, 0),
    "Metal2":    (10, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
}
TEXT_LAYERS = {
    "Metal1":    (8, 25),
    "Metal2":    (10, 25),
    "Metal5":    (67, 25),
    "TopMetal2": (134, 25),
}

PLATE_ENCLOSURE = 0.6      # Metal5 beyond MIM, as the PCell draws it
PLATE_GAP       = 0.4
PITCH           = UNIT_SIDE + 2 * PLATE_ENCLOSURE + PLATE_GAP
FRAME_OUTSIDE   = 1.5      # ring bottom plates beyond the ring MIM, room for TopVia1
TRACK_WIDTH     = 0.3
TRACK_STEP      = min(1.4, UNIT_SIDE / 2 + PLATE_ENCLOSURE - 0.3)
TRACK_OFFSETS   = {1: [0.0], 2: [-TRACK_STEP, TRACK_STEP], 3: [-TRACK_STEP, 0.0, TRACK_STEP]}
VIA             = 0.19
TOP_VIA1        = 0.42
TOP_VIA2        = 0.9
TOP_HALF        = 0.82     # half the TopMetal1 minimum width
TAB_VIA         = 0.81     # ring TopVia1 centre beyond the MIM edge
TAB_END         = 1.44

# ------------------------------------------------------------------------------
# Unit placement
# ------------------------------------------------------------------------------

# Row 0 is at the bottom. Digits are bits, D is the dummy unit XU15.
PLACEMENT = [
    "3223",
    "3103",
    "3D13",
    "3223",
]
NETS = {"0": "n0", "1": "n1", "2": "n2", "3": "n3", "D": "vss"}


def snap(value):
    return round(value / 0.005) * 0.005


def centre(column, row):
    return (column - 1.5) * PITCH, (row - 1.5) * PITCH


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("cap_bank")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.text = {name: self.layout.layer(*spec) for name, spec in TEXT_LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.index[layer]).insert(shape)

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def via(self, lower, cut, upper, x, y, pad=0.4):
        self.square(lower, x, y, pad)
        self.square(cut, x, y, VIA)
        self.square(upper, x, y, pad)

    def stack(self, x, y, bottom, top, pad=0.5):
        metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        cuts = ["Via1", "Via2", "Via3", "Via4"]
        for level in range(metals.index(bottom), metals.index(top)):
            self.via(metals[level], cuts[level], metals[level + 1], x, y, pad)

    def label(self, layer, name, x, y):
        self.top.shapes(self.text[layer]).insert(db.DText(name, db.DTrans(snap(x), snap(y))))

    def pcell(self, name, params, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))
        return cell


def build(path):
    drawing = Drawing()
    half_unit = UNIT_SIDE / 2
    half_plate = half_unit + PLATE_ENCLOSURE
    unit = {"w": UNIT_SIDE * 1e-6, "l": UNIT_SIDE * 1e-6}

    # --------------------------------------------------------------------------
    # Unit array and dummy ring
    # --------------------------------------------------------------------------

    roles = {}
    for row in range(-1, 5):
        for column in range(-1, 5):
            inner = 0 <= row < 4 and 0 <= column < 4
            roles[column, row] = PLACEMENT[row][column] if inner else "R"
            x, y = centre(column, row)
            drawing.pcell("cmim", unit, x - half_unit, y - half_unit)
            drawing.square("TopMetal1", x, y, 2 * TOP_HALF)

    low = centre(-1, -1)[0] - half_plate
    high = centre(4, 4)[0] + half_plate
    frame_low = low - (FRAME_OUTSIDE - PLATE_ENCLOSURE)
    frame_high = high + (FRAME_OUTSIDE - PLATE_ENCLOSURE)

    # Ring bottom plates merge into one frame on src. Gate plates at the array
    # edge see the ring through their fringe, which then adds to the bank
    # instead of loading the gate to ground.
    drawing.box("Metal5", frame_low, frame_low, frame_high, low + 2 * half_plate)
    drawing.box("Metal5", frame_low, high - 2 * half_plate, frame_high, frame_high)
    drawing.box("Metal5", frame_low, frame_low, low + 2 * half_plate, frame_high)
    drawing.box("Metal5", high - 2 * half_plate, frame_low, frame_high, frame_high)

    # ring top plates down to the frame, outwards
    for (column, row), role in roles.items():
        if role != "R":
            continue
        x, y = centre(column, row)
        if column in (-1, 4):
            side = -1 if column == -1 else 1
            edge = x + side * half_unit
            drawing.box("TopMetal1", x, y - TOP_HALF, edge + side * TAB_END, y + TOP_HALF)
            drawing.square("TopVia1", edge + side * TAB_VIA, y, TOP_VIA1)
        else:
            side = -1 if row == -1 else 1
            edge = y + side * half_unit
            drawing.box("TopMetal1", x - TOP_HALF, y, x + TOP_HALF, edge + side * TAB_END)
            drawing.square("TopVia1", x, edge + side * TAB_VIA, TOP_VIA1)

    # gate top plates joined on TopMetal1
    for (column, row), role in roles.items():
        if role not in "0123":
            continue
        x, y = centre(column, row)
        if roles.get((column + 1, row), "R") in "0123":
            drawing.box("TopMetal1", x, y - TOP_HALF, x + PITCH, y + TOP_HALF)
        if roles.get((column, row + 1), "R") in "0123":
            drawing.box("TopMetal1", x - TOP_HALF, y, x + TOP_HALF, y + PITCH)

    # neighbours on one node share their bottom plate
    net_of = {(column, row): NETS[PLACEMENT[row][column]] for row in range(4) for column in range(4)}
    group = {key: key for key in net_of}

    def root(key):
        while group[key] != key:
            key = group[key]
        return key

    for (column, row), net in net_of.items():
        x, y = centre(column, row)
        if net_of.get((column + 1, row)) == net:
            drawing.box("Metal5", x, y - half_plate, x + PITCH, y + half_plate)
            group[root((column + 1, row))] = root((column, row))
        if net_of.get((column, row + 1)) == net:
            drawing.box("Metal5", x - half_plate, y, x + half_plate, y + PITCH)
            group[root((column, row + 1))] = root((column, row))

    # one row track a plate group, taken where the group first meets a row
    tracks = []
    joined = set()
    for row in range(4):
        waiting = {}
        for column in range(4):
            key = (column, row)
            taken = [root(other) for other in waiting.get(net_of[key], [])]
            if root(key) not in joined and root(key) not in taken:
                waiting.setdefault(net_of[key], []).append(key)
        offsets = TRACK_OFFSETS[len(waiting)]
        for (net, keys), offset in zip(waiting.items(), offsets):
            y = centre(0, row)[1] + offset
            for key in keys:
                drawing.square("Via4", centre(*key)[0], y, VIA)
                joined.add(root(key))
            tracks.append((net, y, centre(*keys[0])[0], centre(*keys[-1])[0]))

    # --------------------------------------------------------------------------
    # Fixed capacitor
    # --------------------------------------------------------------------------

    gate_unit = (0, 1)
    x_gate, y_gate = centre(*gate_unit)
    x_fixed = frame_low - 1.0 - PLATE_ENCLOSURE - FIXED_SIDE / 2
    y_fixed = y_gate
    drawing.pcell("cmim", {"w": FIXED_SIDE * 1e-6, "l": FIXED_SIDE * 1e-6},
                  x_fixed - FIXED_SIDE / 2, y_fixed - FIXED_SIDE / 2)
    drawing.box("Metal5", frame_low - 1.2, y_fixed - 1.0, frame_low + 0.2, y_fixed + 1.0)

    # gate over TopMetal2 to the array
    drawing.square("TopVia2", x_fixed, y_fixed, TOP_VIA2)
    drawing.square("TopMetal1", x_gate, y_gate, TOP_VIA2 + 1.0)
    drawing.square("TopVia2", x_gate, y_gate, TOP_VIA2)
    drawing.box("TopMetal2", x_fixed - 1.0, y_gate - 1.0, x_gate + 1.0, y_gate + 1.0)
    drawing.label("TopMetal2", "gate", x_fixed, y_fixed)

    # --------------------------------------------------------------------------
    # Right-hand columns
    # --------------------------------------------------------------------------

    x_bus = {"n%d" % bit: frame_high + 3.0 + bit * 2.0 for bit in range(4)}
    x_bus["vss"] = frame_high + 1.0
    x_resistor = [x_bus["n3"] + 1.5 + bit * 1.4 for bit in range(4)]
    x_spine = x_resistor[-1] + 1.7
    x_switch = x_spine + 1.2
    y_switch = {3: -12.0, 2: -5.5, 1: 1.0, 0: 7.5}
    fingers = {0: 1, 1: 2, 2: 4, 3: 8}
    x_pin = x_switch + 0.51 * fingers[3] + 3.5
    x_tap = x_switch + 0.51 * fingers[3] + 1.0
    y_src = frame_low + 1.0

    # The resistor feet sit between the XS2 source and drain rows, so their
    # Metal2 landing on the spine misses the XS2 drain bar.
    y_resistor = -4.8
    y_line = {bit: y_resistor + 17.0 + bit * 1.2 for bit in range(4)}

    # row tracks out to the buses
    for net, y, x_first, x_last in tracks:
        drawing.box("Metal4", x_first - 0.15, y - TRACK_WIDTH / 2, x_bus[net] + 0.25, y + TRACK_WIDTH / 2)
        drawing.via("Metal3", "Via3", "Metal4", x_bus[net], y, 0.5)

    for bit in range(4):
        net = "n%d" % bit
        y_low = min([y_switch[bit] + 2.0] + [y for name, y, _, _ in tracks if name == net])
        drawing.box("Metal3", x_bus[net] - 0.25, y_low - 0.25, x_bus[net] + 0.25, y_line[bit] + 0.25)

    # --------------------------------------------------------------------------
    # Resistors
    # --------------------------------------------------------------------------

    for bit, x in enumerate(x_resistor):
        drawing.pcell("rhigh", {"w": 0.5e-6, "l": 16e-6}, x - 0.25, y_resistor)
        y_top = y_resistor + 16.28
        drawing.via("Metal1", "Via1", "Metal2", x, y_top, 0.4)
        drawing.box("Metal2", x - 0.2, y_top, x + 0.2, y_line[bit] + 0.2)
        drawing.box("Metal2", x_bus["n%d" % bit] - 0.25, y_line[bit] - 0.2, x + 0.2, y_line[bit] + 0.2)
        drawing.square("Via2", x_bus["n%d" % bit], y_line[bit], VIA)

    y_bottom = y_resistor - 0.28
    drawing.box("Metal1", x_resistor[0] - 0.23, y_bottom - 0.13, x_spine + 0.25, y_bottom + 0.13)
    drawing.stack(x_spine, y_bottom, "Metal1", "Metal3")

    # --------------------------------------------------------------------------
    # Switches
    # --------------------------------------------------------------------------

    for bit in range(4):
        count = fingers[bit]
        x0, y0 = x_switch, y_switch[bit]
        drawing.pcell("nmos", {"w": 4e-6 * count, "l": 0.13e-6, "ng": count}, x0, y0)
        strips = [x0 + 0.15 + 0.51 * index for index in range(count + 1)]
        gates = [x0 + 0.405 + 0.51 * index for index in range(count)]

        # sources down to a bar and over to the spine
        for x in strips[0::2]:
            drawing.box("Metal1", x - 0.08, y0 - 0.5, x + 0.08, y0)
        drawing.box("Metal1", x_spine - 0.25, y0 - 0.5, strips[-1] + 0.08, y0 - 0.2)
        drawing.stack(x_spine, y0 - 0.35, "Metal1", "Metal3")

        # drains up to Metal2 and over to the bus
        for x in strips[1::2]:
            drawing.via("Metal1", "Via1", "Metal2", x, y0 + 2.0, 0.29)
        net = "n%d" % bit
        drawing.box("Metal2", x_bus[net] - 0.25, y0 + 1.75, strips[1::2][-1] + 0.15, y0 + 2.25)
        drawing.square("Via2", x_bus[net], y0 + 2.0, VIA)

        # gate contacts off Activ, then Metal2 out to the pin
        drawing.box("GatPoly", gates[0] - 0.15, y0 + 4.18, gates[-1] + 0.15, y0 + 4.51)
        for x in gates:
            drawing.square("Cont", x, y0 + 4.36, 0.16)
        drawing.box("Metal1", gates[0] - 0.15, y0 + 4.21, gates[-1] + 0.5, y0 + 4.51)
        drawing.via("Metal1", "Via1", "Metal2", gates[-1] + 0.3, y0 + 4.36, 0.3)
        drawing.box("Metal2", gates[-1] + 0.15, y0 + 4.16, x_pin, y0 + 4.56)
        drawing.label("Metal2", "b%d" % bit, x_pin - 0.2, y0 + 4.36)

    y_spine = min(y_src, y_switch[3] - 0.35)
    drawing.box("Metal3", x_spine - 0.25, y_spine - 0.25, x_spine + 0.25, y_switch[0] - 0.1)

    # --------------------------------------------------------------------------
    # Source strap from the frame
    # --------------------------------------------------------------------------

    drawing.box("Metal5", frame_high - 1.0, y_src - 0.5, x_spine + 0.3, y_src + 0.5)
    drawing.stack(x_spine, y_src, "Metal3", "Metal5")
    drawing.label("Metal5", "src", frame_high + 0.5, y_src)

    # --------------------------------------------------------------------------
    # Substrate ties and vss
    # --------------------------------------------------------------------------

    y_tap_low = y_switch[3] - 0.5
    y_strap = y_line[3] + 1.2
    y_tap_high = y_strap + 0.6
    drawing.pcell("ptap1", {"w": 1e-6, "l": (y_tap_high - y_tap_low) * 1e-6}, x_tap, y_tap_low)
    drawing.label("Metal1", "vss", x_tap + 0.5, y_tap_low + 1.0)
    drawing.stack(x_tap + 0.5, y_strap, "Metal1", "Metal5")
    drawing.box("Metal5", x_bus["vss"] - 0.25, y_strap - 0.5, x_tap + 0.75, y_strap + 0.5)

    # XU15 is walled in by gate plates and has no room for a TopVia1 of its
    # own. Its bottom plate leaves by its track and bus, its top plate over
    # TopMetal2, and both land on the vss strap.
    y_dummy_track = [y for net, y, _, _ in tracks if net == "vss"][0]
    drawing.box("Metal3", x_bus["vss"] - 0.25, y_dummy_track - 0.25, x_bus["vss"] + 0.25, y_strap + 0.25)
    drawing.stack(x_bus["vss"], y_strap, "Metal3", "Metal5")
    dummy = [key for key, role in roles.items() if role == "D"][0]
    x_dummy, y_dummy = centre(*dummy)
    x_drop = frame_high + 4.0
    drawing.square("TopMetal1", x_dummy, y_dummy, TOP_VIA2 + 1.0)
    drawing.square("TopVia2", x_dummy, y_dummy, TOP_VIA2)
    drawing.box("TopMetal2", x_dummy - 1.0, y_dummy - 1.0, x_dummy + 1.0, y_strap + 1.0)
    drawing.box("TopMetal2", x_dummy - 1.0, y_strap - 1.0, x_drop + 1.0, y_strap + 1.0)
    drawing.square("TopVia2", x_drop, y_strap, TOP_VIA2)
    drawing.square("TopMetal1", x_drop, y_strap, TOP_VIA2 + 1.0)
    drawing.square("TopVia1", x_drop, y_strap, TOP_VIA1)

    # unused supply pin
    y_vdd = y_switch[0] + 6.0
    drawing.box("Metal1", x_pin - 0.6, y_vdd - 0.3, x_pin, y_vdd + 0.3)
    drawing.label("Metal1", "vdd", x_pin - 0.3, y_vdd)

    drawing.layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
