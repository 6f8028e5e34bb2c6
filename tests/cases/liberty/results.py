import json

# MADE-UP RESULTS
# Characterisation results of ifl_sdfq_1 in the form that imprintflops char writes,
# with made-up numbers. Every table entry differs from its neighbours in both
# directions, so that a wrong row, column or table shows in a comparison.
SLEW = [0.01, 0.05, 0.1, 0.2, 0.4, 0.8, 1.5]
LOAD = [0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16]
CONSTRAINT_SLEW = [0.05, 0.2, 0.8]
CORNERS = {
    "tt_025C_1v80": {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25},
    "ss_100C_1v60": {"name": "ss_100C_1v60", "process": "ss", "vdd": 1.6, "temp": 100},
}
INPUTS = ("CLK", "D", "SCD", "SCE")


def grid_table(base, row_step, column_step, rows, columns):
    return [[round(base + row_step * row + column_step * column, 6) for column in range(columns)]
            for row in range(rows)]


def leakage_states():
    states = []
    for state in range(16):
        literals = [("" if state >> bit & 1 else "!") + pin for bit, pin in enumerate(INPUTS)]
        states.append({"when": "&".join(literals), "value": round(0.6 + 0.01 * state, 6)})
    return states


def results(corner="tt_025C_1v80", rise=0.36, fall=0.38, setup=0.23, hold=-0.05):
    """One flop at one corner; rise, fall, setup and hold set the first entry of their tables."""
    pins = {}
    for number, pin in enumerate(INPUTS):
        pins[pin] = {"rise_capacitance": 0.0020 + 0.0001 * number, "fall_capacitance": 0.0019 + 0.0001 * number,
                     "energy": {"slew": SLEW,
                                "rise": [round(0.015 + 0.001 * point, 6) for point in range(7)],
                                "fall": [round(0.020 + 0.001 * point, 6) for point in range(7)]}}

    clock_to_q = {"slew": SLEW, "load": LOAD,
                  "cell_rise": grid_table(rise, 0.011, 0.031, 7, 7),
                  "cell_fall": grid_table(fall, 0.013, 0.029, 7, 7),
                  "rise_transition": grid_table(0.03, 0.005, 0.07, 7, 7),
                  "fall_transition": grid_table(0.02, 0.004, 0.05, 7, 7),
                  "rise_energy": grid_table(0.06, 0.001, 0.01, 7, 7),
                  "fall_energy": grid_table(0.04, 0.001, 0.008, 7, 7)}

    constraints = []
    for number, pin in enumerate(INPUTS[1:]):
        for kind, base in (("setup_rising", setup), ("hold_rising", hold)):
            offset = 0.007 * number
            constraints.append({"pin": pin, "type": kind,
                                "data_slew": CONSTRAINT_SLEW, "clock_slew": CONSTRAINT_SLEW,
                                "rise": grid_table(base + offset, 0.021, -0.009, 3, 3),
                                "fall": grid_table(base + offset + 0.05, 0.017, -0.007, 3, 3)})

    # Through JSON, so that no list or table is shared and a test may change one alone
    return json.loads(json.dumps({"cell": "ifl_sdfq_1", "corner": CORNERS[corner], "runs": 1234, "pins": pins,
                                  "clock_to_q": clock_to_q, "constraints": constraints,
                                  "min_pulse_width": {"high": 0.27, "low": 0.3}, "leakage": leakage_states()}))


def write(folder, data, corner, cell="ifl_sdfq_1"):
    path = folder / corner / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1))
    return path
