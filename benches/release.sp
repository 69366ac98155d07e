release skew of the PA nodes: bias and pwgen with the PA core as load, trimmed in the run
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../netlist/frotx_bias.spice
.include ../netlist/frotx_pwgen.spice
.include ../netlist/frotx_pa_core.spice
.include ../netlist/frotx_antenna.spice

.param vdd=1.8
.param bias_code=32
.func bit(code, n) {floor(code/2**n) - 2*floor(code/2**(n+1))}

* 28 RF periods between windows, as the sequencer fires them, plus a quarter period a window
.param t_rf={1/3494.4e6}
.param t_first=1n
.param rf_delay=0
.param t_next={28*t_rf + t_rf/4}
.csparam vhalf={vdd/2}
.csparam t_first={t_first}
.csparam t_next={t_next}

* SUPPLIES AND CODES
vsup vdd 0 {vdd}
vgnd vss 0 0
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
* Five inverters of fan-out 2.5 keep the edges rail to rail at ss_cold, where a fan-out of 4 lost the
* top 0.5 V. Kit standard cells of this strength would add 500 transistors to every run.
.subckt rf_inv vdd vss a y wn=1 wp=4
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends rf_inv
vrf rf_src 0 pulse(0 {vdd} {rf_delay} 30p 30p {t_rf/2-30p} {t_rf})
xrf1 vdd vss rf_src rf1 rf_inv wn=0.7 wp=2.8
xrf2 vdd vss rf1 rf2 rf_inv wn=1.8 wp=7.2
xrf3 vdd vss rf2 rf3 rf_inv wn=4.5 wp=18
xrf4 vdd vss rf3 rf4 rf_inv wn=11 wp=44
xrf5 vdd vss rf4 rf_drv rf_inv wn=26 wp=104

* BLOCKS
xbias vdd vss en code5 code4 code3 code2 code1 code0 vbn vbp frotx_bias
xpwgen vdd vss en vbn vbp trig pa_en pa_enb pc pd frotx_pwgen
xpa vdd vss rf_drv pa_en pa_enb pc pd vdd vdd vdd vdd vdd vdd vdd vdd out frotx_pa_core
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

.option klu
.save v(trig) v(pa_en) v(pa_enb) v(pc) v(pd) v(xpa.na) v(xpa.nb) v(vbn) v(vbp) v(rf_drv)

.control
* TRIM: bisect the code for a 2.00 ns pa_en window, the first window alone
* The window shortens as the code rises. Codes 0 and 63 are taken to bracket the target and are
* simulated only if the search ends on them. The RF is held still during the search, which
* takes a fifth of the time. The running RF moves a window by up to 7 ps with its phase at tt.
let target = 2e-9
let lo = 0
let hi = 63
let width_lo = 0
let width_hi = 0
let t_stop = t_first + 6.0013e-9
alterparam rf_delay = 1
while hi - lo > 1
  let mid = floor((lo + hi) / 2)
  alterparam bias_code = $&mid
  reset
  tran 10p $&t_stop
  meas tran trim_width trig v(pa_en) val=$&vhalf rise=1 targ v(pa_en) val=$&vhalf fall=1
  if trim_width > target
    let lo = mid
    let width_lo = trim_width
  else
    let hi = mid
    let width_hi = trim_width
  end
end
if width_lo eq 0
  alterparam bias_code = $&lo
  reset
  tran 10p $&t_stop
  meas tran trim_width trig v(pa_en) val=$&vhalf rise=1 targ v(pa_en) val=$&vhalf fall=1
  let width_lo = trim_width
end
if width_hi eq 0
  alterparam bias_code = $&hi
  reset
  tran 10p $&t_stop
  meas tran trim_width trig v(pa_en) val=$&vhalf rise=1 targ v(pa_en) val=$&vhalf fall=1
  let width_hi = trim_width
end
let trim_bias = hi
if abs(width_lo - target) < abs(width_hi - target)
  let trim_bias = lo
end
echo "trim_bias = $&trim_bias"

* FOUR WINDOWS AT THE TRIMMED CODE, a quarter RF period apart in phase
alterparam bias_code = $&trim_bias
alterparam rf_delay = 0
reset
* The last window's restore comes about 4 ns after its trig edge at ss, with t_on past the splitter's delay.
let t_stop = t_first + 3*t_next + 6e-9
tran 4p $&t_stop
set wr_singlescale
set wr_vecnames
wrdata release.dat v(trig) v(pa_en) v(pa_enb) v(pc) v(pd) v(xpa.na) v(xpa.nb)
.endc

.end
