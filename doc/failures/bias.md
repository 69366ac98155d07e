# Bias DAC: failures met

Each entry was seen on the schematic with the bias and pwgen, in the release bench or in scratch
decks built from it.

## Trim codes out of range at the fast corners (R18)
The first cut trimmed to code 1 at ff_hot and to 11 to 22 at tt over the seeds, so a fast die at
ff_hot could not reach 2.00 ns. Two things combined. The fixed base current (40 units) was too large
for the fast corners, and the current that the line needs for 2.00 ns varied by 2.1 times over the
corners, because the reference (vdd less one vgs over a res_high_po resistor) falls at ss while the
line's readers near vdd/2 asked for more.

We moved the pwgen's readers near one vgs from their rail (see the pwgen notes), which took the
spread to 1.77 times, cut the ramp capacitance to fit the code range, and set the base current to 18
units. The release bench (extracted PA core, nominal samples) trims to these codes.

| corner | trimmed code |
|---|---|
| ff_cold | 16 |
| ff_hot | 20 |
| tt | 27 |
| ss_hot | 42 |
| ss_cold | 47 |

The unit current is the reference over 48, so one code moves the window by 1.5 to 3% (30 to 60 ps),
and the trim search lands within half of that on a matched die. Under mismatch (8 seeds a corner) the
codes spread to 24 to 33 at tt and 40 to 56 at ss_cold, so one ss_cold die needs a code above 55.

## Code steps uneven under mismatch (open)
Over 16 seeds at tt (tt_mm section, extracted PA core, trim in the same run, RF held still) the step
between the two codes around 2.00 ns reached 117 ps, against about 30 ps on the matched die. Seed 11
gave 2.063 ns at code 23 and 1.946 ns at code 24, so its trimmed window missed 2.00 ns by 54 ps,
outside the 40 ps allowed. A mirror unit (lvt nfet 0.42/0.5 at about 0.4 uA) varied by 20 % (one
sigma) in a 40-device DC run with the tt_mm section, so a major carry of the binary code (32 units
against 31) moved the current by several steps.

We tried two changes together.
- The unit as an lvt nfet of 0.84/1.0, four times the gate area at the same W/L, so its vgs and the
  code's transfer stay where they were.
- The upper three code bits driving seven equal segments of eight units through a thermometer
  decoder, so the worst carry is 8 units against 7.

An operating-point run of the bias alone over all 64 codes, with the pwgen's starving nfet as its
load and seeds 1 to 16 of the tt_mm section, gave these differential nonlinearities (in steps).

| design | worst DNL over 16 seeds | seed 11 |
|---|---|---|
| 0.42/0.5 units, binary (kept) | not run on every seed | +1.84 at code 32 |
| 0.84/1.0 units, seven segments | -1.14 to +0.81 | +0.46 |

The reference node then carried four times the gate capacitance, with a kick capacitor four times
larger (140 fF). The wake bench gave 3.8 ns (ff_hot) to 6.7 ns (ss_cold) for vbn and vbp to settle
within 1 %, against 3.4 to 4.5 ns before. Smaller and larger kicks (110 to 200 fF) were worse at one
of ss_cold and ff_hot, because the tail is set by the reference node's capacitance over the diode's
transconductance.

The slower reference broke the trim search. The search changes the code 5 ns after each trig edge and
reads the window that the next edge fires 1 ns later. At ff_cold the probe at code 16 read 2.068 ns
while the same code gave about 1.94 ns once settled, and the trimmed windows came out at 1.941 to
1.948 ns, outside 2.00 +/- 0.04 ns (pulse bench, one run at ff_cold). The binary bias with the small
units, run the same way, trimmed to 2.015 ns. We kept the binary bias. The segmented DAC needs a
trim search that lets the bias settle for a few ns after each code change, which costs bias-trim time
in the burst bench, where the whole search runs in one transient at a 4 ps step.

## Binary weights drawn as widths did not scale
At one gate voltage in moderate inversion a 1 um device carried about 30% less current per um than a
32 um one, so the code steps were uneven. Every weight is built from equal unit devices, grouped in
fours and sixteens.

## Reference too slow at wake
The resistor current needed about 5 ns to charge the roughly 300 fF of mirror gates on the reference
node, against the 4 ns budget. MIM kick capacitors driven by en charge the reference, vbp and vbn at
wake. The wake bench at the slowest code gives 3.4 ns at ss_cold and 4.5 ns at ff_hot for vbn and vbp
to settle within 1%, inside the 8.01 ns row but above our own 4 ns target at ff_hot.

## Short mirrors widened the corner spread
Mirror units at L 0.15 copied current according to their drain voltage, which added a factor of
about 1.45 between ff and ss to the window width. The bias path is L 0.5 throughout.

## Leakage at ff_hot
Plain pfets leaked about 44 nA/um at ff_hot, 0.3 uA in the bias. Its pfets are hvt, and a 20 um hvt
switch sits in series with the lvt vbn mirror (a 2 um switch cut the high-code range by 8%). The bias
idles under 1 nA at ff_hot.
