"""Trim carry record"""

import pytest

from newel import blocks, trim_carry

HEADER = "* tt\n.param MC_MM_SWITCH=0\n.option seed=1 reltol=1e-3\n.temp 25\n.param vdd=1.8\n.param vret=1.2\n"


@pytest.fixture
def run(case_copy):
    return case_copy("trim_carry_run")


def corner_log(run, corner):
    return run / corner / "spec" / "trim_carry" / corner / "command.log"


def test_condition_moves_supply_and_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    setting = blocks.Setting(tmp_path, header, tmp_path / "cells.spice", 1.8, "tt")
    moved = trim_carry.condition(setting, 1.98, 70)
    text = moved.header_path.read_text()
    assert ".temp 70\n" in text and ".param vdd=1.98\n" in text
    assert ".temp 25" not in text and "vdd=1.8\n" not in text and ".param vret=1.2" in text
    assert moved.vdd == 1.98 and moved.header_path.parent != header.parent


def test_condition_needs_a_temperature_line(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace(".temp 25\n", ""))
    with pytest.raises(RuntimeError):
        trim_carry.condition(blocks.Setting(tmp_path, header, tmp_path / "cells.spice", 1.8, "tt"), 1.62, 0)


def test_judge_takes_the_first_pass_from_the_model(tmp_path):
    parameters = blocks.Parameters(sense_ps={code: 100 * (code + 1) for code in range(8)}, development_ps=[250, 310, 120],
                                   capture_ps=29, clk_to_rwl_ps=1700, sae_to_dout_ps=300)
    (tmp_path / "model.txt").write_text(parameters.records())
    setting = blocks.Setting(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.62, "tt")
    outcome = trim_carry.judge(setting, parameters, 4, 1.62, 25)
    assert (outcome.first_pass, outcome.errors, outcome.access_ns) == (3, 0, 2.5)
    assert outcome.ratio == pytest.approx(500 / 310)
    outcome = trim_carry.judge(setting, parameters, 2, 1.62, 25)
    assert outcome.errors == 256 and not outcome.holds


@pytest.mark.parametrize("errors, ratio, holds", [(0, 1.2, True), (0, 2.0, True), (0, 1.19, False), (0, 2.01, False),
                                                  (1, 1.5, False)])
def test_a_condition_holds_only_inside_the_window(errors, ratio, holds):
    assert trim_carry.Outcome(1.62, 25, 3, errors, ratio, 3.0).holds is holds


def test_record_of_a_run_where_every_condition_held(run):
    text, good = trim_carry.record(run, "abc1234")
    assert good
    assert "run on commit abc1234" in text
    assert text.count("     - yes") == 30 and "     - no" not in text
    assert "   * - ss\n     - 3\n     - 1.62\n     - 25\n     - 2\n     - 0\n     - 1.348" in text


def test_record_marks_a_ratio_out_of_the_window(run):
    log = corner_log(run, "sf")
    log.write_text(log.read_text().replace("sense_ratio_1v98_0c = 1.7984", "sense_ratio_1v98_0c = 2.0412"))
    text, good = trim_carry.record(run, "abc1234")
    assert not good
    assert "     - 2.041\n" in text and text.count("     - no") == 1


def test_record_marks_bits_read_wrong(run):
    log = corner_log(run, "ss")
    log.write_text(log.read_text().replace("march_errors_1v98_70c = 0", "march_errors_1v98_70c = 16"))
    text, good = trim_carry.record(run, "abc1234")
    assert not good and text.count("     - no") == 1


def test_record_fails_on_a_missing_corner(run):
    corner_log(run, "ff").unlink()
    text, good = trim_carry.record(run, "abc1234")
    assert not good and "no log at" in text


def test_record_fails_on_a_garbled_corner(run):
    log = corner_log(run, "fs")
    log.write_text(log.read_text().replace("sense_ratio_1v62_70c", "sense_ratio_1v62_7c"))
    text, good = trim_carry.record(run, "abc1234")
    assert not good and "printed no sense_ratio_1v62_70c" in text


def test_record_needs_the_commit_stamp(run, tmp_path):
    (run / "commit.txt").unlink()
    assert trim_carry.main(["--record", str(run), "--out", str(tmp_path / "page.rst")]) == 1


def test_record_counts_a_rejected_die(run):
    log = corner_log(run, "tt")
    log.write_text(log.read_text().replace("trim_fail = 0", "trim_fail = 1"))
    text, good = trim_carry.record(run, "abc1234")
    assert not good and "     - 4 (trim_fail)" in text
