"""ipv_dxor4_1 sizing sweep tests."""

import re
import subprocess

import pytest

from tests.paths import ROOT, load_script

SCRIPT = ROOT / "benches" / "size_dxor4.py"
CLOCKED_DECK = ROOT / "tests" / "cases" / "energy_switch_clocked.sp"



size_dxor4 = load_script(SCRIPT)
SIZE = size_dxor4.Size(tree=1.0, footer=2, precharge=0.3, keeper=0.15, out_n=0.5, out_p=0.74)


def devices(netlist):
    """Width and fingers of each device of a netlist, by name."""
    found = {}
    for line in netlist.splitlines():
        if line.startswith("X"):
            width = re.search(r"\bw=(\S+)u", line).group(1)
            fingers = re.search(r"\bng=(\d+)", line).group(1)
            found[line.split()[0]] = (float(width), int(fingers))
    return found


def test_each_role_takes_its_width():
    print(f"schematic sized to {SIZE.label()}")
    found = devices(size_dxor4.sized(size_dxor4.SCHEMATIC.read_text(), SIZE))
    assert len(found) == 23
    tree = [name for name in found if re.fullmatch(r"XN[ABCD]\d", name)]
    assert len(tree) == 14 and all(found[name] == (1.0, 1) for name in tree)
    assert found["XNF"] == (2.0, 2)
    assert found["XPC1"] == found["XPC2"] == (0.3, 1)
    assert found["XT1"] == found["XT2"] == (0.15, 1)
    assert found["XNQ"] == found["XNQB"] == (0.5, 1)
    assert found["XPQ"] == found["XPQB"] == (0.74, 1)


def test_device_without_a_role_fails():
    text = size_dxor4.SCHEMATIC.read_text().replace("MT1 N1 Q", "MK1 N1 Q")
    with pytest.raises(size_dxor4.SweepError, match="device MK1 has 0 roles"):
        size_dxor4.sized(text, SIZE)


def test_missing_subcircuit_fails():
    with pytest.raises(size_dxor4.SweepError, match="no subcircuit nokit_cell"):
        size_dxor4.subcircuit(size_dxor4.SCHEMATIC.read_text(), "nokit_cell")


# Sizes with their typical energy and delay at each corner, against limits of 300 and 500 ps
LIMITS = {"typ": 300.0, "slow": 500.0}


def result(energy_fj, typical_ps, slow_ps):
    return {"typ": {"energy_fj": energy_fj, "delay_ps": typical_ps},
            "slow": {"energy_fj": energy_fj * 0.8, "delay_ps": slow_ps}}


def sizes(count):
    return [size_dxor4.Size(0.3 + 0.1 * index, 1, 0.3, 0.15, 0.5, 0.74) for index in range(count)]


@pytest.mark.parametrize("order", ["least_first", "least_second"])
def test_least_energy_within_the_delay_is_chosen(order):
    first, second = sizes(2)
    results = {first: result(30.0, 250.0, 450.0), second: result(31.0, 200.0, 400.0)}
    if order == "least_second":
        results = {first: result(31.0, 250.0, 450.0), second: result(30.0, 200.0, 400.0)}
    chosen = size_dxor4.choose(results, LIMITS)
    print(f"{order}: {chosen.label()}")
    assert chosen == (first if order == "least_first" else second)


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_size_just_past_the_delay_at_one_corner_is_left_out(corner):
    cheap, dear = sizes(2)
    typical, slow = (300.001, 450.0) if corner == "typ" else (250.0, 500.001)
    results = {cheap: result(30.0, typical, slow), dear: result(40.0, 300.0, 500.0)}
    print(f"the cheaper size is 1 fs too slow at {corner}")
    assert size_dxor4.choose(results, LIMITS) == dear


def test_no_size_within_the_delay_fails():
    results = {size: result(30.0, 301.0, 400.0) for size in sizes(2)}
    with pytest.raises(size_dxor4.SweepError, match="no size keeps within"):
        size_dxor4.choose(results, LIMITS)


# The clocked switch run's second cycle ends midway between PC falling at 4.05 ns and rising at 5.05 ns.
SECOND_CYCLE_END = 4.55e-9


def test_cell_figures_need_both_outputs_to_rise(tmp_path):
    print("the clocked switch run cut after its second cycle, so without its first only QB rises")
    done = subprocess.run(["ngspice", "-b", str(CLOCKED_DECK)], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr

    # Rows up to the second cycle's end
    lines = (tmp_path / "energy_switch_clocked.data").read_text().splitlines()
    kept = [line for line in lines[1:] if line.strip() and float(line.split()[0]) <= SECOND_CYCLE_END]
    cut = tmp_path / "cut.data"
    cut.write_text("\n".join([lines[0]] + kept) + "\n")
    with pytest.raises(size_dxor4.SweepError, match="must each rise once"):
        size_dxor4.cell_figures(cut, 1.2)


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(size_dxor4.energy.MeasureError, match="no such file"):
        size_dxor4.cell_figures(tmp_path / "absent.data", 1.2)


def test_size_that_does_not_work_is_left_out():
    broken, working = sizes(2)
    results = {broken: result(20.0, 100.0, 200.0), working: result(40.0, 300.0, 500.0)}
    results[broken]["slow"] = "fails: cycle 0: 0 outputs switch, expected one"
    print("the cheapest size does not switch at the slow corner")
    assert size_dxor4.choose(results, LIMITS) == working
