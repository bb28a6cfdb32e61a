"""Conversion law from the chopped dVBE reading to temperature.

The sensing core's difference voltage follows its design equation

    dVBE(T) = NF(T) Vt ln 8 [1 + 7 c_ppd - c_sil rsil(T)/rppd(T) + 7 RE(T)/R_ptat(T)
                             + NF(T) Vt / VER_eff]

with Vt = kT/q. The unit current is the generator's PTAT current NF(T) Vt ln 8 / R_ptat,
c_sil and c_ppd are the core's rsil and rppd as fractions of the PTAT resistor, the
eight-unit current passes 7 RE more than the single unit does, and the reverse Early
effect of the diode-connected pair adds NF Vt dVBE / VER_eff. The scale alpha takes what
the equation leaves out, from the single reading at 27 C.
"""

import numpy as np
from scipy.optimize import brentq

KELVIN = 273.15
NOMINAL_C = 27.0

# kit values: npn13G2 emission coefficient, rsil and rppd temperature coefficients
NF = 1.018
TNF = 1.5e-4
RSIL_TC = (3100e-6, 0.3e-6)
RPPD_TC = (170e-6, 0.4e-6)

# core resistors as fractions of the PTAT resistor
C_SIL = 0.0545
C_PPD = 0.0040

# PTAT resistor, 3 x 70 squares of rppd at 260 ohm
R_PTAT = 54.6e3

# npn13G2 at Nx = 1: emitter resistance and its exponent
RE = 28.5
XRE = -0.42

# VER of 5.3 V times q1 over the junction slope (PE 0.92, ME 0.12) at VBE near 0.7 V
VER_EFF = 5.095

BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19

LOWEST_C = -60.0
HIGHEST_C = 160.0


def resistor_factor(temp_c, coefficients):
    delta = np.asarray(temp_c, dtype=float) - NOMINAL_C
    return 1 + coefficients[0] * delta + coefficients[1] * delta ** 2


def shape(temp_c):
    """dVBE of the design equation, in volts."""
    temp_c = np.asarray(temp_c, dtype=float)
    kelvin = temp_c + KELVIN
    emission = NF * (1 + TNF * (temp_c - NOMINAL_C))
    thermal = BOLTZMANN_OVER_Q * kelvin
    rppd = resistor_factor(temp_c, RPPD_TC)
    ratio = resistor_factor(temp_c, RSIL_TC) / rppd
    emitter = RE * (kelvin / (NOMINAL_C + KELVIN)) ** XRE / (R_PTAT * rppd)
    bracket = (1 + 7 * C_PPD - C_SIL * ratio + 7 * emitter
               + emission * thermal / VER_EFF)
    return emission * thermal * np.log(8) * bracket


def scale(reading_at_nominal):
    """alpha from the single reading at 27 C."""
    if not np.isfinite(reading_at_nominal) or reading_at_nominal <= 0:
        raise ValueError(f"the 27 C reading must be positive, not {reading_at_nominal}")
    return reading_at_nominal / float(shape(NOMINAL_C))


def temperature(reading, alpha):
    """Temperature in C whose design-equation dVBE is reading / alpha."""
    if alpha <= 0 or not np.isfinite(reading):
        raise ValueError("reading and alpha must be finite, alpha positive")
    target = reading / alpha
    low, high = shape(LOWEST_C), shape(HIGHEST_C)
    if not low <= target <= high:
        raise ValueError(f"reading {reading} lies outside {LOWEST_C} to {HIGHEST_C} C")
    return brentq(lambda temp_c: float(shape(temp_c)) - target, LOWEST_C, HIGHEST_C,
                  xtol=1e-9)
