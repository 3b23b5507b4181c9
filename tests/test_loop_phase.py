import math

import pytest

from yelsa.linearity import MeasurementError
from yelsa.loop_phase import comparisons, phase_figures

T_REF = 1 / 3e6


def edges(phases, start=1e-6):
    reference = [start + k * T_REF for k in range(len(phases))]
    divided = [ref + phase for ref, phase in zip(reference, phases)]
    return reference, divided


def test_known_phases():
    reference, divided = edges([-600e-12, -640e-12, -520e-12, -610e-12])
    phases, step, error = phase_figures(reference, divided, 0.0, 20e-9, -600e-12)
    assert phases == pytest.approx([-600e-12, -640e-12, -520e-12, -610e-12], abs=1e-15)
    # largest step is the 120 ps rise, not its sign or the 90 ps fall after it
    assert step == pytest.approx(120e-12, abs=1e-15)
    assert error == pytest.approx(80e-12, abs=1e-15)


def test_divided_late_has_positive_phase():
    reference, divided = edges([50e-12, 50e-12, 50e-12])
    phases, step, error = phase_figures(reference, divided, 0.0, 20e-9)
    assert all(phase > 0 for phase in phases)
    assert step == pytest.approx(0.0, abs=1e-15)
    assert error == pytest.approx(50e-12, abs=1e-15)


def test_largest_step_in_either_order():
    for phases in ([0, 30e-12, 100e-12], [100e-12, 30e-12, 0]):
        reference, divided = edges(phases)
        assert phase_figures(reference, divided, 0.0, 20e-9)[1] == pytest.approx(70e-12, abs=1e-15)


def test_edges_before_start_are_left_out():
    reference, divided = edges([5e-9, 0, 10e-12])
    phases, step, _ = phase_figures(reference, divided, reference[1] - 1e-9, 20e-9)
    assert len(phases) == 2
    assert step == pytest.approx(10e-12, abs=1e-15)


def test_missing_divided_edge_fails():
    reference, divided = edges([0, 0, 0])
    with pytest.raises(MeasurementError):
        comparisons(reference, divided[:2], 0.0, 20e-9)


def test_single_comparison_fails():
    reference, divided = edges([0])
    with pytest.raises(MeasurementError):
        phase_figures(reference, divided, 0.0, 20e-9)


def test_not_a_number_fails():
    reference, divided = edges([0, 0])
    with pytest.raises(MeasurementError):
        phase_figures(reference, [divided[0], math.nan], 0.0, 20e-9)
