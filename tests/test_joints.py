"""Via joints of the drawn driver"""

from pathlib import Path

import klayout.db as kdb
import pytest

from crumb import tech as kit
from crumb.layout import joints

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "driver" / "driver.gds"
TECH = kit.load()


@pytest.fixture(scope="module")
def found():
    assert GDS.is_file(), f"{GDS} missing; make driver builds it"
    return joints.joints(GDS, TECH)


def without_cut(tmp_path, net, via):
    """The built driver flattened, with one cut taken out of the first two-cut joint of a net on a via level."""
    found = joints.joints(GDS, TECH)
    joint = next(joint for joint in found if joint.net == net and joint.via == via and joint.cuts == 2)
    layout = kdb.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    top.flatten(True)
    shapes = top.shapes(layout.find_layer(*TECH.layer(f"{via}.drawing")))
    point = kdb.Point(round(joint.x * 1000), round(joint.y * 1000))
    shapes.erase(min(shapes.each(), key=lambda shape: shape.bbox().center().distance(point)))
    path = tmp_path / "driver.gds"
    layout.write(str(path))
    print(f"{net} {via} joint at {joint.x:g}, {joint.y:g} um left with one cut")
    return path


def test_every_guarded_joint_holds_two_cuts(found):
    guarded = [joint for joint in found if joint.net in joints.GUARDED]
    print(f"{len(guarded)} joints on {len(set(joint.net for joint in guarded))} supply and bias nets")
    assert {joint.net for joint in guarded} == set(joints.GUARDED)
    assert joints.single(found) == []


@pytest.mark.parametrize("net, via", [("VB1", "Via3"), ("T2", "Via1"), ("VSS", "TopVia2"), ("VS", "TopVia1")])
def test_a_bias_joint_with_one_cut_fails(tmp_path, capsys, net, via):
    path = without_cut(tmp_path, net, via)
    short = joints.single(joints.joints(path, TECH))
    print(short)
    assert [(joint.net, joint.via, joint.cuts) for joint in short] == [(net, via, 1)]
    assert joints.main([str(path)]) == 1
    assert f"{net} {via} at" in capsys.readouterr().out


def test_command_passes_the_built_layout(capsys):
    assert joints.main([str(GDS)]) == 0
    print(capsys.readouterr().out)


@pytest.mark.parametrize("least, short", [(2, 0), (3, None)])
def test_least_cut_count_either_side(found, least, short):
    counts = sorted(joint.cuts for joint in found if joint.net in joints.GUARDED)
    print(f"fewest cuts at a guarded joint: {counts[0]}")
    found_short = joints.single(found, least=least)
    if short == 0:
        assert found_short == []
    else:
        assert found_short and all(joint.cuts == 2 for joint in found_short)


def test_missing_layout_fails(tmp_path, capsys):
    assert joints.main([str(tmp_path / "none.gds")]) == 2
    assert capsys.readouterr().err.startswith("joints: ")


def test_garbled_layout_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    assert joints.main([str(path)]) == 2


def test_layout_without_labels_fails(tmp_path, capsys):
    # the joints cannot be told apart by net without the labels, so the check refuses to judge
    layout = kdb.Layout()
    layout.read(str(GDS))
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == 25:
            layout.clear_layer(index)
    path = tmp_path / "unlabelled.gds"
    layout.write(str(path))
    assert joints.main([str(path)]) == 2
    assert "labels are missing" in capsys.readouterr().err
