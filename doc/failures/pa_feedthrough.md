# RF at the antenna outside the window

## What we saw
In the tt pulse bench (commit 7af44f8, extracted PA core) RF of 0.1 to 0.2 V reached the antenna
about 0.4 ns before pa_en rose, and after the restore the antenna carried RF and a hump of up to
0.15 V for about 1 ns. The tail was largest in the four windows of one bpsk polarity, whose path
has the longer gate-to-output delay in the splitter, and it kept four of the eight windows from
coming to rest 1.7 ns after pa_en's fall.

## Cause
The splitter drives the PA input from the release (pc high) until its gate closes after the
restore, so the input toggles for t_on before the window and for t_off plus the splitter's delay
after it. In each PA unit the enable devices sat at the rails and the input devices at the PA node.
With the unit disabled, the input devices' gate-drain capacitance (about 36 fF a node) still
coupled the input onto na and nb, in phase on both, so it reached out through CA and CB.

A schematic PA core alone, driven by an ideal 3494.4 MHz square wave with pa_en, pc and pd from
ideal sources (scratch deck, tt, 4 ps step), gave these peak-to-peak figures at the antenna.

| interval | input devices at the node | enable devices at the node |
|---|---|---|
| released, units off, before pa_en | 219 mV | 1.6 mV |
| inside the window | 943 mV | 861 mV |
| 0.8 to 1.3 ns after the restore | 111 mV | 18 mV |
| 1.3 to 1.8 ns after the restore | 106 mV | 4.3 mV |

## Fix
The enable devices of each unit are placed at the PA node and the input devices at the rails.
A disabled unit then isolates its node from the input, and it stops driving the node as soon as
the enable devices turn off, with no internal node left to discharge into it. The swing inside
the window falls by about 9 %, because the node now sees the enable devices' drains.

## Drawn core
The slices are redrawn in the same floorplan and track plan. In each slice the first pair of
fingers holds the input devices, whose gate line drops to the in track, and the second pair holds
the enable devices. Their gate line is split, with enb from the pfet side and en from the nfet
side. The extracted core is clean in DRC and LVS, and the capacitor mismatch is 0.003 %.

We ran the pulse bench at tt (`signoff sim signoff/frotx.toml pulse --corner tt`, extracted core)
and, with the same splitter and pulse-width generator, the same bench on a copy of that
configuration without the core's layout (schematic core). Neither shows RF at the antenna before
pa_en rises. Its peak-to-peak in the last 0.5 ns before the rise is 18 mV extracted and 21 mV
schematic, which is the step at the release.

| figure | extracted core | schematic core |
|---|---|---|
| windows not at rest | 0 of 8 | 0 of 8 |
| worst band rejection | 13.3 dB | 14.7 dB |
| band rejection, bpsk low windows | 13.3 to 15.6 dB | 15.4 to 18.4 dB |
| band rejection, bpsk high windows | 17.9 to 24.0 dB | 14.7 to 22.6 dB |
| smallest swing at the antenna | 683 mV | 815 mV |
| largest hump after the restore | 200 mV | 180 mV |

These runs came before the splitter's transmission gate was resized for the ring's own edges (see the
third round in the note on the ss corners), which took the worst window at tt to 16.5 dB. In them the
residue was a slow hump with no RF on it. It peaked
about 0.2 ns after the restore and was largest in the four windows of one bpsk polarity, so it is
the net step that the restore moves into the antenna, which is covered in the note on the windows
that do not come to rest.
