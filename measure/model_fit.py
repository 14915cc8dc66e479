"""Parameters of the stage model from its block runs, and the back end that its records go through."""
import math
import re

import numpy

SIDES = ("p", "m")
SUMMING = {"p": "topm", "m": "topp"}   # each side's summing node in the mdac cell
GROUPS = ("s", "f", "d")               # bottom plates bs, bf, bd of Cs, Cf and Cd
VCM = 0.9

DELAY_DEGREE = 4
DELAY_TOLERANCE = (3e-12, 0.10)        # rms residual allowed: seconds, or this share of the fitted span
CHARGE_TOLERANCE = (20e-6, 0.10)       # V, or this share of the largest fitted error
CHORD_TOLERANCE = 0.05                 # fitted against measured 1/A over each span
THRESHOLD = 0.2                        # V, the sub-ADC's thresholds at +-0.2 V
TRIM_AGREEMENT = 0.02                  # trim deck against the OTA deck's code 0 and 31


class FitError(Exception):
    pass


# DECK OUTPUT

def records(text, tag):
    """Every line 'tag: name value name value ...' as a dict of numbers."""
    result = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(tag + ":"):
            continue
        words = line[len(tag) + 1:].split()
        if not words or len(words) % 2:
            raise FitError(f"line {number}: '{line.strip()}' does not pair names with values")
        try:
            result.append({name: float(value) for name, value in zip(words[::2], words[1::2])})
        except ValueError:
            raise FitError(f"line {number}: not a number in '{line.strip()}'") from None
    return result


def figures(text):
    """Every line 'name = number'."""
    result = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                result[match[1]] = float(match[2])
            except ValueError:
                raise FitError(f"not a number in '{line.strip()}'") from None
    return result


# CAPACITOR ARRAY

def array_units(netlist):
    """MIM units of Cs, Cf and Cd on one side of the mdac cell of a netlist."""
    body = re.search(r"(?ims)^\.subckt\s+mdac\s(.*?)^\.ends", netlist)
    if not body:
        raise FitError("the netlist holds no mdac cell, so the capacitor array is not in it")
    counts = {(side, group): 0 for side in SIDES for group in GROUPS}
    for line in body[1].splitlines():
        words = line.lower().split()
        if len(words) < 4 or not words[0].startswith("x") or "cap_mim" not in words[3]:
            continue
        for side in SIDES:
            for group in GROUPS:
                if words[1] == SUMMING[side] and words[2] == f"b{group}{side}":
                    counts[(side, group)] += 1
    missing = [f"C{group} on the {side} side" for (side, group), count in counts.items() if not count]
    if missing:
        raise FitError(f"the mdac cell has no {', '.join(missing)}, so its array is not whole")
    for group in GROUPS:
        if counts[("p", group)] != counts[("m", group)]:
            raise FitError(f"C{group} has {counts[('p', group)]} units on the p side and "
                           f"{counts[('m', group)]} on the m side")
    return {group: counts[("p", group)] for group in GROUPS}


def network(capacitances, units):
    """The model's capacitances (F) from the summing-node admittances.

    input is Cs + Cf as the input charges them, reference Cs + Cd as the DAC drives them, feedback
    Cf - C_U from the outputs, total the whole summing node. Cs and Cf are split by their unit counts,
    because both are the same MIM unit, so C_U takes every coupling from the outputs and Cp the rest.
    """
    for name in ("input", "reference", "feedback", "total"):
        value = capacitances.get(name)
        if value is None or not math.isfinite(value):
            raise FitError(f"no {name} capacitance")
        if value <= 0:
            raise FitError(f"the {name} capacitance is {value:g} F, not positive")
    input_, reference = capacitances["input"], capacitances["reference"]
    feedback, total = capacitances["feedback"], capacitances["total"]
    cs = input_ * units["s"] / (units["s"] + units["f"])
    cf = input_ - cs
    result = {"cs": cs, "cf": cf, "cd": reference - cs, "cu": cf - feedback}
    result["cp"] = total - sum(result.values())
    if result["cp"] <= 0:
        raise FitError(f"the summing node's total {total:g} F is less than its array")
    result["beta"] = feedback / total
    result["gain_signal"] = input_ / feedback
    result["gain_dac"] = reference / feedback
    return result


# OPEN-LOOP GAIN

def held_input(levels, degree=8):
    """Offset and the polynomial of 1/A from the OTA input that holds each output level.

    levels are (vod, vid) pairs, vid the differential input that holds the output at vod. Between
    neighbouring levels (vid2 - vid1)/(vod2 - vod1) is the mean of 1/A, so 1/A = g0 + g1 v + ... is
    fitted to follow vid - vid(0) by its integral. Returns vid at zero output and (g0, g1, ...).
    """
    points = sorted(levels)
    if len(points) < degree + 2:
        raise FitError(f"{len(points)} output levels for a polynomial of degree {degree}")
    vod = numpy.array([point[0] for point in points])
    vid = numpy.array([point[1] for point in points])
    if not numpy.all(numpy.isfinite(vid)) or not numpy.all(numpy.isfinite(vod)):
        raise FitError("nan or inf in the OTA levels")
    if numpy.any(numpy.diff(vod) < 1e-3):
        raise FitError("two OTA levels lie within 1 mV")
    if not vod[0] < 0 < vod[-1]:
        raise FitError("the OTA levels do not span zero output")
    chords = numpy.diff(vid) / numpy.diff(vod)
    if numpy.any(chords <= 0):
        raise FitError("the input that holds the output falls as the output rises, so the OTA gain has the "
                       "wrong sign somewhere")
    offset = float(numpy.interp(0.0, vod, vid))
    powers = numpy.arange(1, degree + 2)
    basis = vod[:, None] ** powers / powers
    coefficients = numpy.linalg.lstsq(basis, vid - offset, rcond=None)[0]
    fitted = numpy.diff(basis @ coefficients) / numpy.diff(vod)
    worst = numpy.max(numpy.abs(fitted / chords - 1))
    if worst > CHORD_TOLERANCE:
        raise FitError(f"1/A of degree {degree} misses a measured span by {worst * 100:.1f} %")
    return offset, [float(value) for value in coefficients]


# INPUT NETWORK

def sampled(samples, capacitances, half_vdd):
    """Delay and kickback of the sampling from the runs of the input network.

    In phi2 the outputs stand near the residue and each summing node reads its own side's charge:
    C_in v = C_ref V_dac + C_fb (V_out - V_out,cm) - C_total V_top, up to a constant. A rising and a
    falling input through the same level give each side's delay from their difference, against the
    source and against the pin at the phi1e edge. Steady levels give the differential error that
    the comparators' kickback leaves.
    """

    def equivalent(sample, side):
        high, low = sample["dhi"] > half_vdd, sample["dlo"] > half_vdd
        if high and low:
            raise FitError(f"both decisions high at level {sample['level']:g} V")
        d = 1 if high else (-1 if low else 0)
        dac = {1: sample["ref_p"], 0: sample["vcm"], -1: sample["ref_m"]}[d if side == "p" else -d]
        output = sample[f"out_{side}"] - (sample["out_p"] + sample["out_m"]) / 2
        value = (capacitances["reference"] * dac + capacitances["feedback"] * output
                 - capacitances["total"] * sample[f"top_{side}"]) / capacitances["input"]
        if not math.isfinite(value):
            raise FitError(f"nan or inf in the run at level {sample['level']:g} V")
        return value - sample[f"source_{side}"]

    ramps, steady = {}, {}
    for sample in samples:
        if sample["slope"] == 0:
            if sample["level"] in steady:
                raise FitError(f"two steady runs at level {sample['level']:g} V")
            steady[sample["level"]] = sample
        else:
            ramps.setdefault(sample["level"], []).append(sample)

    # DELAY AGAINST LEVEL
    if len(ramps) < 4:
        raise FitError(f"the input network was ramped through {len(ramps)} levels, 4 or more are needed")
    delays, pins = [], []
    for level, pair in sorted(ramps.items()):
        rising = [sample for sample in pair if sample["slope"] > 0]
        falling = [sample for sample in pair if sample["slope"] < 0]
        if len(rising) != 1 or len(falling) != 1:
            raise FitError(f"level {level:g} V needs one rising and one falling run")
        rate = rising[0]["slope"]
        if abs(falling[0]["slope"] + rate) > 1e-6 * rate:
            raise FitError(f"the two runs at level {level:g} V have unequal slopes")
        for side in SIDES:
            up, down = (rising[0], falling[0]) if side == "p" else (falling[0], rising[0])
            x_value = (up[f"source_{side}"] + down[f"source_{side}"]) / 2 - VCM
            apart = equivalent(up, side) - equivalent(down, side)
            delays.append((x_value, apart / rate))
            pin_apart = apart + (up[f"source_{side}"] - up[f"pin_{side}"]) - (down[f"source_{side}"]
                                                                             - down[f"pin_{side}"])
            pins.append((x_value, pin_apart / rate))
    x = numpy.array([point[0] for point in delays])
    delay = numpy.array([point[1] for point in delays])
    terms = numpy.polynomial.polynomial.polyfit(x, delay, DELAY_DEGREE)
    fitted = numpy.polynomial.polynomial.polyval(x, terms)
    residual = float(numpy.sqrt(numpy.mean((delay - fitted) ** 2)))
    if residual > max(DELAY_TOLERANCE[0], DELAY_TOLERANCE[1] * numpy.ptp(fitted)):
        raise FitError(f"the sampling delay misses a polynomial of degree {DELAY_DEGREE} by "
                       f"{residual * 1e12:.1f} ps rms")
    at_zero = [delay for x_value, delay in pins if abs(x_value) < 1e-3]
    if not at_zero:
        raise FitError("no ramp through zero input for the delay against the pins")

    # KICKBACK
    # a straight line in each decision region, odd about zero, with a common offset
    u = numpy.array(sorted(steady))
    error = numpy.array([equivalent(steady[level], "p") - equivalent(steady[level], "m") for level in u])
    if numpy.any(u < 0):
        raise FitError("the input network ran at a negative level")
    outer = u > THRESHOLD
    if numpy.sum(outer) < 3 or numpy.sum(~outer) < 2 or 0 not in u:
        raise FitError("the kickback needs zero and another steady level at d = 0, and three at d = +1")
    basis = numpy.column_stack([numpy.ones(len(u)), numpy.where(outer, 0.0, u), outer * 1.0,
                                numpy.where(outer, u, 0.0)])
    coefficients = numpy.linalg.lstsq(basis, error, rcond=None)[0]
    size = numpy.max(numpy.abs(basis[:, 1:] @ coefficients[1:]))
    residual_charge = float(numpy.sqrt(numpy.mean((error - basis @ coefficients) ** 2)))
    if residual_charge > max(CHARGE_TOLERANCE[0], CHARGE_TOLERANCE[1] * size):
        raise FitError(f"the kickback misses its lines by {residual_charge * 1e6:.1f} uV rms")

    result = {f"delay_{index}": float(term) for index, term in enumerate(terms)}
    result.update({"delay_rms": residual, "aperture_pin": float(numpy.mean(at_zero)),
                   "error_inner": float(coefficients[1]), "error_step": float(coefficients[2]),
                   "error_outer": float(coefficients[3]), "charge_rms": residual_charge, "delays": delays})
    return result


# TRIM

def trim_step(range_mv, lowest, highest, codes=32):
    """V per code from the trim deck's range, its direction from the OTA deck at codes 0 and 31.

    lowest and highest are the inputs that hold zero output at code 0 and at the top code, rounding
    unit off. A higher code must pull the output down, so it needs a higher input.
    """
    if not range_mv > 0:
        raise FitError(f"trim range of {range_mv:g} mV")
    if highest <= lowest:
        raise FitError("a higher trim code does not pull the output down, against the model's sense")
    step = range_mv * 1e-3 / (codes - 1)
    other = (highest - lowest) / (codes - 1)
    if abs(other / step - 1) > TRIM_AGREEMENT:
        raise FitError(f"the trim deck's step of {step * 1e3:.4f} mV and the OTA deck's "
                       f"{other * 1e3:.4f} mV disagree")
    return step


# BACK END

def decided(entry):
    d = entry[0]
    if d not in (-1, 0, 1):
        raise FitError(f"decision {d} is not -1, 0 or +1")
    return d


def plain(entries, vref):
    """(residue + d vref)/2 of each (d, residue), without quantisation."""
    return [(residue + decided((d, residue)) * vref) / 2 for d, residue in entries]


def corrected(entries, vref, bits=7):
    """The input estimate after an ideal back end of the given bits over +-vref and 1.5-bit correction.

    The stage's d and the back end's code add with one bit of overlap into 2^(bits + 1) codes, whose
    LSB is vref / 2^bits.
    """
    if not vref > 0:
        raise FitError(f"reference of {vref:g} V")
    count = 2 ** bits
    result = []
    for d, residue in entries:
        code = math.floor((residue + vref) / (2 * vref) * count)
        code = min(max(code, 0), count - 1)
        total = (decided((d, residue)) + 1) * count // 2 + code
        result.append((total + 0.5) * vref / count - vref)
    return result
