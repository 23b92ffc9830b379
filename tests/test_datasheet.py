# Datasheet script tests

import contextlib
import io
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import plot_datasheet


class TankRuns(unittest.TestCase):
    def test_lo_is_half_the_vco(self):
        runs = plot_datasheet.read_tank_runs(os.path.join(CASES, "datasheet_tune.log"))
        self.assertEqual([(code, control) for code, control, _ in runs], [(0, 0.9), (7, 0.9), (3, 0.2)])
        self.assertAlmostEqual(runs[0][2], 2.70, places=6)
        self.assertAlmostEqual(runs[1][2], 2.28, places=6)

    def test_garbled_log_fails(self):
        with self.assertRaises(ValueError):
            plot_datasheet.read_tank_runs(os.path.join(CASES, "datasheet_garbled.log"))

    def test_missing_log_fails(self):
        with self.assertRaises(OSError):
            plot_datasheet.read_tank_runs(os.path.join(CASES, "none.log"))


class ModelCsv(unittest.TestCase):
    def test_csv_without_writer_line_fails(self):
        with self.assertRaises(ValueError):
            plot_datasheet.read_model_csv(os.path.join(CASES, "datasheet_values.csv"))

    def test_transistor_points(self):
        points = plot_datasheet.read_written_csv(os.path.join(CASES, "datasheet_compress.csv"), "scripts/compress.tcl")
        self.assertEqual([row["input_dbm"] for row in points], [-27.0, 5.0])
        self.assertAlmostEqual(points[1]["compression_db"], -0.8736, places=6)

    def test_transistor_points_are_not_the_model(self):
        with self.assertRaises(ValueError):
            plot_datasheet.read_model_csv(os.path.join(CASES, "datasheet_compress.csv"))

    def test_garbled_or_missing_points_fail(self):
        with self.assertRaises(ValueError):
            plot_datasheet.read_written_csv(os.path.join(CASES, "datasheet_compress_garbled.csv"),
                                            "scripts/compress.tcl")
        with self.assertRaises(OSError):
            plot_datasheet.read_written_csv(os.path.join(CASES, "none.csv"), "scripts/compress.tcl")


class Table(unittest.TestCase):
    def table(self, rows):
        specs = {
            "tuning_low_edge": {"name": "tuning_low_edge", "figure": "tune.f_low_ghz", "max": 2.4,
                                "unit": "GHz", "about": "low edge"},
            "quadrature_mismatch": {"name": "quadrature_mismatch", "figure": "quad.err_deg", "max": 5,
                                    "unit": "deg", "about": "mismatch"},
            "conversion_gain": {"name": "conversion_gain", "figure": "gain.conv_db", "min": -6,
                                "unit": "dB", "about": "gain"},
            "model_agreement": {"name": "model_agreement", "figure": "model.fdiv_err_pct", "max": 1,
                                "unit": "%", "about": "agreement"},
        }
        original = plot_datasheet.read_rows, plot_datasheet.RUN
        plot_datasheet.read_rows = lambda: {name: specs[name] for name in rows}
        plot_datasheet.RUN = CASES
        try:
            output = io.StringIO()
            with contextlib.redirect_stdout(output):
                plot_datasheet.print_table(os.path.join(CASES, "datasheet_values.csv"))
        finally:
            plot_datasheet.read_rows, plot_datasheet.RUN = original
        return {line.split(" | ")[0].strip("| "): line.split(" | ") for line in output.getvalue().splitlines()[2:]}

    def test_min_typical_max(self):
        cells = self.table(["tuning_low_edge", "conversion_gain"])
        self.assertEqual(cells["low edge"][2:5], ["2.25", "2.3", "2.35"])
        self.assertEqual(cells["gain"][2:5], ["-4.2", "-3.7", "-3.5"])

    def test_worst_sample_follows_the_limit(self):
        cells = self.table(["quadrature_mismatch"])
        self.assertEqual(cells["mismatch"][5], "2.5")

    def test_unmeasured_row(self):
        cells = self.table(["model_agreement"])
        self.assertEqual(cells["agreement"][2], "not measured")
        self.assertIn("model", cells["agreement"][7])

    def test_corner_table(self):
        specs = {"tuning_low_edge": {"figure": "tune.f_low_ghz", "max": 2.4, "unit": "GHz"},
                 "quadrature_mismatch": {"figure": "quad.err_deg", "max": 5, "unit": "deg"}}
        original = plot_datasheet.read_rows
        plot_datasheet.read_rows = lambda: specs
        try:
            output = io.StringIO()
            with contextlib.redirect_stdout(output):
                plot_datasheet.print_corner_table(os.path.join(CASES, "datasheet_values.csv"))
        finally:
            plot_datasheet.read_rows = original
        lines = output.getvalue().splitlines()
        self.assertEqual(lines[2].split(" | ")[2:5], ["2.3", "2.25", "2.35"])
        self.assertEqual(lines[3].split(" | ")[3], "2.5 (worst of 2)")
        self.assertEqual(lines[3].split(" | ")[5], "1.5 (worst of 1)")

    def test_missing_values_fail(self):
        with self.assertRaises(OSError):
            plot_datasheet.print_table(os.path.join(CASES, "none.csv"))


if __name__ == "__main__":
    unittest.main()
