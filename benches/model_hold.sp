frotx model bench, PA core at DC: unit pull-up and pull-down, pre-charge and pre-discharge resistances

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/frotx_pa_core.spice
.param vdd=1.8

* STATES, set for each operating point by the control section
.param in_level=0 enabled=1 released=1

* SUPPLIES
vsup vdd 0 {vdd}
vgnd vss 0 0

* CONTROLS, all units selected
vin in 0 {in_level*vdd}
vpa_en pa_en 0 {enabled*vdd}
vpa_enb pa_enb 0 {(1-enabled)*vdd}
vpc pc 0 {released*vdd}
vpd pd 0 {(1-released)*vdd}
xpa vdd vss in pa_en pa_enb pc pd vdd vdd vdd vdd vdd vdd vdd vdd out frotx_pa_core
vout out 0 0

* PA NODES HELD AT MID-RAIL, the current read at each
vna xpa.na 0 {vdd/2}
vnb xpa.nb 0 {vdd/2}

.control
* in low: the units pull up
op
let up_a = i(vna)
let up_b = i(vnb)
* in high: the units pull down
alterparam in_level = 1
reset
op
let down_a = -i(vna)
let down_b = -i(vnb)
* units off, pre-charge and pre-discharge on
alterparam enabled = 0
alterparam released = 0
reset
op
let charge = i(vna)
let discharge = -i(vnb)
let half = v(vdd) / 2
let r_up_a = half / op1.up_a
let r_up_b = half / op1.up_b
let r_down_a = half / op2.down_a
let r_down_b = half / op2.down_b
let r_pc = half / charge
let r_pd = half / discharge
echo "r_up_a = $&r_up_a"
echo "r_up_b = $&r_up_b"
echo "r_down_a = $&r_down_a"
echo "r_down_b = $&r_down_b"
echo "r_pc = $&r_pc"
echo "r_pd = $&r_pd"
.endc
.end
