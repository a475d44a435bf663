"""Directed test of the control logic in Icarus"""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_directed_logic_bench_passes():
    print("building and running the directed logic test")
    result = subprocess.run(["make", "-s", "ctrl-test"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    lines = [line for line in result.stdout.splitlines() if line.strip()]
    assert lines, "the directed test printed nothing"
    summary = re.fullmatch(r"(\d+) passed, (\d+) failed", lines[-1].strip())
    assert summary, f"no summary line, last line: {lines[-1]!r}"
    print(lines[-1])
    assert int(summary.group(1)) > 0
    assert int(summary.group(2)) == 0
    assert result.returncode == 0
