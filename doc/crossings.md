# Crossings

The pulse and release benches at the skewed process corners sf and fs, each at 1.71 V and 1.89 V,
-40 C and 85 C, with the blocks' schematics and wire loads and the PA core extracted. Written by
`scripts/crossings_table.py` from the post logs of `make crossings` (build/signoff/crossings/spec).

| figure | point | value | limit | status |
|---|---|---|---|---|
| pulse.band_rej_db | sf temp -40.0 vdd 1.71 | not measured, 4 of 8 windows not at rest | at least 15 dB | missed |
| pulse.band_rej_db | sf temp -40.0 vdd 1.89 | 15.34 dB | at least 15 dB | met |
| pulse.band_rej_db | sf temp 85.0 vdd 1.71 | 14.89 dB | at least 15 dB | missed |
| pulse.band_rej_db | sf temp 85.0 vdd 1.89 | 15.06 dB | at least 15 dB | met |
| pulse.band_rej_db | fs temp -40.0 vdd 1.71 | 17.22 dB | at least 15 dB | met |
| pulse.band_rej_db | fs temp -40.0 vdd 1.89 | 16.33 dB | at least 15 dB | met |
| pulse.band_rej_db | fs temp 85.0 vdd 1.71 | not measured, 2 of 8 windows not at rest | at least 15 dB | missed |
| pulse.band_rej_db | fs temp 85.0 vdd 1.89 | 10.91 dB | at least 15 dB | missed |
| release.skew_ps | sf temp -40.0 vdd 1.71 | 237.9 ps | at most 10 ps | missed |
| release.skew_ps | sf temp -40.0 vdd 1.89 | 191.1 ps | at most 10 ps | missed |
| release.skew_ps | sf temp 85.0 vdd 1.71 | 203.2 ps | at most 10 ps | missed |
| release.skew_ps | sf temp 85.0 vdd 1.89 | 118.2 ps | at most 10 ps | missed |
| release.skew_ps | fs temp -40.0 vdd 1.71 | 85.42 ps | at most 10 ps | missed |
| release.skew_ps | fs temp -40.0 vdd 1.89 | 146.5 ps | at most 10 ps | missed |
| release.skew_ps | fs temp 85.0 vdd 1.71 | 155.7 ps | at most 10 ps | missed |
| release.skew_ps | fs temp 85.0 vdd 1.89 | 37.6 ps | at most 10 ps | missed |

12 of 16 points missed.
