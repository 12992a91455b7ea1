import math
import pathlib
import re
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import masterfit  # noqa: E402
import modelfit  # noqa: E402
from modelfit import FitError  # noqa: E402

SEGMENT = """.subckt cestrel_segment IN OUT SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 BANK0 BANK1 BANK2 BANK3 BANK4 BANK5 BANK6 BANK7 FINE VDD VSS
N1 A IN VDD VDD pmos_lvt l=20n nfin=4
N2 A IN VSS VSS nmos_lvt l=20n nfin=4
N3 B A VDD VDD pmos_lvt l=20n nfin=4
N9 BANK0 C BANK0 VSS nmos_lvt l=128n nfin=4
N17 FINE C FINE VSS nmos_lvt l=128n nfin=4
N48 T0 SEL0 M VSS nmos_lvt l=20n nfin=4
N49 T0 SELB0 M VDD pmos_lvt l=20n nfin=4
N64 MID M VDD VDD pmos_lvt l=20n nfin=4
N65 MID M VSS VSS nmos_lvt l=20n nfin=4
N66 OUT MID VDD VDD pmos_lvt l=20n nfin=6
N67 OUT MID VSS VSS nmos_lvt l=20n nfin=6
Cwire0 A VSS {0.15f*wire_scale*cap_scale}
Cwire1 IN VSS {0.15f*wire_scale*cap_scale}
Cwire5 BANK0 VSS {0.15f*wire_scale*cap_scale}
Cwire29 M VSS {0.15f*wire_scale*cap_scale}
Cwire46 OUT VSS {0.15f*wire_scale*cap_scale}
.ends cestrel_segment
"""


def body(text=SEGMENT):
    return text.strip().splitlines()[1:-1]


class DacTest(unittest.TestCase):
    def test_falling_levels_in_rising_voltage(self):
        levels = {(1, 16 + code): 0.7 - 0.02 * code for code in range(16)}
        points = masterfit.dac_points(levels)
        self.assertEqual(points[0][1], 15)
        self.assertEqual(points[-1][1], 0)
        self.assertAlmostEqual(points[0][0], 0.4)

    def test_same_code_in_two_units_averaged(self):
        levels = {(1, code): 0.1 + 0.03 * code for code in range(16)}
        levels[(1, 16)] = 0.1 + 0.001
        self.assertAlmostEqual(masterfit.dac_points(levels)[0][0], 0.1005)

    def test_missing_code_fails(self):
        with self.assertRaises(FitError):
            masterfit.dac_points({(1, code): 0.1 + 0.03 * code for code in range(15)})

    def test_spread_between_units_fails(self):
        levels = {(1, code): 0.1 + 0.03 * code for code in range(16)}
        levels[(1, 20)] = levels[(1, 4)] + 0.01
        with self.assertRaises(FitError):
            masterfit.dac_points(levels)

    def test_non_monotonic_fails(self):
        levels = {(1, code): 0.1 + 0.03 * code for code in range(16)}
        levels[(1, 7)], levels[(1, 8)] = levels[(1, 8)], levels[(1, 7)]
        with self.assertRaises(FitError):
            masterfit.dac_points(levels)


class LoadTest(unittest.TestCase):
    def test_units_hang_on_each_loaded_node(self):
        loads = masterfit.line_loads(body())
        units = [line for line in loads if line.startswith("N9_seg")]
        self.assertEqual([line.split()[2] for line in units], ["loaded1", "loaded2", "loaded3", "loaded4"])
        self.assertTrue(all(line.split()[1] == "BANK0" and line.split()[3] == "BANK0" for line in units))

    def test_select_gates_on_each_segment_output(self):
        loads = masterfit.line_loads(body())
        self.assertIn("N48_seg1 seg_in2 SEL0 seg_in2 VSS nmos_lvt l=20n nfin=4", loads)
        self.assertIn("N49_seg4 tail_m SELB0 tail_m VDD pmos_lvt l=20n nfin=4", loads)
        self.assertEqual(sum(1 for line in loads if line.startswith("N48_")), 4)

    def test_input_stage_kept_once(self):
        loads = masterfit.line_loads(body())
        self.assertIn("N1_input load_A IN VDD VDD pmos_lvt l=20n nfin=4", loads)
        self.assertIn("Cwire0_input load_A VSS {0.15f*wire_scale*cap_scale}", loads)
        self.assertFalse(any(line.startswith("N3") for line in loads))

    def test_line_wire_four_times(self):
        self.assertIn("Cwire5_lines BANK0 VSS {4*0.15f*wire_scale*cap_scale}", masterfit.line_loads(body()))

    def test_no_units_fails(self):
        with self.assertRaises(FitError):
            masterfit.line_loads([line for line in body() if not line.startswith(("N9", "N17"))])

    def test_output_stage(self):
        stage = masterfit.output_stage(body())
        self.assertIn("N64_out tail_mid tail_m VDD VDD pmos_lvt l=20n nfin=4", stage)
        self.assertIn("N67_out CKD tail_mid VSS VSS nmos_lvt l=20n nfin=6", stage)
        self.assertIn("Cwire46_out CKD VSS {0.15f*wire_scale*cap_scale}", stage)

    def test_missing_output_inverter_fails(self):
        with self.assertRaises(FitError):
            masterfit.output_stage([line for line in body() if not line.startswith("N66")])

    def test_segment_found_through_include(self):
        with tempfile.TemporaryDirectory() as folder:
            cell = pathlib.Path(folder) / "cestrel_segment.spice"
            cell.write_text(SEGMENT)
            cells = pathlib.Path(folder) / "cells.spice"
            cells.write_text(f'.include "{cell}"\n')
            self.assertEqual(modelfit.segment_body(cells), body())

    def test_missing_segment_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            cells = pathlib.Path(folder) / "cells.spice"
            cells.write_text("* nothing\n")
            with self.assertRaises(FitError):
                modelfit.segment_body(cells)


class RampTest(unittest.TestCase):
    def test_level_inverts_the_ramp(self):
        for delay in (30.0, 55.0, 80.0):
            level = masterfit.ramp_level(delay)
            self.assertAlmostEqual(-masterfit.RAMP_TAU_PS * math.log(1 - level / masterfit.RAMP_VOLTS), delay)

    def test_level_not_linear(self):
        # A linear 100 ps a volt would give 0.5 V at 50 ps.
        self.assertAlmostEqual(masterfit.ramp_level(50.0), 0.47001, places=4)

    def test_out_of_range_fails(self):
        for delay in (-1.0, 0.0, masterfit.RAMP_TAU_PS):
            with self.assertRaises(FitError):
                masterfit.ramp_level(delay)

    def test_table_takes_a_quarter_less_the_offset(self):
        table = masterfit.stage_table([(0, 232.0), (10, 240.0)], 8.0)
        values = [float(value) for value in table.split(", ")]
        self.assertEqual(values[0::2], [0, 10])
        self.assertAlmostEqual(values[1], masterfit.ramp_level(50.0), places=6)
        self.assertAlmostEqual(values[3], masterfit.ramp_level(52.0), places=6)

    def test_codes_out_of_order_fail(self):
        with self.assertRaises(FitError):
            masterfit.stage_table([(10, 240.0), (0, 232.0)], 8.0)


class CalibrationTest(unittest.TestCase):
    def test_first_step_takes_four_segments(self):
        # 4 ps too long in all: each segment 1 ps too long, so the offset rises by 1 ps.
        self.assertAlmostEqual(masterfit.next_offset([(10.0, 4.0)]), 11.0)

    def test_first_step_other_sign(self):
        self.assertAlmostEqual(masterfit.next_offset([(10.0, -2.0)]), 9.5)

    def test_secant_lands_on_a_line(self):
        # error = -4.2 (offset - 12.3)
        def error(offset):
            return -4.2 * (offset - 12.3)
        history = [(14.0, error(14.0)), (12.0, error(12.0))]
        self.assertAlmostEqual(masterfit.next_offset(history), 12.3)

    def test_rising_error_fails(self):
        with self.assertRaises(FitError):
            masterfit.next_offset([(10.0, 1.0), (11.0, 2.0)])

    def test_no_history_fails(self):
        with self.assertRaises(FitError):
            masterfit.next_offset([])


class StandinTableTest(unittest.TestCase):
    def delays(self):
        delays = {(c, f): 50.0 + 10.0 * c + 0.1 * f for c in range(8) for f in (0, 143)}
        delays.update({(2, f): 70.0 + 0.1 * f for f in range(40, 57)})
        return delays

    def test_meets_both_readings(self):
        delays = self.delays()
        seen = {(2, 47): (True, -0.7), (2, 48): (False, -0.1)}
        tables = loop.standin_tables(delays, seen, 2, [47, 48])
        by_code = dict(tables[2])
        self.assertAlmostEqual(by_code[47], 250.0 - 0.7)
        self.assertAlmostEqual(by_code[48], 250.0 - 0.1)
        # held at the lower reading's offset below it
        self.assertAlmostEqual(by_code[40], 250.0 - 0.7 - 4 * 0.1 * 7)

    def test_other_settings_take_the_nearer_offset(self):
        delays = self.delays()
        seen = {(2, 47): (True, -0.7), (2, 48): (False, -0.1)}
        tables = loop.standin_tables(delays, seen, 2, [47, 48])
        low = -0.7 - 4 * delays[(2, 47)]
        high = -0.1 - 4 * delays[(2, 48)]
        self.assertAlmostEqual(dict(tables[1])[0], 250.0 + 4 * delays[(1, 0)] + low)
        self.assertAlmostEqual(dict(tables[3])[0], 250.0 + 4 * delays[(3, 0)] + high)

    def test_setting_with_one_code_fails(self):
        delays = self.delays()
        del delays[(5, 143)]
        with self.assertRaises(loop.BenchError):
            loop.standin_tables(delays, {(2, 47): (True, -0.7), (2, 48): (False, -0.1)}, 2, [47, 48])

    def test_codes_cover_every_dac_code(self):
        for fine in (1, 20, 75, 140, 143):
            codes = loop.standin_codes(3, fine)
            self.assertEqual({f % 16 for _, f in codes}, set(range(16)))
            self.assertTrue({(3, f) for f in range(max(0, fine - 8), min(143, fine + 8) + 1)} <= set(codes))
            self.assertTrue(all(0 <= f <= 143 for _, f in codes))


class MasterTextTest(unittest.TestCase):
    def test_every_setting_weighted_by_its_select_line(self):
        tables = {c: [(0, 230.0 + c), (143, 260.0 + c)] for c in range(8)}
        text = masterfit.master_text(tables, [(0.1, 15), (0.6, 0)], 10.0, ["Cx IN VSS 1f"], ["Nout CKD x VSS VSS"],
                                     "test")
        self.assertEqual(len(re.findall(r"tanh\(\(V\(SEL\d,VSS\) - V\(VDD,VSS\)/2\)/0.05\)\)\*pwl\(V\(position\)", text)), 8)
        self.assertEqual(len(re.findall(r"0.5\*\(1 - tanh\(\(V\(BANK\d,VSS\)", text)), 8)
        self.assertIn("Cx seg_in1 VSS 1f", text)
        self.assertIn("Xseg4 seg_in4 tail_m delay loaded4 VDD VSS cestrel_segment_timed", text)
        self.assertIn("pwl(V(FINE,VSS), 0.10000, 15, 0.60000, 0)", text)

    def test_missing_setting_fails(self):
        with self.assertRaises(FitError):
            masterfit.master_text({c: [(0, 230.0), (143, 260.0)] for c in range(7)}, [], 10.0, [], [], "test")


if __name__ == "__main__":
    unittest.main()
