import os
import random
import sys
import tempfile

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import pz  # noqa: E402

TWO_PI = 2.0 * np.pi
MDAC = os.path.join(ROOT, "circuits", "mdac.spice")


def read(path):
    with open(path) as handle:
        return handle.read()


# ARRAY

def test_array_is_the_generated_p_side():
    text, units = pz.array_subckt(read(MDAC))
    assert units == {"cs": 12, "cf": 14, "cd": 1}
    assert text.startswith(".subckt pzarray top out\n") and text.endswith(".ends pzarray\n")
    assert "tgate" not in text and "cratio=0" in text
    assert text.count("sky130_fd_pr__cap_mim_m3_1") == 27
    assert "xcfp0 top out" in text and "xcsp0 top 0" in text and "cwoutp out 0" in text


def test_array_missing_or_broken_fails():
    text = read(MDAC)
    with pytest.raises(pz.BenchError):
        pz.array_subckt(text.replace("* CAPACITOR ARRAY, P SIDE", "* CAPACITORS"))
    no_cs = "\n".join(line for line in text.splitlines() if not line.startswith("xcsp"))
    with pytest.raises(pz.BenchError):
        pz.array_subckt(no_cs)
    with pytest.raises(pz.BenchError):
        pz.array_subckt(text.replace("xcfp3 topm bfp", "xcfp3 topm nowhere"))


# NGSPICE OUTPUT

def test_printed_values_real_and_complex():
    text = "ac1.ac1.y_xx = 1.5e-03,-2.0e-10\nop_vbn = 7.04e-01\nnoise line\n"
    values = pz.printed(text, ["y_xx", "op_vbn"])
    assert values["y_xx"] == complex(1.5e-3, -2e-10) and values["op_vbn"] == 0.704
    with pytest.raises(pz.BenchError):
        pz.printed(text, ["y_xx", "y_pp"])


def test_pz_roots():
    poles, zeros = pz.pz_roots("pole(1) = -1.0e+06,0.0e+00\npole(2) = -2e9,3e9\nzero(1) = 4e10,-1e9\n")
    assert list(poles) == [-1e6, -2e9 + 3e9j] and list(zeros) == [4e10 - 1e9j]


def test_ac_and_load_files_garbled_fail():
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "pz_ac.dat")
        with open(path, "w") as handle:
            handle.write("1e3 2 1e3\n")
        with pytest.raises(pz.BenchError):
            pz.read_ac(path)
        with pytest.raises(pz.BenchError):
            pz.read_ac(os.path.join(folder, "missing.dat"))
        with pytest.raises(pz.BenchError):
            pz.read_load(path)


def test_operating_point_bands():
    op = {"op_outp": 0.9, "op_outm": 0.9, "op_inp": 0.76, "op_inm": 0.76, "op_vcmi": 0.76}
    pz.check_operating_point(op)
    for key, value in (("op_outp", 1.02), ("op_inm", 0.81)):
        with pytest.raises(pz.BenchError):
            pz.check_operating_point(op | {key: value})


# SMALL-SIGNAL VALUES FROM HELD-NODE ADMITTANCES

ELEMENTS = {"gm1": 4.2e-3, "g1": 1.6e-4, "gm3": 4.9e-3, "g3": 2.7e-5, "cgd1": 26e-15, "cq1": 34e-15,
            "cgs1": 150e-15, "cp": 840e-15, "cpo": 22e-15, "cq3": 370e-15, "cout": 240e-15, "cu": 23.6e-15,
            "gm5": 2.9e-3, "g5": 2.4e-5, "g7": 9.4e-5, "c_q": 640e-15}


def held_admittances(e, omega):
    s = 1j * omega
    y = {key: 0j for key in (a + b for a in "xpqo" for b in "xpqo")}
    y["xx"] = s * (e["cgs1"] + e["cgd1"] + e["cu"])
    y["xp"] = -s * e["cgd1"]
    y["xo"] = s * e["cu"]
    y["px"] = e["gm1"] - s * (e["cgd1"] + e["cq1"])
    y["pp"] = e["g1"] + e["g3"] + e["gm3"] + s * (e["cp"] + e["cgd1"] + e["cpo"])
    y["po"] = -e["g3"] - s * e["cpo"]
    y["ox"] = s * e["cu"]
    y["op"] = -(e["gm3"] + e["g3"]) + s * (e["cq3"] - e["cpo"])
    y["oo"] = e["g3"] + e["g5"] + s * (e["cout"] + e["cu"] + e["cpo"])
    y["oq"] = -(e["gm5"] + e["g5"])
    y["qo"] = -e["g5"]
    y["qq"] = e["gm5"] + e["g5"] + e["g7"] + s * e["c_q"]
    return y


def test_small_signal_recovers_the_elements():
    omega = TWO_PI * 1e3
    values = pz.small_signal(held_admittances(ELEMENTS, omega), omega)
    e = ELEMENTS
    r_d = (e["gm5"] + e["g5"] + e["g7"]) / (e["g5"] * e["g7"])
    expected = {"gm1": e["gm1"], "ro1": 1 / e["g1"], "gm3": e["gm3"], "ro3": 1 / e["g3"], "r_d": r_d,
                "cgd1": e["cgd1"], "cq1": e["cq1"], "cgs1": e["cgs1"], "cp": e["cp"], "cpo": e["cpo"],
                "cq3": e["cq3"], "cu": e["cu"], "r_q": 1 / (e["gm5"] + e["g5"] + e["g7"]), "c_q": e["c_q"],
                "ro5": 1 / e["g5"]}
    for name, value in expected.items():
        assert abs(values[name] / value - 1.0) < 1e-3, name
    # the load node's charge through M5 lands on the output's own capacitance
    assert abs(values["cout"] / e["cout"] - 1.0) < 0.1


def test_small_signal_sign_slip_fails():
    omega = TWO_PI * 1e3
    y = held_admittances(ELEMENTS, omega)
    y["px"] = -y["px"]
    with pytest.raises(pz.BenchError):
        pz.small_signal(y, omega)


# STAGE LOADS

STAGE = {"cf": 330e-15, "c_x": 340e-15, "c_b": 200e-15, "r_f": 160.0, "c_fo": 5e-15, "c_o": 400e-15,
         "next_c0": 80e-15, "next_c1": 880e-15, "next_r1": 300.0, "next_c2": 170e-15, "next_r2": 90.0}


def load_sweep(e, frequency):
    s = 2j * np.pi * frequency
    following = s * (e["next_c0"] + e["next_c1"] / (1 + s * e["next_r1"] * e["next_c1"])
                     + e["next_c2"] / (1 + s * e["next_r2"] * e["next_c2"]))
    switch = 1 / e["r_f"] + s * e["c_fo"]
    bottom = s * (e["cf"] + e["c_b"]) + switch
    array_x, array_o = 650e-15, 355e-15
    return {
        "y_in_stage": s * (e["c_x"] + e["cf"]) - (s * e["cf"]) ** 2 / bottom,
        "y_sum_stage": -s * e["cf"] * switch / bottom,
        "y_out_stage": s * e["c_o"] + following + switch - switch ** 2 / bottom,
        "y_next": following,
        "y_in_array": s * array_x + 0 * s,
        "y_sum_array": -s * e["cf"],
        "y_out_array": s * array_o + 0 * s,
        "y_bottom": bottom,
        "y_out_bottom": -switch,
    }


def test_load_values_recover_the_stage():
    frequency = np.logspace(6, np.log10(3e9), 36)
    sweep = load_sweep(STAGE, frequency)
    values = pz.load_values(frequency, sweep, {"cs": 12, "cf": 14, "cd": 1})
    for name in ("cf", "r_f", "c_fo", "c_b", "next_c0"):
        assert abs(values[name] / STAGE[name] - 1.0) < 1e-3, name
    # the first frequency sees the switches' resistance slightly
    for name in ("c_x", "c_o"):
        assert abs(values[name] / STAGE[name] - 1.0) < 2e-2, name
    branches = sorted([(values["next_c1"], values["next_r1"]), (values["next_c2"], values["next_r2"])])
    assert abs(branches[1][0] / 880e-15 - 1) < 1e-3 and abs(branches[1][1] / 300.0 - 1) < 1e-3
    assert abs(branches[0][0] / 170e-15 - 1) < 1e-3 and abs(branches[0][1] / 90.0 - 1) < 1e-3
    assert pz.stage_model_error(frequency, sweep, values) < 2e-2


def test_load_values_sign_slip_fails():
    frequency = np.logspace(6, np.log10(3e9), 36)
    sweep = load_sweep(STAGE, frequency)
    sweep["y_sum_stage"] = -sweep["y_sum_stage"]
    with pytest.raises(pz.BenchError):
        pz.load_values(frequency, sweep, {"cs": 12, "cf": 14, "cd": 1})


# FOUND ROOTS

# rad/s: p1, a doublet below p2, p2, a parasitic pole; a right-half-plane zero pair, the doublet's
# zero and a parasitic zero
FOUND_POLES = TWO_PI * np.array([-1.2e5, -7.0e8, -9.0e8, -8e11])
FOUND_ZEROS = TWO_PI * np.array([3.1e9 + 1.7e9j, 3.1e9 - 1.7e9j, -7.2e8, -1.2e12])


def test_identify_picks_p2_over_the_doublet_in_any_order():
    for seed in range(4):
        order = random.Random(seed)
        poles, zeros = list(FOUND_POLES), list(FOUND_ZEROS)
        order.shuffle(poles)
        order.shuffle(zeros)
        found = pz.identify(np.array(poles), np.array(zeros))
        assert found["p1"] == FOUND_POLES[0]
        assert found["p2"] == FOUND_POLES[2]
        assert found["doublet"] == (FOUND_POLES[1], FOUND_ZEROS[2])
        assert set(found["pair"]) == {FOUND_ZEROS[0], FOUND_ZEROS[1]}


def test_identify_without_doublet():
    found = pz.identify(FOUND_POLES[[0, 2, 3]], FOUND_ZEROS[[0, 1, 3]])
    assert found["p2"] == FOUND_POLES[2] and found["doublet"] is None


def test_errors_catch_factor_two_and_sign():
    found = {"p1": -1e6, "p2": -6e9, "pair": (2e10 + 1e10j, 2e10 - 1e10j)}
    exact = pz.errors(found, found)
    assert exact["mean"] == 0.0
    double = pz.errors(found | {"p1": -2e6}, found)
    assert abs(double["p1"] - 1.0) < 1e-12 and abs(double["mean"] - 1.0 / 3.0) < 1e-12
    mirrored = pz.errors(found | {"pair": (-2e10 + 1e10j, -2e10 - 1e10j)}, found)
    assert mirrored["pair"] > 1.5
    swapped = pz.errors(found | {"pair": found["pair"][::-1]}, found)
    assert swapped["pair"] == 0.0


def test_pz_roots_checked_against_the_sweep():
    frequency = np.logspace(3, 11, 161)
    s = 2j * np.pi * frequency
    h = 2800.0 * np.prod([1 - s / z for z in FOUND_ZEROS], axis=0) / np.prod([1 - s / p for p in FOUND_POLES], axis=0)
    assert pz.pz_disagreement(FOUND_POLES, FOUND_ZEROS, frequency, h) is None
    unstable = FOUND_POLES.copy()
    unstable[2] = -unstable[2]
    assert "right half plane" in pz.pz_disagreement(unstable, FOUND_ZEROS, frequency, h)
    moved = FOUND_POLES * np.array([1.0, 1.0, 2.0, 1.0])
    assert "back within" in pz.pz_disagreement(moved, FOUND_ZEROS, frequency, h)
