"""Verdicts of the range bench: codes read through the counters, strobe delays, and the trim search."""
import math
import re

from yelsa.linearity import MeasurementError
from yelsa.waveform import crossings

OVER_RANGE = 1023
# calibration references at 10% and 90% of full scale, and the span between their codes
LOW_REFERENCE_V, HIGH_REFERENCE_V = -0.8, 0.8
LOW_REFERENCE_CODE = 102.4
TARGET_SPAN = 819.2

READ = re.compile(r"^range read: bank (\d) time_ps (\d+) hold (\d) fine (\d+) counts (\d+) (\d+) "
                  r"raw (\d+) code (\d+)\s*$", re.M)


def expected_code(volts):
    """Code of a pixel on the calibrated line through 102.4 at -0.8 V and 921.6 at +0.8 V."""
    code = LOW_REFERENCE_CODE + (volts - LOW_REFERENCE_V) / (HIGH_REFERENCE_V - LOW_REFERENCE_V) * TARGET_SPAN
    return min(max(round(code), 0), OVER_RANGE)


def parse_reads(text):
    """Bank reads that the digital model printed, in time order."""
    reads = []
    for match in READ.finditer(text):
        bank, moment, hold, fine, count0, count1, raw, code = (int(word) for word in match.groups())
        reads.append({"bank": bank, "time": moment * 1e-12, "hold": hold, "fine": fine,
                      "counts": (count0, count1), "raw": raw, "code": code})
    garbled = [line for line in text.splitlines()
               if line.startswith("range read:") and not READ.match(line)]
    if garbled:
        raise MeasurementError(f"unreadable bank read: {garbled[0]!r}")
    return reads


def frame_read(reads, frame, window):
    """The one read of the frame's bank between its end and `window` seconds later."""
    found = [read for read in reads if read["bank"] == frame["bank"]
             and frame["end"] <= read["time"] <= frame["end"] + window]
    if len(found) != 1:
        raise MeasurementError(f"frame {frame['index']}: {len(found)} reads of bank {frame['bank']}, one expected")
    return found[0]


def judge_frames(rows, frames, vdd, reads, window):
    """rows: time, rampp, rampn, inp, inn, hold_a, hold_b; frames: the bench's schedule;
    reads: the digital model's bank reads.

    A frame whose pixel must strobe needs a ramp crossing and a hold flag, and its delay from
    the crossing to the hold flag is held to the first frame's. A closed frame must read 0 and
    an open one 1023. The codes of strobing frames are compared with the calibrated line but
    not judged, because a frame's ramp start depends on the previous frame's length, which the
    bench shortens and the converter does not."""
    times = [row[0] for row in rows]
    overdrive = [(row[1] - row[2]) - (row[3] - row[4]) for row in rows]
    ramp_cross, _ = crossings(times, overdrive, 0.0)
    holds = {0: crossings(times, [row[5] for row in rows], vdd / 2)[0],
             1: crossings(times, [row[6] for row in rows], vdd / 2)[0]}

    errors, delays, lines, steady, worst = 0, [], [], None, 0
    for frame in frames:
        start, end = frame["start"], frame["end"]
        hold = [moment for moment in holds[frame["bank"]] if start <= moment <= end]
        cross = [moment for moment in ramp_cross if start + 0.5e-9 <= moment <= end]
        read = frame_read(reads, frame, window)
        outcome, volts, code = frame["outcome"], frame["volts"], read["code"]
        detail = ""
        if outcome == "closed":
            ok = code == 0
        elif outcome == "open":
            ok = code == OVER_RANGE
        else:
            ok = bool(hold) and bool(cross)
            worst = max(worst, code - expected_code(volts), key=abs) if ok else worst
            if hold and cross:
                delay = hold[0] - cross[0]
                if steady is None:
                    steady = delay
                delays.append(delay - steady)
                detail = f"delay {delay * 1e12:.0f} ps, "
        errors += 0 if ok else 1
        lines.append(f"frame {frame['index']}: pixel {volts:+.3f} V, {outcome}: {detail}code {code} "
                     f"(raw {read['raw']}, hold {read['hold']}, expected {expected_code(volts)})"
                     + ("" if ok else " wrong"))
    if steady is None:
        raise MeasurementError("no frame strobed, so there is no steady delay")
    spread = max((abs(delay) for delay in delays), default=0.0)
    return {"errors": errors, "delay_spread": spread, "code_error": worst, "lines": lines}


def strobe_raw_code(times, values, vdd, arm, first_rise, period):
    """Raw code that a bank armed at `arm` would read from the comparator's first rising edge:
    eighths of a period since the first counted rising edge of phase 0 at `first_rise`, or None
    if the comparator does not rise after the arm. A comparator already high at the arm closes
    the bank at once and reads 0."""
    rising, _ = crossings(times, values, vdd / 2)
    if values[min(range(len(times)), key=lambda index: abs(times[index] - arm))] > vdd / 2:
        return 0
    later = [moment for moment in rising if moment >= arm]
    if not later:
        return None
    return max(0, math.floor(8 * (later[0] - first_rise) / period))


def search_trim(measure, bits=6, target=TARGET_SPAN):
    """Binary search of the ramp trim from the top bit for a code span of `target`.

    A higher trim runs the ramp faster and gives a smaller span, so a bit stays set while the
    span is still too wide. The search ends on the nearer of the last two trims, the result and
    the next one up, which bracket the target. measure(trim) returns the span, or None when the
    high reference never strobes (a span too wide to read)."""
    spans = {}

    def span_of(trim):
        if trim not in spans:
            value = measure(trim)
            if value is not None and not math.isfinite(value):
                raise MeasurementError(f"trim {trim}: span {value!r}")
            spans[trim] = math.inf if value is None else value
        return spans[trim]

    trim = 0
    for bit in reversed(range(bits)):
        trial = trim | (1 << bit)
        if span_of(trial) > target:
            trim = trial
    candidates = [trim] + ([trim + 1] if trim + 1 < (1 << bits) else [])
    best = min(candidates, key=lambda value: abs(span_of(value) - target))
    if not math.isfinite(spans[best]):
        raise MeasurementError("the high reference never strobes, even at the top trim")
    return best, spans[best], dict(spans)
