"""Layout of the ocl: the Gm-C offset-cancellation loop, with its integrating MIM array over the devices."""

import sys

from layout.draw import Drawing


# Floorplan, in um. The MIM array covers all but the bottom right corner: two rows of four
# integrating units (xcf1 and xcf2 in a checkerboard) and, below them, the two ground caps.
# The devices lie under the array on Metal1 to Metal3; Metal4 carries the array's buses.
# Top left, under the upper row: the nbias mirror (tail, shift sink, loads, common mode).
# Right: the sg13_hv nmos row with the divider and clamp resistors, and the vcc pmos row.
# Bottom right, uncovered: the input pair's quad, its cascodes and the input resistors.

UNIT_W, UNIT_L = 29.5, 41.525    # 4 units of 1225 um2 per integrating cap, 4900 um2 as 70 x 70
GROUND_CAP = 36.0
CHANNEL = 4.0
COLUMNS = [5.4 + k * (UNIT_W + CHANNEL) for k in range(4)]
Y_GROUND_CAPS = 3.0
Y_CAP_ROWS = [41.4, 84.8]
PATTERNS = ["ABAB", "BABA"]       # A: xcf1 unit, top plate vsteerp; B: xcf2 unit, top plate vsteern
LINK = {"n": 1.31, "p": 2.77, "gnd": 1.31}   # link heights above a unit's lower edge
EDGE = 138.8                      # right edge

# vsteerp and vsteern trunks at the left edge, Metal3
X_TRUNK = {"p": 0.3, "n": 1.5}
X_GND = 3.5                       # ground spine, Metal3

# mirror rows: (bottom, width, [(x offset, length, name, drain on the left)])
XM = 4.0
MIRROR = [
    (88.4, 4.3, [(0.0, 40.0, "xmcmbn", False), (41.0, 40.0, "xmcmbp", True)]),
    (93.3, 2.0, [(0.0, 80.0, "xmlpb", False)]),
    (95.9, 2.0, [(0.0, 80.0, "xmlnb", False)]),
    (98.5, 2.0, [(0.0, 80.0, "xmlna", False)]),
    (101.1, 2.0, [(0.0, 80.0, "xmlpa", False)]),
    (103.7, 4.3, [(0.0, 40.0, "xmcmap", False), (41.0, 40.0, "xmcman", True)]),
    (108.6, 8.0, [(0.0, 80.0, "xmnb", False)]),
    (117.2, 6.7, [(0.0, 40.0, "xmnt", False)]),
]
SHIFT_SINK = (41.0, 117.2)        # xmshifts, 0.3 x 20, beside xmnt

# right region: lanes (Metal2 risers) and tracks (Metal3)
LANE = {"vsteern": 101.3, "vsteerp": 102.1, "cascode": 102.9, "vcc": 103.7, "source": 104.5,
        "nbias": 105.3, "ptail": 106.1, "pbias": 106.9}
Y_HV = 100.0                      # sg13_hv nmos row, gate bars below
X_HV = 108.0
HV_PITCH = 2.6
GATE_TRACK = {"vref": 97.6, "vsteerp": 96.8, "vsteern": 96.0, "clampref": 95.2, "vbt": 94.4, "vcm": 93.6}
SD_TRACK = {"source": 109.0, "vcc": 109.8, "clampk": 110.6, "ptail": 111.4, "cascode": 112.2,
            "pbias": 113.0}
CMS_TRACK = {"cmsbn": 90.0, "cmsbp": 91.9, "cmsap": 104.9, "cmsan": 106.8}
Y_NBIAS = 114.0
Y_TAILSINK, Y_SHIFTSINK = 121.6, 122.6
Y_PMOS = 60.0
PMOS_GATE_TRACK = {"pbias": 58.6, "ptail": 57.8}
PMOS_SD_TRACK = {"pbias": 71.2, "vcc": 72.0, "nbias": 72.8, "ptail": 73.6, "source": 74.4}
Y_RES = 50.0                      # lower end of the divider and clamp resistors

# corner: quad, cascodes, input resistors
QX, QY = 98.5, 12.0
QUAD_PITCH = 5.18
CORNER_TRACK = {"gatep": 35.0, "gaten": 35.8, "source": 36.6, "cascode": 37.4}
X_GATEP, X_GATEN = 131.5, 132.5
X_RIN = 135.0


def layers(d):
    d.index["nwell"] = d.layout.layer(31, 0)
    d.index["tgo"] = d.layout.layer(44, 0)


def mos(d, pcell, x, y, finger, length, fingers=1, bar="top"):
    """A MOS PCell with a contacted gate bar above or below its fingers; returns the x of
    each source/drain strip and the bar's y."""
    d.device(pcell, {"w": f"{finger * fingers:g}u", "l": f"{length:g}u", "ng": fingers}, x, y)
    pitch = length + 0.38
    strips = [x + 0.15 + k * pitch for k in range(fingers + 1)]
    first, last = x + 0.34, x + 0.34 + (fingers - 1) * pitch + length
    low = y + finger + 0.18 if bar == "top" else y - 0.62
    d.box("poly", first, low, last, low + 0.44)
    count = max(1, min(int((length - 0.2) / 0.5), 4))
    for j in range(fingers):
        centre = x + 0.34 + j * pitch + length / 2
        for i in range(count):
            cx = centre + (i - (count - 1) / 2) * 0.5
            d.box("cont", cx - 0.08, low + 0.14, cx + 0.08, low + 0.30)
    d.box("m1", first, low + 0.09, last, low + 0.35)
    return strips, low + 0.22


def tap(d, x1, y1, x2, y2, well=False):
    """A substrate tie (P+) or, with well, an NWell tie (N+ in its own NWell margin), with a
    row of contacts and Metal1 along its length."""
    d.box("activ", x1, y1, x2, y2)
    if well:
        d.box("nwell", x1 - 0.24, y1 - 0.24, x2 + 0.24, y2 + 0.24)
    else:
        d.box("psd", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    along_x = x2 - x1 >= y2 - y1
    span = (x2 - x1) if along_x else (y2 - y1)
    count = int((span - 0.2) / 0.34)
    cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
    for i in range(count):
        offset = (i - (count - 1) / 2) * 0.34
        px, py = (cx + offset, cy) if along_x else (cx, cy + offset)
        d.box("cont", px - 0.08, py - 0.08, px + 0.08, py + 0.08)
    if along_x:
        d.box("m1", x1 + 0.05, cy - 0.13, x2 - 0.05, cy + 0.13)
    else:
        d.box("m1", cx - 0.13, y1 + 0.05, cx + 0.13, y2 - 0.05)


def resistor(d, x, y, length, width=1.0):
    """A vertical rhigh from y to y + length; returns the heads' centres (x, low y, high y)."""
    d.device("rhigh", {"w": f"{width:g}u", "l": f"{length:g}u", "b": 0}, x, y)
    return x + width / 2, y - 0.28, y + length + 0.28


def pin(d, x, y, to, strip=True):
    """From a Metal1 pin at (x, y) up to Metal2, along Metal2 to the track at height to, and onto it."""
    if strip:
        d.strip_via(x, y)
    else:
        d.via("m1", "m2", x, y)
    d.vwire("m2", x, y, to)
    d.via("m2", "m3", x, to)


def track(d, y, x1, x2):
    d.hwire("m3", x1, x2, y)


class Tracks:
    """Metal3 tracks by height: each spans every x that reaches it."""

    def __init__(self):
        self.reach = {}

    def add(self, y, *xs):
        self.reach.setdefault(round(y, 3), []).extend(xs)

    def draw(self, d):
        for y, xs in self.reach.items():
            d.hwire("m3", min(xs), max(xs), y)


# ---- MIM array -----------------------------------------------------------------------

def tab(d, left, y, net_via=True):
    """Metal5 from a plate's left edge (MIM at x = left) into the channel, with a Via4 down to
    the Metal4 bus at y; the strap of the unit to its left lands on it."""
    d.box("m5", left - 2.75, y - 0.82, left - 0.6, y + 0.82)
    d.via("m4", "m5", left - 1.2, y)


def strap(d, right, y, leftward=False):
    """TopMetal1 from a top plate (MIM edge at x = right) to a TopVia1 in the channel, on the
    Metal5 of the next unit's tab or on an island of its own."""
    sign = -1 if leftward else 1
    via = right + sign * 1.7
    inner = right - sign * 3.0
    d.box("tm1", min(inner, via - 0.82), y - 0.82, max(inner, via + 0.82), y + 0.82)
    d.box("tv1", via - 0.21, y - 0.21, via + 0.21, y + 0.21)


def island(d, right, y, leftward=False):
    sign = -1 if leftward else 1
    a, b = right + sign * 1.25, right + sign * 3.4
    d.box("m5", min(a, b), y - 0.82, max(a, b), y + 0.82)
    d.via("m4", "m5", right + sign * 2.8, y)


def integrating_row(d, y0, pattern, length):
    plates = {"A": ("p", "n"), "B": ("n", "p")}
    for k, kind in enumerate(pattern):
        x = COLUMNS[k]
        d.device("cmim", {"w": f"{UNIT_W:g}u", "l": f"{length:g}u"}, x, y0)
        top, bottom = plates[kind]
        tab(d, x, y0 + LINK[bottom])
        strap(d, x + UNIT_W, y0 + LINK[top])
    last = COLUMNS[-1] + UNIT_W
    island(d, last, y0 + LINK[plates[pattern[-1]][0]])
    for net in ("p", "n"):
        y = y0 + LINK[net]
        d.hwire("m4", X_TRUNK[net], last + 2.8, y, 0.5)
        d.via("m3", "m4", X_TRUNK[net], y)


def ground_caps(d):
    y0 = Y_GROUND_CAPS
    xp, xn = COLUMNS[0], COLUMNS[0] + GROUND_CAP + CHANNEL
    for x in (xp, xn):
        d.device("cmim", {"w": f"{GROUND_CAP:g}u", "l": f"{GROUND_CAP:g}u"}, x, y0)
    # xcgp: top plate to an island on the left, onto the vsteerp trunk
    y = y0 + LINK["p"]
    strap(d, xp, y, leftward=True)
    island(d, xp, y, leftward=True)
    d.hwire("m4", X_TRUNK["p"], xp - 2.8, y, 0.5)
    d.via("m3", "m4", X_TRUNK["p"], y)
    # bottom plates joined in the channel, down to the ground rail
    y = y0 + LINK["gnd"]
    d.box("m5", xp + GROUND_CAP + 0.6, y - 0.82, xn - 0.6, y + 0.82)
    mid = (xp + GROUND_CAP + xn) / 2
    d.via("m3", "m5", mid, y)
    d.vwire("m3", mid, 0.5, y, 0.6)
    # xcgn: top plate to an island on the right, up to the lower row's vsteern bus
    y = y0 + LINK["p"]
    right = xn + GROUND_CAP
    strap(d, right, y)
    island(d, right, y)
    d.vwire("m4", right + 2.8, y, Y_CAP_ROWS[0] + LINK["n"], 0.5)
    return mid


def mim_array(d, length):
    ground = ground_caps(d)
    for y0, pattern in zip(Y_CAP_ROWS, PATTERNS):
        integrating_row(d, y0, pattern, length)
    for net in ("p", "n"):
        d.vwire("m3", X_TRUNK[net], 0.0, Y_CAP_ROWS[1] + LINK[net], 0.6)
    return ground


# ---- nbias mirror --------------------------------------------------------------------

def mirror(d, tracks):
    """Rows of long nmos on one gate sheet (nbias), sources on the outer ends (ground)."""
    polys = []
    drains = {}
    for y, width, devices in MIRROR:
        row = []
        for offset, length, name, drain_left in devices:
            x = XM + offset
            d.device("nmos", {"w": f"{width:g}u", "l": f"{length:g}u", "ng": 1}, x, y)
            row.append((x + 0.34, x + 0.34 + length))
            drains[name] = (x + 0.15 if drain_left else x + length + 0.53, y, width)
        polys.append((y, width, row))
    # xmshifts beside xmnt
    sx, sy = XM + SHIFT_SINK[0], SHIFT_SINK[1]
    d.device("nmos", {"w": "0.3u", "l": "20u", "ng": 1}, sx, sy)
    polys[-1][2].append((sx + 0.34, sx + 20.34))
    drains["xmshifts"] = (sx + 0.15, sy, 0.3)
    shift_source = sx + 20.53

    # gate sheet: poly between rows where both rows have gate
    for (y1, w1, row1), (y2, _, row2) in zip(polys, polys[1:]):
        for a1, b1 in row1:
            for a2, b2 in row2:
                a, b = max(a1, a2), min(b1, b2)
                if b > a:
                    d.box("poly", a, y1 + w1, b, y2)
    # gate bar above xmnt
    low = MIRROR[-1][0] + MIRROR[-1][1] + 0.18
    d.box("poly", XM + 0.34, low, XM + 40.34, low + 0.44)
    for i in range(20):
        cx = XM + 2.0 + 2.0 * i
        d.box("cont", cx - 0.08, low + 0.14, cx + 0.08, low + 0.30)
    d.box("m1", XM + 0.6, low + 0.09, XM + 40.34, low + 0.35)
    bar = low + 0.22

    # substrate ties below and above, sources joined on Metal1 at both ends
    bottom, top = MIRROR[0][0] - 1.1, bar + 0.9
    tap(d, XM - 1.0, bottom - 0.3, XM + 82.0, bottom + 0.3)
    tap(d, XM - 1.0, top - 0.3, XM + 82.0, top + 0.3)
    d.box("m1", XM + 0.07, bottom, XM + 0.23, top)
    d.box("m1", XM + 81.45, bottom, XM + 81.61, MIRROR[5][0] + MIRROR[5][1])
    for y in (bottom, top):
        d.via("m1", "m3", X_GND, y)
    d.box("m1", shift_source - 0.15, SHIFT_SINK[1], shift_source + 0.15, top)

    # nbias: the diode's drain to the bar, and out to its lane
    x, y, w = drains["xmnb"]
    d.strip_via(x, y + w / 2)
    d.vwire("m2", x, y + w / 2, bar)
    d.hwire("m2", XM + 40.0, x, bar)
    d.via("m1", "m2", XM + 40.0, bar)
    d.via("m2", "m3", x, Y_NBIAS)
    tracks.add(Y_NBIAS, x)

    # loads: drains to the upper row's buses through Metal4 beside the array
    xp, xn = XM + 82.4, XM + 83.4
    top_p = top_n = 0.0
    for name, net in (("xmlpa", "p"), ("xmlpb", "p"), ("xmlna", "n"), ("xmlnb", "n")):
        x, y, w = drains[name]
        yc = y + w / 2
        d.strip_via(x, yc)
        to = xp if net == "p" else xn
        d.hwire("m2", x, to, yc)
        d.via("m2", "m4", to, yc)
        if net == "p":
            top_p = max(top_p, yc)
        else:
            top_n = max(top_n, yc)
    y_bus = Y_CAP_ROWS[1]
    d.vwire("m4", xp, y_bus + LINK["p"], top_p)
    d.via("m3", "m4", xp, y_bus + LINK["p"])
    cross = y_bus + LINK["p"] + 1.4
    d.vwire("m4", xn, cross, top_n)
    d.via("m3", "m4", xn, cross)
    d.vwire("m3", xn, y_bus + LINK["n"], cross)
    d.via("m3", "m4", xn, y_bus + LINK["n"])

    # common-mode, tail and shift sinks: middle drains out to the right on Metal3
    for name, net in (("xmcmbn", "cmsbn"), ("xmcmbp", "cmsbp"), ("xmcmap", "cmsap"), ("xmcman", "cmsan")):
        x, _, _ = drains[name]
        d.strip_via(x, CMS_TRACK[net], upper="m3")
        tracks.add(CMS_TRACK[net], x)
    x, _, _ = drains["xmnt"]
    d.strip_via(x, Y_TAILSINK, upper="m3")
    tracks.add(Y_TAILSINK, x)
    x, y, w = drains["xmshifts"]
    d.strip_via(x, y + w / 2)
    d.vwire("m2", x, y + w / 2, Y_SHIFTSINK)
    d.via("m2", "m3", x, Y_SHIFTSINK)
    tracks.add(Y_SHIFTSINK, x)


# ---- sg13_hv nmos row, resistors, vcc pmos row -----------------------------------------

# name, pcell, width, length, left strip, right strip, gate
HV_ROW = [
    ("xmntc", "nmosHV", 4.0, 1.0, "tailsink", "ptail", "vref"),
    ("xmshiftc", "nmosHV", 2.0, 1.0, "shiftsink", "cascode", "vref"),
    ("xmrefc", "nmosHV", 2.0, 0.5, "pbias", "ncasc", "vref"),
    ("xmref", "nmos", 0.75, 0.5, "ncasc", "gnd", "vbt"),
    ("xmcsp", "nmosHV", 8.0, 1.0, "cmsap", "source", "vsteerp"),
    ("xmcrp", "nmosHV", 8.0, 1.0, "cmsbp", "vcc", "vcm"),
    ("xmcrn", "nmosHV", 8.0, 1.0, "vcc", "cmsbn", "vcm"),
    ("xmcsn", "nmosHV", 8.0, 1.0, "source", "cmsan", "vsteern"),
    ("xmclp", "nmosHV", 1.0, 1.0, "source", "clampk", "vsteerp"),
    ("xmclref", "nmosHV", 2.0, 1.0, "clampk", "vcc", "clampref"),
    ("xmcln", "nmosHV", 1.0, 1.0, "clampk", "source", "vsteern"),
]
SHARED_BARS = [("xmntc", "xmrefc"), ("xmcrp", "xmcrn")]   # the vref and vcm bars
GATE_STUBS = ["xmntc", "xmref", "xmcsp", "xmcrp", "xmcsn", "xmclp", "xmclref", "xmcln"]


def hv_row(d, tracks):
    y = Y_HV
    pins = {}
    polys = {}
    for k, (name, pcell, width, length, left, right, gate) in enumerate(HV_ROW):
        x = X_HV + HV_PITCH * k
        strips, bar = mos(d, pcell, x, y, width, length, bar="bottom")
        pins[name] = strips
        polys[name] = (x + 0.34, x + 0.34 + length, bar)
    # thick oxide over each group of sg13_hv devices, bars included
    for first, last in ((0, 2), (4, 10)):
        height = max(row[2] for row in HV_ROW[first:last + 1])
        right = X_HV + HV_PITCH * last + HV_ROW[last][3] + 0.68 + 0.27
        d.box("tgo", X_HV + HV_PITCH * first - 0.27, y - 0.75, right, y + height + 0.52)
    for a, b in SHARED_BARS:
        x1, x2, bar = polys[a][0], polys[b][1], polys[a][2]
        d.box("poly", x1, bar - 0.22, x2, bar + 0.22)
        d.box("m1", x1, bar - 0.13, x2, bar + 0.13)
    rows = {row[0]: row for row in HV_ROW}
    for name in GATE_STUBS:
        x1, x2, bar = polys[name]
        gx = (x1 + x2) / 2
        if name == "xmcrp":
            gx = (x2 + polys["xmcrn"][0]) / 2
        net = rows[name][6]
        pin(d, gx, bar, GATE_TRACK[net], strip=False)
        tracks.add(GATE_TRACK[net], gx)

    # substrate tie below the bars
    tap(d, X_HV - 0.5, y - 2.1, EDGE - 1.0, y - 1.5)

    # sources and drains
    for name, pcell, width, length, left, right, gate in HV_ROW:
        for x, net in zip(pins[name], (left, right)):
            at = y + min(1.0, width / 2)
            if net in SD_TRACK:
                pin(d, x, at, SD_TRACK[net])
                tracks.add(SD_TRACK[net], x)
            elif net in ("tailsink", "shiftsink"):
                to = Y_TAILSINK if net == "tailsink" else Y_SHIFTSINK
                pin(d, x, at, to)
                tracks.add(to, x)
            elif net in ("cmsap", "cmsan"):
                d.strip_via(x, CMS_TRACK[net], upper="m3")
                tracks.add(CMS_TRACK[net], x)
            elif net in ("cmsbp", "cmsbn"):
                d.strip_via(x, at)
                d.vwire("m2", x, CMS_TRACK[net], at)
                d.via("m2", "m3", x, CMS_TRACK[net])
                tracks.add(CMS_TRACK[net], x)
    # ncasc: xmrefc to xmref on Metal1; xmref's source to the tie on Metal1
    a, b = pins["xmrefc"][1], pins["xmref"][0]
    d.box("m1", a - 0.08, y + 0.25, b + 0.08, y + 0.55)
    g = pins["xmref"][1]
    d.box("m1", g - 0.08, y + 0.2, g + 0.9, y + 0.5)
    d.box("m1", g + 0.6, y - 1.8, g + 0.9, y + 0.5)
    tracks.add(GATE_TRACK["vbt"], EDGE)


X_CMRES = [89.6, 91.0]            # xrcmp, xrcmn (0.5 x 33.6)
X_DIVIDER = 93.6                  # xrbot, then xrcm and xrmid above it
X_VCM = 95.0                      # vcm riser beside the divider
X_TOP_RES = 95.6                  # xrtop
X_CLAMP_RES = 97.6                # xrclk


def resistors(d, tracks):
    # common-mode sensing resistors beside the mirror
    for x, low, high in ((X_CMRES[0], "cmsbp", "cmsap"), (X_CMRES[1], "cmsbn", "cmsan")):
        cx, lo, hi = resistor(d, x, 91.0, 33.6, 0.5)
        pin(d, cx, hi, CMS_TRACK[high], strip=False)
        pin(d, cx, lo, CMS_TRACK[low], strip=False)
    # divider: xrbot (vcm to ground), xrcm (vref to vcm) and xrmid (clampref to vref) above
    # it; xrtop beside
    cx, bot_lo, bot_hi = resistor(d, X_DIVIDER, Y_RES, 31.68)
    _, cm_lo, cm_hi = resistor(d, X_DIVIDER, Y_RES + 32.88, 3.52)
    _, mid_lo, mid_hi = resistor(d, X_DIVIDER, Y_RES + 37.6, 11.8)
    for low, high in ((bot_hi, cm_lo), (cm_hi, mid_lo)):
        d.box("m1", X_DIVIDER + 0.02, low - 0.13, X_DIVIDER + 0.98, high + 0.13)
    pin(d, cx, (cm_hi + mid_lo) / 2, GATE_TRACK["vref"], strip=False)
    tracks.add(GATE_TRACK["vref"], cx)
    tap_vcm = (bot_hi + cm_lo) / 2
    d.via("m1", "m2", cx, tap_vcm)
    d.hwire("m2", cx, X_VCM, tap_vcm)
    pin(d, X_VCM, tap_vcm, GATE_TRACK["vcm"], strip=False)
    tracks.add(GATE_TRACK["vcm"], X_VCM)
    tx, top_lo, top_hi = resistor(d, X_TOP_RES, Y_RES, 40.9)
    pin(d, tx, top_hi, GATE_TRACK["clampref"], strip=False)
    tracks.add(GATE_TRACK["clampref"], tx)
    d.via("m1", "m2", cx, mid_hi)
    d.hwire("m2", cx, tx, mid_hi)
    d.vwire("m2", tx, GATE_TRACK["clampref"], mid_hi)
    pin(d, tx, top_lo, PMOS_SD_TRACK["vcc"], strip=False)
    tracks.add(PMOS_SD_TRACK["vcc"], tx)
    # clamp load: clampk at the top, ground below
    kx, k_lo, k_hi = resistor(d, X_CLAMP_RES, Y_RES, 70.0)
    d.via("m1", "m2", kx, k_hi)
    d.vwire("m2", kx, SD_TRACK["clampk"], k_hi)
    d.via("m2", "m3", kx, SD_TRACK["clampk"])
    tracks.add(SD_TRACK["clampk"], kx)
    # ground heads onto a tie, and the tie onto the ground spine
    tie = Y_RES - 1.5
    tap(d, X_DIVIDER - 1.0, tie - 0.3, X_CLAMP_RES + 1.8, tie + 0.3)
    for x in (cx, kx):
        d.box("m1", x - 0.15, tie, x + 0.15, Y_RES - 0.28)
    d.via("m1", "m3", X_DIVIDER - 0.5, tie)
    tracks.add(tie, X_GND, X_DIVIDER - 0.5)


PMOS_ROW = [
    ("xmpb", 10.0, "pbias", "vcc"),
    ("xmpn", 3.0, "vcc", "nbias"),
    ("xmpt", 2.5, "ptail", "vcc"),
    ("xmtail", 5.0, "vcc", "source"),
]
X_PMOS = 112.0
PMOS_PITCH = 3.6


def pmos_row(d, tracks):
    y = Y_PMOS
    bars = []
    for k, (name, width, left, right) in enumerate(PMOS_ROW):
        x = X_PMOS + PMOS_PITCH * k
        strips, bar = mos(d, "pmosHV", x, y, width, 2.0, bar="bottom")
        bars.append((x + 0.34, x + 2.34, bar))
        for sx, net in zip(strips, (left, right)):
            pin(d, sx, y + width - 0.6, PMOS_SD_TRACK[net])
            tracks.add(PMOS_SD_TRACK[net], sx)
    # shared bars: pbias over xmpb and xmpn, ptail over xmpt and xmtail
    for (a, _, bar), (_, b, _), net in ((bars[0], bars[1], "pbias"), (bars[2], bars[3], "ptail")):
        d.box("poly", a, bar - 0.22, b, bar + 0.22)
        d.box("m1", a, bar - 0.13, b, bar + 0.13)
        gx = (a + b) / 2
        pin(d, gx, bar, PMOS_GATE_TRACK[net], strip=False)
        tracks.add(PMOS_GATE_TRACK[net], gx)
    # one well and one thick-oxide area, tied to vcc on the left
    right = X_PMOS + PMOS_PITCH * 3 + 2.68 + 0.62
    d.box("nwell", X_PMOS - 2.1, y - 0.8, right, y + 10.62)
    d.box("tgo", X_PMOS - 0.62, y - 0.8, right, y + 10.62)
    tap(d, X_PMOS - 1.8, y + 0.5, X_PMOS - 1.2, y + 9.5, well=True)
    pin(d, X_PMOS - 1.5, y + 9.0, PMOS_SD_TRACK["vcc"], strip=False)
    tracks.add(PMOS_SD_TRACK["vcc"], X_PMOS - 1.5, EDGE)


def lanes(d, tracks):
    """Metal2 risers between the corner, the pmos row, the hv row and the mirror."""
    stops = {
        "vsteern": [GATE_TRACK["vsteern"]],
        "vsteerp": [GATE_TRACK["vsteerp"]],
        "cascode": [CORNER_TRACK["cascode"], SD_TRACK["cascode"]],
        "vcc": [PMOS_SD_TRACK["vcc"], SD_TRACK["vcc"]],
        "source": [CORNER_TRACK["source"], PMOS_SD_TRACK["source"], SD_TRACK["source"]],
        "nbias": [PMOS_SD_TRACK["nbias"], Y_NBIAS],
        "ptail": [PMOS_GATE_TRACK["ptail"], PMOS_SD_TRACK["ptail"], SD_TRACK["ptail"]],
        "pbias": [PMOS_GATE_TRACK["pbias"], PMOS_SD_TRACK["pbias"], SD_TRACK["pbias"]],
    }
    for net, ys in stops.items():
        x = LANE[net]
        low = ys[0]
        if net in ("vsteerp", "vsteern"):
            low = Y_CAP_ROWS[1] + LINK[net[-1]]
            d.via("m2", "m4", x, low)
        d.vwire("m2", x, low, ys[-1])
        for y in ys:
            d.via("m2", "m3", x, y)
            tracks.add(y, x)


# ---- corner: the quad, cascodes, input resistors -------------------------------------

def quad(d):
    """The input pair as a common-centroid quad: rows D B A D under D A B D, each unit two
    fingers of 10 um, sharing source strips; A is xmip (gatep, drain drainn), B is xmin."""
    strips = [QX + 0.15 + QUAD_PITCH * k for k in range(7)]
    y_low, y_high = QY, QY + 11.3
    bars = {}
    offsets = [0.0, QUAD_PITCH, 3 * QUAD_PITCH, 5 * QUAD_PITCH]
    for y, order, side in ((y_low, "DBAD", "bottom"), (y_high, "DABD", "top")):
        for unit, (kind, offset) in enumerate(zip(order, offsets)):
            fingers = 1 if kind == "D" else 2
            _, bar_y = mos(d, "pmos", QX + offset, y, 10.0, 4.8, fingers, bar=side)
            bars[(y, unit)] = bar_y
        # dummies: gate to the outer strip, which the well tie's Metal1 puts on source
        bar_y = bars[(y, 0)]
        edge_y = y + 10.0 if side == "top" else y
        for strip, edge in ((strips[0], QX + 0.34), (strips[6], QX + 31.04)):
            d.box("m1", min(strip - 0.08, edge), bar_y - 0.13, max(strip + 0.08, edge), bar_y + 0.13)
            d.box("m1", strip - 0.08, min(edge_y, bar_y), strip + 0.08, max(edge_y, bar_y))
    d.box("nwell", QX - 0.31, y_low - 0.31, QX + 31.38 + 0.31, y_high + 10.31)
    # well tie between the rows, joined to every source strip
    tie = y_low + 10.65
    tap(d, QX + 0.5, tie - 0.25, QX + 30.88, tie + 0.25, well=True)
    d.box("m1", strips[0] - 0.08, tie - 0.13, strips[6] + 0.08, tie + 0.13)
    for k in (0, 1, 3, 5, 6):
        d.box("m1", strips[k] - 0.08, y_low + 9.9, strips[k] + 0.08, y_high + 0.1)
    return strips, bars, y_low, y_high


def corner(d, tracks):
    strips, bars, y_low, y_high = quad(d)
    # cascodes on the left, each in a well of its own source
    sources = {}
    for name, x, net_d in (("xmcp", 88.0, "p"), ("xmcn", 94.0, "n")):
        s, bar = mos(d, "pmosHV", x, 20.0, 10.0, 1.0, bar="top")
        tap(d, x - 1.7, 20.5, x - 1.1, 29.5, well=True)
        d.box("nwell", x - 1.94, 19.38, x + 2.3, 30.62)
        d.box("m1", x - 1.4, 23.35, s[0] + 0.08, 23.65)
        sources[name] = s[0]
        # drain up to the lower row's bus
        bus = Y_CAP_ROWS[0] + LINK[net_d]
        d.strip_via(s[1], 21.0)
        d.vwire("m2", s[1], 21.0, bus)
        d.via("m2", "m4", s[1], bus)
        # gate to the cascode track
        pin(d, x + 0.84, bar, CORNER_TRACK["cascode"], strip=False)
        tracks.add(CORNER_TRACK["cascode"], x + 0.84)

    # drains of the quad: lower row on Metal2, upper row on Metal3, all to the left
    sp, sn = sources["xmcp"], sources["xmcn"]
    for x, y, to, layer in ((strips[2], y_low + 2.0, sp, "m2"), (strips[4], y_low + 5.0, sn, "m2"),
                            (strips[2], y_high + 2.2, sn, "m3"), (strips[4], y_high + 5.2, sp, "m3")):
        d.strip_via(x, y, upper=layer)
        d.hwire(layer, to, x, y)
        if layer == "m2":
            d.vwire("m2", to, y, 21.0)
            d.via("m1", "m2", to, 21.0)
        else:
            d.via("m1", "m3", to, y)

    # gates: each unit's bar to a track, the tracks to the verticals on the right
    y_l, y_u = bars[(y_low, 1)], bars[(y_high, 1)]
    left, right = QX + QUAD_PITCH + 1.5, QX + 3 * QUAD_PITCH + 1.5
    for x, y, to, vertical in ((left, y_l, 8.4, X_GATEN), (right, y_l, 9.2, X_GATEP),
                               (left, y_u, CORNER_TRACK["gatep"], X_GATEP),
                               (right, y_u, CORNER_TRACK["gaten"], X_GATEN)):
        pin(d, x, y, to, strip=False)
        tracks.add(to, x, vertical)
    d.vwire("m3", X_GATEP, 9.2, CORNER_TRACK["gatep"])
    d.vwire("m3", X_GATEN, 8.4, CORNER_TRACK["gaten"])

    # input resistors, side by side at the right edge
    rp, lo_p, hi_p = resistor(d, X_RIN, 3.0, 14.0)
    rn, lo_n, hi_n = resistor(d, X_RIN + 2.0, 3.0, 14.0)
    d.via("m2", "m3", X_GATEP, hi_p)
    d.hwire("m2", X_GATEP, rp, hi_p)
    d.via("m1", "m2", rp, hi_p)
    d.via("m2", "m3", X_GATEN, hi_p + 1.3)
    d.hwire("m2", X_GATEN, rn, hi_p + 1.3)
    d.vwire("m2", rn, hi_n, hi_p + 1.3)
    d.via("m1", "m2", rn, hi_n)
    # senp and senn to the right edge
    d.via("m1", "m3", rp, lo_p)
    d.vwire("m3", rp, 1.2, lo_p)
    d.box("m3", rp - 0.15, 1.05, EDGE, 1.35)
    d.via("m1", "m3", rn, lo_n)
    d.box("m3", rn, lo_n - 0.15, EDGE, lo_n + 0.15)

    # the shift diode above the quad, in the quad's well
    sx, sy = QX + 7.5, 38.4
    s, bar = mos(d, "pmosHV", sx, sy, 1.0, 4.0, bar="top")
    d.box("nwell", sx - 0.62, y_high + 10.0, sx + 4.68 + 0.62, sy + 1.62)
    d.box("m1", s[0] - 0.08, bar - 0.13, sx + 0.34, bar + 0.13)
    d.box("m1", s[0] - 0.08, sy + 0.9, s[0] + 0.08, bar)
    pin(d, s[0], sy + 0.5, CORNER_TRACK["cascode"])
    tracks.add(CORNER_TRACK["cascode"], s[0])
    pin(d, s[1], sy + 0.5, CORNER_TRACK["source"])
    tracks.add(CORNER_TRACK["source"], s[1])
    # the pair's source up to its track
    pin(d, strips[1], y_high + 9.2, CORNER_TRACK["source"])
    tracks.add(CORNER_TRACK["source"], strips[1])


def ground(d, mim_ground):
    d.box("m3", 3.0, 0.0, mim_ground + 0.3, 1.0)
    d.vwire("m3", X_GND, 0.5, 126.0, 0.6)
    d.hwire("m3", X_GND, EDGE - 1.3, 126.0, 0.6)
    d.vwire("m3", EDGE - 1.3, Y_HV - 1.8, 126.0, 0.6)
    d.via("m1", "m3", EDGE - 1.3, Y_HV - 1.8)


PORTS = [
    ("m3", "vsteerp", X_TRUNK["p"], 0.3), ("m3", "vsteern", X_TRUNK["n"], 0.3), ("m3", "gnd", 4.0, 0.5),
    ("m3", "senp", EDGE - 0.1, 1.2), ("m3", "senn", EDGE - 0.1, 2.72),
    ("m3", "vcc", EDGE - 0.1, PMOS_SD_TRACK["vcc"]), ("m3", "vbt", EDGE - 0.1, GATE_TRACK["vbt"]),
]
INNER = [
    ("m3", "gatep", X_GATEP, 20.0), ("m3", "gaten", X_GATEN, 20.0),
    ("m3", "source", 104.0, CORNER_TRACK["source"]), ("m3", "cascode", 100.0, CORNER_TRACK["cascode"]),
    ("m3", "drainn", 100.0, QY + 11.3 + 2.2), ("m3", "drainp", 100.0, QY + 11.3 + 5.2),
    ("m3", "nbias", 95.0, Y_NBIAS), ("m3", "pbias", 110.0, PMOS_SD_TRACK["pbias"]),
    ("m3", "ptail", 110.0, PMOS_SD_TRACK["ptail"]), ("m3", "tailsink", 70.0, Y_TAILSINK),
    ("m3", "shiftsink", 70.0, Y_SHIFTSINK), ("m3", "vref", 100.0, GATE_TRACK["vref"]),
    ("m3", "vcm", 110.0, GATE_TRACK["vcm"]),
    ("m3", "clampref", 110.0, GATE_TRACK["clampref"]), ("m3", "clampk", 100.0, SD_TRACK["clampk"]),
    ("m1", "ncasc", X_HV + 2 * HV_PITCH + 1.6, Y_HV + 0.4),
    ("m3", "cmsap", 70.0, CMS_TRACK["cmsap"]), ("m3", "cmsan", 70.0, CMS_TRACK["cmsan"]),
    ("m3", "cmsbp", 70.0, CMS_TRACK["cmsbp"]), ("m3", "cmsbn", 70.0, CMS_TRACK["cmsbn"]),
]


def labels(d):
    """The ports at the edges, and every inner net by name, for probes and faults."""
    for layer, name, x, y in PORTS + INNER:
        d.label(layer, name, x, y)


def build(path, length=UNIT_L):
    d = Drawing("ocl")
    layers(d)
    tracks = Tracks()
    mim_ground = mim_array(d, length)
    mirror(d, tracks)
    hv_row(d, tracks)
    resistors(d, tracks)
    pmos_row(d, tracks)
    lanes(d, tracks)
    corner(d, tracks)
    ground(d, mim_ground)
    tracks.draw(d)
    labels(d)
    d.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/ocl.gds")
