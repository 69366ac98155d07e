# Spectral lines of a long burst

The model's 1016-pulse burst, with bpsk from the sequencer's PRBS7 and windows 8.013 ns apart,
gives lines at multiples of 124.8 MHz in 960-1610 MHz (`make model-sweeps`, `doc/model_sweeps.md`).
In 0.1 MHz bins the highest line in that band lies 11.6 dB under the in-band peak at tt, 10.0 dB at
ff_cold and 16.0 dB at ff_hot, while the single pulse of the same model reads 17.6, 15.9 and
17.9 dB.

The cause is the common-mode step that each window leaves. bpsk turns the RF of a window but not its
common-mode step, so the steps repeat with the sequencer's period and add up as lines, while the
RF is spread by the PRBS. The band-rejection row judges a single 2 ns pulse, which this does not
change, but a receiver or a regulator's mask over a long burst would see the lines.

The fix is the same as for the single pulse, a smaller net step (PA duty at 50 %, equal release
of na and nb). A dither of the window timing would also spread the lines. Neither is built, and the
case is listed as `long_burst_lines` in `signoff/pending`.
