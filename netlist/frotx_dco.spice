* Three-stage ring DCO with thermometer drive units and a binary MOS-capacitor bank.
.subckt frotx_dco vdd vss en drv6 drv5 drv4 drv3 drv2 drv1 drv0 cap5 cap4 cap3 cap2 cap1 cap0 out

* The ring's pull-ups are pfet_01v8 at L 0.15, not pfet_01v8_lvt, whose bins start at L 0.35. The
* longer lvt device gives less current for its gate load. In an earlier sizing of this ring, lvt
* pull-ups brought the top code at ss_hot down from 4.03 GHz to 2.84 GHz.

* DRIVE ENABLES
* Each unit runs only when its drv bit and en are both high, so no unit fights the stage-1 NAND in sleep.
xmga0p eb0 drv0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, hvt for sleep leakage
xmgb0p eb0 en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, hvt for sleep leakage
xmga0n eb0 drv0 ga0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmgb0n ga0 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmge0p e0 eb0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives 3 enable gates
xmge0n e0 eb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives 3 enable gates
xmga1p eb1 drv1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, hvt for sleep leakage
xmgb1p eb1 en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, hvt for sleep leakage
xmga1n eb1 drv1 ga1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmgb1n ga1 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmge1p e1 eb1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives 3 enable gates
xmge1n e1 eb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives 3 enable gates
xmga2p eb2 drv2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, hvt for sleep leakage
xmgb2p eb2 en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, hvt for sleep leakage
xmga2n eb2 drv2 ga2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmgb2n ga2 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmge2p e2 eb2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives 3 enable gates
xmge2n e2 eb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives 3 enable gates
xmga3p eb3 drv3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, hvt for sleep leakage
xmgb3p eb3 en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, hvt for sleep leakage
xmga3n eb3 drv3 ga3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmgb3n ga3 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmge3p e3 eb3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives 3 enable gates
xmge3n e3 eb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives 3 enable gates
xmga4p eb4 drv4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, hvt for sleep leakage
xmgb4p eb4 en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, hvt for sleep leakage
xmga4n eb4 drv4 ga4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmgb4n ga4 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmge4p e4 eb4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives 3 enable gates
xmge4n e4 eb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives 3 enable gates
xmga5p eb5 drv5 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, hvt for sleep leakage
xmgb5p eb5 en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, hvt for sleep leakage
xmga5n eb5 drv5 ga5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmgb5n ga5 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmge5p e5 eb5 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives 3 enable gates
xmge5n e5 eb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives 3 enable gates
xmga6p eb6 drv6 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, hvt for sleep leakage
xmgb6p eb6 en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, hvt for sleep leakage
xmga6n eb6 drv6 ga6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmgb6n ga6 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmge6p e6 eb6 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives 3 enable gates
xmge6n e6 eb6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives 3 enable gates

* STAGE 1
* A NAND with en stops the ring with n1 high, n2 low and n3 high.
xms1p n1 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ base pull-up, twice the nfet for the slower pfet
xms1e n1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds n1 high in sleep
xms1n n1 n3 s1 vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ twice the base nfet, in series with en
xms1m s1 en vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ en switch, as wide as its partner
xmu10p n1 n3 up10 vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ unit input, twice the nfet
xmu10q up10 eb0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.52 l=0.15 ad=1.021 as=1.021 pd=7.62 ps=7.62 $ unit enable, 4x so the stack costs little
xmu10n n1 n3 un10 vss sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ unit input, a drive step under the cap range
xmu10m un10 e0 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1 $ unit enable, 4x so the stack costs little
xmu11p n1 n3 up11 vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ unit input, twice the nfet
xmu11q up11 eb1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.52 l=0.15 ad=1.021 as=1.021 pd=7.62 ps=7.62 $ unit enable, 4x so the stack costs little
xmu11n n1 n3 un11 vss sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ unit input, a drive step under the cap range
xmu11m un11 e1 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1 $ unit enable, 4x so the stack costs little
xmu12p n1 n3 up12 vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ unit input, twice the nfet
xmu12q up12 eb2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.52 l=0.15 ad=1.021 as=1.021 pd=7.62 ps=7.62 $ unit enable, 4x so the stack costs little
xmu12n n1 n3 un12 vss sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ unit input, a drive step under the cap range
xmu12m un12 e2 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1 $ unit enable, 4x so the stack costs little
xmu13p n1 n3 up13 vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ unit input, twice the nfet
xmu13q up13 eb3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.52 l=0.15 ad=1.021 as=1.021 pd=7.62 ps=7.62 $ unit enable, 4x so the stack costs little
xmu13n n1 n3 un13 vss sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ unit input, a drive step under the cap range
xmu13m un13 e3 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1 $ unit enable, 4x so the stack costs little
xmu14p n1 n3 up14 vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ unit input, twice the nfet
xmu14q up14 eb4 vdd vdd sky130_fd_pr__pfet_01v8 w=3.52 l=0.15 ad=1.021 as=1.021 pd=7.62 ps=7.62 $ unit enable, 4x so the stack costs little
xmu14n n1 n3 un14 vss sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ unit input, a drive step under the cap range
xmu14m un14 e4 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1 $ unit enable, 4x so the stack costs little
xmu15p n1 n3 up15 vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ unit input, twice the nfet
xmu15q up15 eb5 vdd vdd sky130_fd_pr__pfet_01v8 w=3.52 l=0.15 ad=1.021 as=1.021 pd=7.62 ps=7.62 $ unit enable, 4x so the stack costs little
xmu15n n1 n3 un15 vss sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ unit input, a drive step under the cap range
xmu15m un15 e5 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1 $ unit enable, 4x so the stack costs little
xmu16p n1 n3 up16 vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ unit input, twice the nfet
xmu16q up16 eb6 vdd vdd sky130_fd_pr__pfet_01v8 w=3.52 l=0.15 ad=1.021 as=1.021 pd=7.62 ps=7.62 $ unit enable, 4x so the stack costs little
xmu16n n1 n3 un16 vss sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ unit input, a drive step under the cap range
xmu16m un16 e6 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1 $ unit enable, 4x so the stack costs little
cw1 n1 vss 3f $ wire load estimate of a stage node

* STAGE 2
xms2p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ base pull-up, twice the nfet for the slower pfet
xms2n n2 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ base drive, sets the lowest drive code
xmu20p n2 n1 up20 vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ unit input, twice the nfet
xmu20q up20 eb0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.52 l=0.15 ad=1.021 as=1.021 pd=7.62 ps=7.62 $ unit enable, 4x so the stack costs little
xmu20n n2 n1 un20 vss sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ unit input, a drive step under the cap range
xmu20m un20 e0 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1 $ unit enable, 4x so the stack costs little
xmu21p n2 n1 up21 vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ unit input, twice the nfet
xmu21q up21 eb1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.52 l=0.15 ad=1.021 as=1.021 pd=7.62 ps=7.62 $ unit enable, 4x so the stack costs little
xmu21n n2 n1 un21 vss sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ unit input, a drive step under the cap range
xmu21m un21 e1 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1 $ unit enable, 4x so the stack costs little
xmu22p n2 n1 up22 vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ unit input, twice the nfet
xmu22q up22 eb2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.52 l=0.15 ad=1.021 as=1.021 pd=7.62 ps=7.62 $ unit enable, 4x so the stack costs little
xmu22n n2 n1 un22 vss sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ unit input, a drive step under the cap range
xmu22m un22 e2 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1 $ unit enable, 4x so the stack costs little
xmu23p n2 n1 up23 vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ unit input, twice the nfet
xmu23q up23 eb3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.52 l=0.15 ad=1.021 as=1.021 pd=7.62 ps=7.62 $ unit enable, 4x so the stack costs little
xmu23n n2 n1 un23 vss sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ unit input, a drive step under the cap range
xmu23m un23 e3 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1 $ unit enable, 4x so the stack costs little
xmu24p n2 n1 up24 vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ unit input, twice the nfet
xmu24q up24 eb4 vdd vdd sky130_fd_pr__pfet_01v8 w=3.52 l=0.15 ad=1.021 as=1.021 pd=7.62 ps=7.62 $ unit enable, 4x so the stack costs little
xmu24n n2 n1 un24 vss sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ unit input, a drive step under the cap range
xmu24m un24 e4 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1 $ unit enable, 4x so the stack costs little
xmu25p n2 n1 up25 vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ unit input, twice the nfet
xmu25q up25 eb5 vdd vdd sky130_fd_pr__pfet_01v8 w=3.52 l=0.15 ad=1.021 as=1.021 pd=7.62 ps=7.62 $ unit enable, 4x so the stack costs little
xmu25n n2 n1 un25 vss sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ unit input, a drive step under the cap range
xmu25m un25 e5 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1 $ unit enable, 4x so the stack costs little
xmu26p n2 n1 up26 vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ unit input, twice the nfet
xmu26q up26 eb6 vdd vdd sky130_fd_pr__pfet_01v8 w=3.52 l=0.15 ad=1.021 as=1.021 pd=7.62 ps=7.62 $ unit enable, 4x so the stack costs little
xmu26n n2 n1 un26 vss sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ unit input, a drive step under the cap range
xmu26m un26 e6 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1 $ unit enable, 4x so the stack costs little
cw2 n2 vss 3f $ wire load estimate of a stage node

* STAGE 3
xms3p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ base pull-up, twice the nfet for the slower pfet
xms3n n3 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ base drive, sets the lowest drive code
xmu30p n3 n2 up30 vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ unit input, twice the nfet
xmu30q up30 eb0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.52 l=0.15 ad=1.021 as=1.021 pd=7.62 ps=7.62 $ unit enable, 4x so the stack costs little
xmu30n n3 n2 un30 vss sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ unit input, a drive step under the cap range
xmu30m un30 e0 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1 $ unit enable, 4x so the stack costs little
xmu31p n3 n2 up31 vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ unit input, twice the nfet
xmu31q up31 eb1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.52 l=0.15 ad=1.021 as=1.021 pd=7.62 ps=7.62 $ unit enable, 4x so the stack costs little
xmu31n n3 n2 un31 vss sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ unit input, a drive step under the cap range
xmu31m un31 e1 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1 $ unit enable, 4x so the stack costs little
xmu32p n3 n2 up32 vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ unit input, twice the nfet
xmu32q up32 eb2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.52 l=0.15 ad=1.021 as=1.021 pd=7.62 ps=7.62 $ unit enable, 4x so the stack costs little
xmu32n n3 n2 un32 vss sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ unit input, a drive step under the cap range
xmu32m un32 e2 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1 $ unit enable, 4x so the stack costs little
xmu33p n3 n2 up33 vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ unit input, twice the nfet
xmu33q up33 eb3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.52 l=0.15 ad=1.021 as=1.021 pd=7.62 ps=7.62 $ unit enable, 4x so the stack costs little
xmu33n n3 n2 un33 vss sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ unit input, a drive step under the cap range
xmu33m un33 e3 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1 $ unit enable, 4x so the stack costs little
xmu34p n3 n2 up34 vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ unit input, twice the nfet
xmu34q up34 eb4 vdd vdd sky130_fd_pr__pfet_01v8 w=3.52 l=0.15 ad=1.021 as=1.021 pd=7.62 ps=7.62 $ unit enable, 4x so the stack costs little
xmu34n n3 n2 un34 vss sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ unit input, a drive step under the cap range
xmu34m un34 e4 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1 $ unit enable, 4x so the stack costs little
xmu35p n3 n2 up35 vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ unit input, twice the nfet
xmu35q up35 eb5 vdd vdd sky130_fd_pr__pfet_01v8 w=3.52 l=0.15 ad=1.021 as=1.021 pd=7.62 ps=7.62 $ unit enable, 4x so the stack costs little
xmu35n n3 n2 un35 vss sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ unit input, a drive step under the cap range
xmu35m un35 e5 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1 $ unit enable, 4x so the stack costs little
xmu36p n3 n2 up36 vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ unit input, twice the nfet
xmu36q up36 eb6 vdd vdd sky130_fd_pr__pfet_01v8 w=3.52 l=0.15 ad=1.021 as=1.021 pd=7.62 ps=7.62 $ unit enable, 4x so the stack costs little
xmu36n n3 n2 un36 vss sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ unit input, a drive step under the cap range
xmu36m un36 e6 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1 $ unit enable, 4x so the stack costs little
cw3 n3 vss 3f $ wire load estimate of a stage node

* CAPACITOR BANK
* An nfet whose gate is the stage node and whose source and drain sit on a plate line. With the cap bit
* high the line is held at vss and the channel adds its gate capacitance. With the bit low the line is at
* vdd and only the overlap is left. The whole bank sits on n2, so that one LSB moves the period by about
* a third of what it would on all three nodes, and every code step trades devices on the same node.
* With bits 3 to 5 spread over n1 and n3, whose devices weighed about 12 % less than those on n2, the
* steps at codes 7, 15, 23 and 55 fell to zero or below.
* Bits 0 and 1 are unit devices. Bits 2 to 5 are four-unit devices, whose L was tuned in simulation to
* weigh 4.0 LSB. Each line has its own inverter, scaled with its devices, so every device sees the same
* line bounce. The nfets are four times the minimum for each four-unit device, which keeps that bounce
* small. With minimum inverters bit 5 weighed 2 % more than bits 2 to 4 together.
xmp02p pl02 cap0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with the line's devices
xmp02n pl02 cap0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with the line's devices
xmc020 pl02 n2 pl02 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.24 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit capacitor, one LSB
xmp12p pl12 cap1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with the line's devices
xmp12n pl12 cap1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ scaled with the line's devices
xmc120 pl12 n2 pl12 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.24 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit capacitor, one LSB
xmc121 pl12 n2 pl12 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.24 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit capacitor, one LSB
xmp22p pl22 cap2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ scaled with the line's devices
xmp22n pl22 cap2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ scaled with the line's devices
xmc220 pl22 n2 pl22 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.41 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four-unit capacitor
xmp32p pl32 cap3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ scaled with the line's devices
xmp32n pl32 cap3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ scaled with the line's devices
xmc320 pl32 n2 pl32 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.41 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four-unit capacitor
xmc321 pl32 n2 pl32 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.41 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four-unit capacitor
xmp42p pl42 cap4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ scaled with the line's devices
xmp42n pl42 cap4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ scaled with the line's devices
xmc420 pl42 n2 pl42 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.41 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four-unit capacitor
xmc421 pl42 n2 pl42 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.41 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four-unit capacitor
xmc422 pl42 n2 pl42 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.41 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four-unit capacitor
xmc423 pl42 n2 pl42 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.41 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four-unit capacitor
xmp52p pl52 cap5 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ scaled with the line's devices
xmp52n pl52 cap5 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46 $ scaled with the line's devices
xmc520 pl52 n2 pl52 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.41 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four-unit capacitor
xmc521 pl52 n2 pl52 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.41 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four-unit capacitor
xmc522 pl52 n2 pl52 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.41 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four-unit capacitor
xmc523 pl52 n2 pl52 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.41 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four-unit capacitor
xmc524 pl52 n2 pl52 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.41 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four-unit capacitor
xmc525 pl52 n2 pl52 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.41 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four-unit capacitor
xmc526 pl52 n2 pl52 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.41 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four-unit capacitor
xmc527 pl52 n2 pl52 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.41 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four-unit capacitor

* OUTPUT BUFFER
* n3 has a duty cycle of 46-49 %. The pfet-heavy second inverter brings out to 49-53 % at full swing
* into the splitter's input.
xmb1p ob n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ sized with the second inverter for the duty cycle
xmb1n ob n3 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ sized with the second inverter for the duty cycle
xmb2p out ob vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ about 22 fF of splitter input and wire, pfet-heavy for the duty cycle
xmb2n out ob vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ about 22 fF of splitter input and wire, pfet-heavy for the duty cycle
.ends
