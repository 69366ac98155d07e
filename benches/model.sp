frotx model bench: the Verilog-A model firing the pulse bench's eight windows

* Parameters fitted at tt by the model bench; a run of the bench writes its own model_fit.inc
.include model_fit.inc
.param vdd=1.8

* STIMULUS TIMES, as the pulse bench fires its windows
.param spacing=8.013n edge=50p t_dco=4.5n t_first=8.5n
.param quarter={0.25/dco_f}
.param t_bpsk={t_first+3*spacing+3*quarter+6.302n}
.param finish={t_first+7*spacing+3*quarter+7n}
* A falling trigger edge reaches the line odd_lag later than a rising one.
.func trig(k) {t_first+k*spacing+(k-4*floor(k/4))*quarter+(k-2*floor(k/2))*odd_lag}

* WINDOW SOURCES
* The pwgen is not modelled: each window's release, enable and restore follow its trigger source's
* edge by the delays that the transistor pulse showed, kit buffer included.
vpa_en pa_en 0 pwl(0 0
+ {trig(0)+on_rise} 0 {trig(0)+on_rise+edge} {vdd} {trig(0)+on_fall} {vdd} {trig(0)+on_fall+edge} 0
+ {trig(1)+on_rise} 0 {trig(1)+on_rise+edge} {vdd} {trig(1)+on_fall} {vdd} {trig(1)+on_fall+edge} 0
+ {trig(2)+on_rise} 0 {trig(2)+on_rise+edge} {vdd} {trig(2)+on_fall} {vdd} {trig(2)+on_fall+edge} 0
+ {trig(3)+on_rise} 0 {trig(3)+on_rise+edge} {vdd} {trig(3)+on_fall} {vdd} {trig(3)+on_fall+edge} 0
+ {trig(4)+on_rise} 0 {trig(4)+on_rise+edge} {vdd} {trig(4)+on_fall} {vdd} {trig(4)+on_fall+edge} 0
+ {trig(5)+on_rise} 0 {trig(5)+on_rise+edge} {vdd} {trig(5)+on_fall} {vdd} {trig(5)+on_fall+edge} 0
+ {trig(6)+on_rise} 0 {trig(6)+on_rise+edge} {vdd} {trig(6)+on_fall} {vdd} {trig(6)+on_fall+edge} 0
+ {trig(7)+on_rise} 0 {trig(7)+on_rise+edge} {vdd} {trig(7)+on_fall} {vdd} {trig(7)+on_fall+edge} 0)
vpc pc 0 pwl(0 0
+ {trig(0)+pc_rise} 0 {trig(0)+pc_rise+edge} {vdd} {trig(0)+pc_fall} {vdd} {trig(0)+pc_fall+edge} 0
+ {trig(1)+pc_rise} 0 {trig(1)+pc_rise+edge} {vdd} {trig(1)+pc_fall} {vdd} {trig(1)+pc_fall+edge} 0
+ {trig(2)+pc_rise} 0 {trig(2)+pc_rise+edge} {vdd} {trig(2)+pc_fall} {vdd} {trig(2)+pc_fall+edge} 0
+ {trig(3)+pc_rise} 0 {trig(3)+pc_rise+edge} {vdd} {trig(3)+pc_fall} {vdd} {trig(3)+pc_fall+edge} 0
+ {trig(4)+pc_rise} 0 {trig(4)+pc_rise+edge} {vdd} {trig(4)+pc_fall} {vdd} {trig(4)+pc_fall+edge} 0
+ {trig(5)+pc_rise} 0 {trig(5)+pc_rise+edge} {vdd} {trig(5)+pc_fall} {vdd} {trig(5)+pc_fall+edge} 0
+ {trig(6)+pc_rise} 0 {trig(6)+pc_rise+edge} {vdd} {trig(6)+pc_fall} {vdd} {trig(6)+pc_fall+edge} 0
+ {trig(7)+pc_rise} 0 {trig(7)+pc_rise+edge} {vdd} {trig(7)+pc_fall} {vdd} {trig(7)+pc_fall+edge} 0)
vpd pd 0 pwl(0 {vdd}
+ {trig(0)+pd_fall} {vdd} {trig(0)+pd_fall+edge} 0 {trig(0)+pd_rise} 0 {trig(0)+pd_rise+edge} {vdd}
+ {trig(1)+pd_fall} {vdd} {trig(1)+pd_fall+edge} 0 {trig(1)+pd_rise} 0 {trig(1)+pd_rise+edge} {vdd}
+ {trig(2)+pd_fall} {vdd} {trig(2)+pd_fall+edge} 0 {trig(2)+pd_rise} 0 {trig(2)+pd_rise+edge} {vdd}
+ {trig(3)+pd_fall} {vdd} {trig(3)+pd_fall+edge} 0 {trig(3)+pd_rise} 0 {trig(3)+pd_rise+edge} {vdd}
+ {trig(4)+pd_fall} {vdd} {trig(4)+pd_fall+edge} 0 {trig(4)+pd_rise} 0 {trig(4)+pd_rise+edge} {vdd}
+ {trig(5)+pd_fall} {vdd} {trig(5)+pd_fall+edge} 0 {trig(5)+pd_rise} 0 {trig(5)+pd_rise+edge} {vdd}
+ {trig(6)+pd_fall} {vdd} {trig(6)+pd_fall+edge} 0 {trig(6)+pd_rise} 0 {trig(6)+pd_rise+edge} {vdd}
+ {trig(7)+pd_fall} {vdd} {trig(7)+pd_fall+edge} 0 {trig(7)+pd_rise} 0 {trig(7)+pd_rise+edge} {vdd})
vdco_en dco_en 0 pwl(0 0 {t_dco+dco_delay} 0 {t_dco+dco_delay+edge} {vdd})
vbpsk bpsk 0 pwl(0 0 {t_bpsk} 0 {t_bpsk+edge} {vdd})

* MODEL
ndco dco_en rf dco
npa rf bpsk pa_en pc pd na nb pa
ncombiner na nb pad combiner
.model dco frotx_dco vdd={vdd} drv={dco_drv} cap={dco_cap} g0={dco_g0} gu={dco_gu} cu={dco_cu}
+ n_start={dco_n_start} sharp={dco_sharp}
.model pa frotx_pa vdd={vdd} unit_bits={pa_units} r_up={pa_r_up} r_down={pa_r_down} v_switch={pa_v_switch}
+ r_pc={pa_r_pc} r_pd={pa_r_pd} c_na={pa_c_na} c_nb={pa_c_nb}
.model combiner frotx_combiner c_couple={c_couple} mismatch={mismatch} c_out={c_out}

.tran 1p {finish} 0 4p

.save v(pad) v(pa_en) v(pc) v(pd) v(bpsk) v(na) v(nb) v(rf)

.control
pre_osdi ../build/model/frotx_dco.osdi
pre_osdi ../build/model/frotx_pa.osdi
pre_osdi ../build/model/frotx_combiner.osdi
set wr_singlescale
set wr_vecnames
run
wrdata model.dat v(pad) v(pa_en) v(pc) v(bpsk) v(pd) v(na) v(nb)
.endc

.end
