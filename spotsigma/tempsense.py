"""Temperature error after the 27 C trim: the model fed with dVBE as Cs samples it."""

import sys
from pathlib import Path

import numpy as np

from spotsigma import corner, decimate, law, model_run, spice

TEMPERATURES_C = (-40.0, 0.0, 27.0, 70.0, 125.0)
SETTLE = 32
HALF = 8192
GAP = 4
DVBE_DECK = spice.ROOT / "benches" / "dvbe.sp"
SAMPLED_DECK = spice.ROOT / "benches" / "dvbe_sampled.sp"
FULL_SCALE_V = 1.0

# The sampling deck's own operating point differs from the dvbe bench by the load on the
# generator (about 0.01 %), while a sample that drew other devices differs by several %.
SAME_DRAWS = 1e-3
# summing-node drift over the sampled cycles, for a start within a few mV of settled
SETTLED_MV = 3.0
# clock cycles added before the sampled ones where the fitted start misses by more than that
LONG_SETTLE_CYCLES = 20
# runs from a start moved to the extrapolated settled level, before the longer settle is taken
START_SHOTS = 2
# settling ratio a cycle beyond which the settled level is extrapolated too far to start from
MAX_SETTLE_RATIO = 0.95
# summing levels at the four samples, as the sampling deck prints them
LEVELS = ("summing_first", "summing_second", "summing_third", "summing_last")
# the line of the sampling deck that sets the summing nodes' start, and where a shift goes
SUM_START_LINE = "let sum_level = plates + 1e-3 * ("
SAMPLES = ("low_refp", "low_refn", "high_refp", "high_refn")
# figures of the dvbe run, and the sampling deck's bias parameters that they set, in V and A
BIAS = {"bias_vbp_v": ("vbp_bias", 1.0), "bias_vbc_v": ("vbc_bias", 1.0),
        "bias_ota_ua": ("ib_ota_bias", 1e-6), "bias_int_ua": ("ib_int_bias", 1e-6)}
# the sampling deck's option line, and the lines tried in its place where a run stops
SAMPLED_OPTIONS = ".option method=gear reltol=1e-3 klu gmin=1e-10 trtol=1 rshunt=1e12"
FALLBACK_OPTIONS = (".option method=gear reltol=1e-4 klu gmin=1e-10 trtol=1 rshunt=1e12",
                    ".option method=gear reltol=1e-3 klu gmin=1e-12 trtol=1 rshunt=1e12",
                    ".option method=gear reltol=1e-3 klu gmin=1e-10 trtol=1 rshunt=1e11",
                    ".option method=gear reltol=1e-3 klu gmin=1e-9 trtol=1 rshunt=1e12")


class TempsenseError(RuntimeError):
    pass


def label(temp_c):
    return f"m{-temp_c:g}" if temp_c < 0 else f"{temp_c:g}"


def core_dvbe(header, netlist, folder, temp_c):
    """dVBE with swap low and high, in volts, from the core and generator."""
    deck = spice.compose(f"* dvbe at {temp_c:g} C", header, netlist,
                         spice.bench_body(DVBE_DECK), temperature_c=temp_c)
    values = spice.run(deck, folder, f"dvbe_{label(temp_c)}")
    for name in ("d_low", "d_high", "temp_k", *BIAS):
        if name not in values:
            raise TempsenseError(f"the dVBE run at {temp_c:g} C printed no {name}")
    if abs(values["temp_k"] - (temp_c + law.KELVIN)) > 1e-6:
        raise TempsenseError(f"the dVBE run ran at {values['temp_k']} K, not {temp_c:g} C")
    return values["d_low"], values["d_high"], bias_params(values, temp_c)


def bias_params(values, temp_c):
    """The generator's settled outputs of a dvbe run, as the sampling deck's bias parameters."""
    currents = [values["bias_ota_ua"], values["bias_int_ua"]]
    if not all(0.2 < current < 10 for current in currents):
        raise TempsenseError(f"the generator was not running in the dVBE run at {temp_c:g} C: {currents} uA")
    if not 0 < values["bias_vbc_v"] < values["bias_vbp_v"]:
        raise TempsenseError(f"vbp and vbc of the dVBE run at {temp_c:g} C are out of order")
    return {param: values[name] * scale for name, (param, scale) in BIAS.items()}


def reference_weighted(after_refp, after_refn):
    """dVBE of one swap state from its samples after a vrefp and after a vrefn phase 2.

    The right plates keep a residue of the last reference step, and the part of it that is
    linear in the step cancels only when each reference has the share that the modulator
    gives it, (1 + x/FS)/2 for vrefp, not a half.
    """
    mean = (after_refp + after_refn) / 2
    if not np.isfinite(mean) or abs(mean) >= FULL_SCALE_V:
        raise TempsenseError(f"sampled dVBE of {mean} V is outside full scale")
    share = (1 + mean / FULL_SCALE_V) / 2
    return share * after_refp + (1 - share) * after_refn


def check_sampled(values, dc_low, dc_high, temp_c):
    """Refuses a sampling run that is incomplete, unstarted, unsettled or drew other devices."""
    names = (*SAMPLES, "dc_low", "dc_high", "summing_drift_mv", "supply", "p1_start", "p2_start",
             "temp_k")
    missing = [name for name in names if name not in values]
    if missing:
        raise TempsenseError(f"the sampling run at {temp_c:g} C printed no {', '.join(missing)}")
    if abs(values["temp_k"] - (temp_c + law.KELVIN)) > 1e-6:
        raise TempsenseError(f"the sampling run ran at {values['temp_k']} K, not {temp_c:g} C")
    if values["p1_start"] < 0.9 * values["supply"] or values["p2_start"] > 0.1 * values["supply"]:
        raise TempsenseError(f"the sampling run at {temp_c:g} C did not start in phase 1")
    if abs(values["summing_drift_mv"]) > SETTLED_MV:
        raise TempsenseError(f"the summing nodes drifted {values['summing_drift_mv']} mV at {temp_c:g} C")
    for own, bench in ((values["dc_low"], dc_low), (values["dc_high"], dc_high)):
        if not abs(own / bench - 1) <= SAME_DRAWS:
            raise TempsenseError(f"dVBE at the operating point, {own} V, is not the dvbe bench's "
                                 f"{bench} V at {temp_c:g} C: the decks drew other devices")
    if min(values["low_refp"], values["low_refn"]) <= 0 or max(values["high_refp"], values["high_refn"]) >= 0:
        raise TempsenseError(f"sampled dVBE does not change sign with swap at {temp_c:g} C")


def option_variants(body):
    """The sampling deck's body with its own option line, then with each fallback line."""
    if body.count(SAMPLED_OPTIONS) != 1:
        raise TempsenseError("the sampling deck does not hold its option line once")
    return [body] + [body.replace(SAMPLED_OPTIONS, line) for line in FALLBACK_OPTIONS]


def run_sampled(deck_for, folder, temp_c, prefix="sampled", first=0):
    """Figures of the first option set whose run ends, and how many runs stopped before it.

    The kit's PSP103 can turn the operating point of this deck into NaN at one corner and
    temperature and not at the next, and another reltol or gmin takes another Newton path.
    The option sets are tried from the one numbered first, then the rest in their order.
    """
    body = spice.bench_body(SAMPLED_DECK)
    variants = option_variants(body)
    if not 0 <= first < len(variants):
        raise TempsenseError(f"there is no option set {first} of the sampling deck")
    decks = [deck_for(variant) for variant in variants[first:] + variants[:first]]
    try:
        return spice.run_first(decks, folder, f"{prefix}_{label(temp_c)}")
    except spice.SpiceError as error:
        raise TempsenseError(f"the sampling run at {temp_c:g} C stopped with every option set: {error}")


def longer_settle(body, cycles=LONG_SETTLE_CYCLES):
    """The sampling deck with cycles more clock cycles before its four sampled ones."""
    shift_us = float(cycles)
    edits = [("2.52u", f"{2.52 + shift_us:g}u", 2), ("2.525u", f"{2.525 + shift_us:g}u", 2),
             ("tran 2n 4.51u 0 20n", f"tran 2n {4.51 + shift_us:g}u 0 20n", 1)]
    edits += [(f"rise={k}\n", f"rise={k + cycles}\n", 1) for k in (2, 3, 4, 5)]
    for old, new, count in edits:
        if body.count(old) != count:
            raise TempsenseError(f"the sampling deck does not hold {old.strip()!r} {count} times")
        body = body.replace(old, new)
    return body


def drifting(values):
    return abs(values.get("summing_drift_mv", 0.0)) > SETTLED_MV


def settled_shift(values, temp_c):
    """Shift of the summing start, in V, that puts the first sample on the settled level.

    The summing common mode settles by a ratio r a cycle, so the four levels L1..L4 give
    r = sqrt(d3/d1) from their steps, and the settled level L4 + d3 r/(1 - r). L1 is read
    one cycle after the start, so the start moves by the gap from L1 divided by r. None
    where the steps do not shrink with one sign, which no such settling gives, or shrink by
    less than 1 - MAX_SETTLE_RATIO a cycle.
    """
    missing = [name for name in LEVELS if name not in values]
    if missing:
        raise TempsenseError(f"the sampling run at {temp_c:g} C printed no {', '.join(missing)}")
    levels = np.array([values[name] for name in LEVELS], dtype=float)
    if not np.all(np.isfinite(levels)):
        raise TempsenseError(f"the summing levels of the sampling run at {temp_c:g} C are not finite")
    steps = np.diff(levels)
    if not (np.all(steps > 0) or np.all(steps < 0)) or abs(steps[2]) >= abs(steps[0]):
        return None
    ratio = float(np.sqrt(steps[2] / steps[0]))
    if ratio > MAX_SETTLE_RATIO:
        return None
    settled = levels[3] + steps[2] * ratio / (1 - ratio)
    return float((settled - levels[0]) / ratio)


def secant_shift(tried):
    """The shift at which the drift crosses zero, on the line through the last two runs."""
    (shift_a, drift_a), (shift_b, drift_b) = tried[-2:]
    if drift_a == drift_b:
        return None
    return shift_b - drift_b * (shift_b - shift_a) / (drift_b - drift_a)


def shifted_start(body, shift_v):
    """The sampling deck with its summing start moved by shift_v."""
    if body.count(SUM_START_LINE) != 1:
        raise TempsenseError("the sampling deck does not set the summing start once")
    return body.replace(SUM_START_LINE, f"let sum_level = plates + {shift_v:.6f} + 1e-3 * (")


def settle_start(deck_for, folder, temp_c, values, first):
    """Figures of a run whose summing nodes hold, after a start that drifted, and the runs taken.

    A start that the fitted levels miss, as a faulty integrator gives, is moved to the level
    that the drifting run was settling to, then by the secant of drift against shift. Where
    those shots drift too, the run is taken again with LONG_SETTLE_CYCLES more cycles. Each
    run begins with the option set that took the one before it through.
    """
    runs = 0
    tried = [(0.0, values["summing_drift_mv"])]
    shift = settled_shift(values, temp_c)
    for shot in range(1, START_SHOTS + 1):
        if shift is None:
            break
        values, more = run_sampled(lambda body, shift=shift: deck_for(shifted_start(body, shift)), folder, temp_c,
                                   f"sampled_start{shot}", first=first)
        runs += 1 + more
        first = (first + more) % (1 + len(FALLBACK_OPTIONS))
        if not drifting(values):
            return values, runs
        tried.append((shift, values["summing_drift_mv"]))
        shift = secant_shift(tried)
    values, more = run_sampled(lambda body: deck_for(longer_settle(body)), folder, temp_c, "sampled_long",
                               first=first)
    return values, runs + 1 + more


def sampled_dvbe(header, netlist, folder, temp_c, dc_low, dc_high, bias):
    """dVBE with swap low and high as Cs samples it, in volts, and the runs that stopped or drifted."""
    params = ".param " + " ".join(f"{name}={value:.9g}" for name, value in sorted(bias.items())) + "\n"

    def deck_for(body):
        return spice.compose(f"* sampled dvbe at {temp_c:g} C", header, netlist, params + body,
                             temperature_c=temp_c)

    values, retries = run_sampled(deck_for, folder, temp_c)
    if drifting(values):
        values, more = settle_start(deck_for, folder, temp_c, values, first=retries)
        retries += more
    check_sampled(values, dc_low, dc_high, temp_c)
    return (reference_weighted(values["low_refp"], values["low_refn"]),
            reference_weighted(values["high_refp"], values["high_refn"]), retries)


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
        dc_low, dc_high, bias = core_dvbe(header, netlist, folder, temp_c)
        if dc_low <= 0 or dc_high >= 0:
            raise TempsenseError(f"dVBE does not change sign with swap at {temp_c:g} C")
        swap_low, swap_high, retries = sampled_dvbe(header, netlist, folder, temp_c, dc_low, dc_high, bias)
        params = corner.model_params(folder / f"model_{label(temp_c)}", header, netlist,
                                     temperature_c=temp_c)
        if temp_c == law.NOMINAL_C:
            nominal_params = params
        readings[temp_c] = chopped_conversion(params, folder, swap_low, swap_high, temp_c)
        dc = (dc_low - dc_high) / 2
        sampled = (swap_low - swap_high) / 2
        print(f"dvbe_dc_mv_{label(temp_c)} = {1e3 * dc:.4f}")
        print(f"dvbe_mv_{label(temp_c)} = {1e3 * sampled:.4f}")
        print(f"sampled_dc_pct_{label(temp_c)} = {100 * (sampled / dc - 1):.4f}")
        print(f"sampled_retries_{label(temp_c)} = {retries}")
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
