import subprocess

import pytest

from conftest import ROOT

SCRIPT = ROOT / "flow/run.sh"


@pytest.mark.parametrize("args, message", [
    (["--design", "nokit"], "no flow configuration"),
    (["--design"], "--design needs a name"),
    (["--design", "slice_sequencer", "one", "two"], "usage"),
])
def test_a_wrong_design_or_argument_fails_before_the_flow(tmp_path, args, message):
    done = subprocess.run([SCRIPT, *args], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode != 0
    assert message in done.stderr
    assert done.stdout == ""
    assert not any(tmp_path.iterdir())


def test_every_block_has_its_configuration_and_constraints():
    for design in ("undershunt_filter", "slice_sequencer"):
        config = (ROOT / f"flow/{design}.mk").read_text()
        assert f"DESIGN_NAME = {design}" in config
        assert (ROOT / f"flow/{design}.sdc").is_file()
