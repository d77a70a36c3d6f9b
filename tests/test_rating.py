"""Rating reader tests"""

from pathlib import Path

import pytest

from crumb import rating

CASES = Path(__file__).parent / "cases" / "rating"


def read_case(name):
    print(f"parse {name}")
    return rating.parse((CASES / name).read_text())


def expect_error(call, *args):
    with pytest.raises(rating.RatingError) as caught:
        call(*args)
    message = str(caught.value)
    print(f"  RatingError: {message}")
    assert message and "\n" not in message
    return message


def test_real_kit(capsys):
    print("read the ratings from the kit's process specification")
    rating.load.cache_clear()
    ratings = rating.load()
    print(f"  {ratings}")
    assert ratings.gs == ratings.gd == ratings.ds == 1.65
    assert ratings.db == ratings.sb == 12
    assert "VGS" in ratings.ds_source
    assert any("VGS rating applies to DS" in note for note in ratings.notes)
    assert [ratings.limit(pair) for pair in ("gs", "gd", "ds", "db", "sb")] == [1.65, 1.65, 1.65, 12, 12]
    expect_error(ratings.limit, "gb")
    expect_error(ratings.limit, "gx")

    print("read the safe-operating-area limits of the LV NMOS model")
    limits = rating.model_limits()
    print(f"  {limits}")
    assert limits == {"gs": 1.6, "gd": 1.6, "gb": 1.6, "ds": 1.6, "db": 1.6, "sb": 1.6, "ds_range": 1.5}

    print("run python -m crumb.rating")
    assert rating.main([]) == 0
    output = capsys.readouterr().out
    print(output, end="")
    assert "ds 1.65 V" in output and "gb no rating" in output


def test_made_up_kit(capsys):
    print("read the ratings of kit nokit")
    message = expect_error(rating.load, "nokit")
    assert "nokit" in message
    expect_error(rating.model_limits, "nokit")
    assert rating.main(["--kit", "nokit"]) == 1
    error = capsys.readouterr().err
    print(f"  stderr: {error}", end="")
    assert error.count("\n") == 1


@pytest.mark.parametrize("name, volts", [("decimal_comma.txt", 1.65), ("decimal_point.txt", 1.65), ("just_past.txt", 1.66)])
def test_number_forms(name, volts):
    ratings = read_case(name)
    print(f"  gs {ratings.gs}, ds {ratings.ds} from {ratings.ds_source!r}")
    assert ratings.gs == ratings.gd == ratings.ds == volts
    assert ratings.db == ratings.sb == 12


def test_separate_ds_line():
    ratings = read_case("separate_ds.txt")
    print(f"  gs {ratings.gs}, ds {ratings.ds} from {ratings.ds_source!r}")
    assert ratings.gs == ratings.gd == 1.65
    assert ratings.ds == 1.5
    assert ratings.ds_source.startswith("VDS")
    assert not any("applies to DS" in note for note in ratings.notes)


@pytest.mark.parametrize("name, words", [
    ("number_missing.txt", "no number"),
    ("garbled_commas.txt", "1,6,5"),
    ("garbled_letter.txt", "'x'"),
    ("two_vgs_lines.txt", "more than one VGS"),
    ("section_missing.txt", "section 2.1 NMOS not found"),
    ("section_twice.txt", "section 2.1 NMOS appears 2 times"),
    ("breakdown_missing.txt", "no BVNPW"),
    ("breakdown_number_missing.txt", "no number"),
    ("breakdown_two_numbers.txt", "2 numbers on the BVNPW line"),
    ("vgs_only_in_pmos.txt", "no VGS"),
])
def test_bad_text_fails(name, words):
    print(f"parse {name}, expect a failure naming {words!r}")
    message = expect_error(rating.parse, (CASES / name).read_text())
    assert words in message


def test_missing_pdf(tmp_path, monkeypatch):
    print("read the ratings from a kit without its process specification")
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    rating.load.cache_clear()
    assert "missing" in expect_error(rating.load)
    rating.load.cache_clear()


def test_garbled_pdf(tmp_path, monkeypatch):
    print("read the ratings from a process specification that is not a PDF")
    path = tmp_path.joinpath("ihp-sg13g2", *rating.SPEC)
    path.parent.mkdir(parents=True)
    path.write_text("not a pdf\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert "pdftotext failed" in expect_error(rating.spec_text)


def test_missing_pdftotext(tmp_path, monkeypatch):
    print("read the ratings with pdftotext off the PATH")
    monkeypatch.setenv("PATH", str(tmp_path))
    rating.load.cache_clear()
    assert "pdftotext not found" in expect_error(rating.load)
    rating.load.cache_clear()


def test_model_limits_from_text():
    print("read model_complete.lib and model_unequal.lib")
    limits = rating.read_model_limits((CASES / "model_complete.lib").read_text())
    assert limits == {"gs": 1.6, "gd": 1.6, "gb": 1.6, "ds": 1.6, "db": 1.6, "sb": 1.6, "ds_range": 1.5}
    limits = rating.read_model_limits((CASES / "model_unequal.lib").read_text())
    print(f"  {limits}")
    assert limits["gs"] == 1.7 and limits["gd"] == 1.6


@pytest.mark.parametrize("name, words", [
    ("model_no_vsb.lib", "VSB_MAX"),
    ("model_garbled.lib", "1,6"),
    ("model_no_range.lib", "Maximum drain-source voltage"),
    ("model_vgs_twice.lib", "VGS_MAX given twice"),
])
def test_bad_model_text_fails(name, words):
    print(f"read {name}, expect a failure naming {words!r}")
    message = expect_error(rating.read_model_limits, (CASES / name).read_text())
    assert words in message


def test_model_not_in_library():
    print("read model_complete.lib for a model it does not hold")
    text = (CASES / "model_complete.lib").read_text()
    assert "not found" in expect_error(rating.read_model_limits, text, "sg13g2_lv_pmos_psp")
