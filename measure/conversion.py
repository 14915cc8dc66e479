"""Reconstruction error, trim cycles and power of the whole stage from a function run."""
import sys

from measure.waveform import (WaveformError, check_common_mode, crossing, mean_over, read_wrdata,
                              value_at)

FULL_SCALE = 1.6              # differential peak to peak, V
BITS = 8
NAMES = ["vod", "phi2", "phi2e", "vid", "vref", "dhi", "dlo", "done", "rst_n", "phi1", "vocm",
         "vicm", "vcmi", "supply", "vdd"]


def rising_edges(time, signal, level):
    return [crossing(time, signal, index, level) for index in range(1, len(time))
            if signal[index - 1] <= level < signal[index]]


def falling_edges(time, signal, level):
    return [crossing(time, signal, index, level) for index in range(1, len(time))
            if signal[index - 1] > level >= signal[index]]


def trim_cycles(time, signals, half):
    """Clock cycles from the first phi1 edge after reset release to the edge that raised done."""
    releases = rising_edges(time, signals["rst_n"], half)
    dones = rising_edges(time, signals["done"], half)
    if not releases:
        raise WaveformError("reset is never released")
    if not dones:
        raise WaveformError("done never rises")
    clocks = [edge for edge in rising_edges(time, signals["phi1"], half) if releases[0] < edge <= dones[0]]
    if not clocks:
        raise WaveformError("no clock edge between reset release and done")
    return len(clocks), dones[0]


def decision(time, signals, instant, half):
    """The sub-ADC's d in {-1, 0, +1} at an instant; both flags high is an error."""
    high = value_at(time, signals["dhi"], instant) > half
    low = value_at(time, signals["dlo"], instant) > half
    if high and low:
        raise WaveformError(f"both decisions high at {instant:g} s")
    return 1 if high else (-1 if low else 0)


def conversions(time, signals, half, after):
    """Each residue that the next stage samples (phi2e falling) after the given time."""
    samples = falling_edges(time, signals["phi1"], half)
    result = []
    for instant in falling_edges(time, signals["phi2e"], half):
        if instant <= after:
            continue
        sampled = [edge for edge in samples if edge < instant]
        if not sampled:
            continue
        d = decision(time, signals, instant, half)
        vin = value_at(time, signals["vid"], sampled[-1])
        vres = value_at(time, signals["vod"], instant)
        vref = value_at(time, signals["vref"], instant)
        estimate = (vres + d * vref) / 2
        result.append({"instant": instant, "vin": vin, "d": d, "vres": vres,
                       "error_lsb": (estimate - vin) / (FULL_SCALE / 2 ** BITS)})
    return result


OFFSET_NAMES = ["vod", "phi2e", "phi1", "done", "rst_n", "dhi", "dlo", "trim4", "trim3", "trim2", "trim1",
                "trim0", "vocm", "vicm", "vcmi"]


def offset_main(path):
    """Input-referred offset of the zero-input conversions after the search."""
    try:
        time, signals = read_wrdata(path, OFFSET_NAMES)
        half = max(signals["phi1"]) / 2
        cycles, t_done = trim_cycles(time, signals, half)
        signals["vid"] = [0.0] * len(time)
        signals["vref"] = [0.0] * len(time)
        records = conversions(time, signals, half, t_done + 40e-9)
        if len(records) < 2:
            raise WaveformError(f"only {len(records)} conversions after the search")
        check_common_mode(time, signals, [record["instant"] for record in records])
        if any(record["d"] != 0 for record in records):
            raise WaveformError("a zero-input conversion did not decide d = 0")
        code = sum(2 ** bit for bit in range(5) if value_at(time, signals[f"trim{bit}"], time[-1]) > half)
        last = records[-1]["instant"]
        output_cm = value_at(time, signals["vocm"], last)
        summing_cm = value_at(time, signals["vicm"], last) - value_at(time, signals["vcmi"], last)
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for record in records:
        print(f"conversion: residue {record['vres'] * 1e3:+.3f} mV")
    print(f"offset_mv = {max(abs(record['vres']) for record in records) / 2 * 1e3:.4f}")
    print(f"trim_cycles = {cycles}")
    print(f"trim_code = {code}")
    print(f"vocm_v = {output_cm:.4f}")
    print(f"vicm_offset_mv = {summing_cm * 1e3:+.2f}")
    return 0


def main(argv):
    if len(argv) == 3 and argv[1] == "--offset":
        return offset_main(argv[2])
    if len(argv) != 2:
        print("usage: python3 -m measure.conversion [--offset] WAVEFORM", file=sys.stderr)
        return 2
    try:
        time, signals = read_wrdata(argv[1], NAMES)
        half = max(signals["vdd"]) / 2
        cycles, t_done = trim_cycles(time, signals, half)
        records = conversions(time, signals, half, t_done + 80e-9)
        if len(records) < 9:
            raise WaveformError(f"only {len(records)} conversions after the search")
        check_common_mode(time, signals, [record["instant"] for record in records])
        decisions = {record["d"] for record in records}
        if decisions != {-1, 0, 1}:
            raise WaveformError(f"conversions cover decisions {sorted(decisions)}, not all three")
        start, end = records[0]["instant"] - 40e-9, records[-1]["instant"]
        power = mean_over(time, signals["supply"], start, end) * mean_over(time, signals["vdd"], start, end)
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for record in records:
        print(f"conversion: vin {record['vin']:+.4f} V, d {record['d']:+d}, residue {record['vres']:+.5f} V, "
              f"error {record['error_lsb']:+.3f} LSB")
    worst = max(records, key=lambda record: abs(record["error_lsb"]))
    print(f"err_lsb = {abs(worst['error_lsb']):.4f}")
    print(f"trim_cycles = {cycles}")
    print(f"power_mw = {power * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
