"""Report table tests."""

import hashlib
import json
import re
import shutil

import pytest

from benches import tree
from tests.paths import ROOT, load_script
from tests.test_tree import committed_repository

SCRIPT = ROOT / "benches" / "report.py"
CASE = ROOT / "tests" / "cases" / "report"
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
TYP, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"



report = load_script(SCRIPT)

# Lines that the case's run must give, from the values in its files
FO4_LINES = [
    "Cells of class tap, fill or tie have no FO4 figures: ipv_tap.",
    "ipv_dbuf_2 stands beside sg13g2_buf_2, its kit peer in the library manifest.",
    "| typ_1p20V_25C | ipv_dbuf_2 Q | 12.36 | 13.35 | 117.28 |",
    "| typ_1p20V_25C | ipv_dbuf_2 QB | 12.54 | 14.36 | 118.35 |",
    "| typ_1p20V_25C | sg13g2_buf_2 | 12.14 | 77.72 | 78.10 |",
    "| slow_1p08V_125C | ipv_dbuf_2 Q | 11.89 | 24.11 | 184.06 |",
    "| slow_1p08V_125C | ipv_dbuf_2 QB | 12.07 | 25.80 | 185.77 |",
    "| slow_1p08V_125C | sg13g2_buf_2 | 11.72 | 124.80 | 124.37 |",
    "| typ_1p20V_25C | ipv_dbuf_2 | 57.36 | 39.43 |",
    "| typ_1p20V_25C | sg13g2_buf_2 | 18.42 | 9.68 |",
    "| slow_1p08V_125C | ipv_dbuf_2 | 45.02 | 31.04 |",
    "| slow_1p08V_125C | sg13g2_buf_2 | 14.60 | 7.76 |",
]

# Lines of the clocked cell and the tree that stands in place of its kit peer
CLOCKED_LINES = [
    "ipv_dxor4_1 stands beside sg13g2_xor2_1_tree, an XOR4 tree of three sg13g2_xor2_1 in two levels.",
    "The kit has no cell of its function, so sg13g2_xor2_1_tree stands in place of sg13g2_xor2_1, its kit peer in "
    "the library manifest.",
    "| Corner | Cell | Load (fF) | Evaluation delay (ps) | Precharge delay (ps) |",
    "| typ_1p20V_25C | ipv_dxor4_1 Q | 8.04 | 308.03 | 252.95 |",
    "| typ_1p20V_25C | ipv_dxor4_1 QB | 8.50 | 382.36 | 316.81 |",
    "| slow_1p08V_125C | ipv_dxor4_1 Q | 7.94 | 486.63 | 408.09 |",
    "| slow_1p08V_125C | ipv_dxor4_1 QB | 8.40 | 606.94 | 515.55 |",
    "| Corner | Cell | Total energy (fJ) | Internal energy (fJ) | Clock energy (fJ) |",
    "| typ_1p20V_25C | ipv_dxor4_1 | 52.34 | 40.46 | 7.81 |",
    "| slow_1p08V_125C | ipv_dxor4_1 | 40.33 | 30.83 | 6.20 |",
    "| typ_1p20V_25C | sg13g2_xor2_1_tree | 19.79 | 348.98 | 252.60 |",
    "| slow_1p08V_125C | sg13g2_xor2_1_tree | 18.97 | 552.98 | 406.83 |",
    "| typ_1p20V_25C | sg13g2_xor2_1_tree | 32.46 | 18.21 |",
    "| slow_1p08V_125C | sg13g2_xor2_1_tree | 25.66 | 14.60 |",
]

# The clocked cell's section holds its own tables first, then those of the tree
CLOCKED_HEADERS = [
    "| Corner | Cell | Load (fF) | Evaluation delay (ps) | Precharge delay (ps) |",
    "| Corner | Cell | Total energy (fJ) | Internal energy (fJ) | Clock energy (fJ) |",
    "| Corner | Cell | Load (fF) | Rise delay (ps) | Fall delay (ps) |",
    "| Corner | Cell | Total energy (fJ) | Internal energy (fJ) |",
]

# By hand: 24.192 um2 over the 5.04 um row is 4.80 um, 10 sites of 0.48 um. The tap's 4.8384 um2 is
# 0.96 um, 2 sites. sg13g2_buf_2 is 2.4 x 3.78 = 9.072 um2, so the ratio is 24.192 / 9.072 = 2.667,
# and the pair's 18.144 um2 gives 1.333. ipv_dxor4_1's 77.4144 um2 is 15.36 um, 32 sites, and three
# sg13g2_xor2_1 of 3.84 x 3.78 um are 43.5456 um2, so the ratio is 1.778.
AREA_LINES = [
    "| ipv_tap | 2 | 0.96 | 5.04 | 4.84 |",
    "| ipv_dbuf_2 | 10 | 4.80 | 5.04 | 24.19 |",
    "| ipv_dbuf_2 | sg13g2_buf_2 | 24.19 | 9.07 | 2.67 |",
    "| ipv_dbuf_2 | sg13g2_buf_2_pair | 24.19 | 18.14 | 1.33 |",
    "| ipv_dxor4_1 | 32 | 15.36 | 5.04 | 77.41 |",
    "| ipv_dxor4_1 | sg13g2_xor2_1_tree | 77.41 | 43.55 | 1.78 |",
    "sg13g2_xor2_1_tree is an XOR4 tree of three sg13g2_xor2_1 in two levels, so its area is three times that of "
    "sg13g2_xor2_1.",
    "Cells with no kit peer in the library manifest: ipv_tap.",
]

# Rows of the pair, which the case adds to the run's values, as figure, unit, typical and slow value
PAIR = [
    ("fo4_load_x", "fF", 12.011, 11.611), ("fo4_load_xb", "fF", 12.021, 11.621),
    ("fo4_delay_rise_x", "ps", 70.111, 110.211), ("fo4_delay_fall_x", "ps", 71.121, 111.221),
    ("fo4_delay_rise_xb", "ps", 72.131, 112.231), ("fo4_delay_fall_xb", "ps", 73.141, 113.241),
    ("energy_total", "fJ", 36.151, 28.251), ("energy_internal", "fJ", 19.161, 15.261),
]
PAIR_LINES = [
    "It also stands beside sg13g2_buf_2_pair, two sg13g2_buf_2 with one on each rail.",
    "| typ_1p20V_25C | sg13g2_buf_2_pair X | 12.01 | 70.11 | 71.12 |",
    "| typ_1p20V_25C | sg13g2_buf_2_pair XB | 12.02 | 72.13 | 73.14 |",
    "| slow_1p08V_125C | sg13g2_buf_2_pair X | 11.61 | 110.21 | 111.22 |",
    "| slow_1p08V_125C | sg13g2_buf_2_pair XB | 11.62 | 112.23 | 113.24 |",
    "| typ_1p20V_25C | sg13g2_buf_2_pair | 36.15 | 19.16 |",
    "| slow_1p08V_125C | sg13g2_buf_2_pair | 28.25 | 15.26 |",
]


class Case:
    """A run folder and kit LEF copied from the case, which a test may edit before the script runs."""

    def __init__(self, folder):
        self.run = folder / "run"
        self.report = self.run / "report.json"
        self.values = self.run / "spec" / "values.csv"
        self.lef = folder / "pdk" / KIT_LEF
        self.out = folder / "out"
        for source, target in ((CASE / "report.json", self.report), (CASE / "values.csv", self.values),
                               (CASE / "kit.lef", self.lef)):
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(source, target)
        self.add_pair()

    def edit(self, path, old, new):
        text = path.read_text()
        assert old in text, f"{path.name} has no {old!r}"
        path.write_text(text.replace(old, new, 1))

    def edit_report(self, change):
        data = json.loads(self.report.read_text())
        change(data)
        self.report.write_text(json.dumps(data))

    def add_pair(self):
        lines = [f"sg13g2_buf_2_pair_{figure},{corner},{value},{unit},layout"
                 for figure, unit, typical, slow in PAIR for corner, value in ((TYP, typical), (SLOW, slow))]
        with self.values.open("a") as stream:
            stream.write("\n".join(lines) + "\n")

    def write(self):
        """Run the script; returns its status and the files it wrote."""
        status = report.main(["--run", str(self.run), "--out", str(self.out), "--manifest", str(CASE / "cells.toml")])
        written = {path.name: path.read_text() for path in sorted(self.out.glob("*.md"))}
        return status, written


@pytest.fixture
def case(tmp_path, monkeypatch):
    made = Case(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return made


def lines_missing(text, lines):
    return [line for line in lines if line not in text.splitlines()]


def test_tables_of_the_case_run(case):
    status, written = case.write()
    print(written.get("fo4.md", ""), written.get("area.md", ""), sep="\n")
    assert status == 0
    assert lines_missing(written["fo4.md"], FO4_LINES + PAIR_LINES + CLOCKED_LINES) == []
    assert lines_missing(written["area.md"], AREA_LINES) == []
    for name, text in written.items():
        print(f"header of {name}")
        assert text.startswith("# ")
        assert re.search(r"This file is generated\. At commit [0-9a-f]{4,}( with uncommitted changes)?, "
                         r"`\$PYTHON_EXE benches/report\.py --run \S+ --out \S+ --manifest \S+` wrote it "
                         r"from the run folder of `signoff run signoff/ipvane\.toml`\. "
                         r"The run ended with `SIGNOFF OPEN`\.", text)
        assert "Of the 1 input files that the run lists, the 0 that git tracks" in text


def test_clocked_cell_tables_come_before_its_peers(case):
    status, written = case.write()
    assert status == 0
    section = written["fo4.md"].split("## ipv_dxor4_1\n", 1)[1].split("\n## ", 1)[0]
    headers = [line for line in section.splitlines() if line.startswith("| Corner |")]
    print(f"tables of ipv_dxor4_1: {headers}")
    assert headers == CLOCKED_HEADERS
    assert "sg13g2_xor2_1 |" not in written["area.md"] and "ipv_dxor2_1" not in written["fo4.md"]


def test_inputs_that_git_tracks_are_compared(case):
    digest = hashlib.sha256((ROOT / "Makefile").read_bytes()).hexdigest()
    case.edit_report(lambda data: data["inputs"].update({"Makefile": digest}))
    status, written = case.write()
    assert status == 0
    assert "Of the 2 input files that the run lists, the 1 that git tracks equal this tree's files" in written["area.md"]


def drop(case, row, corner):
    text = case.values.read_text()
    line = next(line for line in text.splitlines() if line.startswith(f"{row},{corner},"))
    case.values.write_text(text.replace(line + "\n", ""))


def twice(case):
    text = case.values.read_text()
    case.values.write_text(text + text.splitlines()[5] + "\n")


def figures(case, change):
    case.edit_report(lambda data: change(data["figures"]))


# Each edit of the case run, and the message that the script must stop with
GARBLED = {
    "no report.json": (lambda case: case.report.unlink(), "report.json: no such file"),
    "no values.csv": (lambda case: case.values.unlink(), "values.csv: no such file"),
    "report.json not JSON": (lambda case: case.report.write_text("{"), "not JSON"),
    "report.json without figures": (lambda case: case.edit_report(lambda data: data.pop("figures")),
                                    "missing key 'figures'"),
    "a failed run": (lambda case: case.edit_report(lambda data: data.update(verdict="FAIL")),
                     "ended SIGNOFF FAIL gives no report figures"),
    "another configuration's run": (lambda case: case.edit_report(lambda data: data.update(name="other")),
                                    "a run of 'other'"),
    "no area of a built cell": (lambda case: figures(case, lambda data: data.pop("ipv_dbuf_2.area_um2")),
                                "no figure ipv_dbuf_2.area_um2"),
    "area off the sites": (lambda case: figures(case, lambda data: data.update({"ipv_dbuf_2.area_um2": 24.1921})),
                           "not a whole number of 0.48 um sites"),
    "unknown columns": (lambda case: case.edit(case.values, "row,where,", "row,corner,"),
                        "columns row,corner,value,unit,netlist, expected row,where,value,unit,netlist"),
    "cell row missing at slow": (lambda case: drop(case, "ipv_dbuf_2_fo4_delay_fall_qb", SLOW),
                                 f"no row ipv_dbuf_2_fo4_delay_fall_qb at {SLOW}"),
    "peer row missing at typical": (lambda case: drop(case, "sg13g2_buf_2_energy_internal", TYP),
                                    f"no row sg13g2_buf_2_energy_internal at {TYP}"),
    "all peer rows missing": (lambda case: [drop(case, f"sg13g2_buf_2_{figure}", corner)
                                            for figure in ("fo4_load", "fo4_delay_rise", "fo4_delay_fall",
                                                           "energy_total", "energy_internal")
                                            for corner in (TYP, SLOW)],
                              "no FO4 rows of sg13g2_buf_2"),
    "clocked row missing at slow": (lambda case: drop(case, "ipv_dxor4_1_fo4_delay_precharge_qb", SLOW),
                                    f"no row ipv_dxor4_1_fo4_delay_precharge_qb at {SLOW}"),
    "clock energy missing at typical": (lambda case: drop(case, "ipv_dxor4_1_energy_clock", TYP),
                                        f"no row ipv_dxor4_1_energy_clock at {TYP}"),
    "clocked cell with rise delays": (
        lambda case: case.values.write_text(case.values.read_text().replace("_fo4_delay_evaluate_", "_fo4_delay_rise_")),
        f"no row ipv_dxor4_1_fo4_delay_evaluate_q at {TYP}"),
    "all tree rows missing": (lambda case: [drop(case, f"sg13g2_xor2_1_tree_{figure}", corner)
                                            for figure in ("fo4_load", "fo4_delay_rise", "fo4_delay_fall",
                                                           "energy_total", "energy_internal")
                                            for corner in (TYP, SLOW)],
                              "no FO4 rows of sg13g2_xor2_1_tree"),
    "no area of the clocked cell": (lambda case: figures(case, lambda data: data.pop("ipv_dxor4_1.area_um2")),
                                    "no figure ipv_dxor4_1.area_um2"),
    "kit macro of the tree missing": (lambda case: case.edit(case.lef, "MACRO sg13g2_xor2_1", "MACRO sg13g2_xor2_2"),
                                      "no SIZE for macro sg13g2_xor2_1"),
    "pair row missing at slow": (lambda case: drop(case, "sg13g2_buf_2_pair_energy_total", SLOW),
                                 f"no row sg13g2_buf_2_pair_energy_total at {SLOW}"),
    "all pair rows missing": (lambda case: [drop(case, f"sg13g2_buf_2_pair_{figure}", corner)
                                            for figure, _, _, _ in PAIR for corner in (TYP, SLOW)],
                              "no FO4 rows of sg13g2_buf_2_pair"),
    "output rows and a row without output": (
        lambda case: case.edit(case.values, "ipv_dbuf_2_fo4_load_qb,typ", "ipv_dbuf_2_fo4_load,typ"),
        "both with and without an output suffix"),
    "unparsed number": (lambda case: case.edit(case.values, ",13.3502,", ",13.35O2,"), "'13.35O2' is not a number"),
    "number not finite": (lambda case: case.edit(case.values, ",24.1126,", ",nan,"), "'nan' is not a finite number"),
    "wrong unit": (lambda case: case.edit(case.values, "77.7212,ps", "77.7212,ns"), "in 'ns', expected ps"),
    "row twice": (twice, "appears twice"),
    "values of another run": (lambda case: case.edit(case.values, ",78.1011,", ",78.1012,"),
                              "the two come from different runs"),
    "PDK_ROOT unset": (lambda case: None, "PDK_ROOT is not set"),
    "kit macro missing": (lambda case: case.edit(case.lef, "MACRO sg13g2_buf_2", "MACRO sg13g2_buf_4"),
                          "no SIZE for macro sg13g2_buf_2"),
    "run read another tracked file": (
        lambda case: case.edit_report(lambda data: data["inputs"].update({"Makefile": "0" * 64})),
        "the run read another Makefile than this tree holds"),
}


@pytest.mark.parametrize("garble", sorted(GARBLED))
def test_missing_or_garbled_input_fails(case, monkeypatch, capsys, garble):
    change, message = GARBLED[garble]
    change(case)
    if garble == "PDK_ROOT unset":
        monkeypatch.delenv("PDK_ROOT")
    status, written = case.write()
    error = capsys.readouterr().err
    print(f"{garble}: {error.strip()}")
    assert status == 1
    assert message in error
    assert written == {}


@pytest.mark.parametrize("figure, passes", [(3.67795, True), (3.67796, False)], ids=["worst_corner", "no_corner"])
def test_bounded_row_figure_is_one_of_its_corners(case, capsys, figure, passes):
    print(f"a bounded row whose run figure is {figure}")
    with case.values.open("a") as stream:
        stream.write(f"dbuf_2_tree_load_ratio,{TYP},3.94711,,layout\ndbuf_2_tree_load_ratio,{SLOW},3.67795,,layout\n")
    case.edit_report(lambda data: data["figures"].update({"spec.dbuf_2_tree_load_ratio": figure}))
    status, _ = case.write()
    assert status == (0 if passes else 1)
    if not passes:
        assert "the two come from different runs" in capsys.readouterr().err


# The tree whose commit the report names: a repository of its own, clean or with a.txt changed
@pytest.mark.parametrize("changed, place, written", [
    (False, "reports", True), (True, "reports", False), (True, "build/reports", True), (False, "build/reports", True),
], ids=["clean_into_reports", "changed_into_reports", "changed_into_build", "clean_into_build"])
def test_only_a_clean_tree_writes_into_reports(case, tmp_path, monkeypatch, capsys, changed, place, written):
    repository = committed_repository(tmp_path / "tree")
    if changed:
        (repository / "a.txt").write_text("two\n")
    monkeypatch.setattr(tree, "ROOT", repository)
    case.out = repository / place
    print(f"{'changed' if changed else 'clean'} tree, report into {place}")
    status, files = case.write()
    error = capsys.readouterr().err
    assert status == (0 if written else 1)
    if not written:
        print(error.strip())
        assert "a report in reports/ names a clean commit" in error
        assert files == {}
        return
    state = " with uncommitted changes" if changed else ""
    assert re.search(rf"At commit [0-9a-f]{{4,}}{state}, `", files["fo4.md"])
    assert re.search(rf"At commit [0-9a-f]{{4,}}{state}, `", files["area.md"])
