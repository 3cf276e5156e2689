import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import (centre, cut_array, db, device, gate_contact, label, mirrored, Mos, place, placed,  # noqa: E402
                  ptap, ntap, rect, ring, shift, snap, stack, via1_on_stripe, via_to_track)
import draw  # noqa: E402

# device sizes in um, as in design/gilbert_core.spice
VY_W, VY_L, VY_FINGERS = 80.0, 0.13, 40
QUAD_W, QUAD_L, QUAD_FINGERS = 20.0, 1.2, 4
CAP_W, CAP_L = 6.3, 6.3
SWITCH_N_W, SWITCH_VY_W, SWITCH_GC_W, SWITCH_L = 2.0, 24.0, 8.0, 0.13
SWITCH_VY_FINGERS, SWITCH_GC_FINGERS = 6, 2
LEAK_W, LEAK_L = 0.3, 1.0
FOLLOWER_W, FOLLOWER_L = 0.3, 2.0
SINK_W, SINK_L = 0.5, 8.0
LEAK_CAPS = {"xlkc": 3.65, "xlkd": 2.6, "xlkg": 2.6}
RESET_W, RESET_L = 0.15, 3.8
INV_RANGE_P_W, INV_RANGE_N_W = 2.0, 1.0
INV_SETTLE_P_W, INV_SETTLE_N_W = 0.5, 0.3
INV_L = 0.13

# wire widths in um: tail 1.5 mA, each output and each of qp, qn 0.75 mA
TAIL_BUS, QUAD_BUS = 0.8, 0.8
TAIL_STRAP, OUT_STRAP, Q_STRAP = 1.4, 1.4, 0.8
SIDE_LINE = 0.6
Q_GAP = 1.0
RING = 0.6

draw.begin("gilbert_core")

# vy pair: two-finger units, sources toward negative v, gates beyond the finger ends
vy = Mos("nmos", 2 * VY_W / VY_FINGERS, VY_L, 2)
VY_FINGER = vy.finger
VY_ROW_UNITS = VY_FINGERS // 4
VY_STEP = 2 * vy.pitch
VY_SPAN = (VY_ROW_UNITS - 1) * VY_STEP + vy.width
VY_X0 = -VY_SPAN / 2
VY_DUMMY = vy.width + 0.21
# drain tracks narrow and 0.44 um apart along the rows: at 0.22 um they coupled qp and qn by about 10 fF
VY_DRAIN = ((0.03, 0.28), (VY_FINGER - 0.28, VY_FINGER - 0.03))
# gp and gn tracks 1.8 um apart: at minimum space they coupled the two gates by 6 fF a row
VY_GATE = ((VY_FINGER + 0.75, VY_FINGER + 1.11), (VY_FINGER + 2.91, VY_FINGER + 3.27))
VY_HALF = 0.30 + VY_GATE[1][1]

# quad: half devices in source-sharing pairs
quad = Mos("nmos", QUAD_W / 2, QUAD_L, QUAD_FINGERS // 2)
quad_dummy = Mos("nmos", QUAD_W / QUAD_FINGERS, QUAD_L, 1)
QUAD_FINGER = quad.finger
QUAD_GAP = quad.pitch - 0.3
QUAD_PAIR = 2 * quad.width - 0.3
QUAD_X0 = -(2 * QUAD_PAIR + QUAD_GAP) / 2
QUAD_DRAIN = {"outp": (0.3, QUAD_FINGER / 2 - 0.2), "outn": (QUAD_FINGER / 2 + 0.2, QUAD_FINGER - 0.3)}
QUAD_ROW_GAP = 2.44

# core straps on the left; the right ones are their mirrors
INNER_STRAP = (VY_X0 - VY_DUMMY - 0.6 - max(TAIL_STRAP, OUT_STRAP), VY_X0 - VY_DUMMY - 0.6)
# straps 1 um apart, as tail, qp and qn run side by side over the height of the core
MIDDLE_STRAP = (INNER_STRAP[0] - Q_GAP - Q_STRAP, INNER_STRAP[0] - Q_GAP)
OUTER_STRAP = (MIDDLE_STRAP[0] - Q_GAP - Q_STRAP, MIDDLE_STRAP[0] - Q_GAP)
# the ring keeps the width that the capacitor array below it needs, whatever the vy rows span
CORE_RING = min(OUTER_STRAP[0] - 0.7, -18.78)

# capacitor array: gp and gn run down a channel in its middle
UNIT_W, UNIT_L = CAP_W, snap(CAP_L / 2)
CHANNEL, GAP = 5.4, 1.7
GP_TRACK = (-CHANNEL / 2 + 0.85, -CHANNEL / 2 + 1.47)
GATE_LINE = (GP_TRACK[0] + 0.06, GP_TRACK[1] - 0.06)
COLUMNS = [-CHANNEL / 2 - 2 * UNIT_W - GAP, -CHANNEL / 2 - UNIT_W, CHANNEL / 2, CHANNEL / 2 + UNIT_W + GAP]
CAP_EDGE = COLUMNS[0] - 0.6
SIDE_LINES = [(CAP_EDGE - k, CAP_EDGE + SIDE_LINE - k) for k in range(4)]
CELL_EDGE = min(SIDE_LINES[-1][0], CORE_RING - RING) - 1.4
VSS_LINE = (CELL_EDGE, CELL_EDGE + 0.6)


def vy_row(trans, pattern, swap):
    """units of xm1 ('a') and xm2 ('b'); swap puts the 'b' tracks nearer the fingers"""
    gate = dict(zip("ab", VY_GATE[::-1] if swap else VY_GATE))
    drain = dict(zip("ab", VY_DRAIN[::-1] if swap else VY_DRAIN))
    for i, net in enumerate(pattern):
        u = VY_X0 + i * VY_STEP
        place(vy.cell, trans * shift(u, 0))
        for k in (0, 2):
            rect("m1", u + vy.stripe(k) - 0.08, -0.35, u + vy.stripe(k) + 0.08, 0.1, trans)
        via1_on_stripe(trans, u + vy.stripe(1), centre(drain[net]))
        middle = gate_contact(trans, u + vy.poly(0)[0], u + vy.poly(1)[1], VY_FINGER + 0.15)
        via = centre(gate[net])
        rect("m1", middle - 0.105, VY_FINGER + 0.245, middle + 0.105, via + 0.145, trans)
        rect("via1", middle - 0.095, via - 0.095, middle + 0.095, via + 0.095, trans)

    # dummies tied to the ring
    for u in (VY_X0 - VY_DUMMY, -VY_X0 - vy.width + VY_DUMMY):
        place(vy.cell, trans * shift(u, 0))
        gate_contact(trans, u + vy.poly(0)[0], u + vy.poly(1)[1], VY_FINGER + 0.15)
        rect("m1", u + 0.07, 0, u + vy.width - 0.07, VY_FINGER + 0.405, trans)
        rect("m1", u + vy.width / 2, 0.1 * VY_FINGER, CORE_RING if u < 0 else -CORE_RING, 0.9 * VY_FINGER, trans)

    # tracks, gp to the left gate line, gn to the right one; qp to the left middle strap
    for net in "ab":
        rect("m2", VY_X0, gate[net][0], -VY_X0, gate[net][1], trans)
        rect("m2", OUTER_STRAP[0], drain[net][0], -OUTER_STRAP[0], drain[net][1], trans)
    stack(GATE_LINE[0], gate["a"][0], GATE_LINE[1], gate["a"][1], 2, 3, trans)
    stack(-GATE_LINE[1], gate["b"][0], -GATE_LINE[0], gate["b"][1], 2, 3, trans)
    for net, strap in (("a", MIDDLE_STRAP), ("a", mirrored(OUTER_STRAP)), ("b", OUTER_STRAP), ("b", mirrored(MIDDLE_STRAP))):
        stack(strap[0], drain[net][0], strap[1], drain[net][1], 2, 3, trans)


def vy_pair(y):
    """two pairs of rows, each pair mirrored about its tail bus; returns the top and the buses"""
    patterns = [("abba" * VY_ROW_UNITS)[:VY_ROW_UNITS], ("baab" * VY_ROW_UNITS)[:VY_ROW_UNITS]]
    buses = []
    for pair in range(2):
        middle = y + VY_HALF + TAIL_BUS / 2
        vy_row(shift(0, middle - TAIL_BUS / 2 - 0.30, flip_y=True), patterns[pair], pair == 1)
        vy_row(shift(0, middle + TAIL_BUS / 2 + 0.30), patterns[1 - pair], pair == 0)
        bus = (middle - TAIL_BUS / 2, middle + TAIL_BUS / 2)
        # metal1 only: a metal2 bus beside the drain tracks coupled the tail to qp and qn
        rect("m1", INNER_STRAP[0], bus[0], -INNER_STRAP[0], bus[1])
        for strap in (INNER_STRAP, mirrored(INNER_STRAP)):
            stack(strap[0], bus[0], strap[1], bus[1], 1, 3)
        buses.append(bus)
        y = middle + TAIL_BUS / 2 + VY_HALF + 0.4
    return y - 0.4, buses


def quad_row(trans, order):
    """two source-sharing pairs of halves, named left to right in order; returns gate positions"""
    gates = []
    for pair in range(2):
        x = QUAD_X0 + pair * (QUAD_PAIR + QUAD_GAP)
        for half in range(2):
            name, u = order[2 * pair + half], x + half * 2 * quad.pitch
            place(quad.cell, trans * shift(u, 0))
            drain = u + quad.stripe(1)
            low, high = QUAD_DRAIN["outn" if name in ("xm3", "xm5") else "outp"]
            rect("m1", drain - 0.105, low + 0.05, drain + 0.105, high - 0.05, trans)
            cut_array("via1", placed(drain - 0.095, low + 0.1, drain + 0.095, high - 0.1, trans), 0.19, 0.29, 0.0)
            middle = gate_contact(trans, u + quad.poly(0)[0], u + quad.poly(1)[1], QUAD_FINGER + 0.15)
            gates.append((middle, "vxp" if name in ("xm3", "xm6") else "vxn"))
        for k in (0, 2, 4):
            rect("m1", x + quad.stripe(k) - 0.08, -0.35, x + quad.stripe(k) + 0.08, 0.1, trans)

    # dummies tied to the ring
    for u in (QUAD_X0 - QUAD_GAP - quad_dummy.width, -QUAD_X0 + QUAD_GAP):
        place(quad_dummy.cell, trans * shift(u, 0))
        middle = gate_contact(trans, u + quad_dummy.poly(0)[0], u + quad_dummy.poly(0)[1], QUAD_FINGER + 0.15)
        rect("m1", u + 0.07, 0, u + quad_dummy.width - 0.07, QUAD_FINGER + 0.405, trans)
        rect("m1", u + quad_dummy.width / 2, 0.5, CORE_RING if u < 0 else -CORE_RING, QUAD_FINGER - 0.5, trans)
        gates.append((middle, "vss"))

    # drain tracks, outp to the left strap and outn to the right one
    outp, outn = QUAD_DRAIN["outp"], QUAD_DRAIN["outn"]
    rect("m2", INNER_STRAP[0], outp[0], -QUAD_X0, outp[1], trans)
    rect("m2", QUAD_X0, outn[0], -INNER_STRAP[0], outn[1], trans)
    stack(INNER_STRAP[0], outp[0], INNER_STRAP[1], outp[1], 2, 3, trans)
    stack(-INNER_STRAP[1], outn[0], -INNER_STRAP[0], outn[1], 2, 3, trans)
    return gates


def quad_bus(trans, x1, x2, strap):
    bus = (-0.30 - QUAD_BUS, -0.30)
    for name in ("m1", "m2"):
        rect(name, min(x1, strap[0]), bus[0], max(x2, strap[1]), bus[1], trans)
    stack(x1, bus[0], x2, bus[1], 1, 2, trans)
    stack(strap[0], bus[0], strap[1], bus[1], 1, 3, trans)


def quad_block(y):
    """row a, then row b mirrored above it with the gate tracks between; returns the top and the tracks"""
    a_base = y + QUAD_BUS + 0.30
    b_base = a_base + 2 * QUAD_FINGER + QUAD_ROW_GAP
    row_a = shift(0, a_base)
    row_b = shift(0, b_base, flip_y=True)
    gates = quad_row(row_a, ["xm3", "xm4", "xm5", "xm6"])
    quad_row(row_b, ["xm6", "xm5", "xm4", "xm3"])

    # sources: qp in the lower left and upper right pairs
    left, right = (QUAD_X0, QUAD_X0 + QUAD_PAIR), (-QUAD_X0 - QUAD_PAIR, -QUAD_X0)
    quad_bus(row_a, *left, MIDDLE_STRAP)
    quad_bus(row_a, *right, mirrored(MIDDLE_STRAP))
    quad_bus(row_b, *left, OUTER_STRAP)
    quad_bus(row_b, *right, mirrored(OUTER_STRAP))

    # gate lines across both rows
    gap = a_base + QUAD_FINGER
    tracks = {"vxp": (gap + 0.75, gap + 1.11), "vxn": (gap + 1.33, gap + 1.69)}
    for x, net in gates:
        rect("m1", x - 0.105, gap + 0.245, x + 0.105, gap + QUAD_ROW_GAP - 0.245)
        if net in tracks:
            middle = centre(tracks[net])
            rect("via1", x - 0.095, middle - 0.095, x + 0.095, middle + 0.095)
    return b_base + 0.30 + QUAD_BUS, tracks


# core: vy pair under the quad, in one substrate ring
CORE_BASE = 0.0
CORE_BOTTOM = CORE_BASE - 0.6 - RING
vy_top, tail_buses = vy_pair(CORE_BASE)
quad_top, vx_tracks = quad_block(vy_top + 0.4)
low_drain = tail_buses[0][0] - 0.30 - VY_FINGER
for side in (1, -1):
    def strap(pair, y1, y2):
        x1, x2 = sorted((side * pair[0], side * pair[1]))
        rect("m3", x1, y1, x2, y2)

    strap(INNER_STRAP, tail_buses[0][0], tail_buses[1][1])
    strap(MIDDLE_STRAP, low_drain, vy_top + 0.4 + QUAD_BUS)
    strap(OUTER_STRAP, low_drain, quad_top)
    strap(INNER_STRAP, vy_top + 0.4 + QUAD_BUS + 0.30, quad_top + RING + 1.5)
    strap(GATE_LINE, CORE_BOTTOM - 3.3, vy_top)
ring(ptap, CORE_RING - RING, CORE_BOTTOM, -CORE_RING + RING, quad_top + 0.6 + RING)
rect("m2", CELL_EDGE, vx_tracks["vxp"][0], -QUAD_X0, vx_tracks["vxp"][1])
rect("m2", QUAD_X0, vx_tracks["vxn"][0], -CELL_EDGE, vx_tracks["vxn"][1])

# capacitor units: each capacitor is two units placed crosswise, in a ring of dummies
CAP_TOP = CORE_BOTTOM - 3.0
CAP_Y0 = CAP_TOP - 0.6 - UNIT_L - 5 * (UNIT_L + GAP)
ROWS = [CAP_Y0 + j * (UNIT_L + GAP) for j in range(6)]
CAP_BOTTOM = CAP_Y0 - 0.6
UNITS = {4: ("vyp", "plate_p", "gp"), 3: ("vyn", "plate_n", "gn"), 2: ("plate_n", "vyn", "gn"), 1: ("plate_p", "vyp", "gp")}
unit = device("cmim", w=f"{UNIT_W:g}u", l=f"{UNIT_L:g}u")
for y in ROWS:
    for x in COLUMNS:
        place(unit, shift(x, y))

# top plates: one bridge a row across the channel, down to its track
for j, (_, _, net) in UNITS.items():
    middle = ROWS[j] + UNIT_L / 2
    rect("tm1", -CHANNEL / 2 - 1.0, middle - 0.9, CHANNEL / 2 + 1.0, middle + 0.9)
    track = GP_TRACK if net == "gp" else mirrored(GP_TRACK)
    stack(track[0], middle - 0.31, track[1], middle + 0.31, 5, 6)

# dummy plates bridged into a frame on each side, tied to the core ring
for side in (1, -1):
    x = COLUMNS[0] if side == 1 else COLUMNS[3]
    middle = x + UNIT_W / 2
    for j in range(5):
        for name in ("tm1", "m5"):
            rect(name, middle - 1.0, ROWS[j] + UNIT_L - 1.0, middle + 1.0, ROWS[j + 1] + 1.0)
        gap = ROWS[j] + UNIT_L + GAP / 2
        stack(middle - 0.5, gap - 0.31, middle + 0.5, gap + 0.31, 5, 6)
    x1, x2 = sorted((side * (COLUMNS[1] + 1.0), side * (COLUMNS[0] + UNIT_W - 1.0)))
    for j in (0, 5):
        for name in ("tm1", "m5"):
            rect(name, x1, ROWS[j] + UNIT_L / 2 - 1.0, x2, ROWS[j] + UNIT_L / 2 + 1.0)
    rect("m5", middle - 0.5, CAP_TOP - 0.1, middle + 0.5, CORE_BOTTOM + RING)
    stack(middle - 0.5, CORE_BOTTOM, middle + 0.5, CORE_BOTTOM + RING, 1, 5)

# bottom plates out to the side lines, left and right halves joined under the bottom dummies
# from the array outward, plate_p, vyp, vyn, plate_n on the left and plate_n, vyn, vyp, plate_p on the right,
# and the crossings under the array in the same order: each switched plate has only its own data line beside it,
# as one beside the other data line cut the low range's bandwidth
LINES = {"plate_p": (0, 3), "vyp": (1, 2), "vyn": (2, 1), "plate_n": (3, 0)}
crossing = {}
for j, nets in UNITS.items():
    middle = ROWS[j] + UNIT_L / 2
    for side, net in zip((1, -1), nets):
        edge = side * COLUMNS[1]
        x1, x2 = sorted((edge - side * 0.55, edge - side * 0.05))
        stack(x1, middle - 1.2, x2, middle + 1.2, 4, 5)
        line = SIDE_LINES[LINES[net][side < 0]]
        lx1, lx2 = sorted((side * line[0], side * line[1]))
        rect("m4", min(x1, lx1), middle - 0.5, max(x2, lx2), middle + 0.5)
        stack(lx1, middle - 0.5, lx2, middle + 0.5, 3, 4)
for k, (net, (left, right)) in enumerate(LINES.items()):
    y = ROWS[0] + UNIT_L / 2 + (k - 1.5) * 0.9
    crossing[net] = y
    for side, index, column in ((1, left, 0), (-1, right, 1)):
        row = next(j for j, nets in UNITS.items() if nets[column] == net)
        x1, x2 = sorted((side * SIDE_LINES[index][0], side * SIDE_LINES[index][1]))
        rect("m3", x1, y - 0.25, x2, ROWS[row] + UNIT_L / 2 + 0.5)
        stack(x1, y - 0.25, x2, y + 0.25, 3, 4)
    rect("m4", SIDE_LINES[left][0], y - 0.25, -SIDE_LINES[right][0], y + 0.25)

# leakage elements, reset pmos, followers, sinks and leakage capacitors, centred under the array
leak = Mos("pmos", LEAK_W, LEAK_L)
follower = Mos("nmos", 2 * FOLLOWER_W, FOLLOWER_L, 2)
follower_dummy = Mos("nmos", FOLLOWER_W, FOLLOWER_L)
sink = Mos("nmos", SINK_W, SINK_L)
reset = Mos("pmos", 2 * RESET_W, RESET_L, 2)
reset_dummy = Mos("pmos", RESET_W, RESET_L)
# each leakage pmos in a well of its own, 1.8 um from the next as wells on different nets must be
PITCH = 0.92 + 1.8
GATE_X, VBG_X = PITCH, 2.5 * PITCH
LEAK_TOP = CAP_BOTTOM - 0.5
RESET_Y = LEAK_TOP - 2.0
ISLAND_Y = RESET_Y - 5.0
# bars nested under the islands, the n side's short ones on top, so that no stub crosses a bar of the other side
BARS = {net: (ISLAND_Y - 1.95 - offset, ISLAND_Y - 1.65 - offset)
        for net, offset in (("leak_gate_n", 0), ("leak_mid_n", 0.9), ("leak_mid_p", 2.1), ("leak_gate_p", 3.3))}
BAR_ENDS = {"leak_gate_n": PITCH / 2 + 1.0, "leak_mid_n": PITCH / 2,
            "leak_mid_p": 1.5 * PITCH, "leak_gate_p": 1.5 * PITCH + 1.0}
# drops from the bars to the followers on the lines of the n side's stubs
GATE_DROP_X, MID_DROP_X = PITCH / 2 + 0.85, PITCH / 2 - 0.15
FOLLOWER_Y = ISLAND_Y - 6.5
FOLLOWER_X = -follower.width / 2
FOLLOWER_DUMMY_X = FOLLOWER_X - 0.21 - follower_dummy.width
FOLLOWER_TOP = FOLLOWER_Y + FOLLOWER_W
# capacitor row under the followers, inner edges of the mims measured from the axis
LEAK_CAP_TOP = FOLLOWER_Y - 1.2
LEAK_CAP_X = {"xlkg": 1.5, "xlkd": 6.5, "xlkc": 12.02}
XLKG_Y = LEAK_CAP_TOP - 0.6 - LEAK_CAPS["xlkg"]
TOPVIA_Y = XLKG_Y + LEAK_CAPS["xlkg"] / 2
# the midpoint's topmetal1 stops 1.64 um short of the gate's on xlkc, which the kit draws 0.565 um inside its mim
MID_BLOCK_END = LEAK_CAP_X["xlkc"] + 0.565 - 1.64
GP_DROP_X = LEAK_CAP_X["xlkc"] + LEAK_CAPS["xlkc"] / 2
GATE_END = LEAK_CAP_TOP + 0.3
SINK_Y = LEAK_CAP_TOP - LEAK_CAPS["xlkc"] - 2.1
SINK_X = FOLLOWER_X + follower.stripe(0) - sink.stripe(1)


def strap(x1, x2, y, middle):
    """poly across the gate ends of a 0.15 um row based at y, contact and metal1 pad at middle"""
    rect("poly", x1, y + 0.38, x2, y + 0.9)
    rect("cont", middle - 0.08, y + 0.56, middle + 0.08, y + 0.72)
    rect("m1", middle - 0.16, y + 0.49, middle + 0.16, y + 0.79)


# gp and gn: out to their columns below the array, down to the reset and leakage rows, then out and down to xlkc
for flip in (False, True):
    half = shift(0, 0, flip_x=flip)
    rect("m5", GP_TRACK[0], LEAK_TOP - 0.62, GP_TRACK[1], CAP_TOP - 0.62, half)
    stack(GP_TRACK[0], CAP_TOP - 0.62, GP_TRACK[1], CAP_TOP, 3, 5, half)
    rect("m5", -GATE_X - 0.31, LEAK_TOP - 0.62, GP_TRACK[1], LEAK_TOP, half)
    rect("m5", -GATE_X - 0.31, ISLAND_Y + 1.38, -GATE_X + 0.31, LEAK_TOP, half)
    stack(-GATE_X - 0.31, RESET_Y - 0.16, -GATE_X + 0.31, RESET_Y + 0.46, 2, 5, half)
    stack(-GATE_X - 0.31, ISLAND_Y + 1.38, -GATE_X + 0.31, ISLAND_Y + 2.0, 2, 5, half)
    rect("m5", -GP_DROP_X - 0.31, ISLAND_Y + 1.38, -GATE_X, ISLAND_Y + 2.0, half)
    rect("m5", -GP_DROP_X - 0.31, GATE_END, -GP_DROP_X + 0.31, ISLAND_Y + 2.0, half)
    stack(-GP_DROP_X - 0.31, GATE_END, -GP_DROP_X + 0.31, GATE_END + 0.62, 5, 6, half)
    rect("tm1", -GP_DROP_X - 1.26, LEAK_CAP_TOP - 3.0, -GP_DROP_X + 1.26, GATE_END + 1.04, half)

# reset pair: drains gp and gn at the ends, vbg in the middle, in a well at vbg
RESET_X = -reset.width / 2
RESET_EDGE = -RESET_X + 0.21 + reset_dummy.width
place(reset.cell, shift(RESET_X, RESET_Y))
strap(RESET_X + reset.poly(0)[0], RESET_X + reset.poly(1)[1], RESET_Y, 0)
rect("m1", -0.16, RESET_Y + 0.49, 0.16, RESET_Y + 1.3)
rect("via1", -0.095, RESET_Y + 1.055, 0.095, RESET_Y + 1.245)
rect("m1", -0.08, RESET_Y - 0.6, 0.08, RESET_Y + 0.1)
for flip in (False, True):
    half = shift(0, 0, flip_x=flip)
    rect("m1", RESET_X, RESET_Y - 0.02, RESET_X + 0.3, RESET_Y + 0.3, half)
    via1_on_stripe(half, RESET_X + 0.15, RESET_Y + 0.15)
    rect("m2", RESET_X, RESET_Y, -GATE_X, RESET_Y + 0.3, half)
for x in (-RESET_EDGE, RESET_EDGE - reset_dummy.width):
    place(reset_dummy.cell, shift(x, RESET_Y))
    strap(x + reset_dummy.poly(0)[0], x + reset_dummy.poly(0)[1], RESET_Y, x + reset_dummy.width / 2)
    rect("m1", x + 0.07, RESET_Y - 0.6, x + reset_dummy.width - 0.07, RESET_Y + 0.79)
ntap(-RESET_EDGE, RESET_Y - 0.9, RESET_EDGE, RESET_Y - 0.3)
rect("nwell", -RESET_EDGE - 0.31, RESET_Y - 1.14, RESET_EDGE + 0.31, RESET_Y + 0.61)

# leakage pmos, one well each, p n n p between dummies tied to vbg
# the drains step right by half a pitch to their lines, and the gates are contacted on the outer side
rotate = db.DTrans(db.DTrans.R90, db.DVector(0, 0))
ISLANDS = [None, ("p", "gp"), ("n", "vbg"), ("n", "gn"), ("p", "vbg"), None]
for i, island in enumerate(ISLANDS):
    x, y = (i - 2.5) * PITCH, ISLAND_Y
    frame = shift(x, y, flip_x=i > 2)
    place(leak.cell, frame * shift(0.15, 0) * rotate)
    rect("poly", -1.05, 0.64, -0.3, 1.04, frame)
    rect("cont", -0.93, 0.76, -0.77, 0.92, frame)
    ntap(x - 0.15, y - 0.63, x + 0.15, y - 0.21)
    rect("nwell", x - 0.46, y - 0.87, x + 0.46, y + 1.99)
    rect("m1", x - 0.15, y + 1.37, x + 0.15, y + 1.69)
    if island is None:
        rect("m1", -1.0, 0.59, 0, 1.09, frame)
        rect("m1", x - 0.15, y - 0.63, x + 0.15, RESET_Y - 0.6)
        continue

    side, drain = island
    mid, gate = BARS[f"leak_mid_{side}"], BARS[f"leak_gate_{side}"]
    stack(-1.0, 0.59, -0.7, 1.09, 1, 3, frame)
    rect("m3", -1.0, gate[0] - y, -0.7, 0.59, frame)
    stack(-1.0, gate[0] - y, -0.7, gate[1] - y, 2, 3, frame)
    rect("m1", x - 0.15, y - 1.4, x + 0.15, y + 0.23)
    stack(0, -1.4, 0.3, -0.9, 1, 3, frame)
    rect("m3", 0, mid[0] - y, 0.3, -0.9, frame)
    stack(0, mid[0] - y, 0.3, mid[1] - y, 2, 3, frame)
    rect("via1", x - 0.095, y + 1.435, x + 0.095, y + 1.625)
    line = x + PITCH / 2
    rect("m2", x - 0.15, y + 1.38, line + 0.15, y + 1.68)
    if drain == "vbg":
        rect("m2", line - 0.15, y + 1.38, line + 0.15, RESET_Y - 0.45)
        rect("via1", line - 0.095, RESET_Y - 0.695, line + 0.095, RESET_Y - 0.505)

# leakage capacitors: xlkg, xlkd and xlkc outward from the axis, p at left and n at right
for name, inner in LEAK_CAP_X.items():
    size = LEAK_CAPS[name]
    cell = device("cmim", w=f"{size:g}u", l=f"{size:g}u")
    for x in (-inner - size, inner):
        place(cell, shift(x, LEAK_CAP_TOP - 0.6 - size))

# bars, each only as long as its stubs need
for net, (y1, y2) in BARS.items():
    rect("m2", -BAR_ENDS[net], y1, BAR_ENDS[net], y2)

# followers: one drain on vdd at the axis, sources on the leakage gates at the ends, gates contacted above
place(follower.cell, shift(FOLLOWER_X, FOLLOWER_Y))
for flip, side in ((False, "p"), (True, "n")):
    half = shift(0, 0, flip_x=flip)
    gate, mid = BARS[f"leak_gate_{side}"], BARS[f"leak_mid_{side}"]

    # leakage gate: from its bar through the follower's source to the bottom plate of xlkg
    stack(-GATE_DROP_X - 0.15, gate[0], -GATE_DROP_X + 0.15, gate[1], 2, 3, half)
    rect("m3", -GATE_DROP_X - 0.15, LEAK_CAP_TOP - 1.0, -GATE_DROP_X + 0.15, gate[1], half)
    stack(-GATE_DROP_X - 0.25, FOLLOWER_Y - 0.05, -GATE_DROP_X + 0.15, FOLLOWER_TOP + 0.05, 1, 3, half)
    stack(-GATE_DROP_X - 0.31, LEAK_CAP_TOP - 1.0, -GATE_DROP_X + 0.31, LEAK_CAP_TOP - 0.38, 3, 5, half)

    # midpoint: from its bar to the follower's gate, down to the topmetal1 over xlkg and xlkd, on to a tab of xlkc
    poly = FOLLOWER_X + follower.poly(0)[0], FOLLOWER_X + follower.poly(0)[1]
    rect("poly", poly[0], FOLLOWER_TOP + 0.12, poly[1], FOLLOWER_TOP + 0.5, half)
    rect("cont", -MID_DROP_X - 0.08, FOLLOWER_TOP + 0.245, -MID_DROP_X + 0.08, FOLLOWER_TOP + 0.405, half)
    stack(-MID_DROP_X - 0.21, FOLLOWER_TOP + 0.195, -MID_DROP_X + 0.21, FOLLOWER_TOP + 0.7, 1, 3, half)
    stack(-MID_DROP_X - 0.15, mid[0], -MID_DROP_X + 0.15, mid[1], 2, 3, half)
    rect("m3", -MID_DROP_X - 0.15, LEAK_CAP_TOP + 0.3, -MID_DROP_X + 0.15, mid[1], half)
    stack(-MID_DROP_X - 0.15, LEAK_CAP_TOP + 0.3, -MID_DROP_X + 0.15, LEAK_CAP_TOP + 0.92, 3, 5, half)
    inner = LEAK_CAP_X["xlkg"] + 0.04
    rect("m5", -inner - 0.94, LEAK_CAP_TOP + 0.3, -MID_DROP_X + 0.15, LEAK_CAP_TOP + 0.92, half)
    rect("topvia1", -inner - 0.84, LEAK_CAP_TOP + 0.4, -inner - 0.42, LEAK_CAP_TOP + 0.82, half)
    rect("tm1", -inner - 1.64, XLKG_Y + 0.04, -inner, LEAK_CAP_TOP + 1.24, half)
    rect("tm1", -MID_BLOCK_END, XLKG_Y + 0.04, -inner, XLKG_Y + 2.56, half)
    rect("m5", -LEAK_CAP_X["xlkc"] + 0.6, TOPVIA_Y - 0.31, -MID_BLOCK_END + 0.94, TOPVIA_Y + 0.31, half)
    rect("topvia1", -MID_BLOCK_END + 0.42, TOPVIA_Y - 0.21, -MID_BLOCK_END + 0.84, TOPVIA_Y + 0.21, half)

# follower dummies tied to vss through taps of their own
for x in (FOLLOWER_DUMMY_X, -FOLLOWER_DUMMY_X - follower_dummy.width):
    place(follower_dummy.cell, shift(x, FOLLOWER_Y))
    gate_contact(None, x + follower_dummy.poly(0)[0], x + follower_dummy.poly(0)[1], FOLLOWER_TOP + 0.15)
    rect("m1", x + 0.07, FOLLOWER_Y - 1.0, x + follower_dummy.width - 0.07, FOLLOWER_TOP + 0.405)
    ptap(x, FOLLOWER_Y - 1.0, x + follower_dummy.width, FOLLOWER_Y - 0.4)
    stack(x, FOLLOWER_Y - 1.0, x + follower_dummy.width, FOLLOWER_Y - 0.4, 1, 2)
rect("m2", VSS_LINE[0], FOLLOWER_Y - 1.0, FOLLOWER_DUMMY_X, FOLLOWER_Y - 0.4)
rect("m2", -FOLLOWER_DUMMY_X, FOLLOWER_Y - 1.0, -VSS_LINE[0], FOLLOWER_Y - 0.4)

# sinks: drains under xlkg, sources out at the ends, one gate strap for iref
# the 8 um sinks get no end dummies, as these would double the row
for flip in (False, True):
    half = shift(0, 0, flip_x=flip)
    place(sink.cell, half * shift(SINK_X, SINK_Y))
    drain, source = SINK_X + sink.stripe(1), SINK_X + sink.stripe(0)
    rect("m1", drain - 0.08, SINK_Y + 0.4, drain + 0.08, XLKG_Y - 1.1, half)
    stack(drain - 0.15, XLKG_Y - 1.22, drain + 0.15, XLKG_Y - 0.5, 1, 5, half)
    rect("m1", source - 0.08, SINK_Y - 0.75, source + 0.08, SINK_Y + 0.1, half)
gate_contact(shift(0, SINK_Y, flip_y=True), SINK_X + sink.poly(0)[0], -SINK_X - sink.poly(0)[0], 0.15)
rect("m1", -0.3, SINK_Y - 0.405, 0.3, SINK_Y - 0.245)
ptap(SINK_X, SINK_Y - 1.3, -SINK_X, SINK_Y - 0.7)
stack(SINK_X, SINK_Y - 1.3, -SINK_X, SINK_Y - 0.7, 1, 2)
rect("m2", VSS_LINE[0], SINK_Y - 1.3, -VSS_LINE[0], SINK_Y - 0.7)

# vbg: from the outer island dummies down to the bottom plates of xlkd
for x in (-VBG_X, VBG_X):
    stack(x - 0.15, ISLAND_Y - 1.2, x + 0.15, ISLAND_Y - 0.6, 1, 4)
    rect("m4", x - 0.15, LEAK_CAP_TOP - 0.62, x + 0.15, ISLAND_Y - 0.6)
    stack(x - 0.31, LEAK_CAP_TOP - 0.62, x + 0.31, LEAK_CAP_TOP, 4, 5)

# range switches: a pmos row and an nmos row, the p side at both ends and the n side in the middle
# every pmos finger is 4 um, and each 2 um nmos is two 1 um fingers under pmos stripes of its nets
GATES = {"pmos": {"vy": "range", "vgc": "range_b"}, "nmos": {"vy": "range_b", "vgc": "range"}}
SWITCH_FINGER = SWITCH_VY_W / SWITCH_VY_FINGERS
SWITCH_NETS = ["vyp", "plate_p", "vyp", "plate_p", "vgc", "plate_n", "vyn", "plate_n", "vyn"]
SWITCH_NETS += SWITCH_NETS[-2::-1]
switch_pmos = Mos("pmos", 2 * (SWITCH_VY_W + SWITCH_GC_W), SWITCH_L, 2 * (SWITCH_VY_FINGERS + SWITCH_GC_FINGERS))
switch_nmos = Mos("nmos", 2 * SWITCH_N_W, SWITCH_L, 4)
pmos_dummy = Mos("pmos", SWITCH_FINGER, SWITCH_L)
nmos_dummy = Mos("nmos", SWITCH_N_W / 2, SWITCH_L)
NMOS_UNITS = (2, 10)
inv_range = (Mos("pmos", INV_RANGE_P_W, INV_L), Mos("nmos", INV_RANGE_N_W, INV_L))
inv_settle = (Mos("pmos", INV_SETTLE_P_W, INV_L), Mos("nmos", INV_SETTLE_N_W, INV_L))
SWITCH_TOP = SINK_Y - 1.9
SWITCH_X0 = -switch_pmos.width / 2
SWITCH_HALF = 9.9
TAP_TOP = SWITCH_TOP - 0.4
ABOVE = TAP_TOP - 0.6 - 3.2
PMOS_BASE = ABOVE - SWITCH_FINGER
NMOS_BASE = PMOS_BASE - 1.8 - switch_nmos.finger
SWITCH_BASE = NMOS_BASE - 3.3
# gate tracks 1.4 um above the row, as nearer ones loaded the top plate track
TOP_TRACKS = {name: (ABOVE + 1.4 + k * 0.6, ABOVE + 1.76 + k * 0.6)
              for k, name in enumerate(("range", "range_b", "settle"))}
BOTTOM_TRACKS = {name: (SWITCH_BASE + 1.0 + k * 0.6, SWITCH_BASE + 1.36 + k * 0.6)
                 for k, name in enumerate(("settle", "range", "range_b"))}
# each plate on an outer track, beside its own data line only
SWITCH_TRACKS = {name: (0.03 + k * 0.86, 0.53 + k * 0.86)
                 for k, name in enumerate(("plate_n", "vyn", "vgc", "vyp", "plate_p"))}
below = shift(0, NMOS_BASE, flip_y=True)


def stripe(k):
    return SWITCH_X0 + switch_pmos.stripe(k)


def runs(nets):
    """(first, last, net) for each run of equal gate nets"""
    found = []
    for k, net in enumerate(nets):
        if found and found[-1][2] == net:
            found[-1][1] = k
        else:
            found.append([k, k, net])
    return found


place(switch_pmos.cell, shift(SWITCH_X0, PMOS_BASE))
for k, net in enumerate(SWITCH_NETS):
    via1_on_stripe(None, stripe(k), PMOS_BASE + centre(SWITCH_TRACKS[net]))
kinds = ["vgc" if "vgc" in SWITCH_NETS[k:k + 2] else "vy" for k in range(len(SWITCH_NETS) - 1)]
for first, last, net in runs([GATES["pmos"][kind] for kind in kinds]):
    x = gate_contact(None, SWITCH_X0 + switch_pmos.poly(first)[0], SWITCH_X0 + switch_pmos.poly(last)[1], ABOVE + 0.15)
    via_to_track(x, ABOVE + 0.245, TOP_TRACKS[net])
for unit in NMOS_UNITS:
    x0 = stripe(unit) - 0.15
    place(switch_nmos.cell, shift(x0, NMOS_BASE))
    for k in range(unit, unit + 5):
        rect("m1", stripe(k) - 0.08, NMOS_BASE + switch_nmos.finger - 0.1, stripe(k) + 0.08, PMOS_BASE + 0.1)
    for first, last, net in runs([GATES["nmos"][kind] for kind in kinds[unit:unit + 4]]):
        left, right = x0 + switch_nmos.poly(first)[0], x0 + switch_nmos.poly(last)[1]
        widen = 0.085 if first == last else 0
        x = gate_contact(below, left - widen, right + widen, 0.15)
        via_to_track(x, NMOS_BASE - 0.245, BOTTOM_TRACKS[net])

# dummies: pmos at the row ends tied to vdd, nmos at the ends and between the units tied to vss
for x in (SWITCH_X0 - 0.21 - pmos_dummy.width, -SWITCH_X0 + 0.21):
    place(pmos_dummy.cell, shift(x, PMOS_BASE))
    gate_contact(None, x + pmos_dummy.poly(0)[0] - 0.085, x + pmos_dummy.poly(0)[1] + 0.085, ABOVE + 0.15)
    rect("m1", x + 0.07, PMOS_BASE, x + pmos_dummy.width - 0.07, TAP_TOP - 0.3)
for x in (stripe(NMOS_UNITS[0]) - 0.36 - nmos_dummy.width, -nmos_dummy.width / 2, -stripe(NMOS_UNITS[0]) + 0.36):
    place(nmos_dummy.cell, shift(x, NMOS_BASE))
    gate_contact(below, x + nmos_dummy.poly(0)[0] - 0.085, x + nmos_dummy.poly(0)[1] + 0.085, 0.15)
    rect("m1", x + 0.07, SWITCH_BASE + 0.3, x + nmos_dummy.width - 0.07, NMOS_BASE + nmos_dummy.finger)

# data and plate tracks from the side lines across the whole row, so both sides see the same wiring
for flip, vy, plate in ((False, "vyp", "plate_p"), (True, "vyn", "plate_n")):
    half = shift(0, 0, flip_x=flip)
    for net, line, end in ((vy, SIDE_LINES[1], stripe(16)), (plate, SIDE_LINES[0], stripe(15))):
        track = SWITCH_TRACKS[net]
        rect("m2", line[0], PMOS_BASE + track[0], end + 0.2, PMOS_BASE + track[1], half)
        stack(line[0], PMOS_BASE + track[0], line[1], PMOS_BASE + track[1], 2, 3, half)
        rect("m3", line[0], PMOS_BASE + track[0], line[1], crossing[net], half)

# inverters beside the rows: drains joined across the gap, gates contacted above and below
GAP_MIDDLE = (NMOS_BASE + switch_nmos.finger + PMOS_BASE) / 2
INPUTS = {"range": -8.9, "settle": 8.9}
for (pmos, nmos), x, net in ((inv_range, -8.21, "range"), (inv_settle, 7.4, "settle")):
    place(pmos.cell, shift(x, PMOS_BASE))
    place(nmos.cell, shift(x, NMOS_BASE))
    source, drain = x + pmos.stripe(0), x + pmos.stripe(1)
    rect("m1", source - 0.08, PMOS_BASE + pmos.finger - 0.1, source + 0.08, TAP_TOP - 0.3)
    rect("m1", source - 0.08, SWITCH_BASE + 0.3, source + 0.08, NMOS_BASE + 0.1)
    rect("m1", drain - 0.08, NMOS_BASE + nmos.finger - 0.1, drain + 0.08, PMOS_BASE + 0.1)
    middle = gate_contact(None, x + pmos.poly(0)[0], drain + 0.32, PMOS_BASE + pmos.finger + 0.15)
    via_to_track(middle, PMOS_BASE + pmos.finger + 0.245, TOP_TRACKS[net])
    middle = gate_contact(below, x + nmos.poly(0)[0], drain + 0.32, 0.15)
    via_to_track(middle, NMOS_BASE - 0.245, BOTTOM_TRACKS[net])
    stack(drain - 0.2, GAP_MIDDLE - 0.3, drain + 0.2, GAP_MIDDLE + 0.3, 1, 3)
    if net == "range":
        INPUTS["range_b"] = drain
    else:
        # settle_b climbs straight up under the bottom plate of xlkd_n, which keeps it off the midpoint
        rect("m3", drain - 0.2, GAP_MIDDLE - 0.3, drain + 0.2, RESET_Y + 1.3)
        stack(drain - 0.2, RESET_Y + 1.0, drain + 0.2, RESET_Y + 1.3, 2, 3)
        # the bar runs out to both sides so that it passes gp and gn alike
        rect("m2", -drain - 0.2, RESET_Y + 1.0, drain + 0.2, RESET_Y + 1.3)

# gate nets joined above and below
for net, x in INPUTS.items():
    rect("m3", x - 0.2, BOTTOM_TRACKS[net][0], x + 0.2, TOP_TRACKS[net][1])
    for track in (TOP_TRACKS[net], BOTTOM_TRACKS[net]):
        stack(x - 0.2, track[0], x + 0.2, track[1], 2, 3)
for track in [*TOP_TRACKS.values(), *BOTTOM_TRACKS.values()]:
    rect("m2", -SWITCH_HALF + 0.8, track[0], SWITCH_HALF - 0.8, track[1])
rect("m2", -SWITCH_HALF, PMOS_BASE + SWITCH_TRACKS["vgc"][0], SWITCH_HALF, PMOS_BASE + SWITCH_TRACKS["vgc"][1])
ntap(-SWITCH_HALF, TAP_TOP - 0.6, SWITCH_HALF, TAP_TOP)
ptap(-SWITCH_HALF, SWITCH_BASE, SWITCH_HALF, SWITCH_BASE + 0.6)
rect("nwell", -SWITCH_HALF - 0.4, PMOS_BASE - 0.6, SWITCH_HALF + 0.4, SWITCH_TOP)

# vdd from the tap up the axis to the followers' drain
stack(-0.15, TAP_TOP - 0.55, 0.15, TAP_TOP - 0.05, 1, 3)
rect("m3", -0.15, TAP_TOP - 0.55, 0.15, FOLLOWER_Y - 0.2)
stack(-0.15, FOLLOWER_Y - 0.75, 0.15, FOLLOWER_Y - 0.2, 1, 3)
rect("m1", -0.08, FOLLOWER_Y - 0.5, 0.08, FOLLOWER_Y + 0.1)

# vss lines from the switch ties up to the core ring
for side in (1, -1):
    x1, x2 = sorted((side * VSS_LINE[0], side * VSS_LINE[1]))
    rect("m2", x1, SWITCH_BASE, x2, CORE_BOTTOM + RING)
    rect("m1", min(x1, -side * SWITCH_HALF), SWITCH_BASE, max(x2, -side * SWITCH_HALF), SWITCH_BASE + 0.6)
    stack(x1, SWITCH_BASE, x2, SWITCH_BASE + 0.6, 1, 2)
    ring_edge = sorted((side * (CORE_RING - RING), side * CORE_RING))
    rect("m2", min(x1, ring_edge[0]), CORE_BOTTOM, max(x2, ring_edge[1]), CORE_BOTTOM + RING)
    stack(ring_edge[0], CORE_BOTTOM, ring_edge[1], CORE_BOTTOM + RING, 1, 2)

# port and probe labels
label("vyp", "m3", centre(SIDE_LINES[1]), crossing["vyp"] - 2.0)
label("vyn", "m3", -centre(SIDE_LINES[1]), crossing["vyn"] - 2.0)
label("vxp", "m2", CELL_EDGE + 0.3, centre(vx_tracks["vxp"]))
label("vxn", "m2", -CELL_EDGE - 0.3, centre(vx_tracks["vxn"]))
label("outp", "m3", centre(INNER_STRAP), quad_top + RING + 1.0)
label("outn", "m3", -centre(INNER_STRAP), quad_top + RING + 1.0)
label("tail", "m3", centre(INNER_STRAP), centre(tail_buses[0]))
label("vgc", "m2", 0, PMOS_BASE + centre(SWITCH_TRACKS["vgc"]))
label("vbg", "m4", -VBG_X, FOLLOWER_Y)
label("iref", "m1", 0, SINK_Y - 0.325)
label("range", "m3", INPUTS["range"], NMOS_BASE + 1.0)
label("settle", "m3", INPUTS["settle"], NMOS_BASE + 1.0)
label("vdd", "m1", SWITCH_HALF - 0.3, TAP_TOP - 0.3)
label("vss", "m1", 0, quad_top + 0.6 + RING / 2)
label("gp", "m3", centre(GATE_LINE), CORE_BOTTOM - 2.0)
label("gn", "m3", -centre(GATE_LINE), CORE_BOTTOM - 2.0)
label("qp", "m3", centre(MIDDLE_STRAP), vy_top)
label("qn", "m3", centre(OUTER_STRAP), vy_top)

draw.write()
