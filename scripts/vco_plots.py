#!/usr/bin/env python3
"""VCO datasheet plots from a signoff run folder of signoff/vco.toml (tuning at the corners, settling at tt)."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib import transforms  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, HERE)
import vco_measure  # noqa: E402
from plots import CORNER_COLORS, CORNERS, DPI, MODE_STYLES  # noqa: E402

MODES = ("high", "low")
TANK = ("xdut.vo_p", "xdut.vo_n")
LO = ("lo_p", "lo_n")

# The benches' post lines in signoff/vco.toml take the same values
START_NS = 150.0
PIN_LATENCY_NS = 65.0

BAND_LOW_GHZ = 2.38
BAND_HIGH_GHZ = 2.50
SETTLE_LIMIT_NS = 300.0


class PlotError(Exception):
    pass


def run_file(runs, bench, corner, name):
    path = os.path.abspath(os.path.join(runs, "spec", bench, corner, name))
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing (no {bench} run at {corner} in {runs})")
    return path


def save(figure, out, source):
    metadata = {"Software": "scripts/vco_plots.py", "Description": f"generated from {source}"}
    figure.savefig(out, dpi=DPI, metadata=metadata)
    plt.close(figure)


# Tuning

class TuningPoint:
    def __init__(self, vtune, frequency, alive):
        self.vtune = vtune
        self.frequency = frequency
        self.alive = alive


def tuning_points(path):
    """The tuning curve as measure_tune forms it: 0.2 to 1.6 V at the first vdda, repeated levels averaged."""
    data = vco_measure.load_transient(path)
    time = data.scale
    signal = vco_measure.difference(data, TANK)
    segments = [segment for segment in vco_measure.held_segments(time, data.get("vtune"), data.get("vdda"))
                if time[segment.first] >= START_NS * 1e-9]
    if not segments:
        raise PlotError(f"{path}: no held vtune segment after {START_NS:g} ns")
    for segment in segments:
        vco_measure.measure_oscillation(time, signal, segment)

    nominal = segments[0].vdda
    band = [
        segment for segment in segments
        if vco_measure.TUNE_LOW_V - vco_measure.LEVEL_TOLERANCE_V <= segment.vtune
        <= vco_measure.TUNE_HIGH_V + vco_measure.LEVEL_TOLERANCE_V
        and vco_measure.same(segment.vdda, nominal)
    ]
    points = [TuningPoint(level, vco_measure.mean_frequency(group), all(segment.alive for segment in group))
              for level, group in vco_measure.group_by(band, lambda segment: segment.vtune)]
    if len(points) < 2:
        raise PlotError(f"{path}: vtune is held at fewer than two levels from {vco_measure.TUNE_LOW_V} to "
                        f"{vco_measure.TUNE_HIGH_V} V at vdda = {nominal:.4g} V")
    return points


def load_tuning(runs):
    return {(mode, corner): tuning_points(run_file(runs, f"tune_{mode}", corner, "tune.txt"))
            for mode in MODES for corner in CORNERS}


def draw_tuning(curves):
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    dead_marks = transforms.blended_transform_factory(axis.transData, axis.transAxes)
    for (mode, corner), points in curves.items():
        alive = [point for point in points if point.alive]
        dead = [point for point in points if not point.alive]
        axis.plot([point.vtune for point in alive], [point.frequency / 1e9 for point in alive],
                  MODE_STYLES[mode], marker="o", ms=3, lw=1.1, color=CORNER_COLORS[corner],
                  label=f"{corner} {mode}")

        # A dead level reads 0 Hz, so it is marked on the lower edge instead of stretching the axis
        if dead:
            axis.plot([point.vtune for point in dead], [0.03] * len(dead), "x", ms=6,
                      color=CORNER_COLORS[corner], transform=dead_marks, clip_on=False)

        frequencies = [point.frequency / 1e9 for point in alive]
        span = f"{min(frequencies):.3f} to {max(frequencies):.3f} GHz" if frequencies else "no oscillation"
        line = f"vco_tuning {mode} {corner}: {span} over {points[0].vtune:.2f} to {points[-1].vtune:.2f} V, " \
               f"{len(points)} levels"
        if dead:
            line += f", dead at {', '.join(f'{point.vtune:.2f}' for point in dead)} V"
        print(line)

    axis.axhspan(BAND_LOW_GHZ, BAND_HIGH_GHZ, color="0.88", zorder=0)
    for level in (vco_measure.TUNE_LOW_V, vco_measure.TUNE_HIGH_V):
        axis.axvline(level, color="0.4", ls=":", lw=0.9)
    axis.set_xlim(0.1, 1.7)
    axis.set_xlabel("vtune (V)", fontsize=9)
    axis.set_ylabel("frequency (GHz)", fontsize=9)
    axis.tick_params(labelsize=8)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2, loc="upper right")
    axis.set_title(f"VCO tuning, high mode solid, low mode dashed\n"
                   f"{BAND_LOW_GHZ:.2f} to {BAND_HIGH_GHZ:.2f} GHz shaded, vtune range "
                   f"{vco_measure.TUNE_LOW_V} to {vco_measure.TUNE_HIGH_V} V dotted", fontsize=9)
    figure.tight_layout()
    return figure


# Settling

class Settling:
    def __init__(self, path):
        data = vco_measure.load_transient(path)
        self.time = data.scale
        self.signal = vco_measure.difference(data, LO)
        self.enable = data.get("en_a")
        self.mode = data.get("hi_a")
        self.envelope = vco_measure.periods(self.time, self.signal)
        if len(self.envelope) < vco_measure.LEAST_PERIODS:
            raise PlotError(f"{path}: {len(self.envelope)} periods of lo_p - lo_n, no envelope")

        # Events and settling times as the bench's post counts them
        self.events, _ = vco_measure.events_and_ends(self.time, self.enable, self.mode)
        figures = vco_measure.measure_settle(path, LO, PIN_LATENCY_NS)
        self.settle_ns = [value for name, value in figures if name == "settle_ns"]
        if len(self.settle_ns) != len(self.events):
            raise PlotError(f"{path}: {len(self.settle_ns)} settling times for {len(self.events)} events")

        threshold = vco_measure.logic_threshold(self.enable, self.mode)
        enable_rises, _ = vco_measure.logic_edges(self.time, self.enable, threshold)
        self.labels = []
        for event in self.events:
            after = np.interp(event + 1e-9, self.time, self.mode) > threshold
            kind = "enable into" if np.any(np.abs(enable_rises - event) < 1e-12) else "change to"
            self.labels.append(f"{kind} {'high' if after else 'low'}")


def logic_row(signal):
    top = float(np.max(signal))
    return signal / top if top >= vco_measure.LOGIC_LEAST_HIGH_V else signal


def draw_settle(run):
    ns = run.time * 1e9
    latency = PIN_LATENCY_NS
    figure, (wave, logic) = plt.subplots(2, 1, figsize=(8.0, 4.6), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})

    # LO and its envelope per period
    wave.plot(ns, run.signal, lw=0.3, color="tab:blue", alpha=0.5, label="lo_p - lo_n")
    middle = run.envelope.middle * 1e9
    wave.plot(middle, run.envelope.amplitude, lw=1.0, color="navy", label="envelope")
    wave.plot(middle, -run.envelope.amplitude, lw=1.0, color="navy")
    peak = float(np.max(np.abs(run.signal)))
    wave.set_ylim(-1.35 * peak, 1.35 * peak)

    for event, settled, label in zip(run.events, run.settle_ns, run.labels):
        pin = event * 1e9 - latency
        wave.axvline(pin, color="0.4", ls=":", lw=0.9)
        wave.axvline(pin + settled, color="tab:red", lw=0.9)
        wave.text(pin + 4, 1.3 * peak, f"{label}\nsettled {settled:.0f} ns", fontsize=7, va="top")
        print(f"vco_settle_tt: {label} mode, pin at {pin:.1f} ns, settled in {settled:.1f} ns")
    wave.set_ylabel("differential LO (V)", fontsize=8)
    wave.tick_params(labelsize=8)
    wave.grid(True, alpha=0.3)
    legend = wave.legend(fontsize=7, loc="lower right")
    legend.get_lines()[0].set_linewidth(3)

    # en_a and hi_a, with the pins that moved 65 ns earlier
    for offset, signal in ((1.4, run.enable), (0.0, run.mode)):
        row = logic_row(signal)
        logic.plot(ns, offset + row, lw=1.0, color="black")
        logic.plot(ns - latency, offset + row, lw=0.8, color="0.5", ls="--")
    first = run.events[0] * 1e9
    logic.annotate("", xy=(first - latency, 2.55), xytext=(first, 2.55),
                   arrowprops={"arrowstyle": "<->", "lw": 0.8, "shrinkA": 0, "shrinkB": 0})
    logic.text(first - 0.5 * latency, 2.65, f"{latency:g} ns", fontsize=7, ha="center", va="bottom")
    logic.set_yticks([0.5, 1.9])
    logic.set_yticklabels(["hi_a", "en_a"], fontsize=8)
    logic.set_ylim(-0.2, 3.1)
    # The deck's first en_a edge comes at 20 ns, so its pin lies before the run starts and the axis begins earlier
    logic.set_xlim(min(0.0, first - latency) - 20, ns[-1])
    logic.set_xlabel("time (ns)", fontsize=8)
    logic.tick_params(labelsize=8)
    logic.grid(True, axis="x", alpha=0.3)

    figure.suptitle(f"VCO enable and mode changes at tt, from the pin's edge (dotted) to within 1 dB of final "
                    f"(red), limit {SETTLE_LIMIT_NS:.0f} ns\nthe pins (grey dashed) move {latency:g} ns before "
                    f"en_a and hi_a", fontsize=9)
    figure.tight_layout()
    return figure


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/vco", help="run folder of signoff run or signoff sim")
    parser.add_argument("--out", default="doc/plots")
    arguments = parser.parse_args(argv)

    if not os.path.isdir(arguments.runs):
        print(f"vco_plots: {arguments.runs}: no such run folder", file=sys.stderr)
        return 1

    # Every input is read before anything is drawn, so a bad file leaves no plot behind
    try:
        curves = load_tuning(arguments.runs)
        settle_path = run_file(arguments.runs, "settle", "tt", "settle.txt")
        settling = Settling(settle_path)
    except (PlotError, vco_measure.MeasureError) as error:
        print(f"vco_plots: {error}", file=sys.stderr)
        return 1

    os.makedirs(arguments.out, exist_ok=True)
    save(draw_tuning(curves), os.path.join(arguments.out, "vco_tuning.png"), os.path.abspath(arguments.runs))
    save(draw_settle(settling), os.path.join(arguments.out, "vco_settle_tt.png"), settle_path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
