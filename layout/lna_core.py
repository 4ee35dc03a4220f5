# ==============================================================================
# lna_core.py   Layout of the cascode LNA core
# ==============================================================================

import os
import sys

import klayout.db as db

sys.modules["pya"] = db
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS   = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# Via size, spacing and the metal enclosure kept on every side
VIA_RULE = {
    "Via1":    (0.19, 0.29, 0.05),
    "Via2":    (0.19, 0.29, 0.05),
    "Via3":    (0.19, 0.29, 0.05),
    "Via4":    (0.19, 0.29, 0.05),
    "TopVia1": (0.42, 0.42, 0.10),
}

PITCH    = 0.51   # gate pitch of the nmos PCell
FINGER_1 = 2.4    # finger width of M1
FINGER_2 = 6.0    # finger width of M2
NG       = 27     # 25 fingers and a dummy at each end
M1_Y     = 1.6    # offset of the input row, drain ends at 4.0
M2_Y     = 5.0    # offset of the cascode row
M2_TOP   = M2_Y + FINGER_2   # top of the cascode row

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lna_core")


def layer(name, purpose=0):
    number, _ = LAYERS[name]
    return layout.layer(number, purpose)


def rect(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(db.DBox(x1, y1, x2, y2))


def label(name, text, x, y):
    top.shapes(layer(name, 25)).insert(db.DText(text, x, y))


def place(cell, x, y, rotation=0):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, x, y)))


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", params)


def vias(name, x1, y1, x2, y2):
    size, space, enclosure = VIA_RULE[name]
    x1, y1, x2, y2 = x1 + enclosure, y1 + enclosure, x2 - enclosure, y2 - enclosure
    columns = max(1, int((x2 - x1 + space) / (size + space)))
    rows = max(1, int((y2 - y1 + space) / (size + space)))
    x0 = (x1 + x2 - columns * size - (columns - 1) * space) / 2
    y0 = (y1 + y2 - rows * size - (rows - 1) * space) / 2
    for column in range(columns):
        for row in range(rows):
            x = round(x0 + column * (size + space), 3)
            y = round(y0 + row * (size + space), 3)
            rect(name, x, y, x + size, y + size)


def stack(x1, y1, x2, y2, low, high):
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last + 1):
        if METALS[level] != "TopMetal1":
            rect(METALS[level], x1, y1, x2, y2)
    for level in range(first, last):
        vias(VIAS[level], x1, y1, x2, y2)


def stripe(index):
    return 0.07 + PITCH * index


def gate(index):
    return 0.34 + PITCH * index


# ------------------------------------------------------------------------------
# Input pair and cascode
# ------------------------------------------------------------------------------

# M1 below, M2 above
place(pcell("nmos", l=0.13e-6, w=NG * FINGER_1 * 1e-6, ng=NG), 0, M1_Y)
place(pcell("nmos", l=0.13e-6, w=NG * FINGER_2 * 1e-6, ng=NG), 0, M2_Y)

SOURCE_1 = [0] + list(range(1, 26, 2))      # src
DRAIN_1  = list(range(2, 27, 2)) + [27]     # drain1
SOURCE_2 = [0] + list(range(1, 26, 2))      # drain1
DRAIN_2  = list(range(2, 27, 2)) + [27]     # ld

# Gate and cascode buses
BUS_X1, BUS_X2 = gate(1) - 0.10, gate(25) + 0.23
for finger, bus, strap in (((M1_Y - 0.51, M1_Y - 0.18), (M1_Y - 0.86, M1_Y - 0.50),
                            (M1_Y - 0.93, M1_Y - 0.43)),
                           ((M2_TOP + 0.18, M2_TOP + 0.51), (M2_TOP + 0.50, M2_TOP + 0.86),
                            (M2_TOP + 0.43, M2_TOP + 0.93))):
    yc = (bus[0] + bus[1]) / 2
    for index in range(1, 26):
        xc = gate(index) + 0.065
        rect("GatPoly", gate(index), finger[0], gate(index) + 0.13, finger[1])
        rect("Cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
    rect("GatPoly", BUS_X1, bus[0], BUS_X2, bus[1])
    rect("Metal1", BUS_X1, strap[0], BUS_X2, strap[1])

# Every dummy has its gate on its own source and drain net, because LVS
# drops a dummy only when all three are one net. The two on drain1 take
# their gate contact under the drain1 bar.
left, right = gate(0) + 0.065, gate(26) + 0.065
rect("GatPoly", gate(0), M1_Y - 1.65, gate(0) + 0.13, M1_Y - 0.18)
rect("GatPoly", left - 0.15, M1_Y - 1.65, left + 0.15, M1_Y - 1.35)
rect("Cont", left - 0.08, M1_Y - 1.58, left + 0.08, M1_Y - 1.42)
rect("Metal1", stripe(0) - 0.03, M1_Y - 1.65, left + 0.15, M1_Y - 1.35)
rect("Metal1", stripe(0) - 0.03, M1_Y - 1.65, stripe(0) + 0.19, M1_Y)

rect("GatPoly", gate(26), 4.18, gate(26) + 0.13, 4.6)
rect("GatPoly", right - 0.15, 4.3, right + 0.15, 4.6)
rect("Cont", right - 0.08, 4.37, right + 0.08, 4.53)
rect("GatPoly", gate(0), 4.4, gate(0) + 0.13, M2_Y - 0.18)
rect("GatPoly", left - 0.15, 4.4, left + 0.15, 4.7)
rect("Cont", left - 0.08, 4.47, left + 0.08, 4.63)

rect("GatPoly", gate(26), M2_TOP + 0.18, gate(26) + 0.13, M2_TOP + 1.65)
rect("GatPoly", right - 0.15, M2_TOP + 1.35, right + 0.15, M2_TOP + 1.65)
rect("Cont", right - 0.08, M2_TOP + 1.42, right + 0.08, M2_TOP + 1.58)
rect("Metal1", right - 0.15, M2_TOP + 1.35, stripe(27) + 0.19, M2_TOP + 1.65)
rect("Metal1", stripe(27) - 0.03, M2_TOP, stripe(27) + 0.19, M2_TOP + 1.65)

# drain1 bar
rect("Metal1", stripe(0), 4.25, stripe(27) + 0.16, 4.75)
for index in DRAIN_1:
    rect("Metal1", stripe(index), 4.0, stripe(index) + 0.16, 4.25)
for index in SOURCE_2:
    rect("Metal1", stripe(index), 4.75, stripe(index) + 0.16, M2_Y)

# src and ld on Metal2. A PCell stripe is 0.16 um wide, too narrow to
# enclose Via1, so the stripes that carry it are widened to 0.22 um.
for row_y, height, stripes, end in ((M1_Y, FINGER_1, SOURCE_1, 19.8),
                                    (M2_Y, FINGER_2, DRAIN_2, 20.2)):
    rect("Metal2", 0.0, row_y + 0.3, end, row_y + height - 0.3)
    for index in stripes:
        x = stripe(index) + 0.08
        rect("Metal1", x - 0.11, row_y, x + 0.11, row_y + height)
        vias("Via1", x - 0.11, row_y + 0.3, x + 0.11, row_y + height - 0.3)

# ------------------------------------------------------------------------------
# Substrate ring
# ------------------------------------------------------------------------------

RING = (-2.6, M1_Y - 2.6, 16.67, M2_TOP + 2.6)
WIDTH = 0.6
x1, y1, x2, y2 = RING
for x, y, w, h in ((x1, y1, x2 - x1, WIDTH),
                   (x1, y2 - WIDTH, x2 - x1, WIDTH),
                   (x1, y1 + WIDTH, WIDTH, y2 - y1 - 2 * WIDTH),
                   (x2 - WIDTH, y1 + WIDTH, WIDTH, y2 - y1 - 2 * WIDTH)):
    place(pcell("ptap1", w=round(w, 3) * 1e-6, l=round(h, 3) * 1e-6), x, y)
rect("Metal1", x1, y1, x2, y1 + WIDTH)
rect("Metal1", x1, y2 - WIDTH, x2, y2)
rect("Metal1", x1, y1, x1 + WIDTH, y2)
rect("Metal1", x2 - WIDTH, y1, x2, y2)

# ------------------------------------------------------------------------------
# Gate feed and input capacitor
# ------------------------------------------------------------------------------

# Cdc beside the ring, top plate on the gate strap
place(pcell("cmim", w=60e-6, l=60e-6), -63.2, -50.0)
stack(0.85, M1_Y - 0.99, 1.65, M1_Y - 0.37, "Metal1", "TopMetal1")
rect("TopMetal1", -4.5, M1_Y - 1.5, 2.07, M1_Y + 0.14)

# Rb below the ring, gate head under the strap
place(pcell("rppd", w=0.5e-6, l=19e-6), 1.0, M1_Y - 22.8)
rect("Metal2", 1.0, M1_Y - 3.72, 1.5, M1_Y - 0.9)
vias("Via1", 1.02, M1_Y - 3.67, 1.48, M1_Y - 3.37)

# ------------------------------------------------------------------------------
# Cascode gate
# ------------------------------------------------------------------------------

# Ccg top plate, reached over the ring between the Ccg and Cdd bottom plates
place(pcell("cmim", w=20e-6, l=20e-6), -22.0, M2_TOP + 5.0)
rect("Metal1", 0.85, M2_TOP + 0.37, 1.65, M2_TOP + 0.99)
vias("Via1", 0.85, M2_TOP + 0.37, 1.65, M2_TOP + 0.99)
rect("Metal2", 0.85, M2_TOP + 0.37, 1.65, M2_TOP + 3.62)
stack(0.0, M2_TOP + 3.0, 0.8, M2_TOP + 3.62, "Metal2", "TopMetal1")
rect("Metal2", 0.0, M2_TOP + 3.0, 1.65, M2_TOP + 3.62)
rect("TopMetal1", -4.19, M2_TOP + 2.49, 1.22, M2_TOP + 4.13)
rect("TopMetal1", -4.19, M2_TOP + 2.49, -2.55, M2_TOP + 6.0)

# Rcg across the ring
place(pcell("rppd", w=0.5e-6, l=4e-6), 16.4, M2_TOP + 3.4, rotation=1)
rect("Metal2", 11.95, M2_TOP + 0.43, 12.29, M2_TOP + 3.9)
vias("Via1", 11.95, M2_TOP + 0.43, 12.29, M2_TOP + 0.93)
vias("Via1", 11.95, M2_TOP + 3.42, 12.29, M2_TOP + 3.88)

# ------------------------------------------------------------------------------
# Output, de-Q and supply
# ------------------------------------------------------------------------------

# Cout
place(pcell("cmim", w=20e-6, l=20e-6), 21.0, -9.0)
rect("Metal5", 17.0, M2_Y + 0.3, 20.6, M2_TOP - 0.3)
stack(17.0, M2_Y + 0.3, 17.9, M2_TOP - 0.3, "Metal2", "Metal5")

# Rq
place(pcell("rppd", w=2e-6, l=3e-6), 18.0, M2_TOP - 1.7)
vias("Via1", 18.02, M2_TOP - 2.13, 19.98, M2_TOP - 1.83)
stack(18.68, M2_TOP + 1.27, 19.32, M2_TOP + 1.89, "Metal1", "TopMetal1")
rect("TopMetal1", 18.18, M2_TOP + 0.93, 19.82, M2_TOP + 6.0)

# vdd heads
rect("Metal1", 16.53, M2_TOP + 3.42, 18.7, M2_TOP + 3.88)
rect("Metal1", 18.3, M2_TOP + 1.43, 18.7, M2_TOP + 3.88)

# Cdd
place(pcell("cmim", w=40e-6, l=40e-6), 2.0, M2_TOP + 5.0)

# ------------------------------------------------------------------------------
# Ground straps
# ------------------------------------------------------------------------------

# Ccg and Cdd bottom plates
rect("Metal5", -1.6, M2_TOP + 1.95, -0.9, M2_TOP + 4.6)
stack(-1.6, M2_TOP + 2.0, -0.9, M2_TOP + 2.6, "Metal1", "Metal5")
rect("Metal5", 4.0, M2_TOP + 1.95, 6.0, M2_TOP + 4.6)
stack(4.0, M2_TOP + 2.0, 6.0, M2_TOP + 2.6, "Metal1", "Metal5")

# ------------------------------------------------------------------------------
# src drop
# ------------------------------------------------------------------------------

rect("Metal4", 17.3, -20.6, 19.8, 3.7)
stack(17.3, M1_Y + 0.3, 19.8, M1_Y + FINGER_1 - 0.3, "Metal2", "Metal4")

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

rect("Metal5", -63.8, -6.0, -61.8, -4.0)
label("Metal5", "rf_in", -62.8, -5.0)
label("TopMetal1", "gate", -1.0, M1_Y - 0.68)
label("Metal4", "src", 18.55, -19.6)
label("Metal5", "ld", 19.5, M2_Y + 2.0)
rect("TopMetal1", 38.0, -2.0, 40.45, 2.0)
label("TopMetal1", "rf_out", 39.2, 0.0)
rect("Metal1", 1.02, M1_Y - 23.23, 1.48, M1_Y - 22.93)
label("Metal1", "vbias", 1.25, M1_Y - 23.08)
label("TopMetal1", "vdd", 19.0, M2_TOP + 3.5)
label("Metal1", "vss", -2.3, 0.0)

layout.write(sys.argv[1])
