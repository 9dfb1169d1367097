"""Lane measurements on simulated waveforms: words, bit errors, votes, eye and energy."""

import numpy as np


class MeasurementError(ValueError):
    pass


def _check_trace(time, *traces):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasurementError("a trace needs at least two time points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise MeasurementError("time is not finite and non-decreasing")
    checked = []
    for trace in traces:
        trace = np.asarray(trace, dtype=float)
        if trace.shape != time.shape or not np.all(np.isfinite(trace)):
            raise MeasurementError("a trace is missing, short or not finite")
        checked.append(trace)
    return time, checked


def crossings(time, trace, level, direction=+1):
    """Times where the trace crosses level going up (+1), down (-1) or either way (0)."""
    time, (trace,) = _check_trace(time, trace)
    above = trace > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        change = change[above[change + 1]]
    elif direction < 0:
        change = change[~above[change + 1]]
    start, stop = trace[change], trace[change + 1]
    fraction = (level - start) / (stop - start)
    return time[change] + fraction * (time[change + 1] - time[change])


def sample_words(time, clock, bits, vdd, edge=-1, after=0.0):
    """Read parallel outputs at each clock edge (falling by default, mid-word) after a time.

    bits lists the waveforms of bit 0 first. Returns an array (words x width) of 0/1."""
    time, traces = _check_trace(time, clock, *bits)
    clock, outputs = traces[0], traces[1:]
    if not outputs:
        raise MeasurementError("no output bits")
    instants = crossings(time, clock, vdd / 2, edge)
    instants = instants[instants > after]
    if instants.size == 0:
        raise MeasurementError("the word clock never toggles")
    words = np.array([np.interp(instants, time, trace) > vdd / 2 for trace in outputs]).T
    return words.astype(int)


def serialise(words):
    """Bit 0 of each word is the earliest bit."""
    words = np.asarray(words)
    if words.ndim != 2 or words.size == 0:
        raise MeasurementError("no words")
    if not np.isin(words, (0, 1)).all():
        raise MeasurementError("words hold values other than 0 and 1")
    return words.reshape(-1)


def compare_bits(received, sent, skip, search=None):
    """Align the received stream to the sent bits and count errors.

    Only sent bits from index `skip` on are compared (the channel fills first).
    The sent bits must run past the end of the received stream. The alignment
    with the highest correlation (matches less errors) is taken, so a repeat of
    the pattern one period off cannot win by comparing fewer bits, and it is
    never inverted. Returns (errors, compared, offset), where received[i] is
    compared with sent[i + offset]."""
    received = np.asarray(received)
    sent = np.asarray(sent)
    if received.size == 0 or sent.size == 0:
        raise MeasurementError("no bits to compare")
    if not (np.isin(received, (0, 1)).all() and np.isin(sent, (0, 1)).all()):
        raise MeasurementError("bits must be 0 or 1")
    if search is None:
        search = range(-received.size + 1, sent.size - received.size + 1)
    best = None
    for offset in search:
        first = max(0, skip - offset)
        last = received.size
        if last + offset > sent.size or last - first < 64:
            continue
        errors = int(np.count_nonzero(received[first:last] != sent[first + offset:last + offset]))
        compared = last - first
        score = compared - 2 * errors
        if best is None or score > best[1] - 2 * best[0]:
            best = (errors, compared, offset)
    if best is None:
        raise MeasurementError("the sent bits do not cover the received stream with 64 bits to compare")
    return best


def alexander_votes(data, edge):
    """Early and late votes over transitions of a serial stream.

    edge[n] is the sample taken between data[n-1] and data[n]. A transition with
    edge equal to the earlier bit votes early (the clock is ahead of the data and
    must move later); one with edge equal to the later bit votes late."""
    data = np.asarray(data)
    edge = np.asarray(edge)
    if data.shape != edge.shape or data.ndim != 1 or data.size < 2:
        raise MeasurementError("data and edge streams must have the same length")
    before, after, middle = data[:-1], data[1:], edge[1:]
    transition = before != after
    early = int(np.count_nonzero(transition & (middle == before)))
    late = int(np.count_nonzero(transition & (middle == after)))
    return early, late


def eye(time, differential, unit_interval, start, stop):
    """Eye width (UI) at the zero threshold and height (V) at the eye centre.

    Zero crossings are folded onto one UI; the largest gap between them is the
    opening. The height is the smallest one minus the largest zero found at
    the centre of that gap."""
    time, (differential,) = _check_trace(time, differential)
    if unit_interval <= 0 or stop - start < 8 * unit_interval:
        raise MeasurementError("the eye needs at least eight unit intervals")
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 16:
        raise MeasurementError("too few points in the eye window")
    phases = np.sort(np.mod(crossings(time[window], differential[window], 0.0, 0) - start, unit_interval))
    if phases.size < 2:
        raise MeasurementError("the signal does not toggle in the eye window")
    gaps = np.diff(np.concatenate([phases, [phases[0] + unit_interval]]))
    widest = int(np.argmax(gaps))
    width = gaps[widest]
    centre = np.mod(phases[widest] + width / 2, unit_interval)
    instants = start + centre + unit_interval * np.arange(int((stop - start) / unit_interval) + 1)
    instants = instants[instants <= stop]
    levels = np.interp(instants, time, differential)
    ones, zeros = levels[levels > 0], levels[levels <= 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasurementError("the eye centre holds only one level")
    return width / unit_interval, float(ones.min() - zeros.max()), float(centre)


def energy_per_bit(time, supply_current, vdd, bit_rate, start, stop):
    """Mean supply power over the window divided by the bit rate, in joules.

    supply_current is the current drawn from the supply (positive)."""
    if bit_rate <= 0 or vdd <= 0:
        raise MeasurementError("no supply or bit rate")
    mean_current = mean_level(time, supply_current, start, stop)
    if mean_current <= 0:
        raise MeasurementError("the supply delivers no net current (sign swapped?)")
    return mean_current * vdd / bit_rate


def mean_level(time, trace, start, stop):
    """Time average of a trace over the window."""
    time, (trace,) = _check_trace(time, trace)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasurementError("no window")
    return float(np.trapezoid(trace[window], time[window]) / (time[window][-1] - time[window][0]))


def output_delays(time, clock, outputs, vdd, after=0.0):
    """Smallest and largest delay from a rising clock edge to an output change before the next one."""
    time, traces = _check_trace(time, clock, *outputs)
    edges = crossings(time, traces[0], vdd / 2, +1)
    edges = edges[edges > after]
    if edges.size < 2:
        raise MeasurementError("too few clock edges")
    delays = []
    for trace in traces[1:]:
        changes = crossings(time, trace, vdd / 2, 0)
        for change in changes[changes > edges[0]]:
            index = np.searchsorted(edges, change) - 1
            delays.append(change - edges[index])
    if not delays:
        raise MeasurementError("no output changed")
    return float(min(delays)), float(max(delays))
