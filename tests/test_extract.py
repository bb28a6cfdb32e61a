import os
from pathlib import Path

import numpy as np
import pytest

from model import extract
from model.extract import ExtractionError
from tests.cases import model_cases as known

CASES = Path(__file__).parent / "cases"
CELLS = Path(__file__).parents[1] / "cells"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CYCLE_COLUMNS = ["u", "out_cm", "sum_cm", "phase1", "decision"]
RAMP_COLUMNS = ["level", "clock", "decision", "feedback"]

# a behavioural ota of known gain and input capacitance, with the pins of cells/ota.spice
# Its bias input takes the deck's current into a resistor, since a node set on a deck with a
# floating node stops ngspice.
IDEAL_OTA = """.subckt ota avdd vss ib inp inn outp outn cmfb en_h enb_h
rib ib vss 100k
cinp inp vss 100f
cinn inn vss 100f
eoutp outp vss vol='1.7 - (v(cmfb) - 0.8) + 12.5 * (v(inp) - v(inn))'
eoutn outn vss vol='1.7 - (v(cmfb) - 0.8) - 12.5 * (v(inp) - v(inn))'
.ends ota
"""


@pytest.fixture
def kit(tmp_path, monkeypatch):
    """The typical header of the model bench and the kit's compiled models, as signoff gives them."""
    models = KIT / "libs.tech" / "ngspice" / "models"
    osdi = KIT / "libs.tech" / "ngspice" / "osdi"
    home = tmp_path / "home"
    home.mkdir()
    (home / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {osdi / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")))
    monkeypatch.setenv("HOME", str(home))
    header = tmp_path / "header.spice"
    header.write_text("* typical\n" + "".join(f".lib {models / name} {section}\n" for name, section in (
        ("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
        ("cornerCAP.lib", "cap_typ"))) + ".option seed=1 method=gear reltol=1e-4\n.temp 27\n"
        ".param vdd=3.3\n.param vdd_logic=1.2\n")
    return header


def netlist(tmp_path, *texts):
    path = tmp_path / "cells.spice"
    path.write_text("\n".join(texts))
    return path


def cycles(name="model_cycles.txt"):
    return extract.cycle_figures(extract.read_trace(CASES / name, CYCLE_COLUMNS), known.T)


def ramp(name):
    return extract.ramp_figures(extract.read_trace(CASES / name, RAMP_COLUMNS))


# gain formula

def test_leak_from_gain_known_answer():
    p, g = extract.leak_from_gain(1e4, 250e-15, 1e-12, 150e-15)
    assert 1 - p == pytest.approx(0.25 / 10001.4, rel=1e-9)
    assert g == pytest.approx(2500 / 10001.4, rel=1e-9)


def test_leak_halves_with_twice_the_gain():
    low, _ = extract.leak_from_gain(1e4, 250e-15, 1e-12, 0.0)
    high, _ = extract.leak_from_gain(2e4, 250e-15, 1e-12, 0.0)
    assert (1 - low) / (1 - high) == pytest.approx(2, rel=1e-3)


@pytest.mark.parametrize("gain, cs, ci, cp", [(0.5, 250e-15, 1e-12, 0), (1e4, 0, 1e-12, 0), (1e4, 250e-15, 1e-12, -1e-15)])
def test_leak_from_gain_refuses_bad_values(gain, cs, ci, cp):
    with pytest.raises(ExtractionError):
        extract.leak_from_gain(gain, cs, ci, cp)


# block run

def test_decay_of_synthetic_run():
    steps = cycles()
    holds = steps["holds"]
    assert len(holds) == 3
    p_decay = extract.decay_from_holds(steps["before"][holds], steps["after"][holds], steps["common"][holds])
    assert 1 - p_decay == pytest.approx(1 - known.P, rel=1e-4)


def test_steps_of_synthetic_run():
    steps = cycles()
    g, a, b = extract.step_parameters(steps["before"], steps["after"], steps["inputs"], steps["signs"], known.P)
    assert g == pytest.approx(known.G, rel=1e-4)
    assert a == pytest.approx(known.A, abs=1e-4)
    assert b == pytest.approx(known.B, abs=1e-4)


def test_swapped_feedback_signs_fail():
    steps = cycles("model_cycles_swapped.txt")
    with pytest.raises(ExtractionError, match="swapped"):
        extract.step_parameters(steps["before"], steps["after"], steps["inputs"], steps["signs"], known.P)


def test_inverted_comparator_bit_fails():
    with pytest.raises(ExtractionError, match="bit"):
        cycles("model_cycles_bit_inverted.txt")


def test_decay_refuses_close_states():
    with pytest.raises(ExtractionError, match="span"):
        extract.decay_from_holds([0.5, 0.4, 0.5], [0.49, 0.39, 0.49], [1.6, 1.65, 1.7])


def test_decay_refuses_common_mode_along_the_state():
    before = np.array([0.5, -0.5, 0.5])
    with pytest.raises(ExtractionError, match="separate"):
        extract.decay_from_holds(before, before * 0.99, 1.7 + 0.01 * before)


def test_decay_check_both_ways():
    assert extract.check_decay(1 - 1e-5, 1 - 2e-5) == pytest.approx(0.5)
    assert extract.check_decay(1 - 2e-5, 1 - 1e-5) == pytest.approx(2.0)
    with pytest.raises(ExtractionError):
        extract.check_decay(1 - 1e-4, 1 - 4e-4)
    with pytest.raises(ExtractionError):
        extract.check_decay(1 - 4e-4, 1 - 1e-4)
    # leaks a few 1e-5 apart agree within the absolute tolerance
    assert extract.check_decay(1 - 1.7e-5, 1 - 5.5e-5) == pytest.approx(1.7 / 5.5)
    # a slight growth within the run's resolution is accepted, a clear one is not
    assert extract.check_decay(1 - 1e-5, 1 + 1.3e-6) < 0
    with pytest.raises(ExtractionError, match="no decay"):
        extract.check_decay(1 - 1e-5, 1 + 2e-4)


def test_resolved_decay_gives_p_whatever_the_gain():
    # a leak across Ci that the ota gain does not cause, 1000 times the formula's
    assert extract.leak_choice(1 - 1e-5, 0.99) == (0.99, True)
    assert extract.leak_choice(0.9, 0.99) == (0.99, True)
    assert extract.leak_choice(1 - 1e-5, 1 - 2 * extract.DECAY_RESOLVED) == (1 - 2 * extract.DECAY_RESOLVED, True)


def test_unresolved_decay_leaves_p_to_the_gain_and_checks_it():
    assert extract.leak_choice(1 - 1e-5, 1 - 2e-5) == (1 - 1e-5, False)
    with pytest.raises(ExtractionError, match="differ"):
        extract.leak_choice(1 - 5e-4, 1 - 5e-5)
    with pytest.raises(ExtractionError, match="no decay"):
        extract.leak_choice(1 - 1e-5, 1 + 2e-4)


def test_decay_without_integration_fails():
    with pytest.raises(ExtractionError, match="integrate"):
        extract.leak_choice(1 - 1e-5, -0.2)


# comparator ramp

def test_threshold_of_synthetic_ramp():
    t, hysteresis = ramp("model_ramp.txt")
    assert t == pytest.approx((0.75e-3 + 0.15e-3) / 2, abs=1e-9)
    assert hysteresis == pytest.approx(0.6e-3, abs=1e-9)


def test_inverted_comparator_fails():
    with pytest.raises(ExtractionError, match="polarity"):
        ramp("model_ramp_inverted.txt")


def test_threshold_outside_the_ramp_fails():
    with pytest.raises(ExtractionError, match="flips"):
        ramp("model_ramp_outside.txt")


def test_threshold_from_ramp_both_orders():
    levels = [-2, -1, 0, 1, 2, 1, 0, -1, -2]
    assert extract.threshold_from_ramp(levels, [0, 0, 0, 1, 1, 1, 0, 0, 0]) == pytest.approx((0.5, 0.0))
    assert extract.threshold_from_ramp(levels, [0, 0, 0, 1, 1, 1, 1, 0, 0]) == pytest.approx((0.0, 1.0))
    assert extract.threshold_from_ramp(levels, [0, 0, 1, 1, 1, 1, 0, 0, 0]) == pytest.approx((0.0, -1.0))


def test_noisy_ramp_fails():
    with pytest.raises(ExtractionError, match="flips"):
        extract.threshold_from_ramp([-2, -1, 0, 1, 2, 1, 0, -1, -2], [0, 1, 0, 1, 1, 1, 0, 0, 0])


def test_coarse_crossing_known_answer():
    _, levels = zip(*extract.coarse_plan()[0][2::2])
    levels = np.array(levels)
    assert len(levels) == extract.COARSE_LEVELS
    assert levels[0] == pytest.approx(-78e-3) and levels[-1] == pytest.approx(78e-3)
    for threshold in (-41e-3, 0.5e-3, 57e-3):
        bits = (levels >= threshold).astype(int)
        crossing = extract.coarse_crossing(levels, bits)
        assert abs(crossing - threshold) <= extract.COARSE_STEP_V / 2


def test_coarse_crossing_refusals():
    levels = np.arange(-4, 5) * 1e-3
    with pytest.raises(ExtractionError, match="0 flips.*above"):
        extract.coarse_crossing(levels, np.zeros(9, int))
    with pytest.raises(ExtractionError, match="0 flips.*below"):
        extract.coarse_crossing(levels, np.ones(9, int))
    with pytest.raises(ExtractionError, match="polarity"):
        extract.coarse_crossing(levels, (levels < 0).astype(int))
    with pytest.raises(ExtractionError, match="noisy"):
        extract.coarse_crossing(levels, [0, 0, 1, 0, 1, 1, 1, 1, 1])


def test_fine_staircase_about_zero_is_the_former_one():
    # a threshold within 2 mV of zero keeps the +-3 mV staircase of 0.3 mV steps
    center = extract.fine_center(extract.coarse_crossing([-6e-3, -2e-3, 2e-3, 6e-3], [0, 0, 1, 1]))
    points, stop = extract.ramp_plan(center)
    cycles = extract.RAMP_CYCLES
    former = [-3e-3 + 6e-3 * (k if k <= cycles else 2 * cycles - k) / cycles for k in range(2 * cycles + 1)]
    assert [level for _, level in points[2::2]] == former
    assert stop == pytest.approx(extract.RAMP_START_S + (2 * cycles + 1) * extract.CYCLE_S)


def test_fine_staircase_follows_the_crossing():
    center = extract.fine_center(-40e-3)
    assert center == pytest.approx(-39.9e-3)
    levels = [level for _, level in extract.ramp_plan(center)[0][2::2]]
    assert min(levels) == pytest.approx(center - extract.RAMP_V) and max(levels) == pytest.approx(center + extract.RAMP_V)


def test_offset_comparator_is_measured(tmp_path, kit):
    # 40 mV in series with the plus gate, far beyond the former +-3 mV staircase
    comparator = (CELLS / "comparator.spice").read_text()
    instance = "xm_inp drain_p inp tail"
    assert comparator.count(instance) == 1
    comparator = comparator.replace(instance, "voffset inp_shifted inp dc 40m\nxm_inp drain_p inp_shifted tail")
    t, hysteresis, crossing = extract.threshold(tmp_path, kit, netlist(tmp_path, comparator), None, 27.0, 1.7)
    assert crossing == pytest.approx(-40e-3, abs=2.1e-3)
    assert t == pytest.approx(-40e-3, abs=1e-3)
    assert 0 <= hysteresis < 1e-3


# ota gain

def sweep_trace(tmp_path, inputs, outputs):
    path = tmp_path / "gain_sweep.txt"
    path.write_text("v-sweep input output\n" + "".join(
        f"{k:.6e} {x:.9e} {y:.9e}\n" for k, (x, y) in enumerate(zip(inputs, outputs))))
    return extract.read_trace(path, ["input", "output"], scale="v-sweep")


def test_gain_from_sweep_known_answer(tmp_path):
    inputs = np.linspace(-8e-4, 8e-4, extract.SWEEP_POINTS - 1)
    assert extract.gain_from_sweep(sweep_trace(tmp_path, inputs, -3e-3 + 25 * inputs)) == pytest.approx(25)


@pytest.mark.parametrize("change", ["count", "bend", "sign"])
def test_gain_sweep_refusals(tmp_path, change):
    inputs = np.linspace(-8e-4, 8e-4, extract.SWEEP_POINTS - 1)
    outputs = 25 * inputs
    if change == "count":
        inputs, outputs = inputs[:-1], outputs[:-1]
    elif change == "bend":
        outputs = 25 * inputs * (1 - np.abs(inputs) / 8e-4)
    else:
        outputs = -outputs
    with pytest.raises(ExtractionError):
        extract.gain_from_sweep(sweep_trace(tmp_path, inputs, outputs))


def write_sweep_halves(folder, held_input, step_input, gain):
    """Both halves as the sweep deck writes them: the held point, then ten steps of 2 mV each way."""
    steps = np.arange(extract.SWEEP_POINTS // 2 + 1)
    for half, sign in (("up", -1), ("down", 1)):
        inputs = held_input + sign * step_input * steps
        outputs = gain * (inputs - held_input)
        (Path(folder) / f"gain_sweep_{half}.txt").write_text(" v-sweep input output\n" + "".join(
            f" {2e-3 * k:.10e} {x:.10e} {y:.10e}\n" for k, x, y in zip(steps, inputs, outputs)))


def shift_input(folder, half, row, shift):
    path = Path(folder) / f"gain_sweep_{half}.txt"
    rows = path.read_text().splitlines()
    level, value, output = rows[row].split()
    rows[row] = f" {level} {float(value) + shift:.10e} {output}"
    path.write_text("\n".join(rows) + "\n")


def test_sweep_fit_leaves_out_the_held_point(tmp_path):
    # the figures of a mismatch sample at 0 C: the input 71.7 uV off, 0.104 uV a step, gain about 19200
    write_sweep_halves(tmp_path, 71.7e-6, 0.1042e-6, 19200)
    trace = extract.sweep_traces(tmp_path)
    assert len(trace["input"]) == extract.SWEEP_POINTS - 1
    assert extract.gain_from_sweep(trace) == pytest.approx(19200, rel=1e-6)
    # the held point solved 0.06 uV off the line, as ngspice left it at reltol 1e-4
    for half in ("up", "down"):
        shift_input(tmp_path, half, 1, -0.06e-6)
    assert extract.gain_from_sweep(extract.sweep_traces(tmp_path)) == pytest.approx(19200, rel=1e-6)


@pytest.mark.parametrize("half", ["up", "down"])
def test_sweep_fit_refuses_an_unsettled_later_point(tmp_path, half):
    write_sweep_halves(tmp_path, 71.7e-6, 0.1042e-6, 19200)
    shift_input(tmp_path, half, 2, -0.06e-6)
    with pytest.raises(extract.SweepError, match="not linear"):
        extract.gain_from_sweep(extract.sweep_traces(tmp_path))


def test_gain_sweep_trace_needs_its_scale(tmp_path):
    path = tmp_path / "gain_sweep.txt"
    path.write_text("time input output\n" + "".join(f"{k} 0 0\n" for k in range(extract.SWEEP_POINTS)))
    with pytest.raises(ExtractionError, match="columns"):
        extract.read_trace(path, ["input", "output"], scale="v-sweep")


def test_low_gain_ota_both_methods(tmp_path, kit):
    cells = netlist(tmp_path, IDEAL_OTA)
    gain = extract.simulate(tmp_path, "gain", extract.gain_deck(kit, cells, None, 2e-6, 1.7, 1.88), 27.0,
                            ["ota_gain", "cp_ff"])
    assert gain["ota_gain"] == pytest.approx(25, rel=1e-3)
    assert gain["cp_ff"] == pytest.approx(100, rel=1e-3)
    sweep = extract.simulate(tmp_path, "gain_sweep", extract.gain_sweep_deck(kit, cells, None, 2e-6, 1.7, 1.88),
                             27.0, ["cp_ff"])
    assert extract.gain_from_sweep(extract.sweep_traces(tmp_path)) == pytest.approx(25, rel=1e-3)
    assert sweep["cp_ff"] == pytest.approx(100, rel=1e-3)


def test_stopped_gain_run_falls_back_to_the_sweep(tmp_path, kit, monkeypatch):
    simulate = extract.simulate

    def stopping(folder, name, *arguments, **options):
        if name == "gain":
            raise extract.TimestepError("ngspice stopped with a timestep error")
        return simulate(folder, name, *arguments, **options)

    monkeypatch.setattr(extract, "simulate", stopping)
    gain, cp, from_sweep = extract.ota_gain(tmp_path, kit, netlist(tmp_path, IDEAL_OTA), None, 27.0, 2e-6, 1.7, 1.88)
    assert from_sweep
    assert gain == pytest.approx(25, rel=1e-3)
    assert cp == pytest.approx(100e-15, rel=1e-3)


def test_stopped_sweep_is_repeated_with_the_next_option_set(tmp_path, kit, monkeypatch):
    simulate = extract.simulate
    names = []

    def stopping(folder, name, deck, *arguments, **options):
        names.append(name)
        if name in ("gain", "gain_sweep"):
            raise extract.TimestepError("ngspice stopped with a timestep error")
        assert extract.SWEEP_OPTIONS[1] in deck
        return simulate(folder, name, deck, *arguments, **options)

    monkeypatch.setattr(extract, "simulate", stopping)
    gain, cp, from_sweep = extract.ota_gain(tmp_path, kit, netlist(tmp_path, IDEAL_OTA), None, 27.0, 2e-6, 1.7, 1.88)
    assert names == ["gain", "gain_sweep", "gain_sweep_retry1"]
    assert from_sweep and gain == pytest.approx(25, rel=1e-3)


def test_sweep_stopping_with_every_option_set_fails(tmp_path, kit, monkeypatch):
    names = []

    def stopping(folder, name, *arguments, **options):
        names.append(name)
        raise extract.TimestepError(f"ngspice stopped on {name}")

    monkeypatch.setattr(extract, "simulate", stopping)
    last = len(extract.SWEEP_OPTIONS) - 1
    with pytest.raises(extract.TimestepError, match=f"stopped on gain_sweep_retry{last}"):
        extract.ota_gain(tmp_path, kit, netlist(tmp_path, IDEAL_OTA), None, 27.0, 2e-6, 1.7, 1.88)
    assert names == ["gain", "gain_sweep"] + [f"gain_sweep_retry{k}" for k in range(1, last + 1)]


def test_a_sweep_on_a_dead_operating_point_is_repeated(tmp_path, kit, monkeypatch):
    simulate = extract.simulate
    names = []

    def dead_first(folder, name, deck, *arguments, **options):
        names.append(name)
        if name == "gain":
            raise extract.TimestepError("ngspice stopped with a timestep error")
        values = simulate(folder, name, deck, *arguments, **options)
        if name == "gain_sweep":
            # the ota input held at one level whatever the sweep does
            for half in ("up", "down"):
                path = Path(folder) / f"gain_sweep_{half}.txt"
                rows = path.read_text().splitlines()
                fixed = [rows[0]] + [" ".join(row.split()[:1] + ["-1.5e-03"] + row.split()[2:]) for row in rows[1:]]
                path.write_text("\n".join(fixed) + "\n")
        return values

    monkeypatch.setattr(extract, "simulate", dead_first)
    gain, cp, from_sweep = extract.ota_gain(tmp_path, kit, netlist(tmp_path, IDEAL_OTA), None, 27.0, 2e-6, 1.7, 1.88)
    assert names == ["gain", "gain_sweep", "gain_sweep_retry1"]
    assert from_sweep and gain == pytest.approx(25, rel=1e-3)


def test_failed_gain_run_does_not_fall_back(tmp_path, kit, monkeypatch):
    def failing(folder, name, *arguments, **options):
        raise ExtractionError(f"ngspice failed on {name}")

    monkeypatch.setattr(extract, "simulate", failing)
    with pytest.raises(ExtractionError, match="failed on gain$"):
        extract.ota_gain(tmp_path, kit, netlist(tmp_path, IDEAL_OTA), None, 27.0, 2e-6, 1.7, 1.88)


def test_degraded_transistor_ota_is_measured(tmp_path, kit):
    # the pMOS cascodes as closed switches, about 46 dB in place of 88 dB
    ota = (CELLS / "ota.spice").read_text()
    for side in ("xm_pcasa outn", "xm_pcasb outp"):
        assert ota.count(f"{side} vbpc") == 1
        ota = ota.replace(f"{side} vbpc", f"{side} vss")
    cells = netlist(tmp_path, ota)
    gain = extract.simulate(tmp_path, "gain", extract.gain_deck(kit, cells, None, 2.05e-6, 1.709, 1.889), 27.0,
                            ["ota_gain"])
    extract.simulate(tmp_path, "gain_sweep", extract.gain_sweep_deck(kit, cells, None, 2.05e-6, 1.709, 1.889),
                     27.0, ["cp_ff"])
    swept = extract.gain_from_sweep(extract.sweep_traces(tmp_path))
    assert 100 < gain["ota_gain"] < 400
    assert swept == pytest.approx(gain["ota_gain"], rel=1e-3)


def test_report_names_both_leaks_and_their_sources():
    params = extract.ModelParams(p=0.978, g=0.244, t=0.0, a=0.82, b=-1.19, p_gain=0.99999, p_decay=0.978,
                                 p_from_decay=True, temperature_c=27.0, ota_gain_db=88.6, gain_from_sweep=False,
                                 cs_f=252e-15, ci_f=1003e-15, cp_f=153e-15, hysteresis_v=3e-4,
                                 coarse_crossing_v=-1e-19, ib_ota_a=2.05e-6, max_step_ns=20)
    values = extract.read_values(extract.report(params), ["p", "p_gain", "p_decay", "decay_ratio", "p_from_decay",
                                                          "ota_gain_from_sweep", "coarse_crossing_mv"])
    assert values["p"] == pytest.approx(0.978) and values["p_gain"] == pytest.approx(0.99999)
    assert values["decay_ratio"] == pytest.approx(1e-5 / 0.022, rel=1e-3)
    assert values["p_from_decay"] == 1 and values["ota_gain_from_sweep"] == 0
    assert "coarse_crossing_mv = 0.0" in extract.report(params)


# files

def test_missing_trace_fails():
    with pytest.raises(ExtractionError, match="missing"):
        extract.read_trace(CASES / "model_absent.txt", CYCLE_COLUMNS)


@pytest.mark.parametrize("change", ["nan", "row", "column", "order"])
def test_garbled_trace_fails(tmp_path, change):
    lines = (CASES / "model_cycles.txt").read_text().splitlines()
    if change == "nan":
        lines[20] = lines[20].replace(lines[20].split()[1], "nan", 1)
    elif change == "row":
        lines[20] = " ".join(lines[20].split()[:3])
    elif change == "column":
        lines[1] = lines[1].replace("decision", "bit")
    else:
        lines[20], lines[21] = lines[21], lines[20]
    path = tmp_path / "trace.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ExtractionError):
        extract.cycle_figures(extract.read_trace(path, CYCLE_COLUMNS), known.T)


def test_truncated_trace_fails(tmp_path):
    lines = (CASES / "model_cycles.txt").read_text().splitlines()
    path = tmp_path / "trace.txt"
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(ExtractionError, match="cover"):
        extract.cycle_figures(extract.read_trace(path, CYCLE_COLUMNS), known.T)


def test_read_values():
    text = "Circuit: model\nota_gain = 2.68619e+04\nota_gain_db = 88.5827\nnote = text\n"
    assert extract.read_values(text, ["ota_gain", "ota_gain_db"]) == {"ota_gain": 26861.9, "ota_gain_db": 88.5827}


@pytest.mark.parametrize("text", ["ota_gain = 2.7e+0x\n", "ota_gain = nan\n", "ota_gain = 1\nota_gain = 2\n", "gain = 1\n"])
def test_bad_values_fail(text):
    with pytest.raises(ExtractionError):
        extract.read_values(text, ["ota_gain"])


def test_log_errors_are_found():
    assert extract.ERROR.search("doAnalyses: TRAN:  Timestep too small; time = 4.5e-05")
    assert extract.ERROR.search("Error: no such vector u")
    assert not extract.ERROR.search("Note: Starting dynamic gmin stepping\nota_gain = 1\n")


# header and temperature

def test_header_temperature_is_the_last_one():
    assert extract.header_temperature(".lib x mos_tt\n.temp 27\n.param vdd=3.3\n.temp -40\n") == -40


def test_header_without_temperature_fails():
    with pytest.raises(ExtractionError):
        extract.header_temperature(".lib x mos_tt\n")


def test_temperature_override_follows_the_header():
    deck = extract.threshold_deck("/h.spice", "/n.spice", -40, 1.7).splitlines()
    header = deck.index('.include "/h.spice"')
    assert deck.index(".temp -40") == header + 1
    assert deck.index('.include "/n.spice"') > header + 1
    assert not any(line.startswith(".temp") for line in extract.threshold_deck("/h.spice", "/n.spice", None, 1.7).splitlines())


def test_cycle_plan_matches_the_steps():
    steps, tin_p, sign = extract.cycle_plan()
    levels = [level for _, level in tin_p[2::2]]
    assert levels == pytest.approx([extract.INPUT_COMMON_V + x / 2 for x, _ in steps])
    assert [level for _, level in sign[2::2]] == [q for _, q in steps]


def test_sample_in_phase_2_fails(monkeypatch):
    monkeypatch.setattr(extract, "SAMPLE_S", 700e-9)
    with pytest.raises(ExtractionError, match="phase 1"):
        cycles()


def test_command_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as exit_info:
        extract.main()
    assert exit_info.value.code not in (0, None)
