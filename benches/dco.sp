frotx dco bench: frequency against code with the splitter load, cap code bisected at each drive code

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
let band_low = 3.40e9
let band_high = 3.60e9
let ftab = vector(512) * 0

* CODE SEARCH
* Every tran opens a new plot, so the search's own vectors live in const, which is made the current
* plot again after each run.
* At each drive code the cap code is bisected for the first code below each band edge, and every
* code from the last one above the band to the first one below it is then simulated. A code that
* gives fewer than five rising edges reads -1 and counts as below the band.
let drv = 0
while drv < 8
  let phase = 0
  let low = 0
  let high = 63
  let cap = 0
  let top = 0
  let bottom = 0
  while phase < 6
    if phase = 0
      let cap = 0
    end
    if phase = 1
      let cap = 63
    end
    if phase = 2
      let cap = floor((low + high) / 2)
    end
    if phase = 3
      let cap = floor((low + high) / 2)
    end

    if phase < 4
    let index = drv * 64 + cap
    if ftab[index] = 0
      alterparam drv_count = $&drv
      alterparam cap_code = $&cap
      reset
      set tstop = 2.6n
      if phase < 2
        set tstop = 3.6n
      end
      tran 1p $tstop 0 4p uic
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
      set simplot = $curplot
      setplot const
      let ftab[index] = {$simplot}.f
      destroy $simplot
    end
    let f = ftab[index]
    end

    if phase = 0
      let fast = f
      let phase = 1
    else
      if phase = 1
        let slow = f
        if fast < band_high
          let top = 0
          let low = 0
          let high = 63
          let phase = 3
        else
          if slow >= band_high
            let top = 64
            let bottom = 64
            let phase = 5
          else
            let low = 0
            let high = 63
            let phase = 2
          end
        end
        if phase = 3
          if fast < band_low
            let bottom = 0
            let phase = 5
          else
            if slow >= band_low
              let bottom = 64
              let phase = 5
            end
          end
        end
      else
        if phase = 2
          if f >= band_high
            let low = cap
          else
            let high = cap
          end
          if high - low <= 1
            let top = high
            let low = 0
            let high = 63
            let phase = 3
            if slow >= band_low
              let bottom = 64
              let phase = 5
            end
          end
        else
          if phase = 3
            if f >= band_low
              let low = cap
            else
              let high = cap
            end
            if high - low <= 1
              let bottom = high
              let phase = 5
            end
          end
        end
      end
    end

    * every code next to and inside the band
    if phase = 5
      let cap = top - 1
      if cap < 0
        let cap = 0
      end
      let phase = 4
    end
    if phase = 4
      if cap > bottom
        let phase = 6
      else
        if cap > 63
          let phase = 6
        end
      end
      if phase = 4
        let index = drv * 64 + cap
        if ftab[index] = 0
          alterparam drv_count = $&drv
          alterparam cap_code = $&cap
          reset
          tran 1p 2.6n 0 4p uic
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
          set simplot = $curplot
          setplot const
          let ftab[index] = {$simplot}.f
          destroy $simplot
        end
        let cap = cap + 1
      end
    end
  end
  let drv = drv + 1
end
.endc

.end
