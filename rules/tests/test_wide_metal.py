# Wide-metal space check tests

import tempfile
import unittest

from layouts import METAL1, METAL2, METAL3, Drawing, draw_lines, run_check, show

TOPMETAL2 = (134, 0)


class WideMetalTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def measure(self, name, rule, layer, width, length, space, neighbour_width=0.2, run=None):
        drawing = Drawing()
        draw_lines(drawing, layer, width, length, space, neighbour_width, run=run)
        path = drawing.save(self.folder.name, "lines.gds")
        code, output = run_check("wide_metal", path)
        show(name, code, output, f"{rule}:")
        line = [each for each in output.splitlines() if f"{rule}:" in each][0]
        return code, line, output

    def assert_space(self, rule, layer, width, length, inside, past, neighbour_width=0.2):
        # the space at the limit passes and one grid step under it fails
        code, line, output = self.measure(f"{rule} at {inside} um", rule, layer, width, length, inside, neighbour_width)
        self.assertEqual(code, 0, output)
        self.assertIn(f"worst space {inside:.3f} um", line)
        self.assertIn(", ok", line)
        code, line, output = self.measure(f"{rule} at {past} um", rule, layer, width, length, past, neighbour_width)
        self.assertEqual(code, 1, output)
        self.assertIn(f"worst space {past:.3f} um", line)
        self.assertIn("VIOLATION", line)

    def test_metal1_beside_wide_line(self):
        self.assert_space("M1.e", METAL1, 0.31, 5.0, 0.22, 0.215)

    def test_metal2_beside_wide_line(self):
        self.assert_space("M2.e", METAL2, 0.40, 5.0, 0.24, 0.235)

    def test_metal1_beside_very_wide_line(self):
        self.assert_space("M1.f", METAL1, 10.01, 10.01, 0.6, 0.595)

    def test_metal3_beside_very_wide_line(self):
        self.assert_space("M3.f", METAL3, 10.01, 10.01, 0.6, 0.595)

    def test_topmetal2_beside_wide_line(self):
        self.assert_space("TM2.bR", TOPMETAL2, 5.01, 50.01, 5.0, 4.995, neighbour_width=2.0)

    def test_line_of_exactly_threshold_width_is_not_wide(self):
        code, line, output = self.measure("M1 line 0.30 um wide", "M1.e", METAL1, 0.30, 5.0, 0.215)
        self.assertEqual(code, 0, output)
        self.assertIn("no wide line (widest 0.300 um)", line)

    def test_very_wide_rule_needs_more_than_ten_um(self):
        code, line, output = self.measure("M3 line 10.00 um wide", "M3.f", METAL3, 10.0, 10.01, 0.595)
        self.assertEqual(code, 0, output)
        self.assertIn("no wide line", line)

    def test_run_of_exactly_one_um_is_exempt(self):
        code, line, output = self.measure("M1.e run 1.000 um", "M1.e", METAL1, 0.31, 5.0, 0.215, run=1.0)
        self.assertEqual(code, 0, output)
        self.assertIn("none with a neighbour", line)
        code, line, output = self.measure("M1.e run 1.005 um", "M1.e", METAL1, 0.31, 5.0, 0.215, run=1.005)
        self.assertEqual(code, 1, output)
        self.assertIn("worst space 0.215 um", line)

    def test_worst_is_the_same_in_both_orders(self):
        # put neighbours at 0.23 and 0.25 um on either side of one wide line, both ways round
        worst = []
        for name, left, right in (("0.23 left, 0.25 right", 0.23, 0.25), ("0.25 left, 0.23 right", 0.25, 0.23)):
            drawing = Drawing()
            drawing.shape(METAL1, -left - 0.2, 0.0, -left, 5.0)
            draw_lines(drawing, METAL1, 0.31, 5.0, right, 0.2)
            path = drawing.save(self.folder.name, "both.gds")
            code, output = run_check("wide_metal", path)
            show(name, code, output, "M1.e:")
            self.assertEqual(code, 0, output)
            line = [each for each in output.splitlines() if "M1.e:" in each][0]
            worst.append(line.split(" at (")[0])
        self.assertEqual(worst[0], worst[1])
        self.assertIn("worst space 0.230 um", worst[0])


if __name__ == "__main__":
    unittest.main()
