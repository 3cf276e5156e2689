import os
import sys
from itertools import combinations

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import db, device, gate_contact, label, Mos, place, ptap, ntap, rect, shift, stack, via1_on_stripe  # noqa: E402
import draw  # noqa: E402

# device sizes in um, as in design/bias_gen.spice
REF_W, STACK_W, MIRROR_L = 40.0, 90.0, 1.0
REF_FINGERS, STACK_FINGERS = 8, 18
SHIFT_W, SHIFT_L, SHIFT_FINGERS = 40.0, 0.5, 8
REP_W, REP_L, REP_FINGERS = 4.0, 0.13, 2
CAS_W, CAS_L = 10.0, 0.5
REP_RES_W, REP_RES_L = 1.0, 11.0
GC_W, GC_L = 0.5, 58.0
CM_W, CM_L, CM_UNITS = 2.0, 4.0, 19
VBG_CAP, VGC_CAP, VCM_CAP = 36.0, 32.0, 36.0
SWITCH_L, INV_P_W, INV_N_W, OFF_IBIAS_W, OFF_VBG_W = 0.13, 1.0, 0.5, 1.0, 1.0
ON_GC_W, ON_GC_FINGERS = 10.0, 2

# resistor units: salblock 0.5 um apart, over the 0.42 um rule
GC_PITCH = GC_W + 0.9
CM_PITCH = CM_W + 0.9
CM_ROW = (CM_UNITS + 1) // 2 + 2

# block outline, rails and the lines along the edges
RAIL = 1.2
MIM_GAP = 1.8
VBG_X, VCM_Y = 2.6, RAIL + 0.6
VBG_LINE = (0.5, 1.3)
VGC_LINE = (1.6, 2.0)
# vgc and vbg leave the left edge level with the core's pins when the two blocks' bottoms align
VGC_PIN, VBG_PIN = 8.2, 23.2
# enable and enable_b climb from the bottom edge between the vcmref string and the icm line
ENABLE_LINE, ENABLE_B_LINE = (36.0, 36.4), (37.0, 37.4)

draw.begin("bias_gen")


def riser(x, y, high):
    stack(x - 0.2, y - 0.2, x + 0.2, y + 0.2, 1, high)


def gate_via(x1, x2, v):
    """gate strap over x1..x2 from v, its contact under a via1 pad; returns the pad's x"""
    middle = gate_contact(None, x1, x2, v)
    rect("m1", middle - 0.15, v + 0.05, middle + 0.15, v + 0.35)
    rect("via1", middle - 0.095, v + 0.105, middle + 0.095, v + 0.295)
    return middle


def mirror_pattern():
    """finger owners, 'r' for xp_ref and 's' for xp_stack: drain-sharing pairs, equal centroids, mirrored if it can be"""
    assert REF_FINGERS % 2 == 0, "a lone finger must belong to xp_stack"
    fingers = REF_FINGERS + STACK_FINGERS
    lone, slots = fingers % 2, fingers // 2

    def moments(pattern, owner):
        where = [i for i, c in enumerate(pattern) if c == owner]
        mean = sum(where) / len(where)
        return mean, sum((i - mean) ** 2 for i in where) / len(where)

    best = None
    for chosen in combinations(range(slots), REF_FINGERS // 2):
        pattern = "s" * lone + "".join("rr" if slot in chosen else "ss" for slot in range(slots))
        (ref_mean, ref_spread), (stack_mean, stack_spread) = moments(pattern, "r"), moments(pattern, "s")
        mirrored = pattern[lone:] == pattern[lone:][::-1]
        key = (round(abs(ref_mean - stack_mean), 6), not mirrored, round(abs(ref_spread - stack_spread), 6))
        if best is None or key < best[0]:
            best = (key, pattern)
    return best[1]


# pmos mirror: one row over the vdd rail, sources down to the rail, drains on stripes between pairs
PATTERN = mirror_pattern()
LONE = len(PATTERN) % 2
mirror = Mos("pmos", REF_W + STACK_W, MIRROR_L, len(PATTERN))
mirror_dummy = Mos("pmos", REF_W / REF_FINGERS, MIRROR_L)
FINGER = mirror.finger
MX, MY = 2.6, 1.6
MIRROR_DUMMIES = (MX - 0.21 - mirror_dummy.width, MX + mirror.width + 0.21)
WELL_RIGHT = MIRROR_DUMMIES[1] + mirror_dummy.width + 1.75
VCMREF_LINE = (WELL_RIGHT + 0.4, WELL_RIGHT + 1.0)
VCM_X = WELL_RIGHT + 2.4
VDD_LINE = (VCM_X + VCM_CAP + 1.2, VCM_X + VCM_CAP + 2.0)
WIDTH = VDD_LINE[1] + 0.8
VBG_TRACK = MY + FINGER / 2
GATE_V = FINGER + 0.15


def mirror_net(k):
    if k % 2 == LONE:
        return "vdd"
    return PATTERN[k]


place(mirror.cell, shift(MX, MY))
for k in range(len(PATTERN) + 1):
    x = MX + mirror.stripe(k)
    net = mirror_net(k)
    if net == "vdd":
        rect("m1", x - 0.08, RAIL, x + 0.08, MY + 0.1)
    elif net == "r":
        rect("m1", x - 0.08, MY + FINGER - 0.1, x + 0.08, MY + GATE_V + 0.15)
    else:
        via1_on_stripe(None, x, VBG_TRACK)
last_stack = max(k for k in range(len(PATTERN) + 1) if mirror_net(k) == "s")
rect("m2", VBG_LINE[0], VBG_TRACK - 0.15, MX + mirror.stripe(last_stack) + 0.15, VBG_TRACK + 0.15)
stack(VBG_LINE[0], VBG_TRACK - 0.2, VBG_LINE[1], VBG_TRACK + 0.2, 2, 3)

# gate strap across every active finger, contacted at each
rect("poly", MX + mirror.poly(0)[0], MY + GATE_V - 0.03, MX + mirror.poly(len(PATTERN) - 1)[1], MY + GATE_V + 0.35)
for i in range(len(PATTERN)):
    middle = MX + sum(mirror.poly(i)) / 2
    rect("cont", middle - 0.08, MY + GATE_V + 0.095, middle + 0.08, MY + GATE_V + 0.255)
GATE_BAR = (MY + GATE_V + 0.045, MY + GATE_V + 0.305)
rect("m1", MX + sum(mirror.poly(0)) / 2 - 0.13, GATE_BAR[0], MX + sum(mirror.poly(len(PATTERN) - 1)) / 2 + 0.13, GATE_BAR[1])
IBIAS_X = MX + mirror.width / 2
stack(IBIAS_X - 0.2, GATE_BAR[0], IBIAS_X + 0.2, GATE_BAR[0] + 0.4, 1, 3)
rect("m3", IBIAS_X - 0.2, 0, IBIAS_X + 0.2, GATE_BAR[0] + 0.4)

for x in MIRROR_DUMMIES:
    place(mirror_dummy.cell, shift(x, MY))
    gate_contact(None, x + mirror_dummy.poly(0)[0], x + mirror_dummy.poly(0)[1], MY + GATE_V)
    rect("m1", x + 0.07, RAIL, x + mirror_dummy.width - 0.07, MY + GATE_V + 0.255)

# vcmref string: two rows of vertical units over the same well, dummies tied to vdd at both ends
CM_X = MIRROR_DUMMIES[0] + 0.07 + (mirror_dummy.width - 0.14) / 2 - CM_W / 2
CM_ROWS = (MY + GATE_V + 1.45, MY + GATE_V + 1.45 + CM_L + 1.6)
cm_unit = device("rppd", w=f"{CM_W:g}u", l=f"{CM_L:g}u")
row_a = CM_UNITS // 2 + CM_UNITS % 2
CM_PLACES = {}
for k in range(1, CM_UNITS + 1):
    if k <= row_a:
        CM_PLACES[k] = (CM_ROW - 1 - k, 0)
    else:
        CM_PLACES[k] = (k - row_a, 1)


def cm_x(p):
    return CM_X + p * CM_PITCH


def cm_head(p, row, top):
    y = CM_ROWS[row] + (CM_L + 0.13 if top else -0.43)
    return cm_x(p) + 0.02, y, cm_x(p) + CM_W - 0.02, y + 0.3


for row in (0, 1):
    for p in range(CM_ROW):
        place(cm_unit, shift(cm_x(p), CM_ROWS[row]))

# dummies: each one a metal1 plate, joined to its neighbours and down to the mirror's dummy
used = set(CM_PLACES.values())
for row in (0, 1):
    for p in range(CM_ROW):
        if (p, row) not in used:
            rect("m1", cm_x(p) + 0.02, CM_ROWS[row] - 0.43, cm_x(p) + CM_W - 0.02, CM_ROWS[row] + CM_L + 0.43)
for p in (0, CM_ROW - 1):
    x1, x2 = cm_x(p) + 0.02, cm_x(p) + CM_W - 0.02
    rect("m1", x1, CM_ROWS[0] + CM_L, x2, CM_ROWS[1])
for row in (0, 1):
    for p in range(CM_ROW - 1):
        if (p, row) not in used and (p + 1, row) not in used:
            rect("m1", cm_x(p), CM_ROWS[row] - 0.43, cm_x(p + 1) + CM_W, CM_ROWS[row] - 0.13)
left_plate = MIRROR_DUMMIES[0] + 0.07, MIRROR_DUMMIES[0] + mirror_dummy.width - 0.07
rect("m1", left_plate[0], MY + GATE_V, left_plate[1], CM_ROWS[0])
VDD_X = cm_x(CM_ROW - 1) + CM_W / 2
stack(VDD_X - 0.3, 0.2, VDD_X + 0.3, 1.0, 2, 3)
rect("m3", VDD_X - 0.3, 0.2, VDD_X + 0.3, CM_ROWS[0] + 0.2)
stack(VDD_X - 0.3, CM_ROWS[0] - 0.4, VDD_X + 0.3, CM_ROWS[0] + 0.2, 1, 3)

# series joints: unit k and k + 1 share a head, alternately top and bottom
for k in range(CM_UNITS):
    if k == 0:
        p, row = CM_PLACES[1]
        neighbour, top = (p + 1, row), False
    else:
        (p, row), neighbour = CM_PLACES[k], CM_PLACES[k + 1]
        top = k % 2 == 1
    if row != neighbour[1]:
        x = cm_x(p) + CM_W / 2
        for r in (0, 1):
            via1_on_stripe(None, x, CM_ROWS[r] - 0.28)
        rect("m2", x - 0.15, CM_ROWS[0] - 0.43, x + 0.15, CM_ROWS[1] - 0.13)
        continue
    a, b = cm_head(p, row, top), cm_head(neighbour[0], row, top)
    rect("m1", min(a[0], b[0]), a[1], max(a[2], b[2]), a[3])
end_p, end_row = CM_PLACES[CM_UNITS]
end_top = CM_UNITS % 2 == 1
head = cm_head(end_p, end_row, end_top)
VCMREF_Y = (head[1] + head[3]) / 2
via1_on_stripe(None, (head[0] + head[2]) / 2, VCMREF_Y)
rect("m2", (head[0] + head[2]) / 2 - 0.15, head[1], VCMREF_LINE[1], head[3])
stack(VCMREF_LINE[0], head[1] - 0.05, VCMREF_LINE[1], head[3] + 0.05, 2, 3)

# well and its tie along the vdd rail
WELL_TOP = CM_ROWS[1] + CM_L + 1.0
rect("nwell", 0.1, 0, WELL_RIGHT, WELL_TOP)
ntap(0.4, 0.3, WELL_RIGHT - 0.4, 0.9)
rect("m1", 0, 0, WIDTH, RAIL)
rect("m2", 0, 0, WIDTH, RAIL)
stack(0.2, 0.3, WIDTH - 0.2, 0.9, 1, 2)

# nmos row over a substrate tie: dummy, xm_shift, xm_rep, dummy, then xr_rep and xm_cas
TIE = (WELL_TOP + 0.9, WELL_TOP + 1.5)
NY = TIE[1] + 0.9
shifter = Mos("nmos", SHIFT_W, SHIFT_L, SHIFT_FINGERS)
shift_dummy = Mos("nmos", SHIFT_W / SHIFT_FINGERS, SHIFT_L)
replica = Mos("nmos", REP_W, REP_L, REP_FINGERS)
replica_dummy = Mos("nmos", REP_W / REP_FINGERS, REP_L)
cascode = Mos("nmos", CAS_W, CAS_L)
SX = 3.4
RX = SX + shifter.width + 1.0
ROW_DUMMIES = (SX - 0.21 - shift_dummy.width, RX + replica.width + 0.21)
XR = ROW_DUMMIES[1] + replica_dummy.width + 0.9
# vss climbs between the top capacitors, so the cascode keeps its icm drop clear of the line's foot
VSS_LINE = (VBG_X + VBG_CAP + 0.6 + 0.6, VBG_X + VBG_CAP + 0.6 + 1.2)
CX = min(WELL_RIGHT - 2.8, VSS_LINE[0] - 1.0)
SHIFT_TOP = NY + shifter.finger
GAP_LINE = SX + shifter.width + 0.5

ptap(1.6, TIE[0], WELL_RIGHT - 0.2, TIE[1] - 0.2)
rect("m1", 1.6, TIE[0], WELL_RIGHT - 0.2, TIE[1])

place(shifter.cell, shift(SX, NY))
place(replica.cell, shift(RX, NY))
REP_DRAIN = NY + 0.5
for k in range(SHIFT_FINGERS + 1):
    x = SX + shifter.stripe(k)
    if k % 2:
        rect("m1", x - 0.08, SHIFT_TOP - 0.1, x + 0.08, SHIFT_TOP + 0.3)
    else:
        via1_on_stripe(None, x, REP_DRAIN)
for k in range(REP_FINGERS + 1):
    x = RX + replica.stripe(k)
    if k % 2:
        via1_on_stripe(None, x, REP_DRAIN)
    else:
        rect("m1", x - 0.08, NY - 0.6, x + 0.08, NY + 0.1)
rect("m2", SX, REP_DRAIN - 0.15, RX + replica.stripe(REP_FINGERS - 1) + 0.15, REP_DRAIN + 0.15)

# gates: xm_shift's strap on top, joined to its vbg drains; xm_rep's strap joined to it down the gap
rect("poly", SX + shifter.poly(0)[0], SHIFT_TOP + 0.12, SX + shifter.poly(SHIFT_FINGERS - 1)[1], SHIFT_TOP + 0.5)
for i in range(SHIFT_FINGERS):
    middle = SX + sum(shifter.poly(i)) / 2
    rect("cont", middle - 0.08, SHIFT_TOP + 0.245, middle + 0.08, SHIFT_TOP + 0.405)
SHIFT_BAR = (SHIFT_TOP + 0.195, SHIFT_TOP + 0.455)
rect("m1", SX + sum(shifter.poly(0)) / 2 - 0.2, SHIFT_BAR[0], GAP_LINE + 0.1, SHIFT_BAR[1])
REP_TOP = NY + replica.finger
rep_gate = gate_contact(None, RX + replica.poly(0)[0], RX + replica.poly(REP_FINGERS - 1)[1], REP_TOP + 0.15)
rect("m1", GAP_LINE - 0.1, REP_TOP + 0.245, rep_gate + 0.13, REP_TOP + 0.405)
rect("m1", GAP_LINE - 0.1, REP_TOP + 0.245, GAP_LINE + 0.1, SHIFT_BAR[1])

# rep: sources to a bar under xm_rep, over in metal3 to the far head of xr_rep
rect("m1", RX + replica.stripe(0) - 0.08, NY - 0.6, RX + replica.stripe(REP_FINGERS) + 0.08, NY - 0.3)
REP_X = RX + replica.width / 2
stack(REP_X - 0.2, NY - 0.65, REP_X + 0.2, NY - 0.25, 1, 3)
rep_res = device("rppd", w=f"{REP_RES_W:g}u", l=f"{REP_RES_L:g}u")
REP_RES_Y = TIE[1] + 0.8
place(rep_res, shift(XR, REP_RES_Y))
rect("m1", XR + 0.02, TIE[0], XR + REP_RES_W - 0.02, REP_RES_Y - 0.13)
rep_head = REP_RES_Y + REP_RES_L + 0.28
line = XR + REP_RES_W + 0.4
rect("m3", REP_X - 0.2, NY - 0.65, line + 0.2, NY - 0.25)
rect("m3", line - 0.2, NY - 0.65, line + 0.2, rep_head + 0.2)
rect("m3", XR + REP_RES_W / 2 - 0.2, rep_head - 0.2, line + 0.2, rep_head + 0.2)
riser(XR + REP_RES_W / 2, rep_head, 3)

# row dummies tied to the substrate tie
for dummy, x in ((shift_dummy, ROW_DUMMIES[0]), (replica_dummy, ROW_DUMMIES[1])):
    place(dummy.cell, shift(x, NY))
    widen = 0.085 if dummy.l < 0.3 else 0
    gate_contact(None, x + dummy.poly(0)[0] - widen, x + dummy.poly(0)[1] + widen, NY + dummy.finger + 0.15)
    rect("m1", x + 0.07, TIE[0], x + dummy.width - 0.07, NY + dummy.finger + 0.405)

# cascode: gate from the vbg line above, drain to vcmref, source down to the edge as icm
place(cascode.cell, shift(CX, NY))
CAS_TOP = NY + cascode.finger
cas_gate = gate_contact(None, CX + cascode.poly(0)[0], CX + cascode.poly(0)[1], CAS_TOP + 0.15)
rect("m1", cas_gate - 0.15, CAS_TOP + 0.18, cas_gate + 0.15, CAS_TOP + 0.49)
rect("via1", cas_gate - 0.095, CAS_TOP + 0.24, cas_gate + 0.095, CAS_TOP + 0.43)
VBG_BUS = (SHIFT_BAR[0] - 0.05, SHIFT_BAR[1] + 0.05)
rect("m2", VBG_LINE[0], VBG_BUS[0], cas_gate + 0.15, VBG_BUS[1])
rect("m2", cas_gate - 0.15, VBG_BUS[0], cas_gate + 0.15, CAS_TOP + 0.48)
stack(VBG_LINE[0], VBG_BUS[0], VBG_LINE[1], VBG_BUS[1], 2, 3)
for i in (0, SHIFT_FINGERS // 2, SHIFT_FINGERS - 1):
    middle = SX + sum(shifter.poly(i)) / 2
    rect("via1", middle - 0.095, sum(SHIFT_BAR) / 2 - 0.095, middle + 0.095, sum(SHIFT_BAR) / 2 + 0.095)
drain = CX + cascode.stripe(1)
via1_on_stripe(None, drain, NY + 1.0)
rect("m2", drain - 0.15, NY + 0.85, VCMREF_LINE[1], NY + 1.15)
stack(VCMREF_LINE[0], NY + 0.8, VCMREF_LINE[1], NY + 1.2, 2, 3)
ICM_X = CX + cascode.stripe(0)
via1_on_stripe(None, ICM_X, NY + 0.4)
rect("m2", ICM_X - 0.2, NY + 0.2, ICM_X + 0.2, NY + 0.6)
rect("via2", ICM_X - 0.095, NY + 0.305, ICM_X + 0.095, NY + 0.495)
rect("m3", ICM_X - 0.2, 0, ICM_X + 0.2, NY + 0.6)
rect("m3", VCMREF_LINE[0], 0, VCMREF_LINE[1], NY + 1.2)

# enable: inverter pmos and the ibias switch in the well right of the icm line, on one gate strap
off_ibias = Mos("pmos", OFF_IBIAS_W, SWITCH_L)
inv_p = Mos("pmos", INV_P_W, SWITCH_L)
PY = GATE_BAR[1] + 0.95
OX = ICM_X + 0.45
IX = OX + off_ibias.width + 0.79
place(off_ibias.cell, shift(OX, PY))
place(inv_p.cell, shift(IX, PY))
rect("m1", OX + off_ibias.stripe(1) - 0.08, GATE_BAR[1] - 0.15, IX + inv_p.stripe(0) + 0.08, GATE_BAR[1] + 0.25)
for x in (OX + off_ibias.stripe(1), IX + inv_p.stripe(0)):
    rect("m1", x - 0.08, GATE_BAR[1], x + 0.08, PY + 0.1)
bar_end = MX + sum(mirror.poly(len(PATTERN) - 1)) / 2 + 0.13
x = OX + off_ibias.stripe(0)
rect("m1", bar_end - 0.16, GATE_BAR[0] + 0.1, bar_end, PY - 0.2)
rect("m1", bar_end - 0.16, PY - 0.5, x + 0.08, PY - 0.2)
rect("m1", x - 0.08, PY - 0.5, x + 0.08, PY + 0.1)
gates = [(x + switch.poly(0)[0], x + switch.poly(0)[1]) for x, switch in ((OX, off_ibias), (IX, inv_p))]
end = PY + OFF_IBIAS_W
for x1, x2 in gates:
    rect("poly", x1, end, x2, end + 0.3)
x = gate_via(gates[0][0] - 0.085, gates[1][1] + 0.085, end + 0.2)
rect("m2", ENABLE_LINE[0], end + 0.25, x + 0.15, end + 0.55)
stack(ENABLE_LINE[0], end + 0.2, ENABLE_LINE[1], end + 0.6, 2, 3)
drain = IX + inv_p.stripe(1)
via1_on_stripe(None, drain, PY + 0.5)
rect("m2", ENABLE_B_LINE[0], PY + 0.35, drain + 0.105, PY + 0.65)
stack(ENABLE_B_LINE[0], PY + 0.3, ENABLE_B_LINE[1], PY + 0.7, 2, 3)

# inverter nmos and the vbg switch over the tie, sources down to it
inv_n = Mos("nmos", INV_N_W, SWITCH_L)
off_vbg = Mos("nmos", OFF_VBG_W, SWITCH_L)
INV_N = (ENABLE_LINE[0] - 1.8, TIE[1] + 0.7)
OFF_VBG = (INV_N[0] - 3.2, VBG_BUS[0] - 1.75)
for switch, (x, y) in ((inv_n, INV_N), (off_vbg, OFF_VBG)):
    place(switch.cell, shift(x, y))
    rect("m1", x + switch.stripe(0) - 0.08, TIE[1] - 0.1, x + switch.stripe(0) + 0.08, y + 0.1)
x, y = INV_N
drain = x + inv_n.stripe(1)
via1_on_stripe(None, drain, y + INV_N_W / 2)
rect("m2", drain - 0.105, y + INV_N_W / 2 - 0.15, ENABLE_B_LINE[1], y + INV_N_W / 2 + 0.15)
stack(ENABLE_B_LINE[0], y + INV_N_W / 2 - 0.2, ENABLE_B_LINE[1], y + INV_N_W / 2 + 0.2, 2, 3)
gate = x + inv_n.poly(0)[0], x + inv_n.poly(0)[1]
end = y + INV_N_W
rect("poly", gate[0], end, gate[1], end + 0.3)
x = gate_via(gate[0] - 0.085, gate[1] + 0.085, end + 0.2)
rect("m2", x - 0.15, end + 0.25, ENABLE_LINE[1], end + 0.55)
stack(ENABLE_LINE[0], end + 0.2, ENABLE_LINE[1], end + 0.6, 2, 3)
ENABLE_TOP = end + 0.6
# the vbg switch's drain rises to the vbg bus, so its gate is contacted below and to the right
x, y = OFF_VBG
drain = x + off_vbg.stripe(1)
rect("m1", drain - 0.08, y + OFF_VBG_W - 0.1, drain + 0.08, sum(VBG_BUS) / 2)
via1_on_stripe(None, drain, sum(VBG_BUS) / 2)
gate = x + off_vbg.poly(0)[0], x + off_vbg.poly(0)[1]
rect("poly", gate[0], y - 0.3, gate[1], y)
rect("poly", gate[0], y - 0.6, x + off_vbg.width + 0.34, y - 0.22)
pad = x + off_vbg.width + 0.09
rect("cont", pad - 0.08, y - 0.49, pad + 0.08, y - 0.33)
rect("m1", pad - 0.15, y - 0.56, pad + 0.15, y - 0.26)
rect("via1", pad - 0.095, y - 0.505, pad + 0.095, y - 0.315)
rect("m2", pad - 0.15, y - 0.56, ENABLE_B_LINE[1], y - 0.26)
stack(ENABLE_B_LINE[0], y - 0.61, ENABLE_B_LINE[1], y - 0.21, 2, 3)

# vss from the tie up between the top capacitors to the top rail
stack(VSS_LINE[0], TIE[0], VSS_LINE[1], TIE[1], 1, 4)

# vgc divider: horizontal units, dummy, r1 to r4, dummy; vgc and gc2 at the left heads
GC_X = 2.8
GC_Y = max(VCM_Y + VCM_CAP + 0.6, rep_head + 0.6) + 0.6
gc_unit = device("rppd", w=f"{GC_W:g}u", l=f"{GC_L:g}u")
GC_ROWS = [GC_Y + j * GC_PITCH for j in range(6)]
for y in GC_ROWS:
    place(gc_unit, db.DTrans(db.DTrans.R90, db.DVector(GC_X + GC_L, y)))


def gc_head(j, right):
    x = GC_X + GC_L + 0.13 if right else GC_X - 0.43
    return x, GC_ROWS[j] + 0.02, x + 0.3, GC_ROWS[j] + GC_W - 0.02


JOINTS = {False: [(1, 2), (3, 4)], True: [(0, 1), (2, 3), (4, 5)]}
for right, pairs in JOINTS.items():
    for a, b in pairs:
        x1, y1, x2, _ = gc_head(a, right)
        rect("m1", x1, y1, x2, gc_head(b, right)[3])
for j in (0, 5):
    for right in (False, True):
        x1, y1, x2, y2 = gc_head(j, right)
        rect("via1", (x1 + x2) / 2 - 0.095, (y1 + y2) / 2 - 0.095, (x1 + x2) / 2 + 0.095, (y1 + y2) / 2 + 0.095)
    rect("m2", gc_head(j, False)[0], GC_ROWS[j] + 0.05, gc_head(j, True)[2], GC_ROWS[j] + GC_W - 0.05)

# enable and enable_b lines, enable_b on under the divider to xon_gc
ENABLE_B_Y = GC_Y - 0.9
rect("m3", ENABLE_LINE[0], 0, ENABLE_LINE[1], ENABLE_TOP)
rect("m3", ENABLE_B_LINE[0], 0, ENABLE_B_LINE[1], ENABLE_B_Y + 0.2)
stack(ENABLE_B_LINE[0], ENABLE_B_Y - 0.2, ENABLE_B_LINE[1], ENABLE_B_Y + 0.2, 2, 3)

# vgc: from the r1-r2 joint down the left edge to its pin, and along the band to xc_vgc
VGC_Y = GC_ROWS[1] + GC_PITCH / 2 + GC_W / 2
head_x = gc_head(1, False)[0]
rect("m1", VGC_LINE[0], VGC_Y - 0.2, head_x + 0.3, VGC_Y + 0.2)
rect("via1", VGC_LINE[0] + 0.105, VGC_Y - 0.095, VGC_LINE[0] + 0.295, VGC_Y + 0.095)
CAP_Y = GC_ROWS[5] + GC_W + 2.6
VGC_TAP = (CAP_Y - 1.92, CAP_Y - 1.3)
stack(VGC_LINE[0], VGC_Y - 0.2, VGC_LINE[1], VGC_Y + 0.2, 2, 4)
rect("m4", VGC_LINE[0], VGC_PIN - 0.2, VGC_LINE[1], VGC_Y + 0.2)
stack(VGC_LINE[0], VGC_PIN - 0.2, VGC_LINE[1], VGC_PIN + 0.2, 2, 4)
rect("m2", 0, VGC_PIN - 0.2, VGC_LINE[1], VGC_PIN + 0.2)
rect("m2", VGC_LINE[0], VGC_Y - 0.2, VGC_LINE[1], VGC_TAP[1])
VGC_X = VBG_X + VBG_CAP + 0.6 + MIM_GAP + 0.6
rect("m2", VGC_LINE[0], VGC_TAP[0], VGC_X + 1.6, VGC_TAP[1])
stack(VGC_X + 0.98, VGC_TAP[0], VGC_X + 1.6, VGC_TAP[1], 2, 6)
rect("tm1", VGC_X + 0.4, VGC_TAP[0] - 0.45, VGC_X + 2.2, CAP_Y + 1.2)

# vdd to r1 through xon_gc beside the right heads, and vss from r4; r4 reaches vss through the bottom plate of
# xc_vgc, tied to the rail above
on_gc = Mos("pmos", ON_GC_W, SWITCH_L, ON_GC_FINGERS)
x1, y1, x2, y2 = gc_head(1, True)
GC_TOP = (y1 + y2) / 2
riser((x1 + x2) / 2, GC_TOP, 2)
ON_X, ON_Y = x2 + 2.4, GC_TOP - 0.05
place(on_gc.cell, shift(ON_X, ON_Y))
drain = ON_X + on_gc.stripe(1)
via1_on_stripe(None, drain, GC_TOP + 0.1)
rect("m2", (x1 + x2) / 2 - 0.2, GC_TOP - 0.2, drain + 0.15, GC_TOP + 0.25)
TAP = (ON_Y - 1.7, ON_Y - 1.1)
for k in (0, 2):
    x = ON_X + on_gc.stripe(k)
    rect("m1", x - 0.08, TAP[1] - 0.1, x + 0.08, ON_Y + 0.1)
rect("m1", ON_X + on_gc.stripe(0) - 0.08, TAP[1] - 0.1, ON_X + on_gc.stripe(2) + 0.08, TAP[1] + 0.4)
ntap(ON_X - 0.2, TAP[0], ON_X + on_gc.width + 0.8, TAP[1])
rect("nwell", ON_X - 0.6, TAP[0] - 0.4, ON_X + on_gc.width + 1.2, ON_Y + ON_GC_W / ON_GC_FINGERS + 0.31)
stack(ON_X + on_gc.width + 0.2, TAP[0], ON_X + on_gc.width + 0.8, TAP[1], 1, 3)
rect("m3", ON_X + on_gc.width + 0.2, TAP[0], VDD_LINE[1], TAP[1])
VDD_TOP = TAP[1]
end = ON_Y + ON_GC_W / ON_GC_FINGERS
for k in range(ON_GC_FINGERS):
    x1, x2 = ON_X + on_gc.poly(k)[0], ON_X + on_gc.poly(k)[1]
    rect("poly", x1, end, x2, end + 0.3)
x = gate_via(ON_X + on_gc.poly(0)[0], ON_X + on_gc.poly(ON_GC_FINGERS - 1)[1], end + 0.2)
ENABLE_B_X = ON_X + on_gc.width + 1.6
rect("m2", ENABLE_B_LINE[0], ENABLE_B_Y - 0.15, ENABLE_B_X + 0.15, ENABLE_B_Y + 0.15)
rect("m2", x - 0.15, end + 0.25, ENABLE_B_X + 0.15, end + 0.55)
rect("m2", ENABLE_B_X - 0.15, ENABLE_B_Y - 0.15, ENABLE_B_X + 0.15, end + 0.55)
x1, y1, x2, y2 = gc_head(4, True)
riser((x1 + x2) / 2, (y1 + y2) / 2, 5)
rect("m5", (x1 + x2) / 2 - 0.2, (y1 + y2) / 2, (x1 + x2) / 2 + 0.2, CAP_Y)

# capacitors: xc_vbg and xc_vgc on top under the vss rail, xc_vcm beside the well over the vdd rail
TOP = CAP_Y + VBG_CAP + 0.6 + 0.6
HEIGHT = TOP + RAIL
place(device("cmim", w=f"{VBG_CAP:g}u", l=f"{VBG_CAP:g}u"), shift(VBG_X, CAP_Y))
place(device("cmim", w=f"{VGC_CAP:g}u", l=f"{VGC_CAP:g}u"), shift(VGC_X, CAP_Y))
place(device("cmim", w=f"{VCM_CAP:g}u", l=f"{VCM_CAP:g}u"), shift(VCM_X, VCM_Y))
for x, size in ((VBG_X, VBG_CAP), (VGC_X, VGC_CAP)):
    middle = x + size / 2
    rect("m5", middle - 2.5, CAP_Y + size, middle + 2.5, HEIGHT)
    stack(middle - 2.5, TOP + 0.1, middle + 2.5, HEIGHT - 0.1, 2, 5)

# top plates: vbg to the left line, vdd to the right line; xc_vcm's bottom plate to the vcmref line
VBG_TAP = CAP_Y + VBG_CAP / 2
stack(VBG_LINE[0], VBG_TAP - 0.31, VBG_LINE[1], VBG_TAP + 0.31, 3, 6)
rect("tm1", VBG_LINE[0] - 0.3, VBG_TAP - 1.0, VBG_X + 1.5, VBG_TAP + 1.0)
rect("m3", VBG_LINE[0], VBG_TRACK - 0.2, VBG_LINE[1], VBG_TAP + 0.31)
rect("m3", 0, VBG_PIN - 0.4, VBG_LINE[1], VBG_PIN + 0.4)
VCM_TAP = VCM_Y + VCM_CAP / 2
stack(VDD_LINE[0] + 0.09, VCM_TAP - 0.31, VDD_LINE[1] - 0.09, VCM_TAP + 0.31, 3, 6)
rect("tm1", VCM_X + VCM_CAP - 1.5, VCM_TAP - 1.0, VDD_LINE[1] + 0.35, VCM_TAP + 1.0)
stack(VDD_LINE[0], 0.2, VDD_LINE[1], 1.0, 2, 3)
rect("m3", VDD_LINE[0], 0.2, VDD_LINE[1], VDD_TOP)
rect("m5", VCMREF_LINE[0], TIE[0] - 0.3, VCM_X, TIE[1] - 0.3)
stack(VCMREF_LINE[0], TIE[0] - 0.3, VCMREF_LINE[1], TIE[1] - 0.3, 3, 5)

# vss rail on top, with the tie's line
rect("m4", VSS_LINE[0], TIE[0], VSS_LINE[1], HEIGHT)
stack(VSS_LINE[0], TOP + 0.1, VSS_LINE[1], HEIGHT - 0.1, 2, 4)
ptap(0.4, TOP + 0.3, WIDTH - 0.4, HEIGHT - 0.3)
rect("m1", 0, TOP, WIDTH, HEIGHT)
rect("m2", 0, TOP, WIDTH, HEIGHT)
stack(0.2, TOP + 0.3, WIDTH - 0.2, HEIGHT - 0.3, 1, 2)

# ports
label("vdd", "m2", WIDTH / 2, RAIL / 2)
label("vss", "m2", WIDTH / 2, TOP + RAIL / 2)
label("ibias", "m3", IBIAS_X, 0.3)
label("icm", "m3", ICM_X, 0.3)
label("vcmref", "m3", sum(VCMREF_LINE) / 2, 0.3)
label("vbg", "m3", 0.3, VBG_PIN)
label("vgc", "m2", 0.3, VGC_PIN)
label("enable", "m3", sum(ENABLE_LINE) / 2, 0.3)
label("enable_b", "m3", sum(ENABLE_B_LINE) / 2, 0.3)

draw.write()
