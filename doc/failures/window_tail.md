# Windows that do not come to rest

## What we saw
Once t_on covered the splitter's gate-to-output delay, the step at the start of each window went
away, and the windows that came to rest gave 23.1 and 25.2 dB of band rejection at tt (`make
step-check`, 4 ps step, windows 6 and 5 of 8). Six of the eight windows did not come to rest: 1.7 ns
after pa_en's fall the antenna still carried more than 1 % of the pulse's peak, so the band-PSD
measurement refused their records and the row has no figure. The antenna shows a hump of 0.1 to
0.15 V that peaks about 0.3 ns after the restore and decays over about 1 ns.

## Cause, as far as it was run
Which windows rest follows the trigger phase against the free-running DCO (windows 5 and 6 rest, at
the second and third of the four phases), so the residue is the net charge that the restore moves
into the antenna. It depends on where na and nb stand when pa_en falls. Two things set that, and
both are open: the PA node duty, which misses 50 +/- 3 % at every corner (see the note on the PA
node duty), and the PA units, which keep driving na and nb for about 150 ps after pa_en falls (see
the note on the release skew).

## Next
Bring the PA node duty into its row and turn the PA units off at pa_en's fall, then look at the
tails again at every trigger phase.

## Outcome
Two causes were found and fixed. The PA units coupled the running PA input onto na and nb while they
were off, before each window and until the splitter's gate closed after the restore (see the note on
RF at the antenna outside the window), and the PA nodes settled far from mid-rail in the windows of
one polarity, so the restore moved a large net charge (see the third round in the note on the ss
corners). The pulse bench now brings all eight windows to rest at tt, ff_cold and ff_hot. At ss_cold
and ss_hot no window comes to rest, because the splitter does not drive the PA input there.
