"""Model check summary"""

import json

import pytest

from newel import model_check


@pytest.fixture
def run(case_copy):
    return case_copy("signoff_run")


def test_worst_per_corner_in_both_orders(run, capsys):
    assert model_check.main(["--run", str(run)]) == 0
    text = capsys.readouterr().out
    assert "worst error per corner: tt 6.50 %, ss 8.33 %" in text
    assert "worst error: 8.33 % at ss" in text


def test_prints_each_judged_die_and_no_other(run, capsys):
    model_check.main(["--run", str(run)])
    text = capsys.readouterr().out
    assert "ss sample 2" in text and "4.605" in text
    assert "vdd=1.5" not in text and "3.000" not in text


def test_fails_where_the_row_failed(run):
    report = json.loads((run / "report.json").read_text())
    report["checks"]["spec"]["items"][1]["status"] = "fail"
    (run / "report.json").write_text(json.dumps(report))
    assert model_check.main(["--run", str(run)]) == 1


def test_fails_without_the_row(run):
    report = json.loads((run / "report.json").read_text())
    del report["checks"]["spec"]["items"][1]
    (run / "report.json").write_text(json.dumps(report))
    assert model_check.main(["--run", str(run)]) == 1


def test_fails_on_a_missing_die_log(run):
    (run / "spec" / "macro" / "ss_sample_1" / "command.log").unlink()
    assert model_check.main(["--run", str(run)]) == 1


def test_fails_on_a_garbled_die_log(run):
    (run / "spec" / "macro" / "tt_sample_2" / "command.log").write_text("model_access_ns = 2.5\naccess_ns = 2.4 ns\n")
    assert model_check.main(["--run", str(run)]) == 1


def test_fails_without_a_run(tmp_path):
    assert model_check.main(["--run", str(tmp_path / "none")]) == 1
