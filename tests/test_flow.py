import os
import pathlib
import sys
import tempfile
import time
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 494 violations.
[INFO DRT-0199]   Number of violations = 494.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 53.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 11.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
Total wire length = 6268 um.
[INFO ANT-0002] Found 0 net violations.
"""

DRC_REPORT = """\
violation type: Short
	srcs: net:_1021_ net:_1187_
	bbox = ( 10.1, 12.2 ) - ( 10.2, 12.3 ) on Layer M2
violation type: EOL
	srcs: net:_0880_
	bbox = ( 3.5, 7.1 ) - ( 3.6, 7.2 ) on Layer M2
"""

SLOW_REPORT = """\
[INFO ODB-0227] LEF file: asap7_tech_1x_201209.lef
flow_report slow cells 2270
flow_report slow flops 228
flow_report slow setup recovery 1531.400 u_track.coarse_sel[0]$_DFFE_PN1P_/SETN
flow_report slow setup recovery 457.700 u_clock_hold.stage$_DFF_PN0_/RESETN
flow_report slow setup setup -31.434 u_search.fine[4]$_DFFE_PN0P_/D
flow_report slow hold removal 88.800 u_search.votes[0]$_DFFE_PN0P_/RESETN
flow_report slow hold hold 12.500 u_regs.fine_set[6]$_DFFE_PN0P_/D
Startpoint: late (input port clocked by ckdiv)
        -31.4   slack (VIOLATED)
flow_report slow done
"""

MAKE_PRINT = """\
WC_NLDM_LIB_FILES: /lib/AO_SS.lib.gz /lib/SEQ_SS.lib
BC_NLDM_LIB_FILES: /lib/AO_FF.lib.gz /lib/SEQ_FF.lib
"""


class RouteTest(unittest.TestCase):
    def test_last_count(self):
        self.assertEqual(flow.route_violations(ROUTE_LOG.format(last=2), DRC_REPORT), 2)

    def test_clean(self):
        self.assertEqual(flow.route_violations(ROUTE_LOG.format(last=0), ""), 0)

    def test_count_after_last_pass_ignored(self):
        text = ROUTE_LOG.format(last=0) + "[INFO DRT-0199]   Number of violations = 7.\n"
        self.assertEqual(flow.route_violations(text, ""), 0)

    def test_second_pass_counts(self):
        text = ROUTE_LOG.format(last=0) + ROUTE_LOG.format(last=3)
        self.assertEqual(flow.route_violations(text, DRC_REPORT), 3)

    def test_unfinished_route_fails(self):
        text = ROUTE_LOG.format(last=0).replace("Complete detail routing", "Start detail routing")
        with self.assertRaises(flow.FlowError):
            flow.route_violations(text, "")

    def test_garbled_count_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.route_violations(ROUTE_LOG.format(last="none"), DRC_REPORT)

    def test_missing_count_fails(self):
        text = "\n".join(line for line in ROUTE_LOG.format(last=0).splitlines() if "DRT-0199" not in line)
        with self.assertRaises(flow.FlowError):
            flow.route_violations(text, "")

    def test_report_disagreeing_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.route_violations(ROUTE_LOG.format(last=0), DRC_REPORT)
        with self.assertRaises(flow.FlowError):
            flow.route_violations(ROUTE_LOG.format(last=4), "")


class CornerTest(unittest.TestCase):
    def test_known_report(self):
        figures = flow.corner_figures(SLOW_REPORT, "slow")
        self.assertAlmostEqual(figures["setup_slack_slow_ns"], -0.031434)
        self.assertAlmostEqual(figures["hold_slack_slow_ns"], 0.0125)
        self.assertEqual(figures["cells"], 2270)
        self.assertEqual(figures["flops"], 228)

    def test_worst_in_both_orders(self):
        lines = SLOW_REPORT.splitlines()
        setup = [line for line in lines if " setup " in line]
        hold = [line for line in lines if " hold " in line]
        rest = [line for line in lines if line not in setup + hold]
        for order in (setup + hold[::-1], setup[::-1] + hold):
            text = "\n".join(rest[:-1] + order + rest[-1:]) + "\n"
            figures = flow.corner_figures(text, "slow")
            self.assertAlmostEqual(figures["setup_slack_slow_ns"], -0.031434)
            self.assertAlmostEqual(figures["hold_slack_slow_ns"], 0.0125)

    def test_other_corner_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.corner_figures(SLOW_REPORT, "fast")

    def test_unfinished_report_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.corner_figures(SLOW_REPORT.replace("flow_report slow done\n", ""), "slow")

    def test_missing_hold_fails(self):
        text = "\n".join(line for line in SLOW_REPORT.splitlines() if " hold " not in line)
        with self.assertRaises(flow.FlowError):
            flow.corner_figures(text, "slow")

    def test_garbled_slack_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.corner_figures(SLOW_REPORT.replace("-31.434", "-31.4e"), "slow")

    def test_no_path_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.corner_figures(SLOW_REPORT.replace("-31.434", "1000000000000000019884624838656.000"), "slow")

    def test_constraint_problem_fails(self):
        text = SLOW_REPORT.replace("flow_report slow done",
                                   "flow_report slow problem Warning: There are 3 unconstrained endpoints. x y z\n"
                                   "flow_report slow done")
        with self.assertRaises(flow.FlowError):
            flow.corner_figures(text, "slow")


class LibertyTest(unittest.TestCase):
    def test_lists(self):
        self.assertEqual(flow.liberty_files(MAKE_PRINT, "WC_NLDM_LIB_FILES"), ["/lib/AO_SS.lib.gz", "/lib/SEQ_SS.lib"])
        self.assertEqual(flow.liberty_files(MAKE_PRINT, "BC_NLDM_LIB_FILES"), ["/lib/AO_FF.lib.gz", "/lib/SEQ_FF.lib"])

    def test_empty_list_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.liberty_files("WC_NLDM_LIB_FILES: \n", "WC_NLDM_LIB_FILES")
        with self.assertRaises(flow.FlowError):
            flow.liberty_files(MAKE_PRINT, "TC_NLDM_LIB_FILES")


class FreshTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = pathlib.Path(self.folder.name)
        self.source = self.root / "cestrel_ctrl.sdc"
        self.results = self.root / "results"
        self.stamp = self.root / "flow.ok"
        self.results.mkdir()
        self.source.write_text("create_clock\n")
        for name in flow.RESULT_FILES:
            (self.results / name).write_text("x")
        self.stamp.write_text("")
        past = time.time() - 100
        os.utime(self.source, (past, past))

    def tearDown(self):
        self.folder.cleanup()

    def test_fresh(self):
        flow.check_fresh(self.stamp, self.results, [self.source])

    def test_newer_source_fails(self):
        os.utime(self.source, (time.time() + 100, time.time() + 100))
        with self.assertRaises(flow.FlowError):
            flow.check_fresh(self.stamp, self.results, [self.source])

    def test_missing_stamp_fails(self):
        self.stamp.unlink()
        with self.assertRaises(flow.FlowError):
            flow.check_fresh(self.stamp, self.results, [self.source])

    def test_missing_result_fails(self):
        (self.results / "6_final.spef").unlink()
        with self.assertRaises(flow.FlowError):
            flow.check_fresh(self.stamp, self.results, [self.source])


if __name__ == "__main__":
    unittest.main()
