"""cint bench, post script and hand calculation"""

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from crumb import cint, cli, spice
from crumb import tech as kit
from crumb.layout import inspect

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "cint.sp"
FINGERS = 8


def load_post():
    spec = importlib.util.spec_from_file_location("cint_post", ROOT / "benches" / "cint_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load_post()


def log(merged1, contacted1, merged2, contacted2, on=None, extra="", vdd=3.3):
    """A run log in the deck's format, each sum split evenly over the fingers."""
    lines = [f"vdd_v = {vdd}"]
    off = (merged1, contacted1, merged2, contacted2)
    for tag, values in (("", off), ("_on", on or off)):
        sums = dict(zip([("merged", 1), ("contacted", 1), ("merged", 2), ("contacted", 2)], values))
        for (stack, position), total in sums.items():
            for finger in range(FINGERS):
                lines.append(f"{stack}_n{position}{tag}_f{finger}_ff = {total / FINGERS:.9g}")
            lines.append(f"{stack}_n{position}{tag}_ff = {total}")
    return "\n".join(lines) + "\n" + extra


def without(text, pattern):
    return "".join(line + "\n" for line in text.splitlines() if not re.match(pattern, line))


def replaced(text, name, value):
    lines = [f"{name} = {value}" if line.split(" = ")[0] == name else line for line in text.splitlines()]
    assert lines != text.splitlines(), f"{name} not in the log"
    return "\n".join(lines) + "\n"


# post script: worst position and ratios
@pytest.mark.parametrize("worse", [1, 2])
def test_post_picks_the_worse_position_in_either_order(worse):
    text = log(6, 10, 4, 10) if worse == 1 else log(4, 10, 6, 10)
    lines = post.report(text, 3.3)
    print(lines)
    assert f"worst_position = {worse}" in lines
    assert "ratio = 0.6" in lines
    assert "merged_ff = 6" in lines and "contacted_ff = 10" in lines


@pytest.mark.parametrize(
    "figures, position, merged, contacted",
    [((6, 20, 4, 10), 2, 4, 10), ((4, 10, 6, 20), 1, 4, 10)],
)
def test_post_picks_the_worse_ratio_not_the_larger_merged_figure(figures, position, merged, contacted):
    lines = post.report(log(*figures), 3.3)
    print(figures, lines)
    assert f"worst_position = {position}" in lines
    assert "ratio = 0.4" in lines
    assert f"merged_ff = {merged}" in lines and f"contacted_ff = {contacted}" in lines


def test_post_ratio_is_merged_over_contacted():
    lines = post.report(log(2, 8, 1, 8), 3.3)
    assert "ratio = 0.25" in lines


def test_post_reports_channel_on_ratio():
    text = log(5, 10, 4, 10, on=(6, 10, 7, 10))
    lines = post.report(text, 3.3)
    print(lines)
    assert "ratio_on = 0.7" in lines
    assert "ratio = 0.5" in lines


@pytest.mark.parametrize(
    "off, on, position",
    [((6, 10, 4, 10), (8, 16, 7, 10), 1), ((4, 10, 6, 10), (7, 10, 8, 16), 2)],
)
def test_post_picks_the_channel_on_worst_apart_from_the_no_bias_worst(off, on, position):
    # With the channel on, the other position is worse, and the larger merged figure is not on it.
    lines = post.report(log(*off, on=on), 3.3)
    print(f"no bias {off}, channel on {on}: {lines}")
    assert f"worst_position = {position}" in lines
    assert "ratio = 0.6" in lines
    assert "ratio_on = 0.7" in lines


@pytest.mark.parametrize("scale, passes", [(1 + 0.9e-4, True), (1 - 0.9e-4, True), (1 + 1.1e-4, False), (1 - 1.1e-4, False)])
def test_post_sum_tolerance_limit(scale, passes):
    text = replaced(log(5, 10, 4, 10), "merged_n1_ff", f"{5 * scale:.9g}")
    print(f"merged_n1_ff at {scale:.5f} of its fingers' sum, tolerance {post.SUM_TOLERANCE:g}")
    if passes:
        assert "worst_position = 1" in post.report(text, 3.3)
    else:
        with pytest.raises(post.BenchError, match="add up"):
            post.report(text, 3.3)


# post script: missing or garbled figures
@pytest.mark.parametrize(
    "text, reason",
    [
        ("", "vdd_v missing"),
        ("merged_n1_ff = 5\ncontacted_n1_ff = 10\n", "vdd_v missing"),
        ("vdd_v = 3.3\nmerged_n1_ff = 5\ncontacted_n1_ff = 10\n", "no finger figures"),
        (without(log(5, 10, 4, 10), r"contacted_n2_"), "contacted_n2_ff missing"),
        (without(log(5, 10, 4, 10), r"merged_n2_"), "merged_n2_ff missing"),
        (without(log(5, 10, 4, 10), r"\w+_on_"), "contacted_n1_on_ff missing"),
        (without(log(5, 10, 4, 10), r"merged_n2_on_"), "merged_n2_on_ff missing"),
        (without(log(5, 10, 4, 10), r"contacted_n1_ff"), "contacted_n1_ff missing"),
        (log(5, 10, 4, 10, extra="merged_n3_ff = oops\n"), "not a number"),
        (log(5, 10, 4, 10, extra="merged_n3_ff = 5\n"), "not one of"),
        (log(5, 10, 4, 10, extra="merged_n1 ff = 3\n"), "not understood"),
        (log(5, 0, 4, 10), "not positive"),
        (log(-5, 10, 4, 10), "not positive"),
        (log(5, 10, 4, 10, extra="merged_n1_ff = 5\n"), "twice"),
        (log(5, 10, 4, 10, extra="merged_n1_f3_ff = 0.625\n"), "twice"),
        (log(5, 10, 4, 10, extra="vdd_v = 3.3\n"), "twice"),
        (replaced(log(5, 10, 4, 10), "merged_n1_ff", "5.01"), "add up"),
    ],
)
def test_post_fails_on_bad_output(text, reason):
    print(f"expecting '{reason}'")
    with pytest.raises(post.BenchError, match=reason):
        post.report(text, 3.3)


@pytest.mark.parametrize("name", ["merged_n1_f7_ff", "contacted_n2_on_f0_ff", "merged_n2_f3_ff"])
def test_post_fails_on_a_missing_finger(name):
    text = without(log(5, 10, 4, 10), name)
    print(f"log without {name}")
    with pytest.raises(post.BenchError, match=f"{name} missing"):
        post.report(text, 3.3)


@pytest.mark.parametrize("value", ["0", "-0", "1e-20", "0.009"])
def test_post_fails_on_a_finger_that_reads_nothing(value):
    name = "contacted_n2_on_f3_ff"
    text = replaced(log(5, 10, 4, 10), name, value)
    print(f"{name} = {value}")
    with pytest.raises(post.BenchError, match="floor"):
        post.report(text, 3.3)


@pytest.mark.parametrize("value, passes", [(0.011, True), (0.0099, False)])
def test_post_finger_floor_limit(value, passes):
    text = replaced(log(5, 10, 4, 10), "merged_n1_f0_ff", value)
    text = replaced(text, "merged_n1_ff", f"{5 - 5 / FINGERS + value:.9g}")
    print(f"merged_n1_f0_ff = {value}")
    if passes:
        assert "worst_position = 1" in post.report(text, 3.3)
    else:
        with pytest.raises(post.BenchError, match="floor"):
            post.report(text, 3.3)


def test_post_fails_when_finger_counts_differ():
    text = log(5, 10, 4, 10, extra="merged_n1_f8_ff = 0.5\n")
    text = replaced(text, "merged_n1_ff", "5.5")
    print("merged position 1 with a ninth finger")
    with pytest.raises(post.BenchError, match="contacted_n1_f8_ff missing"):
        post.report(text, 3.3)


def test_post_fails_on_a_finger_missing_everywhere():
    text = without(log(5, 10, 4, 10), r"\w+_f3_ff")
    print("no figure of finger 3 at all")
    with pytest.raises(post.BenchError, match="finger 3 missing everywhere"):
        post.report(text, 3.3)


@pytest.mark.parametrize("supply, passes", [(3.3 * (1 + 0.5e-4), True), (3.3 * (1 + 2e-4), False), (3.3 * (1 - 2e-4), False), (1.0, False)])
def test_post_checks_the_supply_the_deck_ran_at(supply, passes):
    text = log(5, 10, 4, 10, vdd=supply)
    print(f"deck ran at {supply} V, corner at 3.3 V")
    if passes:
        assert "worst_position = 1" in post.report(text, 3.3)
    else:
        with pytest.raises(post.BenchError, match="not the corner's"):
            post.report(text, 3.3)


def test_post_fails_on_garbled_supply():
    with pytest.raises(post.BenchError, match="not a number"):
        post.report(replaced(log(5, 10, 4, 10), "vdd_v", "x"), 3.3)


# post script as signoff runs it
def test_post_main_reads_the_run_log(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log(5, 10, 4, 10))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert post.main(["cint_post"]) == 0
    assert "ratio = 0.5" in capsys.readouterr().out


def test_post_fails_on_missing_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert post.main(["cint_post", str(tmp_path / "absent.log")]) == 1
    assert "cint_post" in capsys.readouterr().err


def test_post_fails_without_signoff_dir(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["cint_post"]) == 1


def test_post_fails_without_corner_supply(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log(5, 10, 4, 10))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert post.main(["cint_post", str(tmp_path / "run.log")]) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


# hand calculation pieces
def test_compare_just_inside_and_past_tolerance():
    assert cint.compare({"x": 10.0}, {"x": 10.99}) == []
    assert cint.compare({"x": 10.0}, {"x": 9.01}) == []
    assert len(cint.compare({"x": 10.0}, {"x": 11.01})) == 1
    assert len(cint.compare({"x": 10.0}, {"x": 8.99})) == 1
    assert len(cint.compare({"x": 10.0}, {})) == 1


def test_junction_falls_with_reverse_bias():
    junction = cint.kit_junction("tt")
    at_zero = junction.capacitance(1e-12, 1e-6, 1e-6, 0.0)
    assert at_zero == pytest.approx(1e-12 * junction.bottom + 1e-6 * junction.sti + 1e-6 * junction.gate)
    assert junction.capacitance(1e-12, 1e-6, 1e-6, 1.1) < at_zero
    with pytest.raises(cint.CintError):
        junction.capacitance(1e-12, 0, 0, -0.1)


def test_junction_parameters_follow_the_process_corner():
    assert cint.kit_junction("ss").bottom != cint.kit_junction("ff").bottom


def test_unknown_process_fails():
    with pytest.raises(cint.CintError):
        cint.kit_junction("nokit")


# kit wiring coefficients
def test_kit_wiring_reads_metal1_to_substrate():
    wiring = cint.kit_wiring()
    print(f"Metal1 to substrate: {wiring.area * 1e18:g} aF/um2, {wiring.edge * 1e18:g} aF/um")
    assert wiring.area > 0 and wiring.edge > 0


TECH_TEXT = """extract
 style ngspice variants (),(hrhc)
 units microns
variants ()
 defaultareacap     allm1 metal1 35.0
 defaultperimeter   allm1 metal1 39.5
variants (hrhc)
 defaultareacap     allm1 metal1 36.9
 defaultperimeter   allm1 metal1 43.0
end
"""


def test_kit_wiring_takes_the_nominal_variant(tmp_path):
    path = tmp_path / "extract.tech"
    path.write_text(TECH_TEXT)
    wiring = cint.kit_wiring(path)
    assert wiring.area == pytest.approx(35.0e-18) and wiring.edge == pytest.approx(39.5e-18)


@pytest.mark.parametrize(
    "old, new, reason",
    [
        (" units microns\n", "", "units"),
        (" defaultareacap     allm1 metal1 35.0\n", "", "defaultareacap"),
        ("variants ()\n", "variants (lvs)\n", "no nominal Metal1"),
        ("metal1 39.5\n", "metal1 lots\n", "not understood"),
        ("metal1 39.5\n", "metal1 39.5\n defaultperimeter allm1 metal1 40\n", "not understood"),
    ],
)
def test_kit_wiring_fails_on_garbled_rules(tmp_path, old, new, reason):
    path = tmp_path / "extract.tech"
    assert old in TECH_TEXT
    path.write_text(TECH_TEXT.replace(old, new, 1))
    with pytest.raises(cint.CintError, match=reason):
        cint.kit_wiring(path)


def test_kit_wiring_fails_on_missing_rules(tmp_path):
    with pytest.raises(cint.CintError, match="absent"):
        cint.kit_wiring(tmp_path / "absent.tech")


# drawn geometry
def draw(folder, style, n=3, name=None):
    out = folder / f"{name or f'stack{n}_{style}'}.gds"
    print(f"drawing {out.name}: n {n}, w 4 um, {FINGERS} fingers, {style}")
    assert cli.main(["prim", "stack", "--n", str(n), "--w", "4", "--fingers", str(FINGERS), f"--{style}", "-o", str(out)]) == 0
    return out


@pytest.fixture(scope="module")
def drawings(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drawn")
    return {style: draw(folder, style) for style in ("merged", "contacted")}


def rule_length(style):
    tech = kit.load()
    return tech.rule("Gat_b") if style == "merged" else tech.rule("Cnt_a") + 2 * tech.rule("Cnt_f")


@pytest.mark.parametrize("style", ["merged", "contacted"])
def test_drawn_positions_measure_every_island(drawings, style):
    positions = cint.drawn_positions(drawings[style], style, kit.load())
    length = rule_length(style)
    for position in (1, 2):
        drawn = positions[position]
        print(position, drawn)
        assert drawn.islands == FINGERS
        assert drawn.area == pytest.approx(FINGERS * 4 * length)
        assert drawn.gate_edge == pytest.approx(FINGERS * 2 * 4)
        assert drawn.sti_edge == pytest.approx(FINGERS * 2 * length)
        assert drawn.field_metal_area == 0 and drawn.field_metal_edge == 0


def test_drawn_positions_refuse_the_other_style(drawings):
    print("reading the merged stack as a contacted one and the other way round")
    with pytest.raises(cint.CintError, match="um long"):
        cint.drawn_positions(drawings["merged"], "contacted", kit.load())
    with pytest.raises(cint.CintError, match="um long"):
        cint.drawn_positions(drawings["contacted"], "merged", kit.load())


def edited(source, folder, layer_name, box_um):
    """Copy a GDS with one more box on a layer."""
    tech = kit.load()
    layout = kdb.Layout()
    layout.read(str(source))
    cell = layout.top_cells()[0]
    layer = layout.layer(*tech.layer(layer_name))
    cell.shapes(layer).insert(kdb.DBox(*box_um))
    out = folder / f"edited_{source.name}"
    layout.write(str(out))
    return out


def first_island(path, position):
    tech = kit.load()
    layout, _ = inspect.read_layout(path)
    island = next(i for i in inspect.islands(path, tech) if i.internal_position == position)
    return island.box.to_dtype(layout.dbu)


def test_strap_metal_over_the_field_counts_as_wiring(drawings, tmp_path):
    tech = kit.load()
    island = first_island(drawings["contacted"], 1)
    cont = tech.rule("Cnt_a")
    x0 = island.left + tech.rule("Cnt_f")
    print(f"stretching the position 1 strap at x {x0:g} um 0.02 um below the diffusion")
    path = edited(drawings["contacted"], tmp_path, "Metal1.drawing", (x0, island.bottom - 0.02, x0 + cont, island.bottom + 0.5))
    drawn = cint.drawn_positions(path, "contacted", tech)[1]
    print(drawn)
    assert drawn.field_metal_area == pytest.approx(cont * 0.02)
    assert drawn.field_metal_edge == pytest.approx(cont + 2 * 0.02)

    wiring = cint.kit_wiring()
    junction = cint.kit_junction("tt")
    plain = cint.drawn_positions(drawings["contacted"], "contacted", tech)[1]
    added = cint.position_capacitance(drawn, 1.1, junction, wiring) - cint.position_capacitance(plain, 1.1, junction, wiring)
    assert added == pytest.approx((cont * 0.02 * wiring.area + (cont + 0.04) * wiring.edge) * 1e15)


def erased(source, folder, layer_name, box_um):
    """Copy a GDS with one layer cut away inside a box."""
    tech = kit.load()
    layout = kdb.Layout()
    layout.read(str(source))
    cell = layout.top_cells()[0]
    cell.flatten(True)
    shapes = cell.shapes(layout.layer(*tech.layer(layer_name)))
    kept = kdb.Region(shapes) - kdb.Region(kdb.DBox(*box_um).to_itype(layout.dbu))
    shapes.clear()
    shapes.insert(kept)
    out = folder / f"erased_{source.name}"
    layout.write(str(out))
    return out


def test_contacts_without_strap_metal_fail(drawings, tmp_path):
    tech = kit.load()
    island = first_island(drawings["contacted"], 1)
    print(f"erasing the Metal1 strap over the position 1 island at x {island.left:g} um")
    path = erased(drawings["contacted"], tmp_path, "Metal1.drawing", (island.left, island.bottom, island.right, island.top))
    where = re.escape(f"island of position 1 at x {island.left:g} um")
    with pytest.raises(cint.CintError, match=f"{where} has contacts but no Metal1 over them"):
        cint.drawn_positions(path, "contacted", tech)


def test_island_that_is_no_rectangle_fails(drawings, tmp_path):
    island = first_island(drawings["merged"], 1)
    print("adding a diffusion bump on top of a position 1 island")
    path = edited(drawings["merged"], tmp_path, "Activ.drawing", (island.left, island.top, island.center().x, island.top + 0.1))
    with pytest.raises(cint.CintError, match="not a rectangle"):
        cint.drawn_positions(path, "merged", kit.load())


def test_missing_position_fails(tmp_path):
    path = draw(tmp_path, "merged", n=2)
    with pytest.raises(cint.CintError, match="no island of internal position 2"):
        cint.drawn_positions(path, "merged", kit.load(), devices=3)


@pytest.mark.parametrize("content", [None, "not a layout\n"])
def test_missing_or_garbled_layout_fails(tmp_path, content):
    path = tmp_path / "stack.gds"
    if content is not None:
        path.write_text(content)
    with pytest.raises(cint.CintError, match="not a readable GDS"):
        cint.drawn_positions(path, "merged", kit.load())


# extracted netlists held to the drawing
def drawn_islands(count=1, width=4.0, length=0.18):
    return {1: cint.Position(islands=count, area=count * width * length, gate_edge=2 * count * width, sti_edge=2 * count * length)}


def netlist(tmp_path, body):
    path = tmp_path / "extracted.spice"
    path.write_text(f".subckt extracted D G1 G2 S B\n{body}.ends\n")
    return path


ISLAND = (
    "X0 n1_0 G2 D B sg13_lv_nmos w=4u l=0.13u ad={ad}p pd={pd}u as=0.76p ps=4.38u\n"
    "X1 S G1 n1_0 B sg13_lv_nmos w=4u l=0.13u ad=0.76p pd=4.38u as={as_}p ps={ps}u\n"
)


def island(ad=0.36, pd=4.18, as_=0.36, ps=4.18):
    return ISLAND.format(ad=ad, pd=pd, as_=as_, ps=ps)


def test_extracted_island_matching_the_drawing_passes(tmp_path):
    cint.check_extracted(netlist(tmp_path, island()), drawn_islands())


@pytest.mark.parametrize(
    "scale, passes",
    [(1.019, True), (0.981, True), (1.021, False), (0.979, False), (2.0, False)],
)
def test_extracted_area_within_two_percent(tmp_path, scale, passes):
    body = island(ad=0.36 * scale, as_=0.36 * scale)
    print(f"ad and as at {scale} of the drawing")
    if passes:
        cint.check_extracted(netlist(tmp_path, body), drawn_islands())
    else:
        with pytest.raises(cint.CintError, match=r"ad \+ as"):
            cint.check_extracted(netlist(tmp_path, body), drawn_islands())


@pytest.mark.parametrize("scale, passes", [(1.019, True), (0.981, True), (1.021, False), (0.979, False)])
def test_extracted_sti_edge_within_two_percent(tmp_path, scale, passes):
    edge = 0.18 * scale
    body = island(pd=4 + edge, ps=4 + edge)
    print(f"STI edge at {scale} of the drawing")
    if passes:
        cint.check_extracted(netlist(tmp_path, body), drawn_islands())
    else:
        with pytest.raises(cint.CintError, match="STI edge"):
            cint.check_extracted(netlist(tmp_path, body), drawn_islands())


def test_perimeter_shorter_than_the_gate_width_fails(tmp_path):
    print("pd 3.9 um on a 4 um wide device")
    with pytest.raises(cint.CintError, match="shorter than the gate width"):
        cint.check_extracted(netlist(tmp_path, island(pd=3.9)), drawn_islands())


@pytest.mark.parametrize(
    "body, reason",
    [
        ("X0 n1_0 G1 S B sg13_lv_nmos w=4u l=0.13u as=0.36p pd=4.18u ps=4.18u\n", "no ad"),
        ("X0 n1_0 G1 S sg13_lv_nmos ad=0.36p as=0.36p\n", "MOS line"),
        ("X0 n1_0 G1 S B sg13_lv_nmos w=4u as=0.36p ad=zz pd=4.18u ps=4.18u\n", "SPICE number"),
        ("X0 D G1 S B sg13_lv_nmos w=4u as=0.36p ad=0.36p pd=4.18u ps=4.18u\n", "position 1"),
        ("R1 n1_0 B 10\n", "not understood"),
    ],
)
def test_garbled_netlist_fails(tmp_path, body, reason):
    with pytest.raises(cint.CintError, match=reason):
        cint.check_extracted(netlist(tmp_path, body), drawn_islands())


def test_netlist_without_ends_fails(tmp_path):
    path = tmp_path / "cut.spice"
    path.write_text(".subckt cut D G1 S B\nX0 n1_0 G1 S B sg13_lv_nmos w=4u as=1p ad=1p ps=1u pd=1u\n")
    with pytest.raises(cint.CintError, match="no .ends"):
        cint.check_extracted(path, drawn_islands())


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(cint.CintError):
        cint.check_extracted(tmp_path / "absent.spice", drawn_islands())


# command line
def test_main_refuses_schematic_netlists(drawings, capsys):
    schematic = [drawings[style].with_suffix(".spice") for style in ("merged", "contacted")]
    print(f"python -m crumb.cint on the generator's {', '.join(path.name for path in schematic)}")
    status = cint.main([str(drawings["merged"]), str(drawings["contacted"]), *map(str, schematic)])
    err = capsys.readouterr().err
    print(f"exit {status}: {err.strip()}")
    assert status != 0
    assert err.startswith("cint: ") and err.count("\n") == 1
    assert "is a schematic netlist" in err and "extracted netlist that signoff extract writes to build/extracted/" in err

    print("the same as a command")
    result = subprocess.run(
        [sys.executable, "-m", "crumb.cint", str(drawings["merged"]), str(drawings["contacted"]), *map(str, schematic)],
        capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT / "src")),
    )
    print(f"exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0 and result.stdout == ""
    assert result.stderr == err


def test_main_help_names_the_extracted_netlists(capsys):
    with pytest.raises(SystemExit) as stopped:
        cint.main(["--help"])
    out = " ".join(capsys.readouterr().out.split())
    print(out)
    assert stopped.value.code == 0
    assert "signoff extract writes to build/extracted/" in out and "schematic netlist is refused" in out
    assert "merged stack, from build/extracted/" in out and "contacted stack, from build/extracted/" in out


# hand calculation against the bench, typical corner
def require(tool):
    path = shutil.which(tool)
    assert path, f"{tool} not found on PATH; the hand check cannot run"
    return path


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """Draw both stacks and extract them with signoff in a scratch project."""
    require("signoff")
    work = tmp_path_factory.mktemp("cint")
    (work / "build" / "gds").mkdir(parents=True)
    (work / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "prims.limits.toml", work / "signoff")
    (work / "signoff" / "hand.toml").write_text(
        'include = "signoff/prims.limits.toml"\n[library]\ncells = ["stack3_merged", "stack3_contacted"]\n'
        'layout = "build/gds/{cell}.gds"\nschematic = "build/gds/{cell}.spice"\n'
    )
    layouts = [draw(work / "build" / "gds", style) for style in ("merged", "contacted")]
    print("extracting stack3_merged and stack3_contacted")
    result = subprocess.run(
        ["signoff", "extract", "signoff/hand.toml", "stack3_merged", "stack3_contacted"],
        cwd=work, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    netlists = [work / "build" / "extracted" / f"stack3_{style}.spice" for style in ("merged", "contacted")]
    return {"work": work, "layouts": layouts, "netlists": netlists}


def run_bench(netlists, folder):
    require("ngspice")
    print(f"running {DECK.name} on {', '.join(path.name for path in netlists)}")
    output = spice.run_deck(DECK, netlists, folder, process="tt", vdd=3.3, temp=27)
    figures = spice.figures(output)
    figures.update(spice.figures("\n".join(post.report(output, 3.3))))
    print({k: v for k, v in figures.items() if re.match(r"^(merged|contacted)_n\d(_on)?_ff$|^ratio", k)})
    return figures


@pytest.fixture(scope="module")
def bench(extracted, tmp_path_factory):
    return run_bench(extracted["netlists"], tmp_path_factory.mktemp("cint_run"))


def hand_names(layouts, netlists):
    """Hand figures of both positions under the bench's names, with the ratio of the worse position."""
    figures = cint.hand_figures(*layouts, *netlists, vdd=3.3, process="tt")
    names = {}
    for position, (merged, contacted) in figures.items():
        names[f"merged_n{position}_ff"] = merged
        names[f"contacted_n{position}_ff"] = contacted
    names["ratio"] = max(merged / contacted for merged, contacted in figures.values())
    return names


def test_hand_calculation_matches_bench(extracted, bench):
    hand = hand_names(extracted["layouts"], extracted["netlists"])
    print(f"hand {hand}")
    assert sorted(hand) == ["contacted_n1_ff", "contacted_n2_ff", "merged_n1_ff", "merged_n2_ff", "ratio"]
    assert cint.compare(hand, bench) == []


def test_swapped_pair_is_caught(extracted):
    layouts, netlists = extracted["layouts"], extracted["netlists"]
    print("swapping the extracted netlists")
    with pytest.raises(cint.CintError, match=r"ad \+ as"):
        hand_names(layouts, netlists[::-1])
    print("swapping the layouts")
    with pytest.raises(cint.CintError, match="um long"):
        hand_names(layouts[::-1], netlists)


def test_doubled_junction_areas_are_caught(extracted, tmp_path):
    doubled = []
    for path in extracted["netlists"]:
        text = re.sub(r"\b(ad|as)=([0-9.]+)p\b", lambda m: f"{m.group(1)}={2 * float(m.group(2)):g}p", path.read_text())
        assert text != path.read_text()
        copy = tmp_path / path.name
        copy.write_text(text)
        doubled.append(copy)
    bench = run_bench(doubled, tmp_path / "run")
    hand = hand_names(extracted["layouts"], extracted["netlists"])
    misses = cint.compare(hand, bench)
    print(f"hand {hand}")
    print(misses)
    assert misses
    with pytest.raises(cint.CintError, match=r"ad \+ as"):
        hand_names(extracted["layouts"], doubled)


def test_bench_fails_when_an_island_loses_its_name(extracted, tmp_path):
    merged, contacted = extracted["netlists"]
    renamed = tmp_path / merged.name
    renamed.write_text(re.sub(r"\bn1_7\b", "net_0_78_0", merged.read_text()))
    print("running the bench with merged island n1_7 under Magic's positional name")
    output = spice.run_deck(DECK, [renamed, contacted], tmp_path / "run", process="tt", vdd=3.3, temp=27)
    print([line for line in output.splitlines() if line.startswith("merged_n1_f7")])
    with pytest.raises(post.BenchError, match="merged_n1_f7_ff = .* floor"):
        post.report(output, 3.3)


def test_deck_simulates_alone(extracted, tmp_path):
    """The committed deck runs in ngspice by itself on the drawn netlists, as xschem writes it."""
    require("ngspice")
    work = extracted["work"]
    shutil.copy(DECK, work / "cint_alone.sp")
    shutil.copy(kit.kit_root() / "libs.tech" / "ngspice" / ".spiceinit", work / ".spiceinit")
    print("running benches/cint.sp alone with build/gds/stack3_*.spice")
    result = subprocess.run(
        ["ngspice", "-b", "cint_alone.sp"], cwd=work, capture_output=True, text=True,
        env=dict(os.environ, PDK=kit.KIT, OMP_NUM_THREADS="1"),
    )
    output = result.stdout + result.stderr
    (tmp_path / "alone.log").write_text(output)
    assert result.returncode == 0, output
    assert not re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE), output
    lines = post.report(output, 3.3)
    print(lines)
    assert any(line.startswith("ratio = ") for line in lines)
