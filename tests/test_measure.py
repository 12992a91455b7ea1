import math
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402

PERIOD = 250e-12
VDD = 0.7


def clock(time, delay, edge=20e-12):
    """Trapezoid clock of PERIOD with its rising 50% crossing at delay + k PERIOD."""
    values = []
    for t in time:
        phase = (t - delay) % PERIOD
        if phase < edge / 2:
            v = 0.5 + phase / edge
        elif phase < PERIOD / 2 - edge / 2:
            v = 1.0
        elif phase < PERIOD / 2 + edge / 2:
            v = 1.0 - (phase - (PERIOD / 2 - edge / 2)) / edge
        elif phase < PERIOD - edge / 2:
            v = 0.0
        else:
            v = (phase - (PERIOD - edge / 2)) / edge
        values.append(VDD * v)
    return values


def loop_table(qerr, lock_at, codes):
    step = 1e-12
    time = [i * step for i in range(int(20 * PERIOD / step))]
    table = {"time": time, "out0": clock(time, 30e-12), "out90": clock(time, 30e-12 + PERIOD / 4 + qerr)}
    table["lock"] = [VDD if t >= lock_at else 0.0 for t in time]
    code_at = [codes[min(int(t / PERIOD), len(codes) - 1)] for t in time]
    for bit in range(8):
        table[f"f{7 - bit}"] = [VDD if (c >> (7 - bit)) & 1 else 0.0 for c in code_at]
    return table


CODE_NAMES = [f"f{7 - bit}" for bit in range(8)]


class EdgeTest(unittest.TestCase):
    def test_rising_crossing_known(self):
        time = [0.0, 1.0, 2.0, 3.0]
        values = [0.0, 0.2, 0.6, 0.7]
        self.assertAlmostEqual(measure.crossings(time, values, 0.35)[0], 1.375)

    def test_falling_not_taken_as_rising(self):
        time = [0.0, 1.0, 2.0]
        values = [0.7, 0.0, 0.0]
        self.assertEqual(measure.crossings(time, values, 0.35), [])
        self.assertAlmostEqual(measure.crossings(time, values, 0.35, rising=False)[0], 0.5)

    def test_paired_delay_sign(self):
        self.assertEqual(measure.paired_delays([0.0, 10.0], [3.0, 13.0], 5.0), [3.0, 3.0])
        # A signal edge just before the reference belongs to the previous cycle.
        self.assertEqual(measure.paired_delays([10.0], [9.0, 14.0], 5.0), [4.0])


class LoopFigureTest(unittest.TestCase):
    def test_known_error_positive_and_negative(self):
        for qerr in (1.5e-12, -2.0e-12):
            table = loop_table(qerr, 5 * PERIOD, [40, 41, 40, 41])
            figures = measure.loop_figures(table, VDD, PERIOD, CODE_NAMES)
            self.assertEqual(figures["locked"], 1)
            self.assertAlmostEqual(figures["qerr_ps"], qerr * 1e12, delta=0.05)
            self.assertAlmostEqual(figures["qerr_abs_ps"], abs(qerr) * 1e12, delta=0.05)

    def test_quarter_not_half(self):
        table = loop_table(PERIOD / 4, 5 * PERIOD, [40])
        figures = measure.loop_figures(table, VDD, PERIOD, CODE_NAMES)
        self.assertAlmostEqual(figures["qerr_ps"], 62.5, delta=0.1)

    def test_code_spread_in_both_orders(self):
        for codes in ([40, 42, 41], [42, 40, 41]):
            codes = [30] * 6 + codes * 5
            table = loop_table(0.0, 6 * PERIOD, codes)
            figures = measure.loop_figures(table, VDD, PERIOD, CODE_NAMES)
            self.assertEqual(figures["locked"], 0)
            self.assertEqual((figures["code_min"], figures["code_max"]), (40, 42))

    def test_lock_falling_again_is_not_locked(self):
        table = loop_table(0.0, 5 * PERIOD, [40])
        table["lock"][-10:] = [0.0] * 10
        self.assertEqual(measure.loop_figures(table, VDD, PERIOD, CODE_NAMES), {"locked": 0})

    def test_lock_time_reported(self):
        table = loop_table(0.0, 7 * PERIOD, [40])
        figures = measure.loop_figures(table, VDD, PERIOD, CODE_NAMES)
        self.assertAlmostEqual(figures["lock_ns"], 7 * PERIOD * 1e9, delta=0.002)


class TableTest(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(pathlib.Path(handle.name).unlink)
        return handle.name

    def test_reads_named_columns(self):
        path = self.write("time v(out0) lock\n0 0.1 0\n1e-12 0.2 0.7\n")
        table = measure.read_table(path, ["v(out0)", "lock"])
        self.assertEqual(table["lock"], [0.0, 0.7])

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_table("/nonexistent/loop.txt", ["lock"])

    def test_missing_column_fails(self):
        path = self.write("time lock\n0 0\n1e-12 0.7\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_table(path, ["out0"])

    def test_garbled_line_fails(self):
        path = self.write("time lock\n0 0\n1e-12 x\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_table(path, ["lock"])

    def test_short_line_fails(self):
        path = self.write("time lock\n0 0\n1e-12\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_table(path, ["lock"])

    def test_nan_fails(self):
        path = self.write("time lock\n0 0\n1e-12 nan\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_table(path, ["lock"])


if __name__ == "__main__":
    unittest.main()
