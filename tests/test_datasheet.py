"""Datasheet tables and plots"""

import shutil
from pathlib import Path

import pytest

from newel import datasheet
from newel.datasheet import status_word


def test_status_keeps_met_or_missed_alone():
    assert status_word("met on the schematic") == "met"
    assert status_word("missed on the schematic") == "missed"


def test_status_keeps_the_stretch_mark():
    assert status_word("met on the schematic (stretch)") == "met (stretch)"
    assert status_word("missed on the schematic (stretch)") == "missed (stretch)"


def test_status_passes_other_words_through():
    assert status_word("pending") == "pending"
    assert status_word("") == ""


@pytest.fixture
def run(case_copy):
    return case_copy("signoff_run")


def test_worst_point_is_the_least_in_both_orders(run):
    _, _, values = datasheet.load_rows(run)
    assert datasheet.worst_point(values, "hold_snm") == (234.8, "fs temp=0 vdd=1.62 vret=1.14 sample 2")
    assert datasheet.worst_point(values, "read_snm") == (303.4, "ss temp=0 vdd=1.62 vret=1.14 sample 1")


def test_worst_point_of_an_absent_row_fails(run):
    _, _, values = datasheet.load_rows(run)
    with pytest.raises(RuntimeError):
        datasheet.worst_point(values, "write_margin")


def test_run_folder_follows_the_point():
    assert datasheet.run_folder(Path("r"), "macro", "tt sample 2") == Path("r/spec/macro/tt_sample_2")
    assert datasheet.run_folder(Path("r"), "cell_margins", "ss temp=0 vret=1.14 sample 1") == \
        Path("r/spec/cell_margins/ss_temp_0_vret_1.14_sample_1")


def test_characteristics_hold_every_row_and_judged_die(run):
    text = datasheet.characteristics(run, "a test run")
    assert "Figures from a test run, with the column and the replica extracted" in text
    assert "whose kit cells carry no layout parasitics, and the trim from the model. The run's verdict: OPEN." in text
    assert "     - 75.64\n     - uA\n     - tt sample 1\n     - missed" in text
    assert "   * - ss sample 2\n     - 4\n     - 4.605\n     - 4.221\n     - 8.3" in text
    assert "tt vdd" not in text


def test_a_die_without_its_figures_fails(run):
    (run / "spec" / "macro" / "tt_sample_2" / "command.log").write_text("access_ns = 2.4\n")
    with pytest.raises(RuntimeError):
        datasheet.die_figures(run)


def test_plots_are_written(run, tmp_path):
    for plot, name in ((datasheet.plot_butterfly, "butterfly.png"), (datasheet.plot_sense_delay, "sense.png"),
                       (datasheet.plot_access_current, "access.png")):
        plot(run, tmp_path / name)
        assert (tmp_path / name).stat().st_size > 1000


def test_a_missing_butterfly_fails(run, tmp_path):
    shutil.rmtree(run / "spec" / "cell_margins" / "fs_temp_0_vdd_1.62_vret_1.14_sample_2")
    with pytest.raises(RuntimeError):
        datasheet.plot_butterfly(run, tmp_path / "butterfly.png")


def test_results_go_between_the_markers(tmp_path):
    page = tmp_path / "page.rst"
    page.write_text(f"Head\n\n{datasheet.RST_START}\n\nold\n\n{datasheet.RST_END}\n\nTail\n")
    datasheet.write_between(page, "new")
    assert page.read_text() == f"Head\n\n{datasheet.RST_START}\n\nnew\n\n{datasheet.RST_END}\n\nTail\n"
    page.write_text("no markers\n")
    with pytest.raises(RuntimeError):
        datasheet.write_between(page, "new")


def test_round_trips_with_and_without_a_wake_up(run):
    trips = datasheet.round_trips(run)
    assert trips["ss sample 1"]["wakeup_ns"] == 415.7 and trips["fs sample 2"]["wakeup_ns"] is None
    text = datasheet.characteristics(run, "a test run")
    assert "   * - fs sample 2\n     - 2\n     - not reached\n     - 575.0" in text
    assert "   * - ss sample 1\n     - 0\n     - 415.7\n     - 575.0\n     - 19\n     - 773" in text


def test_no_round_trip_fails(run):
    shutil.rmtree(run / "spec" / "round_trip")
    with pytest.raises(RuntimeError):
        datasheet.characteristics(run, "a test run")
