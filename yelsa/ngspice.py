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


PAUSE = "tran simulation interrupted"


def run_watched(name, deck, log, cwd, poll=1.0, program="ngspice", pauses=False):
    """Run one deck and return its log.

    With pauses, a deck may stop its transient with 'stop when' and resume it; each such pause
    prints one line that would otherwise read as a failure, and only those lines are let through.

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
    if pauses:
        paused = lowered.count("pause requested")
        if lowered.count(PAUSE) > paused:
            raise MeasurementError(f"ngspice failed in {name}; see {log}")
        lowered = "\n".join(line for line in lowered.splitlines() if line.strip() != PAUSE)
    if process.returncode != 0 or "simulation interrupted" in lowered or "timestep too small" in lowered:
        raise MeasurementError(f"ngspice failed in {name}; see {log}")
    return text


def cosim_lines(inputs, outputs, vvp, vdd, pin_load, delay=1e-12):
    """Bridges around an Icarus model behind d_cosim: each output drives its net through a
    gate's 500 Ohm and 5 fF of wire, and each input carries the pins it stands for.

    The model's file is named relative to the run folder, because ngspice lowercases the
    deck and a path with capitals would no longer open."""
    if not inputs or not outputs:
        raise MeasurementError("a co-simulated model needs inputs and outputs")
    unknown = sorted(set(pin_load) - set(inputs))
    if unknown:
        raise MeasurementError(f"pin loads on nets that are not model inputs: {', '.join(unknown)}")
    half = vdd / 2
    ins = " ".join(f"d_{name}" for name in inputs)
    outs = " ".join(f"d_{name}" for name in outputs)
    lines = [
        f"aadc [{' '.join(inputs)}] [{ins}] a2d",
        f".model a2d adc_bridge in_low={half} in_high={half} rise_delay=1e-12 fall_delay=1e-12",
        f"adig [{ins}] [{outs}] logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={delay}',
        f"adac [{outs}] [{' '.join('o_' + name for name in outputs)}] d2a",
        f".model d2a dac_bridge out_low=0 out_high={vdd} t_rise=60p t_fall=60p",
    ]
    for name in outputs:
        lines += [f"Rdrv_{name} o_{name} {name} 500", f"Cw_{name} {name} 0 5f"]
    for name, farads in pin_load.items():
        lines.append(f"Cpin_{name} {name} 0 {farads:.3g}")
    return lines
