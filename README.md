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
| frotx_dco | `netlist/frotx_dco.spice` | 3-stage ring, 7 thermometer drive units and a 6-bit MOS-capacitor bank per stage |
| frotx_pwgen | `netlist/frotx_pwgen.spice` | current-starved delay-line one-shot: release, pa_en window, restore |
| frotx_splitter | `netlist/frotx_splitter.spice` | BPSK phase splitter (inverter against transmission gate), gated by pc, tapered driver |
| frotx_pa_core | `netlist/frotx_pa_core.spice` | two PAs of 30 unit weights, pre-charge of na, pre-discharge of nb, 2 x 2 pF MIM |
| frotx_tx | `netlist/frotx_tx.spice` | top level with the floorplan's wire loads |
| frotx_seq | `rtl/frotx_seq.sv` | burst sequencer, co-simulated through d_cosim and kit buffers |
| frotx_antenna | `netlist/frotx_antenna.spice` | bench antenna: 50 ohm with 0.5 pF of pad |

## Results

RESULTS_TABLE

![Four-pulse burst at tt and its spectrum](doc/burst_tt.png)

The plot is written by `scripts/plot_burst.py` from the tt run of the burst bench (`make tt`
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
| `make pwgen-check` | the bias and pulse-width generator: t_on, T, t_off, skews, idle current, wake windows |
| `make crossings` | the pulse and release benches at sf and fs, 1.71 and 1.89 V, -40 and 85 C, into `doc/crossings.md` |
| `make step-check` | the tt pulse bench at a 4 ps and a 2 ps largest step |
| `make idle-table` | each block's supply current after a burst, at ff_hot and tt |

The project needs, on PATH: ngspice 45 with its d_cosim code model and the Icarus interface
(`ivlng.so`, `ivlng.vpi`), Icarus Verilog 13, Magic, Netgen and KLayout, the SKY130 PDK under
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

DCO and bias codes are trimmed by the microcontroller at its own temperature and supply; the
benches do the same (DCO code nearest 3494.4 MHz, then the bias code for a 2.00 ns window).

## Repository

| folder | holds |
|---|---|
| `netlist/` | one hand-written subcircuit a file, with its unit subcircuits |
| `layout/` | the PA core in Magic Tcl, from the kit's device generators |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `benches/` | plain ngspice decks, their post scripts, and the shared trim search (`trim.ctl`) |
| `frotx/` | measurement code: band PSD, pulses, windows, skews, DCO tables |
| `tests/` | pytest tests of the measurement code; `tests/faults/` holds the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and notes on design failures |

## CI

`.ci/run` took 826 s of wall time on an 8-core machine for commit 2edf331, the run that made the
results above (pytest, then the whole sign-off run with its two planted faults). It ended SIGNOFF OPEN.
