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
