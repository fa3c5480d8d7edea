# Flow report tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import flow_report  # noqa: E402

SLACK = (CASES / "flow_slack.rpt").read_text()
ROUTE = (CASES / "flow_route.log").read_text()


def work_folder(tmp_path, slack=SLACK, route=ROUTE):
    """Lay out a flow's WORK_HOME with one slack report and one route log."""
    names = {"platform": "sky130hd", "design": "sequencer", "variant": "base"}
    for template, text in ((flow_report.SLACK_REPORT, slack), (flow_report.ROUTE_LOG, route)):
        if text is None:
            continue
        path = tmp_path / template.format(**names)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return tmp_path


def run(capsys, folder):
    code = flow_report.main(["--work", str(folder)])
    out, err = capsys.readouterr()
    print(err, file=sys.stderr)
    figures = dict(line.split(" = ") for line in out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, err


# Known reports

def test_known_reports(tmp_path, capsys):
    code, figures, err = run(capsys, work_folder(tmp_path))
    assert code == 0, err
    assert figures == {"setup_slack_ns": 18.3354, "hold_slack_ns": 0.3092, "violations": 3}


def test_corner_order(tmp_path, capsys):
    slack = (CASES / "flow_slack_fast_first.rpt").read_text()
    code, figures, err = run(capsys, work_folder(tmp_path, slack=slack))
    assert code == 0, err
    assert figures["setup_slack_ns"] == 7.75
    assert figures["hold_slack_ns"] == 0.25


def test_negative_slack(tmp_path, capsys):
    slack = SLACK.replace("slow setup slack_ns 18.3354", "slow setup slack_ns -0.0125")
    code, figures, err = run(capsys, work_folder(tmp_path, slack=slack))
    assert code == 0, err
    assert figures["setup_slack_ns"] == -0.0125


def test_clean_route(tmp_path, capsys):
    route = (CASES / "flow_route_clean.log").read_text()
    code, figures, err = run(capsys, work_folder(tmp_path, route=route))
    assert code == 0, err
    assert figures["violations"] == 0


def test_drc_and_antenna_both_count(tmp_path, capsys):
    route = ROUTE.replace("Found 1 net violations", "Found 0 net violations")
    code, figures, err = run(capsys, work_folder(tmp_path, route=route))
    assert code == 0, err
    assert figures["violations"] == 2
    route = ROUTE.replace("Number of violations = 2.", "Number of violations = 0.")
    code, figures, err = run(capsys, work_folder(tmp_path, route=route))
    assert code == 0, err
    assert figures["violations"] == 1


# Refused reports

@pytest.mark.parametrize("slack, route, message", [
    (None, ROUTE, "cannot read the slack report"),
    (SLACK, None, "cannot read the route log"),
    (SLACK.replace("fast hold slack_ns 0.3092\n", ""), ROUTE, "no hold slack for corner fast"),
    (SLACK.replace("slow setup slack_ns 18.3354\n", ""), ROUTE, "no setup slack for corner slow"),
    (SLACK.replace("0.3092", "0.30.92"), ROUTE, "is not a number"),
    (SLACK.replace("0.3092", "INF"), ROUTE, "is not a number"),
    (SLACK.replace("slow hold slack_ns", "slow hold slack"), ROUTE, "unreadable line"),
    (SLACK + "fast hold slack_ns 0.4000\n", ROUTE, "given twice"),
    ("", ROUTE, "no setup slack"),
    (SLACK, ROUTE.replace("Number of violations = 2.", "Number of violations = two."),
     "unreadable routing DRC line"),
    (SLACK, ROUTE.replace("Found 1 net violations", "Found some net violations"),
     "unreadable antenna line"),
    (SLACK, "\n".join(line for line in ROUTE.splitlines() if "DRT-0199" not in line),
     "no routing DRC count"),
    (SLACK, "\n".join(line for line in ROUTE.splitlines() if "ANT-0002" not in line),
     "no antenna count"),
], ids=["missing slack report", "missing route log", "no fast hold", "no slow setup",
        "garbled slack", "infinite slack", "unreadable slack line", "duplicate line",
        "empty slack report", "garbled DRC count", "garbled antenna count", "no DRC count",
        "no antenna count"])
def test_refused(slack, route, message, tmp_path, capsys):
    code, figures, err = run(capsys, work_folder(tmp_path, slack=slack, route=route))
    assert code == 1
    assert figures == {}
    assert message in err
