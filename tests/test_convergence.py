# ============================================================================
# tests/test_convergence.py  solver settings compared on step figures
# ============================================================================

import math

import pytest

from measure.convergence import compare


def test_inside_and_outside_in_both_orders():
    tight = {"level_pct": 99.60, "settle_us": 31.0}
    near = {"level_pct": 99.53, "settle_us": 31.8}
    assert compare(tight, near)[2] and compare(near, tight)[2]
    error, settle, inside = compare(tight, {"level_pct": 99.40, "settle_us": 31.0})
    assert error == pytest.approx(0.2) and not inside
    assert not compare({"level_pct": 99.6, "settle_us": 33.0}, tight)[2]


def test_levels_on_either_side_of_the_command_compare_with_sign():
    # 0.07% FS above and 0.14% FS below the command: 0.21% FS apart, not 0.07%
    error, _, inside = compare({"level_pct": 100.07, "settle_us": 29.9}, {"level_pct": 99.86, "settle_us": 29.9})
    assert error == pytest.approx(0.21) and not inside


def test_missing_or_unsettled_run_fails():
    with pytest.raises(ValueError):
        compare({"level_pct": 99.6}, {"level_pct": 99.6, "settle_us": 30.0})
    with pytest.raises(ValueError):
        compare({"level_pct": 99.6, "settle_us": math.nan}, {"level_pct": 99.6, "settle_us": 30.0})


def test_unsettled_run_is_reported_and_fails(tmp_path, capsys):
    from measure.convergence import main
    tight, chosen = tmp_path / "tight.json", tmp_path / "chosen.json"
    tight.write_text('{"level_pct": 95.98, "settle_us": NaN}')
    chosen.write_text('{"level_pct": 95.52, "settle_us": NaN}')
    assert main(["convergence", str(tight), str(chosen)]) == 1
    assert "cannot compare" in capsys.readouterr().out
