"""Tests of the flow script's report reading"""

import json
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import flow as flow_script  # noqa: E402

CASES = Path(__file__).parent / "cases"
SETUP = r"^worst slack max (-?[\d.]+)$"
HOLD = r"^worst slack min (-?[\d.]+)$"
DRC = "detailedroute__route__drc_errors"
ANTENNA = "detailedroute__antenna__violating__nets"


@pytest.fixture(scope="module")
def slow_log():
    # Written by the slow-corner STA session of flow/flow.py on the routed logic
    return (CASES / "flow_sta_slow_record.txt").read_text()


def route_folder(tmp_path, metrics):
    if metrics is not None:
        text = metrics if isinstance(metrics, str) else json.dumps(metrics)
        (tmp_path / "5_2_route.json").write_text(text)
    return tmp_path


# Routing metrics

def test_route_violations_adds_drc_and_antenna(tmp_path):
    print("reading 3 DRC errors and 2 antenna nets")
    metrics = {f"{DRC}__iter:0": 509, DRC: 3, ANTENNA: 2}
    assert flow_script.route_violations(route_folder(tmp_path, metrics)) == 5


@pytest.mark.parametrize("metrics", [None, '{"detailedroute__route__drc', {ANTENNA: 0}, {DRC: -1, ANTENNA: 0}])
def test_route_violations_rejects_bad_metrics(tmp_path, metrics):
    print(f"reading route metrics {metrics!r}")
    with pytest.raises(SystemExit):
        flow_script.route_violations(route_folder(tmp_path, metrics))


def test_route_violations_needs_antenna_figure(tmp_path):
    print("reading route metrics without the antenna figure")
    with pytest.raises(SystemExit):
        flow_script.route_violations(route_folder(tmp_path, {DRC: 0}))


# Slack figures

def test_number_reads_both_slacks(slow_log):
    print("reading setup and hold slack of a recorded slow-corner session")
    assert flow_script.number(SETUP, slow_log, "setup slack") == 0.0543
    assert flow_script.number(HOLD, slow_log, "hold slack") == 0.6223
    assert flow_script.number(SETUP, "worst slack max -0.1250\n", "setup slack") == -0.125


@pytest.mark.parametrize("text", ["worst slack min 0.6223\n", "worst slack max INF\n",
                                  "worst slack max 0.0543\nworst slack max 0.0120\n"])
def test_number_rejects_absent_garbled_or_repeated(text):
    print(f"reading setup slack from {text!r}")
    with pytest.raises(SystemExit):
        flow_script.number(SETUP, text, "setup slack")


# Parasitic annotation

def test_annotation_accepts_clock_tree_loads(slow_log):
    print("checking a session where only clkload cells lack parasitics")
    flow_script.check_annotation(slow_log, "slow")


@pytest.mark.parametrize("change", [(" clkload6/X\n", " clkload6/X\n _0412_/Y\n"),
                                    ("Found 0 partially", "Found 2 partially"),
                                    ("Found 7 unannotated drivers.\n", "")])
def test_annotation_rejects_missing_parasitics(slow_log, change):
    print(f"replacing {change[0]!r} by {change[1]!r}")
    text = slow_log.replace(*change)
    assert text != slow_log
    with pytest.raises(SystemExit):
        flow_script.check_annotation(text, "slow")


# Group arrivals

def test_slow_arrivals_known_rows(slow_log):
    print("reading the six group arrivals of a recorded slow-corner session")
    rows = flow_script.slow_arrivals(slow_log.replace("|2.3345|0.1155", "|2.3345|-0.0210"))
    assert [(name, edge) for name, edge, _, _ in rows] == [(name, edge) for name, _, edge in flow_script.GROUPS]
    assert rows[0] == ("array controls", "fall", 2.2457, 0.0543)
    assert rows[4] == ("phases", "fall", 2.3345, -0.021)
    assert rows[5] == ("code", "rise", 1.8658, 0.5842)


def test_slow_arrivals_rejects_missing_row(slow_log):
    print("dropping the comparator clock row")
    with pytest.raises(SystemExit):
        flow_script.slow_arrivals(slow_log.replace("group comparator clocks|rise|0.9889|0.0611\n", ""))


def test_array_window_known_answer(slow_log):
    print("window from the latest array control to the earliest comparator clock")
    window, earliest, latest = flow_script.array_window(slow_log, "slow")
    assert (earliest, latest) == (0.8886, 2.2457)
    assert window == pytest.approx(5.0 + 0.8886 - 2.2457, abs=1e-9)
    later = slow_log.replace("group array controls|fall|2.2457|", "group array controls|fall|2.4457|")
    assert flow_script.array_window(later, "slow")[0] == pytest.approx(window - 0.2, abs=1e-9)


def test_array_window_needs_earliest_clock(slow_log):
    print("a session without the earliest comparator clock")
    with pytest.raises(SystemExit):
        flow_script.array_window(slow_log.replace("earliest|0.8886\n", ""), "slow")


# STA session

@pytest.mark.parametrize("complete", [True, False])
def test_sta_session_needs_completion(tmp_path, monkeypatch, slow_log, complete):
    print(f"running a stand-in STA session, complete={complete}")
    text = slow_log if complete else slow_log.replace("session complete\n", "")

    # Stand in for openroad with a recorded log and a clean exit
    def run(command, cwd, stdout, stderr):
        stdout.write(text)
        return SimpleNamespace(returncode=0)

    monkeypatch.setattr(flow_script, "WORK", tmp_path)
    monkeypatch.setattr(flow_script.subprocess, "run", run)
    if complete:
        assert flow_script.sta_session(tmp_path, "slow", tmp_path / "slow.lib") == slow_log
    else:
        with pytest.raises(SystemExit):
            flow_script.sta_session(tmp_path, "slow", tmp_path / "slow.lib")
