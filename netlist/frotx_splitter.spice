* BPSK phase splitter: inverter path against a delay-matched transmission gate, muxed by bpsk

.subckt frotx_splitter vdd vss in bpsk gate out

* BPSK COMPLEMENT
xmnb bpskb bpsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static during a window
xmpb bpskb bpsk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum pfet

* INPUT BUFFER, a taper so the DCO sees one small gate
xmny ringb in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 6 fF on the DCO output
xmpy ringb in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three times the nfet for a 50% duty
xmnx ring ringb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives both paths
xmpx ring ringb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three times the nfet

* INVERTING PATH
xmni inv ring vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same load as the gate path: one mux input
xmpi inv ring vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three times the nfet

* TRANSMISSION-GATE PATH
* Always on. It drives only one mux input, so its RC stays near the inverter's delay.
xmnt thru vdd ring vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the inverter's nfet
xmpt thru vss ring vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet: a TG passes low levels through its nfet

* PHASE MUX, two tri-state inverters, bpsk high takes the inverted path
* The mux restores full levels, so neither path has to drive more than one gate.
xmpa1 pa1 bpskb vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ stacked pair, three times the nfets
xmpa2 muxb inv pa1 vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ as its enable pfet
xmna2 muxb inv na1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stacked pair
xmna1 na1 bpsk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as its input nfet
xmpb1 pb1 bpsk vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ the same gate, enabled by bpskb
xmpb2 muxb thru pb1 vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ as its enable pfet
xmnb2 muxb thru nb1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same gate as the inverted path, equal loads on both paths
xmnb1 nb1 bpskb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as its input nfet

* GATING, out rests low while gate is low
xmng1 held muxb ng1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND, series nfets doubled
xmng2 ng1 gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the other series nfet
xmpg1 held muxb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice one series nfet, tuned for a 50% duty at tt
xmpg2 held gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the other pfet

* TAPERED DRIVER, fan-out about 3 into the PA inputs (about 300 fF), full swing at ss_cold
* Every stage has pfets three times its nfets, so the PA input keeps a 50% duty.
xmnd1 drv1 held vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fan-out 3 from the gate
xmpd1 drv1 held vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ three times the nfet
xmnd2 drv2 drv1 vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ fan-out 3
xmpd2 drv2 drv1 vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=0.15 ad=7.83 as=7.83 pd=54.58 ps=54.58 $ three times the nfet
xmnd3 out drv2 vss vss sky130_fd_pr__nfet_01v8 w=27 l=0.15 ad=7.83 as=7.83 pd=54.58 ps=54.58 $ drives about 300 fF of PA inputs
xmpd3 out drv2 vdd vdd sky130_fd_pr__pfet_01v8 w=81 l=0.15 ad=23.49 as=23.49 pd=162.58 ps=162.58 $ three times the nfet, full swing at ss_cold

.ends frotx_splitter
