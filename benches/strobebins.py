#!/usr/bin/env python3
"""strobebins: fine bins of each bank from strobes of the running ring.

The ring, its tap converters and both latch banks run at the corner's lock point. The
comparator's edge reaches the strobe bank through lvl_down, and one bank at a time is strobed
while the other holds its last decision, as in conversion. For each of the eight states the
strobe time where the latched state changes is bisected, each from its own snapshot of the
armed bank, and the bins are the times between those changes. Unlike finebins, which builds
the bins from the latches' DC decision offsets, this takes in every timing error of the
decision on the running ring.
"""
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from yelsa import rawfile  # noqa: E402
from yelsa.bench import print_usage, run_bench  # noqa: E402
from yelsa.linearity import MeasurementError  # noqa: E402
from yelsa.secant import secant_lock  # noqa: E402
from yelsa.ngspice import run_watched  # noqa: E402
from yelsa.strobe_bins import bin_widths  # noqa: E402
from yelsa.waveform import crossings  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
HEADER = os.environ.get("SIGNOFF_HEADER", "")
NETLIST = os.environ.get("SIGNOFF_NETLIST", "")
WORK = Path(os.environ.get("SIGNOFF_DIR", "."))
VDD = float(os.environ.get("SIGNOFF_VDD", "1.2"))
VDDH = float(os.environ.get("SIGNOFF_VDDH", "3.3"))

# lock: 136 ring periods a 3 MHz pixel period
RING_HZ = 3e6 * 136
LOCK_TOLERANCE = 2e-3
LOCK_PASSES = 6
KVCO = 350e6

# the sign-off's step cap
GRID = 10e-12
STEP_CAP = 10e-12

# prefix: both banks cleared, then the measured bank armed at ARM_NS; the ring starts from a kick
CLEAR_NS = 1.0
ARM_NS = 1.5
PREFIX_NS = 14.0
# the first period used starts at the first rising tap 0 crossing after this, and the ring period
# is the mean over the crossings after SETTLED_NS
FIRST_NS = 8.0
SETTLED_NS = 5.0

# State 0's flip lies 0.22 to 0.30 ns before its tap crossing at slow and 0.04 to 0.09 ns after
# it at fast (ten mismatch samples each): the latch clock comes 0.35 to 0.6 ns after the strobe,
# and the preamp, gain stage and sense amplifier lag the tap by more than that at fast. Its
# search spans +-0.6 ns, less than the half period to the same latch's other flip. The other
# seven are searched +-120 ps around their tap crossing moved by state 0's delay, and again
# +-300 ps where that misses.
FIRST_BOUNDS = (-0.6e-9, 0.6e-9, 9)
NEAR_BOUNDS = ((-0.12e-9, 0.12e-9, 6), (-0.3e-9, 0.3e-9, 8))
LEAD = 0.1e-9

# A probe is read 0.6 ns after the latch clock rises, and again 1.5 ns after it where the latch's two
# outputs are not yet a fifth of the supply apart (at slow a latch needs 1.1 ns for 0.1 uV at its
# taps); once they are, regeneration has taken a side and keeps it. The latch clock comes 0.4 to
# 0.65 ns after the strobe's edge.
STROBE_TO_CLOCK = 0.8e-9
EARLY = 0.6e-9
SETTLE = 1.5e-9
DECIDED = 0.2
MISSING = -999

# the fine bit that changes into each state, and its level after the change (fine decode table)
FLIP_BIT = (0, 1, 2, 3, 0, 1, 2, 3)
FLIP_TO = (1, 1, 1, 1, 0, 0, 0, 0)

CIRCUIT = """strobebins {name}
.include {header}
.include {netlist}
.include {root}/spice/tdc.sp
.include {root}/spice/strobe.sp

Vdd vdd_src 0 {vdd}
Rdd vdd_src vddl 0.5
Vddh vddh_src 0 {vddh}
Rddh vddh_src vddh 0.5

* bias block from its 10 uA reference; the hv sinks are left open
Iref vddh iref 10u
Rirefp vddh iref 10meg
Xbias iref ib1 ib2 ib_ramp ib_pre ib_hyst vbn vddh vddl 0 bias

* control voltage held at the lock point; C2 sets the node's impedance at the ring frequency
Vctrl vc_src 0 {vctrl}
Rctrl vc_src vctrl 100
Cctrl vctrl 0 1.8p

* sequencer levels through 200 Ohm, 100 ps edges
Vclra clra_src 0 {clr}
Rclra clra_src clr_a 200
Vclrb clrb_src 0 {clr}
Rclrb clrb_src clr_b 200
Varma arma_src 0 {arm_a}
Rarma arma_src arm_a 200
Varmb armb_src 0 {arm_b}
Rarmb armb_src arm_b 200

* the comparator's output stage edge on vddh, into its level shifter and the core's cmp net
Vcmph cmph_src 0 PWL(0 0 1 0)
Rcmph cmph_src cmph 200
Xdown cmph cmp cmpb vddh vddl 0 lvl_down
Cwcmp cmp 0 20f

Xtdc vctrl cmp arm_a arm_b clr_a clr_b ph0 ca0 ca1 cb0 cb1 cra crb ha hb
+ fa0 fa1 fa2 fa3 fb0 fb1 fb2 fb3 vbn vddl 0 tdc

* the logic's data pins on the fine bits (1.4 fF each in the typical Liberty)
Cpfa0 fa0 0 1.4f
Cpfa1 fa1 0 1.4f
Cpfa2 fa2 0 1.4f
Cpfa3 fa3 0 1.4f
Cpfb0 fb0 0 1.4f
Cpfb1 fb1 0 1.4f
Cpfb2 fb2 0 1.4f
Cpfb3 fb3 0 1.4f

* counter and prescaler clock inputs, and the prescaler's clock wire
Xlc0 nc0 ca0 vddl 0 sg13g2_inv_1
Xlc1 nc1 ca1 vddl 0 sg13g2_inv_1
Xlc2 nc2 cb0 vddl 0 sg13g2_inv_1
Xlc3 nc3 cb1 vddl 0 sg13g2_inv_1
Xlp0 np0 ph0 vddl 0 sg13g2_inv_1
Xlp1 np1 ph0 vddl 0 sg13g2_inv_1
Xlp2 np2 ph0 vddl 0 sg13g2_inv_1
Xlp3 np3 ph0 vddl 0 sg13g2_inv_1
Xlp4 np4 ph0 vddl 0 sg13g2_inv_1
Cwpre ph0 0 10f

{ic}

.control
set num_threads=1
{runs}
.endc
.end
"""

# ring kick, the taps spread over one period as in steady oscillation
KICK = (".ic v(xtdc.t0p)=1.19 v(xtdc.t0n)=0.91 v(xtdc.t1p)=1.15 v(xtdc.t1n)=0.95 "
        "v(xtdc.t2p)=1.05 v(xtdc.t2n)=1.05 v(xtdc.t3p)=0.95 v(xtdc.t3n)=1.15")


def step(level, at):
    """A sequencer level that moves once, from 0 to level or back, with a 100 ps edge."""
    return f"PWL(0 {0 if level else VDD} {at:.4e} {0 if level else VDD} {at + 100e-12:.4e} {VDD if level else 0})"


def deck(name, bank, vctrl, runs, ic, prefix):
    """The bench circuit, from the ring's kick (the banks cleared, then bank armed) or from a snapshot."""
    if prefix:
        clr = step(0, CLEAR_NS * 1e-9)
        arms = {b: step(1, ARM_NS * 1e-9) if b == bank else "0" for b in "ab"}
    else:
        clr = "0"
        arms = {b: str(VDD) if b == bank else "0" for b in "ab"}
    return CIRCUIT.format(name=name, header=HEADER, netlist=NETLIST, root=ROOT, vdd=VDD, vddh=VDDH, vctrl=f"{vctrl:.5f}",
                          clr=clr, arm_a=arms["a"], arm_b=arms["b"], ic=ic, runs=runs)


def run(name, text):
    path = WORK / f"{name}.sp"
    path.write_text(text)
    return run_watched(name, path.name, WORK / f"{name}.log", WORK, pauses=True)


def tap_crossings(names, columns, tap):
    """Rising and falling zero crossings of one tap's difference in a prefix run."""
    column = dict(zip(names, columns))
    try:
        plus, minus = column[f"v(xtdc.t{tap}p)"], column[f"v(xtdc.t{tap}n)"]
    except KeyError as error:
        raise MeasurementError(f"the prefix run stored no tap {tap}") from error
    return crossings(columns[0], [p - n for p, n in zip(plus, minus)], 0.0)


def prefix(bank, vctrl):
    """Ring from its kick with bank armed; every node stored. Returns the run and the ring period."""
    name = f"strobebins_prefix_{bank}"
    runs = f"tran {GRID:.0e} {PREFIX_NS}n 0 {STEP_CAP:.0e}\nwrite {name}.raw"
    run(name, deck(name, bank, vctrl, runs, KICK, prefix=True))
    names, columns = rawfile.read_raw(WORK / f"{name}.raw")
    rising, _ = tap_crossings(names, columns, 0)
    settled = [t for t in rising if t > SETTLED_NS * 1e-9]
    if len(settled) < 3:
        raise MeasurementError(f"the ring did not run in {name} ({len(rising)} rising tap 0 crossings)")
    period = (settled[-1] - settled[0]) / (len(settled) - 1)
    return names, columns, period


def lock():
    """Control voltage where the ring runs at 136 times 3 MHz, by secant steps from the corner's guess."""
    def measure(vctrl):
        names, columns, period = prefix("a", vctrl)
        return 1 / period, (names, columns, period)

    vctrl, (names, columns, period) = secant_lock(measure, 0.61 + 1.3 * (1.2 - VDD), RING_HZ, LOCK_TOLERANCE,
                                                  LOCK_PASSES, KVCO, (0.1, VDD), "strobebins")
    return vctrl, names, columns, period


def read_lines(bank, bit, settle):
    """The fine bit, read a settling time after the latch clock rises."""
    return [f"let tlatch = {MISSING}", f"let q = {MISSING}",
            f"meas tran tlatch when v(xtdc.lclk_{bank})=v(xtdc.lclkb_{bank}) rise=1",
            f"let tr = tlatch + {settle:.2e}",
            f"let bitv = v(f{bank}{bit}) - v(xtdc.q{bank}{bit}n)",
            "meas tran q find bitv at=tr"]


def probe_lines(state, bank, bit, variable):
    """One strobe at the time held in a shell variable, read early, and read late only where the bit has
    not yet reached a rail: the run pauses at the early read and goes on from there."""
    return ([f"let rise = ${variable} + 100p",
             f"alter @vcmph[pwl] = [ 0 0 ${variable} 0 $&rise {VDDH} 1 {VDDH} ]",
             f"let early = ${variable} + {STROBE_TO_CLOCK + EARLY:.3e}",
             f"let late = ${variable} + {STROBE_TO_CLOCK + SETTLE:.3e}",
             "delete all", "stop when time > $&early",
             f"tran {GRID:.0e} $&late 0 {STEP_CAP:.0e}"]
            + read_lines(bank, bit, EARLY)
            + [f"if abs(q) < {DECIDED * VDD}", "delete all", "resume"] + read_lines(bank, bit, SETTLE)
            + ["echo \"LATE\"", "end", f"echo \"PROBE {state} ${variable} $&tlatch $&q\""])


def search_lines(state, bank, low, high, steps):
    """Bisection of the strobe time where the bank's state changes into state, in the deck's own time.

    The bounds live in shell variables because every tran starts a plot of its own."""
    bit = FLIP_BIT[state]
    lines = [f"save v(xtdc.lclk_{bank}) v(xtdc.lclkb_{bank}) v(f{bank}{bit}) v(xtdc.q{bank}{bit}n)",
             f"set low = {low:.6e}", f"set high = {high:.6e}"]
    lines += probe_lines(state, bank, bit, "low") + ["set qlow = \"$&q\""]
    lines += probe_lines(state, bank, bit, "high") + ["set qhigh = \"$&q\""]
    for _ in range(steps):
        lines += ["let middle = ($low + $high) / 2", "set middle = \"$&middle\""] + probe_lines(state, bank, bit, "middle")
        lines += ["if q * $qlow > 0", "set low = \"$middle\"", "else", "set high = \"$middle\"", "end"]
    lines.append(f"echo \"FLIP {state} $low $high $qlow $qhigh\"")
    return "\n".join(lines)


def search(state, bank, vctrl, guess, bounds, names, columns):
    """Strobe time where the bank's latched state changes into state: the bisection's last bracket's middle."""
    for earliest, latest, steps in bounds:
        start, ic = rawfile.snapshot(names, columns, guess + earliest - LEAD, 2 * STEP_CAP)
        name = f"strobebins_{bank}{state}"
        log = run(name, deck(name, bank, vctrl,
                             search_lines(state, bank, guess + earliest - start, guess + latest - start, steps),
                             ic, prefix=False))
        flip = re.search(rf"^FLIP {state} (\S+) (\S+) (\S+) (\S+)$", log, re.M)
        probes = re.findall(rf"^PROBE {state} (\S+) (\S+) (\S+)$", log, re.M)
        if not flip or len(probes) != steps + 2:
            raise MeasurementError(f"{name} printed {len(probes)} probes of {steps + 2} and no flip")
        if any(float(value) == MISSING for found in probes for value in found):
            raise MeasurementError(f"a probe of {name} read no latch clock or no bit")
        low, high, qlow, qhigh = (float(v) for v in flip.groups())
        wanted = 1 if FLIP_TO[state] else -1
        if qlow * wanted < 0 < qhigh * wanted:
            return start + (low + high) / 2, log.count("\nLATE")
        print(f"strobebins: bank {bank} state {state}: no change between {earliest * 1e12:.0f} "
              f"and {latest * 1e12:.0f} ps of its guess")
    raise MeasurementError(f"bank {bank}: no change into state {state} found")


def bank_bins(bank, vctrl, run_data):
    """Flip times of the eight states of one bank, from the prefix run with that bank armed."""
    names, columns, period = run_data
    crossing = {tap: tap_crossings(names, columns, tap) for tap in range(4)}
    rises = [t for t in crossing[0][0] if t > FIRST_NS * 1e-9]
    if not rises:
        raise MeasurementError(f"bank {bank}: no rising tap 0 crossing after {FIRST_NS} ns")
    first = rises[0]
    taps = []
    for state in range(8):
        rising, falling = crossing[state % 4]
        later = [t for t in (rising if FLIP_TO[state] else falling) if t >= first]
        if not later or later[0] - first > period:
            raise MeasurementError(f"bank {bank}: no tap crossing of state {state} within a period")
        taps.append(later[0])
    flips, late = [], 0
    for state in range(8):
        if state == 0:
            flip, slow = search(0, bank, vctrl, taps[0], [FIRST_BOUNDS], names, columns)
            delay = taps[0] - flip
        else:
            flip, slow = search(state, bank, vctrl, taps[state] - delay, NEAR_BOUNDS, names, columns)
        flips.append(flip)
        late += slow
    return flips, [tap - first for tap in taps], late


def main():
    if not HEADER or not NETLIST:
        raise MeasurementError("strobebins runs under signoff, which sets SIGNOFF_HEADER and SIGNOFF_NETLIST")
    started = time.time()
    vctrl, names, columns, period = lock()
    worst, late = 0.0, 0
    for bank in "ab":
        data = (names, columns, period) if bank == "a" else prefix("b", vctrl)
        flips, taps, slow = bank_bins(bank, vctrl, data)
        widths = bin_widths(flips, data[2])
        late += slow
        print(f"strobebins: bank {bank} bins (LSB) " + " ".join(f"{w:.3f}" for w in widths))
        print(f"strobebins: bank {bank} flips less tap crossings (ps) "
              + " ".join(f"{(f - flips[0] - t) * 1e12:.1f}" for f, t in zip(flips, taps)))
        dnl = max(abs(w - 1.0) for w in widths)
        print(f"dnl_{bank}_lsb = {dnl:.4f}")
        worst = max(worst, dnl)
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"lsb_ps = {period / 8 * 1e12:.2f}")
    print(f"late_reads = {late}")
    print(f"dnl_lsb = {worst:.4f}")
    print_usage(started)
    return 0


if __name__ == "__main__":
    run_bench("strobebins", main)
