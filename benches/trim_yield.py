"""Production trim on model parts, over the locked corners' spread and the bank's mismatch."""

import argparse
import sys
from pathlib import Path

import numpy as np

from nipox import model, trim, wave

PARTS = 1000
SEED = 20240
IDLE_VPK_V = 0.20
BURST_VPK_V = 0.45

# model fit at tt: signoff sim signoff/nipox.toml model --corner tt on d16702d
PARAMETERS = dict(
    model.FIXED,
    l_nh=2.70869,
    c_tank_ff=1105.04,
    c_bit0_ff=8.59702,
    c_bit1_ff=17.1983,
    c_bit2_ff=34.3990,
    c_bit3_ff=68.8003,
    c_bit4_ff=137.567,
    c_core_ff=343.496,
    c_core_slope_ff_per_v=-375.418,
    c_var_ff=8.14685,
    v_var_v=0.895806,
    w_var_v=0.197097,
    amp_v=1.10184,
    amp_slope=0.933992,
)

# code 0 and code 31 in Hz from the trim bench at the locked corners, CI run on 5397cc1
# (signoff run signoff/nipox.toml, figures recorded in commit bb336d7)
CORNERS = {
    "tt": (2.542e9, 2.334e9),
    "ss_cold": (2.548e9, 2.310e9),
    "ss_hot": (2.469e9, 2.221e9),
    "ff_hot": (2.517e9, 2.342e9),
    "ff_hot_lv": (2.498e9, 2.322e9),
}

# relative standard deviation of the step from code k to k + 1, 30 mismatch samples of the
# bank bench: signoff sim signoff/nipox.toml bank --corner tt --samples 30, working tree on bb336d7
STEP_SIGMA = [
    0.0027, 0.0027, 0.0028, 0.0034, 0.0025, 0.0028, 0.0025, 0.0064, 0.0022, 0.0028,
    0.0024, 0.0031, 0.0025, 0.0027, 0.0024, 0.0049, 0.0025, 0.0029, 0.0028, 0.0033,
    0.0022, 0.0027, 0.0022, 0.0062, 0.0024, 0.0028, 0.0025, 0.0032, 0.0020, 0.0026,
    0.0021,
]


def run_population(parameters, corners, step_sigma, count, seed):
    shape = [model.frequency_hz(parameters, code) for code in range(model.CODES)]
    curves = model.population(shape, corners, step_sigma, count, seed)
    return model.trim_outcomes(curves, IDLE_VPK_V, BURST_VPK_V)


def spread_from_samples(folder):
    """Step spread from the run logs of a bank mismatch run."""
    logs = sorted(Path(folder).glob("spec/bank/*sample_*/run.log"))
    if not logs:
        raise model.FitError(f"{folder} holds no bank sample")
    curves = [wave.code_table(log.read_text(errors="replace"), "resonance", model.CODES) for log in logs]
    return len(curves), model.step_spread(curves)


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim yield of nipox on model parts")
    parser.add_argument("--out", help="file for the record")
    parser.add_argument("--parts", type=int, default=PARTS)
    parser.add_argument("--spread", help="print the step spread of a bank mismatch run folder and stop")
    args = parser.parse_args(argv)
    if args.spread:
        count, sigma = spread_from_samples(args.spread)
        print(f"{count} samples")
        print(", ".join(f"{value:.4f}" for value in sigma))
        return 0

    outcomes = run_population(PARAMETERS, CORNERS.values(), STEP_SIGMA, args.parts, SEED)
    errors = [error for _, error, _ in outcomes]
    share, worst = model.within(errors, trim.LIMIT_HZ)
    flagged = sum(1 for _, _, flags in outcomes if flags)
    lines = [
        f"parts = {len(outcomes)}",
        "evaluation = the model's frequency equation in Python (nipox/model.py), no ngspice run",
        f"seed = {SEED}",
        f"within_6mhz_pct = {100 * share:.2f}",
        f"worst_error_mhz = {worst / 1e6:.4f}",
        f"flagged = {flagged}",
    ]
    for name, index in zip(CORNERS, range(len(CORNERS))):
        chosen = [abs(error) for number, (_, error, _) in enumerate(outcomes) if number % len(CORNERS) == index]
        lines.append(f"worst_error_mhz_{name} = {max(chosen) / 1e6:.4f}")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.out:
        Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model.FitError, trim.TrimError, wave.MeasureError) as error:
        print(f"trim yield failed: {error}", file=sys.stderr)
        sys.exit(1)
