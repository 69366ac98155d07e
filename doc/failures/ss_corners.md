# At ss the splitter chain loses the duty cycle (open)

## What we see
At ss_cold and ss_hot the burst bench counts 1 pulse of 4: the other windows carry common-mode
steps whose main frequency is near 230 MHz, and the antenna does not come to rest within 1.7 ns
of 5 or 6 of the 8 pulse-bench windows. tt, ff_cold and ff_hot give 4 pulses and 18.7 to 21.7 dB.

## Cause, as far as it was run
The splitter and PA core alone, driven by an ideal 50% square wave, show the mechanism at
ss_cold: every stage of the chain loses high time, because the pfet to nfet ratio that balances
the edges at tt (about 3) is too small at ss and -40 C. The PA input came out at 88 ps high in a
286 ps period, the PA nodes' mean left VDD/2, and the restore no longer cancels. The two mux
paths distort differently, which is why windows of one polarity fail first.

## Next
A chain whose duty cycle does not depend on the n/p ratio: fewer stages of equal fan-out whose
errors cancel in pairs, or a self-biased duty-cycle restorer ahead of the PA input. This is the
first attempt recorded against band_rejection and burst_job.

## Real cause
The first analysis blamed the pfet to nfet ratio alone. Runs of the splitter bench with every stage
saved show that the ratio only starts the error. At ss the edges of a stage at fan-out 3 or more take
90 ps or more of the 143 ps half period, so a stage does not finish the shorter phase before the
next edge arrives, and that phase comes out shorter still. Each such stage multiplies a duty error
instead of passing it on, and a chain of six or seven of them turned a few percent at the mux into a
PA input that stopped toggling. The tri-state mux legs made it worse, because two legs put the
diffusion of four stacked devices on one node, for an effective fan-out near 6.

## Fix
- The mux is built from NAND gates (one for each path, with its select, and one that joins them),
  so no node carries the diffusion of stacked legs. The selects are low while gate is low, so the
  gating costs no stage of its own.
- The taper after the mux runs at fan-out 2 to 2.5 a stage, with lvt nfets and pfets 3.75 times the
  nfet. Only the last stage, which has no stage after it, drives the PA input at fan-out 3.
- The inverter of the inverting path is sized against the transmission gate for equal rise and fall
  delays at tt and ss_hot.

With this the PA input swings rail to rail at all five corners, its mean lies between 45.7 and
53.8 % of VDD in both bpsk states, and the two paths match within 9.6 ps, 2.3 ps at ff_hot to 9.6 ps
at ss_cold (splitter bench, one matched run a corner). The PA nodes still miss 47 to 53 %, for
reasons of the PA core (see the note on the PA node duty).

## Still open
Under mismatch the skew holds at tt (2.8 to 7.8 ps over 8 seeds) but not at ss_cold (4.0 to 17.1 ps,
6 of 8 seeds above 10 ps). The matched ss_cold skew of 9.6 ps leaves no room, and the inverter, the
transmission gate and the NAND inputs are 0.8 to 1.6 um wide. The next step is to centre the matched
skew at ss_cold and widen those devices, whose mismatch then falls with the square root of the area.

## Second round: the chain amplifies duty errors at ss
Work on sleep current, mismatch skew and gate latency showed that the chain still has no margin at
ss. Each of these changes, tried alone or together, moved the PA input at ss_cold by 4 to 17 % of
duty, several times more than at tt (splitter bench, matched, one run a corner):
- pfets at L 0.17 in the stages that rest low, for sleep current;
- inverter, transmission gate and path NANDs 1.5 times wider, for mismatch;
- the mux NAND built as two gates with their inputs swapped, so that both paths see the same stack
  position (the first design's inverter is matched against pick_a at the top of the stack, and the
  swap alone left the paths at 43 and 61 % with 24 ps of skew);
- a select made of a NAND and an inverter in place of the inverter and NOR, for latency.
Saved node voltages at ss_cold show why. The path NANDs' outputs have edges of 120 to 150 ps, close to
the 143 ps half period, and every later stage narrows the shorter phase further. A stage that is
weakened by 20 % then leaves the next stages no full swing (second taper stage peaking at 1.5 V, third
stage never below 0.4 V). The skew follows, because the two paths enter this chain with slightly
different duty and the chain spreads that into a rise skew and a fall skew of opposite sign.

## Next
The path NANDs and the mux need edges well inside the half period at ss_cold before any of the repairs
above can be made. The fix in view is stronger path NANDs with lvt nfets and a mux whose idle pfets do
not load its output, then a taper with equal pull-up to pull-down ratios in every stage, so that a
change of pfet length or strength moves every stage alike and cancels in pairs.

## Third round: a rebalanced chain that holds matched but not under mismatch
We rebuilt the chain for sleep current and gate latency, and the netlist stays as it was because
the new chain failed under mismatch. The candidate had these changes:
- path NANDs of three inputs (RF at the top, bpsk, and pc through two inverters at the bottom), in
  place of the inverter and NOR selects, so pc reaches the RF path in two small stages;
- a mux of two NAND halves with their inputs swapped;
- l 0.18 pfets in every stage that rests low (mux, second taper stage, last stage), with the pfet
  to nfet ratio of every taper stage raised to 4.5 to 5 at l 0.15 and 5.6 to 6.3 at l 0.18, since every
  stage of the earlier chain lost 6 to 8 % of high time at ss_cold;
- an inverter of 2.0/5.2 um and a transmission gate of 1.2/5.3 um, sized for equal delays at ss_cold,
  ss_hot and tt.

Matched, in the splitter bench with the extracted PA core, it gave these figures (the ff_cold row comes
from the same chain with a 1.8/5.0 um inverter).

| corner | drive duty bpsk 1 / 0 (%) | skew (ps) | gate latency bpsk 1 / 0 (ps) | sleep current (uA) |
|---|---|---|---|---|
| ss_cold | 45.1 / 47.8 | 7.3 | 764 / 908 | 0.18 |
| ss_hot | 49.4 / 50.8 | 4.7 | 827 / 1255 | 0.27 |
| tt | 48.2 / 55.9 | 8.1 | 508 / 651 | 0.17 |
| ff_cold | 50.1 / 56.0 | 3.4 | 479 / 333 | 0.12 |
| ff_hot | 51.2 / 58.1 | 4.2 | 513 / 366 | 0.38 |

With 8 mismatch seeds the skew spread from 3.3 to 13.4 ps at tt and 1.7 to 19.3 ps at ss_cold, where
one seed lost full swing. At ss_hot all 8 seeds lost the PA input: with bpsk high it did not toggle,
and with bpsk low it stayed between 0.9 and 1.8 V. The chain of the second round loses 3 of 8 seeds at
ss_hot. Energy rose from 21.2 to 26.4 pJ a pulse at tt.

In the pulse bench with this chain, tt gave 773 mVpp and 17.1 dB. At ss_cold the four windows of one
polarity carried only common-mode steps, the swing read 229 mV and no window came to rest, so no band
rejection was printed. The same two runs with the second round's chain gave 683 mVpp and 13.3 dB at
tt, and 342 mV at ss_cold with no window at rest. The larger inverter and transmission gate load the DCO's output buffer, which
is sized for about 25 fF. In the splitter bench the input of one ss_hot seed then swung only between
0.15 and 1.65 V.

The tuning runs show the cause. A change of 10 to 15 % in the nfets of all taper stages, or of 10 % in
the inverter's pfet, moved the PA input at ss_hot from 50 % to a PA input that no longer swings. A
difference of 4 % in duty between the two paths at the mux came out as 10 % at the PA input. So the
chain has a duty gain of about 2.5 at ss, and mismatch of a few percent in one stage is enough to stop
it. We read both the skew spread and the ss_hot failures as the result of this gain rather than of the
size of the input devices.

## Next
A sizing change alone will not make this chain robust at ss. The gain must come down, either with
stages whose edges take well under half of the 143 ps half period (FO nearer 1.5, with a cost in
energy and latency), or with a duty-cycle restorer ahead of the last stage.

## Third round as kept
We kept the third round's chain for its sleep current (0.38 uA at ff_hot against 4.96 uA), with the
transmission gate resized for the DCO's own output. With the ring itself driving the splitter at its
trimmed code (scratch deck, DCO, splitter and schematic PA core, pc and pa_en held high), the PA
input's duty at tt was 44.3 % through the inverter and 58.3 % through the transmission gate, and na
and nb settled at 52.9 % and 24.3 % of VDD. The splitter bench's DCO-like input had shown only 48.1
and 55.9 %. A pfet of 2.5 um and an nfet of 2 um in the transmission gate (5.3 and 1.2 um before)
brought the pulse bench at tt from 12.4 to 16.6 dB, with every window between 16.6 and 19.3 dB.

The same scratch deck shows the chain failing at ss with the ring as its source, whichever gate
sizes: the PA input averaged 31.7 % at ss_cold and did not toggle at ss_hot. The rows at ss stay open
on this chain, after the three rounds recorded here.

## Fourth round: the chain rebuilt for ss

We put the DCO, the splitter and the extracted PA core in one scratch deck at each corner, with
pa_en, pc and pd from kit buffers, and measured the duty of every node over whole RF periods. The
third round's chain failed at ss for three reasons.
- The path NAND3 and the NAND2 mux halves had stacked nfets with the RF at the top, and their edges
  at ss_hot took most of the half period. The inverting path lost the PA input at ss_hot.
- The taper stages lost 6 to 10 points of high time each at ss_cold, and with an odd count the
  errors did not cancel.
- The DCO's own output buffer drove the transmission gate path directly, so that path's mux node
  swung only 0.15 to 1.45 V at ss_cold and the DCO saw a different load in each bpsk state.

A chain of identical inverters driven by a 50 % source showed where the process stops coping. At
a fan-out of 2 every stage held its duty within 48 to 55 % at all five corners (lvt nfet, pfet at
l 0.17 and 3.75 times wider). At a fan-out of 3 the duty ran away at ss_cold and ss_hot within six
stages, and at 4 within three. A pfet at l 0.17 drives 83 % of one at l 0.15 at ss_cold and leaks
0.9 nA/um at ff_hot against 36 nA/um, so every driver pfet uses it.

## Fix
- An input buffer of two inverters, so the DCO sees about 15 fF in both bpsk states and both paths
  start from sharp edges.
- The mux is a pair of transmission gates selected by bpsk and gate. The non-inverting path's gate
  is the splitter's transmission gate, so each path has one switch, and nothing in the RF path is
  stacked. A small nfet holds mux low outside the released interval.
- Eight driver stages at a fan-out of about 1.75 (nfets 0.8 to 40 um), so the rise-fall error of
  each stage cancels against the next.
- The record of each pulse-bench window now starts 0.8 ns before pa_en (0.5 ns before). At ss the
  release leads pa_en by 0.52 ns, and the release step itself (10 mV at the pad, gone in 0.15 ns)
  fell at the record's first sample, so every window was refused as not at rest.

The two bpsk states are far from symmetric at ss. The driver still loses 5 to 13 points of high
time between mux and the PA input at ss, and the PA core's own balance wants a drive duty of about
39 % at ss_cold and 50 % at ss_hot. Small changes move the worst window by 1 to 4 dB there. In the
pulse bench (`signoff sim signoff/frotx.toml pulse` at each corner on working copies of this change,
worst of 8 windows in dB), with every other block unchanged:

| variant | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| no input buffer, inverter pfet 9.5 um, driver pfets 4 times the nfet, no junction areas on the new devices | 17.0 | 15.4 | 15.6 | 16.8 | 17.1 |
| the same with junction areas | | 10.5 | 2 windows not at rest | | |
| as committed (input buffer, pfets 4.25 times the nfet, inverter pfet 12 um) | 15.5 | 15.8 | 3 windows not at rest | 16.2 | 16.7 |
| the transmission gate pfet at 3.75 um | | 14.8 | 14.5 | | |
| the transmission gate pfet at 4.5 um | | 2 windows not at rest | 15.1 | | |

The committed chain gives 498 to 986 mV of swing and RF in every window at all five corners. At
ss_hot the first three windows (bpsk low) end 3.0 to 3.5 mV from rest 1.7 ns after pa_en's fall,
against a threshold of 1 % of the peak (about 2.5 mV). Their common-mode step at the restore is
125 to 150 mV and decays with about 0.36 ns through 50 ohm and the restore devices. The five
windows that do come to rest read 16.4 to 20.9 dB. This is the fourth round recorded against
band_rejection at ss_hot. What remains is the drive duty against the PA core's balance, which
differs by about 11 points between ss_cold and ss_hot, so no fixed sizing of the driver centres
both (see the note on the PA node duty).
