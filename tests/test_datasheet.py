import pathlib
import shutil
import sys
import tempfile
import unittest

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


if __name__ == "__main__":
    unittest.main()
