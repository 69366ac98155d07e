model ring start: the first rise after en against the fitted n_start

* f = (g0 + drv*gu) / (1 + cap*cu) = 2.348 GHz
ven en 0 pwl(0 0 0.2n 0 0.21n 1.8)
ndco en out dco
.model dco frotx_dco vdd=1.8 drv=4 cap=32 g0=1.5e9 gu=0.4e9 cu=0.01 n_start=0.9 sharp=4

.control
pre_osdi frotx_dco.osdi
tran 1p 2n 0 1p
meas tran enabled when v(en)=0.9 rise=1
meas tran first_rise when v(out)=0.9 rise=1
.endc

.end
