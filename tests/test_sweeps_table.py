"""Datasheet sweep tables."""

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(os.path.dirname(__file__), "cases")

# load the generator from doc/, which is no package
SPEC = importlib.util.spec_from_file_location("sweeps_table", os.path.join(ROOT, "doc", "sweeps_table.py"))
sweeps_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sweeps_table)
SweepError, Log, Range = sweeps_table.SweepError, sweeps_table.Log, sweeps_table.Range

CORNERS = sweeps_table.corners(os.path.join(ROOT, sweeps_table.CONFIG))
LIMITS = sweeps_table.limit_rows(os.path.join(ROOT, sweeps_table.LIMITS))


@pytest.fixture(autouse=True)
def no_runs(tmp_path, monkeypatch):
    """Keep the project's own build/sweeps out of every test."""
    monkeypatch.setattr(sweeps_table, "ROOT", str(tmp_path))


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def log_of(figures, status=0):
    return Log(figures, status, "extracted", "build/sweeps/x/spec", {})


def test_range_log_gives_its_figures():
    log = sweeps_table.parse_log(case("sweeps_range.log"))
    assert (log.status, log.netlist) == (0, "extracted")
    assert log.figures[("range", "tt", (), False)]["err_10_mv"] == pytest.approx(49.768)
    assert log.figures[("range", "ff_hot", (), False)]["err_mv"] == pytest.approx(117.6)
    assert log.figures[("range", "ss_cold", (), False)]["err_70_mv"] == pytest.approx(-7.581)
    assert log.figures[("range", "sf_hot", (), False)]["edge_a"] == Range(1.7238e-05, 1.724e-05, None)
    assert log.figures[("range", "tt", (), False)]["edge_a"] == pytest.approx(1.2418e-05)


def test_range_rows_judge_each_level():
    log = sweeps_table.parse_log(case("sweeps_range.log"))
    rows = sweeps_table.range_rows(log, CORNERS, ["tt"], LIMITS)
    assert len(rows) == 9
    assert (rows[0].figure, rows[0].met) == ("err +49.8 mV", "not met")
    assert (rows[4].figure, rows[4].met) == ("err +0.827 mV", "met")
    assert rows[1].figure.startswith("not printed") and rows[1].met == "not met"
    assert "input 0.1 vdd (50 mV)" in rows[0].condition and "extracted" in rows[0].condition


@pytest.mark.parametrize("first, last, met", [(-30.0, 10.0, ["not met", "met"]), (10.0, -30.0, ["met", "not met"]),
                                              (-24.0, 26.0, ["met", "not met"]), (26.0, -24.0, ["not met", "met"])])
def test_range_limit_holds_both_signs(first, last, met):
    figures = {f"err_{share}_mv": 1.0 for share in range(10, 100, 10)}
    figures["err_10_mv"], figures["err_90_mv"] = first, last
    rows = sweeps_table.range_rows(log_of({("range", "tt", (), False): figures}), CORNERS, ["tt"], LIMITS)
    assert [rows[0].met, rows[8].met] == met


def test_garbled_value_fails():
    with pytest.raises(SweepError, match="garbled value '7.7x97'"):
        sweeps_table.parse_log(case("sweeps_garbled.log"))


def test_unread_line_fails():
    with pytest.raises(SweepError, match="unread line"):
        sweeps_table.parse_log("Traceback (most recent call last):\n" + case("sweeps_idd.log"))


def test_missing_or_doubled_exit_status_fails():
    text = case("sweeps_range.log")
    with pytest.raises(SweepError, match="0 exit status lines"):
        sweeps_table.parse_log(text.replace("sweeps: signoff exited 0\n", ""))
    with pytest.raises(SweepError, match="2 exit status lines"):
        sweeps_table.parse_log(text + "sweeps: signoff exited 0\n")


def test_second_line_of_a_run_fails():
    text = case("sweeps_range.log")
    with pytest.raises(SweepError, match="second line"):
        sweeps_table.parse_log(text.splitlines()[0] + "\n" + text)


def test_missing_log_gives_unmet_rows():
    log = sweeps_table.read_log("idd")
    assert isinstance(log, SweepError)
    rows = sweeps_table.idd_rows(log, CORNERS, ["tt", "ss_cold"], LIMITS)
    assert [row.met for row in rows] == ["not met", "not met"]
    assert all("no log build/sweeps/idd.log" in row.figure for row in rows)


def test_failed_exit_that_names_no_run_fails():
    with pytest.raises(SweepError, match="exited 1 and names no failed run"):
        sweeps_table.parse_log(case("sweeps_range.log").replace("exited 0", "exited 1"))


def test_failed_run_is_a_row_with_its_reason():
    log = sweeps_table.parse_log(case("sweeps_idd.log"))
    assert log.status == 1
    rows = sweeps_table.idd_rows(log, CORNERS, ["fs_cold", "tt"], LIMITS)
    assert rows[0].met == "not met"
    assert rows[0].figure == ("run failed: the post of bench idd exited with 1: "
                              "idd: output still moves 14.8 mV over the 20 cycles before 0.0006933 s")
    assert rows[1].met == "met"


def test_idd_limit_at_tt_only():
    text = case("sweeps_idd.log")
    log = sweeps_table.parse_log("".join(line for line in text.splitlines(True) if not line.startswith("idd sf_cold")))
    rows = sweeps_table.idd_rows(log, CORNERS, ["tt", "ss_cold", "ff_hot", "sf_cold"], LIMITS)
    assert (rows[0].figure, rows[0].met) == ("idd 172 nA, limit cycle 961 kHz", "met")
    assert (rows[1].figure, rows[1].met) == ("idd 7.1 nA, limit cycle 47.8 kHz", "no limit")
    assert (rows[2].figure, rows[2].met) == ("idd 1151 nA, limit cycle 4886 kHz", "no limit")
    assert rows[3].figure == "not printed: no line for this run in the log" and rows[3].met == "not met"
    over = log_of({("idd", "tt", (), False): {"idd_na": 250.0}})
    assert sweeps_table.idd_rows(over, CORNERS, ["tt"], LIMITS)[0].met == "not met"


def test_load_rows_read_the_swept_load():
    log = sweeps_table.parse_log(case("sweeps_load.log"))
    rows = sweeps_table.load_rows(log, CORNERS, ["ss_cold"], ["2p", "5p", "10p", "1p"], LIMITS)
    step, phases = rows[:4], rows[4:]
    assert step[0].figure.startswith("run failed: the post of bench step exited with 1: step: raw ripple")
    assert [(row.figure, row.met) for row in step[1:]] == [("overshoot 622 %", "not met"), ("overshoot 15 %", "met"),
                                                           ("not printed: no line for this run in the log", "not met")]
    assert step[0].run == "build/sweeps/load/spec/step/ss_cold_cload_2p"
    assert [(row.figure, row.met) for row in phases[1:3]] == [("overshoot 684 %", "not met"), ("overshoot 111 %", "not met")]


def write_samples(root, corner, values):
    for index, value in enumerate(values, 1):
        folder = root / "build/sweeps/offset/spec/offset" / f"{corner}_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"offset_mv = {value}\n")


def test_offset_mean_and_sigma(tmp_path):
    write_samples(tmp_path, "ss_cold", [-2, 1, 3, 4])
    log = sweeps_table.parse_log(case("sweeps_offset.log"))
    rows = sweeps_table.offset_rows(log, CORNERS, ["ss_cold"], 4, LIMITS)
    assert rows[0].figure == "mean +1.5 mV, sigma 2.65 mV (-2 to +4 mV)"
    assert rows[0].met == "no limit"


def test_offset_missing_sample_fails(tmp_path):
    write_samples(tmp_path, "ss_cold", [-2, 1, 3])
    log = sweeps_table.parse_log(case("sweeps_offset.log"))
    row = sweeps_table.offset_rows(log, CORNERS, ["ss_cold"], 4, LIMITS)[0]
    assert row.met == "not met" and "no build/sweeps/offset/spec/offset/ss_cold_sample_4/post.log" in row.figure


def test_offset_garbled_sample_fails(tmp_path):
    write_samples(tmp_path, "ss_cold", [-2, 1, "3.x", 4])
    log = sweeps_table.parse_log(case("sweeps_offset.log"))
    row = sweeps_table.offset_rows(log, CORNERS, ["ss_cold"], 4, LIMITS)[0]
    assert row.met == "not met" and "sample 3" in row.figure


def test_offset_samples_that_disagree_with_the_log_fail(tmp_path):
    write_samples(tmp_path, "ss_cold", [-2, 1, 3, 8])
    log = sweeps_table.parse_log(case("sweeps_offset.log"))
    row = sweeps_table.offset_rows(log, CORNERS, ["ss_cold"], 4, LIMITS)[0]
    assert row.met == "not met" and row.figure.startswith("samples disagree with the log")
