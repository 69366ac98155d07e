# PA units that keep driving after pa_en falls

## What we saw
The release skew row times na and nb from their values at pa_en's fall, so any movement of the two
nodes after that instant splits their halfway times. With the first enable gates the units kept
following the RF for 90 to 140 ps after pa_en crossed VDD/2, and na and nb moved together by up to
0.7 V before the restore began.

We ran the PA core alone in a transient testbench. The input came from a taper of kit transistors at
3494.4 MHz, gated by pc as the splitter gates it. pa_en, pa_enb, pc and pd came from a kit buffer
and an inverter sized like the pulse-width generator's last stage (edges of 40 to 60 ps). Each window
released pc and pd, raised pa_en 300 ps later, held it for 2 ns and restored 150 ps after pa_en fell,
at four trigger phases a quarter RF period apart. The table gives the delay from pa_en crossing
VDD/2 to the enable nodes of bit 7 crossing VDD/2, over the four phases (schematic).

| corner | enb up, first gates | en down, first gates | enb up, resized | en down, resized |
|---|---|---|---|---|
| tt | 89 to 103 ps | 36 to 39 ps | 45 to 50 ps | 9 to 10 ps |
| ss_cold | 124 to 139 ps | 31 to 35 ps | 59 to 65 ps | -2 ps |

In the extracted core the resized gates give 67 to 71 ps (enb) and 23 to 31 ps (en) at tt, and 91
to 95 ps and 16 to 22 ps at ss_cold, because the enable tracks run the full width of both rows. In that run the kit taper of the testbench no
longer drove the extracted input rail to rail (its mean was 78 % of VDD), so only the gate delays of
that run are quoted.

## Cause
Each unit's pull-up is switched by a 3.6 um enable pfet at l 0.18, so every weight puts about 15 fF
on enb. A NAND pfet of 0.84 um charged it at a fan-out near 10. The NOR's 0.42 um nfet discharged
en at a fan-out near 4.

## Fix
- The NAND pfet on pa_en is 2.5 um and the NOR nfet on pa_enb is 0.84 um, in every slice. Both are
  drawn in place, so the floorplan is unchanged.
- The pull-down half now stops with pa_enb. The pull-up half still stops 45 to 65 ps after pa_en in
  the schematic and up to 95 ps extracted, so the row is not met. A wider NAND pfet is held back by
  the load on pa_en.

The switching loads of the extracted core at tt (a ramp on one port, the others at their window
levels, Miller charge included) are as follows.

| port | first gates | resized | limit |
|---|---|---|---|
| pa_en | 179 fF | 237 fF | about 250 fF |
| pa_enb | 187 fF | 207 fF | about 250 fF |
| pc | 74 fF | 92 fF | about 150 fF |
| pd | 38 fF | 38 fF | about 150 fF |

## Restore
The pre-charge pfet is five fingers of 16 um (80 um) against the 24 um pre-discharge nfet. With the
resized gates, the skew timed from where the restore starts fell from 21 to 62 ps to 5 to 22 ps at
tt, and from 51 to 106 ps to 8 to 52 ps at ss_cold (schematic, four phases). At ss_cold our pd
driver led pc by 30 to 36 ps, which is part of that figure. The skew of the row itself, timed from
pa_en's fall, is still 20 to 146 ps, set by the common movement before the units stop.

## na and nb equaliser, tried and left out
We tried a transmission gate between na and nb (nfet 20 um, pfet 40 um, l 0.18), closed by a NAND of
pc and pa_enb and a NOR of pd and pa_en. It took the split at pa_en's rise from 1.83 V to 0.77 to
0.93 V at tt but only to 1.11 to 1.23 V at ss_cold. Doubling both devices did not help. Near
mid-rail both devices are close to threshold with body bias, and in an earlier version (a NOR and two
inverters) the nfet gate reached VDD/2 about 300 ps after pd fell at ss_cold, which leaves almost none
of t_on. It is not in the core. A switch that works needs a faster control path and a longer t_on.

## Still open
- The pull-up half of the units must stop with pa_en. The enb load is set by the enable pfets and
  by the full-width enable tracks, so the next step is a change of floorplan (one enable gate a
  bit, placed beside each PA) or a smaller pull-up enable device.
- The row also depends on the restore time constant, which the 150 fF on pc limits.
