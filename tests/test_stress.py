"""Flat extracted netlists in the bench post scripts"""

import importlib.util
import shutil
from collections import Counter
from pathlib import Path

import pytest

from crumb import stress

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flat"
SCHEMATIC = CASES / "driver.spice"


def load_post():
    spec = importlib.util.spec_from_file_location("op_post", ROOT / "benches" / "op_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load_post()


def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines if not line.startswith("#"))}


def schematic_form(folder):
    """A run folder of the schematic form: the deck with driver.spice as its cells.spice."""
    folder.mkdir(parents=True)
    shutil.copy(CASES / "run.sp", folder / "run.sp")
    shutil.copy(SCHEMATIC, folder / "cells.spice")
    return folder


def flat_form(folder, old=None, new=""):
    """A run folder of the flat form, with one piece of cells.spice replaced."""
    folder.mkdir(parents=True)
    shutil.copy(CASES / "run.sp", folder / "run.sp")
    text = (CASES / "cells.spice").read_text()
    if old is not None:
        assert old in text, f"{old!r} not in cells.spice"
        text = text.replace(old, new, 1)
    (folder / "cells.spice").write_text(text)
    return folder


@pytest.fixture(scope="module")
def runs(ngspice_deck, tmp_path_factory):
    """op.raw of both forms, written by ngspice with the kit's models."""
    sources = tmp_path_factory.mktemp("sources")
    schematic = ngspice_deck(schematic_form(sources / "schematic"), "run.sp", ["op.raw"], ["cells.spice"], models=True)
    flat = ngspice_deck(flat_form(sources / "flat"), "run.sp", ["op.raw"], ["cells.spice"], models=True)
    return schematic, flat


def run_post(folder, capsys):
    """Run the script on a folder and return its exit status, figure lines and stderr."""
    earlier = capsys.readouterr().out
    status = post.main(["op_post.py", str(folder)])
    captured = capsys.readouterr()
    print(earlier, end="")
    print(f"op_post {folder.name}: exit {status}")
    for line in (captured.out + captured.err).splitlines():
        print(f"  {line}")
    return status, captured.out.splitlines(), captured.err


# both forms of the same circuit
def test_flat_netlist_gives_the_schematic_figures(runs, tmp_path, capsys, monkeypatch):
    # run where the post script runs, with the schematic at its place in the build
    (tmp_path / "build" / "driver").mkdir(parents=True)
    shutil.copy(SCHEMATIC, tmp_path / "build" / "driver" / "driver.spice")
    monkeypatch.chdir(tmp_path)
    schematic, flat = runs
    status, lines, _ = run_post(schematic, capsys)
    assert status == 0
    expected = figures(lines)
    status, lines, _ = run_post(flat, capsys)
    assert status == 0
    found = figures(lines)

    assert found.keys() == expected.keys()
    for name, value in found.items():
        assert value == pytest.approx(expected[name], abs=1e-6), name
    names = {"xmr1", "xmr2", "xmcap1", "xmcap2", "xmd2", "xmd3"}
    assert {name[4:-2] for name in found if name.startswith("vds_x")} == names
    assert expected["devices"] == 18
    assert expected["vds3_min_v"] < expected["vds3_max_v"]


def test_flat_stacks_and_positions(tmp_path):
    schematic = stress.circuit(schematic_form(tmp_path / "schematic"))
    flat = stress.circuit(flat_form(tmp_path / "flat"), SCHEMATIC)
    print(f"stacks: schematic {schematic.stacks}, flat {flat.stacks}")
    assert flat.stacks == schematic.stacks == {"x1.xsp": ("dp", "0"), "x1.xsn": ("dn", "0")}

    def count(found):
        return Counter((device.stack, device.position) for device in found.devices)

    assert count(flat) == count(schematic)
    named = {device.path: device.name for device in flat.devices if device.stack is None}
    print(f"flat devices outside the stacks: {named}")
    assert named == {
        "x1.x12": "xmcap1", "x1.x13": "xmr1", "x1.x14": "xmcap2", "x1.x15": "xmr2", "x1.x16": "xmd2", "x1.x17": "xmd3",
    }
    assert "v(x1.xsn_n2_1)" in stress.node_vectors(flat)


def test_same_nets_take_the_names_in_netlist_order(tmp_path):
    mr1 = "X13 vb1 vb1 VSS VSS sg13_lv_nmos ad=0.95p pd=10.38u as=0.95p ps=10.38u w=5u l=0.13u pre_layout=0\n"
    print("X13 moved after X15; both are on the nets of XMR1 and XMR2")
    folder = flat_form(tmp_path / "flat", mr1)
    text = (folder / "cells.spice").read_text()
    (folder / "cells.spice").write_text(text.replace("Cw0", mr1 + "Cw0"))
    found = stress.circuit(folder, SCHEMATIC)
    named = {device.path: device.name for device in found.devices if device.name.startswith("xmr")}
    print(f"X13 after X15: {named}")
    assert named == {"x1.x15": "xmr1", "x1.x13": "xmr2"}


DUMMY = "X31 VSS VSS VSS VSS sg13_lv_nmos w=5u l=0.13u\n.ends"
HALF_TIED = "X31 VSS VSS vb1 VSS sg13_lv_nmos w=5u l=0.13u\n.ends"


def test_dummy_tied_off_on_every_terminal_is_left_out(tmp_path):
    plain = stress.circuit(flat_form(tmp_path / "plain"), SCHEMATIC)
    found = stress.circuit(flat_form(tmp_path / "dummy", ".ends", DUMMY), SCHEMATIC)
    print(f"devices: {len(plain.devices)} without the dummy, {len(found.devices)} with it")
    assert [device.path for device in found.devices] == [device.path for device in plain.devices]


def test_pieces_of_a_resistive_net_match_their_net(tmp_path):
    # Extraction with wire resistance names the pieces of a net NET__n; device X0 sits on pieces of g1p and VSS
    folder = flat_form(tmp_path / "flat", "X0 xsp_n1_0 G1P VSS VSS", "X0 xsp_n1_0 G1P__label3 VSS__7 VSS__label9")
    found = stress.circuit(folder, SCHEMATIC)
    device = next(device for device in found.devices if device.path == "x1.x0")
    print(f"x1.x0: {device.stack} position {device.position}, nets {device.nets}")
    assert (device.stack, device.position) == ("x1.xsp", 1)
    assert device.nets["g"] == "x1.g1p__label3"


def test_dummy_with_one_terminal_off_ground_still_fails(tmp_path):
    with pytest.raises(stress.BenchError, match="x1.x31: d vss g vss s vb1 b vss matches no device"):
        stress.circuit(flat_form(tmp_path / "flat", ".ends", HALF_TIED), SCHEMATIC)


# stack devices missing, extra or matching nothing
SPARE = "X31 xsn_n2_1 g2n xsn_n1_1 VSS sg13_lv_nmos w=5u l=0.13u\n.ends"
THIRD_MR = "X31 VSS vb1 vb1 VSS sg13_lv_nmos w=5u l=0.13u\n.ends"


@pytest.mark.parametrize("old, new, message", [
    ("X4 xsp_n2_1", "* X4 xsp_n2_1", "stack xsp position 2: 1 devices found, 2 expected"),
    ("X8 DN g3n", "* X8 DN g3n", "stack xsn position 3: 1 devices found, 2 expected"),
    (".ends", SPARE, "stack xsn position 2: 3 devices found, 2 expected"),
    ("X9 xsn_n1_1 g1n VSS VSS", "X9 xsn_n1_1 g1n VSS VDD", "x1.x9: d xsn_n1_1 g g1n s vss b vdd matches no device"),
    ("X16 x2 t2 t2", "X16 x2 t3 t2", "x1.x16: d x2 g t3 s t2 b vss matches no device"),
    (".ends", THIRD_MR, "x1.x31: one device more on d vss g vb1 s vb1 b vss than the 2 of"),
    ("X14 VSS vb1 VSS VSS", "* X14", "xmcap2 of .* not found in the flat driver"),
])
def test_flat_netlist_refusals(tmp_path, old, new, message):
    folder = flat_form(tmp_path / "flat", old, new)
    with pytest.raises(stress.BenchError, match=message) as error:
        stress.circuit(folder, SCHEMATIC)
    print(f"refused: {error.value}")


@pytest.mark.parametrize("old, new, message", [
    (None, None, "No such file"),
    ("xsn DN G1N G2N G3N", "xsn DN G1P G2P G3P", "gate g1p and bulk vss are those of xsp position 1 and xsn"),
    (".subckt driver_stack D", ".subckt other_stack D", "no subcircuit driver_stack"),
    ("XM2_1 n2_1 G2 n1_1 B sg13_lv_nmos w=5u l=0.13u ng=1\n", "", "stack xsp position 2: 2 devices found, 1"),
])
def test_missing_or_garbled_schematic_fails(tmp_path, old, new, message):
    schematic = tmp_path / "driver.spice"
    if old is not None:
        text = SCHEMATIC.read_text()
        assert old in text
        schematic.write_text(text.replace(old, new, 1))
    with pytest.raises(stress.BenchError, match=message) as error:
        stress.circuit(flat_form(tmp_path / "flat"), schematic)
    print(f"refused: {error.value}")


def test_flat_refusal_reaches_the_post_script(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(stress, "SCHEMATIC", SCHEMATIC)
    folder = flat_form(tmp_path / "flat", "X4 xsp_n2_1", "* X4")
    status, lines, err = run_post(folder, capsys)
    assert (status, lines) == (1, [])
    assert err.startswith("op_post: stack xsp position 2: 1 devices found, 2 expected") and err.count("\n") == 1
