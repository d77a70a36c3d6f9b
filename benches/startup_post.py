#!/usr/bin/env python3
"""startup bench stress and settling"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from crumb.stress import (
    BenchError, circuit, largest, node_vectors, peaks, ratings, read_echoes, read_waves, voltage, worst_ratio,
)

BAND = 0.01
HOLD = 0.25
# A VS that ends below this fraction of VDD is taken as a dead or shorted stack supply and refused,
# because the 1% band about a final value near 0 V shrinks to nothing and reads as settled.
DEAD = 0.5


def supply():
    """The corner's VDD, which the run ramps to, from SIGNOFF_VDD."""
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise BenchError("SIGNOFF_VDD is not set to the corner's supply")
    try:
        vdd = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD = {text} is not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise BenchError(f"SIGNOFF_VDD = {text} is not a supply voltage")
    return vdd


def settle(time, wave, ramp_end, vdd):
    """Time after the ramp from which the wave stays within 1% of its last value."""
    final = wave[-1]
    if final < DEAD * vdd:
        raise BenchError(
            f"v(vs) ends at {final:.4f} V, below {DEAD:.0%} of the {vdd:g} V supply, so the stack has no supply"
        )
    band = BAND * abs(final)
    after = np.flatnonzero(time >= ramp_end)
    error = np.abs(wave - final)
    outside = after[error[after] > band]
    if not outside.size:
        settled = ramp_end
    else:
        # interpolate the last crossing into the band
        last = outside[-1]
        fraction = (error[last] - band) / (error[last] - error[last + 1])
        settled = time[last] + fraction * (time[last + 1] - time[last])

    # A wave still moving at the end of the run has no trustworthy final value, so require it to hold
    # the band for the last quarter of the time after the ramp.
    if time[-1] - settled < HOLD * (time[-1] - ramp_end):
        raise BenchError(
            f"v(vs) never settles: it enters the {BAND:.0%} band about {final:.4f} V for good at "
            f"{settled * 1e9:.1f} ns, within the last {HOLD:.0%} of the run after the ramp"
        )
    return settled - ramp_end


def run(folder, vdd):
    """Read a run folder and return the figure lines."""
    # read the netlist, the ramp and the waveforms
    found = circuit(folder)
    vs_net = found.port("vs")
    ramp_ns = read_echoes(folder / "run.log", ("ramp_ns",))["ramp_ns"]
    time, nodes, _ = read_waves(folder / "startup.raw", node_vectors(found, vs_net))
    if ramp_ns <= 0:
        raise BenchError(f"run.log: ramp_ns = {ramp_ns:g} is not a ramp time")
    if ramp_ns * 1e-9 >= time[-1]:
        raise BenchError(f"startup.raw ends at {time[-1] * 1e9:g} ns, before the ramp of {ramp_ns:g} ns ends")

    # find the worst rated pair and the largest gate-bulk voltage over the whole run
    limits = ratings()
    values, where = peaks(found.devices, nodes)
    ratio, path, pair, volts = worst_ratio(values, limits)
    at_ns = time[where[path][pair]] * 1e9
    lines = [
        f"worst_ratio = {ratio:.6g}",
        f"# worst_ratio from {path} v{pair} {volts:.4f} V at {at_ns:.1f} ns against {limits[pair]:g} V",
    ]
    path, volts = largest(values, "gb")
    at_ns = time[where[path]["gb"]] * 1e9
    lines += [f"gb_max_v = {abs(volts):.6g}", f"# gb_max_v from {path} at {at_ns:.1f} ns"]

    wave = np.broadcast_to(voltage(nodes, vs_net), time.shape)
    lines.append(f"settle_ns = {settle(time, wave, ramp_ns * 1e-9, vdd) * 1e9:.6g}")
    lines += [f"# {name} is defined twice, and ngspice kept the first definition" for name in found.redefined]
    return lines


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("startup_post: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        lines = run(Path(folder), supply())
    except BenchError as error:
        print(f"startup_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
