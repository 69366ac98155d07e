* BPSK phase splitter: inverter path against a delay-matched transmission gate, muxed by bpsk

.subckt frotx_splitter vdd vss in bpsk gate out

* BPSK COMPLEMENT
xmnb bpskb bpsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static during a window
xmpb bpskb bpsk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* INPUT BUFFER, so the DCO sees one small gate
xmnx ring in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 18 fF on the DCO output; drives both paths
xmpx ring in vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ three times the nfet for a 50% duty

* INVERTING PATH
xmni inv ring vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sized with the gate path for equal delay
xmpi inv ring vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* TRANSMISSION-GATE PATH
* Always on. Its RC into the mux matches the inverter's delay.
xmnt thru vdd ring vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pfet only twice the nfet: a TG passes low levels through its nfet
xmpt thru vss ring vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* PHASE MUX, bpsk high takes the inverted path
xmnm1 mux bpsk inv vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide and balanced, or the mux node loses its low level at 3.5 GHz
xmpm1 mux bpskb inv vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnm2 mux bpskb thru vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpm2 mux bpsk thru vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* GATING, out rests low while gate is low
xmng1 held mux ng1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND, series nfets doubled
xmng2 ng1 gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpg1 held mux vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpg2 held gate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* TAPERED DRIVER, fan-out about 3 into the PA inputs (about 300 fF), full swing at ss_cold
* Every stage has pfets three times its nfets, so the PA input keeps a 50% duty.
xmnd1 drv1 held vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpd1 drv1 held vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmnd2 drv2 drv1 vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmpd2 drv2 drv1 vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=0.15 ad=7.83 as=7.83 pd=54.58 ps=54.58
xmnd3 out drv2 vss vss sky130_fd_pr__nfet_01v8 w=27 l=0.15 ad=7.83 as=7.83 pd=54.58 ps=54.58
xmpd3 out drv2 vdd vdd sky130_fd_pr__pfet_01v8 w=81 l=0.15 ad=23.49 as=23.49 pd=162.58 ps=162.58

.ends frotx_splitter
