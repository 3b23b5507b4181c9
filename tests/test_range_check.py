import math

import pytest

from yelsa.linearity import MeasurementError
from yelsa.range_check import (expected_code, frame_read, judge_frames, parse_reads, search_trim,
                               strobe_raw_code)

VDD = 1.2
STEP = 0.1e-9
WINDOW = 5e-9


def make_rows(frames, crossings_at, holds_at):
    """Ramp overdrive rising through 0 at each crossing, hold flags rising at given times."""
    rows = []
    time = 0.0
    stop = frames[-1]["end"] + 5e-9
    while time <= stop:
        frame = [f for f in frames if f["start"] <= time <= f["end"]]
        overdrive = -1.0
        if frame and frame[0]["index"] in crossings_at:
            overdrive = time - crossings_at[frame[0]["index"]]
        hold = [0.0, 0.0]
        for index, moment in holds_at.items():
            owner = frames[index]
            if owner["start"] <= time <= owner["end"] and time >= moment:
                hold[owner["bank"]] = VDD
        rows.append([time, overdrive, 0.0, 0.0, 0.0, hold[0], hold[1]])
        time += STEP
    return rows


def frame(index, start, outcome, volts=0.0):
    return {"index": index, "volts": volts, "outcome": outcome,
            "start": start, "end": start + 20e-9, "bank": index % 2}


def read(owner, code, hold=1, raw=None):
    return {"bank": owner["bank"], "time": owner["end"] + 2e-9, "hold": hold, "fine": 0,
            "counts": (0, 0), "raw": code + 40 if raw is None else raw, "code": code}


FRAMES = [frame(0, 5e-9, "strobe"), frame(1, 30e-9, "strobe", 0.5), frame(2, 55e-9, "strobe", -0.5)]
GOOD_READS = [read(FRAMES[0], 512), read(FRAMES[1], 768), read(FRAMES[2], 256)]


def test_expected_codes_on_the_calibrated_line():
    assert expected_code(-0.8) == 102
    assert expected_code(0.8) == 922
    assert expected_code(0.0) == 512
    assert expected_code(-1.02) == 0
    assert expected_code(1.05) == 1023


def test_delays_against_the_first_frame():
    rows = make_rows(FRAMES, {0: 10.05e-9, 1: 35.05e-9, 2: 60.05e-9},
                     {0: 13.05e-9, 1: 38.25e-9, 2: 62.95e-9})
    verdict = judge_frames(rows, FRAMES, VDD, GOOD_READS, WINDOW)
    assert verdict["errors"] == 0
    # frame 1 is 200 ps late, frame 2 100 ps early: the worst is 200 ps either way round
    assert verdict["delay_spread"] == pytest.approx(200e-12, abs=20e-12)
    swapped = make_rows(FRAMES, {0: 10.05e-9, 1: 35.05e-9, 2: 60.05e-9},
                        {0: 13.05e-9, 1: 37.95e-9, 2: 63.25e-9})
    assert judge_frames(swapped, FRAMES, VDD, GOOD_READS, WINDOW)["delay_spread"] == pytest.approx(200e-12, abs=20e-12)


def test_worst_code_error_against_the_line_either_way():
    rows = make_rows(FRAMES, {0: 10.05e-9, 1: 35.05e-9, 2: 60.05e-9},
                     {0: 13.05e-9, 1: 38.05e-9, 2: 63.05e-9})
    low = [read(FRAMES[0], 512), read(FRAMES[1], 771), read(FRAMES[2], 256 - 8)]
    verdict = judge_frames(rows, FRAMES, VDD, low, WINDOW)
    assert verdict["errors"] == 0
    assert verdict["code_error"] == -8
    high = [read(FRAMES[0], 517), read(FRAMES[1], 776), read(FRAMES[2], 253)]
    assert judge_frames(rows, FRAMES, VDD, high, WINDOW)["code_error"] == 8


def test_closed_and_open_frames_judge_the_code():
    frames = [frame(0, 5e-9, "strobe"), frame(1, 30e-9, "closed", -1.02), frame(2, 55e-9, "open", 1.05)]
    rows = make_rows(frames, {0: 10.05e-9}, {0: 13.05e-9, 1: 30.5e-9})
    good = [read(frames[0], 512), read(frames[1], 0), read(frames[2], 1023, hold=0, raw=7)]
    assert judge_frames(rows, frames, VDD, good, WINDOW)["errors"] == 0
    # a closed bank reading 6, and an open one whose counters were cleared reading 0
    bad = [read(frames[0], 512), read(frames[1], 6), read(frames[2], 0, hold=0, raw=7)]
    assert judge_frames(rows, frames, VDD, bad, WINDOW)["errors"] == 2


def test_a_pixel_that_never_strobes_is_an_error():
    rows = make_rows(FRAMES, {0: 10.05e-9, 1: 35.05e-9, 2: 60.05e-9}, {0: 13.05e-9, 2: 63.05e-9})
    reads = [read(FRAMES[0], 512), read(FRAMES[1], 1023, hold=0), read(FRAMES[2], 256)]
    assert judge_frames(rows, FRAMES, VDD, reads, WINDOW)["errors"] == 1


def test_no_strobe_at_all_fails():
    rows = make_rows(FRAMES, {}, {})
    reads = [read(owner, 1023, hold=0) for owner in FRAMES]
    with pytest.raises(MeasurementError):
        judge_frames(rows, FRAMES, VDD, reads, WINDOW)


def test_a_missing_or_doubled_read_fails():
    rows = make_rows(FRAMES, {0: 10.05e-9, 1: 35.05e-9, 2: 60.05e-9},
                     {0: 13.05e-9, 1: 38.05e-9, 2: 63.05e-9})
    with pytest.raises(MeasurementError):
        judge_frames(rows, FRAMES, VDD, GOOD_READS[:2], WINDOW)
    with pytest.raises(MeasurementError):
        frame_read(GOOD_READS + [read(FRAMES[1], 768)], FRAMES[1], WINDOW)


LOG = """ngspice output
range read: bank 0 time_ps 4900 hold 0 fine 0 counts 0 0 raw 0 code 1023
range read: bank 1 time_ps 123456 hold 1 fine 3 counts 17 17 raw 131 code 91
"""


def test_reads_from_the_log():
    reads = parse_reads(LOG)
    assert [read["bank"] for read in reads] == [0, 1]
    assert reads[1]["time"] == pytest.approx(123.456e-9)
    assert reads[1]["raw"] == 131 and reads[1]["code"] == 91 and reads[1]["hold"] == 1
    assert reads[1]["counts"] == (17, 17)


def test_a_garbled_read_fails():
    with pytest.raises(MeasurementError):
        parse_reads(LOG + "range read: bank 1 time_ps 5 hold 1 fine x counts 1 1 raw 9 code 1\n")


def test_raw_code_from_the_comparator_edge():
    period = 8e-9
    times = [index * 0.01e-9 for index in range(3001)]
    # rises 13.5 ns after the first counted edge at 2 ns: one period and five eighths and a bit
    values = [VDD if moment >= 15.5e-9 else 0.0 for moment in times]
    assert strobe_raw_code(times, values, VDD, 1e-9, 2e-9, period) == 13
    # already high at the arm: the bank closes at once
    high = [VDD] * len(times)
    assert strobe_raw_code(times, high, VDD, 1e-9, 2e-9, period) == 0
    # never rises
    assert strobe_raw_code(times, [0.0] * len(times), VDD, 1e-9, 2e-9, period) is None


def ramp_span(slow):
    """Span of a ramp `slow` times too slow at mid trim, with 85% fixed and 30% binary trim."""
    return lambda trim: 819.2 * slow * (0.85 + 0.15) / (0.85 + 0.30 * trim / 64)


def test_search_finds_the_nearest_trim():
    for slow in (0.9, 1.0, 1.115):
        measure = ramp_span(slow)
        trim, span, spans = search_trim(measure)
        best = min(range(64), key=lambda value: abs(measure(value) - 819.2))
        assert trim == best
        assert span == pytest.approx(measure(best))
        assert len(spans) <= 7


def test_search_ends_on_the_nearer_of_the_last_two_either_way():
    # spans 821 at trim 40 and 818.6 at 41: 41 is nearer; swapped distances pick 40
    def stepped(at_40, at_41):
        return lambda trim: 900 - trim if trim < 40 else (at_40 if trim == 40 else at_41 - (trim - 41))
    assert search_trim(stepped(821.0, 818.6))[0] == 41
    assert search_trim(stepped(819.6, 817.0))[0] == 40


def test_search_treats_a_missing_high_strobe_as_too_slow():
    measure = ramp_span(1.0)
    trim, _, _ = search_trim(lambda value: None if value < 20 else measure(value))
    assert trim == min(range(64), key=lambda value: abs(measure(value) - 819.2))
    with pytest.raises(MeasurementError):
        search_trim(lambda value: None)
    with pytest.raises(MeasurementError):
        search_trim(lambda value: math.nan)
