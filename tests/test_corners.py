"""Corner-crossing table."""

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(os.path.dirname(__file__), "cases")

# load the generator from doc/, which is no package
SPEC = importlib.util.spec_from_file_location("corners_table", os.path.join(ROOT, "doc", "corners_table.py"))
corners_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(corners_table)
Run, RunError = corners_table.Run, corners_table.RunError

SF = (("vdd", "0.45"),)
KNOWN = [
    Run("trip", "sf_cold", SF, True),
    Run("lut", "sf_cold", SF, True),
    Run("drv", "sf_cold", SF, True),
    Run("follow", "sf_cold", SF, True),
    Run("trip", "ss_cold", (), True),
    Run("trip", "ss_cold", (("tri", "64m"),), True),
    Run("follow", "ff_hot_cap_high", (), False),
]


@pytest.fixture(autouse=True)
def no_runs(tmp_path, monkeypatch):
    """Keep the project's own build/crossings out of every test."""
    monkeypatch.setattr(corners_table, "ROOT", str(tmp_path))


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def result(run, log):
    try:
        return corners_table.figures(log, run)
    except RunError as error:
        return error


def config_corners():
    return corners_table.corners(os.path.join(ROOT, corners_table.CONFIG))


def test_line_gives_its_figures():
    run = Run("follow", "sf_cold", SF, True)
    found = corners_table.figures(case("corners_follow_sf_cold_vdd0.45.log"), run)
    assert found["err_mv"] == pytest.approx(2.5845)
    assert found["f_lc_khz"] == pytest.approx(44.709)
    # figures printed as none are left out
    assert "edge_a" not in found


def test_range_is_read_and_not_judged():
    run = Run("follow", "sf_cold", (("vdd", "0.55"),), True)
    found = corners_table.figures(case("corners_follow_range.log"), run)
    assert found["edge_a"] == (1.9653e-05, 1.9655e-05)
    assert corners_table.follow_rows("c", found, "r")[0].met == "met"
    found["err_mv"] = (1.0, 30.0)
    row = corners_table.follow_rows("c", found, "r")[0]
    assert (row.figure, row.met) == ("printed more than once: err_mv = 1..30", "not met")


def test_garbled_line_fails():
    with pytest.raises(RunError, match="garbled"):
        corners_table.figures(case("corners_garbled.log"), Run("follow", "sf_cold", SF, True))


def test_refused_run_fails_with_signoffs_words():
    with pytest.raises(RunError, match="exited 2: SIGNOFF ERROR.*rail_sense"):
        corners_table.figures(case("corners_lut_sf_cold_vdd0.45.log"), Run("lut", "sf_cold", SF, True))


def test_missing_line_fails():
    log = case("corners_trip_ss_cold.log").replace("trip ss_cold:", "tripss_cold:")
    with pytest.raises(RunError, match="0 figure lines"):
        corners_table.figures(log, Run("trip", "ss_cold", (), True))


def test_line_of_another_supply_fails():
    with pytest.raises(RunError, match="figure line for vdd=0.45"):
        corners_table.figures(case("corners_follow_sf_cold_vdd0.45.log"), Run("follow", "sf_cold", (("vdd", "0.55"),), True))


def test_second_line_fails():
    log = case("corners_follow_sf_cold_vdd0.45.log")
    first = log.splitlines()[0]
    with pytest.raises(RunError, match="2 figure lines"):
        corners_table.figures(f"{first}\n{log}", Run("follow", "sf_cold", SF, True))


def test_failed_exit_fails():
    with pytest.raises(RunError, match="exited 1"):
        corners_table.figures(case("corners_ngspice_error.log"), Run("trip", "tt", (), True))


def test_missing_exit_status_fails():
    log = case("corners_trip_ss_cold.log").replace("corners_table: signoff exited 0 after 3.0 s\n", "")
    with pytest.raises(RunError, match="no exit status"):
        corners_table.figures(log, Run("trip", "ss_cold", (), True))


def test_missed_crossing_is_a_row_that_says_so():
    run = Run("trip", "fs_hot", (("vdd", "0.55"),), True)
    found = corners_table.rows({run: result(run, case("corners_trip_missed.log"))}, config_corners())
    assert len(found) == 1
    assert found[0].figure == "not printed: trip_rise_mv, trip_rise_frac"
    assert found[0].met == "not met"


def test_trip_outside_the_window_is_not_met():
    row = corners_table.trip_rows("c", {"trip_rise_mv": 60.0, "trip_rise_frac": 0.12}, "r")[0]
    assert row.met == "not met"
    assert "trip_fall not printed" in row.figure


def test_lut_error_is_not_met():
    assert corners_table.lut_rows("c", {"errors": 1.0}, "r")[0].met == "not met"


def test_drive_needs_both_currents():
    figures = {"idrv_up_mid_na": 5.0, "idrv_down_mid_na": 4.0, "idrv_up_lo_na": 5.0, "idrv_down_lo_na": 4.0, "idrv_up_hi_na": 5.0}
    found = corners_table.drv_rows("c", figures, "r")
    assert [row.met for row in found] == ["met", "met", "not met"]
    assert found[2].figure == "out at vdd/2 + 60 mV: not printed: idrv_down_hi_na"


def test_known_table():
    results = {run: result(run, case(f"corners_{corners_table.name(run)}.log")) for run in KNOWN}
    found = corners_table.rows(results, config_corners())
    assert corners_table.table(found) == case("corners_table.md")


def test_stale_layout_is_said():
    run = Run("follow", "ff_hot_cap_high", (), False)
    found = corners_table.rows({run: {"err_mv": 3.0}}, config_corners(), "GDS older than cells/fi_stage.spice")
    assert found[0].condition.endswith("cap and res high (GDS older than cells/fi_stage.spice)")


def test_plan_covers_every_crossing():
    runs = corners_table.plan()
    assert len(runs) == len(set(runs)) == 10 * 4 + 3 + 1 + 2
    names = config_corners()
    assert all(run.corner in names for run in runs)


def test_wiring_corner_without_kit_parts_says_so(tmp_path):
    run = Run("follow", "ff_hot_cap_high", (), False)
    netlists = tmp_path / corners_table.RUNS / corners_table.name(run) / "netlists"
    netlists.mkdir(parents=True)
    (netlists / "digota.spice").write_text("X0 out m pu vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5\nCw0 fm fp 1.2e-15\n")
    found = corners_table.rows({run: {"err_mv": 3.0}}, config_corners())
    assert found[0].figure.endswith("leave its extracted wire capacitors as they are")
    (netlists / "digota.spice").write_text("C0 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n")
    assert "leave" not in corners_table.rows({run: {"err_mv": 3.0}}, config_corners())[0].figure
