* frotx-uwb transmitter top level, with the floorplan's wire loads

.subckt frotx_tx vdd vss rfout bias_en dco_en pulse_tgl bpsk
+ drv6 drv5 drv4 drv3 drv2 drv1 drv0 cap5 cap4 cap3 cap2 cap1 cap0
+ code5 code4 code3 code2 code1 code0 unit7 unit6 unit5 unit4 unit3 unit2 unit1 unit0

xbias vdd vss bias_en code5 code4 code3 code2 code1 code0 vbn vbp frotx_bias
xpwgen vdd vss bias_en vbn vbp pulse_tgl pa_en pa_enb pc pd frotx_pwgen
xdco vdd vss dco_en drv6 drv5 drv4 drv3 drv2 drv1 drv0 cap5 cap4 cap3 cap2 cap1 cap0 rf frotx_dco
xsplitter vdd vss rf bpsk pc rf_drv frotx_splitter
xpa vdd vss rf_drv pa_en pa_enb pc pd unit7 unit6 unit5 unit4 unit3 unit2 unit1 unit0 rfout frotx_pa_core

* WIRE LOADS, 0.2 fF/um of floorplan length, until the blocks are drawn
* The drawn PA core holds the splitter's net to both PAs.
cw_vbn vbn vss 6f
cw_vbp vbp vss 6f
cw_pa_en pa_en vss 12f
cw_pa_enb pa_enb vss 12f
cw_pc pc vss 12f
cw_pd pd vss 12f
cw_rf rf vss 4f
cw_rfout rfout vss 20f

.ends frotx_tx
