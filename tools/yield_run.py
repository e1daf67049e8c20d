#!/usr/bin/env python3
# ------------------------------------------------------------------
# yield_run.py    mismatch yield of the model, drawn sets
# ------------------------------------------------------------------

import argparse
import concurrent.futures
import glob
import math
import os
import re
import subprocess
import sys
import time

import numpy

# keeps __pycache__ out of the source folders, which git would list
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import yield_stats as stats

MODEL_LINE = re.compile(r"^\.model\s+komid_model\s+komid\s+(.*)$", re.MULTILINE)


def fail(message):
    print(f"yield: {message}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------
# Array samples and the model bench's nominal run
# ------------------------------------------------------------------

def array_samples(folder, corner, count):
    logs = sorted(glob.glob(os.path.join(folder, "spec", "array", f"{corner}_sample_*", "run.log")))
    if len(logs) != count:
        raise stats.YieldError(f"{folder}: {len(logs)} sample logs of array at {corner}, expected {count}")

    names = [f"bit{bit}_{range_name}_lsb" for range_name in stats.RANGES for bit in range(stats.BITS)]
    names += [f"unit_iref_{range_name}" for range_name in stats.RANGES]
    figures = [stats.read_figures(log, names) for log in logs]
    bits = {range_name: numpy.array([[sample[f"bit{bit}_{range_name}_lsb"] for bit in range(stats.BITS)]
                                     for sample in figures])
            for range_name in stats.RANGES}
    ratios = numpy.array([[sample["unit_iref_low"], sample["unit_iref_high"]] for sample in figures])
    return bits, ratios


def model_run(folder, corner):
    run = os.path.join(folder, "spec", "model", corner)
    figures = stats.read_figures(os.path.join(run, "command.log"),
                                 ["max_error_lsb"])
    deck_path = os.path.join(run, "model", "run.sp")
    try:
        with open(deck_path) as stream:
            deck = stream.read()
    except OSError as error:
        raise stats.YieldError(f"{deck_path}: cannot read ({error.strerror})")

    lines = MODEL_LINE.findall(deck)
    if len(lines) != 1:
        raise stats.YieldError(f"{deck_path}: {len(lines)} .model lines of komid_model, expected 1")
    parameters = {}
    for item in lines[0].split():
        name, _, value = item.partition("=")
        parameters[name] = value
    for name in ("unit_iref_low", "unit_iref_high"):
        if name not in parameters:
            raise stats.YieldError(f"{deck_path}: the model line sets no {name}")
    return run, deck, parameters, figures


# ------------------------------------------------------------------
# One set through the model walk
# ------------------------------------------------------------------

def set_deck(deck, parameters, values):
    merged = dict(parameters)
    for name, value in zip(stats.set_columns(), values):
        merged[name] = f"{value:.9g}"
    text = " ".join(f"{name}={value}" for name, value in merged.items())
    return MODEL_LINE.sub(lambda match: f".model komid_model komid {text}", deck, count=1)


def run_set(folder, init_folder, deck):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as stream:
        stream.write(deck)
    for stale in ("sweep.txt", "run.log"):
        if os.path.exists(os.path.join(folder, stale)):
            os.remove(os.path.join(folder, stale))

    environment = dict(os.environ, SPICE_USERINIT_DIR=os.path.abspath(init_folder))
    with open(os.path.join(folder, "run.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    with open(os.path.join(folder, "run.log")) as log:
        errors = [line for line in log if re.match(r"^\s*error\b", line, re.IGNORECASE)]
    if status != 0 or errors:
        return f"{folder}: ngspice failed ({errors[0].strip() if errors else f'exit {status}'})"

    result = subprocess.run(["tclsh", "tools/dnl_inl.tcl", os.path.join(folder, "sweep.txt")],
                            capture_output=True, text=True)
    with open(os.path.join(folder, "figures.txt"), "w") as stream:
        stream.write(result.stdout)
    if result.returncode != 0:
        return f"{folder}: {result.stderr.strip()}"
    return None


# ------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------

def corner_yield(arguments, corner, bounds):
    base = os.path.join(arguments.folder, corner)
    bits, ratios = array_samples(os.path.join(base, "array"), corner, arguments.samples)
    run, deck, parameters, nominal = model_run(os.path.join(base, "model"), corner)

    sigma = {range_name: stats.unit_sigma(bits[range_name]) for range_name in stats.RANGES}
    correlation = stats.unit_correlation(bits["low"], bits["high"])
    master = stats.master_covariance(ratios, sigma["low"], sigma["high"], correlation)
    iref = {range_name: float(parameters[f"unit_iref_{range_name}"]) for range_name in stats.RANGES}
    sets = stats.draw_sets(iref, sigma, correlation, master, arguments.sets, arguments.seed)

    # the draw, recorded before any set is run
    sets_path = os.path.join(base, "sets.txt")
    with open(sets_path, "w") as stream:
        stream.write(f"# corner {corner}, seed {arguments.seed}, {arguments.sets} sets\n")
        stream.write(f"# unit sigma low {sigma['low']:.6g}, high {sigma['high']:.6g}, "
                     f"correlation {correlation:.4f}\n")
        stream.write(f"# master covariance {master[0, 0]:.6g} {master[0, 1]:.6g} {master[1, 1]:.6g}\n")
        stream.write("set " + " ".join(stats.set_columns()) + "\n")
        for index, row in enumerate(sets):
            stream.write(f"{index + 1} " + " ".join(f"{value:.9g}" for value in row) + "\n")

    # sets through the model, two at a time
    start = time.monotonic()
    folders = [os.path.join(base, "sets", f"set_{index + 1:03d}") for index in range(arguments.sets)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        problems = list(pool.map(lambda job: run_set(job[0], run, set_deck(deck, parameters, job[1])),
                                 zip(folders, sets)))
    problems = [problem for problem in problems if problem]
    if problems:
        raise stats.YieldError(f"{len(problems)} of {arguments.sets} sets failed to run, first: {problems[0]}")
    elapsed = time.monotonic() - start

    figures = numpy.array([[stats.read_figures(os.path.join(folder, "figures.txt"), stats.LINEARITY)[name]
                            for name in stats.LINEARITY] for folder in folders])
    met = numpy.ones(len(folders), dtype=bool)
    for column, name in enumerate(stats.LINEARITY):
        low, high = bounds[name]
        met &= (figures[:, column] >= low) & (figures[:, column] <= high)
    passed = int(met.sum())
    lower, upper = stats.clopper_pearson(passed, len(folders))

    results_path = os.path.join(base, "results.txt")
    with open(results_path, "w") as stream:
        stream.write("set " + " ".join(stats.LINEARITY) + " met\n")
        for index, row in enumerate(figures):
            stream.write(f"{index + 1} " + " ".join(f"{value:.6g}" for value in row)
                         + f" {int(met[index])}\n")

    print(f"corner {corner}")
    print(f"  samples {arguments.samples}, sets {arguments.sets}, seed {arguments.seed}, "
          f"model runs {elapsed:.0f} s")
    print(f"  model agreement, nominal: max_error_lsb {nominal['max_error_lsb']:.6g}")
    print(f"  unit_iref nominal: low {iref['low']:.6g}, high {iref['high']:.6g}")
    print(f"  unit_iref samples: low mean {ratios[:, 0].mean():.6g} sigma {ratios[:, 0].std(ddof=1):.4g}, "
          f"high mean {ratios[:, 1].mean():.6g} sigma {ratios[:, 1].std(ddof=1):.4g}")
    for name in ("rout_low", "rout_high", "vpin_low", "vpin_high", "rpin_low", "rpin_high"):
        print(f"  {name} {float(parameters[name]):.6g}")
    print(f"  unit sigma: low {100 * sigma['low']:.4f} %, high {100 * sigma['high']:.4f} %, "
          f"correlation {correlation:.4f}")
    for range_name in stats.RANGES:
        by_bit = numpy.sqrt(bits[range_name].var(axis=0, ddof=1)
                            / [stats.bit_variance_factor(bit) for bit in range(stats.BITS)])
        print(f"  unit sigma by bit, {range_name}: " + " ".join(f"{100 * value:.4f}" for value in by_bit) + " %")
    print(f"  master sigma: low {100 * math.sqrt(master[0, 0]):.4f} %, "
          f"high {100 * math.sqrt(master[1, 1]):.4f} %, covariance {master[0, 1]:.4g}")
    print(f"  met every row: {passed} of {len(folders)} ({100 * passed / len(folders):.1f} %), "
          f"Clopper-Pearson 95 %: {100 * lower:.2f} % to {100 * upper:.2f} %")
    for column, name in enumerate(stats.LINEARITY):
        index = stats.worst(figures[:, column], bounds[name])
        low, high = bounds[name]
        print(f"  worst {name}: {figures[index, column]:.6g} (set {index + 1}, limits {low:g} to {high:g}), "
              f"range {figures[:, column].min():.6g} to {figures[:, column].max():.6g}")
    print(f"  sets {sets_path}, figures {results_path}")


def main():
    parser = argparse.ArgumentParser(description="mismatch yield of the KOMID model")
    parser.add_argument("--corners", nargs="+", default=["tt", "slow_cold", "fast_hot"])
    parser.add_argument("--folder", default="build/yield")
    parser.add_argument("--limits", default="signoff/komid.limits.toml")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--sets", type=int, default=500)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args()

    try:
        bounds = stats.linearity_limits(arguments.limits)
        for corner in arguments.corners:
            corner_yield(arguments, corner, bounds)
    except stats.YieldError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
