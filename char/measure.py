# ==========================================================================
#  measure.py : delay, slew, charge and energy from sampled waveforms
# ==========================================================================
import numpy


class MeasureError(ValueError):
    pass


def crossing(time, wave, level, rising, start, stop):
    """First time in [start, stop] that wave crosses level in the given sense."""
    inside = numpy.nonzero((time >= start) & (time <= stop))[0]
    if len(inside) < 2:
        raise MeasureError(f"fewer than two points between {start:.4g} and {stop:.4g} s")
    first, last = inside[0], inside[-1]
    segment = wave[first:last + 1]
    if rising:
        hits = numpy.nonzero((segment[:-1] < level) & (segment[1:] >= level))[0]
    else:
        hits = numpy.nonzero((segment[:-1] > level) & (segment[1:] <= level))[0]
    if len(hits) == 0:
        sense = "rise through" if rising else "fall through"
        raise MeasureError(f"wave does not {sense} {level:.4g} between {start:.4g} and {stop:.4g} s")
    index = first + hits[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edge(time, source, sink, vdd, source_rising, sink_rising, start, stop, low=0.2, high=0.8):
    """Delay from source at 50% to sink at 50%, and sink's slew between low and high."""
    t_in = crossing(time, source, 0.5 * vdd, source_rising, start, stop)
    t_out = crossing(time, sink, 0.5 * vdd, sink_rising, start, stop)
    first, second = (low, high) if sink_rising else (high, low)
    t_first = crossing(time, sink, first * vdd, sink_rising, start, stop)
    t_second = crossing(time, sink, second * vdd, sink_rising, t_first, stop)
    return t_out - t_in, t_second - t_first


def charge(time, current, start, stop):
    """Integral of current over [start, stop], trapezoids, ends interpolated."""
    if stop <= start:
        raise MeasureError(f"empty window {start:.4g} to {stop:.4g} s")
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s outside the run")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.interp(points, time, current)
    return float(numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(points)))


def level(time, wave, at):
    return float(numpy.interp(at, time, wave))


def settled(time, wave, at, target, vdd, tolerance):
    """True when wave is within tolerance * vdd of target at time at."""
    return abs(level(time, wave, at) - target) <= tolerance * vdd


def supply_energy(time, current, vdd, start, stop):
    """Energy delivered by a source of voltage vdd.

    ngspice gives a source's current from + to - through the source, so a
    supply that delivers charge shows a negative current."""
    return -vdd * charge(time, current, start, stop)
