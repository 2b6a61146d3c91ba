"""The tester's burst at the row's code, written as the start-up record that post_startup.py reads."""

import os
import sys

import numpy as np

from nipox import sim, wave
from nipox.tester import STOP, Tester

COLUMNS = {"en": "v(en)", "vout": "v(rfp,rfn)", "vcas": "v(xdut.vcas)", "footer": "v(xdut.xosc.footer_gate)"}


def main():
    run = sim.environment()
    code = int(float(os.environ["SIGNOFF_CODE"]))
    table = Tester(run).record(code, STOP)
    data = np.column_stack([table["time"], *(table[name] for name in COLUMNS)])
    np.savetxt(run["folder"] / "startup.txt", data, fmt="%.10e", header=" ".join(["time", *COLUMNS.values()]), comments="")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, wave.MeasureError, KeyError, ValueError) as error:
        print(f"start-up bench failed: {error}", file=sys.stderr)
        sys.exit(1)
