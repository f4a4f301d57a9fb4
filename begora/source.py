import math
from dataclasses import dataclass

import numpy as np

from begora import stack
from begora.sizes import SizerError
from begora.stack import PMOS, _round_up

# the rule of the plan for the stack's PMOS current source, and the sizer's choices within it
SOURCE_LOSS = 0.01
SOURCE_LENGTH_UM = 4.0
SOURCE_KNEE_V = 0.2
SOURCE_FINGER_MAX_UM = 20.0


@dataclass(frozen=True)
class Source:
    length_um: float
    width_um: float
    fingers: int


def source_gate(tables, corner, source, current):
    # the bias sets the gate so that the source copies the current at VSD = VSG, as its diode does
    body = stack.Body(lambda v: 0 * v, fixed=True)
    point = stack.device_point(tables, PMOS, corner, source.length_um, source.width_um,
                               source.width_um / source.fingers, np.asarray(current, dtype=float), body)
    return point.vgs


def source_current(tables, corner, source, vsg, vsd, current):
    # read at the table's VSG for the same current density, like the stack's devices
    vsd = np.asarray(vsd, dtype=float)
    shift = tables.width_shift(PMOS, corner, source.length_um, source.width_um / source.fingers,
                               current / source.width_um)
    table = tables.table(PMOS, corner)
    usable = vsd >= stack.VDS_MIN_V
    held = np.where(usable, np.minimum(vsd, stack.VGS_MAX_V), stack.VDS_MIN_V)
    flowing = table.values("id_per_w", source.length_um, 0.0, held, vsg - shift) * source.width_um
    # below the tables' least VDS the current falls linearly to zero
    return np.where(usable, flowing, flowing * np.maximum(vsd, 0) / stack.VDS_MIN_V)


def source_knee(tables, corner, source, current):
    # the VSD at which the source has lost 1 % of the current that it gives at VSD = VSG
    vsg = source_gate(tables, corner, source, current)
    full = source_current(tables, corner, source, vsg, vsg, current)
    low, high = np.full(np.shape(vsg), stack.VDS_MIN_V), np.array(vsg, dtype=float)
    for _ in range(24):
        middle = 0.5 * (low + high)
        lost = source_current(tables, corner, source, vsg, middle, current) < (1 - SOURCE_LOSS) * full
        low = np.where(lost, middle, low)
        high = np.where(lost, high, middle)
    return high


def size_source(sizer, current):
    # the narrowest long-channel source whose knee lies at SOURCE_KNEE_V or below at every corner
    def knee(width):
        source = Source(SOURCE_LENGTH_UM, width, max(1, math.ceil(width / SOURCE_FINGER_MAX_UM)))
        return max(float(source_knee(sizer.tables, name, source, current)) for name in sizer.names)

    low, high = 1.0, 4000.0
    if knee(high) > SOURCE_KNEE_V:
        raise SizerError(f"no source of L = {SOURCE_LENGTH_UM:g} um up to {high:g} um wide keeps its knee "
                         f"at {SOURCE_KNEE_V} V for {current * 1e6:.3g} uA")
    for _ in range(16):
        middle = math.sqrt(low * high)
        if knee(middle) > SOURCE_KNEE_V:
            low = middle
        else:
            high = middle
    fingers = math.ceil(high / SOURCE_FINGER_MAX_UM)
    finger = _round_up(high / fingers, 1.0)
    return Source(SOURCE_LENGTH_UM, fingers * finger, fingers)
