import subprocess
import sys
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


def test_committed_patches_equal_freshly_written_ones():
    sys.path.insert(0, str(ROOT / "tests" / "faults"))
    import write_patches

    for name, (header, edits) in write_patches.faults().items():
        committed = (ROOT / "tests" / "faults" / f"{name}.patch").read_text()
        assert committed == write_patches.patch(header, edits), f"run tests/faults/write_patches.py and commit {name}"
