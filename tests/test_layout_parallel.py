# ============================================================================
# test_layout_parallel.py  Merge of the parallel fingers of an extraction
# ============================================================================

from pathlib import Path

import pytest

from ustra_layout import parallel

CASE = Path(__file__).parent / "cases" / "parallel" / "extracted.spice"


def merged_lines():
    text, fingers, instances = parallel.merge(CASE.read_text())
    return text.splitlines(), fingers, instances


def test_counts():
    _, fingers, instances = merged_lines()
    assert (fingers, instances) == (5, 3)


def test_equal_fingers_become_one_instance_with_mult():
    lines, _, _ = merged_lines()
    found = [line for line in lines if " sky130_fd_pr__nfet_01v8 " in line and "ad=0.58 as=0.58" in line]
    assert len(found) == 1
    assert found[0].split()[1:5] == ["d", "g", "s", "b"]
    assert found[0].endswith("m=2 mult=2")


def test_swapped_edge_fingers_meet_with_their_areas_swapped():
    lines, _, _ = merged_lines()
    edge = [line for line in lines if "ad=1.16" in line or "as=1.16" in line]
    assert len(edge) == 1 and "ad=1.16" in edge[0] and edge[0].endswith("m=2 mult=2")


def test_continuation_and_other_lines_kept():
    lines, _, _ = merged_lines()
    single = [line for line in lines if "pfet_g5v0d10v5" in line]
    assert len(single) == 1 and "w=10" in single[0] and "m=" not in single[0]
    assert any(line.startswith("X5 out s sky130_fd_pr__cap_mim_m3_1") for line in lines)
    assert any(line.startswith("X6 d s b sky130_fd_pr__res_high_po_0p35") for line in lines)
    assert "C0 d s 1.5f" in lines and lines[0] == "* ustra_core, extracted by Magic"


def test_multiplied_input_is_refused():
    with pytest.raises(ValueError):
        parallel.merge("X0 d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2\n")
