# Frequency acquisition and lock

The loop finds its frequency before the phase loop takes over. The acquisition logic
(rtl/yelsa_acq.sv, kit cells in spice/acq.sp) runs on ring phase 0 and synchronises the
reference to it. On every second synchronised edge it restarts the prescaler and the
divide-by-17 with the phase detector held clear, so the detector's pulse at the next
synchronised edge is the difference between 136 ring periods and one reference period, in
whole ring periods and with its sign. While acq is high the acquisition pump puts that pulse
on C1, starting one ring period into it, so a pulse of two periods moves C1 by one period's
worth. After two measurements in a row within one ring period the dividers restart once more,
the detector moves to the raw reference, and the lock detector ignores the next three
comparisons. A pulse that later spans three ring edges (about 5 ns) starts the acquisition
again.

The restart presets the divide-by-17 to state 1, so the first divided edge follows the
restart's release by 128 ring periods. While measuring, the release comes 8 periods after the
synchronised edge (136 in all). At the hand-over it comes 4 periods after it, which takes the
synchroniser's 3 to 4 periods out of the phase that the phase loop starts with. An UP pulse
is cut at 24 ring periods, because a ring far below lock would otherwise pump for hundreds of
nanoseconds and overshoot to the top rail.

A ring that does not run leaves nothing to pump, so a start path clocked by the reference
watches for ring edges in each high half of the reference. A high half with no ring edge
raises start, which drives the acquisition pump's source into C1 until the first ring edge.

## Ports

| Port | Direction | Use |
|---|---|---|
| ring | in | ring phase 0, the logic's clock |
| rst_n | in | reset: dividers held, detector clear, acquisition from the start |
| ref | in | 3 MHz reference |
| up, dn | in | phase detector outputs |
| ref_sync | out | reference synchronised to the ring, to the reference select |
| restart | out | holds the prescaler and the divide-by-17 |
| pfd_clear | out | holds both detector outputs low |
| ref_select | out | detector on the raw reference (high) or on ref_sync (low) |
| start | out | start path, C1 charged while the ring is still |
| acq | out | acquisition pump enabled |
| locked | out | hand-over done and the blind comparisons past |

The reference select (a kit mux) sits in the pll assembly in front of the phase detector.

## Acquisition pump

The acquisition pump is gated by acq in series with the detector's outputs and drives C1
directly. Its sources are 20u x 0.5u (PMOS) and 7u x 0.5u (NMOS) on the phase pump's gate
biases. With the pump alone at 0.6 V, one ring period into C1 takes 225 fC at typical (92 uA),
216 fC at slow and 240 to 250 fC at fast, and UP and DN agree within 1% at typical. The short
channel matters more than the ratio: the earlier 80u x 2u source sat in triode between pulses
and gave up about 360 fC of channel charge at the start of every pulse, which made each
correction about twice the error. One ring period of pumping moves the ring by about 1.3 to
1.5 measurement periods, depending on the corner's tuning gain.

## Model

`make acq_model` runs the logic in Icarus around a behavioural ring (the transistor tuning
curves of each corner), an ideal 100 uA acquisition pump and the loop filter, from either rail
at four reference phases, and from 0 V at slow with a ring that stops below 0.35 V.

Every case hands over after one acquisition and locks within 306 ps before 10 us. The table
gives the range over the four reference phases, in microseconds from time zero (reset is
released at 0.1 us).

| Corner | Start | Hand-over | Lock |
|---|---|---|---|
| typ | 0 V | 3.68 to 3.93 | 4.92 to 7.17 |
| typ | 1.2 V | 3.10 to 3.68 | 4.50 to 7.33 |
| slow | 0 V | 2.35 to 2.60 | 4.00 to 5.50 |
| slow | 1.08 V | 3.10 to 3.68 | 5.17 to 7.75 |
| fast | 0 V | 2.35 to 2.60 | 5.75 to 6.50 |
| fast | 1.32 V | 2.51 to 3.10 | 5.50 to 7.33 |
| slow, ring stopped below 0.35 V | 0 V | 3.35 to 4.85 | 5.00 to 9.08 |

A 20 ns step of the reference phase at 12 us (typical, from 0 V) starts one more acquisition,
which hands over at 14.45 us and locks at 18.44 us. The transistor pump gives 88 to 100 uA
depending on the corner, so the model was also run with the pump at 85 and 125 uA on the 24
cases without a stopped ring: every case still locked, at worst at 8.0 us and 9.0 us.

## Transistor lock runs

`make loop` runs the loop bench (benches/loop.toml) from 0 V and from vdd at typical and from
0 V at slow. The ring with its tap converters and both latch banks, the strobe's gate loads,
the prescaler and the pll assembly are on transistors, fed by the bias block. The acquisition
and the frame logic run in Icarus through d_cosim. A run prints the measured periods, the
hand-over time and the first reference edge from which every comparison stays within one fine
LSB (306.4 ps).

These runs use reltol 1e-3 and a 25 ps step cap. With the control voltage held at the lock
point during reset, that moved the ring period by 0.14% at typical (2451.4 to 2454.9 ps) and
0.13% at slow (2437.3 to 2440.5 ps) against the sign-off options (reltol 1e-4, 10 ps cap),
at less than half the CPU time. A 50 ps cap moved it by 0.36% and is not used. The check is
`LOOP_START=0.62 LOOP_RELTOL=1e-4 LOOP_STEP_PS=10 signoff sim benches/loop.toml loop --corner typ`
against the same command with the defaults.

The locked loop sits at its static phase offset, about -0.5 ns at the detector's inputs at
typical (the pump's balance point plus the reference select's delay), so the bench judges
lock about the settled phase, the mean of the last three comparisons, which must agree within
50 ps. At the end of the typical runs the phase still moved by 4 to 10 ps a comparison, so
the settled phase may lie some tens of picoseconds further out, and lock might come one or two
comparisons later than listed.

| Corner | Start | Measured periods | Hand-over | Settled phase | Lock | CPU |
|---|---|---|---|---|---|---|
| typ | 0 V | 86, 104, 135, 134, 136, 136 | 3.865 us | -498 ps | 7.517 us | about 71 min |
| typ | 1.2 V | 180, 162, 135, 135 | 2.533 us | -529 ps | 6.183 us | about 72 min |
| slow | 0 V | 72, 82, 112, 137, 135 | 3.199 us | not settled | not established | 51 min |

These runs were made before the acquisition pump's pulses were gated by acq and before the
ring bias's offset resistor went from 58 to 50 um. The runs of the present design, with the
drawn ring stage, converter, ring bias and latch extracted, were made with
`LOOP_START=low LOOP_STOP_US=13 signoff sim benches/loop.toml loop --corner slow` and the same
at typical with `LOOP_STOP_US=10` (and `LOOP_START=high`):

| Corner | Start | Measured periods | Hand-over | Settled phase | Lock | CPU |
|---|---|---|---|---|---|---|
| typ | 0 V | 88, 101, 128, 137, 137 | 3.197 us | -177 ps | 6.850 us | 95 min |
| slow | 0 V | 75, 79, 105, 130, 136, 136 | 3.864 us | 92 ps | 8.184 us | 108 min |
| typ | 1.2 V | 178, 159, 131, 137, 136 | 3.197 us | -153 ps | 5.183 us | 96 min |

At slow the phase after the hand-over decays from 1.40 ns to 89 ps by 12.85 us (358 ps at 8.18
us, 100 ps at 12 us), so the settled phase may still lie a few picoseconds further in. 
The slow run stopped at 9 us with the phase still moving by about 43 ps a comparison (-47,
-91, -134 and -176 ps at 7.85 to 8.85 us), so its settled phase and lock time are not known.
About zero it stays within 306 ps from 6.52 us. A longer run at slow is still needed.

The runs were made with
`LOOP_START=low signoff sim benches/loop.toml loop --corner typ --out build/loop_typ_low`,
the same with `LOOP_START=high`, and
`LOOP_START=low LOOP_STOP_US=9 signoff sim benches/loop.toml loop --corner slow --out build/loop_slow_low`.
The typical runs ended with an error because the bench then judged lock about zero. The figures
above come from `python3 benches/loop.py --report DIR`, which reads the finished run's log
and waveforms. The CPU times are those of the ngspice processes.
