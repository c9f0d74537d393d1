#!/usr/bin/env python3
"""Sweep the OTA's device types at every corner and length, and write gm/ID tables."""

import argparse
import csv
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wurtrim import kit  # noqa: E402

WIDTH = 5.0
VDS = 0.6
DEVICES = {
    "nfet_01v8": {"polarity": 1, "lengths": [0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0]},
    "nfet_01v8_lvt": {"polarity": 1, "lengths": [0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0]},
    "pfet_01v8": {"polarity": -1, "lengths": [0.5, 1.0, 2.0, 4.0]},
    "pfet_01v8_lvt": {"polarity": -1, "lengths": [0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0]},
}
QUANTITIES = ["id", "gm", "gds", "cgg", "vth", "vdsat"]
COLUMNS = ["length_um", "vgs", "gm_id", "id_w", "gm_gds", "ft_hz", "vdsat", "vth"]


def deck(device, point, vds):
    spec = DEVICES[device]
    sign, model = spec["polarity"], f"sky130_fd_pr__{device}"
    lines = [f"* gm/ID sweep of {device} at {point.name}", kit.header(point), "vgate g 0 0", "vsupply s 0 0"]
    saves = []
    for index, length in enumerate(spec["lengths"]):
        # Diffusion ends of 0.29 um, as in the netlists
        area, perimeter = 0.29 * WIDTH, 2 * (WIDTH + 0.29)
        lines.append(f"vdrain{index} d{index} 0 {sign * vds}")
        lines.append(f"xm{index} d{index} g s s {model} w={WIDTH} l={length} ad={area:.4f} as={area:.4f} pd={perimeter:.3f} ps={perimeter:.3f}")
        saves += [f"@m.xm{index}.m{model}[{quantity}]" for quantity in QUANTITIES]
    start, stop = (0.0, 1.5) if sign > 0 else (-1.5, 0.0)
    lines += [
        ".control",
        "save " + " ".join(saves),
        f"dc vgate {start} {stop} 0.005",
        "wrdata sweep.dat " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def table(device, point, folder, vds):
    spec = DEVICES[device]
    run_folder = Path(folder) / "runs" / f"{device}_{point.name}"
    kit.run(deck(device, point, vds), run_folder, "sweep")
    data = numpy.loadtxt(run_folder / "sweep.dat")
    rows = []
    count = len(QUANTITIES)
    for index, length in enumerate(spec["lengths"]):
        block = data[:, 2 * count * index: 2 * count * (index + 1)]
        vgs = block[:, 0] * spec["polarity"]
        quantities = dict(zip(QUANTITIES, (numpy.abs(block[:, 2 * k + 1]) for k in range(count))))
        current, gm = quantities["id"], quantities["gm"]
        for k in range(len(vgs)):
            if current[k] < 1e-12 or gm[k] <= 0:
                continue
            gm_id = gm[k] / current[k]
            if not 2.0 < gm_id < 30.0:
                continue
            rows.append([length, vgs[k], gm_id, current[k] / WIDTH,
                         gm[k] / max(quantities["gds"][k], 1e-15), gm[k] / (2 * math.pi * max(quantities["cgg"][k], 1e-18)),
                         quantities["vdsat"][k], quantities["vth"][k]])
    path = Path(folder) / f"{device}_{point.name}.csv"
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        writer.writerows([[f"{value:.6g}" for value in row] for row in rows])
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--vds", type=float, default=VDS)
    args = parser.parse_args()
    Path(args.out).mkdir(parents=True, exist_ok=True)
    work = [(device, point) for point in kit.corners() for device in DEVICES]
    with ProcessPoolExecutor(args.jobs) as pool:
        for path in pool.map(table, *zip(*work), [args.out] * len(work), [args.vds] * len(work)):
            print(f"wrote {path}")


if __name__ == "__main__":
    main()
