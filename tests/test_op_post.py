"""op bench post script"""

import importlib.util
import math
import os
import re
import shutil
import struct
import subprocess
from pathlib import Path

import pytest
from spicelib import RawRead

from crumb import cli, rating, spice, stress
from crumb import tech as kit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "op"
HAND_LIMIT = 1.65

# round limits for the arithmetic cases, not the kit's ratings
LIMITS = {"gs": 2.0, "gd": 2.0, "ds": 2.0, "db": 10.0, "sb": 10.0}


def load_post():
    spec = importlib.util.spec_from_file_location("op_post", ROOT / "benches" / "op_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load_post()


def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines if not line.startswith("#"))}


def run_post(folder, capsys):
    """Run the script on a folder and return its exit status, figure lines and stderr."""
    capsys.readouterr()
    status = post.main(["op_post.py", str(folder)])
    captured = capsys.readouterr()
    print(f"op_post {folder.name}: exit {status}")
    for line in (captured.out + captured.err).splitlines():
        print(f"  {line}")
    return status, captured.out.splitlines(), captured.err


def require(tool):
    path = shutil.which(tool)
    assert path, f"{tool} not found on PATH; the bench cannot run"
    return path


def run_ngspice(folder):
    require("ngspice")
    shutil.copy(kit.kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    print(f"running ngspice on {folder / 'run.sp'}")
    result = subprocess.run(
        ["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
        env=dict(os.environ, PDK=kit.KIT, OMP_NUM_THREADS="1"),
    )
    output = result.stdout + result.stderr
    assert result.returncode == 0 and not re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE), output
    assert (folder / "op.raw").is_file(), output


def draft_folder(folder, stack_netlist):
    """A run folder of the draft driver: the bench deck and every cell in cells.spice."""
    folder.mkdir(parents=True)
    shutil.copy(CASES / "driver_op.sp", folder / "run.sp")
    (folder / "cells.spice").write_text((CASES / "driver.spice").read_text() + Path(stack_netlist).read_text())
    return folder


def read_draft(folder):
    cells, globals_, _, (nets, model) = stress.read_cells(stress.netlist(folder))
    return stress.flatten(cells, globals_, nets, model)


@pytest.fixture(scope="module")
def draft(tmp_path_factory):
    folder = draft_folder(tmp_path_factory.mktemp("op") / "draft", CASES / "driver_stack.spice")
    run_ngspice(folder)
    return folder


def copy_of(folder, tmp_path):
    target = tmp_path / "run"
    shutil.copytree(folder, target)
    return target


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path.name}"
    path.write_text(text.replace(old, new, 1))


# R15: every MOS device of the block is probed
def mos_instances(text):
    """Instance names of sg13_lv_nmos and of driver_stack in each subcircuit, read line by line."""
    found = {}
    cell = None
    for line in text.splitlines():
        tokens = line.lower().split()
        if tokens[:1] == [".subckt"]:
            cell = tokens[1]
            found[cell] = {"mos": [], "stacks": []}
        elif cell and "sg13_lv_nmos" in tokens:
            found[cell]["mos"].append(tokens[0])
        elif cell and "driver_stack" in tokens:
            found[cell]["stacks"].append(tokens[0])
    return found


def test_draft_probes_every_mos_device(tmp_path):
    folder = draft_folder(tmp_path / "draft", CASES / "driver_stack.spice")
    cells = mos_instances((folder / "cells.spice").read_text())
    expected = {f"x1.{name}" for name in cells["driver"]["mos"]}
    expected |= {f"x1.{side}.{name}" for side in cells["driver"]["stacks"] for name in cells["driver_stack"]["mos"]}
    print(f"draft netlist: {len(cells['driver']['mos'])} devices in driver, "
          f"{len(cells['driver']['stacks'])} stacks of {len(cells['driver_stack']['mos'])}")

    devices, stacks = read_draft(folder)
    probed = [device.path for device in devices]
    print(f"probed {len(probed)} devices, stacks {sorted(stacks)}")
    assert len(probed) == len(set(probed))
    assert set(probed) == expected
    assert len(probed) == 2 * 84 + 6
    assert {"x1.xmcap1", "x1.xmcap2", "x1.xmr1", "x1.xmr2", "x1.xmd2", "x1.xmd3"} <= set(probed)


def test_draft_run_prints_every_figure(draft, capsys):
    status, lines, _ = run_post(draft, capsys)
    assert status == 0
    values = figures(lines)
    names = ["dc_ratio", "gb_max_v", "split_err_mv", "split_worst_k", "src_rise_mv", "vs_v", "devices"]
    names += [f"{kind}{k}_{end}_v" for k in (1, 2, 3) for kind, end in
              (("vds", "min"), ("vds", "max"), ("vgs", "min"), ("vgs", "max"), ("vdb", "max"))]
    names += [f"{kind}_{name}_v" for name in ("xmr1", "xmr2", "xmcap1", "xmcap2", "xmd2", "xmd3") for kind in ("vds", "vgs")]
    assert sorted(values) == sorted(names)
    assert values["devices"] == 174
    assert values["src_rise_mv"] == 0
    assert any(re.match(r"^# dc_ratio from x1\.\S+ v(gs|gd|ds|db|sb) ", line) for line in lines)
    assert all(line.startswith("#") or re.match(r"^\w+ = \S+$", line) for line in lines)


def test_draft_figures_match_the_raw_file(draft, capsys):
    """Stack figures and the split error from the node voltages, read here without the script."""
    _, lines, _ = run_post(draft, capsys)
    values = figures(lines)
    raw = RawRead(str(draft / "op.raw"), verbose=False)

    def volts(net):
        return float(raw.get_trace(f"v({net})").get_wave()[0])

    vds = {1: [], 2: [], 3: []}
    errors = []
    for side, drain in (("xsp", "dp"), ("xsn", "dn")):
        for finger in range(28):
            n1, n2 = volts(f"x1.{side}.n1_{finger}"), volts(f"x1.{side}.n2_{finger}")
            for k, value in ((1, n1), (2, n2 - n1), (3, volts(drain) - n2)):
                vds[k].append(value)
                errors.append((abs(value - post.FRACTIONS[k - 1] * volts(drain)), k))
    print({k: (min(v), max(v)) for k, v in vds.items()}, max(errors))
    for k in (1, 2, 3):
        assert values[f"vds{k}_min_v"] == pytest.approx(min(vds[k]), abs=1e-5)
        assert values[f"vds{k}_max_v"] == pytest.approx(max(vds[k]), abs=1e-5)
    assert values["split_err_mv"] == pytest.approx(max(errors)[0] * 1000, abs=1e-3)
    assert values["split_worst_k"] == max(errors)[1]
    assert values["vs_v"] == pytest.approx(volts("vs"), abs=1e-5)
    assert values["vgs_xmr1_v"] == pytest.approx(volts("x1.vb1"), abs=1e-5)


def test_draft_run_reads_signoff_dir(draft, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(draft))
    capsys.readouterr()
    status = post.main(["op_post.py"])
    out = capsys.readouterr().out
    print(f"op_post with SIGNOFF_DIR={draft}: exit {status}, {len(out.splitlines())} lines")
    assert status == 0
    assert figures(out.splitlines())["devices"] == 174


def test_extracted_stack_gives_the_schematic_figures(draft, tmp_path, capsys):
    """Magic renumbers the stack devices and swaps some drains and sources; the figures must not change."""
    require("signoff")
    work = tmp_path / "extract"
    (work / "build" / "gds").mkdir(parents=True)
    (work / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "prims.limits.toml", work / "signoff")
    (work / "signoff" / "op.toml").write_text(
        'include = "signoff/prims.limits.toml"\n[library]\ncells = ["driver_stack"]\n'
        'layout = "build/gds/{cell}.gds"\nschematic = "build/gds/{cell}.spice"\n'
    )
    print("drawing driver_stack: 3 x 28 fingers of 5 um, merged")
    gds = work / "build" / "gds" / "driver_stack.gds"
    assert cli.main(["prim", "stack", "--n", "3", "--w", "5", "--fingers", "28", "--merged", "-o", str(gds)]) == 0
    print("extracting driver_stack")
    result = subprocess.run(["signoff", "extract", "signoff/op.toml", "driver_stack"], cwd=work, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    extracted = work / "build" / "extracted" / "driver_stack.spice"
    text = extracted.read_text()
    assert not re.search(r"^xm\d", text, re.IGNORECASE | re.MULTILINE), "extraction kept the schematic names"
    assert re.search(r"^x\d+ n\d+_\d+ g\d d ", text, re.IGNORECASE | re.MULTILINE), "no device with drain and source swapped"

    folder = draft_folder(tmp_path / "extracted", extracted)
    run_ngspice(folder)
    _, schematic, _ = run_post(draft, capsys)
    status, lines, _ = run_post(folder, capsys)
    assert status == 0
    expected = figures(schematic)
    for name, value in figures(lines).items():
        assert value == pytest.approx(expected[name], abs=1e-4), name
    assert figures(lines).keys() == expected.keys()


# one device at set terminal voltages, against the hand values
@pytest.fixture(scope="module")
def one(ngspice_deck):
    """op.raw of tests/cases/op/one/run.sp, written by ngspice with the kit's models for this module."""
    return ngspice_deck(CASES / "one", "run.sp", ["op.raw"], files=["cells.spice"], models=True)


def test_one_device_deck_writes_the_operating_point(one):
    raw = RawRead(str(one / "op.raw"), verbose=False)
    names = [name.lower() for name in raw.get_trace_names()]
    print(f"op.raw: {raw.get_plot_name().strip()}, {len(names)} vectors, {raw.get_len()} point")
    assert raw.get_plot_name().strip() == "Operating Point"
    assert {"v(d)", "v(g)", "v(s)", "v(b)", "v(x1.mid)"} <= set(names)
    assert raw.get_len() == 1


def test_one_device_ratio_matches_hand_value(one):
    cells, globals_, _, (nets, model) = stress.read_cells(stress.netlist(one))
    devices, _ = stress.flatten(cells, globals_, nets, model)
    voltages = post.read_voltages(one / "op.raw")
    found = {device.path: stress.pairs(device, voltages) for device in devices}
    print(f"one device: {found}")

    # D 1.5 V, G 1.1 V, S 0.2 V lifted 0.1 V inside the cell, B 0 V
    hand = {"gs": 0.8, "gd": -0.4, "ds": 1.2, "db": 1.5, "sb": 0.3, "gb": 1.1}
    assert list(found) == ["x1.xm1"]
    for pair, value in hand.items():
        assert found["x1.xm1"][pair] == pytest.approx(value, abs=1e-6), pair

    ratings = rating.load()
    limits = {pair: ratings.limit(pair) for pair in stress.GATED}
    ratio, path, pair, volts = stress.worst_ratio(found, limits)
    print(f"worst: {path} {pair} {volts} V, ratio {ratio}, hand {1.2 / HAND_LIMIT}")
    assert (path, pair) == ("x1.xm1", "ds")
    assert ratio == pytest.approx(1.2 / HAND_LIMIT, rel=0.01)


# quiescent current from the bench's own control block
def bench_control():
    text = (ROOT / "benches" / "op.sp").read_text()
    blocks = re.findall(r"^\.control\b.*?^\.endc\b[^\n]*\n", text, flags=re.M | re.S | re.I)
    assert len(blocks) == 1, f"benches/op.sp holds {len(blocks)} .control blocks, not one"
    return blocks[0]


def test_iq_of_a_known_load_matches_hand_value(tmp_path, ngspice_deck):
    # 3.3 V across 330 ohm draws 10 mA
    case = (CASES / "iq" / "run.sp").read_text()
    assert case.count("\n.end\n") == 1
    control = bench_control()
    print(f"control block of benches/op.sp:\n{control}")
    source = tmp_path / "iq"
    source.mkdir()
    (source / "run.sp").write_text(case.replace("\n.end\n", f"\n{control}.end\n"))
    folder = ngspice_deck(source, "run.sp", ["op.raw"])
    found = spice.figures((folder / "run.log").read_text())
    assert "iq_ma" in found, "the control block of benches/op.sp printed no iq_ma"
    iq = found["iq_ma"]
    print(f"iq_ma = {iq}, hand 10 mA")
    assert iq == pytest.approx(3.3 / 330 * 1000, rel=1e-6)


# worst device, pair and position on a small netlist
SMALL_CELLS = """\
.subckt driver DP DN VS VSS
xsp DP G1 G2 G3 VSS VSS driver_stack
xsn DN G1 G2 G3 VSS VSS driver_stack
XMA A GA VSS VSS sg13_lv_nmos w=1u l=0.13u
XMB B GB VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
.subckt driver_stack D G1 G2 G3 S B
XM1_0 n1_0 G1 S B sg13_lv_nmos w=5u l=0.13u
XM2_0 n2_0 G2 n1_0 B sg13_lv_nmos w=5u l=0.13u
XM3_0 D G3 n2_0 B sg13_lv_nmos w=5u l=0.13u
.ends
"""
SMALL_RUN = "* small driver\n.include cells.spice\nx1 DP DN VS 0 driver\n.end\n"
BALANCED = (0.9, 1.02, 1.08)


def small_folder(tmp_path, cells=SMALL_CELLS, run=SMALL_RUN):
    folder = tmp_path / "small"
    folder.mkdir(exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(run)
    return folder


def small(tmp_path, **netlist):
    folder = small_folder(tmp_path, **netlist)
    cells, globals_, redefined, (nets, model) = stress.read_cells(stress.netlist(folder))
    devices, stacks = stress.flatten(cells, globals_, nets, model)
    return devices, stacks, redefined


def small_voltages(p=BALANCED, n=BALANCED, a=(1.0, 1.0), b=(1.0, 1.0)):
    """Node voltages from VDS per position on each side and (drain, gate) of XMA and XMB."""
    volts = {"vs": 3.1, "x1.g1": 0.7, "x1.g2": 1.7, "x1.g3": 2.7}
    for side, drain, split in (("xsp", "dp", p), ("xsn", "dn", n)):
        volts[f"x1.{side}.n1_0"] = split[0]
        volts[f"x1.{side}.n2_0"] = split[0] + split[1]
        volts[drain] = sum(split)
    volts["x1.a"], volts["x1.ga"] = a
    volts["x1.b"], volts["x1.gb"] = b
    return volts


def small_report(tmp_path, voltages, **netlist):
    devices, stacks, _ = small(tmp_path, **netlist)
    lines = post.report(devices, stacks, "vs", "0", voltages, LIMITS)
    print("\n".join(lines))
    return figures(lines), lines


@pytest.mark.parametrize("worse", ["xma", "xmb"])
def test_worst_device_in_either_order(tmp_path, worse):
    high, low = (1.6, 1.0), (1.2, 1.0)
    voltages = small_voltages(a=high, b=low) if worse == "xma" else small_voltages(a=low, b=high)
    values, lines = small_report(tmp_path, voltages)
    assert values["dc_ratio"] == pytest.approx(1.6 / LIMITS["ds"])
    assert f"# dc_ratio from x1.{worse} vds 1.6000 V against 2 V" in lines


@pytest.mark.parametrize("drain_bulk, pair, ratio", [(9.8, "db", 0.98), (8.0, "ds", 0.95)])
def test_worst_pair_is_by_ratio_not_volts(drain_bulk, pair, ratio):
    volts = {"x1.xma": {"gs": 0.1, "gd": -0.2, "ds": 1.9, "db": drain_bulk, "sb": drain_bulk - 1.9, "gb": 0.5}}
    found = stress.worst_ratio(volts, LIMITS)
    print(f"db {drain_bulk} V, ds 1.9 V: {found}")
    assert found[1:3] == ("x1.xma", pair)
    assert found[0] == pytest.approx(ratio)


@pytest.mark.parametrize("worse", ["xma", "xmb"])
def test_gate_bulk_maximum_in_either_order(tmp_path, worse):
    high, low = (1.0, 2.9), (1.0, 2.8)
    voltages = small_voltages(a=high, b=low) if worse == "xma" else small_voltages(a=low, b=high)
    values, lines = small_report(tmp_path, voltages)
    assert values["gb_max_v"] == pytest.approx(2.9)
    assert f"# gb_max_v from x1.{worse}" in lines


@pytest.mark.parametrize("side", ["p", "n"])
@pytest.mark.parametrize("split, error_mv, position", [((0.93, 1.01, 1.06), 30, 1), ((0.88, 1.01, 1.11), 30, 3)])
def test_split_error_picks_the_worst_position(tmp_path, side, split, error_mv, position):
    voltages = small_voltages(p=split) if side == "p" else small_voltages(n=split)
    values, _ = small_report(tmp_path, voltages)
    assert values["split_err_mv"] == pytest.approx(error_mv, abs=1e-6)
    assert values["split_worst_k"] == position


def test_split_error_arithmetic_just_past_50_mv(tmp_path):
    # drain 3 V: targets 0.90, 1.02, 1.08 V, errors 50.1, -20 and -30.1 mV
    values, _ = small_report(tmp_path, small_voltages(p=(0.9501, 1.0, 1.0499)))
    assert values["split_err_mv"] == pytest.approx(50.1, abs=1e-6)
    assert values["split_worst_k"] == 1


# highest stack source on a resistive VSS
@pytest.mark.parametrize("swapped", [False, True])
@pytest.mark.parametrize("worse", ["p", "n"])
def test_source_rise_picks_the_higher_source(tmp_path, worse, swapped):
    cells = SMALL_CELLS.replace("xsp DP G1 G2 G3 VSS VSS", "xsp DP G1 G2 G3 VSS__1 VSS")
    cells = cells.replace("xsn DN G1 G2 G3 VSS VSS", "xsn DN G1 G2 G3 VSS__2 VSS")
    if swapped:
        cells = cells.replace("XM1_0 n1_0 G1 S B", "X7 S G1 n1_0 B")
    voltages = small_voltages()
    high, low = 0.0121, 0.0119
    voltages["x1.vss__1"], voltages["x1.vss__2"] = (high, low) if worse == "p" else (low, high)
    values, lines = small_report(tmp_path, voltages, cells=cells)
    device = "x7" if swapped else "xm1_0"
    assert values["src_rise_mv"] == pytest.approx(12.1)
    assert f"# src_rise_mv from x1.xs{worse}.{device}" in lines


def test_source_rise_is_taken_from_the_vss_pin(tmp_path):
    cells = SMALL_CELLS.replace("xsp DP G1 G2 G3 VSS VSS", "xsp DP G1 G2 G3 VSS__1 VSS")
    folder = small_folder(tmp_path, cells=cells, run=SMALL_RUN.replace("VS 0 driver", "VS VSSX driver"))
    found = stress.circuit(folder)
    voltages = dict(small_voltages(), vssx=0.005)
    voltages["x1.vss__1"] = 0.0121
    lines = post.report(found.devices, found.stacks, "vs", found.port("vss"), voltages, LIMITS)
    print("\n".join(line for line in lines if "src_rise" in line))
    assert figures(lines)["src_rise_mv"] == pytest.approx(7.1)
    assert "# src_rise_mv from x1.xsp.xm1_0" in lines


def test_source_rise_on_a_source_piece_at_a_known_voltage(draft, tmp_path, capsys):
    # a source held at 12 mV under one side, the other side on VSS
    folder = copy_of(draft, tmp_path)
    (folder / "op.raw").unlink()
    edit(folder / "cells.spice", "xsp DP G1P G2P G3P VSS VSS driver_stack",
         "xsp DP G1P G2P G3P VSS__1 VSS driver_stack\nVSP VSS__1 VSS 12m")
    run_ngspice(folder)
    status, lines, _ = run_post(folder, capsys)
    assert status == 0
    assert figures(lines)["src_rise_mv"] == pytest.approx(12, abs=1e-6)
    assert any(re.match(r"^# src_rise_mv from x1\.xsp\.xm1_\d+$", line) for line in lines)


@pytest.mark.parametrize("first", ["p", "n"])
def test_stack_extremes_over_both_sides(tmp_path, first):
    low, high = (0.88, 1.0, 1.0), (0.93, 1.01, 1.1)
    voltages = small_voltages(p=low, n=high) if first == "p" else small_voltages(p=high, n=low)
    values, _ = small_report(tmp_path, voltages)
    assert values["vds1_min_v"] == pytest.approx(0.88) and values["vds1_max_v"] == pytest.approx(0.93)
    assert values["vds2_min_v"] == pytest.approx(1.0) and values["vds2_max_v"] == pytest.approx(1.01)
    assert values["vds3_min_v"] == pytest.approx(1.0) and values["vds3_max_v"] == pytest.approx(1.1)
    assert values["vgs1_min_v"] == pytest.approx(0.7) and values["vgs1_max_v"] == pytest.approx(0.7)
    assert values["vgs2_min_v"] == pytest.approx(1.7 - 0.93) and values["vgs2_max_v"] == pytest.approx(1.7 - 0.88)
    assert values["vgs3_min_v"] == pytest.approx(2.7 - 1.94) and values["vgs3_max_v"] == pytest.approx(2.7 - 1.88)
    assert values["vdb1_max_v"] == pytest.approx(0.93)
    assert values["vdb2_max_v"] == pytest.approx(1.94)
    assert values["vdb3_max_v"] == pytest.approx(3.04)


def test_other_devices_vs_and_count(tmp_path):
    values, _ = small_report(tmp_path, small_voltages(a=(1.3, 0.6), b=(0.4, 0.9)))
    assert values["vds_xma_v"] == pytest.approx(1.3) and values["vgs_xma_v"] == pytest.approx(0.6)
    assert values["vds_xmb_v"] == pytest.approx(0.4) and values["vgs_xmb_v"] == pytest.approx(0.9)
    assert values["vs_v"] == pytest.approx(3.1)
    assert values["devices"] == 8


def test_m_prefixed_device_is_probed(tmp_path):
    cells = SMALL_CELLS.replace("XMB B GB", "M7 B GB")
    values, _ = small_report(tmp_path, small_voltages(b=(0.4, 0.9)), cells=cells)
    assert values["devices"] == 8
    assert values["vds_m7_v"] == pytest.approx(0.4)


def test_renumbered_stack_with_swapped_diffusions(tmp_path):
    split = (0.93, 1.01, 1.06)
    named, _ = small_report(tmp_path, small_voltages(p=split))
    cells = SMALL_CELLS.replace("XM1_0 n1_0 G1 S B", "X7 S G1 n1_0 B")
    cells = cells.replace("XM2_0 n2_0 G2 n1_0 B", "X3 n1_0 G2 n2_0 B").replace("XM3_0 D G3", "X0 D G3")
    extracted, _ = small_report(tmp_path, small_voltages(p=split), cells=cells)
    assert extracted == pytest.approx(named)


@pytest.mark.parametrize("where, devices", [("after", 8), ("before", 4)])
def test_first_definition_of_a_cell_is_kept(tmp_path, where, devices):
    # ngspice keeps the first of two definitions, and a run folder can hold two stacks
    other = ".subckt driver_stack D G1 G2 G3 S B\nXM1_0 D G1 S B sg13_lv_nmos w=5u l=0.13u\n.ends\n"
    include = ".include cells.spice\n"
    run = SMALL_RUN.replace(include, include + other) if where == "after" else SMALL_RUN.replace(include, other + include)
    found, _, redefined = small(tmp_path, run=run)
    print(f"driver_stack defined {where} the include: {len(found)} devices, redefined {redefined}")
    assert len(found) == devices
    assert redefined == ["driver_stack"]


@pytest.mark.parametrize("cells, message", [
    (SMALL_CELLS.replace("XMA A GA VSS VSS", "XMA A GA VSS"), "3 nets on a MOS device"),
    (SMALL_CELLS.replace("XMA A GA VSS VSS sg13_lv_nmos", "XMA A GA VSS VSS sg13_hv_nmos"), "sg13_hv_nmos has no rating"),
    (SMALL_CELLS.replace("XM2_0 n2_0 G2", "X2 n2_0 n9"), "no stack position"),
    (SMALL_CELLS.replace("DP DN VS VSS\n", "DP DN VX VSS\n"), "no VS port"),
])
def test_small_netlist_refusals(tmp_path, cells, message):
    folder = small_folder(tmp_path, cells=cells)
    with pytest.raises(post.BenchError, match=message) as error:
        post.run(folder)
    print(f"refused: {error.value}")


def test_same_name_outside_the_stacks_fails(tmp_path):
    cells = SMALL_CELLS.replace("XMA A GA VSS VSS sg13_lv_nmos w=1u l=0.13u", "xq1 A GA VSS pair\nxq2 B GB VSS pair")
    cells = cells.replace("XMB B GB VSS VSS sg13_lv_nmos w=1u l=0.13u\n", "")
    cells += ".subckt pair D G S\nXMC D G S S sg13_lv_nmos w=1u l=0.13u\n.ends\n"
    with pytest.raises(post.BenchError, match="two devices named xmc") as error:
        small_report(tmp_path, small_voltages(), cells=cells)
    print(f"refused: {error.value}")


# missing or garbled inputs
def test_missing_raw_file_fails(draft, tmp_path, capsys):
    folder = copy_of(draft, tmp_path)
    (folder / "op.raw").unlink()
    status, lines, err = run_post(folder, capsys)
    assert (status, lines) == (1, [])
    assert err.startswith("op_post: ") and err.count("\n") == 1 and "op.raw missing" in err


def test_net_missing_from_raw_file_fails(draft, tmp_path, capsys):
    folder = copy_of(draft, tmp_path)
    edit(folder / "cells.spice", "XMR1 VB1 VB1", "XMR1 VBX VB1")
    status, lines, err = run_post(folder, capsys)
    assert (status, lines) == (1, [])
    assert "net x1.vbx has no voltage in op.raw" in err and err.count("\n") == 1


@pytest.mark.parametrize("old, new, message", [
    ("XMR1 VB1 VB1 VSS VSS sg13_lv_nmos", "XMR1 VB1 VB1 VSS sg13_lv_nmos", "3 nets on a MOS device"),
    ("xsp DP G1P G2P G3P VSS VSS driver_stack", "xsp DP G1P G2P G3P VSS driver_stack", "5 nets for the 6 ports"),
    ("XMR2 VB1 VB1 VSS VSS sg13_lv_nmos w=5u", "%% w=5u", "line not understood: %% w=5u"),
    ("XMD2 T2 T2 X2 VSS sg13_lv_nmos w=2u", "XMD2 w=2u", "line not understood: XMD2 w=2u"),
    (".subckt driver_stack D", ".subckt\n.subckt driver_stack D", "line not understood: .subckt"),
    ("XM3_27 D G3 n2_27 B sg13_lv_nmos w=5u l=0.13u ng=1\n.ends", "XM3_27 D G3 n2_27 B sg13_lv_nmos w=5u l=0.13u ng=1\n", "has no .ends"),
    ("XMCAP1 VSS VB1", "+ XMCAP1 VSS VB1", "10 nets on a MOS device"),
])
def test_garbled_cells_line_fails(draft, tmp_path, capsys, old, new, message):
    folder = copy_of(draft, tmp_path)
    edit(folder / "cells.spice", old, new)
    status, lines, err = run_post(folder, capsys)
    assert (status, lines) == (1, [])
    assert message in err and err.count("\n") == 1


@pytest.mark.parametrize("change, message", [
    (("x1 INP INN", "x9 INP INN"), "no top instance x1"),
    (("GND driver\n", "GND driver_x\n"), "subcircuit driver_x not found"),
    (("VDD GND driver", "GND driver"), "8 nets for the 9 ports of driver"),
    ((".include cells.spice", "* no cells"), "run.sp does not include cells.spice"),
])
def test_bad_top_instance_or_include_fails(draft, tmp_path, capsys, change, message):
    folder = copy_of(draft, tmp_path)
    edit(folder / "run.sp", *change)
    status, lines, err = run_post(folder, capsys)
    assert (status, lines) == (1, [])
    assert message in err and err.count("\n") == 1


@pytest.mark.parametrize("name", ["run.sp", "cells.spice"])
def test_missing_netlist_file_fails(draft, tmp_path, capsys, name):
    folder = copy_of(draft, tmp_path)
    (folder / name).unlink()
    status, lines, err = run_post(folder, capsys)
    assert (status, lines) == (1, [])
    assert name in err and "No such file" in err and err.count("\n") == 1


def test_no_mos_device_fails(draft, tmp_path, capsys):
    folder = copy_of(draft, tmp_path)
    text = (folder / "cells.spice").read_text()
    (folder / "cells.spice").write_text("\n".join(line for line in text.splitlines() if "sg13_lv_nmos" not in line) + "\n")
    status, lines, err = run_post(folder, capsys)
    assert (status, lines) == (1, [])
    assert "no sg13_lv_nmos device below x1" in err


@pytest.mark.parametrize("damage, message", [
    ("values cut short", "Not enough data"),
    ("header cut short", "no vectors"),
    ("transient plot", "holds 'Transient Analysis', not an operating point"),
])
def test_damaged_raw_file_fails(draft, tmp_path, capsys, damage, message):
    folder = copy_of(draft, tmp_path)
    data = (folder / "op.raw").read_bytes()
    if damage == "values cut short":
        data = data[:-100]
    elif damage == "header cut short":
        data = data[:2000]
    else:
        data = data.replace(b"Plotname: Operating Point", b"Plotname: Transient Analysis", 1)
    print(f"op.raw with its {damage}")
    (folder / "op.raw").write_bytes(data)
    status, lines, err = run_post(folder, capsys)
    assert (status, lines) == (1, [])
    assert "op.raw" in err and message in err and err.count("\n") == 1


def test_non_finite_voltage_fails(draft, tmp_path, capsys):
    folder = copy_of(draft, tmp_path)
    data = (folder / "op.raw").read_bytes()
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    print("op.raw with its first value set to nan")
    (folder / "op.raw").write_bytes(data[:start] + struct.pack("<d", math.nan) + data[start + 8:])
    status, lines, err = run_post(folder, capsys)
    assert (status, lines) == (1, [])
    assert "is not one finite value" in err and err.count("\n") == 1


def test_unreadable_ratings_fail(draft, capsys, monkeypatch):
    def refuse():
        raise rating.RatingError("process specification missing from the kit")

    monkeypatch.setattr(rating, "load", refuse)
    status, lines, err = run_post(draft, capsys)
    assert (status, lines) == (1, [])
    assert "ratings: process specification missing" in err


def test_no_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status = post.main(["op_post.py"])
    err = capsys.readouterr().err
    print(f"op_post without a folder: exit {status}: {err.strip()}")
    assert status == 1 and "SIGNOFF_DIR" in err
