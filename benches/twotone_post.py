#!/usr/bin/env python3
"""twotone bench figures"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from crumb import rawfile

LOG_FILE = "run.log"
LEVELS = ("lo", "hi")
VECTORS = ("v(out)", "v(src)")
ECHOES = ("tone_lo_dbm", "tone_hi_dbm", "window_ns", "f1_hz", "f2_hz")

LOAD_OHMS = 50.0
LEAST_SPACING_DB = 4.0
LEVEL_TOLERANCE_DB = 0.1
IM3_FLOOR_DBM = -200.0
CYCLE_TOLERANCE = 1e-6
STEP_TOLERANCE = 1e-6

ECHO = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")


class BenchError(Exception):
    pass


def read_echoes(text):
    """Return the deck's echoed settings {name: number}."""
    found = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        match = ECHO.match(line)
        if not match or match.group(1) not in ECHOES:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"line {line_number}: {name} echoed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"line {line_number}: {name} = {value} is not a number") from None
        if not math.isfinite(found[name]):
            raise BenchError(f"line {line_number}: {name} = {value} is not a finite number")
    for name in ECHOES:
        if name not in found:
            raise BenchError(f"{name} missing")
    return found


def tones(echoes):
    """Return {name: (Hz, whole periods in the window)} of both tones and both IM3 products."""
    window = echoes["window_ns"] * 1e-9
    f1, f2 = echoes["f1_hz"], echoes["f2_hz"]
    frequencies = {"f1": f1, "f2": f2, "2f1-f2": 2 * f1 - f2, "2f2-f1": 2 * f2 - f1}
    if window <= 0:
        raise BenchError(f"window_ns = {echoes['window_ns']:g} is not positive")
    found = {}
    for name, frequency in frequencies.items():
        cycles = frequency * window
        if abs(cycles - round(cycles)) > CYCLE_TOLERANCE:
            raise BenchError(f"{echoes['window_ns']:g} ns holds {cycles:.9g} periods of {name} = {frequency / 1e9:.9g} GHz, not a whole number")
        found[name] = (frequency, round(cycles))
    periods = [count for _, count in found.values()]
    if not 0 < periods[2] < periods[0] < periods[1] < periods[3]:
        raise BenchError(f"f1_hz = {f1:g} and f2_hz = {f2:g} do not leave four separate tones in the window")
    return found


def read_waves(path):
    """Return the time and the vectors {name: array} of one transient raw file."""
    waves = rawfile.read_plot(path, ("time",) + VECTORS, BenchError)
    return waves.pop("time"), waves


def window_points(time, window_ns):
    """Number of uniform steps in the window, which must lie inside the run."""
    if len(time) < 2:
        raise BenchError(f"{len(time)} time points, too few for a run")
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0:
        raise BenchError("time does not increase")
    uneven = np.flatnonzero(np.abs(np.diff(time) - step) > STEP_TOLERANCE * step)
    if uneven.size:
        raise BenchError(f"time step {uneven[0]} is {time[uneven[0] + 1] - time[uneven[0]]:.9g} s, not the uniform {step:.9g} s")

    steps = window_ns * 1e-9 / step
    if abs(steps - round(steps)) > STEP_TOLERANCE:
        raise BenchError(f"{window_ns:g} ns holds {steps:.9g} steps of {step * 1e12:.9g} ps, not a whole number")
    count = round(steps)
    if count >= len(time):
        raise BenchError(f"run of {(time[-1] - time[0]) * 1e9:.6g} ns is shorter than the {window_ns:g} ns window")
    return count


def amplitude(wave, time, frequency, count):
    """Peak amplitude of one tone over the last count points."""
    samples = wave[-count:]
    phase = 2 * np.pi * frequency * (time[-count:] - time[-count])
    return abs(2 / count * np.sum(samples * np.exp(-1j * phase)))


def dbm(peak_volts, ohms=LOAD_OHMS):
    with np.errstate(divide="ignore", over="ignore"):
        return float(10 * np.log10(peak_volts**2 / (2 * ohms) / 1e-3))


def measure(path, echoes, frequencies, level):
    """Return the figures of one level, each power in dBm per tone."""
    time, waves = read_waves(path)
    count = window_points(time, echoes["window_ns"])
    for name, (frequency, periods) in frequencies.items():
        if periods >= count / 2:
            raise BenchError(f"{name} = {frequency / 1e9:.6g} GHz is not below half the sample rate")
    power = {}
    for name, (frequency, _) in frequencies.items():
        power[name] = dbm(amplitude(waves["v(out)"], time, frequency, count))
    for name in ("2f1-f2", "2f2-f1"):
        if not power[name] > IM3_FLOOR_DBM:
            raise BenchError(f"IM3 at {name} is {power[name]:.6g} dBm, at or below the {IM3_FLOOR_DBM:g} dBm numerical floor")

    # The available power per tone is that of half the EMF across a matched load.
    source = [dbm(amplitude(waves["v(src)"], time, frequencies[name][0], count) / 2) for name in ("f1", "f2")]

    # Both tones and both IM3 products are averaged in dB, so the OIP3 is the mean of the
    # two per-side figures rather than a figure weighted towards the stronger product.
    fund = (power["f1"] + power["f2"]) / 2
    im3 = (power["2f1-f2"] + power["2f2-f1"]) / 2
    source_dbm = (source[0] + source[1]) / 2
    echoed = echoes[f"tone_{level}_dbm"]
    if abs(source_dbm - echoed) > LEVEL_TOLERANCE_DB:
        raise BenchError(f"the source gives {source_dbm:.6g} dBm per tone, not the tone_{level}_dbm = {echoed:g} of {LOG_FILE}")
    return {"pfund": fund, "pim3": im3, "oip3": fund + (fund - im3) / 2, "im3": im3 - fund, "pin": source_dbm}


def report(folder):
    folder = Path(folder)
    try:
        echoes = read_echoes((folder / LOG_FILE).read_text())
        frequencies = tones(echoes)
        spacing = echoes["tone_hi_dbm"] - echoes["tone_lo_dbm"]
        if spacing < LEAST_SPACING_DB:
            raise BenchError(f"tone_hi_dbm = {echoes['tone_hi_dbm']:g} is not {LEAST_SPACING_DB:g} dB or more above tone_lo_dbm = {echoes['tone_lo_dbm']:g}")
    except OSError as error:
        raise BenchError(f"{folder / LOG_FILE}: {error.strerror}") from None
    except BenchError as error:
        raise BenchError(f"{folder / LOG_FILE}: {error}") from None

    # figures at each level
    levels = {}
    for level in LEVELS:
        path = folder / f"{level}.raw"
        try:
            levels[level] = measure(path, echoes, frequencies, level)
        except BenchError as error:
            raise BenchError(f"{path}: {error}") from None
    lo, hi = levels["lo"], levels["hi"]

    figures = []
    for level in LEVELS:
        figures += [
            (f"pfund_{level}_dbm", levels[level]["pfund"]),
            (f"pim3_{level}_dbm", levels[level]["pim3"]),
            (f"oip3_{level}_dbm", levels[level]["oip3"]),
            (f"im3_{level}_dbc", levels[level]["im3"]),
        ]
    figures += [
        ("oip3_dbm", lo["oip3"]),
        ("im3_dbc", lo["im3"]),
        ("fund_slope", (hi["pfund"] - lo["pfund"]) / spacing),
        ("im3_slope", (hi["pim3"] - lo["pim3"]) / spacing),
        ("pin_lo_dbm", lo["pin"]),
        ("pin_hi_dbm", hi["pin"]),
    ]
    for name, value in figures:
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}, not a finite number")
    return [f"{name} = {value:.6g}" for name, value in figures]


def main(argv):
    if len(argv) > 1:
        folder = argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("twotone_post: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
    try:
        lines = report(folder)
    except BenchError as error:
        print("twotone_post: " + " ".join(str(error).split()), file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
