"""ladder bench post script"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

SCHEMATIC = """* test ladder
.subckt {cell} T0 T1 T2 T3 B
{units}.ends
"""


def load_post():
    spec = importlib.util.spec_from_file_location("ladder_post", ROOT / "benches" / "ladder_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load_post()


def schematic(folder, cell="lad", segments=(4, 7, 8), size="w=0.5u l=0.98u"):
    """A ladder netlist in the generator's form."""
    lines = []
    for segment, count in enumerate(segments):
        nodes = [f"T{segment}"] + [f"n{segment}_{index}" for index in range(1, count)] + [f"T{segment + 1}"]
        for index in range(count):
            lines.append(f"XR{segment}_{index} {nodes[index]} {nodes[index + 1]} B rppd {size} m=1 b=0\n")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.spice").write_text(SCHEMATIC.format(cell=cell, units="".join(lines)))
    return folder


def log(ratio_1=4 / 19, ratio_2=11 / 19, cell="lad", span=12.1, extra=""):
    return (
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
        f"{cell}_ratio_1 = {ratio_1:.9g}\n{cell}_ratio_2 = {ratio_2:.9g}\n{cell}_r_kohm = {span}\n" + extra
    )


def figures(lines):
    return dict((name, float(value)) for name, value in (line.split(" = ") for line in lines))


def test_design_ratios_are_unit_counts(tmp_path):
    design = post.design_ratios(schematic(tmp_path) / "lad.spice")
    print(design)
    assert design == pytest.approx({1: 4 / 19, 2: 11 / 19})


def test_exact_ratios_have_no_error(tmp_path):
    found = figures(post.report(log(), schematic(tmp_path)))
    print(found)
    assert found["lad_ratio_error_pct"] == pytest.approx(0, abs=1e-6)
    assert found["lad_design_1"] == pytest.approx(4 / 19, rel=1e-5)


@pytest.mark.parametrize(
    "ratio_1, ratio_2, tap, error",
    [
        (4 / 19 * 1.02, 11 / 19 * 1.01, 1, 2.0),
        (4 / 19 * 1.01, 11 / 19 * 1.02, 2, 2.0),
        (4 / 19 * 0.97, 11 / 19 * 1.02, 1, 3.0),
        (4 / 19 * 1.02, 11 / 19 * 0.97, 2, 3.0),
    ],
)
def test_worst_tap_in_either_order_and_sign(tmp_path, ratio_1, ratio_2, tap, error):
    found = figures(post.report(log(ratio_1, ratio_2), schematic(tmp_path)))
    print(f"ratios {ratio_1:.5f}, {ratio_2:.5f}: {found}")
    assert found["lad_worst_tap"] == tap
    assert found["lad_ratio_error_pct"] == pytest.approx(error, rel=1e-6)


def test_signed_error_of_each_tap(tmp_path):
    found = figures(post.report(log(4 / 19 * 0.99, 11 / 19 * 1.005), schematic(tmp_path)))
    assert found["lad_error_1_pct"] == pytest.approx(-1.0, rel=1e-6)
    assert found["lad_error_2_pct"] == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize(
    "text, reason",
    [
        ("", "no tap ratio"),
        (log().replace("lad_r_kohm = 12.1\n", ""), "lad_r_kohm missing"),
        (log(extra="lad_ratio_1 = 0.2\n"), "printed twice"),
        (log(extra="lad_r_kohm = 12\n"), "printed twice"),
        (log().replace("lad_ratio_2 = ", "lad_ratio_2 = x"), "not a number"),
        (log().replace("lad_r_kohm = 12.1", "lad_r_kohm = nan"), "not a finite number"),
        (log().replace("lad_r_kohm = 12.1", "lad_r_kohm = 0"), "not positive"),
        ("\n".join(line for line in log().splitlines() if not line.startswith("lad_ratio_2")), "taps \\[1\\] printed"),
        (log(extra="lad_ratio_3 = 0.9\n"), "taps \\[1, 2, 3\\] printed"),
    ],
)
def test_bad_output_fails(tmp_path, text, reason):
    print(f"expecting '{reason}'")
    with pytest.raises(post.BenchError, match=reason):
        post.report(text, schematic(tmp_path))


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(post.BenchError, match="lad.spice"):
        post.report(log(), tmp_path)


@pytest.mark.parametrize(
    "old, new, reason",
    [
        ("XR1_3 n1_3 n1_4", "XR1_3 n1_3 n1_9", "not a single string"),
        ("XR1_3 n1_3 n1_4 B rppd w=0.5u l=0.98u", "XR1_3 n1_3 n1_4 B rppd w=0.5u l=1.98u", "differ in w or l"),
        ("XR1_3 n1_3 n1_4 B rppd", "XR1_3 n1_3 n1_4 VSS rppd", "bodies are on 2 nets"),
        ("XR1_3 n1_3 n1_4 B rppd", "XR1_3 n1_3 n1_4 B rhigh", "not an rppd unit"),
        ("T0 T1 T2 T3 B", "T0 T2 T1 T3 B", "not in order"),
    ],
)
def test_garbled_schematic_fails(tmp_path, old, new, reason):
    path = schematic(tmp_path) / "lad.spice"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    print(f"{old} -> {new}")
    with pytest.raises(post.BenchError, match=reason):
        post.design_ratios(path)


def test_two_taps_have_nothing_to_judge(tmp_path):
    path = tmp_path / "short.spice"
    path.write_text(".subckt short T0 T1 B\nXR0_0 T0 T1 B rppd w=0.5u l=1u m=1 b=0\n.ends\n")
    with pytest.raises(post.BenchError, match="no inner tap"):
        post.design_ratios(path)


# as signoff runs it
def test_main_reads_the_run_log(tmp_path, monkeypatch, capsys):
    run = tmp_path / "run"
    run.mkdir()
    (run / "run.log").write_text(log())
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    assert post.main(["ladder_post", str(schematic(tmp_path / "gds"))]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "lad_ratio_error_pct = " in out


def test_main_fails_without_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["ladder_post"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_main_fails_on_missing_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["ladder_post", str(schematic(tmp_path / "gds"))]) == 1
    assert "run.log" in capsys.readouterr().err
