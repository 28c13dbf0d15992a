#!/usr/bin/env python3
"""VCO bench figures (tuning, settling, top level) from the decks' wrdata files."""

import argparse
import importlib.util
import math
import os
import re
import sys

# Keep OpenBLAS to one thread. Runs share the machine, and these arrays are too small to gain from more.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))

specification = importlib.util.spec_from_file_location("lna_measure", os.path.join(HERE, "lna_measure.py"))
lna_measure = importlib.util.module_from_spec(specification)
specification.loader.exec_module(lna_measure)
MeasureError = lna_measure.MeasureError
read_wrdata = lna_measure.read_wrdata
print_figures = lna_measure.print_figures
spectral_lines = lna_measure.spectral_lines
dbm_of_peak = lna_measure.dbm_of_peak

# Tuning
LEVEL_TOLERANCE_V = 1e-3
TUNE_LOW_V = 0.2
TUNE_HIGH_V = 1.6
TUNE_MID_V = 0.9
SKIPPED_FRACTION = 1.0 / 3.0
LOAD_OHM = 50.0

# A ramp between two held values also passes through short flat runs (a few time steps
# within 1 mV), so a run must last this long to count as a segment.
LEAST_SEGMENT_S = 1e-9

# Oscillation
DEAD_AMPLITUDE_V = 0.02
LEAST_PERIODS = 5

# Settling and top level
SETTLE_BAND_DB = 1.0
FINAL_WINDOW_S = 50e-9
LEAST_EVENT_SEGMENT_S = 100e-9

# lna_ctrl lowers hi_a with en_a, a few ns apart through two buffers. A mode edge this
# close before a fall of en_a belongs to the disable and starts no settling segment.
DISABLE_GUARD_S = 5e-9
SETTLE_FLOOR_V = 0.05
TOP_WINDOW_S = 100e-9
TOP_FLOOR_V = 0.05
NEVER_READY_NS = -1e6

# A logic vector that never gets above this level is taken as never high, so a glitch on a
# low output is not scaled up into an edge by the half-of-maximum threshold.
LOGIC_LEAST_HIGH_V = 0.5

# Ringing around the threshold must leave this band before an edge counts again
LOGIC_HYSTERESIS = 0.2


# Waveforms

def load_transient(path):
    data = read_wrdata(path)
    if data.scale_name != "time":
        raise MeasureError(f"{data.path}: first column is {data.scale_name}, expected time")
    if len(data.scale) < 2:
        raise MeasureError(f"{data.path}: a single time point")
    lna_measure.strictly_increasing(data)
    return data


def node(data, name):
    if name.strip() == "0":
        return np.zeros(len(data.scale))
    return data.get(name)


def difference(data, pair):
    return node(data, pair[0]) - node(data, pair[1])


def rising_crossings(time, signal):
    """Times of the rising zero crossings, linear between samples, and the sample index before each."""
    below = signal < 0
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    left, right = signal[index], signal[index + 1]
    times = time[index] + (time[index + 1] - time[index]) * (-left) / (right - left)
    return times, index


class Periods:
    def __init__(self, start, stop, amplitude):
        self.start = start
        self.stop = stop
        self.amplitude = amplitude

    def __len__(self):
        return len(self.amplitude)

    @property
    def middle(self):
        return 0.5 * (self.start + self.stop)

    def frequency(self):
        if not len(self):
            return 0.0
        return len(self) / (self.stop[-1] - self.start[0])


def periods(time, signal, start=-math.inf, stop=math.inf):
    """Whole periods between rising crossings inside [start, stop], each with its peak amplitude.

    The amplitude is half of max minus min of the samples in the period. It reads low because the
    samples miss the peaks: at 20 points a period by up to 1.2% (0.4% on average over the sampling
    phase), at 8 points by up to 7.6% (2.6% on average).
    """
    crossings, index = rising_crossings(time, signal)
    inside = (crossings >= start) & (crossings <= stop)
    crossings, index = crossings[inside], index[inside]
    if len(crossings) < 2:
        empty = np.zeros(0)
        return Periods(empty, empty, empty)

    # Period i holds samples index[i] + 1 to index[i + 1]
    samples = signal[: index[-1] + 1]
    first = index[:-1] + 1
    amplitude = 0.5 * (np.maximum.reduceat(samples, first) - np.minimum.reduceat(samples, first))
    return Periods(crossings[:-1], crossings[1:], amplitude)


def window_amplitude(time, signal, found, start, stop):
    if len(found):
        return float(np.mean(found.amplitude))
    inside = signal[(time >= start) & (time <= stop)]
    return 0.5 * float(np.ptp(inside)) if len(inside) else 0.0


def band_entry(found, final):
    """Time at which the envelope last enters +-1 dB of final, interpolated between period middles."""
    upper = final * 10 ** (SETTLE_BAND_DB / 20)
    lower = final * 10 ** (-SETTLE_BAND_DB / 20)
    amplitude = found.amplitude
    stamps = found.middle
    outside = np.nonzero((amplitude > upper) | (amplitude < lower))[0]
    if not len(outside):
        return float(stamps[0])
    last = outside[-1]
    if last + 1 == len(amplitude):
        return float(stamps[last])
    bound = upper if amplitude[last] > upper else lower
    fraction = (amplitude[last] - bound) / (amplitude[last] - amplitude[last + 1])
    return float(stamps[last] + fraction * (stamps[last + 1] - stamps[last]))


# Logic levels

def logic_threshold(*vectors):
    top = max(float(np.max(vector)) for vector in vectors)
    return 0.5 * top if top >= LOGIC_LEAST_HIGH_V else math.inf


def logic_edges(time, signal, threshold):
    """Times of the rising and the falling threshold crossings of a logic vector."""
    none = np.zeros(0)
    if not math.isfinite(threshold):
        return none, none
    state = np.full(len(signal), -1)
    state[signal > threshold * (1 + LOGIC_HYSTERESIS)] = 1
    state[signal < threshold * (1 - LOGIC_HYSTERESIS)] = 0
    known = np.nonzero(state >= 0)[0]
    if not len(known):
        return none, none

    # Hold the last clear level through the hysteresis band
    filled = np.maximum.accumulate(np.where(state >= 0, np.arange(len(state)), -1))
    state = np.where(filled >= 0, state[np.maximum(filled, 0)], state[known[0]])
    change = np.nonzero(np.diff(state))[0] + 1

    # Each change is timed at the last threshold crossing before it
    above = signal > threshold
    crossing = np.nonzero(above[:-1] != above[1:])[0]
    before = crossing[np.searchsorted(crossing, change) - 1]
    left, right = signal[before], signal[before + 1]
    times = time[before] + (time[before + 1] - time[before]) * (threshold - left) / (right - left)
    rising = state[change] == 1
    return times[rising], times[~rising]


# Tuning

class TuneSegment:
    def __init__(self, first, last, vtune, vdda):
        self.first = first
        self.last = last
        self.vtune = vtune
        self.vdda = vdda
        self.found = None
        self.frequency = 0.0
        self.amplitude = 0.0
        self.alive = False


def held_segments(time, vtune, vdda):
    segments = []
    first = 0
    for sample in range(1, len(time) + 1):
        if (sample < len(time) and abs(vtune[sample] - vtune[first]) <= LEVEL_TOLERANCE_V
                and abs(vdda[sample] - vdda[first]) <= LEVEL_TOLERANCE_V):
            continue
        last = sample - 1
        if time[last] - time[first] >= LEAST_SEGMENT_S:
            held = slice(first, last + 1)
            segments.append(TuneSegment(first, last, float(np.median(vtune[held])), float(np.median(vdda[held]))))
        first = sample
    return segments


def measure_oscillation(time, signal, segment):
    start = time[segment.first] + SKIPPED_FRACTION * (time[segment.last] - time[segment.first])
    stop = time[segment.last]
    segment.found = periods(time, signal, start, stop)
    segment.amplitude = window_amplitude(time, signal, segment.found, start, stop)
    segment.alive = len(segment.found) >= LEAST_PERIODS and segment.amplitude >= DEAD_AMPLITUDE_V

    # A dead segment reads 0 Hz in every figure, so it fails the frequency rows instead of vanishing
    segment.frequency = segment.found.frequency() if segment.alive else 0.0


def same(value, other):
    return abs(value - other) <= LEVEL_TOLERANCE_V


def group_by(segments, key):
    """Segments grouped by a level within 1 mV, as (level, segments) in rising order."""
    groups = []
    for segment in sorted(segments, key=key):
        if groups and same(key(segment), groups[-1][0]):
            groups[-1][1].append(segment)
        else:
            groups.append((key(segment), [segment]))
    return groups


def mean_frequency(segments):
    return float(np.mean([segment.frequency for segment in segments]))


def parse_pairs(text):
    pairs = []
    for item in text.split(","):
        names = [name.strip() for name in item.split(":")]
        if len(names) != 2 or not all(names):
            raise MeasureError(f"net pair {item!r} is not written as a:b")
        pairs.append(tuple(names))
    return pairs


def lo_levels(time, data, segment, lo_pair):
    levels = []
    for name in lo_pair:
        if len(segment.found):
            start, stop = segment.found.start[0], segment.found.stop[-1]
            frequency = segment.found.frequency()
            amplitude = spectral_lines(time, node(data, name), (frequency,), start, stop)[0]
            levels.append(dbm_of_peak(float(amplitude), LOAD_OHM))
        else:
            levels.append(lna_measure.DB_FLOOR)
    return levels


def stress(data, segments, pairs):
    stressed = [segment for segment in segments if same(segment.vtune, 0.0) or same(segment.vtune, segment.vdda)]
    if not stressed:
        raise MeasureError(f"{data.path}: no segment at vtune = 0 or vtune = vdda for the stress figure")
    differences = [np.abs(difference(data, pair)) for pair in pairs]
    largest = 0.0
    for segment in stressed:
        held = slice(segment.first, segment.last + 1)
        largest = max(largest, *(float(np.max(values[held])) for values in differences))
    return largest


def measure_tune(path, diff, lo_pair=None, pairs=None, control="vtune", start_ns=0.0):
    data = load_transient(path)
    time = data.scale
    signal = difference(data, diff)
    vtune = data.get(control)
    vdda = data.get("vdda")
    if lo_pair is not None:
        for name in lo_pair:
            node(data, name)
    if pairs is not None:
        for pair in pairs:
            difference(data, pair)

    segments = [segment for segment in held_segments(time, vtune, vdda) if time[segment.first] >= start_ns * 1e-9]
    for segment in segments:
        measure_oscillation(time, signal, segment)

    nominal = segments[0].vdda if segments else vdda[0]
    band = [
        segment for segment in segments
        if TUNE_LOW_V - LEVEL_TOLERANCE_V <= segment.vtune <= TUNE_HIGH_V + LEVEL_TOLERANCE_V
        and same(segment.vdda, nominal)
    ]
    # Tuning curve, one point a vtune level, repeated levels averaged
    tuning = [(level, mean_frequency(group)) for level, group in group_by(band, lambda segment: segment.vtune)]
    if len(tuning) < 2:
        held = ", ".join(f"{segment.vtune:.4g} V" for segment in segments) or "none"
        raise MeasureError(
            f"{data.path}: {control} is held at fewer than two values from {TUNE_LOW_V} to {TUNE_HIGH_V} V at "
            f"vdda = {nominal:.4g} V (held: {held}). Segments need {control} and vdda each held within 1 mV for "
            f"{LEAST_SEGMENT_S * 1e9:g} ns. A vtune node behind a resistor ripples with the tank, so name its "
            f"source with --vtune."
        )
    middle = [frequency for level, frequency in tuning if same(level, TUNE_MID_V)]
    if not middle:
        raise MeasureError(f"{data.path}: no segment at vtune = {TUNE_MID_V} V and vdda = {nominal:.4g} V")

    # Frequency and gain
    if all(segment.alive for segment in band):
        f_min = min(segment.frequency for segment in band)
        f_max = max(segment.frequency for segment in band)
    else:
        f_min = f_max = 0.0
    (low_v, low_hz), (high_v, high_hz) = tuning[0], tuning[-1]
    kvco = (high_hz - low_hz) / (high_v - low_v)
    kvco_max = max(abs((f2 - f1) / (v2 - v1)) for (v1, f1), (v2, f2) in zip(tuning, tuning[1:]))

    # Pushing
    # Only segments next to each other in time are compared, since the frequency at one
    # vtune also depends on what came before (the tail bias and the vtune node settle slowly).
    pushing = []
    for earlier, later in zip(segments, segments[1:]):
        if same(earlier.vtune, later.vtune) and not same(earlier.vdda, later.vdda):
            pushing.append((later.frequency - earlier.frequency) / (later.vdda - earlier.vdda))
    if not pushing:
        raise MeasureError(f"{data.path}: no two adjacent segments at one vtune and two vdda values, no pushing figure")

    figures = [
        ("f_min_ghz", f_min * 1e-9),
        ("f_max_ghz", f_max * 1e-9),
        ("f_mid_ghz", middle[0] * 1e-9),
        ("kvco_mhz_per_v", kvco * 1e-6),
        ("kvco_max_mhz_per_v", kvco_max * 1e-6),
    ]
    figures += [("pushing_mhz_per_v", value * 1e-6) for value in pushing]
    figures.append(("amp_v", min(segment.amplitude for segment in band)))
    if lo_pair is not None:
        for segment in band:
            figures += [("lo_dbm", level) for level in lo_levels(time, data, segment, lo_pair)]
    if pairs is not None:
        figures.append(("stress_v", stress(data, segments, pairs)))
    return figures


# Settling

def events_and_ends(time, enable, mode):
    threshold = logic_threshold(enable, mode)
    enable_rise, enable_fall = logic_edges(time, enable, threshold)
    mode_edges = np.sort(np.concatenate(logic_edges(time, mode, threshold)))
    enabled = np.interp(mode_edges, time, enable) > threshold
    if len(enable_fall):
        following = np.searchsorted(enable_fall, mode_edges)
        next_fall = np.append(enable_fall, math.inf)[following]
        enabled &= next_fall - mode_edges > DISABLE_GUARD_S
    events = np.sort(np.concatenate([enable_rise, mode_edges[enabled]]))
    boundaries = np.sort(np.concatenate([events, enable_fall, [time[-1]]]))
    ends = [float(boundaries[np.searchsorted(boundaries, event, side="right")]) if event < time[-1] else event
            for event in events]
    return [float(event) for event in events], ends


def measure_settle(path, diff, latency_ns, floor_v=SETTLE_FLOOR_V):
    if not (math.isfinite(latency_ns) and latency_ns >= 0):
        raise MeasureError(f"pin latency {latency_ns} ns must be zero or positive")
    if not floor_v > 0:
        raise MeasureError(f"amplitude floor {floor_v} V must be positive")
    data = load_transient(path)
    time = data.scale
    signal = difference(data, diff)
    events, ends = events_and_ends(time, data.get("en_a"), data.get("hi_a"))
    if not events:
        raise MeasureError(f"{data.path}: no event (no rising edge of en_a, no edge of hi_a while en_a is high)")

    latency_s = latency_ns * 1e-9
    figures = []
    for event, end in zip(events, ends):
        if end - event < LEAST_EVENT_SEGMENT_S:
            raise MeasureError(
                f"{data.path}: segment from {event * 1e9:.4g} to {end * 1e9:.4g} ns is shorter than "
                f"{LEAST_EVENT_SEGMENT_S * 1e9:g} ns"
            )
        found = periods(time, signal, event, end)
        final = found.amplitude[found.start >= end - FINAL_WINDOW_S]
        final_v = float(np.mean(final)) if len(final) else 0.0
        pin = event - latency_s
        if final_v < floor_v:
            settle_s = end - pin
        else:
            settle_s = band_entry(found, final_v) - pin
        figures.append(("settle_ns", settle_s * 1e9))
        figures.append(("final_v", final_v))
    figures.append(("events", float(len(events))))
    return figures


# Top level

def measure_top(path, diff, low_ghz, high_ghz):
    if not low_ghz <= high_ghz:
        raise MeasureError(f"expected band {low_ghz:g} to {high_ghz:g} GHz is empty")
    data = load_transient(path)
    time = data.scale
    signal = difference(data, diff)
    ready = data.get("rdy")
    if time[-1] - time[0] < TOP_WINDOW_S:
        raise MeasureError(f"{data.path}: transient of {(time[-1] - time[0]) * 1e9:.4g} ns is shorter than the "
                           f"{TOP_WINDOW_S * 1e9:g} ns window")

    start = time[-1] - TOP_WINDOW_S
    last = periods(time, signal, start, time[-1])
    amplitude = window_amplitude(time, signal, last, start, time[-1])
    alive = len(last) >= LEAST_PERIODS and amplitude >= TOP_FLOOR_V
    f_ghz = last.frequency() * 1e-9 if alive else 0.0
    in_band = alive and low_ghz <= f_ghz <= high_ghz

    rises, _ = logic_edges(time, ready, logic_threshold(ready))

    # A dead oscillator never settles, so any rdy counts as too early
    if len(rises) and alive:
        after_ns = (rises[-1] - band_entry(periods(time, signal), amplitude)) * 1e9
    else:
        after_ns = NEVER_READY_NS
    return [
        ("f_ghz", f_ghz),
        ("osc_in_band", 1.0 if in_band else 0.0),
        ("rdy_rises", float(len(rises))),
        ("rdy_after_settle_ns", after_ns),
    ]


# Frequency in windows

def measure_windows(path, diff, windows):
    """Frequency and amplitude over each named window (name, start, stop in ns), e.g. one per mode."""
    data = load_transient(path)
    time = data.scale
    signal = difference(data, diff)
    figures = []
    for name, start_ns, stop_ns in windows:
        start, stop = start_ns * 1e-9, stop_ns * 1e-9
        if not (time[0] <= start < stop <= time[-1]):
            raise MeasureError(f"{data.path}: window {name} ({start_ns:g} to {stop_ns:g} ns) is not inside the run")
        found = periods(time, signal, start, stop)
        amplitude = window_amplitude(time, signal, found, start, stop)
        alive = len(found) >= LEAST_PERIODS and amplitude >= DEAD_AMPLITUDE_V
        figures.append((f"f_{name}_ghz", found.frequency() * 1e-9 if alive else 0.0))
        figures.append((f"amp_{name}_v", amplitude))
    return figures


def parse_windows(texts):
    windows = []
    for text in texts:
        parts = text.split(":")
        try:
            if len(parts) != 3 or not re.fullmatch(r"[a-z][a-z0-9_]*", parts[0]):
                raise ValueError
            windows.append((parts[0], float(parts[1]), float(parts[2])))
        except ValueError:
            raise MeasureError(f"window {text!r} is not NAME:START_NS:STOP_NS") from None
    if len({name for name, _, _ in windows}) != len(windows):
        raise MeasureError("two windows share a name")
    return windows


# Held burst

def time_average(time, values):
    span = time[-1] - time[0]
    if not span > 0:
        raise MeasureError("a window of zero length")
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)) / span)


def window_files(prefix):
    """The files PREFIX0, PREFIX1 and so on, in the run folder where the name is relative."""
    path = lna_measure.run_path(prefix)
    folder, stem = os.path.split(path)
    pattern = re.compile(re.escape(stem) + r"([0-9]+)")
    if not os.path.isdir(folder or "."):
        raise MeasureError(f"{path}: no folder {folder}")
    numbered = []
    for name in os.listdir(folder or "."):
        match = pattern.fullmatch(name)
        if match:
            numbered.append((int(match.group(1)), os.path.join(folder, name)))
    numbered.sort()
    if [number for number, _ in numbered] != list(range(len(numbered))):
        raise MeasureError(f"{path}: window files are not numbered from 0 without a gap")
    return [name for _, name in numbered]


def measure_burst(paths, diff, lo_pair, current, held):
    """Current, LO, frequency and held vtail in windows through one long enable, and their shifts from the first.

    Each file holds one window. The supply current is read as the deck's source branch, negative into the circuit.
    """
    windows = []
    for path in paths:
        data = load_transient(path)
        time = data.scale
        signal = difference(data, diff)
        found = periods(time, signal, time[0], time[-1])
        amplitude = window_amplitude(time, signal, found, time[0], time[-1])
        alive = len(found) >= LEAST_PERIODS and amplitude >= DEAD_AMPLITUDE_V
        frequency = found.frequency() if alive else 0.0
        levels = []
        for name in lo_pair:
            if alive:
                line = spectral_lines(time, node(data, name), (frequency,), found.start[0], found.stop[-1])[0]
                levels.append(dbm_of_peak(float(line), LOAD_OHM))
            else:
                levels.append(lna_measure.DB_FLOOR)
        windows.append((float(time[0]), float(time[-1]), frequency, levels,
                        -1e3 * time_average(time, data.get(current)), time_average(time, data.get(held))))
    if len(windows) < 2:
        raise MeasureError(f"the shifts need two windows or more, {len(windows)} given")
    windows.sort()
    for earlier, later in zip(windows, windows[1:]):
        if later[0] < earlier[1]:
            raise MeasureError(f"windows at {earlier[0] * 1e9:.6g} and {later[0] * 1e9:.6g} ns overlap")

    start, _, f_first, lo_first, i_first, v_first = windows[0]
    if not i_first > 0:
        raise MeasureError(f"current of {i_first:.4g} mA in the first window, not a positive supply current")
    figures = []
    for begin, _, frequency, levels, current_ma, vtail in windows:
        figures.append(("current_ma", current_ma))
        figures += [("lo_dbm", level) for level in levels]
        figures.append(("f_ghz", frequency * 1e-9))
        figures.append(("current_shift_pct", 100.0 * (current_ma / i_first - 1.0)))
        figures += [("lo_shift_db", level - first) for level, first in zip(levels, lo_first)]
        figures.append(("f_shift_mhz", (frequency - f_first) * 1e-6))
        figures.append(("vtail_shift_mv", 1e3 * (vtail - v_first)))
    last_begin, last_end, _, _, _, v_last = windows[-1]
    figures.append(("vtail_drift_mv_per_us", 1e3 * (v_last - v_first) / ((last_begin - start) * 1e6)))
    figures.append(("windows", float(len(windows))))
    figures.append(("burst_us", last_end * 1e6))
    return figures


# Command line

def build_parser():
    parser = argparse.ArgumentParser(prog="vco_measure.py", description="VCO bench figures from wrdata files.")
    commands = parser.add_subparsers(dest="command", required=True)

    tune = commands.add_parser("tune", help="tuning range, gain, pushing, amplitude, LO power and stress")
    tune.add_argument("file")
    tune.add_argument("--diff", nargs=2, required=True, metavar=("A", "B"), help="tank nodes")
    tune.add_argument("--lo", nargs=2, metavar=("P", "N"), help="LO outputs, each into 50 ohm")
    tune.add_argument("--pairs", help="net pairs for the stress figure, as a:b,c:d (0 is ground)")
    tune.add_argument("--vtune", default="vtune", help="held control voltage that marks the segments")
    tune.add_argument("--start-ns", type=float, default=0.0, help="leave out segments that begin earlier")

    settle = commands.add_parser("settle", help="settling time of the amplitude per enable or mode event")
    settle.add_argument("file")
    settle.add_argument("--diff", nargs=2, required=True, metavar=("A", "B"))
    settle.add_argument("--pin-latency-ns", type=float, required=True, help="delay from the pin to en_a and hi_a")
    settle.add_argument("--floor-v", type=float, default=SETTLE_FLOOR_V, help="least final amplitude of a live mode")

    window = commands.add_parser("window", help="frequency and amplitude over named time windows")
    window.add_argument("file")
    window.add_argument("--diff", nargs=2, required=True, metavar=("A", "B"))
    window.add_argument("--at", nargs="+", required=True, metavar="NAME:START_NS:STOP_NS")

    burst = commands.add_parser("burst", help="current, LO and held tail through one long enable, from window files")
    burst.add_argument("prefix", help="window files PREFIX0, PREFIX1 and so on, one wrdata file a window")
    burst.add_argument("--diff", nargs=2, required=True, metavar=("A", "B"), help="tank nodes")
    burst.add_argument("--lo", nargs=2, required=True, metavar=("P", "N"), help="LO outputs, each into 50 ohm")
    burst.add_argument("--current", required=True, help="supply branch current, negative into the circuit")
    burst.add_argument("--held", required=True, help="held tail bias")

    top = commands.add_parser("top", help="frequency and rdy timing of the whole VCO")
    top.add_argument("file")
    top.add_argument("--diff", nargs=2, required=True, metavar=("A", "B"))
    top.add_argument("--expect-ghz", nargs=2, type=float, required=True, metavar=("LO", "HI"))
    return parser


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    try:
        if arguments.command == "tune":
            pairs = parse_pairs(arguments.pairs) if arguments.pairs is not None else None
            figures = measure_tune(arguments.file, arguments.diff, arguments.lo, pairs, arguments.vtune,
                                   arguments.start_ns)
        elif arguments.command == "settle":
            figures = measure_settle(arguments.file, arguments.diff, arguments.pin_latency_ns, arguments.floor_v)
        elif arguments.command == "window":
            figures = measure_windows(arguments.file, arguments.diff, parse_windows(arguments.at))
        elif arguments.command == "burst":
            figures = measure_burst(window_files(arguments.prefix), arguments.diff, arguments.lo, arguments.current,
                                    arguments.held)
        else:
            figures = measure_top(arguments.file, arguments.diff, *arguments.expect_ghz)
        print_figures(figures)
    except MeasureError as error:
        print(f"vco_measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
