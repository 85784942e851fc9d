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
# the output common mode set by the CMFB at vcm (datasheet, pins)
OUTPUT_COMMON_MODE = 0.9


def windows(table, period=m.CHOP_PERIOD, marker="win"):
    """(start, whole periods) of each run of the marker column above one half."""
    time, level = m.column(table, "time"), m.column(table, marker)
    if level[0] > 0.5 or level[-1] > 0.5:
        raise m.MeasureError("window marker high at an end of the record")
    result = []
    for edge, rising in zip(*m.crossings(time, level, 0.5)):
        if rising:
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


def output_common_mode(table):
    """The output common mode's average over each window, the one farthest from
    its 0.9 V set point (the fresh review's F4 case: mismatch raises it)."""
    time, voc = m.column(table, "time"), m.column(table, "voc")
    averages = [m.window_average(time, voc, start, periods) for start, periods in windows(table)]
    return max(averages, key=lambda average: abs(average - OUTPUT_COMMON_MODE))


def gain(table):
    return {"gain_error_db": m.worst(gain_errors(table, code_gain(table))),
            "out_cm_mv": output_common_mode(table) * 1e3}


def sampler(table):
    """The gain deck's figure with a 2 pF sampler reset to vcm every cycle."""
    return {"sampler_gain_error_db": m.worst(gain_errors(table, code_gain(table)))}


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


# ---- test mode ------------------------------------------------------------------

# the tester averages the last 32 of each code's 64 cycles, before its strobe
STROBE_WINDOW = 32
TEST_CODES = (0, 1)
LADDER_UNITS = 64


def pin_code(table, start, stop):
    """Gain code held on the g pins over [start, stop]."""
    time = m.column(table, "time")
    bits = [m.steady_bit(time, m.column(table, f"code{k}"), start, stop, name=f"g{k}") for k in range(3)]
    return m.code_of_bits(bits)


def window_figures(table, start, periods, code):
    """Gain error against G x ref/64 and the tap step over one window."""
    time = m.column(table, "time")
    vout = m.window_average(time, m.column(table, "vod"), start, periods)
    vin = m.window_average(time, m.column(table, "vtest"), start, periods)
    step = m.window_average(time, m.column(table, "vstep"), start, periods)
    return m.gain_error_db(vout, vin, m.nominal_gain(code)), step, vin


def ladder(values):
    names = ("string_total", "string_step", "string_neighbour", "unit_width", "unit_length",
             "trial_length", "body_extra", "body_match", "head_match")
    total, step, neighbour, width, length, trial, extra, body, head = (
        m.value(values, name) for name in names)
    error, sigma, head_share = m.ladder_step_3sigma_db(
        total, step, neighbour, LADDER_UNITS, width, length, trial, extra, body, head)
    return {"ladder_step_3sigma_db": error, "ladder_unit_sigma_pct": sigma * 100,
            "ladder_head_share": head_share}


def entry_reset(table, first_strobe):
    """Length of the vg reset that test entry restarts. The first reset (after
    enable) must have ended before lsel rose, so the entry finds vg floating, and
    the restart must begin within a period of lsel and end before the first
    strobe's window."""
    time, reset = m.column(table, "time"), m.column(table, "reset")
    released = m.first_crossing(time, reset, 0.5, rising=False)
    entry = m.first_crossing(time, m.column(table, "select"), 0.5)
    if released > entry:
        raise m.MeasureError(f"test entry at {entry:.4e} s before the first reset ended")
    later = time > released
    restarts = m.pulses(time[later], reset[later])
    if not restarts or not 0 <= restarts[0][0] - entry < m.CHOP_PERIOD:
        raise m.MeasureError(f"no reset restart at test entry ({entry:.4e} s)")
    rise, fall = restarts[0]
    if fall > first_strobe - STROBE_WINDOW * m.CHOP_PERIOD:
        raise m.MeasureError("the entry reset reaches into the first window")
    return fall - rise


def testmode(table, values):
    """Test-mode entry and the first codes, windows taken from the strobe: the
    last STROBE_WINDOW periods before each strobe's rising edge, with lsel high
    and the code read from the g pins, in the sequencer's order."""
    time = m.column(table, "time")
    strobes = m.pulses(time, m.column(table, "pulse"))
    if len(strobes) < len(TEST_CODES):
        raise m.MeasureError(f"{len(strobes)} strobes, at least {len(TEST_CODES)} expected")
    figures = {"strobes": len(strobes)}
    figures["entry_reset_us"] = entry_reset(table, strobes[0][0]) * 1e6
    errors = []
    for expected, (rise, _) in zip(TEST_CODES, strobes):
        start = rise - STROBE_WINDOW * m.CHOP_PERIOD
        if m.steady_bit(time, m.column(table, "select"), start, rise, name="lsel") != 1:
            raise m.MeasureError(f"lsel low before the strobe at {rise:.4e} s")
        code = pin_code(table, start, rise)
        if code != expected:
            raise m.MeasureError(f"code {code} before the strobe at {rise:.4e} s, {expected} expected")
        error, step, vin = window_figures(table, start, STROBE_WINDOW, code)
        figures[f"gain_error_code{code}_db"] = error
        figures[f"tap_step_code{code}_mv"] = step * 1e3
        figures[f"tap_error_code{code}_db"] = 20 * math.log10(step / vin)
        errors.append(error)
    figures["gain_error_db"] = m.worst(errors)
    figures.update(ladder(values))
    return figures


def testfs(table):
    """Full-scale test input: test and lsel held high, code from the g pins."""
    time = m.column(table, "time")
    spans = windows(table)
    if len(spans) != 1:
        raise m.MeasureError(f"{len(spans)} windows, one expected")
    start, periods = spans[0]
    stop = start + periods * m.CHOP_PERIOD
    if m.steady_bit(time, m.column(table, "select"), start, stop, name="lsel") != 1:
        raise m.MeasureError("test and lsel not both high in the window")
    code = pin_code(table, start, stop)
    error, step, vin = window_figures(table, start, periods, code)
    vod = m.window_average(time, m.column(table, "vod"), start, periods)
    return {"gain_error_db": error, "vod_v": vod, "tap_step_mv": step * 1e3,
            "tap_error_db": 20 * math.log10(step / vin)}


# ---- the sequencer's supply header ------------------------------------------------

# the rail is up at 90% of vdd; an output is clamped below 10% of vdd and
# released above 90% of it
RAIL_UP = 0.9
CLAMPED = 0.1
SEQ_OUTPUTS = ("d0", "d1", "d2", "d3", "d4")


def crossing_after(time, value, level, start, rising=True, name="signal"):
    """First crossing of level in the given direction after start."""
    later = time >= start
    if np.count_nonzero(later) < 2:
        raise m.MeasureError(f"no data after {start:.4e} s")
    try:
        return m.first_crossing(time[later], value[later], level, rising)
    except m.MeasureError:
        raise m.MeasureError(f"{name} does not {'rise' if rising else 'fall'} through "
                             f"{level:.3g} V after {start:.4e} s") from None


def marked_window(table, marker):
    """(start, stop) of the one run of whole periods where marker is high."""
    spans = windows(table, marker=marker)
    if len(spans) != 1:
        raise m.MeasureError(f"{len(spans)} {marker} windows, one expected")
    start, periods = spans[0]
    return start, start + periods * m.CHOP_PERIOD


def seqpwr(table):
    """The sequencer's header block: sleep current of the instance whose rail is
    held at 0 V; for the other, at each rising en the rail's rise to 90% of vdd
    and the margin from there to ens rising (worst of the wakes), at each
    falling en the delay of ens and of the clamps, and the rail's worst droop
    below vdd over the droop window, where every output must be high."""
    time = m.column(table, "time")
    supply = m.column(table, "vdd")
    vdd = float(np.mean(supply))
    if not vdd > 0 or np.ptp(supply) > 1e-3 * vdd:
        raise m.MeasureError("the supply column is not a steady positive supply")
    half = vdd / 2
    enable, rail, delayed = (m.column(table, name) for name in ("en", "vvdd", "ens"))
    outputs = np.max([m.column(table, name) for name in SEQ_OUTPUTS], axis=0)

    start, stop = marked_window(table, "wsleep")
    i_sleep = m.interval_average(time, m.column(table, "isleep"), start, stop)

    edges, rising = m.crossings(time, enable, half)
    wakes, sleeps = edges[rising], edges[~rising]
    if not len(wakes) or not len(sleeps):
        raise m.MeasureError("en must rise and fall in the record")
    rise_times, margins = [], []
    for edge in wakes:
        if np.interp(edge, time, delayed) > half:
            raise m.MeasureError(f"ens already high when en rises at {edge:.4e} s")
        rail_up = crossing_after(time, rail, RAIL_UP * vdd, edge, name="the rail")
        ens_up = crossing_after(time, delayed, half, edge, name="ens")
        rise_times.append(rail_up - edge)
        margins.append(ens_up - rail_up)
    ens_falls, clamp_times = [], []
    for edge in sleeps:
        ens_falls.append(crossing_after(time, delayed, half, edge, rising=False, name="ens") - edge)
        clamp_times.append(crossing_after(time, outputs, CLAMPED * vdd, edge, rising=False,
                                          name="the highest output") - edge)

    start, stop = marked_window(table, "wdroop")
    inside = (time >= start) & (time <= stop)
    if np.interp(start, time, enable) < half or np.any(enable[inside] < half):
        raise m.MeasureError("en low in the droop window")
    below = max(float(np.max(rail[inside] - m.column(table, name)[inside])) for name in SEQ_OUTPUTS)
    if below > CLAMPED * vdd:
        raise m.MeasureError(f"an output {below:.3g} V below the rail in the droop window: "
                             "a clamp holds it while enabled")
    droop = float(np.max(supply[inside] - rail[inside]))
    return {"i_sleep_na": i_sleep * 1e9,
            "t_rail_ns": max(rise_times) * 1e9,
            "ens_margin_ns": min(margins) * 1e9,
            "ens_fall_ns": max(ens_falls) * 1e9,
            "clamp_ns": max(clamp_times) * 1e9,
            "droop_mv": droop * 1e3}


def ch2_plate(values):
    """CH2's on resistance and the feedback plate's time constant at each output
    level of the ron deck, from the plate's impedance at one frequency f:
    zrNNN and ziNNN (Ohm) are its real and imaginary parts at the level N.NN V.
    For Z = R / (1 + j w tau), R = |Z|^2 / Re Z and tau = -Im Z / (w Re Z).
    Every level must give both parts, at least two levels must be there, and
    the plate must look capacitive (Im Z < 0)."""
    values = dict(values)
    if "f" not in values or not values["f"] > 0:
        raise m.MeasureError("ron: no positive frequency f")
    omega = 2 * math.pi * values.pop("f")
    levels = {}
    for name, value in values.items():
        kind, digits = name[:2], name[2:]
        if kind not in ("zr", "zi") or len(digits) != 3 or not digits.isdigit():
            raise m.MeasureError(f"ron: unexpected value {name}")
        levels.setdefault(int(digits) / 100, {})[kind] = value
    if len(levels) < 2:
        raise m.MeasureError("ron: fewer than two output levels")
    resistance, tau = {}, {}
    for level, z in levels.items():
        if set(z) != {"zr", "zi"}:
            raise m.MeasureError(f"ron: level {level:.2f} V lacks a part of its impedance")
        if not z["zr"] > 0 or not z["zi"] < 0:
            raise m.MeasureError(f"ron: level {level:.2f} V: Z = {z['zr']:g} + j{z['zi']:g} is not an RC")
        resistance[level] = (z["zr"] ** 2 + z["zi"] ** 2) / z["zr"]
        tau[level] = -z["zi"] / (omega * z["zr"])
    worst_r = max(resistance, key=resistance.get)
    worst_t = max(tau, key=tau.get)
    return {"ron_max_kohm": resistance[worst_r] / 1e3, "ron_worst_v": worst_r,
            "tau_max_ns": tau[worst_t] * 1e9, "tau_worst_v": worst_t}


BENCHES = {"slot": slot, "wake": wake, "gain": gain, "sampler": sampler, "chop": chop,
           "supply": supply, "sleep": sleep, "startup": startup, "r3": r3, "testfs": testfs,
           "seqpwr": seqpwr}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="reapia.post")
    parser.add_argument("bench", choices=sorted(BENCHES) + ["pm", "cmpm", "noise", "testmode", "ron"])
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
        elif args.bench == "testmode":
            table = m.read_table(os.path.join(args.dir, "testmode.txt"))
            values = m.read_values(os.path.join(args.dir, "testmode_ladder.txt"))
            figures.update(testmode(table, values))
        elif args.bench == "ron":
            figures.update(ch2_plate(m.read_values(os.path.join(args.dir, "ron.txt"))))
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
