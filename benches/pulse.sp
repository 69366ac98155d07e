frotx pulse bench: DCO and bias trimmed in this run, then eight windows of the whole transmitter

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
.option klu
* Newton's tolerances at 10 uV and 100 pA, ten and a hundred times the defaults: over the eight windows
* at tt they moved band rejection by 0.02 dB and saved 9 % of the iterations (doc/failures/bench_cpu.md).
.option vntol=1e-5 abstol=1e-10

* STIMULUS TIMES
* They start as the trim needs them: the DCO from 50 ps with the bias asleep, trig edges 6 ns apart
* for the bias search. The control section moves them for each phase. A phase that is not used is
* pushed to 1 s.
.param t_bias=1 t_dco=50p t_first=1 t_bpsk=1
.param spacing=6n quarter=0 edge=50p

* SUPPLY
vsup vdd 0 {vdd}
vgnd vss 0 0

* The kit's mismatch switch and the largest time step as nodes, for the control section. The DCO
* search and the windows run at this step (make step-check).
.param max_step=4p
vmismatch mismatch 0 {mc_mm_switch}
rmismatch mismatch 0 1meg
vstep_limit step_limit 0 {max_step}
rstep_limit step_limit 0 1meg

* TRANSMITTER AND ANTENNA
xtx vdd vss pad bias_en dco_en pulse_tgl bpsk drv6 drv5 drv4 drv3 drv2 drv1 drv0 cap5 cap4 cap3 cap2 cap1 cap0
+ code5 code4 code3 code2 code1 code0 unit7 unit6 unit5 unit4 unit3 unit2 unit1 unit0 frotx_tx
xantenna pad vss frotx_antenna

* CONTROLS, through kit buffers
* Windows come 8.013 ns apart as the sequencer fires them, each a quarter DCO period later in phase
* than the one before, so every polarity meets four trigger phases.
vbias_src bias_src 0 pwl(0 0 {t_bias} 0 {t_bias+edge} {vdd})
vdco_src dco_src 0 pwl(0 0 {t_dco} 0 {t_dco+edge} {vdd})
vtgl_src tgl_src 0 pwl(0 0
+ {t_first} 0 {t_first+edge} {vdd}
+ {t_first+spacing+quarter} {vdd} {t_first+spacing+quarter+edge} 0
+ {t_first+2*spacing+2*quarter} 0 {t_first+2*spacing+2*quarter+edge} {vdd}
+ {t_first+3*spacing+3*quarter} {vdd} {t_first+3*spacing+3*quarter+edge} 0
+ {t_first+4*spacing} 0 {t_first+4*spacing+edge} {vdd}
+ {t_first+5*spacing+quarter} {vdd} {t_first+5*spacing+quarter+edge} 0
+ {t_first+6*spacing+2*quarter} 0 {t_first+6*spacing+2*quarter+edge} {vdd}
+ {t_first+7*spacing+3*quarter} {vdd} {t_first+7*spacing+3*quarter+edge} 0)
vbpsk_src bpsk_src 0 pwl(0 0 {t_bpsk} 0 {t_bpsk+edge} {vdd})
xbuf_bias bias_src vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_4
xbuf_dco dco_src vss vss vdd vdd dco_en sky130_fd_sc_hd__buf_4
xbuf_tgl tgl_src vss vss vdd vdd pulse_tgl sky130_fd_sc_hd__buf_4
xbuf_bpsk bpsk_src vss vss vdd vdd bpsk sky130_fd_sc_hd__buf_4

.save v(step_limit) v(vdd) v(pad) v(bpsk) v(pulse_tgl) v(mismatch) v(xtx.rf) v(xtx.pa_en) v(xtx.pc) v(xtx.pd)
+ v(xtx.xpa.na) v(xtx.xpa.nb)

.control
set wr_singlescale
set wr_vecnames
let spacing = 8.013e-9
let quarter = 0
let t_first = 0
let t_bpsk = 0
let stop = 0
let trim_mhz = 0
let passes = 1
let trim_wanted = 1
let split_bias = 1
let trim_stop = 52e-9
set record = pulse.dat
let matched = 0

let max_step = @vstep_limit[dc]
.endc

* THE SAMPLE'S DIE, or the only one without mismatch
.include trim.ctl
.include windows.ctl

* THE MATCHED DIE of a mismatch sample, trimmed on its own in the same run
.control
let trim_wanted = passes - 1
alterparam mc_mm_switch = 0
set record = pulse_matched.dat
let matched = 1
alterparam t_dco = 50e-12
alterparam t_bias = 1
alterparam t_first = 1
alterparam t_bpsk = 1
alterparam spacing = 6e-9
alterparam quarter = 0
alterparam drv_count = 4
alterparam cap_code = 32
alterparam bias_code = 32
reset
.endc
.include trim.ctl
.include windows.ctl

.end
