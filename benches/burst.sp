frotx burst bench: the co-simulated sequencer wakes the transmitter, fires four windows and puts it to sleep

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
* ngspice drops trtol to 1 when a deck holds XSPICE devices, which tripled this run's time. The
* largest time step, max_step in the control section, bounds the error inside the windows.
.option xtrtol=7

* STIMULUS TIMES
* One transient holds the trim searches and then the burst, because Icarus runs once in an ngspice
* process and a reset would start it again. The DCO trim runs from 0 to 24 ns and the bias trim
* beside it from 0.5 to 50 ns, with a trig edge every 6 ns from 4.5 to 46.5 ns. start_tx comes half
* a clock before the clock edge at 58.09 ns. The control section changes the code sources between
* the searches' steps.
.param period=8.013n edge=50p
.param t_dco_off=24n t_bias_on=0.5n t_bias_off=50n t_trig=4.5n t_start=54.061n

* SUPPLY
vsup vdd 0 {vdd}
vgnd vss 0 0

* TRANSMITTER AND ANTENNA
xtx vdd vss pad bias_en dco_en pulse_tgl bpsk drv6 drv5 drv4 drv3 drv2 drv1 drv0 cap5 cap4 cap3 cap2 cap1 cap0
+ code5 code4 code3 code2 code1 code0 unit7 unit6 unit5 unit4 unit3 unit2 unit1 unit0 frotx_tx
xantenna pad vss frotx_antenna

* SEQUENCER, 124.8 MHz clock from the bench, n_pulses = 4
* start_tx is raised half a clock before the edge that starts the burst and held for one clock.
vclk seq_clk 0 pulse(0 {vdd} {2n-edge/2} {edge} {edge} {period/2-edge} {period})
vrst seq_rst_n 0 pwl(0 0 1n 0 {1n+edge} {vdd})
vstart seq_start 0 pwl(0 0 {t_start} 0 {t_start+edge} {vdd} {t_start+period} {vdd} {t_start+period+edge} 0)
aseq_in [vss vss vdd vss vss seq_start seq_rst_n seq_clk] [sd4 sd3 sd2 sd1 sd0 sdstart sdrst sdclk] seq_a2d
.model seq_a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
aseq [sd4 sd3 sd2 sd1 sd0 sdstart sdrst sdclk] [sqbusy sqbpsk sqtgl sqdco sqbias] null seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/frotx_seq.vvp"] delay=1e-12
* The bridges give 50 ps edges, not the 1 ns default.
aseq_out [sqbias sqdco sqtgl sqbpsk sqbusy] [seq_bias_en seq_dco_en seq_pulse_tgl seq_bpsk seq_busy] seq_d2a
.model seq_d2a dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
rbusy seq_busy 0 1meg

* CONTROLS, the sequencer's outputs or the bench's, through kit gates
vbias_src bias_src 0 pwl(0 0 {t_bias_on} 0 {t_bias_on+edge} {vdd} {t_bias_off} {vdd} {t_bias_off+edge} 0)
vdco_src dco_src 0 pwl(0 0 50p 0 {50p+edge} {vdd} {t_dco_off} {vdd} {t_dco_off+edge} 0)
vtgl_src tgl_src 0 pwl(0 0
+ {t_trig} 0 {t_trig+edge} {vdd} {t_trig+6n} {vdd} {t_trig+6n+edge} 0
+ {t_trig+12n} 0 {t_trig+12n+edge} {vdd} {t_trig+18n} {vdd} {t_trig+18n+edge} 0
+ {t_trig+24n} 0 {t_trig+24n+edge} {vdd} {t_trig+30n} {vdd} {t_trig+30n+edge} 0
+ {t_trig+36n} 0 {t_trig+36n+edge} {vdd} {t_trig+42n} {vdd} {t_trig+42n+edge} 0)
xor_bias seq_bias_en bias_src vss vss vdd vdd bias_en sky130_fd_sc_hd__or2_4
xor_dco seq_dco_en dco_src vss vss vdd vdd dco_en sky130_fd_sc_hd__or2_4
xor_tgl seq_pulse_tgl tgl_src vss vss vdd vdd pulse_tgl sky130_fd_sc_hd__or2_4
xbuf_bpsk seq_bpsk vss vss vdd vdd bpsk sky130_fd_sc_hd__buf_4

.save v(vdd) i(vsup) v(pad) v(bpsk) v(pulse_tgl) v(seq_pulse_tgl) v(seq_busy) v(seq_start) v(xtx.rf) v(xtx.pa_en) v(xtx.pc)

.control
set wr_singlescale
set wr_vecnames
let trim_mhz = 0
let trim_wanted = 1
let split_bias = 0
let trim_toggle = 4.5e-9
let trim_toggle_last = 46.5e-9
let max_step = 4e-12
* The record ends about 32 ns after busy falls. The idle current is read over its last 20 ns, where it
* still decays, so it reads a little above its settled value.
let trim_stop = 138e-9
.endc

.include trim.ctl

* BURST, in the rest of the same transient
.control
resume
let trim_mhz = f_dco / 1e6
wrdata burst.dat v(pad) i(vsup) v(bpsk) v(pulse_tgl) v(seq_pulse_tgl) v(seq_busy) v(seq_start) v(xtx.pa_en) v(xtx.pc)
echo "trim_drv = $&drv"
echo "trim_cap = $&cap"
echo "trim_bias = $&code"
echo "trim_mhz = $&trim_mhz"
.endc

.end
