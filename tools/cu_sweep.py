#!/usr/bin/env python3
"""C_U sweep: loop and settle benches with the array rebalanced at each C_U, and the 2 Cgd1 floor."""
import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIGNOFF = os.environ.get("SIGNOFF", "signoff")
CONFIG = "signoff/ronresidue.toml"
LIMITS = "signoff/ronresidue.limits.toml"
SWEEP_DIR = os.path.join("build", "cu_sweep")
CU_UNITS = (0, 1, 2, 3, 4)
SWEEP_CORNERS = ("tt", "ss_hot")
UNIT_FF = 22.4                # kit nominal: 2 fF/um2 on a 3.2 um unit with 0.15 um added to each side
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
PARALLEL_RUNS = 3

FIGURES = {"loop": ("beta", "fc_mhz", "pm_deg"), "settle": ("t_settle_ns",), "ota_op": ("cgd1",)}
FIGURE_LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


class SweepError(Exception):
    pass


# PARSING

def read_figures(text, names):
    """Values of the bench's 'name = value' lines; a missing or unreadable figure is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    figures = {}
    for name in names:
        if name not in found:
            raise SweepError(f"figure {name} missing")
        try:
            figures[name] = float(found[name])
        except ValueError:
            raise SweepError(f"figure {name} is not a number: {found[name]!r}") from None
    return figures


def rewrite_cu(text, units):
    """The ota subcircuit with `units` parallel copies of each side's C_U unit (xcup, xcum)."""
    lines = text.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", "ota"])
    except StopIteration:
        raise SweepError("no .subckt ota") from None
    end = next((i for i in range(start + 1, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise SweepError("ota has no .ends")

    kept, sides = [], {}
    for line in lines[start + 1:end]:
        words = line.split()
        if words and re.fullmatch(r"xcu[pm]\d*", words[0].lower()):
            if len(words) < 4 or words[3] != MIM_MODEL:
                raise SweepError(f"C_U is not a MIM unit: {line}")
            sides.setdefault(words[0].lower()[:4], words)
        else:
            kept.append(line)
    if sorted(sides) != ["xcum", "xcup"]:
        raise SweepError(f"ota holds C_U instances {sorted(sides)}, not xcup and xcum")

    body = [f"* C_U SWEEP, {units} UNITS A SIDE"]
    for name, words in sorted(sides.items()):
        body += [" ".join([f"{name}{index}"] + words[1:]) for index in range(units)]
    return "\n".join(lines[:start] + lines[start:start + 1] + kept + body + lines[end:]) + "\n"


def corner_names(limits_text):
    names = [corner["name"] for corner in tomllib.loads(limits_text).get("corner", [])]
    if not names:
        raise SweepError("no corners in the limits file")
    return names


def format_tables(sweep, floor):
    rows = ["| C_U units | C_U fF (nominal) | corner | beta | crossover MHz | phase margin deg | settle ns |",
            "|---|---|---|---|---|---|---|"]
    for (units, corner), figures in sweep:
        rows.append(f"| {units} | {units * UNIT_FF:.1f} | {corner} | {figures['beta']:.4f} | "
                    f"{figures['fc_mhz']:.1f} | {figures['pm_deg']:.1f} | {figures['t_settle_ns']:.2f} |")
    rows += ["", "| corner | Cgd1 fF | 2 Cgd1 fF |", "|---|---|---|"]
    for corner, cgd1 in floor:
        rows.append(f"| {corner} | {cgd1 * 1e15:.2f} | {2 * cgd1 * 1e15:.2f} |")
    return "\n".join(rows) + "\n"


# TREE COPIES

def source_files():
    listing = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                             cwd=ROOT, capture_output=True, check=True).stdout.decode()
    return [path for path in listing.split("\0")
            if path and not path.startswith("build/") and os.path.isfile(os.path.join(ROOT, path))]


def make_copy(units, files):
    tree = os.path.join(ROOT, SWEEP_DIR, f"cu{units}")
    shutil.rmtree(tree, ignore_errors=True)
    for path in files:
        target = os.path.join(tree, path)
        os.makedirs(os.path.dirname(target), exist_ok=True)
        shutil.copy2(os.path.join(ROOT, path), target)

    generated = subprocess.run([sys.executable, "tools/gen_mdac.py", "--cu-units", str(units)],
                               cwd=tree, capture_output=True, text=True)
    if generated.returncode:
        raise SweepError(f"gen_mdac.py --cu-units {units}: {generated.stderr.strip()}")
    with open(os.path.join(tree, "circuits", "mdac.spice"), "w") as handle:
        handle.write(generated.stdout)

    ota = os.path.join(tree, "circuits", "ota.spice")
    with open(ota) as handle:
        text = handle.read()
    with open(ota, "w") as handle:
        handle.write(rewrite_cu(text, units))
    return tree


# RUNS

def run_bench(tree, bench, corner, out):
    """One signoff sim in `tree`; a missed row still gives figures, anything else without them fails."""
    command = [SIGNOFF, "sim", CONFIG, bench, "--corner", corner, "--schematic", "-j", "1", "--out", out]
    result = subprocess.run(command, cwd=tree, capture_output=True, text=True)
    where = f"{bench} at {corner} in {os.path.relpath(os.path.join(tree, out), ROOT)}"
    os.makedirs(os.path.join(tree, out), exist_ok=True)
    with open(os.path.join(tree, out, "sim.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    missed = result.returncode == 1 and re.search(r"^row \S+, missed ", result.stdout, re.MULTILINE)
    if result.returncode and not missed or "not measured" in result.stdout:
        raise SweepError(f"{where} failed (exit {result.returncode}), see sim.log there")

    log = "post.log" if bench == "settle" else "run.log"
    try:
        with open(os.path.join(tree, out, "spec", bench, corner, log)) as handle:
            return read_figures(handle.read(), FIGURES[bench])
    except (OSError, SweepError) as error:
        raise SweepError(f"{where}: {error}") from None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--units", type=int, nargs="+", default=list(CU_UNITS))
    args = parser.parse_args()
    started = time.monotonic()

    with open(os.path.join(ROOT, LIMITS)) as handle:
        floor_corners = corner_names(handle.read())
    files = source_files()
    trees = {units: make_copy(units, files) for units in args.units}

    # sweep points on the copies, the floor on the project's own tree
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        for units in args.units:
            for corner in SWEEP_CORNERS:
                for bench in ("loop", "settle"):
                    jobs[(units, corner, bench)] = pool.submit(
                        run_bench, trees[units], bench, corner, os.path.join("build", f"{bench}_{corner}"))
        for corner in floor_corners:
            jobs[("product", corner, "ota_op")] = pool.submit(
                run_bench, ROOT, "ota_op", corner, os.path.join(SWEEP_DIR, "product", f"ota_op_{corner}"))

    errors, figures = [], {}
    for key, job in jobs.items():
        try:
            figures[key] = job.result()
        except SweepError as error:
            errors.append(str(error))
    if errors:
        for error in errors:
            print(f"error: {error}", file=sys.stderr)
        return 1

    sweep = [((units, corner), {**figures[(units, corner, "loop")], **figures[(units, corner, "settle")]})
             for units in args.units for corner in SWEEP_CORNERS]
    floor = [(corner, figures[("product", corner, "ota_op")]["cgd1"]) for corner in floor_corners]
    sys.stdout.write(format_tables(sweep, floor))
    print(f"\nwall time {time.monotonic() - started:.0f} s, runs in {SWEEP_DIR}/")
    return 0


if __name__ == "__main__":
    sys.exit(main())
