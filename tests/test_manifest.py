"""Manifest and pending list tests."""

import tomllib

import pytest

from cells import manifest
from tests.paths import ROOT

PENDING = ROOT / "signoff" / "pending"


def pending_rows():
    rows = {}
    for line in PENDING.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        rows[key] = reason.strip()
    return rows


def test_every_pending_row_has_a_reason():
    for key, reason in pending_rows().items():
        assert ":" in key, key
        assert reason, f"{key} has no reason"


def test_planned_cells_are_pending_and_built_cells_are_signed_off():
    rows = pending_rows()
    configured = tomllib.loads((ROOT / "signoff" / "ipvane.toml").read_text())["library"]["cells"]
    for entry in manifest.load():
        if entry.state == "planned":
            assert f"library:{entry.name}" in rows, f"{entry.name} is planned but not pending"
            assert entry.name not in configured
        else:
            assert f"library:{entry.name}" not in rows, f"{entry.name} is built but still pending"
            assert entry.name in configured, f"{entry.name} is built but not signed off"


def test_built_cells_have_views():
    for entry in manifest.built():
        assert (ROOT / "cells" / "cdl" / f"{entry.name}.cdl").is_file()
        assert (ROOT / "cells" / "verilog" / f"{entry.name}.v").is_file()
        assert (ROOT / "lef" / f"{entry.name}.lef").is_file()


def write(tmp_path, text):
    path = tmp_path / "cells.toml"
    path.write_text(text)
    return path


def test_misspelt_class_is_refused(tmp_path):
    path = write(tmp_path, '[[cell]]\nname = "ipv_x"\nclass = "cvls"\ncentral = true\n'
                           'kit_peer = ""\nstate = "planned"\n')
    with pytest.raises(manifest.ManifestError, match="class 'cvls'"):
        manifest.load(path)


def test_missing_class_is_refused(tmp_path):
    path = write(tmp_path, '[[cell]]\nname = "ipv_x"\ncentral = true\nkit_peer = ""\nstate = "planned"\n')
    with pytest.raises(manifest.ManifestError, match="missing key 'class'"):
        manifest.load(path)


def test_garbled_manifest_is_refused(tmp_path):
    with pytest.raises(manifest.ManifestError, match="not a TOML file"):
        manifest.load(write(tmp_path, "[[cell]\n"))


def test_empty_manifest_is_refused(tmp_path):
    with pytest.raises(manifest.ManifestError, match="no cells"):
        manifest.load(write(tmp_path, ""))
