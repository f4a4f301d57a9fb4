import math

import numpy as np

# the supply points of the pushing row, as fractions of its supply
PUSHING_SUPPLIES = (0.9, 1.0, 1.1)


def critical_gm(omega, rm, c1, c2, c0):
    return omega ** 2 * rm * (c1 * c2 + c0 * (c1 + c2)) ** 2 / (c1 * c2)


def negative_resistance(gm, omega, c1, c2, c0):
    # the stacked-amplifier paper, eq. 2, with C3 = C0 and before its approximation
    return -gm * c1 * c2 / (gm ** 2 * c0 ** 2 + omega ** 2 * (c1 * c2 + c2 * c0 + c0 * c1) ** 2)


def impedance(y):
    # A test current enters OUT and leaves DRIVE of the two-port y, indexed OUT then DRIVE.
    y = np.asarray(y)
    y11, y12, y21, y22 = y[..., 0, 0], y[..., 0, 1], y[..., 1, 0], y[..., 1, 1]
    determinant = y11 * y22 - y12 * y21
    v_out = (y22 + y12) / determinant
    v_drive = -(y11 + y21) / determinant
    return v_out - v_drive


def pin_impedance(gm, omega, c1, c2, c0):
    # the core draws gm * v(OUT) out of DRIVE
    y = [[1j * omega * (c1 + c0), -1j * omega * c0], [gm - 1j * omega * c0, 1j * omega * (c2 + c0)]]
    return complex(impedance(y))


def series_capacitance(gm, omega, c1, c2, c0):
    return -1.0 / (omega * pin_impedance(gm, omega, c1, c2, c0).imag)


def oscillation_frequency(series_frequency_hz, cm, ceff):
    return series_frequency_hz * np.sqrt(1 + cm / ceff)


def spread_ppm(frequencies):
    frequencies = list(frequencies)
    if len(frequencies) < 2:
        raise ValueError(f"a spread needs at least two frequencies, not {len(frequencies)}")
    return (max(frequencies) - min(frequencies)) / min(frequencies) * 1e6
