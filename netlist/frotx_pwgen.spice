* static inverter, hvt pfet
.subckt frotx_pwgen_inv vdd vss a y wn=0.42 wp=0.84 l=0.15
xmp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ hvt: a plain pfet leaks about 40 nA/um at ff_hot
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends frotx_pwgen_inv

* always-on pass gate, stands in for an inverter's delay
.subckt frotx_pwgen_pass vdd vss a y wn=0.42 wp=0.84
xmn a vdd y vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp a vss y vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends frotx_pwgen_pass

.subckt frotx_pwgen_nand vdd vss a b y wn=0.84 wp=0.84
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmna y a m vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb m b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends frotx_pwgen_nand

* falling ramp: the input's rise discharges s through the starved nfet, its fall recharges s at once
.subckt frotx_pwgen_ramp_fall vdd vss in out vbn enb
xmpr s in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unstarved reset
xmni s in b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch, well above the starving current
xmns b vbn vss vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.5 ad=1.247 as=1.247 pd=9.18 ps=9.18 $ starving nfet, 1.43 times the bias's vbn diode
xmny b enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bypass, a plain inverter while en is low
xmnf b r vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finisher: once read, b goes to vss, so every ramp starts alike
xmcn vss s vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.7 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ ramp capacitance, a gate tracks the devices better than a MIM capacitor
xmcp vdd s vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.7 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ as mcn, keeps the load even over the swing
xmrp r s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak reader pfet, L 0.5 against leakage
xmrn r s vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong lvt nfet puts the read near one vgs above vss, so the ramp tracks the bias's vdd less one vgs
xmqp out r vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharp edge for the next stage
xmqn out r vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends frotx_pwgen_ramp_fall

* rising ramp: the input's fall charges s through the starved pfet, its rise discharges s at once
.subckt frotx_pwgen_ramp_rise vdd vss in out vbp enp
xmnr s in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unstarved reset
xmpi s in a vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, well above the starving current
xmps a vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.5 l=0.5 ad=3.335 as=3.335 pd=23.58 ps=23.58 $ starving pfet, 0.96 times the bias's vbp diode
xmpy a enp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bypass, a plain inverter while en is low
xmpf a r vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ finisher: once read, a goes to vdd
xmcn vss s vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.7 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ ramp capacitance, as the falling stage
xmcp vdd s vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.7 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xmrp r s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong lvt pfet puts the read near one vgs below vdd, as the falling stage
xmrn r s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak reader nfet
xmqp out r vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharp edge into the latch
xmqn out r vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends frotx_pwgen_ramp_rise

.subckt frotx_pwgen vdd vss en vbn vbp trig pa_en pa_enb pc pd

* ENABLE
xen1 vdd vss en enb frotx_pwgen_inv wn=0.42 wp=0.84 $ minimum, static
xen2 vdd vss enb enp frotx_pwgen_inv wn=0.42 wp=0.84 $ minimum, static

* EDGE DETECTOR
* Either edge of trig gives one high start pulse, about six inverter delays long, so that every
* window is timed by the rising edge of the line below and never by its falling edge.
xin1 vdd vss trig trigb frotx_pwgen_inv wn=0.42 wp=0.84 $ light load on the driving buffer
xin2 vdd vss trigb x0 frotx_pwgen_inv wn=0.84 wp=1.68 $ drives the delay and the XOR
xd1 vdd vss x0 d1 frotx_pwgen_inv wn=0.42 wp=0.84 l=0.25 $ L 0.25, a start pulse long enough to set the latch at ss_cold
xd2 vdd vss d1 d2 frotx_pwgen_inv wn=0.42 wp=0.84 l=0.25
xd3 vdd vss d2 d3 frotx_pwgen_inv wn=0.42 wp=0.84 l=0.25
xd4 vdd vss d3 d4 frotx_pwgen_inv wn=0.42 wp=0.84 l=0.25
xd5 vdd vss d4 d5 frotx_pwgen_inv wn=0.42 wp=0.84 l=0.25
xd6 vdd vss d5 xd frotx_pwgen_inv wn=0.42 wp=0.84 l=0.25
xd7 vdd vss xd xdb frotx_pwgen_inv wn=0.42 wp=0.84 $ complement for the XOR
xmxp1 xm1 trigb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ XOR, pfets twice the nfets
xmxp2 start xd xm1 vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxp3 xm2 x0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxp4 start xdb xm2 vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxn1 start x0 xn1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmxn2 xn1 xd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmxn3 start trigb xn2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmxn4 xn2 xdb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* RUN LATCH
* Set by the start pulse, reset by the end of the line or by en low. The window is taken from runb,
* which the start pulse pulls down through two nfets. en gates that pull-down as well as the reset,
* because runb would otherwise follow a start pulse in sleep and release the PA for its length.
xmsp1 sm1 done vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three series pfets, run must hold runb low before the start pulse ends
xmsp2 sm2 enb sm1 vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmsp3 run runb sm2 vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmsn1 run done vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ends the window, one nfet against the pfet stack
xmsn2 run enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsn3 run runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the reset state
xmrp1 rm1 start vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pfets of the AOI, twice the nfets each
xmrp3 rm1 enp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ holds runb high while en is low
xmrp2 runb run rm1 vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmrn1 runb start rn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ opens the window, series pair twice the holding nfet
xmrn3 rn1 enp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ no start while en is low
xmrn2 runb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw vdd vss runb w frotx_pwgen_inv wn=0.84 wp=1.68 $ drives the line, both delay chains and the turn-on NAND
xwb vdd vss w wb frotx_pwgen_inv wn=0.42 wp=0.84 $ drives the turn-off NAND only

* STARVED LINE
xramp1 vdd vss on6 q1 vbn enb frotx_pwgen_ramp_fall $ starts three quarters down the turn-on chain, which centres the trimmed codes over the corners
xramp2 vdd vss q1 done vbp enp frotx_pwgen_ramp_rise

* TURN-ON AND TURN-OFF DELAYS
xon1 vdd vss w on1 frotx_pwgen_inv wn=0.42 wp=0.84 l=0.4 $ eight stages at L 0.4 put t_on past the splitter's gate-to-output delay
xon2 vdd vss on1 on2 frotx_pwgen_inv wn=0.42 wp=0.84 l=0.4
xon3 vdd vss on2 on3 frotx_pwgen_inv wn=0.42 wp=0.84 l=0.4
xon4 vdd vss on3 on4 frotx_pwgen_inv wn=0.42 wp=0.84 l=0.4
xon5 vdd vss on4 on5 frotx_pwgen_inv wn=0.42 wp=0.84 l=0.4
xon6 vdd vss on5 on6 frotx_pwgen_inv wn=0.42 wp=0.84 l=0.4
xon7 vdd vss on6 on7 frotx_pwgen_inv wn=0.42 wp=0.84 l=0.4
xon8 vdd vss on7 on8 frotx_pwgen_inv wn=0.42 wp=0.84 l=0.4
xoff1 vdd vss w off1 frotx_pwgen_inv wn=0.42 wp=0.84 l=0.155 $ seven stages hold the restore until the PA units are off, L 0.155 trims it
xoff2 vdd vss off1 off2 frotx_pwgen_inv wn=0.42 wp=0.84 l=0.155
xoff3 vdd vss off2 off3 frotx_pwgen_inv wn=0.42 wp=0.84 l=0.155
xoff4 vdd vss off3 off4 frotx_pwgen_inv wn=0.42 wp=0.84 l=0.155
xoff5 vdd vss off4 off5 frotx_pwgen_inv wn=0.42 wp=0.84 l=0.155
xoff6 vdd vss off5 off6 frotx_pwgen_inv wn=0.42 wp=0.84 l=0.155
xoff7 vdd vss off6 offb frotx_pwgen_inv wn=0.42 wp=0.84 l=0.155

* GATES
* Both come from NAND gates, so the opening and the closing of the window pass through alike gates.
xnand_en vdd vss w on8 pn frotx_pwgen_nand wn=1.68 wp=1.68 $ twice xnand_pc, for the larger taper of pa_en and pa_enb
xnand_pc vdd vss wb offb cn frotx_pwgen_nand wn=0.84 wp=0.84 $ series nfets twice a 0.42 um inverter, pfets as the nfets for even edges

* pa_en AND pa_enb
xen_a1 vdd vss pn en_a1 frotx_pwgen_inv wn=0.84 wp=2.1 $ taper of three, fan-out about 3.5
xen_a2 vdd vss en_a1 en_a2 frotx_pwgen_inv wn=2 wp=6
xen_a3 vdd vss en_a2 pa_en frotx_pwgen_inv wn=7 wp=25 $ drives 67 fF of PA enable gates, 90 fF of the drawn core's wiring and 12 fF of wire
xen_b1 vdd vss pn en_b1 frotx_pwgen_pass wn=0.84 wp=1.68 $ matches xen_a1, so pa_enb crosses with pa_en
xen_b2 vdd vss en_b1 en_b2 frotx_pwgen_inv wn=2 wp=6
xen_b3 vdd vss en_b2 pa_enb frotx_pwgen_inv wn=7 wp=25 $ drives 76 fF of PA enable gates, 90 fF of wiring and 12 fF of wire
xen_x1 vdd vss en_a2 en_b2 frotx_pwgen_inv wn=0.84 wp=2 $ weak cross-coupling, the pair crosses together
xen_x2 vdd vss en_b2 en_a2 frotx_pwgen_inv wn=0.84 wp=2

* pd AND pc
xpd1 vdd vss cn pd1 frotx_pwgen_inv wn=0.42 wp=0.84 $ taper of three, fan-out about 3
xpd2 vdd vss pd1 pd2 frotx_pwgen_inv wn=0.6 wp=1.8
xpd3 vdd vss pd2 pd frotx_pwgen_inv wn=2 wp=7.2 $ drives the 24 um pre-discharge nfet, 36 fF with its wire
xpc1 vdd vss cn pc1 frotx_pwgen_pass wn=0.42 wp=0.84 $ matches xpd1
xpc2 vdd vss pc1 pc2 frotx_pwgen_inv wn=1 wp=3
xpc3 vdd vss pc2 pc frotx_pwgen_inv wn=3.5 wp=12.5 $ drives the 64 um pre-charge pfet, 67 fF with its wire
xpc_x1 vdd vss pd2 pc2 frotx_pwgen_inv wn=0.42 wp=1 $ weak cross-coupling, the restore edges cross together
xpc_x2 vdd vss pc2 pd2 frotx_pwgen_inv wn=0.42 wp=1

.ends frotx_pwgen
