import contextlib
import io
import math
import os
import subprocess
import sys
import tempfile
import traceback
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import ota_tf  # noqa: E402

EXAMPLE = ROOT / "tests" / "cases" / "ota_op_example.txt"
SCRIPT = ROOT / "model" / "ota_tf.py"


# SECTION IV DEVICES

# The ro values are picked so that R_CAS = gm3 ro3 ro1 is 215 kohm and R_D is 780 kohm.
def paper_ota(cgd1, cp):
    return ota_tf.Ota(gm1=2.5e-3, ro1=9.1e3, gm3=2.6e-3, ro3=9.1e3, gm5=1.4e-3, ro5=22.9e3,
                      gm7=1.5e-3, ro7=22.9e3, cgd1=cgd1, cp=cp)


# Cp + Cgd1 stays well under C_U gm3 / (4 gm1), so the zeros are real as equations 8 and 9 assume
def small_node_ota():
    return paper_ota(cgd1=5e-15, cp=5e-15)


# Cgd1 and Cp are fitted to Table I, which has a complex zero pair
def table_one_ota():
    return paper_ota(cgd1=15e-15, cp=280e-15)


def relative(actual, expected):
    return abs(actual - expected) / abs(expected)


def run_main(args):
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        code = ota_tf.main([str(arg) for arg in args])
    return code, stdout.getvalue(), stderr.getvalue()


def write_temp(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


def parse_values(text):
    values = {}
    for line in text.splitlines():
        name, separator, value = line.partition(" = ")
        if separator and " " not in name:
            values[name] = float(value)
    return values


# EQUATION 5

def test_zero_cu_is_plain_cascode():
    ota = paper_ota(cgd1=5e-15, cp=20e-15)
    cl = 1e-12
    h = ota_tf.eq5(ota, cl, 0.0)

    assert relative(h.dc, -ota.gm1 * ota.r_out) < 1e-12
    poles, zeros = h.poles, h.zeros
    assert relative(poles[0].real, -1.0 / (ota.r_out * cl)) < 0.01
    assert relative(poles[1].real, -ota.gm3 / ota.cx) < 0.01
    assert zeros.size == 1
    assert relative(zeros[0].real, ota.gm1 / ota.cgd1) < 1e-9


def test_section_iv_roots_match_equations_6_to_9():
    ota = small_node_ota()
    cl, cu = 1e-12, 100e-15
    h = ota_tf.eq5(ota, cl, cu)
    approx = ota_tf.approximations(ota, cl, cu)
    poles, zeros = h.poles, h.zeros

    assert relative(ota.r_cas, 216e3) < 0.01 and relative(ota.r_d, 781e3) < 0.01
    assert np.all(np.abs(poles.imag) == 0.0) and np.all(np.abs(zeros.imag) == 0.0)
    assert relative(h.dc, -ota.gm1 * ota.r_out) < 1e-9
    assert relative(poles[0].real, approx["p1_eq6"]) < 0.01
    assert relative(poles[1].real, approx["p2_eq7_short"]) < 0.01
    assert relative(zeros[0].real, approx["z1_eq8"]) < 0.05
    assert relative(zeros[1].real, approx["z2_eq9"]) < 0.15


def test_table_one_complex_zeros_match_equation_10():
    ota = table_one_ota()
    cl, cu = 1e-12, 100e-15
    h = ota_tf.eq5(ota, cl, cu)
    zero = h.zeros[0]
    eq10 = ota_tf.approximations(ota, cl, cu)["z_eq10"][0]

    assert abs(zero.imag) > 0.0
    assert relative(zero.real, eq10.real) < 0.10
    assert relative(abs(zero.imag), abs(eq10.imag)) < 0.05

    # Table I, model column, in Hz
    hz = 1.0 / ota_tf.TWO_PI
    assert relative(h.poles[0].real * hz, -7.73e5) < 0.15
    assert relative(h.poles[1].real * hz, -1.47e9) < 0.15
    assert relative(zero.real * hz, -6.27e8) < 0.15
    assert relative(abs(zero.imag) * hz, 20.9e8) < 0.15


# Equation 5 takes R_CAS as gm3 ro3 ro1, which is off by terms of order 1 / (gm3 ro3). The last case
# has a tiny load and a large node P so that the R_D ro1 (Cp + Cgd1) term of the denominator counts.
def test_eq5_agrees_with_exact_nodal_solution():
    cases = [(small_node_ota(), 1e-12), (table_one_ota(), 1e-12), (paper_ota(cgd1=15e-15, cp=1e-12), 2e-15)]
    for ota, cl in cases:
        order = 1.0 / (ota.gm3 * ota.ro3)
        for cu in (0.0, 30e-15, 100e-15):
            closed_form = ota_tf.eq5(ota, cl, cu)
            nodal = ota_tf.ota_nodal(ota, cl, cu)
            assert relative(closed_form.dc, nodal.dc) < order
            assert closed_form.zeros.size == nodal.zeros.size
            for ours, exact in zip(closed_form.poles, nodal.poles):
                assert relative(ours, exact) < 3.0 * order
            for ours, exact in zip(closed_form.zeros, nodal.zeros):
                assert relative(ours, exact) < 3.0 * order


# PHASE MARGIN AND C_U RULES

def test_ota_phase_margin_rises_with_cu():
    ota = table_one_ota()
    margins = [ota_tf.ota_summary(ota, 1e-12, cu)["pm_deg"] for cu in np.arange(0.0, 201e-15, 20e-15)]
    assert all(later > earlier for earlier, later in zip(margins, margins[1:]))
    assert margins[-1] - margins[0] > 5.0


def test_loop_phase_margin_rises_with_cu():
    rows = ota_tf.trade_table(table_one_ota(), 250e-15, 30e-15, 600e-15, [i * 10e-15 for i in range(11)])
    margins = [row.pm_deg for row in rows]
    betas = [row.beta for row in rows]
    assert all(later > earlier for earlier, later in zip(margins, margins[1:]))
    assert all(later < earlier for earlier, later in zip(betas, betas[1:]))


def test_equation_14_hits_its_target_on_equation_5():
    ota = table_one_ota()
    cl = 1e-12
    cu, converged = ota_tf.eq14_cu(ota, 75.0, lambda c: ota.gm1 / (c + cl), 30e-15)
    assert converged and cu > 0.0
    assert abs(ota_tf.eq14_phase_margin_deg(ota, cu, ota.gm1 / (cu + cl)) - 75.0) < 1e-6
    assert abs(ota_tf.ota_summary(ota, cl, cu)["pm_deg"] - 75.0) < 2.0


def test_equation_13_is_negative_below_90_degrees():
    cl = 750e-15
    assert relative(ota_tf.eq13_cu(cl, 65.0), -cl / 3.1445) < 1e-3
    assert all(ota_tf.eq13_cu(cl, pm) < 0.0 for pm in (45.0, 60.0, 65.0, 80.0, 89.0))
    assert ota_tf.eq13_cu(cl, 100.0) > 0.0


# STAGE LOOP

def test_stage_closed_loop_poles_are_zeros_of_one_plus_t():
    ota = ota_tf.ota_from_values(ota_tf.read_opfile(EXAMPLE))
    stage = ota_tf.charge_balance_stage(250e-15, 12e-15, 34e-15, 605e-15)
    result = ota_tf.stage_loop(ota, stage)
    loop, closed = result["loop"], result["closed"]

    returned = ota_tf.poly_roots(np.polyadd(loop.num, loop.den))
    assert np.allclose(np.sort_complex(returned), np.sort_complex(closed.poles), rtol=1e-6)
    assert relative(loop.dc, stage.beta(ota) * ota.gm1 * ota.r_out) < 0.01
    ideal = -stage.cs / (stage.cf - stage.cu)
    assert relative(closed.dc, ideal * (1.0 - 1.0 / loop.dc)) < 1e-3

    feedforward = ota.gm1 / (stage.cf - stage.cu)
    right_half = [zero for zero in closed.zeros if zero.real > 0.0]
    assert len(right_half) == 1 and relative(right_half[0].real, feedforward) < 0.25


def test_settling_of_a_single_pole():
    tau = 1e-9
    h = ota_tf.Rational(np.array([1.0]), np.array([tau, 1.0]))
    assert relative(ota_tf.settling_time(h, 1e-3), tau * math.log(1e3)) < 1e-4
    assert relative(ota_tf.settling_time(h, 2e-3), tau * math.log(500.0)) < 1e-4


# TRADE TABLE

def test_trade_table_picks_do_not_depend_on_order():
    def row(cu_ff, pm, t02_ns):
        return ota_tf.TradeRow(cu=cu_ff * 1e-15, beta=0.4, fc_hz=2e8, pm_deg=pm, pm_eq14_deg=pm,
                               t01_s=1.2 * t02_ns * 1e-9, t02_s=t02_ns * 1e-9, p2=-1e10, doublet_zero=-2e10,
                               meets_2cgd1=True)

    rows = [row(0, 61.0, 4.0), row(10, 70.0, 3.5), row(20, 70.0, 3.9), row(30, 55.0, 5.0), row(40, 66.0, 5.0)]
    for ordered in (rows, rows[::-1]):
        picks = ota_tf.pick_extremes(ordered)
        assert picks["pm_best"] is rows[1]
        assert picks["pm_worst"] is rows[3]
        assert picks["t02_best"] is rows[1]
        assert picks["t02_worst"] is rows[3]


def test_example_opfile_prints_table_and_values():
    code, out, err = run_main([EXAMPLE])
    assert code == 0, err
    assert "C_U trade" in out and "best pm" in out and "equation 13" in out
    values = parse_values(out)
    for key in ("p1_hz", "p2_hz", "z1_hz", "z1_hz_im", "z2_hz", "dc_gain_db", "ugbw_hz", "pm_deg", "beta"):
        assert key in values, key
    assert values["cu_chosen_f"] >= 2.0 * 6e-15 * (1.0 - 1e-9)
    assert values["dc_gain_db"] > 57.0 and values["pm_deg"] > 60.0
    assert values["t01_ns"] > values["t02_ns"] > 0.0


# OPERATING-POINT FILE

def test_missing_opfile_fails():
    code, _, err = run_main([ROOT / "tests" / "cases" / "no_such_file.txt"])
    assert code != 0 and "cannot read" in err


def test_missing_key_fails():
    lines = [line for line in EXAMPLE.read_text().splitlines() if not line.startswith("gds3")]
    path = write_temp("\n".join(lines) + "\n")
    try:
        code, _, err = run_main([path])
    finally:
        os.unlink(path)
    assert code != 0 and "missing gds3" in err


def test_garbled_lines_fail():
    cases = {
        "gm1 = 2.5m\n": "not a number",
        "gm1 2.5e-3\n": "expected 'name = value'",
        "gm1 =\n": "expected 'name = value'",
        "gds1 = 70e-6\ngds1 = 71e-6\n": "given twice",
        "cp = -40e-15\n": "cp must be positive",
    }
    base = [line for line in EXAMPLE.read_text().splitlines()
            if line.split("=")[0].strip() not in ("gm1", "gds1", "cp")]
    for bad, message in cases.items():
        fill = "gm1 = 2.5e-3\ngds1 = 70e-6\ncp = 40e-15\n"
        for key in ("gm1", "gds1", "cp"):
            if bad.startswith(key):
                fill = "".join(line + "\n" for line in fill.splitlines() if not line.startswith(key))
        path = write_temp("\n".join(base) + "\n" + fill + bad)
        try:
            code, _, err = run_main([path])
        finally:
            os.unlink(path)
        assert code != 0 and message in err, (bad, err)


def test_command_line_exit_status():
    path = write_temp("gm1 = abc\n")
    try:
        result = subprocess.run([sys.executable, str(SCRIPT), path], capture_output=True, text=True, timeout=60)
    finally:
        os.unlink(path)
    assert result.returncode != 0
    assert "not a number" in result.stderr and result.stdout == ""


if __name__ == "__main__":
    failed = 0
    tests = [(name, item) for name, item in sorted(globals().items()) if name.startswith("test_") and callable(item)]
    for name, test in tests:
        try:
            test()
            print(f"PASS {name}")
        except Exception:
            failed += 1
            print(f"FAIL {name}")
            traceback.print_exc()
    print(f"{len(tests) - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
