# Drive duty at ss_hot under mismatch, and a fast die at 1.71 V (open)

## What we see
Two runs hold this fault, and both miss on the present circuit. They stand outside the sign-off
run, as `make mismatch-ss-hot` and `make burst-low-supply`, because with them CI on an 8-core
machine would run past its 120 minutes (`doc/failures/bench_cpu.md`).

- Band rejection under 8 mismatch seeds at ss_hot, each sample trimmed on its own die. It fails.
  The matched die leaves three bpsk-low windows 3.0 to 3.5 mV from rest, and
  samples 1, 4, 7 and 8 leave 4 to 8 of their 8 windows off rest. Samples 2, 3, 5 and 6 come to
  rest and read 17.4, 18.1, 17.6 and 15.7 dB (`signoff sim signoff/frotx.toml mismatch --corner
  ss_hot --samples 8`).
- The four windows of a burst at ff, 85 C and 1.71 V.
  They read 16.7, 18.8, 14.9 and 21.7 dB (`signoff sim signoff/frotx.toml burst --corner ff_hot
  --at vdd=1.71`), so the worst misses 15 dB.

The pulse bench at the same crossing reads 15.6 dB (row band_rejection_ff_low_supply, met). With
its first trigger moved by 1/16, 1/8 and 3/16 of a period it read 16.5, 17.9 and 18.2 dB, and
with bpsk alternating between windows as the sequencer drives it 15.7 dB. Its bpsk-high window at
the burst's phase (0.78 of a period after pa_en) reads 16.6 dB, as the burst's first window does.
What else sets the burst's third window apart was not found, so the burst bench now prints the
band rejection of its own windows.

## Cause
- A duty D at rfb reaches the driver as D through the transmission gate and 1-D through the
  inverter, and the DCO's and the input buffer's duty move with corner and mismatch.
- At ss_hot the eight-stage driver has a duty gain of 2.4 to 6.6 around an input of 54 % (scratch
  deck, driver alone into the PA core, 42.9, 49.2 and 55.5 % at mux gave 0, 41.5 and 56.6 % at the
  PA input). A few points of difference at mux become 15 or more at the PA input, and the pair
  mean leaves 50 % in one polarity.
- At ff the driver's gain is near 1. The splitter bench at ff_hot still reads a pair mean of 36 % in
  the bpsk-high window, where the PA core's own pull-up against pull-down counts as much as the
  drive (see the note on the PA node duty).

## Attempts
None of the three is in the tree. All three change the splitter netlist alone. Figures are bpsk
high / low, from `signoff sim signoff/frotx.toml BENCH --corner C --samples 0`.

1. **Duty restorer ahead of the split.** Trim legs on the first buffer inverter, set by a
   five-transistor amplifier that compares RC means of rfb and of the inverting path's output, so
   both signals entering the split lock to the same duty. At ss_hot the splitter bench read
   pa_cm 49.4 / 49.0 % with mux at 52.8 / 52.9 %, and energy at tt rose to 97.2 pJ. The pulse bench
   at ss_hot left its first window off rest, because the loop needs about 7 ns from its rest level,
   and at ff_hot and 1.71 V it fell to 14.55 dB, because both polarities now drive near 53 % where
   the PA core wants less. At ss_cold equal mux duty still gave 46.2 / 51.2 % at the PA input.
2. **Driver of lower gain.** Eight stages at a fan-out of 1.5 with every pfet three times its nfet
   at l 0.17, so the rise-fall error of each stage cancels against the next. The scratch deck gave a
   gain of about 1.5 at ss_hot with no more charge per period (2.10 against 2.08 pC). No sizing
   tried reached a gain near 1, since the stages that rest high still shrink their short phase. In
   the pulse bench at ss_hot one bpsk polarity did not come to rest, and a skewed input buffer
   moved the loss to the other polarity. At ff_hot and 1.71 V it read 16.7 dB, and the burst at tt
   93.2 pJ.
3. **Complementary rails with cross-coupled keepers.** A second mux took the other path, and a copy
   of driver stages 1 to 3 ran beside the true rail with small keepers between them. The keepers
   moved the neutral point from about 56 to 52 % but left the gain at about 2.5, because they are
   positive feedback, and at a quarter of the stage width they latched. The copy could not run
   further within the energy limit. The pulse bench at ss_hot lost the PA input in every window, and
   ff_hot at 1.71 V read 13.65 dB.

## Next
The restorer settles the duty entering the split and the lower-gain driver keeps its error small,
so the two belong together, with a faster start for the restorer. The pair mean at ff still needs
a pull-up that tracks the PA core's pull-down, which no splitter change gives.

We also ran the restorer of attempt 1 with the driver of attempt 2 in one netlist. At ff, 85 C and
1.71 V the pulse bench read 16.2 dB and the burst 18.4 dB, worst of four, but at ss_hot no pulse-bench
window came to rest and the swing fell to 347 mV. The pair mean read 12 to 15 % with bpsk low and
34 to 36 % with bpsk high, so the restorer's lock point, set for the present driver, leaves the new
driver far from the duty that the PA core needs. Both loops must be set together before this can
land.
