# Own checks against the kit's DRC deck

import os
import re
import shutil
import subprocess
import tempfile
import unittest
import xml.etree.ElementTree as ElementTree

from layouts import METAL1, METAL2, METAL3, Drawing, draw_lines, draw_nplus, draw_tie, run_check

TOPMETAL2 = (134, 0)
PITCH = 150.0


def lu_far_edge(far_edge):
    # N+ square right of a tie, its far edge at the distance given
    def draw(drawing, cell):
        draw_tie(drawing, 0.0, 0.0, cell=cell)
        draw_nplus(drawing, 1.0 + far_edge - 0.5, 0.25, 1.0 + far_edge, 0.75, cell=cell)
    return draw


def lines(layer, width, length, space, neighbour_width=0.2):
    def draw(drawing, cell):
        draw_lines(drawing, layer, width, length, space, neighbour_width, cell=cell)
    return draw


def case(name):
    # a layout case from tests/cases
    def draw(drawing, cell):
        drawing.case(name, cell)
    return draw


# cell, kit rule, own check, drawing, own check passes, kit deck passes
STRUCTURES = [
    ("lu_inside", "LU.b", "latchup", lu_far_edge(19.99), True, True),
    ("lu_past", "LU.b", "latchup", lu_far_edge(20.51), False, False),
    ("lu_far_part", "LU.b", "latchup", lu_far_edge(20.01), False, True),
    ("m1e_inside", "M1.e", "wide_metal", lines(METAL1, 0.31, 5.0, 0.22), True, True),
    ("m1e_past", "M1.e", "wide_metal", lines(METAL1, 0.31, 5.0, 0.215), False, False),
    ("m1e_notch_inside", "M1.e", "wide_metal", case("wide_metal_m1e_notch_023"), True, True),
    ("m1e_notch_past", "M1.e", "wide_metal", case("wide_metal_m1e_notch_021"), False, True),
    ("m1e_two_wide_past", "M1.e", "wide_metal", case("wide_metal_m1e_two_wide_lines_021"), False, True),
    ("m2e_inside", "M2.e", "wide_metal", lines(METAL2, 0.40, 5.0, 0.24), True, True),
    ("m2e_past", "M2.e", "wide_metal", lines(METAL2, 0.40, 5.0, 0.235), False, False),
    ("m3f_inside", "M3.f", "wide_metal", lines(METAL3, 10.01, 10.01, 0.6), True, True),
    ("m3f_past", "M3.f", "wide_metal", lines(METAL3, 10.01, 10.01, 0.595), False, False),
    ("tm2_inside", "TM2.bR", "wide_metal", lines(TOPMETAL2, 5.01, 50.01, 5.0, 2.0), True, True),
    ("tm2_past", "TM2.bR", "wide_metal", lines(TOPMETAL2, 5.01, 50.01, 4.995, 2.0), False, False),
]

# The kit deck flags N+ Activ only when no part of it is within reach of a tie, while the own check wants
# every part within reach, so a square whose far edge alone is past the limit splits them.
# The kit deck's M1.e separation runs with shielding, and KLayout then lets the Metal1 copy of a wide edge
# shield that same edge, so the deck misses a notch inside one polygon (a U whose arms are 0.21 um apart)
# and the space between two wide lines. The own check measures without shielding and flags both.
LISTED_MISSES = {
    "lu_far_part": "the two read the rule differently",
    "m1e_notch_past": "the kit deck misses a notch inside one polygon",
    "m1e_two_wide_past": "the kit deck misses the space between two wide lines",
}


def marker_boxes(report):
    # read each marker of the report as its rule and bounding box in um
    boxes = []
    for item in ElementTree.parse(report).getroot().iter("item"):
        rule = item.findtext("category", "").strip("'")
        for value in item.iter("value"):
            points = [(float(x), float(y)) for x, y in re.findall(r"(-?[\d.]+),(-?[\d.]+)", value.text or "")]
            if points:
                xs, ys = zip(*points)
                boxes.append((rule, min(xs), min(ys), max(xs), max(ys)))
    return boxes


@unittest.skipUnless(shutil.which("klayout") and os.environ.get("PDK_ROOT"), "needs klayout and PDK_ROOT")
class KitDeckTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        folder = cls.folder.name

        # place every structure in its own cell along one row
        drawing = Drawing("deck_cases")
        cls.places = {}
        for index, (name, _, _, draw, _, _) in enumerate(STRUCTURES):
            cell = drawing.child(name, index * PITCH, 0.0)
            draw(drawing, cell)
            box = cell.dbbox()
            cls.places[name] = (box.left + index * PITCH, box.bottom, box.right + index * PITCH, box.top)
        cls.path = drawing.save(folder, "deck_cases.gds")

        # run the kit's main deck once over all of them
        deck = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc")
        report = os.path.join(folder, "deck_cases.lyrdb")
        command = [
            "klayout", "-b", "-r", deck, "-rd", f"input={cls.path}", "-rd", "topcell=deck_cases",
            "-rd", f"report={report}", "-rd", "threads=1", "-rd", "run_mode=flat",
        ]
        print(f"\n    running the kit deck on {len(STRUCTURES)} structures", end=" ", flush=True)
        result = subprocess.run(command, capture_output=True, text=True, check=False)
        if result.returncode != 0 or not os.path.isfile(report):
            raise RuntimeError(f"kit deck failed (exit {result.returncode}): {result.stderr[-2000:]}")
        cls.markers = marker_boxes(report)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def deck_passes(self, name, rule):
        left, bottom, right, top = self.places[name]
        hits = [
            marker for marker in self.markers
            if marker[0] == rule and marker[1] <= right + 1 and marker[3] >= left - 1
            and marker[2] <= top + 1 and marker[4] >= bottom - 1
        ]
        return not hits

    def compare(self, rule):
        for name, structure_rule, script, _, own_expected, deck_expected in STRUCTURES:
            if structure_rule != rule:
                continue
            code, output = run_check(script, self.path, name)
            self.assertIn(code, (0, 1), output)
            own = code == 0
            deck = self.deck_passes(name, rule)
            verdict = lambda passed: "PASS" if passed else "FAIL"
            note = f"\n    {rule} {name}: own check {verdict(own)}, kit deck {verdict(deck)}"
            if name in LISTED_MISSES:
                note += f" (listed miss, {LISTED_MISSES[name]})"
            print(note, end=" ", flush=True)
            with self.subTest(structure=name):
                self.assertEqual(own, own_expected, output)
                self.assertEqual(deck, deck_expected, f"kit deck on {name}")

    def test_lu_b(self):
        self.compare("LU.b")

    def test_m1_e(self):
        self.compare("M1.e")

    def test_m2_e(self):
        self.compare("M2.e")

    def test_m3_f(self):
        self.compare("M3.f")

    def test_tm2_br(self):
        self.compare("TM2.bR")


if __name__ == "__main__":
    unittest.main()
