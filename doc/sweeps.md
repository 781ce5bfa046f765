# Sweeps

The longer runs outside CI, from `make sweeps` (`sweeps/sweeps.py`), with the OTA core from
its extracted layout and the other blocks from their schematics, at commit d6500c4.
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
| tt | 7 | 1.0938 | 86.04 | 85.23 | -86.04 |
| tt | 15 | 2.3438 | 79.89 | 79.08 | -79.89 |
| tt | 23 | 3.5938 | 76.17 | 75.32 | -76.17 |
| tt | 31 | 4.8438 | 73.63 | 72.8 | -73.63 |
| ss_cold | 7 | 1.0938 | 77.02 | 76.66 | -77.02 |
| ss_cold | 15 | 2.3438 | 70.53 | 70.24 | -70.52 |
| ss_cold | 23 | 3.5938 | 66.9 | 66.59 | -66.9 |
| ss_cold | 31 | 4.8438 | 64.32 | 64.02 | -64.32 |

## Whole-circuit power-up at tt

A 1 us VDD ramp with the clock running, `rst_n` released 5 us after VDD settles; the held
common mode is read against `vcm` in the ninth and sixteenth holds after release. `signoff sim sweeps/sweeps.toml power_up --corner tt --out build/sweeps/power_up`

| Figure | Value |
|---|---|
| held common mode less vcm, ninth hold (mV) | 0.03832 |
| the same, sixteenth hold (mV) | 0.03482 |
| ninth less sixteenth (mV) | 0.003504 |
| held difference, ninth hold (V) | 0.02957 |

## Booster references' shift over mismatch

Each booster's regulated node less its reference, held at zero input, over the fixed-seed
mismatch samples of `offset` at tt. `signoff sim sweeps/sweeps.toml offset --corner tt --out build/sweeps/reference_shift --samples 30 -j 4`

| Booster | Samples | Mean (mV) | 3 sigma (mV) |
|---|---|---|---|
| booster_n | 60 | 0.298 | 3.47 |
| booster_p | 60 | -0.744 | 2.8 |
