#!/usr/bin/env python3
# ------------------------------------------------------------------
# test_yield.py    known-answer tests of the yield estimators
# ------------------------------------------------------------------

import math
import os
import sys
import tempfile

import numpy

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# keeps __pycache__ out of the source folders, which git would list
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(root, "tools"))
import yield_run
import yield_stats as stats

passed = 0
failed = 0
scratch = tempfile.mkdtemp(prefix="yield_tests_")


def report(name, problem):
    global passed, failed
    if problem:
        print(f"FAIL {name}: {problem}")
        failed += 1
    else:
        print(f"ok {name}")
        passed += 1


def close(value, expected, tolerance):
    return abs(value - expected) <= tolerance


def check_value(name, value, expected, tolerance):
    problem = None
    if not close(value, expected, tolerance):
        problem = f"{value:.6g}, expected {expected:.6g} within {tolerance:g}"
    report(name, problem)


def check_failure(name, call, words):
    try:
        call()
    except stats.YieldError as error:
        if words.lower() in str(error).lower():
            report(name, None)
        else:
            report(name, f"message \"{error}\" lacks \"{words}\"")
        return
    except Exception as error:
        report(name, f"raised {type(error).__name__} ({error}) in place of a yield error")
        return
    report(name, "accepted")


def write(name, text):
    path = os.path.join(scratch, name)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as stream:
        stream.write(text)
    return path


# ------------------------------------------------------------------
# Synthetic array bench with known unit and master spread
# ------------------------------------------------------------------

# Bit errors and unit_iref computed as benches/array.sp defines them
def synthetic_bench(samples, sigma_low, sigma_high, correlation, master_sigma, seed):
    generator = numpy.random.default_rng(seed)
    bits = {"low": [], "high": []}
    ratios = []
    for _ in range(samples):
        first = generator.standard_normal(stats.UNITS)
        second = generator.standard_normal(stats.UNITS)
        units = {
            "low": 1 + sigma_low * first,
            "high": 1 + sigma_high * (correlation * first + math.sqrt(1 - correlation ** 2) * second)}
        master = 1 + master_sigma * generator.standard_normal()
        row = []
        for range_name, nominal in (("low", 0.1), ("high", 0.4)):
            unit = units[range_name].sum() / stats.UNITS
            bits[range_name].append([units[range_name][stats.bit_units(bit)].sum() / unit - 2 ** bit
                                     for bit in range(stats.BITS)])
            row.append(nominal * master * unit)
        ratios.append(row)
    return numpy.array(bits["low"]), numpy.array(bits["high"]), numpy.array(ratios)


low, high, ratios = synthetic_bench(4000, 0.008, 0.0045, 0.9, 0.002, seed=7)
check_value("sigma_low_known", stats.unit_sigma(low), 0.008, 0.008 * 0.03)
check_value("sigma_high_known", stats.unit_sigma(high), 0.0045, 0.0045 * 0.03)
check_value("correlation_known", stats.unit_correlation(low, high), 0.9, 0.02)
master = stats.master_covariance(ratios, 0.008, 0.0045, 0.9)
check_value("master_low_known", math.sqrt(master[0, 0]), 0.002, 0.002 * 0.05)
check_value("master_high_known", math.sqrt(master[1, 1]), 0.002, 0.002 * 0.05)

# Zero spread of the bits gives zero sigma, not a division by zero
check_value("sigma_zero", stats.unit_sigma(numpy.zeros((5, stats.BITS))), 0.0, 0.0)

# ------------------------------------------------------------------
# Draw
# ------------------------------------------------------------------

iref = {"low": 0.1, "high": 0.4}
sigma = {"low": 0.008, "high": 0.0045}
master = numpy.array([[4e-6, 1e-6], [1e-6, 4e-6]])
sets = stats.draw_sets(iref, sigma, 0.9, master, 4000, seed=3)
error5 = stats.set_columns().index("error5_low")
error0_high = stats.set_columns().index("error0_high")
check_value("draw_bit5_sigma", sets[:, error5].std(), 0.008 / math.sqrt(32), 0.008 / math.sqrt(32) * 0.05)
check_value("draw_bit0_sigma", sets[:, error0_high].std(), 0.0045, 0.0045 * 0.05)
check_value("draw_correlation", numpy.corrcoef(sets[:, 2], sets[:, error0_high])[0, 1], 0.9, 0.02)
check_value("draw_master_low", (sets[:, 0] / 0.1 - 1).std(), 0.002, 0.002 * 0.05)

again = stats.draw_sets(iref, sigma, 0.9, master, 4000, seed=3)
report("draw_seed_repeats", None if numpy.array_equal(sets, again) else "same seed, other sets")

# ------------------------------------------------------------------
# Clopper-Pearson interval
# ------------------------------------------------------------------

lower, upper = stats.clopper_pearson(10, 10)
check_value("interval_all_lower", lower, 0.025 ** 0.1, 1e-9)
check_value("interval_all_upper", upper, 1.0, 0.0)
lower, upper = stats.clopper_pearson(0, 10)
check_value("interval_none_upper", upper, 1 - 0.025 ** 0.1, 1e-9)
check_value("interval_none_lower", lower, 0.0, 0.0)
lower, upper = stats.clopper_pearson(500, 500)
check_value("interval_500_lower", lower, 0.025 ** (1 / 500), 1e-9)

# 2.5 % quantile of Beta(10, 11), by numerical integration, and the
# bounds of 490 of 500 where the binomial tails reach 2.5 %
lower, upper = stats.clopper_pearson(10, 20)
check_value("interval_half_lower", lower, 0.271958, 1e-6)
check_value("interval_half_upper", upper, 1 - 0.271958, 1e-6)
lower, upper = stats.clopper_pearson(490, 500)
check_value("interval_490_tail_lower", 1 - stats._tail_at_most(489, 500, lower), 0.025, 1e-9)
check_value("interval_490_tail_upper", stats._tail_at_most(490, 500, upper), 0.025, 1e-9)

# ------------------------------------------------------------------
# Worst set
# ------------------------------------------------------------------

bounds = (-3.0, 3.0)
check_value("worst_two_sided_forward", stats.worst([0.4, -2.5, 2.1], bounds), 1, 0)
check_value("worst_two_sided_reverse", stats.worst([2.1, -2.5, 0.4], bounds), 1, 0)
bounds = (3.92, 4.08)
check_value("worst_ratio_forward", stats.worst([3.95, 4.07, 4.0], bounds), 1, 0)
check_value("worst_ratio_reverse", stats.worst([4.0, 4.07, 3.95], bounds), 1, 0)
bounds = (-math.inf, 0.5)
check_value("worst_max_forward", stats.worst([0.1, 0.3, 0.2], bounds), 1, 0)
check_value("worst_max_reverse", stats.worst([0.2, 0.3, 0.1], bounds), 1, 0)

# ------------------------------------------------------------------
# Figures, limits and run folders
# ------------------------------------------------------------------

good = write("good.log", "dnl_low_lsb = 0.12\nnoise line\nrange_ratio = 4.01\n")
figures = stats.read_figures(good, ["dnl_low_lsb", "range_ratio"])
report("figures_read", None if figures == {"dnl_low_lsb": 0.12, "range_ratio": 4.01} else str(figures))

limits = stats.linearity_limits(os.path.join(root, "signoff", "komid.limits.toml"))
report("limits_read", None if len(limits) == 7 and limits["range_ratio"][0] > 0 else str(limits))

# ------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------

check_failure("figure_missing", lambda: stats.read_figures(good, ["dnl_low_lsb", "inl_low_lsb"]),
              "no figure inl_low_lsb")
garbled = write("garbled.log", "dnl_low_lsb = nan\n")
check_failure("figure_nan", lambda: stats.read_figures(garbled, ["dnl_low_lsb"]), "reads \"nan\"")
twice = write("twice.log", "dnl_low_lsb = 0.1\ndnl_low_lsb = 0.2\n")
check_failure("figure_twice", lambda: stats.read_figures(twice, ["dnl_low_lsb"]), "printed twice")
word = write("word.log", "dnl_low_lsb = 0.1x\n")
check_failure("figure_word", lambda: stats.read_figures(word, ["dnl_low_lsb"]), "reads")
check_failure("figure_file_absent", lambda: stats.read_figures(os.path.join(scratch, "absent.log"),
                                                                ["dnl_low_lsb"]), "cannot read")

short_limits = write("short.toml", "[[spec]]\nname = \"dnl_low\"\nfigure = \"linearity.dnl_low_lsb\"\nmax = 0.5\n")
check_failure("limits_missing_rows", lambda: stats.linearity_limits(short_limits), "range_ratio")
broken_limits = write("broken.toml", "[[spec]\nname = \n")
check_failure("limits_garbled", lambda: stats.linearity_limits(broken_limits), "cannot read")

check_failure("sigma_one_sample", lambda: stats.unit_sigma(numpy.zeros((1, stats.BITS))), "no spread")
check_failure("sigma_five_bits", lambda: stats.unit_sigma(numpy.zeros((4, 5))), "bits")
check_failure("sigma_not_finite", lambda: stats.unit_sigma(numpy.full((4, stats.BITS), numpy.nan)),
              "not finite")
check_failure("master_negative", lambda: stats.master_covariance(numpy.array([[0.1, 0.4], [-0.1, 0.4]]),
                                                                 0.01, 0.01, 0.5), "not positive")
check_failure("interval_too_many", lambda: stats.clopper_pearson(501, 500), "binomial")
check_failure("worst_empty", lambda: stats.worst([], (-1.0, 1.0)), "no values")

sample_log = "".join(f"bit{bit}_{range_name}_lsb = 0.01\n" for range_name in stats.RANGES
                     for bit in range(stats.BITS)) + "unit_iref_low = 0.1\nunit_iref_high = 0.4\n"
for sample in (1, 2):
    write(f"array/spec/array/tt_sample_{sample}/run.log", sample_log)
check_failure("samples_too_few", lambda: yield_run.array_samples(os.path.join(scratch, "array"), "tt", 30),
              "2 sample logs")
write("array/spec/array/tt_sample_3/run.log", sample_log.replace("bit3_high_lsb = 0.01\n", ""))
check_failure("sample_truncated", lambda: yield_run.array_samples(os.path.join(scratch, "array"), "tt", 3),
              "no figure bit3_high_lsb")

write("model/spec/model/tt/command.log", "max_error_lsb = 0.013\n")
write("model/spec/model/tt/model/run.sp", "* deck\nXDUT VDD 0 IREF komid_top\n.end\n")
check_failure("model_line_missing", lambda: yield_run.model_run(os.path.join(scratch, "model"), "tt"),
              "0 .model lines")

for folder, _, files in os.walk(scratch, topdown=False):
    for name in files:
        os.remove(os.path.join(folder, name))
    os.rmdir(folder)
print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
