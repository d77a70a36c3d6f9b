"""cint bench, post script and hand calculation"""

import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

from crumb import cint, cli, spice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "cint.sp"


def load_post():
    spec = importlib.util.spec_from_file_location("cint_post", ROOT / "benches" / "cint_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load_post()


def log(merged1, contacted1, merged2, contacted2, extra=""):
    return (
        f"merged_n1_ff = {merged1}\nmerged_n2_ff = {merged2}\n"
        f"contacted_n1_ff = {contacted1}\ncontacted_n2_ff = {contacted2}\n{extra}"
    )


# post script
@pytest.mark.parametrize("worse", [1, 2])
def test_post_picks_the_worse_position_in_either_order(worse):
    text = log(6, 10, 4, 10) if worse == 1 else log(4, 10, 6, 10)
    lines = post.report(text)
    print(lines)
    assert f"worst_position = {worse}" in lines
    assert "ratio = 0.6" in lines
    assert "merged_ff = 6" in lines and "contacted_ff = 10" in lines


def test_post_ratio_is_merged_over_contacted():
    lines = post.report(log(2, 8, 1, 8))
    assert "ratio = 0.25" in lines


def test_post_reports_channel_on_ratio():
    text = log(5, 10, 4, 10, "merged_n1_on_ff = 6\ncontacted_n1_on_ff = 10\nmerged_n2_on_ff = 7\ncontacted_n2_on_ff = 10\n")
    assert "ratio_on = 0.7" in post.report(text)


@pytest.mark.parametrize(
    "text, reason",
    [
        ("", "no internal position"),
        ("merged_n1_ff = 5\nmerged_n2_ff = 4\ncontacted_n1_ff = 10\n", "no contacted"),
        (log(5, 10, 4, 10, "merged_n3_ff = oops\n"), "not a number"),
        (log(5, 10, 4, 10, "merged_n1 ff = 3\n"), "not understood"),
        (log(5, 0, 4, 10), "not positive"),
        (log(-5, 10, 4, 10), "not positive"),
        (log(5, 10, 4, 10, "merged_n1_ff = 5\n"), "twice"),
    ],
)
def test_post_fails_on_bad_output(text, reason):
    with pytest.raises(post.BenchError, match=reason):
        post.report(text)


def test_post_fails_on_missing_log(tmp_path, capsys):
    assert post.main(["cint_post", str(tmp_path / "absent.log")]) == 1
    assert "cint_post" in capsys.readouterr().err


def test_post_fails_without_signoff_dir(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["cint_post"]) == 1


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


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(cint.CintError):
        cint.hand_figures(tmp_path / "absent.spice", tmp_path / "absent.spice")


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
    path = tmp_path / "garbled.spice"
    path.write_text(f".subckt garbled D G1 S B\n{body}.ends\n")
    with pytest.raises(cint.CintError, match=reason):
        cint.hand_figures(path, path)


def test_netlist_without_ends_fails(tmp_path):
    path = tmp_path / "cut.spice"
    path.write_text(".subckt cut D G1 S B\nX0 n1_0 G1 S B sg13_lv_nmos w=4u as=1p ad=1p ps=1u pd=1u\n")
    with pytest.raises(cint.CintError, match="no .ends"):
        cint.hand_figures(path, path)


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
    for style in ("merged", "contacted"):
        out = work / "build" / "gds" / f"stack3_{style}.gds"
        assert cli.main(["prim", "stack", "--n", "3", "--w", "4", "--fingers", "8", f"--{style}", "-o", str(out)]) == 0
    print("extracting stack3_merged and stack3_contacted")
    result = subprocess.run(
        ["signoff", "extract", "signoff/hand.toml", "stack3_merged", "stack3_contacted"],
        cwd=work, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return work / "build" / "extracted" / "stack3_merged.spice", work / "build" / "extracted" / "stack3_contacted.spice"


@pytest.fixture(scope="module")
def bench(extracted, tmp_path_factory):
    require("ngspice")
    folder = tmp_path_factory.mktemp("cint_run")
    output = spice.run_deck(DECK, extracted, folder, process="tt", vdd=3.3, temp=27)
    figures = spice.figures(output)
    figures.update(spice.figures("\n".join(post.report(output))))
    print({k: v for k, v in figures.items() if k.endswith("_ff") or k.startswith("ratio")})
    return figures


def hand_names(merged_path, contacted_path, position=1):
    figures = cint.hand_figures(merged_path, contacted_path, vdd=3.3, process="tt")
    merged, contacted = figures[position]
    return {
        f"merged_n{position}_ff": merged,
        f"contacted_n{position}_ff": contacted,
        "ratio": merged / contacted,
    }


def test_hand_calculation_matches_bench(extracted, bench):
    hand = hand_names(*extracted)
    print(f"hand {hand}")
    assert cint.compare(hand, bench) == []


def test_swapped_pair_is_caught(extracted, bench):
    merged, contacted = extracted
    misses = cint.compare(hand_names(contacted, merged), bench)
    print(misses)
    assert misses
