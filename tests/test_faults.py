import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def applies(patch, cwd=ROOT):
    """True when the patch applies to the tree exactly as written, with no fuzz."""
    done = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-F0", "-i", str(patch)], cwd=cwd,
                          capture_output=True, text=True)
    return done.returncode == 0


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_fault_patch_applies_without_fuzz(patch):
    assert applies(patch), f"{patch.name} no longer applies to the tree; make it again against the sources"


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_fault_patch_says_it_is_a_deliberate_bug(patch):
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()


def test_patch_with_a_changed_context_line_is_refused(tmp_path):
    text = (ROOT / "tests" / "faults" / "nmos_half_width.patch").read_text()
    broken = tmp_path / "broken.patch"
    broken.write_text(text.replace(" import math\n", " import maths\n", 1))
    assert not applies(broken)


def test_missing_patch_is_refused(tmp_path):
    assert not applies(tmp_path / "none.patch")
