import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import crossing as cx  # noqa: E402
import linefigures as lf  # noqa: E402

TRACK = """cycle 0 sel 00000001 bank 00000111 on 0 off 0 vfine 1 gray 1000 fine 63 busy 0
cycle 1 sel 00000001 bank 00000111 on 1 off 0 vfine 1 gray 1000 fine 64 busy 1
cycle 2 sel 00000001 bank 00000111 on 1 off 0 vfine 0 gray 1000 fine 64 busy 1
"""


def edge_text(rising, falling):
    """ngspice meas lines for edges given as (input time, delay) in ps."""
    lines = []
    for polarity, series in (("r", rising), ("f", falling)):
        for k, (time, delay) in enumerate(series, start=1):
            lines.append(f"t{polarity}_{k}               =  {time * 1e-12:.6e}")
            lines.append(f"d{polarity}_{k}               =  {delay * 1e-12:.9e} targ=  {(time + delay) * 1e-12:.6e} "
                         f"trig=  {time * 1e-12:.6e}")
    return "\n".join(lines) + "\n"


def steady(delay, count=10, start=100.0):
    return [(start + k * cx.CLOCK_PS, delay) for k in range(count)]


class TrackTest(unittest.TestCase):
    def test_known_states(self):
        states = cx.parse_track(TRACK, 3)
        self.assertEqual(states[0], {"sel": 1, "bank": 7, "on": 0, "off": 0, "vfine": 1, "gray": 8, "fine": 63})
        self.assertEqual(states[2]["vfine"], 0)
        self.assertEqual(states[1]["on"], 1)

    def test_garbled_state_fails(self):
        with self.assertRaises(lf.LineError):
            cx.parse_track(TRACK.replace("gray 1000 fine 64 busy 1\ncycle 2", "gray 10x0 fine 64 busy 1\ncycle 2"), 3)

    def test_missing_or_reordered_state_fails(self):
        lines = TRACK.splitlines()
        with self.assertRaises(lf.LineError):
            cx.parse_track("\n".join(lines[:2]), 3)
        with self.assertRaises(lf.LineError):
            cx.parse_track("\n".join([lines[0], lines[2], lines[1]]), 3)

    def test_fatal_fails(self):
        with self.assertRaises(lf.LineError):
            cx.parse_track("FATAL: crossing_track needs +coarse, +fine and +moves\n" + TRACK, 3)


class InputTest(unittest.TestCase):
    def test_levels_and_skew(self):
        states = cx.parse_track(TRACK, 3)
        states[2] = dict(states[2], bank=15)
        levels = cx.logic_inputs(states)
        self.assertTrue(levels[0]["b2"] and not levels[0]["b3"])
        self.assertTrue(levels[0]["d3"] and not levels[0]["d0"])       # d = 15 is Gray 1000
        self.assertTrue(levels[0]["c0"] and not levels[0]["c1"])
        times = cx.launch_times(3, 50.0, 40.0, [0.0, -30.0, -30.0])
        self.assertAlmostEqual(times[1]["logic"], 50 + 1000 + 40)
        self.assertAlmostEqual(times[2]["bank"], 50 + 3000 + 40 - 30)
        self.assertEqual(cx.pwl("fon", levels, times, 0.7, "logic"), "pwl(0 0 1090.00p 0 1110.00p 0.7)")
        self.assertEqual(cx.pwl("b3", levels, times, 0.7, "bank"), "pwl(0 0 3060.00p 0 3080.00p 0.7)")
        self.assertEqual(cx.pwl("fvf", levels, times, 0.7, "logic"), "pwl(0 0.7 3090.00p 0.7 3110.00p 0)")

    def test_update_phase(self):
        # node C 30 ps after the clock source, lines 54 ps after CKDIV: CKDIV falls 68.5 ps in
        self.assertAlmostEqual(cx.update_phase(30.0, 54.0), 68.5)
        self.assertAlmostEqual(cx.update_phase(30.0, 54.0 + 60.0), 258.5)
        self.assertAlmostEqual(cx.update_phase(30.0, 54.0 + 70.0), 248.5)


class DeckTest(unittest.TestCase):
    def setUp(self):
        states = cx.parse_track(TRACK, 3)
        unit = "nmos_lvt l=128n nfin=4 " + lf.junctions(4)
        self.deck = cx.crossing_deck("header.spice", "cells.spice", unit, 0.7, states, 50.0, 40.0, 60.0,
                                     [0.0, -30.0, -30.0], 3000.0, [])

    def test_junctions_on_every_device(self):
        devices = [text for text in self.deck if text[:1] in ("N", "n")]
        self.assertEqual(len(devices), 17)
        for device in devices:
            self.assertIn("asej=", device)
            self.assertIn("pdej=", device)

    def test_flops_start_in_the_first_state(self):
        # bank 00000111 with the fine line on vfine: units 0 to 2 on, both rail drivers off
        held = [text for text in self.deck if text.startswith(".ic ")]
        self.assertEqual(len(held), 1)
        self.assertIn("v(xbuf.bank2_hold)=0 v(xbuf.bank3_hold)=0.7", held[0])
        self.assertIn("v(xbuf.fon_hold)=0.7 v(xbuf.foff_hold)=0", held[0])
        states = cx.parse_track(TRACK, 3)
        states[0] = dict(states[0], on=1, off=0)
        deck = cx.crossing_deck("h", "c", "nmos_lvt", 0.7, states, 50.0, 40.0, 60.0, [0.0] * 3, 3000.0, [])
        self.assertIn("v(xbuf.fon_hold)=0 v(xbuf.foff_hold)=0", [t for t in deck if t.startswith(".ic ")][0])
        states[0] = dict(states[0], on=0, off=1)
        deck = cx.crossing_deck("h", "c", "nmos_lvt", 0.7, states, 50.0, 40.0, 60.0, [0.0] * 3, 3000.0, [])
        self.assertIn("v(xbuf.fon_hold)=0.7 v(xbuf.foff_hold)=0.7", [t for t in deck if t.startswith(".ic ")][0])


class EdgeTest(unittest.TestCase):
    def test_known_edges(self):
        edges = cx.parse_edges(edge_text(steady(60.0), steady(61.0, start=225.0)))
        self.assertEqual(len(edges["r"]), 10)
        self.assertAlmostEqual(edges["r"][3][0], 850.0, places=3)
        self.assertAlmostEqual(edges["r"][3][1], 60.0, places=6)
        self.assertAlmostEqual(edges["f"][0][1], 61.0, places=6)

    def test_missing_edge_fails(self):
        text = "\n".join(line for line in edge_text(steady(60.0), steady(61.0)).splitlines()
                         if not line.startswith("dr_4 "))
        with self.assertRaises(lf.LineError):
            cx.parse_edges(text)

    def test_garbled_edge_fails(self):
        text = edge_text(steady(60.0), steady(61.0)).replace("dr_2               =  6.0", "dr_2               =  6.O")
        with self.assertRaises(lf.LineError):
            cx.parse_edges(text)

    def test_swapped_edge_fails(self):
        rising = steady(60.0)
        rising[5] = (rising[5][0], -60.0)
        with self.assertRaises(lf.LineError):
            cx.parse_edges(edge_text(rising, steady(61.0)))

    def test_failed_measure_fails(self):
        with self.assertRaises(lf.LineError):
            cx.parse_edges(edge_text(steady(60.0), steady(61.0)) + "meas tran df_11 failed!\n")

    def test_empty_output_fails(self):
        with self.assertRaises(lf.LineError):
            cx.parse_edges("")


class JumpTest(unittest.TestCase):
    def setUp(self):
        self.rising = steady(60.0, 20)
        self.falling = steady(61.0, 20, start=225.0)

    def test_known_jump(self):
        rising = [(t, d + (0.2 if k >= 8 else 0.0)) for k, (t, d) in enumerate(self.rising)]
        jump, time, polarity = cx.largest_jump({"r": rising, "f": self.falling}, 0.0, 1e6)
        self.assertAlmostEqual(jump, 0.2, places=9)
        self.assertAlmostEqual(time, 100 + 8 * cx.CLOCK_PS)
        self.assertEqual(polarity, "r")
        self.assertAlmostEqual(cx.jump_in_steps(jump, 0.2), 1.0)
        self.assertAlmostEqual(cx.jump_in_steps(2 * jump, 0.2), 2.0)
        self.assertAlmostEqual(cx.jump_in_steps(jump, 0.1), 2.0)

    def test_worst_in_both_orders(self):
        for first, second in ((0.3, 0.5), (0.5, 0.3)):
            rising = [(t, d + (first if k >= 4 else 0.0)) for k, (t, d) in enumerate(self.rising)]
            falling = [(t, d + (second if k >= 12 else 0.0)) for k, (t, d) in enumerate(self.falling)]
            jump, _, polarity = cx.largest_jump({"r": rising, "f": falling}, 0.0, 1e6)
            self.assertAlmostEqual(jump, 0.5, places=9)
            self.assertEqual(polarity, "r" if first > second else "f")

    def test_falling_delay_caught(self):
        # a unit switched the wrong way drops the delay, and the drop counts as much as a rise
        rising = [(t, d - (0.45 if 6 <= k < 7 else 0.0)) for k, (t, d) in enumerate(self.rising)]
        jump, _, _ = cx.largest_jump({"r": rising, "f": self.falling}, 0.0, 1e6)
        self.assertAlmostEqual(jump, -0.45, places=9)
        self.assertAlmostEqual(cx.jump_in_steps(jump, 0.15), 3.0)

    def test_window(self):
        rising = [(t, d + (1.0 if k >= 2 else 0.0)) for k, (t, d) in enumerate(self.rising)]
        jump, _, _ = cx.largest_jump({"r": rising, "f": self.falling}, 100 + 3 * cx.CLOCK_PS, 1e6)
        self.assertAlmostEqual(jump, 0.0, places=9)
        with self.assertRaises(lf.LineError):
            cx.largest_jump({"r": rising, "f": self.falling}, 1e6, 2e6)

    def test_bad_step_fails(self):
        with self.assertRaises(lf.LineError):
            cx.jump_in_steps(0.2, 0.0)
        with self.assertRaises(lf.LineError):
            cx.jump_in_steps(0.2, -0.15)


class SwapTest(unittest.TestCase):
    def test_worst_in_both_orders(self):
        for up, down in ((0.3, -0.9), (-0.9, 0.3)):
            search = {-30.0: {"up": (up, 850.0, "r"), "down": (down, 850.0, "r")},
                      -15.0: {"up": (0.5, 1100.0, "r"), "down": (-0.6, 850.0, "f")}}
            self.assertEqual(cx.worst_swap(search), (-30.0, "up" if abs(up) > abs(down) else "down"))

    def test_worst_across_offsets(self):
        search = {-45.0: {"up": (0.1, 850.0, "r"), "down": (-0.2, 850.0, "r")},
                  -5.0: {"up": (0.4, 850.0, "r"), "down": (-0.1, 850.0, "r")}}
        self.assertEqual(cx.worst_swap(search), (-5.0, "up"))
        search[-45.0]["down"] = (-0.8, 850.0, "r")
        self.assertEqual(cx.worst_swap(search), (-45.0, "down"))

    def test_missing_direction_fails(self):
        with self.assertRaises(lf.LineError):
            cx.worst_swap({-30.0: {"up": (0.3, 850.0, "r")}})
        with self.assertRaises(lf.LineError):
            cx.worst_swap({})


class PeakSearchTest(unittest.TestCase):
    GRID = (-45.0, -35.0, -25.0, -15.0, -5.0)

    def search(self, sizes):
        runs = []

        def measure(offset):
            runs.append(offset)
            return {"up": (sizes[offset], 850.0, "r"), "down": (-sizes[offset] / 2, 850.0, "f")}
        results = cx.peak_search(measure, self.GRID)
        return cx.worst_swap(results), sorted(runs)

    def test_inner_peak_runs_three(self):
        sizes = {-45.0: 0.3, -35.0: 0.5, -25.0: 0.9, -15.0: 0.6, -5.0: 1.5}
        self.assertEqual(self.search(sizes), ((-25.0, "up"), [-35.0, -25.0, -15.0]))

    def test_peak_at_either_end(self):
        sizes = {-45.0: 0.3, -35.0: 0.5, -25.0: 0.6, -15.0: 0.9, -5.0: 0.2}
        self.assertEqual(self.search(sizes), ((-15.0, "up"), [-35.0, -25.0, -15.0, -5.0]))
        sizes = {-45.0: 1.1, -35.0: 0.9, -25.0: 0.6, -15.0: 0.5, -5.0: 2.0}
        self.assertEqual(self.search(sizes), ((-45.0, "up"), [-45.0, -35.0, -25.0, -15.0]))
        sizes = {-45.0: 0.1, -35.0: 0.2, -25.0: 0.3, -15.0: 0.4, -5.0: 0.5}
        self.assertEqual(self.search(sizes), ((-5.0, "up"), [-35.0, -25.0, -15.0, -5.0]))

    def test_short_grid_fails(self):
        with self.assertRaises(lf.LineError):
            cx.peak_search(lambda offset: {}, (-25.0, -15.0))


class FigureTest(unittest.TestCase):
    def setUp(self):
        self.results = {"exchange": {"jump_ps": -0.35, "steps": 1.75}, "swap": {"jump_ps": 0.3, "steps": 1.5},
                        "dac": {"jump_ps": 0.15, "steps": 1.25}}

    def test_known_figures(self):
        values = cx.figures(self.results)
        self.assertAlmostEqual(values["crossing_jump_steps"], 1.75)
        self.assertAlmostEqual(values["crossing_exchange_steps"], 1.75)
        self.assertAlmostEqual(values["crossing_dac78_steps"], 1.25)
        self.assertAlmostEqual(values["crossing_jump_ps"], 0.35)

    def test_worst_of_each_part(self):
        for name, steps in (("swap", 6.0), ("dac", 2.5)):
            results = {key: dict(value) for key, value in self.results.items()}
            results[name]["steps"] = steps
            self.assertAlmostEqual(cx.figures(results)["crossing_jump_steps"], steps)

    def test_missing_result_fails(self):
        for name in ("exchange", "swap", "dac"):
            results = dict(self.results)
            del results[name]
            with self.assertRaises(lf.LineError):
                cx.figures(results)


if __name__ == "__main__":
    unittest.main()
