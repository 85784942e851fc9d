# ---------------------------------------------------------------------------
# test_flow.py  known answers for the flow report reader
# ---------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "flow"))
import report as r  # noqa: E402

CASES = Path(__file__).parent / "cases" / "flow"
WORK = CASES / "work"
TAIL = Path("sky130hd") / "reapia_seq" / "base"
CORNERS_RPT = WORK / "reports" / TAIL / "6_corners.rpt"
DRC_RPT = WORK / "reports" / TAIL / "5_route_drc.rpt"
LYRDB = WORK / "reports" / TAIL / "6_drc.lyrdb"
ROUTE_LOG = WORK / "logs" / TAIL / "5_2_route.log"
METRICS = WORK / "logs" / TAIL / "6_report.json"
NETLIST = WORK / "results" / TAIL / "6_final.v"
MAGIC = WORK / "magic_drc.rpt"
LIBERTY = CASES / "cells.lib"


def written(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# ---- slack --------------------------------------------------------------------

def test_corner_slacks_take_each_corners_worst():
    slacks = r.corner_slacks(CORNERS_RPT, ["slow", "fast"])
    assert slacks[("slow", "setup")] == pytest.approx(299.503)
    assert slacks[("slow", "hold")] == pytest.approx(0.5465)
    assert slacks[("fast", "setup")] == pytest.approx(299.8694)
    assert slacks[("fast", "hold")] == pytest.approx(0.1308)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_slack_is_the_smaller_in_either_order(tmp_path, order):
    lines = ["slow hold 0.50 a", "fast hold 0.10 b", "slow setup 3.0 c", "fast setup 7.0 d"]
    path = written(tmp_path, "c.rpt", "\n".join(lines[::order]) + "\n")
    slacks = r.corner_slacks(path, ["slow", "fast"])
    metrics = {"finish__timing__setup__ws": 3.0, "finish__timing__hold__ws": 0.1}
    assert r.worst_slacks(slacks, metrics, path) == pytest.approx((3.0, 0.1))


def test_negative_slack_keeps_its_sign(tmp_path):
    path = written(tmp_path, "c.rpt", "slow setup -0.25 a\nslow hold 0.5 b\n")
    slacks = r.corner_slacks(path, ["slow"])
    metrics = {"finish__timing__setup__ws": -0.25, "finish__timing__hold__ws": 0.5}
    assert r.worst_slacks(slacks, metrics, path) == pytest.approx((-0.25, 0.5))


def test_slack_that_disagrees_with_the_flows_metrics_fails():
    slacks = r.corner_slacks(CORNERS_RPT, ["slow", "fast"])
    metrics = {"finish__timing__setup__ws": 299.503, "finish__timing__hold__ws": 0.2616}
    with pytest.raises(r.ReportError, match="hold slack"):
        r.worst_slacks(slacks, metrics, METRICS)


def test_a_corner_without_hold_slack_fails(tmp_path):
    path = written(tmp_path, "c.rpt", "slow setup 1.0 a\nslow hold 1.0 b\nfast setup 1.0 c\n")
    with pytest.raises(r.ReportError, match="no hold slack at corner fast"):
        r.corner_slacks(path, ["slow", "fast"])


@pytest.mark.parametrize("line", ["slow setup abc x", "slow setup nan x",
                                  "worst slack max 1.0", "typical setup 1.0 x"])
def test_garbled_corner_lines_fail(tmp_path, line):
    path = written(tmp_path, "c.rpt", f"slow hold 1.0 a\n{line}\n")
    with pytest.raises(r.ReportError):
        r.corner_slacks(path, ["slow", "fast"])


def test_missing_reports_fail(tmp_path):
    with pytest.raises(r.ReportError, match="missing"):
        r.corner_slacks(tmp_path / "none.rpt", ["slow"])
    with pytest.raises(r.ReportError, match="missing"):
        r.read_metrics(tmp_path / "none.json")


def test_metrics_that_are_not_numbers_fail(tmp_path):
    path = written(tmp_path, "m.json", '{"finish__timing__setup__ws": "1.0"}')
    with pytest.raises(r.ReportError, match="not a number"):
        r.metric(r.read_metrics(path), "finish__timing__setup__ws", path)
    with pytest.raises(r.ReportError, match="not JSON"):
        r.read_metrics(written(tmp_path, "g.json", "{finish"))


# ---- violations ---------------------------------------------------------------

def test_routing_drc_counts_the_reports_entries():
    assert r.routing_drc(DRC_RPT, ROUTE_LOG) == 2


def test_routing_drc_that_disagrees_with_the_log_fails(tmp_path):
    report = written(tmp_path, "d.rpt", DRC_RPT.read_text() + "violation type: Short\n")
    with pytest.raises(r.ReportError, match="counts 2"):
        r.routing_drc(report, ROUTE_LOG)


def test_routing_drc_without_a_final_count_fails(tmp_path):
    log = written(tmp_path, "r.log", "[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(r.ReportError, match="no final violation count"):
        r.routing_drc(DRC_RPT, log)


def test_an_empty_router_report_with_a_zero_count_is_zero(tmp_path):
    report = written(tmp_path, "d.rpt", "")
    log = written(tmp_path, "r.log", "[INFO DRT-0199]   Number of violations = 0.\n")
    assert r.routing_drc(report, log) == 0


def test_antenna_takes_the_last_check():
    assert r.antenna_nets(ROUTE_LOG) == 1


def test_antenna_without_a_check_fails(tmp_path):
    with pytest.raises(r.ReportError, match="no antenna check"):
        r.antenna_nets(written(tmp_path, "r.log", "[INFO DRT-0199]   Number of violations = 0.\n"))


def test_klayout_drc_counts_items():
    assert r.klayout_drc(LYRDB) == 3


@pytest.mark.parametrize("text", ["<report-database><categories>", "<other/>",
                                  "<report-database><items/></report-database>"])
def test_garbled_klayout_reports_fail(tmp_path, text):
    with pytest.raises(r.ReportError):
        r.klayout_drc(written(tmp_path, "d.lyrdb", text))


def test_magic_drc_reads_the_total():
    assert r.magic_drc(MAGIC) == 4


@pytest.mark.parametrize("text", [
    "bbox 0 0 10 10\ntotal 4\nrule 3 licon.8a\n",      # rules do not add up
    "bbox 0 0 10 10\nrule 1 licon.8a\n",               # no total
    "total 0\n",                                       # no layout box
    "bbox 0 0 0 10\ntotal 0\n",                        # an empty layout
    "bbox 0 0 10 10\ntotal 0\nNo errors found.\n",     # an unparsed line
])
def test_garbled_magic_reports_fail(tmp_path, text):
    with pytest.raises(r.ReportError):
        r.magic_drc(written(tmp_path, "m.rpt", text))


def test_electrical_violations_add_up():
    assert r.electrical(r.read_metrics(METRICS), METRICS) == 1


def test_electrical_without_a_count_fails():
    metrics = r.read_metrics(METRICS)
    del metrics["finish__timing__drv__max_cap"]
    with pytest.raises(r.ReportError, match="max_cap"):
        r.electrical(metrics, METRICS)


# ---- leakage ------------------------------------------------------------------

def test_liberty_leakage_reads_cell_level_values_only():
    leakage, volts = r.liberty_leakage(LIBERTY)
    assert leakage == pytest.approx({"cell_a": 10.0, "cell_b": 30.0, "cell_c": 1000.0})
    assert volts == pytest.approx(2.0)


def test_liberty_leakage_scales_its_unit(tmp_path):
    text = LIBERTY.read_text().replace('"1nW"', '"1uW"')
    leakage, _ = r.liberty_leakage(written(tmp_path, "u.lib", text))
    assert leakage["cell_a"] == pytest.approx(10000.0)


@pytest.mark.parametrize("old, new", [('leakage_power_unit : "1nW";', ""),
                                      ("nom_voltage : 2.0000000000;", ""),
                                      ("cell_leakage_power : 10.000000000;",
                                       "cell_leakage_power : ten;"),
                                      ("    }\n}\n", "    }\n}\n}\n")])
def test_garbled_liberty_fails(tmp_path, old, new):
    text = LIBERTY.read_text()
    assert old in text
    with pytest.raises(r.ReportError):
        r.liberty_leakage(written(tmp_path, "g.lib", text.replace(old, new)))


def test_netlist_cells_of_one_module():
    assert r.netlist_cells(NETLIST, "reapia_seq") == {"cell_a": 2, "cell_b": 1}


def test_netlist_without_the_module_fails():
    with pytest.raises(r.ReportError, match="no cells"):
        r.netlist_cells(NETLIST, "reapia_core")


def test_leakage_current_known_answer():
    leakage, volts = r.liberty_leakage(LIBERTY)
    cells = r.netlist_cells(NETLIST, "reapia_seq")
    assert r.leakage_na(cells, leakage, volts) == pytest.approx((2 * 10.0 + 30.0) / 2.0)


def test_a_cell_missing_from_the_library_fails():
    leakage, volts = r.liberty_leakage(LIBERTY)
    with pytest.raises(r.ReportError, match="cell_d"):
        r.leakage_na({"cell_a": 1, "cell_d": 1}, leakage, volts)


# ---- command ------------------------------------------------------------------

def test_command_prints_the_figures(capsys):
    status = r.main(["--work", str(WORK), "--magic-drc", str(MAGIC),
                     "--leakage-liberty", str(LIBERTY)])
    out = capsys.readouterr().out
    assert status == 0
    figures = [line for line in out.splitlines() if not line.startswith("#")]
    assert figures == ["setup_slack_ns = 299.503", "hold_slack_ns = 0.131",
                       "violations = 11", "leakage_na = 25.0"]


def test_command_fails_on_a_missing_report(tmp_path, capsys):
    work = tmp_path / "work"
    shutil.copytree(WORK, work)
    (work / "reports" / TAIL / "6_drc.lyrdb").unlink()
    status = r.main(["--work", str(work), "--magic-drc", str(work / "magic_drc.rpt"),
                     "--leakage-liberty", str(LIBERTY)])
    captured = capsys.readouterr()
    assert status == 1
    assert "violations =" not in captured.out
    assert "6_drc.lyrdb" in captured.err
