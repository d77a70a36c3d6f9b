"""startup bench post script"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from crumb import rating, stress

ROOT = Path(__file__).resolve().parents[1]

STEP_NS = 1.0
RAMP_NS = 1000.0
STOP_NS = 2000.0
VS_V = 2.9


def load_post():
    spec = importlib.util.spec_from_file_location("startup_post", ROOT / "benches" / "startup_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load_post()

CELLS = """\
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
RUN = "* small startup run\n.include cells.spice\nx1 DP DN VS 0 driver\n.end\n"

# node voltages once the supply is up; every node follows the ramp
NODES = {
    "x1.g1": 0.7, "x1.g2": 1.7, "x1.g3": 2.7, "dp": 3.0, "dn": 3.0,
    "x1.xsp.n1_0": 0.9, "x1.xsp.n2_0": 1.92, "x1.xsn.n1_0": 0.9, "x1.xsn.n2_0": 1.92,
    "x1.a": 1.0, "x1.ga": 1.0, "x1.b": 1.0, "x1.gb": 1.0,
}
# worst pair once up: VDS of M3
BASE_VDS = 3.0 - 1.92
TAU_NS = 80.0


def limits():
    ratings = rating.load()
    return {pair: ratings.limit(pair) for pair in stress.GATED}


def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines if not line.startswith("#"))}


def write_raw(path, time, vectors, plot="Transient Analysis (linearized)"):
    """Write a binary raw file laid out as ngspice writes a real transient."""
    names = ["time", *vectors]
    header = [
        "Title: test startup run", "Date: none", f"Plotname: {plot}", "Flags: real",
        f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if index == 0 else "current" if name.startswith("i(") else "voltage"
        header.append(f"\t{index}\t{name}\t{kind}")
    header.append("Binary:")
    columns = np.column_stack([time, *(np.broadcast_to(vectors[name], time.shape) for name in vectors)])
    path.write_bytes(("\n".join(header) + "\n").encode() + columns.astype("<f8").tobytes())
    return path


def exponential_vs(time_ns):
    """VS rises with the ramp and then settles towards 2.9 V with an 80 ns time constant."""
    after = np.maximum(time_ns - RAMP_NS, 0)
    return np.where(time_ns < RAMP_NS, (VS_V - 0.3) * time_ns / RAMP_NS, VS_V - 0.3 * np.exp(-after / TAU_NS))


def waves(vs=exponential_vs, pulses=(), stop_ns=STOP_NS):
    """Time and vectors of a ramp; pulses add (net, time in ns, volts) on one point."""
    time_ns = np.arange(0, stop_ns + STEP_NS / 2, STEP_NS)
    ramp = np.minimum(time_ns / RAMP_NS, 1)
    vectors = {"v(vdd)": 3.3 * ramp, "i(vdd)": -0.017 * ramp, "v(vs)": vs(time_ns)}
    vectors |= {f"v({net})": value * ramp for net, value in NODES.items()}
    for net, at_ns, volts in pulses:
        vectors[f"v({net})"] = vectors[f"v({net})"] + volts * (np.abs(time_ns - at_ns) < STEP_NS / 2)
    return time_ns * 1e-9, vectors


@pytest.fixture(autouse=True)
def corner_supply(monkeypatch):
    """The supply that signoff sets for the post script, as at every corner of the driver."""
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")


def run_folder(tmp_path, log=f"ramp_ns = {RAMP_NS:g}\n", **options):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    (folder / "cells.spice").write_text(CELLS)
    (folder / "run.sp").write_text(RUN)
    (folder / "run.log").write_text("Circuit: * small startup run\n" + log)
    write_raw(folder / "startup.raw", *waves(**options))
    return folder


def run_post(folder, capsys):
    """Run the script on a folder and return its exit status, figure lines and stderr."""
    earlier = capsys.readouterr().out
    status = post.main(["startup_post.py", str(folder)])
    captured = capsys.readouterr()
    print(earlier, end="")
    print(f"startup_post {folder.name}: exit {status}")
    for line in (captured.out + captured.err).splitlines():
        print(f"  {line}")
    return status, captured.out.splitlines(), captured.err


def refused(folder, capsys, message):
    status, lines, err = run_post(folder, capsys)
    assert (status, lines) == (1, [])
    assert err.startswith("startup_post: ") and err.count("\n") == 1
    assert message in err


# settling and stress against hand values
def test_settle_time_of_an_exponential(tmp_path, capsys):
    # |VS - final| = 0.3 (exp(-t / tau) - exp(-1000 / tau)) reaches 1% of the final value
    final = VS_V - 0.3 * math.exp(-(STOP_NS - RAMP_NS) / TAU_NS)
    hand = -TAU_NS * math.log(0.01 * final / 0.3 + math.exp(-(STOP_NS - RAMP_NS) / TAU_NS))
    print(f"hand: settles {hand:.3f} ns after the ramp")
    status, lines, _ = run_post(run_folder(tmp_path), capsys)
    assert status == 0
    values = figures(lines)
    assert values["settle_ns"] == pytest.approx(hand, abs=0.05)
    assert values["worst_ratio"] == pytest.approx(BASE_VDS / limits()["ds"], rel=1e-5)
    assert values["gb_max_v"] == pytest.approx(2.7, abs=1e-5)
    assert sorted(values) == ["gb_max_v", "settle_ns", "worst_ratio"]


@pytest.mark.parametrize("settle_at, passes", [(1750.0, True), (1751.0, False)])
def test_settle_just_either_side_of_the_hold(tmp_path, capsys, settle_at, passes):
    # VS sits 0.1 V high until settle_at; the crossing of the 29 mV band is 0.29 ns before it
    def vs(time_ns):
        return np.where(time_ns < settle_at, VS_V + 0.1, VS_V)

    folder = run_folder(tmp_path, vs=vs)
    if passes:
        status, lines, _ = run_post(folder, capsys)
        assert status == 0
        assert figures(lines)["settle_ns"] == pytest.approx(settle_at - 0.29 - RAMP_NS, abs=1e-5)
    else:
        refused(folder, capsys, "v(vs) never settles")


def test_settled_before_the_ramp_ends_gives_zero(tmp_path, capsys):
    status, lines, _ = run_post(run_folder(tmp_path, vs=lambda time_ns: np.full(time_ns.shape, VS_V)), capsys)
    assert status == 0
    assert figures(lines)["settle_ns"] == 0


def test_sample_at_the_ramp_end_counts(tmp_path, capsys):
    # VS is 0.1 V high on the one sample at the end of the ramp; the 29 mV band is crossed 0.71 ns later
    def vs(time_ns):
        return np.where(time_ns == RAMP_NS, VS_V + 0.1, VS_V)

    status, lines, _ = run_post(run_folder(tmp_path, vs=vs), capsys)
    assert status == 0
    assert figures(lines)["settle_ns"] == pytest.approx(0.71, abs=1e-6)


@pytest.mark.parametrize("vs", [
    lambda time_ns: VS_V + 0.1 * np.sin(2 * np.pi * time_ns / 50),
    lambda time_ns: VS_V * time_ns / STOP_NS,
], ids=["ringing", "still rising"])
def test_run_that_never_settles_fails(tmp_path, capsys, vs):
    refused(run_folder(tmp_path, vs=vs), capsys, "v(vs) never settles")


@pytest.mark.parametrize("worse", ["xma", "xmb"])
def test_worst_device_and_time_in_either_order(tmp_path, capsys, worse):
    high, low = ("x1.a", "x1.b") if worse == "xma" else ("x1.b", "x1.a")
    pulses = [(high, 500, 0.9), (low, 600, 0.7)]
    status, lines, _ = run_post(run_folder(tmp_path, pulses=pulses), capsys)
    assert status == 0
    # half way up the ramp the drain sits at 0.5 V, so the pulses take VDS to 1.4 and 1.3 V
    assert figures(lines)["worst_ratio"] == pytest.approx(max(1.4, BASE_VDS) / limits()["ds"], rel=1e-5)
    assert f"# worst_ratio from x1.{worse} vds 1.4000 V at 500.0 ns against 1.65 V" in lines


@pytest.mark.parametrize("worse", ["ds", "gs"])
def test_worst_pair_in_either_order(tmp_path, capsys, worse):
    drain, gate = (1.2, 1.1) if worse == "ds" else (1.1, 1.2)
    pulses = [("x1.a", 1200, drain), ("x1.ga", 1500, gate)]
    status, lines, _ = run_post(run_folder(tmp_path, pulses=pulses), capsys)
    assert status == 0
    at_ns = 1200 if worse == "ds" else 1500
    assert figures(lines)["worst_ratio"] == pytest.approx(2.2 / limits()[worse], rel=1e-5)
    assert f"# worst_ratio from x1.xma v{worse} 2.2000 V at {at_ns:.1f} ns against 1.65 V" in lines


@pytest.mark.parametrize("worse", ["xma", "xmb"])
def test_gate_bulk_in_either_order(tmp_path, capsys, worse):
    high, low = ("x1.ga", "x1.gb") if worse == "xma" else ("x1.gb", "x1.ga")
    status, lines, _ = run_post(run_folder(tmp_path, pulses=[(high, 1300, 2.0), (low, 1400, 1.9)]), capsys)
    assert status == 0
    assert figures(lines)["gb_max_v"] == pytest.approx(3.0, abs=1e-5)
    assert f"# gb_max_v from x1.{worse} at 1300.0 ns" in lines


def test_run_reads_signoff_dir(tmp_path, capsys, monkeypatch):
    folder = run_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    capsys.readouterr()
    status = post.main(["startup_post.py"])
    out = capsys.readouterr().out
    print(f"startup_post with SIGNOFF_DIR={folder}: exit {status}, {len(out.splitlines())} lines")
    assert status == 0
    assert "worst_ratio" in figures(out.splitlines())


def test_no_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status = post.main(["startup_post.py"])
    err = capsys.readouterr().err
    print(f"startup_post without a folder: exit {status}: {err.strip()}")
    assert status == 1 and "SIGNOFF_DIR" in err


# dead stack supply
def flat_after_the_ramp(final):
    def vs(time_ns):
        return final * np.minimum(time_ns / RAMP_NS, 1)
    return vs


@pytest.mark.parametrize("final, passes", [(1.651, True), (1.649, False)])
def test_dead_supply_just_either_side_of_half_vdd(tmp_path, capsys, final, passes):
    print(f"VS ends at {final} V against half of 3.3 V")
    folder = run_folder(tmp_path, vs=flat_after_the_ramp(final))
    if passes:
        status, lines, _ = run_post(folder, capsys)
        assert status == 0
        assert figures(lines)["settle_ns"] == 0
    else:
        refused(folder, capsys, f"v(vs) ends at {final:.4f} V, below 50% of the 3.3 V supply")


@pytest.mark.parametrize("vs", [
    lambda time_ns: np.zeros(time_ns.shape),
    lambda time_ns: 0.02 * np.minimum(time_ns / RAMP_NS, 1),
    lambda time_ns: np.full(time_ns.shape, -0.1),
], ids=["0 V", "20 mV", "below ground"])
def test_stack_supply_that_stays_down_fails(tmp_path, capsys, vs):
    refused(run_folder(tmp_path, vs=vs), capsys, "so the stack has no supply")


@pytest.mark.parametrize("vdd, passes", [("5.79", True), ("5.81", False)])
def test_dead_limit_follows_the_corner_supply(tmp_path, capsys, monkeypatch, vdd, passes):
    # VS ends at 2.9 V, against limits of 2.895 and 2.905 V
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    print(f"SIGNOFF_VDD={vdd}, VS ends at {VS_V} V")
    folder = run_folder(tmp_path, vs=flat_after_the_ramp(VS_V))
    if passes:
        status, lines, _ = run_post(folder, capsys)
        assert status == 0 and figures(lines)["settle_ns"] == 0
    else:
        refused(folder, capsys, f"below 50% of the {vdd} V supply")


# missing or garbled inputs
def test_missing_raw_file_fails(tmp_path, capsys):
    folder = run_folder(tmp_path)
    (folder / "startup.raw").unlink()
    refused(folder, capsys, "startup.raw missing")


@pytest.mark.parametrize("how, message", [
    ("values cut short", "not readable"),
    ("header only", "not readable"),
    ("text", "not readable"),
    ("two plots", "holds 2 plots"),
])
def test_garbled_raw_file_fails(tmp_path, capsys, how, message):
    folder = run_folder(tmp_path)
    path = folder / "startup.raw"
    data = path.read_bytes()
    damaged = {
        "values cut short": data[:-100],
        "header only": data[: data.index(b"Binary:")],
        "text": b"worst_ratio = 0.5\n",
        "two plots": data + data,
    }[how]
    print(f"startup.raw with its {how}")
    path.write_bytes(damaged)
    refused(folder, capsys, message)


@pytest.mark.parametrize("vector", ["v(vs)", "v(x1.g3)", "v(dn)"])
def test_missing_vector_fails(tmp_path, capsys, vector):
    folder = run_folder(tmp_path)
    time, vectors = waves()
    del vectors[vector]
    write_raw(folder / "startup.raw", time, vectors)
    print(f"startup.raw without {vector}")
    refused(folder, capsys, f"vector {vector} missing")


def test_non_finite_value_fails(tmp_path, capsys):
    folder = run_folder(tmp_path)
    time, vectors = waves()
    vectors["v(x1.a)"][1500] = math.nan
    write_raw(folder / "startup.raw", time, vectors)
    refused(folder, capsys, "v(x1.a) point 1500 is nan, not a finite number")


def test_transient_not_linearized_fails(tmp_path, capsys):
    folder = run_folder(tmp_path)
    write_raw(folder / "startup.raw", *waves(), plot="Transient Analysis")
    refused(folder, capsys, "not a linearized transient")


@pytest.mark.parametrize("log, message", [
    ("", "run.log: no ramp_ns line"),
    ("ramp_ns = soon\n", "ramp_ns = soon is not a number"),
    ("ramp_ns = 0\n", "ramp_ns = 0 is not a ramp time"),
    ("ramp_ns = 2000\n", "ends at 2000 ns, before the ramp of 2000 ns ends"),
])
def test_garbled_echo_fails(tmp_path, capsys, log, message):
    refused(run_folder(tmp_path, log=log), capsys, message)


def test_run_shorter_than_the_ramp_fails(tmp_path, capsys):
    refused(run_folder(tmp_path, stop_ns=900), capsys, "ends at 900 ns, before the ramp of 1000 ns ends")


def test_unreadable_ratings_fail(tmp_path, capsys, monkeypatch):
    def refuse():
        raise rating.RatingError("process specification missing from the kit")

    monkeypatch.setattr(rating, "load", refuse)
    refused(run_folder(tmp_path), capsys, "ratings: process specification missing")


@pytest.mark.parametrize("vdd, message", [
    (None, "SIGNOFF_VDD is not set"),
    ("", "SIGNOFF_VDD =  is not a number"),
    ("3.3V", "SIGNOFF_VDD = 3.3V is not a number"),
    ("nan", "SIGNOFF_VDD = nan is not a supply voltage"),
    ("inf", "SIGNOFF_VDD = inf is not a supply voltage"),
    ("0", "SIGNOFF_VDD = 0 is not a supply voltage"),
    ("-3.3", "SIGNOFF_VDD = -3.3 is not a supply voltage"),
])
def test_missing_or_garbled_supply_fails(tmp_path, capsys, monkeypatch, vdd, message):
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD")
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    print(f"SIGNOFF_VDD {'unset' if vdd is None else repr(vdd)}")
    refused(run_folder(tmp_path), capsys, message)
