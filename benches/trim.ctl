* DCO and bias trim of frotx_tx, in the run of the die that it trims
* The bench holds the instance xtx and the code sources of codes.inc at drv_count 4, cap_code 32 and
* bias_code 32, enables the DCO from 50 ps and the bias from 24 ns, toggles trig every 6 ns from 28 ns
* to 70 ns, and saves v(vdd). It sets trim_stop, the transient's end, trim_wanted above 0, and
* split_bias above 0 where the bias search may run in a second transient with the DCO asleep (the
* DCO's enable then comes from the parameter t_dco). The search leaves drv, cap, code and f_dco, and
* the transient paused where it ended, for the bench to resume or reset.

.control
if trim_wanted > 0

  let target = 3494.4e6
  let vdd_level = 1.8
  let half = 0.9
  let segment = 1.6e-9
  let pause = 2.4e-9
  let best_dist = 1e12
  let best_cap = 32
  let best_f = 0
  let from = 0
  let f = 0
  let error = 0
  let dco_ta = 0
  let dco_tb = 0
  let drv = 4
  let cap = 32
  let code = 32
  let rest = 0
  let level = 0
  let direction = 0
  let best_drv = 4
  let best_level = 4
  let best_error = 1e9
  let phase = 1
  let restart = 0
  let low = 0
  let high = 63
  let f_low = -1
  let f_high = -1
  let probes = 0
  let tries = 0
  let toggle = 28e-9
  let width = 0
  let worst_low = -1
  let worst_high = -1
  let f_dco = 0

  * The search steps through phases: 1 steps the drive level at the middle cap code, 2 bisects the cap
  * code at the level kept, 3 bisects the bias code on one window a step, and 0 lets the burst run.
  * A pause measures what the last step gave and sets the codes for the next one.
  stop when time > $&pause
  tran 1p $&trim_stop 0 4p
  while phase > 0
    let half = v(vdd)[0] / 2
    let vdd_level = v(vdd)[0]

    if phase < 3
      * DCO: three periods of xtx.rf within the segment just run
      let from = pause - segment + 0.3e-9
      let dco_ta = -1
      let dco_tb = -1
      meas tran dco_ta when v(xtx.rf)=$&half rise=1 from=$&from
      meas tran dco_tb when v(xtx.rf)=$&half rise=4 from=$&from
      let f = 0
      if dco_tb > dco_ta
        let f = 3 / (dco_tb - dco_ta)
      end
      if abs(f - target) < best_dist
        let best_dist = abs(f - target)
        let best_drv = drv
        let best_cap = cap
        let best_f = f
      end
    end

    if phase = 1
      let error = 1e9
      if f > 0
        let error = abs(ln(f / target))
      end
      if error < best_error
        let best_error = error
        let best_level = drv
      end
      let phase = 2
      if f < target
        if direction >= 0
          if drv < 7
            let direction = 1
            let drv = drv + 1
            let phase = 1
          end
        end
      else
        if direction <= 0
          if drv > 0
            let direction = -1
            let drv = drv - 1
            let phase = 1
          end
        end
      end
      if phase = 2
        let drv = best_level
        let low = 0
        let high = 63
        let f_low = -1
        let f_high = -1
        let probes = 0
        let cap = 31
      else
        let cap = 32
      end
    else
      if phase = 2
        if cap = low
          let f_low = f
        else
          if cap = high
            let f_high = f
          else
            if f >= target
              let low = cap
              let f_low = f
            else
              let high = cap
              let f_high = f
            end
          end
        end
        let probes = probes + 1
        let cap = -1
        if high - low > 1
          let cap = floor((low + high) / 2)
        else
          if f_low < 0
            let cap = low
          end
          if f_low >= 0
            if f_high < 0
              let cap = high
            end
          end
        end
        if cap < 0
          * Both ends known: move the drive level if the target lies outside them.
          let tries = tries + 1
          if tries < 3
            if f_low < target
              if drv < 7
                let drv = drv + 1
                let cap = 31
              end
            end
            if f_high > target
              if drv > 0
                let drv = drv - 1
                let cap = 31
              end
            end
          end
          if cap >= 0
            let low = 0
            let high = 63
            let f_low = -1
            let f_high = -1
          end
        end
        if pause + segment > 23.5e-9
          * out of time for the DCO: keep the nearest code found so far
          let cap = -1
        end
        if cap < 0
          let drv = best_drv
          let cap = best_cap
          let f_dco = best_f
          let phase = 3
          let low = 0
          let high = 63
          let code = 31
          if split_bias > 0
            * The bias search runs in a transient of its own, with the DCO asleep and a coarser
            * step, as a window's width needs no 4 ps step.
            let restart = 1
            alterparam t_dco = 1
            alterparam drv_count = $&drv
            alterparam cap_code = $&cap
            reset
          end
        end
      else
        * BIAS: the width of the window that the last trig edge fired. A window still open at the
      * pause reads 1 s, as too long.
        let width = 1
        meas tran width trig v(xtx.pa_en) val=$&half rise=1 from=$&toggle targ v(xtx.pa_en) val=$&half fall=1 from=$&toggle
        if code = low
          let worst_low = width
        else
          if code = high
            let worst_high = width
          else
            if width >= 2e-9
              let low = code
              let worst_low = width
            else
              let high = code
              let worst_high = width
            end
          end
        end
        let code = -1
        if high - low > 1
          let code = floor((low + high) / 2)
        else
          if worst_low < 0
            let code = low
          end
          if worst_low >= 0
            if worst_high < 0
              let code = high
            end
          end
        end
        if code < 0
          let code = high
          if abs(worst_low - 2e-9) < abs(worst_high - 2e-9)
            let code = low
          end
          let phase = 0
        end
        let toggle = toggle + 6e-9
        if toggle > 70e-9
          * out of trig edges: keep the nearer of the two last codes
          let code = high
          if abs(worst_low - 2e-9) < abs(worst_high - 2e-9)
            let code = low
          end
          let phase = 0
        end
      end
    end

    * NEXT CODES, one source a pin
    let rest = cap
    let level = vdd_level * (rest - 2 * floor(rest / 2))
    alter vcap0 dc = $&level
    let rest = floor(rest / 2)
    let level = vdd_level * (rest - 2 * floor(rest / 2))
    alter vcap1 dc = $&level
    let rest = floor(rest / 2)
    let level = vdd_level * (rest - 2 * floor(rest / 2))
    alter vcap2 dc = $&level
    let rest = floor(rest / 2)
    let level = vdd_level * (rest - 2 * floor(rest / 2))
    alter vcap3 dc = $&level
    let rest = floor(rest / 2)
    let level = vdd_level * (rest - 2 * floor(rest / 2))
    alter vcap4 dc = $&level
    let rest = floor(rest / 2)
    let level = vdd_level * (rest - 2 * floor(rest / 2))
    alter vcap5 dc = $&level
    let level = vdd_level * (drv gt 0)
    alter vdrv0 dc = $&level
    let level = vdd_level * (drv gt 1)
    alter vdrv1 dc = $&level
    let level = vdd_level * (drv gt 2)
    alter vdrv2 dc = $&level
    let level = vdd_level * (drv gt 3)
    alter vdrv3 dc = $&level
    let level = vdd_level * (drv gt 4)
    alter vdrv4 dc = $&level
    let level = vdd_level * (drv gt 5)
    alter vdrv5 dc = $&level
    let level = vdd_level * (drv gt 6)
    alter vdrv6 dc = $&level
    let rest = code
    let level = vdd_level * (rest - 2 * floor(rest / 2))
    alter vcode0 dc = $&level
    let rest = floor(rest / 2)
    let level = vdd_level * (rest - 2 * floor(rest / 2))
    alter vcode1 dc = $&level
    let rest = floor(rest / 2)
    let level = vdd_level * (rest - 2 * floor(rest / 2))
    alter vcode2 dc = $&level
    let rest = floor(rest / 2)
    let level = vdd_level * (rest - 2 * floor(rest / 2))
    alter vcode3 dc = $&level
    let rest = floor(rest / 2)
    let level = vdd_level * (rest - 2 * floor(rest / 2))
    alter vcode4 dc = $&level
    let rest = floor(rest / 2)
    let level = vdd_level * (rest - 2 * floor(rest / 2))
    alter vcode5 dc = $&level

    * NEXT PAUSE
    delete all
    if phase > 0
      if phase < 3
        let pause = pause + segment
      else
        let pause = toggle + 5e-9
      end
      stop when time > $&pause
      if restart > 0
        let restart = 0
        tran 1p $&trim_stop 0 10p
      else
        resume
      end
    end
  end
end
.endc
