import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import centre, cut_array, db, device, label, Mos, place, rect, shift, stack, via1_on_stripe  # noqa: E402
import draw  # noqa: E402

# device sizes in um, as in design/load.spice
BLEED_W, BLEED_L, BLEED_FINGERS = 66.0, 0.25, 8
RES_W, RES_L = 2.0, 4.0

# bleed row: one 18-finger pcell, a dummy finger at each end, drains in units of two fingers
DRAINS = "abbaabba"
bleed = Mos("pmos", 2 * (BLEED_FINGERS + 1) * BLEED_W / BLEED_FINGERS, BLEED_L, 2 * BLEED_FINGERS + 2)
ROW_TOP = bleed.finger
SOURCE_BUS = (ROW_TOP + 0.3, ROW_TOP + 0.9)
# drain tracks 2.2 um apart, as outp and outn couple across them
TRACKS = {"a": (3.0, 3.4), "b": (5.6, 6.0)}
GATE_STRAP = (-0.5, -0.12)

# load row: dummy, xrl_p, xrl_n, dummy, each unit upright with its vdd head at the top
RES_GAP = 0.6
RES_PITCH = RES_W + RES_GAP
RES_X0 = bleed.width / 2 - 2 * RES_W - 1.5 * RES_GAP
RES_Y = SOURCE_BUS[1] + 0.75
RES_UNITS = "dabd"
PSD, EXTBLOCK, SALBLOCK = draw.LAYERS["psd"], (111, 0), (28, 0)
resistor = device("rppd", w=f"{RES_W:g}u", l=f"{RES_L:g}u")
LOW_HEAD = (RES_Y - 0.43, RES_Y - 0.13)
HIGH_HEAD = (RES_Y + RES_L + 0.13, RES_Y + RES_L + 0.43)

# outline
RAIL = (HIGH_HEAD[1] + 0.6, HIGH_HEAD[1] + 1.2)
SIDE = 0.8
LEFT, RIGHT = -SIDE - 0.4, bleed.width + SIDE + 0.4
BOTTOM = GATE_STRAP[0] - 0.5
DROP = 0.4

draw.begin("load")

# bleed row
place(bleed.cell, shift(0, 0))
sources = [0] + list(range(1, 2 * BLEED_FINGERS + 2, 2)) + [2 * BLEED_FINGERS + 2]
for k in sources:
    x = bleed.stripe(k)
    rect("m1", x - 0.08, ROW_TOP - 0.1, x + 0.08, SOURCE_BUS[0] + 0.05)
for i, net in enumerate(DRAINS):
    via1_on_stripe(None, bleed.stripe(2 * i + 2), centre(TRACKS[net]))
for net, track in TRACKS.items():
    rect("m2", bleed.stripe(2) - 0.2, track[0], bleed.stripe(2 * BLEED_FINGERS) + 0.2, track[1])

# dummy gates widened above the row and contacted in the source bus
for j in (0, 2 * BLEED_FINGERS + 1):
    middle = centre(bleed.poly(j))
    rect("poly", bleed.poly(j)[0], ROW_TOP, bleed.poly(j)[1], SOURCE_BUS[1] - 0.05)
    rect("poly", middle - 0.15, SOURCE_BUS[0] - 0.05, middle + 0.15, SOURCE_BUS[1] - 0.05)
    rect("cont", middle - 0.08, centre(SOURCE_BUS) - 0.08, middle + 0.08, centre(SOURCE_BUS) + 0.08)

# vbleed strap under the row, contacted along its length
left, right = bleed.poly(1)[0], bleed.poly(2 * BLEED_FINGERS)[1]
rect("poly", left, GATE_STRAP[0], right, GATE_STRAP[1])
rect("m1", left, GATE_STRAP[0] + 0.05, right, GATE_STRAP[1] - 0.07)
cut_array("cont", db.DBox(left, GATE_STRAP[0] + 0.05, right, GATE_STRAP[1] - 0.07), 0.16, 0.25, 0.1)
VBLEED_X = bleed.stripe(1)
stack(VBLEED_X - 0.25, GATE_STRAP[0] + 0.05, VBLEED_X + 0.25, GATE_STRAP[1] - 0.07, 1, 2)
rect("m2", VBLEED_X - 0.25, BOTTOM, VBLEED_X + 0.25, GATE_STRAP[1] - 0.07)

# source bus to the rail down both sides
rect("m1", LEFT + 0.4, SOURCE_BUS[0], RIGHT - 0.4, SOURCE_BUS[1])
rect("m1", LEFT + 0.4, SOURCE_BUS[0], -0.4, RAIL[1])
rect("m1", bleed.width + 0.4, SOURCE_BUS[0], RIGHT - 0.4, RAIL[1])

# load row: vdd heads into the rail, dummies shorted to the source bus
drops = {}
for i, net in enumerate(RES_UNITS):
    x = RES_X0 + i * RES_PITCH
    place(resistor, shift(x, RES_Y))
    rect("m1", x + 0.02, HIGH_HEAD[0], x + RES_W - 0.02, RAIL[0] + 0.1)
    if net == "d":
        rect("m1", x + 0.02, SOURCE_BUS[1] - 0.1, x + RES_W - 0.02, LOW_HEAD[1])
    else:
        drops[net] = x + 0.45 if net == "a" else x + RES_W - 0.45

# implant, extraction and salicide blocks closed across the row, as the gaps are narrower than their spacing
row = (RES_X0 - 0.2, RES_X0 + len(RES_UNITS) * RES_PITCH - RES_GAP + 0.2)
for layer, (y1, y2) in ((PSD, (-0.61, RES_L + 0.61)), (EXTBLOCK, (-0.61, RES_L + 0.61)), (SALBLOCK, (0, RES_L))):
    draw.top.shapes(draw.layout.layer(*layer)).insert(db.DBox(row[0], RES_Y + y1, row[1], RES_Y + y2))

# outp and outn drop from the outer corners of their heads, across both tracks to the bottom edge
for net, x in drops.items():
    stack(x - 0.4, LOW_HEAD[0], x + 0.4, LOW_HEAD[1], 1, 3)
    rect("m3", x - DROP / 2, BOTTOM, x + DROP / 2, LOW_HEAD[1])
    stack(x - DROP / 2, TRACKS[net][0], x + DROP / 2, TRACKS[net][1], 2, 3)

# vdd rail on the n-well tie
draw.ntap(LEFT + 0.4, RAIL[0], RIGHT - 0.4, RAIL[1])
stack(LEFT + 0.4, RAIL[0], RIGHT - 0.4, RAIL[1], 1, 2)
rect("m2", LEFT, RAIL[0], RIGHT, RAIL[1] + 0.4)
rect("nwell", LEFT, BOTTOM, RIGHT, RAIL[1] + 0.4)

# ports
label("vdd", "m2", centre((LEFT, RIGHT)), centre(RAIL))
label("outp", "m3", drops["a"], BOTTOM + 0.3)
label("outn", "m3", drops["b"], BOTTOM + 0.3)
label("vbleed", "m2", VBLEED_X, BOTTOM + 0.3)

draw.write()
