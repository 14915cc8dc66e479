"""Reading ngspice wrdata files."""
import math


class WaveformError(Exception):
    pass


def read_wrdata(path, names):
    """Return (time, {name: samples}) from a wrdata file written with one vector per name.

    wrdata writes a time column before every vector, so a row holds 2 * len(names) numbers.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read waveform {path}: {error.strerror}") from None

    time = []
    columns = {name: [] for name in names}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * len(names):
            raise WaveformError(f"{path}:{number}: expected {2 * len(names)} columns, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise WaveformError(f"{path}:{number}: nan or inf in the waveform")
        if time and values[0] < time[-1]:
            raise WaveformError(f"{path}:{number}: time runs backwards")
        time.append(values[0])
        for index, name in enumerate(names):
            columns[name].append(values[2 * index + 1])
    if len(time) < 10:
        raise WaveformError(f"{path}: only {len(time)} samples")
    return time, columns


def high_intervals(time, clock, threshold):
    """(start, end) of every interval in which the clock is above threshold, whole ones only."""
    intervals = []
    start = None
    for index in range(1, len(time)):
        was_high = clock[index - 1] > threshold
        is_high = clock[index] > threshold
        if is_high and not was_high:
            start = crossing(time, clock, index, threshold)
        elif was_high and not is_high and start is not None:
            intervals.append((start, crossing(time, clock, index, threshold)))
            start = None
    return intervals


def crossing(time, values, index, level):
    t0, t1 = time[index - 1], time[index]
    v0, v1 = values[index - 1], values[index]
    if v1 == v0:
        return t1
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, values, when):
    """Linear interpolation of a sampled signal."""
    if when <= time[0]:
        return values[0]
    if when >= time[-1]:
        return values[-1]
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span == 0:
        return values[high]
    return values[low] + (values[high] - values[low]) * (when - time[low]) / span


def mean_over(time, values, start, end):
    """Time-weighted mean over [start, end], by the trapezoid rule on the samples inside."""
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < end]
    points.append((end, value_at(time, values, end)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (end - start)


def check_common_mode(time, signals, instants, vcm=0.9):
    """Output common mode within VCM +- 50 mV and summing nodes within VCMI +- 20 mV at each instant."""
    for when in instants:
        output = value_at(time, signals["vocm"], when)
        summing = value_at(time, signals["vicm"], when)
        reference = value_at(time, signals["vcmi"], when)
        if abs(output - vcm) > 0.05:
            raise WaveformError(f"output common mode {output:.3f} V at {when:g} s is outside VCM +- 50 mV")
        if abs(summing - reference) > 0.02:
            raise WaveformError(f"input common mode {summing:.3f} V at {when:g} s is outside "
                                f"VCMI {reference:.3f} V +- 20 mV")
