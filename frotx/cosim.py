"""The burst sequencer in ngspice: Icarus through d_cosim, with kit standard-cell buffers on its outputs."""

from pathlib import Path

from frotx.sim import ROOT, STDCELLS

CLOCK_HZ = 124.8e6
PERIOD = 1 / CLOCK_HZ
EDGE = 100e-12              # bench clock and control edges
BRIDGE_EDGE = 50e-12        # dac_bridge rise and fall
FIRST_EDGE = 2e-9           # first rising clock edge (mid-ramp)
VVP = ROOT / "build/rtl/frotx_seq.vvp"
OUTPUTS = ("bias_en", "dco_en", "pulse_tgl", "bpsk", "busy")


def edge_time(index):
    """Mid-ramp time of rising clock edge INDEX (0 is the first)."""
    return FIRST_EDGE + index * PERIOD


def harness(n_pulses, start_edge=1, vvp=VVP):
    """SPICE lines that run the sequencer and drive nodes bias_en, dco_en, pulse_tgl, bpsk and busy.

    start_tx is set up half a period before rising edge START_EDGE and held for one period, so that edge is
    the sequencer's edge 0. Nodes vdd and vss must exist in the deck.
    """
    if not Path(vvp).exists():
        raise FileNotFoundError(f"{vvp} is missing: run make sequencer first")
    if not 0 <= n_pulses < 32:
        raise ValueError(f"n_pulses {n_pulses} does not fit 5 bits")
    high = PERIOD / 2 - EDGE
    start = edge_time(start_edge) - PERIOD / 2
    bits = [f"vdd" if n_pulses >> bit & 1 else "vss" for bit in reversed(range(5))]
    lines = [
        "* SEQUENCER INPUTS",
        f"vclk seq_clk 0 pulse(0 {{vdd}} {FIRST_EDGE - EDGE / 2:.6g} {EDGE:.3g} {EDGE:.3g} {high:.6g} {PERIOD:.6g})",
        f"vrst seq_rst_n 0 pwl(0 0 {FIRST_EDGE / 2:.4g} 0 {FIRST_EDGE / 2 + EDGE:.4g} {{vdd}})",
        f"vstart seq_start 0 pwl(0 0 {start:.6g} 0 {start + EDGE:.6g} {{vdd}} {start + PERIOD:.6g} {{vdd}} "
        f"{start + PERIOD + EDGE:.6g} 0)",
        "* bridges, clocked logic and buffers; vectors are listed high bit first",
        f"aseq_in [{' '.join(bits)} seq_start seq_rst_n seq_clk] [sd4 sd3 sd2 sd1 sd0 sdstart sdrst sdclk] seq_a2d",
        ".model seq_a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12",
        "aseq [sd4 sd3 sd2 sd1 sd0 sdstart sdrst sdclk] [sqbusy sqbpsk sqtgl sqdco sqbias] null seq_logic",
        f'.model seq_logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-12',
        "aseq_out [sqbias sqdco sqtgl sqbpsk sqbusy] [seq_bias_en seq_dco_en seq_pulse_tgl seq_bpsk seq_busy] seq_d2a",
        f".model seq_d2a dac_bridge out_low=0 out_high={{vdd}} t_rise={BRIDGE_EDGE:.3g} t_fall={BRIDGE_EDGE:.3g}",
    ]
    for name in OUTPUTS:
        lines.append(f"xseq_buf_{name} seq_{name} vss vss vdd vdd {name} sky130_fd_sc_hd__buf_4")
    return "\n".join(lines) + "\n"


def includes():
    return [str(STDCELLS)]
