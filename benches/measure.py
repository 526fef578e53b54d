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


def window_segments(time, signal, start, stop):
    """Each sample interval clipped to start..stop, as (t0, t1, v0, v1) with the signal interpolated at its ends."""
    for i in range(1, len(time)):
        t0, t1 = max(time[i - 1], start), min(time[i], stop)
        if t1 <= t0:
            continue
        span = time[i] - time[i - 1]
        v0 = signal[i - 1] + (signal[i] - signal[i - 1]) * (t0 - time[i - 1]) / span
        v1 = signal[i - 1] + (signal[i] - signal[i - 1]) * (t1 - time[i - 1]) / span
        yield t0, t1, v0, v1


def average_power(time, current, volts, start, stop):
    """Mean power drawn from a supply between start and stop; current flows out of the supply."""
    if not start < stop:
        raise MeasureError("empty power window")
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"power window {start:.3g} to {stop:.3g} s lies outside the run")
    charge = sum(0.5 * (i0 + i1) * (t1 - t0) for t0, t1, i0, i1 in window_segments(time, current, start, stop))
    power = volts * charge / (stop - start)
    if math.isnan(power):
        raise MeasureError("power is not a number")
    return power


def frequency(edges):
    """Mean frequency of a list of edges of one sense."""
    if len(edges) < 2:
        raise MeasureError("fewer than two edges")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def model_error_pct(transistor, model, step):
    """Largest difference between two phase-step responses, one (time, error) pair a reference cycle, as a
    percentage of the step; each response's times count from its own first cycle."""
    if not transistor or not model:
        raise MeasureError("an empty response")
    if len(transistor) != len(model):
        raise MeasureError(f"{len(transistor)} transistor cycles against {len(model)} model cycles")
    if len(transistor) < 2:
        raise MeasureError("fewer than two cycles to compare")
    values = [value for pair in transistor + model for value in pair] + [step]
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a response value is not a number")
    if step == 0:
        raise MeasureError("zero step")
    period = (transistor[-1][0] - transistor[0][0]) / (len(transistor) - 1)
    if period <= 0:
        raise MeasureError("the transistor cycles do not advance in time")
    worst = 0.0
    for (t_transistor, e_transistor), (t_model, e_model) in zip(transistor, model):
        if abs((t_transistor - transistor[0][0]) - (t_model - model[0][0])) > 0.1 * period:
            raise MeasureError(f"model cycle at {t_model * 1e9:.2f} ns is not the transistor cycle at "
                               f"{t_transistor * 1e9:.2f} ns")
        worst = max(worst, abs(e_transistor - e_model))
    return 100 * worst / abs(step)


def mean_over(time, signal, start, stop):
    """Time average of a sampled signal between start and stop, by the trapezoidal rule."""
    if not start < stop:
        raise MeasureError("empty averaging window")
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"averaging window {start:.3g} to {stop:.3g} s lies outside the run")
    area = sum(0.5 * (v0 + v1) * (t1 - t0) for t0, t1, v0, v1 in window_segments(time, signal, start, stop))
    return area / (stop - start)


def cycle_charges(time, current, ref_edges, period):
    """Charge of a current in each reference cycle, from a quarter period before its edge to three quarters after."""
    if len(time) != len(current):
        raise MeasureError("time and current differ in length")
    if period <= 0:
        raise MeasureError("period is not positive")
    charges = []
    for edge in ref_edges:
        start, stop = edge - period / 4, edge + 3 * period / 4
        if time[0] > start or time[-1] < stop:
            raise MeasureError(f"cycle at {edge * 1e9:.2f} ns lies outside the run")
        charges.append(sum(0.5 * (i0 + i1) * (t1 - t0) for t0, t1, i0, i1 in window_segments(time, current, start, stop)))
    if not all(math.isfinite(charge) for charge in charges):
        raise MeasureError("a cycle's charge is not a number")
    return charges


def cycle_count(ref_edges, fb_edges, period):
    """Reference and fb edges from half a period before the first reference edge to half a period after the last,
    and the largest phase error. The loop has slipped if the counts differ or an error passes a quarter period."""
    if len(ref_edges) < 2:
        raise MeasureError(f"{len(ref_edges)} reference edges, at least 2 needed")
    start, stop = ref_edges[0] - period / 2, ref_edges[-1] + period / 2
    fb_inside = [edge for edge in fb_edges if start <= edge < stop]
    errors = [error for _, error in phase_errors(ref_edges, fb_edges)] if fb_edges else []
    worst = max((abs(error) for error in errors), default=math.inf)
    return dict(ref=len(ref_edges), fb=len(fb_inside), worst_error=worst,
                slipped=len(fb_inside) != len(ref_edges) or worst > period / 4)


def correction_gain(errors, charges, least_spread):
    """Least-squares slope of the pump's charge per cycle against that cycle's phase error (fb less reference),
    in amperes. A correcting loop pumps up while fb is late, so the slope is positive; a spread of errors
    below least_spread shows no sign."""
    if len(errors) != len(charges):
        raise MeasureError(f"{len(errors)} phase errors against {len(charges)} charges")
    if len(errors) < 3:
        raise MeasureError("fewer than three cycles")
    values = list(errors) + list(charges)
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a phase error or charge is not a number")
    spread = max(errors) - min(errors)
    if spread < least_spread:
        raise MeasureError(f"phase errors span {spread * 1e12:.2f} ps, under the {least_spread * 1e12:.2f} ps that "
                           f"shows the sign of the correction")
    mean_error = sum(errors) / len(errors)
    mean_charge = sum(charges) / len(charges)
    covariance = sum((e - mean_error) * (q - mean_charge) for e, q in zip(errors, charges))
    variance = sum((e - mean_error) ** 2 for e in errors)
    return covariance / variance
