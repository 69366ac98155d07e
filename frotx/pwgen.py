"""Pulse-width generator benches: windows measured from waveforms, and the bias trim search."""

import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from frotx import measure, sim

ROOT = Path(__file__).resolve().parents[1]
PA_CORE = ROOT / "netlist" / "frotx_pa_core.spice"

# PWL edges of the bench sources, ahead of the kit buffers
EDGE = 50e-12
STEP = 20e-12

SIGNALS = ["v(trig)", "v(pa_en)", "v(pa_enb)", "v(pc)", "v(pd)", "v(vbn)", "v(vbp)"]


@dataclass
class Window:
    edge: str             # trig edge that fired it: rise or fall
    trigger: float        # trig crossing at vdd/2
    release: float        # later of pc rising and pd falling
    start: float          # pa_en rising
    end: float            # pa_en falling
    restore: float        # earlier of pc falling and pd rising
    release_skew: float   # pc rising less pd falling
    restore_skew: float   # pc falling less pd rising
    enable_skew: float    # worst pa_en against pa_enb crossing

    @property
    def t_on(self):
        return self.start - self.release

    @property
    def width(self):
        return self.end - self.start

    @property
    def t_off(self):
        return self.restore - self.end


def _paired(name, rises, falls):
    if rises.size != falls.size or np.any(falls <= rises):
        raise measure.MeasurementError(f"{name} does not rise and fall in turn ({rises.size} rises, {falls.size} falls)")
    return rises, falls


def windows(time, trig, pa_en, pc, pd, pa_enb=None, vdd=None):
    """One Window for each pa_en pulse, checked against pc, pd and the trig edge before it.

    Every output must start at rest (pa_en and pc low, pd and pa_enb high) and end at rest, and the
    edges of each window must come in order: release, pa_en up, pa_en down, restore.
    """
    time = np.asarray(time, float)
    values = {"trig": trig, "pa_en": pa_en, "pc": pc, "pd": pd}
    if pa_enb is not None:
        values["pa_enb"] = pa_enb
    for name, value in values.items():
        measure.crossings(time, value, 0.0)  # shape and finiteness
        values[name] = np.asarray(value, float)
    if vdd is None:
        vdd = float(np.max(values["pd"]))
    if not vdd > 0:
        raise measure.MeasurementError("no supply level: pd never rises")
    half = vdd / 2

    for name, high in (("pa_en", False), ("pc", False), ("pd", True), ("pa_enb", True)):
        if name not in values:
            continue
        ends = values[name][[0, -1]]
        if np.any((ends > half) != high):
            raise measure.MeasurementError(f"{name} is not at rest at the start and end of the record")

    en_up, en_down = _paired("pa_en", measure.crossings(time, values["pa_en"], half, "rise"),
                             measure.crossings(time, values["pa_en"], half, "fall"))
    pc_up, pc_down = _paired("pc", measure.crossings(time, values["pc"], half, "rise"),
                             measure.crossings(time, values["pc"], half, "fall"))
    pd_down = measure.crossings(time, values["pd"], half, "fall")
    pd_up = measure.crossings(time, values["pd"], half, "rise")
    if not pd_down.size == pd_up.size == pc_up.size == en_up.size:
        raise measure.MeasurementError(f"{en_up.size} pa_en windows against {pc_up.size} pc and {pd_down.size} pd windows")
    if np.any(pd_up <= pd_down):
        raise measure.MeasurementError("pd does not fall and rise in turn")
    if "pa_enb" in values:
        enb_down = measure.crossings(time, values["pa_enb"], half, "fall")
        enb_up = measure.crossings(time, values["pa_enb"], half, "rise")
        if not enb_down.size == enb_up.size == en_up.size or np.any(enb_up <= enb_down):
            raise measure.MeasurementError("pa_enb is not the complement of pa_en")

    trig_rise = measure.crossings(time, values["trig"], half, "rise")
    trig_fall = measure.crossings(time, values["trig"], half, "fall")
    found = []
    for k in range(en_up.size):
        release = max(pc_up[k], pd_down[k])
        restore = min(pc_down[k], pd_up[k])
        if not release < en_up[k] < en_down[k] < restore:
            raise measure.MeasurementError(f"window {k}: edges out of order (release {release:.4g}, pa_en "
                                           f"{en_up[k]:.4g} to {en_down[k]:.4g}, restore {restore:.4g})")
        before = [(t, "rise") for t in trig_rise if t < min(pc_up[k], pd_down[k])]
        before += [(t, "fall") for t in trig_fall if t < min(pc_up[k], pd_down[k])]
        if not before:
            raise measure.MeasurementError(f"window {k} opens with no trig edge before it")
        trigger, edge = max(before)
        skew = 0.0
        if "pa_enb" in values:
            skew = max(abs(en_up[k] - enb_down[k]), abs(en_down[k] - enb_up[k]))
        found.append(Window(edge, trigger, release, en_up[k], en_down[k], restore,
                            pc_up[k] - pd_down[k], pc_down[k] - pd_up[k], skew))
    edges = [window.trigger for window in found]
    if len(set(edges)) != len(edges):
        raise measure.MeasurementError("two windows follow one trig edge")
    return found


# BENCHES

def stand_in_loads():
    """MOS gate loads equal to the PA core's inputs (pa_en 67 fF, pa_enb 76 fF, pc 67 fF, pd 36 fF at tt).

    The trim search uses these rather than the core itself, which takes about four times as long to run.
    """
    return "\n".join([
        "xlen 0 pa_en 0 0 sky130_fd_pr__nfet_01v8 w=53 l=0.15 ad=15.37 as=15.37 pd=106.6 ps=106.6",
        "xlenb vdd pa_enb vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 ad=20.88 as=20.88 pd=144.6 ps=144.6",
        "xlpc vdd pc vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.6 ps=128.6",
        "xlpd 0 pd 0 0 sky130_fd_pr__nfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58",
    ])


def _pa_core_listed():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    return bool(netlist) and ".subckt frotx_pa_core" in Path(netlist).read_text().lower()


def pa_loads(supply="vdd"):
    """The PA core itself when it exists, else its stand-in gate loads.

    The core's input is held low and every unit is on, into the antenna model. A SUPPLY other than
    vdd gets its own source, so that the core's current can be read apart.
    """
    if not (_pa_core_listed() or PA_CORE.exists()):
        return stand_in_loads()
    units = " ".join(["vdd"] * 8)
    return "\n".join([
        "vpain pa_in 0 0",
        f"vsuppa {supply} 0 {{vdd}}" if supply != "vdd" else "",
        f"xpa {supply} vss pa_in pa_en pa_enb pc pd {units} pa_out frotx_pa_core",
        "rant pa_out 0 50",
        "cant pa_out 0 0.5p",
    ])


def body(code, trig_edges, en_edges, stop, trig_start=0, en_start=0, loads=None, extra="", split_supply=False):
    """Bias and pwgen with their loads, trig and en from PWL through kit buffers.

    With split_supply the bias has its own source (vsupb), so that its current can be read apart.
    """
    loads = stand_in_loads() if loads is None else loads

    def pwl(name, start, edges):
        level, points = start, [f"0 {{{start}*vdd}}"]
        for t in edges:
            points += [f"{t:.6g} {{{level}*vdd}}", f"{t + EDGE:.6g} {{{1 - level}*vdd}}"]
            level = 1 - level
        return f"v{name} {name}_src 0 pwl({' '.join(points)})"

    return "\n".join([
        "vsup vdd 0 {vdd}",
        "vsupb vddb 0 {vdd}" if split_supply else "",
        "vgnd vss 0 0",
        pwl("trig", trig_start, trig_edges),
        pwl("en", en_start, en_edges),
        "xbuftrig trig_src 0 0 vdd vdd trig sky130_fd_sc_hd__buf_2",
        "xbufen en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2",
        f"xbias {'vddb' if split_supply else 'vdd'} 0 en {sim.bits(code, 6, 'code')} vbn vbp frotx_bias",
        "xpw vdd 0 en vbn vbp trig pa_en pa_enb pc pd frotx_pwgen",
        "* wire-load estimates: 30 um bias to pwgen, 60 um pwgen to pa_core",
        "cwvbn vbn 0 6f",
        "cwvbp vbp 0 6f",
        "cwen pa_en 0 12f",
        "cwenb pa_enb 0 12f",
        "cwpc pc 0 12f",
        "cwpd pd 0 12f",
        loads,
        extra,
        # a stop time that is a whole number of steps ended some runs in "timestep too small" at the
        # last point, so the stop is moved off the step grid
        f".tran {STEP:.3g} {stop + STEP / 3:.6g} 0 {STEP:.3g}",
    ])


def settle_time(time, value, start, final_at, share=0.01):
    """Time from START until VALUE stays within SHARE of its swing from its level at START to its level at FINAL_AT."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    initial = float(np.interp(start, time, value))
    final = float(np.interp(final_at, time, value))
    band = share * abs(final - initial)
    if band == 0:
        raise measure.MeasurementError("the node does not move")
    inside = (time >= start) & (time <= final_at)
    outside = np.nonzero(inside & (np.abs(value - final) > band))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size or time[last + 1] > final_at:
        raise measure.MeasurementError("the node has not settled by the end of the interval")
    return float(time[last + 1] - start)


def includes():
    if PA_CORE.exists() and not _pa_core_listed():
        return [sim.STDCELLS, PA_CORE]
    return [sim.STDCELLS]


# the trim runs start from the operating point with en high, so the bias is settled at once
TRIM_START = 0.3e-9
TRIM_SPACING = 4.7e-9


def fire(code, name="pwgen_trim", spacing=TRIM_SPACING):
    """Fire a rising and a falling window at CODE from a settled bias, and return both."""
    edges = [TRIM_START, TRIM_START + spacing]
    data = sim.run(name, body(code, edges, [], TRIM_START + 2 * spacing, en_start=1), SIGNALS, includes())
    found = windows(data["time"], data["v(trig)"], data["v(pa_en)"], data["v(pc)"], data["v(pd)"],
                    data["v(pa_enb)"], sim.corner_vdd())
    if sorted(window.edge for window in found) != ["fall", "rise"]:
        raise measure.MeasurementError(f"code {code}: expected one rising and one falling window, found {len(found)}")
    return found


def trim_bias(target_ns=2.00, codes=64):
    """(code, width_ns) of the code whose worse window is nearest TARGET_NS.

    The width falls as the code rises. Bisection on the mean of the two windows finds the pair of
    codes around the target, and the one whose worse window lies nearer wins.
    """
    seen = {}

    def widths(code):
        if code not in seen:
            seen[code] = [window.width * 1e9 for window in fire(code, f"pwgen_trim_{code}")]
        return seen[code]

    def worse(code):
        return max(widths(code), key=lambda width: abs(width - target_ns))

    # the ends are taken as bracketing the target, and checked only if the search ends on them
    low, high = 0, codes - 1
    while high - low > 1:
        middle = (low + high) // 2
        if np.mean(widths(middle)) >= target_ns:
            low = middle
        else:
            high = middle
    if high == codes - 1 and np.mean(widths(high)) > target_ns:
        return high, worse(high)
    if low == 0 and np.mean(widths(low)) < target_ns:
        return low, worse(low)
    best = min((low, high), key=lambda code: abs(worse(code) - target_ns))
    return best, worse(best)
