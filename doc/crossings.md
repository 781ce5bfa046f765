# Crossings

Each block's shortest bench at the corners that the specification's ranges allow beyond
the five sign-off corners (definitions in `sweeps/crossings.toml`), with the OTA core from its
extracted layout (in `booster_ac` from its schematic) and the other blocks from their schematics.
Written by `make crossings` (`sweeps/crossings.py`) at commit d6500c4; misses are listed as they came.

| Corner | Bench | Row | Verdict | Figure |
|---|---|---|---|---|
| ss_hot | `ota_ac` | dc_gain | met | 90.9458 dB (at least 84) |
| ss_hot | `ota_ac` | (figures) | printed | gain_fs_db 83.15, stack_margin_v 0.0076, boost_gain 48.5, boost_gain_fs 46.52 |
| ss_hot | `booster_ac` | booster_phase_margin | met | 57.9028 deg (at least 45) |
| ss_hot | `booster_ac` | (figures) | printed | ugf_mhz 122.2 |
| ss_hot | `hold_ac` | phase_margin | met | 76.593 deg (at least 60) |
| ss_hot | `hold_ac` | cm_phase_margin | met | 71.014 deg (at least 45) |
| ss_hot | `noise` | noise | met | 127.787 uV (at most 220) |
| ss_hot | `noise` | (figures) | printed | hold_uv 120.8, sampled_uv 41.78 |
| ss_hot | `startup` | startup | met | 0.669086 us (at most 5) |
| ss_hot | `startup` | (figures) | printed | ota_ma 3.084 |
| ss_hot | `offset` | (figures) | printed | cm_mv 11.53, offset_mv -0.002589 |
| ff_hot_low | `ota_ac` | dc_gain | met | 87.3451 dB (at least 84) |
| ff_hot_low | `ota_ac` | (figures) | printed | gain_fs_db 81.42, stack_margin_v 0.0244, boost_gain 47.28, boost_gain_fs 46.43 |
| ff_hot_low | `booster_ac` | booster_phase_margin | met | 57.1895 deg (at least 45) |
| ff_hot_low | `booster_ac` | (figures) | printed | ugf_mhz 131.6 |
| ff_hot_low | `hold_ac` | phase_margin | met | 75.955 deg (at least 60) |
| ff_hot_low | `hold_ac` | cm_phase_margin | met | 68.605 deg (at least 45) |
| ff_hot_low | `noise` | noise | met | 145.243 uV (at most 220) |
| ff_hot_low | `noise` | (figures) | printed | hold_uv 139.1, sampled_uv 41.85 |
| ff_hot_low | `startup` | startup | met | 0.513658 us (at most 5) |
| ff_hot_low | `startup` | (figures) | printed | ota_ma 3.551 |
| ff_hot_low | `offset` | (figures) | printed | cm_mv 12.25, offset_mv -0.003369 |
| ff_cold | `ota_ac` | dc_gain | met | 86.4998 dB (at least 84) |
| ff_cold | `ota_ac` | (figures) | printed | gain_fs_db 85.57, stack_margin_v 0.0294, boost_gain 64.47, boost_gain_fs 64.06 |
| ff_cold | `booster_ac` | booster_phase_margin | met | 55.6039 deg (at least 45) |
| ff_cold | `booster_ac` | (figures) | printed | ugf_mhz 110.1 |
| ff_cold | `hold_ac` | phase_margin | met | 72.99 deg (at least 60) |
| ff_cold | `hold_ac` | cm_phase_margin | met | 64.148 deg (at least 45) |
| ff_cold | `noise` | noise | met | 142.655 uV (at most 220) |
| ff_cold | `noise` | (figures) | printed | hold_uv 137, sampled_uv 39.69 |
| ff_cold | `startup` | startup | met | 1.1277 us (at most 5) |
| ff_cold | `startup` | (figures) | printed | ota_ma 2.154 |
| ff_cold | `offset` | (figures) | printed | cm_mv -7.864, offset_mv 0.0005355 |
| sf_hot | `ota_ac` | dc_gain | met | 90.1966 dB (at least 84) |
| sf_hot | `ota_ac` | (figures) | printed | gain_fs_db 83.84, stack_margin_v 0.0302, boost_gain 43.39, boost_gain_fs 40.49 |
| sf_hot | `booster_ac` | booster_phase_margin | met | 57.7503 deg (at least 45) |
| sf_hot | `booster_ac` | (figures) | printed | ugf_mhz 118.9 |
| sf_hot | `hold_ac` | phase_margin | met | 75.717 deg (at least 60) |
| sf_hot | `hold_ac` | cm_phase_margin | met | 70.302 deg (at least 45) |
| sf_hot | `noise` | noise | met | 134.671 uV (at most 220) |
| sf_hot | `noise` | (figures) | printed | hold_uv 128.5, sampled_uv 40.28 |
| sf_hot | `startup` | startup | met | 0.818249 us (at most 5) |
| sf_hot | `startup` | (figures) | printed | ota_ma 2.936 |
| sf_hot | `offset` | (figures) | printed | cm_mv 7.875, offset_mv -0.001946 |
| fs_cold | `ota_ac` | dc_gain | met | 86.9028 dB (at least 84) |
| fs_cold | `ota_ac` | (figures) | printed | gain_fs_db 85.87, stack_margin_v 0.029, boost_gain 65.19, boost_gain_fs 64.86 |
| fs_cold | `booster_ac` | booster_phase_margin | met | 54.1308 deg (at least 45) |
| fs_cold | `booster_ac` | (figures) | printed | ugf_mhz 114.5 |
| fs_cold | `hold_ac` | phase_margin | met | 75.426 deg (at least 60) |
| fs_cold | `hold_ac` | cm_phase_margin | met | 64.132 deg (at least 45) |
| fs_cold | `noise` | noise | met | 138.804 uV (at most 220) |
| fs_cold | `noise` | (figures) | printed | hold_uv 132.5, sampled_uv 41.24 |
| fs_cold | `startup` | startup | met | 1.03324 us (at most 5) |
| fs_cold | `startup` | (figures) | printed | ota_ma 2.304 |
| fs_cold | `offset` | (figures) | printed | cm_mv -5.49, offset_mv 0.0002183 |
| ss_cold_rc_low | `ota_ac` | dc_gain | met | 92.9027 dB (at least 84) |
| ss_cold_rc_low | `ota_ac` | (figures) | printed | gain_fs_db 91.01, stack_margin_v 0.0125, boost_gain 51.05, boost_gain_fs 49.05 |
| ss_cold_rc_low | `booster_ac` | booster_phase_margin | met | 55.5352 deg (at least 45) |
| ss_cold_rc_low | `booster_ac` | (figures) | printed | ugf_mhz 141.6 |
| ss_cold_rc_low | `hold_ac` | phase_margin | met | 70.138 deg (at least 60) |
| ss_cold_rc_low | `hold_ac` | cm_phase_margin | met | 69.564 deg (at least 45) |
| ss_cold_rc_low | `noise` | noise | met | 128.809 uV (at most 220) |
| ss_cold_rc_low | `noise` | (figures) | printed | hold_uv 121, sampled_uv 44.07 |
| ss_cold_rc_low | `startup` | startup | met | 1.02111 us (at most 5) |
| ss_cold_rc_low | `startup` | (figures) | printed | ota_ma 2.76 |
| ss_cold_rc_low | `offset` | (figures) | printed | cm_mv -1.612, offset_mv -0.0003327 |
| ff_hot_rc_high | `ota_ac` | dc_gain | met | 86.1762 dB (at least 84) |
| ff_hot_rc_high | `ota_ac` | (figures) | printed | gain_fs_db 85.07, stack_margin_v 0.0562, boost_gain 47.23, boost_gain_fs 45.92 |
| ff_hot_rc_high | `booster_ac` | booster_phase_margin | met | 57.7528 deg (at least 45) |
| ff_hot_rc_high | `booster_ac` | (figures) | printed | ugf_mhz 102.5 |
| ff_hot_rc_high | `hold_ac` | phase_margin | met | 74.659 deg (at least 60) |
| ff_hot_rc_high | `hold_ac` | cm_phase_margin | met | 67.28 deg (at least 45) |
| ff_hot_rc_high | `noise` | noise | met | 142.08 uV (at most 220) |
| ff_hot_rc_high | `noise` | (figures) | printed | hold_uv 137.3, sampled_uv 36.47 |
| ff_hot_rc_high | `startup` | startup | met | 0.406046 us (at most 5) |
| ff_hot_rc_high | `startup` | (figures) | printed | ota_ma 2.628 |
| ff_hot_rc_high | `offset` | (figures) | printed | cm_mv -4.188, offset_mv -0.01585 |

0 of 42 row results are not met.
