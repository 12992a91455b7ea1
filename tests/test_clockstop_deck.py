import pathlib
import re
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "clockstop.sp"
VDD = 0.7
FIGURES = ("ckdiv_edges_stop_high", "ckdiv_edges_stop_low", "clkok_max_stop_high_v", "clkok_max_stop_low_v")


def pulse_train(start_ns, period_ns, width_ns, count):
    """PWL points of count pulses of VDD with 20 ps edges."""
    points = ["0 0"]
    for number in range(count):
        rise = start_ns + number*period_ns
        points += [f"{rise}n 0", f"{rise + 0.02}n {VDD}", f"{rise + width_ns}n {VDD}", f"{rise + width_ns + 0.02}n 0"]
    return " ".join(points + ["300n 0"])


def standins(pulses_high, pulses_low, peak_high, peak_low, clkok_before=VDD, abort_ns=None):
    """Cells with a known answer. Before the stop CKDIV runs from 1 to 6 ns, and one short pulse falls inside
    the first nanosecond after either stop, which the count must leave out. From 20 ns the divider makes
    pulses_high or pulses_low more pulses, as stop_high says. CLKOK holds clkok_before up to 15 ns, has a
    0.5 V bump at 22 ns (less than 40 ns after the stop) and a peak at 100 ns."""
    running = " ".join(pulse_train(1, 2, 1, 3).split()[:-2]) + f" 7.2n 0 7.22n {VDD} 7.5n {VDD} 7.52n 0 300n 0"
    peak = f"{{stop_high*{peak_high} + (1 - stop_high)*{peak_low}}}"
    lines = [".subckt cestrel_fanout IN OUT VDD VSS",
             "eout OUT VSS IN VSS 1",
             ".ends",
             ".subckt cestrel_div8 IN CKDIV VDD VSS",
             f"vrunning running VSS pwl({running})",
             f"vhigh after_high VSS pwl({pulse_train(20, 5, 2, pulses_high)})",
             f"vlow after_low VSS pwl({pulse_train(20, 5, 2, pulses_low)})",
             "bck CKDIV VSS v = v(running) + stop_high*v(after_high) + (1 - stop_high)*v(after_low)"]
    if abort_ns is not None:
        # from abort_ns the node has no solution, so the transient stops on a time step too small
        lines += [f"bstuck stuck VSS i = time < {abort_ns}n ? 0 : 1m*(1 + v(stuck)*v(stuck))",
                  "cstuck stuck VSS 1f"]
    lines += [".ends",
              ".subckt cestrel_clkdet CKDIV CLKOK VDD VSS",
              f"vok CLKOK VSS pwl(0 0 1n {clkok_before} 15n {clkok_before} 16n 0 21n 0 22n 0.5 23n 0 60n 0 "
              f"100n {peak} 140n 0)",
              ".ends",
              ".subckt cestrel_pd CKR CKD CKDIV LATE VDD VSS",
              "rlate LATE VSS 1meg",
              ".ends"]
    return lines


def run_deck(cells, edit=None):
    """The bench's own deck on stand-in cells, without its transistor loads. Returns its figures and its log."""
    text = DECK.read_text().splitlines()
    body = [line for line in text[1:] if not line.lower().startswith("n")]
    if edit is not None:
        body = [edit(line) for line in body]
    header = [text[0], f".param vdd={VDD}", ".param res_scale=1", ".param cap_scale=1", ".param wire_scale=1"]
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "clockstop.sp"
        path.write_text("\n".join(header + cells + body) + "\n")
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=120)
    log = result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)\s*$", result.stdout, re.M)
               if name in FIGURES}
    return figures, log


class EdgeCountTest(unittest.TestCase):
    def test_each_pulse_after_the_stop_is_two_edges(self):
        figures, log = run_deck(standins(3, 5, 0.2, 0.3))
        self.assertEqual(set(figures), set(FIGURES), log)
        self.assertEqual(figures["ckdiv_edges_stop_high"], 6)
        self.assertEqual(figures["ckdiv_edges_stop_low"], 10)

    def test_the_two_stops_are_not_swapped(self):
        for high, low in ((7, 2), (2, 7)):
            with self.subTest(high=high, low=low):
                figures, log = run_deck(standins(high, low, 0.2, 0.3))
                self.assertEqual(figures.get("ckdiv_edges_stop_high"), 2*high, log)
                self.assertEqual(figures.get("ckdiv_edges_stop_low"), 2*low, log)

    def test_a_quiet_divider_counts_zero(self):
        figures, log = run_deck(standins(0, 0, 0.01, 0.01))
        self.assertEqual(figures.get("ckdiv_edges_stop_high"), 0, log)
        self.assertEqual(figures.get("ckdiv_edges_stop_low"), 0, log)


class ClockDetectorTest(unittest.TestCase):
    def test_the_peak_from_40_ns_after_the_stop_is_read(self):
        for high, low in ((0.25, 0.45), (0.45, 0.25)):
            with self.subTest(high=high, low=low):
                figures, log = run_deck(standins(1, 1, high, low))
                self.assertAlmostEqual(figures.get("clkok_max_stop_high_v"), high, places=6, msg=log)
                self.assertAlmostEqual(figures.get("clkok_max_stop_low_v"), low, places=6, msg=log)


class FailedRunTest(unittest.TestCase):
    def assertNoFigures(self, result, message):
        figures, log = result
        self.assertEqual(figures, {}, log)
        self.assertRegex(log, rf"(?m)^ERROR .*{message}")

    def test_clkok_not_high_before_the_stop(self):
        self.assertNoFigures(run_deck(standins(1, 1, 0.2, 0.3, clkok_before=0.6*VDD)), "not high before")

    def test_an_aborted_transient(self):
        self.assertNoFigures(run_deck(standins(1, 1, 0.2, 0.3, abort_ns=120)), "ended at")

    def test_no_ckdiv(self):
        def rename(line):
            if line[:1].lower() not in "xc":
                return line
            return re.sub(r"\bckdiv\b", "ckdiv_elsewhere", line, flags=re.I)
        self.assertNoFigures(run_deck(standins(1, 1, 0.2, 0.3), edit=rename), "edges not counted")


if __name__ == "__main__":
    unittest.main()
