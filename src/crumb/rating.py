"""LV NMOS voltage ratings"""

import argparse
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from functools import lru_cache

from crumb import tech

SPEC = ("libs.doc", "doc", "SG13G2_os_process_spec.pdf")
MODEL_LIBRARY = ("libs.tech", "ngspice", "models", "sg13g2_moslv_parm.lib")
MODEL = "sg13g2_lv_nmos_psp"
PAIRS = ("gs", "gd", "ds", "db", "sb")
MODEL_PAIRS = ("gs", "gd", "gb", "ds", "db", "sb")
BREAKDOWN = "BVNPW"

NUMBER = re.compile(r"^\d+(?:[.,]\d+)?$")
HEADING = re.compile(r"^(?:\d+\.\d+(?:\.\d+)*\s+\S|\d+\s+[A-Z])")
RATING_LINE = re.compile(r"^\s*V(GS|DS)\s*(?:≤|<=)(.*)$")
RATING_VALUE = re.compile(r"^\s*(\S*?)\s*V(?![A-Za-z])")
DS_RANGE = re.compile(r"^\*\s*Maximum drain-source voltage:\s*(\S+)\s*$", re.IGNORECASE)
MODEL_LIMIT = re.compile(r"\bV(GS|GD|GB|DS|DB|SB)_MAX\s*=\s*(\S+)", re.IGNORECASE)


class RatingError(Exception):
    pass


@dataclass(frozen=True)
class Ratings:
    gs: float
    gd: float
    ds: float
    db: float
    sb: float
    ds_source: str
    notes: tuple = ()
    gs_source: str = ""
    db_source: str = ""

    def limit(self, pair):
        if pair == "gb":
            raise RatingError("gb has no rating in the process specification")
        if pair not in PAIRS:
            raise RatingError(f"unknown terminal pair {pair!r}")
        return getattr(self, pair)

    def source(self, pair):
        return {"gs": self.gs_source, "gd": self.gs_source, "ds": self.ds_source,
                "db": self.db_source, "sb": self.db_source}[pair]


def to_volts(text, what):
    if not text:
        raise RatingError(f"{what}: no number")
    if not NUMBER.match(text):
        raise RatingError(f"{what}: cannot read number {text!r}")
    return float(text.replace(",", "."))


def section_lines(text, section, device):
    heading = re.compile(rf"^{re.escape(section)}\s+{re.escape(device)}\s*$")
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if heading.match(line.lstrip("\f"))]
    if not starts:
        raise RatingError(f"section {section} {device} not found in the process specification")
    if len(starts) > 1:
        raise RatingError(f"section {section} {device} appears {len(starts)} times in the process specification")

    body = []
    for line in lines[starts[0] + 1:]:
        if HEADING.match(line.lstrip("\f")):
            break
        body.append(line)
    return body


def clean(line):
    return " ".join(line.split())


def read_ratings(lines, section):
    found = {}
    for line in lines:
        match = RATING_LINE.match(line)
        if not match:
            continue
        name = "V" + match.group(1)
        if name in found:
            raise RatingError(f"section {section}: more than one {name} rating line")
        value = RATING_VALUE.match(match.group(2))
        if not value:
            raise RatingError(f"section {section}: cannot read {clean(line)!r}")
        found[name] = (to_volts(value.group(1), f"section {section} {name}"), clean(line))
    return found


def read_breakdown(lines, section):
    rows = [line for line in lines if BREAKDOWN in line.split()]
    if not rows:
        raise RatingError(f"section {section}: no {BREAKDOWN} line")
    if len(rows) > 1:
        raise RatingError(f"section {section}: more than one {BREAKDOWN} line")

    # Take the numbers between the name and the measurement condition; the unit column may be blank.
    tokens = rows[0].split()
    numbers = []
    for token in tokens[tokens.index(BREAKDOWN) + 1:]:
        if token == "V":
            continue
        if not NUMBER.match(token):
            break
        numbers.append(token)
    if len(numbers) != 1:
        found = "no number" if not numbers else f"{len(numbers)} numbers"
        raise RatingError(f"section {section}: {found} on the {BREAKDOWN} line {clean(rows[0])!r}")
    return to_volts(numbers[0], f"section {section} {BREAKDOWN}"), clean(rows[0])


def parse(text, section="2.1", device="NMOS"):
    lines = section_lines(text, section, device)
    found = read_ratings(lines, section)
    if "VGS" not in found:
        raise RatingError(f"section {section} {device}: no VGS rating line")
    gs, gs_source = found["VGS"]
    breakdown, breakdown_source = read_breakdown(lines, section)

    # Apply the one MOS rating to every gate and channel pair unless DS has its own entry
    notes = [f"no VGD entry in section {section}, the VGS rating applies to GD"]
    if "VDS" in found:
        ds, ds_source = found["VDS"]
    else:
        ds, ds_source = gs, gs_source
        notes.append(f"no DS entry in section {section}, the VGS rating applies to DS")
    notes.append(f"{BREAKDOWN} applies to DB and SB")
    notes.append("GB has no rating")

    return Ratings(
        gs=gs, gd=gs, ds=ds, db=breakdown, sb=breakdown, ds_source=ds_source, notes=tuple(notes),
        gs_source=gs_source, db_source=breakdown_source,
    )


def root(kit_name):
    try:
        return tech.kit_root(kit_name)
    except tech.KitError as error:
        raise RatingError(str(error)) from None


def spec_path(kit=tech.KIT):
    return root(kit).joinpath(*SPEC)


def spec_text(kit=tech.KIT):
    path = spec_path(kit)
    if not path.is_file():
        raise RatingError(f"process specification {path} missing from the kit")
    if shutil.which("pdftotext") is None:
        raise RatingError("pdftotext not found on PATH (Debian package poppler-utils)")
    try:
        result = subprocess.run(["pdftotext", "-layout", str(path), "-"], capture_output=True, text=True)
    except OSError as error:
        raise RatingError(f"pdftotext could not run: {error}") from None
    if result.returncode != 0:
        # Report the last stderr line, because pdftotext leads with warnings
        message = (result.stderr.strip().splitlines() or ["no message"])[-1]
        raise RatingError(f"pdftotext failed on {path.name} (exit {result.returncode}): {message}")
    return result.stdout


@lru_cache(maxsize=None)
def load(kit=tech.KIT):
    return parse(spec_text(kit))


def read_model_limits(text, model=MODEL):
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if line.lower().split()[:2] == [".model", model.lower()]), None)
    if start is None:
        raise RatingError(f"model {model} not found")

    # Read the stated drain-source range from the last header above the model
    ranges = [DS_RANGE.match(line) for line in lines[:start]]
    ranges = [match.group(1) for match in ranges if match]
    if not ranges:
        raise RatingError(f"no 'Maximum drain-source voltage' header above model {model}")
    limits = {"ds_range": model_number(ranges[-1], "Maximum drain-source voltage")}

    # Collect the VXX_MAX entries of this model only
    for line in lines[start + 1:]:
        if line.lower().split()[:1] == [".model"]:
            break
        for name, value in MODEL_LIMIT.findall(line):
            pair = name.lower()
            if pair in limits:
                raise RatingError(f"model {model}: V{name.upper()}_MAX given twice")
            limits[pair] = model_number(value, f"model {model} V{name.upper()}_MAX")
    missing = [f"V{pair.upper()}_MAX" for pair in MODEL_PAIRS if pair not in limits]
    if missing:
        raise RatingError(f"model {model}: no {', '.join(missing)}")
    return {pair: limits[pair] for pair in (*MODEL_PAIRS, "ds_range")}


def model_number(text, what):
    try:
        return float(text)
    except ValueError:
        raise RatingError(f"{what}: cannot read number {text!r}") from None


def model_limits(kit=tech.KIT):
    path = root(kit).joinpath(*MODEL_LIBRARY)
    if not path.is_file():
        raise RatingError(f"model library {path} missing from the kit")
    return read_model_limits(path.read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m crumb.rating", description="LV NMOS ratings from the kit's process specification",
    )
    parser.add_argument("--kit", default=tech.KIT)
    args = parser.parse_args(argv)
    try:
        ratings = load(args.kit)
        path = spec_path(args.kit)
    except RatingError as error:
        print(f"rating: {error}", file=sys.stderr)
        return 1

    print(f"source: {path}, section 2.1 NMOS")
    for pair in PAIRS:
        print(f"{pair} {ratings.limit(pair):g} V  from '{ratings.source(pair)}'")
    print("gb no rating")
    for note in ratings.notes:
        print(f"note: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
