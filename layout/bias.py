# ==============================================================================
# bias.py   Bias block layout, reference and DAC diode columns
# ==============================================================================
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#       klayout -zz -r layout/bias.py -rd out=build/layout/bias.gds [-rd png=layout/bias.png]

import os

import pya

# ------------------------------------------------------------------------------
# Device table, as in ip/bias.spice
# ------------------------------------------------------------------------------

# Every finger is one PCell, stacked in a column with the channel along x as
# the trim DAC's units are. A poly strip down the middle of a column joins the
# gates of its active fingers, and dummies close each column.
#   device   type     w (um)   l (um)   fingers   drain    gate     source
DEVICES = {
    "xmdac": ("nmos",   0.3,    40.0,    64,       "vbdac", "vbdac", "vss"),
    "xmd":   ("nmos",   4.0,    12.0,     5,       "iref",  "iref",  "vss"),
    "xmbr":  ("nmos",  10.5,    12.0,     1,       "pbd",   "vbn",   "vss"),
    "xmpd":  ("pmos",   4.0,     2.0,     2,       "pbd",   "pbd",   "vdd"),
    "xmpm":  ("pmos",   4.0,     2.0,     2,       "vbdac", "pbd",   "vdd"),
}

#   device   w (um)   l (um)
RISO =      (1.0,     2.0)

# ------------------------------------------------------------------------------
# Layers and pitches
# ------------------------------------------------------------------------------

LAYERS = {
    "activ": (1, 0),   "poly": (5, 0),    "cont": (6, 0),    "psd": (14, 0),
    "nwell": (31, 0),  "m1": (8, 0),      "via1": (19, 0),   "m2": (10, 0),
    "via2": (29, 0),   "m3": (30, 0),     "m3pin": (30, 2),
}

ROW_GAP     = 0.6        # Activ to Activ, the trim DAC's 0.9 um row pitch
DUMMY_GAP   = 1.2
TAP_EVERY   = 16         # DAC fingers between substrate tie rows
BUS_WIDTH   = 0.4
PAD         = 0.4
STRIP       = 0.5        # gate strip width

X_DAC       = 0.0
X_REF       = 44.0
X_MIRROR    = 61.5
BUS = {"vbdac": 42.0, "iref": 58.0, "vbn": 59.0, "pbd": 65.5, "vbdac_mirror": 66.5}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("bias")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
bus_span = {name: [] for name in BUS}


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

def snap(value):
    return round(value / 0.005) * 0.005


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                            snap(max(x1, x2)), snap(max(y1, y2))))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))


def via(level, x, y):
    square("via%d" % level, x, y, 0.19)
    square("m%d" % level, x, y, 0.29 if level == 1 else PAD)
    square("m%d" % (level + 1), x, y, PAD)


def stack(x, y, bottom, upper):
    for level in range(bottom, upper):
        via(level, x, y)


def poly_contact(x, y):
    square("poly", x, y, 0.3)
    square("cont", x, y, 0.16)
    box("m1", x - 0.18, y - 0.13, x + 0.18, y + 0.13)


def label(net, x, y):
    box("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    box("m3pin", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    top.shapes(layer["m3pin"]).insert(pya.DText(net, pya.DTrans(snap(x), snap(y))))


def to_bus(net, x, y, drain_x=None):
    """Metal2 from a via on Metal1 at (x, y) to the net's bus, with a via on
    the drain strip on the way when one is given."""
    via(1, x, y)
    if drain_x is not None:
        via(1, drain_x, y)
    box("m2", x - PAD / 2, y - PAD / 2, BUS[net] + PAD / 2, y + PAD / 2)
    via(2, BUS[net], y)
    bus_span[net].append(y)


# ------------------------------------------------------------------------------
# Finger column
# ------------------------------------------------------------------------------

def column(x0, y_top, kind, width, length, rows):
    """Single-finger PCells stacked downwards from y_top.

    rows holds "D" (dummy), "T" (substrate tie row) or a drain net. Returns
    the bottom edge of every row and the extent of the column.
    """
    bottoms = []
    y = y_top
    for index, row in enumerate(rows):
        height = 0.3 if row == "T" else width
        if index:
            gap = DUMMY_GAP if "D" in (row, rows[index - 1]) else ROW_GAP
            y -= gap
        bottoms.append(y - height)
        y -= height
    strip_x = x0 + 0.34 + length / 2
    drain_x = x0 + length + 0.53

    for row, bottom in zip(rows, bottoms):
        if row == "T":
            for x1, x2 in ((x0 + 0.6, strip_x - 0.6), (strip_x + 0.6, x0 + length - 0.1)):
                pcell("ptap1", x1, bottom - 0.03, w="%gu" % snap(x2 - x1), l="0.36u")
            box("m1", x0 - 1.0, bottom + 0.02, x0 + 1.0, bottom + 0.28)
            continue

        pcell(kind, x0, bottom, w="%gu" % width, l="%gu" % length, ng=1)
        box("m1", x0 - 1.0, bottom, x0 + 0.23, bottom + width)

        if row == "D":
            # gate to the rail through an ear on the outer side
            outward = 1 if bottom == bottoms[0] else -1
            edge = bottom + width if outward > 0 else bottom
            ear = edge + outward * 0.5
            box("poly", x0 + 0.5, edge - outward * 0.1, x0 + 0.9, ear + outward * 0.15)
            poly_contact(x0 + 0.7, ear)
            box("m1", x0 - 1.0, ear - 0.15, drain_x + 0.08, ear + 0.15)
            box("m1", drain_x - 0.08, edge - outward * 0.1, drain_x + 0.08, ear)
            box("m1", x0 + 0.07, edge - outward * 0.1, x0 + 0.23, ear)

    active = [bottom for row, bottom in zip(rows, bottoms) if row not in ("D", "T")]
    box("poly", strip_x - STRIP / 2, min(active) - 0.18, strip_x + STRIP / 2, max(active) + width + 0.18)
    return bottoms, strip_x, drain_x, (bottoms[-1], y_top)


def tap_column(kind, x, low, high):
    """Tie strip beside a column's sources, which is also its rail on Metal1."""
    if kind == "nmos":
        pcell("ptap1", x - 1.1, low, w="0.6u", l="%gu" % snap(high - low))
    else:
        pcell("ntap1", x - 1.7, low, w="1u", l="%gu" % snap(high - low))


# ------------------------------------------------------------------------------
# DAC diode: 64 unit fingers and a dummy at each end
# ------------------------------------------------------------------------------

_, width, length, fingers, _, _, _ = DEVICES["xmdac"]
rows = ["D", "T"]
for start in range(0, fingers, TAP_EVERY):
    rows += ["vbdac"] * TAP_EVERY + ["T"]
rows += ["D"]
bottoms, strip_x, drain_x, (dac_low, dac_high) = column(X_DAC, 0.0, "nmos", width, length, rows)
tap_column("nmos", X_DAC, dac_low - 0.5, dac_high + 0.5)

active = [bottom for row, bottom in zip(rows, bottoms) if row == "vbdac"]
box("m1", drain_x - 0.08, min(active), drain_x + 0.22, max(active) + width)

# gate strip contacted in every inner tie row, tied to the drains
taps = [bottom for row, bottom in zip(rows, bottoms) if row == "T"]
for bottom in taps[1:-1]:
    poly_contact(strip_x, bottom + 0.15)
    to_bus("vbdac", strip_x, bottom + 0.15, drain_x + 0.07)

# tie rows joined through the array, clear of the gate strip
for x in (X_DAC + length / 4, X_DAC + 3 * length / 4):
    box("m1", x - 0.15, min(taps) + 0.02, x + 0.15, max(taps) + 0.28)

# ------------------------------------------------------------------------------
# Reference diode between dummies, DAC branch below
# ------------------------------------------------------------------------------

_, width, length, fingers, _, _, _ = DEVICES["xmd"]
rows = ["D"] + ["iref"] * fingers + ["D"]
bottoms, strip_x, drain_x, (ref_low, ref_high) = column(X_REF, 0.0, "nmos", width, length, rows)
box("m1", drain_x - 0.08, bottoms[-2], drain_x + 0.22, bottoms[1] + width)
for upper, lower in zip(bottoms[1:-2], bottoms[2:-1]):
    middle = (upper + lower + width) / 2
    poly_contact(strip_x, middle)
    to_bus("iref", strip_x, middle, drain_x + 0.07)

# xmbr, its gate out through an ear below
_, width, length, _, _, _, _ = DEVICES["xmbr"]
branch = ref_low - 1.5 - width
pcell("nmos", X_REF, branch, w="%gu" % width, l="%gu" % length, ng=1)
box("m1", X_REF - 1.0, branch, X_REF + 0.23, branch + width)
ear = branch - 0.5
box("poly", X_REF + 0.5, branch + 0.1, X_REF + 0.9, ear - 0.15)
poly_contact(X_REF + 0.7, ear)
to_bus("vbn", X_REF + 0.7, ear)
to_bus("pbd", X_REF + length + 0.53, branch + width / 2)
tap_column("nmos", X_REF, branch - 1.0, ref_high + 2.2)

# ------------------------------------------------------------------------------
# PMOS mirror, ABBA between dummies
# ------------------------------------------------------------------------------

_, width, length, _, _, _, _ = DEVICES["xmpd"]
order = ["xmpd", "xmpm", "xmpm", "xmpd"]
rows = ["D"] + [DEVICES[device][4] for device in order] + ["D"]
bottoms, strip_x, drain_x, (mirror_low, mirror_high) = column(X_MIRROR, 0.0, "pmos", width, length, rows)
for row, bottom in zip(rows[1:-1], bottoms[1:-1]):
    to_bus(row if row == "pbd" else "vbdac_mirror", drain_x, bottom + width / 2)
for upper, lower in zip(bottoms[1:-2], bottoms[2:-1]):
    middle = (upper + lower + width) / 2
    poly_contact(strip_x, middle)
    to_bus("pbd", strip_x, middle)
tap_column("pmos", X_MIRROR, mirror_low - 0.6, mirror_high + 2.6)
box("psd", X_MIRROR - 0.18, mirror_low - 0.3, X_MIRROR + length + 0.86, mirror_high + 0.3)
box("nwell", X_MIRROR - 2.0, mirror_low - 0.9, X_MIRROR + length + 1.0, mirror_high + 2.9)

# ------------------------------------------------------------------------------
# Series resistor above the reference buses
# ------------------------------------------------------------------------------

riso_width, riso_length = RISO
riso_y = 3.5
pcell("rppd", BUS["iref"] - riso_width / 2, riso_y, w="%gu" % riso_width, l="%gu" % riso_length, b=0)
stack(BUS["iref"], riso_y - 0.28, 1, 3)
bus_span["iref"].append(riso_y - 0.28)
head = riso_y + riso_length + 0.28
via(1, BUS["iref"], head)
box("m2", BUS["iref"] - PAD / 2, head - PAD / 2, BUS["vbn"] + PAD / 2, head + PAD / 2)
via(2, BUS["vbn"], head)
bus_span["vbn"].append(head)

# ------------------------------------------------------------------------------
# Rails, buses and ports
# ------------------------------------------------------------------------------

# vss: both tie strips joined above the columns
rail_y = 2.0
for x in (X_DAC - 0.8, X_REF - 0.8):
    box("m1", x - 0.2, 0.0, x + 0.2, rail_y + 0.2)
    via(1, x, rail_y)
box("m2", X_DAC - 0.8 - PAD / 2, rail_y - PAD / 2, X_REF - 0.8 + PAD / 2, rail_y + PAD / 2)
via(2, X_DAC - 0.8, rail_y)
label("vss", X_DAC - 0.8, rail_y)

# vdd on the well tie strip
vdd_x = X_MIRROR - 1.2
stack(vdd_x, mirror_high + 2.2, 1, 3)
label("vdd", vdd_x, mirror_high + 2.2)

# vbdac: the DAC's bus and the mirror output joined above the columns
join = 1.2
for net in ("vbdac", "vbdac_mirror"):
    via(2, BUS[net], join)
    bus_span[net].append(join)
box("m2", BUS["vbdac"] - PAD / 2, join - PAD / 2, BUS["vbdac_mirror"] + PAD / 2, join + PAD / 2)

for net, spans in bus_span.items():
    box("m3", BUS[net] - BUS_WIDTH / 2, min(spans) - PAD / 2, BUS[net] + BUS_WIDTH / 2, max(spans) + PAD / 2)
label("vbdac", BUS["vbdac"], join)
label("iref", BUS["iref"], riso_y - 0.28)
label("vbn", BUS["vbn"], head)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

target = globals().get("out", "build/layout/bias.gds")
os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
layout.write(target)
bounds = top.dbbox()
print("bias: %.1f x %.1f um, %s" % (bounds.width(), bounds.height(), target))

picture = globals().get("png")
if picture:
    view = pya.LayoutView()
    view.load_layout(target, "sg13g2")
    view.max_hier()
    frame = bounds.enlarged(pya.DVector(2.0, 2.0))
    view.zoom_box(frame)
    view.save_image(picture, 600, int(600 * frame.height() / frame.width()))
    print("picture: %s" % picture)
