"""Every planted fault's patch still applies to the tree as it stands."""

import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = sorted((ROOT / "signoff").glob("ram_*.toml"))
PATCHES = sorted({fault["patch"] for config in CONFIGS
                  for fault in tomllib.loads(config.read_text()).get("fault", []) if "patch" in fault})


def test_configurations_list_patches():
    assert CONFIGS and PATCHES


@pytest.mark.parametrize("patch", PATCHES)
def test_patch_applies(patch):
    path = ROOT / patch
    assert path.is_file(), f"{patch} is missing"
    assert path.read_text().splitlines()[0].lower().startswith("deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--batch"], cwd=ROOT, input=path.read_text(),
                            capture_output=True, text=True)
    assert result.returncode == 0, f"{patch} no longer applies:\n{result.stdout}{result.stderr}"
