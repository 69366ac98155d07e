# Shaped pulse: built, not landed

We built the shaped envelope of the architecture and ran it in the whole transmitter with the PA core
extracted. It lifts the band rejection well clear of the rectangular ceiling, but it pushed the
burst's energy over the 100 pJ limit at tt and left the windows of one bpsk polarity unrested at one
of the slow corners with every splitter we tried. The landed tree keeps the rectangular circuits.
The circuits below are not in it.

## What was built
- The pwgen gives four enable pairs. The run latch's output starts a turn-on chain (9 to 12 plain
  stages) with three taps of two stages, and an end chain with three more taps, about 155 ps a tap
  at tt, 210 ps at ss and 120 ps at ff. Group k opens k taps after group 0 and closes k taps before
  it. A shape pin puts all four groups on one timing for the rectangular mode.
- The PA core takes the groups as unit7, unit6, unit5 with unit4, and unit3 to unit0 (8, 8, 8 and 6
  weights). Its block runs give a swing nearly proportional to the enabled weight (161, 381 and
  722 mV at 6, 15 and 30 weights at tt), so equal weights step the amplitude about evenly.
- The core was redrawn with four enable trunk pairs of equal length. It stayed DRC clean and LVS
  matched, cap_match read 0.003 %, and a second pass cut the input net's wiring from 126 to 91 fF.
- The pulse width is the mean of the four group windows weighted by their unit counts, and the
  trim search measures it that way. The trimmed codes lay between 15 and 45 over the corners.

## Results
Pulse bench runs (`signoff sim signoff/frotx.toml pulse --corner C`) of the shaped design, worst of
eight windows, with three of the splitters tried. "Unrested" means that the windows of one bpsk
polarity did not come to rest within 1.7 ns, so the row had no figure.

| splitter | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| round 4 (landed) | 20.1 dB | 21.2 dB | unrested | | 21.2 dB |
| round 6 | 23.7 dB | unrested | 18.7 dB | 20.8 dB | 25.7 dB |
| round 6b, 9-stage turn-on | | unrested | unrested | 20.4 dB | |

The rectangular design reads 15.5 dB at tt (the clean-clone CI run of 5579199). At tt the eight
shaped windows spread over about 1 dB within a polarity, against 11 dB for the rectangular window,
so the trigger phase no longer sets the worst window. What remains is the common mode of one
polarity.

## Why it did not land
Energy per pulse of the burst at tt (`signoff sim signoff/frotx.toml burst --corner tt`):

| design | energy (pJ) |
|---|---|
| rectangular, round 4 (landed) | 94.4 |
| shaped, round 4 | 110.8 |
| shaped, round 6 | 122.3 |
| shaped, round 6b, 12-stage turn-on | 102.2 |

A run of the idle bench with each block on its own supply at tt, default codes, put the shaped
design with round 6 at 1.2 pJ for the bias, 9.5 for the pwgen, 18.2 for the DCO, 72.4 for the
splitter and 21.2 for the PA core, against 43.4 pJ for the splitter of the rectangular design. The
splitter toggles the PA input for the whole released interval, which the shaped window lengthens
(about 3.4 ns at tt against 2.9), and the longer turn-on chain that the splitter's gate-to-output
delay needs lengthens it more. Round 6's driver (eight stages at a fan-out of 1.5) costs about
twice the PA input's own charge per cycle.

The unrested windows come from the common mode. In the ss_hot run with round 6b the mean of
(na+nb)/2 reached about 28 % of VDD at the end of a bpsk-high window and 76 % at the end of a
bpsk-low one, so each restore moved the pair by unequal amounts, and the antenna took more than
1.7 ns to settle. The duty at the PA input follows the DCO's duty through the split (D in one
polarity, 1-D in the other), and neither round 6 nor round 6b restores it ahead of the split.

## Failures met on the way
- In the pwgen, a shared third gate input for the rectangular mode closed group 3 about 200 ps
  early. Each group now selects its own start and end edges through the same gates in both modes.
- Taking the rectangular edges from the latest start and the earliest end trimmed to code 8 at
  ff_cold. Edges from the middle taps centred the codes.
- A group-3 taper scaled to its six slices ran 16 ps ahead of its tap at ss_cold, so all four
  tapers are alike.
- With the four-group core as load, the transient operating point at ff_cold and ss_cold failed
  gmin and source stepping in some analyses and once failed outright ("Transient op failed"). An
  `op` of the same deck converged by dynamic gmin stepping in about 70 s. The cause is not found.
- The splitter's duty-restoring loop (round 5) oscillated with a high-gain amplifier, ran out of
  range at ss_hot and had not settled by the first window at ss_cold
  (`doc/failures/splitter_duty_restorer.md`). Round 6's matched paths met 10 ps of skew at four
  corners but not at ss_hot (33 ps), and round 6b cut its energy by about a third
  (`doc/failures/splitter_matched_paths.md`).

## Next
- A duty restorer ahead of the split that settles within the wake at both slow corners, or a PA-B
  fed the complementary duty, so that the pair's mean no longer follows the DCO's duty.
- A cheaper drive of the PA input: gate it nearer the output, and split the PA input by group so
  that each group's gates toggle only while the group is on.
- The operating point with the four-group core.
