#!/usr/bin/env python3
"""pout bench compression and stress"""

import os
import sys
from pathlib import Path

import numpy as np

from crumb.rating import MODEL_PAIRS
from crumb.stress import (
    BenchError, Vectors, circuit, largest, model_limits, node_vectors, peaks, ratings, read_echoes, read_waves,
    voltage, worst_ratio,
)

ECHOES = ("steps", "step_periods", "window_periods", "f0_hz", "vdd_v")
POINTS = 32
SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0
COMPRESSION_DB = 1.0
SUPPLY_CURRENT = "i(vdd)"


def schedule(echo):
    """Return the steps, periods per step and window periods that the deck echoed."""
    counts = {}
    for name in ("steps", "step_periods", "window_periods"):
        value = echo[name]
        if value != int(value) or value < 1:
            raise BenchError(f"run.log: {name} = {value:g} is not a positive whole number")
        counts[name] = int(value)
    if counts["window_periods"] > counts["step_periods"]:
        window, step = counts["window_periods"], counts["step_periods"]
        raise BenchError(f"run.log: window of {window} periods in a step of {step}")
    if echo["f0_hz"] <= 0:
        raise BenchError(f"run.log: f0_hz = {echo['f0_hz']:g} is not a frequency")
    return counts["steps"], counts["step_periods"], counts["window_periods"]


def check_time(time, f0, steps, periods):
    needed = steps * periods * POINTS
    if time.size < needed:
        raise BenchError(f"pout.raw: {time.size} time points, fewer than {needed} for {steps} steps of {periods} periods")
    spacing = 1 / (f0 * POINTS)
    error = np.max(np.abs(time[:needed] - np.arange(needed) * spacing))
    if error > 1e-3 * spacing:
        raise BenchError(f"pout.raw: time is not on a uniform step of {spacing:.6g} s ({error:.3g} s off)")


def window(step, periods, window_periods):
    stop = (step + 1) * periods * POINTS
    return np.arange(stop - window_periods * POINTS, stop)


def tone(wave, samples):
    """Complex amplitude of the f0 component over whole periods."""
    phase = np.exp(-2j * np.pi * np.arange(samples.size) / POINTS)
    return 2 * np.mean(wave[samples] * phase)


def sweep(nodes, currents, steps, periods, window_periods):
    """Available input power, output power and supply power of every step, W."""
    pin, pout, pdc = (np.zeros(steps) for _ in range(3))
    for step in range(steps):
        samples = window(step, periods, window_periods)
        pin[step] = abs(tone(nodes["src"], samples)) ** 2 / (8 * SOURCE_OHMS)
        pout[step] = abs(tone(nodes["out"], samples)) ** 2 / (2 * LOAD_OHMS)
        # ngspice gives the source current negative while it delivers power
        pdc[step] = np.mean(nodes["vdd"][samples] * -currents[SUPPLY_CURRENT][samples])

    # refuse a step without power
    for name, power in (("input", pin), ("output", pout), ("supply", pdc)):
        if np.any(power <= 0):
            raise BenchError(f"no {name} power at step {np.flatnonzero(power <= 0)[0]}")

    # An input that does not rise means the windows do not line up with the deck's steps
    falls = np.flatnonzero(np.diff(pin) <= 0)
    if falls.size:
        raise BenchError(f"input power does not rise at step {falls[0] + 1}")
    return pin, pout, pdc


def supply_ma(currents, last, periods, window_periods):
    """The largest mean supply current over the windows of steps 0 to last, mA, and its step."""
    means = [1e3 * np.mean(-currents[SUPPLY_CURRENT][window(step, periods, window_periods)]) for step in range(last + 1)]
    step = int(np.argmax(means))
    if means[step] <= 0:
        raise BenchError(f"no supply current up to step {last}")
    return means[step], step


def dbm(watts):
    return 10 * np.log10(watts / 1e-3)


def compression(pin, pout, pdc):
    """Return the first step 1 dB below the first step's gain and the figures at the 1 dB point."""
    gain = dbm(pout) - dbm(pin)
    target = gain[0] - COMPRESSION_DB
    past = np.flatnonzero(gain <= target)
    if not past.size:
        raise BenchError(
            f"no step compresses by {COMPRESSION_DB:g} dB: gain {gain[0]:.3f} dB at the first step, "
            f"{gain.min():.3f} dB at the least, {gain.max():.3f} dB at the most"
        )
    step = int(past[0])

    # interpolate every figure in dB between the steps that bracket the point
    fraction = (gain[step - 1] - target) / (gain[step - 1] - gain[step])

    def at(values):
        return values[step - 1] + fraction * (values[step] - values[step - 1])

    pae = 100 * (pout - pin) / pdc
    return step, {
        "gain_ss_db": gain[0], "op1db_dbm": at(dbm(pout)), "ip1db_dbm": at(dbm(pin)), "pae_pct": at(pae),
    }


def rms(wave, samples):
    """RMS of the AC part of a wave over whole periods."""
    part = wave[samples]
    return float(np.sqrt(np.mean((part - np.mean(part)) ** 2)))


def gate_nets(devices):
    """The gate net of every stack position on each side, by the net's own name, in stack order."""
    found = {}
    stacked = sorted((device for device in devices if device.stack), key=lambda device: (device.stack, device.position))
    for device in stacked:
        net = device.nets["g"]
        name = net.rsplit(".", 1)[-1]
        if found.get(name, net) != net:
            raise BenchError(f"gate nets {found[name]} and {net} both end in {name}")
        found[name] = net
    return found


def swing_lines(nodes, nets, step, periods, window_periods):
    """RMS of the AC part of each named net over the window of one step."""
    samples = window(step, periods, window_periods)
    lines = [f"vrms_{name}_v = {rms(voltage(nodes, net), samples):.6g}" for name, net in nets.items()]
    lines.append(f"# vrms_*_v over the window of step {step}, the first step past P1dB")
    return lines


def stress_lines(devices, voltages, step_of, drains, limits, soa):
    """Stress figures over the sampled windows, each with the device and step that set it."""
    values, where = peaks(devices, voltages)

    def step(path, pair):
        return int(step_of[where[path][pair]])

    ratio, path, pair, volts = worst_ratio(values, limits)
    lines = [
        f"stress_ratio = {ratio:.6g}",
        f"# stress_ratio from {path} v{pair} {volts:.4f} V at step {step(path, pair)} against {limits[pair]:g} V",
    ]
    path, volts = largest(values, "gb")
    lines += [f"gb_max_v = {abs(volts):.6g}", f"# gb_max_v from {path} at step {step(path, 'gb')}"]

    ratio, path, pair, volts = worst_ratio(values, soa, MODEL_PAIRS)
    lines += [
        f"soa_ratio = {ratio:.6g}",
        f"# soa_ratio from {path} v{pair} {volts:.4f} V at step {step(path, pair)} against {soa[pair]:g} V",
    ]
    path, volts = largest(values, "ds")
    lines += [
        f"ds_range_margin_v = {soa['ds_range'] - abs(volts):.6g}",
        f"worst_vds_v = {abs(volts):.6g}",
        f"# worst_vds_v from {path} at step {step(path, 'ds')}",
    ]
    peak = max(np.max(voltage(voltages, net)) for net in drains)
    lines.append(f"drain_peak_v = {peak:.6g}")
    return lines


def run(folder):
    """Read a run folder and return the figure lines."""
    # read the netlist, the deck's schedule and the waveforms
    found = circuit(folder)
    drains = [found.port("dp"), found.port("dn")]
    swung = {"outp": found.port("outp"), "outn": found.port("outn")} | gate_nets(found.devices)
    echo = read_echoes(folder / "run.log", ECHOES)
    steps, periods, window_periods = schedule(echo)
    vectors = node_vectors(found, "src", "out", "vdd", *drains, *swung.values()) + [SUPPLY_CURRENT]
    time, nodes, currents = read_waves(folder / "pout.raw", vectors)
    check_time(time, echo["f0_hz"], steps, periods)

    # find the 1 dB point
    pin, pout, pdc = sweep(nodes, currents, steps, periods, window_periods)
    last, figures = compression(pin, pout, pdc)
    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    lines.append(f"steps_to_compression = {last}")
    current, step = supply_ma(currents, last, periods, window_periods)
    lines += [f"idd_max_ma = {current:.6g}", f"# idd_max_ma at step {step}, the largest mean up to the first step past P1dB"]
    lines += swing_lines(nodes, swung, last, periods, window_periods)

    # take the stress over the windows up to the first step past the 1 dB point
    samples = np.concatenate([window(step, periods, window_periods) for step in range(last + 1)])
    step_of = np.repeat(np.arange(last + 1), window_periods * POINTS)
    voltages = Vectors({net: wave[samples] for net, wave in nodes.items()}, nodes.source)
    lines += stress_lines(found.devices, voltages, step_of, drains, ratings(), model_limits())

    gain = dbm(pout) - dbm(pin)
    for step in range(steps):
        lines.append(
            f"# step {step}: pin {dbm(pin[step]):.3f} dBm, pout {dbm(pout[step]):.3f} dBm, "
            f"gain {gain[step]:.3f} dB, pdc {pdc[step] * 1e3:.2f} mW"
        )
    lines += [f"# {name} is defined twice, and ngspice kept the first definition" for name in found.redefined]
    return lines


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("pout_post: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        lines = run(Path(folder))
    except BenchError as error:
        print(f"pout_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
