"""ac bench post script"""

import importlib.util
import math
import os
import shutil
import struct
import subprocess
from pathlib import Path

import numpy as np
import pytest
import spicelib

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ac"
VECTORS = ("s_1_1", "s_1_2", "s_2_1", "s_2_2")
SWEEP = 0.1e9 * 10 ** (np.arange(41) / 20)
F0 = np.array([2.4e9])


def load_post():
    spec = importlib.util.spec_from_file_location("ac_post", ROOT / "benches" / "ac_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load_post()

# L pad of tests/cases/ac/lpad.sp: 100 ohm series arm, 100 ohm shunt arm at port 2
#   Zin = 100 + 100 || 50 = 400/3, S11 = (400/3 - 50) / (400/3 + 50) = 5/11
#   Zout = 100 || (100 + 50) = 60, S22 = (60 - 50) / (60 + 50) = 1/11
#   V1 = Vs (400/3) / (550/3) = 8/11 Vs, V2 = V1 (100/3) / (400/3) = 2/11 Vs, S21 = 2 V2 / Vs = 4/11
LPAD = {"s_1_1": 5 / 11, "s_1_2": 4 / 11, "s_2_1": 4 / 11, "s_2_2": 1 / 11}
LPAD_GAIN_DB = 20 * math.log10(4 / 11)
LPAD_S11_DB = 20 * math.log10(5 / 11)
#   Delta = 5/121 - 16/121 = -1/11
#   mu = (1 - 25/121) / (|1/11 + 5/121| + 16/121) = (96/121) / (32/121) = 3
#   mu' = (1 - 1/121) / (|5/11 + 1/121| + 16/121) = (120/121) / (72/121) = 5/3
LPAD_MU = 3.0
LPAD_MU_PRIME = 5 / 3


def write_raw(path, frequency, values, names=("frequency",) + VECTORS):
    """Write a binary raw file laid out as ngspice writes an sp analysis."""
    frequency = np.asarray(frequency)
    columns = [frequency.astype(complex)]
    for name in names[1:]:
        columns.append(np.broadcast_to(np.asarray(values[name.lower()], dtype=complex), frequency.shape))
    header = [
        "Title: test two-port",
        "Date: none",
        "Command: test_ac_post",
        "Plotname: SP Analysis",
        "Flags: complex",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(frequency)}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 's-param'}" for index, name in enumerate(names)]
    header.append("Binary:")
    data = b"".join(struct.pack("<2d", value.real, value.imag) for point in zip(*columns) for value in point)
    path.write_bytes(("\n".join(header) + "\n").encode() + data)
    return path


def run_folder(folder, sweep=None, f0=None, frequency=SWEEP, f0_frequency=F0):
    """A run folder with both raw files of one two-port, by default the L pad's."""
    folder.mkdir(parents=True, exist_ok=True)
    write_raw(folder / "sweep.raw", frequency, sweep or LPAD)
    write_raw(folder / "f0.raw", f0_frequency, f0 or LPAD)
    return folder


def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


@pytest.fixture(scope="module")
def lpad(ngspice_deck):
    """sweep.raw and f0.raw of tests/cases/ac/lpad.sp, written by ngspice for this module."""
    return ngspice_deck(CASES, "lpad.sp", ["sweep.raw", "f0.raw"])


# mu and mu' against hand values
@pytest.mark.parametrize("s21, side", [(1.995, "above"), (2.005, "below")])
def test_mu_either_side_of_one(s21, side):
    # S11 = 0.5, S22 = 0.6, S12 = 0.1, S21 = x, all real
    #   Delta = 0.3 - 0.1 x
    #   |S22 - Delta S11*| = 0.6 - 0.5 (0.3 - 0.1 x) = 0.45 + 0.05 x, |S12 S21| = 0.1 x
    #   mu = (1 - 0.25) / (0.45 + 0.15 x) = 5 / (3 + x)
    #   |S11 - Delta S22*| = 0.5 - 0.6 (0.3 - 0.1 x) = 0.32 + 0.06 x
    #   mu' = (1 - 0.36) / (0.32 + 0.16 x) = 4 / (2 + x)
    # so x = 1.995 gives mu = 1.001001 and x = 2.005 gives mu = 0.999001.
    mu, mu_prime = post.stability(0.5, 0.1, s21, 0.6)
    print(f"S21 = {s21}: mu {mu[0]:.7f}, mu' {mu_prime[0]:.7f}, expected {side} 1")
    assert mu[0] == pytest.approx(5 / (3 + s21), rel=1e-12)
    assert mu_prime[0] == pytest.approx(4 / (2 + s21), rel=1e-12)
    assert (mu[0] > 1) == (side == "above")
    assert (mu_prime[0] > 1) == (side == "above")


def test_mu_of_a_complex_two_port():
    # S11 = 0.3j, S12 = 0.1, S21 = 2, S22 = 0.4
    #   Delta = 0.12j - 0.2
    #   Delta S11* = (-0.2 + 0.12j)(-0.3j) = 0.036 + 0.06j
    #   |S22 - Delta S11*| = |0.364 - 0.06j| = sqrt(0.136096)
    #   mu = (1 - 0.09) / (sqrt(0.136096) + 0.2) = 1.599545
    #   Delta S22* = -0.08 + 0.048j, |S11 - Delta S22*| = |0.08 + 0.252j| = sqrt(0.069904)
    #   mu' = (1 - 0.16) / (sqrt(0.069904) + 0.2) = 1.808810
    mu, mu_prime = post.stability(0.3j, 0.1, 2, 0.4)
    print(f"mu {mu[0]:.6f}, mu' {mu_prime[0]:.6f}")
    assert mu[0] == pytest.approx(0.91 / (math.sqrt(0.136096) + 0.2), rel=1e-12)
    assert mu_prime[0] == pytest.approx(0.84 / (math.sqrt(0.069904) + 0.2), rel=1e-12)
    assert mu[0] == pytest.approx(1.599545, abs=1e-6)
    assert mu_prime[0] == pytest.approx(1.808810, abs=1e-6)


@pytest.mark.parametrize("loss_db", [0.5, 3.0, 10.0])
def test_mu_of_a_matched_attenuator(loss_db):
    # S11 = S22 = 0, S21 = S12 = k, so Delta = -k^2 and mu = mu' = 1 / k^2 = 10^(loss / 10)
    k = 10 ** (-loss_db / 20)
    mu, mu_prime = post.stability(0, k, k, 0)
    print(f"{loss_db} dB matched attenuator: mu {mu[0]:.6f}, mu' {mu_prime[0]:.6f}")
    assert mu[0] == pytest.approx(10 ** (loss_db / 10), rel=1e-12)
    assert mu_prime[0] == pytest.approx(10 ** (loss_db / 10), rel=1e-12)


@pytest.mark.parametrize(
    "values, name",
    [
        ({"s_1_1": 0, "s_1_2": 0, "s_2_1": 2, "s_2_2": 0}, "mu"),
        ({"s_1_1": 0, "s_1_2": 0, "s_2_1": 2, "s_2_2": 0.5}, "mu'"),
    ],
)
def test_zero_denominator_fails(tmp_path, values, name):
    print(f"S-parameters {values} leave {name} without a denominator")
    with pytest.raises(post.BenchError, match=f"{name} cannot be computed"):
        post.stability(*(values[vector] for vector in VECTORS))
    folder = run_folder(tmp_path, sweep=values)
    with pytest.raises(post.BenchError, match=f"sweep.raw: {name} cannot be computed"):
        post.report(folder)


def test_mu_past_the_float_range_fails():
    print("S22 = 1e-320 leaves mu = 1 / |S22| past the float range")
    with pytest.raises(post.BenchError, match="mu at point 0 is inf"):
        post.stability(0, 0, 1, 1e-320)


# least mu over the sweep, in both orders
def dipped_sweep(dips):
    """The two-port of the hand case with S21 raised at some points, which lowers mu = 5 / (3 + S21)."""
    s21 = np.ones(len(SWEEP))
    for index, value in dips.items():
        s21[index] = value
    return {"s_1_1": 0.5, "s_1_2": 0.1, "s_2_1": s21, "s_2_2": 0.6}


@pytest.mark.parametrize("dips, deepest", [({3: 1.5, 37: 1.2}, 3), ({3: 1.2, 37: 1.5}, 37)])
def test_least_mu_in_either_order(tmp_path, dips, deepest):
    folder = run_folder(tmp_path, sweep=dipped_sweep(dips))
    lines = post.report(folder)
    print(f"S21 raised at {dips}: {lines}")
    found = figures(lines)
    assert found["mu_min"] == pytest.approx(5 / 4.5, rel=1e-5)
    assert found["mu_freq_ghz"] == pytest.approx(SWEEP[deepest] / 1e9, rel=1e-5)
    assert found["mu_prime_min"] == pytest.approx(4 / 3.5, rel=1e-5)


@pytest.mark.parametrize("order", ["early", "late"])
def test_least_mu_prime_apart_from_mu(tmp_path, order):
    # With S12 = 0, Delta = S11 S22, so mu = 1 / |S22| and mu' = 1 / |S11|.
    s11 = np.full(len(SWEEP), 0.5)
    s22 = np.full(len(SWEEP), 0.5)
    if order == "early":
        s11[5], s11[30], s22[10], s22[35] = 0.9, 0.8, 0.85, 0.7
    else:
        s11[5], s11[30], s22[10], s22[35] = 0.8, 0.9, 0.7, 0.85
    folder = run_folder(tmp_path, sweep={"s_1_1": s11, "s_1_2": 0, "s_2_1": 1, "s_2_2": s22})
    found = figures(post.report(folder))
    print(f"S11 peaks {s11[5]} at point 5 and {s11[30]} at 30, S22 {s22[10]} at 10 and {s22[35]} at 35: {found}")
    assert found["mu_min"] == pytest.approx(1 / 0.85, rel=1e-5)
    assert found["mu_freq_ghz"] == pytest.approx(SWEEP[10 if order == "early" else 35] / 1e9, rel=1e-5)
    assert found["mu_prime_min"] == pytest.approx(1 / 0.9, rel=1e-5)


def test_least_picks_the_least_and_its_frequency():
    frequency = np.array([1.0, 2.0, 3.0, 4.0])
    for values, expected in (([3, 1, 2, 4], (1, 2.0)), ([4, 2, 3, 1], (1, 4.0)), ([1, 3, 2, 4], (1, 1.0))):
        print(f"least of {values}")
        assert post.least(np.array(values), frequency) == expected


# the sweep and the carrier point
@pytest.mark.parametrize("removed", [0, 17, 40])
def test_sweep_with_a_point_removed_fails(tmp_path, removed):
    print(f"sweep without point {removed}")
    folder = run_folder(tmp_path, frequency=np.delete(SWEEP, removed))
    with pytest.raises(post.BenchError, match="sweep.raw: 40 points, not the 41"):
        post.report(folder)


@pytest.mark.parametrize("where", ["below", "above"])
def test_sweep_with_a_point_too_many_fails(tmp_path, where):
    extra = SWEEP[0] / 10 ** (1 / 20) if where == "below" else SWEEP[-1] * 10 ** (1 / 20)
    frequency = np.sort(np.append(SWEEP, extra))
    print(f"sweep with one point {where} the decades, {len(frequency)} points")
    with pytest.raises(post.BenchError, match="sweep.raw: 42 points, not the 41"):
        post.report(run_folder(tmp_path, frequency=frequency))


def test_sweep_with_a_point_moved_fails(tmp_path):
    frequency = SWEEP.copy()
    frequency[17] = frequency[18]
    print("sweep with point 17 at the place of point 18")
    with pytest.raises(post.BenchError, match="point 17 at"):
        post.report(run_folder(tmp_path, frequency=frequency))


@pytest.mark.parametrize("error, passes", [(0.9e-3, True), (-0.9e-3, True), (1.1e-3, False), (-1.1e-3, False)])
def test_sweep_point_tolerance(tmp_path, error, passes):
    frequency = SWEEP.copy()
    frequency[25] *= 1 + error
    print(f"point 25 off its place by {error:+g}")
    folder = run_folder(tmp_path, frequency=frequency)
    if passes:
        assert figures(post.report(folder))["mu_min"] == pytest.approx(LPAD_MU)
    else:
        with pytest.raises(post.BenchError, match="point 25 at"):
            post.report(folder)


@pytest.mark.parametrize("start, stop", [(0.1e9, 1e9), (1e9, 10e9), (0.01e9, 1e9)])
def test_sweep_over_other_decades_fails(tmp_path, start, stop):
    frequency = np.geomspace(start, stop, 41)
    print(f"41 points from {start / 1e9:g} to {stop / 1e9:g} GHz")
    with pytest.raises(post.BenchError, match="sweep.raw: point"):
        post.report(run_folder(tmp_path, frequency=frequency))


@pytest.mark.parametrize("error, passes", [(0.9e-3, True), (-0.9e-3, True), (1.1e-3, False), (-1.1e-3, False)])
def test_carrier_point_tolerance(tmp_path, error, passes):
    print(f"f0 run off 2.4 GHz by {error:+g}")
    folder = run_folder(tmp_path, f0_frequency=F0 * (1 + error))
    if passes:
        assert figures(post.report(folder))["gain_db"] == pytest.approx(LPAD_GAIN_DB)
    else:
        with pytest.raises(post.BenchError, match="f0.raw: run at"):
            post.report(folder)


def test_carrier_run_of_two_points_fails(tmp_path):
    print("f0 run with two points")
    with pytest.raises(post.BenchError, match="f0.raw: 2 points"):
        post.report(run_folder(tmp_path, f0_frequency=np.array([2.4e9, 2.4e9])))


def test_f0_and_sweep_files_swapped_fail(tmp_path):
    folder = run_folder(tmp_path / "run")
    (folder / "sweep.raw").rename(folder / "swap")
    (folder / "f0.raw").rename(folder / "sweep.raw")
    (folder / "swap").rename(folder / "f0.raw")
    print("sweep.raw and f0.raw swapped")
    with pytest.raises(post.BenchError, match="sweep.raw: 1 points"):
        post.report(folder)


# missing, garbled and non-finite raw files
@pytest.mark.parametrize("name", ["sweep.raw", "f0.raw"])
def test_missing_raw_file_fails(tmp_path, name):
    folder = run_folder(tmp_path)
    (folder / name).unlink()
    print(f"run folder without {name}")
    with pytest.raises(post.BenchError, match=f"{name}: raw file missing"):
        post.report(folder)


@pytest.mark.parametrize("file", ["sweep.raw", "f0.raw"])
@pytest.mark.parametrize("vector", ("frequency",) + VECTORS)
def test_missing_vector_fails(tmp_path, file, vector):
    folder = run_folder(tmp_path)
    names = tuple(name if name != vector else "s_3_3" for name in ("frequency",) + VECTORS)
    values = dict(LPAD, s_3_3=0.1)
    write_raw(folder / file, SWEEP if file == "sweep.raw" else F0, values, names=names)
    print(f"{file} without {vector}")
    with pytest.raises(post.BenchError, match=f"{file}: vector {vector} missing"):
        post.report(folder)


def test_upper_case_vectors_are_read(tmp_path):
    folder = run_folder(tmp_path)
    names = ("frequency",) + tuple(name.upper() for name in VECTORS)
    write_raw(folder / "sweep.raw", SWEEP, LPAD, names=names)
    write_raw(folder / "f0.raw", F0, LPAD, names=names)
    found = figures(post.report(folder))
    print(f"S_1_1 .. S_2_2: {found}")
    assert found["s11_db"] == pytest.approx(LPAD_S11_DB)
    assert found["mu_prime_min"] == pytest.approx(LPAD_MU_PRIME, rel=1e-5)


def test_vector_written_twice_fails(tmp_path):
    folder = run_folder(tmp_path)
    write_raw(folder / "sweep.raw", SWEEP, LPAD, names=("frequency",) + VECTORS + ("S_2_1",))
    print("sweep.raw with s_2_1 and S_2_1")
    with pytest.raises(post.BenchError, match="sweep.raw: vector S_2_1 written twice"):
        post.report(folder)


def garble(path, how):
    data = path.read_bytes()
    if how == "truncated":
        path.write_bytes(data[: len(data) - 100])
    elif how == "text":
        path.write_text("gain_db = 12\n")
    elif how == "empty":
        path.write_bytes(b"")
    elif how == "two plots":
        path.write_bytes(data + data)
    elif how == "header only":
        path.write_bytes(data[: data.index(b"Binary:")])


@pytest.mark.parametrize("name", ["sweep.raw", "f0.raw"])
@pytest.mark.parametrize("how, reason", [
    ("truncated", "not a readable"),
    ("text", "not a readable"),
    ("empty", "not a readable"),
    ("header only", "not a readable"),
    ("two plots", "2 plots"),
])
def test_garbled_raw_file_fails(lpad, tmp_path, name, how, reason):
    folder = tmp_path / "run"
    shutil.copytree(lpad, folder)
    garble(folder / name, how)
    print(f"{name} {how}")
    with pytest.raises(post.BenchError, match=f"{name}: {reason}"):
        post.report(folder)


@pytest.mark.parametrize("file", ["sweep.raw", "f0.raw"])
@pytest.mark.parametrize("vector", VECTORS)
@pytest.mark.parametrize("value", [complex(math.nan, 0), complex(0, math.nan), complex(math.inf, 0)])
def test_non_finite_value_fails(tmp_path, file, vector, value):
    frequency = SWEEP if file == "sweep.raw" else F0
    wave = np.full(len(frequency), LPAD[vector], dtype=complex)
    wave[-1] = value
    folder = run_folder(tmp_path)
    write_raw(folder / file, frequency, dict(LPAD, **{vector: wave}))
    print(f"{file}: {vector} = {value} at its last point")
    with pytest.raises(post.BenchError, match=f"{file}: {vector} point {len(frequency) - 1} is .*not a finite"):
        post.report(folder)


def test_non_finite_frequency_fails(tmp_path):
    frequency = SWEEP.copy()
    frequency[3] = math.nan
    print("sweep frequency NaN at point 3")
    with pytest.raises(post.BenchError, match="sweep.raw: frequency point 3 is"):
        post.report(run_folder(tmp_path, frequency=frequency))


def test_complex_frequency_fails(tmp_path):
    print("sweep frequency with an imaginary part")
    with pytest.raises(post.BenchError, match="sweep.raw: frequency has an imaginary part"):
        post.report(run_folder(tmp_path, frequency=SWEEP + 1j))


@pytest.mark.parametrize("vector, figure", [("s_2_1", "gain_db"), ("s_1_1", "s11_db")])
def test_zero_magnitude_at_the_carrier_fails(tmp_path, vector, figure):
    print(f"{vector} = 0 at 2.4 GHz leaves {figure} without a dB value")
    folder = run_folder(tmp_path, f0=dict(LPAD, **{vector: 0}))
    with pytest.raises(post.BenchError, match="f0.raw: zero magnitude"):
        post.report(folder)


# the L pad as ngspice simulates it
def test_lpad_figures_match_the_hand_values(lpad):
    lines = post.report(lpad)
    found = figures(lines)
    print(f"lpad.sp run: {lines}")
    print(f"hand: gain {LPAD_GAIN_DB:.4f} dB, S11 {LPAD_S11_DB:.4f} dB, mu {LPAD_MU:g}, mu' {LPAD_MU_PRIME:.5f}")
    assert abs(found["gain_db"] - LPAD_GAIN_DB) < 0.01
    assert abs(found["s11_db"] - LPAD_S11_DB) < 0.01
    assert found["mu_min"] == pytest.approx(LPAD_MU, rel=1e-5)
    assert found["mu_prime_min"] == pytest.approx(LPAD_MU_PRIME, rel=1e-5)
    # a flat sweep has its least mu at the first point
    assert found["mu_freq_ghz"] == pytest.approx(0.1)


@pytest.mark.parametrize("fault", ["S21 doubled", "S11 and S22 swapped"])
def test_lpad_hand_check_catches_a_fault(tmp_path, fault):
    values = dict(LPAD)
    if fault == "S21 doubled":
        values["s_2_1"] = 2 * values["s_2_1"]
    else:
        values["s_1_1"], values["s_2_2"] = values["s_2_2"], values["s_1_1"]
    found = figures(post.report(run_folder(tmp_path, sweep=values, f0=values)))
    print(f"{fault}: gain {found['gain_db']:.4f} dB, S11 {found['s11_db']:.4f} dB")
    assert abs(found["gain_db"] - LPAD_GAIN_DB) >= 0.01 or abs(found["s11_db"] - LPAD_S11_DB) >= 0.01


def test_test_writer_matches_ngspice(lpad, tmp_path):
    """Raw files written by write_raw read back as those of ngspice do."""
    for name, frequency in (("sweep.raw", SWEEP), ("f0.raw", F0)):
        ours = write_raw(tmp_path / name, frequency, LPAD)
        raws = [spicelib.RawRead(str(path), verbose=False, dialect="ngspice") for path in (lpad / name, ours)]
        print(f"{name}: {raws[0].get_trace_names()}, {raws[0].get_len()} points from ngspice and from write_raw")
        assert raws[0].get_trace_names() == raws[1].get_trace_names() == ["frequency", *VECTORS]
        assert raws[0].get_len() == raws[1].get_len() == len(frequency)
        for vector in ("frequency",) + VECTORS:
            assert np.allclose(raws[0].get_wave(vector), raws[1].get_wave(vector), rtol=1e-9, atol=1e-12)


@pytest.mark.parametrize("name, points", [("sweep.raw", 41), ("f0.raw", 1)])
def test_lpad_deck_writes_the_s_parameters(lpad, name, points):
    raw = spicelib.RawRead(str(lpad / name), verbose=False, dialect="ngspice")
    print(f"{name}: {raw.get_plot_name().strip()}, {raw.get_trace_names()}, {raw.get_len()} points")
    assert raw.get_plot_name().strip() == "SP Analysis"
    assert raw.get_trace_names() == ["frequency", *VECTORS]
    assert raw.get_len() == points


# the script as signoff runs it
def test_main_reads_the_run_folder(lpad, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(lpad))
    assert post.main(["ac_post"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert out.splitlines() == post.report(lpad)


def test_main_fails_without_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["ac_post"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_script_runs_as_signoff_calls_it(lpad, tmp_path):
    python = ROOT / ".venv" / "bin" / "python"
    env = dict(os.environ, SIGNOFF_DIR=str(lpad))
    print(f"{python.relative_to(ROOT)} benches/ac_post.py with SIGNOFF_DIR={lpad}")
    result = subprocess.run([str(python), "benches/ac_post.py"], cwd=ROOT, capture_output=True, text=True, env=env)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == ["gain_db", "s11_db", "mu_min", "mu_freq_ghz", "mu_prime_min"]

    folder = tmp_path / "run"
    shutil.copytree(lpad, folder)
    garble(folder / "f0.raw", "truncated")
    env["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([str(python), "benches/ac_post.py"], cwd=ROOT, capture_output=True, text=True, env=env)
    print(f"truncated f0.raw: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode == 1 and result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and str(folder / "f0.raw") in result.stderr


# the deck runner of the ngspice fixtures
def small_deck(folder, control):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "small.sp").write_text(f"small deck\nr1 a 0 1k\ni1 0 a 1m\n.control\n{control}\n.endc\n.end\n")
    return folder


def test_runner_writes_the_raw_file(tmp_path, ngspice_deck):
    folder = ngspice_deck(small_deck(tmp_path, "op\nwrite small.raw"), "small.sp", ["small.raw"])
    raw = spicelib.RawRead(str(folder / "small.raw"), verbose=False, dialect="ngspice")
    print(f"small.raw: v(a) = {raw.get_wave('v(a)')[0]} V")
    assert raw.get_wave("v(a)")[0] == pytest.approx(1.0)
    assert "small.raw" in (folder / "run.log").read_text()


def test_runner_fails_without_ngspice(tmp_path, ngspice_deck, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    print("PATH without ngspice")
    with pytest.raises(pytest.fail.Exception, match="ngspice not found on PATH; small.sp cannot make small.raw"):
        ngspice_deck(small_deck(tmp_path, "op\nwrite small.raw"), "small.sp", ["small.raw"])


def test_runner_fails_on_a_non_zero_exit(tmp_path, ngspice_deck):
    folder = small_deck(tmp_path, "op\nwrite small.raw")
    (folder / "small.sp").write_text((folder / "small.sp").read_text().replace("r1 a 0 1k", "xbad a 0 nocell"))
    print("deck with an unknown subcircuit")
    with pytest.raises(pytest.fail.Exception, match="ngspice -b small.sp exited with 1"):
        ngspice_deck(folder, "small.sp", ["small.raw"])


def test_runner_fails_on_an_error_in_control(tmp_path, ngspice_deck):
    print("deck that writes small.raw after a write of an unknown vector")
    with pytest.raises(pytest.fail.Exception, match="ngspice -b small.sp reported an error"):
        ngspice_deck(small_deck(tmp_path, "op\nwrite other.raw v(b)\nwrite small.raw"), "small.sp", ["small.raw"])


def test_runner_fails_when_the_raw_file_is_not_written(tmp_path, ngspice_deck):
    print("deck that writes small.raw but not f0.raw")
    with pytest.raises(pytest.fail.Exception, match="ngspice -b small.sp did not write f0.raw"):
        ngspice_deck(small_deck(tmp_path, "op\nwrite small.raw"), "small.sp", ["small.raw", "f0.raw"])


@pytest.mark.parametrize("kit_folder, reason", [(False, "kit ihp-sg13g2 not found"), (True, r"\.spiceinit, which is missing")])
def test_runner_fails_without_the_kit_models(tmp_path, ngspice_deck, monkeypatch, kit_folder, reason):
    root = tmp_path / "nokit"
    (root / "ihp-sg13g2" if kit_folder else root).mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(root))
    print(f"PDK_ROOT {root} {'with an empty' if kit_folder else 'without a'} kit folder")
    with pytest.raises(pytest.fail.Exception, match=f"small.sp needs .*{reason}"):
        ngspice_deck(small_deck(tmp_path / "deck", "op\nwrite small.raw"), "small.sp", ["small.raw"], models=True)
