import shutil
import sys
import time

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "flow"))
import flow
from flow import FlowError

REPORTS = {
    "6_setup_slow.rpt": "flow_setup_slow.rpt",
    "6_setup_fast.rpt": "flow_setup_fast.rpt",
    "6_hold_slow.rpt": "flow_hold_slow.rpt",
    "6_hold_fast.rpt": "flow_hold_fast.rpt",
    "6_drc.lyrdb": "flow_drc.lyrdb",
}
LOGS = {
    "5_2_route.json": "flow_route.json",
    "6_report.json": "flow_report.json",
}


def flow_tree(root, **cases):
    """A finished flow's tree under root, each report from its case in tests/cases."""
    for folder, files in (("reports", REPORTS), ("logs", LOGS)):
        directory = root / folder / flow.RUN
        directory.mkdir(parents=True, exist_ok=True)
        for name, case in files.items():
            case = cases.get(name, case)
            if case is not None:
                shutil.copy(CASES / case, directory / name)
    return root


def fake_orfs(tmp_path, monkeypatch, case):
    home = tmp_path / "orfs"
    home.mkdir()
    shutil.copy(CASES / case, home / "Makefile")
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setenv("CASES", str(CASES))
    monkeypatch.setenv("MAKEFLAGS", "-j8")
    return tmp_path / "work"


# KNOWN ANSWER
def test_figures_of_a_finished_flow(tmp_path):
    result = flow.figures(flow_tree(tmp_path))

    assert result["setup_slack_ns"] == pytest.approx(14.0337, abs=1e-4)
    assert result["hold_slack_ns"] == pytest.approx(0.1263, abs=1e-4)
    assert result["setup_slack_slow_ns"] == pytest.approx(14.0337, abs=1e-4)
    assert result["setup_slack_fast_ns"] == pytest.approx(14.4866, abs=1e-4)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.3758, abs=1e-4)
    assert result["hold_slack_fast_ns"] == pytest.approx(0.1263, abs=1e-4)
    assert result["drc_violations"] == 0
    assert result["antenna_violations"] == 0
    assert result["gds_drc_violations"] == 1
    assert result["gds_density_misses"] == 3
    assert result["core_area_um2"] == pytest.approx(3374.78)
    assert result["cell_count"] == 27


def test_routing_counts_are_not_swapped(tmp_path):
    result = flow.figures(flow_tree(tmp_path, **{"5_2_route.json": "flow_route_antenna.json"}))

    assert (result["drc_violations"], result["antenna_violations"], result["antenna_pins"]) == (2, 3, 5)


# WORST OF TWO CORNERS
@pytest.mark.parametrize("check, slow, fast, worst", [
    ("hold", "flow_hold_slow.rpt", "flow_hold_fast.rpt", 0.1263),
    ("hold", "flow_hold_slow_tight.rpt", "flow_hold_fast.rpt", 0.0412),
    ("setup", "flow_setup_slow.rpt", "flow_setup_fast.rpt", 14.0337),
    ("setup", "flow_setup_slow.rpt", "flow_setup_fast_violated.rpt", -0.0134),
])
def test_worst_slack_of_either_corner(tmp_path, check, slow, fast, worst):
    shutil.copy(CASES / slow, tmp_path / f"6_{check}_slow.rpt")
    shutil.copy(CASES / fast, tmp_path / f"6_{check}_fast.rpt")

    assert flow.worst_slack(tmp_path, check)[0] == pytest.approx(worst, abs=1e-4)


def test_worst_path_group_of_a_corner():
    assert flow.corner_slack(CASES / "flow_setup_slow.rpt", "slow") == pytest.approx(14.0337, abs=1e-4)
    assert flow.corner_slack(CASES / "flow_setup_fast_violated.rpt", "fast") == pytest.approx(-0.0134, abs=1e-4)


def test_violation_below_the_last_digit_stays_negative(tmp_path):
    report = tmp_path / "6_hold_fast.rpt"
    report.write_text((CASES / "flow_hold_fast.rpt").read_text().replace(
        "0.1263   slack (MET)", "-0.0000   slack (VIOLATED)"))

    assert flow.corner_slack(report, "fast") < 0


# MISSING OR GARBLED REPORTS
@pytest.mark.parametrize("case, message", [
    ("flow_setup_garbled.rpt", "unparsed slack line"),
    ("flow_setup_unsigned.rpt", "marked VIOLATED"),
    ("flow_no_paths.rpt", "holds no slack"),
    ("flow_setup_fast.rpt", "expected slow"),
])
def test_bad_corner_report_fails(case, message):
    with pytest.raises(FlowError, match=message):
        flow.corner_slack(CASES / case, "slow")


@pytest.mark.parametrize("name", list(REPORTS) + list(LOGS))
def test_missing_report_fails(tmp_path, name):
    with pytest.raises(FlowError, match=f"{name} is missing"):
        flow.figures(flow_tree(tmp_path, **{name: None}))


@pytest.mark.parametrize("name, case, message", [
    ("5_2_route.json", "flow_route_truncated.json", r"5_2_route.json: .*line 8"),
    ("5_2_route.json", "flow_report.json", "drc_errors is None"),
    ("6_report.json", "flow_route.json", "finish__timing__setup__ws is None"),
    ("6_drc.lyrdb", "flow_route.json", r"6_drc.lyrdb: .*line 1"),
    ("6_setup_slow.rpt", "flow_setup_garbled.rpt", "unparsed slack line"),
])
def test_garbled_report_fails(tmp_path, name, case, message):
    with pytest.raises(FlowError, match=message):
        flow.figures(flow_tree(tmp_path, **{name: case}))


def test_corner_reports_must_agree_with_the_metrics(tmp_path):
    with pytest.raises(FlowError, match="worst hold slack 0.0412"):
        flow.figures(flow_tree(tmp_path, **{"6_hold_slow.rpt": "flow_hold_slow_tight.rpt"}))


# FLOW RUN
def test_run_prints_the_figures(tmp_path, monkeypatch, capsys):
    work = fake_orfs(tmp_path, monkeypatch, "flow_orfs_passing.mk")
    monkeypatch.setattr(flow, "WORK", work)
    flow.main()

    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["setup_slack_ns"]) == pytest.approx(14.0337, abs=1e-4)
    assert float(printed["hold_slack_ns"]) == pytest.approx(0.1263, abs=1e-4)
    assert printed["drc_violations"] == "0" and printed["antenna_violations"] == "0"
    cores, config, *flags = (work / "arguments").read_text().split()
    assert cores == "2" and config == str(flow.CONFIG) and "-j8" not in flags


def test_failed_step_exits_with_its_error(tmp_path, monkeypatch, capsys):
    work = fake_orfs(tmp_path, monkeypatch, "flow_orfs_failing.mk")
    stale = flow_tree(work)
    monkeypatch.setattr(flow, "WORK", work)
    with pytest.raises(SystemExit) as done:
        flow.main()

    assert "do-2_4_floorplan_pdn: [ERROR PDN-0185]" in str(done.value.code)
    assert "\n" not in str(done.value.code)
    assert capsys.readouterr().out == ""
    assert not (stale / "reports").exists()


def test_hung_flow_is_stopped(tmp_path, monkeypatch):
    work = fake_orfs(tmp_path, monkeypatch, "flow_orfs_hanging.mk")
    start = time.monotonic()
    with pytest.raises(FlowError, match="ran past"):
        flow.run_flow(work, minutes=0.02)
    assert time.monotonic() - start < 20


def test_flow_home_must_hold_the_flow(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(FlowError, match="FLOW_HOME"):
        flow.run_flow(tmp_path / "work", minutes=1)
