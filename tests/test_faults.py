"""The planted faults of tests/faults/: each patch says first that it is a deliberate test bug,
and applies cleanly (no offset, no fuzz) to the tree it is committed with, so that a change of
the patched file that moves its context shows here and not first in signoff's fault run."""
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_faults():
    assert PATCHES, "no patch in tests/faults/"


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.name)
def test_patch_says_it_is_a_test_bug(patch):
    first = patch.read_text().lstrip().splitlines()[0]
    assert "deliberate test bug" in first.lower(), first


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.name)
def test_patch_applies_cleanly(patch):
    p = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
