"""Command line tests, as a new user types the commands"""

import dataclasses
from pathlib import Path

import pytest

from crumb import cli, tech as kit
from console import run_console

TECH = kit.load()
STACK = ["prim", "stack", "--n", "3", "--w", "4", "--fingers", "8", "--merged"]


def run(argv, capsys):
    """Run crumb in this process and return its exit status, stdout and stderr."""
    status = cli.main(argv)
    captured = capsys.readouterr()
    print(f"crumb {' '.join(argv)}: exit {status}")
    for line in (captured.out + captured.err).splitlines():
        print(f"  {line}")
    return status, captured.out, captured.err




def with_option(argv, option, value):
    argv = list(argv)
    if option in argv:
        argv[argv.index(option) + 1] = value
    else:
        argv += [option, value]
    return argv


# output folders and the default ring output
def test_commands_in_an_empty_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    status, stdout, _ = run([*STACK, "-o", "build/stack3.gds"], capsys)
    assert status == 0
    assert (tmp_path / "build" / "stack3.gds").is_file()
    assert (tmp_path / "build" / "stack3.spice").is_file()
    assert "wrote build/stack3.gds" in stdout

    status, stdout, _ = run(["prim", "ring", "--around", "build/stack3.gds", "--kind", "ptap"], capsys)
    assert status == 0
    assert "wrote build/stack3_ring.gds and build/stack3_ring.spice" in stdout
    assert (tmp_path / "build" / "stack3_ring.gds").is_file()
    assert (tmp_path / "build" / "stack3_ring.spice").is_file()

    status, stdout, _ = run(["check", "ring", "build/stack3_ring.gds"], capsys)
    assert status == 0


def test_ring_into_new_folders(tmp_path, capsys):
    core = tmp_path / "core.gds"
    assert run([*STACK, "--no-tap", "-o", str(core)], capsys)[0] == 0
    out = tmp_path / "rings" / "ptap" / "ring.gds"
    status, stdout, _ = run(["prim", "ring", "--around", str(core), "--kind", "ptap", "-o", str(out)], capsys)
    assert status == 0
    assert out.is_file() and out.with_suffix(".spice").is_file()
    assert f"wrote {out}" in stdout


@pytest.mark.parametrize("command", ["stack", "ring"])
def test_refused_command_creates_no_folder(tmp_path, capsys, command):
    core = tmp_path / "core.gds"
    assert run([*STACK, "-o", str(core)], capsys)[0] == 0
    out = tmp_path / "new" / "cell.gds"
    if command == "stack":
        argv = [*with_option(STACK, "--n", "9"), "-o", str(out)]
    else:
        argv = ["prim", "ring", "--around", str(core), "--kind", "ptap", "--width", "0.1", "-o", str(out)]
    status, _, err = run(argv, capsys)
    assert status == 2
    assert len(err.strip().splitlines()) == 1
    assert not (tmp_path / "new").exists()


@pytest.mark.parametrize("command", ["stack", "ring"])
def test_output_below_a_file_is_refused(tmp_path, capsys, command):
    core = tmp_path / "core.gds"
    assert run([*STACK, "-o", str(core)], capsys)[0] == 0
    blocker = tmp_path / "blocker"
    blocker.write_text("a file, not a folder")
    out = blocker / "cell.gds"
    if command == "stack":
        argv = [*STACK, "-o", str(out)]
    else:
        argv = ["prim", "ring", "--around", str(core), "--kind", "ptap", "-o", str(out)]
    status, _, err = run(argv, capsys)
    assert status == 2
    assert len(err.strip().splitlines()) == 1
    assert "-o" in err
    assert blocker.read_text() == "a file, not a folder"


# numbers that used to crash or hang
@pytest.mark.parametrize(
    "option, value",
    [
        ("--w", "nan"),
        ("--w", "inf"),
        ("--w", "-inf"),
        ("--w", "-4"),
        ("--w", "1e9"),
        ("--w", "10.005"),
        ("--l", "nan"),
        ("--l", "inf"),
        ("--l", "1e9"),
        ("--l", "10.005"),
        ("--fingers", "101"),
        ("--fingers", "1000000000000"),
        ("--fingers", "0"),
        ("--fingers", "-1"),
        ("--fingers", "1e3"),
        ("--n", "5"),
        ("--n", "-1"),
        ("--n", "100000000000000000000"),
    ],
)
def test_stack_numbers_refused(tmp_path, option, value):
    out = tmp_path / "stack.gds"
    status, stdout, err = run_console([*with_option(STACK, option, value), "-o", str(out)], tmp_path)
    assert status == 2
    assert len(err.strip().splitlines()) == 1
    assert option in err
    assert "Traceback" not in err
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "-1", "1e9", "10000.005"])
def test_ring_width_refused(tmp_path, capsys, value):
    core = tmp_path / "core.gds"
    assert run([*STACK, "--no-tap", "-o", str(core)], capsys)[0] == 0
    before = sorted(path.name for path in tmp_path.iterdir())
    argv = ["prim", "ring", "--around", str(core), "--kind", "ptap", "--width", value, "-o", "ring.gds"]
    status, _, err = run_console(argv, tmp_path)
    assert status == 2
    assert len(err.strip().splitlines()) == 1
    assert "--width" in err
    assert "Traceback" not in err
    assert sorted(path.name for path in tmp_path.iterdir()) == before


def test_kit_maxima_are_accepted(tmp_path, capsys):
    widest = f"{TECH.rule('nmos_maxW'):g}"
    longest = f"{TECH.rule('nmos_maxL'):g}"
    most = str(cli.kit_count(TECH, "nmos_maxNG"))
    print(f"kit maxima: w {widest} um, l {longest} um, {most} fingers")
    small = ["prim", "stack", "--n", "1", "--w", "0.15", "--fingers", "1", "--merged"]
    for option, value in (("--w", widest), ("--l", longest), ("--fingers", most)):
        out = tmp_path / f"max_{option.strip('-')}.gds"
        assert run([*with_option(small, option, value), "-o", str(out)], capsys)[0] == 0

    # the widest tap the kit draws
    tap = f"{TECH.rule('ptap_maxLW'):g}"
    argv = ["prim", "ring", "--around", str(tmp_path / "max_w.gds"), "--kind", "ptap", "--width", tap]
    assert run(argv, capsys)[0] == 0
    assert (tmp_path / "max_w_ring.gds").is_file()


@pytest.mark.parametrize("value", [None, "ten", "1.5"])
def test_missing_or_garbled_kit_count_fails(tmp_path, monkeypatch, capsys, value):
    rules = dict(TECH.rules)
    if value is None:
        del rules["nmos_maxNG"]
    else:
        rules["nmos_maxNG"] = value
    broken = dataclasses.replace(TECH, rules=rules)
    print(f"nmos_maxNG set to {value!r}")
    with pytest.raises(kit.KitError):
        cli.kit_count(broken, "nmos_maxNG")

    monkeypatch.setattr(kit, "load", lambda: broken)
    status, _, err = run([*STACK, "-o", str(tmp_path / "stack.gds")], capsys)
    assert status == 2
    assert "nmos_maxNG" in err
    assert list(tmp_path.iterdir()) == []


# commands of the plan that are not built yet
ROOT = Path(__file__).resolve().parents[1]
NOT_BUILT = [
    ["signoff"],
    ["linmodel", "--cells", "cascode,triple", "--freq", "2.4G"],
    ["block", "driver", "--datasheet", "specs/driver_2g4.yaml"],
    ["block", "driver", "-o", "driver.gds", "--datasheet=specs/driver_2g4.yaml"],
]


@pytest.mark.parametrize("argv", NOT_BUILT, ids=lambda argv: " ".join(argv))
def test_unbuilt_command_names_its_pending_row(tmp_path, argv):
    status, stdout, stderr = run_console(argv, tmp_path)
    assert status == 2
    assert stdout == "" and len(stderr.splitlines()) == 1
    assert "not built yet" in stderr
    row = stderr.split(" as ")[-1].rstrip(")\n")
    pending = [line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines() if line.strip()]
    print(f"row {row}")
    assert row in pending, f"{row} is not in signoff/pending; remove the stub once the command is built"
    assert list(tmp_path.iterdir()) == []


def test_every_unbuilt_command_is_tested():
    assert {tuple(argv[:len(words)]) for argv in NOT_BUILT for words in cli.NOT_BUILT
            if tuple(argv[:len(words)]) == words} == set(cli.NOT_BUILT)


@pytest.mark.parametrize("strap, status", [("0.8", 0), ("0.28", 2), ("0.92", 2)])
def test_stack_strap_option(tmp_path, strap, status):
    argv = ["prim", "stack", "--n", "3", "--w", "5", "--fingers", "2", "--merged", "--strap", strap,
            "-o", str(tmp_path / "s.gds")]
    code, stdout, stderr = run_console(argv, tmp_path)
    print(f"--strap {strap}: exit {code} {stderr.strip()}")
    assert code == status
    assert (tmp_path / "s.gds").exists() == (status == 0)
    if status:
        assert stderr.startswith("crumb: --strap:")


# one value parser for every option with a unit
LENGTH_COMMANDS = {
    "stack": ["prim", "stack", "--n", "1", "--fingers", "1", "--merged"],
    "pair": ["prim", "pair", "--type", "nmos", "--fingers", "4"],
    "mirror": ["prim", "mirror", "--type", "nmos", "--ratio", "2"],
}


@pytest.mark.parametrize("spelling", ["2", "2u", "2um", "2000n", "2000nm"])
def test_every_command_takes_a_length_spelling(tmp_path, capsys, spelling):
    for name, argv in LENGTH_COMMANDS.items():
        out = tmp_path / f"{name}.gds"
        status, _, _ = run([*argv, "--w", spelling, "-o", str(out)], capsys)
        assert status == 0, f"{name} refused --w {spelling}"
        assert out.is_file()


@pytest.mark.parametrize("spelling", ["4x", "4 u", "4k", "4meg", "1e400", "-4u", "0u", "u"])
def test_every_command_refuses_a_length_spelling_alike(tmp_path, capsys, spelling):
    messages = set()
    for name, argv in LENGTH_COMMANDS.items():
        status, _, err = run([*argv, f"--w={spelling}", "-o", str(tmp_path / f"{name}.gds")], capsys)
        assert status == 2 and len(err.strip().splitlines()) == 1
        messages.add(err)
    core = tmp_path / "core.gds"
    assert run([*STACK, "--no-tap", "-o", str(core)], capsys)[0] == 0
    status, _, err = run(["prim", "ring", "--around", str(core), "--kind", "ptap", f"--width={spelling}"], capsys)
    assert status == 2
    messages.add(err.replace("--width", "--w"))
    print(messages)
    assert len(messages) == 1 and next(iter(messages)).startswith("crumb: --w: ")
    assert sorted(path.name for path in tmp_path.iterdir()) == ["core.gds", "core.spice"]


# layouts the ring cannot be drawn round
def test_ring_round_a_capacitor_column_is_refused(tmp_path, capsys):
    column = tmp_path / "column.gds"
    assert run(["prim", "capcol", "--c", "400f", "-o", str(column)], capsys)[0] == 0
    status, stdout, err = run_console(["prim", "ring", "--around", str(column), "--kind", "ptap"], tmp_path)
    assert status == 2 and stdout == ""
    assert err.startswith("crumb: --around: column.gds holds nothing on Activ, GatPoly") and err.count("\n") == 1
    assert sorted(path.name for path in tmp_path.iterdir()) == ["column.gds", "column.spice"]


# outputs that cannot be written
def test_unwritable_output_folder_names_the_output(tmp_path, capsys):
    out = Path("/sys") / "crumb_capcol.gds"
    status, _, err = run(["prim", "capcol", "--c", "400f", "-o", str(out)], capsys)
    assert status == 2
    assert err.startswith(f"crumb: -o: cannot write {out} (") and err.count("\n") == 1
    assert not out.exists()


def test_failed_write_names_the_output_not_the_temporary_file(tmp_path, monkeypatch, capsys):
    import crumb.layout.common as common

    def refuse(*args, **options):
        raise PermissionError(13, "Permission denied", str(tmp_path / ".stack.x1y2.gds"))

    monkeypatch.setattr(common.tempfile, "mkstemp", refuse)
    out = tmp_path / "stack.gds"
    status, _, err = run([*STACK, "-o", str(out)], capsys)
    assert status == 2
    assert err == f"crumb: -o: cannot write {out} (Permission denied)\n"
    assert ".x1y2" not in err
    assert list(tmp_path.iterdir()) == []
