# Guard ring check tests

import tempfile
import unittest

from layouts import GRID, draw_pair_and_load, run_check, show


class GuardRingTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def measure(self, name, **options):
        path = draw_pair_and_load(**options).save(self.folder.name, "pair_and_load.gds")
        code, output = run_check("guard_ring", path)
        show(name, code, output, "guard ring")
        return code, output

    def test_closed_contacted_rings_pass(self):
        code, output = self.measure("closed rings")
        self.assertEqual(code, 0, output)
        self.assertIn("p+ ring 1: 5.680 x 5.180 um", output)
        self.assertIn("18 contacts (18 under Metal1), encloses 1 pair and 0 load devices", output)
        self.assertIn("n+ ring 2: 5.280 x 4.280 um", output)
        self.assertIn("encloses 0 pair and 1 load devices", output)

    def test_gap_of_one_grid_step_in_p_ring_fails(self):
        code, output = self.measure("p+ ring with a 5 nm gap", p_gap=GRID)
        self.assertEqual(code, 1, output)
        self.assertIn("guard ring open around pair device on inp and inn", output)

    def test_gap_of_one_grid_step_in_n_ring_fails(self):
        code, output = self.measure("n+ ring with a 5 nm gap", n_gap=GRID)
        self.assertEqual(code, 1, output)
        self.assertIn("guard ring open around load device", output)

    def test_ring_without_contacts_fails(self):
        code, output = self.measure("p+ ring without contacts", p_contacts=False)
        self.assertEqual(code, 1, output)
        self.assertIn("guard ring not contacted around pair device", output)

    def test_missing_p_ring_fails(self):
        code, output = self.measure("p+ ring deleted", p_ring=False)
        self.assertEqual(code, 1, output)
        self.assertIn("guard ring missing around pair device on inp and inn", output)

    def test_missing_n_ring_fails(self):
        code, output = self.measure("n+ ring deleted", n_ring=False)
        self.assertEqual(code, 1, output)
        self.assertIn("guard ring missing around load device", output)

    def test_pair_without_input_labels_is_an_error(self):
        code, output = self.measure("no input labels", labels=False)
        self.assertEqual(code, 2, output)
        self.assertIn("no label inp", output)


if __name__ == "__main__":
    unittest.main()
