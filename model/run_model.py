#!/usr/bin/env python3
"""Model bench: block benches at the corner, the fit, then the real-number model in Icarus."""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import fit  # noqa: E402
from fit import FitError, MeasureError  # noqa: E402

ROOT = os.path.abspath(os.path.join(HERE, ".."))
FREQ = fit.lna_measure.SPOT_HZ
STEP_PERIODS = 16
SKIP_PERIODS = 8
SWEEP_STEPS = 16
CORE_FIRST_INCIDENT = 1e-3      # -50 dBm
FOLLOWER_FIRST_AMPLITUDE = 5e-3
STEP_DB = 3.0
PARTS = ("xlg", "xls", "xld", "xrd")
KIT_CELLS = ("sky130_fd_sc_hd__buf_2",)
SETTLE_EVENTS_NS = (10.0, 510.0, 910.0, 1300.0)
FAST_NS = 62.5                  # two clk periods of fast after each event, as settle.sp drives it
DECKS = ("stage", "source", "whole", "settle")
MODEL_SOURCES = ("model/lna_analog_model.sv", "model/lna_model_tb.sv")


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


# Run folder

def analog_parts(path):
    """The coil and Rd lines of lna_analog, with its ground as node 0."""
    found = {}
    with open(path, encoding="utf-8") as handle:
        for line in handle:
            tokens = line.split()
            if tokens and tokens[0].lower() in PARTS:
                if tokens[0].lower() in found:
                    raise FitError(f"{path}: {tokens[0]} appears twice")
                found[tokens[0].lower()] = " ".join("0" if token == "vss" else token for token in tokens)
    missing = [name for name in PARTS if name not in found]
    if missing:
        raise FitError(f"{path}: no {', '.join(missing)}")
    return [found[name] for name in PARTS]


def coil_henry(line):
    match = re.search(r"\bl=([0-9.]+)n\b", line)
    if not match or not line.split()[3] == "coil":
        raise FitError(f"not a coil instance with l in nH: {line!r}")
    return float(match.group(1)) * 1e-9


def kit_cells(path, names):
    text = []
    with open(path, encoding="utf-8") as handle:
        keep = False
        for line in handle:
            tokens = line.split()
            if tokens[:1] == [".subckt"] and tokens[1] in names:
                keep = True
            if keep:
                text.append(line)
            if keep and tokens[:1] == [".ends"]:
                keep = False
    if sum(1 for line in text if line.startswith(".subckt")) != len(names):
        raise FitError(f"{path}: missing one of {', '.join(names)}")
    return "".join(text)


def prepare(run):
    fit.lna_measure.copy_signoff_inputs(run, FitError)

    parts = analog_parts(os.path.join(ROOT, "blocks", "lna_analog.spice"))
    with open(os.path.join(run, "parts.spice"), "w", encoding="utf-8") as handle:
        handle.write("* Coils and Rd of lna_analog, copied by model/run_model.py\n" + "\n".join(parts) + "\n")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    with open(os.path.join(run, "kitcells.spice"), "w", encoding="utf-8") as handle:
        handle.write("* Kit cells copied by model/run_model.py\n" + kit_cells(kit, KIT_CELLS))

    for deck in (*(f"{name}.sp" for name in DECKS), "stage_circuit.inc"):
        with open(os.path.join(HERE, "decks", deck), encoding="utf-8") as handle:
            text = handle.read().replace("$ROOT", ROOT)
        with open(os.path.join(run, deck), "w", encoding="utf-8") as handle:
            handle.write(text)
    return {"lg": coil_henry(parts[0])}


def ngspice(run, deck):
    return fit.lna_measure.run_ngspice(run, deck, FitError)


# Parameters

def small_signal(run, mode):
    """Y-parameters of the core with its drain node, and the follower's gain and input admittance."""
    v1, i1_a, i2_a = fit.ac_point(os.path.join(run, f"port1_{mode}.txt"), ["in_core", "i(vmi)", "i(vport2)"])
    v2, i1_b, i2_b = fit.ac_point(os.path.join(run, f"port2_{mode}.txt"), ["d", "i(vmi)", "i(vport2)"])
    vfin, vfout, ifin = fit.ac_point(os.path.join(run, f"follower_{mode}.txt"), ["fin", "fout", "i(vfin)"])
    for name, value in (("port 1", v1), ("port 2", v2), ("follower input", vfin)):
        if abs(value) < 1e-9:
            raise FitError(f"{mode}: {name} voltage is zero")

    # ngspice's source current flows from + to - inside the source. vmi's is the current into the
    # core's input, and the current into d from port 2 is -i(vport2), as vfin's into the follower is -i.
    return {
        "Y11": i1_a / v1,
        "Y21": -i2_a / v1,
        "Y12": i1_b / v2,
        "Y22": -i2_b / v2,
        "Yf": -ifin / vfin,
        "Av": abs(vfout / vfin),
    }


def noise_db(run, mode):
    path = os.path.join(run, f"noise_{mode}.txt")
    data = fit.lna_measure.read_wrdata(path)
    density = data.get("inoise_spectrum")
    if density.size != 1 or not density[0] > 0:
        raise FitError(f"{path}: expected one positive inoise_spectrum point")
    kelvin = fit.lna_measure.bench_temperature(None)
    return fit.lna_measure.noise_figure_db(float(density[0]), kelvin, fit.SOURCE_OHM)


def sweeps(run):
    data = fit.lna_measure.read_wrdata(os.path.join(run, "sweep_high.txt"))
    time = data.scale
    # The deck's source steps its EMF, which is twice the incident wave.
    core_drive = CORE_FIRST_INCIDENT * 10.0 ** (np.arange(SWEEP_STEPS) * STEP_DB / 20.0)
    follower_drive = FOLLOWER_FIRST_AMPLITUDE * 10.0 ** (np.arange(SWEEP_STEPS) * STEP_DB / 20.0)
    drain = fit.step_fundamentals(time, data.get("d"), FREQ, STEP_PERIODS, SWEEP_STEPS, SKIP_PERIODS)
    follower_in = fit.step_fundamentals(time, data.get("fin"), FREQ, STEP_PERIODS, SWEEP_STEPS, SKIP_PERIODS)
    follower_out = fit.step_fundamentals(time, data.get("fout"), FREQ, STEP_PERIODS, SWEEP_STEPS, SKIP_PERIODS)
    if not np.allclose(follower_in, follower_drive, rtol=0.02):
        raise FitError("follower drive differs from its schedule by more than 2%")
    return core_drive, drain, follower_in, follower_out


def settling(run):
    data = fit.lna_measure.read_wrdata(os.path.join(run, "settle.txt"))
    time = data.scale
    current = np.abs(data.get("i(vmd)"))
    events = [t * 1e-9 for t in SETTLE_EVENTS_NS]

    # The fall of fast kicks the bias chain once more, two clk periods after the edge. The approach
    # is timed before it, because a kick above a tenth of the step would pass for a slow tail (40 ns
    # at ff_cold on the extracted 3.5 mA design).
    timed = [(start, end, start + FAST_NS * 1e-9) for start, end in zip(events, events[1:])]
    enable, to_low, to_high = (fit.first_order_settling(time, current, *window) for window in timed)
    return enable, to_low, to_high


def fit_parameters(run, lg):
    parameters = {}
    omega = 2.0 * math.pi * FREQ
    zs = complex(fit.SOURCE_OHM + omega * lg / 5.4, omega * lg)
    parameters["ZsRe"], parameters["ZsIm"] = zs.real, zs.imag

    for mode, suffix in (("high", "High"), ("low", "Low")):
        values = small_signal(run, mode)
        for name in ("Y11", "Y12", "Y21", "Y22", "Yf"):
            parameters[f"{name}{suffix}Re"] = values[name].real
            parameters[f"{name}{suffix}Im"] = values[name].imag
        parameters[f"Av{suffix}"] = values["Av"]
        parameters[f"Nf{suffix}Db"] = noise_db(run, mode)

    # Compression of each stage, normalised to its own small-signal slope
    core_drive, drain, follower_in, follower_out = sweeps(run)
    a1, a3, a5, top = fit.fit_odd_curve(core_drive, drain)
    parameters.update(CoreC3=a3 / a1, CoreC5=a5 / a1, CoreMax=top)
    b1, b3, b5, top = fit.fit_odd_curve(follower_in, follower_out)
    parameters.update(FollowerC3=b3 / b1, FollowerC5=b5 / b1, FollowerMax=top)

    enable, to_low, to_high = settling(run)
    parameters.update(EnableDeadNs=enable[0] * 1e9, EnableTauNs=enable[1] * 1e9,
                      ModeDeadNs=max(to_low[0], to_high[0]) * 1e9, ModeTauNs=max(to_low[1], to_high[1]) * 1e9)
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise FitError(f"parameter {name} is not finite")
    return parameters


def write_parameters(run, parameters):
    path = os.path.join(run, "model_parameters.svh")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("// Written by model/run_model.py from the block benches of this corner\n")
        for name, value in parameters.items():
            handle.write(f"defparam lna_model_tb.dut.{name} = {value:.9g};\n")
    return path


# The model

def run_model(run):
    binary = os.path.join(run, "lna_model_tb.vvp")
    sources = [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    compile_result = subprocess.run(
        ["iverilog", "-g2012", "-DMODEL_PARAMETERS", "-I", run, "-o", binary, *sources],
        capture_output=True, text=True)
    if compile_result.returncode != 0:
        raise FitError(f"iverilog failed: {compile_result.stderr.strip()[:400]}")
    result = subprocess.run(["vvp", "-n", binary], cwd=run, capture_output=True, text=True)
    with open(os.path.join(run, "model.log"), "w", encoding="utf-8") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FitError(f"vvp failed ({result.returncode}): {result.stderr.strip()[:400]}")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"\s*([a-z0-9_]+) = (\S+)\s*", line)
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise FitError(f"model printed {line.strip()!r}")
            figures[match.group(1)] = value
    for name in ("s21_high_db", "s21_low_db", "iip3_dbm"):
        if name not in figures:
            raise FitError(f"model printed no {name}")
    return figures


def whole_s21_db(run):
    (s21,) = fit.ac_point(os.path.join(run, "whole.txt"), ["s21"])
    return 20.0 * math.log10(abs(s21))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    run = args.run or os.environ.get("SIGNOFF_DIR")
    if not run:
        fail("no run folder: give --run or run through signoff")
    run = os.path.abspath(run)
    os.makedirs(run, exist_ok=True)
    try:
        lg = prepare(run)["lg"]
        for deck in DECKS:
            ngspice(run, deck)
        parameters = fit_parameters(run, lg)
        write_parameters(run, parameters)
        figures = run_model(run)
        circuit_db = whole_s21_db(run)
    except (MeasureError, OSError) as error:
        fail(str(error))

    print(f"s21_err_db = {abs(figures['s21_high_db'] - circuit_db):.4f}")
    print(f"iip3_dbm = {figures['iip3_dbm']:.3f}")
    print(f"s21_model_high_db = {figures['s21_high_db']:.3f}")
    print(f"s21_circuit_high_db = {circuit_db:.3f}")
    print(f"s21_model_low_db = {figures['s21_low_db']:.3f}")
    print(f"nf_model_high_db = {parameters['NfHighDb']:.3f}")
    print(f"enable_tau_ns = {parameters['EnableTauNs']:.2f}")
    print(f"mode_tau_ns = {parameters['ModeTauNs']:.2f}")


if __name__ == "__main__":
    main()
