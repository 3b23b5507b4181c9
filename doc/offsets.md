# Path and bank offsets

YELSA converts even and odd pixels on different hardware. The track-and-hold path and the
strobe bank both swap on the rising edge of the ramp reset, and both start on b after reset,
so path a always works with bank a and path b with bank b. We call each pairing a parity. The
calibration converts the 10% reference and stores its low code as the offset, so whatever
makes parity a read differently from parity b at the same input shows up as a step between
consecutive codes of the two parities. Either one offset serves both parities, which needs
the two to agree within 0.1 LSB, or each parity keeps its own offset. This note measures the
difference and makes that choice.

## What the offsets bench measures

The bench (`benches/offsets.py`, rows `parity_offset` and `path_residue`) runs two circuits
with the same mismatch sample, both fed through the bias block.

The track-and-hold part holds the same input on both paths, one OTA a side, with the input
selector in front and the comparator behind the hold nodes, its ramp at the start levels.
The controls follow the frame: a path tracks for 133 ring periods, samples while the other
path is connected to the comparator, the comparator inputs are reset for the first two reset
periods, and one ring period later the sampled path connects while the other starts tracking. Both paths
first take one sample each from the operating point, so that the two read samples (b, then
a) have the same history. The held value is the differential voltage at the comparator input
13 to 15 ns after the connection. This runs for the 10% reference through the selector and for
a +full-scale pixel. The gain from input to comparator (0.973 to 0.977) refers the difference
back to the input.

The strobe part runs the ring, its converters, both banks' latches and the strobe block, with
the counters' and prescaler's clock inputs as loads. The control voltage is each corner's
estimated lock point (0.68 V at typical, 0.824 V at slow, 0.536 V at fast), and every figure
is taken in LSB of the ring's own period, which mismatch moves by a few per cent. Both banks
are armed, and one comparator edge strobes both of them, so the latch clock of each bank is
timed from the same edge. The decision offset of each latch is then bisected with the taps
held at their crossing common mode, as the finebins bench does it, to 2.5 mV. On the running
ring each offset moves its tap's rising edge one way and its falling edge the other, by the
offset over the tap's slope there.

| Figure | Meaning |
|---|---|
| `path_offset_lsb` | code of path a less path b at the 10% reference |
| `path_residue_lsb` | the same at +full scale, less its value at the 10% reference |
| `bank_offset_lsb` | code of bank a less bank b, the mean over the eight edges of the ring period |
| `bank_edge_lsb` | the largest edge difference between the banks |
| `strobe_skew_ps` | latch clock of bank a less that of bank b, from the same comparator edge |
| `parity_offset_lsb` | `path_offset_lsb` plus `bank_offset_lsb`, and `parity_mismatch_lsb` its size |

A later latch clock or an earlier bin edge raises a bank's code, and a higher held voltage
raises a path's code, so every figure is a minus b. A decision offset shifts the two edges of
its tap in opposite directions, so it changes single bins (`bank_edge_lsb`) but hardly the
mean. The bank offset therefore comes almost entirely from the strobe skew.

## Results

From `signoff sim signoff/yelsa.toml offsets --corner C --samples 4` of commit 742c511 with the
static deck's 1 TOhm node shunts (Design failures, Offsets static run stopped at fast with the
redrawn latch), on the schematic, four fixed-seed mismatch samples at each corner (figures as
min to max over the samples).

| Figure | typ | slow | fast |
|---|---|---|---|
| Path offset (LSB) | -0.018 to 0.014 | -0.013 to 0.011 | -0.024 to 0.020 |
| Bank offset (LSB) | 0.000 to 0.019 | -0.005 to 0.020 | -0.000 to 0.021 |
| Strobe skew (ps) | 0.1 to 5.3 | -1.3 to 5.4 | -0.1 to 5.6 |
| Largest bank edge difference (LSB) | 0.014 to 0.045 | 0.027 to 0.097 | 0.009 to 0.049 |
| Parity offset (LSB) | -0.014 to 0.024 | 0.000 to 0.021 | -0.020 to 0.030 |
| Path residue at +full scale (LSB) | 0.002 to 0.005 | 0.004 to 0.006 | 0.003 to 0.006 |
| CPU time a run (s) | 50 to 52 | 50 to 56 | 51 to 56 |

The path offset spreads by about 0.015 LSB rms and the banks add at most 0.022 LSB. Before the
prescaler opened the comparator-input reset a ring period ahead of the connection, the two
switches overlapped at the connection for about half a nanosecond, and the path offset
spread by about 0.1 LSB rms and the path residue reached 0.30 LSB (Design failures, Path
connected before the comparator-input reset opened).

## Decision: one offset a parity, with four fraction bits

The decision was taken while the overlap was still there, when the parity offset reached
0.122 LSB and roughly one die in four would have exceeded the 0.1 LSB that the DNL budget
allows for it. The calibration therefore keeps an offset for each parity. An integer offset
per parity could split the two parities' code edges by up to 1 LSB, so each offset carries
four fraction bits (1/16 LSB, at most 0.031 LSB of rounding). The stored value must be an
average of 10% reference conversions on that parity. At the noise budget of 0.25 LSB rms, 64
conversions bring its own noise to about 0.03 LSB, so the average runs over several line
blanks. With the reset opened first, the parity offset now reads at most 0.033 LSB in these
eleven samples, so one offset for both parities would meet 0.1 LSB in them. The calibration is
not built yet, and the choice stays until it is. The row `parity_offset` stays as a printed
stretch row at 0.1 LSB, to show how far a single offset would be off.

## The path residue

Per-parity offsets remove the difference at the 10% reference only. What is left at
+full scale is gated by the row `path_residue` at the 0.1 LSB that the DNL budget gives the
track-and-hold path mismatch. It is 0.002 to 0.006 LSB now. With the overlap it was 0.10 to
0.30 LSB. That difference appeared at the connection to the comparator, and mismatch on the
output switches alone gave 0.13 LSB at typical. Since the two latches of a tap share their
preamp outputs, slow sample 2 gives a figure too, and the runs above give 0.002 to 0.006 LSB
at every corner and sample.

## Latch offsets

The two latches of a tap share their preamp outputs, so the banks' offsets at a tap differ
only by their second stages and sense amplifiers. The tap 2 latches that used to read about
-10 and +10 mV in every sample stood out because of where they sit in the draw order, not by
design (Design failures, Tap 2 latches with opposite offsets in the two banks).
