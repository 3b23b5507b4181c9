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
`signoff run signoff/yelsa.toml` of commit 6a7b403, run by `.ci/run` in a clean clone on
2026-12-22. Nothing is drawn or extracted yet, and the real-number model is not built,
so the model rows have no figure.

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| Five-point INL, transistors (convert) | 3 LSB | 0.4 | 0.7 | 0.4 | met |
| Five-point codes rising (convert) | 1 | 1 | 1 | 1 | met |
| Power, both supplies, typ (convert) | 14 mW | 4.61 | 3.93 | 5.56 | met (typ is judged) |
| Phase change between comparisons while converting (convert) | 80 ps | 289 | 180 | 574 | missed |
| Track-and-hold settling to 1 mV (th) | 250 ns | 65.9 | 71.2 | 60.2 | met |
| OTA loop phase margin (th) | 60 deg | 75.6 | 75.9 | 74.7 | met |
| OTA loop gain, smallest over 0.6 to 1.6 V (th) | 70 dB | 74.6 | 74.4 | 73.6 | met |
| Reference span shift, vddh + 0.1 V (psr) | 0.5 LSB | 0.095 | 0.059 | 0.088 | met |
| Ramp current shift, vddh + 0.1 V (ramp) | 0.06% | 0.012 | 0.016 | 0.012 | met |
| Ramp trim margin, worst of 4 mismatch samples (ramp) | 1.4% | 11.6 | 3.74 | 2.31 | met |
| Fine-bin DNL, worst of 10 mismatch samples (finebins) | 0.3 LSB | 0.46 | 1.04 | 0.296 | missed at typ and slow |
| Ring start from a supply ramp (ringstart) | 100 ns | 34.5 | 43.8 | 32.5 | met |
| Join: codes that disagree with their strobe time, 2 samples (join) | 0 | 0, 44 | 0, 47 | 0, 46 | missed in sample 2 |
| Range: strobe delay spread at the ends (range) | 60 ps | 27.1 | 24.8 | 23.3 | met |
| Range: wrong clamps at the ends, through counters and read-out (range) | 0 | 0 | 0 | 0 | met |
| Comparator delay (comp) | 3 ns | 2.39 | 2.50 | 2.36 | met |
| Comparator recovery (comp) | 5 ns | 3.50 | 4.39 | 3.27 | met |
| Comparator delay spread over the input range (comp) | 60 ps | 8.3 | 6.3 | 12.0 | met |
| Ramp output resistance, smallest over the swing (ramp) | 35 MOhm min | 59.4 | 56.0 | 46.1 | met |
| Ramp reset to 0.1 mV (ramp) | 7 ns | 6.61 | 6.88 | 6.53 | met |
| Ring lock point (ring) | 0.35 to 0.85 V | 0.621 | 0.759 | 0.401 | met |
| Ring tuning gain at lock (ring) | 300 to 400 MHz/V | 380 | 384 | 336 | met |
| Logic reset and sequence, failures and unknown outputs (logic, Icarus and transistors) | 0 | 0, 0 | | | met |
| Lock time, loop margin, model INL, DNL, missing codes, model agreement | | | | | model not built |
| Logic flow slack and violations | | | | | flow not built |

The convert bench starts locked at a frame boundary and judges five pixels ordered
-0.4, 0.4, 0, 0.8 and -0.8 V, so that a code near the top is followed by one near the
bottom. At typical they read 282, 674, 478, 871 and 86, at slow 318, 751, 535, 967 and
103, and at fast 252, 600, 422, 775 and 72 (no calibration, mid trim, nominal offset).
The loop's static phase offset, where a comparison leaves no net pump charge, is
0.59 ns at typical, -0.36 ns at slow and 1.38 ns at fast. The phase then moves by up to
0.57 ns between comparisons because the tracking latch loads the taps more than a
holding one, so the ring runs slower in a frame whose bank fires late. The join misses
are all in one mismatch sample, where tap 0's latch decides about 0.7 LSB off, and every
count agrees with its fine state. The power figure leaves out the counters, prescaler
and logic, which run as digital models. The convert deck holds 644 transistors against
a 560 budget.

The whole `.ci/run` of that commit took 34 minutes on 8 cores and 245 CPU-minutes,
against a budget of 180 for the sign-off. In corner runs of each bench on the same
design, convert took 33 to 34 CPU-minutes a corner, join 19 to 21, range 15, finebins 3,
and every other bench under 2.5. The failures and their causes are in
doc/failures.rst, and every row not met, with the parts of the specification not built
yet, is listed with its reason in `signoff/pending`, which CI prints.

## Using it

Two commands do everything on a fresh machine:

| Command | What it does |
|---|---|
| `make convert` | Runs the five-point conversion at typical and prints the codes. |
| `make test` | Runs CI: lints and builds the logic, checks generated netlists, runs the Python tests and then `signoff run signoff/yelsa.toml` whole. |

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
| `doc/` | Design review table and notes on design failures. |
