import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_fault_is_listed():
    listed = (ROOT / "signoff" / "gompae.toml").read_text() + (ROOT / "signoff" / "rx_th.toml").read_text()
    assert PATCHES
    for patch in PATCHES:
        assert f'"tests/faults/{patch.name}"' in listed


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_fault_says_what_it_is_and_applies_to_the_tree(patch):
    assert patch.read_text().startswith("Deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-d", str(ROOT), "-i", str(patch)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
