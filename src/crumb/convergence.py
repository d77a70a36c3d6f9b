"""Driver figures against the simulator tolerance"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

from crumb import simrun

CONFIG = "signoff/driver.toml"
LIMITS = "signoff/driver.limits.toml"
FOLDER = Path("build/convergence")
CORNERS = ("tt", "ss_hot")
FACTOR = 10

# figure and the largest move that still counts as converged
ROWS = (
    ("op.iq_ma", 0.05),
    ("ac.gain_db", 0.05),
    ("ac.s11_db", 0.05),
    ("ac.mu_min", 0.005),
    ("pout.op1db_dbm", 0.05),
    ("pout.stress_ratio", 0.005),
    ("pout.pae_pct", 0.1),
    ("startup.worst_ratio", 0.005),
    ("twotone.oip3_dbm", 0.05),
)
RELTOL = re.compile(r"^\.options\b[^\n]*?\breltol\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)


class ConvergenceError(Exception):
    pass


def tolerance(text, deck):
    """The reltol of a deck's one .options line."""
    found = RELTOL.findall(text)
    if len(found) != 1:
        raise ConvergenceError(f"{deck}: {len(found)} .options lines set reltol, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise ConvergenceError(f"{deck}: reltol = {found[0]} is not a number") from None
    if not 0 < value < 1:
        raise ConvergenceError(f"{deck}: reltol = {found[0]} is not a tolerance")
    return value


def tighten(text, deck, factor=FACTOR):
    """The deck with its reltol divided by factor."""
    value = tolerance(text, deck)
    return RELTOL.sub(lambda match: match.group(0).replace(match.group(1), f"{value / factor:g}"), text), value


def limits(path):
    """Each figure's row: (name, min, max) of the first row without samples that names it."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConvergenceError(f"{path}: {error}") from None
    found = {}
    for row in rows:
        if "samples" in row or row.get("figure") in found:
            continue
        found[row["figure"]] = (row["name"], row.get("min"), row.get("max"))
    return found


def margin(value, low, high):
    """Distance from a figure to its limit, positive where the row is met."""
    if low is not None:
        return value - low
    if high is not None:
        return high - value
    raise ConvergenceError("a row with neither min nor max")


def compare(loose, tight, rows, bounds, corners=CORNERS):
    """One entry per figure and corner: (figure, corner, loose, tight, move, largest, margin, converged)."""
    entries = []
    for figure, largest in rows:
        bench, name = figure.split(".", 1)
        if figure not in bounds:
            raise ConvergenceError(f"{figure} is no row of the specification")
        _, low, high = bounds[figure]
        for corner in corners:
            first = simrun.figure(loose[bench], corner, name)
            second = simrun.figure(tight[bench], corner, name)
            move = abs(second - first)
            room = margin(first, low, high)
            entries.append((figure, corner, first, second, move, largest, room, move <= largest and move < abs(room)))
    return entries


def table(entries, bounds, tolerances):
    rule = "===================== ======= ============ ========== ========== ======= ======= ========== ==========="
    lines = [rule, "figure                corner  limit        loose      tight      move    largest margin     converged",
             rule]
    for figure, corner, first, second, move, largest, room, converged in entries:
        _, low, high = bounds[figure]
        limit = f"at least {low:g}" if low is not None else f"at most {high:g}"
        lines.append(f"{figure:<21} {corner:<7} {limit:<12} {first:<10.4f} {second:<10.4f} {move:<7.4f} "
                     f"{largest:<7g} {room:<10.4f} {'yes' if converged else 'no'}")
    lines.append(rule)
    lines.append("")
    lines += [f"{bench}: reltol {value:g}, tightened to {value / FACTOR:g}" for bench, value in sorted(tolerances.items())]
    return "\n".join(lines)


def write_tight(root, config=CONFIG):
    """A copy of the configuration whose bench decks run ten times tighter, and each deck's own tolerance."""
    root = Path(root)
    text = (root / config).read_text()
    benches = re.findall(r'^deck = "(benches/(\w+)\.sp)"$', text, flags=re.M)
    if not benches:
        raise ConvergenceError(f"{config} names no bench deck")
    folder = root / FOLDER
    (folder / "benches").mkdir(parents=True, exist_ok=True)
    tolerances = {}
    for deck, bench in benches:
        tight, tolerances[bench] = tighten((root / deck).read_text(), deck)
        (folder / "benches" / f"{bench}.sp").write_text(tight)
        text = text.replace(f'deck = "{deck}"', f'deck = "{FOLDER}/benches/{bench}.sp"')
    text = re.sub(r"\n\[\[(rebuilt|fault)\]\].*", "\n", text, flags=re.S)
    (folder / "tight.toml").write_text('name = "tight"\n' + text)
    return FOLDER / "tight.toml", tolerances


def run(root, corners=CORNERS, rows=ROWS, schematic=True):
    tight_config, tolerances = write_tight(root)
    bounds = limits(Path(root) / LIMITS)
    loose, tight = {}, {}
    for bench in sorted({figure.split(".")[0] for figure, _ in rows}):
        for config, found in ((CONFIG, loose), (str(tight_config), tight)):
            print(f"signoff sim {config} {bench} at {', '.join(corners)}", file=sys.stderr)
            found[bench] = {}
            for corner in corners:
                folder = simrun.run(config, bench, corner=corner, schematic=schematic, root=root, missed_ok=True)
                found[bench].update(simrun.read(folder, corners=(corner,)))
    entries = compare(loose, tight, rows, bounds, corners)
    return entries, bounds, tolerances


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m crumb.convergence",
        description="every driver row figure at each bench's own tolerance and at ten times tighter",
    )
    parser.add_argument("--root", default=".")
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args(argv)
    try:
        entries, bounds, tolerances = run(args.root, tuple(args.corners.split(",")))
    except (ConvergenceError, simrun.SimError, OSError) as error:
        print(f"convergence: {error}", file=sys.stderr)
        return 1
    print(table(entries, bounds, tolerances))
    failed = [f"{figure} at {corner}" for figure, corner, *_, converged in entries if not converged]
    if failed:
        print(f"convergence: not converged: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
