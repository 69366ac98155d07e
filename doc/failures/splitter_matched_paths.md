# Splitter with matched paths (rounds 6 and 6b, not kept)

These rounds were tried with the shaped pwgen and are not in the landed tree, which keeps round 4
(`doc/failures/shaped_pulse.md`).

## Design
The input buffer (two inverters, node rfb) is kept. From rfb an inverter and an always-on
transmission gate give the complementary pair `inverted` and `through`, and two small cross-coupled
inverters between them pull their crossings together. Each of the pair drives one of two identical
NAND2 gates whose other input is its select (sela is bpsk and gate, selb is bpskb and gate). A third
NAND2, split into two stacks with their inputs swapped, joins them into mux. Both polarities
therefore pass through the same gates with the same loads, and the only difference left is inside
the complementary pair. With gate low both selects are low, both path NANDs sit high and mux is
held low, so no hold device is needed.

The driver is rebuilt as eight stages at a fan-out of 1.5 (nfets 2.35 to 40 um). Odd stages rest
high and have l 0.15 pfets 3.5 times the nfet. Even stages rest low and have l 0.17 pfets 4.25
times the nfet, against sleep leakage.

## Results
These figures come from the splitter bench with the PA core's schematic as its load, one matched run
a corner (`signoff sim signoff/frotx.toml splitter --corner C --schematic --samples 0`, runs in
`/tmp/splitter6/final`).

| corner | skew rise / fall (ps) | drive duty bpsk high / low (%) | pa_cm high / low (%) | gate latency (ps) | window charge (pC) | energy (pJ) | idle (uA) |
|---|---|---|---|---|---|---|---|
| tt | 1.8 / 6.3 | 48.2 / 46.6 | 46.8 / 51.7 | 564-711 | 24.5 | 51.2 | 0.03 |
| ss_cold | 4.1 / 7.0 | 44.1 / 44.1 | 46.2 / 48.6 | 583-712 | 22.8 | 40.6 | 0.02 |
| ss_hot | -14.8 / 33.0 | 56.0 / 39.2 | 43.9 / 63.0 | 637-786 | 21.9 | 42.3 | 0.04 |
| ff_cold | 7.5 / 0.2 | 45.7 / 48.2 | 47.3 / 39.7 | 364-476 | 26.3 | 57.6 | 0.02 |
| ff_hot | 3.5 / 5.1 | 50.8 / 50.3 | 47.6 / 45.6 | 403-516 | 28.4 | 62.3 | 0.59 |

With 8 seeds (`--samples 8`, runs in `/tmp/splitter6/final_seeds`):
- at tt the skew reads 3.3-10.0 ps (rise -2.0 to 5.4, fall 1.9 to 10.0), the drive duty 46.7-49.8 %
  (bpsk high) and 44.8-48.3 % (bpsk low), pa_cm 45.0-48.6 % and 48.9-53.7 %, energy 48.4-52.6 pJ;
- at ss_hot the PA input swings in both polarities on every seed, but the skew reads 19-46 ps
  (rise -26 to -6, fall 19 to 46) and the drive duty 52-61 % against 34-44 %.

Round 4 in the same bench (`/tmp/splitter6/r4_*`) read 38.8 ps at tt, 54.7 ps at ss_cold, 19.4 ps at
ff_cold and 29.5 ps at ff_hot, and at ss_hot the drive stopped in the bpsk-low window. Its idle
current at ff_hot was 1.02 uA and its energy 40.8 pJ at tt.

## Failures met
- The round-4 driver has a duty gain near 3 at ss_hot. The driver alone, fed from a pair of
  inverters and loaded with 460 fF, turned 46.0 % into 30.9 % and 54.4 % into 55.2 %. In the first
  cut of this round mux sat at 47.3 % and 42.6 % at ss_hot, and the second of these stopped the PA
  input. Each stage shortens its shorter phase a little more than the last, and the errors add
  instead of cancelling in pairs. At a fan-out of 1.5, with l 0.15 pfets where a stage rests high,
  the gain at ss falls to about 1.5 and stays near 1 at tt and ff. Ten stages at 1.45 gave no
  lower gain at ss_hot and cost more energy.
- Operating points at ff_hot with the input high and low show that the round-4 idle current came mostly from the driver's even stages (250 um of l 0.17 pfet resting
  off, about 0.55 uA) and from the 12 um inverter pfet at l 0.15 (about 0.45 uA). In the new chain
  the only device at l 0.15 that rests off is small, and the idle current at ff_hot is 0.59 uA.
- The skew left at ss_hot is not a delay mismatch between the paths. The input buffer loses duty
  there: the bench's input reads 48.3 % and rfb 44.4 %, and a duty D at rfb reaches mux as D in one
  polarity and 1-D in the other (R23). The rise and fall skews have opposite signs, which is the
  mark of a duty error. A 15 um pfet in the second buffer stage (13.5 um kept) moved rfb at ss_hot
  to 45.9 % and the skew to 25 ps, but raised it to 10.8 ps at ss_cold and 10.2 ps at ff_cold,
  because the buffer's duty error differs by about 3 points between corners.

## Still open
- ss_hot misses both targets (skew 33 ps matched, 19-46 ps over seeds). A fixed buffer sizing cannot
  centre rfb at every corner. The duty of rfb must be restored before the split, or the pair must be
  built so that both polarities take their edges from the same input edge.
- At tt one seed of eight reads 10.0 ps, on the limit. The matched rise skew of 5-7 ps at ff_cold
  and the rise-fall difference at tt show a delay offset of a few ps between the inverter and the
  transmission gate that is not yet centred.
- The energy rose from 40.8 to 51.2 pJ at tt. The window charge went from 19.7 to 24.5 pC, which
  we put down to the larger driver, and the power while the gate is low from 820 to 1050 uW,
  because the pair, its cross-coupled inverters and the path NAND inputs toggle with the DCO. The burst's 94 pJ a
  pulse leaves no room for this, so the driver must come down (a last stage at a higher fan-out, or
  a gated input to the pair) before the change is landed.
- pa_cm at ff_cold reads 39.7 % with the drive at 48.2 %. That offset is the PA core's own pull-up
  against its pull-down, as in round 5.

# Round 6b: gated front end and a shorter driver

## Design
The paths, the pair and the mux are those of round 6. Three changes cut the energy:
- The second stage of the input buffer is a NAND of inb and gate (inb at the top of the stack, 3 um,
  gate below it, 6 um, pfet 10.5 um at l 0.17). With gate low rfb rests high, so the pair, its
  keepers, the path NANDs and mux are still, and mux rests low as before. The first stage is the
  round-6 inverter, so the DCO sees the same load with gate high and low.
- The driver has six stages at a fan-out of about 1.7 (nfets 2.35 to 34.4 um) in place of eight at
  1.5. The same rule for pfet lengths holds: odd stages rest high and use l 0.15, even stages rest
  low and use l 0.17.
- Stage 3 of the driver is a NAND with gate_d, a copy of gate through two small inverters, and
  rests high as the inverter did. It stops the last three stages a few stages after gate falls.

The pfet of the gated driver stage sets the drive duty, so it was sized for pa_cm at tt. Its pull
down (11.6 um at the top, 14 um below) was left near the strength of the inverter it replaced.

For round 6b the splitter bench opened each window as the shaped pwgen does at tt: gate rises 0.7 ns before
pa_en, pa_en is high for 2.4 ns, and gate falls 0.1 ns after it. The windows are 8 ns apart, so the
drive comes to rest between them and the power with gate low can be read. Because rfb is still
outside the windows, the post script reads its duty and settling inside each window only
(rfb_duty_pct, rfb_settle_ns, replacing restored_duty_pct and restore_settle_ns), and it adds the
duty of mux in each polarity.

## Results
Every figure below comes from the splitter bench with the PA core's schematic as its load, one
matched run a corner (`signoff sim signoff/frotx.toml splitter --corner C --schematic --samples 0
--out /tmp/splitter6b/RUN_C`). Round 6 was run again in the new bench (runs `r6`), since the longer
gate interval changes its charge, latency and pa_cm. Skew is rise / fall, and duty and pa_cm are bpsk
high / low.

| corner | run | skew (ps) | drive duty (%) | pa_cm (%) | gate latency (ps) | window charge (pC) | energy (pJ) | running (uW) | idle (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | round 6 | 1.8 / 6.3 | 48.2 / 46.7 | 45.5 / 47.6 | 469-564 | 31.4 | 62.0 | 1040 | 0.03 |
| tt | step 1 | 4.6 / 2.4 | 47.1 / 47.9 | 47.0 / 45.8 | 553-700 | 31.0 | 52.8 | 233 | 0.08 |
| tt | steps 1-3 | 4.7 / 2.2 | 47.4 / 48.3 | 46.8 / 45.2 | 508-654 | 24.3 | 41.8 | 233 | 0.16 |
| ss_cold | round 6 | 4.1 / 7.0 | 45.7 / 44.7 | 43.1 / 42.9 | 583-718 | 27.9 | 52.3 | 866 | 0.02 |
| ss_cold | step 1 | 3.9 / 7.7 | 45.6 / 44.2 | 43.5 / 43.4 | 695-831 | 27.5 | 48.2 | 198 | 0.02 |
| ss_cold | steps 1-3 | 3.8 / 8.2 | 44.5 / 43.0 | 43.6 / 46.9 | 640-776 | 19.8 | 35.0 | 198 | 0.02 |
| ss_hot | round 6 | -14.8 / 33.0 | 56.5 / 39.8 | 41.1 / 60.2 | 637-792 | 29.7 | 54.7 | 908 | 0.04 |
| ss_hot | step 1 | -4.6 / 18.7 | 52.4 / 44.4 | 46.4 / 54.8 | 632-771 | 29.2 | 50.9 | 210 | 0.06 |
| ss_hot | steps 1-3 | -5.6 / 21.4 | 51.9 / 42.6 | 46.7 / 56.7 | 578-712 | 22.5 | 36.8 | 210 | 0.06 |
| ff_cold | round 6 | 7.5 / 0.2 | 45.7 / 48.2 | 44.7 / 41.0 | 364-476 | 32.4 | 67.9 | 1131 | 0.02 |
| ff_cold | step 1 | 7.5 / -0.5 | 45.6 / 48.4 | 44.9 / 40.8 | 364-461 | 32.1 | 62.0 | 251 | 0.07 |
| ff_cold | steps 1-3 | 7.6 / -0.6 | 46.9 / 49.7 | 43.1 / 39.0 | 331-423 | 25.3 | 49.3 | 255 | 0.18 |
| ff_hot | round 6 | 3.6 / 5.1 | 50.8 / 50.3 | 45.6 / 45.5 | 404-516 | 35.0 | 73.3 | 1232 | 0.59 |
| ff_hot | step 1 | 6.2 / 1.2 | 49.8 / 51.6 | 47.0 / 43.7 | 402-503 | 34.6 | 66.9 | 272 | 0.65 |
| ff_hot | steps 1-3 | 6.3 / 1.1 | 50.5 / 52.3 | 46.2 / 42.7 | 365-463 | 27.3 | 53.1 | 272 | 0.73 |

Runs: `r6_C`, `s1e_C` (step 1) and `s3d_C` (steps 1 to 3, the netlist as it stands). Step 2 on its
own, with the gate at stage 5 of the eight-stage driver (`s2a_C`, four corners), took the window
charge at tt from 31.0 to 29.5 pC. It is kept only in the form of the gated stage 3 above.

With 8 seeds at tt (`--samples 8`, runs in `/tmp/splitter6b/s3d_seeds`) the skew reads 3.4-13.0 ps
(rise 1.3 to 12.9, fall -5.9 to 6.2), and 2 of 8 seeds exceed 10 ps. rfb reads 47.6-50.6 %, the
drive duty 44.9-49.0 % and 47.0-51.4 %, pa_cm 44.5-50.5 % and 40.6-47.1 %, and the energy 41.7-42.4
pJ. Round 6 read 3.3-10.0 ps over its seeds in the earlier bench timing.

With all three changes the bench's energy at tt falls from 62.0 to 41.8 pJ a pulse, and the window
charge by 23 % at tt, ff_cold and ff_hot, 24 % at ss_hot and 29 % at ss_cold. The PA input swings
rail to rail in every period of both windows at every corner (checked on rfb, mux, d3 and the
output at ss_hot). At ss_hot the skew improves from 33.0 to 21.4 ps and the latency from 637-792
to 578-712 ps.

## Failures met
- With the NAND's two nfets at 5.6 um each (`s1a`), rfb fell to 45.0 % at tt and 40.1 % at ss_hot,
  and the skew rose to 18 and 65 ps. The larger input loads inb, whose falling edge is the weaker
  one, so rfb rises late. With inb on a 3 um device and gate on the device below it, the duty of
  rfb follows the strength of that lower device and of the pfet: 3/6 um with a 13.5 um pfet read
  51.4 and 49.5 % at tt and ss_hot (`s1b`), 3/12 um read 49.9 and 47.0 % (`s1c`). A 10.5 um pfet
  with 3/6 um (`s1e`) puts rfb at 48.6 % at tt and 46.1 % at ss_hot, near the duty that gives the
  least skew in each (about 48.9 and 48.0 %). The gated stage also spreads rfb's duty over the
  corners less than the round-6 inverter did.
- Gating the front end cost most of what the driver gate was meant to save. mux stops about 150 ps
  after gate falls at tt, so the eight-stage driver ran on only about 260 ps more, and the stage-5
  NAND removed 1.5 pC of 31 (`s2a`).
- A stronger pull-down in the gated driver stage raises the drive duty, and a stronger pfet lowers
  it. With a 24 um pfet (`s3a`) the drive duty was 49.5 / 50.3 % at tt and pa_cm 43.7 / 42.2 %.
  Doubling the lower nfet to 28 um (`s3b`) raised the drive to 51.6 / 52.4 %. A 32 um pfet (`s3c`)
  put pa_cm at 49.3 / 47.6 % at tt but took 6.6 points of duty off the bpsk-low window at ss_hot
  and moved the latency there to 716-847 ps. The 28 um pfet is the compromise.

## Still open
- The skew under mismatch at tt misses the 10 ps limit on 2 of 8 seeds (13.0 ps at worst). rfb
  spreads over 3 points of duty between seeds, which the paths turn into opposite rise and fall
  skews. This round cannot land until that is brought back inside the limit.
- The power with gate low is 233 uW at tt, above the 150 uW aimed for. What still toggles is the
  first inverter and its output inb, which carries the NAND's 3 um nfet and 10.5 um pfet, about
  25 fF in all. Reaching 150 uW needs a lighter second stage and one more stage after it, which
  costs latency, or a gated first stage, which changes the DCO's load with gate.
- The window charge at tt falls by 23 %, short of 25 %.
- The start latency at tt (508-654 ps against 469-564) and at ss_cold (640-776 against 583-718) is
  longer than round 6's. rfb can leave its rest level only on a rising edge of inb, so the first
  edge waits up to a period after gate rises. In round 6 the RF was already at the path NANDs and
  the select alone set the start.
- The skew is slightly worse than round 6's at ss_cold (8.2 against 7.0 ps), ff_hot (6.3 against
  5.1 ps) and ff_cold (7.6 against 7.5 ps).
- The idle current at ff_hot is 0.73 uA, above its 0.7 uA share. It rose from 0.59 to 0.65 uA with
  the gated buffer and to 0.97 uA with the stage-5 gate, and the shorter driver brought it back to
  0.73 uA. Its source has not been found. The idle current at tt also rose, from 0.03 to 0.16 uA.
- The gate input carried about 10 um more gate width (the buffer NAND and the gate copy). In
  the bench the pc edge was 35 ps later with a 12 um lower device (`s1d`). The pwgen's drive of pc
  should be checked against it.
