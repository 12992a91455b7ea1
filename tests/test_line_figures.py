import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import line  # noqa: E402
import linefigures as lf  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def linear(tap, f):
    # the line_linear.log case: 50 ps, 12 ps a coarse step, 0.15 ps a fine code
    return 50 + 12 * tap + 0.15 * f


class ParseTest(unittest.TestCase):
    def setUp(self):
        self.text = (CASES / "line_linear.log").read_text()

    def test_known_delays_in_ps(self):
        delays = lf.parse_delays(self.text, lf.sweep_codes())
        self.assertEqual(len(delays), len(lf.sweep_codes()))
        self.assertAlmostEqual(delays[(0, 0)], 50.0, places=6)
        self.assertAlmostEqual(delays[(7, 144)], 155.6, places=6)
        self.assertAlmostEqual(delays[(3, 128)], 105.2, places=6)

    def test_missing_code_fails(self):
        text = "\n".join(line for line in self.text.splitlines() if not line.startswith("d_7_61 "))
        with self.assertRaises(lf.LineError):
            lf.parse_delays(text, lf.sweep_codes())

    def test_garbled_value_fails(self):
        text = self.text.replace("d_0_5               =  5.075000e-11", "d_0_5               =  5.07500Oe-11")
        with self.assertRaises(lf.LineError):
            lf.parse_delays(text, lf.sweep_codes())

    def test_negative_delay_fails(self):
        text = self.text.replace("=  5.075000e-11", "=  -5.075000e-11")
        with self.assertRaises(lf.LineError):
            lf.parse_delays(text, lf.sweep_codes())

    def test_duplicate_code_fails(self):
        text = self.text + "\nd_0_5               =  5.075000e-11 targ=  8.575000e-11 trig=  3.500000e-11\n"
        with self.assertRaises(lf.LineError):
            lf.parse_delays(text, lf.sweep_codes())

    def test_failed_measure_fails(self):
        with self.assertRaises(lf.LineError):
            lf.parse_delays((CASES / "line_failed.log").read_text(), [(0, 1), (0, 2)])

    def test_aborted_run_fails(self):
        text = self.text.replace("No. of Data Rows : 412", "doAnalyses: TRAN:  Timestep too small; trouble with node xdut.c", 1)
        with self.assertRaises(lf.LineError):
            lf.parse_delays(text, lf.sweep_codes())

    def test_empty_output_fails(self):
        with self.assertRaises(lf.LineError):
            lf.parse_delays("", lf.sweep_codes())


class FiguresTest(unittest.TestCase):
    def setUp(self):
        self.delays = {code: linear(*code) for code in lf.sweep_codes()}

    def test_known_figures(self):
        values = lf.figures(lf.parse_delays((CASES / "line_linear.log").read_text(), lf.sweep_codes()))
        self.assertAlmostEqual(values["seg_delay_min_ps"], 50.0, places=6)
        self.assertAlmostEqual(values["seg_delay_max_ps"], 155.6, places=6)
        self.assertAlmostEqual(values["bank_over_coarse"], 0.15 * 128 / 12, places=6)
        self.assertAlmostEqual(values["lsb_max_ps"], 0.15, places=6)
        self.assertEqual(values["nonmonotonic_steps"], 0)

    def test_worst_coarse_step_either_end(self):
        for tap in (0, 6):
            delays = dict(self.delays)
            for code in delays:
                if code[0] > tap:
                    delays[code] += 3.0
            values = lf.figures(delays)
            self.assertAlmostEqual(values["bank_over_coarse"], 0.15 * 128 / 15, places=6)

    def test_largest_step_either_sweep(self):
        for code, jump in (((0, 3), 0.4), ((7, 140), 0.3)):
            delays = dict(self.delays)
            for later in delays:
                if later[0] == code[0] and later[1] >= code[1]:
                    delays[later] += jump
            self.assertAlmostEqual(lf.figures(delays)["lsb_max_ps"], 0.15 + jump, places=6)

    def test_falling_steps_counted_rising_not(self):
        delays = dict(self.delays)
        delays[(0, 40)] -= 0.2
        delays[(7, 100)] += 0.1
        delays[(3, 144)] = delays[(3, 128)] - 0.5
        self.assertEqual(lf.figures(delays)["nonmonotonic_steps"], 2)

    def test_negative_coarse_step_fails(self):
        delays = dict(self.delays)
        delays[(4, 0)] = delays[(3, 0)] - 1.0
        with self.assertRaises(lf.LineError):
            lf.figures(delays)

    def test_missing_code_fails(self):
        delays = dict(self.delays)
        del delays[(5, 128)]
        with self.assertRaises(lf.LineError):
            lf.figures(delays)

    def test_buffer_pass_gives_the_ends(self):
        driven = {code: linear(*code) + 1.0 for code in lf.buffer_codes()}
        driven[(6, 0)] += 0.5
        values = lf.figures(self.delays, driven)
        self.assertAlmostEqual(values["seg_delay_min_ps"], 51.0, places=6)
        self.assertAlmostEqual(values["seg_delay_max_ps"], 156.6, places=6)
        self.assertAlmostEqual(values["bank_over_coarse"], 0.15 * 128 / 12.5, places=6)
        self.assertAlmostEqual(values["lsb_max_ps"], 0.15, places=6)
        driven[(3, 144)] = driven[(3, 128)] - 0.1
        self.assertEqual(lf.figures(self.delays, driven)["nonmonotonic_steps"], 1)

    def test_printed_form(self):
        printed = lf.format_figures(lf.figures(self.delays))
        self.assertEqual(printed[0], "seg_delay_min_ps = 50.000")
        self.assertEqual([text.split(" = ")[0] for text in printed],
                         ["seg_delay_min_ps", "seg_delay_max_ps", "bank_over_coarse", "lsb_max_ps", "nonmonotonic_steps"])


class CodeTest(unittest.TestCase):
    def test_gray_moves_one_bit(self):
        for code in range(15):
            self.assertEqual(bin(lf.gray(code) ^ lf.gray(code + 1)).count("1"), 1)
        self.assertEqual(lf.gray(15), 8)

    def test_line_states(self):
        self.assertEqual(lf.line_state(2, 17), {"tap": 2, "units": 1, "dac": 1, "fine": "vfine"})
        self.assertEqual(lf.line_state(0, 143), {"tap": 0, "units": 8, "dac": 15, "fine": "vfine"})
        self.assertEqual(lf.line_state(7, 144)["fine"], "on")
        with self.assertRaises(lf.LineError):
            lf.line_state(8, 0)
        with self.assertRaises(lf.LineError):
            lf.line_state(0, 145)

    def test_stand_in_levels(self):
        text = "\n".join(line.control_part([(2, 17)], 0.7, False, "0.5p", {2: 200}))
        self.assertIn("alter vsel2 dc=0.7", text)
        self.assertIn("alter vselb2 dc=0", text)
        self.assertIn("alter vbank0 dc=0\n", text)      # unit 0 on: line at VSS
        self.assertIn("alter vbank1 dc=0.7", text)
        self.assertIn("alter vd0 dc=0.7", text)         # d = 1 is Gray 0001
        self.assertIn("alter vd1 dc=0\n", text)
        self.assertIn("alter rfon 1e12", text)

    def test_on_rail_code(self):
        text = "\n".join(line.control_part([(7, 144)], 0.7, False, "0.5p", {7: 300}))
        self.assertIn("alter vfvf dc=0\n", text)
        self.assertIn("alter rfon 1k", text)
        self.assertIn("alter vbank7 dc=0\n", text)


class BufferPassTest(unittest.TestCase):
    def test_buffer_levels(self):
        text = "\n".join(line.control_part([(3, 128)], 0.7, True, "0.5p", {3: 300}))
        self.assertIn("alter vc3 dc=0.7", text)
        self.assertIn("alter vc2 dc=0\n", text)
        self.assertIn("alter vb7 dc=0.7", text)         # Bi = 1 turns unit i on
        self.assertIn("alter vfoff dc=0.7", text)
        self.assertIn("alter vfon dc=0\n", text)

    def test_dac_code_refused(self):
        with self.assertRaises(lf.LineError):
            line.control_part([(3, 5)], 0.7, True, "0.5p", {3: 300})

    def test_settled_lines(self):
        levels = [0.0] * 8 + [0.7, 0.7]
        text = "\n".join(f"l_2_128_{k}            =  {v:.6e}" for k, v in enumerate(levels))
        line.check_settled(text, [(2, 128)], 0.7)
        with self.assertRaises(lf.LineError):
            line.check_settled(text.replace("l_2_128_9            =  7.000000e-01", "l_2_128_9            =  6.960000e-01"), [(2, 128)], 0.7)
        with self.assertRaises(lf.LineError):
            line.check_settled(text.replace("l_2_128_5            =  0.000000e+00", "l_2_128_5            =  4.000000e-02"), [(2, 128)], 0.7)
        with self.assertRaises(lf.LineError):
            line.check_settled(text, [(2, 144)], 0.7)


if __name__ == "__main__":
    unittest.main()
