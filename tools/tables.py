#!/usr/bin/env python3
"""gm/ID and inverter delay tables for the four locked corners (make tables)."""
import argparse
import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from corner_header import header  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.5, 1.0, 2.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.5, 1.0, 2.0]),
    "pfet_01v8": ("p", [0.15, 0.5, 1.0, 2.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 2.0]),
}
WIDTH = 10.0
GM_ID_POINTS = [5, 8, 10, 12, 15, 18, 20]
FANOUTS = [1, 2, 4, 8]


def run(deck, folder):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def read_columns(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = [[float(x) for x in line.split()] for line in handle if line.strip()]
    if not rows:
        raise RuntimeError(f"{path}: no data")
    return {name: [row[i] for row in rows] for i, name in enumerate(names)}


def sweep_device(corner, device, polarity, length, folder):
    inst = f"m.xm.msky130_fd_pr__{device}"
    # drain at half supply, source and body at their rail, gate swept
    if polarity == "n":
        bias = "vd d 0 {vdd/2}\nvg g 0 0\nxm d g 0 0"
        sweep = "dc vg 0 {} 0.005"
    else:
        bias = "vd d 0 {vdd/2}\nvg g 0 0\nvs s 0 {vdd}\nxm d g s s"
        sweep = "dc vg {} 0 -0.005"
    ad = WIDTH * 0.29
    pd = 2 * (WIDTH + 0.29)
    vdd = header(corner).split(".param vdd=")[1].split()[0]
    deck = (
        f"* gm/ID sweep {device} L={length} at {corner}\n"
        + header(corner)
        + f"{bias} sky130_fd_pr__{device} w={WIDTH} l={length} ad={ad:.3f} as={ad:.3f} pd={pd:.3f} ps={pd:.3f}\n"
        + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
        + f"save @{inst}[id] @{inst}[gm] @{inst}[gds] @{inst}[cgg] @{inst}[vdsat] @{inst}[vth]\n"
        + sweep.format(vdd) + "\n"
        + f"wrdata sweep.dat @{inst}[id] @{inst}[gm] @{inst}[gds] @{inst}[cgg] @{inst}[vdsat] @{inst}[vth]\n"
        + ".endc\n.end\n"
    )
    run(deck, folder)
    data = read_columns(os.path.join(folder, "sweep.dat"))
    keys = list(data)
    vgs = data[keys[0]]
    ident, gm, gds, cgg, vdsat, vth = (data[k] for k in keys[1:7])
    vddf = float(vdd)
    rows = []
    for i in range(len(vgs)):
        current = abs(ident[i])
        if current < 1e-12:
            continue
        rows.append({
            "vgs": vgs[i] if polarity == "n" else vddf - vgs[i],
            "id_w": current / WIDTH,
            "gm_id": gm[i] / current,
            "ft_ghz": gm[i] / (2 * math.pi * abs(cgg[i])) / 1e9 if cgg[i] else float("nan"),
            "gm_gds": gm[i] / gds[i] if gds[i] else float("nan"),
            "vdsat": abs(vdsat[i]),
            "vth": abs(vth[i]),
        })
    return rows


def interpolate(rows, target):
    """Row values where gm/ID falls through target (gm/ID falls as the gate voltage rises)."""
    for a, b in zip(rows, rows[1:]):
        if (a["gm_id"] - target) * (b["gm_id"] - target) <= 0 and a["gm_id"] != b["gm_id"]:
            f = (target - a["gm_id"]) / (b["gm_id"] - a["gm_id"])
            return {k: a[k] + f * (b[k] - a[k]) for k in a}
    return None


def inverter_delay(corner, fanout, folder):
    stages = "\n".join(
        f"xl{i}n y{i} b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
        f"xl{i}p y{i} b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58"
        for i in range(fanout))
    half = float(header(corner).split(".param vdd=")[1].split()[0]) / 2
    deck = (
        f"* inverter delay at fan-out {fanout}, {corner}\n" + header(corner)
        + "vdd vdd 0 {vdd}\nvin a 0 pulse(0 {vdd} 1n 50p 50p 4n 10n)\n"
        + "xdn b a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
        + "xdp b a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
        + stages + "\n"
        + ".control\nset num_threads=1\ntran 2p 12n\n"
        + f"meas tran tphl trig v(a) val={half} rise=1 targ v(b) val={half} fall=1\n"
        + f"meas tran tplh trig v(a) val={half} fall=1 targ v(b) val={half} rise=1\n"
        + "print tphl tplh\n.endc\n.end\n")
    text = run(deck, folder)
    values = {}
    for line in text.splitlines():
        parts = line.replace("=", " = ").split()
        if len(parts) >= 3 and parts[0] in ("tphl", "tplh") and parts[1] == "=":
            values[parts[0]] = float(parts[2])
    if set(values) != {"tphl", "tplh"}:
        raise RuntimeError(f"inverter delay not measured at {corner}, fan-out {fanout}")
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    work = os.path.join(args.out, "runs")
    summary = ["# gm/ID tables, W = 10 um, V_DS = vdd/2; written by tools/tables.py", ""]
    for corner in CORNERS:
        for device, (polarity, lengths) in DEVICES.items():
            for length in lengths:
                rows = sweep_device(corner, device, polarity, length,
                                    os.path.join(work, f"{corner}_{device}_{length}"))
                name = os.path.join(args.out, f"{corner}_{device}_L{length}.csv")
                with open(name, "w") as handle:
                    handle.write("vgs,id_per_um,gm_id,ft_ghz,gm_gds,vdsat,vth\n")
                    for r in rows:
                        handle.write(f"{r['vgs']:.4f},{r['id_w']:.4e},{r['gm_id']:.3f},{r['ft_ghz']:.3f},"
                                     f"{r['gm_gds']:.2f},{r['vdsat']:.4f},{r['vth']:.4f}\n")
                summary.append(f"## {corner} {device} L={length}")
                summary.append("gm/ID  uA/um     fT/GHz  gm/gds  VGS     Vdsat")
                for target in GM_ID_POINTS:
                    point = interpolate(rows, target)
                    if point is None:
                        summary.append(f"{target:5d}  (not reached)")
                        continue
                    summary.append(f"{target:5d}  {point['id_w']*1e6:8.3f}  {point['ft_ghz']:6.2f}  "
                                   f"{point['gm_gds']:6.1f}  {point['vgs']:.3f}  {point['vdsat']:.3f}")
                summary.append("")
        summary.append(f"## {corner} inverter (n 1/0.15, p 2/0.15) delay")
        summary.append("fan-out  tphl/ps  tplh/ps")
        for fanout in FANOUTS:
            d = inverter_delay(corner, fanout, os.path.join(work, f"{corner}_inv_fo{fanout}"))
            summary.append(f"{fanout:7d}  {d['tphl']*1e12:7.1f}  {d['tplh']*1e12:7.1f}")
        summary.append("")
    with open(os.path.join(args.out, "summary.txt"), "w") as handle:
        handle.write("\n".join(summary) + "\n")
    print(f"tables written to {args.out}")


if __name__ == "__main__":
    main()
