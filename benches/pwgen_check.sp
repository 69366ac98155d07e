pulse-width generator characterisation: trim, code range, a burst with wake and sleep, idle currents
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../netlist/frotx_bias.spice
.include ../netlist/frotx_pwgen.spice
.include ../netlist/frotx_pa_core.spice
.include ../netlist/frotx_antenna.spice

.param vdd=1.8
.param bias_code=32
.func bit(code, n) {floor(code/2**n) - 2*floor(code/2**(n+1))}

* STIMULUS TIMES
* The trim runs keep en high from the operating point and fire a rising and a falling trig edge
* 8.013 ns apart. The burst wakes at t_wake, fires at t_first and t_second and sleeps at t_sleep.
.param t_cycle=8.013n
.param en_start=1 t_wake=0.5n t_sleep=100n
.param t_first=1n t_second={1n+t_cycle} t_third=100n
.csparam vhalf={vdd/2}
.csparam t_first={t_first}
.csparam t_cycle={t_cycle}

* SUPPLIES AND CODES, the bias and the PA core on their own sources
vsup vdd 0 {vdd}
vsupb vddb 0 {vdd}
vsuppa vddpa 0 {vdd}
vgnd vss 0 0
vcode5 code5 0 {vdd*bit(bias_code, 5)}
vcode4 code4 0 {vdd*bit(bias_code, 4)}
vcode3 code3 0 {vdd*bit(bias_code, 3)}
vcode2 code2 0 {vdd*bit(bias_code, 2)}
vcode1 code1 0 {vdd*bit(bias_code, 1)}
vcode0 code0 0 {vdd*bit(bias_code, 0)}

* EN AND TRIG, PWL through kit buffers
ven en_src 0 pwl(0 {vdd*en_start} {t_wake} {vdd*en_start} {t_wake+30p} {vdd} {t_sleep} {vdd} {t_sleep+30p} 0)
xbufen en_src vss vss vdd vdd en sky130_fd_sc_hd__buf_2
vtrig trig_src 0 pwl(0 0 {t_first} 0 {t_first+30p} {vdd} {t_second} {vdd} {t_second+30p} 0
+ {t_third} 0 {t_third+30p} {vdd})
xbuftrig trig_src vss vss vdd vdd trig sky130_fd_sc_hd__buf_4

* BLOCKS, the PA core's input held low through a kit buffer
vpain pa_in_src 0 0
xbufpa pa_in_src vss vss vdd vdd pa_in sky130_fd_sc_hd__buf_4
xbias vddb vss en code5 code4 code3 code2 code1 code0 vbn vbp frotx_bias
xpwgen vdd vss en vbn vbp trig pa_en pa_enb pc pd frotx_pwgen
xpa vddpa vss pa_in pa_en pa_enb pc pd vddpa vddpa vddpa vddpa vddpa vddpa vddpa vddpa out frotx_pa_core
xant out vss frotx_antenna

* WIRE LOADS, 0.2 fF/um: bias to pwgen 30 um, pwgen to pa_core 60 um
cw_vbn vbn vss 6f
cw_vbp vbp vss 6f
cw_pa_en pa_en vss 12f
cw_pa_enb pa_enb vss 12f
cw_pc pc vss 12f
cw_pd pd vss 12f
cw_out out vss 20f

.option klu
.save v(en) v(trig) v(pa_en) v(pa_enb) v(pc) v(pd) v(vbn) v(vbp) i(vsup) i(vsupb)

.control
set wr_singlescale
set wr_vecnames

* TRIM: bisect the code for a 2.00 ns pa_en window, the first window alone
* The window shortens as the code rises. Codes 0 and 63 are taken to bracket the target and are
* simulated only if the search ends on them.
let target = 2e-9
let lo = 0
let hi = 63
let width_lo = 0
let width_hi = 0
let t_stop = t_first + 6.0013e-9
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
set trim_code = "$&trim_bias"


* CODE RANGE, a rising and a falling window at each end
let t_stop = t_first + t_cycle + 6.0013e-9
alterparam bias_code = 0
reset
tran 10p $&t_stop
wrdata code0.dat v(trig) v(pa_en) v(pa_enb) v(pc) v(pd)
alterparam bias_code = 63
reset
tran 10p $&t_stop
wrdata code63.dat v(trig) v(pa_en) v(pa_enb) v(pc) v(pd)

* BURST AT THE TRIMMED CODE: wake at 1 ns, windows at 17 and 25 ns, sleep at 40 ns
alterparam bias_code = $trim_code
alterparam en_start = 0
alterparam t_wake = 1n
alterparam t_first = 17n
alterparam t_second = 25n
alterparam t_sleep = 40n
reset
tran 10p 60.0013n
wrdata burst.dat v(en) v(trig) v(pa_en) v(pa_enb) v(pc) v(pd) v(vbn) v(vbp) i(vsup) i(vsupb)

* TRIG MOVES IN SLEEP (R4), then the bias wakes: no window may fire
alterparam t_first = 3n
alterparam t_second = 6n
alterparam t_third = 9n
alterparam t_wake = 12n
reset
tran 10p 22.0013n
wrdata asleep.dat v(en) v(trig) v(pa_en) v(pc)
.endc

.end
