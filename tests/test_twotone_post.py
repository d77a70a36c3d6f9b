"""twotone bench post script"""

import importlib.util
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
import spicelib

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "twotone"
F1 = 2.375e9
F2 = 2.425e9
STEP = 1 / (32 * 2.4e9)
NAMES = ("time", "v(out)", "v(src)")
PHASES = (0.3, 1.1)


def load_post():
    spec = importlib.util.spec_from_file_location("twotone_post", ROOT / "benches" / "twotone_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load_post()


def dbm(peak_volts):
    return 10 * math.log10(peak_volts**2 / 100 / 1e-3)


def emf(tone_dbm):
    """Peak EMF per tone of a 50 ohm source with this available power."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (tone_dbm / 10))


def closed_form(a1, a3, amplitude):
    """Output fundamental and IM3 amplitudes of y = a1 x + a3 x^3 for two tones of this amplitude."""
    return abs(a1 * amplitude + 9 / 4 * a3 * amplitude**3), abs(3 / 4 * a3 * amplitude**3)


def hand_oip3(fund, im3):
    return dbm(fund) + (dbm(fund) - dbm(im3)) / 2


def write_raw(path, time, values, names=NAMES, kind="real"):
    """Write a binary raw file laid out as ngspice writes a linearized transient."""
    number = float if kind == "real" else complex
    columns = [np.asarray(time, dtype=number)]
    columns += [np.broadcast_to(np.asarray(values[name.lower()], dtype=number), columns[0].shape) for name in names[1:]]
    header = [
        "Title: test two-tone stage",
        "Date: none",
        "Command: test_twotone_post",
        "Plotname: Transient Analysis (linearized)",
        f"Flags: {kind}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(columns[0])}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + np.column_stack(columns).astype("<f8" if kind == "real" else "<c16").tobytes())
    return path


def cubic(a1, a3):
    return lambda x, t: a1 * x + a3 * x**3


def components(fund=(1.0, 1.0), im3=(1e-3, 1e-3)):
    """An output of bare sine waves: the two tones, then the IM3 products below and above them."""
    def output(x, t):
        wave = np.zeros_like(t)
        for amplitude, frequency in zip(fund + im3, (F1, F2, 2 * F1 - F2, 2 * F2 - F1)):
            wave += amplitude * np.cos(2 * np.pi * frequency * t + 0.7)
        return wave
    return output


def uniform(step=STEP, length_ns=50, points=None):
    return np.arange(points if points is not None else round(length_ns * 1e-9 / step) + 1) * step


def level(path, tone_dbm, output, time=None, scales=(1.0, 1.0), names=NAMES, frequencies=(F1, F2), **grid):
    """One level's raw file: two tones of the EMF of this available power, each scaled, and v(out) = output(v(in), t)."""
    time = uniform(**grid) if time is None else time
    tones = zip(frequencies, PHASES, scales)
    source = emf(tone_dbm) * sum(scale * np.cos(2 * np.pi * f * time + phase) for f, phase, scale in tones)
    return write_raw(path, time, {"v(out)": output(source / 2, time), "v(src)": source}, names=names)


def log(lo=-10, hi=0, window=40, f1=F1, f2=F2):
    """A run log with the deck's echoes among lines that ngspice writes."""
    return "\n".join([
        "Circuit: two-tone bench",
        f"window_ns = {window}",
        f"f1_hz = {f1!r}",
        f"f2_hz = {f2!r}",
        f"tone_lo_dbm = {lo}",
        f"tone_hi_dbm = {hi}",
        "No. of Data Rows : 3840",
        "Note: Simulation executed from .control section",
    ]) + "\n"


def run_folder(folder, lo=-10, hi=0, output=cubic(1, 0.1), **settings):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(log(lo, hi))
    level(folder / "lo.raw", lo, output, **settings)
    level(folder / "hi.raw", hi, output, **settings)
    return folder


def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


# OIP3 and slopes of a cubic against the closed form
@pytest.mark.parametrize("a3", [0.1, -0.1])
@pytest.mark.parametrize("lo, hi", [(-10, 0), (-20, -16)])
def test_cubic_matches_the_closed_form(tmp_path, a3, lo, hi):
    found = figures(post.report(run_folder(tmp_path, lo, hi, cubic(1, a3))))
    print(f"y = x {a3:+g} x^3 at {lo} and {hi} dBm per tone: {found}")
    for name, tone_dbm in (("lo", lo), ("hi", hi)):
        fund, im3 = closed_form(1, a3, emf(tone_dbm) / 2)
        print(f"{name}: hand fundamental {dbm(fund):.4f} dBm, IM3 {dbm(im3):.4f} dBm, OIP3 {hand_oip3(fund, im3):.4f} dBm")
        assert abs(found[f"pfund_{name}_dbm"] - dbm(fund)) < 0.1
        assert abs(found[f"pim3_{name}_dbm"] - dbm(im3)) < 0.1
        assert abs(found[f"oip3_{name}_dbm"] - hand_oip3(fund, im3)) < 0.1
        assert abs(found[f"im3_{name}_dbc"] - (dbm(im3) - dbm(fund))) < 0.1
        assert abs(found[f"pin_{name}_dbm"] - tone_dbm) < 1e-6
    fund, im3 = closed_form(1, a3, emf(lo) / 2)
    fund_hi, im3_hi = closed_form(1, a3, emf(hi) / 2)
    slopes = ((dbm(fund_hi) - dbm(fund)) / (hi - lo), (dbm(im3_hi) - dbm(im3)) / (hi - lo))
    print(f"hand slopes {slopes[0]:.5f} and {slopes[1]:.5f}")
    assert found["fund_slope"] == pytest.approx(slopes[0], abs=1e-4)
    assert found["im3_slope"] == pytest.approx(slopes[1], abs=1e-4)
    assert found["oip3_dbm"] == found["oip3_lo_dbm"]
    assert found["im3_dbc"] == found["im3_lo_dbc"]
    assert abs(found["oip3_dbm"] - hand_oip3(fund, im3)) < 0.1


def test_gain_and_intercept_of_the_cubic(tmp_path):
    # x is the voltage of the matched input and y lies across the 50 ohm load, so y = 4 x + 0.02 x^3
    # has a small-signal power gain of 16 (12.04 dB).
    found = figures(post.report(run_folder(tmp_path, -30, -20, cubic(4, 0.02))))
    fund, im3 = closed_form(4, 0.02, emf(-30) / 2)
    print(f"y = 4 x + 0.02 x^3: OIP3 {found['oip3_dbm']} dBm, hand {hand_oip3(fund, im3):.4f} dBm")
    assert abs(found["oip3_dbm"] - hand_oip3(fund, im3)) < 0.1
    assert abs(found["pfund_lo_dbm"] - (-30 + 20 * math.log10(4))) < 0.01


def test_slopes_are_one_and_three_at_small_amplitude(tmp_path):
    found = figures(post.report(run_folder(tmp_path, -40, -30, cubic(1, 0.1))))
    print(f"y = x + 0.1 x^3 at -40 and -30 dBm: fund_slope {found['fund_slope']}, im3_slope {found['im3_slope']}")
    assert abs(found["fund_slope"] - 1) < 0.01
    assert abs(found["im3_slope"] - 3) < 0.01


# means of unequal tones and products, in both orders
@pytest.mark.parametrize("im3", [(1e-3, 1e-4), (1e-4, 1e-3)])
def test_unequal_im3_products_give_their_mean_in_db(tmp_path, im3):
    found = figures(post.report(run_folder(tmp_path, output=components(im3=im3))))
    expected = (dbm(im3[0]) + dbm(im3[1])) / 2
    power_mean = 10 * math.log10((10 ** (dbm(im3[0]) / 10) + 10 ** (dbm(im3[1]) / 10)) / 2)
    print(f"IM3 {dbm(im3[0]):.2f} dBm below and {dbm(im3[1]):.2f} dBm above: pim3_lo_dbm {found['pim3_lo_dbm']}, "
          f"dB mean {expected:.4f}, power mean {power_mean:.4f}")
    assert found["pim3_lo_dbm"] == pytest.approx(expected, abs=1e-4)
    assert found["pim3_hi_dbm"] == pytest.approx(expected, abs=1e-4)
    assert found["pfund_lo_dbm"] == pytest.approx(dbm(1), abs=1e-4)
    assert found["oip3_dbm"] == pytest.approx(dbm(1) + (dbm(1) - expected) / 2, abs=1e-4)


@pytest.mark.parametrize("fund", [(1.0, 0.5), (0.5, 1.0)])
def test_unequal_tones_give_their_mean_in_db(tmp_path, fund):
    found = figures(post.report(run_folder(tmp_path, output=components(fund=fund))))
    expected = (dbm(fund[0]) + dbm(fund[1])) / 2
    print(f"tones {dbm(fund[0]):.2f} and {dbm(fund[1]):.2f} dBm: pfund_lo_dbm {found['pfund_lo_dbm']}, expected {expected:.4f}")
    assert found["pfund_lo_dbm"] == pytest.approx(expected, abs=1e-4)
    assert found["im3_dbc"] == pytest.approx(dbm(1e-3) - expected, abs=1e-4)


@pytest.mark.parametrize("scale", [(1.0, 0.5), (0.5, 1.0)])
def test_unequal_source_tones_give_their_mean_in_db(tmp_path, scale):
    folder = run_folder(tmp_path)
    for name, tone_dbm in (("lo", -10), ("hi", 0)):
        level(folder / f"{name}.raw", tone_dbm, cubic(1, 0.1), scales=scale)
    # half the EMF in one tone is 6.02 dB down, so the mean is 3.01 dB down
    (folder / "run.log").write_text(log(-10 - 3.0103, 0 - 3.0103))
    found = figures(post.report(folder))
    print(f"source tones scaled by {scale}: pin_lo_dbm {found['pin_lo_dbm']}, pin_hi_dbm {found['pin_hi_dbm']}")
    assert found["pin_lo_dbm"] == pytest.approx(-10 + 10 * math.log10(0.5), abs=1e-4)
    assert found["pin_hi_dbm"] == pytest.approx(10 * math.log10(0.5), abs=1e-4)


# the levels
@pytest.mark.parametrize("hi, passes", [(-6.1, False), (-5.9, True), (-15, False)])
def test_levels_must_lie_4_db_apart(tmp_path, hi, passes):
    folder = run_folder(tmp_path, -10, hi)
    print(f"levels -10 and {hi} dBm")
    if passes:
        found = figures(post.report(folder))
        assert abs(found["im3_slope"] - 3) < 0.01
    else:
        with pytest.raises(post.BenchError, match="run.log: tone_hi_dbm = .* is not 4 dB or more above"):
            post.report(folder)


@pytest.mark.parametrize("error_db, passes", [(0.09, True), (-0.09, True), (0.11, False), (-0.11, False)])
def test_echoed_level_must_hold_at_the_source(tmp_path, error_db, passes):
    folder = run_folder(tmp_path)
    level(folder / "hi.raw", 0, cubic(1, 0.1), scales=(10 ** (error_db / 20),) * 2)
    print(f"hi source {error_db:+g} dB off the echoed 0 dBm")
    if passes:
        assert figures(post.report(folder))["pin_hi_dbm"] == pytest.approx(error_db, abs=1e-6)
    else:
        with pytest.raises(post.BenchError, match=r"hi.raw: the source gives .* not the tone_hi_dbm = 0 of run.log"):
            post.report(folder)


# the window
@pytest.mark.parametrize("window, f1, f2, name", [
    (39, F1, F2, "f1"),
    (40, 2.38e9, F2, "f1"),
    (40, F1, 2.43e9, "f2"),
    (40, (95 + 1.1e-6) / 40e-9, F2, "f1"),
    (40, F1, (97 - 1.1e-6) / 40e-9, "f2"),
    (40, (95 + 0.55e-6) / 40e-9, F2, "2f1-f2"),
    (40, F1, (97 - 0.55e-6) / 40e-9, "2f2-f1"),
])
def test_window_without_whole_periods_fails(tmp_path, window, f1, f2, name):
    folder = run_folder(tmp_path)
    (folder / "run.log").write_text(log(window=window, f1=f1, f2=f2))
    print(f"window {window} ns, f1 {f1!r} Hz, f2 {f2!r} Hz")
    with pytest.raises(post.BenchError, match=f"run.log: {window} ns holds .* periods of {name} = .*not a whole number"):
        post.report(folder)


@pytest.mark.parametrize("f1, f2", [
    ((95 + 0.45e-6) / 40e-9, F2),
    ((95 - 0.45e-6) / 40e-9, F2),
    (F1, (97 + 0.45e-6) / 40e-9),
    (F1, (97 - 0.45e-6) / 40e-9),
])
def test_window_within_the_period_tolerance_passes(tmp_path, f1, f2):
    # an error in f1 or f2 is doubled in one IM3 product and taken whole into the other
    folder = run_folder(tmp_path)
    (folder / "run.log").write_text(log(f1=f1, f2=f2))
    found = figures(post.report(folder))
    print(f"f1 {f1!r} Hz, f2 {f2!r} Hz: OIP3 {found['oip3_dbm']} dBm")
    fund, im3 = closed_form(1, 0.1, emf(-10) / 2)
    assert abs(found["oip3_dbm"] - hand_oip3(fund, im3)) < 0.1


@pytest.mark.parametrize("f1, f2", [(F2, F1), (F1, F1), (1e9, F2)])
def test_tones_out_of_order_fail(tmp_path, f1, f2):
    folder = run_folder(tmp_path)
    (folder / "run.log").write_text(log(f1=f1, f2=f2))
    print(f"f1 {f1:g} Hz, f2 {f2:g} Hz")
    with pytest.raises(post.BenchError, match="run.log: .*do not leave four separate tones"):
        post.report(folder)


# 2f1-f2 at 0 Hz, then one period into the 40 ns window
@pytest.mark.parametrize("f2, passes", [(2.4e9, False), (2.375e9, True)])
def test_lower_product_must_lie_above_0_hz(tmp_path, f2, passes):
    f1 = 1.2e9
    folder = run_folder(tmp_path, frequencies=(f1, f2))
    (folder / "run.log").write_text(log(f1=f1, f2=f2))
    print(f"f1 {f1 / 1e9:g} GHz, f2 {f2 / 1e9:g} GHz: 2f1-f2 at {(2 * f1 - f2) / 1e6:g} MHz")
    if passes:
        found = figures(post.report(folder))
        fund, im3 = closed_form(1, 0.1, emf(-10) / 2)
        print(f"OIP3 {found['oip3_dbm']} dBm, hand {hand_oip3(fund, im3):.4f} dBm")
        assert abs(found["oip3_dbm"] - hand_oip3(fund, im3)) < 0.1
        assert found["im3_slope"] == pytest.approx(3, abs=0.01)
    else:
        with pytest.raises(post.BenchError, match=r"run.log: f1_hz = 1.2e\+09 and f2_hz = 2.4e\+09 do not leave four separate tones"):
            post.report(folder)


def test_window_of_a_rounded_step_fails(tmp_path):
    # ngspice prints 1/(32 x 2.4 GHz) as 1.30208e-11 in an echo, and a step taken from it misses the window by 0.008 steps.
    print("time step 1.30208e-11 s")
    with pytest.raises(post.BenchError, match=r"lo.raw: 40 ns holds 3072.00.* steps of .*not a whole number"):
        post.report(run_folder(tmp_path, step=1.30208e-11))


@pytest.mark.parametrize("points, passes", [(3073, True), (3072, False)])
def test_run_must_hold_the_window(tmp_path, points, passes):
    folder = run_folder(tmp_path, points=points)
    print(f"run of {points} points of {STEP * 1e12:.4f} ps")
    if passes:
        assert figures(post.report(folder))["im3_slope"] == pytest.approx(3, abs=0.01)
    else:
        with pytest.raises(post.BenchError, match="lo.raw: run of 39.98.* ns is shorter than the 40 ns window"):
            post.report(folder)


@pytest.mark.parametrize("shift, passes", [(0.9e-6, True), (1.1e-6, False), (-1.1e-6, False)])
def test_time_step_must_be_uniform(tmp_path, shift, passes):
    folder = run_folder(tmp_path)
    time = uniform()
    # shifting a point by s steps changes the steps on both sides by s
    time[1000] += shift * STEP
    level(folder / "hi.raw", 0, cubic(1, 0.1), time=time)
    print(f"hi.raw time point 1000 moved by {shift:g} steps")
    if passes:
        post.report(folder)
    else:
        with pytest.raises(post.BenchError, match=r"hi.raw: time step 99\d is .* not the uniform"):
            post.report(folder)


@pytest.mark.parametrize("time, reason", [
    (np.array([0.0]), "1 time points, too few for a run"),
    (uniform()[::-1].copy(), "time does not increase"),
])
def test_run_without_a_time_axis_fails(tmp_path, time, reason):
    folder = run_folder(tmp_path)
    level(folder / "lo.raw", -10, cubic(1, 0.1), time=time)
    print(f"lo.raw with {len(time)} time points from {time[0]:g} to {time[-1]:g} s")
    with pytest.raises(post.BenchError, match=f"lo.raw: {reason}"):
        post.report(folder)


@pytest.mark.parametrize("count, passes", [(200, True), (198, False)])
def test_tones_must_lie_below_half_the_sample_rate(tmp_path, count, passes):
    # 2f2 - f1 has 99 periods in 40 ns, so the window needs more than 198 points.
    folder = run_folder(tmp_path, step=40e-9 / count, points=count + 10)
    print(f"{count} points in the 40 ns window")
    if passes:
        found = figures(post.report(folder))
        assert found["im3_slope"] == pytest.approx(3, abs=0.01)
    else:
        with pytest.raises(post.BenchError, match=r"lo.raw: 2f2-f1 = 2.475 GHz is not below half the sample rate"):
            post.report(folder)


# IM3 at the numerical floor
def test_linear_stage_fails_at_the_floor(tmp_path):
    print("y = 2 x leaves no IM3 above the rounding noise")
    with pytest.raises(post.BenchError, match=r"lo.raw: IM3 at 2f1-f2 is -\d+.* dBm, at or below the -200 dBm numerical floor"):
        post.report(run_folder(tmp_path, output=cubic(2, 0)))


def test_zero_output_fails_at_the_floor(tmp_path):
    print("v(out) = 0")
    with pytest.raises(post.BenchError, match=r"lo.raw: IM3 at 2f1-f2 is -inf dBm, at or below"):
        post.report(run_folder(tmp_path, output=lambda x, t: np.zeros_like(t)))


@pytest.mark.parametrize("side", [0, 1])
@pytest.mark.parametrize("product_dbm, passes", [(-199, True), (-201, False)])
def test_im3_floor(tmp_path, side, product_dbm, passes):
    im3 = [1e-3, 1e-3]
    im3[side] = math.sqrt(100 * 1e-3 * 10 ** (product_dbm / 10))
    folder = run_folder(tmp_path, output=components(im3=tuple(im3)))
    name = ("2f1-f2", "2f2-f1")[side]
    print(f"IM3 at {name} of {product_dbm} dBm")
    if passes:
        found = figures(post.report(folder))
        assert found["pim3_lo_dbm"] == pytest.approx((product_dbm + dbm(1e-3)) / 2, abs=0.01)
    else:
        with pytest.raises(post.BenchError, match=f"lo.raw: IM3 at {name} is -201.* dBm, at or below"):
            post.report(folder)


def test_output_past_the_float_range_fails(tmp_path):
    print("v(out) of 1e160 V squares past the float range")
    with pytest.raises(post.BenchError, match="pfund_lo_dbm is inf, not a finite number"):
        post.report(run_folder(tmp_path, output=components(fund=(1e160, 1e160))))


# missing and garbled files
@pytest.mark.parametrize("name", ["lo.raw", "hi.raw", "run.log"])
def test_missing_file_fails(tmp_path, name):
    folder = run_folder(tmp_path)
    (folder / name).unlink()
    print(f"run folder without {name}")
    reason = "No such file" if name == "run.log" else "raw file missing"
    with pytest.raises(post.BenchError, match=f"{name}: {reason}"):
        post.report(folder)


@pytest.mark.parametrize("file", ["lo.raw", "hi.raw"])
@pytest.mark.parametrize("vector", NAMES)
def test_missing_vector_fails(tmp_path, file, vector):
    folder = run_folder(tmp_path)
    names = tuple(name if name != vector else "v(in)" for name in NAMES)
    write_raw(folder / file, uniform(), {"v(out)": 0.1, "v(src)": 0.1, "v(in)": 0.1}, names=names)
    print(f"{file} without {vector}")
    with pytest.raises(post.BenchError, match=re.escape(f"{file}: vector {vector} missing")):
        post.report(folder)


def test_upper_case_vectors_are_read(tmp_path):
    folder = run_folder(tmp_path)
    expected = post.report(folder)
    for name, tone_dbm in (("lo", -10), ("hi", 0)):
        level(folder / f"{name}.raw", tone_dbm, cubic(1, 0.1), names=("TIME", "V(OUT)", "V(SRC)"))
    print("TIME, V(OUT), V(SRC)")
    assert post.report(folder) == expected


def test_vector_written_twice_fails(tmp_path):
    folder = run_folder(tmp_path)
    write_raw(folder / "lo.raw", uniform(), {"v(out)": 0.1, "v(src)": 0.1}, names=NAMES + ("V(OUT)",))
    print("lo.raw with v(out) and V(OUT)")
    with pytest.raises(post.BenchError, match=re.escape("lo.raw: vector V(OUT) written twice")):
        post.report(folder)


def test_complex_vectors_fail(tmp_path):
    folder = run_folder(tmp_path)
    write_raw(folder / "lo.raw", uniform(), {"v(out)": 0.1 + 0.1j, "v(src)": 0.1}, kind="complex")
    print("lo.raw with complex vectors")
    with pytest.raises(post.BenchError, match=re.escape("lo.raw: vector v(out) is complex, not a transient waveform")):
        post.report(folder)


def garble(path, how):
    data = path.read_bytes()
    if how == "truncated":
        path.write_bytes(data[: len(data) - 100])
    elif how == "text":
        path.write_text("oip3_dbm = 20\n")
    elif how == "empty":
        path.write_bytes(b"")
    elif how == "two plots":
        path.write_bytes(data + data)
    elif how == "header only":
        path.write_bytes(data[: data.index(b"Binary:")])


@pytest.mark.parametrize("name", ["lo.raw", "hi.raw"])
@pytest.mark.parametrize("how, reason", [
    ("truncated", "not a readable"),
    ("text", "not a readable"),
    ("empty", "not a readable"),
    ("header only", "not a readable"),
    ("two plots", "2 plots"),
])
def test_garbled_raw_file_fails(tmp_path, name, how, reason):
    folder = run_folder(tmp_path)
    garble(folder / name, how)
    print(f"{name} {how}")
    with pytest.raises(post.BenchError, match=f"{name}: {reason}"):
        post.report(folder)


@pytest.mark.parametrize("file", ["lo.raw", "hi.raw"])
@pytest.mark.parametrize("vector", NAMES)
@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_non_finite_value_fails(tmp_path, file, vector, value):
    folder = run_folder(tmp_path)
    time = uniform()
    values = {"time": time, "v(out)": np.full(len(time), 0.1), "v(src)": np.full(len(time), 0.1)}
    values[vector][-1] = value
    write_raw(folder / file, values["time"], values)
    print(f"{file}: {vector} = {value} at its last point")
    with pytest.raises(post.BenchError, match=re.escape(f"{file}: {vector} point {len(time) - 1} is ") + ".*not a finite"):
        post.report(folder)


# the run log
@pytest.mark.parametrize("name", ["tone_lo_dbm", "tone_hi_dbm", "window_ns", "f1_hz", "f2_hz"])
def test_missing_echo_fails(tmp_path, name):
    folder = run_folder(tmp_path)
    text = "".join(line + "\n" for line in log().splitlines() if not line.startswith(name))
    (folder / "run.log").write_text(text)
    print(f"run.log without {name}")
    with pytest.raises(post.BenchError, match=f"run.log: {name} missing"):
        post.report(folder)


@pytest.mark.parametrize("line, reason", [
    ("tone_lo_dbm = -10", "tone_lo_dbm echoed twice"),
    ("window_ns = 40ns", "window_ns = 40ns is not a number"),
    ("f1_hz = 2,375e9", "f1_hz = 2,375e9 is not a number"),
    ("f2_hz =", "f2_hz =  is not a number"),
    ("tone_hi_dbm = nan", "tone_hi_dbm = nan is not a finite number"),
    ("tone_hi_dbm = inf", "tone_hi_dbm = inf is not a finite number"),
])
def test_garbled_echo_fails(tmp_path, line, reason):
    folder = run_folder(tmp_path)
    name = line.split()[0]
    lines = [text for text in log().splitlines() if not text.startswith(name) or "twice" in reason]
    (folder / "run.log").write_text("\n".join(lines + [line]) + "\n")
    print(f"run.log with {line!r}")
    with pytest.raises(post.BenchError, match=f"run.log: line \\d+: {reason}"):
        post.report(folder)


@pytest.mark.parametrize("window", [0, -40])
def test_window_must_be_positive(tmp_path, window):
    folder = run_folder(tmp_path)
    (folder / "run.log").write_text(log(window=window))
    print(f"window_ns = {window}")
    with pytest.raises(post.BenchError, match=f"run.log: window_ns = {window} is not positive"):
        post.report(folder)


def test_ngspice_number_format_is_read(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "run.log").write_text(
        "window_ns = 4.000000e+01\nf1_hz = 2.375000e+09\nf2_hz = 2.425000e+09\n"
        "tone_lo_dbm = -1.000000e+01\ntone_hi_dbm = 0.000000e+00\n"
    )
    print("echoes as ngspice prints a vector")
    assert post.report(folder) == post.report(run_folder(tmp_path / "plain"))


# the real ngspice run of the cubic stage
@pytest.fixture(scope="module")
def stage(ngspice_deck):
    """lo.raw, hi.raw and run.log of tests/cases/twotone/cubic.sp, written by ngspice for this module."""
    return ngspice_deck(CASES, "cubic.sp", ["lo.raw", "hi.raw"])


def deck_log():
    """The echoes of tests/cases/twotone/cubic.sp as ngspice prints them into run.log."""
    return "".join(match + "\n" for match in re.findall(r"^echo (\w+ = \S+)$", (CASES / "cubic.sp").read_text(), re.MULTILINE))


def case_folder(stage, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("lo.raw", "hi.raw"):
        shutil.copy(stage / name, folder)
    (folder / "run.log").write_text(deck_log())
    return folder


# cubic.sp: EMF E per tone, x = v(in) = E / 2, v(out) = (x + 0.1 x^3) / 2
#   lo, -10 dBm: E = 0.2 V, x = 0.1 V per tone
#     fundamental (0.1 + 2.25 x 0.1 x 0.001) / 2 = 0.0501125 V, -16.0011 dBm
#     IM3 0.75 x 0.1 x 0.001 / 2 = 3.75e-5 V, -78.5194 dBm
#     OIP3 -16.0011 + 62.5183 / 2 = 15.2581 dBm
#   hi, 0 dBm: E = 0.63246 V, x = 0.31623 V per tone
#     fundamental 0.161672 V, -5.8273 dBm, IM3 1.18585e-3 V, -48.5194 dBm, OIP3 15.5187 dBm
def deck_hand(tone_dbm):
    fund, im3 = (value / 2 for value in closed_form(1, 0.1, emf(tone_dbm) / 2))
    return {"pfund": dbm(fund), "pim3": dbm(im3), "oip3": hand_oip3(fund, im3)}


HAND = {"lo": deck_hand(-10), "hi": deck_hand(0)}


def test_hand_values_of_the_deck():
    print(f"hand values of cubic.sp: {HAND}")
    assert HAND["lo"]["oip3"] == pytest.approx(15.2581, abs=1e-4)
    assert HAND["hi"]["oip3"] == pytest.approx(15.5187, abs=1e-4)
    assert HAND["lo"]["pim3"] == pytest.approx(-78.5194, abs=1e-4)


def test_cubic_deck_matches_the_hand_values(stage, tmp_path):
    lines = post.report(case_folder(stage, tmp_path))
    found = figures(lines)
    print(f"cubic.sp run: {lines}")
    for name in ("lo", "hi"):
        print(f"{name}: hand OIP3 {HAND[name]['oip3']:.4f} dBm, script {found[f'oip3_{name}_dbm']} dBm")
        for figure in ("pfund", "pim3", "oip3"):
            assert abs(found[f"{figure}_{name}_dbm"] - HAND[name][figure]) < 0.01
    assert abs(found["oip3_dbm"] - HAND["lo"]["oip3"]) < 0.01
    assert abs(found["pin_lo_dbm"] + 10) < 0.01 and abs(found["pin_hi_dbm"]) < 0.01
    assert found["im3_slope"] == pytest.approx(3, abs=0.01)
    assert found["fund_slope"] == pytest.approx((HAND["hi"]["pfund"] - HAND["lo"]["pfund"]) / 10, abs=0.001)


def test_test_writer_matches_ngspice(stage, tmp_path):
    """Raw files written by write_raw read back as those of ngspice do."""
    for name in ("lo.raw", "hi.raw"):
        ngspice = spicelib.RawRead(str(stage / name), verbose=False, dialect="ngspice")
        values = {vector: np.asarray(ngspice.get_wave(vector)) for vector in NAMES}
        ours = spicelib.RawRead(str(write_raw(tmp_path / name, values["time"], values)), verbose=False, dialect="ngspice")
        print(f"{name}: {ngspice.get_trace_names()}, {ngspice.get_len()} points from ngspice and from write_raw")
        assert ngspice.get_trace_names() == ours.get_trace_names() == list(NAMES)
        assert ngspice.get_len() == ours.get_len() == 3073
        for vector in NAMES:
            assert np.array_equal(ngspice.get_wave(vector), ours.get_wave(vector))
        assert (stage / name).read_bytes().split(b"Binary:\n")[1] == (tmp_path / name).read_bytes().split(b"Binary:\n")[1]


@pytest.mark.parametrize("name", ["lo.raw", "hi.raw"])
def test_cubic_deck_writes_both_levels(stage, name):
    raw = spicelib.RawRead(str(stage / name), verbose=False, dialect="ngspice")
    print(f"{name}: {raw.get_plot_name().strip()}, {raw.get_trace_names()}, {raw.get_len()} points")
    assert raw.get_plot_name().strip() == "Transient Analysis (linearized)"
    assert raw.get_trace_names() == list(NAMES)
    assert raw.get_len() == 3073


def test_ngspice_log_reads_as_the_deck_echoes(stage, tmp_path):
    print(f"report of {stage} with the run.log of ngspice and with the echoes of cubic.sp")
    assert post.report(stage) == post.report(case_folder(stage, tmp_path / "echoes"))


# the script as signoff runs it
def test_main_reads_the_run_folder(stage, tmp_path, monkeypatch, capsys):
    folder = case_folder(stage, tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert post.main(["twotone_post"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert out.splitlines() == post.report(folder)


def test_main_fails_without_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["twotone_post"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_script_runs_as_signoff_calls_it(stage, tmp_path):
    python = ROOT / ".venv" / "bin" / "python"
    folder = case_folder(stage, tmp_path / "run")
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    print(f"{python.relative_to(ROOT)} benches/twotone_post.py with SIGNOFF_DIR holding the cubic stage")
    result = subprocess.run([str(python), "benches/twotone_post.py"], cwd=ROOT, capture_output=True, text=True, env=env)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == [
        "pfund_lo_dbm", "pim3_lo_dbm", "oip3_lo_dbm", "im3_lo_dbc",
        "pfund_hi_dbm", "pim3_hi_dbm", "oip3_hi_dbm", "im3_hi_dbc",
        "oip3_dbm", "im3_dbc", "fund_slope", "im3_slope", "pin_lo_dbm", "pin_hi_dbm",
    ]

    garble(folder / "hi.raw", "truncated")
    result = subprocess.run([str(python), "benches/twotone_post.py"], cwd=ROOT, capture_output=True, text=True, env=env)
    print(f"truncated hi.raw: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode == 1 and result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and str(folder / "hi.raw") in result.stderr
