# ==============================================================================
# latch.py   StrongARM comparator layout, IHP PCells
# ==============================================================================
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#       klayout -zz -r layout/latch.py -rd out=build/layout/latch.gds [-rd png=layout/latch.png]

import os

import pya

# ------------------------------------------------------------------------------
# Device table, as in ip/latch.spice
# ------------------------------------------------------------------------------

# The input pair and both cross-coupled pairs are split into units of `unit`
# fingers. The other devices are one PCell each.
#   device       type     w (um)   l (um)   ng   unit   drain    gate     source
DEVICES = {
    "xfire1n":  ("nmos",   0.5,     0.13,    1,   1,     "fireb", "fire",  "vss"),
    "xfire1p":  ("pmos",   1.0,     0.13,    1,   1,     "fireb", "fire",  "vdd"),
    "xfire2n":  ("nmos",   2.0,     0.13,    2,   2,     "eval",  "fireb", "vss"),
    "xfire2p":  ("pmos",   4.0,     0.13,    2,   2,     "eval",  "fireb", "vdd"),
    "xtail":    ("nmos",   2.0,     0.5,     2,   2,     "tail",  "eval",  "vss"),
    "xin_p":    ("nmos",  16.0,     1.0,     8,   2,     "mid_n", "inp",   "tail"),
    "xin_n":    ("nmos",  16.0,     1.0,     8,   2,     "mid_p", "inn",   "tail"),
    "xlatn_n":  ("nmos",  16.0,     0.25,    8,   2,     "out_n", "out_p", "mid_n"),
    "xlatn_p":  ("nmos",  16.0,     0.25,    8,   2,     "out_p", "out_n", "mid_p"),
    "xlatp_n":  ("pmos",  16.0,     0.25,    8,   2,     "out_n", "out_p", "vdd"),
    "xlatp_p":  ("pmos",  16.0,     0.25,    8,   2,     "out_p", "out_n", "vdd"),
    "xpre_on":  ("pmos",   1.0,     0.13,    1,   1,     "out_n", "eval",  "vdd"),
    "xpre_op":  ("pmos",   1.0,     0.13,    1,   1,     "out_p", "eval",  "vdd"),
    "xpre_mn":  ("pmos",   1.0,     0.13,    1,   1,     "mid_n", "eval",  "vdd"),
    "xpre_mp":  ("pmos",   1.0,     0.13,    1,   1,     "mid_p", "eval",  "vdd"),
    "xbuf_nn":  ("nmos",   2.0,     0.13,    1,   1,     "set",   "out_n", "vss"),
    "xbuf_np":  ("pmos",   0.5,     0.5,     1,   1,     "set",   "out_n", "vdd"),
    "xbuf_pn":  ("nmos",   2.0,     0.13,    1,   1,     "reset", "out_p", "vss"),
    "xbuf_pp":  ("pmos",   0.5,     0.5,     1,   1,     "reset", "out_p", "vdd"),
    "xsr_qn1":  ("nmos",   0.5,     0.13,    1,   1,     "q",     "reset", "vss"),
    "xsr_qn2":  ("nmos",   0.5,     0.13,    1,   1,     "q",     "qb",    "vss"),
    "xsr_qp1":  ("pmos",   2.0,     0.13,    1,   1,     "sr_q",  "reset", "vdd"),
    "xsr_qp2":  ("pmos",   2.0,     0.13,    1,   1,     "q",     "qb",    "sr_q"),
    "xsr_bn1":  ("nmos",   0.5,     0.13,    1,   1,     "qb",    "set",   "vss"),
    "xsr_bn2":  ("nmos",   0.5,     0.13,    1,   1,     "qb",    "q",     "vss"),
    "xsr_bp1":  ("pmos",   2.0,     0.13,    1,   1,     "sr_qb", "set",   "vdd"),
    "xsr_bp2":  ("pmos",   2.0,     0.13,    1,   1,     "qb",    "q",     "sr_qb"),
    "xout_n":   ("nmos",   1.0,     0.13,    1,   1,     "comp",  "qb",    "vss"),
    "xout_p":   ("pmos",   2.0,     0.13,    1,   1,     "comp",  "qb",    "vdd"),
    "xdum_n":   ("nmos",   1.0,     0.13,    1,   1,     "qdum",  "q",     "vss"),
    "xdum_p":   ("pmos",   2.0,     0.13,    1,   1,     "qdum",  "q",     "vdd"),
}

#   device   w (um)   l (um)
CINN =      (36.0,    36.0)

# ------------------------------------------------------------------------------
# Symmetry
# ------------------------------------------------------------------------------

# The layout is mirrored about x = 0. The mirror takes every device and net
# of the out_n side to its partner on the out_p side, so out_n, out_p, mid_n
# and mid_p are drawn as mirror images.
PARTNERS = [("xin_p", "xin_n"), ("xlatn_n", "xlatn_p"), ("xlatp_n", "xlatp_p"),
            ("xpre_on", "xpre_op"), ("xpre_mn", "xpre_mp"), ("xbuf_nn", "xbuf_pn"),
            ("xbuf_np", "xbuf_pp"), ("xsr_bn1", "xsr_qn1"), ("xsr_bn2", "xsr_qn2"),
            ("xsr_bp1", "xsr_qp1"), ("xsr_bp2", "xsr_qp2"), ("xout_n", "xdum_n"),
            ("xout_p", "xdum_p")]
NET_PAIRS = [("out_n", "out_p"), ("mid_n", "mid_p"), ("inp", "inn"), ("set", "reset"),
             ("qb", "q"), ("comp", "qdum"), ("sr_qb", "sr_q")]

partner = {}
for first, second in PARTNERS + NET_PAIRS:
    partner[first] = second
    partner[second] = first


def swap(net):
    return partner.get(net, net)


for left, right in PARTNERS:
    kind, w, l, ng, unit, *nets = DEVICES[left]
    if DEVICES[right] != (kind, w, l, ng, unit, *[swap(net) for net in nets]):
        raise ValueError("%s and %s are not mirror partners" % (left, right))

# Trunks from the rows outward. Nets of the out_n side have a trunk on the
# left, their partners on the right, and shared nets one on each side. The
# SR latch's series nodes stay within their row.
SIDE_TRUNKS   = ["out_n", "mid_n", "inp", "set", "qb", "comp"]
SHARED_TRUNKS = ["tail", "eval", "fireb", "fire", "vdd", "vss"]
PORTS = ["vdd", "vss", "fire", "inp", "inn", "comp"]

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

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("latch")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

straps = []   # (net, y, x1, x2)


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


def pcell(name, x, y, mirror=False, **params):
    cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    trans = pya.DTrans(2, True, snap(x), snap(y)) if mirror else pya.DTrans(snap(x), snap(y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def via(level, x, y):
    square("via%d" % level, x, y, 0.19)
    square("m%d" % level, x, y, 0.29 if level == 1 else 0.4)
    square("m%d" % (level + 1), x, y, 0.4)


def stack(x, y, bottom, upper):
    for level in range(bottom, upper):
        via(level, x, y)


def topvia(x, y):
    square("topvia1", x, y, 0.42)
    square("m5", x, y, 0.8)
    square("tm1", x, y, 1.8)


# ------------------------------------------------------------------------------
# Device rows
# ------------------------------------------------------------------------------

def geometry(device):
    """Finger width, length, fingers and Activ width of one PCell."""
    _, width, length, fingers, unit, *_ = DEVICES[device]
    finger_width = width / fingers
    return finger_width, length, unit, 0.3 + unit * (length + FINGER_EXTRA)


def row(base, kind, slots, gate_levels, sd_levels):
    """Slots (device, dummy) from left to right, centred on x = 0.

    Gates drop to straps below the Activ, sources and drains rise to straps
    above it, nearest level first. A level may hold a net and its partner
    when each stays on its own side. Dummy gates go straight to the tap.
    """
    rail = "vss" if kind == "nmos" else "vdd"
    total = sum(geometry(device)[3] for device, _ in slots) + UNIT_GAP * (len(slots) - 1)
    finger_top = max(geometry(device)[0] for device, _ in slots)

    activ = base + 2.1 + len(gate_levels) * STRAP_PITCH
    gate_y = {net: activ - 1.3 - k * STRAP_PITCH for k, level in enumerate(gate_levels) for net in level}
    sd_y = {net: activ + finger_top + 0.8 + k * STRAP_PITCH for k, level in enumerate(sd_levels) for net in level}
    contact_y = activ - 0.6
    points = {}

    x = -total / 2
    for device, dummy in slots:
        finger_width, length, fingers, width = geometry(device)
        drain, gate, source = (rail, rail, rail) if dummy else DEVICES[device][5:]
        mirror = x + width / 2 > 0.01
        pitch = length + FINGER_EXTRA
        pcell(kind, x + width if mirror else x, activ, mirror=mirror,
              w="%gu" % (finger_width * fingers), l="%gu" % length, ng=fingers)

        def place(local):
            return x + width - local if mirror else x + local

        for column in range(fingers + 1):
            column_x = place(0.15 + column * pitch)
            net = source if column % 2 == 0 else drain
            box("m1", column_x - 0.08, activ + finger_width - 0.1, column_x + 0.08, sd_y[net] + 0.145)
            via(1, column_x, sd_y[net])
            points.setdefault((net, sd_y[net]), []).append(column_x)

        for finger in range(fingers):
            gate_x = place(0.34 + finger * pitch + length / 2)
            if length >= 0.3:
                box("poly", gate_x - length / 2, contact_y - 0.15, gate_x + length / 2, activ - 0.1)
            else:
                box("poly", gate_x - length / 2, contact_y, gate_x + length / 2, activ - 0.1)
                square("poly", gate_x, contact_y, 0.3)
            square("cont", gate_x, contact_y, 0.16)
            end = base + 0.5 if dummy else gate_y[gate]
            box("m1", gate_x - 0.145, end - 0.145, gate_x + 0.145, contact_y + 0.145)
            if not dummy:
                via(1, gate_x, end)
                points.setdefault((gate, end), []).append(gate_x)

        x += width + UNIT_GAP

    # tap strip under the row, strapped on Metal2
    left, right = -total / 2, total / 2
    tap = "ptap1" if kind == "nmos" else "ntap1"
    pcell(tap, left - 0.5, base, w="%gu" % snap(right - left + 1.0), l="1u")
    for tap_x in range(int(left), int(right) + 1, 2):
        via(1, tap_x, base + 0.5)
    points.setdefault((rail, base + 0.5), []).append(0.0)

    if kind == "pmos":
        box("psd", left - 0.18, contact_y - 0.3, right + 0.18, activ + finger_top + 0.3)

    for (net, y), xs in points.items():
        straps.append((net, y, min(xs), max(xs)))
    return max(sd_y.values()) + 1.0, right


def mirrored(centre, outward):
    """A row whose right half mirrors the left half, devices and nets."""
    left = [(device, False) for device in reversed(outward)]
    right = [(partner[device], False) for device in outward]
    return left + [(device, False) for device in centre] + right


def centroid(first, second):
    """Two rows of ABBA and BAAB units, each closed by a dummy at both ends.

    The second row is the mirror of the first, so each device's four units
    share one centroid and each side's straps mirror the other's.
    """
    fingers, unit = DEVICES[first][3], DEVICES[first][4]
    if fingers // unit != 4:
        raise ValueError("%s needs four units for ABBA" % first)
    one = [(first, True), (first, False), (second, False), (second, False), (first, False), (first, True)]
    two = [(second, True), (second, False), (first, False), (first, False), (second, False), (second, True)]
    return one, two


def swapped(levels):
    return [[swap(net) for net in level] for level in levels]


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# NMOS block, bottom up: tail, input pair, cross-coupled NMOS, output logic
base = 0.0
widths = []

base, right = row(base, "nmos", [("xtail", False)], [["eval"]], [["tail"], ["vss"]])
widths.append(right)

pair_gates = [["inp"], ["inn"]]
pair_drains = [["mid_n"], ["mid_p"], ["tail"], ["vss"]]
one, two = centroid("xin_p", "xin_n")
base, right = row(base, "nmos", one, pair_gates, pair_drains)
base, right = row(base, "nmos", two, swapped(pair_gates), swapped(pair_drains))
widths.append(right)

latch_gates = [["out_p"], ["out_n"]]
latch_drains = [["mid_n"], ["mid_p"], ["out_n"], ["out_p"], ["vss"]]
one, two = centroid("xlatn_n", "xlatn_p")
base, right = row(base, "nmos", one, latch_gates, latch_drains)
base, right = row(base, "nmos", two, swapped(latch_gates), swapped(latch_drains))
widths.append(right)

logic_gates = [["out_n", "out_p"], ["set", "reset"], ["qb"], ["q"], ["fire"], ["fireb"]]
base, right = row(base, "nmos", mirrored(["xfire1n", "xfire2n"], ["xbuf_nn", "xsr_bn2", "xsr_bn1", "xout_n"]),
                  logic_gates, [["vss"], ["set", "reset"], ["qb", "q"], ["comp", "qdum"], ["fireb"], ["eval"]])
widths.append(right)

# PMOS block in one n-well: precharge, cross-coupled PMOS, output logic
well_bottom = base + 0.5
base += 1.5
base, right = row(base, "pmos", mirrored([], ["xpre_on", "xpre_mn"]),
                  [["eval"]], [["vdd"], ["out_n", "out_p"], ["mid_n", "mid_p"]])
widths.append(right)

latch_drains = [["out_n"], ["out_p"], ["vdd"]]
one, two = centroid("xlatp_n", "xlatp_p")
base, right = row(base, "pmos", one, latch_gates, latch_drains)
base, right = row(base, "pmos", two, swapped(latch_gates), swapped(latch_drains))
widths.append(right)

base, right = row(base, "pmos", mirrored(["xfire1p", "xfire2p"], ["xbuf_np", "xsr_bp2", "xsr_bp1", "xout_p"]),
                  logic_gates, [["vdd"], ["set", "reset"], ["sr_qb", "sr_q"], ["qb", "q"], ["comp", "qdum"],
                                ["fireb"], ["eval"]])
widths.append(right)

half_width = max(widths)
box("nwell", -half_width - 1.5, well_bottom, half_width + 1.5, base)

# ------------------------------------------------------------------------------
# Trunks
# ------------------------------------------------------------------------------

trunk_x = {}
for k, net in enumerate(SIDE_TRUNKS + SHARED_TRUNKS):
    x = half_width + 1.5 + k * TRUNK_PITCH
    trunk_x.setdefault(net, []).append(-x)
    trunk_x.setdefault(swap(net), []).append(x)

# ------------------------------------------------------------------------------
# Kickback reservoir below the rows
# ------------------------------------------------------------------------------

# The top plate (TopMetal1) is inn, the bottom plate (Metal5) is vss. inn
# drops from its trunk to TopMetal1 above the plate, and vss reaches the
# plate through two Metal5 tabs placed alike on both sides.
cap_width, cap_length = CINN
plate_top = -6.0
cap_x = -cap_width / 2
cap_y = plate_top - 0.6 - cap_length
pcell("cmim", cap_x, cap_y, w="%gu" % cap_width, l="%gu" % cap_length)

reach = {}


def extend(net, x, y):
    low, high = reach.get((net, x), (y, y))
    reach[(net, x)] = (min(low, y), max(high, y))


inn_x = trunk_x["inn"][0]
inn_y = -2.0
stack(inn_x, inn_y, 3, 5)
topvia(inn_x, inn_y)
plate_right = cap_x + cap_width - 0.36
box("tm1", inn_x - 0.9, inn_y + 0.9, inn_x + 0.9, plate_top - 4.0)
if inn_x + 0.9 > plate_right:
    box("tm1", plate_right - 2.0, plate_top - 6.0, inn_x + 0.9, plate_top - 4.0)
extend("inn", inn_x, inn_y)

tab_y = -3.5
for side in (-1, 1):
    tab_x = side * 10.0
    box("m5", tab_x - 0.5, plate_top - 1.0, tab_x + 0.5, tab_y + 0.4)
    via(4, tab_x, tab_y)
    vss_x = side * abs(trunk_x["vss"][0])
    box("m4", tab_x, tab_y - 0.2, vss_x, tab_y + 0.2)
    via(3, vss_x, tab_y)
    extend("vss", vss_x, tab_y)

# ------------------------------------------------------------------------------
# Straps and trunks
# ------------------------------------------------------------------------------

levels = {}
for net, y, x1, x2 in straps:
    ends = [x1, x2] + trunk_x.get(net, [])
    x1, x2 = min(ends), max(ends)
    for other, start, stop in levels.get(y, []):
        if x1 - 0.6 < stop and start < x2 + 0.6:
            raise ValueError("%s and %s share a strap level at y = %.2f" % (net, other, y))
    levels.setdefault(y, []).append((net, x1, x2))
    box("m2", x1 - 0.25, y - STRAP_WIDTH / 2, x2 + 0.25, y + STRAP_WIDTH / 2)
    for x in trunk_x.get(net, []):
        via(2, x, y)
        extend(net, x, y)

# Port trunks rise to the top edge. Their labels step down one by one, so that
# they stay legible in the picture.
for (net, x), (low, high) in reach.items():
    label = net in PORTS and x == trunk_x[net][0]
    if label:
        high = max(high, base + 1.0)
    box("m3", x - TRUNK_WIDTH / 2, low - 0.25, x + TRUNK_WIDTH / 2, high + 0.25)
    if label:
        y = base + 0.5 - 2.2 * PORTS.index(net)
        box("m3pin", x - TRUNK_WIDTH / 2, y - 0.5, x + TRUNK_WIDTH / 2, y + 0.5)
        top.shapes(layer["m3pin"]).insert(pya.DText(net, pya.DTrans(snap(x), snap(y))))

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

target = globals().get("out", "build/layout/latch.gds")
os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
layout.write(target)
bounds = top.dbbox()
print("latch: %.1f x %.1f um, %s" % (bounds.width(), bounds.height(), target))

picture = globals().get("png")
if picture:
    view = pya.LayoutView()
    view.load_layout(target, "sg13g2")
    view.max_hier()
    frame = bounds.enlarged(pya.DVector(4.0, 4.0))
    view.zoom_box(frame)
    view.save_image(picture, 400, int(400 * frame.height() / frame.width()))
    print("picture: %s" % picture)
