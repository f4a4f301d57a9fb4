from begora.bias import Capacitor, Device, Resistor
from begora.sizes import mim_f

PORTS = ("VDDB", "VSS", "EN", "OUT", "CLK")
NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"

# OUT reaches the first inverter through CIN, and an rhigh pair self-biases that inverter at its trip point
INPUT_SIDE_UM = 12.0
FEEDBACK_WIDTH_UM = 0.5
FEEDBACK_LENGTH_UM = 100.0
FEEDBACK_SEGMENTS = 2
FIRST_LENGTH_UM = 2.0
FIRST_NMOS_WIDTH_UM = 0.5
FIRST_PMOS_WIDTH_UM = 1.0
LOGIC_LENGTH_UM = 0.45
LOGIC_WIDTH_UM = 2.0
OUTPUT_PMOS_WIDTH_UM = 4.0

# the NAND's input from the first inverter rests at its trip point while OUT is still, so it is kept weak
NAND_WIDTH_UM = 1.0
NAND_LENGTH_UM = 1.0

# the HV gate oxide of 7.43 nm, and the first inverter's Miller multiplication of its gate-drain part taken as
# doubling its gate capacitance
OXIDE_F_PER_UM2 = 4.65e-15
MILLER_FACTOR = 2.0


def devices():
    return [
        # self-biased first inverter, cut off by its foot while EN is low
        Device("MP1", PMOS, "first", "input", "VDDB", "VDDB", FIRST_PMOS_WIDTH_UM, FIRST_LENGTH_UM),
        Device("MN1", NMOS, "first", "input", "foot", "VSS", FIRST_NMOS_WIDTH_UM, FIRST_LENGTH_UM),
        Device("MNE", NMOS, "foot", "EN", "VSS", "VSS", LOGIC_WIDTH_UM, LOGIC_LENGTH_UM),

        # NAND with EN, so that CLK rests low while EN is low
        Device("MP2", PMOS, "second", "first", "VDDB", "VDDB", NAND_WIDTH_UM, NAND_LENGTH_UM),
        Device("MP2E", PMOS, "second", "EN", "VDDB", "VDDB", LOGIC_WIDTH_UM, LOGIC_LENGTH_UM),
        Device("MN2", NMOS, "second", "first", "nand", "VSS", NAND_WIDTH_UM, NAND_LENGTH_UM),
        Device("MN2E", NMOS, "nand", "EN", "VSS", "VSS", LOGIC_WIDTH_UM, LOGIC_LENGTH_UM),

        # output inverter
        Device("MP3", PMOS, "CLK", "second", "VDDB", "VDDB", OUTPUT_PMOS_WIDTH_UM, LOGIC_LENGTH_UM),
        Device("MN3", NMOS, "CLK", "second", "VSS", "VSS", LOGIC_WIDTH_UM, LOGIC_LENGTH_UM),
    ]


def resistors():
    nets = ["input"] + [f"feedback{index}" for index in range(1, FEEDBACK_SEGMENTS)] + ["first"]
    return [Resistor(f"RF{index + 1}", nets[index], nets[index + 1], FEEDBACK_WIDTH_UM, FEEDBACK_LENGTH_UM)
            for index in range(FEEDBACK_SEGMENTS)]


def capacitors():
    return [Capacitor("CIN", "OUT", "input", INPUT_SIDE_UM)]


def input_capacitance_f():
    # the load on OUT: CIN in series with the first inverter's gates
    gates = OXIDE_F_PER_UM2 * (FIRST_NMOS_WIDTH_UM + FIRST_PMOS_WIDTH_UM) * FIRST_LENGTH_UM * MILLER_FACTOR
    coupling = mim_f(INPUT_SIDE_UM)
    return coupling * gates / (coupling + gates)
