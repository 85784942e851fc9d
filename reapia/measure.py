# ---------------------------------------------------------------------------
# measure.py  chop-period measurements on ngspice tables
# ---------------------------------------------------------------------------
import math

import numpy as np

CHOP_PERIOD = 1e-6


class MeasureError(Exception):
    pass


# ---- table input ----------------------------------------------------------

def read_table(path, scale="time"):
    """Read a wrdata table written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0]
    if names[0] != scale:
        raise MeasureError(f"{path}: first column is {names[0]!r}, not {scale}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: {scale} runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"column {name!r} missing (have {', '.join(table)})")
    return table[name]


# ---- averages ---------------------------------------------------------------

def interval_average(time, value, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    if not stop > start:
        raise MeasureError(f"empty interval {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"interval {start:.3e} to {stop:.3e} outside the data "
                           f"{time[0]:.3e} to {time[-1]:.3e}")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    area = np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2
    return float(area / (stop - start))


def window_average(time, value, start, periods, period=CHOP_PERIOD):
    """Average over a whole number of chop periods from start."""
    if periods < 1 or int(periods) != periods:
        raise MeasureError(f"window of {periods} periods")
    return interval_average(time, value, start, start + periods * period)


def period_averages(time, value, start, stop, period=CHOP_PERIOD):
    """Averages of each whole chop period from start up to stop."""
    count = int(math.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise MeasureError("no whole period in range")
    return np.array([interval_average(time, value, start + k * period, start + (k + 1) * period)
                     for k in range(count)])


def peak_to_peak(time, value, start, periods, period=CHOP_PERIOD):
    stop = start + periods * period
    if start < time[0] or stop > time[-1]:
        raise MeasureError("ripple window outside the data")
    inside = (time >= start) & (time <= stop)
    samples = np.concatenate((value[inside], np.interp([start, stop], time, value)))
    return float(samples.max() - samples.min())


# ---- edges and settling -----------------------------------------------------

def first_crossing(time, value, level, rising=True):
    """First time the waveform crosses level in the given direction."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(index) == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level}")
    k = index[0]
    fraction = (level - value[k]) / (value[k + 1] - value[k])
    return float(time[k] + fraction * (time[k + 1] - time[k]))


def settle_time(time, value, t_start, final, tolerance, stop, period=CHOP_PERIOD):
    """Time from t_start to the start of the first chop period whose average,
    and that of every later period up to stop, lies within tolerance x |final|."""
    if final == 0:
        raise MeasureError("settling to zero has no relative band")
    averages = period_averages(time, value, t_start, stop, period)
    inside = np.abs(averages - final) <= tolerance * abs(final)
    if not inside[-1]:
        raise MeasureError("not settled by the end of the record")
    outside = np.nonzero(~inside)[0]
    first = 0 if len(outside) == 0 else outside[-1] + 1
    return first * period


# ---- figures ----------------------------------------------------------------

def gain_error_db(output, source, gain):
    """Gain error of an average output against gain x the average input."""
    if gain <= 0:
        raise MeasureError(f"nominal gain {gain}")
    ratio = output / (gain * source)
    if not ratio > 0:
        raise MeasureError(f"output {output:.4g} V against input {source:.4g} V has the wrong sign")
    return 20 * math.log10(ratio)


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick from")
    return max(values, key=abs)


def nominal_gain(code):
    code = round(code)
    if not 0 <= code <= 7:
        raise MeasureError(f"gain code {code}")
    return 2 ** min(code, 5)
