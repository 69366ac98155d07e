# Splitter sleep current at ff_hot (open)

## What we saw
The splitter bench reads 4.96 uA of splitter supply current at ff_hot with gate low and the input
stopped, against a share of 0.7 uA. tt reads 0.08 uA.

## Cause
The output rests low, so the pfets of every stage whose output rests low are off in sleep: the last
stage (108 um), the second taper stage (15 um), the mux NAND (12 um) and the inverter of the
inverting path (2.6 um, because the DCO stops high). Standard-vt pfets at L 0.15 leak 35 to 47 nA/um
at ff_hot.

## Device data
Operating-point runs of single pfets at ff_hot (1.89 V, 85 C, gate at VDD, drain at ground) and of
the on current at ss_cold (1.71 V, -40 C, gate at ground) gave these figures per um of width.

| pfet_01v8 | W (um) | off at ff_hot (nA/um) | on at ss_cold (uA/um) |
|---|---|---|---|
| L 0.15 | 1 to 18 | 26 to 47 | 124 to 133 |
| L 0.16 | 18 | 5.2 | 120 |
| L 0.17 | 4 / 18 | 1.1 / 0.84 | 108 / 110 |
| L 0.18 | 1 / 3 / 18 | 1.3 / 0.36 / 0.12 | 96 / 98 / 103 |
| hvt, L 0.15 | 1 | 0.06 | 83 |

Note that the leakage of the longer devices falls with width, so a wide pfet at L 0.17 or 0.18
costs 17 to 22 % of its drive and cuts its leakage by 40 to 300 times.

## Tried
- hvt pfets in the two stages whose outputs rest low brought the current to 0.64 uA, but their weak
  pull-up moved the PA input to 30 % duty at ff_hot and stopped it at ss_cold and ss_hot.
- Pfets at L 0.17 or 0.18 in every stage that rests low (mux NAND, second taper stage, last stage),
  widened by 1.0 to 1.3 times. tt stayed close to the first design (PA input 50 and 55 %, skew 6 ps),
  but at ss_cold the two paths' PA inputs came out at 47 and 58 % with 15 ps of skew, and at ss_hot
  the PA input stopped reaching full swing. Because all these stages have the same parity, their
  weaker pull-ups add their duty errors instead of cancelling them in pairs.
- Pfets at L 0.18 in every stage of the chain, for equal imbalance in every stage, gave 55 to 64 %
  at the PA input at ss_cold and tt and 29 ps of skew.

- Pfets at l 0.18 in the three stages that rest low, inside a chain rebalanced for them (see the
  third round in the note on the ss corners). The sleep current came to 0.38 uA at ff_hot and the
  matched duty held at every corner, but the chain failed under mismatch at ss_hot.

None of these was kept. The netlist still has the first design, and the fix waits on the chain's
duty sensitivity at ss (see the note on the ss corners).

## Next
The chain must first tolerate a 20 % change of pull-up strength in one stage without losing the
duty cycle, which it does not today. With that margin, L 0.18 pfets in the stages that rest low give
about 0.05 uA for the last stage and under 0.1 uA in all.
