# MIM array rules that the generator does not cover

## What we saw
With the eight units at an 18.5 x 17 um pitch and each bottom plate tied down to its met2 line by a
via2 bar at the unit's centre, Magic reported capm.8, capm.11 and an overlap error between the
parent cell and the unit cells.

## Cause
- capm.8: no via2 may sit under the MIM (capm) layer, so a bottom plate cannot be tied from below
  inside its capacitor area.
- capm.11: capm must keep 1.34 um from unrelated met3. The bottom plate overhangs capm by only
  0.2 um on three sides, so the neighbouring unit's plate was too close at 1.0 um of met3 spacing.
- A via4 painted in the top cell over a unit cell's met4 is a contact that overlaps between
  cells, which Magic refuses.

## Fix
The via2 bar sits at 7.3 to 7.9 um right of each unit's centre, on the bottom plate's overhang
between capm and the generator's via3 strip. The pitch is 18.7 x 17.5 um. The via4 and its met4 and
met5 pads are part of the unit cell. Every unit is therefore the same cell with its ties in the
same place, and CA and CB see the same wiring.
