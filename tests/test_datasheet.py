import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet  # noqa: E402


class DatasheetTest(unittest.TestCase):
    def test_limits(self):
        self.assertEqual(datasheet.limit_text({"min": 0.95, "max": 1.05}), "0.95 to 1.05")
        self.assertEqual(datasheet.limit_text({"max": 3, "unit": "%"}), "3 % or less")
        self.assertEqual(datasheet.limit_text({"min": 45, "unit": "deg"}), "45 deg or more")
        self.assertEqual(datasheet.limit_text({"min": 0, "max": 0}), "0")

    def test_stretch_rows_in_both_directions(self):
        row = {"min": 112.5, "max": 137.5, "stretch": True}
        self.assertEqual(datasheet.status_of(None, row, [("tt", 110.6)]), "missed (stretch)")
        self.assertEqual(datasheet.status_of(None, row, [("tt", 140.0)]), "missed (stretch)")
        self.assertEqual(datasheet.status_of(None, row, [("tt", 125.0)]), "met (stretch)")
        self.assertEqual(datasheet.status_of(None, row, []), "not run (stretch)")

    def test_binding_rows(self):
        row = {"max": 3}
        self.assertEqual(datasheet.status_of({"status": "pass"}, row, []), "met")
        self.assertEqual(datasheet.status_of({"status": "fail"}, row, []), "failed")
        self.assertEqual(datasheet.status_of({"status": "fail", "pending": "why"}, row, []), "pending")
        self.assertEqual(datasheet.status_of(None, row, []), "not run")

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.Run(folder)

    def test_garbled_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "post.log")
            with open(path, "w") as handle:
                handle.write("q = 0.7\nf0_khz = 1.2.3\n")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.read_log(path)


if __name__ == "__main__":
    unittest.main()
