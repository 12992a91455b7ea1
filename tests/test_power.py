import os
import pathlib
import sys
import tempfile
import unittest
from unittest import mock

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import power  # noqa: E402
import power_logic  # noqa: E402

TOP_BLOCKS = {"bias", "inbuf", "fan_master", "fan_slave", "fan_ref", "fan_div", "fan_out0", "fan_cancel",
              "master", "slave", "cancel", "pd", "div", "clkdet", "codebuf", "dac", "out90", "out0"}
PERIOD = 2e-9
STEP = 10e-12


def square(high, low, duty, periods, delay=0.0):
    """A square wave sampled every STEP, with a known mean of high * duty + low * (1 - duty)."""
    time, values = [], []
    points = round(periods * PERIOD / STEP)
    for index in range(points + 1):
        t = index * STEP
        phase = ((t - delay) % PERIOD) / PERIOD
        time.append(t)
        values.append(high if phase < duty else low)
    return time, values


def clock(periods, delay=0.5e-9):
    """CKDIV rising at delay + k PERIOD with 20 ps edges."""
    time, values = [], []
    for index in range(round(periods * PERIOD / STEP) + 1):
        t = index * STEP
        phase = (t - delay) % PERIOD
        if phase < 20e-12:
            level = phase / 20e-12
        elif phase < PERIOD / 2:
            level = 1.0
        elif phase < PERIOD / 2 + 20e-12:
            level = 1.0 - (phase - PERIOD / 2) / 20e-12
        else:
            level = 0.0
        time.append(t)
        values.append(0.7 * level if t >= delay else 0.0)
    return time, values


def power_table(currents, periods=4, rail=0.7):
    """A wrdata table in which each block draws its current and the supply delivers their sum."""
    time, ckdiv = clock(periods)
    table = {"time": time, "v(VDD)": [rail] * len(time), "v(CKDIV)": ckdiv, "v(nbias)": [0.384] * len(time)}
    total = [0.0] * len(time)
    for block, wave in currents.items():
        table[f"i(vsup_{block})"] = wave
        total = [a + b for a, b in zip(total, wave)]
    table["i(vdd)"] = [-value for value in total]
    return table


class SupplySplit(unittest.TestCase):
    def test_every_top_instance_gets_its_own_supply(self):
        ports, body = power.top_body()
        self.assertIn("VDD", ports)
        lines, supplies = power.split_supplies(body)
        self.assertEqual(set(supplies), TOP_BLOCKS)
        self.assertEqual(len(set(supplies.values())), len(supplies))
        for line in lines:
            self.assertNotIn("VDD", line.split(), line)
        instances = [line for line in lines if line[0].lower() == "x"]
        self.assertEqual(len(instances), len(TOP_BLOCKS))
        for line in instances:
            block = line.split()[0][1:].lower()
            self.assertEqual(line.split().count(f"vdd_{block}"), 1, line)

    def test_block_added_to_the_top_is_picked_up(self):
        body = ["Xbias CKP CKN nbias VDD VSS cestrel_bias", "Xspare a b VDD VSS cestrel_fanout", "Cwire a VSS 1f"]
        lines, supplies = power.split_supplies(body)
        self.assertEqual(supplies, {"bias": "vdd_bias", "spare": "vdd_spare"})
        self.assertEqual(lines[1], "Xspare a b vdd_spare VSS cestrel_fanout")
        self.assertEqual(lines[2], "Cwire a VSS 1f")

    def test_decoupling_on_the_supply_gets_its_own(self):
        _, supplies = power.split_supplies(["Xbias CKP CKN nbias VDD VSS cestrel_bias", "Cdecap VDD VSS 10f"])
        self.assertEqual(supplies["cdecap"], "vdd_cdecap")

    def test_subcircuit_name_is_no_supply(self):
        with self.assertRaises(power.BenchError):
            power.split_supplies(["Xodd a b VSS VDD"])

    def test_instance_on_no_supply_fails(self):
        with self.assertRaises(power.BenchError):
            power.split_supplies(["Xbias CKP CKN nbias VDD VSS cestrel_bias", "Xdiv ck_div CKDIV VCC VSS cestrel_div8"])

    def test_garbled_instance_fails(self):
        with self.assertRaises(power.BenchError):
            power.split_supplies(["Xbias"])
        with self.assertRaises(power.BenchError):
            power.split_supplies(["Xbias CKP CKN nbias VDD VSS cestrel_bias", "xBIAS n VDD VSS cestrel_bias"])

    def test_top_without_subcircuit_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "top.sp"
            path.write_text("* top\n.subckt cestrel_top A VDD VSS\nXbias a VDD VSS cestrel_bias\n")
            with self.assertRaises(power.BenchError):
                power.top_body(path)
            with self.assertRaises(power.BenchError):
                power.top_body(pathlib.Path(folder) / "missing.sp")

    def test_deck_feeds_each_block_through_its_source(self):
        ports, body = power.top_body()
        lines, supplies = power.split_supplies(body)
        loads = {"ckdiv": 3.4e-15, "late": 0.7e-15, "clk_ok": 0.6e-15}
        with mock.patch.dict(os.environ, {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"}):
            deck = power.power_deck(1, 107, lines, supplies, loads, 16.2).splitlines()
        for block, node in supplies.items():
            self.assertIn(f"vsup_{block} VDD {node} 0", deck)
        self.assertIn("Clogic_ckdiv CKDIV VSS 3.4e-15", deck)
        self.assertIn("Cout90 OUT90 VSS 20f", deck)
        self.assertIn("vc1 C1 0 pwl(0 0 0.5n {1*vdd})", deck)
        self.assertIn("vb7 B7 0 pwl(0 0 0.5n {0*vdd})", deck)
        self.assertIn("tran 1p 16.200n uic", deck)


class WholeCycles(unittest.TestCase):
    def test_square_current_over_whole_cycles(self):
        time, current = square(1e-3, 0.1e-3, 0.25, 6, delay=0.5e-9)
        average = power.window_average(time, current, 0.5e-9, 0.5e-9 + 3 * PERIOD)
        self.assertAlmostEqual(average / 0.325e-3, 1.0, delta=0.01)

    def test_half_cycle_window_differs(self):
        time, current = square(1e-3, 0.0, 0.25, 6)
        self.assertAlmostEqual(power.window_average(time, current, 0.0, 1.5 * PERIOD) / 0.333e-3, 1.0, delta=0.01)

    def test_window_inside_a_sample_interpolates(self):
        time, values = [0.0, 1.0, 2.0], [0.0, 2.0, 2.0]
        self.assertAlmostEqual(power.window_average(time, values, 0.5, 1.5), 1.75)
        self.assertAlmostEqual(power.window_average(time, values, 1.25, 1.75), 2.0)

    def test_window_outside_the_run_fails(self):
        time, current = square(1e-3, 0.0, 0.5, 2)
        with self.assertRaises(measure.MeasureError):
            power.window_average(time, current, 0.0, 3 * PERIOD)
        with self.assertRaises(measure.MeasureError):
            power.window_average(time, current, PERIOD, PERIOD)
        with self.assertRaises(measure.MeasureError):
            power.window_average(time, current[:-1], 0.0, PERIOD)

    def test_rising_edges_after_the_settling(self):
        time, ckdiv = clock(6)
        edges = power.cycle_edges(time, ckdiv, 0.35, 4e-9, 2)
        self.assertEqual(len(edges), 3)
        for edge, expected in zip(edges, (4.51e-9, 6.51e-9, 8.51e-9)):
            self.assertAlmostEqual(edge, expected, delta=1e-12)

    def test_too_few_cycles_fail(self):
        time, ckdiv = clock(6)
        with self.assertRaises(measure.MeasureError):
            power.cycle_edges(time, ckdiv, 0.35, 9e-9, 2)


class BlockPowers(unittest.TestCase):
    def currents(self):
        time, bias = square(0.1e-3, 0.1e-3, 0.5, 4)
        _, inbuf = square(1e-3, 0.0, 0.25, 4, delay=0.5e-9)
        return {"bias": bias, "inbuf": inbuf}

    def test_known_powers(self):
        table = power_table(self.currents())
        edges = power.cycle_edges(table["time"], table["v(CKDIV)"], 0.35, 1e-9, 2)
        powers, total, cycles = power.block_powers(table, {"bias": "vdd_bias", "inbuf": "vdd_inbuf"}, edges)
        self.assertAlmostEqual(powers["bias"] / 0.07e-3, 1.0, delta=0.005)
        self.assertAlmostEqual(powers["inbuf"] / 0.175e-3, 1.0, delta=0.01)
        self.assertAlmostEqual(total / 0.245e-3, 1.0, delta=0.01)
        self.assertEqual(len(cycles), 2)

    def test_block_doubled_fails(self):
        table = power_table(self.currents())
        table["i(vsup_inbuf)"] = [2 * value for value in table["i(vsup_inbuf)"]]
        edges = power.cycle_edges(table["time"], table["v(CKDIV)"], 0.35, 1e-9, 2)
        with self.assertRaises(measure.MeasureError):
            power.block_powers(table, {"bias": "vdd_bias", "inbuf": "vdd_inbuf"}, edges)

    def test_swapped_sign_fails(self):
        supplies = {"bias": "vdd_bias", "inbuf": "vdd_inbuf"}
        table = power_table(self.currents())
        table["i(vdd)"] = [-value for value in table["i(vdd)"]]
        edges = power.cycle_edges(table["time"], table["v(CKDIV)"], 0.35, 1e-9, 2)
        with self.assertRaises(measure.MeasureError):
            power.block_powers(table, supplies, edges)
        table = power_table(self.currents())
        table["i(vsup_bias)"] = [-value for value in table["i(vsup_bias)"]]
        with self.assertRaises(measure.MeasureError):
            power.block_powers(table, supplies, edges)

    def test_block_missing_from_the_table_fails(self):
        table = power_table(self.currents())
        edges = power.cycle_edges(table["time"], table["v(CKDIV)"], 0.35, 1e-9, 2)
        with self.assertRaises(measure.MeasureError):
            power.block_powers(table, {"bias": "vdd_bias", "inbuf": "vdd_inbuf", "dac": "vdd_dac"}, edges)
        with self.assertRaises(measure.MeasureError):
            power.block_powers(table, {"bias": "vdd_bias"}, edges)

    def test_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "power.txt"
            path.write_text("time v(VDD) i(vdd)\n0 0.7 -1e-3\n1e-12 0.7 nan\n")
            with self.assertRaises(measure.MeasureError):
                measure.read_table(path, ["v(VDD)", "i(vdd)"])

    def test_settled_window_passes(self):
        table = power_table(self.currents())
        edges = power.cycle_edges(table["time"], table["v(CKDIV)"], 0.35, 1e-9, 2)
        nbias = power.check_settled(table, edges, [0.245e-3, 0.2451e-3])
        self.assertAlmostEqual(nbias[0], 0.384)

    def test_moving_nbias_fails(self):
        table = power_table(self.currents())
        table["v(nbias)"] = [0.380 + 0.5e6 * t for t in table["time"]]  # 1 mV a cycle
        edges = power.cycle_edges(table["time"], table["v(CKDIV)"], 0.35, 1e-9, 2)
        with self.assertRaises(measure.MeasureError):
            power.check_settled(table, edges, [0.245e-3, 0.245e-3])

    def test_moving_power_fails(self):
        table = power_table(self.currents())
        edges = power.cycle_edges(table["time"], table["v(CKDIV)"], 0.35, 1e-9, 2)
        for cycles in ([0.245e-3, 0.25e-3], [0.25e-3, 0.245e-3]):
            with self.assertRaises(measure.MeasureError):
                power.check_settled(table, edges, cycles)


LIBERTY = """library (cells) {
  capacitive_load_unit (1,ff);
  cell (BUFx2_ASAP7_75t_R) {
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
  }
  cell (BUFx8_ASAP7_75t_R) {
    pin (Y) {
      direction : output;
    }
    pin (A) {
      direction : input;
      capacitance : 0.852045;
      rise_capacitance : 0.9;
    }
  }
}
"""


class LogicInputLoads(unittest.TestCase):
    EXTRACTION = power_logic.Extraction(
        {"ckdiv": 2.54311e-15, "late": 0.215483e-15, "q": 0.3e-15},
        {"ckdiv": [("BUFx8_ASAP7_75t_R", "A", "I")],
         "late": [("BUFx2_ASAP7_75t_R", "A", "I"), ("INVx1_ASAP7_75t_R", "Y", "O"), ("AND2x2_ASAP7_75t_L", "B", "I")],
         "q": [("DFFHQNx1_ASAP7_75t_R", "QN", "O")]})

    def test_net_and_input_pins_of_each_port(self):
        loads = power.port_loads(self.EXTRACTION, ["ckdiv", "late"])
        self.assertEqual(loads["ckdiv"], (2.54311e-15, [("BUFx8_ASAP7_75t_R", "A")]))
        self.assertEqual(loads["late"], (0.215483e-15, [("BUFx2_ASAP7_75t_R", "A"), ("AND2x2_ASAP7_75t_L", "B")]))

    def test_missing_net_fails(self):
        with self.assertRaises(power.BenchError):
            power.port_loads(self.EXTRACTION, ["clk_ok"])

    def test_net_without_input_or_cell_fails(self):
        with self.assertRaises(power.BenchError):
            power.port_loads(self.EXTRACTION, ["q"])
        unnamed = power_logic.Extraction({"ckdiv": 2.5e-15}, {"ckdiv": [(None, "A", "I")]})
        with self.assertRaises(power.BenchError):
            power.port_loads(unnamed, ["ckdiv"])

    def test_pin_capacitance_of_the_named_cell(self):
        self.assertAlmostEqual(power.liberty_pin_capacitance(LIBERTY, "BUFx8_ASAP7_75t_R", "A") / 0.852045e-15, 1.0)
        self.assertAlmostEqual(power.liberty_pin_capacitance(LIBERTY, "BUFx2_ASAP7_75t_R", "A") / 0.5e-15, 1.0)
        text = LIBERTY.replace("(1,ff)", "(1,pf)")
        self.assertAlmostEqual(power.liberty_pin_capacitance(text, "BUFx2_ASAP7_75t_R", "A") / 0.5e-12, 1.0)

    def test_missing_cell_or_pin_fails(self):
        with self.assertRaises(power.BenchError):
            power.liberty_pin_capacitance(LIBERTY, "BUFx4_ASAP7_75t_R", "A")
        with self.assertRaises(power.BenchError):
            power.liberty_pin_capacitance(LIBERTY, "BUFx8_ASAP7_75t_R", "B")

    def test_routed_design_found_once(self):
        with tempfile.TemporaryDirectory() as folder:
            base = pathlib.Path(folder) / "results" / "asap7" / "cestrel_ctrl" / "base"
            base.mkdir(parents=True)
            for name in power.ROUTED[:2]:
                (base / name).write_text("x")
            with self.assertRaises(power.BenchError):
                power.routed_results(folder)
            (base / power.ROUTED[2]).write_text("x")
            self.assertEqual(power.routed_results(folder), base)
            other = pathlib.Path(folder) / "other"
            other.mkdir()
            for name in power.ROUTED:
                (other / name).write_text("x")
            with self.assertRaises(power.BenchError):
                power.routed_results(folder)
        with self.assertRaises(power.BenchError):
            power.routed_results(pathlib.Path(folder) / "gone")


if __name__ == "__main__":
    unittest.main()
