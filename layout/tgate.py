# ==============================================================================
# tgate.py   Transmission gate with its enable drivers
# ==============================================================================
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#       klayout -zz -r layout/tgate.py -rd out=build/layout/tgate.gds [-rd png=layout/tgate.png]

import os

import pya

# ------------------------------------------------------------------------------
# Device table, as in ip/tgate.spice
# ------------------------------------------------------------------------------

# Fingers stand upright. NMOS sit in the lower row on a substrate tie strip,
# PMOS in the upper row under a well tie strip. Along x: inverter, pass pair,
# buffer.
#   device      type     w (um)   l (um)   ng   x (um)
DEVICES = {
    "xinv_n":   ("nmos",   0.6,     0.13,    1,   0.0),
    "xinv_p":   ("pmos",   1.2,     0.13,    1,   0.0),
    "xpass_n":  ("nmos",   3.0,     0.13,    2,   2.0),
    "xpass_p":  ("pmos",  12.0,     0.13,    4,   2.0),
    "xbuf_n":   ("nmos",   0.3,     0.13,    1,   5.4),
    "xbuf_p":   ("pmos",   0.6,     0.13,    1,   5.4),
}

# ------------------------------------------------------------------------------
# Layers and rows
# ------------------------------------------------------------------------------

LAYERS = {
    "activ": (1, 0),   "poly": (5, 0),    "cont": (6, 0),    "psd": (14, 0),
    "nwell": (31, 0),  "m1": (8, 0),      "via1": (19, 0),   "m2": (10, 0),
    "via2": (29, 0),   "m3": (30, 0),     "m3pin": (30, 2),
}

PITCH       = 0.51       # finger pitch at l = 0.13 um
NMOS_Y      = 0.0
PMOS_Y      = 3.0
GATE_N_Y    = 1.95       # pass NMOS gate bar, en_buf
GATE_P_Y    = 2.67       # pass PMOS gate bar, en_n
EN_Y        = 1.2        # inverter input
PTAP_Y      = -0.9
NTAP_Y      = 6.7
TRUNK_A     = 7.0
TRUNK_B     = 7.8
PAD         = 0.4

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("tgate")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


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


def place(device):
    kind, width, length, fingers, x = DEVICES[device]
    y = NMOS_Y if kind == "nmos" else PMOS_Y
    pcell(kind, x, y, w="%gu" % width, l="%gu" % length, ng=fingers)
    return x, y, width / fingers


def column(x, k):
    return x + 0.15 + k * PITCH


def gate(x, k):
    return x + 0.34 + k * PITCH + 0.065


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

origin = {device: place(device) for device in DEVICES}

# ------------------------------------------------------------------------------
# Inverter: en in, en_n out
# ------------------------------------------------------------------------------

x, _, _ = origin["xinv_n"]
_, _, finger_p = origin["xinv_p"]
box("poly", x + 0.34, NMOS_Y + 0.6, x + 0.47, PMOS_Y)
box("poly", x - 0.6, EN_Y - 0.15, x + 0.47, EN_Y + 0.15)
poly_contact(x - 0.45, EN_Y)
box("m1", x - 1.4, EN_Y - 0.13, x - 0.45, EN_Y + 0.13)
stack(x - 1.3, EN_Y, 1, 3)
label("en", x - 1.3, EN_Y)

# en_n: both drains joined through the gap, then along the PMOS gate bar
drain = column(x, 1)
box("m1", drain - 0.08, NMOS_Y, drain + 0.08, PMOS_Y + finger_p)
buffer_x = origin["xbuf_n"][0]
box("m1", drain - 0.08, GATE_P_Y - 0.13, buffer_x - 0.17, GATE_P_Y + 0.13)

# ------------------------------------------------------------------------------
# Buffer: en_n in, en_buf out
# ------------------------------------------------------------------------------

x = buffer_x
_, _, finger_p = origin["xbuf_p"]
box("poly", x + 0.34, NMOS_Y + 0.3, x + 0.47, PMOS_Y)
box("poly", x - 0.45, GATE_P_Y - 0.15, x + 0.47, GATE_P_Y + 0.15)
poly_contact(x - 0.3, GATE_P_Y)

drain = column(x, 1)
box("m1", drain - 0.08, NMOS_Y, drain + 0.08, PMOS_Y + finger_p)
pass_x = origin["xpass_n"][0]
box("m1", gate(pass_x, 0.5) - 0.18, GATE_N_Y - 0.13, drain + 0.08, GATE_N_Y + 0.13)

# ------------------------------------------------------------------------------
# Pass pair: gate bars in the gap, a and b on Metal2 straps
# ------------------------------------------------------------------------------

x, _, finger_n = origin["xpass_n"]
_, _, finger_p = origin["xpass_p"]
fingers_n = DEVICES["xpass_n"][3]
fingers_p = DEVICES["xpass_p"][3]

top_n = NMOS_Y + finger_n + 0.18
box("poly", x + 0.34, GATE_N_Y - 0.15, gate(x, fingers_n - 1) + 0.065, GATE_N_Y + 0.15)
for k in range(fingers_n):
    box("poly", gate(x, k) - 0.065, top_n, gate(x, k) + 0.065, GATE_N_Y)
poly_contact(gate(x, 0.5), GATE_N_Y)

bottom_p = PMOS_Y - 0.18
box("poly", x + 0.34, GATE_P_Y - 0.15, gate(x, fingers_p - 1) + 0.065, bottom_p)
poly_contact(gate(x, (fingers_p - 1) / 2), GATE_P_Y)

# b on the even columns, a on the odd ones
straps = [
    ("b", NMOS_Y + 0.35, [column(x, k) for k in range(0, fingers_n + 1, 2)]),
    ("a", NMOS_Y + finger_n - 0.35, [column(x, k) for k in range(1, fingers_n + 1, 2)]),
    ("a", PMOS_Y + 0.6, [column(x, k) for k in range(1, fingers_p + 1, 2)]),
    ("b", PMOS_Y + finger_p - 0.6, [column(x, k) for k in range(0, fingers_p + 1, 2)]),
]
trunk = {"a": TRUNK_A, "b": TRUNK_B}
for net, y, columns in straps:
    for cx in columns:
        via(1, cx, y)
    box("m2", columns[0] - PAD / 2, y - PAD / 2, trunk[net] + PAD / 2, y + PAD / 2)
    via(2, trunk[net], y)

# ------------------------------------------------------------------------------
# Ties, rails and ports
# ------------------------------------------------------------------------------

left = -1.7
right = TRUNK_B + 0.6

pcell("ptap1", left, PTAP_Y, w="%gu" % snap(right - left), l="0.36u")
pcell("ntap1", left, NTAP_Y, w="%gu" % snap(right - left), l="1u")
for device in ("xinv_n", "xbuf_n"):
    x, y, _ = origin[device]
    box("m1", column(x, 0) - 0.08, PTAP_Y + 0.1, column(x, 0) + 0.08, y + 0.1)
for device in ("xinv_p", "xbuf_p"):
    x, y, finger = origin[device]
    box("m1", column(x, 0) - 0.08, y + finger - 0.1, column(x, 0) + 0.08, NTAP_Y + 0.5)

well_bottom = PMOS_Y - 0.31
box("nwell", left - 0.24, well_bottom, right + 0.24, NTAP_Y + 1.24)
psd_right = origin["xbuf_p"][0] + 0.81 + 0.18
box("psd", -0.18, PMOS_Y - 0.3, psd_right, PMOS_Y + DEVICES["xpass_p"][1] / fingers_p + 0.3)

stack(left + 0.5, PTAP_Y + 0.18, 1, 3)
label("vss", left + 0.5, PTAP_Y + 0.18)
stack(left + 0.5, NTAP_Y + 0.5, 1, 3)
label("vdd", left + 0.5, NTAP_Y + 0.5)

for net, x in trunk.items():
    ys = [y for name, y, _ in straps if name == net]
    box("m3", x - PAD / 2, min(ys) - PAD / 2, x + PAD / 2, max(ys) + PAD / 2)
    label(net, x, (min(ys) + max(ys)) / 2)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

target = globals().get("out", "build/layout/tgate.gds")
os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
layout.write(target)
bounds = top.dbbox()
print("tgate: %.1f x %.1f um, %s" % (bounds.width(), bounds.height(), target))

picture = globals().get("png")
if picture:
    view = pya.LayoutView()
    view.load_layout(target, "sg13g2")
    view.max_hier()
    frame = bounds.enlarged(pya.DVector(1.0, 1.0))
    view.zoom_box(frame)
    view.save_image(picture, 600, int(600 * frame.height() / frame.width()))
    print("picture: %s" % picture)
