#!/usr/bin/env python3
"""Acquisition logic in Icarus around a behavioural ring, pump and filter: hand-over and
lock time from either rail at each corner and four reference phases."""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.getcwd())
from yelsa.bench import print_usage, run_bench  # noqa: E402
from yelsa.linearity import MeasurementError  # noqa: E402
from yelsa.lock import handover_time, lock_time  # noqa: E402

RUN = os.path.join(os.getcwd(), "build", "acq_model")
RTL = ["rtl/yelsa_pkg.sv", "rtl/yelsa_ctrl.sv", "rtl/yelsa_acq.sv", "rtl/yelsa_prescaler.sv",
       "benches/frame_divider.v", "benches/acq_tb.sv"]
CORNERS = {"typ": (0, 1.2), "slow": (1, 1.08), "fast": (2, 1.32)}
PHASES = [0.0, 0.25, 0.5, 0.75]
# a ring that stops below 0.35 V at slow, from 0 V, for the start path
STALL = ("slow", 0.35)
# a 20 ns step of the reference phase once locked, which the lock detector must catch
JUMP_US = 12.0
STOP_US = 20.0
LINE = re.compile(r"^(ref|div|acq|start|vctrl_end) (.*)$")


def parse(text):
    """Detector edges, acq changes and start pulses of one run, in seconds."""
    reference, divided, changes, starts, end = [], [], [], 0, None
    for line in text.splitlines():
        found = LINE.match(line)
        if not found:
            continue
        kind, rest = found.groups()
        words = rest.split()
        try:
            if kind == "ref":
                reference.append(float(words[0]) * 1e-12)
            elif kind == "div":
                divided.append(float(words[0]) * 1e-12)
            elif kind == "acq":
                changes.append((int(words[0]), float(words[1]) * 1e-12))
            elif kind == "start":
                starts += 1
            else:
                end = float(words[0])
        except (IndexError, ValueError) as error:
            raise MeasurementError(f"unreadable line: {line!r}") from error
    if end is None:
        raise MeasurementError("the run did not finish")
    return reference, divided, changes, starts, end


def run_case(corner, vstart, phase, stall=0.0, jump=0.0, stop=STOP_US):
    index, _ = CORNERS[corner]
    result = subprocess.run(["vvp", "-n", os.path.join(RUN, "acq_tb.vvp"), f"+corner={index}",
                             f"+vstart={vstart}", f"+phase={phase}", f"+stop_us={stop}",
                             f"+stall={stall}", f"+jump_us={jump}"],
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise MeasurementError(f"vvp failed: {result.stderr.strip()}")
    return parse(result.stdout)


def main():
    os.makedirs(RUN, exist_ok=True)
    subprocess.run(["iverilog", "-g2012", "-o", os.path.join(RUN, "acq_tb.vvp")] + RTL, check=True)
    worst_handover, worst_lock, failures = 0.0, 0.0, 0
    print("corner  start_v  stall_v  phase  handover_us  lock_us  acquisitions  start_pulses  vctrl_end")
    cases = [(corner, vstart, 0.0, phase) for corner, (_, vdd) in CORNERS.items()
             for vstart in (0.0, vdd) for phase in PHASES]
    cases += [(STALL[0], 0.0, STALL[1], phase) for phase in PHASES]
    for corner, vstart, stall, phase in cases:
        reference, divided, changes, starts, end = run_case(corner, vstart, phase, stall)
        acquisitions = 1 + sum(1 for level, _ in changes if level == 1)
        try:
            handover = handover_time(changes)
            locked = lock_time(reference, divided, STOP_US * 1e-6, start=handover)
            worst_handover = max(worst_handover, handover)
            worst_lock = max(worst_lock, locked)
            row = f"{handover * 1e6:11.2f}  {locked * 1e6:7.2f}"
            if locked > 10e-6:
                failures += 1
        except MeasurementError as error:
            failures += 1
            row = f"{'-':>11}  {'-':>7}  ({error})"
        print(f"{corner:6}  {vstart:7.2f}  {stall:7.2f}  {phase:5.2f}  {row}  {acquisitions:12d}  "
              f"{starts:12d}  {end:9.4f}")

    # phase step after lock: acquisition must start again and the loop lock again
    reference, divided, changes, starts, end = run_case("typ", 0.0, 0.25, jump=JUMP_US, stop=2 * STOP_US)
    acquisitions = 1 + sum(1 for level, _ in changes if level == 1)
    handover = handover_time(changes)
    relocked = lock_time(reference, divided, 2 * STOP_US * 1e-6, start=handover)
    print(f"phase step of 20 ns at {JUMP_US:.0f} us (typ, 0 V): {acquisitions} acquisitions, "
          f"hand-over at {handover * 1e6:.2f} us, lock at {relocked * 1e6:.2f} us")
    if acquisitions != 2:
        failures += 1

    print(f"handover_us = {worst_handover * 1e6:.2f}")
    print(f"lock_us = {worst_lock * 1e6:.2f}")
    print(f"cases_over_10us = {failures}")
    print_usage()
    return 1 if failures else 0


if __name__ == "__main__":
    run_bench("acq_model", main)
