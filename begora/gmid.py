import concurrent.futures
import hashlib
import json
import math
import os
import re
from pathlib import Path

import numpy as np

from begora import spice
from begora.limits import load_corners

GENERATOR = "begora tables"
FORMAT = "begora gm/ID table 1"

# +1 for an NMOS, -1 for a PMOS, whose terminal voltages are swept with the opposite sign
DEVICES = {"sg13_hv_nmos": 1, "sg13_hv_pmos": -1}

WIDTH_UM = 10.0
FINGERS = 1
LENGTHS_UM = (0.45, 0.5, 0.55, 0.6, 0.7, 0.8, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0, 4.0)
# Forward bias moves the current by a factor of about 20 over 0.25 V, so that side is swept in 0.1 V steps.
VSB_V = tuple(round(-0.5 + 0.1 * index, 3) for index in range(5)) + tuple(round(0.25 * index, 3) for index in range(15))
VDS_V = (0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.7, 0.9, 1.2, 1.65, 2.2, 2.75, 3.3)
VGS_STEP_V = 0.025
VGS_V = tuple(round(VGS_STEP_V * index, 4) for index in range(133))
AXES = ("l_um", "vsb_v", "vds_v", "vgs_v")

QUANTITIES = ("id_per_w", "gm_id", "gds_id", "cgg_per_w", "cgd_per_w", "cdd_per_w")
UNITS = {"id_per_w": "A/um", "gm_id": "1/V", "gds_id": "1/V", "cgg_per_w": "F/um", "cgd_per_w": "F/um",
         "cdd_per_w": "F/um"}
OPERATING = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "cgd", "cdd", "cjd")
LOGARITHMIC = ("id_per_w", "gds_id")

# files that decide the HV MOS models, in the kit's ngspice folder
MODEL_FILES = ("models/cornerMOShv.lib", "models/sg13g2_moshv_mod.lib", "models/sg13g2_moshv_parm.lib",
               "models/sg13g2_svaricaphv_mod.lib", "osdi/psp103.osdi", ".spiceinit")

# finger widths and current densities of the width table, whose VGS shifts are read against WIDTH_UM
FINGER_WIDTHS_UM = (1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0, 200.0, 500.0)
DENSITIES_A_PER_UM = (1e-9, 3e-9, 1e-8, 3e-8, 1e-7, 3e-7, 1e-6, 3e-6)
WIDTH_VSB_V = (-0.5, -0.25, 0.0, 1.0, 2.0, 3.5)
WIDTH_VGS_STEP_V = 0.01
WIDTH_VGS_V = tuple(round(WIDTH_VGS_STEP_V * index, 4) for index in range(331))
WIDTH_FORMAT = "begora finger-width table 3"

EDGE_TOLERANCE = 1e-9
BOLTZMANN_OVER_Q = 8.617333e-5


class GmidError(RuntimeError):
    pass


class RangeError(GmidError):
    pass


def table_name(device, process, temp):
    label = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
    return f"{device}_{process}_{label}C.tbl"


def _probe(index, device, name):
    return f"@n.x{index}.n{device}[{name}]"


def sweep_deck(device, process, temp):
    sign = DEVICES[device]
    lines = [f"* gm/ID sweep of {device} at {process}, {temp:g} C", *spice.mos_header(process, temp),
             "vg g 0 0", "vd d 0 0", "vb b 0 0"]
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"x{index} d g 0 b {device} w={WIDTH_UM:g}u l={length:g}u ng={FINGERS}")
    probes = " ".join(_probe(index, device, name) for index in range(len(LENGTHS_UM)) for name in OPERATING)
    lines += [".control", "set filetype=binary", "set appendwrite", f"save {probes}"]
    for vds in VDS_V:
        lines.append(f"alter vd dc = {sign * vds:g}")
        for vsb in VSB_V:
            # a reverse bias puts an NMOS body below its source and a PMOS well above it
            lines.append(f"alter vb dc = {-sign * vsb:g}")
            lines.append(f"dc vg 0 {sign * VGS_V[-1]:g} {sign * VGS_STEP_V:g}")
            lines.append(f"write sweep.raw {probes}")
            lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_key(deck):
    digest = hashlib.sha256(deck.encode())
    folder = spice.kit_folder() / "libs.tech" / "ngspice"
    for name in MODEL_FILES:
        path = folder / name
        if not path.is_file():
            raise GmidError(f"the kit has no {path}")
        digest.update(name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def read_raw(path, plots, variables, points):
    data = Path(path).read_bytes()
    found = []
    position = 0
    while position < len(data):
        start = data.find(b"Binary:\n", position)
        if start < 0:
            raise GmidError(f"{path}: plot {len(found) + 1} has no binary data")
        head = data[position:start].decode(errors="replace")
        count = re.search(r"No\. Variables: (\d+)", head)
        rows = re.search(r"No\. Points: (\d+)", head)
        if not count or not rows:
            raise GmidError(f"{path}: plot {len(found) + 1} has an unreadable header")
        names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+$", head, re.M)
        if int(count.group(1)) != variables or int(rows.group(1)) != points or len(names) != variables:
            raise GmidError(f"{path}: plot {len(found) + 1} holds {count.group(1)} vectors of "
                            f"{rows.group(1)} points, not {variables} of {points}")
        start += len(b"Binary:\n")
        end = start + variables * points * 8
        if end > len(data):
            raise GmidError(f"{path}: plot {len(found) + 1} is cut short")
        found.append((names, np.frombuffer(data[start:end], dtype="<f8").reshape(points, variables)))
        position = end
    if len(found) != plots:
        raise GmidError(f"{path}: {len(found)} plots where the sweep writes {plots}")
    return found


def assemble(device, temp, plots):
    sign = DEVICES[device]
    shape = (len(LENGTHS_UM), len(VSB_V), len(VDS_V), len(VGS_V))
    raw = {name: np.empty(shape) for name in OPERATING}
    expected = ["v(v-sweep)"] + [
        f"i({_probe(index, device, name)})" if name == "ids" else _probe(index, device, name)
        for index in range(len(LENGTHS_UM)) for name in OPERATING]
    for number, (names, values) in enumerate(plots):
        if names != expected:
            raise GmidError(f"plot {number + 1} holds vectors {names[:3]}... where the sweep saves {expected[:3]}...")
        if not np.allclose(sign * values[:, 0], VGS_V, rtol=0, atol=1e-9):
            raise GmidError(f"plot {number + 1} sweeps the gate over other voltages than the table's")
        vds_index, vsb_index = divmod(number, len(VSB_V))
        for index in range(len(LENGTHS_UM)):
            for offset, name in enumerate(OPERATING):
                raw[name][index, vsb_index, vds_index, :] = values[:, 1 + index * len(OPERATING) + offset]

    # Far below threshold PSP gives currents of zero or numerical noise, whose gm/ID is negative or
    # above q/kT. Those points hold no ratios, and a lookup that reaches them fails.
    current = np.abs(raw["ids"])
    thermal = BOLTZMANN_OVER_Q * (temp + 273.15)
    with np.errstate(divide="ignore", invalid="ignore"):
        gm_id = raw["gm"] / current
        gds_id = raw["gds"] / current
    off = (current == 0) | ~(gm_id > 0) | (gm_id > 1 / thermal) | ~(gds_id > 0)
    arrays = {
        "id_per_w": current / WIDTH_UM,
        "gm_id": np.where(off, np.nan, gm_id),
        "gds_id": np.where(off, np.nan, gds_id),
        # PSP's cgg leaves out the gate overlaps, which the pins see too
        "cgg_per_w": (raw["cgg"] + raw["cgsol"] + raw["cgdol"]) / WIDTH_UM,
        "cgd_per_w": (raw["cgd"] + raw["cgdol"]) / WIDTH_UM,
        # the drain's own capacitance with gate, source and body held, its junction included
        "cdd_per_w": (raw["cdd"] + raw["cgdol"] + raw["cjd"]) / WIDTH_UM,
    }
    for name, array in arrays.items():
        if not np.all(np.isfinite(array[~off])):
            raise GmidError(f"{device}: {name} holds values that are not finite")
    return arrays


def write_table(path, header, arrays):
    data = b"".join(np.ascontiguousarray(arrays[name], dtype="<f4").tobytes() for name in header["quantities"])
    header = dict(header, dtype="<f4", data_sha256=hashlib.sha256(data).hexdigest())
    text = json.dumps(header, sort_keys=True, separators=(",", ":"))
    path = Path(path)
    part = path.with_suffix(".part")
    part.write_bytes(text.encode() + b"\n" + data)
    part.replace(path)
    return path


def table_header(device, process, temp, key):
    return {
        "format": FORMAT,
        "generator": GENERATOR,
        "device": device,
        "process": process,
        "temp_c": temp,
        "width_um": WIDTH_UM,
        "fingers": FINGERS,
        "axes": {"l_um": list(LENGTHS_UM), "vsb_v": list(VSB_V), "vds_v": list(VDS_V), "vgs_v": list(VGS_V)},
        "quantities": list(QUANTITIES),
        "units": UNITS,
        "key": key,
    }


def _up_to_date(path, key, reader):
    # a file that cannot be read counts as stale and is swept again
    if not path.is_file():
        return False
    try:
        return reader(path).header["key"] == key
    except GmidError:
        return False


def sweep(device, process, temp, folder):
    deck = sweep_deck(device, process, temp)
    key = model_key(deck)
    path = Path(folder) / table_name(device, process, temp)
    if _up_to_date(path, key, Table):
        return path, False
    run = Path(folder) / "runs" / path.stem
    spice.run(deck, run, "sweep")
    plots = read_raw(run / "sweep.raw", len(VDS_V) * len(VSB_V), 1 + len(LENGTHS_UM) * len(OPERATING), len(VGS_V))
    write_table(path, table_header(device, process, temp, key), assemble(device, temp, plots))
    (run / "sweep.raw").unlink()
    return path, True


def width_name(device, process, temp):
    return table_name(device, process, temp).replace(".tbl", ".wid")


def width_deck(device, process, temp):
    # every length and finger width diode-connected on one gate, swept in VGS at each body voltage
    sign = DEVICES[device]
    lines = [f"* finger-width sweep of {device} at {process}, {temp:g} C", *spice.mos_header(process, temp),
             "vg g 0 0", "vb b 0 0"]
    count = 0
    for length in LENGTHS_UM:
        for finger in FINGER_WIDTHS_UM:
            lines.append(f"x{count} g g 0 b {device} w={finger:g}u l={length:g}u ng=1")
            count += 1
    probes = " ".join(_probe(index, device, name) for index in range(count) for name in ("ids", "gm"))
    lines += [".control", "set filetype=binary", "set appendwrite", f"save {probes}"]
    for vsb in WIDTH_VSB_V:
        lines.append(f"alter vb dc = {-sign * vsb:g}")
        lines.append(f"dc vg 0 {sign * WIDTH_VGS_V[-1]:g} {sign * WIDTH_VGS_STEP_V:g}")
        lines.append(f"write widths.raw {probes}")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def width_key(device, process, temp):
    return model_key(width_deck(device, process, temp))


def width_points(plots, device):
    # VGS and gm/ID at each current density, interpolated along the swept gate in the logarithm of the current
    shape = (len(LENGTHS_UM), len(FINGER_WIDTHS_UM), len(DENSITIES_A_PER_UM), len(WIDTH_VSB_V))
    vgs = np.full(shape, np.nan)
    gm_id = np.full(shape, np.nan)
    grid = np.array(WIDTH_VGS_V)
    for body, (names, values) in enumerate(plots):
        if not np.allclose(np.abs(values[:, 0]), grid, rtol=0, atol=1e-9):
            raise GmidError(f"finger-width plot {body + 1} sweeps the gate over other voltages than the table's")
        for index in range(len(LENGTHS_UM) * len(FINGER_WIDTHS_UM)):
            length, width = divmod(index, len(FINGER_WIDTHS_UM))
            current = np.abs(values[:, 1 + 2 * index])
            gm = values[:, 2 + 2 * index]
            # the rising part of the curve, above PSP's numerical floor
            rising = np.nonzero(np.diff(np.log(np.maximum(current, 1e-30))) <= 0)[0]
            start = rising[-1] + 1 if len(rising) else 0
            log_current = np.log(np.maximum(current[start:], 1e-30))
            for density_index, density in enumerate(DENSITIES_A_PER_UM):
                target = math.log(density * FINGER_WIDTHS_UM[width])
                if not log_current[0] < target <= log_current[-1]:
                    continue
                gate = np.interp(target, log_current, grid[start:])
                vgs[length, width, density_index, body] = gate
                gm_id[length, width, density_index, body] = np.interp(gate, grid, gm / np.maximum(current, 1e-30))
    return vgs, gm_id


def width_sweep(device, process, temp, folder):
    deck = width_deck(device, process, temp)
    key = model_key(deck)
    path = Path(folder) / width_name(device, process, temp)
    if _up_to_date(path, key, WidthTable):
        return path, False
    run = Path(folder) / "runs" / f"{path.stem}_widths"
    spice.run(deck, run, "widths")
    count = len(LENGTHS_UM) * len(FINGER_WIDTHS_UM)
    plots = read_raw(run / "widths.raw", len(WIDTH_VSB_V), 1 + 2 * count, len(WIDTH_VGS_V))
    vgs, gm_id = width_points(plots, device)
    header = {"format": WIDTH_FORMAT, "generator": GENERATOR, "device": device, "process": process, "temp_c": temp,
              "reference_um": WIDTH_UM, "l_um": list(LENGTHS_UM), "finger_um": list(FINGER_WIDTHS_UM),
              "density_a_per_um": list(DENSITIES_A_PER_UM), "vsb_v": list(WIDTH_VSB_V), "key": key,
              "vgs_v": np.round(vgs, 7).tolist(), "gm_id": np.round(gm_id, 6).tolist()}
    part = path.with_suffix(".part")
    part.write_text(json.dumps(header, sort_keys=True, separators=(",", ":")).replace("NaN", "null") + "\n")
    part.replace(path)
    (run / "widths.raw").unlink()
    return path, True


class WidthTable:
    def __init__(self, path, corner=None):
        path = Path(path)
        try:
            header = json.loads(path.read_text())
        except FileNotFoundError:
            raise GmidError(f"{path}: no such finger-width table; make tables builds it") from None
        except (json.JSONDecodeError, UnicodeDecodeError):
            raise GmidError(f"{path}: not a finger-width table, it is unreadable") from None
        if not isinstance(header, dict) or header.get("format") != WIDTH_FORMAT:
            raise GmidError(f"{path}: not a finger-width table of format {WIDTH_FORMAT!r}")
        try:
            self.axes = {"l_um": np.array(header["l_um"], dtype=float),
                         "finger_um": np.log(np.array(header["finger_um"], dtype=float)),
                         "density": np.log(np.array(header["density_a_per_um"], dtype=float)),
                         "vsb_v": np.array(header["vsb_v"], dtype=float)}
            # a density that a device does not reach within the swept gate is stored as null
            vgs = np.array(header["vgs_v"], dtype=float)
            gm_id = np.array(header["gm_id"], dtype=float)
            reference = list(header["finger_um"]).index(header["reference_um"])
        except (KeyError, TypeError, ValueError):
            raise GmidError(f"{path}: the finger-width table lacks its axes, its VGS, its gm/ID or its reference "
                            "width") from None
        shape = tuple(len(axis) for axis in self.axes.values())
        if vgs.shape != shape or gm_id.shape != shape or not np.array_equal(np.isnan(vgs), np.isnan(gm_id)) \
                or np.any(gm_id <= 0):
            raise GmidError(f"{path}: the VGS and gm/ID arrays do not fit the axes")
        self.shift = vgs - vgs[:, reference:reference + 1]
        self.ratio = gm_id / gm_id[:, reference:reference + 1]
        self.header = header
        self.path = path
        self.device = header.get("device")
        self.corner = corner or f"{header.get('process')}, {header.get('temp_c')} C"

    def value(self, l_um, finger_um, density, vsb_v=0.0):
        # the shift of VGS and the ratio of gm/ID against the reference finger, linear in L and VSB and in the
        # logarithms of the finger width and the current density
        points = np.broadcast_arrays(np.asarray(l_um, dtype=float), np.log(np.asarray(finger_um, dtype=float)),
                                     np.log(np.asarray(density, dtype=float)), np.asarray(vsb_v, dtype=float))
        located = []
        for (name, axis), values in zip(self.axes.items(), points):
            values = values.ravel()
            inside = (values >= axis[0] - EDGE_TOLERANCE) & (values <= axis[-1] + EDGE_TOLERANCE)
            if not np.all(inside):
                value = values[np.argmin(inside)]
                shown = value if name in ("l_um", "vsb_v") else math.exp(value)
                raise RangeError(f"{self.device} at {self.corner}: {name} = {shown:g} lies outside the finger-width "
                                 f"table")
            index = np.clip(np.searchsorted(axis, values, side="right") - 1, 0, len(axis) - 2)
            share = (values - axis[index]) / (axis[index + 1] - axis[index])
            located.append((index, share))
        shift = ratio = 0.0
        for corner in range(2 ** len(located)):
            weight = 1.0
            index = []
            for axis, (start, share) in enumerate(located):
                step = (corner >> axis) & 1
                index.append(start + step)
                weight = weight * (share if step else 1 - share)
            shift = shift + weight * self.shift[tuple(index)]
            ratio = ratio + weight * self.ratio[tuple(index)]
        if not np.all(np.isfinite(shift)) or not np.all(np.isfinite(ratio)):
            where = int(np.argmax(~np.isfinite(np.asarray(shift + ratio).ravel())))
            l_um, finger, density, vsb_v = (float(point.ravel()[where]) for point in points)
            raise RangeError(f"{self.device} at {self.corner}: the finger-width table holds no point next to "
                             f"l_um = {l_um:g}, finger_um = {math.exp(finger):g}, density = {math.exp(density):g}, "
                             f"vsb_v = {vsb_v:g}, which the swept gate does not reach")
        return np.reshape(shift, points[0].shape), np.reshape(ratio, points[0].shape)


def operating_point(device, process, temp, l_um, vsb_v, vds_v, vgs_v, folder):
    # one device alone by .op, with its capacitances from an .ac of the gate and of the drain rather than from PSP
    sign = DEVICES[device]
    probe = f"@n.xm.n{device}"
    deck = "\n".join([
        f"* {device} at one point", *spice.mos_header(process, temp),
        f"vg g 0 dc {sign * vgs_v:g} ac 1", f"vd d 0 dc {sign * vds_v:g} ac 0", f"vb b 0 {-sign * vsb_v:g}",
        f"xm d g 0 b {device} w={WIDTH_UM:g}u l={l_um:g}u ng={FINGERS}",
        ".control", "op",
        f"let id = abs({probe}[ids])", f"let gm = {probe}[gm]", f"let gds = {probe}[gds]",
        "print id gm gds",
        "ac lin 1 1meg 1meg",
        "let cgg = abs(imag(i(vg))) / (2 * pi * 1e6)",
        "print cgg",
        "alter vg ac = 0", "alter vd ac = 1",
        "ac lin 1 1meg 1meg",
        "let cgd = abs(imag(i(vg))) / (2 * pi * 1e6)",
        "let cdd = abs(imag(i(vd))) / (2 * pi * 1e6)",
        "print cgd cdd", ".endc", ".end"]) + "\n"
    names = ("id", "gm", "gds", "cgg", "cgd", "cdd")
    found = spice.figures(spice.run(deck, folder, "op"), names, Path(folder) / "op.log")
    return {"id_per_w": found["id"] / WIDTH_UM, "gm_id": found["gm"] / found["id"],
            "gds_id": found["gds"] / found["id"], "cgg_per_w": found["cgg"] / WIDTH_UM,
            "cgd_per_w": found["cgd"] / WIDTH_UM, "cdd_per_w": found["cdd"] / WIDTH_UM}


def points(limits_paths):
    found = []
    for limits in limits_paths:
        for corner in load_corners(limits):
            for device in DEVICES:
                point = (device, corner.process, corner.temp)
                if point not in found:
                    found.append(point)
    return found


def build(limits_paths, folder, jobs=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    jobs = jobs or len(os.sched_getaffinity(0))
    wanted = points(limits_paths)
    tasks = [(sweep, point) for point in wanted] + [(width_sweep, point) for point in wanted]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(lambda task: task[0](*task[1], folder), tasks))
    return done


class Table:
    def __init__(self, path, corner=None):
        path = Path(path)
        try:
            data = path.read_bytes()
        except FileNotFoundError:
            raise GmidError(f"{path}: no such table; make tables builds it") from None
        head, _, body = data.partition(b"\n")
        try:
            header = json.loads(head)
        except (json.JSONDecodeError, UnicodeDecodeError):
            raise GmidError(f"{path}: not a gm/ID table, its header is unreadable") from None
        if not isinstance(header, dict) or header.get("format") != FORMAT:
            raise GmidError(f"{path}: not a gm/ID table of format {FORMAT!r}")
        for key in ("device", "process", "temp_c", "axes", "quantities", "dtype", "data_sha256", "key"):
            if key not in header:
                raise GmidError(f"{path}: the header has no {key}")
        try:
            axes = {name: np.array(header["axes"][name], dtype=float) for name in AXES}
        except (KeyError, TypeError, ValueError):
            raise GmidError(f"{path}: the header's axes are not {', '.join(AXES)}") from None
        for name, axis in axes.items():
            if axis.ndim != 1 or len(axis) < 4 or np.any(np.diff(axis) <= 0):
                raise GmidError(f"{path}: axis {name} does not rise through four or more values")
        shape = tuple(len(axes[name]) for name in AXES)
        quantities = header["quantities"]
        if sorted(quantities) != sorted(QUANTITIES):
            raise GmidError(f"{path}: the table holds {quantities}, not {list(QUANTITIES)}")
        size = int(np.prod(shape))
        expected = size * len(quantities) * 4
        if header["dtype"] != "<f4" or len(body) != expected:
            raise GmidError(f"{path}: {len(body)} bytes of data where the header gives {expected}; "
                            "the file is cut short or garbled")
        if hashlib.sha256(body).hexdigest() != header["data_sha256"]:
            raise GmidError(f"{path}: the data does not match its checksum; the file is garbled")

        values = np.frombuffer(body, dtype="<f4").reshape(len(quantities), *shape).astype(float)
        self.arrays = dict(zip(quantities, values))
        if not np.all(self.arrays["id_per_w"] >= 0):
            raise GmidError(f"{path}: id_per_w holds values that are negative or not numbers")
        # the drain current and gds/ID are interpolated in their logarithms, which vary more evenly
        self.interpolated = dict(self.arrays)
        with np.errstate(divide="ignore", invalid="ignore"):
            for name in LOGARITHMIC:
                self.interpolated[name] = np.log(self.arrays[name])
        self.path = path
        self.header = header
        self.axes = axes
        # the four nodes of every cubic and the denominators of its Lagrange weights
        self.lagrange = {}
        for name, axis in axes.items():
            nodes = np.lib.stride_tricks.sliding_window_view(axis, 4)
            scale = np.stack([np.prod([nodes[:, j] - nodes[:, k] for k in range(4) if k != j], axis=0)
                              for j in range(4)], axis=1)
            self.lagrange[name] = (nodes, scale)
        self.device = header["device"]
        self.corner = corner or f"{header['process']}, {header['temp_c']:g} C"

    def _locate(self, name, values):
        axis = self.axes[name]
        low, high = axis[0], axis[-1]
        tolerance = EDGE_TOLERANCE * max(1.0, abs(low), abs(high))
        inside = (values >= low - tolerance) & (values <= high + tolerance)
        if not np.all(inside):
            value = values[np.argmin(inside)]
            raise RangeError(f"{self.device} at {self.corner}: {name} = {value:g} lies outside the table's "
                             f"{low:g} to {high:g}")
        # cubic through the four nearest grid values, shifted inwards at the table's edges
        start = np.clip(np.searchsorted(axis, values, side="right") - 2, 0, len(axis) - 4)
        nodes, scale = self.lagrange[name]
        offsets = values[:, None] - nodes[start]
        d0, d1, d2, d3 = offsets.T
        front, back = d0 * d1, d2 * d3
        weights = np.stack((d1 * back, d0 * back, front * d3, front * d2), axis=1) / scale[start]
        return start, weights

    def _interpolate(self, array, located):
        offsets = np.arange(4)
        index = tuple(start[:, None] + offsets for start, _ in located)
        # gather the 4 x 4 x ... block around every point, then contract one axis at a time
        count = len(located)
        grids = [index[axis].reshape((-1,) + (1,) * axis + (4,) + (1,) * (count - 1 - axis))
                 for axis in range(count)]
        block = array[tuple(grids)]
        for _, weights in located:
            block = np.einsum("pi,pi...->p...", weights, block)
        return block

    def sample(self, quantities, l_um, vsb_v, vds_v, vgs_v):
        for quantity in quantities:
            if quantity not in self.arrays:
                raise GmidError(f"{self.path}: no quantity {quantity!r}; the table holds {', '.join(QUANTITIES)}")
        points = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (l_um, vsb_v, vds_v, vgs_v)))
        shape = points[0].shape
        located = [self._locate(name, point.ravel()) for name, point in zip(AXES, points)]
        found = {}
        for quantity in quantities:
            result = self._interpolate(self.interpolated[quantity], located)
            if quantity in LOGARITHMIC:
                result = np.exp(result)
            bad = ~(np.isfinite(result) & (result > 0))
            if np.any(bad):
                where = int(np.argmax(bad))
                l_um, vsb_v, vds_v, vgs_v = (point.ravel()[where] for point in points)
                raise RangeError(f"{self.device} at {self.corner}: the model's off state lies next to "
                                 f"l_um = {l_um:g}, vsb_v = {vsb_v:g}, vds_v = {vds_v:g}, vgs_v = {vgs_v:g}, "
                                 f"where {quantity} is undefined")
            found[quantity] = result.reshape(shape)
        return found

    def values(self, quantity, l_um, vsb_v, vds_v, vgs_v):
        return self.sample((quantity,), l_um, vsb_v, vds_v, vgs_v)[quantity]

    def value(self, quantity, l_um, vsb_v, vds_v, vgs_v):
        return float(self.values(quantity, l_um, vsb_v, vds_v, vgs_v))

    def vgs_at(self, id_per_w, l_um, vsb_v, vds_v):
        if not id_per_w > 0:
            raise RangeError(f"{self.device} at {self.corner}: id_per_w = {id_per_w:g} is not positive")
        located = [self._locate(name, np.array([float(value)])) for name, value in zip(AXES[:3], (l_um, vsb_v, vds_v))]
        curve = self._interpolate(self.interpolated["id_per_w"], located)[0]
        target = np.log(id_per_w)
        below = np.nonzero(~(curve >= target))[0]
        if not curve[-1] >= target or len(below) == 0:
            raise RangeError(f"{self.device} at {self.corner}: id_per_w = {id_per_w:g} lies outside what the table "
                             f"gives at l_um = {l_um:g}, vsb_v = {vsb_v:g}, vds_v = {vds_v:g}")
        grid = self.axes["vgs_v"]
        low, high = grid[below[-1]], grid[below[-1] + 1]
        for _ in range(48):
            middle = 0.5 * (low + high)
            if self.value("id_per_w", l_um, vsb_v, vds_v, middle) < id_per_w:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


class Tables:
    def __init__(self, folder, corners):
        self.folder = Path(folder)
        self.corners = {corner.name: corner for corner in corners}
        self.loaded = {}

    def table(self, device, corner):
        if device not in DEVICES:
            raise GmidError(f"no tables for device {device!r}; they cover {', '.join(DEVICES)}")
        if corner not in self.corners:
            raise GmidError(f"no corner {corner!r}; the specification names {', '.join(self.corners)}")
        if (device, corner) not in self.loaded:
            point = self.corners[corner]
            path = self.folder / table_name(device, point.process, point.temp)
            table = Table(path, corner)
            if table.header["key"] != model_key(sweep_deck(device, point.process, point.temp)):
                raise GmidError(f"{path} was swept with other models or another sweep; make tables renews it")
            self.loaded[device, corner] = table
        return self.loaded[device, corner]

    def width_table(self, device, corner):
        if ("width", device, corner) not in self.loaded:
            self.table(device, corner)
            point = self.corners[corner]
            path = self.folder / width_name(device, point.process, point.temp)
            table = WidthTable(path, corner)
            if table.header["key"] != width_key(device, point.process, point.temp):
                raise GmidError(f"{path} was swept with other models or another sweep; make tables renews it")
            self.loaded["width", device, corner] = table
        return self.loaded["width", device, corner]

    def width_effect(self, device, corner, l_um, finger_um, density, vsb_v=0.0):
        return self.width_table(device, corner).value(l_um, finger_um, density, vsb_v)

    def width_shift(self, device, corner, l_um, finger_um, density, vsb_v=0.0):
        return self.width_effect(device, corner, l_um, finger_um, density, vsb_v)[0]

    def lookup(self, device, corner, quantity, l_um, vsb_v, vds_v, vgs_v):
        return self.table(device, corner).value(quantity, l_um, vsb_v, vds_v, vgs_v)

    def vgs_at(self, device, corner, id_per_w, l_um, vsb_v, vds_v):
        return self.table(device, corner).vgs_at(id_per_w, l_um, vsb_v, vds_v)

    def values(self, device, corner, quantity, l_um, vsb_v, vds_v, vgs_v):
        return self.table(device, corner).values(quantity, l_um, vsb_v, vds_v, vgs_v)
