#!/usr/bin/env python3
"""Print the ngspice model header for one corner, for block checks run outside signoff."""
import argparse
import os
import sys

CORNERS = {
    "tt": ("tt", "nom", "nom", 1.8, 27),
    "ss_cold": ("ss", "high", "high", 1.62, 0),
    "ss_hot": ("ss", "high", "high", 1.62, 70),
    "ff_cold": ("ff", "low", "low", 1.98, 0),
    "ss_1v62_70": ("ss", "high", "high", 1.62, 70),
    "ff_1v62_0": ("ff", "low", "low", 1.62, 0),
    "ff_1v62_70": ("ff", "low", "low", 1.62, 70),
}

RESCAP = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}


def header(corner, mismatch=False, seed=1):
    process, res, cap, vdd, temp = CORNERS[corner]
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
    lines = [
        f"* {corner}: {process}, {vdd} V, {temp} C, res {res}, cap {cap}",
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    for name in (f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}",
                 "models_global", "models_fet", "models_bjt", "models_diodes",
                 "models_resistors", "models_capacitors"):
        lines.append(f".include {kit}/continuous/{name}.spice")
    lines.append(f".include {kit}/corners/{process}.spice")
    lines.append(f".include {kit}/corners/{process}/specialized_cells.spice")
    lines.append(f".include {kit}/rescap/{RESCAP[res]}.spice")
    lines.append(f".include {kit}/rescap/{RESCAP[res]}__lin.spice")
    lines.append(f".option seed={seed}")
    lines.append(f".temp {temp}")
    lines.append(f".param vdd={vdd}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    sys.stdout.write(header(args.corner, args.mismatch, args.seed))


if __name__ == "__main__":
    main()
