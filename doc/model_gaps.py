"""Gaps that mean192 prints, between the model and the same model with one error.

Both runs go through model/spot_sigma_model.sv in Icarus from the same integrator state,
over 192 successive cycles split into two halves of 96, so the figures are of the model
alone and no transistor run is involved. The parameters are those of the model bench at
typical (design notes). The README's mean192 paragraph shows the offset and gain rows
from state 0.
Run from the project's root as PYTHONPATH=. python3 doc/model_gaps.py [--state VOLTS].
"""

import argparse
import dataclasses
from pathlib import Path

from spotsigma import decimate, mean192, model_run
from spotsigma.trim import ModelParams

TYPICAL = ModelParams(p=0.9999910, g=0.25096, t=0.0, a=1.00119, b=-1.00120)
INPUTS_FS = (-0.5, 0.0, 0.5)
HALF = 96
OFFSET_FS = 0.01
GAIN_ERROR = 0.02

# the model's gain m is 2/(a - b), so a and b are divided by 1.02 for m 2 % high
ERRORS = {
    "input offset +10 mV": (TYPICAL, OFFSET_FS),
    "gain m +2 % (a, b / 1.02)": (dataclasses.replace(TYPICAL, a=TYPICAL.a / (1 + GAIN_ERROR),
                                                       b=TYPICAL.b / (1 + GAIN_ERROR)), 0.0),
    "p = 0.99": (dataclasses.replace(TYPICAL, p=0.99), 0.0),
    "g doubled": (dataclasses.replace(TYPICAL, g=2 * TYPICAL.g), 0.0),
    "t = 50 mV": (dataclasses.replace(TYPICAL, t=0.05), 0.0),
}


def bits(params, vin_fs, state, folder, name):
    return model_run.convert(params, folder, x_first=vin_fs, first_cycles=2 * HALF, u0=state,
                             name=name)


def gaps(reference, other):
    return (abs(decimate.plain_mean(other) - decimate.plain_mean(reference)),
            abs(mean192.triangular_reading(other, HALF) - mean192.triangular_reading(reference, HALF)),
            mean192.agreeing_fraction(other, reference))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--state", type=float, default=0.0, help="integrator state to start from, V")
    parser.add_argument("--out", type=Path, default=Path("build/model_gaps"))
    arguments = parser.parse_args()

    print("| Model error | Input (FS) | model_gap_fs | model_triangular_gap_fs | bits_agreeing_fraction |")
    print("|---|---|---|---|---|")
    for index, (label, (params, offset_fs)) in enumerate(ERRORS.items()):
        for vin_fs in INPUTS_FS:
            reference = bits(TYPICAL, vin_fs, arguments.state, arguments.out,
                             f"reference_{vin_fs:+.1f}")
            other = bits(params, vin_fs + offset_fs, arguments.state, arguments.out,
                         f"error{index}_{vin_fs:+.1f}")
            plain, triangular, fraction = gaps(reference, other)
            print(f"| {label} | {vin_fs:+.1f} | {plain:.4f} | {triangular:.4f} | {fraction:.3f} |",
                  flush=True)


if __name__ == "__main__":
    main()
