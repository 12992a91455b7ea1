import math
import pathlib
import sys
import tempfile
import unittest

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import jitter  # noqa: E402
import jitter_budget as jb  # noqa: E402

BOLTZMANN = 1.380649e-23


def window(gamma, width, points=201):
    """An ISF of gamma (s/C) for width seconds."""
    times = numpy.linspace(0, width, points)
    return times, numpy.full_like(times, gamma)


class WhiteAndFlicker(unittest.TestCase):
    def test_white_current_through_a_known_slope(self):
        # 1 fF node moving at 50 mV/ps: a charge q moves the edge by q / (C slope) for 20 ps
        gamma = 1 / (1e-15 * 50e-3 / 1e-12)
        times, values = window(gamma, 20e-12)
        density = 1e-24
        expected = 0.5 * density * gamma ** 2 * 20e-12
        found = jb.white_variance(times, values, numpy.full_like(times, density))
        self.assertAlmostEqual(found / expected, 1.0, places=6)

    def test_flicker_through_the_dc_value(self):
        times, values = window(2e4, 30e-12)
        coefficient = 1e-16
        expected = (2e4 * 30e-12) ** 2 * coefficient * math.log(2000)
        found = jb.flicker_variance(times, values, numpy.full_like(times, coefficient))
        self.assertAlmostEqual(found / expected, 1.0, places=6)

    def test_stationary_white_matches_the_isf_integral(self):
        times, values = window(2e4, 30e-12)
        frequencies = numpy.geomspace(1e5, 1e13, 50)
        density = numpy.full_like(frequencies, 1e-24)
        found = jb.stationary_variance(frequencies, density, times, values, top=1e13)
        expected = jb.white_variance(times, values, numpy.full_like(times, 1e-24))
        self.assertAlmostEqual(found / expected, 1.0, delta=0.03)

    def test_coupling_node_gives_kt_over_c(self):
        resistance, capacitance, kelvin, slope = 115e3, 11.5e-15, 398.15, 5.2e9
        frequencies = numpy.geomspace(1e3, 1e12, 400)
        volts = 4 * BOLTZMANN * kelvin * resistance / (1 + (2 * math.pi * frequencies * resistance * capacitance) ** 2)
        found = math.sqrt(jb.sampled_variance(frequencies, volts / slope ** 2))
        expected = math.sqrt(BOLTZMANN * kelvin / capacitance) / slope
        self.assertAlmostEqual(found / expected, 1.0, delta=0.02)
        self.assertAlmostEqual(expected * 1e12, 0.133, delta=0.002)

    def test_device_between_two_nodes_takes_their_difference(self):
        times = {"d": numpy.array([0.0, 1e-12, 2e-12]), "s": numpy.array([0.0, 1e-12, 2e-12])}
        same = {"d": numpy.full(3, 5.0), "s": numpy.full(3, 5.0)}
        opposite = {"d": numpy.full(3, 5.0), "s": numpy.full(3, -5.0)}
        self.assertTrue(numpy.allclose(jb.device_gamma(times, same, "d", "s")[1], 0.0))
        self.assertTrue(numpy.allclose(jb.device_gamma(times, opposite, "d", "s")[1], 10.0))
        self.assertTrue(numpy.allclose(jb.device_gamma(times, opposite, "s", "d")[1], -10.0))
        self.assertTrue(numpy.allclose(jb.device_gamma(times, opposite, "d", "0")[1], 5.0))

    def test_sensitivity_keeps_the_sign_of_the_shift(self):
        self.assertTrue(numpy.allclose(jb.sensitivity([-2e-13, 1e-13], 1e-17), [-2e4, 1e4]))

    def test_fit_reads_white_and_flicker(self):
        frequencies = numpy.array([1e3, 1e6, 1e10])
        white, flicker = jb.fit_white_flicker(frequencies, 2e-24 + 3e-19 / frequencies)
        self.assertAlmostEqual(white / 2e-24, 1.0, places=3)
        self.assertAlmostEqual(flicker / 3e-19, 1.0, places=3)

    def test_folding_puts_everything_up_to_top_into_the_band(self):
        band = numpy.geomspace(1e6, 2e9, 20)
        found = jb.folded(band, lambda values: numpy.full_like(values, 1e-30), top=4e10)
        self.assertTrue(numpy.allclose(found, 20e-30))

    def test_phase_noise_of_white_jitter(self):
        # 0.1 ps rms white over 2 GHz at a 4 GHz carrier: (2 pi f0)^2 sigma^2 / 2 GHz / 2
        level = jb.phase_noise([1e-26 / 2e9])[0]
        expected = 10 * math.log10((2 * math.pi * 4e9) ** 2 * 1e-26 / 2e9 / 2)
        self.assertAlmostEqual(level, expected, places=6)


class Budget(unittest.TestCase):
    def test_shares_and_largest_in_both_orders(self):
        for order in ((("a", (4e-26, 0.0)), ("b", (0.0, 1e-26))), (("b", (0.0, 1e-26)), ("a", (4e-26, 0.0)))):
            total, shares = jb.combine(dict(order))
            self.assertAlmostEqual(total, math.sqrt(5e-26))
            self.assertAlmostEqual(shares["a"], 0.8)
            self.assertAlmostEqual(shares["b"], 0.2)
            self.assertEqual(jb.largest(shares), "a")

    def test_detector_counts_the_input_white_part_twice(self):
        found = jb.detector_variance(inbuf_white=1.0, inbuf_pairs=0.5, fanout=2.0, segment=3.0, replica=4.0)
        self.assertEqual(found, 2 * 1.0 + 0.5 + 2 * 2.0 + 4 * 3.0 + 4.0)

    def test_period_difference_of_an_rc_node(self):
        # one-sided Lorentzian of variance sigma^2 and time constant tau: two samples one period apart
        # differ by 2 sigma^2 (1 - exp(-T / tau))
        sigma2, tau = 1e-26, 1e-9
        frequencies = numpy.geomspace(1e3, 1e12, 2000)
        density = 4 * sigma2 * tau / (1 + (2 * math.pi * frequencies * tau) ** 2)
        expected = 2 * sigma2 * (1 - math.exp(-250e-12 / tau))
        self.assertAlmostEqual(jb.period_difference(frequencies, density) / expected, 1.0, delta=0.02)

    def test_report_needs_every_source(self):
        results = {"sources": {name: [1e-28, 1e-28] for name in jb.SOURCES if name != "coupling"},
                   "detector": {"inbuf_white": 0.0, "inbuf_pairs": 0.0}}
        with self.assertRaises(jb.BudgetError):
            jb.report(results)


class Windows(unittest.TestCase):
    def test_worst_window_end_in_both_orders(self):
        times = numpy.linspace(0, 40e-12, 5)
        cut = numpy.array([0.4, 1.0, 0.5, 0.2, 0.0]) * 1e4
        closed = numpy.array([0.1, 0.5, 1.0, 0.5, 0.0]) * 1e4
        for order in (("cut", "closed"), ("closed", "cut")):
            values = {name: {"cut": cut, "closed": closed}[name] for name in order}
            found = jitter.window_edges({name: times for name in order}, values,
                                        {name: 1e-17 for name in order}, 1e-15)
            self.assertAlmostEqual(found, 0.4)

    def test_node_under_the_floor_is_not_judged(self):
        times = numpy.linspace(0, 40e-12, 5)
        weak = numpy.array([1.0, 1.0, 1.0, 1.0, 1.0]) * 1e1
        self.assertEqual(jitter.window_edges({"weak": times}, {"weak": weak}, {"weak": 1e-17}, 1e-15), 0.0)


class BadInput(unittest.TestCase):
    def test_missing_noise_line_fails(self):
        text = "noise d0 0 1e-11 1e-12 1e-12\nnoise d0 1 1e-11 1e-12 1e-12\n"
        self.assertEqual(len(jitter.parse_noise(text, [2])), 2)
        with self.assertRaises(jitter.BenchError):
            jitter.parse_noise(text, [3])

    def test_garbled_noise_line_fails(self):
        with self.assertRaises(jitter.BenchError):
            jitter.parse_noise("noise d0 0 1e-11 nan? 1e-12\n", [1])
        with self.assertRaises(jitter.BenchError):
            jitter.parse_noise("noise d0 0 1e-11 1e-12\n", [1])

    def test_repeated_noise_line_fails(self):
        with self.assertRaises(jitter.BenchError):
            jitter.parse_noise("noise d0 0 1e-11 1e-12 1e-12\nnoise d0 0 1e-11 1e-12 1e-12\n", [1])

    def test_not_a_number_fails(self):
        with self.assertRaises(jb.BudgetError):
            jb.white_variance([0.0, 1e-12], [1.0, float("nan")], [1e-24, 1e-24])
        with self.assertRaises(jb.BudgetError):
            jb.fit_white_flicker([1e3, 1e6, 1e10], [1e-20, 1e-24, 0.0])

    def test_spectrum_that_is_not_white_at_the_top_fails(self):
        with self.assertRaises(jb.BudgetError):
            jb.fit_white_flicker([1e3, 1e6, 1e10], [1e-20, 1e-24, 3e-24])
        white, _ = jb.fit_white_flicker([1e3, 1e6, 1e10], [1e-31, 8e-33, 9e-33])
        self.assertEqual(white, 9e-33)

    def test_missing_kicked_edge_fails(self):
        edges = numpy.array([10.0, 260.0, 760.0])
        with self.assertRaises(jitter.BenchError):
            jitter.crossing_in_cycle(edges, 2, 0.0)

    def test_missing_spectrum_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "bias.txt"
            path.write_text(" frequency other\n 1e3 1e-9\n 1e4 1e-9\n 1e5 1e-9\n")
            with self.assertRaises(jitter.BenchError):
                jitter.read_spectrum(path, "onoise_spectrum")
            with self.assertRaises(Exception):
                jitter.read_spectrum(pathlib.Path(folder) / "none.txt", "onoise_spectrum")

    def test_kick_that_is_not_linear_fails(self):
        self.assertAlmostEqual(jb.check_linear(1e-13, 2.05e-13, 1e-15), 1.025)
        with self.assertRaises(jb.BudgetError):
            jb.check_linear(1e-13, 3e-13, 1e-15)
        with self.assertRaises(jb.BudgetError):
            jb.check_linear(1e-13, float("nan"), 1e-15)

    def test_kicks_with_a_missing_linearity_kick_fail(self):
        charges = {"a": 1e-17}
        shifts = [(("a", float(k), 1e-17), 1e-13) for k in range(jitter.KICKS)]
        with self.assertRaises(jitter.BenchError):
            jitter.gammas(shifts, charges, 1e-15)


if __name__ == "__main__":
    unittest.main()
