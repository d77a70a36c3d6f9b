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


def ring_boxes(path, name="Activ.drawing"):
    """Outer box and hole box of the layer's one polygon with a hole."""
    looped = [p for p in layer_region(path, name).merged().each() if p.holes() == 1]
    assert len(looped) == 1
    polygon = looped[0]
    hole = kdb.Polygon(list(polygon.each_point_hole(0))).bbox()
    return polygon.bbox(), hole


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
@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_clean_ring_passes(tmp_path, capsys, kind):
    core = draw_core(tmp_path, tap=kind == "ntap")
    status, out = draw_ring(tmp_path, core, kind=kind)
    assert status == 0
    status, stdout, _ = check_ring(out, capsys)
    assert status == 0
    assert f"ring: {kind} diffusion closed round 24 gates" in stdout
    assert "ring: Metal1 closed round 24 gates" in stdout
    assert f"contacts tie Metal1 to the {kind} diffusion" in stdout
    assert "ring open" not in stdout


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


@pytest.mark.parametrize("output", ["absent/ring.gds", "ring.oas"])
def test_output_refusals(ringed, tmp_path, capsys, output):
    out = tmp_path / output
    status = cli.main(["prim", "ring", "--around", str(ringed[0]), "--kind", "ptap", "-o", str(out)])
    err = capsys.readouterr().err
    print(f"-o {output}: exit {status}: {err.strip()}")
    assert status == 2
    assert "-o" in err
    assert list(tmp_path.iterdir()) == []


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

    # With one device the wide source bus is the lowest metal, so M1_e binds below.
    bottom_rule = "M1_e" if n == 1 else "M1_b"
    assert metal_gaps["bottom"] == to_nm(TECH.rule(bottom_rule))
    assert metal_gaps["top"] == to_nm(TECH.rule("M1_b"))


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


def test_netlist_without_core_spice(tmp_path):
    core = draw_core(tmp_path)
    core.with_suffix(".spice").unlink()
    status, out = draw_ring(tmp_path, core, kind="ntap")
    assert status == 0
    lines = out.with_suffix(".spice").read_text().splitlines()
    print("\n".join(lines))
    assert [line for line in lines if not line.startswith("*")] == [".subckt ring NW", ".ends"]
