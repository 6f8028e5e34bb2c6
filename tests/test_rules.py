import os
import re
from pathlib import Path

import pytest

from imprintflops.rules import Minima, RulesError, device_minima, finger_errors

CORNERS = ("tt", "ss", "ff", "sf", "fs")
MR_DECK = "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
FULL_DECK = "sky130A/libs.tech/klayout/drc/sky130A.lydrc"
MAGIC_TECH = "sky130A/libs.tech/magic/sky130A.tech"
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
FET_MODELS = "sky130A/libs.tech/combined/continuous/models_fet.spice"
SPECIAL_NFET = "sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__{}.pm3.spice"

MAGIC_TEMPLATE = """\
tech
 sky130A
end

aliases
  allfetsspecial   scnfet,scpfet
  allfets          nfet,pfet,allfetsspecial
  allpoly          *poly,allfets
end

cifoutput
style gdsii
 scalefactor 10  nanometers
end

drc
 style drc variants (fast),(full)
 scalefactor 10
 width allpoly,polyfill {length} "poly width < %d (poly.1a)"
 edge4way *poly allfetsspecial {width} allfets 0 0 \\
\t"Transistor in standard cell width < %d (diff/tap.2)"
end
"""


# FAKE KIT

def fake_kit(root: Path, length="0.15", magic_length=150, width="0.36", magic_width=360,
             nfet_models=None, pfet_model="4.2e-07") -> Path:
    nfet_models = nfet_models or {corner: "3.6e-07" for corner in CORNERS}
    files = {
        MR_DECK: f'poly.width({length}, euclidian).output("poly.1a", "poly.1a : '
                 f'min. poly width : {length}um")\n',
        FULL_DECK: f'diff.and(areaid_sc).not(poly).edges.and(gate.edges).with_length(0,{width})'
                   f'.output("difftap.2", "difftap.2: min. gate inside areaid.sc width : '
                   f'{width}um")\n',
        MAGIC_TECH: MAGIC_TEMPLATE.format(length=magic_length, width=magic_width),
        LIBRARY: "".join(f".lib {corner}\n.include continuous/models_fet.spice\n"
                         f".include corners/{corner}.spice\n.endl {corner}\n\n"
                         for corner in CORNERS),
        FET_MODELS: ".subckt sky130_fd_pr__pfet_01v8 d g s b\n"
                    "msky130_fd_pr__pfet_01v8 d g s b pshort_model l = {l} w = {w}\n"
                    ".model pshort_model.0 pmos\n"
                    f"+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = {pfet_model} wmax = 5.5e-07\n"
                    ".model pshort_model.1 pmos\n"
                    "+ lmin = 1.8e-07 lmax = 2.5e-07 wmin = 3.0e-07 wmax = 5.5e-07\n"
                    ".ends sky130_fd_pr__pfet_01v8\n",
    }
    for corner in CORNERS:
        files[f"sky130A/libs.tech/combined/corners/{corner}.spice"] = (
            f'.include "../../../libs.ref/sky130_fd_pr/spice/'
            f'sky130_fd_pr__special_nfet_01v8__{corner}.pm3.spice"\n')
        files[SPECIAL_NFET.format(corner)] = (
            ".subckt sky130_fd_pr__special_nfet_01v8 d g s b\n"
            "msky130_fd_pr__special_nfet_01v8 d g s b special_model l = {l} w = {w}\n"
            ".model special_model.0 nmos\n"
            "* Model Flag Parameters\n"
            f"+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = {nfet_models[corner]} wmax = 4.2e-07\n"
            "+ level = 54.0\n"
            ".ends sky130_fd_pr__special_nfet_01v8\n")
    for name, text in files.items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
    return root


def garble(root: Path, name: str, old: str, new: str) -> None:
    text = (root / name).read_text()
    assert old in text
    (root / name).write_text(text.replace(old, new, 1))


# REAL KIT

@pytest.fixture(scope="module")
def minima() -> Minima:
    return device_minima(os.environ["PDK_ROOT"])


def test_real_kit(minima):
    assert minima == Minima(length=0.15, width={"nfet": 0.36, "pfet": 0.42})
    assert device_minima() is minima


@pytest.mark.parametrize("kind, width, fingers, legal", [
    ("nfet", 0.35, 1, False),
    ("nfet", 0.36, 1, True),
    ("pfet", 0.41, 1, False),
    ("pfet", 0.42, 1, True),
    ("nfet", 0.74, 2, True),
    ("nfet", 0.70, 2, False),
])
def test_finger_limits(minima, kind, width, fingers, legal):
    assert (finger_errors(kind, width, fingers, 0.15, minima) == []) == legal


def test_finger_messages(minima):
    assert finger_errors("nfet", 0.70, 2, 0.15, minima) == [
        "finger 0.35 um under the nfet minimum 0.36 um"]
    assert finger_errors("pfet", 0.42, 1, 0.18, minima) == ["L 0.18 um is not 0.15 um"]


# FAKE KITS

def test_fake_kit(tmp_path):
    assert device_minima(fake_kit(tmp_path)) == Minima(0.15, {"nfet": 0.36, "pfet": 0.42})


def test_rule_above_models(tmp_path):
    root = fake_kit(tmp_path, width="0.4", magic_width=400)
    assert device_minima(root).width == {"nfet": 0.4, "pfet": 0.42}


@pytest.mark.parametrize("tt, ss", [("3.6e-07", "3.9e-07"), ("3.9e-07", "3.6e-07")])
def test_widest_corner_minimum(tmp_path, tt, ss):
    models = {corner: "3.6e-07" for corner in CORNERS} | {"tt": tt, "ss": ss}
    assert device_minima(fake_kit(tmp_path, nfet_models=models)).width["nfet"] == 0.39


def test_missing_root(tmp_path):
    with pytest.raises(RulesError, match=re.escape(str(tmp_path / "nokit" / MR_DECK))):
        device_minima(tmp_path / "nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RulesError, match="PDK_ROOT"):
        device_minima()


@pytest.mark.parametrize("name, old, new", [
    (MR_DECK, "0.15,", "0.l5,"),
    (FULL_DECK, "(0,0.36)", "(0,O.36)"),
    (MAGIC_TECH, " 150 ", " l50 "),
    (MAGIC_TECH, "aliases", "alias"),
    (LIBRARY, ".lib ss", ".lb ss"),
    (FET_MODELS, "wmin = 4.2e-07", "wmin = 4.2e-O7"),
    (SPECIAL_NFET.format("tt"), "lmax", "lmx"),
])
def test_garbled_file(tmp_path, name, old, new):
    root = fake_kit(tmp_path)
    garble(root, name, old, new)
    with pytest.raises(RulesError, match=re.escape(str(root / name))):
        device_minima(root)


@pytest.mark.parametrize("settings", [
    {"length": "0.15", "magic_length": 180},
    {"length": "0.18", "magic_length": 150},
    {"width": "0.36", "magic_width": 420},
    {"width": "0.42", "magic_width": 360},
])
def test_sources_disagree(tmp_path, settings):
    with pytest.raises(RulesError, match="disagree"):
        device_minima(fake_kit(tmp_path, **settings))
