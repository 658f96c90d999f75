# Crossings

Written by doc/crossings.py from `make crossings` (run of 022e43b on 2026-12-25, stopped before its mult_dc runs finished). Each block's shortest bench ran once on the schematic at the crossed corners of benches/sweeps/crossings.toml and was judged against the rows of signoff/sortapsense.toml. These runs are outside CI. 9 entries missed or not judged.

| bench | corner | row | verdict | figure (limit) |
|---|---|---|---|---|
| bpf_ac | ff_hot_low | bpf_hp | met | 223.016 Hz (at least 200, at most 500) |
| bpf_ac | ff_hot_low | bpf_lp | met | 1129.569 Hz (at least 1050, at most 1950) |
| bpf_ac | ff_hot_low | bpf_ratio | met | 5.064973 (at least 4.5, at most 5.5) |
| bpf_ac | ff_hot_low | bpf_gain | met | 1.827566 dB (at least 1.5, at most 3.5) |
| bpf_ac | ff_hot_low | bpf_linear | met | 600 mV (at least 400) |
| bpf_ac | ff_hot_low | bpf_swing | met | 360.441 mV (at least 340) |
| bpf_ac | ff_hot_low | bpf_psi_factor | missed | 0.8475096 (at least 0.9, at most 1.15) |
| bpf_ac | ff_hot_low | bpf_current | met | 43.7153 nA (at most 50) |
| bpf_ac | ss_cold_high | bpf_hp | met | 324.4878 Hz (at least 200, at most 500) |
| bpf_ac | ss_cold_high | bpf_lp | met | 1575.353 Hz (at least 1050, at most 1950) |
| bpf_ac | ss_cold_high | bpf_ratio | met | 4.854879 (at least 4.5, at most 5.5) |
| bpf_ac | ss_cold_high | bpf_gain | met | 2.59298 dB (at least 1.5, at most 3.5) |
| bpf_ac | ss_cold_high | bpf_linear | met | 600 mV (at least 400) |
| bpf_ac | ss_cold_high | bpf_swing | met | 432.599 mV (at least 340) |
| bpf_ac | ss_cold_high | bpf_psi_factor | met | 1.14612 (at least 0.9, at most 1.15) |
| bpf_ac | ss_cold_high | bpf_current | met | 48.6869 nA (at most 50) |
| bpf_ac | ss_hot_low | bpf_hp | met | 255.801 Hz (at least 200, at most 500) |
| bpf_ac | ss_hot_low | bpf_lp | met | 1268.23 Hz (at least 1050, at most 1950) |
| bpf_ac | ss_hot_low | bpf_ratio | met | 4.957877 (at least 4.5, at most 5.5) |
| bpf_ac | ss_hot_low | bpf_gain | met | 2.410658 dB (at least 1.5, at most 3.5) |
| bpf_ac | ss_hot_low | bpf_linear | met | 600 mV (at least 400) |
| bpf_ac | ss_hot_low | bpf_swing | met | 433.556 mV (at least 340) |
| bpf_ac | ss_hot_low | bpf_psi_factor | met | 0.911985 (at least 0.9, at most 1.15) |
| bpf_ac | ss_hot_low | bpf_current | met | 48.6079 nA (at most 50) |
| bpf_ac | tt_bcs | bpf_hp | met | 312.185 Hz (at least 200, at most 500) |
| bpf_ac | tt_bcs | bpf_lp | met | 1530.34 Hz (at least 1050, at most 1950) |
| bpf_ac | tt_bcs | bpf_ratio | met | 4.902029 (at least 4.5, at most 5.5) |
| bpf_ac | tt_bcs | bpf_gain | met | 2.474155 dB (at least 1.5, at most 3.5) |
| bpf_ac | tt_bcs | bpf_linear | met | 600 mV (at least 400) |
| bpf_ac | tt_bcs | bpf_swing | met | 419.479 mV (at least 340) |
| bpf_ac | tt_bcs | bpf_psi_factor | met | 1.045199 (at least 0.9, at most 1.15) |
| bpf_ac | tt_bcs | bpf_current | met | 46.8677 nA (at most 50) |
| bpf_ac | tt_wcs | bpf_hp | met | 260.09 Hz (at least 200, at most 500) |
| bpf_ac | tt_wcs | bpf_lp | met | 1295.93 Hz (at least 1050, at most 1950) |
| bpf_ac | tt_wcs | bpf_ratio | met | 4.982621 (at least 4.5, at most 5.5) |
| bpf_ac | tt_wcs | bpf_gain | met | 2.1835 dB (at least 1.5, at most 3.5) |
| bpf_ac | tt_wcs | bpf_linear | met | 600 mV (at least 400) |
| bpf_ac | tt_wcs | bpf_swing | met | 359.082 mV (at least 340) |
| bpf_ac | tt_wcs | bpf_psi_factor | missed | 0.8620169 (at least 0.9, at most 1.15) |
| bpf_ac | tt_wcs | bpf_current | met | 46.8703 nA (at most 50) |
| diff_ac | ff_hot_low | all | not judged (exit 0): Not a sign-off. Schematic of bpf, diff, mult, sub, idac and 1 more; runs in build/crossings/run.diff_ac.ff_hot_low/spec | |
| diff_ac | ss_cold_high | all | not judged (exit 0): Not a sign-off. Schematic of bpf, diff, mult, sub, idac and 1 more; runs in build/crossings/run.diff_ac.ss_cold_high/spec | |
| diff_ac | ss_hot_low | all | not judged (exit 0): Not a sign-off. Schematic of bpf, diff, mult, sub, idac and 1 more; runs in build/crossings/run.diff_ac.ss_hot_low/spec | |
| diff_ac | tt_bcs | all | not judged (exit 0): Not a sign-off. Schematic of bpf, diff, mult, sub, idac and 1 more; runs in build/crossings/run.diff_ac.tt_bcs/spec | |
| diff_ac | tt_wcs | all | not judged (exit 0): Not a sign-off. Schematic of bpf, diff, mult, sub, idac and 1 more; runs in build/crossings/run.diff_ac.tt_wcs/spec | |
| headroom | ff_hot_low | headroom_wi | missed | 1.849867 UT (at least 4) |
| headroom | ff_hot_low | headroom_cascode | met | 461.9588 mV (at least 0) |
| headroom | ss_cold_high | headroom_wi | met | 8.982961 UT (at least 4) |
| headroom | ss_cold_high | headroom_cascode | met | 340.5154 mV (at least 0) |
| headroom | ss_hot_low | headroom_wi | met | 5.194137 UT (at least 4) |
| headroom | ss_hot_low | headroom_cascode | met | 274.1825 mV (at least 0) |
| headroom | tt_bcs | headroom_wi | met | 5.228313 UT (at least 4) |
| headroom | tt_bcs | headroom_cascode | met | 391.5509 mV (at least 0) |
| headroom | tt_wcs | headroom_wi | met | 5.228301 UT (at least 4) |
| headroom | tt_wcs | headroom_cascode | met | 391.5515 mV (at least 0) |
| lna_ac | ff_hot_low | gain | met | 35.27448 dB (at least 34, at most 38) |
| lna_ac | ff_hot_low | band_low | met | 2.922074 Hz (at least 2, at most 20) |
| lna_ac | ff_hot_low | band_high | met | 29766.52 Hz (at least 7000) |
| lna_ac | ss_cold_high | gain | met | 35.36132 dB (at least 34, at most 38) |
| lna_ac | ss_cold_high | band_low | met | 9.068672 Hz (at least 2, at most 20) |
| lna_ac | ss_cold_high | band_high | met | 36169.13 Hz (at least 7000) |
| lna_ac | ss_hot_low | gain | met | 35.4808 dB (at least 34, at most 38) |
| lna_ac | ss_hot_low | band_low | not measured | 1 of 1 runs gave no value: at ss_hot_low, f_low_hz has no value: its measure found nothing, or it is not one finite real number; see build/crossings/run.lna_ac.ss_hot_low/spec/lna_ac/ss_hot_low/run.log |
| lna_ac | ss_hot_low | band_high | met | 20988.46 Hz (at least 7000) |
| lna_ac | tt_bcs | gain | met | 35.32257 dB (at least 34, at most 38) |
| lna_ac | tt_bcs | band_low | met | 5.335201 Hz (at least 2, at most 20) |
| lna_ac | tt_bcs | band_high | met | 36681.27 Hz (at least 7000) |
| lna_ac | tt_wcs | gain | met | 35.33259 dB (at least 34, at most 38) |
| lna_ac | tt_wcs | band_low | met | 4.367394 Hz (at least 2, at most 20) |
| lna_ac | tt_wcs | band_high | met | 30712.34 Hz (at least 7000) |
| mult_dc | ss_hot_low | mult_fwd_bias | met | 0.104885 V (at most 0.15) |
| ota_stb | ff_hot_low | ota_pm | met | 95.63333 deg (at least 55) |
| ota_stb | ss_cold_high | ota_pm | met | 94.79637 deg (at least 55) |
| ota_stb | ss_hot_low | ota_pm | met | 95.94804 deg (at least 55) |
| ota_stb | tt_bcs | ota_pm | met | 95.62589 deg (at least 55) |
| ota_stb | tt_wcs | ota_pm | met | 94.9157 deg (at least 55) |
