"""ABC mapping tests."""

import json
import os
import shutil
import signal
import subprocess
import tempfile
from collections import Counter
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from tests.paths import ROOT, pdk_root

LIBERTY = ROOT / "lib" / "ipvane_typ_1p20V_25C.lib"
DESIGN = ROOT / "tests" / "cases" / "abc" / "chains.v"
KIT_LIBERTY = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
TEMPLATES = ("lu_table_template", "power_lut_template")


def kit_liberty():
    path = pdk_root() / KIT_LIBERTY
    if not path.is_file():
        pytest.fail(f"no kit Liberty {path}")
    return path


def run_abc(tmp_path, libraries, dont_use=()):
    """Map the design with ABC on the Liberty files; the exit code, the log and the mapped cell types."""
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH: the ABC tests need it")
    netlist = tmp_path / "mapped.json"
    netlist.unlink(missing_ok=True)
    options = " ".join([f"-liberty {path}" for path in libraries] + [f"-dont_use {name}" for name in dont_use])
    script = f"read_verilog {DESIGN}; synth -top t; abc {options}; write_json {netlist}"
    print(f"yosys -p \"{script}\"", flush=True)

    # yosys-abc hangs where TERM is unset or dumb and TMPDIR is long. A fresh short folder also keeps
    # each run from Yosys's cache of converted Liberty files.
    scratch = tempfile.mkdtemp(prefix="abc", dir="/tmp")
    try:
        process = subprocess.Popen(["yosys", "-p", script], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, env={**os.environ, "TMPDIR": scratch}, start_new_session=True)
        try:
            log, _ = process.communicate(timeout=120)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.communicate()
            pytest.fail("yosys did not end within 120 s")
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    print(log[log.rfind("Executing ABC pass"):][-2000:])

    # Mapped cell types
    cells = Counter()
    if process.returncode == 0:
        module = json.loads(netlist.read_text())["modules"]["t"]
        cells.update(cell["type"] for cell in module["cells"].values())
    print(f"exit {process.returncode}, mapped cells {dict(cells)}")
    return process.returncode, log, cells


def rewritten(target, indices):
    """Our Liberty written anew by liberty-parser, with or without its delay and power templates' indices."""
    library = parse_liberty(LIBERTY.read_text())
    for group in library.groups:
        if group.group_name in TEMPLATES and not indices:
            group.attributes = [attribute for attribute in group.attributes
                                if attribute.name not in ("index_1", "index_2")]
    target.write_text(str(library) + "\n")
    return target


def test_our_liberty_maps_the_chains(tmp_path):
    status, log, cells = run_abc(tmp_path, [LIBERTY])
    assert status == 0, "yosys failed on our Liberty"
    assert "conversion failed" not in log
    assert cells == {"ipv_inv_8": 3}


def test_merged_with_the_kit_maps_the_chains(tmp_path):
    status, log, cells = run_abc(tmp_path, [LIBERTY, kit_liberty()])
    assert status == 0, "yosys failed on our Liberty merged with the kit's"
    assert "conversion failed" not in log
    assert sum(cells.values()) == 3 and all(name.startswith(("ipv_inv_", "sg13g2_inv_")) for name in cells)


# One library's inverters barred in turn, so that the merged run must take the other's
@pytest.mark.parametrize("barred, used", [("ipv_*", "sg13g2_inv_"), ("sg13g2_inv_*", "ipv_inv_8")])
def test_merged_with_the_kit_reads_both(tmp_path, barred, used):
    status, log, cells = run_abc(tmp_path, [kit_liberty(), LIBERTY], dont_use=[barred])
    assert status == 0, "yosys failed on the kit's Liberty merged with ours"
    assert "conversion failed" not in log
    assert sum(cells.values()) == 3 and all(name.startswith(used) for name in cells)


def test_templates_without_indices_fail(tmp_path):
    # Written anew with its indices our Liberty still maps, so the indices alone make the difference
    status, _, cells = run_abc(tmp_path, [rewritten(tmp_path / "intact.lib", indices=True)])
    assert status == 0 and cells == {"ipv_inv_8": 3}
    stripped = rewritten(tmp_path / "no_template_indices.lib", indices=False)
    for libraries in ([stripped], [stripped, kit_liberty()]):
        status, log, _ = run_abc(tmp_path, libraries)
        assert status != 0 and "ABC failed" in log
