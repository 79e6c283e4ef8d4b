"""Layout of the core: both TIAs, the replica's 150 fF, the steered pair's tail and the post-amplifier."""

import sys

from layout.draw import VIA, Drawing


# Floorplan, in um. The TIA array has four columns, S R R S: the signal TIA's halves a and b
# outside, the replica's inside. The post-amplifier sits to the right in the same order, P N N P.

TIA_COLUMNS = [8.0, 19.0, 30.0, 41.0]
TIA_ROLES = ["s", "r", "r", "s"]
PAIR_COLUMNS = [72.0, 83.0, 94.0, 105.0]
PAIR_ROLES = ["p", "n", "n", "p"]

Y_RS = 2.0          # sink degeneration, rppd 4 x 38
Y_MOS = 42.0        # sinks and steered halves
Y_DRAIN = 44.5      # their drains' strap, the input
Y_RE = 57.0         # emitter resistors
Y_Q = 63.0          # TIA Q1 halves
Y_RF = 70.0         # feedback and collector resistors
Y_TAIL_A, Y_TAIL_B = 1.5, 9.0
Y_BOTTOM = -1.0     # the cell's lower edge, where vbt leaves on Metal4
Y_PAIR = 47.0
Y_LOAD = 55.0

# trunks on Metal3
T_VTAIL = 43.0
T_VSTEERP, T_VSTEERN = 48.6, 49.6
T_IN, T_GND, T_INR = 53.2, 54.5, 55.8
T_OUTS, T_OUTR = 67.0, 68.0
T_MIDS, T_MIDR = 99.0, 100.0
T_VCC = 102.0
T_GND_TAIL = 8.0
T_EN, T_EP = 36.0, 37.6
T_OUTR_PA, T_OUTS_PA = 40.0, 41.0
T_OUTP, T_OUTN = 52.0, 53.0
T_LOADTOP = 58.5
X_LEFT, X_RIGHT = 1.0, 128.0
X_OUTS_DROP, X_OUTR_DROP = 64.5, 65.5
X_INR_DROP = 49.0
X_VBT = 62.0        # bias drop of the tails
X_TAIL = 46.0       # the steered pair's tail, 16 fingers of 5 um
TAIL_FINGERS = 16
SINK_FINGER = 8.0   # fixed sink halves, two fingers each
Y_VBS = Y_MOS + SINK_FINGER + 0.4   # the sinks' gate bars


def hbt(core, center, y):
    """npn13G2 Nx=2 centred on x. The emitter strap stays on Metal2; returns the base and
    collector access points on Metal4."""
    origin = center - 0.925
    core.device("npn13G2", {"Nx": 2}, origin, y)
    # base: Via1 on the base bar's left end, then up to Metal4
    bx, by = center - 1.6, y - 1.14
    core.box("v1", bx - VIA / 2, by - VIA / 2, bx + VIA / 2, by + VIA / 2)
    core.box("m2", bx - 0.38, by - 0.1, bx + 0.38, by + 0.1)
    core.box("v2", bx - VIA / 2, by - VIA / 2, bx + VIA / 2, by + VIA / 2)
    core.via("m3", "m4", bx, by)
    # collector: Via1 on the collector bar beside the emitters
    cx, cy = center + 1.3, y + 1.24
    core.via("m1", "m4", cx, cy)
    return (bx, by), (cx, cy)


def tia_array(core):
    for column, (x, role) in enumerate(zip(TIA_COLUMNS, TIA_ROLES)):
        outer = role == "s"

        # sink degeneration, top head on the sink's sources, bottom head to the ground row
        core.device("rppd", {"w": "4u", "l": "38u"}, x - 4.5, Y_RS)
        core.box("m1", x - 2.3, 0.0, x - 1.7, Y_RS - 0.2)

        # sink half: sources on the outer strips, drain in the middle
        sink = x - 4.0
        gate = core.nmos(sink, Y_MOS, SINK_FINGER, 2)
        for k in (0, 2):
            sx = core.strip(sink, k)
            core.box("m1", sx - 0.08, Y_RS + 38.1, sx + 0.08, Y_MOS + 0.1)
        drain = core.strip(sink, 1)
        core.strip_via(drain, Y_DRAIN)
        core.via("m1", "m2", drain, gate)

        # steered half: drain on strip 1, sources (vtail) on strips 0 and 2
        steer = x + 1.5
        steer_gate = core.nmos(steer, Y_MOS, 3.0, 2)
        core.strip_via(core.strip(steer, 1), Y_DRAIN)
        for k in (0, 2):
            core.strip_via(core.strip(steer, k), T_VTAIL, upper="m3")
        core.hwire("m2", drain, core.strip(steer, 1), Y_DRAIN, 0.4)
        gx = steer + 0.59
        core.via("m1", "m4", gx, steer_gate)
        trunk = T_VSTEERP if outer else T_VSTEERN
        core.vwire("m4", gx, steer_gate, trunk)
        core.via("m3", "m4", gx, trunk)

        # input: from the drains up to Q1's base, with a via onto the trunk
        base, collector = hbt(core, x, Y_Q)
        core.via("m2", "m4", base[0], Y_DRAIN)
        core.vwire("m4", base[0], Y_DRAIN, base[1])
        core.via("m3", "m4", base[0], T_IN if outer else T_INR)

        # emitter resistor, under the emitter strap
        core.device("rsil", {"w": "5u", "l": "1u"}, x - 2.5, Y_RE)
        core.box("m2", x - 0.6, Y_RE + 1.0, x + 0.6, Y_Q - 0.7)
        core.box("m2", x - 2.4, Y_RE + 1.0, x + 2.4, Y_RE + 1.4)
        for i in range(-2, 3):
            core.box("v1", x + i - VIA / 2, Y_RE + 1.2 - VIA / 2, x + i + VIA / 2, Y_RE + 1.2 + VIA / 2)
        core.via("m1", "m4", x + 1.8, Y_RE - 0.2)
        core.vwire("m4", x + 1.8, Y_RE - 0.2, T_GND)
        core.via("m3", "m4", x + 1.8, T_GND)

        # names of the half's own nets, which LVS cannot tell apart by their connections
        tia = "xtp_xs" if outer else "xtp_xr"
        half = "a" if column in (0, 1) else "b"
        core.label("m2", f"{tia}_e{half}", x, Y_RE + 1.2)
        core.label("m1", f"{tia}_s{half}", x - 2.0, Y_RS + 38.28)
        if half == "a":
            core.label("m1", f"{tia}_mid", x - 3.0, Y_RF + 27.7)

        # collector and load resistor, then the feedback resistor's lower end
        core.device("rsil", {"w": "1u", "l": "27.5u"}, x - 3.5, Y_RF)
        core.device("rppd", {"w": "2u", "l": "4.5u"}, x + 1.0, Y_RF)
        load_low = Y_RF - 0.28
        core.vwire("m4", collector[0], collector[1], load_low)
        core.via("m1", "m4", collector[0], load_low)
        core.via("m3", "m4", collector[0], T_OUTS if outer else T_OUTR)
        low = Y_RF - 0.2
        core.via("m1", "m3", x - 3.0, low)
        first_half = column < 2
        if first_half:
            core.hwire("m3", x - 3.0, collector[0], low)
        else:
            core.hwire("m3", x - 3.0, base[0], low)
            core.vwire("m4", base[0], base[1], low)
            core.via("m3", "m4", base[0], low)

        # load resistor to the supply, feedback resistor's upper end to its other half
        core.via("m1", "m4", x + 2.0, Y_RF + 4.78)
        core.vwire("m4", x + 2.0, Y_RF + 4.78, T_VCC)
        core.via("m3", "m4", x + 2.0, T_VCC)
        core.via("m1", "m4", x - 3.0, Y_RF + 27.7)
        mid = T_MIDS if outer else T_MIDR
        core.vwire("m4", x - 3.0, Y_RF + 27.7, mid)
        core.via("m3", "m4", x - 3.0, mid)

    # column links
    s0, r1, r2, s3 = TIA_COLUMNS
    core.hwire("m3", X_LEFT, s3 - 1.6, T_IN, 0.4)
    core.hwire("m3", r1 - 1.6, X_INR_DROP, T_INR, 0.4)
    core.hwire("m3", s0 - 3.0, s3 - 3.0, T_MIDS, 0.4)
    core.hwire("m3", r1 - 3.0, r2 - 3.0, T_MIDR, 0.4)
    core.hwire("m3", X_LEFT, s3 + 2.09, T_VSTEERP, 0.4)
    core.hwire("m3", X_LEFT, r2 + 2.09, T_VSTEERN, 0.4)
    core.hwire("m3", s0 + 1.3, X_OUTS_DROP, T_OUTS, 0.4)
    core.hwire("m3", r1 + 1.3, X_OUTR_DROP, T_OUTR, 0.4)
    core.hwire("m2", X_LEFT, s3 - 2.77, Y_VBS, 0.4)
    core.hwire("m3", s0 + 1.65, core.strip(X_TAIL, TAIL_FINGERS - 1), T_VTAIL, 0.4)
    core.hwire("m3", X_LEFT, 61.0, T_GND, 1.0)


def tia_tail(core):
    x = X_TAIL
    last = core.strip(x, TAIL_FINGERS)
    gate = core.nmos(x, Y_MOS, 5.0, TAIL_FINGERS)
    for k in range(TAIL_FINGERS + 1):
        sx = core.strip(x, k)
        if k % 2:
            core.strip_via(sx, T_VTAIL, upper="m3")
        else:
            core.strip_via(sx, 45.5)
    core.hwire("m2", core.strip(x, 0), last, 45.5, 0.4)
    core.via("m2", "m4", last + 1.0, 45.5)
    core.hwire("m2", last, last + 1.0, 45.5, 0.4)
    core.vwire("m4", last + 1.0, 45.5, T_GND)
    core.via("m3", "m4", last + 1.0, T_GND)
    core.via("m1", "m2", x + 5.0, gate)
    return x + 5.0, gate


def replica_cap(core):
    """150 fF from the replica's input to ground: 10 x 10 um of MIM above the tail."""
    x, y = 52.0, 76.0
    core.mim(x, y, 10.0)
    core.top_plate(x + 5.0, y + 5.0, X_INR_DROP, y + 5.0)
    core.vwire("m4", X_INR_DROP, y + 5.0, T_INR)
    core.via("m3", "m4", X_INR_DROP, T_INR)
    # bottom plate tab to the ground trunk
    core.box("m5", x - 0.6, y - 2.0, x + 10.6, y)
    for gx in (x + 3.0, x + 7.0, x + 10.0):
        core.via("m4", "m5", gx, y - 1.4)
        core.vwire("m4", gx, y - 1.4, T_GND)
        core.via("m3", "m4", gx, T_GND)
    return x + 3.0


def dummy(core, pcell, params, x, y, width, length, head):
    """A resistor with both heads strapped on Metal1 beside its body: the array's edge."""
    core.device(pcell, params, x, y)
    low, high = y - head, y + length + head
    core.box("m1", x + 0.02, low - 0.15, x + width + 0.8, low + 0.15)
    core.box("m1", x + 0.02, high - 0.15, x + width + 0.8, high + 0.15)
    core.box("m1", x + width + 0.5, low - 0.15, x + width + 0.8, high + 0.15)
    return low, high


def dummies(core, ground_drop):
    """Resistor dummies one column pitch outside the TIA array and the loads."""
    pitch = TIA_COLUMNS[1] - TIA_COLUMNS[0]
    for x in (TIA_COLUMNS[0] - pitch, TIA_COLUMNS[-1] + pitch):
        # sink degeneration, heads on the ground row
        dummy(core, "rppd", {"w": "4u", "l": "38u"}, x - 4.5, Y_RS, 4.0, 38.0, 0.28)
        core.box("m1", x - 2.3, 0.0, x - 1.7, Y_RS - 0.2)
        # feedback and collector resistors, heads onto a short ground line
        low, _ = dummy(core, "rsil", {"w": "1u", "l": "27.5u"}, x - 3.5, Y_RF, 1.0, 27.5, 0.2)
        dummy(core, "rppd", {"w": "2u", "l": "4.5u"}, x + 1.0, Y_RF, 2.0, 4.5, 0.28)
        core.via("m1", "m3", x - 3.0, low)
        core.via("m1", "m3", x + 2.0, Y_RF - 0.28)
        far = X_LEFT + 1.5 if x < TIA_COLUMNS[0] else ground_drop
        core.hwire("m3", x - 3.0, far, low, 0.4)
        core.via("m3", "m4", far, low)
    core.vwire("m4", X_LEFT + 1.5, T_GND, Y_RF - 0.2, 1.0)

    pitch = PAIR_COLUMNS[1] - PAIR_COLUMNS[0]
    for x in (PAIR_COLUMNS[0] - pitch, PAIR_COLUMNS[-1] + pitch):
        _, high = dummy(core, "rppd", {"w": "2u", "l": "1.5u"}, x + 0.3, Y_LOAD, 2.0, 1.5, 0.28)
        core.via("m1", "m3", x + 1.3, high)
        core.vwire("m3", x + 1.3, high, T_LOADTOP)


def postamp(core, vbt_tia):
    # tails: P N over N P, interdigitated by rows
    rows = [(Y_TAIL_A, ["p", "n"]), (Y_TAIL_B, ["n", "p"])]
    starts = [66.0, 96.0]
    for y, roles in rows:
        for x, role in zip(starts, roles):
            gate = core.nmos(x, y, 5.0, 30)
            drain_y, source_y = y + 4.0, y + 1.5
            for k in range(31):
                sx = core.strip(x, k)
                core.strip_via(sx, drain_y if k % 2 else source_y)
            core.hwire("m2", core.strip(x, 0), core.strip(x, 30), source_y, 0.4)
            edge = x + 1.0 if x < 90 else x + 26.0
            edge += 1.0 if (role == "n") == (x < 90) else 0.0
            core.hwire("m2", min(edge, core.strip(x, 1)), max(edge, core.strip(x, 29)), drain_y, 0.4)
            core.hwire("m2", 66.34, 122.36, gate, 0.4)
            for j in range(0, 30, 3):
                gx = x + 0.59 + j * 0.88
                core.box("v1", gx - VIA / 2, gate - VIA / 2, gx + VIA / 2, gate + VIA / 2)
            # sources to the ground trunk between the rows
            for gx in (x + 7.0, x + 19.0):
                core.via("m2", "m3", gx, source_y)
                core.vwire("m3", gx, source_y, T_GND_TAIL)
            # drains up to the emitter trunks at the outer edge
            core.via("m2", "m4", edge, drain_y)
            core.vwire("m4", edge, drain_y, T_EP if role == "p" else T_EN)
            core.via("m3", "m4", edge, T_EP if role == "p" else T_EN)
    core.hwire("m3", 66.0, 123.0, T_GND_TAIL, 1.0)

    # bias line of the tails, both rows, and the TIA's tail
    drop = X_VBT
    for y in (Y_TAIL_A + 5.4, Y_TAIL_B + 5.4, vbt_tia[1]):
        core.via("m2", "m4", drop, y)
    core.vwire("m4", drop, Y_BOTTOM, vbt_tia[1])
    for y in (Y_TAIL_A + 5.4, Y_TAIL_B + 5.4):
        core.hwire("m2", drop, 66.5, y, 0.4)
    core.hwire("m2", vbt_tia[0], drop, vbt_tia[1], 0.4)

    # degeneration: MIM between the emitters and the rsil beside it
    core.mim(70.0, 17.0, 16.0)
    core.top_plate(78.0, 30.0, 78.0, 35.3)
    core.vwire("m4", 78.0, 35.3, T_EP)
    core.via("m3", "m4", 78.0, T_EP)
    core.box("m5", 86.0, 28.0, 89.0, 33.6)
    core.via("m4", "m5", 88.0, 32.5)
    core.vwire("m4", 88.0, 32.5, T_EN)
    core.via("m3", "m4", 88.0, T_EN)
    core.device("rsil", {"w": "4u", "l": "12u"}, 92.0, 20.0)
    core.via("m1", "m4", 93.0, 19.8)
    core.vwire("m4", 93.0, 19.8, T_EN)
    core.via("m3", "m4", 93.0, T_EN)
    core.via("m1", "m4", 95.0, 32.2)
    core.vwire("m4", 95.0, 32.2, T_EP)
    core.via("m3", "m4", 95.0, T_EP)
    core.hwire("m3", 67.0, 123.0, T_EP, 1.0)
    core.hwire("m3", 67.0, 123.0, T_EN, 1.0)

    # pair, loads and the load line
    for x, role in zip(PAIR_COLUMNS, PAIR_ROLES):
        base, collector = hbt(core, x, Y_PAIR)
        core.vwire("m4", base[0], base[1], T_OUTS_PA if role == "p" else T_OUTR_PA)
        core.via("m3", "m4", base[0], T_OUTS_PA if role == "p" else T_OUTR_PA)
        trunk = T_EP if role == "p" else T_EN
        core.box("m2", x - 0.6, trunk, x + 0.6, Y_PAIR - 0.7)
        core.via("m2", "m3", x, trunk, columns=2)
        core.device("rppd", {"w": "2u", "l": "1.5u"}, x + 0.3, Y_LOAD)
        core.vwire("m4", collector[0], collector[1], Y_LOAD - 0.28)
        core.via("m1", "m4", collector[0], Y_LOAD - 0.28)
        core.via("m3", "m4", collector[0], T_OUTP if role == "p" else T_OUTN)
        core.via("m1", "m3", x + 1.3, Y_LOAD + 1.78)
        core.vwire("m3", x + 1.3, Y_LOAD + 1.78, T_LOADTOP)
    core.hwire("m3", X_OUTS_DROP, PAIR_COLUMNS[3] - 1.6, T_OUTS_PA, 0.4)
    core.hwire("m3", X_OUTR_DROP, PAIR_COLUMNS[2] - 1.6, T_OUTR_PA, 0.4)
    core.vwire("m4", X_OUTS_DROP, T_OUTS, T_OUTS_PA)
    core.vwire("m4", X_OUTR_DROP, T_OUTR, T_OUTR_PA)
    for x, y in ((X_OUTS_DROP, T_OUTS), (X_OUTS_DROP, T_OUTS_PA), (X_OUTR_DROP, T_OUTR), (X_OUTR_DROP, T_OUTR_PA)):
        core.via("m3", "m4", x, y)
    core.hwire("m3", PAIR_COLUMNS[0] + 1.3, X_RIGHT, T_OUTP, 0.4)
    core.hwire("m3", PAIR_COLUMNS[1] + 1.3, X_RIGHT, T_OUTN, 0.4)
    core.hwire("m3", PAIR_COLUMNS[0] - 9.7, PAIR_COLUMNS[-1] + 12.3, T_LOADTOP, 0.6)

    # common-mode drop: 48 ohm of rsil, then the diode
    core.device("rsil", {"w": "4u", "l": "26u"}, 112.0, 60.0)
    core.via("m1", "m3", 114.0, 59.8)
    core.vwire("m3", 114.0, 59.8, T_LOADTOP, 0.6)
    origin = 90.0
    core.device("npn13G2", {"Nx": 8}, origin, 92.0)

    # emitter strap over to the rsil's top head
    core.box("m2", origin + 13.0, 91.215, 115.0, 92.77)
    core.box("m2", 113.0, 86.0, 115.0, 92.77)
    for i in range(4):
        vx = 113.3 + 0.45 * i
        core.box("v1", vx - VIA / 2, 86.2 - VIA / 2, vx + VIA / 2, 86.2 + VIA / 2)

    # collector and base bars joined on Metal1, then up to the supply
    core.box("m1", origin - 2.5, 90.74, origin - 0.9, 93.46)
    core.box("m1", origin - 2.5, 90.74, origin, 90.98)
    core.box("m1", origin - 2.5, 93.02, origin, 93.46)
    core.via("m1", "m4", origin - 1.7, 92.1)
    core.vwire("m4", origin - 1.7, 92.1, T_VCC)
    core.via("m3", "m4", origin - 1.7, T_VCC)


def supplies(core):
    core.ptap(-9.0, 0.0, 125.0)
    core.hwire("m1", -9.0, 125.0, 0.0, 0.6)
    core.hwire("m3", X_LEFT + 1.0, 125.0, 0.0, 2.0)
    for x in range(4, 125, 10):
        core.via("m1", "m3", x, 0.0)
    core.ptap(X_LEFT + 1.0, T_GND, 46.5)
    for x in (10.0, 21.0, 32.0, 43.0):
        core.via("m1", "m3", x, T_GND)
    core.hwire("m3", X_LEFT, 124.0, T_VCC, 1.5)

    # ground row to the trunks: Metal4 on the left, where the input trunks leave on Metal3
    core.via("m3", "m4", X_LEFT + 1.5, 0.0, rows=2)
    core.vwire("m4", X_LEFT + 1.5, 0.0, T_GND, 1.0)
    core.via("m3", "m4", X_LEFT + 1.5, T_GND, rows=2)
    core.vwire("m3", 124.0, 0.0, T_GND_TAIL, 1.0)


def build(path):
    core = Drawing("core")
    supplies(core)
    tia_array(core)
    vbt = tia_tail(core)
    ground_drop = replica_cap(core)
    dummies(core, ground_drop)
    postamp(core, vbt)

    # ports, on the metal that carries them
    core.label("m3", "in", X_LEFT, T_IN)
    core.label("m3", "vsteerp", X_LEFT, T_VSTEERP)
    core.label("m3", "vsteern", X_LEFT, T_VSTEERN)
    core.label("m2", "vbs", X_LEFT, Y_VBS)
    core.label("m4", "vbt", X_VBT, Y_BOTTOM + 0.15)
    core.label("m3", "vcc", X_LEFT, T_VCC)
    core.label("m3", "gnd", X_LEFT, T_GND)
    core.label("m3", "outp", X_RIGHT, T_OUTP)
    core.label("m3", "outn", X_RIGHT, T_OUTN)
    core.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds")
