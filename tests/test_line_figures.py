import pathlib
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import line  # noqa: E402
import linefigures as lf  # noqa: E402
import modelfit  # noqa: E402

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

    def test_gmin_stepping_then_source_stepping_is_read(self):
        stepping = "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n" \
                   "Warning: True gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n"
        delays = lf.parse_delays(stepping + self.text, lf.sweep_codes())
        self.assertAlmostEqual(delays[(0, 0)], 50.0, places=6)

    def test_failed_source_stepping_fails(self):
        stepping = "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
        with self.assertRaises(lf.LineError):
            lf.parse_delays(stepping + self.text, lf.sweep_codes())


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

    def test_junctions(self):
        self.assertEqual(lf.junctions(4), "asej={4*7.29e-16} adej={4*7.29e-16} "
                                          "psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}")
        self.assertIn("asej={6*7.29e-16}", lf.junctions(6))


CELLS = """.subckt cestrel_segment IN OUT BANK0 FINE VDD VSS
N9 BANK0 C BANK0 VSS nmos_lvt l=128n nfin=4 asej={ 4 * 7.29e-16 } adej={ 4 * 7.29e-16 } psej={ 4 * 2.7e-08 + 5.4e-08 } pdej={ 4 * 2.7e-08 + 5.4e-08 }
.ends
"""


class DeckTest(unittest.TestCase):
    def test_code_levels(self):
        text = "\n".join(line.control_part([(2, 17)], 0.7, "1p", {(2, 17): 123.45}))
        self.assertIn("alter vc2 dc=0.7", text)
        self.assertIn("alter vc3 dc=0\n", text)
        self.assertIn("alter vb0 dc=0.7", text)         # Bi = 1 turns unit i on
        self.assertIn("alter vb1 dc=0\n", text)
        self.assertIn("alter vd0 dc=0.7", text)         # d = 1 is Gray 0001
        self.assertIn("alter vd1 dc=0\n", text)
        self.assertIn("alter vfon dc=0\n", text)
        self.assertIn("alter vfoff dc=0\n", text)
        self.assertIn("alter vfvf dc=0.7", text)
        self.assertIn("tran 1p 123.5p", text)
        self.assertNotIn("reach_", text)

    def test_on_rail_code(self):
        text = "\n".join(line.control_part([(7, 144)], 0.7, "1p", {(7, 144): 300}))
        self.assertIn("alter vfon dc=0.7", text)
        self.assertIn("alter vfvf dc=0\n", text)
        self.assertIn("alter vb7 dc=0.7", text)

    def test_held_state(self):
        self.assertEqual(line.held_state(2, 17), (1, False))
        self.assertEqual(line.held_state(0, 143), (8, False))
        self.assertEqual(line.held_state(7, 144), (8, True))

    def test_held_nodes(self):
        deck = line.netlist_part("header.spice", "cells.spice", CELLS, 0.7, (3, False))
        held = [text for text in deck if text.startswith(".ic ")]
        self.assertEqual(len(held), 1)
        self.assertIn("v(xbuf.bank2_hold)=0 v(xbuf.bank3_hold)=0.7", held[0])
        self.assertIn("v(xbuf.fon_hold)=0.7 v(xbuf.foff_hold)=0", held[0])
        deck = line.netlist_part("header.spice", "cells.spice", CELLS, 0.7, (8, True))
        held = [text for text in deck if text.startswith(".ic ")][0]
        self.assertIn("v(xbuf.bank7_hold)=0 ", held)
        self.assertIn("v(xbuf.fon_hold)=0 ", held)

    def test_junctions_on_every_device(self):
        deck = line.netlist_part("header.spice", "cells.spice", CELLS, 0.7, (0, False))
        devices = [text for text in deck if text[:1] in ("N", "n")]
        self.assertEqual(len(devices), 24)    # next-segment inputs, the other segments and the canceller
        for device in devices:
            self.assertIn("asej=", device)
            self.assertIn("pdej=", device)


class RunLengthTest(unittest.TestCase):
    def setUp(self):
        self.taps = [30.0 + 10.0 * k for k in range(8)]      # tap crossings of the first run
        self.first = ((7, 0), 120.0)

    def test_reach(self):
        text = "reach_in            =  2.000000e-11\n" + "\n".join(
            f"reach_{k}             =  {(30.0 + 10.0 * k) * 1e-12:.6e}" for k in range(8))
        reach_in, taps = line.parse_reach(text)
        self.assertAlmostEqual(reach_in, 20.0, places=6)
        self.assertAlmostEqual(taps[7], 100.0, places=6)
        with self.assertRaises(lf.LineError):
            line.parse_reach(text.replace("reach_3 ", "reach_x "))
        with self.assertRaises(lf.LineError):
            line.parse_reach(text.replace("2.000000e-11", "2.00O000e-11"))
        with self.assertRaises(lf.LineError):
            line.parse_reach(text.replace("reach_in            =  2.000000e-11", "reach_in            =  -2.000000e-11"))

    def test_first_run_along_the_chain(self):
        # tap 2 crosses 50 ps before tap 7, so code 2/0 is 70 ps, and each code may add 0.5 ps
        self.assertAlmostEqual(line.delay_bound(2, 0, {}, self.first, self.taps), 70.0 + line.TAP_MARGIN_PS)
        self.assertAlmostEqual(line.delay_bound(7, 10, {}, self.first, self.taps),
                               120.0 + 10 * line.STEP_BOUND_PS + line.TAP_MARGIN_PS)

    def test_nearest_code_below(self):
        delays = {(0, 15): 50.0, (0, 3): 48.0, (0, 20): 51.0, (7, 15): 120.0}
        self.assertAlmostEqual(line.delay_bound(0, 17, delays, self.first, self.taps),
                               50.0 + 2 * line.STEP_BOUND_PS + line.MARGIN_PS)

    def test_growth_of_a_swept_tap(self):
        # tap 3 has only f = 0, and tap 0 grew by 21 ps and tap 7 by 22 ps up to f = 128
        delays = {(3, 0): 80.0, (0, 0): 40.0, (0, 128): 61.0, (7, 0): 120.0, (7, 128): 142.0}
        self.assertAlmostEqual(line.delay_bound(3, 128, delays, self.first, self.taps), 102.0 + line.MARGIN_PS)
        delays[(0, 128)], delays[(7, 128)] = 62.0, 141.0
        self.assertAlmostEqual(line.delay_bound(3, 128, delays, self.first, self.taps), 102.0 + line.MARGIN_PS)

    def test_code_below_the_first_run_fails(self):
        with self.assertRaises(lf.LineError):
            line.delay_bound(2, 3, {}, ((2, 10), 70.0), self.taps)

    def test_sweep_step(self):
        def taps(spacing):
            return [30.0 + spacing * k for k in range(7)] + [30.0 + spacing * 7 + 5.0]
        self.assertAlmostEqual(line.sweep_step(taps(10.01)), 1.0)
        self.assertAlmostEqual(line.sweep_step(taps(9.8)), 1.0)
        self.assertAlmostEqual(line.sweep_step(taps(7.63)), 0.75)
        self.assertAlmostEqual(line.sweep_step(taps(13.75)), 1.0)
        self.assertAlmostEqual(line.sweep_step(taps(5.0)), 0.5)
        with self.assertRaises(lf.LineError):
            line.sweep_step(taps(2.0))

    def test_deck_order(self):
        decks = line.deck_order([(3, 144), (7, 17), (0, 0), (3, 0), (0, 144), (7, 0), (0, 16)])
        self.assertEqual(decks, [((0, False), [(0, 0), (7, 0)]), ((1, False), [(0, 16), (7, 17)]),
                                 ((8, True), [(0, 144)]), ((0, False), [(3, 0)]), ((8, True), [(3, 144)])])


def levels_text(code, levels):
    return "\n".join(f"l_{code[0]}_{code[1]}_{k}            =  {v:.6e}" for k, v in enumerate(levels))


class SettledTest(unittest.TestCase):
    # bank0 to bank7, fine, node C, vfine
    def test_fine_on_vfine(self):
        levels = [0.0] * 3 + [0.7] * 5 + [0.45, 0.7, 0.45]
        text = levels_text((2, 60), levels)
        line.check_settled(text, [(2, 60)], 0.7)
        with self.assertRaises(lf.LineError):
            line.check_settled(text.replace("l_2_60_8            =  4.500000e-01",
                                            "l_2_60_8            =  4.400000e-01"), [(2, 60)], 0.7)
        with self.assertRaises(lf.LineError):
            line.check_settled(text.replace("l_2_60_9            =  7.000000e-01",
                                            "l_2_60_9            =  6.960000e-01"), [(2, 60)], 0.7)
        with self.assertRaises(lf.LineError):
            line.check_settled(text.replace("l_2_60_5            =  7.000000e-01",
                                            "l_2_60_5            =  6.600000e-01"), [(2, 60)], 0.7)
        with self.assertRaises(lf.LineError):
            line.check_settled(text, [(2, 61)], 0.7)

    def test_fine_on_rail(self):
        levels = [0.0] * 8 + [0.0, 0.7, 0.05]
        line.check_settled(levels_text((7, 144), levels), [(7, 144)], 0.7)
        with self.assertRaises(lf.LineError):
            line.check_settled(levels_text((7, 143), levels), [(7, 143)], 0.7)

    def test_missing_or_garbled_level_fails(self):
        levels = [0.0] * 8 + [0.0, 0.7, 0.05]
        text = levels_text((7, 144), levels)
        with self.assertRaises(lf.LineError):
            line.check_settled(text.replace("l_7_144_9            =  7.000000e-01\n", ""), [(7, 144)], 0.7)
        with self.assertRaises(lf.LineError):
            line.check_settled(text.replace("7.000000e-01", "7.0000O0e-01"), [(7, 144)], 0.7)


class ContextFiguresTest(unittest.TestCase):
    def setUp(self):
        self.static = {(1, f): 60.0 + 0.15 * (f - 96) for f in range(96, 128)}

    def shifted(self, shift):
        return {code: delay + shift for code, delay in self.static.items()}

    def test_known_answer(self):
        values = lf.context_figures({"slave": self.shifted(0.3)}, self.static)
        self.assertAlmostEqual(values["lsb_max_context_ps"], 0.15, places=9)
        self.assertEqual(values["nonmonotonic_context_steps"], 0)
        self.assertAlmostEqual(values["context_shift_ps"], 0.3, places=9)

    def test_doubled_step(self):
        delays = self.shifted(0.0)
        for f in range(112, 128):
            delays[(1, f)] += 0.15      # the step from 111 to 112 reads 0.30 ps
        values = lf.context_figures({"slave": delays}, self.static)
        self.assertAlmostEqual(values["lsb_max_context_ps"], 0.30, places=9)
        self.assertAlmostEqual(values["context_shift_ps"], 0.15, places=9)

    def test_falling_step_and_negative_shift(self):
        delays = self.shifted(0.0)
        delays[(1, 110)] = delays[(1, 109)] - 0.05
        values = lf.context_figures({"slave": delays}, self.static)
        self.assertEqual(values["nonmonotonic_context_steps"], 1)
        self.assertAlmostEqual(values["context_shift_ps"], -0.2, places=9)
        self.assertAlmostEqual(values["lsb_max_context_ps"], 0.35, places=9)     # 110 to 111

    def test_worst_segment_either_order(self):
        small, large = self.shifted(-0.1), self.shifted(0.4)
        large[(1, 120)] += 0.1
        for order in (("a", "b"), ("b", "a")):
            context = dict(zip(order, (small, large)))
            values = lf.context_figures(context, self.static)
            self.assertAlmostEqual(values["lsb_max_context_ps"], 0.25, places=9)
            self.assertAlmostEqual(values["context_shift_ps"], 0.5, places=9)
        low = self.shifted(-0.6)
        for order in (("a", "b"), ("b", "a")):
            values = lf.context_figures(dict(zip(order, (low, large))), self.static)
            self.assertAlmostEqual(values["context_shift_ps"], -0.6, places=9)

    def test_falls_counted_in_every_segment(self):
        first, second = self.shifted(0.0), self.shifted(0.0)
        first[(1, 100)] -= 0.2
        second[(1, 120)] -= 0.2
        values = lf.context_figures({"slave": first, "segment 1": second}, self.static)
        self.assertEqual(values["nonmonotonic_context_steps"], 2)

    def test_worse_of_static_and_context(self):
        static = {"lsb_max_ps": 0.17, "nonmonotonic_steps": 0}
        context = {"lsb_max_context_ps": 0.21, "nonmonotonic_context_steps": 2}
        self.assertEqual(lf.worst_figures(static, context), {"lsb_max_ps": 0.21, "nonmonotonic_steps": 2})
        static = {"lsb_max_ps": 0.25, "nonmonotonic_steps": 3}
        self.assertEqual(lf.worst_figures(static, context), {"lsb_max_ps": 0.25, "nonmonotonic_steps": 3})

    def test_missing_input_fails(self):
        with self.assertRaises(lf.LineError):
            lf.context_figures({}, self.static)
        with self.assertRaises(lf.LineError):
            lf.context_figures({"slave": {(1, 100): 60.6}}, self.static)
        delays = self.shifted(0.0)
        delays[(1, 128)] = 65.0
        with self.assertRaises(lf.LineError):
            lf.context_figures({"slave": delays}, self.static)

    def test_parsed_by_path(self):
        text = "ds_1_100            =  6.210000e-11 targ=  3.6e-10 trig=  3.0e-10\n" \
               "dm_1_100            =  6.230000e-11 targ=  3.7e-10 trig=  3.1e-10\n"
        self.assertAlmostEqual(lf.parse_delays(text, [(1, 100)], "ds")[(1, 100)], 62.1, places=6)
        self.assertAlmostEqual(lf.parse_delays(text, [(1, 100)], "dm")[(1, 100)], 62.3, places=6)
        with self.assertRaises(lf.LineError):
            lf.parse_delays(text, [(1, 100)], "d")
        with self.assertRaises(lf.LineError):
            lf.parse_delays(text.replace("6.210000e-11", "6.21OOOOe-11"), [(1, 100)], "ds")


TOP_CELLS = "\n".join(f".subckt {name} A B\n.ends" for name in (
    "cestrel_segment", "cestrel_fanout", "cestrel_codebuf", "cestrel_dac", "cestrel_pdreplica", "cestrel_pd",
    "cestrel_outbuf", "cestrel_kickcancel"))


class ContextDeckTest(unittest.TestCase):
    def test_codes_around_the_lock_code(self):
        self.assertEqual(line.context_codes((1, 105)), [(1, f) for f in range(96, 128)])
        self.assertEqual(line.context_codes((0, 73)), [(0, f) for f in range(64, 96)])
        self.assertEqual(line.context_codes((3, 71)), [(3, f) for f in range(48, 80)])
        self.assertEqual(line.context_codes((0, 3)), [(0, f) for f in range(0, 32)])
        self.assertEqual(line.context_codes((2, 140)), [(2, f) for f in range(112, 144)])

    def test_lock_code(self):
        self.assertEqual(line.lock_code(None, "ss_hot", 1.0), (0, 73))
        self.assertEqual(line.lock_code(None, "tt", 2.0), (1, 64))
        self.assertEqual(line.lock_code("2/101", "tt", 1.0), (2, 101))
        with self.assertRaises(lf.LineError):
            line.lock_code(None, "ss", 1.0)
        with self.assertRaises(lf.LineError):
            line.lock_code("2-101", "tt", 1.0)

    def test_measures_in_context(self):
        text = "\n".join(line.control_part([(1, 100)], 0.7, "1p", {(1, 100): 360.0}, fixture=line.CONTEXT))
        self.assertIn("meas tran ds_1_100 trig v(ck_slave) val=0.35 rise=2 targ v(ck90) val=0.35 rise=2", text)
        self.assertIn("meas tran dm_1_100 trig v(xmaster.seg_in1) val=0.35 rise=2 "
                      "targ v(xmaster.seg_in2) val=0.35 rise=2", text)
        self.assertIn("meas tran l_1_100_9 find v(xslave.xseg5.c)", text)
        self.assertNotIn("v(in)", text)

    def test_top_with_the_code_buffer_on_fine(self):
        deck = line.context_part("header.spice", "cells.spice", TOP_CELLS, 0.7, (6, False))
        buffer = [text for text in deck if text.lower().startswith("xcodebuf ")]
        self.assertEqual(len(buffer), 1)
        self.assertIn(" BANK7 FINE VDD VSS cestrel_codebuf", buffer[0])
        held = [text for text in deck if text.startswith(".ic ")][0]
        self.assertIn("v(xcodebuf.bank5_hold)=0 v(xcodebuf.bank6_hold)=0.7", held)
        self.assertTrue(any(text.lower().startswith("xslave ") for text in deck))
        self.assertTrue(any(text.startswith("Cwire_FINE FINE") for text in deck))
        self.assertFalse(any(text.lower().startswith(("xdiv ", "xinbuf ")) for text in deck))

    def test_new_block_of_the_top_is_carried(self):
        top = modelfit.TOP.read_text().replace("* OUTPUTS", "Xkick ck_slave FINE VDD VSS cestrel_kick\n* OUTPUTS")
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "cestrel_top.sp"
            path.write_text(top)
            with mock.patch.object(modelfit, "TOP", path):
                with self.assertRaises(lf.LineError):
                    line.context_part("header.spice", "cells.spice", TOP_CELLS, 0.7, (6, False))
                cells = TOP_CELLS + "\n.subckt cestrel_kick A B C D\n.ends"
                deck = line.context_part("header.spice", "cells.spice", cells, 0.7, (6, False))
        self.assertIn("Xkick ck_slave FINE VDD VSS cestrel_kick", deck)

    def test_missing_cell_fails(self):
        with self.assertRaises(lf.LineError):
            line.context_part("header.spice", "cells.spice", TOP_CELLS.replace("cestrel_pd ", "cestrel_px "), 0.7,
                              (6, False))


class CpuTest(unittest.TestCase):
    def test_children_counted(self):
        before = line.cpu_minutes()
        subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.6\n"
                        "while time.process_time() < end: pass"], check=True)
        spent = line.cpu_minutes() - before
        self.assertGreater(spent, 0.5 / 60)
        self.assertLess(spent, 3.0 / 60)


if __name__ == "__main__":
    unittest.main()
