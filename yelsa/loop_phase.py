"""Phase at the phase detector, comparison by comparison, from its two input edges."""
import math

from yelsa.linearity import MeasurementError


def comparisons(reference, divided, start, window):
    """Pairs (reference edge, divided edge) from start on; each divided edge lies within window of its reference edge."""
    pairs = []
    for edge in reference:
        if edge < start:
            continue
        near = [other for other in divided if abs(other - edge) <= window]
        if len(near) != 1:
            raise MeasurementError(f"{len(near)} divided edges within {window:.3g} s of the reference edge at {edge:.6g} s")
        pairs.append((edge, near[0]))
    return pairs


def phase_figures(reference, divided, start, window, balanced=0.0):
    """Phase (divided minus reference edge) at each comparison from start on.

    Returns the phases, the largest change between consecutive comparisons and the largest
    distance from the balanced phase, at which the pump's net charge is zero."""
    for value in list(reference) + list(divided) + [start, window, balanced]:
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"not a number: {value!r}")
    pairs = comparisons(reference, divided, start, window)
    if len(pairs) < 2:
        raise MeasurementError(f"{len(pairs)} comparisons from {start:.6g} s on; at least two are needed")
    phases = [div - ref for ref, div in pairs]
    step = max(abs(later - earlier) for earlier, later in zip(phases, phases[1:]))
    error = max(abs(phase - balanced) for phase in phases)
    return phases, step, error
