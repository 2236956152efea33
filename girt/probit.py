"""Probit fit of test-mode counts into the comparator's offset and noise.

At input v the comparator decides high with probability P(v) = Phi((v - offset) / sigma), so the
ones counted over n strobes at each input are binomial. The fit maximises the likelihood over
offset and log(sigma), and the standard errors come from the curvature at the maximum.

A count file is a CSV written by the test mode or the model:

    # girt counts, rows = 3
    vin_mv,ones,strobes
    -0.50,2,64
    0.00,30,64
    0.50,61,64

    python3 -m girt.probit COUNTS.csv
"""

from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize, stats

HEADER = "vin_mv,ones,strobes"
ROWS = re.compile(r"^#\s*girt counts,\s*rows\s*=\s*(\d+)\s*$")
MIN_INPUTS = 3


class ProbitError(Exception):
    pass


@dataclass(frozen=True)
class Count:
    vin: float
    ones: int
    strobes: int


@dataclass(frozen=True)
class Fit:
    offset: float
    sigma: float
    offset_error: float
    sigma_error: float
    inputs: int


# Count files

def read_counts(path: Path) -> list[Count]:
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ProbitError(f"cannot read {path}: {error.strerror}") from None
    if not text.endswith("\n"):
        raise ProbitError(f"{path} ends in the middle of a line, so it is cut short")
    lines = text.splitlines()
    if len(lines) < 2 or not ROWS.match(lines[0]) or lines[1].strip() != HEADER:
        raise ProbitError(f"{path} does not start with '# girt counts, rows = N' and '{HEADER}'")
    declared = int(ROWS.match(lines[0]).group(1))

    counts = []
    for number, line in enumerate(lines[2:], 3):
        fields = line.split(",")
        try:
            if len(fields) != 3:
                raise ValueError
            vin, ones, strobes = float(fields[0]) * 1e-3, int(fields[1]), int(fields[2])
        except ValueError:
            raise ProbitError(f"{path} line {number}: '{line}' is not vin_mv,ones,strobes") from None
        if not math.isfinite(vin) or strobes < 1 or not 0 <= ones <= strobes:
            raise ProbitError(f"{path} line {number}: {ones} ones of {strobes} strobes at {fields[0]} mV is not a count")
        counts.append(Count(vin, ones, strobes))
    if len(counts) != declared:
        raise ProbitError(f"{path} holds {len(counts)} rows of the {declared} it declares, so it is cut short")
    return counts


def write_counts(path: Path, counts: list[Count]) -> None:
    rows = [f"{count.vin * 1e3:.6g},{count.ones},{count.strobes}" for count in counts]
    Path(path).write_text("\n".join([f"# girt counts, rows = {len(rows)}", HEADER, *rows]) + "\n")


# Fit

def _negative_log_likelihood(parameters: np.ndarray, vin: np.ndarray, ones: np.ndarray, zeros: np.ndarray) -> float:
    offset, log_sigma = parameters
    z = (vin - offset) / math.exp(log_sigma)
    return -float(np.sum(ones * stats.norm.logcdf(z) + zeros * stats.norm.logcdf(-z)))


def fit(counts: list[Count]) -> Fit:
    if len({count.vin for count in counts}) < MIN_INPUTS:
        raise ProbitError(f"{len(counts)} counts at fewer than {MIN_INPUTS} inputs are too few to fit")
    vin = np.array([count.vin for count in counts])
    ones = np.array([count.ones for count in counts], dtype=float)
    zeros = np.array([count.strobes - count.ones for count in counts], dtype=float)

    # A step from all zeros to all ones holds no noise
    partial = (ones > 0) & (zeros > 0)
    if not partial.any():
        below = vin[ones == 0].max(initial=-math.inf)
        above = vin[zeros == 0].min(initial=math.inf)
        raise ProbitError(f"no count lies between 0 and all strobes, so sigma can't be fitted; the threshold lies "
                          f"between {below * 1e3:.4g} and {above * 1e3:.4g} mV")

    # Start from the partial counts' spread
    fraction = ones / (ones + zeros)
    start_offset = float(vin[np.argmin(np.abs(fraction - 0.5))])
    spacing = float(np.min(np.diff(np.unique(vin))))
    start = np.array([start_offset, math.log(max(float(np.std(vin[partial])), spacing / 2))])

    result = optimize.minimize(_negative_log_likelihood, start, args=(vin, ones, zeros), method="Nelder-Mead",
                               options={"xatol": 1e-9, "fatol": 1e-9, "maxiter": 4000})
    if not result.success:
        raise ProbitError(f"the fit did not converge: {result.message}")
    offset, log_sigma = (float(value) for value in result.x)
    sigma = math.exp(log_sigma)

    # Errors from the curvature
    step = np.array([sigma * 1e-3, 1e-3])
    hessian = np.zeros((2, 2))
    for i in range(2):
        for j in range(2):
            shift_i, shift_j = np.eye(2)[i] * step[i], np.eye(2)[j] * step[j]
            hessian[i, j] = (_negative_log_likelihood(result.x + shift_i + shift_j, vin, ones, zeros)
                             - _negative_log_likelihood(result.x + shift_i - shift_j, vin, ones, zeros)
                             - _negative_log_likelihood(result.x - shift_i + shift_j, vin, ones, zeros)
                             + _negative_log_likelihood(result.x - shift_i - shift_j, vin, ones, zeros)) / (4 * step[i] * step[j])
    try:
        covariance = np.linalg.inv(hessian)
    except np.linalg.LinAlgError:
        raise ProbitError("the likelihood is flat at its maximum, so the fit has no error estimate") from None
    if covariance[0, 0] <= 0 or covariance[1, 1] <= 0:
        raise ProbitError("the likelihood is not curved at its maximum, so the fit is not a maximum")
    return Fit(offset, sigma, math.sqrt(covariance[0, 0]), sigma * math.sqrt(covariance[1, 1]), len(counts))


def probability(vin: float, offset: float, sigma: float) -> float:
    return float(stats.norm.cdf((vin - offset) / sigma))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m girt.probit", description="Probit fit of test-mode counts")
    parser.add_argument("counts", type=Path)
    options = parser.parse_args(argv)
    try:
        result = fit(read_counts(options.counts))
    except ProbitError as error:
        print(f"girt.probit: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {result.offset * 1e3:.4f}")
    print(f"offset_error_mv = {result.offset_error * 1e3:.4f}")
    print(f"sigma_mv = {result.sigma * 1e3:.4f}")
    print(f"sigma_error_mv = {result.sigma_error * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
