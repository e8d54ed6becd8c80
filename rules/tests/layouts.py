# Test layouts for the own checks

import json
import os
import subprocess
import sys

import klayout.db as db

RULES = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, RULES)

from layout_input import (  # noqa: E402
    ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, PSD, VIA1, VIA2, VIA3,
)

# Layout cases kept as text, since GDS files are not committed
CASES = os.path.join(os.path.dirname(RULES), "tests", "cases")
CASE_LAYERS = {
    "Activ": ACTIV, "GatPoly": GATPOLY, "Cont": CONT, "Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3,
    "Metal4": METAL4, "NWell": NWELL, "pSD": PSD,
}

TEXT_METAL4 = (50, 25)
CONT_SIZE = 0.16
VIA_SIZE = 0.19
RING_WIDTH = 0.34
# One grid step, the narrowest gap that can be drawn.
GRID = 0.005


class Drawing:
    def __init__(self, name="top"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def shape(self, layer, x0, y0, x1, y1, cell=None):
        target = cell or self.cell
        index = self.layout.layer(layer[0], layer[1])
        target.shapes(index).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def region(self, layer, shapes, cell=None):
        target = cell or self.cell
        target.shapes(self.layout.layer(layer[0], layer[1])).insert(shapes)

    def square(self, layer, x, y, size, cell=None):
        self.shape(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, cell)

    def text(self, layer, text, x, y, cell=None):
        target = cell or self.cell
        target.shapes(self.layout.layer(layer[0], layer[1])).insert(db.DText(text, x, y))

    def child(self, name, x, y):
        # add an empty cell placed in the top cell at (x, y) um
        cell = self.layout.create_cell(name)
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
        return cell

    def case(self, name, cell=None):
        # draw the shapes of tests/cases/<name>.json, boxes and polygons in um on named layers
        target = cell or self.cell
        with open(os.path.join(CASES, f"{name}.json")) as stream:
            shapes = json.load(stream)["shapes"]
        for shape in shapes:
            index = self.layout.layer(*CASE_LAYERS[shape["layer"]])
            if "box" in shape:
                target.shapes(index).insert(db.DBox(*shape["box"]))
            else:
                target.shapes(index).insert(db.DPolygon([db.DPoint(x, y) for x, y in shape["polygon"]]))

    def save(self, folder, name):
        path = os.path.join(folder, name)
        self.layout.write(path)
        return path


def run_check(script, path, cell=None):
    command = [sys.executable, os.path.join(RULES, f"{script}.py"), path] + ([cell] if cell else [])
    result = subprocess.run(command, capture_output=True, text=True, check=False)
    return result.returncode, result.stdout + result.stderr


def last_line(output, marker):
    # the last line with the marker, else the error, else the last line before the verdict
    lines = output.splitlines()
    for wanted in (marker, "error:"):
        marked = [line for line in lines if wanted in line]
        if marked:
            return marked[-1]
    return lines[-2] if len(lines) > 1 else output.strip()


def show(name, code, output, marker):
    # report one script run in the test log
    print(f"\n    {name}: exit {code}, {last_line(output, marker).strip()}", end=" ", flush=True)


# Ring and device drawings for the guard ring check

def draw_ring(drawing, kind, x0, y0, x1, y1, gap=0.0, contacts=True):
    # draw a tap ring whose inner edge is the box given, in um
    dbu = drawing.layout.dbu
    inner = db.Region(db.DBox(x0, y0, x1, y1).to_itype(dbu))
    outer = db.Region(db.DBox(x0 - RING_WIDTH, y0 - RING_WIDTH, x1 + RING_WIDTH, y1 + RING_WIDTH).to_itype(dbu))
    tap = outer - inner
    if gap:
        middle = (y0 + y1) / 2
        tap -= db.Region(db.DBox(x1, middle, x1 + RING_WIDTH, middle + gap).to_itype(dbu))
    drawing.region(ACTIV, tap)
    if kind == "p+":
        drawing.region(PSD, tap.sized(int(round(0.1 / dbu))))
    inset = int(round(0.04 / dbu))
    drawing.region(METAL1, (outer.sized(-inset) - inner.sized(inset)))

    # contact the ring along its centre line
    if contacts:
        centre = RING_WIDTH / 2
        left, right, bottom, top = x0 - centre, x1 + centre, y0 - centre, y1 + centre
        steps = max(1, int((right - left) / 1.0))
        for index in range(steps + 1):
            x = left + (right - left) * index / steps
            for y in (bottom, top):
                drawing.square(CONT, round(x, 3), y, CONT_SIZE)
        steps = max(1, int((top - bottom) / 1.0))
        for index in range(1, steps):
            y = bottom + (top - bottom) * index / steps
            for x in (left, right):
                drawing.square(CONT, x, round(y, 3), CONT_SIZE)


def draw_contact(drawing, x, y, stack=0):
    # drop a contact with Metal1 over it, and vias up to Metal(1 + stack)
    drawing.square(CONT, x, y, CONT_SIZE)
    drawing.square(METAL1, x, y, 0.3)
    for via, metal in [(VIA1, METAL2), (VIA2, METAL3), (VIA3, METAL4)][:stack]:
        drawing.square(via, x, y, VIA_SIZE)
        drawing.square(metal, x, y, 0.3)


def draw_pair_and_load(p_ring=True, n_ring=True, p_gap=0.0, n_gap=0.0, p_contacts=True, labels=True):
    drawing = Drawing("pair_and_load")

    # draw the pair, inn on the left gate and inp on the right, with a shared source
    drawing.shape(ACTIV, 0.0, 0.0, 3.0, 2.0)
    for name, left in (("inn", 0.8), ("inp", 1.7)):
        drawing.shape(GATPOLY, left, -0.7, left + 0.5, 2.18)
        draw_contact(drawing, left + 0.25, -0.45, stack=3)
        if labels:
            drawing.text(TEXT_METAL4, name, left + 0.25, -0.45)
    draw_contact(drawing, 1.5, 1.0)

    # take each drain up on Metal2 to a load drain
    for x in (0.4, 2.6):
        draw_contact(drawing, x, 1.0, stack=1)
        draw_contact(drawing, x, 7.0, stack=1)
        drawing.shape(METAL2, x - 0.15, 1.0, x + 0.15, 7.0)

    # draw the load in its well
    drawing.shape(ACTIV, 0.0, 6.0, 3.0, 8.0)
    drawing.shape(PSD, -0.3, 5.7, 3.3, 8.3)
    for left in (0.8, 1.7):
        drawing.shape(GATPOLY, left, 5.5, left + 0.5, 8.5)
    draw_contact(drawing, 1.5, 7.0)
    drawing.shape(NWELL, -1.8, 4.2, 4.8, 9.8)

    # surround each row with its ring
    if p_ring:
        draw_ring(drawing, "p+", -1.0, -1.5, 4.0, 3.0, gap=p_gap, contacts=p_contacts)
    if n_ring:
        draw_ring(drawing, "n+", -0.8, 5.2, 3.8, 8.8, gap=n_gap)
    return drawing


# Tie and N+ drawings for LU.b

def draw_tie(drawing, x, y, contact=True, cell=None):
    # a 1 um p+ substrate tie with its lower left corner at (x, y)
    drawing.shape(ACTIV, x, y, x + 1.0, y + 1.0, cell)
    drawing.shape(PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1, cell)
    if contact:
        drawing.square(CONT, x + 0.5, y + 0.5, CONT_SIZE, cell)
        drawing.square(METAL1, x + 0.5, y + 0.5, 0.3, cell)


def draw_nplus(drawing, x0, y0, x1, y1, cell=None):
    drawing.shape(ACTIV, x0, y0, x1, y1, cell)


# Line pairs for the wide-metal check

def draw_lines(drawing, layer, width, length, space, neighbour_width, run=None, x=0.0, y=0.0, cell=None):
    # a wide line and a neighbour to its right, facing it over the run given (the whole length by default)
    run = length if run is None else run
    drawing.shape(layer, x, y, x + width, y + length, cell)
    left = x + width + space
    drawing.shape(layer, left, y, left + neighbour_width, y + run, cell)
