"""Offset, gain and leak trim from the characterization engine's ramp capture.

The method is that of Testing and Characterization of the One-Bit First-Order
Delta-Sigma Modulator, sections 3.1 to 3.6.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import astuple, dataclass
from pathlib import Path

import numpy as np

from spotsigma.engine import ARM_COUNT, HALF_WINDOW, PASSES, characterize

ROOT = Path(__file__).resolve().parents[1]
BENCH_SOURCES = ("model/ramp_tb.sv", "model/spot_sigma_model.sv", "rtl/spot_sigma_char.sv")

FULL_SCALE_V = 1.0
CLOCK_HZ = 1e6
RAMP_LENGTH = 2 ** 17
START_LEVEL_V = 0.8

# a stable 011 run spans at least eight periods
MIN_RUN_BITS = 24

# decision latency (two cycles) and the two-step grid of v2, counted on both passes
FIXED_APART_STEPS = 8

GAIN_AGREEMENT = 0.01

# The tester runs two ramp pairs, the second half a step on, because the trend of one pair
# still rounds with the modulator's limit cycles at some ramp phases.
PAIR_SHIFT_STEPS = 0.5
PAIR_SHIFT_TOLERANCE = 0.1

# checks of each pass against garbles, in cycles: the extreme's plateau is centred on the
# midpoint of v1 and v2, and the continuous crossing of the count's trend lies beside v2
EXTREME_CENTRE_CYCLES = 100
TREND_AGREEMENT_CYCLES = 4

# the two pairs agree on each pass's v0 to a few half steps on clean captures
PAIR_AGREEMENT_STEPS = 2.0

# The ramp's slope, not the leak, ends the 011 run of a modulator with little leak, so on
# these ramps p = 0.99999 reads 1 - 1.5 sqrt(step) to 1 - 3.45 sqrt(step), and p = 0.99, whose
# leak costs about 2 C at 125 C, below 1 - 3.6 sqrt(step). The flag is set between.
FLOOR_FACTOR = 3.5

REFERENCE = (0.9, 0.99, 0.01, 1.01, -0.97)

RAMP_LINE = re.compile(
    r"^ramp pass=(rising|falling) first_index=(\d+) length=(\d+)"
    r" start_v=(\S+) step_v=(\S+)\s*$")
RESULT_LINE = re.compile(
    r"^result pass=(rising|falling) v1=(\d+) v2=(\d+) extreme=(-?\d+)"
    r" first=(\d+) last=(\d+)\s*$")
TREND_LINE = re.compile(
    r"^trend pass=(rising|falling) extreme_first=(\d+) extreme_last=(\d+)"
    r" start_low=(-?\d+) start_high=(-?\d+) end_open=(\d+) end_low=(-?\d+) end_high=(-?\d+)\s*$")
ENGINE_LINE = re.compile(r"^engine done=([01]) failed=([01]) width=(\d+)\s*$")


class CaptureError(ValueError):
    pass


@dataclass(frozen=True)
class ModelParams:
    p: float
    g: float
    t: float
    a: float
    b: float


@dataclass(frozen=True)
class Ramp:
    first_index: int
    length: int
    start_v: float
    step_v: float

    def volts(self, index):
        return self.start_v + self.step_v * (index - self.first_index)


@dataclass(frozen=True)
class PassResult:
    v1: int
    v2: int
    extreme: int
    first: int
    last: int
    extreme_first: int
    extreme_last: int
    start_low: int
    start_high: int
    end_open: int
    end_low: int
    end_high: int


@dataclass(frozen=True)
class Capture:
    ramps: dict
    results: dict
    done: bool
    failed: bool
    width: int
    text: str = ""


@dataclass(frozen=True)
class PassTrim:
    v0: float
    m: float
    p: float
    v011_low: float
    v011_high: float
    span: float
    v0_first_return: float = math.nan


@dataclass(frozen=True)
class Trim:
    v0: float
    m: float
    p: float
    p_floor: float
    p_flagged: bool
    rising: PassTrim
    falling: PassTrim
    step_v: float
    lag_steps: float
    apart_steps: float
    pair_steps: float = 0.0

    def correct(self, x):
        """Equation 14 with vo = -m v0."""
        return np.asarray(x) / self.m + self.v0


def model_params(values):
    if isinstance(values, ModelParams):
        return values
    return ModelParams(*(float(value) for value in values))


def model_offset(params):
    """Input offset v0 of the model, section 3.1, equation 7."""
    params = model_params(params)
    return (1 - params.p) * params.t / params.g + (params.a + params.b) / 2


def model_gain(params, span, points=8000, cycles=8000):
    """Gain over [v0, v0 + span] as the area under the model's DC curve, section 3.2."""
    params = model_params(params)
    if not 0 < params.p <= 0.999:
        raise ValueError(f"the DC curve settles too slowly at p = {params.p}")
    v0 = model_offset(params)
    inputs = v0 + (np.arange(points) + 0.5) * span / points
    settle = int(30 / (1 - params.p))
    state = np.zeros(points)
    total = np.zeros(points)
    for cycle in range(settle + cycles):
        high = state >= params.t
        if cycle >= settle:
            total += np.where(high, 1.0, -1.0)
        state = params.p * state + params.g * (inputs - np.where(high, params.a, params.b))
    area = (total / cycles).sum() * span / points
    return 2 * area / span ** 2


def ramp_floor(step_v):
    """Lowest p that a modulator with a negligible leak reads on a ramp of this step."""
    return 1 - FLOOR_FACTOR * math.sqrt(abs(step_v) / FULL_SCALE_V)


def leak_from_range(v0, v011_low, v011_high):
    """Root above 0.5 of equation 12, section 3.3."""
    below, above = v011_low - v0, v011_high - v0
    if below <= 0 or above <= below:
        raise CaptureError(f"the 011 range {v011_low:.6f} to {v011_high:.6f} V does not lie above v0 = {v0:.6f} V")
    square = 2 * below / (below + above)
    discriminant = 4 * square - 3
    if discriminant < 0:
        raise CaptureError("equation 12 has no real root for this 011 range")
    return (1 + math.sqrt(discriminant)) / 2


def parse_capture(text):
    ramps, results, trends, engine = {}, {}, {}, []
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        if match := RAMP_LINE.match(line):
            name = match[1]
            if name in ramps:
                raise CaptureError(f"two ramp lines for the {name} pass")
            try:
                ramps[name] = Ramp(int(match[2]), int(match[3]), float(match[4]), float(match[5]))
            except ValueError:
                raise CaptureError(f"garbled ramp line: {line!r}") from None
        elif match := RESULT_LINE.match(line):
            name = match[1]
            if name in results:
                raise CaptureError(f"two result lines for the {name} pass")
            results[name] = tuple(int(value) for value in match.groups()[1:])
        elif match := TREND_LINE.match(line):
            name = match[1]
            if name in trends:
                raise CaptureError(f"two trend lines for the {name} pass")
            trends[name] = tuple(int(value) for value in match.groups()[1:])
        elif match := ENGINE_LINE.match(line):
            engine.append((match[1] == "1", match[2] == "1", int(match[3])))
        else:
            raise CaptureError(f"unparsed line: {line!r}")
    for name in PASSES:
        for kind, found in (("ramp", ramps), ("result", results), ("trend", trends)):
            if name not in found:
                raise CaptureError(f"the {name} {kind} line is missing")
    if len(engine) != 1:
        raise CaptureError(f"expected one engine line, found {len(engine)}")
    done, failed, width = engine[0]
    passes = {name: PassResult(*results[name], *trends[name]) for name in PASSES}
    return Capture(ramps, passes, done, failed, width, text)


def parse_pair(text):
    """The two engine runs of a trim, each ending at its engine line."""
    runs, lines = [], []
    for line in text.splitlines():
        lines.append(line)
        if line.startswith("engine "):
            runs.append("\n".join(lines) + "\n")
            lines = []
    if any(line.strip() and not line.startswith("#") for line in lines):
        raise CaptureError("lines after the last engine line")
    if len(runs) != 2:
        raise CaptureError(f"a trim takes two ramp pairs, and the capture holds {len(runs)}")
    return tuple(parse_capture(run) for run in runs)


def trend_crossing(name, result):
    """Cycles after v1 at which the count's trend at the end is back at its level before v1."""
    half = HALF_WINDOW
    direction = 1 if name == "rising" else -1
    start_slope = (result.start_high - result.start_low) / half ** 2
    end_slope = (result.end_high - result.end_low) / half ** 2
    if direction * start_slope >= 0 or direction * end_slope <= 0:
        raise CaptureError(f"the {name} count's trend has the wrong sign "
                           f"({start_slope:.3f} after v1, {end_slope:.3f} at the end)")
    level = result.start_low / half + start_slope * (-1 - (half - 1) / 2)
    centre = result.end_open - result.v1 + (half - 1) / 2
    return centre + (level - result.end_low / half) / end_slope


def check_pass(name, ramp, result, width):
    end = ramp.first_index + ramp.length
    direction = 1 if name == "rising" else -1
    if not (math.isfinite(ramp.start_v) and math.isfinite(ramp.step_v)) or ramp.step_v * direction <= 0:
        raise CaptureError(f"the {name} ramp has a step of {ramp.step_v} V")
    if not 0 < ramp.length <= 2 ** (width - 1):
        raise CaptureError(f"a ramp of {ramp.length} cycles does not fit the engine's {width} bits")
    if result.v2 == 0:
        raise CaptureError(f"the {name} count never returned to zero")
    if result.first == result.last == 0:
        raise CaptureError(f"no 011 run on the {name} ramp")
    for field in ("v1", "v2", "first", "last"):
        index = getattr(result, field)
        if not ramp.first_index <= index < end:
            raise CaptureError(f"{name} {field} = {index} lies outside its ramp, {ramp.first_index} to {end - 1}")
    if result.v2 <= result.v1 or result.last < result.first:
        raise CaptureError(f"{name} indices out of order: v1 = {result.v1}, v2 = {result.v2}, "
                           f"first = {result.first}, last = {result.last}")
    if (result.v2 - result.v1) % 2 == 0:
        raise CaptureError(f"the {name} count cannot return to zero over an odd number of bits ({result.v1} to {result.v2})")
    if -direction * result.extreme < ARM_COUNT:
        raise CaptureError(f"the {name} extreme {result.extreme} is not {ARM_COUNT} counts in the ramp's direction")
    if abs(result.extreme) > (result.v2 - result.v1 + 1) // 2:
        raise CaptureError(f"the {name} extreme {result.extreme} exceeds half of its {result.v2 - result.v1 + 1} bits")
    if result.last - result.first + 1 < MIN_RUN_BITS:
        raise CaptureError(f"no stable 011 run on the {name} ramp ({result.first} to {result.last})")
    if not result.v1 < result.extreme_first <= result.extreme_last < result.v2:
        raise CaptureError(f"the {name} extreme lies at {result.extreme_first} to {result.extreme_last}, "
                           f"outside v1 = {result.v1} to v2 = {result.v2}")
    off_centre = (result.extreme_first + result.extreme_last - result.v1 - result.v2) / 2
    if abs(off_centre) > EXTREME_CENTRE_CYCLES:
        raise CaptureError(f"the {name} extreme is centred {off_centre:.1f} cycles from the midpoint of v1 and v2")
    if not result.v1 + 2 * HALF_WINDOW <= result.end_open < result.v2 < result.end_open + 2 * HALF_WINDOW <= end:
        raise CaptureError(f"the {name} end window at {result.end_open} does not straddle v2 = {result.v2} "
                           f"inside its ramp")
    crossing = result.v1 + trend_crossing(name, result)
    if abs(crossing - result.v2) > TREND_AGREEMENT_CYCLES:
        raise CaptureError(f"the {name} count's trend returns at {crossing:.1f}, "
                           f"{crossing - result.v2:+.1f} cycles from v2 = {result.v2}")


def check_capture(capture):
    if not capture.done:
        raise CaptureError("the engine did not finish")
    if capture.failed:
        raise CaptureError("the engine flagged a pass whose count never returned to zero")
    rising, falling = capture.ramps["rising"], capture.ramps["falling"]
    if rising.first_index != 0 or falling.first_index != rising.length or falling.length != rising.length:
        raise CaptureError("the falling ramp does not follow the rising ramp")
    if abs(rising.step_v + falling.step_v) > 1e-9 * abs(rising.step_v):
        raise CaptureError("the rising and falling ramps differ in slope")
    for name in PASSES:
        check_pass(name, capture.ramps[name], capture.results[name], capture.width)


def trim_pass(name, ramp, result):
    v1 = ramp.volts(result.v1)
    v0 = (v1 + ramp.volts(result.v1 + trend_crossing(name, result))) / 2
    span = abs(ramp.volts(result.v2) - v0)
    m = 2 * abs(result.extreme) * abs(ramp.step_v) / span ** 2
    edges = sorted((ramp.volts(result.first), ramp.volts(result.last)))
    p = leak_from_range(v0, *edges)
    return PassTrim(v0, m, p, edges[0], edges[1], span, (v1 + ramp.volts(result.v2)) / 2)


def mean_pass(first, second):
    return PassTrim(*((a + b) / 2 for a, b in zip(astuple(first), astuple(second))))


def check_shift(captures):
    first, second = captures
    step = abs(first.ramps["rising"].step_v)
    for name in PASSES:
        a, b = first.ramps[name], second.ramps[name]
        if (a.first_index, a.length) != (b.first_index, b.length) or abs(a.step_v - b.step_v) > 1e-9 * step:
            raise CaptureError(f"the two {name} ramps differ in timing or slope")
        shift = abs(b.start_v - a.start_v) / step
        if abs(shift - PAIR_SHIFT_STEPS) > PAIR_SHIFT_TOLERANCE:
            raise CaptureError(f"the second {name} ramp starts {shift:.3f} steps from the first, "
                               f"not {PAIR_SHIFT_STEPS}")


def trim(captures):
    """Trim from two ramp pairs half a step apart, or CaptureError naming why they are refused."""
    if isinstance(captures, str):
        captures = parse_pair(captures)
    if len(captures) != 2:
        raise CaptureError(f"a trim takes two ramp pairs, not {len(captures)}")
    for capture in captures:
        check_capture(capture)
    check_shift(captures)
    step = abs(captures[0].ramps["rising"].step_v)

    passes, pair_steps = {}, []
    for name in PASSES:
        first, second = (trim_pass(name, capture.ramps[name], capture.results[name]) for capture in captures)
        pair_steps.append(abs(first.v0 - second.v0) / step)
        if pair_steps[-1] > PAIR_AGREEMENT_STEPS:
            raise CaptureError(f"the two {name} ramps give v0 {pair_steps[-1]:.1f} steps apart")
        passes[name] = mean_pass(first, second)
    rising, falling = passes["rising"], passes["falling"]

    m = (rising.m + falling.m) / 2
    if abs(rising.m - falling.m) > GAIN_AGREEMENT * m:
        raise CaptureError(f"rising and falling gains disagree: {rising.m:.5f} and {falling.m:.5f}")

    # The leaky integrator lags the ramp by about p/(1 - p) steps on each pass. A p read above
    # the ramp's floor is the slope's and not the leak's, so the allowance stops there.
    floor = ramp_floor(step)
    p = (rising.p + falling.p) / 2
    lag = min(p, floor) / (1 - min(p, floor))
    apart = abs(rising.v0 - falling.v0) / step
    if apart > 2 * lag + FIXED_APART_STEPS:
        raise CaptureError(f"rising and falling v0 are {apart:.1f} ramp steps apart, "
                           f"more than the {2 * lag + FIXED_APART_STEPS:.1f} that a lag of {lag:.1f} steps allows")

    return Trim(v0=(rising.v0 + falling.v0) / 2, m=m, p=p, p_floor=floor, p_flagged=p < floor,
                rising=rising, falling=falling, step_v=step, lag_steps=lag, apart_steps=apart,
                pair_steps=max(pair_steps))


def trim_text(result):
    lines = [
        f"v0_v = {result.v0:.9f}",
        f"m = {result.m:.7f}",
        f"p = {result.p:.6f}",
        f"p_floor = {result.p_floor:.6f}",
        f"p_flagged = {int(result.p_flagged)}",
        "# y = x / m + v0",
    ]
    return "\n".join(lines) + "\n"


def write_trim(capture, path):
    """Writes the trim of a capture, and nothing when the capture is refused."""
    result = trim(capture)
    Path(path).write_text(trim_text(result))
    return result


def run_ramps(params, folder, length=RAMP_LENGTH, start_level=START_LEVEL_V, u0=0.0, phase=0.0, timeout=600):
    """Rising and falling ramps through the model and the engine in Icarus."""
    params = model_params(params)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on the PATH")
    overrides = {"P": params.p, "G": params.g, "T": params.t, "A": params.a, "B": params.b,
                 "U0": u0, "START_LEVEL": start_level, "PHASE": phase}
    command = ["iverilog", "-g2012", "-Wall", "-o", str(folder / "ramp_tb.vvp")]
    command += [f"-Pramp_tb.{name}={value:.17g}" for name, value in overrides.items()]
    command += [f"-Pramp_tb.LENGTH={int(length)}"]
    command += [str(ROOT / source) for source in BENCH_SOURCES]
    build = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    if build.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(folder / "ramp_tb.vvp")], capture_output=True,
                         text=True, timeout=timeout, cwd=folder)
    if run.returncode != 0:
        raise RuntimeError(f"vvp failed with code {run.returncode}:\n{run.stderr}")
    (folder / "capture.txt").write_text(run.stdout)
    return parse_capture(run.stdout)


def run_pair(params, folder, length=RAMP_LENGTH, start_level=START_LEVEL_V, u0=0.0, phase=0.0):
    """The two ramp pairs of a trim, the second PAIR_SHIFT_STEPS on from the first."""
    folder = Path(folder)
    captures = tuple(run_ramps(params, folder / name, length, start_level, u0, phase + shift)
                     for name, shift in (("first", 0.0), ("second", PAIR_SHIFT_STEPS)))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "capture.txt").write_text("".join(capture.text for capture in captures))
    return captures


def model_ramp_bits(params, length=RAMP_LENGTH, phase=0.0, u0=0.0, peak=0.9):
    """Bits of the model on a rising and a falling ramp, phase steps into each."""
    params = model_params(params)
    step = 2 * peak / length
    index = np.arange(2 * length)
    ramp = np.where(index < length, -peak + step * (index + phase), peak - step * (index - length + phase))
    bits = np.empty(2 * length, dtype=np.int8)
    u = u0
    for k, x in enumerate(ramp.tolist()):
        high = u >= params.t
        bits[k] = high
        u = params.p * u + params.g * (x - (params.a if high else params.b))
    return bits


def stream_capture(bits, length=RAMP_LENGTH, start_level=START_LEVEL_V, phase=0.0, peak=0.9):
    """Capture text of the engine's counts (spotsigma/engine.py) on a bitstream, as the testbench prints it."""
    step = 2 * peak / length
    offset = int((peak - start_level) / step + 0.5)
    done = len(bits) == 2 * length
    if not done:
        # a stream cut short never finishes the falling pass
        bits = np.concatenate([bits, np.zeros(2 * length - len(bits), dtype=np.int8)])
    counts = characterize(bits, length, offset)
    lines = []
    for name, first_index, start_v, step_v in (("rising", 0, -peak + step * phase, step),
                                                ("falling", length, peak - step * phase, -step)):
        c = counts[name]
        lines.append(f"ramp pass={name} first_index={first_index} length={length} "
                     f"start_v={start_v:.12e} step_v={step_v:.12e}")
        lines.append(f"result pass={name} v1={c.v1} v2={c.v2} extreme={c.extreme} first={c.first} last={c.last}")
        lines.append(f"trend pass={name} extreme_first={c.extreme_first} extreme_last={c.extreme_last} "
                     f"start_low={c.start_low} start_high={c.start_high} end_open={c.end_open} "
                     f"end_low={c.end_low} end_high={c.end_high}")
    failed = not all(counts[name].returned and counts[name].closed for name in PASSES)
    lines.append(f"engine done={int(done)} failed={int(failed)} width=20")
    return "\n".join(lines) + "\n"


def model_pair(params, phase=0.0, u0=0.0, length=RAMP_LENGTH):
    """Capture text of both ramp pairs of the model through the engine's reference counts."""
    return "".join(stream_capture(model_ramp_bits(params, length, phase + shift, u0), length, phase=phase + shift)
                   for shift in (0.0, PAIR_SHIFT_STEPS))


def bad_captures(text):
    """Truncated and garbled copies of a good pair of captures, each named.

    Edits fall on the first ramp pair, whose lines come first.
    """
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    text = "\n".join(lines) + "\n"
    first_run = lines[:lines.index(next(line for line in lines if line.startswith("engine "))) + 1]

    def edit(prefix, old, new):
        edited = list(lines)
        number = next(k for k, line in enumerate(lines) if line.startswith(prefix))
        edited[number] = lines[number].replace(old, new, 1)
        return "\n".join(edited) + "\n"

    def drop(*prefixes):
        kept = [line for line in first_run if not line.startswith(prefixes)]
        return "\n".join(kept + lines[len(first_run):]) + "\n"

    def field(prefix, name):
        line = next(line for line in lines if line.startswith(prefix))
        return re.search(rf"\b{name}=(-?\d+)", line)[1]

    rising, falling = "result pass=rising", "result pass=falling"
    v1, v2 = field(rising, "v1"), field(rising, "v2")
    first, last = field(rising, "first"), field(rising, "last")
    extreme = field(falling, "extreme")
    falling_v2 = field(falling, "v2")
    cut = text.rstrip("\n")
    yield "empty", ""
    yield "falling pass missing", drop("ramp pass=falling", rising.replace("rising", "falling"))
    yield "rising result missing", drop(rising)
    yield "engine line missing", drop("engine ")
    yield "cut in the last line", cut[: len(cut) - 12]
    yield "cut after the rising pass", "\n".join(lines[:3]) + "\n"
    yield "one ramp pair only", "\n".join(first_run) + "\n"
    yield "second pair on the same phase", text.replace(
        lines[len(first_run)], first_run[0]).replace(lines[len(first_run) + 3], first_run[3])
    yield "engine not done", edit("engine ", "done=1", "done=0")
    yield "engine failed", edit("engine ", "failed=0", "failed=1")
    yield "count never returned", edit(rising, f"v2={v2} ", "v2=0 ")
    yield "no 011 run", edit(falling, f"last={field(falling, 'last')}", f"last={field(falling, 'first')}")
    yield "v1 and v2 exchanged", edit(rising, f"v1={v1} v2={v2}", f"v1={v2} v2={v1}")
    yield "first and last exchanged", edit(rising, f"first={first} last={last}", f"first={last} last={first}")
    yield "passes exchanged", text.replace("pass=rising", "pass=swap").replace(
        "pass=falling", "pass=rising").replace("pass=swap", "pass=falling")
    yield "falling v2 late by 100 steps", edit(falling, f"v2={falling_v2} ", f"v2={int(falling_v2) + 100} ")
    yield "extreme doubled", edit(falling, f"extreme={extreme}", f"extreme={2 * int(extreme)}")
    yield "extreme of the wrong sign", edit(falling, f"extreme={extreme}", f"extreme={-int(extreme)}")
    yield "garbled number", edit(rising, f"v1={v1}", f"v1={v1}x")
    yield "garbled step", edit("ramp pass=rising", "step_v=", "step_v=nan")
    yield "step of the wrong sign", edit("ramp pass=falling", "step_v=-", "step_v=")
    falling_trend, rising_trend = "trend pass=falling", "trend pass=rising"
    extreme_first = field(falling_trend, "extreme_first")
    end_open = field(rising_trend, "end_open")
    yield "extreme off centre", edit(falling_trend, f"extreme_first={extreme_first}",
                                     f"extreme_first={int(extreme_first) - 400}")
    yield "end window late by 100", edit(rising_trend, f"end_open={end_open}", f"end_open={int(end_open) + 100}")
    yield "trend line missing", drop("trend pass=rising")
    yield "duplicated line", text + lines[1] + "\n"
    yield "stray line", text + "warning: something else\n"


def bad_streams(params, phase=0.0, u0=0.0, length=RAMP_LENGTH, seed=1):
    """Captures of the model's first ramp pair garbled in its bitstream, each named."""
    bits = model_ramp_bits(params, length, phase, u0)
    second = stream_capture(model_ramp_bits(params, length, phase + PAIR_SHIFT_STEPS, u0), length,
                            phase=phase + PAIR_SHIFT_STEPS)

    def pair(garbled):
        return stream_capture(garbled, length, phase=phase) + second

    flipped = bits.copy()
    flips = np.random.default_rng(seed).choice(len(bits), size=len(bits) // 1000, replace=False)
    flipped[flips] ^= 1
    yield "0.1 % of the bits flipped", pair(flipped)

    # ten bits lost halfway through the rising pass, and the stream padded at its end
    slip = length // 2
    yield "10-bit slip", pair(np.concatenate([bits[:slip], bits[slip + 10:], bits[-10:]]))
    yield "passes swapped in the stream", pair(np.concatenate([bits[length:], bits[:length]]))
    yield "stream cut in the falling pass", pair(bits[:length + length // 2])

    good = pair(bits)
    v2 = re.search(r"^result pass=falling .*\bv2=(\d+)", good, re.M)[1]
    yield "falling v2 late by 100 steps", good.replace(f" v2={v2} ", f" v2={int(v2) + 100} ", 1)


def count_accepted(variants):
    accepted = []
    for name, text in variants:
        try:
            trim(text)
        except CaptureError:
            continue
        accepted.append(name)
    return accepted


# ramp phases and integrator starting states of the reference bench
PHASES = tuple(step / 10 for step in range(10))
STATES_V = (0.0, 0.3, -0.4)

# parameter sets whose bitstreams are garbled: the reference, an offset, a gain and a leak
GARBLED_SETS = {
    "reference": REFERENCE,
    "offset 41 mV": (0.9, 0.99, 0.01, 1.03, -0.95),
    "gain 1.2": (0.9, 1.2, 0.01, 1.03, -0.97),
    "leak 0.99": (0.99, 0.99, 0.01, 1.01, -0.97),
}


def worst_case(values):
    """The largest figure and its case, from (figure, case) pairs."""
    if not values:
        raise ValueError("no figures to judge")
    return max(values, key=lambda value: value[0])


def reference_bench(folder, jobs=4):
    from concurrent.futures import ThreadPoolExecutor

    params = model_params(REFERENCE)
    exact = model_offset(params)
    cases = [(phase, state) for phase in PHASES for state in STATES_V]

    def run(case):
        phase, state = case
        return run_pair(params, Path(folder) / f"phase{phase:.1f}_state{state:+.1f}", u0=state, phase=phase)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        pairs = list(pool.map(run, cases))

    # a refused good pair ends the bench
    figures = {"v0": [], "m": [], "p": [], "apart": []}
    for case, captures in zip(cases, pairs):
        result = trim(captures)
        true_gain = (model_gain(params, result.rising.span) + model_gain(params, result.falling.span)) / 2
        figures["v0"].append((abs(result.v0 - exact) / (result.step_v / 2), case))
        figures["m"].append((abs(result.m - true_gain) / true_gain * 100, case))
        figures["p"].append((abs(result.p - params.p), case))
        figures["apart"].append((result.apart_steps, case))
    worst = {name: worst_case(values) for name, values in figures.items()}

    first = "".join(capture.text for capture in pairs[0])
    variants = [(f"reference engine: {name}", text) for name, text in bad_captures(first)]
    for set_name, set_params in GARBLED_SETS.items():
        variants += [(f"{set_name}: {name}", text) for name, text in bad_streams(set_params)]
    accepted = count_accepted(variants)
    for name in accepted:
        print(f"accepted bad capture: {name}")

    # r/(2 fs) is half a ramp step
    print(f"pairs = {len(pairs)}")
    print(f"v0_model_v = {exact:.9f}")
    print(f"v0_error_ratio = {worst['v0'][0]:.4f}")
    print(f"v0_worst_phase = {worst['v0'][1][0]:.1f}")
    print(f"v0_worst_state_v = {worst['v0'][1][1]:.1f}")
    print(f"m_error_pct = {worst['m'][0]:.4f}")
    print(f"p_error = {worst['p'][0]:.6f}")
    print(f"p_floor = {ramp_floor(abs(pairs[0][0].ramps['rising'].step_v)):.6f}")
    print(f"apart_steps = {worst['apart'][0]:.1f}")
    print(f"bad_captures_tried = {len(variants)}")
    print(f"bad_captures_accepted = {len(accepted)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("reference", help="trim of the reference model, in $SIGNOFF_DIR")
    ramps = commands.add_parser("ramps", help="print the capture of both ramp pairs of a model")
    ramps.add_argument("params", nargs=5, type=float, metavar="P G T A B")
    ramps.add_argument("--u0", type=float, default=0.0)
    ramps.add_argument("--phase", type=float, default=0.0)
    ramps.add_argument("--folder", default="build/trim/ramps")
    write = commands.add_parser("write", help="trim a capture file")
    write.add_argument("capture")
    write.add_argument("trim")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "reference":
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise SystemExit("SIGNOFF_DIR is not set")
            reference_bench(Path(folder))
        elif arguments.command == "ramps":
            captures = run_pair(arguments.params, arguments.folder, u0=arguments.u0, phase=arguments.phase)
            sys.stdout.write("".join(capture.text for capture in captures))
        else:
            result = write_trim(Path(arguments.capture).read_text(), arguments.trim)
            sys.stdout.write(trim_text(result))
    except (CaptureError, RuntimeError, subprocess.TimeoutExpired) as error:
        raise SystemExit(f"trim: {error}")


if __name__ == "__main__":
    sys.exit(main())
