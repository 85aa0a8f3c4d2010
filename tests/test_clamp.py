# ============================================================================
# tests/test_clamp.py   peak OLED current of the clamp bench
# ============================================================================

import re

import numpy as np
import pytest

from measure import clamp, waveform


def record(peak_na, stop=clamp.RUN_STOP_S, points=4001):
    time = np.linspace(0, stop, points)
    light = 12.0 + (peak_na - 12.0) * np.exp(-(((time - 5e-6) / 1e-6) ** 2))
    return {"time": time, "light": light}


def write_table(path, data, names=clamp.NAMES):
    columns = []
    for name in names:
        columns += [data["time"], data.get(name, np.zeros_like(data["time"]))]
    np.savetxt(path, np.column_stack(columns))


def test_peak_of_known_pulse():
    assert clamp.peak_na(record(20.0)) == pytest.approx(20.0, rel=1e-4)
    assert clamp.peak_na(record(40.0)) == pytest.approx(40.0, rel=1e-4)


def test_end_level_is_the_last_sample():
    data = record(30.0)
    assert clamp.end_na(data) == pytest.approx(12.0, abs=1e-6)


def test_run_stopped_early_fails():
    with pytest.raises(ValueError, match="before"):
        clamp.peak_na(record(20.0, stop=30e-6))


def test_worst_case_in_both_orders():
    assert clamp.worst({"low": 14.2, "high": 19.5}) == (19.5, "high")
    assert clamp.worst({"high": 14.2, "low": 19.5}) == (19.5, "low")
    with pytest.raises(ValueError):
        clamp.worst({})


def test_record_round_trip_and_garbled_file(tmp_path):
    path = tmp_path / "clamp_low.txt"
    write_table(path, record(25.0))
    assert clamp.peak_na(waveform.read_wrdata(path, clamp.NAMES)) == pytest.approx(25.0, rel=1e-4)

    short = tmp_path / "short.txt"
    write_table(short, record(25.0), names=clamp.NAMES[:-1])
    with pytest.raises(ValueError):
        waveform.read_wrdata(short, clamp.NAMES)
    with pytest.raises(ValueError):
        waveform.read_wrdata(tmp_path / "missing.txt", clamp.NAMES)


def test_deck_writes_the_named_vectors():
    deck = clamp.DECK.read_text()
    written = re.search(r"(?m)^wrdata clamp\.txt (.*)$", deck).group(1).split()
    assert len(written) == len(clamp.NAMES)
    assert written[clamp.NAMES.index("light")] == "v(light)"
