import math
import pathlib
import sys
import tempfile
import unittest
import unittest.mock

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import mismatch  # noqa: E402
import modelfit  # noqa: E402
import numpy  # noqa: E402

VDD = 0.7
CASES = pathlib.Path(__file__).resolve().parent / "cases"

NETLIST = """\
.subckt inv IN OUT VDD VSS
N1 OUT IN VDD VDD pmos_lvt l=20n nfin=4
N2 OUT IN VSS VSS nmos_lvt l=20n
+ nfin=1
.ends
.subckt pair IN OUT VDD VSS
Xa IN MID VDD VSS inv
Xb MID OUT VDD VSS inv
Cwire MID VSS 0.15f
.ends
"""


def alter_values(lines):
    values = {}
    for line in lines:
        head, _, value = line.partition("=")
        path = head.split("@n.")[1].split("[delvtrand]")[0]
        if path in values:
            raise AssertionError(f"{path} written twice")
        values[path] = float(value)
    return values


class Statistics(unittest.TestCase):
    def test_known_sample_sigma_and_mean(self):
        sigma, mean, _, _ = mismatch.spread({"a": 1.0, "b": 2.0, "c": 3.0, "d": 4.0})
        self.assertAlmostEqual(mean, 2.5, places=12)
        self.assertAlmostEqual(sigma, math.sqrt(5 / 3), places=12)

    def test_sigma_is_about_the_mean(self):
        sigma, mean, _, _ = mismatch.spread({"a": 10.0, "b": 10.2})
        self.assertAlmostEqual(mean, 10.1, places=12)
        self.assertAlmostEqual(sigma, 0.2 / math.sqrt(2), places=12)

    def test_worst_seed_in_both_orders(self):
        for errors in ({"seed01": 0.4, "seed02": -0.9, "seed03": 0.7},
                       {"seed03": 0.7, "seed02": -0.9, "seed01": 0.4}):
            _, _, worst, value = mismatch.spread(errors)
            self.assertEqual(worst, "seed02")
            self.assertEqual(value, -0.9)
        for errors in ({"seed01": 1.1, "seed02": -0.2}, {"seed02": -0.2, "seed01": 1.1}):
            self.assertEqual(mismatch.spread(errors)[2], "seed01")

    def test_too_few_or_bad_errors_fail(self):
        with self.assertRaises(mismatch.BenchError):
            mismatch.spread({"seed01": 0.1})
        with self.assertRaises(mismatch.BenchError):
            mismatch.spread({"seed01": 0.1, "seed02": float("nan")})


class Writer(unittest.TestCase):
    DEVICES = [("xmaster.xseg1.n1", 4.0), ("xmaster.xseg1.n2", 1.0), ("xpd.nina", 16.0)]

    def test_each_device_gets_its_own_scaled_value(self):
        offsets = mismatch.threshold_offsets(self.DEVICES, [1.0, -2.0, 0.5])
        self.assertAlmostEqual(offsets["xmaster.xseg1.n1"], 0.0075, places=12)
        self.assertAlmostEqual(offsets["xmaster.xseg1.n2"], -0.030, places=12)
        self.assertAlmostEqual(offsets["xpd.nina"], 0.001875, places=12)

    def test_alter_lines_turn_the_sign(self):
        offsets = mismatch.threshold_offsets(self.DEVICES, [1.0, -2.0, 0.5])
        values = alter_values(mismatch.alter_lines(offsets))
        self.assertEqual(sorted(values), sorted(path for path, _ in self.DEVICES))
        self.assertAlmostEqual(values["xmaster.xseg1.n1"], -0.0075, places=9)
        self.assertAlmostEqual(values["xmaster.xseg1.n2"], 0.030, places=9)
        self.assertAlmostEqual(values["xpd.nina"], -0.001875, places=9)

    def test_detector_lines_hold_only_the_detector(self):
        offsets = mismatch.threshold_offsets(self.DEVICES, [1.0, 1.0, 1.0])
        self.assertEqual(list(alter_values(mismatch.alter_lines(offsets, mismatch.DETECTOR))), ["xpd.nina"])

    def test_seed_spread_scales_with_fins(self):
        for fins in (1.0, 4.0):
            devices = [(f"xslave.xseg5.n{k}", fins) for k in range(4000)]
            offsets = list(mismatch.seed_offsets(devices, 7).values())
            sigma = math.sqrt(sum(value ** 2 for value in offsets) / len(offsets))
            self.assertAlmostEqual(sigma / (0.015 / math.sqrt(fins)), 1.0, delta=0.05)
            self.assertEqual(len(set(offsets)), len(offsets))

    def test_seeds_are_fixed_and_differ(self):
        devices = [(f"xpd.n{k}", 4.0) for k in range(10)]
        self.assertEqual(mismatch.seed_offsets(devices, 4001), mismatch.seed_offsets(devices, 4001))
        self.assertNotEqual(mismatch.seed_offsets(devices, 4001), mismatch.seed_offsets(devices, 4002))
        self.assertEqual(len(mismatch.SEEDS), 40)
        self.assertEqual(len(set(mismatch.SEEDS.values())), 40)

    def test_streams_keep_the_first_draws(self):
        devices = [(f"xpd.n{k}", 4.0) for k in range(6)]
        first = mismatch.seed_offsets(devices, 4003)
        self.assertEqual(first, mismatch.threshold_offsets(
            devices, numpy.random.default_rng(4003).standard_normal(len(devices))))
        self.assertEqual(mismatch.seed_offsets(devices, 4003, 1), mismatch.seed_offsets(devices, 4003, 1))
        self.assertNotEqual(mismatch.seed_offsets(devices, 4003, 1), first)
        self.assertNotEqual(mismatch.seed_offsets(devices, 4003, 1), mismatch.seed_offsets(devices, 4003, 2))

    def test_blocks_by_instance_or_device(self):
        offsets = mismatch.threshold_offsets([("xdiv.ninp", 4.0), ("xdiv.nt11", 2.0), ("xdivider.n1", 4.0),
                                              ("xinbuf.n6", 8.0)], [1.0, 1.0, 1.0, 1.0])
        self.assertEqual(sorted(alter_values(mismatch.alter_lines(offsets, ("xdiv.ninp", "xinbuf")))),
                         ["xdiv.ninp", "xinbuf.n6"])
        self.assertEqual(sorted(alter_values(mismatch.alter_lines(offsets, ("xdiv",)))), ["xdiv.ninp", "xdiv.nt11"])

    def test_canceller_is_written_by_default(self):
        offsets = mismatch.threshold_offsets([("xcancel.n9", 4.0), ("xfan_cancel.n1", 4.0), ("xinbuf.n6", 8.0)],
                                             [1.0, 1.0, 1.0])
        self.assertEqual(sorted(alter_values(mismatch.alter_lines(offsets))), ["xcancel.n9", "xfan_cancel.n1"])

    def test_draw_count_must_match(self):
        with self.assertRaises(mismatch.BenchError):
            mismatch.threshold_offsets(self.DEVICES, [1.0, 1.0])


class Netlist(unittest.TestCase):
    def netlist(self, text):
        folder = tempfile.mkdtemp()
        path = pathlib.Path(folder) / "cells.spice"
        path.write_text(text)
        return path

    def test_paths_and_fins_of_nested_instances(self):
        cells = mismatch.subcircuits([self.netlist(NETLIST)])
        body = ["Xbuf in out VDD VSS pair", "Xother in x VDD VSS inv"]
        found = mismatch.mismatched_devices(body, cells, ("xbuf",))
        self.assertEqual(found, [("xbuf.xa.n1", 4.0), ("xbuf.xa.n2", 1.0), ("xbuf.xb.n1", 4.0), ("xbuf.xb.n2", 1.0)])

    def test_missing_fins_or_block_fail(self):
        cells = mismatch.subcircuits([self.netlist(NETLIST.replace("nfin=4", "w=1u"))])
        with self.assertRaises(mismatch.BenchError):
            mismatch.mismatched_devices(["Xbuf in out VDD VSS pair"], cells, ("xbuf",))
        cells = mismatch.subcircuits([self.netlist(NETLIST)])
        with self.assertRaises(mismatch.BenchError):
            mismatch.mismatched_devices(["Xbuf in out VDD VSS pair"], cells, ("xbuf", "xpd"))
        with self.assertRaises(mismatch.BenchError):
            mismatch.mismatched_devices(["Xbuf in out VDD VSS nothing"], cells, ("xbuf",))

    def test_missing_file_fails(self):
        with self.assertRaises(mismatch.BenchError):
            mismatch.subcircuits([pathlib.Path(tempfile.mkdtemp()) / "none.spice"])


class KnownAnswer(unittest.TestCase):
    def currents(self, n_offset, p_offset):
        return {"i(vinplain)": 6.60e-06, "i(vinshifted)": 7.44e-06, "i(vinoffset)": n_offset,
                "i(vipplain)": -5.03e-06, "i(vipshifted)": -5.67e-06, "i(vipoffset)": p_offset}

    def test_offset_equal_to_raised_drive_passes(self):
        mismatch.check_known_answer(self.currents(7.44e-06, -5.67e-06))

    def test_opposite_sign_or_unit_fails(self):
        for n, p in ((5.85e-06, -5.67e-06), (7.44e-06, -4.46e-06), (6.61e-06, -5.04e-06), (8.3e-06, -5.67e-06)):
            with self.assertRaises(mismatch.BenchError):
                mismatch.check_known_answer(self.currents(n, p))


class Figures(unittest.TestCase):
    LINES = "ckref1_t = 2.5e-11\nckref2_t = 2.75e-10\nckd_t = 2.82e-10\nout0_t = 1.0e-10\nout90_t = 1.632e-10\n"

    def test_lines_known_answer(self):
        excess, quarter = mismatch.lines_figures(self.LINES)
        self.assertAlmostEqual(excess, 7.0, places=6)
        self.assertAlmostEqual(quarter, 0.7, places=6)

    def test_lines_missing_or_garbled_fail(self):
        for text in (self.LINES.replace("ckd_t", "ckx_t"), self.LINES.replace("2.82e-10", "2.82e-1O"),
                     self.LINES + "ckd_t = 2.9e-10\n", self.LINES.replace("2.82e-10", "-1")):
            with self.assertRaises((mismatch.BenchError, modelfit.FitError)):
                mismatch.lines_figures(text)

    def test_detector_trials(self):
        text = "trial 0 4 3.9 0.7\ntrial 1 12 11.9 1e-05\ntrial 2 8 7.9 0.0001\n"
        samples = mismatch.detector_samples(text, VDD, 3)
        self.assertEqual(samples, [(3.9, True, 4.0), (11.9, False, 12.0), (7.9, False, 8.0)])
        self.assertEqual(modelfit.flip_point([sample[:2] for sample in samples]), (3.9, 7.9))

    def test_detector_missing_or_garbled_fail(self):
        for text in ("trial 0 4 3.9 0.7\n", "trial 0 4 3.9 0.7\ntrial 1 12 1e6 0\ntrial 2 8 7.9 0\n",
                     "trial 0 4 3.9 0.7\ntrial 1 12 x 0\ntrial 2 8 7.9 0\n"):
            with self.assertRaises(mismatch.BenchError):
                mismatch.detector_samples(text, VDD, 3)


class LockPoint(unittest.TestCase):
    DELAYS = {f: 60.0 + 0.2 * f for f in range(4, 17)}

    def test_upper_code_and_dither_error(self):
        # Four segments at 0.2 ps a code close a 1.0 ps shortfall 1.25 codes up.
        upper = mismatch.upper_code(-1.0, 0.0, self.DELAYS, 10)
        self.assertEqual(upper, 12)
        self.assertAlmostEqual(mismatch.dither_error(0.1, self.DELAYS, 10, upper), 0.4, places=9)
        self.assertEqual(mismatch.upper_code(1.0, 0.0, self.DELAYS, 10), 9)

    def test_lock_outside_the_span(self):
        self.assertIsNone(mismatch.upper_code(-20.0, 0.0, self.DELAYS, 10))
        self.assertIsNone(mismatch.upper_code(20.0, 0.0, self.DELAYS, 10))
        with self.assertRaises(mismatch.BenchError):
            mismatch.dither_error(0.0, self.DELAYS, 10, 17)

    def test_linear_span(self):
        mismatch.check_linear(self.DELAYS)
        bent = dict(self.DELAYS)
        bent[16] += 1.0
        with self.assertRaises(mismatch.BenchError):
            mismatch.check_linear(bent)
        flat = dict(self.DELAYS)
        flat[9] = flat[8]
        with self.assertRaises(mismatch.BenchError):
            mismatch.check_linear(flat)



def parked_table(ck0, ckdiv=0.0, clkok_fall_ns=21.0, step_ns=0.25, end_ns=67.0):
    """A parked run: ck0 as a function of ns, CKDIV as a constant or a function, CLKOK falling at clkok_fall_ns."""
    time = [index * step_ns for index in range(int(end_ns / step_ns) + 1)]
    level = ckdiv if callable(ckdiv) else (lambda t: ckdiv)
    fall = clkok_fall_ns if clkok_fall_ns is not None else 1e9
    return {"time": [t * 1e-9 for t in time], "v(ck0)": [ck0(t) for t in time],
            "v(ckdiv)": [level(t) for t in time],
            "v(clkok)": [VDD if t < fall - 0.5 else 0.0 if t > fall + 0.5 else VDD * (fall + 0.5 - t) for t in time]}


class StoppedInput(unittest.TestCase):
    def test_rest_and_flag_pass(self):
        faults, flag = mismatch.stopped_faults(parked_table(lambda t: 0.0), VDD)
        self.assertEqual(faults, [])
        self.assertAlmostEqual(flag, 21.0, places=6)

    def test_one_change_under_the_pushes_passes(self):
        faults, _ = mismatch.stopped_faults(parked_table(lambda t: VDD if t > 50.5 else 0.0), VDD)
        self.assertEqual(faults, [])

    def test_toggling_under_the_pushes_fails(self):
        def toggling(t):
            return VDD if 50.5 < t < 55.5 or t > 60.5 else 0.0
        faults, _ = mismatch.stopped_faults(parked_table(toggling), VDD)
        self.assertEqual(len(faults), 1)
        self.assertIn("3 times", faults[0])

    def test_mid_rail_or_moving_ck0_fails(self):
        faults, _ = mismatch.stopped_faults(parked_table(lambda t: 0.3), VDD)
        self.assertTrue(any("between the rails" in fault for fault in faults))
        faults, _ = mismatch.stopped_faults(parked_table(lambda t: VDD if 20 < t < 21 else 0.0), VDD)
        self.assertTrue(any("ck0 crosses" in fault and "20.12 ns" in fault for fault in faults))

    def test_settling_before_the_quiet_window_passes(self):
        faults, _ = mismatch.stopped_faults(parked_table(lambda t: VDD if t > 4.0 else 0.0), VDD)
        self.assertEqual(faults, [])

    def test_ckdiv_moving_at_rest_fails(self):
        faults, _ = mismatch.stopped_faults(parked_table(lambda t: 0.0, lambda t: VDD if t > 30 else 0.0), VDD)
        self.assertTrue(any("CKDIV crosses" in fault for fault in faults))

    def test_flag_counts_from_the_last_ckdiv_edge(self):
        faults, flag = mismatch.stopped_faults(
            parked_table(lambda t: 0.0, lambda t: VDD if t > 5.0 else 0.0, clkok_fall_ns=30.0), VDD)
        self.assertEqual(faults, [])
        self.assertAlmostEqual(flag, 25.0, delta=0.2)

    def test_late_missing_or_low_flag_fails(self):
        faults, flag = mismatch.stopped_faults(parked_table(lambda t: 0.0, clkok_fall_ns=41.0), VDD)
        self.assertAlmostEqual(flag, 41.0, places=6)
        self.assertEqual(len(faults), 1)
        faults, flag = mismatch.stopped_faults(parked_table(lambda t: 0.0, clkok_fall_ns=None), VDD)
        self.assertEqual(flag, math.inf)
        self.assertIn("CLKOK not flagged", faults)
        table = parked_table(lambda t: 0.0)
        table["v(clkok)"][0] = 0.0
        self.assertIn("CLKOK starts low", mismatch.stopped_faults(table, VDD)[0])

    def test_missing_column_or_short_run_fails(self):
        table = parked_table(lambda t: 0.0)
        del table["v(ckdiv)"]
        with self.assertRaises(mismatch.BenchError):
            mismatch.stopped_faults(table, VDD)
        with self.assertRaises(mismatch.BenchError):
            mismatch.stopped_faults(parked_table(lambda t: 0.0, end_ns=50.0), VDD)

    NOISE = ("acin_plus_cm045 = 3.2458e-01\nacin_minus_cm045 = 3.1958e-01\nnoise_cm045 = 1.2e-03\n"
             "acin_plus_cm060 = 3.2460e-01\nacin_minus_cm060 = 3.1940e-01\nnoise_cm060 = 1.3e-03\n")

    def test_noise_known_answer(self):
        sigma, ohms = mismatch.noise_figures(self.NOISE)
        self.assertAlmostEqual(sigma, 1.3e-3, places=12)
        self.assertAlmostEqual(ohms, 25.0e3, delta=1.0)
        swapped = self.NOISE.replace("cm045", "cmX").replace("cm060", "cm045").replace("cmX", "cm060")
        sigma, ohms = mismatch.noise_figures(swapped)
        self.assertAlmostEqual(sigma, 1.3e-3, places=12)
        self.assertAlmostEqual(ohms, 25.0e3, delta=1.0)

    def test_noise_missing_garbled_or_flipped_fails(self):
        for text in (self.NOISE.replace("noise_cm060", "noise_cm06"), self.NOISE.replace("1.3e-03", "1.3e-0x"),
                     self.NOISE.replace("3.1958e-01", "2.9e-01"), self.NOISE.replace("1.2e-03", "0")):
            with self.assertRaises(mismatch.BenchError):
                mismatch.noise_figures(text)

    def test_push_points(self):
        self.assertEqual(mismatch.push_points(3e-7),
                         "pwl(0 -2.0000e-06 1n -2.0000e-06 3n 0 45n 0 45.1n -3.0000e-07 50n -3.0000e-07 "
                         "50.1n 3.0000e-07 55n 3.0000e-07 55.1n -3.0000e-07 60n -3.0000e-07 60.1n 3.0000e-07 "
                         "65n 3.0000e-07 65.1n 0)")

    def test_nodesets_leave_inner_nodes_and_need_a_whole_point(self):
        table = {"time": [0.0, 1e-12], "n.xinbuf.n1#di": [0.1, 0.1], "vvdd#branch": [1e-4, 1e-4]}
        table.update({f"node{k}": [0.01 * k, 0.5] for k in range(mismatch.MIN_NODES)})
        found = mismatch.operating_nodesets(table)
        self.assertEqual(len(found), mismatch.MIN_NODES)
        self.assertEqual(found["node3"], 0.03)
        del table["node3"]
        with self.assertRaises(mismatch.BenchError):
            mismatch.operating_nodesets(table)
        table["node3"] = [float("nan")]
        with self.assertRaises(mismatch.BenchError):
            mismatch.operating_nodesets(table)

    def test_parked_body_from_the_top(self):
        body = mismatch.parked_body(CASES / "parked_top.sp")
        names = [line.split()[0].lower() for line in body]
        self.assertEqual(names, ["xbias", "xinbuf", "xfan_master", "xfan_div", "xdiv", "xclkdet", "cwire_nbias",
                                 "cwire_ck0", "cwire_ck_div"])
        self.assertIn("Xclkdet CKDIV CLKOK VDD VSS cestrel_clkdet", body)

    def test_parked_circuit_loads_each_output(self):
        lines = mismatch.parked_circuit(True, CASES / "parked_top.sp")
        loads = sorted(line.split()[2] for line in lines if line.startswith("Nload_"))
        self.assertEqual(loads, ["CKDIV", "CKDIV", "CLKOK", "CLKOK", "ck_master", "ck_master"])
        lines = mismatch.parked_circuit(False, CASES / "parked_top.sp")
        self.assertFalse(any(line.split()[0].lower() in ("xdiv", "xclkdet") for line in lines))
        loads = sorted(line.split()[2] for line in lines if line.startswith("Nload_"))
        self.assertEqual(loads, ["ck_div", "ck_div", "ck_master", "ck_master"])

    def test_parked_deck_takes_the_nominal_point(self):
        environment = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
        with unittest.mock.patch.dict("os.environ", environment):
            nominal = mismatch.parked_deck("nominal_parked_cm060", VDD, 0.6, 3e-7, [], {})
            seed = mismatch.parked_deck("seed01_parked_cm060", VDD, 0.6, 3e-7, ["alter @n.xinbuf.n6[delvtrand] = 1e-3"],
                                        {"ck0": 0.0, "xinbuf.acin": 0.3})
        self.assertIn("wrdata nominal_parked_cm060_nodes.txt all", nominal)
        self.assertNotIn(".nodeset", nominal)
        self.assertIn(".nodeset v(ck0)=0 v(xinbuf.acin)=0.3", seed)
        self.assertNotIn("_nodes.txt", seed)
        for deck in (nominal, seed):
            self.assertIn("alter @vckp[dc] = 0.6", deck)
            self.assertIn("iprobe VSS xinbuf.acin pwl(0 -2.0000e-06", deck)
            self.assertIn(".ic v(xclkdet.alive)=0.7", deck)
        self.assertLess(seed.index("alter @n.xinbuf.n6"), seed.index("tran "))

    def test_lines_deck_takes_the_nominal_point(self):
        environment = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
        with unittest.mock.patch.dict("os.environ", environment):
            nominal = mismatch.lines_deck("nominal", 1, 107, VDD, [])
            seed = mismatch.lines_deck("seed01", 1, 107, VDD, [], {"ckd": 0.7, "ck0": 0.0})
        self.assertIn("wrdata nominal_lines_nodes.txt all", nominal)
        self.assertNotIn(".nodeset", nominal)
        self.assertIn(".nodeset v(ck0)=0 v(ckd)=0.7", seed)
        self.assertNotIn("_nodes.txt", seed)

    def test_parked_body_missing_block_or_file_fails(self):
        folder = pathlib.Path(tempfile.mkdtemp())
        (folder / "top.sp").write_text((CASES / "parked_top.sp").read_text().replace("Xdiv ck_div", "Xdivider ck_div"))
        with self.assertRaises(mismatch.BenchError):
            mismatch.parked_body(folder / "top.sp")
        with self.assertRaises(mismatch.BenchError):
            mismatch.parked_body(folder / "none.sp")


if __name__ == "__main__":
    unittest.main()
