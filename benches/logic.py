"""Self-checking benches of nipox_ctrl in Icarus, and in ngspice around the oscillator model."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from nipox import model, sim, wave

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "logic"
RTL = ROOT / "rtl" / "nipox_ctrl.sv"
CELL_NETLIST = ROOT / "rtl" / "nipox_ctrl_cells.sv"
MODEL = ROOT / "model" / "nipox_osc.va"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
LIBERTY = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_MODELS = [KIT / "verilog" / "primitives.v", KIT / "verilog" / "sky130_fd_sc_hd.v"]
VDDC = 1.2
VTUNE = 0.9

# stimulus of the deck around the model: (time, en, pd, trim), each a change of the pins
SEQUENCE = [
    (0.0, 0, 1, 3),
    (2e-9, 1, 1, 3),
    (6e-9, 0, 1, 3),
    (8e-9, 0, 0, 3),
    (10e-9, 1, 0, 3),
    (22e-9, 1, 0, 28),
    (35e-9, 0, 0, 28),
    (50e-9, 1, 0, 28),
    (75e-9, 1, 1, 28),
    (80e-9, 1, 0, 28),
    (85e-9, 1, 0, 12),
    (95e-9, 0, 0, 12),
    (100e-9, 1, 0, 12),
    (125e-9, 0, 0, 12),
]
STOP = 140e-9
STEP = 2e-12

# a burst is judged from this long after its start, once the amplitude has settled
SETTLE = 8e-9
SLICE = 1e-9
STOP_LIMIT = 10e-9
RUNNING_SHARE = 0.5
QUIET_SHARE = 0.05


class BenchError(RuntimeError):
    """A tool failed, or left out a result that the bench needs."""


def run_tool(command, folder, log_name):
    """Run a tool in folder with its output in log_name; return the output."""
    log = Path(folder) / log_name
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    output = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"{command[0]} failed (exit {done.returncode}), see {log}")
    return output


def result(text, name):
    """The one integer printed as 'name = N' in a tool's output."""
    found = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(found)}")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise BenchError(f"cannot read the line '{name} = {found[0]}'")
    return int(found[0])


def synthesize(folder):
    netlist = Path(folder) / "nipox_ctrl_gates.v"
    # the low-power cells need a separate supply, so they are kept out as in the flow
    script = "\n".join([
        f"read_slang {RTL}",
        "synth -top nipox_ctrl -flatten",
        f"dfflibmap -dont_use sky130_fd_sc_hd__lpflow_* -liberty {LIBERTY}",
        f"abc -dont_use sky130_fd_sc_hd__lpflow_* -liberty {LIBERTY}",
        "opt_clean",
        f"write_verilog -noattr {netlist}",
    ])
    (Path(folder) / "synth.ys").write_text(script + "\n")
    run_tool(["yosys", "-q", "-s", "synth.ys"], folder, "synth.log")
    if "sky130_fd_sc_hd__" not in netlist.read_text():
        raise BenchError(f"{netlist} holds no kit cell")
    return netlist


def icarus(folder, name, sources, cells):
    """Compile and run one bench; return what it printed."""
    command = ["iverilog", "-g2012", "-o", f"{name}.vvp"]
    if cells:
        command += ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
    command += [str(source) for source in sources]
    if cells:
        command += [str(source) for source in CELL_MODELS]
    run_tool(command, folder, f"{name}.compile.log")
    return run_tool(["vvp", "-n", f"{name}.vvp"], folder, f"{name}.log")


def icarus_benches(folder):
    """Failures of the sequence and reset benches on the RTL, the synthesised gates and the cell netlist."""
    views = {"rtl": ([RTL], False), "gates": ([synthesize(folder)], True), "cells": ([CELL_NETLIST], True)}
    figures = {}
    for view, (design, cells) in views.items():
        text = icarus(folder, f"sequence_{view}", [BENCHES / "nipox_ctrl_tb.sv", *design], cells)
        if result(text, "checks") == 0 or result(text, "bursts") == 0:
            raise BenchError(f"the sequence bench on {view} checked nothing")
        figures[f"failures_{view}"] = result(text, "failures")
        text = icarus(folder, f"reset_{view}", [BENCHES / "nipox_ctrl_reset_tb.sv", *design], cells)
        if result(text, "reset_checks") == 0:
            raise BenchError(f"the reset bench on {view} checked nothing")
        figures[f"reset_failures_{view}"] = result(text, "reset_failures")
    return figures


def reference(sequence, stop):
    """Bursts (start, end, code) and quiet spans (start, end) that the pin table gives for a sequence.

    A burst starts on an EN rising edge while PD is low, holds the code of that moment, and
    ends when EN falls or PD rises.
    """
    bursts, quiet = [], []
    en, pd, trim = sequence[0][1:]
    start, code, idle_from = None, None, 0.0
    for moment, en_next, pd_next, trim_next in sequence[1:]:
        if start is None and en_next and not en and not pd_next:
            start, code = moment, trim_next
            quiet.append((idle_from, moment))
        elif start is not None and (not en_next or pd_next):
            bursts.append((start, moment, code))
            start, idle_from = None, moment
        en, pd, trim = en_next, pd_next, trim_next
    if start is not None:
        bursts.append((start, stop, code))
    else:
        quiet.append((idle_from, stop))
    return bursts, quiet


def parameters_of(source):
    """The default of every real parameter of the Verilog-A model."""
    found = dict(re.findall(r"parameter\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)", source))
    if not found:
        raise BenchError("the model declares no real parameter")
    return {name: float(value) for name, value in found.items()}


def cosim_deck(vvp, osdi):
    pins = ["en", "pd"] + [f"trim{bit}" for bit in range(5)]
    levels = {
        "en": [(t, en) for t, en, _, _ in SEQUENCE],
        "pd": [(t, pd) for t, _, pd, _ in SEQUENCE],
    }
    for bit in range(5):
        levels[f"trim{bit}"] = [(t, (trim >> bit) & 1) for t, _, _, trim in SEQUENCE]
    lines = [
        "* nipox_ctrl in Icarus driving the oscillator model",
        f"vvddc vddc 0 {VDDC}",
        f"vtune vtune 0 {VTUNE}",
    ]
    for pin in pins:
        lines += [f"v{pin} {pin}_s 0 {sim.pwl([(t, VDDC * v) for t, v in levels[pin]])}", f"r{pin} {pin}_s {pin} 50"]

    # the bridges and d_cosim default to 1 ns each, which would shift every edge by 3 ns
    lines += [
        f".model pin_in adc_bridge(in_low={VDDC / 2} in_high={VDDC / 2} rise_delay=1p fall_delay=1p)",
        f".model pin_out dac_bridge(out_low=0 out_high={VDDC} t_rise=20p t_fall=20p)",
        f'.model ctrl d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1p',
        "ain [" + " ".join(pins) + "] [" + " ".join(f"d_{pin}" for pin in pins) + "] pin_in",
        "* the first port of a vector is its top bit",
        "actrl [" + " ".join(f"d_{pin}" for pin in reversed(pins)) + "] [d_c4 d_c3 d_c2 d_c1 d_c0 d_ref_on d_core_on] ctrl",
        "aout [d_core_on d_ref_on d_c0 d_c1 d_c2 d_c3 d_c4] [core_on ref_on c0 c1 c2 c3 c4] pin_out",
        "",
        "nosc rfp rfn core_on c0 c1 c2 c3 c4 vtune vddc 0 osc",
        ".model osc nipox_osc_model",
        "rload rfp rfn 50",
        "rfp rfp 0 10k",
        "rfn rfn 0 10k",
        "",
        f".tran {STEP:.4g} {STOP:.4g} 0 {STEP:.4g}",
        ".control",
        "set num_threads=1",
        f"pre_osdi {osdi}",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata cosim.txt v(rfp,rfn) v(core_on) v(c0) v(c1) v(c2) v(c3) v(c4)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def compile_cosim(folder):
    vvp = Path(folder) / "nipox_ctrl_cosim.vvp"
    # the wrapper comes first, so its timescale reaches the RTL
    run_tool(["iverilog", "-g2012", "-o", vvp.name, str(BENCHES / "nipox_ctrl_cosim.sv"), str(RTL)], folder, "cosim.compile.log")
    osdi = Path(folder) / "nipox_osc.osdi"
    run_tool(["openvaf", str(MODEL), "-o", osdi.name], folder, "openvaf.log")
    if not (vvp.exists() and osdi.exists()):
        raise BenchError("the co-simulation or the model did not compile")
    return vvp, osdi


def held_code(table, start, end, vddc):
    """The code on c0 to c4 over a span, or None if it moves."""
    keep = (table["time"] >= start) & (table["time"] <= end)
    words = sum((table[f"c{bit}"][keep] > vddc / 2).astype(int) << bit for bit in range(5))
    if len(words) == 0:
        raise wave.MeasureError(f"no sample between {start:g} and {end:g} s")
    return int(words[0]) if np.all(words == words[0]) else None


def cosim_figures(table, parameters, vddc, sequence=SEQUENCE, stop=STOP):
    """Failures of the model's bursts and quiet spans against the pin table, with the worst figures."""
    time, vout = table["time"], table["vout"]
    if len(time) < 2 or time[0] > 0 or time[-1] < stop - STEP:
        raise wave.MeasureError(f"the record does not span 0 to {stop:g} s")
    amplitude = model.amplitude_v(parameters, vddc)
    bursts, quiet = reference(sequence, stop)
    failures, worst_error, worst_stop, notes = 0, 0.0, 0.0, []

    for start, end, code in bursts:
        first = start + SETTLE
        expected = model.frequency_hz(parameters, code, VTUNE, vddc)
        step = abs(expected - model.frequency_hz(parameters, code ^ 1, VTUNE, vddc))
        held = held_code(table, start + 1e-9, end, vddc)

        # the weakest 1 ns slice, so that a burst that stops early is seen
        edges = first + SLICE * np.arange(int(np.floor((end - first) / SLICE + 1e-6)))
        weakest = min(np.abs(vout[(time >= left) & (time <= left + SLICE)]).max(initial=0.0) for left in edges)
        try:
            measured = wave.frequency(time, vout, first, end)
        except wave.MeasureError as error:
            failures += 1
            notes.append(f"burst {start * 1e9:.0f} to {end * 1e9:.0f} ns: code {held} (expected {code}), no frequency ({error})")
            continue
        error = measured - expected
        worst_error = max(worst_error, abs(error) / step)
        notes.append(f"burst {start * 1e9:.0f} to {end * 1e9:.0f} ns: code {held} (expected {code}), "
                     f"{measured / 1e9:.5f} GHz against {expected / 1e9:.5f} GHz, weakest peak {weakest:.3f} V")
        if weakest < RUNNING_SHARE * amplitude or abs(error) > step / 3 or held != code:
            failures += 1

    for start, end in quiet:
        # the record starts quiet, so its first span gets no ring-down allowance
        allowance = STOP_LIMIT if start > 0 else 0.0
        keep = (time >= start) & (time <= end)
        loud = time[keep][np.abs(vout[keep]) > QUIET_SHARE * amplitude]
        ring = loud.max() - start if len(loud) else 0.0
        worst_stop = max(worst_stop, ring)
        notes.append(f"quiet {start * 1e9:.0f} to {end * 1e9:.0f} ns: above {QUIET_SHARE * amplitude * 1e3:.0f} mV "
                     f"until {ring * 1e9:.2f} ns after its start")
        if ring > allowance:
            failures += 1

    return {"failures": failures, "bursts": len(bursts), "error_steps": worst_error, "stop_ns": worst_stop * 1e9}, notes


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    figures = icarus_benches(folder)

    # model in ngspice, logic in Icarus through d_cosim
    vvp, osdi = compile_cosim(folder)
    parameters = parameters_of(MODEL.read_text())
    names = ["vout", "core_on", "c0", "c1", "c2", "c3", "c4"]
    table = sim.run_deck(folder, "cosim", cosim_deck(vvp.name, osdi.name), names)
    cosim, notes = cosim_figures(table, parameters, VDDC)

    for line in notes:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cosim_bursts = {cosim['bursts']}")
    print(f"cosim_error_steps = {cosim['error_steps']:.4f}")
    print(f"cosim_stop_ns = {cosim['stop_ns']:.3f}")
    print(f"cosim_failures = {cosim['failures']}")
    print(f"failures = {sum(figures.values()) + cosim['failures']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, sim.SimulationError, wave.MeasureError, model.FitError, KeyError) as error:
        print(f"logic bench failed: {error!r}", file=sys.stderr)
        sys.exit(1)
