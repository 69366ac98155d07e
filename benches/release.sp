release skew of the PA nodes: bias and pwgen with the PA core as load, at a fixed bias code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../netlist/frotx_bias.spice
.include ../netlist/frotx_pwgen.spice
.include ../netlist/frotx_pa_core.spice
.include ../netlist/frotx_antenna.spice

.param vdd=1.8
.param bias_code=32
.func bit(code, n) {floor(code/2**n) - 2*floor(code/2**(n+1))}

* 20 RF periods between windows plus a quarter period a window
* The bias code is held at mid range, so the windows last 1.6 to 2.5 ns over the corners. Each restore
* ends before the next release, which is all the measure needs.
.param t_rf={1/3494.4e6}
.param t_first=0.3n
.param t_next={20*t_rf + t_rf/4}
.csparam t_stop={t_first + 3*t_next + 5.5n}

* SUPPLIES AND CODES
* The PA core has supplies of its own, whose currents are the restore currents once its units are off.
vsup vdd 0 {vdd}
vgnd vss 0 0
vsup_pa vdd_pa 0 {vdd}
vgnd_pa vss_pa 0 0
vcode5 code5 0 {vdd*bit(bias_code, 5)}
vcode4 code4 0 {vdd*bit(bias_code, 4)}
vcode3 code3 0 {vdd*bit(bias_code, 3)}
vcode2 code2 0 {vdd*bit(bias_code, 2)}
vcode1 code1 0 {vdd*bit(bias_code, 1)}
vcode0 code0 0 {vdd*bit(bias_code, 0)}

* ENABLE AND TRIGGER, through kit buffers
* en is high from the operating point, so the bias has settled before the first window.
ven en_src 0 {vdd}
xbufen en_src vss vss vdd vdd en sky130_fd_sc_hd__buf_2
vtrig trig_src 0 pwl(0 0 {t_first} 0 {t_first+30p} {vdd}
+ {t_first+t_next} {vdd} {t_first+t_next+30p} 0
+ {t_first+2*t_next} 0 {t_first+2*t_next+30p} {vdd}
+ {t_first+3*t_next} {vdd} {t_first+3*t_next+30p} 0)
xbuftrig trig_src vss vss vdd vdd trig sky130_fd_sc_hd__buf_4

* RF INTO THE PA CORE, 300 fF of gates and 135 fF of the drawn core's wiring, through a taper of kit transistors
* Five stages of fan-out 2.5 keep the edges rail to rail at ss_cold, where a fan-out of 4 lost the
* top 0.5 V. Kit standard cells of this strength would add 500 transistors to every run. The first
* stage is gated by pa_en, so the input stops one taper delay after the window closes. Its edges would
* otherwise push the PA inputs' gate charge through the core's supplies all through the restore.
.subckt rf_inv vdd vss a y wn=1 wp=4
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends rf_inv
.subckt rf_nand vdd vss a b y wn=1.4 wp=2.8
xmna y a m vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb m b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends rf_nand
vrf rf_src 0 pulse(0 {vdd} 0 30p 30p {t_rf/2-30p} {t_rf})
xrf1 vdd vss rf_src pa_en rf1 rf_nand
xrf2 vdd vss rf1 rf2 rf_inv wn=1.8 wp=7.2
xrf3 vdd vss rf2 rf3 rf_inv wn=4.5 wp=18
xrf4 vdd vss rf3 rf4 rf_inv wn=11 wp=44
xrf5 vdd vss rf4 rf_drv rf_inv wn=26 wp=104

* BLOCKS
xbias vdd vss en code5 code4 code3 code2 code1 code0 vbn vbp frotx_bias
xpwgen vdd vss en vbn vbp trig pa_en pa_enb pc pd frotx_pwgen
xpa vdd_pa vss_pa rf_drv pa_en pa_enb pc pd
+ vdd_pa vdd_pa vdd_pa vdd_pa vdd_pa vdd_pa vdd_pa vdd_pa out frotx_pa_core
xant out vss frotx_antenna

* WIRE LOADS, 0.2 fF/um: bias to pwgen 30 um, pwgen to pa_core 60 um, splitter to PA 40 um a path
cw_vbn vbn vss 6f
cw_vbp vbp vss 6f
cw_pa_en pa_en vss 12f
cw_pa_enb pa_enb vss 12f
cw_pc pc vss 12f
cw_pd pd vss 12f
cw_rf rf_drv vss 16f
cw_out out vss 20f

* With the extracted core the operating point at sf, -40 C and 1.71 V failed gmin and source
* stepping, and the transient operating point ran for 18 CPU-minutes. Without the core it converged.
* 1 Tohm from every node to ground lets source stepping find it.
.option klu rshunt=1e12
.save v(trig) v(pa_en) v(pc) v(pd) v(xpa.na) v(xpa.nb) v(rf_drv) i(vsup_pa) i(vgnd_pa)

.control
* FOUR WINDOWS a quarter RF period apart in phase
* The step is 4 ps throughout, because the restore is judged to a few ps at every window.
tran 4p $&t_stop
set wr_singlescale
set wr_vecnames
wrdata release.dat v(trig) v(pa_en) v(pc) v(pd) v(xpa.na) v(xpa.nb) v(rf_drv) i(vsup_pa) i(vgnd_pa)
.endc

.end
