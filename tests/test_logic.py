"""Tests of the logic bench's comparison and log reading"""

import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import logic  # noqa: E402

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def recorded():
    lines = logic.read_stimulus((CASES / "logic_stimulus.txt").read_text())
    # Written by the logic bench's harness (tb/logic_tb.sv) from logic_stimulus.txt
    text = (CASES / "logic_rtl_record.txt").read_text()
    return lines, text


def first_step_row(lines):
    starts, _ = logic.conversion_starts(lines)
    return starts[3] + logic.STEP_LINES[0]


def test_recorded_run_matches(recorded):
    print("comparing a recorded RTL run with the model")
    lines, text = recorded
    result = logic.compare(lines, logic.parse_log(text, len(lines)))
    assert not result.mismatches
    assert result.checked == 17
    assert result.codes == 15


def test_wrong_selection_is_counted(recorded):
    print("flipping one unit of one step")
    lines, text = recorded
    rows = logic.parse_log(text, len(lines))
    index = first_step_row(lines)
    rows[index] = replace(rows[index], up1=rows[index].up1 ^ 1)
    result = logic.compare(lines, rows)
    assert len(result.mismatches) == 1
    assert "step 1" in result.notes[0]


def test_unknown_value_is_a_mismatch(recorded):
    print("marking one output code unknown")
    lines, text = recorded
    rows = logic.parse_log(text, len(lines))
    index = next(number for number, row in enumerate(rows) if row.dvalid == 1)
    rows[index] = replace(rows[index], dout=None)
    assert len(logic.compare(lines, rows).mismatches) == 1


def test_stray_dvalid_is_counted(recorded):
    print("adding a DVALID pulse outside cycle 8")
    lines, text = recorded
    rows = logic.parse_log(text, len(lines))
    index = next(number for number, row in enumerate(rows) if row.dvalid == 1) + 1
    rows[index] = replace(rows[index], dvalid=1)
    result = logic.compare(lines, rows)
    assert result.mismatches == {("dvalid", index)}


def test_missing_dvalid_is_counted(recorded):
    print("dropping one DVALID pulse")
    lines, text = recorded
    rows = logic.parse_log(text, len(lines))
    index = next(number for number, row in enumerate(rows) if row.dvalid == 1)
    rows[index] = replace(rows[index], dvalid=0)
    assert len(logic.compare(lines, rows).mismatches) == 1


def test_wrong_mode_in_stimulus_is_caught(recorded):
    print("comparing the run against a stimulus in the other DWA mode")
    lines, text = recorded
    rows = logic.parse_log(text, len(lines))
    flipped = [replace(line, dwa_mode=1 - line.dwa_mode) for line in lines]
    assert logic.compare(flipped, rows).mismatches


def test_garbled_line_fails(recorded):
    print("reading a log with a garbled line")
    lines, text = recorded
    entries = text.splitlines()
    entries[40] = entries[40].replace(" ", ",", 1)
    with pytest.raises(logic.BenchError):
        logic.parse_log("\n".join(entries), len(lines))


def test_missing_line_fails(recorded):
    print("reading a log with one cycle missing")
    lines, text = recorded
    entries = text.splitlines()
    del entries[40]
    with pytest.raises(logic.BenchError):
        logic.parse_log("\n".join(entries), len(lines))


def test_unterminated_log_fails(recorded):
    print("reading a log cut short")
    lines, text = recorded
    with pytest.raises(logic.BenchError):
        logic.parse_log("\n".join(text.splitlines()[:-1]), len(lines))


def test_empty_run_fails():
    print("reading an empty log, and comparing no cycles")
    with pytest.raises(logic.BenchError):
        logic.parse_log("", 100)
    assert logic.compare([], logic.parse_log("end 0", 0)).checked == 0


def test_garbled_stimulus_fails():
    print("reading a stimulus line with a missing field")
    with pytest.raises(logic.BenchError):
        logic.read_stimulus("1 1 0 1 0 0\n1 1 0 1\n")


def test_reset_result_needs_its_line():
    print("reading the reset test's output")
    assert logic.read_reset_result("reset test: 2 unknown output bits over 1600 scans\n") == (2, 1600)
    for output in ("", "reset test: two unknown output bits over 1600 scans",
                   "reset test: 0 unknown output bits over 0 scans"):
        with pytest.raises(logic.BenchError):
            logic.read_reset_result(output)


def test_positions_follow_reset():
    print("tracking the cycle position through a reset")
    lines = [logic.Line(0, 1, 0)] * 2 + [logic.Line(1, 1, 0)] * 22 + [logic.Line(0, 1, 0)] + [logic.Line(1, 1, 0)] * 6
    timeline = logic.positions(lines)
    assert timeline[:3] == [None, None, (1, 0)]
    assert timeline[23] == (1, 1)
    assert timeline[24] is None
    assert timeline[25:] == [(2, cycle) for cycle in range(6)]
