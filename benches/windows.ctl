* Eight windows of frotx_tx at the trimmed codes, for the pulse and mismatch benches
* It runs after trim.ctl when trim_wanted is above 0, writes the record named by the variable record and
* prints the trim codes, under matched_ names for the matched die. A run with the kit's mismatch switch on sets passes to
* 2, so that the matched die follows.

.control
if trim_wanted > 0

  * bias_en, dco_en 4 ns later, the first toggle 4 ns after that. bpsk changes halfway between the
  * fourth window's restore and the fifth window's release. Its edge lies 2 ps off the grid of 4 ps
  * (and 2 ps) steps that follows the fourth toggle's edge, because a source breakpoint 1e-17 s past
  * a step collapsed the step and aborted one mismatch sample.
  let max_step = v(step_limit)[0]
  let quarter = 0.25 / f_dco
  let t_first = 8.5e-9
  let t_bpsk = t_first + 3 * spacing + 3 * quarter + 6.302e-9
  let stop = t_first + 7 * spacing + 3 * quarter + 7e-9
  alterparam drv_count = $&drv
  alterparam cap_code = $&cap
  alterparam bias_code = $&code
  alterparam spacing = $&spacing
  alterparam t_bias = 0.5e-9
  alterparam t_dco = 4.5e-9
  alterparam t_first = $&t_first
  alterparam t_bpsk = $&t_bpsk
  alterparam quarter = $&quarter
  reset
  tran 1p $&stop 0 $&max_step
  if v(mismatch)[0] > 0.5
    let passes = 2
  end
  let trim_mhz = f_dco / 1e6
  wrdata $record v(pad) v(xtx.pa_en) v(xtx.pc) v(bpsk) v(pulse_tgl) v(xtx.pd) v(xtx.xpa.na) v(xtx.xpa.nb)
  if matched > 0
    echo "matched_trim_drv = $&drv"
    echo "matched_trim_cap = $&cap"
    echo "matched_trim_bias = $&code"
    echo "matched_trim_mhz = $&trim_mhz"
  else
    echo "trim_drv = $&drv"
    echo "trim_cap = $&cap"
    echo "trim_bias = $&code"
    echo "trim_mhz = $&trim_mhz"
  end
end
.endc
