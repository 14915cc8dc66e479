"""Spectrum and aperture delay of a coherent sine through the whole stage."""
import argparse
import math
import sys

import numpy

from measure.conversion import decision, falling_edges, trim_cycles
from measure.fft import SpectrumError, analyse, report
from measure.waveform import WaveformError, check_common_mode, read_wrdata, value_at

NAMES = ["vod", "phi2", "phi2e", "vid", "vref", "dhi", "dlo", "done", "rst_n", "phi1", "phi1e", "vocm",
         "vicm", "vcmi", "vdd"]
INPUT_START = 0.01            # V differential, first departure of the input from zero
POINTS_PER_PERIOD = 32        # input waveform points in the phase fit, per clock period


def sine_phase(times, values, omega):
    """Amplitude and phase of A cos(omega t + phase) fitted with an offset at a known frequency."""
    times = numpy.asarray(times)
    basis = numpy.column_stack([numpy.cos(omega * times), numpy.sin(omega * times), numpy.ones(len(times))])
    a, b, _ = numpy.linalg.lstsq(basis, numpy.asarray(values), rcond=None)[0]
    return math.hypot(a, b), math.atan2(-b, a)


def record(time, signals, samples):
    """Reconstructed (vres + d vref) / 2 at each of the first conversions after the input starts."""
    half = max(signals["vdd"]) / 2
    _, t_done = trim_cycles(time, signals, half)
    moving = [t for t, value in zip(time, signals["vid"]) if t > t_done and abs(value) > INPUT_START]
    if not moving:
        raise WaveformError("the input never leaves zero after the search")
    edges = falling_edges(time, signals["phi1e"], half)
    if len(edges) < 2:
        raise WaveformError("phi1e has fewer than two falling edges")
    period = edges[1] - edges[0]

    # CONVERSIONS
    # the first sample must lie a whole clock period after the sine starts, so the source's own
    # start-up is out of the record
    result = []
    for instant in falling_edges(time, signals["phi2e"], half):
        sampled = [edge for edge in edges if edge < instant]
        if not sampled or sampled[-1] < moving[0] + period:
            continue
        d = decision(time, signals, instant, half)
        vres = value_at(time, signals["vod"], instant)
        vref = value_at(time, signals["vref"], instant)
        result.append({"edge": sampled[-1], "instant": instant, "d": d, "vres": vres,
                       "estimate": (vres + d * vref) / 2})
        if len(result) == samples:
            break
    if len(result) < samples:
        raise WaveformError(f"only {len(result)} conversions after the input starts, {samples} needed")

    spacing = numpy.diff([entry["edge"] for entry in result])
    if numpy.max(numpy.abs(spacing - numpy.mean(spacing))) > 1e-12:
        raise WaveformError("phi1e edges of the record are not evenly spaced")
    return result, float(numpy.mean(spacing))


def aperture(time, signals, entries, period, figures):
    """Delay of the stage's sampling instant after the phi1e edge, from the phase of both sines."""
    omega = 2 * math.pi * figures["tone_bin"] / (figures["length"] * period)
    edges = [entry["edge"] for entry in entries]
    grid = numpy.arange(edges[0] - period, edges[-1] + period, period / POINTS_PER_PERIOD)
    _, input_phase = sine_phase(grid, [value_at(time, signals["vid"], t) for t in grid], omega)
    _, sample_phase = sine_phase(edges, [entry["estimate"] for entry in entries], omega)
    lag = math.remainder(sample_phase - input_phase, 2 * math.pi)
    return lag / omega


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.nyquist")
    parser.add_argument("waveform")
    parser.add_argument("--samples", type=int, default=48, help="conversions in the record")
    args = parser.parse_args(argv[1:])
    try:
        time, signals = read_wrdata(args.waveform, NAMES)
        entries, period = record(time, signals, args.samples)
        check_common_mode(time, signals, [entry["instant"] for entry in entries])
        figures = analyse([entry["estimate"] for entry in entries])
        delay = aperture(time, signals, entries, period, figures)
    except (WaveformError, SpectrumError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for entry in entries:
        print(f"sample: phi1e {entry['edge'] * 1e9:.3f} ns, d {entry['d']:+d}, residue {entry['vres']:+.5f} V, "
              f"input {entry['estimate']:+.5f} V")
    for line in report(figures):
        print(line)
    print(f"aperture_ns = {delay * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
