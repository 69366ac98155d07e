* DCO codes and frequency that the tt pulse run trimmed to
.param trim_drv=3 trim_cap=41 trim_f=3494.1e6
