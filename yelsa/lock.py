"""Lock and hand-over times of the loop from its detector edges and mode changes."""
import math

from yelsa.linearity import MeasurementError

LSB = 306.4e-12
T_REF = 1.0 / 3e6


def phase_track(reference, divided):
    """(reference edge, divided minus reference) for each reference edge that has a divided
    edge within half a reference period; the others are left out."""
    for value in list(reference) + list(divided):
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"not a number: {value!r}")
    track = []
    for edge in reference:
        near = [other for other in divided if abs(other - edge) < T_REF / 2]
        if near:
            nearest = min(near, key=lambda other: abs(other - edge))
            track.append((edge, nearest - edge))
    return track


def lock_time(reference, divided, stop, start=0.0, tolerance=LSB, settled=6, offset=0.0):
    """Time of the first reference edge after start from which every comparison up to the
    end of the run lies within the tolerance of `offset`, and at least `settled` comparisons
    follow it.

    A reference edge with no divided edge near it counts as out of lock."""
    if not reference:
        raise MeasurementError("no reference edges")
    track = dict(phase_track(reference, divided))
    edges = [edge for edge in sorted(reference) if start <= edge <= stop - T_REF / 2]
    locked_from = None
    for edge in edges:
        error = track.get(edge)
        if error is None or abs(error - offset) > tolerance:
            locked_from = None
        elif locked_from is None:
            locked_from = edge
    if locked_from is None:
        raise MeasurementError("the loop is not within tolerance at the end of the run")
    after = len([edge for edge in edges if edge >= locked_from])
    if after < settled:
        raise MeasurementError(f"only {after} comparisons within tolerance at the end of the run; "
                               f"{settled} are needed")
    return locked_from


def settled_phase(track, count=3, spread=50e-12):
    """Mean of the last `count` phase errors of a track, the loop's static phase offset;
    they must agree within `spread`, or the loop has not settled."""
    if len(track) < count:
        raise MeasurementError(f"{len(track)} comparisons; {count} are needed for the settled phase")
    errors = [error for _, error in track[-count:]]
    if max(errors) - min(errors) > spread:
        raise MeasurementError(f"the last {count} comparisons span {(max(errors) - min(errors)) * 1e12:.0f} ps; "
                               "the phase has not settled")
    return sum(errors) / count


def handover_time(changes):
    """Time of the last fall of acq, from (level, time) pairs in time order; acquisition
    must have ended and not started again."""
    if not changes:
        raise MeasurementError("no acquisition changes")
    level, moment = changes[-1]
    if level != 0:
        raise MeasurementError(f"still acquiring at the end of the run (since {moment:.4g} s)")
    return moment


def held_period(text, first="held_first", last="held_last", periods=16):
    """Ring period from two .meas crossing times in an ngspice log, `periods` rising edges apart."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] in (first, last) and words[1] == "=":
            try:
                found[words[0]] = float(words[2])
            except ValueError as error:
                raise MeasurementError(f"unreadable measure: {line!r}") from error
    if len(found) != 2:
        raise MeasurementError(f"the held ring period was not measured ({sorted(found)})")
    period = (found[last] - found[first]) / periods
    if not period > 0:
        raise MeasurementError(f"the held ring period came out as {period!r}")
    return period
