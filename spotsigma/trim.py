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
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BENCH_SOURCES = ("model/ramp_tb.sv", "model/spot_sigma_model.sv", "rtl/spot_sigma_char.sv")

FULL_SCALE_V = 1.0
CLOCK_HZ = 1e6
RAMP_LENGTH = 2 ** 17
START_LEVEL_V = 0.8
ARM_COUNT = 64
PASSES = ("rising", "falling")

# a stable 011 run spans at least eight periods
MIN_RUN_BITS = 24

# decision latency (two cycles) and the two-step grid of v2, counted on both passes
FIXED_APART_STEPS = 8

GAIN_AGREEMENT = 0.01

# an ideal modulator reads p between 1 - 1.3 sqrt(step) and 1 - 3.5 sqrt(step)
# on these ramps, because the ramp's slope, not the leak, ends its 011 run
FLOOR_FACTOR = 4.0

REFERENCE = (0.9, 0.99, 0.01, 1.01, -0.97)

RAMP_LINE = re.compile(
    r"^ramp pass=(rising|falling) first_index=(\d+) length=(\d+)"
    r" start_v=(\S+) step_v=(\S+)\s*$")
RESULT_LINE = re.compile(
    r"^result pass=(rising|falling) v1=(\d+) v2=(\d+) extreme=(-?\d+)"
    r" first=(\d+) last=(\d+)\s*$")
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
    ramps, results, engine = {}, {}, []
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
            results[name] = PassResult(*(int(value) for value in match.groups()[1:]))
        elif match := ENGINE_LINE.match(line):
            engine.append((match[1] == "1", match[2] == "1", int(match[3])))
        else:
            raise CaptureError(f"unparsed line: {line!r}")
    for name in PASSES:
        if name not in ramps:
            raise CaptureError(f"the {name} ramp line is missing")
        if name not in results:
            raise CaptureError(f"the {name} result line is missing")
    if len(engine) != 1:
        raise CaptureError(f"expected one engine line, found {len(engine)}")
    done, failed, width = engine[0]
    return Capture(ramps, results, done, failed, width, text)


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
    v0 = (ramp.volts(result.v1) + ramp.volts(result.v2)) / 2
    span = abs(ramp.volts(result.v2) - v0)
    m = 2 * abs(result.extreme) * abs(ramp.step_v) / span ** 2
    edges = sorted((ramp.volts(result.first), ramp.volts(result.last)))
    p = leak_from_range(v0, *edges)
    return PassTrim(v0, m, p, edges[0], edges[1], span)


def trim(capture):
    """Trim from both passes, or CaptureError naming why the capture is refused."""
    if isinstance(capture, str):
        capture = parse_capture(capture)
    check_capture(capture)
    rising = trim_pass("rising", capture.ramps["rising"], capture.results["rising"])
    falling = trim_pass("falling", capture.ramps["falling"], capture.results["falling"])
    step = abs(capture.ramps["rising"].step_v)

    m = (rising.m + falling.m) / 2
    if abs(rising.m - falling.m) > GAIN_AGREEMENT * m:
        raise CaptureError(f"rising and falling gains disagree: {rising.m:.5f} and {falling.m:.5f}")

    # the leaky integrator lags the ramp by about p/(1 - p) steps on each pass
    p = (rising.p + falling.p) / 2
    lag = p / (1 - p)
    apart = abs(rising.v0 - falling.v0) / step
    if apart > 2 * lag + FIXED_APART_STEPS:
        raise CaptureError(f"rising and falling v0 are {apart:.1f} ramp steps apart, "
                           f"more than the {2 * lag + FIXED_APART_STEPS:.1f} that a lag of {lag:.1f} steps allows")

    floor = ramp_floor(step)
    return Trim(v0=(rising.v0 + falling.v0) / 2, m=m, p=p, p_floor=floor, p_flagged=p < floor,
                rising=rising, falling=falling, step_v=step, lag_steps=lag, apart_steps=apart)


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


def run_ramps(params, folder, length=RAMP_LENGTH, start_level=START_LEVEL_V, u0=0.0, timeout=600):
    """Rising and falling ramps through the model and the engine in Icarus."""
    params = model_params(params)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on the PATH")
    overrides = {"P": params.p, "G": params.g, "T": params.t, "A": params.a, "B": params.b,
                 "U0": u0, "START_LEVEL": start_level}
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


def bad_captures(text):
    """Truncated and garbled copies of a good capture, each named."""
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    text = "\n".join(lines) + "\n"

    def edit(prefix, old, new):
        edited = [line.replace(old, new, 1) if line.startswith(prefix) else line for line in lines]
        return "\n".join(edited) + "\n"

    def drop(*prefixes):
        return "\n".join(line for line in lines if not line.startswith(prefixes)) + "\n"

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
    yield "cut after the rising pass", "\n".join(lines[:2]) + "\n"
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
    yield "duplicated line", text + lines[1] + "\n"
    yield "stray line", text + "warning: something else\n"


def count_accepted(variants):
    accepted = []
    for name, text in variants:
        try:
            trim(text)
        except CaptureError:
            continue
        accepted.append(name)
    return accepted


def reference_bench(folder):
    params = model_params(REFERENCE)
    capture = run_ramps(params, folder)
    result = trim(capture)
    step = result.step_v
    true_gain = (model_gain(params, result.rising.span) + model_gain(params, result.falling.span)) / 2
    accepted = count_accepted(bad_captures(capture.text))
    for name in accepted:
        print(f"accepted bad capture: {name}")

    # r/(2 fs) is half a ramp step
    print(f"v0_v = {result.v0:.9f}")
    print(f"v0_model_v = {model_offset(params):.9f}")
    print(f"v0_rising_v = {result.rising.v0:.9f}")
    print(f"v0_falling_v = {result.falling.v0:.9f}")
    print(f"v0_error_ratio = {abs(result.v0 - model_offset(params)) / (step / 2):.4f}")
    print(f"m = {result.m:.6f}")
    print(f"m_model = {true_gain:.6f}")
    print(f"m_error_pct = {abs(result.m - true_gain) / true_gain * 100:.4f}")
    print(f"p = {result.p:.6f}")
    print(f"p_floor = {result.p_floor:.6f}")
    print(f"p_error = {abs(result.p - params.p):.6f}")
    print(f"apart_steps = {result.apart_steps:.1f}")
    print(f"bad_captures_accepted = {len(accepted)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("reference", help="trim of the reference model, in $SIGNOFF_DIR")
    ramps = commands.add_parser("ramps", help="print the capture of a model")
    ramps.add_argument("params", nargs=5, type=float, metavar="P G T A B")
    ramps.add_argument("--u0", type=float, default=0.0)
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
            capture = run_ramps(arguments.params, arguments.folder, u0=arguments.u0)
            sys.stdout.write(capture.text)
        else:
            result = write_trim(Path(arguments.capture).read_text(), arguments.trim)
            sys.stdout.write(trim_text(result))
    except (CaptureError, RuntimeError, subprocess.TimeoutExpired) as error:
        raise SystemExit(f"trim: {error}")


if __name__ == "__main__":
    sys.exit(main())
