"""Block report tests."""

import json

import pytest

from block import report

# Row cells of the manifest, and one tap
MASTERS = ["ipv_inv_8", "ipv_inv_8", "ipv_buf_16", "ipv_dbuf_2", "ipv_dxor4_1", "ipv_tap"]


def def_text(masters=MASTERS, component_line=None):
    """A placed DEF of two rows of 130 sites at (19.2, 20.16) um."""
    lines = [
        "VERSION 5.8 ;",
        "DESIGN ipvane_block ;",
        "UNITS DISTANCE MICRONS 1000 ;",
        "DIEAREA ( 0 0 ) ( 100800 95760 ) ;",
        "ROW ROW_0 IpvaneSite 19200 20160 N DO 130 BY 1 STEP 480 0 ;",
        "ROW ROW_1 IpvaneSite 19200 25200 FS DO 130 BY 1 STEP 480 0 ;",
        f"COMPONENTS {len(masters)} ;",
    ]
    for index, master in enumerate(masters):
        lines.append(component_line or f"    - u_{index} {master} + PLACED ( {19200 + 4800 * index} 20160 ) N ;")
    lines += ["END COMPONENTS", "END DESIGN", ""]
    return "\n".join(lines)


def sta_text(corner, setup, hold):
    return "\n".join([f"block_sta: {corner} setup worst slack {setup} ns",
                      f"block_sta: {corner} hold worst slack {hold} ns", ""])


def make_build(folder, masters=MASTERS, slacks=None, taps=None, component_line=None, antennas=(0, 0)):
    """A build folder of a finished block."""
    slacks = slacks or {"typ": ("0.551", "0.166"), "slow": ("0.530", "0.100")}
    (folder / "6_final.def").write_text(def_text(masters, component_line))
    for corner, (setup, hold) in slacks.items():
        (folder / f"sta_{corner}.log").write_text(sta_text(corner, setup, hold))
    (folder / "flow_seconds").write_text("95\n")
    logs = folder / "logs"
    logs.mkdir()
    (logs / "1_synth.log").write_text("[INFO ORD-0030] Using 4 thread(s).\n"
                                      "Elapsed time: 0:01.25[h:]min:sec. CPU time: user 1.0 sys 0.1 (99%).\n")
    (logs / "5_2_route.log").write_text("[INFO ORD-0030] Using 4 thread(s).\n"
                                        "[INFO ANT-0002] Found 3 net violations.\n"
                                        "[INFO ANT-0001] Found 4 pin violations.\n"
                                        f"[INFO ANT-0002] Found {antennas[0]} net violations.\n"
                                        f"[INFO ANT-0001] Found {antennas[1]} pin violations.\n"
                                        "Elapsed time: 1:02.00[h:]min:sec. CPU time: user 9.0 sys 0.1 (99%).\n")
    record = {"limit_um": 20.0, "largest_distance_um": 12.345, "no_tie": False, "instance": "u_0",
              "master": "ipv_inv_8", "verdict": "met"}
    record.update(taps or {})
    (folder / "taps.json").write_text(json.dumps(record))
    return folder


def run(folder):
    return report.main(["--build", str(folder), "--report", str(folder / "block.md")])


def test_good_block_passes_and_reports_figures(tmp_path):
    assert run(make_build(tmp_path)) == 0
    text = (tmp_path / "block.md").read_text()
    print(text)

    # 130 sites of 0.48 um and two rows of 5.04 um, by hand
    assert "| Core | 62.40 x 10.08 um, 130 sites by 2 rows |" in text
    assert "| Die | 100.80 x 95.76 um |" in text

    # 1.25 s and 62 s
    assert "| Flow run time | 95 s, 63 s of it in the 2 steps on 4 threads |" in text
    assert "| ipv_inv_8 | 2 |" in text and "| All | 6 |" in text
    assert "| typ | 0.551 | 0.166 |" in text and "| slow | 0.530 | 0.100 |" in text
    assert "12.345 um at u_0 (ipv_inv_8), limit 20.000 um" in text
    assert "| Antenna violations after routing | 0 nets, 0 pins |" in text


@pytest.mark.parametrize("antennas, passes", [((0, 0), True), ((1, 0), False), ((0, 1), False)])
def test_antenna_violation_of_the_last_check_fails(tmp_path, antennas, passes):
    # The log's first check found violations, which repair_antennas cleared.
    assert run(make_build(tmp_path, antennas=antennas)) == (0 if passes else 1)


def test_missing_antenna_check_fails(tmp_path):
    build = make_build(tmp_path)
    (build / "logs" / "5_2_route.log").write_text("Elapsed time: 0:01.00[h:]min:sec.\n")
    assert run(build) == 2


@pytest.mark.parametrize("slacks, passes", [
    ({"typ": ("0.000", "0.000"), "slow": ("0.000", "0.000")}, True),
    ({"typ": ("-0.001", "0.100"), "slow": ("0.500", "0.100")}, False),
    ({"typ": ("0.500", "0.100"), "slow": ("-0.001", "0.100")}, False),
    ({"typ": ("0.500", "-0.001"), "slow": ("0.500", "0.100")}, False),
    ({"typ": ("0.500", "0.100"), "slow": ("0.500", "-0.001")}, False),
])
def test_negative_slack_fails_at_either_corner(tmp_path, slacks, passes):
    assert run(make_build(tmp_path, slacks=slacks)) == (0 if passes else 1)


def test_both_corners_negative_name_both(tmp_path, capsys):
    slacks = {"typ": ("-0.200", "0.100"), "slow": ("-0.100", "0.100")}
    assert run(make_build(tmp_path, slacks=slacks)) == 1
    out = capsys.readouterr().out
    assert "typ setup slack -0.200 ns" in out and "slow setup slack -0.100 ns" in out


@pytest.mark.parametrize("taps, passes", [
    ({"largest_distance_um": 20.0}, True),
    ({"largest_distance_um": 20.001}, False),
    ({"largest_distance_um": None, "no_tie": True}, False),
])
def test_tap_distance_just_past_the_limit_fails(tmp_path, taps, passes):
    assert run(make_build(tmp_path, taps=taps)) == (0 if passes else 1)


def test_missing_row_cell_fails(tmp_path, capsys):
    masters = [master for master in MASTERS if master != "ipv_dbuf_2"]
    assert run(make_build(tmp_path, masters=masters)) == 1
    assert "no instance of ipv_dbuf_2" in capsys.readouterr().out


def test_missing_timing_log_fails(tmp_path):
    build = make_build(tmp_path)
    (build / "sta_slow.log").unlink()
    assert run(build) == 2
    assert not (build / "block.md").exists()


@pytest.mark.parametrize("text", [
    "block_sta: typ setup worst slack 0.5 ns\n",
    "block_sta: typ setup worst slack abc ns\nblock_sta: typ hold worst slack 0.1 ns\n",
    "block_sta: typ setup worst slack nan ns\nblock_sta: typ hold worst slack 0.1 ns\n",
    "block_sta: typ setup worst slack 0.5 ns\nblock_sta: typ setup worst slack 0.4 ns\n",
    "block_sta: slow setup worst slack 0.5 ns\nblock_sta: typ hold worst slack 0.1 ns\n",
])
def test_garbled_timing_log_fails(tmp_path, text):
    build = make_build(tmp_path)
    (build / "sta_typ.log").write_text(text)
    assert run(build) == 2


def test_step_without_elapsed_time_fails(tmp_path):
    build = make_build(tmp_path)
    (build / "logs" / "6_report.log").write_text("Signal 11 received\n")
    assert run(build) == 2


@pytest.mark.parametrize("text", ["", "95.5\n", "-3\n"])
def test_garbled_wall_time_fails(tmp_path, text):
    build = make_build(tmp_path)
    (build / "flow_seconds").write_text(text)
    assert run(build) == 2


def test_garbled_component_fails(tmp_path):
    assert run(make_build(tmp_path, component_line="    u_0 ipv_inv_8 PLACED ;")) == 2


@pytest.mark.parametrize("old, new", [
    ("DIEAREA ( 0 0 ) ( 100800 95760 ) ;", "DIEAREA ( 0 0 ) 100800 95760 ;"),
    ("DIEAREA ( 0 0 ) ( 100800 95760 ) ;", ""),
    ("ROW ROW_1 IpvaneSite 19200 25200 FS DO 130 BY 1 STEP 480 0 ;", "ROW ROW_1 IpvaneSite 19200 25200 FS DO 130 ;"),
    ("ROW ROW_1 IpvaneSite 19200 25200 FS DO 130 BY 1 STEP 480 0 ;", ""),
    ("ROW ROW_1 IpvaneSite 19200 25200 FS DO 130 BY 1 STEP 480 0 ;",
     "ROW ROW_1 IpvaneSite 19200 25200 FS DO 129 BY 1 STEP 480 0 ;"),
])
def test_garbled_or_uneven_floorplan_fails(tmp_path, old, new):
    build = make_build(tmp_path)
    path = build / "6_final.def"
    path.write_text(path.read_text().replace(old, new))
    assert run(build) == 2


def test_missing_tap_result_fails(tmp_path):
    build = make_build(tmp_path)
    (build / "taps.json").unlink()
    assert run(build) == 2


def test_garbled_tap_result_fails(tmp_path):
    build = make_build(tmp_path)
    (build / "taps.json").write_text("{\"limit_um\": 20.0")
    assert run(build) == 2
