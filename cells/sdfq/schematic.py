import math
import tomllib
from pathlib import Path

import hdl21 as h
import sky130_hdl21 as sky130

LENGTH = 0.15
SIZING = Path(__file__).resolve().parent / "sizing.toml"

# DEVICES
# name, type, drain, gate, source, width in um (the sizing file replaces the sized ones)
DEVICES = [
    ("clk_n1", "nfet", "clk_n", "CLK", "VGND", 0.42),
    ("clk_p1", "pfet", "clk_n", "CLK", "VPWR", 0.64),
    ("clk_n2", "nfet", "clk_p", "clk_n", "VGND", 0.42),
    ("clk_p2", "pfet", "clk_p", "clk_n", "VPWR", 0.64),
    ("sce_n1", "nfet", "sce_n", "SCE", "VGND", 0.42),
    ("sce_p1", "pfet", "sce_n", "SCE", "VPWR", 0.64),
    ("mux_n1", "nfet", "mux_b", "SCE", "mux_a", 0.42),
    ("mux_n2", "nfet", "mux_a", "SCD", "VGND", 0.42),
    ("mux_n3", "nfet", "mux_d", "sce_n", "VGND", 0.42),
    ("mux_n4", "nfet", "mux_b", "D", "mux_d", 0.42),
    ("mux_p1", "pfet", "mux_b", "sce_n", "mux_c", 0.64),
    ("mux_p2", "pfet", "mux_c", "SCD", "VPWR", 0.64),
    ("mux_p3", "pfet", "mux_e", "SCE", "VPWR", 0.64),
    ("mux_p4", "pfet", "mux_b", "D", "mux_e", 0.64),
    ("din_n", "nfet", "mux_o", "mux_b", "VGND", 0.42),
    ("din_p", "pfet", "mux_o", "mux_b", "VPWR", 0.64),
    ("tgm_n", "nfet", "master", "clk_n", "mux_o", 0.42),
    ("tgm_p", "pfet", "master", "clk_p", "mux_o", 0.42),
    ("mst_n", "nfet", "master_n", "master", "VGND", 0.42),
    ("mst_p", "pfet", "master_n", "master", "VPWR", 0.64),
    ("fbm_n1", "nfet", "fbm_a", "master_n", "VGND", 0.42),
    ("fbm_n2", "nfet", "master", "clk_p", "fbm_a", 0.42),
    ("fbm_p1", "pfet", "fbm_b", "master_n", "VPWR", 0.42),
    ("fbm_p2", "pfet", "master", "clk_n", "fbm_b", 0.42),
    ("tgs_n", "nfet", "slave", "clk_p", "master_n", 0.42),
    ("tgs_p", "pfet", "slave", "clk_n", "master_n", 0.42),
    ("slv_n", "nfet", "slave_n", "slave", "VGND", 0.42),
    ("slv_p", "pfet", "slave_n", "slave", "VPWR", 0.64),
    ("fbs_n1", "nfet", "fbs_a", "slave_n", "VGND", 0.42),
    ("fbs_n2", "nfet", "slave", "clk_n", "fbs_a", 0.42),
    ("fbs_p1", "pfet", "fbs_b", "slave_n", "VPWR", 0.42),
    ("fbs_p2", "pfet", "slave", "clk_p", "fbs_b", 0.42),
    ("out_n", "nfet", "Q", "slave", "VGND", 0.84),
    ("out_p", "pfet", "Q", "slave", "VPWR", 1.12),
]

WIDTHS = {name: width for name, _, _, _, _, width in DEVICES}

# We instantiate the kit's modules directly, because sky130.compile in sky130-hdl21 7.0.0 turns a plain
# h.Nmos into sky130_fd_pr__nfet_20v0 with w='0.74u'.
FETS = {
    "nfet": (sky130.primitives.NMOS_1p8V_STD, "VNB"),
    "pfet": (sky130.primitives.PMOS_1p8V_STD, "VPB"),
}


# SIZING

def read_sizing(path) -> dict[str, float]:
    """The widths in um of the sizing file's [width] table. Its seed and [fingers] table are the stick's."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read ({error})") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: not TOML ({error})") from None

    for key in data:
        if key not in ("seed", "width", "fingers"):
            raise ValueError(f"{path}: unknown key {key!r}")
    table = data.get("width", {})
    if not isinstance(table, dict):
        raise ValueError(f"{path}: width is not a table")

    widths = {}
    for name, width in table.items():
        if name not in WIDTHS:
            raise ValueError(f"{path}: width {name!r}: no device {name} in the schematic")
        if (isinstance(width, bool) or not isinstance(width, (int, float)) or not math.isfinite(width)
                or width <= 0):
            raise ValueError(f"{path}: width {name!r}: {width!r} is not a positive number of um")
        widths[name] = float(width)
    return widths


@h.paramclass
class SdfqParams:
    drive = h.Param(dtype=int, desc="Drive strength, scales out_n and out_p", default=1)
    widths = h.Param(dtype=tuple, desc="(device, width in um at drive 1) pairs that replace the table's",
                     default=())


@h.generator
def sdfq(params: SdfqParams) -> h.Module:
    if params.drive < 1:
        raise ValueError(f"sdfq: drive {params.drive} is below 1")

    widths = dict(WIDTHS)
    widths.update(params.widths)
    widths.update(
        out_n=round(widths["out_n"] * params.drive, 3),
        out_p=round(widths["out_p"] * params.drive, 3),
    )

    @h.module
    class Sdfq:
        CLK, D, SCD, SCE = h.Input(), h.Input(), h.Input(), h.Input()
        VGND, VNB, VPB, VPWR = h.Inout(), h.Inout(), h.Inout(), h.Inout()
        Q = h.Output()

    # NETS AND DEVICES
    for name, kind, drain, gate, source, _ in DEVICES:
        for net in (drain, gate, source):
            if not hasattr(Sdfq, net):
                setattr(Sdfq, net, h.Signal())
        device, body = FETS[kind]
        instance = device(sky130.Sky130MosParams(w=widths[name], l=LENGTH))
        setattr(Sdfq, name, instance(
            d=getattr(Sdfq, drain),
            g=getattr(Sdfq, gate),
            s=getattr(Sdfq, source),
            b=getattr(Sdfq, body),
        ))
    return Sdfq


def cells(sizing) -> dict[str, h.Module]:
    widths = tuple(read_sizing(sizing).items())
    return {"ifl_sdfq_1": sdfq(SdfqParams(drive=1, widths=widths))}


CELLS = cells(SIZING)
