* static inverter, hvt pfet
.subckt frotx_pwgen_inv vdd vss a y wn=0.42 wp=0.84 l=0.15
xmp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ hvt: a plain pfet leaks about 40 nA/um at ff_hot
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends frotx_pwgen_inv

* static inverter for the delay chains and output tapers
* The pfet is standard Vt at L 0.18, which leaks about 0.13 nA/um at ff_hot against 36 nA/um at L 0.15
* and stays fast when cold, where hvt doubles the delay.
.subckt frotx_pwgen_drv vdd vss a y wn=0.42 wp=1
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends frotx_pwgen_drv

* always-on pass gate, stands in for an inverter's delay
.subckt frotx_pwgen_pass vdd vss a y wn=0.42 wp=1
xmn a vdd y vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp a vss y vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends frotx_pwgen_pass

* one turn-on delay stage, non-inverting so that the chain can grow or shrink a stage at a time
.subckt frotx_pwgen_stage vdd vss a y
x1 vdd vss a m frotx_pwgen_drv wn=0.42 wp=1 $ minimum, about 50 ps at ss
x2 vdd vss m y frotx_pwgen_drv wn=0.42 wp=1
.ends frotx_pwgen_stage

.subckt frotx_pwgen_nand vdd vss a b y wn=0.84 wp=1
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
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
xw vdd vss runb w frotx_pwgen_drv wn=1 wp=2.6 $ drives the turn-on chain, the off chain and the pa_en gate
xwb vdd vss w wb frotx_pwgen_drv wn=1 wp=2.6 $ drives the restore gate only

* STARVED LINE
xramp1 vdd vss on1 q1 vbn enb frotx_pwgen_ramp_fall $ starts four stages ahead of pa_en, which centres the trimmed codes over the corners
xramp2 vdd vss q1 done vbp enp frotx_pwgen_ramp_rise

* TURN-ON DELAY
* t_on must cover the splitter's gate-to-output delay. Each stage is about 100 ps at ss and 57 ps at ff_cold.
xon1 vdd vss w on1 frotx_pwgen_stage
xon2 vdd vss on1 on2 frotx_pwgen_stage
xon3 vdd vss on2 on3 frotx_pwgen_stage
xon4 vdd vss on3 on4 frotx_pwgen_stage
xon5 vdd vss on4 on5 frotx_pwgen_stage

* TURN-OFF DELAY
* Three inverters hold the restore until the PA units have stopped, about 60 ps at ff and 120 ps at ss_cold.
xoff1 vdd vss w off1 frotx_pwgen_drv wn=0.42 wp=1 $ minimum
xoff2 vdd vss off1 off2 frotx_pwgen_drv wn=0.84 wp=2 $ twice the load on off1, for 60 ps at ff
xoff3 vdd vss off2 offb frotx_pwgen_drv wn=0.42 wp=1 $ minimum, a wider one drives the restore gate too fast

* GATES
* pa_en falls through the pa_en gate's pfet as w falls, and the restore follows through the restore
* gate's series nfets as offb rises.
xnand_en vdd vss w on5 pn frotx_pwgen_nand wn=4 wp=4 $ fan-out about 4 into the split inverter
xnand_pc vdd vss wb offb cn frotx_pwgen_nand wn=3 wp=3 $ fan-out about 3 into the pass gate and pc inverter

* pa_en AND pa_enb
* Each pair splits through a pass gate against an inverter at a node whose restore edge falls, so that
* the pass gate's nfet carries it. Through the pfet the pass gate was 15 ps slower at ss_cold than at ff.
* Every taper is about 3 a stage, pfets three times the nfets at L 0.18 for even edges, sized for
* 250 fF on pa_en and pa_enb and 150 fF on pc and pd at ss_cold.
xen_s vdd vss pn x frotx_pwgen_drv wn=4 wp=12 $ split node, fan-out about 3 into both paths
xen_a1 vdd vss x en_a1 frotx_pwgen_pass wn=3.2 wp=20 $ wide pfet, pa_en's rise keeps up with pa_enb's fall
xen_a2 vdd vss en_a1 en_a2 frotx_pwgen_drv wn=13 wp=39 $ a third of the output stage
xen_a3 vdd vss en_a2 pa_en frotx_pwgen_drv wn=39 wp=117 $ 40 to 60 ps edges into 250 fF at ss_cold
xen_b1 vdd vss x en_b1 frotx_pwgen_drv wn=4.5 wp=13 $ as heavy on x as the pass gate
xen_b2 vdd vss en_b1 en_b2 frotx_pwgen_drv wn=13 wp=39 $ as xen_a2
xen_b3 vdd vss en_b2 pa_enb frotx_pwgen_drv wn=39 wp=117 $ as xen_a3
xen_x1 vdd vss en_a2 en_b2 frotx_pwgen_drv wn=3 wp=9 $ cross-coupling, a quarter of the second stage, the pair crosses together
xen_x2 vdd vss en_b2 en_a2 frotx_pwgen_drv wn=3 wp=9

* pd AND pc
xpd1 vdd vss cn pd1 frotx_pwgen_pass wn=0.9 wp=5 $ nfet sets the restore, pfet the release, each trimmed against xpc1
xpd2 vdd vss pd1 pd2 frotx_pwgen_drv wn=3.2 wp=9 $ taper of three into the output stage
xpd3 vdd vss pd2 pd3 frotx_pwgen_drv wn=7.8 wp=23.4
xpd4 vdd vss pd3 pd frotx_pwgen_drv wn=23.4 wp=70.2 $ 40 to 50 ps edges into 150 fF at ss_cold
xpc1 vdd vss cn pc1 frotx_pwgen_drv wn=1.6 wp=4.5 $ as heavy on cn as the pass gate
xpc2 vdd vss pc1 pc2 frotx_pwgen_drv wn=3.2 wp=9
xpc3 vdd vss pc2 pc3 frotx_pwgen_drv wn=7.8 wp=23.4
xpc4 vdd vss pc3 pc frotx_pwgen_drv wn=23.4 wp=70.2 $ as xpd4, the two loads may differ by up to 150 fF each
xpc_x1 vdd vss pd3 pc3 frotx_pwgen_drv wn=2 wp=6 $ cross-coupling, a quarter of the third stage, the restore edges cross together
xpc_x2 vdd vss pc3 pd3 frotx_pwgen_drv wn=2 wp=6

.ends frotx_pwgen
