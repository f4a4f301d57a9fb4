import concurrent.futures
import math
from dataclasses import dataclass, replace
from pathlib import Path

from begora import matching, spice
from begora.bias import Capacitor, Device, Resistor, mim_capacitance
from begora.files import read_toml
from begora.limits import load_corners, load_specs, spec
from begora.sizes import GRID_UM, SizerError, SizesError, _number, _on_grid, fixed_text

PORTS = ("VDD", "VSS", "GOOD")
NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"

# every resistor of the monitor is one unit of rhigh at this width, so each ratio is a count of units
UNIT_WIDTH_UM = 0.5

# the eightfold PNP of the reference, each PNP the kit's default pnpMPA of 1 um by 2 um
PNP_RATIO = 8
PNP_WIDTH_UM = 1.0
PNP_LENGTH_UM = 2.0

# the reference's PMOS mirror, long so that it runs in strong inversion, where its mismatch costs least
MIRROR_WIDTH_UM = 2.0
MIRROR_LENGTH_UM = 40.0

# MP1 to MP5 each carry the reference current
MIRROR_BRANCHES = 5

# The start-up pull-up is a chain of long PMOS with their gates on VSS, about 20 nA at tt. One such device
# 60 um long drew 0.5 uA at tt with VDD across it.
START_CHAIN = 8
START_WIDTH_UM = 0.3
START_LENGTH_UM = 200.0
START_SWITCH_WIDTH_UM = 1.0
START_SWITCH_LENGTH_UM = 1.0

# MS2 mirrors the NMOS pair's diode onto its own PNP, so the start-up holds until the loop carries about the
# chain's current. MS2 with its source on VSS released the start-up at a few pA, and on a 10 ms ramp the reference
# then rested at 0.48 V at tt.
SENSE_WIDTH_UM = 40.0

# MS3 pulls the mirror's gate weakly, and MS4 is weak, so that MS5 pulls RUNNING low once DETECT rises a threshold
# above the replica's emitter
KICK_WIDTH_UM = 0.3
KICK_LENGTH_UM = 20.0
WEAK_WIDTH_UM = 0.3
WEAK_LENGTH_UM = 40.0

# The chain is a slow RC line, about 100 us at tt. CS couples a rising VDD onto DETECT, so that the start-up acts
# on a 10 us ramp and on the return from a dip before the chain has charged. CG holds GOOD down while VDD is
# below every threshold, where GOOD followed VDD to 0.25 V through leakage without it.
KICK_SIDE_UM = 7.0
GOOD_SIDE_UM = 7.0

# The timer's mirror device is one long PMOS, a sixteenth of MP1. Eight mirror devices in series left internal
# nodes that float whenever PGATE reaches VDD, and the operating point then failed at the cold corners.
TIMER_WIDTH_UM = 1.0
TIMER_LENGTH_UM = 320.0

# the comparator's NMOS mirror load and its second stage, twice the load so that it carries the tail current
LOAD_WIDTH_UM = 2.0
LOAD_LENGTH_UM = 10.0

# the inverter after the second stage is long, since it rests near its trip point while VDD is at the trip
SLOW_WIDTH_UM = 0.3
SLOW_LENGTH_UM = 2.0
LOGIC_WIDTH_UM = 0.3
LOGIC_LENGTH_UM = 0.45
SWITCH_WIDTH_UM = 1.0
SWITCH_LENGTH_UM = 0.45


@dataclass(frozen=True)
class Bipolar:
    name: str
    collector: str
    base: str
    emitter: str
    width_um: float = PNP_WIDTH_UM
    length_um: float = PNP_LENGTH_UM


@dataclass(frozen=True)
class MonitorSizes:
    unit_length_um: float
    r1_units: int
    r2_units: int
    reference_pair_width_um: float
    reference_pair_length_um: float
    divider_units: int
    tap_units: int
    hysteresis_units: int
    comparator_pair_width_um: float
    comparator_pair_length_um: float
    timer_side_um: float
    settling_us: float
    reading_us: float


SIZE_KEYS = {
    "reference": (("unit_length_um", float), ("r1_units", int), ("r2_units", int),
                  ("pair_width_um", float), ("pair_length_um", float)),
    "divider": (("units", int), ("tap_units", int), ("hysteresis_units", int)),
    "comparator": (("pair_width_um", float), ("pair_length_um", float)),
    "delay": (("timer_side_um", float), ("settling_us", float), ("reading_us", float)),
}


def load_monitor(path):
    path = Path(path)
    data = read_toml(path, SizesError, "sizes file")
    values = {}
    for section, keys in SIZE_KEYS.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise SizesError(f"{path}: [{section}] is missing")
        known = dict(keys)
        for key in table:
            if key not in known:
                raise SizesError(f"{path}: [{section}] {key} is not a size of the monitor")
        for key, kind in keys:
            values[(section, key)] = _number(table, key, path, section, kind)
    sizes = MonitorSizes(
        unit_length_um=values[("reference", "unit_length_um")],
        r1_units=values[("reference", "r1_units")],
        r2_units=values[("reference", "r2_units")],
        reference_pair_width_um=values[("reference", "pair_width_um")],
        reference_pair_length_um=values[("reference", "pair_length_um")],
        divider_units=values[("divider", "units")],
        tap_units=values[("divider", "tap_units")],
        hysteresis_units=values[("divider", "hysteresis_units")],
        comparator_pair_width_um=values[("comparator", "pair_width_um")],
        comparator_pair_length_um=values[("comparator", "pair_length_um")],
        timer_side_um=values[("delay", "timer_side_um")],
        settling_us=values[("delay", "settling_us")],
        reading_us=values[("delay", "reading_us")])
    for key in ("unit_length_um", "reference_pair_width_um", "reference_pair_length_um",
                "comparator_pair_width_um", "comparator_pair_length_um", "timer_side_um"):
        if not _on_grid(getattr(sizes, key)):
            raise SizesError(f"{path}: {key} is off the {GRID_UM} um grid")
    if not 0 < sizes.hysteresis_units < sizes.tap_units < sizes.divider_units:
        raise SizesError(f"{path}: [divider] needs 0 < hysteresis_units < tap_units < units")
    if not 0 < sizes.settling_us < sizes.reading_us:
        raise SizesError(f"{path}: [delay] needs 0 < settling_us < reading_us")
    return sizes


def devices(sizes):
    mirror = (MIRROR_WIDTH_UM, MIRROR_LENGTH_UM)
    pair = (sizes.reference_pair_width_um, sizes.reference_pair_length_um)
    inputs = (sizes.comparator_pair_width_um, sizes.comparator_pair_length_um)
    load = (LOAD_WIDTH_UM, LOAD_LENGTH_UM)
    slow = (SLOW_WIDTH_UM, SLOW_LENGTH_UM)
    logic = (LOGIC_WIDTH_UM, LOGIC_LENGTH_UM)
    chain = ["VDD"] + [f"start{index}" for index in range(1, START_CHAIN)] + ["detect"]
    return [
        # reference: MP1 is the PMOS mirror's diode, on the drain of MN1, which carries the delta-VBE resistor
        Device("MP1", PMOS, "pgate", "pgate", "VDD", "VDD", *mirror),
        Device("MP2", PMOS, "ngate", "pgate", "VDD", "VDD", *mirror),
        Device("MP3", PMOS, "reference", "pgate", "VDD", "VDD", *mirror),
        Device("MN1", NMOS, "pgate", "ngate", "delta", "VSS", *pair),
        Device("MN2", NMOS, "ngate", "ngate", "unit", "VSS", *pair),

        # start-up: the chain holds DETECT high until the loop's current, mirrored by MS2, pulls it low
        *[Device(f"MS1{chr(ord('A') + index)}", PMOS, chain[index + 1], "VSS", chain[index], "VDD",
                 START_WIDTH_UM, START_LENGTH_UM) for index in range(START_CHAIN)],
        Device("MS2", NMOS, "detect", "ngate", "replica", "VSS", SENSE_WIDTH_UM, sizes.reference_pair_length_um),
        Device("MS3", NMOS, "pgate", "restart", "VSS", "VSS", KICK_WIDTH_UM, KICK_LENGTH_UM),

        # DETECT rests on the replica PNP's emitter while the loop runs, so MS5's source sits there too, and two
        # inverters give RESTART, which UNPOWERED also raises
        Device("MS4", PMOS, "running", "detect", "VDD", "VDD", WEAK_WIDTH_UM, WEAK_LENGTH_UM),
        Device("MS5", NMOS, "running", "detect", "replica", "VSS", START_SWITCH_WIDTH_UM, START_SWITCH_LENGTH_UM),
        Device("MS6", NMOS, "running", "unpowered", "VSS", "VSS", *logic),
        Device("MS7", PMOS, "restart", "running", "VDD", "VDD", *logic),
        Device("MS8", NMOS, "restart", "running", "VSS", "VSS", *logic),

        # UNPOWERED rises once the divider's tap falls below an NMOS threshold, VDD near 1.5 V at tt. Its pull-up
        # has its gates on VSS, since a mirror branch stops conducting at the cold corners once VDD is that low.
        Device("MU1A", PMOS, "unpowered1", "VSS", "VDD", "VDD", START_WIDTH_UM, START_LENGTH_UM),
        Device("MU1B", PMOS, "unpowered", "VSS", "unpowered1", "VDD", START_WIDTH_UM, START_LENGTH_UM),
        Device("MU2", NMOS, "unpowered", "tap", "VSS", "VSS", START_SWITCH_WIDTH_UM, START_SWITCH_LENGTH_UM),

        # comparator: the reference on MI1, the divider's tap on MI2, each pair in its own well on the tail
        Device("MP4", PMOS, "tail", "pgate", "VDD", "VDD", *mirror),
        Device("MI1", PMOS, "mirror", "reference", "tail", "tail", *inputs),
        Device("MI2", PMOS, "first", "tap", "tail", "tail", *inputs),
        Device("MN3", NMOS, "mirror", "mirror", "VSS", "VSS", *load),
        Device("MN4", NMOS, "first", "mirror", "VSS", "VSS", *load),
        Device("MN5", NMOS, "second", "first", "VSS", "VSS", 2 * LOAD_WIDTH_UM, LOAD_LENGTH_UM),
        Device("MP5", PMOS, "second", "pgate", "VDD", "VDD", *mirror),
        Device("MA1", PMOS, "low", "second", "VDD", "VDD", *slow),
        Device("MA2", NMOS, "low", "second", "VSS", "VSS", *slow),

        # delay: a sixteenth of the loop current charges the timer, which the comparator and RESTART reset
        Device("MD1", PMOS, "timer", "pgate", "VDD", "VDD", TIMER_WIDTH_UM, TIMER_LENGTH_UM),
        Device("MD2", NMOS, "timer", "low", "VSS", "VSS", START_SWITCH_WIDTH_UM, START_SWITCH_LENGTH_UM),
        Device("MD3", NMOS, "timer", "restart", "VSS", "VSS", START_SWITCH_WIDTH_UM, START_SWITCH_LENGTH_UM),

        # HOLD's inverter is starved by a mirror branch, since the timer rises slowly through its threshold
        Device("MD4", PMOS, "hold", "timer", "starved", "VDD", *slow),
        Device("MD5", NMOS, "hold", "timer", "VSS", "VSS", *slow),
        Device("MD6", PMOS, "starved", "pgate", "VDD", "VDD", *mirror),

        # GOOD is the NOR of HOLD, RESTART and UNPOWERED, and the comparator's LOW reaches it through the timer's
        # reset. With LOW as a fourth input, which leaves a node between two series PMOS floating whenever GOOD is
        # low, four of 158 mismatch runs of the trip bench failed to converge, against two of 217 without it.
        Device("MB1", PMOS, "nor", "hold", "VDD", "VDD", *logic),
        Device("MB2", PMOS, "nor_restart", "restart", "nor", "VDD", *logic),
        Device("MB3", PMOS, "GOOD", "unpowered", "nor_restart", "VDD", *logic),
        Device("MB4", NMOS, "GOOD", "hold", "VSS", "VSS", *logic),
        Device("MB5", NMOS, "GOOD", "restart", "VSS", "VSS", *logic),
        Device("MB6", NMOS, "GOOD", "unpowered", "VSS", "VSS", *logic),

        # hysteresis: GOOD low shorts the divider's lowest units, which raises the rising trip
        Device("MC1", PMOS, "bad", "GOOD", "VDD", "VDD", *logic),
        Device("MC2", NMOS, "bad", "GOOD", "VSS", "VSS", *logic),
        Device("MH", NMOS, "hysteresis", "bad", "VSS", "VSS", SWITCH_WIDTH_UM, SWITCH_LENGTH_UM),
    ]


def _chain(prefix, top, bottom, count, length_um, taps=None):
    taps = taps or {}
    nodes = [top] + [taps.get(index, f"{prefix.lower()}{index}") for index in range(1, count)] + [bottom]
    return [Resistor(f"{prefix}{index + 1}", nodes[index], nodes[index + 1], UNIT_WIDTH_UM, length_um)
            for index in range(count)]


def resistors(sizes):
    # the divider's tap has tap_units below it, and its lowest hysteresis_units are shorted by MH
    length = sizes.unit_length_um
    below = {sizes.divider_units - sizes.tap_units: "tap",
             sizes.divider_units - sizes.hysteresis_units: "hysteresis"}
    return [*_chain("RA", "delta", "eight", sizes.r1_units, length),
            *_chain("RB", "reference", "output", sizes.r2_units, length),
            *_chain("RD", "VDD", "VSS", sizes.divider_units, length, below)]


def capacitors(sizes):
    return [Capacitor("CT", "timer", "VSS", sizes.timer_side_um), Capacitor("CS", "VDD", "detect", KICK_SIDE_UM),
            Capacitor("CG", "GOOD", "VSS", GOOD_SIDE_UM)]


def bipolars():
    return [*[Bipolar(f"Q{index + 1}", "VSS", "VSS", "eight") for index in range(PNP_RATIO)],
            Bipolar("QU", "VSS", "VSS", "unit"),
            Bipolar("QO", "VSS", "VSS", "output"),
            Bipolar("QS", "VSS", "VSS", "replica")]


def spice_subcircuit(sizes, name="bor"):
    # the cell as plain SPICE, for the sizer's own runs; signoff simulates xschem's netlist
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for device in devices(sizes):
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.body} {device.model} "
                     f"w={device.width_um:g}u l={device.length_um:g}u ng={device.fingers} m=1")
    for resistor in resistors(sizes):
        lines.append(f"X{resistor.name} {resistor.plus} {resistor.minus} VSS rhigh w={resistor.width_um:g}e-6 "
                     f"l={resistor.length_um:g}e-6 b=0 m=1")
    for capacitor in capacitors(sizes):
        lines.append(f"X{capacitor.name} {capacitor.plus} {capacitor.minus} cap_cmim w={capacitor.side_um:g}e-6 "
                     f"l={capacitor.side_um:g}e-6 m=1")
    for bipolar in bipolars():
        area = bipolar.width_um * bipolar.length_um
        perimeter = 2 * (bipolar.width_um + bipolar.length_um)
        lines.append(f"X{bipolar.name} {bipolar.collector} {bipolar.base} {bipolar.emitter} pnpMPA "
                     f"a={area:g}p p={perimeter:g}u m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# The monitor's operating point failed at the cold corners with ngspice's defaults: its loops through the
# start-up and the delay leave nodes whose conductance is near gmin while Newton's iteration is far from the
# solution. A shunt of 1e12 ohm on every node, 3.3 pA at 3.3 V, let every corner converge.
OPTIONS = ("option itl1=500 itl2=2000 gmin=1e-14 rshunt=1e12",)


# the sizer's characterisation: rhigh at two lengths, a PNP and a mirror PMOS at two currents each, the timer's
# mirror device, HOLD's starved inverter, the start-up chain and UNPOWERED's pull-up
CHARACTER_LENGTHS_UM = (20.0, 100.0)
PNP_CURRENTS_A = (100e-9, 800e-9)
MIRROR_CURRENTS_A = (100e-9, 110e-9)

# the timer's device with its drain at this voltage, about half its swing to HOLD's threshold
TIMER_DRAIN_V = 0.4
SWITCH_STEP_V = 0.001


@dataclass(frozen=True)
class Character:
    unit_fixed_ohm: float
    unit_ohm_per_um: float
    pnp_veb_v: float
    pnp_slope_v: float
    start_a: float
    mirror_gm_per_a: float
    timer_ratio: float
    switch_v: float
    unpowered_a: float

    def unit_ohm(self, length_um):
        return self.unit_fixed_ohm + self.unit_ohm_per_um * length_um

    def veb(self, current_a):
        return self.pnp_veb_v + self.pnp_slope_v * math.log(current_a / PNP_CURRENTS_A[0])


def character_deck(corner):
    chain = ["vdd"] + [f"s{index}" for index in range(1, START_CHAIN)] + ["0"]
    lines = [f"* the monitor's devices at {corner.name}", *spice.mos_header(corner.process, corner.temp),
             f".lib cornerRES.lib res_{corner.res}", ".lib cornerHBT.lib hbt_typ",
             f"vdd vdd 0 {corner.vdd:g}"]
    for index, length in enumerate(CHARACTER_LENGTHS_UM):
        lines += [f"vr{index} r{index} 0 1", f"xr{index} r{index} 0 0 rhigh w={UNIT_WIDTH_UM:g}e-6 "
                  f"l={length:g}e-6 b=0 m=1"]
    for index, current in enumerate(PNP_CURRENTS_A):
        lines += [f"ie{index} 0 e{index} {current:g}",
                  f"xq{index} 0 0 e{index} pnpMPA a={PNP_WIDTH_UM * PNP_LENGTH_UM:g}p "
                  f"p={2 * (PNP_WIDTH_UM + PNP_LENGTH_UM):g}u m=1"]
    for index, current in enumerate(MIRROR_CURRENTS_A):
        lines += [f"im{index} m{index} 0 {current:g}", f"xm{index} m{index} m{index} vdd vdd {PMOS} "
                  f"w={MIRROR_WIDTH_UM:g}u l={MIRROR_LENGTH_UM:g}u ng=1 m=1"]
    for index in range(START_CHAIN):
        lines.append(f"xs{index} {chain[index + 1]} 0 {chain[index]} vdd {PMOS} w={START_WIDTH_UM:g}u "
                     f"l={START_LENGTH_UM:g}u ng=1 m=1")

    # the timer's device and HOLD's inverter on the first mirror diode, and UNPOWERED's pull-up into VSS
    lines += [f"vt t 0 {TIMER_DRAIN_V:g}",
              f"xt t m0 vdd vdd {PMOS} w={TIMER_WIDTH_UM:g}u l={TIMER_LENGTH_UM:g}u ng=1 m=1",
              f"xd6 st m0 vdd vdd {PMOS} w={MIRROR_WIDTH_UM:g}u l={MIRROR_LENGTH_UM:g}u ng=1 m=1",
              "vin in 0 0",
              f"xd4 hold in st vdd {PMOS} w={SLOW_WIDTH_UM:g}u l={SLOW_LENGTH_UM:g}u ng=1 m=1",
              f"xd5 hold in 0 0 {NMOS} w={SLOW_WIDTH_UM:g}u l={SLOW_LENGTH_UM:g}u ng=1 m=1",
              "vu u 0 0",
              f"xu1 u1 0 vdd vdd {PMOS} w={START_WIDTH_UM:g}u l={START_LENGTH_UM:g}u ng=1 m=1",
              f"xu2 u 0 u1 vdd {PMOS} w={START_WIDTH_UM:g}u l={START_LENGTH_UM:g}u ng=1 m=1"]
    lines += [".control", "op",
              *[f"let unit{index} = 1 / abs(i(vr{index}))" for index in range(len(CHARACTER_LENGTHS_UM))],
              *[f"let veb{index} = v(e{index})" for index in range(len(PNP_CURRENTS_A))],
              "let start = abs(i(vdd)) - abs(i(vt)) - abs(i(vu)) - " + " - ".join(
                  f"{current:g}" for current in MIRROR_CURRENTS_A),
              "let mirror = v(m0) - v(m1)",
              f"let timer = abs(i(vt)) / {MIRROR_CURRENTS_A[0]:g}",
              "let unpowered = abs(i(vu))",
              'echo "mirror = $&mirror"',
              *[f'echo "unit{index} = $&unit{index}"' for index in range(len(CHARACTER_LENGTHS_UM))],
              *[f'echo "veb{index} = $&veb{index}"' for index in range(len(PNP_CURRENTS_A))],
              'echo "start = $&start"', 'echo "timer = $&timer"', 'echo "unpowered = $&unpowered"',
              f"dc vin 0 {corner.vdd:g} {SWITCH_STEP_V:g}",
              f"meas dc switch when v(hold)={corner.vdd / 2:g} fall=1",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def characterise(corner, folder):
    where = Path(folder) / corner.name
    names = ("unit0", "unit1", "veb0", "veb1", "start", "mirror", "timer", "switch", "unpowered")
    found = spice.figures(spice.run(character_deck(corner), where, "devices"), names, where / "devices.log")
    short, long = CHARACTER_LENGTHS_UM
    per_um = (found["unit1"] - found["unit0"]) / (long - short)
    slope = (found["veb1"] - found["veb0"]) / math.log(PNP_CURRENTS_A[1] / PNP_CURRENTS_A[0])
    gm_per_a = math.log(MIRROR_CURRENTS_A[1] / MIRROR_CURRENTS_A[0]) / found["mirror"]
    return Character(found["unit0"] - per_um * short, per_um, found["veb0"], slope, found["start"], gm_per_a,
                     found["timer"], found["switch"], found["unpowered"])


@dataclass(frozen=True)
class Prediction:
    reference_current_a: float
    reference_v: float
    fall_v: float
    rise_v: float
    current_high_a: float
    current_low_a: float
    delay_high_a: float
    delay_low_a: float
    delay_s: float

    @property
    def hysteresis_v(self):
        return self.rise_v - self.fall_v


def predict(sizes, character, corner):
    # The NMOS pair holds the unit PNP's emitter and the resistor's top equal, so the eightfold PNP at an
    # eighth of the current leaves the PNP slope times ln 8 across R1.
    unit = character.unit_ohm(sizes.unit_length_um)
    current = character.pnp_slope_v * math.log(PNP_RATIO) / (sizes.r1_units * unit)
    reference = current * sizes.r2_units * unit + character.veb(current)
    fall = reference * sizes.divider_units / sizes.tap_units
    rise = reference * (sizes.divider_units - sizes.hysteresis_units) / (sizes.tap_units - sizes.hysteresis_units)

    # With GOOD high the second stage's NMOS is off and MP5 carries nothing; with GOOD low MH shorts the
    # divider's lowest units and the timer's device runs into its reset. UNPOWERED's pull-up runs in both.
    vdd = corner.vdd
    timer = character.timer_ratio * current
    high = (MIRROR_BRANCHES - 1) * current + vdd / (sizes.divider_units * unit) + character.start_a
    low = MIRROR_BRANCHES * current + vdd / ((sizes.divider_units - sizes.hysteresis_units) * unit) \
        + character.start_a
    delay_high, delay_low = character.unpowered_a, character.unpowered_a + timer

    # the timer's device charges CT from its reset to HOLD's threshold
    delay = mim_capacitance(sizes.timer_side_um, corner.cap) * character.switch_v / timer
    return Prediction(current, reference, fall, rise, high + delay_high, low + delay_low, delay_high, delay_low,
                      delay)


# the sizer's choices
R1_UNITS = 3
UNIT_LENGTHS_UM = tuple(float(length) for length in range(10, 201))
R2_RATIOS = (6.0, 12.0)
TAP_UNITS = tuple(range(30, 61))
CENTRING_TOLERANCE_V = 0.003
HYSTERESIS_FACTOR = 1.5
DELAY_RESERVE_UA = 0.2
CURRENT_SHARE = 0.75
COMPARATOR_LENGTH_UM = 4.0
REFERENCE_PAIR_LENGTH_UM = 20.0

# The delay is the reference's settling at the slowest corner times DELAY_FACTOR at every corner, and the monitor
# bench reads the current with GOOD held low at READING_FACTOR times that settling. Settling is the last time the
# reference lies more than SETTLING_TOLERANCE from its operating point after a ramp from 0 V.
SETTLING_TOLERANCE = 0.05
DELAY_FACTOR = 2.5
READING_FACTOR = 2.0
SETTLING_RAMP_S = 10e-6
SETTLING_WINDOW_S = 300e-6
SETTLING_STEP_S = 10e-9
TIMER_SIDES_UM = tuple(round(10.0 + 0.5 * index, 1) for index in range(131))
PLACEHOLDER_SIDE_UM = 30.0

# the falling trip's budget against the half window, 3 sigma at the trip where a share is a spread
REFERENCE_PAIR_SHARE_MV = 25.0
COMPARATOR_SHARE_MV = 8.0
SIZER_SHARE_MV = 15.0

# the kit's mismatch models, sampled for the matching coefficients, which are each one device's
MATCHING_SAMPLES = 30
PAIR = math.sqrt(2)

TRIP_SPEC = "trip_fall"
RISE_SPEC = "trip_rise"
HYSTERESIS_SPEC = "hysteresis"
CURRENT_SPEC = "monitor_current"
NOMINAL = "tt"


def _grid(value):
    return round(math.ceil(value / GRID_UM - 1e-9) * GRID_UM, 6)


def _spread(values):
    return max(values) - min(values)


def settled_after(times, values, final, tolerance=SETTLING_TOLERANCE):
    # the last time that a value lies outside the tolerance about its final value
    if len(times) != len(values) or not len(times):
        raise SizerError("the settling run gave no waveform")
    if not final > 0:
        raise SizerError(f"the reference's operating point of {final} V is not positive")
    outside = [time for time, value in zip(times, values) if abs(value - final) > tolerance * final]
    if outside and outside[-1] >= times[-1]:
        raise SizerError(f"the reference had not settled within {tolerance:.0%} by the end of the run")
    return outside[-1] if outside else times[0]


def corner_header(corner):
    # the kit's libraries of a monitor corner, for a deck of the whole cell
    return [*spice.mos_header(corner.process, corner.temp), f".lib cornerRES.lib res_{corner.res}",
            ".lib cornerHBT.lib hbt_typ", f".lib cornerCAP.lib cap_{corner.cap}"]


def settling_deck(sizes, corner):
    return "\n".join([
        f"* the reference's settling at {corner.name}", *corner_header(corner),
        spice_subcircuit(sizes), f"vdd vdd 0 {corner.vdd:g}", "xdut vdd 0 good bor",
        ".control", *OPTIONS, "op", 'echo "operating = $&v(xdut.reference)"',
        f"alter vdd pwl = [ 0 0 {SETTLING_RAMP_S:g} {corner.vdd:g} ]",
        f"tran {SETTLING_STEP_S:g} {SETTLING_WINDOW_S:g} 0 {SETTLING_STEP_S:g} uic",
        "wrdata settling.txt v(xdut.reference)", ".endc", ".end"]) + "\n"


def settling_time(sizes, corner, folder):
    where = Path(folder) / "settling"
    log = spice.run(settling_deck(sizes, corner), where, "settling")
    operating = spice.figures(log, ("operating",), where / "settling.log")["operating"]
    rows = [line.split() for line in (where / "settling.txt").read_text().splitlines() if line.strip()]
    try:
        times, values = [float(row[0]) for row in rows], [float(row[1]) for row in rows]
    except (IndexError, ValueError):
        raise SizerError(f"{where / 'settling.txt'} is not a waveform of two columns") from None
    return settled_after(times, values, operating)


@dataclass(frozen=True)
class Budget:
    corner_spread_mv: float
    centring_mv: float
    reference_mv: float
    divider_mv: float
    comparator_mv: float
    mismatch_mv: float
    sizer_mv: float

    @property
    def total_mv(self):
        return self.corner_spread_mv / 2 + abs(self.centring_mv) + self.mismatch_mv + self.sizer_mv


class MonitorSizer:
    def __init__(self, limits_path, runs_folder, coefficients):
        self.limits_path = Path(limits_path)
        self.corners = load_corners(limits_path)
        specs = load_specs(limits_path)
        self.trip_low = spec(specs, TRIP_SPEC, limits_path, "low").low
        self.trip_high = spec(specs, TRIP_SPEC, limits_path, "high").high
        self.rise_high = spec(specs, RISE_SPEC, limits_path, "high").high
        self.hysteresis_low = spec(specs, HYSTERESIS_SPEC, limits_path, "low").low / 1000
        self.current_high = spec(specs, CURRENT_SPEC, limits_path, "high").high * 1e-6
        if NOMINAL not in [corner.name for corner in self.corners]:
            raise SizerError(f"{limits_path}: the sizer needs the corner {NOMINAL}")
        self.coefficients = coefficients
        self.runs_folder = Path(runs_folder)
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(self.corners)) as pool:
            found = pool.map(lambda corner: characterise(corner, runs_folder), self.corners)
            self.character = dict(zip((corner.name for corner in self.corners), found))

    @property
    def centre(self):
        return (self.trip_low + self.trip_high) / 2

    def predictions(self, sizes):
        return {corner.name: predict(sizes, self.character[corner.name], corner) for corner in self.corners}

    def candidate(self, length):
        # R2 for the least spread of the reference over the corners, then the divider that centres the trip
        base = MonitorSizes(length, R1_UNITS, R1_UNITS, 1.0, 1.0, 3, 2, 1, 1.0, 1.0, PLACEHOLDER_SIDE_UM, 1.0, 2.0)
        low, high = (math.ceil(R1_UNITS * ratio) for ratio in R2_RATIOS)

        def reference_spread(units):
            found = self.predictions(replace(base, r2_units=units))
            return _spread([item.reference_v for item in found.values()]), units

        r2 = min(reference_spread(units) for units in range(low, high + 1))[1]
        references = [item.reference_v for item in self.predictions(replace(base, r2_units=r2)).values()]
        middle = (max(references) + min(references)) / 2

        def centring(tap):
            units = round(tap * self.centre / middle)
            return abs(middle * units / tap - self.centre), units, tap

        # the fewest units whose centring error is within the tolerance, or else the best centred
        options = [centring(tap) for tap in TAP_UNITS]
        close = [option for option in options if option[0] <= CENTRING_TOLERANCE_V]
        _, units, tap = close[0] if close else min(options)
        sizes = replace(base, r2_units=r2, divider_units=units, tap_units=tap)
        for hysteresis in range(1, tap):
            sizes = replace(sizes, hysteresis_units=hysteresis)
            least = min(item.hysteresis_v for item in self.predictions(sizes).values())
            if least >= HYSTERESIS_FACTOR * self.hysteresis_low:
                return sizes
        raise SizerError(f"no hysteresis tap reaches {HYSTERESIS_FACTOR} times the least hysteresis")

    def most_current(self, sizes):
        # the monitor without its delay, which has a reserve of its own
        return max(max(item.current_high_a - item.delay_high_a, item.current_low_a - item.delay_low_a)
                   for item in self.predictions(sizes).values())

    def pairs(self, sizes):
        # each pair's area from its share, with its offset referred to the trip through the divider's ratio
        ratio = sizes.divider_units / sizes.tap_units
        gain = sizes.r2_units / sizes.r1_units
        reference_sigma = REFERENCE_PAIR_SHARE_MV / 3 / (ratio * gain) / PAIR
        comparator_sigma = COMPARATOR_SHARE_MV / 3 / ratio / PAIR
        reference_area = matching.area_for_sigma(self.coefficients.nmos_avt_mv_um, reference_sigma)
        comparator_area = matching.area_for_sigma(self.coefficients.pmos_avt_mv_um, comparator_sigma)
        return replace(sizes, reference_pair_width_um=_grid(reference_area / REFERENCE_PAIR_LENGTH_UM),
                       reference_pair_length_um=REFERENCE_PAIR_LENGTH_UM,
                       comparator_pair_width_um=_grid(comparator_area / COMPARATOR_LENGTH_UM),
                       comparator_pair_length_um=COMPARATOR_LENGTH_UM)

    def budget(self, sizes):
        found = self.predictions(sizes)
        falls = [item.fall_v for item in found.values()]
        nominal = found[NOMINAL]
        character = self.character[NOMINAL]
        ratio = sizes.divider_units / sizes.tap_units
        gain = sizes.r2_units / sizes.r1_units
        unit_area = UNIT_WIDTH_UM * sizes.unit_length_um
        unit_sigma = matching.sigma_for_area(self.coefficients.rhigh_percent_um, unit_area) / 100
        mirror_sigma = PAIR * matching.sigma_for_area(self.coefficients.pmos_avt_mv_um,
                                                      MIRROR_WIDTH_UM * MIRROR_LENGTH_UM) / 1000 \
            * character.mirror_gm_per_a
        ptat = nominal.reference_v - character.veb(nominal.reference_current_a)

        # the reference: its NMOS pair, the PMOS mirror into the delta-VBE branch and the output, and R2 to R1
        pair = PAIR * matching.sigma_for_area(self.coefficients.nmos_avt_mv_um,
                                              sizes.reference_pair_width_um * sizes.reference_pair_length_um) \
            / 1000 * gain
        delta = mirror_sigma * character.pnp_slope_v * gain
        output = mirror_sigma * ptat
        resistors = unit_sigma * math.sqrt(1 / sizes.r1_units + 1 / sizes.r2_units) * ptat
        reference = 3 * ratio * math.sqrt(pair ** 2 + delta ** 2 + output ** 2 + resistors ** 2)

        # the divider's ratio and the comparator's pair
        fraction = sizes.tap_units / sizes.divider_units
        divider = 3 * nominal.fall_v * (1 - fraction) * unit_sigma * math.sqrt(
            sizes.divider_units / (sizes.tap_units * (sizes.divider_units - sizes.tap_units)))
        comparator = 3 * ratio * PAIR * matching.sigma_for_area(
            self.coefficients.pmos_avt_mv_um, sizes.comparator_pair_width_um * sizes.comparator_pair_length_um) / 1000
        mismatch = math.sqrt(reference ** 2 + divider ** 2 + comparator ** 2)
        centring = (max(falls) + min(falls)) / 2 - self.centre
        return Budget(1000 * _spread(falls), 1000 * centring, 1000 * reference, 1000 * divider, 1000 * comparator,
                      1000 * mismatch, SIZER_SHARE_MV)

    def size(self):
        # the shortest unit whose most current, with the delay's reserve, stays within the current share
        allowed = CURRENT_SHARE * self.current_high - DELAY_RESERVE_UA * 1e-6
        for length in UNIT_LENGTHS_UM:
            sizes = self.candidate(length)
            if self.most_current(sizes) <= allowed:
                break
        else:
            raise SizerError(f"no unit up to {UNIT_LENGTHS_UM[-1]} um keeps the monitor within "
                             f"{allowed * 1e6:.3g} uA")
        sizes = self.pairs(sizes)
        budget = self.budget(sizes)
        half = 1000 * (self.trip_high - self.trip_low) / 2
        if budget.total_mv > half:
            raise SizerError(f"the falling trip's budget of {budget.total_mv:.1f} mV exceeds the half "
                             f"window of {half:.0f} mV")
        found = self.predictions(sizes)
        highest = max(item.rise_v + (budget.mismatch_mv + budget.sizer_mv) / 1000 * item.rise_v / item.fall_v
                      for item in found.values())
        if highest > self.rise_high:
            raise SizerError(f"the rising trip reaches {highest:.3f} V with its mismatch, above "
                             f"{self.rise_high:g} V")
        return self.delay(sizes), budget

    def slowest(self):
        # the ss corner at the lowest temperature, where the reference settles last
        slow = [corner for corner in self.corners if corner.process == "ss"]
        if not slow:
            raise SizerError(f"{self.limits_path}: the sizer needs an ss corner for the reference's settling")
        return min(slow, key=lambda corner: corner.temp)

    def delay(self, sizes):
        # the smallest timer whose shortest delay is DELAY_FACTOR times the settling, within the delay's reserve
        settling = settling_time(sizes, self.slowest(), self.runs_folder)
        for side in TIMER_SIDES_UM:
            sized = replace(sizes, timer_side_um=side, settling_us=round(1e6 * settling, 1),
                            reading_us=round(1e6 * READING_FACTOR * settling, 1))
            found = self.predictions(sized).values()
            if min(item.delay_s for item in found) >= DELAY_FACTOR * settling:
                break
        else:
            raise SizerError(f"no timer up to {TIMER_SIDES_UM[-1]} um delays GOOD by {DELAY_FACTOR} times the "
                             f"reference's settling of {1e6 * settling:.1f} us")
        most = max(max(item.delay_high_a, item.delay_low_a) for item in found)
        if most > DELAY_RESERVE_UA * 1e-6:
            raise SizerError(f"the delay draws {most * 1e6:.3f} uA, above its reserve of {DELAY_RESERVE_UA} uA")
        return sized


GENERATOR = "begora size-monitor"
CORNER_STEPS = (("reference_v", 0.0001), ("reference_na", 0.1), ("trip_fall_v", 0.0001), ("trip_rise_v", 0.0001),
                ("hysteresis_mv", 0.1), ("current_high_ua", 0.001), ("current_low_ua", 0.001), ("delay_us", 0.1))


def sizes_text(sizer, sizes, budget):
    lines = [f"# Generated by {GENERATOR} from {sizer.limits_path.as_posix()}; edit the sizer, not this file.",
             "# Each corner's figures are the sizer's predictions from its own runs of one rhigh unit, one pnpMPA,",
             "# the mirror's devices and the start-up chain at that corner, and the settling from a ramp of the whole",
             "# cell at the slowest corner; signoff's benches measure the cell.",
             "", "[reference]",
             f"unit_length_um = {sizes.unit_length_um!r}",
             f"r1_units = {sizes.r1_units}",
             f"r2_units = {sizes.r2_units}",
             f"pair_width_um = {sizes.reference_pair_width_um!r}",
             f"pair_length_um = {sizes.reference_pair_length_um!r}",
             "", "[divider]",
             f"units = {sizes.divider_units}",
             f"tap_units = {sizes.tap_units}",
             f"hysteresis_units = {sizes.hysteresis_units}",
             "", "[comparator]",
             f"pair_width_um = {sizes.comparator_pair_width_um!r}",
             f"pair_length_um = {sizes.comparator_pair_length_um!r}",
             "", "[delay]",
             f"timer_side_um = {sizes.timer_side_um!r}",
             f"settling_us = {sizes.settling_us!r}",
             f"reading_us = {sizes.reading_us!r}",
             "", "[matching]",
             f"nmos_avt_mv_um = {fixed_text(sizer.coefficients.nmos_avt_mv_um, 0.01)}",
             f"pmos_avt_mv_um = {fixed_text(sizer.coefficients.pmos_avt_mv_um, 0.01)}",
             f"rhigh_percent_um = {fixed_text(sizer.coefficients.rhigh_percent_um, 0.001)}",
             "", "[budget]",
             f"current_limit_ua = {fixed_text(sizer.current_high * 1e6, 0.01)}",
             f"delay_reserve_ua = {fixed_text(DELAY_RESERVE_UA, 0.01)}",
             f"half_window_mv = {fixed_text(1000 * (sizer.trip_high - sizer.trip_low) / 2, 0.1)}",
             f"corner_spread_mv = {fixed_text(budget.corner_spread_mv, 0.1)}",
             f"centring_mv = {fixed_text(budget.centring_mv, 0.1)}",
             f"reference_mismatch_mv = {fixed_text(budget.reference_mv, 0.1)}",
             f"divider_mismatch_mv = {fixed_text(budget.divider_mv, 0.1)}",
             f"comparator_mismatch_mv = {fixed_text(budget.comparator_mv, 0.1)}",
             f"mismatch_mv = {fixed_text(budget.mismatch_mv, 0.1)}",
             f"sizer_share_mv = {fixed_text(budget.sizer_mv, 0.1)}",
             f"total_mv = {fixed_text(budget.total_mv, 0.1)}"]
    for name, found in sizer.predictions(sizes).items():
        figures = {"reference_v": found.reference_v, "reference_na": found.reference_current_a * 1e9,
                   "trip_fall_v": found.fall_v, "trip_rise_v": found.rise_v,
                   "hysteresis_mv": 1000 * found.hysteresis_v, "current_high_ua": found.current_high_a * 1e6,
                   "current_low_ua": found.current_low_a * 1e6, "delay_us": found.delay_s * 1e6}
        lines += ["", f"[corner.{name}]", *[f"{key} = {fixed_text(figures[key], step)}" for key, step in CORNER_STEPS]]
    return "\n".join(lines) + "\n"


def write(limits_path, out_path, runs_folder="build/sizer/bor", samples=MATCHING_SAMPLES):
    # the limits are read first, so that a garbled file stops the sizer before its Monte Carlo
    load_specs(limits_path)
    runs = Path(runs_folder)
    coefficients = matching.coefficients(runs / "matching", samples)
    sizer = MonitorSizer(limits_path, runs / "devices", coefficients)
    sizes, budget = sizer.size()
    out = Path(out_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(sizes_text(sizer, sizes, budget))
    return out, sizes, budget
