"""Test paths."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TALL = ROOT / "templates" / "ipvane_tall.toml"
