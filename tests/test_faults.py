# Fault patch tests

import shutil

import pytest

from osocvgen import config as cfg
from project_copy import apply_patch

FAULTS = sorted((cfg.ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", FAULTS, ids=[path.stem for path in FAULTS])
def test_fault_patch_applies_to_the_tree(patch, tmp_path):
    head = patch.read_text().splitlines()[:10]
    print(f"faults: {patch.name} says: {head[0]}")
    assert any("deliberate" in line.lower() for line in head)
    shutil.copytree(cfg.ROOT / "osocvgen", tmp_path / "osocvgen")
    found = apply_patch(patch, tmp_path, dry_run=True)
    print(found.stdout.strip())
    assert found.returncode == 0, found.stdout + found.stderr
    assert "offset" not in found.stdout and "fuzz" not in found.stdout
