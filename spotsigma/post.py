"""Figures of the whole-circuit benches, from the run folder that signoff gives."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from spotsigma import logic_log

FULL_SCALE_V = 1.0
CYCLE_NS = 1000.0
SAMPLE_NS = 470.0


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    return Path(folder)


def read_conversion(folder, mode):
    log = folder / "run.log"
    if not log.is_file():
        raise SystemExit(f"no simulator log in {folder}")
    conversion = logic_log.parse(log.read_text(errors="replace"))
    if conversion.mode != mode:
        raise SystemExit(f"the logic ran mode {conversion.mode}, expected {mode}")
    return conversion


def read_trace(path):
    """Two columns from wrdata: time in seconds and one value."""
    if not path.is_file():
        raise SystemExit(f"missing trace {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise SystemExit(f"garbled trace {path}")
    return data[:, 0] * 1e9, data[:, 1]


def sampled_mean(time_ns, value, bit_times_ns):
    """Mean input as Cs samples it, over the cycles whose decisions a half counts.

    Cs takes the input at the end of phase 1, about 470 ns after a rising clock
    edge. The bit that the logic counts on edge k + 2 was decided at edge k + 1 on
    the charge that Cs took in phase 1 of cycle k, so each instant lies two cycles
    less 470 ns before the edge that counted it.
    """
    instants = np.asarray(bit_times_ns) - 2 * CYCLE_NS + SAMPLE_NS
    if instants[0] < time_ns[0] or instants[-1] > time_ns[-1]:
        raise SystemExit("the trace does not cover the conversion")
    return float(np.interp(instants, time_ns, value).mean())


def function(folder):
    conversion = read_conversion(folder, mode=1)
    time_ns, difference = read_trace(folder / "dvbe.txt")
    first = sampled_mean(time_ns, difference, conversion.first_times_ns)
    second = sampled_mean(time_ns, difference, conversion.second_times_ns)
    if first <= 0 or second >= 0:
        raise SystemExit(f"dVBE does not change sign with swap: {first:.5f} V, {second:.5f} V")
    expected = (first - second) / 2 / FULL_SCALE_V
    print(f"reading_fs = {conversion.chopped:.6f}")
    print(f"core_dvbe_fs = {expected:.6f}")
    print(f"half_offset_fs = {abs(conversion.triangular):.6f}")
    print(f"reading_error_fs = {abs(conversion.chopped - expected):.6f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["function"])
    parser.parse_args(argv)
    folder = run_folder()
    try:
        function(folder)
    except logic_log.LogError as error:
        raise SystemExit(str(error))


if __name__ == "__main__":
    sys.exit(main())
