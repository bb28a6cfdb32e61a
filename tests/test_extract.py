from pathlib import Path

import numpy as np
import pytest

from model import extract
from model.extract import ExtractionError
from tests.cases import model_cases as known

CASES = Path(__file__).parent / "cases"
CYCLE_COLUMNS = ["u", "out_cm", "sum_cm", "phase1", "decision"]
RAMP_COLUMNS = ["level", "clock", "decision", "feedback"]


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
