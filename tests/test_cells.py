"""Tests of the standard-cell copy"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import cells  # noqa: E402

NETLIST = """* library
.subckt first A Y
X0 Y A VSS VSS nfet w=1 l=1
.ends
.subckt second A Y
X0 Y A VDD VDD pfet w=1 l=1
.ends
.subckt unfinished A
X0 A A A A nfet w=1 l=1
"""


def test_extract_keeps_the_order_asked():
    print("copying two cells in the order asked")
    text = cells.extract(NETLIST, ["second", "first"])
    assert text.index(".subckt second") < text.index(".subckt first")
    assert text.count(".ends") == 2
    assert "pfet" in text and "nfet" in text


@pytest.mark.parametrize("names", [["first", "absent"], ["unfinished"]])
def test_extract_fails_on_missing_or_unfinished_cells(names):
    print(f"copying {names}, which must fail")
    with pytest.raises(SystemExit):
        cells.extract(NETLIST, names)
