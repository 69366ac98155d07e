frotx model bench, PA core runs: swing at the antenna against the enabled unit weights

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../netlist/frotx_splitter.spice
.include ../netlist/frotx_pa_core.spice
.include ../netlist/frotx_antenna.spice
.param vdd=1.8

* Trimmed codes at tt; a run of the model bench writes the codes that its own trim found
.include model_codes.inc

* TIMING, one window as the pwgen opens it
.param units=255 edge=50p
.param period={1/trim_f} release=0.3n lead=0.35n window=2n
.param enable={release+lead} close={enable+window} finish={close+0.6n}

* SUPPLIES
vsup vdd 0 {vdd}
vgnd vss 0 0

* DCO-LIKE INPUT, through two inverters sized as the DCO's output buffer
vclk clk_src 0 pulse({vdd} 0 0 40p 40p {period/2-40p} {period})
xclk1n clk1 clk_src vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk1p clk1 clk_src vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xclk2n in clk1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclk2p in clk1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
cw_in in vss 4f

* CONTROLS, through kit buffers
* pa_en and pa_enb fan out to every unit of both PAs, so they take the largest kit buffer.
vpc_src pc_src 0 pwl(0 0 {release} 0 {release+edge} {vdd})
vpd_src pd_src 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0)
ven_src en_src 0 pwl(0 0 {enable} 0 {enable+edge} {vdd} {close} {vdd} {close+edge} 0)
venb_src enb_src 0 pwl(0 {vdd} {enable} {vdd} {enable+edge} 0 {close} 0 {close+edge} {vdd})
xbuf_pc pc_src vss vss vdd vdd pc sky130_fd_sc_hd__buf_16
xbuf_pd pd_src vss vss vdd vdd pd sky130_fd_sc_hd__buf_16
xbuf_en en_src vss vss vdd vdd pa_en sky130_fd_sc_hd__buf_16
xbuf_enb enb_src vss vss vdd vdd pa_enb sky130_fd_sc_hd__buf_16

* UNIT BITS, weights 8 8 4 4 2 2 1 1
.func bit(code, n) {floor(code/2**n) - 2*floor(code/2**(n+1))}
vunit7 unit7 0 {vdd*bit(units, 7)}
vunit6 unit6 0 {vdd*bit(units, 6)}
vunit5 unit5 0 {vdd*bit(units, 5)}
vunit4 unit4 0 {vdd*bit(units, 4)}
vunit3 unit3 0 {vdd*bit(units, 3)}
vunit2 unit2 0 {vdd*bit(units, 2)}
vunit1 unit1 0 {vdd*bit(units, 1)}
vunit0 unit0 0 {vdd*bit(units, 0)}

* SPLITTER ON ITS INVERTING PATH, PA CORE, ANTENNA
xsp vdd vss in vdd pc rf_drv frotx_splitter
xpa vdd vss rf_drv pa_en pa_enb pc pd unit7 unit6 unit5 unit4 unit3 unit2 unit1 unit0 pad frotx_pa_core
cw_pad pad vss 20f
xantenna pad vss frotx_antenna

.option klu
.tran 1p {finish} 0 4p
.save v(pad) v(pa_en)

.control
set wr_singlescale
set wr_vecnames
run
wrdata model_pa_255.dat v(pad) v(pa_en)
alterparam units = 170
reset
run
wrdata model_pa_170.dat v(pad) v(pa_en)
alterparam units = 15
reset
run
wrdata model_pa_15.dat v(pad) v(pa_en)
.endc

.end
