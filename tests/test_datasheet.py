import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402


class WorstTest(unittest.TestCase):
    def test_upper_limit_takes_largest_in_both_orders(self):
        row = {"max": 3.0}
        for figures in ({"tt": 1.0, "ss_hot": 2.5}, {"ss_hot": 2.5, "tt": 1.0}):
            self.assertEqual(datasheet.worst(row, figures), ("ss_hot", 2.5))

    def test_lower_limit_takes_smallest_in_both_orders(self):
        row = {"min": 83.3}
        for figures in ({"tt": 120.0, "ff_cold": 102.5}, {"ff_cold": 102.5, "tt": 120.0}):
            self.assertEqual(datasheet.worst(row, figures), ("ff_cold", 102.5))

    def test_window_takes_farthest_from_centre(self):
        row = {"min": -2.0, "max": 2.0}
        for figures in ({"tt": 0.1, "ss_hot": -1.5}, {"ss_hot": -1.5, "tt": 0.1}):
            self.assertEqual(datasheet.worst(row, figures), ("ss_hot", -1.5))

    def test_no_figures(self):
        self.assertIsNone(datasheet.worst({"max": 1.0}, {}))


class InputTest(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(pathlib.Path(handle.name).unlink)
        return handle.name

    def test_values_by_row_and_corner(self):
        path = self.write("row,where,value,unit,netlist\npd_offset,tt,0.08,ps,configured\npd_offset,ss_hot,0.32,ps,configured\n")
        self.assertEqual(datasheet.read_values(path), {"pd_offset": {"tt": 0.08, "ss_hot": 0.32}})

    def test_missing_values_fail(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values("/nonexistent/values.csv")

    def test_garbled_value_fails(self):
        path = self.write("row,where,value,unit,netlist\npd_offset,tt,x,ps,configured\n")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values(path)

    def test_missing_report_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_report("/nonexistent/report.json")

    def test_stretch_notes(self):
        report = {"checks": {"spec": {"notes": [
            "stretch row quarter_phase_error_wire2x, met: 0.68 ps (at most 3) at ss_hot wire_scale=2.0",
            "stretch row random_jitter_stretch, not measured: there is no [[bench]] named jitter yet"]}}}
        self.assertEqual(datasheet.stretch_states(report),
                         {"quarter_phase_error_wire2x": "met", "random_jitter_stretch": "not measured"})

    def test_limit_text(self):
        self.assertEqual(datasheet.limit_text({"min": 10, "max": 40, "unit": "ns"}), "at least 10 and at most 40 ns")


class CiTimeTest(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".log", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(pathlib.Path(handle.name).unlink)
        return handle.name

    def test_wall_and_cpu_minutes(self):
        path = self.write("SIGNOFF OPEN\n\nreal\t48m30.000s\nuser\t250m0.000s\nsys\t10m30.000s\n")
        wall, cpu = datasheet.read_ci_time(path)
        self.assertAlmostEqual(wall, 48.5)
        self.assertAlmostEqual(cpu, 260.5)

    def test_user_and_sys_are_not_swapped_with_wall(self):
        path = self.write("real\t10m0.000s\nuser\t60m0.000s\nsys\t0m30.000s\n")
        wall, cpu = datasheet.read_ci_time(path)
        self.assertLess(wall, cpu)

    def test_missing_report_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_ci_time("/nonexistent/time.log")

    def test_garbled_report_fails(self):
        for text in ("real\t48m30s\nuser\tlong\nsys\t0m1.0s\n", "user\t1m0.0s\nsys\t0m1.0s\n",
                     "real\t1m0.0s\nreal\t1m0.0s\nsys\t0m1.0s\n"):
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.read_ci_time(self.write(text))


if __name__ == "__main__":
    unittest.main()
