"""Compression study pieces"""

import pytest

from crumb import simrun, study

NETLIST = """.subckt driver INP INN DP DN OUTP OUTN VS VDD VSS
XRDROP VDD VS VSS rppd w=24e-6 l=2e-6 m=1 b=0
XRREF VDD VB1 VSS rppd w=1e-6 l=16.5e-6 m=1 b=0
XMR1 VB1 VB1 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XMR2 VB1 VB1 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1
.ends
* driver_stack: 3-device merged stack, 28 finger(s) of w=5u l=0.13u
.subckt driver_stack D G1 G2 G3 S B
.ends
"""
WIDE = """* driver_stack: 3-device merged stack, 76 finger(s) of w=5u l=0.13u
.subckt driver_stack D G1 G2 G3 S B
.ends
"""


def test_way2_bypasses_the_dropping_resistor_and_raises_the_bias():
    text = study.way2_netlist(NETLIST)
    print(text)
    assert "RBYPASS VDD VS 1m" in text and "XRDROP" not in text
    assert f"XRREF VDD VB1 VSS rppd w=1e-6 l={study.WAY2_RREF_UM}e-6" in text


@pytest.mark.parametrize("line", ["XRDROP", "XRREF"])
def test_way2_fails_without_the_lines_it_changes(line):
    text = "\n".join(row for row in NETLIST.splitlines() if not row.startswith(line))
    with pytest.raises(ValueError):
        study.way2_netlist(text)


@pytest.mark.parametrize(
    "note, expected",
    [
        ("# stress_ratio from x1.xsp.xm3_13 vds 1.5505 V at step 20 against 1.65 V", "M3 DS"),
        ("# stress_ratio from x1.xsn.xm1_0 vgd 1.2 V at step 3 against 1.65 V", "M1 GD"),
        ("# stress_ratio from x1.xmd3 vgs 0.9 V at step 3 against 1.65 V", "XMD3 GS"),
    ],
)
def test_worst_pair_names_the_device_and_pair(tmp_path, note, expected):
    path = tmp_path / "post.log"
    path.write_text(f"stress_ratio = 0.9\n{note}\n")
    assert study.worst_pair(path) == expected


def test_worst_pair_fails_without_its_note(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("stress_ratio = 0.9\n# gb_max_v from x1.xmd3 at step 2\n")
    with pytest.raises(simrun.SimError, match="no stress_ratio note"):
        study.worst_pair(path)


def test_near_threshold_case_fixes_the_bias_and_swaps_the_stack():
    text = study.near_threshold_netlist(NETLIST, WIDE)
    print(text)
    assert "VBIAS VB1 VSS 0.5" in text and "RBYPASS VDD VS 1m" in text
    assert "XMR" not in text and "XRREF" not in text and "XRDROP" not in text
    assert "76 finger(s)" in text and "28 finger(s)" not in text


@pytest.mark.parametrize("line", ["XRDROP", "XRREF", "XMR2", "* driver_stack"])
def test_near_threshold_case_fails_without_the_lines_it_changes(line):
    text = "\n".join(row for row in NETLIST.splitlines() if not row.startswith(line))
    with pytest.raises(ValueError):
        study.near_threshold_netlist(text, WIDE)
