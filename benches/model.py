"""Block fits of the Verilog-A model, then the compiled model against the whole macro at code 15."""

import subprocess
import sys
from pathlib import Path

from nipox import model, sim, wave
from nipox import tester

CODE = 15
VTUNES = [0.3, 0.5, 0.7, 0.8, 0.9, 1.0, 1.1, 1.3, 1.5]
VDDCS = [1.14, 1.20, 1.26]

# core runs: the switch gates and varactors settle over some 20 ns, so power is judged late
CORE_STOP = 50e-9
CORE_WINDOW = (35e-9, 50e-9)
EN_RISE = 1e-9
STEP = 2e-12


SOURCE = Path(__file__).resolve().parent.parent / "model" / "nipox_osc.va"


def includes(run, top):
    lines = [f'.include "{run["header"]}"', f'.include "{run["netlist"]}"']
    if top:
        lines.append(f'.include "{sim.ROOT / "circuits" / "nipox.spice"}"')
    return lines + [f'.include "{sim.ROOT / "benches" / "fixture.spice"}"']


def tank_deck(run):
    """Core-off tank of the whole macro by AC: every code at 0.9 V, then VTUNE at code 15."""
    vdd = run["vdd"]
    lines = [f"* nipox core-off tank at {run['corner'] or 'a corner'}"] + includes(run, top=True) + [
        ".param code=0 vt=0.9",
        f"vvddc vddc 0 {vdd}",
        f"vvddb vddb 0 {run['vddb']}",
        "ven en_s 0 0",
        "vpd pd_s 0 0",
        f"xcode trim0_s trim1_s trim2_s trim3_s trim4_s tester_code code={{code}} vdd={vdd}",
        "vtune vtune_s 0 {vt}",
        "xpins en_s pd_s trim0_s trim1_s trim2_s trim3_s trim4_s vtune_s en pd trim0 trim1 trim2 trim3 trim4 vtune tester_pins",
        "xdut vddc vddb 0 en pd trim0 trim1 trim2 trim3 trim4 vtune rfp rfn vpk nipox",
        "xport rfp rfn vpk tester_port",
        "iprobe xdut.dn xdut.dp dc 0 ac 1",
        ".control",
        "set num_threads=1",
    ]
    points = [(code, 0.9) for code in range(model.CODES)] + [(CODE, vt) for vt in VTUNES if vt != 0.9]
    for code, vt in points:
        lines += [
            f"alterparam code = {code}",
            f"alterparam vt = {vt}",
            "reset",
            "ac lin 601 2.0g 3.5g",
            "let susceptance = imag(1 / (v(xdut.dp) - v(xdut.dn)))",
            "let reactance = imag(v(xdut.dp) - v(xdut.dn))",
            "let fres = 0",
            "meas ac fres when reactance=0 fall=1",
            "let below = fres * 0.998",
            "let above = fres * 1.002",
            "meas ac blow find susceptance at=$&below",
            "meas ac bhigh find susceptance at=$&above",
            "let slope = (bhigh - blow) / (above - below)",
            f'echo "tank {code} {vt} $&fres $&slope"',
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def core_deck(run, name, vddc, vgb, vcas):
    """Oscillator core and coils into the tester port, bias pins held, core_on rising at 1 ns."""
    vddb = run["vddb"]
    code_bits = sim.code_bits(CODE)
    lines = [f"* nipox core at {vddc} V, {run['corner'] or 'a corner'}"] + includes(run, top=False) + [
        f"vvddc vddc 0 {vddc}",
        f"vvddb vddb 0 {vddb}",
        f"vvgb vgb_s 0 {vgb:.4f}",
        "rvgb vgb_s vgb 10",
        f"vvcas vcas_s 0 {vcas:.4f}",
        "rvcas vcas_s vcas 10",
        f"vcore core_s 0 pwl(0 0 {EN_RISE:.4g} 0 {EN_RISE + 100e-12:.4g} {vddc})",
        "rcore core_s core_on 50",
        "vtune vtune_s 0 0.9",
        "rtune vtune_s vtune 1k",
    ]
    for bit, value in enumerate(code_bits):
        lines += [f"vc{bit} c{bit}_s 0 {vddc * value}", f"rc{bit} c{bit}_s c{bit} 50",
                  f"vg{bit} g{bit}_s 0 {vddb * value}", f"rg{bit} g{bit}_s g{bit} 1k"]
    lines += [
        "xdut vddc vddb 0 dp dn xp xn vgb vcas core_on vtune c0 c1 c2 c3 c4 g0 g1 g2 g3 g4 nipox_osc",
        "xcoils vddc dp dn xp xn rfp rfn nipox_coils",
        "xport rfp rfn vpk tester_port",
        sim.SEED.replace("xdut.dn xdut.dp", "dn dp"),
        f".tran {STEP:.4g} {CORE_STOP:.4g}",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
        f"wrdata {name}.txt v(rfp,rfn) i(vvddc)",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def model_deck(run, name, osdi, parameters, vddc, stop):
    """The compiled model in the tester port, EN rising at 1 ns."""
    code_bits = sim.code_bits(CODE)
    lines = [f"* nipox model at {vddc} V", f'.include "{sim.ROOT / "benches" / "fixture.spice"}"',
             model.card(parameters).rstrip(),
             f"vvddc vddc 0 {vddc}",
             f"ven en_s 0 pwl(0 0 {EN_RISE:.4g} 0 {EN_RISE + 100e-12:.4g} {vddc})",
             "ren en_s en 50",
             "vtune vtune_s 0 0.9",
             "rtune vtune_s vtune 1k"]
    for bit, value in enumerate(code_bits):
        lines += [f"vc{bit} c{bit}_s 0 {vddc * value}", f"rc{bit} c{bit}_s c{bit} 50"]
    lines += [
        "ndut rfp rfn en c0 c1 c2 c3 c4 vtune vddc 0 nipox_card",
        "xport rfp rfn vpk tester_port",
        f".tran {STEP:.4g} {stop:.4g}",
        ".control", f"pre_osdi {osdi}", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
        f"wrdata {name}.txt v(rfp,rfn) i(vvddc)",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def compile_model(folder):
    target = Path(folder) / "nipox_osc.osdi"
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.exists():
        raise sim.SimulationError(f"openvaf failed on {SOURCE}: {done.stdout}{done.stderr}")
    return target


def waveform_figures(table, vdd, start, stop):
    """Frequency, power into the port, supply power and envelope over whole periods."""
    time, vout = table["time"], table["vout"]
    first, last = wave.whole_periods(time, vout, start, stop)
    pout = wave.mean_over(time, vout ** 2 / model.LOAD_OHM, first, last)
    supply = -vdd * wave.mean_over(time, table["ivddc"], first, last)
    return {
        "frequency_hz": wave.frequency(time, vout, start, stop),
        "pout_w": pout,
        "supply_w": supply,
        "amplitude_v": wave.amplitude(time, vout, start, stop),
    }


def main():
    run = sim.environment()
    folder, vdd = run["folder"], run["vdd"]

    # bank and varactor
    (Path(folder) / "tank.sp").write_text(tank_deck(run))
    sim.run_ngspice(folder, "tank")
    rows = model.read_rows((Path(folder) / "tank.log").read_text(errors="replace"), "tank", 4)
    bank = {int(code): (frequency, slope) for code, vt, frequency, slope in rows if vt == 0.9}
    tuning = {vt: frequency for code, vt, frequency, slope in rows if int(code) == CODE}
    if sorted(bank) != list(range(model.CODES)) or len(tuning) != len(VTUNES):
        raise model.FitError("the tank run left out a code or a VTUNE")
    inductance, _ = model.tank_from_ac(*bank[CODE])
    codes = sorted(bank)
    fitted, bank_rms = model.fit_bank(codes, [bank[code][0] for code in codes], inductance)
    varactor, _ = model.fit_varactor(sorted(tuning), [tuning[vt] for vt in sorted(tuning)], inductance)
    parameters = dict(model.FIXED, l_nh=inductance * 1e9, **fitted, **varactor)

    # whole macro, as the tester runs a burst
    record = tester.Tester(run, step=STEP).record(CODE, tester.STOP, "macro15")
    macro = sim.burst_figures(record, vdd, run["vddb"], *tester.WINDOW)
    vgb = wave.mean_over(record["time"], record["vgb"], *tester.WINDOW)
    vcas = wave.mean_over(record["time"], record["vcas"], *tester.WINDOW)

    # core runs, the bias pins held where nipox_bias puts them at this corner, because VCAS
    # moves the running capacitance by several MHz between corners
    core = {}
    for vddc in VDDCS:
        name = f"core{round(vddc * 1000)}"
        table = sim.run_deck(folder, name, core_deck(run, name, vddc, vgb, vcas), ["vout", "ivddc"])
        core[vddc] = waveform_figures(table, vddc, *CORE_WINDOW)
    c_off = model.capacitance_ff(parameters, CODE, running=False)
    parameters.update(model.fit_core(VDDCS, [core[v]["frequency_hz"] for v in VDDCS],
                                     [core[v]["pout_w"] for v in VDDCS], inductance, c_off))

    # compiled model
    osdi = compile_model(folder)
    table = sim.run_deck(folder, "model15", model_deck(run, "model15", osdi, parameters, vdd, tester.STOP),
                         ["vout", "ivddc"])
    modelled = waveform_figures(table, vdd, *tester.WINDOW)

    for code in range(model.CODES):
        print(f"fit code {code} {model.frequency_hz(parameters, code, vddc=vdd):.6e}")
    for code in range(model.CODES):
        print(f"bank code {code} {bank[code][0]:.6e}")
    c_run = model.capacitance_ff(parameters, CODE, vddc=vdd)
    c_ref = model.capacitance_ff(parameters, CODE, running=False)
    for vt in sorted(tuning):
        shift = model.capacitance_f(tuning[vt], inductance) * 1e15 - c_ref
        print(f"fit vtune {vt:.2f} {float(model.resonance_hz(inductance, (c_run + shift) * 1e-15)):.6e}")
    for vddc in VDDCS:
        figures = core[vddc]
        efficiency = 100 * figures["pout_w"] / figures["supply_w"] if figures["supply_w"] > 0 else float("nan")
        print(f"fit vddc {vddc:.2f} {wave.power_dbm(figures['pout_w']):.4f} {efficiency:.3f} {figures['amplitude_v']:.4f}")
    macro_dbm, model_dbm = wave.power_dbm(macro["pout_w"]), wave.power_dbm(modelled["pout_w"])
    print(f"macro code {CODE} {macro['frequency_hz']:.6e} {macro_dbm:.4f}")
    print(f"model code {CODE} {modelled['frequency_hz']:.6e} {model_dbm:.4f}")

    print(f"bank_rms_mhz = {bank_rms / 1e6:.4f}")
    for key in ("l_nh", "c_tank_ff", "c_bit0_ff", "c_bit1_ff", "c_bit2_ff", "c_bit3_ff", "c_bit4_ff", "c_core_ff",
                "c_core_slope_ff_per_v", "c_var_ff", "v_var_v", "w_var_v", "amp_v", "amp_slope"):
        print(f"{key} = {parameters[key]:.6g}")
    print(f"model_f15_ghz = {modelled['frequency_hz'] / 1e9:.6f}")
    print(f"macro_f15_ghz = {macro['frequency_hz'] / 1e9:.6f}")
    print(f"ferr_mhz = {abs(modelled['frequency_hz'] - macro['frequency_hz']) / 1e6:.4f}")
    print(f"macro_vgb_v = {vgb:.4f}")
    print(f"macro_vcas_v = {vcas:.4f}")
    print(f"pout_err_db = {abs(model_dbm - macro_dbm):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, wave.MeasureError, model.FitError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
