import os
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

from imprintflops import char, cli, ngspice
from imprintflops.output import OutputError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char"
FLOP = char.CELLS["ifl_sdfq_1"]
PORTS = ["CLK", "D", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q"]
TT = {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25}


# STIMULUS

def test_pwl_places_each_ramp_about_its_50_percent_point():
    text = char.pwl(0, [(1.0, 1), (2.0, 0)], 0.06, 1.8)
    values = [float(word) for word in text.strip("[] ").split()]
    assert values == pytest.approx([0, 0, 0.95e-9, 0, 1.05e-9, 1.8, 1.95e-9, 1.8, 2.05e-9, 0])


def test_pwl_with_overlapping_edges_fails():
    with pytest.raises(char.CharacterisationError):
        char.pwl(0, [(1.0, 1), (1.05, 0)], 0.06, 1.8)


# CONSTRAINT STATES

@pytest.mark.parametrize("search", char.constraint_searches(), ids=lambda search: search.name)
def test_each_search_stores_the_other_level_first(search):
    pin, before, after, fixed, stored = char.constraint_states(search)
    assert before != after
    levels = dict(fixed)
    if search.kind == "setup_rising":
        levels[pin] = before
        assert FLOP.next_state(levels) == 1 - stored
        levels[pin] = after
        assert FLOP.next_state(levels) == stored
    else:
        levels[pin] = after
        assert FLOP.next_state(levels) == 1 - stored
        levels[pin] = before
        assert FLOP.next_state(levels) == stored


def test_sixteen_searches():
    searches = char.constraint_searches()
    assert len(searches) == 16
    assert sum(search.pin == "SCE" for search in searches) == 8


def sce_pair(first, second):
    searches = [search for search in char.constraint_searches()
                if search.pin == "SCE" and search.kind == "setup_rising" and search.data_rising]
    return {searches[0]: first, searches[1]: second}


def complete(found):
    for search in char.constraint_searches():
        if search not in found:
            found[search] = [[0.0] * 3 for _ in range(3)]
    return found


@pytest.mark.parametrize("order", ["stored 0 greater", "stored 1 greater"])
def test_sce_takes_the_greater_stored_level_in_both_orders(order):
    low = [[0.10] * 3 for _ in range(3)]
    high = [[0.12] * 3 for _ in range(3)]
    pair = sce_pair(high, low) if order == "stored 0 greater" else sce_pair(low, high)
    merged = char.merge_constraints(complete(pair))
    entry = next(entry for entry in merged if entry["pin"] == "SCE" and entry["type"] == "setup_rising")
    assert entry["rise"] == high


def test_a_missing_data_edge_fails():
    found = complete({})
    del found[next(search for search in found if search.pin == "D" and not search.data_rising)]
    with pytest.raises(char.CharacterisationError):
        char.merge_constraints(found)


# DECK

def test_deck_maps_supplies_and_keeps_port_order(tmp_path):
    netlist = tmp_path / "ifl_sdfq_1.spice"
    netlist.write_text(".subckt ifl_sdfq_1 CLK D SCD SCE VGND VNB VPB VPWR Q\n.ends\n")
    corner = {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25}
    text = char.deck(FLOP, corner, netlist, "/pdk")
    assert "xcell clk d scd sce 0 0 vdd vdd q ifl_sdfq_1" in text
    assert '.lib "/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt' in text


def test_deck_of_a_netlist_without_body_pins_fails(tmp_path):
    netlist = tmp_path / "ifl_sdfq_1.spice"
    netlist.write_text(".subckt ifl_sdfq_1 CLK D SCD SCE VGND VPWR Q\n.ends\n")
    corner = {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25}
    with pytest.raises(char.CharacterisationError, match="VNB VPB"):
        char.deck(FLOP, corner, netlist, "/pdk")


def test_deck_of_another_cell_fails(tmp_path):
    netlist = tmp_path / "ifl_sdfq_1.spice"
    netlist.write_text(".subckt other A Y\n.ends\n")
    with pytest.raises(char.CharacterisationError, match="no subcircuit"):
        char.subcircuit_ports(netlist, "ifl_sdfq_1")


def test_characterise_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(char.CharacterisationError, match="make extract"):
        char.characterise("ifl_sdfq_1", pdk_root="/pdk", extracted=tmp_path)


def test_characterise_refuses_an_unknown_corner(tmp_path):
    (tmp_path / "ifl_sdfq_1.spice").write_text(".subckt ifl_sdfq_1\n.ends\n")
    with pytest.raises(char.CharacterisationError, match="nokit_corner"):
        char.characterise("ifl_sdfq_1", ["nokit_corner"], pdk_root="/pdk", extracted=tmp_path)


def test_characterise_refuses_a_cell_without_logic():
    with pytest.raises(char.CharacterisationError, match="no logic"):
        char.characterise("ifl_tap_1", pdk_root="/pdk")


# PORT CHECK

def test_ports_continue_on_plus_lines_past_a_comment():
    assert char.checked_ports(FLOP, CASES / "continued.spice", "ifl_sdfq_1") == PORTS


def test_parameters_after_the_ports_are_no_ports():
    assert char.subcircuit_ports(CASES / "continued_parameters.spice", "ifl_sdfq_1") == PORTS
    text = char.deck(FLOP, TT, CASES / "continued_parameters.spice", "/pdk")
    assert "xcell clk d scd sce 0 0 vdd vdd q ifl_sdfq_1" in text


def test_a_port_missing_from_the_last_plus_line_fails():
    with pytest.raises(char.CharacterisationError, match="ifl_sdfq_1 lacks the ports Q$"):
        char.checked_ports(FLOP, CASES / "continued_without_q.spice", "ifl_sdfq_1")


@pytest.mark.parametrize("name, message", [
    ("cut.spice", "cut.spice: ifl_sdfq_1 has no .ends, so the netlist is cut short"),
    ("garbled.spice", "garbled.spice: cannot be read"),
    ("missing.spice", "missing.spice: cannot be read"),
])
def test_a_cut_garbled_or_missing_netlist_fails(name, message):
    with pytest.raises(char.CharacterisationError, match=message):
        char.checked_ports(FLOP, CASES / name, "ifl_sdfq_1")


# COMMAND ERRORS

@pytest.fixture
def kit(tmp_path):
    """A PDK root whose models file exists, so that characterise gets as far as its workers."""
    models = tmp_path / "pdk" / char.MODELS
    models.parent.mkdir(parents=True)
    models.write_text("* stand-in\n")
    return tmp_path / "pdk"


def command(capsys, options, netlist=CASES / "continued.spice"):
    code = cli.main(["char", "ifl_sdfq_1", "--corner", "tt_025C_1v80", "--netlist", str(netlist), *options])
    error = capsys.readouterr().err
    return code, error.splitlines()


@pytest.mark.parametrize("value", ["0", "-1", "two", "1.5", ""])
def test_workers_under_one_or_garbled_exit_2(capsys, value):
    with pytest.raises(SystemExit) as exit:
        cli.main(["char", "ifl_sdfq_1", "--workers", value])
    assert exit.value.code == 2
    assert "argument --workers" in capsys.readouterr().err


def test_workers_without_a_value_exit_2(capsys):
    with pytest.raises(SystemExit) as exit:
        cli.main(["char", "ifl_sdfq_1", "--workers"])
    assert exit.value.code == 2


def test_one_worker_is_passed_on(monkeypatch, capsys):
    given = {}

    def stand_in(cell, corner_names, workers, **keywords):
        given["workers"] = workers
        raise char.CharacterisationError("stopped")

    monkeypatch.setattr(char, "characterise", stand_in)
    assert cli.main(["char", "ifl_sdfq_1", "--workers", "1"]) == 1
    assert given == {"workers": 1}


def test_characterise_refuses_no_workers(kit, tmp_path):
    with pytest.raises(char.CharacterisationError, match="^0 workers"):
        char.characterise("ifl_sdfq_1", ["tt_025C_1v80"], 0, pdk_root=kit, results=tmp_path / "results",
                          netlist=CASES / "continued.spice")


def test_pdk_root_without_models_is_one_line(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    code, lines = command(capsys, ["--results", str(tmp_path / "results")])
    assert code == 1
    assert lines == [f"imprintflops char: {tmp_path / char.MODELS} is missing, so PDK_ROOT names no sky130A kit"]
    assert not (tmp_path / "results").exists()


@pytest.mark.parametrize("netlist, message", [
    ("cut.spice", "has no .ends, so the netlist is cut short"),
    ("continued_without_q.spice", "lacks the ports Q"),
    ("garbled.spice", "cannot be read"),
])
def test_a_bad_netlist_is_one_line(monkeypatch, capsys, kit, tmp_path, netlist, message):
    monkeypatch.setenv("PDK_ROOT", str(kit))
    code, lines = command(capsys, ["--results", str(tmp_path / "results")], CASES / netlist)
    assert code == 1
    assert len(lines) == 1 and lines[0].startswith("imprintflops char: ") and message in lines[0]


@pytest.mark.parametrize("results", ["file/results", "file"])
def test_results_on_a_regular_file_is_one_line(monkeypatch, capsys, kit, tmp_path, results):
    (tmp_path / "file").write_text("not a folder\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    code, lines = command(capsys, ["--results", str(tmp_path / results)])
    assert code == 1
    assert lines == [f"imprintflops char: results folder {tmp_path / results}: "
                     f"{tmp_path / results / 'run'}: Not a directory"]


def test_results_folders_are_made_however_deep(tmp_path):
    char.prepare_results(tmp_path / "new" / "results", ["tt_025C_1v80"])
    assert (tmp_path / "new" / "results" / "run").is_dir()
    assert (tmp_path / "new" / "results" / "tt_025C_1v80").is_dir()


def test_results_go_through_the_output_writer(monkeypatch, kit, tmp_path):
    names = []
    monkeypatch.setattr(char, "write_text", lambda path, text: names.append(path))
    monkeypatch.setattr(char, "gather", lambda *arguments: [])
    monkeypatch.setattr(char, "assemble", lambda *arguments: {})
    char.characterise("ifl_sdfq_1", ["tt_025C_1v80"], 1, pdk_root=kit, results=tmp_path / "results",
                      netlist=CASES / "continued.spice")
    assert names == [tmp_path / "results" / "tt_025C_1v80" / "ifl_sdfq_1.json"]


class StandInSession:
    def __init__(self, log):
        self.decks = []

    def load(self, text):
        if "nfet_bogus" in text:
            raise char.SimulationError("ngspice failed on the deck: Error: unknown subckt")
        self.decks.append(text)


def test_the_deck_goes_through_the_output_writer(monkeypatch, tmp_path):
    names = []
    monkeypatch.setattr(char, "write_text", lambda path, text: names.append(path))
    monkeypatch.setattr(char, "Session", StandInSession)
    monkeypatch.setattr(char, "run_job", lambda bench, job: "figures")
    monkeypatch.setattr(char, "_worker", {})
    char._start_worker(tmp_path, "/pdk")
    task = ("ifl_sdfq_1", "ifl_sdfq_1", TT, str(CASES / "continued.spice"), 3, ("pulse", None))
    assert char._work(task) == ("tt_025C_1v80", 3, "figures", 0)
    assert names == [tmp_path / "run" / f"worker-{os.getpid()}" / "tt_025C_1v80.sp"]


def test_a_deck_that_does_not_load_names_the_subcircuit_and_the_corner(monkeypatch, tmp_path):
    monkeypatch.setattr(char, "Session", StandInSession)
    monkeypatch.setattr(char, "_worker", {})
    monkeypatch.setattr(char, "deck", lambda *arguments: "xcell nfet_bogus")
    char._start_worker(tmp_path, "/pdk")
    task = ("ifl_sdfq_1", "nokit_flop", TT, str(CASES / "continued.spice"), 0, ("pulse", None))
    with pytest.raises(char.CharacterisationError, match="^nokit_flop tt_025C_1v80: ngspice failed on the deck"):
        char._work(task)


def test_an_unwritable_result_is_a_characterisation_error(monkeypatch, kit, tmp_path):
    def failing(path, text):
        raise OutputError(f"{path}: No space left on device")

    monkeypatch.setattr(char, "write_text", failing)
    monkeypatch.setattr(char, "gather", lambda *arguments: [])
    monkeypatch.setattr(char, "assemble", lambda *arguments: {})
    with pytest.raises(char.CharacterisationError, match="ifl_sdfq_1.json: No space left on device"):
        char.characterise("ifl_sdfq_1", ["tt_025C_1v80"], 1, pdk_root=kit, results=tmp_path / "results",
                          netlist=CASES / "continued.spice")


# ANOTHER NETLIST OF THE SAME FUNCTION

KIT_PORTS = "CLK D SCD SCE VGND VNB VPB VPWR Q"


def other_netlist(tmp_path, text):
    netlist = tmp_path / "nokit.spice"
    netlist.write_text(text)
    return netlist


def test_deck_instantiates_the_named_subcircuit(tmp_path):
    netlist = other_netlist(tmp_path, f".subckt nokit_flop {KIT_PORTS}\n.ends\n")
    corner = {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25}
    text = char.deck(FLOP, corner, netlist, "/pdk", "nokit_flop")
    assert "xcell clk d scd sce 0 0 vdd vdd q nokit_flop" in text
    assert text.startswith("* imprintflops char nokit_flop tt_025C_1v80")


def test_characterise_refuses_a_missing_netlist_naming_it(tmp_path):
    with pytest.raises(char.CharacterisationError, match=f"^{tmp_path}/nokit.spice is missing$"):
        char.characterise("ifl_sdfq_1", pdk_root="/pdk", netlist=tmp_path / "nokit.spice")


def test_characterise_refuses_a_missing_subcircuit_naming_it(tmp_path):
    netlist = other_netlist(tmp_path, f".subckt nokit_flop {KIT_PORTS}\n.ends\n")
    with pytest.raises(char.CharacterisationError, match="nokit.spice has no subcircuit nokit_other"):
        char.characterise("ifl_sdfq_1", pdk_root="/pdk", netlist=netlist, subcircuit="nokit_other")


def test_the_subcircuit_defaults_to_the_cell(tmp_path):
    netlist = other_netlist(tmp_path, f".subckt nokit_flop {KIT_PORTS}\n.ends\n")
    with pytest.raises(char.CharacterisationError, match="nokit.spice has no subcircuit ifl_sdfq_1"):
        char.characterise("ifl_sdfq_1", pdk_root="/pdk", netlist=netlist)


def test_characterise_refuses_a_subcircuit_without_the_cells_ports(tmp_path):
    netlist = other_netlist(tmp_path, ".subckt nokit_flop CK D SCD SCE VGND VNB VPB VPWR Q\n.ends\n")
    with pytest.raises(char.CharacterisationError, match="nokit_flop lacks the ports CLK$"):
        char.characterise("ifl_sdfq_1", pdk_root="/pdk", netlist=netlist, subcircuit="nokit_flop")


def test_results_are_named_by_the_subcircuit(tmp_path):
    assert char.results_path(tmp_path, "ss_100C_1v60", "nokit_flop") == tmp_path / "ss_100C_1v60" / "nokit_flop.json"
    job_list = [("pulse", (True, 0)), ("pulse", (False, 0))]
    data = char.assemble(FLOP, "nokit_flop", {"name": "ss_100C_1v60", "process": "ss", "vdd": 1.6, "temp": 100},
                         job_list, {0: 0.15, 1: 0.22}, 2)
    assert data["cell"] == "nokit_flop"


def test_a_failed_job_names_the_subcircuit_and_the_corner(monkeypatch):
    def failing(bench, job):
        raise char.CharacterisationError("SCD_hold_rising_rise_ at 0.8, 0.05 ns: no offset")

    monkeypatch.setattr(char, "run_job", failing)
    monkeypatch.setitem(char._worker, "corner", "ss_100C_1v60")
    monkeypatch.setitem(char._worker, "bench", char.Bench(None, FLOP, {"vdd": 1.6}, "nokit_flop"))
    corner = {"name": "ss_100C_1v60", "process": "ss", "vdd": 1.6, "temp": 100}
    with pytest.raises(char.CharacterisationError,
                       match="^nokit_flop ss_100C_1v60 constraint: SCD_hold_rising_rise_ at 0.8, 0.05 ns"):
        char._work(("ifl_sdfq_1", "nokit_flop", corner, "nokit.spice", 0, ("constraint", None)))


@pytest.mark.parametrize("options, expected", [
    ([], {"netlist": None, "subcircuit": None, "results": "build/char"}),
    (["--netlist", "build/kit/nokit.spice", "--subcircuit", "nokit_flop", "--results", "build/kit/char"],
     {"netlist": "build/kit/nokit.spice", "subcircuit": "nokit_flop", "results": "build/kit/char"}),
])
def test_command_passes_the_options_on(monkeypatch, capsys, options, expected):
    given = {}

    def stand_in(cell, corner_names, workers, **keywords):
        given.update(keywords, cell=cell)
        raise char.CharacterisationError("stopped")

    monkeypatch.setattr(char, "characterise", stand_in)
    assert cli.main(["char", "ifl_sdfq_1", *options]) == 1
    assert given == dict(expected, cell="ifl_sdfq_1")
    assert capsys.readouterr().err == "imprintflops char: stopped\n"


# NGSPICE SESSION
# libngspice holds one session a process, so each case runs in its own.

SESSION = """
import sys
from imprintflops.ngspice import Session, SimulationError
session = Session(sys.argv[1])
deck = '''* divider
vsupply vdd 0 1.8
r1 vdd mid 1k
r2 mid 0 1k
c1 mid 0 1p
.end'''
{body}
"""


def run_session(tmp_path, body):
    script = SESSION.replace("{body}", textwrap.dedent(body))
    return subprocess.run([sys.executable, "-c", script, str(tmp_path / "ngspice.log")],
                          capture_output=True, text=True, cwd=ROOT, timeout=60)


def test_session_runs_a_transient(tmp_path):
    result = run_session(tmp_path, """
        session.load(deck)
        time, vectors = session.transient(1e-10, 1e-8, ["mid"])
        print(round(vectors["mid"][-1], 3))
    """)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "0.9"


@pytest.mark.parametrize("body, message", [
    ("session.load(deck.replace('r2 mid 0 1k', 'r2 mid 0 garbled'))", "could not load|failed"),
    ("session.load(deck)\nsession.transient(1e-10, 1e-8, ['nowhere'])", "no vector nowhere"),
    ("session.load(deck)\nsession.command('tran 1e-10')", "failed|tran"),
    ("session.load('* empty\\n.end')\nsession.transient(1e-10, 1e-8, ['mid'])", "failed|no vector|error"),
])
def test_session_fails_on_a_garbled_deck_or_a_missing_vector(tmp_path, body, message):
    result = run_session(tmp_path, f"""
        try:
            {body.replace(chr(10), chr(10) + '            ')}
        except SimulationError as error:
            print('failed:', error)
            sys.exit(3)
        print('passed')
    """)
    assert result.returncode == 3, result.stdout + result.stderr
    assert "failed:" in result.stdout


def test_a_batch_run_in_a_folder_under_a_regular_file_fails(tmp_path, stand_in):
    stand_in("ngspice", "exit 0")
    (tmp_path / "file").write_text("not a folder\n")
    with pytest.raises(ngspice.SimulationError, match="file/run/.spiceinit: .*file/run is not a folder"):
        ngspice.run("* empty\n.end\n", tmp_path / "file" / "run")
