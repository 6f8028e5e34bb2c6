import os
from pathlib import Path

import pytest

from imprintflops import cli, kitbench
from imprintflops.kitbench import BenchError, liberty_ports

CASES = Path(__file__).parent / "cases" / "kitbench"
KIT_LIBERTY = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "sky130hs" / "lib" / kitbench.LIBERTY


# PORT ORDER FROM LIBERTY

def test_kit_flop_ports_from_the_platform_liberty():
    assert liberty_ports(KIT_LIBERTY, kitbench.KIT_CELL) == ["CLK", "D", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_pins_of_a_test_cell_and_of_timing_groups_are_not_ports():
    assert liberty_ports(CASES / "cells.lib", "ifl_case_flop") == ["CLK", "D", "VGND", "VPWR", "Q"]


@pytest.mark.parametrize("path, cell, message", [
    ("cells.lib", "ifl_case_no_direction", "pin A has no input or output direction"),
    ("cells.lib", "ifl_case_no_output", "lacks inputs, pg_pins or outputs"),
    ("cells.lib", "nokit_cell", "no cell nokit_cell"),
    ("unclosed.lib", "ifl_case_flop", "unclosed.lib:5: file ends inside"),
    ("missing.lib", "ifl_case_flop", "missing.lib: no such file"),
])
def test_garbled_or_missing_liberty_fails(path, cell, message):
    with pytest.raises(BenchError, match=message):
        liberty_ports(CASES / path, cell)


# THE BENCH WITH STAND-IN TOOLS

@pytest.fixture
def bench(stand_in, tmp_path, monkeypatch):
    stand_in("magic", 'cp "$FAKE_KIT_NETLIST" "$OUT"; exit "$FAKE_MAGIC_STATUS"')
    stand_in("ngspice", 'cat "$FAKE_NGSPICE_OUTPUT"')
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    monkeypatch.setenv("FLOW_HOME", str(CASES / "flow"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "ours.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("FAKE_KIT_NETLIST", str(CASES / "kit_flop.spice"))
    monkeypatch.setenv("FAKE_MAGIC_STATUS", "0")
    monkeypatch.setenv("FAKE_NGSPICE_OUTPUT", str(CASES / "ngspice_complete.txt"))
    (tmp_path / "run").mkdir()
    return monkeypatch


def printed(capsys):
    output = capsys.readouterr()
    figures = dict(line.split(" = ") for line in output.out.splitlines() if " = " in line)
    return {name: float(value) for name, value in figures.items()}, output.err


def test_figures_and_ratios_are_printed(bench, capsys):
    assert kitbench.main() == 0
    figures, _ = printed(capsys)
    assert figures["clkq_ratio"] == pytest.approx(310 / 205, rel=1e-5)
    assert figures["energy_ratio"] == pytest.approx((96 / 100 + 88 / 80) / 2, rel=1e-5)
    assert figures["kit_hold_low_fj"] == 47
    assert not any("q_end" in name for name in figures)


@pytest.mark.parametrize("variable, value, message", [
    ("FAKE_NGSPICE_OUTPUT", CASES / "ngspice_missing.txt", "no value for kit_fall_fj"),
    ("FAKE_NGSPICE_OUTPUT", CASES / "ngspice_kit_holds.txt", "kit_Q is 1.800 V at the end of cycle 3, not low"),
    ("FAKE_NGSPICE_OUTPUT", CASES / "ngspice_empty.txt", "no value for ours_tplh_ps"),
    ("FAKE_NGSPICE_OUTPUT", CASES / "missing.txt", "ngspice exited 1"),
    ("FAKE_MAGIC_STATUS", "1", "extract.tcl failed on sky130_fd_sc_hs__sdfxtp_1"),
    ("FAKE_KIT_NETLIST", CASES / "kit_flop_ports.spice", "ports D Q SCD SCE CLK"),
    ("FAKE_KIT_NETLIST", CASES / "missing.spice", "no usable netlist"),
    ("SIGNOFF_NETLIST", CASES / "kit_flop.spice", "subcircuit sky130_fd_sc_hs__sdfxtp_1, not ifl_sdfq_1"),
    ("SIGNOFF_HEADER", "", "SIGNOFF_HEADER not set"),
])
def test_any_failure_exits_non_zero(bench, capsys, variable, value, message):
    bench.setenv(variable, str(value))
    assert kitbench.main() == 1
    _, error = printed(capsys)
    assert message in error


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "1e400", "0", "-0.0", "-1.8", "garbled", "1.8 V"])
def test_a_supply_that_is_not_a_finite_positive_voltage_fails(bench, capsys, value):
    bench.setenv("SIGNOFF_VDD", value)
    assert kitbench.main() == 1
    _, error = printed(capsys)
    assert error.startswith(f"kit_sdfq_1: SIGNOFF_VDD is {value!r}, not a")
    assert not (Path(os.environ["SIGNOFF_DIR"]) / "kit_sdfq_1.sp").exists()


def test_a_missing_supply_fails(bench, capsys):
    bench.delenv("SIGNOFF_VDD")
    assert kitbench.main() == 1
    assert "SIGNOFF_VDD not set" in printed(capsys)[1]


@pytest.mark.parametrize("value, vdd", [("1e-3", 0.001), ("1.8", 1.8), (" 1.60 ", 1.6)])
def test_a_small_positive_supply_is_read(value, vdd):
    assert kitbench.supply_voltage(value) == vdd


def test_missing_magic_exits_non_zero(bench, capsys, tmp_path):
    bench.setenv("PATH", str(tmp_path / "tools"))
    (tmp_path / "tools" / "magic").unlink()
    assert kitbench.main() == 1
    assert "magic is not on PATH" in printed(capsys)[1]


# THE KIT'S NETLIST ALONE

def test_kit_netlist_command_writes_the_kit_flop(bench, capsys, tmp_path):
    output = tmp_path / "sky130_fd_sc_hs__sdfxtp_1.spice"
    assert cli.main(["kitnetlist", str(output)]) == 0
    assert output.read_text() == (CASES / "kit_flop.spice").read_text()
    assert "2 devices and 0.10 fF, ports CLK D SCD SCE VGND VNB VPB VPWR Q" in capsys.readouterr().out


@pytest.mark.parametrize("variable, value, message", [
    ("FAKE_MAGIC_STATUS", "1", "extract.tcl failed on sky130_fd_sc_hs__sdfxtp_1"),
    ("FAKE_KIT_NETLIST", CASES / "kit_flop_ports.spice", "ports D Q SCD SCE CLK"),
    ("FLOW_HOME", CASES / "nokit", "nokit/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib: no such file"),
])
def test_kit_netlist_command_fails_naming_the_cause(bench, capsys, tmp_path, variable, value, message):
    bench.setenv(variable, str(value))
    assert cli.main(["kitnetlist", str(tmp_path / "kit.spice")]) == 1
    assert message in capsys.readouterr().err


def test_kit_netlist_command_without_flow_home_is_one_line(bench, capsys, tmp_path):
    bench.delenv("FLOW_HOME")
    assert cli.main(["kitnetlist", str(tmp_path / "kit.spice")]) == 1
    assert capsys.readouterr().err == ("imprintflops kitnetlist: FLOW_HOME is not set, "
                                       "so the sky130hs platform cannot be found\n")


def test_kit_netlist_under_a_regular_file_is_one_line(bench, capsys, tmp_path):
    (tmp_path / "file").write_text("not a folder\n")
    assert cli.main(["kitnetlist", str(tmp_path / "file" / "kit.spice")]) == 1
    assert capsys.readouterr().err == (f"imprintflops kitnetlist: {tmp_path / 'file' / 'kit.spice'}: "
                                       f"{tmp_path / 'file'} is not a folder\n")


@pytest.mark.parametrize("variable, value", [
    ("FAKE_KIT_NETLIST", CASES / "kit_flop_ports.spice"),
    ("FAKE_KIT_NETLIST", CASES / "missing.spice"),
    ("FAKE_MAGIC_STATUS", "1"),
])
def test_a_failed_extraction_leaves_no_netlist(bench, capsys, tmp_path, variable, value):
    bench.setenv(variable, str(value))
    assert cli.main(["kitnetlist", str(tmp_path / "out" / "kit.spice")]) == 1
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == ["kit.log"]
