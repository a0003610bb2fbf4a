import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck in its own folder, with one thread and the project root on the source path."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / ".spiceinit").write_text(f"set ngbehavior=hsa\nset num_threads=1\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")

    def run(text, name="deck.sp"):
        deck = tmp_path / name
        deck.write_text(text)
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=600)
        return done.stdout + done.stderr

    return run
