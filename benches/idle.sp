frotx idle bench: supply current of each block after a four-window burst

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../netlist/frotx_bias.spice
.include ../netlist/frotx_pwgen.spice
.include ../netlist/frotx_dco.spice
.include ../netlist/frotx_splitter.spice
.include ../netlist/frotx_pa_core.spice
.include ../netlist/frotx_antenna.spice
.include codes.inc
.param vdd=1.8
.option klu

* The blocks of frotx_tx, each on a supply of its own, with the top level's wire loads. The codes
* are the parameters of codes.inc, set on the command line or left at their middle values, because
* no block draws its code's current in sleep.

* SUPPLIES
vsup vdd 0 {vdd}
vgnd vss 0 0
vdd_bias vdd vdd_bias 0
vdd_pwgen vdd vdd_pwgen 0
vdd_dco vdd vdd_dco 0
vdd_splitter vdd vdd_splitter 0
vdd_pa vdd vdd_pa 0

* BLOCKS
xbias vdd_bias vss bias_en code5 code4 code3 code2 code1 code0 vbn vbp frotx_bias
xpwgen vdd_pwgen vss bias_en vbn vbp pulse_tgl pa_en pa_enb pc pd frotx_pwgen
xdco vdd_dco vss dco_en drv6 drv5 drv4 drv3 drv2 drv1 drv0 cap5 cap4 cap3 cap2 cap1 cap0 rf frotx_dco
xsplitter vdd_splitter vss rf bpsk pc rf_drv frotx_splitter
xpa vdd_pa vss rf_drv pa_en pa_enb pc pd unit7 unit6 unit5 unit4 unit3 unit2 unit1 unit0 pad frotx_pa_core
xantenna pad vss frotx_antenna
cw_vbn vbn vss 6f
cw_vbp vbp vss 6f
cw_pa_en pa_en vss 12f
cw_pa_enb pa_enb vss 12f
cw_pc pc vss 12f
cw_pd pd vss 12f
cw_rf rf vss 4f
cw_rfout pad vss 20f

* CONTROLS, as the sequencer drives them, through kit buffers
* bias_en at 1 ns, dco_en a clock later, four toggles a clock apart, bpsk 1 0 1 0 changed between the
* windows, and sleep a clock after the last toggle.
vbias_src bias_src 0 pwl(0 0 1n 0 1.05n {vdd} 49.08n {vdd} 49.13n 0)
vdco_src dco_src 0 pwl(0 0 9.01n 0 9.06n {vdd} 49.08n {vdd} 49.13n 0)
vtgl_src tgl_src 0 pwl(0 0 17.03n 0 17.08n {vdd} 25.04n {vdd} 25.09n 0 33.05n 0 33.1n {vdd} 41.06n {vdd} 41.11n 0)
vbpsk_src bpsk_src 0 pwl(0 0 13n 0 13.05n {vdd} 21.03n {vdd} 21.08n 0 29.04n 0 29.09n {vdd} 37.05n {vdd} 37.1n 0)
xbuf_bias bias_src vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_4
xbuf_dco dco_src vss vss vdd vdd dco_en sky130_fd_sc_hd__buf_4
xbuf_tgl tgl_src vss vss vdd vdd pulse_tgl sky130_fd_sc_hd__buf_4
xbuf_bpsk bpsk_src vss vss vdd vdd bpsk sky130_fd_sc_hd__buf_4

.save i(vdd_bias) i(vdd_pwgen) i(vdd_dco) i(vdd_splitter) i(vdd_pa) v(pad)

.control
tran 1p 150n 0 10p
meas tran bias_current avg i(vdd_bias) from=100n to=150n
meas tran pwgen_current avg i(vdd_pwgen) from=100n to=150n
meas tran dco_current avg i(vdd_dco) from=100n to=150n
meas tran splitter_current avg i(vdd_splitter) from=100n to=150n
meas tran pa_core_current avg i(vdd_pa) from=100n to=150n
meas tran pad_pp pp v(pad) from=17n to=49n
let bias_ua = bias_current * 1e6
let pwgen_ua = pwgen_current * 1e6
let dco_ua = dco_current * 1e6
let splitter_ua = splitter_current * 1e6
let pa_core_ua = pa_core_current * 1e6
let total_ua = bias_ua + pwgen_ua + dco_ua + splitter_ua + pa_core_ua
echo "idle_bias = $&bias_ua"
echo "idle_pwgen = $&pwgen_ua"
echo "idle_dco = $&dco_ua"
echo "idle_splitter = $&splitter_ua"
echo "idle_pa_core = $&pa_core_ua"
echo "idle_total = $&total_ua"
.endc

.end
