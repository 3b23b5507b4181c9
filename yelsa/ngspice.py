"""ngspice in batch mode, stopped at once on a failed operating point or a co-simulator that did not start."""
import re
import subprocess
import time

from yelsa.linearity import MeasurementError

COSIM_FAILURE = re.compile(r"mismatched XSPICE/co-simulator[^\n]*|[^\n]*(?:Unable to open|"
                           r"can't open|cannot open|No such file)[^\n]*", re.I)
FALLBACK = "Transient op started"


def stop_reason(text):
    """Why a run must stop, from its log so far, or None."""
    if FALLBACK in text:
        return "operating point did not converge (gmin and source stepping failed)"
    match = COSIM_FAILURE.search(text)
    if match:
        return f"co-simulator failed: {match.group(0).strip()}"
    return None


def run_watched(name, deck, log, cwd, poll=1.0, program="ngspice"):
    """Run one deck and return its log.

    ngspice falls back to a transient operating point when gmin and source stepping fail,
    which with the ring running simulates microseconds at picosecond steps, and a
    co-simulator that cannot open its file or comes up with other ports leaves ngspice
    waiting for ever. Both stop the run."""
    with open(log, "w") as handle:
        process = subprocess.Popen([program, "-b", deck], cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
        while process.poll() is None:
            time.sleep(poll)
            why = stop_reason(open(log, errors="replace").read())
            if why:
                process.kill()
                process.wait()
                raise MeasurementError(f"{name}: {why}; see {log}")
    text = open(log, errors="replace").read()
    why = stop_reason(text)
    if why:
        raise MeasurementError(f"{name}: {why}; see {log}")
    lowered = text.lower()
    if process.returncode != 0 or "simulation interrupted" in lowered or "timestep too small" in lowered:
        raise MeasurementError(f"ngspice failed in {name}; see {log}")
    return text
