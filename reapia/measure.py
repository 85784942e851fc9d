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


def read_values(path):
    """Read 'name = number' lines, as ngspice's print writes them into a file.
    A plot prefix (tran1.name) is dropped."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    values = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split("=")
        if len(fields) != 2 or not fields[0].strip():
            raise MeasureError(f"{path}:{number}: not a 'name = number' line")
        name = fields[0].strip().split(".")[-1]
        try:
            value = float(fields[1])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: value not finite")
        if name in values:
            raise MeasureError(f"{path}:{number}: {name} given twice")
        values[name] = value
    if not values:
        raise MeasureError(f"{path}: no values")
    return values


def value(values, name):
    if name not in values:
        raise MeasureError(f"value {name!r} missing (have {', '.join(values)})")
    return values[name]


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

def crossings(time, value, level):
    """Every crossing of level, in order: its times, each interpolated between
    the samples on either side, and whether each is rising."""
    above = value > level
    k = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - value[k]) / (value[k + 1] - value[k])
    return time[k] + fraction * (time[k + 1] - time[k]), above[k + 1]


def first_crossing(time, value, level, rising=True):
    """First time the waveform crosses level in the given direction."""
    times, up = crossings(time, value, level)
    times = times[up == rising]
    if len(times) == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level}")
    return float(times[0])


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


# ---- logic pins ---------------------------------------------------------------

def pulses(time, level, threshold=0.5, least_width=CHOP_PERIOD / 2):
    """(rise, fall) of each whole high pulse of a logic level (a fraction of the
    supply). A pulse still high at the end of the record is not counted; one
    narrower than least_width is a glitch and fails."""
    if level[0] > threshold:
        raise MeasureError("logic level high at the start of the record")
    edges = [float(t) for t in crossings(time, level, threshold)[0]]
    result = list(zip(edges[0::2], edges[1::2]))
    for rise, fall in result:
        if fall - rise < least_width:
            raise MeasureError(f"pulse of {(fall - rise) * 1e9:.1f} ns at {rise:.4e} s")
    return result


def steady_bit(time, level, start, stop, threshold=0.5, name="logic level"):
    """The logic value held over [start, stop]; fails if it changes there."""
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"interval {start:.3e} to {stop:.3e} outside the data")
    inside = (time > start) & (time < stop)
    samples = np.concatenate((np.interp([start, stop], time, level), level[inside]))
    high = samples > threshold
    if high.all():
        return 1
    if not high.any():
        return 0
    raise MeasureError(f"{name} changes between {start:.4e} and {stop:.4e} s")


def code_of_bits(bits):
    """Gain code from pin values, least significant first."""
    return sum(bit << index for index, bit in enumerate(bits))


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


def ladder_step_3sigma_db(total, step, neighbour, units, width, length, trial,
                          body_extra, body_match, head_match):
    """Error of a ladder's one-unit step at 3 sigma of the unit's matching, in dB.

    From an operating point of a string of units whose step unit is longer by
    trial (um): that unit's change against a neighbour gives the body's share of
    the unit (the body is length + body_extra long), which weights the kit's
    body (per sqrt(w l)) and head (per sqrt(w)) matching. With the other units'
    spread, the step's sigma is sqrt((units - 1) / units) of the unit's."""
    if not total > 0 or not neighbour > 0 or not trial > 0:
        raise MeasureError("string voltages and trial length must be positive")
    unit_change = step / neighbour - 1
    if not unit_change > 0:
        raise MeasureError(f"the longer unit drops no more than its neighbour ({unit_change:.3g})")
    body_share = unit_change / trial * (length + body_extra)
    if not 0 < body_share <= 1:
        raise MeasureError(f"body share {body_share:.3f} of the unit")
    sigma = math.sqrt((body_match * body_share) ** 2 / (width * length)
                      + (head_match * (1 - body_share)) ** 2 / width)
    step_error = units * step / total - 1
    scale = 3 * sigma * math.sqrt(units / (units - 1)) / unit_change
    return 20 * math.log10(1 + step_error * scale), sigma, 1 - body_share
