import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402
import modelfit as mf  # noqa: E402

QUARTER_PS = 62.5


def ends(lows, span=9.0):
    """Segment delay at f = 0 and f = FINE_MAX of each setting, every setting span ps wide."""
    table = {}
    for coarse, low in enumerate(lows):
        table[(coarse, 0)] = low
        table[(coarse, mf.FINE_MAX)] = low + span
    return table


class LockSetting(unittest.TestCase):
    def test_low_in_setting(self):
        # quarter at f = 143 * 4.5 / 9, about 72, well inside setting 1
        self.assertEqual(model.lock_setting(ends([49.0, 58.0, 66.0, 74.0, 82.0, 90.0, 98.0, 106.0]), QUARTER_PS), 1)

    def test_room_step(self):
        # setting 0 holds the quarter at f = 143 * 8.9 / 9, about 141, setting 1 at about 36
        self.assertEqual(model.lock_setting(ends([53.6, 60.2, 67.0, 74.0, 82.0, 90.0, 98.0, 106.0]), QUARTER_PS), 1)

    def test_no_step_without_more_room(self):
        # setting 0 at about 111 (room 32), setting 1 at about 127 (room 16): stays in 0
        self.assertEqual(model.lock_setting(ends([55.5, 54.5, 67.0, 74.0, 82.0, 90.0, 98.0, 106.0]), QUARTER_PS), 0)

    def test_top_setting_has_no_step(self):
        table = ends([20.0, 25.0, 30.0, 35.0, 40.0, 45.0, 50.0, 53.6])
        self.assertEqual(model.lock_setting(table, QUARTER_PS), 7)

    def test_nothing_spans(self):
        with self.assertRaises(mf.FitError):
            model.lock_setting(ends([20.0, 25.0, 30.0, 35.0, 40.0, 45.0, 50.0, 52.0]), QUARTER_PS)

    def test_missing_end(self):
        table = ends([49.0, 58.0, 66.0, 74.0, 82.0, 90.0, 98.0, 106.0])
        del table[(1, mf.FINE_MAX)]
        with self.assertRaises(KeyError):
            model.lock_setting(table, QUARTER_PS)


class DetectorSigma(unittest.TestCase):
    def test_corners_differ(self):
        self.assertGreater(model.detector_sigma("ss_hot"), model.detector_sigma("tt"))
        self.assertGreater(model.detector_sigma("tt"), model.detector_sigma("ff_cold"))

    def test_unknown_corner(self):
        with self.assertRaises(mf.FitError):
            model.detector_sigma("ss_cold")


if __name__ == "__main__":
    unittest.main()
