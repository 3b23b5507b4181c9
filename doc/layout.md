# Drawn time digitizer core

The ring stage, the tap converter, the ring bias and the latch are drawn by one KLayout script,
layout/core.py, from the kit's PCells (nmos, pmos, rppd, ntap1, ptap1) and plain rectangles.
`make layout` writes build/gds/CELL.gds, and `make layout_png` draws doc/layout.png. Each
differential cell is drawn about its own vertical axis, so the p side of every pair, wire and
crossing is the mirror image of the n side. The wiring between the cells is not drawn yet, so
the tap and bias wires between cells keep their estimated loads in spice/tdc.sp.

![The four cells, from the left: ring_vi, ring_stage, d2s and latch](layout.png)

## Drawing style

Every transistor is a single-finger PCell with its gate vertical. Source and drain strips are
Metal1, horizontal tracks are Metal2 and vertical columns between tracks are Metal3. A gate is
contacted at one end, and where the contact would sit too close to a drain column the poly
jogs toward the axis first. Tail transistors are turned by 90 degrees and centred on the axis,
so that their drain strip runs under both halves of the pair above them and each pair source
drops straight onto it.

A net that crosses the axis (the cross-coupled gates in the ring stage, the neutralization
gates and the regeneration stage in the latch) uses two mirrored Metal2 tracks, one per net, and
both gate columns of a pair are drawn over both tracks. Each track then crosses exactly one
column of the other net, and the two nets see the same coupling.

Resistors are rppd bars folded once (b = 1). Magic extracts each resistor body as a floating net
of its own, and those nets cost ngspice time, so each resistor is one device. The folded length
l is set so that the kit's LVS length (2 l + 1.18 um) is within 1 % of the schematic's and the
model's length (2 l + 0.73 um) within 0.6 %.

| Resistor | Schematic | Drawn | Model length |
|---|---|---|---|
| ring_vi offset | 50 um | b = 1, l = 24.64 um | 50.01 um |
| ring_vi degeneration | 42 um | b = 1, l = 20.6 um | 41.93 um |
| latch preamp loads | 30 um | b = 1, l = 14.55 um | 29.83 um |
| latch second-stage loads | 60 um | b = 1, l = 29.65 um | 60.03 um |

Wells are tied inside every cell (row = false): one ntap1 across the top of each NWell and a
row or column of ptap1 under the ground rails.

## Cells

| Cell | Size (um) | Devices | Extracted wiring |
|---|---|---|---|
| ring_stage | 9.4 x 14.2 | 7 | 8.2 fF |
| d2s | 6.8 x 11.1 | 7 | 6.2 fF |
| ring_vi | 8.3 x 31.0 | 6 | 16.4 fF |
| latch | 16.8 x 32.1 | 26 | 48.5 fF |

**ring_stage.** The tail lies across the foot of the cell. The input pair sits above it with
its drains outside, and the loads and the cross-coupled pair sit in one NWell above the pair.
Each output is one Metal1 column from the pair's drain to the cross-coupled drain, with a Metal2
track over the PMOS row to the load's drain. The load gates (pbias) are joined under the input
pair, away from the two output tracks.

**d2s.** The tail, the input pair and the mirror load are drawn like the ring stage. The output
inverter stands to the right of the pair, with its two gates on one Metal1 column. Only the
pair is symmetric here, because the mirror and the inverter are single-ended.

**ring_vi.** The transconductor and the tail replica form a mirrored NMOS pair with their drains
inside, under the mirrored load replica and tail bias PMOS. The two resistors stand to the left
with their heads on the ground rail.

**latch.** Four stages are stacked along the axis, each a mirrored pair on a turned tail:
preamp (with its neutralization devices outside the pair), second stage, input stage (with its
complementary gate loads outside) and regeneration NMOS, then the regeneration PMOS and the
precharge PMOS under the clkb tail. The left half carries dp, an, bp, x1 and qp, the right half
dn, ap, bn, x2 and qn. The preamp outputs an and ap are ports, labelled on their Metal3 columns,
because the two latches of a tap tie them. The clk spine runs on the axis from the input-stage tail to the gate loads,
and reaches the precharge gates on two mirrored Metal3 columns up the outside of the cell. The
load resistors stand in two mirrored banks with their heads under the supply rail.

## Balance

Total extracted wiring capacitance of each net of a pair, from build/extracted/CELL.spice:

| Cell | Pair | p side (fF) | n side (fF) |
|---|---|---|---|
| ring_stage | outp / outn | 2.47 | 2.48 |
| ring_stage | inp / inn | 0.43 | 0.43 |
| d2s | inp / inn | 0.31 | 0.31 |
| latch | dp / dn | 1.40 | 1.40 |
| latch | qp / qn | 2.34 | 2.35 |
| latch | an / ap | 4.37 | 4.38 |
| latch | bp / bn | 3.88 | 3.88 |
| latch | x1 / x2 | 2.71 | 2.71 |

The clock wires cross both halves of the latch alike. The coupling to clk is 0.22 fF on each of
bp and bn, 0.54 fF on each of an and ap, 1.62 fF on each of x1 and x2, and under 0.02 fF on qp
and qn.

## Checks

The configuration signoff/yelsa_core.toml (kind analog) holds the four drawn cells with the
sign-off corners, and one row on them: fine-bin DNL with 4 fixed-seed mismatch samples at
every corner, at most 0.3 LSB, on the extracted netlists. It also holds the planted fault
tests/faults/ring_stage_well_tie.patch, a ring stage drawn without its well tie, which LVS must
catch. signoff/yelsa.toml gives the same cells their layouts, so every bench there simulates them
extracted.

The sign-off's own fine-DNL row (ten samples) simulates the same extracted cells. With the ring
bias offset resistor at 58 um, sample 6 at slow found no lock: its ring reached only 401 MHz at
1.08 V of control. At 50 um every finebins sample locks. The CI run of commit 742c511 gives, with the same samples as
`signoff sim signoff/yelsa.toml finebins --corner C --samples 10 -j 1`:

| Corner | Worst of 10 samples | Samples met |
|---|---|---|
| typ | 0.159 LSB | 10 |
| slow | 0.304 LSB | 9 |
| fast | 0.137 LSB | 10 |

These bins come from the latches' DC decision offsets (Design failures, Fine-bin row at slow
with the redrawn latch). With the running ring strobed in ten samples (strobebins, same run)
the worst bins are 0.201 LSB at fast and 0.308 LSB at slow, where sample 7 finds no lock
(Design failures, Strobed bins limited by the regeneration pmos pair).

`signoff run signoff/yelsa_core.toml --only drc,lvs,pex` finds zero errors in the kit's
KLayout deck and an LVS match for all four cells. `signoff extract signoff/yelsa_core.toml CELL`
writes the extracted netlist in about a second and is the quickest check while drawing.

## Extracted against schematic

Runs at typ with `signoff sim signoff/yelsa.toml BENCH --corner typ` (extracted) and with the
schematics as they stood before the cells were drawn, with their estimated wire loads.

| Figure | Schematic | Extracted |
|---|---|---|
| ring at vctrl = 0.6 V | 377.3 MHz | 367.0 MHz |
| ring lock point | 0.679 V | 0.706 V |
| ring tuning gain | 391.8 MHz/V | 392.2 MHz/V |
| ring top frequency | 527.9 MHz | 516.6 MHz |
| ring at vctrl = 0.3 V | 271.6 MHz | stopped |
| converter delay | 383.7 ps | 350.9 ps |
| fine-bin DNL, samples 1 to 3 | 0.105, 0.229, 0.137 LSB | 0.089, 0.204, 0.130 LSB |
| finebins CPU time | 40 s a sample | 44 s a sample |

The drawn cells add about 6 fF of wiring to each tap (2.5 fF in the ring stage's own outputs,
1.4 fF on each latch input, 0.3 fF in the converter and 0.4 fF on the next stage's input), so the
ring runs 2.7 % slower at the same control voltage. At slow the extracted ring then locked at
0.862 V with 194 MHz/V, above the lock point's 0.85 V, where its tuning curve flattens. The
offset resistor in ring_vi went from 58 to 50 um, which moves every lock point down. The ring
bench on the extracted cells (`signoff sim signoff/yelsa.toml ring --corner C`) then gives:

| Corner | Lock point | Tuning gain | Top frequency |
|---|---|---|---|
| typ | 0.611 V | 378 MHz/V | 548 MHz |
| slow | 0.763 V | 369 MHz/V | 452 MHz |
| fast | 0.383 V | 327 MHz/V | 664 MHz |
