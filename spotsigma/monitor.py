"""nMOS monitor code of the whole circuit: the 64-cycle triangular reading of mon_n.

The whole-circuit deck runs at its maximum step and, where the kit's PSP103 stops it,
again on a slightly other time grid (spice.MAX_STEPS), each run in a process of its own.
"""

import sys

from spotsigma import logic_log, spice

DECK = spice.ROOT / "benches" / "monitor.sp"
MODE = 2


class MonitorError(RuntimeError):
    pass


def code(log_text):
    """Triangular reading of the conversion that the logic reports in the log."""
    conversion = logic_log.parse(log_text)
    if conversion.mode != MODE:
        raise MonitorError(f"the logic ran mode {conversion.mode}, expected {MODE}")
    return conversion.triangular


def main():
    header, netlist, folder = spice.signoff_files()
    values, log_text, retries = spice.run_stepped("* spot-sigma nMOS monitor code", header, netlist, DECK,
                                                  folder, "monitor")
    print(f"code = {code(log_text):.6f}")
    if "mon_n_v" not in values:
        raise MonitorError(f"no mon_n_v in the log of {spice.run_name('monitor', retries)}")
    print(f"mon_n_v = {values['mon_n_v']:.6f}")
    print(f"monitor_retries = {retries}")


if __name__ == "__main__":
    try:
        main()
    except (MonitorError, spice.SpiceError, logic_log.LogError) as error:
        sys.exit(f"monitor: {error}")
