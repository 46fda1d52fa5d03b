"""The datasheet's generated tables, from one sign-off run of every configuration."""
import argparse
import ast
import json
import pathlib
import re
import subprocess
import sys
import tomllib

from ampsar import budget, measure
from ampsar.kit import CORNERS

CONFIGS = (pathlib.Path("signoff/ampsar.limits.toml"), pathlib.Path("signoff/ampsar.toml"))

# what each bench simulates
SOURCES = {
    "refbuf_loop": "transistors, buffer extracted",
    "refbuf_boost": "transistors, buffer extracted",
    "refbuf_step": "transistors, buffer extracted",
    "comp_offset": "schematic",
    "comp_noise": "schematic",
    "comp_decide": "transistors, buffer extracted",
    "switch_track": "schematic",
    "bias_startup": "schematic",
    "adc_dc": "transistors, buffer extracted",
    "model": "model",
    "logic_bench": "RTL in Icarus",
    "logic_reset": "RTL in Icarus",
    "logic_flow": "OpenROAD flow",
}

# rows whose figure is not simply their bench's
ROW_SOURCES = {"model_agreement": "model against transistors, buffer extracted"}

# the model's error terms against the budget's allocations (LSB rms)
BUDGET_TERMS = (
    ("quantisation", "error_quantisation_lsb", budget.QUANTISATION_LSB),
    ("kT/C", "error_ktc_lsb", budget.TERMS["kT/C"][0]),
    ("comparator noise, preamp and latch", "error_comparator_noise_lsb",
     budget.TERMS["comparator noise"][0]),
    ("of which the latch", "error_latch_noise_lsb", None),
    ("comparator offset and memory", "error_comparator_decision_lsb",
     budget.TERMS["decision error"][0]),
    ("reference at the strobes", "error_reference_lsb", budget.TERMS["buffer settling"][0]),
    ("capacitor mismatch", "error_mismatch_lsb", budget.TERMS["capacitor mismatch"][0]),
    ("DAC weights and top-plate capacitance", "error_dac_weights_lsb", None),
    ("sampling charge", "error_sampling_charge_lsb", None),
    ("pair's tracking-state charge", "error_pair_charge_lsb", None),
    ("switch tracking", "error_tracking_lsb", budget.TERMS["switch tracking"][0]),
    ("total", "error_total_lsb", budget.TOTAL_LSB),
)

# devices whose drawn footprint we estimate: MOS width by gate length plus two 0.3 um
# source and drain strips, and the body of capacitors and resistors
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
PASSIVE_MODELS = ("cap_cmim", "rppd", "rsil", "rhigh")
# wire-load estimates, which take no area of their own
NO_AREA_MODELS = ("cparasitic",)
MICRO = re.compile(r"(\d+(?:\.\d+)?)u\b")
SOURCE_DRAIN_UM = 0.3
UNDRAWN = {"sample_switch": 2, "level_shifter": 1, "cap_dac": 2, "dac_driver": 2, "preamp": 1,
           "latch": 1, "ref_decap": 1, "ref_input": 1, "bias_gen": 1}


def limits():
    rows = {}
    for path in CONFIGS:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                rows[spec["name"]] = spec
    return rows


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f">= {spec['min']:g}{unit}"
    return f"<= {spec['max']:g}{unit}"


def worst_value(spec, values):
    """Of a row's values at one corner, the one nearest its limit."""
    if "min" in spec and "max" not in spec:
        return min(values)
    if "max" in spec and "min" not in spec:
        return max(values)
    middle = (spec["min"] + spec["max"]) / 2
    return max(values, key=lambda value: abs(value - middle))


def micrometres(text, params):
    """A width or length in um: a number with the suffix u, or a {expression} of the
    subcircuit's parameters, whose lengths are in um too."""
    expression = MICRO.sub(r"\1", text.strip("{}'\""))
    return evaluate(ast.parse(expression, mode="eval").body, params)


def evaluate(node, params):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name) and node.id in params:
        return params[node.id]
    if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
        left, right = evaluate(node.left, params), evaluate(node.right, params)
        if isinstance(node.op, ast.Div) and right == 0:
            raise ValueError("division by zero in a width or length")
        return {ast.Add: lambda: left + right, ast.Sub: lambda: left - right,
                ast.Mult: lambda: left * right, ast.Div: lambda: left / right}[type(node.op)]()
    raise ValueError(f"cannot evaluate {ast.dump(node)}")


def read_subcircuits(netlist):
    """Each subcircuit of a file: its parameter defaults (um) and its instance lines."""
    lines = []
    for line in pathlib.Path(netlist).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    subcircuits, current, order = {}, None, []
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            defaults = dict(token.split("=", 1) for token in tokens[2:] if "=" in token)
            current = tokens[1].lower()
            parameters = {name: micrometres(value, {}) for name, value in defaults.items()}
            subcircuits[current] = (parameters, [])
            order.append(current)
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            subcircuits[current][1].append(tokens)
    return subcircuits, order


def subcircuit_area(subcircuits, name, params):
    total = 0.0
    for tokens in subcircuits[name][1]:
        values = dict(token.split("=", 1) for token in tokens if "=" in token)
        model = next((token.lower() for token in tokens[1:] if "=" not in token
                      and token.lower() in MOS_MODELS + PASSIVE_MODELS + NO_AREA_MODELS
                      + tuple(subcircuits)), None)
        if model is None:
            raise ValueError(f"{tokens[0]} in {name}: no device or subcircuit "
                             "that the estimate knows")
        if model in NO_AREA_MODELS:
            continue
        if model in subcircuits:
            inner = dict(subcircuits[model][0])
            inner.update({key: micrometres(value, params) for key, value in values.items()})
            total += subcircuit_area(subcircuits, model, inner)
            continue
        if "w" not in values or "l" not in values:
            raise ValueError(f"{tokens[0]} in {name}: no w or l")
        width, length = micrometres(values["w"], params), micrometres(values["l"], params)
        total += width * (length + 2 * SOURCE_DRAIN_UM) if model in MOS_MODELS else width * length
    return total


def device_area_um2(netlist):
    """The device area of a cell's file: its first subcircuit, with every subcircuit
    of the file that it instantiates expanded at its parameters."""
    subcircuits, order = read_subcircuits(netlist)
    if not order:
        raise ValueError(f"{netlist}: no subcircuit")
    return subcircuit_area(subcircuits, order[0], dict(subcircuits[order[0]][0]))


def printed_once(log, name):
    values = measure.read_printed(log, name)
    if len(values) != 1:
        raise measure.RecordError(f"{log}: {name} printed {len(values)} times")
    return values[0]


def corner_table(run, specs):
    rows = measure.read_rows(run / "ampsar" / "spec" / "values.csv")
    lines = ["Figures at each corner", "----------------------", "",
             "Each value is the one nearest its limit at that corner. A dash is a corner that "
             "the row does not cover.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - row", "     - limit", *[f"     - {corner}" for corner in CORNERS],
             "     - from"]
    for name, spec in specs.items():
        if name not in rows:
            raise measure.RecordError(f"values.csv has no row {name}")
        bench = spec["figure"].split(".")[0]
        # a statistic over samples is kept as "tt, sigma of 30 samples"
        by_corner, statistic = {}, ""
        for where, values in rows[name].items():
            corner, _, rest = where.partition(",")
            by_corner.setdefault(corner.strip(), []).extend(values)
            statistic = rest.strip() or statistic
        cells = []
        for corner in CORNERS:
            values = by_corner.get(corner)
            cells.append(f"{worst_value(spec, values):.4g}" if values else "-")
        stretch = " (stretch)" if spec.get("stretch") else ""
        stretch += f", {statistic}" if statistic else ""
        lines += [f"   * - {name}{stretch}", f"     - {limit_text(spec)}",
                  *[f"     - {cell}" for cell in cells],
                  f"     - {ROW_SOURCES.get(name, SOURCES.get(bench, bench))}"]
    return lines + [""]


MODEL_FIGURES = (("SNDR (dB), worst of five seeds", "sndr_db", "{:.2f}"),
                 ("SFDR (dB)", "sfdr_db", "{:.2f}"), ("THD (dB)", "thd_db", "{:.2f}"),
                 ("ENOB (bits)", "enob", "{:.2f}"), ("worst seed", "worst_seed", "{:.0f}"),
                 ("sampling capacitance a side (pF)", "sampling_cap_pf", "{:.3f}"),
                 ("DAC attenuation (%)", "attenuation_pct", "{:.2f}"))


def model_table(run):
    logs = {corner: run / "ampsar" / "spec" / "model" / corner / "command.log"
            for corner in CORNERS}
    lines = ["The model at each corner", "------------------------", "",
             f"A coherent sine at 0.9 of full scale near {budget.INPUT_HZ / 1e3:.0f} kHz, "
             "4096 samples, with kT/C noise, comparator noise and unit mismatch drawn from "
             "each seed.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - figure", *[f"     - {corner}" for corner in CORNERS]]
    for label, figure, style in MODEL_FIGURES:
        lines += [f"   * - {label}",
                  *[f"     - {style.format(printed_once(logs[corner], figure))}"
                    for corner in CORNERS]]
    return lines + [""]


def budget_table(run):
    logs = {corner: run / "ampsar" / "spec" / "model" / corner / "command.log"
            for corner in CORNERS}
    lines = ["Error budget", "------------", "",
             "The allocations beside the model's terms at each corner (LSB rms, worst seed). "
             "Each term is the error that it adds to the ideal converter alone, from the "
             "difference in error power between two records, so a term that adds none reads "
             "0.000. The budget has no allocation for the terms marked with a dash, and the latch's "
             "noise is part of the comparator noise above it.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - term", "     - allocation", *[f"     - {corner}" for corner in CORNERS]]
    for label, figure, allocation in BUDGET_TERMS:
        values = [printed_once(logs[corner], figure) for corner in CORNERS]
        lines += [f"   * - {label}", f"     - {allocation:.3f}" if allocation else "     - -",
                  *[f"     - {value:.3f}" for value in values]]
    return lines + [""]


def area_table(run):
    report = json.loads((run / "ref_buffer" / "report.json").read_text())
    figures = report.get("figures", {})
    drawn = {cell: figures.get(f"{cell}.area_um2") for cell in ("ref_ota", "booster_n", "booster_p")}
    if None in drawn.values():
        raise measure.RecordError("ref_buffer/report.json lacks a drawn cell's area")
    logic_log = next((run / "ampsar" / "spec" / "logic_flow").rglob("command.log"), None)
    if logic_log is None:
        raise measure.RecordError("no logic_flow run")
    logic = printed_once(logic_log, "logic_area_um2")
    lines = ["Area", "----", "",
             "The buffer's leaves are measured on their drawn layout and the logic on the "
             "flow's placed cells. The other blocks are not drawn, so their figure is the sum "
             "of their devices' own areas (capacitor plates, resistor bodies, and each MOS "
             f"channel width by its length plus two {SOURCE_DRAIN_UM} um source and drain "
             "strips) without spacing or wiring, and a drawn block will be larger.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - block", "     - instances", "     - um2", "     - from"]
    buffer_total = drawn["ref_ota"] + 2 * drawn["booster_n"] + 2 * drawn["booster_p"]
    lines += ["   * - ref_buffer (ref_ota, two booster_n, two booster_p)", "     - 1",
              f"     - {buffer_total:.0f}", "     - drawn"]
    lines += ["   * - sar_logic", "     - 1", f"     - {logic:.0f}", "     - flow"]
    estimated = 0.0
    for cell, count in UNDRAWN.items():
        area = device_area_um2(pathlib.Path("cells") / f"{cell}.sp") * count
        estimated += area
        lines += [f"   * - {cell}", f"     - {count}", f"     - {area:.0f}",
                  "     - device area"]
    lines += ["   * - total", "     -", f"     - {buffer_total + logic + estimated:.0f}", "     -"]
    return lines + [""]


def power_table(run, power_log):
    rows = measure.read_rows(run / "ampsar" / "spec" / "values.csv")
    total = rows["power"]["tt"][0]
    lines = ["Power", "-----", "",
             f"The converter takes {total:.2f} mW at tt from both supplies at 2 MS/s "
             "(adc_dc, eight conversions)."]
    if power_log is None:
        return lines + ["", "The split by block was not run.", ""]
    names = (("ref_buffer (vdda), with the DAC's charge from vref", "buffer_mw"),
             ("preamp (vdda)", "preamp_mw"), ("bias_gen (vdda)", "bias_mw"),
             ("level_shifter", "shifter_mw"), ("sample_switch, both", "switches_mw"),
             ("latch (vdd)", "latch_mw"), ("dac_driver, both (vdd and vdda)", "drivers_mw"),
             ("clock, reset and output buffers, by difference", "other_mw"),
             ("total", "total_mw"))
    commit_file = power_log.parent / "commit"
    commit = commit_file.read_text().strip() if commit_file.is_file() else "not recorded"
    lines += ["", f"The split by block comes from make power_split at tt on commit {commit}, "
              "over two conversions near mid-scale, from the supply pins of each block. "
              "The logic's own power is an estimate of the flow and is not in these "
              "figures.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - block", "     - mW"]
    for label, figure in names:
        value = printed_once(power_log, figure)
        # under 0.5 uW, which includes a few pW of the wrong sign, reads as 0.000
        lines += [f"   * - {label}", f"     - {0.0 if abs(value) < 5e-4 else value:.3f}"]
    logic_log = next((run / "ampsar" / "spec" / "logic_flow").rglob("command.log"))
    lines += ["   * - sar_logic, the flow's estimate at typical",
              f"     - {printed_once(logic_log, 'logic_power_mw'):.3f}"]
    return lines + [""]


def page(run, commit, command, power_log):
    specs = limits()
    verdicts = []
    for name in ("ampsar", "ref_buffer", "buffer_crossings"):
        report = run / name / "report.json"
        verdict = json.loads(report.read_text())["verdict"] if report.is_file() else "not run"
        verdicts.append(f"{name} {verdict}")
    lines = [f".. Generated by python3 -m ampsar.datasheet ({command}); do not edit.", "",
             "These tables come from a whole sign-off run of the three configurations "
             f"on commit {commit} "
             f"(verdicts: {', '.join(verdicts)}).", ""]
    lines += corner_table(run, specs)
    lines += model_table(run)
    lines += budget_table(run)
    lines += area_table(run)
    lines += power_table(run, power_log)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff")
    parser.add_argument("--power", default="build/signoff/power.sim.power_split/spec/power_split/tt")
    parser.add_argument("--commit", default=None)
    parser.add_argument("--out", default="doc/datasheet_figures.rst")
    parser.add_argument("--command", default="make datasheet")
    arguments = parser.parse_args(argv)
    run = pathlib.Path(arguments.run)
    # the commit of the tree that made the run, which may be a clone elsewhere
    commit = arguments.commit or subprocess.run(
        ["git", "-C", str(run), "describe", "--always", "--dirty"], capture_output=True,
        text=True).stdout.strip()
    power_log = pathlib.Path(arguments.power) / "command.log"
    try:
        text = page(run, commit or "unknown", arguments.command,
                    power_log if power_log.is_file() else None)
    except (measure.RecordError, KeyError, OSError, ValueError) as error:
        sys.exit(f"datasheet: {error}")
    pathlib.Path(arguments.out).write_text(text + "\n")
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
