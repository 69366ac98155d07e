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
DCO and bias codes are trimmed by the microcontroller at its own temperature and supply. It keeps
the drive level whose frequency at cap code 32 is nearest 3494.4 MHz, then the cap code nearest
3494.4 MHz at that level, then the bias code that gives a 2.00 ns window. Band rejection differs
between codes a few MHz apart, so the figures here hold for this rule. A trim holds only at the
temperature and supply where it was made, and must be repeated before a burst once either has
moved. Codes kept from 27 C and 1.8 V leave the channel at -40 C at either end of the supply range.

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

![DCO frequency against code at tt, ss_cold and ff_cold](dco_tuning.png)

| corner | lowest code (GHz) | highest code (GHz) | codes in 3.40-3.60 GHz | largest step there (MHz) | code nearest 3494.4 MHz |
|---|---|---|---|---|---|
| tt | 2.217 | 5.271 | 36 | 12.3 | drv 3, cap 41 |
| ss_cold | 1.668 | 3.925 | 54 | 10.5 | drv 7, cap 48 |
| ff_cold | 2.866 | 6.868 | 27 | 12.8 | drv 1, cap 49 |

The curves come from the dco_sweep bench (`make dco-curves`, all 512 codes at each corner) on the DCO
and splitter netlists of commit 0a263c5, with their wire loads and 300 fF for the PA input, and were
plotted by `scripts/plot_dco.py`. ss_cold and ff_cold are the slow and fast ends of the tuning range.

## Pulse at the antenna

![One window at the antenna at tt and its spectrum](pulse_tt.png)

The plot shows the worst of the pulse bench's eight windows at tt, window 6 at 15.5 dB of band
rejection, with the in-band peak at 0 dB. It comes from `make pulse-curve` (`signoff sim
signoff/frotx.toml pulse --corner tt`) on commit 5579199, with every block as its schematic with the
floorplan's wire loads except the PA core, which is extracted from its layout. The codes were
trimmed in that run to drv 3, cap 41 and bias 26.

## Behavioural model

A Verilog-A model for OpenVAF (`model/`, compiled by `make model`) covers the DCO, both PAs and the
combining network. The DCO runs at f = (g0 + drv*gu) / (1 + cap*cu) and gives its first rising
edge 0.75 + n_start cycles after its enable. Each PA bank pulls its node up or down through a
conductance of weight/r_up or weight/r_down while pa_en is high, na is held at vdd through r_pc and
nb at ground through r_pd, and CA and CB are c*(1 + m/2) and c*(1 - m/2) into the pad capacitance
and 50 ohm. The windows come from the deck's sources, timed as the transistor pwgen times them.

The model bench fits these parameters at each corner from its own block runs: the DCO at the
trimmed code and its four neighbours, the PA core at DC (unit and hold resistances) and in AC (the
extracted CA, CB and node capacitances), and the PA core's swing at 30, 15 and 6 unit weights. It
then fires the pulse bench's eight windows on the transistors and on the model at the same codes and
compares their worst band rejection (row model_agreement, within 3 dB).

![Model: band rejection against capacitor mismatch](model_mismatch.png)

Over 0 to 10 % of mismatch, with CA larger than CB, the model's worst rejection moved by 0.4 dB or
less at every corner that came to rest (`make model-sweeps`, `doc/model_sweeps.md`), well inside the
1 dB share of the error budget. At tt the rejection rose with the mismatch, which there offsets part
of the step left by the PA units' unequal pull-up and pull-down. The other sign was not run.

![Model: spectrum of a 1016-pulse PRBS burst at tt](model_burst.png)

Over a long burst the common-mode steps, which bpsk does not turn, repeat every 8.013 ns and give
lines at multiples of 124.8 MHz. In 0.1 MHz bins the highest line in 960-1610 MHz lies 11.6 dB under
the in-band peak at tt, against 17.6 dB for a single pulse of the same model
(`doc/failures/long_burst_lines.md`).

## Results

Transistor and model figures come from the clean-clone CI run of commit a0581e2 (`signoff run
signoff/frotx.toml`), with every block as its schematic with the floorplan's wire loads and the PA
core extracted from its layout. The rows under mismatch at ss_hot and the burst on the fast die at
1.71 V are not in that run; they come from `signoff sim` of the mismatch and burst benches on
commit 11d8c4f, with the circuits of 5579199 (`make mismatch-ss-hot`, `make burst-low-supply`).
Rows that miss are listed with their reasons in `signoff/pending`.

| figure | source | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| bias settling (ns) | schematic | <= 8.01 | 3.88 | 3.44 | 5.69 | 2.38 | 4.45 |
| first full DCO cycle after dco_en (ns) | schematic | <= 4 | 1.03 | 1.34 | 1.34 | 0.80 | 0.86 |
| DCO range (GHz) | schematic | 3.40-3.60 covered | 2.22-5.25 | 1.67-3.92 | 1.71-3.87 | 2.87-6.83 | 2.71-6.50 |
| fine step in band (MHz) | schematic | <= 20 | 12.2 | 10.4 | 11.5 | 12.7 | 12.1 |
| swing, all units (mV) | extracted core | >= 400 | 763 | 570 | 498 | 986 | 897 |
| band rejection, worst of 8 (dB) | extracted core | >= 15 | 15.5 | 15.8 | not measured | 16.2 | 16.7 |
| band rejection (dB) | model | | 15.2 | not measured | 16.1 | 17.7 | 17.8 |
| model against transistors (dB) | model | <= 3 | 0.28 | not measured | not measured | 1.52 | 1.08 |
| pulses of a four-pulse burst | extracted core | 4 | 4 | 4 fire, 2 counted | 4 fire, 2 counted | 4 | 4 |
| energy per pulse, with wake (pJ) | extracted core | <= 100 | 94.4 | | | | |
| idle current 12 to 32 ns after a burst, blocks (uA) | extracted core | <= 5 | 0.17 | 0.12 | 0.23 | 0.13 | 2.40 |
| capacitor mismatch, 8 seeds (%) | extracted core | <= 5 | 0.054 | 0.053 | 0.053 | 0.054 | 0.054 |
| mismatch loss, 16 seeds (dB) | extracted core | <= 4 | 0.64 | | | | |
| band rejection under mismatch, 8 seeds (dB) | extracted core | loss <= 4 | | | fails, 4 of 8 samples not at rest | | |
| band rejection at 1.71 V, pulse bench and burst (dB) | extracted core | >= 15 | | | | | 15.6 (pulse bench) and 14.9 (burst, fails) |
| splitter skew, 8 seeds (ps) | extracted core | <= 10 | 45.9 | 76.7 | no figure | 21.9 | 33.0 |
| pair mean (na+nb)/2, worse polarity, 8 seeds (% of VDD) | extracted core | 47.5-52.5 | 32.8 | 39.9 | no figure | 30.4 | 35.0 |
| release skew, charge centroids, 8 seeds (ps) | extracted core | <= 10 | 239 | 272 | 367 | 165 | 85 |

The splitter drives the PA input rail to rail at every corner. At ss_hot three of the eight windows
end just outside 1 % of their peak 1.7 ns after pa_en's fall, so band rejection is not measured there,
and the five that come to rest read 16.4 to 20.9 dB. In a burst at ss all four windows fire,
each with RF in the channel and the right polarity, but the counter counts two. It refuses the
windows of one polarity, because they are not at rest within its 1.5 ns margin, although every
window carries 502 to 612 mVpp of RF (`signoff/pending`). The splitter's two paths differ by
20 to 75 ps in their falling edge, because the inverting path has one stage more, and the release
skew misses at every corner (`doc/failures/ss_corners.md`, `doc/failures/release_skew.md`). These
rows stand unmet after their recorded attempts.

The trim codes that the pulse bench found at each corner in that run, with its trimmed DCO
frequency:

| corner | drv | cap | bias code | DCO (MHz) |
|---|---|---|---|---|
| tt | 3 | 41 | 26 | 3494.9 |
| ss_cold | 6 | 20 | 44 | 3494.1 |
| ss_hot | 7 | 44 | 41 | 3496.7 |
| ff_cold | 1 | 50 | 15 | 3490.9 |
| ff_hot | 1 | 31 | 19 | 3491.2 |

Energy per pulse is measured for the whole transmitter only (94.4 pJ at tt, four pulses with the
wake), not by block. Idle current by block, 50 to 100 ns after a burst at ff_hot (`make idle-table`
on commit 5579199): PA core 0.97, DCO 0.21, splitter 1.01, pwgen 0.11 and bias 0.01 uA, 2.31 uA in
all. The sequencer adds its leakage with the clock stopped, 0.497 uA for the burst bench's own
mapping of the RTL and 0.688 uA as routed, both from OpenSTA at ff_100C_1v95.

The sequencer passes its self-checking testbench (0 failures in 20,000 cycles) and its reset test
(0 unknown outputs) in Icarus, and through the stock OpenROAD flow on sky130hd it routes with no
violation, with setup and hold slacks of 0.228 and 0.163 ns at the slow views and 1.444 and 0.272 ns
at the fast views under a 5 % derate (the seq_tb and flow benches of the CI run of a0581e2).
