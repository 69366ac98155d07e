* BPSK phase splitter: inverter path against a delay-matched transmission gate, muxed by bpsk

* TAPER UNITS
.subckt frotx_splitter_small vdd vss a y
xmn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ lvt for edges inside the half period at ss_hot
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ 4.5 times the nfet, equal rise and fall at ss_cold
.ends frotx_splitter_small

* The long pfet keeps the sleep leakage of a stage that rests low near 0.4 nA/um at ff_hot.
.subckt frotx_splitter_long vdd vss a y
xmn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ as the small unit
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ l 0.18 rests off, 1.25 times wider for the drive of the small unit
.ends frotx_splitter_long

.subckt frotx_splitter_large vdd vss a y
xmn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ four small nfets
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ four small pfets less 0.4 um, PA input duty at ss_cold against ss_hot
.ends frotx_splitter_large

.subckt frotx_splitter_output vdd vss a y
xmn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ six of them pull about 370 fF below 10 % of VDD at ss_hot
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=0.18 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ l 0.18 rests off, 5 times the nfet
.ends frotx_splitter_output

* MUX AND PATH GATES
* Half of the mux NAND. Two halves with their inputs swapped put each path once at the top of the
* stack and once at the bottom, so the mux adds no skew between the paths.
.subckt frotx_splitter_mux vdd vss a b y
xmna y a n1 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ series pair, light so the pull-up wins back the mux's high time
xmnb n1 b vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ series pair
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.18 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ mux rests low, so l 0.18
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.18 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ mux rests low, so l 0.18
.ends frotx_splitter_mux

* Path NAND with the gate and the polarity select in its own stack, so that pc reaches the RF path
* through two inverters only. The RF input sits at the top of the stack.
.subckt frotx_splitter_pick vdd vss rf sel gate y
xmnr y rf n1 vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ three in series, each three times the small nfet
xmns n1 sel n2 vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ three in series
xmng n2 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ three in series
xmpr y rf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ FO about 2 into both mux halves
xmps y sel vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ static, holds the idle path high
xmpg y gate vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ restores the rest state within 0.3 ns of pc falling at ss_cold
.ends frotx_splitter_pick

.subckt frotx_splitter vdd vss in bpsk gate out

* GATE AND POLARITY
* gateb switches well below VDD/2 on pc's slow rise, which takes 0.3 to 0.45 ns from the PA core's pre-charge net.
xmg1n gateb gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ lvt and wide, low threshold at ss_cold
xmg1p gateb gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on at rest, lets pc's fall stop the paths promptly
xmg2n gated gateb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pc's fall is not timed
xmg2p gated gateb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 12 fF of NAND3 inputs, l 0.18 because gated rests low
xmbn bpskb bpsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmbp bpskb bpsk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hvt against sleep leakage

* INVERTING PATH
xmni inv in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fall delay set against the gate path at ss_hot, before the gate was resized for tt
xmpi inv in vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ rise delay set against the gate path at ss_cold, before the gate was resized for tt

* TRANSMISSION-GATE PATH, always on
xmnt thru vdd in vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes the DCO's fall; sized with the pfet for the DCO's own edges at tt
xmpt thru vss in vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ passes the DCO's rise; a stronger pfet gave the PA input 58 % duty and na, nb 24 % at tt

* PHASE MUX AND GATING, bpsk high takes the inverting path
* Both path NANDs are high while gate is low, so mux rests low and out with it.
xpicka vdd vss inv bpsk gated pick_a frotx_splitter_pick
xpickb vdd vss thru bpskb gated pick_b frotx_splitter_pick
xmux1 vdd vss pick_a pick_b mux frotx_splitter_mux
xmux2 vdd vss pick_b pick_a mux frotx_splitter_mux

* TAPER, FO about 2 a stage into about 370 fF of PA input and wire
* At FO 3 or more the edges at ss take most of the 143 ps half period and each stage shortens the
* shorter phase further. mux, drv2 and out rest low and use l 0.18 pfets, and each of them sits next
* to a stage of the opposite parity whose pull-up is scaled alike, so their duty errors cancel in pairs.
xd1a vdd vss mux drv1 frotx_splitter_small
xd1b vdd vss mux drv1 frotx_splitter_small
xd1c vdd vss mux drv1 frotx_splitter_small
xd2a vdd vss drv1 drv2 frotx_splitter_long
xd2b vdd vss drv1 drv2 frotx_splitter_long
xd2c vdd vss drv1 drv2 frotx_splitter_long
xd2d vdd vss drv1 drv2 frotx_splitter_long
xd2e vdd vss drv1 drv2 frotx_splitter_long
xd2f vdd vss drv1 drv2 frotx_splitter_long
xd3a vdd vss drv2 drv3 frotx_splitter_large
xd3b vdd vss drv2 drv3 frotx_splitter_large
xd3c vdd vss drv2 drv3 frotx_splitter_large
xd3d vdd vss drv2 drv3 frotx_splitter_large
xd4a vdd vss drv3 out frotx_splitter_output
xd4b vdd vss drv3 out frotx_splitter_output
xd4c vdd vss drv3 out frotx_splitter_output
xd4d vdd vss drv3 out frotx_splitter_output
xd4e vdd vss drv3 out frotx_splitter_output
xd4f vdd vss drv3 out frotx_splitter_output

.ends frotx_splitter
