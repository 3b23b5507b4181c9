import importlib.util
import re
from array import array
from pathlib import Path

import pytest

from yelsa import rawfile
from yelsa.linearity import MeasurementError

spec = importlib.util.spec_from_file_location("join", Path(__file__).resolve().parents[1] / "benches" / "join.py")
join = importlib.util.module_from_spec(spec)
spec.loader.exec_module(join)

HIGH, LOW = "1.19", "1e-05"


def line(tag, tfirst, tnext, tlatch, phases, count0, count1):
    levels = [HIGH if bit else LOW for bit in phases]
    levels += [HIGH if count0 >> k & 1 else LOW for k in range(8)]
    levels += [HIGH if count1 >> k & 1 else LOW for k in range(8)]
    return " ".join(["CONV", tag, f"{tfirst:e}", f"{tnext:e}", f"{tlatch:e}"] + levels)


# 306.25 ps LSB, ring edges at 1 ns and 3.45 ns
def at(position):
    return 1e-9 + position * 306.25e-12


def test_known_code_and_position():
    tag, code, position, why = join.decode(line("a", 1e-9, 3.45e-9, at(13.5), (0, 0, 1, 1), 2, 1), 1.2)
    assert (tag, code, why) == ("a", 13, "")
    assert position == pytest.approx(13.5)
    assert join.check([line("a", 1e-9, 3.45e-9, at(13.5), (0, 0, 1, 1), 2, 1)], 1.2) == 0


def test_one_period_off_is_an_error():
    assert join.check([line("a", 1e-9, 3.45e-9, at(13.5), (0, 0, 1, 1), 3, 2)], 1.2) == 1
    assert join.check([line("a", 1e-9, 3.45e-9, at(21.5), (0, 0, 1, 1), 2, 1)], 1.2) == 1


def test_one_lsb_tolerance_both_ways():
    good_low = line("a", 1e-9, 3.45e-9, at(13.4), (0, 1, 1, 1), 2, 1)
    good_high = line("b", 1e-9, 3.45e-9, at(13.6), (0, 0, 0, 1), 2, 2)
    bad_low = line("c", 1e-9, 3.45e-9, at(14.6), (0, 0, 1, 1), 2, 1)
    bad_high = line("d", 1e-9, 3.45e-9, at(12.4), (0, 0, 1, 1), 2, 1)
    assert join.check([good_low, good_high], 1.2) == 0
    assert join.check([bad_low, good_high], 1.2) == 1
    assert join.check([good_high, bad_high], 1.2) == 1


def test_undecodable_bank_is_an_error():
    assert join.check([line("a", 1e-9, 3.45e-9, at(13.5), (1, 0, 1, 0), 2, 1)], 1.2) == 1
    assert join.check([line("a", 1e-9, 3.45e-9, at(13.5), (0, 0, 1, 1), 4, 1)], 1.2) == 1


def test_garbled_line_fails():
    with pytest.raises(ValueError):
        join.decode("CONV a 1e-9 3.45e-9", 1.2)
    with pytest.raises(ValueError):
        join.decode(line("a", 1e-9, 3.45e-9, at(13.5), (0, 0, 1, 1), 2, 1).replace("CONV", "EDGES"), 1.2)


def test_failed_measure_is_garbled():
    good = line("a", 1e-9, 3.45e-9, at(13.5), (0, 0, 1, 1), 2, 1)
    fields = good.split()
    fields[4] = str(join.MISSING)
    with pytest.raises(ValueError):
        join.decode(" ".join(fields), 1.2)
    fields = good.split()
    fields[12] = "-999.0"
    with pytest.raises(ValueError):
        join.decode(" ".join(fields), 1.2)
    with pytest.raises(ValueError):
        join.decode(line("a", 3.45e-9, 1e-9, at(13.5), (0, 0, 1, 1), 2, 1), 1.2)


def sweep_lines(edge, flip_step, before, after):
    lines = []
    for step in range(-20, 21):
        phases, counts, position = (before if step < flip_step else after)
        lines.append(line(f"{edge}{step:+d}", 1e-9, 3.45e-9, at(position), phases, *counts))
    return lines


def test_transition_known_answer():
    # rising edge: state 7 on count1 - 1, then state 0 on count1
    lines = sweep_lines("rise", 3, ((0, 0, 0, 0), (1, 1), 7.9), ((1, 0, 0, 0), (2, 1), 8.1))
    assert join.transition(lines, "rise", 1.2) == 3
    assert join.check(lines, 1.2) == 0
    falls = sweep_lines("fall", -6, ((1, 1, 1, 1), (1, 0), 3.9), ((0, 1, 1, 1), (1, 1), 4.1))
    assert join.transition(falls + lines, "fall", 1.2) == -6


def test_sweep_without_transition():
    lines = sweep_lines("rise", 30, ((0, 0, 0, 0), (1, 1), 7.9), ((1, 0, 0, 0), (2, 1), 8.1))
    assert join.transition(lines, "rise", 1.2) is None


def test_missed_count_after_late_opening_is_an_error():
    # fine 5 after the second counted edge with the first counted edge lost
    assert join.check([line("b", 1e-9, 3.45e-9, at(13.5), (0, 0, 1, 1), 1, 1)], 1.2) == 1


def write_raw(path, names, rows):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    values = array("d", [v for row in rows for v in row])
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values.tobytes())


def test_raw_file_and_snapshot(tmp_path):
    names = ["time", "v(xtdc.t0p)", "v(cmp_src)", "v(n.xbias.nsg13_lv_nmos#gp)", "v(ca0)"]
    rows = [[k * 10e-12, 0.6 + 0.01 * k, 0.0, 0.3, 1.2 * (k > 2)] for k in range(6)]
    write_raw(tmp_path / "a.raw", names, rows)
    read_names, columns = rawfile.read_raw(tmp_path / "a.raw")
    assert read_names == names
    assert list(columns[1]) == pytest.approx([row[1] for row in rows])
    assert join.crossings(columns[0], columns[4], 0.6, True) == pytest.approx([25e-12])
    assert join.crossings(columns[0], columns[4], 0.6, False) == []
    when, ic = join.snapshot(read_names, columns, 30e-12)
    assert when == pytest.approx(30e-12)
    assert ic.splitlines() == [".ic v(xtdc.t0p)=0.63", ".ic v(ca0)=1.2"]
    # between points, the one before; never one after, and never one far back
    when, ic = join.snapshot(read_names, columns, 38e-12)
    assert when == pytest.approx(30e-12) and ic.splitlines()[0] == ".ic v(xtdc.t0p)=0.63"
    with pytest.raises(MeasurementError):
        join.snapshot(read_names, columns, -1e-12)
    with pytest.raises(MeasurementError):
        join.snapshot(read_names, columns, 50e-12 + 2 * join.STEP_CAP + 1e-12)


def test_cut_raw_file_fails(tmp_path):
    names = ["time", "v(a)"]
    write_raw(tmp_path / "a.raw", names, [[0.0, 1.0], [1e-11, 1.1]])
    data = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "b.raw").write_bytes(data[:-8])
    with pytest.raises(MeasurementError):
        rawfile.read_raw(tmp_path / "b.raw")
    (tmp_path / "c.raw").write_bytes(b"not a rawfile")
    with pytest.raises(MeasurementError):
        rawfile.read_raw(tmp_path / "c.raw")


def test_deck_is_built_from_leaf_cells(monkeypatch):
    monkeypatch.setattr(join, "HEADER", "header.spice")
    monkeypatch.setattr(join, "NETLIST", "cells.spice")
    text = join.deck_text("join_test", "tran 10p 1n", "")
    assert "xtdc" not in text and "tdc" not in text.split("\n", 1)[1]
    assert f".include {join.ROOT / 'spice' / 'strobe.sp'}" in text
    assert "Xla3 t3p t3n p3p p3n fa3 qa3n lclk_a lclkb_a vbn vddl 0 latch" in text
    assert "Xlb0 t0p t0n p0p p0n fb0 qb0n lclk_b lclkb_b vbn vddl 0 latch" in text and "Xfa" not in text
    assert text.count(" counter\n") == 2 and text.count(" latch\n") == 8 and text.count(" d2s\n") == 4
    assert "Xbias iref" in text and " bias\n" in text


def setup_line(tag, first, second):
    """A SETUP line from (settled, clock level, next fall, previous fall) of each enable."""
    return " ".join(["SETUP", tag] + [f"{value:e}" for value in first + second])


def test_setup_margin_known_answer():
    # en0b settles 600 ps before ph0b falls, en1b 450 ps before ph0 falls
    line = setup_line("a", (1.0e-9, 1.2, 1.6e-9, 0.4e-9), (2.0e-9, 1.19, 2.45e-9, 2.45e-9))
    assert join.setup_margin(line, 1.2) == pytest.approx(450e-12)
    swapped = setup_line("a", (2.0e-9, 1.19, 2.45e-9, 2.45e-9), (1.0e-9, 1.2, 1.6e-9, 0.4e-9))
    assert join.setup_margin(swapped, 1.2) == pytest.approx(450e-12)


def test_enable_settling_after_its_edge_is_negative():
    # the clock had already fallen 100 ps before en0b settled, so that pulse was cut
    line = setup_line("a", (1.0e-9, 0.01, 3.35e-9, 0.9e-9), (2.0e-9, 1.2, 2.5e-9, 0.1e-9))
    assert join.setup_margin(line, 1.2) == pytest.approx(-100e-12)


def test_setup_without_enable_or_edge_fails():
    missing = float(join.MISSING)
    with pytest.raises(ValueError):
        join.setup_margin(setup_line("a", (missing, missing, missing, missing), (2.0e-9, 1.2, 2.5e-9, 0.1e-9)), 1.2)
    with pytest.raises(ValueError):
        join.setup_margin(setup_line("a", (1.0e-9, 0.0, 3.3e-9, missing), (2.0e-9, 1.2, 2.5e-9, 0.1e-9)), 1.2)
    with pytest.raises(ValueError):
        join.setup_margin("SETUP a 1e-9 1.2 1.6e-9", 1.2)


def test_gate_timing_worst_of_both_orders():
    early = "GATE a 1.00e-9 1.15e-9 1.30e-9"
    late = "GATE b 2.00e-9 2.18e-9 2.25e-9"
    assert join.gate_timing([early, late]) == pytest.approx((180e-12, 300e-12))
    assert join.gate_timing([late, early]) == pytest.approx((180e-12, 300e-12))


def test_gate_timing_garbled_or_missing_fails():
    with pytest.raises(ValueError):
        join.gate_timing(["GATE a 1e-9 -999 1.3e-9"])
    with pytest.raises(ValueError):
        join.gate_timing(["GATE a 1e-9"])
    with pytest.raises(ValueError):
        join.gate_timing([])


def test_setup_measures_reach_both_enables():
    block = join.setup_block("b2b0", 3e-9, 2.45e-9)
    assert f"v({join.EN0})" in block and f"v({join.EN1})" in block and f"v({join.PH0B})" in block
    assert block.count("meas tran") == 8 and block.rstrip().endswith('"')


def test_search_and_strobe_sources():
    runs = join.search_runs("rise", 2e-10, 1e-9, 9)
    # each probe reads early, and runs on to the late read only where the bit is not near a rail
    assert runs.count("\ntran ") == 2 * (9 + 2)
    assert runs.count(f"\nif abs(q) < {join.RAIL * 1.2}\n") == 9 + 2
    assert runs.count("echo \"SEARCH rise") == 9 + 2
    assert runs.rstrip().endswith('echo "FLIP rise $low $high $qlow $qhigh"')
    values = join.pwl(3e-10, 1.2).strip("[] ").split()
    assert len(values) == 14 and values[2:5] == ["3.000000e-10", "0", "4.000000e-10"]


@pytest.mark.parametrize("output", ["Error: measure  tlatch  when(WHEN) : out of interval\n",
                                    " meas tran f0 find v(fa0) at=1e-9 failed!\n",
                                    "Note: Transient op started\n", "CONV a\n"])
def test_simulator_trouble_fails_the_run(tmp_path, monkeypatch, output):
    class Result:
        returncode = 1 if output == "CONV a\n" else 0
        stdout = output
        stderr = ""

    monkeypatch.setattr(join, "WORK", tmp_path)
    monkeypatch.setattr(join.subprocess, "run", lambda *args, **kwargs: Result())
    with pytest.raises(SystemExit):
        join.run_deck("join_test", "tran 10p 1n", "")


def test_conversion_read_early_then_late():
    late_run = "tran 1e-11 3.000000e-09 0 2e-11"
    lines = join.read_block("a", 1e-9, 3e-10, rerun=late_run, early=4e-10).splitlines()
    assert "let tr = tlatch + 4.00e-10" in lines and "let tr = tlatch + 1.50e-09" in lines
    # a rail check on every fine and counter bit and one on the two counts, then the late run in its own branch
    assert lines.count("let late = 1") == 22
    assert lines.index("if counts < 0") < lines.index("if late > 0")
    assert lines.index("if counts > 1") < lines.index("if late > 0")
    assert "let counts = counts + 128" in lines and "let counts = counts - 128" in lines
    assert f"if abs(f3 - 0.6) < {join.RAIL * 1.2}" in lines and f"if abs(s7v - 0.6) < {join.RAIL * 1.2}" in lines
    branch = lines.index("if late > 0")
    assert lines[branch + 1] == late_run
    assert lines.index("let tr = tlatch + 1.50e-09") > branch
    conv = next(k for k, line in enumerate(lines) if line.startswith('echo "CONV a '))
    assert lines.index("end", branch) < conv


def test_conversion_read_without_rerun_is_late_only():
    lines = join.read_block("a", 1e-9, 3e-10).splitlines()
    assert "let tr = tlatch + 1.50e-09" in lines
    assert not any(line.startswith("if ") or line.startswith("tran ") for line in lines)


def fake_search(monkeypatch, flips):
    """Searches answered by a deck whose flip lies at `flips` after the snapshot, or nowhere."""
    calls = []

    def run_deck(name, runs, ic):
        low = float(re.search(r"^set low = (\S+)$", runs, re.M).group(1))
        high = float(re.search(r"^set high = (\S+)$", runs, re.M).group(1))
        steps = runs.count("let middle =")
        calls.append((low, high, steps))
        flip = flips.pop(0)
        qlow, qhigh = (-0.6, 0.6) if flip is not None and low < flip < high else (-0.6, -0.6)
        probes = [f"SEARCH rise {low:e} {low + 2e-10:e} {qlow}"] * (steps + 2)
        return "\n".join(probes + [f"FLIP rise {low:e} {high:e} {qlow} {qhigh}"])

    monkeypatch.setattr(join, "run_deck", run_deck)
    monkeypatch.setattr(join, "snapshot", lambda names, columns, when: (when, ""))
    return calls


def test_search_takes_the_guess_first(monkeypatch):
    calls = fake_search(monkeypatch, [0.16e-9])
    when, delay = join.search("rise", 10e-9, [], [], lag=0.1e-9)
    start = 10e-9 + 0.1e-9 - join.GUESS - join.LEAD
    assert calls == [pytest.approx((join.LEAD, join.LEAD + 2 * join.GUESS, join.GUESS_STEPS))]
    assert when == pytest.approx(start + join.LEAD + join.GUESS)
    assert delay == pytest.approx(2e-10)


def test_search_widens_where_the_bounds_miss(monkeypatch):
    calls = fake_search(monkeypatch, [None, None, 0.5e-9])
    join.search("rise", 10e-9, [], [], lag=0.1e-9)
    assert [steps for _, _, steps in calls] == [join.GUESS_STEPS, join.NARROW[2], join.WIDE[2]]
    calls = fake_search(monkeypatch, [None, None])
    with pytest.raises(SystemExit):
        join.search("rise", 10e-9, [], [])


def test_mean_period_known_answer():
    assert join.mean_period([0.5e-9, 1e-9, 3.5e-9, 6e-9, 8.5e-9], 0.9e-9) == pytest.approx(2.5e-9)
    assert join.mean_period([0, 2e-9, 5e-9, 9e-9], -1e-9) == pytest.approx(3e-9)


def test_mean_period_needs_three_settled_crossings():
    with pytest.raises(ValueError):
        join.mean_period([1e-9, 2e-9, 3e-9], 1.5e-9)
    with pytest.raises(ValueError):
        join.mean_period([1e-9, 3e-9, 2e-9], 0)


def test_race_margin_known_answer_both_sides():
    lsb = 300e-12
    assert join.race_margin(1.3e-9, 1e-9, 2.2e-9, lsb) == pytest.approx(1.0)
    assert join.race_margin(1.9e-9, 1e-9, 2.2e-9, lsb) == pytest.approx(1.0)
    assert join.race_margin(1.6e-9, 1e-9, 2.2e-9, lsb) == pytest.approx(2.0)


def test_race_outside_its_span_has_no_margin():
    assert join.race_margin(None, 1e-9, 2.2e-9, 300e-12) == 0.0
    assert join.race_margin(0.9e-9, 1e-9, 2.2e-9, 300e-12) == 0.0
    with pytest.raises(ValueError):
        join.race_margin(1.5e-9, 2.2e-9, 1e-9, 300e-12)


def test_race_search_reads_every_probe_late():
    runs = join.search_runs("race0", 2e-10, 1e-9, 9, "r0", True)
    assert runs.count("\ntran ") == 9 + 2 and "LATE" not in runs
    assert runs.count("let tr = tlatch + 1.50e-09") == 9 + 2 and "v(r0)" in runs
