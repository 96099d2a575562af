"""Macro bench and block run measurement tests"""

import subprocess
from pathlib import Path

import pytest

from newel import blocks, transient
from newel.macro import ALL_ONES, CYCLE_LIMIT, die_plan, sense_ratio
from newel.model import read_die
from newel.transient import NEVER_PS, Read, capture_windows

PS = 1e-12


def read(sense_ps, developments_ps, value, holds_ps=None):
    """A read of a word whose bits in developments_ps hold 1, fired sense_ps after RWL, that gave value."""
    done = Read(word=0, expected=sum(1 << bit for bit in developments_ps), code=0, value=value)
    done.rwl, done.sae = 0.0, sense_ps * PS
    done.development = {bit: delay * PS for bit, delay in developments_ps.items()}
    done.hold = {bit: delay * PS for bit, delay in (holds_ps or {}).items()}
    return done


# sense ratio

def test_ratio_low_end_nearer_its_limit():
    low, high, ratio = sense_ratio([1.25, 1.5], 1.0)
    assert (low, high) == (1.25, 1.5)
    assert ratio == 1.25


def test_ratio_high_end_nearer_its_limit():
    low, high, ratio = sense_ratio([1.9, 1.5], 1.0)
    assert (low, high) == (1.5, 1.9)
    assert ratio == 1.9


def test_ratio_scales_with_the_slowest_cell():
    _, _, ratio = sense_ratio([600e-12, 640e-12], 400e-12)
    assert ratio == pytest.approx(1.5)


# capture windows

def test_capture_lead_is_the_smallest_over_captured_bits():
    # bit 0 leads by 40 ps but was missed, bits 1 and 2 lead by 70 and 120 ps and were captured
    reads = [read(300, {0: 260, 1: 230}, 0b10, {1: 700}), read(400, {2: 280}, 0b100, {2: 650})]
    lead, hold = capture_windows(reads)
    assert lead == pytest.approx(70 * PS)
    assert hold == pytest.approx(650 * PS)


def test_cells_that_never_developed_give_no_lead():
    reads = [read(300, {0: NEVER_PS, 1: 200}, 0b11, {1: 500})]
    lead, _ = capture_windows(reads)
    assert lead == pytest.approx(100 * PS)


def test_no_captured_bit_is_an_error():
    with pytest.raises(RuntimeError, match="capture windows are unknown"):
        capture_windows([read(300, {0: 200}, 0)])


# die plan

def test_die_plan_fits_its_cycles_and_reads_after_each_write():
    plan = die_plan(4)
    assert len(plan.cycles) <= CYCLE_LIMIT
    previous = None
    for cycle in plan.cycles:
        if cycle.ce and not cycle.we:
            assert previous.ce and previous.we and previous.addr == cycle.addr and previous.din == cycle.din
        previous = cycle
    codes = [cycle.trim for cycle in plan.cycles if cycle.ce and not cycle.we and cycle.din == ALL_ONES]
    assert codes == [0, 7]


# block run readers

LOG = "\n".join([
    "rwl0_rise           =  5.2000e-08",
    "sense0_rise         =  5.2300e-08",
    " meas tran sense1_rise when v(sense1)=vexprint5 rise=1 from=51n failed!",
])


def test_developments_from_rises_and_failures():
    assert blocks.developments(LOG, rows=1, columns=2) == [300, NEVER_PS]


def test_a_path_with_no_line_is_an_error():
    with pytest.raises(RuntimeError, match="path 1"):
        blocks.developments(LOG.split("\n")[0] + "\n" + LOG.split("\n")[1], rows=1, columns=2)


def test_a_row_with_no_word_line_is_an_error():
    with pytest.raises(RuntimeError, match="row 0"):
        blocks.developments("sense0_rise = 5.23e-08\n", rows=1, columns=1)


def test_printed_takes_the_last_value():
    assert blocks.printed("capture_ps = 20\ncapture_ps = 31.5\n", "capture_ps") == 31.5


def test_printed_missing_or_garbled_fails():
    with pytest.raises(RuntimeError, match="printed no"):
        blocks.printed("other = 1\n", "capture_ps")
    with pytest.raises(RuntimeError, match="not a number"):
        blocks.printed("capture_ps = fast\n", "capture_ps")


def test_model_file_carries_the_slowest_path(tmp_path):
    parameters = blocks.Parameters(sense_ps={code: 500 + 100 * code for code in range(8)}, development_ps=[250, 410, 300],
                                   capture_ps=30, clk_to_rwl_ps=1300, sae_to_dout_ps=320, leak_na=5)
    path = tmp_path / "model.txt"
    path.write_text(parameters.records())
    plain, sense, development = read_die(path)
    assert plain == {"clk_to_rwl_ps": 1300, "sae_to_dout_ps": 320, "capture_ps": 30, "leak_na": 5}
    assert sense[7] == 1200 and sense[0] == 500
    assert development[(0, 0)] == 410 and development[(15, 15)] == 410


def test_model_file_before_the_leakage_run(tmp_path):
    parameters = blocks.Parameters(sense_ps={code: 500 for code in range(8)}, development_ps=[250],
                                   capture_ps=30, clk_to_rwl_ps=1300, sae_to_dout_ps=320)
    path = tmp_path / "model.txt"
    path.write_text(parameters.records())
    plain, _, _ = read_die(path)
    assert plain == {"clk_to_rwl_ps": 1300, "sae_to_dout_ps": 320, "capture_ps": 30}


HEADER = "* tt sample 2\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.option seed=2 reltol=1e-3\n.temp 25\n"


def test_block_models_replace_the_die_draw(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    setting = blocks.Setting(tmp_path, header, tmp_path / "cells.spice", 1.8)
    nominal, drawn = setting.models(), setting.models(1003)
    assert ".param MC_MM_SWITCH=0" in nominal and ".option seed=1 reltol=1e-3" in nominal
    assert ".param MC_MM_SWITCH=1" in drawn and ".option seed=1003 reltol=1e-3" in drawn


def test_a_header_without_the_switch_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=2\n")
    with pytest.raises(RuntimeError, match="MC_MM_SWITCH"):
        blocks.Setting(tmp_path, header, tmp_path / "cells.spice", 1.8).models()


def test_deck_body_leaves_the_corner_its_supply(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* title\n.include ../spice/replica.spice\n.param vdd=1.8\n.param fresh=1\nvdd vdd 0 {vdd}\n")
    body = blocks.deck_body(deck, ".param vdd=1.5\n.param vret=1.2\n", ((".param fresh=1", ".param fresh=0"),))
    assert ".param vdd" not in body and ".param fresh=0" in body
    assert f'.include "{blocks.ROOT / "spice/replica.spice"}"' in body


def test_deck_body_change_that_finds_nothing_fails(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* title\n.param fresh=1\n")
    with pytest.raises(RuntimeError, match="no line"):
        blocks.deck_body(deck, "", ((".param refresh=1", ".param refresh=0"),))


def test_the_round_trip_setting_needs_the_retention_supply(tmp_path, monkeypatch):
    for name, value in (("VDD", "1.62"), ("DIR", str(tmp_path)), ("HEADER", "header.spice"), ("NETLIST", "cells.spice")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    monkeypatch.delenv("SIGNOFF_VRET", raising=False)
    assert blocks.Setting.from_environment().vret is None
    with pytest.raises(RuntimeError, match="SIGNOFF_VRET"):
        blocks.Setting.from_environment(needs=("vret",))
    monkeypatch.setenv("SIGNOFF_VRET", "1.14")
    assert blocks.Setting.from_environment(needs=("vret",)).vret == pytest.approx(1.14)


def test_run_key_ignores_comments_and_sees_changes():
    base = blocks.run_key("* ff sample 1\n.temp 70\n", "* cells of bench macro\n.subckt a\n", "tran 1n 2n\n")
    assert base == blocks.run_key("* ff sample 2\n.temp 70\n", "* cells of bench round_trip\n.subckt a\n", "tran 1n 2n\n")
    assert base != blocks.run_key("* ff sample 1\n.temp 0\n", "* cells of bench macro\n.subckt a\n", "tran 1n 2n\n")
    assert base != blocks.run_key("* ff sample 1\n.temp 70\n", "* cells of bench macro\n.subckt a\n", "tran 1n 3n\n")


@pytest.fixture
def ngspice_runs(monkeypatch):
    """Stands in for ngspice: each run prints value = 42, and the decks run are listed by name."""
    ran = []

    def fake_ngspice(argv, stdout, **_):
        ran.append(Path(argv[-1]).name)
        stdout.write("value = 42\n")
        return subprocess.CompletedProcess(argv, 0)

    monkeypatch.setattr(blocks.subprocess, "run", fake_ngspice)
    return ran


def test_the_second_sample_reads_the_first_samples_run(tmp_path, monkeypatch, ngspice_runs):
    deck = tmp_path / "deck.sp"
    deck.write_text("* a block deck\ntran 1n 2n\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    settings = []
    for sample in (1, 2):
        folder = tmp_path / "bench" / f"ff_sample_{sample}"
        folder.mkdir(parents=True)
        settings.append(blocks.Setting(folder, tmp_path / "header.spice", tmp_path / "cells.spice", 1.98))
        text = blocks.run_deck(settings[-1], "block", deck, f"* ff sample {sample}\n.temp 70\n")
        assert blocks.printed(text, "value") == 42
    assert len(ngspice_runs) == 1 and settings[1].reused == 1 and settings[0].reused == 0

    # a run that failed is never read by the other sample
    monkeypatch.setattr(blocks.subprocess, "run", lambda argv, stdout, **_: subprocess.CompletedProcess(argv, 1))
    with pytest.raises(RuntimeError, match="exit code 1"):
        blocks.run_deck(settings[0], "other", deck, "* ff sample 1\n.temp 0\n")
    with pytest.raises(RuntimeError, match="exit code 1"):
        blocks.run_deck(settings[1], "other", deck, "* ff sample 2\n.temp 0\n")


def test_a_deck_that_the_other_sample_runs_is_passed_over(tmp_path, ngspice_runs):
    import fcntl
    import threading

    decks = {}
    for name in ("first", "second"):
        decks[name] = tmp_path / f"{name}.sp"
        decks[name].write_text(f"* the {name} deck\ntran 1n 2n\n.print {name}\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    folder = tmp_path / "bench" / "tt_sample_2"
    folder.mkdir(parents=True)
    setting = blocks.Setting(folder, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8)
    header = "* tt sample 2\n.temp 25\n"

    # the other sample holds the first deck and publishes its log a little later
    shared = tmp_path / "bench" / "block_runs"
    shared.mkdir()
    key = blocks.run_key(header, "* cells\n", blocks.deck_body(decks["first"], header))
    lock = open(shared / f"{key}.lock", "w")
    fcntl.flock(lock, fcntl.LOCK_EX)

    def publish():
        (shared / f"{key}.log").write_text("value = 1\n")
        fcntl.flock(lock, fcntl.LOCK_UN)

    timer = threading.Timer(0.3, publish)
    timer.start()
    texts = blocks.run_decks(setting, [("first", decks["first"], header, ()), ("second", decks["second"], header, ())])
    timer.join()
    lock.close()
    assert blocks.printed(texts["first"], "value") == 1 and blocks.printed(texts["second"], "value") == 42
    assert ngspice_runs == ["second.sp"] and setting.reused == 1


def test_run_key_follows_the_project_files_that_a_deck_includes(tmp_path, monkeypatch):
    included = tmp_path / "replica.spice"
    included.write_text(".subckt replica\nc1 a b 1p\n.ends\n")
    monkeypatch.setattr(blocks, "ROOT", tmp_path)
    body = f'.include "{included}"\ntran 1n 2n\n'
    before = blocks.run_key("* header\n", "* cells\n", body)
    included.write_text(".subckt replica\nc1 a b 2p\n.ends\n")
    assert blocks.run_key("* header\n", "* cells\n", body) != before


# Column nets

SCHEMATIC_COLUMN = """.subckt column din clk pre_b park sae dout vdd vdda vss
xcell0 wbl rbl wwl0 rwl0 lcl0 vdda vss bitcell
xsense rbl sae dout vdd vss sense_stage
.ends column
"""
FLAT_COLUMN = """.subckt column din clk pre_b park sae dout vdd vdda vss
X0 vss xcell0_x xcell0_q vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X1 xsense_sense rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
Cw0 rbl vss 1e-15
.ends
"""


def test_a_schematic_column_is_hierarchical(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bitcell wbl rbl wwl rwl lcl vdda vss\n.ends\n" + SCHEMATIC_COLUMN)
    flat = transient.flat_column(netlist)
    assert not flat
    assert transient.sense_node(flat, 3) == "xsram.xarray.xcol3.xsense.sense"


def test_an_extracted_column_is_flat(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLAT_COLUMN + SCHEMATIC_COLUMN.replace("column", "other"))
    flat = transient.flat_column(netlist)
    assert flat
    assert transient.sense_node(flat, 15) == "xsram.xarray.xcol15.xsense_sense"


def test_a_netlist_without_a_column_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bitcell wbl rbl wwl rwl lcl vdda vss\n.ends\n")
    with pytest.raises(RuntimeError, match="no column"):
        transient.flat_column(netlist)
