# ============================================================================
# tests/test_bench.py   bench runner pieces that need no simulator
# ============================================================================

import numpy as np
import pytest

from measure import bench


def test_whole_run_passes_and_short_run_fails():
    full = {"time": np.linspace(0, 50e-6, 11)}
    assert bench.whole(full, "step") is full
    with pytest.raises(bench.SimulationFailed, match="stopped at 4.20 us"):
        bench.whole({"time": np.linspace(0, 4.2e-6, 11)}, "step")
    # the rows run is longer, so a step-length record is short for it
    with pytest.raises(bench.SimulationFailed):
        bench.whole(full, "rows")


def test_printed_value_is_the_last_and_missing_fails():
    text = "gate_preset         =  2.900000e+00\nnoise\ngate_preset = 2.939346e+00\n"
    assert bench._value(text, "gate_preset", "deck") == pytest.approx(2.939346)
    with pytest.raises(bench.SimulationFailed):
        bench._value(text, "anode_preset", "deck")
    with pytest.raises(bench.SimulationFailed):
        bench._value("anode_preset = failed\n", "anode_preset", "deck")


def test_header_parameters_are_kept(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models mos_ss\n.option seed=1\n.param vdd=3.0\n.PARAM vddl=1.08\n")
    assert bench._header_params(header) == [".param vdd=3.0", ".PARAM vddl=1.08"]


def test_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.SimulationFailed):
        bench._environment()
