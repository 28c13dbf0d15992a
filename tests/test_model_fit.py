"""Tests of the model's fitting code: curves with a known answer, and inputs that must fail."""

import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import fit  # noqa: E402
import run_model  # noqa: E402

FREQ = fit.lna_measure.SPOT_HZ
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def stepped_sweep(drive, curve, step_periods=16, samples_per_period=200):
    """A waveform of len(drive) steps, each a tone of amplitude drive[k] through the memoryless curve."""
    period = 1.0 / FREQ
    total = len(drive) * step_periods * samples_per_period
    time = np.arange(total + 1) * period / samples_per_period
    step = np.minimum((time / (step_periods * period)).astype(int), len(drive) - 1)
    return time, curve(np.asarray(drive)[step] * np.sin(2.0 * np.pi * FREQ * time))


class OddCurve(unittest.TestCase):

    def test_known_gain_and_intercept(self):
        # y = 4 x - 30 x^3 has IIP3 amplitude sqrt(4/3 * 4/30) = 0.4216 V
        drive = 1e-3 * 10.0 ** (np.arange(16) * 3.0 / 20.0)
        time, signal = stepped_sweep(drive, lambda x: 4.0 * x - 30.0 * x ** 3)
        response = fit.step_fundamentals(time, signal, FREQ, 16, 16, 8)
        a1, a3, a5, top = fit.fit_odd_curve(drive, response)
        self.assertAlmostEqual(a1, 4.0, delta=0.01)
        self.assertAlmostEqual(a3 / a1, -7.5, delta=0.3)
        iip3 = fit.iip3_amplitude(a1, a3)
        self.assertAlmostEqual(20 * math.log10(iip3 / 0.42164), 0.0, delta=0.2)
        self.assertLessEqual(top, drive[-1])

    def test_twice_the_cubic_moves_the_intercept_by_3_db(self):
        drive = 1e-3 * 10.0 ** (np.arange(16) * 3.0 / 20.0)
        intercepts = []
        for cubic in (30.0, 60.0):
            time, signal = stepped_sweep(drive, lambda x, c=cubic: 4.0 * x - c * x ** 3)
            response = fit.step_fundamentals(time, signal, FREQ, 16, 16, 8)
            a1, a3, _, _ = fit.fit_odd_curve(drive, response)
            intercepts.append(fit.dbm_of_amplitude(fit.iip3_amplitude(a1, a3)))
        self.assertAlmostEqual(intercepts[0] - intercepts[1], 3.01, delta=0.2)

    def test_expansion_keeps_its_sign(self):
        drive = 1e-3 * 10.0 ** (np.arange(12) * 3.0 / 20.0)
        time, signal = stepped_sweep(drive, lambda x: 2.0 * x + 5.0 * x ** 3)
        response = fit.step_fundamentals(time, signal, FREQ, 16, 12, 8)
        _, a3, _, _ = fit.fit_odd_curve(drive, response)
        self.assertGreater(a3, 0)

    def test_dbm_round_trip(self):
        self.assertAlmostEqual(fit.dbm_of_amplitude(fit.amplitude_of_dbm(-17.0)), -17.0, places=9)
        self.assertAlmostEqual(fit.dbm_of_amplitude(0.316228), 0.0, delta=0.001)

    def test_short_or_garbled_sweeps_fail(self):
        with self.assertRaises(fit.FitError):
            fit.fit_odd_curve([1e-3, 2e-3, 3e-3], [1e-3, 2e-3, 3e-3])
        with self.assertRaises(fit.FitError):
            fit.fit_odd_curve([1e-3, 2e-3, 3e-3, 4e-3], [1e-3, float("nan"), 3e-3, 4e-3])
        with self.assertRaises(fit.FitError):
            fit.fit_odd_curve([4e-3, 3e-3, 2e-3, 1e-3], [4e-3, 3e-3, 2e-3, 1e-3])
        with self.assertRaises(fit.FitError):
            fit.fit_odd_curve([1e-3, 2e-3, 3e-3, 4e-3], [-1e-3, -2e-3, -3e-3, -4e-3])
        time = np.linspace(0.0, 10e-9, 1000)
        with self.assertRaises(fit.FitError):
            fit.step_fundamentals(time, np.zeros_like(time), FREQ, 16, 16, 8)
        with self.assertRaises(fit.FitError):
            fit.iip3_amplitude(1.0, 0.0)


class Settling(unittest.TestCase):

    def response(self, dead, tau, start, final):
        time = np.linspace(0.0, 400e-9, 8001)
        event = 50e-9
        elapsed = np.maximum(time - event - dead, 0.0)
        return time, event, final + (start - final) * np.exp(-elapsed / tau)

    def test_known_rise_and_fall(self):
        for start, final in ((0.0, 3.2e-3), (3.2e-3, 1.3e-3)):
            time, event, value = self.response(12e-9, 8e-9, start, final)
            dead, tau, _, settled = fit.first_order_settling(time, value, event, 400e-9)
            self.assertAlmostEqual(dead * 1e9, 12.0, delta=0.3)
            self.assertAlmostEqual(tau * 1e9, 8.0, delta=0.2)
            self.assertAlmostEqual(settled, final, delta=1e-6)

    def test_twice_the_time_constant_reads_twice(self):
        taus = []
        for tau in (5e-9, 10e-9):
            time, event, value = self.response(0.0, tau, 0.0, 1.0)
            taus.append(fit.first_order_settling(time, value, event, 400e-9)[1])
        self.assertAlmostEqual(taus[1] / taus[0], 2.0, delta=0.05)

    def test_flat_or_unsettled_fails(self):
        time = np.linspace(0.0, 400e-9, 801)
        with self.assertRaises(fit.FitError):
            fit.first_order_settling(time, np.ones_like(time), 50e-9, 400e-9)
        ramp = time / 400e-9
        with self.assertRaises(fit.FitError):
            fit.first_order_settling(time, ramp, 50e-9, 400e-9)


class ModelInputs(unittest.TestCase):

    def test_missing_ac_file_fails(self):
        with self.assertRaises(fit.MeasureError):
            fit.ac_point(os.path.join(CASES, "no_such_file.txt"), ["d"])

    def test_garbled_ac_file_fails(self):
        with self.assertRaises(fit.MeasureError):
            fit.ac_point(os.path.join(CASES, "sp_garbled.txt"), ["d"])

    def test_ac_file_off_the_carrier_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "ac.txt")
            with open(path, "w", encoding="utf-8") as handle:
                handle.write(" frequency v(d) v(d)\n 2.5e9 1.0 0.5\n")
            with self.assertRaises(fit.FitError):
                fit.ac_point(path, ["d"])

    def test_analog_parts_need_every_coil(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "lna_analog.spice")
            with open(path, "w", encoding="utf-8") as handle:
                handle.write("xlg rf_in in coil l=3.9n\nxls s vss coil l=0.9n\nxld vdda d coil l=7.5n\n")
            with self.assertRaises(fit.FitError):
                run_model.analog_parts(path)

    def test_coil_value_is_read_in_nh(self):
        self.assertAlmostEqual(run_model.coil_henry("xlg rf_in in coil l=3.9n"), 3.9e-9)
        with self.assertRaises(fit.FitError):
            run_model.coil_henry("xlg rf_in in coil l=3.9u")


if __name__ == "__main__":
    unittest.main()
