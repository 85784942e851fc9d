# ---------------------------------------------------------------------------
# slots.py  duty-cycled noise: many slots, each a wake and a whole-period average
# ---------------------------------------------------------------------------
"""Each slot starts from sleep: the bias starts, the vg nodes are reset (and keep
the reset's sampled kT/C charge), the reset ends, the loop settles, and the ADC
averages the output over whole periods from the wake-up time. The noise is the
input-referred white density after chopping (the sources, the switches and the
OTA's density folded from fchop's odd harmonics), through the closed loop's
single pole, plus the reset's charge: chopped like the OTA's own offset, it
reaches the average only through CH3's duty error. All slots at once, one row
each (numpy arrays, the loop as a first-order recursive filter)."""
import math

import numpy as np
from scipy import signal

from . import amplifier as amp
from . import loop

SEED = 20250101
STEPS_PER_PERIOD = 16


def simulate(density, tau, t_release, t_window, window, slots, ktc_sigma=0.0, ktc_gain=0.0,
             seed=SEED, dt=None):
    """Per-slot averages (input-referred, V) of white noise of one-sided density
    `density` (V^2/Hz) through a first-order loop of time constant tau that
    starts from zero at t_release; the average runs over [t_window, t_window +
    window]. The reset's sample (rms ktc_sigma at vg, difference) adds
    ktc_gain times itself to each slot's average."""
    loop.check("density", density, 0)
    loop.check("tau", tau, 0)
    loop.check("window", window, 0)
    if not t_window >= t_release:
        raise loop.ModelError("the average starts before the reset ends")
    if slots < 2:
        raise loop.ModelError("at least two slots")
    dt = dt or amp_period_step(window)
    start = int(round((t_window - t_release) / dt))
    count = int(round(window / dt))
    rng = np.random.default_rng(seed)
    samples = rng.standard_normal((slots, start + count)) * math.sqrt(density / (2 * dt))
    decay = math.exp(-dt / tau)
    settled = signal.lfilter([1 - decay], [1, -decay], samples, axis=1)
    averages = settled[:, start:start + count].mean(axis=1)
    if ktc_sigma:
        averages = averages + ktc_gain * ktc_sigma * rng.standard_normal(slots)
    return averages


def amp_period_step(window):
    return window / (amp.ADC_PERIODS * STEPS_PER_PERIOD)


def analytic_rms(density, tau, window):
    """Steady-state rms of the average over `window` of white noise (one-sided
    density) through a first-order lowpass: var = S/(2 W) [1 - (tau/W)(1 - e^-W/tau)]."""
    return math.sqrt(density / (2 * window) * (1 - tau / window * (1 - math.exp(-window / tau))))


def slot_noise(p, slots=10000, seed=SEED, code=5):
    """The model's duty-cycled noise: rms over slots of each slot's average,
    input-referred, V; with the figures it rests on."""
    t_wake, t_release = amp.wake_time(p)
    tau = amp.time_constant(p, code)
    window = amp.ADC_PERIODS * p.period
    density = amp.chopped_density(p, code)
    ktc = loop.ktc_reset_noise(p.temperature, p.c_tot(code))
    gain = abs(p.duty_error) * p.c_tot(code) / p.c_in[code]
    averages = simulate(density, tau, t_release, t_wake, window, slots, ktc, gain, seed,
                        dt=p.period / STEPS_PER_PERIOD)
    return {"rms": float(np.std(averages)), "analytic": analytic_rms(density, tau, window),
            "ktc": ktc, "averages": averages}
