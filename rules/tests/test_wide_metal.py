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

    # Cases from tests/cases: a notch inside one merged polygon, and spaces between two wide lines

    def check_case(self, name, rule, code, space=None):
        # run the check on one case and compare its exit code and the rule's worst space
        drawing = Drawing()
        drawing.case(name)
        path = drawing.save(self.folder.name, f"{name}.gds")
        found, output = run_check("wide_metal", path)
        show(name, found, output, f"{rule}:")
        line = [each for each in output.splitlines() if f"{rule}:" in each][0]
        with self.subTest(case=name):
            self.assertEqual(found, code, output)
            if space is not None:
                self.assertIn(f"worst space {space:.3f} um", line)
                self.assertIn(", ok" if code == 0 else "VIOLATION", line)
        return line

    def test_metal1_notch_in_one_polygon(self):
        self.check_case("wide_metal_m1e_notch_021", "M1.e", 1, 0.21)
        self.check_case("wide_metal_m1e_notch_023", "M1.e", 0, 0.23)

    def test_metal1_notch_of_touching_rectangles(self):
        self.check_case("wide_metal_m1e_notch_boxes_021", "M1.e", 1, 0.21)
        self.check_case("wide_metal_m1e_notch_boxes_023", "M1.e", 0, 0.23)

    def test_metal2_notch_in_one_polygon(self):
        self.check_case("wide_metal_m2e_notch_023", "M2.e", 1, 0.23)
        self.check_case("wide_metal_m2e_notch_025", "M2.e", 0, 0.25)

    def test_metal1_notch_between_very_wide_arms(self):
        self.check_case("wide_metal_m1f_notch_059", "M1.f", 1, 0.59)
        self.check_case("wide_metal_m1f_notch_061", "M1.f", 0, 0.61)

    def test_notch_equal_to_limit_passes(self):
        self.check_case("wide_metal_m1e_notch_022", "M1.e", 0, 0.22)

    def test_notch_between_arms_of_exactly_threshold_width(self):
        line = self.check_case("wide_metal_m1e_notch_arms_030", "M1.e", 0)
        self.assertIn("no wide line (widest 0.300 um)", line)

    def test_notch_run_of_exactly_one_um_is_exempt(self):
        line = self.check_case("wide_metal_m1e_notch_run_1000", "M1.e", 0)
        self.assertIn("none with a neighbour", line)
        self.check_case("wide_metal_m1e_notch_run_1005", "M1.e", 1, 0.21)

    def test_space_between_two_wide_lines(self):
        self.check_case("wide_metal_m1e_two_wide_lines_021", "M1.e", 1, 0.21)
        self.check_case("wide_metal_m1e_two_wide_lines_022", "M1.e", 0, 0.22)

    def test_help_says_a_notch_counts(self):
        code, output = run_check("wide_metal", "--help")
        show("wide_metal --help", code, output, "merged polygon")
        self.assertEqual(code, 0, output)
        self.assertIn("usage: wide_metal.py GDS [CELL]", output)
        self.assertIn("merged polygon (a notch", output)


if __name__ == "__main__":
    unittest.main()
