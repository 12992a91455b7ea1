import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import loop  # noqa: E402
import measure  # noqa: E402
import modelfit  # noqa: E402

PERIOD_PS = 250.0


class StepResponseTest(unittest.TestCase):
    """The model against itself with the fine step doubled, from one start code, as the loop bench runs it."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.work = pathlib.Path(cls.folder.name)
        cls.vvp = loop.compile_model(cls.work)

        # NOISELESS TT SET
        taps, fine, values = modelfit.read_params(ROOT / "tests" / "cases" / "model_tt.params")
        values.update(sigma_ps=0.0, pd_window_ps=0.0)
        cls.taps, cls.fine, cls.values = taps, fine, values
        cls.coarse, cls.lock, _ = modelfit.predict_lock(taps, fine, values["pd_offset_ps"], PERIOD_PS)
        cls.start = cls.lock - loop.WARM_OFFSET
        cls.reference = cls.respond("reference", taps, fine)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    @classmethod
    def respond(cls, name, taps, fine):
        params = cls.work / f"{name}.params"
        modelfit.write_params(params, taps, fine, cls.values)
        figures = loop.run_model(cls.work, params, cls.coarse, cls.start, name=name, vvp=cls.vvp)
        if not figures["model_locked"]:
            raise AssertionError(f"{name} did not lock")
        return loop.response(cls.work / f"{name}_moves.txt", cls.work / f"{name}_decisions.txt")[0]

    def test_reference_walks_three_codes(self):
        self.assertEqual((self.coarse, self.lock), (1, 107))
        self.assertEqual(self.reference, (6, 12, 3, 24, 1))

    def test_same_model_agrees(self):
        self.assertEqual(measure.model_error_pct(self.reference, self.respond("same", self.taps, self.fine)), 0.0)

    def test_doubled_step_from_the_same_delay_fails(self):
        # Every fine step doubled about the start code, so the phase step is the same in time.
        anchor = self.fine[self.start]
        doubled = self.respond("doubled", [tap - anchor for tap in self.taps], [2 * value for value in self.fine])
        self.assertEqual(doubled, (6, 12, 2, 18, 1))
        self.assertAlmostEqual(measure.model_error_pct(self.reference, doubled), 100 / 3)

    def test_doubled_step_on_the_same_taps_fails(self):
        # The lock point falls to f = 54, so the model walks down from the start code.
        doubled = self.respond("doubled_taps", self.taps, [2 * value for value in self.fine])
        self.assertLess(doubled[2], 0)
        self.assertGreater(measure.model_error_pct(self.reference, doubled), 100)

    def test_lock_point_one_code_low_fails(self):
        step = self.fine[self.lock] - self.fine[self.lock - 1]
        low = self.respond("low", [tap + step for tap in self.taps], self.fine)
        self.assertEqual(low, (6, 12, 2, 18, 1))
        self.assertGreater(measure.model_error_pct(self.reference, low), 20)


if __name__ == "__main__":
    unittest.main()
