import os
import shutil
import subprocess
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_trim_sar_bench():
    folder = tempfile.mkdtemp()
    image = os.path.join(folder, "trim_sar_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "trim_sar_tb", "-o", image,
                    "tests/trim_sar_tb.sv", "rtl/trim_sar.sv"], cwd=ROOT, check=True)
    result = subprocess.run(["vvp", "-n", image], cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stdout)
    assert result.returncode == 0
    assert " 0 failed" in result.stdout


def test_cosim_smoke():
    """The logic through ngspice's d_cosim against a virtual offset of 13.2 trim steps."""
    subprocess.run(["make", "-s", "rtl"], cwd=ROOT, check=True)
    folder = tempfile.mkdtemp()
    # ngspice lower-cases sim_args, so the image is copied under a lower-case name beside the deck
    shutil.copy(os.path.join(ROOT, "build/rtl/trim_sar.vvp"), os.path.join(folder, "trim_sar.vvp"))
    with open(os.path.join(ROOT, "tests/cases/cosim_smoke.sp")) as handle:
        deck = handle.read().replace("$ROOT/build/rtl/trim_sar.vvp", "./trim_sar.vvp")
    deck = "trim logic smoke test\n.param vdd=1.8\n" + deck
    path = os.path.join(folder, "cosim_smoke.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=120,
                            stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line and line.split(" = ")[0] in ("trim_code", "done_cycle"))
    assert float(figures["trim_code"]) == 13
    assert float(figures["done_cycle"]) == 34
