* mirror unit; every weight is built from equal units so that the code steps stay binary
* n units stand as one device of multiplicity n: m copies it, and mult gives the kit's mismatch of n
* units, so a group's current and its spread are those of its units in parallel.
.subckt frotx_bias_unit d g s n=1
xmn d g s s sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult={n} m={n} $ L 0.5 holds the copy against drain voltage, lvt for headroom at ss_cold
.ends frotx_bias_unit

.subckt frotx_bias_unit4 d g s
xu d g s frotx_bias_unit n=4
.ends frotx_bias_unit4

.subckt frotx_bias_unit16 d g s
xu d g s frotx_bias_unit n=16
.ends frotx_bias_unit16

.subckt frotx_bias vdd vss en code5 code4 code3 code2 code1 code0 vbn vbp

* ENABLE
xmpen enb en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ local inverse of en, light load
xmnen enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpenp enp enb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the kick capacitors
xmnenp enp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE
* The resistor sets the current from vdd less one vgs. At wake the kick capacitor charges the
* 300 fF of mirror gates on nref, which the resistor alone takes about 5 ns to do.
xmpsw nsw enb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, its drop small against the resistor
xrref nsw nref vss sky130_fd_pr__res_high_po_0p35 l=70 $ about 20 uA at tt
xref1 nref nref vss frotx_bias_unit16 $ diode of 48 units
xref2 nref nref vss frotx_bias_unit16
xref3 nref nref vss frotx_bias_unit16
xckick nref enp sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 35 fF kick
xmnrefoff nref enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the mirrors off in sleep

* BASE CURRENT
xbase1 nbase nref vss frotx_bias_unit16 $ fixed part of the current, 18 units, centres the trim codes over the corners
xbase2 nbase nref vss frotx_bias_unit
xbase3 nbase nref vss frotx_bias_unit
xmnbasesw nsum vdd nbase vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the drop of the code switches

* BINARY CODE
xb5a nb5 nref vss frotx_bias_unit16 $ 32 units
xb5b nb5 nref vss frotx_bias_unit16
xb4 nb4 nref vss frotx_bias_unit16 $ 16 units
xb3a nb3 nref vss frotx_bias_unit4 $ 8 units
xb3b nb3 nref vss frotx_bias_unit4
xb2 nb2 nref vss frotx_bias_unit4 $ 4 units
xb1a nb1 nref vss frotx_bias_unit $ 2 units
xb1b nb1 nref vss frotx_bias_unit
xb0 nb0 nref vss frotx_bias_unit $ 1 unit
xmnb5sw nsum code5 nb5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ code switches scale with their weight
xmnb4sw nsum code4 nb4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnb3sw nsum code3 nb3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnb2sw nsum code2 nb2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb1sw nsum code1 nb1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnb0sw nsum code0 nb0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT MIRRORS
xmnsum vbp enp nsum vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ opens the sum in sleep, so no mirror leaks through the vbp pull-up
xmpdio vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ vbp diode, L 0.5 as the pwgen's starving pfet
xcpkick vbp enb sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ pulls vbp down at wake
xmpoff vbp en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parks vbp at vdd in sleep
xmpmirsw vbnm enb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cuts the lvt mirror's leakage in sleep, 20 um so its drop costs no code range
xmpmir vbn vbp vbnm vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half the diode, copies the sum into vbn
xmndio vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ vbn diode, L 0.5 as the starving nfet
xcnkick vbn enp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ kick at wake, the mirror alone charges vbn too slowly
xmnoff vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parks vbn at vss in sleep

.ends frotx_bias
