# ==============================================================================
# ota.py   Two-stage Miller OTA layout, IHP PCells
# ==============================================================================
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#       klayout -zz -r layout/ota.py -rd out=build/layout/ota.gds [-rd png=layout/ota.png]

import os

import pya

# ------------------------------------------------------------------------------
# Device table, as in ip/ota.spice
# ------------------------------------------------------------------------------

# Every unit is one PCell of `unit` fingers, and dummies of the same size close
# each row. The pair and the mirror share a row, so their count covers both.
#   device   type     w (um)   l (um)   ng   unit   units per row
DEVICES = {
    "m1":   ("nmos",   16.0,    2.0,     4,   1,     8),
    "m2":   ("nmos",   16.0,    2.0,     4,   1,     8),
    "m3":   ("pmos",  100.0,    0.5,    10,   1,    20),
    "m4":   ("pmos",  100.0,    0.5,    10,   1,    20),
    "m5":   ("nmos",  160.0,   12.0,    40,   1,    14),
    "m6":   ("pmos",  360.0,    0.35,   36,   2,    18),
    "m7":   ("nmos",  320.0,   12.0,    80,   1,    14),
}

#   device   w (um)   l (um)
RZ   =      (1.0,     5.0)
CC   =      (31.0,   31.0)

#   device   source   drain    gate
NETS = {
    "m1":   ("tail",  "trimp", "inn"),
    "m2":   ("tail",  "trimn", "inp"),
    "m3":   ("vdd",   "trimp", "mirror"),
    "m4":   ("vdd",   "trimn", "mirror"),
    "m5":   ("vss",   "tail",  "vbn"),
    "m6":   ("vdd",   "out",   "drive"),
    "m7":   ("vss",   "out",   "vbn"),
}

PORTS = ["vdd", "vss", "inp", "inn", "out", "vbn", "trimp", "trimn", "mirror", "drive"]

# ------------------------------------------------------------------------------
# Layers and pitches
# ------------------------------------------------------------------------------

LAYERS = {
    "activ": (1, 0),   "poly": (5, 0),    "cont": (6, 0),    "psd": (14, 0),
    "nwell": (31, 0),  "m1": (8, 0),      "via1": (19, 0),   "m2": (10, 0),
    "via2": (29, 0),   "m3": (30, 0),     "via3": (49, 0),   "m4": (50, 0),
    "via4": (66, 0),   "m5": (67, 0),     "topvia1": (125, 0),
    "tm1": (126, 0),   "m3pin": (30, 2),
}

FINGER_EXTRA = 0.38      # contact column and two gate spacings per finger
UNIT_GAP     = 0.6       # Activ to Activ between units
STRAP_PITCH  = 1.0
STRAP_WIDTH  = 0.4
TRUNK_PITCH  = 1.4
TRUNK_WIDTH  = 0.5
TRUNKS       = ["vss", "vdd", "vbn", "tail", "trimp", "trimn", "mirror", "drive", "inn", "inp", "out"]
ROW_START    = len(TRUNKS) * TRUNK_PITCH + 2.0

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ota")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

straps = []   # (net, y, right end, metal level)


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

def snap(value):
    return round(value / 0.005) * 0.005


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))


def via(level, x, y):
    lower = "m%d" % level
    square("via%d" % level, x, y, 0.19)
    square(lower, x, y, 0.29 if level == 1 else 0.4)
    square("m%d" % (level + 1), x, y, 0.4)


def stack(x, y, bottom, upper):
    for level in range(bottom, upper):
        via(level, x, y)


def topvia(x, y):
    square("topvia1", x, y, 0.42)
    square("m5", x, y, 0.8)
    square("tm1", x, y, 1.8)


# ------------------------------------------------------------------------------
# Device row
# ------------------------------------------------------------------------------

def row(base, kind, units, device, rail):
    """Units (source, drain, gate) in a row over a tap strip at base.

    Gates drop to straps below the Activ, sources and drains rise to straps
    above it. Dummy gates go straight to the tap strip.
    """
    _, width, length, fingers, unit, _ = DEVICES[device]
    finger_width = width / fingers
    pitch = length + FINGER_EXTRA
    unit_width = 0.3 + unit * pitch

    gate_nets = []
    drain_nets = []
    for source, drain, gate in units:
        if gate != rail and gate not in gate_nets:
            gate_nets.append(gate)
        for net in (source, drain):
            if net not in drain_nets:
                drain_nets.append(net)
    drain_nets.sort(key=lambda net: net == rail)

    activ = base + 2.1 + len(gate_nets) * STRAP_PITCH
    gate_y = {net: activ - 1.3 - k * STRAP_PITCH for k, net in enumerate(gate_nets)}
    drain_y = {net: activ + finger_width + 0.8 + k * STRAP_PITCH for k, net in enumerate(drain_nets)}
    contact_y = activ - 0.6

    x = ROW_START
    for source, drain, gate in units:
        pcell(kind, x, activ, w="%gu" % (finger_width * unit), l="%gu" % length, ng=unit)

        for column in range(unit + 1):
            column_x = x + 0.15 + column * pitch
            net = source if column % 2 == 0 else drain
            box("m1", column_x - 0.08, activ + finger_width - 0.1, column_x + 0.08, drain_y[net] + 0.145)
            via(1, column_x, drain_y[net])

        for finger in range(unit):
            gate_x = x + 0.34 + finger * pitch + length / 2
            poly = max(length, 0.3)
            box("poly", gate_x - poly / 2, contact_y - 0.15, gate_x + poly / 2, activ - 0.1)
            square("cont", gate_x, contact_y, 0.16)
            end = base + 0.5 if gate == rail else gate_y[gate]
            box("m1", gate_x - 0.145, end - 0.145, gate_x + 0.145, contact_y + 0.145)
            if gate != rail:
                via(1, gate_x, end)

        x += unit_width + UNIT_GAP

    right = x - UNIT_GAP

    # tap strip under the row, strapped on Metal2
    tap = "ptap1" if kind == "nmos" else "ntap1"
    pcell(tap, ROW_START - 0.5, base, w="%gu" % snap(right - ROW_START + 1.0), l="1u")
    for tap_x in range(int(ROW_START) + 1, int(right), 2):
        via(1, tap_x, base + 0.5)
    straps.append((rail, base + 0.5, right + 0.5, 2))

    for net, y in list(gate_y.items()) + list(drain_y.items()):
        straps.append((net, y, right, 2))

    if kind == "pmos":
        box("psd", ROW_START - 0.18, contact_y - 0.3, right + 0.18, activ + finger_width + 0.3)

    ceiling = max(drain_y.values()) + 1.0
    return ceiling, right, gate_y, drain_y


def pattern(first, second):
    """ABBA interleave of two equal devices, common centroid along the row."""
    fingers = DEVICES[first][3] // DEVICES[first][4]
    if fingers % 2:
        raise ValueError("%s needs an even unit count for ABBA" % first)
    order = [first, second, second, first] * (fingers // 2)
    return [NETS[device] for device in order]


def rows(base, kind, device, rail, units=None):
    """A device's units wrapped into rows, each closed by a dummy at both ends."""
    _, _, _, fingers, unit, per_row = DEVICES[device]
    if fingers % unit:
        raise ValueError("%s: %d fingers do not split into units of %d" % (device, fingers, unit))
    if units is None:
        units = [NETS[device]] * (fingers // unit)
    dummy = (rail, rail, rail)
    right = 0.0
    results = []
    for start in range(0, len(units), per_row):
        chunk = [dummy] + units[start:start + per_row] + [dummy]
        base, end, gates, drains = row(base, kind, chunk, device, rail)
        right = max(right, end)
        results.append((gates, drains))
    return base, right, results


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# NMOS block, bottom up: load, tail, input pair
base = 0.0
base, _, _ = rows(base, "nmos", "m7", "vss")
base, _, _ = rows(base, "nmos", "m5", "vss")
base, _, _ = rows(base, "nmos", "m1", "vss", pattern("m1", "m2"))

# PMOS block in one n-well: mirror, output stage
well_bottom = base + 0.5
base += 1.5
pmos_base = base
base, right_mirror, _ = rows(base, "pmos", "m3", "vdd", pattern("m3", "m4"))
base, right_output, output_rows = rows(base, "pmos", "m6", "vdd")
well_right = max(right_mirror, right_output) + 1.0
box("nwell", ROW_START - 1.5, well_bottom, well_right, base)

# ------------------------------------------------------------------------------
# Compensation beside the output stage
# ------------------------------------------------------------------------------

# Rz stands upright with its foot on the drive gate strap of the output row
# nearest the middle of Cc, so drive takes no detour. Cc's top plate (zc) comes
# first, its bottom plate on Metal5 is out.
rz_width, rz_length = RZ
cc_width, cc_length = CC
middle = pmos_base + 1.0 + cc_length / 2
foot = min((gates["drive"] for gates, _ in output_rows), key=lambda y: abs(y - middle))
rz_x = well_right + 3.0
rz_y = foot + 0.28
head = rz_y + rz_length + 0.28
cc_x = rz_x + 6.0
cc_y = max(head - cc_length / 2, pmos_base + 1.0)

pcell("rppd", rz_x, rz_y, w="%gu" % rz_width, l="%gu" % rz_length, b=0)
pcell("cmim", cc_x, cc_y, w="%gu" % cc_width, l="%gu" % cc_length)

# drive: the gate strap runs on to the foot
via(1, rz_x + rz_width / 2, foot)
straps.append(("drive", foot, rz_x + rz_width / 2, 2))

# zc: Rz head up to TopMetal1 and across to the top plate
stack(rz_x + rz_width / 2, head, 1, 5)
topvia(rz_x + rz_width / 2, head)
box("tm1", rz_x + rz_width / 2 - 0.9, head - 1.0, cc_x + 2.0, head + 1.0)

# out: a Metal5 tab under the bottom plate, then Metal4 back to the trunk
out_y = cc_y - 3.0
tab_x = cc_x + cc_width / 2
box("m5", tab_x - 1.0, out_y - 0.5, tab_x + 1.0, cc_y)
for offset in (-0.5, 0.0, 0.5):
    via(4, tab_x + offset, out_y)
straps.append(("out", out_y, tab_x + 0.7, 4))

# ------------------------------------------------------------------------------
# Straps and trunks
# ------------------------------------------------------------------------------

trunk_x = {net: 0.5 + k * TRUNK_PITCH for k, net in enumerate(TRUNKS)}
reach = {}
for net, y, right, level in straps:
    x = trunk_x[net]
    metal = "m%d" % level
    box(metal, x - 0.25, y - STRAP_WIDTH / 2, right + 0.25, y + STRAP_WIDTH / 2)
    via(2 if level == 2 else 3, x, y)
    low, high = reach.get(net, (y, y))
    reach[net] = (min(low, y), max(high, y))

# Port trunks rise to the top edge. Their labels step down one by one, so that
# they stay legible in the picture, and a trunk that ends above its label is
# drawn on down to it.
for net, (low, high) in reach.items():
    x = trunk_x[net]
    if net in PORTS:
        y = base + 0.5 - 2.2 * PORTS.index(net)
        high = max(high, base + 1.0)
        low = min(low, y - 0.5)
    box("m3", x - TRUNK_WIDTH / 2, low - 0.25, x + TRUNK_WIDTH / 2, high + 0.25)
    if net in PORTS:
        box("m3pin", x - TRUNK_WIDTH / 2, y - 0.5, x + TRUNK_WIDTH / 2, y + 0.5)
        top.shapes(layer["m3pin"]).insert(pya.DText(net, pya.DTrans(x, y)))

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

target = globals().get("out", "build/layout/ota.gds")
os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
layout.write(target)
bounds = top.dbbox()
print("ota: %.1f x %.1f um, %s" % (bounds.width(), bounds.height(), target))

picture = globals().get("png")
if picture:
    view = pya.LayoutView()
    view.load_layout(target, "sg13g2")
    view.max_hier()
    frame = bounds.enlarged(pya.DVector(8.0, 8.0))
    view.zoom_box(frame)
    view.save_image(picture, 900, int(900 * frame.height() / frame.width()))
    print("picture: %s" % picture)
