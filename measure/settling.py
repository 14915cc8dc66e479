"""Settling time of the residue in each amplifying phase."""
import sys

from measure import waveform
from measure.waveform import WaveformError, high_intervals, mean_over, read_wrdata, value_at

FINAL_WINDOW = 2e-9           # averaged just before phi2 falls
FINAL_GUARD = 0.5e-9          # kept clear of the falling edge
FULL_SCALE_MIN = 0.6          # a residue this large counts as a full-scale step
NAMES = ["vod", "phi2", "vocm", "vicm", "vcmi"]


def settle_time(time, signal, start, end, tolerance):
    """Seconds from start until the signal stays within tolerance (a fraction) of its final value.

    The final value is the mean over FINAL_WINDOW ending FINAL_GUARD before end.
    """
    if end - start <= FINAL_WINDOW + FINAL_GUARD:
        raise WaveformError(f"phase from {start:g} to {end:g} s is too short for a final value")
    final = mean_over(time, signal, end - FINAL_GUARD - FINAL_WINDOW, end - FINAL_GUARD)
    band = tolerance * abs(final)
    last_outside = start
    for t, value in zip(time, signal):
        if start <= t <= end - FINAL_GUARD and abs(value - final) > band:
            last_outside = t
    if last_outside > end - FINAL_GUARD - FINAL_WINDOW:
        raise WaveformError(f"residue still moving at the end of the phase starting {start:g} s")
    return last_outside - start, final


def phases(time, signals, vdd):
    """Every whole phi2 with its final residue and the residue of the phase before."""
    result = []
    previous = None
    for start, end in high_intervals(time, signals["phi2"], vdd / 2):
        seconds, final = settle_time(time, signals["vod"], start, end, 0.002)
        result.append({"start": start, "end": end, "t_settle": seconds, "final": final,
                       "previous": previous, "vod_at_start": value_at(time, signals["vod"], start)})
        previous = final
    return result


def worst_full_scale(records):
    """The slowest full-scale step that follows a residue of the opposite sign."""
    steps = [record for record in records
             if abs(record["final"]) >= FULL_SCALE_MIN and record["previous"] is not None
             and record["previous"] * record["final"] < 0]
    if not steps:
        raise WaveformError("no full-scale step after a residue of the opposite sign")
    return max(steps, key=lambda record: record["t_settle"])


def check_common_mode(time, signals, records, vcm):
    """Both common modes near the end of every phase, where the residue has settled."""
    waveform.check_common_mode(time, signals, [record["end"] - FINAL_GUARD for record in records], vcm)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m measure.settling WAVEFORM", file=sys.stderr)
        return 2
    try:
        time, signals = read_wrdata(argv[1], NAMES)
        vdd = max(signals["phi2"])
        records = phases(time, signals, vdd)
        check_common_mode(time, signals, records, 0.9)
        worst = worst_full_scale(records)
        small = [record for record in records if abs(record["final"]) < FULL_SCALE_MIN]
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for index, record in enumerate(records):
        print(f"phase {index}: start {record['start'] * 1e9:.2f} ns, final {record['final']:+.4f} V, "
              f"settled in {record['t_settle'] * 1e9:.2f} ns")
    print(f"t_settle_ns = {worst['t_settle'] * 1e9:.3f}")
    print(f"step_v = {abs(worst['final']):.4f}")
    print(f"vod_at_phi2_mv = {max(abs(record['vod_at_start']) for record in records) * 1e3:.3f}")
    if small:
        print(f"t_settle_small_ns = {max(record['t_settle'] for record in small) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
