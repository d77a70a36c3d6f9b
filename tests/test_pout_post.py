"""pout bench post script"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from crumb import rating, stress

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pout"

F0 = 2.4e9
POINTS = 32
PERIODS = 4
WINDOW = 2
VDD = 3.3
SUPPLY_A = 0.05

# tanh amplifier: output amplitude A tanh(g a / A) for a source EMF amplitude a
GAIN = 2.0
SWING = 5.0
PIN_DBM = [-10.0, -5.0, 0.0, 3.0] + [3.5 + 0.5 * k for k in range(14)]


def load_post():
    spec = importlib.util.spec_from_file_location("pout_post", ROOT / "benches" / "pout_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load_post()

CELLS = """\
.subckt driver DP DN OUTP OUTN VS VSS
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
RUN = "* small pout run\n.include cells.spice\nx1 DP DN OUTP OUTN VS 0 driver\n.end\n"

# bias of the small driver; the drains swing 0.3 V about 3 V in antiphase
NODES = {
    "x1.g1": 0.7, "x1.g2": 1.7, "x1.g3": 2.7, "vs": 3.1,
    "x1.xsp.n1_0": 0.9, "x1.xsp.n2_0": 1.92, "x1.xsn.n1_0": 0.9, "x1.xsn.n2_0": 1.92,
    "x1.a": 1.0, "x1.ga": 1.0, "x1.b": 1.0, "x1.gb": 1.0,
}
DRAIN_V = 3.0
DRAIN_SWING = 0.3
# each output plate carries half the output swing about a small offset, which the RMS leaves out
OUTPUT_DC = 0.05
# worst pair of the bias: VDS of M3 at the drain crest
BASE_VDS = DRAIN_V + DRAIN_SWING - 1.92


def limits():
    ratings = rating.load()
    return {pair: ratings.limit(pair) for pair in stress.GATED}


def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines if not line.startswith("#"))}


def write_raw(path, time, vectors, plot="Transient Analysis (linearized)"):
    """Write a binary raw file laid out as ngspice writes a real transient."""
    names = ["time", *vectors]
    header = [
        "Title: test pout run", "Date: none", f"Plotname: {plot}", "Flags: real",
        f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if index == 0 else "current" if name.startswith("i(") else "voltage"
        header.append(f"\t{index}\t{name}\t{kind}")
    header.append("Binary:")
    columns = np.column_stack([time, *(np.broadcast_to(vectors[name], time.shape) for name in vectors)])
    path.write_bytes(("\n".join(header) + "\n").encode() + columns.astype("<f8").tobytes())
    return path


def emf(pin_dbm):
    """Source EMF amplitude for an available power in dBm."""
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (np.asarray(pin_dbm) / 10))


def tanh_amplifier(amplitude):
    return SWING * np.tanh(GAIN * amplitude / SWING)


def gains_amplifier(gains_db):
    """An amplifier with the given gain change in dB at each step."""
    return lambda amplitude: GAIN * amplitude * 10 ** (np.asarray(gains_db) / 20)


def waves(pin_dbm=PIN_DBM, amplifier=tanh_amplifier, spikes=(), points=None):
    """Time and vectors of a stepped run; spikes add (net, step, volts, place) sines on top."""
    steps = len(pin_dbm)
    count = points or steps * PERIODS * POINTS + 1
    index = np.arange(count)
    time = index / (F0 * POINTS)
    phase = 2 * np.pi * F0 * time
    step = np.minimum(index // (PERIODS * POINTS), steps - 1)
    inside = index % (PERIODS * POINTS) >= (PERIODS - WINDOW) * POINTS

    # Outside the windows the output doubles and the supply stops, which must not be seen
    source = emf(pin_dbm)
    output = amplifier(source)
    vectors = {
        "v(src)": source[step] * np.sin(phase),
        "v(out)": output[step] * np.sin(phase + 0.3) * np.where(inside, 1, 2),
        "v(vdd)": np.full(count, VDD),
        "i(vdd)": -np.where(inside, SUPPLY_A + 0.01 * np.sin(2 * phase), 0),
        "v(dp)": DRAIN_V + DRAIN_SWING * np.sin(phase) + np.where(inside, 0, 0.5),
        "v(dn)": DRAIN_V - DRAIN_SWING * np.sin(phase),
        "v(outp)": OUTPUT_DC + output[step] * np.sin(phase + 0.3) / 2,
        "v(outn)": OUTPUT_DC - output[step] * np.sin(phase + 0.3) / 2,
    }
    vectors |= {f"v({net})": np.full(count, value) for net, value in NODES.items()}
    for net, at, volts, place in spikes:
        chosen = (step == at) & (inside if place == "window" else ~inside)
        vectors[f"v({net})"] = vectors[f"v({net})"] + volts * np.sin(phase) * chosen
    return time, vectors


def run_log(count, **changes):
    echo = {"steps": count, "step_periods": PERIODS, "window_periods": WINDOW, "f0_hz": F0, "vdd_v": VDD}
    echo.update(changes)
    lines = ["Circuit: * small pout run", "doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += [f"{name} = {value}" for name, value in echo.items() if value is not None]
    return "\n".join(lines) + "\n"


def run_folder(tmp_path, pin_dbm=PIN_DBM, amplifier=tanh_amplifier, spikes=(), log=None, **options):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    (folder / "cells.spice").write_text(CELLS)
    (folder / "run.sp").write_text(RUN)
    (folder / "run.log").write_text(log or run_log(len(pin_dbm)))
    write_raw(folder / "pout.raw", *waves(pin_dbm, amplifier, spikes, **options))
    return folder


def run_post(folder, capsys):
    """Run the script on a folder and return its exit status, figure lines and stderr."""
    earlier = capsys.readouterr().out
    status = post.main(["pout_post.py", str(folder)])
    captured = capsys.readouterr()
    print(earlier, end="")
    print(f"pout_post {folder.name}: exit {status}")
    for line in (captured.out + captured.err).splitlines():
        print(f"  {line}")
    return status, captured.out.splitlines(), captured.err


def refused(folder, capsys, message):
    status, lines, err = run_post(folder, capsys)
    assert (status, lines) == (1, [])
    assert err.startswith("pout_post: ") and err.count("\n") == 1
    assert message in err


# hand values of the tanh amplifier
def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def hand_point(pin_dbm=PIN_DBM):
    """Small-signal gain, 1 dB point and PAE of the tanh amplifier, from its closed form."""
    first = GAIN * float(emf(pin_dbm[0])) / SWING
    ratio = math.tanh(first) / first
    drive = brentq(lambda u: math.tanh(u) / u - ratio * 10 ** (-1 / 20), 1e-6, 10)
    pin = (drive * SWING / GAIN) ** 2 / (8 * 50)
    pout = (SWING * math.tanh(drive)) ** 2 / (2 * 50)
    gain_ss = 10 * math.log10(4 * GAIN**2 * ratio**2)
    return gain_ss, dbm(pout), dbm(pin), 100 * (pout - pin) / (VDD * SUPPLY_A)


def compression_step(pin_dbm=PIN_DBM):
    source = emf(pin_dbm)
    gain = 20 * np.log10(tanh_amplifier(source) / (GAIN * source))
    return int(np.flatnonzero(gain <= gain[0] - 1)[0])


# figures at the 1 dB point against the closed form
def test_compression_matches_the_closed_form(tmp_path, capsys):
    gain_ss, op1db, ip1db, pae = hand_point()
    print(f"hand: gain {gain_ss:.4f} dB, OP1dB {op1db:.4f} dBm, IP1dB {ip1db:.4f} dBm, PAE {pae:.4f} %")
    status, lines, _ = run_post(run_folder(tmp_path), capsys)
    assert status == 0
    values = figures(lines)
    assert values["gain_ss_db"] == pytest.approx(gain_ss, abs=1e-5)
    assert values["op1db_dbm"] == pytest.approx(op1db, abs=0.02)
    assert values["ip1db_dbm"] == pytest.approx(ip1db, abs=0.02)
    assert values["pae_pct"] == pytest.approx(pae, rel=0.005)
    assert values["steps_to_compression"] == compression_step()


def test_compression_is_judged_against_the_first_step(tmp_path, capsys):
    # the gain expands by 0.8 dB, then falls to -0.5 and -1.2 dB at 1 dB steps of input
    pin_dbm = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    gains = [0.0, 0.5, 0.8, 0.3, -0.5, -1.2]
    status, lines, _ = run_post(run_folder(tmp_path, pin_dbm, gains_amplifier(gains)), capsys)
    assert status == 0
    values = figures(lines)

    # 1 dB point at 0.5 / 0.7 of the way from step 4 to step 5
    fraction = 0.5 / 0.7
    gain_ss = 10 * math.log10(4 * GAIN**2)
    pout = [p + gain_ss + g for p, g in zip(pin_dbm, gains)]
    print(f"hand: OP1dB {pout[4] + fraction * (pout[5] - pout[4]):.4f} dBm, IP1dB {4 + fraction:.4f} dBm")
    assert values["steps_to_compression"] == 5
    assert values["gain_ss_db"] == pytest.approx(gain_ss, abs=1e-5)
    assert values["ip1db_dbm"] == pytest.approx(4 + fraction, abs=1e-5)
    assert values["op1db_dbm"] == pytest.approx(pout[4] + fraction * (pout[5] - pout[4]), abs=1e-4)


@pytest.mark.parametrize("last_db, compresses", [(-0.99, False), (-1.01, True)])
def test_compression_just_either_side_of_1_db(tmp_path, capsys, last_db, compresses):
    gains = [0.0, -0.2, -0.5, -0.8, last_db]
    folder = run_folder(tmp_path, [0.0, 1.0, 2.0, 3.0, 4.0], gains_amplifier(gains))
    if compresses:
        status, lines, _ = run_post(folder, capsys)
        assert status == 0
        assert figures(lines)["steps_to_compression"] == 4
    else:
        refused(folder, capsys, "no step compresses by 1 dB")


def test_sweep_that_expands_and_never_compresses_fails(tmp_path, capsys):
    gains = np.linspace(0, 1.5, len(PIN_DBM))
    print(f"gain rising to +{gains[-1]} dB over {len(PIN_DBM)} steps")
    refused(run_folder(tmp_path, amplifier=gains_amplifier(gains)), capsys, "no step compresses by 1 dB")


# stress over the steps up to the first one past the 1 dB point
@pytest.mark.parametrize("offset, place, counted", [(0, "window", True), (1, "window", False), (0, "outside", False)])
def test_stress_covers_the_steps_to_compression(tmp_path, capsys, offset, place, counted):
    step = compression_step() + offset
    print(f"XMA drain spike of 0.9 V at step {step}, {place} the window")
    status, lines, _ = run_post(run_folder(tmp_path, spikes=[("x1.a", step, 0.9, place)]), capsys)
    assert status == 0
    values = figures(lines)
    if counted:
        assert values["stress_ratio"] == pytest.approx(1.9 / limits()["ds"], rel=1e-5)
        assert f"# stress_ratio from x1.xma vds 1.9000 V at step {step} against 1.65 V" in lines
    else:
        assert values["stress_ratio"] == pytest.approx(BASE_VDS / limits()["ds"], rel=1e-5)
        assert values["drain_peak_v"] == pytest.approx(DRAIN_V + DRAIN_SWING, abs=1e-5)


@pytest.mark.parametrize("worse", ["xma", "xmb"])
def test_worst_device_in_either_order(tmp_path, capsys, worse):
    high, low = ("x1.a", "x1.b") if worse == "xma" else ("x1.b", "x1.a")
    spikes = [(high, 2, 0.9, "window"), (low, 3, 0.7, "window")]
    status, lines, _ = run_post(run_folder(tmp_path, spikes=spikes), capsys)
    assert status == 0
    values = figures(lines)
    assert values["stress_ratio"] == pytest.approx(1.9 / limits()["ds"], rel=1e-5)
    assert f"# stress_ratio from x1.{worse} vds 1.9000 V at step 2 against 1.65 V" in lines
    assert values["worst_vds_v"] == pytest.approx(1.9, abs=1e-5)
    assert f"# worst_vds_v from x1.{worse} at step 2" in lines
    assert values["ds_range_margin_v"] == pytest.approx(rating.model_limits()["ds_range"] - 1.9, abs=1e-5)


@pytest.mark.parametrize("worse", ["ds", "gs"])
def test_worst_pair_in_either_order(tmp_path, capsys, worse):
    # drain and gate of XMA rise in phase, so VGD stays small
    drain, gate = (0.9, 0.7) if worse == "ds" else (0.7, 0.9)
    spikes = [("x1.a", 1, drain, "window"), ("x1.ga", 1, gate, "window")]
    status, lines, _ = run_post(run_folder(tmp_path, spikes=spikes), capsys)
    assert status == 0
    assert figures(lines)["stress_ratio"] == pytest.approx(1.9 / limits()[worse], rel=1e-5)
    assert f"# stress_ratio from x1.xma v{worse} 1.9000 V at step 1 against 1.65 V" in lines


@pytest.mark.parametrize("worse", ["xma", "xmb"])
def test_gate_bulk_and_model_limits_in_either_order(tmp_path, capsys, worse):
    # the gates rise to 3.6 and 3.5 V, past the 3.3 V drain crests over the grounded bulk
    high, low = ("x1.ga", "x1.gb") if worse == "xma" else ("x1.gb", "x1.ga")
    spikes = [(high, 1, 2.6, "window"), (low, 2, 2.5, "window")]
    status, lines, _ = run_post(run_folder(tmp_path, spikes=spikes), capsys)
    assert status == 0
    values = figures(lines)
    soa = rating.model_limits()
    assert values["gb_max_v"] == pytest.approx(3.6, abs=1e-5)
    assert f"# gb_max_v from x1.{worse} at step 1" in lines
    assert values["soa_ratio"] == pytest.approx(3.6 / soa["gs"], rel=1e-5)
    assert f"# soa_ratio from x1.{worse} vgs 3.6000 V at step 1 against {soa['gs']:g} V" in lines


@pytest.mark.parametrize("dp_volts, dn_volts", [(0.3, 0.7), (0.1, 0.9)])
def test_drain_peak_in_either_order(tmp_path, capsys, dp_volts, dn_volts):
    # dn swings in antiphase, so its spike first cancels the 0.3 V swing
    spikes = [("dp", 1, dp_volts, "window"), ("dn", 2, dn_volts, "window")]
    crests = (DRAIN_V + DRAIN_SWING + dp_volts, DRAIN_V - DRAIN_SWING + dn_volts)
    print("drain crests {:.2f} V on dp and {:.2f} V on dn".format(*crests))
    status, lines, _ = run_post(run_folder(tmp_path, spikes=spikes), capsys)
    assert status == 0
    assert figures(lines)["drain_peak_v"] == pytest.approx(3.6, abs=1e-5)


def test_model_limits_and_range_on_the_bias(tmp_path, capsys):
    status, lines, _ = run_post(run_folder(tmp_path), capsys)
    assert status == 0
    values = figures(lines)
    soa = rating.model_limits()
    # the drain crest of 3.3 V over the grounded bulk sets the model ratio, VDS of M3 the range
    assert values["soa_ratio"] == pytest.approx((DRAIN_V + DRAIN_SWING) / soa["db"], rel=1e-5)
    assert values["gb_max_v"] == pytest.approx(2.7, abs=1e-5)
    assert values["worst_vds_v"] == pytest.approx(BASE_VDS, abs=1e-5)
    assert values["ds_range_margin_v"] == pytest.approx(soa["ds_range"] - BASE_VDS, abs=1e-5)
    assert values["drain_peak_v"] == pytest.approx(DRAIN_V + DRAIN_SWING, abs=1e-5)
    names = ["gain_ss_db", "op1db_dbm", "ip1db_dbm", "pae_pct", "steps_to_compression", "idd_max_ma", "stress_ratio",
             "gb_max_v", "soa_ratio", "ds_range_margin_v", "worst_vds_v", "drain_peak_v",
             "vrms_outp_v", "vrms_outn_v", "vrms_g1_v", "vrms_g2_v", "vrms_g3_v"]
    assert sorted(values) == sorted(names)


# swing of the outputs and gates at the first step past the 1 dB point
def test_output_swing_of_a_known_sine(tmp_path, capsys):
    last = compression_step()
    # each plate carries half the output amplitude as a sine about OUTPUT_DC
    amplitude = float(tanh_amplifier(emf(PIN_DBM[last]))) / 2
    print(f"step {last}: plate amplitude {amplitude:.5f} V, hand RMS {amplitude / math.sqrt(2):.5f} V")
    status, lines, _ = run_post(run_folder(tmp_path), capsys)
    assert status == 0
    values = figures(lines)
    assert values["vrms_outp_v"] == pytest.approx(amplitude / math.sqrt(2), rel=1e-5)
    assert values["vrms_outn_v"] == pytest.approx(amplitude / math.sqrt(2), rel=1e-5)
    assert f"# vrms_*_v over the window of step {last}, the first step past P1dB" in lines


def test_gate_swing_of_a_known_sine(tmp_path, capsys):
    # 0.4 V on G1's 0.7 V bias and nothing on G2 and G3
    last = compression_step()
    status, lines, _ = run_post(run_folder(tmp_path, spikes=[("x1.g1", last, 0.4, "window")]), capsys)
    assert status == 0
    values = figures(lines)
    print(f"hand: G1 {0.4 / math.sqrt(2):.6f} V RMS")
    assert values["vrms_g1_v"] == pytest.approx(0.4 / math.sqrt(2), rel=1e-5)
    assert values["vrms_g2_v"] == pytest.approx(0.0, abs=1e-9)
    assert values["vrms_g3_v"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("at_last, before", [(0.5, 0.3), (0.3, 0.5)])
def test_gate_swing_is_taken_at_the_first_step_past_p1db_in_either_order(tmp_path, capsys, at_last, before):
    last = compression_step()
    spikes = [("x1.g2", last, at_last, "window"), ("x1.g2", last - 1, before, "window"), ("x1.g2", last + 1, 0.9, "window")]
    print(f"G2 sine of {before} V at step {last - 1}, {at_last} V at step {last}, 0.9 V at step {last + 1}")
    status, lines, _ = run_post(run_folder(tmp_path, spikes=spikes), capsys)
    assert status == 0
    assert figures(lines)["vrms_g2_v"] == pytest.approx(at_last / math.sqrt(2), rel=1e-5)


def test_gate_swing_outside_the_window_is_left_out(tmp_path, capsys):
    last = compression_step()
    status, lines, _ = run_post(run_folder(tmp_path, spikes=[("x1.g3", last, 0.9, "outside")]), capsys)
    assert status == 0
    assert figures(lines)["vrms_g3_v"] == pytest.approx(0.0, abs=1e-9)


def test_gate_nets_of_both_sides_are_named_apart(tmp_path, capsys):
    # each side's stack on its own gate nets, as in the driver
    folder = run_folder(tmp_path)
    (folder / "cells.spice").write_text(CELLS.replace("xsn DN G1 G2 G3", "xsn DN G1N G2N G3N"))
    time, vectors = waves()
    last = compression_step()
    phase = 2 * np.pi * F0 * time
    vectors |= {f"v(x1.g{k}n)": NODES[f"x1.g{k}"] - (0.1 * k) * np.sin(phase) for k in (1, 2, 3)}
    write_raw(folder / "pout.raw", time, vectors)
    status, lines, _ = run_post(folder, capsys)
    assert status == 0
    values = figures(lines)
    print(f"step {last}: " + ", ".join(f"{name} {value:.5f}" for name, value in values.items() if name.startswith("vrms_g")))
    for k in (1, 2, 3):
        assert values[f"vrms_g{k}_v"] == pytest.approx(0.0, abs=1e-9)
        assert values[f"vrms_g{k}n_v"] == pytest.approx(0.1 * k / math.sqrt(2), rel=1e-5)


def test_netlist_without_an_output_port_fails(tmp_path, capsys):
    folder = run_folder(tmp_path)
    (folder / "cells.spice").write_text(CELLS.replace("DP DN OUTP OUTN VS VSS", "DP DN OUTP VS VSS"))
    (folder / "run.sp").write_text(RUN.replace("x1 DP DN OUTP OUTN VS 0", "x1 DP DN OUTP VS 0"))
    refused(folder, capsys, "driver has no OUTN port")


# one device on a real ngspice transient, against the hand values
@pytest.fixture(scope="module")
def one(ngspice_deck):
    """one.raw of tests/cases/pout/one/run.sp, written by ngspice with the kit's models for this module."""
    return ngspice_deck(CASES / "one", "run.sp", ["one.raw"], files=["cells.spice"], models=True)


def test_one_device_transient_matches_hand_values(one):
    found = stress.circuit(one)
    _, nodes, _ = stress.read_waves(one / "one.raw", stress.node_vectors(found))
    peaks, _ = stress.peaks(found.devices, nodes)
    print(f"one device: {peaks}")

    # D 1.0 + 0.6 sin, G 0.5 - 0.3 sin, S 0.3 V inside the cell, B -0.2 + 0.2 cos
    hand = {"gs": 0.5, "gd": -1.4, "ds": 1.3, "db": 1.2 + math.sqrt(0.4), "sb": 0.7, "gb": 0.7 + math.sqrt(0.13)}
    for pair, value in hand.items():
        assert peaks["x1.xm1"][pair] == pytest.approx(value, rel=0.01), pair

    soa = rating.model_limits()
    lines = post.stress_lines(found.devices, nodes, np.zeros(len(nodes["d"]), int), ["d"], limits(), soa)
    print("\n".join(lines))
    values = figures(lines)
    assert values["stress_ratio"] == pytest.approx(1.4 / limits()["gd"], rel=0.01)
    assert lines[1].startswith("# stress_ratio from x1.xm1 vgd -1.4")
    assert values["soa_ratio"] == pytest.approx(hand["db"] / soa["db"], rel=0.01)
    assert values["ds_range_margin_v"] == pytest.approx(soa["ds_range"] - 1.3, abs=0.01)
    assert values["drain_peak_v"] == pytest.approx(1.6, rel=0.01)


def test_one_device_deck_writes_the_linearized_transient(one):
    vectors = stress.node_vectors(stress.circuit(one), "s")
    time, nodes, _ = stress.read_waves(one / "one.raw", vectors)
    print(f"one.raw: {len(time)} points, nets {sorted(nodes)}")
    assert sorted(nodes) == ["b", "d", "g", "s", "x1.mid"]
    assert len(time) == 97
    assert time == pytest.approx(np.arange(97) * 31.25e-12, abs=1e-15)


def test_run_reads_signoff_dir(tmp_path, capsys, monkeypatch):
    folder = run_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    capsys.readouterr()
    status = post.main(["pout_post.py"])
    out = capsys.readouterr().out
    print(f"pout_post with SIGNOFF_DIR={folder}: exit {status}, {len(out.splitlines())} lines")
    assert status == 0
    assert "stress_ratio" in figures(out.splitlines())


def test_no_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status = post.main(["pout_post.py"])
    err = capsys.readouterr().err
    print(f"pout_post without a folder: exit {status}: {err.strip()}")
    assert status == 1 and "SIGNOFF_DIR" in err


# missing or garbled inputs
def test_missing_raw_file_fails(tmp_path, capsys):
    folder = run_folder(tmp_path)
    (folder / "pout.raw").unlink()
    refused(folder, capsys, "pout.raw missing")


@pytest.mark.parametrize("how, message", [
    ("values cut short", "not readable"),
    ("header only", "not readable"),
    ("text", "not readable"),
    ("empty", "not readable"),
    ("two plots", "holds 2 plots"),
])
def test_garbled_raw_file_fails(tmp_path, capsys, how, message):
    folder = run_folder(tmp_path)
    path = folder / "pout.raw"
    data = path.read_bytes()
    damaged = {
        "values cut short": data[:-100],
        "header only": data[: data.index(b"Binary:")],
        "text": b"gain_ss_db = 12\n",
        "empty": b"",
        "two plots": data + data,
    }[how]
    print(f"pout.raw with its {how}")
    path.write_bytes(damaged)
    refused(folder, capsys, message)


@pytest.mark.parametrize("vector", ["v(src)", "v(out)", "v(vdd)", "i(vdd)", "v(dp)", "v(x1.a)", "v(x1.xsn.n2_0)", "v(outp)", "v(outn)"])
def test_missing_vector_fails(tmp_path, capsys, vector):
    folder = run_folder(tmp_path)
    time, vectors = waves()
    del vectors[vector]
    write_raw(folder / "pout.raw", time, vectors)
    print(f"pout.raw without {vector}")
    refused(folder, capsys, f"vector {vector} missing")


def test_missing_net_in_the_netlist_fails(tmp_path, capsys):
    folder = run_folder(tmp_path)
    (folder / "cells.spice").write_text(CELLS.replace("XMA A GA", "XMA AX GA"))
    refused(folder, capsys, "vector v(x1.ax) missing")


def test_transient_not_linearized_fails(tmp_path, capsys):
    folder = run_folder(tmp_path)
    write_raw(folder / "pout.raw", *waves(), plot="Transient Analysis")
    refused(folder, capsys, "not a linearized transient")


def test_fewer_time_points_fails(tmp_path, capsys):
    needed = len(PIN_DBM) * PERIODS * POINTS
    folder = run_folder(tmp_path, points=needed - 1)
    refused(folder, capsys, f"{needed - 1} time points, fewer than {needed}")


def test_exactly_enough_time_points_pass(tmp_path, capsys):
    folder = run_folder(tmp_path, points=len(PIN_DBM) * PERIODS * POINTS)
    status, _, _ = run_post(folder, capsys)
    assert status == 0


def test_time_step_other_than_32_points_fails(tmp_path, capsys):
    folder = run_folder(tmp_path)
    time, vectors = waves()
    write_raw(folder / "pout.raw", time * 1.01, vectors)
    refused(folder, capsys, "time is not on a uniform step")


@pytest.mark.parametrize("shift, passes", [(0.9e-3, True), (1.1e-3, False), (-1.1e-3, False)])
def test_time_point_off_the_grid(tmp_path, capsys, shift, passes):
    folder = run_folder(tmp_path)
    time, vectors = waves()
    spacing = 1 / (F0 * POINTS)
    time[1000] += shift * spacing
    write_raw(folder / "pout.raw", time, vectors)
    print(f"pout.raw time point 1000 moved by {shift:g} of the sample spacing")
    if passes:
        status, _, _ = run_post(folder, capsys)
        assert status == 0
    else:
        refused(folder, capsys, f"({abs(shift) * spacing:.3g} s off)")


@pytest.mark.parametrize("vector, value", [("v(out)", math.nan), ("i(vdd)", math.inf), ("v(x1.g3)", -math.inf)])
def test_non_finite_value_fails(tmp_path, capsys, vector, value):
    folder = run_folder(tmp_path)
    time, vectors = waves()
    vectors[vector] = np.array(vectors[vector], dtype=float)
    vectors[vector][100] = value
    write_raw(folder / "pout.raw", time, vectors)
    refused(folder, capsys, f"{vector} point 100 is {value}, not a finite number")


@pytest.mark.parametrize("name", ["steps", "step_periods", "window_periods", "f0_hz", "vdd_v"])
def test_missing_echo_fails(tmp_path, capsys, name):
    folder = run_folder(tmp_path, log=run_log(len(PIN_DBM), **{name: None}))
    refused(folder, capsys, f"run.log: no {name} line")


@pytest.mark.parametrize("change, message", [
    ({"steps": "abc"}, "steps = abc is not a number"),
    ({"steps": 17.5}, "steps = 17.5 is not a positive whole number"),
    ({"window_periods": 0}, "window_periods = 0 is not a positive whole number"),
    ({"window_periods": PERIODS + 1}, "window of 5 periods in a step of 4"),
    ({"f0_hz": -2.4e9}, "f0_hz = -2.4e+09 is not a frequency"),
    ({"steps": len(PIN_DBM) + 1}, "fewer than"),
    ({"step_periods": PERIODS - 1}, "no supply power at step 1"),
])
def test_garbled_echo_fails(tmp_path, capsys, change, message):
    folder = run_folder(tmp_path, log=run_log(len(PIN_DBM), **change))
    refused(folder, capsys, message)


def test_window_of_the_whole_step_passes(tmp_path, capsys):
    # The window then takes in the first two periods as well, where the output doubles
    # (1.5 times the tone) and dp sits 0.5 V higher.
    folder = run_folder(tmp_path, log=run_log(len(PIN_DBM), window_periods=PERIODS))
    status, lines, _ = run_post(folder, capsys)
    assert status == 0
    values = figures(lines)
    gain_ss = hand_point()[0] + 20 * math.log10(1.5)
    print(f"hand: gain {gain_ss:.4f} dB over the whole step")
    assert values["gain_ss_db"] == pytest.approx(gain_ss, abs=1e-4)
    assert values["steps_to_compression"] == compression_step()
    assert values["drain_peak_v"] == pytest.approx(DRAIN_V + DRAIN_SWING + 0.5, abs=1e-5)


def test_missing_run_log_fails(tmp_path, capsys):
    folder = run_folder(tmp_path)
    (folder / "run.log").unlink()
    refused(folder, capsys, "run.log: No such file")


def test_no_output_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, amplifier=lambda amplitude: 0 * amplitude)
    refused(folder, capsys, "no output power at step 0")


@pytest.mark.parametrize("step", [1, 6])
def test_input_that_falls_fails(tmp_path, capsys, step):
    pin_dbm = list(PIN_DBM)
    pin_dbm[step] = pin_dbm[step - 1] - 1
    print(f"step {step} at {pin_dbm[step]} dBm, 1 dB below step {step - 1}")
    refused(run_folder(tmp_path, pin_dbm), capsys, f"input power does not rise at step {step}")


def test_unreadable_ratings_fail(tmp_path, capsys, monkeypatch):
    def refuse():
        raise rating.RatingError("process specification missing from the kit")

    monkeypatch.setattr(rating, "load", refuse)
    refused(run_folder(tmp_path), capsys, "ratings: process specification missing")


def test_unreadable_model_limits_fail(tmp_path, capsys, monkeypatch):
    def refuse():
        raise rating.RatingError("model library missing from the kit")

    monkeypatch.setattr(rating, "model_limits", refuse)
    refused(run_folder(tmp_path), capsys, "model limits: model library missing")


def supply_wave(per_step_ma, periods=PERIODS):
    """-i(vdd) in A, constant over each step."""
    values = np.repeat(np.asarray(per_step_ma, dtype=float) / 1e3, periods * POINTS)
    return {post.SUPPLY_CURRENT: -values}


def test_supply_current_of_the_closed_form_run(tmp_path, capsys):
    status, lines, _ = run_post(run_folder(tmp_path), capsys)
    assert status == 0
    print(f"hand: {SUPPLY_A * 1e3:g} mA at every step")
    assert figures(lines)["idd_max_ma"] == pytest.approx(SUPPLY_A * 1e3, rel=1e-9)


@pytest.mark.parametrize("per_step, largest, step", [([10.0, 20.0, 15.0], 20.0, 1), ([20.0, 10.0, 15.0], 20.0, 0)])
def test_supply_current_takes_the_largest_step_in_either_order(per_step, largest, step):
    assert post.supply_ma(supply_wave(per_step), 2, PERIODS, WINDOW) == (pytest.approx(largest), step)


def test_supply_current_past_the_last_step_is_left_out():
    current, step = post.supply_ma(supply_wave([10.0, 12.0, 40.0]), 1, PERIODS, WINDOW)
    assert (current, step) == (pytest.approx(12.0), 1)


def test_supply_current_reads_the_window_only():
    # a step whose first half draws 100 mA and whose window draws 10 mA reads 10 mA
    wave = np.concatenate([np.full((PERIODS - WINDOW) * POINTS, 0.1), np.full(WINDOW * POINTS, 0.01)])
    current, _ = post.supply_ma({post.SUPPLY_CURRENT: -wave}, 0, PERIODS, WINDOW)
    assert current == pytest.approx(10.0)


def test_no_supply_current_fails():
    with pytest.raises(stress.BenchError, match="no supply current"):
        post.supply_ma(supply_wave([0.0, 0.0]), 1, PERIODS, WINDOW)
