"""ipv_dxor4_1 feedback PMOS share tests."""

import shutil
import subprocess
from pathlib import Path

import pytest

from benches import tree
from char import views
from tests.paths import ROOT, load_script
from tests.test_tree import committed_repository

SCRIPT = ROOT / "benches" / "keeper_dxor4.py"
CASES = ROOT / "tests" / "cases" / "keeper_dxor4"
BENCH = ROOT / "benches" / "fo4_dxor4_1.sp"

keeper = load_script(SCRIPT)


def case(name):
    return (CASES / name).read_text()


# Netlist rewrite

def test_keepers_found_in_either_terminal_order():
    copy, names = keeper.rewrite(case("found.spice"), "found.spice")
    print(f"found.spice: T1 is {names['T1']}, T2 is {names['T2']}")
    assert names == {"T1": "X6", "T2": "X7"}
    lines = copy.splitlines()
    header = next(index for index, line in enumerate(lines) if line.startswith(".subckt"))
    assert lines[header + 1:header + 3] == ["vkeeper_t1 VDD t1_source 0", "vkeeper_t2 VDD t2_source 0"]
    assert "X6 n1 Q t1_source VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u" in lines
    assert "X7 t2_source QB n2 VDD sg13_lv_pmos w=0.15u l=0.13u" in lines


def test_rewrite_leaves_every_other_line():
    copy, _ = keeper.rewrite(case("found.spice"), "found.spice")
    original = [line for line in case("found.spice").splitlines() if not line.startswith(("X6", "X7", "+"))]
    changed = [line for line in copy.splitlines()[1:]
               if not line.startswith(("X6", "X7", "vkeeper_"))]
    assert changed == original


def test_rewritten_copy_has_no_keeper_on_vdd():
    copy, _ = keeper.rewrite(case("found.spice"), "found.spice")
    devices = keeper.parse("\n".join(line for line in copy.splitlines() if not line.startswith("vkeeper_")),
                           "copy").devices
    with pytest.raises(keeper.KeeperError, match="found 0 feedback PMOS") as error:
        keeper.find_keepers(devices, "copy")
    print(f"copy: {error.value}")


@pytest.mark.parametrize("name, message", [
    ("no_keeper.spice", r"found 1 feedback PMOS, expected one per output \(T1: X6; T2: none\)"),
    ("three_keepers.spice", r"found 3 feedback PMOS, expected one per output \(T1: X6, X11; T2: X7\)"),
    ("garbled.spice", r"garbled.spice:16: unparsed device line: X7 VDD QB n2"),
])
def test_netlist_without_exactly_two_keepers_fails(name, message):
    with pytest.raises(keeper.KeeperError, match=message) as error:
        keeper.rewrite(case(name), name)
    print(f"{name}: {error.value}")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".subckt ipv_dxor4_1", ".subckt ipv_dxor2_1"), "0 subcircuits ipv_dxor4_1"),
    (lambda text: text.replace(".ends ipv_dxor4_1", ""), "has no .ends"),
    (lambda text: text.replace("R0 f VSS 10", "L0 f VSS 1n"), r":22: unparsed line: L0 f VSS 1n"),
    (lambda text: text.replace("Cw1 n2 PC 1.6e-15", "Cw1 n2 1.6e-15"), r":21: unparsed C line"),
    (lambda text: text.replace("X10 f PC VSS VSS sg13_lv_nmos", "X10 f PC VSS VSS nokit_nmos"),
     r":19: unparsed device line"),
    (lambda text: text.replace("X3 QB n2 VDD VDD", "X3 QB n1 VDD VDD"), r"output QB is driven from the gates"),
    (lambda text: text.replace("R0 f VSS 10", "R0 t1_source VSS 10"), "the net t1_source is already in use"),
], ids=["no_subcircuit", "no_ends", "unknown_element", "short_capacitor", "unknown_model",
        "output_from_two_nets", "net_in_use"])
def test_garbled_netlist_fails(change, message):
    with pytest.raises(keeper.KeeperError, match=message) as error:
        keeper.rewrite(change(case("found.spice")), "case.spice")
    print(f"case.spice: {error.value}")


# Deck

CORNER = views.Corner(name="typ_1p20V_25C", process="tt", vdd=1.2, temp=25)


def test_deck_is_the_bench_with_models_cells_and_keeper_currents():
    bench = BENCH.read_text()
    text = keeper.deck_text(bench, CORNER, Path("/nokit"), {})
    lines = text.splitlines()
    assert lines[0] == bench.splitlines()[0]
    assert lines[1] == ".lib /nokit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt"
    assert ".param vdd=1.2" in lines
    assert lines.index(".include cells.spice") < lines.index("vss VSS 0 0")
    close = lines.index(".endc")
    assert lines[close - 3:close] == ["let keeper_t1 = i(v.xdut_ipv.vkeeper_t1)",
                                      "let keeper_t2 = i(v.xdut_ipv.vkeeper_t2)",
                                      "wrdata keeper_ipv_dxor4_1.data keeper_t1 keeper_t2"]
    assert lines.index("wrdata energy_ipv_dxor4_1.data input out_q out_qb supply clock_supply load_q load_qb") < close
    print(f"deck of {len(lines)} lines, keeper currents written before line {close + 1}")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".endc", "* no end of control"), "0 .endc lines"),
    (lambda text: text.replace("xdut_ipv ", "xcell_ipv "), "no single instance xdut_ipv"),
    (lambda text: text.replace("* Supplies", ".include nokit.spice"), "holds its own models or cells"),
], ids=["no_endc", "no_instance", "own_models"])
def test_garbled_bench_fails(change, message):
    with pytest.raises(keeper.KeeperError, match=message) as error:
        keeper.deck_text(change(BENCH.read_text()), CORNER, Path("/nokit"), {})
    print(f"bench: {error.value}")


def test_bench_cells():
    assert keeper.bench_cells(BENCH.read_text()) == {"ipv_dxor4_1", "sg13g2_buf_1", "sg13g2_xor2_1"}


def test_missing_kit_cell_fails(tmp_path):
    (tmp_path / "sg13g2_buf_1.spice").write_text(".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n")
    with pytest.raises(keeper.KeeperError, match="run signoff extract signoff/ipvane.toml sg13g2_xor2_1"):
        keeper.cells_text("* cell", tmp_path, {"sg13g2_buf_1", "sg13g2_xor2_1"})


# Measurement against a hand calculation

VDD, HIGH = 1.2, 1e-9
RESISTOR = {"T1": 100e3, "T2": 50e3}
NODE = {"T1": 0.5e-15, "T2": 1e-15}
SWITCH = 10.0
OUTPUT = {"T1": 10e-15 + 30e-15, "T2": 15e-15 + 20e-15}
CLOCK = 8e-15

# The measured cycles: QB rises in the first, so T2 fights, and Q in the second, so T1 fights.
FIGHTS = ("T2", "T1")
TOLERANCE = 0.01


def hand_share():
    """The toy deck's figures per cycle in fJ, calculated by hand.

    The fighting resistor draws V^2 / (R + Ron) over the high phase, and recharges its node by V R / (R + Ron)
    in the low phase after it. Its time constant of 50 ps lets the node settle well inside the half low phase
    that closes each cycle. The cell draws besides that C V^2 for the rising output and its load, and the
    clock's C V^2.
    """
    evaluation = {label: VDD ** 2 / (RESISTOR[label] + SWITCH) * HIGH for label in RESISTOR}
    precharge = {label: VDD ** 2 * NODE[label] * RESISTOR[label] / (RESISTOR[label] + SWITCH) for label in RESISTOR}
    cycles = len(FIGHTS)
    devices = {label: (evaluation[label] + precharge[label]) / cycles * 1e15 for label in RESISTOR}
    cell = sum(VDD ** 2 * (OUTPUT[label] + CLOCK) + evaluation[label] + precharge[label] for label in FIGHTS)
    return {"cell": cell / cycles * 1e15, "keeper": sum(devices.values()),
            "evaluation": sum(evaluation[label] for label in FIGHTS) / cycles * 1e15,
            "precharge": sum(precharge[label] for label in FIGHTS) / cycles * 1e15,
            "T1": devices["T1"], "T2": devices["T2"]}


@pytest.fixture(scope="module")
def switch_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("keeper_switch")
    print(f"ngspice runs keeper_switch.sp in {folder}")
    done = subprocess.run(["ngspice", "-b", str(CASES / "keeper_switch.sp")], cwd=folder, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def test_keeper_share_matches_hand_calculation(switch_run):
    found = keeper.measure(switch_run, VDD)
    measured = {"cell": found.cell, "keeper": found.keeper, "evaluation": found.evaluation,
                "precharge": found.precharge, **found.devices}
    missed = {}
    for name, value in hand_share().items():
        print(f"  {name}: measured {measured[name]:.4f} fJ, by hand {value:.4f} fJ")
        if abs(measured[name] - value) > TOLERANCE * abs(value):
            missed[name] = (measured[name], value)
    assert missed == {}
    assert found.cycles == 2
    assert found.share == pytest.approx(found.keeper / found.cell)


def copied(run, folder, change):
    """A copy of the switch run with its keeper file passed through change(lines)."""
    for name in (keeper.ENERGY_DATA, keeper.KEEPER_DATA):
        shutil.copy(run / name, folder / name)
    path = folder / keeper.KEEPER_DATA
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    return folder


def swap_columns(lines):
    return [" ".join([words[0], words[2], words[1]]) for words in (line.split() for line in lines)]


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:1], "fewer than two rows"),
    (lambda lines: lines[:-1], "time points differ"),
    (lambda lines: lines[:5] + ["1e-12 nan 0"] + lines[6:], r":6: expected 3 finite numbers"),
    (lambda lines: lines[:5] + ["1e-12 ten 0"] + lines[6:], r":6: unparsed line"),
    (swap_columns, r"columns \['time', 'keeper_t2', 'keeper_t1'\]"),
], ids=["no_rows", "row_missing", "not_finite", "not_a_number", "swapped_columns"])
def test_garbled_keeper_file_fails(switch_run, tmp_path, change, message):
    folder = copied(switch_run, tmp_path, change)
    with pytest.raises(keeper.KeeperError, match=message) as error:
        keeper.measure(folder, VDD)
    print(f"keeper file: {error.value}")


def test_missing_keeper_file_fails(switch_run, tmp_path):
    shutil.copy(switch_run / keeper.ENERGY_DATA, tmp_path / keeper.ENERGY_DATA)
    with pytest.raises(keeper.KeeperError, match="No such file"):
        keeper.measure(tmp_path, VDD)


def test_unmeasurable_cell_run_fails(switch_run, tmp_path):
    shutil.copy(switch_run / keeper.KEEPER_DATA, tmp_path / keeper.KEEPER_DATA)
    with pytest.raises(keeper.KeeperError, match="no such file"):
        keeper.measure(tmp_path, VDD)


# signoff's figure

def values_folder(folder, text):
    (folder / "spec").mkdir()
    (folder / "spec" / "values.csv").write_text(text)
    return folder


@pytest.mark.parametrize("corner, value", [("typ_1p20V_25C", 53.7373), ("slow_1p08V_125C", 41.786)])
def test_signoff_figure_read(tmp_path, corner, value):
    folder = values_folder(tmp_path, case("values.csv"))
    assert keeper.signoff_figure(folder, corner) == value


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("ipv_dxor4_1_energy_total,slow", "ipv_dxor4_1_energy_internal,slow"),
     "0 values of ipv_dxor4_1_energy_total at slow_1p08V_125C"),
    (lambda text: text.replace("41.7860", "n/a"), "is not a number: n/a"),
    (lambda text: text.replace("41.7860", "-41.7860"), "is -41.786"),
    (lambda text: text + "ipv_dxor4_1_energy_total,slow_1p08V_125C,41.9,fJ,layout\n", "2 values"),
], ids=["row_missing", "not_a_number", "negative", "twice"])
def test_garbled_signoff_values_fail(tmp_path, change, message):
    folder = values_folder(tmp_path, change(case("values.csv")))
    with pytest.raises(keeper.KeeperError, match=message) as error:
        keeper.signoff_figure(folder, "slow_1p08V_125C")
    print(f"values.csv: {error.value}")


def test_missing_signoff_run_fails(tmp_path):
    with pytest.raises(keeper.KeeperError, match="run signoff sim"):
        keeper.signoff_figure(tmp_path, "typ_1p20V_25C")


@pytest.mark.parametrize("share, agrees", [(0.0049, True), (0.0051, False), (-0.0049, True), (-0.0051, False)])
def test_agreement_limit(share, agrees):
    reference = 53.7373
    print(f"{share:+.2%} from signoff's figure: {'agrees' if agrees else 'disagrees'}")
    assert keeper.agrees(reference * (1 + share), reference) == agrees


# The report and the commit it names

def test_report_goes_under_build_by_default():
    report = keeper.arguments([]).report
    print(f"default report: {report}")
    assert report == "build/keeper_dxor4/keeper_dxor4.md"
    assert not tree.in_reports(ROOT / report)


@pytest.mark.parametrize("changed, place, message", [
    (True, "reports/keeper_dxor4.md", "a report in reports/ names a clean commit"),
    (True, "build/keeper_dxor4/keeper_dxor4.md", "PDK_ROOT is not set"),
    (False, "reports/keeper_dxor4.md", "PDK_ROOT is not set"),
], ids=["changed_into_reports", "changed_into_build", "clean_into_reports"])
def test_only_a_clean_tree_passes_the_check_for_reports(tmp_path, monkeypatch, capsys, changed, place, message):
    # PDK_ROOT is unset, so a run that passes the tree's check stops at the next one, before any ngspice run.
    repository = committed_repository(tmp_path / "tree")
    if changed:
        (repository / "a.txt").write_text("two\n")
    monkeypatch.setattr(tree, "ROOT", repository)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    status = keeper.main(["--report", str(repository / place)])
    printed = capsys.readouterr().out
    print(f"{'changed' if changed else 'clean'} tree, report into {place}: {printed.strip()}")
    assert status == 1
    assert "keeper: FAILED" in printed and message in printed
    assert not (repository / place).exists()
