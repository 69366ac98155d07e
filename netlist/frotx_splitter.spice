* BPSK phase splitter: inverter path against a delay-matched transmission gate, muxed by bpsk

* small taper unit
.subckt frotx_splitter_small vdd vss a y
xmn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ lvt, edges under 90 ps at ss_hot at FO 2.5
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3.75 times the nfet, equal edges at ss
.ends frotx_splitter_small

* large taper unit, four small units
.subckt frotx_splitter_large vdd vss a y
xmn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ four small nfets
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ four small pfets
.ends frotx_splitter_large

* output unit, a large unit with a stronger pull-up
.subckt frotx_splitter_output vdd vss a y
xmn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ as the large unit
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ PA input near 50% duty at ss_hot and tt
.ends frotx_splitter_output

* NAND unit, as strong as a small unit
.subckt frotx_splitter_nand vdd vss a b y
xmna y a n1 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ series pair, twice the small nfet
xmnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ series pair, twice the small nfet
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the small pfet
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the small pfet
.ends frotx_splitter_nand

* static gates for the selects
.subckt frotx_splitter_inv vdd vss a y
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hvt against sleep leakage
.ends frotx_splitter_inv

.subckt frotx_splitter_nor vdd vss a b y
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmpa p1 a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair, hvt against sleep leakage
xmpb y b p1 vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair, hvt against sleep leakage
.ends frotx_splitter_nor

.subckt frotx_splitter vdd vss in bpsk gate out

* SELECTS, one path on while gate is high
xgateb vdd vss gate gateb frotx_splitter_inv
xbpskb vdd vss bpsk bpskb frotx_splitter_inv
xsela vdd vss bpskb gateb sela frotx_splitter_nor
xselb vdd vss bpsk gateb selb frotx_splitter_nor

* INVERTING PATH
xmni inv in vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ rise and fall delays matched to the gate path, tt to ss_hot
xmpi inv in vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ FO 1.5 into one NAND input

* TRANSMISSION-GATE PATH, always on
xmnt thru vdd in vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ about the inverter's delay into one NAND input
xmpt thru vss in vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3.75 times the nfet, equal rise and fall

* PHASE MUX AND GATING, bpsk high takes the inverting path
* Both selects are low while gate is low, so mux rests low and out with it.
xnanda vdd vss inv sela pick_a frotx_splitter_nand
xnandb vdd vss thru selb pick_b frotx_splitter_nand
xnandm1 vdd vss pick_a pick_b mux frotx_splitter_nand
xnandm2 vdd vss pick_a pick_b mux frotx_splitter_nand

* TAPER, FO 2 to 2.5 a stage, and 3 into about 320 fF of PA input and wire
* At FO 3 the edges at ss took 90 ps or more of the 143 ps half period, and every stage then shrank
* the shorter phase until the output stopped. Only the last stage, with no stage after it, has FO 3.
xd1a vdd vss mux drv1 frotx_splitter_small
xd1b vdd vss mux drv1 frotx_splitter_small
xd2a vdd vss drv1 drv2 frotx_splitter_small
xd2b vdd vss drv1 drv2 frotx_splitter_small
xd2c vdd vss drv1 drv2 frotx_splitter_small
xd2d vdd vss drv1 drv2 frotx_splitter_small
xd2e vdd vss drv1 drv2 frotx_splitter_small
xd3a vdd vss drv2 drv3 frotx_splitter_large
xd3b vdd vss drv2 drv3 frotx_splitter_large
xd3c vdd vss drv2 drv3 frotx_splitter_large
xd4a vdd vss drv3 out frotx_splitter_output
xd4b vdd vss drv3 out frotx_splitter_output
xd4c vdd vss drv3 out frotx_splitter_output
xd4d vdd vss drv3 out frotx_splitter_output
xd4e vdd vss drv3 out frotx_splitter_output
xd4f vdd vss drv3 out frotx_splitter_output

.ends frotx_splitter
