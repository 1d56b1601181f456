import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_patches_present():
    assert [path.name for path in PATCHES] == ["dlhq_swap_dg_both.patch", "dlhq_swap_dg_layout.patch",
                                              "mux4_narrow_d2_pmos.patch", "mux4_unmatched_s0.patch"]


@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.name)
def test_patch_says_it_is_a_test_bug(path):
    assert path.read_text().startswith("Deliberate test bug: ")


@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.name)
def test_patch_applies_to_the_sources(path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout
