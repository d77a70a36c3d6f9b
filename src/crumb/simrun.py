"""signoff sim runs of a bench"""

import re
import shutil
import subprocess
from pathlib import Path

from crumb import spice

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
FOLDER = re.compile(r"runs in (\S+)\s*$")


class SimError(Exception):
    pass


def run(config, bench, samples=0, corner=None, schematic=True, cores=None, root=".", missed_ok=False):
    """Run one bench through signoff sim and return the folder of its runs.

    signoff sim exits non-zero when a row is missed. With missed_ok, such a run is accepted
    as long as every row was measured, for cases that are meant to miss a row.
    """
    signoff = shutil.which("signoff")
    if signoff is None:
        raise SimError("signoff not found on PATH")
    command = [signoff, "sim", config, bench, "--samples", str(samples)]
    if schematic:
        command.append("--schematic")
    if corner:
        command += ["--corner", corner]
    if cores:
        command = ["taskset", "-c", cores] + command
    result = subprocess.run(command, capture_output=True, text=True, cwd=root)
    output = (result.stdout + result.stderr).strip()
    measured = "not measured" not in output and "gave no value" not in output
    if result.returncode != 0 and not (missed_ok and measured and " missed " in output):
        raise SimError(f"signoff sim {bench} failed: {' / '.join(output.splitlines()[-3:])}")
    match = FOLDER.search(output)
    if not match:
        raise SimError(f"signoff sim {bench}: no run folder named in its output")
    return Path(root) / match.group(1) / bench


def read(folder, corners=CORNERS):
    """Return {corner: {figure: value}} from the deck's and the post script's logs of each corner."""
    folder = Path(folder)
    found = {}
    for corner in corners:
        figures = {}
        for log in ("run.log", "post.log"):
            path = folder / corner / log
            try:
                text = path.read_text()
            except OSError:
                raise SimError(f"{path}: missing") from None
            try:
                more = spice.figures(text)
            except spice.SpiceError as error:
                raise SimError(f"{path}: {error}") from None
            repeated = set(figures) & set(more)
            if repeated:
                raise SimError(f"{path}: {', '.join(sorted(repeated))} printed by the deck and the post script")
            figures.update(more)
        found[corner] = figures
    return found


def figure(found, corner, name):
    try:
        return found[corner][name]
    except KeyError:
        raise SimError(f"{name} missing at {corner}") from None


def worst(found, name, largest=True):
    """Return (corner, value) of the largest (or least) figure over the corners."""
    values = [(corner, figure(found, corner, name)) for corner in found]
    pick = max if largest else min
    return pick(values, key=lambda item: item[1])


def ratio(found, name, corner, reference):
    """Return a figure at one corner over the same figure at a reference corner."""
    base = figure(found, reference, name)
    if base <= 0:
        raise SimError(f"{name} at {reference} is {base:g}, so no ratio to it can be taken")
    return figure(found, corner, name) / base
