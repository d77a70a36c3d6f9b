#!/usr/bin/env python3
"""ac bench figures"""

import os
import sys
from pathlib import Path

import numpy as np

from crumb import rawfile

SWEEP_FILE = "sweep.raw"
F0_FILE = "f0.raw"
VECTORS = ("s_1_1", "s_1_2", "s_2_1", "s_2_2")

# sp dec 20 0.1g 10g
SWEEP_START_HZ = 0.1e9
SWEEP_DECADES = 2
POINTS_PER_DECADE = 20
F0_HZ = 2.4e9
FREQUENCY_TOLERANCE = 1e-3


class BenchError(Exception):
    pass


def read_sparameters(path):
    """Return the frequencies in Hz and the S-parameter vectors {s_i_j: complex array} of one raw file."""
    waves = rawfile.read_plot(path, ("frequency",) + VECTORS, BenchError, complex_values=True)
    frequency = waves.pop("frequency")
    if np.any(frequency.imag != 0):
        raise BenchError("frequency has an imaginary part")
    return frequency.real, waves


def check_sweep(frequency):
    """Require the decade sweep, every point within the tolerance of its place."""
    count = SWEEP_DECADES * POINTS_PER_DECADE + 1
    expected = SWEEP_START_HZ * 10 ** (np.arange(count) / POINTS_PER_DECADE)
    if len(frequency) != count:
        raise BenchError(f"{len(frequency)} points, not the {count} of a {POINTS_PER_DECADE} point per decade sweep from 0.1 to 10 GHz")
    for index, (found, place) in enumerate(zip(frequency, expected)):
        if abs(found / place - 1) > FREQUENCY_TOLERANCE:
            raise BenchError(f"point {index} at {found / 1e9:.6g} GHz, not at {place / 1e9:.6g} GHz")


def check_f0(frequency):
    if len(frequency) != 1:
        raise BenchError(f"{len(frequency)} points, not the single point at {F0_HZ / 1e9:g} GHz")
    if abs(frequency[0] / F0_HZ - 1) > FREQUENCY_TOLERANCE:
        raise BenchError(f"run at {frequency[0] / 1e9:.6g} GHz, not at {F0_HZ / 1e9:g} GHz")


def stability(s11, s12, s21, s22):
    """Edwards-Sinsky mu (input side) and mu' (output side) at every point."""
    s11, s12, s21, s22 = (np.atleast_1d(np.asarray(value, dtype=complex)) for value in (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    feedback = np.abs(s12 * s21)
    factors = []
    for name, near, far in (("mu", s11, s22), ("mu'", s22, s11)):
        denominator = np.abs(far - delta * np.conj(near)) + feedback
        zero = np.flatnonzero(denominator == 0)
        if zero.size:
            raise BenchError(f"{name} cannot be computed at point {zero[0]}, its denominator is zero")
        with np.errstate(over="ignore"):
            factor = (1 - np.abs(near) ** 2) / denominator
        bad = np.flatnonzero(~np.isfinite(factor))
        if bad.size:
            raise BenchError(f"{name} at point {bad[0]} is {factor[bad[0]]}")
        factors.append(factor)
    return factors[0], factors[1]


def least(values, frequency):
    """Return the least value and its frequency, the first of equal values."""
    index = int(np.argmin(values))
    return values[index], frequency[index]


def db(value):
    magnitude = abs(value)
    if magnitude == 0:
        raise BenchError("zero magnitude has no dB value")
    return 20 * np.log10(magnitude)


def load(path, check):
    try:
        frequency, vectors = read_sparameters(path)
        check(frequency)
    except BenchError as error:
        raise BenchError(f"{path}: {error}") from None
    return frequency, vectors


def report(folder):
    folder = Path(folder)
    sweep_path = folder / SWEEP_FILE
    f0_path = folder / F0_FILE
    frequency, sweep = load(sweep_path, check_sweep)
    _, f0 = load(f0_path, check_f0)

    # gain and match at the carrier
    try:
        gain = db(f0["s_2_1"][0])
        match = db(f0["s_1_1"][0])
    except BenchError as error:
        raise BenchError(f"{f0_path}: {error}") from None

    # least stability over the sweep
    try:
        mu, mu_prime = stability(*(sweep[vector] for vector in VECTORS))
    except BenchError as error:
        raise BenchError(f"{sweep_path}: {error}") from None
    mu_min, mu_frequency = least(mu, frequency)
    mu_prime_min, _ = least(mu_prime, frequency)
    return [
        f"gain_db = {gain:.6g}",
        f"s11_db = {match:.6g}",
        f"mu_min = {mu_min:.6g}",
        f"mu_freq_ghz = {mu_frequency / 1e9:.6g}",
        f"mu_prime_min = {mu_prime_min:.6g}",
    ]


def main(argv):
    if len(argv) > 1:
        folder = argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("ac_post: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
    try:
        lines = report(folder)
    except BenchError as error:
        print("ac_post: " + " ".join(str(error).split()), file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
