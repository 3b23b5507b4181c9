import pytest

from yelsa import bench
from yelsa.bench import run_bench
from yelsa.linearity import MeasurementError


class Usage:
    ru_utime = 12.4
    ru_stime = 0.8


def test_usage_sums_user_and_system_time_of_children(capsys, monkeypatch):
    asked = []
    monkeypatch.setattr(bench.resource, "getrusage", lambda who: asked.append(who) or Usage)
    monkeypatch.setattr(bench.time, "time", lambda: 1000.0)
    bench.print_usage(910.0)
    assert capsys.readouterr().out.splitlines() == ["cpu_s = 13", "wall_s = 90"]
    assert asked == [bench.resource.RUSAGE_CHILDREN]


def test_usage_without_start_prints_cpu_only(capsys, monkeypatch):
    monkeypatch.setattr(bench.resource, "getrusage", lambda who: Usage)
    bench.print_usage()
    assert capsys.readouterr().out.splitlines() == ["cpu_s = 13"]


def test_failed_measurement_exits_one(capsys):
    def broken():
        raise MeasurementError("no divided edge")
    with pytest.raises(SystemExit) as leaving:
        run_bench("convert", broken)
    assert leaving.value.code == 1
    assert "convert: no divided edge" in capsys.readouterr().err


def test_status_passes_through_and_other_errors_propagate():
    with pytest.raises(SystemExit) as leaving:
        run_bench("loop", lambda: 3)
    assert leaving.value.code == 3

    def crash():
        raise KeyError("x")
    with pytest.raises(KeyError):
        run_bench("loop", crash)
