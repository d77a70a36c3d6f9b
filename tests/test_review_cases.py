"""Design-review cases on the driver benches"""

import re
import shutil
from pathlib import Path

import pytest

from crumb import benchcheck, cli, simrun, study

ROOT = Path(__file__).resolve().parents[1]
R1 = ROOT / "tests" / "cases" / "r1_near_threshold"


# R11: the output balun's centre tap is an AC ground
@pytest.mark.parametrize("bench", ["pout", "op", "ac", "twotone", "startup"])
def test_output_balun_has_centre_tap_return(bench):
    tap, ohms = benchcheck.centre_tap((ROOT / "benches" / f"{bench}.sp").read_text())
    print(f"{bench}: centre tap {tap} returns to ground through {ohms:g} ohm")
    assert ohms <= benchcheck.RETURN_OHMS


@pytest.mark.parametrize(
    "edit, reason",
    [
        (lambda text: re.sub(r"^RCTO .*\n", "", text, flags=re.M), "no return"),
        (lambda text: re.sub(r"^(RCTO \S+ \S+) 1m", r"\1 1meg", text, flags=re.M), "not an AC ground"),
        (lambda text: re.sub(r"^(RCTO \S+ \S+) 1m", r"\1 1.01", text, flags=re.M), "not an AC ground"),
        (lambda text: re.sub(r"^(RCTO \S+ \S+) 1m", r"\1 oops", text, flags=re.M), "not a number"),
        (lambda text: re.sub(r"^LO2 .*\n", "", text, flags=re.M), "LO2 not in the deck"),
        (lambda text: re.sub(r"^LO2 cto OUTN ", "LO2 OUTP cto ", text, flags=re.M), "LO1 and LO2 share 2 nodes"),
        (lambda text: re.sub(r"^LO2 cto OUTN ", "LO2 cto OUTP ", text, flags=re.M), "LO1 and LO2 share 2 nodes"),
        (lambda text: re.sub(r"^RCTO cto GND ", "RCTO cto open ", text, flags=re.M), "centre tap cto has no return"),
    ],
)
def test_balun_without_centre_tap_return_fails(edit, reason):
    text = (ROOT / "benches" / "pout.sp").read_text()
    changed = edit(text)
    assert changed != text
    print(f"expecting {reason!r}")
    with pytest.raises(benchcheck.BenchCheckError, match=reason):
        benchcheck.centre_tap(changed)


def test_return_just_inside_the_limit_passes():
    text = re.sub(r"^(RCTO \S+ \S+) 1m", r"\1 1.0", (ROOT / "benches" / "pout.sp").read_text(), flags=re.M)
    assert benchcheck.centre_tap(text)[1] == 1.0


@pytest.mark.parametrize("first, second", [("1m", "10"), ("10", "1m")])
def test_least_of_parallel_returns_decides(first, second):
    returns = f"RCTO cto GND {first} m=1\nRCTP cto GND {second} m=1\n"
    text, count = re.subn(r"^RCTO .*\n", returns, (ROOT / "benches" / "pout.sp").read_text(), flags=re.M)
    assert count == 1
    tap, ohms = benchcheck.centre_tap(text)
    print(f"RCTO {first} and RCTP {second} from {tap} to GND: {ohms:g} ohm")
    assert tap == "cto"
    assert ohms == pytest.approx(1e-3)


@pytest.mark.parametrize("pattern, replacement", [(r"^RCTO cto GND ", "RCTO CTO gnd "), (r"^LO2 cto OUTN ", "LO2 CTO outn ")])
def test_node_names_are_not_case_sensitive(pattern, replacement):
    text, count = re.subn(pattern, replacement, (ROOT / "benches" / "pout.sp").read_text(), flags=re.M)
    assert count == 1
    tap, ohms = benchcheck.centre_tap(text)
    print(f"{replacement.strip()}: centre tap {tap}, {ohms:g} ohm")
    assert tap == "cto" and ohms == pytest.approx(1e-3)


# the input match of every driver bench: series inductors of at most 10 nH with their Q = 10 loss
BENCHES = ["pout", "op", "ac", "twotone", "startup"]


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_has_lossy_input_inductors(bench):
    found = benchcheck.input_match((ROOT / "benches" / f"{bench}.sp").read_text())
    for inductor, henries, resistor, ohms in found:
        print(f"{bench}: {inductor} {henries * 1e9:g} nH with {resistor} {ohms:g} ohm")
    assert [inductor for inductor, *_ in found] == ["LSP", "LSN"]


def test_benches_share_one_input_match():
    matches = {bench: benchcheck.input_match((ROOT / "benches" / f"{bench}.sp").read_text()) for bench in BENCHES}
    ratios = {bench: re.findall(r"^\.param nin=(\S+)$", (ROOT / "benches" / f"{bench}.sp").read_text(), flags=re.M)
              for bench in BENCHES}
    print(matches, ratios)
    assert len({tuple(found) for found in matches.values()}) == 1
    assert len({tuple(found) for found in ratios.values()}) == 1 and len(ratios["pout"]) == 1


@pytest.mark.parametrize(
    "edit, reason",
    [
        (lambda text: re.sub(r"^RSP .*\n", "", text, flags=re.M), "node ipq"),
        (lambda text: re.sub(r"^(RSP \S+ \S+) \S+", r"\1 1m", text, flags=re.M), "needs"),
        (lambda text: re.sub(r"^LSN .*\n", "", text, flags=re.M), "node inb"),
        (lambda text: re.sub(r"^LI1 ipb ", "LI1 INP ", text, flags=re.M), "no series input inductor"),
    ],
)
def test_bench_without_its_input_inductors_fails(edit, reason):
    text = (ROOT / "benches" / "pout.sp").read_text()
    changed = edit(text)
    assert changed != text
    print(f"expecting {reason!r}")
    with pytest.raises(benchcheck.BenchCheckError, match=reason):
        benchcheck.input_match(changed)


# R1: a near-threshold bias on a plain 3.3 V stack overstresses at its compression drive
def test_near_threshold_stack_is_overstressed():
    assert shutil.which("signoff"), "signoff not found on PATH; the R1 case cannot run"
    deck = (ROOT / "benches" / "pout.sp").read_text()
    # Drive 12 dB harder, because this stack expands past the bench's top step before it compresses.
    louder, count = re.subn(r"^(Bsrc src GND V = )v\(env\)", r"\g<1>4*v(env)", deck, flags=re.M)
    assert count == 1, "the pout bench's source line was not found"
    build = ROOT / "build" / "r1"
    build.mkdir(parents=True, exist_ok=True)
    (build / "pout_r1.sp").write_text(louder)

    # a 380 um stack at 0.5 V on the plain 3.3 V rail, as in the review's failing case
    print("drawing a 76-finger stack and writing the R1 netlist from the built driver")
    assert cli.main(["prim", "stack", "--n", "3", "--w", "5", "--fingers", "76", "--merged",
                     "-o", str(build / "driver_stack.gds")]) == 0
    driver = (ROOT / "build" / "driver" / "driver.spice").read_text()
    (build / "driver.spice").write_text(study.near_threshold_netlist(driver, (build / "driver_stack.spice").read_text()))
    print("signoff sim of the R1 case on the pout bench at tt, 12 dB more drive")
    folder = simrun.run(str((R1 / "r1.toml").relative_to(ROOT)), "pout", corner="tt", root=ROOT, missed_ok=True)
    found = simrun.read(folder, corners=("tt",))
    ratio = simrun.figure(found, "tt", "stress_ratio")
    print(f"R1 case: OP1dB {simrun.figure(found, 'tt', 'op1db_dbm'):.2f} dBm, stress ratio {ratio:.3f}")
    assert ratio > 1.0
