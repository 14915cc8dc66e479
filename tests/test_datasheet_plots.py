import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import datasheet_plots  # noqa: E402


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def runs(folder, density="4.0", beta="0.35", array="array: Cs 12, Cf 14, Cd 1 units a side"):
    noise = os.path.join(folder, "noise")
    run = os.path.join(folder, "run")
    write(os.path.join(noise, "run.log"), f"vn_nv_10meg = {density}\n")
    write(os.path.join(run, "spec", "loop", "tt", "run.log"), f"beta = {beta}\nfc_mhz = 100\n")
    write(os.path.join(run, "spec", "model", "tt", "command.log"), array + "\n")
    return noise, run


def printed(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in capsys.readouterr().out.splitlines() if " = " in line}


def test_noise_known_answer(tmp_path, capsys):
    datasheet_plots.noise_estimate(*runs(str(tmp_path)))
    figures = printed(capsys)
    ktc = math.sqrt(2 * 1.380649e-23 * 300.15 / (26 * 22.4e-15))
    ota = 4e-9 / 0.35 * math.sqrt(math.pi / 2 * 100e6) / 2
    assert figures["noise_ktc_uv"] == pytest.approx(ktc * 1e6, abs=0.1)
    assert figures["noise_ota_uv"] == pytest.approx(ota * 1e6, abs=0.1)
    assert figures["noise_total_uv"] == pytest.approx(math.hypot(ktc, ota) * 1e6, abs=0.1)


def test_noise_follows_density_and_beta(tmp_path, capsys):
    datasheet_plots.noise_estimate(*runs(str(tmp_path / "a"), density="4.0"))
    low = printed(capsys)["noise_ota_uv"]
    datasheet_plots.noise_estimate(*runs(str(tmp_path / "b"), density="8.0"))
    assert printed(capsys)["noise_ota_uv"] == pytest.approx(2 * low, rel=0.01)
    datasheet_plots.noise_estimate(*runs(str(tmp_path / "c"), beta="0.7"))
    assert printed(capsys)["noise_ota_uv"] == pytest.approx(low / 2, rel=0.01)


def test_noise_without_the_array_fails(tmp_path):
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.noise_estimate(*runs(str(tmp_path), array="array: none"))


def test_noise_without_a_run_fails(tmp_path):
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.noise_estimate(str(tmp_path / "nothing"), str(tmp_path / "nothing"))
