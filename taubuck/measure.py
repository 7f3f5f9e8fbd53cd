"""Figures of a converter run: edges, bursts, valleys, ripple, efficiency and detector error."""

import numpy as np


class MeasureError(Exception):
    """A waveform that does not hold what a figure needs."""


def crossings(time, signal, level, edge):
    """Times at which signal crosses level, by linear interpolation; edge is 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    above = signal > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, signal, level, edge, name):
    found = crossings(time, signal, level, edge)
    if found.size == 0:
        raise MeasureError(f"{name} never crosses {level:g} ({edge})")
    return found[0]


def interpolate(time, signal, at):
    return np.interp(at, time, signal)


def bursts(pulse_starts, gap):
    """Start time of each burst: a pulse that follows the previous one by more than gap."""
    starts = np.asarray(pulse_starts, dtype=float)
    if starts.size == 0:
        return starts
    keep = np.concatenate(([True], np.diff(starts) > gap))
    return starts[keep]


def cycles(burst_starts, after):
    """(start, end) of each whole ripple cycle from one burst start to the next, after a time."""
    starts = np.asarray(burst_starts, dtype=float)
    starts = starts[starts >= after]
    return list(zip(starts[:-1], starts[1:]))


def window(time, signal, start, end):
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points between {start:g} and {end:g} s")
    return time[inside], signal[inside]


def valleys(time, out, burst_starts, after, lead=2e-6, not_before=None):
    """Lowest output just before each burst: the minimum over lead seconds before it and the
    first part of the burst, for bursts after a time. No window opens before not_before."""
    found = []
    for start in np.asarray(burst_starts, dtype=float):
        if start < after:
            continue
        opening = start - lead if not_before is None else max(start - lead, not_before)
        _, part = window(time, out, opening, start + lead / 4)
        found.append(part.min())
    return np.array(found)


def ripple(time, out, spans):
    """Peak-to-peak output over each whole cycle; the largest one."""
    if not spans:
        raise MeasureError("no whole ripple cycle to measure")
    return max(np.ptp(window(time, out, start, end)[1]) for start, end in spans)


def mean_over(time, signal, start, end):
    t, part = window(time, signal, start, end)
    return np.trapezoid(part, t) / (t[-1] - t[0])


def efficiency(time, input_power, output_power, spans, out=None, capacitance=0.0):
    """Output energy over input energy across whole cycles, in percent.

    The energy that the output capacitor gains over the span is counted as output, so a span
    that does not start and end at the same level is not flattered or penalised.
    """
    if not spans:
        raise MeasureError("no whole ripple cycle for the efficiency")
    start, end = spans[0][0], spans[-1][1]
    energy_in = mean_over(time, input_power, start, end) * (end - start)
    energy_out = mean_over(time, output_power, start, end) * (end - start)
    if out is not None and capacitance:
        v_start, v_end = interpolate(time, out, [start, end])
        energy_out += 0.5 * capacitance * (v_end ** 2 - v_start ** 2)
    if energy_in <= 0:
        raise MeasureError("the input energy is not positive")
    return 100.0 * energy_out / energy_in


def current_at(time, current, instants):
    """The inductor current at each instant."""
    return interpolate(time, current, np.asarray(instants, dtype=float))


def overlap(time, first, second):
    """Total time during which two conditions hold together, counting each step by its start."""
    both = np.asarray(first, dtype=bool) & np.asarray(second, dtype=bool)
    return float(np.sum(np.diff(time)[both[:-1]]))
