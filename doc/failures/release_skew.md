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
still on. Seven delay stages now hold it 175 ps (tt) to 254 ps (ss_cold) after pa_en's fall, and the
pa_en and pa_enb drivers are sized for the drawn core's 90 fF of wiring on each. The pulse-width
generator cannot stop the PA units sooner than the core's enable gates allow.

## Still open
- The PA core's enable NAND and NOR must turn the units off within a few ps of pa_en crossing vdd/2,
  for example by sizing them for a fan-out of 3 to 4 into the enable devices at ss_cold.
- The extracted core's PA-B must drive nb as PA-A drives na.
- Otherwise the row's measure needs its start values where the units have stopped, which the
  definition of skew_ps does not say today.
- Then pc and pd are to be aligned at the PA's devices to the 6 ps target.
