import os
import sys
import tempfile

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

# the kit's pcell library writes and deletes fixed-name files in the temporary folder as it loads,
# so two scripts loading it at once (a fault's build beside another) delete each other's: give it
# a folder of its own while it loads
tempfile.tempdir = tempfile.mkdtemp(prefix="pycells_")
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401
os.rmdir(tempfile.tempdir)
tempfile.tempdir = None

GRID = 0.005
GDS_DIR = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds")

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
          "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
          "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = {"via1": (0.19, 0.22, 0.05), "via2": (0.19, 0.22, 0.05), "via3": (0.19, 0.22, 0.05),
        "via4": (0.19, 0.22, 0.05), "topvia1": (0.42, 0.42, 0.42)}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25)}

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = None
pcells = {}


def begin(name):
    """open the block's top cell; every primitive below draws into it"""
    global top
    top = layout.create_cell(name)
    return top


def write(name=None):
    """write the open cell and its children to build/gds/NAME.gds"""
    name = name or top.name
    path = os.path.join(GDS_DIR, f"{name}.gds")
    os.makedirs(GDS_DIR, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    layout.write(path, options)
    return path


def snap(value):
    return round(value / GRID) * GRID


def centre(pair):
    return (pair[0] + pair[1]) / 2


def mirrored(pair):
    return -pair[1], -pair[0]


def shift(x, y, flip_x=False, flip_y=False):
    code = {(False, False): db.DTrans.R0, (False, True): db.DTrans.M0,
            (True, False): db.DTrans.M90, (True, True): db.DTrans.R180}[flip_x, flip_y]
    return db.DTrans(code, db.DVector(x, y))


def placed(x1, y1, x2, y2, trans):
    box = db.DBox(x1, y1, x2, y2)
    return box if trans is None else trans * box


def rect(name, x1, y1, x2, y2, trans=None):
    cell = top
    box = placed(x1, y1, x2, y2, trans)
    box = db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))
    cell.shapes(layout.layer(*LAYERS[name])).insert(box)


def cut_array(name, box, size, space, margin):
    def fit(space):
        return [max(1, int((length - 2 * margin + space) / (size + space) + 1e-6)) for length in (box.width(), box.height())]

    count = fit(space)
    if min(count) > 3 and name != "cont":
        space = 0.29
        count = fit(space)
    pitch = size + space
    x0 = box.center().x - (count[0] * pitch - space) / 2
    y0 = box.center().y - (count[1] * pitch - space) / 2
    for i in range(count[0]):
        for j in range(count[1]):
            x, y = snap(x0 + i * pitch), snap(y0 + j * pitch)
            rect(name, x, y, x + size, y + size)


def stack(x1, y1, x2, y2, low, high, trans=None):
    box = placed(x1, y1, x2, y2, trans)
    for level in range(low, high + 1):
        rect(METALS[level - 1], box.left, box.bottom, box.right, box.top)
    for level in range(low, high):
        name = "topvia1" if level == 5 else f"via{level}"
        cut_array(name, box, *CUTS[name])


def tap(x1, y1, x2, y2, implant):
    rect("activ", x1, y1, x2, y2)
    if implant:
        rect("psd", x1 - 0.05, y1 - 0.05, x2 + 0.05, y2 + 0.05)
    rect("m1", x1, y1, x2, y2)
    cut_array("cont", db.DBox(x1, y1, x2, y2), 0.16, 0.2, 0.07)


def ptap(x1, y1, x2, y2):
    tap(x1, y1, x2, y2, True)


def ntap(x1, y1, x2, y2):
    tap(x1, y1, x2, y2, False)


def ring(kind, x1, y1, x2, y2, width=0.6):
    for box in [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width)]:
        kind(*box)


def label(text, metal, x, y):
    cell = top
    cell.shapes(layout.layer(*TEXT[metal])).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def device(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def place(child, trans):
    top.insert(db.DCellInstArray(child.cell_index(), trans))


class Mos:
    """kit MOS: stripe k centred at 0.15 + k * pitch, poly k to its right"""

    def __init__(self, kind, w, l, ng=1):
        self.cell = device(kind, w=f"{snap(w):g}u", l=f"{l:g}u", ng=ng)
        self.finger = w / ng
        self.l = l
        # fingers under 0.3 um sit between wider contact pads, farther from the poly
        narrow = self.finger < 0.3 - 1e-9
        self.pitch = l + (0.44 if narrow else 0.38)
        self.width = 0.3 + ng * self.pitch

    def stripe(self, k):
        return 0.15 + k * self.pitch

    def poly(self, k):
        left = self.stripe(k) + self.pitch / 2 - self.l / 2
        return left, left + self.l


def gate_contact(trans, x1, x2, v):
    """poly strap beyond the finger end v, contact and M1 pad at its middle"""
    rect("poly", x1, v - 0.03, x2, v + 0.35, trans)
    middle = (x1 + x2) / 2
    rect("cont", middle - 0.08, v + 0.095, middle + 0.08, v + 0.255, trans)
    rect("m1", middle - 0.13, v + 0.095, middle + 0.13, v + 0.255, trans)
    return middle


def via1_on_stripe(trans, x, v):
    rect("m1", x - 0.105, v - 0.145, x + 0.105, v + 0.145, trans)
    rect("via1", x - 0.095, v - 0.095, x + 0.095, v + 0.095, trans)


def via_to_track(x, y, track):
    middle = centre(track)
    rect("m1", x - 0.105, min(y, middle - 0.145), x + 0.105, max(y, middle + 0.145))
    rect("via1", x - 0.095, middle - 0.095, x + 0.095, middle + 0.095)
