import math
import pathlib
import subprocess
import sys
import tempfile
import time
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


def dither_table(codes, qerr_by_code, lock_at, glitch=0.0, glitch_edges=0):
    """Loop table whose OUT90 delay follows the code of each period, with a glitch after each change."""
    step = 1e-12
    time = [i * step for i in range(int(len(codes) * PERIOD / step))]
    delays = []
    held = 0
    for index, code in enumerate(codes):
        held = held + 1 if index and code == codes[index - 1] else 0
        extra = glitch if index and held < glitch_edges else 0.0
        delays.append(30e-12 + PERIOD / 4 + qerr_by_code[code] + extra)
    out90 = []
    for t in time:
        out90 += clock([t], delays[min(int(t / PERIOD), len(codes) - 1)])
    table = {"time": time, "out0": clock(time, 30e-12), "out90": out90}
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
            table = loop_table(0.0, 7 * PERIOD, codes)
            figures = measure.loop_figures(table, VDD, PERIOD, CODE_NAMES)
            self.assertEqual(figures["locked"], 0)
            self.assertEqual((figures["code_min"], figures["code_max"]), (40, 42))

    def test_lock_falling_again_is_not_locked(self):
        table = loop_table(0.0, 5 * PERIOD, [40])
        table["lock"][-10:] = [0.0] * 10
        self.assertEqual(measure.loop_figures(table, VDD, PERIOD, CODE_NAMES), {"locked": 0})

    def test_dither_codes_weighted_equally(self):
        # 12 periods at one code and 6 at the other: the static error is the mean of the two codes' errors.
        for low, high in ((40, 41), (41, 40)):
            codes = [39] * 6 + [low] * 12 + [high] * 6
            table = dither_table(codes, {39: 5e-12, low: 1e-12, high: 3e-12}, 18 * PERIOD)
            figures = measure.loop_figures(table, VDD, PERIOD, CODE_NAMES, settle_edges=2)
            self.assertEqual(figures["locked"], 1)
            self.assertAlmostEqual(figures["qerr_ps"], 2.0, delta=0.02)

    def test_dither_starts_at_the_code_held_as_lock_rose(self):
        # LOCK rises on the reversal: the code before it belongs to the dither, the approach before that does not.
        for first, second in ((40, 39), (39, 40)):
            codes = [36] * 6 + [first] * 8 + [second] * 6
            table = dither_table(codes, {36: 9e-12, first: 1e-12, second: -3e-12}, 14 * PERIOD)
            figures = measure.loop_figures(table, VDD, PERIOD, CODE_NAMES, settle_edges=2)
            self.assertEqual(figures["locked"], 1)
            self.assertEqual((figures["code_min"], figures["code_max"]), (39, 40))
            self.assertAlmostEqual(figures["qerr_ps"], -1.0, delta=0.02)
            self.assertEqual(figures["locked_cycles"], 6 + 4)

    def test_lock_from_the_first_edge_fails(self):
        table = dither_table([40] * 8 + [41] * 8, {40: 0.0, 41: 0.0}, 0.0)
        with self.assertRaises(measure.MeasureError):
            measure.loop_figures(table, VDD, PERIOD, CODE_NAMES, settle_edges=2)

    def test_edges_after_a_change_left_out(self):
        codes = [39] * 6 + [40] * 12 + [41] * 6
        table = dither_table(codes, {39: 0.0, 40: -1e-12, 41: 1e-12}, 18 * PERIOD, glitch=8e-12, glitch_edges=2)
        figures = measure.loop_figures(table, VDD, PERIOD, CODE_NAMES, settle_edges=2)
        self.assertAlmostEqual(figures["qerr_ps"], 0.0, delta=0.02)
        self.assertEqual(figures["locked_cycles"], 10 + 4)
        kept_glitch = measure.loop_figures(table, VDD, PERIOD, CODE_NAMES, settle_edges=1)
        self.assertGreater(kept_glitch["qerr_ps"], 1.0)

    def test_no_settled_edge_in_lock_fails(self):
        codes = [39] * 6 + [40, 41] * 6
        table = dither_table(codes, {39: 0.0, 40: 0.0, 41: 0.0}, 7 * PERIOD)
        with self.assertRaises(measure.MeasureError):
            measure.loop_figures(table, VDD, PERIOD, CODE_NAMES, settle_edges=2)

    def test_lock_time_reported(self):
        table = loop_table(0.0, 7 * PERIOD, [40])
        figures = measure.loop_figures(table, VDD, PERIOD, CODE_NAMES)
        self.assertAlmostEqual(figures["lock_ns"], 7 * PERIOD * 1e9, delta=0.002)


def moves_at(cycles, directions):
    fine = 40
    moves = []
    for cycle, up in zip(cycles, directions):
        moves.append((cycle, up, fine))
        fine += 1 if up else -1
    return moves


class ResponseTest(unittest.TestCase):
    def test_moves_to_the_reversal(self):
        moves = moves_at([6, 12, 18, 24, 30], [True, True, True, False, True])
        self.assertEqual(measure.response_cycles(moves), (6, 12, 3, 24))

    def test_reversal_on_the_second_move(self):
        moves = moves_at([6, 12, 18], [True, False, True])
        self.assertEqual(measure.response_cycles(moves), (6, 12, 1, 12))

    def test_moves_down_count_negative(self):
        moves = moves_at([6, 12, 18, 30], [False, False, False, True])
        self.assertEqual(measure.response_cycles(moves), (6, 12, -3, 30))

    def test_no_reversal_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.response_cycles(moves_at([8, 16, 24], [True, True, True]))

    def test_one_move_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.response_cycles(moves_at([8], [True]))

    def test_every_reversal(self):
        moves = moves_at([6, 12, 18, 24, 30, 36, 42], [True, True, True, False, True, False, False])
        self.assertEqual(measure.reversal_cycles(moves), [24, 30, 36])
        self.assertEqual(measure.reversal_cycles(moves_at([6, 12], [True, True])), [])


class ModelErrorTest(unittest.TestCase):
    # The loop starts three codes below its lock point: three moves up at 6, 12 and 18, the reversal at 24,
    # and a decision latency of 1, as the tt model answers it (tests/test_step_response.py).
    LOOP = (6, 12, 3, 24, 1)

    def test_same_response_is_zero(self):
        self.assertEqual(measure.model_error_pct(self.LOOP, self.LOOP), 0.0)

    def test_lock_point_one_code_off_in_both_orders(self):
        self.assertAlmostEqual(measure.model_error_pct(self.LOOP, (6, 12, 4, 30, 1)), 100 / 3)
        self.assertAlmostEqual(measure.model_error_pct(self.LOOP, (6, 12, 2, 18, 1)), 100 / 3)
        self.assertAlmostEqual(measure.model_error_pct((6, 12, 2, 18, 1), self.LOOP), 50.0)

    def test_eight_code_start_one_code_off(self):
        self.assertAlmostEqual(measure.model_error_pct((6, 12, 8, 54, 1), (6, 12, 7, 48, 1)), 12.5)

    def test_other_direction_fails(self):
        self.assertAlmostEqual(measure.model_error_pct(self.LOOP, (6, 12, -3, 24, 1)), 200.0)
        self.assertAlmostEqual(measure.model_error_pct((6, 12, -3, 24, 1), (6, 12, -2, 18, 1)), 100 / 3)

    # Copies of the model with one more flop after the detector's retiming flop, from three codes below
    # the lock point, gave (6, 12, 3, 26, 2) with the tt and ss_hot sets and (6, 12, 3, 24, 2) with the
    # ff_cold set, where the moves alone match the drawn model.
    def test_extra_latency_cycle_fails(self):
        self.assertAlmostEqual(measure.model_error_pct(self.LOOP, (6, 12, 3, 26, 2)), 100.0)
        self.assertAlmostEqual(measure.model_error_pct(self.LOOP, (6, 12, 3, 24, 2)), 100.0)

    def test_missing_latency_cycle_fails(self):
        self.assertAlmostEqual(measure.model_error_pct((6, 12, 3, 26, 2), self.LOOP), 50.0)
        self.assertAlmostEqual(measure.model_error_pct(self.LOOP, (6, 12, 3, 24, 0)), 100.0)

    def test_worst_in_both_orders(self):
        self.assertAlmostEqual(measure.model_error_pct((8, 16, 3, 32, 4), (9, 16, 3, 32, 6)), 50.0)
        self.assertAlmostEqual(measure.model_error_pct((8, 16, 3, 32, 4), (12, 16, 3, 32, 5)), 50.0)
        self.assertAlmostEqual(measure.model_error_pct((8, 16, 4, 32, 4), (8, 16, 3, 32, 4)), 25.0)
        self.assertAlmostEqual(measure.model_error_pct((8, 16, 4, 32, 4), (8, 12, 4, 32, 4)), 25.0)
        self.assertAlmostEqual(measure.model_error_pct((8, 16, 4, 32, 2), (7, 16, 4, 32, 2)), 12.5)

    def test_relative_to_transistors(self):
        self.assertAlmostEqual(measure.model_error_pct((10, 20, 5, 40, 5), (8, 16, 4, 32, 4)), 20.0)

    def test_short_response_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.model_error_pct((6, 12, 3, 24), (6, 12, 3, 24))
        with self.assertRaises(measure.MeasureError):
            measure.model_error_pct(self.LOOP, (6, 12, 3, 24))

    def test_zero_transistor_counts_fail(self):
        for transistor in ((0, 12, 3, 24, 1), (6, 12, 0, 24, 1), (6, 12, 3, 24, 0)):
            with self.assertRaises(measure.MeasureError):
                measure.model_error_pct(transistor, self.LOOP)

    def test_negative_model_cycles_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.model_error_pct(self.LOOP, (6, 12, 3, -24, 1))


def decisions_at(turns):
    """Decisions from cycle 1 to the cycle before the last of turns, "more" at first and turning at each of turns."""
    decisions = {}
    more = True
    cycle = 1
    for end in turns:
        while cycle < end:
            decisions[cycle] = more
            cycle += 1
        more = not more
    return decisions


class DecisionLatencyTest(unittest.TestCase):
    # Moves up at 6, 12 and 18 onto the lock point, down at 24 (the reversal) and up at 30.
    MOVES = moves_at([6, 12, 18, 24, 30], [True, True, True, False, True])

    def test_known_latencies(self):
        self.assertEqual(measure.decision_latencies(self.MOVES, decisions_at([19, 25, 31])), (1, 1, 1))
        self.assertEqual(measure.decision_latencies(self.MOVES, decisions_at([21, 27, 33])), (3, 3, 3))

    def test_lesser_turn_in_both_orders(self):
        self.assertEqual(measure.decision_latencies(self.MOVES, decisions_at([20, 25, 31])), (2, 1, 1))
        self.assertEqual(measure.decision_latencies(self.MOVES, decisions_at([19, 26, 31])), (1, 2, 1))

    def test_reversal_on_the_second_move(self):
        moves = moves_at([6, 12, 18], [True, False, True])
        self.assertEqual(measure.decision_latencies(moves, decisions_at([8, 13, 19])), (2, 1, 1))

    def test_downward_moves(self):
        moves = moves_at([6, 12, 18], [False, False, True])
        decisions = {cycle: not more for cycle, more in decisions_at([14, 21, 23]).items()}
        self.assertEqual(measure.decision_latencies(moves, decisions), (2, 3, 2))

    def test_turn_after_reversal_read_to_the_end_of_the_log(self):
        # The run can stop before the move after the reversal.
        moves = moves_at([6, 12, 18, 24], [True, True, True, False])
        self.assertEqual(measure.decision_latencies(moves, decisions_at([20, 26, 29])), (2, 2, 2))

    def test_swapped_sign_fails(self):
        swapped = {cycle: not more for cycle, more in decisions_at([19, 25, 31]).items()}
        with self.assertRaises(measure.MeasureError):
            measure.decision_latencies(self.MOVES, swapped)

    def test_no_turn_before_the_reversal_fails(self):
        # The decisions still read "more" when the reversal comes: a failure and never a latency of zero.
        with self.assertRaises(measure.MeasureError):
            measure.decision_latencies(self.MOVES, decisions_at([24, 31]))

    def test_turn_before_the_lock_point_fails(self):
        # A turn after the first of three moves up cannot lead to a second move up.
        with self.assertRaises(measure.MeasureError):
            measure.decision_latencies(self.MOVES, decisions_at([7, 12, 19, 25, 31]))

    def test_no_turn_after_reversal_fails(self):
        moves = moves_at([6, 12, 18, 24], [True, True, True, False])
        with self.assertRaises(measure.MeasureError):
            measure.decision_latencies(moves, {cycle: cycle < 19 for cycle in range(1, 28)})

    def test_no_reversal_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.decision_latencies(moves_at([6, 12], [True, True]), decisions_at([7, 13]))

    def test_missing_cycle_fails(self):
        decisions = decisions_at([21, 25, 31])
        del decisions[19]
        with self.assertRaises(measure.MeasureError):
            measure.decision_latencies(self.MOVES, decisions)

    def test_one_move_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.decision_latencies(moves_at([6], [True]), decisions_at([7, 13]))


class FileTest(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(pathlib.Path(handle.name).unlink)
        return handle.name


class DecisionsFileTest(FileTest):

    def test_reads_decisions(self):
        path = self.write("1 more\n2 more\n3 less\n")
        self.assertEqual(measure.read_decisions(path), {1: True, 2: True, 3: False})

    def test_latency_from_files(self):
        moves = self.write("6 up 105\n12 down 106\n")
        decisions = self.write("".join(f"{cycle} {'more' if cycle < 8 or cycle > 12 else 'less'}\n" for cycle in range(1, 16)))
        latencies = measure.decision_latencies(measure.read_moves(moves), measure.read_decisions(decisions))
        self.assertEqual(latencies, (2, 1, 1))

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_decisions("/nonexistent/decisions.txt")

    def test_unknown_decision_fails(self):
        path = self.write("1 more\n2 unknown\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_decisions(path)

    def test_garbled_cycle_fails(self):
        path = self.write("1 more\nx more\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_decisions(path)

    def test_skipped_cycle_fails(self):
        path = self.write("1 more\n3 more\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_decisions(path)

    def test_short_line_fails(self):
        path = self.write("1 more\n2\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_decisions(path)

    def test_empty_file_gives_no_latency(self):
        path = self.write("")
        with self.assertRaises(measure.MeasureError):
            measure.decision_latencies(moves_at([6, 12], [True, False]), measure.read_decisions(path))


class MovesFileTest(FileTest):

    def test_reads_moves(self):
        path = self.write("8 up 103\n16 up 104\n24 down 105\n")
        self.assertEqual(measure.read_moves(path), [(8, True, 103), (16, True, 104), (24, False, 105)])

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_moves("/nonexistent/moves.txt")

    def test_garbled_direction_fails(self):
        path = self.write("8 up 103\n16 sideways 104\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_moves(path)

    def test_garbled_number_fails(self):
        path = self.write("8 up 103\nx up 104\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_moves(path)

    def test_short_line_fails(self):
        path = self.write("8 up\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_moves(path)

    def test_cycles_out_of_order_fail(self):
        path = self.write("16 up 103\n8 up 104\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_moves(path)

    def test_empty_file_gives_no_response(self):
        path = self.write("")
        with self.assertRaises(measure.MeasureError):
            measure.response_cycles(measure.read_moves(path))


class TableTest(FileTest):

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


BURN = "import time\nend = time.process_time() + {seconds}\nwhile time.process_time() < end:\n    pass\n"


def burn(seconds):
    end = time.process_time() + seconds
    while time.process_time() < end:
        pass


class CpuTimeTest(unittest.TestCase):
    def child(self, code):
        return measure.wait_cpu_minutes(subprocess.Popen([sys.executable, "-c", code]))

    def test_busy_child_in_minutes(self):
        status, minutes = self.child(BURN.format(seconds=0.6))
        self.assertEqual(status, 0)
        self.assertGreaterEqual(minutes * 60, 0.6)
        self.assertLess(minutes * 60, 1.0)

    def test_sleeping_child_takes_no_cpu(self):
        _, minutes = self.child("import time\ntime.sleep(0.6)\n")
        self.assertLess(minutes * 60, 0.3)

    def test_grandchild_counted(self):
        code = f"import subprocess, sys\nsubprocess.run([sys.executable, '-c', {BURN.format(seconds=0.6)!r}])\n"
        _, minutes = self.child(code)
        self.assertGreaterEqual(minutes * 60, 0.6)
        self.assertLess(minutes * 60, 1.2)

    def test_exit_code_kept(self):
        status, _ = self.child("import sys\nsys.exit(3)\n")
        self.assertEqual(status, 3)

    def test_process_already_waited_fails(self):
        process = subprocess.Popen([sys.executable, "-c", "pass"])
        process.wait()
        with self.assertRaises(measure.MeasureError):
            measure.wait_cpu_minutes(process)

    def test_own_cpu_counts_self_and_waited_children(self):
        before = measure.own_cpu_minutes()
        burn(0.3)
        subprocess.run([sys.executable, "-c", BURN.format(seconds=0.3)])
        gained = (measure.own_cpu_minutes() - before) * 60
        self.assertGreaterEqual(gained, 0.6)
        self.assertLess(gained, 1.0)


if __name__ == "__main__":
    unittest.main()
