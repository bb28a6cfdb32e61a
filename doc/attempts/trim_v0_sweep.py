"""v0 error of three ramp estimators over sub-step ramp phases and integrator starting states.

Writes the table of doc/attempts/trim_v0.rst. The modulator is the leaky integrator and
threshold quantizer of model/spot_sigma_model.sv and the count is that of the engine, both
written again here in numpy, so the figures are of the model and not of the RTL.
Run from the project's root as PYTHONPATH=. python3 doc/attempts/trim_v0_sweep.py.
"""

import numpy as np

from spotsigma.trim import ARM_COUNT as ARM, RAMP_LENGTH as LENGTH, START_LEVEL_V as START, model_offset

PEAK = 0.9
STEP = 2 * PEAK / LENGTH
PHASES = np.arange(10) / 10
STATES = (0.0, 0.3, -0.4)

SETS = {
    "reference (0.9, 0.99, 0.01, 1.01, -0.97)": (0.9, 0.99, 0.01, 1.01, -0.97),
    "gain 1.2, offset 30 mV (0.9, 1.2, 0.01, 1.03, -0.97)": (0.9, 1.2, 0.01, 1.03, -0.97),
    "leak near 0.99 (0.99, 0.99, 0.01, 1.01, -0.97)": (0.99, 0.99, 0.01, 1.01, -0.97),
    "lower p (0.8, 0.99, 0.01, 1.01, -0.97)": (0.8, 0.99, 0.01, 1.01, -0.97),
    "nearly ideal (0.9999, 0.99, 0, 1, -1)": (0.9999, 0.99, 0.0, 1.0, -1.0),
}


def bitstream(params, phase, state):
    p, g, t, a, b = params
    index = np.arange(2 * LENGTH)
    ramp = np.where(index < LENGTH, -PEAK + STEP * (index + phase), PEAK - STEP * (index - LENGTH + phase))
    bits = np.empty(2 * LENGTH, dtype=np.int8)
    u = state
    for i, x in enumerate(ramp.tolist()):
        high = u >= t
        bits[i] = high
        u = p * u + g * (x - (a if high else b))
    return bits, ramp


def passes(bits, ramp):
    start = int((PEAK - START) / STEP + 0.5)
    for first, direction in ((0, 1), (LENGTH, -1)):
        count = np.cumsum(2 * bits[first + start:first + LENGTH].astype(int) - 1)
        yield count, ramp[first + start:first + LENGTH], direction


def first_return(count, direction, arm=ARM):
    armed = np.argmax(-direction * count >= arm)
    return armed + np.nonzero(count[armed:] == 0)[0][0]


def grid(count, ramp, direction):
    """v0 = (v1 + v2) / 2 from the first return to zero."""
    return (ramp[0] + ramp[first_return(count, direction)]) / 2


def offsets(count, ramp, direction, starts=16):
    """Mean of (v1 + v2) / 2 over successive start offsets, each with its own return."""
    levels = np.concatenate(([0], count[:starts - 1]))
    estimates = []
    for shift, level in enumerate(levels):
        relative = count[shift:] - level
        v2 = shift + first_return(relative, direction)
        estimates.append((ramp[shift] + ramp[v2]) / 2)
    return float(np.mean(estimates))


def trend(count, ramp, direction, window=128, level=53):
    """Zero of the count's trend, from two half-window means after v1 and around v2."""
    half = window // 2

    def line(begin):
        low, high = count[begin:begin + half].mean(), count[begin + half:begin + window].mean()
        slope = (high - low) / half
        return low, begin + (half - 1) / 2, slope

    low, centre, slope = line(0)
    start_level = low + slope * (-1 - centre)
    armed = np.argmax(-direction * count >= ARM + level)
    opened = armed + np.nonzero(-direction * count[armed:] <= level)[0][0]
    low, centre, slope = line(opened)
    crossing = centre + (start_level - low) / slope
    return (ramp[0] + ramp[0] + direction * STEP * crossing) / 2


def main():
    estimators = (("first return", grid), ("16 start offsets", offsets), ("trend of the count", trend))
    print("| Parameter set | " + " | ".join(name for name, _ in estimators) + " |")
    print("|---|" + "---|" * len(estimators))
    for name, params in SETS.items():
        worst = {label: 0.0 for label, _ in estimators}
        for phase in PHASES:
            for state in STATES:
                bits, ramp = bitstream(params, phase, state)
                for label, estimator in estimators:
                    v0 = np.mean([estimator(*found) for found in passes(bits, ramp)])
                    worst[label] = max(worst[label], abs(v0 - model_offset(params)) / (STEP / 2))
        print(f"| {name} | " + " | ".join(f"{worst[label]:.3f}" for label, _ in estimators) + " |", flush=True)


if __name__ == "__main__":
    main()
