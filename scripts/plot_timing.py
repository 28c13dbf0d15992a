#!/usr/bin/env python3
"""Timing diagram of lna_ctrl and the model's gain from the VCD of the directed run (ctrl_timing_tb)."""

import argparse
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# (label, scope suffix, variable) from top to bottom
LOGIC = [
    ("en", "", "en"),
    ("mode", "", "mode"),
    ("clk", "", "clk"),
    ("en_a", "dut", "en_a"),
    ("hi_a", "dut", "hi_a"),
    ("fast", "dut", "fast"),
    ("rdy", "", "rdy"),
]
GAIN = ("gain_db", "dut.xana", "gain_db")
OFF_DB = -200.0


def read_vcd(path, wanted):
    """Returns {label: [(time_ns, value)]} for the wanted (label, scope suffix, name) triples."""
    ids = {}
    scope = []
    scale_ns = None
    traces = {label: [] for label, _, _ in wanted}
    now = 0.0
    with open(path) as vcd:
        tokens = iter(vcd.read().split())
    for token in tokens:
        if token == "$timescale":
            text = ""
            for part in tokens:
                if part == "$end":
                    break
                text += part
            number = text.rstrip("munpfs") or "1"
            unit = text[len(number):]
            factors = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}
            if unit not in factors:
                raise ValueError(f"unknown timescale {text}")
            scale_ns = float(number) * factors[unit]
        elif token == "$scope":
            next(tokens)
            scope.append(next(tokens))
            next(tokens)
        elif token == "$upscope":
            scope.pop()
            next(tokens)
        elif token == "$var":
            fields = []
            for part in tokens:
                if part == "$end":
                    break
                fields.append(part)
            code, name = fields[2], fields[3]
            path_here = ".".join(scope[1:])
            for label, suffix, variable in wanted:
                if name == variable and path_here == suffix:
                    ids.setdefault(code, []).append(label)
        elif token.startswith("$"):
            if token in ("$dumpvars", "$end", "$dumpall", "$dumpon", "$dumpoff"):
                continue
            for part in tokens:
                if part == "$end":
                    break
        elif token.startswith("#"):
            if scale_ns is None:
                raise ValueError("no $timescale before the first time step")
            now = int(token[1:]) * scale_ns
        elif token[0] in "rRbB":
            code = next(tokens)
            if code in ids:
                if token[0] in "rR":
                    value = float(token[1:])
                else:
                    bits = token[1:]
                    value = float(int(bits, 2)) if set(bits) <= {"0", "1"} else math.nan
                for label in ids[code]:
                    traces[label].append((now, value))
        else:
            code = token[1:]
            if code in ids:
                value = {"0": 0.0, "1": 1.0}.get(token[0], math.nan)
                for label in ids[code]:
                    traces[label].append((now, value))
    missing = [label for label, trace in traces.items() if not trace]
    if missing:
        raise ValueError(f"{path} holds no values of {', '.join(missing)}")
    return traces


def steps(trace, end):
    times = [time for time, _ in trace] + [end]
    values = [value for _, value in trace]
    return times, values + values[-1:]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("vcd")
    parser.add_argument("png")
    args = parser.parse_args()

    try:
        traces = read_vcd(args.vcd, LOGIC + [GAIN])
    except (OSError, ValueError, StopIteration) as error:
        sys.exit(f"plot_timing: {error}")
    end = max(trace[-1][0] for trace in traces.values())

    figure, (logic_axes, gain_axes) = plt.subplots(
        2, 1, sharex=True, figsize=(7.5, 5.2), gridspec_kw={"height_ratios": [2.4, 1]})

    # logic traces stacked
    for row, (label, _, _) in enumerate(LOGIC):
        base = 1.5 * (len(LOGIC) - 1 - row)
        times, values = steps(traces[label], end)
        levels = [base + 0.8 * value for value in values]
        width = 0.5 if label == "clk" else 1.2
        logic_axes.step(times, levels, where="post", color="black" if label != "rdy" else "tab:blue",
                        linewidth=width)
    logic_axes.set_yticks([1.5 * (len(LOGIC) - 1 - row) + 0.4 for row in range(len(LOGIC))])
    logic_axes.set_yticklabels([label for label, _, _ in LOGIC])
    logic_axes.set_ylim(-0.4, 1.5 * len(LOGIC) - 0.4)
    logic_axes.tick_params(axis="y", length=0)
    for side in ("top", "right", "left"):
        logic_axes.spines[side].set_visible(False)
    logic_axes.grid(axis="x", linewidth=0.3)

    # gain over the 30 dB below its peak, lower values and the off state drawn at the bottom
    gain = traces["gain_db"]
    on_values = [value for _, value in gain if value > OFF_DB + 1]
    if not on_values:
        sys.exit("plot_timing: the model's gain never leaves the off state")
    top = math.ceil(max(on_values) / 5) * 5 + 2
    bottom = math.floor((max(on_values) - 30) / 5) * 5
    times, values = steps(gain, end)
    values = [max(value, bottom) for value in values]
    gain_axes.plot(times, values, color="tab:red", linewidth=1.2, drawstyle="steps-post")
    gain_axes.set_ylim(bottom, top)
    gain_axes.set_ylabel("gain (dB)")
    gain_axes.set_xlabel("time (ns)")
    gain_axes.set_xlim(0, end)
    gain_axes.grid(linewidth=0.3)
    for side in ("top", "right"):
        gain_axes.spines[side].set_visible(False)

    figure.tight_layout()
    figure.savefig(args.png, dpi=90, metadata={"Description": "Generated by scripts/plot_timing.py"})
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
