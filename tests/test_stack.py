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
from crumb.layout.stack import (
    CONTACTED, MERGED, Heads, ParamError, Rules, StackParams, check_params, draw_stack, netlist,
)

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


# source and drain straps
def strap_params(n=3, strap=0.6, style=MERGED, l=0.13, fingers=3):
    return StackParams(n=n, w=4, fingers=fingers, style=style, l=l, tap=True, strap=strap)


def test_strap_limits_from_the_kit():
    least = TECH.rule("V1_a") + 2 * TECH.rule("V1_c1")
    pitch = TECH.rule("Cnt_a") + 2 * TECH.rule("Cnt_f") + 3 * 0.13 + 2 * TECH.rule("Gat_b")
    most = pitch - TECH.rule("M1_e")
    print(f"strap of a 3-stack: least V1.a + 2 V1.c1 = {least:g} um, most column pitch {pitch:g} - M1.e = {most:g} um")
    assert least == pytest.approx(0.29)
    assert most == pytest.approx(0.91)


@pytest.mark.parametrize(
    "changes, accepted",
    [
        (dict(strap=0.28), False),
        (dict(strap=0.29), True),
        (dict(strap=0.91), True),
        (dict(strap=0.92), False),
        (dict(strap=0.295), False),
        (dict(strap=0.6), True),
        (dict(strap=0.605), False),
        (dict(strap=float("nan")), False),
        (dict(strap=float("inf")), False),
        (dict(strap=0.6, style=CONTACTED), False),
        (dict(n=1, strap=0.29), True),
        (dict(n=1, strap=0.30), False),
        (dict(l=0.5, strap=2.02), True),
        (dict(l=0.5, strap=2.03), False),
    ],
)
def test_check_strap(changes, accepted):
    params = strap_params(**changes)
    if accepted:
        check_params(params, TECH)
        print(f"{changes}: accepted")
        return
    with pytest.raises(ParamError) as refused:
        check_params(params, TECH)
    print(f"{changes}: {refused.value}")
    assert refused.value.param == "--strap"


def layer_boxes(cell, layout, name):
    index = layout.find_layer(*TECH.layer(name))
    return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index)).merged()


def column_centres(columns, net):
    half = to_nm(TECH.rule("Cnt_a")) // 2
    return [column["contact_x"] + half for column in columns if column["kind"] == "sd" and column["net"] == net]


def crossing(region, y):
    """Pieces of a region cut along a thin band at height y, left to right."""
    band = kdb.Region(kdb.Box(-100_000, y - 5, 100_000, y + 5))
    return sorted((piece.bbox() for piece in (region & band).merged().each()), key=lambda box: box.left)


@pytest.mark.parametrize("n, strap", [(1, 0.29), (2, 0.6), (3, 0.6), (3, 0.29), (3, 0.91), (4, 0.6)])
def test_strapped_columns(n, strap):
    params = strap_params(n=n, strap=strap)
    check_params(params, TECH)
    layout, cell, columns = draw_stack(params, TECH, "strapped")
    w_nm = to_nm(params.w)
    width = to_nm(strap)
    metal1 = crossing(layer_boxes(cell, layout, "Metal1.drawing"), w_nm // 2)
    metal2 = crossing(layer_boxes(cell, layout, "Metal2.drawing"), w_nm // 2)
    sources, drains = column_centres(columns, "S"), column_centres(columns, "D")
    print(f"n={n} strap {width} nm: Metal1 across the row {[(b.left, b.width()) for b in metal1]}")
    print(f"  Metal2 across the row {[(b.left, b.width()) for b in metal2]}")
    print(f"  source centres {sources}, drain centres {drains}")

    # every source and drain column's Metal1 is exactly strap wide
    assert [box.center().x for box in metal1] == sorted(sources + drains)
    assert {box.width() for box in metal1} == {width}
    gaps = [right.left - left.right for left, right in zip(metal1, metal1[1:])]
    assert min(gaps) >= to_nm(TECH.rule("M1_e"))

    # check Metal2 and Via1 on every source column, and drain straps as wide
    lifted = sorted(sources + drains) if n > 1 else sources
    assert [box.center().x for box in metal2] == lifted
    assert {box.width() for box in metal2} == {width}
    vias = layer_boxes(cell, layout, "Via1.drawing")
    both = layer_boxes(cell, layout, "Metal1.drawing") & layer_boxes(cell, layout, "Metal2.drawing")
    for x in sources:
        column_vias = vias & kdb.Region(kdb.Box(x - width // 2, 0, x + width // 2, w_nm))
        print(f"  source at {x}: {column_vias.count()} Via1 over the row")
        assert column_vias.count() >= 1
        assert (column_vias - both).is_empty()


def test_strap_keeps_devices_and_netlist(tmp_path):
    found = {}
    for strap in (None, 0.6):
        params = strap_params(strap=strap, fingers=4)
        layout, cell, _ = draw_stack(params, TECH, "cell")
        out = tmp_path / f"strap_{strap}.gds"
        layout.write(str(out))
        nets = sorted(inspect.net_shapes(layout, cell, TECH))
        found[strap] = (
            inspect.islands_per_position(out, TECH),
            sorted(position for _, position in inspect.gate_positions(layout, cell, TECH)),
            nets,
            netlist(params, "cell"),
        )
        print(f"strap {strap}: islands {found[strap][0]}, nets {nets}")
        assert inspect.uncontacted_terminals(out, TECH) == []
    assert found[None] == found[0.6]
    assert found[0.6][2] == ["B", "D", "G1", "G2", "G3", "S"]


# poly heads of a long gate
def test_long_gate_head_height(tmp_path):
    params = StackParams(n=1, w=10, fingers=1, style=MERGED, l=10, tap=True)
    check_params(params, TECH)
    layout, cell, _ = draw_stack(params, TECH, "long")
    out = tmp_path / "long.gds"
    layout.write(str(out))
    box = cell.bbox()
    print(f"n=1 w=10 l=10: {box.width()} x {box.height()} nm")
    assert box.height() <= 13_000
    assert inspect.uncontacted_terminals(out, TECH) == []
    assert {position for _, position in inspect.gate_positions(layout, cell, TECH)} == {1}
    assert netlist(params, "long").splitlines()[3:] == [
        "XM1_0 D G1 S B sg13_lv_nmos w=10u l=10u ng=1",
        ".ends",
    ]


def test_short_gate_head_is_square():
    rules = Rules.from_tech(TECH, 0.13, False)
    heads = Heads.from_rules(rules)
    print(f"l=0.13: {heads}")
    assert heads.poly_height == heads.poly


# source metal between the gate buses
def shield_params(n=3, style=MERGED, strap=None, fingers=8, shield=True, l=0.13):
    return StackParams(n=n, w=4, fingers=fingers, style=style, l=l, tap=True, strap=strap, shield=shield)


SHIELD_CASES = [(2, MERGED, None), (3, MERGED, None), (3, MERGED, 0.8), (3, CONTACTED, None), (4, MERGED, 0.6),
                (4, CONTACTED, None)]
# Two buses with source metal between them lie two spacings and a line apart (0.75 um), so metal that faces
# across less than that has nothing between.
FACING_NM = 700
LONGEST_RUN_NM = 2000


def facing_runs(layout, cell, first, second):
    """Lengths of the Metal1 edges of two nets that face each other closer than FACING_NM, longest first."""
    nets = inspect.net_shapes(layout, cell, TECH)
    pairs = nets[first]["Metal1.drawing"].separation_check(
        nets[second]["Metal1.drawing"], FACING_NM, False, kdb.Metrics.Projection
    )
    return sorted((min(pair.first.length(), pair.second.length()) for pair in pairs.each()), reverse=True)


def test_shield_needs_a_second_device():
    with pytest.raises(ParamError) as refused:
        check_params(shield_params(n=1), TECH)
    print(refused.value)
    assert refused.value.param == "--shield"


@pytest.mark.parametrize("n, style, strap", SHIELD_CASES)
def test_shield_keeps_devices_and_netlist(tmp_path, n, style, strap):
    found = {}
    for shield in (False, True):
        params = shield_params(n=n, style=style, strap=strap, shield=shield)
        check_params(params, TECH)
        layout, cell, _ = draw_stack(params, TECH, "cell")
        out = tmp_path / f"shield_{shield}.gds"
        layout.write(str(out))
        found[shield] = (
            inspect.islands_per_position(out, TECH),
            sorted(position for _, position in inspect.gate_positions(layout, cell, TECH)),
            sorted(inspect.net_shapes(layout, cell, TECH)),
            netlist(params, "cell"),
        )
        print(f"n={n} {style} strap {strap} shield {shield}: islands {found[shield][0]}, nets {found[shield][2]}")
        assert inspect.uncontacted_terminals(out, TECH) == []
        assert off_grid(out, to_nm(TECH.rule("grid"))) == []
    assert found[False] == found[True]


@pytest.mark.parametrize("n, style, strap", SHIELD_CASES)
def test_shielded_gate_buses_face_no_other_bus(n, style, strap):
    layout, cell, _ = draw_stack(shield_params(n=n, style=style, strap=strap), TECH, "cell")
    gates = [f"G{position}" for position in range(1, n + 1)]
    pairs = [(first, second) for index, first in enumerate(gates) for second in gates[index + 1:] + ["D"]]
    for first, second in pairs:
        runs = facing_runs(layout, cell, first, second)
        print(f"n={n} {style} strap {strap}: {first} and {second} face over {runs[:3]} nm within {FACING_NM} nm")
        assert not runs or runs[0] <= LONGEST_RUN_NM


def test_unshielded_gate_buses_run_side_by_side():
    layout, cell, _ = draw_stack(shield_params(shield=False), TECH, "cell")
    for first, second in (("G1", "G3"), ("G2", "D")):
        runs = facing_runs(layout, cell, first, second)
        print(f"unshielded: {first} and {second} face over {runs[:3]} nm within {FACING_NM} nm")
        assert runs[0] > 3 * LONGEST_RUN_NM


def poly_under_others(params):
    """Area of each position's poly off the row under the drain's metal or another position's, in nm2."""
    layout, cell, _ = draw_stack(params, TECH, "cell")
    nets = inspect.net_shapes(layout, cell, TECH)

    # A strap covers the gates beside its column over the row and their end caps, so only the poly beyond is held.
    endcap = to_nm(TECH.rule("Gat_c"))
    row = kdb.Region(kdb.Box(-100_000, -endcap, 100_000, to_nm(params.w) + endcap))
    poly = {position: kdb.Region() for position in range(1, params.n + 1)}
    for piece, position in inspect.gate_positions(layout, cell, TECH):
        poly[position] += piece - row
    found = {}
    for position, region in poly.items():
        for other in ["D", *(f"G{index}" for index in range(1, params.n + 1) if index != position)]:
            found[(position, other)] = (region & net_metal(nets, other)).area()
    return found


@pytest.mark.parametrize("n, style, strap", SHIELD_CASES)
def test_shielded_poly_clear_of_drain_and_other_buses(n, style, strap):
    shielded = poly_under_others(shield_params(n=n, style=style, strap=strap))
    plain = poly_under_others(shield_params(n=n, style=style, strap=strap, shield=False))
    print(f"n={n} {style} strap {strap}: poly under other metal {({k: v for k, v in shielded.items() if v})}")
    assert shielded == plain
    if strap is None:
        assert not any(shielded.values())


def test_shield_from_the_command_line(tmp_path, capsys):
    status, out = draw(tmp_path, 3, 4, 8, "merged", extra=["--shield", "--strap", "0.8"])
    assert status == 0
    layout, cell = inspect.read_layout(out)
    assert facing_runs(layout, cell, "G1", "G3")[0] <= LONGEST_RUN_NM
    status, _ = draw(tmp_path, 1, 4, 8, "merged", extra=["--shield"], name="single")
    err = capsys.readouterr().err
    print(err)
    assert status == 2 and "--shield" in err
