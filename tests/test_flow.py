import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ferrule.flow import DESIGN, measure

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "flow"


def flow_work(tmp_path, drc="route_drc_three.rpt", route="route_three.log", sta="sta_fast_hold.log", antennas=""):
    """A flow folder laid out as ORFS leaves it, from the case files; None leaves a file out."""
    reports = tmp_path / "reports" / DESIGN
    logs = tmp_path / "logs" / DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for name, target in ((drc, reports / "5_route_drc.rpt"), (route, logs / "5_2_route.log"), (sta, tmp_path / "sta.log")):
        if name is not None:
            shutil.copy(CASES / name, target)
    if antennas is not None:
        (reports / "drt_antennas.log").write_text(antennas)
    return tmp_path


def test_known_answer(tmp_path):
    # three DRC records and one net left after antenna repair; setup is worst
    # at slow, hold at fast
    figures = measure(flow_work(tmp_path, antennas="Net: _041_\n"))
    assert figures == {"violations": 4, "setup_slack_ns": 1.2345, "hold_slack_ns": 0.0950}


def test_worst_corner_in_other_order(tmp_path):
    # setup is worst and negative at fast, hold at slow
    figures = measure(flow_work(tmp_path, sta="sta_slow_hold.log", antennas="Net: _041_\n"))
    assert figures["setup_slack_ns"] == -0.2
    assert figures["hold_slack_ns"] == 0.0625


def test_clean_route(tmp_path):
    work = flow_work(tmp_path, drc="route_drc_clean.rpt", route="route_clean.log")
    assert measure(work)["violations"] == 0


BROKEN = {
    "garbled DRC report": ({"drc": "route_drc_garbled.rpt"}, "not a DRC report"),
    "missing DRC report": ({"drc": None}, "5_route_drc.rpt: no such file"),
    "report and router disagree": ({"route": "route_clean.log"}, "lists 3 violations, but the router ended with 0"),
    "missing route log": ({"route": None}, "5_2_route.log: no such file"),
    "missing antenna report": (
        {"drc": "route_drc_clean.rpt", "route": "route_clean.log", "antennas": None},
        "drt_antennas.log: no such file",
    ),
    "missing STA log": ({"sta": None}, "sta.log: no such file"),
    "garbled slack": ({"sta": "sta_garbled.log"}, "'9.84.45' is not a number"),
    "unconstrained hold": ({"sta": "sta_unconstrained.log"}, "no path was timed"),
    "timer warning": ({"sta": "sta_warning.log"}, "unconstrained endpoints"),
    "no slack at all": ({"sta": "route_three.log"}, "no setup slack at slow, fast"),
}


@pytest.mark.parametrize("name", BROKEN)
def test_bad_flow_fails(tmp_path, name):
    files, message = BROKEN[name]
    work = flow_work(tmp_path, **files)
    with pytest.raises(ValueError, match=message):
        measure(work)


def test_one_corner_missing(tmp_path):
    text = (CASES / "sta_fast_hold.log").read_text().replace("fast hold_slack_ns = 0.0950\n", "")
    work = flow_work(tmp_path, sta=None)
    (work / "sta.log").write_text(text)
    with pytest.raises(ValueError, match="no hold slack at fast"):
        measure(work)


def test_clean_count_with_antenna_report(tmp_path):
    work = flow_work(tmp_path, drc="route_drc_clean.rpt", route="route_clean.log", antennas="Net: _041_\n")
    with pytest.raises(ValueError, match="not empty"):
        measure(work)


def run_cli(work):
    return subprocess.run(
        [sys.executable, "-m", "ferrule.flow", str(work)], cwd=ROOT, capture_output=True, text=True
    )


def test_cli_prints_figures(tmp_path):
    result = run_cli(flow_work(tmp_path, antennas="Net: _041_\n"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["violations = 4", "setup_slack_ns = 1.2345", "hold_slack_ns = 0.095"]


def test_cli_fails_on_missing_flow(tmp_path):
    result = run_cli(tmp_path / "nothing")
    assert result.returncode != 0 and "no such file" in result.stderr and result.stdout == ""
