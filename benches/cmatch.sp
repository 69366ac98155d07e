Coupling-capacitor match of the PA core: na and nb driven in turn, current into out
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/frotx_pa_core.spice

.param vdd=1.8
.param drive_a=1
.param drive_b=0
.param drive_out=0

* SUPPLIES
vsup vdd 0 {vdd}
vgnd vss 0 0

* PA UNITS TRI-STATED, PRE-CHARGE AND PRE-DISCHARGE OFF
vin in 0 0
vpa_en pa_en 0 0
vpa_enb pa_enb 0 {vdd}
vpc pc 0 {vdd}
vpd pd 0 0
vunit units 0 {vdd}

xpa vdd vss in pa_en pa_enb pc pd units units units units units units units units out frotx_pa_core

* PA nodes at their resting levels, one driven at a time; out at AC ground through the sensing source
vna xpa.na 0 dc {vdd} ac {drive_a}
vnb xpa.nb 0 dc 0 ac {drive_b}
vout out 0 dc 0 ac {drive_out}

.control
ac lin 1 1e9 1e9
let i_a = mag(i(vout))
let i_na = mag(i(vna))
alterparam drive_a=0
alterparam drive_b=1
reset
ac lin 1 1e9 1e9
let i_b = mag(i(vout))
let i_nb = mag(i(vnb))

* PA NODES AND OUT TO GROUND, for the model
alterparam drive_b=0
alterparam drive_out=1
reset
ac lin 1 1e9 1e9
let i_out = mag(i(vout))
let i_a = ac1.i_a
let i_b = ac2.i_b
let c_na_pf = 1e12 * (ac1.i_na - i_a) / (2 * pi * 1e9)
let c_nb_pf = 1e12 * (ac2.i_nb - i_b) / (2 * pi * 1e9)
let c_out_pf = 1e12 * (i_out - i_a - i_b) / (2 * pi * 1e9)
let c_a_pf = 1e12 * i_a / (2 * pi * 1e9)
let c_b_pf = 1e12 * i_b / (2 * pi * 1e9)
let mismatch = 100 * abs(i_a - i_b) / ((i_a + i_b) / 2)
echo "ca_pf = $&c_a_pf"
echo "cb_pf = $&c_b_pf"
echo "cap_mismatch_pct = $&mismatch"
echo "c_na_pf = $&c_na_pf"
echo "c_nb_pf = $&c_nb_pf"
echo "c_out_pf = $&c_out_pf"
.endc
.end
