"""Antenna check with the kit's KLayout deck"""

import shutil
import subprocess
import tempfile
import xml.etree.ElementTree as ElementTree
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from crumb import tech as kit

DECK = ("libs.tech", "klayout", "tech", "drc", "rule_decks", "antenna.drc")


class AntennaError(Exception):
    pass


@dataclass
class Verdict:
    path: Path
    rules: int
    violations: Counter

    @property
    def passed(self):
        return not self.violations

    def lines(self):
        if self.passed:
            return [f"antenna: {self.path}: clean, {self.rules} rules run"]
        found = ", ".join(f"{rule} {count}" for rule, count in sorted(self.violations.items()))
        return [f"antenna violation: {self.path}: {sum(self.violations.values())} ({found})"]


def deck_path(kit_name=kit.KIT):
    try:
        path = kit.kit_root(kit_name).joinpath(*DECK)
    except kit.KitError as error:
        raise AntennaError(str(error)) from None
    if not path.is_file():
        raise AntennaError(f"antenna deck {path} missing from the kit")
    return path


def read_report(path):
    """Count the items of each rule in a KLayout report database; every rule must be listed."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise AntennaError(f"{path.name}: not a readable report ({error})") from None
    if root.tag != "report-database":
        raise AntennaError(f"{path.name}: not a KLayout report database")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise AntennaError(f"{path.name}: report has no categories or no items section")
    rules = [category.findtext("name", "").strip() for category in categories.findall("category")]
    if not rules or not all(rules):
        raise AntennaError(f"{path.name}: report lists no antenna rules")

    violations = Counter()
    for item in items.findall("item"):
        rule = item.findtext("category", "").strip().strip("'")
        if rule not in rules:
            raise AntennaError(f"{path.name}: item of unknown rule {rule!r}")
        violations[rule] += 1
    return len(rules), violations


def check(gds, kit_name=kit.KIT):
    """Run the kit's antenna deck on one layout and return its verdict."""
    gds = Path(gds)
    if not gds.is_file():
        raise AntennaError(f"{gds}: no such layout")
    klayout = shutil.which("klayout")
    if klayout is None:
        raise AntennaError("klayout not found on PATH")
    deck = deck_path(kit_name)

    with tempfile.TemporaryDirectory(prefix="crumb-antenna-") as folder:
        report = Path(folder) / "antenna.lyrdb"
        log = Path(folder) / "antenna.log"
        command = [klayout, "-b", "-r", str(deck), "-rd", f"input={gds.resolve()}", "-rd", f"report={report}",
                   "-rd", f"log={log}", "-rd", "threads=1"]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            message = ((result.stderr or result.stdout).strip().splitlines() or ["no message"])[-1]
            raise AntennaError(f"{gds}: antenna deck failed (exit {result.returncode}): {message}")
        if not report.is_file():
            raise AntennaError(f"{gds}: antenna deck wrote no report")
        rules, violations = read_report(report)
    return Verdict(gds, rules, violations)
