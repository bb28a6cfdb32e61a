"""Mean of 192 bits on transistors, after the corner's model trim, against the model.

The corner's model parameters come from block runs, its trim from the model's ramps
through the characterization engine and the trim. The whole circuit then converts the
test input, and the model converts the same input from the integrator state that the
transistors had when the first counted bit was decided.
"""

import os
import sys

import numpy as np

from spotsigma import corner, decimate, logic_log, model_run, spice
from spotsigma.post import read_trace

DECK = spice.ROOT / "benches" / "mean192.sp"
CYCLE_NS = 1000.0
# the counted bit was decided at the edge before, on the state that phase 2 left; the
# state is read in phase 1, where the integrator holds it
STATE_AFTER_EDGE_NS = 300.0


class Mean192Error(RuntimeError):
    pass


def counted_cycles(conversion):
    """Cycle of each counted bit from the first one, over both halves."""
    times = np.concatenate([conversion.first_times_ns, conversion.second_times_ns])
    cycles = (times - times[0]) / CYCLE_NS
    rounded = np.rint(cycles)
    if np.any(np.abs(cycles - rounded) > 0.05) or np.any(np.diff(rounded) < 1):
        raise Mean192Error("the counted bits are not on successive clock edges")
    return rounded.astype(int)


def starting_state(time_ns, state, first_bit_ns):
    """Integrator state on which the first counted bit was decided."""
    instant = first_bit_ns - CYCLE_NS + STATE_AFTER_EDGE_NS
    if not time_ns[0] <= instant <= time_ns[-1]:
        raise Mean192Error("the integrator trace does not cover the first counted bit")
    return float(np.interp(instant, time_ns, state))


def trimmed(mean, trim_gain, trim_offset):
    """y = x/m + v0 in full scale."""
    return mean / trim_gain + trim_offset


def triangular_reading(bits, half):
    """Mean of the triangular readings of the two halves, as the logic decimates them."""
    values = np.asarray(bits)
    if values.ndim != 1 or values.size != 2 * half:
        raise Mean192Error(f"{values.size} bits do not make two halves of {half}")
    return (decimate.triangular_mean(values[:half]) + decimate.triangular_mean(values[half:])) / 2


def agreeing(model_bits, transistor_bits):
    """True where the model decided the bit that the transistors decided."""
    model = decimate.signed_bits(model_bits)
    transistors = decimate.signed_bits(transistor_bits)
    if model.size != transistors.size:
        raise Mean192Error(f"{model.size} model bits against {transistors.size} transistor bits")
    return model == transistors


def agreeing_fraction(model_bits, transistor_bits):
    return float(np.mean(agreeing(model_bits, transistor_bits)))


def figures(vin_fs, conversion, model_bits, trim_gain, trim_offset):
    mean = conversion.plain_mean
    model_mean = decimate.plain_mean(model_bits)
    model_triangular = triangular_reading(model_bits, conversion.half)
    return {
        "mean_fs": mean,
        "raw_error_fs": abs(mean - vin_fs),
        "count_step_fs": 2 / (2 * conversion.half),
        "triangular_fs": conversion.triangular,
        "triangular_error_fs": abs(conversion.triangular - vin_fs),
        "trimmed_fs": trimmed(mean, trim_gain, trim_offset),
        "error_fs": abs(trimmed(mean, trim_gain, trim_offset) - vin_fs),
        "model_mean_fs": model_mean,
        "model_gap_fs": abs(model_mean - mean),
        "model_triangular_fs": model_triangular,
        "model_triangular_gap_fs": abs(model_triangular - conversion.triangular),
    }


def main():
    if "SIGNOFF_VIN_FS" not in os.environ:
        raise Mean192Error("SIGNOFF_VIN_FS is not set")
    vin_fs = float(os.environ["SIGNOFF_VIN_FS"])
    header, netlist, folder = spice.signoff_files()

    params = corner.model_params(folder / "model", header, netlist)
    result = corner.ramp_trim(params, folder / "ramps")

    _, log_text, retries = spice.run_stepped("* spot-sigma mean of 192 bits", header, netlist, DECK,
                                             folder, "mean192")
    conversion = logic_log.parse(log_text)
    if conversion.mode != 0 or 2 * conversion.half != 192:
        raise Mean192Error(f"the logic ran mode {conversion.mode} over {2 * conversion.half} bits")
    time_ns, state = read_trace(folder / "integrator.txt")
    u0 = starting_state(time_ns, state, conversion.first_times_ns[0])

    cycles = counted_cycles(conversion)
    all_bits = model_run.convert(params, folder / "model_run", x_first=vin_fs,
                                 first_cycles=int(cycles[-1]) + 1, u0=u0)
    model_bits = all_bits[cycles]
    transistor_bits = np.concatenate([conversion.first_bits, conversion.second_bits])

    print(f"mean192_retries = {retries}")
    print(f"model_p = {params.p:.7f}")
    print(f"trim_gain = {result.m:.6f}")
    print(f"trim_offset_mv = {1e3 * result.v0:.4f}")
    print(f"start_state_v = {u0:.6f}")
    print(f"bits_agreeing = {int(np.sum(agreeing(model_bits, transistor_bits)))}")
    print(f"bits_agreeing_fraction = {agreeing_fraction(model_bits, transistor_bits):.6f}")
    for name, value in figures(vin_fs, conversion, model_bits, result.m, result.v0).items():
        print(f"{name} = {value:.6f}")


if __name__ == "__main__":
    try:
        main()
    except (Mean192Error, spice.SpiceError, model_run.ModelRunError, logic_log.LogError,
            ValueError, RuntimeError) as error:
        sys.exit(f"mean192: {error}")
