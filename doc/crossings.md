# Crossings

The pulse and release benches at the skewed process corners sf and fs, each at 1.71 V and 1.89 V,
-40 C and 85 C, with the blocks' schematics and wire loads and the PA core extracted. Written by
`scripts/crossings_table.py` from the post logs of `make crossings` (build/signoff/crossings/spec).

| figure | point | value | limit | status |
|---|---|---|---|---|
| pulse.band_rej_db | sf temp -40.0 vdd 1.71 | not measured, 7 of 8 windows not at rest | at least 15 dB | missed |
| pulse.band_rej_db | sf temp -40.0 vdd 1.89 | not measured, 5 of 8 windows not at rest | at least 15 dB | missed |
| pulse.band_rej_db | sf temp 85.0 vdd 1.71 | not measured, 6 of 8 windows not at rest | at least 15 dB | missed |
| pulse.band_rej_db | sf temp 85.0 vdd 1.89 | not measured, 4 of 8 windows not at rest | at least 15 dB | missed |
| pulse.band_rej_db | fs temp -40.0 vdd 1.71 | not measured, 6 of 8 windows not at rest | at least 15 dB | missed |
| pulse.band_rej_db | fs temp -40.0 vdd 1.89 | 20.43 dB | at least 15 dB | met |
| pulse.band_rej_db | fs temp 85.0 vdd 1.71 | not measured, 4 of 8 windows not at rest | at least 15 dB | missed |
| pulse.band_rej_db | fs temp 85.0 vdd 1.89 | not measured, 3 of 8 windows not at rest | at least 15 dB | missed |
| release.skew_ps | sf temp -40.0 vdd 1.71 | 174.7 ps | at most 10 ps | missed |
| release.skew_ps | sf temp -40.0 vdd 1.89 | 411.2 ps | at most 10 ps | missed |
| release.skew_ps | sf temp 85.0 vdd 1.71 | 428 ps | at most 10 ps | missed |
| release.skew_ps | sf temp 85.0 vdd 1.89 | 61.21 ps | at most 10 ps | missed |
| release.skew_ps | fs temp -40.0 vdd 1.71 | 144.5 ps | at most 10 ps | missed |
| release.skew_ps | fs temp -40.0 vdd 1.89 | 316.4 ps | at most 10 ps | missed |
| release.skew_ps | fs temp 85.0 vdd 1.71 | 198.5 ps | at most 10 ps | missed |
| release.skew_ps | fs temp 85.0 vdd 1.89 | 372.5 ps | at most 10 ps | missed |

15 of 16 points missed.
