import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import centre, cut_array, gate_contact, label, Mos, place, placed, ptap, rect, shift, stack, via1_on_stripe  # noqa: E402
import draw  # noqa: E402

# units of 12 um by 1 um on each output, as in the schematic
UNIT_W, UNIT_L = 12.0, 1.0
UNITS = {"iref": 4, "tail": 140, "ota_tail": 3, "ibias": 1, "icm": 2}
SINGLES = ("ota_tail", "ibias", "icm")

# row frame: sources at y = 0, gates at y = UNIT_W, the gate gap shared with the row mirrored above
SOURCE_GAP, STRIP, GATE_GAP = 0.4, 1.2, 1.0
TAIL_BAND = (0.8, 7.6)
PORT_TRACKS = {"icm": (8.4, 8.9), "ota_tail": (9.3, 9.8), "ibias": (10.2, 10.7)}
GATE_STRAP = (UNIT_W + 0.35, UNIT_W + 0.65)
STRAP, TAIL_BAR = 2.0, 3.0
SIDE_LINE, SIDE_GAP = 0.6, 0.4
LEFT_NETS, RIGHT_NETS = ("iref", "icm"), ("ota_tail", "ibias")
# off switch on iref, in the corner below the side lines
OFF_W, OFF_L = 2.0, 0.13
OFF_Y = 2.0


def arrangement():
    """stripe nets of each row, left to right: a drain stripe serves two fingers of one net except at a row end,
    so odd outputs sit at the ends; rows r and 5 - r are each other's rotation where the counts allow"""
    total = sum(UNITS.values())
    if total % 2:
        raise SystemExit("tail_mirror: the units must add up to an even number")
    outer = round(total / 6)
    lengths = [outer, outer, total // 2 - 2 * outer, total // 2 - 2 * outer, outer, outer]

    # end singles in rotated pairs of ends, the odd leftovers first on the middle rows
    ends = [((2, 1), (3, 0)), ((1, 0), (4, 1)), ((0, 1), (5, 0)), ((2, 0), (3, 1)), ((1, 1), (4, 0)), ((0, 0), (5, 1))]
    leftovers = [net for net in SINGLES if UNITS[net] % 2]
    groups = [leftovers[k:k + 2] for k in range(0, len(leftovers), 2)]
    groups += [[net, net] for net in SINGLES for _ in range(UNITS[net] // 2)]
    if len(groups) > len(ends):
        raise SystemExit("tail_mirror: more single outputs than row ends")
    at_end = {end: net for pair, nets in zip(ends, groups) for end, net in zip(pair, nets)}

    rows = []
    for r, length in enumerate(lengths):
        left, right = at_end.get((r, 0)), at_end.get((r, 1))
        if (length - (left is not None) - (right is not None)) % 2:
            if left is None and (r % 2 or right is not None):
                left = "tail"
            elif right is None:
                right = "tail"
            else:
                raise SystemExit(f"tail_mirror: row {r} cannot take its end units")
        rows.append([left, ["tail"] * ((length - (left is not None) - (right is not None)) // 2), right])

    # diode pairs on the diagonal of rows 1 and 4, about as far out as the tail's rms spread
    if UNITS["iref"] % 4:
        raise SystemExit("tail_mirror: the diode needs a multiple of four units")
    for k in range(UNITS["iref"] // 4):
        j = round((0.2 + 0.1 * k) * (len(rows[1][1]) - 1))
        rows[1][1][j] = "iref"
        rows[4][1][len(rows[4][1]) - 1 - j] = "iref"

    plan, counts = [], dict.fromkeys(UNITS, 0)
    for left, pairs, right in rows:
        nets = ([left] if left else []) + ["vss"] + [net for pair in pairs for net in (pair, "vss")] + ([right] if right else [])
        for net in pairs:
            counts[net] += 2
        for net in (left, right):
            if net:
                counts[net] += 1
        plan.append(nets)
    if counts != UNITS:
        raise SystemExit(f"tail_mirror: drew {counts}, not {UNITS}")
    return plan


PLAN = arrangement()
rows = [Mos("nmos", (len(nets) - 1) * UNIT_W, UNIT_L, len(nets) - 1) for nets in PLAN]
dummy = Mos("nmos", UNIT_W, UNIT_L)
HALF = max(row.width for row in rows) / 2
INNER = HALF + 0.21 + dummy.width
LINES = {net: (INNER + SIDE_GAP + k * (SIDE_LINE + SIDE_GAP), INNER + SIDE_GAP + k * (SIDE_LINE + SIDE_GAP) + SIDE_LINE)
         for nets in (LEFT_NETS, RIGHT_NETS) for k, net in enumerate(nets)}
EDGE = max(line[1] for line in LINES.values())
SPAN = min(row.width for row in rows)
STRAPS = [(SPAN * ((k + 0.5) / 7 - 0.5) - STRAP / 2, SPAN * ((k + 0.5) / 7 - 0.5) + STRAP / 2) for k in range(7)]
TAIL_STRAPS, VSS_STRAPS = STRAPS[0::2], STRAPS[1::2]


def line(net):
    x1, x2 = LINES[net]
    return (-x2, -x1) if net in LEFT_NETS else (x1, x2)


# rows: pairs mirrored about a shared gate gap, ptap strips between the pairs
strips = [(0.0, STRIP)]
frames = []
y = STRIP + SOURCE_GAP
for _ in range(len(PLAN) // 2):
    frames.append(shift(0, y))
    y += 2 * UNIT_W + GATE_GAP
    frames.append(shift(0, y, flip_y=True))
    strips.append((y + SOURCE_GAP, y + SOURCE_GAP + STRIP))
    y += 2 * SOURCE_GAP + STRIP
BAR = (strips[-1][1] + 0.6, strips[-1][1] + 0.6 + TAIL_BAR)

draw.begin("tail_mirror")

port_tracks = {net: [] for net in ("iref",) + SINGLES}
for frame, row, nets in zip(frames, rows, PLAN):
    x0 = -row.width / 2
    place(row.cell, frame * shift(x0, 0))
    for x in (x0 - 0.21 - dummy.width, -x0 + 0.21):
        place(dummy.cell, frame * shift(x, 0))

    for k, net in enumerate(nets):
        x = x0 + row.stripe(k)
        if net == "vss":
            rect("m1", x - 0.08, -SOURCE_GAP - 0.1, x + 0.08, 0.1, frame)
        elif net == "tail":
            rect("m1", x - 0.105, TAIL_BAND[0] + 0.05, x + 0.105, TAIL_BAND[1] - 0.05, frame)
            cut_array("via1", placed(x - 0.095, TAIL_BAND[0] + 0.1, x + 0.095, TAIL_BAND[1] - 0.1, frame), 0.19, 0.29, 0.0)
        elif net == "iref":
            # the diode's drain joins the gate strap in the gap
            rect("m1", x - 0.08, UNIT_W - 0.1, x + 0.08, GATE_STRAP[1], frame)
        else:
            track = PORT_TRACKS[net]
            end = line(net)[0] if net in LEFT_NETS else line(net)[1]
            via1_on_stripe(frame, x, centre(track))
            rect("m2", min(x - 0.2, end), track[0], max(x + 0.2, end), track[1], frame)
            port_tracks[net].append(placed(end, track[0], end, track[1], frame))

    # tail band over the row, on every strap
    rect("m2", x0, TAIL_BAND[0], -x0, TAIL_BAND[1], frame)
    for x1, x2 in TAIL_STRAPS:
        stack(x1, TAIL_BAND[0], x2, TAIL_BAND[1], 2, 3, frame)

# gate gaps: one poly strap for both rows, contacted over every finger
for frame, row, nets in zip(frames[0::2], rows[0::2], PLAN[0::2]):
    x0 = -row.width / 2
    first, last = x0 + row.poly(0)[0], x0 + row.poly(len(nets) - 2)[1]
    rect("poly", first, UNIT_W + 0.12, last, UNIT_W + GATE_GAP - 0.12, frame)
    for k in range(len(nets) - 1):
        middle = x0 + centre(row.poly(k))
        rect("cont", middle - 0.08, UNIT_W + 0.42, middle + 0.08, UNIT_W + 0.58, frame)
    rect("m1", first, GATE_STRAP[0], last, GATE_STRAP[1], frame)
    cut_array("via1", placed(first, GATE_STRAP[0], last, GATE_STRAP[1], frame), 0.19, 0.22, 0.05)
    rect("m2", line("iref")[0], GATE_STRAP[0], last, GATE_STRAP[1], frame)
    port_tracks["iref"].append(placed(line("iref")[0], GATE_STRAP[0], line("iref")[0], GATE_STRAP[1], frame))

    # dummies: gates contacted in the gap, each end one vss column from strip to strip
    for x in (x0 - 0.21 - dummy.width, -x0 + 0.21):
        poly = x + dummy.poly(0)[0], x + dummy.poly(0)[1]
        rect("poly", poly[0], UNIT_W + 0.12, poly[1], UNIT_W + GATE_GAP - 0.12, frame)
        rect("cont", centre(poly) - 0.08, UNIT_W + 0.42, centre(poly) + 0.08, UNIT_W + 0.58, frame)
        rect("m1", x + 0.07, -SOURCE_GAP - 0.1, x + dummy.width - 0.07, 2 * UNIT_W + GATE_GAP + SOURCE_GAP + 0.1, frame)

# vss: bottom rail and strips, each a ptap under metal1 and metal2, joined by the vss straps
rect("m3", -EDGE, 0, EDGE, STRIP)
stack(-EDGE, 0, EDGE, STRIP, 1, 2)
ptap(-EDGE + 0.2, 0.2, EDGE - 0.2, STRIP - 0.2)
for y1, y2 in strips[1:]:
    stack(-INNER, y1, INNER, y2, 1, 2)
    ptap(-INNER, y1 + 0.2, INNER, y2 - 0.2)
for x1, x2 in VSS_STRAPS:
    rect("m3", x1, 0, x2, strips[-1][1])
    for y1, y2 in strips[1:]:
        stack(x1, y1, x2, y2, 2, 3)

# tail: straps from the lowest band up to the bar along the top edge
for x1, x2 in TAIL_STRAPS:
    rect("m3", x1, frames[0].disp.y + TAIL_BAND[0], x2, BAR[1])
rect("m3", -EDGE, BAR[0], EDGE, BAR[1])

# side lines joining each port's tracks, one track of each out to the edge
for net, boxes in port_tracks.items():
    x1, x2 = line(net)
    rect("m3", x1, min(box.bottom for box in boxes), x2, max(box.top for box in boxes))
    for box in boxes:
        stack(x1, box.bottom, x2, box.top, 2, 3)
    box = boxes[len(boxes) // 2]
    edge = -EDGE if net in LEFT_NETS else EDGE
    rect("m2", min(x1, edge), box.bottom, max(x2, edge), box.top)
    label(net, "m2", edge - 0.3 * edge / EDGE, centre((box.bottom, box.top)))

# off switch: source down to the rail, drain to the iref line, gate to a metal4 pad that the macro reaches from below
switch = Mos("nmos", OFF_W, OFF_L)
x0 = -EDGE + 0.29
place(switch.cell, shift(x0, OFF_Y))
rect("m1", x0 + switch.stripe(0) - 0.08, STRIP - 0.1, x0 + switch.stripe(0) + 0.08, OFF_Y + 0.1)
drain = x0 + switch.stripe(1)
via1_on_stripe(None, drain, OFF_Y + 1.0)
x1, x2 = line("iref")
rect("m2", drain - 0.105, OFF_Y + 0.8, x2, OFF_Y + 1.2)
stack(x1, OFF_Y + 0.8, x2, OFF_Y + 1.2, 2, 3)
rect("m3", x1, OFF_Y + 0.8, x2, min(box.bottom for box in port_tracks["iref"]))
gate = x0 + switch.poly(0)[0], x0 + switch.poly(0)[1]
end = OFF_Y + OFF_W
rect("poly", gate[0], end, gate[1], end + 0.3)
pad = gate_contact(None, x0 - 0.05, gate[1], end + 0.25)
stack(pad - 0.25, end + 0.2, pad + 0.25, end + 0.7, 1, 4)
label("enable_b", "m4", pad, end + 0.45)

label("tail", "m3", 0, centre(BAR))
label("vss", "m2", 0, centre(strips[0]))

draw.write()
