* DCO and bias trim of frotx_tx, in the run of the die that it trims
* The bench holds the instance xtx and the code sources of codes.inc at drv_count 4, cap_code 32 and
* bias_code 32, enables the DCO from 50 ps, and saves v(vdd). It sets trim_stop, the transient's end,
* trim_wanted above 0 and max_step, the largest time step of the DCO search. With split_bias at 0 the
* bench enables the bias 4 ns ahead of trim_toggle and toggles trig every 6 ns from trim_toggle to
* trim_toggle_last, and both searches run side by side in one transient. With split_bias above 0 the
* bias search runs in a second transient with the DCO asleep, for which the search sets the parameters
* t_dco, t_bias and t_first of the pulse deck. The search leaves drv, cap, code and f_dco, and the
* transient paused where it ended, for the bench to resume or reset.

.control
if trim_wanted > 0

  let target = 3494.4e6
  let vdd_level = 1.8
  let half = 0.9
  let segment = 1.6e-9
  let pause = 2.4e-9
  let dco_pause = 2.4e-9
  let bias_pause = 1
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
  let level_f = 0
  let best_error = 1e9
  let dco_phase = 1
  let bias_phase = 0
  let restart = 0
  let low = 0
  let high = 63
  let f_low = -1
  let f_high = -1
  let probes = 0
  let guess = 0
  let last_cap = -1
  let last_f = -1
  let low_jump = 0
  let high_jump = 0
  let tries = 0
  let toggle = 0
  let toggle_last = 0
  let code_low = 0
  let code_high = 63
  let width = 0
  let worst_low = -1
  let worst_high = -1
  let f_dco = 0

  * The DCO search steps through phases: 1 steps the drive level at the middle cap code, 2 narrows the
  * cap code at the level kept to two neighbours on either side of the target, and 0 ends it. The bias
  * search bisects the bias code on one window a step. A pause measures what the last step of a search
  * gave and sets its codes for the next one.
  if split_bias <= 0
    * the bias code of the first probe is set at 0.25 ns, ahead of the bias enable
    let bias_phase = 2
    let bias_pause = 0.25e-9
    let code = 31
    let toggle = trim_toggle
    let toggle_last = trim_toggle_last
  end
  let pause = dco_pause
  if bias_pause < pause
    let pause = bias_pause
  end
  stop when time > $&pause
  tran 1p $&trim_stop 0 $&max_step
  while dco_phase + bias_phase > 0
    let half = v(vdd)[0] / 2
    let vdd_level = v(vdd)[0]

    if dco_phase > 0
      if dco_pause - pause < 1e-13
        * DCO: three periods of xtx.rf within the segment just run
        let from = dco_pause - segment + 0.3e-9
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

        if dco_phase = 1
          let error = 1e9
          if f > 0
            let error = abs(ln(f / target))
          end
          if error < best_error
            let best_error = error
            let best_level = drv
            let level_f = f
          end
          let dco_phase = 2
          if f < target
            if direction >= 0
              if drv < 7
                let direction = 1
                let drv = drv + 1
                let dco_phase = 1
              end
            end
          else
            if direction <= 0
              if drv > 0
                let direction = -1
                let drv = drv - 1
                let dco_phase = 1
              end
            end
          end
          if dco_phase = 2
            * The kept level's reading at cap code 32 is the cap search's first point.
            let drv = best_level
            let low = 0
            let high = 63
            let f_low = -1
            let f_high = -1
            let low_jump = 0
            let high_jump = 0
            if level_f >= target
              let low = 32
              let f_low = level_f
            else
              let high = 32
              let f_high = level_f
            end
            let probes = 1
            let last_cap = 32
            let last_f = level_f
            let cap = floor(32.5 + (level_f / target - 1) / 2.56e-3)
            if cap <= low
              let cap = low + 1
            end
            if cap >= high
              let cap = high - 1
            end
          else
            let cap = 32
          end
        else
          if dco_phase = 2
            if cap = low
              let f_low = f
              let low_jump = abs(cap - last_cap)
            else
              if cap = high
                let f_high = f
                let high_jump = abs(cap - last_cap)
              else
                if f >= target
                  let low = cap
                  let f_low = f
                  let low_jump = abs(cap - last_cap)
                else
                  let high = cap
                  let f_high = f
                  let high_jump = abs(cap - last_cap)
                end
              end
            end
            let probes = probes + 1
            * Three probes a search are placed by the secant of 1/f through the last two, or from the
            * first alone at 0.256 % of period a code, and kept inside the bracket. Bisection follows.
            let guess = floor((low + high) / 2)
            if probes < 4
              if f > 0
                let guess = cap + (f / target - 1) / 2.56e-3
                if last_f > 0
                  if abs(f - last_f) > 0
                    let guess = cap + (1 / target - 1 / f) * (cap - last_cap) / (1 / f - 1 / last_f)
                  end
                end
                let guess = floor(guess + 0.5)
                if guess <= low
                  let guess = low + 1
                end
                if guess >= high
                  let guess = high - 1
                end
              end
            end
            let last_cap = cap
            let last_f = f
            let cap = -1
            if high - low > 1
              let cap = guess
            else
              if f_low < 0
                let cap = low
              end
              if f_low >= 0
                if f_high < 0
                  let cap = high
                end
              end
              * A reading taken just after a step of more than two codes is taken again next to its
              * neighbour, so that the nearer code is chosen on settled readings.
              if cap < 0
                if low_jump > 2
                  let cap = low
                else
                  if high_jump > 2
                    let cap = high
                  end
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
                let probes = 0
                let last_f = -1
                let low_jump = 0
                let high_jump = 0
              end
            end
            if dco_pause + segment > 23.5e-9
              * out of time for the DCO: keep the nearest code found so far
              let cap = -1
            end
            if cap < 0
              let drv = best_drv
              let cap = best_cap
              let f_dco = best_f
              let dco_phase = 0
              if split_bias > 0
                * The bias search runs in a transient of its own, with the DCO asleep and a coarser
                * step, as a window's width needs no 4 ps step. The bias wakes at once and is given the
                * same 4 ns to settle as in the shared transient.
                let restart = 1
                let bias_phase = 1
                let code = 31
                let toggle = 4.5e-9
                let toggle_last = toggle + 42e-9
                let bias_pause = toggle + 5e-9
                alterparam t_dco = 1
                alterparam t_bias = 0.5e-9
                alterparam t_first = 4.5e-9
                alterparam drv_count = $&drv
                alterparam cap_code = $&cap
                reset
              end
            end
          end
        end
        if dco_phase > 0
          let dco_pause = dco_pause + segment
        end
      end
    end

    if bias_phase > 0
      if restart = 0
        if bias_pause - pause < 1e-13
          if bias_phase = 2
            let bias_phase = 1
            let bias_pause = toggle + 5e-9
          else
            * BIAS: the width of the window that the last trig edge fired. A window still open at
            * the pause reads 1 s, as too long.
            let width = 1
            meas tran width trig v(xtx.pa_en) val=$&half rise=1 from=$&toggle targ v(xtx.pa_en) val=$&half fall=1 from=$&toggle
            if code = code_low
              let worst_low = width
            else
              if code = code_high
                let worst_high = width
              else
                if width >= 2e-9
                  let code_low = code
                  let worst_low = width
                else
                  let code_high = code
                  let worst_high = width
                end
              end
            end
            let code = -1
            if code_high - code_low > 1
              let code = floor((code_low + code_high) / 2)
            else
              if worst_low < 0
                let code = code_low
              end
              if worst_low >= 0
                if worst_high < 0
                  let code = code_high
                end
              end
            end
            if code < 0
              let code = code_high
              if abs(worst_low - 2e-9) < abs(worst_high - 2e-9)
                let code = code_low
              end
              let bias_phase = 0
            end
            let toggle = toggle + 6e-9
            let bias_pause = toggle + 5e-9
            if toggle > toggle_last
              * out of trig edges: keep the nearer of the two last codes
              let code = code_high
              if abs(worst_low - 2e-9) < abs(worst_high - 2e-9)
                let code = code_low
              end
              let bias_phase = 0
            end
          end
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

    * NEXT PAUSE, the earlier of the two searches'
    delete all
    if dco_phase + bias_phase > 0
      let pause = 1
      if dco_phase > 0
        let pause = dco_pause
      end
      if bias_phase > 0
        if bias_pause < pause
          let pause = bias_pause
        end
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
