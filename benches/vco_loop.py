#!/usr/bin/env python3
"""Replica loop of vco_bias: loop gain broken at the replica tail's gate, phase margin and headroom, per mode."""

import argparse
import math
import os
import re
import sys

for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, ".."))
sys.path.insert(0, HERE)
import importlib.util  # noqa: E402

_spec = importlib.util.spec_from_file_location("lna_measure", os.path.join(HERE, "lna_measure.py"))
lna_measure = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(lna_measure)
MeasureError = lna_measure.MeasureError
read_wrdata = lna_measure.read_wrdata

BIAS = "vco_bias"
SENSE_NET = "vloop"
BROKEN_NET = "vlg"
KIT_CELLS = ("sky130_fd_sc_hd__buf_2",)
# (name, hi_a, fast): the loop as it runs between windows, and inside a window while fast is high
STATES = (("high", 1, 0), ("low", 0, 0), ("high_fast", 1, 1), ("low_fast", 0, 1))
MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_", re.IGNORECASE)


def fail(message):
    print(f"vco_loop: {message}", file=sys.stderr)
    sys.exit(1)


# Netlist

def open_bias(netlist_text):
    """vco_bias with the replica tail's gate moved off the OTA's output to a new port, so the loop can be broken there.

    Every MOS whose gate is on the sensed net moves, except MOS capacitors (drain and source on one net), which
    stay as the OTA's load. The subcircuit becomes vco_bias_open with the sensed and the new net added as ports.
    The loop is not broken at the OTA's input, because x also reaches the OTA's other input through the 10 kohm
    to vcm, and a break there left that inner path closed.
    """
    lines = netlist_text.splitlines()
    start = end = None
    for number, line in enumerate(lines):
        tokens = line.split()
        if start is None:
            if tokens[:2] == [".subckt", BIAS]:
                start = number
        elif tokens[:1] == [".subckt"]:
            raise MeasureError(f"{BIAS} has no .ends before the next .subckt")
        elif tokens[:1] == [".ends"]:
            end = number
            break
    if start is None:
        raise MeasureError(f"no subcircuit {BIAS} in the netlist")
    if end is None:
        raise MeasureError(f"{BIAS} has no .ends")

    body = []
    moved = 0
    for line in lines[start + 1:end]:
        tokens = line.split()
        if (len(tokens) >= 6 and tokens[0][0].lower() == "x" and MOS_MODEL.match(tokens[5])
                and tokens[2] == SENSE_NET and tokens[1] != tokens[3]):
            tokens[2] = BROKEN_NET
            moved += 1
            line = " ".join(tokens)
        body.append(line)
    if moved == 0:
        raise MeasureError(f"{BIAS}: no MOS gate on net {SENSE_NET}")
    header = lines[start].split()
    if SENSE_NET in header or BROKEN_NET in header:
        raise MeasureError(f"{BIAS}: {SENSE_NET} or {BROKEN_NET} is already a port")
    header = " ".join(header[:1] + [f"{BIAS}_open"] + header[2:] + [SENSE_NET, BROKEN_NET])
    return "\n".join([header] + body + [f".ends {BIAS}_open"]) + "\n", moved


# Loop gain

def loop_gain(voltage_file, current_file):
    """Middlebrook's loop gain from a voltage and a current injection at the break.

    The voltage run has vinj (vlg - vloop) at 1 V: Tv = -v(vloop) / v(vlg). The current run injects 1 A into vlg, and
    i(vinj) is the part that flows back towards the driver: Ti = i / (1 - i). Then T = (Tv Ti - 1) / (Tv + Ti + 2),
    positive at low frequency for negative feedback.
    """
    voltage = read_wrdata(voltage_file)
    current = read_wrdata(current_file)
    for data in (voltage, current):
        lna_measure.strictly_increasing(data)
    if len(voltage.scale) != len(current.scale) or not np.allclose(voltage.scale, current.scale, rtol=1e-9):
        raise MeasureError(f"{voltage_file} and {current_file} have different frequency grids")
    tv = -voltage.get(SENSE_NET, complex_expected=True) / voltage.get(BROKEN_NET, complex_expected=True)
    through = current.get("i(vinj)", complex_expected=True)
    ti = through / (1.0 - through)
    return voltage.scale, (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margin(freq, gain):
    """Unity-gain frequency and phase margin of a loop gain that starts above 1 and falls through it once."""
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(magnitude)) or magnitude.size < 2:
        raise MeasureError("loop gain has non-finite points")
    if magnitude[0] <= 1.0:
        raise MeasureError(f"loop gain is {magnitude[0]:.3g} at {freq[0]:.3g} Hz, below 1: no loop to judge")
    if np.real(gain[0]) <= 0:
        raise MeasureError("loop gain is negative at low frequency: positive feedback")
    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0:
        raise MeasureError(f"loop gain stays above 1 up to {freq[-1]:.3g} Hz")
    index = below[0]
    # Interpolate on log frequency and log magnitude between the two points around unity.
    low, high = index - 1, index
    weight = math.log(magnitude[low]) / (math.log(magnitude[low]) - math.log(magnitude[high]))
    unity = math.exp(math.log(freq[low]) + weight * (math.log(freq[high]) - math.log(freq[low])))
    phase = np.unwrap(np.angle(gain))
    phase_at_unity = phase[low] + weight * (phase[high] - phase[low])
    return unity, 180.0 + math.degrees(phase_at_unity)


# Run

DECK = """* replica loop of vco_bias, broken at the replica tail's gate
.include header.spice
.include cells.spice
.include bias_open.spice
.include {root}/blocks/coil.spice
.include {root}/blocks/vco_analog.spice

vdda vdda 0 {{vdd}}
vddb vddb 0 {{vdd}}
vddd vddd 0 {{vddd}}
vtune vtune 0 0.9
ven ens 0 {{vddd}}
vhi his 0 {{vddd}}
vfast fss 0 0
ren ens eni 50
xenbuf eni 0 0 vddd vddd en_a sky130_fd_sc_hd__buf_2
rhi his hii 50
xhibuf hii 0 0 vddd vddd hi_a sky130_fd_sc_hd__buf_2
rfast fss fsi 50
xfastbuf fsi 0 0 vddd vddd fast sky130_fd_sc_hd__buf_2

* vco_analog's wiring, with vco_bias opened at the replica tail's gate
xref en_a iref vdda 0 bias_ref
xbias iref en_a hi_a fast vtail vbb vdda 0 vloop vlg vco_bias_open
vinj vlg vloop dc 0 ac 1
iinj 0 vlg dc 0 ac 0
xcore vo_p vo_n vtune vtail vdda 0 vco_core
xlt vo_p vo_n coil l={{vco_tank_l}}
xbuf vo_p vo_n lo_p lo_n vbb vddb 0 vco_buffer
rlp lo_p 0 50
rln lo_n 0 50

.control
* Operating points by a transient from zero only: the plain Newton, gmin and
* source stepping each drove the varactor model out of range at some corner.
optran 0 0 0 100p 150n 0
set wr_vecnames
set wr_singlescale
{runs}
.endc
.end
"""

RUN = """alter vhi dc = {hi}
alter vfast dc = {fast}
op
echo "op {name} vloop = $&v(vloop) vtr = $&v(xbias.vtr) vdda = $&v(vdda)"
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 20 1k 10g
wrdata v_{name}.txt v(vloop) v(vlg)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1k 10g
wrdata i_{name}.txt i(vinj)
"""

OP_LINE = re.compile(r"^op (\w+) vloop = (\S+) vtr = (\S+) vdda = (\S+)\s*$")


def prepare(run):
    lna_measure.copy_signoff_inputs(run)
    with open(os.path.join(run, "cells.spice"), encoding="utf-8") as handle:
        text, _ = open_bias(handle.read())
    with open(os.path.join(run, "bias_open.spice"), "w", encoding="utf-8") as handle:
        handle.write("* vco_bias opened at the replica tail's gate by benches/vco_loop.py\n" + text)
    # The logic level for alter is read from the circuit, since .control blocks see no parameters.
    runs = "op\nlet vddd_level = v(vddd)\nset vddd_text = \"$&vddd_level\"\n" + "".join(
        RUN.format(name=name, hi="$vddd_text" if hi else "0", fast="$vddd_text" if fast else "0")
        for name, hi, fast in STATES)
    with open(os.path.join(run, "loop.sp"), "w", encoding="utf-8") as handle:
        handle.write(DECK.format(root=ROOT, runs=runs))


def ngspice(run):
    return lna_measure.run_ngspice(run, "loop")


def operating_points(text):
    points = {}
    for line in text.splitlines():
        match = OP_LINE.match(line.strip())
        if match:
            try:
                points[match.group(1)] = tuple(float(value) for value in match.groups()[1:])
            except ValueError:
                raise MeasureError(f"unparsed operating point line: {line.strip()!r}") from None
    missing = [name for name, _, _ in STATES if name not in points]
    if missing:
        raise MeasureError(f"no operating point printed for {', '.join(missing)}")
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    run = args.run or os.environ.get("SIGNOFF_DIR")
    if not run:
        fail("no run folder: give --run or run through signoff")
    run = os.path.abspath(run)
    try:
        prepare(run)
        points = operating_points(ngspice(run))
        lines = []
        for name, _, fast in STATES:
            freq, gain = loop_gain(os.path.join(run, f"v_{name}.txt"), os.path.join(run, f"i_{name}.txt"))
            unity, margin = phase_margin(freq, gain)
            lines.append(f"pm_deg = {margin:.2f}")
            lines.append(f"ugf_{name}_mhz = {unity / 1e6:.3f}")
            lines.append(f"dc_gain_{name}_db = {20 * math.log10(abs(gain[0])):.2f}")
            if not fast:
                vloop, vtr, vdda = points[name]
                # The OTA's output from each rail, and the replica tail's source-drain voltage.
                lines.append(f"headroom_v = {min(vloop, vdda - vloop, vdda - vtr):.4f}")
                lines.append(f"vtail_{name}_v = {vloop:.4f}")
    except (MeasureError, OSError) as error:
        fail(str(error))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
