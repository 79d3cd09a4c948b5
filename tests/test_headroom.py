"""The headroom command's renaming of probes to extracted device names, and its schematics of the blocks left out."""

from pathlib import Path

import pytest

from foyrms import headroom, measure

SCHEMATIC = """.subckt foyrms_sqdiv VDD VSS PSUM PCAS SUMS
XP1C PSUM PCAS SUMS VDD sg13_hv_pmos w=160u l=2u ng=16
XM2A PSUM V2 M2M IIN sg13_hv_nmos w=30u l=10u ng=4
.ends foyrms_sqdiv
"""

EXTRACTED = """.subckt foyrms_sqdiv VDD VSS PSUM PCAS SUMS
X3 sums PCAS PSUM VDD sg13_hv_pmos w=10u l=2u
X7 PSUM V2 m2m IIN sg13_hv_nmos w=7.5u l=10u
X9 PSUM PCAS sums VDD sg13_hv_nmos w=10u l=2u
.ends foyrms_sqdiv
"""

DECK = "save @n.xdut.xcore.xp1c.nsg13_hv_pmos[vds] @n.xdut.xcore.xm2a.nsg13_hv_nmos[vdss]\n"


def test_probes_follow_the_extracted_fingers():
    schematic = headroom.instances(SCHEMATIC, "foyrms_sqdiv")
    extracted = headroom.instances(EXTRACTED, "foyrms_sqdiv")
    renamed = headroom.rename(DECK, schematic, extracted)
    # X9 has the right nets but is an NMOS, so the PMOS probe takes X3 with drain and source swapped
    assert "xcore.x3.nsg13_hv_pmos" in renamed
    assert "xcore.x7.nsg13_hv_nmos" in renamed


def test_schematic_names_stay_in_the_schematic_view():
    schematic = headroom.instances(SCHEMATIC, "foyrms_sqdiv")
    assert headroom.rename(DECK, schematic, schematic) == DECK


def test_a_probe_with_no_finger_fails():
    schematic = headroom.instances(SCHEMATIC, "foyrms_sqdiv")
    extracted = headroom.instances(EXTRACTED.replace("X7 PSUM V2", "X7 PSUM V3"), "foyrms_sqdiv")
    with pytest.raises(measure.MeasurementError, match="xm2a"):
        headroom.rename(DECK, schematic, extracted)


def test_row_parameters_replace_the_deck_defaults():
    deck = ".param irms=40u\n.param crest=0\nIIN 0 IINX sin(0 {irms})\n"
    changed = headroom.parameters(deck, {"SIGNOFF_IRMS": "20u", "SIGNOFF_CREST": "1"})
    assert ".param irms=20u\n.param crest=1\n" in changed
    assert headroom.parameters(deck, {}) == deck


def test_row_parameter_missing_from_the_deck_fails():
    with pytest.raises(measure.MeasurementError, match="crest"):
        headroom.parameters(".param irms=40u\n", {"SIGNOFF_CREST": "1"})


SPLIT = Path(__file__).parent / "cases/headroom_split"
SPLIT_DECK = ("save @n.xdut.xgen.xpg.nsg13_hv_pmos[vds] @n.xdut.xgen.xnbc.nsg13_hv_nmos[vds]\n"
              "save @n.xdut.xcore.xp1c.nsg13_hv_pmos[vds]\n")


def read_split(path):
    return (SPLIT / path.name).read_text()


def test_blocks_outside_the_netlist_come_from_their_schematics():
    body, includes = headroom.prepare(SPLIT_DECK, (SPLIT / "extracted.spice").read_text(), read_split)
    assert "xgen.x13.nsg13_hv_pmos" in body and "xgen.x149.nsg13_hv_nmos" in body
    assert "xcore.xp1c.nsg13_hv_pmos" in body
    assert includes == [f".include {Path('spice/foyrms_sqdiv.spice').resolve()}"]


def test_a_netlist_with_every_block_adds_no_include():
    netlist = (SPLIT / "extracted.spice").read_text() + (SPLIT / "foyrms_sqdiv.spice").read_text()
    body, includes = headroom.prepare(SPLIT_DECK, netlist, read_split)
    assert includes == []
    assert "xcore.xp1c." in body


def test_a_schematic_block_in_the_netlist_keeps_its_names():
    body, includes = headroom.prepare(SPLIT_DECK, (SPLIT / "foyrms_v2gen.spice").read_text(), read_split)
    assert body == SPLIT_DECK
