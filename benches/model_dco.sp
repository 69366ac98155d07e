frotx model bench, DCO runs: frequency and start-up at the trimmed code and its four neighbours

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../netlist/frotx_dco.spice
.include ../netlist/frotx_splitter.spice
.param vdd=1.8

* Trimmed codes at tt; a run of the model bench writes the codes that its own trim found
.include model_codes.inc

* One DCO at a code, with its splitter load and the PA input
.func bit(code, n) {floor(code/2**n) - 2*floor(code/2**(n+1))}
.subckt dco_at vdd vss en rf drv_count=4 cap_code=32
vdrv6 drv6 0 {vdd*(drv_count > 6)}
vdrv5 drv5 0 {vdd*(drv_count > 5)}
vdrv4 drv4 0 {vdd*(drv_count > 4)}
vdrv3 drv3 0 {vdd*(drv_count > 3)}
vdrv2 drv2 0 {vdd*(drv_count > 2)}
vdrv1 drv1 0 {vdd*(drv_count > 1)}
vdrv0 drv0 0 {vdd*(drv_count > 0)}
vcap5 cap5 0 {vdd*bit(cap_code, 5)}
vcap4 cap4 0 {vdd*bit(cap_code, 4)}
vcap3 cap3 0 {vdd*bit(cap_code, 3)}
vcap2 cap2 0 {vdd*bit(cap_code, 2)}
vcap1 cap1 0 {vdd*bit(cap_code, 1)}
vcap0 cap0 0 {vdd*bit(cap_code, 0)}
xdco vdd vss en drv6 drv5 drv4 drv3 drv2 drv1 drv0 cap5 cap4 cap3 cap2 cap1 cap0 rf frotx_dco
cw_rf rf vss 4f
xsp vdd vss rf vdd vdd rf_drv frotx_splitter
cpa rf_drv vss 300f
.ends dco_at

* SUPPLY, up from 0 V with en low (uic), as in the dco bench
vsup vdd 0 pwl(0 0 50p {vdd})
vgnd vss 0 0

* ENABLE, through a kit buffer
ven_src en_src 0 pwl(0 0 150p 0 170p {vdd})
xbuf_en en_src vss vss vdd vdd en sky130_fd_sc_hd__buf_4

* THE TRIMMED CODE AND ITS NEIGHBOURS
xcode vdd vss en rf_c dco_at drv_count={trim_drv} cap_code={trim_cap}
xcap_down vdd vss en rf_cd dco_at drv_count={trim_drv} cap_code={max(trim_cap-1, 0)}
xcap_up vdd vss en rf_cu dco_at drv_count={trim_drv} cap_code={min(trim_cap+1, 63)}
xdrv_down vdd vss en rf_dd dco_at drv_count={max(trim_drv-1, 0)} cap_code={trim_cap}
xdrv_up vdd vss en rf_du dco_at drv_count={min(trim_drv+1, 7)} cap_code={trim_cap}

.tran 1p 3.4n 0 4p uic
.save v(en) v(rf_c) v(rf_cd) v(rf_cu) v(rf_dd) v(rf_du)

.control
set wr_singlescale
set wr_vecnames
run
wrdata model_dco.dat v(en) v(rf_c) v(rf_cd) v(rf_cu) v(rf_dd) v(rf_du)
.endc

.end
