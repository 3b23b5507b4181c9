#!/usr/bin/env python3
"""offsets: code offset between the parities, from the track-and-hold paths and the strobe banks."""
import os
import subprocess
import sys
import time

sys.path.insert(0, os.getcwd())
from yelsa.bench import print_usage, run_bench  # noqa: E402
from yelsa.figures import read_figures, require  # noqa: E402
from yelsa.linearity import MeasurementError  # noqa: E402
from yelsa.ngspice import run_watched, stop_reason  # noqa: E402
from yelsa.offsets import (bank_figures, level_shift, path_figures, ring_period,  # noqa: E402
                           strobe_delays, zero_crossings)
from yelsa.waveform import read_columns  # noqa: E402

ROOT = os.getcwd()
RUN = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "offsets"))
HEADER = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
VDD = float(os.environ.get("SIGNOFF_VDD", "1.2"))
VDDH = float(os.environ.get("SIGNOFF_VDDH", "3.3"))

RING = 2.451e-9
EDGE = 200e-12


# Track-and-hold paths

# Each path tracks for a frame's 133 ring periods and samples while the other holds and is
# connected, as in the frame. The sample edge disconnects the other path, the comparator inputs
# are reset for the three reset periods, and then the sampled path connects while the other
# starts tracking from where the open OTA has run to. Both paths track at the operating point, so
# each is first sampled once, and only the next two samples, b's and then a's, are read.
TRACK = 133 * RING
B_FIRST = 2e-9
A_FIRST = B_FIRST + 3 * RING + 10e-9
B_SAMPLE = A_FIRST + 3 * RING + TRACK
A_SAMPLE = B_SAMPLE + 3 * RING + TRACK
SAMPLES = [(B_FIRST, "b"), (A_FIRST, "a"), (B_SAMPLE, "b"), (A_SAMPLE, "a")]
HOLD_READ = 15e-9
READ_SPAN = 2e-9
HOLD_STOP = A_SAMPLE + 3 * RING + HOLD_READ + 0.5e-9

# (case, pixel p, pixel n, 10% reference selected)
# The 10% reference is 0.2 V from -full scale and 1.8 V from +full scale, so a difference between
# the paths that grows with the input is left mostly at +full scale once the offset is removed.
HOLD_CASES = [("ref10", 1.1, 1.1, True), ("high", 1.6, 0.6, False)]


def pwl(start, changes, high):
    """PWL text of a control that starts at a level (0 or 1) and toggles at each time."""
    level = start
    points = [(0.0, level)]
    for moment in changes:
        points += [(moment, level), (moment + EDGE, 1 - level)]
        level = 1 - level
    return "PWL(" + " ".join(f"{moment:.6e} {value * high:.4g}" for moment, value in points) + ")"


def hold_controls(samples=SAMPLES):
    """Toggle times of each path's switches, closed = 1, and of the comparator input reset."""
    levels = {"tracka": 1, "trackb": 1, "conna": 0, "connb": 0, "reset": 1}
    events = {name: (level, []) for name, level in levels.items()}

    def move(name, moment, level):
        if levels[name] != level:
            events[name][1].append(moment)
            levels[name] = level

    for moment, path in samples:
        other = "b" if path == "a" else "a"
        move("track" + path, moment, 0)
        move("conn" + other, moment, 0)
        move("reset", moment + EDGE, 1)
        # the prescaler ends the comparator-input reset a ring period before the connect
        move("reset", moment + 2 * RING, 0)
        move("conn" + path, moment + 3 * RING, 1)
        move("track" + other, moment + 3 * RING, 1)
    return events


HOLD_DECK = """offsets hold
.include {header}
.include {netlist}
.include {root}/spice/th.sp
.include {root}/spice/comp.sp
* 1 TOhm on every node, as in the th bench, for the held nodes' operating point
.option rshunt=1e12

Vsupply vsupply 0 {vddh}
Rsupply vsupply vddh 1
Vlv vlv 0 {vdd}

* reference current through a real source's output resistance
Visup isup 0 3.3
Iref isup iref 10u
Rirefp isup iref 10meg
Xbias iref ibp ibn ib_spare ib_pre ib_hyst vbn vddh vlv 0 bias
Vspare ib_spare vddh 0

* pixel and references through their sources' resistance
Vpixp pixp 0 1.1
Vpixn pixn 0 1.1
Rpixp pixp vinp 500
Rpixn pixn vinn 500
Vra vrasrc 0 0.7
Vrb vrbsrc 0 1.5
Rra vrasrc vra 500
Rrb vrbsrc vrb 500
Vsel10 sel10src 0 0
Vsel10b sel10bsrc 0 {vddh}
Rsel10 sel10src sel10 1k
Rsel10b sel10bsrc sel10b 1k
Vsel90 sel90src 0 0
Vsel90b sel90bsrc 0 {vddh}
Rsel90 sel90src sel90 1k
Rsel90b sel90bsrc sel90b 1k

* level shifter output stage
.subckt bench_inverter in out vh
Xn out in 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xp out in vh vh sg13_hv_pmos w=4u l=0.4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
.ends bench_inverter

* frame controls, each source the complement of what its inverter gives
{controls}

* comparator input reset from 1.2 V logic through the level shifter
Vrst_in rst_in 0 {reset}
Xlrst rst_in cmprst cmprst_b vddh vlv 0 lvl_up
Vvcm vcmsrc 0 1.1
Rvcm vcmsrc vcm 1k

Xth vinp vinn vra vrb outp outn sel10 sel10b sel90 sel90b
+ tracka tracka_b conna trackb trackb_b connb cmprst vcm ibp ibn vddh 0 th

* the comparator behind the hold nodes, its ramp at the start levels, with its strobe load
Vrampp rampp_src 0 0.5766
Vrampn rampn_src 0 1.6234
Rrampp rampp_src rampp 1k
Rrampn rampn_src rampn 1k
Cwrampp rampp 0 20f
Cwrampn rampn 0 20f
Xcomp rampp rampn outp outn cmp cmpb ib_pre ib_hyst vddh vlv 0 comp
Cwoutp outp 0 20f
Cwoutn outn 0 20f
Cwcmp cmp 0 20f
Xstrobe_load cmp_load cmp vlv vlv 0 sg13g2_nand2_1

.control
set num_threads=1
save v(outp) v(outn)
{runs}
.endc
.end
"""


def hold_deck():
    switches = hold_controls()
    reset = switches.pop("reset")
    lines = []
    for name, (start, changes) in switches.items():
        complement = name + "_b"
        lines += [f"V{name}_in {name}_in 0 {pwl(1 - start, changes, VDDH)}",
                  f"X{name}_inv {name}_in {name} vddh bench_inverter"]
        if name.startswith("track"):
            lines += [f"V{complement}_in {complement}_in 0 {pwl(start, changes, VDDH)}",
                      f"X{complement}_inv {complement}_in {complement} vddh bench_inverter"]
    runs = []
    for case, pixel_p, pixel_n, reference in HOLD_CASES:
        select = VDDH if reference else 0
        runs += [f"alter vpixp dc={pixel_p}", f"alter vpixn dc={pixel_n}",
                 f"alter vsel10 dc={select}", f"alter vsel10b dc={VDDH - select}",
                 f"tran 50p {HOLD_STOP:.6e} 0 1n", "let held = v(outp) - v(outn)"]
        for path, connect in (("a", A_SAMPLE + 3 * RING), ("b", B_SAMPLE + 3 * RING)):
            read = connect + HOLD_READ
            for name, end in ((f"held_{case}_{path}", read), (f"early_{case}_{path}", read - 2 * READ_SPAN)):
                runs += [f"meas tran {name} avg held from={end - READ_SPAN:.6e} to={end:.6e}",
                         f'echo "{name} = $&{name}"']
        runs.append("destroy all")
    return HOLD_DECK.format(header=HEADER, netlist=NETLIST, root=ROOT, vdd=VDD, vddh=VDDH,
                            controls="\n".join(lines), reset=pwl(*reset, VDD), runs="\n".join(runs))


# Strobe banks

# Control voltage near each corner's lock point, as the finebins search starts; the offsets are
# taken in LSB of the ring's own period, so the few per cent that mismatch moves it do not matter.
def lock_estimate(vdd):
    return 0.68 + 1.2 * (1.2 - vdd)


# strobe cycles every 3 ns: both banks cleared, armed, then strobed by the same comparator edge
CYCLE = 3e-9
SETTLE = 4e-9
STROBES = 2
RING_STOP = SETTLE + STROBES * CYCLE
TAPS = [f"t{k}{side}" for k in range(4) for side in "pn"]
KICK = "v(xtdc.t0p)=1.19 v(xtdc.t0n)=0.91 v(xtdc.t1p)=1.15 v(xtdc.t1n)=0.95 " \
       "v(xtdc.t2p)=1.05 v(xtdc.t2n)=1.05 v(xtdc.t3p)=0.95 v(xtdc.t3n)=1.15"

BANK_DECK = """offsets {name}
.include {header}
.include {netlist}
.include {root}/spice/tdc.sp
.include {root}/spice/strobe.sp

Vdd vdd_src 0 {vdd}
Rdd vdd_src vddl 0.5
Vddh vddh_src 0 {vddh}
Rddh vddh_src vddh 0.5

* bias block from its 10 uA reference; the hv sinks are left open
Visup isup 0 3.3
Iref isup iref 10u
Rirefp isup iref 10meg
Xbias iref ib1 ib2 ib_ramp ib_pre ib_hyst vbn vddh vddl 0 bias

* control voltage through 100 Ohm, with C2 for the node's impedance at the ring frequency
Vctrl vc_src 0 {vctrl}
Rctrl vc_src vctrl 100
Cctrl vctrl 0 1.8p

* both banks armed together, so one comparator edge strobes both
Vclr clr_src 0 PULSE(0 {vdd} {clear} 100p 100p 300p 3n)
Rclr clr_src clr 200
Varm arm_src 0 PULSE(0 {vdd} {arm} 100p 100p 2.3n 3n)
Rarm arm_src arm 200
Vcmp cmp_src 0 PULSE(0 {vdd} {strobe} 100p 100p 1.8n 3n)
Rcmp cmp_src cmp 200

Xtdc vctrl cmp arm arm clr clr ph0 ca0 ca1 cb0 cb1 cra crb ha hb
+ fa0 fa1 fa2 fa3 fb0 fb1 fb2 fb3 vbn vddl 0 tdc

* the logic's data pins on the fine bits (1.4 fF each in the typical Liberty)
Cpfa0 fa0 0 1.4f
Cpfa1 fa1 0 1.4f
Cpfa2 fa2 0 1.4f
Cpfa3 fa3 0 1.4f
Cpfb0 fb0 0 1.4f
Cpfb1 fb1 0 1.4f
Cpfb2 fb2 0 1.4f
Cpfb3 fb3 0 1.4f

* counter and prescaler clock inputs, and the prescaler's clock wire
Xlc0 nc0 ca0 vddl 0 sg13g2_inv_1
Xlc1 nc1 ca1 vddl 0 sg13g2_inv_1
Xlc2 nc2 cb0 vddl 0 sg13g2_inv_1
Xlc3 nc3 cb1 vddl 0 sg13g2_inv_1
Xlp0 np0 ph0 vddl 0 sg13g2_inv_1
Xlp1 np1 ph0 vddl 0 sg13g2_inv_1
Xlp2 np2 ph0 vddl 0 sg13g2_inv_1
Xlp3 np3 ph0 vddl 0 sg13g2_inv_1
Xlp4 np4 ph0 vddl 0 sg13g2_inv_1
Cwpre ph0 0 10f

* tap drivers, open while the ring runs
{drivers}

{body}
.end
"""


def tap_drivers(levels, resistance):
    lines = []
    for tap, level in zip(TAPS, levels):
        lines += [f"Vf{tap} f{tap} 0 {level:.6f}", f"Rf{tap} f{tap} xtdc.{tap} {resistance}"]
    return "\n".join(lines)


def ring_deck(vctrl):
    waves = " ".join(f"v(xtdc.{tap})" for tap in TAPS) + " v(cmp) v(xtdc.lclk_a) v(xtdc.lclk_b)"
    body = "\n".join([
        ".option reltol=1e-3",
        f".ic {KICK}",
        ".control",
        "set num_threads=1",
        f"save {waves}",
        f"tran 10p {RING_STOP:.6e} 0 10p",
        f"wrdata {RUN}/ring.txt {waves}",
        ".endc",
    ])
    return BANK_DECK.format(name="ring", header=HEADER, netlist=NETLIST, root=ROOT, vdd=VDD, vddh=VDDH,
                            vctrl=f"{vctrl:.4f}", clear="3n", arm="3.5n", strobe="4n",
                            drivers=tap_drivers([1.0] * 8, "1e12"), body=body)


# Decision offsets: the taps are held through 1 mOhm at their crossing common mode, both banks are
# strobed every 3 ns and read 1.9 ns after the strobe, and each latch's offset is bisected from
# +-40 mV to 2.5 mV, bank a and bank b in turn because they share the taps. This is the finebins
# search with the ring stopped, cut to twelve probes at reltol 1e-3: 2.5 mV is about 2.5 ps of
# tap edge, and a decision offset moves the two edges of its tap in opposite directions, so it
# hardly enters the code offset between the banks.
STATIC_CONTROL = """
* 1 TOhm on every node, as in the hold deck: with the 3u x 0.2u regeneration pair, fast sample 1
* stopped at 0.3 ns on a timestep too small at vddl
.option reltol=1e-3 rshunt=1e12
.control
set num_threads=1
save {saves}
let cm = vector(4)
{cm_lines}
let low = vector(8)*0 - 0.04
let high = vector(8)*0 + 0.04
let drive = vector(4)*0 + 0.04
let decided = vector(8)
stop when time > 2.9n
tran 10p 60n 0 200p
let tprobe = 2.9n
let probe = 0
while probe < 12
  let last = length(time) - 1
{decide_lines}
  let bisected = 4*(probe - 1 - 2*floor((probe - 1)/2))
  let j = 0
  while j < 8
    let jb = 4*floor(j/4)
    if abs(decided[j]) < {half}
      if probe < 2 or jb = bisected
        let dj = decided[j]
        echo "latch $&j undecided 1.9 ns after the strobe in probe $&probe ($&dj V)"
        quit 1
      end
    end
    let j = j + 1
  end
  if probe = 0
    if vecmin(decided) < 0
      echo "a latch reads low at +40 mV"
      quit 1
    end
  end
  if probe = 1
    if vecmax(decided) > 0
      echo "a latch reads high at -40 mV"
      quit 1
    end
  end
  if probe > 1
    let j = 0
    while j < 8
      let kk = j - 4*floor(j/4)
      if drive[kk] > low[j] and drive[kk] < high[j] and abs(decided[j]) > {half}
        if decided[j] > 0
          let high[j] = drive[kk]
        else
          let low[j] = drive[kk]
        end
      end
      let j = j + 1
    end
  end
  let bank = 4*(probe - 2*floor(probe/2))
  let k = 0
  while k < 4
    let drive[k] = (low[k+bank] + high[k+bank])/2
    let k = k + 1
  end
  if probe = 0
    let drive = vector(4)*0 - 0.04
  end
{drive_lines}
  let tprobe = tprobe + 3n
  delete all
  stop when time > $&tprobe
  resume
  let probe = probe + 1
end
if vecmax(high - low) > 0.003
  echo "a latch offset bracket is still wider than 3 mV"
  quit 1
end
let offset = (low + high)/2
{print_lines}
.endc
"""


def static_deck(common):
    levels = []
    for k in range(4):
        levels += [common[k] + 0.02, common[k] - 0.02]
    outputs = [(f"fa{k}", f"xtdc.qa{k}n") for k in range(4)] + [(f"fb{k}", f"xtdc.qb{k}n") for k in range(4)]
    decide = []
    for j, (positive, negative) in enumerate(outputs):
        decide += [f"  let q = v({positive}) - v({negative})", f"  let decided[{j}] = q[last]"]
    drive = []
    for k in range(4):
        drive += [f"  let vp = cm[{k}] + drive[{k}]/2", f"  let vn = cm[{k}] - drive[{k}]/2",
                  f"  alter vft{k}p dc = $&vp", f"  alter vft{k}n dc = $&vn"]
    body = STATIC_CONTROL.format(
        saves=" ".join(f"v({positive}) v({negative})" for positive, negative in outputs),
        cm_lines="\n".join(f"let cm[{k}] = {common[k]:.6f}" for k in range(4)),
        decide_lines="\n".join(decide), drive_lines="\n".join(drive), half=VDD / 2,
        print_lines="\n".join(f"let offset{j} = offset[{j}]\necho \"offset{j} = $&offset{j}\"" for j in range(8)))
    return BANK_DECK.format(name="static", header=HEADER, netlist=NETLIST, root=ROOT, vdd=VDD, vddh=VDDH,
                            vctrl=f"{lock_estimate(VDD):.4f}", clear="0", arm="0.5n", strobe="1.0n",
                            drivers=tap_drivers(levels, "1e-3"), body=body)


# Runs

def write_deck(name, text):
    deck = os.path.join(RUN, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    return deck


def run_deck(name, text):
    return run_watched(name, write_deck(name, text), os.path.join(RUN, f"{name}.log"), RUN, poll=0.5)


def run_search(name, text):
    """A deck that steps its search by stop and resume, so every step logs an interrupted simulation.

    It still fails on a non-zero exit (its own checks quit 1), a transient operating point or a
    step that ngspice could not take."""
    deck = write_deck(name, text)
    log = os.path.join(RUN, f"{name}.log")
    with open(log, "w") as handle:
        process = subprocess.run(["ngspice", "-b", deck], cwd=RUN, stdout=handle, stderr=subprocess.STDOUT)
    output = open(log, errors="replace").read()
    why = stop_reason(output)
    if why:
        raise MeasurementError(f"{name}: {why}; see {log}")
    if process.returncode != 0 or "timestep too small" in output.lower():
        raise MeasurementError(f"ngspice failed in {name}; see {log}")
    return output


def measure_paths():
    figures = read_figures(run_deck("hold", hold_deck()))
    held, drift = {}, 0.0
    for case, *_ in HOLD_CASES:
        for path in "ab":
            held[(case, path)] = require(figures, f"held_{case}_{path}")
            drift = max(drift, abs(held[(case, path)] - require(figures, f"early_{case}_{path}")))
    result = path_figures(held)
    result["hold_drift_lsb"] = drift / result["path_gain"] * 1024 / 2
    for (case, path), value in sorted(held.items()):
        print(f"held {case} path {path}: {value * 1e3:.4f} mV")
    return result


def measure_banks():
    vctrl = lock_estimate(VDD)
    run_deck("ring", ring_deck(vctrl))
    rows = read_columns(os.path.join(RUN, "ring.txt"), len(TAPS) + 3)
    times = [row[0] for row in rows]
    column = lambda index: [row[1 + index] for row in rows]  # noqa: E731
    differences = [[p - n for p, n in zip(column(2 * k), column(2 * k + 1))] for k in range(4)]
    zeros = [zero_crossings(times, values, SETTLE, RING_STOP) for values in differences]
    period = ring_period([rising for rising, _ in zeros])

    # tap common mode at its crossings, where the latches decide
    common = []
    for k in range(4):
        moments = zeros[k][0] + zeros[k][1]
        positive = column(2 * k)
        common.append(sum(_at(times, positive, moment) for moment in moments) / len(moments))

    half = VDD / 2
    delay_a = strobe_delays(times, column(8), column(9), half, SETTLE)
    delay_b = strobe_delays(times, column(8), column(10), half, SETTLE)

    offsets = read_figures(run_search("static", static_deck(common)))
    shift_a, shift_b = {}, {}
    for k in range(4):
        for rising in (True, False):
            key = (k, "rise" if rising else "fall")
            moments = zeros[k][0] if rising else zeros[k][1]
            shift_a[key] = level_shift(times, differences[k], moments, require(offsets, f"offset{k}"), rising)
            shift_b[key] = level_shift(times, differences[k], moments, require(offsets, f"offset{k + 4}"), rising)
    result = bank_figures(shift_a, shift_b, sum(delay_a) / len(delay_a), sum(delay_b) / len(delay_b), period)
    result["ring_mhz"] = 1e-6 / period
    result["vctrl_v"] = vctrl
    result["skew_spread_ps"] = (max(a - b for a, b in zip(delay_a, delay_b))
                                - min(a - b for a, b in zip(delay_a, delay_b))) * 1e12
    result["latch_offset_max_mv"] = max(abs(require(offsets, f"offset{j}")) for j in range(8)) * 1e3
    return result


def _at(times, values, moment):
    for index in range(1, len(times)):
        if times[index] >= moment:
            share = (moment - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise MeasurementError(f"no sample at {moment:.4e} s")


def main():
    if not HEADER or not NETLIST:
        raise SystemExit("offsets: run it through signoff, which sets SIGNOFF_HEADER and SIGNOFF_NETLIST")
    os.makedirs(RUN, exist_ok=True)
    started = time.time()

    paths = measure_paths()
    banks = measure_banks()
    parity = paths["path_offset_lsb"] + banks["bank_offset_lsb"]
    for name, value in list(paths.items()) + list(banks.items()):
        print(f"{name} = {value:.6g}")
    print(f"parity_offset_lsb = {parity:.6g}")
    print(f"parity_mismatch_lsb = {abs(parity):.6g}")
    print_usage(started)
    return 0


if __name__ == "__main__":
    run_bench("offsets", main)
