#!/usr/bin/env python3
"""join: time digitizer and kit-cell counters strobed across every phase-0 edge."""
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from yelsa import rawfile  # noqa: E402
from yelsa.linearity import MeasurementError  # noqa: E402
from yelsa.secant import secant_lock  # noqa: E402
from yelsa.tdc_decode import raw_code  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
HEADER = os.environ.get("SIGNOFF_HEADER", "")
NETLIST = os.environ.get("SIGNOFF_NETLIST", "")
WORK = Path(os.environ.get("SIGNOFF_DIR", "."))
VDD = float(os.environ.get("SIGNOFF_VDD", "1.2"))
VDDH = float(os.environ.get("SIGNOFF_VDDH", "3.3"))

SPAN_PS = 20
STEP_PS = 2
EDGE_STEPS = list(range(-SPAN_PS, SPAN_PS + 1, STEP_PS))

# Where the fine state moves from 1 to 2 or from 5 to 6, tap 2's bit flips and the choice moves to
# the counter whose edge came last, so a hold flag just behind that edge may still cut its clock
# pulse. Each flip is searched that many LSB after the tap-0 rise flip and swept as the edges are.
CHOICES = {"c12": 2, "c56": 6}
CHOICE_BIT = 2
# The rising-edge counter's gate latch must close while the other counter is picked, between the
# 5-to-6 and the next 1-to-2 change, and the falling-edge one's between 1-to-2 and 5-to-6. Each race
# is bisected on bit 0 of that counter to 1 % of its span.
RACE_STEPS = 9
# search bounds from a ring edge (earliest, latest, bisection steps), each to 2.4 ps or better
# The flip lay 30 ps before to 140 ps after the edge at every corner, so the narrow bounds come
# first, and the wide ones, which leave out the other edge's flip half a period away, where they
# miss it. The falling edge's flip lay within 30 ps of where the rising edge's put it, so its
# search starts +-60 ps around that.
NARROW = (-0.25e-9, 0.35e-9, 8)
WIDE = (-0.7e-9, 0.55e-9, 9)
GUESS = 60e-12
GUESS_STEPS = 6
MISSING = -999

# the ring runs from its kick with bank a cleared for two periods, so every enable latch has seen both phases
CLEAR_NS = 5.0
ARM_NS = 5.2
PREFIX_NS = 19.0

# lock: 136 ring periods a 3 MHz pixel period, searched by secant steps on the prefix run, whose
# period is the mean over the rising tap 0 crossings after SETTLED_NS
RING_HZ = 3e6 * 136
RING_PERIOD = 1 / RING_HZ
LOCK_TOLERANCE = 2e-3
LOCK_PASSES = 6
KVCO = 350e6
SETTLED_NS = 9.0
# the lock search starts from the corner's guess
VCTRL = 0.61 + 1.3 * (1.2 - VDD)

# Every run takes steps of up to 20 ps at reltol 1e-3, which moves the strobe timings by under
# 8 ps against 10 ps steps at 1e-4, for half the CPU. A snapshot holds the nodes at a point the
# run computed: points interpolated onto a grid put taps at 1.9 V and -0.5 V.
GRID = 10e-12
STEP_CAP = 20e-12
LEAD = 0.1e-9
# A conversion is read early, at twice the strobe-to-latch-clock delay after the latch clock
# (0.43 ns at typical, 0.64 ns at slow), and a search probe 0.6 ns after it. Where a bit there is
# not yet within 10 % of a rail, the strobe runs again and is read at 1.5 ns, by which the latch
# has decided 0.1 uV at the taps even at slow; an undecided one reads 0.
EARLY = 0.6e-9
SETTLE = 1.5e-9
RAIL = 0.4
# longest delay from the comparator's edge to the latch clock that a search run waits for, through
# lvl_down and the strobe bank
STROBE_TO_CLOCK = 1.0e-9

# back-to-back fine states, and where bank a is armed again, in ring periods from a rising tap-0 crossing
PAIRS = ((5, 1), (1, 5))
OPENINGS = (0.25, -0.25, -0.08, -0.04)

TAPS = [f"t{k}{side}" for k in range(4) for side in "pn"]
KICK = " ".join(f"v({tap})={1.15 if tap.endswith('p') else 0.85}" for tap in TAPS)

# bank a's enable nodes and the phase 0 edges that use them
EN0, PH0B = "xst.xa.en0b", "xst.xa.ph0b"
EN1 = "xst.xa.en1b"

CIRCUIT = """join {name}
.include {header}
.include {netlist}
.include {strobe}
.option reltol=1e-3
.csparam vsupply = {{vdd}}
.param clr0={clr0} tclr1={tclr1} arm0={arm0} tarm1={tarm1}
.param tcmp=100n tcmpoff=200n tclr2=210n tarm2=220n tcmp2=230n

Vdd vdd_src 0 {{vdd}}
Rdd vdd_src vddl 0.5
Vddh vddh_src 0 {vddh}
Rddh vddh_src vddh 0.5

* bias block from its 10 uA reference; the hv sinks are left open
Visup isup_src 0 3.3
Iref isup_src iref 10u
Rirefp isup_src iref 10meg
Xbias iref ib1 ib2 ib_ramp ib_pre ib_hyst vbn vddh vddl 0 bias

Vctrl vc_src 0 {vctrl}
Rctrl vc_src vctrl 76k
Cctrl vctrl 0 0.8p

* sequencer levels through 200 Ohm, 100 ps edges
Vclr clr_src 0 PWL(0 {{clr0}} {{tclr1}} {{clr0}} {{tclr1+100p}} 0 {{tclr2}} 0 {{tclr2+100p}} {{vdd}} {{tclr2+500p}} {{vdd}} {{tclr2+600p}} 0)
Rclr clr_src clr_a 200
Varm arm_src 0 PWL(0 {{arm0}} {{tarm1}} {{arm0}} {{tarm1+100p}} {{vdd}} {{tcmpoff}} {{vdd}} {{tcmpoff+100p}} 0 {{tarm2}} 0 {{tarm2+100p}} {{vdd}})
Rarm arm_src arm_a 200
* the comparator's output stage edge on vddh, into its level shifter and the core's cmp net
Vcmp cmp_src 0 PWL(0 0 {{tcmp}} 0 {{tcmp+100p}} {vddh} {{tcmpoff}} {vddh} {{tcmpoff+100p}} 0 {{tcmp2}} 0 {{tcmp2+100p}} {vddh})
Rcmp cmp_src cmph 200
Xdown cmph cmp cmpb vddh vddl 0 lvl_down
Varmb armb_src 0 0
Rarmb armb_src arm_b 200
Vclrb clrb_src 0 0
Rclrb clrb_src clr_b 200

* ring, the fourth stage crossed
Xvi vctrl bias pbias vddl 0 ring_vi
Xr0 t3n t3p t0p t0n bias pbias vddl 0 ring_stage
Xr1 t0p t0n t1p t1n bias pbias vddl 0 ring_stage
Xr2 t1p t1n t2p t2n bias pbias vddl 0 ring_stage
Xr3 t2p t2n t3p t3n bias pbias vddl 0 ring_stage
Cwbias bias 0 10f
Cwpbias pbias 0 10f

* tap converters
Xs0 t0p t0n ph0 vbn vddl 0 d2s
Xs1 t1p t1n ph1 vbn vddl 0 d2s
Xs2 t2p t2n ph2 vbn vddl 0 d2s
Xs3 t3p t3n ph3 vbn vddl 0 d2s

* converter loads on phases 1 to 3, as the time digitizer has them
Xd1p nd1 ph1 vddl vddl sg13_lv_pmos w=15.6u l=0.13u ng=1 ad=4.68p as=4.68p pd=31.8u ps=31.8u
Xd1n nd1 ph1 0 0 sg13_lv_nmos w=9.18u l=0.13u ng=1 ad=2.754p as=2.754p pd=18.96u ps=18.96u
Xd2p nd2 ph2 vddl vddl sg13_lv_pmos w=15.6u l=0.13u ng=1 ad=4.68p as=4.68p pd=31.8u ps=31.8u
Xd2n nd2 ph2 0 0 sg13_lv_nmos w=9.18u l=0.13u ng=1 ad=2.754p as=2.754p pd=18.96u ps=18.96u
Xd3p nd3 ph3 vddl vddl sg13_lv_pmos w=15.6u l=0.13u ng=1 ad=4.68p as=4.68p pd=31.8u ps=31.8u
Xd3n nd3 ph3 0 0 sg13_lv_nmos w=9.18u l=0.13u ng=1 ad=2.754p as=2.754p pd=18.96u ps=18.96u

* both banks' latches; their outputs drive the logic's fine bits
Xla0 t0p t0n p0p p0n fa0 qa0n lclk_a lclkb_a vbn vddl 0 latch
Xla1 t1p t1n p1p p1n fa1 qa1n lclk_a lclkb_a vbn vddl 0 latch
Xla2 t2p t2n p2p p2n fa2 qa2n lclk_a lclkb_a vbn vddl 0 latch
Xla3 t3p t3n p3p p3n fa3 qa3n lclk_a lclkb_a vbn vddl 0 latch
Xlb0 t0p t0n p0p p0n fb0 qb0n lclk_b lclkb_b vbn vddl 0 latch
Xlb1 t1p t1n p1p p1n fb1 qb1n lclk_b lclkb_b vbn vddl 0 latch
Xlb2 t2p t2n p2p p2n fb2 qb2n lclk_b lclkb_b vbn vddl 0 latch
Xlb3 t3p t3n p3p p3n fb3 qb3n lclk_b lclkb_b vbn vddl 0 latch
Cwfa0 fa0 0 4f
Cwfa1 fa1 0 4f
Cwfa2 fa2 0 4f
Cwfa3 fa3 0 4f
Cwqa0n qa0n 0 4f
Cwqa1n qa1n 0 4f
Cwqa2n qa2n 0 4f
Cwqa3n qa3n 0 4f
Cwfb0 fb0 0 4f
Cwfb1 fb1 0 4f
Cwfb2 fb2 0 4f
Cwfb3 fb3 0 4f
Cwqb0n qb0n 0 4f
Cwqb1n qb1n 0 4f
Cwqb2n qb2n 0 4f
Cwqb3n qb3n 0 4f
# the logic's data pins on the fine bits, and the equal dummy pins on qn
Cpfa0 fa0 0 1.4f
Cdqa0n qa0n 0 1.4f
Cpfa1 fa1 0 1.4f
Cdqa1n qa1n 0 1.4f
Cpfa2 fa2 0 1.4f
Cdqa2n qa2n 0 1.4f
Cpfa3 fa3 0 1.4f
Cdqa3n qa3n 0 1.4f
Cpfb0 fb0 0 1.4f
Cdqb0n qb0n 0 1.4f
Cpfb1 fb1 0 1.4f
Cdqb1n qb1n 0 1.4f
Cpfb2 fb2 0 1.4f
Cdqb2n qb2n 0 1.4f
Cpfb3 fb3 0 1.4f
Cdqb3n qb3n 0 1.4f

Xst cmp ph0 arm_a arm_b clr_a clr_b lclk_a lclkb_a lclk_b lclkb_b
+ ca0 ca1 cb0 cb1 cra crb ha hb vddl 0 strobe

* bank a counters; bank b and prescaler clock inputs as loads
Xc0 ca0 cra r0 r1 r2 r3 r4 r5 r6 r7 vddl 0 counter
Xc1 ca1 cra s0 s1 s2 s3 s4 s5 s6 s7 vddl 0 counter
Xcb0 nb0 cb0 vddl 0 sg13g2_inv_1
Xcb1 nb1 cb1 vddl 0 sg13g2_inv_1
Xlrb nrb crb vddl 0 sg13g2_inv_1
Xlp0 np0 ph0 vddl 0 sg13g2_inv_1
Xlp1 np1 ph0 vddl 0 sg13g2_inv_1
Xlp2 np2 ph0 vddl 0 sg13g2_inv_1
Xlp3 np3 ph0 vddl 0 sg13g2_inv_1
Xlp4 np4 ph0 vddl 0 sg13g2_inv_1

* wire loads
* shared preamp outputs between the two latch cells of a tap
Cwp0p p0p 0 5f
Cwp0n p0n 0 5f
Cwp1p p1p 0 5f
Cwp1n p1n 0 5f
Cwp2p p2p 0 5f
Cwp2n p2n 0 5f
Cwp3p p3p 0 5f
Cwp3n p3n 0 5f
Cwt0p t0p 0 3f
Cwt0n t0n 0 3f
Cwt1p t1p 0 3f
Cwt1n t1n 0 3f
Cwt2p t2p 0 3f
Cwt2n t2n 0 3f
Cwt3p t3p 0 3f
Cwt3n t3n 0 3f
Cwph0 ph0 0 10f
Cwph1 ph1 0 10f
Cwph2 ph2 0 10f
Cwph3 ph3 0 10f

{ic}

.control
set num_threads=1
{runs}
.endc
.end
"""

# probes of one bank a conversion
PROBES = (["t0p", "t0n", "ca0", "lclk_a", "lclkb_a", "fa0", "fa1", "fa2", "fa3"]
          + [f"{prefix}{bit}" for prefix in "rs" for bit in range(8)])
SAVE = "save " + " ".join(f"v({node})" for node in PROBES + ["cmp", "ha"])
OPEN_SAVE = SAVE + f" v(ph0) v({PH0B}) v({EN0}) v({EN1})"
SETUP_NAMES = [f"{name}{k}" for k in range(2) for name in ("ten", "level", "tnext", "tprev")]
READ_NAMES = ["tfirst", "tnext", "tlatch", "f0", "f1", "f2", "f3"] + [f"{prefix}{bit}v" for prefix in "rs" for bit in range(8)]


def deck_text(name, runs, ic, opening=None):
    """A deck of the bench circuit: from the ring's kick with the bank cleared, or from a snapshot with the bank armed."""
    if opening is None:
        levels = dict(clr0="0", tclr1="10p", arm0="{vdd}", tarm1="10p")
    elif opening == "prefix":
        levels = dict(clr0="{vdd}", tclr1=f"{CLEAR_NS}n", arm0="0", tarm1=f"{ARM_NS}n")
    else:
        levels = dict(clr0="0", tclr1="10p", arm0="0", tarm1=f"{opening:.6e}")
    return CIRCUIT.format(name=name, header=HEADER, netlist=NETLIST, strobe=ROOT / "spice" / "strobe.sp",
                          vddh=VDDH, vctrl=f"{VCTRL:.5f}", ic=ic, runs=runs, **levels)


def run_deck(name, runs, ic, opening=None):
    deck = WORK / f"{name}.sp"
    deck.write_text(deck_text(name, runs, ic, opening))
    log = WORK / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=WORK, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    # an operating point that fails turns silently into a transient one, so that note fails the run as well
    if result.returncode != 0 or re.search(r"^Error|failed!|[Tt]imestep too small|Transient op started|iteration limit reached",
                                           output, re.M):
        sys.exit(f"ngspice failed in {name}, see {log}")
    return result.stdout


def crossings(times, values, level, rising):
    """Linear-interpolated times where values cross level in one direction."""
    found = []
    for k in range(1, len(times)):
        before, after = values[k - 1] - level, values[k] - level
        if (before < 0 <= after) if rising else (before >= 0 > after):
            found.append(times[k - 1] + (times[k] - times[k - 1]) * before / (before - after))
    return found


def snapshot(names, columns, when):
    """A snapshot of the run at a computed point within two steps before a time."""
    return rawfile.snapshot(names, columns, when, 2 * STEP_CAP)


def tran(stop):
    return f"tran {GRID:.0e} {stop:.6e} 0 {STEP_CAP:.0e}"


def prefix():
    """Ring from its kick, bank a cleared then armed, every node stored for the snapshots."""
    runs = "\n".join([f"tran {GRID:.0e} {PREFIX_NS}n {CLEAR_NS}n {STEP_CAP:.0e}", "write join_prefix.raw",
                      setup_block("prefix", ARM_NS * 1e-9, RING_PERIOD)])
    out = run_deck("join_prefix", runs, f".ic {KICK}", "prefix")
    names, columns = rawfile.read_raw(WORK / "join_prefix.raw")
    column = dict(zip(names, columns))
    times = columns[0]
    tap = [p - n for p, n in zip(column["v(t0p)"], column["v(t0n)"])]
    rises = crossings(times, tap, 0.0, True)
    falls = crossings(times, tap, 0.0, False)
    counted = [t for t in crossings(times, column["v(ca0)"], VDD / 2, True) if t > ARM_NS * 1e-9]
    if not counted or len(rises) < 3:
        sys.exit("the prefix run shows no counted edge or no running ring")
    first = max(r for r in rises if r < counted[0])
    later = [r for r in rises if r > first]
    try:
        period = mean_period(rises, SETTLED_NS * 1e-9)
    except ValueError as error:
        sys.exit(f"the prefix run: {error}")
    return out, names, columns, first, later[0], min(f for f in falls if f > first), period


def mean_period(rises, after):
    """Mean ring period over the rising crossings after a time."""
    settled = [r for r in rises if r > after]
    if len(settled) < 3:
        raise ValueError(f"{len(settled)} rising crossings after {after:.3e} s, at least 3 needed")
    if any(b <= a for a, b in zip(settled, settled[1:])):
        raise ValueError("rising crossings out of order")
    return (settled[-1] - settled[0]) / (len(settled) - 1)


def lock():
    """The prefix run at the control voltage where the ring runs at 136 times 3 MHz, by secant steps from the corner's guess."""
    def measure(vctrl):
        global VCTRL
        VCTRL = vctrl
        result = prefix()
        return 1 / result[-1], result

    _, result = secant_lock(measure, VCTRL, RING_HZ, LOCK_TOLERANCE, LOCK_PASSES, KVCO, (0.1, VDD), "join")
    return result


def conversion_measures(first, lsb, after, settle):
    lines = [f"let {name} = {MISSING}" for name in READ_NAMES]
    if after is None:
        lines += [f"let tfirst = {first:.6e}", f"let tnext = {first + 8 * lsb:.6e}"]
    else:
        # The counted edge comes a tap-to-clock delay after its tap crossing, 0.3 to 0.9 ns, so the
        # crossing is looked for from 1.4 ns back, which stays after the crossing a period earlier.
        lines += [f"meas tran tcc when v(ca0)={VDD / 2} rise=1 td={after:.6e}",
                  "let tw = tcc - 1.4n",
                  "let vd = v(t0p)-v(t0n)",
                  "meas tran tfirst when vd=0 rise=1 td=tw",
                  "meas tran tnext when vd=0 rise=2 td=tw"]
    lines += [f"meas tran tlatch when v(lclk_a)=v(lclkb_a) rise=1",
              f"let tr = tlatch + {settle:.2e}"]
    lines += [f"meas tran f{k} find v(fa{k}) at=tr" for k in range(4)]
    lines += [f"meas tran {prefix}{bit}v find v({prefix}{bit}) at=tr" for prefix in "rs" for bit in range(8)]
    return lines


def read_block(tag, first, lsb, after=None, rerun=None, early=EARLY):
    """Measures of one conversion and its CONV line; a measure that fails leaves MISSING in the line.

    With rerun, the tran that reaches the late read, the bank is read early first, and the
    strobe runs again where a bit is not yet near a rail or the two counts differ by other than
    0 or 1. The counter that the fine state does not pick may count one more edge after the
    strobe, and a read within its ripple catches it between two counts."""
    lines = conversion_measures(first, lsb, after, early if rerun else SETTLE)
    if rerun:
        lines.append("let late = 0")
        for name in READ_NAMES[3:]:
            lines += [f"if abs({name} - {VDD / 2}) < {RAIL * VDD}", "let late = 1", "end"]
        lines += ["let counts = 0"]
        for bit in range(8):
            lines += [f"if r{bit}v > {VDD / 2}", f"let counts = counts + {2 ** bit}", "end",
                      f"if s{bit}v > {VDD / 2}", f"let counts = counts - {2 ** bit}", "end"]
        lines += ["if counts < 0", "let late = 1", "end", "if counts > 1", "let late = 1", "end"]
        lines += ["if late > 0", rerun] + conversion_measures(first, lsb, after, SETTLE)
        lines += [f"echo \"LATE {tag}\"", "end"]
    lines.append(f"echo \"CONV {tag} " + " ".join(f"$&{name}" for name in READ_NAMES) + "\"")
    lines += [f"let tstrobe = {MISSING}", f"let thold = {MISSING}",
              f"meas tran tstrobe when v(cmp)={VDD / 2} rise=1",
              f"meas tran thold when v(ha)={VDD / 2} rise=1",
              f"echo \"GATE {tag} $&tstrobe $&tlatch $&thold\""]
    return "\n".join(lines)


def setup_block(tag, after, period):
    """Measures of bank a's two gate enables after an arm edge, and the phase 0 edges around them."""
    lines = [f"let {name} = {MISSING}" for name in SETUP_NAMES]
    # en0b sets up the rising-edge gate against ph0b falling, en1b the falling-edge gate against ph0 falling
    for k, (enable, clock) in enumerate(((EN0, PH0B), (EN1, "ph0"))):
        lines += [f"meas tran ten{k} when v({enable})={0.1 * VDD} fall=1 td={after:.6e}",
                  f"meas tran level{k} find v({clock}) at=ten{k}",
                  f"meas tran tnext{k} when v({clock})={VDD / 2} fall=1 td=ten{k}",
                  f"let back{k} = ten{k} - {0.6 * period:.6e}",
                  f"meas tran tprev{k} when v({clock})={VDD / 2} fall=1 td=back{k}"]
    lines.append(f"echo \"SETUP {tag} " + " ".join(f"$&{name}" for name in SETUP_NAMES) + "\"")
    return "\n".join(lines)


def setup_margin(line, vdd=VDD):
    """Set-up of the two gate enables in one SETUP line: from the enable's settled level to the phase 0 edge
    that first passes through its gate, negative where the enable settled with that edge already gone."""
    fields = line.split()
    if len(fields) != 2 + len(SETUP_NAMES) or fields[0] != "SETUP":
        raise ValueError(f"garbled set-up line: {line!r}")
    values = [float(v) for v in fields[2:]]
    margins = []
    for k in range(2):
        settled, level, following, previous = values[4 * k:4 * k + 4]
        if MISSING in (settled, level):
            raise ValueError(f"gate enable {k} of {fields[1]} never moved: {line!r}")
        edge = following if level > vdd / 2 else previous
        if edge == MISSING:
            raise ValueError(f"no phase 0 edge found around gate enable {k} of {fields[1]}: {line!r}")
        margins.append(edge - settled)
    return min(margins)


def gate_timing(lines):
    """Longest delays from the strobe's crossing to the latch clock and to the hold flag that closes the gates."""
    latch, hold = [], []
    for line in lines:
        fields = line.split()
        if len(fields) != 5 or fields[0] != "GATE":
            raise ValueError(f"garbled gate line: {line!r}")
        strobe, clock, flag = (float(v) for v in fields[2:])
        if MISSING in (strobe, clock, flag):
            raise ValueError(f"a strobe timing measure failed in {fields[1]}: {line!r}")
        latch.append(clock - strobe)
        hold.append(flag - strobe)
    if not latch:
        raise ValueError("no strobe timing read")
    return max(latch), max(hold)


def pwl(rise, vdd=VDD):
    """A level that rises once, in the shape of the deck's own PWL sources (vddh for the comparator's edge)."""
    return f"[ 0 0 {rise:.6e} 0 {rise + 100e-12:.6e} {vdd} 200n {vdd} 200.1n 0 230n 0 230.1n {vdd} ]"


def search_runs(edge, low, high, steps, node="fa0", settled=False):
    """Bisection on the strobe time where a bit of bank a flips, in the deck's own time.

    The bounds live in shell variables because every tran starts a plot of its own. A fine bit
    is read early and again late where it is not yet near a rail; with settled, as for a counter
    bit that may still toggle after the latch has decided, every probe is read late."""
    lines = [f"save v(lclk_a) v(lclkb_a) v({node})", f"set low = {low:.6e}", f"set high = {high:.6e}"]

    def reach(time, settle):
        return [f"let stop = ${time} + {settle + STROBE_TO_CLOCK:.2e}",
                f"tran {GRID:.0e} $&stop 0 {STEP_CAP:.0e}",
                f"let tlatch = {MISSING}", f"let q = {MISSING}",
                "meas tran tlatch when v(lclk_a)=v(lclkb_a) rise=1",
                f"let tr = tlatch + {settle:.2e}",
                f"let bit = v({node}) - {VDD / 2}",
                "meas tran q find bit at=tr"]

    def probe(time):
        return ([f"let rise = ${time} + 100p",
                 f"alter @vcmp[pwl] = [ 0 0 ${time} 0 $&rise {VDDH} 200n {VDDH} 200.1n 0 230n 0 230.1n {VDDH} ]"]
                + (reach(time, SETTLE) if settled else
                   reach(time, EARLY) + [f"if abs(q) < {RAIL * VDD}"] + reach(time, SETTLE)
                   + [f"echo \"LATE {edge} ${time}\"", "end"])
                + [f"echo \"SEARCH {edge} ${time} $&tlatch $&q\""])

    lines += probe("low") + ["set qlow = \"$&q\""] + probe("high") + ["set qhigh = \"$&q\""]
    for _ in range(steps):
        lines += ["let middle = ($low + $high) / 2", "set middle = \"$&middle\""] + probe("middle")
        lines += ["if q * $qlow > 0", "set low = \"$middle\"", "else", "set high = \"$middle\"", "end"]
    lines.append(f"echo \"FLIP {edge} $low $high $qlow $qhigh\"")
    return "\n".join(lines)


def search(edge, time, names, columns, lag=None, bit=0):
    """Strobe time where one tap's fine bit flips near a time, and the strobe-to-latch-clock delay.

    lag, the flip's time after another edge, narrows the first bounds."""
    bounds = [NARROW, WIDE]
    if lag is not None:
        bounds.insert(0, (lag - GUESS, lag + GUESS, GUESS_STEPS))
    for earliest, latest, steps in bounds:
        start, ic = snapshot(names, columns, time + earliest - LEAD)
        out = run_deck(f"join_search_{edge}",
                       search_runs(edge, time + earliest - start, time + latest - start, steps, f"fa{bit}"), ic)
        flip = re.search(rf"^FLIP {edge} (\S+) (\S+) (\S+) (\S+)$", out, re.M)
        probes = re.findall(rf"^SEARCH {edge} (\S+) (\S+) (\S+)$", out, re.M)
        if not flip or len(probes) != steps + 2:
            sys.exit(f"the {edge} edge search printed {len(probes)} probes and no flip")
        low, high, qlow, qhigh = (float(v) for v in flip.groups())
        values = [float(v) for probe in probes for v in probe]
        if MISSING in values:
            sys.exit(f"a probe of the {edge} edge search failed")
        if qlow * qhigh < 0:
            delay = max(float(latch) - float(strobe) for strobe, latch, _ in probes)
            return start + (low + high) / 2, delay
        print(f"join: no flip of tap {bit}'s fine bit within {earliest * 1e9:.2f} to {latest * 1e9:.2f} ns of the {edge} edge")
    sys.exit(f"the {edge} edge search found no flip of tap {bit}'s fine bit between its bounds")


def race(tag, low, high, node, names, columns):
    """Strobe time between two times where bit 0 of a counter changes, that is where the hold flag
    meets its gate latch closing before the counter's next edge; None where it does not change."""
    start, ic = snapshot(names, columns, low - LEAD)
    out = run_deck(f"join_race_{tag}", search_runs(tag, low - start, high - start, RACE_STEPS, node, True), ic)
    flip = re.search(rf"^FLIP {tag} (\S+) (\S+) (\S+) (\S+)$", out, re.M)
    probes = re.findall(rf"^SEARCH {tag} (\S+) (\S+) (\S+)$", out, re.M)
    if not flip or len(probes) != RACE_STEPS + 2:
        sys.exit(f"the {tag} search printed {len(probes)} probes and no flip")
    if MISSING in [float(v) for probe in probes for v in probe]:
        sys.exit(f"a probe of the {tag} search failed")
    low, high, qlow, qhigh = (float(v) for v in flip.groups())
    return start + (low + high) / 2 if qlow * qhigh < 0 else None


def race_margin(time, low, high, lsb):
    """Distance in LSB from a race to the nearer end of the strobe times where the other counter is picked."""
    if not low < high:
        raise ValueError(f"empty span {low:.4e} to {high:.4e} s")
    if time is None or not low < time < high:
        return 0.0
    return min(time - low, high - time) / lsb


def strobe_runs(tcmp, delay):
    """The tran to a strobe's early read, and the one to its late read."""
    return tran(tcmp + 3 * delay + 50e-12), tran(tcmp + delay + SETTLE + 50e-12)


def sweep(edge, center, steps, delay, first, lsb, names, columns):
    """Strobes at steps in ps around a centre, started from a snapshot just ahead of the first."""
    start, ic = snapshot(names, columns, center + min(steps) * 1e-12 - LEAD)
    runs = [SAVE]
    for step in steps:
        tcmp = center + step * 1e-12 - start
        early, late = strobe_runs(tcmp, delay)
        runs += [f"alter @vcmp[pwl] = {pwl(tcmp, VDDH)}", early,
                 read_block(f"{edge}{step:+d}", first - start, lsb, rerun=late, early=2 * delay)]
    return run_deck(f"join_{edge}", "\n".join(runs), ic)


def first_conversion(order, fine, center, edge, first, lsb, period, names, columns):
    """Bank a converts, holds and is cleared, then runs on idle to just before the earliest opening;
    its raw file is the snapshot of every opening."""
    tcmp = center + (fine + 0.5) * lsb
    start, ic = snapshot(names, columns, tcmp - LEAD)
    tcmpoff = tcmp + 1.6e-9
    tclr2 = tcmpoff + period + 0.3e-9
    stop = tclr2 + 0.8e-9
    # the rise that the openings are placed around, from the prefix run's ring edges
    rise = edge + period * math.ceil((stop + 0.6 * period - edge) / period)
    end = rise + min(OPENINGS) * period - LEAD
    runs = [f"alterparam tcmp = {tcmp - start:.6e}", f"alterparam tcmpoff = {tcmpoff - start:.6e}",
            f"alterparam tclr2 = {tclr2 - start:.6e}", "reset",
            tran(end - start), f"write join_b2b{order}.raw",
            read_block(f"b2b{order}a", first - start, lsb)]
    out = run_deck(f"join_b2b{order}", "\n".join(runs), ic)
    return out, start, stop, end


def openings(order, fine, center, edge, start, stop, end, period, lsb, delay):
    """Bank a armed again at phases across one ring period, then strobed in a given fine state."""
    names, columns = rawfile.read_raw(WORK / f"join_b2b{order}.raw")
    column = dict(zip(names, columns))
    tap = [p - n for p, n in zip(column["v(t0p)"], column["v(t0n)"])]
    last = crossings(columns[0], tap, 0.0, True)[-1] + start
    rise = last + period * (1 + int((stop + 0.6 * period - last) / period))
    base, ic = snapshot(names, [[t + start for t in columns[0]]] + columns[1:], end)
    runs = [OPEN_SAVE]
    for step, offset in enumerate(OPENINGS):
        opening = rise + offset * period
        if opening < base + LEAD / 2:
            sys.exit(f"opening {step} of pair {order} comes {(opening - base) * 1e12:.0f} ps after its snapshot")
        # Arm is taken on the next rise of phase 0 and the gates open at the fall after it, so the
        # first counted edge is the second phase 0 rise after the opening. The strobe comes one period
        # later still, whichever rise took an opening close to it.
        counted = rise + period * (2 if offset < 0 else 3)
        tcmp = counted + (center - edge) + (fine + 0.5) * lsb
        early, late = strobe_runs(tcmp - base, delay)
        runs += [f"alter @varm[pwl] = {pwl(opening - base)}", f"alter @vcmp[pwl] = {pwl(tcmp - base, VDDH)}", early,
                 read_block(f"b2b{order}{step}b", 0, lsb, after=opening - base, rerun=late, early=2 * delay),
                 setup_block(f"b2b{order}{step}b", opening - base, period)]
    return run_deck(f"join_open{order}", "\n".join(runs), ic, opening=1e-9)


def decode(line, vdd=VDD, aperture=0.0):
    """Tag, raw code (None if the bank's outputs cannot be decoded), strobe position in LSB, reason."""
    fields = line.split()
    if len(fields) != 25 or fields[0] != "CONV":
        raise ValueError(f"garbled conversion line: {line!r}")
    tag = fields[1]
    values = [float(v) for v in fields[2:]]
    if MISSING in values:
        raise ValueError(f"a measure failed in conversion {tag}: {line!r}")
    tfirst, tnext, tlatch = values[:3]
    if not tfirst < tnext:
        raise ValueError(f"ring edges out of order in conversion {tag}: {line!r}")
    phases = [int(v > vdd / 2) for v in values[3:7]]
    bits = [int(v > vdd / 2) for v in values[7:23]]
    count0 = sum(b << k for k, b in enumerate(bits[:8]))
    count1 = sum(b << k for k, b in enumerate(bits[8:]))
    lsb = (tnext - tfirst) / 8
    position = (tlatch - aperture - tfirst) / lsb
    try:
        code = raw_code(phases, count0, count1)
    except ValueError as error:
        return tag, None, position, str(error)
    return tag, code, position, ""


def check(lines, vdd=VDD, aperture=0.0):
    """Conversions whose code is more than one LSB from the middle of the bin its strobe fell in."""
    errors = 0
    for line in lines:
        tag, code, position, why = decode(line, vdd, aperture)
        if code is None or abs(code + 0.5 - position) > 1.0:
            errors += 1
            print(f"join miss {tag}: code {code} at {position:.3f} LSB {why}")
    return errors



def transition(lines, edge, vdd=VDD):
    """Step of the sweep where the code first moves up from the code it starts with, in ps from the centre."""
    codes = []
    for line in lines:
        tag, code, _, _ = decode(line, vdd)
        if tag.startswith(edge):
            codes.append((int(tag[len(edge):]), code))
    codes = [(step, code) for step, code in sorted(codes) if code is not None]
    for step, code in codes:
        if code > codes[0][1]:
            return step
    return None


def main():
    if not HEADER or not NETLIST:
        sys.exit("join runs under signoff, which sets SIGNOFF_HEADER and SIGNOFF_NETLIST")
    outputs = []
    prefix_out, names, columns, first, second, fall, period = lock()
    outputs.append(prefix_out)
    lsb = period / 8
    if second + period > PREFIX_NS * 1e-9:
        sys.exit(f"the prefix run ends before the ring's second counted period ({second:.3e} s)")

    # decision points from the circuit
    edges = {"rise": second, "fall": fall}
    found = {"rise": search("rise", second, names, columns)}
    found["fall"] = search("fall", fall, names, columns, found["rise"][0] - second)
    delay = max(d for _, d in found.values())

    # sweeps
    center = found["rise"][0]
    outputs += [sweep(edge, found[edge][0], EDGE_STEPS, delay, first, lsb, names, columns) for edge in edges]
    flips = {}
    for tag, fine in CHOICES.items():
        flips[tag], _ = search(tag, center + fine * lsb, names, columns, 0.0, CHOICE_BIT)
        outputs.append(sweep(tag, flips[tag], EDGE_STEPS, delay, first, lsb, names, columns))
    spans = {"race0": (flips["c56"], flips["c12"] + 8 * lsb, "r0"), "race1": (flips["c12"], flips["c56"], "s0")}
    margins = {}
    for tag, (low, high, node) in spans.items():
        time = race(tag, low, high, node, names, columns)
        try:
            margins[tag] = race_margin(time, low, high, lsb)
        except ValueError as error:
            sys.exit(f"{tag}: {error}")

    # back-to-back pairs, the second armed at several phases
    for order, (fine, again) in enumerate(PAIRS):
        out, start, stop, end = first_conversion(order, fine, center, second, first, lsb, period, names, columns)
        outputs += [out, openings(order, again, center, second, start, stop, end, period, lsb, delay)]

    lines = [l for out in outputs for l in out.splitlines() if l.startswith("CONV ")]
    expected = (len(edges) + len(CHOICES)) * len(EDGE_STEPS) + len(PAIRS) * (1 + len(OPENINGS))
    if len(lines) != expected:
        sys.exit(f"{len(lines)} conversions read, {expected} expected")
    setups = [l for out in outputs for l in out.splitlines() if l.startswith("SETUP ")]
    if len(setups) != 1 + len(PAIRS) * len(OPENINGS):
        sys.exit(f"{len(setups)} gate enable set-ups read, {1 + len(PAIRS) * len(OPENINGS)} expected")
    gates = [l for out in outputs for l in out.splitlines() if l.startswith("GATE ")]
    if len(gates) != len(lines):
        sys.exit(f"{len(gates)} strobe timings read for {len(lines)} conversions")
    # the latch decides on the tap state this long before its clock, found where tap 0 flips
    aperture = sum(found[edge][0] + delay - edges[edge] for edge in edges) / len(edges)
    choice_lines = [l for l in lines if l.split()[1].startswith(tuple(CHOICES))]
    try:
        errors = check([l for l in lines if l not in choice_lines], VDD, aperture)
        choice_errors = check(choice_lines, VDD, aperture)
        margin = min(setup_margin(line) for line in setups)
        latch_delay, hold_delay = gate_timing(gates)
    except ValueError as error:
        sys.exit(str(error))
    offsets = {}
    for edge in edges:
        step = transition(lines, edge)
        if step is None:
            sys.exit(f"the {edge} sweep holds no code transition")
        offsets[edge] = step - 0.5
    late = sum(1 for out in outputs for l in out.splitlines() if l.startswith("LATE "))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"vctrl_v = {VCTRL:.4f}")
    print(f"lsb_ps = {lsb * 1e12:.2f}")
    print(f"aperture_ps = {aperture * 1e12:.1f}")
    for edge in edges:
        print(f"{edge}_transition_ps = {offsets[edge]:.1f}")
    print(f"strobe_to_latch_ps = {latch_delay * 1e12:.1f}")
    print(f"strobe_to_hold_ps = {hold_delay * 1e12:.1f}")
    print(f"setup_margin_ps = {margin * 1e12:.1f}")
    print(f"conversions = {len(lines)}")
    print(f"late_reads = {late}")
    print(f"errors = {errors}")
    print(f"choice_errors = {choice_errors}")
    for tag, margin in margins.items():
        print(f"{tag}_margin_lsb = {margin:.3f}")
    print(f"race_margin_lsb = {min(margins.values()):.3f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"join: {error}")