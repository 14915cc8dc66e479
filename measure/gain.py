"""Static closed-loop gain error of the residue across the output range."""
import sys

from measure.waveform import (WaveformError, check_common_mode, high_intervals, mean_over, read_wrdata,
                              value_at)

FINAL_WINDOW = 2e-9
FINAL_GUARD = 0.5e-9
NOMINAL_GAIN = 2.0


def levels(time, signals, vdd):
    """Settled residue, input, reference and decision of every whole phi2."""
    result = []
    for start, end in high_intervals(time, signals["phi2"], vdd / 2):
        window = (end - FINAL_GUARD - FINAL_WINDOW, end - FINAL_GUARD)
        high = value_at(time, signals["dhi"], window[1]) > vdd / 2
        low = value_at(time, signals["dlo"], window[1]) > vdd / 2
        if high and low:
            raise WaveformError(f"both decisions high in the phase starting {start:g} s")
        result.append({"start": start,
                       "vout": mean_over(time, signals["vod"], *window),
                       "vin": value_at(time, signals["vid"], start),
                       "vref": mean_over(time, signals["vref"], *window),
                       "d": 1 if high else (-1 if low else 0)})
    return result


def slopes(records):
    """Gain error (fraction) of every pair of neighbouring levels that share a decision."""
    result = []
    for first, second in zip(records, records[1:]):
        if first["d"] != second["d"]:
            continue
        step = second["vin"] - first["vin"]
        if abs(step) < 1e-3:
            raise WaveformError(f"input did not move between {first['start']:g} and {second['start']:g} s")
        gain = (second["vout"] - first["vout"]) / step
        result.append({"d": first["d"], "vout": (first["vout"], second["vout"]),
                       "error": gain / NOMINAL_GAIN - 1})
    return result


def worst(entries):
    """The entry whose error is largest in magnitude."""
    if not entries:
        raise WaveformError("no pair of levels with the same decision")
    return max(entries, key=lambda entry: abs(entry["error"]))


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m measure.gain WAVEFORM", file=sys.stderr)
        return 2
    names = ["vod", "phi2", "vid", "vref", "dhi", "dlo", "vocm", "vicm", "vcmi"]
    try:
        time, signals = read_wrdata(argv[1], names)
        vdd = max(signals["phi2"])
        records = levels(time, signals, vdd)
        check_common_mode(time, signals, [record["start"] + 15e-9 for record in records])
        pairs = slopes(records)
        decisions = {record["d"] for record in records}
        if decisions != {-1, 0, 1}:
            raise WaveformError(f"levels cover decisions {sorted(decisions)}, not all three")
        largest = worst(pairs)
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for record in records:
        ideal = NOMINAL_GAIN * record["vin"] - record["d"] * record["vref"]
        print(f"level: vin {record['vin']:+.4f} V, d {record['d']:+d}, vout {record['vout']:+.5f} V, "
              f"ideal {ideal:+.5f} V")
    print(f"gain_err_pct = {largest['error'] * 100:.4f}")
    print(f"vout_low_v = {min(min(pair['vout']) for pair in pairs):.4f}")
    print(f"vout_high_v = {max(max(pair['vout']) for pair in pairs):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
