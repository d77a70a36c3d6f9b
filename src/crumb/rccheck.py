"""Resistive extraction check"""

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from crumb import spice, textfile

LIMITS = Path("signoff") / "driver.limits.toml"
IQ_PCT = 5.0
RISE_MV = 15.0
PIECE = re.compile(r"^\S+__\S+$")


class CheckError(Exception):
    pass


@dataclass
class Corner:
    name: str
    c_iq: float
    rc_iq: float
    rise: float

    @property
    def difference(self):
        return (self.rc_iq - self.c_iq) / self.c_iq * 100

    @property
    def iq_margin(self):
        return IQ_PCT - abs(self.difference)

    @property
    def rise_margin(self):
        return RISE_MV - self.rise

    def worst(self):
        """Return (share of its limit, text) of the figure nearer its limit."""
        iq = (abs(self.difference) / IQ_PCT, f"rc Iq {self.difference:+.2f}% from c (limit {IQ_PCT:g}%)")
        rise = (self.rise / RISE_MV, f"source rise {self.rise:.2f} mV (limit {RISE_MV:g} mV)")
        return max(iq, rise, key=lambda entry: entry[0])


def corners(limits):
    try:
        found = [corner["name"] for corner in tomllib.loads(Path(limits).read_text()).get("corner", [])]
    except FileNotFoundError:
        raise CheckError(f"{limits} missing") from None
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise CheckError(f"{limits}: no corner list ({error})") from None
    if not found:
        raise CheckError(f"{limits}: no corner list")
    return found


def figure(path, name):
    """The one finite value printed as 'name = value' in a log."""
    try:
        return spice.figure(textfile.read(path, CheckError), name)
    except spice.SpiceError as error:
        raise CheckError(f"{path}: {error}") from None


def resistive(path):
    """Whether a run's netlist holds the NET__n pieces of an "rc" extraction."""
    text = textfile.read(path, CheckError)
    return any(PIECE.match(token) for line in text.splitlines() if not line.startswith("*") for token in line.split())


def bench_folder(run, corner):
    folder = Path(run) / "spec" / "op" / corner
    if not Path(run).is_dir():
        raise CheckError(f"{run} missing")
    if not folder.is_dir():
        raise CheckError(f"{run} has no op run at {corner} ({folder} missing)")
    return folder


def read(c_run, rc_run, limits=LIMITS):
    found = []
    for name in corners(limits):
        c_folder, rc_folder = bench_folder(c_run, name), bench_folder(rc_run, name)

        # refuse a pair of runs that are not one "c" and one "rc" extraction
        if resistive(c_folder / "cells.spice"):
            raise CheckError(f"{c_folder / 'cells.spice'} has NET__n pieces, so {c_run} is no \"c\" run")
        if not resistive(rc_folder / "cells.spice"):
            raise CheckError(f"{rc_folder / 'cells.spice'} has no NET__n pieces, so {rc_run} is no \"rc\" run")

        # read the figures and refuse a reference current that cannot divide
        corner = Corner(
            name,
            figure(c_folder / "run.log", "iq_ma"),
            figure(rc_folder / "run.log", "iq_ma"),
            figure(rc_folder / "post.log", "src_rise_mv"),
        )
        if not corner.c_iq > 0:
            raise CheckError(f"{c_folder / 'run.log'}: iq_ma = {corner.c_iq:g} is not above 0")
        found.append(corner)
    return found


def table(found):
    header = ("corner", "c Iq mA", "rc Iq mA", "diff %", "limit %", "margin %", "rise mV", "limit mV", "margin mV")
    rows = [
        (corner.name, f"{corner.c_iq:.4f}", f"{corner.rc_iq:.4f}", f"{corner.difference:+.2f}", f"{IQ_PCT:g}",
         f"{corner.iq_margin:.2f}", f"{corner.rise:.2f}", f"{RISE_MV:g}", f"{corner.rise_margin:.2f}")
        for corner in found
    ]
    return textfile.columns(header, rows)


def verdict(found):
    """Return the exit status and the verdict line, naming the figure nearest or furthest past its limit."""
    (_, text), worst = max(((corner.worst(), corner) for corner in found), key=lambda entry: entry[0][0])
    missed = [corner.name for corner in found if corner.iq_margin < 0 or corner.rise_margin < 0]
    if missed:
        return 1, f"rccheck: FAIL at {len(missed)} of {len(found)} corners ({' '.join(missed)}), worst {worst.name} {text}"
    return 0, f"rccheck: pass at all {len(found)} corners, least margin {worst.name} {text}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m crumb.rccheck",
        description='quiescent current and stack source rise of an "rc" op run against the signed-off "c" run',
    )
    parser.add_argument("--c", required=True, dest="c_run", help="signed-off run folder (build/signoff/driver)")
    parser.add_argument("--rc", required=True, dest="rc_run", help='"rc" op run folder (build/signoff/driver_rc)')
    parser.add_argument("--limits", default=str(LIMITS), help="limits file whose corners are judged")
    args = parser.parse_args(argv)
    try:
        found = read(args.c_run, args.rc_run, args.limits)
    except CheckError as error:
        print(f"rccheck: cannot judge: {error}", file=sys.stderr)
        return 2
    status, line = verdict(found)
    print(table(found))
    print(line)
    return status


if __name__ == "__main__":
    sys.exit(main())
