# Whole-transmitter runs were over their CPU budget

## What we saw
The first wake bench (81 ns of the whole transmitter) took 3 min 23 s of CPU against a 1 min
budget, and the first burst run about 6 min against 4 min.

## Cause
About 670 BSIM4 devices, each a kit subcircuit, at a 10 ps maximum step over the whole record,
including 100 ns of idle. The PA core alone held 480 devices, because every unit weight and
every enable gate was a separate instance.

## Fix
- KLU instead of the default sparse solver (about two thirds of the CPU time on the wake bench).
- `.tran 100p STOP 0 20p`: the step grows in idle and shrinks on the RF edges by itself.
- The PA units and their enable gates are one instance per unit bit, with widths scaled by the
  weight, which cut the PA core to about 150 devices.
- The wake bench's second wake follows the sleep by one clock period instead of four.
