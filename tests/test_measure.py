# ---------------------------------------------------------------------------
# test_measure.py  known answers for the chop-period measurements
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from reapia import measure as m

CASES = Path(__file__).parent / "cases"
T = m.CHOP_PERIOD


def chopped(dc, amplitude, stop=20e-6, points_per_period=400):
    time = np.linspace(0, stop, int(stop / T * points_per_period) + 1)
    square = np.where((time % T) < T / 2, amplitude, -amplitude)
    return time, dc + square


# ---- averages ------------------------------------------------------------------

def test_whole_period_average_removes_the_chop_square():
    time, value = chopped(0.3, 1.0)
    assert m.window_average(time, value, 2e-6, 4) == pytest.approx(0.3, abs=2e-3)
    assert m.window_average(time, value, 2.25e-6, 4) == pytest.approx(0.3, abs=2e-3)


def test_half_period_window_is_not_an_average_of_whole_periods():
    time, value = chopped(0.3, 1.0)
    assert m.interval_average(time, value, 2e-6, 2.5e-6) == pytest.approx(1.3, abs=1e-2)


def test_ramp_average_has_the_midpoint_value():
    time = np.array([0.0, 10e-6])
    value = np.array([0.0, 2.0])
    assert m.window_average(time, value, 2e-6, 4) == pytest.approx(0.8)


def test_period_averages_count_whole_periods_only():
    time, value = chopped(0.5, 0.2)
    averages = m.period_averages(time, value, 1e-6, 5.5e-6)
    assert len(averages) == 4
    assert np.allclose(averages, 0.5, atol=2e-3)


def test_window_outside_the_data_fails():
    time, value = chopped(0.0, 1.0, stop=5e-6)
    with pytest.raises(m.MeasureError):
        m.window_average(time, value, 2e-6, 4)
    with pytest.raises(m.MeasureError):
        m.window_average(time, value, 1e-6, 0)


def test_peak_to_peak_of_a_triangle():
    time = np.linspace(0, 10e-6, 10001)
    phase = (time % T) / T
    triangle = 0.02 * (1 - 4 * np.abs(phase - 0.5)) + 0.4
    assert m.peak_to_peak(time, triangle, 1e-6, 4) == pytest.approx(0.04, rel=1e-3)


# ---- edges and settling ----------------------------------------------------------

def test_rising_and_falling_crossings_are_told_apart():
    time = np.array([0, 1, 2, 3, 4], dtype=float)
    value = np.array([0, 1, 0, 0, 1], dtype=float)
    assert m.first_crossing(time, value, 0.5, rising=True) == pytest.approx(0.5)
    assert m.first_crossing(time, value, 0.5, rising=False) == pytest.approx(1.5)
    with pytest.raises(m.MeasureError):
        m.first_crossing(time, np.zeros(5), 0.5)


def test_settle_time_of_an_exponential_matches_the_period_averages():
    tau, final, t_start = 1.5e-6, 0.48, 3e-6
    time = np.linspace(0, 60e-6, 240001)
    value = np.where(time < t_start, 0.0, final * (1 - np.exp(-(time - t_start) / tau)))
    # average of period k after t_start: final (1 - tau/T exp(-kT/tau) (1 - exp(-T/tau)))
    k = 0
    while tau / T * math.exp(-k * T / tau) * (1 - math.exp(-T / tau)) > 1e-3:
        k += 1
    settled = m.settle_time(time, value, t_start, final, 1e-3, 58e-6)
    assert settled == pytest.approx(k * T)
    assert 9e-6 < settled < 12e-6


def test_settle_time_fails_when_never_settled():
    time = np.linspace(0, 20e-6, 2001)
    value = time * 1e4
    with pytest.raises(m.MeasureError):
        m.settle_time(time, value, 0, 1.0, 1e-3, 19e-6)


# ---- figures ---------------------------------------------------------------------

def test_gain_error_sign_and_size():
    assert m.gain_error_db(0.99 * 32 * 0.015, 0.015, 32) == pytest.approx(20 * math.log10(0.99))
    assert m.gain_error_db(-1.02 * 0.3, -0.3, 1) == pytest.approx(20 * math.log10(1.02))
    assert m.gain_error_db(2 * 0.48, 0.015, 32) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(m.MeasureError):
        m.gain_error_db(-0.48, 0.015, 32)


def test_worst_keeps_sign_in_both_orders():
    assert m.worst([0.1, -0.2]) == -0.2
    assert m.worst([-0.2, 0.1]) == -0.2
    assert m.worst([0.25, -0.05]) == 0.25
    assert m.worst([-0.05, 0.25]) == 0.25
    with pytest.raises(m.MeasureError):
        m.worst([])


def test_nominal_gain_of_every_code():
    assert [m.nominal_gain(code) for code in range(8)] == [1, 2, 4, 8, 16, 32, 32, 32]
    with pytest.raises(m.MeasureError):
        m.nominal_gain(8)


# ---- table input -----------------------------------------------------------------

def test_garbled_and_missing_tables_fail(tmp_path):
    for name in ("garbled_table.txt", "short_row_table.txt"):
        with pytest.raises(m.MeasureError):
            m.read_table(CASES / name)
    with pytest.raises(m.MeasureError):
        m.read_table(tmp_path / "absent.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("time vod\n")
    with pytest.raises(m.MeasureError):
        m.read_table(empty)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("time vod\n0 1\n1e-6 1\n2e-6 1\n")
    table = m.read_table(path)
    assert table["vod"][1] == 1
    with pytest.raises(m.MeasureError):
        m.column(table, "vid")


# ---- logic pins and printed values ----------------------------------------------

def square_pulses(edges, stop=10e-6, step=10e-9):
    time = np.linspace(0, stop, int(round(stop / step)) + 1)
    level = np.zeros_like(time)
    for rise, fall in edges:
        level[(time >= rise) & (time < fall)] = 1.0
    return time, level


def test_pulses_give_both_edges_of_each_whole_pulse():
    time, level = square_pulses([(2e-6, 3e-6), (6e-6, 7e-6), (9.5e-6, 11e-6)])
    found = m.pulses(time, level)
    assert len(found) == 2
    assert found[0][0] == pytest.approx(2e-6, abs=10e-9)
    assert found[0][1] == pytest.approx(3e-6, abs=10e-9)
    assert found[1][0] == pytest.approx(6e-6, abs=10e-9)


def test_pulses_fail_on_a_glitch_or_a_high_start():
    time, level = square_pulses([(2e-6, 2.1e-6)])
    with pytest.raises(m.MeasureError, match="pulse of"):
        m.pulses(time, level)
    time, level = square_pulses([(0.0, 1e-6)])
    with pytest.raises(m.MeasureError, match="start"):
        m.pulses(time, level)


def test_steady_bit_reads_a_held_level_and_fails_on_a_change():
    time, level = square_pulses([(2e-6, 6e-6)])
    assert m.steady_bit(time, level, 3e-6, 5e-6) == 1
    assert m.steady_bit(time, level, 6.5e-6, 9e-6) == 0
    with pytest.raises(m.MeasureError):
        m.steady_bit(time, level, 5e-6, 7e-6)
    with pytest.raises(m.MeasureError):
        m.steady_bit(time, level, 8e-6, 11e-6)


def test_code_of_bits_least_significant_first():
    assert m.code_of_bits([1, 0, 0]) == 1
    assert m.code_of_bits([0, 1, 1]) == 6
    assert m.code_of_bits([1, 0, 1]) == 5


def test_read_values_drops_the_plot_prefix():
    values = m.read_values(CASES / "testmode_ladder.txt")
    assert values["string_total"] == 1.2
    assert values["string_step"] == pytest.approx(1.9005926851e-02)
    assert values["head_match"] == pytest.approx(6.3e-2)


def test_read_values_fails_on_garbled_missing_or_repeated(tmp_path):
    with pytest.raises(m.MeasureError, match=":2:"):
        m.read_values(CASES / "testmode_ladder_garbled.txt")
    with pytest.raises(m.MeasureError):
        m.read_values(tmp_path / "absent.txt")
    twice = tmp_path / "twice.txt"
    twice.write_text("tran1.a = 1\nconst.a = 2\n")
    with pytest.raises(m.MeasureError, match="twice"):
        m.read_values(twice)
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(m.MeasureError):
        m.read_values(empty)
    with pytest.raises(m.MeasureError):
        m.value({"a": 1.0}, "b")
