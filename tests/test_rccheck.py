"""Resistive extraction check"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from crumb import rccheck

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "driver.limits.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
C_IQ = 16.0

C_CELLS = ".subckt driver INP INN DP DN OUTP OUTN VS VDD VSS\nX0 xsp_n1_0 g1p VSS VSS sg13_lv_nmos w=5u l=0.13u\n.ends\n"
RC_CELLS = (
    ".subckt driver INP INN DP DN OUTP OUTN VS VDD VSS\n"
    "X0 xsp_n1_0 g1p__label1xt0 VSS__label2xt3 VSS__label2xt4 sg13_lv_nmos w=5u l=0.13u\n"
    "Rw0 VSS VSS__label2xt3 0.013235\n.ends\n"
)


def run_log(iq):
    return f"Circuit: * run\n\nNo. of Data Rows : 1\niq_ma = {iq}\nbinary raw file \"op.raw\"\n"


def post_log(rise):
    return f"split_worst_k = 3\nsrc_rise_mv = {rise}\n# src_rise_mv from x1.x17\nvs_v = 2.98\n"


def write_runs(root, rc_iq=None, rise=None, corners=CORNERS):
    """A signed-off "c" run at C_IQ and an "rc" op run, each corner's rc Iq and source rise as given or nominal."""
    rc_iq = rc_iq or {}
    rise = rise or {}
    c_run, rc_run = root / "driver", root / "driver_rc"
    for corner in corners:
        c_folder = c_run / "spec" / "op" / corner
        rc_folder = rc_run / "spec" / "op" / corner
        c_folder.mkdir(parents=True)
        rc_folder.mkdir(parents=True)
        (c_folder / "run.log").write_text(run_log(C_IQ))
        (c_folder / "post.log").write_text(post_log(0))
        (c_folder / "cells.spice").write_text(C_CELLS)
        (rc_folder / "run.log").write_text(run_log(rc_iq.get(corner, C_IQ * 1.01)))
        (rc_folder / "post.log").write_text(post_log(rise.get(corner, 3.0)))
        (rc_folder / "cells.spice").write_text(RC_CELLS)

        # a mismatch sample beside the nominal run, which the check must not read
        sample = c_run / "spec" / "op" / f"{corner}_sample_1"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(run_log(C_IQ * 2))
    return c_run, rc_run


def check(c_run, rc_run, capsys, limits=LIMITS):
    """Run the check and return its exit status, stdout lines and stderr."""
    capsys.readouterr()
    status = rccheck.main(["--c", str(c_run), "--rc", str(rc_run), "--limits", str(limits)])
    captured = capsys.readouterr()
    print(f"rccheck: exit {status}")
    for line in (captured.out + captured.err).splitlines():
        print(f"  {line}")
    return status, captured.out.splitlines(), captured.err


def refused(c_run, rc_run, capsys, message, limits=LIMITS):
    status, lines, err = check(c_run, rc_run, capsys, limits)
    assert (status, lines) == (2, [])
    assert err.startswith("rccheck: cannot judge: ") and err.count("\n") == 1
    assert message in err


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new, 1))


# runs within both limits
def test_nominal_runs_pass_with_a_row_for_every_corner(tmp_path, capsys):
    status, lines, err = check(*write_runs(tmp_path), capsys)
    assert status == 0 and err == ""
    assert lines[0].split() == ["corner", "c", "Iq", "mA", "rc", "Iq", "mA", "diff", "%", "limit", "%", "margin", "%",
                                "rise", "mV", "limit", "mV", "margin", "mV"]
    assert [line.split()[0] for line in lines[1:-1]] == list(CORNERS)
    assert lines[1].split() == ["tt", "16.0000", "16.1600", "+1.00", "5", "4.00", "3.00", "15", "12.00"]
    assert lines[-1].startswith("rccheck: pass at all 5 corners, least margin ")


def test_command_line_from_the_project_root(tmp_path):
    c_run, rc_run = write_runs(tmp_path)
    command = [sys.executable, "-m", "crumb.rccheck", "--c", str(c_run), "--rc", str(rc_run)]
    print(" ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=str(ROOT / "src")))
    print(result.stdout + result.stderr)
    assert result.returncode == 0 and result.stderr == ""
    assert len(result.stdout.splitlines()) == 7


# each limit from just inside to just past
@pytest.mark.parametrize("ratio, status", [(1.0499, 0), (1.0501, 1), (0.9501, 0), (0.9499, 1)])
def test_iq_limit_both_above_and_below(tmp_path, capsys, ratio, status):
    found, lines, _ = check(*write_runs(tmp_path, rc_iq={"ss_hot": C_IQ * ratio}), capsys)
    assert found == status
    if status:
        assert lines[-1].startswith("rccheck: FAIL at 1 of 5 corners (ss_hot), worst ss_hot rc Iq ")
        assert "(limit 5%)" in lines[-1]


@pytest.mark.parametrize("rise, status", [(14.99, 0), (15.01, 1)])
def test_source_rise_limit(tmp_path, capsys, rise, status):
    found, lines, _ = check(*write_runs(tmp_path, rise={"ff_cold": rise}), capsys)
    assert found == status
    if status:
        assert lines[-1] == "rccheck: FAIL at 1 of 5 corners (ff_cold), worst ff_cold source rise 15.01 mV (limit 15 mV)"


def test_rise_below_ground_holds(tmp_path, capsys):
    status, _, _ = check(*write_runs(tmp_path, rise={"tt": -20.0}), capsys)
    assert status == 0


# worst corner and figure in either order
@pytest.mark.parametrize("worse", ["tt", "ff_hot"])
def test_worst_of_two_failing_corners(tmp_path, capsys, worse):
    other = "ff_hot" if worse == "tt" else "tt"
    status, lines, _ = check(*write_runs(tmp_path, rise={worse: 30.0, other: 20.0}), capsys)
    assert status == 1
    assert lines[-1] == f"rccheck: FAIL at 2 of 5 corners (tt ff_hot), worst {worse} source rise 30.00 mV (limit 15 mV)"


@pytest.mark.parametrize("iq_corner", ["ss_cold", "ff_cold"])
@pytest.mark.parametrize("ratio, worse", [(1.06, "source rise"), (0.80, "rc Iq")])
def test_worst_figure_is_by_share_of_its_limit(tmp_path, capsys, iq_corner, ratio, worse):
    # 6% is 1.2 of its limit and 20% is 4 of it, against 30 mV at 2 of its limit
    rise_corner = "ff_cold" if iq_corner == "ss_cold" else "ss_cold"
    status, lines, _ = check(*write_runs(tmp_path, rc_iq={iq_corner: C_IQ * ratio}, rise={rise_corner: 30.0}), capsys)
    assert status == 1
    corner = iq_corner if worse == "rc Iq" else rise_corner
    assert f"worst {corner} {worse} " in lines[-1]


def test_least_margin_named_on_a_pass(tmp_path, capsys):
    status, lines, _ = check(*write_runs(tmp_path, rc_iq={"ss_cold": C_IQ * 0.96}, rise={"ff_hot": 11.0}), capsys)
    assert status == 0
    assert lines[-1] == "rccheck: pass at all 5 corners, least margin ss_cold rc Iq -4.00% from c (limit 5%)"


# missing or garbled runs, which cannot pass
@pytest.mark.parametrize("which", ["c", "rc"])
def test_missing_run_folder_fails(tmp_path, capsys, which):
    c_run, rc_run = write_runs(tmp_path)
    missing = tmp_path / "nothing"
    if which == "c":
        refused(missing, rc_run, capsys, f"{missing} missing")
    else:
        refused(c_run, missing, capsys, f"{missing} missing")


@pytest.mark.parametrize("which", ["c", "rc"])
def test_missing_corner_fails(tmp_path, capsys, which):
    c_run, rc_run = write_runs(tmp_path)
    run = c_run if which == "c" else rc_run
    for path in sorted((run / "spec" / "op" / "ss_hot").iterdir()):
        path.unlink()
    (run / "spec" / "op" / "ss_hot").rmdir()
    refused(c_run, rc_run, capsys, "no op run at ss_hot")


@pytest.mark.parametrize("which, name", [("c", "run.log"), ("rc", "run.log"), ("rc", "post.log"),
                                         ("c", "cells.spice"), ("rc", "cells.spice")])
def test_missing_file_fails(tmp_path, capsys, which, name):
    c_run, rc_run = write_runs(tmp_path)
    path = (c_run if which == "c" else rc_run) / "spec" / "op" / "ff_cold" / name
    path.unlink()
    refused(c_run, rc_run, capsys, f"{path} missing")


@pytest.mark.parametrize("which, log, old, new, message", [
    ("c", "run.log", "iq_ma = 16.0", "iq = 16.0", "no iq_ma line"),
    ("rc", "post.log", "src_rise_mv = 3.0", "src_rise = 3.0", "no src_rise_mv line"),
    ("c", "run.log", "iq_ma = 16.0\n", "iq_ma = 16.0\niq_ma = 16.0\n", "iq_ma printed twice"),
    ("rc", "run.log", "iq_ma = 16.16\n", "iq_ma = 16.16\niq_ma = 17.0\n", "iq_ma printed twice"),
    ("rc", "post.log", "src_rise_mv = 3.0\n", "src_rise_mv = 3.0\nsrc_rise_mv = 3.0\n", "src_rise_mv printed twice"),
    ("c", "run.log", "iq_ma = 16.0", "iq_ma = 16.0 mA", "no iq_ma line"),
    ("c", "run.log", "iq_ma = 16.0", "iq_ma = nan", "iq_ma = nan is not a finite number"),
    ("rc", "run.log", "iq_ma = 16.16", "iq_ma = inf", "iq_ma = inf is not a finite number"),
    ("rc", "run.log", "iq_ma = 16.16", "iq_ma = 1_6", "iq_ma = 1_6 is not a number"),
    ("rc", "run.log", "iq_ma = 16.16", "iq_ma = 1e999", "iq_ma = 1e999 is not a finite number"),
    ("rc", "post.log", "src_rise_mv = 3.0", "src_rise_mv = -nan", "src_rise_mv = -nan is not a finite number"),
    ("rc", "post.log", "src_rise_mv = 3.0", "src_rise_mv =", "no src_rise_mv line"),
    ("c", "run.log", "iq_ma = 16.0", "iq_ma = 0", "iq_ma = 0 is not above 0"),
    ("c", "run.log", "iq_ma = 16.0", "iq_ma = -16.0", "iq_ma = -16 is not above 0"),
])
def test_garbled_log_fails(tmp_path, capsys, which, log, old, new, message):
    c_run, rc_run = write_runs(tmp_path)
    edit((c_run if which == "c" else rc_run) / "spec" / "op" / "tt" / log, old, new)
    refused(c_run, rc_run, capsys, message)


def test_same_extraction_twice_fails(tmp_path, capsys):
    # a "c" run passed as both would compare nothing
    c_run, rc_run = write_runs(tmp_path)
    refused(c_run, c_run, capsys, 'is no "rc" run')
    refused(rc_run, rc_run, capsys, 'is no "c" run')


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ('kind = "analog"\n', "no corner list"),
    ("[[corner]]\nprocess = \"tt\"\n", "no corner list"),
    ("[[corner\n", "no corner list"),
])
def test_unreadable_corner_list_fails(tmp_path, capsys, text, message):
    c_run, rc_run = write_runs(tmp_path)
    limits = tmp_path / "driver.limits.toml"
    if text is not None:
        limits.write_text(text)
    refused(c_run, rc_run, capsys, message, limits)


def test_corner_outside_the_runs_fails(tmp_path, capsys):
    c_run, rc_run = write_runs(tmp_path)
    limits = tmp_path / "driver.limits.toml"
    limits.write_text(LIMITS.read_text() + '\n[[corner]]\nname = "fs_hot"\nprocess = "fs"\nvdd = 3.3\ntemp = 125\n')
    refused(c_run, rc_run, capsys, "no op run at fs_hot", limits)


# the source rise against a hand sum over the drawn ground path
GDS = ROOT / "build" / "driver" / "driver.gds"
EXTRACT_RULES = ("libs.tech", "magic", "ihp-sg13g2-extract.tech")
# op bench at tt on "rc", make check-rc on the layout of commit 72fd61a
IQ_TT_MA = 16.1314
SOURCE_RISE_TT_MV = 6.14


def magic_resistances():
    """Typical via resistance (ohm a cut) and sheet resistance (ohm a square) from the kit's Magic rules."""
    from crumb import tech as kit

    text = kit.kit_root().joinpath(*EXTRACT_RULES).read_text()
    typical = text[:text.index("variants (hrhc)")]
    cuts = {name: float(value) / 1000 for name, value in re.findall(r"^\s*contact\s+(\w+)\s+(\d+)", typical, re.M)}
    sheets = {name: float(value) / 1000 for name, value in re.findall(r"^\s*resist\s+\(\w+\)/(metal\d)\s+(\d+)", typical, re.M)}
    return cuts, sheets


def test_source_rise_against_a_hand_sum():
    import klayout.db as kdb

    from crumb import tech as kit
    from crumb.layout import inspect, paths

    cuts, sheets = magic_resistances()
    drawn = paths.measure(GDS).values
    tech = kit.load()
    layout, cell = inspect.read_layout(GDS)
    rows = sorted((polygon.bbox() for polygon in inspect.region(layout, cell, tech, "Activ.drawing").merged().each()
                   if polygon.is_box() and polygon.bbox().width() > 20_000), key=lambda box: box.left)
    vss = paths.pins(layout, cell, tech)["VSS"][1]
    row = rows[0]

    # split the supply current over the fingers, an inner source column serving two
    side_ma = IQ_TT_MA / 2
    column_ma = 2 * side_ma / (2 * (drawn["stackP.columns"] - 1) // 2)
    column_ohm = (cuts["alldiffcont"] / drawn["stackP.contacts_per_column"] + cuts["via1"] / drawn["stackP.Via1_per_column"]
                  + sum(cuts[via] / drawn[f"stackP.source.{name}"] for via, name in
                        (("via2", "Via2"), ("via3", "Via3"), ("via4", "Via4"), ("via5", "TopVia1"))))

    # run the side's current up the TopVia2, along the bar over the stack, the centre bar and the spine
    bar_um = drawn["stackP.source_bar_um"]
    strap_ohm = cuts["via6"] / drawn["stackP.source.TopVia2"]
    far_ohm = sheets["metal7"] * row.width() / 1000 / bar_um / 2
    centre_ohm = sheets["metal7"] * (vss.left - row.right) / 1000 / 2.0
    spine_ohm = sheets["metal7"] * ((row.bottom + 700) - vss.center().y) / 1000 / drawn["VSS.bar_um"]
    hand_mv = (column_ma * column_ohm + side_ma * (strap_ohm + far_ohm + centre_ohm) + IQ_TT_MA * spine_ohm)
    print(f"column {column_ma:.3f} mA x {column_ohm:.2f} ohm, strap {strap_ohm:.3f}, bar {far_ohm:.3f}, centre "
          f"{centre_ohm:.3f}, spine {spine_ohm:.3f} ohm: {hand_mv:.2f} mV by hand, {SOURCE_RISE_TT_MV} mV on the bench")
    assert hand_mv == pytest.approx(SOURCE_RISE_TT_MV, rel=0.2)
