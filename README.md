# YELSA

YELSA is a 10-bit, 3 MS/s single-slope ADC with a phase-locked ring time digitizer, on
IHP SG13G2. It is the one converter of a 352x288 image sensor at 25 frames per second.
A differential ramp is compared with the held pixel; a four-stage differential ring,
locked at 408 MHz to the 3 MHz pixel clock by a divide-by-136, gives three fine bits
from its eight states (1 LSB = 306.4 ps = 1.953 mV) and interleaved ripple counters
give seven coarse bits.

```
 pixel ──► inmux ──► track-and-hold ──────────────┐    (two paths a side, one OTA a side)
 vra/vrb ──┘        (th_ota, th_path)             ▼
                                            comp_pre ─► comp_hyst ─► lvl_down ──► strobe
 vrl/vrh ──► ramp (6-bit trim, cap_cmim) ───────┘                                  │
                                                                                    ▼
 ref 3 MHz ─► pfd ─► cp ─► loop_filter ─► ring_vi ─► ring (4 x ring_stage) ─► latches (2 banks x 4)
                ▲                                       │         │            │
                └── yelsa_ctrl divide-by-17 ◄── prescaler ◄── d2s  └─► counters (2 a bank, both edges of phase 0)
```

The join between fine and coarse bits is the part we care most about. Each bank has two
ripple counters, one on the rising and one on the falling edge of ring phase 0. The latched
fine state picks the counter whose last edge lies at least two LSB before the strobe, so the
count used is always settled and always agrees with the fine state. The hold flag reaches
each counter's clock gate through a latch that is shut while that gate's clock is high, as in
a clock-gating cell. A clock pulse that has begun therefore runs in full, and the race
between the flag and a shutting latch falls more than one LSB inside the fine states where
the other counter is picked. The two latches of a tap, one in each bank,
tie their preamp outputs, so both banks decide on one preamp of twice the pair area while the
tap carries no more gate than before.

A conversion frame is 136 ring periods. The prescaler, a synchronous divide-by-8 of kit
flip-flops on phase 0, places the reset events to one ring period, and the divide-by-17 in
yelsa_ctrl runs the rest of the frame on its 51 MHz output.

| Ring periods | Events |
|---|---|
| 0 to 132 | The ramp runs (3 periods of lead-in, 128 of full scale, 2 of overrun). The connected path's pixel is converted, and the other path tracks the next pixel. |
| 133 | ramp_rst and cmp_reset rise. The active bank is disarmed, both paths are opened and swap, and the ramp returns to its start levels. |
| 133 to 134 | The comparator inputs are reset to vcm. |
| 135 | cmp_reset falls, and the comparator inputs float near vcm. |
| 136 (0) | ramp_rst falls. The sampled path connects, the other starts tracking, the next bank is armed and the ramp starts. |

## Results

All figures come from `signoff run` of commit 742c511, run by `.ci/run` in a clean clone on
2026-12-25, except the offsets rows, which that run lost at fast sample 1 to a stopped static
run (Design failures, Offsets static run stopped at fast with the redrawn latch) and which come
from `signoff sim signoff/yelsa.toml offsets --corner C --samples 4` of the mended bench. The ring stage, tap converter, ring bias and latch are drawn and every bench
simulates them extracted, with capacitance only (see the note Drawn time digitizer core);
everything else is the schematic with estimated wire loads and junction areas. The sign-off's
table marks the rows of signoff/yelsa.toml "schematic" because of the other blocks. The
real-number model is not built, so the model rows have no figure.

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| Five-point INL, transistors, pixels -0.8 to +0.8 V (convert) | 3 LSB | 0.4 | 1.0 | 0.7 | met |
| Five-point codes rising (convert) | 1 | 1 | 1 | 1 | met |
| Power, both supplies, typ (convert) | 14 mW | 4.57 | | | met |
| Phase change between comparisons while converting (convert) | 80 ps | 40 | 20 | 18.3 | met |
| Track-and-hold settling to 1 mV (th) | 250 ns | 66.2 | 71.6 | 60.5 | met |
| OTA loop phase margin (th) | 60 deg | 75.6 | 75.9 | 74.7 | met |
| OTA loop gain, smallest over 0.6 to 1.6 V (th) | 70 dB | 74.6 | 74.4 | 73.6 | met |
| Reference span shift, vddh + 0.1 V (psr) | 0.5 LSB | 0.085 | 0.113 | 0.084 | met |
| Reference span shift from vddh = 3.6 V, at slow (psr) | 0.5 LSB | | 0.142 | | met |
| Ramp reset release after the prescaler's flip-flop (psr) | 2.45 ns | 1.06 | 1.30 | 0.96 | met |
| Ramp reset release with vddh = 3.6 V, at slow (psr) | 2.45 ns | | 1.19 | | met |
| Comparator-input reset open before a path connects (psr) | 0.5 ns min | 2.04 | 2.16 | 1.97 | met |
| The same with vddh = 3.6 V, at slow (psr) | 0.5 ns min | | 2.29 | | met |
| Ramp current shift, vddh + 0.1 V (ramp) | 0.06% | 0.012 | 0.016 | 0.012 | met |
| Ramp trim margin, worst of 4 mismatch samples (ramp) | 1.4% | 12.2 | 3.88 | 2.79 | met |
| Fine-bin DNL from DC decision offsets, worst of 10 mismatch samples, drawn cells extracted (finebins) | 0.3 LSB | 0.159 | 0.304 | 0.137 | failing at slow (pending; its slow figures not trusted, see the pending reason); met at typical and fast (row fine_dnl_typ_fast) |
| Fine-bin DNL with the running ring strobed, worst of 10 samples (strobebins) | 0.3 LSB | | 0.308, sample 7 no lock | 0.201 | failing at slow (pending: bank b of sample 8, and sample 7 finds no lock); met at fast (row fine_dnl_strobed_fast) |
| Fine-bin DNL, drawn core's own row, worst of 4 samples (finebins, yelsa_core) | 0.3 LSB | | 0.147 | | met |
| Ring start from a supply ramp (ringstart) | 100 ns | 37.3 | 43.9 | 35.2 | met |
| Join: codes that disagree with their strobe time across tap 0's flips and in back-to-back conversions, 2 samples (join) | 0 | 0, 0 | 0, 0 | 0, 0 | met |
| Join: the same across the fine 1-to-2 and 5-to-6 changes, where the counter choice moves, 2 samples (join) | 0 | 0, 0 | 0, 0 | 0, 0 | met |
| Join: race of each counter gate latch from the nearer change where its counter is picked, worst of 2 samples (join) | 0.5 LSB min | 1.55 | 1.28 | 1.23 | met |
| Range: strobe delay spread at the ends (range) | 60 ps | 25.1 | 23.7 | 24.2 | met |
| Range: wrong clamps at the ends, through counters and read-out (range) | 0 | 0 | 0 | 0 | met |
| Comparator delay (comp) | 3 ns | 2.39 | 2.50 | 2.36 | met |
| Comparator recovery (comp) | 5 ns | 3.49 | 4.32 | 3.27 | met |
| Comparator delay spread over the input range (comp) | 60 ps | 8.3 | 6.2 | 11.8 | met |
| Ramp output resistance, smallest over the swing (ramp) | 35 MOhm min | 59.4 | 56.0 | 46.1 | met |
| Ramp reset to 0.1 mV (ramp) | 7 ns | 6.58 | 6.87 | 6.49 | met |
| Ring lock point (ring) | 0.35 to 0.85 V | 0.604 | 0.758 | 0.375 | met |
| Ring tuning gain at lock (ring) | 300 to 400 MHz/V | 381 | 380 | 329 | met |
| Phase pump mismatch, worst of 8 samples over 0.4 to 0.8 V (pump) | 5% | 2.48 | 2.68 | 3.38 | met |
| Phase pump gain through the detector at 0.6, 0.4 and 0.8 V (pump_gain) | 9 to 11 uA | 9.87, 10.25, 9.94 | 9.37, 9.38, 9.03 | 10.57, 10.59, 10.25 | met |
| Path residue at +full scale after per-parity offsets, worst of 4 samples (offsets) | 0.1 LSB | 0.005 | 0.006 | 0.006 | met |
| Logic reset and sequence, failures and unknown outputs (logic, Icarus and transistors) | 0 | 0, 0 | | | met |
| Lock time, loop margin, model INL, DNL, missing codes, model agreement | | | | | model not built |
| Logic flow slack and violations | | | | | flow not built |

The drawn core's own configuration, signoff/yelsa_core.toml, ended SIGNOFF PASS: zero DRC
errors in the kit's deck, an LVS match for all four cells, and its planted fault (a ring stage
drawn without its well tie) caught by LVS. The main configuration ended SIGNOFF OPEN.

The convert bench starts locked at a frame boundary and judges five pixels ordered
-0.4, 0.4, 0, 0.8 and -0.8 V, so that a code near the top is followed by one near the
bottom (no calibration, mid trim, nominal offset). It runs the counters as Icarus models,
which cannot show a counter clock pulse cut short; the join bench covers that on kit-cell
counters across the fine changes where the counter choice moves (Design failures, Count lost
when the hold flag cut a counter clock short). No whole-converter run on kit-cell counters
has been made since the counter gates took the hold flag through latches. The idle
acquisition pump used to leak into C1 and to dump charge on every locked comparison, which
made the phase drift; its pulses now reach it only while acq is high (Design failures, The
idle acquisition pump leaked into C1). The phase figures come from waveforms with steps of up to 20 ps and move in
steps of about that size. The power figure leaves out the counters, prescaler and logic,
which run as digital models. The convert deck holds 777 transistors against a 560 budget.

The psr bench takes the ramp reset and the comparator-input reset from sg13g2_dfrbp_1
flip-flops on ring edges, as the prescaler makes them, and each path's connect from an
sg13g2_nor2_1 of the path select and the ramp reset, as the logic makes it. The prescaler ends
the comparator-input reset with ring period 134, so the reset switches are open a ring period
before the ramp reset lets a path connect. The bench drives the other frame controls through
sg13g2_buf_1 cells. The ramp bench takes its reset from a dfrbp_1 as well. The other benches drive the level shifters from ideal sources through 200
or 500 Ohm, which now gives the level shifters the same edges as a kit cell, within 30 ps on
the level shifter alone (Design failures, Level shifter released only behind a strong driver).

The join and strobebins benches run the ring at its lock point, which each finds by secant
steps on the control voltage, and take the comparator's edge through lvl_down into the strobe
bank. The join bench strobes bank a in 2 ps steps across +-20 ps of tap 0's flips at both
phase-0 edges and of tap 2's flips at the fine 1-to-2 and 5-to-6 changes, where the counter
choice moves. It also bisects each counter gate latch's race on bit 0 of its counter.

The loop acquires lock on its own in its Icarus model (`make acq_model`, 28 cases within 4.0
to 9.1 us). Transistor runs of the loop with the present design lock within one fine LSB from
0 V in 6.85 us at typical and 8.18 us at slow, and from vdd in 5.18 us at typical. The sampled loop keeps at least 52.6 degrees of phase margin
over +-10% of R, C and pump current and a tuning gain of 320 to 390 MHz/V (`make margin`).

The `.ci/run` of commit 742c511 took 61 minutes on 8 cores and 452 CPU-minutes (user time),
alone on the machine. That is far over the sign-off's budget of 180 CPU-minutes, and on a
two-core machine up to three times slower it would take about eleven hours, far past CI's 120
minutes. The strobed fine-bin row alone is about 147 CPU-minutes since it runs ten samples at
slow and fast, and the join bench about 72. The time of each bench and corner in that run, as
cpu_s for the command benches and as the wall time of each ngspice run for the decks (eight
single-thread runs at once on eight cores, so close to their CPU time), summed over the
samples, in seconds:

| Bench | typ | slow | fast |
|---|---|---|---|
| strobebins (10 samples) | | 3835 | 4969 |
| convert | 1676 | 1516 | 1729 |
| join (2 samples) | 1385 | 1668 | 1295 |
| finebins (10 samples) | 714 | 772 | 884 |
| range | 433 | 430 | 431 |
| finebins, drawn core (4 samples) | 280 | 317 | 360 |
| psr (slow also at vddh = 3.6 V) | 178 | 384 | 199 |
| ramp (nominal and 4 samples) | 160 | 187 | 152 |
| ring | 162 | 150 | 155 |
| offsets (4 samples) | 207 | 218 | 194 |
| ringstart | 114 | 101 | 115 |
| comp | 83 | 85 | 90 |
| th | 67 | 65 | 73 |
| pump_gain | 11 | 14 | 11 |
| pump (8 samples) | 5 | 6 | 6 |
| logic | 146 | | |

Slow sample 7 of strobebins stops at its lock search, and fast sample 1 of offsets stopped
on its static run in that run (mended since); both count as the wall time of their runs.

The planted th fault's rerun took 78 s.

The failures and their causes are in Design failures, and every row not met, with the parts
of the specification not built yet, is listed with its reason in `signoff/pending`, which CI
prints.

## Using it

These commands do everything on a fresh machine:

| Command | What it does |
|---|---|
| `make convert` | Runs the five-point conversion at typical and prints the codes. |
| `make test` | Runs CI: lints and builds the logic, checks generated netlists, runs the Python tests and then `signoff run signoff/yelsa.toml` whole. |
| `make acq_model` | Runs the acquisition logic in Icarus around a behavioural ring at three corners, both rails and several reference phases, and prints the hand-over and lock times. |
| `make loop` | Runs the loop on transistors from each control rail at typical and from 0 V at slow (about an hour of CPU a run), outside CI. |
| `make margin` | Prints the sampled and continuous phase margin of the loop over the spreads of R, C, pump current and tuning gain. |
| `make layout` | Draws the ring stage, tap converter, ring bias and latch into build/gds with KLayout (`make layout_png` draws doc/layout.png). |
| `make crossings` | Runs each block's shortest bench at the corner crossings, outside CI (note Corner crossings). |

The project needs `signoff`, the sign-off command installed on the machine, with
ngspice, Icarus Verilog, Verilator, Yosys and the IHP SG13G2 PDK under `$PDK_ROOT`.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list, which lets CI pass while the
design is still being completed.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a block; `th`, `ramp_gen`, `comp`, `strobe`, `tdc`, `pfd`, `pll` and `yelsa` are assemblies of instances. `acq.sp` is generated from `rtl/yelsa_acq.sv` by `scripts/`. |
| `rtl/` | Synthesisable SystemVerilog: frame control, acquisition, and the counter and prescaler models used in the whole-converter deck. |
| `benches/` | ngspice decks and command benches, one a signoff bench. |
| `yelsa/` | Measurement code used by the benches. |
| `tests/` | pytest tests of the measurement code, planted faults in `tests/faults/`. |
| `signoff/` | The sign-off configuration, the locked limits and the pending list. |
| `doc/` | Datasheet, design review table, notes on design failures, and the acquisition note. |
