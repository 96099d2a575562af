"""Supply profile tests"""

import csv
import re
from pathlib import Path

import numpy
import pytest

from newel import profile, transient
from newel.extraction import Column
from newel.transient import Plan, pattern

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
BLOCKS = (
    ("replica", "replica", ("xreplica",)),
    ("periphery", "column periphery", ("xarray",)),
    ("control", "control and decoder", ("xcontrol",)),
    ("rows", "row drivers", ("xrow0", "xrow1")),
)
VDD_TOKEN = re.compile(r"(?i)(?<!\S)vdd(?!\S)")


def currents():
    """The made-up supply currents of the profile's plan, as a run's vectors."""
    with open(CASES / "profile_currents.csv") as table:
        rows = list(csv.DictReader(table))
    return {name: numpy.array([float(row[name]) for row in rows]) for name in rows[0]}


def split_case(blocks=BLOCKS):
    return profile.split_supplies((CASES / "profile_top.spice").read_text(), CASES, blocks)


# Plan

def test_plan_reads_each_word_after_its_write_with_din_inverted():
    plan, pairs = profile.profile_plan(5)
    assert len(pairs) >= 6 and plan.cycles[0].ce == 0
    for write, read, word in pairs:
        written, read_cycle = plan.cycles[write], plan.cycles[read]
        assert read == write + 1 and written.we and not read_cycle.we and written.addr == read_cycle.addr == word
        assert written.din == pattern(0)[word] and read_cycle.din == written.din ^ 0xFFFF
    assert all(cycle.trim == 5 for cycle in plan.cycles)

    # the last read's cycle ends inside the run
    assert plan.edge(pairs[-1][1] + 1) <= plan.stop


def test_too_few_pairs_fail():
    with pytest.raises(RuntimeError, match="settle"):
        profile.profile_plan(5, pairs=5)


# Supply split

def test_split_moves_every_listed_instance_and_nothing_else():
    before = (CASES / "profile_top.spice").read_text().split("\n")
    after = split_case().split("\n")
    added = after.index("+ vdd_replica vdd_periphery vdd_control vdd_rows")
    assert after[added - 2].startswith(".subckt newel_sram") and after[added - 1] == "+ dout0"
    del after[added]
    assert len(after) == len(before)

    moved = {"xcontrol": "vdd_control", "xrow0": "vdd_rows", "xrow1": "vdd_rows", "+ vdd vdda vss array": "vdd_periphery",
             "xreplica": "vdd_replica"}
    changed = 0
    for old, new in zip(before, after):
        key = next((key for key in moved if old.startswith(key)), None)
        if key:
            assert new == VDD_TOKEN.sub(moved[key], old) and new != old
            changed += 1
        elif old.startswith(".include"):
            assert new == f'.include "{CASES / "parts.spice"}"'
        else:
            assert new == old
    assert changed == 5

    # vdda stays, and a subcircuit other than the top level keeps its own vdd
    assert "xrow0 sel0 rwl0 lcl0 vdd_rows vdda vss wl_driver" in after
    assert "xinverter sae held vdd vss inverter" in after


def test_a_missing_instance_fails():
    blocks = (*BLOCKS[:3], ("rows", "row drivers", ("xrow0", "xrow1", "xrow2")))
    with pytest.raises(RuntimeError, match="no instance xrow2"):
        split_case(blocks)


def test_an_instance_left_on_vdd_fails():
    with pytest.raises(RuntimeError, match="xcontrol sits on vdd"):
        split_case((BLOCKS[0], BLOCKS[1], BLOCKS[3]))


def test_an_instance_without_a_vdd_port_fails():
    with pytest.raises(RuntimeError, match="xkeeper has 0 vdd ports"):
        split_case((*BLOCKS, ("keeper", "keeper", ("xkeeper",))))


def test_the_macro_top_level_splits_whole():
    text = profile.split_supplies((ROOT / "spice" / "newel_sram.spice").read_text(), ROOT / "spice")
    body = re.search(r"(?ms)^\.subckt newel_sram.*?^\.ends", text)[0]
    instances = [line for line in body.split("\n") if line.startswith("x")]
    assert len(instances) == 20
    assert not [line for line in body.split("\n")[1:] if VDD_TOKEN.search(line) and not line.startswith("+ trim0")]
    assert sum(line.count("vdd_rows vdda") for line in instances) == 16
    assert f'.include "{ROOT / "spice" / "array.spice"}"' in text


def test_the_deck_includes_the_split_top_level(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt column din clk vdd vdda vss\nxsense rbl sae dout vdd vss sense_stage\n.ends column\n")
    plan, _ = profile.profile_plan(5)
    deck = transient.deck(plan, tmp_path / "header.spice", netlist, Column.read(netlist), tmp_path / "profile.raw", "profile")
    split = profile.split_deck(deck, tmp_path / "top.spice")
    assert f'.include "{tmp_path / "top.spice"}"' in split and "spice/newel_sram.spice" not in split
    assert re.search(r"(?m)^xsram .* vdd vdda 0 vdd_replica vdd_periphery vdd_control vdd_rows newel_sram$", split)
    assert re.search(r"(?m)^vsupply_rows vdd_rows 0 PWL\(0 0 \S+ \{vdd\}\)$", split)
    assert re.search(r"(?m)^save .* i\(vdd\) i\(vdda\) i\(vsupply_replica\) .* i\(vsupply_rows\)$", split)

    # a deck without a save line fails
    with pytest.raises(RuntimeError, match="save"):
        profile.split_deck(re.sub(r"(?m)^save .*$", "", deck), tmp_path / "top.spice")


# Charge

def test_charge_of_a_triangle_between_its_samples():
    # 1 mA over 2 ns from 0 to 2 ns and back by 4 ns: 2 pC, split 0.125, 1.875 by an edge at 1 ns
    found = profile.charges([0, 2e-9, 4e-9], [0, 1e-3, 0], [0, 1e-9, 4e-9])
    assert found == pytest.approx([0.125e-12, 1.875e-12], rel=1e-9)


def test_charge_outside_the_run_fails():
    with pytest.raises(RuntimeError, match="inside the run"):
        profile.charges([0, 1e-9], [0, 1e-3], [0, 2e-9])


def test_profile_of_known_currents():
    plan, pairs = profile.profile_plan(5)
    rows = {row.label: row for row in profile.measure(plan, pairs, currents())}

    # per cycle (read, write) in pC, and (read + write) / 100 ns in uA; vdda adds 1 fC a cycle of leakage
    expected = {"replica": (0.9, 0.3, 12.0), "column periphery": (0.6, 1.2, 18.0), "control and decoder": (0.25, 0.2, 4.5),
                "row drivers": (0.08, 0.05, 1.3), "vdda": (0.011, 0.041, 0.52), "total I(vdd) + I(vdda)": (1.841, 1.791, 36.32)}
    assert list(rows) == list(expected)
    for label, (read, write, average) in expected.items():
        assert rows[label].read_pc == pytest.approx(read, rel=1e-6), label
        assert rows[label].write_pc == pytest.approx(write, rel=1e-6), label
        assert rows[label].average_ua == pytest.approx(average, rel=1e-6), label


def test_the_first_pairs_are_not_measured():
    plan, pairs = profile.profile_plan(5)
    vectors = currents()
    early = vectors["time"] < plan.edge(pairs[2][0])
    for name in vectors:
        if name != "time":
            vectors[name] = numpy.where(early, 0.0, vectors[name])
    assert profile.measure(plan, pairs, vectors)[0].average_ua == pytest.approx(12.0, rel=1e-6)


def test_a_missing_vector_fails():
    plan, pairs = profile.profile_plan(5)
    vectors = currents()
    del vectors["i(vsupply_rows)"]
    with pytest.raises(RuntimeError, match=r"saved no i\(vsupply_rows\)"):
        profile.measure(plan, pairs, vectors)


def test_parts_that_miss_the_total_fail():
    plan, pairs = profile.profile_plan(5)
    vectors = currents()
    # a current left on vdd itself belongs to no block
    vectors["i(vdd)"] = vectors["i(vsupply_rows)"] * 5
    with pytest.raises(RuntimeError, match="add up to"):
        profile.measure(plan, pairs, vectors)


def test_a_garbled_current_fails():
    plan, pairs = profile.profile_plan(5)
    vectors = currents()
    vectors["i(vsupply_control)"][10] = numpy.nan
    with pytest.raises(RuntimeError, match="not a finite waveform"):
        profile.measure(plan, pairs, vectors)


def test_the_table_lists_every_row():
    plan, pairs = profile.profile_plan(5)
    text = profile.table(profile.measure(plan, pairs, currents()), "Supply profile")
    assert re.search(r"(?m)^\| replica +\| +0\.900 \| +0\.300 \| +12\.00 \| +33\.0 \|$", text)
    assert re.search(r"(?m)^\| total I\(vdd\) \+ I\(vdda\) +\| +1\.841 \| +1\.791 \| +36\.32 \| +100\.0 \|$", text)
    assert "The blocks add up to 36.32 uA." in text


def test_the_code_comes_from_the_environment(monkeypatch):
    monkeypatch.setenv("PROFILE_CODE", "5")
    assert profile.requested_code() == 5
    monkeypatch.setenv("PROFILE_CODE", "")
    assert profile.requested_code() is None
    monkeypatch.setenv("PROFILE_CODE", "9")
    with pytest.raises(RuntimeError, match="not a trim code"):
        profile.requested_code()
