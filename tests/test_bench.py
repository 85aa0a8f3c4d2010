# ============================================================================
# tests/test_bench.py   bench runner pieces that need no simulator
# ============================================================================

import pytest

from measure import bench


def test_log_with_transient_operating_point_fails():
    good = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    bench.check_log(good, "row.sp")
    with pytest.raises(bench.SimulationFailed, match="did not converge as DC"):
        bench.check_log(good + "Warning: source stepping failed\nNote: Transient op started\n", "row.sp")
    with pytest.raises(bench.SimulationFailed, match="Timestep too small"):
        bench.check_log("doAnalyses: TRAN:  Timestep too small; trouble with node x\n", "row.sp")


def test_initial_conditions_hold_the_preset():
    line = bench.initial_conditions(2.9, 3.3)
    assert line.startswith(".ic ")
    assert "v(xcolumn.xpixel0.gate)=2.9 " in line and "v(xcolumn.drive)=2.9 " in line
    assert "anode" not in line
    sensor = bench.initial_conditions(2.9, 3.3, sensor=True)
    assert "v(xcolumn.xpixel1.gate)=3.3 " in sensor and "v(xcolumn.drive)=3.3 " in sensor
    assert "xprimary.x)" in line and "xprimary.x)" not in sensor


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


def test_a_failed_run_names_its_stop_before_the_exit_code(tmp_path, monkeypatch):
    class Done:
        def __init__(self, returncode, stdout):
            self.returncode, self.stdout, self.stderr = returncode, stdout, ""

    stop = "doAnalyses: TRAN:  Timestep too small; time = 8.6e-05\n\ntran simulation(s) aborted\n"
    monkeypatch.setattr(bench.subprocess, "run", lambda *args, **kwargs: Done(1, stop))
    with pytest.raises(bench.SimulationFailed, match="Timestep too small; time = 8.6e-05"):
        bench._run(tmp_path, "rows", [".title"])
    monkeypatch.setattr(bench.subprocess, "run", lambda *args, **kwargs: Done(1, "no netlist\n"))
    with pytest.raises(bench.SimulationFailed, match="exit code 1"):
        bench._run(tmp_path, "rows", [".title"])
