import os
from pathlib import Path

import pytest

from imprintflops.lefsize import LefError, area_within, macro_pins, macro_size

CASES = Path(__file__).parent / "cases" / "lefsize" / "cells.lef"
KIT_LEF = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "sky130hs" / "lef" / "sky130_fd_sc_hs_merged.lef"
OURS = Path(__file__).parent.parent / "views" / "lef" / "ifl_sdfq_1.lef"


@pytest.mark.xfail(strict=True, reason="ifl_sdfq_1 is 26 sites against sdfxtp_1's 23; listed in signoff/pending")
def test_scan_flop_is_no_larger_than_the_kit_flop():
    within, area, kit_area = area_within((OURS, "ifl_sdfq_1"), (KIT_LEF, "sky130_fd_sc_hs__sdfxtp_1"))
    assert within, f"{area} um2 against {kit_area} um2"


def test_a_cell_one_grid_step_wider_is_larger():
    assert area_within((CASES, "ifl_case_1"), (CASES, "ifl_case_1"))[0]
    assert not area_within((CASES, "ifl_case_2"), (CASES, "ifl_case_1"))[0]
    assert area_within((CASES, "ifl_case_1"), (CASES, "ifl_case_2"))[0]


@pytest.mark.parametrize("macro, message", [
    ("ifl_case_3", "unreadable SIZE"),
    ("ifl_case_4", "has 0 SIZE lines"),
    ("ifl_case_9", "no MACRO ifl_case_9"),
])
def test_garbled_or_missing_size_fails(macro, message):
    with pytest.raises(LefError, match=message):
        macro_size(CASES, macro)


def test_missing_file_fails(tmp_path):
    with pytest.raises(LefError, match="cannot read"):
        macro_size(tmp_path / "nokit.lef", "ifl_case_1")


def test_pins_and_their_use_in_file_order():
    assert macro_pins(CASES, "ifl_case_5") == [("VGND", "GROUND"), ("A", "SIGNAL"), ("VPWR", "POWER")]


@pytest.mark.parametrize("macro, message", [
    ("ifl_case_6", "PIN VGND closed by END VPWR"),
    ("ifl_case_1", "MACRO ifl_case_1 has no PIN"),
])
def test_garbled_or_missing_pins_fail(macro, message):
    with pytest.raises(LefError, match=message):
        macro_pins(CASES, macro)
