import os
import stat
import time

import pytest

from yelsa.linearity import MeasurementError
from yelsa.ngspice import cosim_lines, run_watched, stop_reason


def stub(tmp_path, body):
    program = tmp_path / "fake_ngspice"
    program.write_text("#!/bin/sh\n" + body + "\n")
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    return str(program)


def run(tmp_path, body, poll=0.05, pauses=False):
    return run_watched("deck", "deck.sp", str(tmp_path / "deck.log"), str(tmp_path), poll=poll,
                       program=stub(tmp_path, body), pauses=pauses)


def test_clean_run_returns_its_log(tmp_path):
    assert "power_mw = 4.6" in run(tmp_path, "echo 'power_mw = 4.6'")


def test_fallback_stops_a_hanging_run_at_once(tmp_path):
    started = time.time()
    with pytest.raises(MeasurementError, match="operating point"):
        run(tmp_path, "echo 'Transient op started'; sleep 30")
    assert time.time() - started < 5


def test_cosimulator_port_mismatch_stops_the_run(tmp_path):
    with pytest.raises(MeasurementError, match="co-simulator"):
        run(tmp_path, "echo 'mismatched XSPICE/co-simulator input counts: 20/0'; sleep 30")


def test_fallback_in_a_finished_run_fails(tmp_path):
    with pytest.raises(MeasurementError, match="operating point"):
        run(tmp_path, "echo 'Transient op started'; echo done", poll=1)


def test_exit_status_and_step_failure_fail(tmp_path):
    with pytest.raises(MeasurementError, match="ngspice failed"):
        run(tmp_path, "echo fine; exit 1")
    with pytest.raises(MeasurementError, match="ngspice failed"):
        run(tmp_path, "echo 'doAnalyses: TRAN:  Timestep too small'")


PAUSED = "echo 'doAnalyses: pause requested'; echo; echo 'tran simulation interrupted'; "


def test_a_paused_transient_passes_only_where_pauses_are_expected(tmp_path):
    assert "q = 1" in run(tmp_path, PAUSED + "echo 'q = 1'", pauses=True)
    with pytest.raises(MeasurementError, match="ngspice failed"):
        run(tmp_path, PAUSED + "echo 'q = 1'")


def test_an_interruption_without_a_pause_or_by_an_error_still_fails(tmp_path):
    with pytest.raises(MeasurementError, match="ngspice failed"):
        run(tmp_path, PAUSED + "echo 'tran simulation interrupted'", pauses=True)
    with pytest.raises(MeasurementError, match="ngspice failed"):
        run(tmp_path, PAUSED + "echo 'Simulation interrupted due to error!'", pauses=True)


def test_reason_names_the_missing_file():
    assert "cannot open" in stop_reason("vvp: cannot open file digital.vvp\n")
    assert stop_reason("Note: Starting dynamic gmin stepping\n") is None


def test_bridges_name_every_net_and_load_the_inputs():
    lines = cosim_lines(["ph0", "ref"], ["div", "acq"], "digital.vvp", 1.2, {"ph0": 11.2e-15})
    text = "\n".join(lines)
    assert "aadc [ph0 ref] [d_ph0 d_ref] a2d" in text
    assert "adig [d_ph0 d_ref] [d_div d_acq] logic" in text
    assert "adac [d_div d_acq] [o_div o_acq] d2a" in text
    assert "in_low=0.6 in_high=0.6" in text and "out_high=1.2" in text
    assert 'sim_args=["digital.vvp"]' in text
    assert "Rdrv_acq o_acq acq 500" in lines and "Cpin_ph0 ph0 0 1.12e-14" in lines


def test_bridges_refuse_a_load_on_an_unknown_net_or_no_ports():
    with pytest.raises(MeasurementError, match="clk51"):
        cosim_lines(["ph0"], ["div"], "digital.vvp", 1.2, {"clk51": 1e-15})
    with pytest.raises(MeasurementError):
        cosim_lines([], ["div"], "digital.vvp", 1.2, {})
