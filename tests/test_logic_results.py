import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logicresults as lr  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


class CaseTest(unittest.TestCase):
    def setUp(self):
        self.text = (CASES / "logic_case.log").read_text()

    def test_known_failures(self):
        self.assertEqual(lr.case_failures("lock_4g0_typical", self.text), 2)

    def test_other_case_fails(self):
        with self.assertRaises(lr.LogicError):
            lr.case_failures("room_step", self.text)

    def test_missing_summary_fails(self):
        text = "\n".join(line for line in self.text.splitlines() if "checks," not in line)
        with self.assertRaises(lr.LogicError):
            lr.case_failures("lock_4g0_typical", text)

    def test_repeated_summary_fails(self):
        with self.assertRaises(lr.LogicError):
            lr.case_failures("lock_4g0_typical", self.text + "case lock_4g0_typical: 14 checks, 0 failures\n")

    def test_garbled_summary_fails(self):
        with self.assertRaises(lr.LogicError):
            lr.case_failures("lock_4g0_typical", self.text.replace("14 checks, 2 failures", "14 checks, two failures"))

    def test_simulator_error_fails(self):
        with self.assertRaises(lr.LogicError):
            lr.case_failures("lock_4g0_typical", "VVP ERROR: %cmp/u operand width mismatch\n" + self.text)

    def test_no_checks_fails(self):
        with self.assertRaises(lr.LogicError):
            lr.case_failures("lock_4g0_typical", self.text.replace("14 checks", "0 checks"))


class ResetTest(unittest.TestCase):
    def setUp(self):
        self.text = (CASES / "logic_reset.log").read_text()

    def test_unknown_outputs_apart_from_other_failures(self):
        self.assertEqual(lr.reset_figures(self.text), (2, 1))

    def test_clean_run(self):
        self.assertEqual(lr.reset_figures("tb_reset: 812 checks, 0 failures\n"), (0, 0))

    def test_missing_summary_fails(self):
        with self.assertRaises(lr.LogicError):
            lr.reset_figures(self.text.replace("tb_reset: 812 checks, 3 failures", ""))

    def test_more_unknown_than_failures_fails(self):
        with self.assertRaises(lr.LogicError):
            lr.reset_figures(self.text.replace("3 failures", "1 failures"))


class RejectedTest(unittest.TestCase):
    def test_reader_stop(self):
        self.assertTrue(lr.rejected("FATAL: model/cestrel_model_params.sv:162: model parameters: x.params: sigma_ps missing\n"))

    def test_other_stop(self):
        self.assertFalse(lr.rejected("FATAL: tests/logic/tb_logic.sv:40: tb_logic: unknown case x\n"))
        self.assertFalse(lr.rejected(""))


if __name__ == "__main__":
    unittest.main()
