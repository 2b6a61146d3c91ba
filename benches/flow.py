"""The OpenROAD flow of nipox_ctrl: violations and slack from its reports, and its routed cells."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from nipox import netlist

ROOT = Path(__file__).resolve().parent.parent
CELL_NETLIST = ROOT / "rtl" / "nipox_ctrl_cells.sv"
CELL_SPICE = ROOT / "circuits" / "nipox_ctrl.spice"
KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
STAGE = Path("sky130hd") / "nipox_ctrl" / "base"

# cells that the flow adds around the logic
PHYSICAL = re.compile(r"sky130_(fd|ef)_sc_hd__(fill|tapvpwrvgnd|decap)_\w+$")
TIE = "sky130_fd_sc_hd__conb_1"
TIE_LEVELS = {"hi": "1'b1", "lo": "1'b0"}

# OpenSTA gives this or more where a check has no path
NO_PATH = 1e30


class FlowError(RuntimeError):
    """The flow failed, or a report or its section is missing or cannot be read."""


def metrics(path):
    try:
        values = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise FlowError(f"cannot read {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    if not isinstance(values, dict):
        raise FlowError(f"{path} holds no table of metrics")
    return values


def figure(values, key, source):
    """One finite metric; a slack of 1e30 or more means that the check found no path."""
    if key not in values:
        raise FlowError(f"{source} has no {key}")
    value = values[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{source}: {key} = {value!r} is not a number")
    if abs(value) >= NO_PATH:
        raise FlowError(f"{source}: {key} = {value!r}, the check found no path")
    return float(value)


def drc_count(text):
    """Violations listed in a detailed-route DRC report; an empty report lists none."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line.startswith((" ", "\t")):
            raise FlowError(f"cannot read the DRC report line {line.strip()!r}")
    return count


def section(text, title):
    """The lines of one '==== / title / ----' section of an OpenROAD report."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.strip() == title and index + 1 < len(lines) and lines[index + 1].startswith("---"):
            body = []
            for following in lines[index + 2:]:
                if following.startswith("===="):
                    break
                body.append(following)
            return body
    raise FlowError(f"the report has no section '{title}'")


def worst_path_corners(text, title):
    """Corners of the paths that a report_checks section prints."""
    corners = [line.split(":", 1)[1].strip() for line in section(text, title) if line.startswith("Corner:")]
    if not corners:
        raise FlowError(f"the section '{title}' prints no path")
    return corners


def flow_figures(work):
    logs, reports = Path(work) / "logs" / STAGE, Path(work) / "reports" / STAGE
    route = metrics(logs / "5_2_route.json")
    final = metrics(logs / "6_report.json")
    try:
        drc = drc_count((reports / "5_route_drc.rpt").read_text())
        finish = (reports / "6_finish.rpt").read_text()
    except OSError as error:
        raise FlowError(f"a report is missing: {error}") from None
    routing = int(figure(route, "detailedroute__route__drc_errors", "5_2_route.json"))
    return {
        "violations": max(routing, drc),
        "setup_slack_ns": figure(final, "finish__timing__setup__ws", "6_report.json"),
        "hold_slack_ns": figure(final, "finish__timing__hold__ws", "6_report.json"),
        "setup_corners": worst_path_corners(finish, "finish report_checks -path_delay max"),
        "hold_corners": worst_path_corners(finish, "finish report_checks -path_delay min"),
    }


def verilog_cells(text):
    """{instance: (cell, {pin: net})} of a flat Verilog netlist of kit cells, all in lower case.

    Every statement after the module header must be a declaration or a cell instance, so an
    assign or an unknown statement fails.
    """
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    body = re.search(r"\bmodule\s+\w+\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not body:
        raise FlowError("no module found")
    cells = {}
    for statement in body.group(2).split(";"):
        statement = " ".join(statement.split())
        if not statement or re.match(r"(input|output|inout|wire|logic)\b", statement):
            continue
        found = re.fullmatch(r"(sky130_\w+)\s+(\\\S+|\w+)\s*\((.*)\)", statement)
        if not found:
            raise FlowError(f"cannot read the statement {statement!r}")
        cell, instance, pins = found.group(1).lower(), found.group(2).lstrip("\\").lower(), found.group(3)
        connections = {}
        # fill and tap cells have supply pins only, so they come with an empty list
        for pin in re.split(r"\s*,\s*", pins.strip()) if pins.strip() else []:
            connection = re.fullmatch(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", pin)
            if not connection:
                raise FlowError(f"cannot read the pin {pin!r} of {instance}")
            connections[connection.group(1).lower()] = connection.group(2).lstrip("\\").replace(" ", "").lower()
        if instance in cells:
            raise FlowError(f"the instance {instance} is given twice")
        cells[instance] = (cell, connections)
    return cells


def logic_cells(cells):
    """The cells of a netlist without the physical ones, with tie outputs as constants."""
    ties = {}
    for cell, connections in cells.values():
        if cell == TIE:
            ties.update({net: TIE_LEVELS[pin] for pin, net in connections.items() if pin in TIE_LEVELS})
    return {
        instance: (cell, {pin: ties.get(net, net) for pin, net in connections.items()})
        for instance, (cell, connections) in cells.items()
        if cell != TIE and not PHYSICAL.match(cell)
    }


def kit_pins(text):
    """{cell: [pins]} from the .subckt lines of the kit's cell SPICE."""
    pins = {}
    text = re.sub(r"\n\+", " ", text)
    for found in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)$", text, re.M | re.I):
        pins[found.group(1).lower()] = found.group(2).lower().split()
    if not pins:
        raise FlowError("the kit's SPICE holds no .subckt line")
    return pins


SUPPLIES = {"vpwr": "vddc", "vpb": "vddc", "vgnd": "vss", "vnb": "vss"}
CONSTANTS = {"vddc": "1'b1", "vss": "1'b0"}


def spice_net(node):
    """The SystemVerilog name of a node of circuits/nipox_ctrl.spice."""
    node = node.lower()
    if node in CONSTANTS:
        return CONSTANTS[node]
    bit = re.fullmatch(r"(trim|c)(\d)", node)
    if bit:
        return f"{'trim' if bit.group(1) == 'trim' else 'code'}[{bit.group(2)}]"
    return node


def spice_cells(text, pins, name="nipox_ctrl"):
    """{instance: (cell, {pin: net})} of a subcircuit of kit cells, nets named as in the SystemVerilog.

    Supply pins must be on VDDC and VSS and are left out, as the Verilog has none.
    """
    try:
        subcircuits = netlist.read_subcircuits(text)
    except netlist.NetlistError as error:
        raise FlowError(str(error)) from None
    if name not in subcircuits:
        raise FlowError(f"no subcircuit {name}")
    cells = {}
    for instance, nodes, model in subcircuits[name][1]:
        if model not in pins:
            raise FlowError(f"{instance}: {model} is not a kit cell")
        if len(nodes) != len(pins[model]):
            raise FlowError(f"{instance}: {len(nodes)} nodes for the {len(pins[model])} pins of {model}")
        connections = {}
        for pin, node in zip(pins[model], nodes):
            if pin in SUPPLIES:
                if node != SUPPLIES[pin]:
                    raise FlowError(f"{instance}: {pin} is on {node}, not {SUPPLIES[pin]}")
                continue
            connections[pin] = spice_net(node)
        cells[instance] = (model, connections)
    return cells


def differences(expected, found):
    """Lines that name each instance missing, added or connected otherwise."""
    lines = []
    for instance in sorted(set(expected) | set(found)):
        if instance not in found:
            lines.append(f"{instance} ({expected[instance][0]}) is missing")
        elif instance not in expected:
            lines.append(f"{instance} ({found[instance][0]}) is added")
        elif expected[instance] != found[instance]:
            lines.append(f"{instance}: {found[instance]} in place of {expected[instance]}")
    return lines


def run_flow(work):
    if Path(work).exists():
        shutil.rmtree(work)
    Path(work).mkdir(parents=True)
    log = Path(work) / "flow.log"
    with open(log, "w") as stream:
        done = subprocess.run(["make", "--no-print-directory", "flow", f"FLOW_WORK={Path(work).resolve()}"], cwd=ROOT,
                              stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise FlowError(f"the flow failed (exit {done.returncode}), see {log}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build") / "flow"
    run_flow(work)
    figures = flow_figures(work)

    routed = logic_cells(verilog_cells((work / "results" / STAGE / "6_final.v").read_text()))
    expected = logic_cells(verilog_cells(CELL_NETLIST.read_text()))
    changed = differences(expected, routed)
    for line in changed:
        print(f"routed netlist: {line}")

    print(f"worst setup path at {', '.join(figures['setup_corners'])}, worst hold path at {', '.join(figures['hold_corners'])}")
    print(f"routed_cells = {len(routed)}")
    print(f"cell_differences = {len(changed)}")
    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    if changed:
        raise FlowError(f"the routed logic differs from {CELL_NETLIST.name} in {len(changed)} instances")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
