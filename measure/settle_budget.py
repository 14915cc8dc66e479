"""Settling budget of the slowest full-scale step, fitted from the settle bench's waveform."""
import math
import sys

from measure.settling import FINAL_GUARD, NAMES, phases, worst_full_scale
from measure.waveform import WaveformError, read_wrdata, value_at

SLOPE_WINDOW = 1e-9           # s, wide enough that the feedthrough jump at the phase start is no slew
SLEW_FRACTION = 0.8           # of the peak windowed slope, the span of slewing
LINEAR_BAND = (0.10, 0.01)    # error as a fraction of the step
TAIL_BAND = (0.01, 0.001)


def time_constant(time, error, upper, lower):
    """Least-squares fit of ln(error) against time where upper >= error >= lower, after the last upper."""
    entered = max((index for index, value in enumerate(error) if value > upper), default=-1) + 1
    points = [(t, math.log(value)) for t, value in zip(time[entered:], error[entered:]) if value >= lower]
    if len(points) < 5:
        raise WaveformError(f"too few samples with the error between {lower:g} and {upper:g} of the step")
    count = len(points)
    mean_t = sum(t for t, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    slope = sum((t - mean_t) * (y - mean_y) for t, y in points) / sum((t - mean_t) ** 2 for t, _ in points)
    if slope >= 0:
        raise WaveformError(f"the error does not decay between {lower:g} and {upper:g} of the step")
    return -1 / slope


def budget(time, vod, record):
    """Start of slewing, its span and rate, linear and tail time constants of one phase."""
    start, end, final = record["start"], record["end"], record["final"]
    inside = [index for index, t in enumerate(time) if start <= t <= end - FINAL_GUARD]
    times = [time[index] - start for index in inside]
    values = [vod[index] for index in inside]
    step = final - values[0]
    if abs(step) < 1e-3:
        raise WaveformError(f"no step in the phase starting {start:g} s")
    error = [abs((final - value) / step) for value in values]

    half = SLOPE_WINDOW / 2
    slopes = []
    for t in times:
        if t - half < times[0] or t + half > times[-1]:
            continue
        slope = abs(value_at(times, values, t + half) - value_at(times, values, t - half)) / SLOPE_WINDOW
        slopes.append((t, slope))
    if not slopes:
        raise WaveformError(f"the phase starting {start:g} s is shorter than the slope window")
    peak = max(slope for _, slope in slopes)
    fast = [t for t, slope in slopes if slope >= SLEW_FRACTION * peak]
    return {"start": fast[0],
            "slew": fast[-1] - fast[0],
            "slew_rate": peak,
            "linear": time_constant(times, error, *LINEAR_BAND),
            "tail": time_constant(times, error, *TAIL_BAND),
            "settle": record["t_settle"]}


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m measure.settle_budget WAVEFORM", file=sys.stderr)
        return 2
    try:
        time, signals = read_wrdata(argv[1], NAMES)
        worst = worst_full_scale(phases(time, signals, max(signals["phi2"])))
        result = budget(time, signals["vod"], worst)
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"step_v = {worst['final'] - worst['vod_at_start']:+.4f}")
    print(f"t_start_ns = {result['start'] * 1e9:.3f}")
    print(f"t_slew_ns = {result['slew'] * 1e9:.3f}")
    print(f"slew_rate_v_per_ns = {result['slew_rate'] * 1e-9:.4f}")
    print(f"tau_linear_ns = {result['linear'] * 1e9:.3f}")
    print(f"tau_tail_ns = {result['tail'] * 1e9:.3f}")
    print(f"t_settle_ns = {result['settle'] * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
