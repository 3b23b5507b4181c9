import math

import pytest

from yelsa.linearity import MeasurementError
from yelsa.strobe_bins import bin_widths, state_edges, strobed_dnl

PERIOD = 2.451e-9
LSB = PERIOD / 8


def even_flips(start=10e-9):
    return [start + k * LSB for k in range(8)]


def test_even_flips_give_unit_bins():
    assert bin_widths(even_flips(), PERIOD) == pytest.approx([1.0] * 8)
    assert strobed_dnl(even_flips(), PERIOD) == pytest.approx(0.0, abs=1e-9)


def test_a_late_edge_widens_the_bin_before_it_and_narrows_the_one_after():
    flips = even_flips()
    flips[2] += 0.3 * LSB
    widths = bin_widths(flips, PERIOD)
    assert widths[1] == pytest.approx(1.3)
    assert widths[2] == pytest.approx(0.7)
    assert strobed_dnl(flips, PERIOD) == pytest.approx(0.3)
    # an early edge does the opposite, and the figure is the same size
    flips = even_flips()
    flips[2] -= 0.3 * LSB
    assert bin_widths(flips, PERIOD)[1:3] == pytest.approx([0.7, 1.3])
    assert strobed_dnl(flips, PERIOD) == pytest.approx(0.3)


def test_the_last_bin_closes_on_the_next_period():
    flips = even_flips()
    flips[7] -= 0.25 * LSB
    widths = bin_widths(flips, PERIOD)
    assert widths[6] == pytest.approx(0.75)
    assert widths[7] == pytest.approx(1.25)


def test_flips_taken_a_period_apart_are_brought_into_one():
    flips = even_flips()
    moved = list(flips)
    moved[5] += PERIOD
    moved[6] -= PERIOD
    assert state_edges(moved, PERIOD) == pytest.approx(flips)
    assert bin_widths(moved, PERIOD) == pytest.approx([1.0] * 8)


def test_edges_out_of_order_give_a_negative_bin():
    flips = even_flips()
    flips[3] = flips[4] + 0.2 * LSB
    widths = bin_widths(flips, PERIOD)
    assert widths[3] == pytest.approx(-0.2)
    assert widths[2] == pytest.approx(2.2)
    assert strobed_dnl(flips, PERIOD) == pytest.approx(1.2)


@pytest.mark.parametrize("flips, period", [
    (even_flips()[:7], PERIOD),
    (even_flips() + [1e-9], PERIOD),
    (even_flips()[:7] + [math.nan], PERIOD),
    (even_flips()[:7] + [None], PERIOD),
    (even_flips(), 0.0),
    (even_flips(), -PERIOD),
    (even_flips(), math.inf),
])
def test_garbled_flips_fail(flips, period):
    with pytest.raises(MeasurementError):
        bin_widths(flips, period)
