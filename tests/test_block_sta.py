"""Block timing script tests."""

import os
import subprocess

import pytest
from liberty.parser import parse_liberty

from tests.paths import ROOT

CASES = ROOT / "tests" / "cases" / "block_sta"
SCRIPT = ROOT / "block" / "sta.tcl"
LIBERTY = {"typ": "ipvane_typ_1p20V_25C.lib", "slow": "ipvane_slow_1p08V_125C.lib"}
DATA_PINS = ("A", "AB", "B", "BB", "C", "CB", "D", "DB")

# The cases' constraints, and the high phase of each
SLEW = 0.113
LOAD = 0.0261
PERIOD = 3.0
INPUT_MAX, INPUT_MIN, OUTPUT = 0.5, 0.3, 0.1
HIGHS = {"one_xor.sdc": 2.0, "one_xor_short_high.sdc": 0.7}


def run_sta(corner, **design):
    """block/sta.tcl on a design of the cases, and its block_sta lines."""
    env = dict(os.environ, IPVANE_ROOT=str(ROOT), IPVANE_BUILD=str(CASES), IPVANE_CORNER=corner)
    env.update({key: str(value) for key, value in design.items()})
    done = subprocess.run(["sta", "-no_init", "-exit", str(SCRIPT)], env=env, capture_output=True, text=True,
                          timeout=120)
    print(done.stdout[-3000:])
    figures = {}
    for line in done.stdout.splitlines():
        if line.startswith("block_sta: ") and " worst slack " in line:
            words = line.split()
            figures[words[2]] = float(words[5])
    return done.returncode, done.stdout + done.stderr, figures


def one_xor(corner, sdc="one_xor.sdc"):
    return run_sta(corner, IPVANE_TOP="one_xor", IPVANE_NETLIST=CASES / "one_xor.v",
                   IPVANE_SPEF=CASES / "one_xor.spef", IPVANE_SDC=CASES / sdc)


def table_point(table, first, second):
    """A value of a two-axis table at an index point of its first axis, linear along the second."""
    rows = [float(value) for value in table.get_array("index_1").flatten()]
    columns = [float(value) for value in table.get_array("index_2").flatten()]
    values = [float(value) for value in table.get_array("values")[rows.index(first)]]
    if second in columns:
        return values[columns.index(second)]
    right = next(k for k, column in enumerate(columns) if column > second)
    left = right - 1
    share = (second - columns[left]) / (columns[right] - columns[left])
    return values[left] + share * (values[right] - values[left])


def hand_figures(corner, high):
    """Worst setup and hold slack of the case, read off the Liberty tables.

    Data launched by PC falling arrives INPUT_MAX later and must meet the setup before the next rise, so its
    slack is the low phase less INPUT_MAX less the greatest setup at the case's slews. Q and QB rise from PC
    rising and are read OUTPUT before PC falls, so their slack is the high phase less OUTPUT less the rise
    delay. Data may change INPUT_MIN after PC falls, and the non-change check holds it until PC falls.
    """
    library = parse_liberty((ROOT / "lib" / LIBERTY[corner]).read_text())
    cell = library.get_group("cell", "ipv_dxor4_1")
    setups = []
    for name in DATA_PINS:
        timing = cell.get_group("pin", name).get_group("timing")
        assert timing["timing_type"] == "setup_rising" and timing["related_pin"] == "PC"
        for key in ("rise_constraint", "fall_constraint"):
            setups.append(table_point(timing.get_group(key), SLEW, SLEW))
    rises = [table_point(cell.get_group("pin", name).get_group("timing").get_group("cell_rise"), SLEW, LOAD)
             for name in ("Q", "QB")]
    data = PERIOD - high - INPUT_MAX - max(setups)
    outputs = high - OUTPUT - max(rises)
    return {"setup": min(data, outputs), "hold": INPUT_MIN, "data": data, "outputs": outputs}


@pytest.mark.parametrize("sdc", sorted(HIGHS))
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_slack_equals_the_hand_calculation(corner, sdc):
    status, _, figures = one_xor(corner, sdc)
    hand = hand_figures(corner, HIGHS[sdc])
    print(f"{corner}, {sdc}: OpenSTA {figures}, by hand {hand}")
    assert status == 0
    assert figures["setup"] == pytest.approx(hand["setup"], abs=0.001)
    assert figures["hold"] == pytest.approx(hand["hold"], abs=0.001)


def test_each_case_has_its_own_worst_path():
    # The long high phase leaves the data pins worst, the short one the outputs.
    assert hand_figures("typ", HIGHS["one_xor.sdc"])["setup"] == hand_figures("typ", 2.0)["data"]
    assert hand_figures("typ", HIGHS["one_xor_short_high.sdc"])["setup"] == hand_figures("typ", 0.7)["outputs"]


def test_slack_differs_between_corners():
    _, _, typ = one_xor("typ")
    _, _, slow = one_xor("slow")
    assert typ["setup"] != pytest.approx(slow["setup"], abs=0.001)


def test_unknown_corner_fails():
    status, output, figures = one_xor("nokit")
    assert status == 2
    assert "unknown corner nokit" in output
    assert not figures


def test_missing_parasitics_fail():
    status, _, figures = run_sta("typ", IPVANE_TOP="one_xor", IPVANE_NETLIST=CASES / "one_xor.v",
                                 IPVANE_SPEF=CASES / "missing.spef", IPVANE_SDC=CASES / "one_xor.sdc")
    assert status != 0
    assert not figures


def test_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.v"
    garbled.write_text("module one_xor (PC;\n")
    status, _, figures = run_sta("typ", IPVANE_TOP="one_xor", IPVANE_NETLIST=garbled,
                                 IPVANE_SPEF=CASES / "one_xor.spef", IPVANE_SDC=CASES / "one_xor.sdc")
    assert status != 0
    assert not figures
