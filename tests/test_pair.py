"""Interdigitated pair generator, drawn order and capacitance balance"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from crumb import cli, spice
from crumb import tech as kit
from crumb.layout import inspect, matched, pair, ringcheck
from crumb.layout.common import to_nm
from console import run_console, with_changes

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "pair.sp"
TECH = kit.load()
BASE = {"--type": "nmos", "--w": "2", "--fingers": "8"}


def options(**changes):
    return with_changes(BASE, **changes)


def draw(folder, *argv, name="pair"):
    out = folder / f"{name}.gds"
    command = ["prim", "pair", *argv, "-o", str(out)]
    status = cli.main(command)
    print(f"crumb {' '.join(command)}: exit {status}")
    return status, out




# refusals just past each limit, and garbled, zero, negative and missing values
REFUSALS = [
    (options(w="0.145"), "--w"),
    (options(w="145n"), "--w"),
    (options(w="10.005"), "--w"),
    (options(w="2.002"), "--w"),
    (options(w="0.155"), "--w"),
    (options(w="0.295"), "--w"),
    (options(w="0"), "--w"),
    (options(w="-2"), "--w"),
    (options(w="abc"), "--w"),
    (options(w="2x"), "--w"),
    (options(w="2uu"), "--w"),
    (options(w=""), "--w"),
    (options(w="nan"), "--w"),
    (options(w="inf"), "--w"),
    (options(w=None), "--w"),
    (options(type="pmos", w="0.145"), "--w"),
    (options(type="pmos", w="10.005"), "--w"),
    (options(l="0.125"), "--l"),
    (options(l="10.005"), "--l"),
    (options(l="0.1325"), "--l"),
    (options(l="0"), "--l"),
    (options(l="-0.13"), "--l"),
    (options(l="x"), "--l"),
    (options(fingers="0"), "--fingers"),
    (options(fingers="-8"), "--fingers"),
    (options(fingers="2"), "--fingers"),
    (options(fingers="6"), "--fingers"),
    (options(fingers="104"), "--fingers"),
    (options(fingers="8.0"), "--fingers"),
    (options(fingers="x"), "--fingers"),
    (options(fingers=""), "--fingers"),
    (options(fingers=None), "--fingers"),
    (options(type="cmos"), "--type"),
    (options(type=None), "--type"),
    (options(type="pmos") + ["--no-tap"], "--no-tap"),
]


@pytest.mark.parametrize("argv, option", REFUSALS, ids=[" ".join(case[0]) for case in REFUSALS])
def test_refusals(tmp_path, capsys, argv, option):
    out = tmp_path / "pair.gds"
    out.write_text("kept")
    status = cli.main(["prim", "pair", *argv, "-o", str(out)])
    err = capsys.readouterr().err
    print(f"{' '.join(argv)}: exit {status}: {err.strip()}")
    assert status == 2
    assert len(err.strip().splitlines()) == 1
    assert option in err
    assert "Traceback" not in err
    assert out.read_text() == "kept"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["pair.gds"]


def test_limits_read_from_the_kit():
    for kind in matched.TYPES:
        print(f"{kind}: w {TECH.rule(f'{kind}_minW')} to {TECH.rule(f'{kind}_maxW')} um, "
              f"l {TECH.rule(f'{kind}_minL')} to {TECH.rule(f'{kind}_maxL')} um, {TECH.rules[f'{kind}_maxNG']} fingers")
        assert matched.kit_count(TECH, f"{kind}_maxNG") == 100


@pytest.mark.parametrize(
    "argv",
    [
        options(w="0.15", fingers="4"),
        options(w="150n", fingers="4"),
        options(w="10", fingers="4"),
        options(w="10u", fingers="4", type="pmos"),
        options(l="10", fingers="4", w="0.3"),
        options(l="130n", fingers="4"),
        options(fingers="100", w="0.3"),
        options(fingers="4", common_centroid=None) + ["--common-centroid"],
    ],
    ids=lambda argv: " ".join(argv),
)
def test_limits_are_accepted(tmp_path, argv):
    status, out = draw(tmp_path, *argv)
    assert status == 0
    assert out.is_file() and out.with_suffix(".spice").is_file()


def test_suffixes_read_as_plain_um(tmp_path):
    plain = draw(tmp_path, *options(w="0.5", l="0.15"), name="plain")[1]
    suffixed = draw(tmp_path, *options(w="500n", l="0.15u"), name="suffixed")[1]
    lines = [path.with_suffix(".spice").read_text().splitlines()[3:] for path in (plain, suffixed)]
    print(lines[0][0])
    assert lines[0] == lines[1]


def test_refusal_as_a_command_leaves_no_file(tmp_path):
    status, stdout, err = run_console(["prim", "pair", *options(w="0.145")], tmp_path)
    assert status == 2
    assert stdout == "" and len(err.strip().splitlines()) == 1
    assert list(tmp_path.iterdir()) == []


# outputs
def test_default_output_in_an_empty_folder(tmp_path):
    status, stdout, _ = run_console(["prim", "pair", "--type", "nmos", "--w", "2", "--fingers", "8"], tmp_path)
    assert status == 0
    assert "wrote build/pair/pair_nmos_w2_f8.gds and build/pair/pair_nmos_w2_f8.spice" in stdout
    assert sorted(path.name for path in (tmp_path / "build" / "pair").iterdir()) == [
        "pair_nmos_w2_f8.gds",
        "pair_nmos_w2_f8.spice",
    ]


@pytest.mark.parametrize(
    "argv, name",
    [
        (["--type", "pmos", "--w", "0.5", "--fingers", "4"], "pair_pmos_w0p5_f4"),
        (["--type", "nmos", "--w", "2u", "--fingers", "8", "--l", "0.2", "--common-centroid"], "pair_nmos_w2_f8_l0p2_cc"),
        (["--type", "nmos", "--w", "1", "--fingers", "4", "--no-tap"], "pair_nmos_w1_f4_notap"),
    ],
)
def test_default_names(tmp_path, monkeypatch, capsys, argv, name):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["prim", "pair", *argv]) == 0
    stdout = capsys.readouterr().out
    print(stdout.strip())
    assert f"wrote build/pair/{name}.gds" in stdout
    assert (tmp_path / "build" / "pair" / f"{name}.spice").is_file()


def test_output_into_new_folders(tmp_path):
    status, out = draw(tmp_path / "deep" / "er", *options())
    assert status == 0
    ports = next(line for line in out.with_suffix(".spice").read_text().splitlines() if line.startswith(".subckt"))
    assert ports.split()[2:] == ["DA", "DB", "GA", "GB", "S", "B"]


# the netlist against the drawing
def netlist_devices(path):
    """Device lines of a written netlist as (name, drain, gate, source, bulk, model, parameters)."""
    found = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("X"):
            tokens = line.split()
            found.append((*tokens[:6], tokens[6:]))
    return found


def key_of(finger, tie):
    if finger.gate == tie:
        return matched.DUMMY
    return {"GA": "A", "GB": "B"}.get(finger.gate, "?")


def argv_of(params):
    argv = [f"--type={params.kind}", f"--w={params.w:g}", f"--fingers={params.fingers}", f"--l={params.l:g}"]
    if params.common_centroid:
        argv.append("--common-centroid")
    if not params.tap:
        argv.append("--no-tap")
    return argv


def slot_patterns(params):
    """ABBA repeated along one row, or ABBA over BAAB on two, spelled out as literals."""
    if not params.common_centroid:
        return ["".join("ABBA"[index % 4] for index in range(params.fingers))]
    first = "".join("ABBA"[index % 4] for index in range(params.fingers // 2))
    return [first, first.translate(str.maketrans("AB", "BA"))]


CELLS = {
    "nmos_row": pair.PairParams("nmos", 2, 8),
    "pmos_row": pair.PairParams("pmos", 2, 8),
    "nmos_cc": pair.PairParams("nmos", 2, 8, common_centroid=True),
    "pmos_cc": pair.PairParams("pmos", 1, 4, common_centroid=True),
    "nmos_cc12": pair.PairParams("nmos", 1, 12, common_centroid=True),
    "nmos_notap": pair.PairParams("nmos", 0.5, 4, tap=False),
    "nmos_long": pair.PairParams("nmos", 0.3, 12, l=0.5),
}


@pytest.mark.parametrize("name", CELLS)
def test_netlist_matches_the_drawing(tmp_path, name):
    params = CELLS[name]
    status, out = draw(tmp_path, *argv_of(params), name=name)
    assert status == 0
    cell = pair.check_params(params, TECH)
    tie = cell.tie

    # read the fingers back and check their order row by row
    rows = matched.finger_rows(matched.read_fingers(out, TECH))
    drawn = [[key_of(finger, tie) for finger in row] for row in rows]
    for row in drawn:
        print(f"{name}: {' '.join(row)}")
    assert all(row[0] == row[-1] == matched.DUMMY for row in drawn)
    slots = ["".join(row[1:-1:2]) for row in drawn]
    print(f"slots {slots}")
    assert slots == slot_patterns(params)
    assert drawn == [matched.finger_order(slots) for slots in pair.rows(params)]

    # every finger against its netlist line, in the same order
    fingers = [finger for row in rows for finger in row]
    devices = netlist_devices(out.with_suffix(".spice"))
    assert len(devices) == len(fingers) == 2 * params.fingers + 2 * len(rows)
    model = matched.MODELS[params.kind]
    for finger, (_, drain, gate, source, bulk, device_model, parameters) in zip(fingers, devices):
        assert finger.kind == params.kind
        assert device_model == model
        assert bulk == cell.bulk
        assert finger.gate == gate
        assert finger.diffusions == tuple(sorted((drain, source)))
        assert finger.w == pytest.approx(params.w) and finger.l == pytest.approx(params.l)
        assert parameters == [f"w={params.w:g}u", f"l={params.l:g}u", "ng=1"]
    assert not re.search(r"\bm\s*=", out.with_suffix(".spice").read_text())

    # both sides share a centroid
    centroids = {}
    for key in ("A", "B"):
        chosen = [finger for finger in fingers if key_of(finger, tie) == key]
        assert len(chosen) == params.fingers
        centroids[key] = (sum(f.x for f in chosen) / len(chosen), sum(f.y for f in chosen) / len(chosen))
    print(f"centroids {centroids}")
    assert centroids["A"] == pytest.approx(centroids["B"], abs=1e-3)


def layers(path, *names):
    """Regions of the named layers, copied while the layout is open."""
    layout, cell = inspect.read_layout(path)
    return [kdb.Region(list(inspect.region(layout, cell, TECH, name).each())) for name in names]


def test_pmos_sits_in_nwell_with_its_own_ntap(tmp_path):
    status, out = draw(tmp_path, *options(type="pmos"), name="pmos")
    assert status == 0
    activ, psd, nwell = layers(out, "Activ.drawing", "pSD.drawing", "NWell.drawing")
    pmos = activ & psd
    enclosure = to_nm(TECH.rule("NW_c"))
    print(f"PMOS diffusion {pmos.area() / 1e6:.2f} um2, NWell {nwell.area() / 1e6:.2f} um2")
    assert not pmos.is_empty()
    assert (pmos.sized(enclosure) - nwell).is_empty()
    ntap = (activ - psd) & nwell
    assert not ntap.is_empty()
    verdict = ringcheck.check(out, TECH)
    for line in verdict.lines:
        print(line)
    assert verdict.passed
    labels = {text for text, _, _ in inspect.texts(*inspect.read_layout(out), TECH, "Metal1.text")}
    assert "NW" in labels


def test_nmos_has_a_ptap_ring_and_no_nwell(tmp_path):
    status, out = draw(tmp_path, *options(), name="nmos")
    assert status == 0
    nwell, psd = layers(out, "NWell.drawing", "pSD.drawing")
    assert nwell.is_empty() and not psd.is_empty()
    verdict = ringcheck.check(out, TECH)
    for line in verdict.lines:
        print(line)
    assert verdict.passed


def test_no_tap_ties_the_dummies_to_the_source(tmp_path):
    status, out = draw(tmp_path, *options(fingers="4") + ["--no-tap"], name="bare")
    assert status == 0
    activ, psd = layers(out, "Activ.drawing", "pSD.drawing")
    assert (activ & psd).is_empty()
    dummies = [line for line in out.with_suffix(".spice").read_text().splitlines() if line.startswith("XDUMMY")]
    print(dummies)
    assert len(dummies) == 2 and all(line.split()[1:5] == ["S", "S", "S", "B"] for line in dummies)


def test_no_tap_cell_takes_a_guard_ring(tmp_path, capsys):
    status, core = draw(tmp_path, *options(fingers="4") + ["--no-tap"], name="core")
    assert status == 0
    ringed = tmp_path / "ringed.gds"
    status = cli.main(["prim", "ring", "--around", str(core), "--kind", "ptap", "--net", "VSS", "-o", str(ringed)])
    print(capsys.readouterr().out.strip())
    assert status == 0
    subckt = next(line for line in ringed.with_suffix(".spice").read_text().splitlines() if line.startswith(".subckt"))
    assert subckt.split()[2:] == ["DA", "DB", "GA", "GB", "S", "VSS"]
    verdict = ringcheck.check(ringed, TECH)
    print("\n".join(verdict.lines))
    assert verdict.passed


def test_shapes_on_grid(tmp_path):
    grid = to_nm(TECH.rule("grid"))
    for index, argv in enumerate([options(l="0.135"), options(w="0.15", l="0.145") + ["--common-centroid"]]):
        status, out = draw(tmp_path, *argv, name=f"grid{index}")
        assert status == 0
        layout, cell = inspect.read_layout(out)
        bad = []
        for layer_index in layout.layer_indexes():
            for polygon in kdb.Region(cell.begin_shapes_rec(layer_index)).each():
                bad += [point for point in polygon.each_point_hull() if point.x % grid or point.y % grid]
        print(f"{' '.join(argv)}: {len(bad)} vertices off the grid")
        assert bad == []


# balance: the bench on the extracted pairs against the extracted wiring
BENCH_CELLS = {
    "pair_nmos": options(),
    "pair_pmos": options(type="pmos"),
    "pair_nmos_cc": options() + ["--common-centroid"],
}
NETS = ("DA", "DB", "GA", "GB")


def require(tool):
    path = shutil.which(tool)
    assert path, f"{tool} not found on PATH; the hand check cannot run"
    return path


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """Draw the bench cells and extract them with signoff in a scratch project."""
    require("signoff")
    work = tmp_path_factory.mktemp("pair")
    gds = work / "build" / "gds"
    gds.mkdir(parents=True)
    (work / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "prims.limits.toml", work / "signoff")
    cells = ", ".join(f'"{cell}"' for cell in BENCH_CELLS)
    (work / "signoff" / "hand.toml").write_text(
        f'include = "signoff/prims.limits.toml"\n[library]\ncells = [{cells}]\n'
        'layout = "build/gds/{cell}.gds"\nschematic = "build/gds/{cell}.spice"\n'
    )
    for cell, argv in BENCH_CELLS.items():
        assert draw(gds, *argv, name=cell)[0] == 0
    print(f"extracting {', '.join(BENCH_CELLS)}")
    result = subprocess.run(
        ["signoff", "extract", "signoff/hand.toml", *BENCH_CELLS], cwd=work, capture_output=True, text=True
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return {cell: work / "build" / "extracted" / f"{cell}.spice" for cell in BENCH_CELLS}


def run_bench(netlists, folder, deck=DECK):
    require("ngspice")
    print(f"running {Path(deck).name} on {', '.join(Path(path).name for path in netlists)}")
    figures = spice.figures(spice.run_deck(deck, netlists, folder, process="tt", vdd=3.3, temp=27))
    print(figures)
    return figures


def extracted_wiring(path):
    """Wiring capacitance of each port net in fF, summed over the extracted capacitors, and the drain junction sizes."""
    wiring = dict.fromkeys(NETS, 0.0)
    junctions = {"DA": [], "DB": []}
    for line in spice.logical_lines(Path(path).read_text()):
        tokens = line.split()
        if tokens[0][0] in "Cc":
            value = spice.parse_value(tokens[3]) * 1e15
            for net in tokens[1:3]:
                if net in wiring:
                    wiring[net] += value
        elif tokens[0][0] in "Xx":
            parameters = dict(token.split("=", 1) for token in tokens if "=" in token)
            for terminal, (area, edge) in ((1, ("ad", "pd")), (3, ("as", "ps"))):
                if tokens[terminal] in junctions:
                    junctions[tokens[terminal]].append((parameters[area], parameters[edge]))
    return wiring, junctions


def hand_misses(netlists, figures):
    """Cells whose simulated drain or gate difference is not the extracted wiring's difference."""
    misses = []
    for cell, path in netlists.items():
        wiring, junctions = extracted_wiring(path)
        # Equal drain junctions cancel, so the difference is the wiring's.
        assert sorted(junctions["DA"]) == sorted(junctions["DB"]), junctions
        for first, second in (("da", "db"), ("ga", "gb")):
            hand = wiring[first.upper()] - wiring[second.upper()]
            simulated = figures[f"{cell}_{first}_ff"] - figures[f"{cell}_{second}_ff"]
            print(f"{cell} {first} - {second}: hand {hand:+.5f} fF, simulated {simulated:+.5f} fF")
            if abs(simulated - hand) > HAND_TOLERANCE_FF + 0.02 * abs(hand):
                misses.append(f"{cell}_{first}")
    return misses


# The deck prints 6 digits of about 20 fF, so 0.001 fF covers its rounding.
HAND_TOLERANCE_FF = 0.001


@pytest.fixture(scope="module")
def simulated(extracted, tmp_path_factory):
    return run_bench(extracted.values(), tmp_path_factory.mktemp("pair_run"))


def test_hand_check_against_the_extracted_pairs(extracted, simulated):
    assert hand_misses(extracted, simulated) == []


def test_bench_prints_every_net_and_the_balance(simulated):
    for cell in BENCH_CELLS:
        values = {net: simulated[f"{cell}_{net.lower()}_ff"] for net in NETS}
        drains = 200 * abs(values["DA"] - values["DB"]) / (values["DA"] + values["DB"])
        gates = 200 * abs(values["GA"] - values["GB"]) / (values["GA"] + values["GB"])
        print(f"{cell}: {values}, drains {drains:.4f}%, gates {gates:.4f}%")
        assert all(value > 1 for value in values.values())
        assert simulated[f"{cell}_drain_mismatch_pct"] == pytest.approx(drains, abs=1e-3)
        assert simulated[f"{cell}_gate_mismatch_pct"] == pytest.approx(gates, abs=1e-3)


def edited_deck(folder, old, new):
    text = DECK.read_text()
    assert old in text
    path = folder / "pair.sp"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize(
    "old, new",
    [
        ("let omega = 2*pi*2.4e9", "let omega = 2.4e9"),
        ("let db = -imag(i(v{$cell}_db1))", "let db = -imag(i(v{$cell}_da0))"),
        ("let gb = -imag(i(v{$cell}_gb3))", "let gb = -imag(i(v{$cell}_ga2))"),
    ],
    ids=["frequency_for_omega", "drain_probed_twice", "gate_probed_twice"],
)
def test_hand_check_catches_a_wrong_bench(extracted, tmp_path, old, new):
    figures = run_bench(extracted.values(), tmp_path / "run", edited_deck(tmp_path, old, new))
    misses = hand_misses(extracted, figures)
    print(misses)
    assert "pair_nmos_da" in misses or "pair_nmos_ga" in misses


def test_deck_simulates_alone_on_the_drawn_netlists(extracted, tmp_path):
    """The committed deck runs by itself on the generator's netlists."""
    require("ngspice")
    work = extracted["pair_nmos"].parents[2]
    shutil.copy(DECK, work / "pair_alone.sp")
    shutil.copy(kit.kit_root() / "libs.tech" / "ngspice" / ".spiceinit", work / ".spiceinit")
    result = subprocess.run(
        ["ngspice", "-b", "pair_alone.sp"], cwd=work, capture_output=True, text=True,
        env=dict(os.environ, PDK=kit.KIT, OMP_NUM_THREADS="1"),
    )
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    figures = spice.figures(output)
    print(figures)
    # Without wiring, the two sides of each pair are the same devices.
    for cell in BENCH_CELLS:
        assert figures[f"{cell}_drain_mismatch_pct"] == pytest.approx(0, abs=1e-3)
        assert figures[f"{cell}_gate_mismatch_pct"] == pytest.approx(0, abs=1e-3)
