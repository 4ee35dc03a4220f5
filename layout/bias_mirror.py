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

    def taps(self, columns, y):
        """Via1 on each listed column, with no strap."""
        for x in [self.column(k) for k in columns]:
            rect("Metal1", x - 0.105, y - 0.15, x + 0.105, y + 0.15)
            rect("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def strap(self, columns, y, extend_to=None, layer_width=WIRE):
        """Via1 on each listed column and one Metal2 strap across them."""
        self.taps(columns, y)
        xs = [self.column(k) for k in columns]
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

ARRAY_X = 4.0        # left edge of the unit array, the band and the PMOS pair
SLOT = 3.0           # unit pitch
ROW = 4.8            # unit row pitch
ROW_Y = 2.0          # first unit row
BAND_Y = 28.5        # switches and cascodes
PMOS_Y = 43.0
WELL_TIE_Y = [41.0, 54.6]
DEVICE_Y = 29.5      # replica and level-shift row
REPLICA_X = 61.5
SHIFT_X = 67.0
SENSE_X = 61.5       # XQ
OFFSET_X = 68.6      # XPN and XPN2 with dummies
CAP_X, CAP_Y = 62.0, 1.5
RESISTOR_Y = 23.5
POWER_X = 79.3       # power-down switches at the right edge
POWER_Y = 35.5       # their NMOS row
PD_Y = 39.75         # Metal2 pd line under the well

IREF_X = 3.0         # Metal3 verticals
VDD_X = 58.0
STACK_X = 60.0
Q_SW_X = 70.0
VBIAS_X = 72.53      # over the XSV and XPN drains
SUM_X = 78.53        # over the XSN drain
PD_X = 83.3
VSS_X = 56.0         # Metal1 spine

# ------------------------------------------------------------------------------
# Unit array
# ------------------------------------------------------------------------------

# R reference, A main leg, 0 to 3 the trim bits, D dummy; row 0 is at the
# bottom. Every row mirrors about column 8, and rows 3 and 4 mirror rows 1
# and 0, except for the A units at the ends of row 1 and the centre of row 4,
# whose images are dummies. Those three A units balance one another, so the
# centroid of every leg is the centre of the array.
ROWS = [
    "DRARARA3D3ARARARD",
    "DARAR3R212R3RARAD",
    "DARRARRA0ARRARRAD",
    "DDRAR3R212R3RARDD",
    "DRARARA3A3ARARARD",
]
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
# Switches and cascodes
# ------------------------------------------------------------------------------

# One band, left to right: XSR, XCR, XCL, XSA and the bit switches. Each
# switch has its unit side on the even columns and its cascode side on the
# odd ones, so ref_c and legs are each one Metal2 strap into the cascode
# sources next door.
switch_r = Device("nmos", 64.0, 0.13, 8, ARRAY_X + 1.0, BAND_Y)
cascode_r = Device("nmos", 64.0, 1.0, 8, switch_r.right + 1.5, BAND_Y)
cascode_l = Device("nmos", 66.0, 1.0, 8, cascode_r.right + 1.0, BAND_Y)

LEG_SWITCHES = [("vdd", "leg_m", 50.0, 5), ("t3", "leg_3", 16.0, 2), ("t2", "leg_2", 8.0, 1),
                ("t1", "leg_1", 4.0, 1), ("t0", "leg_0", 2.0, 1)]
leg_switches = []
x = cascode_l.right + 1.5
for gate, source, width, fingers in LEG_SWITCHES:
    leg_switches.append(Device("nmos", width, 0.13, fingers, x, BAND_Y))
    x = leg_switches[-1].right + 1.5

# Unit side down to the array buses on Metal4
drops = [(switch_r, "ref_d")]
drops += [(device, source) for device, (_, source, _, _) in zip(leg_switches, LEG_SWITCHES)]
for device, source in drops:
    device.strap(range(0, device.fingers + 1, 2), BAND_Y + 0.5)
    column = device.column(0)
    via(column, BAND_Y + 0.5, "Metal2", "Metal4")
    vwire("Metal4", column, min(buses[source]) - 0.15, BAND_Y + 0.65)
    for bus_y in buses[source]:
        via(column, bus_y, "Metal3", "Metal4", bare=("Metal3", "Metal4"))

# ref_c and legs
strap_y = BAND_Y + 1.5
switch_r.taps(range(1, 9, 2), strap_y)
cascode_r.taps(range(0, 9, 2), strap_y)
hwire("Metal2", switch_r.column(1) - 0.15, cascode_r.column(8) + 0.15, strap_y)
cascode_l.taps(range(0, 9, 2), strap_y)
for device in leg_switches:
    device.taps(range(1, device.fingers + 1, 2), strap_y)
hwire("Metal2", cascode_l.column(0) - 0.15, leg_switches[-1].column(1) + 0.15, strap_y)

# XCR drain to the iref spine, and its gate tied to it
drain_y = BAND_Y + 6.5
cascode_r.strap(range(1, 8, 2), drain_y, extend_to=IREF_X)
via(IREF_X, drain_y, "Metal2", "Metal3")
vwire("Metal3", IREF_X, last_gate, drain_y + 0.15)
label("Metal3", IREF_X, BAND_Y, "iref")
bar_r = cascode_r.gate_bar()
via(cascode_r.column(1), bar_r, "Metal1", "Metal2")
vwire("Metal2", cascode_r.column(1), drain_y, bar_r)

# XCL drain up to sum, gate bar joined to XCR's
cascode_l.strap(range(1, 8, 2), drain_y)
sum_x = cascode_l.column(7)
via(sum_x, drain_y, "Metal2", "Metal3")
bar_l = cascode_l.gate_bar(extend_to=cascode_r.finger(7) + 0.35)
rect("Metal1", cascode_r.finger(7) + 0.2, bar_r - 0.13, cascode_r.finger(7) + 0.6, bar_l + 0.13)

# Gates: XSR and XSA on vdd over one Metal2 line, the bits labelled
vdd_y = leg_switches[0].gate_bar()
bar = switch_r.gate_bar()
via(switch_r.column(1), bar, "Metal1", "Metal2")
vwire("Metal2", switch_r.column(1), bar, vdd_y)
via(leg_switches[0].column(1), vdd_y, "Metal1", "Metal2")
hwire("Metal2", switch_r.column(1) - 0.15, VDD_X + 0.15, vdd_y)
via(VDD_X, vdd_y, "Metal2", "Metal3")
for (gate, _, _, _), device in zip(LEG_SWITCHES[1:], leg_switches[1:]):
    bar = device.gate_bar()
    label("Metal1", device.finger(0), bar, gate)

# ------------------------------------------------------------------------------
# Turn-around pair
# ------------------------------------------------------------------------------

# One row of 22 fingers, drains on the odd columns: XPD (D) on columns 1, 5,
# ..., 21 and XPO (O) on 3, 7, ..., 19, sources on the even columns between.
#
#   column  0  1  2  3  4  5  6 ... 17 18 19 20 21 22
#   net     D  D  S  O  S  D  S ...  D  S  O  S  D  D
#
# XPD has a single finger beside each end and four drain pairs, XPO five
# drain pairs, so each has ten fingers, half of them facing each way, centred
# on the row. The end fingers are dummies with drain, source and gate on sum,
# so LVS drops them.
pair = Device("pmos", 220.0, 1.0, 22, ARRAY_X, PMOS_Y)
source_y, stack_y, sum_y = PMOS_Y + 0.6, PMOS_Y + 5.0, PMOS_Y + 8.5
pair.taps(range(2, 21, 2), source_y)
pair.strap(range(3, 20, 4), stack_y, extend_to=STACK_X, layer_width=0.4)
pair.strap([0, 1, 5, 9, 13, 17, 21, 22], sum_y, extend_to=SUM_X, layer_width=0.4)
via(STACK_X, stack_y, "Metal2", "Metal3")
via(sum_x, sum_y, "Metal2", "Metal3")
vwire("Metal3", sum_x, drain_y, sum_y)
bar = pair.gate_bar()
for k in (1, 21):
    via(pair.column(k), bar, "Metal1", "Metal2")
    vwire("Metal2", pair.column(k), sum_y, bar)

# ------------------------------------------------------------------------------
# Level-shift PMOS
# ------------------------------------------------------------------------------

# XQ: sources vdd, drains q_sw, gate stack
sense = Device("pmos", 40.0, 1.0, 4, SENSE_X, PMOS_Y)
sense.taps([0, 2, 4], source_y)
sense.strap([1, 3], PMOS_Y + 3.0, extend_to=Q_SW_X)
via(Q_SW_X, PMOS_Y + 3.0, "Metal2", "Metal3")
sense_bar = sense.gate_bar(extend_to=STACK_X)
via(STACK_X, sense_bar, "Metal1", "Metal3")

# XPN and XPN2 between dummies, sources on the left, gates on sum
offset_unit = pcell("pmos", w=5e-6, l=1e-6, ng=1)
offset_top = PMOS_Y + 5.0
slots = [OFFSET_X + k * 2.4 for k in range(4)]
for x in slots:
    place(offset_unit, x, PMOS_Y)
    rect("Metal1", x + 0.045, source_y - 0.15, x + 0.255, source_y + 0.15)
    rect("Via1", x + 0.15 - VIA / 2, source_y - VIA / 2, x + 0.15 + VIA / 2, source_y + VIA / 2)
for x in (slots[0], slots[3]):
    gate_x = x + 0.84
    rect("GatPoly", gate_x - 0.5, PMOS_Y - 0.5, gate_x + 0.5, PMOS_Y)
    rect("Cont", gate_x - 0.08, PMOS_Y - 0.43, gate_x + 0.08, PMOS_Y - 0.27)
    rect("Metal1", x + 0.07, PMOS_Y - 0.48, x + 1.61, PMOS_Y - 0.22)
    for strip in (0.15, 1.53):
        rect("Metal1", x + strip - 0.08, PMOS_Y - 0.48, x + strip + 0.08, PMOS_Y)

bar_y = offset_top + 0.35
rect("GatPoly", slots[1] + 0.24, offset_top + 0.1, slots[2] + 1.44, offset_top + 0.52)
for x in slots[1:3]:
    rect("Cont", x + 0.76, offset_top + 0.27, x + 0.92, offset_top + 0.43)
drain_vbias, drain_sum = slots[1] + 1.53, slots[2] + 1.53
hwire("Metal1", slots[1] + 0.24, drain_sum + 0.16, bar_y, 0.26)
for x in (drain_vbias, drain_sum):
    via(x, PMOS_Y + 1.8, "Metal1", "Metal2")
via(drain_vbias, PMOS_Y + 1.8, "Metal2", "Metal3")
via(drain_sum, bar_y, "Metal1", "Metal2")
vwire("Metal2", drain_sum, PMOS_Y + 1.8, sum_y)
hwire("Metal2", pair.column(2) - 0.15, slots[3] + 0.3, source_y, 0.4)
via(VDD_X, source_y, "Metal2", "Metal3")

# ------------------------------------------------------------------------------
# Well and ties
# ------------------------------------------------------------------------------

tie_right = PD_X - 0.3
well_tie = pcell("ntap1", w=1e-6, l=(tie_right - ARRAY_X) * 1e-6)
for tie_y in WELL_TIE_Y:
    place(well_tie, tie_right, tie_y, 90)
    via(VDD_X, tie_y + 0.5, "Metal1", "Metal3")
rect("NWell", ARRAY_X - 0.4, WELL_TIE_Y[0] - 0.5, tie_right + 0.4, WELL_TIE_Y[1] + 1.4)
vwire("Metal3", VDD_X, DEVICE_Y - 0.5, WELL_TIE_Y[1] + 0.65)
label("Metal3", VDD_X, PMOS_Y + 6.0, "vdd")

# ------------------------------------------------------------------------------
# Replica with dummies
# ------------------------------------------------------------------------------

# XM1R and XM2R differ in width, so they are two PCells, 0.6 um apart like
# the dummies. Each dummy takes the width of its neighbour.
y = DEVICE_Y
rail_y = y - 1.25
replica_input = Device("nmos", 2.4, 0.13, 1, REPLICA_X + 1.41, y)
replica_cascode = Device("nmos", 6.0, 0.13, 1, replica_input.right + 0.6, y)
hwire("Metal1", VSS_X, SHIFT_X + 4 * SLOT + 2.68, rail_y)
for width, x in ((2.4, REPLICA_X), (6.0, replica_cascode.right + 0.6)):
    place(pcell("nmos", w=width * 1e-6, l=0.13e-6, ng=1), x, y)
    rect("Metal1", x + 0.07, rail_y, x + 0.23, y + width)
    rect("Metal1", x + 0.58, rail_y, x + 0.74, y + width)
    rect("GatPoly", x + 0.34, y - 0.55, x + 0.47, y)
    rect("GatPoly", x + 0.255, rail_y - 0.15, x + 0.555, y - 0.5)
    rect("Cont", x + 0.325, rail_y - 0.08, x + 0.485, rail_y + 0.08)

# XM1R source to the rail
source_x = replica_input.column(0)
rect("Metal1", source_x - 0.08, rail_y, source_x + 0.08, y)

# drain_r across the gap
rect("Metal1", replica_input.column(1) - 0.08, y, replica_cascode.column(0) + 0.08, y + 2.4)

# XM2R drain on stack
drain_x = replica_cascode.column(1)
via(drain_x, y + 3.4, "Metal1", "Metal2")
hwire("Metal2", STACK_X - 0.15, drain_x + 0.15, y + 3.4)
via(STACK_X, y + 3.4, "Metal2", "Metal3")

# XM1R gate on vbias, from the top. The Metal2 tracks at this height also
# take the XSV and XSN drains, so the poly climbs past the short XM1R to them.
gate_x = replica_input.finger(0)
track_y = y + 4.35
rect("GatPoly", gate_x - 0.15, replica_input.top + 0.1, gate_x + 0.15, y + 4.52)
rect("Cont", gate_x - 0.08, y + 4.27, gate_x + 0.08, y + 4.43)
via(gate_x, track_y, "Metal1", "Metal2")
hwire("Metal2", gate_x - 0.15, VBIAS_X + 0.15, track_y)
via(VBIAS_X, track_y, "Metal2", "Metal3")

# XM2R gate on vdd, from below
gate_x = replica_cascode.finger(0)
rect("GatPoly", gate_x - 0.15, y - 0.5, gate_x + 0.15, y - 0.1)
rect("Cont", gate_x - 0.08, y - 0.43, gate_x + 0.08, y - 0.27)
via(gate_x, y - 0.35, "Metal1", "Metal2")
hwire("Metal2", VDD_X - 0.15, gate_x + 0.15, y - 0.35)
via(VDD_X, y - 0.35, "Metal2", "Metal3")

# ------------------------------------------------------------------------------
# Level-shift NMOS
# ------------------------------------------------------------------------------

# XSV and XSN either side of XQN, dummies at the ends, all gates on q_d
SHIFT_ROW = ["D", "vbias", "q_d", "sum", "D"]
shift_unit = pcell("nmos", w=2e-6, l=2e-6, ng=1)
for slot, drain in enumerate(SHIFT_ROW):
    x = SHIFT_X + slot * SLOT
    place(shift_unit, x, y)
    rect("Metal1", x + 0.07, rail_y - 0.15, x + 0.23, y)
    if drain == "D":
        rect("Metal1", x + 2.45, rail_y - 0.15, x + 2.61, y)
        rect("GatPoly", x + 0.34, rail_y - 0.15, x + 2.34, y)
        rect("Cont", x + 1.26, rail_y - 0.08, x + 1.42, rail_y + 0.08)
        continue
    rect("GatPoly", x + 0.34, y + 1.8, x + 2.34, y + 2.48)
    rect("Cont", x + 1.26, y + 2.25, x + 1.42, y + 2.41)
    drain_x = x + 2.53
    if drain == "q_d":
        rect("Metal1", drain_x - 0.08, y + 1.9, drain_x + 0.08, y + 2.46)
    else:
        via(drain_x, y + 1.0, "Metal1", "Metal2")
        vwire("Metal2", drain_x, y + 1.0, track_y)
q_d_y = y + 2.33
hwire("Metal1", SHIFT_X + SLOT, SHIFT_X + 3 * SLOT + 2.34, q_d_y, 0.26)
via(SUM_X, track_y, "Metal2", "Metal3")
vwire("Metal3", SUM_X, track_y, sum_y)
via(SUM_X, sum_y, "Metal2", "Metal3")

# ------------------------------------------------------------------------------
# Resistor and capacitor
# ------------------------------------------------------------------------------

# The resistor lies along the top of the capacitor: its left end goes to
# stack, its right end straight down onto the bottom plate.
resistor_x = CAP_X + 18.6
place(pcell("rhigh", w=0.5e-6, l=18e-6), resistor_x, RESISTOR_Y, 90)
left_x, right_x = resistor_x - 18.28, resistor_x + 0.28
head_y = RESISTOR_Y + 0.25
rect("Metal1", left_x - 0.2, head_y - 0.23, left_x + 0.2, head_y + 0.23)
via(left_x, head_y, "Metal1", "Metal2")
hwire("Metal2", STACK_X - 0.15, left_x, head_y)
via(STACK_X, head_y, "Metal2", "Metal3")

# Bottom plate (vbias) takes the resistor and the vbias line on Metal5 tabs
plate_top = CAP_Y + 20.6
for x in (VBIAS_X, right_x):
    rect("Metal5", x - 0.4, plate_top - 0.3, x + 0.4, plate_top + 0.9)
rect("Metal1", right_x - 0.16, plate_top + 0.3, right_x + 0.16, head_y + 0.23)
via(right_x, plate_top + 0.5, "Metal1", "Metal5")
via(VBIAS_X, plate_top + 0.5, "Metal3", "Metal5")
vwire("Metal3", VBIAS_X, plate_top + 0.5, PMOS_Y + 1.8)
label("Metal3", VBIAS_X, PMOS_Y - 4.0, "vbias")

# Top plate (stack) leaves on TopMetal1 to a Metal5 island off the bottom plate
place(pcell("cmim", w=20e-6, l=20e-6), CAP_X, CAP_Y)
feed_y = CAP_Y + 17.5
via(STACK_X, feed_y, "Metal3", "Metal5")
rect("Metal5", STACK_X - 0.45, feed_y - 0.45, STACK_X + 0.45, feed_y + 0.45)
rect("TopVia1", STACK_X - 0.21, feed_y - 0.21, STACK_X + 0.21, feed_y + 0.21)
rect("TopMetal1", STACK_X - 0.7, feed_y - 0.9, CAP_X + 1.5, feed_y + 0.9)
vwire("Metal3", STACK_X, feed_y, sense_bar + 0.15)

# ------------------------------------------------------------------------------
# Power-down switches
# ------------------------------------------------------------------------------

# XPDI beside XSR, between the iref line and the tie
switch_iref = Device("nmos", 4.0, 0.13, 1, IREF_X + 0.55, BAND_Y)
via(IREF_X, BAND_Y + 2.0, "Metal1", "Metal3")
hwire("Metal1", IREF_X, switch_iref.column(0), BAND_Y + 2.0)
source_x = switch_iref.column(1)
rect("Metal1", source_x - 0.08, 26.4, source_x + 0.08, BAND_Y)

# XPDQ above XSV, where the q_sw line from XQ's drains comes down. Its
# source drops onto the q_d gate line on Metal1.
switch_q = Device("nmos", 4.0, 0.13, 1, Q_SW_X - 0.15, POWER_Y - 1.0)
switch_q.taps([0], POWER_Y + 2.5)
via(Q_SW_X, POWER_Y + 2.5, "Metal2", "Metal3")
vwire("Metal3", Q_SW_X, POWER_Y + 2.5, PMOS_Y + 3.0)
label("Metal3", Q_SW_X, PMOS_Y + 2.0, "q_sw")
source_x = switch_q.column(1)
rect("Metal1", source_x - 0.08, q_d_y, source_x + 0.08, switch_q.y)

# XPDV and the inverter's NMOS above the shift row, the PMOS in the well
switch_vbias = Device("nmos", 2.0, 0.13, 1, POWER_X, POWER_Y)
inverter_n = Device("nmos", 0.5, 0.13, 1, POWER_X + 2.55, POWER_Y)
switch_sum = Device("pmos", 1.0, 0.5, 1, POWER_X, PMOS_Y)
inverter_p = Device("pmos", 1.0, 0.13, 1, POWER_X + 2.55, PMOS_Y)

# NMOS sources down to the rail, PMOS sources to the lower well tie
riser_x = inverter_n.column(0)
source_x = switch_vbias.column(1)
hwire("Metal1", SHIFT_X + 4 * SLOT + 2.5, riser_x + 0.15, rail_y)
vwire("Metal1", riser_x, rail_y, POWER_Y)
hwire("Metal1", source_x - 0.08, riser_x, POWER_Y - 0.5)
rect("Metal1", source_x - 0.08, POWER_Y - 0.5, source_x + 0.08, POWER_Y)
for x in (switch_sum.column(1), inverter_p.column(0)):
    rect("Metal1", x - 0.08, WELL_TIE_Y[0] + 0.5, x + 0.08, PMOS_Y)

# Drains: vbias on Metal2, sum on Metal1
switch_vbias.taps([0], POWER_Y + 1.0)
via(VBIAS_X, POWER_Y + 1.0, "Metal2", "Metal3")
hwire("Metal2", VBIAS_X, switch_vbias.column(0) + 0.15, POWER_Y + 1.0)
via(SUM_X, PMOS_Y + 0.5, "Metal1", "Metal3")
hwire("Metal1", SUM_X, switch_sum.column(0), PMOS_Y + 0.5)

# pd_b up a Metal3 line from the inverter, to XPDQ's gate on Metal1 and
# XPDS's on Metal2
drain_x = inverter_p.column(1)
via(drain_x, POWER_Y + 0.25, "Metal1", "Metal3")
via(drain_x, PMOS_Y + 0.5, "Metal1", "Metal3")
via(drain_x, switch_q.gate_bar(extend_to=drain_x), "Metal1", "Metal3")
bar = switch_sum.gate_bar()
via(switch_sum.finger(0), bar, "Metal1", "Metal2")
hwire("Metal2", switch_sum.finger(0), drain_x, bar)
via(drain_x, bar, "Metal2", "Metal3")
vwire("Metal3", drain_x, POWER_Y + 0.25, bar)

# pd along the well from XPDI, then up the edge to the other gates
bar = switch_iref.gate_bar()
gate_x = switch_iref.finger(0)
vwire("Metal1", gate_x, bar, PD_Y)
via(gate_x, PD_Y, "Metal1", "Metal2")
hwire("Metal2", gate_x, PD_X, PD_Y)
via(PD_X, PD_Y, "Metal2", "Metal3")
bars = [device.gate_bar(extend_to=PD_X) for device in (inverter_n, switch_vbias, inverter_p)]
for bar in bars:
    via(PD_X, bar, "Metal1", "Metal3")
vwire("Metal3", PD_X, bars[0], bars[-1])
label("Metal3", PD_X, PD_Y, "pd")

# ------------------------------------------------------------------------------
# Substrate ties and vss spine
# ------------------------------------------------------------------------------

for tie_y, right in ((0.0, VSS_X + 0.5), (26.0, SHIFT_X + 4 * SLOT + 2.68)):
    length = right - ARRAY_X
    place(pcell("ptap1", w=0.78e-6, l=length * 1e-6), right, tie_y, 90)
    hwire("Metal1", ARRAY_X + 0.5, right - 0.5, tie_y + 0.39, 0.5)
vwire("Metal1", VSS_X, 0.0, rail_y + 0.15, 0.4)
label("Metal1", VSS_X, 10.0, "vss")

layout.write(sys.argv[1])
