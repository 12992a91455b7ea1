import os
import pathlib
import sys
import tempfile
import unittest
from unittest import mock

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import gatelevel as gl  # noqa: E402

MODELS = """
`timescale 1ns/10ps
`celldefine
module BUFx2_ASAP7_75t_R (Y, A);
	output Y;
	input A;
	buf (Y, A);
	specify
		(A => Y) = 0;
	endspecify
endmodule
`endcelldefine
// module NOTACELL_ASAP7_75t_R (Y);
module NAND2x1_ASAP7_75t_R (Y, A, B);
	output Y;
	input A, B;
	nand (Y, A, B);
endmodule
module TIEHIx1_ASAP7_75t_R (H);
	output H;
	assign H = 1'b1;
endmodule
module DFFASRHQNx1_ASAP7_75t_R (QN, D, RESETN, SETN, CLK);
	output QN;
	input D, RESETN, SETN, CLK;
	reg notifier;
	altos_dff_sr_0 (QN, notifier, CLK, D, RESETN, SETN, 1'b0);
endmodule
module DFFHQNx1_ASAP7_75t_R (QN, D, CLK);
	output QN;
	input D, CLK;
endmodule
primitive altos_dff_sr_0 (q, v, clk, d, s, r, xcr);
	output q;
	reg q;
	input v, clk, d, s, r, xcr;
	table
		?  ?   ?   ?   1   ? : ? : 0;
	endtable
endprimitive
module TAPCELL_ASAP7_75t_R;
endmodule
"""

# Two flops on clock leaves two buffers deep, one of them without reset, a
# NAND2 of the low-threshold flavour, a tap cell and escaped names.
NETLIST = r"""
module cestrel_ctrl (ckdiv,
    rst_n,
    q);
 input ckdiv;
 input rst_n;
 output [1:0] q;

 wire clknet_0_ckdiv;
 wire clknet_leaf_0_ckdiv; // leaf
 wire clknet_leaf_1_ckdiv;
 wire net1;
 /* tie
    cells */
 BUFx2_ASAP7_75t_R clkbuf_0_ckdiv (.A(ckdiv),
    .Y(clknet_0_ckdiv));
 BUFx2_ASAP7_75t_R clkbuf_leaf_0_ckdiv (.A(clknet_0_ckdiv),
    .Y(clknet_leaf_0_ckdiv));
 BUFx2_ASAP7_75t_R clkbuf_leaf_1_ckdiv (.A(clknet_0_ckdiv),
    .Y(clknet_leaf_1_ckdiv));
 DFFASRHQNx1_ASAP7_75t_R \u_track.bank[0]$_DFF_PN0_  (.CLK(clknet_leaf_0_ckdiv),
    .D(\u_track.next[0] ),
    .QN(q[0]),
    .RESETN(rst_n),
    .SETN(net1));
 TIEHIx1_ASAP7_75t_R \u_track.bank[0]$_DFF_PN0__1  (.H(net1));
 DFFHQNx1_ASAP7_75t_R \u_track.step$_DFF_P_  (.CLK(clknet_leaf_1_ckdiv),
    .D(q[0]),
    .QN(q[1]));
 NAND2x1_ASAP7_75t_L _100_ (.A(q[0]),
    .B(q[1]),
    .Y(\u_track.next[0] ));
 TAPCELL_ASAP7_75t_R TAP_TAPCELL_ROW_0_1 ();
endmodule
"""

# Buses, assigns to a port and a constant, and an escaped flop name.
BUS_NETLIST = r"""module cestrel_ctrl (ckdiv, late, bank, lock);
 input ckdiv;
 input late;
 output [1:0] bank;
 output lock;

 wire _0001_;
 wire \u_filter.sum[0] ;

 INVx1_ASAP7_75t_R _100_ (.A(late),
    .Y(_0001_));
 DFFASRHQNx1_ASAP7_75t_R \u_filter.sum[0]$_DFF_PN0_  (.CLK(ckdiv),
    .D(_0001_),
    .QN(\u_filter.sum[0] ),
    .RESETN(ckdiv),
    .SETN(late));
 INVx1_ASAP7_75t_R _101_ (.A(\u_filter.sum[0] ),
    .Y(bank[1]));
 assign lock = bank[1];
 assign bank[0] = 1'b0;
endmodule
"""

LOCK_LOG = """model: parameters tests/cases/model_tt.params, seed 5
case lock_4g0_typical: lock from reset: lock after 321.0 ns at 1/107
case lock_4g0_typical: 0 CKDIV edges with unknown outputs, settling 0.0 ps
case lock_4g0_typical: 11 checks, 0 failures
tests/logic/tb_logic.sv:591: $finish called at 747782360 (1fs)
"""

NO_LOCK_LOG = """model: parameters tests/cases/model_tt.params, seed 5
FAIL lock_4g0_typical 205.8 ns: outputs 1100111000000010001111110011x1x00 unknown at a CKDIV edge
FAIL lock_4g0_typical 2019.8 ns: lock from reset: no lock within 2000 ns
case lock_4g0_typical: lock from reset: lock after -1.0 ns at 0/0
FAIL lock_4g0_typical 2034.8 ns: outputs unknown at 2224 CKDIV edges
case lock_4g0_typical: 2224 CKDIV edges with unknown outputs, settling 12.5 ps
case lock_4g0_typical: 11 checks, 8 failures
"""


def models():
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "cells.v"
        path.write_text(MODELS)
        return gl.read_models([path])


class ModelTest(unittest.TestCase):
    def test_ports(self):
        found = models()
        self.assertEqual(set(found), {"BUFx2_ASAP7_75t_R", "NAND2x1_ASAP7_75t_R", "TIEHIx1_ASAP7_75t_R",
                                      "DFFASRHQNx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R", "TAPCELL_ASAP7_75t_R"})
        self.assertEqual(found["DFFASRHQNx1_ASAP7_75t_R"], ({"D", "RESETN", "SETN", "CLK"}, {"QN"}))
        self.assertEqual(found["NAND2x1_ASAP7_75t_R"], ({"A", "B"}, {"Y"}))
        self.assertEqual(found["TAPCELL_ASAP7_75t_R"], (set(), set()))

    def test_unfinished_or_unreadable_model_fails(self):
        broken = [MODELS + "module SPARE_ASAP7_75t_R (Y);\n output Y\n",
                  MODELS.replace("nand (Y, A, B);", "nand (Y, A & B);"),
                  MODELS.replace("module TAPCELL_ASAP7_75t_R;", "module;")]
        for text in broken:
            with self.subTest(text=text[-60:]), tempfile.TemporaryDirectory() as folder:
                path = pathlib.Path(folder) / "cells.v"
                path.write_text(text)
                with self.assertRaises(gl.GateLevelError):
                    gl.read_models([path])

    def test_cell_declared_twice_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            first, second = pathlib.Path(folder) / "a.v", pathlib.Path(folder) / "b.v"
            first.write_text(MODELS)
            second.write_text("module BUFx2_ASAP7_75t_R (Y, A);\n output Y;\n input A;\nendmodule\n")
            with self.assertRaises(gl.GateLevelError):
                gl.read_models([first, second])

    def test_kit_folder(self):
        with tempfile.TemporaryDirectory() as home:
            folder = pathlib.Path(home) / "platforms" / "asap7" / "verilog" / "stdcell"
            folder.mkdir(parents=True)
            with mock.patch.dict(os.environ, {"FLOW_HOME": home}):
                with self.assertRaises(gl.GateLevelError):
                    gl.cell_models()
                (folder / "asap7sc7p5t_SIMPLE_RVT_TT_201020.v").write_text(MODELS)
                with self.assertRaises(gl.GateLevelError):
                    gl.cell_models()
                (folder / "empty.v").write_text("module FILLER_ASAP7_75t_R;\nendmodule\n")
                (folder / "dff.v").write_text("module DFFHQNx1_ASAP7_75t_R (QN, D, CLK);\nendmodule\n")
                files, found = gl.cell_models()
                self.assertEqual([path.name for path in files], ["asap7sc7p5t_SIMPLE_RVT_TT_201020.v", "empty.v"])
                self.assertIn("FILLER_ASAP7_75t_R", found)
                (folder / "empty.v").write_text("module NAND2x1_ASAP7_75t_R (Y, A, B);\n output Y;\nendmodule\n")
                with self.assertRaises(gl.GateLevelError):
                    gl.cell_models()

    def test_no_flow_home_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            with self.assertRaises(gl.GateLevelError):
                gl.cell_models()


class NetlistTest(unittest.TestCase):
    def setUp(self):
        self.models = models()

    def test_instances(self):
        netlist = gl.read_netlist(NETLIST)
        self.assertEqual(netlist.module, "cestrel_ctrl")
        self.assertEqual(netlist.ports, {"ckdiv": "input", "rst_n": "input", "q[1]": "output", "q[0]": "output"})
        self.assertEqual(len(netlist.instances), 8)
        flop = netlist.instances[3]
        self.assertEqual((flop.cell, flop.name), ("DFFASRHQNx1_ASAP7_75t_R", "u_track.bank[0]$_DFF_PN0_"))
        self.assertEqual(flop.pins, {"CLK": "clknet_leaf_0_ckdiv", "D": "u_track.next[0]", "QN": "q[0]",
                                     "RESETN": "rst_n", "SETN": "net1"})
        self.assertEqual(netlist.instances[-1], gl.Instance("TAPCELL_ASAP7_75t_R", "TAP_TAPCELL_ROW_0_1", {}))

    def test_ports_instances_and_assigns(self):
        netlist = gl.read_netlist(BUS_NETLIST)
        self.assertEqual(netlist.module, "cestrel_ctrl")
        self.assertEqual(netlist.ports, {"ckdiv": "input", "late": "input", "bank[1]": "output",
                                         "bank[0]": "output", "lock": "output"})
        self.assertEqual([instance.cell for instance in netlist.instances],
                         ["INVx1_ASAP7_75t_R", "DFFASRHQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R"])
        flop = netlist.instances[1]
        self.assertEqual(flop.name, "u_filter.sum[0]$_DFF_PN0_")
        self.assertEqual(flop.pins["QN"], "u_filter.sum[0]")
        self.assertEqual(netlist.instances[2].pins, {"A": "u_filter.sum[0]", "Y": "bank[1]"})
        self.assertEqual(netlist.net("lock"), "bank[1]")
        self.assertEqual(netlist.net("bank[0]"), "1'b0")

    def test_open_pin(self):
        netlist = gl.read_netlist(NETLIST.replace(".SETN(net1)", ".SETN()"))
        self.assertIsNone(netlist.instances[3].pins["SETN"])

    def test_garbled_bus_netlist(self):
        assigns = "assign bank[0] = 1'b0;"
        broken = [BUS_NETLIST.replace(".Y(_0001_));", ".Y(_0001_))"),
                  BUS_NETLIST.replace(".Y(bank[1])", ".Y(bank)"),
                  BUS_NETLIST.replace(".Y(bank[1])", ".Y(bank[2])"),
                  BUS_NETLIST.replace("endmodule", ""),
                  BUS_NETLIST.replace(assigns, "assign bank[0] = 2'h0;"),
                  BUS_NETLIST.replace(assigns, assigns + "\n assign bank[0] = late;"),
                  BUS_NETLIST.replace(" wire _0001_;", " wire _0001_;\n wire late;"),
                  BUS_NETLIST.replace(" input late;", " inout late;")]
        for text in broken:
            with self.subTest(text=text[-80:]):
                with self.assertRaises(gl.GateLevelError):
                    gl.read_netlist(text)

    def test_clock_through_an_assign(self):
        copy = " wire clknet_copy;\n assign clknet_copy = clknet_leaf_1_ckdiv;"
        text = NETLIST.replace(" wire net1;", " wire net1;\n" + copy)
        text = text.replace(".CLK(clknet_leaf_1_ckdiv)", ".CLK(clknet_copy)")
        self.assertEqual(gl.check_netlist(text, self.models)["clock_depth"], 2)

    def test_facts(self):
        self.assertEqual(gl.check_netlist(NETLIST, self.models), {
            "cells": 8, "cell_types": 6, "flops": 2, "flops_without_reset": 1, "other_flavour_cells": 1,
            "clock_depth": 2})

    def test_missing_model_fails(self):
        with self.assertRaises(gl.GateLevelError) as raised:
            gl.check_netlist(NETLIST.replace("NAND2x1_ASAP7_75t_L", "NAND2x1_ASAP7_75t_X"), self.models)
        self.assertIn("NAND2x1_ASAP7_75t_X", str(raised.exception))

    def test_unknown_pin_fails(self):
        with self.assertRaises(gl.GateLevelError):
            gl.check_netlist(NETLIST.replace(".SETN(net1)", ".SN(net1)"), self.models)

    def test_unequal_clock_depth_fails_in_both_orders(self):
        for leaf in ("clknet_leaf_0_ckdiv", "clknet_leaf_1_ckdiv"):
            with self.subTest(leaf=leaf):
                text = NETLIST.replace(f".CLK({leaf})", ".CLK(clknet_0_ckdiv)")
                with self.assertRaises(gl.GateLevelError):
                    gl.check_netlist(text, self.models)

    def test_clock_through_logic_fails(self):
        text = NETLIST.replace(".CLK(clknet_leaf_1_ckdiv)", r".CLK(\u_track.next[0] )")
        with self.assertRaises(gl.GateLevelError):
            gl.check_netlist(text, self.models)

    def test_clock_from_no_port_fails(self):
        text = NETLIST.replace("(.A(ckdiv),", "(.A(net9),")
        with self.assertRaises(gl.GateLevelError):
            gl.check_netlist(text, self.models)

    def test_other_module_fails(self):
        with self.assertRaises(gl.GateLevelError):
            gl.check_netlist(NETLIST.replace("module cestrel_ctrl", "module cestrel_top"), self.models)
        with self.assertRaises(gl.GateLevelError):
            gl.check_netlist(NETLIST + "module spare (a);\n input a;\nendmodule\n", self.models)

    def test_garbled_netlist_fails(self):
        garbled = [
            NETLIST.replace(".Y(clknet_0_ckdiv));", ".Y(clknet_0_ckdiv))"),
            NETLIST.replace("(.A(ckdiv),", "(ckdiv,"),
            NETLIST.replace("endmodule", "BUFx2_ASAP7_75t_R spare (.A(q[0])"),
            "",
        ]
        for text in garbled:
            with self.subTest(text=text[-60:]):
                with self.assertRaises(gl.GateLevelError):
                    gl.check_netlist(text, self.models)

    def test_model_name(self):
        self.assertEqual(gl.model_name("NAND2x1_ASAP7_75t_SL"), "NAND2x1_ASAP7_75t_R")
        self.assertEqual(gl.model_name("NAND2x1_ASAP7_75t_L"), "NAND2x1_ASAP7_75t_R")
        self.assertEqual(gl.model_name("NAND2x1_ASAP7_75t_R"), "NAND2x1_ASAP7_75t_R")


class CompileLogTest(unittest.TestCase):
    FILES = [pathlib.Path("/kit/asap7sc7p5t_SEQ_RVT_TT_220101.v")]

    def test_kit_notes_pass(self):
        gl.compile_notes("/kit/asap7sc7p5t_SEQ_RVT_TT_220101.v:83: sorry: ifnone with an edge-sensitive path is "
                         "not supported.\n", self.FILES)
        gl.compile_notes("", self.FILES)

    def test_other_lines_fail(self):
        for line in ("/kit/asap7sc7p5t_SEQ_RVT_TT_220101.v:83: warning: Port 2 (D) of X expects 1 bits",
                     "netlist.v:83: sorry: ifnone with an edge-sensitive path is not supported.",
                     "tests/logic/tb_logic.sv:12: warning: implicit definition of wire 'x'."):
            with self.subTest(line=line):
                with self.assertRaises(gl.GateLevelError):
                    gl.compile_notes(line + "\n", self.FILES)


class LockLogTest(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(gl.lock_figures("lock_4g0_typical", LOCK_LOG), (321.0, 0, 0.0))

    def test_no_lock(self):
        self.assertEqual(gl.lock_figures("lock_4g0_typical", NO_LOCK_LOG), (-1.0, 2224, 12.5))

    def test_other_case_fails(self):
        with self.assertRaises(gl.GateLevelError):
            gl.lock_figures("lock_4g0_fast", LOCK_LOG)

    def test_missing_or_garbled_lines_fail(self):
        texts = [
            "",
            LOCK_LOG.replace("lock after 321.0 ns", "lock after 321,0 ns"),
            LOCK_LOG.replace("0 CKDIV edges", "no CKDIV edges"),
            "\n".join(line for line in LOCK_LOG.splitlines() if "settling" not in line),
            "\n".join(line for line in LOCK_LOG.splitlines() if "lock after" not in line),
            LOCK_LOG + "case lock_4g0_typical: lock from reset: lock after 400.0 ns at 1/108\n",
            LOCK_LOG + "case lock_4g0_typical: 3 CKDIV edges with unknown outputs, settling 0.0 ps\n",
        ]
        for text in texts:
            with self.subTest(text=text[-80:]):
                with self.assertRaises(gl.GateLevelError):
                    gl.lock_figures("lock_4g0_typical", text)


if __name__ == "__main__":
    unittest.main()
