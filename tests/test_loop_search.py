import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402

PERIOD_PS = 250.0


class Line:
    """Four segments with D_seg = base + coarse step c + fine step f, and 4 D_seg = T + offset at lock."""

    def __init__(self, base, coarse_step=11.0, fine_step=0.11, offset=0.0, bow=0.0):
        self.base, self.coarse_step, self.fine_step = base, coarse_step, fine_step
        self.offset, self.bow = offset, bow
        self.reads = []

    def segments(self, coarse, fine):
        segment = self.base + self.coarse_step * coarse + self.fine_step * fine + self.bow * (fine / 143) ** 2
        return 4 * segment

    def read(self, coarse, fine):
        self.reads.append((coarse, fine))
        delay = self.segments(coarse, fine)
        excess = (delay - PERIOD_PS + PERIOD_PS / 2) % PERIOD_PS - PERIOD_PS / 2
        # ckd is sampled high, so the detector asks for more, in the second half of its period.
        more = (delay - self.offset) % PERIOD_PS >= PERIOD_PS / 2
        return more, excess

    def lowest_less(self, coarse):
        for fine in range(1, 144):
            if self.segments(coarse, fine) - self.offset >= PERIOD_PS > self.segments(coarse, fine - 1) - self.offset:
                return fine
        return None


class SearchTest(unittest.TestCase):
    def test_finds_lowest_less_code(self):
        for offset in (-2.4, 0.0, 0.3, 2.0):
            for bow in (-3.0, 0.0, 3.0):
                line = Line(42.0, offset=offset, bow=bow)
                coarse, fine, *_ = loop.find_lock_point(line.read)
                self.assertEqual((coarse, fine), (1, line.lowest_less(1)), (offset, bow))

    def test_fewer_decks_than_bisection(self):
        line = Line(42.0)
        loop.find_lock_point(line.read)
        self.assertLessEqual(len(set(line.reads)), 6)

    def test_room_moves_up(self):
        # f = 132 leaves 11 codes of room, the setting above 32.
        line = Line(48.0)
        self.assertEqual((line.lowest_less(0), line.lowest_less(1)), (132, 32))
        self.assertEqual(loop.find_lock_point(line.read)[:2], (1, 32))

    def test_room_keeps_setting_with_more_room(self):
        # f = 111 leaves 32 codes of room, the setting above only 11.
        line = Line(50.35)
        self.assertEqual((line.lowest_less(0), line.lowest_less(1)), (111, 11))
        self.assertEqual(loop.find_lock_point(line.read)[:2], (0, 111))
        self.assertIn((1, 0), line.reads)

    def test_room_not_tried_at_or_below_107(self):
        line = Line(42.0, coarse_step=11.0)
        coarse, fine, *_ = loop.find_lock_point(line.read)
        self.assertEqual((coarse, fine), (1, 87))
        self.assertNotIn((2, 0), line.reads)

    def test_room_setting_above_reads_less(self):
        # A coarse step wider than the bank range puts f = 0 of the setting above past the period.
        line = Line(50.35, coarse_step=20.0)
        self.assertIsNone(line.lowest_less(1))
        self.assertEqual(loop.find_lock_point(line.read)[:2], (0, 111))
        self.assertIn((1, 0), line.reads)

    def test_scan_not_armed_below_half_period(self):
        # The lowest code is under half a period and reads "less", so only setting 3 holds the lock point.
        line = Line(22.0, coarse_step=10.0, fine_step=0.1)
        self.assertFalse(line.read(0, 0)[0])
        self.assertEqual(loop.find_lock_point(line.read)[:2], (3, line.lowest_less(3)))

    def test_never_less_fails(self):
        line = Line(12.0, coarse_step=1.0, fine_step=0.01)
        with self.assertRaises(loop.BenchError):
            loop.find_lock_point(line.read)


def sweep_of(line, bias=-4.0, slope_error=0.0):
    """Segment delays as a one-segment sweep would give them: offset, and with a fine slope off by a fraction."""
    def sweep(codes):
        return {(c, f): line.segments(c, f) / 4 + bias + slope_error * line.fine_step * f for c, f in codes}
    return sweep


def predicted_search(line, **sweep_options):
    predictor = loop.Predictor(sweep_of(line, **sweep_options))
    first = predictor.first_code(PERIOD_PS)
    return loop.find_lock_point(line.read, predictor, {first: line.read(*first)})


class PredictedSearchTest(unittest.TestCase):
    def test_same_lock_point_as_reading_every_code(self):
        for base, coarse_step in ((42.0, 11.0), (48.0, 11.0), (50.35, 11.0), (50.35, 20.0), (22.0, 10.0)):
            for offset in (-2.4, 0.0, 2.0):
                plain = Line(base, coarse_step=coarse_step, offset=offset)
                guided = Line(base, coarse_step=coarse_step, offset=offset)
                expected = loop.find_lock_point(plain.read)[:2]
                self.assertEqual(predicted_search(guided)[:2], expected, (base, coarse_step, offset))

    def test_fewer_decks(self):
        plain, guided = Line(48.0), Line(48.0)
        loop.find_lock_point(plain.read)
        predicted_search(guided)
        self.assertLess(len(set(guided.reads)), len(set(plain.reads)))
        self.assertLessEqual(len(set(guided.reads)), 6)

    def test_room_decided_without_searching_the_setting_below(self):
        # Setting 0 locks near f = 141 and setting 1 near f = 41, more room than any code above 107 leaves.
        for offset in (-2.0, 0.0, 0.4):
            plain, guided = Line(47.0, offset=offset), Line(47.0, offset=offset)
            self.assertGreater(plain.lowest_less(0), 107)
            self.assertTrue(36 <= plain.lowest_less(1) <= 107)
            expected = loop.find_lock_point(plain.read)[:2]
            self.assertEqual(predicted_search(guided)[:2], expected)
            self.assertEqual([code for code in guided.reads if code[0] == 0 and 0 < code[1] < 143], [])

    def test_room_below_the_limit_still_searches_both(self):
        # Setting 1 locks at f = 15, with less room than f = 115 leaves in setting 0.
        plain, guided = Line(49.85), Line(49.85)
        self.assertEqual((plain.lowest_less(0), plain.lowest_less(1)), (115, 15))
        self.assertEqual(predicted_search(guided)[:2], loop.find_lock_point(plain.read)[:2])
        self.assertEqual(predicted_search(Line(49.85))[:2], (0, 115))

    def test_deciding_codes_are_read(self):
        line = Line(42.0, offset=0.3)
        coarse, fine, seen, predicted = predicted_search(line)
        self.assertIn((coarse, fine), seen)
        self.assertIn((coarse, fine - 1), seen)
        self.assertTrue(seen[(coarse, fine - 1)][0])
        self.assertFalse(seen[(coarse, fine)][0])
        self.assertTrue(predicted)

    def test_slope_error_still_finds_lock_point(self):
        for slope_error in (-0.2, 0.2):
            line = Line(42.0, bow=3.0)
            self.assertEqual(predicted_search(line, slope_error=slope_error)[:2], (1, Line(42.0, bow=3.0).lowest_less(1)))

    def test_room_rule_with_slope_error(self):
        # The room decision rests on f = 0 of the setting above, far from every code read.
        for slope_error in (-0.4, 0.4):
            for base in (48.0, 50.35):
                expected = loop.find_lock_point(Line(base).read)[:2]
                self.assertEqual(predicted_search(Line(base), slope_error=slope_error)[:2], expected, (slope_error, base))

    def test_wrong_prediction_fails_or_finds_lock_point(self):
        # A sweep whose fine slope is three times too steep predicts decisions far from the truth.
        line = Line(42.0)
        try:
            result = predicted_search(line, slope_error=2.0)[:2]
        except loop.BenchError:
            return
        self.assertEqual(result, (1, Line(42.0).lowest_less(1)))

    def test_threshold_of_another_setting_does_not_mislead(self):
        # The detector flips 0.5 ps lower in setting 1 than in setting 0, where the search reads first.
        class Shifted(Line):
            def read(self, coarse, fine):
                self.offset = 0.0 if coarse == 0 else -0.5
                return super().read(coarse, fine)

        plain, guided = Shifted(48.0), Shifted(48.0)
        expected = loop.find_lock_point(plain.read)[:2]
        self.assertEqual(predicted_search(guided)[:2], expected)
        self.assertLessEqual(len(set(guided.reads)), 7)

    def test_first_code_takes_the_room_rule(self):
        # Setting 0 reaches the period near f = 141, setting 1 near f = 41.
        predictor = loop.Predictor(sweep_of(Line(47.0), bias=0.0))
        coarse, fine = predictor.first_code(PERIOD_PS)
        self.assertEqual(coarse, 1)
        self.assertLessEqual(abs(fine - 41), 1)

    def test_first_code_keeps_the_setting_with_more_room(self):
        # f = 111 leaves 32 codes of room, the setting above only 11.
        predictor = loop.Predictor(sweep_of(Line(50.35), bias=0.0))
        coarse, fine = predictor.first_code(PERIOD_PS)
        self.assertEqual(coarse, 0)
        self.assertLessEqual(abs(fine - 111), 1)

    def test_missing_sweep_code_fails(self):
        predictor = loop.Predictor(lambda codes: {})
        with self.assertRaises(loop.BenchError):
            predictor.first_code(PERIOD_PS)


if __name__ == "__main__":
    unittest.main()
