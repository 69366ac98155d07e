# Splitter duty restorer and matched paths (round 5, not kept)

## Design
This round was tried on the way to the shaped pulse and is not in the landed tree, which keeps
round 4. Round 5 restored the duty of the DCO output before the bpsk split. Its first inverter has
two extra legs, an nfet leg and a pfet leg, each in series with a trim device whose gate is vtrim. Two
RC sections (res_high_po and MOS capacitors) take the mean of rfb, and a small inverter at l 0.15
amplifies it and inverts it onto vtrim, which carries a 130 fF MOS capacitor as the loop's dominant
pole. The loop sets rfb to the duty whose mean meets that inverter's threshold (0.905 V at tt). With
the input at rest every loop node settles at a rail, so the restorer adds no idle current.

After rfb the two paths differ only in a static inverter against a transmission gate that is always
on. Each is followed by its own select switch into mux, and the eight-stage driver at a fan-out of
about 1.75 is unchanged.

For this round the bench started its DCO-like input 8 ns before the first release, as on wake, and
set that input to a 45 % duty so that the restorer had an error to remove. The skew is measured against
the input's rising edges only, as the offset of the inverting path's edges from a half-period flip of
the through path's edges. The old figure also paired edges with the input's falling edges, so it
would read the duty that the restorer removes as skew (14 ps for a 5 % input error). With a 50 %
input the two figures agree.

## Results
These figures come from the splitter bench, one matched run a corner (`signoff sim signoff/frotx.toml
splitter --corner C --schematic --samples 0`), with the PA core's schematic as the load.

| corner | restored duty (%) | settling (ns) | pa_cm bpsk high / low (%) | skew (ps) | gate delay (ps) | window charge (pC) | idle (uA) |
|---|---|---|---|---|---|---|---|
| tt | 48.9 | 5.8 | 47.8 / 48.3 | 21.4 | 603-738 | 19.9 | 0.04 |
| ss_cold | 48.0 | | drive stops with bpsk high | | | | 0.05 |
| ss_hot | 47.1 | | drive stops with bpsk low | | | | 0.09 |
| ff_cold | 47.5 | 4.6 | 40.7 / 38.7 | 10.4 | 393-504 | 20.8 | 0.01 |
| ff_hot | 49.7 | 2.3 | 46.9 / 45.0 | 14.5 | 437-545 | 24.4 | 0.87 |

Over 8 seeds at tt, pa_cm read 42.0-53.1 % with bpsk high and 44.8-53.1 % with bpsk low, the skew
13.9-33.0 ps and the restored duty 46.5-50.7 %.

## Failures met
- The first amplifier (l 0.5, a gain near 70) made the loop oscillate, with vtrim swinging 0.6-1.6 V
  over about 4 ns. A forced sweep of vtrim showed that the trimmed inverter already moves rfb by about
  70 % per volt, so the loop gain was far above what one RC pole allows. An inverter at l 0.15 (gain
  about 11) with 130 fF on vtrim settles in 2.3-5.8 ns at the three corners where it was measured.
- The same l 0.5 amplifier had its threshold at 0.76 V, and the loop settled rfb near 42 %. At l 0.15
  and a pfet three times the nfet the threshold is 0.905 V at tt.
- A single RC section of several ns slowed the loop. The same section also
  left the idle figure reading a charging current (3.7 uA) at the end of the record.
- Two transmission gates in series (through gate and select switch) lose high time on their slow
  rising edges, and the driver multiplies that loss by about 2 at tt. With 2/4.5 um gates the
  through path reached the driver at 45 % and the PA input at 39 %, against 46 % for the inverting
  path. lvt nfets in the gates made it worse (faster falls). A pfet of 9 um in the through gate and
  6 um in both select switches brought the two paths to 47.1 and 50.9 % at the PA input at tt. A
  smaller first driver stage (0.5/2.25 um) raised the driver's duty gain and was not kept.

## Still open
- At ss_cold and ss_hot mux swings only 0.24-1.46 V in one polarity and the driver stops. The two
  gates in series are too slow at ss for a 143 ps half period.
- At ss_hot vtrim reaches 1.64 V and the restorer runs out of range at 47 %. At ss_cold rfb is
  still moving from 55 to 48 % between 4 and 9 ns, past the first release at 8 ns.
- The skew (10.4-21.4 ps matched, up to 33 ps over seeds) misses 10 ps. The pfet-heavy through gate
  that balances the duty makes its rising edge lead the inverter's by about 20 ps at tt.
- The restored duty follows the amplifier's threshold, which moves by about 2 points under mismatch.
- At ff_cold the drive reaches the PA at 49.7-50.8 % in both polarities while pa_cm reads
  38.7-40.7 %. That offset is the PA's own pull-up against its pull-down, which the splitter cannot
  correct. A trim of a few pull-up-only and pull-down-only slices in the PA core, searched by the
  bench, would centre it.
- The idle current at ff_hot is 0.87 uA against the 0.7 uA share (1.01 uA before).
