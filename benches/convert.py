#!/usr/bin/env python3
"""convert bench: five static pixels through the whole converter on transistors.

The main run starts locked, eight ring periods before the last state of a frame, with
the first pixel on the tracking path. Three short pre-runs set that state up: the time
digitizer alone finds the control voltage for 408 MHz, the phase detector and pump alone
find the reference timing at which a comparison leaves no net charge, and the main deck
itself, run up to its first divided edge, gives that edge's time. Every analog block is
on transistors, and the logic, prescaler, counters and acquisition are Icarus models
behind d_cosim.
"""
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.getcwd())
from yelsa.convert_post import figures as five_point_figures  # noqa: E402
from yelsa.bench import print_usage, run_bench  # noqa: E402
from yelsa.linearity import MeasurementError  # noqa: E402
from yelsa.loop_phase import phase_figures  # noqa: E402
from yelsa.ngspice import cosim_lines, run_watched  # noqa: E402
from yelsa.waveform import crossings, read_columns, widest_pulse  # noqa: E402

ROOT = os.getcwd()
RUN = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "convert"))
HEADER = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
VDD = float(os.environ.get("SIGNOFF_VDD", "1.2"))
VDDH = float(os.environ.get("SIGNOFF_VDDH", "3.3"))

# A pixel near the top is followed by one near the bottom, so the bench shows whether a
# bank that fires late moves the ring. The last is the lowest, so its conversion settles
# early in frame 5 and the run ends there.
PIXELS = [-0.4, 0.4, 0.0, 0.8, -0.8]
VCM = 1.1
T_REF = 1.0 / 3e6
T_RING = T_REF / 136
# the run starts in sequencer state 15 with the prescaler at 4, so the first whole frame
# starts about 12 ring periods in
LEAD_PERIODS = 12
# logic outputs in that preset state; the bridges give 0 V at the operating point, so
# these levels are set on the driven nets for it
PRESET = {"div": 0, "arm_a": 1, "arm_b": 0, "clr_a": 0, "clr_b": 0, "ramp_rst": 0,
          "cmp_reset": 0, "track_a": 0, "track_b": 1, "conn_a": 1, "conn_b": 0,
          "sel10": 0, "sel90": 0, "acq": 0, "trim0": 0, "trim1": 0, "trim2": 0,
          "trim3": 0, "trim4": 0, "trim5": 1,
          "ref_sync": 0, "ref_select": 1, "pfd_clear": 0, "start": 0}
# the ramp's levels at ring period 128, where the run starts (7.81 mV a period a side)
RAMP_128 = (0.5766 + 128 * 7.81e-3, 1.6234 - 128 * 7.81e-3)
REF_EDGE = 200e-12
# hv devices whose gate voltage is printed: gate net and the nets on its source and drain
# (a level shifter's output drivers, and the switches that level shifters drive)
HV_GATES = [
    ("xcore.xlta.na", ["vddh", "0", "xcore.tracka"]),
    ("xcore.tracka", ["vddh", "0", "xcore.tracka_b", "xcore.xth.otap", "xcore.xth.holdap", "xcore.xth.fbp"]),
    ("xcore.tracka_b", ["xcore.xth.otap", "xcore.xth.holdap", "xcore.xth.fbp"]),
    ("xcore.conna", ["xcore.xth.holdap", "xcore.thp"]),
    ("xcore.cmprst", ["xcore.thp", "vcm"]),
    ("xcore.sel10bh", ["vinp", "xcore.xth.xmux.pmidp"]),
    ("xcore.sel10h", ["vra", "xcore.xth.inp"]),
    ("xcore.xramp.rsth", ["xcore.rampp", "vrl"]),
    ("xcore.xramp.rstbh", ["xcore.rampn", "vrh"]),
]
# Whole-converter runs and the time digitizer's lock search share these options, so the
# search finds the frequency that the main run will see. Trapezoidal steps of at most 20 ps
# keep ring edges within 6 ps of gear with 10 ps steps after 80 periods, at a third less CPU.
MAIN_OPTIONS = ".option reltol=1e-3 method=trap"
MAIN_STEP = "tran 10p {stop} 0 20p"
ASSEMBLIES = ["th", "ramp_gen", "comp", "strobe", "tdc", "pfd", "pll", "yelsa"]
RTL = ["rtl/yelsa_pkg.sv", "rtl/yelsa_ctrl.sv", "rtl/yelsa_acq.sv",
       "rtl/yelsa_counter.sv", "rtl/yelsa_prescaler.sv", "benches/convert_digital.v"]

DIGITAL_IN = ["rst_n", "ph0", "ref", "up", "dn", "blank",
              "fa0", "fa1", "fa2", "fa3", "fb0", "fb1", "fb2", "fb3", "hold_a", "hold_b",
              "cclk_a0", "cclk_a1", "cclk_b0", "cclk_b1", "cclr_a", "cclr_b"]
# what each bridge input stands for in the logic: kit flip-flop pins, in farads from the
# typical Liberty (clock 2.8 fF, data 1.4 fF, reset 5.1 fF)
PIN_LOAD = {"ph0": 5 * 2.8e-15, "ref": 4 * 1.4e-15, "up": 1.4e-15, "dn": 1.4e-15,
            "cclk_a0": 2.8e-15, "cclk_a1": 2.8e-15, "cclk_b0": 2.8e-15, "cclk_b1": 2.8e-15,
            "cclr_a": 2 * 8 * 5.1e-15, "cclr_b": 2 * 8 * 5.1e-15,
            **{f"f{bank}{tap}": 1.4e-15 for bank in "ab" for tap in range(4)}}
DIGITAL_OUT = ["div", "arm_a", "arm_b", "clr_a", "clr_b", "ramp_rst", "cmp_reset",
               "track_a", "track_b", "conn_a", "conn_b", "sel10", "sel90", "acq",
               "trim0", "trim1", "trim2", "trim3", "trim4", "trim5",
               "ref_sync", "ref_select", "pfd_clear", "start"]
RING_IC = ".ic v(xcore.xtdc.t0p)=1.15 v(xcore.xtdc.t0n)=0.5 v(xcore.xtdc.t1p)=1.15 v(xcore.xtdc.t1n)=0.5"


def header():
    lines = [f"* convert at {os.environ.get('SIGNOFF_CORNER', 'typ')}"]
    if HEADER:
        lines.append(f".include {HEADER}")
        lines.append(f".include {NETLIST}")
    else:
        raise SystemExit("convert: SIGNOFF_HEADER is not set; run it through signoff")
    for name in ASSEMBLIES:
        lines.append(f".include {ROOT}/spice/{name}.sp")
    return lines


def supplies():
    return [
        f"Vddh vddh_src 0 {VDDH}",
        "Rddh vddh_src vddh 0.5",
        f"Vddl vddl_src 0 {VDD}",
        "Rddl vddl_src vddl 0.5",
        # bench reference current from its own instrument supply, with a real source's
        # output resistance
        "Visup isup 0 3.3",
        "Iref isup iref 10u",
        "Rirefp isup iref 10meg",
    ]


def digital():
    """The logic model behind its bridges; reset stays released, as the logic starts from
    its preset locked state."""
    return cosim_lines(DIGITAL_IN, DIGITAL_OUT, "digital.vvp", VDD, PIN_LOAD) + [
        f"Vrst rst_n 0 {VDD}",
        "Vblank blank 0 0",
    ]


def references():
    return [
        "Vra vra_src 0 0.7", "Rra vra_src vra 1k",
        "Vrb vrb_src 0 1.5", "Rrb vrb_src vrb 1k",
        "Vrl vrl_src 0 0.5766", "Rrl vrl_src vrl 50",
        "Vrh vrh_src 0 1.6234", "Rrh vrh_src vrh 50",
        f"Vcm vcm_src 0 {VCM}", "Rcm vcm_src vcm 1k",
    ]


def core_instance():
    return [
        "Xcore vinp vinn vra vrb vrl vrh vcm iref ref vctrl",
        "+ ref_sync ref_select pfd_clear start",
        "+ div acq up dn ramp_rst track_a track_b conn_a conn_b cmp_reset sel10 sel90",
        "+ trim0 trim1 trim2 trim3 trim4 trim5",
        "+ arm_a arm_b clr_a clr_b ph0 cclk_a0 cclk_a1 cclk_b0 cclk_b1 cclr_a cclr_b hold_a hold_b",
        "+ fa0 fa1 fa2 fa3 fb0 fb1 fb2 fb3 vddh vddl 0 yelsa",
    ]


def run_ngspice(name, lines):
    # the hold capacitors and comparator inputs float at DC; 1 TOhm to ground lets the
    # operating point converge and adds about 0.1 uV of droop a frame
    lines = lines[:1] + [".option rshunt=1e12"] + lines[1:]
    deck = os.path.join(RUN, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n.end\n")
    return run_watched(name, deck, os.path.join(RUN, f"{name}.log"), RUN)


def tdc_only(vctrl):
    """The time digitizer with its bias, the loop opened at a forced control voltage."""
    return [
        "Xbias iref ib1 ib2 ib3 ib4 ib5 vbn vddh vddl 0 bias",
        f"Vctrl vctrl 0 {vctrl}",
        "Vcmp cmp 0 0",
        "Xtdc vctrl cmp arm_a arm_b clr_a clr_b ph0 cclk_a0 cclk_a1 cclk_b0 cclk_b1 cclr_a cclr_b",
        "+ hold_a hold_b fa0 fa1 fa2 fa3 fb0 fb1 fb2 fb3 vbn vddl 0 tdc",
        ".ic v(xtdc.t0p)=1.15 v(xtdc.t0n)=0.5 v(xtdc.t1p)=1.15 v(xtdc.t1n)=0.5",
    ]


def ring_period(vctrl):
    lines = header() + [MAIN_OPTIONS] + supplies() + tdc_only(vctrl) + [
        "Varm_a arm_a 0 0", "Varm_b arm_b 0 0", "Vclr_a clr_a 0 0", "Vclr_b clr_b 0 0",
        ".control", "set num_threads=1", "save v(ph0)", MAIN_STEP.format(stop="70n"),
        f"wrdata {RUN}/ring_{vctrl:.4f}.txt v(ph0)", ".endc",
    ]
    run_ngspice(f"ring_{vctrl:.4f}", lines)
    rows = read_columns(f"{RUN}/ring_{vctrl:.4f}.txt", 1)
    rising, _ = crossings([row[0] for row in rows], [row[1] for row in rows], VDD / 2)
    # The latches' bias settles with about 8 ns after the operating point, and the ring's
    # period with it: 2451 ps from 10 to 28 ns, 2424.4 ps after 50 ns at typical.
    rising = [moment for moment in rising if moment > 45e-9]
    if len(rising) < 4:
        raise MeasurementError(f"ring does not oscillate at vctrl = {vctrl} V")
    return (rising[-1] - rising[0]) / (len(rising) - 1)


# 3e-5 of the period is 10 ps of phase a frame, which the locked loop need not pull in
PERIOD_TOLERANCE = 3e-5


def find_vctrl():
    """Secant search on the ring period, from 0.6 V and a step of the nominal tuning gain."""
    low = 0.6
    period_low = ring_period(low)
    high = low + (1 / T_RING - 1 / period_low) / 350e6
    period_high = ring_period(high)
    for _ in range(5):
        if abs(period_high - T_RING) < PERIOD_TOLERANCE * T_RING:
            return high, period_high
        if period_high == period_low:
            raise MeasurementError(f"ring period does not move between {low} and {high} V")
        guess = high + (T_RING - period_high) * (high - low) / (period_high - period_low)
        guess = min(max(guess, 0.15), VDD)
        low, period_low, high, period_high = high, period_high, guess, ring_period(guess)
    if abs(period_high - T_RING) < PERIOD_TOLERANCE * T_RING:
        return high, period_high
    raise MeasurementError(f"no control voltage gives 408 MHz; last {high:.4f} V gave {period_high * 1e12:.2f} ps")


def pump_charge(vctrl, lead):
    """One comparison with the phase detector and pump on transistors, the reference
    source's edge `lead` seconds after the divided one: the net charge it puts on the loop
    filter, the lead between the two nodes' crossings, and the reference node's delay
    behind its source."""
    divided = 2e-9
    tag = f"pump_{lead * 1e12:+.1f}"
    lines = header() + supplies() + [
        "Xbias iref ib1 ib2 ib3 ib4 ib5 vbn vddh vddl 0 bias",
        # the divided clock as the logic's bridge and output resistance drive it
        f"Vdiv divs 0 pwl(0 0 {divided - 30e-12} 0 {divided + 30e-12} {VDD})",
        "Rdiv divs div 500", "Cwdiv div 0 5f",
        f"Vref refs 0 pulse(0 {VDD} {divided + lead - REF_EDGE / 2} {REF_EDGE} {REF_EDGE} 1u 2u)",
        "Rref refs ref 50",
        f"Cpin_ref ref 0 {PIN_LOAD['ref']:.3g}",
        f"Cpin_up up 0 {PIN_LOAD['up']:.3g}", f"Cpin_dn dn 0 {PIN_LOAD['dn']:.3g}",
        "Vacq acq 0 0", "Vstart start 0 0", "Vclear clear 0 0", f"Vselect select 0 {VDD}",
        "Xsel ref_pfd 0 ref select vddl 0 sg13g2_mux2_1",
        "Xpfd ref_pfd div clear up upb dn dnb vddl 0 pfd",
        "Xcp up upb dn dnb acq start pout pc1 vbn vddl 0 cp",
        "Vsense pout vctrl 0", "Vsense1 pc1 c1 0",
        "Xlf vctrl c1 0 loop_filter", "Cwvctrl vctrl 0 20f",
        f".ic v(vctrl)={vctrl} v(c1)={vctrl} v(upb)={VDD} v(dnb)={VDD}",
        ".control", "set num_threads=1", "save i(Vsense) i(Vsense1) v(ref) v(div)",
        # 40 ns takes in the phase pump's tail, 0.07 fC at fast after 8 ns and 0.05 fC more
        # to the end of the reference period
        "tran 2p 40n 0 50p",
        "meas tran q0 integ i(Vsense) from=0 to=40n",
        "meas tran q1 integ i(Vsense1) from=0 to=40n",
        f"meas tran tdiv when v(div)={VDD / 2} rise=1",
        f"meas tran tref when v(ref)={VDD / 2} rise=1",
        "let charge = q0 + q1",
        "let node_lead = tref - tdiv",
        f"let ref_delay = tref - {divided + lead:.6e}",
        'echo "charge = $&charge"',
        'echo "node_lead = $&node_lead"',
        'echo "ref_delay = $&ref_delay"',
        ".endc",
    ]
    text = run_ngspice(tag, lines)
    found = dict(re.findall(r"^(charge|node_lead|ref_delay) = (\S+)$", text, re.M))
    if len(found) != 3:
        raise MeasurementError(f"{tag} printed {sorted(found)} of charge, node_lead and ref_delay")
    return float(found["charge"]), float(found["node_lead"]), float(found["ref_delay"])


def balanced_lead(vctrl):
    """Secant search for the reference lead at which a comparison leaves no net charge:
    the locked loop's static phase offset. Returns the lead between the detector's input
    crossings and the reference node's delay behind its source."""
    low, high = -0.3e-9, 0.3e-9
    charge_low, lead_low, _ = pump_charge(vctrl, low)
    charge_high, lead_high, delay = pump_charge(vctrl, high)
    # charge per second of lead over +-300 ps: the pump current that the phase loop sees
    gain = (charge_low - charge_high) / (high - low)
    print(f"pump_gain_ua = {gain * 1e6:.2f}")
    for _ in range(5):
        if charge_high == charge_low:
            raise MeasurementError("the pump's charge does not move with the reference lead")
        guess = high - charge_high * (high - low) / (charge_high - charge_low)
        low, charge_low, lead_low = high, charge_high, lead_high
        high = guess
        charge_high, lead_high, delay = pump_charge(vctrl, high)
        # 0.1 fC is 10 ps of the 10 uA pump
        if abs(charge_high) < 0.1e-15:
            return lead_high, delay
    raise MeasurementError(f"no reference lead balances the pump; last {high * 1e12:.1f} ps left "
                           f"{charge_high * 1e15:.2f} fC")


def main_deck(vctrl, ref_at, stop, control):
    """The whole converter from its locked state, the reference crossing its threshold at ref_at."""
    frame = LEAD_PERIODS * T_RING
    return header() + [MAIN_OPTIONS] + supplies() + references() + digital() + pixel_sources(frame) + [
        f"Vref refs 0 pulse(0 {VDD} {ref_at - REF_EDGE / 2} {REF_EDGE} {REF_EDGE} {T_REF / 2 - REF_EDGE} {T_REF})",
        "Rref refs ref 50",
    ] + core_instance() + [
        RING_IC,
        f".ic v(vctrl)={vctrl} v(xcore.xpll.c1)={vctrl}",
        # the ramp where ring period 128 leaves it, and the frame's held value on path a
        f".ic v(xcore.rampp)={RAMP_128[0]:.4f} v(xcore.rampn)={RAMP_128[1]:.4f}",
        f".ic v(xcore.xth.holdap)={VCM} v(xcore.xth.holdan)={VCM}",
        # a locked loop starts with the phase detector idle
        f".ic v(xcore.xpll.upb)={VDD} v(xcore.xpll.dnb)={VDD}",
    ] + [f".ic v({name})={level * VDD}" for name, level in PRESET.items()] + [
        ".control", "set num_threads=1",
    ] + control + [".endc"]


def pixel_sources(frame):
    """Differential pixel steps. Pixel 0 is tracked from the start; pixel k follows 3 ns
    after frame k starts, once pixel k - 1 has been sampled at ring period 133."""
    points_p, points_n = [f"0 {VCM + PIXELS[0] / 2}"], [f"0 {VCM - PIXELS[0] / 2}"]
    for index in range(1, len(PIXELS)):
        moment = frame + (index - 1) * T_REF + 3e-9
        points_p += [f"{moment} {VCM + PIXELS[index - 1] / 2}", f"{moment + 1e-9} {VCM + PIXELS[index] / 2}"]
        points_n += [f"{moment} {VCM - PIXELS[index - 1] / 2}", f"{moment + 1e-9} {VCM - PIXELS[index] / 2}"]
    return [
        f"Vpixp pixp 0 pwl({' '.join(points_p)})", "Rpixp pixp vinp 500",
        f"Vpixn pixn 0 pwl({' '.join(points_n)})", "Rpixn pixn vinn 500",
    ]


def first_divided_edge(vctrl):
    """Time of the main deck's first divided edge, with the reference held off."""
    stop = (LEAD_PERIODS + 4) * T_RING
    run_ngspice("edge", main_deck(vctrl, 1e-6, stop, [
        "save v(div)", MAIN_STEP.format(stop=stop), f"wrdata {RUN}/edge.txt v(div)"]))
    rows = read_columns(f"{RUN}/edge.txt", 1)
    rising, _ = crossings([row[0] for row in rows], [row[1] for row in rows], VDD / 2)
    if len(rising) != 1:
        raise MeasurementError(f"{len(rising)} divided edges in the edge pre-run, one expected")
    return rising[0]


def main_run(vctrl, first_edge, ref_at):
    # five conversions in frames 1 to 5, the last read early at state 4 of frame 5
    stop = first_edge + 4 * T_REF + 34 * T_RING
    power_from, power_to = first_edge, first_edge + 4 * T_REF
    return run_ngspice("main", main_deck(vctrl, ref_at, stop, [
        "save v(up) v(dn) v(ref) v(div) i(Vddh) i(Vddl) "
        + " ".join(sorted({f"v({net})" for gate, others in HV_GATES for net in [gate] + others if net != "0"})),
        MAIN_STEP.format(stop=stop),
        f"meas tran ih avg i(Vddh) from={power_from} to={power_to}",
        f"meas tran il avg i(Vddl) from={power_from} to={power_to}",
        "let hv_gate_v = 0",
    ] + [line for gate, others in HV_GATES for other in others for line in (
        f"let across = vecmax(abs(v({gate}) - {'0' if other == '0' else f'v({other})'}))",
        "if across > hv_gate_v", "let hv_gate_v = across", "end")] + [
        f"let power_mw = -1000 * (ih * {VDDH} + il * {VDD})",
        'echo "power_mw = $&power_mw"',
        'echo "hv_gate_v = $&hv_gate_v"',
        f"wrdata {RUN}/pfd.txt v(up) v(dn) v(ref) v(div)",
    ]))


def main():
    os.makedirs(RUN, exist_ok=True)
    started = time.time()
    subprocess.run(["iverilog", "-g2012", "-o", os.path.join(RUN, "digital.vvp")] + RTL, check=True)

    vctrl, period = find_vctrl()
    lead, ref_delay = balanced_lead(vctrl)
    first_edge = first_divided_edge(vctrl)
    log = main_run(vctrl, first_edge, first_edge + lead - ref_delay)

    report = "".join(f"pixel {index}: {volts} V\n" for index, volts in enumerate(PIXELS)) + log
    deck = open(NETLIST).read() + "".join(open(f"{ROOT}/spice/{name}.sp").read() for name in ASSEMBLIES)
    deck += "\n" + "\n".join(core_instance()) + "\n"
    result = five_point_figures(report, deck)

    rows = read_columns(f"{RUN}/pfd.txt", 4)
    times = [row[0] for row in rows]
    start = first_edge - 2e-9
    pulse = max(widest_pulse(times, [row[1] for row in rows], VDD / 2, start),
                widest_pulse(times, [row[2] for row in rows], VDD / 2, start))
    reference, _ = crossings(times, [row[3] for row in rows], VDD / 2)
    divided, _ = crossings(times, [row[4] for row in rows], VDD / 2)
    phases, step, error = phase_figures(reference, divided, start, 20e-9, -lead)

    for line in log.splitlines():
        if line.startswith("conversion of pixel") or line.startswith("early read of pixel"):
            print(line)
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"ring_period_ps = {period * 1e12:.2f}")
    print(f"first_edge_ns = {first_edge * 1e9:.3f}")
    print(f"balanced_lead_ps = {lead * 1e12:.1f}")
    print("phases_ps: " + " ".join(f"{phase * 1e12:.1f}" for phase in phases))
    print(f"phase_step_ps = {step * 1e12:.1f}")
    print(f"phase_error_ps = {error * 1e12:.1f}")
    print(f"pfd_pulse_ps = {pulse * 1e12:.1f}")
    print(f"inl5_lsb = {result['inl5_lsb']:.3f}")
    print(f"monotonic = {result['monotonic']}")
    print(f"transistors = {result['transistors']}")
    for line in log.splitlines():
        if line.startswith("power_mw =") or line.startswith("hv_gate_v ="):
            print(line)
    print("power_mw covers the analog blocks, the time digitizer and the loop; the counters, "
          "prescaler and logic run as digital models and are not in it")
    print_usage(started)
    return 0


if __name__ == "__main__":
    run_bench("convert", main)
