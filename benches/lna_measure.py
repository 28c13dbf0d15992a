#!/usr/bin/env python3
"""LNA bench figures (S-parameters, noise figure, settling, two-tone IIP3) from the decks' wrdata files."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys

# Keep OpenBLAS to one thread. Runs share the machine, and these matrices are too small to gain from more.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0

BAND_LOW_HZ = 2.4e9
BAND_HIGH_HZ = 2.5e9
SPOT_HZ = 2.4e9

SETTLE_BAND_DB = 1.0
FINAL_WINDOW_S = 50e-9
FINAL_GAP_LIMIT_DB = 0.3
SAMPLES_PER_PERIOD = 64

# A perfect match or a dead port has |S| = 0, and -inf is no figure.
DB_FLOOR = -300.0

# A unilateral two-port has no feedback path, so K is unbounded. We print 1e9 with the
# sign of K's numerator, so a port with |S| > 1 still reads as unstable.
K_UNBOUNDED = 1e9

# Grid values are printed to 9 digits, so a sweep that starts at 2.4 GHz may read a hair off.
GRID_TOLERANCE = 1e-6


class MeasureError(Exception):
    pass


def run_path(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not os.path.isabs(name):
        return os.path.join(folder, name)
    return name


def plain_name(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def db20(magnitude):
    magnitude = np.asarray(magnitude, dtype=float)
    with np.errstate(divide="ignore"):
        level = 20.0 * np.log10(magnitude)
    return np.maximum(level, DB_FLOOR)


# wrdata reader

class WrData:
    def __init__(self, path, scale_name, scale, vectors):
        self.path = path
        self.scale_name = scale_name
        self.scale = scale
        self.vectors = vectors

    def get(self, name, complex_expected=False):
        key = plain_name(name)
        if key not in self.vectors:
            known = ", ".join(sorted(self.vectors)) or "none"
            raise MeasureError(f"{self.path}: no vector {name} (found: {known})")
        values = self.vectors[key]
        if complex_expected and not np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: {name} is real, expected a complex vector (re and im columns)")
        if not complex_expected and np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: {name} is complex, expected a real vector")
        return values


def read_wrdata(path):
    """Read a wrdata file written with wr_vecnames (one header line) and with or without wr_singlescale."""
    path = run_path(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path, encoding="utf-8", errors="replace") as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, start=1)]
    lines = [(number, tokens) for number, tokens in lines if tokens]
    if not lines:
        raise MeasureError(f"{path}: empty")

    header = lines[0][1]
    if is_number(header[0]):
        raise MeasureError(f"{path}: no header line (the deck must 'set wr_vecnames' before wrdata)")

    rows = []
    for number, tokens in lines[1:]:
        if len(tokens) != len(header):
            raise MeasureError(f"{path}:{number}: {len(tokens)} columns, header has {len(header)}")
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(tokens)!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: non-finite value in {' '.join(tokens)!r}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: header only, no data")
    table = np.array(rows)

    # Column grouping
    # Without wr_singlescale the scale is repeated before every vector. A complex vector
    # takes two columns under the same name (re, im), a real one takes one.
    names = [plain_name(name) for name in header]
    scale_name = names[0]
    scale = table[:, 0]
    vectors = {}
    column = 1
    while column < len(names):
        name = names[column]
        if name == scale_name:
            if not np.allclose(table[:, column], scale, rtol=1e-12, atol=0.0):
                raise MeasureError(f"{path}: repeated {scale_name} column {column + 1} differs from the first")
            column += 1
            continue
        if name in vectors:
            raise MeasureError(f"{path}: vector {name} written twice")
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1
    return WrData(path, scale_name, scale, vectors)


def strictly_increasing(data):
    if len(data.scale) > 1 and not np.all(np.diff(data.scale) > 0):
        raise MeasureError(f"{data.path}: {data.scale_name} is not strictly increasing (two sweeps in one file?)")


def require_span(data, low, high):
    first, last = data.scale[0], data.scale[-1]
    if first > low * (1 + GRID_TOLERANCE) or last < high * (1 - GRID_TOLERANCE):
        wanted = f"{low:.6g}" if low == high else f"{low:.6g} to {high:.6g}"
        raise MeasureError(f"{data.path}: {data.scale_name} from {first:.6g} to {last:.6g} does not cover {wanted}")


def value_at(scale, values, point):
    point = min(max(point, scale[0]), scale[-1])
    return float(np.interp(point, scale, values))


def band_max(scale, values, low, high):
    low = max(low, scale[0])
    high = min(high, scale[-1])
    inside = values[(scale >= low) & (scale <= high)]
    edges = [value_at(scale, values, low), value_at(scale, values, high)]
    return float(max(np.max(inside, initial=-np.inf), *edges))


# S-parameters

def stability(s11, s21, s12, s22):
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    numerator = 1.0 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2
    rollett = np.where(numerator >= 0, K_UNBOUNDED, -K_UNBOUNDED)
    np.divide(numerator, 2.0 * loop, out=rollett, where=loop > 0)
    return rollett, np.abs(delta)


def measure_sp(path):
    data = read_wrdata(path)
    strictly_increasing(data)
    require_span(data, BAND_LOW_HZ, BAND_HIGH_HZ)
    freq = data.scale
    s11 = data.get("s_1_1", complex_expected=True)
    s21 = data.get("s_2_1", complex_expected=True)
    s12 = data.get("s_1_2", complex_expected=True)
    s22 = data.get("s_2_2", complex_expected=True)

    rollett, delta = stability(s11, s21, s12, s22)
    return {
        "s21_db": value_at(freq, db20(np.abs(s21)), SPOT_HZ),
        "s11_max_db": band_max(freq, db20(np.abs(s11)), BAND_LOW_HZ, BAND_HIGH_HZ),
        "k_min": float(np.min(rollett)),
        "delta_max": float(np.max(delta)),
        "s22_max_db": band_max(freq, db20(np.abs(s22)), BAND_LOW_HZ, BAND_HIGH_HZ),
    }


# Noise figure

def bench_temperature(temp_c):
    if temp_c is None:
        text = os.environ.get("SIGNOFF_TEMP")
        if text is None:
            raise MeasureError("no bench temperature (give --temp-c or set SIGNOFF_TEMP)")
        try:
            temp_c = float(text)
        except ValueError:
            raise MeasureError(f"SIGNOFF_TEMP={text!r} is not a number") from None
    kelvin = temp_c + 273.15
    if not math.isfinite(kelvin) or kelvin <= 0:
        raise MeasureError(f"bench temperature {temp_c} C is not physical")
    return kelvin


def noise_figure_db(inoise_density, kelvin, source_ohm):
    source_noise = 4.0 * BOLTZMANN * kelvin * source_ohm
    reference_noise = 4.0 * BOLTZMANN * T0_KELVIN * source_ohm
    factor = 1.0 + (inoise_density ** 2 - source_noise) / reference_noise
    if not factor > 0:
        raise MeasureError(f"noise factor {factor:.6g} is not positive (input noise below the source's own)")
    return 10.0 * math.log10(factor)


def measure_noise(path, temp_c=None, source_ohm=50.0):
    kelvin = bench_temperature(temp_c)
    if not source_ohm > 0:
        raise MeasureError(f"source resistance {source_ohm} ohm is not positive")
    data = read_wrdata(path)
    strictly_increasing(data)
    require_span(data, SPOT_HZ, SPOT_HZ)
    density = data.get("inoise_spectrum")
    if np.any(density < 0):
        raise MeasureError(f"{data.path}: negative inoise_spectrum")

    # Interpolate power, not amplitude
    power = value_at(data.scale, density ** 2, SPOT_HZ)
    return {"nf_db": noise_figure_db(math.sqrt(power), kelvin, source_ohm)}


# Settling

class Segment:
    def __init__(self, mode, edge, end, static_db):
        self.mode = mode
        self.edge = edge
        self.end = end
        self.static_db = static_db


def read_segments(path):
    path = run_path(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    segments = []
    with open(path, encoding="utf-8", errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            tokens = line.split()
            if not tokens:
                continue
            if len(tokens) != 4:
                raise MeasureError(f"{path}:{number}: expected 'MODE EDGE_S END_S STATIC_S21_DB', got {line.strip()!r}")
            mode = tokens[0].lower()
            if mode not in ("high", "low"):
                raise MeasureError(f"{path}:{number}: mode {tokens[0]!r} is neither high nor low")
            try:
                edge, end, static_db = (float(token) for token in tokens[1:])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in (edge, end, static_db)):
                raise MeasureError(f"{path}:{number}: non-finite value in {line.strip()!r}")
            if end - edge <= FINAL_WINDOW_S:
                raise MeasureError(
                    f"{path}:{number}: segment from {edge:.6g} to {end:.6g} s is not longer than the 50 ns final window"
                )
            segments.append(Segment(mode, edge, end, static_db))
    if not segments:
        raise MeasureError(f"{path}: no segments")
    return segments


def fundamental_amplitude(time, signal, freq, start, count):
    """Amplitude of the tone in each of count whole periods from start.

    Each period is resampled uniformly and fitted with an offset, a ramp and the tone,
    so a bias node drifting through the period does not leak into the fundamental.
    """
    period = 1.0 / freq
    phase = 2.0 * np.pi * (np.arange(SAMPLES_PER_PERIOD) + 0.5) / SAMPLES_PER_PERIOD
    basis = np.column_stack([np.ones_like(phase), phase - np.pi, np.cos(phase), np.sin(phase)])
    solver = np.linalg.pinv(basis)

    grid = start + (np.arange(count)[:, None] + phase[None, :] / (2.0 * np.pi)) * period
    samples = np.interp(grid.ravel(), time, signal).reshape(count, SAMPLES_PER_PERIOD)
    coefficients = samples @ solver.T
    return np.hypot(coefficients[:, 2], coefficients[:, 3])


def gain_envelope(time, source, output, freq):
    """One gain value in dB per whole RF period, stamped at the end of its period."""
    period = 1.0 / freq
    count = int(math.floor((time[-1] - time[0]) / period * (1 + 1e-12)))
    if count < 1:
        raise MeasureError(f"transient of {time[-1] - time[0]:.6g} s is shorter than one RF period")
    start = time[0]
    source_amplitude = fundamental_amplitude(time, source, freq, start, count)
    output_amplitude = fundamental_amplitude(time, output, freq, start, count)
    stamps = start + (np.arange(count) + 1) * period
    return stamps, source_amplitude, output_amplitude


def in_segment(stamps, segment, period):
    tolerance = period * 1e-6
    return (stamps > segment.edge + tolerance) & (stamps <= segment.end + tolerance)


def settle_segment(stamps, gain, segment, period, high_min_db, low_min_db):
    inside = in_segment(stamps, segment, period)
    final = inside & (stamps - period >= segment.end - FINAL_WINDOW_S - period * 1e-6)
    if not np.any(final):
        raise MeasureError(f"segment from {segment.edge:.6g} s holds no whole RF period in its last 50 ns")

    outside = inside & (np.abs(gain - segment.static_db) > SETTLE_BAND_DB)
    settle_s = stamps[outside][-1] - segment.edge if np.any(outside) else 0.0

    final_db = float(np.mean(gain[final]))
    gap_db = final_db - segment.static_db
    limit_db = high_min_db if segment.mode == "high" else low_min_db

    # Dead or unsettled mode
    # A flat envelope at the wrong gain never leaves its own band, so a segment that
    # ends away from its static gain, or below its mode's limit, counts as never settled.
    if abs(gap_db) > FINAL_GAP_LIMIT_DB or final_db < limit_db:
        settle_s = segment.end - segment.edge
    return settle_s, final_db, gap_db


def measure_settle(path, segments_path, freq=SPOT_HZ, source="src", output="out", high_min_db=10.0, low_min_db=3.0):
    if not freq > 0:
        raise MeasureError(f"tone frequency {freq} Hz is not positive")
    segments = read_segments(segments_path)
    data = read_wrdata(path)
    time = data.scale
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError(f"{data.path}: {data.scale_name} is not increasing")
    source_wave = data.get(source)
    output_wave = data.get(output)

    period = 1.0 / freq
    for segment in segments:
        if segment.edge < time[0] or segment.end > time[-1] + period * 1e-6:
            raise MeasureError(
                f"{data.path}: segment {segment.edge:.6g} to {segment.end:.6g} s lies outside the transient "
                f"({time[0]:.6g} to {time[-1]:.6g} s)"
            )

    stamps, source_amplitude, output_amplitude = gain_envelope(time, source_wave, output_wave, freq)

    # A missing tone is a broken bench, not a low gain
    used = np.zeros(len(stamps), dtype=bool)
    for segment in segments:
        used |= in_segment(stamps, segment, period)
    weakest = np.min(source_amplitude[used])
    if not weakest > 1e-6 * np.max(source_amplitude):
        raise MeasureError(f"{data.path}: no tone at {source} in some RF period of a segment")

    gain = 20.0 * np.log10(np.maximum(output_amplitude, 1e-300) / (0.5 * source_amplitude))
    gain = np.maximum(gain, DB_FLOOR)

    results = []
    for segment in segments:
        settle_s, final_db, gap_db = settle_segment(stamps, gain, segment, period, high_min_db, low_min_db)
        results.append(("settle_ns", settle_s * 1e9))
        results.append(("gain_high_db" if segment.mode == "high" else "gain_low_db", final_db))
        results.append(("final_gap_db", gap_db))
    return results


# Two-tone intermodulation

TONE_LOW_HZ = 2.400e9
TONE_HIGH_HZ = 2.410e9
TWO_TONE_START_S = 100e-9
TWO_TONE_STOP_S = 300e-9
TWO_TONE_MAX_STEP_S = 5e-12
SLOPE_LOW = 2.7
SLOPE_HIGH = 3.3
TONE_BALANCE_DB = 0.2
LEVEL_SPREAD_DB = 1.0

# A window edge or step printed to 9 digits may read a hair off its nominal value.
TIME_TOLERANCE = 1e-6


def whole_cycles(frequency, window):
    cycles = frequency * window
    return abs(cycles - round(cycles)) <= 1e-4 and round(cycles) >= 1


def check_window(low_hz, high_hz, start, stop):
    if not (low_hz > 0 and high_hz > low_hz):
        raise MeasureError(f"tones at {low_hz:.6g} and {high_hz:.6g} Hz: need two distinct positive tones")
    window = stop - start
    spacing = high_hz - low_hz
    if not window * spacing >= 1.0 - 1e-4:
        raise MeasureError(f"window of {window:.6g} s is shorter than one period of the {spacing:.6g} Hz spacing")
    for frequency in (low_hz, high_hz, spacing):
        if not whole_cycles(frequency, window):
            raise MeasureError(
                f"window of {window:.6g} s holds {frequency * window:.6g} periods of {frequency:.6g} Hz, "
                f"not a whole number"
            )


def spectral_lines(time, signal, frequencies, start, stop):
    """Peak amplitudes of the given lines over [start, stop], a trapezoidal Fourier integral of the samples."""
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    x = np.concatenate([[np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]])
    weights = np.zeros_like(t)
    steps = np.diff(t)
    weights[:-1] += 0.5 * steps
    weights[1:] += 0.5 * steps
    window = stop - start
    return np.array([2.0 / window * abs(np.sum(weights * x * np.exp(-2j * np.pi * f * t))) for f in frequencies])


def dbm_of_peak(amplitude, ohm):
    return 10.0 * math.log10(amplitude ** 2 / (2.0 * ohm) / 1e-3) if amplitude > 0 else DB_FLOOR


def two_tone_level(path, low_hz, high_hz, start, stop, source, output, max_step, load_ohm, source_ohm):
    data = read_wrdata(path)
    time = data.scale
    source_wave = data.get(source)
    output_wave = data.get(output)
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError(f"{data.path}: {data.scale_name} is not strictly increasing")
    tolerance = TIME_TOLERANCE * (stop - start)
    if time[0] > start + tolerance or time[-1] < stop - tolerance:
        raise MeasureError(
            f"{data.path}: transient from {time[0]:.6g} to {time[-1]:.6g} s does not cover the window "
            f"{start:.6g} to {stop:.6g} s"
        )
    covered = (time >= start - tolerance) & (time <= stop + tolerance)
    widest = float(np.max(np.diff(time[covered]))) if np.count_nonzero(covered) > 1 else stop - start
    if widest > max_step * (1.0 + TIME_TOLERANCE):
        raise MeasureError(f"{data.path}: time step of {widest:.6g} s in the window, above {max_step:.6g} s")

    spacing = high_hz - low_hz
    source_lines = spectral_lines(time, source_wave, (low_hz, high_hz), start, stop)
    lines = spectral_lines(time, output_wave, (low_hz, high_hz, low_hz - spacing, high_hz + spacing), start, stop)

    # The source node carries the EMF, twice the incident wave
    incident = 0.5 * source_lines
    if not np.all(incident > 0):
        raise MeasureError(f"{data.path}: no tone at {source}")
    balance = 20.0 * math.log10(incident[1] / incident[0])
    if abs(balance) > TONE_BALANCE_DB:
        raise MeasureError(f"{data.path}: source tones differ by {balance:.3g} dB; the two tones must be equal")
    tone_dbm = dbm_of_peak(math.sqrt(np.mean(incident ** 2)), source_ohm)
    fundamental_dbm = dbm_of_peak(math.sqrt(np.mean(lines[:2] ** 2)), load_ohm)
    lower_dbm = dbm_of_peak(lines[2], load_ohm)
    upper_dbm = dbm_of_peak(lines[3], load_ohm)
    if lower_dbm <= DB_FLOOR and upper_dbm <= DB_FLOOR:
        raise MeasureError(f"{data.path}: no third-order product at {output}")

    # The stronger product sets the intercept
    product_dbm = max(lower_dbm, upper_dbm)
    return {
        "tone_dbm": tone_dbm,
        "gain_db": fundamental_dbm - tone_dbm,
        "product_dbm": product_dbm,
        "iip3_dbm": tone_dbm + 0.5 * (fundamental_dbm - product_dbm),
        "asymmetry_db": upper_dbm - lower_dbm,
    }


def measure_two_tone(weak_path, strong_path, low_hz=TONE_LOW_HZ, high_hz=TONE_HIGH_HZ, start=TWO_TONE_START_S,
                     stop=TWO_TONE_STOP_S, source="src", output="rf_out", max_step=TWO_TONE_MAX_STEP_S,
                     load_ohm=50.0, source_ohm=50.0, slope_low=SLOPE_LOW, slope_high=SLOPE_HIGH):
    low_hz, high_hz = min(low_hz, high_hz), max(low_hz, high_hz)
    check_window(low_hz, high_hz, start, stop)
    if not (max_step > 0 and load_ohm > 0 and source_ohm > 0):
        raise MeasureError(
            f"step limit {max_step} s, load {load_ohm} ohm and source {source_ohm} ohm must be positive"
        )
    arguments = (low_hz, high_hz, start, stop, source, output, max_step, load_ohm, source_ohm)
    weak = two_tone_level(weak_path, *arguments)
    strong = two_tone_level(strong_path, *arguments)

    rise = strong["tone_dbm"] - weak["tone_dbm"]
    if rise < LEVEL_SPREAD_DB:
        raise MeasureError(
            f"the strong run's tones ({strong['tone_dbm']:.2f} dBm) must lie at least {LEVEL_SPREAD_DB:g} dB "
            f"above the weak run's ({weak['tone_dbm']:.2f} dBm)"
        )
    slope = (strong["product_dbm"] - weak["product_dbm"]) / rise
    if not slope_low <= slope <= slope_high:
        raise MeasureError(
            f"third-order products rise {slope:.3f} dB per dB between the two levels, outside {slope_low:g} to "
            f"{slope_high:g}: not a third-order intercept (numerical floor or compression)"
        )
    return [
        ("iip3_dbm", weak["iip3_dbm"]),
        ("gain_db", weak["gain_db"]),
        ("im3_slope", slope),
        ("iip3_weak_dbm", weak["iip3_dbm"]),
        ("iip3_strong_dbm", strong["iip3_dbm"]),
        ("tone_weak_dbm", weak["tone_dbm"]),
        ("tone_strong_dbm", strong["tone_dbm"]),
        ("im3_asymmetry_db", weak["asymmetry_db"]),
    ]


# Command benches

def copy_signoff_inputs(run, error=MeasureError):
    """Copy the corner's header and the netlist that signoff names into the run folder."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ.get(name, "")):
            raise error(f"{name} names no file; run the bench through signoff")
    for source, target in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        path = os.path.join(run, target)
        if os.path.abspath(os.environ[source]) != os.path.abspath(path):
            shutil.copyfile(os.environ[source], path)


def run_ngspice(run, deck, error=MeasureError):
    """Run DECK.sp in batch in the run folder and return its log; an error line or a bad exit fails."""
    # signoff's start-up file (one thread, the kit's compatibility mode) comes through SPICE_USERINIT_DIR.
    # An unset variable must fail too, or a stray .spiceinit in the working folder would stand in for it.
    init = os.environ.get("SPICE_USERINIT_DIR")
    if not init or not os.path.isfile(os.path.join(init, ".spiceinit")):
        raise error("SPICE_USERINIT_DIR holds no .spiceinit; run the bench through signoff")
    log = os.path.join(run, f"{deck}.log")
    with open(log, "w", encoding="utf-8") as handle:
        result = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=run, stdout=handle, stderr=subprocess.STDOUT)
    with open(log, encoding="utf-8", errors="replace") as handle:
        text = handle.read()
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|too small|singular|no convergence|aborted", line, re.IGNORECASE)]
    if result.returncode != 0 or bad:
        raise error(f"ngspice {deck}.sp failed ({result.returncode}): {bad[:3]} (log {log})")
    return text


# Command line

def print_figures(figures):
    items = figures.items() if isinstance(figures, dict) else figures
    for name, value in items:
        if not math.isfinite(value):
            raise MeasureError(f"{name} came out as {value}")
    for name, value in items:
        print(f"{name} = {value:.6g}")


def build_parser():
    parser = argparse.ArgumentParser(prog="lna_measure.py", description="LNA bench figures from wrdata files.")
    commands = parser.add_subparsers(dest="command", required=True)

    sp = commands.add_parser("sp", help="S21, S11, S22, Rollett K and |Delta| from an .sp sweep")
    sp.add_argument("file")

    noise = commands.add_parser("noise", help="noise figure at 2.4 GHz from inoise_spectrum")
    noise.add_argument("file")
    noise.add_argument("--temp-c", type=float, default=None, help="bench temperature (default SIGNOFF_TEMP)")
    noise.add_argument("--rs", type=float, default=50.0, help="source resistance in ohm")

    settle = commands.add_parser("settle", help="settling time of the gain envelope per segment")
    settle.add_argument("file")
    settle.add_argument("segments")
    settle.add_argument("--freq", type=float, default=SPOT_HZ, help="tone frequency in Hz")
    settle.add_argument("--src", default="src", help="node of the source EMF")
    settle.add_argument("--out", default="out", help="node of the output")
    settle.add_argument("--high-min-db", type=float, default=10.0)
    settle.add_argument("--low-min-db", type=float, default=3.0)

    two_tone = commands.add_parser("two_tone", help="IIP3 from two-tone runs at two levels")
    two_tone.add_argument("weak", help="run at the lower tone level")
    two_tone.add_argument("strong", help="run at the higher tone level")
    two_tone.add_argument("--f1", type=float, default=TONE_LOW_HZ, help="first tone in Hz")
    two_tone.add_argument("--f2", type=float, default=TONE_HIGH_HZ, help="second tone in Hz")
    two_tone.add_argument("--start", type=float, default=TWO_TONE_START_S, help="start of the DFT window in s")
    two_tone.add_argument("--stop", type=float, default=TWO_TONE_STOP_S, help="end of the DFT window in s")
    two_tone.add_argument("--src", default="src", help="node of the source EMF")
    two_tone.add_argument("--out", default="rf_out", help="node of the output")
    two_tone.add_argument("--max-step", type=float, default=TWO_TONE_MAX_STEP_S, help="largest time step allowed in s")
    two_tone.add_argument("--load", type=float, default=50.0, help="load resistance in ohm")
    two_tone.add_argument("--rs", type=float, default=50.0, help="source resistance in ohm")
    return parser


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    try:
        if arguments.command == "sp":
            figures = measure_sp(arguments.file)
        elif arguments.command == "noise":
            figures = measure_noise(arguments.file, arguments.temp_c, arguments.rs)
        elif arguments.command == "two_tone":
            figures = measure_two_tone(
                arguments.weak,
                arguments.strong,
                low_hz=arguments.f1,
                high_hz=arguments.f2,
                start=arguments.start,
                stop=arguments.stop,
                source=arguments.src,
                output=arguments.out,
                max_step=arguments.max_step,
                load_ohm=arguments.load,
                source_ohm=arguments.rs,
            )
        else:
            figures = measure_settle(
                arguments.file,
                arguments.segments,
                freq=arguments.freq,
                source=arguments.src,
                output=arguments.out,
                high_min_db=arguments.high_min_db,
                low_min_db=arguments.low_min_db,
            )
        print_figures(figures)
    except MeasureError as error:
        print(f"lna_measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
