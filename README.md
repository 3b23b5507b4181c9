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
ripple counters, one on the rising and one on the falling edge of ring phase 0. The strobe
gates both off within a quarter period, and the latched fine state picks the counter
whose last edge lies at least two LSB before the strobe, so the count used is always
settled and always agrees with the fine state.

## Results

All figures come from the schematic (estimated wire loads and junction areas) in the
`signoff run signoff/yelsa.toml` of commit 11d9614, run by `.ci/run` in a clean clone on
2026-12-22. Nothing is drawn or extracted yet, and the real-number model is not built,
so the model rows have no figure.

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| Five-point INL, transistors (convert) | 3 LSB | 0.8 | 0.4 | 0.0 | met |
| Five-point codes rising (convert) | 1 | 1 | 1 | 1 | met |
| Power, both supplies, typ (convert) | 14 mW | 4.49 | 3.88 | 5.27 | met (typ is judged) |
| Phase change between comparisons while converting (convert) | 80 ps | 139 | 640 | 172 | missed |
| Track-and-hold settling to 1 mV (th) | 250 ns | 65.9 | 71.2 | 60.2 | met |
| OTA loop phase margin (th) | 60 deg | 75.6 | 75.9 | 74.7 | met |
| OTA loop gain, smallest over 0.6 to 1.6 V (th) | 70 dB | 74.6 | 74.4 | 73.6 | met |
| Reference span shift, vddh + 0.1 V (psr) | 0.5 LSB | 0.095 | 0.059 | 0.088 | met |
| Ramp current shift, vddh + 0.1 V (ramp) | 0.06% | 0.012 | 0.016 | 0.012 | met |
| Ramp trim margin, worst of 4 mismatch samples (ramp) | 1.4% | 11.6 | 3.74 | 2.31 | met |
| Fine-bin DNL, worst of 10 mismatch samples, each at its own lock (finebins) | 0.3 LSB | 0.229 | 0.285 | 0.211 | met |
| Ring start from a supply ramp (ringstart) | 100 ns | 37.5 | 45.0 | 35.3 | met |
| Join: codes that disagree with their strobe time, 2 samples (join) | 0 | 0, 0 | 0, 0 | 0, 0 | met |
| Range: strobe delay spread at the ends (range) | 60 ps | 26.9 | 25.3 | 23.2 | met |
| Range: wrong clamps at the ends, through counters and read-out (range) | 0 | 0 | 0 | 0 | met |
| Comparator delay (comp) | 3 ns | 2.39 | 2.50 | 2.36 | met |
| Comparator recovery (comp) | 5 ns | 3.50 | 4.39 | 3.27 | met |
| Comparator delay spread over the input range (comp) | 60 ps | 8.3 | 6.3 | 12.0 | met |
| Ramp output resistance, smallest over the swing (ramp) | 35 MOhm min | 59.4 | 56.0 | 46.1 | met |
| Ramp reset to 0.1 mV (ramp) | 7 ns | 6.61 | 6.88 | 6.53 | met |
| Ring lock point (ring) | 0.35 to 0.85 V | 0.679 | 0.821 | 0.487 | met |
| Ring tuning gain at lock (ring) | 300 to 400 MHz/V | 392 | 284 | 351 | missed at slow |
| Phase pump mismatch, worst of 8 samples over 0.4 to 0.8 V (pump) | 5% | 2.47 | 2.69 | 2.96 | met |
| Phase pump gain through the detector at 0.6, 0.4 and 0.8 V (pump_gain) | 9 to 11 uA | 9.90, 10.23, 9.99 | 9.47, 9.42, 9.10 | 10.52, 10.61, 10.31 | met |
| Logic reset and sequence, failures and unknown outputs (logic, Icarus and transistors) | 0 | 0, 0 | | | met |
| Lock time, loop margin, model INL, DNL, missing codes, model agreement | | | | | model not built |
| Logic flow slack and violations | | | | | flow not built |

The convert bench starts locked at a frame boundary and judges five pixels ordered
-0.4, 0.4, 0, 0.8 and -0.8 V, so that a code near the top is followed by one near the
bottom. At typical they read 283, 675, 479, 872 and 85, at slow 319, 751, 535, 967 and
102, and at fast 249, 601, 425, 777 and 73 (no calibration, mid trim, nominal offset).
The latch's tap load no longer follows the bank state, and at typical and slow the phase
at the detector now settles from its first comparison by a decaying step (277, 138, 108,
68 and 68 ps at typical). The balance point that the bench's pre-run finds with the phase
detector and pumps alone misses the charge that the acquisition pump's floating inner
nodes share with C1 after a frame idle. At fast the phase drifts by about 150 ps a frame.
The power figure leaves out the counters, prescaler and logic, which run as digital
models. The convert deck holds 693 transistors against a 560 budget.

The loop acquires lock on its own. Its Icarus model (`make acq_model`) locks in every one
of 28 cases within 4.0 to 9.1 us, and transistor runs of the loop (`make loop`) lock from
0 V in 7.5 us and from vdd in 6.2 us at typical; the run from 0 V at slow handed over at
3.2 us but had not settled when it ended at 9 us. The details are in the note Frequency
acquisition and lock, section Transistor lock runs. The sampled loop keeps at least 52.6 degrees of phase margin over
+-10% of R, C and pump current and a tuning gain of 330 to 390 MHz/V (`make margin`).

The whole `.ci/run` of that commit took 26 minutes on 8 cores and 169 CPU-minutes,
within the sign-off's budget of 180. A second `.ci/run`, on commit 67b599f, which changes
no bench that CI runs, gave the same figures in 28 minutes and 192 CPU-minutes, so the
machine alone moves the total by about 13% and the budget has no margin yet. By bench,
in CPU-seconds at typical, slow and fast, from the first run:

| Bench | typ | slow | fast |
|---|---|---|---|
| convert | 1215 | 1153 | 1332 |
| join (2 samples) | 693 | 727 | 651 |
| finebins (10 samples) | 409 | 405 | 448 |
| range | 404 | 400 | 397 |
| ring | 137 | 121 | 124 |
| ramp | 103 | 130 | 109 |
| psr | 75 | 76 | 74 |
| ringstart | 75 | 72 | 70 |
| comp | 70 | 71 | 79 |
| th | 53 | 58 | 56 |
| pump_gain | 8 | 10 | 10 |
| pump (8 samples) | 4 | 4 | 3 |
| logic | 134 | | |

The command benches print their own cpu_s; a deck bench's figure is the wall time of its
run, which runs on one core. The planted fault reran th at every corner in 49 s. The
failures and their causes are in Design failures, and every row not met, with the parts
of the specification not built yet, is listed with its reason in `signoff/pending`,
which CI prints.

## Using it

These commands do everything on a fresh machine:

| Command | What it does |
|---|---|
| `make convert` | Runs the five-point conversion at typical and prints the codes. |
| `make test` | Runs CI: lints and builds the logic, checks generated netlists, runs the Python tests and then `signoff run signoff/yelsa.toml` whole. |
| `make acq_model` | Runs the acquisition logic in Icarus around a behavioural ring at three corners, both rails and several reference phases, and prints the hand-over and lock times. |
| `make loop` | Runs the loop on transistors from each control rail at typical and from 0 V at slow (about an hour of CPU a run), outside CI. |
| `make margin` | Prints the sampled and continuous phase margin of the loop over the spreads of R, C, pump current and tuning gain. |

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
