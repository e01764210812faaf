#!/usr/bin/env python3
"""gm/ID tables of the kit's core devices, from ngspice DC sweeps.

Writes build/gmid/DEVICE_CORNER.npz with id, gm, gds, cgg and vth against
vgs for each length, at |vds| = 0.9 V and 0.3 V.  Lookups go through
gmid.py in the same folder.
"""
import argparse
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import numpy as np

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
LIB = f"{PDK}/sky130A/libs.tech/combined/sky130.lib.spice"

DEVICES = {
    "nfet_01v8": (+1, [0.15, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0]),
    "nfet_01v8_lvt": (+1, [0.35, 0.5, 1.0, 2.0, 4.0]),
    "pfet_01v8": (-1, [0.15, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0]),
    "pfet_01v8_lvt": (-1, [0.35, 0.5, 1.0, 2.0, 4.0]),
}
WIDTH = 5.0
VDS = [0.9, 0.3]
PARAMS = ["id", "gm", "gds", "cgg", "vth"]


def deck(device, sign, lengths, corner, vds, out):
    lines = [f"gmid {device} {corner}", f".lib {LIB} {corner}"]
    for k, length in enumerate(lengths):
        area = WIDTH * 0.29
        lines.append(
            f"xm{k} d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} "
            f"ad={area:.3f} as={area:.3f} pd={2 * WIDTH + 0.58:.2f} ps={2 * WIDTH + 0.58:.2f}")
    lines += [f"vd d 0 {sign * vds}", "vg g 0 0", ".control", "set num_threads=1"]
    saves = []
    for k in range(len(lengths)):
        for p in PARAMS:
            saves.append(f"@m.xm{k}.msky130_fd_pr__{device}[{p}]")
    lines.append("save " + " ".join(saves))
    stop = sign * 1.8
    step = sign * 0.01
    lines.append(f"dc vg 0 {stop} {step}")
    lines.append(f"wrdata {out} " + " ".join(saves))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(device, corner, vds, workdir):
    sign, lengths = DEVICES[device]
    out = os.path.join(workdir, f"{device}_{corner}_{vds}.dat")
    path = os.path.join(workdir, f"{device}_{corner}_{vds}.sp")
    with open(path, "w") as handle:
        handle.write(deck(device, sign, lengths, corner, vds, out))
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(out):
        sys.exit(f"ngspice failed for {device} {corner}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    raw = np.loadtxt(out)
    vgs = np.abs(raw[:, 0])
    columns = raw[:, 1::2]
    table = {}
    for k in range(len(lengths)):
        for j, p in enumerate(PARAMS):
            table.setdefault(p, []).append(np.abs(columns[:, k * len(PARAMS) + j]))
    return vgs, {p: np.array(v) for p, v in table.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corners", default="tt,ss,ff")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    jobs = [(d, c, v) for d in DEVICES for c in args.corners.split(",") for v in VDS]
    with tempfile.TemporaryDirectory() as workdir, ThreadPoolExecutor(max_workers=os.cpu_count()) as pool:
        results = dict(zip(jobs, pool.map(lambda job: run(*job, workdir), jobs)))
    for device in DEVICES:
        for corner in args.corners.split(","):
            data = {"length": np.array(DEVICES[device][1]), "width": WIDTH, "vds": np.array(VDS)}
            for vds in VDS:
                vgs, table = results[(device, corner, vds)]
                data["vgs"] = vgs
                for p, values in table.items():
                    data[f"{p}_{vds}"] = values
            np.savez(os.path.join(args.out, f"{device}_{corner}.npz"), **data)
    print(f"wrote {len(DEVICES) * len(args.corners.split(','))} tables to {args.out}")


if __name__ == "__main__":
    main()
