import re
from pathlib import Path

import pytest

from imprintflops.netlist import read_spice
from imprintflops.stick import Gate, StickError, load, place

CASES = Path(__file__).parent / "cases" / "stick"
SIZING = Path(__file__).parent / "cases" / "sizing"
FIXTURES = Path(__file__).parent / "fixtures"

STRIPS = '''
[[strip]]
type = "nfet"
sequence = {nfet}

[[strip]]
type = "pfet"
sequence = {pfet}
'''


def write(tmp_path, nfet='["VGND", "inv_n", "Y"]', pfet='["VPWR", "inv_p", "Y"]', extra=""):
    path = tmp_path / "ifl_inv_1.stick.toml"
    path.write_text('cell = "ifl_inv_1"\n' + STRIPS.format(nfet=nfet, pfet=pfet) + extra)
    return path


def test_load():
    stick = load(CASES / "scanmux.stick.toml")

    assert stick.cell == "ifl_scanmux_1"
    assert stick.strips["nfet"][:4] == ("VGND", "sce_n1", "sce_n", "|")
    assert stick.fingers == {}
    assert load(CASES / "inv_two_fingers.stick.toml").fingers == {"inv_n": 2, "inv_p": 2}


def test_place_expands_fingers_and_breaks():
    circuit = read_spice(CASES / "inv_minimum.spice", "ifl_inv_1")
    placement = place(load(CASES / "inv_two_fingers.stick.toml"), circuit)

    assert placement.columns == 3
    nfet, pfet = placement.diffusions
    assert (nfet.kind, nfet.nets) == ("nfet", ("VGND", "Y", "VGND"))
    assert nfet.gates == (Gate(1, "inv_n", 0, "A", pytest.approx(0.36), 0.15),
                          Gate(2, "inv_n", 1, "A", pytest.approx(0.36), 0.15))
    assert (pfet.kind, pfet.nets) == ("pfet", ("VPWR", "Y", "VPWR"))


def test_place_scan_mux_columns():
    circuit = read_spice(CASES / "scanmux.spice", "ifl_scanmux_1")
    placement = place(load(CASES / "scanmux.stick.toml"), circuit)

    assert placement.columns == 6
    mux = placement.diffusions[1]
    assert [(gate.column, gate.device, gate.net) for gate in mux.gates] == [
        (2, "mux_n1", "SCE"), (3, "mux_n2", "SCD"), (4, "mux_n4", "D"), (5, "mux_n3", "sce_n")]
    assert mux.nets == ("VGND", "mux_a", "mux_b", "mux_d", "VGND")


def test_place_draws_a_wrong_label():
    circuit = read_spice(CASES / "scanmux.spice", "ifl_scanmux_1")
    placement = place(load(CASES / "scanmux_swapped.stick.toml"), circuit)

    assert placement.diffusions[1].nets[:3] == ("VGND", "mux_a", "mux_b")


def test_place_unknown_device_fails():
    circuit = read_spice(CASES / "scanmux.spice", "ifl_scanmux_1")
    with pytest.raises(StickError, match=r"strip nfet item 12 'mux_n5': no device mux_n5"):
        place(load(CASES / "scanmux_unknown_device.stick.toml"), circuit)


def test_place_even_fingers_need_one_net(tmp_path):
    circuit = read_spice(CASES / "inv_minimum.spice", "ifl_inv_1")
    path = write(tmp_path, extra="[fingers]\ninv_n = 2\n")
    with pytest.raises(StickError, match=r"'inv_n': 2 fingers need one net on both sides"):
        place(load(path), circuit)


def test_garbled_toml_fails():
    with pytest.raises(StickError, match=r"garbled\.stick\.toml: not TOML"):
        load(CASES / "garbled.stick.toml")


def test_missing_file_fails(tmp_path):
    with pytest.raises(StickError, match=r"cannot read"):
        load(tmp_path / "nothing.stick.toml")


@pytest.mark.parametrize("arguments, message", [
    ({"extra": "width = 1\n"}, r"unknown key 'width'"),
    ({"nfet": '["VGND", "inv_n", "|", "Y"]'}, r"strip nfet item 3 '\|': expected a net"),
    ({"nfet": '["VGND", "inv_n"]'}, r"strip nfet item 2 'inv_n': expected a net at the end"),
    ({"nfet": '["VGND", "inv_n", "Y", "|"]'}, r"strip nfet item 4 '\|': expected a net"),
    ({"pfet": '["|"]'}, r"strip pfet is empty"),
    ({"pfet": '[]'}, r"strip pfet is empty"),
    ({"nfet": '["VGND", "inv_n", "Y", "inv_n", "VGND"]'},
     r"strip nfet item 4 'inv_n': device listed twice, also at strip nfet item 2"),
    ({"pfet": '["VPWR", "inv_n", "Y"]'},
     r"strip pfet item 2 'inv_n': device listed twice, also at strip nfet item 2"),
    ({"nfet": '["VGND", "inv_n", "Y", "VGND", "Y"]'},
     r"strip nfet item 4 'VGND': expected a device, VGND labels a diffusion"),
    ({"extra": "[fingers]\ninv_n = 0\n"}, r"fingers 'inv_n': 0 is not a positive integer"),
    ({"extra": "[fingers]\ninv_n = 1.5\n"}, r"fingers 'inv_n': 1.5 is not a positive integer"),
    ({"extra": '[fingers]\ninv_n = "2"\n'}, r"fingers 'inv_n': '2' is not a positive integer"),
    ({"extra": "[fingers]\ninv_n = true\n"}, r"fingers 'inv_n': True is not a positive integer"),
    ({"extra": "[fingers]\ninv_x = 2\n"}, r"fingers 'inv_x': not a device of any strip"),
])
def test_bad_stick_fails(tmp_path, arguments, message):
    with pytest.raises(StickError, match=message):
        load(write(tmp_path, **arguments))


def test_strip_types_fail(tmp_path):
    path = tmp_path / "ifl_inv_1.stick.toml"
    path.write_text('cell = "ifl_inv_1"\n' + STRIPS.format(nfet='["Y"]', pfet='["Y"]')
                    .replace('"pfet"', '"nfet"'))
    with pytest.raises(StickError, match=r"strip 2: a second nfet strip"):
        load(path)
    path.write_text('cell = "ifl_inv_1"\n[[strip]]\ntype = "nfet"\nsequence = ["Y"]\n')
    with pytest.raises(StickError, match=r"no pfet strip"):
        load(path)
    path.write_text('cell = "ifl_inv_1"\nrow = 1\n')
    with pytest.raises(StickError, match=r"unknown key 'row'"):
        load(path)


def test_missing_label_named_with_the_schematic():
    circuit = read_spice(FIXTURES / "hdl21_ifl_sdfq_1.spice", "ifl_sdfq_1")
    path = CASES / "sdfq_missing_label.stick.toml"

    with pytest.raises(StickError, match=r"strip nfet item 13 'mux_n2': no diffusion label "
                                         r"between devices mux_n1 and mux_n2$"):
        load(path, circuit)

    # Alone, the stick shows the fault only where the alternation breaks down
    with pytest.raises(StickError, match=r"strip nfet item 19 '\|': expected a net$"):
        load(path)


@pytest.mark.parametrize("nfet, message", [
    ('["VGND", "Y"]', r"strip nfet item 2 'Y': no device between diffusion labels VGND and Y$"),
    ('["inv_n", "Y"]', r"strip nfet item 1 'inv_n': no diffusion label before device inv_n$"),
    ('["Y", "|", "inv_n", "Y"]',
     r"strip nfet item 3 'inv_n': no diffusion label before device inv_n$"),
])
def test_misplaced_token_named_with_the_schematic(tmp_path, nfet, message):
    circuit = read_spice(CASES / "inv_minimum.spice", "ifl_inv_1")
    path = write(tmp_path, nfet=nfet)

    with pytest.raises(StickError, match=message):
        load(path, circuit)


# SIZING FILE

def test_fingers_come_from_the_sizing_file():
    stick = load(SIZING / "fingers" / "ifl_inv_1.stick.toml")
    circuit = read_spice(CASES / "inv_minimum.spice", "ifl_inv_1")

    assert stick.fingers == {"inv_n": 2, "inv_p": 2}
    assert place(stick, circuit) == place(load(CASES / "inv_two_fingers.stick.toml"), circuit)


def test_fingers_in_stick_and_sizing_file_fail_naming_both():
    stick, sizing = SIZING / "both" / "ifl_inv_1.stick.toml", SIZING / "both" / "sizing.toml"
    with pytest.raises(StickError, match=rf"^{re.escape(str(stick))}: fingers 'inv_p': "
                                         rf"given again in {re.escape(str(sizing))}$"):
        load(stick)


@pytest.mark.parametrize("sizing, message", [
    ("[fingers]\ninv_n = 0\n", r"sizing\.toml: fingers 'inv_n': 0 is not a positive integer$"),
    ("[fingers]\ninv_n = 1.5\n", r"sizing\.toml: fingers 'inv_n': 1.5 is not a positive integer$"),
    ("[fingers]\ninv_x = 2\n", r"sizing\.toml: fingers 'inv_x': not a device of any strip$"),
    ("fingers = 2\n", r"sizing\.toml: fingers is not a table$"),
    ("[finger]\ninv_n = 2\n", r"sizing\.toml: unknown key 'finger'$"),
    ("[fingers\n", r"sizing\.toml: not TOML"),
])
def test_bad_sizing_fingers_fail(tmp_path, sizing, message):
    (tmp_path / "sizing.toml").write_text(sizing)
    with pytest.raises(StickError, match=message):
        load(write(tmp_path))


def test_seed_comes_from_the_sizing_file(tmp_path):
    (tmp_path / "sizing.toml").write_text("seed = 7\n")
    assert load(write(tmp_path)).seed == 7


def test_seed_in_stick_and_sizing_file_fails_naming_both(tmp_path):
    (tmp_path / "sizing.toml").write_text("seed = 7\n")
    path = write_keys(tmp_path, "seed = 3")
    with pytest.raises(StickError, match=rf"sizing\.toml: seed given again, also in {re.escape(str(path))}$"):
        load(path)


@pytest.mark.parametrize("seed", ["0", "2.5", "true", '"3"'])
def test_bad_sizing_seed_fails(tmp_path, seed):
    (tmp_path / "sizing.toml").write_text(f"seed = {seed}\n")
    with pytest.raises(StickError, match=r"sizing\.toml: seed .* is not a positive integer$"):
        load(write(tmp_path))


# ROUTING KEYS

def write_keys(tmp_path, keys):
    path = tmp_path / "ifl_inv_1.stick.toml"
    path.write_text('cell = "ifl_inv_1"\n' + keys + "\n"
                    + STRIPS.format(nfet='["VGND", "inv_n", "Y"]', pfet='["VPWR", "inv_p", "Y"]'))
    return path


def test_seed_and_tracks_load(tmp_path):
    stick = load(write_keys(tmp_path, "seed = 3\nmet1_tracks = [6, 2]"))

    assert stick.seed == 3
    assert stick.met1_tracks == (2, 6)
    assert load(write_keys(tmp_path, "")).met1_tracks == ()


@pytest.mark.parametrize("keys, message", [
    ("seed = 0", "seed 0 is not a positive integer"),
    ("seed = true", "seed True is not a positive integer"),
    ('seed = "2"', "seed '2' is not a positive integer"),
    ("met1_tracks = [1, 4, 7]", "met1_tracks [1, 4, 7] is not a list of at most 2 different tracks from 1 to 7"),
    ("met1_tracks = [0]", "met1_tracks [0] is not a list"),
    ("met1_tracks = [8]", "met1_tracks [8] is not a list"),
    ("met1_tracks = [3, 3]", "met1_tracks [3, 3] is not a list"),
    ("met1_tracks = 2", "met1_tracks 2 is not a list"),
])
def test_bad_routing_keys_fail(tmp_path, keys, message):
    with pytest.raises(StickError, match=message.replace("[", r"\[").replace("]", r"\]")):
        load(write_keys(tmp_path, keys))
