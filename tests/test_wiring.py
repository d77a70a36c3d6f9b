"""Metal and via drawing tests"""

import klayout.db as kdb
import pytest

from crumb import tech as kit
from crumb.layout.common import Drawing
from crumb.layout.wiring import AREA, VIAS, WIDTH, Wiring, fill, grown, span

TECH = kit.load()
GRID = 5


def new_wiring():
    return Wiring(Drawing(TECH, "wiring"))


def region(wiring, name):
    drawing = wiring.drawing
    return kdb.Region(drawing.cell.shapes(drawing.index(name)))


def levels(low, high):
    metals = span(low, high)
    return [(lower, upper, VIAS[(lower, upper)]) for lower, upper in zip(metals, metals[1:])]


def check_pads(wiring, low, high):
    """Every via enclosed by its table enclosure on both metals, every pad at its least width and area."""
    for lower, upper, via in levels(low, high):
        cuts = region(wiring, f"{via.name}.drawing")
        assert not cuts.is_empty()
        for metal, enclosure in ((lower, via.below), (upper, via.above)):
            short = cuts.sized(enclosure) - region(wiring, f"{metal}.drawing")
            print(f"  {via.name} in {metal} by {enclosure} nm: {short.area()} nm2 uncovered")
            assert short.is_empty()
    for metal in span(low, high):
        pads = list(region(wiring, f"{metal}.drawing").merged().each())
        assert len(pads) == 1
        pad = pads[0].bbox()
        print(f"  {metal} pad {pad.width()} x {pad.height()} nm")
        assert min(pad.width(), pad.height()) >= WIDTH[metal]
        assert pad.area() >= AREA.get(metal, 0)


# via starts along one span
@pytest.mark.parametrize("count", [1, 2, 3, 6])
@pytest.mark.parametrize("name", ["Via1", "TopVia1", "TopVia2"])
def test_fill_holds_exactly_count(name, count):
    via = next(via for via in VIAS.values() if via.name == name)
    exact = count * via.size + (count - 1) * via.space
    for lo, hi, expected in ((1000, 1000 + exact, count), (1000, 1000 + exact - 5, count - 1)):
        starts = fill(lo, hi, via.size, via.space)
        print(f"{name} over {hi - lo} nm: {len(starts)} vias at {starts}")
        assert len(starts) == expected
        assert all(start % GRID == 0 for start in starts)
        if starts:
            assert starts[0] >= lo and starts[-1] + via.size <= hi
            assert [b - a for a, b in zip(starts, starts[1:])] == [via.size + via.space] * (expected - 1)
            # centred to within one grid step
            assert abs((starts[0] + starts[-1] + via.size) - (lo + hi)) <= 2 * GRID


def test_span_runs_either_way():
    assert span("Metal2", "Metal4") == ("Metal2", "Metal3", "Metal4")
    assert span("TopMetal1", "Metal5") == ("Metal5", "TopMetal1")
    assert span("Metal1", "Metal1") == ("Metal1",)


# via blocks
def test_block_from_metal1_to_topmetal1():
    print("box 3000 x 2000 nm; count = (inner + space) // (size + space), inner = side - 2 * max(below, above)")
    print("  Via1 to Via4: enclosure 60, x (2880 + 290) // 480 = 6, y (1880 + 290) // 480 = 4, 24 vias")
    print("  TopVia1: enclosure 420, x (2160 + 420) // 840 = 3, y (1160 + 420) // 840 = 1, 3 vias")
    expected = {"Via1": 24, "Via2": 24, "Via3": 24, "Via4": 24, "TopVia1": 3}
    wiring = new_wiring()
    drawn = wiring.vias(kdb.Box(0, 0, 3000, 2000), "Metal1", "TopMetal1")
    print(f"drawn {drawn}")
    assert drawn == expected
    assert wiring.counts == expected
    for name, count in expected.items():
        assert region(wiring, f"{name}.drawing").count() == count
    assert region(wiring, "TopVia2.drawing").is_empty()
    check_pads(wiring, "Metal1", "TopMetal1")


def test_counts_add_up_over_blocks():
    wiring = new_wiring()
    wiring.vias(kdb.Box(0, 0, 3000, 2000), "Metal1", "Metal2")
    wiring.vias(kdb.Box(10000, 0, 13000, 2000), "Metal1", "Metal3")
    print(f"counts {wiring.counts}")
    assert wiring.counts == {"Via1": 48, "Via2": 24}


@pytest.mark.parametrize(
    "where, low, high",
    [
        ("point", "Metal1", "Metal3"),
        ("point", "Metal5", "TopMetal2"),
        ("small box", "Metal1", "Metal2"),
        ("small box", "Metal4", "TopMetal1"),
    ],
)
def test_block_too_small_gets_one_centred_via(where, low, high):
    wiring = new_wiring()
    if where == "point":
        drawn = wiring.via_at(1000, 1000, low, high)
        centre = kdb.Point(1000, 1000)
    else:
        drawn = wiring.vias(kdb.Box(0, 0, 250, 250), low, high)
        centre = kdb.Point(125, 125)
    print(f"{where} from {low} to {high}: {drawn}")
    assert drawn == {via.name: 1 for _, _, via in levels(low, high)}
    for _, _, via in levels(low, high):
        cut = region(wiring, f"{via.name}.drawing").bbox()
        print(f"  {via.name} at {cut}")
        assert cut.width() == cut.height() == via.size
        assert abs(cut.center().x - centre.x) < GRID and abs(cut.center().y - centre.y) < GRID
    check_pads(wiring, low, high)


# pads grown to the least width and area
@pytest.mark.parametrize(
    "box, least, area, expected",
    [
        (kdb.Box(0, 0, 100, 200), 300, 0, kdb.Box(-100, -50, 200, 250)),
        (kdb.Box(0, 0, 400, 300), 300, 144_000, kdb.Box(-40, 0, 440, 300)),
        (kdb.Box(0, 0, 300, 400), 300, 144_000, kdb.Box(0, -40, 300, 440)),
        (kdb.Box(0, 0, 475, 300), 300, 144_000, kdb.Box(-5, 0, 480, 300)),
        (kdb.Box(0, 0, 300, 475), 300, 144_000, kdb.Box(0, -5, 300, 480)),
        (kdb.Box(0, 0, 190, 190), 300, 144_000, kdb.Box(-145, -55, 335, 245)),
        (kdb.Box(0, 0, 600, 300), 300, 144_000, kdb.Box(0, 0, 600, 300)),
    ],
)
def test_grown(box, least, area, expected):
    result = grown(box, least, area)
    print(f"{box} to {least} nm and {area} nm2: {result} ({result.width()} x {result.height()})")
    assert result.contains(box.p1) and result.contains(box.p2)
    assert min(result.width(), result.height()) >= least
    assert result.area() >= area
    assert result == expected


# wires
def test_wire_draws_straight_segments():
    wiring = new_wiring()
    wiring.wire("Metal2", [(0, 0), (2000, 0), (2000, 3000)], 300)
    metal = region(wiring, "Metal2.drawing").merged()
    print(f"wire {metal}")
    assert metal.bbox() == kdb.Box(-150, -150, 2150, 3150)
    assert metal.area() == 2300 * 300 + 300 * 3000


def test_wire_refuses_a_slanted_segment():
    wiring = new_wiring()
    with pytest.raises(ValueError, match="not straight"):
        wiring.wire("Metal2", [(0, 0), (2000, 0), (2500, 500)], 300)
