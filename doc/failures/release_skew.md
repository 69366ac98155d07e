# Release skew read from a PA that is still driving

## What we saw
The release bench (bias, pwgen, the extracted PA core with all units on, RF at 3494.4 MHz, four
trigger phases, trim in the run) gives skew_ps far above the 10 ps row at every corner, and its sign
changes with the trigger phase.

| corner | skew_ps | skew_from_restore_ps |
|---|---|---|
| tt | 166 | 82 |
| ss_cold | 326 | 133 |
| ss_hot | 421 | 422 |
| ff_cold | 269 | 121 |
| ff_hot | 241 | 135 |

In the waveforms around pa_en's fall, na and nb keep following the RF for 100 to 150 ps after pa_en
crosses vdd/2 at tt. Only then do they hold, up to 0.5 V from their values at pa_en's fall, before the
pre-charge and pre-discharge devices take them to their rails.

## Cause
In the PA core each unit is disabled by a NAND of pa_en (for its pfet) and a NOR of pa_enb (for its
nfet). The NAND's 0.84 um pfet per weight drives a 3.6 um hvt enable pfet per weight, so its output
takes about 150 ps at tt to turn the units' pfets off after pa_en falls. The row's measure takes each
node's start value at pa_en's fall. When both nodes then move together by dV before their restore,
the halfway points move apart by about tau * dV * (1/(vdd - V0) + 1/V0), which is 2.2 * tau * dV at
V0 = 0.9 V and about 70 ps for dV = 0.3 V and a 100 ps restore. A skew of 6 ps needs dV under
about 30 mV, so the units must be off when pa_en crosses vdd/2.

Timed from the nodes' values where the restore starts (skew_from_restore_ps), the skew is still 80
to 420 ps. In the extracted core the two paths differ during the window: at tt na swings 0.34 to
1.75 V and nb 0 to 1.05 V, and at ss_hot nb stays within 0.2 V of vss while na swings 0.54 to 1.75 V.
The schematic core gave equal waveforms on na and nb. The restore then starts from unequal levels,
and na rises over 400 ps at ss_hot.

## Fix so far
The restore used to start 31 ps after pa_en fell, so the pre-charge devices fought units that were
still on. Seven delay stages then held it 175 ps (tt) to 254 ps (ss_cold) after pa_en's fall. The
pulse-width generator cannot stop the PA units sooner than the core's enable gates allow, so its own
part is now limited to edges and alignment at the core's pins, with t_off cut back to 59 to 122 ps
over the corners for the reworked core.

| corner | pa_en against pa_enb (ps) | pc against pd at the restore (ps) | 10-90 % edges of pa_en, pa_enb, pc, pd (ps) |
|---|---|---|---|
| ss_cold | 9.5 | 4.0 to 5.0 | 28 to 50 |
| ss_hot | 7.1 | -5.0 to -3.9 | 33 to 56 |
| tt | 2.0 | 0.6 to 1.1 | 27 to 46 |
| ff_cold | 6.6 | 5.2 to 5.7 | 21 to 35 |
| ff_hot | 2.4 | 1.2 to 1.8 | 27 to 44 |

These come from the release bench with the extracted core (about 165 fF on pa_en), one run a corner
at a fixed bias code. The first column is the worse of the two edges of a window, and a positive value
in the second means that pc falls after pd rises.

The core was then redrawn with wider enable gates and a fifth pre-charge finger, which adds load on
pa_en and pc. One run a corner with that extraction gave skew_ps of 60 (tt) to 155 ps (ss_hot) and
skew_from_restore_ps of 50 to 100 ps. At the pins, pa_en then rose up to 13 ps after pa_enb fell at
ss_cold, and fell up to 10 ps after pa_enb rose at ss_hot (within 3.9 ps at the other corners). pc
fell 2.6 ps before to 7 ps after pd rose, and the edges were 21 to 61 ps. The PA nodes no longer
follow the RF after pa_en's fall, but they still move together by 0.2 to 0.5 V before the restore.

With the core's enable gates three times wider in a scratch copy of the schematic core (pa_en loaded
with about 240 fF and pd with about 130 fF), na and nb still moved together by about 0.5 V between
pa_en's fall and the restore at ss_cold. Once the units stop, na and nb float on their 2 pF coupling
capacitors and follow the antenna node, which is still relaxing through 50 ohm. The restore then
starts from those moved levels while the antenna keeps moving, and skew_from_restore_ps read 76 to
121 ps over the four phases although pc and pd crossed vdd/2 within 3.5 ps of each other. na rose
over about 500 ps and nb fell over about 350 ps.

## Still open
- The PA core's enable NAND and NOR must turn the units off within a few ps of pa_en crossing vdd/2,
  for example by sizing them for a fan-out of 3 to 4 into the enable devices at ss_cold.
- The extracted core's PA-B must drive nb as PA-A drives na.
- The pre-charge pfet and the pre-discharge nfet must restore na and nb at the same rate at every
  corner, because the common-mode motion of the antenna during the restore turns any difference in
  rate into skew.
- Otherwise the row's measure needs its start values where the units have stopped, which the
  definition of skew_ps does not say today.
- Then pc and pd are to be aligned at the PA's devices to the 6 ps target, against the reworked core's
  own thresholds.

## Three attempts, and where the row stands
- First, the restore was held back until the units were off (seven delay stages), which took the
  row from fighting devices to 59 to 506 ps.
- Second, the core's enable gates were widened (NAND pfet 0.84 to 2.5 um, NOR nfet 0.42 to 0.84 um)
  and the pulse-width generator's four outputs were rebuilt for sharp, aligned edges at the core's
  pins: 58 to 173 ps over 8 seeds at tt.
- Third, the PA units' enable devices were moved to the PA node, so a unit stops driving as soon as
  its enable devices turn off: 73 to 128 ps over 8 seeds at tt (release bench, extracted core).

The analysis above shows why the row stays out of reach with this restore. After the units stop,
na and nb float on CA and CB and follow the antenna node while it relaxes through 50 ohm, so both
move together by 0.2 to 0.5 V between pa_en's fall and the restore. The row times each node from
its value at pa_en's fall, and any common motion dV splits the two halfway times by about
4 * tau * dV / VDD. Meeting 10 ps would need the restore to begin within a few ps of pa_en's fall,
while the units must be off before it begins. The row stays open with its best figure.
