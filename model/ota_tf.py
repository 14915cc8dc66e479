#!/usr/bin/env python3
import argparse
import math
import sys
from dataclasses import dataclass, replace

import numpy as np
from numpy.polynomial import Polynomial

TWO_PI = 2.0 * math.pi
OMEGA_SCALE = 1e9  # rad/s; polynomials are kept in x = s / OMEGA_SCALE so their roots stay well conditioned

DEFAULT_PM = 65.0
SWEEP_UNITS = (0, 1, 2, 3, 4)

# name in the values file, field, may be zero
VALUE_KEYS = (
    ("gm1", "gm1", False), ("ro1", "ro1", False), ("gm3", "gm3", False), ("ro3", "ro3", False),
    ("r_d", "r_d", False), ("cgd1", "cgd1", False), ("cp", "cp", False), ("cout", "cout", False),
    ("cgs1", "cgs1", False), ("cq1", "cq1", True), ("cq3", "cq3", True), ("cpo", "cpo", True),
    ("r_q", "r_q", False), ("c_q", "c_q", False), ("ro5", "ro5", False), ("cu", "cu", False),
)
STAGE_KEYS = ("cf", "c_x", "c_b", "r_f", "c_fo", "c_o", "next_c0", "next_c1", "next_r1", "next_c2", "next_r2",
              "c_array_x", "c_array_o", "c_rest_x", "c_rest_o", "cs_units", "cf_units", "cd_units")
SIGNED_KEYS = ("c_fo",)


class ValuesError(Exception):
    pass


# SMALL-SIGNAL OTA
# Equations are numbered as in "The Pole-zero Doublet: a Cascode Operational Amplifier with Cross
# Coupled Capacitor", Sections II and III.

@dataclass(frozen=True)
class Ota:
    """Half circuit of Fig. 3 of the paper: gate X, cascode node P, output O, with C_U to the other output.

    cq1 and cq3 are the drains' shares of the channel charge of M1 and M3 (a current into the drain
    that follows the gate of M1 and the source of M3). Fig. 3 has neither; ngspice's BSIM4 gives the
    drain 40 % of the channel charge, and with an 0.8 um cascode the second moves the zero pair.
    """
    gm1: float
    ro1: float
    gm3: float  # gmb3 folded in, as the footnote to equation 5 says
    ro3: float
    r_d: float  # cascode load
    cgd1: float  # gate-drain overlap of M1, alike from both ends
    cp: float  # node P to ground
    cout: float  # output to ground, without C_U and the load
    cu: float
    cgs1: float = 0.0  # gate to ground
    cq1: float = 0.0
    cq3: float = 0.0
    cpo: float = 0.0  # node P to the output
    r_q: float = math.inf  # load node Q of equation 1
    c_q: float = 0.0
    ro5: float = math.inf

    @property
    def r_cas(self):
        return self.gm3 * self.ro3 * self.ro1

    @property
    def r_out(self):
        return self.r_cas * self.r_d / (self.r_cas + self.r_d)

    @property
    def cx(self):
        """C_P + C_GD1 of equation 5, node P's capacitance with the output held."""
        return self.cp + self.cgd1 + self.cpo


@dataclass(frozen=True)
class Stage:
    """The stage's network in phi2 around one half of the OTA, from the summing node X to the output O.

    Cf runs from X to its bottom plate B, which the feedback switch (r_f with c_fo across it) joins
    to O. The next stage samples O through its own switches, so it is a direct capacitance and
    branches of a capacitance behind a resistance.
    """
    cf: float
    cs: float  # input step enters through Cs
    c_x: float  # X to ground: Cs, Cd, array parasitics, top-plate switch, wires
    c_b: float  # B to ground: Cf's bottom plate, sampling gate and dummies
    r_f: float
    c_fo: float
    c_o: float  # O to ground: resets, CMFB sense, sub-ADC, wires
    next_direct: float
    next_branches: tuple  # (capacitance, resistance) pairs
    cu: float

    def beta(self, ota):
        total = self.c_x + self.cf + self.cu + ota.cgs1 + ota.cgd1
        return (self.cf - self.cu) / total


def stage_from_values(values, cu_units=None):
    """Stage from the pz bench's figures; cu_units rebalances the array for another C_U.

    The product has C_U = Cd, so one unit of C_U is the OTA's measured C_U over Cd's units. The
    array's parasitics scale with its units (Cf = Cs + 2 C_U, Cd = C_U), and the next stage is a
    copy of this array, so its branches grow alike behind the same switches.
    """
    cs_units, cf_units, cd_units = values["cs_units"], values["cf_units"], values["cd_units"]
    if cd_units < 1:
        raise ValuesError("the array has no Cd, so one unit of C_U is not known")
    if cu_units is None:
        cu_units = cd_units
    per_f = values["cf"] / cf_units
    per_x = values["c_array_x"] / (cs_units + cf_units + cd_units)
    per_bottom = (values["c_array_o"] - values["cf"]) / cf_units
    added_units = 2 * (cu_units - cd_units)
    grow = (cs_units + cf_units + added_units) / (cs_units + cf_units)
    branches = tuple((values[f"next_c{index}"] * grow, values[f"next_r{index}"]) for index in (1, 2))
    return Stage(cf=per_f * (cf_units + added_units), cs=per_f * cs_units,
                 c_x=values["c_x"] + per_x * 1.5 * added_units - per_f * added_units,
                 c_b=values["c_b"] + per_bottom * added_units,
                 r_f=values["r_f"], c_fo=values["c_fo"], c_o=values["c_o"],
                 next_direct=values["next_c0"], next_branches=branches,
                 cu=cu_units * values["cu"] / cd_units)


def floating_load(values):
    """Load on the output in the pz deck: the array with the rest of the stage lumped at its lowest
    frequency on each node, and the summing node left floating."""
    c_x = values["c_array_x"] + values["c_rest_x"]
    c_o = values["c_array_o"] + values["c_rest_o"]
    return c_o - values["cf"] ** 2 / c_x


def ota_with_cu(ota, cu):
    return replace(ota, cu=cu)


# RATIONAL FUNCTIONS IN s

def admittance(conductance, capacitance):
    return Polynomial([conductance, capacitance * OMEGA_SCALE])


class Rational:
    """num / den, both polynomials in x = s / OMEGA_SCALE."""

    def __init__(self, num, den):
        self.num = num
        self.den = den

    def __call__(self, s):
        x = np.asarray(s) / OMEGA_SCALE
        return self.num(x) / self.den(x)

    @staticmethod
    def _roots(poly):
        poly = poly.trim(tol=1e-300)
        coef = poly.coef
        peak = np.max(np.abs(coef))
        while coef.size > 1 and abs(coef[-1]) <= 1e-12 * peak:
            coef = coef[:-1]
        if coef.size < 2:
            return np.zeros(0, dtype=complex)
        roots = Polynomial(coef).roots().astype(complex) * OMEGA_SCALE
        return np.array(sorted(roots, key=lambda r: (abs(r), -r.imag)))

    @property
    def poles(self):
        return self._roots(self.den)

    @property
    def zeros(self):
        return self._roots(self.num)

    @property
    def dc(self):
        return self.num.coef[0] / self.den.coef[0]


def rational_from_s(num_s, den_s):
    """Coefficients in s, lowest power first, to a Rational in x."""
    scale = OMEGA_SCALE ** np.arange(max(len(num_s), len(den_s)))
    return Rational(Polynomial(np.asarray(num_s) * scale[:len(num_s)]),
                    Polynomial(np.asarray(den_s) * scale[:len(den_s)]))


def _root_phase_deg(root, omega):
    if root.real < 0.0:
        return np.degrees(np.arctan2(omega - root.imag, -root.real))
    return 180.0 + np.degrees(np.arctan2(root.imag - omega, root.real))


def phase_shift_deg(h, omega):
    """Phase of h(j omega) against its DC phase, continuous in omega."""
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
    """The loop must be negative feedback at DC; the sign of its gain is not used."""
    return 180.0 + float(phase_shift_deg(loop, omega))


# EQUATION 5

def eq5(ota, cl, cu):
    """Equation 5 as published, C_GD1 the overlap alone; cl is everything on the output but C_U."""
    rd, rcas, ro1, ro3 = ota.r_d, ota.r_cas, ota.ro1, ota.ro3
    cx = ota.cx
    num = [-ota.gm1 * rd * rcas,
           -(rd * rcas * (cu - ota.cgd1) + rd * (ro3 + ro1) * cu),
           -rd * ro3 * ro1 * cu * cx]
    den = [rcas + rd,
           rd * rcas * (cu + cl) + rd * ro1 * cx,
           rd * ro3 * ro1 * (cu + cl) * cx]
    return rational_from_s(num, den)


def fig3_admittances(ota, load, cu):
    """Node admittances of Fig. 3 with the channel charge, Y[a][b] the current into a per volt at b."""
    g1, g3 = 1.0 / ota.ro1, 1.0 / ota.ro3
    return {
        "px": admittance(ota.gm1, -(ota.cgd1 + ota.cq1)),
        "pp": admittance(g1 + g3 + ota.gm3, ota.cx),
        "po": admittance(-g3, -ota.cpo),
        "op": admittance(-(ota.gm3 + g3), ota.cq3 - ota.cpo),
        "oo": admittance(g3 + 1.0 / ota.r_d, ota.cout + ota.cpo + cu + load),
        "ox": admittance(0.0, cu),
    }


def transfer(ota, load, cu):
    """vO / vin of Fig. 3 driven at the gate with load on the output, without the approximations of equation 5.

    With cq1 = cq3 = cpo = 0 and R_CAS taken as gm3 ro3 ro1 this is equation 5.
    """
    y = fig3_admittances(ota, load, cu)
    num = y["op"] * y["px"] - y["pp"] * y["ox"]
    den = y["pp"] * y["oo"] - y["po"] * y["op"]
    return Rational(num, den)


# EQUATIONS 6 TO 10 AND 3, 4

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
        y = np.sqrt(complex(ota.gm3 * (ota.gm3 - 4.0 * ota.gm1 * cx / cu))) / (2.0 * cx)
        result["z_eq10"] = (x + y, x - y) if y.imag == 0.0 else (complex(x, abs(y.imag)), complex(x, -abs(y.imag)))
    return result


def load_doublet(ota, cl, cu):
    """Pole and zero of the cascode load, equations 3 and 4, in rad/s."""
    zero = -1.0 / (ota.r_q * ota.c_q)
    return zero - 1.0 / (ota.ro5 * (cu + cl)), zero


# EQUATIONS 11 TO 14

def eq13_cu(cl, pm_deg):
    return -cl / (math.tan(math.radians(pm_deg - 180.0)) + 1.0)


def _eq14_terms(ota, cu):
    """alpha, beta and gamma of the numerator of equation 5 as Section III writes them, and omega_p2."""
    rd, rcas, ro1, ro3 = ota.r_d, ota.r_cas, ota.ro1, ota.ro3
    alpha = -rd * ro3 * ro1 * cu * ota.cx
    beta = -rd * rcas * (cu - ota.cgd1)
    gamma = -ota.gm1 * rd * rcas
    omega_p2 = (ota.gm3 * ro1 + 1.0) / (ro1 * ota.cx)
    return alpha, beta, gamma, omega_p2


def eq14_phase_margin_deg(ota, cu, omega):
    alpha, beta, gamma, omega_p2 = _eq14_terms(ota, cu)
    lead = math.degrees(math.atan2(beta * omega / gamma, 1.0 - alpha * omega ** 2 / gamma))
    return 90.0 + lead - math.degrees(math.atan(omega / omega_p2))


def eq14_cu(ota, pm_deg, omega_of_cu, start):
    """Equation 14 solved for C_U, iterating because omega_u moves with C_U.

    Returns (cu, converged). A negative cu means the target is met without C_U.
    """
    _, _, _, omega_p2 = _eq14_terms(ota, 1.0)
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


# STAGE LOOP (NODES X, P, O OF THE HALF CIRCUIT)

def _det(matrix):
    if len(matrix) == 1:
        return matrix[0][0]
    total = Polynomial([0.0])
    for column in range(len(matrix)):
        minor = [row[:column] + row[column + 1:] for row in matrix[1:]]
        term = matrix[0][column] * _det(minor)
        total = total + term if column % 2 == 0 else total - term
    return total


# The summing node has no conductance to ground, so both determinants carry a root at s = 0.
def _strip_origin(num, den):
    num, den = num.coef, den.coef
    while (len(num) > 1 and len(den) > 1 and abs(num[0]) <= 1e-14 * np.max(np.abs(num))
           and abs(den[0]) <= 1e-14 * np.max(np.abs(den))):
        num, den = num[1:], den[1:]
    return Polynomial(num), Polynomial(den)


def _stage_matrix(ota, stage, with_gm1):
    """Rows X, P, O, B of the half circuit; row O is multiplied through by the next stage's denominator."""
    g1, g3 = 1.0 / ota.ro1, 1.0 / ota.ro3
    cu, cf = stage.cu, stage.cf

    # next stage: s C0 + sum of s C / (1 + s R C), over a common denominator
    poles = [admittance(1.0, resistance * capacitance) for capacitance, resistance in stage.next_branches]
    den = Polynomial([1.0])
    for pole in poles:
        den = den * pole
    num = admittance(0.0, stage.next_direct) * den
    for index, (capacitance, _) in enumerate(stage.next_branches):
        term = admittance(0.0, capacitance)
        for other, pole in enumerate(poles):
            if other != index:
                term = term * pole
        num = num + term

    # C_U returns from the other output, so it enters as -C_U between X and O
    switch = admittance(1.0 / stage.r_f, stage.c_fo)
    o_self = admittance(g3 + 1.0 / ota.r_d, ota.cout + ota.cpo + cu + stage.c_o) + switch
    drive = admittance(ota.gm1, -(ota.cgd1 + ota.cq1)) if with_gm1 else admittance(0.0, -ota.cgd1)
    zero = Polynomial([0.0])
    matrix = [
        [admittance(0.0, stage.c_x + cf + cu + ota.cgs1 + ota.cgd1), admittance(0.0, -ota.cgd1),
         admittance(0.0, cu), admittance(0.0, -cf)],
        [drive, admittance(g1 + g3 + ota.gm3, ota.cx), admittance(-g3, -ota.cpo), zero],
        [admittance(0.0, cu) * den, admittance(-(ota.gm3 + g3), ota.cq3 - ota.cpo) * den, o_self * den + num,
         -switch * den],
        [admittance(0.0, -cf), zero, -switch, admittance(0.0, cf + stage.c_b) + switch],
    ]
    return matrix, (Polynomial([1.0]), Polynomial([1.0]), den, Polynomial([1.0]))


def _replace_column(matrix, column, entries):
    return [row[:column] + [entries[index]] + row[column + 1:] for index, row in enumerate(matrix)]


def stage_loop(ota, stage):
    """Return ratio of M1's drain current, and the closed loop from a step through Cs to the output.

    The loop is broken at the gate voltage that controls M1's drain current (gm1 and the drain's
    share of the channel charge), which keeps every capacitive load in place. The feedforward
    through Cf - C_U is then a right-half-plane zero of the closed loop, not of T.
    """
    killed, _ = _stage_matrix(ota, stage, with_gm1=False)
    injection = [Polynomial([0.0]), -admittance(ota.gm1, -ota.cq1), Polynomial([0.0]), Polynomial([0.0])]
    loop_num, loop_den = _strip_origin(-_det(_replace_column(killed, 0, injection)), _det(killed))

    closed, scales = _stage_matrix(ota, stage, with_gm1=True)
    source = [admittance(0.0, stage.cs) * scales[0], Polynomial([0.0]), Polynomial([0.0]), Polynomial([0.0])]
    closed_num, closed_den = _strip_origin(_det(_replace_column(closed, 2, source)), _det(closed))

    loop = Rational(loop_num, loop_den)
    omega_c = crossover(loop)
    return {
        "loop": loop,
        "closed": Rational(closed_num, closed_den),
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
    x = poles / OMEGA_SCALE
    residues = h.num(x) / (h.den.deriv()(x) / OMEGA_SCALE) / poles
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
    units: int
    cu: float
    beta: float
    fc_hz: float
    pm_deg: float
    t01_s: float
    t02_s: float
    meets_2cgd1: bool


def trade_row(ota, values, units):
    stage = stage_from_values(values, units)
    result = stage_loop(ota_with_cu(ota, stage.cu), stage)
    omega_c = result["omega_c"]
    return TradeRow(
        units=units,
        cu=stage.cu,
        beta=stage.beta(ota),
        fc_hz=omega_c / TWO_PI if omega_c else math.nan,
        pm_deg=result["pm_deg"] if omega_c else math.nan,
        t01_s=settling_time(result["closed"], 1e-3),
        t02_s=settling_time(result["closed"], 2e-3),
        meets_2cgd1=stage.cu >= 2.0 * (ota.cgd1 + ota.cq1) * (1.0 - 1e-9),
    )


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


# VALUES FILE

def read_values(path):
    """'name = value' lines as the pz bench writes them; '#' starts a comment line."""
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValuesError(f"cannot read {path}: {error.strerror}") from None

    values = {}
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text[0] in "#*":
            continue
        name, separator, value = text.partition("=")
        name, value = name.strip().lower(), value.strip()
        if not separator or not name or not value or " " in name:
            raise ValuesError(f"{path}:{number}: expected 'name = value', got {line.strip()!r}")
        try:
            number_value = float(value)
        except ValueError:
            raise ValuesError(f"{path}:{number}: value of {name} is not a number: {value!r}") from None
        if not math.isfinite(number_value):
            raise ValuesError(f"{path}:{number}: value of {name} is not finite: {value!r}")
        if name in values:
            raise ValuesError(f"{path}:{number}: {name} is given twice")
        values[name] = number_value

    required = [key for key, _, _ in VALUE_KEYS] + list(STAGE_KEYS)
    missing = [key for key in required if key not in values]
    if missing:
        raise ValuesError(f"{path}: missing {', '.join(missing)}")
    for key, _, zero_allowed in VALUE_KEYS:
        if values[key] < 0.0 or (values[key] == 0.0 and not zero_allowed):
            raise ValuesError(f"{path}: {key} must be positive, got {values[key]:g}")
    for key in STAGE_KEYS:
        if key not in SIGNED_KEYS and (values[key] < 0.0 or (values[key] == 0.0 and key not in ("cd_units", "c_rest_x"))):
            raise ValuesError(f"{path}: {key} must be positive, got {values[key]:g}")
    return values


def ota_from_values(values):
    return Ota(**{field: values[key] for key, field, _ in VALUE_KEYS})


# REPORT

def format_table(rows, pm_target):
    header = (f"{'units':>5} {'cu_ff':>6} {'beta':>6} {'fc_mhz':>7} {'pm_deg':>7} "
              f"{'t01_ns':>7} {'t02_ns':>7} {'2cgd1':>5}")
    lines = [f"C_U trade at {pm_target:g} deg target (Cf = Cs + 2 C_U, Cd = C_U, linear settling, no slewing)",
             header]
    for row in rows:
        lines.append(
            f"{row.units:5d} {row.cu * 1e15:6.1f} {row.beta:6.3f} {row.fc_hz / 1e6:7.1f} {row.pm_deg:7.1f} "
            f"{row.t01_s * 1e9:7.2f} {row.t02_s * 1e9:7.2f} {'yes' if row.meets_2cgd1 else 'no':>5}")
    picks = pick_extremes(rows)
    for label, key, text in (("best pm", "pm_best", lambda r: f"{r.pm_deg:.1f} deg"),
                             ("worst pm", "pm_worst", lambda r: f"{r.pm_deg:.1f} deg"),
                             ("fastest 0.2 %", "t02_best", lambda r: f"{r.t02_s * 1e9:.2f} ns"),
                             ("slowest 0.2 %", "t02_worst", lambda r: f"{r.t02_s * 1e9:.2f} ns")):
        row = picks[key]
        lines.append(f"{label}: {row.units} units, C_U = {row.cu * 1e15:.1f} fF, {text(row)}")
    return "\n".join(lines)


def _root_lines(prefix, roots, count):
    lines = []
    for index in range(count):
        root = roots[index] / TWO_PI if index < len(roots) else complex("nan")
        lines.append(f"{prefix}{index + 1}_hz = {root.real:.6e}")
        lines.append(f"{prefix}{index + 1}_hz_im = {root.imag:.6e}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Transfer function and C_U choice of the ronresidue OTA.")
    parser.add_argument("values", help="small-signal values written by the pz bench")
    parser.add_argument("--pm", type=float, default=DEFAULT_PM)
    parser.add_argument("--units", type=int, default=max(SWEEP_UNITS))
    args = parser.parse_args(argv)

    try:
        values = read_values(args.values)
    except ValuesError as error:
        print(f"ota_tf: error: {error}", file=sys.stderr)
        return 2
    if args.units < 1:
        print("ota_tf: error: --units must be 1 or more", file=sys.stderr)
        return 2

    ota = ota_from_values(values)
    rows = [trade_row(ota, values, units) for units in range(args.units + 1)]
    print(format_table(rows, args.pm))
    print()

    # choice: the smallest C_U that meets the margin target and keeps the OTA's own zero in the left
    # half plane with a margin of two over the gate-drain coupling, channel charge included
    feedforward = ota.cgd1 + ota.cq1
    meeting = [row for row in rows if row.pm_deg >= args.pm]
    if not meeting:
        print(f"no C_U up to {args.units} units reaches {args.pm:g} deg")
    elif not any(row.meets_2cgd1 for row in meeting):
        print(f"C_U of {meeting[0].units} units or more meets {args.pm:g} deg, but none up to {args.units} units is at least "
              f"2 (Cgd1 + Cq1) = {2e15 * feedforward:.1f} fF, so the OTA's own zero stays in the right half plane")
    else:
        chosen = next(row for row in meeting if row.meets_2cgd1)
        print(f"chosen C_U = {chosen.units} units ({chosen.cu * 1e15:.1f} fF), the smallest of at least "
              f"2 (Cgd1 + Cq1) = {2e15 * feedforward:.1f} fF that meets {args.pm:g} deg")

    stage = stage_from_values(values)
    load = floating_load(values)
    cl = ota.cout + ota.cpo + load

    def loop_omega(cu):
        return stage.beta(ota) * ota.gm1 / (cu + cl)

    cu_eq14, converged = eq14_cu(ota, args.pm, loop_omega, 2.0 * ota.cgd1)
    if cu_eq14 is None:
        print("equation 14 at beta has no solution for this target")
    else:
        note = "" if converged else " (iteration did not settle)"
        if cu_eq14 < 0.0:
            note += ", so the target is met without C_U"
        print(f"equation 14 at beta gives C_U = {cu_eq14 * 1e15:.2f} fF{note}")
    print(f"equation 13 at {args.pm:g} deg gives C_U = {eq13_cu(cl, args.pm) * 1e15:.1f} fF; "
          "it is the amplifier's own one-pole margin and is positive only between 90 and 135 deg")
    print()

    # the product's own C_U and load
    h = transfer(ota, load, ota.cu)
    loop = stage_loop(ota, stage)
    approx = approximations(ota, cl, ota.cu)
    print(f"cl_f = {cl:.6e}")
    print(f"beta = {stage.beta(ota):.4f}")
    print(f"dc_gain_db = {20.0 * math.log10(abs(h.dc)):.4f}")
    for line in _root_lines("p", h.poles, 2) + _root_lines("z", h.zeros, 2):
        print(line)
    print(f"p1_eq6_hz = {approx['p1_eq6'] / TWO_PI:.6e}")
    print(f"p2_eq7_hz = {approx['p2_eq7'] / TWO_PI:.6e}")
    print(f"z1_eq8_hz = {approx['z1_eq8'] / TWO_PI:.6e}")
    omega_c = loop["omega_c"]
    print(f"loop_dc_gain_db = {20.0 * math.log10(abs(loop['loop'].dc)):.4f}")
    print(f"loop_fc_hz = {omega_c / TWO_PI if omega_c else math.nan:.6e}")
    print(f"pm_deg = {loop['pm_deg'] if loop['pm_deg'] is not None else math.nan:.4f}")
    print(f"t01_ns = {settling_time(loop['closed'], 1e-3) * 1e9:.4f}")
    print(f"t02_ns = {settling_time(loop['closed'], 2e-3) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
