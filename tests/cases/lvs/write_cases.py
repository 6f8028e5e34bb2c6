import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
CDL = ROOT / "views" / "cdl" / "ifl_sdfq_1.cdl"
CELL = "ifl_sdfq_1"
BLOCK = "ifl_chain"
BLOCK_CELLS = 4
FINGERS = {"out_n": 2, "out_p": 2}
GENERATED = "* Written by tests/cases/lvs/write_cases.py from views/cdl/ifl_sdfq_1.cdl"


# CELL FROM THE CDL VIEW

def read_cell():
    ports, devices = None, []
    for line in CDL.read_text().splitlines():
        words = line.split()
        if words and words[0] == ".SUBCKT":
            ports = words[2:]
        elif words and words[0].startswith("M"):
            parameters = dict(word.split("=") for word in words[6:])
            devices.append({"name": words[0][1:], "nodes": words[1:5], "model": words[5],
                            "w": float(parameters["w"]), "l": float(parameters["l"])})
    if ports is None or not devices:
        raise SystemExit(f"write_cases.py: {CDL} has no ifl_sdfq_1 with devices")
    return ports, devices


def number(value):
    return f"{value:.6g}"


def schematic_cell(ports, devices, plain_names=False):
    lines = [f".subckt {CELL} {' '.join(ports)}"]
    for device in devices:
        if plain_names:
            lines.append(f"M{device['name']} {' '.join(device['nodes'])} {device['model']} "
                         f"w={number(device['w'])} l={number(device['l'])}")
        else:
            lines.append(f"X{device['name']} {' '.join(device['nodes'])} sky130_fd_pr__{device['model']} "
                         f"w={number(device['w'])} l={number(device['l'])}")
    return lines + [".ends"]


def layout_cell(ports, devices, fingers=FINGERS, drop_finger=None):
    # Magic names a net after the port label on it and every other net after a corner of its shape
    names = {}

    def net(name):
        if name in ports:
            return name
        if name not in names:
            names[name] = f"a_{96 * len(names) + 29}_52#"
        return names[name]

    lines = [f".subckt {CELL} {' '.join(ports)}"]
    instance = 0
    for device in devices:
        count = fingers.get(device["name"], 1)
        for finger in range(count):
            if (device["name"], finger) == drop_finger:
                continue
            width = device["w"] / count
            area = width * 0.29
            lines.append(f"X{instance} {' '.join(net(node) for node in device['nodes'])} "
                         f"sky130_fd_pr__{device['model']} ad={number(area)} pd={number(2 * width + 0.58)} "
                         f"as={number(area)} ps={number(2 * width + 0.58)} w={number(width)} l={number(device['l'])}")
            instance += 1
    return lines + [".ends"]


def rewired(devices, name, nodes):
    return [dict(device, nodes=nodes) if device["name"] == name else device for device in devices]


# BLOCK OF FOUR FLOPS

def bus(name, bit, escaped):
    return f"{name}\\[{bit}\\]" if escaped else f"{name}[{bit}]"


def block(cell_lines, escaped=False, bodies=True, swapped_inputs=False, cut_chain=False, ported=True,
          strapped=False):
    ports = (["CLK", "SCE", "SCD"] + [bus("D", bit, escaped) for bit in range(BLOCK_CELLS)]
             + [bus("Q", bit, escaped) for bit in range(BLOCK_CELLS)] + ["VGND", "VPWR"])
    if strapped:
        ports.remove("VGND")
    lines = cell_lines + ["", f".subckt {BLOCK} {' '.join(ports) if ported else ''}".rstrip()]
    for bit in range(BLOCK_CELLS):
        scan = "SCD" if bit == 0 else bus("Q", bit - 1, escaped)
        if cut_chain and bit == 2:
            scan = "a_1903_52#"
        data = bus("D", 1 - bit if swapped_inputs and bit < 2 else bit, escaped)
        wells = ("VGND", "VPWR") if bodies else (f"_unconnected_{2 * bit}", f"_unconnected_{2 * bit + 1}")
        ground = "VPWR" if strapped else "VGND"
        if strapped:
            wells = ("VPWR", "VPWR")
        lines.append(f"Xflop{bit} CLK {data} {scan} SCE {ground} {wells[0]} {wells[1]} VPWR "
                     f"{bus('Q', bit, escaped)} {CELL}")
    return lines + [".ends"]


# CASES

def cases():
    ports, devices = read_cell()
    schematic = schematic_cell(ports, devices)
    layout = layout_cell(ports, devices)
    without_bodies = [port for port in ports if port not in ("VPB", "VNB")]
    bodies_on_rails = [dict(device, nodes=[{"VPB": "VPWR", "VNB": "VGND"}.get(node, node)
                                           for node in device["nodes"]]) for device in devices]
    strapped = [dict(device, nodes=[{"VGND": "VPWR"}.get(node, node) for node in device["nodes"]])
                for device in devices]
    mux_n1 = next(device for device in devices if device["name"] == "mux_n1")
    mux_n2 = next(device for device in devices if device["name"] == "mux_n2")
    din_p = next(device for device in devices if device["name"] == "din_p")
    flat = {"layout_top": CELL, "schematic_top": CELL}
    hierarchical = {"layout_top": BLOCK, "schematic_top": BLOCK}

    yield "clean_match", flat, layout, schematic, {
        "about": "the cell as drawn against its schematic",
        "class": ["match"], "layout": [34, 26], "schematic": [34, 26]}

    yield "missing_body_pins", hierarchical, block(layout), block(schematic, bodies=False), {
        "about": "a block of four flops whose netlist leaves each flop's VPB and VNB on a net of its own",
        "class": ["setup"], "layout": [BLOCK_CELLS, 13], "schematic": [BLOCK_CELLS, 21]}

    yield "missing_body_pins_cell", flat, layout, schematic_cell(without_bodies, bodies_on_rails), {
        "about": "the cell against a schematic without VPB and VNB, its bodies on VPWR and VGND",
        "class": ["setup"], "layout": [34, 26], "schematic": [34, 24]}

    yield "escaped_brackets", hierarchical, block(layout), block(schematic, escaped=True), {
        "about": "a block of four flops with D[0] in the layout and D\\[0\\] in the schematic",
        "class": ["setup"], "layout": [BLOCK_CELLS, 13], "schematic": [BLOCK_CELLS, 13]}

    yield "cdl_device_names", flat, layout, schematic_cell(ports, devices, plain_names=True), {
        "about": "the cell against its CDL view, nfet_01v8 against sky130_fd_pr__nfet_01v8",
        "class": ["setup"], "layout": [34, None], "schematic": [34, None]}

    yield "deleted_wire", flat, layout_cell(ports, rewired(devices, "din_p", [
        "a_2000_52#" if node == "mux_o" else node for node in din_p["nodes"]])), schematic, {
        "about": "the drain of din_p cut from mux_o, the rest of mux_o intact",
        "class": ["open"], "layout": [34, 27], "schematic": [34, 26]}

    yield "rail_strap", flat, layout_cell([port for port in ports if port != "VGND"], strapped), schematic, {
        "about": "VGND strapped to VPWR; Magic then drops the VGND port, as its extraction of the strapped cell does",
        "class": ["short"], "layout": [34, 25], "schematic": [34, 26]}

    swapped = rewired(rewired(devices, "mux_n1", [mux_n1["nodes"][0], mux_n2["nodes"][1], *mux_n1["nodes"][2:]]),
                      "mux_n2", [mux_n2["nodes"][0], mux_n1["nodes"][1], *mux_n2["nodes"][2:]])
    yield "sce_scd_swap", flat, layout_cell(ports, swapped), schematic, {
        "about": "the gates of mux_n1 (SCE) and mux_n2 (SCD) swapped in the scan mux stack",
        "class": ["swap"], "layout": [34, 26], "schematic": [34, 26]}

    yield "device_lost", flat, layout_cell(ports, [device for device in devices if device["name"] != "fbm_n1"]), \
        schematic, {
            "about": "fbm_n1 missing; its nets still reach fbm_n2, mst_n and the rails",
            "class": ["device"], "layout": [33, 26], "schematic": [34, 26]}

    yield "finger_removed", flat, layout_cell(ports, devices, drop_finger=("out_n", 1)), schematic, {
        "about": "one of the two fingers of out_n missing",
        "class": ["property"], "layout": [34, 26], "schematic": [34, 26]}

    yield "inputs_swapped", hierarchical, block(layout, swapped_inputs=True), block(schematic), {
        "about": "a block of four flops with D[0] and D[1] swapped, the same graph under other port names",
        "class": ["swap"], "layout": [BLOCK_CELLS, 13], "schematic": [BLOCK_CELLS, 13]}

    yield "block_deleted_wire", hierarchical, block(layout, cut_chain=True), block(schematic), {
        "about": "a block of four flops with the scan wire from Q[1] to the third flop cut",
        "class": ["open"], "layout": [BLOCK_CELLS, 14], "schematic": [BLOCK_CELLS, 13]}

    shorted = [dict(device, nodes=[{"slave_n": "Q"}.get(node, node) for node in device["nodes"]])
               for device in devices]
    yield "signal_short", flat, layout_cell(ports, shorted), schematic, {
        "about": "Q shorted to slave_n, which puts out_n beside slv_n and out_p beside slv_p, so each pair merges",
        "class": ["short"], "layout": [32, 25], "schematic": [34, 26]}

    yield "layout_without_ports", hierarchical, block(layout, ported=False), block(schematic), {
        "about": "a block of four flops whose layout top has no ports, as Magic extracts a GDS with text labels only",
        "class": ["setup"], "layout": [BLOCK_CELLS, 13], "schematic": [BLOCK_CELLS, 13]}

    yield "layout_without_ports_strap", hierarchical, block(layout, ported=False, strapped=True), \
        block(schematic), {
            "about": "the block without layout ports, with VGND strapped to VPWR as well",
            "class": ["setup"], "layout": [BLOCK_CELLS, 12], "schematic": [BLOCK_CELLS, 13]}

    lost = layout_cell(ports, [device for device in devices if device["name"] != "fbm_n1"])
    yield "block_device_lost", hierarchical, block(lost), block(schematic), {
        "about": "a block of four flops whose layout flop lacks fbm_n1; netgen flattens the unmatched flop",
        "class": ["device"], "layout": [33 * BLOCK_CELLS, 81], "schematic": [34 * BLOCK_CELLS, 81]}


def toml_value(value):
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\") + '"'
    return str(value)


def case_files():
    files = {}
    for name, tops, layout, schematic, expected in cases():
        files[f"{name}/layout.spice"] = "\n".join([GENERATED, *layout]) + "\n"
        files[f"{name}/schematic.spice"] = "\n".join([GENERATED, *schematic]) + "\n"
        lines = ["# Written by tests/cases/lvs/write_cases.py"]
        for key, value in {**tops, **expected}.items():
            if key in ("layout", "schematic"):
                devices, nets = value
                lines.append(f"{key}_devices = {devices}")
                if nets is not None:
                    lines.append(f"{key}_nets = {nets}")
            else:
                lines.append(f"{key} = {toml_value(value)}")
        files[f"{name}/case.toml"] = "\n".join(lines) + "\n"
    return files


def main():
    for relative, text in case_files().items():
        path = HERE / relative
        path.parent.mkdir(exist_ok=True)
        path.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
