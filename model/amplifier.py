# ---------------------------------------------------------------------------
# amplifier.py  the amplifier's figures from its measured parameters
# ---------------------------------------------------------------------------
"""The parameters that the block simulations measured (or the netlist gave),
and each figure of the model from them through loop.py's equations."""
import math
from dataclasses import dataclass, field

import numpy as np

from . import loop

KIT_AVT = {"n": 3.36, "p": 5.86}   # mV um, models_global.spice
KIT_COX = 8.4e-3          # F/m^2 of the 1.8 V devices (tox 4.1 nm), for channel charge
ADC_PERIODS = 16          # the ADC's average in a slot, whole periods (the slot bench's window)


@dataclass
class Parameters:
    """Everything the figures need, in SI units. Capacitances are a side's."""
    fchop: float
    temperature: float                  # K
    c_fb: float                         # feedback cap, from the netlist's sizes
    c_in: dict                          # code -> input caps selected, from the netlist's sizes
    c_groups: dict                      # select k -> its caps (for the selects' noise)
    c_p: float                          # vg's parasitic: the core's input and the capnet's devices
    c_out: float                        # an output's capacitance: bank, load, core, Cfb's path
    gm1: float                          # OTA transconductance (gm of one input device)
    a0: float                           # static open-loop gain at full scale, both CH3 phases
    i_full: float                       # the chopped core's average output current at +full scale with
                                        # the vg steps, the part that follows the signal (a loss < 0)
    c_recharge: float                   # CH2's recharge per edge and side, per volt of output
    v_full: float                       # full-scale differential output
    r_source: float                     # bench source resistance a side
    r_ch1: float                        # CH1 on resistance
    r_select: float                     # unit select on resistance
    ota_noise: tuple                    # (frequency, V^2/Hz) input-referred of the core
    t_bgood: float                      # enable to bias-good
    reset_edges: int                    # rising edges from the synchroniser's falling edge to the reset's end
    logic_delay: float
    duty_error: float                   # CH3's latch, 2 d - 1
    x_delay: float                      # CH1's plate half step after the feedback plate's, at code 5
    areas: dict = field(default_factory=dict)     # device group -> W L a side, um^2
    devices: dict = field(default_factory=dict)   # device group -> {gm, gds}
    switch_areas: dict = field(default_factory=dict)
    i_zero: float = 0.0                 # the chopped core's current at zero input and output
    vos_unchopped: float = 0.0

    def __post_init__(self):
        for name in ("fchop", "temperature", "c_fb", "c_p", "c_out", "gm1", "a0", "c_recharge",
                     "v_full", "r_source", "r_ch1", "r_select", "t_bgood"):
            loop.check(name, getattr(self, name), 0)
        for name in ("i_full", "duty_error", "logic_delay", "x_delay", "i_zero"):
            loop.check(name, getattr(self, name))
        if 5 not in self.c_in:
            raise loop.ModelError("no input caps at code 5")
        frequency, density = self.ota_noise
        if len(frequency) < 2 or np.any(np.asarray(density) <= 0):
            raise loop.ModelError("OTA noise density missing or not positive")

    @property
    def period(self):
        return 1 / self.fchop

    def c_tot(self, code=5):
        return self.c_in[code] + self.c_fb + self.c_p

    def beta(self, code=5):
        return self.c_fb / self.c_tot(code)


# ---- gain ------------------------------------------------------------------------

def core_epsilon(p, code=5):
    """The loop error that the chopped core's full-scale current asks for: its
    output conductance, its folding nodes' charge at CH3's flips, less the charge
    that the edges' vg steps make it deliver."""
    return -p.i_full / (p.gm1 * p.beta(code) * p.v_full)


def edge_time(p):
    """D at code 5: what the chopped core's full-scale current leaves beyond the
    static output conductance (1 / A0), as the vg steps' charge-time,
    eps_step = -4 fchop D."""
    return -(core_epsilon(p, 5) - 1 / (p.a0 * p.beta(5))) / (4 * p.fchop)


def x_time_constant(p, code):
    """CH1's plate settles through the source and CH1, and each selected group
    through its select: the time constant that delays its half step."""
    tau = (p.r_source + p.r_ch1) * p.c_in[code]
    for k, c in p.c_groups.items():
        if code >= k:
            tau += p.r_select * c
    return tau


def edge_time_at(p, code):
    """D at another code: the integral of the plates' arrival difference moves by
    the change in CH1's plate time constant (an RC step's integral of 1 - u is its
    tau); the step's size scales with 1 / Ctot and D does not depend on it."""
    return edge_time(p) - (x_time_constant(p, 5) - x_time_constant(p, code))


def epsilon_terms(p, code=5):
    """The loop error's three terms at a code: the static output conductance
    (1 / (A0 beta)), CH2's recharge, and the vg step (with the chopped core's
    own dynamics at its flips, which the measurement at code 5 does not part
    from it)."""
    beta = p.beta(code)
    return {
        "static": 1 / (p.a0 * beta),
        "recharge": 4 * p.fchop * p.c_recharge / (p.gm1 * beta),
        "step": -4 * p.fchop * edge_time_at(p, code),
    }


def epsilon(p, code=5):
    return sum(epsilon_terms(p, code).values())


def gain_error_db(p, code=5):
    return loop.gain_error_db(p.c_in[code], p.c_fb, epsilon(p, code), loop.NOMINAL_GAINS[code])


def plan_gain_error_db(p, code=5):
    """The plan's budget formula alone, for comparison."""
    eps = loop.plan_epsilon(p.c_tot(code), p.beta(code), p.gm1, p.a0, p.fchop)
    return loop.gain_error_db(p.c_in[code], p.c_fb, eps, loop.NOMINAL_GAINS[code])


def staircase(p):
    return {code: gain_error_db(p, code) for code in range(8)}


# ---- settling and wake-up ----------------------------------------------------------

def time_constant(p, code=5):
    return loop.loop_time_constant(p.c_out, p.beta(code), p.gm1) / (1 + epsilon(p, code))


def wake_time(p, t_enable=0.5e-6, first_edge=0.5e-6):
    """Enable to 0.1% at gain 32 on the wake bench's clock (rising at 0.5 us +
    n us): bias-good, the synchroniser's falling edge, the reset's count of
    rising edges, then the loop's settling read in whole periods from enable."""
    t_good = t_enable + p.t_bgood
    falling = first_edge + p.period / 2
    k = math.floor((t_good - falling) / p.period) + 1
    t_sync = falling + k * p.period
    t_release = t_sync - p.period / 2 + p.reset_edges * p.period + p.logic_delay
    return loop.wake_time(t_enable, t_release, time_constant(p), p.period), t_release - t_enable


# ---- ripple ------------------------------------------------------------------------

def ota_offset_sigma(p):
    """sigma of the OTA's input offset (both sides of each chopped pair)."""
    pair = loop.sigma_vt(KIT_AVT["n"], p.areas["pair"]) * math.sqrt(2)
    source = loop.sigma_vt(KIT_AVT["p"], p.areas["psource"]) * math.sqrt(2) * p.devices["psource"]["gm"] / p.gm1
    sink = loop.sigma_vt(KIT_AVT["n"], p.areas["nsink"]) * math.sqrt(2) * p.devices["nsink"]["gm"] / p.gm1
    return math.sqrt(pair ** 2 + source ** 2 + sink ** 2)


def ripple(p, v_in=0.015, code=5):
    """Peak-to-peak differential ripple at gain 32 with v_in in (the chop bench's
    ripple window): the OTA offset's triangle at mean + 3 sigma over mismatch,
    plus the edge step (CH2's recharge less the core's answer to the vg step)."""
    vo = v_in * loop.NOMINAL_GAINS[code]
    step = loop.edge_step(p.c_recharge, edge_time(p), p.gm1, p.c_fb, p.c_tot(code), vo, p.c_out)
    per_volt = loop.triangle_ripple(p.gm1, 1.0, p.c_out, p.period)
    return {"mean3sigma": loop.folded_magnitude_mean_3sigma(per_volt * ota_offset_sigma(p), step),
            "nominal": step, "triangle_per_mv": per_volt * 1e-3}


# ---- offset --------------------------------------------------------------------------

def offset_shares(p, code=5):
    """The mechanisms of the sensitivity table (design review 4.1 and 4.2)."""
    scale = p.c_tot(code) / p.c_in[code]
    chop = abs(p.duty_error)
    d, a = p.devices, p.areas
    shares = [
        loop.OffsetShare("input_pair", chop * scale, loop.sigma_vt(KIT_AVT["n"], a["pair"])),
        loop.OffsetShare("pmos_sources", chop * d["psource"]["gm"] / p.gm1 * scale,
                         loop.sigma_vt(KIT_AVT["p"], a["psource"])),
        loop.OffsetShare("nmos_sinks", chop * d["nsink"]["gm"] / p.gm1 * scale,
                         loop.sigma_vt(KIT_AVT["n"], a["nsink"])),
        loop.OffsetShare("pmos_cascode", loop.cascode_share(d["psource"]["gds"], p.gm1, p.c_tot(code), p.c_in[code]),
                         loop.sigma_vt(KIT_AVT["p"], a["pcascode"])),
        loop.OffsetShare("nmos_cascode", loop.cascode_share(d["nsink"]["gds"], p.gm1, p.c_tot(code), p.c_in[code]),
                         loop.sigma_vt(KIT_AVT["n"], a["ncascode"])),
    ]
    for name, (area, kind, role) in p.switch_areas.items():
        dq = KIT_COX * area * 1e-12
        if role == "ch1":
            per = loop.injection_share(dq, p.r_source + p.r_ch1, p.fchop)
        else:
            per = 2 * p.fchop * dq / p.gm1 * scale
        shares.append(loop.OffsetShare(name, per, loop.sigma_vt(KIT_AVT[kind], area)))
    return shares


def offset(p, code=5):
    """mean (the chopped core's residual current at zero input, and the unchopped
    static offset, referred to the input), sigma and |mean| + 3 sigma, V."""
    scale = p.c_tot(code) / p.c_in[code]
    mean = (-p.i_zero / p.gm1 + p.vos_unchopped) * scale
    sigma = loop.offset_sigma(offset_shares(p, code))
    return {"mean": mean, "sigma": sigma, "mean3sigma": abs(mean) + 3 * sigma}


# ---- noise ---------------------------------------------------------------------------

def ota_density(p, frequency):
    """The OTA's input-referred density (V^2/Hz), log-log interpolated, flat
    beyond the sweep."""
    grid, density = (np.asarray(x, dtype=float) for x in p.ota_noise)
    f = np.clip(frequency, grid[0], grid[-1])
    return 10 ** np.interp(np.log10(f), np.log10(grid), np.log10(density))


def resistances(p, code=5):
    """The signal path's resistances, each weighted to the input: both sources,
    both CH1 switches, and each side's selects by their share of Cin squared."""
    selects = sum(p.r_select * (c / p.c_in[code]) ** 2 for k, c in p.c_groups.items() if code >= k)
    return [2 * p.r_source, 2 * p.r_ch1, 2 * selects]


def noise_density(p, frequency, code=5):
    """Input-referred density with the choppers held (the noise row's estimate)."""
    return loop.input_noise_density(ota_density(p, frequency), resistances(p, code), p.temperature,
                                    p.c_tot(code), p.c_in[code])


def chopped_density(p, code=5):
    """Input-referred density at baseband with chopping: the OTA's density folded
    from the odd harmonics of fchop."""
    folded = loop.chopped_baseband(lambda f: float(ota_density(p, f)), p.fchop)
    return loop.input_noise_density(folded, resistances(p, code), p.temperature, p.c_tot(code), p.c_in[code])
