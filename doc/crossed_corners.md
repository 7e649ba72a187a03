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

Run on 2026-12-20 with the circuits of this commit (first integrator extracted).

| Bench, figure | Limit | ss_cold_high | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| trim code (RC at code 6) | | 1 (33.4 ns) | 13 (21.1 ns) | 15 (20.1 ns) | 0 (36.9 ns) |
| pm, op-amp 1, 40 / 20 MHz (deg) | 50 | 74.7 / 71.7 | 63.6 / 62.2 | 66.6 / 64.4 | 73.2 / 70.8 |
| pm, op-amp 2, 40 / 20 MHz (deg) | 50 | 67.2 / 71.1 | 54.5 / 60.3 | 58.5 / 63.3 | 65.6 / 70.4 |
| pm, other loops (deg) | 45 | 61.8 | 59.2 | 52.8 | 60.2 |
| lf_ac gain (dB) | 0.5 | 0.06 | 0.14 | 0.06 | 0.06 |
| lf_ac phase (deg) | 3 | 2.60 | 2.27 | 1.04 | 4.39 |
| startup, bias settle (us) | 1 | no figure | 0.30 | 0.33 | no figure |
| fullscale, error at 40 / 20 MHz (% FS) | | -0.12 / -0.12 | 0.49 / 0.50 | -0.14 / -0.14 | 0.34 / 0.35 |
| retiming, skew asymmetry (ps) | 100 | 29.6 | 43.3 | 41.9 | 40.9 |
| retiming, clock to bit (ns) | | 0.51 | 0.49 | 0.82 | 0.38 |

Two things fail at the crossings. The loop-filter phase reaches 4.39 degrees at ff_passives_high,
beyond the 4.00 degrees of the locked corners; it is the same mode mismatch of op-amp 1 that keeps
lf_phase_match pending. The start-up bench prints no figure at ss_cold_high and ff_passives_high, not
because the bias fails to settle but because its check of each core current against a design law
uses only the resistor and the temperature: the constant-gm current also follows the transistors'
mobility, so with slow devices and a high supply, or fast devices and high resistors, the currents
end 11 to 15% off the law's value and the bench refuses them. The law needs the process term before
this check can hold at the crossings; until then the case is listed in signoff/pending.

## Comparator at two crossings

The comparator bench ran at the two low-supply crossings, ss_passives_low and ff_hot_low, and was
stopped by the configuration's 10-minute limit in the 20 MHz part, so neither run prints its row
figures. What it printed before the stop, for the 40 MHz mode:

| Crossing | Thresholds at op-amp 2's common mode | With the common mode 30 mV off | Decision time |
|---|---|---|---|
| ss_passives_low | within 3 mV | up to 21 mV (comparators 0 and 6) | 1.67 to 2.97 ns |
| ff_hot_low | within 3 mV | up to 27 mV (comparator 6); comparator 0 still low at 3 mV over its threshold | 0.65 to 0.70 ns |

At ss_passives_low the middle comparator takes 2.97 ns against the 3 ns row, so the crossing with
slow devices, low passives and 1.62 V is the quantizer's tightest case for decision time. The other
two crossings were not run.
