"""Five-point figures of the convert bench, from its run log."""
import os
import re
import sys

from yelsa.linearity import MeasurementError, inl_from_fit, is_monotonic
from yelsa.netlist import count_transistors

PIXEL = re.compile(r"^\s*pixel (\d+): (-?[0-9.eE+-]+) V\s*$")
CONVERSION = re.compile(r"^\s*conversion of pixel (-?\d+): code (\d+)\b")
EARLY = re.compile(r"^\s*early read of pixel (-?\d+): code (\d+)\b")


def read_conversions(text):
    """Pixel voltages and their codes, in pixel order.

    A code comes from the logic's read-out, or, for a pixel the run ends before reading
    out, from the early read of its bank once the conversion has settled. A pixel with
    both must read the same in both."""
    pixels, codes, early = {}, {}, {}
    for line in text.splitlines():
        if match := PIXEL.match(line):
            pixels[int(match.group(1))] = float(match.group(2))
            continue
        for pattern, found in ((CONVERSION, codes), (EARLY, early)):
            if match := pattern.match(line):
                index = int(match.group(1))
                if index < 0:
                    break
                if index in found:
                    raise MeasurementError(f"pixel {index} was read twice")
                found[index] = int(match.group(2))
    if not pixels:
        raise MeasurementError("the log names no pixel")
    for index in sorted(set(codes) & set(early)):
        if codes[index] != early[index]:
            raise MeasurementError(f"pixel {index}: early read {early[index]}, read-out {codes[index]}")
    codes = {index: codes.get(index, early.get(index)) for index in pixels if index in codes or index in early}
    missing = sorted(set(pixels) - set(codes))
    if missing:
        raise MeasurementError(f"no code for pixel {missing}")
    order = sorted(pixels)
    return [pixels[index] for index in order], [codes[index] for index in order]


def figures(log_text, deck_text):
    volts, codes = read_conversions(log_text)
    return {
        "inl5_lsb": abs(inl_from_fit(volts, codes)),
        "monotonic": 1 if is_monotonic(volts, codes) else 0,
        "transistors": count_transistors(deck_text),
    }


def main(folder=None):
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    with open(os.path.join(folder, "run.log"), errors="replace") as handle:
        log_text = handle.read()
    deck_text = ""
    for name in ("cells.spice", "run.sp"):
        with open(os.path.join(folder, name)) as handle:
            deck_text += handle.read() + "\n"
    try:
        result = figures(log_text, deck_text)
    except MeasurementError as error:
        print(f"convert_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
