# Channel wiring loaded the PA input and pa_en

## What we saw
The first drawn core was clean in DRC and LVS and its coupling capacitors matched within 0.003 %,
but in a transient of the extracted core at tt, with pa_en driven from a buf_4, pa_en reached half
of vdd 0.30 ns later than in the schematic. Magic's extraction gave 209 fF of wiring on in, of which
50 fF went to each of na and nb, and 110 fF on pa_en, of which 29 fF went to pa_enb.

## Cause
Every slice crossed the whole channel of 18 tracks with vertical met1 lines. In a PA slice the
input line and the drain line ran 0.2 um apart for 12 um, so each of the 60 slices added a Miller
capacitance from in to its PA node. The in and PA-node tracks were neighbours, and so were the pa_en
and pa_enb tracks, which move in opposite directions.

## Fix
- The tracks that only the enable gates use (unit and selb) are at the bottom of the channel. The
  PA nfets sit just under the in track, so their input and drain lines cross 10 tracks instead of 18.
- unit and selb are cut into one piece a bit under that bit's own gates, so the four bits of a row
  share two tracks. The channel holds 12 tracks and each row is 3.9 um lower.
- The drain line is 0.55 um from the input line instead of 0.37 um.
- pa_en and pa_enb, and in and the PA node, are four tracks apart.

The extracted core then has 135 fF of wiring on in with 20 fF to each PA node, and 91 fF on pa_en
whose largest couplings are 9 fF each, to the en tracks that move with it. In the same transient
pa_en reaches half of vdd 0.13 ns later than in the schematic.

## Still open
At 1 GHz and a 0.9 V bias, tt, the extracted core's input capacitance is 357 fF on in (226 fF in
the schematic) and 165 fF on pa_en (66 fF). Most of the pa_en load comes from the 30 weight-1
enable-gate slices and their 82 um of channel. Drawing one gate a unit bit would remove most of it
and shorten the core. The splitter's driver and the pwgen's pa_en stage must be checked against
these loads.
