# Crossed corners

The locked corners pair slow devices with a low supply, cold and high passives (ss) and fast devices
with a high supply, hot and low passives (ff). The supply and temperature ranges also allow the
crossings below, and the kit's resistors and capacitors move independently of the transistors. We
run each block's shortest bench once at each crossing with `make crossed`, outside CI, on the
configuration signoff/crossed/crossed.toml. The locked corners stay as they are.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_high | ss | 1.98 V | -40 C | high |
| ff_hot_low | ff | 1.62 V | 85 C | low |
| ss_passives_low | ss | 1.62 V | -40 C | low |
| ff_passives_high | ff | 1.98 V | 85 C | high |

## Results

Run on 2026-12-20 with the circuits of commit a40e22c (first integrator extracted), each bench once
at each crossing, in parallel with the same `signoff sim` calls as `make crossed`.

| Bench, figure | Limit | ss_cold_high | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| trim code (RC at code 6) | | 1 (33.5 ns) | 13 (21.2 ns) | 15 (20.2 ns) | 0 (37.0 ns) |
| pm, op-amp 1, 40 / 20 MHz (deg) | 50 | 72.8 / 69.6 | 62.1 / 59.6 | 64.6 / 62.1 | 71.5 / 68.2 |
| pm, op-amp 2, 40 / 20 MHz (deg) | 50 | 79.4 / 79.0 | 67.6 / 66.4 | 72.1 / 71.8 | 79.0 / 77.4 |
| pm, other loops (deg) | 45 | 54.3 | 61.4 | 48.8 | 54.4 |
| lf_ac gain (dB) | 0.5 | 0.23 | 0.15 | 0.12 | 0.27 |
| lf_ac phase (deg) | 3 | 0.81 | 0.67 | 0.69 | 1.14 |
| startup, bias settle (us) | 1 | no figure | 0.32 | 0.63 | no figure |
| fullscale, error at 40 / 20 MHz (% FS) | | -0.07 / -0.07 | 4.05 / 4.06 | 0.49 / 0.49 | 0.38 / 0.39 |
| fullscale, reference copy term (% FS) | | 0.01 | 3.86 | 0.86 | 0.07 |
| comparator, worst threshold (mV) | 20 | 5 | 5 | 7 | 5 |
| comparator, decision time (ns) | 3 | 1.41 | 0.99 | 1.86 | 0.89 |
| retiming, skew asymmetry (ps) | 100 | 29.6 | 43.3 | 41.9 | 40.9 |
| retiming, clock to bit (ns) | | 0.51 | 0.49 | 0.82 | 0.38 |

The first run of these crossings, on commit b9d9d57, found the loop-filter phase at 4.39 degrees at
ff_passives_high and comparator decisions up to 2.97 ns at ss_passives_low; both hold now (1.14
degrees, 1.86 ns). Two things fail at the crossings now.

The full scale at ff_hot_low (ff, 1.62 V, 85 C, low passives) is 4.05% of FS high, from the reference
copy term alone (3.86%); it was 0.49% with the earlier W80 L8 copies. The longer W50 L20 copies
chosen for matching need more drain voltage than the pass device has left there: an operating
point of the full-scale deck at that crossing puts its drain at 1.19 V (its cascode in triode under
ref_node at 1.10 V) against 1.10 V at DAC1's copy, with 0.91 V of gate drive, so the pass device
enters triode and the V-to-I loop raises every copy's current.
The start-up bench's DAC reference at that crossing also ends 2.9% over its design value. It is on
the pending list (fullscale_crossed) and is not mended yet.

The start-up bench prints no figure at ss_cold_high and ff_passives_high, not because the bias fails
to settle but because its check of each core current against a design law uses only the resistor and
the temperature: the constant-gm current also follows the transistors' mobility, so with slow devices
and a high supply, or fast devices and high resistors, the currents end 11 to 15% off the law's value
and the bench refuses them. The law needs the process term before this check can hold at the
crossings; until then the case is listed in signoff/pending.
