# Bad input tests for the three checks

import os
import tempfile
import unittest

from layouts import Drawing, draw_tie, run_check, show

SCRIPTS = ("guard_ring", "latchup", "wide_metal")


class BadInputTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        drawing = Drawing("only")
        draw_tie(drawing, 0.0, 0.0)
        self.good = drawing.save(self.folder.name, "good.gds")

    def tearDown(self):
        self.folder.cleanup()

    def assert_refused(self, name, path, cell, message):
        for script in SCRIPTS:
            with self.subTest(script=script):
                code, output = run_check(script, path, cell)
                show(f"{script} on {name}", code, output, "error")
                self.assertEqual(code, 2, output)
                self.assertIn(f"{script}: error:", output)
                self.assertIn(message, output)

    def test_missing_file(self):
        path = os.path.join(self.folder.name, "absent.gds")
        self.assert_refused("a missing file", path, None, "no GDS file at")

    def test_missing_cell(self):
        self.assert_refused("a missing cell", self.good, "comparator", "has no cell named comparator (cells: only)")

    def test_text_file(self):
        path = os.path.join(self.folder.name, "notes.gds")
        with open(path, "w") as stream:
            stream.write("this is not a layout\n")
        self.assert_refused("a text file", path, None, "is not a GDS stream")

    def test_truncated_file(self):
        with open(self.good, "rb") as stream:
            data = stream.read()
        path = os.path.join(self.folder.name, "truncated.gds")
        with open(path, "wb") as stream:
            stream.write(data[: len(data) // 2])
        self.assert_refused("a truncated GDS", path, None, "cannot read")

    def test_several_top_cells_need_a_name(self):
        drawing = Drawing("first")
        drawing.layout.create_cell("second")
        path = drawing.save(self.folder.name, "two.gds")
        self.assert_refused("two top cells", path, None, "several top cells (first, second)")


if __name__ == "__main__":
    unittest.main()
