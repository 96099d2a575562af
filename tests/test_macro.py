"""Macro bench and block run measurement tests"""

import sys

import numpy
import pytest

from newel import blocks, ngspice, transient
from newel.extraction import Column
from newel.macro import CYCLE_LIMIT, die_plan, sense_ratio
from newel.model import read_die
from newel.transient import ALL_ONES, NEVER_PS, Read, capture_windows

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

def test_die_plan_fits_its_cycles_and_reads_after_each_write_with_din_moving():
    plan = die_plan(4)
    assert len(plan.cycles) <= CYCLE_LIMIT
    previous = None
    for cycle in plan.cycles:
        if cycle.ce and not cycle.we:
            assert previous.ce and previous.we and previous.addr == cycle.addr
            # every din bit moves at the read's edge
            assert cycle.din == previous.din ^ ALL_ONES
        previous = cycle
    codes = [cycle.trim for cycle in plan.cycles if cycle.ce and not cycle.we and cycle.din == 0]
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


FAKE_NGSPICE = """import sys
from pathlib import Path

deck = Path(sys.argv[-1]).read_text()
print("value = 42")
if "garbled" in deck:
    print("Error: no such vector v(sense0)")
sys.exit(3 if "crash" in deck else 0)
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Stands in for ngspice: each run prints value = 42, and fails where its deck says crash or garbled."""
    program = tmp_path / "ngspice"
    program.write_text(f"#!{sys.executable}\n{FAKE_NGSPICE}")
    program.chmod(0o755)
    monkeypatch.setattr(ngspice, "PROGRAM", str(program))
    (tmp_path / "cells.spice").write_text("* cells\n")
    (tmp_path / "header.spice").write_text(HEADER)
    return tmp_path


def setting_in(folder):
    folder.mkdir(parents=True, exist_ok=True)
    return blocks.Setting(folder, folder.parent / "header.spice", folder.parent / "cells.spice", 1.98)


def test_each_sample_makes_its_own_runs_in_its_own_folder(fake_ngspice):
    deck = fake_ngspice / "deck.sp"
    deck.write_text("* a block deck\ntran 1n 2n\n")
    for sample in (1, 2):
        setting = setting_in(fake_ngspice / f"ff_sample_{sample}")
        text = blocks.run_deck(setting, blocks.Run("block", deck, f"* ff sample {sample}\n.temp 70\n"))
        assert blocks.printed(text, "value") == 42
        assert (setting.folder / "block.sp").exists() and (setting.folder / "block.log").exists()
        assert setting.cpu_seconds > 0
    assert not (fake_ngspice / "block_runs").exists()
    assert sorted(path.name for path in fake_ngspice.iterdir() if path.is_dir()) == ["ff_sample_1", "ff_sample_2"]


def test_a_run_that_fails_or_prints_an_error_raises(fake_ngspice):
    setting = setting_in(fake_ngspice / "tt")
    for word, reason in (("crash", "exit code 3"), ("garbled", "no such vector")):
        deck = fake_ngspice / f"{word}.sp"
        deck.write_text(f"* a {word} deck\n")
        with pytest.raises(RuntimeError, match=reason):
            blocks.run_deck(setting, blocks.Run(word, deck, "* tt\n"))


def test_the_backlog_runs_one_deck_a_step_in_order(fake_ngspice):
    decks = []
    for name in ("first", "second"):
        decks.append(fake_ngspice / f"{name}.sp")
        decks[-1].write_text(f"* the {name} deck\n")
    setting = setting_in(fake_ngspice / "tt")
    backlog = blocks.Backlog(setting, [blocks.Run(path.stem, path, "* tt\n") for path in decks])
    assert backlog.step() and list(backlog.texts) == ["first"]
    assert list(backlog.finish()) == ["first", "second"]
    assert not backlog.step()


def test_retention_probes_the_cells_as_the_column_names_them(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    for text, flat in ((FLAT_COLUMN, True), (SCHEMATIC_COLUMN, False)):
        netlist = tmp_path / "cells.spice"
        netlist.write_text(text)
        run = blocks.retention_run(blocks.Setting(tmp_path, header, netlist, 1.8))
        body = blocks.deck_body(blocks.ROOT / run.deck, run.models, run.changes)
        assert ("xcell{$row}_x" in body) == flat and ("xcell{$row}.x" in body) != flat


# Measurement of a read

VDD = 1.8
NS = 1e-9


def ramp(time, edges):
    """A waveform that starts at 0 V and moves between the rails with 40 ps edges centred on each given time."""
    values, level = numpy.zeros_like(time), 0
    for edge in edges:
        level = VDD - level
        values = numpy.where(time >= edge - 20e-12, numpy.interp(time, [edge - 20e-12, edge + 20e-12], [VDD - level, level]), values)
    return values


def read_vectors(plan, index, value, column, sae=2.5 * NS, rwl_fall=2.8 * NS, develop=2.0 * NS):
    """Waveforms of one read at cycle index that puts value on dout: RWL at 1.5 ns after the clock edge, SAE, RWL's
    fall and the sense nodes of the 1s as given."""
    time = numpy.arange(0, plan.stop + 1e-12, 5e-12)
    edge = plan.edge(index)
    vectors = {"time": time, "v(clk)": ramp(time, [edge, edge + 25 * NS]),
               "v(xsram.sae)": ramp(time, [edge + sae, edge + sae + 3 * NS] if sae else [])}
    for word in range(16):
        edges = [edge + 1.5 * NS] + ([edge + rwl_fall] if rwl_fall else []) if word == plan.cycles[index].addr else []
        vectors[f"v(xsram.rwl{word})"] = ramp(time, edges)
    for bit in range(16):
        high = value >> bit & 1
        vectors[f"v(dout{bit})"] = ramp(time, [edge + 3 * NS] if high else [])
        vectors[f"v({column.sense_node(bit)})"] = ramp(time, [edge + develop, edge + 4 * NS] if high else [])
    return vectors


def one_read(word=3, value=0x00FF):
    plan = transient.Plan()
    plan.add()
    plan.write(word, value)
    return plan, plan.read(word)


def test_a_read_drives_din_to_the_complement_of_the_stored_word():
    plan, index = one_read()
    assert plan.cycles[index].din == 0xFF00 and plan.cycles[index - 1].din == 0x00FF


def test_a_read_is_judged_against_the_word_written_not_din():
    column = Column(SCHEMATIC_COLUMN)
    plan, index = one_read()
    (read,) = transient.measure(plan, read_vectors(plan, index, 0x00FF, column), VDD, column)
    assert (read.expected, read.value, read.errors) == (0x00FF, 0x00FF, 0)
    assert read.development[0] == pytest.approx(0.5 * NS, abs=1e-12)
    # a dout that follows din is 16 errors
    (read,) = transient.measure(plan, read_vectors(plan, index, 0xFF00, column), VDD, column)
    assert read.errors == 16


def test_reading_a_word_never_written_fails():
    plan = transient.Plan()
    plan.write(1, 0x1234)
    with pytest.raises(RuntimeError, match="never wrote"):
        plan.read(2)
    plan.add(ce=1, we=0, addr=2, din=0)
    column = Column(SCHEMATIC_COLUMN)
    with pytest.raises(RuntimeError, match="word 2, which it never wrote"):
        transient.measure(plan, read_vectors(plan, 1, 0, column), VDD, column)


def test_rwl_fall_after_sae_of_a_read():
    column = Column(SCHEMATIC_COLUMN)
    plan, index = one_read()
    (read,) = transient.measure(plan, read_vectors(plan, index, 0x00FF, column), VDD, column)
    assert read.sae - read.clk == pytest.approx(2.5 * NS, abs=1e-12)
    assert transient.rwl_fall_after_sae([read]) == pytest.approx(0.3 * NS, abs=1e-12)
    # a word line that falls before SAE gives a negative figure, never its size
    (read,) = transient.measure(plan, read_vectors(plan, index, 0x00FF, column, rwl_fall=2.2 * NS), VDD, column)
    assert transient.rwl_fall_after_sae([read]) == pytest.approx(-0.3 * NS, abs=1e-12)


def test_rwl_fall_after_sae_is_the_latest_in_either_order():
    early, late = Read(0, 0, 5, sae=10 * NS, rwl_fall=10.3 * NS), Read(1, 0, 5, sae=60 * NS, rwl_fall=60.7 * NS)
    assert transient.rwl_fall_after_sae([early, late]) == pytest.approx(0.7 * NS)
    assert transient.rwl_fall_after_sae([late, early]) == pytest.approx(0.7 * NS)


def test_a_read_without_sae_or_rwl_fall_fails():
    column = Column(SCHEMATIC_COLUMN)
    plan, index = one_read()
    (read,) = transient.measure(plan, read_vectors(plan, index, 0x00FF, column, rwl_fall=None), VDD, column)
    assert read.rwl is not None and read.rwl_fall is None
    with pytest.raises(RuntimeError, match="no read word line fall"):
        transient.rwl_fall_after_sae([read])
    (read,) = transient.measure(plan, read_vectors(plan, index, 0x00FF, column, sae=None), VDD, column)
    with pytest.raises(RuntimeError, match="no SAE"):
        transient.rwl_fall_after_sae([read])
    with pytest.raises(RuntimeError, match="no read"):
        transient.rwl_fall_after_sae([])


def test_a_run_without_sae_saved_fails():
    column = Column(SCHEMATIC_COLUMN)
    plan, index = one_read()
    vectors = read_vectors(plan, index, 0x00FF, column)
    del vectors["v(xsram.sae)"]
    with pytest.raises(RuntimeError, match="saved no"):
        transient.measure(plan, vectors, VDD, column)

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
Cw1 rbl xsense_sense 0.5f
.ends
"""


def test_a_schematic_column_is_hierarchical(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bitcell wbl rbl wwl rwl lcl vdda vss\n.ends\n" + SCHEMATIC_COLUMN)
    column = Column.read(netlist)
    assert not column.flat
    assert column.sense_node(3) == "xsram.xarray.xcol3.xsense.sense"


def test_an_extracted_column_is_flat_and_carries_its_capacitance(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLAT_COLUMN + SCHEMATIC_COLUMN.replace("column", "other"))
    column = Column.read(netlist)
    assert column.flat
    assert column.sense_node(15) == "xsram.xarray.xcol15.xsense_sense"
    assert column.net(2, "xcell0", "qb") == "xsram.xarray.xcol2.xcell0_qb"
    assert column.capacitance["rbl"] == pytest.approx(1.5e-15) and column.capacitance["xsense_sense"] == pytest.approx(0.5e-15)


def test_a_netlist_without_a_column_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bitcell wbl rbl wwl rwl lcl vdda vss\n.ends\n")
    with pytest.raises(ValueError, match="no column"):
        Column.read(netlist)
    with pytest.raises(RuntimeError, match="no column"):
        blocks.Setting(tmp_path, tmp_path / "header.spice", netlist, 1.8).column


# Memory reservations

def test_a_die_works_through_its_backlog_while_every_slot_is_taken(tmp_path, monkeypatch):
    import fcntl

    from newel import memory

    others = [open(tmp_path / f"slot{index}", "w") for index in range(memory.MACRO_SLOTS)]
    for other in others:
        fcntl.flock(other, fcntl.LOCK_EX)
    steps = []

    def idle():
        # the other die leaves its slot after the second step
        steps.append(len(steps))
        if len(steps) == 2:
            fcntl.flock(others[3], fcntl.LOCK_UN)
        return True

    with memory.Reservation(2.9, slot=True, idle=idle, folder=tmp_path, machine_gib=23.5):
        assert steps == [0, 1]
    for other in others:
        other.close()


def test_units_are_taken_all_or_none(tmp_path, monkeypatch):
    from newel import memory

    monkeypatch.setattr(memory, "WAIT_S", 0)
    # 4.9 GiB of machine lends 29 units: one run of 2.2 GiB (22 units) leaves too few for a second
    first = memory.Reservation(2.2, folder=tmp_path, machine_gib=4.9)
    with first:
        assert len(first.held) == 22
        tries = []

        def idle():
            tries.append(1)
            return len(tries) < 3

        second = memory.Reservation(2.2, folder=tmp_path, machine_gib=4.9, idle=idle)
        assert not second._try() and second.held == []
    with memory.Reservation(2.2, folder=tmp_path, machine_gib=4.9) as again:
        assert len(again.held) == 22


def test_a_run_larger_than_the_machine_fails(tmp_path):
    from newel import memory

    with pytest.raises(RuntimeError, match="does not fit"):
        memory.Reservation(2.9, folder=tmp_path, machine_gib=4.0)
