import contextlib
import io
import pathlib
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import loop_summary  # noqa: E402

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def summarise(folder):
    with contextlib.redirect_stdout(io.StringIO()):
        return loop_summary.main([str(folder), str(folder)])


class SummaryTest(unittest.TestCase):
    def folder(self, table, log):
        folder = pathlib.Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        (folder / "table.md").write_text(table)
        (folder / "command.log").write_text(log)
        return folder

    def test_met_and_unmeasured_rows_pass(self):
        table = HEADER + "| Lock at tt | at least 1 | 1 | flag | tt | 1 | 1 | met |\n" \
                         "| Model agreement | at most 20 |  | % |  |  |  | not measured |\n"
        folder = self.folder(table, "locked = 1\nqerr_ps = -0.4\n")
        self.assertEqual(summarise(folder), 0)

    def test_missed_row_fails(self):
        table = HEADER + "| Quarter phase | at most 3 | 3.2 | ps | tt | 3.2 | 3.2 | missed |\n"
        folder = self.folder(table, "locked = 1\n")
        self.assertEqual(summarise(folder), 1)

    def test_missed_stretch_row_passes(self):
        table = HEADER + "| Wire loads doubled | at most 3 | 3.2 | ps | tt | 3.2 | 3.2 | missed (stretch) |\n"
        folder = self.folder(table, "locked = 1\n")
        self.assertEqual(summarise(folder), 0)

    def test_failed_bench_fails(self):
        table = HEADER + "| Lock at tt | at least 1 |  | flag |  |  |  | not measured |\n"
        folder = self.folder(table, "loop bench failed: ngspice failed on loop.sp\n")
        with self.assertRaises(loop_summary.SummaryError):
            summarise(folder)

    def test_garbled_table_fails(self):
        folder = self.folder(HEADER + "| Lock at tt | met |\n", "locked = 1\n")
        with self.assertRaises(loop_summary.SummaryError):
            summarise(folder)

    def test_missing_log_fails(self):
        folder = self.folder(HEADER, "")
        (folder / "command.log").unlink()
        with self.assertRaises(loop_summary.SummaryError):
            summarise(folder)


if __name__ == "__main__":
    unittest.main()
