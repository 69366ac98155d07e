* Dual capacitively coupled PA core: PA-A drives na, PA-B drives nb, both from one input

.subckt frotx_pa_unit vdd vss in en enb y
xmpe p1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ enable device at the rail keeps y's load small
xmpi y in p1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three times the nfet for a 50% duty at na and nb
xmni y in n1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 6 kohm a stack at ss, 200 ohm for 30 units
xmne n1 en vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the input device
.ends frotx_pa_unit

* enable gate of one unit weight: drives one unit of each PA
.subckt frotx_pa_gate vdd vss pa_en pa_enb sel selb en enb
xmnb1 enb pa_en nb1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the width of an inverter
xmnb2 nb1 sel vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb1 enb pa_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulls enb high at the window's end
xmpb2 enb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpn1 pn1 pa_enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pfets of the NOR, four times the nfet
xmpn2 en selb pn1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmnn1 en pa_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, en only falls fast through it
xmnn2 en selb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends frotx_pa_gate

* static complement of one unit bit
.subckt frotx_pa_select vdd vss unit selb
xmn selb unit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmp selb unit vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends frotx_pa_select

.subckt frotx_pa_core vdd vss in pa_en pa_enb pc pd unit7 unit6 unit5 unit4 unit3 unit2 unit1 unit0 out

* UNIT SELECTS
xs0 vdd vss unit0 selb0 frotx_pa_select
xs1 vdd vss unit1 selb1 frotx_pa_select
xs2 vdd vss unit2 selb2 frotx_pa_select
xs3 vdd vss unit3 selb3 frotx_pa_select
xs4 vdd vss unit4 selb4 frotx_pa_select
xs5 vdd vss unit5 selb5 frotx_pa_select
xs6 vdd vss unit6 selb6 frotx_pa_select
xs7 vdd vss unit7 selb7 frotx_pa_select

* ENABLE GATES, one per unit weight
xg0 vdd vss pa_en pa_enb unit0 selb0 en0 enb0 frotx_pa_gate
xg1 vdd vss pa_en pa_enb unit1 selb1 en1 enb1 frotx_pa_gate
xg2a vdd vss pa_en pa_enb unit2 selb2 en2 enb2 frotx_pa_gate
xg2b vdd vss pa_en pa_enb unit2 selb2 en2 enb2 frotx_pa_gate
xg3a vdd vss pa_en pa_enb unit3 selb3 en3 enb3 frotx_pa_gate
xg3b vdd vss pa_en pa_enb unit3 selb3 en3 enb3 frotx_pa_gate
xg4a vdd vss pa_en pa_enb unit4 selb4 en4 enb4 frotx_pa_gate
xg4b vdd vss pa_en pa_enb unit4 selb4 en4 enb4 frotx_pa_gate
xg4c vdd vss pa_en pa_enb unit4 selb4 en4 enb4 frotx_pa_gate
xg4d vdd vss pa_en pa_enb unit4 selb4 en4 enb4 frotx_pa_gate
xg5a vdd vss pa_en pa_enb unit5 selb5 en5 enb5 frotx_pa_gate
xg5b vdd vss pa_en pa_enb unit5 selb5 en5 enb5 frotx_pa_gate
xg5c vdd vss pa_en pa_enb unit5 selb5 en5 enb5 frotx_pa_gate
xg5d vdd vss pa_en pa_enb unit5 selb5 en5 enb5 frotx_pa_gate
xg6a vdd vss pa_en pa_enb unit6 selb6 en6 enb6 frotx_pa_gate
xg6b vdd vss pa_en pa_enb unit6 selb6 en6 enb6 frotx_pa_gate
xg6c vdd vss pa_en pa_enb unit6 selb6 en6 enb6 frotx_pa_gate
xg6d vdd vss pa_en pa_enb unit6 selb6 en6 enb6 frotx_pa_gate
xg6e vdd vss pa_en pa_enb unit6 selb6 en6 enb6 frotx_pa_gate
xg6f vdd vss pa_en pa_enb unit6 selb6 en6 enb6 frotx_pa_gate
xg6g vdd vss pa_en pa_enb unit6 selb6 en6 enb6 frotx_pa_gate
xg6h vdd vss pa_en pa_enb unit6 selb6 en6 enb6 frotx_pa_gate
xg7a vdd vss pa_en pa_enb unit7 selb7 en7 enb7 frotx_pa_gate
xg7b vdd vss pa_en pa_enb unit7 selb7 en7 enb7 frotx_pa_gate
xg7c vdd vss pa_en pa_enb unit7 selb7 en7 enb7 frotx_pa_gate
xg7d vdd vss pa_en pa_enb unit7 selb7 en7 enb7 frotx_pa_gate
xg7e vdd vss pa_en pa_enb unit7 selb7 en7 enb7 frotx_pa_gate
xg7f vdd vss pa_en pa_enb unit7 selb7 en7 enb7 frotx_pa_gate
xg7g vdd vss pa_en pa_enb unit7 selb7 en7 enb7 frotx_pa_gate
xg7h vdd vss pa_en pa_enb unit7 selb7 en7 enb7 frotx_pa_gate

* PA-A UNITS, weights 1 1 2 2 4 4 8 8
xa0_0 vdd vss in en0 enb0 na frotx_pa_unit
xa1_0 vdd vss in en1 enb1 na frotx_pa_unit
xa2_0 vdd vss in en2 enb2 na frotx_pa_unit
xa2_1 vdd vss in en2 enb2 na frotx_pa_unit
xa3_0 vdd vss in en3 enb3 na frotx_pa_unit
xa3_1 vdd vss in en3 enb3 na frotx_pa_unit
xa4_0 vdd vss in en4 enb4 na frotx_pa_unit
xa4_1 vdd vss in en4 enb4 na frotx_pa_unit
xa4_2 vdd vss in en4 enb4 na frotx_pa_unit
xa4_3 vdd vss in en4 enb4 na frotx_pa_unit
xa5_0 vdd vss in en5 enb5 na frotx_pa_unit
xa5_1 vdd vss in en5 enb5 na frotx_pa_unit
xa5_2 vdd vss in en5 enb5 na frotx_pa_unit
xa5_3 vdd vss in en5 enb5 na frotx_pa_unit
xa6_0 vdd vss in en6 enb6 na frotx_pa_unit
xa6_1 vdd vss in en6 enb6 na frotx_pa_unit
xa6_2 vdd vss in en6 enb6 na frotx_pa_unit
xa6_3 vdd vss in en6 enb6 na frotx_pa_unit
xa6_4 vdd vss in en6 enb6 na frotx_pa_unit
xa6_5 vdd vss in en6 enb6 na frotx_pa_unit
xa6_6 vdd vss in en6 enb6 na frotx_pa_unit
xa6_7 vdd vss in en6 enb6 na frotx_pa_unit
xa7_0 vdd vss in en7 enb7 na frotx_pa_unit
xa7_1 vdd vss in en7 enb7 na frotx_pa_unit
xa7_2 vdd vss in en7 enb7 na frotx_pa_unit
xa7_3 vdd vss in en7 enb7 na frotx_pa_unit
xa7_4 vdd vss in en7 enb7 na frotx_pa_unit
xa7_5 vdd vss in en7 enb7 na frotx_pa_unit
xa7_6 vdd vss in en7 enb7 na frotx_pa_unit
xa7_7 vdd vss in en7 enb7 na frotx_pa_unit

* PA-B UNITS, weights 1 1 2 2 4 4 8 8
xb0_0 vdd vss in en0 enb0 nb frotx_pa_unit
xb1_0 vdd vss in en1 enb1 nb frotx_pa_unit
xb2_0 vdd vss in en2 enb2 nb frotx_pa_unit
xb2_1 vdd vss in en2 enb2 nb frotx_pa_unit
xb3_0 vdd vss in en3 enb3 nb frotx_pa_unit
xb3_1 vdd vss in en3 enb3 nb frotx_pa_unit
xb4_0 vdd vss in en4 enb4 nb frotx_pa_unit
xb4_1 vdd vss in en4 enb4 nb frotx_pa_unit
xb4_2 vdd vss in en4 enb4 nb frotx_pa_unit
xb4_3 vdd vss in en4 enb4 nb frotx_pa_unit
xb5_0 vdd vss in en5 enb5 nb frotx_pa_unit
xb5_1 vdd vss in en5 enb5 nb frotx_pa_unit
xb5_2 vdd vss in en5 enb5 nb frotx_pa_unit
xb5_3 vdd vss in en5 enb5 nb frotx_pa_unit
xb6_0 vdd vss in en6 enb6 nb frotx_pa_unit
xb6_1 vdd vss in en6 enb6 nb frotx_pa_unit
xb6_2 vdd vss in en6 enb6 nb frotx_pa_unit
xb6_3 vdd vss in en6 enb6 nb frotx_pa_unit
xb6_4 vdd vss in en6 enb6 nb frotx_pa_unit
xb6_5 vdd vss in en6 enb6 nb frotx_pa_unit
xb6_6 vdd vss in en6 enb6 nb frotx_pa_unit
xb6_7 vdd vss in en6 enb6 nb frotx_pa_unit
xb7_0 vdd vss in en7 enb7 nb frotx_pa_unit
xb7_1 vdd vss in en7 enb7 nb frotx_pa_unit
xb7_2 vdd vss in en7 enb7 nb frotx_pa_unit
xb7_3 vdd vss in en7 enb7 nb frotx_pa_unit
xb7_4 vdd vss in en7 enb7 nb frotx_pa_unit
xb7_5 vdd vss in en7 enb7 nb frotx_pa_unit
xb7_6 vdd vss in en7 enb7 nb frotx_pa_unit
xb7_7 vdd vss in en7 enb7 nb frotx_pa_unit

* PRE-CHARGE OF na, PRE-DISCHARGE OF nb
* The pfet is 2.7 times the nfet so that both nodes reach their rails at the same time.
xmpc1 na pc vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four fingers of 16 um, about 50 ohm
xmpc2 na pc vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpc3 na pc vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpc4 na pc vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmnd1 nb pd vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ two fingers of 12 um, about 50 ohm
xmnd2 nb pd vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* COUPLING CAPACITORS, four 0.5 pF units each, top plate on out
* 15.6 um squares give 0.5 pF at 2 fF/um2; the bottom plate (met3) faces the driven node.
xca1 out na sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xca2 out na sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xca3 out na sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xca4 out na sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcb1 out nb sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcb2 out nb sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcb3 out nb sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcb4 out nb sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

.ends frotx_pa_core
