"""Whole-macro transient runs for the command benches, through ngspice in batch mode."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import wave

ROOT = Path(__file__).resolve().parent.parent
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open|"
                    r"could not find a valid modelname|undefined parameter|too (few|many) parameters", re.I | re.M)


# runs of one bench side by side; signoff counts each bench as one core
JOBS = int(os.environ.get("NIPOX_JOBS", "3"))


class SimulationError(RuntimeError):
    """ngspice failed, or left out a result that the bench needs."""


def environment():
    """Corner, seed and file names that signoff passes to a command bench."""
    needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDB")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vddb": float(os.environ["SIGNOFF_VDDB"]),
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "temp": float(os.environ["SIGNOFF_TEMP"]) if os.environ.get("SIGNOFF_TEMP") else None,
    }


# ngspice's devices are silent in a transient, so a run from rest gets a seeded noise current
SEED = "iseed xdut.dn xdut.dp pulse(0 50u 0 10p 10p 20p 1)"
NOISE = "inoise xdut.dn xdut.dp dc 0 trrandom(2 50p 0 0.9u 0)"


def code_bits(code):
    if not 0 <= code <= 31:
        raise ValueError(f"code {code} is outside 0 to 31")
    return [(code >> bit) & 1 for bit in range(5)]


def pwl(points):
    """A PWL source body from (time, level) pairs; each step gets a 100 ps edge."""
    words, level = ["0", f"{points[0][1]:.6g}"], points[0][1]
    for moment, new in points[1:]:
        if new != level:
            words += [f"{moment:.6g}", f"{level:.6g}", f"{moment + 100e-12:.6g}", f"{new:.6g}"]
            level = new
    return "pwl(" + " ".join(words) + ")"


def macro_deck(run, name, *, vdd, vddb, en, pd, trim, vtune, stop, step, saves, seed=True, temp=None):
    """A deck of the whole macro in its tester fixture.

    en, pd and vtune are lists of (time, level); trim is a list of (time, code). The pins are
    driven through the fixture's source impedances. step is the largest time step; results
    are written at the simulator's own steps. temp, if given, follows the corner's header,
    and the later .temp is the one that the models see.
    """
    codes = [(moment, code_bits(code)) for moment, code in trim]
    lines = [
        f"* nipox {name} at {run['corner'] or 'a corner'}",
        f'.include "{run["header"]}"',
        f'.include "{run["netlist"]}"',
        *([f".temp {temp:g}"] if temp is not None else []),
        f'.include "{ROOT / "circuits" / "nipox.spice"}"',
        f'.include "{ROOT / "benches" / "fixture.spice"}"',
        f"vvddc vddc 0 {vdd}",
        f"vvddb vddb 0 {vddb}",
        f"ven en_s 0 {pwl([(t, vdd * v) for t, v in en])}",
        f"vpd pd_s 0 {pwl([(t, vdd * v) for t, v in pd])}",
    ]
    lines += [f"vtrim{bit} trim{bit}_s 0 {pwl([(t, vdd * bits[bit]) for t, bits in codes])}" for bit in range(5)]
    lines += [
        f"vtune vtune_s 0 {pwl(vtune)}",
        "xpins en_s pd_s trim0_s trim1_s trim2_s trim3_s trim4_s vtune_s en pd trim0 trim1 trim2 trim3 trim4 vtune tester_pins",
        "xdut vddc vddb 0 en pd trim0 trim1 trim2 trim3 trim4 vtune rfp rfn vpk nipox",
        "xport rfp rfn vpk tester_port",
    ]
    if seed:
        lines += ["* about 1 mV tank seed; an .ic imbalance would only set a dc coil current", SEED]
    else:
        lines += ["* tank noise: 0.9 uA rms in 10 GHz is the thermal noise of about 180 ohm", NOISE]
    # with no vectors named, every node goes to a raw file
    lines.append(f".tran {step:.4g} {stop:.4g}")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run"]
    lines.append(f"wrdata {name}.txt " + " ".join(saves) if saves else f"write {name}.raw")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, name):
    """Run folder/name.sp in batch mode; raise if ngspice fails or reports an error."""
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=os.environ | {"OMP_NUM_THREADS": "1"})
    output = log.read_text(errors="replace")
    found = ERRORS.search(output)
    if done.returncode != 0 or found:
        raise SimulationError(f"ngspice failed on {folder}/{name}.sp (exit {done.returncode}): {found[0] if found else 'see log'}")


def together(calls):
    """Call each (function, *arguments) in threads, at most JOBS at once, and return the results in order.

    Every call runs to its end before the first error is raised.
    """
    with ThreadPoolExecutor(max(1, JOBS)) as pool:
        futures = [pool.submit(function, *arguments) for function, *arguments in calls]
    return [future.result() for future in futures]


def run_deck(folder, name, text, names):
    """Run a deck in folder and return its wrdata table with the vectors given as names."""
    (Path(folder) / f"{name}.sp").write_text(text)
    run_ngspice(folder, name)
    try:
        return wave.read_table(Path(folder) / f"{name}.txt", names)
    except wave.MeasureError as error:
        raise SimulationError(str(error)) from None


BURST_SAVES = ["v(rfp,rfn)", "v(vpk)", "i(vvddc)", "i(vvddb)"]
BURST_NAMES = ["vout", "vpk", "ivddc", "ivddb"]


def burst_figures(table, vdd, vddb, start, stop):
    """Frequency, output power, supply power and detector voltage over whole periods in a window."""
    time, vout = table["time"], table["vout"]
    first, last = wave.whole_periods(time, vout, start, stop)
    frequency = wave.frequency(time, vout, start, stop)
    pout = wave.mean_over(time, vout ** 2 / 50.0, first, last)
    core = -vdd * wave.mean_over(time, table["ivddc"], first, last)
    bias = -vddb * wave.mean_over(time, table["ivddb"], first, last)
    if not (core > 0 and pout > 0):
        raise SimulationError(f"no power flows: core {core:g} W, output {pout:g} W")
    return {
        "frequency_hz": frequency,
        "pout_w": pout,
        "pdc_w": core + bias,
        "efficiency": pout / core,
        "vpk_v": wave.mean_over(time, table["vpk"], stop - 5e-9, stop),
    }
