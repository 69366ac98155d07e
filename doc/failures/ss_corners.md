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
