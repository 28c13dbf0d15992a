#!/usr/bin/env python3
"""VCO phase noise at 1 MHz offset, estimated from impulse sensitivity functions of the oscillating VCO."""

import argparse
import importlib.util
import math
import os
import re
import sys

for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

specification = importlib.util.spec_from_file_location("lna_measure", os.path.join(HERE, "lna_measure.py"))
lna_measure = importlib.util.module_from_spec(specification)
specification.loader.exec_module(lna_measure)
MeasureError = lna_measure.MeasureError
BOLTZMANN = lna_measure.BOLTZMANN

OFFSET_HZ = 1e6
MODES = (("high", "{vdd}"), ("low", "0"))
NODES = ("vo_p", "vo_n", "vtail")
PHASES = 32
GRID = 256

# Transient
# Charges of 1% of the node's charge swing and vtail impulses of 0.3 V for 20 ps stay linear: half and
# twice those moved pn by under 0.1 dB at tt. 7.5 ps steps moved it by 0.03 dB against 15 ps.
SETTLE_S = 30e-9
REFERENCE_S = 5e-9
MAX_STEP_S = 15e-12
GAP_PERIODS = 7
RELAX_PERIODS = 4
PULSE_S = 10e-12
CHARGE_FRACTION = 0.01
TAIL_VOLT_SECONDS = 3e-12
LEAST_CROSSINGS = 3
AMPLITUDE_TOLERANCE = 0.2
HARMONICS = 8
DRIFT_DEGREE = 4

# vtail steps for the frequency sensitivity
TAIL_STEP_V = 5e-3
PLATEAU_S = 8e-9
MEASURE_S = 4e-9
RAMP_S = 50e-12

# Noise sources
# gamma of the pair's channel noise. The devices are short, so we take 1 rather than 2/3.
PAIR_GAMMA = 1.0
COIL_Q = 5.4

CORE = "xcore"
COIL = "xlt"
PAIR_MODELS = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt")
TAIL_MODEL = "sky130_fd_pr__pfet_01v8"


class BenchError(Exception):
    pass


def fail(message):
    print(f"vco_pnoise: {message}", file=sys.stderr)
    sys.exit(1)


# Waveforms

def zero_crossings(time, signal):
    """Times of the zero crossings of signal, each from a cubic through the four samples around it, and which rise."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    below = signal < 0
    sign_change = np.nonzero(below[:-1] != below[1:])[0]
    sign_change = sign_change[(sign_change >= 1) & (sign_change + 2 < len(time))]
    rising = signal[sign_change + 1] > signal[sign_change]
    left, right = sign_change, sign_change + 1
    estimate = time[left] - signal[left] * (time[right] - time[left]) / (signal[right] - signal[left])

    # Newton steps on the Lagrange cubic
    points = np.stack([sign_change - 1, sign_change, sign_change + 1, sign_change + 2], axis=1)
    knots, values = time[points], signal[points]
    for _ in range(4):
        value = np.zeros_like(estimate)
        slope = np.zeros_like(estimate)
        for a in range(4):
            basis = np.ones_like(estimate)
            derivative = np.zeros_like(estimate)
            for b in range(4):
                if b != a:
                    factor = (estimate - knots[:, b]) / (knots[:, a] - knots[:, b])
                    derivative = derivative * factor + basis / (knots[:, a] - knots[:, b])
                    basis = basis * factor
            value += values[:, a] * basis
            slope += values[:, a] * derivative
        estimate = estimate - value / slope
        estimate = np.clip(estimate, time[left], time[right])
    return estimate, rising


def cycle_count(crossings, period):
    """Whole-period index of each crossing of one kind, robust to a slow drift of the period."""
    steps = np.rint(np.diff(crossings) / period).astype(int)
    if np.any(steps < 1):
        raise MeasureError("two crossings of one kind within half a period: the waveform is not a clean oscillation")
    return np.concatenate([[0], np.cumsum(steps)])


def phase_steps(time, signal, injections, period, relax_periods=RELAX_PERIODS, gap_periods=GAP_PERIODS):
    """Phase step and oscillation phase at each injection time.

    Each injection's reference is the run of crossings just before it, and its result the run just after
    it, once the amplitude has relaxed. Both are fitted with one period shared by the whole record, so the
    step is the change of the crossings' offset across the injection. Phase is that of v = A sin(phase), so
    a positive step is an advance (earlier crossings).
    """
    injections = np.asarray(injections, dtype=float)
    if len(injections) == 0 or np.any(np.diff(injections) <= 0):
        raise MeasureError("injection times must be given in increasing order")
    crossings, rising = zero_crossings(time, signal)
    if np.count_nonzero(rising) < 2:
        raise MeasureError("no oscillation: fewer than two rising zero crossings")
    guard = PULSE_S + 0.02 * period
    bounds = np.concatenate([[injections[0] - gap_periods * period], injections,
                             [injections[-1] + gap_periods * period]])

    window = np.full(len(crossings), -1)
    for index in range(len(bounds) - 1):
        start = bounds[index] + (relax_periods * period if index > 0 else 0.0)
        inside = (crossings >= start) & (crossings <= bounds[index + 1] - guard)
        count = np.count_nonzero(inside)
        if count < LEAST_CROSSINGS:
            where = "before the first injection" if index == 0 else f"after injection {index - 1}"
            raise MeasureError(f"{count} zero crossings {where}: the oscillation died or the record ends too soon")
        window[inside] = index
    used = window >= 0
    crossings, rising, window = crossings[used], rising[used], window[used]

    # Linear fit: an offset per window, the period, the falling edges' offset and a slow drift
    origin = crossings[rising][0]
    count = np.zeros(len(crossings))
    count[rising] = cycle_count(crossings[rising], period)
    falling_start = np.rint((crossings[~rising][0] - origin) / period - 0.5)
    count[~rising] = falling_start + cycle_count(crossings[~rising], period)
    span = max(count[-1], 1.0)
    windows = len(bounds) - 1
    drift = np.polynomial.legendre.legvander(2.0 * count / span - 1.0, DRIFT_DEGREE)[:, 2:]
    design = np.hstack([np.zeros((len(crossings), windows)), count[:, None], (~rising)[:, None], drift])
    design[np.arange(len(crossings)), window] = 1.0
    solution, *_ = np.linalg.lstsq(design, (crossings - origin) / period, rcond=None)
    residual = (crossings - origin) / period - design @ solution
    offsets, fitted_period = solution[:windows] * period, solution[windows] * period

    def rising_at(cycles, index):
        shape = np.polynomial.legendre.legvander(np.array([2.0 * cycles / span - 1.0]), DRIFT_DEGREE)[0, 2:]
        return origin + offsets[index] + cycles * fitted_period + float(shape @ solution[windows + 2:]) * period

    steps = -2.0 * np.pi * np.diff(offsets) / fitted_period
    phases = np.empty(len(injections))
    for index, moment in enumerate(injections):
        cycles = math.floor((moment - origin - offsets[index]) / fitted_period)
        phases[index] = (2.0 * np.pi * (moment - rising_at(cycles, index)) / fitted_period) % (2.0 * np.pi)
    return {"steps": steps, "phases": phases, "period": fitted_period,
            "residual": float(np.sqrt(np.mean(residual ** 2))) * period}


def fourier_fit(phases, values, harmonics=HARMONICS, grid=GRID):
    """A periodic function sampled at scattered phases, as a least-squares Fourier series on a uniform grid.

    32 samples carry harmonics up to 16. What alternates from one sample to the next (the sign pattern
    of the injections times anything the same for both signs) sits near the 16th and is left out.
    """
    phases = np.asarray(phases, dtype=float)
    if len(phases) < 2 * harmonics + 1:
        raise MeasureError(f"{len(phases)} samples cannot carry {harmonics} harmonics")

    def basis(angle):
        columns = [np.ones_like(angle)]
        for order in range(1, harmonics + 1):
            columns += [np.cos(order * angle), np.sin(order * angle)]
        return np.stack(columns, axis=1)

    coefficients, *_ = np.linalg.lstsq(basis(phases), np.asarray(values, dtype=float), rcond=None)
    return basis(np.arange(grid) * 2.0 * np.pi / grid) @ coefficients


def fold(time, values, rising, grid=GRID):
    """values averaged over the cycles between successive rising crossings, on a uniform phase grid."""
    if len(rising) < 2:
        raise MeasureError("no whole cycle to fold")
    fraction = np.arange(grid) / grid
    samples = [np.interp(start + fraction * (stop - start), time, values) for start, stop in zip(rising, rising[1:])]
    return np.mean(samples, axis=0)


def phase_noise(isf, density, q_max, offset_hz=OFFSET_HZ):
    """Single-sideband phase noise (1/Hz) of a noise source of density density(phase) seen through isf(phase).

    Both are sampled on one uniform phase grid. For a white, stationary source this is
    isf_rms^2 density / (2 q_max^2 (2 pi offset)^2), equation 3.5 of Circuit Design and Technological
    Limitations of Silicon RFICs for Wireless Applications (section 3.2), and a source that varies over
    the cycle weights the ISF as in its section 3.3.
    """
    isf = np.asarray(isf, dtype=float)
    density = np.broadcast_to(np.asarray(density, dtype=float), isf.shape)
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    return float(np.mean(isf ** 2 * density)) / (2.0 * q_max ** 2 * (2.0 * np.pi * offset_hz) ** 2)


def leeson(kelvin, amplitude, rp, f0, q, offset_hz=OFFSET_HZ):
    """Leeson's phase noise (1/Hz) of the tank alone, F = 1."""
    power = amplitude ** 2 / (2.0 * rp)
    return 2.0 * BOLTZMANN * kelvin / power * (f0 / (2.0 * q * offset_hz)) ** 2


def db10(value):
    return 10.0 * math.log10(value) if value > 0 else lna_measure.DB_FLOOR


def peak(time, signal):
    """Largest value of signal, refined by a parabola through the three samples around it."""
    index = int(np.argmax(signal))
    if index == 0 or index == len(signal) - 1:
        return float(signal[index])
    curve = np.polyfit(time[index - 1:index + 2] - time[index], signal[index - 1:index + 2], 2)
    if curve[0] >= 0:
        return float(signal[index])
    return float(np.polyval(curve, -curve[1] / (2.0 * curve[0])))


def amplitude(time, signal, rising):
    """Mean differential peak over the whole cycles between the rising crossings."""
    peaks = []
    for start, stop in zip(rising, rising[1:]):
        inside = (time >= start) & (time <= stop)
        peaks.append((peak(time[inside], signal[inside]) + peak(time[inside], -signal[inside])) / 2.0)
    if not peaks:
        raise MeasureError("no whole cycle for the amplitude")
    return float(np.mean(peaks))


def pulse_area(time, signal, moment, period, half_width=PULSE_S):
    """Volt-seconds that a short pulse at moment adds to a periodic signal, against the cycle before."""
    start, stop = moment - half_width - 0.05 * period, moment + half_width + 0.05 * period
    inside = (time > start) & (time < stop)
    stamps = np.concatenate([[start], time[inside], [stop]])
    excess = np.interp(stamps, time, signal) - np.interp(stamps - period, time, signal)
    return float(np.sum((excess[1:] + excess[:-1]) * np.diff(stamps)) / 2.0)


def tail_sensitivity(time, signal, core_tail, windows):
    """Frequency change per volt on the core's vtail input, from whole cycles in each (start, stop) window."""
    frequencies, volts = [], []
    crossings, rising = zero_crossings(time, signal)
    for start, stop in windows:
        inside = crossings[rising & (crossings >= start) & (crossings <= stop)]
        if len(inside) < 3:
            raise MeasureError(f"fewer than three rising zero crossings from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
        count = cycle_count(inside, float(np.median(np.diff(inside))))
        frequencies.append(1.0 / np.polyfit(count, inside, 1)[0])
        span = (time >= inside[0]) & (time <= inside[-1])
        volts.append(np.trapezoid(core_tail[span], time[span]) / (time[span][-1] - time[span][0]))
    if abs(volts[-1] - volts[0]) < 0.1 * TAIL_STEP_V:
        moved = abs(volts[-1] - volts[0]) * 1e3
        raise MeasureError(f"the vtail steps moved the core's vtail input by only {moved:.3g} mV")
    return (frequencies[-1] - frequencies[0]) / (volts[-1] - volts[0])


# Netlist

def subcircuit_lines(text, name):
    """The instance lines of one .subckt, with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    body, ports, inside = [], None, False
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name:
            inside, ports = True, [token.lower() for token in tokens[2:] if "=" not in token]
        elif inside and tokens[0].lower().startswith(".ends"):
            return ports, body
        elif inside:
            body.append([token.lower() for token in tokens])
    raise BenchError(f"no complete .subckt {name} in the netlist")


def core_devices(text):
    """Cross-coupled devices (with the tank node they drive) and tail devices of vco_core."""
    ports, body = subcircuit_lines(text, "vco_core")
    if len(ports) != 6:
        raise BenchError(f"vco_core has {len(ports)} ports, expected vo_p vo_n vtune vtail vdda vss")
    tank, gate_port = ports[:2], ports[3]
    pair, tail = [], []
    for tokens in body:
        if not tokens[0].startswith("x"):
            continue
        plain = [token for token in tokens[1:] if "=" not in token]
        if len(plain) != 5:
            continue
        drain, gate, source, _, model = plain
        if model in PAIR_MODELS and gate in tank:
            node = drain if drain in tank else source
            if node not in tank or node == gate:
                raise BenchError(f"{tokens[0]} in vco_core: {model} gated by the tank but not driving its other node")
            pair.append((f"@m.{CORE}.{tokens[0]}.m{model}[gm]", tank.index(node)))
        elif model == TAIL_MODEL and gate == gate_port:
            tail.append(tuple(f"@m.{CORE}.{tokens[0]}.m{model}[{what}]" for what in ("gm", "gds")))
    if not any(side == 0 for _, side in pair) or not any(side == 1 for _, side in pair):
        raise BenchError("vco_core: no cross-coupled device on one of the tank nodes")
    if not tail:
        raise BenchError(f"vco_core: no {TAIL_MODEL} with its gate on {gate_port}")
    return pair, tail


# Run folder and ngspice

def prepare(run):
    lna_measure.copy_signoff_inputs(run, BenchError)
    with open(os.path.join(run, "cells.spice"), encoding="utf-8") as handle:
        return core_devices(handle.read())


def instances(path, core_tail="vtail"):
    """The subcircuit instances of a file by name, with vss as node 0 and the core's vtail renamed."""
    found = {}
    with open(path, encoding="utf-8") as handle:
        for line in handle:
            tokens = ["0" if token == "vss" else token for token in line.split()]
            if tokens and tokens[0].lower().startswith("x"):
                if tokens[0].lower() == CORE:
                    tokens = [core_tail if token == "vtail" else token for token in tokens]
                found[tokens[0].lower()] = tokens
    return found


def check_wiring(template):
    """The deck must wire the leaf blocks exactly as vco_analog does, with vinj in the core's vtail input."""
    wanted = instances(os.path.join(ROOT, "blocks", "vco_analog.spice"), core_tail="vtail_core")
    found = instances(os.path.join(HERE, template))
    if found != wanted:
        differ = sorted(name for name in set(wanted) | set(found) if wanted.get(name) != found.get(name))
        raise BenchError(f"{template} wires {', '.join(differ)} otherwise than blocks/vco_analog.spice")


def write_deck(run, template, name, values):
    with open(os.path.join(HERE, template), encoding="utf-8") as handle:
        text = handle.read()
    values = {"ROOT": ROOT, **values}
    text = re.sub(r"\$([A-Z_]+)\b", lambda match: str(values[match[1]]) if match[1] in values else match[0], text)
    left = re.findall(r"\$[A-Z_]+\b", text)
    if left:
        raise BenchError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    title, _, body = text.partition("\n")
    with open(os.path.join(run, f"{name}.sp"), "w", encoding="utf-8") as handle:
        handle.write(f"{title}\n.include header.spice\n.include cells.spice\n{body}")


def ngspice(run, deck):
    return lna_measure.run_ngspice(run, deck, BenchError)


def printed(log, name):
    match = re.search(rf"^{re.escape(name)} = (\S+)", log, re.MULTILINE)
    if not match:
        raise BenchError(f"ngspice printed no {name}")
    return float(match.group(1))


# Injection schedule

def schedule(period, q_max):
    """Time, node and amount of every injection: charge in C for the tank nodes, volt-seconds for vtail.

    The nodes take turns, and each injection lands 1/96 of a period later in the cycle than the last, so
    every node sees 32 phases 1/32 of a period apart. Each node's injections alternate in sign.
    """
    spacing = (GAP_PERIODS + 1.0 / (len(NODES) * PHASES)) * period
    events = []
    for index in range(len(NODES) * PHASES):
        node = NODES[index % len(NODES)]
        sign = 1.0 if (index // len(NODES)) % 2 == 0 else -1.0
        amount = TAIL_VOLT_SECONDS if node == "vtail" else CHARGE_FRACTION * q_max
        events.append((SETTLE_S + index * spacing, node, sign * amount))
    return events


def triangles(events, node):
    """pwl points of triangles whose areas are the events' amounts, for one node."""
    points = []
    for moment, where, amount in events:
        if where == node:
            height = amount / PULSE_S
            points += [f"{moment - PULSE_S:.6e} 0", f"{moment:.6e} {height:.6e}", f"{moment + PULSE_S:.6e} 0"]
    return points


def tail_steps(start):
    """pwl points that hold vinj at -TAIL_STEP_V, then at +TAIL_STEP_V, and the window that measures each level."""
    points, windows, held = [], [], 0.0
    for level in (-TAIL_STEP_V, TAIL_STEP_V):
        points += [f"{start:.6e} {held:.6e}", f"{start + RAMP_S:.6e} {level:.6e}"]
        windows.append((start + PLATEAU_S - MEASURE_S, start + PLATEAU_S))
        start, held = start + PLATEAU_S, level
    return points, windows, start


def pwl(points):
    return "\n+ ".join(points)


# One mode

def unperturbed(data, pair, tail, settle=SETTLE_S):
    """Period, amplitude and device conductances over the whole cycles after settle."""
    time = data.scale
    differential = data.get("vo_p") - data.get("vo_n")
    crossings, rising = zero_crossings(time, differential)
    rising_times = crossings[rising & (crossings >= settle)]
    if len(rising_times) < 3:
        raise MeasureError(f"{data.path}: fewer than three rising zero crossings after {settle * 1e9:g} ns")
    period = float(np.mean(np.diff(rising_times)))
    conductance = {name: fold(time, data.get(name), rising_times) for name, _ in pair}
    for names in tail:
        for name in names:
            conductance[name] = fold(time, data.get(name), rising_times)
    return period, amplitude(time, differential, rising_times), conductance


def isf_by_node(data, events, period):
    """Phases and phase steps per unit injected, for each node."""
    time = data.scale
    result = phase_steps(time, data.get("vo_p") - data.get("vo_n"), [moment for moment, _, _ in events], period)
    core_tail = data.get("vtail_core")
    isf = {}
    for node in NODES:
        chosen = [index for index, (_, where, _) in enumerate(events) if where == node]
        if len(chosen) < PHASES:
            raise MeasureError(f"{len(chosen)} injections on {node}, expected {PHASES}")
        if node == "vtail":
            # The hold capacitor shares the pulse with the core's gate capacitance, so the
            # volt-seconds that reach the core's vtail input are measured rather than assumed.
            amounts = np.array([pulse_area(time, core_tail, events[index][0], period) for index in chosen])
        else:
            amounts = np.array([events[index][2] for index in chosen])
        if np.any(amounts == 0) or np.sum(np.sign(amounts)) != 0:
            raise MeasureError(f"the injections on {node} do not alternate in sign")

        # Every breakpoint of the pulses restarts ngspice's integration at first order, which shifts
        # the phase by a few 1e-4 rad whatever the pulse's size. The signs alternate, so that shift
        # is the node's mean step, and the ISF's own mean survives its removal.
        steps = result["steps"][chosen]
        isf[node] = (result["phases"][chosen], (steps - np.mean(steps)) / amounts)
    return isf, result


def check_amplitude(data, events, period, reference):
    time = data.scale
    differential = data.get("vo_p") - data.get("vo_n")
    last = events[-1][0]
    final = (time > last + RELAX_PERIODS * period) & (time < last + GAP_PERIODS * period)
    if not np.any(final):
        raise MeasureError(f"{data.path}: the record ends before the last injection has relaxed")
    swing = float(np.max(np.abs(differential[final])))
    if abs(swing / reference - 1.0) > AMPLITUDE_TOLERANCE:
        raise MeasureError(f"{data.path}: amplitude {swing:.4g} V after the injections, {reference:.4g} V before")


def tank_frequency(period, step):
    """Frequency of the LC tank that the trapezoidal rule at a fixed step runs at the given period.

    The rule turns omega into (2 / step) atan(omega step / 2), (omega step)^2 / 12 slow, which is 0.4%
    at 15 ps and 2.4 GHz. A step of 0 leaves the period as it is.
    """
    if step == 0:
        return 1.0 / period
    return math.tan(math.pi * step / period) / (math.pi * step)


def estimate(kelvin, isf, conductance, pair, tail, oscillation, bias_density):
    f0, amp, inductance, series_ohm, kvtail = (oscillation[name] for name in
                                               ("f0", "amp", "inductance", "series_ohm", "kvtail"))
    omega = 2.0 * np.pi * f0

    # Node capacitance from f0 and the coil, 2 / (omega^2 L), and the coil's loss as Rp across the tank
    node_capacitance = 2.0 / (omega ** 2 * inductance)
    q_max = node_capacitance * amp / 2.0
    tank_q = omega * inductance / series_ohm
    rp = series_ohm * (1.0 + tank_q ** 2)

    # Tank ISFs are normalised to the node's charge swing, the vtail ISF stays in rad per volt-second
    grid = {node: fourier_fit(*isf[node]) * (1.0 if node == "vtail" else q_max) for node in NODES}
    tank = phase_noise(grid["vo_p"] - grid["vo_n"], 4.0 * BOLTZMANN * kelvin / rp, q_max)

    # Each pair device's 4kT gamma gm(t) into the tank node it drives
    pair_noise = sum(phase_noise(grid[NODES[side]], 4.0 * BOLTZMANN * kelvin * PAIR_GAMMA * conductance[name], q_max)
                     for name, side in pair)

    # The vtail ISF's mean is the frequency sensitivity. The impulses reach it only once the amplitude
    # has settled, which can take longer than their spacing, so the mean comes from the vtail steps.
    impulse_mean = float(np.mean(grid["vtail"]))
    vtail_isf = grid["vtail"] - impulse_mean + 2.0 * np.pi * kvtail

    # Tail channel noise 4kT (gm + gds): gds in deep triode, gm in saturation, referred to its gate by gm
    tail_gm = sum(conductance[gm] for gm, _ in tail)
    tail_channel = sum(conductance[gm] + conductance[gds] for gm, gds in tail)
    if np.any(tail_gm <= 0):
        raise MeasureError("the tail's gm reaches zero within the cycle")
    tail_noise = phase_noise(vtail_isf, 4.0 * BOLTZMANN * kelvin * tail_channel / tail_gm ** 2, 1.0)

    # At 1 MHz the bias only moves the frequency: (df/dv)^2 S / (2 fm^2)
    bias_noise = kvtail ** 2 * bias_density ** 2 / (2.0 * OFFSET_HZ ** 2)

    return {
        "f0": f0, "amp": amp, "q_max": q_max, "rp": rp,
        "total": tank + pair_noise + tail_noise + bias_noise,
        "tank": tank, "pair": pair_noise, "tail": tail_noise, "bias": bias_noise,
        "leeson": leeson(kelvin, amp, rp, f0, COIL_Q),
        "kvtail": kvtail, "kvtail_impulses": impulse_mean / (2.0 * np.pi),
        "triode": float(np.mean(sum(conductance[gds] for _, gds in tail) / tail_channel)),
    }


def noise_density(run, mode):
    data = lna_measure.read_wrdata(os.path.join(run, f"noise_{mode}.txt"))
    density = data.get("onoise_spectrum")
    if density.size != 1 or not math.isclose(float(data.scale[0]), OFFSET_HZ, rel_tol=1e-6):
        raise MeasureError(f"{data.path}: expected one point at {OFFSET_HZ:g} Hz")
    if not density[0] >= 0:
        raise MeasureError(f"{data.path}: negative noise density")
    return float(density[0])


def plan(run, mode, pair, tail):
    """The undisturbed oscillation of the reference run, and the injections and vtail steps it sets."""
    with open(os.path.join(run, f"reference_{mode}.log"), encoding="utf-8", errors="replace") as handle:
        log = handle.read()
    data = lna_measure.read_wrdata(os.path.join(run, f"reference_{mode}.txt"))
    period, amp, conductance = unperturbed(data, pair, tail)
    inductance = printed(log, f"@l.{COIL}.lcoil[inductance]")
    q_max = 2.0 / ((2.0 * np.pi / period) ** 2 * inductance) * amp / 2.0
    events = schedule(period, q_max)
    steps, windows, stop = tail_steps(events[-1][0] + GAP_PERIODS * period)
    return {"period": period, "amp": amp, "conductance": conductance, "inductance": inductance,
            "series_ohm": printed(log, f"@r.{COIL}.rloss[resistance]"),
            "events": events, "steps": steps, "windows": windows, "stop": stop + 0.5 * period}


def simulate(run, mode, level, pair, tail):
    names = [name for name, _ in pair] + [name for names in tail for name in names]
    save = " ".join(["v(vo_p)", "v(vo_n)", "v(vtail_core)"] + names)
    values = {"HI": level, "SAVE": save, "STEP": f"{MAX_STEP_S:.6e}"}
    write_deck(run, "vco_pnoise.sp", f"reference_{mode}", {**values, "TAIL": "", "CHARGE_P": "", "CHARGE_N": "",
                                                          "STOP": f"{SETTLE_S + REFERENCE_S:.6e}",
                                                          "OUT": f"reference_{mode}.txt"})
    ngspice(run, f"reference_{mode}")
    reference = plan(run, mode, pair, tail)
    events = reference["events"]
    write_deck(run, "vco_pnoise.sp", f"injection_{mode}", {
        **values, "TAIL": pwl(triangles(events, "vtail") + reference["steps"]),
        "CHARGE_P": pwl(triangles(events, "vo_p")), "CHARGE_N": pwl(triangles(events, "vo_n")),
        "STOP": f"{reference['stop']:.6e}", "OUT": f"injection_{mode}.txt"})
    ngspice(run, f"injection_{mode}")


def measure(run, mode, pair, tail, kelvin, bias_density, step=MAX_STEP_S):
    reference = plan(run, mode, pair, tail)
    events, period = reference["events"], reference["period"]
    data = lna_measure.read_wrdata(os.path.join(run, f"injection_{mode}.txt"))
    lna_measure.strictly_increasing(data)
    check_amplitude(data, events, period, reference["amp"])
    isf, fit = isf_by_node(data, events, period)
    with open(os.path.join(run, f"isf_{mode}.txt"), "w", encoding="utf-8") as handle:
        handle.write("# phase step per C on vo_p and vo_n, per V s on vtail\nnode phase_rad step_rad\n")
        for node in NODES:
            for phase, value in zip(*isf[node]):
                handle.write(f"{node} {phase:.6f} {value:.6e}\n")

    oscillation = {name: reference[name] for name in ("amp", "inductance", "series_ohm")}
    oscillation["f0"] = tank_frequency(fit["period"], step)
    oscillation["kvtail"] = tail_sensitivity(data.scale, data.get("vo_p") - data.get("vo_n"),
                                             data.get("vtail_core"), reference["windows"])
    result = estimate(kelvin, isf, reference["conductance"], pair, tail, oscillation, bias_density)
    result["residual"] = fit["residual"]
    return result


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
        kelvin = lna_measure.bench_temperature(None)
        for template in ("vco_pnoise.sp", "vco_pnoise_noise.sp"):
            check_wiring(template)
        pair, tail = prepare(run)
        write_deck(run, "vco_pnoise_noise.sp", "bias_noise", {"OFFSET": f"{OFFSET_HZ:g}"})
        ngspice(run, "bias_noise")
        results = {}
        for mode, level in MODES:
            simulate(run, mode, level, pair, tail)
            results[mode] = measure(run, mode, pair, tail, kelvin, noise_density(run, mode))
    except (BenchError, MeasureError, OSError) as error:
        fail(str(error))

    # f0 and amp come from the transistors of the oscillating run, not from a model
    figures = []
    for mode, result in results.items():
        print(f"{mode}: crossing fit residual {result['residual'] * 1e15:.2f} fs, tail gds / (gm + gds) "
              f"{result['triode']:.2f}, vtail sensitivity {result['kvtail'] / 1e6:.1f} MHz/V from the steps, "
              f"{result['kvtail_impulses'] / 1e6:.1f} MHz/V from the impulses", file=sys.stderr)
        figures += [(f"pn_{mode}_dbc", db10(result["total"])), (f"leeson_{mode}_dbc", db10(result["leeson"]))]
        figures += [(f"pn_{mode}_{part}_dbc", db10(result[part])) for part in ("tank", "pair", "tail", "bias")]
        figures += [(f"f0_{mode}_ghz", result["f0"] / 1e9), (f"amp_{mode}_v", result["amp"])]
    try:
        lna_measure.print_figures(figures)
    except MeasureError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
