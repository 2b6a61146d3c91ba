"""Peak oxide stress on every MOS of the macro through a burst, a tuning sweep and power-down."""

import argparse
import os
import sys

from nipox import netlist, sim, wave

TOP_PORTS = "vddc vddb 0 en pd trim0 trim1 trim2 trim3 trim4 vtune rfp rfn vpk".split()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", action="store_true",
                        help="simulate nipox_osc from its schematic with its estimated wire loads")
    args = parser.parse_args()
    run = sim.environment()
    vdd, vddb = run["vdd"], run["vddb"]
    code = int(float(os.environ["SIGNOFF_CODE"]))

    if args.schematic:
        circuits = sim.ROOT / "circuits"
        wired = netlist.with_schematic(run["netlist"].read_text(), (circuits / "nipox_osc.spice").read_text(),
                                       (circuits / "nipox_osc_wires.spice").read_text(), "nipox_osc")
        run = dict(run, netlist=run["folder"] / "schematic.spice")
        run["netlist"].write_text(wired)

    text = run["netlist"].read_text() + "\n" + (sim.ROOT / "circuits" / "nipox.spice").read_text()
    devices = netlist.devices(netlist.read_subcircuits(text), "nipox", "xdut", TOP_PORTS)

    # each VTUNE level holds 4 ns, because the peaks come within the first ns after a step
    # while the start-up overshoot needs the first 15 ns
    deck = sim.macro_deck(
        run, "stress", vdd=vdd, vddb=vddb,
        en=[(0, 0), (1e-9, 1), (27e-9, 0)], pd=[(0, 0), (35e-9, 1), (41e-9, 0)],
        trim=[(0, code)], vtune=[(0, 0.9), (15e-9, 0.9), (15.1e-9, 0.3), (19e-9, 0.3), (19.1e-9, 1.5), (23e-9, 1.5), (23.1e-9, 0.9)],
        stop=47e-9, step=2e-12, saves=[])
    folder = run["folder"]
    (folder / "stress.sp").write_text(deck)
    sim.run_ngspice(folder, "stress")

    voltages = netlist.node_voltages(netlist.read_raw(folder / "stress.raw"))
    worst = wave.worst_stress(devices, voltages)
    drain = max(voltages["xdut.dp"].max(), voltages["xdut.dn"].max())
    (folder / "stress.raw").unlink()
    for group in ("thin", "thick"):
        if group not in worst:
            raise netlist.NetlistError(f"the macro has no {group}-oxide device")
        volts, device, pair = worst[group]
        print(f"worst {group}: {volts:.3f} V, v{pair} of {device}")
    counts = {group: sum(one[1] == group for one in devices) for group in ("thin", "thick")}
    print(f"devices: {counts['thin']} thin, {counts['thick']} thick")
    print(f"thin_max_v = {worst['thin'][0]:.4f}")
    print(f"thick_max_v = {worst['thick'][0]:.4f}")
    print(f"drain_peak_v = {drain:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, wave.MeasureError, netlist.NetlistError, KeyError) as error:
        print(f"stress bench failed: {error}", file=sys.stderr)
        sys.exit(1)
