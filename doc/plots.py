"""Datasheet plots, drawn from the run folders of signoff sim."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from nipox import wave

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "nipox.limits.toml"
CODES = 32
TARGET_GHZ = 2.440
STARTUP_SPAN = (-1, 20)
SIZE = (6, 4)
DPI = 100
MEASURED = re.compile(r"measured code (\d+): (\S+) GHz, vpk (\S+) V")
AT_TEMPERATURE = re.compile(r"code (\d+) at ([+-]\d+) C: (\S+) GHz, (\S+) MHz")
BAND_GHZ = (2.400, 2.4835)


class PlotError(RuntimeError):
    """A plot lacks the runs that it is drawn from."""


def corner_names():
    with open(LIMITS, "rb") as stream:
        return [corner["name"] for corner in tomllib.load(stream)["corner"]]


def corner_of(folder, names):
    """The corner of a run folder such as ss_cold or ss_cold_code_31.0."""
    found = [name for name in names if folder == name or folder.startswith(name + "_")]
    if not found:
        raise PlotError(f"the run folder {folder} names no corner of {LIMITS.name}")
    return max(found, key=len)


def runs(outs, bench, names):
    """{corner: run folder} of one bench under signoff sim --out folders, in corner order."""
    found = {}
    for out in outs:
        folders = sorted(path for path in (Path(out) / "spec" / bench).glob("*") if path.is_dir())
        if not folders:
            raise PlotError(f"{out} holds no run of the {bench} bench")
        for folder in folders:
            corner = corner_of(folder.name, names)
            if corner in found:
                raise PlotError(f"two {bench} runs at {corner}: {found[corner]} and {folder}")
            found[corner] = folder
    return {name: found[name] for name in names if name in found}


def read_log(folder, name):
    """A run's output: run.log of a deck, post.log of its script, command.log of a command bench."""
    path = Path(folder) / name
    try:
        return path.read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from None


# readers

def _rows(text, form, width):
    """The numbers of every line that starts with the words of form, width of them a line."""
    head = form.split()
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words[:len(head)] != head:
            continue
        try:
            values = [float(word) for word in words[len(head):]]
        except ValueError:
            raise wave.MeasureError(f"cannot read the line {line.strip()!r}") from None
        if len(values) != width or not all(math.isfinite(value) for value in values):
            raise wave.MeasureError(f"cannot read the line {line.strip()!r}")
        rows.append(values)
    return rows


def _sweep(text, form, width, least):
    """Rows of a swept form, sorted on their first number, which must not repeat."""
    rows = sorted(_rows(text, form, width))
    if len(rows) < least:
        raise wave.MeasureError(f"{len(rows)} '{form}' lines, {least} or more needed")
    if any(one[0] == other[0] for one, other in zip(rows, rows[1:])):
        raise wave.MeasureError(f"a '{form}' line repeats its point")
    return np.array(rows)


def _single(text, form):
    rows = _rows(text, form, 2)
    if len(rows) != 1 or rows[0][0] <= 0:
        raise wave.MeasureError(f"one '{form}' line with a frequency is needed, {len(rows)} found")
    return tuple(rows[0])


def _after(text, word):
    """Lines that start with word, less that word, for wave.code_table."""
    return "\n".join(line.split(None, 1)[1] for line in text.splitlines()
                     if line.split()[:1] == [word] and len(line.split()) > 1)


def read_model(text):
    """The plot data that the model bench prints in its log."""
    data = {
        "fit_code": np.array(wave.code_table(_after(text, "fit"), "code", CODES)),
        "bank_code": np.array(wave.code_table(_after(text, "bank"), "code", CODES)),
        "vtune": _sweep(text, "fit vtune", 2, 3),
        "vddc": _sweep(text, "fit vddc", 4, 3),
        "macro": _single(text, "macro code 15"),
        "model": _single(text, "model code 15"),
    }
    if np.any(data["vtune"][:, 1] <= 0):
        raise wave.MeasureError("a 'fit vtune' line holds no frequency")
    if np.any(data["vddc"][:, [0, 3]] <= 0):
        raise wave.MeasureError("a 'fit vddc' line holds no supply or amplitude")
    return data


def read_measured(text):
    """(code, frequency in Hz) of each code that the trim bench measured, by code."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("measured code"):
            continue
        match = MEASURED.fullmatch(line.strip())
        try:
            code, frequency = int(match[1]), float(match[2]) * 1e9
            float(match[3])
        except (TypeError, ValueError):
            raise wave.MeasureError(f"cannot read the line {line.strip()!r}") from None
        if code in found or not 0 <= code < CODES or not frequency > 0:
            raise wave.MeasureError(f"the line {line.strip()!r} repeats a code or holds no valid value")
        found[code] = frequency
    if not found:
        raise wave.MeasureError("no 'measured code' line")
    return sorted(found.items())


def read_temperatures(text):
    """(code, [(temperature, frequency in Hz)]) from the tempco bench's log, in temperature order."""
    found, codes = {}, set()
    for line in text.splitlines():
        if not line.startswith("code ") or " at " not in line:
            continue
        match = AT_TEMPERATURE.fullmatch(line.strip())
        try:
            code, temperature, frequency = int(match[1]), int(match[2]), float(match[3]) * 1e9
            float(match[4])
        except (TypeError, ValueError):
            raise wave.MeasureError(f"cannot read the line {line.strip()!r}") from None
        if temperature in found or not frequency > 0:
            raise wave.MeasureError(f"the line {line.strip()!r} repeats a temperature or holds no frequency")
        found[temperature] = frequency
        codes.add(code)
    if len(found) < 3 or len(codes) != 1:
        raise wave.MeasureError(f"three temperatures at one code are needed, {len(found)} found at {len(codes)} codes")
    return codes.pop(), sorted(found.items())


def read_figure(text, name):
    values = _rows(text, f"{name} =", 1)
    if len(values) != 1:
        raise wave.MeasureError(f"{len(values)} lines give {name}, one is needed")
    return values[0][0]


def read_startup(folder):
    """Carrier and envelope against time from the enable edge, and the bench's settle time."""
    table = wave.read_table(Path(folder) / "startup.txt", ["en", "vout", "vcas", "footer"])
    time, enable = table["time"], table["en"]
    edge = wave.edge_time(time, enable, (enable.min() + enable.max()) / 2)
    peaks_time, peaks = wave.envelope(time, table["vout"])
    return {
        "time": time - edge,
        "vout": table["vout"],
        "peaks_time": peaks_time - edge,
        "peaks": peaks,
        "settle": read_figure(read_log(folder, "post.log"), "t_settle_ns") * 1e-9,
    }


# plots

def _figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(rows, 1, figsize=SIZE, sharex=True, squeeze=False)
    return pyplot, figure, axes[:, 0]


def _save(pyplot, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)
    print(f"wrote {path}")


def plot_startup(records, path):
    if not records:
        raise PlotError("no start-up run to plot")
    pyplot, figure, axes = _figure(len(records))
    for axis, (corner, record) in zip(axes, records.items()):
        axis.plot(record["time"] * 1e9, record["vout"], color="0.6", linewidth=0.4)
        axis.plot(record["peaks_time"] * 1e9, record["peaks"], color="C0", linewidth=1.2, label="envelope")
        axis.plot(record["peaks_time"] * 1e9, -record["peaks"], color="C0", linewidth=1.2)
        axis.axvline(record["settle"] * 1e9, color="C3", linestyle="--", linewidth=1,
                     label=f"within 1 dB, {record['settle'] * 1e9:.2f} ns")
        axis.set_ylabel(f"{corner}\nV(RFP,RFN) (V)")
        axis.legend(loc="lower right", fontsize="small")
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time from EN (ns)")
    axes[-1].set_xlim(*STARTUP_SPAN)
    _save(pyplot, figure, path)


def plot_code(models, measured, path):
    if not models:
        raise PlotError("no model run to plot against code")
    pyplot, figure, axes = _figure()
    axis = axes[0]
    for index, (corner, data) in enumerate(models.items()):
        axis.plot(range(CODES), data["fit_code"] / 1e9, color=f"C{index}", label=corner)
        if corner in measured:
            codes, frequencies = zip(*measured[corner])
            axis.plot(codes, np.array(frequencies) / 1e9, "x", color=f"C{index}", markersize=7)
    axis.axhline(TARGET_GHZ, color="0.4", linestyle=":", linewidth=1)
    if measured:
        axis.plot([], [], "x", color="0.3", label="trim bench")
    axis.set_xlabel("TRIM code")
    axis.set_ylabel("frequency (GHz)")
    axis.legend(fontsize="small")
    axis.grid(alpha=0.3)
    _save(pyplot, figure, path)


def plot_vtune(models, path):
    if not models:
        raise PlotError("no model run to plot against VTUNE")
    pyplot, figure, axes = _figure()
    axis = axes[0]
    for corner, data in models.items():
        volts, frequency = data["vtune"][:, 0], data["vtune"][:, 1]
        middle = np.interp(0.9, volts, frequency)
        axis.plot(volts, (frequency - middle) / 1e6, "o-", markersize=3,
                  label=f"{corner}, {middle / 1e9:.4f} GHz at 0.9 V")
    axis.set_xlabel("VTUNE (V)")
    axis.set_ylabel("shift from VTUNE 0.9 V (MHz)")
    axis.legend(fontsize="small")
    axis.grid(alpha=0.3)
    _save(pyplot, figure, path)


def plot_vddc(models, path):
    if not models:
        raise PlotError("no model run to plot against VDDC")
    pyplot, figure, axes = _figure(2)
    for corner, data in models.items():
        volts, power, efficiency = data["vddc"][:, 0], data["vddc"][:, 1], data["vddc"][:, 2]
        axes[0].plot(volts, power, "o-", markersize=3, label=corner)
        axes[1].plot(volts, efficiency, "o-", markersize=3, label=corner)
    axes[0].set_ylabel("output power (dBm)")
    axes[1].set_ylabel("drain efficiency (%)")
    axes[1].set_xlabel("VDDC (V)")
    axes[0].legend(fontsize="small")
    for axis in axes:
        axis.grid(alpha=0.3)
    _save(pyplot, figure, path)


def plot_temperature(fixed, trimmed, path):
    if not (fixed or trimmed):
        raise PlotError("no tempco run to plot")
    pyplot, figure, axes = _figure()
    axis = axes[0]
    for index, corner in enumerate(dict.fromkeys([*fixed, *trimmed])):
        for runs_at, style, what in ((trimmed, "o-", "trimmed at 27 C"), (fixed, "s--", "code")):
            if corner not in runs_at:
                continue
            code, points = runs_at[corner]
            temperatures, frequencies = zip(*points)
            label = f"{corner}, {what} {code}" if what == "code" else f"{corner}, {what} (code {code})"
            axis.plot(temperatures, np.array(frequencies) / 1e9, style, color=f"C{index}", markersize=4, label=label)
    for edge in BAND_GHZ:
        axis.axhline(edge, color="C3", linestyle=":", linewidth=1)
    axis.axhline(TARGET_GHZ, color="0.4", linestyle=":", linewidth=1)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("frequency (GHz)")
    axis.legend(fontsize="small")
    axis.grid(alpha=0.3)
    _save(pyplot, figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--startup", nargs="+", help="signoff sim --out folders of the startup bench")
    parser.add_argument("--model", nargs="+", help="signoff sim --out folders of the model bench")
    parser.add_argument("--trim", nargs="+", help="signoff sim --out folders of the trim bench, marked on the code plot")
    parser.add_argument("--tempco", nargs="+", help="signoff sim --out folders of the tempco bench, at code 15")
    parser.add_argument("--tempco-trim", nargs="+", help="signoff sim --out folders of the tempco_trim bench (make tempco)")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    if not (arguments.startup or arguments.model or arguments.tempco or arguments.tempco_trim):
        parser.error("give --startup, --model, --tempco or --tempco-trim")
    names = corner_names()
    out = Path(arguments.out)

    if arguments.startup:
        records = {corner: read_startup(folder) for corner, folder in runs(arguments.startup, "startup", names).items()}
        plot_startup(records, out / "startup.png")

    if arguments.model:
        models = {corner: read_model(read_log(folder, "command.log")) for corner, folder in runs(arguments.model, "model", names).items()}
        measured = {}
        if arguments.trim:
            measured = {corner: read_measured(read_log(folder, "command.log")) for corner, folder in runs(arguments.trim, "trim", names).items()}
        plot_code(models, measured, out / "frequency_code.png")
        plot_vtune(models, out / "frequency_vtune.png")
        plot_vddc(models, out / "power_vddc.png")

    if arguments.tempco or arguments.tempco_trim:
        fixed, trimmed = {}, {}
        for given, bench, into in ((arguments.tempco, "tempco", fixed), (arguments.tempco_trim, "tempco_trim", trimmed)):
            if given:
                into.update({corner: read_temperatures(read_log(folder, "command.log"))
                             for corner, folder in runs(given, bench, names).items()})
        plot_temperature(fixed, trimmed, out / "frequency_temperature.png")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, wave.MeasureError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        sys.exit(1)
