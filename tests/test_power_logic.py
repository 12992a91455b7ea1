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
        leakage = pl.spacer_leakage("leak_v1 = -2.5e-12\n", {"DECAPx1_ASAP7_75t_R": "v1"}, physical, 0.7)
        self.assertAlmostEqual(leakage, 2 * 2.5e-12 * 0.7, delta=1e-18)
        for broken in ("", "leak_v1 = x\n", "leak_v1 = 2.5e-12\n", "leak_v1 = -2.5e-12\nleak_v1 = -2.5e-12\n"):
            with self.assertRaises(pl.PowerError):
                pl.spacer_leakage(broken, {"DECAPx1_ASAP7_75t_R": "v1"}, physical, 0.7)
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


# Four cells hold still: _102_ and _103_ follow the held input mode, and _108_
# follows _103_. The flop held clocks on ckdiv with its data from _103_, so it
# switches and ties the nets of the static part; _105_ loads its output, which
# holds still and cannot glitch. _106_ has two changing inputs and a quiet
# output, so _107_, which loads it, switches too. _103_ and _105_ stand at the
# same state.
PART_NETLIST = r"""module cestrel_ctrl (ckdiv, late, mode, lock);
 input ckdiv;
 input late;
 input mode;
 output lock;

 wire _0001_;
 wire _0002_;
 wire _0003_;
 wire _0005_;
 wire _0006_;
 wire _0007_;
 wire _0008_;
 wire held;
 wire sum;

 INVx1_ASAP7_75t_R _100_ (.A(late),
    .Y(_0001_));
 DFFASRHQNx1_ASAP7_75t_R sum$_DFF_PN0_  (.CLK(ckdiv),
    .D(_0001_),
    .QN(sum),
    .RESETN(ckdiv),
    .SETN(late));
 INVx1_ASAP7_75t_R _101_ (.A(sum),
    .Y(lock));
 INVx1_ASAP7_75t_R _102_ (.A(mode),
    .Y(_0002_));
 INVx1_ASAP7_75t_R _103_ (.A(_0002_),
    .Y(_0003_));
 DFFASRHQNx1_ASAP7_75t_R held$_DFF_PN0_  (.CLK(ckdiv),
    .D(_0003_),
    .QN(held),
    .RESETN(_0003_),
    .SETN(_0003_));
 INVx1_ASAP7_75t_R _105_ (.A(held),
    .Y(_0005_));
 NAND2x1_ASAP7_75t_R _106_ (.A(late),
    .B(ckdiv),
    .Y(_0006_));
 INVx1_ASAP7_75t_R _107_ (.A(_0006_),
    .Y(_0007_));
 INVx1_ASAP7_75t_R _108_ (.A(_0003_),
    .Y(_0008_));
endmodule
"""

PART_VCD = r"""$timescale
	1fs
$end
$scope module tb_power_logic $end
$scope module model $end
$scope module u_ctrl $end
$var wire 1 ! ckdiv $end
$var wire 1 " late $end
$var wire 1 # mode $end
$var wire 1 $ _0001_ $end
$var wire 1 % sum $end
$var wire 1 & lock $end
$var wire 1 ' _0002_ $end
$var wire 1 ( _0003_ $end
$var wire 1 ) held $end
$var wire 1 * _0005_ $end
$var wire 1 + _0006_ $end
$var wire 1 , _0007_ $end
$var wire 1 - _0008_ $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
#1000000
$dumpvars
1!
0"
1#
1$
0%
1&
0'
1(
0)
1*
1+
0,
0-
$end
#1500000
0!
#2000000
1"
0$
#2500000
1!
1%
0&
"""

PART_SPEF = """*SPEF "ieee 1481-1999"
*C_UNIT 1 PF
*D_NET _0001_ 0.0001
*END
*D_NET _0002_ 0.0002
*END
*D_NET _0003_ 0.0003
*END
*D_NET _0005_ 0.0001
*END
*D_NET _0006_ 0.0001
*END
*D_NET held 0.0004
*END
*D_NET sum 0.0002
*END
*D_NET ckdiv 0.0005
*END
*D_NET late 0.0002
*END
*D_NET mode 0.0001
*END
*D_NET lock 0.0001
*END
"""


NAND2_CDL = """.SUBCKT NAND2x1_ASAP7_75t_R A B VDD VSS Y
MM0 net1 B VSS VSS nmos_rvt w=81.0n l=20n nfin=3
MM1 Y A net1 VSS nmos_rvt w=81.0n l=20n nfin=3
MM2 Y A VDD VDD pmos_rvt w=81.0n l=20n nfin=3
MM3 Y B VDD VDD pmos_rvt w=81.0n l=20n nfin=3
.ENDS
"""


class PartitionTest(unittest.TestCase):
    def setUp(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "cells.cdl"
            path.write_text(CDL + NAND2_CDL)
            self.cells = pl.read_cdl([path])
        self.netlist = gl.read_netlist(PART_NETLIST)
        self.models = {"INVx1_ASAP7_75t_R": ({"A"}, {"Y"}), "NAND2x1_ASAP7_75t_R": ({"A", "B"}, {"Y"}),
                       "DFFASRHQNx1_ASAP7_75t_R": ({"CLK", "D", "RESETN", "SETN"}, {"QN"})}
        self.window = pl.Window(1000.0, [3000.0], pl.read_vcd(PART_VCD, "tb_power_logic.model.u_ctrl"))
        self.caps = pl.read_spef(PART_SPEF).capacitance

    def part(self, window=None, netlist=None):
        return pl.partition(netlist or self.netlist, self.models, window or self.window, {"ckdiv", "late", "mode"})

    def window_with(self, **levels):
        changes = dict(self.window.changes)
        for net, level in levels.items():
            changes[net] = [(1000.0, level)]
        return pl.Window(1000.0, [3000.0], changes)

    def test_split(self):
        part = self.part()
        self.assertEqual([instance.name for instance in part.switching],
                         ["_100_", "sum$_DFF_PN0_", "_101_", "held$_DFF_PN0_", "_106_", "_107_"])
        self.assertEqual([instance.name for instance in part.static], ["_102_", "_103_", "_105_", "_108_"])
        self.assertEqual(part.changing, {"ckdiv", "late", "_0001_", "sum", "lock"})
        self.assertEqual(part.tied, {"_0003_": 1})
        self.assertEqual(part.driven, {"ckdiv", "late", "_0001_", "sum", "lock", "held", "_0006_", "_0007_"})

    def test_glitch_loads(self):
        # with one changing input _106_ cannot glitch, and _107_ holds still
        netlist = gl.read_netlist(PART_NETLIST.replace(".B(ckdiv)", ".B(mode)"))
        part = self.part(netlist=netlist)
        self.assertIn("_106_", [instance.name for instance in part.switching])
        self.assertIn("_107_", [instance.name for instance in part.static])
        # a flop's quiet output has no glitch either: _105_ holds still above,
        # but not behind a gate with two changing inputs
        netlist = gl.read_netlist(PART_NETLIST.replace("_105_ (.A(held)", "_105_ (.A(_0006_)"))
        self.assertIn("_105_", [instance.name for instance in self.part(netlist=netlist).switching])

    def test_decks(self):
        part = self.part()
        text, figures, checks, deck = pl.logic_deck(self.netlist, self.cells, self.models, self.caps, {},
                                                    self.window, 0.7, "header.spice", held={}, code_pins={},
                                                    part=part)
        lines = text.splitlines()
        nodes = {line.split()[0]: line.split()[1:] for line in lines if line.startswith("x")}
        self.assertEqual(sorted(nodes), ["x1", "x2", "x3", "x6", "x8", "x9"])
        # held's data, reset and set come from _103_ and are tied to the supply
        self.assertEqual(nodes["x6"][:2], ["ckdiv", "vdd_logic"])
        self.assertEqual(nodes["x6"][3:5], ["vdd_logic", "vdd_logic"])
        self.assertFalse(any(line.startswith("c_") and " n3 " in line for line in lines))
        self.assertEqual(deck["cells"], 6)
        self.assertEqual(deck["devices"], 2 + 2 + 2 + 2 + 4 + 2)

        text, checks, states, supplies, size = pl.static_deck(self.netlist, self.cells, self.models, part, 0.7,
                                                              "header.spice", [])
        lines = text.splitlines()
        instances = [line.split()[2:] for line in lines if line.startswith("circbyline x1 ")]
        # mode from the testbench sits on the drive supply, _0003_ on a supply of
        # its own, and _103_ and _105_ share a circuit
        self.assertEqual(instances, [["vdd_drive", "vdd_logic", "0", "out_y", "INVx1_ASAP7_75t_R"],
                                     ["0", "vdd_logic", "0", "out_y", "INVx1_ASAP7_75t_R"],
                                     ["vdd_in", "vdd_logic", "0", "out_y", "INVx1_ASAP7_75t_R"]])
        self.assertEqual(states, [("s1", 1, "INVx1_ASAP7_75t_R"), ("s2", 2, "INVx1_ASAP7_75t_R"),
                                  ("s3", 1, "INVx1_ASAP7_75t_R")])
        self.assertEqual(size, {"cells": 4, "devices": 8, "skipped": 0, "states": 3})
        self.assertEqual({name: level for name, (label, net, level) in checks.items()},
                         {"level_s1_y": 0, "level_s2_y": 1, "level_s3_y": 0})
        self.assertEqual(lines[1], ".control")
        self.assertEqual(lines[-2:], [".endc", ".end"])
        self.assertEqual(lines.count("op"), 3)
        self.assertIn("echo leak_s2 = $&leak", lines)
        self.assertIn("echo gate_s3 = $&gate", lines)
        self.assertIn("echo level_s1_y = $&level", lines)

        printed = ("leak_s1 = -4e-11\ngate_s1 = -1e-12\nlevel_s1_y = 0.001\n"
                   "leak_s2 = -5e-11\ngate_s2 = 0\nlevel_s2_y = 0.699\n"
                   "leak_s3 = -7e-11\ngate_s3 = -2e-12\nlevel_s3_y = 0.002\n")
        leakage = pl.static_leakage(printed, checks, states, 0.7)
        self.assertAlmostEqual(leakage, (4.1e-11 + 2 * 5e-11 + 7.2e-11) * 0.7, delta=1e-18)
        for broken in (printed.replace("leak_s2 = -5e-11\n", ""),
                       printed.replace("level_s2_y = 0.699", "level_s2_y = 0.001"),
                       printed.replace("level_s1_y = 0.001", "level_s1_y = 0.35"),
                       printed.replace("leak_s3 = -7e-11", "leak_s3 = 7e-11"),
                       printed.replace("leak_s1 = -4e-11", "leak_s1 = x"),
                       printed.replace("gate_s3 = -2e-12", "gate_s3 = -2e-3"),
                       printed + "leak_s1 = -4e-11\n",
                       ""):
            with self.assertRaises(pl.PowerError):
                pl.static_leakage(broken, checks, states, 0.7)

    def test_static_states_disagree(self):
        # _103_ and _105_ stand at the same state, so their outputs must agree
        part = self.part(self.window_with(_0005_="0"))
        with self.assertRaises(pl.PowerError):
            pl.static_deck(self.netlist, self.cells, self.models, part, 0.7, "header.spice", [])

    def test_changes_and_faults(self):
        changes = dict(self.window.changes)
        # a change on _0003_ takes its driver and its loads into the switching part
        changes["_0003_"] = changes["_0003_"] + [(2200.0, "0")]
        part = self.part(pl.Window(1000.0, [3000.0], changes))
        self.assertEqual([instance.name for instance in part.static], ["_102_", "_105_"])
        self.assertEqual(part.tied, {"_0002_": 0})
        # a net unknown where the window starts
        with self.assertRaises(pl.PowerError):
            self.part(self.window_with(_0002_="x"))
        # a net missing from the dump
        changes = {net: history for net, history in self.window.changes.items() if net != "_0005_"}
        with self.assertRaises(pl.PowerError):
            self.part(pl.Window(1000.0, [3000.0], changes))
        # a static cell that reads a net with no driver
        netlist = gl.read_netlist(PART_NETLIST.replace("_108_ (.A(_0003_)", "_108_ (.A(_0009_)"))
        with self.assertRaises(pl.PowerError):
            self.part(self.window_with(_0009_="1"), netlist=netlist)
        # a second driver on a net
        netlist = gl.read_netlist(PART_NETLIST.replace(".Y(_0005_)", ".Y(_0002_)"))
        with self.assertRaises(pl.PowerError):
            self.part(netlist=netlist)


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
