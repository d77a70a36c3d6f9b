"""SPICE reading and deck runs"""

import os
import shutil
import subprocess

import pytest

from crumb import spice
from crumb import tech as kit


# figures of a run
def test_figures_reads_name_value_lines():
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nmerged_n1_ff = 5.79459\nratio = 0.5\n"
    print("reading two figures among ngspice's own lines")
    assert spice.figures(text) == {"merged_n1_ff": 5.79459, "ratio": 0.5}


@pytest.mark.parametrize(
    "text, reason",
    [
        ("merged_n1_ff = 5\nmerged_n1_ff = 6\n", "twice"),
        ("merged_n1_ff = 5\ncontacted_n1_ff = oops\n", "not a number"),
        ("ratio = nan\n", "not a finite number"),
        ("ratio = inf\n", "not a finite number"),
    ],
)
def test_figures_fails_on_bad_value_or_repeated_name(text, reason):
    print(f"reading {text!r}")
    with pytest.raises(spice.SpiceError, match=reason):
        spice.figures(text)


# numbers and model cards
@pytest.mark.parametrize("text, value", [("4u", 4e-6), ("0.36p", 0.36e-12), ("2meg", 2e6), ("1.5", 1.5), ("3e-3", 3e-3)])
def test_parse_value_reads_suffixes(text, value):
    assert spice.parse_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["zz", "", "u4", "1..2"])
def test_parse_value_fails_on_garbled_number(text):
    with pytest.raises(spice.SpiceError):
        spice.parse_value(text)


def card(tmp_path, body):
    path = tmp_path / "card.lib"
    path.write_text(body)
    return path


def test_model_parameters_evaluates_expressions(tmp_path):
    path = card(tmp_path, ".model nch psp103va level=103\n+ cjorbot = 1e-3 cjorsti = 'base*2'\n")
    params = spice.model_parameters(path, "nch", {"base": 3e-11}, ["cjorbot", "cjorsti"])
    print(params)
    assert params == {"cjorbot": pytest.approx(1e-3), "cjorsti": pytest.approx(6e-11)}


def test_model_card_without_a_parameter_fails(tmp_path):
    path = card(tmp_path, ".model nch psp103va level=103\n+ cjorbot = 1e-3\n")
    print("asking for cjorsti, which the card lacks")
    with pytest.raises(spice.SpiceError, match="cjorsti missing"):
        spice.model_parameters(path, "nch", {}, ["cjorbot", "cjorsti"])


def test_missing_model_card_fails(tmp_path):
    path = card(tmp_path, ".model pch psp103va level=103 cjorbot = 1e-3\n")
    with pytest.raises(spice.SpiceError, match="model nch not found"):
        spice.model_parameters(path, "nch", {}, ["cjorbot"])


def test_unknown_name_in_expression_fails(tmp_path):
    path = card(tmp_path, ".model nch psp103va level=103 cjorbot = 'nobase*2'\n")
    with pytest.raises(spice.SpiceError, match="unknown parameter"):
        spice.model_parameters(path, "nch", {}, ["cjorbot"])


# the deck's own lines for running alone
def test_own_lines_drops_models_netlists_temperature_and_vdd():
    lines = [
        "vdd1 d 0 dc {vdd}",
        ".lib cornerMOSlv.lib mos_tt",
        ".include build/gds/stack3_merged.spice",
        ".param vdd=3.3",
        ".temp 80",
        ".param vgs=0",
        ".control",
        "op",
        ".endc",
    ]
    kept = spice.own_lines(lines, {"vdd"})
    print(kept)
    assert kept == ["vdd1 d 0 dc {vdd}", ".param vgs=0", ".control", "op", ".endc"]


def test_own_lines_refuses_vdd_among_other_parameters():
    with pytest.raises(spice.SpiceError, match="of its own"):
        spice.own_lines([".param vgs=0 vdd=3.3"], {"vdd"})


def test_own_lines_refuses_continuation_of_a_dropped_line():
    with pytest.raises(spice.SpiceError, match="continuation"):
        spice.own_lines([".param vdd=3.3", "+ vgs=0"], {"vdd"})


# deck runs
DECK = """* standalone deck
.lib cornerMOSlv.lib mos_tt
.include {own}
.param vdd=1.0
xr a 0 divider
vs a 0 dc {{vdd}}
.control
op
let supply = v(a)
echo vdd_v = $&supply
let half = v(xr.m)
echo half_v = $&half
.endc
.end
"""

DIVIDER = ".subckt divider a b\nr1 a m 1k\nr2 m b {ohms}\n.ends\n"


def test_run_deck_puts_its_own_models_cells_and_vdd_in_place_of_the_deck_lines(tmp_path):
    assert shutil.which("ngspice"), "ngspice not found on PATH; the deck run cannot be checked"
    own = tmp_path / "own.spice"
    own.write_text(DIVIDER.format(ohms="3k"))
    given = tmp_path / "given.spice"
    given.write_text(DIVIDER.format(ohms="1k"))
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK.format(own=own))

    print("running the deck alone")
    shutil.copy(kit.kit_root() / "libs.tech" / "ngspice" / ".spiceinit", tmp_path / ".spiceinit")
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, env=dict(os.environ, PDK=kit.KIT)
    )
    assert result.returncode == 0, result.stdout + result.stderr
    assert spice.figures(result.stdout)["half_v"] == pytest.approx(0.75)

    print("running it through run_deck at 2 V on the other netlist")
    output = spice.run_deck(deck, [given], tmp_path / "run", process="tt", vdd=2.0, temp=27)
    figures = spice.figures(output)
    print(figures)
    assert figures["vdd_v"] == pytest.approx(2.0)
    assert figures["half_v"] == pytest.approx(1.0)

    run = (tmp_path / "run" / "run.sp").read_text().splitlines()
    assert [line for line in run if line.lower().startswith(".lib")] == [".lib cornerMOSlv.lib mos_tt"]
    assert [line for line in run if line.lower().startswith(".include")] == [f".include {given.resolve()}"]
    assert [line for line in run if line.startswith(".param vdd")] == [".param vdd=2.0"]


def test_run_deck_fails_on_missing_netlist(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK.format(own="x.spice"))
    with pytest.raises(spice.SpiceError, match="netlist missing"):
        spice.run_deck(deck, [tmp_path / "absent.spice"], tmp_path / "run")


def test_run_deck_fails_on_ngspice_error(tmp_path):
    netlist = tmp_path / "given.spice"
    netlist.write_text(DIVIDER.format(ohms="1k"))
    deck = tmp_path / "deck.sp"
    deck.write_text("* broken deck\nxr a 0 nosuchcell\n.control\nop\n.endc\n.end\n")
    print("running a deck that names a cell no netlist defines")
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run_deck(deck, [netlist], tmp_path / "run")
