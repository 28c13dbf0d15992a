"""Tests of scripts/merge_fingers.py on small netlists with known answers."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "merge_fingers.py"
CASES = ROOT / "tests" / "cases"


def run(case):
    with tempfile.TemporaryDirectory() as folder:
        target = Path(folder) / "merged.spice"
        result = subprocess.run(
            [sys.executable, str(SCRIPT), str(CASES / case), str(target)],
            capture_output=True,
            text=True,
            check=False,
        )
        text = target.read_text() if target.exists() else None
    return result, text


def device_lines(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def parameters(tokens):
    return dict(token.split("=", 1) for token in tokens[6:])


class MergeFingers(unittest.TestCase):
    def test_three_fingers_become_one_line(self):
        result, text = run("fingers_three.spice")
        self.assertEqual(result.returncode, 0, result.stderr)
        devices = device_lines(text)
        # X0..X2 merged, the dummy X3 and the 7 um device X4 kept
        self.assertEqual([tokens[0] for tokens in devices], ["X0", "X3", "X4"])
        merged = parameters(devices[0])
        self.assertEqual(merged["m"], "3")
        self.assertEqual(merged["mult"], "3")
        self.assertEqual(float(merged["w"]), 5.0)

    def test_junctions_follow_their_net(self):
        # Net a carries 0.8 + 0.8 + 0.8 over three fingers, net b 0.6 each, whatever the orientation
        _, text = run("fingers_three.spice")
        merged = parameters(device_lines(text)[0])
        self.assertAlmostEqual(float(merged["ad"]), 0.8)
        self.assertAlmostEqual(float(merged["as"]), 0.6)
        self.assertAlmostEqual(float(merged["pd"]), 5.2)
        self.assertAlmostEqual(float(merged["ps"]), 5.0)

    def test_other_lines_are_kept(self):
        _, text = run("fingers_three.spice")
        self.assertIn("Cw0 a g 1.5e-15", text)
        self.assertIn(".subckt pair a b g vss", text)
        self.assertIn(".ends pair", text)

    def test_no_subcircuit_fails(self):
        result, _ = run("fingers_no_subckt.spice")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no .subckt", result.stderr)

    def test_missing_size_fails(self):
        result, _ = run("fingers_no_as.spice")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no as", result.stderr)

    def test_missing_file_fails(self):
        result, _ = run("no_such_file.spice")
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
