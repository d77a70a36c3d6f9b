"""Guard ring generator and continuity check tests"""

import klayout.db as kdb
import pytest

from crumb import cli, tech as kit
from crumb.layout import ring
from crumb.layout.common import to_nm

TECH = kit.load()
GRID = to_nm(TECH.rule("grid"))
RING_LAYERS = ("Activ.drawing", "pSD.drawing", "NWell.drawing", "Cont.drawing", "Metal1.drawing")


def draw_core(tmp_path, n=3, w=4, fingers=8, style="merged", tap=False, name="core"):
    out = tmp_path / f"{name}.gds"
    argv = ["prim", "stack", "--n", str(n), "--w", str(w), "--fingers", str(fingers), f"--{style}", "-o", str(out)]
    if not tap:
        argv.append("--no-tap")
    assert cli.main(argv) == 0
    return out


def draw_ring(tmp_path, around, kind="ptap", extra=(), name="ring"):
    out = tmp_path / f"{name}.gds"
    status = cli.main(["prim", "ring", "--around", str(around), "--kind", kind, *extra, "-o", str(out)])
    return status, out


def check_ring(path, capsys):
    """Run the check and return its exit status, stdout and stderr; earlier progress lines are printed again."""
    earlier = capsys.readouterr().out
    status = cli.main(["check", "ring", str(path)])
    captured = capsys.readouterr()
    print(earlier, end="")
    print(f"check ring {path.name}: exit {status}")
    for line in (captured.out + captured.err).splitlines():
        print(f"  {line}")
    return status, captured.out, captured.err


def layer_region(path, name):
    layout = kdb.Layout()
    layout.read(str(path))
    index = layout.find_layer(*TECH.layer(name))
    region = kdb.Region()
    if index is not None:
        # Copy the shapes: a region built on the iterator empties when the layout is freed.
        region.insert(layout.top_cell().begin_shapes_rec(index))
    return region


def loop_boxes(path, name="Activ.drawing"):
    """Outer box and hole box of each polygon of the layer with one hole, smallest first."""
    looped = [p for p in layer_region(path, name).merged().each() if p.holes() == 1]
    boxes = [(polygon.bbox(), kdb.Polygon(list(polygon.each_point_hole(0))).bbox()) for polygon in looped]
    return sorted(boxes, key=lambda pair: pair[0].area())


def ring_boxes(path, name="Activ.drawing"):
    """Outer box and hole box of the layer's one polygon with a hole."""
    boxes = loop_boxes(path, name)
    assert len(boxes) == 1
    return boxes[0]


def edit(path, cuts=(), adds=()):
    """Cut boxes out of layers and add boxes to layers of a flat cell, keeping its texts."""
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    for name, box in cuts:
        shapes = cell.shapes(layout.layer(*TECH.layer(name)))
        kept = kdb.Region(shapes) - kdb.Region(box)
        texts = [shape.text for shape in shapes.each() if shape.is_text()]
        shapes.clear()
        shapes.insert(kept)
        for text in texts:
            shapes.insert(text)
    for name, box in adds:
        cell.shapes(layout.layer(*TECH.layer(name))).insert(box)
    layout.write(str(path))


@pytest.fixture(scope="module")
def ringed(tmp_path_factory):
    """A ptap ring round the three-device merged stack of 8 fingers."""
    folder = tmp_path_factory.mktemp("ringed")
    core = draw_core(folder)
    status, out = draw_ring(folder, core)
    assert status == 0
    return core, out


def copy_of(ringed, tmp_path, name="edited"):
    target = tmp_path / f"{name}.gds"
    target.write_bytes(ringed[1].read_bytes())
    return target


def left_gap(path, y_centre, height=500):
    """A box across the ring's left side at the given height."""
    outer, hole = ring_boxes(path)
    return kdb.Box(outer.left - 100, y_centre - height // 2, hole.left, y_centre + height // 2)


# continuity check on clean rings
def test_clean_ring_passes(ringed, capsys):
    status, stdout, _ = check_ring(ringed[1], capsys)
    assert status == 0
    assert "ring: ptap diffusion closed round 24 gates" in stdout
    assert "ring: Metal1 closed round 24 gates" in stdout
    assert "contacts tie Metal1 to the ptap diffusion" in stdout
    assert "ring open" not in stdout


@pytest.fixture(scope="module")
def double(tmp_path_factory):
    """An ntap ring round a ptap ring round the three-device merged stack of 8 fingers."""
    folder = tmp_path_factory.mktemp("double")
    core = draw_core(folder)
    status, inner = draw_ring(folder, core, name="inner")
    assert status == 0
    status, out = draw_ring(folder, inner, kind="ntap", name="double")
    assert status == 0
    return inner, out


def test_double_ring_passes(double, capsys):
    status, stdout, _ = check_ring(double[1], capsys)
    assert status == 0
    for kind in ("ptap", "ntap"):
        assert f"ring: {kind} diffusion closed round 24 gates" in stdout
        assert f"contacts tie Metal1 to the {kind} diffusion" in stdout
    assert stdout.count("ring: Metal1 closed round 24 gates") == 2
    assert "ring open" not in stdout


@pytest.mark.parametrize("cut", ["inner ptap", "outer ntap"])
def test_double_ring_with_one_ring_cut_fails(double, tmp_path, capsys, cut):
    path = tmp_path / "double.gds"
    path.write_bytes(double[1].read_bytes())
    (inner_outer, inner_hole), (outer_outer, outer_hole) = loop_boxes(path)
    assert inner_outer == ring_boxes(double[0])[0]
    if cut == "inner ptap":
        # stay clear of the ntap ring outside
        y = inner_hole.center().y
        gap = kdb.Box(inner_outer.left - 100, y - 300, inner_hole.left, y + 300)
        layers = ("Activ.drawing", "pSD.drawing", "Cont.drawing", "Metal1.drawing")
    else:
        # The NWell reaches NW.e into the hole, so the cut runs past the hole's edge.
        y = outer_hole.center().y
        gap = kdb.Box(outer_outer.left - 300, y - 300, outer_hole.left + 300, y + 300)
        layers = ("Activ.drawing", "NWell.drawing", "Cont.drawing", "Metal1.drawing")
    print(f"cut {gap.width()} x {gap.height()} nm out of the {cut} ring")
    edit(path, cuts=[(name, gap) for name in layers])
    kind = cut.split()[1]
    other = "ntap" if kind == "ptap" else "ptap"
    status, stdout, _ = check_ring(path, capsys)
    assert status == 1
    assert f"ring open: {kind} diffusion" in stdout
    assert f"ring: {other} diffusion closed round 24 gates" in stdout


def test_ring_cut_at_every_corner_fails(double, tmp_path, capsys):
    path = tmp_path / "double.gds"
    path.write_bytes(double[1].read_bytes())
    _, (outer, hole) = loop_boxes(path)
    corners = [
        kdb.Box(outer.left - 300, outer.bottom - 300, hole.left + 300, hole.bottom + 300),
        kdb.Box(hole.right - 300, outer.bottom - 300, outer.right + 300, hole.bottom + 300),
        kdb.Box(outer.left - 300, hole.top - 300, hole.left + 300, outer.top + 300),
        kdb.Box(hole.right - 300, hole.top - 300, outer.right + 300, outer.top + 300),
    ]
    layers = ("Activ.drawing", "NWell.drawing", "Cont.drawing", "Metal1.drawing")
    edit(path, cuts=[(name, corner) for name in layers for corner in corners])
    print("ntap ring cut into four bars, none spanning a gate")
    status, stdout, _ = check_ring(path, capsys)
    assert status == 1
    assert "ring: ptap diffusion closed round 24 gates" in stdout
    assert "ring open: ntap diffusion makes no closed loop (4 piece(s) found)" in stdout


def test_ntap_away_from_gates_is_reported(ringed, tmp_path, capsys):
    path = copy_of(ringed, tmp_path)
    outer, _ = ring_boxes(path)
    x = outer.right + 2000
    tap = kdb.Box(x, 0, x + 1000, 1000)
    edit(path, adds=[("Activ.drawing", tap), ("NWell.drawing", tap.enlarged(500, 500))])
    print("ntap square drawn 2 um right of the ptap ring")
    status, stdout, _ = check_ring(path, capsys)
    assert status == 0
    assert "ring: ptap diffusion closed round 24 gates" in stdout
    assert "ring: ntap diffusion spans no gate and ties none (1 piece(s) found)" in stdout


def test_ntap_ring_alone_round_nmos_fails(tmp_path, capsys):
    core = draw_core(tmp_path)
    status, out = draw_ring(tmp_path, core, kind="ntap")
    assert status == 0
    status, stdout, _ = check_ring(out, capsys)
    assert status == 1
    assert "ring: ntap diffusion closed round 24 gates" in stdout
    assert "ring open: no ptap diffusion round the 24 NMOS gates" in stdout


def test_ntap_ring_round_tapped_nmos_fails(tmp_path, capsys):
    core = draw_core(tmp_path, tap=True)
    status, out = draw_ring(tmp_path, core, kind="ntap")
    assert status == 0
    status, stdout, _ = check_ring(out, capsys)
    assert status == 1
    assert "ring: ntap diffusion closed round 24 gates" in stdout
    assert "ring open: ptap diffusion makes no closed loop" in stdout


def draw_pmos(tmp_path, name="pmos"):
    """One PMOS gate: P+ diffusion in an NWell with GatPoly across it."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    activ = kdb.Box(0, 0, 1000, 500)
    for layer, box in (
        ("Activ.drawing", activ),
        ("pSD.drawing", activ.enlarged(200, 200)),
        ("NWell.drawing", activ.enlarged(500, 500)),
        ("GatPoly.drawing", kdb.Box(435, -180, 565, 680)),
    ):
        cell.shapes(layout.layer(*TECH.layer(layer))).insert(box)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    device = "XM1 D G S W sg13_lv_pmos w=1u l=0.13u ng=1"
    path.with_suffix(".spice").write_text(f".subckt {name} D G S W\n{device}\n.ends\n")
    return path


@pytest.mark.parametrize("kind", ["ntap", "ptap"])
def test_pmos_needs_an_ntap_ring(tmp_path, capsys, kind):
    status, out = draw_ring(tmp_path, draw_pmos(tmp_path), kind=kind)
    assert status == 0
    status, stdout, _ = check_ring(out, capsys)
    if kind == "ntap":
        assert status == 0
        assert "ring: ntap diffusion closed round 1 gates" in stdout
    else:
        assert status == 1
        assert "ring: ptap diffusion closed round 1 gates" in stdout
        assert "ring open: no ntap diffusion round the 1 PMOS gates" in stdout


# two rings side by side
def side_by_side(tmp_path, first, second, name="pair", space=2000):
    """Flatten two cells into one, the second placed space nm right of the first."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    x = 0
    for index, path in enumerate((first, second)):
        source = kdb.Layout()
        source.read(str(path))
        child = layout.create_cell(f"{name}_{index}")
        child.copy_tree(source.top_cell())
        box = child.bbox()
        top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(x - box.left, 0)))
        x += box.width() + space
    top.flatten(True)
    out = tmp_path / f"{name}.gds"
    layout.write(str(out))
    return out


@pytest.fixture(scope="module")
def small_ring(tmp_path_factory):
    """A ptap ring round a two-device merged stack of 2 fingers."""
    folder = tmp_path_factory.mktemp("small")
    core = draw_core(folder, n=2, fingers=2, name="small_core")
    status, out = draw_ring(folder, core, name="small")
    assert status == 0
    return out


def break_ring(path, fault):
    """Open a ring's left side in diffusion, in metal, or take away every contact."""
    outer, hole = ring_boxes(path)
    gap = left_gap(path, hole.center().y)
    if fault == "cut":
        edit(path, cuts=[(name, gap) for name in RING_LAYERS])
    elif fault == "metal":
        edit(path, cuts=[("Metal1.drawing", gap), ("Cont.drawing", gap)])
    else:
        frame = kdb.Region(outer.enlarged(100, 100)) - kdb.Region(hole)
        edit(path, cuts=[("Cont.drawing", polygon) for polygon in frame.each()])


@pytest.mark.parametrize("order", ["big left", "big right"])
@pytest.mark.parametrize(
    "fault", [None, "cut big", "cut small", "metal big", "metal small", "contacts big", "contacts small"]
)
def test_two_rings_side_by_side(ringed, small_ring, tmp_path, capsys, order, fault):
    big = tmp_path / "big.gds"
    small = tmp_path / "small.gds"
    big.write_bytes(ringed[1].read_bytes())
    small.write_bytes(small_ring.read_bytes())
    if fault:
        what, which = fault.split()
        break_ring(big if which == "big" else small, what)
    pair = (big, small) if order == "big left" else (small, big)
    print(f"{pair[0].stem} ring left of {pair[1].stem} ring, fault: {fault}")
    path = side_by_side(tmp_path, *pair)
    status, stdout, _ = check_ring(path, capsys)

    gates = {"big": 24, "small": 4}
    if fault is None:
        assert status == 0
        for count in gates.values():
            assert f"ring: ptap diffusion closed round {count} gates" in stdout
            assert f"ring: Metal1 closed round {count} gates" in stdout
        assert "ring open" not in stdout
        return
    assert status == 1
    what, which = fault.split()
    intact = "small" if which == "big" else "big"
    assert f"ring: ptap diffusion closed round {gates[intact]} gates" in stdout
    if what == "cut":
        assert f"ring open: ptap diffusion at x" in stdout
        assert f"ring open: ptap diffusion loop holds {gates[intact]} of 28 gates" in stdout
    elif what == "metal":
        assert f"ring: ptap diffusion closed round {gates[which]} gates" in stdout
        assert "ring open: Metal1 makes no closed loop" in stdout
    else:
        assert "ring open: Cont: no contact ties Metal1 to the ptap diffusion" in stdout


@pytest.mark.parametrize("extra_nm, closed", [(-5, True), (0, True), (5, False)])
def test_contact_gap_at_latchup_reach(tmp_path, capsys, extra_nm, closed):
    core = draw_core(tmp_path, n=4, fingers=8, style="contacted")
    status, path = draw_ring(tmp_path, core)
    assert status == 0
    outer, hole = ring_boxes(path)
    reach = to_nm(TECH.rule("LU_d"))
    cont = to_nm(TECH.rule("Cnt_a"))
    gap = 2 * reach + extra_nm

    # leave two contacts on the lower side, gap apart, and the rest of the side well within reach
    row = layer_region(path, "Cont.drawing") & kdb.Region(kdb.Box(hole.left, outer.bottom, hole.right, hole.bottom))
    y = row.bbox().bottom
    left = hole.left + (hole.width() - gap - 2 * cont) // 2
    right = left + cont + gap
    assert left - hole.left < reach and hole.right - (right + cont) < reach
    edit(
        path,
        cuts=[("Cont.drawing", kdb.Box(hole.left, outer.bottom - 10, hole.right, hole.bottom))],
        adds=[("Cont.drawing", kdb.Box(x, y, x + cont, y + cont)) for x in (left, right)],
    )
    print(f"lower side: two contacts {gap} nm apart, LU.d {reach} nm")
    status, stdout, _ = check_ring(path, capsys)
    if closed:
        assert status == 0
        assert "ring open" not in stdout
    else:
        assert status == 1
        assert f"ring open: Cont: ptap diffusion lies over {reach / 1000:g} um from a contact" in stdout


@pytest.mark.parametrize(
    "n, w, fingers, style, width",
    [(1, 0.15, 1, "contacted", None), (2, 0.3, 2, "merged", None), (4, 4, 8, "contacted", "1.0")],
)
def test_rings_of_other_stacks_pass(tmp_path, capsys, n, w, fingers, style, width):
    core = draw_core(tmp_path, n=n, w=w, fingers=fingers, style=style)
    extra = ["--width", width] if width else []
    status, out = draw_ring(tmp_path, core, extra=extra)
    assert status == 0
    status, stdout, _ = check_ring(out, capsys)
    assert status == 0
    assert f"closed round {n * fingers} gates" in stdout


# continuity check on broken rings
def test_side_removed_fails(ringed, tmp_path, capsys):
    path = copy_of(ringed, tmp_path)
    outer, hole = ring_boxes(path)
    side = kdb.Box(outer.left - 1000, outer.bottom - 1000, hole.left, outer.top + 1000)
    edit(path, cuts=[(name, side) for name in RING_LAYERS])
    status, stdout, _ = check_ring(path, capsys)
    assert status == 1
    assert "ring open: ptap diffusion" in stdout
    assert "ring open: Metal1" in stdout


@pytest.mark.parametrize("bridge", ["Metal1", "GatPoly", "N+ Activ", "GatPoly across whole Activ"])
def test_diffusion_gap_bridged_by_other_layer_fails(ringed, tmp_path, capsys, bridge):
    path = copy_of(ringed, tmp_path)
    outer, hole = ring_boxes(path)
    gap = left_gap(path, hole.center().y)
    if bridge == "N+ Activ":
        # cut the implant only
        edit(path, cuts=[("pSD.drawing", gap)])
    elif bridge == "GatPoly":
        poly = kdb.Box(gap.left, gap.bottom - 200, gap.right, gap.top + 200)
        edit(path, cuts=[("Activ.drawing", gap)], adds=[("GatPoly.drawing", poly)])
    elif bridge == "GatPoly across whole Activ":
        # Diffusion under GatPoly is channel, not tap, so the poly alone opens the ring.
        edit(path, adds=[("GatPoly.drawing", gap)])
    else:
        edit(path, cuts=[("Activ.drawing", gap)])
    assert not layer_region(path, "Metal1.drawing").merged().is_empty()
    status, stdout, _ = check_ring(path, capsys)
    assert status == 1
    assert "ring open: ptap diffusion" in stdout


def test_metal_gap_with_whole_diffusion_fails(ringed, tmp_path, capsys):
    path = copy_of(ringed, tmp_path)
    _, hole = ring_boxes(path)
    gap = left_gap(path, hole.center().y)
    edit(path, cuts=[("Metal1.drawing", gap), ("Cont.drawing", gap)])
    status, stdout, _ = check_ring(path, capsys)
    assert status == 1
    assert "ring: ptap diffusion closed round 24 gates" in stdout
    assert "ring open: Metal1" in stdout


def test_ring_without_contacts_fails(ringed, tmp_path, capsys):
    path = copy_of(ringed, tmp_path)
    outer, hole = ring_boxes(path)
    edit(path, cuts=[("Cont.drawing", kdb.Box(outer.left - 10, outer.bottom - 10, hole.left, outer.top + 10))])
    edit(path, cuts=[("Cont.drawing", kdb.Box(outer.left - 10, outer.bottom - 10, outer.right + 10, hole.bottom))])
    edit(path, cuts=[("Cont.drawing", kdb.Box(hole.right, outer.bottom - 10, outer.right + 10, outer.top + 10))])
    edit(path, cuts=[("Cont.drawing", kdb.Box(outer.left - 10, hole.top, outer.right + 10, outer.top + 10))])
    status, stdout, _ = check_ring(path, capsys)
    assert status == 1
    assert "ring: ptap diffusion closed round 24 gates" in stdout
    assert "ring: Metal1 closed round 24 gates" in stdout
    assert "ring open: Cont: no contact" in stdout


def test_long_side_without_contacts_fails(tmp_path, capsys):
    core = draw_core(tmp_path, n=4, fingers=8, style="contacted")
    status, path = draw_ring(tmp_path, core)
    assert status == 0
    outer, hole = ring_boxes(path)
    reach = to_nm(TECH.rule("LU_d"))
    print(f"ring {outer.width()} x {outer.height()} nm, contacts must reach within {reach} nm")
    assert hole.width() > 2 * reach
    edit(path, cuts=[("Cont.drawing", kdb.Box(hole.left, outer.bottom - 10, hole.right, hole.bottom))])
    status, stdout, _ = check_ring(path, capsys)
    assert status == 1
    assert "ring: Metal1 closed round 32 gates" in stdout
    assert "ring open: Cont: ptap diffusion lies over" in stdout


def test_ring_missing_a_gate_fails(ringed, tmp_path, capsys):
    path = copy_of(ringed, tmp_path)
    outer, _ = ring_boxes(path)
    x = outer.right + 1000
    edit(
        path,
        adds=[
            ("Activ.drawing", kdb.Box(x, 0, x + 1000, 500)),
            ("GatPoly.drawing", kdb.Box(x + 435, -180, x + 565, 680)),
        ],
    )
    status, stdout, _ = check_ring(path, capsys)
    assert status == 1
    assert "ring open: ptap diffusion loop holds 24 of 25 gates" in stdout


def test_stack_without_ring_fails(tmp_path, capsys):
    bare = draw_core(tmp_path, name="bare")
    status, stdout, err = check_ring(bare, capsys)
    assert status == 2
    assert "no tap diffusion" in err
    tapped = draw_core(tmp_path, tap=True, name="tapped")
    status, stdout, _ = check_ring(tapped, capsys)
    assert status == 1
    assert "ring open: ptap diffusion makes no closed loop" in stdout


def test_missing_and_garbled_files_fail(tmp_path, capsys):
    status, stdout, err = check_ring(tmp_path / "absent.gds", capsys)
    assert status == 2 and len(err.strip().splitlines()) == 1 and not stdout
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02not a stream")
    status, stdout, err = check_ring(garbled, capsys)
    assert status == 2 and len(err.strip().splitlines()) == 1 and not stdout


def test_ring_without_gates_fails(tmp_path, capsys):
    status, out = draw_ring(tmp_path, draw_pad(tmp_path, 2000))
    assert status == 0
    status, _, err = check_ring(out, capsys)
    assert status == 2
    assert "no transistor gate" in err


# generator refusals, each just past its limit
def least_width():
    return ring.minimum_width_nm(TECH, "ptap")


@pytest.mark.parametrize(
    "case, param",
    [
        ("width_below", "--width"),
        ("width_off_grid", "--width"),
        ("width_text", "--width"),
        ("unknown_kind", "--kind"),
        ("missing_input", "--around"),
        ("garbled_input", "--around"),
        ("empty_input", "--around"),
        ("bad_net", "--net"),
    ],
)
def test_refusals(ringed, tmp_path, capsys, case, param):
    core = ringed[0]
    out = tmp_path / "ring.gds"
    out.write_text("kept")
    kind = "ptap"
    extra = []
    around = core
    if case == "width_below":
        extra = ["--width", f"{(least_width() - GRID) / 1000:g}"]
    elif case == "width_off_grid":
        extra = ["--width", f"{(least_width() + 1) / 1000:g}"]
    elif case == "width_text":
        extra = ["--width", "wide"]
    elif case == "unknown_kind":
        kind = "nptap"
    elif case == "missing_input":
        around = tmp_path / "absent.gds"
    elif case == "garbled_input":
        around = tmp_path / "garbled.gds"
        around.write_bytes(b"\x00\x06\x00\x02not a stream")
    elif case == "empty_input":
        layout = kdb.Layout()
        layout.create_cell("empty")
        around = tmp_path / "empty.gds"
        layout.write(str(around))
    elif case == "bad_net":
        extra = ["--net", "B B"]
    before = sorted(p.name for p in tmp_path.iterdir())

    status = cli.main(["prim", "ring", "--around", str(around), "--kind", kind, *extra, "-o", str(out)])
    err = capsys.readouterr().err
    print(f"{case}: exit {status}: {err.strip()}")
    assert status == 2
    assert len(err.strip().splitlines()) == 1
    assert param in err
    assert out.read_text() == "kept"
    assert sorted(p.name for p in tmp_path.iterdir()) == before


def test_least_width_is_accepted(ringed, tmp_path):
    status, out = draw_ring(tmp_path, ringed[0], extra=["--width", f"{least_width() / 1000:g}"])
    assert status == 0
    assert least_width() == to_nm(TECH.rule("Cnt_a") + 2 * TECH.rule("Cnt_c"))


@pytest.mark.parametrize("output", ["ring.oas", "ring.gds/"])
def test_output_refusals(ringed, tmp_path, capsys, output):
    out = tmp_path / output
    if output.endswith("/"):
        out.mkdir()
    before = sorted(path.name for path in tmp_path.iterdir())
    status = cli.main(["prim", "ring", "--around", str(ringed[0]), "--kind", "ptap", "-o", str(out)])
    err = capsys.readouterr().err
    print(f"-o {output}: exit {status}: {err.strip()}")
    assert status == 2
    assert "-o" in err
    assert sorted(path.name for path in tmp_path.iterdir()) == before


# placement against the kit's rules
def side_gaps(inner, box):
    return {
        "left": box.left - inner.left,
        "bottom": box.bottom - inner.bottom,
        "right": inner.right - box.right,
        "top": inner.top - box.top,
    }


@pytest.mark.parametrize("n, fingers", [(3, 8), (1, 8), (2, 2)])
def test_ring_spacing_is_binding_rule(tmp_path, n, fingers):
    core = draw_core(tmp_path, n=n, fingers=fingers)
    status, out = draw_ring(tmp_path, core)
    assert status == 0
    _, activ_hole = ring_boxes(out)
    _, metal_hole = ring_boxes(out, "Metal1.drawing")
    activ_gaps = side_gaps(activ_hole, layer_region(core, "Activ.drawing").bbox())
    metal_gaps = side_gaps(metal_hole, layer_region(core, "Metal1.drawing").bbox())
    print(f"n={n} fingers={fingers}: Activ gaps {activ_gaps}, Metal1 gaps {metal_gaps}")

    activ_space = to_nm(TECH.rule("Act_b"))
    assert activ_gaps["left"] == activ_space
    assert activ_gaps["right"] == activ_space
    assert all(gap >= activ_space for gap in activ_gaps.values())
    assert all(gap >= to_nm(TECH.rule("M1_b")) for gap in metal_gaps.values())

    # M1_e binds on a side faced by metal wider than M1_e_w along more than M1_e_cr, M1_b elsewhere.
    metal = layer_region(core, "Metal1.drawing").merged()
    half = to_nm(TECH.rule("M1_e_w")) // 2
    wide = metal.sized(-half).sized(half)
    run = to_nm(TECH.rule("M1_e_cr"))
    for side, edge in (("bottom", metal.bbox().bottom), ("top", metal.bbox().top)):
        facing = [p for p in wide.each() if getattr(p.bbox(), side) == edge and p.bbox().width() > run]
        rule = "M1_e" if facing else "M1_b"
        print(f"{side}: {rule} binds")
        assert metal_gaps[side] == to_nm(TECH.rule(rule))


def test_implant_and_well_enclose_the_tap(tmp_path):
    core = draw_core(tmp_path, tap=True)
    for kind, implant, rule in (("ptap", "pSD.drawing", "pSD_c1"), ("ntap", "NWell.drawing", "NW_e")):
        status, out = draw_ring(tmp_path, core, kind=kind, name=kind)
        assert status == 0
        activ_outer, activ_hole = ring_boxes(out)
        implant_outer, implant_hole = ring_boxes(out, implant)
        enclosure = to_nm(TECH.rule(rule))
        print(f"{kind}: {implant} round the tap by {enclosure} nm")
        assert implant_outer == activ_outer.enlarged(enclosure, enclosure)
        assert implant_hole == activ_hole.enlarged(-enclosure, -enclosure)


def draw_pad(tmp_path, size_nm, name="pad"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*TECH.layer("Metal1.drawing"))).insert(kdb.Box(0, 0, size_nm, size_nm))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    path.with_suffix(".spice").write_text(f".subckt {name}\n.ends\n")
    return path


@pytest.mark.parametrize("kind, implant, notch", [("ptap", "pSD.drawing", "pSD_b"), ("ntap", "NWell.drawing", "NW_b")])
def test_small_hole_meets_notch_rule(tmp_path, kind, implant, notch):
    pad = draw_pad(tmp_path, to_nm(TECH.rule("M1_a")) * 2)
    status, out = draw_ring(tmp_path, pad, kind=kind)
    assert status == 0
    _, hole = ring_boxes(out, implant)
    print(f"{kind}: {implant} hole {hole.width()} x {hole.height()} nm round a small pad")
    assert min(hole.width(), hole.height()) >= to_nm(TECH.rule(notch))


@pytest.mark.parametrize("width", [None, "1.0"])
def test_contact_rows_keep_spacing_at_corners(ringed, tmp_path, width):
    extra = ["--width", width] if width else []
    status, out = draw_ring(tmp_path, ringed[0], extra=extra)
    assert status == 0
    outer, hole = ring_boxes(out)
    contacts = layer_region(out, "Cont.drawing") & kdb.Region(outer)
    contacts -= kdb.Region(hole)
    tap_width = hole.left - outer.left
    print(f"width {tap_width} nm: {contacts.count()} ring contacts")
    assert tap_width == (to_nm(float(width)) if width else least_width())
    assert contacts.space_check(to_nm(TECH.rule("Cnt_b"))).is_empty()
    assert (contacts - layer_region(out, "Activ.drawing").sized(-to_nm(TECH.rule("Cnt_c")))).is_empty()
    corners = [
        kdb.Box(outer.left, outer.bottom, hole.left, hole.bottom),
        kdb.Box(hole.right, hole.top, outer.right, outer.top),
    ]
    assert all(not (contacts & kdb.Region(corner.enlarged(tap_width, tap_width))).is_empty() for corner in corners)


# cell, labels and netlist
def test_cell_keeps_core_labels(ringed):
    _, out = ringed
    layout = kdb.Layout()
    layout.read(str(out))
    assert [cell.name for cell in layout.top_cells()] == ["ring"]
    assert layout.top_cell().child_cells() == 0
    index = layout.find_layer(*TECH.layer("Metal1.text"))
    labels = {shape.text.string for shape in layout.top_cell().shapes(index).each() if shape.is_text()}
    print(f"labels: {sorted(labels)}")
    assert {"D", "S", "G1", "G2", "G3", "B"} <= labels
    assert not layer_region(out, "Metal1.pin").is_empty()


def subckt_line(path):
    lines = path.read_text().splitlines()
    assert any("written by crumb prim ring" in line for line in lines[:3])
    assert lines[0].startswith("*")
    return next(line for line in lines if line.startswith(".subckt")).split()


def test_netlist_ports(tmp_path):
    core = draw_core(tmp_path, tap=True)
    status, out = draw_ring(tmp_path, core, kind="ptap", name="pring")
    assert status == 0
    assert subckt_line(out.with_suffix(".spice")) == [".subckt", "pring", "D", "G1", "G2", "G3", "S", "B"]
    status, out = draw_ring(tmp_path, core, kind="ntap", name="nring")
    assert status == 0
    assert subckt_line(out.with_suffix(".spice")) == [".subckt", "nring", "D", "G1", "G2", "G3", "S", "B", "NW"]
    status, out = draw_ring(tmp_path, core, extra=["--net", "VSS"], name="vring")
    assert status == 0
    spice = out.with_suffix(".spice").read_text()
    assert subckt_line(out.with_suffix(".spice"))[-1] == "VSS"
    assert spice.count("sg13_lv_nmos") == 24
    assert "written by crumb prim stack" not in spice
    print("ports: ptap keeps B, ntap adds NW, --net VSS adds VSS")


def device_lines(path):
    return [line.split() for line in path.read_text().splitlines() if line.startswith("XM")]


def labels(path):
    layout = kdb.Layout()
    layout.read(str(path))
    index = layout.find_layer(*TECH.layer("Metal1.text"))
    return sorted(shape.text.string for shape in layout.top_cell().shapes(index).each() if shape.is_text())


@pytest.mark.parametrize("tap", [False, True])
def test_ptap_ring_takes_over_bulk_port(tmp_path, tap):
    core = draw_core(tmp_path, tap=tap)
    status, out = draw_ring(tmp_path, core, extra=["--net", "VSS"], name="vss")
    assert status == 0
    spice = out.with_suffix(".spice")
    devices = device_lines(spice)
    print(f"core tap {tap}: {' '.join(subckt_line(spice))}, labels {labels(out)}")
    assert subckt_line(spice) == [".subckt", "vss", "D", "G1", "G2", "G3", "S", "VSS"]
    assert len(devices) == 24
    assert all(tokens[4] == "VSS" for tokens in devices)
    assert not any("B" in tokens for tokens in devices)
    assert "B" not in labels(out)
    assert labels(out).count("VSS") == (2 if tap else 1)


def test_ntap_ring_keeps_bulk_port(tmp_path):
    core = draw_core(tmp_path, tap=True)
    status, out = draw_ring(tmp_path, core, kind="ntap", extra=["--net", "VDD"])
    assert status == 0
    spice = out.with_suffix(".spice")
    print(f"ntap: {' '.join(subckt_line(spice))}")
    assert subckt_line(spice)[-2:] == ["B", "VDD"]
    assert all(tokens[4] == "B" for tokens in device_lines(spice))
    assert "B" in labels(out)


def rewrite_spice(core, old, new, count=1):
    spice = core.with_suffix(".spice")
    text = spice.read_text()
    assert old in text
    spice.write_text(text.replace(old, new, count))


@pytest.mark.parametrize(
    "case, param",
    [
        ("no_spice", "--around"),
        ("garbled_spice", "--around"),
        ("no_subckt", "--around"),
        ("no_ends", "--around"),
        ("two_bulks", "--around"),
        ("bulk_not_port", "--around"),
        ("net_is_other_port", "--net"),
        ("bulk_on_other_element", "--net"),
    ],
)
def test_ring_netlist_refusals(tmp_path, capsys, case, param):
    core = draw_core(tmp_path)
    net = "VSS"
    if case == "no_spice":
        core.with_suffix(".spice").unlink()
    elif case == "garbled_spice":
        core.with_suffix(".spice").write_bytes(b"\xff\xfe\x00garbled")
    elif case == "no_subckt":
        rewrite_spice(core, ".subckt core", "* .subckt core")
    elif case == "no_ends":
        rewrite_spice(core, ".ends", "")
    elif case == "two_bulks":
        rewrite_spice(core, "S B sg13_lv_nmos", "S B2 sg13_lv_nmos")
    elif case == "bulk_not_port":
        rewrite_spice(core, " S B\n", " S\n")
    elif case == "net_is_other_port":
        net = "S"
    else:
        rewrite_spice(core, ".ends", "C1 B S 1f\n.ends")
    out = tmp_path / "ring.gds"
    before = sorted(path.name for path in tmp_path.iterdir())

    status = cli.main(["prim", "ring", "--around", str(core), "--kind", "ptap", "--net", net, "-o", str(out)])
    err = capsys.readouterr().err
    print(f"{case}: exit {status}: {err.strip()}")
    assert status == 2
    assert len(err.strip().splitlines()) == 1
    assert param in err
    assert sorted(path.name for path in tmp_path.iterdir()) == before
