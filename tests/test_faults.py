import subprocess
import tomllib

import pytest

from hipnel import ROOT

FAULTS = tomllib.loads((ROOT / "signoff" / "hipnel.toml").read_text()).get("fault", [])


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_fault_patch_says_so_and_applies(fault):
    patch = ROOT / fault["patch"]
    assert "deliberate test bug" in patch.read_text().split("\n---", 1)[0].lower()
    done = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "-i", str(patch)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
