frotx model bench, long burst: 1016 windows of the Verilog-A model, bpsk from the sequencer's PRBS7

* Parameters fitted at tt by the model bench; a run of the sweeps writes its own model_fit.inc
.include model_fit.inc
.param vdd=1.8
.param pulses=1016

* STIMULUS TIMES, windows 8.013 ns apart from the first trigger source edge
.param spacing=8.013n edge=50p t_dco=4.5n t_first=8.5n
.param finish={t_first+pulses*spacing+2n}

* WINDOW SOURCES, each window timed as the pulse bench's rising trigger edges
vpa_en pa_en 0 pulse(0 {vdd} {t_first+on_rise} {edge} {edge} {on_fall-on_rise-edge} {spacing} {pulses})
vpc pc 0 pulse(0 {vdd} {t_first+pc_rise} {edge} {edge} {pc_fall-pc_rise-edge} {spacing} {pulses})
vpd pd 0 pulse({vdd} 0 {t_first+pd_fall} {edge} {edge} {pd_rise-pd_fall-edge} {spacing} {pulses})
vdco_en dco_en 0 pwl(0 0 {t_dco+dco_delay} 0 {t_dco+dco_delay+edge} {vdd})

* PRBS7, x^7 + x^6 + 1 from the seed 7'h55, stepped halfway between windows as the sequencer's bpsk
vstep step 0 pulse(0 {vdd} {t_first+spacing/2} {edge} {edge} {spacing/2} {spacing})
astep [step] [step_d] adc
ashift0 s5s6 step_d zero zero s0 s0b dff0
ashift1 s0 step_d zero zero s1 s1b dff1
ashift2 s1 step_d zero zero s2 s2b dff0
ashift3 s2 step_d zero zero s3 s3b dff1
ashift4 s3 step_d zero zero s4 s4b dff0
ashift5 s4 step_d zero zero s5 s5b dff1
ashift6 s5 step_d zero zero s6 s6b dff0
afeedback [s5 s6] s5s6 xor
alow zero low
abpsk [s6] [bpsk] dac
.model adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise={edge} t_fall={edge})
.model dff0 d_dff(ic=1 clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model dff1 d_dff(ic=0 clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model xor d_xor(rise_delay=10p fall_delay=10p)
.model low d_pulldown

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
.save v(pad) v(bpsk)

.control
pre_osdi ../build/model/frotx_dco.osdi
pre_osdi ../build/model/frotx_pa.osdi
pre_osdi ../build/model/frotx_combiner.osdi
set wr_singlescale
set wr_vecnames
run
wrdata model_burst.dat v(pad) v(bpsk)
.endc

.end
