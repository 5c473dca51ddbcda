"""ipv_dxor4_1 Verilog model."""

import shutil
import subprocess

import pytest

from tests.paths import ROOT

MODEL = ROOT / "cells" / "verilog" / "ipv_dxor4_1.v"
BENCH = ROOT / "tests" / "cases" / "verilog_dxor4" / "bench.v"

# What each step of the bench must show: A B C D = 1000 is odd, 1100 and 0100 are read after PC falls
EXPECTED = [
    "precharge Q=0 QB=0",
    "evaluate odd Q=1 QB=0",
    "precharge, data moved Q=0 QB=0",
    "evaluate even Q=0 QB=1",
    "swap in evaluation Q=x QB=x",
    "precharge after swap Q=0 QB=0",
    "evaluate after swap Q=1 QB=0",
]


def simulate(tmp_path, model=MODEL):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(BENCH), str(model)], check=True, timeout=60)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    return [line.strip() for line in done.stdout.splitlines() if "Q=" in line]


def test_swap_in_evaluation_gives_x_until_precharge(tmp_path):
    print("ipv_dxor4_1 model through precharge, evaluation and a swap while PC is high")
    assert simulate(tmp_path) == EXPECTED
