"""Known-answer tests of benches/vco_loop.py."""

import importlib.util
import io
import math
import os
import re
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from unittest import mock

for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODULE_PATH = ROOT / "benches" / "vco_loop.py"
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("vco_loop", MODULE_PATH)
vco_loop = importlib.util.module_from_spec(specification)
specification.loader.exec_module(vco_loop)
MeasureError = vco_loop.MeasureError

# The bench's grid, ac dec 20 1k 10g
FREQ = np.logspace(3, 10, 141)

# OTA output (200 kohm, 1 pF) on vloop and the tail's gate (1 Mohm, 200 fF) on vlg. The ratio of the two is 0.2 at
# every frequency, which keeps either injection alone well away from the loop gain.
DRIVER = (200e3, 1e-12)
LOAD = (1e6, 200e-15)


def two_pole(freq, dc_gain, first_hz, second_hz=None):
    response = dc_gain / (1 + 1j * freq / first_hz)
    if second_hz is not None:
        response = response / (1 + 1j * freq / second_hz)
    return response


def crossover(dc_gain, first_hz, second_hz):
    """Unity-gain frequency and phase margin of two_pole, from the quadratic in f squared."""
    a = 1 / (first_hz * second_hz) ** 2
    b = 1 / first_hz ** 2 + 1 / second_hz ** 2
    square = (-b + math.sqrt(b * b - 4 * a * (1 - dc_gain ** 2))) / (2 * a)
    unity = math.sqrt(square)
    return unity, 180 - math.degrees(math.atan(unity / first_hz) + math.atan(unity / second_hz))


def parallel_rc(freq, ohm, farad):
    return ohm / (1 + 2j * math.pi * freq * ohm * farad)


def injections(freq, loop, driver=DRIVER, load=LOAD):
    """v(vloop) and v(vlg) with vinj at 1 V, and i(vinj) with 1 A from iinj into vlg.

    vloop is driven by a Thevenin source of -G v(vlg) behind the driver impedance, and vlg sees the load impedance to
    ground, so the loop gain is G Zl / (Zd + Zl). G is chosen to give the wanted loop.
    """
    driver_ohm = parallel_rc(freq, *driver)
    load_ohm = parallel_rc(freq, *load)
    forward = loop * (driver_ohm + load_ohm) / load_ohm

    # Unknowns v(vloop), v(vlg) and i(vinj), which flows from vlg through vinj into vloop
    matrix = np.zeros((len(freq), 3, 3), dtype=complex)
    matrix[:, 0, 0] = -1 / driver_ohm
    matrix[:, 0, 1] = -forward / driver_ohm
    matrix[:, 0, 2] = 1
    matrix[:, 1, 1] = -1 / load_ohm
    matrix[:, 1, 2] = -1
    matrix[:, 2, 0] = -1
    matrix[:, 2, 1] = 1
    runs = []
    for volts, amps in ((1.0, 0.0), (0.0, 1.0)):
        source = np.broadcast_to(np.array([0.0, -amps, volts], dtype=complex), (len(freq), 3))
        runs.append(np.linalg.solve(matrix, source[..., None])[..., 0])
    (vloop, vlg, _), (_, _, through) = (run.T for run in runs)
    return vloop, vlg, through


def write_ac(path, freq, vectors):
    """Write an ac run as ngspice's wrdata does with wr_singlescale and wr_vecnames: re and im under one name."""
    names, columns = ["frequency"], [freq]
    for name, values in vectors:
        names += [name, name]
        columns += [np.real(values), np.imag(values)]
    np.savetxt(path, np.column_stack(columns), fmt="% .10e", header=" ".join(names), comments=" ")


def write_loop(folder, name, freq, loop):
    vloop, vlg, through = injections(freq, loop)
    voltage, current = Path(folder) / f"v_{name}.txt", Path(folder) / f"i_{name}.txt"
    write_ac(voltage, freq, [("v(vloop)", vloop), ("v(vlg)", vlg)])
    write_ac(current, freq, [("i(vinj)", through)])
    return voltage, current


class Folder(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = Path(self.scratch.name)

    def tearDown(self):
        self.scratch.cleanup()


# Loop gain

class LoopGainTests(Folder):
    def test_known_loops(self):
        for poles in ((500, 20e3), (500, 20e3, 15e6), (40, 2e6, 300e6)):
            with self.subTest(poles=poles):
                loop = two_pole(FREQ, *poles)
                freq, gain = vco_loop.loop_gain(*write_loop(self.folder, "high", FREQ, loop))
                np.testing.assert_allclose(freq, FREQ, rtol=1e-9)
                self.assertLess(np.max(np.abs(gain / loop - 1)), 0.01)

    def test_either_injection_alone_is_off(self):
        # Guards the known loops: with these impedances neither Tv nor Ti is within 10% of T anywhere
        loop = two_pole(FREQ, 500, 20e3, 15e6)
        vloop, vlg, through = injections(FREQ, loop)
        voltage_only = -vloop / vlg
        current_only = through / (1 - through)
        self.assertGreater(np.min(np.abs(voltage_only / loop - 1)), 0.1)
        self.assertGreater(np.min(np.abs(current_only / loop - 1)), 0.1)

    def test_different_grids_fail(self):
        vloop, vlg, _ = injections(FREQ, two_pole(FREQ, 500, 20e3, 15e6))
        write_ac(self.folder / "v.txt", FREQ, [("v(vloop)", vloop), ("v(vlg)", vlg)])
        for name, grid in (("shifted", FREQ * 1.01), ("coarser", np.logspace(3, 10, 71))):
            with self.subTest(grid=name):
                through = injections(grid, two_pole(grid, 500, 20e3, 15e6))[2]
                write_ac(self.folder / "i.txt", grid, [("i(vinj)", through)])
                with self.assertRaisesRegex(MeasureError, "different frequency grids"):
                    vco_loop.loop_gain(self.folder / "v.txt", self.folder / "i.txt")

    def test_missing_vector_fails(self):
        vloop, vlg, through = injections(FREQ, two_pole(FREQ, 500, 20e3, 15e6))
        write_ac(self.folder / "v.txt", FREQ, [("v(vloop)", vloop), ("v(vlg)", vlg)])
        write_ac(self.folder / "i.txt", FREQ, [("i(vinj)", through)])
        write_ac(self.folder / "v_half.txt", FREQ, [("v(vloop)", vloop)])
        write_ac(self.folder / "i_other.txt", FREQ, [("i(viinj)", through)])
        cases = [
            ("v_half.txt", "i.txt", "no vector vlg"),
            ("v.txt", "i_other.txt", r"no vector i\(vinj\)"),
            ("i.txt", "v.txt", "no vector vloop"),
        ]
        for voltage, current, message in cases:
            with self.subTest(voltage=voltage, current=current):
                with self.assertRaisesRegex(MeasureError, message):
                    vco_loop.loop_gain(self.folder / voltage, self.folder / current)

    def test_bad_files_fail(self):
        _, current = write_loop(self.folder, "high", FREQ, two_pole(FREQ, 500, 20e3, 15e6))
        vloop, vlg, _ = injections(FREQ, two_pole(FREQ, 500, 20e3, 15e6))
        write_ac(self.folder / "v_twice.txt", np.concatenate([FREQ[:70], FREQ[:71]]),
                 [("v(vloop)", vloop), ("v(vlg)", vlg)])
        np.savetxt(self.folder / "v_real.txt", np.column_stack([FREQ, np.abs(vloop), np.abs(vlg)]), fmt="% .10e",
                   header="frequency v(vloop) v(vlg)", comments=" ")
        cases = [
            (self.folder / "missing.txt", "missing"),
            (CASES / "empty.txt", "empty"),
            (CASES / "vco_header_only.txt", "header only"),
            (CASES / "vco_loop_garbled.txt", "not a number"),
            (self.folder / "v_twice.txt", "not strictly increasing"),
            (self.folder / "v_real.txt", "expected a complex vector"),
        ]
        for voltage, message in cases:
            with self.subTest(voltage=voltage.name):
                with self.assertRaisesRegex(MeasureError, message):
                    vco_loop.loop_gain(voltage, current)


# Phase margin

class PhaseMarginTests(unittest.TestCase):
    def test_two_pole_loops(self):
        for poles in ((500, 20e3, 15e6), (2000, 2e3, 1e6), (100, 10e3, 100e3)):
            with self.subTest(poles=poles):
                unity, margin = vco_loop.phase_margin(FREQ, two_pole(FREQ, *poles))
                expected_unity, expected_margin = crossover(*poles)
                at_unity = two_pole(expected_unity, *poles)
                self.assertAlmostEqual(abs(at_unity), 1.0, places=9)
                self.assertAlmostEqual(180 + math.degrees(np.angle(at_unity)), expected_margin, places=9)
                self.assertAlmostEqual(unity / expected_unity, 1.0, delta=0.01)
                self.assertAlmostEqual(margin, expected_margin, delta=0.5)

    def test_loop_through_the_injections(self):
        poles = (500, 20e3, 15e6)
        with tempfile.TemporaryDirectory() as folder:
            freq, gain = vco_loop.loop_gain(*write_loop(folder, "high", FREQ, two_pole(FREQ, *poles)))
        unity, margin = vco_loop.phase_margin(freq, gain)
        self.assertAlmostEqual(unity / crossover(*poles)[0], 1.0, delta=0.01)
        self.assertAlmostEqual(margin, crossover(*poles)[1], delta=0.5)

    def test_no_loop_to_judge_fails(self):
        cases = [
            ("below 1", two_pole(FREQ, 0.5, 20e3, 15e6), "below 1"),
            ("positive feedback", two_pole(FREQ, -500, 20e3, 15e6), "positive feedback"),
            ("never crosses", two_pole(FREQ, 500, 1e12, 1e13), "stays above 1"),
            ("not finite", np.where(FREQ > 1e6, np.nan, two_pole(FREQ, 500, 20e3, 15e6)), "non-finite"),
        ]
        for name, gain, message in cases:
            with self.subTest(name=name):
                with self.assertRaisesRegex(MeasureError, message):
                    vco_loop.phase_margin(FREQ, gain)


# Opening vco_bias

def bias_lines(text, subcircuit):
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.split()[:2] == [".subckt", subcircuit]))
    end = lines.index(f".ends {subcircuit}", start)
    return lines[start:end + 1]


class OpenBiasTests(unittest.TestCase):
    def setUp(self):
        self.netlist = (CASES / "vco_loop_bias.spice").read_text()

    def test_replica_gate_moves(self):
        text, moved = vco_loop.open_bias(self.netlist)
        self.assertEqual(moved, 1)
        before = bias_lines(self.netlist, "vco_bias")
        after = text.splitlines()
        self.assertEqual(len(after), len(before))
        self.assertEqual(after[0].split(), [".subckt", "vco_bias_open", "iref", "en_a", "hi_a", "fast", "vtail",
                                            "vbb", "vdda", "vss", "vloop", "vlg"])
        self.assertEqual(after[-1], ".ends vco_bias_open")

        # Only the replica tail's line changes, and the MOS capacitor keeps its gate on vloop
        changed = [(old, new) for old, new in zip(before[1:-1], after[1:-1]) if old != new]
        self.assertEqual(changed, [(
            "xtr vtr vloop vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58",
            "xtr vtr vlg vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58",
        )])
        self.assertIn("xcc vdda vloop vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=6 nf=2", after)
        self.assertNotIn("bias_ref", text)
        self.assertNotIn("vco_core", text)

    def test_unusable_netlists_fail(self):
        replica = "xtr vtr vloop vdda"
        header = ".subckt vco_bias iref en_a hi_a fast vtail vbb vdda vss"
        cases = [
            ("no vco_bias", self.netlist.replace("vco_bias", "vco_bias2"), "no subcircuit vco_bias"),
            ("no .ends", self.netlist.replace(".ends vco_bias\n", ""), "no .ends before the next .subckt"),
            ("no .ends at the end", self.netlist.split(".ends vco_bias")[0], "vco_bias has no .ends$"),
            ("no gate on vloop", self.netlist.replace(replica, "xtr vtr vcm vdda"), "no MOS gate on net vloop"),
            ("vloop a port", self.netlist.replace(header, header + " vloop"), "already a port"),
            ("vlg a port", self.netlist.replace(header, header + " vlg"), "already a port"),
        ]
        for name, netlist, message in cases:
            with self.subTest(name=name):
                self.assertNotEqual(netlist, self.netlist)
                with self.assertRaisesRegex(MeasureError, message):
                    vco_loop.open_bias(netlist)


# Operating points

class OperatingPointTests(unittest.TestCase):
    def test_known_log(self):
        points = vco_loop.operating_points((CASES / "vco_loop_op.log").read_text())
        self.assertEqual(points, {
            "high": (0.539105, 1.20947, 1.8),
            "low": (0.653744, 1.10712, 1.8),
            "high_fast": (0.548471, 1.20063, 1.8),
            "low_fast": (0.669343, 1.09025, 1.75),
        })

    def test_bad_logs_fail(self):
        text = (CASES / "vco_loop_op.log").read_text()
        cases = [
            ("garbled", (CASES / "vco_loop_op_garbled.log").read_text(), "unparsed operating point line"),
            ("one missing", text.replace("op low_fast", "op low_fst"), "no operating point printed for low_fast"),
            ("cut short", text.replace(" vdda = 1.8\n", "\n"), "for high, low, high_fast$"),
            ("empty", "", "for high, low, high_fast, low_fast"),
        ]
        for name, log, message in cases:
            with self.subTest(name=name):
                with self.assertRaisesRegex(MeasureError, message):
                    vco_loop.operating_points(log)


# Whole bench with ngspice mocked

STATE_LOOPS = {
    "high": (500, 20e3, 15e6),
    "low": (300, 20e3, 8e6),
    "high_fast": (200, 50e3, 30e6),
    "low_fast": (100, 50e3, 12e6),
}


def op_log(points):
    return "\n".join(f"op {name} vloop = {vloop} vtr = {vtr} vdda = {vdda}" for name, (vloop, vtr, vdda) in points)


class BenchTests(Folder):
    def bench(self, log):
        stdout, stderr = io.StringIO(), io.StringIO()
        with mock.patch.object(vco_loop, "prepare"), mock.patch.object(vco_loop, "ngspice", return_value=log), \
                redirect_stdout(stdout), redirect_stderr(stderr):
            try:
                vco_loop.main(["--run", str(self.folder)])
                returncode = 0
            except SystemExit as stop:
                returncode = stop.code
        return returncode, stdout.getvalue(), stderr.getvalue()

    def write_states(self, loops=STATE_LOOPS):
        for name, poles in loops.items():
            write_loop(self.folder, name, FREQ, two_pole(FREQ, *poles))

    def test_figures_per_state(self):
        self.write_states()
        fast = [("high_fast", (0.5, 1.2, 1.8)), ("low_fast", (0.6, 1.1, 1.8))]

        # Headroom is the least of vloop, vdda - vloop and vdda - vtr, and each of them is the least in one state
        for high, low, headroom in (((0.45, 1.2, 1.8), (1.55, 1.0, 1.8), [0.45, 0.25]),
                                    ((0.9, 1.6, 1.8), (0.4, 1.0, 1.8), [0.2, 0.4])):
            with self.subTest(high=high, low=low):
                returncode, stdout, stderr = self.bench(op_log([("high", high), ("low", low)] + fast))
                self.assertEqual(returncode, 0, stderr)
                found = [(name, float(value)) for name, value in (line.split(" = ") for line in stdout.splitlines())]
                self.assertEqual([name for name, _ in found], [
                    "pm_deg", "ugf_high_mhz", "dc_gain_high_db", "headroom_v", "vtail_high_v",
                    "pm_deg", "ugf_low_mhz", "dc_gain_low_db", "headroom_v", "vtail_low_v",
                    "pm_deg", "ugf_high_fast_mhz", "dc_gain_high_fast_db",
                    "pm_deg", "ugf_low_fast_mhz", "dc_gain_low_fast_db",
                ])
                figures = dict(found)
                margins = [value for name, value in found if name == "pm_deg"]
                for (name, poles), margin in zip(STATE_LOOPS.items(), margins):
                    unity, expected = crossover(*poles)
                    self.assertAlmostEqual(margin, expected, delta=0.5)
                    self.assertAlmostEqual(figures[f"ugf_{name}_mhz"] / (unity / 1e6), 1.0, delta=0.01)
                    dc_db = 20 * math.log10(abs(two_pole(FREQ[0], *poles)))
                    self.assertAlmostEqual(figures[f"dc_gain_{name}_db"], dc_db, delta=0.02)
                self.assertEqual([value for name, value in found if name == "headroom_v"], headroom)
                self.assertEqual(figures["vtail_high_v"], high[0])
                self.assertEqual(figures["vtail_low_v"], low[0])

    def test_bad_state_fails(self):
        log = (CASES / "vco_loop_op.log").read_text()
        self.write_states({**STATE_LOOPS, "low": (-300, 20e3, 8e6)})
        returncode, stdout, stderr = self.bench(log)
        self.assertEqual((returncode, stdout), (1, ""))
        self.assertRegex(stderr, "^vco_loop: .*positive feedback")

        self.write_states()
        (self.folder / "i_high_fast.txt").unlink()
        returncode, stdout, stderr = self.bench(log)
        self.assertEqual((returncode, stdout), (1, ""))
        self.assertRegex(stderr, "^vco_loop: .*i_high_fast.txt: missing")

        self.write_states()
        returncode, stdout, stderr = self.bench((CASES / "vco_loop_op_garbled.log").read_text())
        self.assertEqual((returncode, stdout), (1, ""))
        self.assertIn("unparsed operating point line", stderr)


# Deck

class PrepareTests(Folder):
    def test_deck_and_opened_bias(self):
        given = self.folder / "given"
        run = self.folder / "run"
        given.mkdir()
        run.mkdir()
        (given / "header.spice").write_text("* corner models\n")
        (given / "cells.spice").write_text((CASES / "vco_loop_bias.spice").read_text())
        environment = {"SIGNOFF_HEADER": str(given / "header.spice"), "SIGNOFF_NETLIST": str(given / "cells.spice")}
        with mock.patch.dict(os.environ, environment):
            vco_loop.prepare(str(run))

        opened = (run / "bias_open.spice").read_text()
        self.assertIn(".subckt vco_bias_open ", opened)
        self.assertIn("xtr vtr vlg vdda vdda ", opened)
        deck = (run / "loop.sp").read_text()
        for included in re.findall(r"(?m)^\.include (\S+)", deck):
            self.assertTrue((run / included).is_file(), included)

        # Each state sets hi_a and fast before its op and its two ac runs
        levels = re.findall(r"alter vhi dc = (\S+)\nalter vfast dc = (\S+)\nop\necho \"op (\w+) ", deck)
        self.assertEqual(levels, [("$vddd_text", "0", "high"), ("0", "0", "low"),
                                  ("$vddd_text", "$vddd_text", "high_fast"), ("0", "$vddd_text", "low_fast")])
        for name in STATE_LOOPS:
            self.assertIn(f"wrdata v_{name}.txt v(vloop) v(vlg)\n", deck)
            self.assertIn(f"wrdata i_{name}.txt i(vinj)\n", deck)

    def test_missing_signoff_files_fail(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        with mock.patch.dict(os.environ, environment, clear=True):
            with self.assertRaisesRegex(MeasureError, "SIGNOFF_HEADER names no file"):
                vco_loop.prepare(str(self.folder))

        # A .spiceinit in the working folder does not stand in for signoff's
        environment.pop("SPICE_USERINIT_DIR", None)
        (self.folder / ".spiceinit").write_text("set num_threads=1\n")
        working = os.getcwd()
        os.chdir(self.folder)
        try:
            with mock.patch.dict(os.environ, environment, clear=True), \
                    mock.patch("subprocess.run", side_effect=AssertionError("ngspice was started")):
                with self.assertRaisesRegex(MeasureError, "SPICE_USERINIT_DIR holds no .spiceinit"):
                    vco_loop.ngspice(str(self.folder))
        finally:
            os.chdir(working)


if __name__ == "__main__":
    unittest.main()
