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


@dataclass
class Restore:
    end: float        # pa_en falling at vdd/2
    na_delay: float   # from end to na halfway between its value at end and vdd
    nb_delay: float   # from end to nb halfway between its value at end and vss

    @property
    def skew(self):
        return self.na_delay - self.nb_delay


def _halfway(time, value, start, stop, target, origin=None):
    """Last time in [start, stop] that VALUE crosses halfway from its level at ORIGIN (START if None) to TARGET."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasurementError(f"no samples between {start:.4g} and {stop:.4g}")
    initial = float(np.interp(start if origin is None else origin, time, value))
    level = (initial + target) / 2
    going_up = target > initial
    edge = "rise" if going_up else "fall"
    found = measure.crossings(time[inside], value[inside], level, edge)
    if found.size == 0:
        raise measure.MeasurementError(f"the node does not cross {level:.3g} V towards {target:.3g} V after {start:.4g}")
    # ripple from the antenna can cross a level near the rail again, so the node's mean over the
    # last fifth of the interval must lie past the level
    last = np.mean(value[inside & (time >= stop - (stop - start) / 5)])
    if (last < level) if going_up else (last > level):
        raise measure.MeasurementError(f"the node is not restored by {stop:.4g}")
    return float(found[-1])


def release_skew(time, pa_en, na, nb, vdd, settle=1e-9, origins=None):
    """One Restore for each fall of pa_en.

    Each PA node is timed from pa_en's fall to halfway between its value there and its own rail
    (na to vdd, nb to vss), and must stay past that point until SETTLE later. ORIGINS, one time a
    window, takes the starting values there instead of at pa_en's fall.
    """
    time = np.asarray(time, float)
    for name, value in (("pa_en", pa_en), ("na", na), ("nb", nb)):
        measure.crossings(time, value, 0.0)  # shape and finiteness
    pa_en, na, nb = (np.asarray(value, float) for value in (pa_en, na, nb))
    if not vdd > 0:
        raise measure.MeasurementError("no supply level")
    ends = measure.crossings(time, pa_en, vdd / 2, "fall")
    if ends.size == 0:
        raise measure.MeasurementError("pa_en never falls")
    if origins is None:
        origins = ends
    if len(origins) != ends.size:
        raise measure.MeasurementError(f"{len(origins)} origins for {ends.size} falls of pa_en")
    found = []
    for end, origin in zip(ends, origins):
        stop = end + settle
        if stop > time[-1]:
            raise measure.MeasurementError(f"the record ends {(stop - time[-1]) * 1e12:.0f} ps before the restore after {end:.4g} is judged")
        if not end <= origin < stop:
            raise measure.MeasurementError(f"origin {origin:.4g} is outside the restore after {end:.4g}")
        found.append(Restore(end, _halfway(time, na, end, stop, vdd, origin) - end,
                             _halfway(time, nb, end, stop, 0.0, origin) - end))
    return found
