"""Driver schematic reader tests"""

from pathlib import Path

import pytest

from crumb.layout.parts import SchematicError, read_schematic

ROOT = Path(__file__).resolve().parents[1]
SMALL = ROOT / "tests" / "cases" / "parts" / "driver.spice"
REAL = ROOT / "tests" / "cases" / "block" / "driver.spice"
PORTS = ["INP", "INN", "DP", "DN", "OUTP", "OUTN", "VS", "VDD", "VSS"]


def edited(tmp_path, old, new):
    """The small netlist with the first old replaced by new, written to a file of its own."""
    text = SMALL.read_text()
    assert old in text
    path = tmp_path / "driver.spice"
    path.write_text(text.replace(old, new, 1))
    print(f"{old!r} to {new!r}")
    return path


def test_reads_the_small_netlist():
    schematic = read_schematic(SMALL)
    print(f"{schematic.stack_fingers} fingers of {schematic.stack_n}, w {schematic.stack_w} l {schematic.stack_l}")
    assert schematic.ports == PORTS
    assert (schematic.stack_fingers, schematic.stack_n) == (2, 3)
    assert schematic.stack_w == pytest.approx(2.5)
    assert schematic.stack_l == pytest.approx(0.15)
    assert sorted(schematic.instances) == ["XCINP", "XMR1", "XRDROP", "XSN", "XSP"]
    assert schematic.instances["XRDROP"].um("w") == pytest.approx(32)
    assert schematic.instances["XRDROP"].um("l") == pytest.approx(2.42)
    # a continuation line joins its device
    assert schematic.instances["XMR1"].um("l") == pytest.approx(0.13)
    assert schematic.instances["XSP"].nets == ["DP", "G1P", "G2P", "G3P", "VSS", "VSS"]
    assert schematic.instances["XSP"].model == "driver_stack"


def test_reads_the_make_driver_netlist():
    schematic = read_schematic(REAL)
    print(f"{schematic.stack_fingers} fingers of {schematic.stack_n}, w {schematic.stack_w} l {schematic.stack_l}")
    assert schematic.ports == PORTS
    assert (schematic.stack_fingers, schematic.stack_n) == (40, 3)
    assert schematic.stack_w == pytest.approx(5)
    assert schematic.stack_l == pytest.approx(0.13)
    assert schematic.instances["XMCAP1"].um("l") == pytest.approx(10)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SchematicError, match="absent.spice"):
        read_schematic(tmp_path / "absent.spice")


@pytest.mark.parametrize(
    "old, new, message",
    [
        (".subckt driver INP", ".subckt other INP", "no subcircuit driver"),
        (".subckt driver_stack D", ".subckt other_stack D", "no subcircuit driver_stack"),
        ("XM1_0 n1_0 G1 S B sg13_lv_nmos w=2.5u", "XM1_0 n1_0 G1 S B sg13_lv_nmos w=2.6u", "differ in size"),
        ("XM3_1 D G3 n2_1 B sg13_lv_nmos w=2.5u", "XM3_1 D G3 n2_1 B sg13_lv_nmos w=2.4u", "differ in size"),
        ("XM2_1 n2_1 G2 n1_1 B sg13_lv_nmos w=2.5u l=0.15u", "XM2_1 n2_1 G2 n1_1 B sg13_lv_nmos w=2.5u l=0.16u",
         "differ in size"),
        ("XM2_0 n2_0 G2 n1_0 B sg13_lv_nmos w=2.5u", "XM2_0 n2_0 G2 n1_0 B sg13_lv_nmos w=abc", "'abc'"),
        ("XM1_1 n1_1 G1 S B sg13_lv_nmos w=2.5u l=0.15u", "XM1_1 n1_1 G1 S B sg13_lv_nmos w=2.5u l=", "l size"),
        ("XM1_0 n1_0 G1 S B sg13_lv_nmos w=2.5u l=0.15u ng=1\n", "", "5 devices in 3 positions"),
        ("sg13_lv_nmos w=2.5u", "sg13_lv_pmos w=2.5u", "no sg13_lv_nmos"),
    ],
)
def test_refusals(tmp_path, old, new, message):
    with pytest.raises(SchematicError) as refused:
        read_schematic(edited(tmp_path, old, new))
    print(f"refused: {refused.value}")
    assert message in str(refused.value)
    # the refusal names the file, or the device for a size
    assert str(refused.value).startswith((str(tmp_path / "driver.spice"), "XM"))


@pytest.mark.parametrize(
    "old, new",
    [
        ("** a small driver", "+ w=1u\n** a small driver"),
        ("XCINP INP G1P cap_cmim w=25e-6 l=25e-6 m=1", "XCINP"),
        (".subckt driver_stack D G1 G2 G3 S B", ".subckt"),
    ],
    ids=["leading continuation", "instance without model", "subckt without name"],
)
def test_garbled_lines_fail(tmp_path, old, new):
    with pytest.raises(SchematicError) as refused:
        read_schematic(edited(tmp_path, old, new))
    print(f"refused: {refused.value}")
    assert str(refused.value).startswith(str(tmp_path / "driver.spice"))


def test_empty_and_binary_files_fail(tmp_path):
    for name, content in (("empty.spice", b""), ("binary.spice", b"\x00\x06\x00\x02garbage\xff")):
        path = tmp_path / name
        path.write_bytes(content)
        with pytest.raises(SchematicError) as refused:
            read_schematic(path)
        print(f"{name}: {refused.value}")
        assert str(path) in str(refused.value)
