"""Driver block command tests"""

import re
from pathlib import Path

import klayout.db as kdb
import pytest

from crumb import tech as kit
from crumb.layout.wiring import METALS
from console import run_console

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "tests" / "cases" / "block" / "driver.spice"
TECH = kit.load()
PORTS = ["INP", "INN", "DP", "DN", "OUTP", "OUTN", "VS", "VDD", "VSS"]
FINGERS = 40
STACKS = {"xsp": "P", "xsn": "N"}


def block(schematic, out, cwd):
    argv = ["block", "driver", "-o", str(out)]
    if schematic is not None:
        argv += ["--schematic", str(schematic)]
    return run_console(argv, cwd)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("block")
    out = folder / "layout" / "driver.gds"
    status, stdout, stderr = block(SCHEMATIC, out, folder)
    assert status == 0, stderr
    assert out.is_file()
    layout = kdb.Layout()
    layout.read(str(out))
    return layout, stdout


def region(layout, cell, name, flat=True):
    index = layout.find_layer(*TECH.layer(name))
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index) if flat else cell.shapes(index))


def top_texts(layout, cell, name):
    index = layout.find_layer(*TECH.layer(name))
    if index is None:
        return []
    return [(shape.text_string, kdb.Point(shape.text.x, shape.text.y))
            for shape in cell.shapes(index).each() if shape.is_text()]


# missing and garbled schematics
def test_missing_schematic(tmp_path):
    absent = tmp_path / "absent.spice"
    status, stdout, stderr = block(absent, tmp_path / "driver.gds", tmp_path)
    assert status == 2
    assert stdout == "" and len(stderr.splitlines()) == 1
    assert str(absent) in stderr and "--schematic" in stderr
    assert list(tmp_path.iterdir()) == []


def test_default_schematic_missing_in_an_empty_folder(tmp_path):
    status, stdout, stderr = block(None, "driver.gds", tmp_path)
    assert status == 2
    assert len(stderr.splitlines()) == 1
    assert "build/driver/driver.spice" in stderr
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize(
    "old, new",
    [
        ("sg13_lv_nmos w=5u l=0.13u ng=1\n", "sg13_lv_nmos w=abc l=0.13u ng=1\n"),
        ("XM2_7 n2_7 G2 n1_7 B sg13_lv_nmos w=5u", "XM2_7 n2_7 G2 n1_7 B sg13_lv_nmos w=4u"),
        (".subckt driver_stack D", ".subckt other_stack D"),
        (".subckt driver INP", ".subckt other INP"),
        ("** copy of", "+ w=1u\n** copy of"),
        ("XCINP INP G1P cap_cmim w=25e-6 l=25e-6 m=1", "XCINP"),
    ],
    ids=["garbled size", "unequal sizes", "no stack", "no driver", "leading continuation", "instance without model"],
)
def test_garbled_schematic(tmp_path, old, new):
    text = SCHEMATIC.read_text()
    assert old in text
    schematic = tmp_path / "driver.spice"
    schematic.write_text(text.replace(old, new, 1))
    out = tmp_path / "out" / "driver.gds"
    status, stdout, stderr = block(schematic, out, tmp_path)
    assert status == 2
    assert stdout == "" and len(stderr.splitlines()) == 1
    assert "--schematic" in stderr and "Traceback" not in stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["driver.spice"]


# the drawn driver
def test_top_cell_and_size(drawn):
    layout, stdout = drawn
    tops = layout.top_cells()
    assert [cell.name for cell in tops] == ["driver"]
    box = tops[0].bbox()
    width, height = box.width() / 1000, box.height() / 1000
    match = re.search(r"\(([\d.]+) x ([\d.]+) um, (\d+) um2;", stdout)
    assert match, stdout
    print(f"printed {match.groups()}, drawn {width} x {height} um, {width * height:.1f} um2")
    assert float(match.group(1)) == pytest.approx(width, rel=1e-5)
    assert float(match.group(2)) == pytest.approx(height, rel=1e-5)
    assert int(match.group(3)) == round(width * height)
    assert f"stacks of {FINGERS} fingers of 3 devices" in stdout


def test_ports_are_labelled_on_pin_layers(drawn):
    layout, _ = drawn
    top = layout.top_cell()
    found = {}
    for metal in METALS:
        pins = list(region(layout, top, f"{metal}.pin", flat=False).each())
        for text, point in top_texts(layout, top, f"{metal}.text"):
            if any(pin.inside(point) for pin in pins):
                found.setdefault(text, []).append(metal)
    print(f"labels on pin shapes: {found}")
    assert sorted(found) == sorted(PORTS)
    assert all(len(metals) == 1 for metals in found.values())
    header = next(line for line in SCHEMATIC.read_text().splitlines() if line.startswith(".subckt driver "))
    assert header.split()[2:] == PORTS


def test_each_port_is_labelled_once(drawn):
    # rc extraction takes a labelled piece as the port's node, so a second label moves the port
    layout, _ = drawn
    found = {}
    for index in layout.layer_indexes():
        shapes = layout.top_cell().begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                text = shapes.shape().text_string
                found[text] = found.get(text, 0) + 1
            shapes.next()
    print({port: found.get(port, 0) for port in PORTS})
    assert {port: found.get(port, 0) for port in PORTS} == dict.fromkeys(PORTS, 1)


def stack_boxes(layout):
    top = layout.top_cell()
    boxes = [instance.bbox() for instance in top.each_inst() if instance.cell.name == "driver_stack_ring"]
    assert len(boxes) == 2
    return sorted(boxes, key=lambda box: box.left)


def test_stack_devices(drawn):
    layout, _ = drawn
    top = layout.top_cell()
    channels = region(layout, top, "GatPoly.drawing") & region(layout, top, "Activ.drawing")
    for box in stack_boxes(layout):
        count = (channels & kdb.Region(box)).count()
        print(f"stack at {box}: {count} gates over diffusion")
        assert count == 3 * FINGERS


def expected_order(instance):
    """Island names from the source end of the row: odd fingers run their gates the other way."""
    names = []
    for finger in range(FINGERS):
        nets = [f"n1_{finger}", f"n2_{finger}"]
        names += nets if finger % 2 == 0 else nets[::-1]
    return [f"{instance}_{net}" for net in names]


def test_every_island_is_named(drawn):
    layout, _ = drawn
    top = layout.top_cell()
    activ = region(layout, top, "Activ.drawing") - region(layout, top, "pSD.drawing")
    diffusion = (activ - region(layout, top, "GatPoly.drawing")).merged()
    contacts = region(layout, top, "Cont.drawing")
    labels = top_texts(layout, top, "Activ.drawing")
    named = [(text, point) for text, point in labels if text.startswith(("xsp_", "xsn_"))]
    print(f"{len(named)} island labels of {len(labels)} Activ labels in the top cell")
    assert len(named) == len(labels) == 2 * FINGERS * 2

    # take the stacks' diffusion pieces that hold no contact as the merged islands
    left, right = stack_boxes(layout)
    for box, instance, reverse in ((left, "xsp", False), (right, "xsn", True)):
        islands = [piece for piece in (diffusion & kdb.Region(box)).each()
                   if (contacts & kdb.Region(piece)).is_empty()]
        islands.sort(key=lambda piece: piece.bbox().left, reverse=reverse)
        names = []
        for piece in islands:
            inside = [text for text, point in named if piece.inside(point)]
            assert len(inside) == 1, f"island at {piece.bbox()} holds labels {inside}"
            names.append(inside[0])
        print(f"{instance}: {len(islands)} merged islands, first {names[:4]}")
        assert names == expected_order(instance)
