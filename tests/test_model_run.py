from dataclasses import dataclass

import numpy as np
import pytest

from spotsigma import decimate, model_run


@dataclass
class Params:
    p: float
    g: float
    t: float
    a: float
    b: float


IDEAL = Params(1.0, 0.25, 0.0, 1.0, -1.0)


@pytest.mark.parametrize("x", [-0.5, 0.25, 0.5])
def test_ideal_model_mean_follows_input(tmp_path, x):
    bits = model_run.convert(IDEAL, tmp_path, x_first=x, first_cycles=4096)
    assert decimate.plain_mean(bits) == pytest.approx(x, abs=2e-3)


def test_chopped_halves_change_sign(tmp_path):
    bits = model_run.convert(IDEAL, tmp_path, x_first=0.054, first_cycles=2048,
                             x_second=-0.054, second_cycles=2048)
    reading = decimate.chopped_reading(bits[:2048], bits[2048:])
    assert reading == pytest.approx(0.054, abs=1e-4)


def test_offset_of_references_moves_the_mean(tmp_path):
    shifted = Params(1.0, 0.25, 0.0, 1.02, -0.98)
    bits = model_run.convert(shifted, tmp_path, x_first=0.0, first_cycles=4096)
    # density (x - b)/(a - b) = 0.49, so the mean is -0.02
    assert decimate.plain_mean(bits) == pytest.approx(-0.02, abs=2e-3)


def test_initial_state_sets_the_first_bit(tmp_path):
    high = model_run.convert(IDEAL, tmp_path, x_first=0.0, first_cycles=2, u0=0.3)
    low = model_run.convert(IDEAL, tmp_path, x_first=0.0, first_cycles=2, u0=-0.3)
    assert list(high) == [1, 1] and list(low) == [0, 0]


def test_parse_refuses_short_and_garbled_output():
    good = "u0 = 0\nbit 0 1\nbit 1 0\nend\n"
    assert list(model_run.parse_bits(good, 2)) == [1, 0]
    with pytest.raises(model_run.ModelRunError):
        model_run.parse_bits("u0 = 0\nbit 0 1\nend\n", 2)
    with pytest.raises(model_run.ModelRunError):
        model_run.parse_bits("u0 = 0\nbit 0 1\nbit 1 x\nend\n", 2)
    with pytest.raises(model_run.ModelRunError):
        model_run.parse_bits("u0 = 0\nbit 1 1\nbit 0 0\nend\n", 2)
    with pytest.raises(model_run.ModelRunError):
        model_run.parse_bits("u0 = 0\nbit 0 1\nbit 1 0\n", 2)


def test_ramp_crosses_zero_halfway(tmp_path):
    bits = model_run.convert(IDEAL, tmp_path, x_first=-0.5, first_cycles=4001, x_step=1 / 4000)
    assert decimate.plain_mean(bits[:500]) == pytest.approx(-0.44, abs=0.02)
    assert decimate.plain_mean(bits[1750:2250]) == pytest.approx(0.0, abs=0.02)
    assert decimate.plain_mean(bits[3500:]) == pytest.approx(0.44, abs=0.02)


def test_spice_failure_lines():
    from spotsigma import spice

    assert not spice.FAILURE.search("Warning: singular matrix:  check node n.x1#GP")
    assert not spice.FAILURE.search("error_pct = -0.0007")
    assert spice.FAILURE.search("Error: no such vector udiff")
    assert spice.FAILURE.search("doAnalyses: TRAN:  Timestep too small; time = 1.2e-05")
    assert spice.FAILURE.search("ERROR: fatal error in ngspice, exit(1)")
