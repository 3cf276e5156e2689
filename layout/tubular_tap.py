import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import db, label, rect, stack  # noqa: E402
import draw  # noqa: E402


def block(name, x, y):
    """the block's built gds placed with its origin at x, y; returns its port labels there"""
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.RenameCell
    draw.layout.read(os.path.join(draw.GDS_DIR, f"{name}.gds"), options)
    cell = draw.layout.cell(name)
    draw.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
    ports = {}
    for index in draw.layout.layer_indexes():
        if draw.layout.get_info(index).datatype == 25:
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    text = shape.text.to_dtype(draw.layout.dbu)
                    ports[text.string] = (x + text.x, y + text.y)
    box = cell.dbbox().moved(db.DVector(x, y))
    return ports, box


def pad(x, y, low, high, half=0.3, long=None):
    """via stack centred on x, y; long gives a narrow pad its minimum area along x"""
    along = half if long is None else long
    stack(x - along, y - half, x + along, y + half, low, high)


def hline(metal, x1, x2, y, width):
    rect(metal, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def vline(metal, x, y1, y2, width):
    rect(metal, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


draw.begin("tubular_tap")

# placement: core at the origin, cmfb and load over its outputs, tail mirror on its left with the
# tail bar level with the core's tail strap, bias generator on its right with vbg and vgc level with the core's
GAP = 4.0
core, core_box = block("gilbert_core", 0, 0)
CORE_TOP, CORE_BOTTOM, CORE_HALF = core_box.top, core_box.bottom, core_box.right
BLOCK_BASE = CORE_TOP + 9.2
cmfb, cmfb_box = block("cmfb", -22.5, BLOCK_BASE)
load, load_box = block("load", 11.1, BLOCK_BASE + 1.0)
TAIL_Y = core["tail"][1]
mirror, mirror_box = block("tail_mirror", -CORE_HALF - GAP - 21.29, TAIL_Y - 84.3)
bias, bias_box = block("bias_gen", CORE_HALF + GAP, CORE_BOTTOM)

# outline and channels
LEFT, RIGHT = mirror_box.left - 4.0, bias_box.right + 4.0
TOP = cmfb_box.top + 3.0
BOTTOM_TRACKS = {"iref": -81.0, "ibias": -82.2, "icm": -83.4, "enable": -84.6}
BOTTOM = -88.0
VSS_RAIL = (BOTTOM, BOTTOM + 2.0)
VDD_RAIL = (TOP - 2.0, TOP)

# outputs: a metal4 track each over the core's top edge, metal3 drops to the pins, metal5 out to the top edge
TRACKS = {net: CORE_TOP + offset for net, offset in
          (("outp", 1.7), ("outn", 4.1), ("vbleed", 6.0), ("vcmref", 7.0), ("ota_tail", 8.0))}
for net in ("outp", "outn"):
    core_x = core[net][0]
    y = TRACKS[net]
    xs = [core_x, cmfb[net][0], load[net][0]]
    rect("m4", min(xs) - 0.7, y - 0.5, max(xs) + 0.7, y + 0.5)
    rect("m3", core_x - 0.7, CORE_TOP - 0.5, core_x + 0.7, y + 0.5)
    stack(core_x - 0.7, y - 0.5, core_x + 0.7, y + 0.5, 3, 4)
    for x in xs[1:]:
        vline("m3", x, y - 0.5, BLOCK_BASE + 0.6, 0.6)
        stack(x - 0.3, y - 0.5, x + 0.3, y + 0.5, 3, 4)
    x = load[net][0]
    pad(x, y, 4, 5)
    vline("m5", x, y - 0.3, TOP, 0.6)
    label(net, "m5", x, TOP - 0.3)

# vbleed between the cmfb and the load
y = TRACKS["vbleed"]
hline("m2", cmfb["vbleed"][0] - 0.3, load["vbleed"][0] + 0.3, y, 0.4)
for x in (cmfb["vbleed"][0], load["vbleed"][0]):
    vline("m3", x, y - 0.3, BLOCK_BASE + 0.6, 0.6)
    pad(x, y, 2, 3)
pad(load["vbleed"][0], load["vbleed"][1], 2, 3)

# core's tail strap from the tail mirror's bar, 2 um of metal4 for 1.5 ma
TAIL_STRAP = (core["tail"][0] - 0.7, core["tail"][0] + 0.7)
rect("m4", mirror_box.right - 1.5, TAIL_Y - 1.0, TAIL_STRAP[1], TAIL_Y + 1.0)
stack(mirror_box.right - 1.5, TAIL_Y - 1.0, mirror_box.right - 0.3, TAIL_Y + 1.0, 3, 4)
stack(TAIL_STRAP[0], TAIL_Y - 1.0, TAIL_STRAP[1], TAIL_Y + 1.0, 3, 4)

# ota_tail up the gap to the cmfb
x = mirror_box.right + 1.2
y = TRACKS["ota_tail"]
hline("m2", mirror["ota_tail"][0] - 0.3, x + 0.3, mirror["ota_tail"][1], 0.4)
pad(x, mirror["ota_tail"][1], 2, 3)
vline("m3", x, mirror["ota_tail"][1], y, 0.6)
pad(x, y, 2, 3)
hline("m2", x - 0.3, cmfb["ota_tail"][0] + 0.3, y, 0.4)
vline("m3", cmfb["ota_tail"][0], y - 0.3, BLOCK_BASE + 0.6, 0.6)
pad(cmfb["ota_tail"][0], y, 2, 3)

# vbg and vgc straight across the right gap, vdd from the core's switch-row tie to the bias generator's rail
hline("m4", 6.65, bias["vbg"][0] + 0.3, bias["vbg"][1], 0.6)
pad(*bias["vbg"], 3, 4)
VGC_CORE = (9.7, -61.85)
pad(*VGC_CORE, 2, 4, half=0.25, long=0.15)
# down to metal2 outside the bias generator, as its vbg line runs in metal3 along that edge
x = bias_box.left - 1.0
hline("m4", VGC_CORE[0] - 0.15, x + 0.3, bias["vgc"][1], 0.3)
pad(x, bias["vgc"][1], 2, 4)
hline("m2", x, bias["vgc"][0] + 0.3, bias["vgc"][1], 0.4)
VDD_CORE = (9.6, -56.35)
VDD_X = CORE_HALF + 1.2
pad(*VDD_CORE, 1, 4, half=0.25, long=0.15)
hline("m4", VDD_CORE[0] - 0.15, VDD_X + 0.3, VDD_CORE[1], 0.3)
pad(VDD_X, VDD_CORE[1], 4, 5)
vline("m5", VDD_X, VDD_CORE[1], bias["vdd"][1], 0.6)
pad(VDD_X, bias["vdd"][1], 2, 5)
hline("m2", VDD_X - 0.3, bias_box.left + 0.6, bias["vdd"][1], 0.6)

# vcmref from under the bias generator up the right gap to the cmfb
VCMREF_X = CORE_HALF + 2.7
y = bias_box.bottom - 2.0
vline("m3", bias["vcmref"][0], bias["vcmref"][1], y, 0.6)
pad(bias["vcmref"][0], y, 3, 4)
hline("m4", bias["vcmref"][0] + 0.3, VCMREF_X - 0.3, y, 0.6)
pad(VCMREF_X, y, 4, 5)
vline("m5", VCMREF_X, y, TRACKS["vcmref"], 0.6)
pad(VCMREF_X, TRACKS["vcmref"], 2, 5)
hline("m2", VCMREF_X + 0.3, cmfb["vcmref"][0] - 0.3, TRACKS["vcmref"], 0.4)
vline("m3", cmfb["vcmref"][0], TRACKS["vcmref"] - 0.3, BLOCK_BASE + 0.6, 0.6)
pad(cmfb["vcmref"][0], TRACKS["vcmref"], 2, 3)

# bias currents and iref along the bottom channel
x = mirror_box.right + 2.4
vline("m3", x, mirror["ibias"][1], BOTTOM_TRACKS["ibias"], 0.6)
hline("m2", mirror["ibias"][0] - 0.3, x + 0.3, mirror["ibias"][1], 0.4)
pad(x, mirror["ibias"][1], 2, 3)
x = mirror_box.left - 1.2
hline("m2", x - 0.3, mirror["icm"][0] + 0.3, mirror["icm"][1], 0.4)
pad(x, mirror["icm"][1], 2, 3)
vline("m3", x, mirror["icm"][1], BOTTOM_TRACKS["icm"], 0.6)
x = mirror_box.left - 2.4
hline("m2", LEFT, mirror["iref"][0] + 0.3, mirror["iref"][1], 0.4)
label("iref", "m2", LEFT + 0.3, mirror["iref"][1])
pad(x, mirror["iref"][1], 2, 3)
vline("m3", x, mirror["iref"][1], BOTTOM_TRACKS["iref"], 0.6)
pad(x, BOTTOM_TRACKS["iref"], 2, 3)
for net in ("ibias", "icm"):
    y = BOTTOM_TRACKS[net]
    start = mirror_box.right + 2.4 if net == "ibias" else mirror_box.left - 1.2
    pad(start, y, 2, 3)
    hline("m2", start - 0.3, bias[net][0] + 0.3, y, 0.4)
    pad(bias[net][0], y, 2, 3)
    vline("m3", bias[net][0], y, bias[net][1], 0.6)
IREF_CORE = (3.0, -54.05)
hline("m2", mirror_box.left - 2.7, IREF_CORE[0] + 0.3, BOTTOM_TRACKS["iref"], 0.4)
pad(IREF_CORE[0], BOTTOM_TRACKS["iref"], 2, 5)
vline("m5", IREF_CORE[0], BOTTOM_TRACKS["iref"], IREF_CORE[1], 0.6)
pad(*IREF_CORE, 2, 5, half=0.15, long=0.25)
rect("m2", 0.15, -54.2, IREF_CORE[0] + 0.15, -53.9)
rect("m1", 0.15, -54.2, 0.65, -53.95)
rect("via1", 0.305, -54.17, 0.495, -53.98)

# enable from its pin along the bottom channel to the bias generator and up the left edge to the cmfb,
# enable_b from the bias generator to the tail mirror's switch under the mirror's bottom rail
ENABLE_X, ENABLE_COLUMN, ENABLE_B_Y = 13.6, LEFT + 0.6, mirror_box.bottom - 1.47
y = BOTTOM_TRACKS["enable"]
vline("m4", ENABLE_X, BOTTOM, y, 0.4)
pad(ENABLE_X, y, 2, 4)
label("enable", "m4", ENABLE_X, BOTTOM + 0.3)
hline("m2", ENABLE_COLUMN - 0.3, bias["enable"][0] + 0.3, y, 0.4)
pad(bias["enable"][0], y, 2, 3)
vline("m3", bias["enable"][0], y, bias["enable"][1], 0.4)
pad(ENABLE_COLUMN, y, 2, 3)
vline("m3", ENABLE_COLUMN, y, cmfb["enable"][1], 0.4)
pad(ENABLE_COLUMN, cmfb["enable"][1], 2, 3)
hline("m2", ENABLE_COLUMN - 0.3, cmfb["enable"][0], cmfb["enable"][1], 0.3)
x = bias["enable_b"][0]
vline("m3", x, bias["enable_b"][1], ENABLE_B_Y, 0.4)
pad(x, ENABLE_B_Y, 2, 3)
hline("m2", mirror["enable_b"][0] - 0.3, x + 0.3, ENABLE_B_Y, 0.4)
pad(mirror["enable_b"][0], ENABLE_B_Y, 2, 4)
vline("m4", mirror["enable_b"][0], ENABLE_B_Y, mirror["enable_b"][1], 0.5)

# inputs
for net in ("vyp", "vyn"):
    x = core[net][0]
    pad(x, -36.0, 3, 5)
    vline("m5", x, BOTTOM, -36.0, 0.6)
    label(net, "m5", x, BOTTOM + 0.3)
for net in ("range", "settle"):
    x = core[net][0]
    pad(x, -66.5, 3, 4, half=0.2)
    vline("m4", x, BOTTOM, -66.5, 0.4)
    label(net, "m4", x, BOTTOM + 0.3)
hline("m2", LEFT, -CORE_HALF + 1.0, core["vxp"][1], 0.36)
label("vxp", "m2", LEFT + 0.3, core["vxp"][1])
hline("m2", CORE_HALF - 1.0, RIGHT, core["vxn"][1], 0.36)
label("vxn", "m2", RIGHT - 0.3, core["vxn"][1])

# vss: rail along the bottom edge, the core's bottom tie and the tail mirror's rail dropped to it in metal1,
# the cmfb to the core's top ring, the bias generator to the core's right ring
stack(LEFT, VSS_RAIL[0], RIGHT, VSS_RAIL[1], 1, 2)
rect("m1", -CORE_HALF + 1.0, VSS_RAIL[0], CORE_HALF - 1.0, CORE_BOTTOM + 0.3)
for x in (mirror_box.left + 2.0, mirror_box.right - 2.0):
    rect("m1", x - 1.0, VSS_RAIL[0], x + 1.0, mirror_box.bottom + 0.6)
label("vss", "m1", 0, VSS_RAIL[0] + 1.0)
RING_TOP = core["vss"][1] + 0.3
stack(-1.6, RING_TOP - 0.6, -1.0, RING_TOP, 1, 3)
vline("m3", -1.3, RING_TOP - 0.6, BLOCK_BASE + 0.6, 0.6)
pad(-1.3, BLOCK_BASE + 0.3, 2, 3)
rect("m2", 18.2, bias["vss"][1] - 0.3, bias_box.left + 0.6, bias["vss"][1] + 0.3)
stack(18.2, bias["vss"][1] - 0.3, 18.78, bias["vss"][1] + 0.3, 1, 2)

# vdd: rail along the top edge, the load's rail up to it, the bias generator's rail up the right edge
stack(LEFT, VDD_RAIL[0], RIGHT, VDD_RAIL[1], 2, 3)
rect("m2", cmfb_box.left, cmfb_box.top - 0.6, cmfb_box.right, VDD_RAIL[0])
for x in (load_box.left + 1.0, load_box.right - 1.0):
    vline("m3", x, load["vdd"][1], VDD_RAIL[0], 0.6)
    pad(x, load["vdd"][1], 2, 3)
x = RIGHT - 2.0
hline("m2", bias_box.right - 0.6, x + 0.5, bias["vdd"][1], 0.6)
stack(x - 0.5, bias["vdd"][1] - 0.3, x + 0.5, bias["vdd"][1] + 0.3, 2, 5)
vline("m5", x, bias["vdd"][1], VDD_RAIL[1], 1.0)
stack(x - 0.5, VDD_RAIL[0], x + 0.5, VDD_RAIL[1], 3, 5)
label("vdd", "m2", 0, VDD_RAIL[1] - 1.0)

draw.write()
