wake, one window and sleep of the whole transmitter at its slowest codes, then its idle current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../netlist/frotx_bias.spice
.include ../netlist/frotx_pwgen.spice
.include ../netlist/frotx_dco.spice
.include ../netlist/frotx_splitter.spice
.include ../netlist/frotx_pa_core.spice
.include ../netlist/frotx_tx.spice
.include ../netlist/frotx_antenna.spice
.include codes.inc

.param vdd=1.8
.param drv_count=0 cap_code=63 bias_code=0

* SEQUENCE, one 124.8 MHz cycle a step: wake, DCO on, one toggle, sleep with pulse_tgl high, wake again
* awake=0 keeps everything asleep. toggles=0 leaves pulse_tgl low.
.param t_cycle=8.013n
.param t_wake=1n
.param awake=1 toggles=1 line_flip=0
.csparam t_cycle={t_cycle}
.csparam t_wake={t_wake}

* SUPPLIES
vsup vdd 0 {vdd}
vgnd vss 0 0

* CONTROLS, PWL through kit buffers
vbias_en bias_en_src 0 pwl(0 0 {t_wake} 0 {t_wake+30p} {vdd*awake}
+ {t_wake+3*t_cycle} {vdd*awake} {t_wake+3*t_cycle+30p} 0
+ {t_wake+4*t_cycle} 0 {t_wake+4*t_cycle+30p} {vdd*awake})
vdco_en dco_en_src 0 pwl(0 0 {t_wake+t_cycle} 0 {t_wake+t_cycle+30p} {vdd*awake}
+ {t_wake+3*t_cycle} {vdd*awake} {t_wake+3*t_cycle+30p} 0)
vpulse_tgl pulse_tgl_src 0 pwl(0 0 {t_wake+2*t_cycle} 0 {t_wake+2*t_cycle+30p} {vdd*toggles})
vbpsk bpsk_src 0 0
xbuf_bias_en bias_en_src vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_4
xbuf_dco_en dco_en_src vss vss vdd vdd dco_en sky130_fd_sc_hd__buf_4
xbuf_pulse_tgl pulse_tgl_src vss vss vdd vdd pulse_tgl sky130_fd_sc_hd__buf_4
xbuf_bpsk bpsk_src vss vss vdd vdd bpsk sky130_fd_sc_hd__buf_4

* TRANSMITTER AND ANTENNA
xtx vdd vss rfout bias_en dco_en pulse_tgl bpsk drv6 drv5 drv4 drv3 drv2 drv1 drv0 cap5 cap4 cap3 cap2 cap1 cap0
+ code5 code4 code3 code2 code1 code0 unit7 unit6 unit5 unit4 unit3 unit2 unit1 unit0 frotx_tx
xant rfout vss frotx_antenna

* LINE START
* line_flip=1 starts both stages of the delay line, and so the line's end (done), against the latch
* that drives them. The initial conditions agree with the rest state (en low, w low) while line_flip
* is 0, so they change nothing then.
.ic v(xtx.xpwgen.xramp1.s)={vdd*(1-line_flip)} v(xtx.xpwgen.q1)={vdd*(1-line_flip)}
+ v(xtx.xpwgen.xramp2.s)={vdd*line_flip} v(xtx.xpwgen.done)={vdd*line_flip}

.option klu
.save v(bias_en) v(dco_en) v(pulse_tgl) v(xtx.vbn) v(xtx.vbp) v(xtx.rf) v(xtx.pa_en) v(xtx.pc) i(vsup)
+ v(xtx.xpwgen.q1) v(xtx.xpwgen.done)

.control
set wr_singlescale
set wr_vecnames

* WAKE, ONE WINDOW, SLEEP, WAKE AGAIN
let t_stop = t_wake + 5*t_cycle
tran 5p $&t_stop
wrdata wake.dat v(bias_en) v(dco_en) v(pulse_tgl) v(xtx.vbn) v(xtx.vbp) v(xtx.rf) v(xtx.pa_en) v(xtx.pc)

* LINE STARTED AGAINST ITS INPUT, no toggle: wake, sleep, wake again
alterparam toggles = 0
alterparam line_flip = 1
reset
tran 20p $&t_stop
wrdata line_start.dat v(bias_en) v(xtx.pa_en) v(xtx.pc) v(xtx.xpwgen.q1) v(xtx.xpwgen.done)

* IDLE WITH EVERY DRIVE UNIT SELECTED (finding R3), everything asleep
alterparam line_flip = 0
alterparam awake = 0
alterparam drv_count = 7
reset
tran 100p 20n
wrdata idle.dat i(vsup)
.endc

.end
