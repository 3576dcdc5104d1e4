# ==============================================================================
# trimdac.py   Trim DAC layout, unit array and bit slices
# ==============================================================================
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#       klayout -zz -r layout/trimdac.py -rd out=build/layout/trimdac.gds [-rd png=layout/trimdac.png]

import importlib.util
import os

import pya

here = os.path.dirname(os.path.abspath(__file__))
spec = importlib.util.spec_from_file_location("trimdac_gen", os.path.join(here, "..", "ip", "trimdac_gen.py"))
gen = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen)

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

LAYERS = {
    "activ": (1, 0),  "poly": (5, 0),   "cont": (6, 0),   "nwell": (31, 0),
    "m1": (8, 0),     "via1": (19, 0),  "m2": (10, 0),    "via2": (29, 0),
    "m3": (30, 0),    "via3": (49, 0),  "m4": (50, 0),    "m3pin": (30, 2),
}

UNIT_W, UNIT_L = gen.UNIT
CASCODE_L      = gen.CASCODE[1]
UNIT_END       = UNIT_L + 0.68      # Activ length of a unit PCell
CASCODE_X      = UNIT_L + 0.38      # cascode PCell shares the unit's drain contact
SINK_X         = UNIT_L + 0.53      # shared contact column
ROW_PITCH      = 0.9
BUS_PITCH      = 0.9
BUS_WIDTH      = 0.36
PAD            = 0.4                # Metal2 to Metal4 via landing

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("trimdac")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                            snap(max(x1, x2)), snap(max(y1, y2))))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, x, y, mirror=False, **params):
    cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    trans = pya.DTrans(2, True, snap(x), snap(y)) if mirror else pya.DTrans(0, False, snap(x), snap(y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell


def via(level, x, y):
    square("via%d" % level, x, y, 0.19)
    if level == 1:
        box("m1", x - 0.15, y - 0.16, x + 0.15, y + 0.16)
    else:
        square("m%d" % level, x, y, PAD)
    square("m%d" % (level + 1), x, y, PAD)


def stack(x, y, bottom, upper):
    for level in range(bottom, upper):
        via(level, x, y)


def poly_contact(x, y):
    square("poly", x, y, 0.3)
    square("cont", x, y, 0.16)
    box("m1", x - 0.13, y - 0.18, x + 0.13, y + 0.18)


def label(net, x, y):
    box("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    box("m3pin", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    top.shapes(layer["m3pin"]).insert(pya.DText(net, pya.DTrans(snap(x), snap(y))))


# ------------------------------------------------------------------------------
# Array order
# ------------------------------------------------------------------------------

# Slot i of 1..63 belongs to the bit of its trailing zero count (the ruler
# sequence), so every bit is symmetric about slot 32. The half unit sits just
# past the centre. The reference and knee replicas close the array at both
# ends, and a dummy and a tap row finish each edge.
def bit_of(slot):
    zeros = 0
    while slot % 2 == 0:
        slot //= 2
        zeros += 1
    return 5 - zeros


dac = [("U", bit_of(slot)) for slot in range(1, 64)]
dac[32:32] = [("H0", None), ("H1", None)]
ends_top = ["R", "K", "K", "R", "K", "R", "R", "KL"]
ends_bottom = ["K", "R", "R", "K", "R", "K", "K", "R"]

rows = [("D", None), ("T", "edge")]
rows += [(kind, None) for kind in ends_top]
for start in range(0, len(dac), 16):
    rows.append(("T", "vbdac" if start == 32 else ("vcas" if start == 16 else "plain")))
    rows += dac[start:start + 16]
rows.append(("T", "plain"))
rows += [(kind, None) for kind in ends_bottom]
rows += [("T", "edge"), ("D", None)]

# row positions from the top down; taps and dummies keep extra room
y = 0.0
placed = []
for index, (kind, info) in enumerate(rows):
    if index:
        previous = rows[index - 1][0]
        y -= 1.5 if "D" in (kind, previous) else ROW_PITCH
    placed.append((kind, info, y))
array_top = placed[0][2] + 1.2
array_bottom = placed[-1][2] - 0.9

# ------------------------------------------------------------------------------
# Buses beside the array (Metal3, vertical)
# ------------------------------------------------------------------------------

SINK_BUSES = ["sink0", "sink1", "sink2", "sink3", "sink4", "sink5", "sinkh",
              "biasp", "knee", "vss", "vbdac"]
STEER_BUSES = ["vcas", "steer0", "steer1", "steer2", "steer3", "steer4", "steer5", "steerh"]
BUS_START = CASCODE_X + gen.HALF_CASCODE[1] + 1.6
bus_x = {net: BUS_START + k * BUS_PITCH for k, net in enumerate(SINK_BUSES + STEER_BUSES)}
bus_span = {net: [] for net in bus_x}


def to_bus_m2(net, x, y):
    """Metal2 from a via on Metal1 at (x, y) to the net's bus."""
    via(1, x, y)
    box("m2", x - PAD / 2, y - PAD / 2, bus_x[net] + PAD / 2, y + PAD / 2)
    via(2, bus_x[net], y)
    bus_span[net].append(y)


def to_bus_m1(net, x, y):
    """Metal1 from a contact column at (x, y) to the net's bus."""
    box("m1", x - 0.08, y - 0.15, bus_x[net] + 0.15, y + 0.15)
    stack(bus_x[net], y, 1, 3)
    bus_span[net].append(y)


# ------------------------------------------------------------------------------
# Unit array
# ------------------------------------------------------------------------------

VSS_LEFT = -1.4
left_vss = []
tap_rows = []
active = [y for kind, _, y in placed if kind not in ("D", "T")]
cascoded = [y for kind, _, y in placed if kind in ("U", "H0", "KL")]

for kind, info, y in placed:
    middle = y + 0.15

    if kind == "T":
        for x1, x2 in ((0.6, 19.4), (20.6, 39.9)):
            pcell("ptap1", x1, y - 0.03, w="%gu" % snap(x2 - x1), l="0.36u")
        box("m1", VSS_LEFT - 0.15, y + 0.02, 1.0, y + 0.28)
        via(1, VSS_LEFT, middle)
        left_vss.append(middle)
        tap_rows.append((info, y))
        continue

    mirror = kind == "H1"
    pcell("nmos", UNIT_END if mirror else 0.0, y, mirror=mirror,
          w="%gu" % UNIT_W, l="%gu" % UNIT_L, ng=1)

    # source side, left
    if kind not in ("H0", "H1"):
        box("m1", VSS_LEFT - 0.15, y, 0.23, y + 0.3)
        via(1, VSS_LEFT, middle)
        left_vss.append(middle)

    # dummies: gate to the source through an ear outside the array
    if kind == "D":
        outward = 1 if y == placed[0][2] else -1
        ear = y + 0.15 + outward * 0.6
        box("poly", 0.5, y + 0.15, 0.9, ear + outward * 0.15)
        square("cont", 0.7, ear, 0.16)
        box("m1", VSS_LEFT - 0.15, min(y + 0.15, ear - 0.18), 0.85, max(y + 0.15, ear + 0.18))
        box("m1", VSS_LEFT - 0.15, y, 0.23, y + 0.3)
        to_bus_m2("vss", SINK_X, middle)
        box("m1", SINK_X - 0.15, y, SINK_X + 0.15, y + 0.3)
        continue

    # drain side, right
    box("m1", SINK_X - 0.15, y - 0.005, SINK_X + 0.15, y + 0.305)
    if kind == "U":
        to_bus_m2("sink%d" % info, SINK_X, middle)
    elif kind == "H0":
        to_bus_m2("sinkh", SINK_X, middle)
    elif kind == "H1":
        to_bus_m2("vss", SINK_X, middle)
    elif kind == "R":
        to_bus_m2("biasp", SINK_X, middle)
    else:
        to_bus_m2("knee", SINK_X, middle)

    # cascode or lift finger on the shared contact
    if kind in ("U", "H0", "KL"):
        length = {"U": CASCODE_L, "H0": gen.HALF_CASCODE[1], "KL": gen.LIFT[1]}[kind]
        pcell("nmos", CASCODE_X, y, w="%gu" % UNIT_W, l="%gu" % length, ng=1)
        drain_x = CASCODE_X + length + 0.53
        net = {"U": "steer%s" % info, "H0": "steerh", "KL": "vcas"}[kind]
        to_bus_m1(net, drain_x, middle)

# stackh: the half unit's inner node, H0 source to H1 drain on the left edge
half = [y for kind, _, y in placed if kind in ("H0", "H1")]
box("m1", 0.07, min(half), 0.23, max(half) + 0.3)

# gate lines in poly, one down the middle of the units, one down the cascodes
box("poly", 19.75, min(active) - 0.18, 20.25, max(active) + 0.48)
vcas_x = CASCODE_X + 0.34 + 0.75 + 0.25
box("poly", vcas_x - 0.25, min(cascoded) - 0.18, vcas_x + 0.25, max(cascoded) + 0.48)

# taps: Metal1 columns through the array, gate lines contacted in tap rows
for x in (10.0, 30.0):
    box("m1", x - 0.15, tap_rows[-1][1] + 0.02, x + 0.15, tap_rows[0][1] + 0.28)
for info, y in tap_rows:
    if info == "vbdac":
        poly_contact(20.0, y + 0.15)
        to_bus_m2("vbdac", 20.0, y + 0.15)
    elif info == "vcas":
        poly_contact(vcas_x, y + 0.15)
        to_bus_m2("vcas", vcas_x, y + 0.15)
    elif info == "plain":
        box("m1", 39.5, y + 0.02, bus_x["vss"], y + 0.28)
        stack(bus_x["vss"], y + 0.165, 1, 3)
        bus_span["vss"].append(y + 0.165)

box("m2", VSS_LEFT - BUS_WIDTH / 2, min(left_vss), VSS_LEFT + BUS_WIDTH / 2, max(left_vss))

# ------------------------------------------------------------------------------
# Bit slices: steering pair and its two inverters
# ------------------------------------------------------------------------------

# Along x: inverter NMOS, inverter PMOS pair, buffer NMOS, switch pair. Gate
# pads sit above the tallest switch, supply and trim lines run below on Metal2
# to the rails, and steer climbs to Metal4 back to its bus.
SLICE_X = bus_x["steerh"] + 3.0
GATE_Y = max(gen.SWITCH) + 0.4
SLICE_PITCH = GATE_Y + 5.8
RAILS = {"vss": SLICE_X + 10.5, "vdd": SLICE_X + 11.4, "trimp": SLICE_X + 12.3, "trimn": SLICE_X + 13.2}
LINES = {"vss": -0.9, "vdd": -1.55, "trimp": -2.2, "trimn": -2.85}
rail_span = {net: [] for net in RAILS}


def gate_ear(x, top_of_activ, y):
    box("poly", x - 0.065, top_of_activ, x + 0.065, y)
    poly_contact(x, y)


def line(net, x, y):
    """Metal1 riser from a contact column down to the net's Metal2 line."""
    level = y + LINES[net]
    box("m1", x - 0.08, level, x + 0.08, y + 0.1)
    via(1, x, level)


def bit_slice(bit, width, X, Y):
    gate = "t%s" % bit if bit != "h" else "th"
    yc = Y + GATE_Y

    pcell("nmos", X, Y, w="0.3u", l="0.13u", ng=1)
    pcell("pmos", X + 2.0, Y, w="1.2u", l="0.13u", ng=2)
    pcell("nmos", X + 4.6, Y, w="0.3u", l="0.13u", ng=1)
    pcell("nmos", X + 6.6, Y, w="%gu" % (2 * width), l="0.13u", ng=2)
    box("nwell", X + 1.69, Y - 4.84, X + 3.55, Y + 0.91)

    # gates
    gate_ear(X + 0.405, Y + 0.48, yc)
    gate_ear(X + 2.405, Y + 0.78, yc)
    gate_ear(X + 2.915, Y + 0.78, yc)
    gate_ear(X + 5.005, Y + 0.48, yc)
    gate_ear(X + 7.005, Y + width + 0.18, yc)
    gate_ear(X + 7.515, Y + width + 0.18, yc)
    box("m1", X + 0.275, yc - 0.15, X + 2.535, yc + 0.15)        # bit in
    box("m1", X + 2.785, yc - 0.15, X + 7.135, yc + 0.15)        # _n
    stack(X + 1.4, yc, 1, 3)
    label(gate, X + 1.4, yc)

    # inverter outputs, joined under the devices
    box("m1", X + 0.58, Y - 0.45, X + 0.74, Y + 0.1)
    box("m1", X + 2.07, Y - 0.45, X + 2.23, Y + 0.1)
    box("m1", X + 0.58, Y - 0.45, X + 2.23, Y - 0.2)
    box("m1", X + 3.09, Y - 0.45, X + 3.25, Y + 0.1)
    box("m1", X + 4.67, Y - 0.45, X + 4.83, Y + 0.1)
    box("m1", X + 3.09, Y - 0.45, X + 4.83, Y - 0.2)

    # _n from the gate line down to its output
    via(1, X + 3.9, yc)
    box("m2", X + 3.75, Y - 0.325 - 0.15, X + 4.05, yc)
    box("m2", X + 1.4, Y - 0.475, X + 4.05, Y - 0.175)
    via(1, X + 1.4, Y - 0.325)

    # _buf from the switch gate down to its output
    via(1, X + 7.515, yc)
    box("m2", X + 7.515, yc - 0.15, X + 8.35, yc + 0.15)
    box("m2", X + 8.05, Y - 0.475, X + 8.35, yc + 0.15)
    box("m2", X + 4.52, Y - 0.475, X + 8.35, Y - 0.175)
    via(1, X + 4.52, Y - 0.325)

    # supplies and trim rails
    line("vss", X + 0.15, Y)
    line("vss", X + 5.26, Y)
    line("vdd", X + 2.66, Y)
    line("trimp", X + 6.75, Y)
    line("trimn", X + 7.77, Y)
    for net, offset in LINES.items():
        start = {"vss": X + 0.15, "vdd": X + 2.66, "trimp": X + 6.75, "trimn": X + 7.77}[net]
        box("m2", start - 0.15, Y + offset - 0.15, RAILS[net] + 0.2, Y + offset + 0.15)
        via(2, RAILS[net], Y + offset)
        rail_span[net].append(Y + offset)

    # well tie under the PMOS pair, joined to its source riser
    pcell("ntap1", X + 2.12, Y - 4.6, w="1u", l="1u")
    box("m1", X + 2.58, Y - 3.7, X + 2.74, Y - 1.5)

    # steer up to Metal4 and back to its bus
    level = Y - 3.5
    box("m1", X + 7.18, level, X + 7.34, Y + 0.1)
    stack(X + 7.26, level, 1, 4)
    box("m4", bus_x["steer%s" % bit] - PAD / 2, level - PAD / 2, X + 7.26 + PAD / 2, level + PAD / 2)
    via(3, bus_x["steer%s" % bit], level)
    bus_span["steer%s" % bit].append(level)


slice_top = array_top - 3.5
for k, bit in enumerate([str(b) for b in range(6)] + ["h"]):
    width = gen.SWITCH[int(bit)] if bit != "h" else gen.SWITCH_HALF
    bit_slice(bit, width, SLICE_X, slice_top - k * SLICE_PITCH)

# substrate ties for the slices, strapped to each vss line
ties_x = SLICE_X + 9.0
slice_ys = [slice_top - k * SLICE_PITCH for k in range(7)]
pcell("ptap1", ties_x, slice_ys[-1] - 4.6, w="0.6u", l="%gu" % snap(slice_ys[0] + 3.0 - slice_ys[-1] + 4.6))
for Y in slice_ys:
    via(1, ties_x + 0.3, Y + LINES["vss"])

# ------------------------------------------------------------------------------
# Cascode bias mirror, below the array
# ------------------------------------------------------------------------------

# xmp1 and xmp2 split into halves, crossed over two rows in one well, the
# larger half of xmp2 in the upper row. Gates share a poly bar under each row,
# sources and drains rise to Metal2 straps.
PITCH_P = gen.PMOS_FINGER[1] + 0.38


def well_tie(x, Y):
    pcell("ntap1", x, Y, w="1u", l="1u")
    finger_top = Y + gen.PMOS_FINGER[0]
    box("m1", x + 0.42, Y + 0.5, x + 0.58, finger_top + 0.86)
    via(1, x + 0.5, finger_top + 0.7)


def pmos_row(devices, Y):
    x = 0.0
    for name, fingers in devices:
        drain = "biasp" if name == "xmp1" else "vcas"
        pcell("pmos", x, Y, w="%gu" % (gen.PMOS_FINGER[0] * fingers), l="%gu" % gen.PMOS_FINGER[1], ng=fingers)
        for column in range(fingers + 1):
            cx = x + 0.15 + column * PITCH_P
            top_y = Y + gen.PMOS_FINGER[0] + (0.7 if column % 2 == 0 else 1.4 + (0.7 if drain == "vcas" else 0.0))
            box("m1", cx - 0.08, Y + 0.1, cx + 0.08, top_y + 0.15)
            via(1, cx, top_y)
        for finger in range(fingers):
            gx = x + 0.34 + finger * PITCH_P
            box("poly", gx, Y - 0.7, gx + gen.PMOS_FINGER[1], Y)
            poly_contact(gx + gen.PMOS_FINGER[1] / 2, Y - 0.55)
        x += fingers * PITCH_P + 0.3
        well_tie(x + 0.8, Y)
        x += 2.6
    right = x - 0.8
    box("poly", 0.34, Y - 0.7, right - 0.34, Y - 0.4)
    box("m1", 0.2, Y - 0.73, bus_x["biasp"] + 0.15, Y - 0.37)
    stack(bus_x["biasp"], Y - 0.55, 1, 3)
    bus_span["biasp"].append(Y - 0.55)
    finger_top = Y + gen.PMOS_FINGER[0]
    box("m2", -0.2, finger_top + 0.5, RAILS["vdd"] + 0.2, finger_top + 0.9)
    via(2, RAILS["vdd"], finger_top + 0.7)
    rail_span["vdd"].append(finger_top + 0.7)
    for net, level in (("biasp", 1.4), ("vcas", 2.1)):
        box("m2", -0.2, finger_top + level - 0.2, bus_x[net] + 0.2, finger_top + level + 0.2)
        via(2, bus_x[net], finger_top + level)
        bus_span[net].append(finger_top + level)
    return right


mirror_top = array_bottom - 4.0
row_one = mirror_top - gen.PMOS_FINGER[0] - 2.5
row_two = row_one - gen.PMOS_FINGER[0] - 4.0
half_1 = gen.MIRROR[0] // 2
upper_2 = (gen.MIRROR[1] + 1) // 2
lower_2 = gen.MIRROR[1] - upper_2
right = max(pmos_row([("xmp1", half_1), ("xmp2", upper_2)], row_one),
            pmos_row([("xmp2", lower_2), ("xmp1", gen.MIRROR[0] - half_1)], row_two))
box("nwell", -0.6, row_two - 1.2, right + 0.6, row_one + gen.PMOS_FINGER[0] + 0.5)

# substrate ties beside the mirror well, for the tap rule at the array's foot
pcell("ptap1", 0.6, mirror_top + 1.2, w="%gu" % snap(bus_x["vss"] - 0.6), l="0.36u")
box("m1", 0.6, mirror_top + 1.25, bus_x["vss"] + 0.15, mirror_top + 1.52)
stack(bus_x["vss"], mirror_top + 1.385, 1, 3)
bus_span["vss"].append(mirror_top + 1.385)
box("m1", VSS_LEFT - 0.15, mirror_top + 1.25, 0.7, mirror_top + 1.52)
via(1, VSS_LEFT, mirror_top + 1.385)
box("m2", VSS_LEFT - BUS_WIDTH / 2, mirror_top + 1.385, VSS_LEFT + BUS_WIDTH / 2, min(left_vss))

# ------------------------------------------------------------------------------
# Buses, rails and ports
# ------------------------------------------------------------------------------

# the array's right vss bus joins the slice vss rail on Metal4 above the array
join = array_top + 0.8
via(3, bus_x["vss"], join)
via(3, RAILS["vss"], join)
box("m4", bus_x["vss"] - PAD / 2, join - PAD / 2, RAILS["vss"] + PAD / 2, join + PAD / 2)
bus_span["vss"].append(join)
rail_span["vss"].append(join)

PORTS = {"vbdac": bus_x["vbdac"], "vss": bus_x["vss"], "vdd": RAILS["vdd"],
         "trimp": RAILS["trimp"], "trimn": RAILS["trimn"]}
port_y = array_top + 2.0
columns = [(bus_x[net], net, spans) for net, spans in bus_span.items()]
columns += [(RAILS[net], net, spans) for net, spans in rail_span.items()]
for x, net, spans in columns:
    high = max(spans)
    if net in PORTS and x == PORTS[net]:
        high = max(high, port_y)
    box("m3", x - BUS_WIDTH / 2, min(spans) - PAD / 2, x + BUS_WIDTH / 2, high + PAD / 2)
for net, x in PORTS.items():
    label(net, x, port_y)

# centroid of every group of unit rows against the middle of the array
groups = {}
for kind, info, y in placed:
    if kind in ("U", "H0", "H1", "R", "K", "KL"):
        name = {"U": "bit%s" % info, "H0": "half", "H1": "half", "R": "reference", "KL": "knee"}.get(kind, "knee")
        groups.setdefault(name, []).append(y)
centre = sum(sum(v) for v in groups.values()) / sum(len(v) for v in groups.values())
print("centroids (um from centre): " + ", ".join(
    "%s %+.2f" % (name, sum(v) / len(v) - centre) for name, v in sorted(groups.items())))


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

target = globals().get("out", "build/layout/trimdac.gds")
os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
layout.write(target)
bounds = top.dbbox()
print("trimdac: %.1f x %.1f um, %s" % (bounds.width(), bounds.height(), target))

picture = globals().get("png")
if picture:
    view = pya.LayoutView()
    view.load_layout(target, "sg13g2")
    view.max_hier()
    view.zoom_fit()
    view.save_image(picture, 800, 600)
    print("picture: %s" % picture)
