#!/usr/bin/env python3
"""Datasheet curves from a sign-off run and the long records beside it."""
import argparse
import csv
import glob
import math
import os
import re
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import gain, model_bench, model_fit, nyquist, settling  # noqa: E402
from measure.fft import SpectrumError, analyse, read_record  # noqa: E402
from measure.waveform import WaveformError, read_wrdata  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
SIZE = (6.0, 3.4)
DPI = 100


class PlotError(Exception):
    pass


def pyplot():
    """matplotlib only for the curves, so the table and the noise estimate run without it."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def need(path):
    if not os.path.exists(path):
        raise PlotError(f"missing {path}")
    return path


def figures_of(log):
    """name = number lines of a run or post log."""
    result = {}
    with open(need(log)) as handle:
        for line in handle:
            match = re.match(r"^([a-z0-9_]+) = ([-+0-9.eE]+)\s*$", line.strip())
            if match:
                result[match.group(1)] = float(match.group(2))
    return result


def worst_corner(run, row, largest=True):
    values = {}
    with open(need(os.path.join(run, "spec", "values.csv"))) as handle:
        for entry in csv.DictReader(handle):
            if entry["row"] == row and entry["where"] in CORNERS:
                values[entry["where"]] = float(entry["value"])
    if not values:
        raise PlotError(f"no {row} figures in {run}")
    pick = max if largest else min
    return pick(values, key=lambda corner: values[corner] if largest else abs(values[corner]))


def save(figure, folder, name):
    path = os.path.join(folder, name)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot().close(figure)
    print(f"wrote {path}")


# SETTLING
def plot_settling(run, folder):
    corner = worst_corner(run, "settle_time")
    time, signals = read_wrdata(need(os.path.join(run, "spec", "settle", corner, "settle.dat")),
                                settling.NAMES)
    worst = settling.worst_full_scale(settling.phases(time, signals, max(signals["phi2"])))
    start, end, final = worst["start"], worst["end"], worst["final"]
    # the settle bench stretches this phase for its final value, so only the first 25 ns are drawn
    shown = start + 25e-9
    ns = [(t - start) * 1e9 for t in time if start - 1e-9 <= t <= shown]
    vod = [v for t, v in zip(time, signals["vod"]) if start - 1e-9 <= t <= shown]
    error = [100 * (v - final) / abs(final) for v in vod]

    figure, (upper, lower) = pyplot().subplots(2, 1, figsize=(SIZE[0], 4.6), sharex=True)
    upper.plot(ns, vod, color="tab:blue")
    upper.set_ylabel("differential output (V)")
    upper.set_title(f"Full-scale step at {corner}, settled in {worst['t_settle'] * 1e9:.2f} ns")
    lower.plot(ns, error, color="tab:blue")
    for band in (0.2, -0.2):
        lower.axhline(band, color="tab:red", linewidth=0.8)
    lower.axvline(16, color="tab:gray", linestyle="--", linewidth=0.8)
    lower.set_ylim(-1, 1)
    lower.set_ylabel("error (% of final)")
    lower.set_xlabel("time from phi2 rising (ns)")
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
    save(figure, folder, "settling.png")


# GAIN ERROR
def plot_gain_error(run, folder):
    figure, axis = pyplot().subplots(figsize=SIZE)
    for corner in CORNERS:
        path = need(os.path.join(run, "spec", "gain", corner, "gain.dat"))
        names = ["vod", "phi2", "vid", "vref", "dhi", "dlo", "vocm", "vicm", "vcmi"]
        time, signals = read_wrdata(path, names)
        pairs = gain.slopes(gain.levels(time, signals, max(signals["phi2"])))
        middle = [sum(pair["vout"]) / 2 for pair in pairs]
        axis.plot(middle, [100 * pair["error"] for pair in pairs], marker="o", linestyle="none", label=corner)
    for limit in (0.7, -0.7):
        axis.axhline(limit, color="tab:red", linewidth=0.8)
    axis.set_xlabel("differential output, middle of the slope (V)")
    axis.set_ylabel("gain error (%)")
    axis.set_title("Static gain error between neighbouring levels")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, ncol=5, loc="upper center")
    save(figure, folder, "gain_error.png")


# OPEN-LOOP AND LOOP GAIN
def bode(path):
    data = numpy.loadtxt(need(path))
    return data[:, 0], data[:, 1], data[:, 3]


def plot_loop(run, folder):
    figure, (magnitude, phase) = pyplot().subplots(2, 1, figsize=(SIZE[0], 4.6), sharex=True)
    for corner, style in (("tt", "-"), ("ss_hot", "--")):
        frequency, gain_db, phase_deg = bode(os.path.join(run, "spec", "ota_ac", corner, "ota_ac.dat"))
        magnitude.semilogx(frequency, gain_db, style, color="tab:blue", label=f"OTA open loop, {corner}")
        phase.semilogx(frequency, phase_deg, style, color="tab:blue")
        frequency, gain_db, phase_deg = bode(os.path.join(run, "spec", "loop", corner, "loop.dat"))
        turns = numpy.round(phase_deg[0] / 360)
        magnitude.semilogx(frequency, gain_db, style, color="tab:orange", label=f"stage loop with C_U, {corner}")
        phase.semilogx(frequency, phase_deg - 360 * turns, style, color="tab:orange")
    magnitude.axhline(0, color="tab:gray", linewidth=0.8)
    magnitude.set_ylabel("gain (dB)")
    magnitude.set_ylim(-40, 80)
    magnitude.legend(fontsize=8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    save(figure, folder, "loop_gain.png")


# OFFSET OVER THE MISMATCH SAMPLES
def plot_offset(offset_run, folder):
    logs = sorted(glob.glob(os.path.join(offset_run, "spec", "offset", "tt_sample_*", "post.log")),
                  key=lambda path: int(re.search(r"sample_(\d+)", path).group(1)))
    if len(logs) != 64:
        raise PlotError(f"{len(logs)} offset samples in {offset_run}, 64 expected")
    before, after = [], []
    for log in logs:
        values = figures_of(log) | figures_of(os.path.join(os.path.dirname(log), "run.log"))
        if "offset_mv" not in values or "offset_raw_mv" not in values:
            raise PlotError(f"{log} lacks its offsets")
        before.append(abs(values["offset_raw_mv"]))
        after.append(values["offset_mv"])
    figure, axis = pyplot().subplots(figsize=SIZE)
    edges = numpy.arange(0, max(before) + 0.5, 0.25)
    axis.hist(before, bins=edges, alpha=0.6, label="before trim")
    axis.hist(after, bins=edges, alpha=0.8, label="after trim")
    axis.axvline(1.5, color="tab:red", linewidth=0.8)
    axis.set_xlabel("input-referred offset magnitude (mV)")
    axis.set_ylabel("samples")
    axis.set_title("Offset over 64 mismatch samples at tt")
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    save(figure, folder, "offset_trim.png")


# NEAR-NYQUIST SPECTRUM
def spectrum_db(samples):
    samples = numpy.asarray(samples) - numpy.mean(samples)
    power = numpy.abs(numpy.fft.rfft(samples)) ** 2
    power = numpy.maximum(power, power.max() * 1e-14)
    return 10 * numpy.log10(power / power.max())


def plot_nyquist(nyquist_run, model_run, folder):
    names = nyquist.NAMES
    time, signals = read_wrdata(need(os.path.join(nyquist_run, "nyquist.dat")), names)
    entries, _ = nyquist.record(time, signals, 48)
    circuit = [entry["estimate"] for entry in entries]
    vref = figures_of(os.path.join(model_run, "command.log")).get("vref_v")
    if vref is None:
        raise PlotError(f"no vref_v in {model_run}/command.log")
    # at a corner without a ratio error the model's runs share the nominal folder
    folders = [os.path.join(model_run, name) for name in ("model_corner", "model_nominal")]
    found = [folder for folder in folders if os.path.exists(os.path.join(folder, "nyquist.dat"))]
    if not found:
        raise PlotError(f"no model record nyquist.dat in {model_run}")
    record = model_bench.tone_record(os.path.join(found[0], "nyquist.dat"), 48)
    model = model_fit.plain(record, vref)
    figure, axis = pyplot().subplots(figsize=SIZE)
    for samples, label, marker in ((circuit, "transistors", "o"), (model, "model", "x")):
        figures = analyse(samples)
        level = spectrum_db(samples)
        axis.plot(numpy.arange(len(level)), level, marker=marker, linestyle="none",
                  label=f"{label}: SFDR {figures['sfdr_db']:.1f} dB, HD3 {figures['hd3_dbc']:.1f} dBc")
    axis.set_xlabel("bin (48 samples at 25 MS/s, tone in bin 23)")
    axis.set_ylabel("dB below the tone")
    axis.set_ylim(-110, 5)
    axis.set_title("12.0 MHz sine, 0.78 V peak differential, tt")
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    save(figure, folder, "nyquist.png")


# NOISE ESTIMATE
# ngspice has no periodic noise analysis, so the stage's noise is estimated from the OTA's .noise
# density and kT/C of the sampling capacitors, both referred to the stage input
BOLTZMANN = 1.380649e-23
UNIT_FF = 22.4                # MIM unit at tt (doc/cu_sweep.md)


def noise_estimate(noise_run, run):
    density = figures_of(os.path.join(noise_run, "run.log")).get("vn_nv_10meg")
    loop = figures_of(os.path.join(run, "spec", "loop", "tt", "run.log"))
    model = open(need(os.path.join(run, "spec", "model", "tt", "command.log"))).read()
    units = re.search(r"array: Cs (\d+), Cf (\d+), Cd (\d+) units a side", model)
    if density is None or "beta" not in loop or "fc_mhz" not in loop or not units:
        raise PlotError("the noise estimate lacks the OTA density, the loop's beta and crossover or the array")
    kelvin = 300.15
    sampling = (int(units.group(1)) + int(units.group(2))) * UNIT_FF * 1e-15
    ktc = 2 * BOLTZMANN * kelvin / sampling
    ota = (density * 1e-9) ** 2 / loop["beta"] ** 2 * math.pi / 2 * loop["fc_mhz"] * 1e6 / 4
    total = math.sqrt(ktc + ota)
    print(f"noise_ota_density_nv = {density:.3f}")
    print(f"noise_ktc_uv = {math.sqrt(ktc) * 1e6:.1f}")
    print(f"noise_ota_uv = {math.sqrt(ota) * 1e6:.1f}")
    print(f"noise_total_uv = {total * 1e6:.1f}")


# FIGURE TABLE
# every row of the stage's configuration as the run judged it, with the OTA that its bench held
NO_OTA = {"switch", "comparator", "comparator_offset", "subadc", "logic", "flow"}


def figure_table(run, folder):
    import tomllib
    rows = []
    for path in ("signoff/ronresidue.limits.toml", "signoff/ronresidue.toml"):
        with open(need(path), "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    bench_of = {row["about"]: row["figure"].split(".")[0] for row in rows}
    lines = ["| Figure | Limit | Worst | Where | Range | Bench | OTA | Status |",
             "|---|---|---|---|---|---|---|---|"]
    with open(need(os.path.join(run, "spec", "table.md"))) as handle:
        for line in handle:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) != 8 or cells[0] in ("Row", "---"):
                continue
            about, limit, worst, unit, where, least, greatest, status = cells
            if about not in bench_of:
                raise PlotError(f"no row of the configuration reads '{about}'")
            bench = bench_of[about]
            ota = "none" if bench in NO_OTA else "extracted"
            limit = limit if limit == "no limit" else f"{limit} {unit}"
            lines.append(f"| {about} | {limit} | {worst} {unit} | {where} | {least} to {greatest} | "
                         f"{bench} | {ota} | {status} |")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "figures.md")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="a sign-off run of signoff/ronresidue.toml")
    parser.add_argument("--offset", required=True, help="the 64-sample offset run at tt")
    parser.add_argument("--nyquist", required=True, help="a near-Nyquist run folder at tt")
    parser.add_argument("--model", required=True, help="the model bench's run folder at tt")
    parser.add_argument("--noise", required=True, help="the noise bench's run folder at tt")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    try:
        figure_table(args.run, "build/datasheet")
        plot_settling(args.run, args.out)
        plot_gain_error(args.run, args.out)
        plot_loop(args.run, args.out)
        plot_offset(args.offset, args.out)
        plot_nyquist(args.nyquist, args.model, args.out)
        noise_estimate(args.noise, args.run)
    except (PlotError, WaveformError, SpectrumError, model_bench.BenchError, model_fit.FitError, OSError,
            ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
