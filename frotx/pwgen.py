"""Pulse-width generator measurements: windows, release skew and bias settling, from waveforms."""

from dataclasses import dataclass

import numpy as np

from frotx import measure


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
