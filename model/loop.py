# ---------------------------------------------------------------------------
# loop.py  the chopped, capacitively coupled loop from its equations
# ---------------------------------------------------------------------------
"""Equations of the REAPIA loop, one function a figure.

Conventions: differential quantities, per side where it says so. The OTA's
transconductance gm1 gives a differential output current i_d = i_p - i_n = gm1 vd
for a differential input vd (so one side carries gm1 vd / 2, and gm1 is the gm of
one input device). Each side's vg node carries Ctot = Cin + Cfb + Cp, and the
feedback factor is beta = Cfb / Ctot. The chop clock has period T = 1 / fchop; the
output is read as averages over whole periods, as the incremental ADC sees it.

Gain. Each side balances, averaged over a period, the OTA's demodulated current
against three losses: the output conductance (gm1 / A0), and at each of the two
edges a period the charge that CH2 draws from the output as it moves Cfb and its
plate from one output to the other (q_rc = C_rc Vo a side), less the charge that
the OTA delivers while the vg nodes have taken only part of the new phase's
charge: CH2 moves the feedback plate a few ns before CH1's plate arrives, and
the floating vg nodes step by up to 2 Cfb Vo over what they see then, while CH3
still demodulates in the old phase (q_sp = gm1 Cfb Vo D / Ctot, D the step's
charge-time against the demodulation sign, which the model takes from the core's
measured answer to the capnet's measured step, amplifier.edge_time):

    gm1/2 (Cin Vin - Cfb Vo) / Ctot = gm1 Vo / (2 A0) + 2 fchop (C_rc - gm1 Cfb D / Ctot) Vo

so Vo = (Cin / Cfb) Vin / (1 + eps) with

    eps = 1 / (A0 beta) + 4 fchop C_rc / (gm1 beta) - 4 fchop D.

With C_rc = Cfb and D = 0 this is the plan's eps = 4 fchop Ctot / gm1 + 1/(A0 beta).
"""
import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
FULL_SCALE = 0.6            # differential output at full scale, V
NOMINAL_GAINS = {code: 2 ** min(code, 5) for code in range(8)}


class ModelError(Exception):
    pass


def check(name, value, low=None, high=None):
    """A parameter must be a finite number within its physical range."""
    if value is None or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
        raise ModelError(f"{name} is missing or not a number: {value!r}")
    if low is not None and value <= low:
        raise ModelError(f"{name} = {value:.4g} is not above {low:.4g}")
    if high is not None and value >= high:
        raise ModelError(f"{name} = {value:.4g} is not below {high:.4g}")
    return float(value)


# ---- gain -------------------------------------------------------------------

def gain_epsilon(beta, gm1, a0, c_rc, d_edge, fchop):
    """Relative loop error eps; the gain is (Cin / Cfb) / (1 + eps)."""
    check("beta", beta, 0, 1)
    check("gm1", gm1, 0)
    check("A0", a0, 1)
    check("C_rc", c_rc, 0)
    check("D", d_edge)
    check("fchop", fchop, 0)
    return 1 / (a0 * beta) + 4 * fchop * c_rc / (gm1 * beta) - 4 * fchop * d_edge


def plan_epsilon(c_tot, beta, gm1, a0, fchop):
    """The plan's budget formula, eps = 4 fchop Ctot / gm1 + 1 / (A0 beta)."""
    return 4 * fchop * c_tot / gm1 + 1 / (a0 * beta)


def gain_error_db(c_in, c_fb, eps, nominal):
    """Gain error against the nominal gain, dB."""
    check("Cin", c_in, 0)
    check("Cfb", c_fb, 0)
    check("nominal gain", nominal, 0)
    if not eps > -1:
        raise ModelError(f"loop error eps = {eps:.4g}: no gain")
    return 20 * math.log10(c_in / c_fb / (1 + eps) / nominal)


# ---- settling and wake-up ------------------------------------------------------

def loop_time_constant(c_out, beta, gm1):
    """Differential output time constant of the closed loop, C_out / (beta gm1),
    with C_out each side's output capacitance (the series Cfb path included)."""
    return check("C_out", c_out, 0) / (check("beta", beta, 0, 1) * check("gm1", gm1, 0))


def period_averages(t_start, tau, final, periods, t_origin, period):
    """Averages over whole periods from t_origin of v(t) = final (1 - exp(-(t -
    t_start) / tau)) after t_start, zero before: the output released at t_start."""
    starts = t_origin + period * np.arange(periods)
    stops = starts + period

    def integral(t):
        after = np.clip(t - t_start, 0, None)
        return final * (after - tau * (1 - np.exp(-after / tau)))

    return (integral(stops) - integral(starts)) / period


def wake_time(t_enable, t_release, tau, period, tolerance=1e-3, horizon=80):
    """Enable to the start of the first whole period (counted from enable) whose
    average, and every later one's, is within tolerance of the final value."""
    check("tau", tau, 0)
    if not t_release >= t_enable:
        raise ModelError("release before enable")
    averages = period_averages(t_release, tau, 1.0, horizon, t_enable, period)
    inside = np.abs(averages - 1.0) <= tolerance
    if not inside[-1]:
        raise ModelError("not settled within the horizon")
    outside = np.nonzero(~inside)[0]
    return (0 if len(outside) == 0 else outside[-1] + 1) * period


# ---- ripple --------------------------------------------------------------------

def triangle_ripple(gm1, vos, c_out, period):
    """Peak-to-peak differential triangle of a chopped OTA offset vos: the OTA's
    current gm1 vos / 2 a side charges C_out for half a period each way."""
    return check("gm1", gm1, 0) * abs(vos) * period / 2 / check("C_out", c_out, 0)


def edge_step(c_rc, d_edge, gm1, c_fb, c_tot, vo, c_out):
    """Differential output step at an edge: the charge CH2 draws less what the OTA
    delivers during the vg step, each side's over its C_out, twice."""
    net = c_rc * vo - gm1 * c_fb * vo * d_edge / c_tot
    return 2 * abs(net) / c_out


def folded_magnitude_mean_3sigma(sigma, shift=0.0):
    """mean + 3 sigma of |X| + shift for X normal with zero mean: the ripple
    row's statistic over mismatch samples."""
    mean = sigma * math.sqrt(2 / math.pi)
    spread = sigma * math.sqrt(1 - 2 / math.pi)
    return shift + mean + 3 * spread


# ---- offset --------------------------------------------------------------------

@dataclass
class OffsetShare:
    """One matched pair's share of the input offset: the offset per volt on one
    side's gate (dimensionless) times sigma(Vt) of one side, times sqrt(2)."""
    name: str
    per_volt: float
    sigma_vt: float

    @property
    def share(self):
        return abs(self.per_volt) * self.sigma_vt * math.sqrt(2)


def sigma_vt(avt_mv_um, area_um2):
    """Pelgrom: sigma(Vt) of one device (or one side's units) of area W L, V."""
    return check("Avt", avt_mv_um, 0) * 1e-3 / math.sqrt(check("area", area_um2, 0))


def chopped_share(duty_error, gm_ratio, c_tot, c_in):
    """Offset per volt on a chopped device (before CH3): its current gm vos is
    demodulated with the CH3 duty error (2 d - 1), referred to the input."""
    return duty_error * gm_ratio * c_tot / c_in


def cascode_share(g_source, gm1, c_tot, c_in):
    """Offset per volt on an unchopped cascode's gate: the current source under
    it sees its source move by that volt, and its output conductance turns it
    into a current that CH3 does not chop (design review, table 4.1)."""
    return g_source / gm1 * c_tot / c_in


def injection_share(dq_per_volt, resistance, fchop):
    """Offset per volt of a CH1 switch's Vt: its channel charge changes by
    dq_per_volt, and each edge's charge leaves through the source resistance
    while the vg node sees it: 2 fchop dq R (the plan's budget formula)."""
    return 2 * fchop * dq_per_volt * resistance


def offset_sigma(shares):
    return math.sqrt(sum(share.share ** 2 for share in shares))


# ---- noise ---------------------------------------------------------------------

def thermal_density(resistance, temperature):
    """One-sided thermal noise density of a resistance, V^2/Hz."""
    return 4 * BOLTZMANN * check("temperature", temperature, 0) * resistance


def input_noise_density(ota_density, resistances, temperature, c_tot, c_in):
    """Input-referred density (V^2/Hz): the source and switch resistances in the
    signal path, and the OTA's input-referred density scaled by Ctot / Cin."""
    return (sum(thermal_density(r, temperature) for r in resistances)
            + np.asarray(ota_density) * (c_tot / c_in) ** 2)


def chopped_baseband(density_at, fchop, harmonics=99):
    """Baseband density after chopping: the square wave's odd harmonics fold the
    OTA's density at k fchop down with weight 8 / (pi k)^2 (the weights sum to 1,
    so a white density stays as it is)."""
    total = 0.0
    for k in range(1, harmonics + 1, 2):
        total += 8 / (math.pi * k) ** 2 * density_at(k * fchop)
    return total / sum(8 / (math.pi * k) ** 2 for k in range(1, harmonics + 1, 2))


def ktc_reset_noise(temperature, c_tot):
    """Differential rms of the vg reset's sampled noise, two sides of Ctot."""
    return math.sqrt(2 * BOLTZMANN * temperature / check("Ctot", c_tot, 0))
