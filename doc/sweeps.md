# Sweeps

The longer runs outside CI, from `make sweeps` (`sweeps/sweeps.py`), with the OTA core from
its extracted layout and the other blocks from their schematics, at commit 0b1b727.
Misses stand as they came.

## Sampler on-resistance at ss_cold

`signoff sim sweeps/sweeps.toml sampler_ron --corner ss_cold --out build/sweeps/sampler_ron`

| Figure | Value |
|---|---|
| ron_600 | 4.09 |
| ron_700 | 5.583 |
| ron_800 | 9.799 |
| ron_900 | 29.08 |
| ron_1000 | 51.33 |
| ron_1100 | 38.81 |
| ron_1200 | 30.29 |
| ron_max_ratio | 2.05 |
| ron_mean | 25.16 |
| ron_min_ratio | 0.1626 |
| ron_worst_ratio | 2.05 |

## SFDR against input frequency

`sample` (64 coherent samples, 1.2 Vpp differential) with the tone in bin k of 64 at 10 MS/s,
each run `signoff sim sweeps/sweeps.toml sample --corner C --samples 0 --at fin=F`.

| Corner | k | fin (MHz) | SFDR (dB) | SNDR (dB) | HD3 (dBc) |
|---|---|---|---|---|---|
| tt | 7 | 1.0938 | 86.06 | 85.19 | -86.06 |
| tt | 15 | 2.3438 | 79.76 | 78.89 | -79.76 |
| tt | 23 | 3.5938 | 76.12 | 75.22 | -76.12 |
| tt | 31 | 4.8438 | 73.59 | 72.75 | -73.59 |
| ss_cold | 7 | 1.0938 | 77.06 | 76.69 | -77.06 |
| ss_cold | 15 | 2.3438 | 70.48 | 70.18 | -70.48 |
| ss_cold | 23 | 3.5938 | 66.72 | 66.44 | -66.72 |
| ss_cold | 31 | 4.8438 | 64.16 | 63.83 | -64.16 |

## Whole-circuit power-up at tt

A 1 us VDD ramp with the clock running, `rst_n` released 5 us after VDD settles; the held
common mode is read against `vcm` in the ninth and sixteenth holds after release. `signoff sim sweeps/sweeps.toml power_up --corner tt --out build/sweeps/power_up`

| Figure | Value |
|---|---|
| held common mode less vcm, ninth hold (mV) | 0.07357 |
| the same, sixteenth hold (mV) | 0.08169 |
| ninth less sixteenth (mV) | 0.008127 |
| held difference, ninth hold (V) | 0.02865 |

## Booster references' shift over mismatch

Each booster's regulated node less its reference, held at zero input, over the fixed-seed
mismatch samples of `offset` at tt. `signoff sim sweeps/sweeps.toml offset --corner tt --out build/sweeps/reference_shift --samples 30 -j 8`

| Booster | Samples | Mean (mV) | 3 sigma (mV) |
|---|---|---|---|
| booster_n | 60 | 0.777 | 3.6 |
| booster_p | 60 | -0.684 | 2.93 |
