import contextlib
import io
import math
import os
import subprocess
import sys
import tempfile
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import ota_tf  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "model" / "ota_tf.py"
HZ = 1.0 / ota_tf.TWO_PI


# SECTION IV DEVICES

# The ro values are picked so that R_CAS = gm3 ro3 ro1 is 215 kohm, and R_D is the paper's 781 kohm.
def paper_ota(cgd1, cp):
    return ota_tf.Ota(gm1=2.5e-3, ro1=9.1e3, gm3=2.6e-3, ro3=9.1e3, r_d=781e3, cgd1=cgd1, cp=cp,
                      cout=0.0, cu=100e-15)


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

    assert relative(ota.r_cas, 216e3) < 0.01
    assert np.all(poles.imag == 0.0) and np.all(zeros.imag == 0.0)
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
    assert relative(h.poles[0].real * HZ, -7.73e5) < 0.15
    assert relative(h.poles[1].real * HZ, -1.47e9) < 0.15
    assert relative(zero.real * HZ, -6.27e8) < 0.15
    assert relative(abs(zero.imag) * HZ, 20.9e8) < 0.15


# Equation 5 takes R_CAS as gm3 ro3 ro1, which is off by terms of order 1 / (gm3 ro3). The last case
# has a tiny load and a large node P so that the R_D ro1 (Cp + Cgd1) term of the denominator counts.
def test_eq5_agrees_with_fig3_solved_exactly():
    cases = [(small_node_ota(), 1e-12), (table_one_ota(), 1e-12), (paper_ota(cgd1=15e-15, cp=1e-12), 2e-15)]
    for ota, cl in cases:
        order = 1.0 / (ota.gm3 * ota.ro3)
        for cu in (0.0, 30e-15, 100e-15):
            closed_form = ota_tf.eq5(ota, cl, cu)
            exact = ota_tf.transfer(ota, cl, cu)
            assert relative(closed_form.dc, exact.dc) < order
            assert closed_form.zeros.size == exact.zeros.size
            for ours, theirs in zip(closed_form.poles, exact.poles):
                assert relative(ours, theirs) < 3.0 * order
            for ours, theirs in zip(closed_form.zeros, exact.zeros):
                assert relative(ours, theirs) < 3.0 * order


# The drain's share of the cascode's channel charge feeds node P forward into the output against
# gm3, which is what puts the OTA's zero pair into the right half plane.
def test_cascode_channel_charge_moves_the_zero_pair_right():
    ota = replace(table_one_ota(), cq3=400e-15, cq1=30e-15)
    cl, cu = 1e-12, 100e-15
    assert np.all(ota_tf.eq5(ota, cl, cu).zeros.real < 0.0)
    zeros = ota_tf.transfer(ota, cl, cu).zeros
    assert zeros.size == 2 and np.all(zeros.real > 0.0)

    # without it the zeros stay where equation 5 puts them
    plain = ota_tf.transfer(replace(ota, cq3=0.0, cq1=0.0), cl, cu).zeros
    assert np.all(plain.real < 0.0)


def test_load_doublet_of_equations_3_and_4():
    ota = replace(table_one_ota(), r_q=270.0, c_q=640e-15, ro5=41e3)
    pole, zero = ota_tf.load_doublet(ota, 1.3e-12, 23e-15)
    assert relative(zero, -1.0 / (270.0 * 640e-15)) < 1e-12
    assert pole < zero < 0.0 and relative(pole - zero, -1.0 / (41e3 * 1.323e-12)) < 1e-9


# PHASE MARGIN AND C_U RULES

def test_equation_14_hits_its_target():
    ota = table_one_ota()
    cl = 1e-12
    cu, converged = ota_tf.eq14_cu(ota, 75.0, lambda c: ota.gm1 / (c + cl), 30e-15)
    assert converged and cu > 0.0
    assert abs(ota_tf.eq14_phase_margin_deg(ota, cu, ota.gm1 / (cu + cl)) - 75.0) < 1e-6


def test_equation_13_is_negative_below_90_degrees():
    cl = 750e-15
    assert relative(ota_tf.eq13_cu(cl, 65.0), -cl / 3.1445) < 1e-3
    assert all(ota_tf.eq13_cu(cl, pm) < 0.0 for pm in (45.0, 60.0, 65.0, 80.0, 89.0))
    assert ota_tf.eq13_cu(cl, 100.0) > 0.0


# STAGE LOOP

def measured_like_ota():
    return ota_tf.Ota(gm1=4.24e-3, ro1=6.2e3, gm3=4.88e-3, ro3=36.8e3, r_d=1.6e6, cgd1=26.6e-15, cp=841e-15,
                      cout=243e-15, cu=23.6e-15, cgs1=149e-15, cq1=33.8e-15, cq3=369e-15, cpo=21.7e-15)


def example_stage(cu=23.6e-15):
    return ota_tf.Stage(cf=330e-15, cs=283e-15, c_x=340e-15, c_b=200e-15, r_f=160.0, c_fo=5e-15, c_o=400e-15,
                        next_direct=80e-15, next_branches=((880e-15, 300.0), (170e-15, 90.0)), cu=cu)


def test_stage_closed_loop_poles_are_zeros_of_one_plus_t():
    ota, stage = measured_like_ota(), example_stage()
    result = ota_tf.stage_loop(ota, stage)
    loop, closed = result["loop"], result["closed"]

    returned = ota_tf.Rational(loop.num + loop.den, loop.den).zeros
    assert returned.size == closed.poles.size
    assert np.allclose(np.sort_complex(returned), np.sort_complex(closed.poles), rtol=1e-6)
    ideal = -stage.cs / (stage.cf - stage.cu)
    assert relative(closed.dc, ideal * (1.0 - 1.0 / loop.dc)) < 1e-3
    assert relative(loop.dc, stage.beta(ota) * ota.gm1 * ota.r_out) < 0.02


def test_switch_resistance_and_next_stage_buy_margin():
    ota = measured_like_ota()
    resistive = ota_tf.stage_loop(ota, example_stage())
    capacitive = ota_tf.stage_loop(ota, replace(example_stage(), r_f=1e-3, next_branches=((880e-15, 1e-3), (170e-15, 1e-3))))
    assert resistive["pm_deg"] > capacitive["pm_deg"] + 1.0


def test_settling_of_a_single_pole():
    tau = 1e-9
    h = ota_tf.rational_from_s([1.0], [1.0, tau])
    assert relative(ota_tf.settling_time(h, 1e-3), tau * math.log(1e3)) < 1e-4
    assert relative(ota_tf.settling_time(h, 2e-3), tau * math.log(500.0)) < 1e-4


# C_U SWEEP AGAINST THE LOOP BENCH
# doc/cu_sweep.md, make cu-sweep on commit a055f3f, schematic OTA: units of C_U, crossover MHz and
# phase margin deg of the loop bench. The small-signal files are the pz bench's on the schematic OTA.

SWEEP = {
    "tt": {0: (126.6, 83.8), 1: (115.7, 84.3), 2: (106.7, 84.9), 3: (99.1, 85.4), 4: (92.7, 85.9)},
    "ss_hot": {0: (107.3, 87.3), 1: (97.0, 87.7), 2: (88.6, 88.1), 3: (81.8, 88.6), 4: (76.0, 89.2)},
}
SWEEP_FILES = {"tt": CASES / "pz_schematic_tt.txt", "ss_hot": CASES / "pz_schematic_ss_hot.txt"}


def module_sweep(corner):
    values = ota_tf.read_values(SWEEP_FILES[corner])
    ota = ota_tf.ota_from_values(values)
    rows = {}
    for units in SWEEP[corner]:
        row = ota_tf.trade_row(ota, values, units)
        rows[units] = (row.fc_hz / 1e6, row.pm_deg)
    return rows


@pytest.mark.parametrize("corner", sorted(SWEEP))
def test_crossover_within_10_percent_of_the_loop_bench(corner):
    rows = module_sweep(corner)
    for units, (bench_fc, _) in SWEEP[corner].items():
        assert relative(rows[units][0], bench_fc) <= 0.10, (units, rows[units][0], bench_fc)


@pytest.mark.parametrize("corner", sorted(SWEEP))
def test_phase_margin_within_3_degrees_of_the_loop_bench(corner):
    rows = module_sweep(corner)
    for units, (_, bench_pm) in SWEEP[corner].items():
        assert abs(rows[units][1] - bench_pm) <= 3.0, (units, rows[units][1], bench_pm)


@pytest.mark.parametrize("corner", sorted(SWEEP))
def test_slopes_against_cu_have_the_loop_bench_sign(corner):
    rows = module_sweep(corner)
    units = sorted(SWEEP[corner])
    for column in (0, 1):
        bench = np.polyfit(units, [SWEEP[corner][unit][column] for unit in units], 1)[0]
        module = np.polyfit(units, [rows[unit][column] for unit in units], 1)[0]
        assert np.sign(module) == np.sign(bench) != 0.0, (column, module, bench)


def test_sweep_cases_name_their_run():
    for corner, path in SWEEP_FILES.items():
        first = path.read_text().splitlines()[0]
        assert first.startswith(f"# pz bench, corner {corner}, schematic OTA, commit ")
        assert "dirty" not in first and "unknown" not in first


# TRADE TABLE

def test_trade_table_picks_do_not_depend_on_order():
    def row(units, pm, t02_ns):
        return ota_tf.TradeRow(units=units, cu=units * 22.4e-15, beta=0.4, fc_hz=2e8, pm_deg=pm,
                               t01_s=1.2 * t02_ns * 1e-9, t02_s=t02_ns * 1e-9, meets_2cgd1=True)

    rows = [row(0, 61.0, 4.0), row(1, 70.0, 3.5), row(2, 70.0, 3.9), row(3, 55.0, 5.0), row(4, 66.0, 5.0)]
    for ordered in (rows, rows[::-1]):
        picks = ota_tf.pick_extremes(ordered)
        assert picks["pm_best"] is rows[1]
        assert picks["pm_worst"] is rows[3]
        assert picks["t02_best"] is rows[1]
        assert picks["t02_worst"] is rows[3]


def test_case_file_prints_table_and_values():
    code, out, err = run_main([SWEEP_FILES["tt"]])
    assert code == 0, err
    assert "C_U trade" in out and "best pm" in out and "equation 13" in out
    values = parse_values(out)
    for key in ("p1_hz", "p2_hz", "z1_hz", "z1_hz_im", "dc_gain_db", "loop_fc_hz", "pm_deg", "beta"):
        assert key in values, key
    assert values["dc_gain_db"] > 57.0 and values["pm_deg"] > 60.0
    assert values["t01_ns"] > values["t02_ns"] > 0.0


# VALUES FILE

def test_missing_file_fails():
    code, _, err = run_main([CASES / "no_such_file.txt"])
    assert code != 0 and "cannot read" in err


def test_missing_key_fails():
    lines = [line for line in SWEEP_FILES["tt"].read_text().splitlines() if not line.startswith("ro3")]
    path = write_temp("\n".join(lines) + "\n")
    try:
        code, _, err = run_main([path])
    finally:
        os.unlink(path)
    assert code != 0 and "missing ro3" in err


def test_garbled_lines_fail():
    base = [line for line in SWEEP_FILES["tt"].read_text().splitlines()
            if line.split("=")[0].strip() not in ("gm1", "cp")]
    cases = {
        "gm1 = 4.2m\ncp = 8e-13\n": "not a number",
        "gm1 4.2e-3\ncp = 8e-13\n": "expected 'name = value'",
        "gm1 =\ncp = 8e-13\n": "expected 'name = value'",
        "gm1 = 4.2e-3\ngm1 = 4.3e-3\ncp = 8e-13\n": "given twice",
        "gm1 = 4.2e-3\ncp = -8e-13\n": "cp must be positive",
        "gm1 = 4.2e-3\ncp = nan\n": "not finite",
    }
    for bad, message in cases.items():
        path = write_temp("\n".join(base) + "\n" + bad)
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
