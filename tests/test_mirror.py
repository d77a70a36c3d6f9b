"""Current mirror generator, drawn order and ratio"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from crumb import cli, spice
from crumb import tech as kit
from crumb.layout import matched, mirror, ringcheck
from console import run_console, with_changes

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "mirror.sp"
TECH = kit.load()
BASE = {"--type": "nmos", "--ratio": "4", "--w": "5"}


def options(**changes):
    return with_changes(BASE, **changes)


def draw(folder, *argv, name="mirror"):
    out = folder / f"{name}.gds"
    command = ["prim", "mirror", *argv, "-o", str(out)]
    status = cli.main(command)
    print(f"crumb {' '.join(command)}: exit {status}")
    return status, out




# refusals just past each limit, and garbled, zero, negative and missing values
REFUSALS = [
    (options(ratio="-1"), "--ratio"),
    (options(ratio="4.5"), "--ratio"),
    (options(ratio="x"), "--ratio"),
    (options(ratio=""), "--ratio"),
    (options(ratio=None), "--ratio"),
    (options(ratio="51"), "--ratio"),
    (options(ratio="26", fingers="4"), "--ratio"),
    (options(fingers="3"), "--fingers"),
    (options(fingers="1"), "--fingers"),
    (options(fingers="0"), "--fingers"),
    (options(fingers="-2"), "--fingers"),
    (options(fingers="102", ratio="0"), "--fingers"),
    (options(fingers="x"), "--fingers"),
    (options(ratio="1"), "--fingers"),
    (options(ratio="3"), "--fingers"),
    (options(ratio="1", fingers="6"), "--fingers"),
    (options(w="0.145"), "--w"),
    (options(w="10.005"), "--w"),
    (options(w="5.002"), "--w"),
    (options(w="0.255"), "--w"),
    (options(w="0"), "--w"),
    (options(w="-5"), "--w"),
    (options(w="5q"), "--w"),
    (options(w=None), "--w"),
    (options(type="pmos", w="0.145"), "--w"),
    (options(l="0.125"), "--l"),
    (options(l="10.005"), "--l"),
    (options(l="-1"), "--l"),
    (options(type="bjt"), "--type"),
    (options(type=None), "--type"),
    (options(type="pmos") + ["--no-tap"], "--no-tap"),
]


@pytest.mark.parametrize("argv, option", REFUSALS, ids=[" ".join(case[0]) for case in REFUSALS])
def test_refusals(tmp_path, capsys, argv, option):
    out = tmp_path / "mirror.gds"
    out.write_text("kept")
    status = cli.main(["prim", "mirror", *argv, "-o", str(out)])
    err = capsys.readouterr().err
    print(f"{' '.join(argv)}: exit {status}: {err.strip()}")
    assert status == 2
    assert len(err.strip().splitlines()) == 1
    assert option in err
    assert "Traceback" not in err
    assert out.read_text() == "kept"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["mirror.gds"]


@pytest.mark.parametrize(
    "argv",
    [
        options(ratio="50", w="0.3"),
        options(ratio="25", fingers="4", w="0.3"),
        options(ratio="0", fingers="100", w="0.3"),
        options(ratio="1", fingers="4"),
        options(ratio="0"),
        options(w="0.15", type="pmos"),
        options(w="10u", l="10", ratio="1", fingers="4"),
    ],
    ids=lambda argv: " ".join(argv),
)
def test_limits_are_accepted(tmp_path, argv):
    status, out = draw(tmp_path, *argv)
    assert status == 0
    assert out.is_file() and out.with_suffix(".spice").is_file()


def test_refusal_as_a_command_leaves_no_file(tmp_path):
    status, stdout, err = run_console(["prim", "mirror", *options(ratio="3")], tmp_path)
    assert status == 2
    assert stdout == "" and len(err.strip().splitlines()) == 1
    assert list(tmp_path.iterdir()) == []


# outputs
def test_default_output_in_an_empty_folder(tmp_path):
    status, stdout, _ = run_console(["prim", "mirror", "--type", "nmos", "--ratio", "4", "--w", "5"], tmp_path)
    assert status == 0
    assert "wrote build/mirror/mirror_nmos_1x4_w5_f2.gds and build/mirror/mirror_nmos_1x4_w5_f2.spice" in stdout
    assert sorted(path.name for path in (tmp_path / "build" / "mirror").iterdir()) == [
        "mirror_nmos_1x4_w5_f2.gds",
        "mirror_nmos_1x4_w5_f2.spice",
    ]


@pytest.mark.parametrize(
    "argv, name",
    [
        (["--type", "nmos", "--ratio", "0", "--w", "5"], "mirror_nmos_ref_w5_f2"),
        (["--type", "pmos", "--ratio", "1", "--w", "0.5", "--fingers", "4", "--l", "0.2"], "mirror_pmos_1x1_w0p5_f4_l0p2"),
        (["--type", "nmos", "--ratio", "2", "--w", "1", "--no-tap"], "mirror_nmos_1x2_w1_f2_notap"),
    ],
)
def test_default_names(tmp_path, monkeypatch, capsys, argv, name):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["prim", "mirror", *argv]) == 0
    stdout = capsys.readouterr().out
    print(stdout.strip())
    assert f"wrote build/mirror/{name}.gds" in stdout
    assert (tmp_path / "build" / "mirror" / f"{name}.spice").is_file()


# the reference and output slots share a centroid
@pytest.mark.parametrize("fingers", [2, 4, 6, 8, 10, 12])
def test_arrangement_shares_a_centroid(fingers):
    for ratio in range(0, 13):
        if (fingers // 2) % 2 and ratio % 2:
            continue
        slots = mirror.arrangement(ratio, fingers)
        reference = [index for index, key in enumerate(slots) if key == mirror.REFERENCE]
        output = [index for index, key in enumerate(slots) if key == mirror.OUTPUT]
        middle = (len(slots) - 1) / 2
        print(f"1:{ratio} of {fingers} fingers: {''.join(key[0] for key in slots)}")
        assert len(reference) == fingers // 2 and len(output) == ratio * fingers // 2
        assert sum(reference) / len(reference) == pytest.approx(middle)
        assert not output or sum(output) / len(output) == pytest.approx(middle)
        assert slots == slots[::-1]


def test_arrangement_of_the_signed_off_ratios():
    assert "".join(key[0] for key in mirror.arrangement(4, 2)) == "OOROO"
    assert "".join(key[0] for key in mirror.arrangement(1, 4)) == "ORRO"
    assert "".join(key[0] for key in mirror.arrangement(0, 2)) == "R"


# the netlist against the drawing
def netlist_devices(path):
    found = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("X"):
            tokens = line.split()
            found.append((*tokens[:6], tokens[6:]))
    return found


def key_of(finger, tie):
    """REF, OUT or dummy, from the nets that a finger's gate and diffusions reach."""
    if finger.gate == tie and tie in finger.diffusions:
        return matched.DUMMY
    if finger.gate != mirror.REFERENCE:
        return "?"
    drains = set(finger.diffusions) - {matched.SOURCE}
    return drains.pop() if len(drains) == 1 else "?"


def argv_of(params):
    argv = [f"--type={params.kind}", f"--ratio={params.ratio}", f"--w={params.w:g}", f"--fingers={params.fingers}",
            f"--l={params.l:g}"]
    return argv if params.tap else argv + ["--no-tap"]


CELLS = {
    "nmos_1x4": mirror.MirrorParams("nmos", 4, 5),
    "pmos_1x4": mirror.MirrorParams("pmos", 4, 5),
    "replica": mirror.MirrorParams("nmos", 0, 5),
    "nmos_1x1": mirror.MirrorParams("nmos", 1, 1, fingers=4),
    "pmos_1x3": mirror.MirrorParams("pmos", 3, 0.5, fingers=4, l=0.2),
    "nmos_1x2_notap": mirror.MirrorParams("nmos", 2, 0.3, fingers=6, tap=False),
}


@pytest.mark.parametrize("name", CELLS)
def test_netlist_matches_the_drawing(tmp_path, name):
    params = CELLS[name]
    status, out = draw(tmp_path, *argv_of(params), name=name)
    assert status == 0
    cell = mirror.check_params(params, TECH)

    # read the fingers back and check their order
    rows = matched.finger_rows(matched.read_fingers(out, TECH))
    assert len(rows) == 1
    fingers = rows[0]
    drawn = [key_of(finger, cell.tie) for finger in fingers]
    print(f"{name}: {' '.join(drawn)}")
    assert drawn[0] == drawn[-1] == matched.DUMMY
    assert drawn == matched.finger_order(mirror.arrangement(params.ratio, params.fingers))
    assert drawn.count(mirror.REFERENCE) == params.fingers
    assert drawn.count(mirror.OUTPUT) == params.ratio * params.fingers

    # every finger against its netlist line
    devices = netlist_devices(out.with_suffix(".spice"))
    assert len(devices) == len(fingers) == (params.ratio + 1) * params.fingers + 2
    for finger, (_, drain, gate, source, bulk, model, parameters) in zip(fingers, devices):
        assert finger.kind == params.kind and model == matched.MODELS[params.kind]
        assert bulk == cell.bulk
        assert finger.gate == gate
        assert finger.diffusions == tuple(sorted((drain, source)))
        assert finger.w == pytest.approx(params.w) and finger.l == pytest.approx(params.l)
        assert parameters == [f"w={params.w:g}u", f"l={params.l:g}u", "ng=1"]
    assert not re.search(r"\bm\s*=", out.with_suffix(".spice").read_text())

    # the two halves share a centroid
    if params.ratio:
        centres = {}
        for key in (mirror.REFERENCE, mirror.OUTPUT):
            chosen = [finger.x for finger, drawn_key in zip(fingers, drawn) if drawn_key == key]
            centres[key] = sum(chosen) / len(chosen)
        print(f"centroids {centres}")
        assert centres[mirror.REFERENCE] == pytest.approx(centres[mirror.OUTPUT], abs=1e-3)

    # a cell with its ring passes the ring check, a PMOS one round its NWell
    if params.tap:
        verdict = ringcheck.check(out, TECH)
        print("\n".join(verdict.lines))
        assert verdict.passed


def driver_replica():
    """w and l in um of MR1 and MR2 in the driver schematic."""
    found = {}
    for line in (ROOT / "xschem" / "driver.sch").read_text().splitlines():
        match = re.search(r"\{name=(MR[12]) l=([\d.]+)u w=([\d.]+)u ng=1 m=1 model=sg13_lv_nmos", line)
        if match:
            found[match.group(1)] = (float(match.group(3)), float(match.group(2)))
    return found


def test_replica_is_the_drivers(tmp_path):
    replica = driver_replica()
    print(f"driver: {replica}")
    assert sorted(replica) == ["MR1", "MR2"] and len(set(replica.values())) == 1
    w, l = replica["MR1"]
    status, out = draw(tmp_path, "--type=nmos", "--ratio=0", f"--w={w:g}", "--fingers=2", f"--l={l:g}", name="replica")
    assert status == 0
    fingers = matched.read_fingers(out, TECH)
    active = [finger for finger in fingers if finger.gate == mirror.REFERENCE]
    print(active)
    assert len(active) == 2 and len(fingers) == 4
    assert all(finger.w == pytest.approx(w) and finger.l == pytest.approx(l) for finger in active)
    assert all(finger.diffusions == ("REF", "S") for finger in active)
    subckt = next(line for line in out.with_suffix(".spice").read_text().splitlines() if line.startswith(".subckt"))
    assert subckt.split()[2:] == ["REF", "S", "B"]


# the ratio: the bench on the extracted mirrors against the drawn widths
BENCH_CELLS = {
    "mirror_nmos_1x4": mirror.MirrorParams("nmos", 4, 5),
    "mirror_pmos_1x4": mirror.MirrorParams("pmos", 4, 5),
    "mirror_replica": mirror.MirrorParams("nmos", 0, 5),
}
HAND_TOLERANCE = 0.005


def require(tool):
    path = shutil.which(tool)
    assert path, f"{tool} not found on PATH; the hand check cannot run"
    return path


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """Draw the bench cells and extract them with signoff in a scratch project."""
    require("signoff")
    work = tmp_path_factory.mktemp("mirror")
    gds = work / "build" / "gds"
    gds.mkdir(parents=True)
    (work / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "prims.limits.toml", work / "signoff")
    cells = ", ".join(f'"{cell}"' for cell in BENCH_CELLS)
    (work / "signoff" / "hand.toml").write_text(
        f'include = "signoff/prims.limits.toml"\n[library]\ncells = [{cells}]\n'
        'layout = "build/gds/{cell}.gds"\nschematic = "build/gds/{cell}.spice"\n'
    )
    layouts = {}
    for cell, params in BENCH_CELLS.items():
        status, layouts[cell] = draw(gds, *argv_of(params), name=cell)
        assert status == 0
    print(f"extracting {', '.join(BENCH_CELLS)}")
    result = subprocess.run(
        ["signoff", "extract", "signoff/hand.toml", *BENCH_CELLS], cwd=work, capture_output=True, text=True
    )
    assert result.returncode == 0, result.stdout + result.stderr
    netlists = {cell: work / "build" / "extracted" / f"{cell}.spice" for cell in BENCH_CELLS}
    return {"work": work, "layouts": layouts, "netlists": netlists}


def run_bench(netlists, folder):
    require("ngspice")
    print(f"running {DECK.name} on {', '.join(Path(path).name for path in netlists)}")
    figures = spice.figures(spice.run_deck(DECK, netlists, folder, process="tt", vdd=3.3, temp=27))
    print(figures)
    return figures


def drawn_ratio(path):
    """Output over reference width, counted finger by finger from the GDS."""
    widths = {mirror.REFERENCE: [], mirror.OUTPUT: []}
    for finger in matched.read_fingers(path, TECH):
        key = key_of(finger, matched.BULKS[finger.kind])
        if key in widths:
            widths[key].append(finger.w)
    print(f"{Path(path).stem}: {len(widths['REF'])} reference and {len(widths['OUT'])} output fingers, "
          f"widths {sorted(set(widths['REF'] + widths['OUT']))} um")
    return sum(widths[mirror.OUTPUT]) / sum(widths[mirror.REFERENCE]), sum(widths[mirror.REFERENCE])


def ratio_misses(layouts, figures):
    misses = []
    for kind in ("nmos", "pmos"):
        cell = f"mirror_{kind}_1x4"
        hand, _ = drawn_ratio(layouts[cell])
        simulated = figures[f"mirror_{kind}_ratio"]
        print(f"{cell}: drawn {hand:.5f}, simulated {simulated:.5f} ({simulated / hand - 1:+.3%})")
        if abs(simulated / hand - 1) > HAND_TOLERANCE:
            misses.append(cell)
    return misses


def test_hand_check_against_the_drawn_widths(extracted, tmp_path):
    figures = run_bench(extracted["netlists"].values(), tmp_path / "run")
    assert ratio_misses(extracted["layouts"], figures) == []


def test_hand_check_catches_a_dropped_output_finger(extracted, tmp_path):
    netlists = dict(extracted["netlists"])
    text = netlists["mirror_nmos_1x4"].read_text()
    lines = text.splitlines()
    output = [index for index, line in enumerate(lines) if line.startswith("X") and line.split()[1] == "OUT"]
    assert output
    del lines[output[0]]
    cut = tmp_path / "mirror_nmos_1x4.spice"
    cut.write_text("\n".join(lines) + "\n")
    netlists["mirror_nmos_1x4"] = cut
    print("one output finger of mirror_nmos_1x4 removed from its extracted netlist")
    figures = run_bench(netlists.values(), tmp_path / "run")
    assert ratio_misses(extracted["layouts"], figures) == ["mirror_nmos_1x4"]


def test_bench_runs_at_the_replicas_current_density(extracted):
    text = DECK.read_text()
    iref = spice.parse_value(re.search(r"^\.param iref=(\S+)", text, re.MULTILINE).group(1))
    _, reference = drawn_ratio(extracted["layouts"]["mirror_nmos_1x4"])
    density = iref / reference * 1e3
    print(f"reference {reference:g} um at {iref * 1e3:g} mA: {density:.4f} mA/um")
    assert density == pytest.approx(0.042, rel=0.01)


def test_deck_simulates_alone_on_the_drawn_netlists(extracted, tmp_path):
    """The committed deck runs by itself on the generator's netlists."""
    require("ngspice")
    work = extracted["work"]
    shutil.copy(DECK, work / "mirror_alone.sp")
    shutil.copy(kit.kit_root() / "libs.tech" / "ngspice" / ".spiceinit", work / ".spiceinit")
    result = subprocess.run(
        ["ngspice", "-b", "mirror_alone.sp"], cwd=work, capture_output=True, text=True,
        env=dict(os.environ, PDK=kit.KIT, OMP_NUM_THREADS="1"),
    )
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    figures = spice.figures(output)
    print(figures)
    assert figures["mirror_nmos_ratio"] == pytest.approx(4, rel=1e-3)
    assert figures["mirror_pmos_ratio"] == pytest.approx(4, rel=1e-3)
    assert figures["replica_vgs_v"] == pytest.approx(figures["mirror_nmos_vgs_v"], abs=1e-3)
