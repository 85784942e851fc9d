# ---------------------------------------------------------------------------
# test_loop.py  known answers for loop gain and phase margin
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from reapia import loop
from reapia.measure import MeasureError


def test_injection_runs_give_the_return_ratio():
    # amplifier -A from x to a Thevenin source Zo at y, load Zl at x
    gain, load, source = 50 + 20j, 3 - 1j, 0.7 + 0.2j
    denominator = 1 + gain + source / load
    v1 = 1 / denominator
    i1 = -v1 / load
    v2 = source / denominator
    i2 = -(v2 / load - 1)
    expected = gain * load / (load + source)
    assert loop.tian_loop_gain(v1, i1, v2, i2) == pytest.approx(expected)
    assert abs(loop.tian_loop_gain(v1, -i1, v2, -i2) - expected) > 1


def integrator_with_pole(margin_deg):
    crossover = 2 * math.pi * 1e6
    pole = crossover / math.tan(math.radians(90 - margin_deg))
    k = crossover * math.sqrt(1 + (crossover / pole) ** 2)
    frequency = np.logspace(3, 9, 601)
    s = 2j * math.pi * frequency
    return frequency, k / (s * (1 + s / pole))


@pytest.mark.parametrize("margin", [45.0, 60.0, 75.0])
def test_phase_margin_of_an_integrator_with_a_pole(margin):
    frequency, loop_gain = integrator_with_pole(margin)
    found, crossover = loop.phase_margin(frequency, loop_gain)
    assert found == pytest.approx(margin, abs=0.3)
    assert crossover == pytest.approx(1e6, rel=0.02)


def test_single_pole_loop_has_ninety_degrees_or_more():
    frequency = np.logspace(2, 9, 701)
    loop_gain = 1e4 / (1 + 1j * frequency / 1e3)
    found, crossover = loop.phase_margin(frequency, loop_gain)
    assert found == pytest.approx(90.0, abs=0.5)
    assert crossover == pytest.approx(1e7, rel=0.02)


def test_positive_feedback_sign_is_not_a_good_margin():
    frequency, loop_gain = integrator_with_pole(60.0)
    found, _ = loop.phase_margin(frequency, -loop_gain)
    assert abs(found - 60.0) > 100


def test_loop_that_never_crosses_fails():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(MeasureError):
        loop.phase_margin(frequency, np.full(31, 10.0 + 0j))
    with pytest.raises(MeasureError):
        loop.phase_margin(frequency, np.full(31, 0.1 + 0j))


def test_loop_held_below_unity_at_low_frequency_by_a_dc_path():
    frequency, loop_gain = integrator_with_pole(60.0)
    s = 2j * math.pi * frequency
    leak = 2 * math.pi * 3e3
    found, crossover = loop.phase_margin(frequency, loop_gain * s / (s + leak))
    assert found == pytest.approx(60.0 + math.degrees(math.atan(3e3 / 1e6)), abs=0.5)
    assert crossover == pytest.approx(1e6, rel=0.02)
