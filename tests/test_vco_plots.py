"""Tests of scripts/vco_plots.py on synthetic run folders."""

import importlib.util
import io
import os
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tests"))
from test_vco_measure import cycles, pwl, settle_envelope, settle_run, uneven_grid, write_wrdata  # noqa: E402

HAVE_MATPLOTLIB = importlib.util.find_spec("matplotlib") is not None
if HAVE_MATPLOTLIB:
    specification = importlib.util.spec_from_file_location("vco_plots", ROOT / "scripts" / "vco_plots.py")
    vco_plots = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(vco_plots)

VDD = 1.8
STARTUP_S = 160e-9
HOLD_S = 12e-9
RAMP_S = 0.3e-9
SLOPE_HZ_PER_V = -200e6
AMPLITUDE_V = 0.4

# (vtune, vdda, frequency offset): a start-up hold that runs past 150 ns, the stress ends at 0 V
# and vdda, a second pass at 0.9 V 20 MHz low and the pushing segment at the lowered vdda
STEPS = [(0.9, VDD, 300e6), (0.0, VDD, 0.0), (0.2, VDD, 0.0), (0.55, VDD, 0.0), (0.9, VDD, 0.0), (1.25, VDD, 0.0),
         (1.6, VDD, 0.0), (VDD, VDD, 0.0), (0.9, VDD, -20e6), (0.9, VDD - 0.05, 100e6)]
LEVELS = [0.2, 0.55, 0.9, 1.25, 1.6]


def base_hz(mode, corner):
    return 2.62e9 + 40e6 * vco_plots.CORNERS.index(corner) + (120e6 if mode == "low" else 0.0)


def expected_hz(mode, corner, level):
    frequency = base_hz(mode, corner) + SLOPE_HZ_PER_V * level
    return frequency - 10e6 if level == 0.9 else frequency


def tune_wave(path, base, dead_vtune=None):
    starts, points_tune, points_vdda = [], [], []
    start = 0.0
    for index, (vtune, vdda, _) in enumerate(STEPS):
        hold = STARTUP_S if index == 0 else HOLD_S
        starts.append(start)
        points_tune += [(start, vtune), (start + hold, vtune)]
        points_vdda += [(start, vdda), (start + hold, vdda)]
        start += hold + RAMP_S
    time = uneven_grid(points_tune[-1][0])
    vtune = pwl(time, points_tune)
    vdda = pwl(time, points_vdda)
    step = np.searchsorted(starts, time, side="right") - 1
    offsets = np.array([offset for _, _, offset in STEPS])
    frequency = base + SLOPE_HZ_PER_V * vtune + offsets[step]
    amplitude = np.full(len(time), AMPLITUDE_V)
    if dead_vtune is not None:
        amplitude[np.abs(vtune - dead_vtune) < 1e-3] = 0.005
    tank = amplitude * np.sin(2 * np.pi * cycles(time, frequency))
    path.parent.mkdir(parents=True, exist_ok=True)
    write_wrdata(path, time, [("xdut.vo_p", 0.9 + 0.5 * tank), ("xdut.vo_n", 0.9 - 0.5 * tank), ("vtune", vtune),
                              ("vdda", vdda)])


def make_runs(folder):
    for mode in vco_plots.MODES:
        for corner in vco_plots.CORNERS:
            tune_wave(folder / "spec" / f"tune_{mode}" / corner / "tune.txt", base_hz(mode, corner))
    settle = folder / "spec" / "settle" / "tt" / "settle.txt"
    settle.parent.mkdir(parents=True)
    settle_run(settle, 15e-9, 6e-9)


def run_main(*arguments):
    stdout, stderr = io.StringIO(), io.StringIO()
    with redirect_stdout(stdout), redirect_stderr(stderr):
        code = vco_plots.main([str(argument) for argument in arguments])
    return code, stdout.getvalue(), stderr.getvalue()


@unittest.skipUnless(HAVE_MATPLOTLIB, "Matplotlib is not installed, so scripts/vco_plots.py cannot be tested")
class VcoPlotTests(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        # Eight tuning runs and a settling run, written once and copied where a test breaks one
        cls.shared = tempfile.TemporaryDirectory()
        cls.runs = Path(cls.shared.name) / "runs"
        make_runs(cls.runs)

    @classmethod
    def tearDownClass(cls):
        cls.shared.cleanup()

    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = Path(self.scratch.name)

    def tearDown(self):
        self.scratch.cleanup()

    def broken_runs(self):
        runs = self.folder / "runs"
        shutil.copytree(self.runs, runs)
        return runs

    def assertFailsWithoutPlots(self, runs, message):
        out = self.folder / "plots"
        code, _, stderr = run_main("--runs", runs, "--out", out)
        self.assertEqual(code, 1)
        self.assertIn(message, stderr)
        self.assertFalse(out.exists() and any(out.iterdir()), "a plot was written")

    def test_plotted_points_are_the_known_frequencies(self):
        with redirect_stdout(io.StringIO()):
            figure = vco_plots.draw_tuning(vco_plots.load_tuning(str(self.runs)))
        curves = {line.get_label(): line.get_xydata() for line in figure.axes[0].get_lines()
                  if not line.get_label().startswith("_")}
        vco_plots.plt.close(figure)
        self.assertEqual(len(curves), 8)
        for mode in vco_plots.MODES:
            for corner in vco_plots.CORNERS:
                with self.subTest(mode=mode, corner=corner):
                    points = curves[f"{corner} {mode}"]
                    np.testing.assert_allclose(points[:, 0], LEVELS, atol=1e-3)
                    known = [expected_hz(mode, corner, level) / 1e9 for level in LEVELS]
                    np.testing.assert_allclose(points[:, 1], known, atol=1e-3)

    def test_dead_level_is_left_off_the_curve(self):
        path = self.folder / "tune.txt"
        tune_wave(path, 2.6e9, dead_vtune=1.25)
        points = vco_plots.tuning_points(str(path))
        self.assertEqual([point.vtune for point in points if not point.alive], [1.25])
        with redirect_stdout(io.StringIO()) as printed:
            figure = vco_plots.draw_tuning({("high", "tt"): points})
        curve = figure.axes[0].get_lines()[0].get_xydata()
        vco_plots.plt.close(figure)
        np.testing.assert_allclose(curve[:, 0], [0.2, 0.55, 0.9, 1.6], atol=1e-3)
        self.assertIn("dead at 1.25 V", printed.getvalue())

    def test_settling_envelope_and_pins(self):
        path = self.runs / "spec" / "settle" / "tt" / "settle.txt"
        run = vco_plots.Settling(str(path))
        np.testing.assert_allclose(run.events, [20e-9, 320e-9, 700e-9], atol=0.1e-9)
        self.assertEqual(run.labels, ["enable into low", "change to high", "enable into low"])

        # Envelope of the known amplitude, at most 1.2% low at 20 points a period
        middle = run.envelope.middle
        known = settle_envelope(middle, 15e-9, 6e-9)
        live = known > 0.1
        ratio = run.envelope.amplitude[live] / known[live]
        self.assertGreater(ratio.min(), 0.97)
        self.assertLessEqual(ratio.max(), 1.01)

        with redirect_stdout(io.StringIO()):
            figure = vco_plots.draw_settle(run)
        pins = sorted(line.get_xdata()[0] for line in figure.axes[0].get_lines() if line.get_linestyle() == ":")
        vco_plots.plt.close(figure)
        np.testing.assert_allclose(pins, [20 - 65, 320 - 65, 700 - 65], atol=0.1)

    def test_both_plots_written(self):
        out = self.folder / "plots"
        code, stdout, stderr = run_main("--runs", self.runs, "--out", out)
        self.assertEqual(code, 0, stderr)
        for name in ("vco_tuning.png", "vco_settle_tt.png"):
            self.assertGreater((out / name).stat().st_size, 10_000, name)
        self.assertEqual(stdout.count("vco_tuning "), 8)
        self.assertEqual(stdout.count("vco_settle_tt: "), 3)

    def test_missing_file_fails(self):
        runs = self.broken_runs()
        (runs / "spec" / "settle" / "tt" / "settle.txt").unlink()
        self.assertFailsWithoutPlots(runs, "missing")

        shutil.rmtree(runs / "spec" / "tune_low" / "ff_cold")
        self.assertFailsWithoutPlots(runs, "no tune_low run at ff_cold")
        self.assertFailsWithoutPlots(self.folder / "nowhere", "no such run folder")

    def test_garbled_file_fails(self):
        runs = self.broken_runs()
        cases = [
            ("tune_high/ss_hot/tune.txt", "vco_garbled.txt", "not a number"),
            ("tune_low/tt/tune.txt", "vco_no_control.txt", "no vector vtune"),
            ("settle/tt/settle.txt", "vco_header_only.txt", "header only"),
            ("settle/tt/settle.txt", "vco_no_control.txt", "no vector lo_p"),
        ]
        for target, case, message in cases:
            with self.subTest(target=target, case=case):
                shutil.copyfile(CASES / case, runs / "spec" / target)
                self.assertFailsWithoutPlots(runs, message)
                shutil.copyfile(self.runs / "spec" / target, runs / "spec" / target)


if __name__ == "__main__":
    unittest.main()
