import pathlib
import shutil
import sys
import tempfile
import unittest
import unittest.mock

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402


class WorstTest(unittest.TestCase):
    def test_upper_limit_takes_largest_in_both_orders(self):
        row = {"max": 3.0}
        for figures in ({"tt": 1.0, "ss_hot": 2.5}, {"ss_hot": 2.5, "tt": 1.0}):
            self.assertEqual(datasheet.worst(row, figures), ("ss_hot", 2.5))

    def test_lower_limit_takes_smallest_in_both_orders(self):
        row = {"min": 83.3}
        for figures in ({"tt": 120.0, "ff_cold": 102.5}, {"ff_cold": 102.5, "tt": 120.0}):
            self.assertEqual(datasheet.worst(row, figures), ("ff_cold", 102.5))

    def test_window_takes_farthest_from_centre(self):
        row = {"min": -2.0, "max": 2.0}
        for figures in ({"tt": 0.1, "ss_hot": -1.5}, {"ss_hot": -1.5, "tt": 0.1}):
            self.assertEqual(datasheet.worst(row, figures), ("ss_hot", -1.5))

    def test_no_figures(self):
        self.assertIsNone(datasheet.worst({"max": 1.0}, {}))


class InputTest(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(pathlib.Path(handle.name).unlink)
        return handle.name

    def test_values_by_row_and_corner(self):
        path = self.write("row,where,value,unit,netlist\npd_offset,tt,0.08,ps,configured\npd_offset,ss_hot,0.32,ps,configured\n")
        self.assertEqual(datasheet.read_values(path), {"pd_offset": {"tt": 0.08, "ss_hot": 0.32}})

    def test_missing_values_fail(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values("/nonexistent/values.csv")

    def test_garbled_value_fails(self):
        path = self.write("row,where,value,unit,netlist\npd_offset,tt,x,ps,configured\n")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values(path)

    def test_missing_report_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_report("/nonexistent/report.json")

    def test_stretch_notes(self):
        report = {"checks": {"spec": {"notes": [
            "stretch row quarter_phase_error_wire2x, met: 0.68 ps (at most 3) at ss_hot wire_scale=2.0",
            "stretch row random_jitter_stretch, not measured: there is no [[bench]] named jitter yet"]}}}
        self.assertEqual(datasheet.stretch_states(report),
                         {"quarter_phase_error_wire2x": "met", "random_jitter_stretch": "not measured"})

    def test_limit_text(self):
        self.assertEqual(datasheet.limit_text({"min": 10, "max": 40, "unit": "ns"}), "at least 10 and at most 40 ns")


class CiTimeTest(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".log", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(pathlib.Path(handle.name).unlink)
        return handle.name

    def test_wall_and_cpu_minutes(self):
        path = self.write("SIGNOFF OPEN\n\nreal\t48m30.000s\nuser\t250m0.000s\nsys\t10m30.000s\n")
        wall, cpu = datasheet.read_ci_time(path)
        self.assertAlmostEqual(wall, 48.5)
        self.assertAlmostEqual(cpu, 260.5)

    def test_user_and_sys_are_not_swapped_with_wall(self):
        path = self.write("real\t10m0.000s\nuser\t60m0.000s\nsys\t0m30.000s\n")
        wall, cpu = datasheet.read_ci_time(path)
        self.assertLess(wall, cpu)

    def test_missing_report_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_ci_time("/nonexistent/time.log")

    def test_garbled_report_fails(self):
        for text in ("real\t48m30s\nuser\tlong\nsys\t0m1.0s\n", "user\t1m0.0s\nsys\t0m1.0s\n",
                     "real\t1m0.0s\nreal\t1m0.0s\nsys\t0m1.0s\n"):
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.read_ci_time(self.write(text))


class RunKindTest(unittest.TestCase):
    def test_loop_rows_name_the_whole_loop(self):
        self.assertEqual(datasheet.run_kind({"figure": "loop.qerr_abs_ps", "about": "Static error (transistors)"}),
                         "whole loop on transistors")
        self.assertEqual(datasheet.run_kind({"figure": "loop.loop_run_cpu", "about": "CPU minutes of the run"}),
                         "whole loop on transistors")
        self.assertEqual(datasheet.run_kind({"figure": "loop.model_error_pct",
                                             "about": "Model against transistors (model and transistors)"}),
                         "model and whole loop on transistors")

    def test_power_and_flow_rows_name_their_runs(self):
        self.assertEqual(datasheet.run_kind({"figure": "power.total_mw", "about": "Power (transistors)"}),
                         "schematic and the kit's cell netlists")
        self.assertEqual(datasheet.run_kind({"figure": "flow.setup_slack_slow_ns", "about": "Worst setup slack"}),
                         "logic flow")
        self.assertEqual(datasheet.run_kind({"figure": "flow.gate_lock_failures", "about": "Lock (Icarus)"}),
                         "routed netlist in Icarus")

    def test_other_rows_keep_their_kind(self):
        self.assertEqual(datasheet.run_kind({"figure": "model.dither_pp_ps", "about": "Dither (model)"}), "model")
        self.assertEqual(datasheet.run_kind({"figure": "pd.pd_offset_ps", "about": "Offset (pd bench, schematic)"}),
                         "schematic")


def write_run(folder, bench, where, name, text):
    path = pathlib.Path(folder) / "spec" / bench / where
    path.mkdir(parents=True, exist_ok=True)
    (path / name).write_text(text)


LOOP_LOG = """loop: search at 1/105
locked = 1
lock_coarse = 1
lock_fine = 106
warm_fine = 105
code_min = 105
code_max = 106
qerr_ps = -0.28
qerr_abs_ps = 0.28
model_error_pct = 0
model_lock_code_diff = 0
model_qerr_diff_ps = 0.07
fit_lock_fine = 106
fit_qerr_ps = -0.35
run_ns = 62.1
loop_run_cpu = 21.5
bench_cpu_minutes = 24.2
search_runs = 4
search_minutes = 1.2
"""

DECK_LOG = """Circuit: * input buffer

Total analysis time (seconds) = 50.1
Total elapsed time (seconds) = 54.6
"""


class BenchLogTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def test_printed_known_value(self):
        self.assertEqual(datasheet.printed(LOOP_LOG, "run_ns", "log"), 62.1)

    def test_printed_missing_garbled_or_repeated_fails(self):
        for text in (LOOP_LOG.replace("run_ns = 62.1\n", ""), LOOP_LOG.replace("run_ns = 62.1", "run_ns = fast"),
                     LOOP_LOG + "run_ns = 62.1\n", LOOP_LOG.replace("run_ns = 62.1", "run_ns = nan")):
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.printed(text, "run_ns", "log")

    def test_loop_runs_by_folder(self):
        write_run(self.folder, "loop", "tt", "command.log", LOOP_LOG)
        write_run(self.folder, "loop", "tt_wire_scale_2.0", "command.log", LOOP_LOG.replace("= 21.5", "= 28.0"))
        runs = datasheet.loop_runs(self.folder)
        self.assertEqual(sorted(runs), ["tt", "tt_wire_scale_2.0"])
        self.assertEqual(runs["tt_wire_scale_2.0"]["loop_run_cpu"], 28.0)
        self.assertNotIn("whole_divide_min", datasheet.LOOP_FIGURES)

    def test_unlocked_loop_may_lack_only_its_codes_and_comparison(self):
        text = "".join(line + "\n" for line in LOOP_LOG.splitlines()
                       if line.split(" = ")[0] not in datasheet.LOOP_OPTIONAL)
        write_run(self.folder, "loop", "ss_hot", "command.log", text.replace("locked = 1", "locked = 0"))
        self.assertNotIn("qerr_ps", datasheet.loop_runs(self.folder)["ss_hot"])

    def test_loop_run_without_a_required_figure_fails(self):
        write_run(self.folder, "loop", "tt", "command.log", LOOP_LOG.replace("loop_run_cpu = 21.5\n", ""))
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.loop_runs(self.folder)

    def test_no_loop_runs_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.loop_runs(self.folder)

    def test_deck_elapsed_minutes(self):
        self.assertAlmostEqual(datasheet.deck_minutes(DECK_LOG, "log"), 54.6 / 60)

    def test_deck_without_or_with_garbled_elapsed_time_fails(self):
        for text in (DECK_LOG.replace("Total elapsed", "Total"), DECK_LOG.replace("54.6", "soon"),
                     DECK_LOG.replace("54.6", "0"), DECK_LOG + "Total elapsed time (seconds) = 54.6\n"):
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.deck_minutes(text, "log")


class CostTest(unittest.TestCase):
    BENCHES = [{"name": "model", "command": "python3 benches/model.py"}, {"name": "inbuf", "deck": "benches/inbuf.sp"}]

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        write_run(self.folder, "model", "tt", "command.log", "dither_pp_ps = 0.4\nbench_cpu_minutes = 5.5\n")
        write_run(self.folder, "model", "ss_hot", "command.log", "bench_cpu_minutes = 6.25\n")
        write_run(self.folder, "inbuf", "tt", "run.log", DECK_LOG)
        write_run(self.folder, "inbuf", "ff_cold", "run.log", DECK_LOG.replace("54.6", "30"))

    def test_minutes_by_bench_and_run(self):
        costs = datasheet.bench_costs(self.folder, self.BENCHES)
        self.assertEqual(costs["model"], {"ss_hot": 6.25, "tt": 5.5})
        self.assertAlmostEqual(costs["inbuf"]["ff_cold"], 0.5)
        self.assertAlmostEqual(datasheet.remainder(20.0, costs), 20.0 - 11.75 - 0.91 - 0.5)

    def test_benches_over_the_total_fail(self):
        costs = datasheet.bench_costs(self.folder, self.BENCHES)
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.remainder(10.0, costs)

    def test_longest_run_in_both_orders(self):
        for minutes in ({"tt": 5.5, "ss_hot": 6.25}, {"ss_hot": 6.25, "tt": 5.5}):
            self.assertEqual(datasheet.longest_run(minutes), ("ss_hot", 6.25))
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.longest_run({})

    def test_missing_bench_folder_or_figure_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.bench_costs(self.folder, self.BENCHES + [{"name": "pd", "deck": "benches/pd.sp"}])
        write_run(self.folder, "model", "ff_cold", "command.log", "dither_pp_ps = 0.4\n")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.bench_costs(self.folder, self.BENCHES)

    def test_missing_log_fails(self):
        (pathlib.Path(self.folder) / "spec" / "inbuf" / "ss_hot").mkdir()
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.bench_costs(self.folder, self.BENCHES)

    def test_garbled_cost_fails(self):
        write_run(self.folder, "model", "tt", "command.log", "bench_cpu_minutes = -\n")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.bench_costs(self.folder, self.BENCHES)

    def test_markdown_table_sums_each_bench(self):
        costs = datasheet.bench_costs(self.folder, self.BENCHES)
        text = datasheet.markdown([], {"version": "1.6c", "verdict": "OPEN"}, (40.0, 20.0), costs)
        self.assertIn("| model | 2 | 11.8 | 58.8 | 6.2 (ss_hot) |", text)
        self.assertIn("| inbuf | 2 | 1.4 | ", text)
        self.assertIn("| build, tests, faults and signoff | | 6.8 | 34.2 | |", text)


SKEW = {"name": "exchange_skew", "figure": "codebuf.exchange_skew_ps", "max": 5, "unit": "ps"}
TAIL = {"name": "tail_current", "figure": "bias.tail_current_ua", "min": 336, "max": 560, "unit": "uA"}
RETIME = {"name": "pd_retime_margin_4g0", "figure": "pd.pd_retime_margin_4g0_ps", "min": 60, "unit": "ps"}
POWER = {"name": "inbuf_power", "figure": "inbuf.inbuf_power_mw", "max": 0.45, "corners": ["tt"]}


class MarginTest(unittest.TestCase):
    def test_known_margins(self):
        self.assertAlmostEqual(datasheet.margin(SKEW, 4.87), 0.13)
        self.assertAlmostEqual(datasheet.margin(SKEW, 5.03), -0.03)
        self.assertAlmostEqual(datasheet.margin(RETIME, 75.1), 15.1)
        self.assertAlmostEqual(datasheet.margin(RETIME, 58.0), -2.0)

    def test_window_takes_the_nearer_limit(self):
        self.assertAlmostEqual(datasheet.margin(TAIL, 437.6), 101.6)
        self.assertAlmostEqual(datasheet.margin(TAIL, 500.0), 60.0)
        self.assertAlmostEqual(datasheet.margin(TAIL, 300.5), -35.5)
        self.assertAlmostEqual(datasheet.margin(TAIL, 635.2), -75.2)

    def test_row_without_limit_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.margin({"name": "cases", "unit": "count"}, 3.0)

    def test_least_margin_in_both_orders(self):
        for figures in ({"tt": 0.23, "ss_hot": 4.84, "ff_cold": 1.27}, {"ff_cold": 1.27, "ss_hot": 4.84, "tt": 0.23}):
            corner, value, left = datasheet.least_margin(SKEW, figures)
            self.assertEqual((corner, value), ("ss_hot", 4.84))
            self.assertAlmostEqual(left, 0.16)
        for figures in ({"tt": 81.8, "ss_hot": 75.1, "ff_cold": 90.0}, {"ff_cold": 90.0, "ss_hot": 75.1, "tt": 81.8}):
            self.assertEqual(datasheet.least_margin(RETIME, figures)[0], "ss_hot")
        for figures in ({"tt": 448.0, "ss_hot": 380.0, "ff_cold": 530.0}, {"ff_cold": 530.0, "ss_hot": 380.0, "tt": 448.0}):
            self.assertEqual(datasheet.least_margin(TAIL, figures)[:2], ("ff_cold", 530.0))

    def test_a_missing_corner_is_not_measured(self):
        self.assertIsNone(datasheet.least_margin(SKEW, {"tt": 0.23, "ff_cold": 1.27}))
        self.assertIsNone(datasheet.least_margin(SKEW, {}))
        self.assertEqual(datasheet.least_margin(POWER, {"tt": 0.398})[0], "tt")

    def test_loads_are_kept_apart(self):
        figures = {"codebuf.exchange_skew_ps": {"tt": 0.23, "tt wire_scale=2.0": 0.5, "ss_hot temp=-40": 5.03}}
        self.assertEqual(datasheet.at_load(SKEW, figures, False), {"tt": 0.23})
        self.assertEqual(datasheet.at_load(SKEW, figures, True), {"tt": 0.5})
        power = {"inbuf.inbuf_power_mw": {"tt wire_scale=2.0": 0.398, "ss_hot wire_scale=2.0": 0.41}}
        self.assertEqual(datasheet.at_load(POWER, power, True), {"tt": 0.398})

    def test_rows_sharing_a_figure(self):
        rows = [SKEW, dict(SKEW, name="exchange_skew_wire2x")]
        values = {"exchange_skew": {"tt": 0.23}, "exchange_skew_wire2x": {"tt wire_scale=2.0": 0.5}}
        self.assertEqual(datasheet.figure_values(values, rows),
                         {"codebuf.exchange_skew_ps": {"tt": 0.23, "tt wire_scale=2.0": 0.5}})
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.figure_values({"exchange_skew": {"tt": 0.23}, "exchange_skew_wire2x": {"tt": 0.3}}, rows)
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.figure_values({"nameless": {"tt": 1.0}}, rows)

    def test_loop_logs_fill_the_doubled_load(self):
        runs = {"tt": {"locked": 1.0, "loop_run_cpu": 13.0028}, "tt_wire_scale_2.0": {"locked": 0.0}}
        figures = datasheet.loop_figures(runs, {"loop.loop_run_cpu": {"tt": 13.0028}})
        self.assertEqual(figures["loop.locked"], {"tt": 1.0, "tt wire_scale=2.0": 0.0})
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.loop_figures(runs, {"loop.loop_run_cpu": {"tt": 14.7}})
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.loop_figures({"typical": {"locked": 1.0}}, {})

    def test_doubled_source(self):
        benches = {"codebuf": {"deck": "benches/codebuf.sp"}, "logic": {"command": "x", "no_corners": "RTL"}}
        self.assertEqual(datasheet.doubled_source({"figure": "loop.qerr_abs_ps"}, benches), "CI")
        self.assertEqual(datasheet.doubled_source(SKEW, benches), "margins")
        self.assertEqual(datasheet.doubled_source({"figure": "logic.failures"}, benches), "no wire load")
        self.assertEqual(datasheet.doubled_source({"figure": "jitter.rj_rms_ps"}, benches), "not built")


class MarginRunTest(unittest.TestCase):
    ROWS = [SKEW, TAIL]

    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        for corner, skew in zip(datasheet.CORNERS, (0.5, 4.9, 5.2)):
            self.write(corner, f"exchange_skew,{corner} wire_scale=2.0,{skew},ps,configured\n")

    def write(self, corner, lines):
        (self.folder / corner / "spec").mkdir(parents=True, exist_ok=True)
        (self.folder / corner / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + lines)

    def test_figures_of_every_corner(self):
        figures = datasheet.read_margin_runs(self.folder, self.ROWS)
        self.assertEqual(datasheet.at_load(SKEW, figures, True), {"tt": 0.5, "ss_hot": 4.9, "ff_cold": 5.2})
        self.assertEqual(datasheet.at_load(TAIL, figures, True), {})

    def test_missing_corner_fails(self):
        shutil.rmtree(self.folder / "ss_hot")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_margin_runs(self.folder, self.ROWS)

    def test_garbled_or_misplaced_values_fail(self):
        for lines in ("exchange_skew,tt wire_scale=2.0,fast,ps,configured\n", "exchange_skew,tt,0.5,ps,configured\n",
                      "exchange_skew,ss_hot wire_scale=2.0,0.5,ps,configured\n", "exchange_skew\n",
                      "exchange_skew,tt wire_scale=2.0,nan,ps,configured\n"):
            self.write("tt", lines)
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.read_margin_runs(self.folder, self.ROWS)

    def test_status_of_each_row(self):
        ci = {"codebuf.exchange_skew_ps": {"tt": 0.23, "ss_hot": 2.29, "ff_cold": 4.87},
              "bias.tail_current_ua": {"tt": 448.0, "ss_hot": 400.0, "ff_cold": 500.0},
              "loop.loop_run_cpu": {"tt": 14.7, "ss_hot": 12.0, "ff_cold": 11.9, "tt wire_scale=2.0": 13.8,
                                    "ss_hot wire_scale=2.0": 13.0, "ff_cold wire_scale=2.0": 31.0}}
        loop = {"name": "loop_run_cpu", "figure": "loop.loop_run_cpu", "max": 30, "unit": "min"}
        benches = {"codebuf": {"deck": "benches/codebuf.sp"}, "bias": {"deck": "benches/bias.sp"}, "loop": {}}
        with unittest.mock.patch.object(datasheet, "spec_rows", return_value=[SKEW, TAIL, loop]):
            rows = datasheet.margin_rows(ci, datasheet.read_margin_runs(self.folder, self.ROWS), benches)
        skew, tail, cpu = rows
        self.assertEqual(skew["status"], "broken by the doubled load")
        self.assertEqual(skew["doubled"][:2], ("ff_cold", 5.2))
        self.assertAlmostEqual(skew["nominal"][2], 0.13)
        self.assertEqual(tail["status"], "not measured")
        self.assertEqual(tail["nominal"][:2], ("ff_cold", 500.0))
        self.assertEqual((cpu["source"], cpu["status"], cpu["doubled"][0]), ("CI", "broken by the doubled load", "ff_cold"))
        table = datasheet.margin_table(rows)
        self.assertIn("     - +0.13\n     - whole CI\n     - 5.2 (ff_cold)\n     - -0.2\n     - make margins\n", table)
        self.assertIn("     - none\n     -  \n     - none\n     - not measured", table)


POWER_LOG = """power_logic: window from cycle 233
total_mw = 1.72
analog_mw = 1.32
bias_mw = 0.05
inbuf_mw = 0.35
master_mw = 0.4
slave_mw = 0.06
codebuf_mw = 0.04
out0_mw = 0.1
out90_mw = 0.12
pd_mw = 0.02
div_mw = 0.01
dac_mw = 0.05
clkdet_mw = 0.02
fan_master_mw = 0.01
fan_slave_mw = 0.01
fan_ref_mw = 0.01
fan_div_mw = 0.01
fan_out0_mw = 0.01
fan_cancel_mw = 0.01
cancel_mw = 0.04
logic_mw = 0.4
logic_lock_mw = 0.3
logic_liberty_mw = 0.6
logic_static_uw = 0.2
logic_spacer_uw = 0.02
logic_switching_cells = 700
logic_cells = 2400
logic_static_states = 200
bench_cpu_minutes = 11
"""


class PowerTableTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def test_groups_add_blocks(self):
        write_run(self.folder, "power", "tt", "command.log", POWER_LOG)
        groups, total, figures = datasheet.power_groups(self.folder)
        power = {name: value for name, value, plan in groups}
        self.assertAlmostEqual(power["input buffer and bias"], 0.40)
        self.assertAlmostEqual(power["two output buffers"], 0.22)
        self.assertAlmostEqual(power["six ck0 fanout buffers and the kick canceller"], 0.10)
        self.assertEqual(total, 1.72)
        self.assertEqual(figures["logic_liberty_mw"], 0.6)
        table = datasheet.power_table(groups, total, figures)
        self.assertIn("   * - control logic (transistors)\n     - 0.400\n     - 23.3\n     - 0.30\n", table)
        self.assertIn("   * - total (row power)\n     - 1.720\n     - 100\n     - 1.80\n", table)

    def test_blocks_that_do_not_add_up_fail(self):
        for text in (POWER_LOG.replace("total_mw = 1.72", "total_mw = 1.75"),
                     POWER_LOG.replace("dac_mw = 0.05\n", ""),
                     POWER_LOG + "spare_mw = 0.0\n",
                     POWER_LOG.replace("logic_mw = 0.4", "logic_mw = x"),
                     POWER_LOG.replace("logic_static_uw = 0.2\n", "")):
            write_run(self.folder, "power", "tt", "command.log", text)
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.power_groups(self.folder)

    def test_one_power_run(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.power_groups(self.folder)
        write_run(self.folder, "power", "tt", "command.log", POWER_LOG)
        write_run(self.folder, "power", "ss_hot", "command.log", POWER_LOG)
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.power_groups(self.folder)


if __name__ == "__main__":
    unittest.main()
