* Written by benches/model.py from its run at tt on the circuits of commit 0a263c5 (PA units 255); each run of the
* model bench writes its own copy in its run folder, so this one only lets the deck run as it stands.
.param dco_f=3.4941e+09 dco_drv=3 dco_cap=41 dco_g0=2.6923276e+09 dco_gu=3.8303239e+08 dco_cu=0.0024581911 
+ dco_n_start=0.91883512 dco_sharp=4 dco_delay=6.5624069e-11 pa_units=255 pa_r_up=4292.34 pa_r_down=3406.74 
+ pa_v_switch=0.9 pa_r_pc=74.6304 pa_r_pd=82.9363 pa_c_na=3.20436e-13 pa_c_nb=2.56114e-13 c_couple=2.07781e-12 
+ c_out=5.3242e-13 on_rise=1.1665929e-09 on_fall=3.1652094e-09 pc_rise=7.9116718e-10 pc_fall=3.250265e-09 
+ pd_fall=7.8651534e-10 pd_rise=3.2480147e-09 odd_lag=9.8389299e-11
.param mismatch=0
