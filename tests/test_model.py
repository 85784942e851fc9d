# ---------------------------------------------------------------------------
# test_model.py  the model's equations and measurements against known answers
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from model import amp, amplifier, blocks, edges, loop, slots, spice
from model import netlist as nl

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
K = loop.BOLTZMANN


# ---- netlist reader ----------------------------------------------------------------

def test_numbers_with_scale_factors():
    assert nl.number("3.39") == 3.39
    assert nl.number("25f") == pytest.approx(25e-15)
    assert nl.number("2meg") == 2e6
    assert nl.number("1e-3") == 1e-3
    with pytest.raises(nl.NetlistError):
        nl.number("3.3.9")


def test_case_network_classifies_each_cap_by_its_plate():
    network = nl.capacitor_network(nl.read(CASES / "model_capnet.spice"))
    unit = ("sky130_fd_pr__cap_mim_m3_1", 3.39, 3.39, 1.0)
    assert network.fixed == [unit]
    assert network.selects == {1: [unit], 2: [unit, unit]}
    assert network.feedback == [unit]
    assert network.bank == [("sky130_fd_pr__cap_mim_m3_1", 26.3, 26.3, 1.0)] * 2
    # unit k is on when code >= k
    assert [len(network.input_units(code)) for code in (0, 1, 2, 7)] == [1, 2, 4, 4]


def test_project_capnet_has_the_binary_array():
    network = nl.capacitor_network(nl.read(ROOT / "netlist" / "reapia_capnet.spice"))
    assert len(network.fixed) == 1 and len(network.feedback) == 1
    assert {k: len(v) for k, v in network.selects.items()} == {1: 1, 2: 2, 3: 4, 4: 8, 5: 16}
    assert len(network.bank) == 16
    assert [len(network.input_units(c)) for c in range(8)] == [1, 2, 4, 8, 16, 32, 32, 32]


def test_feedback_width_slip_changes_the_feedback_size_only():
    text = (CASES / "model_capnet.spice").read_text().replace(
        "xfp  vgp fp reapia_capnet_cu", "xfp  vgp fp sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.39")
    network = nl.capacitor_network(nl.parse(text))
    assert network.feedback == [("sky130_fd_pr__cap_mim_m3_1", 3.6, 3.39, 1.0)]
    assert network.fixed == [("sky130_fd_pr__cap_mim_m3_1", 3.39, 3.39, 1.0)]


def test_missing_feedback_cap_fails():
    text = (CASES / "model_capnet.spice").read_text().replace("xfp  vgp fp reapia_capnet_cu\n", "")
    with pytest.raises(nl.NetlistError):
        nl.capacitor_network(nl.parse(text))


def test_garbled_size_fails():
    library = nl.read(CASES / "model_garbled.spice")
    device = nl.flatten(library, "reapia_capnet_cu")[0]
    with pytest.raises(nl.NetlistError):
        nl.mim_key(device)


def test_unclosed_subcircuit_and_missing_file_fail():
    with pytest.raises(nl.NetlistError):
        nl.parse(".subckt a x y\nr1 x y 1k\n")
    with pytest.raises(nl.NetlistError):
        nl.read(CASES / "model_no_such_file.spice")


def test_flatten_names_inner_nets_by_path():
    devices = nl.flatten(nl.read(CASES / "model_capnet.spice"), "reapia_capnet")
    paths = {d.path: d for d in devices}
    assert paths["xap.xu2b.xc"].nodes == ["vgp", "xap.p2"]
    assert paths["xap.xs1.xm"].inside("reapia_capnet_bssel")


def test_device_group_sums_one_sides_area():
    text = """.subckt core vgp da tail vss
x1 da vgp tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.6
x2 tail vgp da vss sky130_fd_pr__nfet_01v8 w=5 l=0.6
x3 db vgn tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.6
.ends"""
    devices = nl.flatten(nl.parse(text), "core")
    group = nl.device_group(devices, "nfet_01v8", "vgp", "da")
    assert group.area == pytest.approx(6.0)
    assert len(group.paths) == 2
    with pytest.raises(nl.NetlistError):
        nl.device_group(devices, "pfet_01v8", "vgp", "da")


# ---- the loop's equations ---------------------------------------------------------

def test_epsilon_hand_case():
    # 1/(A0 beta) = 1/(1e4 0.02) = 0.5%, 4 fchop C_rc/(gm1 beta) = 4e6 30f/(600u 0.02) = 1%,
    # -4 fchop D = -4e6 2n = -0.8%
    eps = loop.gain_epsilon(beta=0.02, gm1=600e-6, a0=1e4, c_rc=30e-15, d_edge=2e-9, fchop=1e6)
    assert eps == pytest.approx(0.007)
    # a step that arrives late (negative D) adds to the loss
    assert loop.gain_epsilon(0.02, 600e-6, 1e4, 30e-15, -2e-9, 1e6) == pytest.approx(0.023)


def test_plan_formula_is_the_recharge_of_cfb_alone():
    c_fb, c_tot, gm1, a0, f = 25e-15, 1.25e-12, 500e-6, 1e4, 1e6
    beta = c_fb / c_tot
    plan = loop.plan_epsilon(c_tot, beta, gm1, a0, f)
    assert plan == pytest.approx(4 * f * c_tot / gm1 + 1 / (a0 * beta))
    assert plan == pytest.approx(loop.gain_epsilon(beta, gm1, a0, c_fb, 0.0, f))
    assert plan == pytest.approx(0.01 + 0.005)


def test_gain_error_db_hand_case():
    assert loop.gain_error_db(32.0, 1.0, 0.01, 32) == pytest.approx(20 * math.log10(1 / 1.01))
    assert loop.gain_error_db(32.0, 1.0, 0.01, 32) == pytest.approx(-0.0864, abs=1e-4)
    # a feedback cap 6% too wide reads about -0.5 dB
    assert loop.gain_error_db(32.0, 1.06, 0.0, 32) == pytest.approx(-0.506, abs=1e-3)


def test_missing_or_garbled_inputs_fail():
    for bad in (None, float("nan"), "0.02"):
        with pytest.raises(loop.ModelError):
            loop.gain_epsilon(bad, 600e-6, 1e4, 30e-15, 2e-9, 1e6)
    with pytest.raises(loop.ModelError):
        loop.gain_epsilon(0.02, -600e-6, 1e4, 30e-15, 2e-9, 1e6)
    with pytest.raises(loop.ModelError):
        loop.gain_error_db(32.0, 1.0, -1.5, 32)


def test_time_constant_and_period_averages():
    assert loop.loop_time_constant(20e-12, 0.02, 500e-6) == pytest.approx(2e-6)
    # released at 0, tau 1 us: the first period's average is 1 - tau (1 - e^-1) / T
    first = loop.period_averages(0.0, 1e-6, 1.0, 1, 0.0, 1e-6)[0]
    assert first == pytest.approx(1 - (1 - math.exp(-1)))


def test_wake_time_counts_whole_periods_from_enable():
    # a loop far faster than a period settles in the first period after release
    assert loop.wake_time(0.0, 2.3e-6, 1e-9, 1e-6) == pytest.approx(3e-6)
    # tau 1 us: period k falls short by e^-k (1 - 1/e): 1.6e-3 at k = 6, 5.8e-4 at k = 7
    assert loop.wake_time(0.0, 0.0, 1e-6, 1e-6) == pytest.approx(7e-6)
    with pytest.raises(loop.ModelError):
        loop.wake_time(1e-6, 0.5e-6, 1e-6, 1e-6)


def test_triangle_and_folded_statistic():
    assert loop.triangle_ripple(500e-6, 1e-3, 20e-12, 1e-6) == pytest.approx(12.5e-3)
    assert loop.triangle_ripple(500e-6, -1e-3, 20e-12, 1e-6) == pytest.approx(12.5e-3)
    assert loop.folded_magnitude_mean_3sigma(1.0) == pytest.approx(2.6063, abs=1e-4)
    assert loop.folded_magnitude_mean_3sigma(2.0, 1.0) == pytest.approx(6.2126, abs=1e-4)


def test_offset_shares_hand_values():
    assert loop.sigma_vt(3.36, 72) == pytest.approx(0.396e-3, abs=1e-6)
    # the design review's PMOS cascode row: 2.3 uS over 612 uS, Ctot/Cin 1.6
    assert loop.cascode_share(2.3e-6, 612e-6, 1.6, 1.0) == pytest.approx(6.01e-3, abs=1e-5)
    assert loop.chopped_share(2.5e-3, 0.5, 1.6, 1.0) == pytest.approx(2e-3)
    assert loop.injection_share(10e-15, 1e3, 1e6) == pytest.approx(2e-5)
    share = loop.OffsetShare("x", -4e-3, 1e-3)
    assert share.share == pytest.approx(4e-6 * math.sqrt(2))
    assert loop.offset_sigma([share, share]) == pytest.approx(8e-6)


def test_noise_hand_values():
    assert loop.thermal_density(1e3, 300) == pytest.approx(4 * K * 300 * 1e3)
    assert math.sqrt(loop.thermal_density(2e3, 300)) == pytest.approx(5.76e-9, abs=1e-11)
    total = loop.input_noise_density(1e-16, [2e3], 300, 1.6, 1.0)
    assert total == pytest.approx(4 * K * 300 * 2e3 + 2.56e-16)
    assert loop.chopped_baseband(lambda f: 4e-16, 1e6) == pytest.approx(4e-16)
    # 1/f folds from the odd harmonics with weight 1/k^2 and 1/k: with one harmonic, its value
    assert loop.chopped_baseband(lambda f: 1e-10 / f, 1e6, harmonics=1) == pytest.approx(1e-16)
    assert loop.ktc_reset_noise(300, 1e-12) == pytest.approx(math.sqrt(2 * K * 300 / 1e-12))
    assert loop.ktc_reset_noise(300, 1e-12) == pytest.approx(91.0e-6, abs=0.1e-6)


# ---- the amplifier from its parameters --------------------------------------------

def parameters(**change):
    unit = 25e-15
    values = dict(
        fchop=1e6, temperature=300.0, c_fb=unit,
        c_in={code: unit * 2 ** min(code, 5) for code in range(8)},
        c_groups={k: unit * 2 ** (k - 1) for k in range(1, 6)},
        c_p=425e-15, c_out=20e-12, gm1=600e-6, a0=5e4, i_full=0.0, c_recharge=35e-15,
        v_full=0.6, r_source=1e3, r_ch1=150.0, r_select=300.0,
        ota_noise=(np.array([1e3, 1e7]), np.array([4e-16, 4e-16])),
        t_bgood=0.75e-6, reset_edges=8, logic_delay=3e-9, duty_error=-1e-3, x_delay=3e-9,
        areas={"pair": 72.0, "psource": 96.0, "nsink": 30.0, "pcascode": 33.0, "ncascode": 17.0},
        devices={"psource": {"gm": 380e-6, "gds": 2.3e-6}, "nsink": {"gm": 44e-6, "gds": 0.7e-6}},
        switch_areas={})
    values.update(change)
    return amplifier.Parameters(**values)


def test_parameters_reject_a_missing_one():
    with pytest.raises(loop.ModelError):
        parameters(gm1=None)
    with pytest.raises(loop.ModelError):
        parameters(c_in={0: 25e-15})
    with pytest.raises(loop.ModelError):
        parameters(ota_noise=(np.array([1e3, 1e7]), np.array([4e-16, -1.0])))


def test_gain_at_code_five_from_the_measured_core_current():
    # Ctot = 800 + 25 + 425 = 1250 fF, beta = 0.02. The core's full-scale current
    # of +7.2 nA is what the step gives beyond the output conductance's -gm1 Vo/A0
    # = -7.344 nA: eps_core = -(i)/(gm1 beta Vo)
    p = parameters(i_full=7.2e-9)
    assert p.c_tot(5) == pytest.approx(1.25e-12)
    assert amplifier.core_epsilon(p) == pytest.approx(-7.2e-9 / (600e-6 * 0.02 * 0.6))
    # D = -(eps_core - 1/(A0 beta)) / (4 fchop)
    d = (7.2e-9 / (600e-6 * 0.02 * 0.6) + 1 / (5e4 * 0.02)) / 4e6
    assert amplifier.edge_time(p) == pytest.approx(d)
    terms = amplifier.epsilon_terms(p)
    assert terms["static"] == pytest.approx(0.001)
    assert terms["recharge"] == pytest.approx(4e6 * 35e-15 / (600e-6 * 0.02))
    assert terms["step"] == pytest.approx(-4e6 * d)
    eps = sum(terms.values())
    assert amplifier.gain_error_db(p) == pytest.approx(20 * math.log10(1 / (1 + eps)))


def test_gain_follows_the_feedback_cap():
    base = amplifier.gain_error_db(parameters())
    wide = amplifier.gain_error_db(parameters(c_fb=25e-15 * 1.06))
    assert wide - base == pytest.approx(-0.5, abs=0.03)


def test_staircase_step_moves_with_the_input_plates_time_constant():
    p = parameters(i_full=7.2e-9)
    tau5 = amplifier.x_time_constant(p, 5)
    # (1k + 150) 800 fF plus 300 Ohm on each group's share
    assert tau5 == pytest.approx(1150 * 800e-15 + 300 * 775e-15)
    assert amplifier.x_time_constant(p, 0) == pytest.approx(1150 * 25e-15)
    shift = tau5 - amplifier.x_time_constant(p, 0)
    assert amplifier.edge_time_at(p, 0) == pytest.approx(amplifier.edge_time(p) - shift)
    stairs = amplifier.staircase(p)
    assert stairs[6] == stairs[5] == stairs[7]
    assert set(stairs) == set(range(8))


def test_wake_time_on_the_wake_benchs_clock():
    p = parameters()
    wake, release = amplifier.wake_time(p)
    # enable 0.5 us, bias-good 1.25 us, synchroniser at the 2.0 us falling edge, eighth
    # rising edge after it at 9.5 us, plus 3 ns
    assert release == pytest.approx(9.003e-6)
    tau = amplifier.time_constant(p)
    assert wake == pytest.approx(loop.wake_time(0.5e-6, 9.503e-6, tau, 1e-6) )
    assert wake > release


def test_noise_density_and_chopped_density():
    p = parameters()
    # white OTA 20 nV at vg: (20 nV x 1.5625)^2 plus 2k + 300 Ohm and the selects
    expected = loop.thermal_density(2 * 1e3 + 300 + 2 * 300 * sum(
        (c / 800e-15) ** 2 for c in p.c_groups.values()), 300) + 4e-16 * 1.5625 ** 2
    assert float(amplifier.noise_density(p, 1e6)) == pytest.approx(expected)
    assert amplifier.chopped_density(p) == pytest.approx(expected)


def test_offset_and_ripple_estimates():
    p = parameters()
    sigma = amplifier.ota_offset_sigma(p)
    pair = 3.36e-3 / math.sqrt(72) * math.sqrt(2)
    assert sigma > pair
    off = amplifier.offset(p)
    assert off["mean3sigma"] == pytest.approx(abs(off["mean"]) + 3 * off["sigma"])
    # the cascode rows dominate at a 0.1% duty error
    names = [s.name for s in amplifier.offset_shares(p)]
    assert names[:5] == ["input_pair", "pmos_sources", "nmos_sinks", "pmos_cascode", "nmos_cascode"]
    rip = amplifier.ripple(p)
    assert rip["triangle_per_mv"] == pytest.approx(600e-6 * 1e-3 * 0.5e-6 / 20e-12)


# ---- duty-cycled noise --------------------------------------------------------------

def test_slot_average_of_white_noise_without_a_loop():
    # tau far below a step: the average of N samples of variance S/(2 dt) has variance S/(2 W)
    averages = slots.simulate(4e-16, 1e-12, 0.0, 0.0, 16e-6, 10000, dt=62.5e-9)
    assert np.std(averages) == pytest.approx(math.sqrt(4e-16 / (2 * 16e-6)), rel=0.03)


def test_slot_average_through_the_loop_matches_the_analytic_figure():
    tau, window = 1.7e-6, 16e-6
    averages = slots.simulate(4e-16, tau, 0.0, 20e-6, window, 10000, dt=62.5e-9)
    assert np.std(averages) == pytest.approx(slots.analytic_rms(4e-16, tau, window), rel=0.04)
    assert slots.analytic_rms(4e-16, tau, window) == pytest.approx(
        math.sqrt(4e-16 / 32e-6 * (1 - 1.7 / 16 * (1 - math.exp(-16 / 1.7)))))


def test_slots_are_seeded_and_the_reset_sample_adds():
    first = slots.simulate(4e-16, 1.7e-6, 0.0, 10e-6, 16e-6, 200, seed=7, dt=62.5e-9)
    again = slots.simulate(4e-16, 1.7e-6, 0.0, 10e-6, 16e-6, 200, seed=7, dt=62.5e-9)
    assert np.array_equal(first, again)
    bigger = slots.simulate(4e-16, 1.7e-6, 0.0, 10e-6, 16e-6, 4000, ktc_sigma=1e-3, ktc_gain=0.01,
                            seed=3, dt=62.5e-9)
    plain = slots.simulate(4e-16, 1.7e-6, 0.0, 10e-6, 16e-6, 4000, seed=3, dt=62.5e-9)
    assert np.std(bigger) ** 2 - np.std(plain) ** 2 == pytest.approx(1e-10, rel=0.15)
    with pytest.raises(loop.ModelError):
        slots.simulate(4e-16, 1.7e-6, 10e-6, 5e-6, 16e-6, 100)


# ---- the transistors' gain from the short run ------------------------------------------

def test_extrapolation_of_a_geometric_sequence():
    y = [0.6 - 0.06 * 0.56 ** k for k in range(3)]
    assert amp.ratio_of(y) == pytest.approx(0.56)
    assert amp.extrapolate(y, 0.56) == pytest.approx(0.6)
    with pytest.raises(amp.AmpError):
        amp.ratio_of([0.5, 0.6, 0.8])          # growing
    with pytest.raises(amp.AmpError):
        amp.ratio_of([0.5, 0.6, 0.55])         # ringing


def test_gain_from_both_polarities():
    r = 0.56
    plus = [0.6 * 1.003 + 0.03 * r ** k for k in range(3)]
    minus = [-0.6 * 1.001 + 0.004 * r ** k for k in range(2)]
    result = amp.gain_from(plus, minus, 0.01875, -0.01875)
    assert result.errors_db[0] == pytest.approx(20 * math.log10(1.003))
    assert result.errors_db[1] == pytest.approx(20 * math.log10(1.001))
    assert result.error_db == result.errors_db[0]
    with pytest.raises(amp.AmpError):          # an input of the wrong sign
        amp.gain_from(plus, minus, 0.01875, 0.01875)
    with pytest.raises(amp.AmpError):          # a kick that missed by far
        amp.gain_from([0.2, 0.35, 0.45], minus, 0.01875, -0.01875)


def test_amp_run_read_from_its_table(tmp_path):
    t = np.arange(0, 12e-6, 2e-9)
    t_p0, t_flip = 3.6e-6, 3.6e-6 + 3.07e-6
    tau = 1.7e-6
    plus = 0.6 * 1.002 + 0.03 * np.exp(-(t - 3.65e-6) / tau)
    minus = -0.6 * 1.002 + 0.005 * np.exp(-(t - t_flip) / tau)
    vod = np.where(t < t_flip, plus, minus)
    vid = np.where(t < t_flip, 0.01875, -0.01875)
    done = np.where(t > 3.45e-6, 1.8, 0.0)
    with open(tmp_path / "amp.txt", "w") as handle:
        handle.write("time vod vid done\n")
        for row in zip(t, vod, vid, done):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")
    log = f"t_done = 3.45E-06\nt_p0 = {t_p0:.6E}\nt_flip = {t_flip:.6E}\n"
    result = amp.read(str(tmp_path), log)
    assert result.ratio == pytest.approx(math.exp(-1e-6 / tau), rel=1e-3)
    assert result.errors_db[0] == pytest.approx(20 * math.log10(1.002), abs=2e-4)
    assert result.errors_db[1] == pytest.approx(20 * math.log10(1.002), abs=2e-4)
    with pytest.raises(spice.SpiceError):
        amp.read(str(tmp_path), "t_done = 3.45E-06\n")


# ---- block measurements ---------------------------------------------------------------

def test_open_loop_gain_from_three_output_levels():
    gm1, a0 = 1e-3, 1e4
    vo = np.array([-0.6, 0.0, 0.6])
    current = -gm1 * vo / a0             # the output conductance's loss in both phases
    gain, phases, vos = blocks.open_loop_gain(current, current, gm1)
    assert gain == pytest.approx(a0)
    assert phases[0] == pytest.approx(a0) and phases[1] == pytest.approx(a0)
    assert vos == pytest.approx(0.0)
    # an unchopped offset: the same current in both phases at zero output
    gain, _, vos = blocks.open_loop_gain(current + 1e-9, current + 1e-9, gm1)
    assert vos == pytest.approx(-1e-6)
    with pytest.raises(blocks.BlockError):
        blocks.open_loop_gain(-current, -current, gm1)     # positive feedback
    with pytest.raises(blocks.BlockError):
        blocks.open_loop_gain(current[:2], current, gm1)


def test_transconductance_and_group_delay_from_an_ac_table():
    f = np.logspace(3, 8, 51)
    gm = 600e-6 * np.exp(-2j * np.pi * f * 3e-9)
    table = {"frequency": f, "gm_re": gm.real, "gm_im": gm.imag}
    gm1, delay = blocks.transconductance(table)
    assert gm1 == pytest.approx(600e-6, rel=1e-6)
    assert delay == pytest.approx(3e-9, rel=1e-3)


def test_generated_lines_follow_the_netlist():
    library = nl.read(CASES / "model_capnet.spice")
    keys = nl.capacitor_network(library).sizes()
    lines = blocks.mim_lines(keys).splitlines()
    assert lines == ["vmim1 mim1 0 dc 0 ac 1", "xmim1 mim1 0 sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39",
                     "vmim2 mim2 0 dc 0 ac 1", "xmim2 mim2 0 sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3"]
    text, count = blocks.parasitic_lines(nl.flatten(library, "reapia_capnet"))
    assert count == 4                     # both devices of each return switch on vg
    assert all(" pvg " in line for line in text.splitlines())
    switch = blocks.main_switch(library, "reapia_capnet_bsin")
    assert switch.params["w"] == "8"
    with pytest.raises(blocks.BlockError):
        blocks.body_net("nw")


# ---- edges and decks --------------------------------------------------------------------

def test_crossings_and_half_step():
    t = np.linspace(0, 10, 11)
    v = np.clip(t - 3, 0, 4)
    assert edges.crossing(t, v, 2.0) == pytest.approx(5.0)
    assert edges.half_step(t, v) == pytest.approx(5.0)
    assert edges.any_crossing(t, 4 - v, 2.0) == pytest.approx(5.0)
    with pytest.raises(edges.EdgeError):
        edges.crossing(t, v, 9.0)


def test_decimation_keeps_what_a_line_cannot_follow():
    t = np.linspace(0, 1, 101)
    assert list(edges.decimate(t, 2 * t, 1e-6)) == [0, 100]
    tent = np.minimum(t, 1 - t)
    kept = edges.decimate(t, tent, 1e-6)
    assert 50 in kept and len(kept) == 3
    noisy = np.sin(20 * t)
    kept = edges.decimate(t, noisy, 1e-3)
    rebuilt = np.interp(t, t[kept], noisy[kept])
    assert np.max(np.abs(rebuilt - noisy)) <= 1e-3


def test_bias_start_from_its_table(tmp_path):
    t = np.linspace(0, 12e-6, 1201)
    current = 5e-6 * (1 - np.exp(-np.clip(t - 0.5e-6, 0, None) / 0.2e-6))
    bgood = np.where(t > 0.9e-6, 1.8, 0.0)
    with open(tmp_path / "bias.txt", "w") as handle:
        handle.write("time ibias ibiasc bgood en\n")
        for row in zip(t, current, current, bgood, np.where(t > 0.1e-6, 1.8, 0)):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")
    bias = edges.read_bias(str(tmp_path))
    assert bias.t_bgood == pytest.approx(0.8e-6, abs=1e-8)
    assert bias.current == pytest.approx(5e-6, rel=1e-4)
    # within 10% once e^-(t - 0.5)/0.2 < 0.1: 0.5 + 0.46 us after 0, less the 0.1 us enable
    assert bias.t_settle == pytest.approx(0.5e-6 + 0.2e-6 * math.log(10) - 0.1e-6, abs=2e-8)


def test_template_fill_and_echoed_values(tmp_path):
    text = spice.fill("model_bias.sp", {"HEADER": "h", "NETLIST": "n", "VIBO": 1, "VIBC": 2})
    assert ".include h" in text and "vbo   bo   0 1" in text
    with pytest.raises(spice.SpiceError):
        spice.fill("model_bias.sp", {"HEADER": "h"})
    with pytest.raises(spice.SpiceError):
        spice.fill("model_bias.sp", {"HEADER": "h", "NETLIST": "n", "VIBO": 1, "VIBC": 2, "NONE": 3})
    values = spice.echoed("x = 1.5\ny = -2e-3\nnoise\n", ["x", "y"])
    assert values == {"x": 1.5, "y": -2e-3}
    with pytest.raises(spice.SpiceError):
        spice.echoed("x = 1.5\n", ["x", "z"])


def test_burst_sits_in_the_clocks_high_phases():
    points = spice.burst(1.8, end=2.5e-6, first=1).split()
    times = [float(points[k][:-1]) * 1e-9 for k in range(0, len(points), 2)]
    values = [float(points[k]) for k in range(1, len(points), 2)]
    rises = [times[k] for k in range(1, len(times)) if values[k] > values[k - 1]]
    assert len(rises) == 2 * spice.BURST_PULSES
    for t in rises:
        phase = (t - spice.CLOCK_START) % spice.PERIOD
        assert 0 <= phase < spice.PERIOD / 2 - 30e-9


def test_top_subcircuit_has_no_includes():
    text = spice.top_subckt()
    assert text.startswith(".subckt reapia ")
    assert ".include" not in text and text.rstrip().endswith(".ends")


def test_burst_that_ends_before_it_starts_fails():
    with pytest.raises(spice.SpiceError):
        spice.burst(1.8, end=3.09e-6, first=3)
    assert len(spice.burst(1.8, end=5.09e-6, first=3).split()) == 2 * (1 + 4 * 2 * spice.BURST_PULSES)
