* Dual capacitively coupled PA core: PA-A drives na, PA-B drives nb, both from one input
* Every PA unit and enable gate is built from weight-1 slices, as drawn: a unit of weight w is w slices in parallel.

* tri-state inverter slice of one unit weight
.subckt frotx_pa_unit vdd vss in en enb y
xmpi p1 in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three times the nfet, aimed at a 50% duty at na and nb
xmpe y enb p1 vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.18 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ at y, so a unit that is off isolates y from in and stops as soon as it turns off; l 0.18 cuts its off current 20 times, about 0.25 uA for PA-B at ff_hot
xmne y en n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ at y, as the enable pfet
xmni n1 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 6 kohm a stack at ss for one weight, 200 ohm for 30
.ends frotx_pa_unit

* enable gate slice of one unit weight, shared by PA-A and PA-B: NAND gives enb from pa_en, NOR gives en from pa_enb
.subckt frotx_pa_gate vdd vss pa_en pa_enb sel selb en enb
xmnb1 enb pa_en nb1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the width of an inverter
xmnb2 nb1 sel vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb1 enb pa_en vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fan-out about 4 into the two enable pfets, as wide as 250 fF on pa_en allows
xmpb2 enb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, holds a deselected unit off
xmpn1 pn1 pa_enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pfets of the NOR, twice the nfet
xmpn2 en selb pn1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmnn1 en pa_enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ turns the unit nfets off at the window's end, fan-out about 2
xmnn2 en selb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
.ends frotx_pa_gate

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

* ENABLE GATES, weights 1 1 2 2 4 4 8 8 in slices
xg0_0 vdd vss pa_en pa_enb unit0 selb0 en0 enb0 frotx_pa_gate
xg1_0 vdd vss pa_en pa_enb unit1 selb1 en1 enb1 frotx_pa_gate
xg2_0 vdd vss pa_en pa_enb unit2 selb2 en2 enb2 frotx_pa_gate
xg2_1 vdd vss pa_en pa_enb unit2 selb2 en2 enb2 frotx_pa_gate
xg3_0 vdd vss pa_en pa_enb unit3 selb3 en3 enb3 frotx_pa_gate
xg3_1 vdd vss pa_en pa_enb unit3 selb3 en3 enb3 frotx_pa_gate
xg4_0 vdd vss pa_en pa_enb unit4 selb4 en4 enb4 frotx_pa_gate
xg4_1 vdd vss pa_en pa_enb unit4 selb4 en4 enb4 frotx_pa_gate
xg4_2 vdd vss pa_en pa_enb unit4 selb4 en4 enb4 frotx_pa_gate
xg4_3 vdd vss pa_en pa_enb unit4 selb4 en4 enb4 frotx_pa_gate
xg5_0 vdd vss pa_en pa_enb unit5 selb5 en5 enb5 frotx_pa_gate
xg5_1 vdd vss pa_en pa_enb unit5 selb5 en5 enb5 frotx_pa_gate
xg5_2 vdd vss pa_en pa_enb unit5 selb5 en5 enb5 frotx_pa_gate
xg5_3 vdd vss pa_en pa_enb unit5 selb5 en5 enb5 frotx_pa_gate
xg6_0 vdd vss pa_en pa_enb unit6 selb6 en6 enb6 frotx_pa_gate
xg6_1 vdd vss pa_en pa_enb unit6 selb6 en6 enb6 frotx_pa_gate
xg6_2 vdd vss pa_en pa_enb unit6 selb6 en6 enb6 frotx_pa_gate
xg6_3 vdd vss pa_en pa_enb unit6 selb6 en6 enb6 frotx_pa_gate
xg6_4 vdd vss pa_en pa_enb unit6 selb6 en6 enb6 frotx_pa_gate
xg6_5 vdd vss pa_en pa_enb unit6 selb6 en6 enb6 frotx_pa_gate
xg6_6 vdd vss pa_en pa_enb unit6 selb6 en6 enb6 frotx_pa_gate
xg6_7 vdd vss pa_en pa_enb unit6 selb6 en6 enb6 frotx_pa_gate
xg7_0 vdd vss pa_en pa_enb unit7 selb7 en7 enb7 frotx_pa_gate
xg7_1 vdd vss pa_en pa_enb unit7 selb7 en7 enb7 frotx_pa_gate
xg7_2 vdd vss pa_en pa_enb unit7 selb7 en7 enb7 frotx_pa_gate
xg7_3 vdd vss pa_en pa_enb unit7 selb7 en7 enb7 frotx_pa_gate
xg7_4 vdd vss pa_en pa_enb unit7 selb7 en7 enb7 frotx_pa_gate
xg7_5 vdd vss pa_en pa_enb unit7 selb7 en7 enb7 frotx_pa_gate
xg7_6 vdd vss pa_en pa_enb unit7 selb7 en7 enb7 frotx_pa_gate
xg7_7 vdd vss pa_en pa_enb unit7 selb7 en7 enb7 frotx_pa_gate

* PA-A UNITS, weights 1 1 2 2 4 4 8 8 in slices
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

* PA-B UNITS, weights 1 1 2 2 4 4 8 8 in slices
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
* The pfet is 3.3 times the nfet because a cold pfet restores na more slowly than the nfet restores nb.
xmpc1 na pc vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ five fingers of 16 um, a fifth added for the cold pfet
xmpc2 na pc vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpc3 na pc vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpc4 na pc vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpc5 na pc vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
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
