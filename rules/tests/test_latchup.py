# LU.b check tests

import tempfile
import unittest

from layouts import NWELL, Drawing, draw_nplus, draw_tie, run_check, show


class LatchupTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def measure(self, name, drawing):
        path = drawing.save(self.folder.name, f"{name}.gds")
        code, output = run_check("latchup", path)
        show(name, code, output, "worst")
        return code, output

    def beside(self, far_edge):
        # N+ square to the right of the tie, its far edge at the distance given
        drawing = Drawing()
        draw_tie(drawing, 0.0, 0.0)
        draw_nplus(drawing, 1.0 + far_edge - 0.5, 0.25, 1.0 + far_edge, 0.75)
        return drawing

    def test_just_inside_limit(self):
        code, output = self.measure("far edge 19.99 um", self.beside(19.99))
        self.assertEqual(code, 0, output)
        self.assertIn("19.990 um from a tie", output)

    def test_just_past_limit(self):
        code, output = self.measure("far edge 20.01 um", self.beside(20.01))
        self.assertEqual(code, 1, output)
        self.assertIn("20.010 um from a tie", output)
        self.assertIn("LU.b broken", output)

    def diagonal(self, rise):
        # N+ square above and right of the tie, its far corner 12 um across and the given rise up
        drawing = Drawing()
        draw_tie(drawing, 0.0, 0.0)
        draw_nplus(drawing, 1.0 + 11.5, 1.0 + rise - 0.5, 1.0 + 12.0, 1.0 + rise)
        return drawing

    def test_corner_distance_is_euclidean_at_limit(self):
        code, output = self.measure("corner at 12 x 16 um", self.diagonal(16.0))
        self.assertEqual(code, 0, output)
        self.assertIn("20.000 um from a tie", output)

    def test_corner_distance_is_euclidean_past_limit(self):
        code, output = self.measure("corner at 12 x 16.01 um", self.diagonal(16.01))
        self.assertEqual(code, 1, output)
        self.assertIn("20.008 um from a tie", output)

    def test_worst_is_the_same_in_both_orders(self):
        # place the near and the far square on either side of one tie, both ways round
        worst = []
        for name, left, right in (("12 left, 18 right", 12.0, 18.0), ("18 left, 12 right", 18.0, 12.0)):
            drawing = Drawing()
            draw_nplus(drawing, -left, 0.25, -left + 0.5, 0.75)
            draw_tie(drawing, 0.0, 0.0)
            draw_nplus(drawing, 1.0 + right - 0.5, 0.25, 1.0 + right, 0.75)
            code, output = self.measure(name, drawing)
            self.assertEqual(code, 0, output)
            worst.append([line for line in output.splitlines() if "worst" in line][0].split(" from ")[0])
        self.assertEqual(worst[0], worst[1])
        self.assertIn("18.000 um", worst[0])

    def test_tie_needs_a_contact(self):
        drawing = Drawing()
        draw_tie(drawing, 0.0, 0.0, contact=False)
        draw_nplus(drawing, 2.0, 0.25, 2.5, 0.75)
        code, output = self.measure("tie without contact", drawing)
        self.assertEqual(code, 1, output)
        self.assertIn("no contacted p+ substrate tie", output)

    def test_nplus_in_nwell_is_not_checked(self):
        drawing = self.beside(10.0)
        draw_nplus(drawing, 40.0, 0.0, 41.0, 1.0)
        drawing.shape(NWELL, 39.0, -1.0, 42.0, 2.0)
        code, output = self.measure("n+ in NWell 40 um away", drawing)
        self.assertEqual(code, 0, output)
        self.assertIn("10.000 um from a tie", output)

    # Cases from tests/cases: a tie is a p+ substrate area with a contact and Metal1

    def case(self, name):
        drawing = Drawing()
        drawing.case(name)
        return self.measure(name, drawing)

    def test_uncontacted_strip_is_not_a_tie(self):
        code, output = self.case("latchup_uncontacted_near_tie")
        self.assertEqual(code, 1, output)
        self.assertIn("and 1 contacted p+ substrate ties", output)
        self.assertIn("30.000 um from a tie", output)
        self.assertIn("LU.b broken", output)

    def test_strip_with_contact_and_metal1_is_a_tie(self):
        code, output = self.case("latchup_contacted_near_tie")
        self.assertEqual(code, 0, output)
        self.assertIn("and 2 contacted p+ substrate ties", output)
        self.assertIn("5.000 um from a tie", output)

    def test_strip_with_contact_but_no_metal1_is_not_a_tie(self):
        code, output = self.case("latchup_contact_without_metal1")
        self.assertEqual(code, 1, output)
        self.assertIn("and 1 contacted p+ substrate ties", output)
        self.assertIn("30.000 um from a tie", output)

    def test_help_says_what_a_tie_is(self):
        code, output = run_check("latchup", "--help")
        show("latchup --help", code, output, "tie")
        self.assertEqual(code, 0, output)
        self.assertIn("usage: latchup.py GDS [CELL]", output)
        self.assertIn("A tie is a p+ substrate area", output)
        self.assertIn("with a contact and Metal1", output)


if __name__ == "__main__":
    unittest.main()
