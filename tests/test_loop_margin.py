import math

import pytest

from yelsa.linearity import MeasurementError
from yelsa.loop_margin import LoopMargin, loop_margin, main, sampled_gain, spread_table, worst

F_REF = 3e6
ICP = 10e-6


def test_continuous_crossover_between_zero_and_pole():
    # With the crossover at the geometric mean of zero and pole the margin is
    # asin((b - 1) / (b + 1)) with b = 1 + C1 / C2, its largest value.
    r, c1, c2 = 100e3, 9e-12, 1e-12
    b = 1 + c1 / c2
    tau_z = r * c1
    omega = math.sqrt(b) / tau_z
    kvco = (c1 + c2) * omega ** 2 / math.sqrt(b) * 136 / ICP
    result = loop_margin(kvco, ICP, r, c1, c2, F_REF)
    assert result.continuous_crossover_hz == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert result.continuous_margin_deg == pytest.approx(math.degrees(math.asin((b - 1) / (b + 1))), abs=1e-6)


def test_continuous_without_shunt_capacitor():
    r, c1, kvco = 80e3, 20e-12, 360e6
    a = (ICP * kvco / 136 / c1) ** 2
    tau_z = r * c1
    omega = math.sqrt((a * tau_z ** 2 + math.sqrt(a ** 2 * tau_z ** 4 + 4 * a)) / 2)
    result = loop_margin(kvco, ICP, r, c1, 0.0, F_REF)
    assert result.continuous_crossover_hz == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert result.continuous_margin_deg == pytest.approx(math.degrees(math.atan(omega * tau_z)), abs=1e-6)


def test_sampled_gain_without_shunt_capacitor():
    # Summed by hand: T K / C (-T / (4 sin^2(x/2)) - tau_z / 2 - j tau_z cot(x/2) / 2), x = 2 pi f T
    r, c1, kvco, f = 80e3, 20e-12, 360e6, 400e3
    period = 1 / F_REF
    x = 2 * math.pi * f * period
    scale = period * ICP * kvco / 136 / c1
    tau_z = r * c1
    expected = scale * complex(-period / (4 * math.sin(x / 2) ** 2) - tau_z / 2, -tau_z / (2 * math.tan(x / 2)))
    assert sampled_gain(f, kvco, ICP, r, c1, 0.0, F_REF) == pytest.approx(expected, rel=1e-9)


def test_sampled_margin_below_continuous():
    result = loop_margin(384e6, ICP, 85e3, 23e-12, 1.8e-12, F_REF)
    assert result.continuous_margin_deg == pytest.approx(59.6, abs=0.1)
    assert result.margin_deg == pytest.approx(52.2, abs=0.1)
    assert result.crossover_hz > result.continuous_crossover_hz


def test_sampled_meets_continuous_at_a_fast_reference():
    result = loop_margin(384e6, ICP, 85e3, 23e-12, 1.8e-12, 1000 * F_REF)
    assert result.margin_deg == pytest.approx(result.continuous_margin_deg, abs=0.1)
    assert result.crossover_hz == pytest.approx(result.continuous_crossover_hz, rel=1e-3)


def test_worst_in_either_order():
    low = ("low", LoopMargin(400e3, 49.0, 380e3, 57.0))
    high = ("high", LoopMargin(300e3, 54.0, 290e3, 60.0))
    assert worst([low, high])[0] == "low"
    assert worst([high, low])[0] == "low"


def test_spread_table_worst_is_all_high():
    rows = spread_table([330e6, 390e6], ICP, 85e3, 23e-12, 1.8e-12, F_REF)
    assert len(rows) == 54
    label, result = worst(rows)
    assert label == (390e6, 1.1, 1.1, 1.1)
    assert result.margin_deg == pytest.approx(48.9, abs=0.1)


@pytest.mark.parametrize("value", [float("nan"), -85e3, 0.0, "85e3", None])
def test_garbled_resistance_fails(value):
    with pytest.raises(MeasurementError):
        loop_margin(360e6, ICP, value, 23e-12, 1.8e-12, F_REF)


def test_no_crossover_below_half_the_reference_fails():
    with pytest.raises(MeasurementError):
        loop_margin(360e6, 1e-3, 85e3, 23e-12, 1.8e-12, F_REF)


def test_empty_inputs_fail():
    with pytest.raises(MeasurementError):
        worst([])
    with pytest.raises(MeasurementError):
        spread_table([], ICP, 85e3, 23e-12, 1.8e-12, F_REF)


def test_command_line(capsys):
    args = ["--kvco", "384e6", "--icp", "10e-6", "--r", "85e3", "--c1", "23e-12", "--c2", "1.8e-12", "--fref", "3e6"]
    assert main(args) == 0
    assert "loop_margin_deg = 49.1" in capsys.readouterr().out
    with pytest.raises(SystemExit) as stop:
        main(["--kvco", "fast"] + args[2:])
    assert stop.value.code != 0
    assert main(args[:3] + ["1e-3"] + args[4:]) == 1


def test_command_line_minimum(capsys):
    args = ["--kvco", "330e6", "390e6", "--icp", "10e-6", "--c1", "23e-12", "--fref", "3e6", "--min", "52"]
    assert main(args + ["--r", "85e3", "--c2", "1.8e-12"]) == 1
    assert main(args + ["--r", "76e3", "--c2", "0.8e-12"]) == 0
