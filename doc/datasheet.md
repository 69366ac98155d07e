# frotx-uwb datasheet

frotx-uwb is an all-digital, non-coherent impulse-radio UWB transmitter for channel 2 of
IEEE 802.15.4a (3494.4 MHz, 499.2 MHz wide) on SKY130 at 1.8 V, designed at transistor level. A
sensor microcontroller starts a burst, and the transmitter wakes, sends BPSK pulses of 2 ns and
goes back to sleep. Two digital PAs drive the antenna through a matched pair of 2 pF MIM
capacitors. Between pulses one PA node is held at VDD and the other at ground, so the common-mode
charge that each path pushes into the antenna at a pulse edge is cancelled by the other path while
the RF adds in phase. The 960-1610 MHz band is kept down in this way, with no balun, inductor or
off-chip filter.

## Pins

The transmitter (frotx_tx) has its pins in the order below.

| pin | direction | width | function |
|---|---|---|---|
| vdd | supply | 1 | 1.71 to 1.89 V |
| vss | supply | 1 | ground |
| rfout | output | 1 | RF output to the pad and antenna |
| bias_en | input | 1 | wakes the bias and the pulse-width generator |
| dco_en | input | 1 | starts the ring oscillator, which stops in a fixed state when low |
| pulse_tgl | input | 1 | each edge, rising or falling, fires one 2 ns window |
| bpsk | input | 1 | phase of the next window, held stable while a window is open |
| drv[6:0] | input | 7 | DCO drive units, thermometer code |
| cap[5:0] | input | 6 | DCO capacitor bank, binary, a higher code gives a lower frequency |
| code[5:0] | input | 6 | bias current, binary, a higher code gives a shorter window |
| unit[7:0] | input | 8 | PA units of weights 1, 1, 2, 2, 4, 4, 8 and 8 |

The burst sequencer (frotx_seq) drives bias_en, dco_en, pulse_tgl and bpsk of the transmitter.

| pin | direction | width | function |
|---|---|---|---|
| clk | input | 1 | 124.8 MHz sequencer clock |
| rst_n | input | 1 | reset, active low and asynchronous, clears every output |
| start_tx | input | 1 | starts a burst, synchronous to clk, ignored while busy |
| n_pulses[4:0] | input | 5 | pulses in the burst, 1 to 31, and 0 starts nothing |
| bias_en | output | 1 | to the transmitter's bias_en |
| dco_en | output | 1 | to the transmitter's dco_en |
| pulse_tgl | output | 1 | to the transmitter's pulse_tgl |
| bpsk | output | 1 | to the transmitter's bpsk, from PRBS7 (x^7 + x^6 + 1) with the reset seed 7'h55 |
| busy | output | 1 | high from the start of a burst until sleep |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.71 | 1.80 | 1.89 | V |
| temperature | -40 | 27 | 85 | C |
| sequencer clock | | 124.8 | | MHz |
| antenna load | | 50 ohm with 0.5 pF of pad and ESD capacitance | | |

The clock must be stopped by the user while busy is low and restarted before start_tx is
asserted, because the sequencer's clock tree would otherwise draw several microamps in sleep. The
DCO and bias codes are trimmed by the microcontroller at its own temperature and supply, to the DCO
code nearest 3494.4 MHz and then to the bias code that gives a 2.00 ns window.

## Sequencer timing

Edges are rising edges of clk, counted from the edge at which start_tx is sampled high while the
sequencer is idle, for a burst of N pulses. One period is 8.013 ns.

| clk edge | action |
|---|---|
| 0 | bias_en and busy rise |
| 1 | dco_en rises |
| falling edge after 1 | bpsk takes the first PRBS bit |
| 2 to N+1 | pulse_tgl toggles, once for each pulse k |
| falling edge after k+1 | bpsk takes bit k+1, 1.7 ns after window k has closed and 4 ns before window k+1 opens |
| N+2 | dco_en, bias_en and busy fall |

bpsk is registered on the falling edge because a change at the trigger edge would land inside the
open window. The first four bits of the reset seed are 1, 0, 1 and 0, so a four-pulse burst holds
both polarities.

## Bias

The bias is not self-biased. Its reference current is set by a res_high_po resistor from the
switched supply into a diode-connected nfet, and it is mirrored forward into vbn and vbp with no
loop back to the reference. No block has a feedback amplifier. The netlists of the bias, pulse-width
generator, DCO, splitter and PA core hold no differential pair and no operational amplifier. The
only loops in them are digital: the DCO ring, the run latch of the pulse-width generator and the
cross-coupled inverter pairs on its outputs.

## DCO tuning

![DCO frequency against code at tt](dco_tuning.png)

The DCO runs from 2.217 GHz (drv 0, cap 63) to 5.271 GHz (drv 7, cap 0) at tt, and drive counts 2
and 3 cover 3.40-3.60 GHz with 36 codes and a largest step of 12.3 MHz. The curves come from
`signoff sim benches/extra.toml dco_sweep --corner tt` on commit 0a263c5, with the DCO and
splitter schematics, their wire loads and 300 fF for the PA input, and were plotted by
`scripts/plot_dco.py`. ss_cold and ff_cold, the slow and fast ends of the tuning range, have not
been run yet, because the full sweep takes about 29 minutes of one core a corner (`make
dco-curves` runs the three corners).

## Pulse at the antenna

![One window at the antenna at tt and its spectrum](pulse_tt.png)

The plot shows the worst of the pulse bench's eight windows at tt, window 1 at 16.5 dB of band
rejection, with the in-band peak at 0 dB. It comes from `make pulse-curve` (`signoff sim
signoff/frotx.toml pulse --corner tt`) on commit 0a263c5, with every block as its schematic with the
floorplan's wire loads except the PA core, which is extracted from its layout. The codes were
trimmed in that run to drv 3, cap 41 and bias 26.

## Results

The table follows from the CI run.
