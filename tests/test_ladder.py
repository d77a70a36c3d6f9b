"""rppd ladder generator, drawn ratio check and hand calculation"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from crumb import cli, ratios, rppd, spice, units
from crumb import tech as kit
from crumb.layout import inspect, ladder
from crumb.layout.common import to_nm
from console import run_console

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "ladder.sp"
TECH = kit.load()
MODEL = rppd.read("typ")
UNIT = re.compile(r"^XR(\d+)_(\d+) (\S+) (\S+) (\S+) rppd (.*)$")


def draw(folder, *options, name="ladder"):
    out = folder / f"{name}.gds"
    argv = ["prim", "ladder", *options, "-o", str(out)]
    status = cli.main(argv)
    print(f"crumb {' '.join(argv)}: exit {status}")
    return status, out




def netlist_units(path):
    """Netlist units as (segment, index, lower net, upper net, body, params) and the port list."""
    ports = None
    units = []
    for line in Path(path).read_text().splitlines():
        if line.startswith(".subckt"):
            ports = line.split()[2:]
        match = UNIT.match(line)
        if match:
            segment, index, lower, upper, body, params = match.groups()
            units.append((int(segment), int(index), lower, upper, body, params))
    return ports, units


def limits():
    least, most = ladder.unit_limits(TECH, MODEL)
    return least, most


# model figures
def test_model_figures_match_the_kit():
    print(f"rppd typ: {MODEL}")
    assert MODEL.sheet == pytest.approx(260.0)
    assert MODEL.head == pytest.approx(35.0)
    assert MODEL.width_offset == pytest.approx(0.012)
    assert MODEL.resistance(0.5, 3.62) == pytest.approx(260 * 3.62 / 0.512 + 140)
    assert MODEL.length(MODEL.resistance(0.5, 3.62), 0.5) == pytest.approx(3.62)


def test_model_corners_differ_in_sheet_only():
    corners = {process: rppd.read(process) for process in rppd.PROCESSES}
    print({process: model.sheet for process, model in corners.items()})
    assert corners["bcs"].sheet < corners["typ"].sheet < corners["wcs"].sheet
    assert len({(model.head, model.width_offset) for model in corners.values()}) == 1


def models_copy(tmp_path, old=None, new=None):
    folder = tmp_path / "models"
    folder.mkdir()
    source = spice.models_dir()
    shutil.copy(source / rppd.CORNERS, folder)
    text = (source / rppd.MODELS).read_text()
    if old is not None:
        # edit the rppd subcircuit only, since the other resistors carry the same lines
        start = text.index(".subckt rppd ")
        head, rest = text[:start], text[start:]
        assert old in rest
        text = head + rest.replace(old, new, 1)
    (folder / rppd.MODELS).write_text(text)
    return folder


@pytest.mark.parametrize(
    "old, new, reason",
    [
        ("+weff=w+0.006e-6", "+weff=w*1.01", "not w plus an offset"),
        ("+weff=w+0.006e-6", "+weff=w+zz", "not a number"),
        ("+rzspec=35e-6", "+rzspec_gone=35e-6", "rzspec missing"),
        ("+rz=rzspec/w", "+rz=2*rzspec/w", "not rzspec/w"),
        ("+postsim=0", "+postsim=1", "postsim"),
        (".subckt rppd 1 2 bn", ".subckt rppd_other 1 2 bn", "not found"),
    ],
)
def test_garbled_model_fails(tmp_path, old, new, reason):
    folder = models_copy(tmp_path, old, new)
    print(f"{old!r} replaced by {new!r}")
    with pytest.raises(rppd.ModelError, match=reason):
        rppd.read("typ", folder)


def test_missing_model_file_fails(tmp_path):
    folder = models_copy(tmp_path)
    (folder / rppd.CORNERS).unlink()
    with pytest.raises(rppd.ModelError):
        rppd.read("typ", folder)


def test_unknown_resistor_corner_fails():
    with pytest.raises(rppd.ModelError, match="nokit"):
        rppd.read("nokit")


# values with suffixes
@pytest.mark.parametrize("text, ohms", [("2k", 2000), ("2.5k", 2500), ("500", 500), ("0.2meg", 2e5), ("1e3", 1000), ("2K", 2000)])
def test_values_take_suffixes(text, ohms):
    assert units.resistance(text, "--r") == pytest.approx(ohms)


# refusals, each just past its limit
def refusal_cases():
    least, most = limits()
    below = f"{math.floor(least)}"
    above = f"{math.ceil(most)}"
    return [
        (["--taps", "1", "--r", "2k"], "--taps"),
        (["--taps", "0", "--r", "2k"], "--taps"),
        (["--taps", "-3", "--r", "2k"], "--taps"),
        (["--taps", "103", "--r", "2k"], "--taps"),
        (["--taps", "four", "--r", "2k"], "--taps"),
        (["--r", "2k"], "--taps"),
        (["--taps", "4"], "--r"),
        (["--taps", "4", "--r", "0"], "--r"),
        (["--taps", "4", "--r", "-2k"], "--r"),
        (["--taps", "4", "--r", "2kk"], "--r"),
        (["--taps", "4", "--r", "2M"], "--r"),
        (["--taps", "4", "--r", "nan"], "--r"),
        (["--taps", "4", "--r", "1e999"], "--r"),
        (["--taps", "4", "--r", ""], "--r"),
        (["--taps", "4", "--r", below], "--r"),
        (["--taps", "4", "--r", above], "--r"),
        (["--taps", "4", "--r", "2k", "--unit-r", "700"], "--unit-r"),
        (["--taps", "4", "--r", "2k", "--unit-r", "0"], "--unit-r"),
        (["--taps", "4", "--r", "2k", "--unit-r", "3k"], "--unit-r"),
        (["--taps", "35", "--r", "3k", "--unit-r", "1k"], "--unit-r"),
        (["--taps", "4", "--r", "1k", "--unit-r", "500", "--names", "A,B2,C"], "--names"),
        (["--segments", "4,7,8", "--unit-r", below], "--unit-r"),
        (["--segments", "4,7,8", "--unit-r", above], "--unit-r"),
        (["--segments", "4,7,8", "--unit-r", "-637"], "--unit-r"),
        (["--segments", "4,7,8"], "--unit-r"),
        (["--segments", "4,7,8", "--unit-r", "637", "--r", "2k"], "--r"),
        (["--segments", "4,7,8", "--unit-r", "637", "--taps", "5"], "--taps"),
        (["--segments", "4,x,8", "--unit-r", "637"], "--segments"),
        (["--segments", "4,,8", "--unit-r", "637"], "--segments"),
        (["--segments", "4,0,8", "--unit-r", "637"], "--segments"),
        (["--segments", "4,-7,8", "--unit-r", "637"], "--segments"),
        (["--segments", "4,7.5,8", "--unit-r", "637"], "--segments"),
        (["--segments", "", "--unit-r", "637"], "--segments"),
        (["--segments", "51,51", "--unit-r", "637"], "--segments"),
        (["--taps", "3", "--r", "2k", "--names", "LO,HI"], "--names"),
        (["--taps", "3", "--r", "2k", "--names", "LO,MID,LO"], "--names"),
        (["--taps", "3", "--r", "2k", "--names", "LO,B,HI"], "--names"),
        (["--taps", "3", "--r", "2k", "--names", "LO,n0_1,HI"], "--names"),
        (["--taps", "3", "--r", "2k", "--names", "LO,M-1,HI"], "--names"),
    ]


@pytest.mark.parametrize("argv, param", refusal_cases())
def test_refusals(tmp_path, capsys, argv, param):
    out = tmp_path / "ladder.gds"
    out.write_text("kept")
    status = cli.main(["prim", "ladder", *argv, "-o", str(out)])
    err = capsys.readouterr().err
    print(f"{' '.join(argv)}: exit {status}: {err.strip()}")
    assert status == 2
    assert len(err.strip().splitlines()) == 1
    assert param in err
    assert "Traceback" not in err
    assert out.read_text() == "kept"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["ladder.gds"]


@pytest.mark.parametrize("argv", [["--taps", "4", "--r", "2k", "-o", "ladder.oas"], ["--taps", "4", "--r", "1e999"]])
def test_refusals_as_a_command_leave_no_file(tmp_path, argv):
    status, stdout, err = run_console(["prim", "ladder", *argv], tmp_path)
    assert status == 2
    assert stdout == "" and len(err.strip().splitlines()) == 1
    assert list(tmp_path.iterdir()) == []


def test_limits_are_accepted(tmp_path):
    least, most = limits()
    print(f"unit limits {least:.2f} to {most:.1f} ohm")
    for name, options in (
        ("least", ["--taps", "2", "--r", f"{math.ceil(least)}"]),
        ("most", ["--taps", "2", "--r", f"{math.floor(most)}"]),
        ("taps", ["--taps", "102", "--r", "2k"]),
        ("units", ["--segments", "50,51", "--unit-r", "1k"]),
    ):
        status, out = draw(tmp_path, *options, name=name)
        assert status == 0
        assert out.is_file() and out.with_suffix(".spice").is_file()


# outputs
def test_default_output_in_an_empty_folder(tmp_path):
    status, stdout, _ = run_console(["prim", "ladder", "--taps", "4", "--r", "2k"], tmp_path)
    assert status == 0
    assert "wrote build/ladder/ladder_4x2k.gds and build/ladder/ladder_4x2k.spice" in stdout
    assert sorted(p.name for p in (tmp_path / "build" / "ladder").iterdir()) == ["ladder_4x2k.gds", "ladder_4x2k.spice"]


@pytest.mark.parametrize(
    "options, name",
    [
        (["--taps", "4", "--r", "2.5k"], "ladder_4x2p5k"),
        (["--taps", "3", "--r", "500"], "ladder_3x500"),
        (["--taps", "4", "--r", "2k", "--unit-r", "1k"], "ladder_4x2k_u1k"),
        (["--segments", "4,7,8", "--unit-r", "637"], "ladder_s4_7_8x637"),
    ],
)
def test_default_names(tmp_path, monkeypatch, capsys, options, name):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["prim", "ladder", *options]) == 0
    stdout = capsys.readouterr().out
    print(stdout.strip())
    assert f"wrote build/ladder/{name}.gds" in stdout
    assert (tmp_path / "build" / "ladder" / f"{name}.spice").is_file()


def test_output_into_new_folders(tmp_path):
    status, out = draw(tmp_path / "deep" / "er", "--taps", "4", "--r", "2k")
    assert status == 0
    assert out.is_file() and out.with_suffix(".spice").is_file()
    ports, _ = netlist_units(out.with_suffix(".spice"))
    assert ports == ["T0", "T1", "T2", "T3", "B"]


# the netlist from the same parameters
@pytest.mark.parametrize(
    "options, segments",
    [
        (["--taps", "4", "--r", "2k"], [1, 1, 1]),
        (["--taps", "3", "--r", "3k", "--unit-r", "1k"], [3, 3]),
        (["--segments", "4,7,8", "--unit-r", "637"], [4, 7, 8]),
        (["--segments", "1,2", "--unit-r", "1k"], [1, 2]),
    ],
)
def test_netlist_units_per_segment(tmp_path, options, segments):
    status, out = draw(tmp_path, *options)
    assert status == 0
    ports, units = netlist_units(out.with_suffix(".spice"))
    counts = [sum(1 for unit in units if unit[0] == segment) for segment in range(len(segments))]
    print(f"{' '.join(options)}: ports {ports}, units per segment {counts}")
    assert counts == segments
    assert ports == [f"T{index}" for index in range(len(segments) + 1)] + ["B"]
    assert all(unit[4] == "B" for unit in units)
    assert all(unit[5].endswith("m=1 b=0") for unit in units)
    assert len({unit[5] for unit in units}) == 1

    # each segment runs from its tap to the next through its own internal nets
    for segment, count in enumerate(segments):
        chain = [unit for unit in units if unit[0] == segment]
        assert chain[0][2] == f"T{segment}" and chain[-1][3] == f"T{segment + 1}"
        for first, second in zip(chain, chain[1:]):
            assert first[3] == second[2] == f"n{segment}_{second[1]}"


def test_netlist_size_is_the_drawn_unit(tmp_path):
    status, out = draw(tmp_path, "--taps", "4", "--r", "2k")
    assert status == 0
    _, units = netlist_units(out.with_suffix(".spice"))
    w, l = (float(re.search(rf"\b{key}=([\d.]+)u", units[0][5]).group(1)) for key in ("w", "l"))
    drawn = ratios.drawn_string(out, TECH)
    print(f"netlist w {w} l {l}, drawn {[unit[:2] for unit in drawn.units]}")
    assert all(unit[0] == pytest.approx(w) and unit[1] == pytest.approx(l) for unit in drawn.units)
    assert w == TECH.rule("rppd_minW")
    assert MODEL.resistance(w, l) == pytest.approx(2000, abs=MODEL.sheet * 0.005 / (w + MODEL.width_offset))


def test_names_become_ports(tmp_path):
    status, out = draw(tmp_path, "--segments", "4,7,8", "--unit-r", "637", "--names", "VL,X2,X3,VS")
    assert status == 0
    ports, units = netlist_units(out.with_suffix(".spice"))
    print(f"ports {ports}")
    assert ports == ["VL", "X2", "X3", "VS", "B"]
    layout, cell = inspect.read_layout(out)
    labels = sorted(text for text, _, _ in inspect.texts(layout, cell, TECH, "Metal1.text"))
    assert labels == ["B", "VL", "VS", "X2", "X3"]
    assert ratios.check(out)[0]


# units read back from the layout
@pytest.mark.parametrize("options, segments", [(["--taps", "4", "--r", "2k"], [1, 1, 1]), (["--segments", "4,7,8", "--unit-r", "637"], [4, 7, 8]), (["--segments", "2,1", "--unit-r", "1k"], [2, 1])])
def test_units_read_back_from_the_layout(tmp_path, options, segments):
    status, out = draw(tmp_path, *options)
    assert status == 0
    layout, cell = inspect.read_layout(out)
    bodies = inspect.region(layout, cell, TECH, "PolyRes.drawing").merged()
    heads = inspect.region(layout, cell, TECH, "GatPoly.drawing").merged()
    salblock = inspect.region(layout, cell, TECH, "SalBlock.drawing").merged()
    drawn = ratios.drawn_string(out, TECH)
    print(f"{' '.join(options)}: {bodies.count()} bodies, {heads.count()} heads, {len(drawn.shorted)} shorted")
    assert bodies.count() == sum(segments)
    assert heads.count() == 2 * sum(segments)
    assert (bodies - salblock).is_empty()
    assert drawn.shorted == []

    # the units below each tap, walked along the drawn string
    ports, _ = netlist_units(out.with_suffix(".spice"))
    _, found = ratios.walk(drawn.units, ports[:-1], rppd.Rppd(sheet=1, width_offset=0, head=0), out)
    expected = {index: sum(segments[:index]) / sum(segments) for index in range(1, len(segments))}
    print(f"drawn ratios {found}, unit counts {expected}")
    assert found == pytest.approx(expected)


def test_tap_strip_and_no_tap(tmp_path):
    _, tapped = draw(tmp_path, "--taps", "3", "--r", "2k", name="tapped")
    _, bare = draw(tmp_path, "--taps", "3", "--r", "2k", "--no-tap", name="bare")
    for path, activ in ((tapped, False), (bare, True)):
        layout, cell = inspect.read_layout(path)
        region = inspect.region(layout, cell, TECH, "Activ.drawing")
        labels = [text for text, _, _ in inspect.texts(layout, cell, TECH, "Metal1.text")]
        print(f"{path.name}: Activ {region.area()} nm2, labels {labels}")
        assert region.is_empty() == activ
        assert ("B" in labels) != activ
    assert netlist_units(bare.with_suffix(".spice"))[0] == ["T0", "T1", "T2", "B"]


def test_ring_takes_over_the_body(tmp_path):
    _, core = draw(tmp_path, "--taps", "3", "--r", "2k", "--no-tap", name="core")
    out = tmp_path / "ringed.gds"
    assert cli.main(["prim", "ring", "--around", str(core), "--kind", "ptap", "--net", "VSS", "-o", str(out)]) == 0
    ports, units = netlist_units(out.with_suffix(".spice"))
    print(f"ringed ports {ports}, bodies {sorted({unit[4] for unit in units})}")
    assert ports == ["T0", "T1", "T2", "VSS"]
    assert {unit[4] for unit in units} == {"VSS"}

    # the ring's implant clears the resistor's EXTBlock by EXTB.c
    layout, cell = inspect.read_layout(out)
    extblock = inspect.region(layout, cell, TECH, "EXTBlock.drawing").merged()
    implant = inspect.region(layout, cell, TECH, "pSD.drawing").merged()
    ring_implant = implant.not_interacting(extblock)
    space = to_nm(TECH.rule("EXTB_c"))
    close = ring_implant.separation_check(extblock, space)
    print(f"ring implant within {space} nm of EXTBlock: {close.count()} edge pairs")
    assert not ring_implant.is_empty()
    assert close.count() == 0


# drawn ratio check
@pytest.fixture(scope="module")
def divider(tmp_path_factory):
    folder = tmp_path_factory.mktemp("divider")
    status, out = draw(folder, "--segments", "4,7,8", "--unit-r", "637", name="ladder_divider")
    assert status == 0
    return out


def with_metal(source, folder, box_nm, name="edited"):
    layout = kdb.Layout()
    layout.read(str(source))
    cell = layout.top_cells()[0]
    cell.shapes(layout.layer(*TECH.layer("Metal1.drawing"))).insert(kdb.Box(*box_nm))
    out = folder / f"{name}.gds"
    layout.write(str(out))
    shutil.copy(source.with_suffix(".spice"), out.with_suffix(".spice"))
    return out


def unit_box(path, number):
    """Head-to-head box of the drawn unit, counted from the left."""
    layout, cell = inspect.read_layout(path)
    heads = sorted(inspect.region(layout, cell, TECH, "GatPoly.drawing").merged().each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
    bottom, top = heads[2 * number].bbox(), heads[2 * number + 1].bbox()
    return (bottom.left, bottom.bottom, top.right, top.top)


def test_check_passes_the_drawn_ladder(divider, capsys):
    status = cli.main(["check", "ladder", str(divider)])
    out = capsys.readouterr().out
    print(out)
    assert status == 0
    assert "ratio off" not in out


@pytest.mark.parametrize("number, taps", [(4, (1, 2)), (0, (1, 2)), (18, (1, 2)), (12, (2,))])
def test_check_fails_on_a_unit_shorted_in_metal(divider, tmp_path, capsys, number, taps):
    out = with_metal(divider, tmp_path, unit_box(divider, number))
    status = cli.main(["check", "ladder", str(out)])
    text = capsys.readouterr().out
    print(f"unit {number} shorted:\n{text}")
    assert status == 1
    assert "1 unit(s) with both heads on one net" in text
    for tap in taps:
        assert f"ladder ratio off: tap {tap} ratio" in text


def test_check_cannot_run_without_a_netlist(divider, tmp_path, capsys):
    out = tmp_path / "alone.gds"
    shutil.copy(divider, out)
    status = cli.main(["check", "ladder", str(out)])
    err = capsys.readouterr().err
    print(err)
    assert status == 2 and "alone.spice" in err


@pytest.mark.parametrize("content", [None, "not a layout\n"])
def test_check_cannot_run_on_a_missing_or_garbled_layout(tmp_path, capsys, content):
    path = tmp_path / "ladder.gds"
    if content is not None:
        path.write_text(content)
    assert cli.main(["check", "ladder", str(path)]) == 2
    print(capsys.readouterr().err)


def test_check_fails_when_the_netlist_splits_otherwise(divider, tmp_path, capsys):
    _, other = draw(tmp_path, "--segments", "5,6,8", "--unit-r", "637", name="other")
    out = tmp_path / "ladder.gds"
    shutil.copy(divider, out)
    shutil.copy(other.with_suffix(".spice"), out.with_suffix(".spice"))
    print("4,7,8 drawn, 5,6,8 in the netlist")
    status = cli.main(["check", "ladder", str(out)])
    text = capsys.readouterr().out
    print(text)
    assert status == 1
    assert "ladder ratio off: tap 1 ratio" in text and "ladder ratio off: tap 2 ratio" not in text


@pytest.mark.parametrize("error, passes", [(0.0099, True), (-0.0099, True), (0.0101, False), (-0.0101, False)])
def test_check_tolerance_limit(divider, monkeypatch, error, passes):
    design = ratios.schematic_figures(divider.with_suffix(".spice"))
    shifted = ratios.Ladder(r_kohm=design.r_kohm, ratios={1: design.ratios[1] * (1 + error), 2: design.ratios[2]})
    monkeypatch.setattr(ratios, "hand_figures", lambda path: shifted)
    passed, lines = ratios.check(divider)
    print(f"tap 1 off by {error:+.2%}: {lines}")
    assert passed == passes


@pytest.mark.parametrize("error, passes", [(0.0099, True), (0.0101, False), (-0.0101, False)])
def test_check_resistance_limit(divider, monkeypatch, error, passes):
    design = ratios.schematic_figures(divider.with_suffix(".spice"))
    shifted = ratios.Ladder(r_kohm=design.r_kohm * (1 + error), ratios=dict(design.ratios))
    monkeypatch.setattr(ratios, "hand_figures", lambda path: shifted)
    passed, lines = ratios.check(divider)
    print(f"resistance off by {error:+.2%}: {lines}")
    assert passed == passes


# hand calculation against the bench on the extracted ladders, typical corner
def require(tool):
    path = shutil.which(tool)
    assert path, f"{tool} not found on PATH; the hand check cannot run"
    return path


CELLS = {"ladder_4x2k": ["--taps", "4", "--r", "2k"], "ladder_divider": ["--segments", "4,7,8", "--unit-r", "637"]}


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """Draw both ladders and extract them with signoff in a scratch project."""
    require("signoff")
    work = tmp_path_factory.mktemp("ladder")
    (work / "build" / "gds").mkdir(parents=True)
    (work / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "prims.limits.toml", work / "signoff")
    cells = ", ".join(f'"{cell}"' for cell in CELLS)
    (work / "signoff" / "hand.toml").write_text(
        f'include = "signoff/prims.limits.toml"\n[library]\ncells = [{cells}]\n'
        'layout = "build/gds/{cell}.gds"\nschematic = "build/gds/{cell}.spice"\n'
    )
    layouts = {}
    for cell, options in CELLS.items():
        status, layouts[cell] = draw(work / "build" / "gds", *options, name=cell)
        assert status == 0
    print(f"extracting {', '.join(CELLS)}")
    result = subprocess.run(["signoff", "extract", "signoff/hand.toml", *CELLS], cwd=work, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    netlists = {cell: work / "build" / "extracted" / f"{cell}.spice" for cell in CELLS}
    return {"work": work, "layouts": layouts, "netlists": netlists}


def run_bench(netlists, folder):
    require("ngspice")
    print(f"running {DECK.name} on {', '.join(path.name for path in netlists)}")
    output = spice.run_deck(DECK, netlists, folder, process="tt", vdd=3.3, temp=27, res="typ")
    figures = spice.figures(output)
    print(figures)
    return figures


def hand_names(layouts):
    figures = {}
    for cell, path in layouts.items():
        figures.update(ratios.named(cell, ratios.hand_figures(path)))
    print(f"hand {figures}")
    return figures


def test_hand_calculation_matches_bench(extracted, tmp_path):
    bench = run_bench(list(extracted["netlists"].values()), tmp_path / "run")
    hand = hand_names(extracted["layouts"])
    assert sorted(hand) == sorted(bench)
    for name, value in sorted(hand.items()):
        print(f"  {name}: hand {value:.6g}, bench {bench[name]:.6g} ({bench[name] / value - 1:+.4%})")
    assert ratios.compare(hand, bench) == []


def edited_netlist(path, folder, change):
    text = path.read_text()
    edited = change(text)
    assert edited != text
    copy = folder / path.name
    copy.write_text(edited)
    return copy


@pytest.mark.parametrize(
    "cell, change, caught",
    [
        ("ladder_4x2k", lambda text: re.sub(r"l=([\d.]+)u", lambda m: f"l={2 * float(m.group(1)):g}u", text), "_r_kohm"),
        ("ladder_4x2k", lambda text: text.replace(".subckt ladder_4x2k T0 T1 T2 T3", ".subckt ladder_4x2k T0 T2 T1 T3"), "_ratio_1"),
        ("ladder_divider", lambda text: text.replace(".subckt ladder_divider T0 T1 T2 T3", ".subckt ladder_divider T0 T2 T1 T3"), "_ratio_2"),
    ],
    ids=["double_length", "swapped_taps_4x2k", "swapped_taps_divider"],
)
def test_hand_check_catches_a_wrong_netlist(extracted, tmp_path, cell, change, caught):
    netlists = dict(extracted["netlists"])
    netlists[cell] = edited_netlist(netlists[cell], tmp_path, change)
    bench = run_bench(list(netlists.values()), tmp_path / "run")
    misses = ratios.compare(hand_names(extracted["layouts"]), bench)
    print(misses)
    assert any(miss.startswith(f"{cell}{caught}") for miss in misses)


def test_compare_just_inside_and_past_tolerance():
    hand = {"x_ratio_1": 0.5, "x_r_kohm": 10.0}
    assert ratios.compare(hand, {"x_ratio_1": 0.5 * 1.0049, "x_r_kohm": 10.099}) == []
    assert ratios.compare(hand, {"x_ratio_1": 0.5 * 0.9951, "x_r_kohm": 9.901}) == []
    assert len(ratios.compare(hand, {"x_ratio_1": 0.5 * 1.0051, "x_r_kohm": 10.0})) == 1
    assert len(ratios.compare(hand, {"x_ratio_1": 0.5, "x_r_kohm": 9.899})) == 1
    assert len(ratios.compare(hand, {"x_r_kohm": 10.0})) == 1


def test_deck_simulates_alone(extracted, tmp_path):
    """The committed deck runs in ngspice by itself on the generator's netlists."""
    require("ngspice")
    work = extracted["work"]
    shutil.copy(DECK, work / "ladder_alone.sp")
    shutil.copy(kit.kit_root() / "libs.tech" / "ngspice" / ".spiceinit", work / ".spiceinit")
    print("running benches/ladder.sp alone with build/gds/ladder_*.spice")
    result = subprocess.run(
        ["ngspice", "-b", "ladder_alone.sp"], cwd=work, capture_output=True, text=True,
        env=dict(os.environ, PDK=kit.KIT, OMP_NUM_THREADS="1"),
    )
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE), output
    figures = spice.figures(output)
    print(figures)
    assert figures["ladder_4x2k_ratio_1"] == pytest.approx(1 / 3, rel=1e-4)
