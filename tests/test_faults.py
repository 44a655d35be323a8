# Planted faults

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_faults_exist():
    assert PATCHES, "tests/faults holds no patch"


# Each patch says what it is and still applies to the sources
@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies(patch):
    assert patch.read_text().startswith("Deliberate test bug"), f"{patch.name} does not begin by saying it is a deliberate test bug"
    tool = shutil.which("patch")
    assert tool, "patch is not on PATH"
    result = subprocess.run([tool, "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, f"{patch.name} no longer applies:\n{result.stdout}{result.stderr}"
