import subprocess

import pytest

from conftest import ROOT

PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_fault_is_listed_in_the_ci_configuration():
    configuration = (ROOT / "signoff" / "ci.toml").read_text()
    assert PATCHES
    for patch in PATCHES:
        assert f'patch = "tests/faults/{patch.name}"' in configuration, patch.name


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_fault_says_what_it_is_and_applies_to_this_tree(patch):
    assert patch.read_text().startswith("Deliberate test bug:")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--silent", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
