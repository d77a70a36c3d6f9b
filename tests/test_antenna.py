"""Antenna check with the kit's deck"""

import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from crumb import antenna, cli

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "antenna" / "long_wire.py"
# gate 0.13 by 0.15 um, Metal1 0.3 um wide over the wire and its 0.3 um head: ratio 200 at 12.7 um
GATE_UM2 = 0.13 * 0.15


def long_wire(folder, wire_um):
    path = folder / f"long_wire_{wire_um:g}.gds"
    subprocess.run([sys.executable, str(CASE), str(path), str(wire_um)], check=True)
    ratio = 0.3 * (wire_um + 0.3) / GATE_UM2
    print(f"long wire of {wire_um:g} um: Metal1 over gate area {ratio:.0f}")
    return path


def test_clean_stack_passes(tmp_path, capsys):
    gds = tmp_path / "stack3.gds"
    assert cli.main(["prim", "stack", "--n", "3", "--w", "4", "--fingers", "8", "--merged", "-o", str(gds)]) == 0
    verdict = antenna.check(gds)
    print(verdict.lines())
    assert verdict.passed and verdict.rules > 20


@pytest.mark.parametrize("wire_um, passes", [(12, True), (13, False), (60, False)])
def test_metal1_ratio_just_inside_and_past_the_limit(tmp_path, wire_um, passes):
    verdict = antenna.check(long_wire(tmp_path, wire_um))
    print(verdict.lines())
    assert verdict.passed == passes
    if not passes:
        assert verdict.violations["Ant.b_Metal1"] == 1


def test_command_exit_status(tmp_path, capsys):
    clean = long_wire(tmp_path, 12)
    dirty = long_wire(tmp_path, 60)
    assert cli.main(["check", "antenna", str(clean)]) == 0
    assert cli.main(["check", "antenna", str(clean), str(dirty)]) == 1
    assert cli.main(["check", "antenna", str(dirty), str(clean)]) == 1
    out = capsys.readouterr().out
    print(out)
    assert "antenna violation:" in out and "Ant.b_Metal1 1" in out
    assert cli.main(["check", "antenna", str(tmp_path / "missing.gds")]) == 2


def test_missing_layout_fails(tmp_path):
    with pytest.raises(antenna.AntennaError, match="no such layout"):
        antenna.check(tmp_path / "missing.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout at all")
    with pytest.raises(antenna.AntennaError, match="antenna deck failed|no report|not a readable report"):
        antenna.check(path)


def test_missing_klayout_fails(tmp_path, monkeypatch):
    gds = long_wire(tmp_path, 12)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(antenna.AntennaError, match="klayout not found"):
        antenna.check(gds)


def test_wrong_kit_fails(tmp_path):
    with pytest.raises(antenna.AntennaError, match="nokit"):
        antenna.deck_path("nokit")


REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>Ant.a</name></category>
  <category><name>Ant.b_Metal1</name></category>
 </categories>
 <cells/>
 <items>{items}</items>
</report-database>
"""
ITEM = "<item><category>'{rule}'</category><cell>top</cell></item>"


@pytest.mark.parametrize("rules", [["Ant.a", "Ant.b_Metal1", "Ant.b_Metal1"], ["Ant.b_Metal1", "Ant.a", "Ant.b_Metal1"]])
def test_report_counts_every_item(tmp_path, rules):
    path = tmp_path / "report.lyrdb"
    path.write_text(REPORT.format(items="".join(ITEM.format(rule=rule) for rule in rules)))
    count, violations = antenna.read_report(path)
    print(count, dict(violations))
    assert count == 2 and violations == {"Ant.a": 1, "Ant.b_Metal1": 2}


@pytest.mark.parametrize("violations", [{"Ant.a": 2, "Ant.b_Metal1": 1}, {"Ant.a": 1, "Ant.b_Metal1": 2}])
def test_verdict_totals_the_violations(violations):
    verdict = antenna.Verdict(Path("top.gds"), 2, Counter(violations))
    lines = verdict.lines()
    print(lines)
    assert not verdict.passed
    assert lines == [f"antenna violation: top.gds: 3 (Ant.a {violations['Ant.a']}, Ant.b_Metal1 {violations['Ant.b_Metal1']})"]


@pytest.mark.parametrize(
    "text, reason",
    [
        ("<report-database", "not a readable report"),
        ("<other/>", "not a KLayout report database"),
        ("<report-database><categories/></report-database>", "no categories or no items"),
        ("<report-database><categories/><items/></report-database>", "lists no antenna rules"),
        (REPORT.format(items=ITEM.format(rule="Ant.z")), "unknown rule"),
    ],
)
def test_garbled_report_fails(tmp_path, text, reason):
    path = tmp_path / "report.lyrdb"
    path.write_text(text)
    with pytest.raises(antenna.AntennaError, match=reason):
        antenna.read_report(path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(antenna.AntennaError, match="not a readable report"):
        antenna.read_report(tmp_path / "none.lyrdb")
