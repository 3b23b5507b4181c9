"""Secant search of the ring's control voltage for a target frequency."""
from yelsa.linearity import MeasurementError

# a measured slope outside these is taken for a step too small to trust
SLOPE_RANGE = (150e6, 700e6)


def secant_lock(measure, guess, target, tolerance, passes, slope, control_range, name):
    """Control voltage within tolerance of the target frequency, and what measure returned there.

    measure(vctrl) runs the ring and returns its frequency and whatever the caller keeps."""
    vctrl = guess
    last = None
    for attempt in range(passes):
        frequency, result = measure(vctrl)
        print(f"{name}: lock pass {attempt}: vctrl {vctrl:.4f} V, {frequency / 1e6:.2f} MHz")
        if abs(frequency / target - 1) < tolerance:
            return vctrl, result
        if last is not None and abs(vctrl - last[0]) > 1e-3:
            found = (frequency - last[1]) / (vctrl - last[0])
            if SLOPE_RANGE[0] < found < SLOPE_RANGE[1]:
                slope = found
        last = (vctrl, frequency)
        vctrl += (target - frequency) / slope
        if not control_range[0] < vctrl < control_range[1]:
            raise MeasurementError(f"the lock search left the control range at {vctrl:.3f} V")
    raise MeasurementError(f"ring not within {tolerance:.1%} of {target / 1e6:.0f} MHz after {passes} passes")
