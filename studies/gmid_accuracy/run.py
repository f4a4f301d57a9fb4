import argparse
import concurrent.futures
import math
import os
import random
import sys
from pathlib import Path

import numpy as np

from begora import gmid
from begora.limits import load_corners

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "xo39m25.limits.toml"
RUNS = ROOT / "build" / "gmid_accuracy"


def draw(count, seed, corners):
    # lengths and drain voltages are drawn on a log scale, like the grid
    rng = random.Random(seed)
    points = []
    for _ in range(count):
        device = rng.choice(sorted(gmid.DEVICES))
        corner = rng.choice(sorted(corners))
        length = round(math.exp(rng.uniform(math.log(gmid.LENGTHS_UM[0]), math.log(gmid.LENGTHS_UM[-1]))), 3)
        vsb = round(rng.uniform(gmid.VSB_V[0], gmid.VSB_V[-1]), 3)
        vds = round(math.exp(rng.uniform(math.log(gmid.VDS_V[0]), math.log(gmid.VDS_V[-1]))), 3)
        vgs = round(rng.uniform(0.5, 3.3), 4)
        points.append((device, corner, length, vsb, vds, vgs))
    return points


def direct(number, point, corners):
    device, corner, *values = point
    return gmid.operating_point(device, corners[corner].process, corners[corner].temp, *values,
                                RUNS / f"{number:03d}")


def summary(errors, quantity):
    if not errors:
        sys.exit(f"gmid_accuracy: every lookup of {quantity} fell in the off state")
    sizes = np.array([error for error, _ in errors])
    worst = errors[int(np.argmax(sizes))][1]
    return sizes.max(), np.percentile(sizes, 90), np.median(sizes), worst


def main():
    parser = argparse.ArgumentParser(description="gm/ID table lookups against direct .op runs at random points")
    parser.add_argument("--points", type=int, default=60)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--tables", type=Path, default=ROOT / "build" / "tables")
    args = parser.parse_args()
    if args.points < 1:
        sys.exit("gmid_accuracy: at least one point is needed")

    corners = {corner.name: corner for corner in load_corners(LIMITS)}
    tables = gmid.Tables(args.tables, corners.values())
    points = draw(args.points, args.seed, corners)
    with concurrent.futures.ThreadPoolExecutor(len(os.sched_getaffinity(0))) as pool:
        measured = list(pool.map(lambda item: direct(*item, corners), enumerate(points)))

    print(f"{len(points)} points, seed {args.seed}")
    print(f"{'quantity':<10} {'largest':>8} {'90 %':>8} {'median':>8}  off state  worst point")
    for quantity in gmid.QUANTITIES:
        errors = []
        off = 0
        for point, values in zip(points, measured):
            try:
                errors.append((abs(tables.lookup(*point[:2], quantity, *point[2:]) / values[quantity] - 1), point))
            except gmid.RangeError:
                off += 1
        largest, ninety, median, worst = summary(errors, quantity)
        print(f"{quantity:<10} {largest:8.2%} {ninety:8.2%} {median:8.2%}  "
              f"{off:9d}  {' '.join(str(value) for value in worst)}")


if __name__ == "__main__":
    main()
