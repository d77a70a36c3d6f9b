"""Input match check of the driver benches"""

import math

import pytest

from crumb import benchcheck

LOSS = 2 * math.pi * 2.4e9 * 9e-9 / 10


def deck(lsp="LSP ipb ipq 9n", rsp=f"RSP ipq INP {LOSS:.6g}", lsn="LSN inb inq 9n", rsn=f"RSN inq INN {LOSS:.6g}",
         extra=""):
    lines = ["* input match case", "x1 INP INN DP DN OUTP OUTN VS VDD GND driver", "LI1 ipb cti 10u", "LI2 cti inb 10u",
             "RCTI cti GND 1m", "LI3 in GND 5.3u", lsp, rsp, lsn, rsn, extra, ".control", "LX a b 1", ".endc", ".end"]
    return "\n".join(line for line in lines if line) + "\n"


def test_matched_input_passes():
    found = benchcheck.input_match(deck())
    print(found)
    assert [name for name, _, _, _ in found] == ["LSP", "LSN"]
    assert all(henries == pytest.approx(9e-9) for _, henries, _, _ in found)
    assert all(ohms == pytest.approx(LOSS, rel=1e-5) for _, _, _, ohms in found)


def test_resistor_before_the_inductor_passes():
    text = deck(lsp=f"RSP ipb ipq {LOSS:.6g}", rsp="LSP ipq INP 9n")
    assert [name for name, _, _, _ in benchcheck.input_match(text)] == ["LSP", "LSN"]


def test_node_names_are_not_case_sensitive():
    text = deck(lsp="LSP IPB ipq 9n", rsp=f"RSP IPQ inp {LOSS:.6g}")
    assert len(benchcheck.input_match(text)) == 2


@pytest.mark.parametrize("henries, passes", [("10n", True), ("10.01n", False), ("0", False), ("-9n", False)])
def test_inductor_limit(henries, passes):
    loss = 2 * math.pi * 2.4e9 * abs(float(henries.rstrip("n") or 0) * 1e-9) / 10
    text = deck(lsn=f"LSN inb inq {henries}", rsn=f"RSN inq INN {loss:.6g}")
    print(f"LSN {henries}")
    if passes:
        assert benchcheck.input_match(text)[1][1] == pytest.approx(10e-9)
    else:
        with pytest.raises(benchcheck.BenchCheckError, match="nH"):
            benchcheck.input_match(text)


@pytest.mark.parametrize("scale, passes", [(1.009, True), (0.991, True), (1.011, False), (0.989, False), (2, False),
                                           (0.5, False)])
def test_loss_must_be_q_of_ten(scale, passes):
    text = deck(rsp=f"RSP ipq INP {LOSS * scale:.6g}")
    print(f"RSP at {scale} of the Q = 10 loss")
    if passes:
        benchcheck.input_match(text)
    else:
        with pytest.raises(benchcheck.BenchCheckError, match="needs"):
            benchcheck.input_match(text)


@pytest.mark.parametrize(
    "changes, reason",
    [
        ({"lsp": "", "rsp": ""}, "node ipb"),
        ({"rsp": "", "lsp": "LSP ipb INP 9n"}, "no series resistor"),
        ({"lsp": f"RSX ipb ipq {LOSS:.6g}"}, "no series input inductor"),
        ({"extra": "CSH ipq GND 150f"}, "joins 2 elements"),
        ({"rsp": "RSP ipq INP oops"}, "not a number"),
        ({"lsn": "LSN inb inq {lin}"}, "not a number"),
        ({"rsp": f"RSP ipq INPX {LOSS:.6g}"}, "does not reach INP"),
    ],
)
def test_missing_or_wrong_input_match_fails(changes, reason):
    text = deck(**changes)
    print(f"expecting {reason!r}")
    with pytest.raises(benchcheck.BenchCheckError, match=reason):
        benchcheck.input_match(text)


def test_balun_straight_on_the_pin_fails():
    text = deck(lsp="", rsp="").replace("LI1 ipb cti", "LI1 INP cti")
    with pytest.raises(benchcheck.BenchCheckError, match="LI1 ends on INP: no series input inductor"):
        benchcheck.input_match(text)


def test_missing_balun_half_fails():
    with pytest.raises(benchcheck.BenchCheckError, match="LI2 not in the deck"):
        benchcheck.input_match(deck().replace("LI2 cti inb 10u\n", ""))
