# ---------------------------------------------------------------------------
# amp.py  the transistors' gain from the model's short whole-amplifier run
# ---------------------------------------------------------------------------
"""benches/model_amp.sp: three whole periods at +full scale from 50 ns after
the first 1 MHz falling edge after the reset's end, then two at -full scale
from 0.2 us after the reversal (its kick over). The loop settles geometrically from near its
final output (the kicks): period averages y_k = y + A r^k. The +full-scale
periods give r and y (Aitken's extrapolation); the -full-scale ones give their
y along the same r (the same loop). The gain error of each polarity is its y
against 32 times its input's average; the figure is the worse of the two, sign
kept, as the gain bench's."""
from dataclasses import dataclass

import numpy as np

from reapia import measure as m

from . import spice

PERIOD = spice.PERIOD
NOMINAL = 32
KICK_CLEAR = 0.2e-6       # the -full-scale periods start this long after the reversal
FIRST_EDGE_CLEAR = 0.05e-6   # the +full-scale periods start this long after t_p0, after its edge
# the extrapolation may move a polarity's output by at most this share of it;
# more means the kick missed and the run is too short to trust
CORRECTION_LIMIT = 0.05


class AmpError(Exception):
    pass


def ratio_of(y):
    """The settling ratio of three successive period averages."""
    y = np.asarray(y, dtype=float)
    d1, d2 = y[1] - y[0], y[2] - y[1]
    if d1 == 0:
        raise AmpError("period averages do not move: no settling ratio")
    ratio = d2 / d1
    if not 0 < ratio < 1:
        raise AmpError(f"settling ratio {ratio:.4g} is not a decay")
    return float(ratio)


def extrapolate(y, ratio):
    """Final value of y_k = y + A r^k from its last two terms and r."""
    if not 0 < ratio < 1:
        raise AmpError(f"settling ratio {ratio:.4g} is not a decay")
    return float(y[-1] + (y[-1] - y[-2]) * ratio / (1 - ratio))


@dataclass
class AmpGain:
    error_db: float           # worse polarity, sign kept
    errors_db: tuple          # (+full scale, -full scale)
    finals: tuple             # extrapolated outputs, V
    ratio: float              # per-period settling ratio
    corrections: tuple        # extrapolated minus last period average, V
    t_done: float


def gain_from(periods_plus, periods_minus, vin_plus, vin_minus):
    ratio = ratio_of(periods_plus)
    finals = (extrapolate(periods_plus, ratio), extrapolate(periods_minus, ratio))
    corrections = (finals[0] - periods_plus[-1], finals[1] - periods_minus[-1])
    for final, correction in zip(finals, corrections):
        if abs(correction) > CORRECTION_LIMIT * abs(final):
            raise AmpError(f"extrapolation moves the output by {correction:.4g} V of {final:.4g} V")
    errors = []
    for final, vin, sign in zip(finals, (vin_plus, vin_minus), (1, -1)):
        if not sign * vin > 0 or not sign * final > 0:
            raise AmpError(f"input {vin:.4g} V or output {final:.4g} V has the wrong sign")
        errors.append(m.gain_error_db(final, vin, NOMINAL))
    return AmpGain(error_db=m.worst(errors), errors_db=tuple(errors), finals=finals, ratio=ratio,
                   corrections=corrections, t_done=float("nan"))


def read(folder, log_text):
    values = spice.echoed(log_text, ["t_done", "t_p0", "t_flip"])
    table = spice.table(folder, "amp.txt")
    time, vod, vid = table["time"], table["vod"], table["vid"]
    t_plus, t_minus = values["t_p0"] + FIRST_EDGE_CLEAR, values["t_flip"] + KICK_CLEAR
    if values["t_flip"] < t_plus + 3 * PERIOD:
        raise AmpError("reversal inside the +full-scale periods")
    if t_minus + 2 * PERIOD > time[-1]:
        raise AmpError("run ends before its last period")
    plus = [m.window_average(time, vod, t_plus + k * PERIOD, 1) for k in range(3)]
    minus = [m.window_average(time, vod, t_minus + k * PERIOD, 1) for k in range(2)]
    result = gain_from(plus, minus, m.window_average(time, vid, t_plus, 3),
                       m.window_average(time, vid, t_minus, 2))
    result.t_done = values["t_done"]
    return result
