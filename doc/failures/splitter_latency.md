# Gate latency of the splitter (open)

## What we saw
The PA units are enabled while the PA input is still at rest, which puts an uncancelled common-mode
step at the start of every window. The splitter bench now prints gate_latency_ps, the time from pc
rising through VDD/2 to the first rise of the PA input through 90 % of VDD from which every period
swings through both 10 % and 90 % of VDD.

| corner | bpsk 1 (ps) | bpsk 0 (ps) |
|---|---|---|
| tt | 516 | 664 |
| ss_cold | 790 | 933 |
| ss_hot | 1120 | 1274 |
| ff_cold | 456 | 602 |
| ff_hot | 487 | 636 |

These come from the splitter bench with the present netlist, one matched run a corner. The pc edge in
this bench comes from a kit buffer into the PA core's pre-charge input and takes 0.3 to 0.45 ns from 10
to 90 %, which is part of the figure.

## Cause
At ss_cold the selects take about 250 ps after pc crosses VDD/2 (an inverter and a NOR with series hvt
pfets, both at minimum size). The path NAND then waits for its input to go high, which is up to half a
DCO period (143 ps), and the mux and four taper stages add about 260 ps. In some windows at ss the first
pulse is a runt, because the taper's nodes start from rest and the slow stages shorten the first
phase, so full swing comes a period after the first edge (ss_cold with bpsk 0, ss_hot with bpsk 1).

The wait in the path NAND depends on the DCO phase at release, which is free-running against the
trigger. The figure above holds for the bench's phase only, and a phase that just misses the path's
input adds up to half a period.

## Tried
A select made of a NAND2 and an inverter with an L 0.18 pfet brought sela up 93 ps after pc at tt and
118 ps at ss_cold. It was not kept because it shifted the path balance at ss_cold (see the note on the
ss corners).

Path NANDs of three inputs, with pc reaching them through two inverters (an lvt nfet of 1.5 um in the
first, so that it switches early on pc's slow rise), brought the bpsk 1 figure at ss_cold from 790 to
540-760 ps and at ss_hot from 1120 to 830-880 ps. At ss_cold the same netlist read 540 ps in a
hand-built copy of the deck and 764 ps under signoff, while its skew and duty agreed within 0.1 ps and
0.1 %. The cause was not run down. A first pulse near 90 % of VDD that counts in one run and not in the
other would explain it, so the figure should be read with about one DCO period of doubt. The chain was not kept (see the third round in
the note on the ss corners).

## Next
Until the chain is reworked, the pwgen's t_on must cover the worst figure above plus half a DCO
period, which is about 1.42 ns at ss_hot.
