# The PA node duty follows the PA core, not the splitter

## What we saw
With the new splitter the PA input has a mean of 46 to 53 % of VDD at every corner, yet the mean of
na and nb over the second half of a window lay between 34 % and 77 % (splitter bench, one run a corner).

## Cause
We drove the PA core from an ideal 50 % square wave with 30 ps edges, running from before pa_en,
at each corner. The PA nodes then read as follows (na and nb, % of VDD).

| corner | na | nb |
|---|---|---|
| tt | 46.3 | 42.9 |
| ss_cold | 43.8 | 32.0 |
| ss_hot | 57.3 | 42.2 |
| ff_cold | 37.3 | 37.1 |
| ff_hot | 46.0 | 45.0 |

Two effects of the PA core remain with a perfect drive.
- The pull-up of each PA unit (an hvt enable pfet in series with the input pfet) is much weaker
  than its pull-down at -40 C, so both nodes settle near 37 % at ff_cold and the mean is low at ss_cold.
- na starts at VDD and nb at ground, and their difference decays through CA and CB in series with
  the two PA outputs. At ss this takes longer than the first half of the window, so na still reads
  high and nb low in the second half (ss_hot 57 and 42 %). The split cancels in the net common-mode
  step, which depends only on (na + nb)/2.

## Fix
Not in the splitter. The PA unit needs a pull-up that tracks its pull-down over temperature (for
example a standard-vt enable pfet, or a wider hvt one), which is a change to the PA core.

# The enable pfet was only part of the PA duty error

## What we saw
We made the enable pfet of every PA unit a standard-vt device at l 0.18 and ran the PA core alone.
All units were on, the input came from a chain of kit inverters whose source was trimmed in the same
run until in averaged 50 % of VDD, pa_en, pc and pd came from buf_4 cells, and the antenna was on
out. The means were taken over three whole periods from the middle of pa_en's window (na and nb, %
of VDD, one run a corner).

| corner | hvt 3.6/0.15, schematic | standard 3.6/0.18, schematic | standard 3.6/0.18, extracted |
|---|---|---|---|
| tt | 47.9 / 42.1 | 48.0 / 42.3 | 56.0 / 33.3 |
| ss_cold | 50.4 / 28.1 | 50.8 / 28.7 | 68.6 / 13.2 |
| ss_hot | 63.3 / 38.7 | 63.3 / 38.7 | 75.4 / 25.9 |
| ff_cold | 36.9 / 36.6 | 41.4 / 41.2 | 41.8 / 37.6 |
| ff_hot | 47.1 / 45.7 | 49.4 / 48.3 | 52.5 / 44.9 |

The idle current of the extracted core after 100 ns of sleep, with in low as the splitter leaves it,
is 1.01 uA at ff_hot against its 1.5 uA share.

## Cause
Three effects add, and the enable device sets only the first.
- The hvt enable pfet lost most drive when cold. The standard device at l 0.18 raises ff_cold by
  4.5 points and ff_hot by 2 at the same width, leaves tt and the ss corners where they were,
  and leaks about 2 nA/um at ff_hot, so the 30 enable pfets of PA-B (those
  with drain current in sleep, since nb rests at ground) add about 0.25 uA.
- The input pfet itself loses more drive than the nfet when cold. With the standard enable device
  the mean of na and nb still moves by 11 points from ss_cold to ss_hot and by 8 points from ff_cold
  to ff_hot. A wider enable pfet moves every corner up together. At 7.2 um (schematic) the mean
  of na and nb reads 47.2 at ff_cold, but 54.2 at ff_hot and 57.0 at ss_hot, so no width holds
  50 +/- 3 at both temperatures.
- na starts at VDD and nb at ground, and their difference decays through CA and CB in series
  (1 pF) and the two PA outputs. Near mid-rail the unit devices are close to saturation, so the
  decay takes about 1 ns at ss and the split is still 20 to 25 points in the second half of the
  window. In the extracted core pa_en carries about 157 fF against 66 fF, and from a buf_4 it
  reaches 90 % 0.5 ns later than in the schematic, so the units start late and the split doubles.
  At ss_cold the kit inverter chain also no longer drives the extracted input rail to rail (in
  swings 0.25 to 1.4 V), so that column is partly a limit of the testbench.

## Fix
The enable pfet is a standard-vt device, w 3.6 and l 0.18. It now sits between the input pfet and
the PA node (see the note on RF at the antenna outside the window), and the input capacitance is
unchanged. This does not close the row. Two changes outside
the unit's sizing are needed.
- A pull-up that tracks the pull-down over temperature, or a duty trim that the microcontroller sets
  at its corner as it sets the DCO code (for example a few pull-up-only slices on their own code).
- Faster settling of na - nb. Either pa_en is driven harder and its load cut (one enable gate a unit
  bit), or na and nb are shorted by a switch between release and enable, which moves them to the
  same level with no net charge into out because CA and CB match.

## Equaliser between na and nb
A transmission gate between na and nb, closed between the release and pa_en, was tried and left out
because it could not settle the split within t_on at ss_cold (see the note on PA units that keep
driving after pa_en falls). The split at the start of each window is therefore still open, and so is
the pull-up against pull-down balance over temperature.
