# ----------------------------------------------------------------------------
# test_flow.py    route and slack figures of the flow reports
# ----------------------------------------------------------------------------
import pathlib
import shutil
import subprocess
import sys

import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import flow  # noqa: E402
from flow import FlowError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
RUN = CASES / "flow"
STAGE = pathlib.Path("sky130hd/lcvco_search/base")


def reports():
    return {corner: (RUN / "timing" / f"{corner}.rpt").read_text() for corner in flow.CORNERS}


def route_files():
    metrics = (RUN / "logs" / STAGE / "5_2_route.json").read_text()
    drc = (RUN / "reports" / STAGE / "5_route_drc.rpt").read_text()
    return metrics, drc


def with_slacks(text, setup, hold):
    lines = []
    for line in text.splitlines():
        if line.startswith("worst slack max"):
            line = f"worst slack max {setup}"
        elif line.startswith("worst slack min"):
            line = f"worst slack min {hold}"
        lines.append(line)
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_run_figures():
    result = flow.figures(RUN)
    assert result["route_violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(0.2321, abs=1e-6)
    assert result["hold_slack_ns"] == pytest.approx(0.0994, abs=1e-6)


def test_setup_is_max_and_hold_is_min():
    text = (RUN / "timing" / "ff_n40C_1v95.rpt").read_text()
    assert flow.corner_slacks(text, "ff_n40C_1v95") == (1.8347, 0.1401)


def test_negative_slack_keeps_its_sign():
    text = with_slacks((RUN / "timing" / "ss_100C_1v60.rpt").read_text(), -0.6771, -0.0125)
    assert flow.corner_slacks(text, "ss_100C_1v60") == (-0.6771, -0.0125)


def test_route_violations_add_drc_and_antenna():
    drc = (CASES / "flow_route_drc.rpt").read_text()
    metrics = (CASES / "flow_route.json").read_text()
    assert flow.route_violations(metrics, drc) == 3


# ----------------------------------------------------------------------------
# Worst corner, in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [("ss_100C_1v60", "ff_n40C_1v95"),
                                           ("ff_n40C_1v95", "ss_100C_1v60")])
def test_worst_corner_wins(first, second):
    texts = reports()
    texts[first] = with_slacks(texts[first], -0.40, 0.30)
    texts[second] = with_slacks(texts[second], 0.50, -0.05)
    result = flow.summarize(texts, *route_files())
    assert result["setup_slack_ns"] == pytest.approx(-0.40, abs=1e-9)
    assert result["hold_slack_ns"] == pytest.approx(-0.05, abs=1e-9)


def test_worst_of_two_values_in_both_orders():
    assert flow.worst([0.3, -0.2]) == -0.2
    assert flow.worst([-0.2, 0.3]) == -0.2


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("old, new", [
    ("worst slack max 0.2321", "worst slack max 0.23x1"),
    ("worst slack max 0.2321", "worst slack max INF"),
    ("worst slack min 0.0994", ""),
    ("worst slack min 0.0994", "worst slack min 0.0994\nworst slack min 0.5"),
    ("corner ss_n40C_1v60", "corner ss_100C_1v60"),
    ("check_setup end", ""),
])
def test_garbled_report_fails(old, new):
    text = (RUN / "timing" / "ss_n40C_1v60.rpt").read_text()
    assert old in text
    with pytest.raises(FlowError):
        flow.corner_slacks(text.replace(old, new), "ss_n40C_1v60")


def test_check_setup_finding_fails():
    text = (CASES / "flow_unclocked.rpt").read_text()
    with pytest.raises(FlowError, match="unclocked"):
        flow.corner_slacks(text, "ss_n40C_1v60")


def test_missing_corner_fails():
    texts = reports()
    del texts["ss_n40C_1v60"]
    with pytest.raises(FlowError, match="ss_n40C_1v60"):
        flow.summarize(texts, *route_files())


@pytest.mark.parametrize("metrics", [
    "{",
    "[]",
    '{"detailedroute__antenna__violating__nets": 0}',
    '{"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0}',
    '{"detailedroute__route__drc_errors": 0}',
])
def test_garbled_route_metrics_fail(metrics):
    with pytest.raises(FlowError):
        flow.route_violations(metrics, "")


def test_drc_report_that_disagrees_fails():
    metrics = (CASES / "flow_route.json").read_text()
    with pytest.raises(FlowError, match="lists 0"):
        flow.route_violations(metrics, "")


def test_missing_file_fails(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    (tmp_path / "run" / "reports" / STAGE / "5_route_drc.rpt").unlink()
    with pytest.raises(FlowError, match="5_route_drc.rpt"):
        flow.figures(tmp_path / "run")


def test_command_exits_nonzero_without_figures(tmp_path):
    done = subprocess.run([sys.executable, str(BENCHES / "flow.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_command_prints_three_figures():
    done = subprocess.run([sys.executable, str(BENCHES / "flow.py"), str(RUN)],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.splitlines() == ["route_violations = 0",
                                        "setup_slack_ns = 0.2321",
                                        "hold_slack_ns = 0.0994"]
