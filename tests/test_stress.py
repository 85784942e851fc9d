# ---------------------------------------------------------------------------
# test_stress.py  known answers for the device-voltage measurement
# ---------------------------------------------------------------------------
import shutil
from pathlib import Path

import numpy as np
import pytest

from reapia import stress as s

CASES = Path(__file__).parent / "cases"
DECK = CASES / "stress_deck.sp"
NET = CASES / "stress_net.spice"


def run(wave):
    rows, values, results = s.report(DECK, NET, CASES / wave)
    return {r["path"]: r for r in results}, values, rows


PAIR = s.PAIR_LIMIT + s.RESOLUTION              # the levels as read
JUNCTION = s.JUNCTION_LIMIT + s.RESOLUTION


def crossing(t0, t1, v0, v1, level):
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


# ---- the netlist ------------------------------------------------------------------

def test_devices_are_read_through_the_hierarchy_with_flattened_nodes():
    found = {d["path"]: d for d in s.devices(DECK, NET)}
    assert set(found) == {"xdut.xs.xn", "xdut.xs.xp"}     # not the logic cell's, nor the cap
    n, p = found["xdut.xs.xn"], found["xdut.xs.xp"]
    assert (n["type"], n["d"], n["g"], n["s"], n["b"]) == ("n", "a", "on", "b", "0")
    assert (p["type"], p["d"], p["g"], p["s"], p["b"]) == ("p", "a", "onb", "b", "xdut.xs.nw")
    assert n["cell"] == p["cell"] == "reapia_capnet_tgs"


def test_save_list_holds_only_the_nodes_read(tmp_path):
    shutil.copy(NET, tmp_path)
    deck = tmp_path / "stress_deck.sp"
    shutil.copy(DECK, deck)
    assert s.write_saves(deck, tmp_path / "stress_net.spice") == 5
    text = deck.read_text()
    assert "save v(a) v(b) v(on) v(onb) v(xdut.xs.nw)\n" in text
    assert f"wrdata {s.WAVE} v(a) v(b) v(on) v(onb) v(xdut.xs.nw)\n" in text
    assert "* stress:" not in text and "v(vdd)" not in text
    with pytest.raises(s.StressError):                  # markers already used
        s.write_saves(deck, tmp_path / "stress_net.spice")


def test_cells_are_chosen_by_pattern():
    found = s.devices(DECK, NET, cells=("reapia_capnet_t*",))
    assert {d["path"] for d in found} == {"xdut.xs.xn", "xdut.xs.xp"}
    found = s.devices(DECK, NET, cells=("inv",))
    assert {d["path"] for d in found} == {"xdut.xi.xn", "xdut.xi.xp"}


def test_no_device_found_fails():
    with pytest.raises(s.StressError, match="no devices"):
        s.devices(DECK, CASES / "stress_nocells.spice")


def test_an_instance_of_no_subcircuit_fails(tmp_path):
    net = tmp_path / "net.spice"
    net.write_text(NET.read_text().replace("xi on onbx vdd vss inv", "xi on onbx vdd vss invx"))
    with pytest.raises(s.StressError, match="no subcircuit invx"):
        s.devices(DECK, net)


def test_a_mosfet_card_the_tool_cannot_read_fails(tmp_path):
    net = tmp_path / "net.spice"
    net.write_text(NET.read_text().replace("xc a b sky130_fd_pr__cap_mim_m3_1 w=1 l=1", "m1 a on b vss nch"))
    with pytest.raises(s.StressError, match="MOSFET card"):
        s.devices(DECK, net)


def test_a_device_without_four_terminals_fails(tmp_path):
    net = tmp_path / "net.spice"
    net.write_text(NET.read_text().replace("xn a on  b vss sky130", "xn a on  b sky130"))
    with pytest.raises(s.StressError, match="terminals"):
        s.devices(DECK, net)


# ---- pairs --------------------------------------------------------------------------

def test_pulse_of_2v3_for_half_a_nanosecond_breaks_the_absolute_limit():
    results, values, _ = run("stress_pulse.txt")
    ds = results["xdut.xs.xn"]["kinds"]["d-s"]
    expected = crossing(1.51e-9, 1.52e-9, 2.3, 0.0, PAIR) - crossing(1.0e-9, 1.01e-9, 0.0, 2.3, PAIR)
    assert ds["peak"] == pytest.approx(2.3)
    assert ds["longest"] == pytest.approx(expected, abs=1e-14) and ds["longest"] < 1e-9
    # both devices carry a to b; beyond 2.2 V, however short
    assert results["xdut.xs.xn"]["broken"] and results["xdut.xs.xp"]["broken"]
    assert values["stress_violations"] == 2
    assert values["pair_over_2v2_devices"] == 2
    assert values["pair_peak_v"] == pytest.approx(2.3)


def test_plateau_of_2v0_breaks_the_limit_at_1p5_ns_and_not_at_0p8_ns():
    results, values, _ = run("stress_plateau_long.txt")
    ds = results["xdut.xs.xn"]["kinds"]["d-s"]
    assert ds["peak"] == pytest.approx(2.0)
    assert ds["longest"] == pytest.approx(1.5002e-9, abs=1e-14)
    assert values["stress_violations"] == 2              # both devices carry a to b
    assert values["pair_over_2v2_devices"] == 0
    results, values, _ = run("stress_plateau_short.txt")
    assert results["xdut.xs.xn"]["kinds"]["d-s"]["longest"] == pytest.approx(0.8002e-9, abs=1e-14)
    assert values["stress_violations"] == 0
    assert values["pair_longest_over_1v98_ns"] == pytest.approx(0.8002, abs=1e-5)


@pytest.mark.parametrize("wave", ["stress_two_short_first.txt", "stress_two_long_first.txt"])
def test_longest_excursion_is_picked_in_either_order(wave):
    results, values, _ = run(wave)
    ds = results["xdut.xs.xn"]["kinds"]["d-s"]
    assert ds["longest"] == pytest.approx(1.5002e-9, abs=1e-14)
    assert ds["total"] == pytest.approx(2.3004e-9, abs=1e-14)
    assert values["stress_violations"] == 2
    assert values["pair_total_over_1v98_ns"] == pytest.approx(2.3004, abs=1e-5)


def test_crossings_are_interpolated_between_samples():
    # one sample above 1.98 V, crossings half way along each 1 ns segment
    results, _, _ = run("stress_triangle.txt")
    ds = results["xdut.xs.xn"]["kinds"]["d-s"]
    assert ds["longest"] == pytest.approx(2 * (2.48 - PAIR) * 1e-9, abs=1e-15)
    assert ds["longest"] == pytest.approx(1.0e-9, abs=1e-13)
    assert ds["peak"] == pytest.approx(2.48)


def test_a_rail_reading_within_the_solver_tolerance_is_no_excursion():
    time = np.linspace(0, 100e-9, 101)
    rail = s.PAIR_LIMIT + np.where(time > 10e-9, 0.5 * s.RESOLUTION, 0.0)
    assert s.figure(time, rail, s.PAIR_LIMIT)["longest"] == 0.0
    assert s.figure(time, rail + s.RESOLUTION, s.PAIR_LIMIT)["longest"] == pytest.approx(90e-9, rel=0.02)


def test_level_held_for_a_nanosecond():
    # a 2 ns rise from 1.5 to 2.5 V and a 2 ns fall: above L for 4 (2.5 - L) ns
    time = np.array([0.0, 2e-9, 4e-9])
    value = np.array([1.5, 2.5, 1.5])
    assert s.held(time, value, 1.98, 1e-9) == pytest.approx(2.25 - s.RESOLUTION, abs=2e-4)
    assert s.held(time, value, 1.98, 3e-9) == 1.98            # beyond 1.98 V for 2.08 ns only
    results, values, _ = run("stress_plateau_long.txt")
    assert results["xdut.xs.xn"]["kinds"]["d-s"]["held"] == pytest.approx(2.0, abs=2e-4)
    assert values["pair_held_1ns_v"] == pytest.approx(2.0, abs=2e-4)
    results, values, _ = run("stress_plateau_short.txt")
    assert values["pair_held_1ns_v"] == s.PAIR_LIMIT


def test_excursions_at_the_record_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert s.excursions(time, np.array([3.0, 1.0, 1.0, 3.0]), 2.0) == pytest.approx([0.5, 0.5])
    assert len(s.excursions(time, np.ones(4), 2.0)) == 0


@pytest.mark.parametrize("high", ["xdut.xs.xn", "xdut.xs.xp"])
def test_each_cell_row_names_the_device_with_the_higher_peak(high):
    found = s.devices(DECK, NET)
    time = np.linspace(0, 10e-9, 11)
    flat = np.ones_like(time)
    on, onb = (1.9, 1.5) if high == "xdut.xs.xn" else (1.5, 1.9)
    volts = {"a": 0 * flat, "b": 0 * flat, "on": on * flat, "onb": onb * flat, "xdut.xs.nw": 1.9 * flat}
    rows = s.worst_rows(s.measure(found, time, volts))
    gs = [row for row in rows if row[1] == "g-s"][0]
    assert gs[2] == high and float(gs[3]) == pytest.approx(1.9)


# ---- gate to body while off ------------------------------------------------------

def test_gate_to_body_counts_only_while_the_channel_is_off():
    n = dict(type="n")
    g = np.array([2.1, 2.1, -0.2])        # on, on, off
    d = np.array([0.9, 0.9, 1.5])
    signals, _ = s.device_signals(dict(n, d="d", g="g", s="s", b="b"),
                                  {"d": d, "g": g, "s": d, "b": np.zeros(3)}.__getitem__)
    assert signals["g-b off"] == pytest.approx([0.0, 0.0, 0.2])
    # a pfet with its gate low is on; with its gate at the well it is off
    gp = np.array([-0.3, 1.8])
    sp = np.array([1.5, 1.5])
    signals, _ = s.device_signals(dict(type="p", d="d", g="g", s="s", b="b"),
                                  {"d": sp, "g": gp, "s": sp, "b": np.full(2, 1.8)}.__getitem__)
    assert signals["g-b off"] == pytest.approx([0.0, 0.0])
    gp = np.array([-0.3, -0.3])
    sp = np.array([0.0, 0.0])             # gate below source by 0.3: not below the threshold's 0.3, off
    signals, _ = s.device_signals(dict(type="p", d="d", g="g", s="s", b="b"),
                                  {"d": sp, "g": gp, "s": sp, "b": np.full(2, 1.8)}.__getitem__)
    assert signals["g-b off"] == pytest.approx([0.0, 0.0])


@pytest.mark.parametrize("points", [3, 4, 1001])
def test_gate_to_body_peak_at_turn_off_does_not_depend_on_the_samples(points):
    # gate falls from 2.0 to 0 V over 1 ns with source and drain at 1.4 V: the
    # channel turns off at g = 1.7 V, where g-b is 1.7 V
    found = [dict(path="x", cell="c", type="n", d="d", g="g", s="d", b="0")]
    time = np.linspace(0, 1e-9, points)
    volts = {"d": np.full(points, 1.4), "g": 2.0 * (1 - time / 1e-9)}
    gb = s.measure(found, time, volts)[0]["kinds"]["g-b off"]
    assert gb["peak"] == pytest.approx(1.7, abs=1e-9)


# ---- junctions -----------------------------------------------------------------------

def test_forward_junctions_of_nfet_and_pfet_with_their_signs():
    results, values, _ = run("stress_junctions.txt")
    n, p = results["xdut.xs.xn"]["kinds"], results["xdut.xs.xp"]["kinds"]
    nfet_time = crossing(3.0e-9, 3.5e-9, 0.6, -0.9, JUNCTION) - crossing(1.0e-9, 1.5e-9, -0.9, 0.6, JUNCTION)
    pfet_time = crossing(7.0e-9, 7.5e-9, 0.6, -0.9, JUNCTION) - crossing(6.0e-9, 6.5e-9, -0.9, 0.6, JUNCTION)
    # nfet: body (0 V) 0.6 V above the drain, never above its source (0.9 V)
    assert n["b-d"]["peak"] == pytest.approx(0.6)
    assert n["b-d"]["longest"] == pytest.approx(nfet_time, abs=1e-14)
    assert n["b-s"]["peak"] == pytest.approx(-0.9)
    # pfet: drain and source 0.6 V above the well; at rest 0.9 V below it
    assert p["b-d"]["peak"] == pytest.approx(0.6) and p["b-s"]["peak"] == pytest.approx(0.6)
    assert p["b-s"]["longest"] == pytest.approx(pfet_time, abs=1e-14)
    assert nfet_time > 1e-9 and pfet_time < 1e-9
    assert results["xdut.xs.xn"]["broken"] and not results["xdut.xs.xp"]["broken"]
    assert values["junction_forward_peak_v"] == pytest.approx(0.6)
    assert values["junction_held_1ns_v"] == pytest.approx(0.6, abs=2e-4)
    assert p["b-s"]["held"] == s.JUNCTION_LIMIT
    assert values["stress_violations"] == 1


# ---- bad inputs -------------------------------------------------------------------------

@pytest.mark.parametrize("wave, message", [("stress_missing_node.txt", "no column for xdut.xs.nw"),
                                           ("stress_truncated.txt", "fields"),
                                           ("stress_garbled.txt", "2..3"),
                                           ("no_such_wave.txt", "cannot read")])
def test_bad_waveform_fails(wave, message):
    with pytest.raises(s.StressError, match=message):
        run(wave)


def test_command_exits_non_zero_on_a_bad_input_and_zero_on_a_violation(tmp_path, capsys):
    assert s.main(["report", str(DECK), str(NET), str(CASES / "stress_truncated.txt")]) != 0
    assert s.main(["report", str(DECK), str(NET), str(CASES / "stress_pulse.txt"), "--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "stress_violations = 2\n" in out
    assert (tmp_path / "figures.txt").read_text() in out
    assert s.main(["saves", str(DECK), str(CASES / "stress_nocells.spice")]) != 0


def test_worst_over_cases_picks_the_higher_case_in_either_order(tmp_path):
    for name, wave in (("long", "stress_plateau_long.txt"), ("pulse", "stress_pulse.txt")):
        (tmp_path / name).mkdir()
        assert s.main(["report", str(DECK), str(NET), str(CASES / wave), "--out", str(tmp_path / name)]) == 0
    for order in (["long", "pulse"], ["pulse", "long"]):
        rows, values = s.worst_over([tmp_path / name for name in order])
        ds = [row for row in rows if row[2] == "d-s"][0]
        assert ds[0] == "pulse" and float(ds[4]) == pytest.approx(2.3)
        assert values["pair_longest_over_1v98_ns"] == (pytest.approx(1.5002, abs=1e-4), "long")
        assert values["pair_peak_v"] == (pytest.approx(2.3), "pulse")
