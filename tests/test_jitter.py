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
import modelfit  # noqa: E402

BOLTZMANN = 1.380649e-23
CASES = ROOT / "tests" / "cases"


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

    def test_detector_takes_the_shared_lines_as_correlated(self):
        # four master segments on the same lines add in amplitude, 4^2 in variance
        base = jb.detector_variance(1.0, 0.5, 2.0, 3.0, 4.0)
        self.assertEqual(jb.detector_variance(1.0, 0.5, 2.0, 3.0, 4.0, shared=0.25), base + 4.0)
        with self.assertRaises(jb.BudgetError):
            jb.detector_variance(1.0, 0.5, 2.0, 3.0, 4.0, shared=float("nan"))

    def test_larger_estimate_in_both_orders(self):
        low = ({"rj_rms_ps": 0.30, "rj_segment_ps": 0.1}, "segment")
        high = ({"rj_rms_ps": 0.33, "rj_segment_ps": 0.2}, "taper")
        for order in (("full", "half"), ("half", "full")):
            reports = {name: {"full": low, "half": high}[name] for name in order}
            label, figures, top = jb.larger_estimate(reports)
            self.assertEqual((label, figures["rj_segment_ps"], top), ("half", 0.2, "taper"))

    def test_larger_estimate_needs_both_charges(self):
        with self.assertRaises(jb.BudgetError):
            jb.larger_estimate({"full": ({"rj_rms_ps": 0.3}, "segment")})
        with self.assertRaises(jb.BudgetError):
            jb.larger_estimate({"full": ({"rj_rms_ps": 0.3}, "segment"), "half": ({}, "segment")})

    def test_supply_sensitivity_adds_both_paths(self):
        found = jb.supply_sensitivity([100.0, 200.0], [99.5, 199.8], 0.005)
        self.assertAlmostEqual(found, -0.14)
        self.assertAlmostEqual(jb.supply_sensitivity([200.0, 100.0], [199.8, 99.5], 0.005), -0.14)

    def test_supply_sensitivity_without_a_step_fails(self):
        with self.assertRaises(jb.BudgetError):
            jb.supply_sensitivity([100.0], [99.0, 199.0], 0.005)
        with self.assertRaises(jb.BudgetError):
            jb.supply_sensitivity([100.0], [float("nan")], 0.005)
        with self.assertRaises(jb.BudgetError):
            jb.supply_sensitivity([100.0], [99.0], 0.0)

    def test_period_difference_of_an_rc_node(self):
        # one-sided Lorentzian of variance sigma^2 and time constant tau: two samples one period apart
        # differ by 2 sigma^2 (1 - exp(-T / tau))
        sigma2, tau = 1e-26, 1e-9
        frequencies = numpy.geomspace(1e3, 1e12, 2000)
        density = 4 * sigma2 * tau / (1 + (2 * math.pi * frequencies * tau) ** 2)
        expected = 2 * sigma2 * (1 - math.exp(-250e-12 / tau))
        self.assertAlmostEqual(jb.period_difference(frequencies, density) / expected, 1.0, delta=0.02)

    def test_report_keeps_the_held_lines_out_of_pd_sigma_only(self):
        sources = {name: [0.0, 0.0] for name in jb.SOURCES}
        sources["segment"] = [1e-26, 0.0]
        sources["select"] = [1e-28, 0.0]
        results = {"sources": sources, "detector": {"inbuf_white": 0.0, "inbuf_pairs": 0.0}}
        figures, top = jb.report(results)
        self.assertEqual(top, "segment")
        self.assertAlmostEqual(figures["rj_rms_ps"], math.sqrt(1.01e-26) * 1e12)
        self.assertAlmostEqual(figures["rj_path_ps"], 0.1)
        self.assertAlmostEqual(figures["pd_sigma_ps"], 0.2)
        self.assertAlmostEqual(figures["pd_sigma_bound_ps"], math.sqrt(4e-26 + 16e-28) * 1e12)

    def test_report_needs_every_source(self):
        results = {"sources": {name: [1e-28, 1e-28] for name in jb.SOURCES if name != "coupling"},
                   "detector": {"inbuf_white": 0.0, "inbuf_pairs": 0.0}}
        with self.assertRaises(jb.BudgetError):
            jb.report(results)


def bump(peak, width, points=401):
    """An ISF of sin^2 shape, peak (s/C) over width (s), whose slope has a known square integral."""
    times = numpy.linspace(0, width, points)
    return times, peak * numpy.sin(math.pi * times / width) ** 2


class HeldLines(unittest.TestCase):
    def test_capacitive_term_is_the_isf_slope_times_the_capacitance(self):
        peak, width, capacitance = 1e4, 40e-12, 0.8e-15
        times, gamma = bump(peak, width)
        grid, response = jb.capacitive_term(times, gamma, times, numpy.full_like(times, capacitance))
        found = numpy.trapezoid(response ** 2, grid)
        expected = capacitance ** 2 * peak ** 2 * math.pi ** 2 / (2 * width)
        self.assertAlmostEqual(found / expected, 1.0, delta=0.01)

    def test_white_line_gives_half_the_density_times_the_square_integral(self):
        times, gamma = bump(1e4, 40e-12)
        term = jb.capacitive_term(times, gamma, times, numpy.full_like(times, 0.8e-15))
        frequencies = numpy.geomspace(1e5, 2e11, 60)
        density = numpy.full_like(frequencies, 1e-18)
        found = jb.line_variance(frequencies, density, [term])
        expected = 0.5 * 1e-18 * numpy.trapezoid(term[1] ** 2, term[0])
        self.assertAlmostEqual(found / expected, 1.0, delta=0.03)

    def test_terms_of_one_line_add_by_magnitude_whatever_their_sign(self):
        times, gamma = bump(1e4, 40e-12)
        term = jb.capacitive_term(times, gamma, times, numpy.full_like(times, 0.8e-15))
        flipped = (term[0], -term[1])
        frequencies = numpy.geomspace(1e5, 2e11, 60)
        density = numpy.full_like(frequencies, 1e-18)
        one = jb.line_variance(frequencies, density, [term])
        self.assertAlmostEqual(jb.line_variance(frequencies, density, [term, term]) / one, 4.0, places=6)
        self.assertAlmostEqual(jb.line_variance(frequencies, density, [term, flipped]) / one, 4.0, places=6)

    def test_line_without_a_term_or_spectrum_fails(self):
        with self.assertRaises(jb.BudgetError):
            jb.line_variance([1e5, 1e12], [1e-18, 1e-18], [])
        times, gamma = bump(1e4, 40e-12)
        term = jb.capacitive_term(times, gamma, times, numpy.full_like(times, 0.8e-15))
        with self.assertRaises(jb.BudgetError):
            jb.line_variance([1e7, 1e12], [1e-18, 1e-18], [term])

    def test_unit_on_a_line_couples_through_both_of_its_capacitances(self):
        times, gamma = bump(1e4, 40e-12)
        device = ("xseg.n9", "", "bank0", "xseg.c", "bank0", "0")
        values = [[0.0, 0.0, 0.0, 0.3e-15, 0.5e-15, 0.0, 0.0, 0.0, 0.0]] * len(times)
        terms = jitter.line_terms(device, times, values, {"xseg.c": times}, {"xseg.c": gamma}, "bank0")
        self.assertEqual(len(terms), 1)
        grid, response = terms[0]
        _, alone = jb.capacitive_term(times, gamma, times, numpy.full_like(times, 0.8e-15))
        self.assertTrue(numpy.allclose(response, alone))

    def test_pass_gate_on_a_line_takes_its_current_through_drain_minus_source(self):
        times = numpy.linspace(0, 40e-12, 201)
        isf = {"t": numpy.full_like(times, 3e3), "m": numpy.full_like(times, 1e3)}
        values = [[2e-4, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]] * len(times)
        for drain, source, sign in (("t", "m", 1.0), ("m", "t", -1.0)):
            device = ("xseg.n48", "", drain, "sel0", source, "0")
            terms = jitter.line_terms(device, times, values, {"t": times, "m": times}, isf, "sel0")
            self.assertEqual(len(terms), 1)
            self.assertTrue(numpy.allclose(terms[0][1], sign * 2e-4 * 2e3))

    def test_line_drivers_hold_the_line_through_the_opposite_gate(self):
        library = {"cestrel_codebuf": (["bank0"], [
            "N16 BANK0 bank0_drive VDD VDD pmos_lvt l=20n nfin=12",
            "N17 BANK0 bank0_drive VSS VSS nmos_lvt l=20n nfin=20",
            "N18 other x VSS VSS nmos_lvt l=20n nfin=2"])}
        found = jitter.line_drivers(library, "bank0", 0)
        self.assertEqual([(source, gate) for _, source, _, gate in found], [("vdd", 1), ("0", 1)])
        self.assertEqual([gate for *_, gate in jitter.line_drivers(library, "bank0", 1)], [0, 0])
        with self.assertRaises(jitter.BenchError):
            jitter.line_drivers(library, "bank1", 0)
        library["cestrel_codebuf"][1].append("N19 BANK0 g mid VSS nmos_lvt l=20n nfin=2")
        with self.assertRaises(jitter.BenchError):
            jitter.line_drivers(library, "bank0", 0)

    def test_operating_values_are_read_per_device_and_point(self):
        table = modelfit.read_table(CASES / "jitter_bias.txt")
        found = jitter.operating_values(table, [2, 1])
        self.assertEqual(found[(0, 0)][0], 1.0e-05)
        self.assertEqual(found[(0, 1)][0], 1.1e-05)
        self.assertEqual(found[(0, 1)][3], 4.3e-16)
        self.assertEqual(found[(1, 0)][4], 4.35e-16)

    def test_missing_or_garbled_operating_values_fail(self):
        table = modelfit.read_table(CASES / "jitter_bias.txt")
        with self.assertRaises(jitter.BenchError):
            jitter.operating_values(table, [3, 1])
        with self.assertRaises(jitter.BenchError):
            jitter.operating_values(table, [2, 1, 1])
        broken = dict(table)
        broken["@nh1[cgd]"] = [float("nan")] * len(table["time"])
        with self.assertRaises(jitter.BenchError):
            jitter.operating_values(broken, [2, 1])
        with self.assertRaises(jitter.BenchError):
            jitter.operating_values({}, [1])


class KickStep(unittest.TestCase):
    def test_step_follows_the_fastest_node_in_both_orders(self):
        fast, slow = (0.0, 50.0, 30.0, 4.1), (0.0, 80.0, 40.0, 20.7)
        for order in (("a", "b"), ("b", "a")):
            windows = {name: {"a": fast, "b": slow}[name] for name in order}
            self.assertAlmostEqual(jitter.kick_step(windows), 0.65)
        self.assertAlmostEqual(jitter.kick_step({"a": (0.0, 50.0, 30.0, 5.7)}), 0.95)
        self.assertAlmostEqual(jitter.kick_step({"a": (0.0, 50.0, 30.0, 20.0)}), 1.0)
        self.assertAlmostEqual(jitter.kick_step({"a": (0.0, 50.0, 30.0, 20.0), "outp": (0, 1, 0, None)}), 0.8)
        self.assertAlmostEqual(jitter.kick_step({"a": (0.0, 50.0, 30.0, 4.1), "outp": (0, 1, 0, None)}), 0.65)

    def test_no_switching_node_or_one_too_fast_fails(self):
        with self.assertRaises(jitter.BenchError):
            jitter.kick_step({"outp": (0.0, 50.0, 30.0, None)})
        with self.assertRaises(jitter.BenchError):
            jitter.kick_step({"a": (0.0, 50.0, 30.0, 0.2)})
        with self.assertRaises(jitter.BenchError):
            jitter.kick_step({"a": (0.0, 50.0, 30.0, float("nan"))})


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
