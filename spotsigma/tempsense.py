"""Temperature error after the 27 C trim: the model fed with the transistor dVBE.

At each temperature the extracted sensing core and the PTAT generator give dVBE in both
swap states, block runs give the model's parameters, and the model makes one chopped
conversion of 16384 cycles. One ramp trim at 27 C and the fixed law give the temperature.
"""

import sys
from pathlib import Path

import numpy as np

from spotsigma import corner, decimate, law, model_run, spice

TEMPERATURES_C = (-40.0, 0.0, 27.0, 70.0, 125.0)
SETTLE = 32
HALF = 8192
GAP = 4
DVBE_DECK = spice.ROOT / "benches" / "dvbe.sp"


class TempsenseError(RuntimeError):
    pass


def label(temp_c):
    return f"m{-temp_c:g}" if temp_c < 0 else f"{temp_c:g}"


def core_dvbe(header, netlist, folder, temp_c):
    """dVBE with swap low and high, in volts, from the core and generator."""
    deck = spice.compose(f"* dvbe at {temp_c:g} C", header, netlist,
                         spice.bench_body(DVBE_DECK), temperature_c=temp_c)
    values = spice.run(deck, folder, f"dvbe_{label(temp_c)}")
    for name in ("d_low", "d_high", "temp_k"):
        if name not in values:
            raise TempsenseError(f"the dVBE run at {temp_c:g} C printed no {name}")
    if abs(values["temp_k"] - (temp_c + law.KELVIN)) > 1e-6:
        raise TempsenseError(f"the dVBE run ran at {values['temp_k']} K, not {temp_c:g} C")
    return values["d_low"], values["d_high"]


def chopped_conversion(params, folder, swap_low, swap_high, temp_c):
    """Chopped triangular reading of the model, in full scale."""
    bits = model_run.convert(params, folder, x_first=swap_low, first_cycles=SETTLE + HALF,
                             x_second=swap_high, second_cycles=GAP + HALF,
                             name=f"conversion_{label(temp_c)}")
    first = bits[SETTLE:SETTLE + HALF]
    second = bits[SETTLE + HALF + GAP:]
    return decimate.chopped_reading(first, second)


def temperature_errors(readings, trim_gain):
    """Error in C at each temperature, from readings in full scale and the trim's gain."""
    if law.NOMINAL_C not in readings:
        raise TempsenseError("no reading at 27 C")
    volts = {temp_c: reading / trim_gain for temp_c, reading in readings.items()}
    alpha = law.scale(volts[law.NOMINAL_C])
    return {temp_c: law.temperature(value, alpha) - temp_c for temp_c, value in volts.items()}


def worst(errors):
    """The signed error of largest magnitude."""
    if not errors:
        raise TempsenseError("no errors to judge")
    return max(errors.values(), key=abs)


def main():
    header, netlist, folder = spice.signoff_files()
    readings = {}
    nominal_params = None
    for temp_c in TEMPERATURES_C:
        swap_low, swap_high = core_dvbe(header, netlist, folder, temp_c)
        if swap_low <= 0 or swap_high >= 0:
            raise TempsenseError(f"dVBE does not change sign with swap at {temp_c:g} C")
        params = corner.model_params(folder / f"model_{label(temp_c)}", header, netlist,
                                     temperature_c=temp_c)
        if temp_c == law.NOMINAL_C:
            nominal_params = params
        readings[temp_c] = chopped_conversion(params, folder, swap_low, swap_high, temp_c)
        print(f"dvbe_mv_{label(temp_c)} = {1e3 * (swap_low - swap_high) / 2:.4f}")
        print(f"reading_fs_{label(temp_c)} = {readings[temp_c]:.6f}")

    result = corner.ramp_trim(nominal_params, folder / "ramps")
    errors = temperature_errors(readings, result.m)
    for temp_c, error in errors.items():
        print(f"error_c_{label(temp_c)} = {error:.4f}")
    print(f"trim_gain = {result.m:.6f}")
    print(f"error_c = {worst(errors):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (TempsenseError, spice.SpiceError, model_run.ModelRunError, ValueError, RuntimeError) as error:
        sys.exit(f"tempsense: {error}")
