# ---------------------------------------------------------------------------
# edges.py  what the edge deck and the bias deck read
# ---------------------------------------------------------------------------
"""benches/model_capnet.sp, model_core.sp and model_bias.sp: the chop edges'
charges (CH2's recharge of the outputs, the vg step that CH1 and CH2 make, the
core's charge in answer to it), the reset's count, and the bias block's start."""
import math
from dataclasses import dataclass

import numpy as np

from reapia import measure as m

from . import spice

PERIOD = spice.PERIOD
BGOOD_SOURCE = 0.125e-6      # model_capnet.sp's bias-good source rises here


class EdgeError(Exception):
    pass


def crossing(time, value, level, rising=True, after=-math.inf):
    above = value > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    index = index[time[index + 1] > after]
    if len(index) == 0:
        raise EdgeError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:.4g}")
    k = index[0]
    return float(time[k] + (level - value[k]) / (value[k + 1] - value[k]) * (time[k + 1] - time[k]))


def any_crossing(time, value, level, after=-math.inf):
    """The first crossing of level, either way, after a time."""
    found = []
    for rising in (True, False):
        try:
            found.append(crossing(time, value, level, rising=rising, after=after))
        except EdgeError:
            pass
    if not found:
        raise EdgeError(f"no crossing of {level:g} after {after:.4g}")
    return min(found)


def value_at(time, value, t):
    return float(np.interp(t, time, value))


@dataclass
class CapnetEdges:
    """The capnet's edges at full scale (Vo = 0.6 V, Vin = Vo / 32), its ports held."""
    q_recharge: float         # charge CH2 draws from each output at each edge, C
    t_feedback: float         # after the clock edge, the feedback plates' step half made, s
    t_input: float            # after the clock edge, CH1's plates' step half made, s
    vd_mean: float            # vg's difference over the period (the reset's charge), V
    count: int                # rising clock edges from the synchroniser's falling edge to done
    logic_delay: float        # done after that rising edge, s
    t_done: float
    window: tuple             # the period read, s
    edges: tuple              # its two clock edges, s
    time: np.ndarray          # the period's samples, for the core deck
    vd: np.ndarray            # vg's difference less its period average, V
    phi1: np.ndarray
    phi2: np.ndarray


def read_capnet(folder, log_text, t_bgood=BGOOD_SOURCE):
    values = spice.echoed(log_text, ["t_done", "t_p0"])
    table = spice.table(folder, "capnet.txt")
    time = table["time"]
    t_p0, t_done = values["t_p0"], values["t_done"]
    start, stop = t_p0 + PERIOD / 4, t_p0 + 5 * PERIOD / 4
    if time[-1] < stop:
        raise EdgeError("capnet run ends before its period")
    clk = table["v(clk)"]
    half = np.max(clk) / 2
    t_rise = crossing(time, clk, half, rising=True, after=start)
    t_fall = crossing(time, clk, half, rising=False, after=t_rise)

    # CH2's recharge: the output charge over the whole period, each side, per edge
    qout = table["qout"]
    q_recharge = -(value_at(time, qout, stop) - value_at(time, qout, start)) / 4
    if not q_recharge > 0:
        raise EdgeError(f"CH2 draws no charge from the outputs ({q_recharge:.3g} C)")

    # the vg step: when each plate pair makes half its step after each edge
    fd, xd, vd = table["fd"], table["xd"], table["vd"]
    feedback, inputs = [], []
    for edge in (t_rise, t_fall):
        window = (time > edge) & (time < edge + 200e-9)
        feedback.append(half_step(time[window], fd[window]) - edge)
        inputs.append(half_step(time[window], xd[window]) - edge)
    vd_mean = m.interval_average(time, vd, start, stop)

    # the reset's count: the synchroniser's falling edge after bias-good, then
    # rising edges up to done
    t_sync = crossing(time, clk, half, rising=False, after=t_bgood)
    rises, after = [], t_sync
    while True:
        try:
            t = crossing(time, clk, half, rising=True, after=after)
        except EdgeError:
            break
        if t > t_done:
            break
        rises.append(t)
        after = t + 1e-9
    if not rises:
        raise EdgeError("no clock edge between bias-good and done")

    keep = (time >= start) & (time <= stop)
    return CapnetEdges(
        q_recharge=q_recharge, t_feedback=float(np.mean(feedback)), t_input=float(np.mean(inputs)),
        vd_mean=vd_mean, count=len(rises), logic_delay=t_done - rises[-1], t_done=t_done,
        window=(start, stop), edges=(t_rise, t_fall), time=time[keep],
        vd=vd[keep] - vd_mean,
        phi1=table["v(phi1)"][keep], phi2=table["v(phi2)"][keep])


def pwl(time, value, lead):
    """PWL points of a sampled waveform, shifted to start at lead."""
    shifted = time - time[0] + lead
    points = [(0.0, value[0])] + list(zip(shifted, value))
    return " ".join(f"{spice.spice_time(t)} {v:.9g}" for t, v in points)


EDGE_SPAN = 80e-9          # the span about each edge replayed to the core deck
PWL_TOLERANCE = {"phi": 5e-3, "vd": 2e-5}     # V, the largest error of a replayed waveform


def decimate(time, value, tolerance):
    """Indices of the samples to keep so that straight lines between them stay
    within tolerance of every sample (each PWL point is a solver breakpoint)."""
    keep = [0]
    anchor = 0
    for k in range(2, len(time)):
        span = slice(anchor + 1, k)
        line = value[anchor] + (value[k] - value[anchor]) * (time[span] - time[anchor]) / (time[k] - time[anchor])
        if np.any(np.abs(value[span] - line) > tolerance):
            keep.append(k - 1)
            anchor = k - 1
    keep.append(len(time) - 1)
    return np.array(sorted(set(keep)))


def core_fields(capnet, lead=50e-9):
    """The core deck's PWL fields from the capnet's period: phi1, phi2 and vg's
    difference less its period average. Only the samples within EDGE_SPAN
    of an edge are kept (each PWL point is a solver breakpoint); the waveforms
    are flat between."""
    time = capnet.time
    span = np.zeros(len(time), dtype=bool)
    span[[0, -1]] = True
    for edge in capnet.edges:
        span |= (time > edge - 10e-9) & (time < edge + EDGE_SPAN)
    t = time[span]
    waves = {"PHI1": (capnet.phi1[span], "phi"), "PHI2": (capnet.phi2[span], "phi"),
             "STEP": (capnet.vd[span], "vd")}
    keep = set()
    for wave, kind in waves.values():
        keep.update(decimate(t, wave, PWL_TOLERANCE[kind]).tolist())
    keep = np.array(sorted(keep))
    return {"PHI1": pwl(t[keep], waves["PHI1"][0][keep], lead),
            "PHI2": pwl(t[keep], waves["PHI2"][0][keep], lead),
            "STEP": pwl(t[keep], waves["STEP"][0][keep], lead),
            "TEND": spice.spice_time(time[-1] - time[0] + lead + 5e-9)}


@dataclass
class CoreEdges:
    i_full: float             # period-average output current at +full scale, the part that follows
                              # the signal (half the two cores' difference), A; a loss is negative
    i_zero: float             # the part that does not (their mean): the chopped core's offset current, A
    duty_error: float         # CH3's phase latch: 2 d - 1 over the period
    t_latch: float            # the latch's flip after each clock edge of the capnet, mean, s


def read_core(folder, capnet, lead=50e-9):
    """The two cores' output currents over the period: the mirror images at +full
    scale (with the vg step) and at -full scale (the step reversed). Half their
    difference is what follows the signal, their mean the chopped core's offset."""
    table = spice.table(folder, "core.txt")
    time = table["time"]
    start = lead
    stop = lead + capnet.time[-1] - capnet.time[0]
    if time[-1] < stop:
        raise EdgeError("core run ends before the period")
    first = m.interval_average(time, table["id1"], start, stop)
    second = m.interval_average(time, table["id2"], start, stop)
    q = table["v(xc1.q)"]
    half = np.max(q) / 2
    rise = crossing(time, q, half, rising=True, after=start)
    fall = crossing(time, q, half, rising=False, after=rise)
    duty_error = 2 * (fall - rise) / PERIOD - 1
    shift = capnet.time[0] - lead
    latch = [any_crossing(time, q, half, after=e - shift) + shift - e for e in capnet.edges]
    return CoreEdges(i_full=(first - second) / 2, i_zero=(first + second) / 2,
                     duty_error=duty_error, t_latch=float(np.mean(latch)))


def half_step(time, value):
    """When a step from the window's first value to its last is half made."""
    start, end = value[0], value[-1]
    if abs(end - start) < 1e-9:
        raise EdgeError("no step in the window")
    return crossing(time, value, (start + end) / 2, rising=end > start)


@dataclass
class Bias:
    t_bgood: float            # enable to bias-good, s
    t_settle: float           # enable to within 10% of the final bias current, s
    current: float            # final bias current, A


def read_bias(folder, t_enable=0.1e-6):
    """Bias-good and the bias current's settling after enable (model_bias.sp)."""
    table = spice.table(folder, "bias.txt")
    time, current, bgood = table["time"], table["ibias"], table["bgood"]
    t_bgood = crossing(time, bgood, np.max(bgood) / 2, after=t_enable) - t_enable
    final = m.interval_average(time, current, time[-1] - 1e-6, time[-1])
    if not final > 0:
        raise EdgeError("no bias current")
    outside = np.nonzero(np.abs(current - final) > 0.1 * final)[0]
    t_settle = (time[outside[-1] + 1] - t_enable) if len(outside) else 0.0
    return Bias(t_bgood=t_bgood, t_settle=t_settle, current=final)
