#!/usr/bin/env python3
"""range bench: the ends of the input range through ramp, comparator and strobe.

Each pixel gets its own frame with the converter's timing (3 periods of ramp reset, the
ramp starting 3 periods below -full scale, banks armed on level and alternating). Frames
of pixels that strobe early are cut 12 periods after the strobe to keep the run short.
"""
import math
import os
import subprocess
import sys

sys.path.insert(0, os.getcwd())
from yelsa.linearity import MeasurementError  # noqa: E402
from yelsa.range_check import judge_frames  # noqa: E402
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
# (pixel volts, what must happen): strobe = strobes with the steady delay,
# closed = code clamps to 0, open = code clamps to 1023
FRAMES = [(0.0, "strobe"), (1.000, "strobe"), (0.996, "strobe"), (0.990, "strobe"),
          (0.980, "strobe"), (-0.980, "strobe"), (-0.990, "strobe"), (-0.996, "strobe"),
          (-1.000, "strobe"),
          (0.5, "strobe"), (-1.02, "closed"), (-0.99, "strobe"),
          (1.05, "open"), (-1.02, "closed")]


def frame_periods(volts, outcome):
    """Ring periods the ramp runs: 133 in a whole frame, fewer where the strobe is early."""
    if outcome == "open" or volts > 0.5:
        return 133
    return min(133, math.ceil(3 + (volts + 1.0) / 2.0 * 128 + 14))


def schedule():
    start = 3 * T + 2e-9
    frames = []
    for index, (volts, outcome) in enumerate(FRAMES):
        length = frame_periods(volts, outcome) * T
        frames.append({"index": index, "volts": volts, "outcome": outcome,
                       "start": start, "end": start + length, "bank": index % 2})
        start += length + 3 * T
    return frames


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def sources(frames):
    stop = frames[-1]["end"] + 3 * T
    ramp_rst = [(0, VDD)]
    arm = {0: [(0, 0)], 1: [(0, 0)]}
    clr = {0: [(0, VDD)], 1: [(0, VDD)]}
    inp, inn = [(0, VCM)], [(0, VCM)]
    for frame in frames:
        s, e, bank = frame["start"], frame["end"], frame["bank"]
        ramp_rst += [(s, VDD), (s + EDGE, 0), (e, 0), (e + EDGE, VDD)]
        arm[bank] += [(s + 0.3e-9, 0), (s + 0.3e-9 + EDGE, VDD), (e + 3 * T, VDD), (e + 3 * T + EDGE, 0)]
        clr[bank] += [(s - 3 * T + 0.5e-9, VDD), (s - T, VDD), (s - T + EDGE, 0)]
        clr[bank] += [(e + 1e-9, 0), (e + 1e-9 + EDGE, VDD)]
        v = frame["volts"]
        inp += [(s - 3 * T + 0.3e-9, inp[-1][1]), (s - 3 * T + 0.3e-9 + EDGE, VCM),
                (s - 0.3e-9, VCM), (s - 0.3e-9 + EDGE, VCM + v / 2)]
        inn += [(s - 3 * T + 0.3e-9, inn[-1][1]), (s - 3 * T + 0.3e-9 + EDGE, VCM),
                (s - 0.3e-9, VCM), (s - 0.3e-9 + EDGE, VCM - v / 2)]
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


def deck(frames):
    controls, stop = sources(frames)
    return [
        "* range bench",
        f".include {HEADER}",
        f".include {NETLIST}",
        f".include {ROOT}/spice/ramp_gen.sp",
        f".include {ROOT}/spice/comp.sp",
        f".include {ROOT}/spice/strobe.sp",
        f"Vddh vddh_src 0 {VDDH}", "Rddh vddh_src vddh 0.5",
        f"Vddl vddl_src 0 {VDD}", "Rddl vddl_src vddl 0.5",
        "Visup isup 0 3.3", "Iref isup iref 10u", "Rirefp isup iref 10meg",
        "Vrl vrl_src 0 0.5766", "Rrl vrl_src vrl 50",
        "Vrh vrh_src 0 1.6234", "Rrh vrh_src vrh 50",
        f"Vtrim trim_hi 0 {VDD}",
        f"Vph0 ph0_src 0 pulse(0 {VDD} 1n 100p 100p {T / 2 - 100e-12} {T})", "Rph0 ph0_src ph0 200",
        "Xbias iref ib1 ib2 ib_ramp ib_pre ib_hyst vbn vddh vddl 0 bias",
        "Xramp rampp rampn vrl vrh rst 0 0 0 0 0 trim_hi ib_ramp vddh vddl 0 ramp_gen",
        "Xcomp rampp rampn inp inn cmp cmpb ib_pre ib_hyst vddh vddl 0 comp",
        "Xstrobe cmp ph0 arm_a arm_b clr_a clr_b lclk_a lclkb_a lclk_b lclkb_b",
        "+ cclk_a0 cclk_a1 cclk_b0 cclk_b1 cclr_a cclr_b hold_a hold_b vddl 0 strobe",
        # latch clock and counter clock loads
        "Cl1 lclk_a 0 40f", "Cl2 lclkb_a 0 40f", "Cl3 lclk_b 0 40f", "Cl4 lclkb_b 0 40f",
        "Cc1 cclk_a0 0 10f", "Cc2 cclk_a1 0 10f", "Cc3 cclk_b0 0 10f", "Cc4 cclk_b1 0 10f",
        "Cwcmp cmp 0 20f", "Cwrampp rampp 0 20f", "Cwrampn rampn 0 20f",
    ] + controls + [
        ".option rshunt=1e12",
        ".control", "set num_threads=1",
        "save v(rampp) v(rampn) v(inp) v(inn) v(hold_a) v(hold_b)",
        f"tran 10p {stop} 0 50p",
        f"wrdata {RUN}/range.txt v(rampp) v(rampn) v(inp) v(inn) v(hold_a) v(hold_b)",
        ".endc", ".end",
    ]


def main():
    if not HEADER or not NETLIST:
        raise SystemExit("range: run it through signoff, which sets SIGNOFF_HEADER and SIGNOFF_NETLIST")
    os.makedirs(RUN, exist_ok=True)
    frames = schedule()
    path = os.path.join(RUN, "range.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(deck(frames)) + "\n")
    log = os.path.join(RUN, "range.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=RUN, stdout=handle, stderr=subprocess.STDOUT)
    text = open(log, errors="replace").read().lower()
    if result.returncode != 0 or "simulation interrupted" in text or "timestep too small" in text:
        raise MeasurementError(f"ngspice failed; see {log}")
    rows = read_columns(os.path.join(RUN, "range.txt"), 6)
    verdict = judge_frames(rows, frames, VDD, T / 8)
    for line in verdict["lines"]:
        print(line)
    print(f"delay_spread_ps = {verdict['delay_spread'] * 1e12:.1f}")
    print(f"range_errors = {verdict['errors']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"range: {error}", file=sys.stderr)
        sys.exit(1)
