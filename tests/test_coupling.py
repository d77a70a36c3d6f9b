"""Stack coupling check tests"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from crumb import coupling, tech as kit

ROOT = Path(__file__).resolve().parents[1]
GROUND_FF = 20.0
NETS = ("G1P", "G2P", "G3P", "DP", "G1N", "G2N", "G3N", "DN")


def netlist(couplings=None, leave_out=(), extra=""):
    """An extracted driver of capacitors only: each stack net to ground, plus the couplings given in fF."""
    couplings = couplings or {}
    lines = ["* driver, extracted by Magic", ".subckt driver INP INN DP DN OUTP OUTN VS VDD VSS"]
    for index, name in enumerate(NETS):
        if name not in leave_out:
            lines.append(f"Cw{index} {name.lower() if name.startswith('G') else name} VSS {GROUND_FF * 1e-15:g}")
    for index, ((first, second), value) in enumerate(couplings.items()):
        lines.append(f"Cc{index} {first} {second} {value * 1e-15:.6g}")
    lines.append(extra)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def check(tmp_path, capsys, text):
    """Write a netlist, run the check on it and return its exit status, stdout lines and stderr."""
    path = tmp_path / "driver.spice"
    path.write_text(text)
    capsys.readouterr()
    status = coupling.main([str(path)])
    captured = capsys.readouterr()
    print(f"coupling: exit {status}")
    for line in (captured.out + captured.err).splitlines():
        print(f"  {line}")
    return status, captured.out.splitlines(), captured.err


def refused(tmp_path, capsys, text, message):
    status, lines, err = check(tmp_path, capsys, text)
    assert (status, lines) == (2, [])
    assert err.startswith("coupling: cannot judge: ") and err.count("\n") == 1
    assert message in err


# the limit, just past and just inside
@pytest.mark.parametrize("pair, label", [(("G1P", "G3P"), "G1-G3"), (("DP", "G2P"), "D-G2")])
@pytest.mark.parametrize("value, status", [(5.01, 1), (4.99, 0)])
def test_limit(tmp_path, capsys, pair, label, value, status):
    found, lines, _ = check(tmp_path, capsys, netlist({pair: value}))
    assert found == status
    row = next(line for line in lines if line.startswith(f"{label} "))
    assert row.split()[1:] == [f"{value:.2f}", "0.00", "5"]
    if status:
        assert lines[-1].startswith(f"coupling: FAIL {label} {value:.2f} fF on P")
    else:
        assert lines[-1].startswith("coupling: pass")


# the larger side is named, in either order
@pytest.mark.parametrize("larger", ["P", "N"])
@pytest.mark.parametrize("role, label", [(("G1", "G3"), "G1-G3"), (("D", "G2"), "D-G2")])
@pytest.mark.parametrize("high, low, status", [(5.4, 5.2, 1), (3.4, 3.2, 0)])
def test_names_the_larger_side(tmp_path, capsys, larger, role, label, high, low, status):
    smaller = "N" if larger == "P" else "P"
    values = {
        tuple(f"{name}{larger}" for name in role): high,
        tuple(f"{name}{smaller}" for name in role): low,
    }
    found, lines, _ = check(tmp_path, capsys, netlist(values))
    assert found == status
    assert f"{label} {high:.2f} fF on {larger} ({smaller} {low:.2f} fF)" in lines[-1]


def test_both_pairs_past_the_limit(tmp_path, capsys):
    status, lines, _ = check(tmp_path, capsys, netlist({("g1n", "g3n"): 6.0, ("DP", "g2p"): 7.0}))
    assert status == 1
    assert lines[-1] == (
        "coupling: FAIL G1-G3 6.00 fF on N (P 0.00 fF); D-G2 7.00 fF on P (N 0.00 fF), limit 5 fF a side"
    )


# rc pieces, letter case and the table's threshold
def test_pieces_of_a_net_are_summed(tmp_path, capsys):
    extra = "\n".join([
        "Cp0 G1P__3 g3p__label1xt0 2e-15",
        "Cp1 g1p G3P__12 2e-15",
        "Cp2 G1P__3 g1p 9e-15",
        "Rw0 G1P G1P__3 0.4",
    ])
    status, lines, _ = check(tmp_path, capsys, netlist(extra=extra))
    assert status == 0
    assert "G1-G3 4.00 fF on P (N 0.00 fF)" in lines[-1]


def test_table_holds_pairs_above_one_ff(tmp_path, capsys):
    status, lines, _ = check(tmp_path, capsys, netlist({("G1P", "G2P"): 1.01, ("G2N", "G3N"): 0.99}))
    assert status == 0
    shown = [line.split()[0] for line in lines[1:-1]]
    assert "G1-G2" in shown and "G2-G3" not in shown
    assert {"G1-VSS", "G2-VSS", "G3-VSS", "D-VSS"} <= set(shown)


# a check that cannot run fails
def test_missing_file(tmp_path, capsys):
    status = coupling.main([str(tmp_path / "absent.spice")])
    err = capsys.readouterr().err
    assert status == 2 and "absent.spice missing" in err


@pytest.mark.parametrize("name", ["G3P", "DN"])
def test_missing_net(tmp_path, capsys, name):
    refused(tmp_path, capsys, netlist(leave_out=(name,)), f"no capacitor on {name}")


@pytest.mark.parametrize("value", ["1.2.3f", "abc", "nan", "1e999", "-2f", "inf"])
def test_garbled_value(tmp_path, capsys, value):
    refused(tmp_path, capsys, netlist(extra=f"Cx0 G1P G3P {value}"), f"capacitor value {value!r} is not a capacitance")


def test_capacitor_without_value(tmp_path, capsys):
    refused(tmp_path, capsys, netlist(extra="Cx0 G1P G3P"), "capacitor Cx0 has no value")


def test_console_command(tmp_path):
    path = tmp_path / "driver.spice"
    path.write_text(netlist({("G1P", "G3P"): 6.0}))
    result = subprocess.run([sys.executable, "-m", "crumb.coupling", str(path)], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 1
    assert "FAIL G1-G3" in result.stdout
    result = subprocess.run([sys.executable, "-m", "crumb.coupling", str(tmp_path / "absent.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 2 and result.stderr.count("\n") == 1 and result.stdout == ""


# the check's figure against a hand calculation of two parallel Metal1 buses
EXTRACT_RULES = ("libs.tech", "magic", "ihp-sg13g2-extract.tech")
BUS_NM = (40_000, 310, 500)


def metal1_sidewall():
    """Metal1 to Metal1 lateral capacitance (aF per um at unit spacing) and its spacing offset (um), typical."""
    text = kit.kit_root().joinpath(*EXTRACT_RULES).read_text()
    # The nominal capacitances stand under "variants ()", ahead of the high and low corner sections.
    start = text.index("\nvariants ()\n")
    typical = text[start:text.index("\nvariants ", start + 1)]
    found = re.findall(r"^\s*defaultsidewall\s+allm1\s+metal1\s+([0-9.]+)\s+([-0-9.]+)\s*$", typical, re.M)
    assert len(found) == 1, f"{len(found)} Metal1 sidewall rules in the kit's typical extraction"
    return float(found[0][0]), float(found[0][1])


def draw_buses(path):
    """G1P and G3P as two parallel Metal1 buses, and every other stack net as a pad out of their reach."""
    tech = kit.load()
    length, width, spacing = BUS_NM
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("buses")
    metal = layout.layer(*tech.layer("Metal1.drawing"))
    pin = layout.layer(*tech.layer("Metal1.pin"))
    text = layout.layer(*tech.layer("Metal1.text"))
    shapes = [("G1P", kdb.Box(0, 0, length, width)), ("G3P", kdb.Box(0, width + spacing, length, 2 * width + spacing))]
    # Keep the pads 20 um apart, past Magic's 8 um side halo.
    for index, name in enumerate(("G2P", "DP", "VSS", "G1N", "G2N", "G3N", "DN")):
        y = 20_000 * (index + 1)
        shapes.append((name, kdb.Box(0, y, 1000, y + 1000)))
    for name, box in shapes:
        cell.shapes(metal).insert(box)
        cell.shapes(pin).insert(box)
        cell.shapes(text).insert(kdb.Text(name, kdb.Trans(box.center())))
    layout.write(str(path))
    path.with_suffix(".spice").write_text(
        ".subckt buses " + " ".join(name for name, _ in shapes) + "\n.ends\n"
    )


def test_two_buses_against_a_hand_calculation(tmp_path, capsys):
    assert shutil.which("signoff"), "signoff not found on PATH; the hand check cannot run"
    (tmp_path / "build" / "gds").mkdir(parents=True)
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "prims.limits.toml", tmp_path / "signoff")
    (tmp_path / "signoff" / "hand.toml").write_text(
        'include = "signoff/prims.limits.toml"\n[library]\ncells = ["buses"]\n'
        'layout = "build/gds/{cell}.gds"\nschematic = "build/gds/{cell}.spice"\n'
    )
    draw_buses(tmp_path / "build" / "gds" / "buses.gds")
    print("extracting two parallel Metal1 buses")
    result = subprocess.run(["signoff", "extract", "signoff/hand.toml", "buses"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    # The lateral term alone couples two buses on one layer, because Magic takes the fringe to the substrate.
    sidewall, offset = metal1_sidewall()
    length, width, spacing = (value / 1000 for value in BUS_NM)
    hand_ff = sidewall * length / (spacing + offset) / 1000
    status, lines, _ = check(tmp_path, capsys, (tmp_path / "build" / "extracted" / "buses.spice").read_text())
    extracted_ff = coupling.limited(coupling.sides(coupling.read(tmp_path / "driver.spice")), ("G1", "G3"))[1]
    print(f"{length:g} um buses {width:g} um wide, {spacing:g} um apart: {sidewall:g} aF/um x {length:g} um / "
          f"({spacing:g} {offset:+g}) um = {hand_ff:.3f} fF by hand, {extracted_ff:.3f} fF extracted")
    assert status == 0
    assert extracted_ff == pytest.approx(hand_ff, rel=0.2)
