* BPSK phase splitter: an inverter and a transmission gate, selected by bpsk, then a driver into the PA core

.subckt frotx_splitter vdd vss in bpsk gate out

* SELECTS
* sela is bpsk and gate, selb is bpskb and gate. Both are low outside the released interval.
xmg1n gateb gate vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum width for the select gates
xmg1p gateb gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbn bpskb bpsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbp bpskb bpsk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hvt against sleep leakage
xmna1 selab bpsk nsa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ select NAND, static during a window
xmna2 nsa gate vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpa1 selab bpsk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpa2 selab gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmian sela selab vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the gates of one transmission gate
xmiap sela selab vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmnb1 selbb bpskb nsb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb2 nsb gate vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb1 selbb bpskb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb2 selbb gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmibn selb selbb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmibp selb selbb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* INPUT BUFFER
* The DCO sees the same light load in both bpsk states, and both paths start from sharp edges.
xmu1n inb in vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ lvt as the driver stages
xmu1p inb in vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.17 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ about 15 fF on the DCO output
xmu2n rfb inb vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmu2p rfb inb vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=0.17 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ drives the inverter and the selected gate into mux

* INVERTING PATH
xmni inv rfb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay set against the transmission gate path
xmpi inv rfb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ six times the nfet, so the inverting path's duty at the mux sits with the other path's at ss_cold

* MUX
* The gate of the non-inverting path is the splitter's transmission gate itself, so each path has
* one switch. Outside the released interval both gates are open and mux is held low.
xmna mux sela inv vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one switch of the inverting path
xmpa mux selab inv vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnb mux selb rfb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the splitter's transmission gate, selected
xmpb mux selbb rfb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmhold mux gateb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds mux while both gates are open

* DRIVER, eight stages at a fan-out of about 1.75 into about 460 fF of PA input
* At a fan-out of 2.5 or more the edges at ss take most of the half period, and the stages
* shorten the shorter phase one after another until the PA input stops. With an even number of
* like stages the rise-fall error of each stage cancels against the next.
xmd1n d1 mux vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ lvt, so edges stay well inside the 143 ps half period at ss
xmd1p d1 mux vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.17 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ 4.5 times the nfet, for the slower edges of the mux node
xmd2n d2 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmd2p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.95 l=0.17 ad=1.7255 as=1.7255 pd=12.48 ps=12.48 $ 4.25 times the nfet; l 0.17 leaks 0.9 nA/um at ff_hot against 36 at l 0.15
xmd3n d3 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.15 ad=0.7105 as=0.7105 pd=5.48 ps=5.48 $ each stage about 1.75 times the one before
xmd3p d3 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=10.41 l=0.17 ad=3.0189 as=3.0189 pd=21.4 ps=21.4
xmd4n d4 d3 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.3 l=0.15 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmd4p d4 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=18.27 l=0.17 ad=5.2983 as=5.2983 pd=37.12 ps=37.12
xmd5n d5 d4 vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmd5p d5 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=31.88 l=0.17 ad=9.2452 as=9.2452 pd=64.34 ps=64.34
xmd6n d6 d5 vss vss sky130_fd_pr__nfet_01v8_lvt w=13.1 l=0.15 ad=3.799 as=3.799 pd=26.78 ps=26.78
xmd6p d6 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=55.67 l=0.17 ad=16.1443 as=16.1443 pd=111.92 ps=111.92
xmd7n d7 d6 vss vss sky130_fd_pr__nfet_01v8_lvt w=23 l=0.15 ad=6.67 as=6.67 pd=46.58 ps=46.58
xmd7p d7 d6 vdd vdd sky130_fd_pr__pfet_01v8 w=97.75 l=0.17 ad=28.3475 as=28.3475 pd=196.08 ps=196.08
xmd8n out d7 vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ the PA input, about 460 fF, at a fan-out of about 1.5
xmd8p out d7 vdd vdd sky130_fd_pr__pfet_01v8 w=170 l=0.17 ad=49.3 as=49.3 pd=340.58 ps=340.58

.ends frotx_splitter
