frotx splitter bench: both bpsk paths into the PA core and antenna, then sleep

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../netlist/frotx_splitter.spice
.include ../netlist/frotx_pa_core.spice
.include ../netlist/frotx_antenna.spice
.param vdd=1.8

* TIMING
* Two windows as the pwgen opens them, one pulse period apart, bpsk high in the first and low in
* the second. bpsk changes halfway between the first restore and the second release. The
* DCO-like input starts 8 ns ahead of the first release, as it does on wake. It stops after the second
* window, and the splitter's idle current is read at the end.
.param period=286.172p edge=50p in_duty=0.5
.param release1=8n spacing=8n lead=0.3n window=2n restore=0.15n
.param release2={release1+spacing}
.param enable1={release1+lead} enable2={release2+lead}
.param close1={enable1+window} close2={enable2+window}
.param rest1={close1+restore} rest2={close2+restore}
.param flip={(rest1+release2)/2}
.param cycles={floor((rest2+0.5n)/period)}
.param finish={rest2+6n}

* SUPPLIES, the splitter on its own source so its current can be read
vsup vdd 0 {vdd}
vgnd vss 0 0
vsplit vdd vdd_split 0

* DCO-LIKE INPUT
* A 3494.4 MHz square wave through two inverters sized as the DCO's output buffer, whose edges the
* splitter is matched for. It ends high, as the DCO stops.
vclk clk_src 0 pulse({vdd} 0 0 40p 40p {(1-in_duty)*period-40p} {period} {cycles})
xclk1n clk1 clk_src vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk1p clk1 clk_src vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xclk2n in clk1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclk2p in clk1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
cw_in in vss 4f

* CONTROLS, through kit buffers
vbpsk_src bpsk_src 0 pwl(0 {vdd} {flip} {vdd} {flip+edge} 0)
vpc_src pc_src 0 pwl(0 0 {release1} 0 {release1+edge} {vdd} {rest1} {vdd} {rest1+edge} 0
+ {release2} 0 {release2+edge} {vdd} {rest2} {vdd} {rest2+edge} 0)
vpd_src pd_src 0 pwl(0 {vdd} {release1} {vdd} {release1+edge} 0 {rest1} 0 {rest1+edge} {vdd}
+ {release2} {vdd} {release2+edge} 0 {rest2} 0 {rest2+edge} {vdd})
ven_src en_src 0 pwl(0 0 {enable1} 0 {enable1+edge} {vdd} {close1} {vdd} {close1+edge} 0
+ {enable2} 0 {enable2+edge} {vdd} {close2} {vdd} {close2+edge} 0)
venb_src enb_src 0 pwl(0 {vdd} {enable1} {vdd} {enable1+edge} 0 {close1} 0 {close1+edge} {vdd}
+ {enable2} {vdd} {enable2+edge} 0 {close2} 0 {close2+edge} {vdd})
xbuf_bpsk bpsk_src vss vss vdd vdd bpsk sky130_fd_sc_hd__buf_4
xbuf_pc pc_src vss vss vdd vdd pc sky130_fd_sc_hd__buf_4
xbuf_pd pd_src vss vss vdd vdd pd sky130_fd_sc_hd__buf_4
xbuf_en en_src vss vss vdd vdd pa_en sky130_fd_sc_hd__buf_4
xbuf_enb enb_src vss vss vdd vdd pa_enb sky130_fd_sc_hd__buf_4

* SPLITTER, PA CORE WITH ALL UNITS ON, ANTENNA
xsp vdd_split vss in bpsk pc rf_drv frotx_splitter
cw_rf_drv rf_drv vss 16f
xpa vdd vss rf_drv pa_en pa_enb pc pd vdd vdd vdd vdd vdd vdd vdd vdd pad frotx_pa_core
cw_pad pad vss 20f
xantenna pad vss frotx_antenna

.option klu
.tran 1p {finish} 0 4p

.save v(in) v(xsp.rfb) v(xsp.mux) v(xsp.d3) v(rf_drv) v(pa_en) v(bpsk) v(pc) v(xpa.na) v(xpa.nb) i(vsplit)

.control
set wr_singlescale
set wr_vecnames
run
wrdata splitter.dat v(in) v(xsp.rfb) v(xsp.mux) v(xsp.d3) v(rf_drv) v(pa_en) v(bpsk) v(pc) v(xpa.na) v(xpa.nb) i(vsplit)
.endc

.end
