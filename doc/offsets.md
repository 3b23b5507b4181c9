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
path is connected to the comparator, the comparator inputs are reset for the three reset
periods, and then the sampled path connects while the other starts tracking. Both paths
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

Run `signoff sim signoff/yelsa.toml offsets -j 1` on the schematic, four fixed-seed mismatch
samples at each corner, on 2026-12-23 (figures as min to max over the samples).

| Figure | typ | slow | fast |
|---|---|---|---|
| Path offset (LSB) | -0.091 to 0.093 | -0.125 to 0.115 | -0.115 to 0.092 |
| Bank offset (LSB) | -0.012 to 0.006 | -0.018 to 0.009 | -0.010 to 0.005 |
| Strobe skew (ps) | -4.2 to 1.5 | -6.1 to 2.3 | -3.1 to 1.7 |
| Largest bank edge difference (LSB) | 0.070 to 0.106 | 0.092 to 0.149 | 0.062 to 0.099 |
| Parity offset (LSB) | -0.086 to 0.081 | -0.122 to 0.097 | -0.110 to 0.083 |
| Path residue at +full scale (LSB) | 0.102 to 0.235 | 0.137 to 0.271 | 0.119 to 0.259 |
| CPU time a run (s) | 27 to 31 | 25 to 30 | 26 to 30 |

The table above was run before the level shifter change (Design failures, Level shifter
released only behind a strong driver). In the CI run of commit 3f8f8dd the path residue reads
0.056 to 0.290 LSB at typical, 0.175 to 0.252 at slow and 0.008 to 0.304 at fast, and the
parity offset's size reaches 0.172 LSB; slow sample 2 again gave no figure. The held value
depends on how the comparator-input reset's release overlaps the path's connection, and the
release moved by a few tens of picoseconds with the change.

The twelve runs of the table took 331 CPU-seconds in all. The path offset dominates the parity offset
with a spread of about 0.1 LSB rms, and the banks add at most 0.018 LSB.

## Decision: one offset a parity, with four fraction bits

One offset for both parities would leave the parity offset as a step between alternate codes.
It reaches 0.122 LSB in these twelve samples, and with about 0.1 LSB rms, roughly one die in
four would exceed the 0.1 LSB that the DNL budget allows for it. The calibration therefore keeps
an offset for each parity. An integer offset per parity could split the two parities' code
edges by up to 1 LSB, so each offset carries four fraction bits (1/16 LSB, at most 0.031 LSB of
rounding). The stored value must be an average of 10% reference conversions on that parity. At
the noise budget of 0.25 LSB rms, 64 conversions bring its own noise to about 0.03 LSB, so the
average runs over several line blanks. The row `parity_offset` stays as a printed stretch row
at 0.1 LSB, to show how far a single offset would be off.

## Open: the path residue

Per-parity offsets remove the difference at the 10% reference only. What is left at
+full scale, 0.10 to 0.27 LSB, misses the 0.1 LSB that the DNL budget gives the track-and-hold
path mismatch after per-parity offsets, at every corner and sample. The row `path_residue`
gates it and is on the pending list.

The difference appears at the connection to the comparator. Before it, both paths hold the same
value within 0.1 uV. With mismatch on the output switches alone it is 0.13 LSB at typical, and
with no mismatch in the paths 0.009 LSB. Mismatch in the track and feedback switches gives 0.023
LSB and in the hold capacitors 0.006 LSB. Exchanging the two paths' control drivers changes it
by about 15%. A 0.5, 1 or 4 um wide output switch gives 0.22, 0.24 and 0.27 LSB, so width is
not the lever. These runs were made at typical, sample 4, outside the bench.

## Open: the tap 2 latches

In every sample and corner of this bench, and in the finebins runs of the crossings, the
decision offset of bank a's tap 2 latch comes out near -10 mV (-6 to -15 mV) and that of bank
b's near +10 mV (+7 to +14 mV), while the other six latches scatter around zero as mismatch
should make them. Without mismatch all eight are 0.04 mV, and starting the bisection from the
other end gives the same values, so the search has no memory of its order. Exchanging the two
latch instances in the netlist (Xla2 drawn first but wired to bank b) exchanges the offsets, so
they belong to the third and seventh latch instances in draw order, not to the banks. Some
mismatch draw of those two instances seems to repeat from one seed to the next, which makes
the samples less independent than they look. The cause inside the draws is not found yet. It
hardly moves the bank offset, because an offset shifts its tap's two edges in opposite
directions, but it sets most of `bank_edge_lsb` and enters the fine-bin DNL.
