import math
import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import exchange as ex  # noqa: E402
import modelfit as mf  # noqa: E402

PERIOD = 250.0


def square(transitions, stop, start_level=0, step=0.5, vdd=0.7, slope=10.0):
    """Samples of a logic wave that toggles at each given time (ps), with linear edges."""
    time, values = [], []
    t = 0.0
    while t <= stop:
        level = float(start_level)
        for edge in transitions:
            if t >= edge + slope / 2:
                level = 1.0 - level
            elif t > edge - slope / 2:
                fraction = (t - edge + slope / 2) / slope
                level = level + (1.0 - 2 * level) * fraction
                break
        time.append(t)
        values.append(level * vdd)
        t += step
    return time, values


def clock(first, count, period=PERIOD):
    return [edge for k in range(count) for edge in (first + k * period, first + k * period + period / 2)]


def phase_table(ckdiv_ps=61.6, local_ps=82.1, divide=8, drift_ps=0.0):
    stop = 150.0 + 22 * PERIOD
    rises = [150.0 + k * PERIOD for k in range(22)]
    falls = [rises[k] + ckdiv_ps + (drift_ps if k > 12 else 0.0) for k in range(4, 22, divide)]
    ckdiv = sorted(falls + [fall - divide * PERIOD / 2 for fall in falls])
    time, ck0 = square(clock(150.0, 22), stop)
    _, div = square(ckdiv, stop)
    table = {"time": [t * 1e-12 for t in time], "v(ck0)": ck0, "v(ckdiv)": div}
    _, table["v(xcodebuf.ck_local)"] = square([edge + local_ps - ckdiv_ps for edge in ckdiv], stop)
    return table


class Phase(unittest.TestCase):
    def test_known_phase(self):
        figures = ex.phase_figures(phase_table(), 0.7, PERIOD)
        self.assertAlmostEqual(figures["ckdiv_ps"], 61.6, places=6)
        self.assertAlmostEqual(figures["local_ps"], 82.1, places=6)

    def test_divide_by_four_fails(self):
        with self.assertRaises(mf.FitError):
            ex.phase_figures(phase_table(divide=4), 0.7, PERIOD)

    def test_phase_still_moving_fails(self):
        with self.assertRaises(mf.FitError):
            ex.phase_figures(phase_table(drift_ps=1.0), 0.7, PERIOD)

    def test_missing_node_or_edges_fail(self):
        table = phase_table()
        del table["v(xcodebuf.ck_local)"]
        with self.assertRaises(mf.FitError):
            ex.phase_figures(table, 0.7, PERIOD)
        table = phase_table()
        table["v(ckdiv)"] = [0.7] * len(table["time"])
        with self.assertRaises(mf.FitError):
            ex.phase_figures(table, 0.7, PERIOD)


class NodeC(unittest.TestCase):
    def table(self, delay):
        stop = 7.3 * PERIOD
        time, ck0 = square(clock(50.0, 8), stop)
        # node C is inverted, so it starts high and falls after each rising ck0 edge
        _, node = square(clock(50.0 + delay, 8), stop, start_level=1)
        return {"time": [t * 1e-12 for t in time], "v(ck0)": ck0, f"v({mf.SLAVE_NODE_C})": node}

    def test_known_delay(self):
        self.assertAlmostEqual(ex.node_c_delay(self.table(33.9), 0.7, PERIOD), 33.9, places=6)

    def test_missing_node_fails(self):
        table = self.table(33.9)
        del table[f"v({mf.SLAVE_NODE_C})"]
        with self.assertRaises(mf.FitError):
            ex.node_c_delay(table, 0.7, PERIOD)


class Offset(unittest.TestCase):
    def test_known_offset_and_sign(self):
        self.assertAlmostEqual(ex.update_offset(82.1, 30.4, 33.9, PERIOD), 78.6, places=6)
        self.assertAlmostEqual(ex.update_offset(20.0, 30.4, 82.1, PERIOD), -31.7, places=6)

    def test_wraps_into_half_periods(self):
        self.assertAlmostEqual(ex.update_offset(200.0, 50.0, 20.0, PERIOD), -20.0, places=6)
        self.assertAlmostEqual(ex.update_offset(10.0, 30.0, 170.0, PERIOD), 120.0, places=6)

    def test_bad_inputs_fail(self):
        with self.assertRaises(mf.FitError):
            ex.update_offset(82.1, -30.4, 33.9, PERIOD)
        with self.assertRaises(mf.FitError):
            ex.update_offset(math.nan, 30.4, 33.9, PERIOD)


class Local(unittest.TestCase):
    def test_known_value(self):
        self.assertAlmostEqual(ex.parse_local("cal_local = 2.38e-11\nlocal_ps = 2.379869e+01\n"), 23.79869)

    def test_missing_repeated_or_garbled_fails(self):
        for text in ("node_c_ps = 3.5e+01\n", "local_ps = 2.3e+01\nlocal_ps = 2.4e+01\n", "local_ps = abc\n",
                     "local_ps = -2.3e+01\n", "Error: no such vector cal_local\nlocal_ps = 2.3e+01\n"):
            with self.assertRaises(Exception):
                ex.parse_local(text)


class Boundary(unittest.TestCase):
    def test_nearest_boundary_as_the_dither_run_takes_it(self):
        self.assertEqual(ex.dither_boundary(107), 112)
        self.assertEqual(ex.dither_boundary(103), 96)
        self.assertEqual(ex.dither_boundary(104), 112)
        self.assertEqual(ex.dither_boundary(75), 80)
        self.assertEqual(ex.dither_boundary(3), 16)
        self.assertEqual(ex.dither_boundary(140), 128)

    def test_out_of_range_fails(self):
        with self.assertRaises(mf.FitError):
            ex.dither_boundary(0)
        with self.assertRaises(mf.FitError):
            ex.dither_boundary(144)


class Jump(unittest.TestCase):
    def test_known_jump_in_steps(self):
        result = ex.exchange_jump({"up": (-0.9, 1850.0, "r"), "down": (0.5, 1850.0, "f")}, 0.15)
        self.assertAlmostEqual(result["jump_ps"], 0.9, places=9)
        self.assertAlmostEqual(result["steps"], 6.0, places=9)
        self.assertEqual((result["direction"], result["polarity"]), ("up", "r"))

    def test_worst_in_both_orders(self):
        for up, down in ((0.2, -0.7), (-0.7, 0.2), (0.7, 0.2), (0.2, 0.7)):
            result = ex.exchange_jump({"up": (up, 0.0, "r"), "down": (down, 0.0, "f")}, 0.1)
            self.assertAlmostEqual(result["jump_ps"], 0.7, places=9)
            self.assertEqual(result["direction"], "up" if abs(up) > abs(down) else "down")

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(mf.FitError):
            ex.exchange_jump({"up": (0.2, 0.0, "r")}, 0.1)
        with self.assertRaises(mf.FitError):
            ex.exchange_jump({"up": (math.nan, 0.0, "r"), "down": (0.1, 0.0, "f")}, 0.1)
        with self.assertRaises(mf.FitError):
            ex.exchange_jump({"up": (0.2, 0.0, "r"), "down": (0.1, 0.0, "f")}, 0.0)


if __name__ == "__main__":
    unittest.main()
