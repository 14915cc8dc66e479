"""pz bench: poles and zeros of the loaded OTA from ngspice, against the transfer-function module."""
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import ota_tf  # noqa: E402
from measure import ratfit  # noqa: E402

DECKS = {name: os.path.join(ROOT, "benches", f"pz_{name}.sp")
         for name in ("op", "load", "hold", "ac", "poles", "zeros")}
MDAC = os.path.join(ROOT, "circuits", "mdac.spice")
VALUES_FILE = "ota_small_signal.txt"

DECK_SECONDS = 300            # operating point, loads, admittances and the AC sweep
PZ_SECONDS = 10               # each .pz run. With 120 s at tt on the extracted OTA a run finished in 80 to 105 s
                              # or ran out, and no finished run gave roots that return the AC sweep
HOLD_HZ = 1e6                 # frequency of the held-node admittances in pz_hold.sp
BAND_HZ = 100e9               # top of the AC sweep
FIT_START_HZ = (-1e4, -1e6, -1e8, -3e9, -3e10)
FIT_RMS_MAX = 1e-3            # the fit fails above 0.1 % rms or 1 % at any point of the sweep
FIT_PEAK_MAX = 1e-2
PZ_AGREEMENT = 0.05           # .pz roots must give the AC sweep back within 5 % rms
NEXT_START_HZ = (-1e8, -1e9)
NEXT_RMS_MAX = 1e-2           # the next stage's fit fails above 1 % rms or 5 % at any point
NEXT_PEAK_MAX = 5e-2
STAGE_MODEL_MAX = 0.5         # the stage's element model fails when it misses a measured admittance by half
VOCM_BAND = 0.05
VICM_BAND = 0.02

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|no such vector|is not available"
                        r"|timestep too small|unable to open|can't find|could not find", re.IGNORECASE | re.MULTILINE)
PRINTED = re.compile(r"^\s*(?:\w+\.)*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)(?:\s*,\s*([-+0-9.eE]+))?\s*$",
                     re.IGNORECASE | re.MULTILINE)
ROOT_LINE = re.compile(r"^\s*(pole|zero)\(\s*\d+\s*\)\s*=\s*([-+0-9.eE]+)\s*,\s*([-+0-9.eE]+)\s*$",
                       re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


class PzTimeout(Exception):
    pass


# ARRAY FROM THE GENERATED MDAC

def array_subckt(text):
    """One side of the MDAC's capacitor array in phi2, as subcircuit pzarray (top, out).

    Cs and Cd have their bottom plates on a reference and Cf on the output, so the array is taken
    with its MIM units, extracted terms and wire loads and no switch. Returns the text and the
    units of Cs, Cf and Cd.
    """
    lines = text.splitlines()
    try:
        start = lines.index("* CAPACITOR ARRAY, P SIDE")
    except ValueError:
        raise BenchError("circuits/mdac.spice has no p-side capacitor array") from None
    param = [line for line in lines if line.startswith(".param wcs=")]
    if len(param) != 1:
        raise BenchError("circuits/mdac.spice has no single .param wcs")

    nodes = {"topm": "top", "bfp": "out", "outp": "out", "bsp": "0", "bdp": "0", "vss": "0"}
    body, units = [], {"cs": 0, "cf": 0, "cd": 0}
    for line in lines[start + 1:]:
        if line.startswith("* ") and "ARRAY" not in line:
            break
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if not re.fullmatch(r"[xc]c[sfd]p\w*", words[0]):
            raise BenchError(f"unexpected line in the p-side array: {line}")
        if any(node not in nodes for node in words[1:3]):
            raise BenchError(f"array element on an unknown node: {line}")
        if words[0].startswith("x"):
            units[words[0][1:3]] += 1
        body.append(" ".join([words[0]] + [nodes[node] for node in words[1:3]] + words[3:]))
    wires = [line.split() for line in lines if re.match(r"cw(topm|bfp|outp) ", line)]
    body += [" ".join([words[0], nodes[words[1]], "0", words[3]]) for words in wires]
    if units["cs"] == 0 or units["cf"] == 0:
        raise BenchError(f"the p-side array is not whole: {units}")

    # the corner's cratio stays out, as in the loop bench
    subckt = [".subckt pzarray top out", ".param cratio=0", param[0]] + body + [".ends pzarray"]
    return "\n".join(subckt) + "\n", units


# NGSPICE

def _expand(path, seen=()):
    """The deck's text with project .include lines resolved: benches/ files inlined, others absolute."""
    out = []
    with open(path) as handle:
        for line in handle.read().splitlines():
            match = re.match(r"\.include\s+(\S+)\s*$", line, re.IGNORECASE)
            if match and not os.path.isabs(match.group(1)):
                target = os.path.join(ROOT, match.group(1))
                if not os.path.isfile(target):
                    raise BenchError(f"{os.path.relpath(path, ROOT)}: no file {match.group(1)}")
                if match.group(1).startswith("benches/"):
                    if target in seen:
                        raise BenchError(f"{match.group(1)} includes itself")
                    out += _expand(target, seen + (target,))
                    continue
                line = f".include {target}"
            out.append(line)
    return out


def deck_text(name, header, netlist, params):
    lines = _expand(DECKS[name])
    head = [lines[0], f".include {header}", f".include {netlist}", ".include pz_array.inc"]
    head += [f".param {key}={value:.12e}" for key, value in params.items()]
    return "\n".join(head + lines[1:]) + "\n"


def run_deck(name, folder, header, netlist, params, seconds=DECK_SECONDS):
    """Runs one deck in folder; its log is pz_NAME.log. Raises BenchError on any ngspice error."""
    deck = os.path.join(folder, f"pz_{name}.sp")
    log = os.path.join(folder, f"pz_{name}.log")
    with open(deck, "w") as handle:
        handle.write(deck_text(name, header, netlist, params))
    started = time.monotonic()
    try:
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                    timeout=seconds)
    except subprocess.TimeoutExpired:
        raise PzTimeout(f"pz_{name}.sp did not finish in {seconds} s") from None
    except OSError as error:
        raise BenchError(f"cannot run ngspice: {error.strerror}") from None
    elapsed = time.monotonic() - started
    with open(log, errors="replace") as handle:
        text = handle.read()
    if result.returncode:
        raise BenchError(f"pz_{name}.sp: ngspice exit {result.returncode}, see {log}")
    bad = ERROR_LINE.search(text)
    if bad:
        line = text[bad.start():].splitlines()[0].strip()
        raise BenchError(f"pz_{name}.sp: {line!r}, see {log}")
    return text, elapsed


def printed(text, names):
    """Values that ngspice printed as 'name = value' or 'name = real,imag'; every name must be there."""
    found = {}
    for match in PRINTED.finditer(text):
        value = complex(float(match.group(2)), float(match.group(3))) if match.group(3) else float(match.group(2))
        found[match.group(1).lower()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def read_ac(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 4 or data.shape[0] < 40:
        raise BenchError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, not an AC sweep")
    if not np.allclose(data[:, 0], data[:, 2]):
        raise BenchError(f"{path}: the two frequency columns differ")
    return data[:, 0], data[:, 1] + 1j * data[:, 3]


# SMALL-SIGNAL VALUES

NODES = "xpqo"
OP_NAMES = ("op_vbn", "op_vcn", "op_vcp", "op_vbp", "op_vbtrim", "op_vcmi", "op_cmfb", "op_inp", "op_inm",
            "op_casp", "op_casm", "op_outp", "op_outm", "op_loadp", "op_loadm")
LOAD_NAMES = ("y_out_stage", "y_out_array", "y_sum_stage", "y_sum_array", "y_next", "y_in_stage", "y_in_array",
              "y_bottom", "y_out_bottom")


def check_operating_point(op):
    vocm = (op["op_outp"] + op["op_outm"]) / 2.0
    vicm = (op["op_inp"] + op["op_inm"]) / 2.0
    if abs(vocm - 0.9) > VOCM_BAND:
        raise BenchError(f"output common mode {vocm:.4f} V is outside VCM +- {VOCM_BAND} V")
    if abs(vicm - op["op_vcmi"]) > VICM_BAND:
        raise BenchError(f"input common mode {vicm:.4f} V is outside VCMI +- {VICM_BAND} V")


def small_signal(y, omega):
    """Elements of the half circuit from the held-node admittances y[a + b] (current into a per volt at b).

    The load node Q is eliminated for the elements of Fig. 3 and kept for equations 3 and 4.
    """
    def capacitance(value):
        return value.imag / omega

    reduced = {a + b: y[a + b] - y[a + "q"] * y["q" + b] / y["qq"] for a in "xpo" for b in "xpo"}
    g3 = -reduced["po"].real
    gm3 = -reduced["op"].real - g3
    cgd1 = -capacitance(y["xp"])
    cu = capacitance(y["ox"])
    cpo = -capacitance(reduced["po"])
    values = {
        "gm1": y["px"].real,
        "ro1": 1.0 / (reduced["pp"].real - g3 - gm3),
        "gm3": gm3,
        "ro3": 1.0 / g3,
        "r_d": 1.0 / (reduced["oo"].real - g3),
        "cgd1": cgd1,
        "cq1": -capacitance(y["px"]) - cgd1,
        "cgs1": capacitance(y["xx"]) - cgd1 - cu,
        "cp": capacitance(reduced["pp"]) - cgd1 - cpo,
        "cpo": cpo,
        "cq3": capacitance(reduced["op"]) + cpo,
        "cout": capacitance(reduced["oo"]) - cu - cpo,
        "cu": cu,
        "r_q": 1.0 / y["qq"].real,
        "c_q": capacitance(y["qq"]),
        "ro5": -1.0 / y["qo"].real,
    }
    bad = [name for name, value in values.items() if not math.isfinite(value) or value <= 0.0]
    if bad:
        raise BenchError("held-node admittances give non-positive " + ", ".join(
            f"{name} = {values[name]:.4g}" for name in bad))
    return values


def read_load(path):
    """Columns of pz_load.sp: frequency and the stage's and the array's admittances."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 3 * len(LOAD_NAMES) or data.shape[0] < 20:
        raise BenchError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, not the load sweep")
    frequency = data[:, 0]
    if not all(np.allclose(frequency, data[:, 3 * index]) for index in range(len(LOAD_NAMES))):
        raise BenchError(f"{path}: the frequency columns differ")
    return frequency, {name: data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2]
                       for index, name in enumerate(LOAD_NAMES)}


def next_stage(frequency, admittance):
    """The next stage seen from the output, s (C0 + sum of C / (1 + s R C)), by a fit of its
    capacitance with two real poles."""
    s = 2j * np.pi * frequency
    fit = ratfit.fit(frequency, admittance / s, NEXT_START_HZ)
    rms, peak = fit.residual(s, admittance / s)
    if not (rms <= NEXT_RMS_MAX and peak <= NEXT_PEAK_MAX):
        raise BenchError(f"the next stage's fit misses by {100 * rms:.3g} % rms and {100 * peak:.3g} % at worst")
    if np.any(fit.poles.imag != 0.0):
        raise BenchError("the next stage's fit has complex poles, which no RC network gives")
    values = {"next_c0": float(fit.direct)}
    for index, (pole, residue) in enumerate(zip(fit.poles, fit.residues), start=1):
        capacitance = float((-residue / pole).real)
        values[f"next_c{index}"] = capacitance
        values[f"next_r{index}"] = float((-1.0 / (pole * capacitance)).real)
    return values


def load_values(frequency, load, units):
    """Array and stage elements per side from pz_load.sp, capacitances at its lowest frequency."""
    omega = 2.0 * np.pi * frequency[0]

    def capacitance(name):
        return load[name][0].imag / omega

    cf = -capacitance("y_sum_stage")
    r_f = -1.0 / load["y_out_bottom"][0].real
    c_fo = -capacitance("y_out_bottom")
    c_b = capacitance("y_bottom") - cf - c_fo
    values = {
        "cf": cf,
        "c_x": capacitance("y_in_stage") - cf,
        "c_b": c_b,
        "r_f": r_f,
        "c_fo": c_fo,
        "c_o": capacitance("y_out_stage") - capacitance("y_next") - c_b - cf,
        "c_array_x": capacitance("y_in_array"),
        "c_array_o": capacitance("y_out_array"),
        "c_rest_x": capacitance("y_in_stage") - capacitance("y_in_array"),
        "c_rest_o": capacitance("y_out_stage") - capacitance("y_out_array"),
        "cs_units": float(units["cs"]),
        "cf_units": float(units["cf"]),
        "cd_units": float(units["cd"]),
    }
    values |= next_stage(frequency, load["y_next"])
    bad = [name for name in ("cf", "c_x", "c_b", "r_f", "c_o", "c_array_x", "c_array_o", "c_rest_o",
                             "next_c1", "next_r1", "next_c2", "next_r2") if not values[name] > 0.0]
    if bad or values["c_rest_x"] < 0.0 or values["next_c0"] < 0.0:
        raise BenchError(f"load admittances give non-positive {', '.join(bad) or 'c_rest_x or next_c0'}")
    return values


def stage_model_error(frequency, load, values):
    """Largest error of the stage's element model against its measured admittances, up to 1 GHz."""
    s = 2j * np.pi * frequency
    branches = sum(values[f"next_c{index}"] / (1.0 + s * values[f"next_r{index}"] * values[f"next_c{index}"])
                   for index in (1, 2))
    following = s * (values["next_c0"] + branches)
    switch = 1.0 / values["r_f"] + s * values["c_fo"]
    bottom = s * (values["cf"] + values["c_b"]) + switch
    model = {
        "y_in_stage": s * (values["c_x"] + values["cf"]) - (s * values["cf"]) ** 2 / bottom,
        "y_sum_stage": -s * values["cf"] * switch / bottom,
        "y_out_stage": s * values["c_o"] + following + switch - switch ** 2 / bottom,
    }
    band = frequency <= 1e9
    return max(float(np.max(np.abs(model[name][band] / load[name][band] - 1.0))) for name in model)


# FOUND ROOTS

def pz_roots(text):
    poles, zeros = [], []
    for match in ROOT_LINE.finditer(text):
        (poles if match.group(1).lower() == "pole" else zeros).append(
            complex(float(match.group(2)), float(match.group(3))))
    return np.array(poles), np.array(zeros)


def log_response(poles, zeros, s):
    """log of prod(1 - s/z) / prod(1 - s/p), summed in logs so that hundreds of roots do not overflow."""
    total = np.zeros(np.shape(s), dtype=complex)
    for zero in zeros:
        total += np.log(1.0 - s / zero)
    for pole in poles:
        total -= np.log(1.0 - s / pole)
    return total


def pz_disagreement(poles, zeros, frequency, h):
    """Why the .pz roots can't stand for the circuit, or None when they give the AC sweep back."""
    if poles.size < 2:
        return f".pz found {poles.size} poles"
    if np.any(poles == 0.0) or np.any(zeros == 0.0):
        return ".pz found a root at the origin"
    unstable = int(np.sum(poles.real > 0.0))
    if unstable:
        return f".pz found {unstable} of {poles.size} poles in the right half plane"
    s = 2j * np.pi * frequency
    shape = log_response(poles, zeros, s)
    rebuilt = np.exp(shape - shape[0]) * h[0]
    error = float(np.sqrt(np.mean(np.abs(rebuilt / h - 1.0) ** 2)))
    if not error <= PZ_AGREEMENT:
        return f".pz roots give the AC sweep back within {100 * error:.3g} % rms"
    return None


def identify(poles, zeros):
    """p1, p2, the zero pair and the doublet of a set of roots, without reference to a prediction.

    p1 is the lowest pole. Of the other poles in the swept band, p2 is the one whose term in the
    partial-fraction expansion is largest and the doublet pole the one whose term is smallest, with
    the zero nearest it. The zero pair is the two lowest zeros left.
    """
    poles = ratfit.sort_roots(poles)
    zeros = ratfit.sort_roots(zeros)
    if poles.size < 2 or zeros.size < 2:
        raise BenchError(f"{poles.size} poles and {zeros.size} zeros are too few")
    band = 2.0 * np.pi * BAND_HZ
    candidates = [index for index in range(1, poles.size)
                  if abs(poles[index]) <= band and poles[index].imag >= 0.0]
    if not candidates:
        raise BenchError("no second pole in the swept band")

    def weight(index):
        pole = poles[index]
        others = np.delete(poles, index)
        return float(np.real(log_response(others, zeros, pole)))

    weights = {index: weight(index) for index in candidates}
    p2 = max(candidates, key=lambda index: weights[index])
    rest = [index for index in candidates if index != p2]
    doublet = None
    if rest:
        lone = min(rest, key=lambda index: weights[index])
        nearest = int(np.argmin(np.abs(zeros - poles[lone])))
        doublet = (poles[lone], zeros[nearest])
        taken = [index for index in range(zeros.size) if zeros[index] in (doublet[1], np.conj(doublet[1]))]
        zeros = np.delete(zeros, taken)
        if zeros.size < 2:
            raise BenchError("no zero pair is left beside the doublet")
    return {"p1": poles[0], "p2": poles[p2], "pair": (zeros[0], zeros[1]), "doublet": doublet}


def relative_error(predicted, found):
    return abs(predicted - found) / abs(found)


def pair_error(predicted, found):
    """Mean relative error of the two zeros, matched in the order that fits them best."""
    straight = (relative_error(predicted[0], found[0]) + relative_error(predicted[1], found[1])) / 2.0
    crossed = (relative_error(predicted[0], found[1]) + relative_error(predicted[1], found[0])) / 2.0
    return min(straight, crossed)


def errors(predicted, found):
    result = {
        "p1": relative_error(predicted["p1"], found["p1"]),
        "p2": relative_error(predicted["p2"], found["p2"]),
        "pair": pair_error(predicted["pair"], found["pair"]),
    }
    result["mean"] = (result["p1"] + result["p2"] + result["pair"]) / 3.0
    return result


def predicted_roots(h):
    poles, zeros = ratfit.sort_roots(h.poles), ratfit.sort_roots(h.zeros)
    if poles.size != 2 or zeros.size != 2:
        raise BenchError(f"the module gave {poles.size} poles and {zeros.size} zeros, not two of each")
    return {"p1": poles[0], "p2": poles[1], "pair": (zeros[0], zeros[1])}


# REPORT

def _commit():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT,
                                capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"
    return result.stdout.strip() if result.returncode == 0 and result.stdout.strip() else "unknown"


def _extracted(netlist):
    with open(netlist, errors="replace") as handle:
        return bool(re.search(r"^\* ota, extracted by", handle.read(), re.MULTILINE))


def write_values(path, values, corner, extracted):
    with open(path, "w") as handle:
        handle.write(f"# pz bench, corner {corner}, {'extracted' if extracted else 'schematic'} OTA, "
                     f"commit {_commit()}\n")
        handle.write(f"# written by measure/pz.py from held-node admittances at {HOLD_HZ:g} Hz\n")
        for name, value in values.items():
            handle.write(f"{name} = {value:.9e}\n")


def hz_lines(prefix, root):
    root = complex(root) / (2.0 * np.pi)
    return [f"{prefix}_hz = {root.real:.6e}", f"{prefix}_im_hz = {root.imag:.6e}"]


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder, corner = os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        print(f"pz: error: {error.args[0]} is not set; run the bench through signoff", file=sys.stderr)
        return 2

    try:
        with open(MDAC) as handle:
            subckt, units = array_subckt(handle.read())
        with open(os.path.join(folder, "pz_array.inc"), "w") as handle:
            handle.write(subckt)
        omega = 2.0 * np.pi * HOLD_HZ

        # operating point, loads, admittances
        text, _ = run_deck("op", folder, header, netlist, {})
        op = printed(text, OP_NAMES)
        check_operating_point(op)
        run_deck("load", folder, header, netlist, op)
        load_frequency, load_sweep = read_load(os.path.join(folder, "pz_load.dat"))
        load = load_values(load_frequency, load_sweep, units)
        stage_error = stage_model_error(load_frequency, load_sweep, load)
        if not stage_error <= STAGE_MODEL_MAX:
            raise BenchError(f"the stage's element model misses its admittances by {100 * stage_error:.3g} %")
        text, _ = run_deck("hold", folder, header, netlist, op)
        y = printed(text, [f"y_{a}{b}" for b in NODES for a in NODES])
        values = small_signal({key[2:]: value for key, value in y.items()}, omega) | load
        extracted = _extracted(netlist)
        write_values(os.path.join(folder, VALUES_FILE), values, corner, extracted)

        # the simulator's transfer function
        circuit = op | {"c_rest_out": values["c_rest_o"], "c_rest_sum": values["c_rest_x"]}
        run_deck("ac", folder, header, netlist, circuit)
        frequency, h = read_ac(os.path.join(folder, "pz_ac.dat"))

        # .pz, each run under its own time-out
        outcome = {}
        for name in ("poles", "zeros"):
            try:
                text, seconds = run_deck(name, folder, header, netlist, circuit, PZ_SECONDS)
                outcome[name] = (pz_roots(text)[0 if name == "poles" else 1], seconds)
            except PzTimeout as timeout:
                outcome[name] = (None, PZ_SECONDS)
                print(f"note: {timeout}")
        reason = None
        if outcome["poles"][0] is None or outcome["zeros"][0] is None:
            reason = ".pz did not finish"
        else:
            reason = pz_disagreement(outcome["poles"][0], outcome["zeros"][0], frequency, h)

        if reason is None:
            found = identify(outcome["poles"][0], outcome["zeros"][0])
            label = "pz"
        else:
            print(f"note: {reason}, so the found roots are a fit to the AC sweep")
            fit = ratfit.fit(frequency, h, FIT_START_HZ)
            rms, peak = fit.residual(2j * np.pi * frequency, h)
            print(f"fit_rms_pct = {100 * rms:.4g}")
            print(f"fit_peak_pct = {100 * peak:.4g}")
            if not (rms <= FIT_RMS_MAX and peak <= FIT_PEAK_MAX):
                raise BenchError(f"the fit misses the AC sweep by {100 * rms:.3g} % rms and {100 * peak:.3g} % "
                                 f"at worst, over {100 * FIT_RMS_MAX:g} % or {100 * FIT_PEAK_MAX:g} %")
            found = identify(fit.poles, fit.zeros)
            label = "fit"

        # the module on the same netlist's values
        ota = ota_tf.ota_from_values(values)
        load_f = ota_tf.floating_load(values)
        predicted = predicted_roots(ota_tf.transfer(ota, load_f, ota.cu))
        literal = predicted_roots(ota_tf.eq5(ota, ota.cout + ota.cpo + load_f, ota.cu))
        doublet = ota_tf.load_doublet(ota, ota.cout + ota.cpo + load_f, ota.cu)
        error = errors(predicted, found)
    except (BenchError, ratfit.FitError, ota_tf.ValuesError, np.linalg.LinAlgError) as failure:
        print(f"pz: error: {failure}", file=sys.stderr)
        return 1

    print(f"ota_extracted = {int(extracted)}")
    print(f"found_by_fit = {int(label == 'fit')}")
    print(f"pz_poles_seconds = {outcome['poles'][1]:.1f}")
    print(f"pz_zeros_seconds = {outcome['zeros'][1]:.1f}")
    print(f"load_f = {load_f:.6e}")
    print(f"c_rest_out_f = {values['c_rest_o']:.6e}")
    print(f"stage_model_err_pct = {100 * stage_error:.4g}")
    lines = []
    for key in ("p1", "p2"):
        lines += hz_lines(f"module_{key}", predicted[key]) + hz_lines(f"{label}_{key}", found[key])
    for index in (0, 1):
        lines += hz_lines(f"module_z{index + 1}", predicted["pair"][index])
        lines += hz_lines(f"{label}_z{index + 1}", found["pair"][index])
    lines += hz_lines("module_doublet_pole", doublet[0]) + hz_lines("module_doublet_zero", doublet[1])
    if found["doublet"] is not None:
        lines += hz_lines(f"{label}_doublet_pole", found["doublet"][0])
        lines += hz_lines(f"{label}_doublet_zero", found["doublet"][1])
    print("\n".join(lines))
    literal_error = errors(literal, found)
    print(f"p1_err_pct = {100 * error['p1']:.4g}")
    print(f"p2_err_pct = {100 * error['p2']:.4g}")
    print(f"zero_pair_err_pct = {100 * error['pair']:.4g}")
    print(f"eq5_mean_err_pct = {100 * literal_error['mean']:.4g}")
    print(f"mean_err_pct = {100 * error['mean']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
