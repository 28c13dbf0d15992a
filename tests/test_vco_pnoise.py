"""Known-answer tests of benches/vco_pnoise.py."""

import importlib.util
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODULE_PATH = ROOT / "benches" / "vco_pnoise.py"
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("vco_pnoise", MODULE_PATH)
vco_pnoise = importlib.util.module_from_spec(specification)
specification.loader.exec_module(vco_pnoise)
MeasureError = vco_pnoise.MeasureError

BOLTZMANN = 1.380649e-23
KELVIN = 300.0
OFFSET_RAD = 2.0 * math.pi * 1e6
TWO_PI = 2.0 * math.pi

# Synthetic VCO: an ideal tank whose node ISFs are +-cos(phase) / 2
FREQ = 2.45e9
PERIOD = 1.0 / FREQ
AMP = 0.9
INDUCTANCE = 5e-9
SERIES_OHM = 13.962634
SAMPLE = 12.5e-12
TAIL_REST = 0.55
TAIL_MEAN = 2.0 * math.pi * 4e8        # 400 MHz/V, the mean of the vtail ISF
TAIL_SECOND = 1.5e9                    # its second harmonic, rad per volt-second
ARTIFACT = 5e-4                        # phase shift of every injection, whatever its sign
BIAS_DENSITY = 2e-8
PAIR = [("gm_n1", 0), ("gm_p1", 0), ("gm_n2", 1), ("gm_p2", 1)]
PAIR_GM = {"gm_n1": 5e-3, "gm_p1": 3e-3, "gm_n2": 5e-3, "gm_p2": 3e-3}
TAIL = [("gm_tl", "gds_tl"), ("gm_tr", "gds_tr")]
TAIL_GM, TAIL_GDS = 6e-3, 1e-3


def write_table(path, names, columns):
    """Write a file as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    table = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15s}" for name in names) + "\n")
        for row in table:
            handle.write(" " + " ".join(f"{value: .12e}" for value in row) + " \n")


def waveform(time, phase, amp=AMP):
    """Tank nodes around 0.6 V carrying a differential amp * sin(phase)."""
    differential = amp * np.sin(phase)
    return 0.6 + differential / 2.0, 0.6 - differential / 2.0


def node_charge_swing(freq=FREQ):
    return 2.0 / ((TWO_PI * freq) ** 2 * INDUCTANCE) * AMP / 2.0


def lc_record(time, injections, capacitance=1e-12, amp=0.5, freq=FREQ):
    """An ideal LC node, A sin(omega t), with charges (moment, coulomb) added to its capacitor."""
    omega = TWO_PI * freq
    signal = np.empty_like(time)
    start, voltage, rate = 0.0, 0.0, amp
    for moment, charge in [*injections, (math.inf, 0.0)]:
        inside = (time >= start) & (time < moment)
        elapsed = time[inside] - start
        signal[inside] = voltage * np.cos(omega * elapsed) + rate * np.sin(omega * elapsed)
        if math.isinf(moment):
            break
        elapsed = moment - start
        voltage, rate = (voltage * math.cos(omega * elapsed) + rate * math.sin(omega * elapsed) + charge / capacitance,
                         -voltage * math.sin(omega * elapsed) + rate * math.cos(omega * elapsed))
        start = moment
    return signal


class PhaseNoise(unittest.TestCase):

    def grid(self):
        return np.arange(vco_pnoise.GRID) * TWO_PI / vco_pnoise.GRID

    def test_white_noise_through_sinusoidal_isf(self):
        rms, density, q_max = 0.4, 1e-22, 1e-12
        isf = math.sqrt(2.0) * rms * np.cos(self.grid() + 0.7)
        expected = rms ** 2 * density / (2.0 * q_max ** 2 * OFFSET_RAD ** 2)
        found = vco_pnoise.phase_noise(isf, density, q_max)
        self.assertAlmostEqual(10.0 * math.log10(found / expected), 0.0, delta=0.01)

    def test_isf_from_scattered_samples(self):
        rms, density, q_max = 0.4, 1e-22, 1e-12
        phases = (np.arange(32) + 0.3 * np.sin(np.arange(32))) * TWO_PI / 32
        samples = 0.1 + math.sqrt(2.0) * rms * np.cos(phases + 0.7) + 0.2 * np.sin(2.0 * phases)
        expected = (0.1 ** 2 + rms ** 2 + 0.2 ** 2 / 2.0) * density / (2.0 * q_max ** 2 * OFFSET_RAD ** 2)
        found = vco_pnoise.phase_noise(vco_pnoise.fourier_fit(phases, samples), density, q_max)
        self.assertAlmostEqual(10.0 * math.log10(found / expected), 0.0, delta=0.01)

    def test_fit_leaves_out_alternating_part(self):
        phases = np.arange(32) * TWO_PI / 32
        smooth = 0.5 * np.cos(phases) - 0.2 * np.sin(3.0 * phases)
        fitted = vco_pnoise.fourier_fit(phases, smooth + 0.3 * (-1.0) ** np.arange(32), grid=32)
        np.testing.assert_allclose(fitted, smooth, atol=1e-9)

    def test_ideal_tank_equals_leeson(self):
        omega = TWO_PI * FREQ
        differential_capacitance = 1.0 / (omega ** 2 * INDUCTANCE)
        rp = 420.0
        q_max = 2.0 * differential_capacitance * AMP / 2.0
        tank = vco_pnoise.phase_noise(np.cos(self.grid()), 4.0 * BOLTZMANN * KELVIN / rp, q_max)
        leeson = vco_pnoise.leeson(KELVIN, AMP, rp, FREQ, rp * omega * differential_capacitance)
        self.assertAlmostEqual(10.0 * math.log10(tank / leeson), 0.0, delta=0.01)

    def test_noise_where_the_isf_is_zero(self):
        first_half = self.grid() < math.pi
        isf = np.where(first_half, 1.0, 0.0)
        density = 1e-22
        whole = vco_pnoise.phase_noise(isf, density, 1e-12)
        self.assertLess(vco_pnoise.phase_noise(isf, np.where(first_half, 0.0, density), 1e-12), 1e-9 * whole)
        self.assertAlmostEqual(vco_pnoise.phase_noise(isf, np.where(first_half, density, 0.0), 1e-12) / whole, 1.0,
                               places=12)
        self.assertAlmostEqual(whole / (0.5 * density / (2.0 * 1e-24 * OFFSET_RAD ** 2)), 1.0, places=12)

    def test_negative_density_fails(self):
        with self.assertRaises(MeasureError):
            vco_pnoise.phase_noise(np.ones(8), -np.ones(8), 1e-12)


class PhaseSteps(unittest.TestCase):

    def test_known_jumps(self):
        gap = vco_pnoise.GAP_PERIODS
        moments = 10e-9 + np.arange(12) * (gap + 0.37) * PERIOD
        jumps = 1e-3 * np.array([3, -2, 5, 1, -4, 2, 0.5, -1, 3, -3, 2, 1])
        rng = np.random.default_rng(1)
        time = np.cumsum(rng.uniform(0.6, 1.4, 40000) * SAMPLE)
        time = time[time < moments[-1] + (gap + 1) * PERIOD]
        drift = 1e-5 * TWO_PI * FREQ * time ** 2 / (2.0 * time[-1])
        jumped = sum(jump * (time >= moment) for moment, jump in zip(moments, jumps))
        phase = TWO_PI * FREQ * time + 0.4 + drift + jumped
        result = vco_pnoise.phase_steps(time, AMP * np.sin(phase), moments, PERIOD)
        np.testing.assert_allclose(result["steps"], jumps, atol=2e-5)
        expected = (TWO_PI * FREQ * moments + 0.4 + 1e-5 * TWO_PI * FREQ * moments ** 2 / (2.0 * time[-1])
                    + np.concatenate([[0.0], np.cumsum(jumps)[:-1]])) % TWO_PI
        np.testing.assert_allclose(np.angle(np.exp(1j * (result["phases"] - expected))), 0.0, atol=1e-4)

    def test_charge_at_rising_crossing_advances(self):
        # A positive charge on the capacitor as its voltage rises through zero lifts the waveform ahead of
        # itself, so the next crossings come earlier: the phase advances and the ISF there is +1. At the
        # falling crossing the same charge holds the voltage up, which retards it: -1.
        capacitance, amp = 1e-12, 0.5
        charge = 1e-3 * capacitance * amp
        first = 12 * PERIOD
        moments = first + np.arange(16) * (vco_pnoise.GAP_PERIODS + 1.0 / 16.0) * PERIOD
        time = np.arange(0.0, moments[-1] + 9 * PERIOD, SAMPLE)
        signal = lc_record(time, [(moment, charge) for moment in moments], capacitance, amp)
        result = vco_pnoise.phase_steps(time, signal, moments, PERIOD)
        isf = capacitance * amp * result["steps"] / charge
        np.testing.assert_allclose(isf, np.cos(result["phases"]), atol=5e-3)
        rising = np.argmin(np.abs(np.angle(np.exp(1j * result["phases"]))))
        falling = np.argmin(np.abs(result["phases"] - math.pi))
        self.assertGreater(isf[rising], 0.99)
        self.assertLess(isf[falling], -0.99)

    def test_record_too_short_fails(self):
        moments = 10e-9 + np.arange(4) * (vco_pnoise.GAP_PERIODS + 0.25) * PERIOD
        time = np.arange(0.0, moments[-1] + 2 * PERIOD, SAMPLE)
        with self.assertRaises(MeasureError):
            vco_pnoise.phase_steps(time, np.sin(TWO_PI * FREQ * time), moments, PERIOD)

    def test_dead_oscillation_fails(self):
        moments = 10e-9 + np.arange(8) * (vco_pnoise.GAP_PERIODS + 0.25) * PERIOD
        time = np.arange(0.0, moments[-1] + 9 * PERIOD, SAMPLE)
        envelope = np.where(time < 20e-9, 1.0, 0.0)
        with self.assertRaises(MeasureError):
            vco_pnoise.phase_steps(time, envelope * np.sin(TWO_PI * FREQ * time), moments, PERIOD)


class Schedule(unittest.TestCase):

    def test_pulses_carry_the_amounts(self):
        events = vco_pnoise.schedule(PERIOD, 1e-12)
        for node in vco_pnoise.NODES:
            with self.subTest(node=node):
                points = np.array([[float(value) for value in point.split()]
                                   for point in vco_pnoise.triangles(events, node)])
                areas = [np.trapezoid(points[index:index + 3, 1], points[index:index + 3, 0])
                         for index in range(0, len(points), 3)]
                amounts = [amount for _, where, amount in events if where == node]
                self.assertEqual(len(amounts), vco_pnoise.PHASES)
                np.testing.assert_allclose(areas, amounts, rtol=1e-5)
                np.testing.assert_array_equal(np.sign(amounts), np.resize([1.0, -1.0], len(amounts)))

    def test_phases_step_by_a_32nd(self):
        events = vco_pnoise.schedule(PERIOD, 1e-12)
        for node in vco_pnoise.NODES:
            moments = np.array([moment for moment, where, _ in events if where == node])
            cycles = np.sort((moments - moments[0]) / PERIOD % 1.0)
            np.testing.assert_allclose(cycles, np.arange(32) / 32.0, atol=1e-9)

    def test_trapezoidal_tank_frequency(self):
        # The trapezoidal rule turns an LC tank by 2 atan(omega h / 2) per step
        step = 15e-12
        period = TWO_PI * step / (2.0 * math.atan(TWO_PI * FREQ * step / 2.0))
        self.assertGreater(period, PERIOD * 1.003)
        self.assertAlmostEqual(vco_pnoise.tank_frequency(period, step) / FREQ, 1.0, delta=1e-12)


class Netlist(unittest.TestCase):

    def test_core_devices(self):
        pair, tail = vco_pnoise.core_devices((ROOT / "blocks" / "vco_core.spice").read_text())
        self.assertEqual(sorted(side for _, side in pair), [0, 0, 1, 1])
        for name, side in pair:
            self.assertRegex(name, r"^@m\.xcore\.x\w+\.msky130_fd_pr__[np]fet_01v8_lvt\[gm\]$")
        self.assertEqual(len(tail), 2)
        self.assertTrue(all(gm.endswith("[gm]") and gds.endswith("[gds]") for gm, gds in tail))

    def test_drain_and_source_either_way(self):
        text = """.subckt vco_core vo_p vo_n vtune vtail vdda vss
x1 vss vo_n vo_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
x2 vo_n vo_p vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
x3 vt vtail vdda vdda sky130_fd_pr__pfet_01v8
+ w=1 l=0.5
.ends vco_core
"""
        pair, tail = vco_pnoise.core_devices(text)
        self.assertEqual(pair, [("@m.xcore.x1.msky130_fd_pr__nfet_01v8_lvt[gm]", 0),
                                ("@m.xcore.x2.msky130_fd_pr__nfet_01v8_lvt[gm]", 1)])
        self.assertEqual(tail, [("@m.xcore.x3.msky130_fd_pr__pfet_01v8[gm]",
                                 "@m.xcore.x3.msky130_fd_pr__pfet_01v8[gds]")])

    def test_decks_wired_as_vco_analog(self):
        for template in ("vco_pnoise.sp", "vco_pnoise_noise.sp"):
            vco_pnoise.check_wiring(template)

    def test_rewired_deck_fails(self):
        folder = Path(tempfile.mkdtemp(prefix="vco_pnoise_deck_"))
        self.addCleanup(shutil.rmtree, folder, True)
        text = (ROOT / "benches" / "vco_pnoise.sp").read_text().replace("coil l={vco_tank_l}", "coil l=4n")
        (folder / "vco_pnoise.sp").write_text(text)
        with self.assertRaisesRegex(vco_pnoise.BenchError, "xlt"):
            vco_pnoise.check_wiring(str(folder / "vco_pnoise.sp"))

    def test_missing_core_fails(self):
        with self.assertRaises(vco_pnoise.BenchError):
            vco_pnoise.core_devices(".subckt vco_bias a b\n.ends vco_bias\n")
        with self.assertRaises(vco_pnoise.BenchError):
            vco_pnoise.core_devices(".subckt vco_core vo_p vo_n vtune vtail vdda vss\n.ends vco_core\n")


class SyntheticRun(unittest.TestCase):
    """A run folder written as the decks would leave it, for an ideal tank with known ISFs."""

    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp(prefix="vco_pnoise_"))
        cls.write_reference(cls.folder)
        cls.reference = vco_pnoise.plan(str(cls.folder), "high", PAIR, TAIL)
        cls.write_injection(cls.folder, cls.reference)
        write_table(cls.folder / "noise_high.txt", ["frequency", "onoise_spectrum"], [[1e6], [BIAS_DENSITY]])

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    @staticmethod
    def write_reference(folder):
        time = np.arange(0.0, vco_pnoise.SETTLE_S + vco_pnoise.REFERENCE_S, SAMPLE)
        vo_p, vo_n = waveform(time, TWO_PI * FREQ * time)
        names = ["time", "v(vo_p)", "v(vo_n)", "v(vtail_core)"]
        columns = [time, vo_p, vo_n, np.full_like(time, TAIL_REST)]
        for name, _ in PAIR:
            names.append(name)
            columns.append(np.full_like(time, PAIR_GM[name]))
        for gm, gds in TAIL:
            names += [gm, gds]
            columns += [np.full_like(time, TAIL_GM), np.full_like(time, TAIL_GDS)]
        write_table(folder / "reference_high.txt", names, columns)
        (folder / "reference_high.log").write_text(f"held = 5.5e-01\n@l.xlt.lcoil[inductance] = {INDUCTANCE:.10e}\n"
                                                    f"@r.xlt.rloss[resistance] = {SERIES_OHM:.10e}\n")

    @staticmethod
    def write_injection(folder, reference, died_at=None):
        time = np.arange(0.0, reference["stop"], SAMPLE)
        q_max = node_charge_swing()
        steps = np.zeros_like(time)
        for (start, _), level in zip(reference["windows"], (-1.0, 1.0)):
            begin = start - (vco_pnoise.PLATEAU_S - vco_pnoise.MEASURE_S)
            steps += level * vco_pnoise.TAIL_STEP_V * ((time >= begin) & (time < begin + vco_pnoise.PLATEAU_S))
        pulses = np.zeros_like(time)
        for moment, node, amount in reference["events"]:
            if node == "vtail":
                shape = np.clip(1.0 - np.abs(time - moment) / vco_pnoise.PULSE_S, 0.0, None)
                pulses += amount / vco_pnoise.PULSE_S * shape

        # Phase: the free-running part, the vtail steps through TAIL_MEAN, then each injection's jump
        phase = TWO_PI * FREQ * time + TAIL_MEAN * np.concatenate(
            [[0.0], np.cumsum((steps[1:] + steps[:-1]) / 2.0 * np.diff(time))])
        for moment, node, amount in reference["events"]:
            at = np.searchsorted(time, moment)
            angle = phase[at - 1] + TWO_PI * FREQ * (moment - time[at - 1])
            if node == "vtail":
                jump = (TAIL_MEAN + TAIL_SECOND * math.cos(2.0 * angle)) * amount
            else:
                jump = (0.5 if node == "vo_p" else -0.5) * math.cos(angle) * amount / q_max
            phase[time >= moment] += jump + ARTIFACT
        amp = AMP if died_at is None else AMP * np.exp(-np.clip(time - died_at, 0.0, None) / 1e-9)
        vo_p, vo_n = waveform(time, phase, amp)
        write_table(folder / "injection_high.txt", ["time", "v(vo_p)", "v(vo_n)", "v(vtail_core)"],
                    [time, vo_p, vo_n, TAIL_REST + steps + pulses])

    def copy(self):
        folder = Path(tempfile.mkdtemp(prefix="vco_pnoise_case_"))
        self.addCleanup(shutil.rmtree, folder, True)
        for path in self.folder.iterdir():
            shutil.copy(path, folder / path.name)
        return folder

    def measure(self, folder):
        density = vco_pnoise.noise_density(str(folder), "high")
        return vco_pnoise.measure(str(folder), "high", PAIR, TAIL, KELVIN, density, step=0)

    def test_known_figures(self):
        result = self.measure(self.copy())
        omega = TWO_PI * FREQ
        q_max = node_charge_swing()
        rp = SERIES_OHM * (1.0 + (omega * INDUCTANCE / SERIES_OHM) ** 2)
        denominator = 2.0 * q_max ** 2 * OFFSET_RAD ** 2
        expected = {
            "tank": 0.5 * 4.0 * BOLTZMANN * KELVIN / rp / denominator,
            "pair": sum(4.0 * BOLTZMANN * KELVIN * gm / 8.0 for gm in PAIR_GM.values()) / denominator,
            "tail": (TAIL_MEAN ** 2 + TAIL_SECOND ** 2 / 2.0) * 4.0 * BOLTZMANN * KELVIN * (TAIL_GM + TAIL_GDS)
                    / (2.0 * TAIL_GM ** 2) / (2.0 * OFFSET_RAD ** 2),
            "bias": (TAIL_MEAN / TWO_PI) ** 2 * BIAS_DENSITY ** 2 / (2.0 * 1e12),
        }
        for part, value in expected.items():
            with self.subTest(part=part):
                self.assertAlmostEqual(10.0 * math.log10(result[part] / value), 0.0, delta=0.05)
        self.assertAlmostEqual(result["total"] / sum(expected.values()), 1.0, delta=0.012)
        self.assertAlmostEqual(result["f0"] / FREQ, 1.0, delta=1e-6)
        self.assertAlmostEqual(result["amp"] / AMP, 1.0, delta=1e-4)
        self.assertAlmostEqual(result["kvtail"] / (TAIL_MEAN / TWO_PI), 1.0, delta=0.01)

    def test_missing_injection_file_fails(self):
        folder = self.copy()
        (folder / "injection_high.txt").unlink()
        with self.assertRaises(MeasureError):
            self.measure(folder)

    def test_header_only_and_garbled_files_fail(self):
        for case in ("vco_pnoise_header_only.txt", "vco_pnoise_garbled.txt"):
            for target in ("injection_high.txt", "reference_high.txt"):
                with self.subTest(case=case, target=target):
                    folder = self.copy()
                    shutil.copy(CASES / case, folder / target)
                    with self.assertRaises(MeasureError):
                        self.measure(folder)

    def test_noise_file_header_only_fails(self):
        folder = self.copy()
        shutil.copy(CASES / "vco_pnoise_noise_header_only.txt", folder / "noise_high.txt")
        with self.assertRaises(MeasureError):
            vco_pnoise.noise_density(str(folder), "high")

    def test_too_few_injections_fail(self):
        data = vco_pnoise.lna_measure.read_wrdata(str(self.folder / "injection_high.txt"))
        events = [event for event in self.reference["events"] if event[1] != "vo_n"]
        events += [event for event in self.reference["events"] if event[1] == "vo_n"][:-1]
        with self.assertRaises(MeasureError):
            vco_pnoise.isf_by_node(data, sorted(events), self.reference["period"])

    def test_record_cut_short_fails(self):
        folder = self.copy()
        lines = (folder / "injection_high.txt").read_text().splitlines()
        (folder / "injection_high.txt").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
        with self.assertRaises(MeasureError):
            self.measure(folder)

    def test_dead_oscillation_fails(self):
        folder = self.copy()
        self.write_injection(folder, self.reference, died_at=150e-9)
        with self.assertRaises(MeasureError):
            self.measure(folder)


class CommandLine(unittest.TestCase):

    def run_bench(self, environment):
        return subprocess.run([sys.executable, str(MODULE_PATH)], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=60)

    def test_missing_header_fails_without_figures(self):
        folder = tempfile.mkdtemp(prefix="vco_pnoise_cli_")
        self.addCleanup(shutil.rmtree, folder, True)
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        environment.update(SIGNOFF_DIR=folder, SIGNOFF_TEMP="27", SIGNOFF_HEADER=os.path.join(folder, "none.spice"),
                           SIGNOFF_NETLIST=str(ROOT / "blocks" / "vco_core.spice"))
        result = self.run_bench(environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotRegex(result.stdout, r"(?m)^\w+ = ")
        self.assertIn("SIGNOFF_HEADER", result.stderr)

    def test_no_run_folder_fails(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        result = self.run_bench(environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
