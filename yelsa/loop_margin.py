"""Phase margin of the charge-pump loop, continuous and sampled at the reference rate."""
import argparse
import cmath
import itertools
import math
import sys
from dataclasses import dataclass

from yelsa.linearity import MeasurementError

DIVIDER = 136


@dataclass(frozen=True)
class LoopMargin:
    crossover_hz: float
    margin_deg: float
    continuous_crossover_hz: float
    continuous_margin_deg: float


def _check(kvco, icp, r, c1, c2, f_ref, divider):
    named = {"kvco": kvco, "icp": icp, "r": r, "c1": c1, "c2": c2, "f_ref": f_ref, "divider": divider}
    for name, value in named.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{name} is not a number: {value!r}")
        if value < 0 or (value == 0 and name != "c2"):
            raise MeasurementError(f"{name} must be positive: {value!r}")


def _filter(r, c1, c2):
    """Zero and pole time constants and total capacitance of R in series with C1, C2 across."""
    return r * c1, r * c1 * c2 / (c1 + c2), c1 + c2


def continuous_gain(f, kvco, icp, r, c1, c2, divider=DIVIDER):
    """Averaged loop gain of the Dacy thesis, section 5.2.2, equation 5.5; kvco in Hz/V."""
    tau_z, tau_p, c_total = _filter(r, c1, c2)
    s = 2j * math.pi * f
    return icp * kvco * (1 + s * tau_z) / (divider * s * s * c_total * (1 + s * tau_p))


def sampled_gain(f, kvco, icp, r, c1, c2, f_ref, divider=DIVIDER):
    """Loop gain with each comparison's pump pulse taken as an impulse of charge.

    The loop's impulse response is sampled at the reference rate (impulse-invariant), which
    in closed form is T * K / C * (t + (tau_z - tau_p) * (1 - exp(-t / tau_p))) at t = nT."""
    tau_z, tau_p, c_total = _filter(r, c1, c2)
    period = 1 / f_ref
    gain = icp * kvco / divider
    decay = math.exp(-period / tau_p) if tau_p > 0 else 0.0
    z_inv = cmath.exp(-2j * math.pi * f * period)
    ramp = period * z_inv / (1 - z_inv) ** 2
    lead = (tau_z - tau_p) * (1 / (1 - z_inv) - 1 / (1 - decay * z_inv))
    return period * gain / c_total * (ramp + lead)


def _margin_deg(value):
    # A phase past -180 degrees comes back from angle() as positive; fold it below zero.
    phase = math.degrees(cmath.phase(value))
    if phase > 0:
        phase -= 360
    return 180 + phase


def _crossover(gain, low, high):
    """First frequency between low and high where the gain's magnitude falls through 1."""
    steps = 400
    ratio = (high / low) ** (1 / steps)
    previous = low
    if abs(gain(low)) < 1:
        raise MeasurementError(f"loop gain already below 1 at {low:.3g} Hz")
    for k in range(1, steps + 1):
        f = low * ratio ** k
        if abs(gain(f)) < 1:
            below, above = previous, f
            for _ in range(60):
                middle = math.sqrt(below * above)
                if abs(gain(middle)) >= 1:
                    below = middle
                else:
                    above = middle
            return math.sqrt(below * above)
        previous = f
    raise MeasurementError(f"no crossover below {high:.3g} Hz")


def loop_margin(kvco, icp, r, c1, c2, f_ref, divider=DIVIDER):
    """Crossover and phase margin of the sampled and of the continuous loop.

    kvco in Hz/V, icp in A, r in Ohm, c1 and c2 in F, f_ref in Hz."""
    _check(kvco, icp, r, c1, c2, f_ref, divider)

    def continuous(f):
        return continuous_gain(f, kvco, icp, r, c1, c2, divider)

    def sampled(f):
        return sampled_gain(f, kvco, icp, r, c1, c2, f_ref, divider)

    f_continuous = _crossover(continuous, f_ref * 1e-6, f_ref * 1e3)
    # The sampled gain repeats every f_ref, so its crossover must lie below f_ref / 2.
    f_sampled = _crossover(sampled, f_ref * 1e-6, f_ref / 2 * (1 - 1e-9))
    return LoopMargin(
        crossover_hz=f_sampled,
        margin_deg=_margin_deg(sampled(f_sampled)),
        continuous_crossover_hz=f_continuous,
        continuous_margin_deg=_margin_deg(continuous(f_continuous)),
    )


def worst(cases):
    """The (label, LoopMargin) pair with the smallest sampled margin."""
    cases = list(cases)
    if not cases:
        raise MeasurementError("no cases to pick a worst from")
    return min(cases, key=lambda case: case[1].margin_deg)


def spread_table(kvcos, icp, r, c1, c2, f_ref, spread=0.1, divider=DIVIDER):
    """Margins at each Kvco with R, C (C1 and C2 together) and Icp each low, nominal and high."""
    if not kvcos:
        raise MeasurementError("no Kvco given")
    scales = (1 - spread, 1.0, 1 + spread)
    rows = []
    for kvco in kvcos:
        for r_scale, c_scale, i_scale in itertools.product(scales, repeat=3):
            label = (kvco, r_scale, c_scale, i_scale)
            rows.append((label, loop_margin(kvco, icp * i_scale, r * r_scale, c1 * c_scale,
                                            c2 * c_scale, f_ref, divider)))
    return rows


def _number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite number: {text!r}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kvco", type=_number, nargs="+", required=True, help="tuning gains, Hz/V")
    parser.add_argument("--icp", type=_number, required=True, help="phase pump current, A")
    parser.add_argument("--r", type=_number, required=True, help="loop filter resistance, Ohm")
    parser.add_argument("--c1", type=_number, required=True, help="series capacitance, F")
    parser.add_argument("--c2", type=_number, required=True, help="shunt capacitance, F")
    parser.add_argument("--fref", type=_number, required=True, help="reference frequency, Hz")
    parser.add_argument("--spread", type=_number, default=0.1, help="relative spread of R, C and Icp")
    parser.add_argument("--min", type=_number, help="fail when the worst sampled margin is below this, deg")
    args = parser.parse_args(argv)

    try:
        rows = spread_table(args.kvco, args.icp, args.r, args.c1, args.c2, args.fref, args.spread)
    except MeasurementError as error:
        print(f"loop margin: {error}", file=sys.stderr)
        return 1

    print(f"{'Kvco MHz/V':>10} {'R':>5} {'C':>5} {'Icp':>5} {'fc kHz':>8} {'PM deg':>7} {'fc cont':>8} {'PM cont':>8}")
    for (kvco, r_scale, c_scale, i_scale), result in rows:
        print(f"{kvco / 1e6:10.1f} {r_scale:5.2f} {c_scale:5.2f} {i_scale:5.2f} "
              f"{result.crossover_hz / 1e3:8.1f} {result.margin_deg:7.2f} "
              f"{result.continuous_crossover_hz / 1e3:8.1f} {result.continuous_margin_deg:8.2f}")
    (kvco, r_scale, c_scale, i_scale), result = worst(rows)
    print(f"worst: Kvco {kvco / 1e6:.1f} MHz/V, R x{r_scale:.2f}, C x{c_scale:.2f}, Icp x{i_scale:.2f}")
    print(f"loop_margin_deg = {result.margin_deg:.3f}")
    print(f"loop_crossover_khz = {result.crossover_hz / 1e3:.2f}")
    if args.min is not None and result.margin_deg < args.min:
        print(f"loop margin: {result.margin_deg:.2f} deg is below {args.min:g} deg", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
