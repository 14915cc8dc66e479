"""Coherent FFT of a sampled sine: SFDR, SNDR, ENOB and the low harmonics."""
import math
import sys

import numpy

# a tone this far from a whole number of cycles leaks about -66 dBc into the bins two away,
# where HD3 of 23 cycles in 48 lands
COHERENCE_CYCLES = 1e-3


class SpectrumError(Exception):
    pass


def harmonic_bin(tone_bin, order, length):
    """Bin of a harmonic after aliasing into 0..N/2."""
    folded = (order * tone_bin) % length
    return min(folded, length - folded)


def fitted_cycles(samples, tone_bin, orders=7):
    """Cycles in the record from a sine fit with free frequency, started at the tone's bin.

    The fit carries the harmonics up to the given order. Without them HD3 of -40 dBc moved the
    fitted frequency of 23 cycles in 48 by about 1e-3 cycles, which reads as a record that is not coherent.
    """
    length = len(samples)
    index = numpy.arange(length)
    orders = numpy.arange(1, max(1, min(orders, (length - 1) // 2)) + 1)

    def fit(cycles):
        phase = 2 * math.pi * cycles * numpy.outer(index, orders) / length
        basis = numpy.hstack([numpy.cos(phase), numpy.sin(phase), numpy.ones((length, 1))])
        coefficients = numpy.linalg.lstsq(basis, samples, rcond=None)[0]
        return phase, coefficients

    def residual(cycles):
        phase, coefficients = fit(cycles)
        basis = numpy.hstack([numpy.cos(phase), numpy.sin(phase), numpy.ones((length, 1))])
        return float(numpy.sum((samples - basis @ coefficients) ** 2))

    # COARSE SCAN
    grid = numpy.linspace(tone_bin - 0.5, tone_bin + 0.5, 201)
    cycles = float(grid[numpy.argmin([residual(point) for point in grid])])

    # GAUSS-NEWTON
    count = len(orders)
    for _ in range(20):
        phase, coefficients = fit(cycles)
        cosine, sine = numpy.cos(phase), numpy.sin(phase)
        a, b = coefficients[:count], coefficients[count:2 * count]
        model = cosine @ a + sine @ b + coefficients[-1]
        slope = (2 * math.pi * index / length) * ((-sine * orders) @ a + (cosine * orders) @ b)
        basis = numpy.column_stack([cosine, sine, numpy.ones(length), slope])
        step = float(numpy.linalg.lstsq(basis, samples - model, rcond=None)[0][-1])
        cycles += step
        if abs(step) < 1e-9:
            break
    return cycles


def analyse(samples, tone_bin=None):
    """Figures of a coherent record; the tone's bin is the largest one unless it is given."""
    samples = numpy.asarray(samples, dtype=float)
    if samples.ndim != 1:
        raise SpectrumError("the record must be one column of samples")
    length = len(samples)
    if length < 8:
        raise SpectrumError(f"only {length} samples")
    if not numpy.all(numpy.isfinite(samples)):
        raise SpectrumError("nan or inf in the record")

    spectrum = numpy.fft.rfft(samples) / length
    amplitudes = 2 * numpy.abs(spectrum)
    amplitudes[0] /= 2
    if length % 2 == 0:
        amplitudes[-1] /= 2
    power = amplitudes ** 2 / 2

    if tone_bin is None:
        tone_bin = int(numpy.argmax(amplitudes[1:])) + 1
    if not 0 < tone_bin < length / 2:
        raise SpectrumError(f"tone in bin {tone_bin} of a {length}-sample record, not between DC and N/2")
    if amplitudes[tone_bin] == 0:
        raise SpectrumError("no tone in the record")
    if math.gcd(tone_bin, length) != 1:
        raise SpectrumError(f"{tone_bin} cycles in {length} samples share a factor, so harmonics fold onto "
                            "the tone's own bins")

    cycles = fitted_cycles(samples, tone_bin)
    if abs(cycles - tone_bin) > COHERENCE_CYCLES:
        raise SpectrumError(f"record is not coherent: {cycles:.4f} cycles in {length} samples")

    # FIGURES
    others = power.copy()
    others[[0, tone_bin]] = 0
    spur_bin = int(numpy.argmax(others))
    hd2_bin = harmonic_bin(tone_bin, 2, length)
    hd3_bin = harmonic_bin(tone_bin, 3, length)

    def dbc(value):
        return 10 * math.log10(value / power[tone_bin]) if value > 0 else -math.inf

    sndr = -dbc(float(numpy.sum(others)))
    return {"length": length, "tone_bin": tone_bin, "cycles": cycles,
            "amplitude": float(amplitudes[tone_bin]),
            "phase": float(numpy.angle(spectrum[tone_bin])),
            "sfdr_db": -dbc(others[spur_bin]), "spur_bin": spur_bin,
            "hd2_bin": hd2_bin, "hd2_dbc": dbc(power[hd2_bin]),
            "hd3_bin": hd3_bin, "hd3_dbc": dbc(power[hd3_bin]),
            "sndr_db": sndr, "enob": (sndr - 1.76) / 6.02}


def read_record(path):
    """One sample a line; blank lines and lines starting with # are skipped."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SpectrumError(f"cannot read record {path}: {error.strerror}") from None
    samples = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        try:
            samples.append(float(text))
        except ValueError:
            raise SpectrumError(f"{path}:{number}: not a number in '{text}'") from None
    if not samples:
        raise SpectrumError(f"{path}: no samples")
    return samples


def report(figures):
    return [f"tone_bin = {figures['tone_bin']}",
            f"amplitude_v = {figures['amplitude']:.6g}",
            f"sfdr_db = {figures['sfdr_db']:.3f}",
            f"spur_bin = {figures['spur_bin']}",
            f"hd2_dbc = {figures['hd2_dbc']:.3f}",
            f"hd3_dbc = {figures['hd3_dbc']:.3f}",
            f"sndr_db = {figures['sndr_db']:.3f}",
            f"enob = {figures['enob']:.3f}"]


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m measure.fft RECORD", file=sys.stderr)
        return 2
    try:
        figures = analyse(read_record(argv[1]))
    except SpectrumError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
