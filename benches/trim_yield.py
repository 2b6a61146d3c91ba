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

# model fit at tt: signoff sim signoff/nipox.toml model --corner tt, CI run on 6827749
PARAMETERS = dict(
    model.FIXED,
    l_nh=2.70956,
    c_tank_ff=1101.61,
    c_bit0_ff=8.53411,
    c_bit1_ff=17.072,
    c_bit2_ff=34.1456,
    c_bit3_ff=68.2854,
    c_bit4_ff=136.54,
    c_core_ff=314.983,
    c_core_slope_ff_per_v=-329.88,
    c_var_ff=8.14151,
    v_var_v=0.895759,
    w_var_v=0.197254,
    amp_v=1.06483,
    amp_slope=0.868582,
)

# code 0 and code 31 in Hz from the trim bench at the locked corners, CI run on 6827749
CORNERS = {
    "tt": (2.57215e9, 2.36087e9),
    "ss_cold": (2.53489e9, 2.30822e9),
    "ss_hot": (2.52414e9, 2.26004e9),
    "ff_hot": (2.60572e9, 2.41602e9),
    "ff_hot_lv": (2.58486e9, 2.40048e9),
}

# relative standard deviation of the step from code k to k + 1, 30 mismatch samples of the
# bank bench: signoff sim signoff/nipox.toml bank --corner tt --samples 30, CI run on 6827749
STEP_SIGMA = [
    0.0017, 0.0021, 0.0016, 0.0039, 0.0016, 0.0021, 0.0018, 0.0053, 0.0014, 0.0020,
    0.0016, 0.0040, 0.0017, 0.0020, 0.0016, 0.0059, 0.0017, 0.0020, 0.0017, 0.0040,
    0.0018, 0.0022, 0.0016, 0.0053, 0.0016, 0.0022, 0.0017, 0.0039, 0.0015, 0.0023,
    0.0018,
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
