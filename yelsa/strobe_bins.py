"""Fine bins of one bank from the strobe times where its latched state changes."""
import math

from yelsa.linearity import MeasurementError

STATES = 8


def state_edges(flips, period):
    """Edge k, where state k starts (taps 0 to 3 rising, then falling), from the eight flip times.

    flips[k] is the strobe time where the state changes into state k, in any one ring period
    or the next; each is brought into the period that starts at flips[0]."""
    if len(flips) != STATES:
        raise MeasurementError(f"{len(flips)} flip times, expected {STATES}")
    if not (isinstance(period, (int, float)) and math.isfinite(period) and period > 0):
        raise MeasurementError(f"bad ring period: {period!r}")
    edges = []
    for flip in flips:
        if flip is None or not math.isfinite(flip):
            raise MeasurementError(f"bad flip time: {flip!r}")
        # the nominal place of edge k is k/8 of a period after edge 0; take the copy nearest it
        k = len(edges)
        nominal = flips[0] + k * period / STATES
        edges.append(flip + period * round((nominal - flip) / period))
    return edges


def bin_widths(flips, period):
    """Widths of the eight bins in LSB (a period is 8 LSB); a bin whose edges come out of order is negative."""
    edges = state_edges(flips, period)
    lsb = period / STATES
    widths = []
    for k in range(STATES):
        following = edges[k + 1] if k + 1 < STATES else edges[0] + period
        widths.append((following - edges[k]) / lsb)
    return widths


def strobed_dnl(flips, period):
    """Largest |width - 1| over the eight bins, in LSB."""
    return max(abs(width - 1.0) for width in bin_widths(flips, period))
