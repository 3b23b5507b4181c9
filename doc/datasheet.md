# YELSA datasheet

YELSA is a 10-bit, 3 MS/s single-slope ADC for a 352x288 image sensor at 25 frames per
second, on IHP SG13G2. Every figure here names the run that made it and whether it comes
from the schematic, an extracted layout or the model. The ring stage, tap converter, ring
bias and latch are drawn and simulated extracted; every other circuit figure is from the
schematic with estimated wire loads and junction areas.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vddh (track-and-hold, ramp, comparator) | 3.0 | 3.3 | 3.6 | V |
| vdd (ring, latches, logic) | 1.08 | 1.2 | 1.32 | V |
| Temperature | -20 | 27 | 85 | C |
| Reference clock | | 3.000 | | MHz |
| Full scale, differential (at slow with the trim fixed, see below) | | 2.0 | | V |
| Input common mode (vcm) | | 1.1 | | V |
| iref, into the bias pin | | 10 | | uA |
| vrl / vrh at mid trim | | 0.5766 / 1.6234 | | V |
| vrl / vrh source impedance | | | 50 | Ohm |
| vra / vrb (10% and 90% references) | | 0.7 / 1.5 | | V |

vrl and vrh supply each ramp reset with about 4 pF times 1.04 V of charge. Behind more than
about 50 Ohm the ramp's start levels move inward by more than the 3-period lead-in, and
pixels near -full scale read 0.

Until the ramp trim calibration is built, the trim is fixed at 32. There the ramp at slow
runs at 2.92 mV/ns a side against the 3.19 mV/ns that full scale needs, 8.4% slow (ramp
bench, sign-off run of 742c511), so pixels near +full scale strobe nothing and read 1023 at
slow. The five-point run at slow still converts +0.8 V.

## Gate-oxide stress

Every hv gate sees up to vddh. At 3.6 V that is 9% over the kit's rated 3.3 V for the
thick-oxide devices, and the level shifters' outputs swing the full vddh. The
specification's supply range requires it, so the stress is stated here rather than
designed out. The convert bench prints the largest gate-to-source or gate-to-drain
voltage of the level shifters' output drivers and of the switches they drive as
`hv_gate_v`: 3.50 V at typical and 3.81 V at fast, where switching edges overshoot the
supply.

## Pins

| Pin | Direction | Domain | Use |
|---|---|---|---|
| vinp, vinn | in | vddh | pixel, differential |
| vra, vrb | in | vddh | calibration references |
| vrl, vrh | in | vddh | ramp start levels |
| vcm | in | vddh | comparator input reset level |
| iref | in | vddh | 10 uA bias reference |
| ref | in | vdd | 3 MHz reference clock |
| blank, rst_n | in | vdd | line blanking and reset of the logic |
| code[9:0], valid | out | vdd | output code, two frames after its sample |

## Performance

Figures from the `signoff run` of commit 742c511 (CI in a clean clone, 2026-12-25), with the
ring stage, tap converter, ring bias and latch drawn and extracted and the rest schematic; the
model figures (INL, DNL, missing codes, lock) come once the model is
built. The full table of rows, with the ones not yet met, is in the README. Power leaves
out the counters, prescaler and logic, which the whole-converter run simulates as
digital models.

| Figure | typ | slow | fast | Unit |
|---|---|---|---|---|
| Resolution | 10 | | | bit |
| Conversion rate | 3 | | | MS/s |
| LSB | 1.953 (306.4 ps) | | | mV |
| Five-point INL (transistors; pixels -0.8, -0.4, 0, +0.4 and +0.8 V) | 0.4 | 1.0 | 0.7 | LSB |
| Fine-bin DNL from DC decision offsets, worst of 10 mismatch samples, drawn cells extracted | 0.159 | 0.304, fails 0.3 | 0.137 | LSB |
| Fine-bin DNL with the running ring strobed, worst of 10 samples | | 0.308, fails 0.3; sample 7 does not lock | 0.201 | LSB |
| Race of the counter gate latches from the nearer fine change where their counter is picked, worst of 2 samples | 1.55 | 1.28 | 1.23 | LSB |
| Power, both supplies, without counters, prescaler and logic | 4.57 | 3.93 | 5.44 | mW |
| Track-and-hold settling to 1 mV | 66.2 | 71.6 | 60.5 | ns |
| OTA loop gain, smallest over the output swing | 74.6 | 74.4 | 73.6 | dB |
| Comparator delay | 2.39 | 2.50 | 2.36 | ns |
| Ring control voltage at lock | 0.604 | 0.758 | 0.375 | V |
| Ring tuning gain at lock | 381 | 380 | 329 | MHz/V |
| Phase pump current through the detector, 0.6 V on the filter | 9.87 | 9.37 | 10.57 | uA |
| Reference span shift for vddh + 0.1 V | 0.085 | 0.113 | 0.084 | LSB |
| Ramp start after ramp_rst falls (reset switches' gate at half vddh) | 1.06 | 1.30 | 0.96 | ns |
| Comparator-input reset open before a path connects | 2.04 | 2.16 | 1.97 | ns |
| Largest hv gate voltage (level shifter drivers and the switches they drive) | 3.50 | 3.18 | 3.81 | V |

Both fine-bin rows fail their 0.3 LSB limit at slow and are open items of the sign-off. With
the running ring strobed, bank b of sample 8 reads 0.308 LSB, half of it the ring's own tap
spacing and most of the rest that bank's tap 2 latch, and sample 7 finds no lock (its ring
reaches 396.6 MHz at 1.062 V of control, and the lock search then leaves the control
range). From DC decision offsets, sample 9 reads 0.304 LSB from one latch at 30.2 mV, and
at slow that bench's search leaves most latches within 15 uV of zero, which a one-latch
deck does not, so its slow figures are not trusted yet.

The loop filter is 76 kOhm in series with 23 pF, with 0.8 pF across, and the phase pump
gives 10 uA. The acquisition pump gives about 92 uA at typical. The loop locks from
either control rail at typical within 7.5 us on transistors (`make loop`), and its
sampled phase margin stays at 52.6 degrees or more over +-10% of R, C and pump current
(`make margin`, an analysis, not a simulation).
