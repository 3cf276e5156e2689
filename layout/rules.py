import argparse
import math
import os
import sys

import klayout.db as db

# drawing layers
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

LU_B_DISTANCE = 20.0
# the 20 um circle is a 360-gon lying inside the true circle by under 1 nm,
# so the reach errs short, never long, by less than one grid step.
CIRCLE_VERTICES = 360

# rule, layer, space, width, run
WIDE_METAL_RULES = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for number in range(2, 6):
    WIDE_METAL_RULES += [(f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0),
                         (f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0)]
WIDE_METAL_RULES.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))


class RulesError(Exception):
    pass


class Design:
    def __init__(self, path, cell_name):
        if not os.path.isfile(path):
            raise RulesError(f"{path}: no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise RulesError(f"{path}: not a readable GDS ({error})") from None
        self.dbu = self.layout.dbu

        if cell_name is not None:
            self.top = self.layout.cell(cell_name)
            if self.top is None:
                raise RulesError(f"{path}: no cell named {cell_name}")
        else:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                names = ", ".join(cell.name for cell in tops) or "none"
                raise RulesError(f"{path}: {len(tops)} top cells ({names}), name one with --cell")
            self.top = tops[0]
        if self.top.bbox().empty():
            raise RulesError(f"{path}: cell {self.top.name} is empty")

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index))

    def units(self, microns):
        return round(microns / self.dbu)

    def place(self, box):
        box = box.to_dtype(self.dbu)
        return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um"


def circle(radius):
    angles = [2 * math.pi * k / CIRCLE_VERTICES for k in range(CIRCLE_VERTICES)]
    return db.Polygon([db.Point(round(radius * math.cos(a)), round(radius * math.sin(a))) for a in angles])


def latchup(design):
    # pwell and diffusions
    activ = design.region(ACTIV)
    psd = design.region(PSD)
    digisub = design.region(DIGISUB)
    not_pwell = design.region(NWELL) + design.region(PWELL_BLOCK) + (digisub - digisub.sized(-1))
    n_plus = (activ - psd - design.region(NSD_BLOCK)) - not_pwell
    ptap = ((activ & psd) - not_pwell).overlapping(design.region(CONT))

    # reach of contacted ptaps
    reach = ptap.minkowski_sum(circle(design.units(LU_B_DISTANCE)))
    far = n_plus - reach
    lines = [f"LU.b Activ {design.place(polygon.bbox())}: N+ area farther than "
             f"{LU_B_DISTANCE:g} um from any contacted ptap" for polygon in far.each()]
    return lines, f"LU.b: {n_plus.count()} N+ areas, {ptap.count()} contacted ptaps"


def wide_metal(design):
    lines = []
    metals = {}
    for rule, layer, space, width, run in WIDE_METAL_RULES:
        if layer not in metals:
            metals[layer] = design.region(METALS[layer])
        metal = metals[layer]
        if metal.is_empty():
            continue

        # lines wider than limit
        candidates = metal - design.region(IND) if rule == "TM2.bR" else metal
        half = design.units(width / 2)
        wide = candidates.sized(-half).sized(half)

        # shielding is off: each wide line is also part of metal, and its own edge
        # would otherwise hide the gap to a facing wide line.
        pairs = metal.separation_check(wide, design.units(space), min_projection=design.units(run) + 1,
                                       shielded=False)

        # one marker per gap
        seen = set()
        for pair in pairs.each():
            box = pair.bbox()
            if box in seen:
                continue
            seen.add(box)
            lines.append(f"{rule} {layer} {design.place(box)}: space {pair.distance() * design.dbu:.3f} um "
                         f"< {space:g} um beside a line wider than {width:g} um, run over {run:g} um")

    shapes = ", ".join(f"{layer} {metal.count()}" for layer, metal in metals.items() if not metal.is_empty())
    return lines, f"wide-metal spacing: shapes on {shapes or 'none'}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rules", description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    arguments = parser.parse_args(argv)

    try:
        design = Design(arguments.gds, arguments.cell)
        if all(design.region(layer).is_empty() for layer in [ACTIV, *METALS.values()]):
            raise RulesError(f"{arguments.gds}: cell {design.top.name} has no shape on Activ or on the metals checked")
        latchup_lines, latchup_note = latchup(design)
        metal_lines, metal_note = wide_metal(design)
    except RulesError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    # violations and summary
    violations = latchup_lines + metal_lines
    for line in violations + [latchup_note, metal_note]:
        print(line)
    print(f"rules: {len(violations)} violation{'' if len(violations) == 1 else 's'}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
