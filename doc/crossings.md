# Crossings

Each block's shortest bench at the corners that the specification's ranges allow beyond
the five sign-off corners (definitions in `sweeps/crossings.toml`), all on the schematic.
Written by `make crossings` (`sweeps/crossings.py`); misses are listed as they came.

| Corner | Bench | Row | Verdict | Figure |
|---|---|---|---|---|
| ss_hot | `ota_ac` | dc_gain | missed | 83.4829 dB (at least 84) |
| ss_hot | `booster_ac` | booster_phase_margin | met | 52.9224 deg (at least 45) |
| ss_hot | `booster_ac` | (figures) | printed | ugf_mhz 120.06..287.06 |
| ss_hot | `hold_ac` | phase_margin | met | 79.997 deg (at least 60) |
| ss_hot | `hold_ac` | cm_phase_margin | met | 79.285 deg (at least 45) |
| ss_hot | `noise` | noise | met | 194.951 uV (at most 220) |
| ss_hot | `startup` | startup | met | 0.2407 us (at most 5) |
| ss_hot | `startup` | (figures) | printed | ota_ma 2.0597 |
| ss_hot | `offset` | (figures) | printed | cm_mv -20.652, offset_mv -1.0337e-11 |
| ff_hot_low | `ota_ac` | dc_gain | missed | 82.3889 dB (at least 84) |
| ff_hot_low | `booster_ac` | booster_phase_margin | met | 56.9126 deg (at least 45) |
| ff_hot_low | `booster_ac` | (figures) | printed | ugf_mhz 129.42..294.15 |
| ff_hot_low | `hold_ac` | phase_margin | met | 78.754 deg (at least 60) |
| ff_hot_low | `hold_ac` | cm_phase_margin | met | 78.086 deg (at least 45) |
| ff_hot_low | `noise` | noise | met | 216.43 uV (at most 220) |
| ff_hot_low | `startup` | startup | met | 0.12816 us (at most 5) |
| ff_hot_low | `startup` | (figures) | printed | ota_ma 2.4003 |
| ff_hot_low | `offset` | (figures) | printed | cm_mv 4.1543, offset_mv 3.9283e-11 |
| ff_cold | `ota_ac` | dc_gain | missed | 82.8568 dB (at least 84) |
| ff_cold | `booster_ac` | booster_phase_margin | met | 59.1277 deg (at least 45) |
| ff_cold | `booster_ac` | (figures) | printed | ugf_mhz 118.8..237.85 |
| ff_cold | `hold_ac` | phase_margin | met | 77.645 deg (at least 60) |
| ff_cold | `hold_ac` | cm_phase_margin | met | 82.733 deg (at least 45) |
| ff_cold | `noise` | noise | met | 214.384 uV (at most 220) |
| ff_cold | `startup` | startup | met | 0.339786 us (at most 5) |
| ff_cold | `startup` | (figures) | printed | ota_ma 1.3996 |
| ff_cold | `offset` | (figures) | printed | cm_mv 4.203, offset_mv -1.3656e-10 |
| sf_hot | `ota_ac` | dc_gain | missed | 81.0687 dB (at least 84) |
| sf_hot | `booster_ac` | booster_phase_margin | met | 55.7484 deg (at least 45) |
| sf_hot | `booster_ac` | (figures) | printed | ugf_mhz 100.17..275.49 |
| sf_hot | `hold_ac` | phase_margin | met | 77.307 deg (at least 60) |
| sf_hot | `hold_ac` | cm_phase_margin | met | 80.86 deg (at least 45) |
| sf_hot | `noise` | noise | met | 203.06 uV (at most 220) |
| sf_hot | `startup` | startup | met | 0.166476 us (at most 5) |
| sf_hot | `startup` | (figures) | printed | ota_ma 1.9882 |
| sf_hot | `offset` | (figures) | printed | cm_mv 45.871, offset_mv 4.7991e-11 |
| fs_cold | `ota_ac` | dc_gain | missed | 81.2308 dB (at least 84) |
| fs_cold | `booster_ac` | booster_phase_margin | met | 56.8262 deg (at least 45) |
| fs_cold | `booster_ac` | (figures) | printed | ugf_mhz 112.94..256.22 |
| fs_cold | `hold_ac` | phase_margin | met | 83.044 deg (at least 60) |
| fs_cold | `hold_ac` | cm_phase_margin | met | 82.389 deg (at least 45) |
| fs_cold | `noise` | noise | met | 210.413 uV (at most 220) |
| fs_cold | `startup` | startup | met | 0.275473 us (at most 5) |
| fs_cold | `startup` | (figures) | printed | ota_ma 1.4223 |
| fs_cold | `offset` | (figures) | printed | cm_mv -59.666, offset_mv 4.5086e-12 |
| ss_cold_rc_low | `ota_ac` | dc_gain | missed | 79.1042 dB (at least 84) |
| ss_cold_rc_low | `booster_ac` | booster_phase_margin | met | 55.0215 deg (at least 45) |
| ss_cold_rc_low | `booster_ac` | (figures) | printed | ugf_mhz 106.42..314.05 |
| ss_cold_rc_low | `hold_ac` | phase_margin | met | 61.92 deg (at least 60) |
| ss_cold_rc_low | `hold_ac` | cm_phase_margin | met | 83.113 deg (at least 45) |
| ss_cold_rc_low | `noise` | noise | met | 194.466 uV (at most 220) |
| ss_cold_rc_low | `startup` | startup | met | 0.240649 us (at most 5) |
| ss_cold_rc_low | `startup` | (figures) | printed | ota_ma 1.7799 |
| ss_cold_rc_low | `offset` | (figures) | printed | cm_mv -34.736, offset_mv 6.591e-12 |
| ff_hot_rc_high | `ota_ac` | dc_gain | met | 84.5878 dB (at least 84) |
| ff_hot_rc_high | `booster_ac` | booster_phase_margin | met | 56.9805 deg (at least 45) |
| ff_hot_rc_high | `booster_ac` | (figures) | printed | ugf_mhz 115.65..245.25 |
| ff_hot_rc_high | `hold_ac` | phase_margin | met | 76.856 deg (at least 60) |
| ff_hot_rc_high | `hold_ac` | cm_phase_margin | met | 77.006 deg (at least 45) |
| ff_hot_rc_high | `noise` | noise | met | 215.805 uV (at most 220) |
| ff_hot_rc_high | `startup` | startup | met | 0.090767 us (at most 5) |
| ff_hot_rc_high | `startup` | (figures) | printed | ota_ma 1.741 |
| ff_hot_rc_high | `offset` | (figures) | printed | cm_mv 34.233, offset_mv -9.5132e-12 |

6 of 42 row results are not met.
