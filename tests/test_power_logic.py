import pathlib
import sys
import tempfile
import unittest

TESTS = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(TESTS.parent / "scripts"))
sys.path.insert(0, str(TESTS))
import gatelevel as gl  # noqa: E402
import power_logic as pl  # noqa: E402
from test_gatelevel import BUS_NETLIST as NETLIST  # noqa: E402

CDL = """* kit cells
.SUBCKT INVx1_ASAP7_75t_R A VDD VSS Y
MM0 Y A VSS VSS nmos_rvt w=81.0n l=20n nfin=3
MM1 Y A VDD VDD pmos_rvt w=81.0n l=20n nfin=3
.ENDS

.SUBCKT DFFASRHQNx1_ASAP7_75t_R CLK D QN RESETn
+ SETn VDD VSS
MM20 clkb CLK VSS VSS nmos_rvt w=54.0n l=20n nfin=2
MM24 QN SH VSS VSS nmos_rvt w=81.0n l=20n nfin=3
.ENDS

.SUBCKT TAPCELL_ASAP7_75t_R VDD VSS
.ENDS

.SUBCKT DECAPx1_ASAP7_75t_R VDD VSS
MM2 net5 net6 VSS VSS nmos_rvt w=81.0n l=20n nfin=3
MM1 net6 net5 VDD VDD pmos_rvt w=81.0n l=20n nfin=3
.ENDS
"""

SPEF = r"""*SPEF "ieee 1481-1999"
*DESIGN "cestrel_ctrl"
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 _0001_
*2 u_filter\.sum\[0\]
*3 ckdiv

*PORTS
ckdiv I

*D_NET *1 0.000125
*CONN
*I *100:Y O
*CAP
1 *100:Y 0.0001
2 *100:Y *2:3 0.000025
*END

*D_NET *2 2e-4
*END

*D_NET *3 0.0005
*END

*D_NET late 0.00025
*END

*D_NET bank\[1\] 0.0003
*END
"""

# As OpenROAD writes it, with the cells on each net.
ROUTED_SPEF = """*SPEF "ieee 1481-1999"
*DESIGN "cestrel_ctrl"
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*583 late
*2032 ckdiv

*PORTS
ckdiv I
late I

*D_NET *2032 0.00254311
*CONN
*P ckdiv I
*I *2668:A I *D BUFx8_ASAP7_75t_R
*CAP
1 ckdiv 9.27341e-06
*RES
1 ckdiv *2668:A 1.0
*END

*D_NET *583 0.000215483
*CONN
*P late I
*I *3974:A I *D BUFx2_ASAP7_75t_R
*I *3975:B I *D AND2x2_ASAP7_75t_L
*I *3960:Y O *D INVx1_ASAP7_75t_R
*CAP
1 late 4.89244e-05
*END
"""

VCD = r"""$timescale
	1fs
$end
$scope module tb_power_logic $end
$scope module model $end
$scope module u_ctrl $end
$var wire 1 ! ckdiv $end
$var wire 1 " late $end
$var wire 2 # bank [1:0] $end
$var wire 1 $ \u_filter.sum[0] $end
$var wire 1 % _0001_ $end
$var wire 1 & lock $end
$scope module _100_ $end
$var wire 1 ' A $end
$upscope $end
$upscope $end
$var real 1 ( period_ps $end
$upscope $end
$upscope $end
$enddefinitions $end
$comment Show the parameter values. $end
$dumpall
$end
#1000000
$dumpvars
1!
0"
b10 #
0$
1%
1&
0'
r250 (
$end
#1500000
0!
#2000000
1"
0%
#2500000
1!
1$
b0 #
0&
#3000000
$dumpall
1!
1"
b0 #
1$
0%
0&
0'
$end
"""


def cycle_line(index, late, lock, code):
    return (f"cycle {index} time_ps {2000.0 * index + 500.0:.3f} late {late} lock {lock} cal_fail 0 clk_ok 1 "
            f"coarse_sel 00000010 bank 00111111 fine_on 0 fine_off 0 fine_vfine 1 dac_gray {code}")


def record(length, lock_at, changes, late=None):
    """Cycle lines with the code changing at the given cycles between two codes."""
    codes = ["1110", "1111"]
    current = 0
    lines = []
    for index in range(length):
        if index in changes:
            current = 1 - current
        level = late(index) if late else index % 2
        lines.append(cycle_line(index, level, int(index >= lock_at), codes[current]))
    return pl.read_cycles("\n".join(lines))


class CdlTest(unittest.TestCase):
    def cells(self, text=CDL):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "cells.cdl"
            path.write_text(text)
            return pl.read_cdl([path])

    def test_renaming_and_junctions(self):
        cells = self.cells()
        self.assertEqual(cells["INVx1_ASAP7_75t_R"].pins, ["A", "VDD", "VSS", "Y"])
        device = cells["INVx1_ASAP7_75t_R"].devices[0]
        self.assertEqual(device.split()[:8], ["NMM0", "Y", "A", "VSS", "VSS", "nmos_rvt", "l=20n", "nfin=3"])
        self.assertNotIn("w=", device)
        self.assertIn("asej=2.187e-15", device)
        self.assertIn("psej=1.35e-07", device)
        two_fins = cells["DFFASRHQNx1_ASAP7_75t_R"].devices[0]
        self.assertIn("asej=1.458e-15", two_fins)
        self.assertIn("pdej=1.08e-07", two_fins)

    def test_continued_pin_line(self):
        cells = self.cells()
        self.assertEqual(cells["DFFASRHQNx1_ASAP7_75t_R"].pins, ["CLK", "D", "QN", "RESETn", "SETn", "VDD", "VSS"])
        self.assertEqual(cells["TAPCELL_ASAP7_75t_R"].devices, [])

    def test_pin_order_follows_subcircuit(self):
        cell = self.cells()["DFFASRHQNx1_ASAP7_75t_R"]
        order = pl.pin_order(cell, {"SETN": "s", "RESETN": "r", "QN": "q", "D": "d", "CLK": "c"}, "x")
        self.assertEqual(order, ["c", "d", "q", "r", "s", "VDD", "VSS"])
        inverter = self.cells()["INVx1_ASAP7_75t_R"]
        self.assertEqual(pl.pin_order(inverter, {"Y": "out", "A": "in"}, "x"), ["in", "VDD", "VSS", "out"])
        self.assertNotEqual(pl.pin_order(inverter, {"Y": "in", "A": "out"}, "x"), ["in", "VDD", "VSS", "out"])

    def test_pin_order_faults(self):
        inverter = self.cells()["INVx1_ASAP7_75t_R"]
        self.assertEqual(pl.pin_order(inverter, {"A": "in"}, "x", outputs={"Y"}), ["in", "VDD", "VSS", None])
        with self.assertRaises(pl.PowerError):
            pl.pin_order(inverter, {"A": "in"}, "x")
        with self.assertRaises(pl.PowerError):
            pl.pin_order(inverter, {"A": "in", "Y": "out", "B": "other"}, "x")
        with self.assertRaises(pl.PowerError):
            pl.pin_order(inverter, {"A": "in", "a": "in", "Y": "out"}, "x")

    def test_garbled_cdl(self):
        with self.assertRaises(pl.PowerError):
            self.cells(".SUBCKT X A VDD VSS\nR1 A VSS 1k\n.ENDS\n")
        with self.assertRaises(pl.PowerError):
            self.cells(".SUBCKT X A VDD VSS\nMM0 A A VSS VSS nmos_rvt w=27n l=20n\n.ENDS\n")
        with self.assertRaises(pl.PowerError):
            self.cells(".SUBCKT X A VDD VSS\nMM0 A A VSS VSS nmos_rvt w=27n l=20n nfin=1\n")
        with self.assertRaises(pl.PowerError):
            self.cells(".SUBCKT X A\n.ENDS\n.SUBCKT X A\n.ENDS\n")


class SpefTest(unittest.TestCase):
    def test_total_capacitance(self):
        caps = pl.read_spef(SPEF).capacitance
        self.assertAlmostEqual(caps["_0001_"], 0.125e-15, delta=1e-21)
        self.assertAlmostEqual(caps["u_filter.sum[0]"], 0.2e-15, delta=1e-21)
        self.assertAlmostEqual(caps["bank[1]"], 0.3e-15, delta=1e-21)
        self.assertAlmostEqual(caps["late"], 0.25e-15, delta=1e-21)
        femto = pl.read_spef(SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")).capacitance
        self.assertAlmostEqual(femto["_0001_"] * 1000, caps["_0001_"], delta=1e-21)

    def test_garbled_spef(self):
        for broken in (SPEF.replace("*C_UNIT 1 PF\n", ""), SPEF.replace("0.000125", "0.0001x"),
                       SPEF.replace("*D_NET late", "*D_NET *1"), SPEF.replace("*D_NET *2", "*D_NET *9"),
                       SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 PICO")):
            with self.assertRaises(pl.PowerError):
                pl.read_spef(broken)

    def test_net_and_pins_of_each_port(self):
        extraction = pl.read_spef(ROUTED_SPEF)
        self.assertAlmostEqual(extraction.capacitance["ckdiv"] / 2.54311e-15, 1.0, places=6)
        self.assertEqual(extraction.pins["ckdiv"], [("BUFx8_ASAP7_75t_R", "A", "I")])
        self.assertEqual(extraction.pins["late"], [("BUFx2_ASAP7_75t_R", "A", "I"), ("AND2x2_ASAP7_75t_L", "B", "I"),
                                                   ("INVx1_ASAP7_75t_R", "Y", "O")])
        self.assertEqual(pl.read_spef(SPEF).pins["_0001_"], [(None, "Y", "O")])

    def test_femtofarad_unit(self):
        extraction = pl.read_spef(ROUTED_SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
        self.assertAlmostEqual(extraction.capacitance["ckdiv"] / 2.54311e-18, 1.0, places=6)

    def test_missing_unit_or_end_fails(self):
        for broken in (ROUTED_SPEF.replace("*C_UNIT 1 PF\n", ""), ROUTED_SPEF.rsplit("*END", 1)[0],
                       ROUTED_SPEF.replace("*END\n\n*D_NET *583", "\n*D_NET *583")):
            with self.subTest(text=broken[-60:]):
                with self.assertRaises(pl.PowerError):
                    pl.read_spef(broken)

    def test_garbled_pin_fails(self):
        for line in ("*I *3974 I *D BUFx2_ASAP7_75t_R", "*I *3974:A", "*I *3974:A X *D BUFx2_ASAP7_75t_R"):
            with self.subTest(line=line):
                with self.assertRaises(pl.PowerError):
                    pl.read_spef(ROUTED_SPEF.replace("*I *3974:A I *D BUFx2_ASAP7_75t_R", line))


class VcdTest(unittest.TestCase):
    def test_changes_in_scope(self):
        changes = pl.read_vcd(VCD, "tb_power_logic.model.u_ctrl")
        self.assertNotIn("A", changes)
        self.assertNotIn("period_ps", changes)
        self.assertEqual(changes["ckdiv"], [(1000.0, "1"), (1500.0, "0"), (2500.0, "1")])
        self.assertEqual(changes["bank[1]"], [(1000.0, "1"), (2500.0, "0")])
        self.assertEqual(changes["bank[0]"], [(1000.0, "0")])
        self.assertEqual(pl.value_at(changes["u_filter.sum[0]"], 2499.0), "0")
        self.assertEqual(pl.value_at(changes["u_filter.sum[0]"], 2500.0), "1")
        self.assertEqual(pl.value_at(changes["late"], 3000.0), "1")
        with self.assertRaises(pl.PowerError):
            pl.value_at(changes["late"], 999.0)

    def test_garbled_vcd(self):
        for broken in (VCD.replace("1fs", "3fs"), VCD.replace("b10 #", "b1q #"), VCD.replace("#1500000", "#15x"),
                       VCD.replace("[1:0]", "[2:0]")):
            with self.assertRaises(pl.PowerError):
                pl.read_vcd(broken, "tb_power_logic.model.u_ctrl")
        with self.assertRaises(pl.PowerError):
            pl.read_vcd(VCD, "tb_power_logic.model.u_other")


class WindowTest(unittest.TestCase):
    def test_first_window_with_one_move(self):
        cycles = record(200, 20, {60, 70, 80, 90, 110, 120, 140, 150, 170, 180})
        choice = pl.choose_window(cycles, settle=32)
        self.assertEqual(choice["start"], 58)
        self.assertEqual(choice["move"], 60)
        self.assertEqual(choice["lock_cycle"], 20)
        self.assertEqual(choice["spacing"], 10)
        self.assertAlmostEqual(choice["move_rate"], 10 / 148)

    def test_window_skips_constant_late(self):
        cycles = record(200, 20, {60, 70, 80, 90, 110, 120, 140, 150, 170, 180},
                        late=lambda index: 0 if index < 65 else index % 2)
        self.assertEqual(pl.choose_window(cycles, settle=32)["start"], 68)

    def test_window_faults(self):
        with self.assertRaises(pl.PowerError):
            pl.choose_window(record(200, 500, {60, 70}), settle=32)
        with self.assertRaises(pl.PowerError):
            pl.choose_window(record(200, 20, {60, 64, 80}), settle=32)
        with self.assertRaises(pl.PowerError):
            pl.choose_window(record(200, 20, {60}), settle=32)
        dropped = record(200, 20, {60, 70, 80})
        dropped[100].lock = "0"
        with self.assertRaises(pl.PowerError):
            pl.choose_window(dropped, settle=32)

    def test_lock_energy(self):
        self.assertAlmostEqual(pl.lock_energy([360.0, 420.0, 280.0, 260.0], 0.1), 270.0 + 0.1 * 240.0)
        self.assertAlmostEqual(pl.lock_energy([300.0, 300.0, 300.0, 300.0], 0.25), 300.0)
        self.assertNotAlmostEqual(pl.lock_energy([280.0, 260.0, 360.0, 420.0], 0.1), 294.0)
        with self.assertRaises(pl.PowerError):
            pl.lock_energy([360.0, 420.0], 0.1)
        with self.assertRaises(pl.PowerError):
            pl.lock_energy([360.0, 420.0, 280.0, 260.0], 0.0)

    def test_cycle_lines(self):
        with self.assertRaises(pl.PowerError):
            pl.read_cycles(cycle_line(0, 0, 0, "1110") + "\n" + cycle_line(2, 0, 0, "1110"))
        with self.assertRaises(pl.PowerError):
            pl.read_cycles(cycle_line(0, 0, 0, "111"))
        one = record(10, 2, {5})
        two = record(10, 2, {6})
        self.assertIsNone(pl.compare_cycles(one, record(10, 2, {5}), 9))
        self.assertEqual(pl.compare_cycles(one, two, 9), 5)


class LibertyTest(unittest.TestCase):
    REPORT = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.000000e-04 2.000000e-05 1.000000e-08 1.200100e-04  60.0%
Combinational        4.000000e-05 4.000000e-05 0.000000e+00 8.000000e-05  40.0%
------------------------------------------------------------------------
Total                1.400000e-04 6.000000e-05 1.000000e-08 2.000100e-04 100.0%
                            70.0%        30.0%         0.0%
"""

    def test_total(self):
        self.assertAlmostEqual(pl.report_power_total(self.REPORT), 2.0001e-4, delta=1e-12)

    def test_garbled_report(self):
        for broken in (self.REPORT.replace("Total ", "Sum "), self.REPORT.replace("(Watts)", "(mW)"),
                       self.REPORT.replace("2.000100e-04", "4.000200e-04"), self.REPORT + self.REPORT):
            with self.assertRaises(pl.PowerError):
                pl.report_power_total(broken)


class DeckTest(unittest.TestCase):
    def setUp(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "cells.cdl"
            path.write_text(CDL)
            self.cells = pl.read_cdl([path])
        self.netlist = gl.read_netlist(NETLIST)
        self.models = {"INVx1_ASAP7_75t_R": ({"A"}, {"Y"}),
                       "DFFASRHQNx1_ASAP7_75t_R": ({"CLK", "D", "RESETN", "SETN"}, {"QN"})}
        self.changes = pl.read_vcd(VCD, "tb_power_logic.model.u_ctrl")

    def deck(self, caps=None):
        window = pl.Window(1000.0, [3000.0], self.changes)
        return pl.logic_deck(self.netlist, self.cells, self.models, caps or pl.read_spef(SPEF).capacitance, {}, window,
                             0.7, "header.spice", held={}, code_pins={})

    def test_instances_state_and_capacitance(self):
        text, figures, checks, deck = self.deck()
        lines = text.splitlines()
        nodes = {line.split()[0]: line.split()[1:] for line in lines if line.startswith("x")}
        self.assertEqual(nodes["x1"], ["late", "vdd_logic", "0", "n1", "INVx1_ASAP7_75t_R"])
        self.assertEqual(nodes["x2"], ["ckdiv", "n1", "n2", "ckdiv", "late", "vdd_logic", "0",
                                       "DFFASRHQNx1_ASAP7_75t_R"])
        self.assertIn(".ic v(x2.mh)=0 v(x2.ms)=0.7 v(x2.sh)=0.7 v(x2.ss)=0", lines)
        self.assertIn(".ic v(n2)=0", lines)
        self.assertIn("c_n1 n1 0 {1.25e-16*cap_scale}", lines)
        self.assertIn("c_n2 n2 0 {2e-16*cap_scale}", lines)
        self.assertEqual(figures, ["charge_1"])
        self.assertEqual(checks["level_1_n2"], ("u_filter.sum[0]$_DFF_PN0_", "u_filter.sum[0]", 1))
        self.assertEqual(deck["devices"], 6)
        self.assertEqual(deck["flops"], 1)

    def test_physical_cells(self):
        database = {"_100_": ("INVx1_ASAP7_75t_R", "CORE"),
                    "u_filter.sum[0]$_DFF_PN0_": ("DFFASRHQNx1_ASAP7_75t_R", "CORE"),
                    "_101_": ("INVx1_ASAP7_75t_R", "CORE"),
                    "TAP_1": ("TAPCELL_ASAP7_75t_R", "CORE_WELLTAP"),
                    "FILLER_1": ("FILLERxp5_ASAP7_75t_R", "CORE_SPACER"),
                    "DECAP_1": ("DECAPx1_ASAP7_75t_R", "CORE_SPACER")}
        physical, fillers = pl.physical_cells(self.netlist, database, self.cells)
        self.assertEqual([instance.name for instance in physical], ["DECAP_1", "TAP_1"])
        self.assertEqual(fillers, 1)
        physical.append(gl.Instance("DECAPx1_ASAP7_75t_R", "DECAP_2", {}))
        text, supplies = pl.spacer_deck(physical, self.cells, 0.7, "header.spice")
        self.assertEqual(supplies, {"DECAPx1_ASAP7_75t_R": "v1"})
        self.assertIn("x1 s1 0 DECAPx1_ASAP7_75t_R", text.splitlines())
        self.assertNotIn("TAPCELL", text)
        leakage = pl.spacer_leakage("v1#branch = -2.5e-12\n", supplies, physical, 0.7)
        self.assertAlmostEqual(leakage, 2 * 2.5e-12 * 0.7, delta=1e-18)
        for broken in ("", "v1#branch = x\n", "v1#branch = 2.5e-12\nv1#branch = 2.5e-12\n"):
            with self.assertRaises(pl.PowerError):
                pl.spacer_leakage(broken, supplies, physical, 0.7)
        with self.assertRaises(pl.PowerError):
            pl.physical_cells(self.netlist, database | {"X_1": ("ICGx1_ASAP7_75t_R", "CORE")}, self.cells)
        with self.assertRaises(pl.PowerError):
            pl.physical_cells(self.netlist, {name: cell for name, cell in database.items() if name != "_101_"},
                              self.cells)

    def test_deck_faults(self):
        caps = pl.read_spef(SPEF).capacitance
        with self.assertRaises(pl.PowerError):
            self.deck(caps={name: value for name, value in caps.items() if name != "u_filter.sum[0]"})
        with self.assertRaises(pl.PowerError):
            self.deck(caps=caps | {"stray": 1e-16})
        del self.cells["INVx1_ASAP7_75t_R"]
        with self.assertRaises(pl.PowerError):
            self.deck()


class LoadTest(unittest.TestCase):
    BLOCK = """.subckt cestrel_dac D0 D1 FINE VDD VSS
N1 D0B D0 VDD VDD pmos_lvt l=20n nfin=4 asej={ 4 * 7.29e-16 }
N2 D0B D0 VSS VSS nmos_lvt l=20n nfin=4
N3 V1 D1 FINE VSS nmos_slvt l=20n nfin=8
Cwire1 D0 VSS {0.15f*wire_scale*cap_scale}
.ends""".splitlines()

    def test_gate_loads(self):
        loads = pl.block_loads(self.BLOCK, "cestrel_dac", ["D0", "D1"])
        self.assertEqual([kind for kind, model, rest in loads["D0"]], ["device", "device", "capacitor"])
        self.assertEqual(loads["D0"][0], ("device", "pmos_lvt", "l=20n nfin=4 asej={ 4 * 7.29e-16 }"))
        self.assertEqual(loads["D1"], [("device", "nmos_slvt", "l=20n nfin=8")])

    def test_load_faults(self):
        with self.assertRaises(pl.PowerError):
            pl.block_loads(self.BLOCK, "cestrel_dac", ["FINE"])
        with self.assertRaises(pl.PowerError):
            pl.block_loads(self.BLOCK, "cestrel_codebuf", ["D0"])
        with self.assertRaises(pl.PowerError):
            pl.block_loads(self.BLOCK, "cestrel_dac", ["D2"])


class LevelTest(unittest.TestCase):
    def test_levels_and_measurements(self):
        checks = {"level_1_n1": ("a", "n1", 1), "level_1_n2": ("b", "n2", 0)}
        self.assertEqual(pl.level_failures({"level_1_n1": 0.69, "level_1_n2": 0.01}, checks, 0.7), [])
        self.assertEqual(len(pl.level_failures({"level_1_n1": 0.01, "level_1_n2": 0.69}, checks, 0.7)), 2)
        self.assertEqual(len(pl.level_failures({"level_1_n1": 0.35, "level_1_n2": 0.01}, checks, 0.7)), 1)
        text = "charge_1 = -1.5e-13 from= 2e-10 to= 2.2e-09\nlevel_1_n1 = 6.9e-01\n"
        self.assertEqual(pl.meas_values(text, {"charge_1", "level_1_n1"}), {"charge_1": -1.5e-13, "level_1_n1": 0.69})
        with self.assertRaises(pl.PowerError):
            pl.meas_values(text, {"charge_1", "charge_2"})
        with self.assertRaises(pl.PowerError):
            pl.meas_values(text + text, {"charge_1"})
        with self.assertRaises(pl.PowerError):
            pl.meas_values("charge_1 = nan\n", {"charge_1"})


if __name__ == "__main__":
    unittest.main()
