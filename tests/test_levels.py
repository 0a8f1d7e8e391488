import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import levels  # noqa: E402

EXTRACTED = ".subckt ring_core outp outn ntail vref nbias vdd vss\nm0 a b c d nfet\n.ends ring_core\n"
SCHEMATIC_LEAVES = "".join(f".subckt {name} a b\n.ends\n" for name in
                           ("tail_unit", "delay_cell", "replica_cell", "replica_amp", "vtoi"))


def names(paths):
    return [path.name for path in paths]


def test_defined_reads_every_subcircuit_in_lower_case(tmp_path):
    first, second = tmp_path / "a.sp", tmp_path / "b.sp"
    first.write_text(".SUBCKT Ring_Core a b\n.ends\n* .subckt commented out\n")
    second.write_text("  .subckt tail_unit drain gate vss\n.ends\n")
    assert levels.defined([first, second]) == {"ring_core", "tail_unit"}


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        levels.defined([tmp_path / "none.sp"])


def test_schematic_leaves_take_every_level_above_them():
    have = {"tail_unit", "delay_cell", "replica_cell", "replica_amp", "vtoi"}
    assert names(levels.files(["dco"], have)) == ["ring.sp", "ring_core.sp", "dco.sp"]


def test_extracted_core_takes_only_the_dco():
    have = {"tail_unit", "ring_core", "vtoi"}
    assert names(levels.files(["dco"], have)) == ["dco.sp"]
    assert names(levels.files(["dco", "divider", "tdc", "pll_analog"], have)) == [
        "dco.sp", "divider.sp", "tdc.sp", "pll_analog.sp"]


def test_a_lone_cell_brings_its_leaves_once():
    assert names(levels.files(["replica_cell", "delay_cell"], set())) == [
        "tail_unit.sp", "replica_cell.sp", "delay_cell.sp"]
    assert names(levels.files(["delay_cell"], {"tail_unit", "ring_core"})) == ["delay_cell.sp"]
    assert levels.files(["delay_cell"], {"delay_cell"}) == []


def test_every_file_named_exists():
    for path in levels.files(["dco", "divider", "tdc", "pll_analog"], set()):
        assert path.is_file(), path


def test_ring_node_follows_the_netlist():
    assert levels.ring_node("s1p", {"tail_unit"}) == "xdco.xcore.xring.s1p"
    assert levels.ring_node("s3n", {"ring_core", "ring", "delay_cell"}) == "xdco.xcore.xring.s3n"
    assert levels.ring_node("s1p", {"ring_core", "tail_unit"}) == "xdco.xcore.xring_s1p"
    assert levels.ring_node("s2n", {"ring_core"}, "xpll.xdco.xcore.") == "xpll.xdco.xcore.xring_s2n"


def test_schematic_leaves_skip_what_the_netlist_holds(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(EXTRACTED + ".subckt tail_unit drain gate vss\n.ends\n")
    lines = levels.schematic_leaves(extracted, ["replica_amp", "replica_cell", "delay_cell"])
    assert [line.rsplit("/", 1)[1] for line in lines] == ["replica_amp.sp", "replica_cell.sp", "delay_cell.sp"]
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC_LEAVES)
    assert levels.schematic_leaves(schematic, ["replica_amp", "replica_cell", "delay_cell"]) == []
