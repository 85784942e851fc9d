# ---------------------------------------------------------------------------
# post.py  figures of the REAPIA benches from their tables
# ---------------------------------------------------------------------------
"""Run after a bench deck: python3 -m reapia.post BENCH [--dir D] [--plot F].

The deck writes BENCH.txt (wrdata, one time column, named vectors) into its run
folder. A column win marks the measurement windows (1 inside), so the timeline
lives in the deck alone."""
import argparse
import math
import os
import sys

import numpy as np

from . import measure as m
from .loop import phase_margin, tian_loop_gain

SETTLE_TOLERANCE = 1e-3
# the final window of a wake-up run must hold within half the settling band
FLAT_TOLERANCE = SETTLE_TOLERANCE / 2
BIAS_TOLERANCE = 0.1


def windows(table, period=m.CHOP_PERIOD):
    """(start, whole periods) of each run of win above one half."""
    time, marker = m.column(table, "time"), m.column(table, "win")
    high = marker > 0.5
    if high[0] or high[-1]:
        raise m.MeasureError("window marker high at an end of the record")
    result = []
    for k in np.nonzero(high[1:] != high[:-1])[0]:
        fraction = (0.5 - marker[k]) / (marker[k + 1] - marker[k])
        edge = time[k] + fraction * (time[k + 1] - time[k])
        if high[k + 1]:
            start = edge
        else:
            periods = int(math.floor((edge - start) / period + 1e-3))
            if periods < 1:
                raise m.MeasureError(f"window at {start:.3e} is shorter than a period")
            result.append((start, periods))
    if not result:
        raise m.MeasureError("no measurement window")
    return result


def enable_edge(table):
    enable = m.column(table, "en")
    return m.first_crossing(m.column(table, "time"), enable, enable.max() / 2)


def gain_errors(table, gain, output="vod"):
    time = m.column(table, "time")
    errors = []
    for start, periods in windows(table):
        vout = m.window_average(time, m.column(table, output), start, periods)
        vin = m.window_average(time, m.column(table, "vid"), start, periods)
        errors.append(m.gain_error_db(vout, vin, gain))
    return errors


def wake_time(table, start, periods):
    """Enable to 0.1% of the final window's average. The final value is only
    trusted if the window is flat: its first and last half differ by at most
    FLAT_TOLERANCE x |final|, or the run ended too early for its wake-up."""
    time, vod = m.column(table, "time"), m.column(table, "vod")
    t_enable = enable_edge(table)
    final = m.window_average(time, vod, start, periods)
    half = periods // 2
    if half < 1:
        raise m.MeasureError("the final window needs at least two periods")
    first = m.window_average(time, vod, start, half)
    last = m.window_average(time, vod, start + (periods - half) * m.CHOP_PERIOD, half)
    if abs(last - first) > FLAT_TOLERANCE * abs(final):
        raise m.MeasureError(f"output still moving in the final window ({first:.6g} then {last:.6g} V): "
                             "the run ends too early for its wake-up")
    return m.settle_time(time, vod, t_enable, final, SETTLE_TOLERANCE, start + periods * m.CHOP_PERIOD)


def code_gain(table):
    codes = m.column(table, "code")
    if np.ptp(codes) > 0.01:
        raise m.MeasureError("gain code moves during the run")
    return m.nominal_gain(codes[0])


# ---- benches ------------------------------------------------------------------

def slot(table):
    """Gain error and supply current of one slot. Its wake-up time is the wake
    bench's: the slot deck runs at the default tolerance, where period averages
    wander by up to 0.5% (design failures)."""
    time = m.column(table, "time")
    start, periods = windows(table)[0]
    return {
        "gain_error_db": m.worst(gain_errors(table, 32)),
        "i_active_ua": m.window_average(time, m.column(table, "ivdd"), start, periods) * 1e6,
    }


def wake(table):
    start, periods = windows(table)[-1]
    return {"t_wake_us": wake_time(table, start, periods) * 1e6}


def gain(table):
    return {"gain_error_db": m.worst(gain_errors(table, code_gain(table)))}


def sampler(table):
    """The gain deck's figure with a 2 pF sampler reset to vcm every cycle."""
    return {"sampler_gain_error_db": gain(table)["gain_error_db"]}


def chop(table):
    time, vod, vid = (m.column(table, name) for name in ("time", "vod", "vid"))
    spans = windows(table)
    start, periods = spans[0]
    if abs(m.window_average(time, vid, start, periods)) > 1e-9:
        raise m.MeasureError("the offset window needs zero input")
    offset = m.window_average(time, vod, start, periods) / 32
    ripple = max(m.peak_to_peak(time, vod, s, p) for s, p in spans)
    return {"offset_uv": offset * 1e6, "ripple_mv": ripple * 1e3}


def supply(table):
    time = m.column(table, "time")
    start, periods = windows(table)[0]
    return {"i_active_ua": m.window_average(time, m.column(table, "ivdd"), start, periods) * 1e6}


def sleep(table):
    time = m.column(table, "time")
    start, periods = windows(table)[0]
    total = m.column(table, "ivdd") + m.column(table, "iref")
    return {"i_sleep_na": m.window_average(time, total, start, periods) * 1e9}


def bias_settle(time, current, t_start, stop):
    """Time from t_start until the current stays within 10% of its final value."""
    keep = time <= stop
    time, current = time[keep], current[keep]
    final = m.interval_average(time, current, stop - 1e-6, stop)
    if final <= 0:
        raise m.MeasureError("no bias current at the end")
    outside = np.nonzero(np.abs(current - final) > BIAS_TOLERANCE * final)[0]
    if len(outside) == 0 or time[outside[-1]] < t_start:
        return 0.0
    if outside[-1] == len(time) - 1:
        raise m.MeasureError("bias current not settled by the end")
    return float(time[outside[-1] + 1] - t_start)


def startup(table):
    time = m.column(table, "time")
    stop = time[-1]
    t_enable = enable_edge(table)
    supply_ramp = m.column(table, "vramp")
    t_ramp = m.first_crossing(time, supply_ramp, 0.01 * supply_ramp.max())
    enable_case = bias_settle(time, m.column(table, "ibias_en"), t_enable, stop)
    ramp_case = bias_settle(time, m.column(table, "ibias_ramp"), t_ramp, stop)
    figures = {"t_bias_us": max(enable_case, ramp_case) * 1e6,
               "t_bias_enable_us": enable_case * 1e6,
               "t_bias_ramp_us": ramp_case * 1e6}
    if "vod" in table:
        figures["ramp_gain_error_db"] = m.worst(gain_errors(table, 32))
    return figures


def cmpm(table):
    """Output common-mode error at the +/-0.65 V differential points."""
    vod, voc, vcm = (m.column(table, name) for name in ("vod", "voc", "vcmref"))
    if len(vod) != 2 or not vod[0] * vod[1] < 0:
        raise m.MeasureError("two points of opposite differential output expected")
    for level in vod:
        if abs(abs(level) - 0.65) > 0.02:
            raise m.MeasureError(f"differential output {level:.3f} V, not 0.65 V")
    return {"cm_error_mv": m.worst(voc - vcm) * 1e3}


def noise_at(table, frequency=1e6):
    """Input-referred density at one frequency, log-log interpolation."""
    grid, density = m.column(table, "frequency"), m.column(table, "vn")
    if not grid[0] <= frequency <= grid[-1]:
        raise m.MeasureError(f"{frequency:.3g} Hz outside the noise sweep")
    if np.any(density <= 0):
        raise m.MeasureError("noise density not positive")
    value = 10 ** np.interp(np.log10(frequency), np.log10(grid), np.log10(density))
    return {"vn_nv_rthz": float(value) * 1e9}


def read_loop(path):
    """Frequency and loop gain from an injection table (real and imaginary parts)."""
    table = m.read_table(path, scale="frequency")
    frequency = m.column(table, "frequency")
    parts = {}
    for name in ("vx1", "ix1", "vx2", "ix2"):
        parts[name] = m.column(table, name + "_re") + 1j * m.column(table, name + "_im")
    return frequency, tian_loop_gain(parts["vx1"], parts["ix1"], parts["vx2"], parts["ix2"])


def r3(table):
    """Gain 32, then code 4 while enabled, then test entry on the ladder's step."""
    time = m.column(table, "time")
    spans = windows(table)
    if len(spans) != 3:
        raise m.MeasureError(f"{len(spans)} windows, three expected")
    sources = ("vid", "vid", "vtest")
    gains = (32, 16, 16)
    names = ("r3_gain32_error_db", "r3_code_error_db", "r3_test_error_db")
    figures = {}
    for (start, periods), source, nominal, name in zip(spans, sources, gains, names):
        vout = m.window_average(time, m.column(table, "vod"), start, periods)
        vin = m.window_average(time, m.column(table, source), start, periods)
        figures[name] = m.gain_error_db(vout, vin, nominal)
    return figures


BENCHES = {"slot": slot, "wake": wake, "gain": gain, "sampler": sampler, "chop": chop,
           "supply": supply, "sleep": sleep, "startup": startup, "r3": r3}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="reapia.post")
    parser.add_argument("bench", choices=sorted(BENCHES) + ["pm", "cmpm", "noise"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--plot", help="PNG of both outputs, in the run folder (slot)")
    args = parser.parse_args(argv)
    try:
        figures = {}
        if args.bench in ("pm", "cmpm"):
            loop_file = os.path.join(args.dir, f"{args.bench}_loop.txt")
            frequency, loop_gain = read_loop(loop_file)
            figures["pm_deg"], crossover = phase_margin(frequency, loop_gain)
            figures["f_cross_mhz"] = crossover / 1e6
        if args.bench == "noise":
            table = m.read_table(os.path.join(args.dir, "noise.txt"), scale="frequency")
            figures.update(noise_at(table))
        elif args.bench == "cmpm":
            table = m.read_table(os.path.join(args.dir, "cmpm_dc.txt"), scale="v-sweep")
            figures.update(cmpm(table))
        elif args.bench not in ("pm", "noise"):
            table = m.read_table(os.path.join(args.dir, f"{args.bench}.txt"))
            figures.update(BENCHES[args.bench](table))
        if args.plot:
            from .plot import plot_outputs
            plot_outputs(table, os.path.join(args.dir, args.plot))
    except m.MeasureError as error:
        print(f"reapia.post {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
