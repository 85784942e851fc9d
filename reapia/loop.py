# ---------------------------------------------------------------------------
# loop.py  loop gain and phase margin from an injection run
# ---------------------------------------------------------------------------
import numpy as np

from .measure import MeasureError


def tian_loop_gain(v_voltage_run, i_voltage_run, v_current_run, i_current_run):
    """Loop gain from the two runs of the voltage and current injection method.

    The break holds a series source V x y (positive node x on the loaded side,
    y on the driving side) and a shunt current source pushing into x. The first
    run drives V, the second the current source; each gives v(x) and ngspice's
    i(V), the current from x through V to y."""
    a, b = v_voltage_run, i_voltage_run
    c, d = v_current_run, i_current_run
    determinant = 2 * (b * c - a * d) + a + d
    return -1 / (1 - 1 / determinant)


def phase_margin(frequency, loop_gain):
    """Phase margin at the first unity-gain crossing of a complex loop gain."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if len(frequency) < 2 or len(frequency) != len(loop_gain):
        raise MeasureError("loop gain needs matching frequency and gain vectors")
    if not np.all(np.isfinite(loop_gain)):
        raise MeasureError("loop gain not finite")
    magnitude_db = 20 * np.log10(np.abs(loop_gain))
    # a bench-only dc path at the floating inputs can hold the loop gain below
    # unity at the lowest frequencies; the crossover is the first fall through
    # unity after the loop gain has risen above it
    above = np.nonzero(magnitude_db > 0)[0]
    if len(above) == 0:
        raise MeasureError("loop gain never exceeds unity")
    below = np.nonzero(magnitude_db[above[0]:] <= 0)[0] + above[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls to unity")
    k = below[0]
    log_f = np.log10(frequency[k - 1:k + 1])
    fraction = magnitude_db[k - 1] / (magnitude_db[k - 1] - magnitude_db[k])
    crossover = 10 ** (log_f[0] + fraction * (log_f[1] - log_f[0]))
    phase = np.unwrap(np.angle(loop_gain))
    phase_at = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    # negative feedback: the loop gain starts near 0 degrees and loses phase
    margin = 180 + np.degrees(phase_at - 2 * np.pi * np.round(phase[0] / (2 * np.pi)))
    return float(margin), float(crossover)
