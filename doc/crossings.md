# Corner crossings

The sign-off corners move process, supply, temperature and passives together: slow is ss at
1.08 V, 3.0 V and -20 C with worst-case passives, fast is ff at 1.32 V, 3.6 V and 85 C with
best-case ones. The specification's ranges also allow the combinations in between, so each
block's shortest bench is run once more, outside CI, at the crossings below. The configuration
is `benches/crossings.toml`, which copies the sign-off rows of these benches, and `make
crossings` runs it (`CROSSINGS_JOBS` sets how many simulations run at once, 2 by default).

| Crossing | Process | vdd (V) | vddh (V) | Temperature (C) | res, cap, hbt |
|---|---|---|---|---|---|
| ss_cold_low_typres | ss | 1.08 | 3.0 | -20 | typical |
| ff_hot_low | ff | 1.08 | 3.0 | 85 | bcs |
| ss_hot_low | ss | 1.08 | 3.0 | 85 | wcs |
| tt_passives_wcs | tt | 1.2 | 3.3 | 27 | wcs |
| tt_passives_bcs | tt | 1.2 | 3.3 | 27 | bcs |

Slow and cold with typical passives, fast and hot at low supply, and typical transistors with
each extreme of the passives are the cases the specification names. Slow and hot at low supply
is added because it is the slowest case for the hv switches and the comparator. The benches are
th, ramp, comp, ring, ringstart, pump, pump_gain, psr and finebins (three mismatch samples in
place of the sign-off's ten). Convert, join and range are too long for this set.

## Results

`make crossings CROSSINGS_JOBS=1` on 2026-12-23, on the schematic. It ended with SIGNOFF FAIL:
14 of the 17 rows held at every crossing, and the spec check took 3212 CPU-seconds. Figures with
mismatch samples are given as min to max; a failed row is marked with its limit.

| Row (bench) | Limit | ss_cold_low_typres | ff_hot_low | ss_hot_low | tt_passives_wcs | tt_passives_bcs |
|---|---|---|---|---|---|---|
| th_settling (th), ns | max 250 | 63.3 | 59.6 | 78.2 | 73.9 | 57.6 |
| ota_phase_margin (th), deg | min 60 | 74.6 | 74.0 | 76.3 | 76.8 | 74.1 |
| ota_dc_gain (th), dB | min 70 | 74.4 | 73.8 | 73.2 | 74.5 | 74.6 |
| ramp_output_resistance (ramp), MOhm | min 35 | 56.0 | 46.9 | 40.2 | 59.4 | 59.4 |
| ramp_reset (ramp), ns | max 7 | 6.90 | 6.85 | **7.06, missed** | 6.56 | 6.66 |
| ramp_supply_shift (ramp), % | max 0.06 | 0.016 | 0.010 | 0.011 | 0.012 | 0.012 |
| ramp_trim_margin (ramp, 4 samples), % | min 1.4 | 11.6 to 13.6 | 2.35 to 5.85 | 3.83 to 8.39 | 4.44 to 9.48 | 2.27 to 6.01 |
| comparator_delay (comp), ns | max 3 | 2.50 | 2.50 | 2.79 | 2.39 | 2.39 |
| comparator_recovery (comp), ns | max 5 | 4.29 | 3.79 | **5.07, missed** | 3.57 | 3.42 |
| comparator_delay_spread (comp), ps | max 60 | 5.9 | 8.2 | 11.6 | 8.7 | 7.4 |
| ring_lock_point (ring), V | 0.35 to 0.85 | 0.699 | 0.498 | 0.718 | 0.808 | 0.548 |
| ring_tuning_gain (ring), MHz/V | 300 to 400 | **463, missed** | **428, missed** | 391 | 358 | **415, missed** |
| ring_startup (ringstart), ns | max 100 | 44.2 | 46.9 | 70.8 | 37.8 | 34.6 |
| pump_mismatch (pump, 8 samples), % | max 5 | 1.04 to 2.69 | 1.63 to 3.94 | 1.07 to 2.95 | 1.11 to 2.47 | 1.11 to 2.47 |
| pump_gain (pump_gain, 0.6, 0.4 and 0.8 V), uA | 9 to 11 | 9.03 to 9.41 | 9.71 to 10.22 | 9.33 to 9.55 | 9.98 to 10.31 | 9.81 to 10.14 |
| supply_span (psr), LSB | max 0.5 | 0.058 | 0.063 | 0.005 | 0.093 | 0.084 |
| fine_dnl (finebins, 3 samples), LSB | max 0.3 | 0.140 to 0.279 | 0.107 to 0.243 | 0.154 to 0.254 | 0.105 to 0.233 | 0.106 to 0.227 |

Every block worked at every crossing: each bench ran to its end and printed its figures.

After that run the ring stage, converter, ring bias and latch were drawn, and the ring bias's
offset resistor went from 58 to 50 um. The ring bench alone was run again at the crossings on
the extracted cells (`signoff sim benches/crossings.toml ring --corner C`); the other benches
were not, and finebins in particular still shows the earlier ring.

| Row (bench) | Limit | ss_cold_low_typres | ff_hot_low | ss_hot_low | tt_passives_wcs | tt_passives_bcs |
|---|---|---|---|---|---|---|
| ring_lock_point (ring), V | 0.35 to 0.85 | 0.653 | 0.419 | 0.665 | 0.740 | 0.477 |
| ring_tuning_gain (ring), MHz/V | 300 to 400 | **446, missed** | **402, missed** | 394 | 354 | 392 |

The level shifter was then changed so that its release no longer depends on the logic cell
that drives it, and the psr and ramp benches now drive the level shifters from kit cells
(Design failures, Level shifter released only behind a strong driver). Only psr and ramp were
run again, and only at ss_hot_low (`signoff sim benches/crossings.toml BENCH --corner
ss_hot_low`): ramp_release 1.54 ns (max 2.45), supply_span 0.112 LSB, ramp_reset **7.03 ns,
missed**, ramp_output_resistance 40.2 MOhm, ramp_supply_shift 0.011% and ramp_trim_margin 3.99
to 7.32%.

## Rows missed at the crossings

All three are listed in `signoff/pending` under the configuration's name and stay rows of
`benches/crossings.toml`. None was mended, because none of them has a small change that leaves
the other corners alone.

The ring's tuning gain is set mainly by the rppd degeneration resistor of its
voltage-to-current converter, so it follows the resistor corner. With typical passives at ss
and cold it reached 463 MHz/V, and with best-case passives at typical transistors 415 MHz/V,
while the sign-off's slow corner gave 284 MHz/V with worst-case ones. That spread (1.63 to 1)
was wider than the 300 to 400 MHz/V window (1.33 to 1). With the 50 um offset resistor and the
drawn cells the crossings give 354 to 446 MHz/V and the sign-off corners 327 to 378, so two
crossings still miss. The loop's margin must either be shown over 280 to 470 MHz/V, or
the converter needs a gain that does not follow the resistor.

The ramp's reset to 0.1 mV (7.03 ns) and the comparator's recovery (5.07 ns) miss by about 1%
at ss, 85 C and low supply, where the hv devices are slowest. Both rows come from the design
review's budget for the reset state and are not eased here.
