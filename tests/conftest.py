"""ngspice decks run at test time"""

import os
import re
import shutil
import subprocess

import pytest

from crumb import tech as kit


def run_deck(source, deck, outputs, folder, files=(), models=False):
    """Copy a committed deck into a folder, run it there and return the folder with its raw files."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        pytest.fail(f"ngspice not found on PATH; {deck} cannot make {', '.join(outputs)}")

    # copy the deck and what it includes
    folder.mkdir(parents=True, exist_ok=True)
    for name in (deck, *files):
        shutil.copy(source / name, folder / name)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if models:
        try:
            spiceinit = kit.kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
        except kit.KitError as error:
            pytest.fail(f"{deck} needs the kit's models: {error}")
        if not spiceinit.is_file():
            pytest.fail(f"{deck} needs {spiceinit}, which is missing")
        shutil.copy(spiceinit, folder / ".spiceinit")
        environment["PDK"] = kit.KIT

    # run in batch mode
    print(f"running ngspice -b {deck} in {folder}")
    result = subprocess.run([ngspice, "-b", deck], cwd=folder, capture_output=True, text=True, env=environment)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        pytest.fail(f"ngspice -b {deck} exited with {result.returncode}:\n{log}")

    # ngspice exits 0 after an error inside .control, so read the log as well
    if re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        pytest.fail(f"ngspice -b {deck} reported an error:\n{log}")
    missing = [name for name in outputs if not (folder / name).is_file()]
    if missing:
        pytest.fail(f"ngspice -b {deck} did not write {', '.join(missing)}:\n{log}")
    print(f"{deck} wrote {', '.join(outputs)}")
    return folder


@pytest.fixture(scope="session")
def ngspice_deck(tmp_path_factory):
    """Run a committed deck in a fresh folder, named after the deck's own folder."""
    def run(source, deck, outputs, files=(), models=False):
        return run_deck(source, deck, outputs, tmp_path_factory.mktemp(source.name), files, models)
    return run
