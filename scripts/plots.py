#!/usr/bin/env python3
"""Datasheet plots from the run folders that `make tt` leaves in build/tt."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import lna_measure  # noqa: E402


def sparams(folder, bench):
    data = lna_measure.read_wrdata(os.path.join(folder, "spec", bench, "tt", "sp.txt"))
    return data.scale, {name: data.get(name, complex_expected=True) for name in ("s_1_1", "s_2_1", "s_2_2")}


def plot_sp(folder, out):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    for bench, style in (("sp_high", "-"), ("sp_low", "--")):
        freq, s = sparams(folder, bench)
        mode = bench.split("_")[1]
        ghz = freq / 1e9
        axes[0].semilogx(ghz, lna_measure.db20(np.abs(s["s_2_1"])), style, label=f"S21 {mode}")
        axes[1].semilogx(ghz, lna_measure.db20(np.abs(s["s_1_1"])), style, label=f"S11 {mode}")
        axes[1].semilogx(ghz, lna_measure.db20(np.abs(s["s_2_2"])), style, label=f"S22 {mode}", alpha=0.6)
    for axis, title in zip(axes, ("Gain", "Match")):
        axis.axvspan(2.4, 2.5, color="0.85")
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel("dB")
        axis.set_title(title)
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=8)
    axes[0].set_ylim(-30, 25)
    axes[1].set_ylim(-30, 2)
    figure.suptitle("S-parameters at tt, schematic", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def plot_settle(folder, out):
    run = os.path.join(folder, "spec", "settle_en", "tt")
    data = lna_measure.read_wrdata(os.path.join(run, "settle.txt"))
    stamps, source, output = lna_measure.gain_envelope(data.scale, data.get("src"), data.get("rf_out"),
                                                        lna_measure.SPOT_HZ)
    with np.errstate(divide="ignore"):
        gain = lna_measure.db20(output / (source / 2.0))
    segments = lna_measure.read_segments(os.path.join(run, "segments.txt"))
    figure, axis = plt.subplots(figsize=(9, 3.2))
    axis.plot(stamps * 1e9, gain, lw=0.8, label="gain per RF period")
    for segment in segments:
        axis.axvline(segment.edge * 1e9, color="0.5", lw=0.6, ls=":")
        axis.hlines([segment.static_db - 1, segment.static_db + 1], segment.edge * 1e9, segment.end * 1e9,
                    colors="tab:red", lw=0.6)
    axis.set_ylim(-20, 22)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("gain (dB)")
    axis.set_title("settle_en at tt, schematic: enable into high, low, then high (pin edges dotted, +-1 dB red)",
                   fontsize=9)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/tt")
    parser.add_argument("--out", default="doc/plots")
    arguments = parser.parse_args()
    plot_sp(arguments.runs, os.path.join(arguments.out, "sparameters_tt.png"))
    plot_settle(arguments.runs, os.path.join(arguments.out, "settle_en_tt.png"))


if __name__ == "__main__":
    main()
