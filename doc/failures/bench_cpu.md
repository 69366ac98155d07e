# Trim searches spent most of their CPU time waiting

## What we saw
CI took 3187 s against its 30 minutes. With ngspice's `rusage all` after each transient of the pulse
deck at tt, the DCO search ran 15.2 ns at a 4 ps step (3866 points, 21 s), the bias search 63 ns at
10 ps (6386 points, 33 s) and the eight windows 72 ns at 4 ps (18033 points, 86 s). Every transient
ran at its largest step from end to end, at about 3 Newton iterations a point and 1.4 ms an
iteration, whether the DCO ran or slept. The burst ran 232 ns at 4 ps in its one transient.

## Cause
The cost follows the simulated time over the largest step, and the trim searches held a lot of
idle time. The bias search's own transient kept the bias asleep for 24 ns, the slot that the burst
gives the DCO search, before its first trig edge. In the burst the bias search only started once that
slot was over. The cap search bisected 0 to 63 after the drive level was found, six or seven
segments of 1.6 ns each.

## Fix
- The pulse deck's bias transient wakes the bias at 0.5 ns and fires its first trig edge at 4.5 ns.
  It gives the bias the same 4 ns as before, and the codes and figures are unchanged.
- The burst runs the bias search beside the DCO search from 0.5 ns. The burst, its sleep and its
  102 ns of idle follow three clock periods earlier, so the idle current is read at the same time
  after busy falls.
- The cap search starts from the kept level's reading at cap code 32 and places its next probes by
  the secant of 1/f, then reads again a code whose reading followed a step of more than two codes.
  It found the same codes at tt, ff_hot and on mismatch seed 1 in 6 segments instead of 9 or 10.
- The splitter deck uses KLU, as the other decks do, and a largest step of 4 ps in place of 2 ps.
  Over 8 seeds at the five corners the skew moved by at most 0.08 ps and the PA node duty by at most
  0.05 points, and a run took 7 to 15 s with eight at once.

We also tried these and dropped them.
- `.option bypass=1` cut the pulse deck by about 20 %, but moved the per-window rejection by up to
  1.6 dB and the longest window by 11 ps.
- A secant bias search took 4 probes instead of 6, but a new code is set only 1 ns before the next
  trig edge, so each width carries a few ps from the code before. On mismatch seed 1 the codes 26
  and 27 were within 1 ps of equally far from 2.00 ns, and the secant search kept 27 where
  bisection kept 26, which moved that sample's rejection by 1.06 dB.

The windows transient (86 s a die) is untouched, so a mismatch sample, which fires two dies, stays
above its 3 minutes.

The whole `.ci/run` of commit 3788c99 on a clean clone then took 1318 s and 151 CPU-minutes, inside
CI's 30 minutes. Under CI's load a mismatch sample still took 236 to 292 s and a burst 232 to 258 s.

# CI ran past its 120 minutes on a slow machine

## What we saw
The submission of 1b9f0c3 did not land: its `.ci/run` had not finished after CI's 120 minutes. The
clean-clone run of 8dd12c2 on the same machine had reached the release bench after 90 minutes. On
this machine a pulse run took 10 to 13 minutes, a mismatch sample 22 to 25 and a burst 20 to 22
under CI's load of eight runs, and 11.4 minutes for a pulse run with four beside it. The windows
transient alone at tt (18023 points, 63295 Newton iterations) took 444 s, 75 % of it in the
devices' load; 511 of the 1077 devices are the extracted PA core's.

## Cause
The spec group is bound by CPU: about 900 CPU-minutes of runs on eight cores, where the mismatch
samples (two dies each, 16 at tt and 8 at ss_hot) take 60 %. Each transient runs at its largest
step from end to end, so its cost follows the devices it evaluates and the time it simulates.

## Fix
- The bias block's mirror units of four and sixteen are one device each, with m and the kit's mult
  at four or sixteen, and the DCO bank's n equal capacitors and line drivers of a bit are one
  instance of multiplicity n. The kit scales mismatch with 1/sqrt(l w mult), so a group keeps the
  spread of its units. 148 devices fewer. The wake bench at tt read the same figures to the last
  digit printed.
- The pulse and burst decks take Newton's tolerances at 10 uV and 100 pA. Over the eight windows at
  tt with fixed codes band rejection moved from 15.506 to 15.487 dB and the iterations fell by 9 %.
- The pulse deck starts with the trim's stimulus as its parameters, so the first die needs no reset
  and one netlist expansion fewer (about 14 s).
- The burst ends 32 ns after busy falls, not 102 ns, and reads the idle current over its last 20 ns,
  where it still decays: 0.173 uA at tt against 0.061 uA read 50 to 100 ns after busy, so the
  figure reads high, not low. Energy and pulses read the same (94.37 pJ, 4 of 4 at tt).
- The DCO search runs at the deck's largest step, so that `make step-check` moves both.

With these, a pulse run at tt took 8.9 minutes against 11.4 (15.487 dB, the same codes), and at
ss_hot it kept the same codes and windows. The clean-clone `.ci/run` of a0581e2 then took 7244 s,
still just over CI's 7200: its spec group 5661 s on about 720 CPU-minutes of runs, with the wake
and dco benches reading at tt the same figures as before to the last digit printed, and at the other
corners those of the README's earlier table to its rounding, and its faults group 1545 s.
signoff gives each fault two of the eight cores, and nb_restored_to_vdd, aimed at band_rejection
at five corners, ran its five pulse runs in three rounds (26 minutes). So:
- The mismatch samples at ss_hot and the burst at 1.71 V, which ran last and added about 20
  minutes, left the sign-off run for `make mismatch-ss-hot` and `make burst-low-supply`.
- nb_restored_to_vdd is aimed at band_rejection_typical, the band rejection row at tt alone: one
  pulse run, where the fault left 7 of 8 windows off rest. At ss_hot band rejection is not measured
  on the clean circuit, so the five-corner row could never catch it.
The faults group should then take about as long as the dco_enable_cut burst on its two cores (11
minutes). The whole run was not repeated after these two changes.

We also tried these and dropped them.
- A largest step of 8 ps (35 points a DCO period) cut the windows transient to 5.4 minutes, but the
  ring ran 12 MHz slower, and in the splitter bench pa_cm moved from 39.9 to 35.9 % and the release
  skews by up to 95 ps.
- 6 ps with the trim at the same step cut a pulse run by about a quarter, but per-window rejection
  moved by up to 3.4 dB at tt, and the fast die at 85 C and 1.71 V fell from 15.6 to 14.24 dB.
- Gear integration at 4 ps ran the ring 12 MHz slower and saved nothing.
- The tolerances in the splitter and release benches saved no time.
