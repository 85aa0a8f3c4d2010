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


def _column_env(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.3\n")
    return {"dir": tmp_path, "header": header, "netlist": tmp_path / "cells.spice"}


def test_row_deck_runs_again_once_after_a_timestep_stop(tmp_path, monkeypatch):
    decks = []

    def stops_once(folder, name, lines):
        decks.append("\n".join(lines))
        if len(decks) == 1:
            raise bench.TimestepStop("ngspice on row.sp failed (Timestep too small)")
        return "done"

    monkeypatch.setattr(bench, "_run", stops_once)
    assert bench.column(_column_env(tmp_path), "row", "step", {"run_stop": 4e-5}, ".ic", rerun=True) == "done"
    assert len(decks) == 2
    assert "max_step" not in decks[0] and "max_step=1.9e-08" in decks[1]


def test_second_stop_and_other_failures_are_not_run_again(tmp_path, monkeypatch):
    calls = []

    def always(error):
        def run(folder, name, lines):
            calls.append(name)
            raise error
        return run

    monkeypatch.setattr(bench, "_run", always(bench.TimestepStop("Timestep too small")))
    with pytest.raises(bench.TimestepStop):
        bench.column(_column_env(tmp_path), "row", "step", {"run_stop": 4e-5}, ".ic", rerun=True)
    assert len(calls) == 2

    calls.clear()
    monkeypatch.setattr(bench, "_run", always(bench.SimulationFailed("exit code 1")))
    with pytest.raises(bench.SimulationFailed):
        bench.column(_column_env(tmp_path), "row", "step", {"run_stop": 4e-5}, ".ic", rerun=True)
    assert len(calls) == 1

    calls.clear()
    monkeypatch.setattr(bench, "_run", always(bench.TimestepStop("Timestep too small")))
    with pytest.raises(bench.TimestepStop):
        bench.column(_column_env(tmp_path), "sensor_out", "sensor_out_1", {"sensor_stop": 1e-3}, ".ic")
    assert len(calls) == 1


def test_a_timestep_stop_is_told_apart_from_other_exits(tmp_path, monkeypatch):
    class Done:
        def __init__(self, returncode, stdout):
            self.returncode, self.stdout, self.stderr = returncode, stdout, ""

    stop = "doAnalyses: TRAN:  Timestep too small; time = 8.6e-05\n\ntran simulation(s) aborted\n"
    monkeypatch.setattr(bench.subprocess, "run", lambda *args, **kwargs: Done(1, stop))
    with pytest.raises(bench.TimestepStop):
        bench._run(tmp_path, "rows", [".title"])
    monkeypatch.setattr(bench.subprocess, "run", lambda *args, **kwargs: Done(1, "no netlist\n"))
    with pytest.raises(bench.SimulationFailed, match="exit code 1") as failed:
        bench._run(tmp_path, "rows", [".title"])
    assert not isinstance(failed.value, bench.TimestepStop)
