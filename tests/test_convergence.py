"""Convergence record of the driver figures"""

import pytest

from crumb import convergence, simrun

DECK = "* bench\n.options reltol=1e-4\n.param vdd=3.3\n.control\nop\n.endc\n.end\n"
BOUNDS = {"pout.op1db_dbm": ("p1db", 10, None), "pout.stress_ratio": ("stress", None, 1.0)}


def test_reltol_is_read_and_tightened():
    tight, value = convergence.tighten(DECK, "pout.sp")
    print(tight)
    assert value == 1e-4
    assert ".options reltol=1e-05\n" in tight
    assert convergence.tolerance(tight, "pout.sp") == pytest.approx(1e-5)


@pytest.mark.parametrize(
    "text, reason",
    [
        ("* bench\n.end\n", "0 .options lines"),
        (DECK + ".options reltol=1e-5\n", "2 .options lines"),
        (DECK.replace("1e-4", "tight"), "not a number"),
        (DECK.replace("1e-4", "2"), "not a tolerance"),
        (DECK.replace("1e-4", "0"), "not a tolerance"),
    ],
)
def test_missing_or_garbled_tolerance_fails(text, reason):
    with pytest.raises(convergence.ConvergenceError, match=reason):
        convergence.tolerance(text, "pout.sp")


def found(values):
    return {"pout": {corner: dict(figures) for corner, figures in values.items()}}


@pytest.mark.parametrize("first, second", [(10.60, 10.649), (10.649, 10.60)])
def test_move_just_inside_passes_in_either_order(first, second):
    entries = convergence.compare(found({"tt": {"op1db_dbm": first}}), found({"tt": {"op1db_dbm": second}}),
                                  (("pout.op1db_dbm", 0.05),), BOUNDS, ("tt",))
    print(entries)
    figure, corner, loose, tight, move, largest, room, converged = entries[0]
    assert (loose, tight) == (first, second)
    assert move == pytest.approx(0.049)
    assert room == pytest.approx(first - 10)
    assert converged


@pytest.mark.parametrize("first, second", [(10.60, 10.651), (10.651, 10.60)])
def test_move_just_past_fails_in_either_order(first, second):
    entries = convergence.compare(found({"tt": {"op1db_dbm": first}}), found({"tt": {"op1db_dbm": second}}),
                                  (("pout.op1db_dbm", 0.05),), BOUNDS, ("tt",))
    assert not entries[0][-1]


def test_move_past_the_margin_fails():
    # a move inside 0.005 but larger than the 0.003 left to the limit
    entries = convergence.compare(found({"tt": {"stress_ratio": 0.997}}), found({"tt": {"stress_ratio": 0.993}}),
                                  (("pout.stress_ratio", 0.005),), BOUNDS, ("tt",))
    print(entries)
    assert entries[0][6] == pytest.approx(0.003)
    assert not entries[0][-1]


def test_missing_figure_fails():
    with pytest.raises(simrun.SimError, match="op1db_dbm missing at ss_hot"):
        convergence.compare(found({"tt": {"op1db_dbm": 11}, "ss_hot": {}}), found({"tt": {"op1db_dbm": 11}, "ss_hot": {}}),
                            (("pout.op1db_dbm", 0.05),), BOUNDS)


def test_figure_without_a_row_fails():
    with pytest.raises(convergence.ConvergenceError, match="no row"):
        convergence.compare(found({}), found({}), (("pout.drain_peak_v", 0.05),), BOUNDS)


def test_limits_take_the_nominal_row(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "gain_mismatch"\nfigure = "ac.gain_db"\nmin = 9\nsamples = 40\n'
                    '[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 10\n'
                    '[[spec]]\nname = "iq"\nfigure = "op.iq_ma"\nmax = 25\n')
    assert convergence.limits(path) == {"ac.gain_db": ("gain", 10, None), "op.iq_ma": ("iq", None, 25)}


def test_every_row_figure_is_a_row_of_the_driver():
    bounds = convergence.limits(convergence.Path(__file__).resolve().parents[1] / convergence.LIMITS)
    for figure, _ in convergence.ROWS:
        print(figure, bounds[figure])
    assert {figure for figure, _ in convergence.ROWS} == set(bounds) - {"driver.area_um2"}
