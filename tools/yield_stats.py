# ------------------------------------------------------------------
# yield_stats.py    estimators, draw and judgement of the yield run
# ------------------------------------------------------------------

import math
import re
import tomllib

import numpy

BITS = 6
UNITS = 63
RANGES = ("low", "high")
LINEARITY = ("dnl_low_lsb", "dnl_high_lsb", "inl_low_lsb", "inl_high_lsb",
             "fs_low_err_pct", "fs_high_err_pct", "range_ratio")

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")


class YieldError(Exception):
    pass


# ------------------------------------------------------------------
# Printed figures and limits
# ------------------------------------------------------------------

def read_figures(path, names):
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise YieldError(f"{path}: cannot read ({error.strerror})")

    found = {}
    for line in lines:
        match = FIGURE_LINE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise YieldError(f"{path}: figure {name} is printed twice")
        try:
            value = float(text)
        except ValueError:
            raise YieldError(f"{path}: figure {name} reads \"{text}\"")
        if not math.isfinite(value):
            raise YieldError(f"{path}: figure {name} reads \"{text}\"")
        found[name] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise YieldError(f"{path}: no figure {', '.join(missing)}")
    return found


def linearity_limits(path):
    try:
        with open(path, "rb") as stream:
            limits = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise YieldError(f"{path}: cannot read the limits ({error})")

    bounds = {}
    for row in limits.get("spec", []):
        bench, _, figure = row.get("figure", "").partition(".")
        if bench == "linearity" and figure in LINEARITY:
            bounds[figure] = (row.get("min", -math.inf), row.get("max", math.inf))
    missing = [figure for figure in LINEARITY if figure not in bounds]
    if missing:
        raise YieldError(f"{path}: no row of linearity.{', linearity.'.join(missing)}")
    return bounds


# ------------------------------------------------------------------
# Unit mismatch from the array bench's bit errors
# ------------------------------------------------------------------

# Bit b alone against 2^b units of code 63 is the sum of its units'
# errors less 2^b times their mean over all 63, so its variance is
# 2^b (1 - 2^b / 63) times the unit variance.
def bit_variance_factor(bit):
    weight = 2 ** bit
    return weight * (1 - weight / UNITS)


def _bit_columns(bit_errors):
    errors = numpy.asarray(bit_errors, dtype=float)
    if errors.ndim != 2 or errors.shape[1] != BITS:
        raise YieldError(f"bit errors must be samples by {BITS} bits, not {errors.shape}")
    if errors.shape[0] < 2:
        raise YieldError(f"{errors.shape[0]} sample(s) give no spread")
    if not numpy.all(numpy.isfinite(errors)):
        raise YieldError("bit errors hold a value that is not finite")
    return errors[:, :BITS - 1]


# Pooled over bits 0 to 4 with equal weight, each bit's sample variance
# about its own mean. Bit 5 is left out because the six errors sum to zero.
def unit_sigma(bit_errors):
    columns = _bit_columns(bit_errors)
    factors = numpy.array([bit_variance_factor(bit) for bit in range(BITS - 1)])
    return float(numpy.sqrt(numpy.mean(columns.var(axis=0, ddof=1) / factors)))


# The same slices carry both ranges, so the units' errors in the two
# ranges are correlated. Pooled the same way as the sigma.
def unit_correlation(low_errors, high_errors):
    low = _bit_columns(low_errors)
    high = _bit_columns(high_errors)
    if low.shape != high.shape:
        raise YieldError("the two ranges hold different numbers of samples")
    factors = numpy.array([bit_variance_factor(bit) for bit in range(BITS - 1)])
    deviations_low = low - low.mean(axis=0)
    deviations_high = high - high.mean(axis=0)
    covariance = numpy.mean((deviations_low * deviations_high).sum(axis=0)
                            / (low.shape[0] - 1) / factors)
    sigma_low = unit_sigma(low_errors)
    sigma_high = unit_sigma(high_errors)
    if sigma_low <= 0 or sigma_high <= 0:
        raise YieldError("a range has no unit spread")
    return float(numpy.clip(covariance / (sigma_low * sigma_high), -1.0, 1.0))


# Relative covariance of unit_iref over the samples, less the share of
# the units' own mean error, leaves the master's. A negative eigenvalue
# (too few samples) is set to zero.
def master_covariance(unit_iref, sigma_low, sigma_high, correlation):
    ratios = numpy.asarray(unit_iref, dtype=float)
    if ratios.ndim != 2 or ratios.shape[1] != 2 or ratios.shape[0] < 2:
        raise YieldError("unit_iref must be two or more samples of both ranges")
    if not numpy.all(numpy.isfinite(ratios)) or numpy.any(ratios <= 0):
        raise YieldError("unit_iref holds a value that is not positive")
    relative = ratios / ratios.mean(axis=0) - 1
    total = numpy.cov(relative, rowvar=False, ddof=1)
    units = numpy.array([
        [sigma_low ** 2, correlation * sigma_low * sigma_high],
        [correlation * sigma_low * sigma_high, sigma_high ** 2]]) / UNITS
    values, vectors = numpy.linalg.eigh(total - units)
    return vectors @ numpy.diag(numpy.clip(values, 0.0, None)) @ vectors.T


# ------------------------------------------------------------------
# Draw of the sets
# ------------------------------------------------------------------

def bit_units(bit):
    return slice(2 ** bit - 1, 2 ** (bit + 1) - 1)


# One row a set: unit_iref of both ranges, then error0_low .. error5_low
# and error0_high .. error5_high
def draw_sets(nominal_iref, sigma, correlation, master, count, seed):
    generator = numpy.random.default_rng(seed)
    rows = numpy.empty((count, 2 + 2 * BITS))
    factor = math.sqrt(max(0.0, 1 - correlation ** 2))
    for index in range(count):
        first = generator.standard_normal(UNITS)
        second = generator.standard_normal(UNITS)
        errors = {
            "low": sigma["low"] * first,
            "high": sigma["high"] * (correlation * first + factor * second)}
        shift = generator.multivariate_normal(numpy.zeros(2), master, method="eigh")
        rows[index, 0] = nominal_iref["low"] * (1 + shift[0])
        rows[index, 1] = nominal_iref["high"] * (1 + shift[1])
        for offset, range_name in zip((2, 2 + BITS), RANGES):
            for bit in range(BITS):
                rows[index, offset + bit] = errors[range_name][bit_units(bit)].mean()
    return rows


def set_columns():
    columns = ["unit_iref_low", "unit_iref_high"]
    for range_name in RANGES:
        columns += [f"error{bit}_{range_name}" for bit in range(BITS)]
    return columns


# ------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------

def margin(value, bounds):
    low, high = bounds
    return min(value - low, high - value)


# Index of the value with the least margin to its bounds, first on a tie
def worst(values, bounds):
    if len(values) == 0:
        raise YieldError("no values to judge")
    margins = [margin(value, bounds) for value in values]
    return int(numpy.argmin(margins))


def _tail_at_most(successes, trials, probability):
    if probability <= 0:
        return 1.0
    if probability >= 1:
        return 1.0 if successes >= trials else 0.0
    terms = [math.lgamma(trials + 1) - math.lgamma(count + 1) - math.lgamma(trials - count + 1)
             + count * math.log(probability) + (trials - count) * math.log1p(-probability)
             for count in range(successes + 1)]
    largest = max(terms)
    return math.exp(largest) * sum(math.exp(term - largest) for term in terms)


def _bisect(function, target, rising):
    low, high = 0.0, 1.0
    for _ in range(200):
        middle = (low + high) / 2
        if (function(middle) < target) == rising:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# Clopper-Pearson (exact) interval of a binomial share
def clopper_pearson(successes, trials, confidence=0.95):
    if trials <= 0 or not 0 <= successes <= trials or int(successes) != successes:
        raise YieldError(f"{successes} of {trials} is not a binomial count")
    tail = (1 - confidence) / 2
    if successes == 0:
        lower = 0.0
    else:
        lower = _bisect(lambda p: 1 - _tail_at_most(successes - 1, trials, p), tail, True)
    if successes == trials:
        upper = 1.0
    else:
        upper = _bisect(lambda p: _tail_at_most(successes, trials, p), tail, False)
    return lower, upper
