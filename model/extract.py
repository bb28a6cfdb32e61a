"""Parameters (p, g, t, a, b) of model/spot_sigma_model.sv from block runs of the transistor modulator."""

import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(os.environ.get("ROOT") or Path(__file__).resolve().parents[1])
INTEGRATOR = ROOT / "cells" / "integrator.spice"

# x is tin_p - tin_n and u is out_p - out_n of the integrator, in volts. Model step i belongs
# to the cycle that rising clk edge i starts: u(i) is the output that phase 2 of that cycle
# leaves, held through phase 1 of the next cycle and read here 400 ns after edge i + 1, and
# x(i - 1) is the input that Cs samples at the end of phase 1 of cycle i. The comparator
# decides on u(i) after edge i + 1, so the macro's bit that is stable from the falling edge of
# clk after edge i + 1 until after edge i + 2 is the model's bit_out after edge i + 1.
CYCLE_S = 1e-6
FIRST_EDGE_S = 4e-6
ENABLE_S = 3e-6
SAMPLE_S = 400e-9
INPUT_COMMON_V = 0.75

# agreement asked of 1 - p between the gain formula and the block decay
DECAY_FACTOR = 3.0
# leaks below this apart move a 16384-cycle reading by well under 0.1 % of dVBE
DECAY_ABSOLUTE = 1e-4
# The decay run resolves 1 - p to a few 1e-6, and the charge that the summing switches inject
# adds about 3.6e-6 per volt of u. From this leak on, p is taken from the decay.
DECAY_RESOLVED = 1e-4

# x = 0 with alternating feedback while the switched-capacitor common-mode loop settles, then
# the measured steps, which hold u with x = +1 and Q = a at +0.5, -0.5 and +0.5 V
SETTLE_STEPS = [(0.0, 1), (0.0, 0)] * 4 + [(0.0, 0)]
MEASURED_STEPS = [(1.0, 1), (-1.0, 1), (-1.0, 1), (-1.0, 0), (1.0, 1), (1.0, 0), (1.0, 0), (1.0, 1)]

# comparator staircases, one level a cycle
# The coarse staircase rises through levels halfway between multiples of its step, so that a
# threshold within half a step of zero puts the fine staircase about zero.
COARSE_STEP_V = 4e-3
COARSE_LEVELS = 40
RAMP_V = 3e-3
RAMP_CYCLES = 20
RAMP_START_S = 3e-6

# differential sweep of the operating-point gain run
SWEEP_V = 20e-3
SWEEP_POINTS = 21

ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|^Too (few|many) parameters for subcircuit|no such vector", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
CONVERGENCE = re.compile(r"operating point could not be simulated|Transient op failed|no convergence", re.I)


class ExtractionError(RuntimeError):
    pass


class ConvergenceError(ExtractionError):
    pass


class SweepError(ExtractionError):
    """A gain sweep whose operating points give no gain."""


class TimestepError(ConvergenceError):
    pass


@dataclass
class ModelParams:
    p: float
    g: float
    t: float
    a: float
    b: float
    p_gain: float
    p_decay: float
    p_from_decay: bool
    temperature_c: float
    ota_gain_db: float
    gain_from_sweep: bool
    cs_f: float
    ci_f: float
    cp_f: float
    hysteresis_v: float
    coarse_crossing_v: float
    ib_ota_a: float
    max_step_ns: float

    @property
    def decay_ratio(self):
        """(1 - p) of the gain formula over (1 - p) of the decay."""
        return (1 - self.p_gain) / (1 - self.p_decay)


# figures

def leak_from_gain(gain, cs, ci, cp):
    """p and the charge gain of a stray-insensitive integrator whose OTA has a finite DC gain.

    Charge on the summing node (Ci to the output, Cp to ground, and Cs in phase 2) with the
    node at -u/gain gives 1 - p = Cs / (gain Ci + Ci + Cs + Cp).
    """
    if not (gain > 1 and cs > 0 and ci > 0 and cp >= 0):
        raise ExtractionError(f"no leak from gain {gain}, Cs {cs}, Ci {ci}, Cp {cp}")
    total = gain * ci + ci + cs + cp
    return 1 - cs / total, gain * cs / total


def decay_from_holds(before, after, common):
    """p from steps that hold u with x = Q, taken at different states.

    The step is fitted as (p - 1) u + k (common mode) + c. The output common mode stands for
    whatever still settles with the switched-capacitor common-mode loop, which moves the
    offset by a few microvolts a cycle over the first twenty cycles.
    """
    before, after, common = (np.asarray(value, float) for value in (before, after, common))
    if len(before) < 3 or not len(before) == len(after) == len(common):
        raise ExtractionError("too few hold steps for a decay")
    if np.ptp(before) < 0.5:
        raise ExtractionError(f"the hold states span {np.ptp(before):.3f} V, too little for a decay")
    design = np.column_stack([before, common - common.mean(), np.ones_like(before)])
    if np.linalg.matrix_rank(design) < 3:
        raise ExtractionError("the hold steps do not separate the decay from the common-mode drift")
    solution, *_ = np.linalg.lstsq(design, after - before, rcond=None)
    return 1 + float(solution[0])


def step_parameters(before, after, inputs, signs, p):
    """g, a and b from the steps, with the leak of p taken out.

    y = u(i) - p u(i-1) = g (x - Q). g comes from steps with the same feedback and inputs of
    opposite sign, so that the offset drops out. a and b come from the steps with Q = a and Q = b.
    """
    before, after = np.asarray(before, float), np.asarray(after, float)
    inputs, signs = np.asarray(inputs, float), np.asarray(signs, int)
    if not set(signs) <= {0, 1}:
        raise ExtractionError("feedback signs must be 0 or 1")
    y = after - p * before
    slopes = []
    for sign in (0, 1):
        chosen = signs == sign
        high, low = chosen & (inputs > 0), chosen & (inputs < 0)
        if high.any() and low.any():
            slopes.append((y[high].mean() - y[low].mean()) / (inputs[high].mean() - inputs[low].mean()))
    if not slopes:
        raise ExtractionError("no steps with inputs of both signs under one feedback sign")
    g = float(np.mean(slopes))
    if g <= 0:
        raise ExtractionError(f"g = {g:.4g}: the integrator does not follow its input")
    if not (signs == 1).any() or not (signs == 0).any():
        raise ExtractionError("steps of both feedback signs are needed for a and b")
    levels = inputs - y / g
    a, b = float(levels[signs == 1].mean()), float(levels[signs == 0].mean())
    if not a > b:
        raise ExtractionError(f"a = {a:.4g} is not above b = {b:.4g}: feedback signs swapped")
    return g, a, b


def threshold_from_ramp(levels, bits):
    """t and the hysteresis from decisions on a rising and then a falling differential ramp.

    Each flip is placed halfway between the levels on either side of it.
    """
    levels, bits = np.asarray(levels, float), np.asarray(bits, int)
    if len(levels) != len(bits) or len(levels) < 6:
        raise ExtractionError("too few comparator decisions")
    turn = int(np.argmax(levels))
    rising, falling = slice(0, turn + 1), slice(turn, None)
    if np.any(np.diff(levels[rising]) <= 0) or np.any(np.diff(levels[falling]) >= 0):
        raise ExtractionError("the ramp does not rise and then fall")

    def flip(part_levels, part_bits, before, after):
        changes = np.flatnonzero(np.diff(part_bits) != 0)
        if len(changes) != 1:
            raise ExtractionError(f"{len(changes)} flips where one was expected: threshold outside the ramp or noisy")
        index = changes[0]
        if part_bits[index] != before or part_bits[index + 1] != after:
            raise ExtractionError("bit is high below the threshold: comparator polarity swapped")
        return (part_levels[index] + part_levels[index + 1]) / 2

    up = flip(levels[rising], bits[rising], 0, 1)
    down = flip(levels[falling], bits[falling], 1, 0)
    return (up + down) / 2, up - down


def coarse_crossing(levels, bits):
    """The level halfway across the one flip of a rising staircase."""
    levels, bits = np.asarray(levels, float), np.asarray(bits, int)
    if len(levels) != len(bits) or len(levels) < 3:
        raise ExtractionError("too few comparator decisions on the coarse staircase")
    if np.any(np.diff(levels) <= 0):
        raise ExtractionError("the coarse staircase does not rise")
    changes = np.flatnonzero(np.diff(bits) != 0)
    if len(changes) == 0:
        side = "below" if bits[0] else "above"
        raise ExtractionError(f"0 flips on the coarse staircase: threshold {side} "
                              f"{levels[0 if bits[0] else -1] * 1e3:+.1f} mV")
    if len(changes) > 1:
        raise ExtractionError(f"{len(changes)} flips on the coarse staircase where one was expected: noisy comparator")
    index = changes[0]
    if bits[index] != 0:
        raise ExtractionError("bit is high below the threshold on the coarse staircase: comparator polarity swapped")
    return (levels[index] + levels[index + 1]) / 2


def fine_center(crossing):
    """The coarse crossing on the grid of the fine staircase's levels."""
    step = 2 * RAMP_V / RAMP_CYCLES
    return round(crossing / step) * step


def check_decay(p, p_decay, factor=DECAY_FACTOR, absolute=DECAY_ABSOLUTE):
    # the decay run resolves the leak to a few 1e-6, so it may even read a slight growth
    if abs(p - p_decay) < absolute:
        return (1 - p) / (1 - p_decay) if p_decay != 1 else math.inf
    if not p_decay < 1:
        raise ExtractionError(f"the block run shows no decay (p_decay = {p_decay:.8f})")
    ratio = (1 - p) / (1 - p_decay)
    if not 1 / factor <= ratio <= factor:
        raise ExtractionError(f"1 - p from the gain ({1 - p:.3g}) and from the decay ({1 - p_decay:.3g}) "
                              f"differ by more than a factor of {factor:g} and by more than {absolute:g}")
    return ratio


def leak_choice(p_gain, p_decay, resolved=DECAY_RESOLVED):
    """p for the model, and whether it comes from the decay.

    A decay of at least `resolved` gives p, whatever the gain formula says, since a leak that
    the OTA gain does not cause shows in the decay alone. A smaller one is at the run's
    resolution, so the gain formula gives p and the decay only checks it.
    """
    if 1 - p_decay < resolved:
        check_decay(p_gain, p_decay)
        return p_gain, False
    if not p_decay > 0:
        raise ExtractionError(f"p_decay = {p_decay:.6f}: the block run does not integrate")
    return p_decay, True


# simulator output

def read_values(text, names):
    """The lines 'name = number' of a log, each name present exactly once and finite."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match[1] in names:
            try:
                value = float(match[2])
            except ValueError:
                raise ExtractionError(f"garbled value line: {line.strip()!r}") from None
            if match[1] in found:
                raise ExtractionError(f"{match[1]} printed twice")
            if not math.isfinite(value):
                raise ExtractionError(f"{match[1]} is {value}")
            found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ExtractionError(f"missing from the log: {', '.join(missing)}")
    return found


def read_trace(path, names, scale="time"):
    """A wrdata file with one scale column and a header of vector names, as {name: array}.

    Lines that start with # are skipped.
    """
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"missing trace {path}")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    if not lines:
        raise ExtractionError(f"empty trace {path}")
    header = lines[0].split()
    if header[:1] != [scale] or any(name not in header for name in names):
        raise ExtractionError(f"trace {path} has columns {header}, expected {scale} and {names}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise ExtractionError(f"garbled trace {path}") from None
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != len(header):
        raise ExtractionError(f"garbled trace {path}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise ExtractionError(f"garbled trace {path}")
    return {name: data[:, header.index(name)] for name in [scale, *names]}


def sample(trace, name, instants):
    time = trace["time"]
    instants = np.asarray(instants, float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ExtractionError("the trace does not cover the sample instants")
    return np.interp(instants, time, trace[name])


def rising_crossings(time, value, level):
    above = value >= level
    indices = np.flatnonzero(~above[:-1] & above[1:])
    return np.array([time[i] + (level - value[i]) * (time[i + 1] - time[i]) / (value[i + 1] - value[i])
                     for i in indices])


def header_temperature(header_text):
    found = re.findall(r"(?im)^\.temp\s+(\S+)", header_text)
    if not found:
        raise ExtractionError("the header sets no .temp")
    return float(found[-1])


# decks

def pwl(points):
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in points)


def instance_size(text, name):
    match = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", text)
    if not match:
        raise ExtractionError(f"no cap_cmim {name} in {INTEGRATOR}")
    return match[1], match[2]


def preamble(title, header, netlist, temperature_c, integrator=False):
    lines = [title, f'.include "{header}"']
    if temperature_c is not None:
        lines.append(f".temp {temperature_c:g}")
    lines.append(f'.include "{netlist}"')
    if integrator:
        lines.append(f'.include "{INTEGRATOR}"')
    lines += ["", "* deck temperature, read back", "btemperature temperature 0 v=temper", ""]
    return "\n".join(lines) + "\n"


def supplies():
    return """* supplies with their source resistance
vavdd avdd_source 0 pwl(0 0 2u {vdd})
ravdd avdd_source avdd 0.5
vdvdd dvdd_source 0 pwl(0 0 2u {vdd_logic})
rdvdd dvdd_source dvdd 0.5
"""


def bias_deck(header, netlist, temperature_c):
    integrator = INTEGRATOR.read_text()
    cs_w, cs_l = instance_size(integrator, "xcs_p")
    ci_w, ci_l = instance_size(integrator, "xci_p")
    return preamble("model bias currents and capacitors", header, netlist, temperature_c) + f"""
vavdd avdd 0 {{vdd}}
ven en_h 0 {{vdd}}
venb enb_h 0 0
xbias avdd 0 en_h enb_h vbp vbc ib_ota ib_int started ptat_gen selft=0
cstarted started 0 20f

* bias inputs of the ota and the integrator's level network, as diodes
vota ib_ota ota_sink 0
xota_sink ota_sink ota_sink 0 0 sg13_hv_nmos w=4u l=4u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
vint ib_int int_sink 0
xint_sink int_sink int_sink 0 0 sg13_hv_nmos w=4u l=4u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u

* sampling and integrating capacitors as drawn in the integrator
vcs cs_top 0 dc 0 ac 1
xcs cs_top 0 cap_cmim w={cs_w} l={cs_l}
vci ci_top 0 dc 0 ac 1
xci ci_top 0 cap_cmim w={ci_w} l={ci_l}

.control
op
let ib_ota_ua = 1e6 * i(vota)
let ib_int_ua = 1e6 * i(vint)
let deck_temp_c = v(temperature)
echo "ib_ota_ua = $&ib_ota_ua"
echo "ib_int_ua = $&ib_int_ua"
echo "deck_temp_c = $&deck_temp_c"
ac lin 1 1meg 1meg
let cs_ff = 1e15 * abs(imag(i(vcs))) / (2 * pi * frequency)
let ci_ff = 1e15 * abs(imag(i(vci))) / (2 * pi * frequency)
echo "cs_ff = $&cs_ff"
echo "ci_ff = $&ci_ff"
.endc
.end
"""


def cycle_plan():
    """Steps (x, q) and the pwl points of tin_p and of the logic-level feedback sign."""
    steps = SETTLE_STEPS + MEASURED_STEPS
    tin_p, sign = [(0, INPUT_COMMON_V)], [(0, 0)]
    for k, (x, q) in enumerate(steps):
        edge = FIRST_EDGE_S + k * CYCLE_S
        change = edge - 300e-9
        tin_p += [(change, tin_p[-1][1]), (change + 2e-9, INPUT_COMMON_V + x / 2)]
        change = edge + 20e-9
        sign += [(change, sign[-1][1]), (change + 2e-9, q)]
    return steps, tin_p, sign


def cycle_deck(header, netlist, temperature_c, ib_ota, ib_int, max_step="20n", trace="cycles.txt"):
    steps, tin_p_points, sign_points = cycle_plan()
    stop = FIRST_EDGE_S + len(steps) * CYCLE_S + 600e-9
    tin_p = pwl(tin_p_points)
    tin_n = pwl([(time, 2 * INPUT_COMMON_V - level) for time, level in tin_p_points])
    q_drive = " ".join(f"{time:.9g} {{{level}*vdd_logic}}" for time, level in sign_points)
    return preamble("model cycles of the integrator", header, netlist, temperature_c, integrator=True) + supplies() + f"""
* controls from the logic, through the level shifters
ven en_source 0 pwl(0 0 {ENABLE_S:g} 0 {ENABLE_S + 2e-9:.9g} {{vdd_logic}})
ren en_source en 1k
xen_shift avdd dvdd 0 en en_h enb_h level_up
vclk clk_source 0 pulse(0 {{vdd_logic}} {FIRST_EDGE_S:g} 2n 2n 498n {CYCLE_S:g})
rclk clk_source clk 1k
xclk_shift avdd dvdd 0 clk clk_h clkb_h level_up
xphase avdd 0 clk_h en_h p1 p1b p1e p1eb p2 p2b p2e p2eb cmp clock_gen

* feedback sign forced shortly after each edge, where the comparator would set it
* A level shifter drives q and qb, because its output stage is the comparator's.
vq q_source 0 pwl({q_drive})
rq q_source q_logic 1k
xq_shift avdd dvdd 0 q_logic q qb level_up

* generator currents at this corner and temperature, from its operating point
iib_ota avdd ib_ota {ib_ota:.6e}
iib_int avdd ib_int {ib_int:.6e}

* tester input about the reference common mode, estimated mux output
vinp inp_source 0 pwl({tin_p})
vinn inn_source 0 pwl({tin_n})
rinp inp_source inp 1k
rinn inn_source inn 1k
cmux_p inp 0 30f
cmux_n inn 0 30f

* reference buffer outputs
vrefp_source vrefp_buffer 0 pwl(0 0 2u 1.25)
rrefp vrefp_buffer vrefp 200
crefp vrefp 0 10p
vrefn_source vrefn_buffer 0 pwl(0 0 2u 0.25)
rrefn vrefn_buffer vrefn 200
crefn vrefn 0 10p

xint avdd 0 ib_ota ib_int inp inn vrefp vrefn q qb p1 p1b p1e p1eb p2 p2b p2e p2eb out_p out_n en_h enb_h integrator

* comparator on the outputs as in the macro, its own feedback outputs on estimated loads
xcmp avdd dvdd 0 out_p out_n cmp cmp_q cmp_qb bit comparator
ccmp_q cmp_q 0 40f
ccmp_qb cmp_qb 0 40f
cbit bit 0 20f

* the whole-circuit option set: the header's stopped with a timestep error at a clock edge
.option method=gear reltol=1e-3 klu gmin=1e-10 trtol=1
.save v(out_p) v(out_n) v(xint.sump) v(xint.sumn) v(p1) v(bit) v(temperature)
.control
tran 2n {stop:.9g} 0 {max_step}
let u = v(out_p) - v(out_n)
let out_cm = (v(out_p) + v(out_n)) / 2
let sum_cm = (v(xint.sump) + v(xint.sumn)) / 2
let phase1 = v(p1)
let decision = v(bit)
set wr_singlescale
set wr_vecnames
wrdata {trace} u out_cm sum_cm phase1 decision
let deck_temp_c = v(temperature)[0]
echo "deck_temp_c = $&deck_temp_c"
.endc
.end
"""


def phase2_load(ib_ota, out_cm, sum_cm, sweep=False):
    """The ota with Ci and Cs in the phase-2 connection, held at the common modes of the cycles run."""
    integrator = INTEGRATOR.read_text()
    cs_w, cs_l = instance_size(integrator, "xcs_p")
    ci_w, ci_l = instance_size(integrator, "xci_p")
    shift = f"{sum_cm - out_cm:.6f}"
    drive = f"0.8 + 10 * ((v(out_p) + v(out_n)) / 2 - {out_cm:.6f})"
    if sweep:
        hold = f"""* The summing nodes sit half the swept difference off the held levels, so the loop
* holds u near minus the difference and the ota inputs apart by u over the gain. Each
* sweep starts at the held levels and runs out in the direction that polarity gives.
vdifference difference 0 dc 0
vpolarity polarity 0 dc 1
bshift_p sumn shift_p v = {shift} + v(polarity) * v(difference) / 2
bshift_n sump shift_n v = {shift} - v(polarity) * v(difference) / 2
lhold_p out_p shift_p 1e12
lhold_n out_n shift_n 1e12
bcommon common_drive 0 v = {drive}
lcommon common_drive cmfb 1e12
* Started from zero, the operating point of a degraded ota can run off to no solution (the
* pMOS cascodes on vss at -40 C), so the search starts from the held levels.
.nodeset v(out_p)={out_cm:.6f} v(out_n)={out_cm:.6f} v(sump)={sum_cm:.6f} v(sumn)={sum_cm:.6f} v(cmfb)=0.8"""
    else:
        hold = f"""bshift_p sumn shift_p v = {shift}
bshift_n sump shift_n v = {shift}
lhold_p out_p shift_p 1e12
lhold_n out_n shift_n 1e12
bcommon common_drive 0 v = {drive}
lcommon common_drive cmfb 1e12"""
    return f"""
vavdd avdd 0 {{vdd}}
ven en_h 0 {{vdd}}
venb enb_h 0 0
iib avdd ib {ib_ota:.6e}
vrefp vrefp 0 1.25
vrefn vrefn 0 0.25

* probes between the summing nodes and the ota inputs
vprobe_p sump ota_p dc 0 ac 0
vprobe_n sumn ota_n dc 0 ac 0
xota avdd 0 ib ota_p ota_n out_p out_n cmfb en_h enb_h ota

* phase 2: Ci from each output to the opposite summing node, Cs to a reference
vdrive_p out_p fb_p dc 0 ac 0
vdrive_n out_n fb_n dc 0 ac 0
xci_p sumn fb_p cap_cmim w={ci_w} l={ci_l}
xci_n sump fb_n cap_cmim w={ci_w} l={ci_l}
xcs_p sump vrefp cap_cmim w={cs_w} l={cs_l}
xcs_n sumn vrefn cap_cmim w={cs_w} l={cs_l}

* The capacitor charges have no dc level, so inductors far below 1 Hz hold the output and
* summing-node common modes of the block run.
{hold}
"""


def input_capacitance():
    return """alter vdrive_p ac=0
alter vdrive_n ac=0
alter vprobe_p ac=0.5
alter vprobe_n ac=-0.5
ac lin 1 1meg 1meg
let cp_ff = 1e15 * abs(imag(i(vprobe_p) / v(ota_p))) / (2 * pi * frequency)
echo "cp_ff = $&cp_ff"
"""


def gain_deck(header, netlist, temperature_c, ib_ota, out_cm, sum_cm):
    return preamble("model ota gain in phase 2", header, netlist, temperature_c) + phase2_load(
        ib_ota, out_cm, sum_cm) + """
.control
op
let deck_temp_c = v(temperature)
echo "deck_temp_c = $&deck_temp_c"
alter vdrive_p ac=0.5
alter vdrive_n ac=-0.5
ac lin 1 10 10
let gain = mag((v(out_p) - v(out_n)) / (v(ota_p) - v(ota_n)))
let ota_gain_db = db(gain)
echo "ota_gain = $&gain"
echo "ota_gain_db = $&ota_gain_db"
""" + input_capacitance() + """.endc
.end
"""


# Option lines for the gain sweep, tried in turn where its operating point stops: the kit's
# PSP103 can turn one Newton path into NaN, and another reltol or gmin takes another path.
SWEEP_OPTIONS = ("", ".option reltol=1e-3\n", ".option gmin=1e-12\n", ".nodeset v(ib)=0.9\n",
                 ".option reltol=1e-3\n.nodeset v(ib)=0.9\n")


def gain_sweep_deck(header, netlist, temperature_c, ib_ota, out_cm, sum_cm, options=""):
    return preamble("model ota gain from operating points", header, netlist, temperature_c) + options + phase2_load(
        ib_ota, out_cm, sum_cm, sweep=True) + f"""
.control
set wr_singlescale
set wr_vecnames
dc vdifference 0 {SWEEP_V:.6g} {2 * SWEEP_V / (SWEEP_POINTS - 1):.6g}
let input = v(ota_p) - v(ota_n)
let output = v(out_p) - v(out_n)
wrdata gain_sweep_up.txt input output
let deck_temp_c = v(temperature)[0]
echo "deck_temp_c = $&deck_temp_c"
alter vpolarity dc=-1
dc vdifference 0 {SWEEP_V:.6g} {2 * SWEEP_V / (SWEEP_POINTS - 1):.6g}
let input = v(ota_p) - v(ota_n)
let output = v(out_p) - v(out_n)
wrdata gain_sweep_down.txt input output
""" + input_capacitance() + """.endc
.end
"""


def sweep_traces(folder):
    """Both halves of the gain sweep as one trace, without the held point.

    The held point opens each half and is solved from scratch, and ngspice stops its search
    once a Newton step moves no node by more than reltol times its level, about 0.2 mV at
    reltol 1e-4. That can leave the ota input some 0.1 uV off, a tenth of the microvolt that
    it moves over the sweep at 86 dB. Each later point starts from its neighbour and settles
    far closer (1e-4 of the span in the run that showed it), so the fit takes those only.
    """
    up, down = (read_trace(Path(folder) / f"gain_sweep_{half}.txt", ["input", "output"], scale="v-sweep")
                for half in ("up", "down"))
    return {name: np.concatenate([down[name][:0:-1], up[name][1:]]) for name in ("input", "output")}


def gain_from_sweep(trace):
    """DC gain of the ota from the swept operating points, as the slope of output on input."""
    inputs, outputs = trace["input"], trace["output"]
    if len(inputs) != SWEEP_POINTS - 1:
        raise SweepError(f"{len(inputs)} operating points in the gain sweep, expected {SWEEP_POINTS - 1}")
    slope, intercept = np.polyfit(inputs, outputs, 1)
    residual = outputs - (slope * inputs + intercept)
    if not slope > 1:
        raise SweepError(f"gain sweep slope {slope:.4g}: the ota does not amplify")
    if np.max(np.abs(residual)) > 0.01 * np.ptp(outputs):
        raise SweepError("the gain sweep is not linear over its span")
    return float(slope)


def staircase(levels):
    """pwl points of a differential level that steps 500 ns before each comparator clock edge."""
    points = [(0, levels[0])]
    for k, level in enumerate(levels):
        edge = RAMP_START_S + k * CYCLE_S
        points += [(edge - 500e-9, points[-1][1]), (edge - 498e-9, level)]
    return points, RAMP_START_S + len(levels) * CYCLE_S


def coarse_plan():
    return staircase((np.arange(COARSE_LEVELS) - (COARSE_LEVELS - 1) / 2) * COARSE_STEP_V)


def ramp_plan(center=0.0):
    return staircase([center - RAMP_V + 2 * RAMP_V * (k if k <= RAMP_CYCLES else 2 * RAMP_CYCLES - k) / RAMP_CYCLES
                      for k in range(2 * RAMP_CYCLES + 1)])


def threshold_deck(header, netlist, temperature_c, out_cm, plan=None, trace="threshold.txt", max_step="20n"):
    points, stop = plan or ramp_plan()
    return preamble("model comparator threshold", header, netlist, temperature_c) + supplies() + f"""
* comparator clock at avdd levels, high through phase 1
vclock clock_source 0 pulse(0 {{vdd}} {RAMP_START_S:g} 2n 2n 470n {CYCLE_S:g})
rclock clock_source cmp 1k

* differential staircase about the integrator's output common mode, one level a cycle
vramp difference 0 pwl({pwl(points)})
eplus plus_source 0 vol='{out_cm:.6f} + v(difference) / 2'
eminus minus_source 0 vol='{out_cm:.6f} - v(difference) / 2'
rplus plus_source inp 1k
rminus minus_source inn 1k
* integrator outputs, estimate
cinp inp 0 200f
cinn inn 0 200f

xcmp avdd dvdd 0 inp inn cmp q qb bit comparator
* reference switch gates of the integrator and the logic input, estimates
cq q 0 40f
cqb qb 0 40f
cbit bit 0 20f

* the header's option set: the whole-circuit set took 80 times longer here
.save v(inp) v(inn) v(cmp) v(bit) v(q) v(temperature)
.control
tran 1n {stop:.9g} 0 {max_step}
let level = v(inp) - v(inn)
let clock = v(cmp)
let decision = v(bit)
let feedback = v(q)
set wr_singlescale
set wr_vecnames
wrdata {trace} level clock decision feedback
let deck_temp_c = v(temperature)[0]
echo "deck_temp_c = $&deck_temp_c"
.endc
.end
"""


# runs

def simulate(folder, name, text, expected_temperature, names=()):
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log, errors = folder / f"{name}.log", folder / f"{name}.err"
    with open(log, "w") as out, open(errors, "w") as err:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err)
    text = log.read_text(errors="replace")
    problems = ERROR.findall(text + errors.read_text(errors="replace"))
    if "Timestep too small" in errors.read_text(errors="replace") + text:
        raise TimestepError(f"ngspice stopped with a timestep error on {deck}; see {errors}")
    if CONVERGENCE.search(text + errors.read_text(errors="replace")):
        raise ConvergenceError(f"ngspice found no operating point on {deck}; see {errors}")
    if done.returncode != 0 or problems:
        raise ExtractionError(f"ngspice failed on {deck} (exit {done.returncode}); see {log}")
    values = read_values(text, ["deck_temp_c", *names])
    if abs(values["deck_temp_c"] - expected_temperature) > 1e-6:
        raise ExtractionError(f"{deck} ran at {values['deck_temp_c']} C, not {expected_temperature} C")
    return values


def cycle_figures(trace, t):
    """States before and after each measured step, and the decisions that the comparator took."""
    steps = SETTLE_STEPS + MEASURED_STEPS
    instants = FIRST_EDGE_S + np.arange(len(steps) + 1) * CYCLE_S + SAMPLE_S
    phase1 = sample(trace, "phase1", instants)
    if np.any(phase1 < 0.5 * trace["phase1"].max()):
        raise ExtractionError("phase 1 is not on at every sample instant")
    states = sample(trace, "u", instants)
    decisions = sample(trace, "decision", instants) > 0.5 * trace["decision"].max()
    clear = np.abs(states - t) > 0.02
    if np.any(decisions[clear] != (states[clear] >= t)):
        raise ExtractionError("the comparator's bit does not follow u >= t in the block run")
    first = len(SETTLE_STEPS)
    signs = [q for _, q in steps]
    # The right plates settle through their 75 kohm path to a few microvolts in phase 1, so
    # a step whose input lies far from the previous reference carries a few microvolts more.
    # Every hold follows a step with Q = b, so that this part is the same in each.
    holds = [k - first for k in range(first, len(steps)) if steps[k] == (1.0, 1) and signs[k - 1] == 0]
    before, after = states[first:-1], states[first + 1:]
    common = sample(trace, "out_cm", instants)
    return {
        "before": before,
        "after": after,
        "inputs": [x for x, _ in MEASURED_STEPS],
        "signs": signs[first:],
        "holds": holds,
        "common": common[first:-1],
        "out_cm": float(common[-1]),
        "sum_cm": float(sample(trace, "sum_cm", instants[-1:])[0]),
    }


def decisions(trace, count):
    """Staircase level and comparator bit at each of count clock edges."""
    swing = trace["clock"].max()
    edges = rising_crossings(trace["time"], trace["clock"], swing / 2)
    if len(edges) != count:
        raise ExtractionError(f"{len(edges)} comparator clock edges, expected {count}")
    levels = sample(trace, "level", edges - 10e-9)
    bits = sample(trace, "decision", edges + SAMPLE_S) > 0.5 * trace["decision"].max()
    feedback = sample(trace, "feedback", edges + SAMPLE_S) > 0.5 * trace["feedback"].max()
    if np.any(bits != feedback):
        raise ExtractionError("q and bit of the comparator disagree")
    return levels, bits.astype(int)


def ramp_figures(trace):
    return threshold_from_ramp(*decisions(trace, 2 * RAMP_CYCLES + 1))


def coarse_figures(trace):
    return coarse_crossing(*decisions(trace, COARSE_LEVELS))


def staircase_run(folder, name, header, netlist, temperature_c, expected, out_cm, plan):
    """Decisions on one staircase, repeated once with a 1 ns maximum step where the run stops."""
    for run, max_step in ((name, "20n"), (f"{name}_1ns", "1n")):
        try:
            simulate(folder, run, threshold_deck(header, netlist, temperature_c, out_cm, plan, f"{run}.txt", max_step),
                     expected)
            break
        except TimestepError:
            if max_step == "1n":
                raise
    return read_trace(Path(folder) / f"{run}.txt", ["level", "clock", "decision", "feedback"])


def threshold(folder, header, netlist, temperature_c, expected, out_cm):
    """t, the hysteresis and the coarse crossing, from the coarse and then the fine staircase."""
    crossing = coarse_figures(staircase_run(folder, "threshold_coarse", header, netlist, temperature_c, expected,
                                            out_cm, coarse_plan()))
    fine = staircase_run(folder, "threshold", header, netlist, temperature_c, expected, out_cm,
                         ramp_plan(fine_center(crossing)))
    return (*ramp_figures(fine), crossing)


def ota_gain(folder, header, netlist, temperature_c, expected, ib_ota, out_cm, sum_cm):
    """DC gain and input capacitance of the ota, and whether they come from the operating-point sweep.

    The small-signal run is taken where it finishes. Where it stops (timestep, no operating
    point), the gain is the slope of the swept operating points instead.
    """
    try:
        gain = simulate(folder, "gain", gain_deck(header, netlist, temperature_c, ib_ota, out_cm, sum_cm),
                        expected, ["ota_gain", "cp_ff"])
        return gain["ota_gain"], gain["cp_ff"] * 1e-15, False
    except ConvergenceError:
        pass
    # A sweep that gives no gain is refused like one that stops, and the next option line is tried.
    for attempt, options in enumerate(SWEEP_OPTIONS):
        name = "gain_sweep" + (f"_retry{attempt}" if attempt else "")
        deck = gain_sweep_deck(header, netlist, temperature_c, ib_ota, out_cm, sum_cm, options)
        try:
            values = simulate(folder, name, deck, expected, ["cp_ff"])
            return gain_from_sweep(sweep_traces(folder)), values["cp_ff"] * 1e-15, True
        except (ConvergenceError, SweepError):
            if attempt == len(SWEEP_OPTIONS) - 1:
                raise


def extract(folder, header, netlist, temperature_c=None):
    """Model parameters at the header's corner, at temperature_c or else the header's temperature.

    The decks and their output go to folder, so each temperature needs a folder of its own.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    expected = header_temperature(Path(header).read_text()) if temperature_c is None else float(temperature_c)

    bias = simulate(folder, "bias", bias_deck(header, netlist, temperature_c), expected,
                    ["ib_ota_ua", "ib_int_ua", "cs_ff", "ci_ff"])
    if not (0.5 < bias["ib_ota_ua"] < 10 and 0.5 < bias["ib_int_ua"] < 10):
        raise ExtractionError(f"bias generator off: {bias['ib_ota_ua']} and {bias['ib_int_ua']} uA")

    currents = bias["ib_ota_ua"] * 1e-6, bias["ib_int_ua"] * 1e-6
    # A NaN solution at a clock edge stops some runs with a timestep error, and which run
    # stops changes with the step sequence. Such a run is repeated once with the 1 ns
    # maximum step of the power-up bench, which costs about half as much again.
    try:
        simulate(folder, "cycles", cycle_deck(header, netlist, temperature_c, *currents), expected)
        name, max_step_ns = "cycles", 20
    except TimestepError:
        name, max_step_ns = "cycles_1ns", 1
        simulate(folder, name, cycle_deck(header, netlist, temperature_c, *currents, max_step="1n",
                                          trace=f"{name}.txt"), expected)
    cycles = read_trace(folder / f"{name}.txt", ["u", "out_cm", "sum_cm", "phase1", "decision"])
    out_cm = float(cycles["out_cm"][-1])

    t, hysteresis, crossing = threshold(folder, header, netlist, temperature_c, expected, out_cm)

    steps = cycle_figures(cycles, t)
    gain, cp, from_sweep = ota_gain(folder, header, netlist, temperature_c, expected, currents[0],
                                    steps["out_cm"], steps["sum_cm"])

    cs, ci = bias["cs_ff"] * 1e-15, bias["ci_ff"] * 1e-15
    p_gain, _ = leak_from_gain(gain, cs, ci, cp)
    holds = steps["holds"]
    p_decay = decay_from_holds(steps["before"][holds], steps["after"][holds], steps["common"][holds])
    p, from_decay = leak_choice(p_gain, p_decay)
    g, a, b = step_parameters(steps["before"], steps["after"], steps["inputs"], steps["signs"], p)
    return ModelParams(p=p, g=g, t=t, a=a, b=b, p_gain=p_gain, p_decay=p_decay, p_from_decay=from_decay,
                       temperature_c=expected, ota_gain_db=20 * math.log10(gain), gain_from_sweep=from_sweep,
                       cs_f=cs, ci_f=ci, cp_f=cp, hysteresis_v=hysteresis, coarse_crossing_v=crossing,
                       ib_ota_a=currents[0], max_step_ns=max_step_ns)


def report(params):
    return "\n".join([
        f"p = {params.p:.9f}",
        f"g = {params.g:.6f}",
        f"t = {params.t:.6e}",
        f"a = {params.a:.6f}",
        f"b = {params.b:.6f}",
        f"p_gain = {params.p_gain:.9f}",
        f"p_decay = {params.p_decay:.9f}",
        f"decay_ratio = {params.decay_ratio:.4g}",
        f"p_from_decay = {int(params.p_from_decay)}",
        f"ota_gain_db = {params.ota_gain_db:.3f}",
        f"ota_gain_from_sweep = {int(params.gain_from_sweep)}",
        f"cs_ff = {params.cs_f * 1e15:.2f}",
        f"ci_ff = {params.ci_f * 1e15:.2f}",
        f"cp_ff = {params.cp_f * 1e15:.2f}",
        f"hysteresis_mv = {params.hysteresis_v * 1e3:.4f}",
        f"coarse_crossing_mv = {round(params.coarse_crossing_v * 1e3, 1) + 0.0:.1f}",
        f"ib_ota_ua = {params.ib_ota_a * 1e6:.4f}",
        f"cycles_max_step_ns = {params.max_step_ns:g}",
        f"temperature_c = {params.temperature_c:g}",
    ])


def main():
    try:
        folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        raise SystemExit(f"{missing.args[0]} is not set; run through signoff")
    try:
        params = extract(folder, header, netlist)
    except ExtractionError as error:
        raise SystemExit(f"model extraction failed: {error}")
    print(report(params))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulation_cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    sys.exit(main())
