import argparse
import concurrent.futures
import hashlib
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from begora import gmid, predict, sizer, stack
from begora.sizes import CORNER_FIGURES, LOW_FIGURES, STEPS, pushing_summary

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "resolution"
DESIGNS = {"xo39m25": "tests/cases/xtal_39m25.toml", "xo24m": "tests/cases/xtal_24m.toml"}
DRAWS = ("up", "down", "seed1", "seed2", "seed3", "seed4")
GENERATOR = "studies/resolution/run.py"

# the rounding units of the finger-width tables' VGS and gm/ID, as begora tables writes them
WIDTH_UNITS = {"vgs_v": 1e-7, "gm_id": 1e-6}

# a written step at least this many times the largest movement
STEP_OVER_MOVEMENT = 10.0


class ResolutionError(RuntimeError):
    pass


def signs(draw, shape):
    if draw == "up":
        return np.ones(shape)
    if draw == "down":
        return -np.ones(shape)
    if draw.startswith("seed") and draw[4:].isdigit():
        return np.random.default_rng(int(draw[4:])).choice((-1.0, 1.0), size=shape)
    raise ResolutionError(f"unknown draw {draw!r}; a draw is up, down or seedN")


def perturb_table(source, target, draw):
    # every stored float32 moves one unit in its last place; a zero stays, since the current of the off state
    # may not turn negative
    head, _, body = Path(source).read_bytes().partition(b"\n")
    header = json.loads(head)
    values = np.frombuffer(body, dtype="<f4")
    moved = np.nextafter(values, np.float32(np.inf) * signs(draw, values.shape).astype("<f4"))
    moved = np.where(values == 0, values, moved).astype("<f4")
    data = moved.tobytes()
    header["data_sha256"] = hashlib.sha256(data).hexdigest()
    Path(target).write_bytes(json.dumps(header, sort_keys=True, separators=(",", ":")).encode() + b"\n" + data)


def perturb_width(source, target, draw):
    header = json.loads(Path(source).read_text())
    for name, unit in WIDTH_UNITS.items():
        values = np.array(header[name], dtype=float)
        header[name] = np.round(values + unit * signs(draw, values.shape), 7).tolist()
    Path(target).write_text(json.dumps(header, sort_keys=True, separators=(",", ":")).replace("NaN", "null") + "\n")


def perturbed_tables(tables, folder, draw):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    found = sorted(Path(tables).glob("*.tbl")) + sorted(Path(tables).glob("*.wid"))
    if not found:
        raise ResolutionError(f"{tables}: no gm/ID tables; make tables builds them")
    for path in found:
        (perturb_table if path.suffix == ".tbl" else perturb_width)(path, folder / path.name, draw)
    return folder


def flatten(found, key, value):
    if isinstance(value, dict):
        for name, item in value.items():
            flatten(found, f"{key}.{name}" if key else name, item)
    elif isinstance(value, (list, tuple)):
        for index, item in enumerate(value):
            flatten(found, f"{key}[{index}]", item)
    elif isinstance(value, (bool, int, str)):
        found[key] = value
    else:
        found[key] = float(value)


def design_sizes(design):
    # the sizes that the sizer chooses, each on its grid, which a draw may move to a neighbour
    stage, couplings, source = design.stage, design.couplings, design.source
    return {"stages": design.count, "length_um": stage.length_um, "nmos_width_um": stage.nmos_width_um,
            "nmos_fingers": design.nmos_fingers, "pmos_width_um": stage.pmos_width_um,
            "pmos_fingers": design.pmos_fingers, "feedback_length_um": design.feedback_length_um,
            "feedback_segments": design.feedback_segments, "stack_current_ua": round(design.current * 1e6, 6),
            "gate_coupling_pf": round(couplings.gate_f * 1e12, 6), "drain_coupling_pf": round(couplings.drain_f * 1e12, 6),
            "decoupling_pf": round(couplings.decoupling_f * 1e12, 6), "divider_tap": design.divider_tap,
            "segment_length_um": design.divider_length_um, "filter_pf": round(design.filter_f * 1e12, 6),
            "source_width_um": source.width_um, "source_fingers": source.fingers}


def size(design, tables, folder):
    # the whole sizer on one set of tables, with its figures before they are rounded
    os.chdir(ROOT)
    run = sizer.Sizer(DESIGNS[design], f"signoff/{design}.limits.toml", tables, Path(folder) / "runs")
    chosen, figures, _ = run.size()
    halved = predict.halved(run, chosen)
    power = stack.power(run, chosen)
    written = {name: {key: corner[key] for key in CORNER_FIGURES} for name, corner in figures.items()}
    for name, corner in figures.items():
        if "low" in corner:
            written[name]["low"] = {key: corner["low"][key] for key in LOW_FIGURES}
    found = {}
    flatten(found, "corner", written)
    flatten(found, "halved", halved)
    flatten(found, "power", {str(row["stages"]): row for row in power})
    flatten(found, "pushing", pushing_summary(figures))
    sizes = {}
    flatten(sizes, "", design_sizes(chosen))
    return {"figures": found, "sizes": sizes}


def kind(key):
    # the figure's kind is the name of its key, with the power rows' and the summaries' names mapped
    name = key.rsplit(".", 1)[-1].split("[")[0]
    if key.startswith("halved."):
        return "margin"
    if key.startswith("power.") and name.endswith("_ua"):
        return "power_ua"
    return {"largest_ppm": "pushing_ppm", "largest_margin": "margin",
            "largest_gm_change_percent": "gm_change_percent"}.get(name, name)


def movements(reference, draws):
    # the largest movement of each kind of figure over every draw, with the figure and the draw that gave it
    if not draws:
        raise ResolutionError("no perturbed draw to compare")
    largest = {}
    for draw, result in draws.items():
        if set(result["figures"]) != set(reference["figures"]):
            missing = sorted(set(reference["figures"]) ^ set(result["figures"]))
            raise ResolutionError(f"draw {draw} gives other figures than the reference: {', '.join(missing)}")
        for key, value in reference["figures"].items():
            moved = result["figures"][key]
            if isinstance(value, (bool, int, str)):
                if moved != value:
                    raise ResolutionError(f"draw {draw} changes {key} from {value} to {moved}")
                continue
            if math.isnan(value) and math.isnan(moved):
                continue
            distance = abs(moved - value)
            if math.isnan(distance):
                raise ResolutionError(f"draw {draw} gives {key} = {moved} against {value}")
            name = kind(key)
            if name not in largest or distance > largest[name][0]:
                largest[name] = (distance, key, draw)
    return largest


def flips(reference, draws):
    # the sizes that a draw changes: a grid value that a last-place change moves to its neighbour
    found = []
    for draw, result in draws.items():
        for key, value in reference["sizes"].items():
            if result["sizes"].get(key) != value:
                found.append((draw, key, value, result["sizes"].get(key)))
    return found


def table_text(results):
    rows = []
    for design, (largest, _) in results.items():
        for name, (distance, key, draw) in largest.items():
            rows.append((name, design, distance, key, draw))
    kinds = sorted({row[0] for row in rows})
    lines = [f".. Generated by {GENERATOR} from the committed sizes' cases and the tables of make tables.", ""]
    header = ("kind", "largest movement", "where", "written step", "step over movement")
    body = []
    for name in kinds:
        worst = max((row for row in rows if row[0] == name), key=lambda row: row[2])
        step = STEPS.get(name)
        if step is None:
            raise ResolutionError(f"the sizer writes no step for figures of kind {name}")
        ratio = "any" if worst[2] == 0 else f"{step / worst[2]:.3g}"
        body.append((name, f"{worst[2]:.2g}", f"{worst[3]} of {worst[1]}, draw {worst[4]}", f"{step:g}", ratio))
    widths = [max(len(str(item)) for item in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)
    lines += [rule, "  ".join(f"{item:<{width}}" for item, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(f"{item:<{width}}" for item, width in zip(row, widths)).rstrip() for row in body]
    lines.append(rule)
    return "\n".join(lines) + "\n"


def run_one(design, draw, tables):
    folder = RUNS / design / draw
    source = tables if draw == "reference" else perturbed_tables(tables, folder / "tables", draw)
    result = size(design, source, folder)
    (folder / "result.json").write_text(json.dumps(result, sort_keys=True, indent=1) + "\n")
    return design, draw, result


def main():
    parser = argparse.ArgumentParser(description="how far each sizer figure moves when the tables move by one "
                                                 "unit in their last place")
    parser.add_argument("--tables", type=Path, default=ROOT / "build" / "tables")
    parser.add_argument("--draws", nargs="+", default=list(DRAWS))
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "generated" / "resolution.rst")
    args = parser.parse_args()
    for draw in args.draws:
        signs(draw, (1,))

    jobs = [(design, draw) for design in DESIGNS for draw in ["reference", *args.draws]]
    with concurrent.futures.ProcessPoolExecutor(len(os.sched_getaffinity(0))) as pool:
        done = list(pool.map(run_one, *zip(*jobs), [args.tables.resolve()] * len(jobs)))
    results = {}
    for design in DESIGNS:
        found = {draw: result for name, draw, result in done if name == design}
        reference = found.pop("reference")
        results[design] = (movements(reference, found), flips(reference, found))
        for draw, key, before, after in results[design][1]:
            print(f"{design}: draw {draw} moves {key} from {before} to {after}")
    args.out.write_text(table_text(results))
    print(f"wrote {args.out}")
    moved = [(design, name, distance, step) for design, (largest, _) in results.items()
             for name, (distance, _, _) in largest.items()
             for step in [STEPS[name]] if distance * STEP_OVER_MOVEMENT > step]
    for design, name, distance, step in moved:
        print(f"{design}: {name} moves by {distance:.2g}, more than its step {step:g} allows")
    if moved or any(found for _, found in results.values()):
        sys.exit(1)


if __name__ == "__main__":
    main()
