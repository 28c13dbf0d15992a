"""Known-answer tests of benches/vco_measure.py."""

import importlib.util
import io
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from unittest import mock

for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODULE_PATH = ROOT / "benches" / "vco_measure.py"
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("vco_measure", MODULE_PATH)
vco_measure = importlib.util.module_from_spec(specification)
specification.loader.exec_module(vco_measure)

MAX_STEP_S = 20e-12
TANK = ("xdut.vo_p", "xdut.vo_n")
LO = ("lo_p", "lo_n")
VDD = 1.8


class Result:
    def __init__(self, returncode, stdout, stderr):
        self.returncode = returncode
        self.stdout = stdout
        self.stderr = stderr


def run_cli(*arguments, folder=None):
    """Run the script's main in this process, as signoff would run it in the run folder."""
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    stdout, stderr = io.StringIO(), io.StringIO()
    with mock.patch.dict(os.environ, environment, clear=True), redirect_stdout(stdout), redirect_stderr(stderr):
        try:
            returncode = vco_measure.main([str(argument) for argument in arguments])
        except SystemExit as stop:
            returncode = stop.code
    return Result(returncode, stdout.getvalue(), stderr.getvalue())


def run_command(*arguments, folder=None):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, str(MODULE_PATH), *arguments],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )


def figures(result):
    pairs = []
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        pairs.append((name, float(value)))
    return pairs


def values(pairs, name):
    return [value for key, value in pairs if key == name]


def uneven_grid(duration_s, seed=1):
    """Uneven time points, never further apart than the 20 ps step limit of the benches."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.55, 1.0, int(duration_s / (0.7 * MAX_STEP_S)) + 10) * MAX_STEP_S
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= duration_s]


def cycles(time, frequency):
    """Phase in cycles of a tone whose frequency follows the samples, integrated exactly for a held frequency."""
    return np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))])


def pwl(time, points):
    corners, levels = zip(*points)
    return np.interp(time, corners, levels)


def write_wrdata(path, time, vectors):
    """Write a transient as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names = ["time"] + [f"v({name})" for name, _ in vectors]
    table = np.column_stack([time] + [column for _, column in vectors])
    np.savetxt(path, table, fmt="% .8e", header=" ".join(names), comments=" ")


class Folder(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = Path(self.scratch.name)

    def tearDown(self):
        self.scratch.cleanup()

    def measure(self, *arguments):
        result = run_cli(*arguments, folder=self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures(result)

    def assertFails(self, *arguments, message=None):
        result = run_cli(*arguments, folder=self.folder)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertEqual(result.stdout.strip(), "")
        if message is not None:
            self.assertIn(message, result.stderr)
        return result


# Periods of sampled sines

class PeriodTests(unittest.TestCase):
    def sine(self, frequency, amplitude, points_per_period, duration_s=20e-9, seed=3):
        generator = np.random.default_rng(seed)
        step = 1.0 / (frequency * points_per_period)
        time = np.concatenate([[0.0], np.cumsum(generator.uniform(0.6, 1.0, int(duration_s / (0.6 * step))) * step)])
        time = time[time <= duration_s]
        return time, amplitude * np.sin(2 * np.pi * frequency * time + 1.0)

    def test_frequency_and_count(self):
        frequency = 2.37e9
        time, signal = self.sine(frequency, 0.4, 20)
        found = vco_measure.periods(time, signal)

        # Rising crossings at (k - 1 / 2 pi) / f for k = 1, 2, ... up to 20 ns
        crossings = math.floor(20e-9 * frequency + 1.0 / (2 * np.pi))
        self.assertEqual(len(found), crossings - 1)
        self.assertAlmostEqual(found.frequency() / frequency, 1.0, delta=1e-5)
        self.assertAlmostEqual(found.start[0], (1 - 1.0 / (2 * np.pi)) / frequency, delta=1e-13)

    def test_window_keeps_whole_periods(self):
        frequency = 2.5e9
        time, signal = self.sine(frequency, 0.4, 16)
        start, stop = 4e-9, 8e-9
        found = vco_measure.periods(time, signal, start, stop)
        self.assertEqual(len(found), 9)
        self.assertTrue(np.all(found.start >= start) and np.all(found.stop <= stop))

    def test_amplitude_reads_slightly_low(self):
        # The worst period reads cos(pi / points) of the peak, and the mean error is about a third of that
        for points, lowest, mean_below in ((20, 0.987, 0.999), (8, 0.923, 0.99)):
            with self.subTest(points=points):
                time, signal = self.sine(2.4e9, 0.4, points)
                amplitude = vco_measure.periods(time, signal).amplitude
                self.assertTrue(np.all(amplitude <= 0.4 * (1 + 1e-9)))
                self.assertGreaterEqual(np.min(amplitude), lowest * 0.4)
                self.assertLess(np.mean(amplitude), mean_below * 0.4)

    def test_offset_does_not_move_the_amplitude(self):
        time, signal = self.sine(2.4e9, 0.4, 20)
        amplitude = vco_measure.periods(time, signal + 0.1).amplitude
        self.assertAlmostEqual(np.mean(amplitude), 0.4, delta=0.004)


# Tuning

TUNE_STEPS = [(0.0, VDD), (0.2, VDD), (0.55, VDD), (0.9, VDD), (1.25, VDD), (1.6, VDD), (VDD, VDD),
              (0.9, VDD + 0.05), (0.9, VDD - 0.05)]
HOLD_S = 12e-9
RAMP_S = 0.3e-9

# Each step pulls the frequency off by 20 MHz, decaying in 1 ns, which the first third of a segment hides
SETTLING_HZ = 20e6
SETTLING_S = 1e-9


def tune_frequency(vtune, vdda):
    """A tuning curve whose slope grows with vtune and flattens outside 0.1 to 1.7 V, plus 200 MHz/V pushing."""
    level = np.clip(vtune, 0.1, 1.7)
    return 2.6e9 - 0.15e9 * level - 0.05e9 * level ** 2 + 0.2e9 * (vdda - VDD)


def step_start(index):
    return index * (HOLD_S + RAMP_S)


def tune_run(path, steps=TUNE_STEPS, lo_amplitudes=(0.25, 0.2), dead_vtune=None, stress_spike=None, offsets=None):
    """A tuning run through steps of (vtune, vdda); offsets adds a frequency offset to some steps by index."""
    points_tune, points_vdda = [], []
    for index, (vtune, vdda) in enumerate(steps):
        start = step_start(index)
        points_tune += [(start, vtune), (start + HOLD_S, vtune)]
        points_vdda += [(start, vdda), (start + HOLD_S, vdda)]
    time = uneven_grid(points_tune[-1][0])
    vtune = pwl(time, points_tune)
    vdda = pwl(time, points_vdda)
    starts = np.array([step_start(index) for index in range(len(steps))])
    step = np.searchsorted(starts, time, side="right") - 1
    frequency = tune_frequency(vtune, vdda) + SETTLING_HZ * np.exp(-(time - starts[step]) / SETTLING_S)
    for index, offset_hz in (offsets or {}).items():
        frequency[step == index] += offset_hz
    phase = 2 * np.pi * cycles(time, frequency)

    amplitude = 0.5 + 0.1 * vtune
    if dead_vtune is not None:
        amplitude = np.where(np.abs(vtune - dead_vtune) < 1e-3, 0.005, amplitude)
    tank = amplitude * np.sin(phase)
    scale = 1.0 + 0.1 * vtune
    lo_p = 0.9 + lo_amplitudes[0] * scale * np.sin(phase + 0.3)
    lo_n = 0.9 - lo_amplitudes[1] * scale * np.sin(phase + 0.3)

    tail = np.full(len(time), 0.4)
    for at_s, level in stress_spike or ():
        tail[np.searchsorted(time, at_s)] = level
    write_wrdata(path, time, [("xdut.vo_p", 0.9 + 0.5 * tank), ("xdut.vo_n", 0.9 - 0.5 * tank), ("vtune", vtune),
                              ("vdda", vdda), ("lo_p", lo_p), ("lo_n", lo_n), ("xdut.vtail", tail),
                              ("vts", vtune)])


def lo_dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / 100.0 / 1e-3)


class TuneTests(Folder):
    @classmethod
    def setUpClass(cls):
        # The plain run is written once and copied, since each run holds about 7,000 time points
        cls.plain = tempfile.TemporaryDirectory()
        tune_run(Path(cls.plain.name) / "tune.txt", stress_spike=[(step_start(6) + 5e-9, 1.37),
                                                                  (step_start(3) + 5e-9, 2.5)])

    @classmethod
    def tearDownClass(cls):
        cls.plain.cleanup()

    def tune(self, *extra, **run):
        if run:
            tune_run(self.folder / "tune.txt", **run)
        else:
            shutil.copyfile(Path(self.plain.name) / "tune.txt", self.folder / "tune.txt")
        return self.measure("tune", "tune.txt", "--diff", *TANK, *extra)

    def test_segments_found_from_the_data(self):
        tune_run(self.folder / "tune.txt")
        data = vco_measure.load_transient(self.folder / "tune.txt")
        segments = vco_measure.held_segments(data.scale, data.get("vtune"), data.get("vdda"))
        self.assertEqual([(round(s.vtune, 3), round(s.vdda, 3)) for s in segments], TUNE_STEPS)
        for index, segment in enumerate(segments):
            self.assertAlmostEqual(data.scale[segment.first], step_start(index), delta=MAX_STEP_S)
            self.assertAlmostEqual(data.scale[segment.last], step_start(index) + HOLD_S, delta=MAX_STEP_S)

    def test_known_tuning_curve(self):
        pairs = self.tune()
        self.assertEqual(
            [name for name, _ in pairs],
            ["f_min_ghz", "f_max_ghz", "f_mid_ghz", "kvco_mhz_per_v", "kvco_max_mhz_per_v", "pushing_mhz_per_v",
             "amp_v"],
        )
        found = dict(pairs)
        self.assertAlmostEqual(found["f_min_ghz"], 2.232, delta=1e-4)
        self.assertAlmostEqual(found["f_max_ghz"], 2.568, delta=1e-4)
        self.assertAlmostEqual(found["f_mid_ghz"], 2.4245, delta=1e-4)

        # Secant 0.2 to 1.6 V and the steepest step, 1.25 to 1.6 V
        self.assertAlmostEqual(found["kvco_mhz_per_v"], -240.0, delta=0.2)
        self.assertAlmostEqual(found["kvco_max_mhz_per_v"], 292.5, delta=0.5)
        self.assertAlmostEqual(found["pushing_mhz_per_v"], 200.0, delta=2.0)

        # Least amplitude at vtune = 0.2 V, not at the 0 V stress segment
        self.assertLessEqual(found["amp_v"], 0.52)
        self.assertGreater(found["amp_v"], 0.52 * 0.985)

    def test_weaker_lo_side_in_both_orders(self):
        for sides in ((0.25, 0.2), (0.2, 0.25)):
            with self.subTest(sides=sides):
                levels = values(self.tune("--lo", *LO, lo_amplitudes=sides), "lo_dbm")
                self.assertEqual(len(levels), 10)
                self.assertAlmostEqual(min(levels), lo_dbm(0.2 * 1.02), delta=0.02)
                self.assertAlmostEqual(max(levels), lo_dbm(0.25 * 1.16), delta=0.02)
                weaker = levels[1::2] if sides[1] < sides[0] else levels[0::2]
                self.assertAlmostEqual(min(weaker), min(levels))

    def test_stress_over_the_end_segments_only(self):
        pairs = self.tune("--pairs", "xdut.vo_p:vtune,0:xdut.vtail")
        self.assertEqual(values(pairs, "stress_v"), [1.37])

        # vo_p against vtune peaks at 0.9 + 0.34 V in the vtune = vdd segment
        pairs = self.tune("--pairs", "xdut.vo_p:vtune")
        self.assertLessEqual(values(pairs, "stress_v")[0], 1.24)
        self.assertGreater(values(pairs, "stress_v")[0], 1.23)

    def test_dead_segment_zeroes_the_range(self):
        pairs = self.tune(dead_vtune=1.25)
        found = dict(pairs)
        self.assertEqual(found["f_min_ghz"], 0.0)
        self.assertEqual(found["f_max_ghz"], 0.0)
        self.assertLess(found["amp_v"], 0.006)
        self.assertGreater(found["kvco_max_mhz_per_v"], 1000.0)

    def test_dead_end_segment_is_outside_the_range(self):
        found = dict(self.tune(dead_vtune=0.0))
        self.assertAlmostEqual(found["f_min_ghz"], 2.232, delta=1e-4)
        self.assertAlmostEqual(found["f_max_ghz"], 2.568, delta=1e-4)

    def test_no_held_segment_fails(self):
        time = uneven_grid(20e-9)
        tank = 0.3 * np.sin(2 * np.pi * 2.4e9 * time)
        write_wrdata(self.folder / "ramp.txt", time, [("xdut.vo_p", tank), ("xdut.vo_n", -tank),
                                                     ("vtune", time / 20e-9 * VDD), ("vdda", np.full(len(time), VDD))])
        self.assertFails("tune", "ramp.txt", "--diff", *TANK, message="held: none")

    def test_missing_segments_fail(self):
        tune_run(self.folder / "flat_supply.txt", steps=[(0.2, VDD), (0.9, VDD), (1.6, VDD)])
        self.assertFails("tune", "flat_supply.txt", "--diff", *TANK, message="two vdda values")

        tune_run(self.folder / "no_ends.txt", steps=[(0.2, VDD), (0.9, VDD), (1.6, VDD), (0.9, VDD), (0.9, VDD + 0.05)])
        self.assertEqual(len(self.measure("tune", "no_ends.txt", "--diff", *TANK)), 7)
        self.assertFails("tune", "no_ends.txt", "--diff", *TANK, "--pairs", "xdut.vo_p:0",
                         message="no segment at vtune = 0 or vtune = vdda")

        tune_run(self.folder / "no_middle.txt", steps=[(0.2, VDD), (1.6, VDD), (1.6, VDD - 0.05)])
        self.assertFails("tune", "no_middle.txt", "--diff", *TANK, message="no segment at vtune = 0.9")

        tune_run(self.folder / "one_level.txt", steps=[(0.0, VDD), (0.9, VDD), (0.9, VDD - 0.05)])
        self.assertFails("tune", "one_level.txt", "--diff", *TANK, message="held: 0 V, 0.9 V, 0.9 V")

    def test_pushing_from_adjacent_segments(self):
        # The first 0.9 V segment runs 10 MHz high, as a start-up would leave it
        steps = [(0.9, VDD), (0.2, VDD), (1.6, VDD), (0.9, VDD), (0.9, VDD - 0.05)]
        tune_run(self.folder / "history.txt", steps=steps, offsets={0: 10e6})
        found = dict(self.measure("tune", "history.txt", "--diff", *TANK))
        self.assertAlmostEqual(found["pushing_mhz_per_v"], 200.0, delta=2.0)
        self.assertAlmostEqual(found["f_mid_ghz"], 2.4245 + 0.005, delta=1e-4)

        found = dict(self.measure("tune", "history.txt", "--diff", *TANK, "--start-ns", "12"))
        self.assertAlmostEqual(found["f_mid_ghz"], 2.4245, delta=1e-4)
        self.assertAlmostEqual(found["pushing_mhz_per_v"], 200.0, delta=2.0)

    def test_segments_from_a_named_source(self):
        # A ripple of 20 mV at twice the tank frequency on the vtune node hides every segment, while its source holds
        path = self.folder / "ripple.txt"
        tune_run(path)
        data = vco_measure.load_transient(path)
        vectors = [(name, data.get(name)) for name in ("xdut.vo_p", "xdut.vo_n", "vdda", "vts")]
        ripple = data.get("vtune") + 0.01 * np.sin(2 * np.pi * 5e9 * data.scale)
        write_wrdata(path, data.scale, vectors + [("vtune", ripple)])
        self.assertFails("tune", "ripple.txt", "--diff", *TANK, message="--vtune")
        found = dict(self.measure("tune", "ripple.txt", "--diff", *TANK, "--vtune", "vts", "--pairs", "vtune:0"))
        self.assertAlmostEqual(found["f_min_ghz"], 2.232, delta=1e-4)
        self.assertAlmostEqual(found["kvco_mhz_per_v"], -240.0, delta=0.2)
        self.assertAlmostEqual(found["stress_v"], VDD + 0.01, delta=0.001)

    def test_bad_options_fail(self):
        shutil.copyfile(Path(self.plain.name) / "tune.txt", self.folder / "tune.txt")
        self.assertFails("tune", "tune.txt", "--diff", *TANK, "--pairs", "xdut.vo_p", message="a:b")
        self.assertFails("tune", "tune.txt", "--diff", *TANK, "--pairs", "xdut.vo_p:nowhere",
                         message="no vector nowhere")
        self.assertFails("tune", "tune.txt", "--diff", *TANK, "--lo", "lo_p", "lo_x", message="no vector lo_x")

    def test_ngspice_run(self):
        if shutil.which("ngspice") is None:
            raise AssertionError("ngspice is not on PATH")
        (self.folder / "tune.sp").write_text(TUNE_DECK)
        result = subprocess.run(["ngspice", "-b", "tune.sp"], cwd=self.folder, capture_output=True, text=True,
                                timeout=120)
        log = result.stdout + result.stderr
        self.assertFalse(result.returncode != 0 or "error" in log.lower(), log)
        found = dict(self.measure("tune", "tune.txt", "--diff", "a", "b", "--pairs", "a:0"))
        self.assertAlmostEqual(found["f_min_ghz"], 2.6 - 0.15 * 1.6, delta=1e-4)
        self.assertAlmostEqual(found["f_max_ghz"], 2.6 - 0.15 * 0.2, delta=1e-4)
        self.assertAlmostEqual(found["kvco_mhz_per_v"], -150.0, delta=0.2)
        self.assertAlmostEqual(found["kvco_max_mhz_per_v"], 150.0, delta=0.5)
        self.assertAlmostEqual(found["pushing_mhz_per_v"], 200.0, delta=2.0)
        self.assertAlmostEqual(found["amp_v"], 0.4, delta=0.006)
        self.assertAlmostEqual(found["stress_v"], 1.1, delta=0.003)


# A phase integrator drives two tank nodes, vtune steps from 0 to vdd, then vdda steps at vtune = 0.9 V
TUNE_DECK = """* tuning test: phase-integrating oscillator
vtune vtune 0 pwl(0 0 12n 0 12.3n 0.2 24n 0.2 24.3n 0.9 36n 0.9 36.3n 1.6 48n 1.6 48.3n 1.8 60n 1.8 60.3n 0.9)
vdda vdda 0 pwl(0 1.8 72n 1.8 72.3n 1.85 84n 1.85 84.3n 1.75)
bphase 0 phase i = 2.6 - 0.15 * v(vtune) + 0.2 * (v(vdda) - 1.8)
cphase phase 0 1n
ba a 0 v = 0.9 + 0.2 * sin(2 * pi * v(phase))
bb b 0 v = 0.9 - 0.2 * sin(2 * pi * v(phase))
.control
set num_threads=1
tran 20p 96n 0 20p
set wr_singlescale
set wr_vecnames
wrdata tune.txt v(a) v(b) v(vtune) v(vdda)
.endc
.end
"""


# Settling

EN_RISE_S = 20e-9
MODE_EDGE_S = 320e-9
EN_FALL_S = 600e-9
MODE_LOW_EDGE_S = 650e-9
EN_AGAIN_S = 700e-9
SETTLE_END_S = 900e-9
EDGE_S = 0.1e-9
LATENCY_NS = 5.0
OSC_HZ = 2.4e9
HIGH_V = 0.4
LOW_V = 0.2


def logic(time, rises, falls):
    points = [(0.0, 0.0)]
    for at_s, level in sorted([(t, VDD) for t in rises] + [(t, 0.0) for t in falls]):
        points += [(at_s - 0.5 * EDGE_S, VDD - level), (at_s + 0.5 * EDGE_S, level)]
    return pwl(time, points + [(time[-1], points[-1][1])])


def settle_envelope(time, tau_start, tau_mode, mode_edge_s=MODE_EDGE_S):
    rising = HIGH_V * (1 - np.exp(-np.maximum(time - EN_RISE_S, 0) / tau_start))
    at_edge = HIGH_V * (1 - math.exp(-(mode_edge_s - EN_RISE_S) / tau_start))
    falling = LOW_V + (at_edge - LOW_V) * np.exp(-np.maximum(time - mode_edge_s, 0) / tau_mode)
    envelope = np.where(time < mode_edge_s, rising, falling)
    return np.where((time < EN_RISE_S) | (time > EN_FALL_S), 0.0, envelope)


def settle_run(path, tau_start, tau_mode, mode_edge_s=MODE_EDGE_S, enable_rises=(EN_RISE_S, EN_AGAIN_S),
               mode_low_edge_s=MODE_LOW_EDGE_S):
    time = uneven_grid(SETTLE_END_S, seed=2)
    signal = settle_envelope(time, tau_start, tau_mode, mode_edge_s) * np.sin(2 * np.pi * OSC_HZ * time)

    # The oscillator stays dead after the second enable, with a 1 mV residue
    signal = np.where(time > EN_AGAIN_S, 1e-3 * np.sin(2 * np.pi * OSC_HZ * time), signal)
    enable = logic(time, enable_rises, [EN_FALL_S])
    mode = logic(time, [mode_edge_s], [mode_low_edge_s])
    write_wrdata(path, time, [("lo_p", 0.9 + 0.5 * signal), ("lo_n", 0.9 - 0.5 * signal), ("en_a", enable),
                              ("hi_a", mode)])


def start_crossing_ns(tau):
    """Time after enable at which 1 - exp(-t / tau) reaches 1 dB below its final value."""
    return -tau * math.log(1 - 10 ** (-1 / 20)) * 1e9


def fall_crossing_ns(tau):
    """Time after the mode edge at which the amplitude falls from HIGH_V to 1 dB above LOW_V."""
    bound = LOW_V * 10 ** (1 / 20)
    return tau * math.log((HIGH_V - LOW_V) / (bound - LOW_V)) * 1e9


class SettleTests(Folder):
    def settle(self, tau_start, tau_mode, *extra):
        settle_run(self.folder / "settle.txt", tau_start, tau_mode)
        return self.measure("settle", "settle.txt", "--diff", *LO, "--pin-latency-ns", str(LATENCY_NS), *extra)

    def test_known_envelopes_in_both_orders(self):
        for tau_start, tau_mode in ((15e-9, 6e-9), (6e-9, 15e-9)):
            with self.subTest(tau_start=tau_start, tau_mode=tau_mode):
                pairs = self.settle(tau_start, tau_mode)
                self.assertEqual([name for name, _ in pairs], ["settle_ns", "final_v"] * 3 + ["events"])
                self.assertEqual(values(pairs, "events"), [3.0])
                settle_ns = values(pairs, "settle_ns")
                self.assertAlmostEqual(settle_ns[0], start_crossing_ns(tau_start) + LATENCY_NS, delta=0.5)
                self.assertAlmostEqual(settle_ns[1], fall_crossing_ns(tau_mode) + LATENCY_NS, delta=0.5)

                # Dead after the second enable: the whole segment up to the end of the run
                self.assertAlmostEqual(settle_ns[2], (SETTLE_END_S - EN_AGAIN_S) * 1e9 + LATENCY_NS, delta=0.05)
                final_v = values(pairs, "final_v")
                self.assertAlmostEqual(final_v[0], HIGH_V, delta=0.004)
                self.assertAlmostEqual(final_v[1], LOW_V, delta=0.002)
                self.assertLess(final_v[2], 0.002)

    def test_floor_option(self):
        pairs = self.settle(15e-9, 6e-9, "--floor-v", "0.3")
        settle_ns = values(pairs, "settle_ns")
        self.assertAlmostEqual(settle_ns[0], start_crossing_ns(15e-9) + LATENCY_NS, delta=0.5)
        self.assertAlmostEqual(settle_ns[1], (EN_FALL_S - MODE_EDGE_S) * 1e9 + LATENCY_NS, delta=0.05)

    def test_settled_at_once(self):
        time = uneven_grid(300e-9, seed=4)
        signal = 0.3 * np.sin(2 * np.pi * OSC_HZ * time + 1.0)
        write_wrdata(self.folder / "settle.txt", time, [("lo_p", signal), ("lo_n", 0 * signal),
                                                       ("en_a", np.full(len(time), VDD)),
                                                       ("hi_a", logic(time, [100e-9], []))])
        pairs = self.measure("settle", "settle.txt", "--diff", *LO, "--pin-latency-ns", "2")
        self.assertEqual(values(pairs, "events"), [1.0])

        # Never out of the band: the middle of the first whole period after the edge, from the pin
        first_crossing_s = (241 - 1 / (2 * np.pi)) / OSC_HZ
        expected_ns = 2.0 + (first_crossing_s + 0.5 / OSC_HZ - 100e-9) * 1e9
        self.assertAlmostEqual(values(pairs, "settle_ns")[0], expected_ns, delta=0.01)

    def test_no_event_fails(self):
        time = uneven_grid(300e-9, seed=4)
        signal = 0.3 * np.sin(2 * np.pi * OSC_HZ * time)
        low = np.zeros(len(time))
        write_wrdata(self.folder / "settle.txt", time, [("lo_p", signal), ("lo_n", low), ("en_a", low),
                                                       ("hi_a", logic(time, [100e-9], []))])
        self.assertFails("settle", "settle.txt", "--diff", *LO, "--pin-latency-ns", "2", message="no event")

    def test_mode_falling_with_the_disable(self):
        # hi_a falls 2 ns before en_a, as lna_ctrl's two buffers may have it: no event
        settle_run(self.folder / "settle.txt", 15e-9, 6e-9)
        plain = self.measure("settle", "settle.txt", "--diff", *LO, "--pin-latency-ns", str(LATENCY_NS))
        settle_run(self.folder / "settle.txt", 15e-9, 6e-9, mode_low_edge_s=EN_FALL_S - 2e-9)
        early = self.measure("settle", "settle.txt", "--diff", *LO, "--pin-latency-ns", str(LATENCY_NS))
        self.assertEqual(early, plain)

    def test_mode_edge_before_the_guard_counts(self):
        # 10 ns before the disable the mode edge is an event, and its segment is too short
        settle_run(self.folder / "settle.txt", 15e-9, 6e-9, mode_low_edge_s=EN_FALL_S - 10e-9)
        self.assertFails("settle", "settle.txt", "--diff", *LO, "--pin-latency-ns", "2", message="shorter than 100")

    def test_short_segment_fails(self):
        settle_run(self.folder / "settle.txt", 15e-9, 6e-9, mode_edge_s=EN_RISE_S + 80e-9)
        self.assertFails("settle", "settle.txt", "--diff", *LO, "--pin-latency-ns", "2", message="shorter than 100")


# Top level

TOP_END_S = 300e-9
TOP_HZ = 2.45e9
TOP_TAU_S = 12e-9


def top_run(path, rdy_rises=(), rdy_falls=(), amplitude=0.3, rdy_glitch=False):
    time = uneven_grid(TOP_END_S, seed=5)
    signal = amplitude * (1 - np.exp(-time / TOP_TAU_S)) * np.sin(2 * np.pi * TOP_HZ * time + 0.5)
    ready = logic(time, rdy_rises, rdy_falls)
    if rdy_glitch:
        ready = ready + 0.02 * np.exp(-((time - 50e-9) / 1e-9) ** 2)
    write_wrdata(path, time, [("xdut.vo_p", 0.9 + 0.5 * signal), ("xdut.vo_n", 0.9 - 0.5 * signal), ("rdy", ready)])


TOP_SETTLE_NS = start_crossing_ns(TOP_TAU_S)


class TopTests(Folder):
    def top(self, expect=("2.4", "2.5"), **run):
        top_run(self.folder / "top.txt", **run)
        found = self.measure("top", "top.txt", "--diff", *TANK, "--expect-ghz", *expect)
        self.assertEqual([name for name, _ in found], ["f_ghz", "osc_in_band", "rdy_rises", "rdy_after_settle_ns"])
        return dict(found)

    def test_rdy_once_after_settling(self):
        found = self.top(rdy_rises=[80e-9])
        self.assertAlmostEqual(found["f_ghz"], 2.45, delta=1e-4)
        self.assertEqual(found["osc_in_band"], 1.0)
        self.assertEqual(found["rdy_rises"], 1.0)
        self.assertAlmostEqual(found["rdy_after_settle_ns"], 80.0 - TOP_SETTLE_NS, delta=0.5)

    def test_rdy_twice(self):
        found = self.top(rdy_rises=[15e-9, 80e-9], rdy_falls=[16e-9])
        self.assertEqual(found["rdy_rises"], 2.0)
        self.assertAlmostEqual(found["rdy_after_settle_ns"], 80.0 - TOP_SETTLE_NS, delta=0.5)

    def test_rdy_before_settling(self):
        found = self.top(rdy_rises=[10e-9])
        self.assertAlmostEqual(found["rdy_after_settle_ns"], 10.0 - TOP_SETTLE_NS, delta=0.5)

    def test_rdy_never(self):
        found = self.top(rdy_glitch=True)
        self.assertEqual(found["rdy_rises"], 0.0)
        self.assertEqual(found["rdy_after_settle_ns"], -1e6)
        self.assertEqual(found["osc_in_band"], 1.0)

    def test_out_of_band_or_weak(self):
        found = self.top(expect=("2.46", "2.6"), rdy_rises=[80e-9])
        self.assertEqual(found["osc_in_band"], 0.0)
        found = self.top(expect=("2.3", "2.44"), rdy_rises=[80e-9])
        self.assertEqual(found["osc_in_band"], 0.0)
        found = self.top(rdy_rises=[80e-9], amplitude=0.04)
        self.assertEqual(found["osc_in_band"], 0.0)
        self.assertEqual(found["rdy_after_settle_ns"], -1e6)


# Bad inputs

class BadInputTests(Folder):
    COMMANDS = {
        "tune": ("--diff", *TANK),
        "settle": ("--diff", *TANK, "--pin-latency-ns", "2"),
        "top": ("--diff", *TANK, "--expect-ghz", "2.4", "2.5"),
    }

    def test_bad_files_fail(self):
        cases = [
            ("missing.txt", "missing"),
            (CASES / "vco_header_only.txt", "header only"),
            (CASES / "vco_garbled.txt", "not a number"),
        ]
        for command, options in self.COMMANDS.items():
            for name, message in cases:
                with self.subTest(command=command, name=str(name)):
                    self.assertFails(command, str(name), *options, message=message)

    def test_missing_vector_fails(self):
        for command, vector in (("tune", "vtune"), ("settle", "en_a"), ("top", "rdy")):
            with self.subTest(command=command):
                self.assertFails(command, str(CASES / "vco_no_control.txt"), *self.COMMANDS[command],
                                 message=f"no vector {vector}")
        self.assertFails("tune", str(CASES / "vco_no_control.txt"), "--diff", "xdut.vo_p", "xdut.vo_x",
                         message="no vector xdut.vo_x")

    def test_relative_path_needs_run_folder(self):
        shutil.copyfile(CASES / "vco_no_control.txt", self.folder / "run.txt")
        result = run_cli("top", "run.txt", *self.COMMANDS["top"])
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("missing", result.stderr)
        self.assertFails("top", "run.txt", *self.COMMANDS["top"], message="no vector rdy")

    def test_command_line_status(self):
        top_run(self.folder / "top.txt", rdy_rises=[80e-9])
        arguments = ("top", "top.txt", "--diff", *TANK, "--expect-ghz", "2.4", "2.5")
        result = run_command(*arguments, folder=self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(dict(figures(result))["osc_in_band"], 1.0)

        result = run_command(*arguments)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertIn("vco_measure: ", result.stderr)

        result = run_command("top", "top.txt", "--diff", *TANK, folder=self.folder)
        self.assertEqual(result.returncode, 2)
        self.assertEqual(result.stdout, "")


# Frequency in windows

WINDOW_END_S = 200e-9
WINDOW_CHANGE_S = 100e-9
FAST = (2.52e9, 0.35)
SLOW = (2.31e9, 0.15)
EARLY = "early:60:90"
LATE = "late:150:190"


def window_run(path, first, second):
    """A tone of (frequency, amplitude) first, then second from WINDOW_CHANGE_S on, with a continuous phase."""
    time = uneven_grid(WINDOW_END_S, seed=6)
    later = time >= WINDOW_CHANGE_S
    frequency = np.where(later, second[0], first[0])
    amplitude = np.where(later, second[1], first[1])
    signal = amplitude * np.sin(2 * np.pi * cycles(time, frequency) + 0.7)
    write_wrdata(path, time, [("xdut.vo_p", 0.9 + 0.5 * signal), ("xdut.vo_n", 0.9 - 0.5 * signal)])


class WindowTests(Folder):
    def window(self, *windows):
        return self.measure("window", "window.txt", "--diff", *TANK, "--at", *windows)

    def assertTone(self, found, name, tone):
        frequency_hz, amplitude_v = tone
        self.assertAlmostEqual(found[f"f_{name}_ghz"], frequency_hz * 1e-9, delta=1e-4)

        # The mean over periods reads at most 1.2% low at 20 points a period
        self.assertLessEqual(found[f"amp_{name}_v"], amplitude_v * (1 + 1e-9))
        self.assertGreater(found[f"amp_{name}_v"], amplitude_v * 0.988)

    def test_two_windows_in_both_orders(self):
        for first, second in ((FAST, SLOW), (SLOW, FAST)):
            window_run(self.folder / "window.txt", first, second)
            for windows in ((EARLY, LATE), (LATE, EARLY)):
                with self.subTest(first=first, windows=windows):
                    pairs = self.window(*windows)
                    names = [window.split(":")[0] for window in windows]
                    self.assertEqual([name for name, _ in pairs],
                                     [figure for name in names for figure in (f"f_{name}_ghz", f"amp_{name}_v")])
                    found = dict(pairs)
                    self.assertTone(found, "early", first)
                    self.assertTone(found, "late", second)

    def test_dead_window_reads_zero(self):
        window_run(self.folder / "window.txt", FAST, (SLOW[0], 0.005))
        found = dict(self.window(EARLY, LATE))
        self.assertTone(found, "early", FAST)
        self.assertEqual(found["f_late_ghz"], 0.0)
        self.assertLessEqual(found["amp_late_v"], 0.005 * (1 + 1e-9))
        self.assertGreater(found["amp_late_v"], 0.005 * 0.988)

        # Under five whole periods reads 0 GHz as well, and keeps its amplitude
        found = dict(self.window("short:60:61.5"))
        self.assertEqual(found["f_short_ghz"], 0.0)
        self.assertAlmostEqual(found["amp_short_v"], FAST[1], delta=0.01)

    def test_window_outside_the_run_fails(self):
        window_run(self.folder / "window.txt", FAST, SLOW)
        for window in ("late:150:250", "start:-5:30", "late:190:150", "late:150:150", "late:nan:190"):
            with self.subTest(window=window):
                self.assertFails("window", "window.txt", "--diff", *TANK, "--at", EARLY, window,
                                 message="is not inside the run")

    def test_malformed_window_fails(self):
        window_run(self.folder / "window.txt", FAST, SLOW)
        for window in ("late:150", "late:150:190:200", "Late:150:190", "late:150ns:190", ":150:190", "9:150:190",
                       "late 150 190"):
            with self.subTest(window=window):
                self.assertFails("window", "window.txt", "--diff", *TANK, "--at", EARLY, window,
                                 message="is not NAME:START_NS:STOP_NS")

    def test_repeated_name_fails(self):
        window_run(self.folder / "window.txt", FAST, SLOW)
        self.assertFails("window", "window.txt", "--diff", *TANK, "--at", "late:60:90", LATE,
                         message="two windows share a name")

    def test_bad_files_fail(self):
        cases = [
            ("missing.txt", "missing"),
            (CASES / "vco_header_only.txt", "header only"),
            (CASES / "vco_garbled.txt", "not a number"),
        ]
        for name, message in cases:
            with self.subTest(name=str(name)):
                self.assertFails("window", str(name), "--diff", *TANK, "--at", "early:0:0.05", message=message)
        self.assertFails("window", str(CASES / "vco_no_control.txt"), "--diff", "xdut.vo_p", "xdut.vo_x", "--at",
                         "early:0:0.05", message="no vector xdut.vo_x")


# Windows of a held burst

def burst_window(path, start_s, frequency, amplitude, current_a, vtail_v, lo_v=None, duration_s=100e-9):
    """One window as the burst decks write it: a differential tone, the LO sides, the supply branch and vtail."""
    time = start_s + uneven_grid(duration_s, seed=int(start_s * 1e9) + 7)
    phase = 2 * np.pi * frequency * (time - start_s)
    signal = amplitude * np.sin(phase)
    lo = amplitude / 2 if lo_v is None else lo_v
    write_wrdata(path, time, [
        ("lo_p", lo * np.sin(phase)), ("lo_n", -0.9 * lo * np.sin(phase)),
        ("vo_p", 0.6 + 0.5 * signal), ("vo_n", 0.6 - 0.5 * signal),
        ("vtail", vtail_v + 1e-3 * np.sin(2 * phase)),
        ("idda", -current_a + 1e-4 * np.sin(2 * phase)),
    ])


BURST = ("--diff", "vo_p", "vo_n", "--lo", "lo_p", "lo_n", "--current", "idda", "--held", "vtail")


class BurstTests(Folder):
    def burst(self, prefix="window"):
        return self.measure("burst", prefix, *BURST)

    def test_shifts_from_the_first_window_in_both_orders(self):
        early = (1e-6, 2.40e9, 0.8, 2.0e-3, 0.600)
        late = (49.9e-6, 2.41e9, 0.7, 2.1e-3, 0.590)
        for first, second in ((early, late), (late, early)):
            with self.subTest(first=first[0]):
                burst_window(self.folder / "window0", *first)
                burst_window(self.folder / "window1", *second)
                found = self.burst()
                self.assertAlmostEqual(values(found, "current_ma")[0], 2.0, delta=1e-4)
                self.assertAlmostEqual(values(found, "current_ma")[1], 2.1, delta=1e-4)
                self.assertEqual(values(found, "current_shift_pct")[0], 0.0)
                self.assertAlmostEqual(values(found, "current_shift_pct")[1], 5.0, delta=0.01)
                self.assertAlmostEqual(values(found, "f_shift_mhz")[1], 10.0, delta=0.5)
                self.assertAlmostEqual(values(found, "vtail_shift_mv")[1], -10.0, delta=0.01)
                self.assertAlmostEqual(dict(found)["vtail_drift_mv_per_us"], -10.0 / 48.9, delta=1e-3)
                self.assertAlmostEqual(dict(found)["burst_us"], 50.0, delta=0.01)
                self.assertEqual(dict(found)["windows"], 2.0)

    def test_lo_levels_each_side(self):
        burst_window(self.folder / "window0", 1e-6, 2.4e9, 0.8, 2e-3, 0.6, lo_v=0.1)
        burst_window(self.folder / "window1", 6e-6, 2.4e9, 0.8, 2e-3, 0.6, lo_v=0.05)
        levels = values(self.burst(), "lo_dbm")

        # 0.1 V peak into 50 ohm is 100 uW, -10 dBm, and lo_n carries 0.9 of lo_p
        expected = [-10.0, -10.0 + 20 * math.log10(0.9), -16.0206, -16.0206 + 20 * math.log10(0.9)]
        for level, value in zip(levels, expected):
            self.assertAlmostEqual(level, value, delta=0.05)
        shifts = values(self.burst(), "lo_shift_db")
        for shift, value in zip(shifts, [0.0, 0.0, -6.0206, -6.0206]):
            self.assertAlmostEqual(shift, value, delta=0.05)

    def test_dead_window_reads_zero(self):
        burst_window(self.folder / "window0", 1e-6, 2.4e9, 0.8, 2e-3, 0.6)
        burst_window(self.folder / "window1", 6e-6, 2.4e9, 0.005, 0.5e-3, 0.9)
        found = self.burst()
        self.assertEqual(values(found, "f_ghz")[1], 0.0)
        self.assertEqual(values(found, "lo_dbm")[2:], [vco_measure.lna_measure.DB_FLOOR] * 2)
        self.assertAlmostEqual(values(found, "current_shift_pct")[1], -75.0, delta=0.01)

    def test_bad_window_sets_fail(self):
        burst_window(self.folder / "window0", 1e-6, 2.4e9, 0.8, 2e-3, 0.6)
        self.assertFails("burst", "window", *BURST, message="two windows or more, 1 given")
        burst_window(self.folder / "window2", 6e-6, 2.4e9, 0.8, 2e-3, 0.6)
        self.assertFails("burst", "window", *BURST, message="not numbered from 0 without a gap")
        os.remove(self.folder / "window2")
        burst_window(self.folder / "window1", 1.05e-6, 2.4e9, 0.8, 2e-3, 0.6)
        self.assertFails("burst", "window", *BURST, message="overlap")
        self.assertFails("burst", "nothere/window", *BURST, message="no folder")

    def test_current_of_the_wrong_sign_fails(self):
        burst_window(self.folder / "window0", 1e-6, 2.4e9, 0.8, -2e-3, 0.6)
        burst_window(self.folder / "window1", 6e-6, 2.4e9, 0.8, -2e-3, 0.6)
        self.assertFails("burst", "window", *BURST, message="not a positive supply current")

    def test_garbled_or_short_window_fails(self):
        burst_window(self.folder / "window0", 1e-6, 2.4e9, 0.8, 2e-3, 0.6)
        shutil.copy(CASES / "vco_garbled.txt", self.folder / "window1")
        self.assertFails("burst", "window", *BURST, message="not a number")
        shutil.copy(CASES / "vco_header_only.txt", self.folder / "window1")
        self.assertFails("burst", "window", *BURST, message="header only")
        burst_window(self.folder / "window1", 6e-6, 2.4e9, 0.8, 2e-3, 0.6)
        self.assertFails("burst", "window", "--diff", "vo_p", "vo_n", "--lo", "lo_p", "lo_n", "--current", "ida",
                         "--held", "vtail", message="no vector ida")


if __name__ == "__main__":
    unittest.main()
