"""Layout picture tests"""

import klayout.db as kdb
import pytest

from crumb import picture, tech as kit
from crumb.layout.stack import MERGED, StackParams, draw_stack

TECH = kit.load()


@pytest.fixture
def stack_gds(tmp_path):
    layout, _, _ = draw_stack(StackParams(n=3, w=4, fingers=4, style=MERGED), TECH, "stack")
    path = tmp_path / "stack.gds"
    layout.write(str(path))
    return path


def run_main(argv, capsys):
    earlier = capsys.readouterr().out
    status = picture.main([str(word) for word in argv])
    captured = capsys.readouterr()
    print(earlier, end="")
    print(f"picture {' '.join(str(word) for word in argv)}: exit {status}")
    for line in (captured.out + captured.err).splitlines():
        print(f"  {line}")
    return status, captured.out, captured.err


def test_renders_a_stack(tmp_path, stack_gds, capsys):
    png = tmp_path / "pictures" / "stack.png"
    status, out, _ = run_main([stack_gds, png, "--width", "600"], capsys)
    assert status == 0
    assert png.is_file()
    size = png.stat().st_size
    assert 0 < size < picture.MOST_BYTES
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert f"({size} bytes)" in out


def test_size_limit_just_below_the_real_size(tmp_path, stack_gds):
    png = tmp_path / "stack.png"
    size = picture.render(stack_gds, png, width=600)
    print(f"stack at 600 pixels: {size} bytes")
    assert picture.render(stack_gds, png, width=600, most_bytes=size) == size
    with pytest.raises(picture.PictureError, match=f"{size} bytes, more than {size - 1}"):
        picture.render(stack_gds, png, width=600, most_bytes=size - 1)
    assert not png.exists()


def empty_layout(path, cells):
    layout = kdb.Layout()
    for name in cells:
        layout.create_cell(name)
    layout.write(str(path))
    return path


@pytest.mark.parametrize("case", ["missing", "not a layout", "no cells", "empty cell", "two top cells"])
def test_bad_layouts_fail(tmp_path, capsys, case):
    gds = tmp_path / "in.gds"
    if case == "not a layout":
        gds.write_text("not a layout\n")
    elif case == "no cells":
        empty_layout(gds, [])
    elif case == "empty cell":
        empty_layout(gds, ["top"])
    elif case == "two top cells":
        layout = kdb.Layout()
        for name in ("one", "two"):
            layout.create_cell(name).shapes(layout.layer(8, 0)).insert(kdb.Box(0, 0, 1000, 1000))
        layout.write(str(gds))
    png = tmp_path / "out.png"
    with pytest.raises(picture.PictureError) as refused:
        picture.render(gds, png)
    print(f"{case}: {refused.value}")
    status, out, err = run_main([gds, png], capsys)
    assert status == 2
    assert out == ""
    assert err.startswith("picture: ") and len(err.strip().splitlines()) == 1
    assert str(gds) in err
    assert not png.exists()


def test_main_refuses_a_picture_over_the_limit(tmp_path, stack_gds, capsys):
    png = tmp_path / "stack.png"
    size = picture.render(stack_gds, png, width=3000, most_bytes=10**9)
    print(f"stack at 3000 pixels: {size} bytes")
    assert size > picture.MOST_BYTES
    png.unlink()
    status, out, err = run_main([stack_gds, png, "--width", "3000"], capsys)
    assert status == 2
    assert f"more than {picture.MOST_BYTES}" in err and "--width" in err
    assert not png.exists()
