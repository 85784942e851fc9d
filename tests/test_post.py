# ---------------------------------------------------------------------------
# test_post.py  bench figures from synthetic tables with known answers
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from reapia import measure as m
from reapia import post

CASES = Path(__file__).parent / "cases"
T = m.CHOP_PERIOD


def slot_table(gain_factor=1.0, tau=1.5e-6, t_enable=4e-6, vin=0.015, stop=100e-6):
    time = np.linspace(0, stop, int(stop / 10e-9) + 1)
    second = time >= 68e-6
    source = np.where(second, -vin, vin)
    after = np.clip(time - t_enable, 0, None)
    settle = 1 - np.exp(-after / tau)
    step = np.where(second, 1 - np.exp(-np.clip(time - 68e-6, 0, None) / tau), 0)
    vod = 32 * gain_factor * vin * (settle - 2 * step)
    ripple = 0.01 * np.where((time % T) < T / 2, 1, -1)
    window = ((time > 52e-6) & (time < 68e-6)) | ((time > 84e-6) & (time < 100e-6 - 0.5e-6))
    table = {
        "time": time,
        "vod": vod + np.where(time > t_enable, ripple, 0),
        "vid": source,
        "ivdd": np.where(time > t_enable, 90e-6, 50e-9),
        "en": np.where(time > t_enable, 1.8, 0.0),
        "win": window.astype(float),
        "voutp": 0.9 + vod / 2,
        "voutn": 0.9 - vod / 2,
    }
    return table


def test_windows_found_with_whole_periods():
    spans = post.windows(slot_table())
    assert len(spans) == 2
    assert spans[0][0] == pytest.approx(52e-6, abs=2e-8)
    assert spans[0][1] == 16
    assert spans[1][1] == 15


def wake_table(tau=1.5e-6, t_enable=0.5e-6, vin=0.015, stop=41e-6):
    """The wake deck's timeline: enable at 0.5 us, final window 36 to 40 us after it."""
    time = np.linspace(0, stop, int(stop / 10e-9) + 1)
    after = np.clip(time - t_enable, 0, None)
    vod = 32 * vin * (1 - np.exp(-after / tau))
    # a smooth chop ripple: a square wave's jump between two samples would move
    # each period's average by 0.4 mV, beyond the final window's flatness check
    ripple = 0.01 * np.sin(2 * np.pi * time / T)
    return {
        "time": time,
        "vod": vod + np.where(time > t_enable, ripple, 0),
        "vid": np.full_like(time, vin),
        "en": np.where(time > t_enable, 1.8, 0.0),
        "win": ((time > 36.5e-6) & (time < 40.5e-6)).astype(float),
    }


def test_slot_figures_known_answers():
    figures = post.slot(slot_table(gain_factor=0.99))
    assert figures["gain_error_db"] == pytest.approx(20 * math.log10(0.99), abs=2e-3)
    assert figures["i_active_ua"] == pytest.approx(90.0, rel=1e-3)


def test_slot_gain_error_catches_a_factor_of_two():
    assert post.slot(slot_table(gain_factor=0.5))["gain_error_db"] == pytest.approx(-6.02, abs=0.01)


def test_wake_time_known_answer():
    # 0.1% of final by per-period averages, about 7 tau of 1.5 us after enable
    assert 9.0 < post.wake(wake_table())["t_wake_us"] < 12.0


def test_slow_settling_shows_in_wake_time():
    fast = post.wake(wake_table(tau=1.5e-6))["t_wake_us"]
    slow = post.wake(wake_table(tau=3e-6))["t_wake_us"]
    assert slow == pytest.approx(2 * fast, rel=0.15)


def test_wake_fails_when_the_final_window_still_moves():
    # tau 10 us: still 0.5% per two periods at 37 us, so the final value is unsettled
    with pytest.raises(m.MeasureError, match="still moving"):
        post.wake(wake_table(tau=10e-6))


def test_wake_flat_check_reads_a_fall_too():
    table = wake_table(tau=10e-6)
    table["vod"] = -table["vod"]
    with pytest.raises(m.MeasureError, match="still moving"):
        post.wake(table)


def test_wake_time_counts_from_the_enable_edge():
    early = post.wake(wake_table(t_enable=0.5e-6))["t_wake_us"]
    late = post.wake(wake_table(t_enable=2.5e-6))["t_wake_us"]
    assert early == pytest.approx(late, abs=1.0)


def test_chop_offset_and_ripple():
    time = np.linspace(0, 40e-6, 40001)
    square = np.where((time % T) < T / 2, 1, -1)
    vod = np.where(time < 20e-6, 32 * 30e-6 + 0.02 * square, 0.48 + 0.03 * square)
    table = {"time": time, "vod": vod, "vid": np.where(time < 20e-6, 0.0, 0.015),
             "win": (((time > 3.99e-6) & (time < 20e-6)) | ((time > 24e-6) & (time < 39.5e-6))).astype(float)}
    figures = post.chop(table)
    assert figures["offset_uv"] == pytest.approx(30.0, abs=0.5)
    assert figures["ripple_mv"] == pytest.approx(60.0, abs=0.5)
    table["vod"] = -table["vod"]
    assert post.chop(table)["offset_uv"] == pytest.approx(-30.0, abs=0.5)


def test_chop_offset_window_with_input_fails():
    time = np.linspace(0, 10e-6, 1001)
    table = {"time": time, "vod": np.zeros_like(time), "vid": np.full_like(time, 0.015),
             "win": ((time > 2e-6) & (time < 9e-6)).astype(float)}
    with pytest.raises(m.MeasureError):
        post.chop(table)


def test_bias_settle_from_enable_and_ramp_picks_the_later():
    time = np.linspace(0, 30e-6, 30001)
    enable = np.where(time > 2e-6, 1.8, 0)
    ramp = np.clip((time - 1e-6) / 5e-6, 0, 1) * 1.8
    fast = np.where(time > 2e-6, 5e-6 * (1 - np.exp(-(time - 2e-6) / 1e-6)), 0)
    slow = np.where(time > 1e-6, 5e-6 * (1 - np.exp(-(time - 1e-6) / 2e-6)), 0)
    table = {"time": time, "en": enable, "vramp": ramp, "ibias_en": fast, "ibias_ramp": slow}
    figures = post.startup(table)
    assert figures["t_bias_enable_us"] == pytest.approx(1e6 * 1e-6 * math.log(10), rel=0.01)
    assert figures["t_bias_ramp_us"] == pytest.approx(1e6 * 2e-6 * math.log(10), abs=0.05)
    assert figures["t_bias_us"] == figures["t_bias_ramp_us"]
    table["ibias_en"], table["ibias_ramp"] = slow, fast
    assert post.startup(table)["t_bias_us"] == pytest.approx(figures["t_bias_us"], abs=1.1)


def test_window_marker_must_close():
    time = np.linspace(0, 5e-6, 501)
    table = {"time": time, "win": (time > 1e-6).astype(float)}
    with pytest.raises(m.MeasureError):
        post.windows(table)


def test_missing_table_fails_the_command(tmp_path, capsys):
    assert post.main(["slot", "--dir", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_command_prints_figures(tmp_path, capsys):
    table = slot_table()
    names = ["time", "vod", "vid", "ivdd", "en", "win", "voutp", "voutn"]
    rows = np.column_stack([table[name] for name in names])[::5]
    with open(tmp_path / "slot.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows)
    assert post.main(["slot", "--dir", str(tmp_path), "--plot", str(tmp_path / "slot.png")]) == 0
    printed = capsys.readouterr().out
    assert "gain_error_db = " in printed and "i_active_ua = " in printed
    assert (tmp_path / "slot.png").stat().st_size > 1000


def test_cmpm_error_worst_of_both_points_in_either_order():
    table = {"v-sweep": np.array([-0.65, 0.65]), "vod": np.array([0.65, -0.65]),
             "voc": np.array([0.88, 0.93]), "vcmref": np.array([0.9, 0.9])}
    assert post.cmpm(table)["cm_error_mv"] == pytest.approx(30.0)
    table["voc"] = table["voc"][::-1]
    assert post.cmpm(table)["cm_error_mv"] == pytest.approx(30.0)


def test_cmpm_needs_the_full_scale_points():
    table = {"v-sweep": np.array([-0.65, 0.65]), "vod": np.array([0.3, -0.3]),
             "voc": np.array([0.9, 0.9]), "vcmref": np.array([0.9, 0.9])}
    with pytest.raises(m.MeasureError):
        post.cmpm(table)


def test_r3_errors_against_the_pin_and_ladder_inputs():
    time = np.linspace(0, 120e-6, 12001)
    marks = [(34e-6, 42e-6), (70e-6, 78e-6), (106e-6, 114e-6)]
    window = np.zeros_like(time)
    for start, stop in marks:
        window[(time > start) & (time < stop)] = 1
    vod = np.select([time < 50e-6, time < 90e-6], [32 * 0.015, 16 * 0.015], 16 * 0.01875 * 0.98)
    table = {"time": time, "vod": vod, "vid": np.full_like(time, 0.015),
             "vtest": np.full_like(time, 0.01875), "win": window}
    figures = post.r3(table)
    assert figures["r3_gain32_error_db"] == pytest.approx(0.0, abs=1e-6)
    assert figures["r3_code_error_db"] == pytest.approx(0.0, abs=1e-6)
    assert figures["r3_test_error_db"] == pytest.approx(20 * math.log10(0.98), abs=1e-4)
    table["vtest"] = table["vid"]
    assert post.r3(table)["r3_test_error_db"] == pytest.approx(20 * math.log10(0.98 * 1.25), abs=1e-4)


def test_noise_read_between_grid_points_and_at_one():
    grid = np.logspace(4, 7, 61)
    density = 20e-9 * (1 + 1e5 / grid)
    table = {"frequency": grid, "vn": density}
    assert post.noise_at(table)["vn_nv_rthz"] == pytest.approx(22.0, rel=1e-3)
    assert post.noise_at(table, 3.3e5)["vn_nv_rthz"] == pytest.approx(20 * (1 + 1 / 3.3), rel=5e-3)
    with pytest.raises(m.MeasureError):
        post.noise_at(table, 2e7)


def gain_table(code=5, factor=0.99):
    """Full scale +/-0.6 V/G, one polarity a window, output scaled."""
    gain = m.nominal_gain(code)
    time = np.linspace(0, 51e-6, 5101)
    vin = np.where(time < 34e-6, 0.6 / gain, -0.6 / gain)
    window = ((time > 30e-6) & (time < 34e-6)) | ((time > 46e-6) & (time < 50e-6))
    return {
        "time": time,
        "vod": gain * factor * vin,
        "vid": vin,
        "en": np.where(time > 2e-6, 1.8, 0.0),
        "win": window.astype(float),
        "code": np.full_like(time, code),
        "voc": np.full_like(time, 0.9),
    }


def test_gain_figures_of_both_samplers():
    figures = post.gain(gain_table(code=5, factor=0.99))
    assert figures["gain_error_db"] == pytest.approx(20 * math.log10(0.99), abs=1e-4)
    figures = post.sampler(gain_table(code=5, factor=0.9))
    assert figures["sampler_gain_error_db"] == pytest.approx(20 * math.log10(0.9), abs=1e-4)
    assert post.gain(gain_table(code=0, factor=0.5))["gain_error_db"] == pytest.approx(-6.02, abs=0.01)


def test_gain_picks_the_worse_polarity_in_either_order():
    for first, second in ((0.99, 0.97), (0.97, 0.99)):
        table = gain_table(code=3)
        table["vod"] = np.where(table["time"] < 34e-6, first, second) * 8 * table["vid"]
        assert post.gain(table)["gain_error_db"] == pytest.approx(20 * math.log10(0.97), abs=1e-4)


def test_output_common_mode_known_answer_and_the_farther_window_in_either_order():
    table = gain_table()
    table["voc"] = np.full_like(table["time"], 0.95)
    assert post.gain(table)["out_cm_mv"] == pytest.approx(950.0, abs=1e-6)
    for first, second in ((0.95, 0.86), (0.86, 0.95)):
        table["voc"] = np.where(table["time"] < 34e-6, first, second)
        assert post.gain(table)["out_cm_mv"] == pytest.approx(950.0, abs=1e-6)
    table["voc"] = np.where(table["time"] < 34e-6, 0.92, 0.84)
    assert post.gain(table)["out_cm_mv"] == pytest.approx(840.0, abs=1e-6)


def test_gain_needs_a_steady_code_and_its_input():
    table = gain_table()
    table["code"][3000:] = 4
    with pytest.raises(m.MeasureError):
        post.gain(table)
    table = gain_table()
    del table["vid"]
    with pytest.raises(m.MeasureError):
        post.gain(table)
    table = gain_table()
    del table["voc"]
    with pytest.raises(m.MeasureError):
        post.gain(table)


# ---- test mode ---------------------------------------------------------------------

def sequencer_table(factors=(1.0, 1.0), codes=(0, 1), release=12.5e-6, stop=140.7e-6, strobe_output=None):
    """The sequencer's timeline: lsel and code 0 at release, 64 cycles a code,
    strobe in each code's 64th cycle; gin at code 6 before release."""
    time = np.linspace(0, stop, int(round(stop / 10e-9)) + 1)
    vtest = np.full_like(time, 1.2 / 64)
    running = time >= release
    code = np.where(running, np.where(time >= release + 64 * T, codes[1], codes[0]), 6)
    factor = np.where(time >= release + 64 * T, factors[1], factors[0])
    changes = [release, release + 64 * T]
    since = np.min([np.where(time >= c, time - c, np.inf) for c in changes], axis=0)
    settled = np.where(np.isfinite(since), 1 - np.exp(-np.clip(since - 8 * T, 0, None) / 0.5e-6), 0)
    settled = np.where(since < 8 * T, 0, settled)
    vod = np.where(running, (2.0 ** code) * factor * vtest * settled, 0)
    vod = vod + 0.002 * np.sin(2 * np.pi * time / T)
    strobe = np.zeros_like(time)
    for c in changes:
        inside = (time >= c + 63 * T) & (time < c + 64 * T)
        strobe[inside] = 1.0
        if strobe_output is not None:
            vod[inside] = strobe_output
    reset = np.where(time < 8.5e-6, 1.0, 0.0)
    for c in changes:
        reset[(time >= c + 2e-9) & (time < c + 8 * T)] = 1.0
    return {
        "time": time,
        "vod": vod,
        "vtest": vtest,
        "vstep": vtest * 0.999,
        "reset": reset,
        "en": (time > 0.5e-6).astype(float),
        "pulse": strobe,
        "select": running.astype(float),
        "code0": (code % 2).astype(float),
        "code1": ((code // 2) % 2).astype(float),
        "code2": ((code // 4) % 2).astype(float),
    }


def string_values(trial=0.17, head=115.0, body_per_um=114.0, length=11.0, extra=0.247, units=64):
    """Operating point of a string of units R(l) = head + body_per_um (l + extra)
    from 1.2 V, the step's unit longer by trial."""
    unit = head + body_per_um * (length + extra)
    longer = head + body_per_um * (length + trial + extra)
    current = 1.2 / ((units - 1) * unit + longer)
    return {"string_total": 1.2, "string_step": current * longer, "string_neighbour": current * unit,
            "unit_width": 2.85, "unit_length": length, "trial_length": trial,
            "body_extra": extra, "body_match": 2.06e-2, "head_match": 6.3e-2}


def expected_ladder_db(head=115.0, body_per_um=114.0, length=11.0, extra=0.247):
    body = body_per_um * (length + extra)
    share = body / (body + head)
    sigma = math.sqrt((2.06e-2 * share) ** 2 / (2.85 * length) + (6.3e-2 * (1 - share)) ** 2 / 2.85)
    return 20 * math.log10(1 + 3 * sigma * math.sqrt(63 / 64)), sigma


def test_testmode_figures_known_answers():
    figures = post.testmode(sequencer_table(factors=(0.99, 0.98)), string_values())
    assert figures["strobes"] == 2
    assert figures["entry_reset_us"] == pytest.approx(8.0, abs=0.02)
    assert figures["gain_error_code0_db"] == pytest.approx(20 * math.log10(0.99), abs=2e-4)
    assert figures["gain_error_code1_db"] == pytest.approx(20 * math.log10(0.98), abs=2e-4)
    assert figures["gain_error_db"] == figures["gain_error_code1_db"]
    assert figures["tap_step_code0_mv"] == pytest.approx(18.75 * 0.999, rel=1e-6)
    assert figures["tap_error_code1_db"] == pytest.approx(20 * math.log10(0.999), abs=1e-6)


def test_testmode_picks_the_worse_code_in_either_order():
    for factors in ((0.99, 1.03), (1.03, 0.99)):
        figures = post.testmode(sequencer_table(factors=factors), string_values())
        assert figures["gain_error_db"] == pytest.approx(20 * math.log10(1.03), abs=2e-4)


def test_testmode_catches_a_factor_of_two():
    figures = post.testmode(sequencer_table(factors=(1.0, 0.5)), string_values())
    assert figures["gain_error_db"] == pytest.approx(-6.02, abs=0.01)


def test_testmode_window_ends_at_the_strobe_rise():
    # an output of zero in each strobe cycle is outside the tester's window; a
    # window ending at the strobe's fall would read 1/32 less, -0.28 dB
    figures = post.testmode(sequencer_table(strobe_output=0.0), string_values())
    assert figures["gain_error_db"] == pytest.approx(0.0, abs=2e-3)


def test_testmode_counts_every_whole_strobe():
    table = sequencer_table(stop=205e-6)
    third = (table["time"] >= 12.5e-6 + 191 * T) & (table["time"] < 12.5e-6 + 192 * T)
    table["pulse"][third] = 1.0
    assert post.testmode(table, string_values())["strobes"] == 3


def test_testmode_needs_the_codes_in_order_with_lsel_high():
    with pytest.raises(m.MeasureError, match="code 1"):
        post.testmode(sequencer_table(codes=(1, 0)), string_values())
    table = sequencer_table()
    table["select"][(table["time"] > 60e-6) & (table["time"] < 61e-6)] = 0.0
    with pytest.raises(m.MeasureError, match="lsel"):
        post.testmode(table, string_values())


def test_testmode_fails_with_one_strobe_or_a_missing_column():
    table = sequencer_table(stop=100e-6)
    with pytest.raises(m.MeasureError, match="1 strobes"):
        post.testmode(table, string_values())
    table = sequencer_table()
    del table["vstep"]
    with pytest.raises(m.MeasureError):
        post.testmode(table, string_values())
    values = string_values()
    del values["head_match"]
    with pytest.raises(m.MeasureError):
        post.testmode(sequencer_table(), values)


def test_ladder_step_known_answer_and_trial_independence():
    expected, sigma = expected_ladder_db()
    for trial in (0.05, 0.17, 0.5):
        figures = post.ladder(string_values(trial=trial))
        assert figures["ladder_step_3sigma_db"] == pytest.approx(expected, rel=1e-2)
        assert figures["ladder_unit_sigma_pct"] == pytest.approx(sigma * 100, rel=1e-6)
    # a longer unit halves the head's share and the body's sigma falls with sqrt(l)
    longer, _ = expected_ladder_db(length=22.0)
    assert post.ladder(string_values(length=22.0))["ladder_step_3sigma_db"] == pytest.approx(longer, rel=1e-2)
    assert longer < 0.75 * expected


def test_ladder_head_matching_counts():
    values = string_values()
    values["head_match"] = 0.0
    body_only = post.ladder(values)["ladder_step_3sigma_db"]
    share = 114.0 * 11.247 / (114.0 * 11.247 + 115.0)
    assert body_only == pytest.approx(20 * math.log10(1 + 3 * 2.06e-2 * share / math.sqrt(2.85 * 11)
                                                      * math.sqrt(63 / 64)), rel=1e-2)
    assert body_only < post.ladder(string_values())["ladder_step_3sigma_db"]


def test_ladder_fails_on_a_shorter_or_unchanged_unit():
    for ratio in (0.99, 1.0):
        values = string_values()
        values["string_step"] = values["string_neighbour"] * ratio
        with pytest.raises(m.MeasureError):
            post.ladder(values)


def write_testmode_run(folder, table):
    names = list(table)
    with open(folder / "testmode.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name][::10] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_testmode_command_reads_both_files(tmp_path, capsys):
    write_testmode_run(tmp_path, sequencer_table(factors=(0.99, 0.99)))
    (tmp_path / "testmode_ladder.txt").write_text((CASES / "testmode_ladder.txt").read_text())
    assert post.main(["testmode", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "strobes = 2\n" in out
    assert "gain_error_db = -0.087" in out
    assert "ladder_step_3sigma_db = " in out


def test_testmode_command_fails_on_a_garbled_or_missing_ladder_file(tmp_path, capsys):
    write_testmode_run(tmp_path, sequencer_table())
    assert post.main(["testmode", "--dir", str(tmp_path)]) == 1
    (tmp_path / "testmode_ladder.txt").write_text((CASES / "testmode_ladder_garbled.txt").read_text())
    assert post.main(["testmode", "--dir", str(tmp_path)]) == 1


def full_scale_table(factor=1.0, code=5, select=1.0):
    time = np.linspace(0, 26.5e-6, 2651)
    vtest = np.full_like(time, 1.2 / 64)
    vod = (2 ** min(code, 5)) * factor * vtest * (1 - np.exp(-np.clip(time - 9e-6, 0, None) / 1e-6))
    return {
        "time": time,
        "vod": vod + 0.01 * np.sin(2 * np.pi * time / T),
        "vtest": vtest,
        "vstep": vtest,
        "win": ((time >= 21.5e-6) & (time < 25.5e-6)).astype(float),
        "select": np.full_like(time, select),
        "code0": np.full_like(time, code % 2),
        "code1": np.full_like(time, (code // 2) % 2),
        "code2": np.full_like(time, code // 4),
    }


def test_testfs_full_scale_known_answer():
    figures = post.testfs(full_scale_table(factor=0.98))
    assert figures["gain_error_db"] == pytest.approx(20 * math.log10(0.98), abs=2e-3)
    assert figures["vod_v"] == pytest.approx(0.6 * 0.98, rel=2e-3)
    assert post.testfs(full_scale_table(factor=0.5))["gain_error_db"] == pytest.approx(-6.02, abs=0.01)


def test_testfs_needs_the_test_input_and_its_code():
    with pytest.raises(m.MeasureError, match="lsel"):
        post.testfs(full_scale_table(select=0.0))
    # the nominal gain is the pins' code, 16 here
    assert post.testfs(full_scale_table(code=4))["gain_error_db"] == pytest.approx(0.0, abs=2e-3)


def test_testmode_needs_the_entry_to_find_vg_floating_and_restart_the_reset():
    table = sequencer_table()
    table["reset"] = np.where(table["time"] < 13e-6, 1.0, 0.0)
    with pytest.raises(m.MeasureError, match="before the first reset ended"):
        post.testmode(table, string_values())
    table = sequencer_table()
    table["reset"] = np.where(table["time"] < 8.5e-6, 1.0, 0.0)
    with pytest.raises(m.MeasureError, match="no reset restart"):
        post.testmode(table, string_values())
    table = sequencer_table()
    table["reset"][(table["time"] >= 12.5e-6) & (table["time"] < 50e-6)] = 1.0
    with pytest.raises(m.MeasureError, match="first window"):
        post.testmode(table, string_values())


# ---- the sequencer's supply header ------------------------------------------------

SEQ_VDD = 1.8
SEQ_WAKES = (2e-6, 12e-6)
SEQ_SLEEP = 10e-6


def seqpwr_table(rail_tau=50e-9, ens_delay=400e-9, dip=0.08, rail_top=1.0, stop=16e-6):
    """Wakes at 2 and 12 us, en low at 10 us, on a 1 ns grid: the rail rises
    as 1 - exp(-t/rail_tau) (90% at rail_tau ln 10) and falls with 100 ns; ens
    crosses half vdd ens_delay after en rises and 1 ns after it falls; the
    rail dips by dip at the rising clock edges 3.5 to 9.5 us and recovers in
    30 ns; the outputs follow the rail, d3 falling with 150 ns after en; the
    sleep instance draws 25 pA with a whole-period ripple."""
    time = np.linspace(0, stop, int(round(stop / 1e-9)) + 1)
    vdd = np.full_like(time, SEQ_VDD)
    (wake1, wake2), fall = SEQ_WAKES, SEQ_SLEEP

    def ramp(edge, width):
        return np.clip((time - edge) / width + 0.5, 0, 1)

    enable = SEQ_VDD * (ramp(wake1, 2e-9) - ramp(fall, 2e-9) + ramp(wake2, 2e-9))
    delayed = SEQ_VDD * (ramp(wake1 + ens_delay, 1e-9) - ramp(fall + 1e-9, 1e-9)
                         + ramp(wake2 + ens_delay, 1e-9))

    def rise(edge):
        return np.where(time >= edge, 1 - np.exp(-np.clip(time - edge, 0, None) / rail_tau), 0)

    def decay(edge, tau):
        return np.where(time >= edge, np.exp(-np.clip(time - edge, 0, None) / tau), 1)

    up = np.where(time < fall, rise(wake1), rise(wake2))
    rail = SEQ_VDD * rail_top * np.where((time >= fall) & (time < wake2), decay(fall, 100e-9), up)
    for k in range(3, 10):
        edge = k * 1e-6 + 0.5e-6 - 1e-12
        rail = rail - np.where(time >= edge, dip * np.exp(-np.clip(time - edge, 0, None) / 30e-9), 0)
    table = {"time": time, "vdd": vdd, "en": enable, "vvdd": rail, "ens": delayed}
    for k in range(5):
        table[f"d{k}"] = rail.copy()
    slow = SEQ_VDD * rail_top * decay(fall, 150e-9)
    sleeping = (time >= fall) & (time < wake2)
    table["d3"] = np.where(sleeping, slow, rail)
    table["isleep"] = 25e-12 + 5e-12 * np.sin(2 * np.pi * time / T)
    table["wsleep"] = ((time > 1e-6) & (time < 9e-6)).astype(float)
    table["wdroop"] = ((time > 3.2e-6) & (time < 9.8e-6)).astype(float)
    return table


def test_seqpwr_known_answers():
    figures = post.seqpwr(seqpwr_table())
    rise = 50e-9 * math.log(10) * 1e9
    assert figures["i_sleep_na"] == pytest.approx(0.025, rel=1e-3)
    assert figures["t_rail_ns"] == pytest.approx(rise, abs=0.5)
    assert figures["ens_margin_ns"] == pytest.approx(400 - rise, abs=0.5)
    assert figures["ens_fall_ns"] == pytest.approx(1.0, abs=0.1)
    assert figures["clamp_ns"] == pytest.approx(150 * math.log(10), abs=0.5)
    assert figures["droop_mv"] == pytest.approx(80.0, abs=0.1)


def test_seqpwr_catches_a_doubled_droop_and_a_slow_rail():
    assert post.seqpwr(seqpwr_table(dip=0.16))["droop_mv"] == pytest.approx(160.0, abs=0.1)
    slow = post.seqpwr(seqpwr_table(rail_tau=100e-9))
    assert slow["t_rail_ns"] == pytest.approx(100 * math.log(10), abs=0.5)
    assert slow["ens_margin_ns"] == pytest.approx(400 - 100 * math.log(10), abs=0.5)


def test_seqpwr_margin_is_negative_when_ens_rises_before_the_rail():
    figures = post.seqpwr(seqpwr_table(ens_delay=50e-9))
    assert figures["ens_margin_ns"] == pytest.approx(50 - 50 * math.log(10), abs=0.5)


def test_seqpwr_fails_on_a_rail_that_never_comes_up():
    with pytest.raises(m.MeasureError, match="the rail does not rise"):
        post.seqpwr(seqpwr_table(rail_top=0.85))


def test_seqpwr_fails_on_a_clamp_held_while_enabled_or_ens_high_at_the_wake():
    table = seqpwr_table()
    table["d2"] = np.zeros_like(table["time"])
    with pytest.raises(m.MeasureError, match="a clamp holds it"):
        post.seqpwr(table)
    table = seqpwr_table()
    table["ens"] = np.full_like(table["time"], SEQ_VDD)
    with pytest.raises(m.MeasureError, match="ens already high"):
        post.seqpwr(table)


def test_seqpwr_fails_on_a_missing_column():
    table = seqpwr_table()
    del table["ens"]
    with pytest.raises(m.MeasureError, match="'ens' missing"):
        post.seqpwr(table)


def write_seqpwr_run(folder, table):
    names = ["time", "vdd", "en", "vvdd", "ens", "d0", "d1", "d2", "d3", "d4", "isleep", "wsleep", "wdroop"]
    rows = np.column_stack([table[name] for name in names])
    with open(folder / "seqpwr.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows)


def test_seqpwr_command_prints_figures_and_fails_on_a_garbled_or_missing_table(tmp_path, capsys):
    write_seqpwr_run(tmp_path, seqpwr_table())
    assert post.main(["seqpwr", "--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    for name in ("i_sleep_na", "t_rail_ns", "ens_margin_ns", "ens_fall_ns", "clamp_ns", "droop_mv"):
        assert f"{name} = " in printed
    lines = (tmp_path / "seqpwr.txt").read_text().splitlines()
    lines[100] = lines[100].replace(" ", " x", 1)
    (tmp_path / "seqpwr.txt").write_text("\n".join(lines) + "\n")
    assert post.main(["seqpwr", "--dir", str(tmp_path)]) == 1
    assert "could not convert" in capsys.readouterr().err
    (tmp_path / "seqpwr.txt").unlink()
    assert post.main(["seqpwr", "--dir", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


# ---- CH2's on resistance and the feedback plate's time constant (ron deck) ----------

def plate_values(levels, f=10e6):
    """The ron deck's values for a plate of R and C at each level: Z = R / (1 + j w R C)."""
    values = {"f": f}
    for level, (r, c) in levels.items():
        z = r / (1 + 2j * math.pi * f * r * c)
        key = f"{round(level * 100):03d}"
        values["zr" + key], values["zi" + key] = z.real, z.imag
    return values


def test_ch2_plate_known_rc():
    figures = post.ch2_plate(plate_values({0.55: (150.0, 60e-15), 0.85: (12.8e3, 85e-15),
                                           1.25: (370.0, 90e-15)}))
    assert figures["ron_max_kohm"] == pytest.approx(12.8, rel=1e-9)
    assert figures["ron_worst_v"] == pytest.approx(0.85)
    assert figures["tau_max_ns"] == pytest.approx(12.8e3 * 85e-15 * 1e9, rel=1e-9)
    assert figures["tau_worst_v"] == pytest.approx(0.85)


def test_ch2_plate_frequency_enters_the_time_constant():
    levels = {0.8: (5e3, 80e-15), 0.9: (11e3, 85e-15)}
    values = plate_values(levels)
    values["f"] = 20e6                    # the same impedance read as twice the frequency
    assert post.ch2_plate(values)["tau_max_ns"] == pytest.approx(11e3 * 85e-15 * 1e9 / 2, rel=1e-9)


def test_ch2_plate_worst_in_either_order():
    for levels in ({0.6: (1e3, 70e-15), 1.0: (9e3, 80e-15)}, {0.6: (9e3, 80e-15), 1.0: (1e3, 70e-15)}):
        figures = post.ch2_plate(plate_values(levels))
        assert figures["ron_max_kohm"] == pytest.approx(9.0, rel=1e-9)
        assert figures["tau_max_ns"] == pytest.approx(0.72, rel=1e-9)


def test_ch2_plate_worst_resistance_and_time_constant_apart():
    figures = post.ch2_plate(plate_values({0.85: (10e3, 50e-15), 0.9: (8e3, 100e-15)}))
    assert figures["ron_worst_v"] == pytest.approx(0.85)
    assert figures["tau_worst_v"] == pytest.approx(0.9)
    assert figures["tau_max_ns"] == pytest.approx(0.8, rel=1e-9)


def test_ch2_plate_rejects_bad_input():
    good = plate_values({0.55: (150.0, 60e-15), 0.85: (12.8e3, 85e-15)})
    for broken in ({k: v for k, v in good.items() if k != "zi085"},          # a part missing
                   {k: v for k, v in good.items() if k != "f"},              # no frequency
                   {**good, "zi085": -good["zi085"]},                         # inductive, a sign swapped
                   {"f": 10e6, "zr085": good["zr085"], "zi085": good["zi085"]},  # one level only
                   {**good, "zx085": 1.0}):                                   # an unknown value
        with pytest.raises(m.MeasureError):
            post.ch2_plate(broken)


def test_ron_command_reads_the_deck_file(tmp_path, capsys):
    values = plate_values({0.55: (150.0, 60e-15), 0.85: (12.8e3, 85e-15)})
    (tmp_path / "ron.txt").write_text("".join(f"{k} = {v:.10e}\n" for k, v in values.items()))
    assert post.main(["ron", "--dir", str(tmp_path)]) == 0
    assert "ron_max_kohm = 12.8" in capsys.readouterr().out
    (tmp_path / "ron.txt").write_text("f = 1e7\nzr085 = oops\n")
    assert post.main(["ron", "--dir", str(tmp_path)]) == 1
    (tmp_path / "ron.txt").unlink()
    assert post.main(["ron", "--dir", str(tmp_path)]) == 1
