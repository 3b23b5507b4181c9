"""Code offsets between the two conversion parities: track-and-hold path a against b, strobe bank a against b."""
import math

from yelsa.linearity import MeasurementError
from yelsa.waveform import crossings

# 2 V differential full scale over 1024 codes
LSB_V = 2.0 / 1024

# differential input of each held case
INPUTS = {"ref10": 0.7 - 1.5, "high": 1.0}

# A decision offset moves a latch's edge by well under this from its tap's zero crossing.
EDGE_WINDOW = 150e-12


def _value(held, key):
    if key not in held:
        raise MeasurementError(f"held value of case {key[0]} on path {key[1]} is missing")
    value = held[key]
    if not math.isfinite(value):
        raise MeasurementError(f"held value of case {key[0]} on path {key[1]} is {value}")
    return value


def path_figures(held, inputs=INPUTS):
    """Path a minus path b, referred to the input, in LSB.

    held maps (case, path) to the differential voltage at the comparator while that path is
    connected. The offset is taken at the 10% reference, which the calibration converts, and
    the residue is what is left of the difference at +full scale once that offset is subtracted."""
    span = inputs["high"] - inputs["ref10"]
    gain = ((_value(held, ("high", "a")) + _value(held, ("high", "b")))
            - (_value(held, ("ref10", "a")) + _value(held, ("ref10", "b")))) / 2 / span
    if not 0.5 < gain < 1.5:
        raise MeasurementError(f"path gain {gain:.4g} from the 10% reference to +full scale is not near 1")
    difference = {case: _value(held, (case, "a")) - _value(held, (case, "b")) for case in ("ref10", "high")}
    offset = difference["ref10"] / gain / LSB_V
    residue = abs(difference["high"] - difference["ref10"]) / gain / LSB_V
    return {"path_gain": gain, "path_offset_lsb": offset, "path_residue_lsb": residue}


def zero_crossings(times, values, start, stop):
    """Rising and falling zero crossings of a tap difference between two times."""
    rising, falling = crossings(times, values, 0.0)
    inside = lambda moments: [moment for moment in moments if start <= moment <= stop]  # noqa: E731
    return inside(rising), inside(falling)


def ring_period(rising_by_tap):
    """Mean period from the rising crossings of every tap."""
    periods = []
    for moments in rising_by_tap:
        if len(moments) < 2:
            raise MeasurementError("a tap crosses fewer than twice in the window")
        periods.append((moments[-1] - moments[0]) / (len(moments) - 1))
    period = sum(periods) / len(periods)
    if max(periods) - min(periods) > 0.01 * period:
        raise MeasurementError("the taps disagree on the ring period")
    return period


def level_shift(times, values, zeros, level, rising):
    """Mean time from each zero crossing to the nearest crossing of a level in the same direction."""
    up, down = crossings(times, values, level)
    candidates = up if rising else down
    shifts = []
    for zero in zeros:
        near = [moment for moment in candidates if abs(moment - zero) <= EDGE_WINDOW]
        if not near:
            raise MeasurementError(f"no crossing of {level * 1e3:.2f} mV within {EDGE_WINDOW * 1e12:.0f} ps "
                                   f"of the zero crossing at {zero:.4e} s")
        shifts.append(min(near, key=lambda moment: abs(moment - zero)) - zero)
    if not shifts:
        raise MeasurementError("no zero crossing to shift")
    return sum(shifts) / len(shifts)


def strobe_delays(times, cmp, clock, level, settle):
    """Delay from each rising comparator edge after settle to the next rising latch clock."""
    cmp_rising, _ = crossings(times, cmp, level)
    clock_rising, _ = crossings(times, clock, level)
    delays = []
    for edge in cmp_rising:
        if edge < settle:
            continue
        later = [moment for moment in clock_rising if edge < moment < edge + 1.5e-9]
        if not later:
            raise MeasurementError(f"no latch clock within 1.5 ns of the strobe at {edge:.4e} s")
        delays.append(later[0] - edge)
    if not delays:
        raise MeasurementError("no strobe after the ring settled")
    return delays


def bank_figures(shift_a, shift_b, delay_a, delay_b, period):
    """Bank a minus bank b, in LSB of the ring's own period.

    shift_X holds, for each tap and direction, how far bank X's latch moves the edge from the
    tap's zero crossing (its decision offset over the tap's slope). A strobe seen by a bank
    delay_X after the comparator edge reads the ring that much later, so a later clock and an
    earlier edge both raise that bank's code. The mean over the eight edges is the code offset
    between the banks, and the largest single edge the worst bin edge between them."""
    keys = sorted(shift_a)
    if len(keys) != 8 or sorted(shift_b) != keys:
        raise MeasurementError("each bank needs the shifts of four taps in both directions")
    if not period > 0:
        raise MeasurementError(f"ring period {period} is not positive")
    lsb = period / 8
    edges = [((shift_b[key] - shift_a[key]) + (delay_a - delay_b)) / lsb for key in keys]
    return {"bank_offset_lsb": sum(edges) / len(edges),
            "bank_edge_lsb": max(abs(edge) for edge in edges),
            "strobe_skew_ps": (delay_a - delay_b) * 1e12,
            "lsb_ps": lsb * 1e12}
