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

# An equaliser inside the window removes the split but costs band rejection

## What we saw
We put a transmission gate between na and nb that conducts only while pa_en is high: an nfet on
pa_en (five fingers of 4 um at l 0.15) and a pfet on pa_enb (eight fingers of 4 um at l 0.18). Both
PAs run in phase, so the gate carries only the difference of the two nodes, and the charge that it
moves between CA and CB cancels at out. It was drawn in a band between the upper unit row and the
capacitor array, placed so that the na and nb lines have the same length. The core stayed clean in
DRC and LVS, and the capacitor mismatch read 0.005 to 0.037 % over 8 seeds at tt and ff_hot.

In the splitter bench the split in the second half of the window fell from up to 0.8 V to below
0.1 V at tt, ff_cold and ff_hot. The row still misses at every corner, because both nodes now sit at
their common mean, which is low. The table gives the nominal run (na and nb, first and second
window) and the range over 8 seeds with the gate, in % of VDD.

| corner | as committed | with the gate | with the gate, 8 seeds |
|---|---|---|---|
| tt | 55.4 and 28.2, 65.9 and 34.3 | 37.0 and 36.9, 46.7 and 46.0 | 31.6 to 54.0 |
| ff_cold | 34.6 and 31.1, 33.8 and 29.7 | 30.5 and 30.6, 29.2 and 29.3 | 27.4 to 33.5 |
| ff_hot | 45.1 and 35.5, 46.9 and 36.1 | 37.2 and 37.3, 38.8 and 39.0 | 34.6 to 42.2 |

At ss_cold and ss_hot the bench still gives no figure, because the splitter does not swing the PA
input in the second window. In the first window at ss_hot the split in the second half fell from
1.10 V to 0.35 V. That run had the gate's devices added to the extracted core, and the bench's
buf_4 takes about 1 ns to raise pa_en there.

The pulse bench (extracted core, 4 ps step) lost band rejection at every corner where it has a
figure, and band_rejection misses at ff_cold with the gate.

| corner | worst band rejection, as committed | with the gate | swing, as committed | with the gate |
|---|---|---|---|---|
| tt | 16.5 dB | 15.1 dB | 711 mV | 731 mV |
| ff_cold | 15.7 dB | 14.0 dB | 951 mV | 941 mV |
| ff_hot | 17.8 dB | 16.5 dB | 875 mV | 875 mV |

Every window stayed at 1.998 to 2.015 ns and came to rest. We also ran variants at tt on the drawn
core's extraction, with the gate's widths edited or with its gates driven from four inverters at
l 0.5 and a NAND with pa_en, so that the gate closes later but still opens with pa_en's fall.

| variant at tt | worst band rejection | swing |
|---|---|---|
| half width (10 and 16 um) | 15.7 dB | 746 mV |
| quarter width (5 and 8 um) | 16.2 dB | 750 mV |
| closed 0.28 ns after pa_en | 16.0 dB | 733 mV |
| closed 0.49 ns after pa_en | 16.5 dB | 732 mV |
| closed 0.83 ns after pa_en | 15.8 dB | 723 mV |

The 0.49 ns version gave 15.2 dB at ff_cold and 17.3 dB at ff_hot, 0.5 dB under the committed core.
In the splitter bench it left 0.75 to 0.82 V of split in the second half at tt, where the bench's
slow pa_en delays the gate further.

The drawn gate adds 27 fF to pa_en (264 fF) and 41 fF to pa_enb (252 fF), measured at tt with a ramp
on one port and the others at their window levels. Its pfet is at l 0.18 because a 40 um pfet at
l 0.15 leaks 1.4 uA at ff_hot with vdd across it, against 5 nA at l 0.18. In the idle bench at
ff_hot the PA core drew 0.976 uA after a burst with the gate and 0.971 uA without it, and the wake
bench read 1.47 uA with every drive unit selected. The release skew with the gate was 76 to 118 ps
at tt and 37 to 112 ps at ff_hot over 8 seeds, in the range of the committed core.

We then looked at the mean itself, with the gate in place, by narrowing the enable nfet of every
unit. The splitter bench figures are nominal runs (na and nb in both windows). The 1.0 and 0.6 um
rows are drawn and extracted, and the others are the extracted core with the widths edited.

| enable nfet | tt | ff_cold | ff_hot | pulse bench at tt |
|---|---|---|---|---|
| 1.0 um, as committed | 36.9 to 46.7 | 29.2 to 30.6 | 37.2 to 39.0 | 15.1 dB, 731 mV |
| 0.8 um | not run | not run | not run | 14.3 dB, 672 mV |
| 0.7 um | 43.9 to 56.1 | 34.8 to 35.8 | 44.2 to 46.6 | not run |
| 0.6 um | 48.0 to 59.4 | 37.7 to 39.0 | 48.0 to 50.3 | 12.2 dB, 592 mV |
| 0.5 um | 52.6 to 65.3 | 43.6 to 44.3 | 53.9 to 56.7 | not run |

A 1 um enable nfet at l 0.3 gave 36.4 to 37.6 % at ff_cold against 48.9 to 51.5 % at ff_hot, and a
0.5 um lvt one 37.7 to 38.6 % against 47.0 to 49.4 %, so neither tracks temperature better. An lvt
enable pfet (6 um at l 0.35) raised every corner and left ff_cold 8 points under ff_hot. An lvt
input pfet (5 um at l 0.35) loaded the PA input so much that the splitter no longer drove it at tt
and ff_hot.

## Cause
- Only the mean of na and nb reaches the antenna, since the split cancels through the matched
  capacitors. With the nodes apart, PA-A works near vdd and mostly pulls down while PA-B works near
  vss and mostly pulls up, and the mean of the pair stayed nearer mid-rail (41.8 and 50.1 % at tt)
  than the single node that the gate makes (37.0 and 46.4 %). The row reads each node on its own,
  so it counts the split, which the antenna does not see.
- With the nodes tied, the antenna sees the full RF from the first period, and in the first half
  period all 60 units pull the one node the same way. Averaged over one RF period, the mean of the
  two nodes moved by up to 0.19 V in the first 0.8 ns of the tt windows, against 0.09 V without the
  gate, where the split pair starts softly. The gate closed 0.49 ns late kept it at 0.08 V, which is
  why the narrow and delayed gates lose less.
- The mean of a single node settles where the units' average pull-up and pull-down currents
  balance. Near mid-rail both stacks are close to saturation, so that point moves far for a small
  change in either. The splitter's two bpsk paths give 49.2 and 44.9 % drive duty at tt, and the
  node mean moves by 9 points between them. ff_cold reads 7 to 9 points under ff_hot, although its
  lower drive duty alone would raise it. A narrower enable nfet raises every corner by about the
  same amount, and its weaker pull-down costs swing and rejection in the pulse bench.

## Fix
None landed. The core is unchanged, because the gate makes band_rejection miss at ff_cold and the
row would still miss by 18 points there. These remain open:
- The row could be held on the mean of na and nb, which is what reaches the antenna.
- A pull-up that tracks the pull-down over temperature, or a duty trim set with the DCO code.
- The two splitter paths must give the same duty at the PA input, because the PA node multiplies a
  duty difference by about 2.
