#!/usr/bin/env python3
"""range bench: the ends of the input range through ramp, comparator, strobe, counters and read-out.

The ramp trim is first searched as the calibration will do it, on the ramp and comparator
alone, and the offset is taken from the 10% reference on both banks. Each pixel then gets its
own frame with the converter's timing, and its code is read through the counters and the
read-out logic, which run in Icarus behind d_cosim.
"""
import math
import os
import subprocess
import sys
import time

sys.path.insert(0, os.getcwd())
from yelsa.bench import print_usage, run_bench  # noqa: E402
from yelsa.linearity import MeasurementError  # noqa: E402
from yelsa.ngspice import cosim_lines, run_watched  # noqa: E402
from yelsa.range_check import (HIGH_REFERENCE_V, LOW_REFERENCE_CODE, LOW_REFERENCE_V,  # noqa: E402
                               frame_read, judge_frames, parse_reads, search_trim,
                               strobe_raw_code)
from yelsa.waveform import read_columns  # noqa: E402

ROOT = os.getcwd()
RUN = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "range"))
HEADER = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
VDD = float(os.environ.get("SIGNOFF_VDD", "1.2"))
VDDH = float(os.environ.get("SIGNOFF_VDDH", "3.3"))

T = 1.0 / 408e6
VCM = 1.1
EDGE = 200e-12
PH0_DELAY = 1e-9
# Each frame starts 0.25 ns after a phase 0 rise, as the prescaler's ramp reset does, so a bank
# is armed while phase 0 is high and its enables open as phase 0 falls, half a period before the
# first counted edge. Arming late in the low phase left the counter clear lifting only 0.5 ns
# before that edge, and at slow the rising-edge counter lost it.
FIRST_START = 3 * T + PH0_DELAY + 0.25e-9
ARM_DELAY = 0.3e-9
TRIM_BITS = 6
RTL = ["rtl/yelsa_pkg.sv", "rtl/yelsa_counter.sv", "benches/range_digital.v"]
# The frame runs hold most of the bench's CPU time. At reltol 1e-3 they read the same codes
# and delays within a few ps of 1e-4.
CHAIN_RELTOL = "1e-3"
# Steps of up to 100 ps in place of 50 ps cut the search runs by 40 % and the frame runs by 20 %,
# and moved comparator edges and strobe delays by under 5 ps; 200 ps moved the edges by 37 ps.
STEP_CAP = "100p"

# (pixel volts, what must happen): strobe = strobes with the steady delay and reads its code,
# closed = code clamps to 0, open = code clamps to 1023
# A pixel near the top runs the ramp for a whole frame, so the top end has two of them.
FRAMES = [(0.0, "strobe"), (1.000, "strobe"), (0.980, "strobe"),
          (-0.980, "strobe"), (-0.990, "strobe"), (-0.996, "strobe"), (-1.000, "strobe"),
          (0.5, "strobe"), (-1.02, "closed"), (-0.99, "strobe"),
          (1.05, "open"), (-1.02, "closed")]

DIGITAL_IN = ["ph0", "arm_a", "arm_b", "hold_a", "hold_b",
              "cclk_a0", "cclk_a1", "cclk_b0", "cclk_b1", "cclr_a", "cclr_b"]
DIGITAL_OUT = ["read_a", "read_b"]
# kit flip-flop pins behind each bridge input, in farads from the typical Liberty
PIN_LOAD = {"cclk_a0": 2.8e-15, "cclk_a1": 2.8e-15, "cclk_b0": 2.8e-15, "cclk_b1": 2.8e-15,
            "cclr_a": 2 * 8 * 5.1e-15, "cclr_b": 2 * 8 * 5.1e-15}


# Frame schedules

def frame_periods(volts, outcome):
    """Ring periods the ramp runs: 133 in a whole frame, fewer where the strobe is early."""
    if outcome == "open" or volts > 0.5:
        return 133
    return min(133, math.ceil(3 + (volts + 1.0) / 2.0 * 128 + 14))


def schedule(pixels):
    """pixels: (volts, outcome, periods, bank) a frame; 3 periods of reset before each."""
    start = FIRST_START
    frames = []
    for index, (volts, outcome, periods, bank) in enumerate(pixels):
        length = periods * T
        frames.append({"index": index, "volts": volts, "outcome": outcome,
                       "start": start, "end": start + length, "bank": bank})
        start += length + 3 * T
    return frames


def range_frames():
    return schedule([(volts, outcome, frame_periods(volts, outcome), index % 2)
                     for index, (volts, outcome) in enumerate(FRAMES)])


# A ramp's start depends on the previous frame's swing, and at typ a first frame, which follows
# the operating point, read the 10% reference 3 codes above the frame after it. The search and
# offset runs therefore start with a frame that is not read, so every frame they read follows
# an equal one. The 10% reference strobes near period 17, and by period 21 with the ramp 30% slow.
def search_frames():
    return schedule([(LOW_REFERENCE_V, "lead", 28, 1), (LOW_REFERENCE_V, "strobe", 28, 0),
                     (HIGH_REFERENCE_V, "strobe", 133, 1)])


def offset_frames():
    return schedule([(LOW_REFERENCE_V, "lead", 28, 1), (LOW_REFERENCE_V, "strobe", 28, 0),
                     (LOW_REFERENCE_V, "strobe", 28, 1)])


# Deck pieces

def pwl(points):
    return "pwl(" + " ".join(f"{moment:.6e} {value:.6g}" for moment, value in points) + ")"


def common(trim):
    """Bias, ramp at a trim code, and comparator, with their supplies and references."""
    lines = [
        f".include {HEADER}",
        f".include {NETLIST}",
        f".include {ROOT}/spice/ramp_gen.sp",
        f".include {ROOT}/spice/comp.sp",
        f".include {ROOT}/spice/strobe.sp",
        f"Vddh vddh_src 0 {VDDH}", "Rddh vddh_src vddh 0.5",
        f"Vddl vddl_src 0 {VDD}", "Rddl vddl_src vddl 0.5",
        # bench reference current from its own instrument supply, with a real source's output resistance
        "Visup isup 0 3.3", "Iref isup iref 10u", "Rirefp isup iref 10meg",
        "Vrl vrl_src 0 0.5766", "Rrl vrl_src vrl 50",
        "Vrh vrh_src 0 1.6234", "Rrh vrh_src vrh 50",
        "Xbias iref ib1 ib2 ib_ramp ib_pre ib_hyst vbn vddh vddl 0 bias",
        "Xramp rampp rampn vrl vrh rst trim0 trim1 trim2 trim3 trim4 trim5 ib_ramp vddh vddl 0 ramp_gen",
        "Xcomp rampp rampn inp inn cmp cmpb ib_pre ib_hyst vddh vddl 0 comp",
        "Cwcmp cmp 0 20f", "Cwrampp rampp 0 20f", "Cwrampn rampn 0 20f",
    ]
    for bit in range(TRIM_BITS):
        level = VDD if trim >> bit & 1 else 0
        lines += [f"Vtrim{bit} trim{bit}_src 0 {level}", f"Rtrim{bit} trim{bit}_src trim{bit} 200"]
    return lines


def frame_sources(frames):
    """Ramp reset, bank arms and clears, and the held pixel on the comparator inputs.

    Each bank is armed as its ramp starts and disarmed as the ramp resets. The digital model
    reads a bank two periods after its disarm, and the bank's clear follows half a nanosecond
    before the next frame starts."""
    stop = frames[-1]["end"] + 3 * T
    ramp_rst = [(0, VDD)]
    arm = {0: [(0, 0)], 1: [(0, 0)]}
    clr = {0: [(0, VDD)], 1: [(0, VDD)]}
    inp, inn = [(0, VCM)], [(0, VCM)]
    for frame in frames:
        start, end, bank = frame["start"], frame["end"], frame["bank"]
        ramp_rst += [(start, VDD), (start + EDGE, 0), (end, 0), (end + EDGE, VDD)]
        arm[bank] += [(start + ARM_DELAY, 0), (start + ARM_DELAY + EDGE, VDD), (end, VDD), (end + EDGE, 0)]
        clr[bank] += [(start - T, VDD), (start - T + EDGE, 0),
                      (end + 3 * T - 0.5e-9, 0), (end + 3 * T - 0.5e-9 + EDGE, VDD)]
        volts = frame["volts"]
        # comparator inputs reset to vcm during the ramp reset, then the held pixel
        inp += [(start - 3 * T + 0.3e-9, inp[-1][1]), (start - 3 * T + 0.3e-9 + EDGE, VCM),
                (start - 0.3e-9, VCM), (start - 0.3e-9 + EDGE, VCM + volts / 2)]
        inn += [(start - 3 * T + 0.3e-9, inn[-1][1]), (start - 3 * T + 0.3e-9 + EDGE, VCM),
                (start - 0.3e-9, VCM), (start - 0.3e-9 + EDGE, VCM - volts / 2)]
    lines = [
        f"Vramp_rst rst_src 0 {pwl(ramp_rst)}", "Rramp_rst rst_src rst 200",
        f"Varm_a arm_a_src 0 {pwl(arm[0])}", "Rarm_a arm_a_src arm_a 200",
        f"Varm_b arm_b_src 0 {pwl(arm[1])}", "Rarm_b arm_b_src arm_b 200",
        f"Vclr_a clr_a_src 0 {pwl(clr[0])}", "Rclr_a clr_a_src clr_a 200",
        f"Vclr_b clr_b_src 0 {pwl(clr[1])}", "Rclr_b clr_b_src clr_b 200",
        # held pixel on the comparator inputs, as the track-and-hold's output switch gives it
        f"Vinp inp_src 0 {pwl(inp)}", "Rinp inp_src inp 200",
        f"Vinn inn_src 0 {pwl(inn)}", "Rinn inn_src inn 200",
    ]
    return lines, stop


def strobe_and_logic():
    """Phase 0, the strobe cell, and the counters and read-out behind d_cosim."""
    return [
        f"Vph0 ph0_src 0 pulse(0 {VDD} {PH0_DELAY} 100p 100p {T / 2 - 100e-12} {T})", "Rph0 ph0_src ph0 200",
        "Xstrobe cmp ph0 arm_a arm_b clr_a clr_b lclk_a lclkb_a lclk_b lclkb_b",
        "+ cclk_a0 cclk_a1 cclk_b0 cclk_b1 cclr_a cclr_b hold_a hold_b vddl 0 strobe",
        # latch clock loads
        "Cl1 lclk_a 0 40f", "Cl2 lclkb_a 0 40f", "Cl3 lclk_b 0 40f", "Cl4 lclkb_b 0 40f",
    ] + cosim_lines(DIGITAL_IN, DIGITAL_OUT, "range_digital.vvp", VDD, PIN_LOAD)


def cmp_load():
    # the strobe cell's comparator input, a kit gate as in the psr bench
    cells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    return [f".include {cells}", "Xload cmp_load cmp vddl vddl 0 sg13g2_nand2_1"]


# Runs

def run_ngspice(name, lines):
    # the comparator inputs and unused nodes float at DC; 1 TOhm to ground lets the operating point converge
    deck = os.path.join(RUN, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join([f"* range {name}", ".option rshunt=1e12"] + lines) + "\n.end\n")
    return run_watched(name, deck, os.path.join(RUN, f"{name}.log"), RUN, poll=0.5)


def first_rise_after(moment):
    """First rising crossing of the phase 0 source at or after a time."""
    first = PH0_DELAY + 50e-12
    return first + math.ceil((moment - first) / T) * T


def trim_span(trim):
    """Code span between the 90% and 10% references at a trim, on ramp and comparator alone.

    The strobe's gates only add a fixed delay to both codes, so the search runs without them
    and takes each raw code from the comparator edge against phase 0's period grid."""
    frames = search_frames()
    controls, stop = frame_sources(frames)
    name = f"search_{trim:02d}"
    run_ngspice(name, common(trim) + cmp_load() + controls + [
        ".control", "set num_threads=1", "save v(cmp)",
        f"tran 10p {stop} 0 {STEP_CAP}",
        f"wrdata {RUN}/{name}.txt v(cmp)",
        ".endc",
    ])
    rows = read_columns(os.path.join(RUN, f"{name}.txt"), 1)
    times, values = [row[0] for row in rows], [row[1] for row in rows]
    codes = []
    for frame in frames[1:]:
        arm = frame["start"] + ARM_DELAY + EDGE / 2
        inside = [index for index, moment in enumerate(times) if frame["start"] <= moment <= frame["end"]]
        if len(inside) < 2:
            raise MeasurementError(f"{name}: no samples in frame {frame['index']}")
        codes.append(strobe_raw_code([times[index] for index in inside], [values[index] for index in inside],
                                     VDD, arm, first_rise_after(arm), T))
    low, high = codes
    if low is None:
        raise MeasurementError(f"{name}: the 10% reference never strobes")
    span = None if high is None else high - low
    print(f"search: trim {trim} codes {low} {high} span {span}")
    return span


def compile_logic(offset):
    target = os.path.join(RUN, "range_digital.vvp")
    subprocess.run(["iverilog", "-g2012", f"-Prange_digital.OFFSET={offset}", "-o", target]
                   + [os.path.join(ROOT, path) for path in RTL], check=True)


def chain_run(name, trim, frames, offset):
    """Frames through ramp, comparator, strobe and the digital model; returns waveforms and reads."""
    compile_logic(offset)
    controls, stop = frame_sources(frames)
    log = run_ngspice(name, common(trim) + [f".option reltol={CHAIN_RELTOL}"] + strobe_and_logic() + controls + [
        ".control", "set num_threads=1",
        "save v(rampp) v(rampn) v(inp) v(inn) v(hold_a) v(hold_b)",
        f"tran 10p {stop} 0 {STEP_CAP}",
        f"wrdata {RUN}/{name}.txt v(rampp) v(rampn) v(inp) v(inn) v(hold_a) v(hold_b)",
        ".endc",
    ])
    return read_columns(os.path.join(RUN, f"{name}.txt"), 6), parse_reads(log)


def main():
    if not HEADER or not NETLIST:
        raise SystemExit("range: run it through signoff, which sets SIGNOFF_HEADER and SIGNOFF_NETLIST")
    os.makedirs(RUN, exist_ok=True)
    started = time.time()

    trim, span, spans = search_trim(trim_span, TRIM_BITS)
    print(f"trim search: {len(spans)} trims simulated")

    # offset: the lower of the two banks' 10% codes, less the reference's ideal code
    frames = offset_frames()
    _, reads = chain_run("offset", trim, frames, 0)
    low = [frame_read(reads, frame, 3 * T) for frame in frames[1:]]
    if not all(read["hold"] for read in low):
        raise MeasurementError("the 10% reference did not strobe on both banks in the offset run")
    offset = min(read["raw"] for read in low) - math.floor(LOW_REFERENCE_CODE)

    frames = range_frames()
    rows, reads = chain_run("range", trim, frames, offset)
    verdict = judge_frames(rows, frames, VDD, reads, 3 * T)
    for line in verdict["lines"]:
        print(line)
    print(f"trim_code = {trim}")
    print(f"trim_span = {span}")
    print(f"low_code_a = {low[0]['raw']}")
    print(f"low_code_b = {low[1]['raw']}")
    print(f"offset = {offset}")
    print(f"code_error_lsb = {verdict['code_error']}")
    print(f"delay_spread_ps = {verdict['delay_spread'] * 1e12:.1f}")
    print(f"range_errors = {verdict['errors']}")
    print_usage(started)
    return 0


if __name__ == "__main__":
    run_bench("range", main, (MeasurementError, subprocess.CalledProcessError))
