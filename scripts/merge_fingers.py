#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one device line each.

Magic extracts every finger of a transistor as a device of its own, which makes the transients several
times slower than the schematic. Fingers of one model, width and length whose gate, bulk and pair of
source and drain nets are the same become one line with m equal to their count. Each keeps its own
finger width, so the kit's models bin it as the finger that it is (the binning follows the total width,
so nf would move it to another bin), and mult carries the count into the kit's mismatch term, which
then draws once for the whole device, as for the schematic's one instance. Junction sizes are the mean
over the fingers, per net. Every other line, the wiring capacitors included, is kept as it is.
"""

import argparse
import re
import sys

MERGED_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
SIZES = ("w", "ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def parse_device(line, number):
    tokens = line.split()
    if len(tokens) < 6 or not tokens[0].upper().startswith("X") or tokens[5] not in MERGED_MODELS:
        return None
    params = {}
    for token in tokens[6:]:
        if "=" not in token:
            raise MergeError(f"line {number}: parameter without a value: {token!r}")
        name, value = token.split("=", 1)
        params[name.lower()] = value
    if "nf" in params and float(params["nf"]) != 1:
        raise MergeError(f"line {number}: device already has nf={params['nf']}")
    for name in SIZES + ("l",):
        if name not in params:
            raise MergeError(f"line {number}: no {name} on {tokens[0]}")
    for name in params:
        if name not in SIZES + ("l", "nf"):
            raise MergeError(f"line {number}: unexpected parameter {name} on {tokens[0]}")
    drain, gate, source, bulk = tokens[1:5]

    # A device with its source and drain on one net (a dummy) is left as it is
    if drain == source:
        return None
    return {
        "name": tokens[0],
        "drain": drain,
        "gate": gate,
        "source": source,
        "bulk": bulk,
        "model": tokens[5],
        "l": params["l"],
        "sizes": {name: float(params[name]) for name in SIZES},
    }


def merge(lines):
    out = []
    groups = {}
    for number, line in enumerate(lines, start=1):
        device = parse_device(line, number)
        if device is None:
            out.append(line.rstrip("\n"))
            continue

        # Source and drain swap from finger to finger, so the pair is unordered
        key = (
            device["model"],
            device["l"],
            device["sizes"]["w"],
            device["gate"],
            device["bulk"],
            frozenset((device["drain"], device["source"])),
        )
        if key not in groups:
            groups[key] = {**device, "nf": 0, "sizes": {"w": 0.0}, "area": {}, "perimeter": {}}
            out.append(key)
        group = groups[key]
        group["nf"] += 1
        group["sizes"]["w"] = device["sizes"]["w"]

        # Junctions stay on the net that they belong to
        for net, area, perimeter in (
            (device["drain"], device["sizes"]["ad"], device["sizes"]["pd"]),
            (device["source"], device["sizes"]["as"], device["sizes"]["ps"]),
        ):
            group["area"][net] = group["area"].get(net, 0.0) + area
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + perimeter

    result = []
    for item in out:
        if isinstance(item, str):
            result.append(item)
            continue
        group = groups[item]
        drain, source = group["drain"], group["source"]
        count = group["nf"]
        values = {
            "w": group["sizes"]["w"],
            "ad": group["area"][drain] / count,
            "as": group["area"][source] / count,
            "pd": group["perimeter"][drain] / count,
            "ps": group["perimeter"][source] / count,
        }
        sizes = " ".join(f"{name}={values[name]:.6g}" for name in SIZES)
        result.append(
            f"{group['name']} {group['drain']} {group['gate']} {group['source']} {group['bulk']} "
            f"{group['model']} l={group['l']} {sizes} m={count} mult={count}"
        )
    return result, sum(1 for item in out if not isinstance(item, str))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("target")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.source, encoding="utf-8") as handle:
            lines = handle.readlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise MergeError(f"{arguments.source}: no .subckt")
        result, devices = merge(lines)
        if devices == 0:
            raise MergeError(f"{arguments.source}: no transistor to merge")
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(arguments.target, "w", encoding="utf-8") as handle:
        handle.write("* Generated by scripts/merge_fingers.py from " + arguments.source + "\n")
        handle.write("\n".join(result) + "\n")
    print(f"merge_fingers: {arguments.target}: {devices} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
