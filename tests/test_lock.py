import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from acq_model import parse  # noqa: E402
from yelsa.linearity import MeasurementError  # noqa: E402
from yelsa.lock import T_REF, handover_time, held_period, lock_time, phase_track, settled_phase  # noqa: E402


def edges(errors, first=1e-6):
    reference = [first + index * T_REF for index in range(len(errors))]
    divided = [edge + error for edge, error in zip(reference, errors)]
    return reference, divided


def test_lock_time_known_answer():
    # the divided edge settles: 5 ns, 2 ns, 0.5 ns, then 0.2 ns and below
    errors = [5e-9, -2e-9, 0.5e-9, 0.2e-9, -0.15e-9, 0.1e-9, 0.05e-9, -0.02e-9, 0.01e-9, 0.0]
    reference, divided = edges(errors)
    stop = reference[-1] + T_REF
    assert lock_time(reference, divided, stop) == pytest.approx(reference[3])
    # twice the tolerance takes the 0.5 ns comparison in as well
    assert lock_time(reference, divided, stop, tolerance=612.8e-12) == pytest.approx(reference[2])


def test_lock_time_sign_and_late_excursion():
    # a late excursion of either sign restarts the count
    for sign in (1, -1):
        errors = [0.1e-9] * 4 + [sign * 0.4e-9] + [0.1e-9] * 7
        reference, divided = edges(errors)
        assert lock_time(reference, divided, reference[-1] + T_REF) == pytest.approx(reference[5])


def test_lock_time_start_skips_acquisition():
    errors = [0.0, 0.0, 3e-9] + [0.0] * 8
    reference, divided = edges(errors)
    stop = reference[-1] + T_REF
    assert lock_time(reference, divided, stop) == pytest.approx(reference[3])
    assert lock_time(reference, divided, stop, start=reference[5]) == pytest.approx(reference[5])


def test_lock_time_missing_divided_edge_is_out_of_lock():
    errors = [0.0] * 12
    reference, divided = edges(errors)
    del divided[4]
    assert lock_time(reference, divided, reference[-1] + T_REF) == pytest.approx(reference[5])


def test_lock_time_fails_unlocked_or_short():
    reference, divided = edges([0.0] * 9 + [1e-9])
    with pytest.raises(MeasurementError):
        lock_time(reference, divided, reference[-1] + T_REF)
    reference, divided = edges([1e-9] * 8 + [0.0] * 2)
    with pytest.raises(MeasurementError):
        lock_time(reference, divided, reference[-1] + T_REF)
    with pytest.raises(MeasurementError):
        lock_time([], [], 1e-5)
    with pytest.raises(MeasurementError):
        lock_time([1e-6, math.nan], [1e-6], 1e-5)


def test_phase_track_sign():
    reference, divided = edges([0.3e-9, -0.3e-9])
    track = phase_track(reference, divided)
    assert [error for _, error in track] == pytest.approx([0.3e-9, -0.3e-9])


def test_handover_time():
    assert handover_time([(0, 3e-6)]) == 3e-6
    assert handover_time([(0, 3e-6), (1, 4e-6), (0, 5e-6)]) == 5e-6
    with pytest.raises(MeasurementError):
        handover_time([(0, 3e-6), (1, 4e-6)])
    with pytest.raises(MeasurementError):
        handover_time([])


def test_acq_model_parse():
    text = "ref 1000.0\ndiv 1250.0\nacq 0 2000.0 vctrl 0.6\nstart 10.0 vctrl 0.0\nvctrl_end 0.6200\n"
    reference, divided, changes, starts, end = parse(text)
    assert reference == pytest.approx([1e-9]) and divided == pytest.approx([1.25e-9])
    assert changes == [(0, pytest.approx(2e-9))] and starts == 1 and end == pytest.approx(0.62)
    with pytest.raises(MeasurementError):
        parse("ref 1000.0\ndiv 1250.0\n")
    with pytest.raises(MeasurementError):
        parse("ref x\nvctrl_end 0.6\n")


def test_held_period_known_answer():
    log = "noise\nheld_first          =  1.000000e-08 targ=  1.0e-08\nheld_last           =  4.921600e-08 targ=  4.9e-08\n"
    assert held_period(log) == pytest.approx(2.451e-9)


def test_held_period_missing_or_garbled():
    with pytest.raises(MeasurementError):
        held_period("held_first = 1e-08\nmeas held_last failed\n")
    with pytest.raises(MeasurementError):
        held_period("held_first = 1e-08\nheld_last = nan(x)\n")
    # crossings in the wrong order
    with pytest.raises(MeasurementError):
        held_period("held_first = 5e-08\nheld_last = 1e-08\n")


def test_lock_time_about_static_offset():
    # the loop settles 0.5 ns late; within 306 ps of that from the fourth comparison
    errors = [2e-9, 1e-9, 0.1e-9, -0.3e-9, -0.45e-9, -0.5e-9, -0.5e-9, -0.52e-9]
    reference, divided = edges(errors)
    stop = reference[-1] + T_REF
    assert lock_time(reference, divided, stop, settled=3, offset=-0.5e-9) == pytest.approx(reference[3])
    # about zero the last five lie outside the tolerance
    with pytest.raises(MeasurementError):
        lock_time(reference, divided, stop, settled=3)
    # the mirror image needs the offset's sign
    reference, divided = edges([-error for error in errors])
    assert lock_time(reference, divided, stop, settled=3, offset=0.5e-9) == pytest.approx(reference[3])


def test_settled_phase():
    track = [(0.0, 1e-9), (1.0, -0.49e-9), (2.0, -0.5e-9), (3.0, -0.51e-9)]
    assert settled_phase(track) == pytest.approx(-0.5e-9)
    # still drifting by 100 ps over the last three
    with pytest.raises(MeasurementError):
        settled_phase([(0.0, -0.3e-9), (1.0, -0.35e-9), (2.0, -0.4e-9)])
    with pytest.raises(MeasurementError):
        settled_phase(track[:2])
