import os
from pathlib import Path

import pytest

from imprintflops import clkq, ngspice, spice
from imprintflops.extract import ExtractError, extract

ROOT = Path(__file__).parent.parent
CELL = "ifl_sdfq_1"
SIGNOFF_NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
LAYOUTS = [ROOT / "build" / "extracted" / f"{CELL}.gds", ROOT / "build" / "gds" / f"{CELL}.gds"]
LIBRARY = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
LIMIT_PS = 0.5


def layout():
    found = [path for path in LAYOUTS if path.is_file()]
    assert found, f"no layout of {CELL}: run make finish and signoff extract signoff/imprintflops.toml {CELL}"
    assert SIGNOFF_NETLIST.is_file(), f"no {SIGNOFF_NETLIST}: run signoff extract signoff/imprintflops.toml {CELL}"
    return found[0]


def renamed(source, target, name):
    lines = []
    for line in Path(source).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in (".subckt", ".ends"):
            words[1] = name
            line = " ".join(words)
        lines.append(line)
    Path(target).write_text("\n".join(lines) + "\n")


@pytest.mark.built
def test_script_gives_signoffs_netlist(tmp_path):
    ours = extract(layout(), CELL, clkq.PORTS, tmp_path / f"{CELL}.spice")
    assert spice.compare(ours, spice.read(SIGNOFF_NETLIST, CELL)) == []

    renamed(tmp_path / f"{CELL}.spice", tmp_path / "script.spice", f"{CELL}_script")
    header = [f".lib {LIBRARY} tt", ".temp 25", ".param vdd=1.8",
              f".include {tmp_path / 'script.spice'}", f".include {SIGNOFF_NETLIST}"]
    deck = clkq.deck("* extract.tcl against signoff extract", {"script": f"{CELL}_script", "signoff": CELL},
                     header, "energy")
    found = clkq.figures(ngspice.run(deck, tmp_path), ["script_tplh_ps", "script_tphl_ps",
                                                       "signoff_tplh_ps", "signoff_tphl_ps"])
    assert clkq.delay_differences(found, "script", "signoff", LIMIT_PS) == []


@pytest.mark.parametrize("script, signoff", [((300.5, 310), (300, 310.49)), ((300, 310.49), (300.5, 310))])
def test_delays_half_a_picosecond_apart_agree(script, signoff):
    found = {"a_tplh_ps": script[0], "a_tphl_ps": script[1], "b_tplh_ps": signoff[0], "b_tphl_ps": signoff[1]}
    assert clkq.delay_differences(found, "a", "b", LIMIT_PS) == []


@pytest.mark.parametrize("script, signoff, edge", [
    ((300.51, 310), (300, 310), "tplh_ps"),
    ((300, 310), (300.51, 310), "tplh_ps"),
    ((300, 310), (300, 310.51), "tphl_ps"),
    ((300, 310.51), (300, 310), "tphl_ps"),
])
def test_delays_just_past_half_a_picosecond_fail(script, signoff, edge):
    found = {"a_tplh_ps": script[0], "a_tphl_ps": script[1], "b_tplh_ps": signoff[0], "b_tphl_ps": signoff[1]}
    problems = clkq.delay_differences(found, "a", "b", LIMIT_PS)
    assert len(problems) == 1 and problems[0].startswith(edge)


# FAILURES

def stand_in_magic(folder, body):
    path = folder / "magic"
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(0o755)
    return folder


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ExtractError, match="magic is not on PATH"):
        extract(tmp_path / f"{CELL}.gds", CELL, clkq.PORTS, tmp_path / "out.spice")


@pytest.mark.parametrize("netlist, message", [
    ("empty.spice", "no .subckt"),
    ("bad_width.spice", "unreadable value"),
    ("no_ends.spice", "has no .ends"),
])
def test_empty_or_garbled_netlist_fails(tmp_path, monkeypatch, netlist, message):
    tools = stand_in_magic(tmp_path, f'cp {ROOT / "tests" / "cases" / "spice" / netlist} "$OUT"')
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    with pytest.raises(ExtractError, match=message):
        extract(tmp_path / "ifl_case.gds", "ifl_case", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], tmp_path / "out.spice")


@pytest.mark.built
@pytest.mark.parametrize("cell, ports, message", [
    ("nokit_cell", clkq.PORTS, "has no cell nokit_cell"),
    (CELL, ("CLK", "D", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "QN"), "has no label QN"),
])
def test_missing_cell_or_port_fails(tmp_path, cell, ports, message):
    with pytest.raises(ExtractError, match="extract.tcl failed"):
        extract(layout(), cell, ports, tmp_path / "out.spice")
    assert message in (tmp_path / "out.log").read_text()


def test_failed_simulation_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("* a cell that is not there\nx1 a 0 nokit_cell\nv1 a 0 1\n.tran 1n 10n\n.end\n", tmp_path)
