"""Binary ngspice rawfiles, and snapshots of every circuit node taken from them."""
import re
from array import array
from bisect import bisect_right

from yelsa.linearity import MeasurementError


def read_raw(path):
    """Names and columns of a real binary ngspice rawfile, which is then removed."""
    data = path.read_bytes()
    path.unlink()
    head, _, body = data.partition(b"Binary:\n")
    text = head.decode(errors="replace")
    count = re.search(r"No\. Variables:\s*(\d+)", text)
    points = re.search(r"No\. Points:\s*(\d+)", text)
    if not count or not points or "Variables:\n" not in text:
        raise MeasurementError(f"{path} is not a binary ngspice rawfile")
    count, points = int(count.group(1)), int(points.group(1))
    listing = text.split("Variables:\n", 1)[1].splitlines()[:count]
    names = [row.split()[1] for row in listing]
    values = array("d")
    values.frombytes(body[:8 * count * points])
    if len(values) != count * points or len(names) != count:
        raise MeasurementError(f"{path} is cut short")
    return names, [values[k::count] for k in range(count)]


def snapshot(names, columns, when, tolerance):
    """The last stored point at or before a time: its time, and .ic lines holding every circuit node there.

    A snapshot holds the nodes at a point the run computed: points interpolated onto a grid put
    ring taps outside the rails."""
    times = columns[0]
    index = bisect_right(times, when + 1e-15) - 1
    if index < 0 or when - times[index] > tolerance:
        raise MeasurementError(f"no stored point within {tolerance:.0e} s before {when:.4e} s for a snapshot")
    lines = []
    for name, column in zip(names[1:], columns[1:]):
        node = name[2:-1] if name.startswith("v(") else name
        if "#" in node or "(" in node or node.endswith("_src"):
            continue
        lines.append(f".ic v({node})={column[index]:.6g}")
    return times[index], "\n".join(lines)
