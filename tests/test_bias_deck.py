import pathlib
import re
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "bias.sp"
RLOAD = 800
RES_SCALE = 0.85


def standins(bias_ports, tail_cm045_ua, tail_cm060_ua, offset_ua):
    """Cells with a known tail current at each common mode, read by the bench from OUTP and OUTN.
    offset_ua moves current from one load to the other, which the sum must not see."""
    ports = " ".join(f"p{k}" for k in range(bias_ports))
    lines = [f".subckt cestrel_bias {ports}"]
    lines += [f"rhold{k} p{k} 0 1meg" for k in range(bias_ports)]
    lines += [".ends",
              ".subckt cestrel_inbuf CKP CKN NBIAS CK0 VDD VSS",
              "rnbias NBIAS VSS 1meg",
              "rck0 CK0 VSS 1meg",
              f"btail tail 0 v = (v(CKP) + v(CKN))/2 < 0.525 ? {tail_cm045_ua}e-6 : {tail_cm060_ua}e-6",
              "rtail tail 0 1",
              f"boutp outp 0 v = v(VDD) - (v(tail)/2 + {offset_ua}e-6)*{RLOAD}*res_scale",
              f"boutn outn 0 v = v(VDD) - (v(tail)/2 - {offset_ua}e-6)*{RLOAD}*res_scale",
              "routp outp 0 1meg",
              "routn outn 0 1meg",
              ".ends"]
    return lines


def run_deck(tail_cm045_ua, tail_cm060_ua, offset_ua=0.0, sweep=None):
    """The bench's own deck on stand-in cells; its measured figures by name, 'failed' where one failed."""
    text = DECK.read_text().splitlines()
    if "rload=800" not in " ".join(text):
        raise AssertionError("the bench's rload is not the 800 ohm that the stand-in draws")
    instance = next(line for line in text if line.lower().startswith("xbias "))
    body = text[1:]
    if sweep is not None:
        body = [sweep if line.startswith(".dc ") else line for line in body]
    header = [text[0], ".param vdd=0.7", f".param res_scale={RES_SCALE}", ".param cap_scale=1", ".param wire_scale=1"]
    deck = header + standins(len(instance.split()) - 2, tail_cm045_ua, tail_cm060_ua, offset_ua) + body
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "bias.sp"
        path.write_text("\n".join(deck) + "\n")
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=60)
    figures = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M):
        figures[name] = value if value == "failed" else float(value)
    return figures


class TailCurrentTest(unittest.TestCase):
    def test_both_common_modes_read_from_the_loads(self):
        figures = run_deck(410.0, 470.0, offset_ua=30.0)
        self.assertAlmostEqual(figures["tail_current_cm045_ua"], 410.0, places=2)
        self.assertAlmostEqual(figures["tail_current_cm060_ua"], 470.0, places=2)

    def test_the_end_farther_from_the_centre_is_the_figure(self):
        cases = [((350.0, 500.0), 350.0), ((500.0, 350.0), 350.0),
                 ((540.0, 380.0), 540.0), ((380.0, 540.0), 540.0),
                 ((430.0, 580.0), 580.0), ((580.0, 430.0), 580.0)]
        for (cm045, cm060), worst in cases:
            with self.subTest(cm045=cm045, cm060=cm060):
                self.assertAlmostEqual(run_deck(cm045, cm060)["tail_current_ua"], worst, places=2)

    def test_a_missing_common_mode_fails(self):
        for sweep in (".dc vcm 0.45 0.55 0.05", ".dc vcm 0.50 0.60 0.05"):
            with self.subTest(sweep=sweep):
                self.assertEqual(run_deck(400.0, 500.0, sweep=sweep)["tail_current_ua"], "failed")


if __name__ == "__main__":
    unittest.main()
