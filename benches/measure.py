"""Edge timing, lock count and supply power from ngspice waveform tables."""
import math


class MeasureError(Exception):
    pass


def read_table(path, columns):
    """Read an ngspice wrdata table written with wr_singlescale and wr_vecnames."""
    try:
        handle = open(path)
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None
    with handle:
        names = handle.readline().split()
        if not names:
            raise MeasureError(f"{path}: empty table")
        missing = [name for name in columns if name not in names]
        if missing:
            raise MeasureError(f"{path}: no column {', '.join(missing)} (has {' '.join(names)})")
        index = [names.index(name) for name in columns]
        data = {name: [] for name in columns}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(names):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
            try:
                values = [float(fields[i]) for i in index]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
            for name, value in zip(columns, values):
                data[name].append(value)
    if len(data[columns[0]]) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return data


def rising_edges(time, signal, threshold):
    """Times at which signal crosses threshold upwards, linearly interpolated."""
    if len(time) != len(signal):
        raise MeasureError("time and signal differ in length")
    edges = []
    for i in range(1, len(time)):
        before, after = signal[i - 1], signal[i]
        if before < threshold <= after:
            t0, t1 = time[i - 1], time[i]
            if t1 <= t0:
                raise MeasureError(f"time does not increase at row {i}")
            edges.append(t0 + (threshold - before) * (t1 - t0) / (after - before))
    return edges


def nearest(edges, t):
    """The edge nearest to t, from a sorted list."""
    low, high = 0, len(edges)
    while low < high:
        middle = (low + high) // 2
        if edges[middle] < t:
            low = middle + 1
        else:
            high = middle
    candidates = edges[max(low - 1, 0):low + 1]
    return min(candidates, key=lambda edge: abs(edge - t))


def phase_errors(ref_edges, fb_edges):
    """For each reference edge, the nearest feedback edge's time less the reference edge's."""
    if not fb_edges:
        raise MeasureError("no feedback edge")
    return [(t, nearest(fb_edges, t) - t) for t in ref_edges]


def lock_cycles(ref_edges, fb_edges, window):
    """Reference cycles at the end of the run whose fb edge stays within window of the reference edge."""
    if not ref_edges:
        raise MeasureError("no reference edge")
    count = 0
    for _, error in reversed(phase_errors(ref_edges, fb_edges)):
        if abs(error) > window:
            break
        count += 1
    return count


def average_power(time, current, volts, start, stop):
    """Mean power drawn from a supply between start and stop; current flows out of the supply."""
    if not start < stop:
        raise MeasureError("empty power window")
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"power window {start:.3g} to {stop:.3g} s lies outside the run")
    charge = 0.0
    for i in range(1, len(time)):
        t0, t1 = max(time[i - 1], start), min(time[i], stop)
        if t1 <= t0:
            continue
        span = time[i] - time[i - 1]
        i0 = current[i - 1] + (current[i] - current[i - 1]) * (t0 - time[i - 1]) / span
        i1 = current[i - 1] + (current[i] - current[i - 1]) * (t1 - time[i - 1]) / span
        charge += 0.5 * (i0 + i1) * (t1 - t0)
    power = volts * charge / (stop - start)
    if math.isnan(power):
        raise MeasureError("power is not a number")
    return power


def frequency(edges):
    """Mean frequency of a list of edges of one sense."""
    if len(edges) < 2:
        raise MeasureError("fewer than two edges")
    return (len(edges) - 1) / (edges[-1] - edges[0])
