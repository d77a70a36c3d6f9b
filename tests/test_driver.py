"""Driver schematic at the five corners"""

import shutil
from pathlib import Path

import pytest

from crumb import simrun

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/driver.toml"

# R3: every device's drain-source voltage within this of its share of the drain voltage
SPLIT_MV = 50
# R2: quiescent current at ff_hot over tt
IQ_RATIO = 1.4


def iq_within(ratio):
    # 23.8 / 17 reads 1.4000000000000001 in floating point
    return ratio <= IQ_RATIO + 1e-12


def write_runs(folder, by_corner, deck="iq_ma = 17\n", skip=()):
    """Lay out run folders as signoff sim leaves them, with the given post figures."""
    for corner in simrun.CORNERS:
        if corner in skip:
            continue
        (folder / corner).mkdir(parents=True)
        (folder / corner / "run.log").write_text(f"Circuit: op bench\n{deck}")
        post = by_corner.get(corner, {})
        (folder / corner / "post.log").write_text("".join(f"{key} = {value}\n" for key, value in post.items()))
    return folder


# reading signoff sim folders
def test_read_collects_deck_and_post_figures(tmp_path):
    found = simrun.read(write_runs(tmp_path, {"tt": {"split_err_mv": 12}}))
    print(found["tt"])
    assert found["tt"] == {"iq_ma": 17.0, "split_err_mv": 12.0}
    assert set(found) == set(simrun.CORNERS)


@pytest.mark.parametrize(
    "by_corner, deck, skip, reason",
    [
        ({}, "iq_ma = 17\n", ("ss_hot",), "ss_hot/run.log: missing"),
        ({}, "iq_ma = 17\niq_ma = 18\n", (), "printed twice"),
        ({}, "iq_ma = oops\n", (), "not a number"),
        ({}, "iq_ma = nan\n", (), "not a finite"),
        ({"tt": {"iq_ma": 3}}, "iq_ma = 17\n", (), "by the deck and the post script"),
    ],
)
def test_read_fails_on_bad_runs(tmp_path, by_corner, deck, skip, reason):
    print(f"expecting {reason!r}")
    with pytest.raises(simrun.SimError, match=reason):
        simrun.read(write_runs(tmp_path, by_corner, deck, skip))


def test_missing_figure_fails(tmp_path):
    with pytest.raises(simrun.SimError, match="split_err_mv missing at tt"):
        simrun.figure(simrun.read(write_runs(tmp_path, {})), "tt", "split_err_mv")


@pytest.mark.parametrize("first, second", [(20.0, 30.0), (30.0, 20.0)])
def test_worst_picks_either_order(tmp_path, first, second):
    errors = {"tt": first, "ff_hot": second, "ss_cold": 1, "ss_hot": 1, "ff_cold": 1}
    found = simrun.read(write_runs(tmp_path, {c: {"split_err_mv": v} for c, v in errors.items()}))
    corner, value = simrun.worst(found, "split_err_mv")
    print(corner, value)
    assert value == 30.0 and corner == ("ff_hot" if second > first else "tt")
    assert simrun.worst(found, "split_err_mv", largest=False)[1] == 1.0


@pytest.mark.parametrize("ff_hot, passes", [(23.8, True), (23.81, False)])
def test_iq_ratio_limit(tmp_path, ff_hot, passes):
    found = simrun.read(write_runs(tmp_path, {}, deck=""))
    found["tt"]["iq_ma"] = 17.0
    found["ff_hot"]["iq_ma"] = ff_hot
    ratio = simrun.ratio(found, "iq_ma", "ff_hot", "tt")
    print(f"ratio {ratio:.4f}")
    assert ratio == pytest.approx(ff_hot / 17.0, rel=1e-12)
    assert iq_within(ratio) == passes


@pytest.mark.parametrize(
    "tt, ff_hot, reason",
    [(None, 20.0, "iq_ma missing at tt"), (17.0, None, "iq_ma missing at ff_hot"), (0.0, 20.0, "iq_ma at tt is 0"),
     (-17.0, 20.0, "iq_ma at tt is -17")],
)
def test_iq_ratio_fails_without_both_currents(tmp_path, tt, ff_hot, reason):
    found = simrun.read(write_runs(tmp_path, {}, deck=""))
    for corner, value in (("tt", tt), ("ff_hot", ff_hot)):
        if value is not None:
            found[corner]["iq_ma"] = value
    print(f"tt {tt}, ff_hot {ff_hot}: expecting {reason!r}")
    with pytest.raises(simrun.SimError, match=reason):
        simrun.ratio(found, "iq_ma", "ff_hot", "tt")


# the driver schematic
@pytest.fixture(scope="module")
def op_figures():
    for tool in ("signoff", "ngspice", "xschem"):
        assert shutil.which(tool), f"{tool} not found on PATH; the driver tests cannot run"
    for path in ("build/driver/driver.spice", "benches/op.sp"):
        assert (ROOT / path).is_file(), f"{path} missing; run make driver benches first"
    print("signoff sim op on the driver schematic at five corners")
    folder = simrun.run(CONFIG, "op", root=ROOT)
    print(f"runs in {folder}")
    return simrun.read(folder)


def test_quiescent_current_follows_the_replica(op_figures):
    for corner in simrun.CORNERS:
        print(f"{corner}: {simrun.figure(op_figures, corner, 'iq_ma'):.2f} mA")
    ratio = simrun.ratio(op_figures, "iq_ma", "ff_hot", "tt")
    print(f"Iq(ff_hot)/Iq(tt) = {ratio:.3f}, limit {IQ_RATIO}")
    assert iq_within(ratio)


def test_split_within_50mv_at_every_corner(op_figures):
    for corner in simrun.CORNERS:
        error = simrun.figure(op_figures, corner, "split_err_mv")
        print(f"{corner}: worst VDS off its share by {error:.1f} mV")
    corner, error = simrun.worst(op_figures, "split_err_mv")
    assert error <= SPLIT_MV, f"{corner}: {error:.1f} mV"


def test_no_device_past_its_rating_at_rest(op_figures):
    corner, ratio = simrun.worst(op_figures, "dc_ratio")
    print(f"worst DC ratio {ratio:.3f} at {corner}")
    assert ratio < 1.0


def block_mos_count(text):
    """MOS devices of the driver netlist: its own, plus each stack instance's."""
    cells = {}
    current = None
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0].lower() == ".subckt":
            current = cells.setdefault(tokens[1], {"mos": 0, "stacks": 0})
        elif tokens[0].lower() == ".ends":
            current = None
        elif current is not None and "sg13_lv_nmos" in tokens:
            current["mos"] += 1
        elif current is not None and tokens[-1] == "driver_stack":
            current["stacks"] += 1
    return cells["driver"]["mos"] + cells["driver"]["stacks"] * cells["driver_stack"]["mos"]


def test_probed_devices_are_the_block_devices(op_figures):
    expected = block_mos_count((ROOT / "build/driver/driver.spice").read_text())
    print(f"driver netlist holds {expected} MOS devices, capacitors included")
    for corner in simrun.CORNERS:
        assert simrun.figure(op_figures, corner, "devices") == expected


def fake_signoff(tmp_path, monkeypatch, status, output):
    """Put a stand-in signoff on PATH that prints the given output and exits with status."""
    script = tmp_path / "bin" / "signoff"
    script.parent.mkdir()
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{output}\nEND\nexit {status}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{script.parent}:{__import__('os').environ['PATH']}")


@pytest.mark.parametrize(
    "status, output, missed_ok, passes",
    [
        (0, "row iq, met\nNot a sign-off. Schematic of driver; runs in build/x/spec", False, True),
        (1, "row stress, missed on the schematic: 1.5\nNot a sign-off. Schematic of driver; runs in build/x/spec", False, False),
        (1, "row stress, missed on the schematic: 1.5\nNot a sign-off. Schematic of driver; runs in build/x/spec", True, True),
        (1, "row stress, not measured: 1 of 1 runs gave no value\nruns in build/x/spec", True, False),
        (1, "Traceback (most recent call last)", True, False),
        (0, "row iq, met", False, False),
    ],
)
def test_run_accepts_a_missed_row_only_when_asked(tmp_path, monkeypatch, status, output, missed_ok, passes):
    fake_signoff(tmp_path, monkeypatch, status, output)
    print(f"exit {status}, missed_ok {missed_ok}: {output.splitlines()[0]}")
    if passes:
        assert simrun.run("x.toml", "pout", root=tmp_path, missed_ok=missed_ok) == tmp_path / "build/x/spec" / "pout"
    else:
        with pytest.raises(simrun.SimError):
            simrun.run("x.toml", "pout", root=tmp_path, missed_ok=missed_ok)
