import pytest

from yelsa.convert_post import figures, read_conversions
from yelsa.linearity import MeasurementError

LOG = """pixel 0: -0.8 V
pixel 1: -0.4 V
pixel 2: 0 V
pixel 3: 0.4 V
pixel 4: 0.8 V
conversion of pixel 0: code 102
conversion of pixel 1: code 307
conversion of pixel 2: code 517
conversion of pixel 3: code 717
conversion of pixel 4: code 922
"""
DECK = "XN a b c d sg13_hv_nmos w=1u l=0.45u\n"


def test_known_five_points():
    result = figures(LOG, DECK)
    assert result["inl5_lsb"] == pytest.approx(4.0, abs=1e-9)
    assert result["monotonic"] == 1
    assert result["transistors"] == 1


def test_swapped_codes_are_not_monotonic():
    swapped = LOG.replace("code 307", "code 9999").replace("code 517", "code 307")
    swapped = swapped.replace("code 9999", "code 517")
    assert figures(swapped, DECK)["monotonic"] == 0


def test_order_of_lines_does_not_matter():
    lines = LOG.splitlines()
    volts, codes = read_conversions("\n".join(reversed(lines)))
    assert volts == [-0.8, -0.4, 0.0, 0.4, 0.8]
    assert codes == [102, 307, 517, 717, 922]


@pytest.mark.parametrize("log", [
    "",
    LOG.replace("conversion of pixel 3: code 717\n", ""),
    LOG + "conversion of pixel 3: code 718\n",
])
def test_missing_or_garbled_logs_fail(log):
    with pytest.raises(MeasurementError):
        figures(log, DECK)


def test_start_up_conversions_and_trailing_detail_are_ignored():
    log = ("conversion of pixel -1: code 1023 (frame 2)\n"
           + LOG.replace("code 102\n", "code 102 (frame 3, raw 142)\n")
           + "conversion of pixel 5: code 0 (frame 8)\n")
    volts, codes = read_conversions(log)
    assert codes == [102, 307, 517, 717, 922]


def test_early_read_stands_for_a_missing_read_out():
    log = LOG.replace("conversion of pixel 4: code 922\n", "early read of pixel 4: code 922 (frame 5)\n")
    assert read_conversions(log)[1] == [102, 307, 517, 717, 922]


def test_early_read_must_agree_with_the_read_out():
    assert read_conversions(LOG + "early read of pixel 2: code 517\n")[1][2] == 517
    with pytest.raises(MeasurementError):
        read_conversions(LOG + "early read of pixel 2: code 525\n")


def test_early_read_twice_fails():
    with pytest.raises(MeasurementError):
        read_conversions(LOG + "early read of pixel 1: code 307\nearly read of pixel 1: code 307\n")
