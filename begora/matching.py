import concurrent.futures
import math
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from begora import spice

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"
TEMP_C = 27.0
PROCESSES_AT_ONCE = 3
DIGITS = 3

# Both sizes have W/L = 1, so one current sets the same bias at each. At 4 uA gm/ID is about 6 /V for the
# NMOS and 3.5 /V for the PMOS, in strong inversion; at 1 uA the NMOS would sit near 11 /V.
PAIR_SIZES_UM = ((10.0, 10.0), (2.0, 2.0))
PAIR_CURRENT_A = 4e-6

# rhigh units as the brown-out monitor draws them, at its characterisation lengths
UNIT_WIDTH_UM = 0.5
UNIT_LENGTHS_UM = (20.0, 100.0)
DIVIDER_V = 1.0

FIT = "one least-squares fit of sigma against 1/sqrt(W L) through the origin over both sizes, W L drawn"


class MatchingError(ValueError):
    pass


@dataclass(frozen=True)
class Coefficients:
    nmos_avt_mv_um: float
    pmos_avt_mv_um: float
    rhigh_percent_um: float
    samples: int

    def lines(self):
        where = f"{self.samples} samples at tt, {TEMP_C:g} C, {FIT}"
        return [f"{NMOS} A_VT = {self.nmos_avt_mv_um:g} mV um per device ({where})",
                f"{PMOS} A_VT = {self.pmos_avt_mv_um:g} mV um per device ({where})",
                f"rhigh A_R = {self.rhigh_percent_um:g} % um per unit of width {UNIT_WIDTH_UM:g} um ({where})"]


def spread(values):
    values = [float(value) for value in values]
    if len(values) < 2:
        raise MatchingError(f"a spread needs at least 2 values, not {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise MatchingError(f"a spread needs finite values: {values}")
    return statistics.stdev(values)


def sigma_for_area(coefficient, area_um2):
    # one device's sigma; the difference of a pair is sqrt(2) times as wide
    if area_um2 <= 0:
        raise MatchingError(f"a device area must be positive, not {area_um2:g} um2")
    return coefficient / math.sqrt(area_um2)


def area_for_sigma(coefficient, sigma):
    if sigma <= 0:
        raise MatchingError(f"a sigma must be positive, not {sigma:g}")
    return (coefficient / sigma) ** 2


def pelgrom(points):
    # points are (area in um2, sigma of one device)
    inverse = [1 / math.sqrt(area) for area, _ in points]
    return sum(x * sigma for x, (_, sigma) in zip(inverse, points)) / sum(x * x for x in inverse)


def _rounded(value):
    return float(f"{value:.{DIGITS}g}")


def _pair_names(model):
    kind = "n" if model == NMOS else "p"
    return [(f"{kind}{index}a", f"{kind}{index}b") for index in range(len(PAIR_SIZES_UM))]


def _divider_names():
    return [(f"top{index}", f"tap{index}") for index in range(len(UNIT_LENGTHS_UM))]


def figure_names():
    names = [name for model in (NMOS, PMOS) for pair in _pair_names(model) for name in pair]
    return names + [tap for _, tap in _divider_names()]


def circuit():
    lines = ["* matching pairs of the HV MOS and rhigh", ".lib cornerMOShv.lib mos_tt_mismatch",
             ".lib cornerRES.lib res_typ_mismatch", f".temp {TEMP_C:g}"]

    # each NMOS pair runs from a current into its diode, each PMOS pair from a current out of it, so that
    # every node is a VGS in volts with the PMOS's negative
    for model in (NMOS, PMOS):
        for (width, length), pair in zip(PAIR_SIZES_UM, _pair_names(model)):
            for node in pair:
                source = f"0 {node}" if model == NMOS else f"{node} 0"
                lines += [f"i{node} {source} {PAIR_CURRENT_A:g}",
                          f"x{node} {node} {node} 0 0 {model} w={width:g}u l={length:g}u ng=1 m=1"]

    for length, (top, tap) in zip(UNIT_LENGTHS_UM, _divider_names()):
        lines += [f"v{top} {top} 0 {DIVIDER_V:g}",
                  f"x{top} {top} {tap} 0 rhigh w={UNIT_WIDTH_UM:g}e-6 l={length:g}e-6 b=0 m=1",
                  f"x{tap} {tap} 0 0 rhigh w={UNIT_WIDTH_UM:g}e-6 l={length:g}e-6 b=0 m=1"]
    return "\n".join(lines + [".end"]) + "\n"


def control_deck(seeds):
    # The kit draws its mismatch when the circuit is read, so each sample seeds the generator and then reads
    # the circuit afresh. A seed alone sets a sample, whichever process or order runs it.
    lines = [f"* matching samples of seeds {seeds[0]} to {seeds[-1]}", ".control"]
    for seed in seeds:
        lines += [f"setseed {seed}", "source ../circuit.sp", "op"]
        lines += [f'echo "sample {seed} {name} = $&v({name})"' for name in figure_names()]
        lines += ["destroy all", "remcirc"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def parse(log, seeds, where):
    samples = {}
    for seed in seeds:
        found = {}
        for name in figure_names():
            values = re.findall(rf"^sample {seed} {name} = (\S+)", log, re.M)
            if not values:
                raise spice.SpiceError(f"sample {seed} has no {name} in {where}")
            try:
                found[name] = float(values[-1])
            except ValueError:
                raise spice.SpiceError(f"sample {seed} has {name} = {values[-1]} in {where}, not a number") from None
        samples[seed] = found
    return samples


def measure(folder, samples=30, first_seed=1):
    if samples < 2:
        raise MatchingError(f"a spread needs at least 2 samples, not {samples}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "circuit.sp").write_text(circuit())
    seeds = list(range(first_seed, first_seed + samples))
    count = min(PROCESSES_AT_ONCE, samples)
    chunks = [seeds[index * samples // count:(index + 1) * samples // count] for index in range(count)]

    def run(chunk):
        where = folder / f"seeds_{chunk[0]}_{chunk[-1]}"
        return parse(spice.run(control_deck(chunk), where, "samples"), chunk, where / "samples.log")

    found = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=count) as pool:
        for part in pool.map(run, chunks):
            found.update(part)
    return [found[seed] for seed in seeds]


def pair_sigmas_mv(measured, model):
    # the sigma of one device at each size, from the spread of the pair's difference
    sign = 1 if model == NMOS else -1
    sigmas = []
    for (width, length), (first, second) in zip(PAIR_SIZES_UM, _pair_names(model)):
        difference = [sign * (sample[first] - sample[second]) * 1e3 for sample in measured]
        sigmas.append((width * length, spread(difference) / math.sqrt(2)))
    return sigmas


def unit_sigmas_percent(measured):
    # The kit draws each unit's sheet resistance with a mean offset of about one sigma, so the ratio is
    # judged by its spread about its own mean, never against the nominal 1.
    sigmas = []
    for length, (top, tap) in zip(UNIT_LENGTHS_UM, _divider_names()):
        ratios = [(DIVIDER_V - sample[tap]) / sample[tap] for sample in measured]
        relative = spread(ratios) / statistics.fmean(ratios) * 100
        sigmas.append((UNIT_WIDTH_UM * length, relative / math.sqrt(2)))
    return sigmas


def fit(measured):
    return Coefficients(nmos_avt_mv_um=_rounded(pelgrom(pair_sigmas_mv(measured, NMOS))),
                        pmos_avt_mv_um=_rounded(pelgrom(pair_sigmas_mv(measured, PMOS))),
                        rhigh_percent_um=_rounded(pelgrom(unit_sigmas_percent(measured))),
                        samples=len(measured))


def coefficients(folder, samples=30, first_seed=1):
    return fit(measure(folder, samples, first_seed))
