frotx dco sweep: frequency of all 512 codes with the splitter load

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../netlist/frotx_dco.spice
.include ../netlist/frotx_splitter.spice
.param vdd=1.8
.param drv_count=4 cap_code=32
.func bit(code, n) {floor(code/2**n) - 2*floor(code/2**(n+1))}

* SUPPLY
* The run powers up from 0 V with en low (uic). With the splitter attached, an operating point needed
* gmin stepping at ff_cold, 6 s of a 14 s run.
vsup vdd 0 pwl(0 0 50p {vdd})
vgnd vss 0 0

* ENABLE, through a kit buffer
ven_src en_src 0 pwl(0 0 150p 0 170p {vdd})
xbuf_en en_src vss vss vdd vdd en sky130_fd_sc_hd__buf_4

* DRIVE CODE, thermometer
vdrv6 drv6 0 {vdd*(drv_count > 6)}
vdrv5 drv5 0 {vdd*(drv_count > 5)}
vdrv4 drv4 0 {vdd*(drv_count > 4)}
vdrv3 drv3 0 {vdd*(drv_count > 3)}
vdrv2 drv2 0 {vdd*(drv_count > 2)}
vdrv1 drv1 0 {vdd*(drv_count > 1)}
vdrv0 drv0 0 {vdd*(drv_count > 0)}

* CAP CODE, binary
vcap5 cap5 0 {vdd*bit(cap_code, 5)}
vcap4 cap4 0 {vdd*bit(cap_code, 4)}
vcap3 cap3 0 {vdd*bit(cap_code, 3)}
vcap2 cap2 0 {vdd*bit(cap_code, 2)}
vcap1 cap1 0 {vdd*bit(cap_code, 1)}
vcap0 cap0 0 {vdd*bit(cap_code, 0)}

* DCO, SPLITTER RUNNING ITS INVERTING PATH, PA INPUT
xdco vdd vss en drv6 drv5 drv4 drv3 drv2 drv1 drv0 cap5 cap4 cap3 cap2 cap1 cap0 rf frotx_dco
cw_rf rf vss 4f
xsp vdd vss rf vdd vdd rf_drv frotx_splitter
cpa rf_drv vss 300f

.save v(rf) v(vdd)

.control
* Every tran opens a new plot, so the sweep's own vectors live in const.
let drv = 0
let cap = 0
let first = 0
let last = 0
let f = 0
let half = 0.9
while drv < 8
  let cap = 0
  while cap < 64
    alterparam drv_count = $&drv
    alterparam cap_code = $&cap
    reset
    tran 1p 4.5n 0 4p uic
    let half = v(vdd)[length(v(vdd)) - 1] / 2
    let first = -1
    let last = -1
    meas tran first when v(rf)=$&half rise=3
    meas tran last when v(rf)=$&half rise=5
    let f = -1
    if last > first
      if first > 0
        let f = 2 / (last - first)
      end
    end
    echo "dco_code $&drv $&cap $&f"
    destroy all
    let cap = cap + 1
  end
  let drv = drv + 1
end
.endc

.end
