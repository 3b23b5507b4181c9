import math

import pytest

from yelsa.linearity import MeasurementError
from yelsa.offsets import (LSB_V, bank_figures, level_shift, path_figures, ring_period, strobe_delays,
                           zero_crossings)

# Path figures

def held_values(offset_v, slope, gain=0.98):
    """Held comparator voltages where path a differs from b by offset_v plus slope times the input."""
    held = {}
    for case, volts in (("ref10", -0.8), ("high", 1.0)):
        held[(case, "b")] = gain * volts
        held[(case, "a")] = gain * volts + offset_v + slope * (volts + 0.8)
    return held


def test_path_offset_and_residue_in_lsb():
    figures = path_figures(held_values(0.5 * LSB_V * 0.98, 0.0))
    assert figures["path_gain"] == pytest.approx(0.98, rel=1e-3)
    assert figures["path_offset_lsb"] == pytest.approx(0.5, rel=1e-3)
    assert figures["path_residue_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_path_residue_grows_with_input_and_keeps_the_offset_sign():
    # 0.2 LSB more on path a at +full scale than at the 10% reference
    figures = path_figures(held_values(-0.3 * LSB_V * 0.98, 0.2 * LSB_V * 0.98 / 1.8))
    assert figures["path_offset_lsb"] == pytest.approx(-0.3, rel=1e-3)
    assert figures["path_residue_lsb"] == pytest.approx(0.2, rel=1e-2)
    swapped = path_figures(held_values(-0.3 * LSB_V * 0.98, -0.2 * LSB_V * 0.98 / 1.8))
    assert swapped["path_residue_lsb"] == pytest.approx(0.2, rel=1e-2)


def test_path_swap_flips_the_offset():
    held = held_values(0.1 * LSB_V * 0.98, 0.0)
    swapped = {(case, "b" if path == "a" else "a"): value for (case, path), value in held.items()}
    assert path_figures(swapped)["path_offset_lsb"] == pytest.approx(-0.1, rel=1e-3)


@pytest.mark.parametrize("broken", ["missing", "nan", "gain"])
def test_path_figures_refuse_bad_input(broken):
    held = held_values(0.0, 0.0)
    if broken == "missing":
        del held[("high", "a")]
    elif broken == "nan":
        held[("ref10", "b")] = math.nan
    else:
        held = {key: value * 0.1 for key, value in held.items()}
    with pytest.raises(MeasurementError):
        path_figures(held)


# Ring and strobe timing

PERIOD = 2.45e-9


def sine(times, phase=0.0, amplitude=0.3):
    return [amplitude * math.sin(2 * math.pi * (moment / PERIOD - phase)) for moment in times]


TIMES = [index * 1e-12 for index in range(10000)]


def test_zero_crossings_and_period():
    rising, falling = zero_crossings(TIMES, sine(TIMES), 1e-9, 9e-9)
    assert rising[0] == pytest.approx(PERIOD, abs=1e-13)
    assert falling[0] == pytest.approx(0.5 * PERIOD, abs=1e-13)
    taps = [zero_crossings(TIMES, sine(TIMES, k / 8), 1e-9, 9e-9)[0] for k in range(4)]
    assert ring_period(taps) == pytest.approx(PERIOD, rel=1e-4)


def test_period_needs_two_crossings_and_agreeing_taps():
    with pytest.raises(MeasurementError):
        ring_period([[1e-9], [1e-9, 3.45e-9]])
    with pytest.raises(MeasurementError):
        ring_period([[0.0, 2.45e-9], [0.0, 2.60e-9]])


def test_level_shift_moves_rising_and_falling_edges_apart():
    values = sine(TIMES)
    rising, falling = zero_crossings(TIMES, values, 1e-9, 9e-9)
    slope = 0.3 * 2 * math.pi / PERIOD
    # a latch that decides high above +5 mV flips after the rising zero and before the falling one
    assert level_shift(TIMES, values, rising, 5e-3, True) == pytest.approx(5e-3 / slope, rel=1e-3)
    assert level_shift(TIMES, values, falling, 5e-3, False) == pytest.approx(-5e-3 / slope, rel=1e-3)


def test_level_shift_fails_past_its_window():
    values = sine(TIMES)
    rising, _ = zero_crossings(TIMES, values, 1e-9, 9e-9)
    with pytest.raises(MeasurementError):
        level_shift(TIMES, values, rising, 0.29, True)


def step(times, moment, high=1.2):
    return [high if value >= moment else 0.0 for value in times]


def test_strobe_delays_from_each_comparator_edge():
    times = [index * 1e-12 for index in range(8000)]
    cmp = [1.2 if (moment % 3e-9) > 1e-9 else 0.0 for moment in times]
    clock = [1.2 if (moment % 3e-9) > 1.3e-9 else 0.0 for moment in times]
    delays = strobe_delays(times, cmp, clock, 0.6, 0.5e-9)
    assert delays == pytest.approx([0.3e-9] * 3, abs=2e-12)


def test_strobe_without_clock_fails():
    times = [index * 1e-12 for index in range(4000)]
    with pytest.raises(MeasurementError):
        strobe_delays(times, step(times, 1e-9), [0.0] * len(times), 0.6, 0.5e-9)
    with pytest.raises(MeasurementError):
        strobe_delays(times, [0.0] * len(times), step(times, 1e-9), 0.6, 0.5e-9)


# Bank figures

KEYS = [(k, direction) for k in range(4) for direction in ("rise", "fall")]


def test_later_clock_on_bank_a_raises_its_code():
    zero = {key: 0.0 for key in KEYS}
    lsb = PERIOD / 8
    figures = bank_figures(zero, zero, 0.3e-9 + 0.1 * lsb, 0.3e-9, PERIOD)
    assert figures["bank_offset_lsb"] == pytest.approx(0.1, rel=1e-6)
    assert figures["bank_edge_lsb"] == pytest.approx(0.1, rel=1e-6)
    swapped = bank_figures(zero, zero, 0.3e-9, 0.3e-9 + 0.1 * lsb, PERIOD)
    assert swapped["bank_offset_lsb"] == pytest.approx(-0.1, rel=1e-6)
    assert swapped["bank_edge_lsb"] == pytest.approx(0.1, rel=1e-6)


def test_decision_offset_moves_edges_but_not_the_mean():
    lsb = PERIOD / 8
    shift_a = {key: 0.0 for key in KEYS}
    shift_b = dict(shift_a)
    shift_b[(2, "rise")] = 0.2 * lsb
    shift_b[(2, "fall")] = -0.2 * lsb
    figures = bank_figures(shift_a, shift_b, 0.3e-9, 0.3e-9, PERIOD)
    assert figures["bank_offset_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["bank_edge_lsb"] == pytest.approx(0.2, rel=1e-6)
    # an edge of bank b that comes later gives bank a the higher code
    shift_b[(2, "fall")] = 0.0
    assert bank_figures(shift_a, shift_b, 0.3e-9, 0.3e-9, PERIOD)["bank_offset_lsb"] == pytest.approx(0.025)


def test_bank_figures_need_every_edge():
    shifts = {key: 0.0 for key in KEYS}
    short = dict(shifts)
    del short[(3, "fall")]
    with pytest.raises(MeasurementError):
        bank_figures(shifts, short, 0.0, 0.0, PERIOD)
    with pytest.raises(MeasurementError):
        bank_figures(shifts, shifts, 0.0, 0.0, 0.0)
