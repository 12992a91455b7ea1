import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import wirecap  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


class WireCapTest(unittest.TestCase):
    def test_every_signal_net_once(self):
        text = wirecap.add_wire_caps((CASES / "wirecap_in.spice").read_text())
        caps = [line.split() for line in text.splitlines() if line.startswith("Cwire")]
        self.assertEqual(sorted(c[1] for c in caps), ["A", "Y", "mid"])
        self.assertTrue(all(c[2] == "VSS" for c in caps))

    def test_continuation_joined(self):
        text = wirecap.add_wire_caps((CASES / "wirecap_in.spice").read_text())
        self.assertIn("pmos_lvt l=20n nfin=4", text)

    def test_unknown_element_fails(self):
        with self.assertRaises(ValueError):
            wirecap.add_wire_caps(".subckt c A VSS\nQ1 A A VSS npn\n.ends\n")

    def test_missing_ends_fails(self):
        with self.assertRaises(ValueError):
            wirecap.add_wire_caps(".subckt c A VSS\nR1 A VSS 1k\n")


if __name__ == "__main__":
    unittest.main()
