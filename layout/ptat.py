"""Layout of the ptat bias cell: delta-Vbe core, pmos mirror, start-up and the two reference diodes."""

import sys

import klayout.db as db

from layout.draw import VIA, Drawing

NWELL = (31, 0)
THICK_OXIDE = (44, 0)

# Floorplan, in um. The HBT array is a 3 x 8 block whose rings' pSD abuts: its inner 3 x 6
# holds the sixteen xq2 units around the two xq1 units, and a dummy column closes each end.
HBT_X, HBT_Y = 4.0, 5.0
HBT_DX, HBT_DY = 6.7, 7.11
HBT_ROLES = [
    ["dummy", "q2", "q2", "q2", "q2", "q2", "q2", "dummy"],
    ["dummy", "q2", "q2", "q1", "q1", "q2", "q2", "dummy"],
    ["dummy", "q2", "q2", "q2", "q2", "q2", "q2", "dummy"],
]

# PTAT resistor: eight rsil segments in series between two dummies
RSIL_X, RSIL_Y, RSIL_DX = 2.5, 26.0, 2.0
RSIL_LENGTH = 39.09
RSIL_SEGMENTS = 8

# pmos mirror: two rows of two-finger units sharing one gate line per row. T is xmpt,
# S xmps, 1 and 2 are xmp1 and xmp2, whose four units form a common-centroid quad.
PMOS_X, PMOS_DX = 6.0, 5.8
PMOS_LENGTH = 2.0
ROW_A, ROW_B = 71.0, 81.0
PMOS_ROLES = [
    ["T", "S", "T", "1", "2", "T", "S", "T"],
    ["T", "S", "T", "2", "1", "T", "S", "T"],
]
FINGER = {"T": 5.0, "S": 4.725, "1": 5.0, "2": 5.0}
DRAIN = {"T": "vbt", "S": "vbs_diode", "1": "cascode", "2": "mirror"}

# Metal2 lines under each pmos row, nearest first
CHANNEL = ["vcc", "mirror", "cascode", "vbs_diode", "vbt"]
CHANNEL_PITCH = 0.7

# Metal4 risers
X_GND_LEFT = 1.75
X_VCC = 26.0
X_CASCODE = 29.3
X_MIRROR = 31.53
X_GND = 37.5
X_VBS_DIODE = 39.84
X_VBT = 43.53
X_GND_RIGHT = 55.5

# vbs line: rhigh in four segments, the source resistor, the filter MIM over the cell
RHIGH_X, RHIGH_DX, RHIGH_Y = 49.0, 1.5, 26.0
RHIGH_LENGTH = 33.675
RPPD_X, RPPD_Y = 55.0, 26.0
MIM_X, MIM_Y, MIM_SIZE = 1.6, 36.0, 52.0

X_LEFT, X_EDGE = 0.65, 57.0
Y_GND, Y_VCC = 0.6, 88.0
Y_TIE = 24.6


def extra(d, layer, x1, y1, x2, y2):
    """A box on a layer that the shared drawing does not name."""
    d.top.shapes(d.layout.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def strip(x, k, length):
    """Centre of source/drain strip k of a kit MOS placed at x."""
    return x + 0.15 + k * (length + 0.38)


def stub(d, x, y1, y2):
    d.box("m1", x - 0.08, y1, x + 0.08, y2)


def mos(d, pcell, x, y, finger, fingers, length, bar="top", bar_y=None):
    """A kit MOS with a contacted poly bar across its gates, above or below it; returns the
    bar's centre. bar_y lifts a top bar, with the gates extended up to it."""
    d.device(pcell, {"w": f"{finger * fingers:g}u", "l": f"{length:g}u", "ng": fingers}, x, y)
    pitch = length + 0.38
    first = x + 0.34
    last = first + (fingers - 1) * pitch + length
    if bar == "top":
        low = y + finger + 0.18 if bar_y is None else bar_y - 0.22
        if low > y + finger + 0.18:
            for j in range(fingers):
                d.box("poly", first + j * pitch, y + finger + 0.18, first + j * pitch + length, low)
    else:
        low = y - 0.62
    d.box("poly", first, low, last, low + 0.44)
    centres = [first + j * pitch + length / 2 for j in range(fingers)]
    for cx in centres:
        d.box("cont", cx - 0.08, low + 0.14, cx + 0.08, low + 0.30)
    d.box("m1", min(first, centres[0] - 0.3), low + 0.09, max(last, centres[-1] + 0.3), low + 0.35)
    return low + 0.22


def channel_y(row_y, net):
    return row_y - 0.8 - CHANNEL.index(net) * CHANNEL_PITCH


# HBT array

def hbt_array(d):
    xs = [HBT_X + c * HBT_DX for c in range(8)]
    ys = [HBT_Y + r * HBT_DY for r in range(3)]
    tracks = {
        "emitter": (xs[1] + 1.6, xs[6] - 1.6),
        "collector": (xs[1] + 2.4, xs[6] - 2.4),
        "base": (xs[3] + xs[4]) / 2,
        "gnd": ((xs[3] + xs[4]) / 2 - 1.0, (xs[3] + xs[4]) / 2 + 1.0),
    }

    for cy, roles in zip(ys, HBT_ROLES):
        for cx, role in zip(xs, roles):
            d.device("npn13G2", {"Nx": 1}, cx, cy)
            if role == "dummy":
                d.box("m1", cx - 0.35, cy - 1.26, cx + 0.35, cy + 1.25)
                d.via("m2", "m4", cx, cy)
                continue
            # base and collector bars up to Metal2, the emitter strap on to Metal3
            for dx in (-0.6, 0.6):
                for y in (cy - 1.14, cy + 1.13):
                    d.box("v1", cx + dx - VIA / 2, y - VIA / 2, cx + dx + VIA / 2, y + VIA / 2)
            d.via("m2", "m3", cx, cy)

        # row lines: base and collector on Metal2, emitter on Metal3
        d.hwire("m2", xs[1] - 0.8, xs[6] + 0.8, cy - 1.14, 0.2)
        groups = [(1, 6)] if "q1" not in roles else [(1, 2), (3, 4), (5, 6)]
        for first, last in groups:
            d.hwire("m2", xs[first] - 0.8, xs[last] + 0.8, cy + 1.13, 0.2)
            d.hwire("m3", xs[first] - 0.2, xs[last] + 0.2, cy, 0.4)

        # row taps onto the tracks
        for x in tracks["emitter"]:
            d.via("m3", "m4", x, cy)
        for x in tracks["collector"]:
            d.via("m2", "m4", x, cy + 1.13)
        d.via("m2", "m4", tracks["base"], cy - 1.14)

    # xq1 units: collectors onto the base track, emitters to ground
    d.via("m2", "m4", tracks["base"], ys[1] + 1.13)
    for x in tracks["gnd"]:
        d.via("m3", "m4", x, ys[1])
        d.via("m3", "m4", x, Y_GND)
        d.vwire("m4", x, Y_GND, ys[1], 0.4)

    # tracks
    for x in (xs[0], xs[7]):
        d.via("m3", "m4", x, Y_GND)
        d.vwire("m4", x, Y_GND, ys[2], 0.4)
    for x in tracks["emitter"]:
        d.vwire("m4", x, ys[0], ys[2], 0.4)
    for x in tracks["collector"]:
        d.vwire("m4", x, ys[0] + 1.13, ys[2] + 1.13, 0.4)
    d.vwire("m4", tracks["base"], ys[0] - 1.14, ys[2] - 1.14, 0.4)

    d.label("m2", "base", xs[2], ys[0] - 1.14)
    d.label("m2", "collector", xs[2], ys[0] + 1.13)
    d.label("m3", "emitter", xs[2], ys[0])
    return tracks, ys[2]


# PTAT resistor

def rsil_array(d, emitter_track, array_top):
    xs = [RSIL_X + i * RSIL_DX for i in range(RSIL_SEGMENTS + 2)]
    low, high = RSIL_Y - 0.2, RSIL_Y + RSIL_LENGTH + 0.2
    for x in xs:
        d.device("rsil", {"w": "1u", "l": f"{RSIL_LENGTH:g}u", "b": 0}, x, RSIL_Y)

    # series straps, alternately at the top and bottom heads
    for i in range(1, RSIL_SEGMENTS):
        y = high if i % 2 else low
        d.box("m1", xs[i] + 0.02, y - 0.13, xs[i + 1] + 0.98, y + 0.13)
    d.box("m1", xs[-2] + 0.02, low - 0.13, xs[-1] + 0.98, low + 0.13)

    # dummies, both heads on a ground strap beside the outer edge
    for x, strap in ((xs[0], X_GND_LEFT), (xs[-1], xs[-1] + 1.75)):
        for y in (low, high):
            d.box("m1", min(strap, x + 0.02), y - 0.13, max(strap, x + 0.98), y + 0.13)
        d.vwire("m1", strap, low, high, 0.3)
        d.via("m1", "m4", strap, low)
        d.vwire("m4", strap, Y_GND, low, 0.4)
        d.via("m3", "m4", strap, Y_GND)

    # emitter into the first segment
    head = xs[1] + 0.5
    join = RSIL_Y - 1.5
    d.via("m1", "m3", head, low)
    d.vwire("m3", head, join, low, 0.4)
    d.hwire("m3", head, emitter_track, join, 0.4)
    d.via("m3", "m4", emitter_track, join)
    d.vwire("m4", emitter_track, array_top, join, 0.4)


# Cascodes, reference diodes, start-up

def cascodes(d, tracks, array_top):
    y = 27.0
    x1, x2 = 25.5, 30.0

    bar = None
    for x in (x1, x2):
        bar = mos(d, "nmosHV", x, y, 5.0, 2, 1.0)
        for k in (0, 2):
            d.strip_via(strip(x, k, 1.0), y + 0.5)
    d.box("poly", x1 + 0.34, bar - 0.22, x2 + 2.72, bar + 0.22)
    d.hwire("m1", x1 + 0.34, x2 + 2.72, bar, 0.26)
    extra(d, THICK_OXIDE, x1 - 0.27, y - 0.52, x2 + 3.33, bar + 0.5)

    # xmc1: diode, sources on the base track
    stub(d, strip(x1, 1, 1.0), y + 4.9, bar)
    d.hwire("m2", strip(x1, 0, 1.0), strip(x1, 2, 1.0), y + 0.5, 0.3)
    d.via("m2", "m4", tracks["base"], y + 0.5)
    d.vwire("m4", tracks["base"], array_top - 1.14, y + 0.5, 0.4)

    # xmc2: sources on the collector track, drain on the mirror riser
    collector = tracks["collector"][1]
    d.hwire("m2", strip(x2, 0, 1.0), collector, y + 0.5, 0.3)
    d.via("m2", "m4", collector, y + 0.5)
    d.vwire("m4", collector, array_top + 1.13, y + 0.5, 0.4)
    d.via("m1", "m4", X_MIRROR, y + 3.0)
    d.via("m1", "m4", X_CASCODE, bar)

    # substrate tie between the array and the devices above it
    d.ptap(1.0, Y_TIE, 47.5)
    gnd = tracks["gnd"][0]
    d.via("m1", "m4", gnd, Y_TIE)
    d.vwire("m4", gnd, HBT_Y + HBT_DY, Y_TIE, 0.4)
    return bar


def vbt_diode(d):
    x, y = 42.5, 28.0
    bar = d.nmos(x, y, 5.0, 2)
    stub(d, strip(x, 1, 0.5), y + 4.9, bar)
    for k in (0, 2):
        d.strip_via(strip(x, k, 0.5), y + 1.0)
    d.hwire("m2", X_GND, strip(x, 2, 0.5), y + 1.0, 0.3)
    d.via("m2", "m4", X_GND, y + 1.0)
    d.via("m1", "m4", X_VBT, bar)
    d.hwire("m3", X_VBT, X_EDGE, bar, 0.4)
    return bar


def vbs_diode(d):
    x, y = 50.0, 61.0
    bar = d.nmos(x, y, 4.0, 1)
    drain, source = strip(x, 1, 0.5), strip(x, 0, 0.5)
    stub(d, drain, y + 3.9, bar + 0.2)
    d.box("m1", x + 0.39, bar - 0.2, drain + 0.08, bar + 0.2)
    d.via("m1", "m3", x + 0.59, bar)
    d.hwire("m3", X_VBS_DIODE, x + 0.59, bar, 0.4)
    d.via("m3", "m4", X_VBS_DIODE, bar)

    # source resistor: upper head on the source, lower head to ground
    d.device("rppd", {"w": "1u", "l": "38u", "b": 0}, RPPD_X, RPPD_Y)
    top = RPPD_Y + 38.28
    d.strip_via(source, y + 0.5)
    d.hwire("m2", source, RPPD_X + 0.5, y + 0.5, 0.3)
    d.vwire("m2", RPPD_X + 0.5, y + 0.5, top, 0.3)
    d.via("m1", "m2", RPPD_X + 0.5, top)
    d.via("m1", "m4", X_GND_RIGHT, RPPD_Y - 0.28)
    d.vwire("m4", X_GND_RIGHT, Y_GND, RPPD_Y - 0.28, 0.4)
    d.via("m3", "m4", X_GND_RIGHT, Y_GND)

    # low-pass resistor: four segments, both ends at the top
    xs = [RHIGH_X + i * RHIGH_DX for i in range(4)]
    for rx in xs:
        d.device("rhigh", {"w": "0.5u", "l": f"{RHIGH_LENGTH:g}u", "b": 0}, rx, RHIGH_Y)
    low, high = RHIGH_Y - 0.28, RHIGH_Y + RHIGH_LENGTH + 0.28
    for i, y_strap in ((0, low), (1, high), (2, low)):
        d.box("m1", xs[i] + 0.02, y_strap - 0.13, xs[i + 1] + 0.48, y_strap + 0.13)
    join = 62.5
    d.via("m1", "m2", xs[0] + 0.25, high)
    d.vwire("m2", xs[0] + 0.25, high, join, 0.3)
    d.hwire("m2", xs[0] + 0.25, drain, join, 0.3)
    d.strip_via(drain, join)
    return xs[3] + 0.25, high


def startup(d):
    # injector xms1: drain on the mirror gate
    x1, y1 = 26.0, 40.0
    gate1 = mos(d, "nmosHV", x1, y1, 0.5, 1, 10.0)
    extra(d, THICK_OXIDE, x1 - 0.27, y1 - 0.52, x1 + 10.95, gate1 + 0.5)
    drain, source = strip(x1, 0, 10.0), strip(x1, 1, 10.0)
    d.strip_via(drain, y1 + 0.25)
    d.hwire("m2", drain, X_MIRROR, y1 + 0.25, 0.3)
    d.via("m2", "m4", X_MIRROR, y1 + 0.25)
    d.strip_via(source, y1 + 0.25)

    # detector xms3: gate on the vbs diode, source beside the injector's
    x3, y3 = 39.0, 39.5
    gate3 = mos(d, "nmosHV", x3, y3, 2.0, 1, 1.0)
    extra(d, THICK_OXIDE, x3 - 0.27, y3 - 0.52, x3 + 1.95, gate3 + 0.5)
    d.strip_via(strip(x3, 0, 1.0), y1 + 0.25)
    d.hwire("m2", source, strip(x3, 0, 1.0), y1 + 0.25, 0.3)
    d.via("m2", "m4", X_GND, y1 + 0.25)
    d.via("m1", "m4", X_VBS_DIODE, gate3)
    d.strip_via(strip(x3, 1, 1.0), 40.9)

    # pull-up xms2: gate on the cascode line, in a well of its own
    x2, y2 = 25.0, 46.0
    gate2 = mos(d, "pmosHV", x2, y2, 0.5, 1, 20.0, bar="bottom")
    d.device("ntap1", {"w": "20.5u", "l": "1u"}, x2, y2 + 1.5)
    extra(d, NWELL, x2 - 0.62, gate2 - 0.5, x2 + 21.3, y2 + 2.74)
    extra(d, THICK_OXIDE, x2 - 0.62, gate2 - 0.5, x2 + 21.3, y2 + 1.12)
    stub(d, strip(x2, 0, 20.0), y2 + 0.3, y2 + 1.8)
    d.via("m1", "m4", X_VCC, y2 + 2.0)
    d.via("m1", "m4", X_CASCODE, gate2)
    pull = strip(x2, 1, 20.0)
    d.strip_via(pull, y2 + 0.25)

    # start net
    y_start = 43.5
    d.via("m1", "m2", x1 + 5.34, gate1)
    d.vwire("m2", x1 + 5.34, gate1, y_start, 0.3)
    d.vwire("m2", strip(x3, 1, 1.0), 40.9, y_start, 0.3)
    d.vwire("m2", pull, y_start, y2 + 0.25, 0.3)
    d.hwire("m2", x1 + 5.34, pull, y_start, 0.3)
    d.label("m2", "start", x1 + 8.0, y_start)

    # substrate tie above the start-up
    d.ptap(24.5, 52.0, 47.5)
    d.via("m1", "m4", X_GND, 52.0)


# pmos mirror

def pmos_array(d):
    last_x = PMOS_X + 7 * PMOS_DX
    bars = []
    for row_y, roles in ((ROW_A, PMOS_ROLES[0]), (ROW_B, PMOS_ROLES[1])):
        bar = row_y + 5.4
        for u, role in enumerate(roles):
            x = PMOS_X + u * PMOS_DX
            mos(d, "pmosHV", x, row_y, FINGER[role], 2, PMOS_LENGTH, bar_y=bar)
            for k in range(3):
                sx = strip(x, k, PMOS_LENGTH)
                y = channel_y(row_y, DRAIN[role] if k == 1 else "vcc")
                stub(d, sx, y, row_y + 0.2)
                d.strip_via(sx, y)
        d.box("poly", PMOS_X + 0.34, bar - 0.22, last_x + 4.72, bar + 0.22)
        d.hwire("m1", PMOS_X + 0.34, last_x + 4.72, bar, 0.26)
        for net in CHANNEL:
            d.hwire("m2", PMOS_X - 0.2, last_x + 5.2, channel_y(row_y, net), 0.3)
        bars.append(bar)
    extra(d, NWELL, PMOS_X - 0.62, ROW_A - 0.62, last_x + 5.68, Y_VCC + 0.74)
    extra(d, THICK_OXIDE, PMOS_X - 0.62, ROW_A - 0.62, last_x + 5.68, ROW_B + 5.9)

    # well tie under the supply rail
    d.device("ntap1", {"w": f"{7 * PMOS_DX + 5.06:g}u", "l": "1u"}, PMOS_X, Y_VCC - 0.5)
    for i in range(10):
        d.via("m1", "m3", PMOS_X + 2.0 + i * 4.6, Y_VCC)

    # risers onto both rows' lines and gate lines
    for x, net in ((X_VCC, "vcc"), (X_CASCODE, "cascode"), (X_MIRROR, "mirror"),
                   (X_VBS_DIODE, "vbs_diode"), (X_VBT, "vbt")):
        for row_y in (ROW_A, ROW_B):
            d.via("m2", "m4", x, channel_y(row_y, net))
    for bar in bars:
        d.via("m1", "m4", X_MIRROR, bar)

    d.label("m2", "mirror", PMOS_X, channel_y(ROW_A, "mirror"))
    d.label("m2", "cascode", PMOS_X, channel_y(ROW_A, "cascode"))
    d.label("m2", "vbs_diode", PMOS_X, channel_y(ROW_A, "vbs_diode"))
    return bars[-1]


def risers(d, cascode_bar, vbt_bar, gate_top):
    d.vwire("m4", X_MIRROR, 30.0, gate_top, 0.4)
    d.vwire("m4", X_CASCODE, cascode_bar, channel_y(ROW_B, "cascode"), 0.4)
    d.vwire("m4", X_VBS_DIODE, 41.9, channel_y(ROW_B, "vbs_diode"), 0.4)
    d.vwire("m4", X_VBT, vbt_bar, channel_y(ROW_B, "vbt"), 0.4)
    d.vwire("m4", X_VCC, 48.0, Y_VCC, 0.4)
    d.via("m3", "m4", X_VCC, Y_VCC)
    d.vwire("m4", X_GND, Y_GND, 52.0, 0.4)
    d.via("m3", "m4", X_GND, Y_GND)


def filter_cap(d, vbs_head):
    """The vbs filter's MIM over the upper part of the cell, its bottom plate on ground."""
    d.mim(MIM_X, MIM_Y, MIM_SIZE)
    island = (X_EDGE - 1.6, 60.5)
    d.top_plate(MIM_X + MIM_SIZE - 2.0, island[1], island[0], island[1])
    d.via("m3", "m4", island[0], island[1])
    d.hwire("m3", island[0], X_EDGE, island[1], 0.4)
    d.via("m1", "m4", vbs_head[0], vbs_head[1])
    d.vwire("m4", vbs_head[0], vbs_head[1], island[1], 0.4)
    d.hwire("m4", vbs_head[0], island[0], island[1], 0.4)

    d.vwire("m4", X_GND_LEFT, RSIL_Y, 58.0, 0.4)
    d.via("m4", "m5", X_GND_LEFT, 58.0)
    d.via("m4", "m5", X_GND, 50.0)
    return island[1]


def supplies(d):
    d.ptap(0.9, Y_GND, X_EDGE - 1.0)
    d.hwire("m1", 0.9, X_EDGE - 1.0, Y_GND, 0.4)
    for y in (Y_GND, Y_VCC):
        d.box("m3", X_LEFT, y - 0.6, X_EDGE + 0.2, y + 0.6)
    for i in range(11):
        d.via("m1", "m3", 3.0 + i * 5.0, Y_GND)


def build(path):
    d = Drawing("ptat")
    supplies(d)
    tracks, array_top = hbt_array(d)
    rsil_array(d, tracks["emitter"][0], array_top)
    cascode_bar = cascodes(d, tracks, array_top)
    vbt_bar = vbt_diode(d)
    vbs_head = vbs_diode(d)
    startup(d)
    gate_top = pmos_array(d)
    risers(d, cascode_bar, vbt_bar, gate_top)
    vbs_line = filter_cap(d, vbs_head)

    # ports, on Metal3 at the cell's edge
    d.label("m3", "gnd", X_LEFT + 0.3, Y_GND)
    d.label("m3", "vcc", X_LEFT + 0.3, Y_VCC)
    d.label("m3", "vbt", X_EDGE, vbt_bar)
    d.label("m3", "vbs", X_EDGE, vbs_line)
    d.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/ptat.gds")
