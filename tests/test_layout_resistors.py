# ============================================================================
# test_layout_resistors.py  Reading of the ustra_bias resistor cards
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from ustra_layout.resistors import (Resistor, cards, compose, long_resistors,  # noqa: E402
                                    read_values, resistors)

EXTRACTED = (ROOT / "tests/cases/resistors/extracted.spice").read_text()


# ----------------------------------------------------------------------------
# Cards
# ----------------------------------------------------------------------------

def test_continued_cards_are_joined_and_comments_dropped():
    joined = cards("* title\nX1 a b\n+ c model l=2\n\n* note\nR2 a 0 1k\n")
    assert joined == ["X1 a b c model l=2", "R2 a 0 1k"]


def test_only_resistors_of_the_cell_are_kept():
    found = resistors(EXTRACTED)
    assert [part.name for part in found] == ["X5", "X26", "X23", "X74"]
    assert found[1] == Resistor("X26", ("net_92_065", "mirror_main"), "vss", "sky130_fd_pr__res_high_po_0p69", 180.15)
    assert all(part.width == "" for part in found)


def test_long_resistors_leave_the_trim_out():
    assert [part.name for part in long_resistors(EXTRACTED)] == ["X5", "X26", "X74"]


def test_schematic_cards_keep_their_width():
    text = ".subckt ustra_bias vdd vss\nXRplain mirror_main vss vss sky130_fd_pr__res_high_po w=0.69 l=361.41\n.ends\n"
    (part,) = resistors(text)
    assert part.width == "0.69"
    assert part.settings == "w=0.69 l=361.41"


def test_the_schematic_has_eight_long_resistors():
    text = (ROOT / "spice/ustra_bias.spice").read_text()
    names = [part.name for part in long_resistors(text)]
    assert sorted(names) == sorted(["XRreference", "XRpeaking", "XRplain", "XRcascode_peak", "XRfoot_low",
                                    "XRaux_upper", "XRaux_lower", "XRladder_foot"])


def test_a_missing_cell_or_length_is_an_error():
    with pytest.raises(ValueError, match="no subcircuit ustra_bias"):
        resistors(".subckt other a b\n.ends\n")
    with pytest.raises(ValueError, match="no length"):
        resistors(".subckt ustra_bias a b\nX1 a b 0 sky130_fd_pr__res_high_po w=1\n.ends\n")


# ----------------------------------------------------------------------------
# Deck and results
# ----------------------------------------------------------------------------

def test_deck_drives_each_long_resistor_of_both_networks():
    drawn = resistors(EXTRACTED)
    schematic = [Resistor("XRaux_lower", ("vg_aux", "ladder_foot"), "vss", "sky130_fd_pr__res_high_po", 59.9, "1.41")]
    deck = compose("header.spice", drawn, schematic, schematic)
    assert ".include header.spice" in deck
    assert "xd_X74 d_ladder_foot d_vg_aux d_vss sky130_fd_pr__res_high_po_1p41 l=59.9" in deck
    assert "xs_XRaux_lower s_vg_aux s_ladder_foot s_vss sky130_fd_pr__res_high_po w=1.41 l=59.9" in deck
    assert "id0 d_ladder_foot d_vg_aux dc 0" in deck
    assert "let drawn0 = (v(d_vg_aux) - v(d_ladder_foot))/1e-06" in deck


def test_printed_values_are_read_in_order():
    log = "drawn0 = 1.0e+04\nschematic0 = 9.9e+03\ndrawn1 = 5.0e+03\nschematic1 = 5.0e+03\n"
    assert read_values(log, 2) == [(1.0e4, 9.9e3), (5.0e3, 5.0e3)]
    with pytest.raises(RuntimeError, match="schematic1"):
        read_values("drawn0 = 1\nschematic0 = 1\ndrawn1 = 2\n", 2)
