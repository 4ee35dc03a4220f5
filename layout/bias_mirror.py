# ==============================================================================
# bias_mirror.py   Layout of the replica bias mirror
# ==============================================================================

import os
import sys

import klayout.db as db

sys.modules["pya"] = db
PYCELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [PYCELLS, os.path.join(PYCELLS, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# ------------------------------------------------------------------------------
# Layers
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
    "NWell":     (31, 0),
}
TEXT = {"Metal1": (8, 25), "Metal3": (30, 25)}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]
VIA = 0.19
WIRE = 0.3

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("bias_mirror")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(layer, x1, x2, y, width=WIRE):
    rect(layer, x1, y - width / 2, x2, y + width / 2)


def vwire(layer, x, y1, y2, width=WIRE):
    rect(layer, x - width / 2, y1, x + width / 2, y2)


def via(x, y, lower, upper, bare=()):
    """Stacked vias from metal `lower` to metal `upper`, padded except on `bare` wires."""
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last):
        rect(VIAS[level], x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    for level in range(first, last + 1):
        if METALS[level] in bare:
            continue
        pad = 0.32 if level == 0 else 0.4
        rect(METALS[level], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def label(layer, x, y, name):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.DText(name, x, y))


def place(cell, x, y, rotation=0):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, rotation, False, x, y)))


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", params)


# ------------------------------------------------------------------------------
# Multi-finger device
# ------------------------------------------------------------------------------

class Device:
    """A kit PCell with upright fingers, wired by Metal2 straps and a gate bar."""

    def __init__(self, kind, width, length, fingers, x, y):
        self.w = width / fingers
        self.l = length
        self.fingers = fingers
        self.x, self.y = x, y
        self.top = y + self.w
        # The PCell spaces fingers at L + 0.38 um whatever the width
        self.pitch = length + 0.38
        place(pcell(kind, w=width * 1e-6, l=length * 1e-6, ng=fingers), x, y)

    def column(self, k):
        return self.x + 0.15 + k * self.pitch

    def finger(self, k):
        return self.x + 0.34 + k * self.pitch + self.l / 2

    @property
    def right(self):
        return self.column(self.fingers) + 0.15

    def strap(self, columns, y, extend_to=None, layer_width=WIRE):
        """Via1 on each listed column and one Metal2 strap across them."""
        xs = [self.column(k) for k in columns]
        for x in xs:
            rect("Metal1", x - 0.105, y - 0.15, x + 0.105, y + 0.15)
            rect("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        x1, x2 = min(xs) - 0.15, max(xs) + 0.15
        if extend_to is not None:
            x1, x2 = min(x1, extend_to - 0.15), max(x2, extend_to + 0.15)
        hwire("Metal2", x1, x2, y, layer_width)

    def gate_bar(self, fingers=None, extend_to=None):
        """Poly bar over the finger ends with a contact per finger, Metal1 above."""
        fingers = range(self.fingers) if fingers is None else fingers
        xs = [self.finger(k) for k in fingers]
        x1 = min(xs) - self.l / 2 - 0.1
        x2 = max(xs) + self.l / 2 + 0.1
        rect("GatPoly", x1, self.top + 0.1, x2, self.top + 0.52)

        # Contacts stay 0.27 um off Activ, since a gate contact over Activ fails
        # the ContBar and GatPoly rules.
        for x in xs:
            rect("Cont", x - 0.08, self.top + 0.27, x + 0.08, self.top + 0.43)
        if extend_to is not None:
            x1, x2 = min(x1, extend_to - 0.15), max(x2, extend_to + 0.15)
        x2 = max(x2, x1 + 0.5)
        hwire("Metal1", x1, x2, self.top + 0.35, 0.26)
        return self.top + 0.35


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

ARRAY_X = 4.0        # left edge of the unit array and the big devices
SLOT = 3.0           # unit pitch
ROW = 4.8            # unit row pitch
ROW_Y = 2.0          # first unit row
SWITCH_Y = 28.0
CASCODE_R_Y = 31.8
CASCODE_L_Y = 37.6
PMOS_Y = [45.5, 68.0]
REPLICA_X = 61.8

IREF_X = 3.0         # Metal3 verticals beside the array
SUM_X = 2.0
VBIAS_X = 58.2
VDD_X = 59.2
VSS_X = 60.3         # Metal1 spine

# ------------------------------------------------------------------------------
# Unit array
# ------------------------------------------------------------------------------

# R reference, A main leg, 0 to 3 the trim bits, D dummy. Rows 3 and 4 mirror
# rows 1 and 0, and every row mirrors about column 8, so each leg is centred
# except for one R and one A beside the bit-0 unit.
HALF_ROWS = [
    "DRARARA3A3ARARARD",
    "DARAR3R212R3RARAD",
    "DDRRARRR0ARRARRDD",
]
ROWS = HALF_ROWS + HALF_ROWS[1::-1]
DRAINS = {"R": "ref_d", "A": "leg_m", "0": "leg_0", "1": "leg_1", "2": "leg_2", "3": "leg_3"}

unit = pcell("nmos", w=0.5e-6, l=2e-6, ng=1)
array_right = ARRAY_X + (len(ROWS[0]) - 1) * SLOT + 2.68
buses = {}

for row, pattern in enumerate(ROWS):
    y = ROW_Y + row * ROW
    nets = [DRAINS[c] for c in "RA3210" if c in pattern]
    for k, net in enumerate(nets):
        bus_y = y + 1.4 + 0.65 * k
        hwire("Metal3", ARRAY_X, array_right, bus_y)
        buses.setdefault(net, []).append(bus_y)

    # Source rail and gate line
    hwire("Metal1", ARRAY_X - 0.3, VSS_X, y - 0.47)
    hwire("Metal1", IREF_X - 0.15, array_right - 0.2, y + 0.83, 0.26)

    for slot, kind in enumerate(pattern):
        x = ARRAY_X + slot * SLOT
        place(unit, x, y)
        rect("Metal1", x + 0.07, y - 0.62, x + 0.23, y + 0.5)
        if kind == "D":
            # Dummy: gate and drain down to the rail as well
            rect("Metal1", x + 2.45, y - 0.62, x + 2.61, y + 0.5)
            rect("GatPoly", x + 0.34, y - 0.62, x + 2.34, y)
            rect("Cont", x + 1.26, y - 0.55, x + 1.42, y - 0.39)
            continue
        rect("GatPoly", x + 0.34, y + 0.3, x + 2.34, y + 0.98)
        rect("Cont", x + 1.26, y + 0.75, x + 1.42, y + 0.91)
        drain_x = x + 2.53
        bus_y = y + 1.4 + 0.65 * nets.index(DRAINS[kind])
        rect("Metal1", drain_x - 0.105, y, drain_x + 0.105, y + 0.5)
        rect("Via1", drain_x - VIA / 2, y + 0.155, drain_x + VIA / 2, y + 0.345)
        vwire("Metal2", drain_x, y + 0.1, bus_y + 0.15, 0.22)
        via(drain_x, bus_y, "Metal2", "Metal3", bare=("Metal2", "Metal3"))

# Gate spine up to the iref line
first_gate = ROW_Y + 0.83
last_gate = ROW_Y + (len(ROWS) - 1) * ROW + 0.83
vwire("Metal1", IREF_X, first_gate - 0.13, last_gate + 0.13)
via(IREF_X, last_gate, "Metal1", "Metal3")

# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------

# Order left to right: bits 0 to 3, main leg, reference. Drains of all but
# the reference share one strap (legs).
SWITCHES = [("t0", "leg_0", 1), ("t1", "leg_1", 2), ("t2", "leg_2", 4),
            ("t3", "leg_3", 8), ("vdd", "leg_m", 25), ("vdd", "ref_d", 33)]
switches = []
x = ARRAY_X + 1.0
for gate, source, fingers in SWITCHES:
    device = Device("nmos", 2.0 * fingers, 0.13, fingers, x, SWITCH_Y)
    switches.append(device)
    evens = range(0, fingers + 1, 2)
    device.strap(evens, SWITCH_Y + 0.5)
    column = device.column(0)
    via(column, SWITCH_Y + 0.5, "Metal2", "Metal4")
    lowest = min(buses[source])
    vwire("Metal4", column, lowest - 0.15, SWITCH_Y + 0.65)
    for bus_y in buses[source]:
        via(column, bus_y, "Metal3", "Metal4", bare=("Metal3", "Metal4"))
    x = device.right + 1.0

for device in switches[:5]:
    for k in range(1, device.fingers + 1, 2):
        rect("Metal1", device.column(k) - 0.105, SWITCH_Y + 1.35,
             device.column(k) + 0.105, SWITCH_Y + 1.65)
        rect("Via1", device.column(k) - VIA / 2, SWITCH_Y + 1.5 - VIA / 2,
             device.column(k) + VIA / 2, SWITCH_Y + 1.5 + VIA / 2)
hwire("Metal2", switches[0].column(1) - 0.15, switches[4].column(25) + 0.15, SWITCH_Y + 1.5)
reference_switch = switches[5]
reference_switch.strap(range(1, 34, 2), SWITCH_Y + 1.5)

for (gate, _, _), device in zip(SWITCHES[:4], switches[:4]):
    bar_y = device.gate_bar()
    label("Metal1", device.finger(0), bar_y, gate)

switches[4].gate_bar()
bar_y = reference_switch.gate_bar()
hwire("Metal1", switches[4].finger(0), VDD_X + 0.15, bar_y, 0.26)
via(VDD_X, bar_y, "Metal1", "Metal3")

# ------------------------------------------------------------------------------
# Cascodes
# ------------------------------------------------------------------------------

cascode_r = Device("nmos", 200.0, 0.5, 50, ARRAY_X, CASCODE_R_Y)
cascode_l = Device("nmos", 200.0, 0.5, 50, ARRAY_X, CASCODE_L_Y)
evens, odds = range(0, 51, 2), range(1, 50, 2)

# XCR: source ref_c, drain and gate iref
cascode_r.strap(evens, CASCODE_R_Y + 1.0)
cascode_r.strap(odds, CASCODE_R_Y + 3.0, extend_to=IREF_X)
via(IREF_X, CASCODE_R_Y + 3.0, "Metal2", "Metal3")
bar_y = cascode_r.gate_bar(extend_to=IREF_X)
via(IREF_X, bar_y, "Metal1", "Metal3")

# XCL: source legs, drain sum, gate iref
cascode_l.strap(evens, CASCODE_L_Y + 1.0)
cascode_l.strap(odds, CASCODE_L_Y + 3.0, extend_to=SUM_X)
via(SUM_X, CASCODE_L_Y + 3.0, "Metal2", "Metal3")
bar_y = cascode_l.gate_bar(extend_to=IREF_X)
via(IREF_X, bar_y, "Metal1", "Metal3")
vwire("Metal3", IREF_X, last_gate, bar_y + 0.15)
label("Metal3", IREF_X, CASCODE_R_Y, "iref")

# ref_c and legs up from the switch drains
ref_c_x = reference_switch.column(17)
via(ref_c_x, SWITCH_Y + 1.5, "Metal2", "Metal3")
via(ref_c_x, CASCODE_R_Y + 1.0, "Metal2", "Metal3")
vwire("Metal3", ref_c_x, SWITCH_Y + 1.5, CASCODE_R_Y + 1.0)
legs_x = switches[4].column(13)
via(legs_x, SWITCH_Y + 1.5, "Metal2", "Metal3")
via(legs_x, CASCODE_L_Y + 1.0, "Metal2", "Metal3")
vwire("Metal3", legs_x, SWITCH_Y + 1.5, CASCODE_L_Y + 1.0)

# ------------------------------------------------------------------------------
# Turn-around pair
# ------------------------------------------------------------------------------

# Two rows of ten drain pairs, XPD and XPO alternating and swapped between
# the rows, so both have the same centroid. All gates are on sum. The end
# fingers are dummies on vdd.
for row, y in enumerate(PMOS_Y):
    pmos = Device("pmos", 440.0, 2.0, 22, ARRAY_X, y)
    sum_drains = [2 * k + 2 for k in range(10) if (k + row) % 2 == 0]
    vbias_drains = [2 * k + 2 for k in range(10) if (k + row) % 2 == 1]
    sources = [0] + list(range(1, 22, 2)) + [22]
    pmos.strap(sources, y + 3.0, extend_to=VDD_X, layer_width=0.5)
    pmos.strap(vbias_drains, y + 10.0, extend_to=VBIAS_X, layer_width=0.5)
    pmos.strap(sum_drains, y + 17.0, extend_to=SUM_X, layer_width=0.5)
    via(VDD_X, y + 3.0, "Metal2", "Metal3")
    via(VBIAS_X, y + 10.0, "Metal2", "Metal3")
    via(SUM_X, y + 17.0, "Metal2", "Metal3")
    bar_y = pmos.gate_bar(fingers=range(1, 21), extend_to=SUM_X)
    via(SUM_X, bar_y, "Metal1", "Metal3")

    # Dummy gates contacted below the row and strapped to their own sources
    for finger, left in ((0, 0), (21, 21)):
        gate_x = pmos.finger(finger)
        rect("GatPoly", gate_x - 1.0, y - 0.5, gate_x + 1.0, y)
        rect("Cont", gate_x - 0.08, y - 0.43, gate_x + 0.08, y - 0.27)
        rect("Metal1", pmos.column(left) - 0.08, y - 0.48, pmos.column(left + 1) + 0.08, y - 0.22)
        for column in (left, left + 1):
            rect("Metal1", pmos.column(column) - 0.08, y - 0.48, pmos.column(column) + 0.08, y)
pmos_right = pmos.right

vwire("Metal3", SUM_X, CASCODE_L_Y + 3.0, bar_y + 0.15)

# Well ties below, between and above the rows, each 1 um wide (NBL.a)
well_tie = pcell("ntap1", w=1e-6, l=50e-6)
tie_ys = [PMOS_Y[0] - 2.0, PMOS_Y[0] + 20.8, PMOS_Y[1] + 21.0]
for tie_y in tie_ys:
    place(well_tie, ARRAY_X + 51.5, tie_y, 90)
    via(ARRAY_X + 50.5, tie_y + 0.5, "Metal1", "Metal2")
    hwire("Metal2", ARRAY_X + 50.5, VDD_X + 0.15, tie_y + 0.5)
    via(VDD_X, tie_y + 0.5, "Metal2", "Metal3")
rect("NWell", ARRAY_X - 0.31, tie_ys[0] - 0.24, pmos_right + 0.31, tie_ys[-1] + 1.24)

vwire("Metal3", VDD_X, SWITCH_Y + 2.0, tie_ys[-1] + 0.7)
vwire("Metal3", VBIAS_X, CASCODE_R_Y + 4.2, PMOS_Y[1] + 10.15)
label("Metal3", VDD_X, PMOS_Y[0] + 6.0, "vdd")
label("Metal3", VBIAS_X, PMOS_Y[0] + 6.0, "vbias")

# ------------------------------------------------------------------------------
# Replica with dummies
# ------------------------------------------------------------------------------

y = CASCODE_R_Y
dummy = pcell("nmos", w=4e-6, l=0.13e-6, ng=1)
replica = Device("nmos", 8.0, 0.13, 2, REPLICA_X + 1.41, y)
rail_y = y - 1.25
hwire("Metal1", VSS_X, REPLICA_X + 4.9, rail_y)
for x in (REPLICA_X, REPLICA_X + 3.33):
    place(dummy, x, y)
    rect("Metal1", x + 0.07, rail_y, x + 0.23, y + 4.0)
    rect("Metal1", x + 0.58, rail_y, x + 0.74, y + 4.0)
    rect("GatPoly", x + 0.34, y - 0.55, x + 0.47, y)
    rect("GatPoly", x + 0.255, rail_y - 0.15, x + 0.555, y - 0.5)
    rect("Cont", x + 0.325, rail_y - 0.08, x + 0.485, rail_y + 0.08)

# XM1R source to the rail
rect("Metal1", replica.column(0) - 0.08, rail_y, replica.column(0) + 0.08, y)

# XM1R gate and XM2R drain on vbias, from the top
gate_x = replica.finger(0)
rect("GatPoly", gate_x - 0.15, y + 4.1, gate_x + 0.15, y + 4.52)
rect("Cont", gate_x - 0.08, y + 4.27, gate_x + 0.08, y + 4.43)
via(gate_x, y + 4.35, "Metal1", "Metal2")
drain_x = replica.column(2)
via(drain_x, y + 3.4, "Metal1", "Metal2")
vwire("Metal2", drain_x, y + 3.4, y + 4.5)
hwire("Metal2", VBIAS_X - 0.15, drain_x + 0.15, y + 4.35)
via(VBIAS_X, y + 4.35, "Metal2", "Metal3")

# XM2R gate on vdd, from below
gate_x = replica.finger(1)
rect("GatPoly", gate_x - 0.15, y - 0.5, gate_x + 0.15, y - 0.1)
rect("Cont", gate_x - 0.08, y - 0.43, gate_x + 0.08, y - 0.27)
via(gate_x, y - 0.35, "Metal1", "Metal2")
hwire("Metal2", VDD_X - 0.15, gate_x + 0.15, y - 0.35)
via(VDD_X, y - 0.35, "Metal2", "Metal3")

# ------------------------------------------------------------------------------
# Filter capacitor
# ------------------------------------------------------------------------------

# Top plate (vbias) leaves on TopMetal1 outside the Metal5 bottom plate
cap_x, cap_y = 62.8, PMOS_Y[0] + 0.5
place(pcell("cmim", w=20e-6, l=20e-6), cap_x, cap_y)
feed_y = cap_y + 12.0
via(VBIAS_X, feed_y, "Metal3", "Metal5")
rect("Metal5", VBIAS_X - 0.35, feed_y - 0.35, VBIAS_X + 0.35, feed_y + 0.35)
rect("TopVia1", VBIAS_X - 0.21, feed_y - 0.21, VBIAS_X + 0.21, feed_y + 0.21)
rect("TopMetal1", VBIAS_X - 1.0, feed_y - 1.0, cap_x + 2.0, feed_y + 1.0)

# Bottom plate to the vss spine
plate_y = cap_y - 0.1
rect("Metal5", VSS_X - 0.2, plate_y - 0.35, cap_x, plate_y + 0.35)
via(VSS_X, plate_y, "Metal1", "Metal5")

# ------------------------------------------------------------------------------
# Substrate ties and vss spine
# ------------------------------------------------------------------------------

tie_length = VSS_X - ARRAY_X - 0.5
for tie_y in (0.0, 26.0):
    place(pcell("ptap1", w=0.78e-6, l=tie_length * 1e-6), ARRAY_X + tie_length, tie_y, 90)
    hwire("Metal1", ARRAY_X + 0.5, VSS_X, tie_y + 0.39, 0.5)
place(pcell("ptap1", w=0.78e-6, l=5e-6), REPLICA_X + 5.0, rail_y - 2.4, 90)
hwire("Metal1", VSS_X, REPLICA_X + 4.5, rail_y - 2.01, 0.5)
vwire("Metal1", VSS_X, 0.0, plate_y + 0.35, 0.4)
label("Metal1", VSS_X, 10.0, "vss")

layout.write(sys.argv[1])
