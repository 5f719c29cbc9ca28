import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import sense_amp


def test_t1_known_answer():
    # 40 fF from 0.9 V down to 0.2 V on 0.5 mA is 56 ps
    assert sense_amp.t1(40e-15, 0.9, 0.2, 0.5e-3) == pytest.approx(56e-12, rel=1e-9)


def test_t1_scales_with_each_term():
    base = sense_amp.t1(40e-15, 0.9, 0.2, 0.5e-3)
    assert sense_amp.t1(80e-15, 0.9, 0.2, 0.5e-3) == pytest.approx(2 * base)
    assert sense_amp.t1(40e-15, 0.9, 0.2, 1.0e-3) == pytest.approx(base / 2)
    assert sense_amp.t1(40e-15, 1.6, 0.2, 0.5e-3) == pytest.approx(2 * base)


@pytest.mark.parametrize("arguments", [
    ("40f", 0.9, 0.2, 0.5e-3),
    (None, 0.9, 0.2, 0.5e-3),
    (40e-15, 0.9, 0.2, True),
    (40e-15, math.nan, 0.2, 0.5e-3),
    (40e-15, 0.9, 0.2, math.inf),
])
def test_t1_rejects_garbled_input(arguments):
    with pytest.raises((TypeError, ValueError)):
        sense_amp.t1(*arguments)


@pytest.mark.parametrize("arguments", [
    (0.0, 0.9, 0.2, 0.5e-3),
    (-40e-15, 0.9, 0.2, 0.5e-3),
    (40e-15, 0.9, 0.2, 0.0),
    (40e-15, 0.2, 0.9, 0.5e-3),
    (40e-15, 0.5, 0.5, 0.5e-3),
])
def test_t1_rejects_impossible_input(arguments):
    with pytest.raises(ValueError):
        sense_amp.t1(*arguments)


def test_t1_rejects_missing_input():
    with pytest.raises(TypeError):
        sense_amp.t1(40e-15, 0.9, 0.2)


# m13 at half and twice its width spans the tail current sweep
@pytest.mark.parametrize("corner", ["tt", "ff"])
@pytest.mark.parametrize("reset_ns", [4.0, 320.0])
@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_t1_against_transient(corner, reset_ns, scale):
    width = sense_amp.DEVICES["M13"][5] * scale
    result = sense_amp.latch_first_term(corner, reset_ns, width)
    assert result["t_measured"] > 0
    assert result["t1"] == pytest.approx(result["t_measured"], rel=0.35)
