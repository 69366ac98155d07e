* Model parameters at tt, as the model bench fits them; each run of the bench writes its own copy
.param dco_f=3.4944e9 dco_drv=3 dco_cap=41 dco_g0=2.5e9 dco_gu=0.6e9 dco_cu=0.0067 dco_n_start=3 dco_sharp=4
.param dco_delay=0.1n
.param pa_units=255 pa_r_up=3000 pa_r_down=3000 pa_v_switch=0.9 pa_r_pc=50 pa_r_pd=50 pa_c_na=150f pa_c_nb=150f
.param c_couple=2p c_out=0.6p mismatch=0
.param on_rise=0.55n on_fall=2.55n pc_rise=0.2n pc_fall=2.7n pd_fall=0.2n pd_rise=2.7n odd_lag=0.06n
