"""Liberty writer tests."""

import json
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from char import liberty
from tests.paths import ROOT

CASES = ROOT / "tests" / "cases" / "char"
CORNER = "typ_1p20V_25C"


def copy_cases(tmp_path):
    folder = tmp_path / "char"
    shutil.copytree(CASES, folder)
    return folder / CORNER


def write(folder, out):
    target, names = liberty.write_corner(folder, out)
    print(f"wrote {', '.join(names)} to {target}")
    return target


def cases():
    return {path.stem: json.loads(path.read_text()) for path in sorted((CASES / CORNER).glob("*.json"))}


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    return write(CASES / CORNER, tmp_path_factory.mktemp("lib"))


@pytest.fixture(scope="module")
def library(written):
    return parse_liberty(written.read_text())


def values(group, key):
    return group.get_array(key).tolist()


def test_header_names_generator_and_inputs(written):
    lines = written.read_text().splitlines()
    print(lines[:2])
    assert lines[0].startswith("/* Written by python -m char.liberty from ")
    assert "Inputs: ipv_test_dbuf.json ipv_test_inv.json ipv_test_tap.json */" in lines[1]


def test_units_thresholds_and_conditions(library):
    print(f"library {library.args[0]}")
    assert library.args == ["ipvane_typ_1p20V_25C"]
    assert library["delay_model"] == "table_lookup"
    for key, unit in (("time_unit", "1ns"), ("voltage_unit", "1V"), ("current_unit", "1uA"),
                      ("leakage_power_unit", "1pW"), ("pulling_resistance_unit", "1kohm")):
        assert library[key].value == unit
    assert library["capacitive_load_unit"] == [1, "pf"]
    for edge in ("rise", "fall"):
        assert library[f"input_threshold_pct_{edge}"] == 50
        assert library[f"output_threshold_pct_{edge}"] == 50
        assert library[f"slew_lower_threshold_pct_{edge}"] == 20
        assert library[f"slew_upper_threshold_pct_{edge}"] == 80
    assert (library["nom_voltage"], library["nom_temperature"], library["nom_process"]) == (1.2, 25, 1)
    assert sorted(library.get_attributes("voltage_map"), key=str) == [["VDD", 1.2], ["VSS", 0]]
    conditions = library.get_group("operating_conditions", CORNER)
    assert (conditions["voltage"], conditions["temperature"]) == (1.2, 25)
    assert library["default_operating_conditions"] == CORNER


def test_templates(library):
    delay = library.get_group("lu_table_template", "delay_2x2")
    power = library.get_group("power_lut_template", "power_2x2")
    assert delay["variable_1"] == "input_net_transition"
    assert power["variable_1"] == "input_transition_time"
    assert delay["variable_2"] == power["variable_2"] == "total_output_net_capacitance"

    # The slew axis, and the least of the loads 0.001 to 0.2 (inverter) and 0.001 to 0.1 pF (buffer)
    for group in (delay, power):
        print(f"{group.args[0]}: {values(group, 'index_1')} x {values(group, 'index_2')}")
        assert values(group, "index_1") == [[0.02, 1.1]]
        assert values(group, "index_2") == [[0.001, 0.1]]


def test_template_indices_keep_to_no_input_order():
    inverter, buffer = cases()["ipv_test_inv"], cases()["ipv_test_dbuf"]
    for cells in ([inverter, buffer], [buffer, inverter]):
        groups = {group.args[0]: group for group in liberty.templates(cells)}
        assert values(groups["delay_2x2"], "index_2") == values(groups["power_2x2"], "index_2") == [[0.001, 0.1]]


def test_constraint_templates_carry_the_least_indices_in_either_order():
    setups = [{"type": "setup_rising", "index_1": [0.01, 0.2], "index_2": [0.01, 0.1]},
              {"type": "setup_rising", "index_1": [0.01, 0.1], "index_2": [0.02, 0.2]}]
    widths = [{"type": "min_pulse_width", "index_1": [0.02, 0.2]},
              {"type": "min_pulse_width", "index_1": [0.01, 0.3]}]
    for entries in (setups + widths, (setups + widths)[::-1]):
        groups = {group.args[0]: group for group in liberty.templates([{"arcs": [], "constraints": entries}])}
        setup, width = groups["constraint_2x2"], groups["width_2"]
        print(f"setup {values(setup, 'index_1')} x {values(setup, 'index_2')}, width {values(width, 'index_1')}")
        assert (setup["variable_1"], setup["variable_2"]) == ("constrained_pin_transition", "related_pin_transition")
        assert values(setup, "index_1") == [[0.01, 0.1]] and values(setup, "index_2") == [[0.02, 0.2]]
        assert values(width, "index_1") == [[0.01, 0.3]] and "index_2" not in width


def test_cells_sorted_with_supply_pins(library):
    names = [cell.args[0] for cell in library.get_groups("cell")]
    print(f"cells {names}")
    assert names == ["ipv_test_dbuf", "ipv_test_inv", "ipv_test_tap"]
    for cell in library.get_groups("cell"):
        supplies = {pin.args[0]: pin["pg_type"] for pin in cell.get_groups("pg_pin")}
        assert supplies == {"VDD": "primary_power", "VSS": "primary_ground"}


def test_tap_has_area_and_supplies_only(library):
    tap = library.get_group("cell", "ipv_test_tap")
    assert tap["area"] == 2.4192
    assert [group.group_name for group in tap.groups] == ["pg_pin", "pg_pin"]
    assert [attribute.name for attribute in tap.attributes] == ["area"]


def test_inverter_values(library):
    data = cases()["ipv_test_inv"]
    cell = library.get_group("cell", "ipv_test_inv")

    # Leakage: the mean of the states, by hand (81.5 + 42.25) / 2
    print(f"cell_leakage_power {cell['cell_leakage_power']}")
    assert cell["cell_leakage_power"] == 61.875
    states = {group["when"].value: group["value"] for group in cell.get_groups("leakage_power")}
    assert states == {"A": 81.5, "!A": 42.25}

    # Pins
    pin_a, pin_y = cell.get_group("pin", "A"), cell.get_group("pin", "Y")
    assert (pin_a["direction"], pin_a["capacitance"], pin_a["rise_capacitance"], pin_a["fall_capacitance"],
            pin_a["max_transition"]) == ("input", 0.0031, 0.0032, 0.003, 1.1)
    assert (pin_y["direction"], pin_y["function"].value, pin_y["max_capacitance"]) == ("output", "!A", 0.2)
    assert "complementary_pin" not in pin_y

    # Tables keep rows on index_1 (slew) and columns on index_2 (load)
    arc = data["arcs"][0]
    timing = pin_y.get_group("timing")
    assert (timing["related_pin"].value, timing["timing_sense"], timing["timing_type"]) == \
        ("A", "negative_unate", "combinational")
    for key in liberty.DELAY_TABLES:
        table = timing.get_group(key)
        assert table.args == ["delay_2x2"]
        assert values(table, "index_1") == [arc["index_1"]]
        assert values(table, "index_2") == [arc["index_2"]]
        assert values(table, "values") == arc[key]
    power = pin_y.get_group("internal_power")
    assert power["related_pin"].value == "A"
    for key in liberty.POWER_TABLES:
        assert power.get_group(key).args == ["power_2x2"]
        assert values(power.get_group(key), "values") == arc[key]


def test_differential_pairs(library):
    cell = library.get_group("cell", "ipv_test_dbuf")
    partners = {pin.args[0]: pin["complementary_pin"].value for pin in cell.get_groups("pin")}
    print(f"complementary pins {partners}")
    assert partners == {"A": "AB", "AB": "A", "Q": "QB", "QB": "Q"}
    arcs = {(pin.args[0], timing["related_pin"].value, timing["timing_sense"])
            for pin in cell.get_groups("pin") for timing in pin.get_groups("timing")}
    assert arcs == {("Q", "A", "positive_unate"), ("QB", "AB", "positive_unate")}


def test_rebuild_is_identical_whatever_the_json_order(tmp_path, written):
    folder = copy_cases(tmp_path)
    path = folder / "ipv_test_dbuf.json"
    data = json.loads(path.read_text())
    data["arcs"].reverse()
    data["leakage"].reverse()
    path.write_text(json.dumps(dict(reversed(list(data.items())))))
    rebuilt = write(folder, tmp_path / "lib")
    old, new = written.read_text().splitlines(), rebuilt.read_text().splitlines()
    assert old[1:] == new[1:]
    assert old[0].replace(str(CASES), "") == new[0].replace(str(tmp_path / "char"), "")


def test_opensta_reads_without_warning(written, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {written}\nreport_lib_cell ipvane_{CORNER}/ipv_test_dbuf\nexit\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          timeout=60)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    assert "Warning" not in done.stdout + done.stderr and "Error" not in done.stdout + done.stderr
    assert "A -> Q" in done.stdout and "AB -> QB" in done.stdout


def test_yosys_reads(written):
    done = subprocess.run(["yosys", "-p", f"read_liberty -lib {written}"], capture_output=True, text=True, timeout=60)
    print(done.stdout[-400:] + done.stderr)
    assert done.returncode == 0
    assert "Imported 3 cell types" in done.stdout
    assert "Warning" not in done.stdout + done.stderr


# Garbled inputs: each edits a copy of one case, and the message it must give
def drop(key):
    def edit(data):
        del data[key]
    return edit


def arc_edit(function):
    def edit(data):
        function(data["arcs"][0])
    return edit


def pin_edit(pin, key, value):
    def edit(data):
        data["pins"][pin][key] = value
    return edit


GARBLED = {
    "missing_area": ("ipv_test_inv", drop("area"), "missing key 'area'"),
    "missing_table": ("ipv_test_inv", arc_edit(lambda arc: arc.pop("cell_fall")), "missing key 'cell_fall'"),
    "missing_row": ("ipv_test_inv", arc_edit(lambda arc: arc["rise_power"].pop()), "rise_power: expected 2 rows"),
    "short_row": ("ipv_test_inv", arc_edit(lambda arc: arc["cell_rise"][1].pop()), "cell_rise: row 1 does not"),
    "descending_index": ("ipv_test_inv", arc_edit(lambda arc: arc["index_1"].reverse()),
                         "index_1: not ascending at entry 1"),
    "equal_index": ("ipv_test_inv", arc_edit(lambda arc: arc["index_2"].__setitem__(1, arc["index_2"][0])),
                    "index_2: not ascending at entry 1"),
    "nan_value": ("ipv_test_inv", arc_edit(lambda arc: arc["cell_fall"][0].__setitem__(1, float("nan"))),
                  r"cell_fall\[0\]\[1\]: nan is not a finite number"),
    "zero_transition": ("ipv_test_inv", arc_edit(lambda arc: arc["fall_transition"][0].__setitem__(0, 0.0)),
                        r"fall_transition\[0\]\[0\]: 0.0 is not above 0"),
    "text_capacitance": ("ipv_test_inv", pin_edit("A", "capacitance", "0.003"), "'0.003' is not a number"),
    "negative_leakage": ("ipv_test_inv", lambda data: data["leakage"][0].__setitem__("value", -0.001),
                         "leakage 0: value: -0.001 is below 0"),
    "unknown_function_pin": ("ipv_test_inv", pin_edit("Y", "function", "!B"), "names B, which is no input pin"),
    "garbled_function": ("ipv_test_inv", pin_edit("Y", "function", "!(A"), "'!\\(A' is no Liberty expression"),
    "output_without_arc": ("ipv_test_dbuf", lambda data: data["arcs"].pop(), "output Q has no arc"),
    "pair_not_named_back": ("ipv_test_dbuf", pin_edit("AB", "complementary", None), "does not name A back"),
    "wrong_corner": ("ipv_test_inv", lambda data: data["corner"].__setitem__("name", "slow_1p08V_125C"),
                     "differs from the folder typ_1p20V_25C"),
    "no_leakage_states": ("ipv_test_inv", lambda data: data.__setitem__("leakage", []),
                          "expected one entry per legal input state"),
    "second_slew_axis": ("ipv_test_inv", arc_edit(lambda arc: arc.__setitem__("index_1", [0.02, 1.2])),
                         "the library has one slew axis"),
    "max_transition_off_axis": ("ipv_test_dbuf", pin_edit("AB", "max_transition", 1.0),
                                "AB has max_transition 1.0, not the last slew 1.1"),
    "max_capacitance_past_table": ("ipv_test_inv", pin_edit("Y", "max_capacitance", 0.200001),
                                   "max_capacitance 0.200001 pF lies outside the table's loads 0.001 to 0.2 pF"),
    "max_capacitance_below_table": ("ipv_test_inv", pin_edit("Y", "max_capacitance", 0.000999),
                                    "max_capacitance 0.000999 pF lies outside"),
}


# An output transition at max_capacitance against the inputs' max_transition (1.1 ns): each slowest
# figure exactly at the limit, and one Liberty step (1e-6 ns) past it in the rise and then the fall table.
# At the last load 0.2 pF the figure is the table's. Halfway between the loads, at 0.1005 pF, it is the mean
# of the row by hand: (0.0085 + 2.1915) / 2 = 1.1 ns in the rise row, (0.0071 + 2.1929) / 2 in the fall row.
SLOWEST = {
    "rise_at_limit": ("rise_transition", 1.1, 0.2, None),
    "rise_just_past": ("rise_transition", 1.100001, 0.2,
                       "transition 1.100001 ns at max_capacitance 0.2 pF exceeds"),
    "fall_at_limit": ("fall_transition", 1.1, 0.2, None),
    "fall_just_past": ("fall_transition", 1.100001, 0.2,
                       "transition 1.100001 ns at max_capacitance 0.2 pF exceeds"),
    "rise_interpolated_at_limit": ("rise_transition", 2.1915, 0.1005, None),
    "rise_interpolated_just_past": ("rise_transition", 2.191502, 0.1005,
                                    "transition 1.100001 ns at max_capacitance 0.1005 pF exceeds"),
    "fall_interpolated_at_limit": ("fall_transition", 2.1929, 0.1005, None),
    "fall_interpolated_just_past": ("fall_transition", 2.192902, 0.1005,
                                    "transition 1.100001 ns at max_capacitance 0.1005 pF exceeds"),
}


@pytest.mark.parametrize("case", list(SLOWEST))
def test_output_slew_within_every_max_transition(tmp_path, case):
    key, value, load, message = SLOWEST[case]
    print(f"{case}: ipv_test_inv {key} {value} ns at the last load, max_capacitance {load} pF")
    folder = copy_cases(tmp_path)
    path = folder / "ipv_test_inv.json"
    data = json.loads(path.read_text())
    data["arcs"][0][key][0][-1] = value
    data["pins"]["Y"]["max_capacitance"] = load
    path.write_text(json.dumps(data))
    if message is None:
        assert write(folder, tmp_path / "lib").exists()
    else:
        with pytest.raises(liberty.LibertyError, match=message):
            liberty.write_corner(folder, tmp_path / "lib")


def test_default_max_transition_is_the_last_slew(library):
    print(f"default_max_transition {library['default_max_transition']}")
    assert library["default_max_transition"] == 1.1


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_input_writes_nothing(tmp_path, name):
    cell, edit, message = GARBLED[name]
    folder = copy_cases(tmp_path)
    path = folder / f"{cell}.json"
    data = json.loads(path.read_text())
    edit(data)
    path.write_text(json.dumps(data))
    out = tmp_path / "lib"
    out.mkdir()
    (out / f"ipvane_{CORNER}.lib").write_text("stale\n")
    with pytest.raises(liberty.LibertyError, match=message) as error:
        liberty.write_corner(folder, out)
    print(f"{name}: {error.value}")
    assert list(out.iterdir()) == []


def test_zero_leakage_state_is_accepted(tmp_path):
    folder = copy_cases(tmp_path)
    path = folder / "ipv_test_inv.json"
    data = json.loads(path.read_text())
    data["leakage"][0]["value"] = 0.0
    path.write_text(json.dumps(data))
    print("a leakage state of exactly 0 pW")
    assert write(folder, tmp_path / "lib").exists()


@pytest.mark.parametrize("damage", ["truncated", "empty"])
def test_unreadable_json_writes_nothing(tmp_path, damage):
    folder = copy_cases(tmp_path)
    path = folder / "ipv_test_dbuf.json"
    path.write_text(path.read_text()[:200] if damage == "truncated" else "")
    with pytest.raises(liberty.LibertyError, match="ipv_test_dbuf.json: not a JSON file") as error:
        liberty.write_corner(folder, tmp_path / "lib")
    print(f"{damage}: {error.value}")
    assert not (tmp_path / "lib").exists()


def test_command_writes_found_corners_and_fails_on_a_missing_one(tmp_path, capsys):
    folder = copy_cases(tmp_path)
    out = tmp_path / "lib"
    status = liberty.main(["--char", str(folder.parent), "--out", str(out)])
    printed = capsys.readouterr().out
    print(printed)
    assert status == 1
    assert "slow_1p08V_125C: no folder" in printed
    assert sorted(path.name for path in out.iterdir()) == [f"ipvane_{CORNER}.lib"]


def slow_copy(folder, slews=None):
    """The cases copied to the slow corner's folder, on other slews where given."""
    slow = folder.parent / "slow_1p08V_125C"
    slow.mkdir()
    for path in folder.glob("*.json"):
        data = json.loads(path.read_text())
        data["corner"] = {"name": "slow_1p08V_125C", "process": "ss", "vdd": 1.08, "temp": 125}
        for arc in data["arcs"] if slews else []:
            arc["index_1"] = slews
        (slow / path.name).write_text(json.dumps(data))


def test_corners_on_different_slew_axes_write_nothing(tmp_path, capsys):
    folder = copy_cases(tmp_path)
    slow_copy(folder, [0.01, 1.1])
    out = tmp_path / "lib"
    status = liberty.main(["--char", str(folder.parent), "--out", str(out)])
    printed = capsys.readouterr().out
    print(printed)
    assert status == 1 and "different slew axes" in printed
    assert list(out.iterdir()) == []


def test_command_writes_both_corners(tmp_path):
    folder = copy_cases(tmp_path)
    slow_copy(folder)
    out = tmp_path / "lib"
    assert liberty.main(["--char", str(folder.parent), "--out", str(out)]) == 0
    library = parse_liberty((out / "ipvane_slow_1p08V_125C.lib").read_text())
    print(f"slow corner at {library['nom_voltage']} V, {library['nom_temperature']} C")
    assert (library["nom_voltage"], library["nom_temperature"]) == (1.08, 125)
    assert ["VDD", 1.08] in library.get_attributes("voltage_map")
