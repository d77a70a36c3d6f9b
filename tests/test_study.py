"""Compression study pieces"""

import os
import re
from pathlib import Path

import pytest

from crumb import simrun, study

ROOT = Path(__file__).resolve().parents[1]

NETLIST = """.subckt driver INP INN DP DN OUTP OUTN VS VDD VSS
XRDROP VDD VS VSS rppd w=24e-6 l=2e-6 m=1 b=0
XRREF VDD VB1 VSS rppd w=1e-6 l=16.5e-6 m=1 b=0
XMR1 VB1 VB1 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XMR2 VB1 VB1 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1
.ends
* driver_stack: 3-device merged stack, 28 finger(s) of w=5u l=0.13u
.subckt driver_stack D G1 G2 G3 S B
.ends
"""
WIDE = """* driver_stack: 3-device merged stack, 76 finger(s) of w=5u l=0.13u
.subckt driver_stack D G1 G2 G3 S B
.ends
"""


def test_way2_bypasses_the_dropping_resistor_and_raises_the_bias():
    text = study.way2_netlist(NETLIST)
    print(text)
    assert "RBYPASS VDD VS 1m" in text and "XRDROP" not in text
    assert "XRREF VDD VB1 VSS rppd w=1e-6 l=13.4e-6" in text


@pytest.mark.parametrize("line", ["XRDROP", "XRREF"])
def test_way2_fails_without_the_lines_it_changes(line):
    text = "\n".join(row for row in NETLIST.splitlines() if not row.startswith(line))
    with pytest.raises(ValueError):
        study.way2_netlist(text)


@pytest.mark.parametrize(
    "note, expected",
    [
        ("# stress_ratio from x1.xsp.xm3_13 vds 1.5505 V at step 20 against 1.65 V", "M3 DS"),
        ("# stress_ratio from x1.xsn.xm1_0 vgd 1.2 V at step 3 against 1.65 V", "M1 GD"),
        ("# stress_ratio from x1.xmd3 vgs 0.9 V at step 3 against 1.65 V", "XMD3 GS"),
    ],
)
def test_worst_pair_names_the_device_and_pair(tmp_path, note, expected):
    path = tmp_path / "post.log"
    path.write_text(f"stress_ratio = 0.9\n{note}\n")
    assert study.worst_pair(path) == expected


def test_worst_pair_fails_without_its_note(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("stress_ratio = 0.9\n# gb_max_v from x1.xmd3 at step 2\n")
    with pytest.raises(simrun.SimError, match="no stress_ratio note"):
        study.worst_pair(path)


def test_near_threshold_case_fixes_the_bias_and_swaps_the_stack():
    text = study.near_threshold_netlist(NETLIST, WIDE)
    print(text)
    assert "VBIAS VB1 VSS 0.5" in text and "RBYPASS VDD VS 1m" in text
    assert "XMR" not in text and "XRREF" not in text and "XRDROP" not in text
    assert "76 finger(s)" in text and "28 finger(s)" not in text


@pytest.mark.parametrize("line", ["XRDROP", "XRREF", "XMR2", "* driver_stack"])
def test_near_threshold_case_fails_without_the_lines_it_changes(line):
    text = "\n".join(row for row in NETLIST.splitlines() if not row.startswith(line))
    with pytest.raises(ValueError):
        study.near_threshold_netlist(text, WIDE)


# table, figures and main against a stand-in signoff
TT = {"gain_ss_db": 16.45, "op1db_dbm": 11.75, "iq_ma": 18.58, "pae_pct": 19.4, "stress_ratio": 0.881,
      "worst_vds_v": 1.453, "worst": "M3 DS"}
RULE = "========= ========= ========= ======== ========= ======= ======== =========="
HEADER = "corner    gain (dB) OP1dB     Iq (mA)  PAE (%)   stress  worst V  pair"


def test_table_row_of_known_figures():
    text = study.table("way 1", {"tt": TT})
    print(text)
    assert text.splitlines() == [
        "way 1", "", RULE, HEADER, RULE,
        "tt        16.45     11.75     18.58    19.4      0.881   1.453    M3 DS",
        RULE,
    ]


@pytest.mark.parametrize("name", study.COLUMNS)
def test_table_fails_on_a_missing_figure(name):
    values = {key: value for key, value in TT.items() if key != name}
    with pytest.raises(simrun.SimError, match=f"{name} missing at tt"):
        study.table("way 1", {"tt": values})


def corner_figures(corner, offset):
    """Figures of one corner, each apart from every other corner's and way's."""
    index = simrun.CORNERS.index(corner)
    values = {name: TT[name] + offset + 0.1 * index for name in study.COLUMNS if name != "worst"}
    values["worst"] = "M3 DS" if index % 2 else "M2 GD"
    return values


def write_study_runs(folder, expected, drop=None, garble=None):
    """Lay out op and pout run folders as signoff sim leaves them, for the corners of expected."""
    for corner, values in expected.items():
        op = folder / "op" / corner
        pout = folder / "pout" / corner
        op.mkdir(parents=True)
        pout.mkdir(parents=True)
        post = {name: values[name] for name in ("gain_ss_db", "op1db_dbm", "pae_pct", "stress_ratio", "worst_vds_v")}
        if drop and drop[0] == corner:
            del post[drop[1]]
        if garble and garble[0] == corner:
            post[garble[1]] = "lots"
        lines = [f"{name} = {value}" for name, value in post.items()]
        device = "xm3_13" if values["worst"] == "M3 DS" else "xm2_4"
        pair = values["worst"].split()[1].lower()
        lines.append(f"# stress_ratio from x1.xsp.{device} v{pair} 1.5 V at step 20 against 1.65 V")
        (op / "run.log").write_text(f"Circuit: op bench\niq_ma = {values['iq_ma']}\n")
        (op / "post.log").write_text("split_err_mv = 3.9\ngb_max_v = 2.67\n")
        lines.append("gb_max_v = 2.8")
        (pout / "run.log").write_text("Circuit: pout bench\n")
        (pout / "post.log").write_text("\n".join(lines) + "\n")


def stand_in_signoff(tmp_path, monkeypatch, status=0):
    """Put a signoff on PATH that logs its arguments and names a run folder for each configuration."""
    calls = tmp_path / "calls.log"
    script = tmp_path / "bin" / "signoff"
    script.parent.mkdir()
    script.write_text(
        "#!/bin/sh\n"
        f'echo "$*" >> {calls}\n'
        'case "$2" in\n  signoff/driver.toml) way=way1 ;;\n  *) way=way2 ;;\nesac\n'
        'echo "row iq, met"\n'
        'echo "Not a sign-off. Schematic of driver; runs in build/fake/$way"\n'
        f"exit {status}\n"
    )
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{script.parent}:{os.environ['PATH']}")
    return calls


def test_figures_read_both_benches_at_every_corner(tmp_path, monkeypatch):
    calls = stand_in_signoff(tmp_path, monkeypatch)
    expected = {corner: corner_figures(corner, 0) for corner in simrun.CORNERS}
    write_study_runs(tmp_path / "build" / "fake" / "way1", expected)
    found = study.figures("signoff/driver.toml", tmp_path)
    print(calls.read_text())
    for corner in simrun.CORNERS:
        print(corner, {name: found[corner][name] for name in study.COLUMNS})
        assert {name: found[corner][name] for name in study.COLUMNS} == expected[corner]
    assert calls.read_text().splitlines() == [
        "sim signoff/driver.toml op --samples 0 --schematic",
        "sim signoff/driver.toml pout --samples 0 --schematic",
    ]


def test_figures_keep_a_name_of_both_benches_apart(tmp_path, monkeypatch):
    stand_in_signoff(tmp_path, monkeypatch)
    write_study_runs(tmp_path / "build" / "fake" / "way1", {"tt": corner_figures("tt", 0)})
    found = study.figures("signoff/driver.toml", tmp_path, corner="tt")["tt"]
    print({key: value for key, value in found.items() if "gb_max_v" in key})
    assert found["op.gb_max_v"] == 2.67 and found["pout.gb_max_v"] == 2.8
    assert "gb_max_v" not in found
    assert found["iq_ma"] == found["op.iq_ma"] and found["split_err_mv"] == 3.9


def test_figures_at_one_corner(tmp_path, monkeypatch):
    calls = stand_in_signoff(tmp_path, monkeypatch)
    write_study_runs(tmp_path / "build" / "fake" / "way1", {"ss_hot": corner_figures("ss_hot", 0)})
    found = study.figures("signoff/driver.toml", tmp_path, corner="ss_hot")
    print(found)
    assert list(found) == ["ss_hot"]
    assert {name: found["ss_hot"][name] for name in study.COLUMNS} == corner_figures("ss_hot", 0)
    assert all(line.endswith("--corner ss_hot") for line in calls.read_text().splitlines())


@pytest.mark.parametrize(
    "drop, garble, reason",
    [(None, ("ff_cold", "pae_pct"), "ff_cold/post.log: line 3: pae_pct = lots is not a number"),
     (None, ("tt", "stress_ratio"), "tt/post.log: line 4: stress_ratio = lots is not a number"),
     (("ss_cold", "stress_ratio"), None, "stress_ratio missing at ss_cold"),
     (("ff_hot", "gain_ss_db"), None, "gain_ss_db missing at ff_hot")],
)
def test_figures_fail_on_a_missing_or_garbled_figure(tmp_path, monkeypatch, drop, garble, reason):
    stand_in_signoff(tmp_path, monkeypatch)
    expected = {corner: corner_figures(corner, 0) for corner in simrun.CORNERS}
    write_study_runs(tmp_path / "build" / "fake" / "way1", expected, drop=drop, garble=garble)
    print(f"expecting {reason!r}")
    with pytest.raises(simrun.SimError, match=reason):
        study.table("way 1", study.figures("signoff/driver.toml", tmp_path))


def study_root(tmp_path):
    root = tmp_path / "root"
    (root / "build" / "driver").mkdir(parents=True)
    (root / "signoff").mkdir()
    (root / "build" / "driver" / "driver.spice").write_text(NETLIST)
    (root / "signoff" / "driver.toml").write_text((ROOT / "signoff" / "driver.toml").read_text())
    return root


def test_main_prints_both_ways(tmp_path, monkeypatch, capsys):
    calls = stand_in_signoff(tmp_path, monkeypatch)
    root = study_root(tmp_path)
    ways = {way: {corner: corner_figures(corner, offset) for corner in simrun.CORNERS}
            for way, offset in (("way1", 0), ("way2", 0.5))}
    for way, expected in ways.items():
        write_study_runs(root / "build" / "fake" / way, expected)
    status = study.main(["--root", str(root)])
    out = capsys.readouterr().out
    print(out)
    print(calls.read_text())
    assert status == 0
    assert out == (study.table("way 1, dropping resistor (signoff/driver.toml)", ways["way1"]) + "\n\n"
                   + study.table("way 2, no dropping resistor, bias raised (build/study/way2/way2.toml)", ways["way2"]) + "\n")
    assert "tt        16.95     12.25     19.08    19.9      1.381   1.953    M2 GD" in out.splitlines()
    assert calls.read_text().splitlines() == [
        "sim signoff/driver.toml op --samples 0 --schematic",
        "sim signoff/driver.toml pout --samples 0 --schematic",
        "sim build/study/way2/way2.toml op --samples 0 --schematic",
        "sim build/study/way2/way2.toml pout --samples 0 --schematic",
    ]
    config = (root / "build" / "study" / "way2" / "way2.toml").read_text()
    assert config.startswith('name = "way2"\n') and 'schematic = "build/study/way2/driver.spice"' in config
    assert "[[fault]]" not in config
    assert "RBYPASS VDD VS 1m" in (root / "build" / "study" / "way2" / "driver.spice").read_text()


@pytest.mark.parametrize(
    "case, reason",
    [("missing figure", "study: iq_ma missing at ff_hot"),
     ("garbled figure", "study: .*tt/post.log: line 3: pae_pct = lots is not a number"),
     ("signoff fails", "study: signoff sim op failed"),
     ("no driver netlist", "study: .*driver.spice"),
     ("schematic line moved", "study: signoff/driver.toml has no single schematic line")],
)
def test_main_fails_in_one_line(tmp_path, monkeypatch, capsys, case, reason):
    stand_in_signoff(tmp_path, monkeypatch, status=1 if case == "signoff fails" else 0)
    root = study_root(tmp_path)
    for way in ("way1", "way2"):
        expected = {corner: corner_figures(corner, 0) for corner in simrun.CORNERS}
        write_study_runs(root / "build" / "fake" / way, expected, garble=("tt", "pae_pct") if case == "garbled figure" else None)
    if case == "missing figure":
        (root / "build" / "fake" / "way1" / "op" / "ff_hot" / "run.log").write_text("Circuit: op bench\n")
    if case == "no driver netlist":
        (root / "build" / "driver" / "driver.spice").unlink()
    if case == "schematic line moved":
        config = root / "signoff" / "driver.toml"
        config.write_text(config.read_text().replace('schematic = "build/driver/driver.spice"', 'schematic = "driver.spice"'))
    status = study.main(["--root", str(root)])
    err = capsys.readouterr().err
    print(f"{case}: exit {status}\n{err.strip()}")
    assert status == 1
    refusals = [line for line in err.splitlines() if line.startswith("study: ")]
    assert len(refusals) == 1 and err.endswith(refusals[0] + "\n")
    assert re.match(reason, refusals[0])
