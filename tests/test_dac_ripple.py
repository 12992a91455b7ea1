import io
import pathlib
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stdout

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import dacripple  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VDD = 0.7
START = 1.285e-9
PERIOD = 250e-12
STEP = 1e-12
EDGE = 10e-12

# Rising and falling 50% crossings of each node C inside the window, in ps from its start.
CROSSINGS = {"v(xseg1.xseg.c)": (150.0, 30.0), "v(xseg2.xseg.c)": (215.0, 90.0),
             "v(xseg3.xseg.c)": (28.0, 152.0), "v(xseg4.xseg.c)": (92.0, 212.0),
             "v(xslave.xseg.c)": (143.0, 20.0)}


def node_c(t_ps, rise_ps, fall_ps):
    """Trapezoid with 10 ps edges whose 50% points are at rise_ps and fall_ps."""
    def ramp(centre):
        return min(1.0, max(0.0, (t_ps - centre) / (EDGE * 1e12) + 0.5))
    if rise_ps < fall_ps:
        level = ramp(rise_ps) - ramp(fall_ps)
    else:
        level = 1.0 - ramp(fall_ps) + ramp(rise_ps)
    return VDD * level


def fine(t_ps, dips):
    """0.2 V with triangular dips of (centre ps, depth V, half width ps)."""
    value = 0.2
    for centre, depth, width in dips:
        value -= depth * max(0.0, 1.0 - abs(t_ps - centre) / width)
    return value


def table_text(dips=(), crossings=CROSSINGS, vfine=(0.2, 0.2), skip=None, periods=1):
    names = ["v(fine)", "v(xdac.vfine)"] + list(crossings)
    lines = [" ".join(["time"] + names)]
    count = int(round(periods * PERIOD / STEP))
    for index in range(count + 1):
        t_ps = index * STEP * 1e12
        low, high = vfine
        row = [START + index * STEP, fine(t_ps % 250.0, dips), low + (high - low) * index / count]
        row += [node_c(t_ps % 250.0, *crossings[node]) if node != skip else 0.0 for node in crossings]
        lines.append(" ".join(f"{value:.10e}" for value in row))
    return "\n".join(lines) + "\n"


def levels_text(levels):
    names = ["V(vdd)", "v(vdd)"] + [f"v(xdac.v{k})" for k in range(1, 16)]
    return " ".join(names) + "\n" + " ".join(f"{value:.8e}" for value in [levels[0]] + list(levels)) + "\n"


EVEN = [VDD] + [VDD - 0.04 - 0.02 * k for k in range(15)]   # steps of 40 mV, then 20 mV, 0.38 V to ground


class LevelsTest(unittest.TestCase):
    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "dac_levels.txt"
            path.write_text(text)
            return dacripple.read_levels(path)

    def test_case_from_the_bench(self):
        levels = dacripple.read_levels(CASES / "dac_levels_tt.txt")
        self.assertEqual(len(levels), 16)
        self.assertAlmostEqual(levels[0], 0.7, places=6)
        self.assertAlmostEqual(1000 * dacripple.smallest_step(levels), 25.067, places=3)

    def test_smallest_step_in_volts(self):
        self.assertAlmostEqual(dacripple.smallest_step(self.read(levels_text(EVEN))), 0.02, places=9)

    def test_smallest_step_either_end(self):
        top = [VDD, VDD - 0.01] + [VDD - 0.05 - 0.03 * k for k in range(14)]
        self.assertAlmostEqual(dacripple.smallest_step(top), 0.01, places=9)
        bottom = [VDD] + [VDD - 0.04 * (k + 1) for k in range(15)]
        bottom[-1] = 0.005
        self.assertAlmostEqual(dacripple.smallest_step(bottom), 0.005, places=9)

    def test_string_out_of_order_fails(self):
        levels = list(EVEN)
        levels[5], levels[6] = levels[6], levels[5]
        with self.assertRaises(MeasureError):
            dacripple.smallest_step(levels)

    def test_missing_tap_fails(self):
        text = levels_text(EVEN).replace("v(xdac.v9)", "v(xdac.v99)")
        with self.assertRaises(MeasureError):
            self.read(text)

    def test_garbled_value_fails(self):
        text = levels_text(EVEN).replace("e-01", "e-O1", 1)
        with self.assertRaises(MeasureError):
            self.read(text)

    def test_empty_or_short_fails(self):
        with self.assertRaises(MeasureError):
            self.read("")
        with self.assertRaises(MeasureError):
            self.read(levels_text(EVEN).splitlines()[0] + "\n")


class RippleTest(unittest.TestCase):
    def table(self, **options):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "table.txt"
            path.write_text(table_text(**options))
            return dacripple.read_table(path, [dacripple.FINE, dacripple.VFINE] + dacripple.CROSSING_NODES)

    def test_flat_line_has_no_spread(self):
        spread, swing = dacripple.code_ripple(self.table(), VDD / 2)
        self.assertAlmostEqual(spread, 0.0, places=9)
        self.assertAlmostEqual(swing, 0.0, places=9)

    def test_dip_at_one_falling_crossing(self):
        # 12 mV under the slave's falling crossing only, 8 ps wide, away from every other crossing
        spread, _ = dacripple.code_ripple(self.table(dips=[(20.0, 0.012, 4.0)]), VDD / 2)
        self.assertAlmostEqual(spread, 0.012, places=6)

    def test_edge_matters(self):
        # the same dip under the slave's rising crossing is seen there, and a dip between crossings is not
        spread, _ = dacripple.code_ripple(self.table(dips=[(143.0, 0.006, 4.0)]), VDD / 2)
        self.assertAlmostEqual(spread, 0.006, places=6)
        spread, _ = dacripple.code_ripple(self.table(dips=[(120.0, 0.030, 4.0)]), VDD / 2)
        self.assertAlmostEqual(spread, 0.0, places=9)

    def test_half_way_down_a_dip(self):
        # crossing 2 ps from the centre of a 4 ps half-width dip reads half its depth
        spread, _ = dacripple.code_ripple(self.table(dips=[(94.0, 0.010, 4.0)]), VDD / 2)
        self.assertAlmostEqual(spread, 0.005, places=6)

    def test_vfine_swing(self):
        _, swing = dacripple.code_ripple(self.table(vfine=(0.2, 0.203)), VDD / 2)
        self.assertAlmostEqual(swing, 0.003, places=9)

    def test_node_that_never_switches_fails(self):
        with self.assertRaises(MeasureError):
            dacripple.code_ripple(self.table(skip="v(xseg3.xseg.c)"), VDD / 2)

    def test_two_periods_fail(self):
        with self.assertRaises(MeasureError):
            dacripple.code_ripple(self.table(periods=2), VDD / 2)

    def test_missing_column_fails(self):
        text = table_text().replace("v(xslave.xseg.c)", "v(xslave.xseg.d)")
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "table.txt"
            path.write_text(text)
            with self.assertRaises(MeasureError):
                dacripple.read_table(path, [dacripple.FINE, dacripple.VFINE] + dacripple.CROSSING_NODES)


class WorstTest(unittest.TestCase):
    def test_larger_either_order(self):
        self.assertEqual(dacripple.worst({6: 0.010, 9: 0.012}), 9)
        self.assertEqual(dacripple.worst({6: 0.012, 9: 0.010}), 6)
        self.assertEqual(dacripple.worst({9: 0.012, 6: 0.010}), 9)

    def test_tie_takes_the_lower_code(self):
        self.assertEqual(dacripple.worst({12: 0.010, 4: 0.010}), 4)

    def test_nothing_read_fails(self):
        with self.assertRaises(MeasureError):
            dacripple.worst({})


class BenchFolderTest(unittest.TestCase):
    def write_folder(self, folder, depth_at_code):
        (folder / "dac_levels.txt").write_text(levels_text(EVEN))
        for code in dacripple.CODES:
            dips = [(20.0, depth_at_code.get(code, 0.0), 4.0)]
            (folder / f"dac_ripple_code{code}.txt").write_text(table_text(dips=dips, vfine=(0.2, 0.2 + 0.0001 * code)))

    def figures(self, folder):
        output = io.StringIO()
        with redirect_stdout(output):
            dacripple.main(folder)
        return {name: float(value) for name, value in
                (line.split(" = ") for line in output.getvalue().splitlines())}

    def test_worst_code_over_the_step(self):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            self.write_folder(folder, {8: 0.004, 11: 0.005, 3: 0.001})
            figures = self.figures(folder)
        self.assertAlmostEqual(figures["dac_step_min_mv"], 20.0, places=3)
        self.assertAlmostEqual(figures["dac_ripple_at_code8_mv"], 4.0, places=3)
        self.assertAlmostEqual(figures["dac_ripple_at_code1_mv"], 0.0, places=3)
        self.assertEqual(figures["dac_ripple_code"], 11)
        self.assertAlmostEqual(figures["dac_ripple_fine_mv"], 5.0, places=3)
        self.assertAlmostEqual(figures["dac_ripple_vfine_mv"], 1.5, places=3)
        self.assertAlmostEqual(figures["dac_ripple_over_step"], 0.25, places=4)

    def test_missing_code_fails_the_run(self):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            self.write_folder(folder, {8: 0.004})
            (folder / "dac_ripple_code12.txt").unlink()
            result = subprocess.run([sys.executable, str(ROOT / "benches" / "dacripple.py"), name],
                                    capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("dac_ripple_code12.txt", result.stderr)
        self.assertNotIn("dac_ripple_over_step", result.stdout)

    def test_no_folder_fails(self):
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "dacripple.py")],
                                capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
