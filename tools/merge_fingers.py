#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one kit device each, with m and mult.

Magic extracts every finger of a multi-finger MOSFET as a device of its own, and each kit device
costs ngspice a subcircuit's set-up and its own evaluation at every time point, so the drawn
core's 241 fingers cost most of a whole-receiver run. Fingers of the same width and length, with
the same gate, bulk and model between the same two nets, become one kit device of that finger's
size with m (the count, which ngspice multiplies every current and charge by) and mult (the same
count, which the kit's subcircuit uses only to scale mismatch as one device of their whole area).
Each junction area and perimeter is the fingers' mean, so the merged device carries their sum. A
finger whose drain and source are swapped against the first one gives its drain area to the
merged source, and the reverse. Every other line is kept as it is.
"""
import argparse
import re
import sys
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.I)
JUNCTIONS = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def is_mosfet(fields):
    return len(fields) >= 6 and fields[0][0] in "Xx" and "fet_" in fields[5]


def parse_mosfet(fields, line_number):
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for item in fields[6:]:
        key, sep, text = item.partition("=")
        if not sep or not text:
            raise NetlistError(f"line {line_number}: not a parameter: {item!r}")
        params[key.lower()] = value(text)
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"line {line_number}: {name} has no {key}")
    if "m" in params or "mult" in params:
        raise NetlistError(f"line {line_number}: {name} already has m or mult")
    return {"drain": drain, "gate": gate, "source": source, "bulk": bulk, "model": model,
            "params": params}


def merge(devices):
    """One device with m from fingers that share their size, gate, bulk, model and two nets."""
    first = devices[0]
    total = dict.fromkeys(JUNCTIONS, 0.0)
    for device in devices:
        params = device["params"]
        swapped = device["drain"] != first["drain"]
        total["ad"] += params.get("as" if swapped else "ad", 0.0)
        total["as"] += params.get("ad" if swapped else "as", 0.0)
        total["pd"] += params.get("ps" if swapped else "pd", 0.0)
        total["ps"] += params.get("pd" if swapped else "ps", 0.0)
    count = len(devices)
    params = {key: first["params"][key] for key in ("w", "l", "nf") if key in first["params"]}
    for key in JUNCTIONS:
        params[key] = total[key] / count
    return dict(first, params=params, count=count)


def device_line(name, device):
    params = " ".join(f"{key}={number:.6g}" for key, number in device["params"].items())
    line = (f"{name} {device['drain']} {device['gate']} {device['source']} {device['bulk']} "
            f"{device['model']} {params}")
    if device["count"] > 1:
        line += f" mult={device['count']} m={device['count']}"
    return line


def merge_netlist(text):
    """The netlist with parallel fingers merged, and the counts before and after."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not expected in an extracted netlist")
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    out, groups = [], {}
    inside, fingers, merged = False, 0, 0
    for number, line in enumerate(lines, 1):
        fields = line.split()
        lower = line.lower()
        if lower.startswith(".subckt"):
            if inside:
                raise NetlistError(f"line {number}: nested .subckt")
            inside = True
            out.append(line)
            continue
        if lower.startswith(".ends"):
            if not inside:
                raise NetlistError(f"line {number}: .ends without .subckt")
            for devices in groups.values():
                out.append(device_line(f"XF{merged}", merge(devices)))
                merged += 1
            groups, inside = {}, False
            out.append(line)
            continue
        if inside and fields and is_mosfet(fields):
            device = parse_mosfet(fields, number)
            params = device["params"]
            key = (frozenset((device["drain"], device["source"])), device["gate"],
                   device["bulk"], device["model"], params["w"], params["l"], params.get("nf"))
            groups.setdefault(key, []).append(device)
            fingers += 1
            continue
        out.append(line)
    if inside:
        raise NetlistError("a .subckt without .ends")
    return "\n".join(out) + "\n", fingers, merged


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path, help="netlist extracted by `signoff extract`")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        merged, fingers, devices = merge_netlist(args.netlist.read_text())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {args.netlist}: {error}", file=sys.stderr)
        return 1
    header = (f"* {args.netlist.name} with its parallel fingers merged, written by "
              f"tools/merge_fingers.py: {fingers} fingers into {devices} devices\n")
    args.out.write_text(header + merged)
    print(f"merge_fingers: {fingers} fingers into {devices} devices, {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
