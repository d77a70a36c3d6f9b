"""cap_cmim column generator, bench and hand check"""

import dataclasses
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from crumb import cli, spice, units
from crumb import tech as kit
from crumb.layout import capcol, inspect
from crumb.layout.common import to_nm
from crumb.layout.stack import ParamError
from console import run_console

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "capcol.sp"
TECH = kit.load()
RULES = capcol.Rules.from_tech(TECH)
MODEL = capcol.kit_model("tt")
BENCH_CELLS = {"capcol_400f": "400f", "capcol_113f": "113f", "capcol_942f": "942f"}

# Magic adds the coupling of TopMetal1 to the bare Metal5 between the units (0.4% on the bench
# cells), which only raises the simulated value, so the window reaches further above the hand figure.
HAND_BELOW = 0.003
HAND_ABOVE = 0.008


def draw(folder, c, unit=None, name="column"):
    out = folder / f"{name}.gds"
    argv = ["prim", "capcol", "--c", c, "-o", str(out)] + ([] if unit is None else ["--unit", unit])
    status = cli.main(argv)
    print(f"crumb {' '.join(argv)}: exit {status}")
    assert status == 0
    return out




def layers(path):
    layout, cell = inspect.read_layout(path)
    names = ("MIM.drawing", "Vmim.drawing", "Metal5.drawing", "TopMetal1.drawing")
    return layout, cell, {name: inspect.region(layout, cell, TECH, name).merged() for name in names}


# values with SI suffixes
@pytest.mark.parametrize(
    "text, value",
    [("400f", 400), ("1.2p", 1200), ("4e-13", 400), ("400fF", 400), ("0.4p", 400), (".5p", 500), ("113F", 113)],
)
def test_values_take_si_suffixes(text, value):
    print(f"{text} reads {units.capacitance(text, '--c')} fF")
    assert units.capacitance(text, "--c") == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "f", "400x", "4 00f", "nan", "inf", "1e400", "400fff", "0x10", "1.2.3p"])
def test_garbled_values_fail(text):
    with pytest.raises(ParamError, match="not a capacitance"):
        units.capacitance(text, "--c")


@pytest.mark.parametrize("text", ["0", "0f", "-0p", "-400f", "-1e-13"])
def test_zero_and_negative_values_fail(text):
    with pytest.raises(ParamError, match="above zero"):
        units.capacitance(text, "--unit")


# refusals, each just past its limit
SMALLEST = MODEL.capacitance(1.145, 1.145)


@pytest.mark.parametrize(
    "argv, option",
    [
        (["--c", "2.14f"], "--c"),
        (["--c", "8.001p"], "--c"),
        (["--c", "abc"], "--c"),
        (["--c", "400x"], "--c"),
        (["--c", "0"], "--c"),
        (["--c=-400f"], "--c"),
        (["--c", "-400f"], "--c"),
        ([], "--c"),
        (["--c"], "--c"),
        (["--c", "400f", "--unit", "2.14f"], "--unit"),
        (["--c", "400f", "--unit", "8.001p"], "--unit"),
        (["--c", "400f", "--unit", "none"], "--unit"),
        (["--c", "400f", "--unit", "0p"], "--unit"),
        (["--c", "400f", "--unit=-100f"], "--unit"),
        (["--c", "400f", "--size", "9"], "--size"),
    ],
)
def test_refusals(tmp_path, monkeypatch, capsys, argv, option):
    monkeypatch.chdir(tmp_path)
    kept = tmp_path / "kept.gds"
    kept.write_text("kept")
    status = cli.main(["prim", "capcol", *argv])
    err = capsys.readouterr().err
    print(f"{' '.join(argv)}: exit {status}: {err.strip()}")
    assert status == 2
    assert len(err.strip().splitlines()) == 1
    assert option in err

    # nothing written, with or without -o
    assert sorted(path.name for path in tmp_path.iterdir()) == ["kept.gds"]
    status = cli.main(["prim", "capcol", *argv, "-o", str(kept)])
    capsys.readouterr()
    assert status == 2
    assert kept.read_text() == "kept"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["kept.gds"]


@pytest.mark.parametrize(
    "argv", [["--c", "2.15f"], ["--c", "8p"], ["--c", "400f", "--unit", "8p"], ["--c", "4.3f", "--unit", "2.15f"]]
)
def test_accepts_limits(tmp_path, argv):
    print(f"smallest unit {SMALLEST:.5g} fF, kit's cmim_maxC {RULES.max_c:g} fF")
    assert cli.main(["prim", "capcol", *argv, "-o", str(tmp_path / "edge.gds")]) == 0


def test_wrong_output_suffix_is_refused(tmp_path, capsys):
    status = cli.main(["prim", "capcol", "--c", "400f", "-o", str(tmp_path / "column.oas")])
    err = capsys.readouterr().err
    print(err.strip())
    assert status == 2 and "-o" in err
    assert list(tmp_path.iterdir()) == []


def test_missing_kit_refuses(tmp_path, monkeypatch, capsys):
    kit.load.cache_clear()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    try:
        status = cli.main(["prim", "capcol", "--c", "400f", "-o", str(tmp_path / "column.gds")])
    finally:
        kit.load.cache_clear()
    err = capsys.readouterr().err
    print(err.strip())
    assert status == 2 and "not found" in err
    assert list(tmp_path.iterdir()) == []


def test_console_refusal_is_one_line(tmp_path):
    status, stdout, stderr = run_console(["prim", "capcol", "--c", "lots"], tmp_path)
    assert status == 2 and stdout == ""
    assert stderr.count("\n") == 1 and "Traceback" not in stderr
    assert list(tmp_path.iterdir()) == []


# default output path, as typed in an empty folder
def test_default_output_in_an_empty_folder(tmp_path):
    status, stdout, _ = run_console(["prim", "capcol", "--c", "400f"], tmp_path)
    assert status == 0
    assert "wrote build/capcol/capcol_400f.gds and build/capcol/capcol_400f.spice" in stdout
    gds = tmp_path / "build" / "capcol" / "capcol_400f.gds"
    assert gds.is_file() and gds.with_suffix(".spice").is_file()
    layout, cell = inspect.read_layout(gds)
    assert cell.name == "capcol_400f"
    assert ".subckt capcol_400f PLUS MINUS" in gds.with_suffix(".spice").read_text()


@pytest.mark.parametrize(
    "argv, name",
    [
        (["--c", "1.2p"], "capcol_1200f"),
        (["--c", "113.5f"], "capcol_113p5f"),
        (["--c", "400f", "--unit", "100f"], "capcol_400f_u100f"),
    ],
)
def test_default_names(tmp_path, monkeypatch, capsys, argv, name):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["prim", "capcol", *argv]) == 0
    stdout = capsys.readouterr().out
    print(stdout.strip())
    assert f"wrote build/capcol/{name}.gds" in stdout
    assert (tmp_path / "build" / "capcol" / f"{name}.spice").is_file()


def test_output_into_new_folders(tmp_path):
    out = draw(tmp_path / "a" / "b", "113f")
    assert out.is_file() and out.with_suffix(".spice").is_file()


# unit count and size read back from the GDS
@pytest.mark.parametrize(
    "c, unit, count",
    [
        ("400f", None, 3), ("113f", None, 1), ("942f", None, 6), ("942f", "1p", 1),
        ("40f", "4f", 10), ("2.15f", None, 1), ("8p", "2p", 4),
    ],
)
def test_units_read_back_from_the_gds(tmp_path, c, unit, count):
    out = draw(tmp_path, c, unit)
    drawn = capcol.drawn_units(out, TECH)
    requested = units.capacitance(c, "--c")
    hand = capcol.hand_value(drawn, MODEL)
    print(f"{c} unit {unit}: {len(drawn)} units of {drawn[0][0]:g} x {drawn[0][1]:g} um, {hand:.5g} fF")
    assert len(drawn) == count
    assert len(set(drawn)) == 1 and drawn[0][0] == drawn[0][1]
    assert abs(hand - requested) <= 0.01 * requested


def test_default_unit_is_a_ten_micron_square():
    column = capcol.plan(MODEL.capacitance(10, 10), None, MODEL, RULES)
    print(column)
    assert column.count == 1 and column.side_nm == 10000


def test_unit_count_rounds_to_the_nearest():
    # 2.49 and 2.51 units of 100 fF
    assert capcol.plan(249, 100, MODEL, RULES).count == 2
    assert capcol.plan(251, 100, MODEL, RULES).count == 3


@pytest.mark.parametrize("c, unit, count", [(3.3, 2.2, 1), (6.4, 2.2, 2), (4.3, 2.15, 2)])
def test_unit_count_rounds_down_to_keep_units_above_the_least(c, unit, count):
    column = capcol.plan(c, unit, MODEL, RULES)
    print(f"{c} fF in units of {unit} fF: {column}")
    assert column.count == count
    assert column.side_nm >= capcol.least_side_nm(RULES)[0]


def test_least_square_meets_mim_a_and_mim_f():
    side, rule = capcol.least_side_nm(RULES)
    print(f"least square {side} nm, set by {rule}")
    assert side == 1145 and rule == "MIM.f"
    assert (side / 1000) ** 2 >= TECH.rule("Mim_f")
    assert ((side - RULES.grid) / 1000) ** 2 < TECH.rule("Mim_f")


# the 1% value rule
@pytest.mark.parametrize(
    "reached, passes", [(403.99, True), (404.01, False), (396.01, True), (395.99, False), (400.0, True)]
)
def test_value_rule_just_inside_and_past(reached, passes):
    print(f"400 fF asked, {reached} fF reached")
    if passes:
        capcol.check_value(400.0, reached)
    else:
        with pytest.raises(ParamError, match="off 400 fF"):
            capcol.check_value(400.0, reached)


@pytest.mark.parametrize("grid, passes", [(10, True), (50, False)])
def test_coarse_grid_misses_the_value_rule(grid, passes):
    # On a 50 nm grid the squares near 1.2 um step by 8% in value, so 2.4 fF falls between two of them.
    rules = dataclasses.replace(RULES, grid=grid)
    print(f"2.4 fF on a {grid} nm grid")
    if passes:
        assert abs(capcol.plan(2.4, None, MODEL, rules).off) <= 0.01
    else:
        with pytest.raises(ParamError, match="--c"):
            capcol.plan(2.4, None, MODEL, rules)


def test_every_value_within_one_percent():
    value = SMALLEST
    worst = 0.0
    while value <= RULES.max_c:
        for unit in (None, SMALLEST, value / 3, value):
            if unit is not None and (unit < SMALLEST or unit > value):
                continue
            column = capcol.plan(value, unit, MODEL, RULES)
            side = column.side_nm / 1000
            reached = column.count * (1.5 * side * side + 0.04 * 4 * side)
            worst = max(worst, abs(reached / value - 1))
            assert column.side_nm % RULES.grid == 0
        value *= 1.013
    print(f"worst model error {worst:.3%}")
    assert worst <= 0.01


# netlist from the same parameters
@pytest.mark.parametrize("c, unit", [("400f", None), ("40f", "4f"), ("942f", "1p")])
def test_netlist_written_from_the_same_parameters(tmp_path, c, unit):
    out = draw(tmp_path, c, unit)
    units = capcol.drawn_units(out, TECH)
    lines = out.with_suffix(".spice").read_text().splitlines()
    print("\n".join(lines))
    assert lines[2] == ".subckt column PLUS MINUS"
    devices = [line.split() for line in lines if line.startswith("XC")]
    assert len(devices) == len(units)
    for (w, l), device in zip(units, devices):
        assert device[1:4] == ["PLUS", "MINUS", "cap_cmim"]
        assert device[4:] == [f"w={w:g}e-6", f"l={l:g}e-6", "m=1"]
    assert not any(re.search(r"\bm\s*=", line) for line in lines if not line.startswith("XC"))
    assert lines[-1] == ".ends"


# drawn geometry
@pytest.mark.parametrize("c, unit", [("2.15f", None), ("10f", "2.5f"), ("400f", None), ("942f", "1p")])
def test_plates_vias_and_labels(tmp_path, c, unit):
    out = draw(tmp_path, c, unit)
    layout, cell, shapes = layers(out)
    mim, vias, bottom, top = (
        shapes[name] for name in ("MIM.drawing", "Vmim.drawing", "Metal5.drawing", "TopMetal1.drawing")
    )
    print(f"{c}: {mim.count()} MIM, {vias.count()} vias, {bottom.count()} Metal5, {top.count()} TopMetal1")
    assert bottom.count() == 1 and top.count() == 1
    assert (mim.sized(to_nm(TECH.rule("Mim_c"))) - bottom).is_empty()
    assert (vias.sized(to_nm(TECH.rule("Mim_d"))) - mim).is_empty()
    assert (vias.sized(to_nm(TECH.rule("TV1_d"))) - top).is_empty()
    assert all(not (vias & kdb.Region(polygon)).is_empty() for polygon in mim.each())
    assert top.width_check(to_nm(TECH.rule("TM1_a"))).is_empty()
    assert mim.space_check(to_nm(TECH.rule("Mim_b"))).is_empty()

    # PLUS on the top plate, MINUS on the bottom plate clear of every MIM
    plus = inspect.texts(layout, cell, TECH, "TopMetal1.text")
    minus = inspect.texts(layout, cell, TECH, "Metal5.text")
    print(f"labels {plus} {minus}")
    assert [label for label, _, _ in plus] == ["PLUS"] and [label for label, _, _ in minus] == ["MINUS"]
    _, x, y = plus[0]
    assert top.interacting(kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))).count() == 1
    _, x, y = minus[0]
    spot = kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))
    assert bottom.interacting(spot).count() == 1 and mim.interacting(spot).is_empty()


def test_shapes_on_grid(tmp_path):
    out = draw(tmp_path, "133.3f")
    layout, cell = inspect.read_layout(out)
    grid = to_nm(TECH.rule("grid"))
    bad = []
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            points = [shape.text.trans.disp] if shape.is_text() else list(shape.polygon.each_point_hull())
            bad += [(p.x, p.y) for p in points if p.x % grid or p.y % grid]
    print(f"{len(bad)} vertices off the {grid} nm grid")
    assert bad == []


def test_drawn_units_fail_on_missing_and_garbled_layouts(tmp_path):
    with pytest.raises(inspect.LayoutError):
        capcol.drawn_units(tmp_path / "absent.gds", TECH)
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(inspect.LayoutError):
        capcol.drawn_units(garbled, TECH)

    # a layout without MIM, and one whose MIM is no rectangle
    layout = kdb.Layout()
    cell = layout.create_cell("bare")
    cell.shapes(layout.layer(*TECH.layer("Metal5.drawing"))).insert(kdb.Box(0, 0, 5000, 5000))
    layout.write(str(tmp_path / "bare.gds"))
    with pytest.raises(inspect.LayoutError, match="no MIM"):
        capcol.drawn_units(tmp_path / "bare.gds", TECH)
    mim = layout.layer(*TECH.layer("MIM.drawing"))
    cell.shapes(mim).insert(kdb.Box(0, 0, 4000, 2000))
    cell.shapes(mim).insert(kdb.Box(0, 0, 2000, 4000))
    layout.write(str(tmp_path / "bent.gds"))
    with pytest.raises(inspect.LayoutError, match="not a rectangle"):
        capcol.drawn_units(tmp_path / "bent.gds", TECH)


# the kit's MIM model
def test_model_terms_come_from_the_kit():
    print(f"tt: {MODEL.area} fF/um2, {MODEL.edge} fF/um")
    assert MODEL.area == pytest.approx(1.5) and MODEL.edge == pytest.approx(0.04)
    assert capcol.kit_model("wcs").area == pytest.approx(1.65)
    assert capcol.kit_model("bcs").area == pytest.approx(1.35)


def test_unknown_corner_fails():
    with pytest.raises(kit.KitError, match="no capacitor corner"):
        capcol.kit_model("nokit")


CORNER = ".LIB cap_typ\n.param cap_carea = 1.5E-15\n.include capacitors_mod.lib\n.ENDL cap_typ\n"
CARD = ".model cmim_core C (TC1=3.6E-6 TC2=2E-9 TNOM=27 CJ=cap_carea CJSW=40E-18)\n"


@pytest.mark.parametrize(
    "corner, card, reason",
    [
        (CORNER, CARD.replace(" CJSW=40E-18", ""), "cjsw missing"),
        (CORNER, CARD.replace("CJ=cap_carea", "CJ=cap_area"), "unknown parameter"),
        (CORNER, CARD.replace("cmim_core", "cmim_other"), "model cmim_core not found"),
        (CORNER.replace("cap_typ", "cap_nom"), CARD, "section cap_typ not found"),
        (CORNER, CARD.replace("40E-18", "0"), "no positive"),
        (None, CARD, "cornerCAP.lib"),
        (CORNER, None, "capacitors_mod.lib"),
    ],
)
def test_missing_or_garbled_model_fails(tmp_path, monkeypatch, corner, card, reason):
    for name, text in (("cornerCAP.lib", corner), ("capacitors_mod.lib", card)):
        if text is not None:
            (tmp_path / name).write_text(text)
    monkeypatch.setattr(spice, "models_dir", lambda: tmp_path)
    print(f"expecting '{reason}'")
    with pytest.raises(kit.KitError, match=reason):
        capcol.kit_model("tt")


def test_missing_max_capacitance_rule_fails():
    rules = dict(TECH.rules)
    del rules["cmim_maxC"]
    with pytest.raises(kit.KitError, match="cmim_maxC"):
        capcol.Rules.from_tech(dataclasses.replace(TECH, rules=rules))


# bench and hand check at tt
def require(tool):
    path = shutil.which(tool)
    assert path, f"{tool} not found on PATH; the bench cannot run"
    return path


def run_bench(netlists, folder):
    """Run benches/capcol.sp on the given netlists with the kit's typical MIM model; return its figures."""
    require("ngspice")
    folder.mkdir(parents=True, exist_ok=True)
    lines = DECK.read_text().splitlines()
    header = [".lib cornerCAP.lib cap_typ"] + [f".include {Path(path).resolve()}" for path in netlists]
    (folder / "run.sp").write_text("\n".join([lines[0], *header, *spice.own_lines(lines[1:], set())]) + "\n")
    shutil.copy(kit.kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    print(f"running {DECK.name} on {', '.join(Path(path).name for path in netlists)}")
    result = subprocess.run(
        ["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
        env=dict(os.environ, PDK=kit.KIT, OMP_NUM_THREADS="1"),
    )
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    assert result.returncode == 0, output
    assert not re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE), output
    figures = spice.figures(output)
    print(figures)
    return figures


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """Draw the bench cells and extract them with signoff in a scratch project."""
    require("signoff")
    work = tmp_path_factory.mktemp("capcol")
    gds = work / "build" / "gds"
    gds.mkdir(parents=True)
    (work / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "prims.limits.toml", work / "signoff")
    cells = ", ".join(f'"{cell}"' for cell in BENCH_CELLS)
    (work / "signoff" / "hand.toml").write_text(
        f'include = "signoff/prims.limits.toml"\n[library]\ncells = [{cells}]\n'
        'layout = "build/gds/{cell}.gds"\nschematic = "build/gds/{cell}.spice"\n'
    )
    layouts = {cell: draw(gds, c, name=cell) for cell, c in BENCH_CELLS.items()}
    print(f"extracting {', '.join(BENCH_CELLS)}")
    result = subprocess.run(
        ["signoff", "extract", "signoff/hand.toml", *BENCH_CELLS], cwd=work, capture_output=True, text=True
    )
    assert result.returncode == 0, result.stdout + result.stderr
    netlists = {cell: work / "build" / "extracted" / f"{cell}.spice" for cell in BENCH_CELLS}
    return {"work": work, "layouts": layouts, "netlists": netlists}


@pytest.fixture(scope="module")
def simulated(extracted, tmp_path_factory):
    return run_bench(extracted["netlists"].values(), tmp_path_factory.mktemp("capcol_run"))


def hand_misses(extracted, simulated, model=MODEL):
    """Cells whose simulated value lies outside the window round the hand figure."""
    misses = []
    for cell, c in BENCH_CELLS.items():
        units = capcol.drawn_units(extracted["layouts"][cell], TECH)
        hand = capcol.hand_value(units, model)
        value = simulated[f"c_{c}_ff"]
        off = value / hand - 1
        print(f"{cell}: {len(units)} units, hand {hand:.5g} fF, simulated {value:.5g} fF, {off:+.3%}")
        if not -HAND_BELOW <= off <= HAND_ABOVE:
            misses.append(cell)
    return misses


def test_hand_check_against_the_extracted_columns(extracted, simulated):
    assert sorted(simulated) == sorted(f"c_{c}_ff" for c in BENCH_CELLS.values())
    assert hand_misses(extracted, simulated) == []


def test_hand_check_catches_a_dropped_perimeter_term(extracted, simulated):
    print("hand figures without the perimeter term")
    assert hand_misses(extracted, simulated, dataclasses.replace(MODEL, edge=0.0)) == list(BENCH_CELLS)


def test_hand_check_catches_a_factor_of_two(extracted, simulated):
    print("hand figures with twice the area term, then the simulated values halved")
    assert hand_misses(extracted, simulated, dataclasses.replace(MODEL, area=2 * MODEL.area)) == list(BENCH_CELLS)
    halved = {name: value / 2 for name, value in simulated.items()}
    assert hand_misses(extracted, halved) == list(BENCH_CELLS)


def test_bench_reads_nothing_from_a_column_with_an_open_plate(extracted, tmp_path):
    netlists = dict(extracted["netlists"])
    cut = tmp_path / "capcol_400f.spice"
    cut.write_text(re.sub(r"^(X\d+ PLUS) MINUS", r"\1 open", netlists["capcol_400f"].read_text(), flags=re.MULTILINE))
    netlists["capcol_400f"] = cut
    print("bottom plate of every unit of capcol_400f cut from MINUS")
    figures = run_bench(netlists.values(), tmp_path / "run")
    assert figures["c_400f_ff"] < 0.02 * 400
    assert hand_misses(extracted, figures) == ["capcol_400f"]


def test_deck_simulates_alone_on_the_drawn_netlists(extracted, tmp_path):
    """The committed deck runs by itself on the generator's netlists and gives the model value of each column."""
    require("ngspice")
    work = extracted["work"]
    shutil.copy(DECK, work / "capcol_alone.sp")
    shutil.copy(kit.kit_root() / "libs.tech" / "ngspice" / ".spiceinit", work / ".spiceinit")
    result = subprocess.run(
        ["ngspice", "-b", "capcol_alone.sp"], cwd=work, capture_output=True, text=True,
        env=dict(os.environ, PDK=kit.KIT, OMP_NUM_THREADS="1"),
    )
    output = result.stdout + result.stderr
    (tmp_path / "alone.log").write_text(output)
    assert result.returncode == 0, output
    figures = spice.figures(output)
    for cell, c in BENCH_CELLS.items():
        column = capcol.plan(units.capacitance(c, "--c"), None, MODEL, RULES)
        print(f"{cell}: model {column.value:.5g} fF, deck alone {figures[f'c_{c}_ff']:.5g} fF")
        assert figures[f"c_{c}_ff"] == pytest.approx(column.value, rel=1e-4)
