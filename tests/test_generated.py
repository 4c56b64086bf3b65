"""Generated netlists match their generators"""

import runpy
import sys
from pathlib import Path

import pytest

GENERATORS = Path(__file__).resolve().parents[1] / "spice" / "gen"
sys.path.insert(0, str(GENERATORS))
import netlist  # noqa: E402


@pytest.mark.parametrize("block", ["cp", "lpf", "pfd"])
def test_committed_netlist_is_current(block, tmp_path, monkeypatch):
    monkeypatch.setattr(netlist, "SPICE", tmp_path)
    runpy.run_path(str(GENERATORS / f"{block}.py"), run_name="__main__")
    fresh = (tmp_path / f"{block}.sp").read_text()
    committed = (GENERATORS.parent / f"{block}.sp").read_text()
    assert fresh == committed, f"spice/{block}.sp differs from spice/gen/{block}.py's output"
