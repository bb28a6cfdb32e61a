"""Offset left after the ramp trim, on the model with this corner's parameters."""

import sys

from spotsigma import corner, spice


def residual_mv(trim_offset_v, model_offset_v):
    return 1e3 * abs(trim_offset_v - model_offset_v)


def main():
    from spotsigma import trim

    header, netlist, folder = spice.signoff_files()
    params = corner.model_params(folder / "model", header, netlist)
    result = corner.ramp_trim(params, folder / "ramps")
    exact = trim.model_offset(params)
    print(f"model_offset_mv = {1e3 * exact:.5f}")
    print(f"trim_offset_mv = {1e3 * result.v0:.5f}")
    print(f"gain = {result.m:.6f}")
    print(f"leak = {result.p:.6f}")
    print(f"leak_floor = {result.p_floor:.6f}")
    print(f"residual_offset_mv = {residual_mv(result.v0, exact):.5f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, RuntimeError) as error:
        sys.exit(f"trim: {error}")
