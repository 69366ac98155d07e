# frotx-uwb

frotx-uwb is an all-digital, non-coherent impulse-radio UWB transmitter IP for channel 2 of
IEEE 802.15.4a (3494.4 MHz, 499.2 MHz wide), on SKY130 at 1.8 V, designed at transistor level for
ngspice. A sensor microcontroller starts a burst; the transmitter wakes, sends BPSK pulses of 2 ns
and goes back to sleep. Two digital PAs drive the antenna through a matched pair of 2 pF MIM
capacitors. Between pulses one PA node is held at VDD and the other at ground, so the common-mode
charge that each path pushes into the antenna at a pulse edge is cancelled by the other path while
the RF adds in phase. This is how the 960-1610 MHz band is kept down with no balun, inductor or
off-chip filter. The technique follows "An Energy-Efficient All-Digital UWB Transmitter Employing
Dual Capacitively-Coupled Pulse-Shaping Drivers", sections II and III.B.

## Block diagram

```
 clk 124.8 MHz, rst_n, start_tx, n_pulses[4:0]
        |
  +-----------+ bias_en  +------------+ vbn, vbp +-------------+ pa_en, pa_enb, pc, pd
  | frotx_seq |--------->| frotx_bias |--------->| frotx_pwgen |---------------------------+
  +-----------+          +------------+          +-------------+                           |
    |  |  |  dco_en        code[5:0]                 ^ trig      | pc (gate)               v
    |  |  |  +-----------+  rf  +----------------+   |           v               +---------------+
    |  |  +->| frotx_dco |----->| frotx_splitter |---+---------- rf_drv -------->| frotx_pa_core |--> rfout
    |  |     +-----------+      +----------------+   |                           | PA-A -> na -||-+
    |  |     drv[6:0] cap[5:0]        ^ bpsk         |                           | PA-B -> nb -||-+
    |  +------------------------------+              |                           +---------------+
    +------------------- pulse_tgl ------------------+                              unit[7:0]
```

| block | file | function |
|---|---|---|
| frotx_bias | `netlist/frotx_bias.spice` | gated binary current DAC on a res_high_po reference; trims the pulse width |
| frotx_dco | `netlist/frotx_dco.spice` | 3-stage ring, 7 thermometer drive units per stage and a 6-bit MOS-capacitor bank on one stage node |
| frotx_pwgen | `netlist/frotx_pwgen.spice` | current-starved delay-line one-shot: release, pa_en window, restore |
| frotx_splitter | `netlist/frotx_splitter.spice` | BPSK phase splitter (inverter against transmission gate), gated by pc, tapered driver |
| frotx_pa_core | `netlist/frotx_pa_core.spice` | two PAs of 30 unit weights, pre-charge of na, pre-discharge of nb, 2 x 2 pF MIM |
| frotx_tx | `netlist/frotx_tx.spice` | top level with the floorplan's wire loads |
| frotx_seq | `rtl/frotx_seq.sv` | burst sequencer, co-simulated through d_cosim and kit buffers |
| frotx_antenna | `netlist/frotx_antenna.spice` | bench antenna: 50 ohm with 0.5 pF of pad |

## Results

Figures come from the schematic of every block with the floorplan's wire loads, except the PA
core, which is simulated as extracted from its layout (Magic, capacitance only). The figures of the
model and of the sequencer are in their own tables below. The figures in the table come from the
clean-clone CI run of commit a0581e2 (`.ci/run`, `signoff run signoff/frotx.toml`), one run a
corner and bench, the budget rows over their 8 seeds and the mismatch bench over its 16. Each
corner's DCO and bias codes were trimmed by the bench at that corner, inside the run that it
measures. Band rejection under mismatch at ss_hot and the burst at ff_hot with the supply at
1.71 V are not in that run (`make mismatch-ss-hot`, `make burst-low-supply`); their figures come
from `signoff sim` of the mismatch and burst benches on commit 11d8c4f, whose circuits are those of
5579199, before the bias and DCO unit groups became devices of multiplicity n. Rows that miss are
in `signoff/pending` with their reasons.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| bias settling after bias_en (ns) | <= 8.01 | 3.88 | 3.44 | 5.69 | 2.38 | 4.45 |
| first full-swing DCO cycle after dco_en (ns) | <= 4 | 1.03 | 1.34 | 1.34 | 0.80 | 0.86 |
| lowest DCO frequency (GHz) | <= 3.40 | 2.22 | 1.67 | 1.71 | 2.87 | 2.71 |
| highest DCO frequency (GHz) | >= 3.60 | 5.25 | 3.92 | 3.87 | 6.83 | 6.50 |
| fine step in 3.40-3.60 GHz (MHz) | <= 20 | 12.2 | 10.4 | 11.5 | 12.7 | 12.1 |
| swing into the antenna, all units on (mV) | >= 400 | 763 | 570 | 498 | 986 | 897 |
| band rejection, worst of 8 windows (dB) | >= 15 | 15.5 | 15.8 | not measured | 16.2 | 16.7 |
| windows that come to rest, of 8 | 8 | 8 | 8 | 5 | 8 | 8 |
| trimmed window, shortest and longest (ns) | 2.00 +/- 0.04 | 1.998-1.999 | 1.991-1.992 | 2.007-2.008 | 2.014-2.014 | 2.002-2.003 |
| pulses of a four-pulse burst | 4 | 4 | 4 fire, 2 counted | 4 fire, 2 counted | 4 | 4 |
| energy per pulse, burst with wake (pJ) | <= 100 | 94.4 | | | | |
| idle current 12 to 32 ns after a burst, with the sequencer (uA) | <= 5 | 0.17 | 0.12 | 0.55 | 0.13 | 2.90 |
| idle current, every drive unit selected (uA) | <= 5 | 0.01 | 0.00 | 0.03 | 0.01 | 2.27 |
| extra windows on wake, sleep and re-wake | 0 | 0 | 0 | 0 | 0 | 0 |
| the same with the line started opposite to trig | 0 | | 0 | | | 0 |
| pair mean (na+nb)/2, worse polarity, 8 seeds (% of VDD) | 47.5-52.5 | 32.8-39.9 | 39.9-48.5 | no figure | 30.4-34.3 | 35.0-39.7 |
| splitter skew, 8 seeds (ps) | <= 10 | 31.8-45.9 | 34.2-76.7 | no figure | 15.5-21.9 | 24.9-33.0 |
| release skew, charge centroids, 8 seeds (ps) | <= 10 | 119-239 | 108-272 | 222-367 | 82-165 | 23-85 |
| capacitor mismatch, extracted core, 8 seeds (%) | <= 5 | 0.003-0.054 | 0.003-0.053 | 0.003-0.053 | 0.003-0.054 | 0.003-0.054 |
| mismatch loss, 16 seeds at tt (dB) | <= 4 | -3.35 to 0.64 | | | | |
| band rejection under mismatch, 8 seeds at ss_hot (dB) | loss <= 4 | | | fails, 4 of 8 samples not at rest, the other 4 at 15.7-18.1 | | |
| band rejection at 1.71 V, pulse bench and burst (dB) | >= 15 | | | | | 15.6 (pulse bench) and 14.9 (burst, fails) |
| trimmed window of each mismatch sample (ns) | 2.00 +/- 0.04 | 1.986-2.025 | | | | |
| trim codes drv, cap, bias | | 3, 41, 26 | 6, 20, 44 | 7, 44, 41 | 1, 50, 15 | 1, 31, 19 |

At ss_hot three of the eight windows (bpsk low) end 3.0 to 3.5 mV from rest 1.7 ns after pa_en's
fall, against 1 % of the peak, so band rejection is not measured there. The five that come to rest
read 16.4 to 20.9 dB. In the burst at ss all four windows fire, each with RF in the channel and
the right polarity, but the counter counts two of them. Each window is judged against the PRBS bit
of its own trigger edge, and the counter refuses the windows of one polarity, which carry 553 to
612 mVpp of RF but are not at rest within its 1.5 ns margin (`signoff/pending`). At ss_hot the splitter bench's DCO-like input gives no
full-swing period at the PA input, so the splitter rows have no figure there. The splitter is the
fourth round of the drive path (`doc/failures/ss_corners.md`). The pair mean row (pa_cm) reads the
mean of (na+nb)/2 over the window's flat part in each bpsk polarity and reports the one farther from
50 %. The release skew is the difference between the charge centroids of the pre-charge current into
na and the pre-discharge current out of nb, read from the PA core's own supplies. Every mismatch sample's rejection
is held against its matched die, which reads 15.5 dB as the tt pulse run does.

The idle current by block, 50 to 100 ns after a burst (`make idle-table` on commit 5579199), against
the architecture's budget:

| block | ff_hot (uA) | tt (uA) | budget at ff_hot (uA) |
|---|---|---|---|
| PA core | 0.97 | 0.04 | 1.5 |
| DCO | 0.21 | 0.01 | 0.8 |
| splitter | 1.01 | 0.00 | 0.7 |
| pwgen | 0.11 | 0.00 | 0.4 |
| bias | 0.01 | 0.01 | 0.2 |
| total | 2.31 | 0.06 | 5.0 |

The splitter is over its share, mostly through its path inverter's pfet at l 0.15, which rests off
with vdd across it (`signoff/pending`, splitter_idle_budget).

The sequencer is not in this table because d_cosim has no supply. Its leakage with the clock stopped
comes from OpenSTA (0.497 uA at ff_hot for the burst bench's own mapping, 0.688 uA as routed) against
its 0.4 uA share, and the burst bench adds it to idle_ua.

`make step-check` at tt (commit 04207ff) ran the pulse bench at a largest step of 4 ps and of 2 ps.
The worst rejection moved from 16.52 to 16.45 dB, inside the 0.3 dB that the step was chosen for.
`make sweeps` at tt, on the DCO and splitter netlists of commit 0b3036a, simulated all 512 DCO codes:
2.217 to 5.254 GHz, a largest step of 12.2 MHz in the band, and 3494.1 MHz at drv 3, cap 41.
`make crossings` on commit eb257af, whose circuits are those of 5579199 (sf and fs, 1.71 and
1.89 V, -40 and 85 C), wrote `doc/crossings.md`. Band rejection fails on the present circuit at
four of the eight points: at sf, -40 C and 1.71 V and at fs, 85 C and 1.71 V some windows do not
come to rest (4 and 2 of 8), at sf, 85 C and 1.71 V it reads 14.89 dB, and at fs, 85 C and 1.89 V
10.91 dB, where the pair mean of the bpsk-low windows sits at 68 to 71 %. The release skew misses
at all eight (37.6 to 237.9 ps).

### Shaped pulse, not landed

The rectangular window sits at its ceiling of about 15.5 dB, because it stops the PA nodes wherever
the RF leaves them. A shaped envelope of four enable groups, about 155 ps apart at each end of the
window, was built and run in the whole transmitter with the PA core extracted, but it is not in
this tree. Where its windows came to rest it read 20.1 to 25.7 dB worst of eight, against 15.5 to
16.7 dB for the rectangular window. It did not land because the splitter, which toggles the PA input
through the longer released interval, raised the energy per pulse at tt to 102 to 122 pJ against
the 100 pJ limit, and because one bpsk polarity did not come to rest at ss_cold or ss_hot with every
splitter tried. The runs and figures are in `doc/failures/shaped_pulse.md`.

### Model and sequencer

The Verilog-A model (`model/`, for OpenVAF) is fitted at each corner by the model bench from its own
block runs and compared with a transistor pulse of its own at the same codes
(`doc/datasheet.md`). The figures below come from the model bench in the clean-clone CI run of
commit a0581e2. The model's start offset is taken from the model ring's own first rise, and a
pytest case runs the compiled model to check it. `make model-sweeps` adds the model's
capacitor-mismatch sweep and its long PRBS burst (`doc/model_sweeps.md`, on the tree committed as
4279d4c, before the fourth-round splitter).

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| band rejection, transistors, worst of 8 (dB) | | 15.49 | 15.84 | not measured | 16.16 | 16.69 |
| band rejection, model, worst of 8 (dB) | | 15.21 | not measured | 16.14 | 17.68 | 17.77 |
| model against transistors (dB) | <= 3 | 0.28 | not measured | not measured | 1.52 | 1.08 |
| model swing at 30, 15 and 6 unit weights, model/PA core block run (mV) | | 679/752, 426/419, 200/184 | 570/579, 350/307, 159/139 | 554/388, 333/221, 149/97 | 817/983, 533/593, 263/260 | 785/903, 498/535, 238/235 |

At ss_cold five of the model's eight windows, and at ss_hot three of the transistor windows, do not come to rest within 1.7 ns of pa_en's fall.
The sequencer's figures come from the seq_tb and flow benches of the same CI run: the testbench ran 20,000 cycles against its reference model with 0 failures, the
reset test found 0 unknown outputs, and the routed sequencer (sky130hd) has 0 route violations,
setup slack of 0.228 ns and hold slack of 0.163 ns at the slow views (ss, 1.60 V) and 1.444 and
0.272 ns at the fast views (ff, 1.95 V), with a 5 % derate. Its leakage with the clock stopped is
0.688 uA at ff_100C_1v95 as routed, over its 0.4 uA share of the idle budget
(`sequencer_leak_budget` in `signoff/pending`). The burst bench adds the leakage of its own mapping
of the RTL, 0.497 uA at ff_hot, to idle_ua, which then reads 2.90 uA 12 to 32 ns after the burst.

![Four-pulse burst at tt and its spectrum](doc/burst_tt.png)

The plot is written by `scripts/plot_burst.py` from the tt run of the burst bench on commit 04207ff (`make tt`
writes the same plot to `build/plots/burst_tt.png`).

## Use

Two commands set everything up on a fresh machine and run it:

```
make tt      # main job: one four-pulse burst at tt, its figures and build/plots/burst_tt.png
make test    # pytest, then signoff run on every configuration in signoff/
```

Longer runs stay outside CI, each at `CORNER=tt` or another corner where it takes one:

| command | what it runs |
|---|---|
| `make sweeps` | all 512 DCO codes with the splitter load |
| `make model-sweeps` | the model bench at each corner, then the model's capacitor-mismatch sweep and a 1016-pulse PRBS burst, into `doc/model_sweeps.md`, `doc/model_mismatch.png` and `doc/model_burst.png` |
| `make dco-curves` | all 512 DCO codes at tt, ss_cold and ff_cold, plotted into `doc/dco_tuning.png` |
| `make pulse-curve` | the tt pulse bench, its worst window and spectrum plotted into `doc/pulse_tt.png` |
| `make seq-tb` | the sequencer's self-checking testbench and reset test in Icarus |
| `make flow` | the sequencer through the stock OpenROAD flow (sky130hd), its slacks at the slow and fast views with a 5 % derate, and its leakage |
| `make pwgen-check` | the bias and pulse-width generator: t_on, T, t_off, skews, idle current, wake windows |
| `make crossings` | the pulse and release benches at sf and fs, 1.71 and 1.89 V, -40 and 85 C, into `doc/crossings.md` |
| `make step-check` | the tt pulse bench, its DCO search and windows, at a 4 ps and a 2 ps largest step |
| `make idle-table` | each block's supply current after a burst, at ff_hot and tt |
| `make mismatch-ss-hot` | the mismatch bench at ss_hot over 8 seeds, each sample and its matched die trimmed in the run |
| `make burst-low-supply` | the burst on the fast die at 85 C and 1.71 V, with the band rejection of its four windows |
| `make layout-png` | the PA core's layout plot, `doc/pa_core_layout.png` (`scripts/render_layout.py`) |

The project needs, on PATH: ngspice 45 with its d_cosim code model and the Icarus interface
(`ivlng.so`, `ivlng.vpi`), Icarus Verilog 13, OpenVAF, Yosys, OpenROAD with OpenSTA and
OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, Netgen and KLayout, the SKY130 PDK under
`$PDK_ROOT` (sky130A with sky130_fd_pr and sky130_fd_sc_hd), and the sign-off tool `signoff`.
Python packages are in `requirements.txt`. `.ci/run` installs what is missing and runs `make test`.

The project's sign-off is `signoff run` on `signoff/frotx.toml` (the whole transmitter, with the PA
core extracted from its layout) and on `signoff/frotx_pa_core.toml` (the drawn core alone: DRC, LVS,
extraction and its capacitor match). The last line of each run is its verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every failing item is on the pending list,
`signoff/pending`, which gives the reason and best figure of each.

Every bench is a plain ngspice deck under `benches/` that runs as it stands (`cd benches && ngspice
pulse.sp` at tt), with the kit's models and the netlists included by path. Under signoff the corner's
models, temperature and supply replace the deck's own, and the drawn PA core replaces its schematic.
The trim search (`benches/trim.ctl`) runs in the same ngspice run as the pulses it trims, so a
mismatch sample is trimmed on its own die, and the pulse deck fires the matched die of a sample in
that run too. Post scripts in Python only measure what a deck wrote. The burst deck runs the
sequencer through d_cosim, so it takes `$ROOT` from signoff and runs through `signoff sim`.

## Interface

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| rfout | output | to the pad and antenna |
| bias_en | input | wakes the bias and the pulse-width generator |
| dco_en | input | starts the ring |
| pulse_tgl | input | each edge fires one 2 ns window |
| bpsk | input | phase of the next window, stable while a window is open |
| drv[6:0] | input | DCO drive units, thermometer code |
| cap[5:0] | input | DCO capacitor bank, binary, higher is slower |
| code[5:0] | input | bias current, binary, higher gives a shorter window |
| unit[7:0] | input | PA units of weights 1 1 2 2 4 4 8 8 |

The sequencer (`rtl/frotx_seq.sv`) runs from the 124.8 MHz clock and drives bias_en, dco_en,
pulse_tgl and bpsk. On start_tx it raises bias_en and busy, raises dco_en one cycle later, toggles
pulse_tgl on each of the next n_pulses edges, and drops everything on the edge after. bpsk is
registered on the falling edge, from PRBS7 (x^7 + x^6 + 1) with the reset seed 7'h55, whose
first four bits are 1 0 1 0. start_tx is ignored while busy, and n_pulses of 0 starts nothing.

The clock must be stopped by the user while busy is low and restarted before start_tx is
asserted. The sequencer's clock tree would otherwise draw several microamps in sleep, more than
the idle budget allows.

DCO and bias codes are trimmed by the microcontroller at its own temperature and supply, as the
benches do. The drive level whose frequency at cap code 32 is nearest 3494.4 MHz is kept first,
then the cap code nearest 3494.4 MHz at that level, then the bias code for a 2.00 ns window.
Several codes lie within a few MHz of the channel and band rejection differs between them, so
this rule is part of the interface. A trim holds only at the temperature and supply where it was
made, and must be repeated before a burst once either has moved. Codes kept from 27 C and 1.8 V
leave the channel at -40 C at either end of the supply range.

## Repository

| folder | holds |
|---|---|
| `netlist/` | one hand-written subcircuit a file, with its unit subcircuits |
| `layout/` | the PA core in Magic Tcl, from the kit's device generators |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `tb/` | the sequencer's self-checking testbench, its reset test and their run script |
| `flow/` | the sequencer's ORFS configuration, SDC, timing and leakage scripts |
| `model/` | the Verilog-A model for OpenVAF: DCO, PA pair, combining network |
| `benches/` | plain ngspice decks, their post scripts, and the shared trim search (`trim.ctl`) |
| `frotx/` | measurement code: band PSD, pulses, windows, skews, DCO tables |
| `tests/` | pytest tests of the measurement code; `tests/faults/` holds the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `scripts/` | generators of the committed plots, `doc/crossings.md` and `doc/model_sweeps.md` |
| `doc/` | design review table, notes on design failures, plots |

## CI

`.ci/run` installs what is missing, builds the sequencer, the Verilog-A model and the PA core's
layout, runs pytest and then `signoff run` on both configurations. The frotx spec group is bound by
CPU: about 720 CPU-minutes of transistor runs on eight cores, most of them in the 16 mismatch
samples, which trim and fire two dies each, and in the budget benches' 8 seeds at five corners.
The mismatch samples at ss_hot and the burst at 1.71 V stay outside it (`make mismatch-ss-hot`,
`make burst-low-supply`), because with them we estimate the run at about 130 minutes on this
machine against CI's 120 (`doc/failures/bench_cpu.md`).

The clean-clone `.ci/run` of commit a0581e2, with an empty HOME on this session's 8-core machine,
exited 0 in 7244 s, just over CI's 7200 s. pytest passed (147 tests). frotx ended SIGNOFF OPEN: its
spec group passed 29 of 35 items in 5661 s, and its faults group caught dco_enable_cut,
prbs_tap_slip and dco_cap_unit_missing in 1545 s, every failing item on the pending list.
frotx_pa_core ended SIGNOFF PASS. A pulse run took 9 to 13 minutes, a mismatch sample 19 to 21 and a
burst 13 to 14. Each fault runs on a share of two cores, and nb_restored_to_vdd's five pulse runs
took 26 minutes of the faults group. That fault is now judged on band_rejection_typical, the band
rejection row at tt alone, where the clean circuit meets it: one pulse run, which with the fault
left 7 of its 8 windows off rest (`signoff sim` of the pulse bench at tt on a patched copy of
a0581e2). On a clean clone of 3355e3a, `signoff run signoff/frotx.toml --only faults` planted the
four faults, and each failed its row within 11.4 minutes: fine_step, burst_job_tt (0 pulses),
logic_bench and band_rejection_typical (no value). That run's clean-copy part, which the full run
takes from its spec group, was stopped, and the whole `.ci/run` was not repeated after the change.
The 30 minutes that CI aims at are not met.
