"""Helpers for running crumb as a user types it"""

import os
import subprocess
import sys
from pathlib import Path

from crumb import cli


def run_console(argv, cwd):
    """Run crumb as a command in a folder, so that a crash or a hang fails the test instead of stopping it."""
    env = dict(os.environ, PYTHONPATH=str(Path(cli.__file__).parents[1]))
    result = subprocess.run(
        [sys.executable, "-m", "crumb.cli", *argv], cwd=cwd, env=env, capture_output=True, text=True, timeout=120
    )
    print(f"crumb {' '.join(argv)}: exit {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        print(f"  {line}")
    return result.returncode, result.stdout, result.stderr


def with_changes(base, **changes):
    """The base options with some changed, or left out where the value is None, as --name=value words."""
    chosen = dict(base)
    for key, value in changes.items():
        option = "--" + key.replace("_", "-")
        if value is None:
            chosen.pop(option, None)
        else:
            chosen[option] = value
    return [f"{option}={value}" for option, value in chosen.items()]
