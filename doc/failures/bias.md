# Bias DAC: failures met in the first cut

Each entry was seen on the schematic with the bias and pwgen alone or in their scratch benches.

## Binary weights drawn as widths did not scale
At one gate voltage in moderate inversion a 1 um device carried about 30% less current per um
than a 32 um one, so the code steps were uneven. Every weight is now built from equal repeated
unit devices.

## Reference too slow at wake
The resistor current needed about 5 ns to charge the roughly 300 fF of mirror gates on the
reference node, against the 4 ns budget. MIM kick capacitors driven by en now charge the
reference, vbp and vbn at wake.

## Short mirrors widened the corner spread
Mirror units at L 0.15 copied current according to their drain voltage, which added a factor of
about 1.45 between ff and ss to the window width. The bias path is now L 0.5 throughout.

## Leakage at ff_hot
Plain pfets leaked about 44 nA/um at ff_hot, 0.3 uA in the bias. Its pfets are now hvt, and a
20 um hvt switch sits in series with the lvt vbn mirror (a 2 um switch cut the high-code range
by 8%).
