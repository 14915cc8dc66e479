#!/usr/bin/env python3
import argparse
import math
import sys
from dataclasses import dataclass, replace

import numpy as np

TWO_PI = 2.0 * math.pi
OMEGA_SCALE = 1e9  # rad/s, roots are taken in s / OMEGA_SCALE to keep the companion matrix balanced

REQUIRED_KEYS = ("gm1", "gds1", "gm3", "gds3", "gmb3", "gm5", "gds5", "gm7", "gds7",
                 "cgd1", "cgs1", "cp", "cout")
OPTIONAL_KEYS = ("cs", "cf", "cd", "cu", "cnext", "cwire", "gmb5")
ZERO_ALLOWED = ("gmb3", "gmb5", "cwire", "cu", "cd")

DEFAULT_CS = 250e-15
DEFAULT_CNEXT = 560e-15
DEFAULT_PM = 65.0


class OpFileError(Exception):
    pass


# SMALL-SIGNAL OTA

@dataclass(frozen=True)
class Ota:
    gm1: float
    ro1: float
    gm3: float  # gmb3 folded in
    ro3: float
    gm5: float  # gmb5 folded in
    ro5: float
    gm7: float
    ro7: float
    cgd1: float
    cp: float  # node P without Cgd1

    @property
    def r_cas(self):
        return self.gm3 * self.ro3 * self.ro1

    @property
    def r_d(self):
        return self.gm5 * self.ro5 * self.ro7 + self.ro5 + self.ro7

    @property
    def r_out(self):
        return self.r_cas * self.r_d / (self.r_cas + self.r_d)

    @property
    def cx(self):
        return self.cp + self.cgd1


@dataclass(frozen=True)
class Stage:
    cs: float
    cf: float
    cd: float
    cu: float
    cin: float  # Cgs1 plus wiring at the summing node, Cgd1 excluded
    cload: float  # next stage plus output parasitic

    def input_total(self, ota):
        return self.cin + ota.cgd1

    def beta(self, ota):
        return (self.cf - self.cu) / (self.cs + self.cf + self.cd + self.cu + self.input_total(ota))

    def ota_load(self, ota):
        rest = self.cs + self.cd + self.input_total(ota)
        return self.cload + self.cf * rest / (self.cf + rest)


def charge_balance_stage(cs, cu, cin, cload):
    return Stage(cs=cs, cf=cs + 2.0 * cu, cd=cu, cu=cu, cin=cin, cload=cload)


# RATIONAL FUNCTIONS IN s

def _trim_leading(coeffs, relative=1e-12):
    coeffs = np.asarray(coeffs, dtype=float)
    peak = np.max(np.abs(coeffs)) if coeffs.size else 0.0
    index = 0
    while index < coeffs.size - 1 and abs(coeffs[index]) <= relative * peak:
        index += 1
    return coeffs[index:]


def _to_normalized(coeffs):
    coeffs = np.asarray(coeffs, dtype=float)
    degree = coeffs.size - 1
    return coeffs * OMEGA_SCALE ** np.arange(degree, -1, -1, dtype=float)


def _from_normalized(coeffs):
    coeffs = np.asarray(coeffs, dtype=float)
    degree = coeffs.size - 1
    return coeffs / OMEGA_SCALE ** np.arange(degree, -1, -1, dtype=float)


def poly_roots(coeffs):
    scaled = _trim_leading(_to_normalized(coeffs))
    if scaled.size < 2:
        return np.zeros(0, dtype=complex)
    roots = np.roots(scaled / np.max(np.abs(scaled))) * OMEGA_SCALE
    return np.array(sorted(roots.astype(complex), key=lambda r: (abs(r), -r.imag)))


@dataclass
class Rational:
    num: np.ndarray  # highest power first
    den: np.ndarray

    def __call__(self, s):
        return np.polyval(self.num, s) / np.polyval(self.den, s)

    @property
    def zeros(self):
        return poly_roots(self.num)

    @property
    def poles(self):
        return poly_roots(self.den)

    @property
    def dc(self):
        return self.num[-1] / self.den[-1]


def _root_phase_deg(root, omega):
    if root.real < 0.0:
        return np.degrees(np.arctan2(omega - root.imag, -root.real))
    return 180.0 + np.degrees(np.arctan2(root.imag - omega, root.real))


def phase_shift_deg(h, omega):
    """Phase of h(j omega) relative to its DC phase, continuous in omega."""
    omega = np.asarray(omega, dtype=float)
    total = np.zeros_like(omega)
    for zero in h.zeros:
        total += _root_phase_deg(zero, omega) - _root_phase_deg(zero, 0.0)
    for pole in h.poles:
        total -= _root_phase_deg(pole, omega) - _root_phase_deg(pole, 0.0)
    return total


def crossover(h):
    """Lowest omega at which |h(j omega)| falls through 1, or None."""
    if abs(h.dc) <= 1.0:
        return None
    grid = np.logspace(0.0, 14.0, 561)
    magnitude = np.abs(h(1j * grid))
    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0 or below[0] == 0:
        return None
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(80):
        middle = math.sqrt(low * high)
        if abs(h(1j * middle)) >= 1.0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def phase_margin_deg(loop, omega):
    """The loop must be negative feedback at DC. The sign of its gain is not used."""
    return 180.0 + float(phase_shift_deg(loop, omega))


# EQUATION 5 AND ITS APPROXIMATIONS

def eq5(ota, cl, cu):
    rd, rcas, ro1, ro3, cx = ota.r_d, ota.r_cas, ota.ro1, ota.ro3, ota.cx
    num = np.array([
        -rd * ro3 * ro1 * cu * cx,
        -(rd * rcas * (cu - ota.cgd1) + rd * (ro3 + ro1) * cu),
        -ota.gm1 * rd * rcas,
    ])
    den = np.array([
        rd * ro3 * ro1 * (cu + cl) * cx,
        rd * rcas * (cu + cl) + rd * ro1 * cx,
        rcas + rd,
    ])
    return Rational(num, den)


def approximations(ota, cl, cu):
    """Signed root locations in rad/s from equations 6 to 10."""
    cx = ota.cx
    result = {
        "p1_eq6": -1.0 / (ota.r_out * (cu + cl)),
        "p2_eq7": -(ota.gm3 * ota.ro1 + 1.0) / (ota.ro1 * cx),
        "p2_eq7_short": -ota.gm3 / cx,
        "z1_eq8": -ota.gm1 / (cu - ota.cgd1) if cu != ota.cgd1 else math.inf,
        "z2_eq9": -(ota.gm3 * ota.ro3 + 1.0) / (ota.ro3 * cx),
        "z_eq10": None,
    }
    if cu > 0.0:
        x = -ota.gm3 / (2.0 * cx)
        radicand = ota.gm3 * (ota.gm3 - 4.0 * ota.gm1 * cx / cu)
        y = np.sqrt(complex(radicand)) / (2.0 * cx)
        result["z_eq10"] = (x + y, x - y) if radicand >= 0.0 else (complex(x, abs(y.imag)), complex(x, -abs(y.imag)))
    return result


def ota_nodal(ota, cl, cu):
    """Equation 5's circuit solved exactly (nodes P and O, ideal input)."""
    g1, g3, gd = 1.0 / ota.ro1, 1.0 / ota.ro3, 1.0 / ota.r_d
    w = OMEGA_SCALE
    matrix = [
        [np.array([ota.cx * w, g1 + g3 + ota.gm3]), np.array([0.0, -g3])],
        [np.array([0.0, -(ota.gm3 + g3)]), np.array([(cl + cu) * w, gd + g3])],
    ]
    drive = [np.array([ota.cgd1 * w, -ota.gm1]), np.array([-cu * w, 0.0])]
    num = _poly_det([[matrix[0][0], drive[0]], [matrix[1][0], drive[1]]])
    den = _poly_det(matrix)
    return Rational(_from_normalized(num), _from_normalized(den))


def eq13_cu(cl, pm_deg):
    return -cl / (math.tan(math.radians(pm_deg - 180.0)) + 1.0)


def eq14_phase_margin_deg(ota, cu, omega):
    rd, rcas, ro1, ro3, cx = ota.r_d, ota.r_cas, ota.ro1, ota.ro3, ota.cx
    alpha = -rd * ro3 * ro1 * cu * cx
    beta_n = -rd * rcas * (cu - ota.cgd1)
    gamma = -ota.gm1 * rd * rcas
    omega_p2 = (ota.gm3 * ro1 + 1.0) / (ro1 * cx)
    lead = math.degrees(math.atan2(beta_n * omega / gamma, 1.0 - alpha * omega ** 2 / gamma))
    return 90.0 + lead - math.degrees(math.atan(omega / omega_p2))


def eq14_cu(ota, pm_deg, omega_of_cu, start):
    """Equation 14 solved for C_U, iterating because omega_u moves with C_U.

    Returns (cu, converged). A negative cu means the target is met without C_U.
    """
    omega_p2 = (ota.gm3 * ota.ro1 + 1.0) / (ota.ro1 * ota.cx)
    ratio = ota.ro1 * ota.ro3 / ota.r_cas
    cu = start
    for _ in range(200):
        omega = omega_of_cu(max(cu, 0.0))
        k = math.tan(math.radians(pm_deg - 90.0) + math.atan(omega / omega_p2))
        denominator = omega + k * ota.cx * omega ** 2 * ratio
        if denominator <= 0.0:
            return None, False
        updated = (k * ota.gm1 + ota.cgd1 * omega) / denominator
        if abs(updated - cu) < 1e-20:
            return updated, True
        cu = updated
    return cu, False


def ota_summary(ota, cl, cu):
    h = eq5(ota, cl, cu)
    loop = Rational(-h.num, h.den)
    omega_u = crossover(loop)
    return {
        "tf": h,
        "dc_gain": abs(h.dc),
        "omega_u": omega_u,
        "pm_deg": phase_margin_deg(loop, omega_u) if omega_u else None,
    }


# STAGE LOOP (NODES X, P, O OF THE HALF CIRCUIT)

def _poly_det(matrix):
    size = len(matrix)
    if size == 1:
        return np.asarray(matrix[0][0], dtype=float)
    total = np.zeros(1)
    for column in range(size):
        minor = [row[:column] + row[column + 1:] for row in matrix[1:]]
        term = np.polymul(matrix[0][column], _poly_det(minor))
        total = np.polyadd(total, term) if column % 2 == 0 else np.polysub(total, term)
    return total


# The summing node has no conductance to ground, so both determinants carry a root at s = 0.
def _strip_origin(num, den):
    num, den = np.asarray(num, float), np.asarray(den, float)
    for _ in range(len(den)):
        if len(num) < 2 or len(den) < 2:
            break
        if abs(num[-1]) > 1e-14 * np.max(np.abs(num)) or abs(den[-1]) > 1e-14 * np.max(np.abs(den)):
            break
        num, den = num[:-1], den[:-1]
    return num, den


def _stage_matrices(ota, stage, with_gm1=True):
    g1, g3, gd = 1.0 / ota.ro1, 1.0 / ota.ro3, 1.0 / ota.r_d
    x, p, o = 0, 1, 2
    conductance = np.zeros((3, 3))
    capacitance = np.zeros((3, 3))

    # M1, cascode, load
    if with_gm1:
        conductance[p, x] = ota.gm1
    conductance[p, p] = g1 + g3 + ota.gm3
    conductance[p, o] = -g3
    conductance[o, p] = -(ota.gm3 + g3)
    conductance[o, o] = gd + g3

    # C_U returns from the opposite output, so it enters as -C_U between X and O
    capacitance[x, x] = stage.cs + stage.cd + stage.cf + stage.cu + stage.input_total(ota)
    capacitance[x, p] = capacitance[p, x] = -ota.cgd1
    capacitance[x, o] = capacitance[o, x] = stage.cu - stage.cf
    capacitance[p, p] = ota.cx
    capacitance[o, o] = stage.cload + stage.cf + stage.cu

    return [[np.array([capacitance[i, j] * OMEGA_SCALE, conductance[i, j]]) for j in range(3)]
            for i in range(3)]


def _replace_column(matrix, column, entries):
    return [row[:column] + [entries[i]] + row[column + 1:] for i, row in enumerate(matrix)]


def stage_loop(ota, stage):
    """Return ratio of gm1, and the closed loop from a step through Cs to the output.

    The loop is broken at the controlling voltage of gm1, which keeps every capacitive load in place.
    The feedforward through Cf - C_U is then a right-half-plane zero of the closed loop, not of T.
    """
    killed = _stage_matrices(ota, stage, with_gm1=False)
    injection = [np.array([0.0]), np.array([-ota.gm1]), np.array([0.0])]
    loop_num, loop_den = _strip_origin(-_poly_det(_replace_column(killed, 0, injection)), _poly_det(killed))

    closed = _stage_matrices(ota, stage, with_gm1=True)
    source = [np.array([stage.cs * OMEGA_SCALE, 0.0]), np.array([0.0]), np.array([0.0])]
    closed_num, closed_den = _strip_origin(_poly_det(_replace_column(closed, 2, source)), _poly_det(closed))

    loop = Rational(_from_normalized(loop_num), _from_normalized(loop_den))
    closed_loop = Rational(_from_normalized(closed_num), _from_normalized(closed_den))
    omega_c = crossover(loop)
    return {
        "loop": loop,
        "closed": closed_loop,
        "omega_c": omega_c,
        "pm_deg": phase_margin_deg(loop, omega_c) if omega_c else None,
    }


# STEP RESPONSE

def settling_time(h, tolerance, points=20001):
    """Last time the unit-step response of h is outside tolerance of its final value."""
    poles = h.poles
    if poles.size == 0:
        return 0.0
    if np.any(poles.real >= 0.0):
        return math.inf
    spread = np.abs(poles[:, None] - poles[None, :]) + np.eye(poles.size) * np.max(np.abs(poles))
    if np.min(spread) < 1e-9 * np.max(np.abs(poles)):
        raise ValueError("repeated closed-loop poles, partial fractions do not apply")

    final = h.dc
    residues = np.polyval(h.num, poles) / (poles * np.polyval(np.polyder(h.den), poles))
    bound = tolerance * abs(final)

    def error(t):
        t = np.atleast_1d(t)
        return np.abs(np.real(np.exp(np.outer(t, poles)) @ residues))

    # horizon where every term is below a quarter of the band
    horizon = 0.0
    for pole, residue in zip(poles, residues):
        size = abs(residue) * 4.0 * poles.size / bound
        if size > 1.0:
            horizon = max(horizon, math.log(size) / -pole.real)
    if horizon == 0.0:
        return 0.0

    times = np.linspace(0.0, 1.05 * horizon, points)
    outside = np.nonzero(error(times) > bound)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == points - 1:
        return math.inf
    low, high = times[last], times[last + 1]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if error(middle)[0] > bound:
            low = middle
        else:
            high = middle
    return high


# C_U TRADE

@dataclass
class TradeRow:
    cu: float
    beta: float
    fc_hz: float
    pm_deg: float
    pm_eq14_deg: float
    t01_s: float
    t02_s: float
    p2: complex
    doublet_zero: complex
    meets_2cgd1: bool


def trade_row(ota, stage):
    cl = stage.ota_load(ota)
    result = stage_loop(ota, stage)
    beta = stage.beta(ota)
    h = eq5(ota, cl, stage.cu)
    p2 = h.poles[-1]
    zeros = h.zeros
    doublet_zero = zeros[np.argmin(np.abs(zeros - p2))] if zeros.size else complex("nan")
    omega_c = result["omega_c"]
    return TradeRow(
        cu=stage.cu,
        beta=beta,
        fc_hz=omega_c / TWO_PI if omega_c else math.nan,
        pm_deg=result["pm_deg"] if omega_c else math.nan,
        pm_eq14_deg=eq14_phase_margin_deg(ota, stage.cu, beta * ota.gm1 / (stage.cu + cl)),
        t01_s=settling_time(result["closed"], 1e-3),
        t02_s=settling_time(result["closed"], 2e-3),
        p2=complex(p2),
        doublet_zero=complex(doublet_zero),
        meets_2cgd1=stage.cu >= 2.0 * ota.cgd1 * (1.0 - 1e-9),
    )


def trade_table(ota, cs, cin, cload, cu_values):
    return [trade_row(ota, charge_balance_stage(cs, cu, cin, cload)) for cu in cu_values]


def pick_extremes(rows):
    """Best and worst rows by phase margin and by 0.2 % settling; ties go to the smaller C_U."""
    def key(value, row):
        return (math.inf if math.isnan(value) else value, row.cu)
    return {
        "pm_best": min(rows, key=lambda r: key(-r.pm_deg, r)),
        "pm_worst": min(rows, key=lambda r: key(r.pm_deg, r)),
        "t02_best": min(rows, key=lambda r: key(r.t02_s, r)),
        "t02_worst": min(rows, key=lambda r: key(-r.t02_s, r)),
    }


def smallest_cu_for_pm(ota, cs, cin, cload, pm_target, cu_values):
    """Smallest C_U on the grid's first crossing of the target, refined by bisection."""
    def margin(cu):
        pm = stage_loop(ota, charge_balance_stage(cs, cu, cin, cload))["pm_deg"]
        return -math.inf if pm is None else pm

    previous = None
    for cu in sorted(cu_values):
        if margin(cu) >= pm_target:
            if previous is None:
                return cu
            low, high = previous, cu
            for _ in range(50):
                middle = 0.5 * (low + high)
                if margin(middle) >= pm_target:
                    high = middle
                else:
                    low = middle
            return high
        previous = cu
    return None


# OPERATING-POINT FILE

def read_opfile(path):
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise OpFileError(f"cannot read {path}: {error.strerror}") from None

    values = {}
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text[0] in "#*":
            continue
        name, separator, value = text.partition("=")
        name, value = name.strip().lower(), value.strip()
        if not separator or not name or not value or " " in name:
            raise OpFileError(f"{path}:{number}: expected 'name = value', got {line.strip()!r}")
        try:
            number_value = float(value)
        except ValueError:
            raise OpFileError(f"{path}:{number}: value of {name} is not a number: {value!r}") from None
        if not math.isfinite(number_value):
            raise OpFileError(f"{path}:{number}: value of {name} is not finite: {value!r}")
        if name in values:
            raise OpFileError(f"{path}:{number}: {name} is given twice")
        values[name] = number_value

    missing = [key for key in REQUIRED_KEYS if key not in values]
    if missing:
        raise OpFileError(f"{path}: missing {', '.join(missing)}")
    for key in REQUIRED_KEYS + OPTIONAL_KEYS:
        if key not in values:
            continue
        if values[key] < 0.0 or (values[key] == 0.0 and key not in ZERO_ALLOWED):
            raise OpFileError(f"{path}: {key} must be positive, got {values[key]:g}")
    return values


def ota_from_values(values):
    return Ota(
        gm1=values["gm1"],
        ro1=1.0 / values["gds1"],
        gm3=values["gm3"] + values["gmb3"],
        ro3=1.0 / values["gds3"],
        gm5=values["gm5"] + values.get("gmb5", 0.0),
        ro5=1.0 / values["gds5"],
        gm7=values["gm7"],
        ro7=1.0 / values["gds7"],
        cgd1=values["cgd1"],
        cp=values["cp"],
    )


# REPORT

def _ghz(value):
    value = complex(value) / TWO_PI / 1e9
    if abs(value.imag) < 1e-9 * max(abs(value), 1e-30):
        return f"{value.real:.2f}"
    return f"{value.real:.2f}{value.imag:+.2f}j"


def format_table(rows, pm_target):
    header = (f"{'cu_ff':>6} {'beta':>6} {'fc_mhz':>7} {'pm_deg':>7} {'pm_eq14':>7} "
              f"{'t01_ns':>7} {'t02_ns':>7} {'p2_ghz':>7} {'z_near_ghz':>14} {'2cgd1':>5}")
    lines = [f"C_U trade at {pm_target:g} deg target (Cf = Cs + 2 C_U, Cd = C_U, linear settling, no slewing)",
             header]
    for row in rows:
        lines.append(
            f"{row.cu * 1e15:6.1f} {row.beta:6.3f} {row.fc_hz / 1e6:7.1f} {row.pm_deg:7.1f} "
            f"{row.pm_eq14_deg:7.1f} {row.t01_s * 1e9:7.2f} {row.t02_s * 1e9:7.2f} "
            f"{_ghz(row.p2):>7} {_ghz(row.doublet_zero):>14} {'yes' if row.meets_2cgd1 else 'no':>5}")
    picks = pick_extremes(rows)
    for label, key, text in (("best pm", "pm_best", lambda r: f"{r.pm_deg:.1f} deg"),
                             ("worst pm", "pm_worst", lambda r: f"{r.pm_deg:.1f} deg"),
                             ("fastest 0.2 %", "t02_best", lambda r: f"{r.t02_s * 1e9:.2f} ns"),
                             ("slowest 0.2 %", "t02_worst", lambda r: f"{r.t02_s * 1e9:.2f} ns")):
        row = picks[key]
        lines.append(f"{label}: C_U = {row.cu * 1e15:.1f} fF, {text(row)}")
    return "\n".join(lines)


def _root_lines(prefix, roots, count):
    lines = []
    ordered = sorted(roots, key=lambda r: (abs(r), -r.imag))
    for index in range(count):
        root = ordered[index] / TWO_PI if index < len(ordered) else complex("nan")
        lines.append(f"{prefix}{index + 1}_hz = {root.real:.6e}")
        lines.append(f"{prefix}{index + 1}_hz_im = {root.imag:.6e}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Transfer function and C_U choice of the ronresidue OTA.")
    parser.add_argument("opfile")
    parser.add_argument("--cs", type=float)
    parser.add_argument("--cf", type=float)
    parser.add_argument("--cd", type=float)
    parser.add_argument("--cu", type=float)
    parser.add_argument("--cnext", type=float)
    parser.add_argument("--cwire", type=float)
    parser.add_argument("--pm", type=float, default=DEFAULT_PM)
    parser.add_argument("--cu-max", type=float, default=100e-15)
    parser.add_argument("--cu-step", type=float, default=10e-15)
    args = parser.parse_args(argv)

    try:
        values = read_opfile(args.opfile)
    except OpFileError as error:
        print(f"ota_tf: error: {error}", file=sys.stderr)
        return 2
    if args.cu_step <= 0.0 or args.cu_max <= 0.0:
        print("ota_tf: error: --cu-max and --cu-step must be positive", file=sys.stderr)
        return 2

    def pick(name, default):
        given = getattr(args, name)
        return given if given is not None else values.get(name, default)

    ota = ota_from_values(values)
    cs = pick("cs", DEFAULT_CS)
    cin = values["cgs1"] + pick("cwire", 0.0)
    cload = pick("cnext", DEFAULT_CNEXT) + values["cout"]

    # scan and choice
    steps = int(round(args.cu_max / args.cu_step))
    cu_values = [index * args.cu_step for index in range(steps + 1)]
    rows = trade_table(ota, cs, cin, cload, cu_values)
    cu_loop = smallest_cu_for_pm(ota, cs, cin, cload, args.pm, cu_values)
    cu_chosen = max(cu_loop, 2.0 * ota.cgd1) if cu_loop is not None else None

    def loop_omega(cu):
        stage = charge_balance_stage(cs, cu, cin, cload)
        return stage.beta(ota) * ota.gm1 / (cu + stage.ota_load(ota))

    cu_eq14, converged = eq14_cu(ota, args.pm, loop_omega, 2.0 * ota.cgd1)
    cl_nominal = charge_balance_stage(cs, 2.0 * ota.cgd1, cin, cload).ota_load(ota)

    # evaluated point
    cu_used = pick("cu", cu_chosen if cu_chosen is not None else cu_values[-1])
    stage = replace(charge_balance_stage(cs, cu_used, cin, cload),
                    cf=pick("cf", cs + 2.0 * cu_used), cd=pick("cd", cu_used))
    if stage.cf <= stage.cu:
        print("ota_tf: error: Cf must be larger than C_U", file=sys.stderr)
        return 2
    cl = stage.ota_load(ota)
    own = ota_summary(ota, cl, stage.cu)
    loop = stage_loop(ota, stage)
    approx = approximations(ota, cl, stage.cu)
    poles, zeros = own["tf"].poles, own["tf"].zeros

    print(format_table(rows, args.pm))
    print()
    if cu_chosen is None:
        print(f"no C_U up to {args.cu_max * 1e15:.0f} fF reaches {args.pm:g} deg at beta")
    else:
        print(f"chosen C_U = {cu_chosen * 1e15:.2f} fF (loop model meets {args.pm:g} deg from "
              f"{cu_loop * 1e15:.2f} fF, floor 2 Cgd1 = {2e15 * ota.cgd1:.2f} fF)")
    if cu_eq14 is None:
        print("equation 14 at beta has no solution for this target")
    else:
        note = "" if converged else " (iteration did not settle)"
        if cu_eq14 < 0.0:
            note += ", so the target is met without C_U"
        print(f"equation 14 at beta gives C_U = {cu_eq14 * 1e15:.2f} fF{note}")
    print(f"equation 13 at {args.pm:g} deg gives C_U = {eq13_cu(cl_nominal, args.pm) * 1e15:.1f} fF; "
          "it is the amplifier's own one-pole margin and is positive only between 90 and 135 deg")
    print()

    report = [
        ("cu_chosen_f", cu_chosen if cu_chosen is not None else math.nan),
        ("cu_eq14_f", cu_eq14 if cu_eq14 is not None else math.nan),
        ("cu_eq13_f", eq13_cu(cl_nominal, args.pm)),
        ("cu_f", stage.cu), ("cf_f", stage.cf), ("cd_f", stage.cd), ("cs_f", stage.cs),
        ("cl_f", cl), ("beta", stage.beta(ota)),
        ("r_cas_ohm", ota.r_cas), ("r_d_ohm", ota.r_d), ("r_out_ohm", ota.r_out),
        ("dc_gain_db", 20.0 * math.log10(own["dc_gain"])),
        ("ugbw_hz", own["omega_u"] / TWO_PI if own["omega_u"] else math.nan),
        ("ota_pm_deg", own["pm_deg"] if own["pm_deg"] is not None else math.nan),
    ]
    for name, value in report:
        print(f"{name} = {value:.6e}" if name.endswith(("_f", "_ohm", "_hz")) else f"{name} = {value:.4f}")
    for line in _root_lines("p", poles, 2) + _root_lines("z", zeros, 2):
        print(line)
    print(f"p1_eq6_hz = {approx['p1_eq6'] / TWO_PI:.6e}")
    print(f"p2_eq7_hz = {approx['p2_eq7'] / TWO_PI:.6e}")
    print(f"z1_eq8_hz = {approx['z1_eq8'] / TWO_PI:.6e}")
    print(f"z2_eq9_hz = {approx['z2_eq9'] / TWO_PI:.6e}")
    if approx["z_eq10"] is not None:
        print(f"z_eq10_hz = {approx['z_eq10'][0].real / TWO_PI:.6e}")
        print(f"z_eq10_hz_im = {abs(approx['z_eq10'][0].imag) / TWO_PI:.6e}")
    omega_c = loop["omega_c"]
    print(f"loop_dc_gain_db = {20.0 * math.log10(abs(loop['loop'].dc)):.4f}")
    print(f"loop_fc_hz = {omega_c / TWO_PI if omega_c else math.nan:.6e}")
    print(f"pm_deg = {loop['pm_deg'] if loop['pm_deg'] is not None else math.nan:.4f}")
    for line in _root_lines("cl_p", loop["closed"].poles, 2) + _root_lines("cl_z", loop["closed"].zeros, 2):
        print(line)
    print(f"t01_ns = {settling_time(loop['closed'], 1e-3) * 1e9:.4f}")
    print(f"t02_ns = {settling_time(loop['closed'], 2e-3) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
