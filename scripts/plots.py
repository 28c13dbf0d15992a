#!/usr/bin/env python3
"""Datasheet plots from signoff run folders (build/tt from `make tt`, build/datasheet from `make datasheet-runs`)."""

import argparse
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import fit  # noqa: E402
import lna_measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
CORNER_COLORS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}
MODE_STYLES = {"high": "-", "low": "--"}
ANALOG_BLOCKS = ("lna_core", "bias_ref", "mode_mirror", "out_follower")

NF_LOW_HZ = 2.3e9
NF_HIGH_HZ = 2.6e9
NF_LIMIT_DB = 5.5
SETTLE_LIMIT_NS = 300.0

DPI = 90


class PlotError(Exception):
    pass


# Run folders

class Runs:
    def __init__(self, folders):
        self.folders = folders

    def find(self, bench, corner):
        for folder in self.folders:
            candidates = [os.path.join(folder, "spec", bench, corner)]
            candidates += [os.path.join(folder, child, "spec", bench, corner) for child in sorted(os.listdir(folder))]
            for candidate in candidates:
                if os.path.isdir(candidate):
                    return candidate
        return None

    def get(self, bench, corner):
        found = self.find(bench, corner)
        if found is None:
            raise PlotError(f"no run of {bench} at {corner} in {', '.join(self.folders)}")
        return found


def netlist_note(run):
    """Which blocks the run simulated extracted, from the header lines signoff writes into cells.spice."""
    path = os.path.join(run, "cells.spice")
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing, so the netlists of the run are unknown")
    with open(path, encoding="utf-8", errors="replace") as handle:
        text = handle.read()
    cells = set(re.findall(r"^\.subckt\s+(\S+)", text, flags=re.MULTILINE | re.IGNORECASE))
    extracted = set(re.findall(r"^\*\s*(\S+), extracted by the project\s*$", text, flags=re.MULTILINE))
    missing = [block for block in ANALOG_BLOCKS if block not in cells]
    if missing:
        raise PlotError(f"{path}: no subcircuit {', '.join(missing)}")

    from_layout = [block for block in ANALOG_BLOCKS if block in extracted]
    from_schematic = [block for block in ANALOG_BLOCKS if block not in extracted]
    parts = []
    if from_layout:
        parts.append("extracted " + ", ".join(from_layout))
    if from_schematic:
        parts.append("schematic " + ", ".join(from_schematic))
    if "lna_ctrl" in cells:
        parts.append("lna_ctrl in standard cells")
    return "; ".join(parts)


def common_note(runs):
    notes = {netlist_note(run) for run in runs}
    if len(notes) != 1:
        raise PlotError("the runs differ in their netlists: " + " | ".join(sorted(notes)))
    return notes.pop()


def run_temperature(run):
    path = os.path.join(run, "run.sp")
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    with open(path, encoding="utf-8", errors="replace") as handle:
        temps = re.findall(r"^\.temp\s+(\S+)\s*$", handle.read(), flags=re.MULTILINE | re.IGNORECASE)
    if len(temps) != 1:
        raise PlotError(f"{path}: {len(temps)} .temp lines, expected one")
    return float(temps[0])


def save(figure, out, source):
    figure.savefig(out, dpi=DPI, metadata={"Software": "scripts/plots.py", "Description": f"generated from {source}"})
    plt.close(figure)


# S-parameters

def read_sp(run):
    data = lna_measure.read_wrdata(os.path.join(run, "sp.txt"))
    lna_measure.strictly_increasing(data)
    names = ("s_1_1", "s_2_1", "s_2_2")
    return data.scale, {name: lna_measure.db20(np.abs(data.get(name, complex_expected=True))) for name in names}


def peak_hz(freq, level_db):
    """Peak of a curve on a log grid, refined by a parabola through the three highest points."""
    index = int(np.argmax(level_db))
    if index == 0 or index == len(freq) - 1:
        return float(freq[index])
    x = np.log(freq[index - 1:index + 2])
    y = level_db[index - 1:index + 2]
    curve = np.polyfit(x, y, 2)
    if curve[0] >= 0:
        return float(freq[index])
    return float(math.exp(-curve[1] / (2 * curve[0])))


def band_below(freq, level_db, threshold_db, around_hz):
    """Edges of the stretch around around_hz where the curve stays below threshold_db."""
    below = level_db < threshold_db
    centre = int(np.argmin(np.abs(freq - around_hz)))
    if not below[centre]:
        return None
    low = centre
    while low > 0 and below[low - 1]:
        low -= 1
    high = centre
    while high < len(freq) - 1 and below[high + 1]:
        high += 1

    def crossing(inside, outside):
        if inside == outside:
            return float(freq[inside])
        fraction = (threshold_db - level_db[inside]) / (level_db[outside] - level_db[inside])
        return float(freq[inside] + fraction * (freq[outside] - freq[inside]))

    low_hz = crossing(low, low - 1) if low > 0 else float(freq[0])
    high_hz = crossing(high, high + 1) if high < len(freq) - 1 else float(freq[-1])
    return low_hz, high_hz


def plot_sp_tt(runs, out):
    used = [runs.get(bench, "tt") for bench in ("sp_high", "sp_low")]
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    for run, bench in zip(used, ("sp_high", "sp_low")):
        freq, s = read_sp(run)
        mode = bench.split("_")[1]
        ghz = freq / 1e9
        style = MODE_STYLES[mode]
        axes[0].semilogx(ghz, s["s_2_1"], style, label=f"S21 {mode}")
        axes[1].semilogx(ghz, s["s_1_1"], style, label=f"S11 {mode}")
        axes[1].semilogx(ghz, s["s_2_2"], style, label=f"S22 {mode}", alpha=0.6)
    for axis, title in zip(axes, ("Gain", "Match")):
        axis.axvspan(2.4, 2.5, color="0.85")
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel("dB")
        axis.set_title(title)
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=8)
    axes[0].set_ylim(-30, 25)
    axes[1].set_ylim(-30, 2)
    figure.suptitle(f"S-parameters at tt ({common_note(used)})", fontsize=9)
    figure.tight_layout()
    save(figure, out, os.path.commonpath(used))


def plot_sp_corners(runs, out):
    used = {(bench, corner): runs.get(bench, corner) for bench in ("sp_high", "sp_low") for corner in CORNERS}
    figure, axes = plt.subplots(2, 3, figsize=(10, 5.6), sharex=True)
    for row, bench in enumerate(("sp_high", "sp_low")):
        mode = bench.split("_")[1]
        for corner in CORNERS:
            freq, s = read_sp(used[(bench, corner)])
            keep = (freq >= 1e9) & (freq <= 4e9)
            ghz = freq[keep] / 1e9
            for column, name in enumerate(("s_2_1", "s_1_1", "s_2_2")):
                axes[row, column].plot(ghz, s[name][keep], color=CORNER_COLORS[corner], lw=1.0, label=corner)

            s21_peak = peak_hz(freq, s["s_2_1"])
            s11_dip = peak_hz(freq, -s["s_1_1"])
            bands = []
            for threshold in (-6.0, -10.0):
                band = band_below(freq, s["s_1_1"], threshold, 2.45e9)
                edges = "nowhere" if band is None else f"{band[0] / 1e9:.2f} to {band[1] / 1e9:.2f} GHz"
                bands.append(f"below {threshold:.0f} dB {edges}")
            print(f"sparameters_corners {mode} {corner}: S21 {lna_measure.value_at(freq, s['s_2_1'], 2.4e9):.2f} dB "
                  f"at 2.4 GHz, peak at {s21_peak / 1e9:.2f} GHz, S11 least {-np.max(-s['s_1_1']):.1f} dB "
                  f"at {s11_dip / 1e9:.2f} GHz, S11 {', '.join(bands)}")

        for column, name in enumerate(("S21", "S11", "S22")):
            axis = axes[row, column]
            axis.axvspan(2.4, 2.5, color="0.88")
            axis.set_title(f"{name}, {mode} mode", fontsize=9)
            axis.grid(True, alpha=0.3)
            axis.tick_params(labelsize=8)
            if column == 0:
                axis.set_ylabel("dB", fontsize=9)
            if row == 1:
                axis.set_xlabel("frequency (GHz)", fontsize=9)
        axes[row, 0].set_ylim(-5, 20)
        axes[row, 1].set_ylim(-25, 0)
        axes[row, 2].set_ylim(-30, 0)
    axes[0, 0].legend(fontsize=8, loc="lower center")
    figure.suptitle(f"S-parameters at tt, ss_cold, ss_hot and ff_cold ({common_note(used.values())})",
                    fontsize=9)
    figure.tight_layout()
    save(figure, out, os.path.commonpath(list(used.values())))


# Noise figure

def plot_nf_band(runs, out):
    used = {corner: runs.get("noise", corner) for corner in CORNERS}
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner, run in used.items():
        data = lna_measure.read_wrdata(os.path.join(run, "noise.txt"))
        lna_measure.strictly_increasing(data)
        lna_measure.require_span(data, NF_LOW_HZ, NF_HIGH_HZ)
        kelvin = lna_measure.bench_temperature(run_temperature(run))
        density = data.get("inoise_spectrum")
        nf = np.array([lna_measure.noise_figure_db(value, kelvin, 50.0) for value in density])
        keep = (data.scale >= NF_LOW_HZ * (1 - 1e-6)) & (data.scale <= NF_HIGH_HZ * (1 + 1e-6))
        axis.plot(data.scale[keep] / 1e9, nf[keep], "o-", ms=3, lw=1.0, color=CORNER_COLORS[corner], label=corner)
        spot = lna_measure.measure_noise(os.path.join(run, "noise.txt"), run_temperature(run))["nf_db"]
        print(f"nf_band {corner}: {np.min(nf[keep]):.2f} to {np.max(nf[keep]):.2f} dB over 2.3 to 2.6 GHz, "
              f"{spot:.2f} dB at 2.4 GHz, {np.count_nonzero(keep)} points")

    axis.axvspan(2.4, 2.5, color="0.88")
    axis.axhline(NF_LIMIT_DB, color="0.4", ls="--", lw=0.8)
    axis.text(2.305, NF_LIMIT_DB - 0.08, "limit at 2.4 GHz", fontsize=8, va="top", color="0.3")
    axis.set_xlim(NF_LOW_HZ / 1e9, NF_HIGH_HZ / 1e9)
    axis.set_ylim(2, 6)
    axis.set_xlabel("frequency (GHz)", fontsize=9)
    axis.set_ylabel("noise figure (dB)", fontsize=9)
    axis.tick_params(labelsize=8)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, ncol=4, loc="lower right")
    axis.set_title(f"High-mode noise figure from .noise\n({common_note(used.values())})", fontsize=9)
    figure.tight_layout()
    save(figure, out, os.path.commonpath(list(used.values())))


# Gain settling

def plot_settle(runs, bench, out):
    run = runs.get(bench, "tt")
    wave_path = os.path.join(run, "settle.txt")
    segments_path = os.path.join(run, "segments.txt")
    segments = lna_measure.read_segments(segments_path)
    data = lna_measure.read_wrdata(wave_path)
    stamps, source, output = lna_measure.gain_envelope(data.scale, data.get("src"), data.get("rf_out"),
                                                        lna_measure.SPOT_HZ)
    gain = lna_measure.db20(output / (0.5 * np.maximum(source, 1e-300)))

    # Settling times as the bench's post script counts them
    figures = lna_measure.measure_settle(wave_path, segments_path, output="rf_out")
    settle_ns = [value for name, value in figures if name == "settle_ns"]
    if len(settle_ns) != len(segments):
        raise PlotError(f"{run}: {len(settle_ns)} settling times for {len(segments)} segments")

    event = "enable into" if bench == "settle_en" else "mode change to"
    figure, axes = plt.subplots(1, len(segments), figsize=(3.3 * len(segments), 3.3), squeeze=False)
    for axis, segment, settled in zip(axes[0], segments, settle_ns):
        since = (stamps - segment.edge) * 1e9
        span = (since >= -20) & (stamps <= segment.end + 1e-12)
        axis.plot(since[span], gain[span], lw=0.8, color="tab:blue")
        axis.axhspan(segment.static_db - lna_measure.SETTLE_BAND_DB, segment.static_db + lna_measure.SETTLE_BAND_DB,
                     color="tab:green", alpha=0.2)
        axis.axvline(0, color="0.5", lw=0.7, ls=":")
        axis.axvline(settled, color="tab:red", lw=1.0)
        axis.text(settled + 6, segment.static_db - 7.5, f"settled\n{settled:.1f} ns", fontsize=8, color="tab:red")
        axis.axvline(SETTLE_LIMIT_NS, color="0.4", lw=0.8, ls="--")
        axis.set_xlim(-20, (segment.end - segment.edge) * 1e9)
        axis.set_ylim(segment.static_db - 10, segment.static_db + 4)
        axis.set_title(f"{event} {segment.mode} mode (static S21 {segment.static_db:.1f} dB)", fontsize=8)
        axis.set_xlabel("time from the pin's edge (ns)", fontsize=8)
        axis.tick_params(labelsize=8)
        axis.grid(True, alpha=0.3)
        print(f"{os.path.splitext(os.path.basename(out))[0]}: {event} {segment.mode} at "
              f"{segment.edge * 1e9:.2f} ns settled in {settled:.1f} ns")
    axes[0][0].set_ylabel("gain (dB)", fontsize=8)
    figure.suptitle(f"{bench} at tt, gain per RF period, +-1 dB band green, 300 ns limit dashed\n"
                    f"({netlist_note(run)})", fontsize=9)
    figure.tight_layout()
    save(figure, out, run)


def plot_compression(runs, out):
    run = runs.get("compression", "tt")
    model_run = runs.get("model", "tt")
    data = lna_measure.read_wrdata(os.path.join(run, "compression.txt"))
    steps = 26
    source = fit.step_fundamentals(data.scale, data.get("src"), lna_measure.SPOT_HZ, 16, steps, 8)
    output = fit.step_fundamentals(data.scale, data.get("rf_out"), lna_measure.SPOT_HZ, 16, steps, 8)
    incident = source / 2.0
    pin_dbm = fit.dbm_of_amplitude(incident)
    circuit_db = lna_measure.db20(output / incident)

    path = os.path.join(model_run, "model_sweep.txt")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from None
    if table.shape[1] != 2 or table.shape[0] < 2:
        raise PlotError(f"{path}: expected two columns of pin_dbm and gain_db")

    figure, axis = plt.subplots(figsize=(5.0, 3.4))
    axis.plot(pin_dbm, circuit_db, "o", ms=3.5, color="tab:blue", label="transistors, whole LNA")
    axis.plot(table[:, 0], table[:, 1], "-", lw=1.2, color="tab:red", label="model, fitted to its blocks")
    axis.set_xlabel("available input power (dBm)", fontsize=8)
    axis.set_ylabel("high-mode gain (dB)", fontsize=8)
    axis.tick_params(labelsize=8)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"gain against input power at tt, 2.4 GHz\n({netlist_note(run)})", fontsize=8)
    figure.tight_layout()
    for level, gain in zip(pin_dbm, circuit_db):
        if gain < circuit_db[0] - 1.0:
            print(f"compression_tt: transistors 1 dB below small-signal at {level:.1f} dBm")
            break
    save(figure, out, run)


FIGURES = {
    "sparameters_tt": (plot_sp_tt, [("sp_high", "tt"), ("sp_low", "tt")]),
    "sparameters_corners": (plot_sp_corners, [(bench, corner) for bench in ("sp_high", "sp_low") for corner in CORNERS]),
    "nf_band": (plot_nf_band, [("noise", corner) for corner in CORNERS]),
    "settle_en_tt": (lambda runs, out: plot_settle(runs, "settle_en", out), [("settle_en", "tt")]),
    "settle_mode_tt": (lambda runs, out: plot_settle(runs, "settle_mode", out), [("settle_mode", "tt")]),
    "compression_tt": (plot_compression, [("compression", "tt"), ("model", "tt")]),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figures", nargs="*",
                        help=f"figures to draw, each of which must be drawn (default: every one the runs hold): "
                             f"{', '.join(sorted(FIGURES))}")
    parser.add_argument("--runs", nargs="+", default=["build/tt"], help="run folders, searched in this order")
    parser.add_argument("--out", default="doc/plots")
    arguments = parser.parse_args()

    unknown = [name for name in arguments.figures if name not in FIGURES]
    if unknown:
        print(f"plots: no figure {', '.join(unknown)}", file=sys.stderr)
        return 1
    for folder in arguments.runs:
        if not os.path.isdir(folder):
            print(f"plots: {folder}: no such run folder", file=sys.stderr)
            return 1
    runs = Runs(arguments.runs)

    # Choice of figures
    # Without names, a figure whose runs are missing is left out and named as such.
    wanted = arguments.figures or sorted(FIGURES)
    if not arguments.figures:
        held = []
        for name in wanted:
            missing = [f"{bench} at {corner}" for bench, corner in FIGURES[name][1] if runs.find(bench, corner) is None]
            if missing:
                print(f"plots: left out {name}, no run of {', '.join(missing)}", file=sys.stderr)
            else:
                held.append(name)
        wanted = held
        if not wanted:
            print(f"plots: the runs in {', '.join(arguments.runs)} hold no figure", file=sys.stderr)
            return 1

    os.makedirs(arguments.out, exist_ok=True)
    try:
        for name in wanted:
            draw = FIGURES[name][0]
            draw(runs, os.path.join(arguments.out, f"{name}.png"))
    except (PlotError, lna_measure.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
