* Three-stage ring DCO with thermometer drive units and a binary MOS-capacitor bank

* The ring's pull-ups are pfet_01v8 at L 0.15, not pfet_01v8_lvt, whose bins start at L 0.35. The
* longer lvt device gives less current for its gate load. In an earlier sizing of this ring, lvt
* pull-ups brought the top code at ss_hot down from 4.03 GHz to 2.84 GHz.

* drive enable, e and its complement eb from drv AND en
.subckt frotx_dco_enable vdd vss drv en e eb
xmpa eb drv vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, hvt for sleep leakage
xmpb eb en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, hvt for sleep leakage
xmna eb drv n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmnb n1 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmpe e eb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives 3 enable gates
xmne e eb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives 3 enable gates
.ends frotx_dco_enable

* drive unit, a tri-state inverter on a ring node
.subckt frotx_dco_drive vdd vss a e eb y
xmp y a p1 vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ unit input, twice the nfet
xmq p1 eb vdd vdd sky130_fd_pr__pfet_01v8 w=3.52 l=0.15 ad=1.021 as=1.021 pd=7.62 ps=7.62 $ unit enable, 4x so the stack costs little
xmn y a n1 vss sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ unit input, a drive step under the cap range
xmm n1 e vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1 $ unit enable, 4x so the stack costs little
.ends frotx_dco_drive

* base inverter of stages 2 and 3
.subckt frotx_dco_base vdd vss a y
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ base pull-up, twice the nfet for the slower pfet
xmn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ base drive, sets the lowest drive code
.ends frotx_dco_base

* capacitor units, gate on the ring node, source and drain on a plate line
.subckt frotx_dco_cap1 node line vss n=1
xmc line node line vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.24 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult={n} m={n} $ n unit capacitors of one LSB each
.ends frotx_dco_cap1

.subckt frotx_dco_cap4 node line vss n=1
xmc line node line vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.41 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult={n} m={n} $ n capacitors, L tuned in simulation to weigh 4.0 LSB each
.ends frotx_dco_cap4

* plate-line driver unit for four-unit capacitors
.subckt frotx_dco_line vdd vss bit line n=1
xmp line bit vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult={n} m={n} $ one per four-unit capacitor, hvt for sleep leakage
xmn line bit vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult={n} m={n} $ four times the minimum keeps the line bounce small
.ends frotx_dco_line

.subckt frotx_dco vdd vss en drv6 drv5 drv4 drv3 drv2 drv1 drv0 cap5 cap4 cap3 cap2 cap1 cap0 out

* DRIVE ENABLES
* Each unit runs only when its drv bit and en are both high, so no unit fights the stage-1 NAND in sleep.
xen0 vdd vss drv0 en e0 eb0 frotx_dco_enable
xen1 vdd vss drv1 en e1 eb1 frotx_dco_enable
xen2 vdd vss drv2 en e2 eb2 frotx_dco_enable
xen3 vdd vss drv3 en e3 eb3 frotx_dco_enable
xen4 vdd vss drv4 en e4 eb4 frotx_dco_enable
xen5 vdd vss drv5 en e5 eb5 frotx_dco_enable
xen6 vdd vss drv6 en e6 eb6 frotx_dco_enable

* STAGE 1
* A NAND with en stops the ring with n1 high, n2 low and n3 high.
xms1p n1 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ base pull-up, twice the nfet for the slower pfet
xms1e n1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds n1 high in sleep
xms1n n1 n3 s1 vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ twice the base nfet, in series with en
xms1m s1 en vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ en switch, as wide as its partner
xu10 vdd vss n3 e0 eb0 n1 frotx_dco_drive
xu11 vdd vss n3 e1 eb1 n1 frotx_dco_drive
xu12 vdd vss n3 e2 eb2 n1 frotx_dco_drive
xu13 vdd vss n3 e3 eb3 n1 frotx_dco_drive
xu14 vdd vss n3 e4 eb4 n1 frotx_dco_drive
xu15 vdd vss n3 e5 eb5 n1 frotx_dco_drive
xu16 vdd vss n3 e6 eb6 n1 frotx_dco_drive
cw1 n1 vss 3f $ wire load estimate of a stage node

* STAGE 2
xs2 vdd vss n1 n2 frotx_dco_base
xu20 vdd vss n1 e0 eb0 n2 frotx_dco_drive
xu21 vdd vss n1 e1 eb1 n2 frotx_dco_drive
xu22 vdd vss n1 e2 eb2 n2 frotx_dco_drive
xu23 vdd vss n1 e3 eb3 n2 frotx_dco_drive
xu24 vdd vss n1 e4 eb4 n2 frotx_dco_drive
xu25 vdd vss n1 e5 eb5 n2 frotx_dco_drive
xu26 vdd vss n1 e6 eb6 n2 frotx_dco_drive
cw2 n2 vss 3f $ wire load estimate of a stage node

* STAGE 3
xs3 vdd vss n2 n3 frotx_dco_base
xu30 vdd vss n2 e0 eb0 n3 frotx_dco_drive
xu31 vdd vss n2 e1 eb1 n3 frotx_dco_drive
xu32 vdd vss n2 e2 eb2 n3 frotx_dco_drive
xu33 vdd vss n2 e3 eb3 n3 frotx_dco_drive
xu34 vdd vss n2 e4 eb4 n3 frotx_dco_drive
xu35 vdd vss n2 e5 eb5 n3 frotx_dco_drive
xu36 vdd vss n2 e6 eb6 n3 frotx_dco_drive
cw3 n3 vss 3f $ wire load estimate of a stage node

* CAPACITOR BANK
* With a cap bit high its plate line sits at vss and the channels add their gate capacitance. With the
* bit low the line is at vdd and only the overlap is left. The whole bank sits on n2, so one LSB moves
* the period by about a third of what it would on all three nodes, and every code step trades devices
* on the same node. With bits 3 to 5 spread over n1 and n3, whose devices weighed about 12 % less than
* those on n2, the steps at codes 7, 15, 23 and 55 fell to zero or below.
* Each line has drivers in proportion to its devices, so every device sees the same line bounce. With
* minimum line inverters bit 5 weighed 2 % more than bits 2 to 4 together. A bit's n equal devices
* stand as one instance of multiplicity n, with the kit's mismatch of n devices.
xmp0p pl0 cap0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 0 line, one unit device
xmp0n pl0 cap0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 0 line, one unit device
xc0 n2 pl0 vss frotx_dco_cap1 n=1
xmp1p pl1 cap1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 1 line, two unit devices
xmp1n pl1 cap1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bit 1 line, two unit devices
xc1 n2 pl1 vss frotx_dco_cap1 n=2
xl2 vdd vss cap2 pl2 frotx_dco_line n=1
xc2 n2 pl2 vss frotx_dco_cap4 n=1
xl3 vdd vss cap3 pl3 frotx_dco_line n=2
xc3 n2 pl3 vss frotx_dco_cap4 n=2
xl4 vdd vss cap4 pl4 frotx_dco_line n=4
xc4 n2 pl4 vss frotx_dco_cap4 n=4
xl5 vdd vss cap5 pl5 frotx_dco_line n=8
xc5 n2 pl5 vss frotx_dco_cap4 n=8

* OUTPUT BUFFER
* n3 has a duty cycle of 46-49 %. The first inverter is kept small to load n3 lightly, and the
* second is the source that the splitter's two paths are matched against.
xmb1p ob n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ light load on n3
xmb1n ob n3 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ light load on n3
xmb2p out ob vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 25 fF of splitter input and wire, three times the nfet
xmb2n out ob vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 25 fF of splitter input and wire

.ends frotx_dco
