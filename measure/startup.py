"""Time from the start of the supply ramp until bias and common modes stay in their bands."""
import sys

from measure.waveform import WaveformError, high_intervals, read_wrdata, value_at

NAMES = ["vdd", "phi2", "vocm", "vicm", "vcmi", "vbn", "vcn", "vcp", "vbp", "vcmfb"]
BIAS = ["vcmi", "vbn", "vcn", "vcp", "vbp", "vcmfb"]
BIAS_BAND = 0.005             # V from the value at the last check
SETTLE_GUARD = 2e-9           # before phi2 falls, where the common modes are read


def ready_time(time, signals):
    """First check time after the last failing one, checks read near the end of every phi2."""
    vdd = signals["vdd"][-1]
    phases = high_intervals(time, signals["phi2"], vdd / 2)
    if len(phases) < 3:
        raise WaveformError(f"only {len(phases)} whole phi2 phases in the run")
    # The run may end on a clock edge, whose kick on the cascode biases is no start-up error, so
    # the final values are read at the last check, in the same phase as every other check.
    last = phases[-1][1] - SETTLE_GUARD
    finals = {name: value_at(time, signals[name], last) for name in BIAS}
    checks = []
    for start, end in phases:
        when = end - SETTLE_GUARD
        bad = abs(value_at(time, signals["vocm"], when) - 0.9) > 0.05
        bad |= abs(value_at(time, signals["vicm"], when) - value_at(time, signals["vcmi"], when)) > 0.02
        bad |= any(abs(value_at(time, signals[name], when) - finals[name]) > BIAS_BAND for name in BIAS)
        checks.append((when, bad))
    if checks[-1][1] or checks[-2][1]:
        raise WaveformError("still outside the bands at the end of the run")
    ready = checks[0][0]
    for (when, bad), (following, _) in zip(checks, checks[1:]):
        if bad:
            ready = following
    return ready


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m measure.startup WAVEFORM", file=sys.stderr)
        return 2
    try:
        time, signals = read_wrdata(argv[1], NAMES)
        ready = ready_time(time, signals)
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"t_ready_ns = {ready * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
