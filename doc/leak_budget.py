"""Temperature error that a leak alone costs, for the leak flag of the README (Trim).

The model (p, 1, 0, 1, -1) converts the typical dVBE of the clean-clone run of ded1646 at
each temperature, chopped over 2 x 8192 cycles as the tempsense bench does, and the 27 C
scale and the fixed law give the error. Only p changes from row to row. Run from the
project's root as PYTHONPATH=. python3 doc/leak_budget.py.
"""

import numpy as np

from spotsigma import decimate, tempsense

# dVBE in volts at typical (tempsense bench, dvbe_mv_*)
DVBE_V = {-40.0: 41.7787e-3, 0.0: 48.9453e-3, 27.0: 53.7842e-3, 70.0: 61.4946e-3, 125.0: 71.3684e-3}
LEAKS = (0.99999, 0.999, 0.998, 0.997, 0.995, 0.993, 0.99)


def chopped(p, dvbe):
    bits, u = [], 0.0
    for x, cycles in ((dvbe, tempsense.SETTLE + tempsense.HALF), (-dvbe, tempsense.GAP + tempsense.HALF)):
        for _ in range(cycles):
            high = u >= 0.0
            bits.append(high)
            u = p * u + (x - (1.0 if high else -1.0))
    bits = np.array(bits, dtype=int)
    first = bits[tempsense.SETTLE:tempsense.SETTLE + tempsense.HALF]
    second = bits[tempsense.SETTLE + tempsense.HALF + tempsense.GAP:]
    return decimate.chopped_reading(first, second)


def main():
    print("| p | " + " | ".join(f"{temp:g} C" for temp in DVBE_V) + " | worst |")
    print("|---|" + "---|" * (len(DVBE_V) + 1))
    for p in LEAKS:
        errors = tempsense.temperature_errors({temp: chopped(p, dvbe) for temp, dvbe in DVBE_V.items()}, 1.0)
        print(f"| {p} | " + " | ".join(f"{errors[temp]:+.2f}" for temp in DVBE_V)
              + f" | {tempsense.worst(errors):+.2f} |")


if __name__ == "__main__":
    main()
