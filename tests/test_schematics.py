# ============================================================================
# tests/test_schematics.py  committed cell sheets match their device lists
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools" / "schematics"))

import draw  # noqa: E402


@pytest.mark.parametrize("cell", list(draw.CELLS))
def test_sheet_matches_its_device_list(cell, tmp_path):
    for name, _ in draw.draw(cell, tmp_path):
        drawn = (tmp_path / name).read_text()
        committed = (ROOT / "cells" / name).read_text()
        assert drawn == committed, f"cells/{name} differs from what tools/schematics draws"
