# ---------------------------------------------------------------------------
# test_spread.py  mismatch spreads from synthetic run folders
# ---------------------------------------------------------------------------
import math

import pytest

from reapia import measure as m
from reapia import spread


def write_runs(root, case, values, figure="gain_error_db", extra=""):
    for n, value in enumerate(values, start=1):
        run = root / f"{case}_sample_{n}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"{figure} = {value}\n{extra}")
    (root / case).mkdir(exist_ok=True)          # the nominal run is not a sample


def test_known_mean_and_sigma(tmp_path):
    write_runs(tmp_path, "ss_hot_code_5.0", [0.1, 0.2, 0.3])
    s = spread.spread(tmp_path, ["gain_error_db"], 3)[("ss_hot_code_5.0", "gain_error_db")]
    assert s["n"] == 3
    assert s["mean"] == pytest.approx(0.2)
    assert s["sigma"] == pytest.approx(0.1)            # N - 1: a factor sqrt(3/2) from N
    assert s["high"] == pytest.approx(0.5)
    assert s["low"] == pytest.approx(-0.1)
    assert (s["min"], s["max"]) == (0.1, 0.3)


def test_farthest_bound_in_either_order(tmp_path):
    for first, second in ((["0.0", "0.1"], ["-0.2", "-0.5"]), (["-0.2", "-0.5"], ["0.0", "0.1"])):
        root = tmp_path / first[1]
        write_runs(root, "ss_cold_code_0.0", first)
        write_runs(root, "ss_hot_code_5.0", second)
        result = spread.spread(root, ["gain_error_db"], 2)
        case, bound = spread.farthest(result, "gain_error_db")
        negative = "ss_cold_code_0.0" if first[1] == "-0.5" else "ss_hot_code_5.0"
        assert case == negative
        assert bound == pytest.approx(-0.35 - 3 * 0.3 / math.sqrt(2))


def test_missing_sample_figure_or_garbled_log_fails(tmp_path):
    write_runs(tmp_path / "a", "tt_code_5.0", [0.1, 0.2])
    with pytest.raises(m.MeasureError):
        spread.spread(tmp_path / "a", ["gain_error_db"], 3)        # fewer samples than asked
    with pytest.raises(m.MeasureError):
        spread.spread(tmp_path / "a", ["out_cm_mv"], 2)            # a figure not printed
    write_runs(tmp_path / "b", "tt_code_5.0", [0.1, 0.2])
    (tmp_path / "b" / "tt_code_5.0_sample_2" / "post.log").write_text("gain_error_db = oops\n")
    with pytest.raises(m.MeasureError):
        spread.spread(tmp_path / "b", ["gain_error_db"], 2)
    (tmp_path / "b" / "tt_code_5.0_sample_2" / "post.log").unlink()
    with pytest.raises(m.MeasureError):
        spread.spread(tmp_path / "b", ["gain_error_db"], 2)
    with pytest.raises(m.MeasureError):
        spread.spread(tmp_path / "none", ["gain_error_db"], 2)
    (tmp_path / "c").mkdir()
    with pytest.raises(m.MeasureError):
        spread.spread(tmp_path / "c", ["gain_error_db"], 2)       # no sample runs at all


def test_main_prints_the_bound_and_fails_on_a_short_case(tmp_path, capsys):
    write_runs(tmp_path, "ss_hot_code_5.0", [0.1, 0.2, 0.3], extra="out_cm_mv = 905\n")
    assert spread.main([str(tmp_path), "--samples", "3", "--figure", "gain_error_db", "--figure", "out_cm_mv"]) == 0
    assert "gain_error_3sigma_db = 0.5000" in capsys.readouterr().out
    assert spread.main([str(tmp_path), "--samples", "4", "--figure", "gain_error_db"]) == 1
