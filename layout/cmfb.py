import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import centre, db, device, gate_contact, label, Mos, place, ptap, ntap, rect, shift, stack  # noqa: E402
import draw  # noqa: E402

# device sizes in um, as in design/cmfb.spice
SENSE_W, SENSE_L, SENSE_BENDS = 0.5, 10.0, 7
FEED_CAP = 2.6
COMP_CAP = 10.0
INPUT_W, INPUT_L, INPUT_FINGERS = 3.0, 2.0, 2
MIRROR_W, MIRROR_L, MIRROR_FINGERS = 16.0, 1.0, 2
OFF_W, OFF_L = 0.5, 0.13

WIDTH = 25.4
RAIL = 0.6
TOP = 24.4
VDD_RAIL = (TOP - 0.3 - RAIL, TOP - 0.3)

# ota: each pair in one four-finger pcell, a b b a with the sources shared, a separate dummy at each end
# input stripes left to right: vbleed, ota_tail, diode, ota_tail, vbleed (xm2 outside, xm1 inside)
# mirror stripes left to right: vbleed, vdd, diode, vdd, vbleed (xm4 outside, xm3 inside)
pair = Mos("nmos", 2 * INPUT_W, INPUT_L, 2 * INPUT_FINGERS)
mirror = Mos("pmos", 2 * MIRROR_W, MIRROR_L, 2 * MIRROR_FINGERS)
pair_dummy = Mos("nmos", pair.finger, INPUT_L)
mirror_dummy = Mos("pmos", mirror.finger, MIRROR_L)
PAIR_X = 3.5
PAIR_Y = 2.9
# the mirror sits centred over the first tail stripe, as centred on the pair its right dummy would reach xrs_p
MIRROR_X = PAIR_X + pair.stripe(1) - mirror.stripe(2)
MIRROR_Y = 6.2
TAIL_TRACK = (0.85, 1.15)
VCMREF_TRACK = (1.55, 1.85)
SENSE_TRACK = (2.1, 2.4)
DIODE_JOG = (4.8, 5.1)
VBLEED_BAR = (5.3, 5.6)

# compensation cap over the mirror, its lower plate on vdd shields the mirror from vbleed
COMP_X = MIRROR_X + mirror.stripe(2) - COMP_CAP / 2
COMP_Y = 12.1
VBLEED_X = (COMP_X + 0.56, COMP_X + 1.16)

# sense network: xrs_p mirrored beside xrs_n, outp and outn heads together at the axis, sense heads outside
SENSE_Y = 7.2
SENSE_SPAN = 5.26
AXIS = 18.5
FEED_Y = 2.6
TIE = (AXIS + 4.86, AXIS + 6.5)

draw.begin("cmfb")

# input pair: drains up, gates contacted below, sources down to the tail track
place(pair.cell, shift(PAIR_X, PAIR_Y))
below = shift(0, PAIR_Y, flip_y=True)
vcmref_pads = [gate_contact(below, PAIR_X + pair.poly(j)[0], PAIR_X + pair.poly(j)[1], 0.15) for j in (0, 3)]
sense_pad = gate_contact(below, PAIR_X + pair.poly(1)[0], PAIR_X + pair.poly(2)[1], 0.15)
tail_x = PAIR_X + pair.stripe(1)
for k in (1, 3):
    x = PAIR_X + pair.stripe(k)
    rect("m1", x - 0.08, TAIL_TRACK[0], x + 0.08, PAIR_Y + 0.1)
rect("m1", tail_x - 0.08, TAIL_TRACK[0], PAIR_X + pair.stripe(3) + 0.08, TAIL_TRACK[1])
for x in vcmref_pads:
    rect("m1", x - 0.13, VCMREF_TRACK[0], x + 0.13, PAIR_Y - 0.245)
    stack(x - 0.2, VCMREF_TRACK[0], x + 0.2, VCMREF_TRACK[1], 1, 2)
rect("m2", vcmref_pads[0] - 0.2, VCMREF_TRACK[0], vcmref_pads[1] + 0.2, VCMREF_TRACK[1])
rect("m1", sense_pad - 0.13, SENSE_TRACK[0], sense_pad + 0.13, PAIR_Y - 0.245)
stack(sense_pad - 0.2, SENSE_TRACK[0], sense_pad + 0.2, SENSE_TRACK[1], 1, 2)
for k in (0, 2, 4):
    x = PAIR_X + pair.stripe(k)
    rect("m1", x - 0.08, PAIR_Y + pair.finger - 0.1, x + 0.08, DIODE_JOG[1] if k == 2 else VBLEED_BAR[1])
for x in (PAIR_X - 0.21 - pair_dummy.width, PAIR_X + pair.width + 0.21):
    place(pair_dummy.cell, shift(x, PAIR_Y))
    gate_contact(below, x + pair_dummy.poly(0)[0], x + pair_dummy.poly(0)[1], 0.15)
    rect("m1", x + 0.07, RAIL - 0.1, x + pair_dummy.width - 0.07, PAIR_Y + pair.finger)

# mirror: sources up to the rail, gates strapped below and tied to the diode stripe
place(mirror.cell, shift(MIRROR_X, MIRROR_Y))
middle = gate_contact(shift(0, MIRROR_Y, flip_y=True), MIRROR_X + mirror.poly(0)[0], MIRROR_X + mirror.poly(3)[1], 0.15)
rect("m1", middle - 0.08, MIRROR_Y - 0.3, middle + 0.08, MIRROR_Y + 0.1)
for k in (1, 3):
    x = MIRROR_X + mirror.stripe(k)
    rect("m1", x - 0.08, MIRROR_Y + mirror.finger - 0.1, x + 0.08, VDD_RAIL[0] + 0.1)
for k in (0, 4):
    x = MIRROR_X + mirror.stripe(k)
    rect("m1", x - 0.08, VBLEED_BAR[0], x + 0.08, MIRROR_Y + 0.1)
for x in (MIRROR_X - 0.21 - mirror_dummy.width, MIRROR_X + mirror.width + 0.21):
    place(mirror_dummy.cell, shift(x, MIRROR_Y))
    gate_contact(None, x + mirror_dummy.poly(0)[0], x + mirror_dummy.poly(0)[1], MIRROR_Y + mirror.finger + 0.15)
    rect("m1", x + 0.07, MIRROR_Y, x + mirror_dummy.width - 0.07, VDD_RAIL[0] + 0.1)

# off switch over the mirror's left vbleed stripe, source to the next vdd stripe, gate out to the left edge
switch = Mos("pmos", OFF_W, OFF_L)
OFF_Y = MIRROR_Y + mirror.finger + 0.95
x0 = MIRROR_X
place(switch.cell, shift(x0, OFF_Y))
rect("m1", x0 + switch.stripe(0) - 0.08, OFF_Y - 1.05, x0 + switch.stripe(0) + 0.08, OFF_Y + 0.1)
rect("m1", x0 + switch.stripe(1) - 0.08, OFF_Y + 0.05, MIRROR_X + mirror.stripe(1) + 0.08, OFF_Y + 0.35)
gate = x0 + switch.poly(0)[0], x0 + switch.poly(0)[1]
end = OFF_Y + OFF_W
rect("poly", gate[0], end, gate[1], end + 0.3)
enable_x = gate_contact(None, gate[0] - 0.085, gate[1] + 0.085, end + 0.2)
ENABLE_Y = end + 0.4
rect("m1", enable_x - 0.15, ENABLE_Y - 0.15, enable_x + 0.15, ENABLE_Y + 0.15)
rect("via1", enable_x - 0.095, ENABLE_Y - 0.095, enable_x + 0.095, ENABLE_Y + 0.095)
rect("m2", 0, ENABLE_Y - 0.15, enable_x + 0.15, ENABLE_Y + 0.15)

# diode: from the pair's middle stripe over to the mirror's gate
diode_x = PAIR_X + pair.stripe(2)
rect("m1", middle - 0.13, DIODE_JOG[0], diode_x + 0.08, DIODE_JOG[1])
rect("m1", middle - 0.13, DIODE_JOG[0], middle + 0.13, MIRROR_Y - 0.245)

# vbleed: outer stripes joined in metal1 on each side, and across the diode in metal2 out to the port line
left = (MIRROR_X + mirror.stripe(0), PAIR_X + pair.stripe(0))
right = (MIRROR_X + mirror.stripe(4), PAIR_X + pair.stripe(4))
for x1, x2 in (left, right):
    rect("m1", x1 - 0.105, VBLEED_BAR[0], x2 + 0.08, VBLEED_BAR[1])
    stack(x1 - 0.105, VBLEED_BAR[0], x1 + 0.105, VBLEED_BAR[1], 1, 2)
rect("m2", VBLEED_X[0], VBLEED_BAR[0], right[0] + 0.105, VBLEED_BAR[1])
stack(VBLEED_X[0], VBLEED_BAR[0], VBLEED_X[1], VBLEED_BAR[1], 2, 3)

# compensation cap: vbleed plate out below to the drop, vdd plate up into the rail
place(device("cmim", w=f"{COMP_CAP:g}u", l=f"{COMP_CAP:g}u"), shift(COMP_X, COMP_Y))
rect("tm1", COMP_X + 0.04, COMP_Y - 3.0, COMP_X + 1.68, COMP_Y + 1.0)
stack(COMP_X + 0.04, COMP_Y - 3.0, COMP_X + 1.68, COMP_Y - 1.36, 3, 6)
rect("m3", VBLEED_X[0], 0, VBLEED_X[1], COMP_Y - 1.36)
plate_x = COMP_X + COMP_CAP / 2 + 2.0
rect("m5", plate_x, COMP_Y + COMP_CAP, plate_x + 1.26, VDD_RAIL[1])
stack(plate_x, VDD_RAIL[0], plate_x + 1.26, VDD_RAIL[1], 2, 5)

# ota_tail and vcmref down to the bottom edge, sense out to the tie left of the caps
stack(tail_x - 0.2, TAIL_TRACK[0], tail_x + 0.2, TAIL_TRACK[1] + 0.15, 1, 3)
rect("m3", tail_x - 0.2, 0, tail_x + 0.2, TAIL_TRACK[1] + 0.15)
stack(vcmref_pads[0] - 0.2, VCMREF_TRACK[0], vcmref_pads[0] + 0.2, VCMREF_TRACK[1], 2, 3)
rect("m3", vcmref_pads[0] - 0.2, 0, vcmref_pads[0] + 0.2, VCMREF_TRACK[1])
tie_x = 2 * AXIS - centre(TIE)
rect("m2", sense_pad - 0.2, SENSE_TRACK[0], tie_x + 0.3, SENSE_TRACK[1])
rect("m2", tie_x - 0.3, SENSE_TRACK[0], tie_x + 0.3, FEED_Y + 0.48)

# sense network, drawn for xrs_n and xcf_n right of the axis and mirrored for xrs_p and xcf_p
resistor = device("rppd", w=f"{SENSE_W:g}u", l=f"{SENSE_L:g}u", b=SENSE_BENDS)
cap = device("cmim", w=f"{FEED_CAP:g}u", l=f"{FEED_CAP:g}u")
rect("tm1", 2 * AXIS - TIE[1], FEED_Y + 0.48, TIE[1], FEED_Y + 2.12)
for half, net in ((shift(2 * AXIS, 0, flip_x=True), "outp"), (shift(0, 0), "outn")):
    place(resistor, half * shift(AXIS + 0.5, SENSE_Y))
    place(cap, half * shift(AXIS + 1.1, FEED_Y))

    # sense: outer head down to a tie beside the cap, where the bridge over both sense plates lands
    head = AXIS + 0.5 + SENSE_SPAN - 0.25
    stack(head - 0.25, SENSE_Y - 0.47, head + 0.25, SENSE_Y - 0.17, 1, 2, half)
    rect("m2", head - 0.25, FEED_Y + 2.0, head + 0.25, SENSE_Y - 0.17, half)
    stack(TIE[0], FEED_Y + 0.48, TIE[1], FEED_Y + 2.12, 2, 6, half)

    # outp and outn: inner head straight down to the bottom edge, tapped onto the cap's lower plate
    head = AXIS + 0.75
    stack(head - 0.25, SENSE_Y - 0.43, head + 0.25, SENSE_Y - 0.13, 1, 3, half)
    rect("m3", head - 0.25, 0, head + 0.25, SENSE_Y - 0.13, half)
    rect("m5", head - 0.25, FEED_Y - 1.3, head + 0.25, FEED_Y - 0.5, half)
    stack(head - 0.25, FEED_Y - 1.3, head + 0.25, FEED_Y - 0.8, 3, 5, half)
    label(net, "m3", (half * db.DPoint(head, 0)).x, 0.3)

# rails
ptap(0.05, 0.05, WIDTH - 0.05, RAIL)
stack(0, 0, WIDTH, RAIL, 1, 2)
well = (MIRROR_X - 0.42 - mirror_dummy.width, MIRROR_X + mirror.width + 0.42 + mirror_dummy.width)
ntap(well[0] + 0.3, VDD_RAIL[0], well[1] - 0.3, VDD_RAIL[1])
stack(0, VDD_RAIL[0], WIDTH, VDD_RAIL[1], 1, 2)
rect("m2", 0, VDD_RAIL[0], WIDTH, TOP)
rect("nwell", well[0] - 0.2, MIRROR_Y - 0.6, well[1] + 0.2, TOP)

# ports
label("vdd", "m2", WIDTH / 2, centre(VDD_RAIL))
label("vss", "m2", WIDTH / 2, RAIL / 2)
label("vbleed", "m3", centre(VBLEED_X), 0.3)
label("vcmref", "m3", vcmref_pads[0], 0.3)
label("ota_tail", "m3", tail_x, 0.3)
label("enable", "m2", 0.3, ENABLE_Y)

draw.write()
