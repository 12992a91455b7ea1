import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import div8fit  # noqa: E402
from modelfit import FitError  # noqa: E402

VDD = 0.7
PERIOD = 250.0
STOP = 11000.0


def wave(edges, stop=STOP, step=0.5, rise=10.0, fall=10.0):
    """Waveform with linear edges centred on the given (time, rising) pairs, low at zero."""
    edges = sorted(edges)
    time, values = [], []
    t, index, level, start, target, span = 0.0, 0, 0.0, 0.0, 0.0, 1.0
    while t <= stop:
        while index < len(edges) and t >= edges[index][0] - (rise if edges[index][1] else fall) / 2:
            edge, rising = edges[index]
            span = rise if rising else fall
            start, target = edge - span / 2, VDD if rising else 0.0
            origin = level
            index += 1
        if t >= start and start > 0:
            fraction = min(1.0, (t - start) / span)
            level = origin + (target - origin) * fraction
        time.append(t)
        values.append(level)
        t += step
    return time, values


def clock(first=166.0, period=PERIOD, stop=STOP):
    rises = []
    t = first
    while t < stop - period:
        rises.append(t)
        t += period
    return rises, [(r, True) for r in rises] + [(r + period / 2, False) for r in rises]


def divided(input_rises, rise_delay, fall_delay, ratio=8, offset=8, glitches=True):
    edges = [(88.0, True), (102.0, False), (219.0, True), (240.0, False)] if glitches else []
    for k in range(offset, len(input_rises) - ratio // 2, ratio):
        edges.append((input_rises[k] + rise_delay, True))
        edges.append((input_rises[k + ratio // 2] + fall_delay, False))
    return edges


class Delays(unittest.TestCase):
    def measure(self, rise_delay, fall_delay, **options):
        rises, source_edges = clock()
        time, source = wave(source_edges)
        _, output = wave(divided(rises, rise_delay, fall_delay, **options))
        return div8fit.divider_delays(time, source, output, VDD, PERIOD)

    def test_known_delays(self):
        figures = self.measure(61.9, 53.9)
        self.assertAlmostEqual(figures["rise_ps"], 61.9, delta=0.05)
        self.assertAlmostEqual(figures["fall_ps"], 53.9, delta=0.05)
        self.assertGreaterEqual(len(figures["edges"]), div8fit.COUNT_PERIODS)

    def test_swapped_delays(self):
        figures = self.measure(40.0, 70.0)
        self.assertAlmostEqual(figures["rise_ps"], 40.0, delta=0.05)
        self.assertAlmostEqual(figures["fall_ps"], 70.0, delta=0.05)

    def test_seven_input_periods_fail(self):
        with self.assertRaises(FitError):
            self.measure(61.9, 53.9, ratio=7)

    def test_flat_input_fails(self):
        rises, _ = clock()
        time, output = wave(divided(rises, 61.9, 53.9))
        with self.assertRaises(FitError):
            div8fit.divider_delays(time, [0.0] * len(time), output, VDD, PERIOD)

    def test_missing_input_edge_fails(self):
        rises, source_edges = clock()
        gap = rises[30]
        time, source = wave([edge for edge in source_edges if abs(edge[0] - gap) > 1.0])
        _, output = wave(divided(rises, 61.9, 53.9))
        with self.assertRaises(FitError):
            div8fit.divider_delays(time, source, output, VDD, PERIOD)

    def test_short_run_fails(self):
        rises, source_edges = clock(stop=4000.0)
        time, source = wave(source_edges, stop=4000.0)
        _, output = wave(divided(rises, 61.9, 53.9), stop=4000.0)
        with self.assertRaises(FitError):
            div8fit.divider_delays(time, source, output, VDD, PERIOD)


class Edges(unittest.TestCase):
    def test_rise_and_fall_times(self):
        rises, _ = clock()
        edges = divided(rises, 61.9, 53.9, glitches=False)
        time, output = wave(edges, rise=10.0, fall=20.0)
        up = [t for t, rising in edges if rising]
        down = [t for t, rising in edges if not rising]
        self.assertAlmostEqual(div8fit.transition_time(time, output, VDD, up, True), 6.0, delta=0.05)
        self.assertAlmostEqual(div8fit.transition_time(time, output, VDD, down, False), 12.0, delta=0.05)

    def test_no_edge_fails(self):
        time = [float(t) for t in range(100)]
        with self.assertRaises(FitError):
            div8fit.transition_time(time, [0.0] * 100, VDD, [50.0], True)


class Table(unittest.TestCase):
    def write(self, folder, text):
        path = pathlib.Path(folder) / "run.txt"
        path.write_text(text)
        return path

    def test_run_figures(self):
        rises, source_edges = clock()
        edges = divided(rises, 61.9, 53.9)
        driver_edges = [(t - 4.0, not rising) for t, rising in edges]
        time, source = wave(source_edges, step=1.0)
        _, output = wave(edges, step=1.0, rise=10.0, fall=20.0)
        _, driver = wave(driver_edges, step=1.0, rise=15.0, fall=12.0)
        lines = ["time v(in) v(ckdiv) v(xdiv.q3b)"]
        lines += [f"{t * 1e-12:.6e} {a:.6f} {b:.6f} {c:.6f}" for t, a, b, c in zip(time, source, output, driver)]
        with tempfile.TemporaryDirectory() as folder:
            figures = div8fit.run_figures(self.write(folder, "\n".join(lines) + "\n"), VDD, PERIOD)
        expected = {"rise_ps": 61.9, "fall_ps": 53.9, "rise_time_ps": 6.0, "fall_time_ps": 12.0,
                    "driver_rise_ps": 9.0, "driver_fall_ps": 7.2}
        for name, value in expected.items():
            self.assertAlmostEqual(figures[name], value, delta=0.05, msg=name)

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            rows = "".join(f"{t}e-12 0 0\n" for t in range(5))
            path = self.write(folder, "time v(in) v(ckdiv)\n" + rows)
            with self.assertRaises(FitError):
                div8fit.run_figures(path, VDD, PERIOD)

    def test_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, "time v(in) v(ckdiv) v(xdiv.q3b)\n1 2 3 4\n2 x 3 4\n3 2 3 4\n")
            with self.assertRaises(FitError):
                div8fit.run_figures(path, VDD, PERIOD)


DIVIDER = """.subckt cestrel_div8 IN CKDIV VDD VSS
NINP INB IN VDD VDD pmos_lvt l=20n nfin=4
NINN INB IN VSS VSS nmos_lvt l=20n nfin=4
NT11 A1 Q1 VDD VDD pmos_lvt l=20n nfin=2
NOBP CKDIV Q3B VDD VDD pmos_lvt l=20n
+ nfin=6
NOBN CKDIV Q3B VSS VSS nmos_lvt l=20n nfin=6
Cwire0 INB VSS {0.15f*wire_scale*cap_scale}
Cwire2 A1 VSS {0.15f*wire_scale*cap_scale}
.ends
"""


class Cells(unittest.TestCase):
    def netlist(self, folder, divider=DIVIDER):
        folder = pathlib.Path(folder)
        (folder / "div8.spice").write_text(divider)
        (folder / "fanout.spice").write_text(".subckt cestrel_fanout A Y VDD VSS\n.ends\n")
        path = folder / "cells.spice"
        path.write_text('* cells\n.include "div8.spice"\n.include "fanout.spice"\n')
        return path

    def test_divider_is_taken_out(self):
        with tempfile.TemporaryDirectory() as folder:
            kept, divider = div8fit.split_cells(self.netlist(folder))
            text = "\n".join(kept)
            self.assertIn(str(pathlib.Path(folder) / "fanout.spice"), text)
            self.assertNotIn("div8.spice", text)
            devices = div8fit.kept_devices(divider)
            names = [line.split()[0] for line in devices]
            self.assertEqual(names, ["NINP", "NINN", "NOBP", "NOBN", "Cwire0"])
            self.assertIn("nfin=6", devices[2])

    def test_missing_inverter_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            _, divider = div8fit.split_cells(self.netlist(folder, DIVIDER.replace("NOBN", "NOXN")))
            with self.assertRaises(FitError):
                div8fit.kept_devices(divider)

    def test_moved_inverter_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            _, divider = div8fit.split_cells(self.netlist(folder, DIVIDER.replace("NINP INB IN", "NINP INB A1")))
            with self.assertRaises(FitError):
                div8fit.kept_devices(divider)

    def test_missing_divider_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(FitError):
                div8fit.split_cells(self.netlist(folder, DIVIDER.replace("cestrel_div8", "cestrel_div4")))


class Standin(unittest.TestCase):
    def test_delays_land_on_their_edges(self):
        text = div8fit.standin_text(["NINP INB IN VDD VDD pmos_lvt"], 0.665, 30.0, 40.0, 9.0, 6.0)
        last = next(line for line in text.splitlines() if line.startswith(".model div8_last"))
        self.assertIn("rise_delay=30.0000p", last)
        self.assertIn("fall_delay=40.0000p", last)
        self.assertIn("in_low=0.3325 in_high=0.3325", text)
        self.assertIn("t_rise=15.0000p t_fall=10.0000p", text)
        self.assertNotIn("{vdd}", text)


if __name__ == "__main__":
    unittest.main()
