# Kit generators drew at the origin

## What we saw
The first script drew every device flat in the top cell, with the box moved to the device's place
before each generator call. Magic's DRC then reported 250 errors, most of them at the origin. All
eight MIM units and the 12 um pre-discharge nfets had been drawn there on top of each other, while
the small transistors of the rows had landed where they were meant to be.

## Cause
The kit's `sky130::<device>_draw` procedures reset the box to the origin while they size the
device, so where the device lands depends on the state they leave behind. A cut-down script that
draws a MIM unit and two nfets at three different box positions puts all three at the origin.

## Fix
Each device variant is drawn once, at the origin of its own cell, and placed in the top cell with
`getcell NAME child 0 0 parent X Y`. The generator also shifts a transistor away from a missing
gate contact, so the script measures the diffusion contacts' centre in each device cell and
places the cell by that centre. This also makes every capacitor unit one cell, so the eight units
are identical by construction.
