#!/usr/bin/env python3
"""loop bench: the loop on transistors from one control rail, with the acquisition and the
frame logic as Icarus models behind d_cosim.

The ring with its tap converters and latches, the prescaler and the pll assembly (reference
select, phase detector, pump and filter) are on transistors and fed by the bias block. The
run starts with C1 and the control voltage at LOOP_START (low, high or a level in volts)
and prints the hand-over time and the time from which the divided edge stays within one
fine LSB of the reference at the detector.

The long runs use reltol 1e-3 and a 25 ps step cap (LOOP_RELTOL, LOOP_STEP_PS). Against the
sign-off options (reltol 1e-4, 10 ps cap) they moved the ring period held at 0.62 V at
typical by less than 0.3%; held_period_ps, printed by every run, is that check.
"""
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.getcwd())
from yelsa.bench import print_usage, run_bench  # noqa: E402
from yelsa.ngspice import cosim_lines, run_watched  # noqa: E402
from yelsa.lock import LSB, T_REF, handover_time, held_period, lock_time, phase_track, settled_phase  # noqa: E402
from yelsa.waveform import crossings, read_columns  # noqa: E402

ROOT = os.getcwd()
RUN = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "loop"))
HEADER = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
VDD = float(os.environ.get("SIGNOFF_VDD", "1.2"))
VDDH = float(os.environ.get("SIGNOFF_VDDH", "3.3"))
START = os.environ.get("LOOP_START", "low")
RELTOL = os.environ.get("LOOP_RELTOL", "1e-3")
STEP = float(os.environ.get("LOOP_STEP_PS", "25")) * 1e-12
# reference phase against the reset release, as a fraction of its period
PHASE = float(os.environ.get("LOOP_PHASE", "0.25"))
STOP = float(os.environ.get("LOOP_STOP_US", "11")) * 1e-6

ASSEMBLIES = ["pfd", "pll"]
RTL = ["rtl/yelsa_pkg.sv", "rtl/yelsa_ctrl.sv", "rtl/yelsa_acq.sv", "benches/frame_divider.v", "benches/loop_digital.v"]
RESET_RELEASE = 100e-9
REF_EDGE = 200e-12
# a kit flip-flop's clock-to-q, for the logic model's outputs
CLOCK_TO_Q = 150e-12

DIGITAL_IN = ["rst_n", "ph0", "ref", "up", "dn", "clk51", "ramp_rst"]
DIGITAL_OUT = ["ref_sync", "restart", "pfd_clear", "ref_select", "start", "acq", "div", "last_state"]
# kit pin loads from the typical Liberty (clock 2.8 fF, data 1.4 fF)
PIN_LOAD = {"ph0": 4 * 2.8e-15, "ref": 4 * 1.4e-15, "up": 1.4e-15, "dn": 1.4e-15,
            "clk51": 8 * 2.8e-15, "ramp_rst": 2 * 2.8e-15}
MODE = re.compile(r"^mode (\d) at (\d+) ps$", re.M)


def deck(vstart, stop):
    half = VDD / 2
    ref_at = RESET_RELEASE + PHASE * T_REF
    lines = [
        f"* loop from {START} at {os.environ.get('SIGNOFF_CORNER', 'typ')}",
        f".include {HEADER}",
        f".include {NETLIST}",
    ] + [f".include {ROOT}/spice/{name}.sp" for name in ASSEMBLIES] + [
        # after the header, whose own reltol would otherwise win
        f".option reltol={RELTOL}",

        # supplies and the bench's reference current
        f"Vddh vddh_src 0 {VDDH}", "Rddh vddh_src vddh 0.5",
        f"Vddl vddl_src 0 {VDD}", "Rddl vddl_src vddl 0.5",
        "Visup isup 0 3.3", "Iref isup iref 10u", "Rirefp isup iref 10meg",
        "Xbias iref ib1 ib2 ib3 ib4 ib5 vbn vddh vddl 0 bias",

        # ring and tap converters
        "Xvi vctrl bias pbias vddl 0 ring_vi",
        "Xr0 t3n t3p t0p t0n bias pbias vddl 0 ring_stage",
        "Xr1 t0p t0n t1p t1n bias pbias vddl 0 ring_stage",
        "Xr2 t1p t1n t2p t2n bias pbias vddl 0 ring_stage",
        "Xr3 t2p t2n t3p t3n bias pbias vddl 0 ring_stage",
        "Cwbias bias 0 10f", "Cwpbias pbias 0 10f",
    ] + [f"Cwt{tap}{side} t{tap}{side} 0 3f" for tap in range(4) for side in "pn"] + [
        f"Xs{tap} t{tap}p t{tap}n ph{tap} vbn vddl 0 d2s" for tap in range(4)
    ] + [f"Cwph{tap} ph{tap} 0 10f" for tap in range(4)] + [

        # the latches load the taps, bank a tracking and bank b holding, and the strobe's
        # clock gates load phase 0, as in the converter
        f"Vtrk trk_src 0 {VDD}", "Rtrk trk_src trk 100", "Vhld hld_src 0 0", "Rhld hld_src hld 100",
    ] + [f"Xla{tap} t{tap}p t{tap}n p{tap}p p{tap}n qa{tap}p qa{tap}n hld trk vbn vddl 0 latch" for tap in range(4)] + [
        f"Xlb{tap} t{tap}p t{tap}n p{tap}p p{tap}n qb{tap}p qb{tap}n trk hld vbn vddl 0 latch" for tap in range(4)
    ] + [f"Cwp{tap}{side} p{tap}{side} 0 5f" for tap in range(4) for side in "pn"] + [
        "Xld0 ld0 ph0 vddl 0 sg13g2_inv_2",
    ] + [f"Xld{index} ld{index} ph0 vddl 0 sg13g2_inv_1" for index in range(1, 5)] + [

        # prescaler, and the reference select, phase detector, pump and filter
        "Xpre ph0 last_state restart clk51 p0 p1 p2 ramp_rst cmp_reset vddl 0 prescaler",
        "Xpll ref ref_sync ref_select div pfd_clear vctrl acq start up dn vbn vddl 0 pll",

        # reference through a real source's resistance, and the logic's reset
        f"Vref refs 0 pulse(0 {VDD} {ref_at - REF_EDGE / 2:.6e} {REF_EDGE} {REF_EDGE} "
        f"{T_REF / 2 - REF_EDGE:.6e} {T_REF:.6e})",
        "Rref refs ref 50",
        f"Vrst rsts 0 pwl(0 0 {RESET_RELEASE:.3e} 0 {RESET_RELEASE + 1e-9:.3e} {VDD})",
        "Rrst rsts rst_n 500",
    ]
    lines += cosim_lines(DIGITAL_IN, DIGITAL_OUT, "loop.vvp", VDD, PIN_LOAD, CLOCK_TO_Q)
    lines += [
        f".ic v(vctrl)={vstart} v(xpll.c1)={vstart}",
        ".ic v(t0p)=1.15 v(t0n)=0.5 v(t1p)=1.15 v(t1n)=0.5",
        f".ic v(xpll.upb)={VDD} v(xpll.dnb)={VDD}",
        ".control",
        "set num_threads=1",
        "save v(xpll.ref_pfd) v(div) v(vctrl) v(ph0)",
        f"tran 10p {stop:.4e} 0 {STEP:.3e}",
        # ring period while the logic is still in reset and the control voltage held
        f"meas tran held_first when v(ph0)={half} rise=4",
        f"meas tran held_last when v(ph0)={half} rise=20",
        f"wrdata {RUN}/loop.txt v(xpll.ref_pfd) v(div) v(vctrl)",
        ".endc",
        ".end",
    ]
    return lines


def run_ngspice(lines):
    path = os.path.join(RUN, "loop.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return run_watched("loop", path, os.path.join(RUN, "loop.log"), RUN, poll=5)


def report(log, rows):
    """Measurements, hand-over and lock from a finished run's log and detector waveforms.

    The locked loop sits at its static phase offset (the pump's mismatch and the reference
    select's delay), so lock is judged about the settled phase, the mean of the last three
    comparisons."""
    for line in log.splitlines():
        if line.startswith(("mode ", "measured ", "start pulse")):
            print(line)
    changes = [(int(level), int(moment) * 1e-12) for level, moment in MODE.findall(log)]
    handover = handover_time(changes)
    times = [row[0] for row in rows]
    reference, _ = crossings(times, [row[1] for row in rows], VDD / 2)
    divided, _ = crossings(times, [row[2] for row in rows], VDD / 2)
    track = [(edge, error) for edge, error in phase_track(reference, divided) if edge >= handover]
    print("phase_ps: " + " ".join(f"{edge * 1e6:.2f}us:{error * 1e12:.0f}" for edge, error in track))
    print(f"vctrl_end_v = {rows[-1][3]:.4f}")
    print(f"acquisitions = {sum(1 for level, _ in changes if level == 1) + 1}")
    print(f"handover_us = {handover * 1e6:.3f}")

    offset = settled_phase(track)
    locked = lock_time(reference, divided, times[-1], start=handover, settled=3, offset=offset)
    print(f"static_phase_ps = {offset * 1e12:.1f}")
    print(f"lock_us = {locked * 1e6:.3f}")
    print(f"lock_tolerance_ps = {LSB * 1e12:.1f}")


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "--report":
        report(open(os.path.join(sys.argv[2], "loop.log"), errors="replace").read(),
               read_columns(os.path.join(sys.argv[2], "loop.txt"), 3))
        return 0
    if not HEADER or not NETLIST:
        raise SystemExit("loop: SIGNOFF_HEADER is not set; run it through signoff")
    rails = {"low": 0.0, "high": VDD}
    try:
        vstart = rails[START] if START in rails else float(START)
    except ValueError:
        raise SystemExit(f"loop: LOOP_START is {START!r}, not low, high or a level in volts")
    os.makedirs(RUN, exist_ok=True)
    started = time.time()
    subprocess.run(["iverilog", "-g2012", "-o", os.path.join(RUN, "loop.vvp")] + RTL, check=True)

    # a start level in volts is the step check: the run ends with the reset
    stop = STOP if START in rails else RESET_RELEASE
    log = run_ngspice(deck(vstart, stop))
    print(f"held_period_ps = {held_period(log) * 1e12:.2f}")
    if START not in rails:
        print_usage()
        return 0

    report(log, read_columns(f"{RUN}/loop.txt", 3))
    print_usage(started)
    return 0


if __name__ == "__main__":
    run_bench("loop", main)
