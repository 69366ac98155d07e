# Crossings

The pulse and release benches at the skewed process corners sf and fs, each at 1.71 V and 1.89 V,
-40 C and 85 C, with the blocks' schematics and wire loads and the PA core extracted. Written by
`scripts/crossings_table.py` from the post logs of `make crossings` (build/signoff/crossings/spec).

| figure | point | value | limit | status |
|---|---|---|---|---|
| pulse.band_rej_db | sf temp -40.0 vdd 1.71 | 13.96 dB | at least 15 dB | missed |
| pulse.band_rej_db | sf temp -40.0 vdd 1.89 | 15.26 dB | at least 15 dB | met |
| pulse.band_rej_db | sf temp 85.0 vdd 1.71 | not measured, 4 of 8 windows not at rest | at least 15 dB | missed |
| pulse.band_rej_db | sf temp 85.0 vdd 1.89 | 17.1 dB | at least 15 dB | met |
| pulse.band_rej_db | fs temp -40.0 vdd 1.71 | 19.8 dB | at least 15 dB | met |
| pulse.band_rej_db | fs temp -40.0 vdd 1.89 | 18.81 dB | at least 15 dB | met |
| pulse.band_rej_db | fs temp 85.0 vdd 1.71 | 12.79 dB | at least 15 dB | missed |
| pulse.band_rej_db | fs temp 85.0 vdd 1.89 | 15.68 dB | at least 15 dB | met |
| release.skew_ps | sf temp -40.0 vdd 1.71 | 128.9 ps | at most 10 ps | missed |
| release.skew_ps | sf temp -40.0 vdd 1.89 | 154.9 ps | at most 10 ps | missed |
| release.skew_ps | sf temp 85.0 vdd 1.71 | 142.9 ps | at most 10 ps | missed |
| release.skew_ps | sf temp 85.0 vdd 1.89 | 84.34 ps | at most 10 ps | missed |
| release.skew_ps | fs temp -40.0 vdd 1.71 | 125.2 ps | at most 10 ps | missed |
| release.skew_ps | fs temp -40.0 vdd 1.89 | 110.8 ps | at most 10 ps | missed |
| release.skew_ps | fs temp 85.0 vdd 1.71 | 142.7 ps | at most 10 ps | missed |
| release.skew_ps | fs temp 85.0 vdd 1.89 | 71.85 ps | at most 10 ps | missed |

11 of 16 points missed.
