"""Tests of the benches' ngspice runner"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import ngspice_run  # noqa: E402


def test_progress_reads_the_last_whole_value():
    print("reading the simulated time out of ngspice's progress lines")
    text = " Reference value :  1.25000e-07\r Reference value :  2.50000e-07\r Reference value :  3.7"
    assert [float(value) for value in ngspice_run.PROGRESS.findall(text)] == [1.25e-07, 2.5e-07]
    assert ngspice_run.PROGRESS.findall("Reference value : garbled\n") == []


def test_check_passes_a_clean_log():
    print("accepting a clean run")
    ngspice_run.check("deck", 0, "Note: nothing\nfigure = 1\n", Path("ngspice.log"))


@pytest.mark.parametrize("code, text", [
    (1, "figure = 1\n"),
    (0, "Error: time reversal (2.55071e-07->2.55067437e-07) in Icarus Shim VPI!\n"),
    (0, "figure = 1\nfatal: cannot open file\n"),
])
def test_check_fails_a_bad_exit_or_an_error_line(code, text):
    print(f"rejecting exit {code} with log {text.splitlines()[-1]!r}")
    with pytest.raises(ngspice_run.RunError):
        ngspice_run.check("deck", code, text, Path("ngspice.log"))
