"""Stage model bench: block runs at the corner, the model's parameters from them, the model in Icarus."""
import concurrent.futures
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from measure import fft, gain, model_fit, settle_budget, settling
from measure.fft import SpectrumError
from measure.model_fit import FitError
from measure.waveform import WaveformError, check_common_mode, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "stage_model.sv"
TESTBENCH = ROOT / "benches" / "model_tb.sv"

# deck, and the file that it writes or None for its log alone; longest first, so the workers finish
# together
DECKS = {"settle": ("benches/settle.sp", "settle.dat"),
         "gain": ("benches/gain.sp", "gain.dat"),
         "ota": ("benches/model_ota.sp", None),
         "sampling": ("benches/model_sampling.sp", None),
         "caps": ("benches/model_caps.sp", None),
         "trim": ("benches/trim.sp", None)}
GAIN_NAMES = ["vod", "phi2", "vid", "vref", "dhi", "dlo", "vocm", "vicm", "vcmi"]
MODEL_NAMES = ["vod", "phi2", "vid", "vref", "dhi", "dlo"]
LOG_ERRORS = re.compile(r"(?m)^\s*(Error|ERROR|Fatal|FATAL)\b|^error:|simulation\(s\) aborted|"
                        r"Timestep too small|Transient op|failed!|no such vector|Unable to open")

# SFDR RECORD
# 1.0 Vpp differential near Nyquist; 491 is prime, so every harmonic folds onto its own bin
TONE = {"amplitude": 0.5, "bin": 491, "length": 1024}
# the near-Nyquist record of the transistors: 23 cycles in 48 samples, 0.78 V peak
NYQUIST = {"amplitude": 0.78, "bin": 23, "length": 48}
WARM = 4                      # conversions before a record
BACK_END_BITS = 7
SECONDS = {}                  # wall time of each deck
# the settling fit needs a full-scale step of each sign after one of the other, which the settle
# deck's first three phases give, so its run stops after them (phi2 falls at 349 ns)
STOP = {"settle": "360n"}


class BenchError(Exception):
    pass


def defined_cells(text):
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


def compose(deck, header, netlist, cells, stop=None):
    """The deck behind the corner's header and the bench's cells, without its own copies of those cells.

    A stop time replaces the end of the deck's transient run.
    """
    lines = (ROOT / deck).read_text().splitlines()
    result = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    if stop is not None:
        runs = [index for index, line in enumerate(lines) if re.match(r"\s*tran\s", line)]
        if len(runs) != 1:
            raise BenchError(f"{deck}: {len(runs)} transient runs, so its stop time can't be set")
        fields = lines[runs[0]].split()
        if len(fields) < 3:
            raise BenchError(f"{deck}: no stop time in '{lines[runs[0]].strip()}'")
        fields[2] = stop
        lines[runs[0]] = " ".join(fields)
    for line in lines[1:]:
        match = re.match(r'\s*\.include\s+"?([^"\s]+)"?\s*$', line, re.I)
        if match:
            path = ROOT / match[1]
            if not path.is_file():
                raise BenchError(f"{deck}: {match[1]} is not a file")
            defined = defined_cells(path.read_text())
            if defined and defined <= cells:
                continue
            line = f'.include "{path}"'
        result.append(line)
    return "\n".join(result) + "\n"


def simulate(name, folder, header, netlist, cells):
    deck, written = DECKS[name]
    place = folder / name
    place.mkdir(parents=True, exist_ok=True)
    (place / "run.sp").write_text(compose(deck, header, netlist, cells, STOP.get(name)))
    started = time.monotonic()
    with open(place / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    SECONDS[name] = time.monotonic() - started
    text = (place / "run.log").read_text(errors="replace")
    if done.returncode:
        raise BenchError(f"ngspice exited with {done.returncode} on {deck}; see {place / 'run.log'}")
    problem = LOG_ERRORS.search(text)
    if problem:
        line = text[problem.start():].splitlines()[0].strip()
        raise BenchError(f"ngspice on {deck}: {line}; see {place / 'run.log'}")
    if written and not (place / written).is_file():
        raise BenchError(f"{deck} wrote no {written}; see {place / 'run.log'}")
    return text


def run_decks(folder, header, netlist, cells, jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(simulate, name, folder, header, netlist, cells) for name in DECKS}
        return {name: future.result() for name, future in futures.items()}


# BLOCK FIGURES

def transistor_gain(folder):
    time_, signals = read_wrdata(folder / "gain" / "gain.dat", GAIN_NAMES)
    records = gain.levels(time_, signals, max(signals["phi2"]))
    check_common_mode(time_, signals, [record["start"] + 15e-9 for record in records])
    if {record["d"] for record in records} != {-1, 0, 1}:
        raise WaveformError("the gain deck's levels do not cover all three decisions")
    return gain.worst(gain.slopes(records))["error"]


def settling_budget(folder):
    time_, signals = read_wrdata(folder / "settle" / "settle.dat", settling.NAMES)
    records = settling.phases(time_, signals, max(signals["phi2"]))
    settling.check_common_mode(time_, signals, records, 0.9)
    return settle_budget.budget(time_, signals["vod"], settling.worst_full_scale(records))


def capacitances(text):
    values = model_fit.figures(text)
    names = {"input": "c_input_f", "reference": "c_reference_f", "feedback": "c_feedback_f",
             "total": "c_total_f"}
    missing = [printed for printed in [*names.values(), "vref_v"] if printed not in values]
    if missing:
        raise FitError(f"the capacitance deck printed no {', '.join(missing)}")
    return {name: values[printed] for name, printed in names.items()}, values["vref_v"]


def ota_levels(text):
    levels = model_fit.records(text, "level")
    trims = model_fit.records(text, "trim")
    if len(levels) < 9 or len(trims) != 1:
        raise FitError(f"the OTA deck printed {len(levels)} levels and {len(trims)} trim lines")
    for record in levels:
        if {"vod", "vid"} - record.keys():
            raise FitError("an OTA level lacks vod or vid")
    if {"code_0", "code_31"} - trims[0].keys():
        raise FitError("the OTA deck's trim line lacks code_0 or code_31")
    return sorted((record["vod"], record["vid"]) for record in levels), trims[0]


def parameters(fitted):
    """The model's parameter list, in its own units (V, ns, fF)."""
    network, sampling, budget = fitted["network"], fitted["sampling"], fitted["budget"]
    values = {"VREF": fitted["vref"],
              "APERTURE": sampling["delay_0"] * 1e9, "DELAY_SLOPE": sampling["delay_1"] * 1e9,
              "DELAY_CURVE": sampling["delay_2"] * 1e9, "DELAY_CUBE": sampling["delay_3"] * 1e9,
              "DELAY_QUARTIC": sampling["delay_4"] * 1e9,
              "ERROR_INNER": sampling["error_inner"], "ERROR_OUTER": sampling["error_outer"],
              "ERROR_STEP": sampling["error_step"],
              "CS": network["cs"] * 1e15, "CF": network["cf"] * 1e15, "CD": network["cd"] * 1e15,
              "CU": network["cu"] * 1e15, "CP": network["cp"] * 1e15,
              "T_START": budget["start"] * 1e9, "SLEW_RATE": budget["slew_rate"] * 1e-9,
              "TAU_LINEAR": budget["linear"] * 1e9, "TAU_TAIL": budget["tail"] * 1e9,
              "OFFSET": fitted["offset"], "TRIM_LSB": fitted["trim_lsb"]}
    for index, value in enumerate(fitted["inverse_gain"]):
        values[f"INV_GAIN_{index}"] = value
    return values


# MODEL RUNS

def icarus(folder, values, cratio, runs):
    """Compile the model at a ratio error and run it once for each (name, plusargs)."""
    place = folder / f"model_{'nominal' if cratio == 0 else 'corner'}"
    place.mkdir(parents=True, exist_ok=True)
    (place / "stage_parameters.svh").write_text(
        ",\n".join(f"      .{name}({value:.9e})" for name, value in values.items()) + "\n")
    compiled = place / "model.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-I", str(place), f"-Pmodel_tb.CRATIO={cratio:.9e}", "-o",
               str(compiled), str(TESTBENCH), str(MODEL)]
    done = subprocess.run(command, capture_output=True, text=True)
    (place / "compile.log").write_text(done.stdout + done.stderr)
    if done.returncode or not compiled.is_file():
        raise BenchError(f"iverilog failed on the model; see {place / 'compile.log'}")
    outputs = {}
    for name, arguments in runs:
        output = place / f"{name}.dat"
        output.unlink(missing_ok=True)
        done = subprocess.run(["vvp", "-n", str(compiled), f"+out={output}", *arguments],
                              capture_output=True, text=True, cwd=place)
        (place / f"{name}.log").write_text(done.stdout + done.stderr)
        if done.returncode or "model_tb: done" not in done.stdout or not output.is_file():
            raise BenchError(f"the model's {name} run failed; see {place / (name + '.log')}")
        outputs[name] = output
    return outputs


def model_gain(path):
    time_, signals = read_wrdata(path, MODEL_NAMES)
    records = gain.levels(time_, signals, max(signals["phi2"]))
    if len(records) != 9 or {record["d"] for record in records} != {-1, 0, 1}:
        raise WaveformError(f"the model gave {len(records)} levels, not the gain bench's nine "
                            "over all three decisions")
    return gain.worst(gain.slopes(records))["error"]


def tone_record(path, length):
    entries = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        try:
            entries.append((int(words[0]), float(words[1])))
        except (ValueError, IndexError):
            raise BenchError(f"{path}:{number}: not a decision and a residue: '{line}'") from None
    if len(entries) != length:
        raise BenchError(f"{path} holds {len(entries)} conversions, not {length}")
    return entries


def tone_arguments(tone):
    return ["+mode=tone", f"+amplitude={tone['amplitude']}", f"+bin={tone['bin']}",
            f"+length={tone['length']}", f"+warm={WARM}"]


# REPORT

def run(environment):
    folder = Path(environment["SIGNOFF_DIR"])
    header, netlist = Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"])
    cratio = float(environment["SIGNOFF_CRATIO"])
    half_vdd = float(environment["SIGNOFF_VDD"]) / 2
    jobs = int(environment.get("MODEL_JOBS", "3"))
    started = time.monotonic()

    # THE ARRAY AND THE OTA IN THE NETLIST
    netlist_text = netlist.read_text()
    cells = defined_cells(netlist_text)
    units = model_fit.array_units(netlist_text)
    if "ota" not in cells:
        raise BenchError("the bench's netlist holds no ota cell")

    logs = run_decks(folder, header, netlist, cells, jobs)

    # FIT
    fitted = {}
    caps, fitted["vref"] = capacitances(logs["caps"])
    fitted["network"] = model_fit.network(caps, units)
    levels, trim = ota_levels(logs["ota"])
    offset, fitted["inverse_gain"] = model_fit.held_input(levels)
    fitted["offset"] = -offset
    trim_figures = model_fit.figures(logs["trim"])
    if "range_mv" not in trim_figures:
        raise FitError("the trim deck printed no range_mv")
    fitted["trim_lsb"] = model_fit.trim_step(trim_figures["range_mv"], trim["code_0"], trim["code_31"])
    samples = model_fit.records(logs["sampling"], "sample")
    for sample in samples:
        if abs((sample["top_p"] + sample["top_m"]) / 2 - sample["vcmi"]) > 0.02:
            raise FitError(f"summing nodes outside VCMI +- 20 mV at level {sample['level']:g} V")
    fitted["sampling"] = model_fit.sampled(samples, caps, half_vdd)
    fitted["budget"] = settling_budget(folder)
    values = parameters(fitted)

    # MODEL
    nominal = icarus(folder, values, 0.0, [("levels", ["+mode=levels"])])
    corner = icarus(folder, values, cratio,
                    [("tone", tone_arguments(TONE)), ("nyquist", tone_arguments(NYQUIST))])
    model_error = model_gain(nominal["levels"])
    transistor_error = transistor_gain(folder)
    spectrum = fft.analyse(model_fit.corrected(tone_record(corner["tone"], TONE["length"]), fitted["vref"],
                                               BACK_END_BITS), TONE["bin"])
    nyquist = fft.analyse(model_fit.plain(tone_record(corner["nyquist"], NYQUIST["length"]), fitted["vref"]),
                          NYQUIST["bin"])

    network, sampling = fitted["network"], fitted["sampling"]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines = [f"model bench: {time.monotonic() - started:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s "
             f"of simulation on at most {jobs} cores",
             "deck seconds: " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in SECONDS.items()),
             f"array: Cs {units['s']}, Cf {units['f']}, Cd {units['d']} units a side"]
    for (low, held_low), (high, held_high) in zip(levels, levels[1:]):
        chord = (high - low) / (held_high - held_low)
        lines.append(f"ota span: vod {low:+.3f} to {high:+.3f} V, input {held_low * 1e6:+8.2f} to "
                     f"{held_high * 1e6:+8.2f} uV, A {chord:7.1f} ({20 * math.log10(chord):.2f} dB)")
    lines += [f"gain_err_pct = {model_error * 100:.4f}",
              f"transistor_gain_err_pct = {transistor_error * 100:.4f}",
              f"gain_err_delta_signed_pp = {(model_error - transistor_error) * 100:.4f}",
              f"gain_err_delta_pp = {abs(model_error - transistor_error) * 100:.4f}",
              f"sfdr_db = {spectrum['sfdr_db']:.3f}",
              f"sfdr_spur_bin = {spectrum['spur_bin']}",
              f"sfdr_hd3_dbc = {spectrum['hd3_dbc']:.3f}",
              f"sfdr_sndr_db = {spectrum['sndr_db']:.3f}",
              f"nyquist_sfdr_db = {nyquist['sfdr_db']:.3f}",
              f"nyquist_hd3_dbc = {nyquist['hd3_dbc']:.3f}",
              f"beta = {network['beta']:.5f}",
              f"gain_signal = {network['gain_signal']:.6f}",
              f"gain_dac = {network['gain_dac']:.6f}",
              f"c_input_ff = {caps['input'] * 1e15:.3f}",
              f"c_feedback_ff = {caps['feedback'] * 1e15:.3f}",
              f"c_total_ff = {caps['total'] * 1e15:.3f}",
              f"c_reference_ff = {caps['reference'] * 1e15:.3f}",
              f"aperture_ns = {values['APERTURE']:.4f}",
              f"aperture_pin_ns = {sampling['aperture_pin'] * 1e9:.4f}",
              f"delay_curve_ns_per_v2 = {values['DELAY_CURVE']:.4f}",
              f"delay_quartic_ns_per_v4 = {values['DELAY_QUARTIC']:.4f}",
              f"delay_rms_ps = {sampling['delay_rms'] * 1e12:.2f}",
              f"kickback_inner_pct = {values['ERROR_INNER'] * 100:.4f}",
              f"kickback_outer_pct = {values['ERROR_OUTER'] * 100:.4f}",
              f"kickback_step_mv = {values['ERROR_STEP'] * 1e3:.4f}",
              f"offset_mv = {fitted['offset'] * 1e3:.4f}",
              f"trim_lsb_mv = {fitted['trim_lsb'] * 1e3:.4f}",
              f"vref_v = {fitted['vref']:.5f}",
              f"t_start_ns = {values['T_START']:.3f}",
              f"slew_rate_v_per_ns = {values['SLEW_RATE']:.4f}",
              f"tau_linear_ns = {values['TAU_LINEAR']:.3f}",
              f"tau_tail_ns = {values['TAU_TAIL']:.3f}"]
    return lines


def main():
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CRATIO", "SIGNOFF_VDD"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        print(f"error: {', '.join(missing)} not set; the bench runs under signoff", file=sys.stderr)
        return 2
    try:
        lines = run(os.environ)
    except (BenchError, FitError, WaveformError, SpectrumError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
