"""Test paths."""

import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TALL = ROOT / "templates" / "ipvane_tall.toml"


def pdk_root():
    """The kit's root from PDK_ROOT; a test that needs it fails when it is unset."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
    return Path(root)


def load_script(path):
    """A script of the project, such as a bench's measurement, loaded as a module."""
    spec = importlib.util.spec_from_file_location(Path(path).stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
