"""Stack generator tests"""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from crumb import cli, tech as kit
from crumb.layout import inspect
from crumb.layout.common import to_nm

TECH = kit.load()
NET = re.compile(r"^n(\d+)_(\d+)$")


def draw(tmp_path, n, w, fingers, style, extra=(), name="cell"):
    out = tmp_path / f"{name}.gds"
    argv = ["prim", "stack", "--n", str(n), "--w", str(w), "--fingers", str(fingers), f"--{style}", "-o", str(out)]
    return cli.main(argv + list(extra)), out


def internal_nets(spice_path):
    nets = {}
    for line in Path(spice_path).read_text().splitlines():
        if not line.startswith("XM"):
            continue
        for token in line.split()[1:5]:
            match = NET.match(token)
            if match:
                nets.setdefault(int(match.group(1)), set()).add(token)
    return {position: len(names) for position, names in nets.items()}


# islands against netlist nets (R4)
@pytest.mark.parametrize("style", ["merged", "contacted"])
@pytest.mark.parametrize("fingers", [1, 2, 8])
@pytest.mark.parametrize("n", [1, 2, 3, 4])
def test_islands_match_netlist(tmp_path, n, fingers, style):
    status, out = draw(tmp_path, n, 4, fingers, style)
    assert status == 0
    islands = inspect.islands_per_position(out, TECH)
    nets = internal_nets(out.with_suffix(".spice"))
    print(f"n={n} fingers={fingers} {style}: islands {islands}, nets {nets}")
    assert islands == nets
    assert sorted(islands) == list(range(1, n))
    assert all(count == fingers for count in islands.values())
    assert inspect.uncontacted_terminals(out, TECH) == []


def test_netlist_repeats_instances(tmp_path):
    status, out = draw(tmp_path, 3, 4, 8, "merged")
    assert status == 0
    lines = [line for line in out.with_suffix(".spice").read_text().splitlines() if line.startswith("XM")]
    assert len(lines) == 24
    assert not any(re.search(r"\bm\s*=", line) for line in lines)
    assert all("w=4u" in line and "ng=1" in line for line in lines)


# finger widths near the kit's contact limit (R6)
@pytest.mark.parametrize("fingers", [1, 8])
@pytest.mark.parametrize(
    "width, accepted",
    [(0.15, True), (0.155, False), (0.16, True), (0.205, False), (0.295, False), (0.30, True)],
)
def test_narrow_widths(tmp_path, capsys, width, accepted, fingers):
    status, out = draw(tmp_path, 2, width, fingers, "contacted")
    print(f"w={width} fingers={fingers}: exit {status}")
    if accepted:
        assert status == 0
        terminals = [i for i in inspect.islands(out, TECH) if i.internal_position is None]
        assert terminals and all(island.contacts > 0 for island in terminals)
    else:
        assert status == 2
        assert "--w" in capsys.readouterr().err
        assert list(tmp_path.iterdir()) == []


# every vertex on the kit's grid, odd gate lengths included
def off_grid(path, grid):
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.top_cells()[0]
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                points = [shape.text.transformed(iterator.trans()).trans.disp]
            else:
                points = list(shape.polygon.transformed(iterator.trans()).each_point_hull())
            found += [(info.layer, info.datatype, p.x, p.y) for p in points if p.x % grid or p.y % grid]
            iterator.next()
    return found


@pytest.mark.parametrize("style", ["merged", "contacted"])
@pytest.mark.parametrize("width", [0.15, 4])
@pytest.mark.parametrize("length", [0.13, 0.135, 0.145, 0.155, 0.185, 0.295])
@pytest.mark.parametrize("n", [1, 2, 3, 4])
def test_shapes_on_grid(tmp_path, n, length, width, style):
    status, out = draw(tmp_path, n, width, 3, style, extra=["--l", str(length)])
    assert status == 0
    grid = to_nm(TECH.rule("grid"))
    bad = off_grid(out, grid)
    print(f"n={n} l={length} w={width} {style}: {len(bad)} vertices off the {grid} nm grid {bad[:3]}")
    assert bad == []


# no gate poly under the drain's metal or under another gate's bus
def net_metal(nets, name):
    shapes = nets[name]
    return shapes["Metal1.drawing"] + shapes["Via1.drawing"] + shapes["Metal2.drawing"]


@pytest.mark.parametrize("style", ["merged", "contacted"])
@pytest.mark.parametrize("fingers", [1, 2, 8])
@pytest.mark.parametrize("n", [1, 2, 3, 4])
def test_gate_poly_clear_of_drain_and_other_buses(tmp_path, n, fingers, style):
    status, out = draw(tmp_path, n, 4, fingers, style)
    assert status == 0
    layout, cell = inspect.read_layout(out)
    nets = inspect.net_shapes(layout, cell, TECH)
    gates = inspect.gate_positions(layout, cell, TECH)
    positions = [position for _, position in gates]
    print(f"n={n} fingers={fingers} {style}: nets {sorted(nets)}, {len(gates)} poly pieces")
    assert None not in positions
    assert sorted(set(positions)) == list(range(1, n + 1))
    assert not net_metal(nets, "D").is_empty()

    poly = {position: kdb.Region() for position in range(1, n + 1)}
    for piece, position in gates:
        poly[position] += piece
    for position, region in poly.items():
        under_drain = (region & net_metal(nets, "D")).area()
        print(f"  G{position} poly under D: {under_drain} nm2")
        assert under_drain == 0
        for other in range(1, n + 1):
            if other != position:
                under_bus = (region & net_metal(nets, f"G{other}")).area()
                print(f"  G{position} poly under G{other}: {under_bus} nm2")
                assert under_bus == 0


def test_gate_positions_follow_metal2(tmp_path):
    status, out = draw(tmp_path, 4, 4, 2, "merged")
    assert status == 0
    layout, cell = inspect.read_layout(out)
    print(f"mapped {sorted({p for _, p in inspect.gate_positions(layout, cell, TECH)})}")

    # cut every Metal2 jump and drain strap
    layout.clear_layer(layout.find_layer(*TECH.layer("Via1.drawing")))
    positions = [position for _, position in inspect.gate_positions(layout, cell, TECH)]
    print(f"without Via1: {positions}")
    assert positions.count(None) == 4
    assert {1, 4} <= set(positions)


# refusals, each just past its limit
@pytest.mark.parametrize(
    "argv, param",
    [
        (["--n", "0", "--w", "4", "--fingers", "8", "--merged"], "--n"),
        (["--n", "5", "--w", "4", "--fingers", "8", "--merged"], "--n"),
        (["--n", "3", "--w", "4", "--fingers", "0", "--merged"], "--fingers"),
        (["--n", "3", "--w", "0.145", "--fingers", "8", "--merged"], "--w"),
        (["--n", "3", "--w", "4.001", "--fingers", "8", "--merged"], "--w"),
        (["--n", "3", "--w", "4", "--fingers", "8", "--l", "0.125", "--merged"], "--l"),
        (["--n", "3", "--w", "4", "--fingers", "8", "--l", "0.132", "--merged"], "--l"),
        (["--n", "3", "--w", "4", "--fingers", "8", "--merged", "--contacted"], "--contacted"),
        (["--n", "3", "--w", "4", "--fingers", "8"], "--merged"),
        (["--n", "3", "--w", "abc", "--fingers", "8", "--merged"], "--w"),
        (["--n", "3", "--w", "4", "--fingers", "8", "--merged", "--n"], "--n"),
        (["--w", "4", "--fingers", "8", "--merged"], "--n"),
    ],
)
def test_refusals(tmp_path, capsys, argv, param):
    out = tmp_path / "cell.gds"
    out.write_text("kept")
    status = cli.main(["prim", "stack", *argv, "-o", str(out)])
    err = capsys.readouterr().err
    print(f"{' '.join(argv)}: exit {status}: {err.strip()}")
    assert status == 2
    assert len(err.strip().splitlines()) == 1
    assert param in err
    assert out.read_text() == "kept"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["cell.gds"]


def test_missing_output_folder(tmp_path):
    status, out = draw(tmp_path / "absent", 3, 4, 8, "merged")
    print(f"-o {out}: exit {status}")
    assert status == 0
    assert out.is_file() and out.with_suffix(".spice").is_file()


def test_accepts_limits(tmp_path):
    for n in (1, 4):
        status, _ = draw(tmp_path, n, 0.15, 1, "merged", extra=["--l", "0.13"], name=f"edge{n}")
        assert status == 0


def test_console_command_exit_status(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "crumb.cli", "prim", "stack", "--n", "9", "--w", "4", "--fingers", "1", "--merged",
         "-o", str(tmp_path / "x.gds")],
        capture_output=True, text=True,
    )
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1


def test_drawn_cell_without_contact_is_refused(tmp_path, monkeypatch, capsys):
    real_draw = cli.draw_stack

    def draw_without_source_contacts(params, tech, cell_name):
        layout, cell, columns = real_draw(params, tech, cell_name)
        first = columns[0]
        contacts = layout.layer(*tech.layer("Cont.drawing"))
        doomed = [s for s in cell.shapes(contacts).each() if first["x0"] <= s.box.left < first["x1"]]
        for shape in doomed:
            cell.shapes(contacts).erase(shape)
        return layout, cell, columns

    monkeypatch.setattr(cli, "draw_stack", draw_without_source_contacts)
    status, out = draw(tmp_path, 3, 4, 2, "merged")
    assert status == 2
    assert "without a contact" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


# internal gaps read from the kit
def island_widths(path):
    return {island.box.width() for island in inspect.islands(path, TECH) if island.internal_position}


def test_merged_gap_is_gate_spacing(tmp_path):
    _, out = draw(tmp_path, 3, 4, 2, "merged")
    assert island_widths(out) == {to_nm(TECH.rule("Gat_b"))}


def test_contacted_gap_is_contact_and_two_spacings(tmp_path):
    _, out = draw(tmp_path, 3, 4, 2, "contacted")
    assert island_widths(out) == {to_nm(TECH.rule("Cnt_a") + 2 * TECH.rule("Cnt_f"))}


def test_narrow_contacted_gap_clears_widened_diffusion(tmp_path):
    _, out = draw(tmp_path, 3, 0.15, 2, "contacted")
    spacing = TECH.rule("Cnt_c") + TECH.rule("Gat_d")
    assert island_widths(out) == {to_nm(TECH.rule("Cnt_a") + 2 * spacing)}


# kit and input failures
def test_unknown_kit_fails(monkeypatch):
    with pytest.raises(kit.KitError, match="nokit"):
        kit.load("nokit")


def test_missing_kit_root_refuses(tmp_path, monkeypatch, capsys):
    kit.load.cache_clear()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    try:
        status, _ = draw(tmp_path, 3, 4, 8, "merged")
    finally:
        kit.load.cache_clear()
    assert status == 2
    assert "not found" in capsys.readouterr().err


def test_inspect_fails_on_missing_and_garbled_files(tmp_path):
    with pytest.raises(inspect.LayoutError):
        inspect.islands(tmp_path / "absent.gds", TECH)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02not a stream")
    with pytest.raises(inspect.LayoutError):
        inspect.islands(garbled, TECH)


def test_inspect_fails_without_transistor(tmp_path):
    layout = kdb.Layout()
    cell = layout.create_cell("empty")
    cell.shapes(layout.layer(8, 0)).insert(kdb.Box(0, 0, 1000, 1000))
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(inspect.LayoutError, match="no transistor"):
        inspect.islands(path, TECH)


def test_rules_and_layers_come_from_the_kit():
    assert TECH.rule("nmos_minW") == pytest.approx(0.15)
    assert TECH.layer("Activ.drawing") == (1, 0)
    assert TECH.layer("Metal1.text") == (8, 25)
    with pytest.raises(kit.KitError):
        TECH.rule("no_such_rule")


def test_no_tap_leaves_out_the_tap(tmp_path):
    status, out = draw(tmp_path, 3, 4, 2, "merged", extra=["--no-tap"])
    assert status == 0
    layout = kdb.Layout()
    layout.read(str(out))
    cell = layout.top_cells()[0]
    assert inspect.region(layout, cell, TECH, "pSD.drawing").is_empty()
    labels = [text for text, _, _ in inspect.texts(layout, cell, TECH, "Metal1.text")]
    assert "B" not in labels and "S" in labels
    assert "S B sg13_lv_nmos" in out.with_suffix(".spice").read_text()
