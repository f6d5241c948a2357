# ------------------------------------------------------------------------------
# test_readme_commands.py    the README's main job in a fresh clone
# ------------------------------------------------------------------------------
# `make test` is the command that CI itself runs in a fresh clone, so only the
# main job is started here: `make loop` in a clone of the committed tree, with
# --smoke so that each deck runs for a few nanoseconds.

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_make_loop_starts_in_a_fresh_clone(tmp_path):
    clone = tmp_path / "clone"
    subprocess.run(["git", "clone", "--quiet", str(ROOT), str(clone)], check=True)
    environment = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run(["make", "loop", "CORNER=tt", "LOOP_FLAGS=--smoke"], cwd=clone,
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    assert "smoke run of the settle deck at tt" in result.stdout
    assert "smoke run of the lock deck at tt" in result.stdout
    for run in ("settle", "lock"):
        assert (clone / "build/loop/tt" / run / "edges.txt").exists()
