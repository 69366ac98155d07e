"""Restore skew of the PA nodes: charge centroids of the pre-charge and pre-discharge currents."""

from dataclasses import dataclass

import numpy as np

from frotx import measure, pulses


@dataclass
class Restore:
    fall: float           # the last enable's fall, where the units let go of na and nb
    start: float          # the restore's first edge
    stop: float           # next release, or the end of the record
    na_charge: float      # charge into na through the pre-charge
    nb_charge: float      # charge out of nb through the pre-discharge
    na_centroid: float    # charge-weighted mean time of the pre-charge current
    nb_centroid: float

    @property
    def skew(self):
        return self.na_centroid - self.nb_centroid


def centroid(time, current, start, stop):
    """Charge and charge-weighted mean time of CURRENT over [START, STOP]."""
    cut, flow = pulses.record(time, current, start, stop)
    charge = np.trapezoid(flow, cut)
    if not charge > 0:
        raise measure.MeasurementError(f"no charge flows in [{start:.4g}, {stop:.4g}] ({charge:.3g} C)")
    return float(charge), float(np.trapezoid(flow * cut, cut) / charge)


def restores(time, last_enable, release, restore_n, restore_p, na_current, nb_current, vdd):
    """One Restore for each fall of LAST_ENABLE (the last PA enable to close), up to the next rise
    of RELEASE (pc) or the end of the record.

    Each restore is integrated from where it begins, the earlier of RESTORE_N (pc) leaving vdd and
    RESTORE_P (pd) leaving vss by 10 % of the supply. The pre-charge and pre-discharge devices carry
    nothing before then, while the enable gates' own switching at the window's end still flows in
    the core's supplies. NA_CURRENT is the current into na through the pre-charge, NB_CURRENT the
    current out of nb through the pre-discharge, both positive while they restore.
    """
    half = vdd / 2
    falls = measure.crossings(time, last_enable, half, "fall")
    if falls.size == 0:
        raise measure.MeasurementError("the last enable never falls")
    releases = measure.crossings(time, release, half, "rise")
    leaving_n = measure.crossings(time, restore_n, 0.9 * vdd, "fall")
    leaving_p = measure.crossings(time, restore_p, 0.1 * vdd, "rise")
    time = np.asarray(time, float)
    result = []
    for fall in falls:
        later = releases[releases > fall]
        stop = later[0] if later.size else time[-1]
        begins = [edges[(edges > fall) & (edges < stop)] for edges in (leaving_n, leaving_p)]
        if any(edges.size == 0 for edges in begins):
            raise measure.MeasurementError(f"no restore follows the window's end at {fall:.4g} s")
        begin = min(edges[0] for edges in begins)
        na_charge, na_centroid = centroid(time, na_current, begin, stop)
        nb_charge, nb_centroid = centroid(time, nb_current, begin, stop)
        result.append(Restore(fall, begin, stop, na_charge, nb_charge, na_centroid, nb_centroid))
    return result


def worst(found):
    """The skew of largest magnitude, with its sign."""
    if not found:
        raise measure.MeasurementError("no restore to judge")
    return max((restore.skew for restore in found), key=abs)
