# ============================================================================
# tests/test_convergence.py  solver settings compared on step figures
# ============================================================================

import math

import pytest

from measure.convergence import compare


def test_inside_and_outside_in_both_orders():
    tight = {"static_error_pct": 0.40, "settle_us": 31.0}
    near = {"static_error_pct": 0.47, "settle_us": 31.8}
    assert compare(tight, near)[2] and compare(near, tight)[2]
    error, settle, inside = compare(tight, {"static_error_pct": 0.60, "settle_us": 31.0})
    assert error == pytest.approx(0.2) and not inside
    assert not compare({"static_error_pct": 0.4, "settle_us": 33.0}, tight)[2]


def test_missing_or_unsettled_run_fails():
    with pytest.raises(ValueError):
        compare({"static_error_pct": 0.4}, {"static_error_pct": 0.4, "settle_us": 30.0})
    with pytest.raises(ValueError):
        compare({"static_error_pct": 0.4, "settle_us": math.nan}, {"static_error_pct": 0.4, "settle_us": 30.0})


def test_unsettled_run_is_reported_and_fails(tmp_path, capsys):
    from measure.convergence import main
    tight, chosen = tmp_path / "tight.json", tmp_path / "chosen.json"
    tight.write_text('{"static_error_pct": 4.02, "settle_us": NaN}')
    chosen.write_text('{"static_error_pct": 4.48, "settle_us": NaN}')
    assert main(["convergence", str(tight), str(chosen)]) == 1
    assert "cannot compare" in capsys.readouterr().out
