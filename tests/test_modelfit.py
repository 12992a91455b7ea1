import math
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import modelfit as mf  # noqa: E402


def ramp_wave(edges, width, stop, step=0.5, vdd=0.7, slope=10.0):
    """Rising edges at the given times (ps), each high for width ps, linear edges of slope ps."""
    time, values = [], []
    t = 0.0
    while t <= stop:
        level = 0.0
        for edge in edges:
            if edge - slope / 2 <= t < edge + slope / 2:
                level = max(level, (t - edge + slope / 2) / slope)
            elif edge + slope / 2 <= t < edge + width - slope / 2:
                level = 1.0
            elif edge + width - slope / 2 <= t < edge + width + slope / 2:
                level = max(level, 1.0 - (t - edge - width + slope / 2) / slope)
        time.append(t)
        values.append(level * vdd)
        t += step
    return time, values


class Edges(unittest.TestCase):
    def test_known_delay(self):
        time, reference = ramp_wave([100, 350, 600], 125, 900)
        _, signal = ramp_wave([162.3, 412.3, 662.3], 125, 900)
        delays = mf.edge_delays(mf.crossings(time, reference, 0.35), mf.crossings(time, signal, 0.35), 250)
        self.assertEqual(len(delays), 3)
        for delay in delays:
            self.assertAlmostEqual(delay, 62.3, places=6)

    def test_falling_edges_are_not_rising(self):
        time, reference = ramp_wave([100], 100, 400)
        rises = mf.crossings(time, reference, 0.35)
        falls = mf.crossings(time, reference, 0.35, rising=False)
        self.assertAlmostEqual(rises[0], 100.0, places=6)
        self.assertAlmostEqual(falls[0], 200.0, places=6)

    def test_settled_mean_needs_settled_edges(self):
        self.assertAlmostEqual(mf.settled_mean([9.0, 62.0, 62.02, 62.01], 3, 0.05), 62.01, places=6)
        with self.assertRaises(mf.FitError):
            mf.settled_mean([61.0, 62.0, 63.0], 3, 0.05)
        with self.assertRaises(mf.FitError):
            mf.settled_mean([62.0], 3, 0.05)


class Detector(unittest.TestCase):
    def test_flip_bracket_in_either_order(self):
        samples = [(8.0, False), (7.2, True), (7.5, False), (6.9, True)]
        self.assertEqual(mf.flip_point(samples), (7.2, 7.5))
        self.assertEqual(mf.flip_point(list(reversed(samples))), (7.2, 7.5))

    def test_flip_needs_both_decisions_in_order(self):
        with self.assertRaises(mf.FitError):
            mf.flip_point([(7.0, True), (7.5, True)])
        with self.assertRaises(mf.FitError):
            mf.flip_point([(7.0, False), (7.5, True)])

    def test_effective_offset_known_answer(self):
        # tt context run: four slave segments 248.5 ps, ckd 7.70 ps past the aperture of 7.20 ps
        offset = mf.effective_offset(62.125, 7.70, 7.20, 250.0)
        self.assertAlmostEqual(offset, -2.0, places=6)
        self.assertNotAlmostEqual(mf.effective_offset(62.125, 7.20, 7.70, 250.0), offset, places=1)


class Context(unittest.TestCase):
    def table(self, q_levels, first=50.0, excess=7.9 - 0.5):
        period, cycles = 250.0, 7
        starts = [first + period * k for k in range(cycles)]
        nodes = {"ck0": 0.0, "ck_master": 7.0, "ck_slave": 7.0, "ck_ref": 7.0, "ck_out0": 7.0,
                 "xmaster.seg_in1": 14.9, "ck90": 69.1, "ckd": 7.0 + excess,
                 "out0": 27.5, "out90": 89.6}
        table = {}
        for node, offset in nodes.items():
            time, values = ramp_wave([t + offset for t in starts], period / 2, period * (cycles + 0.3))
            table["time"] = [t * 1e-12 for t in time]
            table[f"v({node})"] = values
        time = [t * 1e12 for t in table["time"]]
        table["v(xpd.outa)"] = ramp_wave([t + 7.0 - period / 2 for t in starts] + [period * cycles],
                                         period / 2 + 25.0, period * (cycles + 0.3))[1]
        table["v(xpd.outb)"] = [0.7] * len(time)
        levels = []
        for t in time:
            cycle = min(int((t - 57.0) // period), len(q_levels) - 1)
            levels.append(0.7 * q_levels[cycle] if cycle >= 0 else 0.0)
        table["v(xpd.q)"] = levels
        return table

    def test_known_delays_and_decision(self):
        figures = mf.context_figures(self.table([1] * 8), 0.7, 250.0, 7)
        self.assertAlmostEqual(figures["slave_ps"], 62.1, places=6)
        self.assertAlmostEqual(figures["replica_ps"], 7.9, places=6)
        self.assertAlmostEqual(figures["excess_ps"], 7.9 - 0.5, places=6)
        self.assertAlmostEqual(figures["outbuf_ps"], 20.5, places=6)
        self.assertAlmostEqual(figures["quarter_ps"], 62.1, places=6)
        self.assertAlmostEqual(figures["resolve_ps"], 25.0, delta=0.5)
        self.assertIs(figures["more"], True)
        self.assertIs(mf.context_figures(self.table([0] * 8), 0.7, 250.0, 7)["more"], False)

    def test_late_ckd_after_the_last_reference_is_not_taken_from_the_cycle_before(self):
        # The last reference edge lies 11 ps before the end, and its ckd edge 12.3 ps after it.
        for excess in (12.3, -12.3):
            figures = mf.context_figures(self.table([1] * 8, first=307.0, excess=excess), 0.7, 250.0, 7)
            self.assertAlmostEqual(figures["excess_ps"], excess, places=6)

    def test_toggling_decision_is_undecided(self):
        figures = mf.context_figures(self.table([0, 0, 0, 0, 1, 0, 1, 0]), 0.7, 250.0, 7)
        self.assertIsNone(figures["more"])

    def test_missing_node_fails(self):
        table = self.table([1] * 8)
        del table["v(ck90)"]
        with self.assertRaises(KeyError):
            mf.context_figures(table, 0.7, 250.0, 7)

    def test_top_body_keeps_the_top_loads(self):
        body = mf.top_body()
        names = [line.split()[0].lower() for line in body]
        for dropped in ("xbias", "xinbuf", "xdiv", "xclkdet"):
            self.assertNotIn(dropped, names)
        self.assertIn("cwire_ckd", names)
        self.assertIn("cwire_ck90", names)
        codebuf = next(line for line in body if line.lower().startswith("xcodebuf"))
        self.assertIn("fine_codebuf", codebuf.split())
        self.assertNotIn("FINE", codebuf.split())
        reference = next(line for line in body if line.lower().startswith("xfan_ref"))
        self.assertEqual(reference.split()[1], "ck0_ref")


class Line(unittest.TestCase):
    def linear(self, step=0.16):
        return [step * f for f in range(mf.FINE_MAX + 1)]

    def test_jump_known_answer_and_worst_in_both_orders(self):
        fine = self.linear()
        for f in range(32, mf.FINE_MAX + 1):
            fine[f] += 0.3
        for f in range(96, mf.FINE_MAX + 1):
            fine[f] -= 0.1
        mean = (fine[-1] - fine[0]) / mf.FINE_MAX
        self.assertAlmostEqual(mf.crossing_jump(fine), 0.16 + 0.3 - mean, places=6)
        fine = self.linear()
        for f in range(32, mf.FINE_MAX + 1):
            fine[f] -= 0.1
        for f in range(96, mf.FINE_MAX + 1):
            fine[f] += 0.3
        mean = (fine[-1] - fine[0]) / mf.FINE_MAX
        self.assertAlmostEqual(mf.crossing_jump(fine), 0.16 + 0.3 - mean, places=6)

    def test_jump_of_even_line_is_small(self):
        self.assertLess(mf.crossing_jump(self.linear()), 1e-9)

    def test_curve_and_lock_prediction(self):
        sweep = {(c, f): 30.0 + 20.0 * c + 0.16 * f for c in range(mf.TAPS) for f in range(mf.FINE_MAX + 1)}
        taps, fine = mf.segment_curve(sweep, 1)
        self.assertEqual(fine[0], 0.0)
        # four segments reach 250 - 2 ps at 62.0 ps: coarse 0 tops out at 52.9, coarse 1 gives 50 + 0.16 f, so f = 75
        coarse, upper, error = mf.predict_lock(taps, fine, -2.0, 250.0)
        self.assertEqual((coarse, upper), (1, 75))
        self.assertAlmostEqual(error, 50.0 + 0.16 * 74.5 - 62.5, places=6)
        self.assertNotEqual(mf.predict_lock(taps, fine, 2.0, 250.0)[1], upper)

    def test_lock_prediction_room_step(self):
        # four segments reach 248 ps at 62.0 ps: coarse 0 gives 40.6 + 0.15 f, so f = 143 with no room,
        # and coarse 1 gives 52.0 + 0.15 f, so f = 67, which the search takes
        taps = [40.6, 52.0, 64.0, 76.0, 88.0, 100.0, 112.0, 124.0]
        fine = [0.15 * f for f in range(mf.FINE_MAX + 1)]
        coarse, upper, error = mf.predict_lock(taps, fine, -2.0, 250.0)
        self.assertEqual((coarse, upper), (1, 67))
        self.assertAlmostEqual(error, 52.0 + 0.15 * 66.5 - 62.5, places=6)
        # at f = 107 the point stays in its setting
        taps[0] = 62.0 - 0.15 * 106.5
        self.assertEqual(mf.predict_lock(taps, fine, -2.0, 250.0)[:2], (0, 107))
        # above 107 with less room in the setting above it stays too
        taps[0], taps[1] = 62.0 - 0.15 * 110.5, 62.0 - 0.15 * 140.5
        self.assertEqual(mf.predict_lock(taps, fine, -2.0, 250.0)[:2], (0, 111))

    def test_taps_must_rise(self):
        sweep = {(c, f): 100.0 - c + 0.1 * f for c in range(mf.TAPS) for f in range(mf.FINE_MAX + 1)}
        with self.assertRaises(mf.FitError):
            mf.segment_curve(sweep, 0)


class Settling(unittest.TestCase):
    def test_first_order_known_answer(self):
        time = [float(t) for t in range(0, 3000)]
        values = [0.30 if t < 115 else 0.30 + 0.04 * (1 - math.exp(-(t - 115) / 200.0)) for t in time]
        self.assertAlmostEqual(mf.settling_tau(time, values, 115.0), 200.0, delta=2.0)
        falling = [0.6 - v for v in values]
        self.assertAlmostEqual(mf.settling_tau(time, falling, 115.0), 200.0, delta=2.0)

    def test_flat_line_fails(self):
        with self.assertRaises(mf.FitError):
            mf.settling_tau([0.0, 100.0, 200.0], [0.3, 0.3, 0.3], 50.0)


class Buffer(unittest.TestCase):
    def test_delay_and_duty_known_answer(self):
        period = 250.0
        edges = [3000 + period * k for k in range(4)]
        time, ck0 = ramp_wave([e + 20.0 for e in edges], 130.0, 4000)
        difference = [math.sin(2 * math.pi * (t - 3000) / period) for t in time]
        delay, duty = mf.inbuf_figures({"time": [t * 1e-12 for t in time], "v(ckp)": difference,
                                        "v(ckn)": [0.0] * len(time), "v(ck0)": ck0}, 0.7, period, 2990)
        self.assertAlmostEqual(delay, 20.0, delta=0.05)
        self.assertAlmostEqual(duty, 0.52, delta=0.002)


class Lock(unittest.TestCase):
    def test_worst_in_both_orders(self):
        self.assertEqual(mf.worst_lock([529.1, 805.9, 610.0]), 805.9)
        self.assertEqual(mf.worst_lock([805.9, 529.1, 610.0]), 805.9)

    def test_a_run_without_lock_has_no_time(self):
        self.assertIsNone(mf.worst_lock([529.1, None]))
        with self.assertRaises(mf.FitError):
            mf.worst_lock([])
        with self.assertRaises(mf.FitError):
            mf.worst_lock([529.1, -1.0])


class Files(unittest.TestCase):
    def values(self):
        return {name: 1.0 for name in mf.PARAM_ORDER} | {"duty": 0.5}

    def test_round_trip(self):
        taps = [40.0 + 10 * c for c in range(mf.TAPS)]
        fine = [0.16 * f for f in range(mf.FINE_MAX + 1)]
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "p.params"
            mf.write_params(path, taps, fine, self.values(), ["made by a test"])
            read_taps, read_fine, values = mf.read_params(path)
        self.assertEqual(read_taps, taps)
        self.assertAlmostEqual(read_fine[100], 16.0, places=4)
        self.assertEqual(values["duty"], 0.5)

    def test_missing_or_garbled_entries_fail(self):
        taps = [40.0 + 10 * c for c in range(mf.TAPS)]
        fine = [0.16 * f for f in range(mf.FINE_MAX + 1)]
        values = self.values()
        del values["jump_ps"]
        with self.assertRaises(mf.FitError):
            mf.write_params("unused", taps, fine, values, [])
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "p.params"
            mf.write_params(path, taps, fine, self.values(), [])
            text = path.read_text()
            path.write_text(text.replace("duty 0.5000", "duty half"))
            with self.assertRaises(mf.FitError):
                mf.read_params(path)
            path.write_text(text + "duty 0.5\n")
            with self.assertRaises(mf.FitError):
                mf.read_params(path)
            path.write_text(text.replace("fine_ps 7 ", "# fine_ps 7 "))
            with self.assertRaises(mf.FitError):
                mf.read_params(path)

    def test_figures_must_be_printed_once_and_numeric(self):
        self.assertEqual(mf.parse_figures("a = 1.5\nb = 2\n", ["a", "b"]), {"a": 1.5, "b": 2.0})
        for text in ("a = 1.5\n", "a = 1.5\nb = x\n", "a = 1\na = 2\nb = 1\n", "a = nan\nb = 1\n"):
            with self.assertRaises(mf.FitError):
                mf.parse_figures(text, ["a", "b"])


class Codes(unittest.TestCase):
    def test_levels_of_one_code(self):
        levels = mf.line_levels(1, 107)
        self.assertEqual([levels[f"B{k}"] for k in range(8)], [1, 1, 1, 1, 1, 1, 0, 0])
        self.assertEqual([levels[f"C{k}"] for k in range(8)], [0, 1, 0, 0, 0, 0, 0, 0])
        word = sum(levels[f"D{bit}"] << bit for bit in range(4))
        self.assertEqual(word, 11 ^ (11 >> 1))
        with self.assertRaises(mf.FitError):
            mf.line_levels(8, 0)


class Curve(unittest.TestCase):
    # A DAC shape that is not a straight line, the same in every bank, with each bank step 2.2 ps
    # and each bank boundary 0.13 ps.
    SHAPE = [0.0, 0.04, 0.1, 0.17, 0.24, 0.31, 0.38, 0.45, 0.52, 0.59, 0.66, 0.73, 0.8, 0.87, 0.94, 1.0]

    def full(self, fault=0.0):
        """Delays of one setting at every f; fault moves every bank after the first back by that much."""
        return {f: 40.0 + (f // 16) * (2.2 + 0.13 - fault) + 2.2 * self.SHAPE[f % 16] for f in range(mf.FINE_MAX + 1)}

    def part(self, delays, banks=()):
        codes = {f for _, f in mf.grid_codes(0)} | {f for bank in banks for _, f in mf.bank_codes(0, bank)}
        return {f: delays[f] for f in codes}

    def test_grid_holds_both_ends_of_every_bank(self):
        fines = [f for _, f in mf.grid_codes(3)]
        self.assertEqual(len(fines), 45)
        for bank in range(9):
            self.assertIn(16 * bank, fines)
            self.assertIn(16 * bank + 15, fines)
        self.assertEqual(mf.bank_codes(2, 8)[-1], (2, mf.FINE_MAX))
        with self.assertRaises(mf.FitError):
            mf.bank_codes(2, 9)

    def test_shape_of_full_banks_fills_the_others_exactly(self):
        delays = self.full()
        fine = mf.fine_curve(self.part(delays, [6, 7]), [6, 7])
        for f in range(mf.FINE_MAX + 1):
            self.assertAlmostEqual(fine[f], delays[f] - delays[0], places=9)

    def test_straight_line_without_full_banks(self):
        delays = self.full()
        fine = mf.fine_curve(self.part(delays))
        # f = 1 lies a quarter of the way from level 0 to level 4: 40 + 0.25 * 2.2 * 0.24
        self.assertAlmostEqual(fine[1], 0.25 * 2.2 * 0.24, places=9)
        self.assertAlmostEqual(fine[20], delays[20] - delays[0], places=9)

    def test_measured_codes_stay_as_measured(self):
        delays = self.full()
        part = self.part(delays, [2])
        part[33] = delays[33] + 0.05
        fine = mf.fine_curve(part, [2])
        self.assertAlmostEqual(fine[33], delays[33] + 0.05 - delays[0], places=9)

    def test_boundary_that_steps_back_is_kept(self):
        delays = self.full(fault=0.9)
        fine = mf.fine_curve(self.part(delays, [4, 5]), [4, 5])
        self.assertAlmostEqual(fine[80] - fine[79], 0.13 - 0.9, places=9)
        self.assertAlmostEqual(fine[101] - fine[100], 2.2 * 0.07, places=9)
        self.assertAlmostEqual(fine[97], delays[97] - delays[0], places=9)

    def test_missing_bank_end_or_short_full_bank_fails(self):
        delays = self.part(self.full(), [6])
        del delays[47]
        with self.assertRaises(mf.FitError):
            mf.fine_curve(delays)
        delays = self.part(self.full())
        with self.assertRaises(mf.FitError):
            mf.fine_curve(delays, [6])

    def test_segment_curve_fills_the_lock_setting(self):
        sweep = {(c, f): 30.0 + 20.0 * c for c in range(mf.TAPS) for f in (0, mf.FINE_MAX)}
        delays = self.full()
        sweep.update({(1, f): 10.0 + value for f, value in self.part(delays, [3]).items()})
        taps, fine = mf.segment_curve(sweep, 1, [3])
        self.assertEqual(taps[1], 50.0)
        self.assertAlmostEqual(fine[100], delays[100] - delays[0], places=9)


class Stairs(unittest.TestCase):
    def stairs(self, skews, decisions, excess=8.3):
        return [{"skew_ps": skew, "excess_ps": excess - skew, "more": more} for skew, more in zip(skews, decisions)]

    def test_first_opposite_decision_closes_the_bracket(self):
        stairs = self.stairs([0.6, 1.2, 1.8], [False, True, True])
        near, far, used = mf.stair_bracket(0.0, 2.4, False, stairs)
        self.assertEqual((near, far), (0.6, 1.2))
        self.assertEqual([more for _, more in used], [False, True])

    def test_negative_skews_for_a_base_that_reads_more(self):
        stairs = self.stairs([-0.6, -1.2, -1.8], [True, True, False])
        near, far, used = mf.stair_bracket(0.0, -2.4, True, stairs)
        self.assertEqual((near, far), (-1.2, -1.8))
        self.assertEqual(len(used), 3)

    def test_no_flip_keeps_the_far_end(self):
        stairs = self.stairs([0.6, 1.2, 1.8], [False] * 3)
        self.assertEqual(mf.stair_bracket(0.0, 2.4, False, stairs)[:2], (1.8, 2.4))

    def test_toggling_after_the_flip_is_not_used(self):
        stairs = self.stairs([1.35, 1.5, 1.65], [True, False, True])
        near, far, used = mf.stair_bracket(1.2, 1.8, False, stairs)
        self.assertEqual((near, far), (1.2, 1.35))
        self.assertEqual(len(used), 1)
        self.assertEqual(mf.flip_point([(8.3, False)] + used), (8.3 - 1.35, 8.3))

    def test_stair_clock_moves_only_its_own_cycle(self):
        text = mf.stair_clock(250.0, [0.0, 1.2, 1.2])
        points = text[4:-1].split()
        times = [float(value[:-1]) for value in points[0::2] if value.endswith("p")]
        self.assertEqual(times[:4], [50.0, 54.0, 175.0, 179.0])
        self.assertEqual(times[4:8], [301.2, 305.2, 426.2, 430.2])
        self.assertEqual(len(times), 12)
        self.assertEqual(points[5], "{vdd}")

    def test_cycle_samples_pair_each_edge_with_its_own_decision(self):
        table = Context().table([0, 0, 1, 1, 0, 1, 1, 1])
        samples = mf.cycle_samples(table, 0.7, 250.0)
        self.assertEqual(len(samples), 6)
        self.assertEqual([sample["more"] for sample in samples], [False, False, True, True, False, True])
        for sample in samples:
            self.assertAlmostEqual(sample["excess_ps"], 7.9 - 0.5, places=6)
        self.assertAlmostEqual(samples[-1]["resolve_ps"], 25.0, delta=0.5)

    def test_cycle_samples_need_the_detector(self):
        table = Context().table([1] * 8)
        table["v(xpd.outa)"] = [0.7] * len(table["time"])
        with self.assertRaises(mf.FitError):
            mf.cycle_samples(table, 0.7, 250.0)


class Sweep(unittest.TestCase):
    def test_one_process_only(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(mf.FitError):
                mf.run_sweep(folder, [(0, 0), (0, 1)], 0.7, "test", parallel=2)


class Cost(unittest.TestCase):
    def test_self_and_children_in_minutes(self):
        class Usage:
            def __init__(self, user, system):
                self.ru_utime, self.ru_stime = user, system

        usages = {mf.resource.RUSAGE_SELF: Usage(6.0, 3.0), mf.resource.RUSAGE_CHILDREN: Usage(200.0, 31.0)}
        self.assertAlmostEqual(mf.bench_cpu_minutes(usages.__getitem__), 4.0, places=9)

    def test_grows_with_own_work(self):
        before = mf.bench_cpu_minutes()
        total = 0
        for k in range(3000000):
            total += k
        self.assertGreater(mf.bench_cpu_minutes(), before)


class SpiceLines(unittest.TestCase):
    def test_continuation_and_include(self):
        folder = pathlib.Path(tempfile.mkdtemp())
        (folder / "inner.spice").write_text(".subckt inner A B\nR1 A B\n+ 1k\n.ends\n")
        (folder / "top.spice").write_text(f'* top\n.include "{folder / "inner.spice"}"\nX1 a b inner\n')
        lines = mf.spice_lines([folder / "top.spice"])
        self.assertEqual(lines, ["* top", "X1 a b inner", ".subckt inner A B", "R1 A B 1k", ".ends"])

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            mf.spice_lines([pathlib.Path(tempfile.mkdtemp()) / "none.spice"])


if __name__ == "__main__":
    unittest.main()


FAKE_NGSPICE = """#!/bin/sh
# Stands in for ngspice: aborts on its time step unless the deck sets gmin, or always when told.
if grep -q "gmin=1e-15" "$2" && ! grep -q "always abort" "$2"; then
  echo "No. of Data Rows : 10"
else
  echo "doAnalyses: TRAN:  Timestep too small; time = 5.85e-11"
  echo "tran simulation(s) aborted"
fi
"""


class Rerun(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.work = pathlib.Path(self.folder.name)
        fake = self.work / "bin" / "ngspice"
        fake.parent.mkdir()
        fake.write_text(FAKE_NGSPICE)
        fake.chmod(0o755)
        self.path = mf.os.environ["PATH"]
        mf.os.environ["PATH"] = f"{fake.parent}:{self.path}"
        self.addCleanup(mf.os.environ.__setitem__, "PATH", self.path)

    def test_gmin_on_the_options_line(self):
        text = mf.with_gmin("title\n.options method=trap klu\n.end\n")
        self.assertEqual(text.splitlines()[1], ".options method=trap klu gmin=1e-15")
        with self.assertRaises(mf.FitError):
            mf.with_gmin("title\n.end\n")

    def test_time_step_abort_is_rerun_once(self):
        deck = self.work / "deck.sp"
        deck.write_text("title\n.options klu\n.end\n")
        text = mf.run_ngspice(deck)
        self.assertIn("Data Rows", text)
        self.assertTrue((self.work / "deck_gmin.sp").exists())

    def test_second_abort_fails(self):
        deck = self.work / "deck.sp"
        deck.write_text("title always abort\n.options klu\n.end\n")
        with self.assertRaises(mf.FitError):
            mf.run_ngspice(deck)
